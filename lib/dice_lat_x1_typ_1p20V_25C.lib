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
      capacitance : 0.0071295;
      rise_capacitance : 0.0072233;
      fall_capacitance : 0.0070357;
      max_transition : 2.5074;
      rise_capacitance_range (0.00633271, 0.00794481);
      fall_capacitance_range (0.00628156, 0.0078683);
      timing () {
        related_pin : "G";
        sdf_edges : both_edges;
        timing_type : setup_falling;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.160923, 0.48411, 1.02483, 1.92441", \
            "0.379894, 0.672693, 1.16687, 1.98315", \
            "0.641756, 0.921529, 1.42942, 2.28418", \
            "1.00663, 1.28564, 1.7996, 2.7027" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.190044, 0.51885, 1.05065, 1.93176", \
            "0.360044, 0.660287, 1.14535, 1.95378", \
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
            "-0.138133, -0.384857, -0.70632, -1.20487", \
            "-0.360043, -0.61066, -0.94305, -1.45451", \
            "-0.620235, -0.887095, -1.28308, -1.85099", \
            "-0.991945, -1.26361, -1.72617, -2.41635" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.176117, -0.427041, -0.749361, -1.24893", \
            "-0.350119, -0.598254, -0.925833, -1.42514", \
            "-0.495413, -0.740753, -1.08079, -1.59401", \
            "-0.63952, -0.889155, -1.25627, -1.79959" \
          );
        }
      }
      internal_power () {
        when : "!G&!Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00988545, 0.00890003, 0.00888763, 0.00944169, 0.0112572, 0.015637, 0.0253467" \
          );
        }
      }
      internal_power () {
        when : "!G&Q";
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0261714, 0.0253282, 0.025424, 0.0260777, 0.027987, 0.0324651, 0.0424892" \
          );
        }
      }
      internal_power () {
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00988545, 0.00890003, 0.00888763, 0.00944169, 0.0112572, 0.015637, 0.0253467" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0261714, 0.0253282, 0.025424, 0.0260777, 0.027987, 0.0324651, 0.0424892" \
          );
        }
      }
    }
    pin (G) {
      direction : input;
      clock : true;
      capacitance : 0.00790156;
      rise_capacitance : 0.00750269;
      fall_capacitance : 0.00830042;
      max_transition : 2.5074;
      rise_capacitance_range (0.00681379, 0.00776342);
      fall_capacitance_range (0.00759491, 0.00847891);
      timing () {
        related_pin : "G";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.123942, 0.849518, 2.0198, 3.94694" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00535856, -0.00535919, -0.00535808, -0.0053346, -0.00535846, -0.00535582, -0.00535177" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00535956, 0.0053593, 0.00535923, 0.00535449, 0.00535922, 0.00535885, 0.00535813" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00411485, -0.00411559, -0.00411476, -0.00409693, -0.00411503, -0.00411297, -0.00410984" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00411603, 0.00411566, 0.00411564, 0.00411223, 0.00411561, 0.00411534, 0.00411479" \
          );
        }
      }
      internal_power () {
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00473671, -0.00473739, -0.00473642, -0.00471576, -0.00473674, -0.00473439, -0.00473081" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00473779, 0.00473748, 0.00473743, 0.00473336, 0.00473741, 0.00473709, 0.00473646" \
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
            "0.184139, 0.259718, 0.303657, 0.375166, 0.494346, 0.692706, 1.0231", \
            "0.231538, 0.307026, 0.350944, 0.422446, 0.541642, 0.740025, 1.07044", \
            "0.27393, 0.349771, 0.393668, 0.465165, 0.584367, 0.782769, 1.11321", \
            "0.350367, 0.427241, 0.471108, 0.54257, 0.66178, 0.860205, 1.19068", \
            "0.480909, 0.559721, 0.603521, 0.674923, 0.794091, 0.992537, 1.32305", \
            "0.694131, 0.77563, 0.819407, 0.890659, 1.00968, 1.2081, 1.53864", \
            "1.06134, 1.14595, 1.1896, 1.26047, 1.37885, 1.57699, 1.90743" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0330577, 0.112083, 0.171585, 0.272909, 0.444702, 0.732201, 1.21173", \
            "0.0328972, 0.112067, 0.171582, 0.2729, 0.444692, 0.732198, 1.21172", \
            "0.0336199, 0.112302, 0.171684, 0.272937, 0.444702, 0.732199, 1.21172", \
            "0.0354583, 0.112951, 0.171984, 0.273063, 0.444751, 0.732222, 1.21173", \
            "0.0387333, 0.11425, 0.172496, 0.273256, 0.4449, 0.732324, 1.21179", \
            "0.0432392, 0.11561, 0.173666, 0.273591, 0.445121, 0.7325, 1.21195", \
            "0.0483341, 0.117715, 0.174443, 0.274366, 0.445895, 0.732768, 1.21222" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.276496, 0.352182, 0.390299, 0.449245, 0.545113, 0.703467, 0.966657", \
            "0.318287, 0.393981, 0.43209, 0.491027, 0.586892, 0.745256, 1.00848", \
            "0.350398, 0.426131, 0.464232, 0.523155, 0.619012, 0.777377, 1.04062", \
            "0.404802, 0.480601, 0.518691, 0.577587, 0.67343, 0.83179, 1.09505", \
            "0.487584, 0.563438, 0.601517, 0.660408, 0.756224, 0.914558, 1.17783", \
            "0.60036, 0.676139, 0.714376, 0.773305, 0.869044, 1.02739, 1.29061", \
            "0.749719, 0.825419, 0.86363, 0.922723, 1.01868, 1.17687, 1.44008" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0403767, 0.101402, 0.143704, 0.216235, 0.341447, 0.553664, 0.909398", \
            "0.0403168, 0.101381, 0.143699, 0.216239, 0.341456, 0.553669, 0.909398", \
            "0.0402754, 0.101346, 0.143679, 0.216236, 0.34146, 0.553675, 0.909401", \
            "0.0401691, 0.101356, 0.143695, 0.21623, 0.341456, 0.553681, 0.909411", \
            "0.0399417, 0.101477, 0.14379, 0.216261, 0.341513, 0.553704, 0.909416", \
            "0.0397667, 0.101457, 0.144027, 0.216413, 0.341575, 0.553706, 0.909415", \
            "0.0395699, 0.101401, 0.144267, 0.216888, 0.341998, 0.554264, 0.909788" \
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
            "0.147513, 0.223337, 0.267308, 0.338809, 0.457955, 0.656273, 0.986633", \
            "0.197728, 0.27412, 0.318074, 0.389573, 0.508757, 0.707128, 1.03753", \
            "0.246289, 0.323607, 0.367533, 0.439009, 0.558196, 0.756597, 1.08704", \
            "0.336171, 0.415175, 0.459034, 0.530415, 0.649573, 0.847997, 1.17849", \
            "0.494189, 0.5757, 0.61938, 0.690563, 0.809579, 1.00797, 1.33851", \
            "0.780445, 0.865187, 0.908575, 0.979451, 1.09814, 1.29637, 1.62688", \
            "1.30886, 1.3972, 1.4402, 1.51044, 1.62819, 1.82617, 2.15644" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0328082, 0.112048, 0.171578, 0.27291, 0.444703, 0.732201, 1.21172", \
            "0.0341164, 0.112616, 0.171842, 0.272989, 0.444712, 0.7322, 1.21173", \
            "0.0361548, 0.113419, 0.172237, 0.273144, 0.444758, 0.73221, 1.21173", \
            "0.040112, 0.114899, 0.172964, 0.273451, 0.444892, 0.732271, 1.21175", \
            "0.0460102, 0.117192, 0.173997, 0.273816, 0.445132, 0.732454, 1.21188", \
            "0.0533812, 0.119539, 0.175613, 0.274234, 0.445417, 0.732686, 1.21213", \
            "0.0609754, 0.122607, 0.17681, 0.275137, 0.445473, 0.733038, 1.21234" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.199053, 0.274849, 0.313001, 0.371948, 0.467794, 0.626135, 0.889379", \
            "0.254642, 0.330289, 0.368422, 0.427372, 0.523239, 0.681605, 0.944869", \
            "0.306981, 0.382449, 0.420547, 0.479479, 0.575351, 0.733737, 0.997021", \
            "0.401704, 0.476995, 0.51503, 0.5739, 0.669718, 0.828085, 1.09138", \
            "0.564093, 0.639361, 0.67736, 0.736164, 0.831908, 0.990185, 1.25341", \
            "0.853646, 0.928949, 0.967008, 1.02579, 1.12149, 1.27968, 1.54283", \
            "1.38423, 1.4596, 1.49762, 1.55635, 1.65183, 1.80993, 2.07301" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0403446, 0.10136, 0.143664, 0.216211, 0.341439, 0.553663, 0.909397", \
            "0.0402509, 0.101346, 0.143665, 0.216221, 0.341447, 0.553667, 0.909398", \
            "0.0401464, 0.101314, 0.143619, 0.216175, 0.341415, 0.553652, 0.909395", \
            "0.0401069, 0.101319, 0.143577, 0.216053, 0.341255, 0.553531, 0.909336", \
            "0.0401865, 0.101599, 0.143712, 0.216069, 0.341078, 0.553298, 0.909102", \
            "0.0404852, 0.101832, 0.144373, 0.216386, 0.341208, 0.553245, 0.908677", \
            "0.0409161, 0.102004, 0.144605, 0.216847, 0.341672, 0.553808, 0.909157" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0498983, 0.0502356, 0.0503683, 0.0504459, 0.0503341, 0.0498443, 0.0487345", \
            "0.0518345, 0.0521579, 0.0522901, 0.0523944, 0.0523519, 0.0519554, 0.0509329", \
            "0.0554265, 0.0557191, 0.0558449, 0.0559626, 0.0559725, 0.0556626, 0.0547327", \
            "0.063748, 0.0639812, 0.0640937, 0.064216, 0.0642899, 0.0641256, 0.0633832", \
            "0.081269, 0.0814155, 0.0815035, 0.0816125, 0.0817241, 0.0817355, 0.0813259", \
            "0.115574, 0.115584, 0.115661, 0.115717, 0.115811, 0.11591, 0.115871", \
            "0.185739, 0.185614, 0.185612, 0.185556, 0.185489, 0.185577, 0.185632" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0807852, 0.0810766, 0.0812066, 0.0813408, 0.0814664, 0.0815737, 0.0816586", \
            "0.0808761, 0.0811335, 0.0812611, 0.0813918, 0.0815122, 0.0816163, 0.0817069", \
            "0.0814384, 0.0817089, 0.081837, 0.0819648, 0.0820806, 0.0821804, 0.0822708", \
            "0.083414, 0.083725, 0.0838558, 0.0839808, 0.084092, 0.0841833, 0.0842668", \
            "0.0884766, 0.0887968, 0.0889439, 0.0890673, 0.0891746, 0.0892602, 0.0893332", \
            "0.0982168, 0.0985559, 0.0986441, 0.0988154, 0.0989223, 0.0990209, 0.099084", \
            "0.115772, 0.116101, 0.116226, 0.116343, 0.116308, 0.116397, 0.116523" \
          );
        }
      }
      internal_power () {
        related_pin : "G";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0421509, 0.042562, 0.0427084, 0.0427991, 0.0427114, 0.0422552, 0.0411774", \
            "0.0478959, 0.0482015, 0.0483363, 0.0484488, 0.0484256, 0.0480579, 0.047066", \
            "0.0546748, 0.0548814, 0.0549999, 0.055118, 0.05514, 0.0548513, 0.0539451", \
            "0.0678779, 0.0679112, 0.0679986, 0.0681073, 0.0681796, 0.0680213, 0.0672864", \
            "0.0916928, 0.0915429, 0.091573, 0.0916404, 0.0917304, 0.091732, 0.0913106", \
            "0.135481, 0.135012, 0.135067, 0.135032, 0.135067, 0.135126, 0.135054", \
            "0.216817, 0.216037, 0.215928, 0.215807, 0.215763, 0.215744, 0.21578" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0381636, 0.0384177, 0.038561, 0.0387003, 0.0388153, 0.0388994, 0.0389561", \
            "0.0443553, 0.0445936, 0.0447308, 0.0448688, 0.0449885, 0.0450798, 0.0451435", \
            "0.0511437, 0.0513609, 0.0514909, 0.0516275, 0.0517513, 0.0518495, 0.0519201", \
            "0.0642552, 0.0644227, 0.0645386, 0.0646683, 0.0647952, 0.0649013, 0.0649818", \
            "0.0878176, 0.0880047, 0.0880878, 0.0881932, 0.0883105, 0.0884213, 0.0885124", \
            "0.131174, 0.131285, 0.13147, 0.131501, 0.131577, 0.131664, 0.131756", \
            "0.211925, 0.212005, 0.212058, 0.212065, 0.212154, 0.212199, 0.212221" \
          );
        }
      }
    }
  }
}
