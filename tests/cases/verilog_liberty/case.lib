/* Two cells for the verilog_liberty cases, read at input transition
   0.1 ns and load 0.01 pF (index points: the values there are exact). */
library (case_vl) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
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
  lu_table_template (m2) {
    variable_1 : related_pin_transition;
    index_1 ("0.1, 0.2");
  }
  cell (case_and) {
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (X) {
      direction : "output";
      function : "(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (d2x2) {
          values ("0.2000, 0.3000", "0.2500, 0.3500");
        }
        cell_fall (d2x2) {
          values ("0.1000, 0.2000", "0.1500, 0.2500");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (d2x2) {
          values ("0.2200, 0.3200", "0.2700, 0.3700");
        }
        cell_fall (d2x2) {
          values ("0.1200, 0.2200", "0.1700, 0.2700");
        }
      }
    }
  }
  cell (case_dff) {
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (D) {
      direction : "input";
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (c2x2) {
          values ("0.0500, 0.0600", "0.0700, 0.0800");
        }
        fall_constraint (c2x2) {
          values ("0.0550, 0.0650", "0.0750, 0.0850");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (c2x2) {
          values ("0.0300, 0.0400", "0.0500, 0.0600");
        }
        fall_constraint (c2x2) {
          values ("0.0350, 0.0450", "0.0550, 0.0650");
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.003;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (m2) {
          values ("0.1500, 0.1700");
        }
        fall_constraint (m2) {
          values ("0.1200, 0.1400");
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (d2x2) {
          values ("0.4000, 0.5000", "0.4500, 0.5500");
        }
        cell_fall (d2x2) {
          values ("0.3000, 0.4000", "0.3500, 0.4500");
        }
      }
    }
  }
}
