library (vulpes_shift_fast_1p32V_m40C) {
  comment : "vulpes-shift cells, characterised with ngspice (char/char.tcl)";
  delay_model : table_lookup;
  technology (cmos);
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (VDD, 1.32);
  voltage_map (VDDH, 3.6);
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (vulpes_shift_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : vulpes_shift_fast_1p32V_m40C;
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
    cell_leakage_power : 41506100;
    leakage_power () {
      when : "!CLK&!INP&INN&!Q&QN";
      value : 1260.87;
    }
    leakage_power () {
      when : "!CLK&!INP&INN&Q&!QN";
      value : 1260.87;
    }
    leakage_power () {
      when : "!CLK&INP&!INN&!Q&QN";
      value : 1260.87;
    }
    leakage_power () {
      when : "!CLK&INP&!INN&Q&!QN";
      value : 1260.87;
    }
    leakage_power () {
      when : "CLK&!INP&INN&!Q&QN";
      value : 1281.15;
    }
    leakage_power () {
      when : "CLK&!INP&INN&Q&!QN";
      value : 166021000;
    }
    leakage_power () {
      when : "CLK&INP&!INN&!Q&QN";
      value : 166021000;
    }
    leakage_power () {
      when : "CLK&INP&!INN&Q&!QN";
      value : 1281.15;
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
      capacitance : 0.001811;
      rise_capacitance : 0.002036;
      fall_capacitance : 0.001585;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("-0.0470, -0.0899, -0.1201, -0.1477, -0.1769", \
            "-0.0087, -0.0499, -0.0967, -0.1613, -0.2100", \
            "0.0879, 0.0605, 0.0373, -0.0499, -0.1730", \
            "0.3009, 0.3137, 0.3385, 0.2281, -0.0302", \
            "0.6583, 0.7150, 0.8159, 0.6693, 0.2481");
        }
        fall_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("-0.0479, -0.0911, -0.1214, -0.1489, -0.1790", \
            "-0.0176, -0.0597, -0.1064, -0.1700, -0.2177", \
            "0.0636, 0.0334, 0.0080, -0.0760, -0.1932", \
            "0.2433, 0.2502, 0.2701, 0.1666, -0.0818", \
            "0.5426, 0.5906, 0.6780, 0.5459, 0.1444");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("0.0679, 0.1229, 0.1657, 0.2078, 0.2640", \
            "0.1109, 0.1728, 0.2362, 0.3046, 0.3763", \
            "0.1722, 0.2455, 0.3236, 0.4256, 0.5359", \
            "0.3315, 0.4357, 0.5431, 0.6016, 0.7312", \
            "0.5942, 0.7290, 0.8783, 0.9231, 0.8226");
        }
        fall_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("0.0703, 0.1231, 0.1662, 0.2092, 0.2646", \
            "0.1178, 0.1795, 0.2428, 0.3124, 0.3837", \
            "0.1944, 0.2704, 0.3484, 0.4483, 0.5561", \
            "0.3872, 0.4876, 0.5985, 0.6577, 0.7845", \
            "0.7011, 0.8393, 0.9990, 1.0329, 0.9241");
        }
      }
    }
    pin (INN) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.001826;
      rise_capacitance : 0.002070;
      fall_capacitance : 0.001583;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("-0.0469, -0.0901, -0.1202, -0.1477, -0.1778", \
            "-0.0107, -0.0529, -0.0998, -0.1633, -0.2110", \
            "0.0830, 0.0526, 0.0273, -0.0568, -0.1744", \
            "0.2900, 0.2971, 0.3169, 0.2134, -0.0354", \
            "0.6353, 0.6835, 0.7708, 0.6388, 0.2370");
        }
        fall_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("-0.0480, -0.0910, -0.1213, -0.1489, -0.1780", \
            "-0.0155, -0.0566, -0.1034, -0.1680, -0.2167", \
            "0.0686, 0.0413, 0.0180, -0.0691, -0.1921", \
            "0.2542, 0.2669, 0.2917, 0.1813, -0.0767", \
            "0.5655, 0.6221, 0.7231, 0.5765, 0.1554");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("0.0696, 0.1222, 0.1651, 0.2082, 0.2636", \
            "0.1115, 0.1732, 0.2365, 0.3058, 0.3770", \
            "0.1755, 0.2517, 0.3296, 0.4295, 0.5373", \
            "0.3413, 0.4415, 0.5524, 0.6119, 0.7386", \
            "0.6092, 0.7473, 0.9070, 0.9409, 0.8320");
        }
        fall_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("0.0687, 0.1239, 0.1668, 0.2089, 0.2651", \
            "0.1171, 0.1791, 0.2426, 0.3110, 0.3831", \
            "0.1910, 0.2643, 0.3424, 0.4445, 0.5548", \
            "0.3773, 0.4818, 0.5892, 0.6477, 0.7771", \
            "0.6860, 0.8210, 0.9704, 1.0151, 0.9146");
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.015761;
      rise_capacitance : 0.015879;
      fall_capacitance : 0.015642;
      internal_power () {
        related_pg_pin : "VDD";
        rise_power (vs_passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.036840, 0.036592, 0.037717, 0.039747, 0.043759, 0.052415, 0.074583");
        }
        fall_power (vs_passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.049373, 0.047854, 0.047904, 0.049001, 0.052420, 0.060586, 0.078737");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (vs_mpw_5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("0.1347, 0.1667, 0.2304, 0.3125, 0.4091");
        }
        fall_constraint (vs_mpw_5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("0.0557, 0.1132, 0.1215, 0.0053, 0.0072");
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
          values ("0.3083, 0.3682, 0.3999, 0.4507, 0.5353, 0.6755, 0.9099", \
            "0.3397, 0.3995, 0.4310, 0.4818, 0.5662, 0.7070, 0.9412", \
            "0.3602, 0.4204, 0.4522, 0.5029, 0.5872, 0.7275, 0.9620", \
            "0.3900, 0.4498, 0.4815, 0.5318, 0.6168, 0.7566, 0.9907", \
            "0.4277, 0.4873, 0.5192, 0.5700, 0.6546, 0.7946, 1.0286", \
            "0.4759, 0.5359, 0.5674, 0.6182, 0.7029, 0.8436, 1.0771", \
            "0.5455, 0.6048, 0.6366, 0.6874, 0.7718, 0.9123, 1.1465");
        }
        rise_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0243, 0.0831, 0.1245, 0.1957, 0.3176, 0.5229, 0.8665", \
            "0.0245, 0.0830, 0.1248, 0.1956, 0.3176, 0.5230, 0.8664", \
            "0.0244, 0.0834, 0.1245, 0.1957, 0.3175, 0.5229, 0.8661", \
            "0.0245, 0.0834, 0.1249, 0.1956, 0.3176, 0.5229, 0.8664", \
            "0.0245, 0.0833, 0.1249, 0.1959, 0.3176, 0.5231, 0.8661", \
            "0.0246, 0.0835, 0.1247, 0.1958, 0.3177, 0.5231, 0.8660", \
            "0.0238, 0.0832, 0.1245, 0.1957, 0.3176, 0.5232, 0.8665");
        }
        cell_fall (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.2081, 0.2596, 0.2883, 0.3308, 0.3957, 0.5010, 0.6763", \
            "0.2395, 0.2910, 0.3196, 0.3621, 0.4268, 0.5322, 0.7079", \
            "0.2604, 0.3121, 0.3410, 0.3834, 0.4481, 0.5533, 0.7289", \
            "0.2904, 0.3422, 0.3708, 0.4129, 0.4783, 0.5832, 0.7583", \
            "0.3291, 0.3807, 0.4097, 0.4522, 0.5172, 0.6220, 0.7972", \
            "0.3779, 0.4302, 0.4589, 0.5016, 0.5667, 0.6720, 0.8470", \
            "0.4470, 0.4988, 0.5278, 0.5706, 0.6354, 0.7415, 0.9165");
        }
        fall_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0177, 0.0684, 0.1004, 0.1494, 0.2317, 0.3728, 0.6160", \
            "0.0178, 0.0685, 0.1005, 0.1493, 0.2314, 0.3737, 0.6163", \
            "0.0179, 0.0685, 0.1004, 0.1493, 0.2313, 0.3728, 0.6156", \
            "0.0178, 0.0686, 0.1005, 0.1493, 0.2313, 0.3734, 0.6155", \
            "0.0179, 0.0688, 0.1007, 0.1494, 0.2316, 0.3729, 0.6162", \
            "0.0178, 0.0692, 0.1011, 0.1499, 0.2322, 0.3735, 0.6156", \
            "0.0181, 0.0689, 0.1011, 0.1502, 0.2328, 0.3746, 0.6161");
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : "VDD";
        rise_power (vs_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.043968, 0.044591, 0.044854, 0.045074, 0.045121, 0.045197, 0.045208", \
            "0.043885, 0.044620, 0.044910, 0.045080, 0.045189, 0.045261, 0.045248", \
            "0.043932, 0.044468, 0.044774, 0.044904, 0.045013, 0.045181, 0.045081", \
            "0.043837, 0.044513, 0.044742, 0.045118, 0.045091, 0.045248, 0.045279", \
            "0.043658, 0.044220, 0.044389, 0.044589, 0.044753, 0.044967, 0.044919", \
            "0.043322, 0.043898, 0.044336, 0.044504, 0.044382, 0.044682, 0.044727", \
            "0.043366, 0.044086, 0.044289, 0.044450, 0.044427, 0.044609, 0.044643");
        }
        fall_power (vs_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.044006, 0.044640, 0.044915, 0.045139, 0.045192, 0.045268, 0.045271", \
            "0.043999, 0.044746, 0.045045, 0.045221, 0.045335, 0.045407, 0.045381", \
            "0.044156, 0.044705, 0.045027, 0.045152, 0.045261, 0.045441, 0.045330", \
            "0.044302, 0.044983, 0.045218, 0.045598, 0.045568, 0.045739, 0.045768", \
            "0.044527, 0.045101, 0.045273, 0.045479, 0.045635, 0.045852, 0.045811", \
            "0.044766, 0.045338, 0.045770, 0.045959, 0.045842, 0.046140, 0.046194", \
            "0.046587, 0.047342, 0.047535, 0.047709, 0.047698, 0.047886, 0.047922");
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
          values ("0.3078, 0.3660, 0.3975, 0.4481, 0.5327, 0.6730, 0.9073", \
            "0.3393, 0.3975, 0.4288, 0.4794, 0.5637, 0.7046, 0.9387", \
            "0.3601, 0.4185, 0.4501, 0.5007, 0.5850, 0.7253, 0.9598", \
            "0.3904, 0.4485, 0.4799, 0.5301, 0.6151, 0.7550, 0.9890", \
            "0.4291, 0.4870, 0.5187, 0.5693, 0.6540, 0.7939, 1.0280", \
            "0.4780, 0.5365, 0.5678, 0.6185, 0.7032, 0.8438, 1.0774", \
            "0.5470, 0.6051, 0.6368, 0.6875, 0.7718, 0.9124, 1.1466");
        }
        rise_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0237, 0.0819, 0.1237, 0.1952, 0.3174, 0.5228, 0.8665", \
            "0.0239, 0.0820, 0.1241, 0.1952, 0.3174, 0.5230, 0.8664", \
            "0.0237, 0.0825, 0.1237, 0.1952, 0.3173, 0.5228, 0.8661", \
            "0.0240, 0.0825, 0.1241, 0.1951, 0.3174, 0.5229, 0.8664", \
            "0.0240, 0.0823, 0.1240, 0.1954, 0.3174, 0.5231, 0.8661", \
            "0.0240, 0.0826, 0.1240, 0.1953, 0.3175, 0.5231, 0.8660", \
            "0.0229, 0.0825, 0.1240, 0.1954, 0.3175, 0.5232, 0.8665");
        }
        cell_fall (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.2044, 0.2540, 0.2823, 0.3250, 0.3903, 0.4956, 0.6709", \
            "0.2357, 0.2854, 0.3135, 0.3562, 0.4212, 0.5268, 0.7024", \
            "0.2565, 0.3063, 0.3347, 0.3772, 0.4424, 0.5476, 0.7231", \
            "0.2861, 0.3360, 0.3642, 0.4064, 0.4722, 0.5771, 0.7522", \
            "0.3246, 0.3744, 0.4027, 0.4453, 0.5106, 0.6155, 0.7908", \
            "0.3740, 0.4243, 0.4522, 0.4948, 0.5601, 0.6655, 0.8404", \
            "0.4438, 0.4937, 0.5221, 0.5647, 0.6295, 0.7353, 0.9105");
        }
        fall_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0167, 0.0670, 0.0997, 0.1495, 0.2324, 0.3732, 0.6162", \
            "0.0169, 0.0670, 0.0997, 0.1495, 0.2319, 0.3738, 0.6164", \
            "0.0167, 0.0672, 0.0997, 0.1495, 0.2320, 0.3732, 0.6160", \
            "0.0170, 0.0672, 0.0996, 0.1494, 0.2319, 0.3736, 0.6155", \
            "0.0170, 0.0672, 0.0996, 0.1496, 0.2318, 0.3732, 0.6164", \
            "0.0170, 0.0674, 0.0996, 0.1492, 0.2321, 0.3736, 0.6156", \
            "0.0174, 0.0674, 0.0998, 0.1493, 0.2321, 0.3745, 0.6162");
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
    cell_leakage_power : 291.406;
    leakage_power () {
      when : "!A&!ISO";
      value : 361.058;
    }
    leakage_power () {
      when : "!A&ISO";
      value : 292.584;
    }
    leakage_power () {
      when : "A&!ISO";
      value : 273.260;
    }
    leakage_power () {
      when : "A&ISO";
      value : 238.722;
    }
    pin (A) {
      direction : "input";
      isolation_cell_data_pin : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.003935;
      rise_capacitance : 0.003939;
      fall_capacitance : 0.003932;
    }
    pin (ISO) {
      direction : "input";
      isolation_cell_enable_pin : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.002428;
      rise_capacitance : 0.002430;
      fall_capacitance : 0.002427;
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
          values ("0.0528, 0.0963, 0.1227, 0.1657, 0.2376, 0.3570, 0.5564", \
            "0.0784, 0.1231, 0.1496, 0.1927, 0.2647, 0.3843, 0.5836", \
            "0.0949, 0.1409, 0.1674, 0.2107, 0.2827, 0.4024, 0.6017", \
            "0.1188, 0.1677, 0.1943, 0.2375, 0.3096, 0.4294, 0.6288", \
            "0.1525, 0.2074, 0.2343, 0.2775, 0.3494, 0.4692, 0.6685", \
            "0.2002, 0.2653, 0.2939, 0.3380, 0.4106, 0.5308, 0.7302", \
            "0.2670, 0.3470, 0.3806, 0.4279, 0.5028, 0.6260, 0.8281");
        }
        rise_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0153, 0.0666, 0.1040, 0.1668, 0.2718, 0.4474, 0.7388", \
            "0.0181, 0.0675, 0.1047, 0.1672, 0.2721, 0.4475, 0.7390", \
            "0.0212, 0.0690, 0.1054, 0.1675, 0.2722, 0.4473, 0.7391", \
            "0.0258, 0.0712, 0.1067, 0.1683, 0.2724, 0.4482, 0.7394", \
            "0.0331, 0.0763, 0.1097, 0.1698, 0.2744, 0.4487, 0.7405", \
            "0.0440, 0.0884, 0.1189, 0.1761, 0.2782, 0.4515, 0.7417", \
            "0.0621, 0.1112, 0.1394, 0.1917, 0.2911, 0.4616, 0.7504");
        }
        cell_fall (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0439, 0.0804, 0.1028, 0.1397, 0.2011, 0.3035, 0.4740", \
            "0.0693, 0.1075, 0.1301, 0.1670, 0.2286, 0.3309, 0.5014", \
            "0.0845, 0.1244, 0.1471, 0.1841, 0.2458, 0.3481, 0.5186", \
            "0.1047, 0.1478, 0.1707, 0.2077, 0.2693, 0.3718, 0.5423", \
            "0.1299, 0.1793, 0.2029, 0.2400, 0.3017, 0.4041, 0.5746", \
            "0.1599, 0.2188, 0.2445, 0.2830, 0.3455, 0.4485, 0.6191", \
            "0.1892, 0.2627, 0.2933, 0.3357, 0.4012, 0.5074, 0.6813");
        }
        fall_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0117, 0.0537, 0.0842, 0.1349, 0.2202, 0.3626, 0.5998", \
            "0.0150, 0.0549, 0.0849, 0.1353, 0.2204, 0.3627, 0.5998", \
            "0.0179, 0.0564, 0.0857, 0.1360, 0.2208, 0.3630, 0.5999", \
            "0.0226, 0.0589, 0.0875, 0.1369, 0.2215, 0.3636, 0.6004", \
            "0.0297, 0.0650, 0.0916, 0.1392, 0.2228, 0.3645, 0.6012", \
            "0.0415, 0.0771, 0.1015, 0.1468, 0.2280, 0.3677, 0.6030", \
            "0.0589, 0.0999, 0.1224, 0.1640, 0.2426, 0.3805, 0.6134");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDD";
        rise_power (vs_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.006549, 0.007136, 0.007233, 0.007297, 0.007336, 0.007360, 0.007373", \
            "0.006576, 0.006916, 0.007034, 0.007134, 0.007209, 0.007260, 0.007292", \
            "0.007091, 0.007263, 0.007370, 0.007474, 0.007562, 0.007626, 0.007670", \
            "0.008289, 0.008222, 0.008305, 0.008403, 0.008497, 0.008576, 0.008633", \
            "0.011189, 0.010733, 0.010757, 0.010814, 0.010889, 0.010966, 0.011030", \
            "0.017531, 0.016467, 0.016405, 0.016397, 0.016432, 0.016492, 0.016557", \
            "0.030935, 0.028861, 0.028640, 0.028493, 0.028419, 0.028406, 0.028433");
        }
        fall_power (vs_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.012463, 0.013178, 0.013251, 0.013296, 0.013323, 0.013338, 0.013347", \
            "0.012480, 0.012961, 0.013077, 0.013165, 0.013226, 0.013265, 0.013289", \
            "0.012930, 0.013298, 0.013425, 0.013534, 0.013616, 0.013673, 0.013709", \
            "0.014316, 0.014379, 0.014479, 0.014582, 0.014672, 0.014741, 0.014788", \
            "0.017194, 0.016906, 0.016977, 0.017071, 0.017169, 0.017254, 0.017319", \
            "0.023763, 0.022792, 0.022772, 0.022801, 0.022863, 0.022937, 0.023006", \
            "0.037283, 0.035243, 0.035069, 0.034975, 0.034951, 0.034976, 0.035025");
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0985, 0.1422, 0.1685, 0.2116, 0.2834, 0.4030, 0.6021", \
            "0.1308, 0.1745, 0.2009, 0.2439, 0.3158, 0.4354, 0.6346", \
            "0.1531, 0.1970, 0.2233, 0.2664, 0.3382, 0.4578, 0.6569", \
            "0.1855, 0.2298, 0.2562, 0.2993, 0.3712, 0.4907, 0.6898", \
            "0.2310, 0.2762, 0.3028, 0.3459, 0.4178, 0.5373, 0.7366", \
            "0.2948, 0.3417, 0.3684, 0.4116, 0.4834, 0.6032, 0.8022", \
            "0.3829, 0.4331, 0.4601, 0.5035, 0.5754, 0.6951, 0.8942");
        }
        rise_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0155, 0.0670, 0.1040, 0.1663, 0.2720, 0.4465, 0.7392", \
            "0.0157, 0.0669, 0.1039, 0.1668, 0.2722, 0.4474, 0.7391", \
            "0.0161, 0.0672, 0.1041, 0.1664, 0.2714, 0.4471, 0.7392", \
            "0.0168, 0.0672, 0.1043, 0.1669, 0.2713, 0.4465, 0.7389", \
            "0.0182, 0.0680, 0.1047, 0.1671, 0.2716, 0.4474, 0.7391", \
            "0.0205, 0.0692, 0.1053, 0.1670, 0.2725, 0.4469, 0.7392", \
            "0.0243, 0.0716, 0.1069, 0.1678, 0.2730, 0.4471, 0.7393");
        }
        cell_fall (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0784, 0.1156, 0.1382, 0.1751, 0.2366, 0.3390, 0.5096", \
            "0.1081, 0.1453, 0.1679, 0.2048, 0.2664, 0.3688, 0.5394", \
            "0.1272, 0.1647, 0.1872, 0.2242, 0.2857, 0.3882, 0.5587", \
            "0.1547, 0.1925, 0.2151, 0.2521, 0.3136, 0.4161, 0.5867", \
            "0.1913, 0.2301, 0.2527, 0.2897, 0.3513, 0.4537, 0.6243", \
            "0.2370, 0.2774, 0.3003, 0.3373, 0.3989, 0.5013, 0.6719", \
            "0.2880, 0.3319, 0.3550, 0.3923, 0.4540, 0.5564, 0.7269");
        }
        fall_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0125, 0.0543, 0.0845, 0.1352, 0.2205, 0.3628, 0.6000", \
            "0.0126, 0.0544, 0.0846, 0.1352, 0.2204, 0.3628, 0.5999", \
            "0.0132, 0.0544, 0.0846, 0.1352, 0.2204, 0.3628, 0.6000", \
            "0.0141, 0.0548, 0.0848, 0.1353, 0.2205, 0.3628, 0.5999", \
            "0.0158, 0.0552, 0.0852, 0.1355, 0.2206, 0.3628, 0.5999", \
            "0.0184, 0.0567, 0.0861, 0.1359, 0.2207, 0.3629, 0.6000", \
            "0.0228, 0.0594, 0.0878, 0.1371, 0.2214, 0.3633, 0.6002");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : "VDD";
        rise_power (vs_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.016545, 0.017122, 0.017227, 0.017297, 0.017338, 0.017361, 0.017374", \
            "0.016362, 0.016896, 0.017005, 0.017081, 0.017130, 0.017159, 0.017175", \
            "0.016543, 0.017048, 0.017161, 0.017244, 0.017299, 0.017333, 0.017352", \
            "0.017021, 0.017463, 0.017579, 0.017670, 0.017734, 0.017776, 0.017801", \
            "0.018317, 0.018667, 0.018784, 0.018883, 0.018958, 0.019008, 0.019040", \
            "0.021310, 0.021534, 0.021646, 0.021752, 0.021837, 0.021899, 0.021940", \
            "0.027854, 0.027911, 0.028011, 0.028117, 0.028213, 0.028289, 0.028342");
        }
        fall_power (vs_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.015071, 0.015744, 0.015834, 0.015894, 0.015932, 0.015955, 0.015969", \
            "0.014879, 0.015501, 0.015603, 0.015674, 0.015720, 0.015749, 0.015767", \
            "0.015072, 0.015659, 0.015768, 0.015848, 0.015901, 0.015936, 0.015957", \
            "0.015524, 0.016048, 0.016166, 0.016256, 0.016320, 0.016361, 0.016387", \
            "0.016950, 0.017382, 0.017508, 0.017613, 0.017692, 0.017745, 0.017780", \
            "0.020174, 0.020390, 0.020501, 0.020605, 0.020690, 0.020752, 0.020793", \
            "0.026846, 0.026892, 0.026996, 0.027107, 0.027207, 0.027285, 0.027341");
        }
      }
    }
  }
}
