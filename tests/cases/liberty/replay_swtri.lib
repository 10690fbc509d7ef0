/* Test library: hand-written input for the disable replay of the switch cell swtri at GtKttTtVt */
/* The disable tables are the hand calculation of tests/unit/replay.test, and the other arcs hold made-up values */
library (replay_swtri) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.8;
  operating_conditions (GtKttTtVt) {
    process : 1;
    temperature : 27;
    voltage : 1.8;
  }
  default_operating_conditions : GtKttTtVt;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (delay_tri_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01, 0.02");
    index_2 ("0.004, 0.011, 0.02");
  }
  cell (swtri) {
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
      max_capacitance : 0.02;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_tri_3x3) {
          index_1 ("0.005, 0.01, 0.02");
          index_2 ("0.004, 0.011, 0.02");
          values ("0.011, 0.012, 0.013", "0.014, 0.015, 0.016", "0.017, 0.018, 0.019");
        }
        rise_transition (delay_tri_3x3) {
          index_1 ("0.005, 0.01, 0.02");
          index_2 ("0.004, 0.011, 0.02");
          values ("0.021, 0.022, 0.023", "0.024, 0.025, 0.026", "0.027, 0.028, 0.029");
        }
        cell_fall (delay_tri_3x3) {
          index_1 ("0.005, 0.01, 0.02");
          index_2 ("0.004, 0.011, 0.02");
          values ("0.031, 0.032, 0.033", "0.034, 0.035, 0.036", "0.037, 0.038, 0.039");
        }
        fall_transition (delay_tri_3x3) {
          index_1 ("0.005, 0.01, 0.02");
          index_2 ("0.004, 0.011, 0.02");
          values ("0.041, 0.042, 0.043", "0.044, 0.045, 0.046", "0.047, 0.048, 0.049");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_tri_3x3) {
          index_1 ("0.005, 0.01, 0.02");
          index_2 ("0.004, 0.011, 0.02");
          values ("0.051, 0.052, 0.053", "0.054, 0.055, 0.056", "0.057, 0.058, 0.059");
        }
        cell_fall (delay_tri_3x3) {
          index_1 ("0.005, 0.01, 0.02");
          index_2 ("0.004, 0.011, 0.02");
          values ("0.061, 0.062, 0.063", "0.064, 0.065, 0.066", "0.067, 0.068, 0.069");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_tri_3x3) {
          index_1 ("0.005, 0.01, 0.02");
          index_2 ("0.004, 0.011, 0.02");
          values ("0.0421259, 0.116657, 0.212482", "0.041663, 0.116194, 0.212019", "0.040737, 0.115268, 0.211093");
        }
        cell_fall (delay_tri_3x3) {
          index_1 ("0.005, 0.01, 0.02");
          index_2 ("0.004, 0.011, 0.02");
          values ("0.0421259, 0.116657, 0.212482", "0.041663, 0.116194, 0.212019", "0.040737, 0.115268, 0.211093");
        }
      }
    }
  }
}
