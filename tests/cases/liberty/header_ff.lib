/* A header in the form of sg13g2_stdcell, but in fF, ps and mV, with no voltage map and
   no default_operating_conditions: the only operating_conditions group is the one. The
   thresholds are not the usual 50/20/80, and the text after the first cell is garbage that
   read_header must never reach. Written for the Liberty tests. */
library (farwire_ff_header) {
  comment : "farwire test header";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1mV";
  input_threshold_pct_fall : 45;
  input_threshold_pct_rise : 55;
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1320;
  output_threshold_pct_fall : 48;
  output_threshold_pct_rise : 52;
  slew_derate_from_library : 0.5;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 30;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 70;
  operating_conditions (fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1320;
  }
  cell (farwire_first) {
    area : 1 ;;; this is { not Liberty ( at all
    values ("1, 2, oops
