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
      capacitance : 0.00668128;
      rise_capacitance : 0.00677417;
      fall_capacitance : 0.0065884;
      max_transition : 2.5074;
      rise_capacitance_range (0.0059818, 0.00740763);
      fall_capacitance_range (0.00591114, 0.00723363);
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
            "0.296497, 0.612347, 1.13967, 2.03661", \
            "0.496221, 0.79547, 1.30236, 2.14233", \
            "0.705804, 0.984715, 1.45732, 2.24807", \
            "0.92645, 1.19077, 1.65334, 2.43309" \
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
            "-0.216733, -0.469421, -0.829764, -1.36258", \
            "-0.456022, -0.706142, -1.06219, -1.60047", \
            "-0.767784, -1.02345, -1.41858, -1.99696", \
            "-1.20399, -1.45509, -1.89123, -2.57846" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.271429, -0.536417, -0.891746, -1.42867", \
            "-0.478355, -0.741873, -1.10093, -1.64012", \
            "-0.690309, -0.945979, -1.30236, -1.85158", \
            "-0.913235, -1.16434, -1.53439, -2.10269" \
          );
        }
      }
      internal_power () {
        when : "!G&!Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00861315, 0.00767795, 0.00749501, 0.00751679, 0.00804005, 0.00960296, 0.0133246" \
          );
        }
      }
      internal_power () {
        when : "!G&Q";
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0213551, 0.0204776, 0.0203306, 0.020387, 0.0208999, 0.0224222, 0.0260891" \
          );
        }
      }
      internal_power () {
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00861315, 0.00767795, 0.00749501, 0.00751679, 0.00804005, 0.00960296, 0.0133246" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0213551, 0.0204776, 0.0203306, 0.020387, 0.0208999, 0.0224222, 0.0260891" \
          );
        }
      }
    }
    pin (G) {
      direction : input;
      clock : true;
      capacitance : 0.00769087;
      rise_capacitance : 0.00733001;
      fall_capacitance : 0.00805173;
      max_transition : 2.5074;
      rise_capacitance_range (0.00652091, 0.00759905);
      fall_capacitance_range (0.00716525, 0.00828227);
      timing () {
        related_pin : "G";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.193309, 0.864174, 2.03788, 3.99849" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00431614, -0.00431677, -0.00431678, -0.00431593, -0.00429667, -0.00431623, -0.00431445" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00431719, 0.00431686, 0.00431686, 0.0043168, 0.00431296, 0.00431681, 0.00431661" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00331032, -0.00331096, -0.00331097, -0.00331036, -0.00329567, -0.00331054, -0.00330917" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00331138, 0.00331103, 0.00331103, 0.00331099, 0.00330816, 0.00331098, 0.00331084" \
          );
        }
      }
      internal_power () {
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00381323, -0.00381387, -0.00381387, -0.00381314, -0.00379617, -0.00381338, -0.00381181" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00381428, 0.00381395, 0.00381394, 0.0038139, 0.00381056, 0.00381389, 0.00381373" \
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
            "0.293067, 0.413068, 0.481908, 0.593833, 0.780483, 1.09124, 1.60894", \
            "0.346503, 0.466427, 0.535239, 0.647156, 0.833817, 1.1446, 1.66231", \
            "0.392668, 0.512709, 0.581509, 0.693423, 0.880095, 1.19089, 1.70862", \
            "0.480417, 0.601346, 0.670109, 0.782004, 0.968687, 1.27952, 1.79728", \
            "0.636968, 0.76026, 0.828973, 0.940798, 1.12748, 1.43834, 1.95616", \
            "0.900355, 1.02774, 1.09646, 1.2082, 1.39479, 1.70566, 2.22354", \
            "1.33838, 1.47143, 1.54, 1.65145, 1.83778, 2.14862, 2.66647" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0529031, 0.175218, 0.266508, 0.422638, 0.688001, 1.13235, 1.8735", \
            "0.0526564, 0.17517, 0.266476, 0.422613, 0.687989, 1.13235, 1.8735", \
            "0.0529849, 0.1753, 0.266535, 0.422633, 0.687989, 1.13235, 1.8735", \
            "0.0546205, 0.175862, 0.266775, 0.422724, 0.688015, 1.13235, 1.8735", \
            "0.058588, 0.17727, 0.267424, 0.422973, 0.688121, 1.13242, 1.87354", \
            "0.0652961, 0.179488, 0.268564, 0.423402, 0.688324, 1.13261, 1.87368", \
            "0.0742845, 0.18249, 0.269825, 0.423906, 0.688988, 1.13283, 1.87398" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.44256, 0.56402, 0.626494, 0.724143, 0.884046, 1.1488, 1.58908", \
            "0.489343, 0.610818, 0.673285, 0.770927, 0.930825, 1.19558, 1.63587", \
            "0.528188, 0.649676, 0.712134, 0.809765, 0.969652, 1.2344, 1.6747", \
            "0.595512, 0.717081, 0.779525, 0.877128, 1.037, 1.30173, 1.74203", \
            "0.705916, 0.82759, 0.890016, 0.987593, 1.14742, 1.41214, 1.85244", \
            "0.871183, 0.992747, 1.05531, 1.15291, 1.31271, 1.57738, 2.01766", \
            "1.09648, 1.21798, 1.2805, 1.37816, 1.53817, 1.80275, 2.24305" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0649018, 0.1645, 0.23498, 0.356119, 0.564839, 0.91759, 1.50792", \
            "0.064881, 0.164503, 0.23499, 0.356129, 0.564847, 0.917592, 1.50792", \
            "0.0648496, 0.164471, 0.23498, 0.35613, 0.56485, 0.917596, 1.50792", \
            "0.0647687, 0.164446, 0.234971, 0.356127, 0.564856, 0.9176, 1.50793", \
            "0.0645321, 0.164484, 0.235029, 0.356143, 0.564882, 0.917619, 1.50794", \
            "0.0641489, 0.164465, 0.235067, 0.356265, 0.564907, 0.91767, 1.50795", \
            "0.0638118, 0.164371, 0.235051, 0.356639, 0.565091, 0.917825, 1.5075" \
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
            "0.935951, 1.06692, 1.13543, 1.24674, 1.43306, 1.74387, 2.26178", \
            "1.5186, 1.65568, 1.72374, 1.83455, 2.02027, 2.33081, 2.84861" \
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
            "0.0761561, 0.183981, 0.271082, 0.42447, 0.688811, 1.13286, 1.87383", \
            "0.0882616, 0.188317, 0.272885, 0.425227, 0.689338, 1.13326, 1.87422" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.320116, 0.44176, 0.504297, 0.601953, 0.761813, 1.02651, 1.46676", \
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
            "0.0656559, 0.164887, 0.235214, 0.356038, 0.564768, 0.917099, 1.50667" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0399636, 0.0402605, 0.0403432, 0.0401141, 0.0405485, 0.0405331, 0.0402782", \
            "0.0401529, 0.0404489, 0.0405415, 0.0404154, 0.0407393, 0.040751, 0.040554", \
            "0.0415149, 0.0417955, 0.0418923, 0.0418463, 0.0420879, 0.0421208, 0.0419754", \
            "0.0451002, 0.045358, 0.0454534, 0.0454928, 0.0456477, 0.045707, 0.0456405", \
            "0.0533315, 0.0535397, 0.0536257, 0.0537111, 0.0535644, 0.0538939, 0.0539137", \
            "0.0703552, 0.0705187, 0.0705804, 0.0706562, 0.0707224, 0.0708282, 0.070897", \
            "0.104622, 0.104675, 0.104723, 0.104805, 0.104823, 0.104876, 0.104966" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0642516, 0.0644694, 0.0645707, 0.064681, 0.0647726, 0.0648498, 0.0649076", \
            "0.0640753, 0.0642928, 0.0643932, 0.0645, 0.0645928, 0.0646688, 0.0647265", \
            "0.0642681, 0.0644912, 0.0645916, 0.0646958, 0.0647879, 0.0648626, 0.0649192", \
            "0.064921, 0.0651625, 0.0652639, 0.0653654, 0.065455, 0.065527, 0.0655812", \
            "0.0669807, 0.067257, 0.0673596, 0.0674573, 0.0675465, 0.0676129, 0.0676638", \
            "0.0719301, 0.0721906, 0.072312, 0.0724189, 0.0725055, 0.0725738, 0.0726226", \
            "0.0811873, 0.0814749, 0.081579, 0.0816224, 0.0817346, 0.0818315, 0.0818387" \
          );
        }
      }
      internal_power () {
        related_pin : "G";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0329085, 0.0332641, 0.0333659, 0.0332267, 0.0335502, 0.0335334, 0.0332885", \
            "0.0350663, 0.0353801, 0.0354836, 0.0354236, 0.0356751, 0.0356887, 0.0355029", \
            "0.0383381, 0.0386056, 0.0387063, 0.0386973, 0.0389039, 0.0389414, 0.0388065", \
            "0.0450448, 0.0452368, 0.0453265, 0.0453748, 0.045524, 0.0455911, 0.0455353", \
            "0.0577181, 0.0577865, 0.0578537, 0.0579286, 0.0577835, 0.0581187, 0.0581502", \
            "0.080743, 0.0807081, 0.0807292, 0.080773, 0.0808158, 0.0809227, 0.0810011", \
            "0.122991, 0.122732, 0.122732, 0.122818, 0.122798, 0.122805, 0.122901" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0296161, 0.029842, 0.029957, 0.0300674, 0.0301591, 0.0302258, 0.0302709", \
            "0.0321548, 0.0323812, 0.0324931, 0.0326026, 0.0326957, 0.0327652, 0.032813", \
            "0.0354856, 0.0357026, 0.0358101, 0.0359186, 0.0360138, 0.036087, 0.0361385", \
            "0.0421988, 0.0423979, 0.042498, 0.0426045, 0.0427024, 0.0427816, 0.0428395", \
            "0.0548131, 0.054974, 0.0550606, 0.0551575, 0.0552546, 0.0553402, 0.0554066", \
            "0.0776628, 0.0778722, 0.0779263, 0.0779937, 0.0780729, 0.0781535, 0.0782269", \
            "0.119643, 0.119773, 0.119837, 0.119999, 0.120002, 0.120047, 0.120098" \
          );
        }
      }
    }
  }
}
