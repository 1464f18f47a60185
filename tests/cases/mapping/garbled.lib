/* The mapping bench's lane library, cut off inside fw_mux2w2 as a write that stopped part
   way would leave it. */
library (fw_mapping) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions (typical) {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : typical;
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);

  lu_table_template (slew_load_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.4");
    index_2 ("0.002, 0.08");
  }

  cell (fw_invw2) {
    area : 2.5;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0024;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (slew_load_2x2) {
          values ("0.031, 0.412", "0.074, 0.468");
        }
        cell_fall (slew_load_2x2) {
          values ("0.022, 0.287", "0.061, 0.339");
        }
        rise_transition (slew_load_2x2) {
          values ("0.027, 0.731", "0.088, 0.752");
        }
        fall_transition (slew_load_2x2) {
          values ("0.019, 0.502", "0.069, 0.527");
        }
      }
    }
  }

  cell (fw_mux2w2) {
    area : 8.75;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pin (A0) {
      direction : input;
      capacitance : 0.0018;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.0019;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      capacitance : 0.0035;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (X) {
      direction : output;
      function : "(A0&!S) | (A1&S)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (slew_load_2x2) {
          values ("0.102, 0.481", "0.139, 0.526");
        }
        cell_fall (slew_load_2x2) {
          values ("0.117, 0.396", "0.158, 0.447");
        }
        rise_transition (slew_load_2x2) {
          values ("0.031, 0.746", "0.043, 0.759");
        }
        fall_transition (slew_load_2x2) {
          values ("0.026, 0.512", "0.038, 0.524");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (slew_load_2x2) {
          values ("0.106, 0.487", "0.143, 0.531");
        }
        cell_fall (slew_load_2x2) {
          values ("0.121, 0.401", "0.163, 0.452");
        }
        rise_transition (slew_load_2x2) {
          values ("0.032, 0.747", "0.044, 0.761");
        }
        fall_transition (slew_load_2x2) {
          values ("0.027, 0.513", "0.039, 0.526");
        }
      }
      timing () {
        related_pin : "S";
