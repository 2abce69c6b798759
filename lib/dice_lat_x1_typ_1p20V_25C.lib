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
  default_max_transition : 0.3294;
  operating_conditions (itsel_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : itsel_typ_1p20V_25C;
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
    cell_leakage_power : 362.991;
    leakage_power () {
      value : 361.164;
      when : "!D&G&!Q";
    }
    leakage_power () {
      value : 365.031;
      when : "!D&!G&!Q";
    }
    leakage_power () {
      value : 427.063;
      when : "D&!G&!Q";
    }
    leakage_power () {
      value : 310.309;
      when : "D&G&Q";
    }
    leakage_power () {
      value : 314.176;
      when : "D&!G&Q";
    }
    leakage_power () {
      value : 400.203;
      when : "!D&!G&Q";
    }
    latch ("IQ", "IQN") {
      enable : "G";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0111348;
      rise_capacitance : 0.0111347;
      fall_capacitance : 0.0111349;
      max_transition : 0.3294;
      timing () {
        related_pin : "G";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.209582, 0.257433, 0.448522", \
            "0.258269, 0.303313, 0.482163", \
            "0.378507, 0.414621, 0.575447" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.265618, 0.314599, 0.46536", \
            "0.306954, 0.355767, 0.503776", \
            "0.398664, 0.444721, 0.587948" \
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
            "-0.182704, -0.230043, -0.35151", \
            "-0.233239, -0.278334, -0.399689", \
            "-0.351963, -0.392793, -0.517498" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "-0.245116, -0.29082, -0.406003", \
            "-0.288173, -0.333625, -0.449341", \
            "-0.381747, -0.427685, -0.543381" \
          );
        }
      }
      internal_power () {
        when : "!G";
        rise_power (passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.014778, 0.013703, 0.0139054" \
          );
        }
        fall_power (passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.0355376, 0.0345327, 0.0349703" \
          );
        }
      }
    }
    pin (G) {
      direction : input;
      clock : true;
      capacitance : 0.0112479;
      rise_capacitance : 0.0112476;
      fall_capacitance : 0.0112482;
      max_transition : 0.3294;
      timing () {
        related_pin : "G";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.129205, 0.224734, 0.458187" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "-0.00537425, -0.00537463, -0.00537135" \
          );
        }
        fall_power (passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.00537476, 0.00537471, 0.0053744" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "-0.0041326, -0.00413295, -0.00413038" \
          );
        }
        fall_power (passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.00413311, 0.004133, 0.00413279" \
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
            "0.235195, 0.316335, 0.555073", \
            "0.286607, 0.367429, 0.606111", \
            "0.409626, 0.491401, 0.729928" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.108");
          values ( \
            "0.0420878, 0.120773, 0.454206", \
            "0.0416055, 0.12058, 0.454181", \
            "0.0433354, 0.121303, 0.454228" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.108");
          values ( \
            "0.3713, 0.454539, 0.65477", \
            "0.415174, 0.498399, 0.698688", \
            "0.508446, 0.591708, 0.791948" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.108");
          values ( \
            "0.0506773, 0.112616, 0.351958", \
            "0.0506369, 0.112581, 0.351957", \
            "0.050415, 0.112439, 0.351943" \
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
            "0.181004, 0.261859, 0.500453", \
            "0.231125, 0.312534, 0.551172", \
            "0.372332, 0.456731, 0.695371" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.108");
          values ( \
            "0.0409935, 0.120434, 0.454195", \
            "0.0419834, 0.121034, 0.454223", \
            "0.0476463, 0.123898, 0.45449" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.108");
          values ( \
            "0.257529, 0.340859, 0.541281", \
            "0.312036, 0.395233, 0.595604", \
            "0.465477, 0.548205, 0.7483" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.108");
          values ( \
            "0.0506903, 0.11257, 0.351929", \
            "0.050491, 0.112516, 0.351937", \
            "0.0499903, 0.112338, 0.351816" \
          );
        }
      }
      internal_power () {
        related_pin : "G";
        rise_power (power_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.108");
          values ( \
            "0.0568943, 0.0571632, 0.0463441", \
            "0.062502, 0.0626986, 0.0530772", \
            "0.0826468, 0.0826256, 0.0762555" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.108");
          values ( \
            "0.0503116, 0.0503736, 0.0507042", \
            "0.0560686, 0.0561372, 0.0564596", \
            "0.0761662, 0.0762066, 0.0764931" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.108");
          values ( \
            "0.0703095, 0.0705011, 0.0561498", \
            "0.0715589, 0.0717479, 0.059329", \
            "0.0814974, 0.0816171, 0.0747448" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.108");
          values ( \
            "0.109459, 0.109519, 0.110233", \
            "0.109263, 0.109331, 0.109951", \
            "0.110409, 0.110517, 0.110961" \
          );
        }
      }
    }
  }
}
