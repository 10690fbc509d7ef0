/* Test library: a 3x2 table under a 2x2 template, which ABC refuses */
library (shapes) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.8;
  nom_temperature : 27;
  nom_process : 1;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.2");
    index_2 ("0.001, 0.01");
  }
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.2");
    index_2 ("0.001, 0.01");
  }
  cell (inv) {
    area : 1.5;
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
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.01");
          values ("0.02, 0.05", "0.04, 0.08");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.01");
          values ("0.02, 0.06", "0.05, 0.09");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.05, 0.2");
          index_2 ("0.001, 0.01");
          values ("0.015, 0.04", "0.025, 0.05", "0.035, 0.07");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.05, 0.2");
          index_2 ("0.001, 0.01");
          values ("0.012, 0.05", "0.02, 0.055", "0.04, 0.08");
        }
      }
    }
  }
  cell (nand2) {
    area : 2.5;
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
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.01");
          values ("0.03, 0.06", "0.05, 0.09");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.01");
          values ("0.03, 0.07", "0.06, 0.1");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.01");
          values ("0.02, 0.05", "0.04, 0.08");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.01");
          values ("0.02, 0.06", "0.05, 0.09");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.01");
          values ("0.03, 0.06", "0.05, 0.09");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.01");
          values ("0.03, 0.07", "0.06, 0.1");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.01");
          values ("0.02, 0.05", "0.04, 0.08");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.01");
          values ("0.02, 0.06", "0.05, 0.09");
        }
      }
    }
  }
}
