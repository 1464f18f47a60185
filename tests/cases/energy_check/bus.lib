library (energy_bus) {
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

  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }

  power_lut_template (power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }

  cell (sky130_fd_sc_hd__ebufn_2) {
    area : 11.26;
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; related_bias_pin : VNB; }
    pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; }
    pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; }
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; related_bias_pin : VPB; }
    pin (A) { direction : input; capacitance : 1.3; rise_capacitance : 1.3; fall_capacitance : 1.3; related_power_pin : VPWR; related_ground_pin : VGND; }
    pin (TE_B) { direction : input; capacitance : 3.2; rise_capacitance : 3.2; fall_capacitance : 3.2; related_power_pin : VPWR; related_ground_pin : VGND; }
    pin (Z) {
      direction : output;
      function : "(A)";
      three_state : "(TE_B)";
      capacitance : 3.1;
      rise_capacitance : 3.1;
      fall_capacitance : 3.0;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("4.1, 28.1");
          values ("0.06, 0.27", "0.13, 0.33");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("4.0, 28.0");
          values ("0.09, 0.17", "0.21, 0.29");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("4.1, 28.1");
          values ("0.03, 0.29", "0.03, 0.29");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("4.0, 28.0");
          values ("0.02, 0.10", "0.02, 0.10");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!TE_B";
        rise_power (power_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("4.1, 28.1");
          values ("4.9, 46.5", "4.3, 45.3");
        }
        fall_power (power_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("4.0, 28.0");
          values ("6.2, -31.8", "5.6, -32.5");
        }
      }
    }
  }
}
