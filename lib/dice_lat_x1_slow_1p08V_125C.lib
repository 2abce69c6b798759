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
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 2.5074");
    index_2 ("0.0186, 0.51636, 2.5074");
  }
  power_lut_template (passive_7) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  lu_table_template (mpw_constraint_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 2.5074");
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
      capacitance : 0.00693338;
      rise_capacitance : 0.00701322;
      fall_capacitance : 0.00685354;
      max_transition : 2.5074;
      rise_capacitance_range (0.00638055, 0.00780138);
      fall_capacitance_range (0.00638193, 0.00782293);
      timing () {
        related_pin : "G";
        sdf_edges : both_edges;
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.255197, 0.605897, 2.13482", \
            "0.531464, 0.839472, 2.2009", \
            "1.26943, 1.53646, 3.02068" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.289192, 0.632311, 2.11049", \
            "0.504796, 0.818967, 2.12371", \
            "0.929478, 1.19658, 2.39141" \
          );
        }
      }
      timing () {
        related_pin : "G";
        sdf_edges : both_edges;
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.216658, -0.47309, -1.28695", \
            "-0.491272, -0.750726, -1.60417", \
            "-1.22977, -1.49459, -2.59532" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.268729, -0.529169, -1.34508", \
            "-0.491399, -0.747757, -1.56975", \
            "-0.903005, -1.17083, -2.03478" \
          );
        }
      }
      internal_power () {
        when : "!G&!Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00861312, 0.00767795, 0.00749501, 0.0075171, 0.00805182, 0.00971381, 0.013595" \
          );
        }
      }
      internal_power () {
        when : "!G&Q";
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.021355, 0.0204776, 0.0203306, 0.0203868, 0.0208834, 0.0222163, 0.0254441" \
          );
        }
      }
      internal_power () {
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00861312, 0.00767795, 0.00749501, 0.0075171, 0.00805182, 0.00971381, 0.013595" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.021355, 0.0204776, 0.0203306, 0.0203868, 0.0208834, 0.0222163, 0.0254441" \
          );
        }
      }
    }
    pin (G) {
      direction : input;
      clock : true;
      capacitance : 0.00794662;
      rise_capacitance : 0.00758255;
      fall_capacitance : 0.00831069;
      max_transition : 2.5074;
      rise_capacitance_range (0.00720452, 0.00857549);
      fall_capacitance_range (0.00723596, 0.00919323);
      timing () {
        related_pin : "G";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.158003, 0.864174, 3.99849" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00431613, -0.00431677, -0.00431677, -0.00431421, -0.00425729, -0.00401344, -0.00362466" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00431716, 0.00431686, 0.00431686, 0.00431662, 0.00430008, 0.00416188, 0.00384438" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00331029, -0.00331096, -0.00331096, -0.00330907, -0.0032657, -0.00307837, -0.00277836" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00331136, 0.00331103, 0.00331103, 0.00331086, 0.00329865, 0.00319428, 0.00295191" \
          );
        }
      }
      internal_power () {
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00381321, -0.00381387, -0.00381387, -0.00381164, -0.0037615, -0.0035459, -0.00320151" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00381426, 0.00381395, 0.00381394, 0.00381374, 0.00379936, 0.00367808, 0.00339815" \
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
            "0.293067, 0.413068, 0.481908, 0.593831, 0.780325, 1.08836, 1.58997", \
            "0.346503, 0.466427, 0.535239, 0.647155, 0.833787, 1.14352, 1.6514", \
            "0.392668, 0.512709, 0.581509, 0.693423, 0.880089, 1.19048, 1.70237", \
            "0.480417, 0.601346, 0.670109, 0.782004, 0.968687, 1.27946, 1.79532", \
            "0.636968, 0.76026, 0.828973, 0.940798, 1.12748, 1.43834, 1.95598", \
            "0.900355, 1.02774, 1.09646, 1.2082, 1.39479, 1.70566, 2.22354", \
            "1.33839, 1.47144, 1.54, 1.65144, 1.83778, 2.14862, 2.66647" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0529031, 0.175218, 0.266508, 0.422638, 0.688002, 1.13235, 1.8735", \
            "0.0526564, 0.17517, 0.266476, 0.422613, 0.687989, 1.13235, 1.8735", \
            "0.0529849, 0.1753, 0.266535, 0.422633, 0.687989, 1.13235, 1.8735", \
            "0.0546205, 0.175862, 0.266775, 0.422724, 0.688015, 1.13235, 1.8735", \
            "0.058588, 0.17727, 0.267424, 0.422973, 0.688121, 1.13242, 1.87354", \
            "0.0652953, 0.179488, 0.268564, 0.423403, 0.688325, 1.13261, 1.87368", \
            "0.0742866, 0.182441, 0.269812, 0.423888, 0.688986, 1.13283, 1.87398" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.44256, 0.56402, 0.626494, 0.724112, 0.882813, 1.13455, 1.51255", \
            "0.489343, 0.610818, 0.673285, 0.770921, 0.930375, 1.18783, 1.58264", \
            "0.528188, 0.649675, 0.712134, 0.809764, 0.969479, 1.23006, 1.63706", \
            "0.595512, 0.717081, 0.779525, 0.877128, 1.03697, 1.30036, 1.72316", \
            "0.705916, 0.82759, 0.890016, 0.987593, 1.14742, 1.412, 1.84769", \
            "0.871184, 0.992748, 1.05532, 1.15291, 1.31271, 1.57737, 2.01736", \
            "1.09649, 1.21798, 1.2805, 1.37816, 1.53817, 1.80275, 2.24304" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0649018, 0.1645, 0.23498, 0.356122, 0.564878, 0.917673, 1.50796", \
            "0.064881, 0.164503, 0.23499, 0.35613, 0.564861, 0.917635, 1.50794", \
            "0.0648496, 0.164477, 0.23498, 0.356131, 0.564855, 0.917619, 1.50794", \
            "0.0647687, 0.164446, 0.234971, 0.356127, 0.564857, 0.917611, 1.50793", \
            "0.0645321, 0.164484, 0.235029, 0.356143, 0.564882, 0.917619, 1.50794", \
            "0.0641489, 0.164465, 0.235067, 0.356265, 0.564907, 0.91767, 1.50795", \
            "0.0638124, 0.164371, 0.235051, 0.356639, 0.565091, 0.917825, 1.5075" \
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
            "0.234937, 0.355308, 0.424194, 0.536097, 0.722686, 1.03338, 1.55102", \
            "0.28379, 0.404546, 0.473414, 0.585329, 0.77196, 1.0827, 1.60038", \
            "0.335748, 0.457177, 0.52604, 0.637947, 0.824604, 1.13539, 1.65311", \
            "0.434879, 0.558058, 0.62689, 0.738741, 0.925392, 1.23623, 1.75401", \
            "0.614937, 0.741245, 0.809981, 0.921645, 1.10824, 1.41909, 1.93694", \
            "0.935954, 1.06692, 1.13543, 1.24674, 1.43306, 1.74387, 2.26178", \
            "1.51861, 1.65569, 1.72375, 1.83455, 2.02027, 2.33082, 2.84861" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0525732, 0.17516, 0.266487, 0.422634, 0.688, 1.13235, 1.8735", \
            "0.053411, 0.175568, 0.26667, 0.422679, 0.688003, 1.13235, 1.8735", \
            "0.0549563, 0.176232, 0.266996, 0.422787, 0.688023, 1.13235, 1.8735", \
            "0.0587709, 0.177795, 0.267795, 0.423093, 0.688117, 1.13237, 1.8735", \
            "0.0658498, 0.180408, 0.26917, 0.423663, 0.688381, 1.13253, 1.87358", \
            "0.0761445, 0.183981, 0.271082, 0.42447, 0.688811, 1.13286, 1.87383", \
            "0.088267, 0.188318, 0.272885, 0.425226, 0.689338, 1.13326, 1.87422" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.320116, 0.44176, 0.504297, 0.601953, 0.761813, 1.0265, 1.46676", \
            "0.375084, 0.496647, 0.559167, 0.656825, 0.816698, 1.08141, 1.52168", \
            "0.430948, 0.552356, 0.61485, 0.712505, 0.872396, 1.13713, 1.57743", \
            "0.536273, 0.657446, 0.719874, 0.817482, 0.977374, 1.24214, 1.68248", \
            "0.723556, 0.844567, 0.906896, 1.00439, 1.16419, 1.4289, 1.86925", \
            "1.05089, 1.1719, 1.23426, 1.33166, 1.49133, 1.7559, 2.1961", \
            "1.63847, 1.75965, 1.82197, 1.91941, 2.07903, 2.34348, 2.78353" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0648335, 0.164409, 0.234908, 0.356083, 0.564828, 0.917588, 1.50792", \
            "0.0647896, 0.164428, 0.234931, 0.356101, 0.564839, 0.917591, 1.50792", \
            "0.0646903, 0.164407, 0.234917, 0.356094, 0.564838, 0.917593, 1.50792", \
            "0.0645797, 0.164362, 0.23487, 0.356018, 0.564773, 0.917559, 1.50791", \
            "0.0646191, 0.164495, 0.234745, 0.355846, 0.564515, 0.917338, 1.50778", \
            "0.0649737, 0.164622, 0.235069, 0.355858, 0.564329, 0.916932, 1.50736", \
            "0.065656, 0.164887, 0.235214, 0.356038, 0.564768, 0.917099, 1.50667" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0399635, 0.0402523, 0.0399815, 0.0355308, 0.0133711, -0.0451016, -0.153698", \
            "0.0401528, 0.0404441, 0.0402773, 0.0365112, 0.01559, -0.0429657, -0.154087", \
            "0.0415148, 0.0417931, 0.0417156, 0.0387111, 0.0196353, -0.0379355, -0.150819", \
            "0.0451001, 0.0453573, 0.0453763, 0.0435228, 0.0280878, -0.0263979, -0.141539", \
            "0.0533427, 0.0535469, 0.0536182, 0.0530325, 0.0440473, -0.000595585, -0.114401", \
            "0.0704666, 0.0705807, 0.0706331, 0.070641, 0.0684938, 0.045814, -0.0460562", \
            "0.104896, 0.104911, 0.104935, 0.104945, 0.104862, 0.101514, 0.0645278" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0642495, 0.0644628, 0.0645525, 0.0646929, 0.0656408, 0.0693486, 0.0762735", \
            "0.0640725, 0.0642891, 0.0643826, 0.0645032, 0.0653164, 0.0691939, 0.077774", \
            "0.0642661, 0.0644893, 0.0645859, 0.0646993, 0.0653795, 0.0691367, 0.078708", \
            "0.064919, 0.0651614, 0.0652622, 0.0653696, 0.0658286, 0.0689706, 0.0791617", \
            "0.0669592, 0.0672454, 0.0673524, 0.067457, 0.0676786, 0.0695155, 0.0782416", \
            "0.0717059, 0.0720643, 0.0722146, 0.0723543, 0.0724889, 0.0730493, 0.077525", \
            "0.0805046, 0.0809154, 0.0810922, 0.0812877, 0.081471, 0.0817064, 0.0826735" \
          );
        }
      }
      internal_power () {
        related_pin : "G";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0329085, 0.0332606, 0.0331577, 0.0299607, 0.0113197, -0.0429891, -0.150113", \
            "0.0350662, 0.0353782, 0.0353322, 0.0326537, 0.0151696, -0.0389021, -0.147855", \
            "0.038338, 0.0386044, 0.0385934, 0.0363203, 0.0198709, -0.0339309, -0.144689", \
            "0.0450457, 0.0452368, 0.0452685, 0.0437199, 0.0297115, -0.0222963, -0.135665", \
            "0.0577462, 0.0578056, 0.0578551, 0.0572646, 0.0483555, 0.00392478, -0.109676", \
            "0.080966, 0.0808317, 0.0808363, 0.0807798, 0.0781337, 0.052865, -0.0439796", \
            "0.1235, 0.123173, 0.123131, 0.123078, 0.122861, 0.117628, 0.0704836" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0296159, 0.0298412, 0.0299537, 0.0300362, 0.0299903, 0.0297571, 0.0294443", \
            "0.0321545, 0.0323808, 0.032491, 0.0325795, 0.0325524, 0.0323317, 0.0320117", \
            "0.0354852, 0.0357023, 0.0358088, 0.0359014, 0.0358918, 0.0356859, 0.035362", \
            "0.0421999, 0.0423982, 0.0424976, 0.0425957, 0.0426187, 0.0424509, 0.042127", \
            "0.0548517, 0.0550003, 0.0550792, 0.0551657, 0.0552252, 0.0551422, 0.0548531", \
            "0.0779668, 0.0780409, 0.0780728, 0.0781052, 0.0781368, 0.0781272, 0.0779575", \
            "0.12034, 0.120375, 0.120381, 0.120355, 0.120289, 0.120235, 0.120144" \
          );
        }
      }
    }
  }
}
