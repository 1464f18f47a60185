library (farwire_test) {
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

  lu_table_template (farwire_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }

  power_lut_template (farwire_power_2x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }

  power_lut_template (farwire_power_3) {
    variable_1 : input_transition_time;
  }

  cell (fw_inv_test) {
    area : 3.7536;
    dont_use : true;
    cell_leakage_power : 4.225;
    leakage_power () {
      when : "A";
      value : 7.9;
    }
    leakage_power () {
      when : "!A";
      value : 0.55;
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
      capacitance : 0.0123;
      rise_capacitance : 0.0123;
      fall_capacitance : 0.0118;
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
        timing_type : combinational;
        cell_rise (farwire_2x3) {
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.02, 0.15");
          values ("0.0215, 0.04825, 0.190125", \
                  "0.03575, 0.0665, 0.2148765432");
        }
        cell_fall (farwire_2x3) {
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.02, 0.15");
          values ("0.016125, 0.0361875, 0.14259375", \
                  "0.0268125, 0.049875, 0.1611574074");
        }
        rise_transition (farwire_2x3) {
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.02, 0.15");
          values ("0.03225, 0.072375, 0.2851875", \
                  "0.053625, 0.09975, 0.3223148148");
        }
        fall_transition (farwire_2x3) {
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.02, 0.15");
          values ("0.026875, 0.0603125, 0.23765625", \
                  "0.0446875, 0.083125, 0.268595679");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (farwire_power_2x3) {
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.02, 0.15");
          values ("0.0123, 0.01485, 0.0312", \
                  "0.01395, 0.0164, 0.03305");
        }
        fall_power (farwire_power_2x3) {
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.02, 0.15");
          values ("-0.00042, 0.00235, 0.0178", \
                  "0.00115, 0.0036, 0.01925");
        }
      }
    }
    pin (S) {
      direction : input;
      capacitance : 0.0017;
      rise_capacitance : 0.0017;
      fall_capacitance : 0.0016;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        when : "A";
        rise_power (farwire_power_3) {
          index_1 ("0.01, 0.06, 0.2");
          values ("0.00082, 0.00104, 0.00137");
        }
        fall_power (farwire_power_3) {
          index_1 ("0.01, 0.06, 0.2");
          values ("0.00064, 0.00087, 0.00121");
        }
      }
    }
  }
}
