library (epb_cells_fast_1p32V_m40C) {
  comment : "written by epb (python3 -m epb char) from netlists of signoff extract";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.32;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_operating_conditions : epb_cells_fast_1p32V_m40C;
  operating_conditions (epb_cells_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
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
    cell_leakage_power : 105.262;
    leakage_power () {
      value : 60.7486;
      when : "!A";
    }
    leakage_power () {
      value : 149.776;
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
  "0.010642, 0.0137011, 0.01964, 0.0292897, 0.0483203, 0.0861559, 0.161676", \
  "0.0141817, 0.0176339, 0.0235073, 0.0331639, 0.0522461, 0.0901391, 0.1657", \
  "0.0185333, 0.0236983, 0.0313826, 0.0411591, 0.0602331, 0.0981556, 0.173768", \
  "0.0239314, 0.0313274, 0.0425228, 0.0562527, 0.076465, 0.114371, 0.189969", \
  "0.0303074, 0.0405865, 0.0565865, 0.0765715, 0.105652, 0.147155, 0.222645", \
  "0.0380314, 0.0521305, 0.0741292, 0.102513, 0.144542, 0.204531, 0.288466", \
  "0.0470566, 0.0660782, 0.0962288, 0.1348, 0.193685, 0.280147, 0.402059" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.00654504, 0.0105136, 0.0188124, 0.0326342, 0.060288, 0.115595, 0.226222", \
  "0.00895848, 0.0118658, 0.0190462, 0.0326467, 0.0602944, 0.115603, 0.22622", \
  "0.0137228, 0.0171412, 0.022744, 0.0340588, 0.0602935, 0.115605, 0.226233", \
  "0.0211837, 0.0256155, 0.033204, 0.0425185, 0.0642612, 0.115759, 0.226264", \
  "0.0322855, 0.038319, 0.0499814, 0.0631299, 0.0822794, 0.124854, 0.226579", \
  "0.0492029, 0.0584835, 0.0739023, 0.0923595, 0.120895, 0.161286, 0.245469", \
  "0.0741639, 0.0871668, 0.108663, 0.135538, 0.176673, 0.235803, 0.31865" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.00974463, 0.0121431, 0.0167339, 0.0241869, 0.0389027, 0.0681941, 0.126686", \
  "0.0131786, 0.0162359, 0.0208654, 0.0283503, 0.0431094, 0.0724364, 0.130953", \
  "0.0175651, 0.0221223, 0.0287621, 0.0368293, 0.0515879, 0.0809523, 0.139499", \
  "0.0233129, 0.0299266, 0.0396762, 0.0516524, 0.0687447, 0.0980969, 0.156633", \
  "0.0302641, 0.0396377, 0.0539971, 0.0718347, 0.0971679, 0.132582, 0.191097", \
  "0.0393644, 0.0524312, 0.0727558, 0.0983056, 0.135609, 0.188183, 0.260188", \
  "0.0509534, 0.0690442, 0.0975134, 0.133211, 0.186659, 0.263584, 0.370291" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.00502023, 0.00779015, 0.0138775, 0.0240395, 0.0443754, 0.0850534, 0.166409", \
  "0.0074007, 0.00934365, 0.0143408, 0.0240589, 0.0443789, 0.0850568, 0.166411", \
  "0.0117841, 0.0143388, 0.0183436, 0.026057, 0.0445523, 0.0850579, 0.166421", \
  "0.0187962, 0.0224684, 0.0281759, 0.0351588, 0.0496751, 0.0858517, 0.166446", \
  "0.0300469, 0.0350034, 0.0432776, 0.0540488, 0.0686026, 0.0968814, 0.168321", \
  "0.0469852, 0.0544505, 0.0669029, 0.0825448, 0.103999, 0.135782, 0.191281", \
  "0.0727636, 0.0843353, 0.101992, 0.124728, 0.156799, 0.203292, 0.267623" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.00459167, 0.00471333, 0.00485438, 0.0049617, 0.00504248, 0.00509304, 0.00512142", \
  "0.0045356, 0.00460563, 0.00472317, 0.00484342, 0.00495615, 0.00503799, 0.00508842", \
  "0.00463264, 0.00464397, 0.00466324, 0.0047468, 0.00485913, 0.00496566, 0.00504222", \
  "0.00497185, 0.00486657, 0.00486084, 0.00477979, 0.00481372, 0.00489437, 0.00497886", \
  "0.00566082, 0.00558063, 0.00539464, 0.00529393, 0.00505223, 0.00496327, 0.00497225", \
  "0.00761064, 0.00714216, 0.00690853, 0.00643281, 0.00607522, 0.00565018, 0.00532731", \
  "0.0112657, 0.0108211, 0.0101969, 0.00951352, 0.00864549, 0.00771595, 0.00680568" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "-0.000808824, -0.000676292, -0.000541987, -0.000450956, -0.000387269, -0.000349102, -0.000328096", \
  "-0.000890585, -0.000797282, -0.000664328, -0.000548125, -0.000451348, -0.000386622, -0.00034879", \
  "-0.000856092, -0.000817831, -0.000749911, -0.00064773, -0.000534189, -0.000441485, -0.000380622", \
  "-0.000576516, -0.000638016, -0.000659755, -0.000646587, -0.000580437, -0.00049211, -0.000417003", \
  "0.00013443, -1.71436e-05, -0.000178232, -0.000317814, -0.000406322, -0.000427386, -0.000400772", \
  "0.00185269, 0.00155796, 0.00117662, 0.000781869, 0.000395076, 7.88113e-05, -0.000121048", \
  "0.00559505, 0.00511176, 0.00441187, 0.00363952, 0.00272965, 0.0018259, 0.00105355" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0032204;
      rise_capacitance : 0.00321499;
      fall_capacitance : 0.0032258;
      max_transition : 0.64;
    }
  }
  cell (epb_inv_2) {
    area : 7.2576;
    cell_leakage_power : 210.525;
    leakage_power () {
      value : 121.497;
      when : "!A";
    }
    leakage_power () {
      value : 299.552;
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
  "0.00976269, 0.0128316, 0.0187845, 0.0284409, 0.0474716, 0.0853055, 0.160824", \
  "0.0129745, 0.0167936, 0.0226595, 0.0323189, 0.0514028, 0.0892902, 0.16485", \
  "0.0167823, 0.0224082, 0.0304174, 0.0403401, 0.0593965, 0.0973182, 0.172922", \
  "0.0214446, 0.0294923, 0.0411295, 0.0552113, 0.075655, 0.113541, 0.189133", \
  "0.0269474, 0.0380905, 0.0546212, 0.0751564, 0.104602, 0.146329, 0.221805", \
  "0.0335876, 0.0488287, 0.0715305, 0.100376, 0.143061, 0.20347, 0.287644", \
  "0.041419, 0.0615729, 0.0925166, 0.131947, 0.191552, 0.278638, 0.400977" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "0.00562066, 0.00945666, 0.0177351, 0.0315604, 0.0592144, 0.114522, 0.225149", \
  "0.00839144, 0.0110471, 0.0180806, 0.0315703, 0.0592197, 0.11453, 0.225146", \
  "0.0128997, 0.0165263, 0.0219604, 0.0330664, 0.0592533, 0.114546, 0.22516", \
  "0.0191371, 0.0246969, 0.0322145, 0.0419153, 0.0633017, 0.114709, 0.225184", \
  "0.030766, 0.0374722, 0.0488109, 0.0622329, 0.0813944, 0.123948, 0.225589", \
  "0.046984, 0.0570255, 0.0715795, 0.0912236, 0.120126, 0.160654, 0.244505", \
  "0.0699065, 0.0837125, 0.106069, 0.133729, 0.175456, 0.234834, 0.317896" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "0.0090375, 0.0114562, 0.0160625, 0.0235189, 0.0382359, 0.0675255, 0.126017", \
  "0.0121215, 0.015436, 0.0202079, 0.0276827, 0.0424427, 0.0717708, 0.130285", \
  "0.0160377, 0.0209602, 0.027928, 0.0361687, 0.0509355, 0.0802913, 0.138831", \
  "0.0209696, 0.0281602, 0.0384995, 0.0507828, 0.0680952, 0.0974334, 0.155975", \
  "0.0270643, 0.0373774, 0.0522756, 0.0704671, 0.0962104, 0.131911, 0.190448", \
  "0.0349563, 0.0493233, 0.0703844, 0.0964098, 0.134261, 0.187255, 0.259507", \
  "0.0453018, 0.0646292, 0.0940486, 0.130563, 0.184766, 0.262236, 0.369327" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "0.00443002, 0.00701923, 0.0130904, 0.0232521, 0.0435879, 0.0842639, 0.16562", \
  "0.00697097, 0.0088331, 0.0136529, 0.0232608, 0.0435966, 0.08427, 0.165622", \
  "0.0109847, 0.0138403, 0.0177886, 0.0254307, 0.0437735, 0.0842875, 0.165631", \
  "0.0173494, 0.0214061, 0.0273007, 0.0346985, 0.0490334, 0.0850759, 0.165674", \
  "0.0290699, 0.0341128, 0.042683, 0.0535329, 0.0681558, 0.0963852, 0.167606", \
  "0.0454766, 0.0535715, 0.0658546, 0.0815667, 0.103458, 0.135211, 0.190783", \
  "0.0684761, 0.0807765, 0.0995598, 0.123109, 0.155943, 0.20262, 0.267114" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "0.00810417, 0.00836223, 0.00865936, 0.0088798, 0.00904203, 0.00914196, 0.0091974", \
  "0.00805194, 0.00817347, 0.00840935, 0.00865052, 0.00887479, 0.00903504, 0.00913272", \
  "0.00825649, 0.00829913, 0.00830982, 0.00846967, 0.00868866, 0.00889643, 0.00904428", \
  "0.00896594, 0.00878277, 0.0087363, 0.00856048, 0.00861143, 0.0087631, 0.00892415", \
  "0.0105448, 0.010154, 0.00987202, 0.00959495, 0.00911619, 0.00891489, 0.00892017", \
  "0.0143996, 0.0135074, 0.0128694, 0.0119181, 0.0111787, 0.0103127, 0.00964482", \
  "0.0218736, 0.0208086, 0.0195615, 0.0181351, 0.0163506, 0.0144614, 0.0126214" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "-0.00210499, -0.00181311, -0.00152415, -0.00133533, -0.0012071, -0.00113183, -0.00109101", \
  "-0.00221724, -0.00203455, -0.00176138, -0.0015249, -0.00133152, -0.00120427, -0.00113075", \
  "-0.00209937, -0.00204315, -0.00191264, -0.00171323, -0.00149012, -0.0013093, -0.00119153", \
  "-0.00151138, -0.00163019, -0.00170923, -0.00169125, -0.00156992, -0.00140217, -0.00125903", \
  "5.33718e-05, -0.000348483, -0.000704219, -0.00100953, -0.00120337, -0.00125918, -0.00121756", \
  "0.00357254, 0.00287553, 0.00205928, 0.00122863, 0.000425992, -0.000228336, -0.000644169", \
  "0.01114, 0.0100734, 0.00860941, 0.0070021, 0.00513299, 0.00329135, 0.00172356" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00610596;
      rise_capacitance : 0.00609616;
      fall_capacitance : 0.00611577;
      max_transition : 0.64;
    }
  }
  cell (epb_inv_4) {
    area : 10.8864;
    cell_leakage_power : 421.049;
    leakage_power () {
      value : 242.995;
      when : "!A";
    }
    leakage_power () {
      value : 599.103;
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
  "0.00973718, 0.0128022, 0.0187501, 0.0284027, 0.0474308, 0.0852631, 0.160781", \
  "0.0129418, 0.0167646, 0.0226271, 0.0322839, 0.0513639, 0.0892493, 0.164807", \
  "0.0167473, 0.0223748, 0.0303844, 0.040308, 0.0593606, 0.0972794, 0.17288", \
  "0.0214068, 0.0294543, 0.0410946, 0.0551774, 0.0756229, 0.113505, 0.189095", \
  "0.0269093, 0.0380548, 0.0545849, 0.0751224, 0.104569, 0.146296, 0.221769", \
  "0.0335475, 0.0487922, 0.0714943, 0.100338, 0.143025, 0.203437, 0.287611", \
  "0.0413768, 0.0615333, 0.0924766, 0.131909, 0.191516, 0.278604, 0.400944" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "0.00562786, 0.0094533, 0.017731, 0.0315578, 0.0592115, 0.114519, 0.225146", \
  "0.00840015, 0.0110542, 0.0180812, 0.0315678, 0.059217, 0.114527, 0.225143", \
  "0.0128964, 0.0165295, 0.0219671, 0.0330655, 0.0592504, 0.114543, 0.225157", \
  "0.019117, 0.0247041, 0.0322159, 0.0419218, 0.0633075, 0.114707, 0.22518", \
  "0.0307614, 0.0374807, 0.0488083, 0.0622329, 0.0813983, 0.12395, 0.22559", \
  "0.0469758, 0.057027, 0.0715782, 0.0912234, 0.120131, 0.16066, 0.244506", \
  "0.0698968, 0.0836992, 0.106061, 0.13373, 0.175457, 0.234835, 0.317898" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "0.00901579, 0.0114311, 0.0160333, 0.0234877, 0.0382029, 0.0674917, 0.125982", \
  "0.0120933, 0.0154086, 0.0201816, 0.0276531, 0.0424114, 0.0717377, 0.130252", \
  "0.0160084, 0.0209301, 0.0278991, 0.0361416, 0.0509063, 0.0802597, 0.138798", \
  "0.0209361, 0.0281279, 0.0384707, 0.050755, 0.0680682, 0.0974035, 0.155943", \
  "0.0270287, 0.0373459, 0.0522446, 0.0704353, 0.0961806, 0.131883, 0.190418", \
  "0.0349173, 0.0492898, 0.0703522, 0.0963772, 0.13423, 0.187226, 0.259479", \
  "0.0452601, 0.064591, 0.0940106, 0.130529, 0.184734, 0.262205, 0.369298" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "0.00443651, 0.00702093, 0.0130881, 0.0232501, 0.0435858, 0.0842619, 0.165618", \
  "0.00697706, 0.00884075, 0.0136601, 0.0232595, 0.0435943, 0.0842678, 0.16562", \
  "0.0109918, 0.0138478, 0.0177968, 0.0254352, 0.043774, 0.0842856, 0.16563", \
  "0.017351, 0.0214106, 0.0272965, 0.0347052, 0.049036, 0.0850748, 0.165672", \
  "0.029071, 0.0341264, 0.0426926, 0.0535412, 0.0681653, 0.0963953, 0.167607", \
  "0.045476, 0.0535795, 0.0658592, 0.0815687, 0.103467, 0.135216, 0.190792", \
  "0.0684721, 0.0807584, 0.0995661, 0.123107, 0.155951, 0.202627, 0.267121" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "0.0159619, 0.0164704, 0.0170555, 0.0174898, 0.01781, 0.0180054, 0.0181163", \
  "0.0158614, 0.0160989, 0.0165632, 0.0170382, 0.01748, 0.0177968, 0.0179869", \
  "0.0162709, 0.0163534, 0.01637, 0.0166834, 0.0171144, 0.0175209, 0.017814", \
  "0.0176895, 0.0173238, 0.0172266, 0.0168719, 0.0169665, 0.0172622, 0.0175777", \
  "0.0208526, 0.0200656, 0.0195021, 0.0189437, 0.0179829, 0.0175737, 0.0175763", \
  "0.0285573, 0.0267777, 0.0254968, 0.0235943, 0.0221131, 0.0203773, 0.0190336", \
  "0.0435085, 0.0413785, 0.0388836, 0.0360293, 0.0324591, 0.0286773, 0.0249919" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "-0.00399027, -0.00341535, -0.00284647, -0.00247463, -0.00222197, -0.00207357, -0.00199306", \
  "-0.00421026, -0.00385173, -0.00331367, -0.00284795, -0.00246701, -0.00221623, -0.0020713", \
  "-0.00397288, -0.00386333, -0.00360903, -0.00321723, -0.00277842, -0.00242263, -0.00219079", \
  "-0.00279566, -0.00303409, -0.00319632, -0.00316587, -0.00293059, -0.00260258, -0.00232212", \
  "0.000337145, -0.000470833, -0.00118209, -0.00179695, -0.00218987, -0.00230909, -0.00223338", \
  "0.0073762, 0.00597896, 0.00434778, 0.00268293, 0.00107447, -0.00023959, -0.00107887", \
  "0.0225136, 0.020377, 0.0174488, 0.0142328, 0.0104923, 0.00680556, 0.00366442" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0119202;
      rise_capacitance : 0.0119011;
      fall_capacitance : 0.0119392;
      max_transition : 0.64;
    }
  }
  cell (epb_inv_8) {
    area : 18.144;
    cell_leakage_power : 842.097;
    leakage_power () {
      value : 485.988;
      when : "!A";
    }
    leakage_power () {
      value : 1198.21;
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
  "0.00972439, 0.0127874, 0.0187329, 0.0283835, 0.0474104, 0.0852419, 0.160759", \
  "0.0129255, 0.0167501, 0.0226108, 0.0322664, 0.0513445, 0.0892288, 0.164786", \
  "0.0167299, 0.0223582, 0.0303679, 0.040292, 0.0593426, 0.09726, 0.17286", \
  "0.0213879, 0.0294354, 0.0410772, 0.0551605, 0.0756068, 0.113487, 0.189075", \
  "0.0268903, 0.038037, 0.0545668, 0.0751054, 0.104552, 0.14628, 0.221751", \
  "0.0335275, 0.0487739, 0.0714762, 0.100319, 0.143006, 0.203421, 0.287595", \
  "0.0413558, 0.0615136, 0.0924567, 0.131889, 0.191497, 0.278586, 0.400927" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "0.00563202, 0.00945157, 0.0177289, 0.0315565, 0.0592101, 0.114518, 0.225144", \
  "0.00840433, 0.0110576, 0.0180814, 0.0315665, 0.0592157, 0.114525, 0.225142", \
  "0.0128947, 0.016531, 0.0219704, 0.033065, 0.059249, 0.114541, 0.225155", \
  "0.0191153, 0.0247077, 0.0322166, 0.0419249, 0.0633104, 0.114706, 0.225178", \
  "0.0307591, 0.037485, 0.048807, 0.0622329, 0.0814003, 0.12395, 0.225591", \
  "0.0469718, 0.0570278, 0.0715776, 0.0912233, 0.120133, 0.160662, 0.244507", \
  "0.0698919, 0.0836925, 0.106056, 0.133731, 0.175457, 0.234835, 0.317899" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "0.00900503, 0.0114185, 0.0160186, 0.023472, 0.0381865, 0.0674748, 0.125965", \
  "0.0120791, 0.0153949, 0.0201685, 0.0276383, 0.0423957, 0.0717212, 0.130235", \
  "0.0159938, 0.020915, 0.0278846, 0.036128, 0.0508917, 0.0802439, 0.138781", \
  "0.0209194, 0.0281118, 0.0384563, 0.0507411, 0.0680548, 0.0973886, 0.155928", \
  "0.027011, 0.0373301, 0.0522291, 0.0704194, 0.0961657, 0.131869, 0.190404", \
  "0.0348977, 0.049273, 0.0703361, 0.0963609, 0.134215, 0.187212, 0.259465", \
  "0.0452392, 0.0645719, 0.0939917, 0.130512, 0.184719, 0.26219, 0.369283" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "0.00443962, 0.00702257, 0.013087, 0.0232491, 0.0435848, 0.0842609, 0.165616", \
  "0.00698001, 0.00884447, 0.0136637, 0.0232588, 0.0435931, 0.0842667, 0.165619", \
  "0.0109952, 0.0138515, 0.0178013, 0.0254375, 0.0437742, 0.0842846, 0.165629", \
  "0.0173517, 0.0214128, 0.0272982, 0.0347085, 0.0490372, 0.0850743, 0.165671", \
  "0.0290715, 0.0341332, 0.0426975, 0.0535454, 0.0681701, 0.0964003, 0.167607", \
  "0.0454759, 0.0535837, 0.0658616, 0.0815697, 0.103472, 0.135218, 0.190797", \
  "0.0684701, 0.0807493, 0.0995692, 0.123106, 0.155955, 0.20263, 0.267124" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "0.0316771, 0.0326862, 0.0338477, 0.0347093, 0.0353442, 0.0357336, 0.0359527", \
  "0.0314803, 0.0319499, 0.0328709, 0.033813, 0.0346908, 0.0353178, 0.035698", \
  "0.0322994, 0.0324621, 0.0324906, 0.0331107, 0.0339634, 0.0347726, 0.0353521", \
  "0.0351363, 0.0344059, 0.0342071, 0.0334948, 0.0336783, 0.0342604, 0.0348848", \
  "0.0414682, 0.0398888, 0.0387619, 0.0376409, 0.0357176, 0.0348913, 0.0348887", \
  "0.056873, 0.0533184, 0.0507516, 0.0469467, 0.0439794, 0.0405051, 0.0378124", \
  "0.0867783, 0.0825181, 0.0775282, 0.0718179, 0.0646741, 0.0571105, 0.0497343" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "-0.00776079, -0.00661975, -0.00549101, -0.00475312, -0.00425157, -0.00395691, -0.00379705", \
  "-0.00819623, -0.00748598, -0.00641815, -0.0054939, -0.00473786, -0.00424004, -0.0039523", \
  "-0.0077197, -0.00750356, -0.00700171, -0.00622511, -0.00535493, -0.00464914, -0.00418917", \
  "-0.00536414, -0.00584177, -0.00617039, -0.00611497, -0.00565179, -0.00500328, -0.00444816", \
  "0.000904837, -0.000715429, -0.0021377, -0.00337169, -0.00416274, -0.0044088, -0.0042649", \
  "0.0149836, 0.0121858, 0.00892478, 0.00559161, 0.00237152, -0.000261978, -0.00194815", \
  "0.0452608, 0.0409846, 0.0351275, 0.0286943, 0.021211, 0.0138342, 0.00754631" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0235485;
      rise_capacitance : 0.0235111;
      fall_capacitance : 0.0235859;
      max_transition : 0.64;
    }
  }
  cell (epb_inv_16) {
    area : 34.4736;
    cell_leakage_power : 1684.2;
    leakage_power () {
      value : 971.978;
      when : "!A";
    }
    leakage_power () {
      value : 2396.42;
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
  "0.00971798, 0.01278, 0.0187243, 0.028374, 0.0474002, 0.0852313, 0.160749", \
  "0.0129173, 0.0167429, 0.0226027, 0.0322576, 0.0513348, 0.0892185, 0.164775", \
  "0.0167211, 0.0223498, 0.0303597, 0.0402839, 0.0593337, 0.0972503, 0.172849", \
  "0.0213785, 0.0294259, 0.0410684, 0.055152, 0.0755987, 0.113478, 0.189065", \
  "0.0268808, 0.0380281, 0.0545577, 0.0750969, 0.104543, 0.146272, 0.221741", \
  "0.0335175, 0.0487648, 0.0714672, 0.10031, 0.142997, 0.203412, 0.287586", \
  "0.0413452, 0.0615037, 0.0924467, 0.13188, 0.191488, 0.278578, 0.400919" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "0.00563514, 0.00945069, 0.0177279, 0.0315559, 0.0592093, 0.114517, 0.225143", \
  "0.00840637, 0.0110593, 0.0180815, 0.0315659, 0.059215, 0.114524, 0.225141", \
  "0.0128937, 0.0165317, 0.0219721, 0.0330648, 0.0592483, 0.11454, 0.225154", \
  "0.0191144, 0.0247094, 0.0322169, 0.0419265, 0.0633118, 0.114705, 0.225177", \
  "0.0307579, 0.0374871, 0.0488063, 0.0622329, 0.0814013, 0.123951, 0.225592", \
  "0.0469697, 0.0570281, 0.0715773, 0.0912232, 0.120134, 0.160664, 0.244507", \
  "0.0698895, 0.0836891, 0.106054, 0.133731, 0.175458, 0.234835, 0.317901" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "0.00899964, 0.0114122, 0.0160113, 0.0234642, 0.0381782, 0.0674663, 0.125957", \
  "0.0120721, 0.015388, 0.0201619, 0.0276309, 0.0423878, 0.0717129, 0.130226", \
  "0.0159865, 0.0209075, 0.0278774, 0.0361212, 0.0508844, 0.080236, 0.138773", \
  "0.020911, 0.0281038, 0.0384491, 0.0507341, 0.068048, 0.0973811, 0.15592", \
  "0.0270021, 0.0373223, 0.0522213, 0.0704115, 0.0961722, 0.131845, 0.190388", \
  "0.0348879, 0.0492645, 0.070328, 0.0963528, 0.134212, 0.187274, 0.259505", \
  "0.0452288, 0.0645623, 0.0939822, 0.130503, 0.184711, 0.262183, 0.369276" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "0.00444114, 0.00702336, 0.0130864, 0.0232486, 0.0435843, 0.0842603, 0.165616", \
  "0.00698146, 0.0088463, 0.0136654, 0.0232585, 0.0435926, 0.0842662, 0.165619", \
  "0.0109969, 0.0138534, 0.0178035, 0.0254386, 0.0437744, 0.0842841, 0.165628", \
  "0.0173521, 0.0214138, 0.0272997, 0.0347102, 0.0490378, 0.085074, 0.165671", \
  "0.0290718, 0.0341365, 0.0426998, 0.0535027, 0.0684166, 0.0963679, 0.167631", \
  "0.0454758, 0.0535859, 0.0658627, 0.0815237, 0.103271, 0.13511, 0.190615", \
  "0.0684691, 0.0807447, 0.0995708, 0.123105, 0.155957, 0.202632, 0.267126" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "0.0631133, 0.0651238, 0.0674372, 0.0691545, 0.0704191, 0.0711953, 0.0716336", \
  "0.0627238, 0.0636575, 0.0654915, 0.0673699, 0.0691162, 0.0703676, 0.0711187", \
  "0.0643625, 0.0646851, 0.0647377, 0.0659706, 0.0676708, 0.0692799, 0.0704323", \
  "0.0700358, 0.0685757, 0.0681736, 0.0667454, 0.0671058, 0.0682634, 0.0695082", \
  "0.082705, 0.0795413, 0.0772881, 0.0750415, 0.071191, 0.0695318, 0.0695213", \
  "0.11351, 0.106406, 0.101267, 0.0936559, 0.0877211, 0.0807661, 0.0753686", \
  "0.173324, 0.164803, 0.154821, 0.143401, 0.129112, 0.113981, 0.0992205" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "-0.0153077, -0.0130344, -0.0107859, -0.00931585, -0.00831653, -0.00772937, -0.00741079", \
  "-0.016174, -0.0147603, -0.0126329, -0.0107916, -0.0092853, -0.0082934, -0.00772003", \
  "-0.0152191, -0.0147897, -0.0137928, -0.0122466, -0.0105137, -0.00910792, -0.00819168", \
  "-0.0105069, -0.0114629, -0.0121243, -0.0120189, -0.0110999, -0.00981044, -0.00870598", \
  "0.00170888, -0.000953695, -0.00409123, -0.00653209, -0.00815373, -0.00861982, -0.00833274", \
  "0.0298772, 0.0249819, 0.0180459, 0.0114557, 0.0049855, -0.000305567, -0.00366447", \
  "0.0907497, 0.0821937, 0.0704792, 0.0576116, 0.0426424, 0.0278853, 0.0153043" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0468053;
      rise_capacitance : 0.0467311;
      fall_capacitance : 0.0468795;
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
    cell_leakage_power : 1.55292e+08;
    leakage_power () {
      value : 1.5514e+08;
      when : "!A";
    }
    leakage_power () {
      value : 1.55445e+08;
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
  "0.046156, 0.0495695, 0.0566102, 0.0683113, 0.0917214, 0.138578, 0.232112", \
  "0.0485854, 0.0520253, 0.0590502, 0.0706779, 0.0940035, 0.140807, 0.234316", \
  "0.0547828, 0.057629, 0.0640924, 0.07524, 0.0981588, 0.144685, 0.238044", \
  "0.0503423, 0.0666069, 0.0717263, 0.081757, 0.10359, 0.149393, 0.242373", \
  "0.0554403, 0.0591719, 0.0693637, 0.0898393, 0.110225, 0.154726, 0.246954", \
  "0.0642982, 0.0678648, 0.0746324, 0.0877922, 0.117678, 0.160727, 0.251283", \
  "0.0722494, 0.0760019, 0.082892, 0.0936477, 0.117669, 0.165886, 0.254533" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0376439, 0.0421294, 0.0537009, 0.0754982, 0.121246, 0.21419, 0.400707", \
  "0.0392256, 0.0429035, 0.054027, 0.0756581, 0.12132, 0.214222, 0.400725", \
  "0.0468027, 0.0501551, 0.0561715, 0.0761156, 0.121465, 0.214279, 0.400796", \
  "0.053115, 0.0565304, 0.0658103, 0.0846243, 0.12311, 0.214441, 0.400848", \
  "0.0646471, 0.066798, 0.0732003, 0.0896874, 0.130873, 0.216396, 0.400944", \
  "0.084799, 0.0855947, 0.0886955, 0.100149, 0.135839, 0.222386, 0.401687", \
  "0.102618, 0.103874, 0.108492, 0.118752, 0.147627, 0.227128, 0.406893" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0487907, 0.0516386, 0.0572647, 0.0675565, 0.0912317, 0.138677, 0.231046", \
  "0.0523973, 0.0552312, 0.0608236, 0.0710876, 0.0947522, 0.142214, 0.23459", \
  "0.0602068, 0.0629723, 0.0684265, 0.0785527, 0.102093, 0.14964, 0.242057", \
  "0.0746502, 0.077113, 0.082117, 0.0915041, 0.114441, 0.162267, 0.254886", \
  "0.0948349, 0.097187, 0.101799, 0.110129, 0.131929, 0.179561, 0.272507", \
  "0.122691, 0.12495, 0.129243, 0.136607, 0.155763, 0.203872, 0.297212", \
  "0.162022, 0.164458, 0.168957, 0.176167, 0.193, 0.239493, 0.333468" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0145966, 0.0207449, 0.0376371, 0.0659467, 0.116432, 0.211814, 0.396642", \
  "0.0145192, 0.02061, 0.0374487, 0.0658228, 0.116366, 0.211793, 0.396648", \
  "0.0139259, 0.0197486, 0.0363504, 0.0651013, 0.115974, 0.211649, 0.396643", \
  "0.0126257, 0.0173493, 0.032004, 0.0617894, 0.113909, 0.210686, 0.396279", \
  "0.012188, 0.015741, 0.0273728, 0.0565289, 0.109956, 0.208345, 0.394971", \
  "0.0128549, 0.0155609, 0.0236599, 0.0491656, 0.105912, 0.205428, 0.394289", \
  "0.0160361, 0.0183997, 0.024666, 0.0437596, 0.100334, 0.202023, 0.393041" \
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
  "0.0643144, 0.0675215, 0.0737873, 0.0845511, 0.107002, 0.153051, 0.246073", \
  "0.0679909, 0.07119, 0.0774359, 0.0881758, 0.110585, 0.1566, 0.249599", \
  "0.0758257, 0.0789852, 0.0851311, 0.0957992, 0.118151, 0.164106, 0.257059", \
  "0.0899194, 0.0928316, 0.0987207, 0.109089, 0.13118, 0.176955, 0.269794", \
  "0.110026, 0.112639, 0.11793, 0.127727, 0.149103, 0.194449, 0.287021", \
  "0.13823, 0.140347, 0.144953, 0.153938, 0.174538, 0.219182, 0.311199", \
  "0.178302, 0.180306, 0.184721, 0.193074, 0.212533, 0.25618, 0.347565" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0267593, 0.0343477, 0.04917, 0.0731919, 0.120466, 0.214267, 0.401305", \
  "0.026744, 0.0343486, 0.0491666, 0.0731936, 0.120464, 0.214292, 0.401302", \
  "0.0267527, 0.0343146, 0.0491714, 0.0732119, 0.120463, 0.214286, 0.401314", \
  "0.0270671, 0.0347842, 0.0494847, 0.0733228, 0.120474, 0.214292, 0.401314", \
  "0.0460141, 0.0377822, 0.0517935, 0.0742625, 0.120556, 0.21422, 0.401334", \
  "0.0532397, 0.0577227, 0.0674927, 0.0838565, 0.122148, 0.214328, 0.401313", \
  "0.0608215, 0.0645597, 0.0736867, 0.0915497, 0.130557, 0.215112, 0.401339" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0531835, 0.0566278, 0.0633563, 0.0748873, 0.0986563, 0.145311, 0.23686", \
  "0.0564187, 0.0597553, 0.0663236, 0.0776543, 0.101307, 0.147929, 0.239435", \
  "0.0620031, 0.0652265, 0.0713505, 0.082304, 0.10575, 0.152359, 0.243802", \
  "0.0695989, 0.0724393, 0.0780432, 0.088208, 0.111249, 0.157907, 0.249274", \
  "0.0810812, 0.0835123, 0.0884204, 0.0968547, 0.117903, 0.164654, 0.256069", \
  "0.0948713, 0.0972696, 0.101721, 0.109295, 0.127664, 0.172921, 0.263692", \
  "0.107981, 0.110366, 0.114711, 0.122161, 0.139452, 0.181291, 0.271374" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0180496, 0.0249148, 0.0406154, 0.066622, 0.115288, 0.208722, 0.392164", \
  "0.0172848, 0.0239713, 0.0395917, 0.0657954, 0.114697, 0.208349, 0.391784", \
  "0.0157357, 0.0219487, 0.0374318, 0.0640206, 0.113459, 0.207543, 0.391094", \
  "0.0128183, 0.0181441, 0.0326956, 0.0603484, 0.110919, 0.2059, 0.389637", \
  "0.010567, 0.0141243, 0.0249189, 0.0514487, 0.105021, 0.201956, 0.386834", \
  "0.0101077, 0.0129665, 0.0208849, 0.0424823, 0.0960734, 0.194329, 0.380755", \
  "0.0108429, 0.0135491, 0.0208015, 0.0383271, 0.0869071, 0.185184, 0.370136" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0179609;
      rise_capacitance : 0.017933;
      fall_capacitance : 0.0179889;
      max_transition : 0.64;
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.0686255;
      rise_capacitance : 0.0690511;
      fall_capacitance : 0.0681999;
      max_transition : 0.64;
    }
  }
  cell (epb_bias_1) {
    area : 339.293;
    cell_leakage_power : 8.65973e+07;
    dont_touch : true;
    dont_use : true;
    pin (VBN) {
      direction : output;
    }
  }
  cell (epb_cml2cmos_1) {
    area : 344.736;
    cell_leakage_power : 5.99302e+08;
    leakage_power () {
      value : 5.97787e+08;
      when : "AP&!AN";
    }
    leakage_power () {
      value : 6.00818e+08;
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
  "0.253237, 0.256322, 0.261359, 0.267906, 0.278251, 0.296347, 0.331418", \
  "0.252145, 0.255233, 0.260267, 0.266809, 0.277151, 0.295243, 0.330316", \
  "0.251236, 0.254319, 0.259348, 0.265883, 0.276219, 0.29431, 0.329373", \
  "0.251089, 0.254173, 0.259196, 0.265718, 0.276044, 0.29413, 0.329195", \
  "0.253178, 0.256269, 0.261294, 0.267803, 0.278122, 0.296221, 0.331311", \
  "0.260322, 0.263492, 0.268623, 0.275242, 0.285692, 0.303931, 0.339185", \
  "0.264124, 0.26757, 0.273128, 0.280241, 0.291282, 0.310125, 0.346249" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0156145, 0.0175809, 0.0208241, 0.0256025, 0.035531, 0.0581912, 0.107584", \
  "0.015606, 0.0175533, 0.0208114, 0.0255869, 0.0355166, 0.0581617, 0.107531", \
  "0.0155682, 0.0175422, 0.0207794, 0.0255646, 0.0354883, 0.0581803, 0.10756", \
  "0.0155424, 0.0175125, 0.0207406, 0.0255299, 0.03543, 0.0581733, 0.107451", \
  "0.0155516, 0.0174966, 0.0207342, 0.0254954, 0.0354382, 0.0581646, 0.107493", \
  "0.0160775, 0.0180378, 0.0212762, 0.0260091, 0.0359137, 0.0585912, 0.108022", \
  "0.0181131, 0.0201695, 0.023505, 0.0282671, 0.0379884, 0.0606629, 0.110735" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.238034, 0.240952, 0.245646, 0.25175, 0.26145, 0.278078, 0.30906", \
  "0.236575, 0.239492, 0.244185, 0.250287, 0.259985, 0.276611, 0.307592", \
  "0.235148, 0.238065, 0.242756, 0.248855, 0.258548, 0.275171, 0.306152", \
  "0.234422, 0.237341, 0.242031, 0.248128, 0.257814, 0.274433, 0.305412", \
  "0.236641, 0.23956, 0.244251, 0.250352, 0.260033, 0.27665, 0.307625", \
  "0.245532, 0.248512, 0.253309, 0.259528, 0.269322, 0.286009, 0.316994", \
  "0.249955, 0.253178, 0.258379, 0.265091, 0.275456, 0.292575, 0.323766" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0151817, 0.0167748, 0.0194724, 0.0235442, 0.0319674, 0.0504286, 0.0908145", \
  "0.0151798, 0.016774, 0.0194666, 0.0235391, 0.0319595, 0.050423, 0.0908102", \
  "0.0151804, 0.0167599, 0.0194562, 0.0235242, 0.031945, 0.0504202, 0.0908094", \
  "0.0151862, 0.0167658, 0.0194573, 0.0235219, 0.0319307, 0.0504099, 0.0908024", \
  "0.0152707, 0.0168335, 0.019495, 0.0235412, 0.0319406, 0.0504108, 0.090773", \
  "0.0158571, 0.017439, 0.0201139, 0.0241285, 0.0324215, 0.0507013, 0.0909048", \
  "0.017939, 0.0196107, 0.0224289, 0.0264836, 0.034515, 0.052198, 0.0918679" \
);
        }
      }
      internal_power () {
        related_pin : "AP";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0526669, 0.0525996, 0.0525495, 0.0525402, 0.0525667, 0.0526314, 0.0526712", \
  "0.0524873, 0.05242, 0.0523712, 0.052362, 0.0523858, 0.0524586, 0.0524852", \
  "0.052068, 0.0519981, 0.0519493, 0.0519415, 0.0519681, 0.0520395, 0.0520796", \
  "0.05122, 0.0511569, 0.0511041, 0.0510965, 0.0511257, 0.0512398, 0.0515282", \
  "0.0503163, 0.0502503, 0.0502005, 0.0501903, 0.0502227, 0.0502946, 0.050333", \
  "0.0523193, 0.0522435, 0.0521775, 0.0521544, 0.052171, 0.0522305, 0.0522571", \
  "0.0660593, 0.0659669, 0.0658918, 0.0658522, 0.065843, 0.0658775, 0.0659648" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0765924, 0.0764881, 0.0764076, 0.0763838, 0.076426, 0.0765553, 0.0767493", \
  "0.0764134, 0.0763078, 0.0762273, 0.0762035, 0.0762483, 0.0763749, 0.0765688", \
  "0.0760112, 0.0759042, 0.0758224, 0.0757985, 0.075842, 0.0759699, 0.0761636", \
  "0.0753502, 0.0752446, 0.0751626, 0.0751362, 0.0751701, 0.0752965, 0.0754964", \
  "0.0751286, 0.0750098, 0.0749276, 0.0749012, 0.0749216, 0.0750476, 0.0752367", \
  "0.0790879, 0.0789559, 0.0788503, 0.0787941, 0.0788172, 0.0789063, 0.0790678", \
  "0.0950928, 0.0949344, 0.0947852, 0.0947192, 0.0947019, 0.0947507, 0.0948878" \
);
        }
      }
    }
    pin (AP) {
      direction : input;
      capacitance : 0.00967394;
      rise_capacitance : 0.00968667;
      fall_capacitance : 0.00966121;
      max_transition : 0.64;
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00805771;
      rise_capacitance : 0.00806581;
      fall_capacitance : 0.00804962;
      max_transition : 0.64;
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.00564027;
      rise_capacitance : 0.00568864;
      fall_capacitance : 0.0055919;
      max_transition : 0.64;
    }
  }
}
