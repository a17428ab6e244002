/* A flip-flop's constraint tables for the constraint_interp cases: at the
   middle point (0.2 ns, 0.2 ns) setup rise interpolates to 0.0700 ns,
   hold rise to 0.0400 ns. */
library (case_ci) {
  time_unit : "1ns";
  lu_table_template (c2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.1, 0.3");
    index_2 ("0.1, 0.3");
  }
  cell (case_ff) {
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (c2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.1, 0.3");
          values ("0.0400, 0.0600", "0.0800, 0.1000");
        }
        fall_constraint (c2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.1, 0.3");
          values ("0.0500, 0.0700", "0.0900, 0.1100");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (c2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.1, 0.3");
          values ("0.0300, 0.0400", "0.0400, 0.0500");
        }
        fall_constraint (c2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.1, 0.3");
          values ("0.0200, 0.0300", "0.0300, 0.0400");
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
    }
  }
}
