/* An inverter and no three-state cell: the inverters of tribus4's enables map, and its four
   $_TBUF_ drivers stay unmapped. */
library (fw_bus_no_three_state) {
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

  cell (fw_invw2) {
    area : 2.5;
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "(!A)";
    }
  }
}
