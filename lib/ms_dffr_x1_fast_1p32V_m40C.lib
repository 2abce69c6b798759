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
  power_lut_template (passive_5) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
  }
  lu_table_template (mpw_constraint_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  power_lut_template (power_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  cell (ms_dffr_x1) {
    area : 91.9296;
    cell_footprint : "ms_dffr";
    cell_leakage_power : 1372.67;
    leakage_power () {
      value : 1378.13;
      when : "!CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 1256.36;
      when : "!CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 1216.61;
      when : "!CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 1322.06;
      when : "!CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 1415.02;
      when : "!CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 1356.04;
      when : "!CLK&D&RESET_B&Q";
    }
    leakage_power () {
      value : 1475.4;
      when : "CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 1353.63;
      when : "CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 1343.33;
      when : "CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 1419.33;
      when : "CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 1482.85;
      when : "CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 1453.31;
      when : "CLK&D&RESET_B&Q";
    }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : input;
      capacitance : 0.00621526;
      rise_capacitance : 0.00622506;
      fall_capacitance : 0.00620545;
      max_transition : 2.5074;
      rise_capacitance_range (0.00500255, 0.00731694);
      fall_capacitance_range (0.00456744, 0.00677457);
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.270866, 0.13887, 0.149311, 0.201788", \
            "0.448292, 0.316603, 0.316349, 0.357639", \
            "0.646547, 0.513508, 0.528439, 0.587357", \
            "0.902851, 0.763364, 0.794062, 0.879296" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.243902, 0.146471, 0.167346, 0.217687", \
            "0.404874, 0.295371, 0.312057, 0.361947", \
            "0.538887, 0.421138, 0.43586, 0.487683", \
            "0.682689, 0.559167, 0.57286, 0.625367" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : hold_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0735452, -0.121786, -0.153161, -0.206462", \
            "-0.239762, -0.298637, -0.322551, -0.363871", \
            "-0.400617, -0.496732, -0.535813, -0.594793", \
            "-0.610719, -0.746568, -0.802395, -0.886727" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0866156, -0.136133, -0.171195, -0.221901", \
            "-0.227768, -0.283914, -0.316076, -0.365729", \
            "-0.330548, -0.40806, -0.439832, -0.491251", \
            "-0.443882, -0.544511, -0.57731, -0.630012" \
          );
        }
      }
      internal_power () {
        when : "!CLK&!RESET_B&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.00666107, -0.00667615, -0.0066917, -0.00668748, -0.00668672" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00668979, 0.00669019, 0.00669189, 0.00668119, 0.00668036" \
          );
        }
      }
      internal_power () {
        when : "!CLK&RESET_B&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0639487, 0.0653833, 0.0754603, 0.118135, 0.171729" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0841484, 0.0840281, 0.0876544, 0.105456, 0.12766" \
          );
        }
      }
      internal_power () {
        when : "CLK&RESET_B&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00780464, 0.00735455, 0.00931198, 0.0213507, 0.0389378" \
          );
        }
      }
      internal_power () {
        when : "CLK&RESET_B&Q";
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0239255, 0.0234754, 0.0257584, 0.0384643, 0.0566478" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0182242, 0.0183541, 0.0218481, 0.0385372, 0.0607295" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0382546, 0.0380645, 0.0400349, 0.0502003, 0.0636628" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00816643;
      rise_capacitance : 0.00798354;
      fall_capacitance : 0.00834931;
      max_transition : 2.5074;
      rise_capacitance_range (0.00700776, 0.00890107);
      fall_capacitance_range (0.00757587, 0.00876244);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.078428, 0.825662, 1.98284, 3.89188" \
          );
        }
        fall_constraint (mpw_constraint_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.246457, 0.773197, 1.87895, 3.70393" \
          );
        }
      }
      internal_power () {
        when : "!D&RESET_B&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.000904417, -0.00125904, -0.000180877, 0.00736698, 0.0184005" \
          );
        }
      }
      internal_power () {
        when : "!D&RESET_B&Q";
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.071162, 0.0714918, 0.0747235, 0.0889733, 0.10977" \
          );
        }
      }
      internal_power () {
        when : "D&RESET_B&!Q";
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0747926, 0.0752428, 0.0785794, 0.0929371, 0.11387" \
          );
        }
      }
      internal_power () {
        when : "D&RESET_B&Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.00252915, -0.00288536, -0.00179142, 0.0057519, 0.0167872" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0173435, 0.0171607, 0.0184674, 0.0262711, 0.0375437" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.00171678, -0.0020722, -0.000986146, 0.00655944, 0.0175939" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0550378, 0.0552569, 0.0578994, 0.0700545, 0.0877445" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0125175;
      rise_capacitance : 0.0127528;
      fall_capacitance : 0.0122822;
      max_transition : 2.5074;
      rise_capacitance_range (0.0114295, 0.0140946);
      fall_capacitance_range (0.0111989, 0.0131899);
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.277944, 0.150062, 0.172916, 0.238681", \
            "0.423512, 0.291968, 0.297805, 0.352013", \
            "0.590802, 0.458808, 0.472097, 0.529246", \
            "0.813512, 0.677013, 0.705028, 0.783521" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : removal_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.138783, -0.132463, -0.171734, -0.238464", \
            "-0.28218, -0.270931, -0.296522, -0.351998", \
            "-0.441161, -0.437336, -0.470794, -0.529276", \
            "-0.653231, -0.654991, -0.703753, -0.782982" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0939859, 0.77312, 1.86466, 3.68815" \
          );
        }
      }
      internal_power () {
        when : "!CLK&!D&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.0107469, -0.0111174, -0.0104646, -0.0050712, 0.00323086" \
          );
        }
      }
      internal_power () {
        when : "!CLK&D&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0597967, 0.0605959, 0.0682308, 0.110212, 0.16788" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0964709, 0.0973051, 0.104352, 0.134681, 0.173216" \
          );
        }
      }
      internal_power () {
        when : "CLK&D&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0016093, 0.00060675, 0.00238916, 0.0188122, 0.0438191" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0276139, 0.0276703, 0.0320966, 0.0585412, 0.0957025" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0964709, 0.0973051, 0.104352, 0.134681, 0.173216" \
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
        related_pin : "CLK";
        sdf_edges : start_edge;
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0839834, 0.134355, 0.208128, 0.409534, 0.619113", \
            "0.128424, 0.179806, 0.253627, 0.455102, 0.664721", \
            "0.236688, 0.292445, 0.366202, 0.567584, 0.777228", \
            "0.573403, 0.638127, 0.710778, 0.911026, 1.12039", \
            "0.961439, 1.03097, 1.10279, 1.30103, 1.50992" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0219373, 0.0733178, 0.175643, 0.469502, 0.776814", \
            "0.0241562, 0.0743199, 0.175828, 0.469497, 0.776813", \
            "0.0314389, 0.0781542, 0.176727, 0.46966, 0.776905", \
            "0.0470956, 0.0880059, 0.178846, 0.470204, 0.777202", \
            "0.0572986, 0.0942649, 0.18003, 0.470296, 0.777298" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.126767, 0.178606, 0.244044, 0.413772, 0.589394", \
            "0.178317, 0.229923, 0.29533, 0.465104, 0.640752", \
            "0.297203, 0.348622, 0.41388, 0.583516, 0.759151", \
            "0.643611, 0.695173, 0.760499, 0.929951, 1.10549", \
            "1.03312, 1.0847, 1.15004, 1.31883, 1.49425" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0267595, 0.0692928, 0.147581, 0.378154, 0.62181", \
            "0.0266747, 0.0693035, 0.14757, 0.378152, 0.62181", \
            "0.0268296, 0.0695312, 0.147537, 0.377958, 0.621692", \
            "0.0276625, 0.070337, 0.14819, 0.37797, 0.621467", \
            "0.0282328, 0.0712363, 0.148228, 0.378424, 0.621952" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        sdf_edges : start_edge;
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.123158, 0.163856, 0.22538, 0.394158, 0.569644", \
            "0.158707, 0.199796, 0.261327, 0.430081, 0.60556", \
            "0.221633, 0.264481, 0.32619, 0.494946, 0.670414", \
            "0.329785, 0.376435, 0.438184, 0.606959, 0.782323", \
            "0.396411, 0.445357, 0.507489, 0.678706, 0.854017" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0164272, 0.0579693, 0.140289, 0.374259, 0.618316", \
            "0.0168275, 0.0581611, 0.140343, 0.374265, 0.618317", \
            "0.019067, 0.0594815, 0.140846, 0.374483, 0.618437", \
            "0.0237028, 0.063484, 0.142444, 0.375268, 0.619241", \
            "0.0260743, 0.0654737, 0.14454, 0.376344, 0.619576" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0324305, 0.0328466, 0.0331562, 0.0333217, 0.0333497", \
            "0.0379319, 0.0380261, 0.0383165, 0.0385492, 0.0386051", \
            "0.0554451, 0.0548436, 0.0549317, 0.055157, 0.0552534", \
            "0.116601, 0.114459, 0.113914, 0.113797, 0.113824", \
            "0.189858, 0.186643, 0.185617, 0.184931, 0.18476" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0287529, 0.0288068, 0.0291125, 0.0293433, 0.0294113", \
            "0.0339206, 0.0339242, 0.0342118, 0.0344694, 0.0345527", \
            "0.0508812, 0.050779, 0.0510117, 0.0512848, 0.0513911", \
            "0.109607, 0.10937, 0.109487, 0.109706, 0.109815", \
            "0.180417, 0.180089, 0.180129, 0.180142, 0.180177" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.136129, 0.136832, 0.13717, 0.137421, 0.137511", \
            "0.137908, 0.138629, 0.13896, 0.139204, 0.139293", \
            "0.15228, 0.153001, 0.153348, 0.153602, 0.153695", \
            "0.197708, 0.198154, 0.198446, 0.198558, 0.198667", \
            "0.246531, 0.246795, 0.2469, 0.247556, 0.247691" \
          );
        }
      }
    }
  }
}
