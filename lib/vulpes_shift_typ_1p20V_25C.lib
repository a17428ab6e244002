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
  nom_temperature : 25;
  nom_voltage : 1.20;
  operating_conditions (vulpes_shift_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.20;
  }
  default_operating_conditions : vulpes_shift_typ_1p20V_25C;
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
    cell_leakage_power : 620.659;
    leakage_power () {
      when : "!CLK&!INP&INN&!Q&QN";
      value : 588.281;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK&!INP&INN&Q&!QN";
      value : 588.281;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK&INP&!INN&!Q&QN";
      value : 588.281;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK&INP&!INN&Q&!QN";
      value : 588.281;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK&!INP&INN&!Q&QN";
      value : 685.413;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK&INP&!INN&Q&!QN";
      value : 685.413;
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
      capacitance : 0.015291;
      rise_capacitance : 0.015458;
      fall_capacitance : 0.015123;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (vs_passive_3) {
          index_1 ("0.0186, 0.174, 0.6408");
          values ("0.029507, 0.028770, 0.031332");
        }
        fall_power (vs_passive_3) {
          index_1 ("0.0186, 0.174, 0.6408");
          values ("0.040237, 0.038514, 0.038194");
        }
      }
    }
    pin (INP) {
      direction : "input";
      nextstate_type : "data";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 0.6408;
      capacitance : 0.001845;
      rise_capacitance : 0.002200;
      fall_capacitance : 0.001490;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (vs_constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ("-0.0573, -0.1896", \
            "0.0191, -0.0998");
        }
        fall_constraint (vs_constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ("-0.0583, -0.1841", \
            "0.0348, -0.0700");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (vs_constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ("0.0739, 0.2199", \
            "0.1345, 0.3353");
        }
        fall_constraint (vs_constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ("0.0750, 0.2212", \
            "0.1660, 0.3666");
        }
      }
    }
    pin (INN) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 0.6408;
      capacitance : 0.001845;
      rise_capacitance : 0.002200;
      fall_capacitance : 0.001490;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (vs_constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ("-0.0573, -0.1827", \
            "0.0669, -0.0382");
        }
        fall_constraint (vs_constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ("-0.0583, -0.1909", \
            "-0.0130, -0.1314");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (vs_constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ("0.0739, 0.2199", \
            "0.1345, 0.3353");
        }
        fall_constraint (vs_constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ("0.0750, 0.2212", \
            "0.1660, 0.3666");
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
          values ("0.4656, 0.5556, 0.8170", \
            "0.5338, 0.6238, 0.8852", \
            "0.6417, 0.7317, 0.9931");
        }
        rise_transition (vs_delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.108");
          values ("0.0349, 0.1257, 0.4947", \
            "0.0349, 0.1257, 0.4947", \
            "0.0349, 0.1258, 0.4947");
        }
        cell_fall (vs_delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.108");
          values ("0.3139, 0.3927, 0.5977", \
            "0.3825, 0.4612, 0.6662", \
            "0.4920, 0.5710, 0.7760");
        }
        fall_transition (vs_delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.108");
          values ("0.0260, 0.1033, 0.3379", \
            "0.0261, 0.1033, 0.3379", \
            "0.0261, 0.1035, 0.3379");
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (vs_power_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.108");
          values ("0.034960, 0.035713, 0.036152", \
            "0.034939, 0.035692, 0.036129", \
            "0.034820, 0.035571, 0.035986");
        }
        fall_power (vs_power_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.108");
          values ("0.035032, 0.035796, 0.036246", \
            "0.035095, 0.035860, 0.036308", \
            "0.035401, 0.036166, 0.036593");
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
          values ("0.4649, 0.5525, 0.8135", \
            "0.5334, 0.6211, 0.8821", \
            "0.6431, 0.7307, 0.9918");
        }
        rise_transition (vs_delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.108");
          values ("0.0338, 0.1245, 0.4945", \
            "0.0338, 0.1245, 0.4945", \
            "0.0337, 0.1245, 0.4945");
        }
        cell_fall (vs_delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.108");
          values ("0.3079, 0.3838, 0.5892", \
            "0.3763, 0.4521, 0.6575", \
            "0.4849, 0.5608, 0.7660");
        }
        fall_transition (vs_delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.108");
          values ("0.0247, 0.1010, 0.3392", \
            "0.0247, 0.1010, 0.3392", \
            "0.0247, 0.1010, 0.3390");
        }
      }
    }
  }
}
