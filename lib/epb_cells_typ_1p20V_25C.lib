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
  "0.0148554, 0.0197253, 0.0290518, 0.0441909, 0.0741272, 0.133723, 0.252772", \
  "0.0189774, 0.0237446, 0.0330679, 0.0482903, 0.0783178, 0.137996, 0.257072", \
  "0.0260295, 0.0321413, 0.0414798, 0.0566872, 0.0867832, 0.146564, 0.26569", \
  "0.0349803, 0.0442129, 0.0576369, 0.0738965, 0.103953, 0.163788, 0.283021", \
  "0.046137, 0.0598463, 0.0800417, 0.104305, 0.138759, 0.19852, 0.317809", \
  "0.0597524, 0.0793314, 0.108924, 0.145261, 0.197086, 0.268483, 0.387686", \
  "0.075939, 0.103077, 0.144931, 0.197694, 0.274904, 0.382277, 0.527841" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0101328, 0.0165923, 0.0295463, 0.0511528, 0.0943114, 0.180797, 0.353459", \
  "0.0108637, 0.0165892, 0.0295513, 0.0511238, 0.0943417, 0.180691, 0.353539", \
  "0.0159445, 0.0199654, 0.0305501, 0.051135, 0.0943791, 0.180733, 0.353556", \
  "0.0245364, 0.0301771, 0.0386058, 0.0551012, 0.0946383, 0.180797, 0.353534", \
  "0.0376007, 0.0460782, 0.0583667, 0.0733956, 0.104627, 0.181939, 0.353371", \
  "0.0571535, 0.0698839, 0.0886486, 0.110926, 0.143082, 0.203887, 0.356473", \
  "0.0878761, 0.106068, 0.133977, 0.167724, 0.215536, 0.281946, 0.402592" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0128209, 0.0164059, 0.0232345, 0.0343436, 0.0563516, 0.100223, 0.187881", \
  "0.0171475, 0.020697, 0.02757, 0.0387444, 0.0608154, 0.104729, 0.192413", \
  "0.0237674, 0.0289709, 0.0364688, 0.0476642, 0.0697952, 0.113768, 0.20149", \
  "0.0326178, 0.040609, 0.0520979, 0.0657463, 0.0879, 0.131909, 0.219675", \
  "0.0441285, 0.0562135, 0.0737687, 0.0946257, 0.123886, 0.16841, 0.256157", \
  "0.0587065, 0.0764135, 0.102699, 0.13446, 0.179142, 0.239946, 0.329447", \
  "0.0767314, 0.101931, 0.140118, 0.187312, 0.255095, 0.347884, 0.47196" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.00698402, 0.011422, 0.0203237, 0.0351655, 0.0648538, 0.124225, 0.242969", \
  "0.00806038, 0.0117136, 0.0203214, 0.0351638, 0.0648529, 0.124225, 0.242969", \
  "0.0127627, 0.0155359, 0.0220351, 0.0353589, 0.0648535, 0.124217, 0.24298", \
  "0.0205708, 0.0247912, 0.031029, 0.0407842, 0.0660283, 0.124225, 0.242981", \
  "0.0329035, 0.0394697, 0.048742, 0.0599341, 0.0787746, 0.127624, 0.242956", \
  "0.0522528, 0.0623754, 0.0769941, 0.0938565, 0.11766, 0.155038, 0.250953", \
  "0.0828608, 0.0985469, 0.121009, 0.147367, 0.183727, 0.233029, 0.307653" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.00378277, 0.00388391, 0.00397517, 0.00402661, 0.00404005, 0.00403129, 0.0041129", \
  "0.00369453, 0.00377651, 0.0038756, 0.00395113, 0.00399193, 0.00400441, 0.00409706", \
  "0.003656, 0.00369974, 0.00377304, 0.00385165, 0.00391621, 0.00395725, 0.00406969", \
  "0.00370044, 0.00370794, 0.0037253, 0.00376813, 0.00382585, 0.00388561, 0.00402289", \
  "0.0038923, 0.00385071, 0.00381963, 0.00379116, 0.00378228, 0.00381529, 0.00396433", \
  "0.0043976, 0.00428782, 0.00416053, 0.00406487, 0.00394775, 0.00385476, 0.00394332", \
  "0.00557178, 0.00536012, 0.00509277, 0.00483177, 0.00456046, 0.0043021, 0.00414226" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "-0.000482345, -0.000378707, -0.000292034, -0.000240884, -0.000207823, -0.000188878, -0.000178717", \
  "-0.000587604, -0.000486809, -0.000377811, -0.000299628, -0.000242928, -0.000208144, -0.000188809", \
  "-0.000651578, -0.00058289, -0.000480718, -0.000384728, -0.000300446, -0.000241975, -0.000207124", \
  "-0.000630219, -0.000608062, -0.00055229, -0.000472697, -0.000377077, -0.000294367, -0.000238039", \
  "-0.000451825, -0.000484603, -0.000501533, -0.000485206, -0.00042886, -0.000349317, -0.000277869", \
  "4.21591e-05, -6.43891e-05, -0.000180562, -0.000269609, -0.000325953, -0.000327566, -0.000288934", \
  "0.00120558, 0.00099268, 0.000723544, 0.000468667, 0.000212267, 4.36849e-06, -0.000118357" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00310372;
      rise_capacitance : 0.00310348;
      fall_capacitance : 0.00310398;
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
  "0.0133364, 0.0182552, 0.0276147, 0.0427677, 0.0727036, 0.132304, 0.251337", \
  "0.0175227, 0.0223018, 0.0316395, 0.0468702, 0.0768972, 0.136569, 0.255633", \
  "0.0237868, 0.0304713, 0.0400716, 0.0552794, 0.0853736, 0.145139, 0.264305", \
  "0.0316767, 0.0417555, 0.055877, 0.0725108, 0.102557, 0.162375, 0.281625", \
  "0.0414119, 0.0562429, 0.0774554, 0.102414, 0.137377, 0.197138, 0.316369", \
  "0.0531801, 0.0742137, 0.10515, 0.14247, 0.195099, 0.267111, 0.386318", \
  "0.0669191, 0.095998, 0.139595, 0.193662, 0.272004, 0.38025, 0.526447" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "0.00832544, 0.0147764, 0.0277499, 0.0493514, 0.0925687, 0.179031, 0.351608", \
  "0.00949251, 0.0149452, 0.0277421, 0.0493674, 0.0925281, 0.178965, 0.351706", \
  "0.0147057, 0.0187526, 0.0289779, 0.0493666, 0.092563, 0.178965, 0.351762", \
  "0.0226208, 0.028786, 0.0374845, 0.0536571, 0.0928764, 0.178951, 0.351763", \
  "0.0346564, 0.043913, 0.0568707, 0.0723405, 0.10317, 0.180132, 0.351725", \
  "0.0528652, 0.0666738, 0.0863937, 0.109335, 0.141953, 0.202652, 0.354761", \
  "0.0815907, 0.101506, 0.130561, 0.165329, 0.213944, 0.280932, 0.401186" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "0.0116598, 0.0152991, 0.0221565, 0.0332729, 0.0552823, 0.0991527, 0.18681", \
  "0.0158959, 0.0196029, 0.0264955, 0.0376781, 0.05975, 0.103663, 0.191344", \
  "0.0218267, 0.0275393, 0.035409, 0.0466059, 0.0687365, 0.112706, 0.200426", \
  "0.0297396, 0.0384717, 0.0505833, 0.0646368, 0.0868533, 0.130856, 0.218617", \
  "0.0398623, 0.0530213, 0.0715042, 0.0929866, 0.122729, 0.167369, 0.255105", \
  "0.0525868, 0.0717566, 0.0993325, 0.132006, 0.177429, 0.238757, 0.328406", \
  "0.0681817, 0.0953317, 0.135238, 0.183695, 0.25254, 0.346132, 0.470755" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "0.00574868, 0.0101812, 0.0190836, 0.0339259, 0.0636125, 0.122983, 0.241729", \
  "0.00723499, 0.0106487, 0.0190801, 0.0339236, 0.0636107, 0.122979, 0.241722", \
  "0.0118464, 0.0148897, 0.0210686, 0.0341948, 0.0636116, 0.122981, 0.241727", \
  "0.0191894, 0.0238032, 0.0302954, 0.0399084, 0.0649131, 0.122991, 0.241741", \
  "0.0307387, 0.037939, 0.0477097, 0.0591716, 0.0779492, 0.12653, 0.241741", \
  "0.0488162, 0.0598929, 0.0752771, 0.0927128, 0.116876, 0.154229, 0.24987", \
  "0.0776837, 0.0948067, 0.118343, 0.145527, 0.182518, 0.232232, 0.306863" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "0.00661536, 0.00684086, 0.00704054, 0.00714638, 0.00716931, 0.00715539, 0.00732579", \
  "0.00646742, 0.00663758, 0.00684434, 0.0069977, 0.0070751, 0.00710019, 0.00729579", \
  "0.00642969, 0.00650798, 0.00665174, 0.0068063, 0.00692822, 0.00700538, 0.00724419", \
  "0.00654361, 0.00654841, 0.00657662, 0.00665186, 0.00675542, 0.00686858, 0.00715538", \
  "0.00696481, 0.00685801, 0.00678409, 0.00671749, 0.00668041, 0.00674257, 0.00704257", \
  "0.00802525, 0.00776867, 0.00749111, 0.00727523, 0.00703871, 0.00683375, 0.00700896", \
  "0.0104417, 0.00996739, 0.00938791, 0.00883291, 0.00828463, 0.00775771, 0.00741812" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "-0.00143403, -0.0011885, -0.000995087, -0.000887389, -0.000820447, -0.000783004, -0.000763201", \
  "-0.00161942, -0.00139941, -0.00116525, -0.00100301, -0.00088867, -0.000820035, -0.000782377", \
  "-0.00170972, -0.00157272, -0.00136416, -0.00116907, -0.00100058, -0.000885558, -0.000817778", \
  "-0.00162706, -0.00159518, -0.0014912, -0.00133552, -0.00114747, -0.00098594, -0.000876833", \
  "-0.00123069, -0.00131828, -0.00136886, -0.00134656, -0.00124178, -0.00108949, -0.000952431", \
  "-0.000185502, -0.00043599, -0.000697275, -0.000893189, -0.00101973, -0.00103394, -0.000966065", \
  "0.00221139, 0.00173337, 0.00114917, 0.000609813, 7.55295e-05, -0.000355977, -0.000613964" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0058719;
      rise_capacitance : 0.00587137;
      fall_capacitance : 0.00587242;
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
  "0.0132967, 0.0182093, 0.0275549, 0.0426999, 0.0726284, 0.132227, 0.25125", \
  "0.0174839, 0.0222541, 0.0315879, 0.0468088, 0.0768289, 0.136498, 0.255578", \
  "0.0237355, 0.0304226, 0.0400238, 0.0552221, 0.0853153, 0.14507, 0.264205", \
  "0.031621, 0.0417032, 0.0558245, 0.0724594, 0.102507, 0.162312, 0.281537", \
  "0.0413636, 0.0561864, 0.0773964, 0.102358, 0.137323, 0.197072, 0.316325", \
  "0.0530944, 0.0741539, 0.10509, 0.142415, 0.195042, 0.267043, 0.386229", \
  "0.0668767, 0.0959242, 0.139537, 0.193607, 0.271944, 0.380199, 0.526366" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "0.0083432, 0.0147741, 0.027729, 0.049328, 0.0925318, 0.178883, 0.351691", \
  "0.00948886, 0.0149474, 0.0277241, 0.0493307, 0.0925331, 0.178866, 0.351565", \
  "0.0147136, 0.0187674, 0.0289889, 0.0492989, 0.0924763, 0.178945, 0.351697", \
  "0.0226191, 0.0287657, 0.0374789, 0.053607, 0.092799, 0.178946, 0.351695", \
  "0.0346033, 0.0438467, 0.0568165, 0.0723108, 0.103171, 0.180135, 0.351632", \
  "0.052804, 0.0665922, 0.0862969, 0.109248, 0.141859, 0.202534, 0.354743", \
  "0.0816183, 0.101427, 0.130505, 0.165229, 0.213737, 0.280671, 0.401023" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "0.0116305, 0.0152647, 0.0221177, 0.0332313, 0.0552395, 0.0991099, 0.186765", \
  "0.0158642, 0.019571, 0.0264577, 0.0376377, 0.0597071, 0.103619, 0.1913", \
  "0.0217969, 0.027506, 0.0353757, 0.0465687, 0.0686956, 0.112663, 0.200382", \
  "0.0296995, 0.0384387, 0.0505496, 0.0646028, 0.0868176, 0.130817, 0.218577", \
  "0.0398229, 0.0529916, 0.0714736, 0.0929544, 0.122695, 0.167335, 0.25507", \
  "0.0525595, 0.0717285, 0.0993043, 0.131979, 0.177401, 0.238729, 0.328376", \
  "0.0681669, 0.0952948, 0.135206, 0.183664, 0.252508, 0.346099, 0.470724" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "0.00574542, 0.0101759, 0.0190771, 0.0339216, 0.0636059, 0.122984, 0.24171", \
  "0.00724699, 0.0106452, 0.0190787, 0.0339233, 0.0636106, 0.122975, 0.241734", \
  "0.0118338, 0.0149008, 0.0210695, 0.0341955, 0.0636104, 0.122974, 0.241731", \
  "0.0191822, 0.0237942, 0.0302975, 0.0399124, 0.0649132, 0.122979, 0.241734", \
  "0.0306905, 0.0379143, 0.0477252, 0.0591707, 0.0779495, 0.126533, 0.241725", \
  "0.0487462, 0.0598843, 0.0752452, 0.0926985, 0.116862, 0.154217, 0.249866", \
  "0.0775865, 0.0946999, 0.118318, 0.145504, 0.182512, 0.232227, 0.306867" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "0.0130329, 0.0134838, 0.0138911, 0.0141242, 0.0142196, 0.0141992, 0.0143744", \
  "0.0127422, 0.0130832, 0.0135053, 0.0138315, 0.0140336, 0.0140936, 0.0143192", \
  "0.0126676, 0.0128286, 0.0131253, 0.0134532, 0.0137444, 0.013904, 0.0142124", \
  "0.0128958, 0.0128989, 0.0129761, 0.0131506, 0.0134072, 0.0136472, 0.0140384", \
  "0.0137381, 0.0135225, 0.0133678, 0.0132705, 0.0132595, 0.0133879, 0.0138199", \
  "0.0158576, 0.0153437, 0.0147954, 0.0143583, 0.0139243, 0.0135643, 0.0137623", \
  "0.0206874, 0.0197381, 0.0185903, 0.0174958, 0.0163782, 0.0153066, 0.0145794" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "-0.00268818, -0.00220706, -0.00182711, -0.00161532, -0.00148351, -0.00140976, -0.00137075", \
  "-0.00305378, -0.00262292, -0.00216291, -0.00184362, -0.00161844, -0.00148317, -0.00140891", \
  "-0.003231, -0.00296307, -0.00255399, -0.00217051, -0.00183889, -0.00161228, -0.00147866", \
  "-0.003067, -0.00300635, -0.00280313, -0.00249814, -0.00212855, -0.00181044, -0.00159532", \
  "-0.00227601, -0.00245289, -0.00255556, -0.00251454, -0.00231124, -0.00201301, -0.00174358", \
  "-0.000189763, -0.000692061, -0.00121551, -0.00160847, -0.00186441, -0.0018975, -0.00176693", \
  "0.00461205, 0.003654, 0.00248411, 0.0014041, 0.000332991, -0.000533851, -0.00105528" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0114539;
      rise_capacitance : 0.0114529;
      fall_capacitance : 0.0114549;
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
  "0.0132746, 0.0181825, 0.0275272, 0.0426703, 0.0725957, 0.132181, 0.25121", \
  "0.0174642, 0.0222336, 0.0315585, 0.0467771, 0.0767935, 0.13646, 0.255525", \
  "0.0237099, 0.0303968, 0.0399995, 0.0551953, 0.085283, 0.145031, 0.264174", \
  "0.0315795, 0.0416727, 0.0557982, 0.0724312, 0.102473, 0.162285, 0.281505", \
  "0.0413084, 0.0561569, 0.0773701, 0.102329, 0.137294, 0.197051, 0.316288", \
  "0.0530612, 0.0741173, 0.105062, 0.142393, 0.19502, 0.267011, 0.386204", \
  "0.0667904, 0.0958855, 0.139502, 0.193571, 0.271917, 0.380174, 0.526324" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "0.00832619, 0.0147661, 0.0277122, 0.0493098, 0.0924942, 0.17882, 0.351633", \
  "0.00950285, 0.0149338, 0.027704, 0.0493022, 0.0924643, 0.178876, 0.351628", \
  "0.0147126, 0.0187514, 0.0289812, 0.0493085, 0.0924904, 0.178792, 0.351626", \
  "0.0226424, 0.0287179, 0.0374668, 0.0536028, 0.0927914, 0.178871, 0.351634", \
  "0.0346521, 0.0438807, 0.0568201, 0.0722897, 0.103138, 0.180077, 0.351632", \
  "0.0528152, 0.0665642, 0.0862556, 0.109191, 0.141762, 0.202403, 0.35469", \
  "0.0817095, 0.101411, 0.13048, 0.165191, 0.213646, 0.280419, 0.40103" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "0.0116079, 0.0152423, 0.0220929, 0.0332055, 0.0552124, 0.0990827, 0.186739", \
  "0.015849, 0.0195554, 0.0264395, 0.0376176, 0.0596856, 0.103597, 0.191276", \
  "0.0217778, 0.0274892, 0.0353601, 0.0465516, 0.0686771, 0.112644, 0.200362", \
  "0.0296937, 0.0384261, 0.0505361, 0.0645876, 0.0868025, 0.130801, 0.21856", \
  "0.0398204, 0.0529749, 0.0714598, 0.0929409, 0.122681, 0.16732, 0.255054", \
  "0.0525447, 0.0717082, 0.0992878, 0.131965, 0.177389, 0.238716, 0.328365", \
  "0.0681777, 0.0952657, 0.135186, 0.183643, 0.252489, 0.346087, 0.470708" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "0.00574601, 0.0101731, 0.0190762, 0.0339216, 0.0636008, 0.122973, 0.241727", \
  "0.00724065, 0.0106558, 0.0190744, 0.0339211, 0.0636044, 0.122979, 0.241727", \
  "0.0118518, 0.0149118, 0.0210752, 0.0341976, 0.063603, 0.122969, 0.241724", \
  "0.0191729, 0.0237891, 0.0302967, 0.0399132, 0.0649101, 0.122975, 0.241714", \
  "0.030655, 0.0378736, 0.0477073, 0.0591633, 0.0779512, 0.126529, 0.241727", \
  "0.0487525, 0.0599113, 0.0752667, 0.0926916, 0.116863, 0.154222, 0.249848", \
  "0.0777493, 0.0944866, 0.118227, 0.145493, 0.18251, 0.232216, 0.306853" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "0.0258719, 0.0267759, 0.0276011, 0.0280911, 0.0283335, 0.0283408, 0.0284656", \
  "0.0252919, 0.0259771, 0.0268297, 0.0275067, 0.0279723, 0.0281487, 0.0283552", \
  "0.0251377, 0.0254722, 0.0260796, 0.0267591, 0.0273915, 0.0277683, 0.0281476", \
  "0.0256013, 0.0256013, 0.0257755, 0.0261567, 0.0267279, 0.0272511, 0.0278007", \
  "0.027285, 0.0268548, 0.0265353, 0.0263799, 0.0264399, 0.0267579, 0.0273663", \
  "0.0315224, 0.0304966, 0.0294015, 0.028517, 0.0277118, 0.0270986, 0.0272618", \
  "0.0411848, 0.0392847, 0.036991, 0.0348204, 0.032574, 0.0304596, 0.0288853" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "-0.00519823, -0.00424627, -0.00349336, -0.00307304, -0.00281134, -0.0026648, -0.00258722", \
  "-0.00592281, -0.00507001, -0.00415869, -0.00352558, -0.00307878, -0.00281023, -0.00266274", \
  "-0.00627793, -0.00574728, -0.00493669, -0.00417596, -0.00351765, -0.00306759, -0.00280209", \
  "-0.00595055, -0.00583199, -0.00542939, -0.00482552, -0.00409272, -0.00346121, -0.00303379", \
  "-0.00437459, -0.0047303, -0.00493556, -0.004856, -0.00445467, -0.0038638, -0.00332878", \
  "-0.000202043, -0.00121066, -0.00225964, -0.00304677, -0.00356065, -0.00363013, -0.00337282", \
  "0.00941237, 0.00749312, 0.00515114, 0.00298883, 0.000843626, -0.000893917, -0.00194143" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0226193;
      rise_capacitance : 0.0226188;
      fall_capacitance : 0.0226197;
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
  "0.013264, 0.0181715, 0.0275079, 0.0426508, 0.0725755, 0.13216, 0.251182", \
  "0.0174534, 0.0222187, 0.031546, 0.0467613, 0.0767785, 0.136439, 0.255499", \
  "0.0236957, 0.0303849, 0.0399878, 0.0551815, 0.0852669, 0.145013, 0.264153", \
  "0.0315665, 0.0416595, 0.0557849, 0.0724168, 0.102459, 0.162265, 0.281473", \
  "0.041285, 0.0561387, 0.0773565, 0.102318, 0.137281, 0.19703, 0.316267", \
  "0.0530811, 0.0741008, 0.105045, 0.142374, 0.195003, 0.266994, 0.386175", \
  "0.0668018, 0.0958584, 0.139487, 0.193559, 0.27191, 0.38017, 0.526317" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "0.00834078, 0.0147629, 0.0277044, 0.0492953, 0.0924649, 0.178829, 0.351537", \
  "0.00948822, 0.0149358, 0.0277038, 0.0492958, 0.0924511, 0.178799, 0.351554", \
  "0.0147066, 0.0187645, 0.0289785, 0.0492952, 0.0924673, 0.178831, 0.35153", \
  "0.0226361, 0.0287293, 0.0374704, 0.0535923, 0.0927797, 0.178784, 0.351542", \
  "0.0346535, 0.0438928, 0.0568029, 0.07228, 0.10314, 0.180039, 0.351498", \
  "0.0528925, 0.0665632, 0.0862887, 0.109172, 0.141729, 0.202386, 0.354516", \
  "0.0816577, 0.101373, 0.130381, 0.165156, 0.213597, 0.28038, 0.400863" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "0.0116016, 0.0152326, 0.0220817, 0.0331936, 0.0552004, 0.0990706, 0.186727", \
  "0.0158416, 0.0195461, 0.0264288, 0.037606, 0.0596737, 0.103584, 0.191265", \
  "0.0217715, 0.0274821, 0.0353526, 0.0465434, 0.0686684, 0.112634, 0.200352", \
  "0.0296728, 0.0384173, 0.0505285, 0.0645801, 0.0867941, 0.130793, 0.218551", \
  "0.0398393, 0.0529642, 0.0714518, 0.0929333, 0.122674, 0.167313, 0.255047", \
  "0.0525217, 0.0716945, 0.0992794, 0.131958, 0.177384, 0.238712, 0.32836", \
  "0.068141, 0.0952246, 0.135169, 0.183634, 0.252486, 0.346082, 0.470708" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "0.0057443, 0.0101715, 0.0190745, 0.0339199, 0.0636033, 0.122977, 0.24172", \
  "0.00724279, 0.010656, 0.0190757, 0.0339191, 0.0636, 0.122967, 0.241701", \
  "0.0118389, 0.014892, 0.021074, 0.0341937, 0.0636051, 0.122976, 0.241716", \
  "0.0191406, 0.02378, 0.0302972, 0.0399129, 0.064907, 0.122975, 0.241716", \
  "0.0306298, 0.0378194, 0.0476741, 0.0591637, 0.0779521, 0.126526, 0.24172", \
  "0.0486481, 0.0598827, 0.0752522, 0.092688, 0.11686, 0.15421, 0.249852", \
  "0.0777499, 0.0946361, 0.1182, 0.145506, 0.182493, 0.232212, 0.306847" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "0.0515417, 0.0533539, 0.0550099, 0.0560179, 0.0565687, 0.0566671, 0.0566983", \
  "0.0503911, 0.051769, 0.0534859, 0.0548635, 0.0558391, 0.0562507, 0.0564703", \
  "0.0500877, 0.0507653, 0.051987, 0.0533718, 0.0546979, 0.0555343, 0.0560743", \
  "0.0510222, 0.0510156, 0.051381, 0.0521718, 0.0533586, 0.0544686, 0.0553903", \
  "0.0543798, 0.053522, 0.0528737, 0.0526109, 0.0527957, 0.0534966, 0.0545382", \
  "0.0628615, 0.0608065, 0.0586132, 0.0568276, 0.0552832, 0.0542068, 0.05431", \
  "0.0821793, 0.0783781, 0.0737917, 0.0694609, 0.0649537, 0.0607381, 0.0575737" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "-0.0102213, -0.008326, -0.00682678, -0.00598975, -0.00546838, -0.00517639, -0.00502166", \
  "-0.0116667, -0.00997015, -0.0081558, -0.00689518, -0.00600513, -0.00547002, -0.00517591", \
  "-0.0123739, -0.0113177, -0.00970493, -0.0081904, -0.00687885, -0.00598171, -0.00545213", \
  "-0.0117224, -0.011487, -0.0106859, -0.00948484, -0.00802595, -0.00676776, -0.00591569", \
  "-0.00857611, -0.00928843, -0.0096983, -0.00954167, -0.00874525, -0.00756984, -0.00650394", \
  "-0.000243147, -0.00226372, -0.00436186, -0.0059354, -0.00696308, -0.00710441, -0.0065926", \
  "0.0189875, 0.0151433, 0.010455, 0.00612729, 0.00183566, -0.00163825, -0.00373219" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0449509;
      rise_capacitance : 0.0449523;
      fall_capacitance : 0.0449495;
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
