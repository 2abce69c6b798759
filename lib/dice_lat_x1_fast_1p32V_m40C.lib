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
      capacitance : 0.00768521;
      rise_capacitance : 0.00776987;
      fall_capacitance : 0.00760055;
      max_transition : 2.5074;
      rise_capacitance_range (0.00673944, 0.00859497);
      fall_capacitance_range (0.00671054, 0.0087561);
      timing () {
        related_pin : "G";
        sdf_edges : both_edges;
        timing_type : setup_falling;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.115343, 0.451854, 0.994701, 1.89504", \
            "0.310416, 0.618103, 1.12813, 1.97581", \
            "0.529847, 0.835445, 1.36917, 2.26216", \
            "0.852439, 1.16082, 1.6968, 2.62927" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.131802, 0.471705, 1.00761, 1.89504", \
            "0.268233, 0.570958, 1.05926, 1.86567", \
            "0.366288, 0.658973, 1.14104, 1.9391", \
            "0.4633, 0.74965, 1.24158, 2.05657" \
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
            "-0.101416, -0.345155, -0.658973, -1.15347", \
            "-0.295528, -0.558551, -0.900008, -1.41045", \
            "-0.516934, -0.805316, -1.22713, -1.81428", \
            "-0.845097, -1.14613, -1.63806, -2.35027" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.121673, -0.367488, -0.684799, -1.1755", \
            "-0.260789, -0.506443, -0.826837, -1.32234", \
            "-0.357679, -0.611627, -0.955961, -1.4692", \
            "-0.4633, -0.72028, -1.10208, -1.66009" \
          );
        }
      }
      internal_power () {
        when : "!G&!Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0111597, 0.0106441, 0.0115875, 0.0144959, 0.0212899, 0.0356072, 0.0657234" \
          );
        }
      }
      internal_power () {
        when : "!G&Q";
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0316847, 0.0315401, 0.0326903, 0.0357239, 0.0423529, 0.0571432, 0.0873666" \
          );
        }
      }
      internal_power () {
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0111597, 0.0106441, 0.0115875, 0.0144959, 0.0212899, 0.0356072, 0.0657234" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0316847, 0.0315401, 0.0326903, 0.0357239, 0.0423529, 0.0571432, 0.0873666" \
          );
        }
      }
    }
    pin (G) {
      direction : input;
      clock : true;
      capacitance : 0.00817057;
      rise_capacitance : 0.00776464;
      fall_capacitance : 0.0085765;
      max_transition : 2.5074;
      rise_capacitance_range (0.00716299, 0.00798925);
      fall_capacitance_range (0.00798765, 0.00872247);
      timing () {
        related_pin : "G";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0903219, 0.822573, 1.97243, 3.88189" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0065494, -0.00655025, -0.00654881, -0.00651808, -0.0065491, -0.00654485, -0.00653859" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00655039, 0.00655036, 0.00655014, 0.00654056, 0.00655014, 0.00654921, 0.00654759" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00504706, -0.00504785, -0.00504673, -0.00502316, -0.00504694, -0.00504361, -0.00503873" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00504794, 0.00504793, 0.00504776, 0.00504074, 0.00504775, 0.00504708, 0.00504583" \
          );
        }
      }
      internal_power () {
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00579823, -0.00579905, -0.00579777, -0.00577062, -0.00579802, -0.00579423, -0.00578866" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00579917, 0.00579915, 0.00579895, 0.00579065, 0.00579895, 0.00579814, 0.00579671" \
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
            "0.129912, 0.178671, 0.20665, 0.25208, 0.327726, 0.453595, 0.66323", \
            "0.171316, 0.220085, 0.248047, 0.293469, 0.369124, 0.495012, 0.704666", \
            "0.208296, 0.257449, 0.285399, 0.330809, 0.406464, 0.532363, 0.742031", \
            "0.273329, 0.323277, 0.351191, 0.396564, 0.472209, 0.598123, 0.807815", \
            "0.380276, 0.431376, 0.459271, 0.504529, 0.580112, 0.706033, 0.91575", \
            "0.557411, 0.609901, 0.637665, 0.682646, 0.758092, 0.883897, 1.09359", \
            "0.879424, 0.933295, 0.96093, 1.00532, 1.07911, 1.2046, 1.41411" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0224098, 0.0723496, 0.110297, 0.175094, 0.285104, 0.469333, 0.776675", \
            "0.0224782, 0.0723902, 0.110329, 0.175099, 0.2851, 0.469329, 0.776673", \
            "0.0232593, 0.0726807, 0.110462, 0.175161, 0.285123, 0.469336, 0.776675", \
            "0.0247331, 0.0733144, 0.110778, 0.175292, 0.2852, 0.469392, 0.776702", \
            "0.0268904, 0.0745485, 0.111356, 0.175529, 0.285322, 0.469462, 0.776771", \
            "0.0293997, 0.0757538, 0.112593, 0.176179, 0.285525, 0.469627, 0.776841", \
            "0.031899, 0.0769662, 0.113293, 0.176218, 0.286868, 0.469708, 0.777245" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.183509, 0.233912, 0.259356, 0.298689, 0.362648, 0.468304, 0.643944", \
            "0.217939, 0.268362, 0.293793, 0.333115, 0.397068, 0.502721, 0.678359", \
            "0.24409, 0.294569, 0.319991, 0.359304, 0.42325, 0.5289, 0.704538", \
            "0.285735, 0.336266, 0.361694, 0.400992, 0.464916, 0.570561, 0.746201", \
            "0.342742, 0.393334, 0.418766, 0.458031, 0.521939, 0.627551, 0.803198", \
            "0.421942, 0.472448, 0.498001, 0.537314, 0.601149, 0.706732, 0.88234", \
            "0.523147, 0.573552, 0.599126, 0.638384, 0.702075, 0.807603, 0.983044" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0270514, 0.0686234, 0.0975255, 0.147163, 0.232922, 0.378316, 0.622083", \
            "0.0270108, 0.0685733, 0.0974981, 0.147158, 0.232926, 0.378321, 0.622084", \
            "0.0269404, 0.068569, 0.097476, 0.147156, 0.232926, 0.378327, 0.622087", \
            "0.0268011, 0.0686051, 0.0975018, 0.147187, 0.232924, 0.378325, 0.622098", \
            "0.0266312, 0.0689564, 0.0977353, 0.147301, 0.232971, 0.378365, 0.622112", \
            "0.0264963, 0.0687544, 0.0985373, 0.147977, 0.233093, 0.378471, 0.622013", \
            "0.0264134, 0.0689351, 0.0981954, 0.148243, 0.234322, 0.379085, 0.622421" \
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
            "0.104803, 0.153732, 0.18174, 0.227172, 0.302802, 0.428651, 0.638266", \
            "0.154717, 0.204301, 0.232269, 0.277679, 0.353321, 0.479204, 0.688858", \
            "0.200568, 0.250978, 0.278894, 0.324248, 0.399867, 0.52576, 0.735435", \
            "0.284221, 0.335897, 0.363696, 0.408903, 0.484435, 0.610309, 0.820004", \
            "0.433894, 0.487133, 0.514707, 0.559668, 0.634979, 0.760731, 0.970412", \
            "0.708628, 0.763436, 0.790664, 0.835041, 0.910085, 1.03555, 1.24506", \
            "1.22143, 1.27766, 1.30439, 1.34791, 1.42067, 1.54562, 1.75476" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0223242, 0.0723349, 0.110297, 0.175093, 0.285103, 0.469332, 0.776674", \
            "0.0240175, 0.0730228, 0.110632, 0.175217, 0.285133, 0.469335, 0.776674", \
            "0.0260791, 0.0738415, 0.111043, 0.175395, 0.285206, 0.469363, 0.776684", \
            "0.0293949, 0.0751359, 0.111688, 0.175647, 0.285348, 0.469463, 0.776741", \
            "0.0337251, 0.0772846, 0.112614, 0.176023, 0.285517, 0.469607, 0.776893", \
            "0.0386002, 0.0794344, 0.113925, 0.17684, 0.285839, 0.469801, 0.777036", \
            "0.0432839, 0.0812789, 0.115217, 0.177523, 0.28622, 0.47028, 0.777204" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.135297, 0.185757, 0.211223, 0.25056, 0.314505, 0.420138, 0.595758", \
            "0.189936, 0.240152, 0.265579, 0.304904, 0.368862, 0.474521, 0.650165", \
            "0.238765, 0.288802, 0.314184, 0.353466, 0.417404, 0.523064, 0.698722", \
            "0.325554, 0.375452, 0.400792, 0.440029, 0.503905, 0.609518, 0.785158", \
            "0.477541, 0.527427, 0.55274, 0.591938, 0.655764, 0.761318, 0.936885", \
            "0.753512, 0.803344, 0.828641, 0.86782, 0.931558, 1.03705, 1.21255", \
            "1.26649, 1.31628, 1.34147, 1.38016, 1.44311, 1.54843, 1.7239" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0270619, 0.0686053, 0.097499, 0.147152, 0.232916, 0.378315, 0.622082", \
            "0.0269069, 0.0685626, 0.0974759, 0.147134, 0.232909, 0.378313, 0.622082", \
            "0.026831, 0.0685393, 0.0974175, 0.147067, 0.232842, 0.378271, 0.622063", \
            "0.0267896, 0.0686244, 0.0974772, 0.147014, 0.232738, 0.378143, 0.621963", \
            "0.0268556, 0.0691582, 0.0978455, 0.147107, 0.232748, 0.377973, 0.621692", \
            "0.0270148, 0.0695157, 0.0987434, 0.147884, 0.233098, 0.378236, 0.621672", \
            "0.0272175, 0.0692165, 0.0988348, 0.14906, 0.233799, 0.378835, 0.622295" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0646966, 0.0648799, 0.0650336, 0.0651956, 0.0653353, 0.0654402, 0.065491", \
            "0.0705232, 0.0706764, 0.0708177, 0.0709749, 0.071121, 0.0712338, 0.0713029", \
            "0.0789044, 0.0789859, 0.0791099, 0.0792586, 0.0794071, 0.0795294, 0.0796107", \
            "0.0968097, 0.0967534, 0.096849, 0.0969773, 0.0971205, 0.0972528, 0.0973517", \
            "0.131613, 0.131359, 0.131407, 0.131497, 0.131617, 0.131753, 0.131869", \
            "0.198897, 0.198376, 0.198249, 0.198279, 0.198327, 0.198429, 0.19856", \
            "0.338744, 0.338003, 0.337806, 0.337395, 0.336807, 0.336858, 0.33708" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.101128, 0.101098, 0.101229, 0.101379, 0.101524, 0.101638, 0.101728", \
            "0.10252, 0.102528, 0.102659, 0.102805, 0.102944, 0.103058, 0.103143", \
            "0.105003, 0.105052, 0.105187, 0.105333, 0.105467, 0.105575, 0.105661", \
            "0.111129, 0.111247, 0.111387, 0.111527, 0.111652, 0.111763, 0.111845", \
            "0.12302, 0.12313, 0.123284, 0.123433, 0.12356, 0.123667, 0.12375", \
            "0.145992, 0.146111, 0.146225, 0.146296, 0.146455, 0.146569, 0.146645", \
            "0.188082, 0.188149, 0.188236, 0.188219, 0.188035, 0.188152, 0.187773" \
          );
        }
      }
      internal_power () {
        related_pin : "G";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0556393, 0.0559075, 0.0560807, 0.0562457, 0.0563753, 0.056463, 0.0565111", \
            "0.0689783, 0.0689896, 0.0691147, 0.0692658, 0.0694132, 0.0695303, 0.069604", \
            "0.0828629, 0.0826426, 0.0827196, 0.0828401, 0.0829809, 0.0831096, 0.083202", \
            "0.10909, 0.108498, 0.108496, 0.108552, 0.108656, 0.10878, 0.108888", \
            "0.156794, 0.155778, 0.15565, 0.155594, 0.155613, 0.155692, 0.155794", \
            "0.245133, 0.243529, 0.243183, 0.24302, 0.242884, 0.242848, 0.242887", \
            "0.410569, 0.408421, 0.407907, 0.407236, 0.406426, 0.406309, 0.406218" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0508941, 0.0508744, 0.0510239, 0.0511832, 0.0513212, 0.0514256, 0.0515015", \
            "0.0646065, 0.0645577, 0.0646895, 0.064843, 0.0649905, 0.0651112, 0.0651997", \
            "0.0783186, 0.0782342, 0.0783518, 0.0784979, 0.0786467, 0.0787762, 0.0788757", \
            "0.104102, 0.103946, 0.104042, 0.104171, 0.104314, 0.104451, 0.104563", \
            "0.150992, 0.150847, 0.150897, 0.150987, 0.151106, 0.151239, 0.151358", \
            "0.238127, 0.237881, 0.237838, 0.237966, 0.238008, 0.238101, 0.238212", \
            "0.401971, 0.401663, 0.401606, 0.401356, 0.400941, 0.40108, 0.401266" \
          );
        }
      }
    }
  }
}
