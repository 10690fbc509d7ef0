/* Hand-written test library for the receiver playback tests. Its values are
   made up to differ at every slew and between the edges, and are not measured. */
library (receiver_test) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.8;
  voltage_map (VDD, 1.8);
  voltage_map (VSS, 0);
  lu_table_template (receiver_4) {
    variable_1 : input_net_transition;
    index_1 ("0.05, 0.2, 0.6, 1.5");
  }
  lu_table_template (receiver_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 1.5");
    index_2 ("0.001, 0.1");
  }
  cell (weft_inv_4) {
    pin (A) {
      direction : input;
      capacitance : 0.009;
      rise_capacitance : 0.005;
      fall_capacitance : 0.013;
      receiver_capacitance () {
        receiver_capacitance1_rise (receiver_4) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          values ("0.004, 0.005, 0.006, 0.0075");
        }
        receiver_capacitance2_rise (receiver_4) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          values ("0.01, 0.011, 0.0125, 0.014");
        }
        receiver_capacitance1_fall (receiver_4) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          values ("0.012, 0.013, 0.0145, 0.016");
        }
        receiver_capacitance2_fall (receiver_4) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          values ("0.003, 0.0035, 0.0042, 0.005");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (two_axes) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
      receiver_capacitance () {
        receiver_capacitance1_rise (receiver_2x2) {
          index_1 ("0.05, 1.5");
          index_2 ("0.001, 0.1");
          values ("0.002, 0.0021", "0.0022, 0.0023");
        }
        receiver_capacitance2_rise (receiver_2x2) {
          index_1 ("0.05, 1.5");
          index_2 ("0.001, 0.1");
          values ("0.002, 0.0021", "0.0022, 0.0023");
        }
      }
    }
  }
  cell (no_receiver) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
  }
}
