/* garbled.lib: inverter library whose cell group is never closed */
library ("garbled") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        pin ("A") {
            direction : input;
            capacitance : 0.0021;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
        }
}
