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
  cell (dice_dffr_x1) {
    area : 154.829;
    cell_footprint : "dice_dffr";
    cell_leakage_power : 1064.47;
    leakage_power () {
      value : 947.781;
      when : "!CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 926.099;
      when : "!CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 1062.03;
      when : "!CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 952.468;
      when : "!CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 1208.67;
      when : "!CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 1196.54;
      when : "!CLK&D&RESET_B&Q";
    }
    leakage_power () {
      value : 978.859;
      when : "CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 957.178;
      when : "CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 1193.88;
      when : "CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 983.547;
      when : "CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 1138.97;
      when : "CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 1227.62;
      when : "CLK&D&RESET_B&Q";
    }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0124166;
      rise_capacitance : 0.0123699;
      fall_capacitance : 0.0124632;
      max_transition : 2.5074;
      rise_capacitance_range (0.0106513, 0.0140064);
      fall_capacitance_range (0.00992643, 0.0133324);
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.529818, 0.29266, 0.217074, 0.228415", \
            "0.72996, 0.490369, 0.391205, 0.388505", \
            "1.0064, 0.767562, 0.660195, 0.630146", \
            "1.36374, 1.12535, 1.02834, 1.00878" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.538994, 0.333003, 0.296702, 0.30399", \
            "0.749903, 0.537932, 0.495719, 0.502257", \
            "1.00156, 0.782573, 0.728964, 0.735951", \
            "1.28707, 1.06224, 0.996175, 1.00181" \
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
            "-0.109556, -0.161307, -0.1924, -0.230818", \
            "-0.308612, -0.342886, -0.360388, -0.390527", \
            "-0.557179, -0.602688, -0.620306, -0.633787", \
            "-0.853209, -0.950559, -0.989265, -1.01508" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.207131, -0.237237, -0.26906, -0.306962", \
            "-0.414954, -0.437262, -0.467827, -0.504679", \
            "-0.629292, -0.669328, -0.700521, -0.738246", \
            "-0.858749, -0.931302, -0.964689, -1.00403" \
          );
        }
      }
      internal_power () {
        when : "!CLK&!RESET_B&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.0107065, -0.0107278, -0.0107476, -0.0107653, -0.0107659" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.010744, 0.0107548, 0.0107575, 0.010761, 0.0107616" \
          );
        }
      }
      internal_power () {
        when : "!CLK&RESET_B&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.118429, 0.118588, 0.125264, 0.161742, 0.20845" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.170352, 0.169687, 0.171532, 0.1847, 0.201819" \
          );
        }
      }
      internal_power () {
        when : "CLK&RESET_B&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0134701, 0.0123786, 0.012538, 0.0180639, 0.0270921" \
          );
        }
      }
      internal_power () {
        when : "CLK&RESET_B&Q";
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0385611, 0.0372995, 0.0377197, 0.0439813, 0.05342" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0336656, 0.0331544, 0.034898, 0.0467762, 0.0629671" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0732192, 0.0725805, 0.0733365, 0.0798142, 0.0886668" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0142358;
      rise_capacitance : 0.0138251;
      fall_capacitance : 0.0146464;
      max_transition : 2.5074;
      rise_capacitance_range (0.0126205, 0.0145237);
      fall_capacitance_range (0.0135072, 0.0151467);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.107403, 0.83704, 1.99992, 3.93811" \
          );
        }
        fall_constraint (mpw_constraint_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.500547, 0.777625, 1.86912, 3.68277" \
          );
        }
      }
      internal_power () {
        when : "!D&RESET_B&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.00222452, -0.00255441, -0.00256856, -0.000891338, 0.00224297" \
          );
        }
      }
      internal_power () {
        when : "!D&RESET_B&Q";
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.125717, 0.125557, 0.127984, 0.13881, 0.151319" \
          );
        }
      }
      internal_power () {
        when : "D&RESET_B&!Q";
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.136168, 0.135908, 0.138297, 0.149285, 0.162087" \
          );
        }
      }
      internal_power () {
        when : "D&RESET_B&Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.00247108, -0.00280229, -0.00281192, -0.00113358, 0.00200099" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0219835, 0.0216161, 0.0217569, 0.0236513, 0.0269332" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.0023478, -0.00267835, -0.00269024, -0.00101246, 0.00212198" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0963649, 0.0960855, 0.0977313, 0.105661, 0.115241" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0225662;
      rise_capacitance : 0.0230838;
      fall_capacitance : 0.0220485;
      max_transition : 2.5074;
      rise_capacitance_range (0.0214618, 0.0246945);
      fall_capacitance_range (0.0207688, 0.0229753);
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.534517, 0.312183, 0.306617, 0.383077", \
            "0.711307, 0.483604, 0.44186, 0.501286", \
            "0.945136, 0.714098, 0.641372, 0.666033", \
            "1.25967, 1.02655, 0.949837, 0.955282" \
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
            "-0.258097, -0.232335, -0.289998, -0.379723", \
            "-0.433577, -0.388895, -0.421607, -0.49776", \
            "-0.657982, -0.603833, -0.611357, -0.661122", \
            "-0.957846, -0.906977, -0.91308, -0.949174" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.201743, 0.818929, 1.88837, 3.69318" \
          );
        }
      }
      internal_power () {
        when : "!CLK&!D&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.0084445, -0.00888646, -0.0090857, -0.00771649, -0.00475349" \
          );
        }
      }
      internal_power () {
        when : "!CLK&D&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.114651, 0.114732, 0.119556, 0.148391, 0.190617" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.188888, 0.189804, 0.195337, 0.216008, 0.240873" \
          );
        }
      }
      internal_power () {
        when : "CLK&D&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00642079, 0.00527258, 0.00504682, 0.010361, 0.0212113" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0568195, 0.0564623, 0.0587685, 0.0748568, 0.0994232" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.188888, 0.189804, 0.195337, 0.216008, 0.240873" \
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
            "0.124288, 0.203831, 0.320518, 0.637899, 0.968194", \
            "0.177455, 0.257918, 0.374765, 0.692276, 1.02262", \
            "0.297416, 0.382384, 0.499612, 0.817179, 1.14759", \
            "0.675462, 0.772741, 0.890494, 1.20733, 1.53767", \
            "1.10366, 1.20934, 1.32694, 1.64293, 1.97314" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0330112, 0.114876, 0.274354, 0.732242, 1.21181", \
            "0.0351794, 0.11579, 0.274555, 0.732246, 1.21169", \
            "0.0423203, 0.119482, 0.275625, 0.732382, 1.21194", \
            "0.0597665, 0.12957, 0.27876, 0.73292, 1.21222", \
            "0.0712432, 0.136929, 0.280604, 0.732951, 1.21241" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.197757, 0.279785, 0.379548, 0.634407, 0.897666", \
            "0.255173, 0.337048, 0.436847, 0.691774, 0.955056", \
            "0.388419, 0.469996, 0.56965, 0.824581, 1.0879", \
            "0.786944, 0.868834, 0.968551, 1.2231, 1.48628", \
            "1.22507, 1.30733, 1.40715, 1.66195, 1.92501" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0418324, 0.105086, 0.218252, 0.553072, 0.908298", \
            "0.0417166, 0.105146, 0.218322, 0.553093, 0.908303", \
            "0.0417517, 0.105207, 0.218271, 0.553049, 0.908292", \
            "0.0427785, 0.106005, 0.219286, 0.552941, 0.907832", \
            "0.0437636, 0.106613, 0.219178, 0.553218, 0.908045" \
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
            "0.254669, 0.317974, 0.410593, 0.663638, 0.926706", \
            "0.301602, 0.36512, 0.457787, 0.710827, 0.973886", \
            "0.411604, 0.47605, 0.56882, 0.821889, 1.08494", \
            "0.663882, 0.73353, 0.827898, 1.08114, 1.34326", \
            "0.847433, 0.921943, 1.01608, 1.2702, 1.53336" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.026118, 0.0865112, 0.205548, 0.546517, 0.902636", \
            "0.0263491, 0.0866575, 0.205633, 0.546529, 0.902637", \
            "0.0273731, 0.0873262, 0.205939, 0.546659, 0.902701", \
            "0.0335994, 0.0916695, 0.20793, 0.547741, 0.903613", \
            "0.0388498, 0.0953531, 0.209683, 0.548881, 0.904653" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0494092, 0.0498508, 0.0500476, 0.0494934, 0.0484214", \
            "0.0548131, 0.0551071, 0.055333, 0.0549359, 0.0539506", \
            "0.0709186, 0.0709358, 0.0711231, 0.0710484, 0.07034", \
            "0.127118, 0.126518, 0.126496, 0.126615, 0.126543", \
            "0.192712, 0.191703, 0.191479, 0.191402, 0.191473" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0460153, 0.0462351, 0.0464921, 0.046671, 0.0467222", \
            "0.0515058, 0.0517083, 0.0519583, 0.0521514, 0.0522099", \
            "0.0676167, 0.0677708, 0.0679953, 0.0682082, 0.0682816", \
            "0.123508, 0.123574, 0.123715, 0.12392, 0.12401", \
            "0.188614, 0.18862, 0.188714, 0.18879, 0.188914" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.27156, 0.272022, 0.272238, 0.272527, 0.272644", \
            "0.2703, 0.270855, 0.271054, 0.27134, 0.271458", \
            "0.278513, 0.278879, 0.279215, 0.279508, 0.27963", \
            "0.323462, 0.323913, 0.324197, 0.32426, 0.324535", \
            "0.370552, 0.370901, 0.371174, 0.371502, 0.371352" \
          );
        }
      }
    }
  }
}
