library (epb_cells_slow_1p08V_125C) {
  comment : "written by epb (python3 -m epb char) from netlists of signoff extract";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_operating_conditions : epb_cells_slow_1p08V_125C;
  operating_conditions (epb_cells_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  cell (epb_inv_1) {
    area : 5.4432;
    cell_leakage_power : 285.633;
    leakage_power () {
      value : 131.475;
      when : "!A";
    }
    leakage_power () {
      value : 439.791;
      when : "A";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.08;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0215926, 0.0291645, 0.0436155, 0.0671842, 0.113935, 0.207169, 0.393478", \
  "0.025653, 0.0332189, 0.047783, 0.0714855, 0.118351, 0.211662, 0.398015", \
  "0.0345063, 0.0418903, 0.0564353, 0.0802287, 0.127234, 0.220663, 0.407094", \
  "0.0480974, 0.0588192, 0.0743648, 0.0980852, 0.145163, 0.238724, 0.425268", \
  "0.0657309, 0.0823617, 0.106217, 0.134481, 0.181466, 0.275055, 0.461705", \
  "0.0880505, 0.113134, 0.149951, 0.193424, 0.254105, 0.348378, 0.534934", \
  "0.115182, 0.15183, 0.206907, 0.273589, 0.36692, 0.493134, 0.682124" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0159718, 0.0259677, 0.045968, 0.0793058, 0.145975, 0.27933, 0.546038", \
  "0.015999, 0.0259817, 0.0459751, 0.0793093, 0.14598, 0.279326, 0.546036", \
  "0.0184316, 0.0267481, 0.0460094, 0.079316, 0.145995, 0.27934, 0.546032", \
  "0.029046, 0.0348992, 0.0497008, 0.0796564, 0.146037, 0.279343, 0.546056", \
  "0.0462347, 0.0557324, 0.0683533, 0.0908325, 0.14847, 0.27939, 0.546106", \
  "0.0725511, 0.0868974, 0.107186, 0.131288, 0.173728, 0.285748, 0.546197", \
  "0.111609, 0.133536, 0.165474, 0.202537, 0.254483, 0.340073, 0.560362" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0187398, 0.0246596, 0.035972, 0.0544732, 0.0912304, 0.164582, 0.311192", \
  "0.0229867, 0.0289493, 0.0403797, 0.0589805, 0.0958147, 0.169215, 0.315852", \
  "0.0318408, 0.0379219, 0.0493816, 0.0680705, 0.105008, 0.178486, 0.325169", \
  "0.0447094, 0.0541653, 0.067848, 0.0865282, 0.123506, 0.197072, 0.343822", \
  "0.0621305, 0.0768489, 0.0981664, 0.123076, 0.160911, 0.234416, 0.381207", \
  "0.0850595, 0.107564, 0.140471, 0.179155, 0.232895, 0.309768, 0.456332", \
  "0.113882, 0.147396, 0.197491, 0.257246, 0.340467, 0.452466, 0.607541" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0117965, 0.0191735, 0.033939, 0.0585515, 0.107779, 0.206236, 0.403159", \
  "0.0118125, 0.0191794, 0.033947, 0.0585541, 0.107781, 0.206237, 0.403157", \
  "0.0148559, 0.0203922, 0.033979, 0.0585885, 0.107799, 0.206249, 0.40316", \
  "0.0246249, 0.0293241, 0.0391638, 0.0598977, 0.107841, 0.20627, 0.403175", \
  "0.0415389, 0.0481633, 0.0589309, 0.0735254, 0.112394, 0.206423, 0.403248", \
  "0.0667266, 0.077234, 0.0939832, 0.113714, 0.142471, 0.217529, 0.403268", \
  "0.104589, 0.123422, 0.150198, 0.180028, 0.221229, 0.280616, 0.42774" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.00310063, 0.00317519, 0.00323477, 0.00326931, 0.00329146, 0.00330432, 0.00331137", \
  "0.00301329, 0.00309133, 0.00317038, 0.00322492, 0.00326381, 0.00328736, 0.00330067", \
  "0.00294753, 0.00301003, 0.00309139, 0.00316271, 0.00322309, 0.00326392, 0.00328803", \
  "0.00293338, 0.00294803, 0.00300941, 0.00307975, 0.00315579, 0.00321812, 0.00325951", \
  "0.00294629, 0.0029917, 0.00297611, 0.00300684, 0.00307618, 0.0031505, 0.00321143", \
  "0.00312617, 0.00307168, 0.00305411, 0.00306048, 0.00304342, 0.00309463, 0.00315794", \
  "0.00351995, 0.00342881, 0.00333404, 0.00325416, 0.00319023, 0.00314413, 0.00315841" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "-0.000223685, -0.000157442, -0.000108849, -8.23537e-05, -6.58638e-05, -5.65746e-05, -5.17442e-05", \
  "-0.000309063, -0.000230607, -0.000159432, -0.000114661, -8.45711e-05, -6.68802e-05, -5.73273e-05", \
  "-0.000389615, -0.000316425, -0.000232129, -0.000166853, -0.000116764, -8.49566e-05, -6.69068e-05", \
  "-0.000418333, -0.000384016, -0.000312447, -0.000238307, -0.000167889, -0.000116159, -8.42717e-05", \
  "-0.000398562, -0.000382695, -0.000351842, -0.000303143, -0.000230559, -0.00016212, -0.000112515", \
  "-0.000240576, -0.000261886, -0.000291324, -0.000287575, -0.000261637, -0.000205186, -0.000147532", \
  "0.00018753, 0.000101193, 3.13571e-06, -7.90573e-05, -0.000143041, -0.000166448, -0.000148828" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00298682;
      rise_capacitance : 0.00298192;
      fall_capacitance : 0.00299173;
      max_transition : 0.64;
    }
  }
  cell (epb_inv_2) {
    area : 7.2576;
    cell_leakage_power : 571.13;
    leakage_power () {
      value : 262.692;
      when : "!A";
    }
    leakage_power () {
      value : 879.568;
      when : "A";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.16;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "0.0189612, 0.0266633, 0.0411765, 0.06476, 0.111513, 0.204745, 0.391053", \
  "0.0231013, 0.0307239, 0.0453456, 0.0690637, 0.115932, 0.209241, 0.395592", \
  "0.0318165, 0.0394714, 0.0540111, 0.0778135, 0.12482, 0.218246, 0.404673", \
  "0.0438582, 0.0556575, 0.0719641, 0.0956903, 0.142759, 0.236313, 0.422852", \
  "0.0594394, 0.0775672, 0.102893, 0.13205, 0.17908, 0.272651, 0.459292", \
  "0.0783193, 0.106115, 0.145006, 0.189792, 0.251549, 0.346018, 0.532564", \
  "0.101378, 0.141336, 0.19939, 0.267986, 0.363096, 0.490488, 0.67978" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "0.0129466, 0.0229353, 0.0429355, 0.076271, 0.142941, 0.276296, 0.543004", \
  "0.0129666, 0.0229531, 0.0429423, 0.0762749, 0.14295, 0.276294, 0.543003", \
  "0.0164623, 0.0240888, 0.0429505, 0.0762886, 0.142959, 0.276302, 0.542999", \
  "0.0265994, 0.033004, 0.0471492, 0.076938, 0.142967, 0.276335, 0.54301", \
  "0.0434348, 0.0529591, 0.0668972, 0.0887953, 0.145475, 0.276416, 0.543045", \
  "0.0675642, 0.0827624, 0.104594, 0.129445, 0.17178, 0.28305, 0.543122", \
  "0.103406, 0.127599, 0.161765, 0.199654, 0.252514, 0.338035, 0.557642" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "0.0166352, 0.0226683, 0.0340281, 0.0525402, 0.089299, 0.16265, 0.309259", \
  "0.0209092, 0.0269572, 0.0384341, 0.0570496, 0.0938859, 0.167285, 0.313919", \
  "0.0292792, 0.035961, 0.0474428, 0.0661494, 0.103087, 0.17656, 0.32324", \
  "0.0407889, 0.0513782, 0.0658782, 0.08461, 0.121602, 0.195155, 0.341898", \
  "0.056141, 0.0727609, 0.0950174, 0.12085, 0.159021, 0.232503, 0.379282", \
  "0.0758935, 0.101112, 0.135715, 0.175787, 0.230624, 0.30789, 0.454439", \
  "0.101082, 0.137935, 0.190399, 0.252139, 0.337099, 0.450095, 0.605652" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "0.00954887, 0.0169314, 0.0317016, 0.0563135, 0.105541, 0.203999, 0.400921", \
  "0.00963918, 0.0169524, 0.0317076, 0.0563136, 0.105542, 0.203999, 0.400919", \
  "0.0135399, 0.0187098, 0.0318047, 0.0563498, 0.105562, 0.20401, 0.400921", \
  "0.0231355, 0.0282029, 0.0373972, 0.05784, 0.105621, 0.204043, 0.400944", \
  "0.0379175, 0.0464047, 0.0577858, 0.0719146, 0.11066, 0.204166, 0.401008", \
  "0.0613996, 0.0754657, 0.0920187, 0.11191, 0.14135, 0.215498, 0.401094", \
  "0.0981154, 0.118971, 0.146936, 0.178097, 0.219962, 0.27943, 0.425804" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "0.00537192, 0.0055559, 0.00569114, 0.00576448, 0.00580942, 0.00583493, 0.00584924", \
  "0.00521336, 0.00539001, 0.00556261, 0.00567688, 0.00575552, 0.00580199, 0.00582764", \
  "0.00510419, 0.00523768, 0.00540784, 0.0055544, 0.0056757, 0.00575629, 0.00580387", \
  "0.00511607, 0.00513806, 0.00525284, 0.0053939, 0.005545, 0.0056675, 0.00574769", \
  "0.00518172, 0.00521882, 0.00521576, 0.00525605, 0.00539226, 0.00553679, 0.00565477", \
  "0.0055614, 0.00540295, 0.00537759, 0.00538526, 0.00533613, 0.0054326, 0.00555362", \
  "0.00636372, 0.00616779, 0.00595114, 0.00577889, 0.00564228, 0.00554046, 0.00556104" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "-0.000882968, -0.000712492, -0.000599912, -0.000543235, -0.000509584, -0.000491235, -0.000481802", \
  "-0.0010464, -0.000861323, -0.000702041, -0.000607322, -0.000546151, -0.000511171, -0.000492562", \
  "-0.00118246, -0.00102603, -0.000845843, -0.000710145, -0.000608959, -0.000546098, -0.000510942", \
  "-0.0012192, -0.00113926, -0.000998636, -0.000848696, -0.000708072, -0.000606313, -0.000544305", \
  "-0.00111678, -0.00112583, -0.00106238, -0.00096899, -0.000827547, -0.000694252, -0.000598275", \
  "-0.000766117, -0.000859572, -0.00092199, -0.000925996, -0.000879833, -0.00077371, -0.000663849", \
  "0.000106993, -8.82214e-05, -0.000310864, -0.000491036, -0.000630852, -0.000686682, -0.000659439" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00563838;
      rise_capacitance : 0.00562922;
      fall_capacitance : 0.00564754;
      max_transition : 0.64;
    }
  }
  cell (epb_inv_4) {
    area : 10.8864;
    cell_leakage_power : 1142.26;
    leakage_power () {
      value : 525.384;
      when : "!A";
    }
    leakage_power () {
      value : 1759.13;
      when : "A";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.32;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "0.0188863, 0.0265764, 0.0410788, 0.0646575, 0.111407, 0.204637, 0.390944", \
  "0.0230318, 0.0306448, 0.0452546, 0.0689655, 0.115829, 0.209135, 0.395484", \
  "0.0317376, 0.0393967, 0.053928, 0.0777218, 0.124721, 0.218142, 0.404566", \
  "0.0437678, 0.0555694, 0.0718853, 0.0956069, 0.142666, 0.236214, 0.422748", \
  "0.0593199, 0.077471, 0.102806, 0.131968, 0.178996, 0.272559, 0.459191", \
  "0.0781925, 0.106008, 0.144908, 0.189701, 0.251466, 0.345933, 0.532471", \
  "0.101249, 0.141215, 0.199279, 0.267881, 0.363003, 0.490404, 0.679695" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "0.012939, 0.0229293, 0.0429284, 0.0762627, 0.142934, 0.276288, 0.542997", \
  "0.0129624, 0.0229469, 0.0429334, 0.0762684, 0.142942, 0.276287, 0.542995", \
  "0.0164825, 0.024092, 0.0429379, 0.0762828, 0.142951, 0.276294, 0.542991", \
  "0.0266429, 0.0330294, 0.047181, 0.076943, 0.142956, 0.276327, 0.543002", \
  "0.0434363, 0.0529527, 0.0669283, 0.0888124, 0.14547, 0.276409, 0.543036", \
  "0.067572, 0.0827965, 0.104604, 0.129469, 0.171817, 0.283059, 0.543113", \
  "0.103392, 0.127607, 0.16178, 0.199686, 0.252542, 0.33806, 0.557649" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "0.0165727, 0.0225951, 0.0339473, 0.0524563, 0.0892131, 0.162563, 0.309171", \
  "0.0208498, 0.0268899, 0.038358, 0.0569685, 0.0938016, 0.167198, 0.313832", \
  "0.0292132, 0.0358985, 0.0473733, 0.0660725, 0.103005, 0.176475, 0.323153", \
  "0.0407088, 0.0513076, 0.0658098, 0.0845389, 0.121525, 0.195074, 0.341813", \
  "0.056043, 0.0726676, 0.094939, 0.120778, 0.15895, 0.232426, 0.3792", \
  "0.0757838, 0.101007, 0.135626, 0.175707, 0.230552, 0.307819, 0.454362", \
  "0.100965, 0.137829, 0.190298, 0.252046, 0.33702, 0.450022, 0.605581" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "0.00954703, 0.0169267, 0.0316956, 0.0563073, 0.105536, 0.203993, 0.400916", \
  "0.00964408, 0.0169439, 0.0317035, 0.0563095, 0.105537, 0.203994, 0.400914", \
  "0.0135604, 0.018717, 0.0318123, 0.0563444, 0.105557, 0.204005, 0.400916", \
  "0.0231495, 0.0282337, 0.0374228, 0.0578461, 0.105615, 0.204037, 0.400938", \
  "0.0379293, 0.046419, 0.0578107, 0.0719497, 0.110674, 0.204159, 0.401002", \
  "0.0614387, 0.0754999, 0.0920662, 0.111928, 0.14138, 0.215514, 0.40109", \
  "0.0981099, 0.118987, 0.146958, 0.178127, 0.219997, 0.279462, 0.425818" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "0.0105729, 0.010934, 0.0111996, 0.0113438, 0.0114324, 0.0114822, 0.0115095", \
  "0.0102595, 0.0106069, 0.0109466, 0.0111715, 0.0113264, 0.0114174, 0.0114695", \
  "0.0100435, 0.0103061, 0.010641, 0.0109296, 0.0111686, 0.0113277, 0.0114209", \
  "0.0100683, 0.0101106, 0.0103357, 0.0106135, 0.0109108, 0.0111516, 0.0113107", \
  "0.0102022, 0.0102727, 0.0102657, 0.0103422, 0.0106101, 0.0108945, 0.011127", \
  "0.0109606, 0.0106438, 0.0105914, 0.0106045, 0.0105028, 0.0106913, 0.010929", \
  "0.012567, 0.0121742, 0.0117396, 0.0113937, 0.0111182, 0.0109114, 0.0109493" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "-0.00162533, -0.00129111, -0.00107009, -0.000958629, -0.000892379, -0.000856224, -0.00083763", \
  "-0.00194824, -0.00158441, -0.00127125, -0.00108487, -0.000964398, -0.000895461, -0.000858793", \
  "-0.00221736, -0.00190925, -0.00155458, -0.00128743, -0.00108816, -0.000964305, -0.000895015", \
  "-0.00228835, -0.00213154, -0.00185533, -0.00156016, -0.00128329, -0.00108289, -0.000960733", \
  "-0.00208109, -0.0021026, -0.00197816, -0.0017959, -0.00151783, -0.00125567, -0.00106682", \
  "-0.00137884, -0.00156821, -0.00169486, -0.00170514, -0.00161732, -0.00141003, -0.00119477", \
  "0.000367105, -2.38116e-05, -0.00047043, -0.000832433, -0.00111481, -0.00123074, -0.00118131" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.010985;
      rise_capacitance : 0.0109672;
      fall_capacitance : 0.0110027;
      max_transition : 0.64;
    }
  }
  cell (epb_inv_8) {
    area : 18.144;
    cell_leakage_power : 2284.52;
    leakage_power () {
      value : 1050.77;
      when : "!A";
    }
    leakage_power () {
      value : 3518.27;
      when : "A";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.64;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "0.0188487, 0.0265329, 0.04103, 0.0646063, 0.111354, 0.204583, 0.39089", \
  "0.0229969, 0.0306052, 0.045209, 0.0689164, 0.115777, 0.209082, 0.39543", \
  "0.0316982, 0.0393593, 0.0538865, 0.077676, 0.124672, 0.21809, 0.404513", \
  "0.0437226, 0.0555254, 0.0718458, 0.0955653, 0.14262, 0.236164, 0.422696", \
  "0.0592603, 0.077423, 0.102762, 0.131926, 0.178954, 0.272513, 0.459141", \
  "0.0781291, 0.105955, 0.14486, 0.189656, 0.251425, 0.34589, 0.532424", \
  "0.101184, 0.141155, 0.199223, 0.267829, 0.362957, 0.490362, 0.679652" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "0.0129349, 0.0229262, 0.0429248, 0.0762585, 0.14293, 0.276285, 0.542993", \
  "0.0129602, 0.0229436, 0.0429289, 0.0762651, 0.142938, 0.276283, 0.542992", \
  "0.0164922, 0.0240934, 0.0429352, 0.0762798, 0.142947, 0.27629, 0.542987", \
  "0.0266644, 0.0330419, 0.0471967, 0.0769455, 0.142951, 0.276323, 0.542998", \
  "0.0434369, 0.0529493, 0.0669437, 0.0888208, 0.145467, 0.276406, 0.543032", \
  "0.0675755, 0.0828135, 0.10461, 0.129481, 0.171835, 0.283063, 0.543109", \
  "0.103385, 0.127611, 0.161788, 0.199702, 0.252555, 0.338073, 0.557653" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "0.0165414, 0.0225584, 0.0339069, 0.0524144, 0.0891701, 0.16252, 0.309128", \
  "0.0208211, 0.0268562, 0.0383199, 0.0569279, 0.0937594, 0.167155, 0.313789", \
  "0.0291802, 0.0358672, 0.0473385, 0.066034, 0.102964, 0.176433, 0.32311", \
  "0.0406688, 0.0512724, 0.0657756, 0.0845033, 0.121487, 0.195033, 0.341771", \
  "0.0559941, 0.072621, 0.0948998, 0.120743, 0.158914, 0.232388, 0.37916", \
  "0.0757291, 0.100955, 0.135582, 0.175666, 0.230516, 0.307784, 0.454323", \
  "0.100907, 0.137777, 0.190247, 0.252, 0.33698, 0.449985, 0.605545" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "0.00954598, 0.0169252, 0.0316925, 0.0563042, 0.105533, 0.20399, 0.400913", \
  "0.00964613, 0.0169392, 0.0317014, 0.0563074, 0.105534, 0.203991, 0.400911", \
  "0.0135704, 0.0187204, 0.031816, 0.0563417, 0.105554, 0.204002, 0.400913", \
  "0.0231561, 0.0282489, 0.0374356, 0.057849, 0.105611, 0.204034, 0.400935", \
  "0.0379351, 0.046426, 0.0578231, 0.0719672, 0.110681, 0.204156, 0.400999", \
  "0.0614582, 0.0755169, 0.0920898, 0.111936, 0.141396, 0.215521, 0.401088", \
  "0.0981071, 0.118996, 0.146969, 0.178143, 0.220015, 0.279478, 0.425824" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "0.0209749, 0.0216899, 0.0222167, 0.022503, 0.022678, 0.0227775, 0.0228321", \
  "0.0203517, 0.0210407, 0.0217145, 0.0221606, 0.0224674, 0.0226489, 0.0227522", \
  "0.0199219, 0.0204429, 0.0211073, 0.02168, 0.0221542, 0.0224696, 0.0226539", \
  "0.0199725, 0.0200557, 0.0205013, 0.0210524, 0.0216422, 0.0221218, 0.0224367", \
  "0.0202431, 0.0203802, 0.0203655, 0.0205145, 0.0210459, 0.0216097, 0.0220715", \
  "0.021759, 0.0211254, 0.0210193, 0.0210434, 0.0208361, 0.0212077, 0.0216777", \
  "0.0249735, 0.0241871, 0.0233165, 0.0226229, 0.02207, 0.0216521, 0.0217236" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "-0.00311007, -0.00244831, -0.00201038, -0.00178934, -0.00165785, -0.00158609, -0.00154919", \
  "-0.00375189, -0.00303052, -0.00240958, -0.00203987, -0.00180081, -0.00166397, -0.00159117", \
  "-0.00428707, -0.00367565, -0.00297197, -0.00244194, -0.00204647, -0.00180063, -0.00166306", \
  "-0.00442662, -0.00411604, -0.00356864, -0.00298302, -0.00243366, -0.00203595, -0.0017935", \
  "-0.00400962, -0.00405607, -0.00380966, -0.00344963, -0.0028983, -0.00237842, -0.00200383", \
  "-0.00260417, -0.00298543, -0.00324053, -0.00326334, -0.0030922, -0.00268257, -0.00225651", \
  "0.00088741, 0.000105088, -0.000789483, -0.00151514, -0.00208264, -0.00231876, -0.00222496" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0216781;
      rise_capacitance : 0.0216432;
      fall_capacitance : 0.021713;
      max_transition : 0.64;
    }
  }
  cell (epb_inv_16) {
    area : 34.4736;
    cell_leakage_power : 4569.04;
    leakage_power () {
      value : 2101.54;
      when : "!A";
    }
    leakage_power () {
      value : 7036.55;
      when : "A";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 1.28;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "0.01883, 0.0265111, 0.0410056, 0.0645806, 0.111328, 0.204557, 0.390863", \
  "0.0229794, 0.0305854, 0.0451862, 0.0688918, 0.115752, 0.209055, 0.395403", \
  "0.0316784, 0.0393406, 0.0538656, 0.0776531, 0.124647, 0.218064, 0.404486", \
  "0.0436999, 0.0555034, 0.0718261, 0.0955444, 0.142597, 0.23614, 0.42267", \
  "0.0592305, 0.077399, 0.10274, 0.131906, 0.178933, 0.27249, 0.459116", \
  "0.0780975, 0.105928, 0.144835, 0.189633, 0.251404, 0.345869, 0.532401", \
  "0.101152, 0.141125, 0.199195, 0.267803, 0.362933, 0.490341, 0.679631" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "0.0129329, 0.0229246, 0.042923, 0.0762564, 0.142928, 0.276283, 0.542991", \
  "0.012959, 0.022942, 0.0429266, 0.0762634, 0.142936, 0.276281, 0.54299", \
  "0.0164969, 0.024094, 0.0429344, 0.0762783, 0.142945, 0.276288, 0.542985", \
  "0.0266751, 0.0330481, 0.0472045, 0.0769466, 0.142949, 0.276321, 0.542995", \
  "0.043437, 0.0529475, 0.0669514, 0.088825, 0.145466, 0.276405, 0.543029", \
  "0.0675771, 0.082822, 0.104612, 0.129487, 0.171844, 0.283065, 0.543107", \
  "0.103381, 0.127613, 0.161792, 0.199709, 0.252562, 0.338079, 0.557655" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "0.0165257, 0.02254, 0.0338867, 0.0523934, 0.0891487, 0.162498, 0.309106", \
  "0.0208069, 0.0268394, 0.0383008, 0.0569076, 0.0937384, 0.167134, 0.313767", \
  "0.0291637, 0.0358515, 0.047321, 0.0660148, 0.102944, 0.176412, 0.323089", \
  "0.0406488, 0.0512547, 0.0657585, 0.0844855, 0.121467, 0.195012, 0.34175", \
  "0.0559696, 0.0725977, 0.0948802, 0.120725, 0.158897, 0.232368, 0.379139", \
  "0.0757017, 0.100929, 0.135559, 0.175646, 0.230498, 0.307766, 0.454304", \
  "0.100878, 0.13775, 0.190222, 0.251977, 0.33696, 0.449966, 0.605527" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "0.00954542, 0.0169243, 0.0316909, 0.0563026, 0.105531, 0.203989, 0.400911", \
  "0.00964705, 0.0169369, 0.0317003, 0.0563064, 0.105533, 0.20399, 0.40091", \
  "0.0135754, 0.0187219, 0.0318178, 0.0563403, 0.105553, 0.204001, 0.400912", \
  "0.0231593, 0.0282565, 0.0374419, 0.0578505, 0.10561, 0.204033, 0.400934", \
  "0.0379381, 0.0464295, 0.0578293, 0.0719759, 0.110685, 0.204154, 0.400997", \
  "0.061468, 0.0755253, 0.0921016, 0.111941, 0.141403, 0.215525, 0.401087", \
  "0.0981056, 0.119, 0.146974, 0.178151, 0.220024, 0.279486, 0.425828" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "0.0417825, 0.0432058, 0.0442543, 0.0448235, 0.0451735, 0.0453724, 0.0454763", \
  "0.04054, 0.0419122, 0.0432542, 0.0441431, 0.0447544, 0.0451164, 0.0453143", \
  "0.0396826, 0.0407203, 0.0420445, 0.043185, 0.0441301, 0.0447578, 0.0451306", \
  "0.0397847, 0.0399495, 0.0408358, 0.0419342, 0.0431094, 0.0440632, 0.0446877", \
  "0.0403289, 0.0405992, 0.0405688, 0.0408626, 0.0419211, 0.0430445, 0.0439638", \
  "0.0433598, 0.0420925, 0.0418783, 0.0419237, 0.0415058, 0.0422458, 0.0431826", \
  "0.0497904, 0.0482167, 0.0464736, 0.0450859, 0.0439779, 0.0431379, 0.0432787" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "-0.00608343, -0.00476655, -0.0038948, -0.00345457, -0.00319261, -0.00304966, -0.00297614", \
  "-0.00736311, -0.00592663, -0.00469011, -0.00395373, -0.00347748, -0.00320485, -0.00305977", \
  "-0.0084304, -0.00721232, -0.00581061, -0.00475479, -0.00396697, -0.00347713, -0.00320305", \
  "-0.00870699, -0.00808889, -0.00699913, -0.00583259, -0.00473825, -0.00394593, -0.00346289", \
  "-0.0078705, -0.00796689, -0.00747647, -0.00676095, -0.00566311, -0.00462777, -0.0038817", \
  "-0.00505868, -0.00582372, -0.00633572, -0.00638358, -0.00604584, -0.00523151, -0.00438386", \
  "0.00192414, 0.000359024, -0.00143146, -0.00288443, -0.00402218, -0.00449868, -0.00431614" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0430644;
      rise_capacitance : 0.0429954;
      fall_capacitance : 0.0431335;
      max_transition : 0.64;
    }
  }
  cell (epb_tap_1) {
    area : 3.6288;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
  }
  cell (epb_cmos2cml_1) {
    area : 123.379;
    cell_leakage_power : 1.37057e+08;
    leakage_power () {
      value : 1.37008e+08;
      when : "!A";
    }
    leakage_power () {
      value : 1.37107e+08;
      when : "A";
    }
    pin (YP) {
      direction : output;
      max_capacitance : 0.08;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0540289, 0.0569413, 0.0625971, 0.0718158, 0.0885194, 0.121089, 0.187428", \
  "0.0568698, 0.0597426, 0.0653381, 0.0744971, 0.0911719, 0.123683, 0.190063", \
  "0.0645097, 0.0672617, 0.0727078, 0.0817059, 0.0983823, 0.130872, 0.197371", \
  "0.0814526, 0.0840682, 0.0890973, 0.0976684, 0.114157, 0.146491, 0.21303", \
  "0.108435, 0.111021, 0.115873, 0.123524, 0.13948, 0.17133, 0.237077", \
  "0.142324, 0.145066, 0.150192, 0.157936, 0.172247, 0.202986, 0.266753", \
  "0.179456, 0.182328, 0.187783, 0.196065, 0.210715, 0.238139, 0.299443" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0201863, 0.0240027, 0.0314967, 0.0446868, 0.0758016, 0.14166, 0.274176", \
  "0.0203427, 0.024093, 0.0315283, 0.044574, 0.0755651, 0.141487, 0.274085", \
  "0.0207732, 0.0244948, 0.0318859, 0.0447462, 0.0755071, 0.141429, 0.274033", \
  "0.0229375, 0.0264691, 0.0335449, 0.0459555, 0.0761645, 0.141727, 0.274058", \
  "0.0330142, 0.0354403, 0.0417623, 0.0532411, 0.0802397, 0.143701, 0.274494", \
  "0.0539401, 0.0552845, 0.0589217, 0.068507, 0.0926345, 0.149055, 0.276624", \
  "0.0911305, 0.0919261, 0.094074, 0.0994, 0.117598, 0.166244, 0.281877" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0882908, 0.091027, 0.0960557, 0.103657, 0.117973, 0.147823, 0.210216", \
  "0.0914836, 0.0942169, 0.0992458, 0.106847, 0.121167, 0.151017, 0.213416", \
  "0.0996581, 0.102383, 0.107402, 0.114999, 0.129325, 0.159173, 0.221566", \
  "0.117939, 0.120656, 0.125638, 0.133197, 0.147505, 0.177347, 0.239738", \
  "0.155265, 0.157896, 0.162749, 0.170191, 0.184402, 0.214183, 0.276549", \
  "0.216122, 0.218835, 0.223843, 0.231538, 0.246185, 0.276346, 0.338053", \
  "0.299658, 0.302517, 0.307888, 0.316135, 0.331467, 0.361341, 0.422961" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0249808, 0.0273212, 0.0329899, 0.045077, 0.0747765, 0.138085, 0.264489", \
  "0.0250517, 0.0273793, 0.0330515, 0.0451121, 0.0748045, 0.138102, 0.264502", \
  "0.0250894, 0.0274975, 0.0330869, 0.0451701, 0.0748631, 0.138132, 0.264519", \
  "0.0250796, 0.0274332, 0.0331113, 0.0452123, 0.0748386, 0.138119, 0.264504", \
  "0.0252343, 0.0276364, 0.0332853, 0.0453558, 0.0747753, 0.137994, 0.26438", \
  "0.0323938, 0.0346717, 0.0401336, 0.0517499, 0.0794147, 0.139784, 0.264579", \
  "0.0455931, 0.0476524, 0.0525801, 0.0625076, 0.0870738, 0.145703, 0.268503" \
);
        }
      }
    }
    pin (YN) {
      direction : output;
      max_capacitance : 0.08;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0887973, 0.0912656, 0.096009, 0.10381, 0.11937, 0.150094, 0.214042", \
  "0.0922218, 0.0947052, 0.0994758, 0.107312, 0.122882, 0.153574, 0.21746", \
  "0.10046, 0.102972, 0.107792, 0.115701, 0.131309, 0.16197, 0.225757", \
  "0.118145, 0.120661, 0.125532, 0.133562, 0.149347, 0.180095, 0.243803", \
  "0.152543, 0.155047, 0.160018, 0.16818, 0.184318, 0.215432, 0.279311", \
  "0.204951, 0.207535, 0.212521, 0.220611, 0.236773, 0.268116, 0.332086", \
  "0.275738, 0.278413, 0.283521, 0.291606, 0.307485, 0.338881, 0.402534" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0356865, 0.040015, 0.0484162, 0.0624887, 0.0928258, 0.156923, 0.287135", \
  "0.0356531, 0.0399893, 0.0483732, 0.0624572, 0.0928297, 0.156947, 0.287153", \
  "0.0356753, 0.0399758, 0.0483695, 0.0624003, 0.0928168, 0.156954, 0.287169", \
  "0.0360161, 0.0402101, 0.0484168, 0.0622891, 0.0926843, 0.156881, 0.287142", \
  "0.0369001, 0.0408278, 0.0487281, 0.0622676, 0.0923211, 0.156587, 0.287031", \
  "0.0403022, 0.0436933, 0.050941, 0.0635026, 0.0920624, 0.15588, 0.286555", \
  "0.0476786, 0.0505939, 0.0569505, 0.0683529, 0.0941459, 0.155982, 0.286097" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0964305, 0.0991447, 0.104319, 0.112435, 0.127791, 0.157925, 0.219232", \
  "0.100954, 0.103656, 0.108819, 0.116917, 0.132257, 0.16237, 0.22365", \
  "0.109511, 0.112199, 0.117338, 0.125414, 0.140724, 0.170815, 0.232077", \
  "0.125275, 0.127973, 0.133101, 0.141161, 0.156454, 0.186517, 0.247756", \
  "0.148511, 0.151258, 0.15642, 0.164479, 0.179715, 0.209739, 0.271013", \
  "0.182593, 0.185276, 0.190333, 0.198222, 0.213103, 0.242178, 0.302217", \
  "0.224422, 0.227103, 0.232217, 0.240211, 0.255245, 0.2846, 0.344381" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0371474, 0.0399806, 0.0462176, 0.0578923, 0.084463, 0.143298, 0.266073", \
  "0.0371316, 0.0399905, 0.0462343, 0.0579159, 0.0844753, 0.143285, 0.26603", \
  "0.0371318, 0.0399684, 0.0462943, 0.0579228, 0.0844866, 0.143281, 0.266006", \
  "0.0371033, 0.0399033, 0.0461836, 0.0578523, 0.0844355, 0.143258, 0.266001", \
  "0.0359216, 0.0388686, 0.0452975, 0.0571405, 0.0839797, 0.143011, 0.265934", \
  "0.0348876, 0.0376661, 0.0438184, 0.054931, 0.0800353, 0.139281, 0.263599", \
  "0.0370333, 0.0398782, 0.0459401, 0.0571946, 0.0824886, 0.138995, 0.258548" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0141114;
      rise_capacitance : 0.0141241;
      fall_capacitance : 0.0140987;
      max_transition : 0.64;
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.0728093;
      rise_capacitance : 0.0732278;
      fall_capacitance : 0.0723907;
      max_transition : 0.64;
    }
  }
  cell (epb_bias_1) {
    area : 439.085;
    cell_leakage_power : 6.93363e+07;
    dont_touch : true;
    dont_use : true;
    pin (VBN) {
      direction : output;
    }
  }
  cell (epb_cml2cmos_1) {
    area : 344.736;
    cell_leakage_power : 4.59258e+08;
    leakage_power () {
      value : 4.58766e+08;
      when : "AP&!AN";
    }
    leakage_power () {
      value : 4.59751e+08;
      when : "!AP&AN";
    }
    pin (Y) {
      direction : output;
      function : "AP";
      max_capacitance : 0.08;
      timing () {
        related_pin : "AP";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.297638, 0.307443, 0.32331, 0.34425, 0.376461, 0.429319, 0.530241", \
  "0.29713, 0.306938, 0.322799, 0.343722, 0.375918, 0.428759, 0.529675", \
  "0.296843, 0.306638, 0.322489, 0.343403, 0.375579, 0.428404, 0.529292", \
  "0.297446, 0.307273, 0.323139, 0.344072, 0.376253, 0.429062, 0.529907", \
  "0.301514, 0.311477, 0.327577, 0.348765, 0.381179, 0.434136, 0.535053", \
  "0.311577, 0.322575, 0.340358, 0.363537, 0.398008, 0.452339, 0.553986", \
  "0.311769, 0.326373, 0.350549, 0.3824, 0.427789, 0.491699, 0.600179" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0482053, 0.054205, 0.0645654, 0.0788243, 0.105775, 0.166065, 0.305127", \
  "0.0481755, 0.0541485, 0.0645195, 0.0787889, 0.105691, 0.166072, 0.305204", \
  "0.0481473, 0.0541366, 0.0645074, 0.0787392, 0.105656, 0.166006, 0.30506", \
  "0.0482089, 0.0542515, 0.0645424, 0.0787746, 0.1057, 0.16585, 0.304799", \
  "0.0491674, 0.0552189, 0.0655982, 0.079822, 0.10651, 0.166497, 0.305149", \
  "0.0561027, 0.0627031, 0.0735178, 0.0875211, 0.113065, 0.170626, 0.307661", \
  "0.0805627, 0.089872, 0.104705, 0.121738, 0.146533, 0.197455, 0.326992" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.290016, 0.298808, 0.313065, 0.332024, 0.362182, 0.412189, 0.506219", \
  "0.289404, 0.298194, 0.312442, 0.331392, 0.361541, 0.41154, 0.50556", \
  "0.289097, 0.297879, 0.312124, 0.331066, 0.361208, 0.411198, 0.505202", \
  "0.289849, 0.298634, 0.312902, 0.331864, 0.362025, 0.412021, 0.506011", \
  "0.294506, 0.303434, 0.317902, 0.337089, 0.367499, 0.417658, 0.511716", \
  "0.30571, 0.315624, 0.33158, 0.352519, 0.384854, 0.43637, 0.531153", \
  "0.30683, 0.320127, 0.341937, 0.370716, 0.413298, 0.474076, 0.575497" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0433734, 0.0485012, 0.0575683, 0.0707691, 0.0956974, 0.14954, 0.271318", \
  "0.0433265, 0.0484904, 0.0575721, 0.070742, 0.0956641, 0.149516, 0.271277", \
  "0.0433241, 0.048483, 0.05756, 0.0707182, 0.0956452, 0.149487, 0.271218", \
  "0.0433941, 0.0485889, 0.057672, 0.0708157, 0.095726, 0.149515, 0.271161", \
  "0.0444351, 0.0496381, 0.0587391, 0.0718411, 0.0965865, 0.150067, 0.271366", \
  "0.0511478, 0.0566529, 0.0661153, 0.0792273, 0.102911, 0.154376, 0.274", \
  "0.0750095, 0.082988, 0.0960762, 0.112018, 0.135406, 0.181193, 0.293656" \
);
        }
      }
      internal_power () {
        related_pin : "AP";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.00890667, 0.0089121, 0.00894453, 0.009004, 0.00907861, 0.00913387, 0.0091526", \
  "0.00875481, 0.00875917, 0.0087927, 0.0088522, 0.00892685, 0.00898434, 0.00899456", \
  "0.00838577, 0.00839017, 0.00842374, 0.00848331, 0.00855803, 0.00861459, 0.00862401", \
  "0.00755446, 0.00755893, 0.00759257, 0.00765538, 0.00775415, 0.00784109, 0.00797853", \
  "0.00576108, 0.00576354, 0.00579192, 0.00584761, 0.00591628, 0.00597017, 0.00596591", \
  "0.00169243, 0.00167358, 0.00167633, 0.00171149, 0.00177102, 0.0017982, 0.00179596", \
  "-0.00639144, -0.00648863, -0.00654261, -0.00652847, -0.00644619, -0.00641786, -0.00635789" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0228855, 0.0228963, 0.0229449, 0.0230215, 0.023136, 0.0232483, 0.0233043", \
  "0.0227842, 0.0227983, 0.0228436, 0.0229224, 0.0230346, 0.0231468, 0.023206", \
  "0.0225006, 0.0225124, 0.0225577, 0.0226364, 0.0227475, 0.0228607, 0.0229197", \
  "0.0218701, 0.0218807, 0.0219249, 0.0220025, 0.0221147, 0.0222255, 0.0222862", \
  "0.0204447, 0.0204533, 0.0204919, 0.0205629, 0.020666, 0.0207745, 0.0208344", \
  "0.0169641, 0.0169397, 0.0169613, 0.0170126, 0.0170935, 0.0171852, 0.0172472", \
  "0.00953611, 0.00943891, 0.00938491, 0.0093924, 0.00947549, 0.00958766, 0.00970402" \
);
        }
      }
    }
    pin (AP) {
      direction : input;
      capacitance : 0.00931443;
      rise_capacitance : 0.00932204;
      fall_capacitance : 0.00930682;
      max_transition : 0.64;
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00768329;
      rise_capacitance : 0.00768698;
      fall_capacitance : 0.0076796;
      max_transition : 0.64;
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.00485854;
      rise_capacitance : 0.00492159;
      fall_capacitance : 0.00479549;
      max_transition : 0.64;
    }
  }
}
