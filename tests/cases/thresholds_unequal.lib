/* Header with rise and fall thresholds set apart */
library ("thresholds_unequal") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    input_threshold_pct_rise : 40.0;
    input_threshold_pct_fall : 60.0;
    output_threshold_pct_rise : 30.0;
    output_threshold_pct_fall : 70.0;
    slew_lower_threshold_pct_rise : 10.0;
    slew_upper_threshold_pct_rise : 90.0;
    slew_lower_threshold_pct_fall : 30.0;
    slew_upper_threshold_pct_fall : 70.0;
    slew_derate_from_library : 0.5;
}
