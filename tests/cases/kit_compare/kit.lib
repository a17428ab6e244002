/* a kit-like inverter, two index points a side */
library (kit_snippet) {
  cell (kit_inv) {
    cell_leakage_power : 45;
    leakage_power () {
      value : 40;
      when : "!A&Y";
    }
    leakage_power () {
      value : 50;
      when : "A&!Y";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (d2x2) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.2", "0.3, 0.4");
        }
        rise_transition (d2x2) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.2", "0.3, 0.4");
        }
        cell_fall (d2x2) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.2", "0.3, 0.4");
        }
        fall_transition (d2x2) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (p2x2) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.001, 0.0234");
          values ("0.002, 0", "0.002, 0.002");
        }
        fall_power (p2x2) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.001, 0.0234");
          values ("0.002, 0.002", "0.002, 0.002");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
    }
  }
}
