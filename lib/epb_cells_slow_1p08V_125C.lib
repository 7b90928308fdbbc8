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
  "0.0215901, 0.0291587, 0.0436053, 0.0671772, 0.113936, 0.207167, 0.393491", \
  "0.0256422, 0.0332081, 0.0477723, 0.0714782, 0.118353, 0.211671, 0.398042", \
  "0.0345076, 0.0418869, 0.056426, 0.0802275, 0.127238, 0.220693, 0.407148", \
  "0.0481914, 0.0588501, 0.0743441, 0.0980873, 0.145188, 0.238783, 0.425361", \
  "0.066032, 0.0825813, 0.106377, 0.13451, 0.181506, 0.275128, 0.461811", \
  "0.0882516, 0.113522, 0.150205, 0.193628, 0.254234, 0.348354, 0.535012", \
  "0.115133, 0.151975, 0.20703, 0.273621, 0.366971, 0.493165, 0.682117" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0160258, 0.0260071, 0.0460292, 0.0793649, 0.14612, 0.279754, 0.54632", \
  "0.0160382, 0.026001, 0.0460369, 0.0793948, 0.146169, 0.279715, 0.546314", \
  "0.0183059, 0.026651, 0.0460124, 0.0794154, 0.146171, 0.279747, 0.546284", \
  "0.0284687, 0.0345288, 0.0494837, 0.0797299, 0.146216, 0.279542, 0.546251", \
  "0.0451295, 0.0543377, 0.0677775, 0.0905395, 0.148138, 0.279759, 0.546319", \
  "0.0711997, 0.0855247, 0.10593, 0.130308, 0.173464, 0.285733, 0.546321", \
  "0.110889, 0.13308, 0.165161, 0.202276, 0.254425, 0.340144, 0.560465" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0187444, 0.0246538, 0.0359622, 0.0544603, 0.091217, 0.164569, 0.31118", \
  "0.0229738, 0.0289335, 0.0403604, 0.0589603, 0.0957924, 0.169194, 0.315831", \
  "0.0318156, 0.0378948, 0.0493459, 0.0680407, 0.104978, 0.178454, 0.32514", \
  "0.0447617, 0.0542456, 0.0678375, 0.0864982, 0.123504, 0.197072, 0.343824", \
  "0.0623135, 0.0770908, 0.0982616, 0.123208, 0.160889, 0.234449, 0.381251", \
  "0.0851963, 0.107837, 0.140643, 0.179348, 0.233099, 0.309729, 0.456368", \
  "0.113867, 0.147566, 0.197416, 0.257176, 0.340486, 0.452488, 0.607487" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0118328, 0.0191876, 0.0339509, 0.0585664, 0.107808, 0.20629, 0.403226", \
  "0.0118281, 0.0191846, 0.0339526, 0.0585684, 0.107809, 0.206291, 0.403226", \
  "0.0148036, 0.020405, 0.0339535, 0.0585689, 0.107809, 0.206285, 0.403237", \
  "0.0242801, 0.0292164, 0.0387625, 0.0596732, 0.107806, 0.206292, 0.403236", \
  "0.0399259, 0.0472171, 0.0579571, 0.0727757, 0.112009, 0.206284, 0.403237", \
  "0.0650692, 0.0767333, 0.0931397, 0.112327, 0.141775, 0.217149, 0.403222", \
  "0.104373, 0.123218, 0.149523, 0.179621, 0.220867, 0.280201, 0.427648" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.00309614, 0.00316704, 0.0032184, 0.00324101, 0.00324383, 0.00327052, 0.00330057", \
  "0.00301261, 0.00308707, 0.00315764, 0.00320008, 0.00321931, 0.00325756, 0.00329257", \
  "0.00294728, 0.00300518, 0.00307801, 0.00313754, 0.00317827, 0.00323336, 0.00327972", \
  "0.00292232, 0.00295045, 0.00300111, 0.00305869, 0.00311357, 0.00319166, 0.00325595", \
  "0.00295593, 0.00296071, 0.0029725, 0.00299863, 0.003044, 0.00313203, 0.00321619", \
  "0.00311027, 0.00307514, 0.00304857, 0.0030338, 0.00301588, 0.00307886, 0.00316539", \
  "0.00351657, 0.00342665, 0.0033243, 0.00324196, 0.00317252, 0.00311767, 0.00315171" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "-0.000228721, -0.000162059, -0.000113154, -8.6517e-05, -7.00109e-05, -6.07572e-05, -5.58956e-05", \
  "-0.000313767, -0.000234751, -0.000163237, -0.000118306, -8.81597e-05, -7.05205e-05, -6.1e-05", \
  "-0.000392182, -0.000320317, -0.000235739, -0.000170283, -0.00012017, -8.83602e-05, -7.03788e-05", \
  "-0.000431777, -0.00038744, -0.000315651, -0.000241444, -0.000171028, -0.000119364, -8.7568e-05", \
  "-0.00039892, -0.000389568, -0.000357828, -0.000305014, -0.000233066, -0.000164724, -0.000115342", \
  "-0.00023686, -0.00026802, -0.000291634, -0.000292553, -0.000262806, -0.000206996, -0.000149474", \
  "0.000188446, 0.000102815, 3.95546e-06, -7.8853e-05, -0.000143214, -0.000166268, -0.000148934" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00299;
      rise_capacitance : 0.00298938;
      fall_capacitance : 0.00299061;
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
  "0.0189684, 0.0266621, 0.0411679, 0.0647574, 0.111513, 0.204771, 0.391073", \
  "0.0230917, 0.0307239, 0.0453407, 0.0690607, 0.11593, 0.209258, 0.395641", \
  "0.0318191, 0.0394576, 0.0540038, 0.077825, 0.124844, 0.218297, 0.404725", \
  "0.0438881, 0.0557073, 0.0719717, 0.095706, 0.142802, 0.236367, 0.422956", \
  "0.0595133, 0.0778062, 0.103025, 0.132105, 0.179153, 0.272778, 0.459451", \
  "0.0786452, 0.106334, 0.145117, 0.189984, 0.251676, 0.346027, 0.532665", \
  "0.101553, 0.141482, 0.199435, 0.268093, 0.363158, 0.490539, 0.679786" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "0.0130219, 0.0229812, 0.0429894, 0.0763997, 0.143188, 0.276758, 0.543286", \
  "0.0129903, 0.022977, 0.0429778, 0.0764207, 0.143137, 0.276693, 0.543281", \
  "0.0162898, 0.0240397, 0.0430081, 0.0763692, 0.143215, 0.276751, 0.543264", \
  "0.0262132, 0.0328541, 0.0470515, 0.0768847, 0.14308, 0.276659, 0.543268", \
  "0.041764, 0.0519359, 0.0662081, 0.0882868, 0.145507, 0.276673, 0.543199", \
  "0.0657756, 0.0816977, 0.103263, 0.12836, 0.171464, 0.283051, 0.543287", \
  "0.102278, 0.127131, 0.161125, 0.199485, 0.252594, 0.338086, 0.557705" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "0.0166372, 0.0226586, 0.0340142, 0.0525233, 0.0892819, 0.162633, 0.309242", \
  "0.0208883, 0.0269273, 0.0384014, 0.0570156, 0.0938507, 0.16725, 0.313886", \
  "0.0292927, 0.0359402, 0.0474152, 0.0661216, 0.10306, 0.176533, 0.323214", \
  "0.0408941, 0.0514156, 0.065878, 0.0845872, 0.121589, 0.195149, 0.341897", \
  "0.0563836, 0.0727853, 0.0952435, 0.121033, 0.159, 0.232547, 0.379338", \
  "0.0764195, 0.101308, 0.136065, 0.176076, 0.230828, 0.307857, 0.454477", \
  "0.101152, 0.137892, 0.190493, 0.25219, 0.337052, 0.450151, 0.605615" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "0.00958768, 0.0169397, 0.031703, 0.0563289, 0.105559, 0.204045, 0.400998", \
  "0.00964377, 0.0169441, 0.031709, 0.056322, 0.105569, 0.204035, 0.401014", \
  "0.0135805, 0.0186165, 0.0317704, 0.0563281, 0.10556, 0.204048, 0.40099", \
  "0.0225614, 0.0279046, 0.0371719, 0.0576771, 0.105564, 0.204049, 0.401002", \
  "0.0372748, 0.0454041, 0.056604, 0.071385, 0.110094, 0.204046, 0.401012", \
  "0.0606149, 0.0736101, 0.0911246, 0.110922, 0.14047, 0.215279, 0.40099", \
  "0.0970603, 0.118379, 0.146469, 0.177422, 0.219408, 0.278952, 0.425819" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "0.00536614, 0.00553734, 0.0056542, 0.0056987, 0.00570023, 0.00577283, 0.00582764", \
  "0.00521517, 0.00537947, 0.00553281, 0.00561878, 0.00565681, 0.00574475, 0.00581468", \
  "0.00510875, 0.00522648, 0.00537684, 0.0054949, 0.00557256, 0.0056983, 0.00578875", \
  "0.00508551, 0.00513905, 0.00523448, 0.00534433, 0.00545148, 0.00562085, 0.00574337", \
  "0.00517785, 0.00517778, 0.00519557, 0.00523391, 0.00531752, 0.00550579, 0.00566773", \
  "0.00551616, 0.00542727, 0.00536441, 0.00532521, 0.00527036, 0.0054069, 0.00557198", \
  "0.00637492, 0.00616303, 0.00593451, 0.00575308, 0.00561928, 0.00549446, 0.0055524" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "-0.000892504, -0.000721014, -0.000607942, -0.00055103, -0.000517344, -0.000499022, -0.000489534", \
  "-0.00105556, -0.000869299, -0.000709149, -0.000614094, -0.000552832, -0.000517897, -0.000499312", \
  "-0.00118756, -0.00103311, -0.000852213, -0.00071624, -0.000615114, -0.000552377, -0.000517396", \
  "-0.00123566, -0.00114924, -0.00100453, -0.000854348, -0.00071369, -0.000612121, -0.000550338", \
  "-0.0011404, -0.00113202, -0.0010757, -0.000973718, -0.000832763, -0.000699323, -0.000603606", \
  "-0.000783681, -0.000863507, -0.000924524, -0.000935282, -0.000882811, -0.000777305, -0.000667531", \
  "0.000112009, -8.84546e-05, -0.000309608, -0.000490136, -0.000630517, -0.000686003, -0.000659318" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00564428;
      rise_capacitance : 0.00564331;
      fall_capacitance : 0.00564525;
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
  "0.0188893, 0.0265705, 0.0410673, 0.0646493, 0.111402, 0.204651, 0.390975", \
  "0.0230226, 0.030643, 0.0452455, 0.0689625, 0.115826, 0.209154, 0.395513", \
  "0.0317443, 0.0393873, 0.053927, 0.0777338, 0.124737, 0.218182, 0.404617", \
  "0.0438053, 0.0556261, 0.0718931, 0.095623, 0.142709, 0.236273, 0.422846", \
  "0.0594177, 0.0777178, 0.102938, 0.132023, 0.179058, 0.27267, 0.459338", \
  "0.0786336, 0.106223, 0.145022, 0.189894, 0.251594, 0.345936, 0.532588", \
  "0.101458, 0.141368, 0.19933, 0.267994, 0.363087, 0.490462, 0.679731" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "0.0129659, 0.0229501, 0.0429764, 0.0763324, 0.143014, 0.276594, 0.543232", \
  "0.012974, 0.0229509, 0.0429759, 0.07634, 0.143036, 0.276608, 0.543245", \
  "0.0163032, 0.0240389, 0.0429774, 0.076337, 0.143029, 0.276605, 0.543243", \
  "0.0262299, 0.0328504, 0.0470578, 0.0767839, 0.143058, 0.276528, 0.543183", \
  "0.0417599, 0.0518845, 0.0661723, 0.0882783, 0.145325, 0.276583, 0.543226", \
  "0.0657368, 0.0816157, 0.103201, 0.128319, 0.171453, 0.282877, 0.54325", \
  "0.102365, 0.127084, 0.161096, 0.199332, 0.252431, 0.337913, 0.557654" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "0.0165749, 0.0225872, 0.0339354, 0.0524431, 0.0891996, 0.162549, 0.309159", \
  "0.0208482, 0.0268769, 0.038343, 0.056953, 0.0937857, 0.167183, 0.313817", \
  "0.029235, 0.0358912, 0.0473565, 0.0660574, 0.102991, 0.176464, 0.323143", \
  "0.0408531, 0.0513674, 0.0658249, 0.0845326, 0.121528, 0.195084, 0.341829", \
  "0.0563276, 0.0727291, 0.095188, 0.120977, 0.158943, 0.232484, 0.379271", \
  "0.0762448, 0.10125, 0.136011, 0.176024, 0.230775, 0.307804, 0.454418", \
  "0.101159, 0.13784, 0.190439, 0.252134, 0.336995, 0.450098, 0.605559" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "0.00958278, 0.0169304, 0.0316964, 0.0563203, 0.105552, 0.204028, 0.400971", \
  "0.00964307, 0.0169326, 0.0316989, 0.0563176, 0.105558, 0.204033, 0.400991", \
  "0.0135555, 0.018628, 0.0317705, 0.0563186, 0.105561, 0.20404, 0.401002", \
  "0.0225846, 0.0279261, 0.0371801, 0.0576803, 0.105552, 0.204029, 0.400969", \
  "0.0372478, 0.0453675, 0.0566179, 0.0713984, 0.110097, 0.204038, 0.400999", \
  "0.0605648, 0.0737161, 0.0910764, 0.110928, 0.140475, 0.215273, 0.400992", \
  "0.0971455, 0.118257, 0.146389, 0.177404, 0.219407, 0.278954, 0.425784" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "0.0105676, 0.0109096, 0.0111509, 0.0112598, 0.0112803, 0.011332, 0.0114641", \
  "0.0102706, 0.0105988, 0.0109133, 0.0111019, 0.0111875, 0.0112813, 0.0114382", \
  "0.0100603, 0.0102989, 0.0106076, 0.0108601, 0.01103, 0.0111938, 0.0113885", \
  "0.010013, 0.010123, 0.0103259, 0.0105628, 0.0107916, 0.0110339, 0.0112988", \
  "0.0102003, 0.0101942, 0.0102432, 0.0103458, 0.0105267, 0.0108113, 0.0111508", \
  "0.0108755, 0.0107007, 0.0105651, 0.0105018, 0.0104399, 0.01062, 0.0109636", \
  "0.0125916, 0.0121683, 0.011718, 0.0113494, 0.0110577, 0.010799, 0.0109288" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "-0.0016436, -0.00130862, -0.00108673, -0.000974842, -0.000908509, -0.000872362, -0.000853633", \
  "-0.00196297, -0.00159926, -0.0012853, -0.00109854, -0.000978049, -0.000909292, -0.000872709", \
  "-0.0022248, -0.00192241, -0.00156745, -0.00130009, -0.00110098, -0.000977304, -0.000908318", \
  "-0.00231902, -0.00215047, -0.00186687, -0.00157188, -0.00129516, -0.00109512, -0.000973341", \
  "-0.0021296, -0.00211504, -0.00200542, -0.0018061, -0.00152959, -0.00126713, -0.00107857", \
  "-0.00141613, -0.00157774, -0.00170167, -0.00172564, -0.00162478, -0.00141857, -0.00120321", \
  "0.00037656, -2.56247e-05, -0.000469264, -0.000831949, -0.00111563, -0.00123072, -0.00118225" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0109986;
      rise_capacitance : 0.0109969;
      fall_capacitance : 0.0110003;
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
  "0.0188589, 0.0265234, 0.0410181, 0.0645931, 0.111346, 0.204589, 0.390902", \
  "0.0229916, 0.030601, 0.0451995, 0.0689078, 0.115776, 0.20909, 0.395455", \
  "0.031707, 0.0393473, 0.0538842, 0.0776811, 0.124688, 0.218118, 0.404554", \
  "0.0437598, 0.0555854, 0.071855, 0.0955814, 0.142654, 0.236223, 0.422768", \
  "0.0593483, 0.0776757, 0.102894, 0.131981, 0.17901, 0.272618, 0.459269", \
  "0.0785732, 0.10617, 0.144978, 0.189854, 0.251553, 0.345893, 0.532515", \
  "0.101359, 0.141313, 0.199277, 0.26796, 0.363039, 0.490424, 0.679677" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "0.0129866, 0.0229429, 0.0429507, 0.0763155, 0.142985, 0.276466, 0.543236", \
  "0.0129695, 0.0229437, 0.0429537, 0.0763182, 0.143007, 0.276491, 0.543214", \
  "0.0162903, 0.0240275, 0.0429512, 0.0763174, 0.143, 0.276483, 0.543223", \
  "0.0262578, 0.0327884, 0.0470465, 0.0767699, 0.143003, 0.276468, 0.543228", \
  "0.0417733, 0.0518569, 0.0661622, 0.0882762, 0.145282, 0.276457, 0.543239", \
  "0.0657198, 0.081587, 0.103132, 0.12825, 0.171356, 0.282743, 0.543238", \
  "0.102262, 0.127064, 0.161019, 0.199321, 0.252254, 0.337859, 0.557576" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "0.0165445, 0.0225494, 0.033895, 0.0524014, 0.0891575, 0.162508, 0.309116", \
  "0.0208196, 0.0268451, 0.0383069, 0.0569145, 0.0937462, 0.167142, 0.313778", \
  "0.0292098, 0.0358687, 0.0473311, 0.0660302, 0.102964, 0.176434, 0.323112", \
  "0.040814, 0.0513397, 0.0658, 0.0845055, 0.121499, 0.195054, 0.341797", \
  "0.0563074, 0.0727098, 0.0951689, 0.120954, 0.15892, 0.23246, 0.379246", \
  "0.0763053, 0.101227, 0.135991, 0.176004, 0.230754, 0.307783, 0.454397", \
  "0.10101, 0.137803, 0.190402, 0.252101, 0.336967, 0.45007, 0.60553" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "0.00957773, 0.0169262, 0.0316933, 0.0563183, 0.105558, 0.204027, 0.400989", \
  "0.00964331, 0.0169269, 0.0316958, 0.0563122, 0.105551, 0.204038, 0.400974", \
  "0.0135227, 0.0186081, 0.031766, 0.0563172, 0.105557, 0.204031, 0.400982", \
  "0.022573, 0.0279395, 0.0371764, 0.0576812, 0.105558, 0.204027, 0.400987", \
  "0.0371511, 0.0453253, 0.0566152, 0.0713932, 0.110095, 0.204034, 0.400974", \
  "0.0604089, 0.0735065, 0.0911129, 0.110911, 0.14046, 0.215279, 0.400973", \
  "0.0971338, 0.11824, 0.146323, 0.177407, 0.219413, 0.27895, 0.425814" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "0.0209735, 0.0216575, 0.0221488, 0.0223896, 0.0224674, 0.0224632, 0.0227284", \
  "0.0203831, 0.0210417, 0.0216784, 0.0220775, 0.0222849, 0.0223703, 0.0226766", \
  "0.0199667, 0.0204458, 0.0210712, 0.0215968, 0.0219695, 0.0221823, 0.0225793", \
  "0.0198703, 0.0200976, 0.0205152, 0.0210092, 0.0215007, 0.0218712, 0.0224011", \
  "0.0202458, 0.0202302, 0.0203409, 0.0205793, 0.0209714, 0.0214337, 0.0221093", \
  "0.0215979, 0.0212467, 0.020975, 0.0208511, 0.0208048, 0.0210543, 0.0217414", \
  "0.0250271, 0.0241792, 0.0232877, 0.0225591, 0.0219436, 0.021408, 0.0216771" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "-0.00314864, -0.00248604, -0.00204617, -0.0018239, -0.00169209, -0.00162023, -0.00158297", \
  "-0.00378116, -0.00306129, -0.00243927, -0.00206895, -0.00182982, -0.00169328, -0.00162055", \
  "-0.00430128, -0.00370313, -0.00299989, -0.00246957, -0.00207434, -0.0018287, -0.00169159", \
  "-0.00448818, -0.00415455, -0.00359309, -0.00300865, -0.00245981, -0.00206271, -0.00182079", \
  "-0.00411149, -0.00408427, -0.00386694, -0.00347275, -0.00292514, -0.00240446, -0.00202989", \
  "-0.00268636, -0.00301205, -0.00326086, -0.00331032, -0.00311188, -0.00270368, -0.00227658", \
  "0.000901362, 9.49178e-05, -0.000793767, -0.0015205, -0.00208993, -0.00232337, -0.00223052" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0217099;
      rise_capacitance : 0.0217086;
      fall_capacitance : 0.0217111;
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
  "0.0188342, 0.0265098, 0.0409923, 0.0645674, 0.111316, 0.204555, 0.390858", \
  "0.0229723, 0.0305833, 0.0451759, 0.068885, 0.115748, 0.209055, 0.395419", \
  "0.0316876, 0.0393303, 0.053862, 0.0776598, 0.124661, 0.21808, 0.404524", \
  "0.0437485, 0.055563, 0.0718361, 0.0955575, 0.142631, 0.236192, 0.422733", \
  "0.0593648, 0.0776467, 0.102873, 0.131956, 0.178992, 0.272583, 0.459248", \
  "0.0785685, 0.106143, 0.144953, 0.189831, 0.251531, 0.345859, 0.532492", \
  "0.101323, 0.141279, 0.199253, 0.267936, 0.363015, 0.490393, 0.67964" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "0.0130095, 0.0229394, 0.04294, 0.0762803, 0.143007, 0.27643, 0.54324", \
  "0.0129642, 0.0229371, 0.0429366, 0.076291, 0.142981, 0.27638, 0.543219", \
  "0.0163092, 0.0240321, 0.04293, 0.0762985, 0.142968, 0.276414, 0.543131", \
  "0.0262574, 0.0328459, 0.0470355, 0.0767727, 0.143009, 0.276436, 0.543211", \
  "0.0417461, 0.0518834, 0.0661541, 0.0882846, 0.145284, 0.276408, 0.543115", \
  "0.065778, 0.081621, 0.103134, 0.128213, 0.171313, 0.282664, 0.54322", \
  "0.102217, 0.127044, 0.160978, 0.199267, 0.252162, 0.337746, 0.557634" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "0.0165206, 0.0225312, 0.0338741, 0.0523795, 0.0891355, 0.162485, 0.309095", \
  "0.0208079, 0.0268306, 0.0382901, 0.0568973, 0.0937287, 0.167125, 0.313759", \
  "0.0292044, 0.0358575, 0.0473167, 0.0660142, 0.102946, 0.176416, 0.323095", \
  "0.0408267, 0.0513336, 0.0657919, 0.084497, 0.12149, 0.195046, 0.34179", \
  "0.0563537, 0.072701, 0.0951614, 0.120945, 0.158911, 0.232451, 0.379239", \
  "0.076258, 0.101209, 0.135977, 0.175989, 0.230742, 0.307772, 0.454386", \
  "0.10107, 0.137779, 0.190391, 0.252093, 0.336959, 0.450062, 0.605524" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "0.00957941, 0.0169253, 0.0316941, 0.0563161, 0.105553, 0.204034, 0.400977", \
  "0.00966089, 0.0169235, 0.0316945, 0.0563165, 0.105551, 0.204034, 0.400984", \
  "0.0135533, 0.0186343, 0.0317741, 0.0563165, 0.105549, 0.204032, 0.400988", \
  "0.0225699, 0.0279531, 0.0371794, 0.0576769, 0.105555, 0.204031, 0.400963", \
  "0.0372014, 0.0453789, 0.0566214, 0.0713864, 0.110098, 0.204033, 0.400964", \
  "0.0603814, 0.0735034, 0.0911317, 0.110913, 0.140465, 0.215259, 0.400986", \
  "0.0971468, 0.118174, 0.146343, 0.177388, 0.219404, 0.278948, 0.425805" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "0.0417812, 0.0431577, 0.0441495, 0.044655, 0.0448592, 0.0448108, 0.0452387", \
  "0.0406074, 0.0419296, 0.0432142, 0.0440372, 0.0444952, 0.0446132, 0.0451415", \
  "0.0397756, 0.0407425, 0.0420034, 0.043077, 0.0438817, 0.0442653, 0.0449362", \
  "0.0395863, 0.0400515, 0.0408931, 0.041904, 0.0429301, 0.0436615, 0.0445797", \
  "0.0403458, 0.0403017, 0.0405385, 0.0410451, 0.0418941, 0.0427842, 0.0439962", \
  "0.0430484, 0.0423385, 0.0417886, 0.0415543, 0.0415317, 0.0420039, 0.0432798", \
  "0.0498993, 0.0482033, 0.0464218, 0.0449703, 0.04375, 0.0427134, 0.0431599" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "-0.00615657, -0.00483974, -0.0039643, -0.00352174, -0.00325921, -0.00311606, -0.00304176", \
  "-0.00742164, -0.00598897, -0.00475058, -0.00401287, -0.00353644, -0.00326438, -0.00311939", \
  "-0.00845414, -0.00726614, -0.00586726, -0.00481177, -0.00402481, -0.00353559, -0.00326237", \
  "-0.00883813, -0.00817179, -0.00705362, -0.0058896, -0.00479542, -0.00400312, -0.00352012", \
  "-0.00808652, -0.00803236, -0.00759789, -0.00681354, -0.00572358, -0.00468587, -0.00393856", \
  "-0.00523835, -0.00589189, -0.00638863, -0.00648803, -0.00609375, -0.00528099, -0.00442956", \
  "0.00194274, 0.000327189, -0.00145068, -0.00290485, -0.00404546, -0.00451498, -0.00433276" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0431315;
      rise_capacitance : 0.0431312;
      fall_capacitance : 0.0431319;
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
