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
    area : 70.1568;
    cell_footprint : "dice_lat";
    cell_leakage_power : 881.305;
    leakage_power () {
      value : 795.9;
      when : "!D&!G&!Q";
    }
    leakage_power () {
      value : 736.329;
      when : "!D&!G&Q";
    }
    leakage_power () {
      value : 1028.41;
      when : "!D&G&!Q";
    }
    leakage_power () {
      value : 896.929;
      when : "D&!G&!Q";
    }
    leakage_power () {
      value : 798.877;
      when : "D&!G&Q";
    }
    leakage_power () {
      value : 1031.39;
      when : "D&G&Q";
    }
    latch ("IQ", "IQN") {
      enable : "G";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0135934;
      rise_capacitance : 0.0136827;
      fall_capacitance : 0.013504;
      max_transition : 2.5074;
      rise_capacitance_range (0.0117806, 0.0152863);
      fall_capacitance_range (0.0120743, 0.0150696);
      timing () {
        related_pin : "G";
        sdf_edges : both_edges;
        timing_type : setup_falling;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.10924, 0.443026, 0.979531, 1.87501", \
            "0.285315, 0.583814, 1.06875, 1.87997", \
            "0.461294, 0.757321, 1.27068, 2.12632", \
            "0.700775, 0.997872, 1.53179, 2.44442" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.142038, 0.477895, 1.00943, 1.89314", \
            "0.28422, 0.582085, 1.05011, 1.8209", \
            "0.393171, 0.669955, 1.10954, 1.83174", \
            "0.511426, 0.779375, 1.2093, 1.91611" \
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
            "-0.0935342, -0.32898, -0.615483, -1.05273", \
            "-0.269974, -0.516747, -0.824229, -1.28049", \
            "-0.445361, -0.718456, -1.0878, -1.61088", \
            "-0.685942, -0.974951, -1.42805, -2.04762" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.12769, -0.358768, -0.642247, -1.07746", \
            "-0.273778, -0.500126, -0.78302, -1.21898", \
            "-0.384954, -0.61319, -0.901866, -1.3409", \
            "-0.505241, -0.740267, -1.04393, -1.49731" \
          );
        }
      }
      internal_power () {
        when : "!G&!Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00883853, 0.00813686, 0.00924055, 0.0126857, 0.0205667, 0.0381761, 0.0742786" \
          );
        }
      }
      internal_power () {
        when : "!G&Q";
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0391963, 0.038978, 0.0404036, 0.0441367, 0.0518054, 0.0698996, 0.107138" \
          );
        }
      }
      internal_power () {
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00883853, 0.00813686, 0.00924055, 0.0126857, 0.0205667, 0.0381761, 0.0742786" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0391963, 0.038978, 0.0404036, 0.0441367, 0.0518054, 0.0698996, 0.107138" \
          );
        }
      }
    }
    pin (G) {
      direction : input;
      clock : true;
      capacitance : 0.00967199;
      rise_capacitance : 0.00926689;
      fall_capacitance : 0.0100771;
      max_transition : 2.5074;
      rise_capacitance_range (0.00867075, 0.00950941);
      fall_capacitance_range (0.00950412, 0.0102357);
      timing () {
        related_pin : "G";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0852044, 0.816599, 1.96162, 3.87038" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00698465, -0.00698596, -0.00698474, -0.00695788, -0.00698458, -0.00698052, -0.00697373" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00698606, 0.00698637, 0.00698642, 0.00697887, 0.00698651, 0.00698537, 0.00698336" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0048893, -0.00489096, -0.00489005, -0.00487012, -0.00489001, -0.00488703, -0.0048822" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0048925, 0.00489177, 0.00489171, 0.00488596, 0.0048915, 0.0048907, 0.00488982" \
          );
        }
      }
      internal_power () {
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00593697, -0.00593846, -0.0059374, -0.005914, -0.0059373, -0.00593377, -0.00592796" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00593928, 0.00593907, 0.00593907, 0.00593242, 0.00593901, 0.00593804, 0.00593659" \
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
            "0.126596, 0.178896, 0.207088, 0.252536, 0.328141, 0.453971, 0.663577", \
            "0.166533, 0.21877, 0.246937, 0.292371, 0.367994, 0.493851, 0.703491", \
            "0.200491, 0.25324, 0.281371, 0.326804, 0.402436, 0.528304, 0.737953", \
            "0.258376, 0.312256, 0.340364, 0.385761, 0.461402, 0.587281, 0.796954", \
            "0.347578, 0.403171, 0.431225, 0.476552, 0.552098, 0.678024, 0.8877", \
            "0.49237, 0.550417, 0.57883, 0.623775, 0.699233, 0.824998, 1.03469", \
            "0.7273, 0.787818, 0.815405, 0.860065, 0.934967, 1.06046, 1.26999" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0243954, 0.0742318, 0.111226, 0.175346, 0.285066, 0.469214, 0.776549", \
            "0.0245447, 0.0742534, 0.111239, 0.175346, 0.285064, 0.469212, 0.776546", \
            "0.0253895, 0.0746426, 0.111416, 0.175457, 0.285124, 0.469239, 0.776555", \
            "0.0272165, 0.0754711, 0.111834, 0.175656, 0.285301, 0.469369, 0.77663", \
            "0.0299382, 0.077269, 0.112796, 0.175938, 0.285529, 0.469544, 0.776816", \
            "0.0334962, 0.079476, 0.115812, 0.176709, 0.28568, 0.46998, 0.776975", \
            "0.0371446, 0.0816326, 0.115473, 0.177472, 0.287114, 0.470099, 0.777235" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.192844, 0.246312, 0.272586, 0.312558, 0.376835, 0.482574, 0.658235", \
            "0.229105, 0.282608, 0.308881, 0.348857, 0.413141, 0.518885, 0.694549", \
            "0.255877, 0.309463, 0.335748, 0.37573, 0.440028, 0.545778, 0.721445", \
            "0.2988, 0.352497, 0.378815, 0.418823, 0.483162, 0.588968, 0.764668", \
            "0.357601, 0.411401, 0.437688, 0.477691, 0.542035, 0.647902, 0.82372", \
            "0.449179, 0.502702, 0.529485, 0.56928, 0.63348, 0.739312, 0.91509", \
            "0.572398, 0.625563, 0.652126, 0.692977, 0.75699, 0.862414, 1.03808" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0274126, 0.070619, 0.0992598, 0.148272, 0.23323, 0.378001, 0.621496", \
            "0.0274177, 0.0706178, 0.0992885, 0.148322, 0.233269, 0.378024, 0.621502", \
            "0.0274359, 0.0706902, 0.0993482, 0.148374, 0.233328, 0.378067, 0.621523", \
            "0.0273283, 0.0708502, 0.0994849, 0.148547, 0.233511, 0.378264, 0.621649", \
            "0.0270317, 0.0711893, 0.099655, 0.14881, 0.233653, 0.378582, 0.621943", \
            "0.0266053, 0.070899, 0.0999462, 0.149454, 0.23379, 0.378718, 0.62233", \
            "0.0263528, 0.0706403, 0.0998493, 0.148489, 0.235125, 0.378672, 0.622448" \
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
            "0.100894, 0.153312, 0.181512, 0.226948, 0.302527, 0.428329, 0.637913", \
            "0.147586, 0.201068, 0.229291, 0.274728, 0.350324, 0.476159, 0.685774", \
            "0.189898, 0.244767, 0.273011, 0.318417, 0.393994, 0.519838, 0.72947", \
            "0.263926, 0.320938, 0.34918, 0.394463, 0.469971, 0.59579, 0.805443", \
            "0.397291, 0.456997, 0.485288, 0.530257, 0.605529, 0.731244, 0.94087", \
            "0.638193, 0.700976, 0.728804, 0.773325, 0.848244, 0.973627, 1.18312", \
            "1.08831, 1.15376, 1.18161, 1.22561, 1.29925, 1.42398, 1.63298" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0242206, 0.0740626, 0.111128, 0.175312, 0.285058, 0.469215, 0.776547", \
            "0.0261152, 0.0751433, 0.111706, 0.175522, 0.285109, 0.469219, 0.776548", \
            "0.0284282, 0.076472, 0.112414, 0.17582, 0.285215, 0.469263, 0.776563", \
            "0.0319791, 0.0786218, 0.113614, 0.176318, 0.285451, 0.469394, 0.776651", \
            "0.0370139, 0.081737, 0.115615, 0.177085, 0.285798, 0.469579, 0.776798", \
            "0.0429085, 0.0854989, 0.117591, 0.17811, 0.285975, 0.469946, 0.77694", \
            "0.0491086, 0.0891321, 0.121357, 0.18075, 0.287713, 0.469819, 0.777021" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.130591, 0.184225, 0.210517, 0.250476, 0.31472, 0.420423, 0.596052", \
            "0.183088, 0.236502, 0.262769, 0.30273, 0.366999, 0.472728, 0.648379", \
            "0.229227, 0.282435, 0.308653, 0.348571, 0.412812, 0.518539, 0.694204", \
            "0.307206, 0.360284, 0.386463, 0.426311, 0.490476, 0.596138, 0.771765", \
            "0.443557, 0.496616, 0.52276, 0.56258, 0.626688, 0.732267, 0.907787", \
            "0.685741, 0.738823, 0.765133, 0.804852, 0.868852, 0.974496, 1.14976", \
            "1.13504, 1.18802, 1.21424, 1.25404, 1.31773, 1.42326, 1.59863" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0273343, 0.0704742, 0.0991698, 0.148228, 0.233213, 0.377998, 0.621496", \
            "0.0272408, 0.0704719, 0.0991816, 0.148242, 0.233231, 0.37801, 0.621499", \
            "0.0272348, 0.0704649, 0.0991158, 0.148153, 0.233152, 0.377966, 0.621483", \
            "0.0272961, 0.0705214, 0.0991786, 0.148046, 0.233013, 0.377784, 0.621354", \
            "0.0274545, 0.0709752, 0.0998605, 0.148427, 0.232938, 0.377578, 0.621141", \
            "0.0277523, 0.0713594, 0.10068, 0.149346, 0.233436, 0.377651, 0.621179", \
            "0.0281236, 0.0719777, 0.100288, 0.150198, 0.233832, 0.378587, 0.621394" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0695145, 0.0695977, 0.0697408, 0.0698886, 0.0700142, 0.0701008, 0.0701448", \
            "0.0734502, 0.073494, 0.0736185, 0.0737626, 0.0738991, 0.0740033, 0.074064", \
            "0.0798731, 0.0798562, 0.0799613, 0.080094, 0.0802319, 0.0803452, 0.0804167", \
            "0.0939129, 0.0937726, 0.0938467, 0.0939576, 0.094087, 0.094207, 0.0942926", \
            "0.120782, 0.120435, 0.120468, 0.120542, 0.120647, 0.120761, 0.120855", \
            "0.174301, 0.173633, 0.173582, 0.173565, 0.173624, 0.173716, 0.173809", \
            "0.279854, 0.278858, 0.278652, 0.278509, 0.278025, 0.278112, 0.278171" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.125995, 0.125881, 0.12599, 0.126128, 0.126267, 0.126383, 0.126468", \
            "0.127968, 0.127866, 0.127973, 0.128105, 0.12824, 0.128354, 0.128441", \
            "0.130374, 0.130313, 0.130422, 0.13055, 0.130681, 0.130792, 0.130877", \
            "0.136074, 0.136102, 0.136216, 0.136341, 0.136464, 0.136571, 0.136654", \
            "0.147354, 0.147502, 0.147636, 0.147766, 0.147884, 0.147985, 0.148066", \
            "0.171943, 0.172049, 0.172141, 0.172385, 0.172552, 0.172666, 0.172748", \
            "0.219129, 0.219215, 0.219262, 0.219504, 0.219453, 0.219602, 0.219717" \
          );
        }
      }
      internal_power () {
        related_pin : "G";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0601089, 0.0603303, 0.0604899, 0.0606339, 0.0607443, 0.0608162, 0.0608498", \
            "0.0723, 0.0722492, 0.0723653, 0.0725042, 0.072635, 0.0727352, 0.072793", \
            "0.0851541, 0.0848515, 0.08492, 0.0850296, 0.0851562, 0.0852665, 0.0853432", \
            "0.108635, 0.107921, 0.107907, 0.107954, 0.108047, 0.108154, 0.108243", \
            "0.151807, 0.150574, 0.150417, 0.15034, 0.150344, 0.150405, 0.150481", \
            "0.230571, 0.228661, 0.228217, 0.228012, 0.227852, 0.227795, 0.227816", \
            "0.378346, 0.375717, 0.375135, 0.374511, 0.373744, 0.373586, 0.373444" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0566842, 0.0566796, 0.0568187, 0.0569636, 0.0570894, 0.0571845, 0.0572503", \
            "0.0695414, 0.0694947, 0.0696188, 0.0697605, 0.0698948, 0.0700036, 0.0700828", \
            "0.0822157, 0.0821256, 0.0822365, 0.0823717, 0.0825082, 0.0826253, 0.0827145", \
            "0.105091, 0.10493, 0.105021, 0.105142, 0.105275, 0.105399, 0.1055", \
            "0.147051, 0.146869, 0.146914, 0.146999, 0.147112, 0.147233, 0.147342", \
            "0.223928, 0.223628, 0.223576, 0.223628, 0.223678, 0.223852, 0.223871", \
            "0.369038, 0.368661, 0.368599, 0.368502, 0.368148, 0.368237, 0.368271" \
          );
        }
      }
    }
  }
}
