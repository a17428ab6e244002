library (vulpes_shift_slow_1p08V_125C) {
  comment : "vulpes-shift cells, characterised with ngspice (char/char.tcl)";
  delay_model : table_lookup;
  technology (cmos);
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (VDD, 1.08);
  voltage_map (VDDH, 3.0);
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (vulpes_shift_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : vulpes_shift_slow_1p08V_125C;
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
    cell_leakage_power : 12175600;
    leakage_power () {
      when : "!CLK&!INP&INN&!Q&QN";
      value : 3061.45;
    }
    leakage_power () {
      when : "!CLK&!INP&INN&Q&!QN";
      value : 3061.45;
    }
    leakage_power () {
      when : "!CLK&INP&!INN&!Q&QN";
      value : 3061.45;
    }
    leakage_power () {
      when : "!CLK&INP&!INN&Q&!QN";
      value : 3061.45;
    }
    leakage_power () {
      when : "CLK&!INP&INN&!Q&QN";
      value : 3418.43;
    }
    leakage_power () {
      when : "CLK&!INP&INN&Q&!QN";
      value : 48692700;
    }
    leakage_power () {
      when : "CLK&INP&!INN&!Q&QN";
      value : 48692700;
    }
    leakage_power () {
      when : "CLK&INP&!INN&Q&!QN";
      value : 3418.43;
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
      capacitance : 0.001667;
      rise_capacitance : 0.001919;
      fall_capacitance : 0.001414;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("-0.0911, -0.1710, -0.2666, -0.3750, -0.4775", \
            "-0.0753, -0.1535, -0.2687, -0.4092, -0.5420", \
            "0.0146, -0.0615, -0.1504, -0.2705, -0.4308", \
            "0.2275, 0.1484, 0.0821, 0.0167, -0.0800", \
            "0.5859, 0.5068, 0.4883, 0.5216, 0.5186");
        }
        fall_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("-0.0930, -0.1722, -0.2689, -0.3774, -0.4794", \
            "-0.0852, -0.1652, -0.2815, -0.4221, -0.5510", \
            "-0.0143, -0.0903, -0.1832, -0.3042, -0.4599", \
            "0.1593, 0.0792, 0.0077, -0.0646, -0.1523", \
            "0.4513, 0.3702, 0.3427, 0.3629, 0.3769");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("0.1253, 0.2167, 0.3383, 0.4809, 0.6089", \
            "0.1872, 0.2833, 0.4257, 0.6094, 0.7568", \
            "0.2668, 0.3612, 0.5176, 0.7385, 0.9553", \
            "0.4125, 0.5008, 0.6670, 0.9259, 1.2062", \
            "0.6762, 0.7626, 0.9649, 1.2942, 1.6459");
        }
        fall_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("0.1263, 0.2187, 0.3391, 0.4822, 0.6103", \
            "0.1943, 0.2916, 0.4336, 0.6185, 0.7665", \
            "0.2910, 0.3861, 0.5430, 0.7649, 0.9819", \
            "0.4767, 0.5646, 0.7352, 0.9955, 1.2718", \
            "0.8046, 0.8920, 1.1021, 1.4350, 1.7766");
        }
      }
    }
    pin (INN) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.001666;
      rise_capacitance : 0.001919;
      fall_capacitance : 0.001413;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("-0.0919, -0.1709, -0.2676, -0.3761, -0.4780", \
            "-0.0774, -0.1575, -0.2737, -0.4143, -0.5430", \
            "0.0097, -0.0664, -0.1594, -0.2806, -0.4363", \
            "0.2175, 0.1374, 0.0661, -0.0064, -0.0941", \
            "0.5669, 0.4858, 0.4583, 0.4785, 0.4926");
        }
        fall_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("-0.0922, -0.1721, -0.2679, -0.3763, -0.4789", \
            "-0.0831, -0.1612, -0.2765, -0.4171, -0.5500", \
            "-0.0093, -0.0854, -0.1742, -0.2942, -0.4544", \
            "0.1693, 0.0902, 0.0238, -0.0416, -0.1383", \
            "0.4703, 0.3912, 0.3727, 0.4059, 0.4029");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("0.1254, 0.2177, 0.3380, 0.4810, 0.6091", \
            "0.1872, 0.2844, 0.4261, 0.6108, 0.7587", \
            "0.2681, 0.3632, 0.5201, 0.7419, 0.9586", \
            "0.4195, 0.5074, 0.6780, 0.9385, 1.2147", \
            "0.6903, 0.7778, 0.9879, 1.3209, 1.6624");
        }
        fall_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("0.1262, 0.2177, 0.3395, 0.4821, 0.6101", \
            "0.1943, 0.2905, 0.4332, 0.6171, 0.7647", \
            "0.2898, 0.3841, 0.5405, 0.7615, 0.9785", \
            "0.4698, 0.5580, 0.7241, 0.9831, 1.2634", \
            "0.7906, 0.8769, 1.0792, 1.4084, 1.7601");
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.014863;
      rise_capacitance : 0.015030;
      fall_capacitance : 0.014696;
      internal_power () {
        related_pg_pin : "VDD";
        rise_power (vs_passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.023250, 0.022520, 0.022442, 0.022777, 0.023889, 0.026126, 0.029862");
        }
        fall_power (vs_passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.031941, 0.031010, 0.030655, 0.030376, 0.030350, 0.030842, 0.032408");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (vs_mpw_5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("0.3280, 0.3655, 0.4804, 0.7021, 0.9626");
        }
        fall_constraint (vs_mpw_5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("0.1240, 0.2366, 0.3837, 0.5110, 0.5280");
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
          values ("0.7450, 0.8866, 0.9633, 1.0877, 1.2955, 1.6420, 2.2196", \
            "0.7908, 0.9324, 1.0090, 1.1335, 1.3413, 1.6878, 2.2654", \
            "0.8296, 0.9712, 1.0478, 1.1723, 1.3801, 1.7266, 2.3041", \
            "0.8932, 1.0348, 1.1114, 1.2359, 1.4437, 1.7902, 2.3678", \
            "0.9909, 1.1324, 1.2090, 1.3335, 1.5413, 1.8878, 2.4654", \
            "1.1300, 1.2715, 1.3481, 1.4726, 1.6805, 2.0269, 2.6046", \
            "1.3177, 1.4591, 1.5358, 1.6603, 1.8682, 2.2147, 2.7923");
        }
        rise_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0555, 0.1949, 0.2960, 0.4692, 0.7647, 1.2605, 2.0877", \
            "0.0554, 0.1949, 0.2960, 0.4692, 0.7647, 1.2605, 2.0877", \
            "0.0555, 0.1949, 0.2960, 0.4692, 0.7647, 1.2605, 2.0877", \
            "0.0555, 0.1949, 0.2960, 0.4692, 0.7647, 1.2605, 2.0877", \
            "0.0555, 0.1949, 0.2961, 0.4692, 0.7647, 1.2605, 2.0877", \
            "0.0555, 0.1949, 0.2961, 0.4693, 0.7647, 1.2605, 2.0877", \
            "0.0554, 0.1949, 0.2961, 0.4693, 0.7648, 1.2605, 2.0877");
        }
        cell_fall (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.4984, 0.6252, 0.6977, 0.8040, 0.9646, 1.2282, 1.6676", \
            "0.5443, 0.6711, 0.7436, 0.8499, 1.0104, 1.2740, 1.7135", \
            "0.5832, 0.7100, 0.7825, 0.8888, 1.0494, 1.3130, 1.7524", \
            "0.6473, 0.7741, 0.8467, 0.9530, 1.1135, 1.3771, 1.8166", \
            "0.7461, 0.8730, 0.9456, 1.0519, 1.2124, 1.4760, 1.9155", \
            "0.8876, 1.0150, 1.0877, 1.1940, 1.3545, 1.6181, 2.0575", \
            "1.0769, 1.2053, 1.2787, 1.3853, 1.5459, 1.8094, 2.2489");
        }
        fall_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0411, 0.1683, 0.2456, 0.3620, 0.5586, 0.9012, 1.4897", \
            "0.0412, 0.1683, 0.2456, 0.3620, 0.5586, 0.9012, 1.4897", \
            "0.0411, 0.1683, 0.2456, 0.3620, 0.5586, 0.9012, 1.4897", \
            "0.0412, 0.1683, 0.2456, 0.3620, 0.5586, 0.9012, 1.4897", \
            "0.0412, 0.1684, 0.2456, 0.3621, 0.5586, 0.9012, 1.4897", \
            "0.0415, 0.1688, 0.2459, 0.3622, 0.5586, 0.9012, 1.4897", \
            "0.0415, 0.1704, 0.2475, 0.3633, 0.5590, 0.9012, 1.4897");
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : "VDD";
        rise_power (vs_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.028514, 0.029130, 0.029276, 0.029379, 0.029346, 0.028946, 0.027794", \
            "0.028510, 0.029125, 0.029272, 0.029381, 0.029376, 0.029043, 0.027986", \
            "0.028503, 0.029119, 0.029266, 0.029378, 0.029395, 0.029125, 0.028165", \
            "0.028487, 0.029102, 0.029249, 0.029364, 0.029411, 0.029243, 0.028472", \
            "0.028445, 0.029061, 0.029208, 0.029323, 0.029391, 0.029346, 0.028884", \
            "0.028312, 0.028926, 0.029072, 0.029186, 0.029260, 0.029288, 0.029153", \
            "0.028031, 0.028646, 0.028790, 0.028904, 0.028980, 0.029015, 0.029022");
        }
        fall_power (vs_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.028543, 0.029169, 0.029320, 0.029426, 0.029395, 0.029000, 0.027851", \
            "0.028548, 0.029174, 0.029326, 0.029437, 0.029434, 0.029105, 0.028052", \
            "0.028563, 0.029189, 0.029341, 0.029456, 0.029475, 0.029207, 0.028250", \
            "0.028608, 0.029235, 0.029387, 0.029503, 0.029552, 0.029386, 0.028617", \
            "0.028719, 0.029346, 0.029497, 0.029616, 0.029685, 0.029640, 0.029178", \
            "0.028890, 0.029514, 0.029665, 0.029783, 0.029859, 0.029887, 0.029750", \
            "0.029029, 0.029648, 0.029796, 0.029914, 0.029992, 0.030027, 0.030034");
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
          values ("0.7432, 0.8807, 0.9569, 1.0813, 1.2892, 1.6357, 2.2133", \
            "0.7890, 0.9266, 1.0028, 1.1272, 1.3350, 1.6815, 2.2591", \
            "0.8280, 0.9655, 1.0418, 1.1661, 1.3740, 1.7205, 2.2981", \
            "0.8921, 1.0297, 1.1059, 1.2303, 1.4381, 1.7846, 2.3622", \
            "0.9910, 1.1285, 1.2048, 1.3291, 1.5370, 1.8835, 2.4611", \
            "1.1328, 1.2704, 1.3466, 1.4710, 1.6788, 2.0253, 2.6029", \
            "1.3232, 1.4609, 1.5371, 1.6614, 1.8693, 2.2158, 2.7934");
        }
        rise_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0534, 0.1928, 0.2947, 0.4685, 0.7645, 1.2604, 2.0877", \
            "0.0534, 0.1928, 0.2946, 0.4685, 0.7645, 1.2604, 2.0877", \
            "0.0534, 0.1928, 0.2947, 0.4685, 0.7645, 1.2604, 2.0877", \
            "0.0534, 0.1928, 0.2946, 0.4685, 0.7645, 1.2604, 2.0877", \
            "0.0534, 0.1928, 0.2946, 0.4685, 0.7645, 1.2604, 2.0877", \
            "0.0534, 0.1929, 0.2947, 0.4685, 0.7645, 1.2605, 2.0877", \
            "0.0537, 0.1930, 0.2947, 0.4686, 0.7645, 1.2605, 2.0877");
        }
        cell_fall (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.4888, 0.6110, 0.6825, 0.7897, 0.9513, 1.2149, 1.6543", \
            "0.5346, 0.6569, 0.7282, 0.8355, 0.9971, 1.2607, 1.7001", \
            "0.5734, 0.6957, 0.7671, 0.8743, 1.0359, 1.2995, 1.7389", \
            "0.6372, 0.7594, 0.8308, 0.9381, 1.0996, 1.3632, 1.8027", \
            "0.7353, 0.8575, 0.9289, 1.0361, 1.1976, 1.4612, 1.9007", \
            "0.8762, 0.9986, 1.0699, 1.1769, 1.3383, 1.6019, 2.0414", \
            "1.0671, 1.1900, 1.2615, 1.3681, 1.5293, 1.7929, 2.2323");
        }
        fall_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0390, 0.1647, 0.2443, 0.3630, 0.5607, 0.9021, 1.4897", \
            "0.0391, 0.1648, 0.2443, 0.3630, 0.5607, 0.9021, 1.4897", \
            "0.0390, 0.1648, 0.2443, 0.3630, 0.5607, 0.9021, 1.4897", \
            "0.0390, 0.1647, 0.2443, 0.3630, 0.5607, 0.9021, 1.4897", \
            "0.0390, 0.1647, 0.2442, 0.3629, 0.5606, 0.9021, 1.4897", \
            "0.0391, 0.1648, 0.2440, 0.3625, 0.5603, 0.9020, 1.4897", \
            "0.0393, 0.1652, 0.2439, 0.3620, 0.5597, 0.9018, 1.4897");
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
    cell_leakage_power : 785.724;
    leakage_power () {
      when : "!A&!ISO";
      value : 676.011;
    }
    leakage_power () {
      when : "!A&ISO";
      value : 706.090;
    }
    leakage_power () {
      when : "A&!ISO";
      value : 983.366;
    }
    leakage_power () {
      when : "A&ISO";
      value : 777.428;
    }
    pin (A) {
      direction : "input";
      isolation_cell_data_pin : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.003604;
      rise_capacitance : 0.003602;
      fall_capacitance : 0.003606;
    }
    pin (ISO) {
      direction : "input";
      isolation_cell_enable_pin : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.002267;
      rise_capacitance : 0.002267;
      fall_capacitance : 0.002268;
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
          values ("0.1172, 0.2211, 0.2858, 0.3920, 0.5693, 0.8647, 1.3567", \
            "0.1547, 0.2589, 0.3237, 0.4299, 0.6074, 0.9028, 1.3949", \
            "0.1849, 0.2902, 0.3551, 0.4615, 0.6390, 0.9344, 1.4265", \
            "0.2320, 0.3400, 0.4051, 0.5117, 0.6893, 0.9848, 1.4769", \
            "0.2993, 0.4140, 0.4791, 0.5857, 0.7635, 1.0592, 1.5514", \
            "0.3895, 0.5193, 0.5845, 0.6907, 0.8683, 1.1640, 1.6564", \
            "0.5074, 0.6655, 0.7331, 0.8393, 1.0164, 1.3117, 1.8039");
        }
        rise_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0344, 0.1589, 0.2493, 0.4003, 0.6538, 1.0766, 1.7813", \
            "0.0358, 0.1592, 0.2495, 0.4004, 0.6539, 1.0766, 1.7813", \
            "0.0385, 0.1601, 0.2501, 0.4007, 0.6540, 1.0766, 1.7813", \
            "0.0447, 0.1621, 0.2514, 0.4017, 0.6546, 1.0769, 1.7814", \
            "0.0569, 0.1662, 0.2539, 0.4034, 0.6561, 1.0781, 1.7820", \
            "0.0764, 0.1765, 0.2595, 0.4062, 0.6580, 1.0799, 1.7836", \
            "0.1051, 0.2016, 0.2757, 0.4147, 0.6623, 1.0828, 1.7860");
        }
        cell_fall (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0953, 0.1845, 0.2406, 0.3327, 0.4866, 0.7429, 1.1699", \
            "0.1346, 0.2246, 0.2807, 0.3729, 0.5269, 0.7832, 1.2103", \
            "0.1661, 0.2575, 0.3138, 0.4061, 0.5600, 0.8164, 1.2435", \
            "0.2140, 0.3088, 0.3654, 0.4578, 0.6119, 0.8682, 1.2952", \
            "0.2806, 0.3826, 0.4394, 0.5320, 0.6862, 0.9426, 1.3696", \
            "0.3660, 0.4826, 0.5402, 0.6326, 0.7867, 1.0432, 1.4703", \
            "0.4706, 0.6131, 0.6740, 0.7674, 0.9213, 1.1774, 1.6043");
        }
        fall_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0270, 0.1297, 0.2036, 0.3265, 0.5329, 0.8769, 1.4504", \
            "0.0285, 0.1300, 0.2037, 0.3266, 0.5329, 0.8769, 1.4504", \
            "0.0313, 0.1309, 0.2042, 0.3268, 0.5329, 0.8769, 1.4504", \
            "0.0375, 0.1334, 0.2058, 0.3278, 0.5335, 0.8771, 1.4504", \
            "0.0494, 0.1387, 0.2092, 0.3300, 0.5351, 0.8782, 1.4509", \
            "0.0685, 0.1506, 0.2167, 0.3343, 0.5379, 0.8805, 1.4527", \
            "0.0974, 0.1767, 0.2354, 0.3456, 0.5442, 0.8845, 1.4559");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDD";
        rise_power (vs_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.004522, 0.004927, 0.004974, 0.005001, 0.005016, 0.005024, 0.005025", \
            "0.004244, 0.004595, 0.004661, 0.004707, 0.004737, 0.004754, 0.004761", \
            "0.004181, 0.004494, 0.004566, 0.004624, 0.004664, 0.004689, 0.004702", \
            "0.004215, 0.004470, 0.004546, 0.004613, 0.004665, 0.004702, 0.004724", \
            "0.004467, 0.004640, 0.004711, 0.004783, 0.004845, 0.004894, 0.004927", \
            "0.005178, 0.005232, 0.005290, 0.005357, 0.005423, 0.005482, 0.005527", \
            "0.006859, 0.006729, 0.006764, 0.006814, 0.006875, 0.006936, 0.006989");
        }
        fall_power (vs_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.008129, 0.008552, 0.008581, 0.008597, 0.008606, 0.008611, 0.008614", \
            "0.007780, 0.008194, 0.008247, 0.008281, 0.008302, 0.008314, 0.008320", \
            "0.007690, 0.008078, 0.008146, 0.008194, 0.008225, 0.008244, 0.008256", \
            "0.007699, 0.008033, 0.008113, 0.008178, 0.008223, 0.008253, 0.008272", \
            "0.007929, 0.008174, 0.008257, 0.008333, 0.008394, 0.008438, 0.008466", \
            "0.008620, 0.008728, 0.008802, 0.008881, 0.008952, 0.009009, 0.009049", \
            "0.010290, 0.010190, 0.010240, 0.010306, 0.010378, 0.010443, 0.010495");
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.2310, 0.3350, 0.3998, 0.5060, 0.6834, 0.9787, 1.4708", \
            "0.2739, 0.3779, 0.4427, 0.5489, 0.7263, 1.0217, 1.5137", \
            "0.3128, 0.4168, 0.4816, 0.5879, 0.7653, 1.0606, 1.5527", \
            "0.3776, 0.4818, 0.5466, 0.6529, 0.8303, 1.1257, 1.6177", \
            "0.4762, 0.5811, 0.6459, 0.7522, 0.9297, 1.2250, 1.7171", \
            "0.6157, 0.7223, 0.7873, 0.8936, 1.0711, 1.3665, 1.8586", \
            "0.8024, 0.9133, 0.9785, 1.0850, 1.2624, 1.5578, 2.0499");
        }
        rise_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0350, 0.1590, 0.2494, 0.4003, 0.6538, 1.0766, 1.7813", \
            "0.0350, 0.1590, 0.2494, 0.4003, 0.6538, 1.0766, 1.7813", \
            "0.0352, 0.1590, 0.2494, 0.4003, 0.6538, 1.0766, 1.7813", \
            "0.0357, 0.1592, 0.2494, 0.4004, 0.6539, 1.0766, 1.7813", \
            "0.0368, 0.1595, 0.2496, 0.4004, 0.6539, 1.0766, 1.7813", \
            "0.0398, 0.1606, 0.2502, 0.4006, 0.6539, 1.0766, 1.7813", \
            "0.0458, 0.1632, 0.2517, 0.4014, 0.6542, 1.0766, 1.7813");
        }
        cell_fall (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.1784, 0.2691, 0.3255, 0.4178, 0.5720, 0.8285, 1.2558", \
            "0.2242, 0.3149, 0.3712, 0.4636, 0.6177, 0.8743, 1.3015", \
            "0.2609, 0.3517, 0.4080, 0.5004, 0.6546, 0.9111, 1.3384", \
            "0.3197, 0.4107, 0.4671, 0.5595, 0.7137, 0.9702, 1.3975", \
            "0.4081, 0.4998, 0.5562, 0.6487, 0.8029, 1.0595, 1.4868", \
            "0.5327, 0.6262, 0.6828, 0.7753, 0.9295, 1.1861, 1.6134", \
            "0.6972, 0.7950, 0.8519, 0.9444, 1.0987, 1.3552, 1.7825");
        }
        fall_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0288, 0.1307, 0.2043, 0.3272, 0.5335, 0.8775, 1.4509", \
            "0.0289, 0.1307, 0.2043, 0.3272, 0.5335, 0.8775, 1.4509", \
            "0.0290, 0.1307, 0.2044, 0.3272, 0.5335, 0.8775, 1.4509", \
            "0.0296, 0.1309, 0.2044, 0.3272, 0.5335, 0.8775, 1.4509", \
            "0.0310, 0.1313, 0.2046, 0.3273, 0.5335, 0.8775, 1.4509", \
            "0.0344, 0.1324, 0.2052, 0.3276, 0.5336, 0.8775, 1.4510", \
            "0.0415, 0.1354, 0.2070, 0.3285, 0.5340, 0.8777, 1.4510");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : "VDD";
        rise_power (vs_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.010701, 0.011088, 0.011150, 0.011188, 0.011208, 0.011218, 0.011218", \
            "0.010494, 0.010876, 0.010938, 0.010977, 0.010999, 0.011009, 0.011011", \
            "0.010413, 0.010789, 0.010852, 0.010893, 0.010916, 0.010928, 0.010932", \
            "0.010354, 0.010717, 0.010782, 0.010827, 0.010854, 0.010869, 0.010875", \
            "0.010363, 0.010705, 0.010775, 0.010826, 0.010859, 0.010879, 0.010889", \
            "0.010541, 0.010849, 0.010923, 0.010982, 0.011025, 0.011052, 0.011068", \
            "0.011101, 0.011358, 0.011434, 0.011502, 0.011555, 0.011592, 0.011615");
        }
        fall_power (vs_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.009779, 0.010206, 0.010253, 0.010283, 0.010300, 0.010311, 0.010317", \
            "0.009554, 0.009974, 0.010024, 0.010056, 0.010075, 0.010086, 0.010093", \
            "0.009451, 0.009866, 0.009919, 0.009954, 0.009976, 0.009988, 0.009995", \
            "0.009372, 0.009775, 0.009835, 0.009876, 0.009902, 0.009917, 0.009926", \
            "0.009380, 0.009763, 0.009832, 0.009882, 0.009915, 0.009936, 0.009948", \
            "0.009591, 0.009937, 0.010015, 0.010077, 0.010121, 0.010149, 0.010167", \
            "0.010234, 0.010519, 0.010603, 0.010676, 0.010732, 0.010771, 0.010796");
        }
      }
    }
  }
}
