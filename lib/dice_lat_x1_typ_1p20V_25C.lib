library (itsel_typ_1p20V_25C) {
  comment : "ITSEL upset-hardened cells for IHP SG13G2";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1,pf);
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  default_max_transition : 2.5074;
  operating_conditions (itsel_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : itsel_typ_1p20V_25C;
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 2.5074");
    index_2 ("0.0186, 0.51636, 2.5074");
  }
  power_lut_template (passive_7) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  lu_table_template (mpw_constraint_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 2.5074");
  }
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (dice_lat_x1) {
    area : 55.6416;
    cell_footprint : "dice_lat";
    cell_leakage_power : 404.614;
    leakage_power () {
      value : 365.043;
      when : "!D&!G&!Q";
    }
    leakage_power () {
      value : 400.202;
      when : "!D&!G&Q";
    }
    leakage_power () {
      value : 409.728;
      when : "!D&G&!Q";
    }
    leakage_power () {
      value : 477.942;
      when : "D&!G&!Q";
    }
    leakage_power () {
      value : 365.043;
      when : "D&!G&Q";
    }
    leakage_power () {
      value : 409.728;
      when : "D&G&Q";
    }
    latch ("IQ", "IQN") {
      enable : "G";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.00729067;
      rise_capacitance : 0.0073297;
      fall_capacitance : 0.00725164;
      max_transition : 2.5074;
      rise_capacitance_range (0.00676008, 0.00794156);
      fall_capacitance_range (0.00682667, 0.00787137);
      timing () {
        related_pin : "G";
        sdf_edges : both_edges;
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.163457, 0.522176, 2.0227", \
            "0.401513, 0.716678, 2.05942", \
            "1.0131, 1.31672, 2.86752" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.188318, 0.533221, 1.97898", \
            "0.364939, 0.664668, 1.90561", \
            "0.643002, 0.927217, 2.10749" \
          );
        }
      }
      timing () {
        related_pin : "G";
        sdf_edges : both_edges;
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.141069, -0.38042, -1.12517", \
            "-0.381714, -0.634297, -1.44102", \
            "-0.991079, -1.28457, -2.38853" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.175755, -0.413966, -1.16545", \
            "-0.354983, -0.592686, -1.34167", \
            "-0.635626, -0.890164, -1.70508" \
          );
        }
      }
      internal_power () {
        when : "!G&!Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00988536, 0.0089001, 0.00888789, 0.00945216, 0.0113765, 0.0159574, 0.0258709" \
          );
        }
      }
      internal_power () {
        when : "!G&Q";
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0261736, 0.0253285, 0.0254239, 0.0260595, 0.0277474, 0.0316955, 0.0410279" \
          );
        }
      }
      internal_power () {
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00988536, 0.0089001, 0.00888789, 0.00945216, 0.0113765, 0.0159574, 0.0258709" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0261736, 0.0253285, 0.0254239, 0.0260595, 0.0277474, 0.0316955, 0.0410279" \
          );
        }
      }
    }
    pin (G) {
      direction : input;
      clock : true;
      capacitance : 0.00805567;
      rise_capacitance : 0.00765204;
      fall_capacitance : 0.00845931;
      max_transition : 2.5074;
      rise_capacitance_range (0.00681649, 0.00824398);
      fall_capacitance_range (0.00643665, 0.00919024);
      timing () {
        related_pin : "G";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.104227, 0.849464, 3.9472" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00537404, -0.00537459, -0.00537123, -0.00530403, -0.00502176, -0.00454353, -0.00408509" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00537498, 0.00537473, 0.00537439, 0.00535493, 0.00518983, 0.00479358, 0.00434739" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00413266, -0.00413292, -0.00413043, -0.00407928, -0.0038618, -0.00349123, -0.00313497" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00413317, 0.00413301, 0.00413283, 0.00411872, 0.00399466, 0.00369243, 0.00334824" \
          );
        }
      }
      internal_power () {
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00475335, -0.00475376, -0.00475083, -0.00469165, -0.00444178, -0.00401738, -0.00361003" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00475408, 0.00475387, 0.00475361, 0.00473683, 0.00459224, 0.00424301, 0.00384782" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.184142, 0.259722, 0.303662, 0.37517, 0.494341, 0.692584, 1.02237", \
            "0.23154, 0.307028, 0.350946, 0.422448, 0.541644, 0.739999, 1.07015", \
            "0.27393, 0.349772, 0.393669, 0.465165, 0.584368, 0.782763, 1.11309", \
            "0.350368, 0.427242, 0.47111, 0.542572, 0.661781, 0.860207, 1.19066", \
            "0.48091, 0.559723, 0.603523, 0.674925, 0.794093, 0.992538, 1.32305", \
            "0.694129, 0.775635, 0.819408, 0.890663, 1.00968, 1.2081, 1.53865", \
            "1.06134, 1.14597, 1.18961, 1.26049, 1.37885, 1.57698, 1.90744" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0330587, 0.112084, 0.171585, 0.272909, 0.444702, 0.732201, 1.21173", \
            "0.0328979, 0.112067, 0.171583, 0.2729, 0.444692, 0.732198, 1.21172", \
            "0.0336203, 0.112303, 0.171684, 0.272937, 0.444702, 0.732199, 1.21172", \
            "0.0354586, 0.112952, 0.171984, 0.273064, 0.444751, 0.732222, 1.21173", \
            "0.0387345, 0.114252, 0.172497, 0.273256, 0.4449, 0.732324, 1.21179", \
            "0.0432405, 0.115612, 0.173659, 0.273601, 0.44512, 0.7325, 1.21195", \
            "0.0483292, 0.117494, 0.174472, 0.274437, 0.445896, 0.732753, 1.21222" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.276503, 0.352189, 0.390306, 0.449239, 0.544825, 0.700956, 0.955294", \
            "0.318296, 0.39399, 0.432099, 0.491035, 0.58683, 0.744206, 1.00174", \
            "0.350407, 0.426141, 0.464241, 0.523165, 0.619003, 0.776921, 1.03652", \
            "0.40481, 0.48061, 0.5187, 0.577596, 0.673437, 0.831709, 1.09353", \
            "0.48759, 0.563446, 0.601526, 0.660416, 0.756232, 0.914563, 1.17763", \
            "0.600373, 0.676151, 0.714387, 0.773316, 0.869054, 1.0274, 1.29062", \
            "0.749744, 0.825443, 0.863651, 0.922743, 1.0187, 1.17688, 1.44009" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0403774, 0.101402, 0.143704, 0.216236, 0.341459, 0.553687, 0.909406", \
            "0.0403175, 0.101382, 0.143699, 0.216239, 0.341459, 0.553679, 0.909403", \
            "0.0402757, 0.101346, 0.143679, 0.216236, 0.341461, 0.553678, 0.909405", \
            "0.0401699, 0.101357, 0.143695, 0.21623, 0.341456, 0.553682, 0.90941", \
            "0.0399436, 0.101478, 0.14379, 0.216261, 0.341513, 0.553704, 0.909414", \
            "0.0397673, 0.101457, 0.144027, 0.216413, 0.341575, 0.553706, 0.909415", \
            "0.0395704, 0.101399, 0.144268, 0.216888, 0.341997, 0.554264, 0.909788" \
          );
        }
      }
      timing () {
        related_pin : "G";
        sdf_edges : start_edge;
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14751, 0.223334, 0.267305, 0.338806, 0.457952, 0.656269, 0.98663", \
            "0.197762, 0.274156, 0.31811, 0.389608, 0.508793, 0.707163, 1.03757", \
            "0.246278, 0.323596, 0.367523, 0.438999, 0.558186, 0.756587, 1.08703", \
            "0.336185, 0.41519, 0.459049, 0.53043, 0.649589, 0.848013, 1.1785", \
            "0.494164, 0.575676, 0.619356, 0.690539, 0.809555, 1.00795, 1.33848", \
            "0.780395, 0.865132, 0.908515, 0.979394, 1.09808, 1.29631, 1.62682", \
            "1.30883, 1.39717, 1.44017, 1.5104, 1.62815, 1.82612, 2.15639" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0328085, 0.112049, 0.171578, 0.27291, 0.444703, 0.732201, 1.21172", \
            "0.0341212, 0.112618, 0.171842, 0.272989, 0.444712, 0.7322, 1.21173", \
            "0.0361557, 0.113419, 0.172238, 0.273144, 0.444758, 0.73221, 1.21173", \
            "0.0401119, 0.114901, 0.172965, 0.273452, 0.444892, 0.732272, 1.21175", \
            "0.0460068, 0.117195, 0.174001, 0.273814, 0.445131, 0.732453, 1.21188", \
            "0.053373, 0.11954, 0.175617, 0.27423, 0.445416, 0.732687, 1.21213", \
            "0.0609757, 0.122609, 0.176819, 0.275148, 0.445463, 0.733041, 1.21233" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.19906, 0.274857, 0.313009, 0.371955, 0.467801, 0.626143, 0.889386", \
            "0.254694, 0.330341, 0.368474, 0.427424, 0.523291, 0.681657, 0.944921", \
            "0.306985, 0.382453, 0.420551, 0.479483, 0.575356, 0.733741, 0.997026", \
            "0.401736, 0.477027, 0.515062, 0.573932, 0.669749, 0.828117, 1.09141", \
            "0.564085, 0.639353, 0.677352, 0.736157, 0.8319, 0.990178, 1.2534", \
            "0.853604, 0.928908, 0.966966, 1.02575, 1.12145, 1.27964, 1.54279", \
            "1.3842, 1.45957, 1.49759, 1.55632, 1.6518, 1.80989, 2.07298" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0403457, 0.10136, 0.143664, 0.216211, 0.341439, 0.553663, 0.909397", \
            "0.0402505, 0.101346, 0.143664, 0.216221, 0.341447, 0.553667, 0.909398", \
            "0.0401474, 0.101315, 0.143619, 0.216175, 0.341415, 0.553652, 0.909395", \
            "0.0401084, 0.101321, 0.143577, 0.216052, 0.341255, 0.553532, 0.909336", \
            "0.0401874, 0.101602, 0.143712, 0.216069, 0.341079, 0.553298, 0.909102", \
            "0.0404901, 0.101843, 0.144366, 0.21638, 0.341205, 0.553243, 0.908675", \
            "0.0409178, 0.101993, 0.144602, 0.216842, 0.341681, 0.553808, 0.909157" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0499002, 0.0502164, 0.0499671, 0.0473143, 0.0371931, 0.0126545, -0.0348198", \
            "0.0518365, 0.0521535, 0.0520804, 0.0502077, 0.0414678, 0.0181177, -0.0288446", \
            "0.0554276, 0.0557188, 0.0557365, 0.0544552, 0.0470506, 0.0250649, -0.0212191", \
            "0.0637589, 0.0639864, 0.0640698, 0.0635461, 0.0585706, 0.039845, -0.004322", \
            "0.0813908, 0.0814712, 0.081543, 0.0815276, 0.0797332, 0.0680351, 0.031002", \
            "0.115902, 0.115828, 0.11582, 0.115839, 0.115723, 0.112676, 0.0929333", \
            "0.18628, 0.186082, 0.186036, 0.18591, 0.185674, 0.185559, 0.182148" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0807588, 0.0810679, 0.081201, 0.0813953, 0.0819304, 0.0832165, 0.0852067", \
            "0.0808537, 0.08113, 0.0812591, 0.0814228, 0.0818711, 0.0832359, 0.0858683", \
            "0.0814275, 0.0817076, 0.081837, 0.0819832, 0.0823397, 0.0836016, 0.0865125", \
            "0.083384, 0.0837174, 0.0838524, 0.0839873, 0.0842136, 0.0851407, 0.0879979", \
            "0.0882039, 0.0886895, 0.0888744, 0.0890391, 0.0891911, 0.0896095, 0.0915372", \
            "0.0973921, 0.0979911, 0.098268, 0.0985574, 0.0987844, 0.0990002, 0.0996826", \
            "0.114227, 0.114815, 0.115098, 0.115417, 0.115811, 0.116152, 0.116453" \
          );
        }
      }
      internal_power () {
        related_pin : "G";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0421365, 0.0425375, 0.0424515, 0.0404953, 0.0318316, 0.00906662, -0.0368423", \
            "0.0478863, 0.0481882, 0.0481779, 0.0466804, 0.038883, 0.0167971, -0.0290083", \
            "0.0546599, 0.0548644, 0.0548939, 0.053767, 0.0468407, 0.0255717, -0.0200238", \
            "0.0678971, 0.0679133, 0.0679643, 0.0673953, 0.062296, 0.0433454, -0.00106295", \
            "0.0919313, 0.091643, 0.0916398, 0.0915312, 0.0893733, 0.076588, 0.0379022", \
            "0.136066, 0.135452, 0.135338, 0.135239, 0.134909, 0.130593, 0.106942", \
            "0.217738, 0.21684, 0.216657, 0.216427, 0.216145, 0.215708, 0.209907" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.038146, 0.0384009, 0.0385451, 0.0386788, 0.0387761, 0.0388295, 0.0388516", \
            "0.0443418, 0.0445834, 0.0447204, 0.0448548, 0.04496, 0.0450225, 0.0450508", \
            "0.0511264, 0.0513447, 0.0514746, 0.051609, 0.0517215, 0.0517933, 0.0518284", \
            "0.0642859, 0.0644303, 0.0645363, 0.0646583, 0.0647766, 0.0648623, 0.064909", \
            "0.0881517, 0.0881483, 0.088188, 0.0882416, 0.088315, 0.0883978, 0.0884612", \
            "0.131987, 0.131895, 0.131853, 0.131796, 0.131756, 0.131731, 0.131748", \
            "0.213207, 0.21312, 0.213069, 0.212926, 0.212645, 0.212509, 0.212381" \
          );
        }
      }
    }
  }
}
