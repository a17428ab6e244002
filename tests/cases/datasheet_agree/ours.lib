/* The datasheet_agree cases' Liberty of our cells: every table holds the
   pages' point (slew 0.15 ns, load 0.015 pF) between its index points, so
   the judge interpolates; each table's four values around it average to
   the figure the pages print. */
library (gate_ours) {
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
  cell (gate_ff) {
    area : 20.1600;
    cell_leakage_power : 1234.56;
    pin (DP) {
      direction : "input";
      capacitance : 0.002000;
    }
    pin (DN) {
      direction : "input";
      capacitance : 0.002100;
    }
    pin (CK) {
      direction : "input";
      clock : true;
      capacitance : 0.015300;
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (d2x2) {
          values ("0.4500, 0.5500", "0.4500, 0.5500");
        }
        cell_fall (d2x2) {
          values ("0.3500, 0.4500", "0.3500, 0.4500");
        }
      }
    }
    pin (QN) {
      direction : "output";
      function : "IQN";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (d2x2) {
          values ("0.4600, 0.5600", "0.4600, 0.5600");
        }
        cell_fall (d2x2) {
          values ("0.3600, 0.4600", "0.3600, 0.4600");
        }
      }
    }
  }
  cell (gate_and) {
    area : 9.0720;
    cell_leakage_power : 150.000;
    pin (A) {
      direction : "input";
      capacitance : 0.003000;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.002800;
    }
    pin (Y) {
      direction : "output";
      function : "(A&B)";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (d2x2) {
          values ("0.1500, 0.2500", "0.1500, 0.2500");
        }
        cell_fall (d2x2) {
          values ("0.1300, 0.2300", "0.1300, 0.2300");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        cell_rise (d2x2) {
          values ("0.1600, 0.2600", "0.1600, 0.2600");
        }
        cell_fall (d2x2) {
          values ("0.1400, 0.2400", "0.1400, 0.2400");
        }
      }
    }
  }
}
