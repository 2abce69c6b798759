library (itsel_fast_1p32V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  default_max_transition : 2.5074;
  operating_conditions (itsel_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : itsel_fast_1p32V_m40C;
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
    cell_leakage_power : 808.266;
    leakage_power () {
      value : 724.349;
      when : "!D&!G&!Q";
    }
    leakage_power () {
      value : 664.777;
      when : "!D&!G&Q";
    }
    leakage_power () {
      value : 956.859;
      when : "!D&G&!Q";
    }
    leakage_power () {
      value : 822.401;
      when : "D&!G&!Q";
    }
    leakage_power () {
      value : 724.349;
      when : "D&!G&Q";
    }
    leakage_power () {
      value : 956.859;
      when : "D&G&Q";
    }
    latch ("IQ", "IQN") {
      enable : "G";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.00767402;
      rise_capacitance : 0.00775712;
      fall_capacitance : 0.00759092;
      max_transition : 2.5074;
      rise_capacitance_range (0.00670373, 0.00860914);
      fall_capacitance_range (0.0066994, 0.00875938);
      timing () {
        related_pin : "G";
        sdf_edges : both_edges;
        timing_type : setup_falling;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.11539, 0.450675, 0.992166, 1.89633", \
            "0.308746, 0.617886, 1.12789, 1.97504", \
            "0.528608, 0.833801, 1.36783, 2.26524", \
            "0.854517, 1.15926, 1.70004, 2.62782" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.131452, 0.471943, 1.00568, 1.89479", \
            "0.267607, 0.571492, 1.05805, 1.86314", \
            "0.364403, 0.65699, 1.14057, 1.94088", \
            "0.464783, 0.752809, 1.24446, 2.0602" \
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
            "-0.101002, -0.344535, -0.658821, -1.14964", \
            "-0.296334, -0.558513, -0.899807, -1.41018", \
            "-0.515632, -0.804438, -1.22652, -1.81305", \
            "-0.843544, -1.14542, -1.64038, -2.34833" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.12199, -0.367468, -0.684263, -1.17694", \
            "-0.2615, -0.505827, -0.826087, -1.32145", \
            "-0.359184, -0.612291, -0.953822, -1.46893", \
            "-0.459984, -0.723769, -1.09865, -1.65843" \
          );
        }
      }
      internal_power () {
        when : "!G&!Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0111621, 0.0106476, 0.0115899, 0.0144971, 0.0212913, 0.035622, 0.0658438" \
          );
        }
      }
      internal_power () {
        when : "!G&Q";
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0316827, 0.0315432, 0.0326935, 0.0357272, 0.0423541, 0.0571541, 0.0874906" \
          );
        }
      }
      internal_power () {
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0111621, 0.0106476, 0.0115899, 0.0144971, 0.0212913, 0.035622, 0.0658438" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0316827, 0.0315432, 0.0326935, 0.0357272, 0.0423541, 0.0571541, 0.0874906" \
          );
        }
      }
    }
    pin (G) {
      direction : input;
      clock : true;
      capacitance : 0.00812792;
      rise_capacitance : 0.00772047;
      fall_capacitance : 0.00853537;
      max_transition : 2.5074;
      rise_capacitance_range (0.00711179, 0.00795304);
      fall_capacitance_range (0.00794528, 0.00869698);
      timing () {
        related_pin : "G";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0906767, 0.82122, 1.97164, 3.88507" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00653044, -0.00653152, -0.00653034, -0.00650027, -0.00653045, -0.00652621, -0.00652007" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00653162, 0.00653167, 0.00653155, 0.00652234, 0.00653152, 0.00653056, 0.00652879" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00502545, -0.00502678, -0.00502587, -0.00500286, -0.00502594, -0.00502265, -0.00501786" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00502732, 0.00502693, 0.00502679, 0.00502002, 0.0050268, 0.00502608, 0.00502472" \
          );
        }
      }
      internal_power () {
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00577795, -0.00577915, -0.0057781, -0.00575156, -0.0057782, -0.00577443, -0.00576896" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00577947, 0.0057793, 0.00577917, 0.00577118, 0.00577916, 0.00577832, 0.00577676" \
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
            "0.129919, 0.178669, 0.206651, 0.25208, 0.327725, 0.453594, 0.663229", \
            "0.171304, 0.220074, 0.24804, 0.293461, 0.369116, 0.495003, 0.704657", \
            "0.208277, 0.257424, 0.285376, 0.330788, 0.406442, 0.532341, 0.74201", \
            "0.273303, 0.323196, 0.351117, 0.396488, 0.472135, 0.598057, 0.807744", \
            "0.380253, 0.431331, 0.459187, 0.504437, 0.580042, 0.705951, 0.915547", \
            "0.557372, 0.609646, 0.637084, 0.682517, 0.757819, 0.883578, 1.09317", \
            "0.879381, 0.93298, 0.960131, 1.00515, 1.07911, 1.2046, 1.4141" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0223969, 0.072379, 0.110315, 0.175104, 0.285117, 0.469344, 0.776686", \
            "0.0225048, 0.072423, 0.110339, 0.175115, 0.285111, 0.469343, 0.776684", \
            "0.0232699, 0.072727, 0.110488, 0.175189, 0.285146, 0.469355, 0.776691", \
            "0.0248408, 0.0732997, 0.110849, 0.175333, 0.285224, 0.469416, 0.776738", \
            "0.0268779, 0.0748353, 0.111517, 0.175545, 0.285388, 0.469616, 0.776845", \
            "0.0294503, 0.0756138, 0.112174, 0.176008, 0.285567, 0.469592, 0.77696", \
            "0.0319147, 0.0767957, 0.113428, 0.176404, 0.286868, 0.469708, 0.777245" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.183505, 0.233909, 0.259352, 0.298687, 0.362645, 0.468301, 0.643941", \
            "0.217918, 0.268347, 0.293778, 0.333101, 0.397054, 0.502707, 0.678345", \
            "0.24406, 0.294533, 0.319962, 0.359275, 0.423223, 0.528873, 0.704509", \
            "0.285703, 0.33621, 0.361638, 0.400946, 0.464874, 0.570513, 0.746156", \
            "0.34271, 0.39329, 0.418722, 0.458021, 0.521896, 0.627512, 0.803204", \
            "0.42191, 0.472353, 0.497854, 0.537407, 0.601176, 0.706623, 0.88221", \
            "0.523088, 0.573273, 0.598763, 0.638238, 0.702067, 0.807596, 0.983037" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0270554, 0.0686567, 0.0975379, 0.147175, 0.232932, 0.378326, 0.622093", \
            "0.0270485, 0.0686071, 0.0975114, 0.147176, 0.232939, 0.378333, 0.622096", \
            "0.0269427, 0.0686119, 0.0975228, 0.147176, 0.232942, 0.378346, 0.622104", \
            "0.0268055, 0.0687671, 0.097565, 0.1472, 0.232962, 0.378376, 0.622119", \
            "0.0266666, 0.069309, 0.0976234, 0.1474, 0.233173, 0.378478, 0.622162", \
            "0.0265195, 0.0701352, 0.0987021, 0.148287, 0.233696, 0.378841, 0.622376", \
            "0.0264665, 0.069628, 0.0983985, 0.148177, 0.234321, 0.379085, 0.622421" \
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
            "0.104802, 0.15373, 0.18174, 0.227171, 0.302801, 0.428648, 0.638263", \
            "0.154694, 0.204284, 0.232256, 0.277663, 0.353306, 0.479189, 0.688842", \
            "0.200554, 0.250959, 0.278874, 0.324226, 0.399848, 0.525738, 0.735414", \
            "0.284129, 0.335759, 0.363552, 0.408766, 0.484308, 0.610175, 0.819869", \
            "0.43389, 0.486992, 0.514575, 0.559486, 0.634845, 0.760578, 0.970258", \
            "0.708507, 0.76306, 0.790183, 0.834925, 0.909939, 1.03539, 1.24491", \
            "1.22151, 1.27756, 1.30378, 1.34757, 1.4208, 1.54575, 1.75488" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0223574, 0.0723713, 0.110309, 0.175105, 0.285116, 0.469345, 0.776686", \
            "0.0240773, 0.0730379, 0.110647, 0.175228, 0.285144, 0.469349, 0.776686", \
            "0.0260782, 0.0738679, 0.111053, 0.175427, 0.285221, 0.46938, 0.7767", \
            "0.0293779, 0.0752115, 0.111717, 0.175701, 0.285404, 0.4695, 0.776778", \
            "0.0337569, 0.077563, 0.113014, 0.17615, 0.285608, 0.469687, 0.776941", \
            "0.0386229, 0.0788928, 0.113956, 0.176715, 0.285761, 0.470041, 0.777058", \
            "0.0432805, 0.081427, 0.114871, 0.178709, 0.286255, 0.470272, 0.777194" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.135293, 0.185758, 0.211228, 0.250563, 0.314508, 0.420153, 0.595761", \
            "0.189913, 0.240126, 0.26556, 0.304888, 0.368844, 0.474504, 0.650147", \
            "0.238738, 0.28877, 0.314154, 0.353443, 0.417382, 0.523039, 0.698697", \
            "0.325459, 0.375317, 0.400673, 0.439895, 0.503776, 0.609395, 0.78503", \
            "0.477515, 0.527294, 0.552636, 0.591878, 0.655665, 0.761227, 0.9368", \
            "0.75337, 0.803069, 0.828593, 0.867538, 0.931244, 1.03673, 1.21221", \
            "1.26653, 1.31612, 1.3413, 1.37997, 1.44321, 1.54853, 1.72399" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0270713, 0.0686296, 0.0975106, 0.147167, 0.232928, 0.378325, 0.622092", \
            "0.0269159, 0.0685713, 0.097502, 0.147144, 0.232919, 0.378325, 0.622093", \
            "0.0268628, 0.0685401, 0.0974424, 0.1471, 0.232863, 0.378284, 0.622079", \
            "0.0268307, 0.06867, 0.0975525, 0.147044, 0.232811, 0.378166, 0.621987", \
            "0.0268938, 0.0690903, 0.0978928, 0.147391, 0.232778, 0.378056, 0.62187", \
            "0.0270102, 0.069246, 0.0990495, 0.148155, 0.233091, 0.378357, 0.621963", \
            "0.0272106, 0.0699444, 0.0998998, 0.148064, 0.233784, 0.378845, 0.62229" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0647006, 0.0648835, 0.0650396, 0.0652002, 0.0653388, 0.0654379, 0.0654927", \
            "0.070528, 0.0706816, 0.0708227, 0.0709797, 0.0711256, 0.0712375, 0.0713046", \
            "0.0789082, 0.0789882, 0.0791165, 0.079264, 0.0794119, 0.0795335, 0.0796121", \
            "0.0968112, 0.0967574, 0.0968509, 0.0969785, 0.0971215, 0.097252, 0.0973453", \
            "0.131612, 0.131365, 0.13141, 0.131493, 0.131613, 0.131741, 0.131826", \
            "0.19889, 0.198334, 0.198203, 0.19813, 0.19819, 0.198288, 0.198391", \
            "0.33875, 0.337964, 0.337713, 0.337554, 0.336773, 0.336865, 0.337026" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.101127, 0.101097, 0.101226, 0.101376, 0.101521, 0.101639, 0.101725", \
            "0.102518, 0.102526, 0.102657, 0.102802, 0.102942, 0.103056, 0.10314", \
            "0.105004, 0.105056, 0.105189, 0.105332, 0.105466, 0.105577, 0.10566", \
            "0.111131, 0.111249, 0.111387, 0.111529, 0.111658, 0.111765, 0.111846", \
            "0.123018, 0.123163, 0.123318, 0.123464, 0.123591, 0.123696, 0.123788", \
            "0.14599, 0.146074, 0.146212, 0.145959, 0.146109, 0.146216, 0.146293", \
            "0.188094, 0.188149, 0.188203, 0.188361, 0.188088, 0.188058, 0.187894" \
          );
        }
      }
      internal_power () {
        related_pin : "G";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0556577, 0.0559246, 0.056097, 0.0562611, 0.0563914, 0.0564793, 0.056525", \
            "0.0689956, 0.0690072, 0.0691318, 0.0692821, 0.0694294, 0.0695461, 0.0696175", \
            "0.0828817, 0.0826635, 0.0827397, 0.0828589, 0.0829997, 0.0831255, 0.0832147", \
            "0.109086, 0.108485, 0.108482, 0.108539, 0.108643, 0.108763, 0.108868", \
            "0.156816, 0.155782, 0.155648, 0.15559, 0.155609, 0.155685, 0.155779", \
            "0.245113, 0.243456, 0.243122, 0.242904, 0.24277, 0.242728, 0.242756", \
            "0.410661, 0.408471, 0.407863, 0.407281, 0.406483, 0.406367, 0.406266" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0509087, 0.050894, 0.0510424, 0.0512008, 0.0513401, 0.0514411, 0.0515199", \
            "0.0646245, 0.0645745, 0.0647065, 0.0648599, 0.0650074, 0.0651281, 0.0652165", \
            "0.0783366, 0.0782533, 0.0783698, 0.0785149, 0.078664, 0.0787935, 0.0788929", \
            "0.104099, 0.103936, 0.104032, 0.10416, 0.104303, 0.104439, 0.104551", \
            "0.151011, 0.150848, 0.150898, 0.150995, 0.15111, 0.151242, 0.151362", \
            "0.238106, 0.237837, 0.237806, 0.237832, 0.237891, 0.237988, 0.238103", \
            "0.402063, 0.401714, 0.401635, 0.401423, 0.400987, 0.401169, 0.401284" \
          );
        }
      }
    }
  }
}
