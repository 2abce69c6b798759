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
      capacitance : 0.00768519;
      rise_capacitance : 0.00776974;
      fall_capacitance : 0.00760064;
      max_transition : 2.5074;
      rise_capacitance_range (0.00673932, 0.00859466);
      fall_capacitance_range (0.00671091, 0.00875593);
      timing () {
        related_pin : "G";
        sdf_edges : both_edges;
        timing_type : setup_falling;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.115343, 0.451853, 0.990396, 1.89504", \
            "0.307935, 0.618104, 1.12813, 1.97581", \
            "0.529847, 0.835445, 1.36917, 2.26216", \
            "0.852439, 1.16082, 1.6968, 2.62927" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.131802, 0.471704, 1.00761, 1.89504", \
            "0.268234, 0.570958, 1.05926, 1.86568", \
            "0.366287, 0.654669, 1.14104, 1.9391", \
            "0.4633, 0.74965, 1.24158, 2.05657" \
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
            "-0.101416, -0.345156, -0.658972, -1.14613", \
            "-0.295529, -0.558552, -0.900008, -1.41045", \
            "-0.516934, -0.805315, -1.22713, -1.81428", \
            "-0.845097, -1.14613, -1.63806, -2.35027" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.121673, -0.367488, -0.684798, -1.1755", \
            "-0.26079, -0.506443, -0.826837, -1.32235", \
            "-0.357679, -0.611627, -0.955963, -1.46919", \
            "-0.4633, -0.72028, -1.10208, -1.66009" \
          );
        }
      }
      internal_power () {
        when : "!G&!Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0111593, 0.010644, 0.0115875, 0.0144959, 0.0212899, 0.035607, 0.0657234" \
          );
        }
      }
      internal_power () {
        when : "!G&Q";
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0316842, 0.0315398, 0.0326901, 0.0357237, 0.0423527, 0.0571431, 0.0873665" \
          );
        }
      }
      internal_power () {
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0111593, 0.010644, 0.0115875, 0.0144959, 0.0212899, 0.035607, 0.0657234" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0316842, 0.0315398, 0.0326901, 0.0357237, 0.0423527, 0.0571431, 0.0873665" \
          );
        }
      }
    }
    pin (G) {
      direction : input;
      clock : true;
      capacitance : 0.00813809;
      rise_capacitance : 0.0077316;
      fall_capacitance : 0.00854457;
      max_transition : 2.5074;
      rise_capacitance_range (0.00712996, 0.00795745);
      fall_capacitance_range (0.00795538, 0.0086999);
      timing () {
        related_pin : "G";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0903229, 0.822477, 1.97241, 3.88239" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00653075, -0.00653159, -0.00653015, -0.0064996, -0.00653044, -0.00652621, -0.00652007" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00653173, 0.0065317, 0.00653148, 0.00652195, 0.00653148, 0.00653056, 0.00652882" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00502607, -0.00502686, -0.00502574, -0.00500233, -0.00502594, -0.00502264, -0.00501786" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00502694, 0.00502693, 0.00502676, 0.00501979, 0.00502676, 0.00502608, 0.00502476" \
          );
        }
      }
      internal_power () {
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00577841, -0.00577922, -0.00577794, -0.00575096, -0.00577819, -0.00577442, -0.00576897" \
          );
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00577934, 0.00577932, 0.00577912, 0.00577087, 0.00577912, 0.00577832, 0.00577679" \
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
            "0.129909, 0.178668, 0.206646, 0.252077, 0.327722, 0.453592, 0.663227", \
            "0.171316, 0.220084, 0.248046, 0.293468, 0.369123, 0.495011, 0.704665", \
            "0.208296, 0.257449, 0.285398, 0.330809, 0.406464, 0.532362, 0.74203", \
            "0.273328, 0.323275, 0.35119, 0.396563, 0.472208, 0.598122, 0.807813", \
            "0.380276, 0.431375, 0.459269, 0.504527, 0.58011, 0.706031, 0.915749", \
            "0.557409, 0.609899, 0.637663, 0.682643, 0.75809, 0.883895, 1.09358", \
            "0.879422, 0.933292, 0.960927, 1.00531, 1.07911, 1.2046, 1.4141" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0224088, 0.0723491, 0.110297, 0.175094, 0.285104, 0.469333, 0.776675", \
            "0.0224776, 0.0723898, 0.110328, 0.175099, 0.2851, 0.469329, 0.776673", \
            "0.023259, 0.0726803, 0.110462, 0.17516, 0.285123, 0.469336, 0.776675", \
            "0.0247327, 0.0733139, 0.110777, 0.175292, 0.2852, 0.469392, 0.776702", \
            "0.0268901, 0.0745482, 0.111356, 0.175529, 0.285322, 0.469462, 0.776771", \
            "0.0293992, 0.0757532, 0.112593, 0.176179, 0.285525, 0.469627, 0.776841", \
            "0.0318984, 0.0769654, 0.113293, 0.176218, 0.286868, 0.469708, 0.777245" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.183505, 0.233907, 0.259351, 0.298685, 0.362644, 0.468299, 0.64394", \
            "0.217932, 0.268355, 0.293786, 0.333109, 0.397062, 0.502714, 0.678353", \
            "0.244084, 0.294563, 0.319984, 0.359298, 0.423243, 0.528894, 0.704531", \
            "0.285729, 0.33626, 0.361688, 0.400986, 0.46491, 0.570555, 0.746195", \
            "0.342736, 0.393328, 0.418759, 0.458025, 0.521933, 0.627545, 0.803192", \
            "0.421935, 0.472442, 0.497994, 0.537307, 0.601142, 0.706725, 0.882333", \
            "0.523139, 0.573544, 0.599118, 0.638376, 0.702067, 0.807596, 0.983037" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0270508, 0.0686232, 0.0975253, 0.147163, 0.232922, 0.378316, 0.622083", \
            "0.0270103, 0.0685732, 0.097498, 0.147158, 0.232926, 0.378321, 0.622084", \
            "0.02694, 0.068569, 0.097476, 0.147156, 0.232926, 0.378327, 0.622087", \
            "0.0268004, 0.0686052, 0.0975014, 0.147187, 0.232924, 0.378325, 0.622098", \
            "0.0266309, 0.0689565, 0.0977348, 0.147301, 0.232971, 0.378365, 0.622112", \
            "0.0264958, 0.0687545, 0.0985375, 0.147977, 0.233093, 0.378471, 0.622013", \
            "0.026413, 0.0689338, 0.0981948, 0.148244, 0.234321, 0.379085, 0.622421" \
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
            "0.104805, 0.153733, 0.181741, 0.227174, 0.302804, 0.428652, 0.638267", \
            "0.154712, 0.204295, 0.232264, 0.277674, 0.353316, 0.479199, 0.688853", \
            "0.200572, 0.250981, 0.278897, 0.32425, 0.39987, 0.525763, 0.735438", \
            "0.284158, 0.335832, 0.363631, 0.408839, 0.484371, 0.610245, 0.81994", \
            "0.433921, 0.487158, 0.514733, 0.559694, 0.635004, 0.760756, 0.970437", \
            "0.708538, 0.763345, 0.790578, 0.834957, 0.909994, 1.03546, 1.24497", \
            "1.22155, 1.27778, 1.30451, 1.34802, 1.4208, 1.54575, 1.75488" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0223236, 0.0723345, 0.110297, 0.175092, 0.285103, 0.469332, 0.776674", \
            "0.0240182, 0.0730221, 0.110632, 0.175217, 0.285133, 0.469335, 0.776674", \
            "0.0260795, 0.0738411, 0.111042, 0.175394, 0.285206, 0.469363, 0.776684", \
            "0.0293828, 0.0751445, 0.111689, 0.17565, 0.285346, 0.469463, 0.776742", \
            "0.0337302, 0.0772899, 0.112619, 0.176021, 0.285516, 0.469607, 0.776893", \
            "0.0386003, 0.0794376, 0.113937, 0.176844, 0.285835, 0.469801, 0.777038", \
            "0.0432935, 0.0813121, 0.115266, 0.177574, 0.286255, 0.470272, 0.777194" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.135292, 0.185752, 0.211218, 0.250554, 0.314499, 0.420132, 0.595752", \
            "0.18992, 0.240135, 0.265562, 0.304888, 0.368846, 0.474505, 0.650148", \
            "0.238756, 0.288793, 0.314174, 0.353456, 0.417394, 0.523055, 0.698713", \
            "0.325476, 0.375373, 0.400712, 0.439949, 0.503827, 0.609439, 0.785079", \
            "0.477553, 0.527438, 0.552751, 0.591949, 0.655775, 0.761329, 0.936896", \
            "0.753408, 0.803238, 0.828537, 0.867715, 0.931452, 1.03695, 1.21244", \
            "1.2666, 1.31639, 1.34157, 1.38025, 1.44321, 1.54853, 1.72399" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0270613, 0.0686053, 0.0974989, 0.147152, 0.232916, 0.378315, 0.622082", \
            "0.0269071, 0.0685621, 0.0974755, 0.147134, 0.232909, 0.378313, 0.622083", \
            "0.0268305, 0.0685393, 0.0974172, 0.147067, 0.232842, 0.378271, 0.622063", \
            "0.0267917, 0.0686291, 0.0974794, 0.147015, 0.232737, 0.378144, 0.621962", \
            "0.0268552, 0.0691585, 0.0978454, 0.147106, 0.232749, 0.377972, 0.621691", \
            "0.0270153, 0.0695038, 0.098739, 0.147872, 0.233104, 0.378237, 0.621671", \
            "0.0272168, 0.0692714, 0.0988289, 0.149058, 0.233784, 0.378845, 0.62229" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0646925, 0.0648759, 0.0650296, 0.0651912, 0.0653314, 0.0654363, 0.0654869", \
            "0.0705204, 0.0706736, 0.0708149, 0.0709721, 0.0711182, 0.0712311, 0.0713002", \
            "0.0789018, 0.0789833, 0.0791074, 0.0792561, 0.0794046, 0.0795269, 0.0796082", \
            "0.0968069, 0.0967506, 0.0968462, 0.0969745, 0.0971178, 0.09725, 0.0973489", \
            "0.13161, 0.131356, 0.131404, 0.131495, 0.131615, 0.13175, 0.131866", \
            "0.198894, 0.198373, 0.198246, 0.198276, 0.198324, 0.198425, 0.198557", \
            "0.338742, 0.338002, 0.337806, 0.3374, 0.336773, 0.336865, 0.337026" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.101126, 0.101096, 0.101227, 0.101377, 0.101522, 0.101636, 0.101726", \
            "0.102518, 0.102526, 0.102658, 0.102803, 0.102942, 0.103056, 0.103141", \
            "0.105001, 0.10505, 0.105185, 0.105331, 0.105466, 0.105573, 0.10566", \
            "0.111128, 0.111246, 0.111386, 0.111526, 0.11165, 0.111762, 0.111844", \
            "0.123018, 0.123129, 0.123282, 0.123432, 0.123558, 0.123665, 0.123748", \
            "0.14599, 0.146109, 0.146223, 0.146294, 0.146454, 0.146568, 0.146643", \
            "0.18808, 0.188157, 0.188264, 0.188196, 0.188088, 0.188058, 0.187894" \
          );
        }
      }
      internal_power () {
        related_pin : "G";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0556568, 0.055925, 0.0560982, 0.0562632, 0.0563929, 0.0564805, 0.0565287", \
            "0.0689938, 0.0690051, 0.0691303, 0.0692814, 0.0694288, 0.0695459, 0.0696196", \
            "0.0828807, 0.0826605, 0.0827374, 0.0828579, 0.0829987, 0.0831275, 0.0832198", \
            "0.109087, 0.108495, 0.108493, 0.108549, 0.108653, 0.108777, 0.108886", \
            "0.156819, 0.155803, 0.155675, 0.155619, 0.155638, 0.155716, 0.155819", \
            "0.245121, 0.243517, 0.243171, 0.243008, 0.242872, 0.242836, 0.242876", \
            "0.410625, 0.408475, 0.407959, 0.407302, 0.406483, 0.406367, 0.406266" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0509112, 0.0508915, 0.051041, 0.0512002, 0.0513382, 0.0514426, 0.0515186", \
            "0.0646217, 0.064573, 0.0647047, 0.0648582, 0.0650058, 0.0651264, 0.0652149", \
            "0.0783358, 0.0782514, 0.078369, 0.0785152, 0.078664, 0.0787935, 0.0788929", \
            "0.104098, 0.103943, 0.104038, 0.104167, 0.10431, 0.104447, 0.104559", \
            "0.151016, 0.150871, 0.15092, 0.151011, 0.15113, 0.151262, 0.151382", \
            "0.238114, 0.237867, 0.237823, 0.237952, 0.237994, 0.238087, 0.238199", \
            "0.402025, 0.401708, 0.401636, 0.401414, 0.400987, 0.401169, 0.401284" \
          );
        }
      }
    }
  }
}
