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
    area : 70.1568;
    cell_footprint : "dice_lat";
    cell_leakage_power : 450.336;
    leakage_power () {
      value : 407.06;
      when : "!D&!G&!Q";
    }
    leakage_power () {
      value : 442.218;
      when : "!D&!G&Q";
    }
    leakage_power () {
      value : 451.745;
      when : "!D&G&!Q";
    }
    leakage_power () {
      value : 527.369;
      when : "D&!G&!Q";
    }
    leakage_power () {
      value : 414.47;
      when : "D&!G&Q";
    }
    leakage_power () {
      value : 459.155;
      when : "D&G&Q";
    }
    latch ("IQ", "IQN") {
      enable : "G";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0128066;
      rise_capacitance : 0.0128509;
      fall_capacitance : 0.0127623;
      max_transition : 2.5074;
      rise_capacitance_range (0.0112196, 0.0141674);
      fall_capacitance_range (0.0114788, 0.013981);
      timing () {
        related_pin : "G";
        sdf_edges : both_edges;
        timing_type : setup_falling;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.154302, 0.476398, 1.01318, 1.91216", \
            "0.362663, 0.650107, 1.12512, 1.92066", \
            "0.592348, 0.861708, 1.34202, 2.14484", \
            "0.889622, 1.15006, 1.65137, 2.51374" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.210142, 0.533784, 1.06244, 1.94067", \
            "0.390185, 0.688007, 1.16619, 1.95755", \
            "0.550942, 0.823588, 1.26667, 1.99779", \
            "0.722035, 0.979613, 1.40478, 2.10618" \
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
            "-0.129769, -0.375654, -0.682656, -1.14165", \
            "-0.339838, -0.584821, -0.898906, -1.36686", \
            "-0.566128, -0.822361, -1.18163, -1.70047", \
            "-0.860732, -1.12373, -1.55033, -2.16129" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.187136, -0.432209, -0.733459, -1.18954", \
            "-0.37218, -0.612461, -0.913556, -1.36848", \
            "-0.535153, -0.770934, -1.07489, -1.53184", \
            "-0.708364, -0.944089, -1.25939, -1.72657" \
          );
        }
      }
      internal_power () {
        when : "!G&!Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00806865, 0.00678966, 0.00670232, 0.0072695, 0.00929683, 0.0142637, 0.025572" \
          );
        }
      }
      internal_power () {
        when : "!G&Q";
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.032365, 0.0312472, 0.0313231, 0.032064, 0.0342833, 0.0393225, 0.0510219" \
          );
        }
      }
      internal_power () {
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00806865, 0.00678966, 0.00670232, 0.0072695, 0.00929683, 0.0142637, 0.025572" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.032365, 0.0312472, 0.0313231, 0.032064, 0.0342833, 0.0393225, 0.0510219" \
          );
        }
      }
    }
    pin (G) {
      direction : input;
      clock : true;
      capacitance : 0.00943632;
      rise_capacitance : 0.00903766;
      fall_capacitance : 0.00983498;
      max_transition : 2.5074;
      rise_capacitance_range (0.00836655, 0.00930103);
      fall_capacitance_range (0.00916927, 0.0100286);
      timing () {
        related_pin : "G";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.115869, 0.844073, 1.99836, 3.93108" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0057337, -0.00573466, -0.00573374, -0.00571155, -0.00573392, -0.00573132, -0.00572678" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0057349, 0.00573501, 0.00573504, 0.00573147, 0.00573516, 0.00573471, 0.00573379" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00400194, -0.00400328, -0.00400265, -0.00398697, -0.00400276, -0.00400093, -0.00399771" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00400319, 0.00400367, 0.00400364, 0.00400119, 0.00400375, 0.00400341, 0.00400323" \
          );
        }
      }
      internal_power () {
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00486782, -0.00486897, -0.0048682, -0.00484926, -0.00486834, -0.00486612, -0.00486224" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00486904, 0.00486934, 0.00486934, 0.00486633, 0.00486945, 0.00486906, 0.00486851" \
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
            "0.181287, 0.262101, 0.306303, 0.377807, 0.49691, 0.695203, 1.02555", \
            "0.228676, 0.309308, 0.353462, 0.424963, 0.544098, 0.742431, 1.07281", \
            "0.269597, 0.350685, 0.394805, 0.466291, 0.585436, 0.783792, 1.1142", \
            "0.340769, 0.423292, 0.467371, 0.538802, 0.657952, 0.856334, 1.18677", \
            "0.459545, 0.545015, 0.589074, 0.660342, 0.779493, 0.977877, 1.30835", \
            "0.644639, 0.734675, 0.778628, 0.84978, 0.968723, 1.16711, 1.49765", \
            "0.943637, 1.03969, 1.08357, 1.15415, 1.2731, 1.47114, 1.80157" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0362943, 0.114763, 0.172834, 0.273191, 0.444591, 0.731994, 1.21171", \
            "0.0361911, 0.114732, 0.172799, 0.273165, 0.44458, 0.731992, 1.21164", \
            "0.0370417, 0.114985, 0.172921, 0.27321, 0.444598, 0.731998, 1.21175", \
            "0.0392788, 0.115834, 0.173354, 0.27338, 0.444721, 0.732074, 1.21178", \
            "0.0435161, 0.117965, 0.174304, 0.273825, 0.445014, 0.732297, 1.21186", \
            "0.0498906, 0.120714, 0.176091, 0.274348, 0.445218, 0.732516, 1.21216", \
            "0.0579625, 0.124425, 0.177257, 0.274974, 0.446029, 0.732749, 1.21233" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.295092, 0.375836, 0.415223, 0.475125, 0.571455, 0.729929, 0.993149", \
            "0.338857, 0.419612, 0.459001, 0.518908, 0.61525, 0.773737, 1.03699", \
            "0.373179, 0.45399, 0.493376, 0.55328, 0.649622, 0.808117, 1.07139", \
            "0.430561, 0.511519, 0.550926, 0.610847, 0.707204, 0.865717, 1.12902", \
            "0.519915, 0.600994, 0.640474, 0.700354, 0.796858, 0.955457, 1.21885", \
            "0.64429, 0.725167, 0.764905, 0.8249, 0.921345, 1.08, 1.3436", \
            "0.823259, 0.903786, 0.943373, 1.00381, 1.10042, 1.25903, 1.5225" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0413963, 0.104475, 0.146303, 0.217817, 0.341783, 0.553056, 0.90839", \
            "0.0414131, 0.104493, 0.146352, 0.21786, 0.341817, 0.553074, 0.908393", \
            "0.0414121, 0.104542, 0.146372, 0.21789, 0.341858, 0.553093, 0.908407", \
            "0.0414107, 0.104677, 0.146551, 0.218049, 0.341964, 0.553197, 0.908455", \
            "0.0412536, 0.104794, 0.146912, 0.218294, 0.342332, 0.553522, 0.908722", \
            "0.0408085, 0.104845, 0.147366, 0.218852, 0.342922, 0.553931, 0.90925", \
            "0.0402533, 0.104435, 0.14744, 0.218383, 0.343091, 0.553995, 0.909569" \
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
            "0.143284, 0.224136, 0.268318, 0.339779, 0.458832, 0.657075, 0.987385", \
            "0.192245, 0.273926, 0.318133, 0.389614, 0.508711, 0.707007, 1.03736", \
            "0.237592, 0.320666, 0.364919, 0.436395, 0.555497, 0.753819, 1.0842", \
            "0.32107, 0.406923, 0.451227, 0.522656, 0.641722, 0.84007, 1.1705", \
            "0.465543, 0.555564, 0.599905, 0.671164, 0.790092, 0.988401, 1.31888", \
            "0.725417, 0.820893, 0.865348, 0.935962, 1.05458, 1.25272, 1.58319", \
            "1.20837, 1.30998, 1.35423, 1.42487, 1.54266, 1.74049, 2.0707" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0358104, 0.114431, 0.172678, 0.273133, 0.44458, 0.731993, 1.2117", \
            "0.0372292, 0.11526, 0.173095, 0.273263, 0.4446, 0.731994, 1.21173", \
            "0.0393777, 0.116482, 0.173746, 0.273516, 0.444674, 0.73201, 1.21164", \
            "0.0435976, 0.118797, 0.175067, 0.274014, 0.444864, 0.732104, 1.2116", \
            "0.049972, 0.122655, 0.176991, 0.274873, 0.445218, 0.732301, 1.21185", \
            "0.0582343, 0.12715, 0.180275, 0.276109, 0.44551, 0.732498, 1.21206", \
            "0.0674272, 0.132963, 0.182497, 0.277618, 0.446065, 0.732721, 1.21218" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.194441, 0.275423, 0.314826, 0.374697, 0.470974, 0.629407, 0.89266", \
            "0.249915, 0.330771, 0.370175, 0.430068, 0.526374, 0.684834, 0.948107", \
            "0.299954, 0.380629, 0.419997, 0.479874, 0.576188, 0.734665, 0.997959", \
            "0.389607, 0.470073, 0.509373, 0.56917, 0.665415, 0.823859, 1.08716", \
            "0.539737, 0.620169, 0.659436, 0.719161, 0.815302, 0.973596, 1.23678", \
            "0.803658, 0.884151, 0.92358, 0.983283, 1.07944, 1.23757, 1.5006", \
            "1.28831, 1.36896, 1.40827, 1.46817, 1.56442, 1.72256, 1.98554" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.041284, 0.104301, 0.146187, 0.21775, 0.341761, 0.553053, 0.908389", \
            "0.0412151, 0.10435, 0.146244, 0.2178, 0.341795, 0.553069, 0.908392", \
            "0.0411626, 0.104313, 0.146207, 0.217767, 0.341774, 0.553065, 0.908395", \
            "0.0412097, 0.104308, 0.146143, 0.217623, 0.341577, 0.552918, 0.908325", \
            "0.0413888, 0.104506, 0.146222, 0.217561, 0.341329, 0.552547, 0.908", \
            "0.0417926, 0.1051, 0.147123, 0.218079, 0.341813, 0.55234, 0.907583", \
            "0.0423689, 0.10534, 0.1474, 0.218856, 0.341795, 0.552991, 0.907855" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0546538, 0.054929, 0.0550579, 0.05513, 0.0550096, 0.0545092, 0.0533865", \
            "0.0554334, 0.0556813, 0.0558052, 0.0559058, 0.0558615, 0.055462, 0.0544341", \
            "0.0579478, 0.0581656, 0.0582799, 0.0583919, 0.0584009, 0.0580932, 0.057163", \
            "0.0639804, 0.0641483, 0.0642468, 0.0643589, 0.06443, 0.0642706, 0.0635368", \
            "0.0770625, 0.0771557, 0.0772308, 0.0773259, 0.0774281, 0.0774352, 0.0770346", \
            "0.102434, 0.102379, 0.102467, 0.102526, 0.102607, 0.10269, 0.102642", \
            "0.152865, 0.152595, 0.152601, 0.152628, 0.15267, 0.152716, 0.152805" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.102611, 0.102771, 0.102886, 0.103013, 0.103136, 0.103244, 0.103332", \
            "0.102838, 0.103073, 0.103186, 0.103309, 0.103429, 0.103536, 0.10363", \
            "0.103574, 0.103773, 0.103885, 0.104006, 0.104122, 0.104225, 0.104319", \
            "0.105301, 0.105538, 0.10565, 0.105767, 0.105876, 0.105971, 0.106059", \
            "0.109787, 0.110037, 0.110174, 0.110266, 0.11039, 0.110476, 0.110551", \
            "0.119, 0.119276, 0.119349, 0.119509, 0.119631, 0.119717, 0.119781", \
            "0.137346, 0.137626, 0.137753, 0.137844, 0.137892, 0.138015, 0.138133" \
          );
        }
      }
      internal_power () {
        related_pin : "G";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0462892, 0.0466804, 0.0468174, 0.0468939, 0.046793, 0.0463241, 0.0452351", \
            "0.0516865, 0.0519624, 0.0520902, 0.0521933, 0.0521595, 0.0517814, 0.0507797", \
            "0.0579493, 0.0581206, 0.0582329, 0.0583438, 0.0583582, 0.0580625, 0.0571493", \
            "0.0702199, 0.0702012, 0.0702832, 0.0703854, 0.0704519, 0.0702885, 0.0695507", \
            "0.0921193, 0.0918818, 0.0919037, 0.0919745, 0.0920462, 0.0920418, 0.0916214", \
            "0.132134, 0.131544, 0.131566, 0.131521, 0.131542, 0.131596, 0.131516", \
            "0.206959, 0.205967, 0.20582, 0.205728, 0.205668, 0.205636, 0.205666" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.043537, 0.0437786, 0.0439129, 0.0440404, 0.0441445, 0.0442205, 0.0442719", \
            "0.0496163, 0.0498507, 0.0499789, 0.0501062, 0.0502158, 0.0502991, 0.0503571", \
            "0.0559529, 0.0561613, 0.0562832, 0.0564093, 0.0565228, 0.0566124, 0.0566768", \
            "0.0680998, 0.0682563, 0.0683658, 0.0684868, 0.0686032, 0.0687006, 0.0687739", \
            "0.0895755, 0.0897428, 0.0898207, 0.0899195, 0.0900289, 0.0901309, 0.0902137", \
            "0.128796, 0.128874, 0.12905, 0.129076, 0.12914, 0.129227, 0.129313", \
            "0.202401, 0.202441, 0.202482, 0.202537, 0.202626, 0.202676, 0.202662" \
          );
        }
      }
    }
  }
}
