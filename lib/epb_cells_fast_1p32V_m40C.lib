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
  "0.0106378, 0.0137026, 0.0196384, 0.0292898, 0.0483272, 0.0861717, 0.161697", \
  "0.014182, 0.0176316, 0.0235008, 0.033162, 0.0522556, 0.0901603, 0.165729", \
  "0.0185427, 0.0237223, 0.0313831, 0.0411546, 0.0602404, 0.0981864, 0.173796", \
  "0.0239588, 0.0313796, 0.0425636, 0.0562665, 0.0764786, 0.114387, 0.190044", \
  "0.0306218, 0.0409273, 0.0567864, 0.0766988, 0.105756, 0.147139, 0.222712", \
  "0.0385925, 0.0526374, 0.0745404, 0.102593, 0.144608, 0.204572, 0.288457", \
  "0.0474146, 0.0663945, 0.0962268, 0.134858, 0.193752, 0.280208, 0.40213" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.00652751, 0.0105221, 0.018815, 0.0326806, 0.0603364, 0.115698, 0.226562", \
  "0.00890215, 0.0118129, 0.0190364, 0.032672, 0.0603513, 0.115719, 0.22647", \
  "0.0135873, 0.017038, 0.0225798, 0.0339799, 0.0603251, 0.115672, 0.226534", \
  "0.0201951, 0.0252389, 0.0327684, 0.0422554, 0.0641062, 0.115842, 0.2265", \
  "0.0302401, 0.0374181, 0.0483502, 0.061823, 0.0817539, 0.124482, 0.226886", \
  "0.0460156, 0.0561332, 0.0715657, 0.0910686, 0.119721, 0.160745, 0.245166", \
  "0.0721736, 0.0860051, 0.107496, 0.135, 0.176147, 0.235401, 0.318822" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.00974225, 0.0121374, 0.0167319, 0.0241835, 0.0389006, 0.0681929, 0.126686", \
  "0.0131792, 0.0162277, 0.0208584, 0.0283383, 0.0431005, 0.0724303, 0.130949", \
  "0.0176041, 0.0221329, 0.0287632, 0.0368137, 0.0515881, 0.0809528, 0.139502", \
  "0.0233449, 0.029953, 0.0397808, 0.0516962, 0.0687474, 0.0980978, 0.156658", \
  "0.0306696, 0.0401167, 0.0543595, 0.0719511, 0.0972986, 0.132615, 0.191129", \
  "0.0399333, 0.0531358, 0.0733253, 0.0986751, 0.135932, 0.188343, 0.26026", \
  "0.0513184, 0.0694363, 0.097557, 0.133365, 0.186854, 0.263704, 0.370362" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.00499185, 0.00777062, 0.0138713, 0.024043, 0.0443886, 0.085075, 0.16644", \
  "0.00739537, 0.00929454, 0.0143063, 0.0240434, 0.0443884, 0.0850702, 0.16645", \
  "0.0114644, 0.0141321, 0.0181798, 0.0259177, 0.0445108, 0.0850735, 0.166444", \
  "0.017805, 0.0217458, 0.0275873, 0.0348343, 0.0493961, 0.0856618, 0.166463", \
  "0.0278029, 0.0335498, 0.0422112, 0.0526635, 0.0680563, 0.0965141, 0.168043", \
  "0.0437898, 0.052368, 0.0649303, 0.0803418, 0.102663, 0.134408, 0.190807", \
  "0.0703861, 0.0827087, 0.101125, 0.123618, 0.156345, 0.202542, 0.267079" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.00458704, 0.00470255, 0.00483009, 0.00491748, 0.00495681, 0.00493517, 0.00495906", \
  "0.00453912, 0.00460382, 0.00470667, 0.00480673, 0.00487775, 0.00488778, 0.00493266", \
  "0.0046231, 0.00462702, 0.00465255, 0.00471235, 0.00478218, 0.00481689, 0.00489174", \
  "0.00493314, 0.004868, 0.00481108, 0.00476118, 0.00475168, 0.00475696, 0.00483762", \
  "0.00571937, 0.00555878, 0.00536811, 0.00520892, 0.00500947, 0.00486031, 0.00485741", \
  "0.00748701, 0.00720469, 0.00682564, 0.00643901, 0.00602176, 0.00553112, 0.00522303", \
  "0.0112521, 0.0108239, 0.0101971, 0.00948633, 0.00860233, 0.00764942, 0.00676608" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "-0.000816662, -0.000683696, -0.000549221, -0.000458142, -0.000394476, -0.000356344, -0.000335422", \
  "-0.00089956, -0.000803699, -0.00067071, -0.000554199, -0.000457335, -0.000392594, -0.000354839", \
  "-0.000861658, -0.000831159, -0.000754977, -0.000653198, -0.000539688, -0.000447075, -0.000386312", \
  "-0.000594802, -0.000646177, -0.000673486, -0.00065404, -0.000586513, -0.00049782, -0.000422645", \
  "0.000145285, -1.7087e-05, -0.000195206, -0.000330476, -0.000418251, -0.000435494, -0.000407368", \
  "0.00187194, 0.001564, 0.00116193, 0.000775782, 0.000388566, 7.40971e-05, -0.000123396", \
  "0.00559385, 0.00511367, 0.00441609, 0.00364249, 0.00273567, 0.00183287, 0.00106" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00322482;
      rise_capacitance : 0.00322459;
      fall_capacitance : 0.00322505;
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
  "0.00976681, 0.0128395, 0.0187894, 0.0284441, 0.0474836, 0.0853244, 0.160852", \
  "0.01298, 0.016796, 0.022659, 0.0323235, 0.0514142, 0.0893158, 0.164885", \
  "0.0168381, 0.0224252, 0.0304306, 0.0403298, 0.0594, 0.0973444, 0.172979", \
  "0.0215902, 0.0295476, 0.041206, 0.0552491, 0.0756612, 0.113557, 0.189202", \
  "0.027405, 0.0384068, 0.0548813, 0.0752532, 0.104701, 0.146328, 0.221885", \
  "0.0342635, 0.0492171, 0.0719279, 0.100577, 0.143104, 0.203507, 0.287653", \
  "0.0416352, 0.0617927, 0.0926992, 0.132106, 0.191671, 0.278677, 0.401028" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "0.00564304, 0.00945013, 0.0177575, 0.0316014, 0.059251, 0.114626, 0.225519", \
  "0.00833741, 0.0110014, 0.0180552, 0.0315758, 0.0592937, 0.114654, 0.225373", \
  "0.012497, 0.0162312, 0.0218223, 0.0330482, 0.0593066, 0.114711, 0.225419", \
  "0.0186406, 0.0240487, 0.0319114, 0.0415633, 0.0631781, 0.114769, 0.225529", \
  "0.0280204, 0.0357137, 0.0470763, 0.0609158, 0.0810716, 0.123587, 0.225619", \
  "0.0429755, 0.0537244, 0.0697971, 0.0897235, 0.118774, 0.160093, 0.244435", \
  "0.0678863, 0.0826733, 0.104999, 0.133037, 0.174773, 0.234471, 0.318095" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "0.00903591, 0.0114501, 0.0160586, 0.0235158, 0.0382336, 0.0675246, 0.126016", \
  "0.0121325, 0.0154399, 0.0201954, 0.0276783, 0.0424407, 0.0717687, 0.130286", \
  "0.0160894, 0.0209905, 0.0279336, 0.0361586, 0.0509311, 0.0802924, 0.138839", \
  "0.0211775, 0.0283083, 0.0385825, 0.0508083, 0.0680988, 0.0974437, 0.155999", \
  "0.0276844, 0.0378, 0.0526445, 0.0706697, 0.0963764, 0.131955, 0.190477", \
  "0.0358026, 0.0499134, 0.0709068, 0.0968466, 0.134602, 0.187402, 0.259591", \
  "0.0456826, 0.0649988, 0.0942071, 0.1308, 0.184961, 0.262345, 0.369409" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "0.00437539, 0.00699337, 0.0130778, 0.023252, 0.0435983, 0.0842892, 0.165661", \
  "0.00683359, 0.00876248, 0.0136239, 0.0232517, 0.0435933, 0.0842837, 0.165671", \
  "0.0106461, 0.0135124, 0.017701, 0.0252789, 0.0437496, 0.0842875, 0.16567", \
  "0.016585, 0.0208295, 0.0269379, 0.0343781, 0.0487885, 0.084909, 0.165668", \
  "0.0260113, 0.0322191, 0.0412432, 0.0519781, 0.0675569, 0.0959141, 0.167304", \
  "0.0412332, 0.0503851, 0.0635069, 0.0793143, 0.101953, 0.13391, 0.190216", \
  "0.0665648, 0.0799039, 0.09901, 0.122155, 0.155285, 0.201814, 0.266572" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "0.00810256, 0.00834467, 0.00861488, 0.00879532, 0.00887439, 0.00883044, 0.00887268", \
  "0.00805665, 0.0081732, 0.00837873, 0.0085791, 0.00871916, 0.00873012, 0.00881592", \
  "0.00825984, 0.00825504, 0.00829134, 0.00840328, 0.00853739, 0.00859811, 0.00873408", \
  "0.00892972, 0.00876614, 0.00863704, 0.00852563, 0.00849039, 0.00849514, 0.00865223", \
  "0.0105615, 0.0101963, 0.00978107, 0.00943958, 0.00903131, 0.00870765, 0.00869049", \
  "0.0141699, 0.0135502, 0.012743, 0.0119326, 0.0110643, 0.0100936, 0.00944022", \
  "0.0217827, 0.0208593, 0.0195455, 0.0180728, 0.0162665, 0.01434, 0.0125382" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "-0.0021184, -0.00182637, -0.00153719, -0.0013484, -0.00122035, -0.0011452, -0.00110447", \
  "-0.00223666, -0.0020452, -0.00177261, -0.00153583, -0.00134249, -0.00121533, -0.00114195", \
  "-0.00211056, -0.00206643, -0.00192334, -0.00172384, -0.00150067, -0.00131999, -0.00120238", \
  "-0.0015189, -0.0016531, -0.00173106, -0.00170611, -0.00158151, -0.00141285, -0.00126961", \
  "3.37597e-05, -0.000340679, -0.00073715, -0.00103244, -0.00122658, -0.00127528, -0.00123032", \
  "0.0035739, 0.00289476, 0.00203119, 0.00121785, 0.000413397, -0.000237044, -0.000648573", \
  "0.0111164, 0.0100824, 0.00861357, 0.00700821, 0.00514546, 0.00330601, 0.00173695" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00611445;
      rise_capacitance : 0.00611408;
      fall_capacitance : 0.00611482;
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
  "0.00973913, 0.0128085, 0.0187514, 0.0284044, 0.0474369, 0.0852764, 0.16081", \
  "0.0129468, 0.0167669, 0.022628, 0.032287, 0.0513713, 0.0892673, 0.16484", \
  "0.0168062, 0.0223935, 0.0303973, 0.0402954, 0.0593684, 0.0972998, 0.172914", \
  "0.0215581, 0.0295124, 0.0411733, 0.0552154, 0.0756275, 0.113521, 0.18915", \
  "0.0273699, 0.0383694, 0.0548459, 0.0752204, 0.104669, 0.146286, 0.221835", \
  "0.0342053, 0.0491842, 0.0718939, 0.100538, 0.143069, 0.203465, 0.287593", \
  "0.0415652, 0.0617539, 0.0926605, 0.132068, 0.191639, 0.278636, 0.400989" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "0.00565754, 0.00944068, 0.0177377, 0.0315768, 0.0592694, 0.114596, 0.225265", \
  "0.00834312, 0.0110049, 0.0180527, 0.0315837, 0.0592694, 0.114629, 0.22534", \
  "0.0124954, 0.0162157, 0.0218188, 0.0330224, 0.0592518, 0.114595, 0.225319", \
  "0.0186189, 0.0240219, 0.0318841, 0.0415257, 0.0631601, 0.114665, 0.225291", \
  "0.0280327, 0.0356776, 0.0470689, 0.0608792, 0.0810021, 0.123467, 0.225621", \
  "0.0429995, 0.0536535, 0.0697526, 0.0896838, 0.118703, 0.159974, 0.244291", \
  "0.0678212, 0.0825999, 0.104952, 0.133026, 0.174681, 0.234252, 0.317873" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "0.00901468, 0.0114251, 0.0160302, 0.0234852, 0.0382019, 0.0674919, 0.125984", \
  "0.0121105, 0.0154175, 0.0201731, 0.0276532, 0.0424137, 0.0717403, 0.130256", \
  "0.0160709, 0.0209702, 0.0279122, 0.036137, 0.0509073, 0.0802659, 0.138811", \
  "0.0211512, 0.0282886, 0.0385622, 0.0507867, 0.0680773, 0.0974204, 0.155974", \
  "0.0276508, 0.0377794, 0.0526235, 0.0706472, 0.096353, 0.131934, 0.190453", \
  "0.0358142, 0.0498898, 0.0708843, 0.096823, 0.13458, 0.187379, 0.25957", \
  "0.0457044, 0.0649873, 0.0941873, 0.13078, 0.184945, 0.262327, 0.369393" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "0.00438409, 0.00699206, 0.013077, 0.0232464, 0.0435886, 0.084279, 0.165654", \
  "0.00682042, 0.00877304, 0.0136256, 0.0232471, 0.0435882, 0.084281, 0.165658", \
  "0.0106416, 0.0135074, 0.0177017, 0.0252829, 0.0437474, 0.0842849, 0.165665", \
  "0.0165937, 0.0208419, 0.0269411, 0.0343788, 0.0487946, 0.0849163, 0.165663", \
  "0.025931, 0.032248, 0.0412033, 0.0519739, 0.067561, 0.0959128, 0.167288", \
  "0.0411665, 0.0503335, 0.0635315, 0.0793061, 0.101944, 0.133904, 0.190197", \
  "0.066616, 0.0797346, 0.0990056, 0.122098, 0.155269, 0.201801, 0.266558" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "0.0159682, 0.0164521, 0.0170015, 0.0173853, 0.0176015, 0.0175896, 0.0174682", \
  "0.0158782, 0.0161165, 0.0165382, 0.0169615, 0.0172979, 0.0174048, 0.0173705", \
  "0.0162891, 0.0162701, 0.0163694, 0.0166178, 0.0169415, 0.0171434, 0.017216", \
  "0.0176281, 0.0172984, 0.0170336, 0.0168612, 0.0168543, 0.0169428, 0.0170444", \
  "0.0208881, 0.0201602, 0.0193355, 0.0186422, 0.0179169, 0.0173744, 0.0171341", \
  "0.0281038, 0.0268643, 0.0252599, 0.0236438, 0.021927, 0.0200764, 0.0186098", \
  "0.04333, 0.0414838, 0.0388592, 0.0359256, 0.0323443, 0.0285018, 0.0245682" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "-0.00401452, -0.00344087, -0.00287215, -0.00250059, -0.00224828, -0.00210012, -0.00201979", \
  "-0.00424655, -0.00387175, -0.00333625, -0.00287027, -0.00248942, -0.00223878, -0.00209411", \
  "-0.00399422, -0.00391052, -0.00363112, -0.00323971, -0.00280073, -0.00244491, -0.00221312", \
  "-0.0028131, -0.00308426, -0.00324332, -0.00319876, -0.00295688, -0.00262641, -0.00234481", \
  "0.000292499, -0.000458037, -0.00125185, -0.00184481, -0.00223869, -0.00234378, -0.00226105", \
  "0.00737576, 0.00601412, 0.00428463, 0.00265573, 0.00104345, -0.000262501, -0.00109198", \
  "0.0224596, 0.0203875, 0.0174465, 0.0142339, 0.0105065, 0.00682514, 0.00368342" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0119387;
      rise_capacitance : 0.0119373;
      fall_capacitance : 0.0119402;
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
  "0.00972252, 0.0127899, 0.0187331, 0.0283831, 0.0474137, 0.0852508, 0.160778", \
  "0.0129324, 0.0167547, 0.0226131, 0.0322699, 0.0513503, 0.0892416, 0.164809", \
  "0.0167861, 0.0223774, 0.0303803, 0.0402774, 0.0593474, 0.0972794, 0.172894", \
  "0.021539, 0.0294946, 0.0411547, 0.055196, 0.0756079, 0.113499, 0.189117", \
  "0.0273477, 0.0383533, 0.0548289, 0.0752017, 0.104647, 0.146265, 0.221805", \
  "0.0342018, 0.049163, 0.0718738, 0.100521, 0.143053, 0.203444, 0.287566", \
  "0.0415416, 0.0617314, 0.0926423, 0.132045, 0.191619, 0.278627, 0.400969" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "0.00564391, 0.00943944, 0.017734, 0.0315662, 0.0592407, 0.114581, 0.225305", \
  "0.00834711, 0.0110035, 0.0180437, 0.0315718, 0.0592462, 0.114562, 0.225223", \
  "0.0124872, 0.0162132, 0.0218173, 0.0330254, 0.059247, 0.114562, 0.225293", \
  "0.0186018, 0.0240058, 0.0318653, 0.0415206, 0.0631304, 0.114683, 0.225267", \
  "0.0280313, 0.0356785, 0.0470399, 0.0608506, 0.0809917, 0.123492, 0.225618", \
  "0.0429584, 0.0537025, 0.0697471, 0.089646, 0.118657, 0.159906, 0.244095", \
  "0.0677645, 0.0826403, 0.104918, 0.132996, 0.174632, 0.234195, 0.317718" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "0.00900632, 0.0114152, 0.0160185, 0.0234727, 0.0381884, 0.0674782, 0.125969", \
  "0.0120995, 0.015406, 0.0201615, 0.0276408, 0.0424004, 0.071726, 0.130242", \
  "0.0160509, 0.020959, 0.0279016, 0.0361261, 0.0508952, 0.0802533, 0.138799", \
  "0.0211583, 0.0282787, 0.0385515, 0.0507762, 0.0680672, 0.0974104, 0.155963", \
  "0.0276395, 0.0377632, 0.0526103, 0.0706362, 0.0963423, 0.131924, 0.190442", \
  "0.0357656, 0.0498705, 0.0708736, 0.0968146, 0.134574, 0.187374, 0.259565", \
  "0.0456449, 0.0649546, 0.094173, 0.130769, 0.184936, 0.26232, 0.369384" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "0.00438517, 0.00699367, 0.013075, 0.0232467, 0.0435867, 0.0842809, 0.165659", \
  "0.00682143, 0.00877288, 0.013626, 0.0232454, 0.0435895, 0.0842813, 0.165648", \
  "0.0106367, 0.0135089, 0.0176979, 0.0252832, 0.0437474, 0.0842748, 0.165647", \
  "0.0165702, 0.0208332, 0.0269217, 0.0343736, 0.0487932, 0.0849055, 0.165659", \
  "0.0259792, 0.0322774, 0.0412318, 0.0519712, 0.0675556, 0.0959137, 0.167297", \
  "0.0411751, 0.0503904, 0.0635233, 0.0792935, 0.101932, 0.133891, 0.190183", \
  "0.0666285, 0.0797999, 0.0990049, 0.122143, 0.155263, 0.201791, 0.266564" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "0.0316986, 0.0326706, 0.0337791, 0.0345759, 0.0350643, 0.0351752, 0.0349944", \
  "0.0315267, 0.0320093, 0.0328649, 0.0337338, 0.0344703, 0.034832, 0.0347845", \
  "0.0323464, 0.0323067, 0.0325281, 0.033054, 0.0337588, 0.0342882, 0.0344611", \
  "0.0350238, 0.0343648, 0.0338264, 0.0335304, 0.0335885, 0.0338842, 0.0340994", \
  "0.0415473, 0.0400887, 0.0384385, 0.0370469, 0.0356886, 0.0347593, 0.0343369", \
  "0.0559747, 0.0534974, 0.0502929, 0.0470827, 0.0436058, 0.0401039, 0.0372857", \
  "0.0864259, 0.0827325, 0.0774913, 0.0716423, 0.0644972, 0.0567924, 0.0490691" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "-0.00780704, -0.00667073, -0.00554336, -0.00480631, -0.00430552, -0.00401137, -0.00385183", \
  "-0.00826754, -0.0075257, -0.00646454, -0.00554018, -0.00478399, -0.00428606, -0.00399856", \
  "-0.00776252, -0.00759925, -0.00704755, -0.00627279, -0.00540237, -0.00469622, -0.00423603", \
  "-0.00541095, -0.00595475, -0.00627448, -0.00618991, -0.00571284, -0.00505786, -0.00449883", \
  "0.000797816, -0.00070616, -0.00229389, -0.00348101, -0.00427289, -0.00448928, -0.00432896", \
  "0.0149477, 0.0122208, 0.00875883, 0.00549912, 0.00227316, -0.000338813, -0.00199777", \
  "0.0451514, 0.0410019, 0.0351149, 0.0286842, 0.0212236, 0.0138561, 0.007569" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0235881;
      rise_capacitance : 0.0235877;
      fall_capacitance : 0.0235886;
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
  "0.00971658, 0.0127812, 0.0187242, 0.0283735, 0.047402, 0.0852369, 0.160755", \
  "0.0129249, 0.0167465, 0.0226046, 0.0322604, 0.0513408, 0.0892284, 0.164791", \
  "0.0167832, 0.0223695, 0.0303731, 0.04027, 0.0593382, 0.097267, 0.172878", \
  "0.021528, 0.0294859, 0.0411466, 0.055188, 0.0755959, 0.11349, 0.189111", \
  "0.0273446, 0.0383422, 0.0548192, 0.0751945, 0.104638, 0.146254, 0.2218", \
  "0.034197, 0.0491433, 0.0718652, 0.100513, 0.143045, 0.203434, 0.287556", \
  "0.0415378, 0.0617294, 0.0926338, 0.132038, 0.191616, 0.278613, 0.400964" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "0.00563887, 0.00943634, 0.0177321, 0.0315598, 0.0592267, 0.114544, 0.225254", \
  "0.00834434, 0.0110103, 0.0180441, 0.0315595, 0.0592333, 0.114559, 0.225244", \
  "0.0124918, 0.0162032, 0.0218137, 0.0330192, 0.0592284, 0.114573, 0.225206", \
  "0.0186141, 0.0240116, 0.0318572, 0.0415212, 0.0631196, 0.114646, 0.225235", \
  "0.0280254, 0.0356738, 0.0470287, 0.0608327, 0.08098, 0.123455, 0.225552", \
  "0.0429797, 0.0536259, 0.0697124, 0.089632, 0.118606, 0.159883, 0.244141", \
  "0.0678882, 0.0825254, 0.104918, 0.132955, 0.17459, 0.234124, 0.31768" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "0.00900113, 0.0114093, 0.0160113, 0.0234649, 0.0381801, 0.0674698, 0.125961", \
  "0.0120945, 0.0154007, 0.020156, 0.0276344, 0.0423931, 0.0717191, 0.130234", \
  "0.0160544, 0.0209544, 0.0278961, 0.0361209, 0.0508899, 0.0802481, 0.138793", \
  "0.02114, 0.0282718, 0.0385461, 0.0507708, 0.068062, 0.097405, 0.155957", \
  "0.0276299, 0.0377568, 0.0526048, 0.0706318, 0.0963393, 0.13192, 0.19044", \
  "0.0357693, 0.0498555, 0.0708658, 0.0968098, 0.134569, 0.187373, 0.259565", \
  "0.0456392, 0.0649437, 0.094163, 0.130763, 0.184932, 0.262319, 0.369383" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "0.00438023, 0.00699401, 0.013074, 0.0232458, 0.0435839, 0.0842791, 0.165641", \
  "0.00682566, 0.00877486, 0.0136266, 0.0232457, 0.0435838, 0.0842788, 0.165643", \
  "0.0106379, 0.0135041, 0.0177005, 0.0252831, 0.0437469, 0.0842753, 0.165652", \
  "0.0165512, 0.0208087, 0.0269312, 0.0343734, 0.0487911, 0.0849106, 0.165647", \
  "0.0259452, 0.0322177, 0.0412121, 0.0519686, 0.0675526, 0.0959063, 0.16729", \
  "0.0411751, 0.0503213, 0.0634978, 0.0792948, 0.101933, 0.13389, 0.190181", \
  "0.0665836, 0.0797932, 0.0990075, 0.122116, 0.155259, 0.201784, 0.266557" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "0.0631608, 0.0651178, 0.0673435, 0.0689618, 0.0700138, 0.0703742, 0.0701156", \
  "0.0628174, 0.0637983, 0.0655179, 0.067292, 0.0688232, 0.0696575, 0.0697195", \
  "0.0644698, 0.0643973, 0.0648539, 0.0659376, 0.067416, 0.0686146, 0.0690727", \
  "0.0698235, 0.068505, 0.0674292, 0.0668814, 0.0670781, 0.0678094, 0.068373", \
  "0.0828648, 0.0799519, 0.0766545, 0.0738601, 0.071261, 0.0695675, 0.0688217", \
  "0.111718, 0.106765, 0.100356, 0.0939568, 0.086978, 0.0801615, 0.0747615", \
  "0.172616, 0.165238, 0.154752, 0.14308, 0.128804, 0.113377, 0.0981645" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "-0.0153957, -0.0131328, -0.0108882, -0.00942047, -0.00842283, -0.00783682, -0.00751895", \
  "-0.0163126, -0.0148374, -0.012726, -0.0108857, -0.00937953, -0.00838751, -0.00781467", \
  "-0.0153123, -0.0149886, -0.0138915, -0.0123491, -0.0106148, -0.00920702, -0.00828928", \
  "-0.0106109, -0.0117, -0.0123411, -0.0121767, -0.0112301, -0.00992669, -0.00881293", \
  "0.00178933, -0.00122184, -0.00439801, -0.00677165, -0.00835761, -0.00879447, -0.00847657", \
  "0.0300857, 0.0246248, 0.0176941, 0.0111704, 0.00471715, -0.00050615, -0.00382274", \
  "0.0905251, 0.0822207, 0.0704371, 0.0575659, 0.0426337, 0.0278897, 0.0153128" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0468873;
      rise_capacitance : 0.0468886;
      fall_capacitance : 0.0468861;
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
