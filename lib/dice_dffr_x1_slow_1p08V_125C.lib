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
  cell (dice_dffr_x1) {
    area : 154.829;
    cell_footprint : "dice_dffr";
    cell_leakage_power : 4608.96;
    leakage_power () {
      value : 3328.98;
      when : "!CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 3940.43;
      when : "!CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 4809.33;
      when : "!CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 3540.45;
      when : "!CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 5809.57;
      when : "!CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 5671.2;
      when : "!CLK&D&RESET_B&Q";
    }
    leakage_power () {
      value : 3513.58;
      when : "CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 4125.03;
      when : "CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 5701.5;
      when : "CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 3725.05;
      when : "CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 5286.61;
      when : "CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 5855.79;
      when : "CLK&D&RESET_B&Q";
    }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : input;
      capacitance : 0.011866;
      rise_capacitance : 0.0117768;
      fall_capacitance : 0.0119553;
      max_transition : 2.5074;
      rise_capacitance_range (0.0103565, 0.0131089);
      fall_capacitance_range (0.00964464, 0.0127602);
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.879816, 0.572798, 0.386986, 0.345395", \
            "1.08338, 0.77681, 0.577082, 0.51958", \
            "1.40276, 1.09942, 0.889464, 0.794018", \
            "1.86112, 1.56, 1.35229, 1.24788" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.874051, 0.603188, 0.48826, 0.461511", \
            "1.09917, 0.826661, 0.705756, 0.675787", \
            "1.41235, 1.13555, 0.999416, 0.967497", \
            "1.81525, 1.53801, 1.38199, 1.34276" \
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
            "-0.179321, -0.230824, -0.275025, -0.31876", \
            "-0.387433, -0.418875, -0.453684, -0.49131", \
            "-0.695942, -0.71611, -0.74062, -0.758527", \
            "-1.0926, -1.13135, -1.18096, -1.20371" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.324047, -0.344774, -0.385573, -0.429054", \
            "-0.5479, -0.561893, -0.601175, -0.642814", \
            "-0.842785, -0.857228, -0.894037, -0.93624", \
            "-1.17861, -1.22547, -1.26796, -1.31061" \
          );
        }
      }
      internal_power () {
        when : "!CLK&!RESET_B&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.0084773, -0.00849088, -0.00850673, -0.00852963, -0.0085368" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00851582, 0.00852282, 0.00852648, 0.00853189, 0.00853402" \
          );
        }
      }
      internal_power () {
        when : "!CLK&RESET_B&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0954901, 0.0950421, 0.0972639, 0.114004, 0.137692" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.135573, 0.13496, 0.135607, 0.141267, 0.150256" \
          );
        }
      }
      internal_power () {
        when : "CLK&RESET_B&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0113594, 0.0104114, 0.0100043, 0.0116226, 0.0149989" \
          );
        }
      }
      internal_power () {
        when : "CLK&RESET_B&Q";
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0313649, 0.030177, 0.0297878, 0.0315741, 0.035103" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0274329, 0.0268435, 0.0271915, 0.03218, 0.0397882" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0584845, 0.0578867, 0.0579737, 0.0604578, 0.0646312" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0137823;
      rise_capacitance : 0.0134135;
      fall_capacitance : 0.0141511;
      max_transition : 2.5074;
      rise_capacitance_range (0.0121691, 0.0141043);
      fall_capacitance_range (0.0128413, 0.0147209);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.166542, 0.865904, 2.02073, 3.97193" \
          );
        }
        fall_constraint (mpw_constraint_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.824374, 0.783059, 1.91093, 3.70391" \
          );
        }
      }
      internal_power () {
        when : "!D&RESET_B&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.0016384, -0.00189668, -0.00203565, -0.00156345, -0.000444194" \
          );
        }
      }
      internal_power () {
        when : "!D&RESET_B&Q";
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0995773, 0.0992601, 0.100008, 0.105492, 0.112254" \
          );
        }
      }
      internal_power () {
        when : "D&RESET_B&!Q";
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.107573, 0.107204, 0.107913, 0.113367, 0.120223" \
          );
        }
      }
      internal_power () {
        when : "D&RESET_B&Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.00183603, -0.00209791, -0.00223364, -0.00175996, -0.000640438" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0176735, 0.0173079, 0.0172302, 0.017765, 0.0188801" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.00173721, -0.00199729, -0.00213464, -0.00166171, -0.000542316" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0762738, 0.0759147, 0.076368, 0.0801874, 0.0851139" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0217358;
      rise_capacitance : 0.02222;
      fall_capacitance : 0.0212516;
      max_transition : 2.5074;
      rise_capacitance_range (0.0208441, 0.0236435);
      fall_capacitance_range (0.0200524, 0.0220675);
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.884694, 0.581076, 0.474678, 0.537423", \
            "1.07787, 0.775333, 0.645266, 0.688035", \
            "1.35722, 1.05632, 0.89259, 0.884414", \
            "1.7627, 1.46285, 1.28462, 1.23258" \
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
            "-0.428965, -0.355938, -0.418073, -0.518629", \
            "-0.620972, -0.542844, -0.580218, -0.66684", \
            "-0.896888, -0.806257, -0.806177, -0.857846", \
            "-1.28265, -1.19112, -1.1745, -1.19538" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.314839, 0.785722, 1.93037, 3.71892" \
          );
        }
      }
      internal_power () {
        when : "!CLK&!D&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.00624914, -0.0065511, -0.00680855, -0.00652081, -0.00551355" \
          );
        }
      }
      internal_power () {
        when : "!CLK&D&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0925846, 0.0922162, 0.0938959, 0.106456, 0.12608" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.150173, 0.150104, 0.152787, 0.163093, 0.175354" \
          );
        }
      }
      internal_power () {
        when : "CLK&D&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00595745, 0.00510064, 0.00453171, 0.0056678, 0.00915279" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0462194, 0.0457455, 0.0463788, 0.0530147, 0.0639496" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.150173, 0.150104, 0.152787, 0.163093, 0.175354" \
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
            "0.195077, 0.320749, 0.503815, 1.00095, 1.51853", \
            "0.251706, 0.377681, 0.560887, 1.05817, 1.57581", \
            "0.391701, 0.521765, 0.705484, 1.20292, 1.72063", \
            "0.826978, 0.972558, 1.1574, 1.65442, 2.17213", \
            "1.31831, 1.47716, 1.66253, 2.15892, 2.67657" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0524768, 0.179855, 0.42534, 1.13254, 1.87353", \
            "0.0538415, 0.180348, 0.425433, 1.13268, 1.87354", \
            "0.0609171, 0.183844, 0.426452, 1.13264, 1.87355", \
            "0.0834461, 0.19575, 0.430169, 1.1333, 1.87392", \
            "0.10079, 0.205924, 0.432854, 1.13363, 1.87427" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.319357, 0.451222, 0.615249, 1.04051, 1.4808", \
            "0.378039, 0.509834, 0.673889, 1.0992, 1.53951", \
            "0.531272, 0.662743, 0.826728, 1.25215, 1.69251", \
            "0.995924, 1.12756, 1.29144, 1.71639, 2.15663", \
            "1.50422, 1.63647, 1.8004, 2.22552, 2.66553" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0678052, 0.170359, 0.358706, 0.916281, 1.50624", \
            "0.0677095, 0.17043, 0.358773, 0.916291, 1.5062", \
            "0.0676281, 0.170504, 0.358822, 0.916321, 1.50623", \
            "0.0687268, 0.171353, 0.359039, 0.915768, 1.50563", \
            "0.0701701, 0.171782, 0.359245, 0.915801, 1.50527" \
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
            "0.398486, 0.500914, 0.655115, 1.07827, 1.51833", \
            "0.448592, 0.551213, 0.705456, 1.1286, 1.56864", \
            "0.577169, 0.680304, 0.834584, 1.25771, 1.69774", \
            "0.935696, 1.04387, 1.19916, 1.62247, 2.06222", \
            "1.22474, 1.33916, 1.4952, 1.9186, 2.35873" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0418624, 0.141794, 0.340362, 0.906435, 1.49727", \
            "0.0420407, 0.141928, 0.340426, 0.90644, 1.49737", \
            "0.0426253, 0.142327, 0.340595, 0.906498, 1.49727", \
            "0.0491648, 0.14633, 0.342349, 0.907399, 1.49788", \
            "0.0568644, 0.150594, 0.344262, 0.908576, 1.49857" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0391928, 0.0395704, 0.0395367, 0.0397585, 0.0395111", \
            "0.0414832, 0.0417933, 0.0418354, 0.0420433, 0.0418538", \
            "0.0497696, 0.0499418, 0.0500782, 0.0502551, 0.0501908", \
            "0.0792885, 0.079154, 0.0792596, 0.0793801, 0.0794399", \
            "0.113856, 0.113483, 0.113483, 0.113569, 0.113633" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0362545, 0.0364586, 0.036663, 0.0368058, 0.0368464", \
            "0.0385926, 0.0387929, 0.0389935, 0.039142, 0.039186", \
            "0.0469482, 0.0471228, 0.0473098, 0.0474723, 0.0475255", \
            "0.0764747, 0.0765937, 0.0767595, 0.0769061, 0.0769738", \
            "0.110933, 0.111018, 0.111137, 0.111287, 0.111337" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.215379, 0.215703, 0.215842, 0.216172, 0.216275", \
            "0.213988, 0.214411, 0.214537, 0.21487, 0.214972", \
            "0.21599, 0.216409, 0.216495, 0.216847, 0.216946", \
            "0.238729, 0.239119, 0.239118, 0.239563, 0.239649", \
            "0.265658, 0.265998, 0.266234, 0.266186, 0.266507" \
          );
        }
      }
    }
  }
}
