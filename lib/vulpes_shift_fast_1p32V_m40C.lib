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
      value : 166020000;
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
      capacitance : 0.001808;
      rise_capacitance : 0.002036;
      fall_capacitance : 0.001580;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("-0.0470, -0.0899, -0.1201, -0.1475, -0.1787", \
            "-0.0078, -0.0508, -0.0967, -0.1622, -0.2110", \
            "0.0879, 0.0557, 0.0363, -0.0517, -0.1730", \
            "0.3017, 0.3029, 0.3365, 0.2261, -0.0323", \
            "0.6582, 0.7024, 0.8101, 0.6666, 0.2422");
        }
        fall_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("-0.0481, -0.0921, -0.1223, -0.1497, -0.1800", \
            "-0.0176, -0.0606, -0.1074, -0.1698, -0.2187", \
            "0.0635, 0.0293, 0.0078, -0.0760, -0.1941", \
            "0.2429, 0.2390, 0.2674, 0.1651, -0.0840", \
            "0.5425, 0.5776, 0.6762, 0.5472, 0.1385");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("0.0678, 0.1243, 0.1663, 0.2083, 0.2643", \
            "0.1108, 0.1732, 0.2367, 0.3061, 0.3757", \
            "0.1712, 0.2427, 0.3199, 0.4256, 0.5359", \
            "0.3304, 0.4258, 0.5392, 0.6008, 0.7235", \
            "0.5952, 0.7209, 0.8851, 0.9251, 0.8207");
        }
        fall_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("0.0695, 0.1250, 0.1670, 0.2091, 0.2660", \
            "0.1178, 0.1802, 0.2437, 0.3131, 0.3841", \
            "0.1940, 0.2666, 0.3448, 0.4471, 0.5550", \
            "0.3856, 0.4836, 0.5988, 0.6569, 0.7784", \
            "0.7041, 0.8354, 1.0049, 1.0359, 0.9232");
        }
      }
    }
    pin (INN) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.001824;
      rise_capacitance : 0.002070;
      fall_capacitance : 0.001578;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("-0.0470, -0.0909, -0.1211, -0.1485, -0.1787", \
            "-0.0108, -0.0538, -0.1007, -0.1632, -0.2120", \
            "0.0829, 0.0487, 0.0273, -0.0567, -0.1750", \
            "0.2898, 0.2859, 0.3143, 0.2120, -0.0373", \
            "0.6352, 0.6704, 0.7690, 0.6399, 0.2312");
        }
        fall_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("-0.0480, -0.0911, -0.1213, -0.1487, -0.1800", \
            "-0.0147, -0.0575, -0.1034, -0.1689, -0.2177", \
            "0.0685, 0.0363, 0.0169, -0.0710, -0.1921", \
            "0.2548, 0.2560, 0.2896, 0.1792, -0.0790", \
            "0.5655, 0.6096, 0.7174, 0.5738, 0.1495");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("0.0685, 0.1239, 0.1658, 0.2079, 0.2648", \
            "0.1116, 0.1739, 0.2373, 0.3066, 0.3774", \
            "0.1751, 0.2477, 0.3259, 0.4282, 0.5361", \
            "0.3394, 0.4375, 0.5526, 0.6106, 0.7322", \
            "0.6122, 0.7435, 0.9130, 0.9440, 0.8312");
        }
        fall_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("0.0687, 0.1254, 0.1674, 0.2095, 0.2655", \
            "0.1171, 0.1796, 0.2431, 0.3126, 0.3824", \
            "0.1901, 0.2616, 0.3388, 0.4446, 0.5549", \
            "0.3766, 0.4720, 0.5855, 0.6470, 0.7698", \
            "0.6871, 0.8127, 0.9770, 1.0171, 0.9127");
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.015740;
      rise_capacitance : 0.015874;
      fall_capacitance : 0.015607;
      internal_power () {
        related_pg_pin : "VDD";
        rise_power (vs_passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.036756, 0.036566, 0.037595, 0.039722, 0.043604, 0.052316, 0.074555");
        }
        fall_power (vs_passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.049352, 0.047845, 0.047880, 0.048963, 0.052337, 0.060499, 0.078605");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (vs_mpw_5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("0.1347, 0.1672, 0.2301, 0.3126, 0.4089");
        }
        fall_constraint (vs_mpw_5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("0.0557, 0.1138, 0.1217, 0.0116, 0.0010");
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
          values ("0.3083, 0.3680, 0.3997, 0.4505, 0.5349, 0.6754, 0.9095", \
            "0.3397, 0.3994, 0.4311, 0.4819, 0.5663, 0.7067, 0.9408", \
            "0.3606, 0.4202, 0.4520, 0.5028, 0.5872, 0.7276, 0.9617", \
            "0.3899, 0.4495, 0.4813, 0.5321, 0.6165, 0.7569, 0.9910", \
            "0.4275, 0.4872, 0.5189, 0.5698, 0.6541, 0.7946, 1.0287", \
            "0.4762, 0.5357, 0.5675, 0.6183, 0.7027, 0.8432, 1.0773", \
            "0.5460, 0.6052, 0.6369, 0.6877, 0.7721, 0.9125, 1.1466");
        }
        rise_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0234, 0.0829, 0.1244, 0.1956, 0.3175, 0.5228, 0.8659", \
            "0.0234, 0.0829, 0.1244, 0.1956, 0.3175, 0.5228, 0.8659", \
            "0.0236, 0.0828, 0.1244, 0.1956, 0.3175, 0.5228, 0.8659", \
            "0.0236, 0.0828, 0.1244, 0.1956, 0.3175, 0.5228, 0.8659", \
            "0.0236, 0.0829, 0.1245, 0.1956, 0.3175, 0.5228, 0.8659", \
            "0.0233, 0.0829, 0.1244, 0.1956, 0.3175, 0.5229, 0.8659", \
            "0.0232, 0.0826, 0.1242, 0.1954, 0.3175, 0.5228, 0.8659");
        }
        cell_fall (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.2080, 0.2594, 0.2882, 0.3307, 0.3954, 0.5008, 0.6761", \
            "0.2395, 0.2910, 0.3197, 0.3623, 0.4270, 0.5323, 0.7076", \
            "0.2606, 0.3121, 0.3408, 0.3834, 0.4481, 0.5534, 0.7288", \
            "0.2904, 0.3420, 0.3707, 0.4133, 0.4780, 0.5833, 0.7586", \
            "0.3289, 0.3807, 0.4095, 0.4521, 0.5168, 0.6221, 0.7974", \
            "0.3781, 0.4301, 0.4591, 0.5018, 0.5666, 0.6719, 0.8472", \
            "0.4475, 0.4992, 0.5282, 0.5710, 0.6360, 0.7415, 0.9168");
        }
        fall_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0175, 0.0684, 0.1003, 0.1493, 0.2312, 0.3727, 0.6154", \
            "0.0174, 0.0684, 0.1003, 0.1493, 0.2312, 0.3727, 0.6154", \
            "0.0175, 0.0684, 0.1004, 0.1493, 0.2312, 0.3727, 0.6154", \
            "0.0174, 0.0685, 0.1004, 0.1493, 0.2312, 0.3727, 0.6154", \
            "0.0176, 0.0687, 0.1005, 0.1494, 0.2312, 0.3727, 0.6154", \
            "0.0175, 0.0691, 0.1011, 0.1498, 0.2314, 0.3728, 0.6154", \
            "0.0175, 0.0689, 0.1010, 0.1500, 0.2319, 0.3732, 0.6156");
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : "VDD";
        rise_power (vs_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.043882, 0.044613, 0.044839, 0.045020, 0.045136, 0.045201, 0.045237", \
            "0.043864, 0.044595, 0.044820, 0.044999, 0.045117, 0.045182, 0.045217", \
            "0.043836, 0.044567, 0.044792, 0.044971, 0.045088, 0.045154, 0.045188", \
            "0.043768, 0.044498, 0.044723, 0.044901, 0.045018, 0.045084, 0.045118", \
            "0.043575, 0.044301, 0.044524, 0.044703, 0.044820, 0.044885, 0.044920", \
            "0.043244, 0.043972, 0.044196, 0.044374, 0.044491, 0.044557, 0.044592", \
            "0.043172, 0.043908, 0.044132, 0.044310, 0.044426, 0.044490, 0.044523");
        }
        fall_power (vs_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.043917, 0.044661, 0.044897, 0.045083, 0.045200, 0.045264, 0.045297", \
            "0.043973, 0.044718, 0.044952, 0.045137, 0.045256, 0.045320, 0.045353", \
            "0.044056, 0.044801, 0.045035, 0.045219, 0.045338, 0.045403, 0.045435", \
            "0.044224, 0.044967, 0.045201, 0.045385, 0.045504, 0.045569, 0.045601", \
            "0.044442, 0.045179, 0.045411, 0.045595, 0.045715, 0.045780, 0.045813", \
            "0.044688, 0.045419, 0.045649, 0.045833, 0.045953, 0.046020, 0.046054", \
            "0.046380, 0.047152, 0.047389, 0.047576, 0.047698, 0.047765, 0.047800");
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
          values ("0.3077, 0.3658, 0.3973, 0.4480, 0.5323, 0.6728, 0.9069", \
            "0.3393, 0.3973, 0.4288, 0.4795, 0.5638, 0.7043, 0.9384", \
            "0.3604, 0.4184, 0.4499, 0.5006, 0.5850, 0.7254, 0.9596", \
            "0.3903, 0.4483, 0.4798, 0.5305, 0.6148, 0.7553, 0.9894", \
            "0.4289, 0.4869, 0.5184, 0.5691, 0.6535, 0.7939, 1.0281", \
            "0.4783, 0.5364, 0.5679, 0.6186, 0.7030, 0.8434, 1.0775", \
            "0.5475, 0.6056, 0.6371, 0.6878, 0.7721, 0.9126, 1.1467");
        }
        rise_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0227, 0.0819, 0.1236, 0.1951, 0.3173, 0.5228, 0.8659", \
            "0.0227, 0.0819, 0.1236, 0.1951, 0.3173, 0.5228, 0.8659", \
            "0.0228, 0.0819, 0.1236, 0.1951, 0.3174, 0.5228, 0.8659", \
            "0.0228, 0.0819, 0.1236, 0.1951, 0.3174, 0.5228, 0.8659", \
            "0.0228, 0.0819, 0.1236, 0.1951, 0.3173, 0.5228, 0.8659", \
            "0.0229, 0.0819, 0.1236, 0.1951, 0.3174, 0.5228, 0.8659", \
            "0.0228, 0.0819, 0.1237, 0.1951, 0.3174, 0.5228, 0.8659");
        }
        cell_fall (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.2042, 0.2539, 0.2821, 0.3249, 0.3900, 0.4954, 0.6707", \
            "0.2356, 0.2853, 0.3135, 0.3563, 0.4214, 0.5268, 0.7021", \
            "0.2566, 0.3062, 0.3345, 0.3773, 0.4423, 0.5477, 0.7230", \
            "0.2861, 0.3358, 0.3641, 0.4068, 0.4719, 0.5773, 0.7526", \
            "0.3245, 0.3743, 0.4025, 0.4452, 0.5102, 0.6156, 0.7909", \
            "0.3742, 0.4241, 0.4524, 0.4950, 0.5599, 0.6653, 0.8406", \
            "0.4442, 0.4941, 0.5225, 0.5651, 0.6300, 0.7354, 0.9107");
        }
        fall_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0166, 0.0670, 0.0996, 0.1494, 0.2319, 0.3732, 0.6155", \
            "0.0167, 0.0670, 0.0996, 0.1494, 0.2319, 0.3732, 0.6155", \
            "0.0167, 0.0670, 0.0996, 0.1494, 0.2318, 0.3732, 0.6155", \
            "0.0166, 0.0670, 0.0996, 0.1493, 0.2318, 0.3731, 0.6155", \
            "0.0167, 0.0670, 0.0995, 0.1492, 0.2317, 0.3731, 0.6155", \
            "0.0166, 0.0672, 0.0996, 0.1491, 0.2315, 0.3730, 0.6154", \
            "0.0168, 0.0673, 0.0997, 0.1492, 0.2315, 0.3730, 0.6154");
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
      capacitance : 0.003958;
      rise_capacitance : 0.003956;
      fall_capacitance : 0.003961;
    }
    pin (ISO) {
      direction : "input";
      isolation_cell_enable_pin : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.002440;
      rise_capacitance : 0.002440;
      fall_capacitance : 0.002441;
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
          values ("0.0527, 0.0962, 0.1225, 0.1655, 0.2374, 0.3569, 0.5560", \
            "0.0787, 0.1233, 0.1498, 0.1930, 0.2649, 0.3845, 0.5836", \
            "0.0953, 0.1413, 0.1678, 0.2111, 0.2831, 0.4027, 0.6019", \
            "0.1193, 0.1681, 0.1947, 0.2379, 0.3100, 0.4298, 0.6290", \
            "0.1532, 0.2080, 0.2349, 0.2781, 0.3500, 0.4697, 0.6691", \
            "0.2006, 0.2656, 0.2942, 0.3383, 0.4109, 0.5310, 0.7303", \
            "0.2673, 0.3472, 0.3808, 0.4279, 0.5029, 0.6260, 0.8281");
        }
        rise_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0151, 0.0664, 0.1037, 0.1660, 0.2711, 0.4463, 0.7385", \
            "0.0181, 0.0674, 0.1044, 0.1665, 0.2713, 0.4464, 0.7385", \
            "0.0208, 0.0685, 0.1050, 0.1670, 0.2717, 0.4467, 0.7386", \
            "0.0254, 0.0706, 0.1062, 0.1677, 0.2723, 0.4473, 0.7391", \
            "0.0323, 0.0758, 0.1093, 0.1693, 0.2731, 0.4479, 0.7397", \
            "0.0432, 0.0876, 0.1183, 0.1753, 0.2771, 0.4504, 0.7411", \
            "0.0605, 0.1104, 0.1384, 0.1912, 0.2897, 0.4613, 0.7497");
        }
        cell_fall (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0438, 0.0803, 0.1028, 0.1396, 0.2010, 0.3034, 0.4739", \
            "0.0694, 0.1076, 0.1302, 0.1672, 0.2287, 0.3310, 0.5015", \
            "0.0845, 0.1245, 0.1472, 0.1842, 0.2458, 0.3482, 0.5187", \
            "0.1049, 0.1481, 0.1710, 0.2080, 0.2697, 0.3721, 0.5427", \
            "0.1305, 0.1797, 0.2033, 0.2405, 0.3021, 0.4045, 0.5751", \
            "0.1601, 0.2191, 0.2448, 0.2833, 0.3459, 0.4489, 0.6195", \
            "0.1898, 0.2629, 0.2935, 0.3359, 0.4013, 0.5076, 0.6815");
        }
        fall_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0118, 0.0537, 0.0841, 0.1348, 0.2201, 0.3624, 0.5996", \
            "0.0148, 0.0548, 0.0848, 0.1352, 0.2203, 0.3625, 0.5996", \
            "0.0175, 0.0562, 0.0857, 0.1358, 0.2207, 0.3627, 0.5997", \
            "0.0220, 0.0588, 0.0873, 0.1368, 0.2215, 0.3633, 0.6001", \
            "0.0291, 0.0646, 0.0913, 0.1391, 0.2227, 0.3642, 0.6009", \
            "0.0400, 0.0767, 0.1012, 0.1465, 0.2278, 0.3675, 0.6028", \
            "0.0572, 0.0988, 0.1217, 0.1637, 0.2422, 0.3802, 0.6131");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDD";
        rise_power (vs_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.006550, 0.007138, 0.007234, 0.007297, 0.007336, 0.007359, 0.007373", \
            "0.006507, 0.006856, 0.006976, 0.007079, 0.007155, 0.007205, 0.007237", \
            "0.006959, 0.007147, 0.007260, 0.007369, 0.007459, 0.007524, 0.007567", \
            "0.008186, 0.008130, 0.008217, 0.008317, 0.008414, 0.008494, 0.008551", \
            "0.011090, 0.010655, 0.010691, 0.010760, 0.010846, 0.010930, 0.010999", \
            "0.017478, 0.016420, 0.016364, 0.016363, 0.016404, 0.016469, 0.016537", \
            "0.030885, 0.028808, 0.028592, 0.028452, 0.028385, 0.028379, 0.028411");
        }
        fall_power (vs_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.012472, 0.013179, 0.013251, 0.013295, 0.013321, 0.013336, 0.013345", \
            "0.012324, 0.012865, 0.012990, 0.013084, 0.013150, 0.013191, 0.013217", \
            "0.012786, 0.013176, 0.013309, 0.013421, 0.013506, 0.013563, 0.013600", \
            "0.014071, 0.014215, 0.014337, 0.014457, 0.014559, 0.014635, 0.014686", \
            "0.017087, 0.016828, 0.016911, 0.017015, 0.017121, 0.017211, 0.017279", \
            "0.023624, 0.022684, 0.022685, 0.022735, 0.022815, 0.022902, 0.022979", \
            "0.037182, 0.035141, 0.034984, 0.034910, 0.034903, 0.034942, 0.035000");
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0984, 0.1420, 0.1683, 0.2114, 0.2832, 0.4027, 0.6019", \
            "0.1310, 0.1747, 0.2010, 0.2441, 0.3159, 0.4355, 0.6346", \
            "0.1533, 0.1971, 0.2235, 0.2666, 0.3384, 0.4580, 0.6571", \
            "0.1859, 0.2301, 0.2565, 0.2996, 0.3715, 0.4910, 0.6902", \
            "0.2317, 0.2768, 0.3033, 0.3464, 0.4183, 0.5378, 0.7370", \
            "0.2952, 0.3420, 0.3687, 0.4119, 0.4838, 0.6034, 0.8025", \
            "0.3832, 0.4334, 0.4603, 0.5037, 0.5757, 0.6952, 0.8944");
        }
        rise_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0158, 0.0665, 0.1037, 0.1661, 0.2711, 0.4463, 0.7385", \
            "0.0159, 0.0665, 0.1037, 0.1661, 0.2711, 0.4463, 0.7385", \
            "0.0161, 0.0667, 0.1038, 0.1661, 0.2711, 0.4463, 0.7385", \
            "0.0168, 0.0670, 0.1039, 0.1662, 0.2711, 0.4463, 0.7385", \
            "0.0180, 0.0676, 0.1043, 0.1663, 0.2712, 0.4463, 0.7385", \
            "0.0201, 0.0688, 0.1051, 0.1668, 0.2713, 0.4464, 0.7385", \
            "0.0237, 0.0711, 0.1066, 0.1676, 0.2718, 0.4466, 0.7385");
        }
        cell_fall (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0783, 0.1154, 0.1380, 0.1749, 0.2365, 0.3389, 0.5094", \
            "0.1083, 0.1455, 0.1681, 0.2050, 0.2666, 0.3690, 0.5396", \
            "0.1275, 0.1650, 0.1876, 0.2245, 0.2861, 0.3885, 0.5591", \
            "0.1551, 0.1929, 0.2156, 0.2525, 0.3141, 0.4165, 0.5871", \
            "0.1918, 0.2306, 0.2533, 0.2903, 0.3519, 0.4543, 0.6249", \
            "0.2372, 0.2778, 0.3007, 0.3378, 0.3994, 0.5018, 0.6723", \
            "0.2884, 0.3322, 0.3553, 0.3926, 0.4543, 0.5567, 0.7272");
        }
        fall_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0126, 0.0541, 0.0844, 0.1351, 0.2203, 0.3626, 0.5997", \
            "0.0129, 0.0542, 0.0845, 0.1351, 0.2204, 0.3626, 0.5997", \
            "0.0131, 0.0543, 0.0845, 0.1351, 0.2204, 0.3626, 0.5997", \
            "0.0138, 0.0545, 0.0846, 0.1352, 0.2204, 0.3626, 0.5997", \
            "0.0155, 0.0552, 0.0850, 0.1354, 0.2204, 0.3626, 0.5997", \
            "0.0181, 0.0566, 0.0859, 0.1359, 0.2207, 0.3627, 0.5998", \
            "0.0224, 0.0591, 0.0877, 0.1370, 0.2214, 0.3630, 0.5999");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : "VDD";
        rise_power (vs_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.016548, 0.017121, 0.017226, 0.017295, 0.017337, 0.017360, 0.017373", \
            "0.016319, 0.016860, 0.016969, 0.017046, 0.017094, 0.017122, 0.017139", \
            "0.016444, 0.016952, 0.017065, 0.017148, 0.017203, 0.017236, 0.017255", \
            "0.016931, 0.017384, 0.017502, 0.017594, 0.017658, 0.017698, 0.017723", \
            "0.018222, 0.018588, 0.018709, 0.018810, 0.018886, 0.018936, 0.018968", \
            "0.021222, 0.021458, 0.021574, 0.021683, 0.021771, 0.021833, 0.021874", \
            "0.027784, 0.027851, 0.027953, 0.028061, 0.028159, 0.028235, 0.028288");
        }
        fall_power (vs_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.015070, 0.015747, 0.015837, 0.015898, 0.015936, 0.015959, 0.015973", \
            "0.014777, 0.015417, 0.015521, 0.015592, 0.015638, 0.015667, 0.015684", \
            "0.014873, 0.015482, 0.015595, 0.015675, 0.015729, 0.015763, 0.015784", \
            "0.015358, 0.015911, 0.016034, 0.016128, 0.016193, 0.016235, 0.016261", \
            "0.016706, 0.017162, 0.017293, 0.017401, 0.017481, 0.017535, 0.017569", \
            "0.019860, 0.020159, 0.020290, 0.020408, 0.020503, 0.020571, 0.020616", \
            "0.026682, 0.026758, 0.026873, 0.026992, 0.027098, 0.027180, 0.027238");
        }
      }
    }
  }
}
