library (garbled_header) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    nom_voltage : 1.8;
    nom_temperature : 25.0;
    nom_process : 1.0;
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : twenty;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    cell (placeholder) {
        area : 1.0;
    }
}
