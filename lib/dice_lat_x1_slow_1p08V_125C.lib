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
      capacitance : 0.00667032;
      rise_capacitance : 0.0067661;
      fall_capacitance : 0.00657454;
      max_transition : 2.5074;
      rise_capacitance_range (0.00598901, 0.00739163);
      fall_capacitance_range (0.00588855, 0.0072152);
      timing () {
        related_pin : "G";
        sdf_edges : both_edges;
        timing_type : setup_falling;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.255953, 0.56138, 1.09629, 2.00414", \
            "0.487027, 0.774626, 1.27388, 2.11208", \
            "0.807379, 1.07173, 1.55876, 2.39455", \
            "1.24286, 1.49407, 1.97654, 2.8468" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.296316, 0.610156, 1.14151, 2.03142", \
            "0.496892, 0.797688, 1.29908, 2.13813", \
            "0.705904, 0.983736, 1.45621, 2.25059", \
            "0.930432, 1.19224, 1.65183, 2.43259" \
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
            "-0.216895, -0.470651, -0.825545, -1.36129", \
            "-0.453876, -0.706575, -1.06102, -1.59886", \
            "-0.770917, -1.02211, -1.41598, -1.99626", \
            "-1.20337, -1.45591, -1.89417, -2.5819" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.272284, -0.536232, -0.891557, -1.42911", \
            "-0.479845, -0.740907, -1.09762, -1.63392", \
            "-0.689941, -0.942437, -1.305, -1.84926", \
            "-0.914604, -1.16276, -1.5409, -2.10854" \
          );
        }
      }
      internal_power () {
        when : "!G&!Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00861158, 0.00767856, 0.00749557, 0.00751685, 0.00804014, 0.00960339, 0.0133363" \
          );
        }
      }
      internal_power () {
        when : "!G&Q";
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0213577, 0.020478, 0.0203313, 0.0203882, 0.0208998, 0.022422, 0.0260982" \
          );
        }
      }
      internal_power () {
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00861158, 0.00767856, 0.00749557, 0.00751685, 0.00804014, 0.00960339, 0.0133363" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0213577, 0.020478, 0.0203313, 0.0203882, 0.0208998, 0.022422, 0.0260982" \
          );
        }
      }
    }
    pin (G) {
      direction : input;
      clock : true;
      capacitance : 0.00764865;
      rise_capacitance : 0.0072904;
      fall_capacitance : 0.00800691;
      max_transition : 2.5074;
      rise_capacitance_range (0.00650273, 0.00757239);
      fall_capacitance_range (0.00710754, 0.00824584);
      timing () {
        related_pin : "G";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.192498, 0.862453, 2.03659, 3.98779" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00430529, -0.00430432, -0.00430429, -0.00430362, -0.00428432, -0.00430374, -0.00430198" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00430635, 0.00430441, 0.00430438, 0.0043045, 0.0043006, 0.00430431, 0.00430412" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00329769, -0.00329694, -0.00329691, -0.00329645, -0.00328177, -0.00329649, -0.00329514" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00329648, 0.00329701, 0.00329699, 0.00329712, 0.00329417, 0.00329693, 0.00329678" \
          );
        }
      }
      internal_power () {
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00380149, -0.00380063, -0.0038006, -0.00380003, -0.00378305, -0.00380011, -0.00379856" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00380142, 0.00380071, 0.00380068, 0.00380081, 0.00379739, 0.00380062, 0.00380045" \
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
            "0.293042, 0.413045, 0.481885, 0.593812, 0.780461, 1.09122, 1.60897", \
            "0.346505, 0.46643, 0.535245, 0.647162, 0.833822, 1.1446, 1.66235", \
            "0.392651, 0.512702, 0.581504, 0.693414, 0.880088, 1.19088, 1.70866", \
            "0.480402, 0.601293, 0.670065, 0.781956, 0.968643, 1.27947, 1.79726", \
            "0.636941, 0.760218, 0.82892, 0.940728, 1.1274, 1.43828, 1.95612", \
            "0.90033, 1.02761, 1.09627, 1.20795, 1.39456, 1.70545, 2.22334", \
            "1.33834, 1.47125, 1.5397, 1.65129, 1.83777, 2.14861, 2.66646" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.05291, 0.175232, 0.266524, 0.42265, 0.688013, 1.13246, 1.8736", \
            "0.0526711, 0.17519, 0.26649, 0.422626, 0.688, 1.1326, 1.87366", \
            "0.0529992, 0.175319, 0.266554, 0.422651, 0.688008, 1.13258, 1.87366", \
            "0.0546565, 0.17587, 0.266811, 0.42277, 0.688042, 1.13261, 1.87368", \
            "0.0585897, 0.177346, 0.267386, 0.423108, 0.688181, 1.13257, 1.87367", \
            "0.0652902, 0.179441, 0.269059, 0.423511, 0.688606, 1.13272, 1.8738", \
            "0.0743074, 0.18247, 0.269786, 0.423965, 0.688988, 1.13283, 1.87398" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.44253, 0.564022, 0.626495, 0.724146, 0.884049, 1.1488, 1.58913", \
            "0.489327, 0.610803, 0.673272, 0.770916, 0.930812, 1.19556, 1.6359", \
            "0.528154, 0.649652, 0.712114, 0.809747, 0.969635, 1.23438, 1.6747", \
            "0.59547, 0.717037, 0.779481, 0.877091, 1.03696, 1.30169, 1.74201", \
            "0.70588, 0.827501, 0.889933, 0.987506, 1.14734, 1.41206, 1.85237", \
            "0.87114, 0.992613, 1.05514, 1.15294, 1.31266, 1.57735, 2.01766", \
            "1.09642, 1.21784, 1.28033, 1.37804, 1.53815, 1.80273, 2.24303" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0649037, 0.164518, 0.234998, 0.35613, 0.564847, 0.917598, 1.5081", \
            "0.0648919, 0.164517, 0.235002, 0.356141, 0.564855, 0.9176, 1.50802", \
            "0.0648692, 0.164493, 0.235002, 0.356147, 0.564862, 0.917606, 1.50814", \
            "0.0647892, 0.16447, 0.234985, 0.356174, 0.564876, 0.917627, 1.50813", \
            "0.0645228, 0.16463, 0.235015, 0.356184, 0.564914, 0.917657, 1.50814", \
            "0.0641504, 0.164496, 0.235204, 0.35661, 0.564931, 0.917717, 1.5081", \
            "0.0638108, 0.16454, 0.235029, 0.356648, 0.565091, 0.917825, 1.5075" \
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
            "0.234908, 0.355291, 0.424173, 0.536076, 0.722664, 1.03336, 1.55105", \
            "0.283789, 0.404551, 0.47342, 0.585332, 0.771964, 1.08271, 1.60044", \
            "0.335771, 0.457212, 0.526072, 0.637976, 0.824642, 1.13542, 1.65318", \
            "0.434901, 0.55806, 0.626894, 0.738739, 0.925389, 1.23622, 1.75405", \
            "0.6151, 0.741349, 0.810048, 0.921743, 1.10834, 1.41919, 1.93704", \
            "0.936358, 1.0672, 1.13565, 1.24703, 1.43334, 1.74411, 2.26205", \
            "1.51844, 1.65538, 1.72339, 1.83431, 2.02017, 2.33071, 2.8485" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.052584, 0.175187, 0.266502, 0.422649, 0.688012, 1.13259, 1.87362", \
            "0.0534245, 0.175589, 0.266684, 0.42269, 0.688014, 1.13246, 1.87361", \
            "0.0549756, 0.17625, 0.267013, 0.422803, 0.688038, 1.13261, 1.87367", \
            "0.0587721, 0.177826, 0.267842, 0.423116, 0.688142, 1.13265, 1.87363", \
            "0.0658563, 0.180652, 0.269301, 0.423701, 0.688444, 1.13273, 1.87377", \
            "0.0761661, 0.184209, 0.271421, 0.424457, 0.688839, 1.13292, 1.87397", \
            "0.0882739, 0.188262, 0.272761, 0.425375, 0.689332, 1.13326, 1.87422" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.320075, 0.441724, 0.504264, 0.60192, 0.761781, 1.02647, 1.46676", \
            "0.375069, 0.496644, 0.559166, 0.656825, 0.816697, 1.08141, 1.52172", \
            "0.430961, 0.552385, 0.614879, 0.71254, 0.87243, 1.13717, 1.5775", \
            "0.536275, 0.657444, 0.719872, 0.817487, 0.977376, 1.24214, 1.6825", \
            "0.723704, 0.844678, 0.906988, 1.0045, 1.1643, 1.42901, 1.86936", \
            "1.05128, 1.17221, 1.23455, 1.33207, 1.49164, 1.75622, 2.19646", \
            "1.63828, 1.75934, 1.82164, 1.91913, 2.0789, 2.34336, 2.7834" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0648422, 0.164427, 0.234921, 0.356093, 0.564838, 0.917597, 1.50806", \
            "0.0647985, 0.16444, 0.234943, 0.356112, 0.564849, 0.917599, 1.508", \
            "0.0646837, 0.164441, 0.234941, 0.356113, 0.564849, 0.917604, 1.50799", \
            "0.0645839, 0.1644, 0.234918, 0.356058, 0.564797, 0.917579, 1.50814", \
            "0.0646181, 0.164472, 0.234922, 0.355888, 0.564546, 0.917373, 1.50801", \
            "0.0649806, 0.164946, 0.235128, 0.356229, 0.56431, 0.917018, 1.50741", \
            "0.0656562, 0.165054, 0.235265, 0.356388, 0.56477, 0.9171, 1.50667" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0399617, 0.0402584, 0.0403425, 0.0401178, 0.0405463, 0.0405297, 0.040274", \
            "0.040155, 0.0404518, 0.0405452, 0.040422, 0.0407417, 0.0407526, 0.0405548", \
            "0.0415132, 0.0417976, 0.0418953, 0.0418515, 0.0420895, 0.0421212, 0.0419746", \
            "0.0450998, 0.0453585, 0.0454542, 0.0454948, 0.0456468, 0.0457043, 0.0456352", \
            "0.0533292, 0.0535429, 0.0536271, 0.0537135, 0.0535669, 0.0538899, 0.0539044", \
            "0.0703537, 0.0705191, 0.0705759, 0.0706493, 0.0707146, 0.0708129, 0.070873", \
            "0.104624, 0.104676, 0.104719, 0.104814, 0.104821, 0.104874, 0.104964" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0642495, 0.0644709, 0.0645721, 0.0646825, 0.0647746, 0.0648513, 0.0649093", \
            "0.0640753, 0.064292, 0.0643924, 0.0644991, 0.0645918, 0.0646678, 0.0647256", \
            "0.0642664, 0.0644898, 0.0645902, 0.0646947, 0.0647865, 0.0648612, 0.0649177", \
            "0.0649191, 0.0651614, 0.0652632, 0.0653639, 0.0654537, 0.0655256, 0.0655798", \
            "0.0669793, 0.0672557, 0.0673576, 0.0674563, 0.0675443, 0.0676106, 0.0676616", \
            "0.0719285, 0.0721931, 0.0723126, 0.0724141, 0.0725004, 0.0725671, 0.0726158", \
            "0.0811897, 0.081479, 0.0815764, 0.0816345, 0.0817335, 0.0818306, 0.0818377" \
          );
        }
      }
      internal_power () {
        related_pin : "G";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0329192, 0.033275, 0.0333775, 0.0332413, 0.0335605, 0.0335427, 0.0332975", \
            "0.0350787, 0.0353928, 0.0354966, 0.0354389, 0.0356871, 0.0356997, 0.0355134", \
            "0.0383525, 0.0386215, 0.0387215, 0.0387142, 0.0389185, 0.0389541, 0.0388182", \
            "0.045058, 0.0452507, 0.0453404, 0.0453898, 0.0455366, 0.0456018, 0.0455432", \
            "0.0577422, 0.0578073, 0.0578744, 0.0579492, 0.0578039, 0.0581335, 0.0581594", \
            "0.0807842, 0.0807458, 0.0807666, 0.0808063, 0.0808475, 0.0809466, 0.0810175", \
            "0.123006, 0.122744, 0.122735, 0.122829, 0.122802, 0.122809, 0.122905" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0296264, 0.0298519, 0.0299672, 0.0300775, 0.0301691, 0.0302358, 0.0302809", \
            "0.0321678, 0.0323948, 0.0325067, 0.0326162, 0.0327093, 0.0327787, 0.0328265", \
            "0.0354997, 0.035718, 0.0358255, 0.0359341, 0.0360293, 0.0361024, 0.0361541", \
            "0.0422128, 0.0424139, 0.0425141, 0.0426197, 0.0427179, 0.042797, 0.0428549", \
            "0.054836, 0.0549972, 0.0550828, 0.0551805, 0.0552776, 0.0553627, 0.0554287", \
            "0.0777048, 0.0779132, 0.0779634, 0.0780276, 0.0781066, 0.078187, 0.0782599", \
            "0.119658, 0.119785, 0.119841, 0.120013, 0.120006, 0.120051, 0.120103" \
          );
        }
      }
    }
  }
}
