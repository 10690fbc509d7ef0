/* Slew and load limits: one inverter whose rise slew reaches the 1 ns
   limit at 0.09 pF from the 1 ns input slew, in the last load interval */
library (limits) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  default_max_transition : 1;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5, 1");
    index_2 ("0.01, 0.05, 0.1");
  }
  cell (limits_inv) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
      max_transition : 1;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.09;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.5, 1");
          index_2 ("0.01, 0.05, 0.1");
          values ("0.05, 0.21, 0.4", "0.08, 0.25, 0.45", "0.11, 0.3, 0.52");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.1, 0.5, 1");
          index_2 ("0.01, 0.05, 0.1");
          values ("0.1, 0.4, 0.7", "0.15, 0.5, 0.85", "0.2, 0.6, 1.1");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.5, 1");
          index_2 ("0.01, 0.05, 0.1");
          values ("0.04, 0.17, 0.33", "0.07, 0.2, 0.37", "0.1, 0.24, 0.43");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.1, 0.5, 1");
          index_2 ("0.01, 0.05, 0.1");
          values ("0.08, 0.3, 0.55", "0.12, 0.42, 0.8", "0.18, 0.55, 0.95");
        }
      }
    }
  }
}
