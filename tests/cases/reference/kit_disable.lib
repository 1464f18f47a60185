/* A kit's shipped Liberty in small, in the form of sky130_fd_sc_hd (ns, pF, quoted
   timing types, scalar zero transitions on the disable group), for the disable tables of the
   Liberty report. kit_ebuf's disable group: 0 to Z (cell_rise) rises with slew, 40, 60 and
   100 ps at 0.01, 0.1 and 1 ns, and 1 ps more at the larger load; 1 to Z (cell_fall) falls,
   30, 3 and -20 ps, flat in load. Written for the Liberty report tests. */
library ("kit_disable") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
    }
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
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;

    cell ("kit_other") {
        area : 1.0;
    }
    cell ("kit_ebuf") {
        area : 11.26;
        pin ("Z") {
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            timing () {
                cell_fall ("del_1_3_2") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0030000000, 0.1000000000");
                    values("0.0500000000, 0.0600000000", \
                        "0.0700000000, 0.0800000000", \
                        "0.0900000000, 0.1000000000");
                }
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
            }
            timing () {
                cell_fall ("del_1_3_2") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0030000000, 0.1000000000");
                    values("0.0300000000, 0.0300000000", \
                        "0.0030000000, 0.0030000000", \
                        "-0.0200000000, -0.0200000000");
                }
                cell_rise ("del_1_3_2") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0030000000, 0.1000000000");
                    values("0.0400000000, 0.0410000000", \
                        "0.0600000000, 0.0610000000", \
                        "0.1000000000, 0.1010000000");
                }
                fall_transition ("scalar") {
                    values("0.0000000000");
                }
                related_pin : "TE_B";
                rise_transition ("scalar") {
                    values("0.0000000000");
                }
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
            }
        }
    }
}
