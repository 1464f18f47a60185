/* The probe bus library's cells, both dont_use: nothing of tribus4 can map. */
library (fw_bus_dont_use) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);

  cell (sky130_fd_sc_hd__ebufn_2) {
    area : 11.26;
    dont_use : true;
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pin (A) { direction : input; capacitance : 0.002; }
    pin (TE_B) { direction : input; capacitance : 0.002; }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
    }
  }

  cell (fw_ebufn_2_serp2880) {
    area : 5.63;
    dont_use : true;
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pin (A) { direction : input; capacitance : 0.002; }
    pin (TE_B) { direction : input; capacitance : 0.002; }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
    }
  }
}
