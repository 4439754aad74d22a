/* Header with the usual 50 % delay and 20/80 % slew points */
library ("thresholds_half") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        temperature : 25.0;
        /* A group below the library level is not read. */
        input_threshold_pct_rise : 10.0;
    }
    /* input_threshold_pct_fall : 90.0; */
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;

    cell ("thresholds_half_inv") {
        input_threshold_pct_rise : 70.0;
        slew_derate_from_library : garbled;
        pin ("A") {
            direction : "input";
        }
    }
}
