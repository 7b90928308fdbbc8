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
    area : 101.606;
    cell_leakage_power : 1.51338e+08;
    leakage_power () {
      value : 1.51262e+08;
      when : "!A";
    }
    leakage_power () {
      value : 1.51414e+08;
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
  "0.0605545, 0.0639801, 0.0712292, 0.0816317, 0.0982455, 0.130363, 0.194412", \
  "0.0630853, 0.0664399, 0.073508, 0.0839152, 0.100568, 0.132702, 0.196759", \
  "0.0702486, 0.0734578, 0.0802815, 0.0906439, 0.107266, 0.139358, 0.20341", \
  "0.0871276, 0.0902229, 0.0965151, 0.10681, 0.123275, 0.155018, 0.218933", \
  "0.115605, 0.118309, 0.123626, 0.133113, 0.151395, 0.181933, 0.244881", \
  "0.153896, 0.15659, 0.161718, 0.16974, 0.185656, 0.218594, 0.2794", \
  "0.199907, 0.202689, 0.207975, 0.216086, 0.230473, 0.259039, 0.321044" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0410295, 0.042532, 0.0477179, 0.059569, 0.0872565, 0.1475, 0.274255", \
  "0.0409786, 0.0424616, 0.0477065, 0.0596173, 0.0873333, 0.147543, 0.274275", \
  "0.04118, 0.0426585, 0.0479657, 0.0598837, 0.087593, 0.147669, 0.274304", \
  "0.0432154, 0.0445085, 0.0495171, 0.0610513, 0.0884666, 0.14811, 0.274328", \
  "0.0558962, 0.0563069, 0.0591128, 0.067935, 0.0927947, 0.151335, 0.274632", \
  "0.0730295, 0.0742067, 0.0776417, 0.0844178, 0.103586, 0.156877, 0.278525", \
  "0.0933115, 0.0938655, 0.0966278, 0.104864, 0.12656, 0.170932, 0.28331" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0933429, 0.0956677, 0.0999705, 0.106596, 0.119491, 0.14821, 0.211312", \
  "0.0965494, 0.098885, 0.103193, 0.109835, 0.122758, 0.151482, 0.214596", \
  "0.104481, 0.10679, 0.111112, 0.117784, 0.130686, 0.15939, 0.222506", \
  "0.122336, 0.124625, 0.128935, 0.135528, 0.148371, 0.177024, 0.240126", \
  "0.158854, 0.161072, 0.165221, 0.171621, 0.184223, 0.212543, 0.27566", \
  "0.219084, 0.221296, 0.225402, 0.231707, 0.243934, 0.271313, 0.333576", \
  "0.302576, 0.304947, 0.309302, 0.315881, 0.328093, 0.353789, 0.4148" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.018504, 0.0207946, 0.0261269, 0.037511, 0.0693, 0.136603, 0.265675", \
  "0.0187228, 0.0210094, 0.0263424, 0.0376981, 0.0694347, 0.136715, 0.265784", \
  "0.0188957, 0.021235, 0.0264604, 0.0377986, 0.0695001, 0.136755, 0.265836", \
  "0.018767, 0.0210544, 0.0262785, 0.0375563, 0.0692115, 0.136567, 0.265701", \
  "0.0182481, 0.0204409, 0.0255257, 0.0364911, 0.0678317, 0.135574, 0.26503", \
  "0.0209072, 0.0229202, 0.027462, 0.0371681, 0.0661444, 0.132837, 0.262495", \
  "0.0281237, 0.02975, 0.0336948, 0.0418524, 0.0659788, 0.131156, 0.259884" \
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
  "0.0944458, 0.0975392, 0.103876, 0.113697, 0.129518, 0.159259, 0.221356", \
  "0.0979146, 0.101022, 0.107378, 0.117222, 0.133058, 0.162784, 0.224848", \
  "0.105967, 0.109096, 0.115433, 0.125281, 0.141155, 0.170862, 0.232876", \
  "0.123572, 0.126597, 0.132869, 0.142716, 0.15865, 0.188362, 0.250336", \
  "0.158254, 0.161074, 0.167204, 0.177182, 0.19344, 0.223177, 0.285142", \
  "0.210879, 0.213472, 0.219059, 0.228929, 0.247305, 0.277282, 0.338926", \
  "0.283835, 0.28642, 0.291495, 0.299942, 0.318152, 0.351028, 0.411963" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0469014, 0.049403, 0.0549934, 0.0662178, 0.0930064, 0.151434, 0.274929", \
  "0.0468138, 0.049342, 0.0549588, 0.0662069, 0.0930142, 0.151455, 0.274911", \
  "0.0469172, 0.0494678, 0.0550713, 0.0662821, 0.0930735, 0.151512, 0.274934", \
  "0.0474423, 0.0499618, 0.0554781, 0.0666006, 0.0932211, 0.151624, 0.274964", \
  "0.0501769, 0.0523507, 0.0573547, 0.0677729, 0.0938998, 0.152092, 0.27506", \
  "0.0576482, 0.0593485, 0.0633982, 0.07222, 0.0965384, 0.154286, 0.275889", \
  "0.0680051, 0.06988, 0.0737766, 0.0812582, 0.102327, 0.15755, 0.278837" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0882815, 0.0908483, 0.0955172, 0.102564, 0.116196, 0.145645, 0.208034", \
  "0.0923887, 0.0949338, 0.099587, 0.106614, 0.120189, 0.149545, 0.211887", \
  "0.100795, 0.103344, 0.107953, 0.114941, 0.128445, 0.157702, 0.219983", \
  "0.117719, 0.120227, 0.124812, 0.131783, 0.145207, 0.174335, 0.23658", \
  "0.145493, 0.147968, 0.152551, 0.159376, 0.172547, 0.201471, 0.263674", \
  "0.18632, 0.188699, 0.193114, 0.199786, 0.212504, 0.24001, 0.301654", \
  "0.238864, 0.241301, 0.245746, 0.252572, 0.265534, 0.292467, 0.351957" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0183932, 0.0206793, 0.0263596, 0.038557, 0.0697668, 0.135387, 0.262837", \
  "0.0183129, 0.02057, 0.0262063, 0.0383035, 0.0694237, 0.135106, 0.262662", \
  "0.0182263, 0.0204772, 0.0260778, 0.0380649, 0.069054, 0.13479, 0.262444", \
  "0.0181962, 0.0204406, 0.0259534, 0.0377532, 0.0686367, 0.134429, 0.26215", \
  "0.0178894, 0.0201012, 0.0252987, 0.0367335, 0.0674, 0.133399, 0.261301", \
  "0.0182187, 0.0202099, 0.0249496, 0.0350134, 0.0630611, 0.129797, 0.258539", \
  "0.0212023, 0.0232002, 0.0277753, 0.0372716, 0.0622558, 0.124895, 0.2516" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.017119;
      rise_capacitance : 0.0171262;
      fall_capacitance : 0.0171118;
      max_transition : 0.64;
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.0574348;
      rise_capacitance : 0.0577285;
      fall_capacitance : 0.0571411;
      max_transition : 0.64;
    }
  }
  cell (epb_bias_1) {
    area : 339.293;
    cell_leakage_power : 7.72029e+07;
    dont_touch : true;
    dont_use : true;
    pin (VBN) {
      direction : output;
    }
  }
  cell (epb_cml2cmos_1) {
    area : 344.736;
    cell_leakage_power : 4.50903e+08;
    leakage_power () {
      value : 4.50404e+08;
      when : "AP&!AN";
    }
    leakage_power () {
      value : 4.51402e+08;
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
  "0.297989, 0.307914, 0.323977, 0.34517, 0.377704, 0.43086, 0.532214", \
  "0.297491, 0.307393, 0.323442, 0.344628, 0.377141, 0.430284, 0.531611", \
  "0.297153, 0.307071, 0.32311, 0.344287, 0.376778, 0.429901, 0.531203", \
  "0.297748, 0.307677, 0.323744, 0.344932, 0.37743, 0.430544, 0.531794", \
  "0.30175, 0.311813, 0.328119, 0.349589, 0.382345, 0.435614, 0.536932", \
  "0.311481, 0.322618, 0.340674, 0.364217, 0.399128, 0.453871, 0.556032", \
  "0.311163, 0.326006, 0.350606, 0.38305, 0.429233, 0.493989, 0.60336" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0488433, 0.0549165, 0.0654197, 0.0798005, 0.106712, 0.167079, 0.306993", \
  "0.0487982, 0.0549067, 0.0654103, 0.0797363, 0.106704, 0.166983, 0.306779", \
  "0.0487601, 0.0548961, 0.0653723, 0.0797252, 0.10664, 0.166936, 0.306691", \
  "0.0488889, 0.0549468, 0.0654307, 0.0797774, 0.106681, 0.166831, 0.306493", \
  "0.0498643, 0.0560368, 0.0665781, 0.0808225, 0.107575, 0.167415, 0.30696", \
  "0.0571137, 0.0637186, 0.0747404, 0.0889198, 0.114429, 0.171955, 0.309459", \
  "0.0823313, 0.091771, 0.106895, 0.124227, 0.14908, 0.19984, 0.329839" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.2903, 0.299188, 0.313613, 0.332776, 0.363193, 0.413437, 0.507745", \
  "0.289657, 0.298543, 0.31296, 0.332117, 0.362524, 0.412759, 0.507056", \
  "0.289322, 0.298205, 0.312613, 0.331763, 0.362162, 0.412387, 0.506667", \
  "0.290014, 0.298911, 0.313345, 0.332517, 0.362938, 0.413171, 0.507436", \
  "0.294591, 0.303628, 0.318274, 0.337687, 0.368376, 0.418788, 0.513131", \
  "0.305375, 0.315416, 0.331601, 0.352837, 0.385546, 0.437404, 0.532534", \
  "0.305804, 0.319308, 0.341489, 0.370793, 0.414146, 0.475721, 0.577857" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0439883, 0.0491715, 0.0583316, 0.0716029, 0.096533, 0.150317, 0.272541", \
  "0.0439743, 0.0491599, 0.0583125, 0.0715782, 0.0965021, 0.150293, 0.272498", \
  "0.04394, 0.0491723, 0.0583408, 0.0715591, 0.0964767, 0.150262, 0.272433", \
  "0.0440802, 0.0492685, 0.0584459, 0.0716785, 0.0965663, 0.150293, 0.272372", \
  "0.0451202, 0.0503965, 0.0595947, 0.0727604, 0.0974907, 0.150895, 0.272598", \
  "0.0520302, 0.0576651, 0.0672508, 0.080458, 0.104115, 0.155463, 0.275417", \
  "0.0765773, 0.0847444, 0.098107, 0.114321, 0.137861, 0.18349, 0.296024" \
);
        }
      }
      internal_power () {
        related_pin : "AP";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.00835918, 0.00836135, 0.00839705, 0.00845434, 0.00853113, 0.00858314, 0.00858892", \
  "0.00820519, 0.00820956, 0.00824309, 0.0083026, 0.00837725, 0.00842935, 0.00843742", \
  "0.00784275, 0.00784384, 0.00787741, 0.00793806, 0.00801062, 0.00806395, 0.0080723", \
  "0.00701676, 0.00702016, 0.0070538, 0.00711784, 0.00721322, 0.00729909, 0.00742898", \
  "0.00522756, 0.00522541, 0.00525625, 0.00531056, 0.00537924, 0.00542126, 0.00541946", \
  "0.00113933, 0.00112048, 0.00113403, 0.00116919, 0.00121792, 0.00124785, 0.00124289", \
  "-0.00695477, -0.00704116, -0.00710263, -0.0070918, -0.00702031, -0.00698117, -0.00693199" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0221391, 0.022152, 0.0221974, 0.0222751, 0.0223863, 0.0224953, 0.0225438", \
  "0.0220452, 0.0220549, 0.0221002, 0.0221779, 0.0222891, 0.0223981, 0.0224497", \
  "0.0217611, 0.0217741, 0.0218183, 0.021896, 0.0220071, 0.0221149, 0.0221663", \
  "0.0211362, 0.0211447, 0.0211912, 0.0212677, 0.0213765, 0.0214841, 0.0215361", \
  "0.0197098, 0.0197163, 0.0197538, 0.0198248, 0.0199292, 0.020031, 0.0200857", \
  "0.0162053, 0.0161945, 0.0162026, 0.0162539, 0.0163375, 0.0164265, 0.0164884", \
  "0.00877018, 0.00868046, 0.00861566, 0.00862315, 0.00869544, 0.00881842, 0.00892397" \
);
        }
      }
    }
    pin (AP) {
      direction : input;
      capacitance : 0.00927887;
      rise_capacitance : 0.00928762;
      fall_capacitance : 0.00927012;
      max_transition : 0.64;
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00764701;
      rise_capacitance : 0.00765022;
      fall_capacitance : 0.0076438;
      max_transition : 0.64;
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.00485709;
      rise_capacitance : 0.00492066;
      fall_capacitance : 0.00479352;
      max_transition : 0.64;
    }
  }
}
