library (itsel_fast_1p32V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  default_max_transition : 2.5074;
  operating_conditions (itsel_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : itsel_fast_1p32V_m40C;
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
    cell_leakage_power : 808.266;
    leakage_power () {
      value : 724.349;
      when : "!D&!G&!Q";
    }
    leakage_power () {
      value : 664.777;
      when : "!D&!G&Q";
    }
    leakage_power () {
      value : 956.859;
      when : "!D&G&!Q";
    }
    leakage_power () {
      value : 822.401;
      when : "D&!G&!Q";
    }
    leakage_power () {
      value : 724.349;
      when : "D&!G&Q";
    }
    leakage_power () {
      value : 956.859;
      when : "D&G&Q";
    }
    latch ("IQ", "IQN") {
      enable : "G";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.00779943;
      rise_capacitance : 0.00784327;
      fall_capacitance : 0.0077556;
      max_transition : 2.5074;
      rise_capacitance_range (0.00734099, 0.00859291);
      fall_capacitance_range (0.00726213, 0.00875531);
      timing () {
        related_pin : "G";
        sdf_edges : both_edges;
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.118288, 0.48526, 1.9933", \
            "0.31964, 0.657606, 2.06668", \
            "0.851572, 1.19809, 2.83118" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.132755, 0.490674, 1.96346", \
            "0.266118, 0.572625, 1.83138", \
            "0.46032, 0.759073, 2.03386" \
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
            "-0.104799, -0.337315, -1.0517", \
            "-0.307278, -0.571388, -1.37488", \
            "-0.836904, -1.16715, -2.29305" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.124028, -0.349403, -1.06915", \
            "-0.261133, -0.488685, -1.21604", \
            "-0.45295, -0.715352, -1.54333" \
          );
        }
      }
      internal_power () {
        when : "!G&!Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0111618, 0.0106445, 0.0115878, 0.0145108, 0.021458, 0.0360474, 0.0664464" \
          );
        }
      }
      internal_power () {
        when : "!G&Q";
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0316804, 0.0315404, 0.0326898, 0.0356934, 0.0420323, 0.0560596, 0.0854632" \
          );
        }
      }
      internal_power () {
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0111618, 0.0106445, 0.0115878, 0.0145108, 0.021458, 0.0360474, 0.0664464" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0316804, 0.0315404, 0.0326898, 0.0356934, 0.0420323, 0.0560596, 0.0854632" \
          );
        }
      }
    }
    pin (G) {
      direction : input;
      clock : true;
      capacitance : 0.00821757;
      rise_capacitance : 0.00779137;
      fall_capacitance : 0.00864377;
      max_transition : 2.5074;
      rise_capacitance_range (0.0068792, 0.00818008);
      fall_capacitance_range (0.00649975, 0.00924898);
      timing () {
        related_pin : "G";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0803451, 0.822573, 3.88189" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00655088, -0.00655021, -0.00654595, -0.00645901, -0.00607957, -0.00543334, -0.00483164" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00655111, 0.00655036, 0.00654953, 0.00651488, 0.00627597, 0.00577991, 0.00526052" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00504804, -0.00504781, -0.00504457, -0.00497785, -0.00468386, -0.0041809, -0.00371156" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00504852, 0.00504793, 0.00504733, 0.00502183, 0.00484164, 0.00446308, 0.00406117" \
          );
        }
      }
      internal_power () {
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00579946, -0.00579901, -0.00579526, -0.00571843, -0.00538171, -0.00480712, -0.0042716" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00579981, 0.00579914, 0.00579843, 0.00576836, 0.0055588, 0.00512149, 0.00466085" \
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
            "0.129912, 0.178671, 0.20665, 0.25208, 0.327726, 0.453594, 0.66322", \
            "0.171316, 0.220085, 0.248047, 0.293469, 0.369124, 0.495012, 0.704662", \
            "0.208296, 0.257449, 0.285399, 0.330809, 0.406464, 0.532363, 0.74203", \
            "0.273329, 0.323277, 0.351191, 0.396564, 0.472209, 0.598123, 0.807814", \
            "0.380276, 0.431375, 0.459271, 0.504529, 0.580112, 0.706033, 0.91575", \
            "0.557409, 0.609887, 0.637665, 0.68265, 0.758092, 0.883897, 1.09359", \
            "0.879422, 0.933317, 0.960898, 1.00534, 1.0791, 1.20459, 1.4141" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0224098, 0.0723496, 0.110297, 0.175094, 0.285104, 0.469333, 0.776675", \
            "0.0224782, 0.0723902, 0.110329, 0.175099, 0.2851, 0.469329, 0.776673", \
            "0.0232593, 0.0726807, 0.110462, 0.175161, 0.285123, 0.469336, 0.776675", \
            "0.024733, 0.0733144, 0.110778, 0.175292, 0.2852, 0.469392, 0.776702", \
            "0.0268915, 0.0745513, 0.111356, 0.175529, 0.285322, 0.469462, 0.776771", \
            "0.0293963, 0.075723, 0.11264, 0.176178, 0.285521, 0.469627, 0.776841", \
            "0.0319007, 0.076826, 0.113515, 0.176369, 0.286848, 0.469655, 0.77724" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.183509, 0.233912, 0.259356, 0.298689, 0.362646, 0.468264, 0.643644", \
            "0.217939, 0.268362, 0.293793, 0.333115, 0.397068, 0.502709, 0.678216", \
            "0.24409, 0.294569, 0.319991, 0.359304, 0.42325, 0.528897, 0.704468", \
            "0.285735, 0.336266, 0.361694, 0.400992, 0.464916, 0.57056, 0.746184", \
            "0.342744, 0.393335, 0.418766, 0.458031, 0.521939, 0.627551, 0.803197", \
            "0.42195, 0.472454, 0.498005, 0.537317, 0.60115, 0.706733, 0.88234", \
            "0.523171, 0.573574, 0.599144, 0.638399, 0.702085, 0.807609, 0.983047" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0270514, 0.0686234, 0.0975255, 0.147163, 0.232922, 0.378316, 0.622083", \
            "0.0270108, 0.0685733, 0.0974981, 0.147158, 0.232926, 0.378321, 0.622085", \
            "0.0269404, 0.068569, 0.097476, 0.147156, 0.232926, 0.378327, 0.622087", \
            "0.0268011, 0.0686051, 0.0975018, 0.147187, 0.232924, 0.378325, 0.622098", \
            "0.0266312, 0.0689564, 0.0977353, 0.147301, 0.232971, 0.378365, 0.622112", \
            "0.0264965, 0.0687544, 0.0985372, 0.147977, 0.233093, 0.378471, 0.622013", \
            "0.0264136, 0.0689398, 0.0981963, 0.148242, 0.234323, 0.379084, 0.622421" \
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
            "0.104803, 0.153732, 0.18174, 0.227172, 0.302802, 0.428651, 0.638266", \
            "0.154717, 0.204301, 0.232269, 0.277679, 0.353321, 0.479204, 0.688858", \
            "0.200568, 0.250978, 0.278894, 0.324248, 0.399867, 0.52576, 0.735435", \
            "0.284221, 0.335897, 0.363696, 0.408903, 0.484435, 0.610309, 0.820004", \
            "0.433895, 0.487133, 0.514707, 0.559668, 0.634979, 0.760731, 0.970412", \
            "0.708636, 0.76344, 0.790668, 0.835044, 0.910086, 1.03555, 1.24506", \
            "1.22146, 1.27769, 1.30442, 1.34793, 1.42068, 1.54563, 1.75476" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0223242, 0.0723349, 0.110297, 0.175093, 0.285103, 0.469332, 0.776674", \
            "0.0240175, 0.0730228, 0.110632, 0.175217, 0.285133, 0.469335, 0.776674", \
            "0.0260791, 0.0738415, 0.111043, 0.175395, 0.285206, 0.469363, 0.776684", \
            "0.0293949, 0.0751359, 0.111688, 0.175647, 0.285348, 0.469463, 0.776741", \
            "0.0337253, 0.0772847, 0.112614, 0.176023, 0.285517, 0.469607, 0.776893", \
            "0.038594, 0.0794341, 0.113924, 0.17684, 0.285839, 0.469801, 0.777036", \
            "0.0432865, 0.0812844, 0.115226, 0.177527, 0.286222, 0.47028, 0.777204" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.135297, 0.185757, 0.211223, 0.25056, 0.314505, 0.420138, 0.595758", \
            "0.189936, 0.240152, 0.265579, 0.304904, 0.368862, 0.474521, 0.650165", \
            "0.238765, 0.288802, 0.314184, 0.353466, 0.417404, 0.523064, 0.698722", \
            "0.325554, 0.375452, 0.400792, 0.440029, 0.503905, 0.609518, 0.785158", \
            "0.477541, 0.527427, 0.55274, 0.591938, 0.655764, 0.761318, 0.936885", \
            "0.753512, 0.803344, 0.828641, 0.86782, 0.931558, 1.03705, 1.21255", \
            "1.26649, 1.31628, 1.34147, 1.38016, 1.44312, 1.54843, 1.7239" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0270619, 0.0686053, 0.097499, 0.147152, 0.232916, 0.378315, 0.622082", \
            "0.0269069, 0.0685626, 0.0974759, 0.147134, 0.232909, 0.378313, 0.622082", \
            "0.026831, 0.0685393, 0.0974175, 0.147067, 0.232842, 0.378271, 0.622063", \
            "0.0267896, 0.0686244, 0.0974772, 0.147014, 0.232738, 0.378143, 0.621963", \
            "0.0268556, 0.0691582, 0.0978455, 0.147107, 0.232748, 0.377973, 0.621692", \
            "0.0270149, 0.0695155, 0.0987434, 0.147884, 0.233098, 0.378236, 0.621672", \
            "0.0272173, 0.0692182, 0.0988349, 0.14906, 0.233799, 0.378835, 0.622295" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0646989, 0.0648805, 0.0650332, 0.0651367, 0.0647241, 0.062462, 0.0561309", \
            "0.070523, 0.0706763, 0.0708171, 0.070944, 0.070708, 0.0688489, 0.06304", \
            "0.0789043, 0.0789859, 0.0791098, 0.0792424, 0.079123, 0.0775963, 0.0722595", \
            "0.0968244, 0.096759, 0.096851, 0.0969736, 0.096991, 0.0960112, 0.0916077", \
            "0.131783, 0.131436, 0.131461, 0.131523, 0.131608, 0.13131, 0.128667", \
            "0.199349, 0.198714, 0.198533, 0.198492, 0.198459, 0.198407, 0.197731", \
            "0.339494, 0.338655, 0.338393, 0.337881, 0.337162, 0.33711, 0.336948" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.101125, 0.101097, 0.101227, 0.101377, 0.101534, 0.101715, 0.101978", \
            "0.10252, 0.102528, 0.102659, 0.102805, 0.102951, 0.103124, 0.103412", \
            "0.105001, 0.105055, 0.10519, 0.105333, 0.105468, 0.105626, 0.105907", \
            "0.111091, 0.111233, 0.111378, 0.111523, 0.111658, 0.111788, 0.112024", \
            "0.122665, 0.122978, 0.123186, 0.12339, 0.123549, 0.12367, 0.123821", \
            "0.144837, 0.145282, 0.14559, 0.145905, 0.146245, 0.146505, 0.146648", \
            "0.186065, 0.186458, 0.186735, 0.187104, 0.187241, 0.187627, 0.188117" \
          );
        }
      }
      internal_power () {
        related_pin : "G";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0556377, 0.0559073, 0.0560789, 0.0561983, 0.0558701, 0.0538155, 0.0477934", \
            "0.0689783, 0.0689896, 0.0691142, 0.0692372, 0.06902, 0.0672161, 0.0614906", \
            "0.0828645, 0.082643, 0.0827194, 0.0828224, 0.0826804, 0.0811108, 0.0757012", \
            "0.109132, 0.108517, 0.108505, 0.108549, 0.108494, 0.107361, 0.102664", \
            "0.157139, 0.155937, 0.155767, 0.155659, 0.1556, 0.155079, 0.151885", \
            "0.245952, 0.244145, 0.243712, 0.243328, 0.243077, 0.242844, 0.241563", \
            "0.411828, 0.409522, 0.408913, 0.408069, 0.407089, 0.406687, 0.406253" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.050892, 0.050874, 0.0510228, 0.0511801, 0.0513198, 0.0514231, 0.0514948", \
            "0.0646065, 0.0645577, 0.0646894, 0.0648429, 0.0649902, 0.0651097, 0.0651954", \
            "0.0783209, 0.0782346, 0.0783518, 0.078498, 0.0786465, 0.078775, 0.0788718", \
            "0.104161, 0.103974, 0.104056, 0.104174, 0.104315, 0.10445, 0.10456", \
            "0.151464, 0.151063, 0.151057, 0.151075, 0.15114, 0.151242, 0.151358", \
            "0.239255, 0.238701, 0.238512, 0.238399, 0.23829, 0.238206, 0.238233", \
            "0.403715, 0.40318, 0.402985, 0.402552, 0.401806, 0.401592, 0.401354" \
          );
        }
      }
    }
  }
}
