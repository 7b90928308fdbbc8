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
    area : 123.379;
    cell_leakage_power : 2.21359e+08;
    leakage_power () {
      value : 2.21088e+08;
      when : "!A";
    }
    leakage_power () {
      value : 2.21629e+08;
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
  "0.0269639, 0.0299061, 0.0348757, 0.0423541, 0.0578087, 0.0899793, 0.154464", \
  "0.0298049, 0.0327104, 0.0377208, 0.0451308, 0.0604734, 0.092627, 0.157141", \
  "0.0345363, 0.0372386, 0.042602, 0.0501419, 0.065096, 0.0969762, 0.161417", \
  "0.0409973, 0.0433105, 0.0477649, 0.0557953, 0.0709795, 0.102297, 0.166424", \
  "0.0488447, 0.0511937, 0.0555879, 0.062577, 0.0777665, 0.108495, 0.171954", \
  "0.05689, 0.0594004, 0.0640695, 0.0711032, 0.0843605, 0.11514, 0.177197", \
  "0.0626116, 0.0653632, 0.0704287, 0.0777691, 0.0903796, 0.117904, 0.179778" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0152799, 0.0185768, 0.0263685, 0.041396, 0.0736693, 0.139008, 0.268277", \
  "0.0157404, 0.0189325, 0.0265282, 0.0414391, 0.0735561, 0.138902, 0.268257", \
  "0.0186392, 0.0214972, 0.0283409, 0.0426396, 0.074119, 0.138787, 0.268233", \
  "0.0213958, 0.0256005, 0.0322429, 0.0451526, 0.0758165, 0.139511, 0.268214", \
  "0.0288503, 0.0311642, 0.0385346, 0.0506525, 0.0782035, 0.140826, 0.268405", \
  "0.0425204, 0.0439105, 0.0478458, 0.0594849, 0.0850019, 0.142849, 0.26972", \
  "0.060647, 0.0612794, 0.0636904, 0.0711602, 0.0956907, 0.148858, 0.270743" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0415583, 0.0435069, 0.047084, 0.0529684, 0.0660676, 0.0969128, 0.160743", \
  "0.0453412, 0.0472775, 0.050862, 0.0567594, 0.0698952, 0.100769, 0.164595", \
  "0.0535596, 0.0554809, 0.0590478, 0.0649434, 0.0779958, 0.108817, 0.172662", \
  "0.0684904, 0.0703786, 0.0739225, 0.0795493, 0.0920955, 0.122355, 0.186245", \
  "0.0887705, 0.0906582, 0.0941946, 0.0997953, 0.111935, 0.141492, 0.204741", \
  "0.116207, 0.118182, 0.121797, 0.127371, 0.138932, 0.166834, 0.2308", \
  "0.155254, 0.157388, 0.16129, 0.167153, 0.178596, 0.205476, 0.268666" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0113141, 0.0139432, 0.0207688, 0.0366518, 0.0735579, 0.141799, 0.271879", \
  "0.0114125, 0.014062, 0.0208824, 0.0368174, 0.0736851, 0.141877, 0.271905", \
  "0.0115055, 0.014214, 0.0209234, 0.0366784, 0.0735621, 0.141783, 0.271896", \
  "0.0125514, 0.0148311, 0.0206837, 0.0349161, 0.0715323, 0.140356, 0.271125", \
  "0.0143111, 0.016303, 0.021559, 0.0342834, 0.068829, 0.137913, 0.269341", \
  "0.0169717, 0.0187013, 0.0230776, 0.0334807, 0.0663255, 0.136787, 0.268005", \
  "0.0220688, 0.0235356, 0.0272235, 0.0361641, 0.0655693, 0.13477, 0.267657" \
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
  "0.0461437, 0.0483399, 0.0525175, 0.0594004, 0.0740302, 0.105412, 0.169409", \
  "0.0499973, 0.0522154, 0.0564165, 0.0633117, 0.0779491, 0.109308, 0.173275", \
  "0.0579121, 0.0601861, 0.0644983, 0.0714247, 0.0860887, 0.117454, 0.181392", \
  "0.0712067, 0.0735537, 0.0778875, 0.0848381, 0.0993777, 0.13068, 0.19466", \
  "0.0892039, 0.0916793, 0.0962291, 0.103181, 0.1174, 0.148305, 0.212196", \
  "0.114263, 0.116858, 0.121743, 0.129038, 0.142878, 0.173309, 0.237218", \
  "0.152029, 0.154518, 0.159476, 0.167403, 0.181951, 0.211606, 0.275105" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0273063, 0.0311928, 0.0396334, 0.0548813, 0.086507, 0.150918, 0.280202", \
  "0.0273059, 0.031169, 0.0396178, 0.0548886, 0.0865308, 0.150941, 0.280219", \
  "0.0274581, 0.031255, 0.0395456, 0.05478, 0.0864814, 0.150938, 0.280227", \
  "0.0276772, 0.0311901, 0.0389297, 0.0539714, 0.0857756, 0.150501, 0.280103", \
  "0.0293918, 0.0323033, 0.0394141, 0.0536332, 0.0848408, 0.149574, 0.279577", \
  "0.0321635, 0.0345903, 0.0407569, 0.0539136, 0.0849913, 0.149126, 0.279074", \
  "0.036507, 0.0390836, 0.0446301, 0.0564373, 0.0860919, 0.14973, 0.278694" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0458644, 0.0476734, 0.0511674, 0.0569466, 0.0693472, 0.0982029, 0.160311", \
  "0.0493656, 0.0511371, 0.0545654, 0.060249, 0.0724963, 0.101196, 0.163274", \
  "0.0548997, 0.0566282, 0.0599532, 0.0655309, 0.0775091, 0.105925, 0.167947", \
  "0.0623185, 0.0639395, 0.0670259, 0.0721817, 0.0836845, 0.111761, 0.173694", \
  "0.0720622, 0.073667, 0.0767039, 0.0817217, 0.0924225, 0.118847, 0.180538", \
  "0.0820756, 0.0836899, 0.0867667, 0.0917997, 0.102378, 0.127924, 0.188174", \
  "0.0886966, 0.0903951, 0.0936258, 0.098813, 0.109654, 0.135036, 0.193685" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0151392, 0.0174914, 0.0229523, 0.0346617, 0.0654997, 0.131082, 0.259136", \
  "0.0150154, 0.017335, 0.0227059, 0.0342439, 0.0649695, 0.130676, 0.258903", \
  "0.01481, 0.0171211, 0.0223091, 0.0335439, 0.0641306, 0.130016, 0.258482", \
  "0.0135847, 0.0157201, 0.0206414, 0.0317248, 0.0623154, 0.128806, 0.257709", \
  "0.0134298, 0.015415, 0.0200185, 0.0296081, 0.0578528, 0.125672, 0.255384", \
  "0.0139417, 0.0158968, 0.0202444, 0.0295145, 0.0562723, 0.121636, 0.251356", \
  "0.0154131, 0.0171896, 0.0216701, 0.0310292, 0.0564792, 0.119322, 0.246906" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0146917;
      rise_capacitance : 0.0146878;
      fall_capacitance : 0.0146955;
      max_transition : 0.64;
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.0856152;
      rise_capacitance : 0.0862409;
      fall_capacitance : 0.0849894;
      max_transition : 0.64;
    }
  }
  cell (epb_bias_1) {
    area : 439.085;
    cell_leakage_power : 9.64784e+07;
    dont_touch : true;
    dont_use : true;
    pin (VBN) {
      direction : output;
    }
  }
  cell (epb_cml2cmos_1) {
    area : 344.736;
    cell_leakage_power : 6.74203e+08;
    leakage_power () {
      value : 6.72702e+08;
      when : "AP&!AN";
    }
    leakage_power () {
      value : 6.75704e+08;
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
  "0.248408, 0.2514, 0.256276, 0.262633, 0.272779, 0.290697, 0.325533", \
  "0.247605, 0.250596, 0.255469, 0.261825, 0.271966, 0.28989, 0.324718", \
  "0.247149, 0.25014, 0.255011, 0.26136, 0.271498, 0.289415, 0.324248", \
  "0.247563, 0.250551, 0.255418, 0.261757, 0.271886, 0.289807, 0.324638", \
  "0.250685, 0.253683, 0.258549, 0.26488, 0.275007, 0.292932, 0.32778", \
  "0.260159, 0.263227, 0.26819, 0.274615, 0.284849, 0.302878, 0.337839", \
  "0.268839, 0.272176, 0.277551, 0.284446, 0.295222, 0.313784, 0.34946" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0149617, 0.0168755, 0.020065, 0.0248417, 0.0348315, 0.0576027, 0.106708", \
  "0.0149465, 0.0168582, 0.0200523, 0.0248081, 0.0348392, 0.0575771, 0.106765", \
  "0.0149372, 0.0168416, 0.0200373, 0.0248098, 0.0348098, 0.0575821, 0.106672", \
  "0.0148999, 0.0168208, 0.0200022, 0.0247659, 0.0347933, 0.0575334, 0.106727", \
  "0.0149143, 0.0168191, 0.0199926, 0.0247575, 0.0347677, 0.05759, 0.106704", \
  "0.0153677, 0.0172859, 0.0204644, 0.0252048, 0.0351436, 0.0579347, 0.107058", \
  "0.0172811, 0.0192876, 0.0225607, 0.0272907, 0.0370726, 0.0596853, 0.109284" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.23256, 0.235412, 0.239993, 0.245965, 0.25551, 0.272042, 0.303007", \
  "0.231382, 0.234231, 0.238808, 0.244777, 0.254321, 0.270851, 0.301817", \
  "0.230459, 0.23331, 0.237891, 0.243859, 0.253398, 0.269926, 0.300891", \
  "0.230483, 0.233334, 0.237911, 0.243877, 0.253411, 0.269936, 0.300901", \
  "0.233973, 0.236823, 0.241409, 0.247378, 0.25691, 0.273434, 0.304396", \
  "0.245402, 0.248314, 0.252992, 0.259068, 0.268701, 0.28528, 0.316245", \
  "0.254684, 0.257827, 0.262884, 0.269414, 0.279552, 0.296483, 0.327562" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0146937, 0.0162332, 0.018873, 0.0229337, 0.0314303, 0.0500809, 0.0906399", \
  "0.0146859, 0.0162238, 0.0188607, 0.022921, 0.0314215, 0.0500791, 0.0906559", \
  "0.0146753, 0.0162136, 0.018858, 0.0229155, 0.0314154, 0.050072, 0.0906426", \
  "0.0146847, 0.0162226, 0.0188577, 0.0229083, 0.0314044, 0.0500617, 0.0906378", \
  "0.0147286, 0.0162685, 0.0188932, 0.022934, 0.0314153, 0.0500591, 0.090617", \
  "0.015258, 0.0168242, 0.0194618, 0.0234685, 0.0318431, 0.050314, 0.0907311", \
  "0.0172615, 0.0188978, 0.0216362, 0.0256414, 0.0337157, 0.0515732, 0.0914294" \
);
        }
      }
      internal_power () {
        related_pin : "AP";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.049392, 0.0493286, 0.0492653, 0.0492547, 0.0492865, 0.0493578, 0.0494107", \
  "0.0492823, 0.0492163, 0.0491662, 0.0491557, 0.0491875, 0.0492588, 0.0492987", \
  "0.0489582, 0.0488949, 0.0488448, 0.0488344, 0.0488635, 0.0489377, 0.0489882", \
  "0.0481404, 0.0480744, 0.0480244, 0.048014, 0.0480461, 0.0481573, 0.0484618", \
  "0.0468876, 0.0468246, 0.0467748, 0.0467646, 0.046794, 0.0468792, 0.0469176", \
  "0.0473092, 0.0472333, 0.0471805, 0.0471574, 0.0471872, 0.0472599, 0.0472997", \
  "0.0551943, 0.055106, 0.0550136, 0.054978, 0.0549821, 0.0550125, 0.0551262" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.07574, 0.0756476, 0.0755684, 0.0755393, 0.0755762, 0.0757161, 0.0759035", \
  "0.0756405, 0.0755481, 0.0754689, 0.0754398, 0.0754768, 0.0756166, 0.0758171", \
  "0.0753304, 0.0752248, 0.0751456, 0.0751296, 0.0751665, 0.0753063, 0.0754934", \
  "0.0747349, 0.0746397, 0.0745473, 0.0745312, 0.074568, 0.0747076, 0.0748972", \
  "0.0743475, 0.0742419, 0.0741495, 0.0741201, 0.0741699, 0.0742827, 0.0744718", \
  "0.077145, 0.0770262, 0.0769173, 0.0768777, 0.0768875, 0.0769864, 0.0771514", \
  "0.0880025, 0.0878441, 0.0876857, 0.0876065, 0.087576, 0.0876248, 0.0877619" \
);
        }
      }
    }
    pin (AP) {
      direction : input;
      capacitance : 0.0099736;
      rise_capacitance : 0.00998442;
      fall_capacitance : 0.00996278;
      max_transition : 0.64;
    }
    pin (AN) {
      direction : input;
      capacitance : 0.0083729;
      rise_capacitance : 0.00837982;
      fall_capacitance : 0.00836598;
      max_transition : 0.64;
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.00563918;
      rise_capacitance : 0.0056883;
      fall_capacitance : 0.00559006;
      max_transition : 0.64;
    }
  }
}
