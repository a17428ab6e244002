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
          values ("-0.0636, -0.1252, -0.1837, -0.2414, -0.2891", \
            "-0.0342, -0.0919, -0.1623, -0.2560, -0.3340", \
            "0.0587, 0.0010, -0.0459, -0.1114, -0.2256", \
            "0.2706, 0.2207, 0.2249, 0.2288, 0.1313", \
            "0.6152, 0.5897, 0.6787, 0.7912, 0.7151");
        }
        fall_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("-0.0647, -0.1275, -0.1870, -0.2436, -0.2904", \
            "-0.0448, -0.1035, -0.1767, -0.2684, -0.3425", \
            "0.0281, -0.0305, -0.0815, -0.1454, -0.2556", \
            "0.1962, 0.1472, 0.1410, 0.1509, 0.0614", \
            "0.4744, 0.4394, 0.5130, 0.6319, 0.5733");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("0.0888, 0.1622, 0.2407, 0.3188, 0.3784", \
            "0.1386, 0.2181, 0.3180, 0.4336, 0.5174", \
            "0.1982, 0.2782, 0.3962, 0.5497, 0.6892", \
            "0.3440, 0.4399, 0.5869, 0.7804, 0.9549", \
            "0.5923, 0.7018, 0.9034, 1.1780, 1.3605");
        }
        fall_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("0.0894, 0.1626, 0.2423, 0.3204, 0.3810", \
            "0.1463, 0.2265, 0.3275, 0.4429, 0.5266", \
            "0.2248, 0.3062, 0.4247, 0.5787, 0.7165", \
            "0.4116, 0.5104, 0.6640, 0.8554, 1.0208", \
            "0.7327, 0.8412, 1.0558, 1.3304, 1.4907");
        }
      }
    }
    pin (INN) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.001726;
      rise_capacitance : 0.001962;
      fall_capacitance : 0.001490;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("-0.0636, -0.1262, -0.1857, -0.2423, -0.2890", \
            "-0.0362, -0.0950, -0.1682, -0.2599, -0.3340", \
            "0.0536, -0.0049, -0.0558, -0.1198, -0.2301", \
            "0.2586, 0.2095, 0.2034, 0.2134, 0.1238", \
            "0.5983, 0.5633, 0.6369, 0.7559, 0.6972");
        }
        fall_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("-0.0647, -0.1264, -0.1850, -0.2427, -0.2905", \
            "-0.0428, -0.1004, -0.1707, -0.2645, -0.3426", \
            "0.0331, -0.0246, -0.0715, -0.1369, -0.2510", \
            "0.2082, 0.1583, 0.1625, 0.1663, 0.0688", \
            "0.4914, 0.4659, 0.5549, 0.6673, 0.5912");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("0.0885, 0.1615, 0.2412, 0.3193, 0.3800", \
            "0.1383, 0.2184, 0.3194, 0.4348, 0.5180", \
            "0.1998, 0.2812, 0.3997, 0.5536, 0.6913", \
            "0.3500, 0.4489, 0.6024, 0.7938, 0.9593", \
            "0.6098, 0.7183, 0.9329, 1.2076, 1.3678");
        }
        fall_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("0.0897, 0.1633, 0.2418, 0.3200, 0.3795", \
            "0.1466, 0.2261, 0.3260, 0.4418, 0.5260", \
            "0.2232, 0.3032, 0.4212, 0.5747, 0.7143", \
            "0.4056, 0.5014, 0.6485, 0.8419, 1.0166", \
            "0.7152, 0.8247, 1.0263, 1.3009, 1.4834");
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.015268;
      rise_capacitance : 0.015435;
      fall_capacitance : 0.015101;
      internal_power () {
        related_pg_pin : "VDD";
        rise_power (vs_passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.029166, 0.028381, 0.028684, 0.029587, 0.031606, 0.034953, 0.040957");
        }
        fall_power (vs_passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.040222, 0.038887, 0.038511, 0.038418, 0.039032, 0.041021, 0.046066");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (vs_mpw_5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("0.2060, 0.2412, 0.3307, 0.4681, 0.6145");
        }
        fall_constraint (vs_mpw_5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("0.0813, 0.1736, 0.2531, 0.2643, 0.1210");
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
          values ("0.4669, 0.5571, 0.6061, 0.6858, 0.8186, 1.0399, 1.4088", \
            "0.5064, 0.5966, 0.6453, 0.7248, 0.8577, 1.0793, 1.4483", \
            "0.5353, 0.6261, 0.6752, 0.7547, 0.8873, 1.1086, 1.4779", \
            "0.5818, 0.6720, 0.7210, 0.8000, 0.9332, 1.1543, 1.5234", \
            "0.6463, 0.7365, 0.7857, 0.8652, 0.9980, 1.2188, 1.5880", \
            "0.7298, 0.8212, 0.8694, 0.9489, 1.0826, 1.3036, 1.6724", \
            "0.8385, 0.9283, 0.9776, 1.0571, 1.1900, 1.4115, 1.7805");
        }
        rise_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0374, 0.1260, 0.1916, 0.3034, 0.4947, 0.8158, 1.3514", \
            "0.0358, 0.1261, 0.1915, 0.3036, 0.4947, 0.8155, 1.3513", \
            "0.0369, 0.1267, 0.1914, 0.3038, 0.4947, 0.8156, 1.3512", \
            "0.0357, 0.1267, 0.1916, 0.3037, 0.4949, 0.8155, 1.3512", \
            "0.0368, 0.1264, 0.1917, 0.3035, 0.4946, 0.8157, 1.3511", \
            "0.0367, 0.1266, 0.1918, 0.3039, 0.4952, 0.8157, 1.3512", \
            "0.0357, 0.1265, 0.1915, 0.3039, 0.4952, 0.8161, 1.3512");
        }
        cell_fall (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.3153, 0.3940, 0.4381, 0.5026, 0.5992, 0.7569, 1.0195", \
            "0.3548, 0.4337, 0.4775, 0.5418, 0.6384, 0.7964, 1.0591", \
            "0.3843, 0.4634, 0.5076, 0.5718, 0.6683, 0.8258, 1.0889", \
            "0.4310, 0.5098, 0.5539, 0.6177, 0.7147, 0.8721, 1.1350", \
            "0.4969, 0.5756, 0.6199, 0.6842, 0.7809, 0.9379, 1.2008", \
            "0.5818, 0.6624, 0.7059, 0.7703, 0.8675, 1.0252, 1.2875", \
            "0.6903, 0.7698, 0.8146, 0.8795, 0.9762, 1.1343, 1.3969");
        }
        fall_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0271, 0.1034, 0.1501, 0.2202, 0.3382, 0.5438, 0.8984", \
            "0.0270, 0.1035, 0.1502, 0.2201, 0.3381, 0.5442, 0.8986", \
            "0.0270, 0.1036, 0.1502, 0.2203, 0.3382, 0.5440, 0.8988", \
            "0.0269, 0.1036, 0.1503, 0.2201, 0.3381, 0.5439, 0.8985", \
            "0.0271, 0.1036, 0.1503, 0.2205, 0.3381, 0.5439, 0.8985", \
            "0.0272, 0.1043, 0.1508, 0.2206, 0.3391, 0.5445, 0.8982", \
            "0.0273, 0.1048, 0.1516, 0.2215, 0.3397, 0.5451, 0.8988");
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : "VDD";
        rise_power (vs_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.035649, 0.036336, 0.036512, 0.036697, 0.036785, 0.036824, 0.036796", \
            "0.035600, 0.036357, 0.036595, 0.036689, 0.036864, 0.036872, 0.036840", \
            "0.035620, 0.036230, 0.036479, 0.036611, 0.036669, 0.036789, 0.036706", \
            "0.035543, 0.036309, 0.036493, 0.036741, 0.036733, 0.036839, 0.036833", \
            "0.035491, 0.036083, 0.036391, 0.036407, 0.036625, 0.036670, 0.036709", \
            "0.035231, 0.035944, 0.036083, 0.036233, 0.036253, 0.036405, 0.036473", \
            "0.035014, 0.035748, 0.035943, 0.036087, 0.036129, 0.036217, 0.036239");
        }
        fall_power (vs_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.035660, 0.036361, 0.036544, 0.036727, 0.036817, 0.036855, 0.036830", \
            "0.035636, 0.036405, 0.036650, 0.036751, 0.036924, 0.036931, 0.036898", \
            "0.035712, 0.036334, 0.036591, 0.036727, 0.036795, 0.036906, 0.036823", \
            "0.035768, 0.036543, 0.036731, 0.036992, 0.036987, 0.037087, 0.037074", \
            "0.035996, 0.036600, 0.036914, 0.036928, 0.037155, 0.037203, 0.037240", \
            "0.036189, 0.036902, 0.037057, 0.037212, 0.037230, 0.037385, 0.037445", \
            "0.036641, 0.037389, 0.037588, 0.037735, 0.037781, 0.037871, 0.037893");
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
          values ("0.4663, 0.5540, 0.6028, 0.6823, 0.8152, 1.0365, 1.4055", \
            "0.5058, 0.5936, 0.6421, 0.7214, 0.8544, 1.0760, 1.4451", \
            "0.5350, 0.6234, 0.6722, 0.7516, 0.8842, 1.1055, 1.4748", \
            "0.5820, 0.6697, 0.7185, 0.7974, 0.9307, 1.1518, 1.5210", \
            "0.6478, 0.7355, 0.7845, 0.8639, 0.9967, 1.2176, 1.5868", \
            "0.7333, 0.8222, 0.8702, 0.9496, 1.0832, 1.3043, 1.6730", \
            "0.8419, 0.9299, 0.9789, 1.0583, 1.1913, 1.4127, 1.7817");
        }
        rise_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0365, 0.1249, 0.1906, 0.3031, 0.4945, 0.8157, 1.3513", \
            "0.0347, 0.1250, 0.1905, 0.3031, 0.4946, 0.8155, 1.3513", \
            "0.0360, 0.1250, 0.1906, 0.3033, 0.4946, 0.8156, 1.3513", \
            "0.0348, 0.1251, 0.1909, 0.3032, 0.4947, 0.8155, 1.3512", \
            "0.0355, 0.1252, 0.1909, 0.3031, 0.4945, 0.8157, 1.3511", \
            "0.0352, 0.1253, 0.1909, 0.3035, 0.4950, 0.8157, 1.3512", \
            "0.0347, 0.1256, 0.1907, 0.3035, 0.4950, 0.8160, 1.3512");
        }
        cell_fall (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.3093, 0.3851, 0.4285, 0.4935, 0.5908, 0.7485, 1.0110", \
            "0.3488, 0.4247, 0.4678, 0.5325, 0.6298, 0.7878, 1.0506", \
            "0.3781, 0.4543, 0.4977, 0.5625, 0.6596, 0.8172, 1.0802", \
            "0.4246, 0.5003, 0.5437, 0.6079, 0.7056, 0.8631, 1.1259", \
            "0.4899, 0.5655, 0.6090, 0.6737, 0.7710, 0.9281, 1.1910", \
            "0.5750, 0.6521, 0.6946, 0.7591, 0.8568, 1.0146, 1.2770", \
            "0.6847, 0.7610, 0.8047, 0.8691, 0.9660, 1.1240, 1.3867");
        }
        fall_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0257, 0.1011, 0.1492, 0.2206, 0.3393, 0.5445, 0.8987", \
            "0.0256, 0.1013, 0.1491, 0.2206, 0.3393, 0.5449, 0.8988", \
            "0.0256, 0.1013, 0.1491, 0.2207, 0.3394, 0.5447, 0.8988", \
            "0.0254, 0.1013, 0.1492, 0.2206, 0.3393, 0.5446, 0.8987", \
            "0.0254, 0.1012, 0.1491, 0.2206, 0.3392, 0.5445, 0.8984", \
            "0.0257, 0.1013, 0.1489, 0.2202, 0.3395, 0.5446, 0.8982", \
            "0.0259, 0.1018, 0.1491, 0.2202, 0.3392, 0.5451, 0.8988");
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
      capacitance : 0.003761;
      rise_capacitance : 0.003770;
      fall_capacitance : 0.003753;
    }
    pin (ISO) {
      direction : "input";
      isolation_cell_enable_pin : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.002345;
      rise_capacitance : 0.002347;
      fall_capacitance : 0.002343;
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
          values ("0.0753, 0.1417, 0.1829, 0.2507, 0.3639, 0.5523, 0.8660", \
            "0.1076, 0.1748, 0.2163, 0.2841, 0.3973, 0.5857, 0.8996", \
            "0.1303, 0.1987, 0.2404, 0.3082, 0.4216, 0.6100, 0.9239", \
            "0.1640, 0.2355, 0.2770, 0.3451, 0.4586, 0.6472, 0.9610", \
            "0.2101, 0.2881, 0.3297, 0.3975, 0.5108, 0.6996, 1.0135", \
            "0.2723, 0.3631, 0.4053, 0.4730, 0.5860, 0.7746, 1.0885", \
            "0.3548, 0.4669, 0.5128, 0.5817, 0.6953, 0.8842, 1.1980");
        }
        rise_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0221, 0.1031, 0.1612, 0.2596, 0.4230, 0.6964, 1.1521", \
            "0.0247, 0.1039, 0.1619, 0.2597, 0.4235, 0.6964, 1.1521", \
            "0.0281, 0.1048, 0.1625, 0.2604, 0.4235, 0.6963, 1.1522", \
            "0.0336, 0.1065, 0.1635, 0.2612, 0.4241, 0.6971, 1.1524", \
            "0.0434, 0.1111, 0.1658, 0.2619, 0.4255, 0.6983, 1.1530", \
            "0.0575, 0.1216, 0.1724, 0.2650, 0.4271, 0.6994, 1.1541", \
            "0.0784, 0.1455, 0.1896, 0.2762, 0.4334, 0.7034, 1.1565");
        }
        cell_fall (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0636, 0.1181, 0.1517, 0.2068, 0.2989, 0.4522, 0.7076", \
            "0.0968, 0.1526, 0.1864, 0.2416, 0.3338, 0.4871, 0.7425", \
            "0.1199, 0.1775, 0.2114, 0.2668, 0.3589, 0.5122, 0.7677", \
            "0.1526, 0.2138, 0.2479, 0.3034, 0.3957, 0.5490, 0.8044", \
            "0.1958, 0.2640, 0.2985, 0.3539, 0.4462, 0.5997, 0.8552", \
            "0.2493, 0.3303, 0.3663, 0.4221, 0.5142, 0.6676, 0.9230", \
            "0.3129, 0.4140, 0.4547, 0.5132, 0.6067, 0.7607, 1.0163");
        }
        fall_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0173, 0.0790, 0.1232, 0.1973, 0.3218, 0.5294, 0.8753", \
            "0.0200, 0.0797, 0.1237, 0.1975, 0.3218, 0.5294, 0.8752", \
            "0.0228, 0.0811, 0.1246, 0.1980, 0.3221, 0.5295, 0.8751", \
            "0.0291, 0.0838, 0.1264, 0.1993, 0.3230, 0.5300, 0.8754", \
            "0.0385, 0.0894, 0.1300, 0.2012, 0.3244, 0.5313, 0.8763", \
            "0.0536, 0.1020, 0.1389, 0.2065, 0.3271, 0.5331, 0.8779", \
            "0.0752, 0.1272, 0.1593, 0.2216, 0.3370, 0.5392, 0.8819");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDD";
        rise_power (vs_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.005465, 0.005982, 0.006051, 0.006094, 0.006118, 0.006132, 0.006139", \
            "0.005190, 0.005589, 0.005682, 0.005755, 0.005805, 0.005836, 0.005855", \
            "0.005248, 0.005572, 0.005669, 0.005752, 0.005816, 0.005860, 0.005887", \
            "0.005524, 0.005739, 0.005831, 0.005920, 0.005996, 0.006054, 0.006093", \
            "0.006350, 0.006390, 0.006459, 0.006539, 0.006618, 0.006685, 0.006736", \
            "0.008246, 0.008070, 0.008112, 0.008177, 0.008253, 0.008329, 0.008393", \
            "0.012586, 0.012016, 0.012007, 0.012031, 0.012083, 0.012149, 0.012217");
        }
        fall_power (vs_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.010124, 0.010691, 0.010737, 0.010763, 0.010778, 0.010787, 0.010792", \
            "0.009780, 0.010277, 0.010362, 0.010421, 0.010460, 0.010483, 0.010498", \
            "0.009850, 0.010271, 0.010367, 0.010441, 0.010494, 0.010528, 0.010549", \
            "0.010104, 0.010419, 0.010521, 0.010609, 0.010678, 0.010726, 0.010757", \
            "0.010925, 0.011067, 0.011160, 0.011255, 0.011338, 0.011401, 0.011446", \
            "0.012930, 0.012816, 0.012883, 0.012967, 0.013053, 0.013129, 0.013187", \
            "0.017390, 0.016853, 0.016868, 0.016918, 0.016990, 0.017067, 0.017135");
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.1473, 0.2139, 0.2552, 0.3230, 0.4362, 0.6246, 0.9382", \
            "0.1862, 0.2528, 0.2941, 0.3619, 0.4751, 0.6635, 0.9772", \
            "0.2172, 0.2839, 0.3253, 0.3931, 0.5063, 0.6946, 1.0085", \
            "0.2654, 0.3324, 0.3738, 0.4416, 0.5548, 0.7431, 1.0570", \
            "0.3349, 0.4028, 0.4443, 0.5121, 0.6254, 0.8137, 1.1276", \
            "0.4292, 0.4992, 0.5408, 0.6087, 0.7218, 0.9104, 1.2241", \
            "0.5556, 0.6295, 0.6713, 0.7394, 0.8526, 1.0411, 1.3547");
        }
        rise_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0225, 0.1033, 0.1612, 0.2593, 0.4233, 0.6966, 1.1519", \
            "0.0226, 0.1033, 0.1612, 0.2594, 0.4233, 0.6966, 1.1520", \
            "0.0232, 0.1031, 0.1615, 0.2597, 0.4231, 0.6960, 1.1521", \
            "0.0237, 0.1030, 0.1616, 0.2589, 0.4231, 0.6966, 1.1519", \
            "0.0254, 0.1035, 0.1619, 0.2599, 0.4234, 0.6962, 1.1519", \
            "0.0281, 0.1053, 0.1625, 0.2591, 0.4237, 0.6967, 1.1518", \
            "0.0332, 0.1076, 0.1638, 0.2605, 0.4239, 0.6967, 1.1519");
        }
        cell_fall (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.1149, 0.1704, 0.2041, 0.2594, 0.3516, 0.5050, 0.7606", \
            "0.1534, 0.2089, 0.2427, 0.2980, 0.3902, 0.5436, 0.7991", \
            "0.1806, 0.2363, 0.2700, 0.3253, 0.4175, 0.5710, 0.8265", \
            "0.2226, 0.2786, 0.3124, 0.3677, 0.4599, 0.6134, 0.8690", \
            "0.2817, 0.3385, 0.3724, 0.4278, 0.5200, 0.6735, 0.9290", \
            "0.3601, 0.4189, 0.4530, 0.5084, 0.6007, 0.7542, 1.0097", \
            "0.4569, 0.5195, 0.5539, 0.6095, 0.7017, 0.8551, 1.1107");
        }
        fall_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0186, 0.0796, 0.1236, 0.1976, 0.3221, 0.5295, 0.8757", \
            "0.0188, 0.0797, 0.1236, 0.1976, 0.3220, 0.5295, 0.8757", \
            "0.0191, 0.0797, 0.1238, 0.1977, 0.3222, 0.5297, 0.8756", \
            "0.0196, 0.0800, 0.1238, 0.1976, 0.3222, 0.5296, 0.8757", \
            "0.0212, 0.0805, 0.1241, 0.1978, 0.3222, 0.5296, 0.8757", \
            "0.0249, 0.0819, 0.1250, 0.1982, 0.3224, 0.5298, 0.8756", \
            "0.0301, 0.0847, 0.1269, 0.1994, 0.3228, 0.5297, 0.8758");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : "VDD";
        rise_power (vs_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.013401, 0.013892, 0.013975, 0.014027, 0.014057, 0.014072, 0.014079", \
            "0.013145, 0.013626, 0.013710, 0.013766, 0.013800, 0.013817, 0.013827", \
            "0.013096, 0.013555, 0.013641, 0.013702, 0.013739, 0.013760, 0.013772", \
            "0.013118, 0.013553, 0.013643, 0.013710, 0.013754, 0.013780, 0.013795", \
            "0.013354, 0.013748, 0.013843, 0.013920, 0.013974, 0.014009, 0.014030", \
            "0.014095, 0.014425, 0.014523, 0.014608, 0.014673, 0.014718, 0.014746", \
            "0.015887, 0.016126, 0.016222, 0.016313, 0.016389, 0.016445, 0.016483");
        }
        fall_power (vs_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.012214, 0.012763, 0.012827, 0.012867, 0.012892, 0.012907, 0.012916", \
            "0.011934, 0.012465, 0.012535, 0.012582, 0.012611, 0.012628, 0.012639", \
            "0.011886, 0.012401, 0.012477, 0.012529, 0.012562, 0.012583, 0.012595", \
            "0.011896, 0.012378, 0.012462, 0.012523, 0.012563, 0.012589, 0.012604", \
            "0.012136, 0.012585, 0.012681, 0.012755, 0.012807, 0.012840, 0.012862", \
            "0.012921, 0.013297, 0.013399, 0.013485, 0.013549, 0.013593, 0.013621", \
            "0.014827, 0.015080, 0.015179, 0.015272, 0.015347, 0.015401, 0.015438");
        }
      }
    }
  }
}
