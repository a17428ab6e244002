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
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (vulpes_shift_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : vulpes_shift_fast_1p32V_m40C;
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
    cell_leakage_power : 1267.630;
    leakage_power () {
      when : "!CLK&!INP&INN&!Q&QN";
      value : 1260.869;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK&!INP&INN&Q&!QN";
      value : 1260.869;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK&INP&!INN&!Q&QN";
      value : 1260.869;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK&INP&!INN&Q&!QN";
      value : 1260.869;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK&!INP&INN&!Q&QN";
      value : 1281.153;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK&INP&!INN&Q&!QN";
      value : 1281.154;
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
      capacitance : 0.015746;
      rise_capacitance : 0.015885;
      fall_capacitance : 0.015607;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (vs_passive_3) {
          index_1 ("0.0186, 0.174, 0.6408");
          values ("0.037274, 0.037862, 0.043690");
        }
        fall_power (vs_passive_3) {
          index_1 ("0.0186, 0.174, 0.6408");
          values ("0.049465, 0.047737, 0.050496");
        }
      }
    }
    pin (INP) {
      direction : "input";
      nextstate_type : "data";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 0.6408;
      capacitance : 0.001936;
      rise_capacitance : 0.002294;
      fall_capacitance : 0.001578;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (vs_constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ("-0.0434, -0.1252", \
            "0.0512, -0.0170");
        }
        fall_constraint (vs_constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ("-0.0445, -0.1197", \
            "0.0748, 0.0136");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (vs_constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ("0.0600, 0.1486", \
            "0.0954, 0.2320");
        }
        fall_constraint (vs_constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ("0.0611, 0.1499", \
            "0.1193, 0.2557");
        }
      }
    }
    pin (INN) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 0.6408;
      capacitance : 0.001936;
      rise_capacitance : 0.002294;
      fall_capacitance : 0.001578;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (vs_constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ("-0.0434, -0.1185", \
            "0.0991, 0.0377");
        }
        fall_constraint (vs_constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ("-0.0445, -0.1265", \
            "0.0270, -0.0411");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (vs_constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ("0.0600, 0.1486", \
            "0.0954, 0.2320");
        }
        fall_constraint (vs_constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ("0.0611, 0.1499", \
            "0.1193, 0.2557");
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
          values ("0.3077, 0.3674, 0.5343", \
            "0.3592, 0.4189, 0.5858", \
            "0.4253, 0.4850, 0.6519");
        }
        rise_transition (vs_delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.108");
          values ("0.0235, 0.0829, 0.3175", \
            "0.0234, 0.0829, 0.3175", \
            "0.0234, 0.0829, 0.3175");
        }
        cell_fall (vs_delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.108");
          values ("0.2073, 0.2588, 0.3948", \
            "0.2593, 0.3107, 0.4468", \
            "0.3268, 0.3785, 0.5146");
        }
        fall_transition (vs_delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.108");
          values ("0.0174, 0.0684, 0.2312", \
            "0.0174, 0.0685, 0.2312", \
            "0.0176, 0.0687, 0.2312");
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (vs_power_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.108");
          values ("0.043094, 0.043824, 0.044345", \
            "0.043050, 0.043781, 0.044301", \
            "0.042800, 0.043525, 0.044042");
        }
        fall_power (vs_power_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.108");
          values ("0.043187, 0.043931, 0.044467", \
            "0.043333, 0.044077, 0.044613", \
            "0.043739, 0.044475, 0.045010");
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
          values ("0.3071, 0.3651, 0.5317", \
            "0.3591, 0.4171, 0.5836", \
            "0.4267, 0.4848, 0.6513");
        }
        rise_transition (vs_delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.108");
          values ("0.0228, 0.0819, 0.3173", \
            "0.0227, 0.0819, 0.3173", \
            "0.0228, 0.0819, 0.3173");
        }
        cell_fall (vs_delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.108");
          values ("0.2035, 0.2532, 0.3893", \
            "0.2552, 0.3049, 0.4410", \
            "0.3223, 0.3721, 0.5080");
        }
        fall_transition (vs_delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.108");
          values ("0.0167, 0.0670, 0.2319", \
            "0.0167, 0.0670, 0.2318", \
            "0.0167, 0.0670, 0.2316");
        }
      }
    }
  }
}
