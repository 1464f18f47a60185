library (farwire_sky130A_plain_tt_025C_1v80) {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "ff");
  default_operating_conditions : "tt_025C_1v80";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;

  operating_conditions (tt_025C_1v80) {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }

  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VPWR, 1.8);

  cell (fw_plain) {
    area : 3.75;
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; related_bias_pin : VNB; }
    pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; }
    pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; }
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; related_bias_pin : VPB; }
    pin (A) { direction : input; capacitance : 2; rise_capacitance : 2; fall_capacitance : 2; related_power_pin : VPWR; related_ground_pin : VGND; }
    pin (Y) {
      direction : output;
      function : "(!A)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
  }
}
