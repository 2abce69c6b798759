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
  lu_table_template (constraint_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (passive_7) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  lu_table_template (mpw_constraint_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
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
      capacitance : 0.00712914;
      rise_capacitance : 0.00722273;
      fall_capacitance : 0.00703554;
      max_transition : 2.5074;
      rise_capacitance_range (0.0063322, 0.00794107);
      fall_capacitance_range (0.00628169, 0.0078624);
      timing () {
        related_pin : "G";
        sdf_edges : both_edges;
        timing_type : setup_falling;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.160923, 0.484111, 1.02483, 1.92441", \
            "0.379894, 0.672693, 1.16687, 1.98315", \
            "0.641756, 0.921529, 1.42942, 2.28418", \
            "1.01397, 1.28564, 1.7996, 2.7027" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.190043, 0.518849, 1.04635, 1.93176", \
            "0.360043, 0.660287, 1.14535, 1.95378", \
            "0.504022, 0.783795, 1.24865, 2.02721", \
            "0.64686, 0.918525, 1.38843, 2.16671" \
          );
        }
      }
      timing () {
        related_pin : "G";
        sdf_edges : both_edges;
        timing_type : hold_falling;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.138133, -0.384857, -0.710623, -1.20487", \
            "-0.360043, -0.610659, -0.94305, -1.45451", \
            "-0.620235, -0.887095, -1.28308, -1.85099", \
            "-0.991945, -1.26361, -1.72617, -2.41635" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.176116, -0.42704, -0.753665, -1.24893", \
            "-0.350118, -0.598253, -0.925833, -1.42514", \
            "-0.495414, -0.740753, -1.08078, -1.59401", \
            "-0.63952, -0.889155, -1.25627, -1.7996" \
          );
        }
      }
      internal_power () {
        when : "!G&!Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00988562, 0.0089001, 0.00888766, 0.0094417, 0.0112572, 0.0156371, 0.0253467" \
          );
        }
      }
      internal_power () {
        when : "!G&Q";
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0261718, 0.0253285, 0.0254242, 0.0260779, 0.0279871, 0.0324653, 0.0424894" \
          );
        }
      }
      internal_power () {
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00988562, 0.0089001, 0.00888766, 0.0094417, 0.0112572, 0.0156371, 0.0253467" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0261718, 0.0253285, 0.0254242, 0.0260779, 0.0279871, 0.0324653, 0.0424894" \
          );
        }
      }
    }
    pin (G) {
      direction : input;
      clock : true;
      capacitance : 0.00793606;
      rise_capacitance : 0.00753716;
      fall_capacitance : 0.00833496;
      max_transition : 2.5074;
      rise_capacitance_range (0.00684661, 0.00779873);
      fall_capacitance_range (0.00762804, 0.00852254);
      timing () {
        related_pin : "G";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.123958, 0.849464, 2.0197, 3.9472" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00537398, -0.00537461, -0.0053735, -0.00534995, -0.00537388, -0.00537123, -0.00536718" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00537498, 0.00537472, 0.00537465, 0.00536989, 0.00537464, 0.00537427, 0.00537355" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0041322, -0.00413294, -0.00413211, -0.00411419, -0.00413238, -0.00413031, -0.00412717" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00413338, 0.00413301, 0.00413299, 0.00412956, 0.00413296, 0.00413269, 0.00413214" \
          );
        }
      }
      internal_power () {
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00475309, -0.00475378, -0.0047528, -0.00473207, -0.00475313, -0.00475077, -0.00474718" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00475418, 0.00475387, 0.00475382, 0.00474973, 0.0047538, 0.00475348, 0.00475284" \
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
            "0.184142, 0.259722, 0.303662, 0.37517, 0.494351, 0.69271, 1.02311", \
            "0.23154, 0.307028, 0.350946, 0.422448, 0.541644, 0.740027, 1.07045", \
            "0.27393, 0.349772, 0.393669, 0.465165, 0.584368, 0.782769, 1.11321", \
            "0.350368, 0.427242, 0.47111, 0.542572, 0.661781, 0.860207, 1.19068", \
            "0.48091, 0.559723, 0.603523, 0.674925, 0.794093, 0.992538, 1.32305", \
            "0.694132, 0.775633, 0.81941, 0.890662, 1.00968, 1.2081, 1.53865", \
            "1.06134, 1.14596, 1.1896, 1.26048, 1.37885, 1.57699, 1.90744" \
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
            "0.0387336, 0.114251, 0.172497, 0.273256, 0.4449, 0.732324, 1.21179", \
            "0.0432397, 0.11561, 0.173666, 0.273592, 0.445121, 0.7325, 1.21195", \
            "0.0483349, 0.117716, 0.174444, 0.274366, 0.445895, 0.732768, 1.21222" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.276503, 0.352189, 0.390306, 0.449252, 0.54512, 0.703474, 0.966664", \
            "0.318296, 0.39399, 0.432099, 0.491036, 0.586901, 0.745265, 1.00849", \
            "0.350407, 0.426141, 0.464241, 0.523165, 0.619021, 0.777386, 1.04063", \
            "0.40481, 0.48061, 0.5187, 0.577596, 0.673438, 0.831799, 1.09506", \
            "0.48759, 0.563446, 0.601526, 0.660416, 0.756232, 0.914566, 1.17783", \
            "0.600368, 0.676148, 0.714385, 0.773314, 0.869053, 1.0274, 1.29062", \
            "0.749729, 0.82543, 0.86364, 0.922733, 1.01869, 1.17688, 1.44009" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0403774, 0.101402, 0.143704, 0.216235, 0.341447, 0.553664, 0.909398", \
            "0.0403175, 0.101382, 0.143699, 0.216239, 0.341456, 0.553669, 0.909398", \
            "0.0402757, 0.101346, 0.143679, 0.216236, 0.34146, 0.553675, 0.909401", \
            "0.0401699, 0.101357, 0.143695, 0.21623, 0.341456, 0.553681, 0.909411", \
            "0.0399437, 0.101478, 0.14379, 0.216261, 0.341513, 0.553704, 0.909416", \
            "0.0397673, 0.101457, 0.144027, 0.216413, 0.341575, 0.553706, 0.909415", \
            "0.0395703, 0.1014, 0.144267, 0.216888, 0.341997, 0.554264, 0.909788" \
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
            "0.780384, 0.865128, 0.908512, 0.979392, 1.09808, 1.29631, 1.62682", \
            "1.3088, 1.39714, 1.44015, 1.51039, 1.62814, 1.82611, 2.15638" \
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
            "0.0533775, 0.11954, 0.175617, 0.27423, 0.445416, 0.732687, 1.21213", \
            "0.0609759, 0.122609, 0.176822, 0.275149, 0.445462, 0.733041, 1.21233" \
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
            "0.853606, 0.928908, 0.966966, 1.02575, 1.12145, 1.27964, 1.54279", \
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
            "0.04049, 0.101842, 0.144366, 0.21638, 0.341205, 0.553243, 0.908675", \
            "0.0409178, 0.101992, 0.144602, 0.216842, 0.341681, 0.553808, 0.909157" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0499013, 0.0502386, 0.0503713, 0.0504489, 0.0503371, 0.0498473, 0.0487375", \
            "0.051837, 0.0521604, 0.0522926, 0.0523969, 0.0523544, 0.0519579, 0.0509354", \
            "0.0554286, 0.0557213, 0.055847, 0.0559647, 0.0559747, 0.0556647, 0.0547348", \
            "0.0637502, 0.0639834, 0.0640959, 0.0642182, 0.0642921, 0.0641278, 0.0633855", \
            "0.0812712, 0.0814177, 0.0815056, 0.0816147, 0.0817263, 0.0817376, 0.0813281", \
            "0.115577, 0.115586, 0.115663, 0.115719, 0.115814, 0.115912, 0.115873", \
            "0.185741, 0.185616, 0.185614, 0.185558, 0.185492, 0.18558, 0.185634" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0807865, 0.0810779, 0.0812079, 0.0813421, 0.0814677, 0.081575, 0.0816599", \
            "0.0808774, 0.0811348, 0.0812624, 0.0813931, 0.0815135, 0.0816176, 0.0817082", \
            "0.0814398, 0.0817102, 0.0818383, 0.0819661, 0.0820819, 0.0821817, 0.082272", \
            "0.0834152, 0.0837262, 0.083857, 0.083982, 0.0840931, 0.0841845, 0.084268", \
            "0.0884775, 0.0887978, 0.088945, 0.0890684, 0.0891756, 0.0892612, 0.0893343", \
            "0.0982179, 0.098557, 0.0986452, 0.0988166, 0.0989234, 0.099022, 0.0990851", \
            "0.115773, 0.116102, 0.116227, 0.116344, 0.116309, 0.116398, 0.116524" \
          );
        }
      }
      internal_power () {
        related_pin : "G";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0421366, 0.0425477, 0.0426941, 0.0427848, 0.0426971, 0.0422408, 0.0411631", \
            "0.0478866, 0.0481922, 0.0483269, 0.0484395, 0.0484162, 0.0480484, 0.0470564", \
            "0.0546595, 0.054866, 0.0549845, 0.0551027, 0.0551246, 0.0548359, 0.0539297", \
            "0.0678663, 0.0678994, 0.0679869, 0.0680956, 0.0681678, 0.0680096, 0.0672746", \
            "0.0916753, 0.0915255, 0.0915556, 0.091623, 0.0917129, 0.0917145, 0.0912932", \
            "0.135458, 0.134989, 0.135044, 0.135009, 0.135044, 0.135103, 0.135032", \
            "0.216795, 0.216014, 0.215906, 0.215785, 0.215741, 0.215722, 0.215758" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0381497, 0.0384038, 0.0385471, 0.0386863, 0.0388014, 0.0388854, 0.0389421", \
            "0.0443459, 0.0445842, 0.0447214, 0.0448594, 0.0449791, 0.0450704, 0.0451341", \
            "0.051128, 0.0513452, 0.0514752, 0.0516118, 0.0517356, 0.0518338, 0.0519044", \
            "0.0642434, 0.0644108, 0.0645267, 0.0646564, 0.0647833, 0.0648894, 0.0649699", \
            "0.0878, 0.0879872, 0.0880702, 0.0881757, 0.0882929, 0.0884037, 0.0884948", \
            "0.131152, 0.131263, 0.131448, 0.131478, 0.131554, 0.131641, 0.131733", \
            "0.211903, 0.211983, 0.212037, 0.212043, 0.212133, 0.212177, 0.212199" \
          );
        }
      }
    }
  }
}
