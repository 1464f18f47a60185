library (bus_lane_power_case_no_leakage) {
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

  lu_table_template (bus_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }

  power_lut_template (energy_2x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }

  power_lut_template (energy_2) {
    variable_1 : input_transition_time;
  }

  cell (fw_ebufn_2_serp2880) {
    area : 11.26;
    dont_use : true;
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
      capacitance : 1.3;
      rise_capacitance : 1.3;
      fall_capacitance : 1.3;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        when : "TE_B";
        rise_power (energy_2) {
          index_1 ("100, 300");
          values ("3, 5");
        }
        fall_power (energy_2) {
          index_1 ("100, 300");
          values ("9, 13");
        }
      }
    }
    pin (TE_B) {
      direction : input;
      capacitance : 3.2;
      rise_capacitance : 3.2;
      fall_capacitance : 3.2;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (Z) {
      direction : output;
      capacitance : 250;
      rise_capacitance : 250;
      fall_capacitance : 250;
      function : "(A)";
      three_state : "(TE_B)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (bus_2x3) {
          index_1 ("100, 300");
          index_2 ("255, 265, 285");
          values ("2100, 2180, 2340", "2160, 2240, 2400");
        }
        cell_fall (bus_2x3) {
          index_1 ("100, 300");
          index_2 ("255, 265, 285");
          values ("880, 920, 1000", "1000, 1040, 1120");
        }
        rise_transition (bus_2x3) {
          index_1 ("100, 300");
          index_2 ("255, 265, 285");
          values ("2800, 2900, 3100", "2800, 2900, 3100");
        }
        fall_transition (bus_2x3) {
          index_1 ("100, 300");
          index_2 ("255, 265, 285");
          values ("1000, 1050, 1150", "1000, 1050, 1150");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (bus_2x3) {
          index_1 ("100, 300");
          index_2 ("255, 265, 285");
          values ("2080, 2160, 2320", "2190, 2270, 2430");
        }
        cell_fall (bus_2x3) {
          index_1 ("100, 300");
          index_2 ("255, 265, 285");
          values ("850, 890, 970", "950, 990, 1070");
        }
        rise_transition (bus_2x3) {
          index_1 ("100, 300");
          index_2 ("255, 265, 285");
          values ("2800, 2900, 3100", "2800, 2900, 3100");
        }
        fall_transition (bus_2x3) {
          index_1 ("100, 300");
          index_2 ("255, 265, 285");
          values ("1000, 1050, 1150", "1000, 1050, 1150");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (bus_2x3) {
          index_1 ("100, 300");
          index_2 ("255, 265, 285");
          values ("680, 680, 680", "700, 700, 700");
        }
        cell_fall (bus_2x3) {
          index_1 ("100, 300");
          index_2 ("255, 265, 285");
          values ("670, 670, 670", "590, 590, 590");
        }
        rise_transition (bus_2x3) {
          index_1 ("100, 300");
          index_2 ("255, 265, 285");
          values ("2800, 2900, 3100", "2800, 2900, 3100");
        }
        fall_transition (bus_2x3) {
          index_1 ("100, 300");
          index_2 ("255, 265, 285");
          values ("1000, 1050, 1150", "1000, 1050, 1150");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!TE_B";
        rise_power (energy_2x3) {
          index_1 ("100, 300");
          index_2 ("255, 265, 285");
          values ("400, 410, 430", "404, 416, 440");
        }
        fall_power (energy_2x3) {
          index_1 ("100, 300");
          index_2 ("255, 265, 285");
          values ("-390, -398, -414", "-386, -395, -412");
        }
      }
      internal_power () {
        related_pin : "TE_B";
        when : "A";
        rise_power (energy_2x3) {
          index_1 ("100, 300");
          index_2 ("255, 265, 285");
          values ("411, 441, 471", "412, 443, 473");
        }
        fall_power (energy_2x3) {
          index_1 ("100, 300");
          index_2 ("255, 265, 285");
          values ("-5, -5, -5", "-6, -6, -6");
        }
      }
      internal_power () {
        related_pin : "TE_B";
        when : "!A";
        rise_power (energy_2x3) {
          index_1 ("100, 300");
          index_2 ("255, 265, 285");
          values ("-6, -6, -6", "-7, -7, -7");
        }
        fall_power (energy_2x3) {
          index_1 ("100, 300");
          index_2 ("255, 265, 285");
          values ("-381, -412, -443", "-382, -413, -444");
        }
      }
    }
  }
}
