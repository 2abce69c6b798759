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
      capacitance : 0.00711655;
      rise_capacitance : 0.00721149;
      fall_capacitance : 0.00702161;
      max_transition : 2.5074;
      rise_capacitance_range (0.00631062, 0.00794493);
      fall_capacitance_range (0.00627461, 0.00786132);
      timing () {
        related_pin : "G";
        sdf_edges : both_edges;
        timing_type : setup_falling;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.160787, 0.483465, 1.02263, 1.92608", \
            "0.380788, 0.673456, 1.16455, 1.98529", \
            "0.642057, 0.921878, 1.42997, 2.28598", \
            "1.01011, 1.28417, 1.79863, 2.69896" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.189542, 0.518538, 1.05008, 1.92808", \
            "0.361097, 0.660095, 1.14586, 1.95135", \
            "0.503317, 0.781676, 1.24952, 2.02601", \
            "0.649213, 0.918327, 1.38662, 2.16479" \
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
            "-0.138319, -0.384804, -0.708677, -1.20339", \
            "-0.360427, -0.610385, -0.945138, -1.45106", \
            "-0.62026, -0.885239, -1.28407, -1.85363", \
            "-0.988689, -1.26144, -1.72601, -2.4126" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.1758, -0.427111, -0.751434, -1.25001", \
            "-0.35128, -0.598271, -0.924875, -1.42384", \
            "-0.494457, -0.741063, -1.08119, -1.59301", \
            "-0.640338, -0.891182, -1.25549, -1.79731" \
          );
        }
      }
      internal_power () {
        when : "!G&!Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00988515, 0.00890092, 0.00888915, 0.00944214, 0.0112583, 0.0156409, 0.0253868" \
          );
        }
      }
      internal_power () {
        when : "!G&Q";
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0261717, 0.0253296, 0.0254259, 0.0260793, 0.0279871, 0.032448, 0.0425255" \
          );
        }
      }
      internal_power () {
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00988515, 0.00890092, 0.00888915, 0.00944214, 0.0112583, 0.0156409, 0.0253868" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0261717, 0.0253296, 0.0254259, 0.0260793, 0.0279871, 0.032448, 0.0425255" \
          );
        }
      }
    }
    pin (G) {
      direction : input;
      clock : true;
      capacitance : 0.00788885;
      rise_capacitance : 0.00749124;
      fall_capacitance : 0.00828646;
      max_transition : 2.5074;
      rise_capacitance_range (0.00679212, 0.00775964);
      fall_capacitance_range (0.00758385, 0.00847198);
      timing () {
        related_pin : "G";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.123196, 0.850468, 2.01612, 3.94909" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00535835, -0.00535912, -0.0053582, -0.00533518, -0.00535848, -0.00535582, -0.0053518" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00535935, 0.0053593, 0.00535927, 0.00535488, 0.00535926, 0.00535885, 0.0053581" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00411443, -0.00411553, -0.00411485, -0.00409739, -0.00411505, -0.00411298, -0.00410986" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00411561, 0.0041157, 0.0041156, 0.00411238, 0.00411565, 0.00411533, 0.00411479" \
          );
        }
      }
      internal_power () {
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00473639, -0.00473733, -0.00473653, -0.00471629, -0.00473676, -0.0047344, -0.00473083" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00473748, 0.0047375, 0.00473744, 0.00473363, 0.00473746, 0.00473709, 0.00473645" \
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
            "0.184141, 0.259714, 0.303654, 0.375163, 0.494343, 0.692703, 1.0231", \
            "0.231531, 0.307021, 0.350944, 0.422445, 0.54164, 0.740011, 1.07044", \
            "0.273925, 0.349759, 0.39366, 0.465152, 0.58434, 0.782754, 1.11319", \
            "0.350345, 0.427191, 0.47107, 0.542524, 0.66173, 0.860159, 1.19063", \
            "0.480882, 0.559565, 0.603408, 0.674779, 0.793943, 0.992397, 1.3229", \
            "0.69409, 0.775433, 0.819204, 0.890467, 1.00944, 1.20791, 1.53844", \
            "1.0613, 1.14579, 1.18922, 1.26066, 1.37885, 1.57699, 1.90743" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0330673, 0.112104, 0.171599, 0.272923, 0.444716, 0.732213, 1.21194", \
            "0.0329106, 0.11208, 0.171594, 0.27291, 0.444703, 0.732211, 1.21193", \
            "0.0336177, 0.112343, 0.171711, 0.272963, 0.444718, 0.732215, 1.21183", \
            "0.0354685, 0.113025, 0.172045, 0.273098, 0.444782, 0.732254, 1.21199", \
            "0.0387489, 0.11417, 0.17281, 0.273463, 0.444915, 0.732392, 1.21184", \
            "0.0432522, 0.115953, 0.173496, 0.273739, 0.445083, 0.732492, 1.212", \
            "0.0483406, 0.117737, 0.175302, 0.274031, 0.445895, 0.732768, 1.21222" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.276491, 0.352179, 0.390297, 0.449243, 0.545111, 0.703465, 0.966655", \
            "0.318277, 0.393971, 0.432082, 0.49102, 0.586885, 0.745248, 1.00847", \
            "0.350389, 0.426117, 0.464218, 0.523144, 0.619001, 0.777365, 1.0406", \
            "0.404788, 0.480566, 0.518656, 0.577554, 0.673404, 0.831761, 1.09502", \
            "0.487572, 0.563405, 0.60142, 0.660334, 0.756197, 0.914548, 1.1778", \
            "0.600329, 0.676059, 0.714217, 0.773424, 0.869059, 1.02744, 1.29065", \
            "0.749688, 0.825308, 0.863421, 0.922525, 1.01868, 1.17687, 1.44008" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.040395, 0.101428, 0.143723, 0.216247, 0.341456, 0.553674, 0.909405", \
            "0.0403566, 0.101388, 0.143712, 0.216256, 0.341467, 0.553677, 0.909407", \
            "0.0402774, 0.101388, 0.143713, 0.216249, 0.341471, 0.553688, 0.909413", \
            "0.0401664, 0.101425, 0.143714, 0.216262, 0.341483, 0.553705, 0.909435", \
            "0.039956, 0.101467, 0.143918, 0.216309, 0.341573, 0.55373, 0.90946", \
            "0.0397806, 0.101438, 0.144338, 0.216752, 0.341683, 0.553886, 0.909658", \
            "0.0396067, 0.101626, 0.144571, 0.21653, 0.341998, 0.554264, 0.909788" \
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
            "0.147513, 0.223342, 0.267316, 0.338814, 0.457959, 0.656276, 0.986637", \
            "0.197714, 0.274113, 0.318067, 0.389566, 0.50875, 0.707121, 1.03752", \
            "0.246279, 0.323588, 0.367515, 0.438989, 0.558177, 0.756578, 1.08702", \
            "0.336151, 0.415131, 0.458982, 0.530373, 0.649531, 0.847961, 1.17844", \
            "0.494155, 0.575543, 0.619283, 0.690424, 0.809431, 1.00783, 1.33834", \
            "0.780414, 0.865038, 0.908567, 0.979105, 1.09782, 1.29607, 1.62658", \
            "1.30879, 1.39695, 1.43983, 1.51017, 1.62819, 1.82617, 2.15644" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0328029, 0.112077, 0.171594, 0.272922, 0.444714, 0.732213, 1.2119", \
            "0.034127, 0.112644, 0.171859, 0.273002, 0.444725, 0.732212, 1.21179", \
            "0.0361885, 0.11344, 0.172249, 0.273157, 0.444772, 0.732225, 1.21187", \
            "0.0400967, 0.114894, 0.173014, 0.273509, 0.444923, 0.732302, 1.21202", \
            "0.0460219, 0.117127, 0.174188, 0.273918, 0.445201, 0.732549, 1.21213", \
            "0.0533696, 0.11989, 0.17595, 0.275097, 0.445389, 0.732785, 1.21215", \
            "0.0609617, 0.12262, 0.177061, 0.275591, 0.445473, 0.733038, 1.21234" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.199063, 0.274861, 0.313015, 0.371962, 0.467809, 0.62615, 0.889393", \
            "0.254645, 0.330291, 0.368426, 0.427378, 0.523245, 0.68161, 0.944874", \
            "0.306977, 0.382441, 0.42054, 0.479476, 0.575347, 0.733732, 0.997018", \
            "0.401692, 0.476972, 0.515008, 0.573878, 0.669706, 0.828067, 1.09137", \
            "0.564067, 0.63926, 0.677256, 0.73609, 0.831808, 0.990086, 1.25331", \
            "0.853616, 0.928796, 0.966837, 1.02559, 1.12128, 1.27948, 1.54261", \
            "1.38417, 1.4594, 1.49734, 1.5561, 1.65183, 1.80993, 2.07301" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0403547, 0.101369, 0.143675, 0.216221, 0.341449, 0.553672, 0.909407", \
            "0.0402452, 0.101357, 0.143681, 0.216229, 0.341459, 0.553675, 0.909407", \
            "0.0401627, 0.101336, 0.143636, 0.216186, 0.341426, 0.553668, 0.909407", \
            "0.0401304, 0.101321, 0.143584, 0.216074, 0.341283, 0.55357, 0.909356", \
            "0.0402283, 0.1019, 0.143931, 0.216072, 0.341127, 0.553385, 0.909156", \
            "0.0405012, 0.101828, 0.144584, 0.216959, 0.341188, 0.553473, 0.908864", \
            "0.0409302, 0.102111, 0.144755, 0.21691, 0.341672, 0.553808, 0.909157" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0498999, 0.0502363, 0.0503711, 0.0504512, 0.0503413, 0.0498515, 0.0487376", \
            "0.0518397, 0.052165, 0.0522956, 0.0524009, 0.0523599, 0.051962, 0.0509387", \
            "0.0554306, 0.0557243, 0.0558503, 0.0559682, 0.0559782, 0.0556694, 0.0547367", \
            "0.0637512, 0.0639823, 0.0641001, 0.0642183, 0.0642921, 0.0641255, 0.0633798", \
            "0.0812663, 0.0814069, 0.0814954, 0.0816028, 0.0817138, 0.0817194, 0.0813025", \
            "0.115572, 0.115582, 0.115649, 0.115697, 0.115791, 0.115884, 0.115831", \
            "0.185744, 0.185611, 0.185597, 0.185607, 0.185489, 0.185577, 0.185632" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0807842, 0.0810776, 0.0812056, 0.0813397, 0.0814647, 0.0815712, 0.0816572", \
            "0.0808777, 0.0811332, 0.0812607, 0.0813913, 0.0815117, 0.0816158, 0.0817063", \
            "0.0814395, 0.0817078, 0.0818361, 0.0819641, 0.0820799, 0.0821796, 0.0822699", \
            "0.0834148, 0.0837268, 0.0838562, 0.0839815, 0.0840907, 0.0841828, 0.0842674", \
            "0.0884765, 0.0887984, 0.088958, 0.0890655, 0.0891714, 0.0892563, 0.0893286", \
            "0.0982151, 0.0985587, 0.0986123, 0.0987717, 0.0988911, 0.0989759, 0.0990377", \
            "0.115778, 0.116107, 0.116235, 0.116367, 0.116308, 0.116397, 0.116523" \
          );
        }
      }
      internal_power () {
        related_pin : "G";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0421537, 0.0425635, 0.0427118, 0.0428037, 0.0427173, 0.0422608, 0.0411807", \
            "0.0478972, 0.0482027, 0.0483377, 0.0484512, 0.0484292, 0.0480615, 0.0470674", \
            "0.0546744, 0.0548821, 0.0550003, 0.0551191, 0.0551421, 0.0548534, 0.0539442", \
            "0.067877, 0.0679074, 0.067995, 0.0681035, 0.0681762, 0.0680172, 0.0672765", \
            "0.0916912, 0.0915244, 0.091554, 0.0916323, 0.0917088, 0.0917102, 0.0912786", \
            "0.135476, 0.135001, 0.135044, 0.135004, 0.135032, 0.135089, 0.135003", \
            "0.216837, 0.216034, 0.215919, 0.215829, 0.215763, 0.215744, 0.21578" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0381655, 0.0384183, 0.038563, 0.038702, 0.0388168, 0.0389008, 0.0389576", \
            "0.0443573, 0.0445953, 0.0447327, 0.0448707, 0.0449904, 0.0450816, 0.0451452", \
            "0.0511453, 0.0513626, 0.0514927, 0.0516292, 0.0517529, 0.0518511, 0.0519217", \
            "0.0642556, 0.0644214, 0.0645374, 0.0646669, 0.0647928, 0.0648992, 0.0649796", \
            "0.0878142, 0.0879878, 0.0880706, 0.0881813, 0.0882943, 0.0884048, 0.0884953", \
            "0.131176, 0.131279, 0.131463, 0.131458, 0.131529, 0.131623, 0.131716", \
            "0.211945, 0.212011, 0.212054, 0.212118, 0.212154, 0.212199, 0.212221" \
          );
        }
      }
    }
  }
}
