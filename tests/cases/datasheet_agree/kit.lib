/* The datasheet_agree cases' stand-in for the kit's Liberty: kit_ff (a
   flip-flop with a clear, as the kit's are) and kit_and. Every table
   holds the pages' point (slew 0.15 ns, load 0.015 pF, energy load
   0.001 pF) between or on its index points. kit_ff's energy per cycle at
   the point: arcs (0.020 + 0.016) / 2 + (0.018 + 0.014) / 2 = 0.034, the
   clock's rise with D unlike Q (0.002 + 0.004) / 2 = 0.003, its fall with
   D equal to Q (0.012 + 0.014) / 2 = 0.013, 2 x 0.001 pF x 1.2 V^2 / 2 =
   0.00144: 0.05144 pJ toggling; (0.010 + 0.012) / 2 + 0.013 = 0.024 pJ
   holding (the group with the clear active, and the default group, are
   not taken). */
library (gate_kit) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  lu_table_template (d2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.01, 0.02");
  }
  lu_table_template (c2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.1, 0.2");
    index_2 ("0.1, 0.2");
  }
  power_lut_template (p2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.001, 0.01");
  }
  power_lut_template (p2) {
    variable_1 : input_transition_time;
    index_1 ("0.1, 0.2");
  }
  cell (kit_ff) {
    area : 15.1200;
    cell_leakage_power : 600.00;
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RN";
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00150;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (c2x2) {
          values ("0.1100, 0.1300", "0.1100, 0.1300");
        }
        fall_constraint (c2x2) {
          values ("0.1200, 0.1400", "0.1200, 0.1400");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (c2x2) {
          values ("-0.0500, -0.0300", "-0.0500, -0.0300");
        }
        fall_constraint (c2x2) {
          values ("-0.0600, -0.0400", "-0.0600, -0.0400");
        }
      }
    }
    pin (RN) {
      direction : "input";
      capacitance : 0.00200;
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00280;
      internal_power () {
        when : "(D * RN * Q * !Q_N)";
        rise_power (p2) { values ("0.0090, 0.0110"); }
        fall_power (p2) { values ("0.0110, 0.0130"); }
      }
      internal_power () {
        when : "(!D * RN * !Q * Q_N)";
        rise_power (p2) { values ("0.0110, 0.0130"); }
        fall_power (p2) { values ("0.0130, 0.0150"); }
      }
      internal_power () {
        when : "(D * RN * !Q * Q_N)";
        rise_power (scalar) { values ("0.002"); }
        fall_power (p2) { values ("0.0120, 0.0140"); }
      }
      internal_power () {
        when : "(!D * RN * Q * !Q_N)";
        rise_power (scalar) { values ("0.004"); }
        fall_power (p2) { values ("0.0140, 0.0160"); }
      }
      internal_power () {
        when : "(D * !RN * !Q * Q_N)";
        rise_power (p2) { values ("0.1000, 0.1000"); }
        fall_power (p2) { values ("0.1000, 0.1000"); }
      }
      internal_power () {
        rise_power (p2) { values ("0.5000, 0.5000"); }
        fall_power (p2) { values ("0.5000, 0.5000"); }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (d2x2) {
          values ("0.2500, 0.3500", "0.2500, 0.3500");
        }
        cell_fall (d2x2) {
          values ("0.2300, 0.3300", "0.2300, 0.3300");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (p2x2) { values ("0.0190, 0.0300", "0.0210, 0.0300"); }
        fall_power (p2x2) { values ("0.0150, 0.0300", "0.0170, 0.0300"); }
      }
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (d2x2) {
          values ("0.2600, 0.3600", "0.2600, 0.3600");
        }
        cell_fall (d2x2) {
          values ("0.2400, 0.3400", "0.2400, 0.3400");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (p2x2) { values ("0.0170, 0.0300", "0.0190, 0.0300"); }
        fall_power (p2x2) { values ("0.0130, 0.0300", "0.0150, 0.0300"); }
      }
    }
  }
  cell (kit_and) {
    area : 9.0720;
    cell_leakage_power : 137.61;
    pin (A) {
      direction : "input";
      capacitance : 0.00254;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00260;
    }
    pin (Y) {
      direction : "output";
      function : "(A*B)";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (d2x2) {
          values ("0.1400, 0.2400", "0.1400, 0.2400");
        }
        cell_fall (d2x2) {
          values ("0.1200, 0.2200", "0.1200, 0.2200");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        cell_rise (d2x2) {
          values ("0.1450, 0.2450", "0.1450, 0.2450");
        }
        cell_fall (d2x2) {
          values ("0.1300, 0.2300", "0.1300, 0.2300");
        }
      }
    }
  }
}
