/* Our cell of the targets cases: every figure equal to kit_inv's (each target met, just). */
library (case_ours) {
  time_unit : "1ns";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  lu_table_template (d2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.01, 0.02");
  }
  cell (gate_inv) {
    area : 5.0000;
    cell_leakage_power : 100.000;
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (d2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ("0.0500, 0.1000", "0.0600, 0.1100");
        }
        cell_fall (d2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ("0.0400, 0.0800", "0.0500, 0.0900");
        }
      }
    }
  }
}
