/* A one-cell library for the gate cases of tests/liberty_agree.tcl: at
   slew 0.2 ns and load 0.03 pF each table's bilinear interpolation is
   the mean of its four values: cell_rise 0.3 ns (5 % is 15 ps), cell_fall
   0.03 ns (5 % is 1.5 ps: the 2 ps floor holds), rise_power 0.03 pJ. */
library (agree) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (VDD, 1.20);
  voltage_map (VSS, 0);
  lu_table_template (d2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.01, 0.05");
  }
  power_lut_template (p2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.01, 0.05");
  }
  cell (agree_1) {
    cell_leakage_power : 100;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (X) {
      direction : "output";
      function : "A";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (d2x2) {
          values ("0.1, 0.3", "0.3, 0.5");
        }
        cell_fall (d2x2) {
          values ("0.01, 0.03", "0.03, 0.05");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (p2x2) {
          values ("0.01, 0.03", "0.03, 0.05");
        }
      }
    }
  }
}
