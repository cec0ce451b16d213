/* A hand-written header in ps, fF and uW for the Liberty writer's unit and failure tests */
library (hand_header) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1uW";
  capacitive_load_unit (1, ff);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 0.8;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.5;
  default_max_transition : 900;
  default_input_pin_cap : 2;
  operating_conditions (hand) {
    process : 1;
    temperature : 25;
    voltage : 1.5;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : hand;
  voltage_map (VDD, 1.45);
  voltage_map (GND, 0);
  cell (hand_cell) {
    area : 1;
  }
}
