library (two_lane_case_bus) {
  delay_model : "table_lookup";
  time_unit : "1ps";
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

  lu_table_template (bus_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }

  cell (fw_ebufn_2_serp2880) {
    area : 11.26;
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
      capacitance : 1.8;
      rise_capacitance : 1.8;
      fall_capacitance : 1.8;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (TE_B) {
      direction : input;
      capacitance : 4;
      rise_capacitance : 4;
      fall_capacitance : 4;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (Z) {
      direction : output;
      function : "(A)";
      three_state : "(TE_B)";
      capacitance : 247.2425;
      rise_capacitance : 247.2425;
      fall_capacitance : 247.2425;
      max_capacitance : 403;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (bus_2x2) {
          index_1 ("100, 300");
          index_2 ("250, 650");
          values ("1000, 5000", \
                  "1200, 5200");
        }
        cell_fall (bus_2x2) {
          index_1 ("100, 300");
          index_2 ("250, 650");
          values ("500, 2500", \
                  "600, 2600");
        }
        rise_transition (bus_2x2) {
          index_1 ("100, 300");
          index_2 ("250, 650");
          values ("2000, 9000", \
                  "2000, 9000");
        }
        fall_transition (bus_2x2) {
          index_1 ("100, 300");
          index_2 ("250, 650");
          values ("1000, 4000", \
                  "1000, 4000");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (bus_2x2) {
          index_1 ("100, 300");
          index_2 ("250, 650");
          values ("1000, 5000", \
                  "1200, 5200");
        }
        cell_fall (bus_2x2) {
          index_1 ("100, 300");
          index_2 ("250, 650");
          values ("500, 2500", \
                  "600, 2600");
        }
        rise_transition (bus_2x2) {
          index_1 ("100, 300");
          index_2 ("250, 650");
          values ("2000, 9000", \
                  "2000, 9000");
        }
        fall_transition (bus_2x2) {
          index_1 ("100, 300");
          index_2 ("250, 650");
          values ("1000, 4000", \
                  "1000, 4000");
        }
      }
    }
  }
}
