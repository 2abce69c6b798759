library (itsel_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  default_max_transition : 2.5074;
  operating_conditions (itsel_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : itsel_slow_1p08V_125C;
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
    area : 70.1568;
    cell_footprint : "dice_lat";
    cell_leakage_power : 2082.79;
    leakage_power () {
      value : 1915.88;
      when : "!D&!G&!Q";
    }
    leakage_power () {
      value : 2077.13;
      when : "!D&!G&Q";
    }
    leakage_power () {
      value : 1922.89;
      when : "!D&G&!Q";
    }
    leakage_power () {
      value : 2755.3;
      when : "D&!G&!Q";
    }
    leakage_power () {
      value : 1909.26;
      when : "D&!G&Q";
    }
    leakage_power () {
      value : 1916.27;
      when : "D&G&Q";
    }
    latch ("IQ", "IQN") {
      enable : "G";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0121867;
      rise_capacitance : 0.0122111;
      fall_capacitance : 0.0121624;
      max_transition : 2.5074;
      rise_capacitance_range (0.0107646, 0.0133073);
      fall_capacitance_range (0.0109126, 0.0131636);
      timing () {
        related_pin : "G";
        sdf_edges : both_edges;
        timing_type : setup_falling;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.248003, 0.554592, 1.08771, 1.99272", \
            "0.475444, 0.762815, 1.2545, 2.08137", \
            "0.773064, 1.03231, 1.50083, 2.29285", \
            "1.15767, 1.39698, 1.86373, 2.68292" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.331862, 0.638307, 1.16613, 2.05261", \
            "0.540842, 0.833882, 1.33349, 2.16657", \
            "0.768184, 1.04403, 1.50822, 2.28306", \
            "1.02267, 1.28112, 1.71928, 2.45179" \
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
            "-0.206545, -0.465303, -0.810703, -1.31963", \
            "-0.440121, -0.694623, -1.03775, -1.54781", \
            "-0.731196, -0.983535, -1.35125, -1.89037", \
            "-1.10963, -1.35894, -1.76973, -2.38415" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.294298, -0.553728, -0.895458, -1.39675", \
            "-0.508816, -0.767499, -1.10798, -1.60856", \
            "-0.739106, -0.990219, -1.32958, -1.83111", \
            "-0.996219, -1.24044, -1.58562, -2.09407" \
          );
        }
      }
      internal_power () {
        when : "!G&!Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00726842, 0.00605893, 0.00578553, 0.00572872, 0.00624163, 0.00791618, 0.0120212" \
          );
        }
      }
      internal_power () {
        when : "!G&Q";
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.026456, 0.0252899, 0.0250738, 0.02509, 0.0256325, 0.0273268, 0.0313886" \
          );
        }
      }
      internal_power () {
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00726842, 0.00605893, 0.00578553, 0.00572872, 0.00624163, 0.00791618, 0.0120212" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.026456, 0.0252899, 0.0250738, 0.02509, 0.0256325, 0.0273268, 0.0313886" \
          );
        }
      }
    }
    pin (G) {
      direction : input;
      clock : true;
      capacitance : 0.00920248;
      rise_capacitance : 0.00884413;
      fall_capacitance : 0.00956084;
      max_transition : 2.5074;
      rise_capacitance_range (0.00810245, 0.00912311);
      fall_capacitance_range (0.00874466, 0.0097936);
      timing () {
        related_pin : "G";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.181913, 0.864424, 2.02885, 3.99831" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00460955, -0.00460856, -0.00460845, -0.0046077, -0.00458761, -0.0046079, -0.00460603" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00460966, 0.00460874, 0.00460871, 0.00460888, 0.00460526, 0.00460869, 0.00460841" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00320685, -0.00320604, -0.00320598, -0.00320553, -0.00319164, -0.00320564, -0.00320433" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0032075, 0.00320623, 0.00320622, 0.00320641, 0.00320395, 0.00320623, 0.00320602" \
          );
        }
      }
      internal_power () {
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0039082, -0.0039073, -0.00390721, -0.00390662, -0.00388963, -0.00390677, -0.00390518" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00390858, 0.00390748, 0.00390747, 0.00390765, 0.00390461, 0.00390746, 0.00390722" \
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
            "0.291297, 0.419801, 0.489095, 0.600991, 0.787506, 1.09816, 1.61578", \
            "0.347567, 0.476013, 0.545257, 0.657154, 0.843704, 1.15439, 1.67207", \
            "0.392518, 0.521051, 0.590261, 0.702149, 0.888719, 1.19943, 1.71716", \
            "0.477891, 0.607504, 0.676646, 0.788502, 0.975083, 1.28583, 1.80355", \
            "0.625813, 0.758691, 0.827772, 0.939519, 1.12609, 1.43686, 1.95466", \
            "0.869118, 1.00836, 1.07743, 1.18909, 1.37554, 1.68633, 2.20411", \
            "1.2545, 1.40377, 1.4727, 1.58394, 1.77033, 2.08104, 2.59889" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0582959, 0.179793, 0.26873, 0.423156, 0.687839, 1.13226, 1.87334", \
            "0.0581791, 0.179764, 0.268688, 0.42312, 0.687825, 1.13208, 1.87333", \
            "0.0585705, 0.17987, 0.268723, 0.423134, 0.687828, 1.13229, 1.87329", \
            "0.0604603, 0.180501, 0.269002, 0.423265, 0.687882, 1.13208, 1.87336", \
            "0.0652402, 0.182365, 0.269909, 0.423606, 0.688138, 1.13237, 1.87327", \
            "0.0741053, 0.185891, 0.271428, 0.424604, 0.688468, 1.13259, 1.8736", \
            "0.0875579, 0.191341, 0.274092, 0.425085, 0.689019, 1.13307, 1.87377" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.476104, 0.605703, 0.670019, 0.768916, 0.929319, 1.19417, 1.63451", \
            "0.52496, 0.654577, 0.718896, 0.817799, 0.978205, 1.24306, 1.68342", \
            "0.565541, 0.695161, 0.759477, 0.858381, 1.01878, 1.28364, 1.724", \
            "0.636152, 0.765882, 0.830191, 0.929078, 1.08948, 1.35433, 1.79471", \
            "0.753465, 0.883437, 0.947854, 1.04674, 1.20717, 1.47204, 1.9124", \
            "0.933199, 1.06325, 1.12785, 1.22698, 1.38747, 1.65254, 2.09307", \
            "1.18711, 1.3168, 1.38118, 1.48044, 1.64141, 1.9065, 2.34732" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0669406, 0.169171, 0.238636, 0.357989, 0.564813, 0.916305, 1.50642", \
            "0.0669516, 0.169215, 0.238689, 0.358032, 0.564838, 0.916314, 1.50639", \
            "0.0669577, 0.169216, 0.238711, 0.358056, 0.564858, 0.916325, 1.50642", \
            "0.0669598, 0.169295, 0.238757, 0.358117, 0.564905, 0.916364, 1.5064", \
            "0.0669922, 0.169536, 0.239021, 0.358483, 0.565144, 0.916536, 1.5065", \
            "0.0667209, 0.169642, 0.239669, 0.359163, 0.565702, 0.917164, 1.50689", \
            "0.0659483, 0.169519, 0.239343, 0.358721, 0.566153, 0.917837, 1.50765" \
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
            "0.229338, 0.35787, 0.427109, 0.538932, 0.725362, 1.03593, 1.55352", \
            "0.278624, 0.407702, 0.47696, 0.588815, 0.775295, 1.08592, 1.60355", \
            "0.32886, 0.458927, 0.528234, 0.640097, 0.826607, 1.13727, 1.65494", \
            "0.422968, 0.55576, 0.625191, 0.737026, 0.923534, 1.23424, 1.75197", \
            "0.591784, 0.729766, 0.799398, 0.911117, 1.09753, 1.40825, 1.92601", \
            "0.888975, 1.03479, 1.10456, 1.21608, 1.40222, 1.71285, 2.23062", \
            "1.43038, 1.58644, 1.65631, 1.76733, 1.95316, 2.26339, 2.78114" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0575284, 0.179236, 0.268434, 0.423053, 0.687818, 1.13226, 1.87333", \
            "0.0584831, 0.179841, 0.268718, 0.423136, 0.687829, 1.13227, 1.87332", \
            "0.0601084, 0.180805, 0.269253, 0.423315, 0.687866, 1.13228, 1.87332", \
            "0.0642266, 0.183165, 0.270601, 0.423841, 0.688015, 1.13233, 1.87331", \
            "0.0719248, 0.187444, 0.273151, 0.424818, 0.688424, 1.13235, 1.87343", \
            "0.0832336, 0.193674, 0.276587, 0.426669, 0.688826, 1.13267, 1.87356", \
            "0.097153, 0.201541, 0.281142, 0.42757, 0.689423, 1.13295, 1.87392" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.313993, 0.443992, 0.508355, 0.607222, 0.767537, 1.03229, 1.47258", \
            "0.370605, 0.500561, 0.564922, 0.663804, 0.824139, 1.08891, 1.52921", \
            "0.425828, 0.555641, 0.619988, 0.718876, 0.879237, 1.14404, 1.58437", \
            "0.527757, 0.657301, 0.721576, 0.820417, 0.980771, 1.2456, 1.68596", \
            "0.705817, 0.835158, 0.89933, 0.998025, 1.15823, 1.42298, 1.86331", \
            "1.01108, 1.14047, 1.20466, 1.30331, 1.4634, 1.72787, 2.16799", \
            "1.55804, 1.68771, 1.75192, 1.85056, 2.01087, 2.27528, 2.71518" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0668374, 0.168954, 0.238483, 0.357912, 0.564787, 0.916301, 1.50636", \
            "0.0668027, 0.169016, 0.23855, 0.357962, 0.564817, 0.916309, 1.50638", \
            "0.0667329, 0.169029, 0.238568, 0.357983, 0.564834, 0.91632, 1.50634", \
            "0.0666902, 0.169031, 0.238526, 0.357903, 0.564777, 0.916296, 1.50641", \
            "0.0668365, 0.169159, 0.238406, 0.357609, 0.56444, 0.915985, 1.50621", \
            "0.0673602, 0.169551, 0.23858, 0.357636, 0.564256, 0.915522, 1.50555", \
            "0.0682273, 0.169762, 0.23926, 0.358303, 0.564384, 0.915187, 1.50483" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0443224, 0.0445709, 0.04465, 0.0444102, 0.0448429, 0.0448185, 0.0445557", \
            "0.0438948, 0.0441349, 0.0442222, 0.0440878, 0.0444129, 0.0444192, 0.0442163", \
            "0.0447324, 0.0449582, 0.0450487, 0.0449983, 0.0452371, 0.0452659, 0.0451161", \
            "0.0472424, 0.0474459, 0.0475317, 0.0475674, 0.0477157, 0.047771, 0.0477003", \
            "0.0532062, 0.0533736, 0.0534487, 0.0535241, 0.0533832, 0.05369, 0.053703", \
            "0.0657517, 0.0658759, 0.0659375, 0.0660045, 0.0660613, 0.066151, 0.0662056", \
            "0.0902855, 0.0902713, 0.0903216, 0.0904308, 0.0904719, 0.0905144, 0.0905974" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0819097, 0.08212, 0.0822115, 0.0823157, 0.0824068, 0.0824838, 0.082543", \
            "0.0818261, 0.082007, 0.0820961, 0.0821963, 0.0822882, 0.0823652, 0.0824248", \
            "0.0822198, 0.0823905, 0.0824787, 0.0825768, 0.0826681, 0.0827447, 0.0828038", \
            "0.08298, 0.0831605, 0.0832476, 0.0833423, 0.0834318, 0.0835065, 0.0835638", \
            "0.0846865, 0.0848978, 0.0849969, 0.0850806, 0.0851677, 0.0852365, 0.0852908", \
            "0.0889314, 0.0891195, 0.0892352, 0.0893529, 0.0894388, 0.0895069, 0.0895579", \
            "0.0976067, 0.0978415, 0.0979365, 0.0979581, 0.0980929, 0.0981738, 0.0982426" \
          );
        }
      }
      internal_power () {
        related_pin : "G";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0363892, 0.0367321, 0.0368246, 0.0366738, 0.036983, 0.0369554, 0.036703", \
            "0.0384514, 0.0387461, 0.0388426, 0.0387735, 0.039013, 0.0390165, 0.0388228", \
            "0.0415424, 0.0417875, 0.0418819, 0.0418664, 0.0420606, 0.0420883, 0.0419452", \
            "0.047864, 0.0480259, 0.048111, 0.0481544, 0.0482925, 0.048349, 0.0482833", \
            "0.0597681, 0.0597915, 0.0598559, 0.0599242, 0.0597826, 0.0600931, 0.060112", \
            "0.0811747, 0.0810762, 0.081088, 0.0811252, 0.0811642, 0.081255, 0.0813187", \
            "0.120596, 0.120233, 0.120215, 0.120302, 0.120273, 0.120283, 0.120359" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0341227, 0.0343462, 0.034453, 0.034554, 0.0346376, 0.0346981, 0.0347388", \
            "0.0367964, 0.0370162, 0.0371199, 0.0372204, 0.0373057, 0.0373692, 0.037413", \
            "0.0400331, 0.0402418, 0.0403418, 0.0404416, 0.040529, 0.0405961, 0.0406434", \
            "0.0464046, 0.0465949, 0.0466882, 0.0467862, 0.0468763, 0.0469489, 0.047002", \
            "0.058196, 0.0583453, 0.0584283, 0.0585163, 0.0586063, 0.0586845, 0.0587449", \
            "0.079252, 0.0794455, 0.079493, 0.0795544, 0.0796268, 0.0797017, 0.0797679", \
            "0.118056, 0.118163, 0.118216, 0.118393, 0.118388, 0.118426, 0.118472" \
          );
        }
      }
    }
  }
}
