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
    cell_leakage_power : 2753.41;
    leakage_power () {
      value : 1998.11;
      when : "!CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 2394.29;
      when : "!CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 2657.47;
      when : "!CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 2129.73;
      when : "!CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 3513.77;
      when : "!CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 3273.31;
      when : "!CLK&D&RESET_B&Q";
    }
    leakage_power () {
      value : 2182.71;
      when : "CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 2578.89;
      when : "CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 3195.9;
      when : "CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 2314.33;
      when : "CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 3344.54;
      when : "CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 3457.91;
      when : "CLK&D&RESET_B&Q";
    }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : input;
      capacitance : 0.00547846;
      rise_capacitance : 0.00543122;
      fall_capacitance : 0.0055257;
      max_transition : 2.5074;
      rise_capacitance_range (0.00466548, 0.00611612);
      fall_capacitance_range (0.00420496, 0.00595595);
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.682207, 0.40419, 0.285871, 0.282907", \
            "0.886279, 0.608712, 0.478383, 0.458079", \
            "1.18806, 0.91416, 0.782481, 0.738765", \
            "1.59684, 1.32058, 1.19003, 1.15815" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.618722, 0.377152, 0.332309, 0.342139", \
            "0.837471, 0.592176, 0.540851, 0.549331", \
            "1.09853, 0.848589, 0.785364, 0.792794", \
            "1.40454, 1.1506, 1.07393, 1.07786" \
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
            "-0.155895, -0.188655, -0.231943, -0.279065", \
            "-0.364835, -0.383759, -0.416765, -0.453535", \
            "-0.624345, -0.665712, -0.707205, -0.733611", \
            "-0.94248, -1.04233, -1.11029, -1.15569" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.203149, -0.238825, -0.288779, -0.340261", \
            "-0.418872, -0.449356, -0.49708, -0.547568", \
            "-0.638893, -0.694684, -0.74126, -0.790712", \
            "-0.877258, -0.972406, -1.02608, -1.07526" \
          );
        }
      }
      internal_power () {
        when : "!CLK&!RESET_B&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.00418991, -0.00419419, -0.00420452, -0.00421903, -0.00422376" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0042179, 0.0042139, 0.00421633, 0.00422001, 0.00422156" \
          );
        }
      }
      internal_power () {
        when : "!CLK&RESET_B&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.039825, 0.0395605, 0.0408711, 0.0504012, 0.063463" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.054071, 0.0535501, 0.053615, 0.0566837, 0.0614442" \
          );
        }
      }
      internal_power () {
        when : "CLK&RESET_B&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0058692, 0.00529881, 0.00508387, 0.00612011, 0.00819004" \
          );
        }
      }
      internal_power () {
        when : "CLK&RESET_B&Q";
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0160655, 0.0153491, 0.0151264, 0.0162046, 0.0183077" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0118434, 0.011491, 0.0117086, 0.0146056, 0.0189048" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0247848, 0.0243711, 0.0243192, 0.0257028, 0.0279911" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00745133;
      rise_capacitance : 0.00726035;
      fall_capacitance : 0.00764232;
      max_transition : 2.5074;
      rise_capacitance_range (0.00641724, 0.00791365);
      fall_capacitance_range (0.00681983, 0.00807301);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.155781, 0.865914, 2.0439, 3.99453" \
          );
        }
        fall_constraint (mpw_constraint_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.62868, 0.784587, 1.89189, 3.71152" \
          );
        }
      }
      internal_power () {
        when : "!D&RESET_B&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.000204389, -0.000555092, -0.00069868, -7.40238e-05, 0.00121069" \
          );
        }
      }
      internal_power () {
        when : "!D&RESET_B&Q";
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0447689, 0.0443901, 0.0447196, 0.0474306, 0.051053" \
          );
        }
      }
      internal_power () {
        when : "D&RESET_B&!Q";
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0462768, 0.0459107, 0.0462994, 0.0490534, 0.0526833" \
          );
        }
      }
      internal_power () {
        when : "D&RESET_B&Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.00128817, -0.0016449, -0.00178628, -0.00115799, 0.000128072" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0115362, 0.011128, 0.0110582, 0.0117174, 0.0129914" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.000746281, -0.0011, -0.00124248, -0.000616009, 0.000669382" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0344453, 0.0340631, 0.034289, 0.0363376, 0.039181" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0112632;
      rise_capacitance : 0.0114794;
      fall_capacitance : 0.011047;
      max_transition : 2.5074;
      rise_capacitance_range (0.0105617, 0.0124432);
      fall_capacitance_range (0.0102275, 0.0116727);
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.698468, 0.420841, 0.32357, 0.352371", \
            "0.889422, 0.611346, 0.497038, 0.51086", \
            "1.15609, 0.880102, 0.750395, 0.728488", \
            "1.5249, 1.24735, 1.11779, 1.08553" \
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
            "-0.32728, -0.256196, -0.281989, -0.341418", \
            "-0.518315, -0.440966, -0.449157, -0.498962", \
            "-0.775444, -0.696682, -0.686893, -0.712411", \
            "-1.12044, -1.04828, -1.04382, -1.06451" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.216207, 0.806358, 1.8927, 3.69142" \
          );
        }
      }
      internal_power () {
        when : "!CLK&!D&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.00635065, -0.00667737, -0.00683193, -0.00645729, -0.00560207" \
          );
        }
      }
      internal_power () {
        when : "!CLK&D&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0375783, 0.0370714, 0.0378016, 0.0447433, 0.0558931" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0625013, 0.061848, 0.0626256, 0.0680156, 0.07488" \
          );
        }
      }
      internal_power () {
        when : "CLK&D&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00227414, 0.00146874, 0.000993621, 0.00177408, 0.00412132" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.01777, 0.0172336, 0.0174412, 0.0212009, 0.0275764" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0625013, 0.061848, 0.0626256, 0.0680156, 0.07488" \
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
            "0.183438, 0.304797, 0.486415, 0.983447, 1.50105", \
            "0.238502, 0.359926, 0.541672, 1.03887, 1.55648", \
            "0.374277, 0.499557, 0.681554, 1.1789, 1.69664", \
            "0.80535, 0.946743, 1.12886, 1.62572, 2.14353", \
            "1.28938, 1.44514, 1.62689, 2.12284, 2.64051" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0501226, 0.176781, 0.424091, 1.13297, 1.87387", \
            "0.0512199, 0.177155, 0.424121, 1.13294, 1.874", \
            "0.0584518, 0.18032, 0.424862, 1.13302, 1.87398", \
            "0.0837997, 0.192056, 0.427746, 1.13341, 1.8743", \
            "0.104354, 0.202695, 0.429962, 1.13387, 1.87462" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.300281, 0.425778, 0.587441, 1.01222, 1.45251", \
            "0.360503, 0.485905, 0.647573, 1.07241, 1.51273", \
            "0.509336, 0.634486, 0.796054, 1.22097, 1.66135", \
            "0.96716, 1.09245, 1.25391, 1.67835, 2.11858", \
            "1.46608, 1.59177, 1.75326, 2.17798, 2.61797" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.06456, 0.166384, 0.356931, 0.916989, 1.50734", \
            "0.0645025, 0.166418, 0.356955, 0.916992, 1.50727", \
            "0.0645546, 0.166564, 0.356902, 0.916972, 1.50728", \
            "0.0655712, 0.167121, 0.357041, 0.916336, 1.50665", \
            "0.0667074, 0.167554, 0.357072, 0.916368, 1.50622" \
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
            "0.291752, 0.390114, 0.54381, 0.96687, 1.40688", \
            "0.338893, 0.43748, 0.591166, 1.0142, 1.45417", \
            "0.450598, 0.549992, 0.703672, 1.12665, 1.56662", \
            "0.717428, 0.822706, 0.977279, 1.40019, 1.84021", \
            "0.91295, 1.02365, 1.17828, 1.60212, 2.04208" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0386664, 0.139877, 0.340355, 0.907023, 1.49788", \
            "0.0389342, 0.139975, 0.340377, 0.907024, 1.49793", \
            "0.0400711, 0.140469, 0.340509, 0.907063, 1.4979", \
            "0.0486706, 0.144733, 0.342707, 0.907968, 1.49842", \
            "0.0559172, 0.14916, 0.34426, 0.909404, 1.4995" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.020133, 0.0205628, 0.0205523, 0.0207556, 0.020512", \
            "0.0213101, 0.0216611, 0.0217275, 0.0219243, 0.0217388", \
            "0.0253738, 0.0255823, 0.0257361, 0.0259148, 0.0258546", \
            "0.0405845, 0.0404682, 0.040585, 0.0407236, 0.0407868", \
            "0.0585616, 0.0581737, 0.0581918, 0.0582939, 0.0583696" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0177146, 0.0179649, 0.0181836, 0.0183303, 0.0183714", \
            "0.0184299, 0.018675, 0.0188898, 0.0190442, 0.0190894", \
            "0.0223145, 0.0225277, 0.0227298, 0.0229006, 0.0229559", \
            "0.0373288, 0.0374858, 0.0376584, 0.0378262, 0.0378975", \
            "0.0550176, 0.0551417, 0.055283, 0.0554484, 0.0555127" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0879463, 0.0883446, 0.0885625, 0.0887953, 0.0888652", \
            "0.086844, 0.0872351, 0.0874517, 0.087686, 0.0877542", \
            "0.0888365, 0.0892139, 0.0894297, 0.0896745, 0.0897415", \
            "0.101273, 0.101718, 0.101792, 0.102097, 0.102164", \
            "0.113507, 0.113899, 0.114113, 0.114152, 0.114357" \
          );
        }
      }
    }
  }
}
