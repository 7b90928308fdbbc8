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
    cell_leakage_power : 59.8527;
    leakage_power () {
      value : 38.651;
      when : "!A";
    }
    leakage_power () {
      value : 81.0544;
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
  "0.0140521, 0.0183224, 0.0264942, 0.0397573, 0.0659695, 0.118153, 0.222368", \
  "0.0181947, 0.0223616, 0.0305355, 0.0438662, 0.0701635, 0.122413, 0.226671", \
  "0.0248109, 0.0304968, 0.0389715, 0.0522777, 0.0786291, 0.130964, 0.235286", \
  "0.0330042, 0.0416441, 0.0542818, 0.0694718, 0.0957907, 0.148166, 0.252556", \
  "0.0429094, 0.0556857, 0.0748312, 0.0977628, 0.130366, 0.182861, 0.28722", \
  "0.054425, 0.0727019, 0.100719, 0.134921, 0.184239, 0.251821, 0.356963", \
  "0.0672457, 0.0926797, 0.132022, 0.181789, 0.25491, 0.356822, 0.494794" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.00930349, 0.01496, 0.0263062, 0.0452152, 0.0830399, 0.158685, 0.309989", \
  "0.0103116, 0.0151285, 0.0263145, 0.0452235, 0.0830387, 0.158691, 0.309988", \
  "0.0156761, 0.0191286, 0.0279096, 0.0452785, 0.083063, 0.158694, 0.309999", \
  "0.0244898, 0.0295694, 0.0369498, 0.0505795, 0.083925, 0.158739, 0.31", \
  "0.0377, 0.0459256, 0.056787, 0.07045, 0.0964253, 0.161234, 0.310114", \
  "0.0572171, 0.069372, 0.086848, 0.107114, 0.136924, 0.188068, 0.31625", \
  "0.0875263, 0.104151, 0.129964, 0.161572, 0.20616, 0.267855, 0.37025" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0132147, 0.0168225, 0.0236889, 0.0348245, 0.0568536, 0.100738, 0.188402", \
  "0.0175206, 0.0210863, 0.0279902, 0.0391959, 0.0612988, 0.105235, 0.192929", \
  "0.0243256, 0.0294079, 0.0368611, 0.0480731, 0.0702432, 0.114244, 0.201986", \
  "0.0333961, 0.0411858, 0.0525283, 0.0661368, 0.0883139, 0.132347, 0.220136", \
  "0.0455847, 0.0571186, 0.0744564, 0.094992, 0.124227, 0.168805, 0.256558", \
  "0.0613767, 0.0781967, 0.104189, 0.135188, 0.179673, 0.240319, 0.329891", \
  "0.0823131, 0.106348, 0.143441, 0.189655, 0.256732, 0.34875, 0.472514" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.00729098, 0.0117305, 0.020622, 0.0354621, 0.0651397, 0.124494, 0.243218", \
  "0.0083095, 0.0119659, 0.0206261, 0.0354723, 0.0651455, 0.124501, 0.243216", \
  "0.0132309, 0.0158453, 0.022337, 0.0356754, 0.0651673, 0.124512, 0.243223", \
  "0.0212789, 0.0256676, 0.0314396, 0.0413051, 0.0663974, 0.124576, 0.24326", \
  "0.0346302, 0.0407607, 0.0496524, 0.0609718, 0.0798165, 0.128352, 0.243344", \
  "0.0541606, 0.0636073, 0.0782887, 0.0950039, 0.11916, 0.15612, 0.25176", \
  "0.0831963, 0.09887, 0.120524, 0.147249, 0.18368, 0.233187, 0.308082" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.00403505, 0.00414236, 0.00424661, 0.00431592, 0.00436392, 0.00439249, 0.00440845", \
  "0.00393451, 0.00402375, 0.00413649, 0.00423084, 0.0043074, 0.00435781, 0.00438685", \
  "0.00390748, 0.00394266, 0.00403075, 0.00412812, 0.00422868, 0.0043074, 0.00435793", \
  "0.00394176, 0.00398503, 0.00397907, 0.0040332, 0.00412776, 0.00422556, 0.00430152", \
  "0.00418322, 0.00413545, 0.00411482, 0.00408875, 0.00406392, 0.00414108, 0.00422484", \
  "0.00466606, 0.00463095, 0.00444258, 0.0043777, 0.00429946, 0.00418619, 0.00420623", \
  "0.00599124, 0.00576639, 0.00549752, 0.00521984, 0.0049274, 0.00467037, 0.00445929" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "-0.000530087, -0.000419067, -0.000320929, -0.000260691, -0.000220877, -0.000197663, -0.000185215", \
  "-0.000643643, -0.000539773, -0.00042117, -0.000331773, -0.000264595, -0.00022251, -0.000198728", \
  "-0.00070358, -0.000644164, -0.000536374, -0.000430917, -0.000333807, -0.000264111, -0.000221728", \
  "-0.000688597, -0.000653518, -0.000608812, -0.000527952, -0.00042299, -0.000327302, -0.00025978", \
  "-0.000478602, -0.000515347, -0.000540938, -0.000528113, -0.00047844, -0.000391796, -0.000308881", \
  "5.49103e-05, -5.91579e-05, -0.000184389, -0.000286552, -0.000351238, -0.000365041, -0.000324469", \
  "0.001307, 0.00107337, 0.000797173, 0.0005276, 0.000249021, 1.45773e-05, -0.000130647" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00327495;
      rise_capacitance : 0.00326953;
      fall_capacitance : 0.00328038;
      max_transition : 0.64;
    }
  }
  cell (epb_inv_2) {
    area : 7.2576;
    cell_leakage_power : 119.705;
    leakage_power () {
      value : 77.3018;
      when : "!A";
    }
    leakage_power () {
      value : 162.109;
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
  "0.0126459, 0.0169611, 0.0251682, 0.0384431, 0.0646562, 0.116838, 0.221052", \
  "0.0168503, 0.02103, 0.0292126, 0.0425527, 0.0688533, 0.121101, 0.225357", \
  "0.0226057, 0.0288646, 0.0376686, 0.0509778, 0.0773303, 0.129658, 0.233976", \
  "0.0298482, 0.0392119, 0.052542, 0.0681833, 0.0945151, 0.146871, 0.251247", \
  "0.0382184, 0.052098, 0.0722906, 0.0958179, 0.129019, 0.181559, 0.285918", \
  "0.0481122, 0.0677871, 0.096817, 0.132139, 0.182243, 0.250445, 0.35569", \
  "0.0585887, 0.0855719, 0.126655, 0.177858, 0.251946, 0.354766, 0.493384" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "0.00762809, 0.0132907, 0.0246343, 0.0435429, 0.0813656, 0.157011, 0.308315", \
  "0.00909063, 0.013692, 0.0246496, 0.0435429, 0.0813701, 0.157016, 0.308312", \
  "0.0144795, 0.0180548, 0.0264466, 0.0437035, 0.0813873, 0.157028, 0.308324", \
  "0.0227341, 0.0282074, 0.0360497, 0.0493138, 0.0824346, 0.157022, 0.308345", \
  "0.0352616, 0.0436784, 0.0556058, 0.0694924, 0.0953624, 0.159789, 0.308417", \
  "0.0549413, 0.0668424, 0.0848873, 0.10586, 0.135493, 0.18679, 0.314813", \
  "0.0814825, 0.100159, 0.126642, 0.159348, 0.204338, 0.266849, 0.369034" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "0.0119812, 0.0156505, 0.02255, 0.0336958, 0.0557266, 0.0996102, 0.187273", \
  "0.0162702, 0.0199326, 0.0268539, 0.0380715, 0.0601745, 0.104108, 0.191801", \
  "0.0223376, 0.027933, 0.0357285, 0.0469626, 0.0691223, 0.113122, 0.20086", \
  "0.0305388, 0.0389703, 0.0509831, 0.0649619, 0.0872112, 0.131227, 0.219014", \
  "0.0408687, 0.0536742, 0.0721249, 0.093246, 0.122964, 0.167688, 0.255448", \
  "0.0547567, 0.0732875, 0.100529, 0.13261, 0.177812, 0.239033, 0.328794", \
  "0.0737761, 0.0997594, 0.138549, 0.185862, 0.25396, 0.346892, 0.471231" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "0.00598652, 0.0104225, 0.0193146, 0.0341508, 0.0638278, 0.123182, 0.241906", \
  "0.0074126, 0.0108609, 0.0193202, 0.034163, 0.0638342, 0.123189, 0.241904", \
  "0.0121895, 0.0151065, 0.0213385, 0.0344617, 0.0638555, 0.123203, 0.241918", \
  "0.0202382, 0.0243393, 0.0308188, 0.0401836, 0.0652064, 0.123253, 0.241934", \
  "0.0325831, 0.0388232, 0.0489734, 0.0601492, 0.0789871, 0.127148, 0.242059", \
  "0.0507428, 0.0613719, 0.0770505, 0.0941154, 0.118254, 0.155357, 0.250567", \
  "0.0789231, 0.0949662, 0.118185, 0.145358, 0.18254, 0.232419, 0.307205" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "0.00712593, 0.00737077, 0.00759961, 0.00774505, 0.00784249, 0.00789937, 0.00793058", \
  "0.00695684, 0.00714637, 0.00738325, 0.00757765, 0.00773209, 0.00783217, 0.00788858", \
  "0.00695631, 0.00700908, 0.007182, 0.00737808, 0.00757837, 0.00773377, 0.00783217", \
  "0.00706111, 0.00710532, 0.0071088, 0.00719892, 0.00738432, 0.00757536, 0.00772297", \
  "0.0074826, 0.00750011, 0.00735995, 0.00734579, 0.00726695, 0.00741455, 0.00757536", \
  "0.00865516, 0.00841473, 0.00808725, 0.00792993, 0.00775929, 0.00751653, 0.00754774", \
  "0.011263, 0.0108396, 0.0102324, 0.00963857, 0.00902789, 0.00850049, 0.0080649" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "-0.00163018, -0.00136666, -0.00114619, -0.00101837, -0.000937187, -0.00089115, -0.000866783", \
  "-0.00182905, -0.00160108, -0.00134579, -0.0011591, -0.00102285, -0.000939362, -0.000892926", \
  "-0.00190321, -0.00178451, -0.0015675, -0.00135276, -0.00115779, -0.00102005, -0.000937248", \
  "-0.00181613, -0.00178552, -0.00169192, -0.00153592, -0.00132934, -0.0011418, -0.00101043", \
  "-0.00140442, -0.00145802, -0.00153913, -0.00152067, -0.00142832, -0.00126284, -0.0011034", \
  "-0.000280892, -0.000499992, -0.000796933, -0.0010128, -0.00115979, -0.00119718, -0.00112608", \
  "0.0023188, 0.00182193, 0.00121711, 0.000643608, 6.23767e-05, -0.000423445, -0.000726547" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00623068;
      rise_capacitance : 0.00622044;
      fall_capacitance : 0.00624092;
      max_transition : 0.64;
    }
  }
  cell (epb_inv_4) {
    area : 10.8864;
    cell_leakage_power : 239.41;
    leakage_power () {
      value : 154.603;
      when : "!A";
    }
    leakage_power () {
      value : 324.217;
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
  "0.0126018, 0.0169091, 0.0251109, 0.0383823, 0.0645929, 0.116773, 0.220986", \
  "0.0168063, 0.0209811, 0.0291596, 0.0424955, 0.0687921, 0.121037, 0.225292", \
  "0.0225458, 0.0288103, 0.03762, 0.0509249, 0.0772725, 0.129596, 0.233912", \
  "0.029769, 0.0391487, 0.0524859, 0.0681335, 0.0944616, 0.146813, 0.251185", \
  "0.038135, 0.0520234, 0.0722196, 0.0957579, 0.128967, 0.181503, 0.28586", \
  "0.0480163, 0.0677022, 0.0967376, 0.132071, 0.182181, 0.250392, 0.355637", \
  "0.0584735, 0.0854681, 0.126565, 0.177781, 0.251875, 0.354705, 0.49333" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "0.00761127, 0.0132786, 0.0246203, 0.0435292, 0.0813518, 0.156998, 0.308302", \
  "0.00909393, 0.0136912, 0.0246357, 0.0435306, 0.0813566, 0.157003, 0.308298", \
  "0.0144673, 0.0180614, 0.0264376, 0.0436929, 0.0813745, 0.157015, 0.308311", \
  "0.0227206, 0.0281946, 0.0360535, 0.0493115, 0.0824272, 0.15701, 0.308331", \
  "0.0352759, 0.0436821, 0.0556143, 0.0694989, 0.0953692, 0.159788, 0.308403", \
  "0.054926, 0.0668266, 0.0848761, 0.105862, 0.135498, 0.186791, 0.31481", \
  "0.0814542, 0.100132, 0.126623, 0.159336, 0.204328, 0.266855, 0.369036" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "0.0119403, 0.0156052, 0.0224995, 0.0336425, 0.0556714, 0.0995541, 0.187216", \
  "0.0162255, 0.0198905, 0.026807, 0.0380204, 0.0601208, 0.104053, 0.191745", \
  "0.0222858, 0.0278823, 0.0356844, 0.0469154, 0.0690709, 0.113068, 0.200805", \
  "0.0304774, 0.0389145, 0.0509343, 0.0649162, 0.0871639, 0.131175, 0.21896", \
  "0.0407875, 0.0536045, 0.07206, 0.0931931, 0.122916, 0.16764, 0.255397", \
  "0.0546593, 0.073205, 0.100453, 0.132548, 0.177756, 0.238985, 0.328746", \
  "0.073652, 0.0996642, 0.138468, 0.185788, 0.253895, 0.346838, 0.471183" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "0.00597521, 0.0104121, 0.0193028, 0.0341401, 0.0638173, 0.123171, 0.241895", \
  "0.00741829, 0.0108627, 0.0193119, 0.0341524, 0.0638234, 0.123178, 0.241893", \
  "0.012194, 0.0151138, 0.0213366, 0.0344573, 0.0638456, 0.123193, 0.241907", \
  "0.0202335, 0.0243453, 0.0308281, 0.0401788, 0.065202, 0.123241, 0.241922", \
  "0.0325776, 0.0388447, 0.0489908, 0.0601528, 0.078995, 0.127145, 0.242049", \
  "0.0507236, 0.0613786, 0.0770558, 0.0941271, 0.118259, 0.155367, 0.250563", \
  "0.0788963, 0.0949283, 0.118178, 0.145353, 0.182547, 0.232432, 0.307211" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "0.0140623, 0.0145449, 0.0149961, 0.0152827, 0.0154747, 0.0155863, 0.0156476", \
  "0.0137279, 0.0141018, 0.0145691, 0.0149526, 0.0152575, 0.0154543, 0.015566", \
  "0.013729, 0.0138317, 0.0141719, 0.0145584, 0.0149539, 0.0152599, 0.0154543", \
  "0.0139416, 0.0140252, 0.0140309, 0.0142061, 0.0145711, 0.0149479, 0.0152383", \
  "0.0147828, 0.0148189, 0.0145343, 0.0145051, 0.0143419, 0.0146323, 0.0149479", \
  "0.0171349, 0.0166472, 0.0159937, 0.0156761, 0.0153319, 0.0148423, 0.0148975", \
  "0.0223487, 0.0215012, 0.0202845, 0.0190952, 0.0178722, 0.0168126, 0.0159378" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "-0.00311501, -0.00259545, -0.0021609, -0.00190885, -0.00174866, -0.00165779, -0.00160967", \
  "-0.00350889, -0.00305867, -0.00255497, -0.00218664, -0.00191776, -0.00175295, -0.00166126", \
  "-0.00365311, -0.00342039, -0.00299237, -0.00256871, -0.002184, -0.00191216, -0.00174873", \
  "-0.00347665, -0.00341873, -0.0032355, -0.00292886, -0.00252175, -0.00215202, -0.00189294", \
  "-0.00265387, -0.00276007, -0.00292637, -0.00289247, -0.00271352, -0.00238874, -0.00207524", \
  "-0.000404887, -0.000841915, -0.00143925, -0.00187313, -0.00217051, -0.002251, -0.00211508", \
  "0.00479748, 0.00380265, 0.00259144, 0.0014426, 0.000277669, -0.000697721, -0.0013095" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0121861;
      rise_capacitance : 0.0121662;
      fall_capacitance : 0.012206;
      max_transition : 0.64;
    }
  }
  cell (epb_inv_8) {
    area : 18.144;
    cell_leakage_power : 478.822;
    leakage_power () {
      value : 309.208;
      when : "!A";
    }
    leakage_power () {
      value : 648.436;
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
  "0.0125797, 0.016883, 0.0250822, 0.0383518, 0.0645612, 0.116741, 0.220953", \
  "0.0167842, 0.0209565, 0.0291335, 0.0424669, 0.0687614, 0.121005, 0.225259", \
  "0.0225158, 0.0287832, 0.0375957, 0.0508984, 0.0772436, 0.129566, 0.23388", \
  "0.0297295, 0.0391171, 0.0524578, 0.0681086, 0.0944349, 0.146784, 0.251154", \
  "0.0380934, 0.0519861, 0.0721841, 0.0957278, 0.128941, 0.181476, 0.285831", \
  "0.0479684, 0.0676599, 0.096698, 0.132037, 0.18215, 0.250366, 0.35561", \
  "0.0584159, 0.0854163, 0.12652, 0.177742, 0.25184, 0.354674, 0.493303" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "0.00760264, 0.0132725, 0.0246132, 0.0435224, 0.0813449, 0.156991, 0.308295", \
  "0.00909524, 0.0136906, 0.0246287, 0.0435244, 0.0813499, 0.156997, 0.308292", \
  "0.0144608, 0.0180646, 0.0264329, 0.0436876, 0.0813682, 0.157008, 0.308304", \
  "0.0227137, 0.028188, 0.0360553, 0.0493103, 0.0824234, 0.157004, 0.308325", \
  "0.0352828, 0.0436838, 0.0556185, 0.0695022, 0.0953725, 0.159788, 0.308396", \
  "0.0549181, 0.0668186, 0.0848704, 0.105864, 0.135501, 0.186791, 0.314808", \
  "0.08144, 0.100118, 0.126613, 0.159331, 0.204323, 0.266858, 0.369037" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "0.0119198, 0.0155825, 0.0224743, 0.0336159, 0.0556439, 0.099526, 0.187188", \
  "0.0162031, 0.0198695, 0.0267835, 0.0379949, 0.060094, 0.104025, 0.191717", \
  "0.02226, 0.027857, 0.0356623, 0.0468919, 0.0690453, 0.113042, 0.200777", \
  "0.0304467, 0.0388866, 0.0509099, 0.0648934, 0.0871403, 0.13115, 0.218933", \
  "0.040747, 0.0535697, 0.0720275, 0.0931667, 0.122891, 0.167616, 0.255371", \
  "0.0546107, 0.0731638, 0.100415, 0.132517, 0.177729, 0.23896, 0.328723", \
  "0.07359, 0.0996166, 0.138428, 0.185752, 0.253863, 0.346811, 0.471159" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "0.00596938, 0.0104067, 0.0192969, 0.0341348, 0.0638121, 0.123166, 0.24189", \
  "0.00742083, 0.0108635, 0.0193077, 0.034147, 0.063818, 0.123172, 0.241888", \
  "0.0121962, 0.0151173, 0.0213355, 0.034455, 0.0638406, 0.123188, 0.241902", \
  "0.0202309, 0.0243483, 0.0308326, 0.0401762, 0.0651998, 0.123236, 0.241916", \
  "0.0325748, 0.0388553, 0.0489994, 0.0601545, 0.0789989, 0.127143, 0.242044", \
  "0.050714, 0.0613819, 0.0770584, 0.094133, 0.118262, 0.155372, 0.250561", \
  "0.0788828, 0.0949091, 0.118175, 0.14535, 0.182551, 0.232438, 0.307215" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "0.0279351, 0.028893, 0.0297887, 0.0303579, 0.0307395, 0.0309615, 0.0310839", \
  "0.02727, 0.0280127, 0.0289407, 0.0297027, 0.0303075, 0.0306975, 0.0309207", \
  "0.0272742, 0.0274768, 0.0281517, 0.0289191, 0.0297039, 0.0303123, 0.0306987", \
  "0.0277026, 0.0278653, 0.0278748, 0.0282206, 0.0289442, 0.0296919, 0.0302703", \
  "0.0293833, 0.0294564, 0.0288828, 0.0288242, 0.028493, 0.0290654, 0.0296918", \
  "0.0340941, 0.0331121, 0.0318062, 0.0311689, 0.0304765, 0.0294937, 0.0295981", \
  "0.0445197, 0.0428242, 0.0403888, 0.0380087, 0.0355596, 0.0334392, 0.0316848" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "-0.0060846, -0.00505297, -0.00419024, -0.00368972, -0.00337152, -0.00319093, -0.00309531", \
  "-0.00686849, -0.00597376, -0.00497325, -0.00424162, -0.00370748, -0.00338004, -0.00319782", \
  "-0.00715286, -0.00669207, -0.00584201, -0.00500049, -0.00423633, -0.00369629, -0.0033716", \
  "-0.00679759, -0.00668508, -0.0063226, -0.00571465, -0.0049065, -0.00417236, -0.00365785", \
  "-0.00515268, -0.00536406, -0.00570079, -0.00563598, -0.00528381, -0.00464044, -0.0040188", \
  "-0.000652799, -0.00152566, -0.00272377, -0.0035937, -0.00419185, -0.00435853, -0.00409299", \
  "0.00975494, 0.00776419, 0.00534021, 0.00304068, 0.000708353, -0.00124618, -0.0024753" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.024097;
      rise_capacitance : 0.0240578;
      fall_capacitance : 0.0241362;
      max_transition : 0.64;
    }
  }
  cell (epb_inv_16) {
    area : 34.4736;
    cell_leakage_power : 957.641;
    leakage_power () {
      value : 618.415;
      when : "!A";
    }
    leakage_power () {
      value : 1296.87;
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
  "0.0125686, 0.01687, 0.0250678, 0.0383366, 0.0645454, 0.116724, 0.220937", \
  "0.0167732, 0.0209443, 0.0291204, 0.0424526, 0.0687461, 0.120989, 0.225243", \
  "0.0225009, 0.0287696, 0.0375835, 0.0508852, 0.0772291, 0.12955, 0.233864", \
  "0.0297097, 0.0391013, 0.0524437, 0.0680962, 0.0944215, 0.146769, 0.251139", \
  "0.0380726, 0.0519675, 0.0721664, 0.0957128, 0.128928, 0.181462, 0.285817", \
  "0.0479444, 0.0676387, 0.0966782, 0.13202, 0.182134, 0.250353, 0.355597", \
  "0.0583871, 0.0853903, 0.126497, 0.177723, 0.251822, 0.354658, 0.49329" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "0.00759827, 0.0132694, 0.0246096, 0.0435189, 0.0813414, 0.156987, 0.308291", \
  "0.0090958, 0.0136903, 0.0246252, 0.0435213, 0.0813465, 0.156993, 0.308288", \
  "0.014461, 0.0180661, 0.0264305, 0.0436849, 0.081365, 0.157004, 0.308301", \
  "0.0227101, 0.0281846, 0.0360561, 0.0493096, 0.0824215, 0.157002, 0.308322", \
  "0.0352862, 0.0436847, 0.0556206, 0.0695038, 0.0953742, 0.159788, 0.308392", \
  "0.0549141, 0.0668146, 0.0848675, 0.105864, 0.135502, 0.186792, 0.314808", \
  "0.0814329, 0.100112, 0.126608, 0.159328, 0.20432, 0.266859, 0.369038" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "0.0119096, 0.0155711, 0.0224617, 0.0336026, 0.0556301, 0.0995119, 0.187174", \
  "0.016192, 0.0198589, 0.0267717, 0.0379821, 0.0600805, 0.104011, 0.191703", \
  "0.022247, 0.0278443, 0.0356517, 0.0468801, 0.0690324, 0.113028, 0.200763", \
  "0.0304313, 0.0388727, 0.0508977, 0.0648819, 0.0871284, 0.131137, 0.218919", \
  "0.0407267, 0.0535523, 0.0720113, 0.0931534, 0.122879, 0.167623, 0.255352", \
  "0.0545917, 0.073146, 0.100397, 0.132502, 0.177715, 0.239046, 0.328704", \
  "0.073559, 0.0995928, 0.138407, 0.185733, 0.253846, 0.346797, 0.471147" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "0.00596641, 0.0104041, 0.0192938, 0.0341321, 0.0638095, 0.123163, 0.241887", \
  "0.00742201, 0.0108639, 0.0193056, 0.0341442, 0.0638153, 0.123169, 0.241885", \
  "0.0121972, 0.0151189, 0.021335, 0.0344538, 0.0638382, 0.123185, 0.241899", \
  "0.0202295, 0.0243498, 0.0308349, 0.040175, 0.0651987, 0.123233, 0.241914", \
  "0.0325734, 0.0388606, 0.0490037, 0.0601554, 0.07889, 0.127211, 0.242019", \
  "0.0507071, 0.0613797, 0.0770585, 0.0941356, 0.118145, 0.155267, 0.250564", \
  "0.078876, 0.0948995, 0.118173, 0.145348, 0.182552, 0.232441, 0.307216" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "0.0556845, 0.0575936, 0.0593789, 0.0605129, 0.0612738, 0.0617166, 0.0619542", \
  "0.0543582, 0.0558384, 0.0576881, 0.0592061, 0.0604121, 0.0611898, 0.0616302", \
  "0.0543688, 0.0547711, 0.0561149, 0.0576449, 0.0592085, 0.0604205, 0.0611862", \
  "0.0552287, 0.0555493, 0.0555665, 0.0562529, 0.0576953, 0.0591845, 0.0603341", \
  "0.0585883, 0.0587355, 0.0575836, 0.0574648, 0.0567976, 0.0579376, 0.0591821", \
  "0.0680168, 0.0660461, 0.0634358, 0.0621566, 0.0607706, 0.0588003, 0.0590019", \
  "0.088866, 0.0854747, 0.0806015, 0.0758387, 0.0709379, 0.0666947, 0.0631776" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "-0.0120279, -0.00997216, -0.00825306, -0.0072556, -0.00662135, -0.00626138, -0.00607076", \
  "-0.0135919, -0.0118081, -0.00981394, -0.00835573, -0.00729106, -0.00663835, -0.00627511", \
  "-0.0141564, -0.0132396, -0.0115455, -0.0098682, -0.00834513, -0.00726871, -0.00662146", \
  "-0.0134436, -0.0132219, -0.012501, -0.0112904, -0.00968014, -0.00821718, -0.00719184", \
  "-0.0101524, -0.0105747, -0.011252, -0.0111186, -0.0104322, -0.00914712, -0.00790863", \
  "-0.001151, -0.00289496, -0.00529589, -0.00697203, -0.00827183, -0.00858219, -0.00805322", \
  "0.0196656, 0.0156831, 0.0108336, 0.00623267, 0.00156556, -0.00234724, -0.00481107" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0479186;
      rise_capacitance : 0.0478408;
      fall_capacitance : 0.0479965;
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
