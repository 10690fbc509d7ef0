/* Test library: one inverter whose delay tables have four unequal corners around the specify point */
library (specify) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1");
    index_2 ("0.002, 0.01");
  }
  cell (weft_inv_1) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.002, 0.01");
          values ("0.01, 0.03", \
                  "0.05, 0.11");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.002, 0.01");
          values ("0.02, 0.04", \
                  "0.06, 0.1");
        }
      }
    }
  }
}
