library (vulpes_shift_typ_1p20V_25C) {
  comment : "vulpes-shift cells, characterised with ngspice (char/char.tcl)";
  delay_model : table_lookup;
  technology (cmos);
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (VDD, 1.20);
  voltage_map (VDDH, 3.3);
  voltage_map (VSS, 0);
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.20;
  operating_conditions (vulpes_shift_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.20;
  }
  default_operating_conditions : vulpes_shift_typ_1p20V_25C;
  lu_table_template (vs_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (vs_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (vs_passive_7) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  lu_table_template (vs_constraint_5x5) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (vs_mpw_5) {
    variable_1 : related_pin_transition;
    index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
  }
  /* dtsaff_1: Double-tail sense-amplifier flip-flop. Characterised by char/char.tcl on the
     extracted netlist: delays from 50 % to 50 % of each pin's supply,
     transitions 20-80 %, inputs from the kit's inverters. */
  cell (dtsaff_1) {
    area : 70.7616;
    cell_footprint : "dtsaff";
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 16709600;
    leakage_power () {
      when : "!CLK&!INP&INN&!Q&QN";
      value : 588.281;
    }
    leakage_power () {
      when : "!CLK&!INP&INN&Q&!QN";
      value : 588.281;
    }
    leakage_power () {
      when : "!CLK&INP&!INN&!Q&QN";
      value : 588.281;
    }
    leakage_power () {
      when : "!CLK&INP&!INN&Q&!QN";
      value : 588.281;
    }
    leakage_power () {
      when : "CLK&!INP&INN&!Q&QN";
      value : 685.413;
    }
    leakage_power () {
      when : "CLK&!INP&INN&Q&!QN";
      value : 66836500;
    }
    leakage_power () {
      when : "CLK&INP&!INN&!Q&QN";
      value : 66836500;
    }
    leakage_power () {
      when : "CLK&INP&!INN&Q&!QN";
      value : 685.413;
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "INP";
    }
    pin (INP) {
      direction : "input";
      nextstate_type : "data";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.001722;
      rise_capacitance : 0.001953;
      fall_capacitance : 0.001491;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("-0.0627, -0.1260, -0.1847, -0.2422, -0.2891", \
            "-0.0332, -0.0918, -0.1641, -0.2569, -0.3340", \
            "0.0586, 0.0020, -0.0478, -0.1113, -0.2266", \
            "0.2676, 0.2207, 0.2268, 0.2308, 0.1331", \
            "0.6143, 0.5889, 0.6731, 0.7894, 0.7152");
        }
        fall_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("-0.0647, -0.1272, -0.1869, -0.2435, -0.2914", \
            "-0.0439, -0.1039, -0.1777, -0.2684, -0.3436", \
            "0.0290, -0.0296, -0.0824, -0.1441, -0.2543", \
            "0.1941, 0.1453, 0.1412, 0.1515, 0.0639", \
            "0.4713, 0.4410, 0.5091, 0.6301, 0.5744");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("0.0878, 0.1625, 0.2416, 0.3197, 0.3796", \
            "0.1377, 0.2184, 0.3179, 0.4333, 0.5173", \
            "0.1977, 0.2784, 0.3962, 0.5496, 0.6892", \
            "0.3431, 0.4304, 0.5881, 0.7815, 0.9571", \
            "0.5922, 0.6952, 0.9095, 1.1820, 1.3606");
        }
        fall_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("0.0887, 0.1644, 0.2433, 0.3215, 0.3812", \
            "0.1458, 0.2272, 0.3276, 0.4425, 0.5271", \
            "0.2244, 0.3064, 0.4257, 0.5784, 0.7162", \
            "0.4118, 0.5006, 0.6638, 0.8567, 1.0215", \
            "0.7292, 0.8352, 1.0591, 1.3305, 1.4933");
        }
      }
    }
    pin (INN) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.001726;
      rise_capacitance : 0.001963;
      fall_capacitance : 0.001490;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("-0.0636, -0.1260, -0.1856, -0.2422, -0.2901", \
            "-0.0353, -0.0954, -0.1692, -0.2599, -0.3350", \
            "0.0546, -0.0040, -0.0568, -0.1186, -0.2289", \
            "0.2566, 0.2077, 0.2037, 0.2140, 0.1263", \
            "0.5953, 0.5649, 0.6330, 0.7540, 0.6983");
        }
        fall_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("-0.0638, -0.1272, -0.1860, -0.2435, -0.2904", \
            "-0.0419, -0.1004, -0.1727, -0.2654, -0.3426", \
            "0.0330, -0.0236, -0.0734, -0.1368, -0.2520", \
            "0.2051, 0.1583, 0.1644, 0.1683, 0.0707", \
            "0.4904, 0.4649, 0.5492, 0.6655, 0.5912");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("0.0878, 0.1633, 0.2421, 0.3202, 0.3799", \
            "0.1378, 0.2191, 0.3194, 0.4341, 0.5186", \
            "0.1995, 0.2814, 0.4007, 0.5534, 0.6910", \
            "0.3502, 0.4390, 0.6022, 0.7951, 0.9599", \
            "0.6063, 0.7123, 0.9362, 1.2076, 1.3703");
        }
        fall_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("0.0887, 0.1636, 0.2428, 0.3210, 0.3809", \
            "0.1457, 0.2264, 0.3261, 0.4417, 0.5258", \
            "0.2227, 0.3034, 0.4211, 0.5746, 0.7143", \
            "0.4047, 0.4921, 0.6497, 0.8431, 1.0187", \
            "0.7152, 0.8182, 1.0325, 1.3050, 1.4835");
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.015280;
      rise_capacitance : 0.015437;
      fall_capacitance : 0.015123;
      internal_power () {
        related_pg_pin : "VDD";
        rise_power (vs_passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.029118, 0.028352, 0.028576, 0.029540, 0.031542, 0.034832, 0.040956");
        }
        fall_power (vs_passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.040224, 0.038891, 0.038509, 0.038415, 0.038991, 0.040972, 0.045937");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (vs_mpw_5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("0.2059, 0.2419, 0.3307, 0.4681, 0.6141");
        }
        fall_constraint (vs_mpw_5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("0.0811, 0.1751, 0.2543, 0.2655, 0.1224");
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      min_capacitance : 0.001;
      max_capacitance : 0.3000;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.4665, 0.5566, 0.6056, 0.6851, 0.8179, 1.0393, 1.4083", \
            "0.5062, 0.5962, 0.6453, 0.7248, 0.8576, 1.0790, 1.4480", \
            "0.5359, 0.6259, 0.6749, 0.7545, 0.8872, 1.1086, 1.4776", \
            "0.5816, 0.6716, 0.7207, 0.8002, 0.9330, 1.1543, 1.5233", \
            "0.6462, 0.7362, 0.7852, 0.8648, 0.9976, 1.2189, 1.5880", \
            "0.7302, 0.8201, 0.8692, 0.9488, 1.0816, 1.3030, 1.6720", \
            "0.8386, 0.9282, 0.9772, 1.0569, 1.1897, 1.4110, 1.7800");
        }
        rise_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0348, 0.1257, 0.1913, 0.3034, 0.4947, 0.8155, 1.3510", \
            "0.0349, 0.1258, 0.1913, 0.3034, 0.4946, 0.8155, 1.3510", \
            "0.0347, 0.1258, 0.1913, 0.3034, 0.4947, 0.8155, 1.3510", \
            "0.0349, 0.1258, 0.1913, 0.3034, 0.4946, 0.8155, 1.3510", \
            "0.0349, 0.1258, 0.1913, 0.3034, 0.4947, 0.8155, 1.3510", \
            "0.0348, 0.1258, 0.1914, 0.3035, 0.4947, 0.8155, 1.3510", \
            "0.0345, 0.1257, 0.1913, 0.3034, 0.4947, 0.8156, 1.3510");
        }
        cell_fall (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.3149, 0.3936, 0.4378, 0.5021, 0.5986, 0.7563, 1.0190", \
            "0.3547, 0.4334, 0.4776, 0.5419, 0.6384, 0.7961, 1.0588", \
            "0.3845, 0.4633, 0.5074, 0.5718, 0.6683, 0.8259, 1.0887", \
            "0.4308, 0.5096, 0.5537, 0.6181, 0.7146, 0.8722, 1.1350", \
            "0.4965, 0.5755, 0.6196, 0.6840, 0.7805, 0.9382, 1.2009", \
            "0.5819, 0.6615, 0.7059, 0.7702, 0.8668, 1.0244, 1.2872", \
            "0.6904, 0.7698, 0.8145, 0.8793, 0.9761, 1.1338, 1.3966");
        }
        fall_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0261, 0.1033, 0.1500, 0.2200, 0.3379, 0.5438, 0.8982", \
            "0.0260, 0.1033, 0.1500, 0.2200, 0.3379, 0.5438, 0.8982", \
            "0.0260, 0.1033, 0.1500, 0.2200, 0.3379, 0.5438, 0.8982", \
            "0.0261, 0.1033, 0.1500, 0.2200, 0.3379, 0.5438, 0.8982", \
            "0.0261, 0.1035, 0.1501, 0.2200, 0.3379, 0.5438, 0.8982", \
            "0.0263, 0.1041, 0.1506, 0.2203, 0.3380, 0.5438, 0.8982", \
            "0.0262, 0.1045, 0.1514, 0.2213, 0.3387, 0.5441, 0.8982");
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : "VDD";
        rise_power (vs_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.035586, 0.036339, 0.036530, 0.036682, 0.036780, 0.036824, 0.036813", \
            "0.035576, 0.036329, 0.036521, 0.036673, 0.036771, 0.036817, 0.036811", \
            "0.035562, 0.036315, 0.036506, 0.036658, 0.036756, 0.036803, 0.036803", \
            "0.035529, 0.036282, 0.036473, 0.036625, 0.036722, 0.036771, 0.036779", \
            "0.035441, 0.036193, 0.036384, 0.036535, 0.036632, 0.036682, 0.036699", \
            "0.035181, 0.035930, 0.036120, 0.036270, 0.036367, 0.036419, 0.036441", \
            "0.034923, 0.035678, 0.035865, 0.036014, 0.036112, 0.036159, 0.036182");
        }
        fall_power (vs_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.035596, 0.036360, 0.036557, 0.036713, 0.036812, 0.036855, 0.036843", \
            "0.035614, 0.036379, 0.036577, 0.036733, 0.036831, 0.036877, 0.036870", \
            "0.035653, 0.036418, 0.036616, 0.036771, 0.036870, 0.036917, 0.036914", \
            "0.035750, 0.036516, 0.036713, 0.036868, 0.036967, 0.037015, 0.037020", \
            "0.035944, 0.036709, 0.036906, 0.037061, 0.037160, 0.037209, 0.037225", \
            "0.036140, 0.036897, 0.037093, 0.037248, 0.037347, 0.037400, 0.037421", \
            "0.036556, 0.037322, 0.037514, 0.037668, 0.037769, 0.037818, 0.037841");
        }
      }
    }
    pin (QN) {
      direction : "output";
      function : "IQN";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      min_capacitance : 0.001;
      max_capacitance : 0.3000;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.4658, 0.5534, 0.6022, 0.6817, 0.8145, 1.0359, 1.4049", \
            "0.5057, 0.5933, 0.6420, 0.7215, 0.8543, 1.0757, 1.4447", \
            "0.5355, 0.6231, 0.6719, 0.7514, 0.8842, 1.1055, 1.4745", \
            "0.5818, 0.6694, 0.7182, 0.7977, 0.9305, 1.1518, 1.5209", \
            "0.6476, 0.7352, 0.7840, 0.8635, 0.9963, 1.2177, 1.5867", \
            "0.7336, 0.8212, 0.8699, 0.9494, 1.0822, 1.3036, 1.6726", \
            "0.8421, 0.9298, 0.9786, 1.0581, 1.1909, 1.4122, 1.7812");
        }
        rise_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0337, 0.1245, 0.1904, 0.3030, 0.4945, 0.8155, 1.3510", \
            "0.0338, 0.1245, 0.1905, 0.3030, 0.4945, 0.8155, 1.3510", \
            "0.0336, 0.1245, 0.1905, 0.3030, 0.4945, 0.8155, 1.3510", \
            "0.0338, 0.1245, 0.1905, 0.3030, 0.4945, 0.8155, 1.3510", \
            "0.0337, 0.1245, 0.1904, 0.3030, 0.4945, 0.8155, 1.3510", \
            "0.0338, 0.1246, 0.1905, 0.3030, 0.4945, 0.8155, 1.3510", \
            "0.0339, 0.1246, 0.1905, 0.3030, 0.4946, 0.8155, 1.3510");
        }
        cell_fall (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.3089, 0.3847, 0.4281, 0.4930, 0.5901, 0.7479, 1.0106", \
            "0.3486, 0.4245, 0.4679, 0.5327, 0.6299, 0.7876, 1.0503", \
            "0.3783, 0.4541, 0.4975, 0.5624, 0.6595, 0.8173, 1.0800", \
            "0.4242, 0.5001, 0.5435, 0.6083, 0.7054, 0.8631, 1.1259", \
            "0.4895, 0.5653, 0.6087, 0.6734, 0.7705, 0.9283, 1.1910", \
            "0.5751, 0.6512, 0.6946, 0.7591, 0.8561, 1.0138, 1.2765", \
            "0.6847, 0.7610, 0.8045, 0.8690, 0.9659, 1.1236, 1.3863");
        }
        fall_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0248, 0.1010, 0.1490, 0.2205, 0.3392, 0.5444, 0.8982", \
            "0.0246, 0.1010, 0.1490, 0.2205, 0.3392, 0.5444, 0.8982", \
            "0.0248, 0.1010, 0.1490, 0.2205, 0.3392, 0.5444, 0.8982", \
            "0.0246, 0.1010, 0.1490, 0.2205, 0.3392, 0.5444, 0.8982", \
            "0.0246, 0.1010, 0.1489, 0.2203, 0.3390, 0.5444, 0.8982", \
            "0.0247, 0.1011, 0.1487, 0.2200, 0.3387, 0.5443, 0.8982", \
            "0.0249, 0.1015, 0.1489, 0.2200, 0.3385, 0.5441, 0.8982");
        }
      }
    }
  }
  /* isolo_1: Isolation cell, output clamped to 0. Characterised by char/char.tcl on the
     extracted netlist: delays from 50 % to 50 % of each pin's supply,
     transitions 20-80 %, inputs from the kit's inverters. */
  cell (isolo_1) {
    area : 10.8864;
    cell_footprint : "isolo";
    is_isolation_cell : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 153.906;
    leakage_power () {
      when : "!A&!ISO";
      value : 155.382;
    }
    leakage_power () {
      when : "!A&ISO";
      value : 145.803;
    }
    leakage_power () {
      when : "A&!ISO";
      value : 174.673;
    }
    leakage_power () {
      when : "A&ISO";
      value : 139.765;
    }
    pin (A) {
      direction : "input";
      isolation_cell_data_pin : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.003774;
      rise_capacitance : 0.003772;
      fall_capacitance : 0.003776;
    }
    pin (ISO) {
      direction : "input";
      isolation_cell_enable_pin : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.002350;
      rise_capacitance : 0.002350;
      fall_capacitance : 0.002351;
    }
    pin (X) {
      direction : "output";
      function : "(A&!ISO)";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      min_capacitance : 0.001;
      max_capacitance : 0.3000;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0750, 0.1414, 0.1827, 0.2504, 0.3635, 0.5519, 0.8657", \
            "0.1077, 0.1749, 0.2163, 0.2842, 0.3974, 0.5858, 0.8997", \
            "0.1308, 0.1992, 0.2407, 0.3087, 0.4220, 0.6104, 0.9243", \
            "0.1645, 0.2358, 0.2773, 0.3454, 0.4588, 0.6474, 0.9613", \
            "0.2108, 0.2886, 0.3301, 0.3979, 0.5113, 0.7000, 1.0141", \
            "0.2726, 0.3632, 0.4053, 0.4730, 0.5861, 0.7746, 1.0886", \
            "0.3549, 0.4670, 0.5128, 0.5816, 0.6952, 0.8840, 1.1980");
        }
        rise_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0220, 0.1024, 0.1609, 0.2585, 0.4225, 0.6959, 1.1516", \
            "0.0241, 0.1030, 0.1613, 0.2587, 0.4225, 0.6959, 1.1517", \
            "0.0272, 0.1040, 0.1619, 0.2592, 0.4228, 0.6960, 1.1517", \
            "0.0330, 0.1058, 0.1631, 0.2600, 0.4236, 0.6966, 1.1520", \
            "0.0423, 0.1101, 0.1653, 0.2612, 0.4245, 0.6975, 1.1528", \
            "0.0563, 0.1206, 0.1715, 0.2642, 0.4260, 0.6987, 1.1539", \
            "0.0773, 0.1445, 0.1891, 0.2751, 0.4323, 0.7026, 1.1563");
        }
        cell_fall (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0634, 0.1180, 0.1516, 0.2067, 0.2988, 0.4521, 0.7075", \
            "0.0970, 0.1528, 0.1866, 0.2419, 0.3340, 0.4873, 0.7428", \
            "0.1202, 0.1778, 0.2117, 0.2671, 0.3593, 0.5126, 0.7680", \
            "0.1531, 0.2142, 0.2483, 0.3038, 0.3961, 0.5495, 0.8049", \
            "0.1962, 0.2643, 0.2988, 0.3542, 0.4465, 0.6000, 0.8555", \
            "0.2499, 0.3305, 0.3665, 0.4223, 0.5145, 0.6678, 0.9233", \
            "0.3134, 0.4143, 0.4549, 0.5134, 0.6069, 0.7609, 1.0165");
        }
        fall_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0170, 0.0788, 0.1231, 0.1972, 0.3216, 0.5291, 0.8750", \
            "0.0195, 0.0795, 0.1235, 0.1973, 0.3216, 0.5291, 0.8750", \
            "0.0225, 0.0808, 0.1244, 0.1978, 0.3219, 0.5292, 0.8750", \
            "0.0281, 0.0835, 0.1261, 0.1990, 0.3227, 0.5297, 0.8752", \
            "0.0374, 0.0891, 0.1297, 0.2011, 0.3242, 0.5310, 0.8761", \
            "0.0515, 0.1012, 0.1382, 0.2062, 0.3269, 0.5328, 0.8777", \
            "0.0728, 0.1259, 0.1587, 0.2210, 0.3366, 0.5389, 0.8815");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDD";
        rise_power (vs_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.005465, 0.005983, 0.006052, 0.006094, 0.006118, 0.006131, 0.006138", \
            "0.005160, 0.005567, 0.005664, 0.005738, 0.005790, 0.005822, 0.005841", \
            "0.005189, 0.005523, 0.005623, 0.005709, 0.005775, 0.005820, 0.005848", \
            "0.005462, 0.005688, 0.005783, 0.005876, 0.005956, 0.006015, 0.006056", \
            "0.006265, 0.006335, 0.006414, 0.006502, 0.006589, 0.006662, 0.006716", \
            "0.008204, 0.008039, 0.008087, 0.008156, 0.008237, 0.008315, 0.008382", \
            "0.012552, 0.011988, 0.011983, 0.012013, 0.012069, 0.012138, 0.012208");
        }
        fall_power (vs_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.010125, 0.010687, 0.010732, 0.010758, 0.010773, 0.010782, 0.010786", \
            "0.009724, 0.010239, 0.010325, 0.010384, 0.010423, 0.010446, 0.010460", \
            "0.009738, 0.010191, 0.010292, 0.010370, 0.010424, 0.010459, 0.010480", \
            "0.010013, 0.010358, 0.010467, 0.010562, 0.010634, 0.010684, 0.010716", \
            "0.010846, 0.011023, 0.011125, 0.011226, 0.011314, 0.011381, 0.011427", \
            "0.012856, 0.012772, 0.012849, 0.012941, 0.013034, 0.013114, 0.013174", \
            "0.017333, 0.016811, 0.016835, 0.016893, 0.016972, 0.017054, 0.017125");
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.1471, 0.2136, 0.2550, 0.3228, 0.4359, 0.6243, 0.9381", \
            "0.1864, 0.2530, 0.2944, 0.3621, 0.4753, 0.6637, 0.9775", \
            "0.2177, 0.2844, 0.3257, 0.3935, 0.5067, 0.6951, 1.0089", \
            "0.2660, 0.3330, 0.3744, 0.4422, 0.5554, 0.7438, 1.0576", \
            "0.3352, 0.4031, 0.4445, 0.5124, 0.6256, 0.8140, 1.1278", \
            "0.4296, 0.4994, 0.5410, 0.6089, 0.7221, 0.9105, 1.2244", \
            "0.5560, 0.6296, 0.6714, 0.7395, 0.8527, 1.0411, 1.3550");
        }
        rise_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0225, 0.1025, 0.1609, 0.2585, 0.4225, 0.6959, 1.1517", \
            "0.0225, 0.1025, 0.1609, 0.2585, 0.4225, 0.6959, 1.1517", \
            "0.0228, 0.1026, 0.1609, 0.2585, 0.4225, 0.6959, 1.1517", \
            "0.0234, 0.1028, 0.1611, 0.2586, 0.4225, 0.6959, 1.1517", \
            "0.0246, 0.1033, 0.1613, 0.2587, 0.4225, 0.6959, 1.1517", \
            "0.0275, 0.1044, 0.1620, 0.2590, 0.4226, 0.6959, 1.1517", \
            "0.0325, 0.1068, 0.1635, 0.2598, 0.4230, 0.6960, 1.1517");
        }
        cell_fall (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.1145, 0.1700, 0.2038, 0.2591, 0.3513, 0.5047, 0.7602", \
            "0.1533, 0.2088, 0.2426, 0.2979, 0.3901, 0.5435, 0.7991", \
            "0.1810, 0.2366, 0.2704, 0.3257, 0.4180, 0.5714, 0.8269", \
            "0.2229, 0.2788, 0.3127, 0.3680, 0.4603, 0.6137, 0.8693", \
            "0.2822, 0.3390, 0.3729, 0.4283, 0.5205, 0.6740, 0.9296", \
            "0.3604, 0.4191, 0.4532, 0.5087, 0.6009, 0.7544, 1.0100", \
            "0.4571, 0.5196, 0.5540, 0.6097, 0.7020, 0.8554, 1.1109");
        }
        fall_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0181, 0.0793, 0.1236, 0.1975, 0.3219, 0.5294, 0.8753", \
            "0.0183, 0.0794, 0.1236, 0.1975, 0.3219, 0.5294, 0.8753", \
            "0.0185, 0.0795, 0.1236, 0.1976, 0.3219, 0.5294, 0.8753", \
            "0.0192, 0.0797, 0.1237, 0.1976, 0.3219, 0.5294, 0.8753", \
            "0.0208, 0.0802, 0.1240, 0.1977, 0.3220, 0.5294, 0.8753", \
            "0.0239, 0.0815, 0.1248, 0.1981, 0.3221, 0.5295, 0.8753", \
            "0.0294, 0.0843, 0.1268, 0.1993, 0.3227, 0.5296, 0.8753");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : "VDD";
        rise_power (vs_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.013391, 0.013889, 0.013973, 0.014026, 0.014057, 0.014072, 0.014079", \
            "0.013118, 0.013603, 0.013688, 0.013745, 0.013778, 0.013796, 0.013805", \
            "0.013056, 0.013526, 0.013614, 0.013675, 0.013712, 0.013733, 0.013744", \
            "0.013081, 0.013526, 0.013618, 0.013685, 0.013730, 0.013756, 0.013770", \
            "0.013325, 0.013726, 0.013824, 0.013901, 0.013955, 0.013989, 0.014010", \
            "0.014058, 0.014395, 0.014496, 0.014583, 0.014649, 0.014694, 0.014723", \
            "0.015850, 0.016097, 0.016195, 0.016289, 0.016367, 0.016424, 0.016463");
        }
        fall_power (vs_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.012207, 0.012764, 0.012828, 0.012869, 0.012895, 0.012910, 0.012919", \
            "0.011885, 0.012428, 0.012499, 0.012546, 0.012575, 0.012593, 0.012603", \
            "0.011792, 0.012323, 0.012400, 0.012453, 0.012486, 0.012506, 0.012518", \
            "0.011797, 0.012305, 0.012392, 0.012454, 0.012495, 0.012520, 0.012536", \
            "0.012045, 0.012511, 0.012610, 0.012685, 0.012737, 0.012771, 0.012792", \
            "0.012825, 0.013221, 0.013329, 0.013418, 0.013484, 0.013529, 0.013558", \
            "0.014727, 0.015015, 0.015124, 0.015223, 0.015304, 0.015362, 0.015400");
        }
      }
    }
  }
}
