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
      capacitance : 0.001656;
      rise_capacitance : 0.001909;
      fall_capacitance : 0.001404;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("-0.0919, -0.1699, -0.2656, -0.3741, -0.4766", \
            "-0.0752, -0.1535, -0.2677, -0.4083, -0.5410", \
            "0.0130, -0.0614, -0.1502, -0.2704, -0.4305", \
            "0.2276, 0.1474, 0.0839, 0.0157, -0.0821", \
            "0.5879, 0.5086, 0.4968, 0.5214, 0.5156");
        }
        fall_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("-0.0930, -0.1724, -0.2671, -0.3775, -0.4779", \
            "-0.0861, -0.1646, -0.2807, -0.4222, -0.5504", \
            "-0.0150, -0.0905, -0.1813, -0.3052, -0.4597", \
            "0.1574, 0.0764, 0.0067, -0.0666, -0.1522", \
            "0.4529, 0.3685, 0.3464, 0.3649, 0.3750");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("0.1256, 0.2170, 0.3374, 0.4789, 0.6081", \
            "0.1874, 0.2836, 0.4250, 0.6086, 0.7571", \
            "0.2667, 0.3615, 0.5178, 0.7383, 0.9549", \
            "0.4114, 0.5000, 0.6661, 0.9250, 1.2062", \
            "0.6742, 0.7615, 0.9681, 1.2943, 1.6449");
        }
        fall_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("0.1260, 0.2181, 0.3380, 0.4802, 0.6095", \
            "0.1939, 0.2909, 0.4332, 0.6177, 0.7657", \
            "0.2917, 0.3850, 0.5421, 0.7642, 0.9811", \
            "0.4757, 0.5673, 0.7362, 0.9937, 1.2700", \
            "0.8026, 0.8925, 1.1032, 1.4341, 1.7747");
        }
      }
    }
    pin (INN) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.001656;
      rise_capacitance : 0.001910;
      fall_capacitance : 0.001403;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("-0.0918, -0.1712, -0.2658, -0.3761, -0.4765", \
            "-0.0783, -0.1569, -0.2731, -0.4143, -0.5425", \
            "0.0091, -0.0665, -0.1575, -0.2814, -0.4360", \
            "0.2157, 0.1347, 0.0651, -0.0083, -0.0940", \
            "0.5684, 0.4840, 0.4620, 0.4804, 0.4906");
        }
        fall_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("-0.0930, -0.1711, -0.2670, -0.3755, -0.4779", \
            "-0.0830, -0.1612, -0.2755, -0.4162, -0.5490", \
            "-0.0110, -0.0854, -0.1741, -0.2942, -0.4542", \
            "0.1693, 0.0892, 0.0255, -0.0426, -0.1403", \
            "0.4724, 0.3930, 0.3812, 0.4058, 0.4000");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("0.1251, 0.2172, 0.3370, 0.4791, 0.6082", \
            "0.1869, 0.2838, 0.4257, 0.6102, 0.7580", \
            "0.2687, 0.3621, 0.5191, 0.7410, 0.9577", \
            "0.4184, 0.5103, 0.6792, 0.9367, 1.2129", \
            "0.6883, 0.7784, 0.9892, 1.3201, 1.6607");
        }
        fall_constraint (vs_constraint_5x5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("0.1265, 0.2178, 0.3384, 0.4799, 0.6091", \
            "0.1944, 0.2907, 0.4324, 0.6163, 0.7650", \
            "0.2897, 0.3844, 0.5407, 0.7614, 0.9783", \
            "0.4686, 0.5572, 0.7232, 0.9820, 1.2633", \
            "0.7885, 0.8757, 1.0823, 1.4083, 1.7588");
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.014809;
      rise_capacitance : 0.014985;
      fall_capacitance : 0.014634;
      internal_power () {
        related_pg_pin : "VDD";
        rise_power (vs_passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.023306, 0.022550, 0.022513, 0.022817, 0.023913, 0.026171, 0.029844");
        }
        fall_power (vs_passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.031949, 0.031008, 0.030665, 0.030379, 0.030368, 0.030849, 0.032450");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (vs_mpw_5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("0.3282, 0.3648, 0.4804, 0.7020, 0.9624");
        }
        fall_constraint (vs_mpw_5) {
          index_1 ("0.0186, 0.174, 0.51636, 1.263, 2.5074");
          values ("0.1232, 0.2357, 0.3822, 0.5098, 0.5269");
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
          values ("0.7455, 0.8875, 0.9642, 1.0886, 1.2965, 1.6427, 2.2205", \
            "0.7909, 0.9331, 1.0099, 1.1341, 1.3419, 1.6887, 2.2660", \
            "0.8295, 0.9720, 1.0485, 1.1729, 1.3807, 1.7271, 2.3048", \
            "0.8936, 1.0354, 1.1122, 1.2364, 1.4446, 1.7907, 2.3680", \
            "0.9903, 1.1333, 1.2097, 1.3343, 1.5417, 1.8881, 2.4657", \
            "1.1305, 1.2722, 1.3491, 1.4736, 1.6813, 2.0280, 2.6056", \
            "1.3182, 1.4597, 1.5363, 1.6607, 1.8690, 2.2153, 2.7929");
        }
        rise_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0565, 0.1968, 0.2965, 0.4695, 0.7649, 1.2608, 2.0879", \
            "0.0570, 0.1959, 0.2967, 0.4696, 0.7651, 1.2605, 2.0879", \
            "0.0580, 0.1964, 0.2966, 0.4701, 0.7650, 1.2608, 2.0879", \
            "0.0585, 0.1965, 0.2970, 0.4693, 0.7650, 1.2605, 2.0877", \
            "0.0592, 0.1954, 0.2971, 0.4700, 0.7652, 1.2608, 2.0877", \
            "0.0583, 0.1964, 0.2970, 0.4701, 0.7653, 1.2607, 2.0878", \
            "0.0583, 0.1963, 0.2967, 0.4702, 0.7655, 1.2608, 2.0879");
        }
        cell_fall (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.4991, 0.6259, 0.6984, 0.8047, 0.9654, 1.2288, 1.6684", \
            "0.5447, 0.6716, 0.7441, 0.8503, 1.0109, 1.2748, 1.7140", \
            "0.5833, 0.7105, 0.7829, 0.8892, 1.0498, 1.3133, 1.7529", \
            "0.6478, 0.7746, 0.8471, 0.9532, 1.1141, 1.3775, 1.8167", \
            "0.7466, 0.8738, 0.9458, 1.0523, 1.2126, 1.4761, 1.9157", \
            "0.8885, 1.0155, 1.0884, 1.1947, 1.3551, 1.6190, 2.0584", \
            "1.0773, 1.2058, 1.2789, 1.3855, 1.5465, 1.8100, 2.2494");
        }
        fall_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0429, 0.1686, 0.2459, 0.3623, 0.5589, 0.9013, 1.4899", \
            "0.0421, 0.1688, 0.2457, 0.3623, 0.5588, 0.9013, 1.4899", \
            "0.0427, 0.1686, 0.2461, 0.3623, 0.5588, 0.9012, 1.4900", \
            "0.0432, 0.1687, 0.2459, 0.3622, 0.5592, 0.9013, 1.4900", \
            "0.0419, 0.1689, 0.2460, 0.3629, 0.5589, 0.9016, 1.4897", \
            "0.0427, 0.1694, 0.2462, 0.3624, 0.5594, 0.9016, 1.4899", \
            "0.0434, 0.1706, 0.2478, 0.3636, 0.5598, 0.9017, 1.4900");
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : "VDD";
        rise_power (vs_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.028536, 0.029117, 0.029268, 0.029395, 0.029347, 0.028968, 0.027738", \
            "0.028520, 0.029130, 0.029316, 0.029395, 0.029393, 0.029075, 0.027984", \
            "0.028525, 0.029073, 0.029253, 0.029347, 0.029348, 0.029120, 0.028120", \
            "0.028509, 0.029066, 0.029239, 0.029417, 0.029419, 0.029279, 0.028507", \
            "0.028480, 0.029061, 0.029220, 0.029341, 0.029354, 0.029391, 0.028934", \
            "0.028364, 0.028947, 0.029049, 0.029164, 0.029263, 0.029249, 0.029186", \
            "0.028079, 0.028676, 0.028810, 0.028921, 0.028980, 0.029015, 0.029022");
        }
        fall_power (vs_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.028564, 0.029154, 0.029310, 0.029442, 0.029396, 0.029021, 0.027794", \
            "0.028561, 0.029177, 0.029368, 0.029450, 0.029450, 0.029142, 0.028048", \
            "0.028586, 0.029143, 0.029329, 0.029427, 0.029431, 0.029203, 0.028206", \
            "0.028634, 0.029199, 0.029377, 0.029559, 0.029560, 0.029425, 0.028656", \
            "0.028759, 0.029344, 0.029510, 0.029639, 0.029650, 0.029689, 0.029230", \
            "0.028943, 0.029535, 0.029641, 0.029759, 0.029866, 0.029850, 0.029781", \
            "0.029071, 0.029676, 0.029814, 0.029928, 0.029990, 0.030028, 0.030034");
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
          values ("0.7437, 0.8817, 0.9579, 1.0822, 1.2901, 1.6364, 2.2142", \
            "0.7892, 0.9273, 1.0037, 1.1278, 1.3357, 1.6825, 2.2597", \
            "0.8276, 0.9662, 1.0425, 1.1667, 1.3745, 1.7209, 2.2987", \
            "0.8926, 1.0303, 1.1067, 1.2307, 1.4390, 1.7851, 2.3624", \
            "0.9906, 1.1294, 1.2054, 1.3300, 1.5373, 1.8838, 2.4614", \
            "1.1334, 1.2711, 1.3476, 1.4719, 1.6797, 2.0264, 2.6039", \
            "1.3234, 1.4616, 1.5376, 1.6619, 1.8701, 2.2165, 2.7940");
        }
        rise_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0547, 0.1946, 0.2952, 0.4686, 0.7647, 1.2607, 2.0879", \
            "0.0553, 0.1940, 0.2950, 0.4686, 0.7648, 1.2606, 2.0879", \
            "0.0559, 0.1944, 0.2948, 0.4693, 0.7646, 1.2608, 2.0878", \
            "0.0567, 0.1939, 0.2952, 0.4686, 0.7646, 1.2606, 2.0878", \
            "0.0570, 0.1933, 0.2958, 0.4694, 0.7650, 1.2608, 2.0878", \
            "0.0567, 0.1944, 0.2955, 0.4694, 0.7651, 1.2607, 2.0879", \
            "0.0554, 0.1942, 0.2953, 0.4694, 0.7652, 1.2607, 2.0879");
        }
        cell_fall (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.4894, 0.6117, 0.6832, 0.7904, 0.9521, 1.2155, 1.6552", \
            "0.5348, 0.6574, 0.7289, 0.8359, 0.9976, 1.2615, 1.7007", \
            "0.5734, 0.6962, 0.7675, 0.8747, 1.0364, 1.2999, 1.7394", \
            "0.6375, 0.7599, 0.8313, 0.9384, 1.1002, 1.3637, 1.8029", \
            "0.7355, 0.8582, 0.9292, 1.0365, 1.1978, 1.4614, 1.9009", \
            "0.8769, 0.9992, 1.0707, 1.1777, 1.3389, 1.6029, 2.0423", \
            "1.0676, 1.1905, 1.2617, 1.3684, 1.5298, 1.7934, 2.2328");
        }
        fall_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0408, 0.1651, 0.2446, 0.3633, 0.5609, 0.9024, 1.4901", \
            "0.0412, 0.1652, 0.2445, 0.3632, 0.5609, 0.9023, 1.4901", \
            "0.0409, 0.1652, 0.2445, 0.3632, 0.5610, 0.9023, 1.4901", \
            "0.0408, 0.1650, 0.2447, 0.3632, 0.5613, 0.9023, 1.4900", \
            "0.0417, 0.1652, 0.2445, 0.3638, 0.5608, 0.9027, 1.4898", \
            "0.0420, 0.1651, 0.2443, 0.3629, 0.5610, 0.9024, 1.4899", \
            "0.0407, 0.1656, 0.2442, 0.3623, 0.5605, 0.9023, 1.4898");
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
      capacitance : 0.003575;
      rise_capacitance : 0.003580;
      fall_capacitance : 0.003569;
    }
    pin (ISO) {
      direction : "input";
      isolation_cell_enable_pin : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.002252;
      rise_capacitance : 0.002254;
      fall_capacitance : 0.002249;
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
          values ("0.1176, 0.2217, 0.2863, 0.3924, 0.5696, 0.8649, 1.3570", \
            "0.1546, 0.2587, 0.3236, 0.4298, 0.6073, 0.9026, 1.3946", \
            "0.1842, 0.2897, 0.3545, 0.4609, 0.6384, 0.9337, 1.4258", \
            "0.2315, 0.3398, 0.4048, 0.5114, 0.6890, 0.9844, 1.4764", \
            "0.2988, 0.4138, 0.4789, 0.5854, 0.7634, 1.0590, 1.5511", \
            "0.3892, 0.5194, 0.5846, 0.6908, 0.8684, 1.1641, 1.6564", \
            "0.5069, 0.6655, 0.7333, 0.8396, 1.0166, 1.3119, 1.8041");
        }
        rise_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0349, 0.1603, 0.2503, 0.4006, 0.6547, 1.0769, 1.7813", \
            "0.0370, 0.1596, 0.2500, 0.4017, 0.6543, 1.0771, 1.7816", \
            "0.0394, 0.1614, 0.2506, 0.4018, 0.6547, 1.0772, 1.7815", \
            "0.0460, 0.1635, 0.2522, 0.4026, 0.6554, 1.0774, 1.7815", \
            "0.0591, 0.1671, 0.2546, 0.4045, 0.6564, 1.0784, 1.7823", \
            "0.0788, 0.1780, 0.2605, 0.4075, 0.6586, 1.0804, 1.7839", \
            "0.1077, 0.2040, 0.2778, 0.4158, 0.6630, 1.0830, 1.7863");
        }
        cell_fall (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0954, 0.1847, 0.2406, 0.3327, 0.4866, 0.7429, 1.1700", \
            "0.1340, 0.2239, 0.2801, 0.3722, 0.5262, 0.7826, 1.2097", \
            "0.1655, 0.2570, 0.3133, 0.4056, 0.5596, 0.8159, 1.2430", \
            "0.2133, 0.3083, 0.3648, 0.4572, 0.6112, 0.8676, 1.2946", \
            "0.2798, 0.3823, 0.4391, 0.5315, 0.6857, 0.9421, 1.3691", \
            "0.3655, 0.4825, 0.5400, 0.6324, 0.7865, 1.0429, 1.4700", \
            "0.4695, 0.6130, 0.6740, 0.7674, 0.9212, 1.1773, 1.6042");
        }
        fall_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0277, 0.1301, 0.2038, 0.3266, 0.5333, 0.8771, 1.4506", \
            "0.0290, 0.1305, 0.2038, 0.3267, 0.5331, 0.8773, 1.4507", \
            "0.0329, 0.1313, 0.2045, 0.3270, 0.5334, 0.8773, 1.4505", \
            "0.0394, 0.1340, 0.2062, 0.3281, 0.5338, 0.8777, 1.4507", \
            "0.0514, 0.1396, 0.2096, 0.3304, 0.5352, 0.8787, 1.4510", \
            "0.0713, 0.1516, 0.2172, 0.3345, 0.5382, 0.8808, 1.4530", \
            "0.1013, 0.1788, 0.2363, 0.3464, 0.5445, 0.8851, 1.4562");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDD";
        rise_power (vs_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.004524, 0.004928, 0.004975, 0.005002, 0.005017, 0.005025, 0.005025", \
            "0.004265, 0.004605, 0.004669, 0.004715, 0.004743, 0.004760, 0.004767", \
            "0.004210, 0.004514, 0.004584, 0.004640, 0.004680, 0.004705, 0.004718", \
            "0.004253, 0.004493, 0.004565, 0.004629, 0.004680, 0.004715, 0.004737", \
            "0.004493, 0.004656, 0.004725, 0.004794, 0.004856, 0.004903, 0.004936", \
            "0.005205, 0.005247, 0.005302, 0.005366, 0.005431, 0.005488, 0.005532", \
            "0.006879, 0.006741, 0.006773, 0.006821, 0.006880, 0.006940, 0.006993");
        }
        fall_power (vs_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.008126, 0.008553, 0.008583, 0.008599, 0.008608, 0.008613, 0.008616", \
            "0.007803, 0.008208, 0.008262, 0.008297, 0.008318, 0.008330, 0.008337", \
            "0.007725, 0.008100, 0.008167, 0.008215, 0.008247, 0.008267, 0.008278", \
            "0.007745, 0.008058, 0.008134, 0.008195, 0.008239, 0.008268, 0.008286", \
            "0.007990, 0.008200, 0.008278, 0.008349, 0.008407, 0.008448, 0.008476", \
            "0.008654, 0.008745, 0.008816, 0.008891, 0.008960, 0.009015, 0.009055", \
            "0.010308, 0.010202, 0.010250, 0.010314, 0.010383, 0.010447, 0.010498");
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.2312, 0.3353, 0.4001, 0.5062, 0.6835, 0.9789, 1.4709", \
            "0.2740, 0.3782, 0.4429, 0.5491, 0.7263, 1.0217, 1.5137", \
            "0.3121, 0.4162, 0.4810, 0.5871, 0.7645, 1.0598, 1.5519", \
            "0.3773, 0.4816, 0.5463, 0.6525, 0.8301, 1.1254, 1.6174", \
            "0.4760, 0.5810, 0.6457, 0.7520, 0.9295, 1.2249, 1.7169", \
            "0.6153, 0.7223, 0.7872, 0.8935, 1.0710, 1.3663, 1.8584", \
            "0.8020, 0.9133, 0.9785, 1.0849, 1.2623, 1.5576, 2.0497");
        }
        rise_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0359, 0.1602, 0.2504, 0.4009, 0.6546, 1.0767, 1.7814", \
            "0.0358, 0.1603, 0.2504, 0.4007, 0.6546, 1.0768, 1.7814", \
            "0.0361, 0.1601, 0.2503, 0.4011, 0.6545, 1.0768, 1.7815", \
            "0.0369, 0.1597, 0.2499, 0.4016, 0.6541, 1.0771, 1.7816", \
            "0.0378, 0.1603, 0.2499, 0.4007, 0.6546, 1.0771, 1.7815", \
            "0.0410, 0.1618, 0.2507, 0.4018, 0.6546, 1.0771, 1.7815", \
            "0.0465, 0.1646, 0.2525, 0.4023, 0.6549, 1.0771, 1.7814");
        }
        cell_fall (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.1789, 0.2697, 0.3259, 0.4182, 0.5724, 0.8289, 1.2561", \
            "0.2244, 0.3151, 0.3713, 0.4637, 0.6178, 0.8743, 1.3016", \
            "0.2607, 0.3515, 0.4077, 0.5001, 0.6542, 0.9108, 1.3381", \
            "0.3199, 0.4108, 0.4671, 0.5595, 0.7137, 0.9702, 1.3975", \
            "0.4080, 0.4998, 0.5561, 0.6485, 0.8027, 1.0593, 1.4866", \
            "0.5326, 0.6262, 0.6826, 0.7751, 0.9293, 1.1859, 1.6132", \
            "0.6965, 0.7947, 0.8515, 0.9441, 1.0982, 1.3548, 1.7821");
        }
        fall_transition (vs_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0300, 0.1310, 0.2045, 0.3273, 0.5339, 0.8776, 1.4512", \
            "0.0295, 0.1311, 0.2045, 0.3274, 0.5336, 0.8779, 1.4513", \
            "0.0296, 0.1310, 0.2047, 0.3275, 0.5338, 0.8781, 1.4512", \
            "0.0307, 0.1313, 0.2046, 0.3275, 0.5338, 0.8778, 1.4513", \
            "0.0325, 0.1315, 0.2050, 0.3276, 0.5340, 0.8780, 1.4511", \
            "0.0351, 0.1327, 0.2056, 0.3278, 0.5340, 0.8780, 1.4511", \
            "0.0434, 0.1358, 0.2074, 0.3289, 0.5342, 0.8782, 1.4513");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : "VDD";
        rise_power (vs_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.010704, 0.011088, 0.011149, 0.011187, 0.011207, 0.011217, 0.011217", \
            "0.010505, 0.010883, 0.010943, 0.010982, 0.011003, 0.011013, 0.011015", \
            "0.010420, 0.010792, 0.010854, 0.010895, 0.010918, 0.010930, 0.010934", \
            "0.010364, 0.010722, 0.010786, 0.010831, 0.010859, 0.010874, 0.010880", \
            "0.010379, 0.010714, 0.010781, 0.010831, 0.010865, 0.010885, 0.010896", \
            "0.010560, 0.010863, 0.010934, 0.010993, 0.011035, 0.011062, 0.011079", \
            "0.011137, 0.011381, 0.011453, 0.011517, 0.011567, 0.011602, 0.011625");
        }
        fall_power (vs_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.009786, 0.010204, 0.010251, 0.010280, 0.010297, 0.010308, 0.010313", \
            "0.009584, 0.009990, 0.010038, 0.010070, 0.010089, 0.010100, 0.010106", \
            "0.009508, 0.009906, 0.009959, 0.009993, 0.010015, 0.010028, 0.010036", \
            "0.009442, 0.009818, 0.009875, 0.009914, 0.009939, 0.009954, 0.009963", \
            "0.009437, 0.009793, 0.009859, 0.009907, 0.009939, 0.009960, 0.009972", \
            "0.009634, 0.009961, 0.010036, 0.010096, 0.010139, 0.010167, 0.010184", \
            "0.010295, 0.010547, 0.010626, 0.010694, 0.010748, 0.010785, 0.010809");
        }
      }
    }
  }
}
