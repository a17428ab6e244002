/* The committed side of the liberty_close cases: one figure of each kind
   the check tolerates differently. */
library (case_close) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (t2) {
    variable_1 : input_net_transition;
    index_1 ("0.1, 0.2");
  }
  cell (c) {
    area : 10.8864;
    cell_leakage_power : 1000.00;
    pin (A) {
      direction : "input";
      capacitance : 0.0020;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (t2) {
          index_1 ("0.1, 0.2");
          values ("1.0000, 0.0100");
        }
      }
    }
  }
}
