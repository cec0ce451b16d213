/* Two cells named as in sky130_fd_sc_hd, with capacitance in fF, for the SPEF read-back unit test */
library (spef_ff_units) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  nom_process : 1.0;
  nom_voltage : 1.8;
  nom_temperature : 25.0;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;

  cell (sky130_fd_sc_hd__buf_8) {
    pin (A) {
      direction : input;
      capacitance : 2.4;
    }
    pin (X) {
      direction : output;
      function : "A";
    }
  }

  cell (sky130_fd_sc_hd__inv_2) {
    pin (A) {
      direction : input;
      capacitance : 4.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
