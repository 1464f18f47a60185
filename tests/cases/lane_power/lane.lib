library (lane_power_case) {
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

  lu_table_template (lane_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }

  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }

  cell (fw_invw4_serp1000) {
    area : 12.5;
    dont_use : true;
    cell_leakage_power : 4;
    leakage_power () {
      when : "A";
      value : 3;
    }
    leakage_power () {
      when : "!A";
      value : 5;
    }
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
      capacitance : 12;
      rise_capacitance : 12;
      fall_capacitance : 11;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (lane_3x3) {
          index_1 ("50, 200, 800");
          index_2 ("5, 20, 80");
          values ("120, 135, 190", "150, 166, 222", "260, 279, 340");
        }
        cell_fall (lane_3x3) {
          index_1 ("50, 200, 800");
          index_2 ("5, 20, 80");
          values ("110, 124, 176", "139, 154, 207", "245, 262, 321");
        }
        rise_transition (lane_3x3) {
          index_1 ("50, 200, 800");
          index_2 ("5, 20, 80");
          values ("210, 230, 300", "220, 241, 312", "290, 309, 380");
        }
        fall_transition (lane_3x3) {
          index_1 ("50, 200, 800");
          index_2 ("5, 20, 80");
          values ("190, 208, 276", "201, 219, 289", "268, 287, 355");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          index_1 ("50, 200, 800");
          index_2 ("5, 20, 80");
          values ("100, 110, 130", "104, 115, 136", "112, 124, 150");
        }
        fall_power (energy_3x3) {
          index_1 ("50, 200, 800");
          index_2 ("5, 20, 80");
          values ("20, 22, 25", "23, 26, 30", "31, 35, 41");
        }
      }
    }
  }
}
