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
    cell_leakage_power : 317.004;
    leakage_power () {
      value : 132.251;
      when : "!A";
    }
    leakage_power () {
      value : 501.756;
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
  "0.0202971, 0.02694, 0.0396253, 0.0603037, 0.101309, 0.183073, 0.346457", \
  "0.024398, 0.0310325, 0.0438201, 0.0646165, 0.105726, 0.187561, 0.350984", \
  "0.0332517, 0.0397609, 0.0524986, 0.0733761, 0.114605, 0.196549, 0.360043", \
  "0.0459567, 0.0559774, 0.0704098, 0.0912362, 0.13253, 0.214582, 0.378175", \
  "0.062438, 0.0778766, 0.100483, 0.127157, 0.168792, 0.250865, 0.414537", \
  "0.0827613, 0.106161, 0.140761, 0.182026, 0.239552, 0.32401, 0.487615", \
  "0.105809, 0.140242, 0.192072, 0.255226, 0.343948, 0.464065, 0.634393" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0147136, 0.0234864, 0.0410232, 0.070265, 0.128743, 0.245711, 0.47965", \
  "0.014733, 0.0234911, 0.0410327, 0.0702666, 0.12875, 0.245709, 0.479648", \
  "0.0175522, 0.0246057, 0.041071, 0.0702943, 0.128758, 0.245723, 0.479644", \
  "0.0282536, 0.0333638, 0.0458867, 0.0713251, 0.128818, 0.245752, 0.479659", \
  "0.0454902, 0.053652, 0.0659988, 0.084389, 0.132841, 0.245823, 0.479692", \
  "0.0710264, 0.0839237, 0.102595, 0.125895, 0.162227, 0.255849, 0.479768", \
  "0.109363, 0.129925, 0.159862, 0.19469, 0.243546, 0.317482, 0.50165" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.019447, 0.0254024, 0.0367588, 0.055292, 0.0920716, 0.165437, 0.312055", \
  "0.0236421, 0.0296353, 0.0411142, 0.0597621, 0.0966331, 0.170057, 0.316707", \
  "0.0325696, 0.0385565, 0.0500571, 0.0687982, 0.105789, 0.179305, 0.326012", \
  "0.0457679, 0.0550305, 0.0684777, 0.0871936, 0.124235, 0.197854, 0.344643", \
  "0.063806, 0.0781404, 0.0991907, 0.123825, 0.16158, 0.235149, 0.381992", \
  "0.0879406, 0.109786, 0.142193, 0.180348, 0.2337, 0.310458, 0.457073", \
  "0.119639, 0.151936, 0.200564, 0.259382, 0.341875, 0.453408, 0.608286" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0123303, 0.0197069, 0.0344728, 0.0590853, 0.108311, 0.206771, 0.403693", \
  "0.0123576, 0.0197257, 0.0344824, 0.0590919, 0.108317, 0.206771, 0.403691", \
  "0.0152075, 0.0208518, 0.0345125, 0.0591138, 0.108323, 0.206776, 0.403693", \
  "0.0248856, 0.0295384, 0.0394637, 0.0603796, 0.108348, 0.206789, 0.403699", \
  "0.0416909, 0.0483712, 0.0590553, 0.0738067, 0.112818, 0.206951, 0.403775", \
  "0.0669806, 0.0775035, 0.0940838, 0.113847, 0.142578, 0.217965, 0.403776", \
  "0.104719, 0.123412, 0.149621, 0.179474, 0.220957, 0.280619, 0.428121" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.00329414, 0.00336928, 0.00343027, 0.00346598, 0.0034891, 0.0035025, 0.00350955", \
  "0.00320308, 0.00328217, 0.00336313, 0.00341953, 0.00345993, 0.00348446, 0.0034981", \
  "0.00313365, 0.0031977, 0.00328119, 0.00335484, 0.00341749, 0.00346005, 0.00348492", \
  "0.00312436, 0.00313668, 0.00319565, 0.00326854, 0.00334728, 0.00341198, 0.00345467", \
  "0.00313939, 0.00317449, 0.00317958, 0.00319141, 0.00326475, 0.00334144, 0.003404", \
  "0.00334041, 0.00326553, 0.00325997, 0.0032673, 0.00323544, 0.00328633, 0.00335083", \
  "0.00375744, 0.00366812, 0.00356365, 0.00347556, 0.00340666, 0.00334944, 0.00335908" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "-0.000245848, -0.000173404, -0.000117463, -8.59382e-05, -6.59496e-05, -5.45954e-05, -4.86616e-05", \
  "-0.000339874, -0.000256675, -0.000176995, -0.000124725, -8.86881e-05, -6.71644e-05, -5.54508e-05", \
  "-0.000425266, -0.000350859, -0.000260232, -0.00018636, -0.000127531, -8.92602e-05, -6.72375e-05", \
  "-0.000454068, -0.000421667, -0.000347986, -0.000268014, -0.000188075, -0.00012705, -8.85339e-05", \
  "-0.000432044, -0.000413003, -0.000386141, -0.000337299, -0.000259571, -0.000181741, -0.000122968", \
  "-0.000258978, -0.000277408, -0.00031219, -0.000312753, -0.000290047, -0.000230714, -0.000165092", \
  "0.000209419, 0.000118495, 1.52887e-05, -7.45526e-05, -0.000148895, -0.000181619, -0.000166247" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00315343;
      rise_capacitance : 0.00314818;
      fall_capacitance : 0.00315868;
      max_transition : 0.64;
    }
  }
  cell (epb_inv_2) {
    area : 7.2576;
    cell_leakage_power : 633.871;
    leakage_power () {
      value : 264.246;
      when : "!A";
    }
    leakage_power () {
      value : 1003.5;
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
  "0.0178617, 0.0246302, 0.0373748, 0.0580686, 0.0990767, 0.18084, 0.344222", \
  "0.0220378, 0.0287341, 0.0415696, 0.062383, 0.103497, 0.18533, 0.348751", \
  "0.030469, 0.0374971, 0.0502654, 0.0711464, 0.112384, 0.194322, 0.357811", \
  "0.0417322, 0.0528296, 0.0682053, 0.0890262, 0.130304, 0.212365, 0.375949", \
  "0.0559252, 0.0732975, 0.097051, 0.124695, 0.166558, 0.248649, 0.412323", \
  "0.072914, 0.0988912, 0.135526, 0.178244, 0.23696, 0.321814, 0.485416", \
  "0.0924215, 0.129746, 0.184431, 0.249583, 0.340146, 0.461457, 0.632216" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "0.0118917, 0.0206601, 0.0381981, 0.0674382, 0.125918, 0.242884, 0.476823", \
  "0.0119191, 0.0206694, 0.0382078, 0.0674407, 0.125923, 0.242882, 0.476821", \
  "0.0157974, 0.0223101, 0.0382288, 0.067469, 0.125936, 0.242894, 0.476818", \
  "0.0262553, 0.0319641, 0.0435956, 0.0687624, 0.125981, 0.242894, 0.476844", \
  "0.0417488, 0.0511196, 0.0640476, 0.0826849, 0.130411, 0.243051, 0.476885", \
  "0.0658698, 0.0810867, 0.10042, 0.124155, 0.160634, 0.253246, 0.476896", \
  "0.100735, 0.124014, 0.155599, 0.191834, 0.241663, 0.31561, 0.499175" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "0.0172021, 0.0232841, 0.0346985, 0.0532466, 0.090029, 0.163394, 0.31001", \
  "0.0214413, 0.0275098, 0.0390494, 0.0577166, 0.0945925, 0.168016, 0.314664", \
  "0.029929, 0.0364823, 0.0479944, 0.0667622, 0.103754, 0.177267, 0.323971", \
  "0.0418088, 0.0520889, 0.0664407, 0.0851692, 0.122211, 0.195823, 0.342606", \
  "0.0578811, 0.0738619, 0.0958557, 0.121469, 0.159584, 0.233117, 0.379957", \
  "0.0788959, 0.103376, 0.137159, 0.176785, 0.231299, 0.308475, 0.455068", \
  "0.106516, 0.141974, 0.193359, 0.254147, 0.338314, 0.450902, 0.606292" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "0.00995535, 0.0173299, 0.0320969, 0.0567087, 0.105936, 0.204395, 0.401317", \
  "0.0100015, 0.0173538, 0.0321086, 0.0567161, 0.105942, 0.204395, 0.401316", \
  "0.01376, 0.019022, 0.0321541, 0.0567367, 0.105948, 0.2044, 0.401317", \
  "0.0233992, 0.0282997, 0.0376909, 0.0581422, 0.106023, 0.204442, 0.401341", \
  "0.0388014, 0.0466209, 0.0579, 0.0720595, 0.110912, 0.204573, 0.401407", \
  "0.06171, 0.0750757, 0.0920387, 0.112069, 0.141405, 0.215813, 0.401476", \
  "0.0976686, 0.117968, 0.146178, 0.177503, 0.219636, 0.279373, 0.426063" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "0.00576746, 0.0059548, 0.00609462, 0.00617099, 0.0062182, 0.00624469, 0.006259", \
  "0.00560147, 0.00578193, 0.00596016, 0.00607897, 0.00616106, 0.00620969, 0.00623632", \
  "0.00548739, 0.00562333, 0.00579912, 0.00595119, 0.00607757, 0.00616195, 0.00621039", \
  "0.00550012, 0.00553409, 0.00563667, 0.00578399, 0.00594093, 0.00606851, 0.00615205", \
  "0.00560378, 0.00558384, 0.0056415, 0.00563762, 0.00578213, 0.00593196, 0.00605374", \
  "0.00597351, 0.00583103, 0.0058098, 0.00580613, 0.00573422, 0.00582918, 0.00595215", \
  "0.00687957, 0.00667711, 0.00643184, 0.00623659, 0.00608821, 0.0059648, 0.00597684" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "-0.0010167, -0.000829552, -0.000698713, -0.000630664, -0.000589599, -0.000567038, -0.000555389", \
  "-0.00119466, -0.000998601, -0.000819365, -0.000707984, -0.000634241, -0.000591457, -0.000568541", \
  "-0.00133806, -0.00117808, -0.000984115, -0.000829833, -0.000710341, -0.000634323, -0.000591251", \
  "-0.00136865, -0.00129441, -0.00115037, -0.000988412, -0.000828135, -0.000707546, -0.000632326", \
  "-0.00126011, -0.00126689, -0.0012096, -0.00111655, -0.000964794, -0.000812626, -0.000698423", \
  "-0.000878263, -0.000968668, -0.00104165, -0.00105447, -0.00101509, -0.000903428, -0.000777838", \
  "7.25441e-05, -0.000128561, -0.000362425, -0.000558896, -0.000720252, -0.000795126, -0.000772684" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00598769;
      rise_capacitance : 0.00597781;
      fall_capacitance : 0.00599757;
      max_transition : 0.64;
    }
  }
  cell (epb_inv_4) {
    area : 10.8864;
    cell_leakage_power : 1267.74;
    leakage_power () {
      value : 528.492;
      when : "!A";
    }
    leakage_power () {
      value : 2006.99;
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
  "0.0177865, 0.0245445, 0.0372804, 0.0579696, 0.098975, 0.180737, 0.344118", \
  "0.0219676, 0.0286546, 0.0414802, 0.0622881, 0.103397, 0.185228, 0.348648", \
  "0.0303834, 0.0374232, 0.0501828, 0.0710571, 0.112288, 0.194222, 0.357709", \
  "0.0416239, 0.0527384, 0.0681283, 0.0889441, 0.130213, 0.212269, 0.375849", \
  "0.0557893, 0.0731896, 0.096951, 0.124607, 0.166476, 0.248558, 0.412227", \
  "0.0727562, 0.0987475, 0.135408, 0.178141, 0.236872, 0.32173, 0.485325", \
  "0.0922228, 0.129578, 0.184291, 0.24946, 0.340044, 0.46137, 0.632131" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "0.0118732, 0.0206389, 0.0381759, 0.0674171, 0.125897, 0.242863, 0.476802", \
  "0.0119031, 0.0206511, 0.0381861, 0.0674207, 0.125901, 0.242862, 0.476799", \
  "0.0158131, 0.0223099, 0.0382031, 0.0674472, 0.125915, 0.242872, 0.476797", \
  "0.0262694, 0.031991, 0.0436111, 0.0687534, 0.125961, 0.242875, 0.476823", \
  "0.0416925, 0.0511534, 0.0640628, 0.0827068, 0.130407, 0.243031, 0.476865", \
  "0.0658672, 0.0810846, 0.100444, 0.124165, 0.16065, 0.253235, 0.476878", \
  "0.10071, 0.123968, 0.155604, 0.191838, 0.241675, 0.315623, 0.499174" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "0.0171306, 0.0232031, 0.0346109, 0.0531553, 0.0899356, 0.1633, 0.309915", \
  "0.0213748, 0.0274359, 0.0389667, 0.0576279, 0.0945006, 0.167922, 0.314569", \
  "0.0298518, 0.0364131, 0.0479183, 0.0666786, 0.103666, 0.177175, 0.323877", \
  "0.0417091, 0.0520069, 0.0663644, 0.0850916, 0.122128, 0.195734, 0.342514", \
  "0.0577505, 0.0737653, 0.0957642, 0.121389, 0.159507, 0.233033, 0.379868", \
  "0.0787386, 0.103244, 0.137049, 0.17669, 0.23122, 0.308398, 0.454984", \
  "0.106334, 0.141823, 0.193224, 0.254032, 0.338221, 0.450819, 0.606214" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "0.00993987, 0.0173142, 0.0320784, 0.0566902, 0.105919, 0.204377, 0.4013", \
  "0.00998715, 0.0173376, 0.03209, 0.0566984, 0.105924, 0.204378, 0.401298", \
  "0.0137603, 0.0190242, 0.0321429, 0.0567206, 0.105932, 0.204383, 0.401298", \
  "0.0234151, 0.0283276, 0.0376907, 0.0581385, 0.106005, 0.204425, 0.401323", \
  "0.038759, 0.0466259, 0.0579172, 0.0720653, 0.110916, 0.204555, 0.401389", \
  "0.0616289, 0.0751012, 0.0920447, 0.112076, 0.141427, 0.215806, 0.40146", \
  "0.0976422, 0.117965, 0.146182, 0.177521, 0.219662, 0.279395, 0.426061" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "0.0113779, 0.0117464, 0.0120216, 0.0121722, 0.0122652, 0.012317, 0.0123452", \
  "0.0110496, 0.0114053, 0.0117564, 0.0119906, 0.0121527, 0.012249, 0.0123009", \
  "0.0108242, 0.0110919, 0.0114384, 0.0117383, 0.0119876, 0.0121539, 0.0122501", \
  "0.0108503, 0.0109175, 0.0111181, 0.0114086, 0.0117178, 0.0119692, 0.0121335", \
  "0.0110614, 0.0110171, 0.0111321, 0.0111201, 0.011405, 0.0117002, 0.011939", \
  "0.0117992, 0.0115156, 0.0114706, 0.0114606, 0.0113138, 0.0114992, 0.0117412", \
  "0.0136148, 0.0132082, 0.0127161, 0.012324, 0.012025, 0.0117743, 0.0117938" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "-0.00191891, -0.00155076, -0.00129321, -0.00115912, -0.00107815, -0.00103363, -0.00101062", \
  "-0.00227096, -0.0018845, -0.00153128, -0.00131168, -0.00116621, -0.00108178, -0.00103655", \
  "-0.0025547, -0.00223898, -0.0018564, -0.0015521, -0.00131639, -0.00116639, -0.00108137", \
  "-0.00261327, -0.00246755, -0.00218411, -0.00186474, -0.00154867, -0.0013108, -0.0011624", \
  "-0.00239358, -0.00241044, -0.00229812, -0.00211618, -0.0018174, -0.00151764, -0.00129255", \
  "-0.00162873, -0.00181202, -0.00195975, -0.00198752, -0.00191296, -0.00169452, -0.00144797", \
  "0.000273018, -0.000129904, -0.000599107, -0.000993702, -0.00131901, -0.00147278, -0.00143288" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0117;
      rise_capacitance : 0.0116808;
      fall_capacitance : 0.0117193;
      max_transition : 0.64;
    }
  }
  cell (epb_inv_8) {
    area : 18.144;
    cell_leakage_power : 2535.49;
    leakage_power () {
      value : 1056.98;
      when : "!A";
    }
    leakage_power () {
      value : 4013.99;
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
  "0.0177493, 0.0245016, 0.0372332, 0.0579201, 0.0989241, 0.180686, 0.344067", \
  "0.0219325, 0.0286148, 0.0414354, 0.0622406, 0.103348, 0.185177, 0.348596", \
  "0.0303405, 0.0373862, 0.0501415, 0.0710125, 0.11224, 0.194172, 0.357658", \
  "0.0415699, 0.0526928, 0.0680897, 0.0889031, 0.130167, 0.212221, 0.375799", \
  "0.0557215, 0.0731356, 0.096901, 0.124563, 0.166435, 0.248512, 0.412178", \
  "0.0726774, 0.0986758, 0.135349, 0.17809, 0.236828, 0.321687, 0.48528", \
  "0.0921236, 0.129494, 0.184221, 0.249399, 0.339993, 0.461326, 0.632089" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "0.0118636, 0.0206281, 0.0381645, 0.0674064, 0.125887, 0.242853, 0.476791", \
  "0.011895, 0.0206418, 0.0381751, 0.0674106, 0.12589, 0.242852, 0.476789", \
  "0.0158206, 0.0223095, 0.0381902, 0.0674363, 0.125905, 0.242861, 0.476787", \
  "0.026276, 0.0320041, 0.0436187, 0.0687487, 0.125951, 0.242865, 0.476812", \
  "0.0416636, 0.0511702, 0.0640704, 0.0827176, 0.130405, 0.243021, 0.476855", \
  "0.0658658, 0.0810833, 0.100456, 0.12417, 0.160659, 0.25323, 0.476868", \
  "0.100698, 0.123945, 0.155606, 0.19184, 0.241681, 0.315629, 0.499174" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "0.0170947, 0.0231625, 0.0345672, 0.0531096, 0.0898888, 0.163252, 0.309868", \
  "0.0213414, 0.0273988, 0.0389253, 0.0575835, 0.0944546, 0.167875, 0.314522", \
  "0.0298133, 0.0363784, 0.0478803, 0.0666368, 0.103621, 0.177129, 0.32383", \
  "0.0416594, 0.0519659, 0.0663263, 0.0850527, 0.122086, 0.195689, 0.342468", \
  "0.0576854, 0.073717, 0.0957185, 0.121349, 0.159468, 0.232991, 0.379823", \
  "0.0786601, 0.103174, 0.136994, 0.176643, 0.23118, 0.308359, 0.454942", \
  "0.106244, 0.141747, 0.193157, 0.253974, 0.338175, 0.450778, 0.606175" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "0.0099319, 0.0173062, 0.0320689, 0.0566808, 0.10591, 0.204368, 0.401291", \
  "0.00998033, 0.0173293, 0.0320806, 0.0566894, 0.105916, 0.204369, 0.401289", \
  "0.01376, 0.019025, 0.0321371, 0.0567126, 0.105924, 0.204374, 0.40129", \
  "0.0234225, 0.0283412, 0.0376903, 0.0581366, 0.105996, 0.204416, 0.401314", \
  "0.038737, 0.0466283, 0.0579257, 0.072068, 0.110918, 0.204545, 0.40138", \
  "0.0615875, 0.0751138, 0.0920476, 0.112079, 0.141438, 0.215802, 0.401452", \
  "0.0976289, 0.117963, 0.146184, 0.177529, 0.219674, 0.279407, 0.426059" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "0.0225987, 0.0233297, 0.0238756, 0.0241748, 0.0243596, 0.0244634, 0.0245176", \
  "0.0219459, 0.0226519, 0.0233489, 0.0238141, 0.024136, 0.0243262, 0.0244301", \
  "0.0214977, 0.022029, 0.0227171, 0.0233129, 0.0238076, 0.0241382, 0.0243286", \
  "0.0215507, 0.0216842, 0.022081, 0.0226573, 0.0232719, 0.023771, 0.0240974", \
  "0.0219763, 0.0218836, 0.022113, 0.0220848, 0.0226507, 0.0232362, 0.0237117", \
  "0.0234503, 0.0228847, 0.0227922, 0.0227703, 0.0224733, 0.0228396, 0.0233193", \
  "0.0270852, 0.0262704, 0.0252845, 0.0244988, 0.0238984, 0.0233941, 0.0234279" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "-0.00372331, -0.00299312, -0.00248215, -0.00221593, -0.00205512, -0.00196669, -0.00192099", \
  "-0.00442351, -0.00365625, -0.00295502, -0.002519, -0.00223008, -0.00206236, -0.00197251", \
  "-0.00498789, -0.00436072, -0.00360089, -0.00299658, -0.00252839, -0.00223043, -0.00206153", \
  "-0.00510247, -0.00481376, -0.00425151, -0.00361734, -0.00298964, -0.00251723, -0.00222246", \
  "-0.00466043, -0.00469747, -0.00447507, -0.00411539, -0.00352254, -0.00292756, -0.00248075", \
  "-0.00312955, -0.00349866, -0.00379584, -0.00385356, -0.00370863, -0.00327663, -0.00278815", \
  "0.00067405, -0.000132506, -0.00107239, -0.00186322, -0.00251645, -0.00282801, -0.00275319" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0231249;
      rise_capacitance : 0.023087;
      fall_capacitance : 0.0231628;
      max_transition : 0.64;
    }
  }
  cell (epb_inv_16) {
    area : 34.4736;
    cell_leakage_power : 5070.97;
    leakage_power () {
      value : 2113.96;
      when : "!A";
    }
    leakage_power () {
      value : 8027.97;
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
  "0.0177307, 0.0244801, 0.0372096, 0.0578953, 0.0988987, 0.18066, 0.344041", \
  "0.0219149, 0.0285948, 0.041413, 0.0622168, 0.103323, 0.185151, 0.34857", \
  "0.0303191, 0.0373677, 0.0501209, 0.0709901, 0.112216, 0.194147, 0.357633", \
  "0.0415428, 0.05267, 0.0680704, 0.0888825, 0.130144, 0.212196, 0.375774", \
  "0.0556876, 0.0731087, 0.096876, 0.124541, 0.166415, 0.248489, 0.412154", \
  "0.072638, 0.0986399, 0.13532, 0.178064, 0.236806, 0.321666, 0.485257", \
  "0.092074, 0.129452, 0.184186, 0.249368, 0.339967, 0.461304, 0.632068" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "0.0118588, 0.0206227, 0.0381588, 0.067401, 0.125882, 0.242848, 0.476786", \
  "0.0118909, 0.0206371, 0.0381696, 0.0674056, 0.125885, 0.242847, 0.476783", \
  "0.0158243, 0.0223092, 0.0381838, 0.0674308, 0.1259, 0.242856, 0.476781", \
  "0.0262791, 0.0320105, 0.0436225, 0.0687464, 0.125947, 0.242861, 0.476807", \
  "0.041649, 0.0511785, 0.0640741, 0.082723, 0.130404, 0.243016, 0.47685", \
  "0.065865, 0.0810826, 0.100462, 0.124172, 0.160663, 0.253227, 0.476864", \
  "0.100692, 0.123934, 0.155607, 0.19184, 0.241684, 0.315632, 0.499174" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "0.0170767, 0.0231422, 0.0345452, 0.0530867, 0.0898654, 0.163229, 0.309844", \
  "0.0213247, 0.0273803, 0.0389046, 0.0575615, 0.0944316, 0.167851, 0.314498", \
  "0.029794, 0.036361, 0.0478612, 0.0666159, 0.103599, 0.177106, 0.323807", \
  "0.0416345, 0.0519453, 0.0663072, 0.0850333, 0.122065, 0.195667, 0.342445", \
  "0.0576528, 0.0736929, 0.0956956, 0.12133, 0.159449, 0.23297, 0.3798", \
  "0.0786208, 0.103139, 0.136967, 0.17662, 0.23116, 0.30834, 0.454921", \
  "0.106199, 0.14171, 0.193123, 0.253945, 0.338151, 0.450758, 0.606155" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "0.00992784, 0.0173021, 0.0320642, 0.0566763, 0.105905, 0.204364, 0.401286", \
  "0.00997686, 0.0173252, 0.0320759, 0.0566849, 0.105911, 0.204365, 0.401285", \
  "0.0137597, 0.0190254, 0.0321342, 0.0567085, 0.10592, 0.20437, 0.401285", \
  "0.023426, 0.028348, 0.0376901, 0.0581357, 0.105992, 0.204411, 0.40131", \
  "0.0387259, 0.0466295, 0.0579299, 0.0720694, 0.110919, 0.20454, 0.401376", \
  "0.0615666, 0.07512, 0.0920491, 0.112081, 0.141443, 0.2158, 0.401448", \
  "0.0976221, 0.117962, 0.146185, 0.177534, 0.219681, 0.279413, 0.426059" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "0.0450437, 0.0464996, 0.0475871, 0.0481823, 0.0485507, 0.0487572, 0.0488646", \
  "0.0437416, 0.0451483, 0.0465373, 0.047464, 0.0481057, 0.048485, 0.0486917", \
  "0.0428481, 0.0439063, 0.045278, 0.0464639, 0.0474511, 0.0481091, 0.0484865", \
  "0.0429547, 0.0432209, 0.0440099, 0.0451591, 0.0463829, 0.0473778, 0.0480327", \
  "0.0438096, 0.04362, 0.0440788, 0.0440194, 0.0451449, 0.0463105, 0.0472549", \
  "0.0467561, 0.0456262, 0.045439, 0.0453915, 0.0447944, 0.0455226, 0.0464767", \
  "0.0540294, 0.0523981, 0.0504253, 0.0488518, 0.0476488, 0.0466382, 0.0467024" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "-0.00733547, -0.00588118, -0.00486336, -0.00433293, -0.00401242, -0.00383616, -0.0037451", \
  "-0.00873201, -0.00720312, -0.00580587, -0.00493698, -0.00436116, -0.00402687, -0.00384776", \
  "-0.00985767, -0.00860755, -0.00709325, -0.00588887, -0.00495576, -0.00436185, -0.00402517", \
  "-0.0100842, -0.00950955, -0.00838967, -0.00712588, -0.00587496, -0.00493343, -0.00434594", \
  "-0.00919745, -0.00927487, -0.00883234, -0.00811715, -0.00693615, -0.00575078, -0.00486048", \
  "-0.00613452, -0.00687529, -0.00747143, -0.00758897, -0.00730335, -0.00644422, -0.00547186", \
  "0.00147272, -0.00014108, -0.00202232, -0.00360565, -0.00491469, -0.00554184, -0.0053972" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0459745;
      rise_capacitance : 0.0458994;
      fall_capacitance : 0.0460497;
      max_transition : 0.64;
    }
  }
  cell (epb_tap_1) {
    area : 3.6288;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
  }
}
