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
  default_max_transition : 0.3294;
  operating_conditions (itsel_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : itsel_slow_1p08V_125C;
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.0966, 0.3294");
    index_2 ("0.0186, 0.0966, 0.3294");
  }
  power_lut_template (passive_3) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.3294");
  }
  lu_table_template (mpw_constraint_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.0966, 0.3294");
  }
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294");
    index_2 ("0.001, 0.0234, 0.108");
  }
  power_lut_template (power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294");
    index_2 ("0.001, 0.0234, 0.108");
  }
  cell (dice_lat_x1) {
    area : 55.6416;
    cell_footprint : "dice_lat";
    cell_leakage_power : 1893.47;
    leakage_power () {
      value : 1729.32;
      when : "!D&G&!Q";
    }
    leakage_power () {
      value : 1730.64;
      when : "!D&!G&!Q";
    }
    leakage_power () {
      value : 2567.46;
      when : "D&!G&!Q";
    }
    leakage_power () {
      value : 1720.11;
      when : "D&G&Q";
    }
    leakage_power () {
      value : 1721.43;
      when : "D&!G&Q";
    }
    leakage_power () {
      value : 1891.9;
      when : "!D&!G&Q";
    }
    latch ("IQ", "IQN") {
      enable : "G";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.010751;
      rise_capacitance : 0.0107509;
      fall_capacitance : 0.0107511;
      max_transition : 0.3294;
      timing () {
        related_pin : "G";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.330247, 0.37147, 0.552994", \
            "0.386766, 0.426169, 0.597334", \
            "0.51892, 0.555515, 0.713146" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.415315, 0.465712, 0.608601", \
            "0.462027, 0.508394, 0.654731", \
            "0.56969, 0.61712, 0.762391" \
          );
        }
      }
      timing () {
        related_pin : "G";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "-0.281647, -0.326559, -0.464098", \
            "-0.338698, -0.381359, -0.517389", \
            "-0.475314, -0.512738, -0.646871" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "-0.378253, -0.42634, -0.54991", \
            "-0.425242, -0.471884, -0.596022", \
            "-0.53917, -0.586967, -0.711665" \
          );
        }
      }
      internal_power () {
        when : "!G";
        rise_power (passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.0124989, 0.0116013, 0.0112755" \
          );
        }
        fall_power (passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.0288816, 0.0279819, 0.0277286" \
          );
        }
      }
    }
    pin (G) {
      direction : input;
      clock : true;
      capacitance : 0.0110605;
      rise_capacitance : 0.0110601;
      fall_capacitance : 0.0110609;
      max_transition : 0.3294;
      timing () {
        related_pin : "G";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.201672, 0.295868, 0.551156" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "-0.00431647, -0.00431678, -0.00431671" \
          );
        }
        fall_power (passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.00431705, 0.00431685, 0.00431687" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "-0.00331065, -0.00331096, -0.00331091" \
          );
        }
        fall_power (passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.00331122, 0.00331102, 0.00331103" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      min_capacitance : 0.001;
      max_capacitance : 0.108;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.108");
          values ( \
            "0.376483, 0.504675, 0.877326", \
            "0.433338, 0.561358, 0.933964", \
            "0.571639, 0.700029, 1.07252" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.108");
          values ( \
            "0.0665263, 0.18832, 0.699745", \
            "0.0661173, 0.188171, 0.699715", \
            "0.0670384, 0.188526, 0.699725" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.108");
          values ( \
            "0.597972, 0.730862, 1.06002", \
            "0.646557, 0.779437, 1.1086", \
            "0.759689, 0.892618, 1.22172" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.108");
          values ( \
            "0.0813794, 0.181173, 0.57759", \
            "0.0813366, 0.181158, 0.577597", \
            "0.0812323, 0.181048, 0.577592" \
          );
        }
      }
      timing () {
        related_pin : "G";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.108");
          values ( \
            "0.290087, 0.417998, 0.79049", \
            "0.337516, 0.46585, 0.838387", \
            "0.491084, 0.621888, 0.994563" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.108");
          values ( \
            "0.0651727, 0.187878, 0.699727", \
            "0.0658193, 0.188307, 0.699737", \
            "0.0705336, 0.190829, 0.69994" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.108");
          values ( \
            "0.418747, 0.551781, 0.88111", \
            "0.470643, 0.603601, 0.93289", \
            "0.635658, 0.768179, 1.09727" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.108");
          values ( \
            "0.0813324, 0.181069, 0.57756", \
            "0.081212, 0.181049, 0.577572", \
            "0.080606, 0.180878, 0.577536" \
          );
        }
      }
      internal_power () {
        related_pin : "G";
        rise_power (power_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.108");
          values ( \
            "0.0446936, 0.0449505, 0.0427573", \
            "0.0467132, 0.0469444, 0.0457976", \
            "0.0567854, 0.0569172, 0.0568921" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.108");
          values ( \
            "0.0392501, 0.0393445, 0.039645", \
            "0.0414046, 0.0415058, 0.0418033", \
            "0.0514359, 0.0515293, 0.0518033" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.108");
          values ( \
            "0.0563213, 0.0565228, 0.0534632", \
            "0.0562291, 0.0564324, 0.0547413", \
            "0.0601471, 0.0603222, 0.0602493" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.108");
          values ( \
            "0.0871694, 0.0872569, 0.0875895", \
            "0.0869103, 0.0870007, 0.087301", \
            "0.0872521, 0.0873586, 0.0876291" \
          );
        }
      }
    }
  }
}
