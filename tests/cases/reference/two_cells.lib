/* Test library: two cells for the kit reference tests */
library (reference_cut) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01");
  }
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1.0");
    index_2 ("0.001, 0.01, 0.1");
  }
  cell ("capin_12") {
    area : 5.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        when : "B";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.021, 0.022", "0.023, 0.024");
        }
      }
      timing () {
        related_pin : "A";
        when : "!B";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.025, 0.026", "0.027, 0.028");
        }
      }
    }
  }
  cell (capin_1) {
    area : 3.75;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.0015;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.001;
      timing () {
        related_pin : "A";
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.011, 0.012, 0.014", "0.013, 0.015, 0.018", "0.016, 0.019, 0.025");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.031, 0.032, 0.034", "0.033, 0.035, 0.038", "0.036, 0.039, 0.045");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_type : three_state_enable;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.2, 2.0");
          index_2 ("0.002, 0.02, 0.2");
          values ("0.041, 0.042, 0.044", "0.043, 0.045, 0.048", "0.046, 0.049, 0.055");
        }
      }
    }
  }
}
