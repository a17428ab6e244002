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
  voltage_map (VSS, 0);
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.108;
  default_max_transition : 0.6408;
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
  lu_table_template (vs_delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408");
    index_2 ("0.001, 0.0234, 0.108");
  }
  power_lut_template (vs_power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408");
    index_2 ("0.001, 0.0234, 0.108");
  }
  power_lut_template (vs_passive_3) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.174, 0.6408");
  }
  lu_table_template (vs_constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.6408");
    index_2 ("0.0186, 0.6408");
  }
  /* dtsaff_1: double-tail sense-amplifier flip-flop.
     INP/INN are a differential data input. In a digital block INN must be
     the inverse of INP; the cell then stores INP on the rising CLK edge,
     which is the function given here (next_state "INP").
     Setup and hold: INP and INN switch together in opposite directions,
     each from its own driving cell; a pin's rise_constraint is for that
     pin rising (the other one falling), timed from its own 50 % point.
     Setup: Q still takes the new value with CLK->Q at most 10 % above
     its value with the data settled; hold: Q keeps the stored value
     without a glitch over 10 % of the supply. Found by bisection
     (char/constraints.tcl).
     CLK->Q and CLK->QN tables: Q and QN carry the same load. The energy of
     a decision is Q's internal power; QN has none (char/arcs.tcl). */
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
    cell_leakage_power : 3180.442;
    leakage_power () {
      when : "!CLK&!INP&INN&!Q&QN";
      value : 3061.449;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK&!INP&INN&Q&!QN";
      value : 3061.449;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK&INP&!INN&!Q&QN";
      value : 3061.449;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK&INP&!INN&Q&!QN";
      value : 3061.449;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK&!INP&INN&!Q&QN";
      value : 3418.428;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK&INP&!INN&Q&!QN";
      value : 3418.428;
      related_pg_pin : VDD;
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "INP";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 0.6408;
      capacitance : 0.014868;
      rise_capacitance : 0.015041;
      fall_capacitance : 0.014696;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (vs_passive_3) {
          index_1 ("0.0186, 0.174, 0.6408");
          values ("0.023529, 0.022580, 0.023640");
        }
        fall_power (vs_passive_3) {
          index_1 ("0.0186, 0.174, 0.6408");
          values ("0.032346, 0.031019, 0.030222");
        }
      }
    }
    pin (INP) {
      direction : "input";
      nextstate_type : "data";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 0.6408;
      capacitance : 0.001763;
      rise_capacitance : 0.002113;
      fall_capacitance : 0.001413;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (vs_constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ("-0.0845, -0.2735", \
            "-0.0352, -0.2245");
        }
        fall_constraint (vs_constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ("-0.0789, -0.2681", \
            "-0.0108, -0.1856");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (vs_constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ("0.1012, 0.3107", \
            "0.1957, 0.4601");
        }
        fall_constraint (vs_constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ("0.1023, 0.3120", \
            "0.2250, 0.4890");
        }
      }
    }
    pin (INN) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 0.6408;
      capacitance : 0.001763;
      rise_capacitance : 0.002113;
      fall_capacitance : 0.001413;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (vs_constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ("-0.0777, -0.2667", \
            "0.0194, -0.1561");
        }
        fall_constraint (vs_constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ("-0.0857, -0.2749", \
            "-0.0652, -0.2539");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (vs_constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ("0.1012, 0.3107", \
            "0.1957, 0.4601");
        }
        fall_constraint (vs_constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ("0.1023, 0.3120", \
            "0.2250, 0.4890");
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      min_capacitance : 0.001;
      max_capacitance : 0.108;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (vs_delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.108");
          values ("0.7432, 0.8847, 1.2937", \
            "0.8262, 0.9677, 1.3767", \
            "0.9830, 1.1245, 1.5334");
        }
        rise_transition (vs_delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.108");
          values ("0.0555, 0.1949, 0.7647", \
            "0.0555, 0.1949, 0.7647", \
            "0.0554, 0.1949, 0.7647");
        }
        cell_fall (vs_delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.108");
          values ("0.4965, 0.6233, 0.9627", \
            "0.5797, 0.7066, 1.0459", \
            "0.7382, 0.8652, 1.2046");
        }
        fall_transition (vs_delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.108");
          values ("0.0412, 0.1683, 0.5586", \
            "0.0411, 0.1683, 0.5586", \
            "0.0412, 0.1684, 0.5586");
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (vs_power_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.108");
          values ("0.028002, 0.028616, 0.028730", \
            "0.027994, 0.028609, 0.028533", \
            "0.027939, 0.028553, 0.026957");
        }
        fall_power (vs_power_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.108");
          values ("0.028098, 0.028722, 0.028848", \
            "0.028124, 0.028749, 0.028689", \
            "0.028297, 0.028923, 0.027361");
        }
      }
    }
    pin (QN) {
      direction : "output";
      function : "IQN";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      min_capacitance : 0.001;
      max_capacitance : 0.108;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (vs_delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.108");
          values ("0.7413, 0.8788, 1.2873", \
            "0.8245, 0.9621, 1.3705", \
            "0.9832, 1.1207, 1.5291");
        }
        rise_transition (vs_delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.108");
          values ("0.0534, 0.1928, 0.7645", \
            "0.0534, 0.1928, 0.7645", \
            "0.0534, 0.1928, 0.7645");
        }
        cell_fall (vs_delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.108");
          values ("0.4869, 0.6092, 0.9494", \
            "0.5700, 0.6922, 1.0324", \
            "0.7274, 0.8496, 1.1897");
        }
        fall_transition (vs_delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.108");
          values ("0.0390, 0.1648, 0.5607", \
            "0.0390, 0.1647, 0.5607", \
            "0.0391, 0.1647, 0.5606");
        }
      }
    }
  }
}
