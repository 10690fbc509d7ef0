/* Load pins of the reduction tests, with rise and fall capacitances apart */
library (reduce_loads) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (weft_inv_1) {
    pin (A) {
      direction : input;
      capacitance : 0.00185;
      rise_capacitance : 0.002;
      fall_capacitance : 0.0015;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (weft_inv_4) {
    pin (A) {
      direction : input;
      capacitance : 0.0071;
      rise_capacitance : 0.0074;
      fall_capacitance : 0.0064;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (weft_ebufn_1) {
    pin (A) {
      direction : input;
      capacitance : 0.0022;
      rise_capacitance : 0.0023;
      fall_capacitance : 0.0021;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.0028;
      rise_capacitance : 0.0029;
      fall_capacitance : 0.0022;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.0013;
    }
  }
}
