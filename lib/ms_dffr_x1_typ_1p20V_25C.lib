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
    cell_leakage_power : 627.312;
    leakage_power () {
      value : 546.688;
      when : "!CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 553.602;
      when : "!CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 602.132;
      when : "!CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 548.462;
      when : "!CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 722.625;
      when : "!CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 697.127;
      when : "!CLK&D&RESET_B&Q";
    }
    leakage_power () {
      value : 577.766;
      when : "CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 584.681;
      when : "CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 683.597;
      when : "CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 579.541;
      when : "CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 703.318;
      when : "CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 728.205;
      when : "CLK&D&RESET_B&Q";
    }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : input;
      capacitance : 0.00581178;
      rise_capacitance : 0.00578226;
      fall_capacitance : 0.0058413;
      max_transition : 2.5074;
      rise_capacitance_range (0.00482876, 0.00665634);
      fall_capacitance_range (0.00436364, 0.00631039);
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.413248, 0.206791, 0.175363, 0.205333", \
            "0.60938, 0.403073, 0.351566, 0.365271", \
            "0.859042, 0.651985, 0.604869, 0.614166", \
            "1.17658, 0.962756, 0.922517, 0.956687" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.381169, 0.217252, 0.214144, 0.245814", \
            "0.575383, 0.403415, 0.396124, 0.427644", \
            "0.769374, 0.588081, 0.574656, 0.607566", \
            "0.978317, 0.788883, 0.77087, 0.803458" \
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
            "-0.09453, -0.136, -0.168452, -0.211731", \
            "-0.285572, -0.322761, -0.342383, -0.372889", \
            "-0.485947, -0.564261, -0.596187, -0.625174", \
            "-0.731631, -0.866168, -0.915702, -0.968803" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.129083, -0.171431, -0.208988, -0.252134", \
            "-0.311604, -0.355901, -0.391209, -0.43344", \
            "-0.462194, -0.534127, -0.569285, -0.612994", \
            "-0.625229, -0.727607, -0.765315, -0.809341" \
          );
        }
      }
      internal_power () {
        when : "!CLK&!RESET_B&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.005331, -0.0053397, -0.00537028, -0.00536382, -0.00536475" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00535835, 0.00535604, 0.00537594, 0.00536057, 0.00536096" \
          );
        }
      }
      internal_power () {
        when : "!CLK&RESET_B&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.049446, 0.0495693, 0.053455, 0.073973, 0.0999578" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0677226, 0.0671184, 0.0678384, 0.0751447, 0.0843166" \
          );
        }
      }
      internal_power () {
        when : "CLK&RESET_B&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00680753, 0.0061496, 0.00630489, 0.00967354, 0.0152128" \
          );
        }
      }
      internal_power () {
        when : "CLK&RESET_B&Q";
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0197153, 0.0189291, 0.0191816, 0.0228235, 0.02872" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0144325, 0.0141322, 0.0151736, 0.0219891, 0.0312546" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0309321, 0.0304679, 0.0307986, 0.0344429, 0.0394659" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00778499;
      rise_capacitance : 0.00757822;
      fall_capacitance : 0.00799175;
      max_transition : 2.5074;
      rise_capacitance_range (0.00668984, 0.00833932);
      fall_capacitance_range (0.0072119, 0.0083985);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.10325, 0.848505, 2.02154, 3.96003" \
          );
        }
        fall_constraint (mpw_constraint_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.382452, 0.787111, 1.87594, 3.69026" \
          );
        }
      }
      internal_power () {
        when : "!D&RESET_B&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.000493687, -0.000916697, -0.000862725, 0.00116583, 0.00468147" \
          );
        }
      }
      internal_power () {
        when : "!D&RESET_B&Q";
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0563301, 0.0560721, 0.0572612, 0.0630576, 0.0707712" \
          );
        }
      }
      internal_power () {
        when : "D&RESET_B&!Q";
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0583433, 0.0581293, 0.0594084, 0.0652536, 0.0730353" \
          );
        }
      }
      internal_power () {
        when : "D&RESET_B&Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.00183438, -0.00226264, -0.00219735, -0.000170593, 0.00334708" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0142425, 0.0138464, 0.0140445, 0.0162467, 0.0198439" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.00116403, -0.00158967, -0.00153004, 0.000497619, 0.00401428" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0433075, 0.0430254, 0.0439292, 0.0485519, 0.0549275" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0118186;
      rise_capacitance : 0.0120407;
      fall_capacitance : 0.0115966;
      max_transition : 2.5074;
      rise_capacitance_range (0.010978, 0.0131495);
      fall_capacitance_range (0.0106957, 0.0123139);
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.423743, 0.22072, 0.209072, 0.259954", \
            "0.596363, 0.389745, 0.353508, 0.391902", \
            "0.812945, 0.6049, 0.558357, 0.576116", \
            "1.09543, 0.883594, 0.843895, 0.872044" \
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
            "-0.196991, -0.165394, -0.198488, -0.259194", \
            "-0.368582, -0.324857, -0.340393, -0.390626", \
            "-0.571328, -0.531063, -0.539878, -0.574766", \
            "-0.837755, -0.804334, -0.824905, -0.870636" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.140097, 0.790568, 1.86694, 3.67478" \
          );
        }
      }
      internal_power () {
        when : "!CLK&!D&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.00833969, -0.00874092, -0.00875837, -0.00742423, -0.00498378" \
          );
        }
      }
      internal_power () {
        when : "!CLK&D&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0463547, 0.0461138, 0.0485706, 0.065296, 0.0897578" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0784231, 0.078062, 0.0802975, 0.0920975, 0.106644" \
          );
        }
      }
      internal_power () {
        when : "CLK&D&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00205065, 0.00102548, 0.000841534, 0.0044673, 0.0117343" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0216051, 0.021128, 0.0223061, 0.0319088, 0.0465665" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0784231, 0.078062, 0.0802975, 0.0920975, 0.106644" \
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
            "0.117448, 0.194426, 0.310328, 0.627637, 0.957939", \
            "0.16787, 0.245475, 0.36147, 0.678923, 1.00928", \
            "0.286005, 0.368062, 0.484162, 0.801646, 1.13207", \
            "0.658155, 0.75345, 0.868996, 1.18568, 1.51612", \
            "1.08873, 1.1935, 1.30848, 1.62399, 1.95413" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0316298, 0.113155, 0.27369, 0.732411, 1.21215", \
            "0.0334692, 0.113848, 0.273788, 0.732409, 1.21212", \
            "0.0411011, 0.117339, 0.274613, 0.732505, 1.21215", \
            "0.0613405, 0.127971, 0.277421, 0.732971, 1.21252", \
            "0.0757846, 0.1356, 0.279206, 0.733219, 1.21264" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.187868, 0.26592, 0.364007, 0.618414, 0.88166", \
            "0.245125, 0.323042, 0.421135, 0.675606, 0.938879", \
            "0.375717, 0.453408, 0.551361, 0.805774, 1.06908", \
            "0.765644, 0.843618, 0.94163, 1.19575, 1.45884", \
            "1.20341, 1.28157, 1.37976, 1.634, 1.89713" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0400576, 0.102536, 0.216864, 0.553366, 0.908933", \
            "0.0400123, 0.102562, 0.21688, 0.553372, 0.908934", \
            "0.0401381, 0.102688, 0.216773, 0.553252, 0.908879", \
            "0.0410384, 0.103381, 0.217408, 0.552913, 0.908476", \
            "0.0418684, 0.103747, 0.218171, 0.553398, 0.908518" \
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
            "0.186939, 0.24752, 0.339681, 0.592646, 0.85568", \
            "0.229433, 0.290285, 0.382445, 0.635387, 0.898413", \
            "0.317993, 0.380188, 0.472435, 0.725356, 0.988359", \
            "0.494314, 0.56193, 0.655149, 0.907996, 1.17035", \
            "0.613713, 0.684829, 0.779133, 1.03236, 1.29528" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0241959, 0.0850918, 0.205407, 0.546867, 0.903002", \
            "0.0245369, 0.0852193, 0.205436, 0.546868, 0.903002", \
            "0.0263699, 0.0861625, 0.205774, 0.546978, 0.903049", \
            "0.0333233, 0.0907678, 0.20782, 0.548018, 0.903954", \
            "0.0375275, 0.0936831, 0.209637, 0.549106, 0.904922" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0254598, 0.0259656, 0.0261742, 0.0256373, 0.0245769", \
            "0.028051, 0.0284003, 0.0286443, 0.0282739, 0.0273042", \
            "0.036231, 0.0362841, 0.0364924, 0.0364397, 0.0357487", \
            "0.0655606, 0.0649488, 0.0649961, 0.0650858, 0.0650256", \
            "0.101046, 0.0999025, 0.099699, 0.0997277, 0.0997562" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0223979, 0.0226795, 0.022955, 0.0231405, 0.0231927", \
            "0.0245725, 0.0248328, 0.0251024, 0.0253047, 0.0253654", \
            "0.0325296, 0.0327281, 0.0329732, 0.0331984, 0.0332752", \
            "0.0612015, 0.0613238, 0.0615359, 0.0617258, 0.061818", \
            "0.095788, 0.0958583, 0.0960067, 0.0961829, 0.0962561" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.110597, 0.111149, 0.111431, 0.111645, 0.111725", \
            "0.109899, 0.110442, 0.110719, 0.11093, 0.11101", \
            "0.115744, 0.116417, 0.116705, 0.116922, 0.117005", \
            "0.137844, 0.138385, 0.138463, 0.138747, 0.138881", \
            "0.159403, 0.159831, 0.160172, 0.160234, 0.160365" \
          );
        }
      }
    }
  }
}
