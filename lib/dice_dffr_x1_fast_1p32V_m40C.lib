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
  cell (dice_dffr_x1) {
    area : 154.829;
    cell_footprint : "dice_dffr";
    cell_leakage_power : 2358.97;
    leakage_power () {
      value : 2469.12;
      when : "!CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 2147.62;
      when : "!CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 2146.94;
      when : "!CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 2385.37;
      when : "!CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 2376.05;
      when : "!CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 2336.88;
      when : "!CLK&D&RESET_B&Q";
    }
    leakage_power () {
      value : 2566.4;
      when : "CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 2244.89;
      when : "CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 2303.1;
      when : "CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 2482.64;
      when : "CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 2414.43;
      when : "CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 2434.16;
      when : "CLK&D&RESET_B&Q";
    }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0130949;
      rise_capacitance : 0.0131418;
      fall_capacitance : 0.013048;
      max_transition : 2.5074;
      rise_capacitance_range (0.0109445, 0.0151937);
      fall_capacitance_range (0.0102645, 0.014084);
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.346082, 0.181148, 0.170551, 0.212991", \
            "0.53207, 0.364174, 0.332144, 0.359183", \
            "0.756564, 0.591585, 0.567939, 0.59461", \
            "1.03874, 0.872711, 0.86806, 0.922735" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.341533, 0.20874, 0.211631, 0.251199", \
            "0.527013, 0.384079, 0.380496, 0.418217", \
            "0.708324, 0.55488, 0.54583, 0.584843", \
            "0.903355, 0.742028, 0.729319, 0.769766" \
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
            "-0.0863627, -0.138891, -0.171051, -0.21793", \
            "-0.270414, -0.314857, -0.33214, -0.365314", \
            "-0.463707, -0.543743, -0.570261, -0.603063", \
            "-0.695815, -0.825993, -0.871483, -0.931112" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.136488, -0.177213, -0.212061, -0.256673", \
            "-0.311495, -0.349108, -0.380952, -0.423118", \
            "-0.45637, -0.514607, -0.546001, -0.589456", \
            "-0.613008, -0.697138, -0.729176, -0.774062" \
          );
        }
      }
      internal_power () {
        when : "!CLK&!RESET_B&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.0132728, -0.013287, -0.0133348, -0.0133245, -0.0133221" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0133108, 0.0133096, 0.0133349, 0.0133157, 0.0133139" \
          );
        }
      }
      internal_power () {
        when : "!CLK&RESET_B&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.153762, 0.155878, 0.173479, 0.250315, 0.344063" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.210743, 0.211359, 0.218162, 0.249864, 0.288749" \
          );
        }
      }
      internal_power () {
        when : "CLK&RESET_B&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0160609, 0.0152525, 0.0185301, 0.0385054, 0.0667628" \
          );
        }
      }
      internal_power () {
        when : "CLK&RESET_B&Q";
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0471749, 0.0464491, 0.0504458, 0.0713809, 0.100781" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0431527, 0.0432741, 0.049301, 0.0785004, 0.116067" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0904096, 0.0903727, 0.093981, 0.11152, 0.134281" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0147197;
      rise_capacitance : 0.0143182;
      fall_capacitance : 0.0151211;
      max_transition : 2.5074;
      rise_capacitance_range (0.0131072, 0.0151109);
      fall_capacitance_range (0.0140748, 0.0156041);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.079731, 0.807886, 1.96069, 3.86931" \
          );
        }
        fall_constraint (mpw_constraint_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.32193, 0.773986, 1.87254, 3.69693" \
          );
        }
      }
      internal_power () {
        when : "!D&RESET_B&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.00295732, -0.00326732, -0.00248708, 0.00417891, 0.0146216" \
          );
        }
      }
      internal_power () {
        when : "!D&RESET_B&Q";
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.159687, 0.160428, 0.166373, 0.188516, 0.217391" \
          );
        }
      }
      internal_power () {
        when : "D&RESET_B&!Q";
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.175783, 0.176354, 0.182206, 0.204823, 0.234123" \
          );
        }
      }
      internal_power () {
        when : "D&RESET_B&Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.00325294, -0.00356494, -0.00278023, 0.00388648, 0.0143295" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0269082, 0.0266907, 0.0277884, 0.0350029, 0.0457615" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.00310513, -0.00341613, -0.00263365, 0.0040327, 0.0144756" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.123475, 0.123812, 0.128095, 0.145498, 0.168547" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0236006;
      rise_capacitance : 0.0241574;
      fall_capacitance : 0.0230438;
      max_transition : 2.5074;
      rise_capacitance_range (0.022182, 0.0260896);
      fall_capacitance_range (0.0215618, 0.0241815);
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.348359, 0.202155, 0.235372, 0.321836", \
            "0.501023, 0.34498, 0.347745, 0.417192", \
            "0.686895, 0.530403, 0.522476, 0.576361", \
            "0.930594, 0.772152, 0.775262, 0.838853" \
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
            "-0.179598, -0.176195, -0.232962, -0.322029", \
            "-0.331146, -0.310751, -0.34355, -0.417066", \
            "-0.509597, -0.491104, -0.517421, -0.575996", \
            "-0.74378, -0.732971, -0.770248, -0.838698" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.13076, 0.806488, 1.8788, 3.70832" \
          );
        }
      }
      internal_power () {
        when : "!CLK&!D&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.0111985, -0.0117265, -0.0112726, -0.00521463, 0.00549584" \
          );
        }
      }
      internal_power () {
        when : "!CLK&D&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.148705, 0.150374, 0.163981, 0.234524, 0.331868" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.23075, 0.234526, 0.248067, 0.298429, 0.360896" \
          );
        }
      }
      internal_power () {
        when : "CLK&D&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00692896, 0.00581605, 0.00850667, 0.0324803, 0.0702457" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0732851, 0.0737092, 0.0812992, 0.124078, 0.184869" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.23075, 0.234526, 0.248067, 0.298429, 0.360896" \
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
            "0.088707, 0.140847, 0.215144, 0.416608, 0.626183", \
            "0.135805, 0.189212, 0.263648, 0.465184, 0.674793", \
            "0.242827, 0.300379, 0.374995, 0.576475, 0.786109", \
            "0.582689, 0.648339, 0.722629, 0.923205, 1.13253", \
            "0.970302, 1.04027, 1.11442, 1.31333, 1.52232" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0228182, 0.0745237, 0.176098, 0.469397, 0.776649", \
            "0.0252787, 0.0757899, 0.176414, 0.469407, 0.776649", \
            "0.0316642, 0.0796362, 0.177475, 0.469602, 0.776749", \
            "0.0447305, 0.0889254, 0.180047, 0.470002, 0.777048", \
            "0.0525554, 0.0942446, 0.181441, 0.470294, 0.777143" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.131982, 0.186317, 0.252876, 0.42289, 0.598544", \
            "0.184315, 0.238412, 0.304966, 0.475066, 0.650722", \
            "0.302487, 0.356299, 0.422692, 0.592697, 0.768357", \
            "0.655109, 0.709133, 0.775707, 0.945383, 1.12098", \
            "1.0481, 1.1023, 1.16887, 1.33809, 1.51367" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0277568, 0.0710235, 0.148554, 0.378018, 0.621445", \
            "0.0276351, 0.0710396, 0.148591, 0.378038, 0.62145", \
            "0.0277623, 0.0711824, 0.148506, 0.377913, 0.621379", \
            "0.028582, 0.0722318, 0.149992, 0.377958, 0.621208", \
            "0.0292243, 0.07271, 0.150255, 0.377984, 0.621678" \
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
            "0.165583, 0.20806, 0.269902, 0.438743, 0.614252", \
            "0.207731, 0.250505, 0.312394, 0.481233, 0.656736", \
            "0.293763, 0.337977, 0.400089, 0.568979, 0.744497", \
            "0.45199, 0.500635, 0.563156, 0.732111, 0.907597", \
            "0.552172, 0.603898, 0.668626, 0.838212, 1.0136" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0175857, 0.0589654, 0.140437, 0.374053, 0.618097", \
            "0.0178081, 0.0591406, 0.140521, 0.374072, 0.618099", \
            "0.0193444, 0.0603451, 0.141039, 0.374309, 0.618246", \
            "0.0240103, 0.0647519, 0.142921, 0.375108, 0.6191", \
            "0.0268743, 0.0677, 0.145745, 0.376173, 0.619452" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0627795, 0.0631037, 0.0633946, 0.0635573, 0.0635836", \
            "0.0741409, 0.0741447, 0.0744032, 0.0746247, 0.0746781", \
            "0.106478, 0.105826, 0.105879, 0.106084, 0.106169", \
            "0.21834, 0.216436, 0.215833, 0.215698, 0.215722", \
            "0.350301, 0.347634, 0.34658, 0.345634, 0.345525" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0589793, 0.058943, 0.0592179, 0.0594336, 0.0594994", \
            "0.0703559, 0.0702794, 0.0705356, 0.0707759, 0.0708546", \
            "0.102329, 0.102148, 0.102349, 0.102602, 0.102702", \
            "0.212553, 0.212215, 0.21225, 0.212448, 0.212547", \
            "0.343063, 0.342626, 0.342562, 0.342215, 0.342278" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.333582, 0.334068, 0.334438, 0.334766, 0.334894", \
            "0.335946, 0.336414, 0.336782, 0.337105, 0.337233", \
            "0.361619, 0.36232, 0.362707, 0.363037, 0.363169", \
            "0.453812, 0.454098, 0.454316, 0.454416, 0.454571", \
            "0.549222, 0.549432, 0.550505, 0.550191, 0.549979" \
          );
        }
      }
    }
  }
}
