library (farwire_three_state) {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0000000000, "pf");
  default_operating_conditions : "tt_025C_1v80";
  input_threshold_pct_fall : 50.000000000;
  input_threshold_pct_rise : 50.000000000;
  nom_process : 1.0000000000;
  nom_temperature : 25.000000000;
  nom_voltage : 1.8000000000;
  output_threshold_pct_fall : 50.000000000;
  output_threshold_pct_rise : 50.000000000;
  slew_derate_from_library : 1.0000000000;
  slew_lower_threshold_pct_fall : 20.000000000;
  slew_lower_threshold_pct_rise : 20.000000000;
  slew_upper_threshold_pct_fall : 80.00000000;
  slew_upper_threshold_pct_rise : 80.00000000;

  operating_conditions (tt_025C_1v80) {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }

  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VPWR, 1.8);

  lu_table_template (farwire_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }

  cell (fw_ebuf_test) {
    area : 8.75;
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
      capacitance : 0.0019;
      rise_capacitance : 0.0019;
      fall_capacitance : 0.0018;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.0034;
      rise_capacitance : 0.0034;
      fall_capacitance : 0.0031;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (Z) {
      direction : output;
      capacitance : 0.247;
      rise_capacitance : 0.247;
      fall_capacitance : 0.2415;
      function : "A";
      three_state : "TE_B";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (farwire_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.002, 0.08");
          values ("0.061, 0.412", \
                  "0.095, 0.466");
        }
        cell_fall (farwire_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.002, 0.08");
          values ("0.054, 0.298", \
                  "0.088, 0.351");
        }
        rise_transition (farwire_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.002, 0.08");
          values ("0.035, 0.61", \
                  "0.072, 0.655");
        }
        fall_transition (farwire_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.002, 0.08");
          values ("0.029, 0.433", \
                  "0.066, 0.478");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (farwire_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.002, 0.08");
          values ("0.083, 0.437", \
                  "0.121, 0.489");
        }
        cell_fall (farwire_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.002, 0.08");
          values ("0.077, 0.319", \
                  "0.114, 0.372");
        }
        rise_transition (farwire_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.002, 0.08");
          values ("0.037, 0.614", \
                  "0.075, 0.662");
        }
        fall_transition (farwire_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.002, 0.08");
          values ("0.031, 0.438", \
                  "0.069, 0.483");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (farwire_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.002, 0.08");
          values ("0.046, 0.058", \
                  "0.092, 0.104");
        }
        cell_fall (farwire_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.002, 0.08");
          values ("0.039, 0.051", \
                  "0.085, 0.097");
        }
        rise_transition (farwire_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.002, 0.08");
          values ("0.037, 0.614", \
                  "0.075, 0.662");
        }
        fall_transition (farwire_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.002, 0.08");
          values ("0.031, 0.438", \
                  "0.069, 0.483");
        }
      }
    }
  }
}
