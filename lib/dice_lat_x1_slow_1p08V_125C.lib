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
    area : 55.6416;
    cell_footprint : "dice_lat";
    cell_leakage_power : 1900.86;
    leakage_power () {
      value : 1730.64;
      when : "!D&!G&!Q";
    }
    leakage_power () {
      value : 1891.88;
      when : "!D&!G&Q";
    }
    leakage_power () {
      value : 1737.65;
      when : "!D&G&!Q";
    }
    leakage_power () {
      value : 2576.67;
      when : "D&!G&!Q";
    }
    leakage_power () {
      value : 1730.64;
      when : "D&!G&Q";
    }
    leakage_power () {
      value : 1737.65;
      when : "D&G&Q";
    }
    latch ("IQ", "IQN") {
      enable : "G";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.00668062;
      rise_capacitance : 0.00677343;
      fall_capacitance : 0.0065878;
      max_transition : 2.5074;
      rise_capacitance_range (0.00598178, 0.00740376);
      fall_capacitance_range (0.00591119, 0.00722459);
      timing () {
        related_pin : "G";
        sdf_edges : both_edges;
        timing_type : setup_falling;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.255476, 0.563216, 1.09318, 2.01017", \
            "0.487287, 0.773138, 1.27137, 2.1159", \
            "0.806521, 1.06994, 1.55803, 2.39344", \
            "1.24364, 1.49474, 1.97052, 2.84279" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.296497, 0.612347, 1.13966, 2.0366", \
            "0.49622, 0.795471, 1.30236, 2.14233", \
            "0.705803, 0.984715, 1.45732, 2.24806", \
            "0.92645, 1.19077, 1.65333, 2.43308" \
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
            "-0.216733, -0.469421, -0.822015, -1.36258", \
            "-0.456022, -0.706142, -1.06219, -1.60047", \
            "-0.767783, -1.02345, -1.41858, -1.99696", \
            "-1.20399, -1.4551, -1.89123, -2.57846" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.271429, -0.536418, -0.891742, -1.42866", \
            "-0.478354, -0.741874, -1.10093, -1.64012", \
            "-0.690308, -0.945978, -1.30237, -1.85157", \
            "-0.913235, -1.16434, -1.53439, -2.10268" \
          );
        }
      }
      internal_power () {
        when : "!G&!Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00861307, 0.0076779, 0.00749498, 0.00751678, 0.00804005, 0.00960297, 0.0133246" \
          );
        }
      }
      internal_power () {
        when : "!G&Q";
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0213548, 0.0204774, 0.0203304, 0.0203869, 0.0208997, 0.0224221, 0.026089" \
          );
        }
      }
      internal_power () {
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00861307, 0.0076779, 0.00749498, 0.00751678, 0.00804005, 0.00960297, 0.0133246" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0213548, 0.0204774, 0.0203304, 0.0203869, 0.0208997, 0.0224221, 0.026089" \
          );
        }
      }
    }
    pin (G) {
      direction : input;
      clock : true;
      capacitance : 0.00765796;
      rise_capacitance : 0.00729675;
      fall_capacitance : 0.00801916;
      max_transition : 2.5074;
      rise_capacitance_range (0.00648796, 0.00757655);
      fall_capacitance_range (0.00713231, 0.00825323);
      timing () {
        related_pin : "G";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.193278, 0.863852, 2.03661, 3.99858" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00430366, -0.00430428, -0.00430429, -0.00430344, -0.00428413, -0.00430373, -0.00430196" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0043047, 0.00430437, 0.00430436, 0.00430431, 0.00430048, 0.00430431, 0.00430412" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00329626, -0.0032969, -0.00329691, -0.0032963, -0.0032816, -0.00329648, -0.00329513" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00329732, 0.00329698, 0.00329698, 0.00329694, 0.00329412, 0.00329693, 0.00329679" \
          );
        }
      }
      internal_power () {
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00379996, -0.00380059, -0.0038006, -0.00379987, -0.00378287, -0.00380011, -0.00379855" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00380101, 0.00380067, 0.00380067, 0.00380062, 0.0037973, 0.00380062, 0.00380045" \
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
            "0.293063, 0.413063, 0.481903, 0.593827, 0.780478, 1.09124, 1.60893", \
            "0.346501, 0.466424, 0.535236, 0.647152, 0.833814, 1.14459, 1.6623", \
            "0.392668, 0.512707, 0.581507, 0.693421, 0.880093, 1.19089, 1.70862", \
            "0.480417, 0.601344, 0.670107, 0.782002, 0.968685, 1.27952, 1.79728", \
            "0.636968, 0.760258, 0.828971, 0.940796, 1.12747, 1.43834, 1.95616", \
            "0.900354, 1.02774, 1.09646, 1.2082, 1.39479, 1.70566, 2.22354", \
            "1.33838, 1.47142, 1.54, 1.65144, 1.83777, 2.14861, 2.66646" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0529022, 0.175217, 0.266507, 0.422637, 0.688, 1.13235, 1.8735", \
            "0.0526554, 0.175169, 0.266475, 0.422612, 0.687989, 1.13235, 1.8735", \
            "0.0529842, 0.175299, 0.266534, 0.422632, 0.687989, 1.13235, 1.8735", \
            "0.0546202, 0.175861, 0.266775, 0.422724, 0.688015, 1.13235, 1.8735", \
            "0.0585877, 0.177268, 0.267423, 0.422973, 0.688121, 1.13242, 1.87354", \
            "0.0652955, 0.179486, 0.268563, 0.423402, 0.688324, 1.13261, 1.87368", \
            "0.0742835, 0.182488, 0.269824, 0.423905, 0.688988, 1.13283, 1.87398" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.44255, 0.564009, 0.626482, 0.724131, 0.884035, 1.14879, 1.58907", \
            "0.489331, 0.610806, 0.673272, 0.770914, 0.930812, 1.19556, 1.63586", \
            "0.528174, 0.649661, 0.712119, 0.809751, 0.969638, 1.23438, 1.67468", \
            "0.595498, 0.717067, 0.779511, 0.877113, 1.03698, 1.30172, 1.74202", \
            "0.705903, 0.827577, 0.890002, 0.98758, 1.14741, 1.41213, 1.85242", \
            "0.87117, 0.992734, 1.0553, 1.1529, 1.3127, 1.57736, 2.01765", \
            "1.09647, 1.21796, 1.28048, 1.37814, 1.53815, 1.80273, 2.24303" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0649013, 0.164499, 0.23498, 0.356119, 0.564839, 0.91759, 1.50792", \
            "0.0648799, 0.164503, 0.23499, 0.356129, 0.564847, 0.917592, 1.50792", \
            "0.0648482, 0.164476, 0.234979, 0.35613, 0.56485, 0.917596, 1.50792", \
            "0.0647676, 0.164445, 0.234971, 0.356127, 0.564856, 0.9176, 1.50793", \
            "0.064531, 0.164484, 0.235029, 0.356143, 0.564882, 0.917619, 1.50794", \
            "0.0641478, 0.164465, 0.235066, 0.356266, 0.564907, 0.91767, 1.50795", \
            "0.0638115, 0.16437, 0.23505, 0.356639, 0.565091, 0.917825, 1.5075" \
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
            "0.234939, 0.355308, 0.424194, 0.536097, 0.722686, 1.03338, 1.55102", \
            "0.2838, 0.404555, 0.473423, 0.585338, 0.771969, 1.08271, 1.60039", \
            "0.33579, 0.457218, 0.526081, 0.637988, 0.824645, 1.13543, 1.65315", \
            "0.434918, 0.558096, 0.626929, 0.738779, 0.925431, 1.23626, 1.75405", \
            "0.61512, 0.741433, 0.810165, 0.921829, 1.10842, 1.41928, 1.93712", \
            "0.936393, 1.06737, 1.13588, 1.24719, 1.4335, 1.74431, 2.26222", \
            "1.5185, 1.65558, 1.72363, 1.83445, 2.02017, 2.33071, 2.8485" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0525727, 0.175158, 0.266486, 0.422634, 0.688, 1.13235, 1.8735", \
            "0.053411, 0.175567, 0.266669, 0.422678, 0.688003, 1.13235, 1.8735", \
            "0.0549596, 0.176231, 0.266996, 0.422787, 0.688022, 1.13235, 1.8735", \
            "0.0587718, 0.177795, 0.267795, 0.423093, 0.688117, 1.13237, 1.87351", \
            "0.0658555, 0.180431, 0.269174, 0.423666, 0.688379, 1.13253, 1.87358", \
            "0.0761542, 0.183974, 0.271094, 0.424478, 0.68881, 1.13286, 1.87383", \
            "0.0882633, 0.188311, 0.272869, 0.425234, 0.689332, 1.13326, 1.87422" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.320097, 0.441741, 0.504279, 0.601934, 0.761794, 1.02649, 1.46674", \
            "0.375075, 0.496637, 0.559158, 0.656815, 0.816689, 1.0814, 1.52167", \
            "0.430972, 0.55238, 0.614873, 0.712528, 0.872419, 1.13715, 1.57745", \
            "0.536292, 0.657465, 0.719892, 0.817501, 0.977393, 1.24216, 1.6825", \
            "0.723724, 0.844733, 0.907062, 1.00456, 1.16435, 1.42906, 1.86941", \
            "1.05131, 1.17233, 1.23468, 1.33209, 1.49175, 1.75633, 2.19652", \
            "1.63835, 1.75952, 1.82185, 1.91928, 2.0789, 2.34336, 2.7834" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0648322, 0.164408, 0.234908, 0.356083, 0.564828, 0.917588, 1.50792", \
            "0.0647883, 0.164428, 0.234931, 0.356101, 0.564839, 0.917591, 1.50792", \
            "0.0646884, 0.164406, 0.234918, 0.356094, 0.564838, 0.917593, 1.50792", \
            "0.0645792, 0.164363, 0.23487, 0.356017, 0.564773, 0.917558, 1.50791", \
            "0.0646199, 0.164501, 0.234761, 0.355848, 0.564518, 0.917336, 1.50778", \
            "0.064973, 0.164665, 0.235109, 0.355892, 0.564342, 0.916927, 1.50736", \
            "0.0656567, 0.164871, 0.23522, 0.35602, 0.56477, 0.9171, 1.50667" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0399613, 0.0402583, 0.0403409, 0.0401118, 0.0405462, 0.0405308, 0.0402759", \
            "0.0401508, 0.0404469, 0.0405394, 0.0404134, 0.0407373, 0.040749, 0.040552", \
            "0.0415131, 0.0417937, 0.0418905, 0.0418444, 0.0420861, 0.042119, 0.0419736", \
            "0.0450984, 0.0453562, 0.0454516, 0.0454911, 0.0456459, 0.0457052, 0.0456387", \
            "0.0533297, 0.053538, 0.053624, 0.0537093, 0.0535626, 0.0538921, 0.0539119", \
            "0.0703534, 0.070517, 0.0705787, 0.0706544, 0.0707207, 0.0708264, 0.0708952", \
            "0.10462, 0.104673, 0.104721, 0.104803, 0.104821, 0.104874, 0.104964" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0642506, 0.0644683, 0.0645696, 0.06468, 0.0647716, 0.0648488, 0.0649065", \
            "0.0640744, 0.0642918, 0.0643923, 0.064499, 0.0645918, 0.0646678, 0.0647255", \
            "0.0642671, 0.0644901, 0.0645905, 0.0646947, 0.0647869, 0.0648615, 0.0649182", \
            "0.06492, 0.0651615, 0.0652629, 0.0653644, 0.065454, 0.065526, 0.0655802", \
            "0.0669798, 0.0672561, 0.0673587, 0.0674565, 0.0675456, 0.067612, 0.067663", \
            "0.0719293, 0.0721898, 0.0723112, 0.0724181, 0.0725046, 0.072573, 0.0726218", \
            "0.0811864, 0.081474, 0.0815782, 0.0816216, 0.0817335, 0.0818306, 0.0818377" \
          );
        }
      }
      internal_power () {
        related_pin : "G";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0329199, 0.0332755, 0.0333773, 0.0332381, 0.0335616, 0.0335448, 0.0332999", \
            "0.0350781, 0.035392, 0.0354955, 0.0354354, 0.0356869, 0.0357005, 0.0355147", \
            "0.038352, 0.0386195, 0.0387202, 0.0387112, 0.0389178, 0.0389553, 0.0388204", \
            "0.0450587, 0.0452507, 0.0453404, 0.0453886, 0.0455379, 0.045605, 0.0455492", \
            "0.0577423, 0.0578106, 0.0578777, 0.0579526, 0.0578071, 0.0581427, 0.0581742", \
            "0.0807859, 0.0807509, 0.080772, 0.0808157, 0.0808584, 0.0809654, 0.0810438", \
            "0.122995, 0.122736, 0.122736, 0.122821, 0.122802, 0.122809, 0.122905" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.029627, 0.0298528, 0.0299679, 0.0300783, 0.03017, 0.0302367, 0.0302818", \
            "0.032167, 0.0323934, 0.0325053, 0.0326148, 0.0327079, 0.0327774, 0.0328252", \
            "0.0355001, 0.0357171, 0.0358246, 0.0359331, 0.0360283, 0.0361015, 0.036153", \
            "0.0422133, 0.0424124, 0.0425125, 0.042619, 0.0427169, 0.0427961, 0.042854", \
            "0.0548378, 0.0549987, 0.0550852, 0.0551821, 0.0552792, 0.0553649, 0.0554312", \
            "0.077706, 0.0779156, 0.0779697, 0.0780369, 0.0781161, 0.0781968, 0.0782701", \
            "0.119647, 0.119777, 0.119841, 0.120003, 0.120006, 0.120051, 0.120103" \
          );
        }
      }
    }
  }
}
