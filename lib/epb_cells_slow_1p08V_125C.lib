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
  "0.0605573, 0.0639802, 0.0712227, 0.081624, 0.0982441, 0.130362, 0.194412", \
  "0.0631015, 0.0664556, 0.0735216, 0.0839162, 0.100571, 0.132701, 0.196762", \
  "0.0703179, 0.073579, 0.0803674, 0.0906718, 0.107301, 0.139378, 0.203428", \
  "0.0872398, 0.0902869, 0.0965492, 0.106827, 0.123301, 0.155036, 0.218934", \
  "0.115621, 0.118351, 0.123692, 0.133136, 0.151412, 0.181961, 0.244893", \
  "0.153888, 0.156591, 0.16173, 0.169754, 0.185685, 0.218599, 0.279413", \
  "0.199889, 0.202658, 0.207954, 0.216077, 0.23048, 0.259064, 0.32104" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0410208, 0.0425173, 0.0477028, 0.0595563, 0.0872447, 0.147494, 0.274246", \
  "0.0409608, 0.0424369, 0.0476844, 0.0595909, 0.0873136, 0.147526, 0.274258", \
  "0.0411777, 0.0426644, 0.0479155, 0.0598464, 0.0875534, 0.147638, 0.274263", \
  "0.0433106, 0.0445516, 0.0495308, 0.0610334, 0.0884395, 0.14807, 0.274283", \
  "0.0559823, 0.0564285, 0.0592284, 0.0679565, 0.0927944, 0.151289, 0.274598", \
  "0.0730358, 0.0742388, 0.0776361, 0.0844527, 0.10364, 0.156852, 0.27848", \
  "0.0933858, 0.0939188, 0.0966474, 0.104904, 0.126549, 0.170906, 0.283309" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0933468, 0.0956734, 0.0999757, 0.106602, 0.119501, 0.148232, 0.21135", \
  "0.0965671, 0.0988979, 0.103212, 0.109857, 0.122771, 0.151507, 0.214638", \
  "0.104496, 0.10685, 0.111149, 0.117795, 0.130719, 0.159412, 0.222536", \
  "0.122383, 0.124657, 0.128958, 0.135582, 0.1484, 0.177022, 0.240144", \
  "0.158899, 0.161171, 0.165313, 0.171682, 0.184264, 0.212593, 0.275709", \
  "0.219117, 0.221366, 0.225477, 0.231761, 0.243965, 0.271363, 0.333636", \
  "0.30263, 0.304998, 0.309362, 0.315942, 0.328139, 0.35384, 0.414876" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.018502, 0.020795, 0.0261268, 0.0375185, 0.0693307, 0.13666, 0.26577", \
  "0.0187341, 0.0210114, 0.0263415, 0.0377031, 0.069457, 0.136755, 0.265856", \
  "0.0188583, 0.0211729, 0.0265117, 0.0377799, 0.069444, 0.136749, 0.265848", \
  "0.0187008, 0.0209968, 0.0262802, 0.0375683, 0.0691592, 0.136529, 0.265692", \
  "0.0182794, 0.0204625, 0.0255596, 0.0364957, 0.0677922, 0.135563, 0.265051", \
  "0.0210149, 0.0229661, 0.0275307, 0.0372389, 0.0661437, 0.132837, 0.26255", \
  "0.028057, 0.0298315, 0.03376, 0.0419036, 0.0659804, 0.13119, 0.259962" \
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
  "0.0944483, 0.097541, 0.103882, 0.113695, 0.129516, 0.159256, 0.221352", \
  "0.0979299, 0.101026, 0.107378, 0.117214, 0.133055, 0.162776, 0.224842", \
  "0.106053, 0.109128, 0.115436, 0.125276, 0.141155, 0.170854, 0.23287", \
  "0.12366, 0.126696, 0.132878, 0.142713, 0.15867, 0.188351, 0.250331", \
  "0.158331, 0.161188, 0.167209, 0.177184, 0.193459, 0.223175, 0.285145", \
  "0.210892, 0.213567, 0.219041, 0.228979, 0.247329, 0.277313, 0.338943", \
  "0.283838, 0.286434, 0.291519, 0.299976, 0.318163, 0.351041, 0.41197" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0468909, 0.0493962, 0.0549876, 0.0662087, 0.0929964, 0.151422, 0.274918", \
  "0.046818, 0.0493463, 0.0549545, 0.0661938, 0.0929962, 0.151439, 0.274921", \
  "0.0469461, 0.0495102, 0.0550804, 0.0662914, 0.093037, 0.151478, 0.274901", \
  "0.047509, 0.0500309, 0.0555417, 0.0665659, 0.0932105, 0.151591, 0.274926", \
  "0.0502864, 0.0524701, 0.0573898, 0.067774, 0.0938737, 0.152058, 0.275024", \
  "0.0577539, 0.05938, 0.063385, 0.0722413, 0.0965348, 0.154265, 0.275856", \
  "0.0680131, 0.0698967, 0.0737898, 0.0813143, 0.102343, 0.157529, 0.278793" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0883026, 0.0908638, 0.095538, 0.102588, 0.116226, 0.145688, 0.208105", \
  "0.0924094, 0.0949646, 0.0996158, 0.106648, 0.120234, 0.149616, 0.212018", \
  "0.10086, 0.103405, 0.108, 0.114977, 0.128486, 0.15775, 0.220078", \
  "0.117819, 0.120297, 0.124875, 0.131836, 0.145244, 0.174403, 0.236653", \
  "0.145617, 0.14809, 0.152633, 0.159416, 0.172655, 0.201567, 0.263824", \
  "0.186379, 0.188802, 0.193216, 0.199861, 0.212579, 0.240093, 0.3018", \
  "0.238952, 0.241357, 0.245835, 0.252629, 0.265611, 0.292599, 0.352224" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0183891, 0.0206734, 0.0263653, 0.0385681, 0.069815, 0.135486, 0.263006", \
  "0.0183039, 0.020585, 0.0262225, 0.0383375, 0.0695279, 0.135308, 0.263025", \
  "0.0182236, 0.0204416, 0.0260674, 0.0380293, 0.0690712, 0.134883, 0.262627", \
  "0.0181739, 0.0203953, 0.0258523, 0.0377183, 0.0686376, 0.134478, 0.262277", \
  "0.0179093, 0.0200068, 0.0252562, 0.0367309, 0.0674558, 0.133563, 0.261604", \
  "0.018227, 0.0201866, 0.024924, 0.0350659, 0.0631004, 0.129936, 0.258794", \
  "0.0212917, 0.0232392, 0.0278022, 0.0373783, 0.0624112, 0.125295, 0.252337" \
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
}
