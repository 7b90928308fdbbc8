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
    cell_leakage_power : 110.879;
    leakage_power () {
      value : 69.4882;
      when : "!A";
    }
    leakage_power () {
      value : 152.27;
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
  "0.0101479, 0.0128187, 0.0180248, 0.0264793, 0.0431493, 0.0762863, 0.142424", \
  "0.0134832, 0.0167652, 0.0219112, 0.0303679, 0.0470828, 0.0802696, 0.146442", \
  "0.0174687, 0.0223129, 0.0294882, 0.0383581, 0.0550628, 0.0882823, 0.1545", \
  "0.0222461, 0.0291772, 0.0396446, 0.0525749, 0.0712745, 0.104475, 0.170684", \
  "0.0275014, 0.0372705, 0.0521513, 0.0710177, 0.098507, 0.137109, 0.2033", \
  "0.0332242, 0.0467414, 0.0673248, 0.0936406, 0.133344, 0.190139, 0.268796", \
  "0.0386688, 0.0565367, 0.0843788, 0.120936, 0.176659, 0.258251, 0.373567" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.00614032, 0.00951357, 0.0167697, 0.028891, 0.0531327, 0.101623, 0.198608", \
  "0.00870364, 0.0111077, 0.0172095, 0.0289035, 0.0531343, 0.10163, 0.198608", \
  "0.0135201, 0.0166344, 0.021333, 0.0307817, 0.0532358, 0.101648, 0.198619", \
  "0.020499, 0.0250152, 0.0317617, 0.0400649, 0.0582376, 0.102175, 0.198644", \
  "0.0320576, 0.0382686, 0.0476662, 0.0599116, 0.0778238, 0.113402, 0.200212", \
  "0.0488522, 0.058273, 0.0710553, 0.0887674, 0.114989, 0.15278, 0.223163", \
  "0.0728813, 0.0860751, 0.105947, 0.131006, 0.169169, 0.223808, 0.301444" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.00999324, 0.012399, 0.0170131, 0.0244884, 0.0392248, 0.0685287, 0.127028", \
  "0.0135191, 0.0165126, 0.0211253, 0.0286257, 0.043411, 0.0727583, 0.131289", \
  "0.0181216, 0.0225141, 0.0290611, 0.0370877, 0.0518687, 0.0812543, 0.139822", \
  "0.0241621, 0.0305905, 0.0401609, 0.0520041, 0.0690202, 0.0983868, 0.156943", \
  "0.0321757, 0.0409624, 0.0549663, 0.0725537, 0.0976322, 0.132897, 0.191401", \
  "0.0432108, 0.0551907, 0.0748719, 0.0999148, 0.136623, 0.18878, 0.260578", \
  "0.0580313, 0.0752486, 0.102182, 0.137174, 0.189347, 0.265212, 0.37122" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.00514361, 0.0079688, 0.0140657, 0.0242366, 0.0445739, 0.0852506, 0.166607", \
  "0.00749434, 0.00946269, 0.0144929, 0.0242531, 0.0445833, 0.0852571, 0.166609", \
  "0.0118429, 0.0144646, 0.0184331, 0.0261713, 0.0447392, 0.0852663, 0.166623", \
  "0.0190085, 0.0225731, 0.0282828, 0.0352135, 0.0498017, 0.0860336, 0.166637", \
  "0.0296431, 0.0349906, 0.0432968, 0.0538717, 0.0686068, 0.0969939, 0.168483", \
  "0.0462461, 0.0537473, 0.0661307, 0.0820092, 0.103493, 0.135628, 0.191251", \
  "0.0712534, 0.0836678, 0.101439, 0.123472, 0.155598, 0.202235, 0.267131" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "0.0049031, 0.00502597, 0.00516957, 0.00527966, 0.00536335, 0.00541589, 0.00544612", \
  "0.00484924, 0.00491589, 0.00503546, 0.00515809, 0.00527398, 0.00535846, 0.00541047", \
  "0.00494678, 0.00497138, 0.00497949, 0.00506212, 0.00517617, 0.00528481, 0.00536295", \
  "0.00531422, 0.00522083, 0.00520045, 0.00512244, 0.0051367, 0.00521616, 0.00529959", \
  "0.00610537, 0.00593794, 0.0058351, 0.00564093, 0.00545362, 0.00530301, 0.00530354", \
  "0.00817627, 0.00775613, 0.00738423, 0.00695457, 0.00655026, 0.00611769, 0.00571404", \
  "0.0121613, 0.0116438, 0.0110587, 0.0103131, 0.00936987, 0.00835466, 0.00737984" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
  "-0.000902208, -0.000763232, -0.000614409, -0.000508788, -0.000432711, -0.000386297, -0.00036054", \
  "-0.000987439, -0.00089289, -0.000752479, -0.000622671, -0.000509811, -0.000432117, -0.000385944", \
  "-0.000942672, -0.00090803, -0.000842019, -0.000734596, -0.000607634, -0.000498905, -0.000425363", \
  "-0.000634953, -0.000705809, -0.000731618, -0.000725493, -0.000658801, -0.00056015, -0.000471125", \
  "0.000120938, -2.31638e-05, -0.000196929, -0.000348893, -0.000454579, -0.000485476, -0.000456324", \
  "0.00197241, 0.0016842, 0.00128161, 0.000867105, 0.000447228, 9.22905e-05, -0.000138005", \
  "0.0060014, 0.00552063, 0.00478893, 0.00398274, 0.0030209, 0.00204623, 0.00119156" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00340347;
      rise_capacitance : 0.00339752;
      fall_capacitance : 0.00340942;
      max_transition : 0.64;
    }
  }
  cell (epb_inv_2) {
    area : 7.2576;
    cell_leakage_power : 221.758;
    leakage_power () {
      value : 138.976;
      when : "!A";
    }
    leakage_power () {
      value : 304.54;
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
  "0.00934068, 0.0120255, 0.0172408, 0.0256983, 0.0423701, 0.0755055, 0.141641", \
  "0.0123131, 0.0158861, 0.0211332, 0.0295931, 0.0463071, 0.0794904, 0.145662", \
  "0.0158109, 0.0210261, 0.0285593, 0.0376062, 0.0543019, 0.0875141, 0.153724", \
  "0.0198727, 0.0273131, 0.0383258, 0.0515812, 0.0705221, 0.103699, 0.169907", \
  "0.0244149, 0.0349034, 0.0503072, 0.0695271, 0.0974264, 0.136355, 0.202542", \
  "0.0291525, 0.0435571, 0.0648539, 0.0916458, 0.131861, 0.189082, 0.268038", \
  "0.0327928, 0.0516873, 0.0809312, 0.118262, 0.174514, 0.25676, 0.372477" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "0.00536336, 0.00850939, 0.015778, 0.0278903, 0.0521373, 0.100628, 0.197611", \
  "0.00819208, 0.0103952, 0.0163369, 0.0279002, 0.0521431, 0.10063, 0.19761", \
  "0.0123531, 0.0157215, 0.0205882, 0.0300322, 0.0522621, 0.100643, 0.19762", \
  "0.0188112, 0.0239657, 0.0310581, 0.039443, 0.0574671, 0.10127, 0.197623", \
  "0.0300847, 0.0370194, 0.0465255, 0.0591753, 0.0772509, 0.11254, 0.199236", \
  "0.0457089, 0.0557647, 0.0694531, 0.0873183, 0.113865, 0.152176, 0.222368", \
  "0.0696669, 0.0832686, 0.103569, 0.129223, 0.167819, 0.222877, 0.300817" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "0.00924761, 0.0116683, 0.0163035, 0.0237825, 0.0385214, 0.0678241, 0.126323", \
  "0.0124471, 0.015686, 0.0204234, 0.0279245, 0.0427088, 0.0720571, 0.130585", \
  "0.0165137, 0.0213401, 0.0282069, 0.0363944, 0.0511768, 0.0805591, 0.13912", \
  "0.0218603, 0.0288212, 0.0389251, 0.0510912, 0.0683334, 0.0976894, 0.156247", \
  "0.0287485, 0.0385835, 0.0531554, 0.0711125, 0.096624, 0.132192, 0.190719", \
  "0.0384146, 0.0519048, 0.0723764, 0.0979184, 0.135204, 0.187805, 0.259862", \
  "0.0521295, 0.0704993, 0.0988778, 0.134432, 0.187358, 0.263794, 0.370206" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "0.00449873, 0.00715352, 0.0132366, 0.0233984, 0.0437367, 0.0844143, 0.165772", \
  "0.00701688, 0.00891423, 0.0137721, 0.0234058, 0.0437475, 0.0844201, 0.165771", \
  "0.0110015, 0.0138677, 0.0178873, 0.0255315, 0.0439132, 0.0844351, 0.165779", \
  "0.0173767, 0.0214999, 0.0274405, 0.0347166, 0.0491343, 0.0852197, 0.165822", \
  "0.0288318, 0.0337615, 0.0423414, 0.0533494, 0.0680682, 0.0963865, 0.167728", \
  "0.0448428, 0.0521135, 0.0650747, 0.0810537, 0.102931, 0.135035, 0.190725", \
  "0.0683482, 0.0810738, 0.0990755, 0.121951, 0.154493, 0.201538, 0.266596" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "0.00874102, 0.00900357, 0.00930756, 0.00953513, 0.00970356, 0.00980719, 0.00986527", \
  "0.00870002, 0.00881097, 0.00905161, 0.00929885, 0.00952998, 0.0096963, 0.00979663", \
  "0.00891697, 0.00896713, 0.00896435, 0.00911932, 0.0093424, 0.00955374, 0.00970686", \
  "0.00964869, 0.00953472, 0.00942212, 0.0092723, 0.00927719, 0.00942701, 0.00958674", \
  "0.0115143, 0.0108993, 0.0107777, 0.010301, 0.00994628, 0.00961443, 0.00960388", \
  "0.0154828, 0.014821, 0.0138174, 0.0130156, 0.0121534, 0.0112697, 0.0104407", \
  "0.0236387, 0.0225431, 0.0213264, 0.0197565, 0.0178279, 0.0157629, 0.0137921" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
  "-0.00239931, -0.00209433, -0.00177327, -0.00155298, -0.00139897, -0.00130703, -0.00125674", \
  "-0.00251262, -0.00232923, -0.00204086, -0.00177586, -0.00154931, -0.00139584, -0.00130572", \
  "-0.00237571, -0.00232246, -0.00219719, -0.00198765, -0.00173736, -0.00152433, -0.00138138", \
  "-0.00172689, -0.00186096, -0.00195124, -0.00194753, -0.00182587, -0.00163774, -0.00146712", \
  "-6.3947e-05, -0.000457699, -0.000835424, -0.00116869, -0.00139755, -0.00147379, -0.00142771", \
  "0.00372699, 0.00303571, 0.00218112, 0.00130519, 0.000434532, -0.000298593, -0.000776168", \
  "0.0118818, 0.0108084, 0.00928039, 0.00760078, 0.005623, 0.00363659, 0.00190248" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0064884;
      rise_capacitance : 0.00647735;
      fall_capacitance : 0.00649945;
      max_transition : 0.64;
    }
  }
  cell (epb_inv_4) {
    area : 10.8864;
    cell_leakage_power : 443.517;
    leakage_power () {
      value : 277.954;
      when : "!A";
    }
    leakage_power () {
      value : 609.08;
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
  "0.00931297, 0.0119942, 0.0172063, 0.0256613, 0.0423308, 0.0754648, 0.1416", \
  "0.0122761, 0.0158517, 0.0211008, 0.0295581, 0.0462694, 0.0794507, 0.145621", \
  "0.0157707, 0.0209873, 0.0285251, 0.0375744, 0.0542673, 0.0874766, 0.153684", \
  "0.0198265, 0.0272703, 0.0382881, 0.0515462, 0.0704898, 0.103663, 0.16987", \
  "0.0243639, 0.0348578, 0.0502654, 0.0694865, 0.0973895, 0.136322, 0.202507", \
  "0.0290935, 0.0435047, 0.0648077, 0.0916024, 0.131822, 0.189046, 0.268005", \
  "0.0327125, 0.0516194, 0.0808767, 0.118214, 0.174468, 0.25672, 0.37244" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "0.00536386, 0.00849906, 0.0157691, 0.0278827, 0.0521286, 0.100619, 0.197602", \
  "0.00818689, 0.010394, 0.016337, 0.0278926, 0.0521339, 0.100622, 0.197601", \
  "0.0123494, 0.0157069, 0.0205962, 0.0300325, 0.0522564, 0.100633, 0.197612", \
  "0.0188178, 0.0239539, 0.0310555, 0.0394411, 0.05747, 0.101265, 0.197614", \
  "0.0300556, 0.0370081, 0.046521, 0.059173, 0.0772546, 0.112537, 0.199228", \
  "0.0456629, 0.0557324, 0.0694381, 0.0873027, 0.113862, 0.152175, 0.222368", \
  "0.0696378, 0.0832432, 0.103547, 0.12921, 0.167808, 0.222876, 0.300817" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "0.00922209, 0.0116405, 0.0162717, 0.0237486, 0.0384856, 0.0677874, 0.126286", \
  "0.0124127, 0.0156547, 0.0203946, 0.0278924, 0.0426742, 0.0720211, 0.130548", \
  "0.0164761, 0.0213036, 0.0281739, 0.0363647, 0.051145, 0.0805248, 0.139084", \
  "0.0218131, 0.0287793, 0.0388906, 0.0510595, 0.068304, 0.0976569, 0.156213", \
  "0.0286935, 0.0385393, 0.0531152, 0.0710739, 0.09659, 0.132162, 0.190687", \
  "0.0383473, 0.0518531, 0.0723309, 0.0978758, 0.135167, 0.187772, 0.259831", \
  "0.0520508, 0.0704336, 0.0988263, 0.134382, 0.187316, 0.263757, 0.370173" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "0.00450458, 0.00714888, 0.0132304, 0.023392, 0.0437293, 0.0844072, 0.165765", \
  "0.0070219, 0.00891384, 0.0137709, 0.0233968, 0.0437405, 0.0844132, 0.165764", \
  "0.0110055, 0.0138727, 0.0178862, 0.0255322, 0.0439063, 0.0844284, 0.165773", \
  "0.017372, 0.0214859, 0.0274315, 0.0347184, 0.0491325, 0.0852138, 0.165815", \
  "0.0288316, 0.0337501, 0.0423468, 0.0533537, 0.0680739, 0.0963928, 0.167724", \
  "0.0448393, 0.0521228, 0.0650732, 0.0810499, 0.102935, 0.135036, 0.19073", \
  "0.068314, 0.0810495, 0.099052, 0.121941, 0.154487, 0.20154, 0.266598" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "0.0172563, 0.0177743, 0.0183741, 0.0188228, 0.019155, 0.0193609, 0.0194745", \
  "0.017179, 0.0173957, 0.0178697, 0.0183572, 0.0188131, 0.0191405, 0.0193398", \
  "0.0176143, 0.0177109, 0.0177014, 0.0180049, 0.0184435, 0.0188606, 0.0191603", \
  "0.0190768, 0.0188503, 0.0186198, 0.018318, 0.0183207, 0.0186125, 0.0189253", \
  "0.0228162, 0.0215795, 0.0213354, 0.0203778, 0.0196658, 0.0189952, 0.0189675", \
  "0.0307468, 0.0294292, 0.027415, 0.0258125, 0.0240837, 0.0223136, 0.0206491", \
  "0.0470628, 0.0448732, 0.042437, 0.039295, 0.0354356, 0.0313014, 0.0273559" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.16, 0.32");
          values ( \
  "-0.00461801, -0.00401599, -0.00338248, -0.00294783, -0.00264385, -0.00246231, -0.002363", \
  "-0.00483998, -0.00447936, -0.00391035, -0.00338748, -0.00294044, -0.00263755, -0.00245964", \
  "-0.00456408, -0.00446033, -0.00421597, -0.00380356, -0.00331042, -0.00289053, -0.00260863", \
  "-0.00326458, -0.00353386, -0.00371839, -0.0037161, -0.00347984, -0.00311121, -0.00277611", \
  "6.50794e-05, -0.000726595, -0.00148255, -0.00215313, -0.00261579, -0.00277562, -0.00269113", \
  "0.00764848, 0.00626287, 0.00455379, 0.00279832, 0.00105375, -0.000417644, -0.00138018", \
  "0.0239619, 0.0218117, 0.0187541, 0.0153928, 0.0114345, 0.00745821, 0.00398471" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0127016;
      rise_capacitance : 0.01268;
      fall_capacitance : 0.0127231;
      max_transition : 0.64;
    }
  }
  cell (epb_inv_8) {
    area : 18.144;
    cell_leakage_power : 887.035;
    leakage_power () {
      value : 555.906;
      when : "!A";
    }
    leakage_power () {
      value : 1218.16;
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
  "0.00929906, 0.0119786, 0.0171891, 0.0256429, 0.0423111, 0.0754445, 0.141579", \
  "0.0122576, 0.0158345, 0.0210846, 0.0295406, 0.0462506, 0.0794309, 0.145601", \
  "0.0157506, 0.0209679, 0.028508, 0.0375585, 0.05425, 0.0874578, 0.153664", \
  "0.0198034, 0.027249, 0.0382693, 0.0515288, 0.0704736, 0.103645, 0.169851", \
  "0.0243384, 0.0348351, 0.0502445, 0.0694663, 0.097371, 0.136306, 0.20249", \
  "0.029064, 0.0434785, 0.0647846, 0.0915807, 0.131802, 0.189028, 0.267988", \
  "0.0326724, 0.0515855, 0.0808495, 0.11819, 0.174445, 0.256701, 0.372422" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "0.00536391, 0.00849381, 0.0157647, 0.0278788, 0.0521243, 0.100615, 0.197598", \
  "0.0081841, 0.0103932, 0.0163369, 0.0278888, 0.0521292, 0.100617, 0.197597", \
  "0.0123475, 0.0156994, 0.0206002, 0.0300326, 0.0522536, 0.100628, 0.197607", \
  "0.018821, 0.0239478, 0.0310542, 0.0394401, 0.0574714, 0.101262, 0.197609", \
  "0.0300409, 0.0370023, 0.0465188, 0.0591718, 0.0772565, 0.112536, 0.199224", \
  "0.0456398, 0.0557161, 0.0694306, 0.0872948, 0.113861, 0.152175, 0.222367", \
  "0.0696231, 0.0832306, 0.103536, 0.129204, 0.167803, 0.222875, 0.300817" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "0.00920929, 0.0116266, 0.0162558, 0.0237317, 0.0384677, 0.067769, 0.126267", \
  "0.0123956, 0.0156391, 0.0203802, 0.0278763, 0.042657, 0.0720032, 0.13053", \
  "0.0164574, 0.0212854, 0.0281574, 0.0363499, 0.0511291, 0.0805076, 0.139066", \
  "0.0217895, 0.0287583, 0.0388733, 0.0510437, 0.0682893, 0.0976406, 0.156196", \
  "0.0286661, 0.0385173, 0.0530952, 0.0710547, 0.096573, 0.132146, 0.190671", \
  "0.0383136, 0.0518272, 0.0723082, 0.0978544, 0.135149, 0.187756, 0.259816", \
  "0.0520114, 0.0704008, 0.0988006, 0.134357, 0.187295, 0.263739, 0.370156" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "0.00450735, 0.00714651, 0.0132273, 0.0233888, 0.043726, 0.0844035, 0.165761", \
  "0.00702432, 0.00891354, 0.0137703, 0.0233922, 0.043737, 0.0844097, 0.165761", \
  "0.0110074, 0.0138751, 0.0178856, 0.0255324, 0.0439043, 0.0844251, 0.165769", \
  "0.0173697, 0.0214787, 0.027427, 0.0347201, 0.0491316, 0.0852109, 0.165812", \
  "0.0288315, 0.0337443, 0.0423494, 0.0533558, 0.0680768, 0.0963959, 0.167722", \
  "0.0448376, 0.0521276, 0.0650725, 0.0810481, 0.102937, 0.135036, 0.190733", \
  "0.0682967, 0.0810374, 0.0990402, 0.121936, 0.154485, 0.20154, 0.266599" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "0.0342866, 0.0353155, 0.0365068, 0.0373979, 0.0380592, 0.0384658, 0.0386928", \
  "0.0341366, 0.034565, 0.0355058, 0.0364739, 0.0373794, 0.0380302, 0.0384249", \
  "0.0350089, 0.0351983, 0.0351755, 0.0357756, 0.0366468, 0.0374731, 0.0380685", \
  "0.0379329, 0.0374812, 0.0370152, 0.0364091, 0.0364078, 0.0369834, 0.0376025", \
  "0.0454196, 0.0429396, 0.0424508, 0.0405314, 0.0391045, 0.0377555, 0.0376935", \
  "0.0612747, 0.0586456, 0.0546101, 0.0514068, 0.0479457, 0.0444002, 0.0410659", \
  "0.0939107, 0.0895331, 0.0846586, 0.0783714, 0.0706521, 0.062381, 0.0544847" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.004, 0.016, 0.04, 0.08, 0.16, 0.32, 0.64");
          values ( \
  "-0.00905535, -0.00785917, -0.00660079, -0.00573741, -0.00513349, -0.00477273, -0.00457539", \
  "-0.0094946, -0.00877953, -0.00764921, -0.00661061, -0.00572257, -0.00512083, -0.00476735", \
  "-0.00894066, -0.00873593, -0.0082534, -0.00743528, -0.00645644, -0.0056228, -0.00506304", \
  "-0.00633986, -0.00687951, -0.00725258, -0.00725309, -0.00678769, -0.00605799, -0.00539397", \
  "0.000323298, -0.00126428, -0.00277669, -0.00412189, -0.00505214, -0.00537915, -0.00521786", \
  "0.0154916, 0.0127172, 0.00929918, 0.00578465, 0.00229229, -0.000655632, -0.00258808", \
  "0.048122, 0.0438184, 0.0377014, 0.0309772, 0.0230577, 0.0151015, 0.00814929" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0251278;
      rise_capacitance : 0.0250853;
      fall_capacitance : 0.0251704;
      max_transition : 0.64;
    }
  }
  cell (epb_inv_16) {
    area : 34.4736;
    cell_leakage_power : 1774.07;
    leakage_power () {
      value : 1111.81;
      when : "!A";
    }
    leakage_power () {
      value : 2436.32;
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
  "0.00929209, 0.0119707, 0.0171805, 0.0256336, 0.0423012, 0.0754344, 0.141569", \
  "0.0122483, 0.015826, 0.0210765, 0.0295318, 0.0462412, 0.079421, 0.145591", \
  "0.0157406, 0.0209582, 0.0284995, 0.0375506, 0.0542413, 0.0874484, 0.153654", \
  "0.0197919, 0.0272383, 0.0382599, 0.0515201, 0.0704655, 0.103636, 0.169842", \
  "0.0243257, 0.0348237, 0.0502341, 0.0694561, 0.0973618, 0.136298, 0.202481", \
  "0.0290493, 0.0434654, 0.064773, 0.0915698, 0.131792, 0.189019, 0.26798", \
  "0.0326523, 0.0515686, 0.0808359, 0.118178, 0.174434, 0.256691, 0.372413" \
);
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "0.00536388, 0.00849117, 0.0157624, 0.0278768, 0.0521221, 0.100613, 0.197596", \
  "0.00818266, 0.0103928, 0.0163369, 0.0278868, 0.0521268, 0.100615, 0.197595", \
  "0.0123465, 0.0156983, 0.0206021, 0.0300326, 0.0522521, 0.100626, 0.197605", \
  "0.0188226, 0.0239447, 0.0310535, 0.0394396, 0.0574721, 0.101261, 0.197606", \
  "0.0300336, 0.0369994, 0.0465176, 0.0591712, 0.0772574, 0.112535, 0.199223", \
  "0.0456281, 0.0557079, 0.0694268, 0.0872909, 0.113861, 0.152175, 0.222367", \
  "0.0696156, 0.0832242, 0.10353, 0.129201, 0.1678, 0.222875, 0.300817" \
);
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "0.00920288, 0.0116197, 0.0162479, 0.0237232, 0.0384588, 0.0677598, 0.126258", \
  "0.012387, 0.0156313, 0.0203729, 0.0278682, 0.0426483, 0.0719942, 0.13052", \
  "0.016448, 0.0212763, 0.0281492, 0.0363425, 0.0511212, 0.080499, 0.139057", \
  "0.0217777, 0.0287479, 0.0388647, 0.0510358, 0.0682819, 0.0976325, 0.156187", \
  "0.0286524, 0.0385063, 0.0530852, 0.071045, 0.0966028, 0.132126, 0.190655", \
  "0.0382968, 0.0518143, 0.0722968, 0.0979846, 0.135228, 0.187831, 0.259843", \
  "0.0519918, 0.0703844, 0.0987877, 0.134345, 0.187285, 0.26373, 0.370147" \
);
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "0.0045087, 0.00714531, 0.0132257, 0.0233872, 0.0437243, 0.0844015, 0.165759", \
  "0.0070255, 0.00891336, 0.0137699, 0.02339, 0.0437352, 0.0844079, 0.165759", \
  "0.0110084, 0.0138763, 0.0178853, 0.0255326, 0.0439032, 0.0844234, 0.165767", \
  "0.0173685, 0.0214751, 0.0274247, 0.0347209, 0.0491312, 0.0852094, 0.16581", \
  "0.0288314, 0.0337414, 0.0423508, 0.0532509, 0.0683282, 0.0963192, 0.167738", \
  "0.0448367, 0.05213, 0.0647467, 0.0807796, 0.102836, 0.134793, 0.190691", \
  "0.068288, 0.0810313, 0.0990342, 0.121933, 0.154483, 0.201541, 0.2666" \
);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "0.0683525, 0.0704031, 0.0727775, 0.0745529, 0.0758703, 0.0766821, 0.0771375", \
  "0.0680568, 0.0689084, 0.070783, 0.0727115, 0.0745159, 0.0758135, 0.0765963", \
  "0.0698031, 0.0701782, 0.0701282, 0.0713228, 0.073056, 0.0747034, 0.0758835", \
  "0.0756505, 0.0747483, 0.0738109, 0.0725965, 0.0725873, 0.0737304, 0.0749594", \
  "0.0906315, 0.0856657, 0.0846863, 0.0808437, 0.0779886, 0.0752826, 0.0751441", \
  "0.122335, 0.117083, 0.109006, 0.102598, 0.0956737, 0.0885787, 0.0819022", \
  "0.187612, 0.178858, 0.169106, 0.15653, 0.141088, 0.124543, 0.10875" \
);
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.008, 0.032, 0.08, 0.16, 0.32, 0.64, 1.28");
          values ( \
  "-0.0179351, -0.0155505, -0.0130424, -0.0113216, -0.0101178, -0.00939858, -0.00900518", \
  "-0.0188088, -0.0173849, -0.015132, -0.0130619, -0.0112919, -0.0100924, -0.00938772", \
  "-0.0176988, -0.0172921, -0.0163333, -0.0147038, -0.0127535, -0.0110923, -0.00997685", \
  "-0.0124954, -0.0135758, -0.014326, -0.0143321, -0.0134083, -0.0119566, -0.0106347", \
  "0.000429698, -0.00202768, -0.00540616, -0.00807426, -0.009972, -0.0105979, -0.0102753", \
  "0.0316707, 0.0258929, 0.01873, 0.0118602, 0.00485925, -0.00107664, -0.00496148", \
  "0.0964373, 0.0878268, 0.0755912, 0.0621408, 0.0462992, 0.0303833, 0.0164734" \
);
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0499804;
      rise_capacitance : 0.049896;
      fall_capacitance : 0.0500648;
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
