library (epb_cells_typ_1p20V_25C) {
  comment : "written by epb (python3 -m epb char) from netlists of signoff extract";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_operating_conditions : epb_cells_typ_1p20V_25C;
  operating_conditions (epb_cells_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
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
    cell_leakage_power : 55.555;
    leakage_power () {
      value : 35.9512;
      when : "!A";
    }
    leakage_power () {
      value : 75.1589;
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
  "0.0148566, 0.0197319, 0.0290577, 0.0441966, 0.0741226, 0.13371, 0.252721", \
  "0.0189775, 0.0237479, 0.0330745, 0.0482894, 0.0783104, 0.137973, 0.257031", \
  "0.026011, 0.0321432, 0.0414769, 0.0566871, 0.0867744, 0.146529, 0.26566", \
  "0.0348704, 0.0441831, 0.0576269, 0.0739125, 0.103933, 0.163735, 0.28295", \
  "0.0460925, 0.0597833, 0.0798291, 0.104193, 0.138735, 0.198505, 0.317699", \
  "0.0594309, 0.0789861, 0.108664, 0.145162, 0.196903, 0.268446, 0.387643", \
  "0.0759426, 0.102854, 0.144745, 0.19769, 0.274882, 0.382223, 0.52777" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0100987, 0.0165702, 0.0295067, 0.0510848, 0.0942379, 0.180548, 0.353178", \
  "0.0108759, 0.0166013, 0.029523, 0.0510844, 0.094243, 0.180547, 0.353176", \
  "0.0160451, 0.0199987, 0.0305634, 0.0511233, 0.0942564, 0.180564, 0.353174", \
  "0.025309, 0.0307315, 0.0387937, 0.0552163, 0.0945537, 0.180601, 0.353198", \
  "0.0395291, 0.0472662, 0.0594537, 0.0740036, 0.104816, 0.18202, 0.353293", \
  "0.0589854, 0.0720815, 0.0903189, 0.111938, 0.14368, 0.204367, 0.356627", \
  "0.0888906, 0.10723, 0.134938, 0.168413, 0.215866, 0.282062, 0.402566" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.012819, 0.0164126, 0.0232431, 0.0343518, 0.05636, 0.100231, 0.187888", \
  "0.0171514, 0.0207047, 0.027578, 0.0387561, 0.0608252, 0.10474, 0.192422", \
  "0.0237245, 0.028959, 0.0364832, 0.0476734, 0.0698026, 0.113771, 0.20149", \
  "0.0324966, 0.04048, 0.0520287, 0.0657331, 0.0879107, 0.131903, 0.219661", \
  "0.0438365, 0.0558611, 0.0736669, 0.0943805, 0.123773, 0.168383, 0.25611", \
  "0.0581932, 0.0758443, 0.102575, 0.134062, 0.178913, 0.239809, 0.329451", \
  "0.0768196, 0.101718, 0.140005, 0.187123, 0.255067, 0.347773, 0.471909" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.00697986, 0.0114211, 0.0203229, 0.0351573, 0.0648341, 0.12419, 0.242913", \
  "0.00807333, 0.0117639, 0.0203385, 0.0351658, 0.0648382, 0.124196, 0.242911", \
  "0.0130907, 0.0156846, 0.0221489, 0.0354169, 0.06485, 0.124199, 0.242922", \
  "0.0212354, 0.0254701, 0.0313781, 0.0410836, 0.0660942, 0.124271, 0.242952", \
  "0.0342476, 0.0401577, 0.0497041, 0.0608791, 0.0797012, 0.128108, 0.243051", \
  "0.0537448, 0.0636684, 0.078752, 0.0953198, 0.119178, 0.156069, 0.25152", \
  "0.0841014, 0.0996836, 0.121786, 0.148089, 0.184379, 0.233547, 0.30808" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.00378812, 0.00389434, 0.00399628, 0.00406333, 0.00410953, 0.00413701, 0.00415226", \
  "0.00369225, 0.00378, 0.00389017, 0.00398173, 0.00405553, 0.00410389, 0.00413186", \
  "0.00366057, 0.00370129, 0.00378764, 0.00388237, 0.00397969, 0.00405565, 0.00410413", \
  "0.00369806, 0.0037356, 0.0037284, 0.00378997, 0.00388165, 0.00397681, 0.00405037", \
  "0.00393003, 0.00384898, 0.00387312, 0.00380748, 0.00381852, 0.00389328, 0.00397561", \
  "0.00435831, 0.00433787, 0.00415414, 0.00408191, 0.00400163, 0.00392412, 0.0039498", \
  "0.00558993, 0.00535479, 0.00509961, 0.00484965, 0.00458637, 0.00434446, 0.00416602" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "-0.000476193, -0.000372824, -0.000286293, -0.000235207, -0.000202173, -0.000183141, -0.000173012", \
  "-0.000582001, -0.000481427, -0.000372895, -0.000294981, -0.000238315, -0.000203533, -0.000184089", \
  "-0.000639406, -0.000579859, -0.000476432, -0.000380515, -0.000296229, -0.000237703, -0.0002028", \
  "-0.000629426, -0.000595539, -0.000547003, -0.000468729, -0.000373034, -0.00029027, -0.000233834", \
  "-0.000444107, -0.000470809, -0.00049467, -0.000476097, -0.000425077, -0.000345459, -0.000274059", \
  "4.76727e-05, -5.32535e-05, -0.000175924, -0.000267148, -0.00032006, -0.000325379, -0.000286481", \
  "0.00121147, 0.000988307, 0.000722434, 0.00046715, 0.000210598, 3.07907e-06, -0.000119571" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00310034;
      rise_capacitance : 0.00309521;
      fall_capacitance : 0.00310548;
      max_transition : 0.64;
    }
  }
  cell (epb_inv_2) {
    area : 7.2576;
    cell_leakage_power : 111.11;
    leakage_power () {
      value : 71.9021;
      when : "!A";
    }
    leakage_power () {
      value : 150.318;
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
  "0.0133394, 0.0182606, 0.0276175, 0.0427661, 0.0726938, 0.13228, 0.251289", \
  "0.0175262, 0.0222987, 0.0316435, 0.046865, 0.0768863, 0.136546, 0.255601", \
  "0.0237502, 0.0304555, 0.040088, 0.055266, 0.0853548, 0.145105, 0.264233", \
  "0.0315873, 0.0416655, 0.0558439, 0.072511, 0.102534, 0.162329, 0.281534", \
  "0.0410201, 0.0559607, 0.0772611, 0.10232, 0.137336, 0.197102, 0.316285", \
  "0.0526504, 0.0737376, 0.105019, 0.142379, 0.194903, 0.267059, 0.386251", \
  "0.0666381, 0.0959517, 0.139509, 0.19358, 0.271913, 0.380212, 0.526358" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "0.0083101, 0.0147641, 0.02771, 0.0492826, 0.0924381, 0.178748, 0.351377", \
  "0.00948665, 0.0149328, 0.0277068, 0.0492929, 0.0924416, 0.17875, 0.351374", \
  "0.0149546, 0.0189502, 0.029099, 0.0493307, 0.0924404, 0.178762, 0.351377", \
  "0.0233004, 0.0293379, 0.0378289, 0.0539124, 0.0928691, 0.178781, 0.351396", \
  "0.0359339, 0.0453576, 0.0579035, 0.0729048, 0.103523, 0.180236, 0.351484", \
  "0.0545262, 0.0683314, 0.0876157, 0.110633, 0.142816, 0.20303, 0.354953", \
  "0.0830663, 0.102241, 0.131214, 0.165996, 0.21434, 0.280945, 0.401158" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "0.0116628, 0.0153076, 0.0221663, 0.0332827, 0.0552918, 0.0991623, 0.186818", \
  "0.0159075, 0.0196173, 0.0265084, 0.0376881, 0.0597605, 0.103673, 0.191353", \
  "0.0218272, 0.0275154, 0.0354138, 0.0466193, 0.0687384, 0.112707, 0.200424", \
  "0.0296869, 0.0383761, 0.0505594, 0.0646195, 0.0868641, 0.13084, 0.218596", \
  "0.0393858, 0.0525995, 0.0713285, 0.0927261, 0.122576, 0.167323, 0.255057", \
  "0.0519555, 0.0711902, 0.0989675, 0.131618, 0.17715, 0.238591, 0.32841", \
  "0.0678911, 0.0952661, 0.135197, 0.183523, 0.252436, 0.346012, 0.470692" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "0.00573494, 0.01018, 0.0190841, 0.0339176, 0.0635979, 0.122953, 0.241676", \
  "0.00725941, 0.0107085, 0.0191064, 0.0339282, 0.0636011, 0.12296, 0.241674", \
  "0.012073, 0.0150116, 0.021189, 0.0342575, 0.0636311, 0.122975, 0.241687", \
  "0.0199895, 0.0242588, 0.0307401, 0.0399899, 0.0650329, 0.123014, 0.241696", \
  "0.0325233, 0.0391407, 0.0490933, 0.0601506, 0.0789033, 0.126961, 0.241834", \
  "0.0507181, 0.0620653, 0.0774628, 0.0944313, 0.118297, 0.155345, 0.250391", \
  "0.0792859, 0.0952109, 0.119382, 0.146217, 0.183282, 0.232815, 0.307249" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "0.0066214, 0.00686174, 0.00708398, 0.00722378, 0.00731715, 0.00737139, 0.00740139", \
  "0.00646104, 0.00664598, 0.00687614, 0.00706382, 0.00721202, 0.00730779, 0.00736179", \
  "0.00644916, 0.00650882, 0.00668126, 0.00687086, 0.00706418, 0.00721298, 0.00730779", \
  "0.00653382, 0.00660541, 0.00658478, 0.0066971, 0.00687602, 0.00706178, 0.00720458", \
  "0.00697448, 0.00690085, 0.00687313, 0.00676081, 0.00676009, 0.00690217, 0.00706057", \
  "0.00795623, 0.00784427, 0.00746219, 0.00731819, 0.00714899, 0.00697535, 0.00701856", \
  "0.0104355, 0.00996031, 0.00940603, 0.00887371, 0.00832699, 0.00783091, 0.00746132" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "-0.00142297, -0.00117759, -0.00098433, -0.000876719, -0.000809787, -0.000772248, -0.000752497", \
  "-0.00161104, -0.00138967, -0.00115648, -0.000994586, -0.000880288, -0.000811623, -0.000773818", \
  "-0.00168664, -0.00156448, -0.0013561, -0.00116127, -0.00099278, -0.000877631, -0.000809728", \
  "-0.00160767, -0.00157977, -0.00147937, -0.0013279, -0.00114004, -0.000978482, -0.000869149", \
  "-0.00124114, -0.00128586, -0.001358, -0.00132856, -0.00123314, -0.0010815, -0.000944827", \
  "-0.00020346, -0.00040932, -0.000693425, -0.000887531, -0.00100987, -0.00102995, -0.000961772", \
  "0.00220568, 0.00173248, 0.00114905, 0.000606982, 7.1694e-05, -0.00035921, -0.000616662" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00586534;
      rise_capacitance : 0.00585569;
      fall_capacitance : 0.00587498;
      max_transition : 0.64;
    }
  }
  cell (epb_inv_4) {
    area : 10.8864;
    cell_leakage_power : 222.219;
    leakage_power () {
      value : 143.804;
      when : "!A";
    }
    leakage_power () {
      value : 300.635;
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
  "0.013296, 0.0182091, 0.0275592, 0.0427032, 0.0726278, 0.132212, 0.25122", \
  "0.0174846, 0.0222526, 0.0315896, 0.0468058, 0.0768227, 0.136479, 0.255533", \
  "0.023695, 0.0304035, 0.0400389, 0.0552108, 0.0852945, 0.145041, 0.264166", \
  "0.0315284, 0.041607, 0.0557891, 0.0724603, 0.10248, 0.162269, 0.28147", \
  "0.0409529, 0.0558957, 0.077204, 0.102267, 0.137286, 0.197046, 0.316225", \
  "0.0525806, 0.0736705, 0.104959, 0.142316, 0.194848, 0.267008, 0.386196", \
  "0.0665619, 0.0958759, 0.139444, 0.193514, 0.271852, 0.380157, 0.526306" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "0.00830288, 0.0147615, 0.0277054, 0.0492769, 0.0924337, 0.178743, 0.351372", \
  "0.00949967, 0.014945, 0.0277042, 0.0492877, 0.0924361, 0.178746, 0.35137", \
  "0.0149627, 0.018963, 0.0291046, 0.0493262, 0.0924373, 0.178757, 0.351372", \
  "0.0233069, 0.0293477, 0.0378457, 0.0539225, 0.0928733, 0.178775, 0.351392", \
  "0.0359307, 0.0453638, 0.0579166, 0.0729132, 0.10353, 0.180239, 0.351479", \
  "0.0545476, 0.0683088, 0.0876255, 0.110645, 0.142831, 0.203038, 0.354953", \
  "0.0830418, 0.102219, 0.131212, 0.165993, 0.214348, 0.280954, 0.401166" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "0.0116283, 0.0152662, 0.0221198, 0.0332335, 0.055241, 0.0991106, 0.186766", \
  "0.0158667, 0.0195792, 0.0264653, 0.037641, 0.059711, 0.103622, 0.191301", \
  "0.0217843, 0.0274717, 0.0353751, 0.046576, 0.0686911, 0.112658, 0.200373", \
  "0.02963, 0.0383303, 0.0505168, 0.0645781, 0.0868206, 0.130792, 0.218547", \
  "0.0393285, 0.0525464, 0.0712754, 0.0926803, 0.122532, 0.167278, 0.25501", \
  "0.0518925, 0.0711322, 0.0989098, 0.131568, 0.177102, 0.238547, 0.328367", \
  "0.0678187, 0.0951959, 0.135133, 0.183468, 0.252383, 0.345965, 0.470648" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "0.00573518, 0.0101745, 0.0190815, 0.0339152, 0.0635942, 0.122951, 0.241673", \
  "0.00727066, 0.0107142, 0.0191038, 0.0339237, 0.0635971, 0.122957, 0.241671", \
  "0.0120812, 0.0150261, 0.021201, 0.034259, 0.063628, 0.122972, 0.241684", \
  "0.0199872, 0.0242708, 0.0307536, 0.0400122, 0.0650422, 0.12301, 0.241692", \
  "0.0325256, 0.0391667, 0.0491153, 0.0601754, 0.0789168, 0.126964, 0.241831", \
  "0.0507128, 0.0620808, 0.0774757, 0.0944498, 0.118309, 0.155361, 0.250393", \
  "0.0792699, 0.0952061, 0.119388, 0.146223, 0.183298, 0.232833, 0.307262" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "0.0130361, 0.013509, 0.0139462, 0.0142216, 0.0144056, 0.0145124, 0.0145712", \
  "0.012719, 0.0130833, 0.0135366, 0.0139064, 0.014198, 0.0143864, 0.0144944", \
  "0.0126971, 0.0128129, 0.0131522, 0.0135257, 0.0139064, 0.0142004, 0.0143864", \
  "0.0128682, 0.013008, 0.0129644, 0.013184, 0.0135356, 0.0139004, 0.0141812", \
  "0.0137483, 0.0136023, 0.0135426, 0.0133167, 0.0133099, 0.0135895, 0.0138991", \
  "0.0157166, 0.0154884, 0.0147242, 0.0144344, 0.0140935, 0.0137419, 0.0138199", \
  "0.0206734, 0.019723, 0.018613, 0.0175469, 0.0164514, 0.0154566, 0.0147126" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "-0.00266821, -0.0021858, -0.00180583, -0.00159404, -0.0014622, -0.00138822, -0.00134927", \
  "-0.00304053, -0.00260424, -0.00214512, -0.00182632, -0.00160114, -0.00146579, -0.00139126", \
  "-0.0031878, -0.00294864, -0.00253835, -0.00215465, -0.00182275, -0.00159585, -0.00146201", \
  "-0.00302778, -0.00297548, -0.00277902, -0.00248179, -0.00211217, -0.00179418, -0.0015789", \
  "-0.00229591, -0.00238396, -0.00253264, -0.00247696, -0.00229221, -0.00199511, -0.00172689", \
  "-0.000219259, -0.000629087, -0.00120078, -0.00159115, -0.00183943, -0.00188561, -0.00175553", \
  "0.00460113, 0.00365455, 0.00248655, 0.00140079, 0.000327745, -0.000538026, -0.00105877" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0114389;
      rise_capacitance : 0.0114202;
      fall_capacitance : 0.0114576;
      max_transition : 0.64;
    }
  }
  cell (epb_inv_8) {
    area : 18.144;
    cell_leakage_power : 444.44;
    leakage_power () {
      value : 287.609;
      when : "!A";
    }
    leakage_power () {
      value : 601.271;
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
  "0.0132742, 0.0181834, 0.0275301, 0.0426718, 0.0725948, 0.132178, 0.251186", \
  "0.0174637, 0.0222295, 0.0315627, 0.0467761, 0.0767908, 0.136446, 0.255499", \
  "0.0236675, 0.0303775, 0.0400144, 0.0551832, 0.0852644, 0.145009, 0.264133", \
  "0.031499, 0.0415778, 0.0557618, 0.072435, 0.102453, 0.162239, 0.281438", \
  "0.0409194, 0.0558633, 0.0771754, 0.10224, 0.137261, 0.197019, 0.316194", \
  "0.0525458, 0.0736371, 0.104928, 0.142285, 0.19482, 0.266983, 0.386168", \
  "0.0665239, 0.095838, 0.139411, 0.193481, 0.271821, 0.380129, 0.52628" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "0.00829914, 0.0147601, 0.027703, 0.049274, 0.0924315, 0.178741, 0.35137", \
  "0.009506, 0.014951, 0.0277028, 0.0492851, 0.0924334, 0.178744, 0.351368", \
  "0.0149666, 0.0189692, 0.0291074, 0.0493239, 0.0924357, 0.178755, 0.35137", \
  "0.02331, 0.0293525, 0.0378539, 0.0539275, 0.0928754, 0.178772, 0.35139", \
  "0.0359291, 0.0453668, 0.057923, 0.0729173, 0.103535, 0.18024, 0.351476", \
  "0.0545582, 0.0682974, 0.0876304, 0.110651, 0.142839, 0.203043, 0.354954", \
  "0.0830295, 0.102207, 0.131211, 0.165992, 0.214353, 0.280959, 0.40117" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "0.011611, 0.0152455, 0.0220965, 0.0332089, 0.0552156, 0.0990848, 0.18674", \
  "0.015846, 0.0195601, 0.0264437, 0.0376175, 0.0596863, 0.103597, 0.191275", \
  "0.0217628, 0.0274498, 0.0353557, 0.0465544, 0.0686675, 0.112633, 0.200348", \
  "0.0296015, 0.0383075, 0.0504955, 0.0645574, 0.0867989, 0.130769, 0.218522", \
  "0.0392999, 0.0525199, 0.071249, 0.0926574, 0.122511, 0.167256, 0.254987", \
  "0.0518636, 0.071105, 0.0988817, 0.131543, 0.177078, 0.238525, 0.328345", \
  "0.0677826, 0.0951609, 0.135102, 0.18344, 0.252357, 0.345942, 0.470626" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "0.00573506, 0.0101739, 0.0190801, 0.0339139, 0.0635923, 0.122949, 0.241671", \
  "0.00727922, 0.010717, 0.0191024, 0.0339215, 0.063595, 0.122955, 0.241669", \
  "0.0120852, 0.0150332, 0.0212069, 0.0342597, 0.0636265, 0.12297, 0.241682", \
  "0.0199859, 0.0242767, 0.0307602, 0.0400234, 0.0650468, 0.123007, 0.24169", \
  "0.0325267, 0.0391796, 0.0491263, 0.0601877, 0.0789236, 0.126966, 0.241829", \
  "0.0507096, 0.0620865, 0.0774812, 0.0944588, 0.118315, 0.155369, 0.250395", \
  "0.0792618, 0.0952037, 0.11939, 0.146226, 0.183305, 0.232843, 0.307268" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "0.0258656, 0.0268035, 0.0276707, 0.0282171, 0.0285819, 0.0287944, 0.0289108", \
  "0.0252349, 0.0259578, 0.0268575, 0.0275919, 0.0281715, 0.0285435, 0.0287572", \
  "0.0251929, 0.025421, 0.0260941, 0.0268347, 0.0275919, 0.0281751, 0.0285448", \
  "0.025537, 0.0258131, 0.0257235, 0.0261579, 0.0268563, 0.0275787, 0.0281367", \
  "0.0272959, 0.0270051, 0.0268816, 0.0264279, 0.0264099, 0.0269619, 0.0275751", \
  "0.0312373, 0.0307765, 0.0292481, 0.028667, 0.0279818, 0.027275, 0.027425", \
  "0.0411489, 0.0392481, 0.0370268, 0.0348936, 0.0327, 0.0307068, 0.0292153" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "-0.00515867, -0.00420217, -0.00344874, -0.00302858, -0.0027669, -0.00262002, -0.00254267", \
  "-0.00589945, -0.00503331, -0.00412232, -0.00348969, -0.00304273, -0.00277402, -0.00262603", \
  "-0.00619006, -0.00571687, -0.00490276, -0.0041413, -0.00348256, -0.00303218, -0.00276646", \
  "-0.00586789, -0.00576683, -0.00537824, -0.00478948, -0.00405634, -0.00342547, -0.00299831", \
  "-0.00440539, -0.00458005, -0.00488182, -0.00477365, -0.00441025, -0.00382222, -0.00329091", \
  "-0.000249861, -0.00106769, -0.00221492, -0.00299815, -0.00349839, -0.00359681, -0.00334292", \
  "0.00939212, 0.00749879, 0.00516164, 0.00298849, 0.000839949, -0.000895555, -0.00194288" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.022586;
      rise_capacitance : 0.0225493;
      fall_capacitance : 0.0226228;
      max_transition : 0.64;
    }
  }
  cell (epb_inv_16) {
    area : 34.4736;
    cell_leakage_power : 888.881;
    leakage_power () {
      value : 575.218;
      when : "!A";
    }
    leakage_power () {
      value : 1202.55;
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
  "0.0132633, 0.0181705, 0.0275155, 0.0426561, 0.0725783, 0.132161, 0.251169", \
  "0.0174532, 0.022218, 0.0315492, 0.0467613, 0.0767749, 0.136429, 0.255482", \
  "0.0236538, 0.0303646, 0.0400021, 0.0551694, 0.0852493, 0.144993, 0.264116", \
  "0.0314843, 0.0415632, 0.0557481, 0.0724223, 0.102439, 0.162224, 0.281422", \
  "0.0409026, 0.055847, 0.0771612, 0.102227, 0.137248, 0.197005, 0.316179", \
  "0.0525283, 0.0736203, 0.104913, 0.142269, 0.194806, 0.26697, 0.386154", \
  "0.0665049, 0.0958191, 0.139395, 0.193465, 0.271806, 0.380115, 0.526267" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "0.00829723, 0.0147594, 0.0277018, 0.0492725, 0.0924303, 0.17874, 0.351368", \
  "0.00950911, 0.0149539, 0.0277021, 0.0492838, 0.092432, 0.178742, 0.351366", \
  "0.0149684, 0.0189723, 0.0291087, 0.0493228, 0.0924349, 0.178754, 0.35137", \
  "0.0233116, 0.0293549, 0.037858, 0.05393, 0.0928764, 0.178771, 0.351389", \
  "0.0359282, 0.0453682, 0.0579262, 0.0729194, 0.103536, 0.180241, 0.351475", \
  "0.0545634, 0.0682916, 0.0876328, 0.110654, 0.142843, 0.203045, 0.354954", \
  "0.0830233, 0.102201, 0.13121, 0.165992, 0.214355, 0.280962, 0.401173" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "0.0116023, 0.0152352, 0.0220849, 0.0331966, 0.0552029, 0.0990718, 0.186727", \
  "0.0158357, 0.0195506, 0.0264329, 0.0376057, 0.0596739, 0.103584, 0.191262", \
  "0.0217521, 0.0274389, 0.035346, 0.0465435, 0.0686556, 0.11262, 0.200335", \
  "0.0295873, 0.038296, 0.0504849, 0.0645471, 0.086788, 0.130757, 0.218509", \
  "0.0392856, 0.0525066, 0.0712357, 0.092646, 0.1225, 0.167266, 0.254969", \
  "0.0518479, 0.0710904, 0.0988673, 0.131531, 0.177066, 0.238605, 0.328328", \
  "0.0677645, 0.0951433, 0.135086, 0.183426, 0.252344, 0.34593, 0.470615" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "0.00573498, 0.0101737, 0.0190794, 0.0339132, 0.0635914, 0.122948, 0.24167", \
  "0.00728347, 0.0107183, 0.0191016, 0.0339203, 0.063594, 0.122955, 0.241668", \
  "0.0120872, 0.0150367, 0.0212098, 0.03426, 0.0636257, 0.122969, 0.241681", \
  "0.0199852, 0.0242797, 0.0307635, 0.0400289, 0.0650491, 0.123006, 0.241689", \
  "0.0325272, 0.0391861, 0.0491318, 0.0601939, 0.0788256, 0.127045, 0.241811", \
  "0.0507082, 0.0620903, 0.0774844, 0.0944634, 0.118219, 0.155275, 0.250404", \
  "0.0792577, 0.0952024, 0.119392, 0.146227, 0.183309, 0.232848, 0.307272" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "0.0515291, 0.0533972, 0.0551239, 0.0562135, 0.0569407, 0.0573631, 0.0575983", \
  "0.0502713, 0.0517115, 0.0535039, 0.0549655, 0.0561211, 0.0568651, 0.0572863", \
  "0.0501892, 0.050642, 0.0519822, 0.0534594, 0.0549655, 0.0561283, 0.0568663", \
  "0.0508793, 0.0514282, 0.0512466, 0.0521094, 0.0535002, 0.0549414, 0.0560503", \
  "0.054396, 0.0538152, 0.0535649, 0.0526565, 0.0526145, 0.0537126, 0.0549342", \
  "0.0622835, 0.0613573, 0.0583, 0.057136, 0.055762, 0.0543436, 0.054634", \
  "0.0821047, 0.0783037, 0.0738589, 0.0695905, 0.0652033, 0.0612133, 0.0582217" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "-0.0101444, -0.0082397, -0.00673932, -0.00590243, -0.00538105, -0.0050884, -0.00493426", \
  "-0.0116221, -0.00989623, -0.00808147, -0.0068212, -0.00593065, -0.00539523, -0.00510031", \
  "-0.0121993, -0.0112581, -0.00963635, -0.00811937, -0.00680697, -0.00590959, -0.00538012", \
  "-0.0115528, -0.0113543, -0.0105814, -0.0094096, -0.00794942, -0.00669282, -0.00584186", \
  "-0.00862726, -0.0089756, -0.00958339, -0.00936408, -0.00865439, -0.00748045, -0.00642245", \
  "-0.000319241, -0.00195058, -0.00424879, -0.00575416, -0.00685284, -0.00702816, -0.00652271", \
  "0.0189693, 0.0151825, 0.0105071, 0.00615912, 0.00185958, -0.00161539, -0.00371589" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0448803;
      rise_capacitance : 0.0448074;
      fall_capacitance : 0.0449532;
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
    cell_leakage_power : 1.82752e+08;
    leakage_power () {
      value : 1.82539e+08;
      when : "!A";
    }
    leakage_power () {
      value : 1.82965e+08;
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
  "0.0363582, 0.0393068, 0.0450348, 0.0532688, 0.0686888, 0.100711, 0.165743", \
  "0.0394834, 0.0423401, 0.0479811, 0.0562157, 0.0715672, 0.10355, 0.168624", \
  "0.0469849, 0.0496201, 0.0550016, 0.0632134, 0.0784172, 0.110257, 0.175334", \
  "0.0597413, 0.0621619, 0.0669001, 0.0752731, 0.0904525, 0.121723, 0.186509", \
  "0.0766514, 0.0791776, 0.0838292, 0.0910673, 0.106381, 0.13703, 0.201039", \
  "0.0963874, 0.0990671, 0.104024, 0.111358, 0.124978, 0.15544, 0.217694", \
  "0.116039, 0.11883, 0.124005, 0.13166, 0.145051, 0.172137, 0.23377" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0179424, 0.0212332, 0.0282892, 0.0423406, 0.0738849, 0.139245, 0.269816", \
  "0.0181099, 0.0213955, 0.0283288, 0.0422476, 0.0737447, 0.139111, 0.269765", \
  "0.0191796, 0.0223829, 0.0290594, 0.042625, 0.0739356, 0.139052, 0.269723", \
  "0.023743, 0.0272156, 0.0331037, 0.0453176, 0.0755972, 0.139658, 0.269723", \
  "0.0315931, 0.034057, 0.0409015, 0.0521939, 0.0792498, 0.14162, 0.270061", \
  "0.0474615, 0.0488314, 0.0528238, 0.063474, 0.0879767, 0.144827, 0.271659", \
  "0.0703797, 0.0711224, 0.0735375, 0.0800084, 0.102019, 0.153612, 0.273475" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0590395, 0.0613038, 0.0653912, 0.0716623, 0.0845397, 0.114151, 0.17813", \
  "0.0627283, 0.0649856, 0.0690801, 0.0753552, 0.0882567, 0.117891, 0.181869", \
  "0.0712761, 0.0735129, 0.0776053, 0.0838662, 0.096716, 0.126339, 0.19032", \
  "0.0889346, 0.0911604, 0.0950767, 0.10122, 0.113982, 0.143409, 0.207397", \
  "0.119063, 0.121212, 0.125126, 0.131207, 0.143604, 0.171718, 0.235302", \
  "0.159897, 0.162106, 0.166133, 0.172299, 0.184292, 0.211294, 0.274489", \
  "0.214761, 0.217134, 0.22148, 0.228005, 0.24019, 0.265751, 0.326947" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0156048, 0.0179, 0.0236738, 0.0367875, 0.0710312, 0.139867, 0.271243", \
  "0.0156978, 0.0179756, 0.0237732, 0.0369139, 0.0711566, 0.139939, 0.271265", \
  "0.0157437, 0.0181176, 0.0238355, 0.0369279, 0.0711392, 0.139914, 0.271247", \
  "0.0157167, 0.0179341, 0.0235827, 0.0363899, 0.0704795, 0.139472, 0.270997", \
  "0.0177426, 0.0197673, 0.0248142, 0.0359138, 0.0672946, 0.136684, 0.268809", \
  "0.0216454, 0.0233148, 0.0276799, 0.0370651, 0.0656622, 0.133914, 0.265936", \
  "0.0284456, 0.0300126, 0.0337122, 0.0416606, 0.0651984, 0.131472, 0.264253" \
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
  "0.0618962, 0.0643776, 0.0691666, 0.0766991, 0.0912098, 0.121957, 0.18602", \
  "0.0656291, 0.068125, 0.0729473, 0.0804971, 0.0950136, 0.12575, 0.189775", \
  "0.0738959, 0.0764372, 0.0813171, 0.0889391, 0.103509, 0.134232, 0.198232", \
  "0.0904933, 0.0930121, 0.0980149, 0.105763, 0.120448, 0.15126, 0.215267", \
  "0.117147, 0.119703, 0.124723, 0.132582, 0.147132, 0.177635, 0.241687", \
  "0.153281, 0.155848, 0.160801, 0.168762, 0.183457, 0.213224, 0.277076", \
  "0.203412, 0.205956, 0.210849, 0.218776, 0.234056, 0.263057, 0.326158" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.030682, 0.0343649, 0.0422018, 0.0567143, 0.0881149, 0.152159, 0.281854", \
  "0.030689, 0.0343545, 0.0421888, 0.0567214, 0.0881279, 0.152179, 0.281875", \
  "0.0309036, 0.0344962, 0.0422122, 0.0566829, 0.0880775, 0.152151, 0.281861", \
  "0.0313582, 0.0347808, 0.0421993, 0.0564416, 0.0878154, 0.151997, 0.281809", \
  "0.0328037, 0.0357512, 0.0422806, 0.0555879, 0.0865851, 0.151065, 0.281275", \
  "0.0363426, 0.0390218, 0.0446797, 0.0563254, 0.085913, 0.14995, 0.280234", \
  "0.0413371, 0.0440468, 0.0495012, 0.0594843, 0.0861819, 0.149799, 0.279396" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0632519, 0.0652992, 0.0691954, 0.075408, 0.087898, 0.115598, 0.177294", \
  "0.0672625, 0.0692859, 0.0731386, 0.0793036, 0.0917003, 0.11927, 0.1809", \
  "0.0749403, 0.0769421, 0.0807492, 0.0868403, 0.099157, 0.126572, 0.188146", \
  "0.0865975, 0.0885941, 0.0923981, 0.098439, 0.1106, 0.137931, 0.199444", \
  "0.103372, 0.10533, 0.108993, 0.114801, 0.126426, 0.152941, 0.21461", \
  "0.12433, 0.126303, 0.130061, 0.135945, 0.147668, 0.1735, 0.233393", \
  "0.146382, 0.148426, 0.152298, 0.158358, 0.170293, 0.196167, 0.254727" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0207387, 0.0229432, 0.0279412, 0.0381958, 0.0656561, 0.130289, 0.259347", \
  "0.0206675, 0.0228752, 0.0278445, 0.0380122, 0.0653336, 0.129974, 0.259124", \
  "0.0206935, 0.0228372, 0.027735, 0.0378369, 0.065043, 0.129703, 0.258946", \
  "0.0202813, 0.0224425, 0.0274617, 0.0375082, 0.0647562, 0.129472, 0.258789", \
  "0.0191904, 0.0212574, 0.0258998, 0.035255, 0.0623775, 0.128034, 0.257935", \
  "0.019604, 0.0218601, 0.0265948, 0.0359647, 0.0610069, 0.124094, 0.254836", \
  "0.0212578, 0.0234771, 0.0282697, 0.0377103, 0.0619209, 0.122701, 0.250018" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0143262;
      rise_capacitance : 0.0143149;
      fall_capacitance : 0.0143376;
      max_transition : 0.64;
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.0784345;
      rise_capacitance : 0.0789637;
      fall_capacitance : 0.0779053;
      max_transition : 0.64;
    }
  }
  cell (epb_bias_1) {
    area : 439.085;
    cell_leakage_power : 7.89436e+07;
    dont_touch : true;
    dont_use : true;
    pin (VBN) {
      direction : output;
    }
  }
  cell (epb_cml2cmos_1) {
    area : 344.736;
    cell_leakage_power : 5.15149e+08;
    leakage_power () {
      value : 5.14186e+08;
      when : "AP&!AN";
    }
    leakage_power () {
      value : 5.16113e+08;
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
  "0.266827, 0.271828, 0.279851, 0.290311, 0.306763, 0.33556, 0.391769", \
  "0.265993, 0.270995, 0.279011, 0.289463, 0.30591, 0.334705, 0.390895", \
  "0.265339, 0.270331, 0.278343, 0.288786, 0.305218, 0.334002, 0.390203", \
  "0.265455, 0.270441, 0.278443, 0.28887, 0.305286, 0.33407, 0.390251", \
  "0.268118, 0.273117, 0.281141, 0.291576, 0.307984, 0.336772, 0.392969", \
  "0.275693, 0.280938, 0.289366, 0.300192, 0.316934, 0.345906, 0.402252", \
  "0.274004, 0.280076, 0.289917, 0.302386, 0.320843, 0.35112, 0.40891" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0246017, 0.0276027, 0.0326569, 0.0400869, 0.0557936, 0.0919049, 0.170815", \
  "0.0246066, 0.0275776, 0.0326045, 0.0400704, 0.0557903, 0.0918639, 0.170819", \
  "0.0245498, 0.0275455, 0.0325906, 0.0400309, 0.0557151, 0.0918776, 0.170809", \
  "0.0245162, 0.0275124, 0.0325228, 0.0399524, 0.0557148, 0.0918171, 0.170577", \
  "0.024584, 0.0275886, 0.0325739, 0.039975, 0.0557275, 0.0918031, 0.170626", \
  "0.0261079, 0.0292062, 0.0342713, 0.0415755, 0.0568826, 0.0925968, 0.17136", \
  "0.0316094, 0.0352093, 0.0407484, 0.0480975, 0.0625393, 0.096974, 0.17614" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.25454, 0.259065, 0.266299, 0.275754, 0.29101, 0.316925, 0.365612", \
  "0.253456, 0.257994, 0.265215, 0.274666, 0.289917, 0.31583, 0.364516", \
  "0.252537, 0.257068, 0.264286, 0.27373, 0.288973, 0.314883, 0.363566", \
  "0.252442, 0.256957, 0.264176, 0.273611, 0.288844, 0.31475, 0.363427", \
  "0.255572, 0.260099, 0.267332, 0.276778, 0.292018, 0.317931, 0.366601", \
  "0.264604, 0.269341, 0.276885, 0.286673, 0.30226, 0.328397, 0.377119", \
  "0.263261, 0.268751, 0.277532, 0.288795, 0.306126, 0.333623, 0.383073" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0220437, 0.0244862, 0.0287374, 0.0353368, 0.0484819, 0.0770668, 0.139274", \
  "0.0220513, 0.024463, 0.0287097, 0.0353033, 0.0484634, 0.0770554, 0.139275", \
  "0.0220283, 0.024435, 0.0286839, 0.0352888, 0.048441, 0.0770394, 0.139262", \
  "0.0220201, 0.0244353, 0.0286745, 0.0352392, 0.0484216, 0.0770236, 0.139238", \
  "0.0220961, 0.0245205, 0.0287537, 0.0353091, 0.0484756, 0.0770568, 0.13921", \
  "0.0235899, 0.0260894, 0.0303623, 0.0368173, 0.0497183, 0.0778286, 0.139548", \
  "0.0288514, 0.0317168, 0.0364298, 0.0431527, 0.0554639, 0.0820575, 0.142526" \
);
        }
      }
      internal_power () {
        related_pin : "AP";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0255557, 0.0255509, 0.0255701, 0.025617, 0.0256866, 0.0257767, 0.0258284", \
  "0.0254039, 0.0254003, 0.0254184, 0.025464, 0.0255337, 0.0256226, 0.0256757", \
  "0.0250156, 0.0250121, 0.0250314, 0.0250758, 0.0251456, 0.0252334, 0.0252831", \
  "0.024175, 0.0241678, 0.0241898, 0.0242367, 0.0243306, 0.0244991, 0.0246909", \
  "0.022871, 0.0228638, 0.0228821, 0.0229208, 0.0229982, 0.0230784, 0.023128", \
  "0.0214826, 0.0214616, 0.0214766, 0.0215157, 0.0215667, 0.0216358, 0.021672", \
  "0.0222866, 0.0222662, 0.0222662, 0.0223179, 0.0223816, 0.022473, 0.022544" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0443798, 0.0443846, 0.0444218, 0.0445009, 0.0446341, 0.0448128, 0.0449976", \
  "0.0442886, 0.0442934, 0.0443306, 0.0444086, 0.0445429, 0.044724, 0.0449062", \
  "0.0440172, 0.044022, 0.0440591, 0.044137, 0.0442701, 0.0444511, 0.0446331", \
  "0.0434765, 0.0434775, 0.0435171, 0.043595, 0.0437266, 0.0439075, 0.0440891", \
  "0.0428541, 0.0428514, 0.0428874, 0.0429566, 0.0430832, 0.0432698, 0.0434389", \
  "0.0427018, 0.0426867, 0.0427107, 0.0427677, 0.0428726, 0.0430346, 0.0432024", \
  "0.0444082, 0.0443722, 0.0443842, 0.0444405, 0.0445568, 0.0447091, 0.0448901" \
);
        }
      }
    }
    pin (AP) {
      direction : input;
      capacitance : 0.00949429;
      rise_capacitance : 0.00950717;
      fall_capacitance : 0.00948142;
      max_transition : 0.64;
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00787415;
      rise_capacitance : 0.007878;
      fall_capacitance : 0.00787031;
      max_transition : 0.64;
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.00522586;
      rise_capacitance : 0.00528634;
      fall_capacitance : 0.00516538;
      max_transition : 0.64;
    }
  }
}
