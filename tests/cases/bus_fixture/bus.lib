library (bus_fixture) {
  capacitive_load_unit (1.0000000000, "pf");
  cell (cell_bus) {
    pin (A) {
      direction : input;
      rise_capacitance : 0.0013;
      fall_capacitance : 0.0013;
    }
    pin (Z) {
      direction : output;
      capacitance : 0.0031;
      rise_capacitance : 0.0031;
      fall_capacitance : 0.0029;
      function : "(A)";
      three_state : "(TE_B)";
    }
  }
  cell (cell_plain) {
    pin (Y) {
      direction : output;
      function : "(!A)";
    }
  }
}
