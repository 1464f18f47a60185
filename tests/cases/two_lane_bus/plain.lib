library (two_lane_case_plain) {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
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

  lu_table_template (inv_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }

  cell (sky130_fd_sc_hd__inv_2) {
    area : 3.7536;
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0045;
      rise_capacitance : 0.0045;
      fall_capacitance : 0.0045;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.2;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (inv_2x2) {
          index_1 ("0.01, 10");
          index_2 ("0.001, 0.2");
          values ("0.02, 0.9", \
                  "1, 2");
        }
        cell_fall (inv_2x2) {
          index_1 ("0.01, 10");
          index_2 ("0.001, 0.2");
          values ("0.02, 0.6", \
                  "1, 2");
        }
        rise_transition (inv_2x2) {
          index_1 ("0.01, 10");
          index_2 ("0.001, 0.2");
          values ("0.02, 1.5", \
                  "5, 6");
        }
        fall_transition (inv_2x2) {
          index_1 ("0.01, 10");
          index_2 ("0.001, 0.2");
          values ("0.02, 1", \
                  "5, 6");
        }
      }
    }
  }
}
