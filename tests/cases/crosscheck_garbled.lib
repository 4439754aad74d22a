/* crosscheck_garbled.lib: inv_1 with unreadable figures */
library ("crosscheck_garbled") {
    cell ("sky130_fd_sc_hd__inv_1") {
        leakage_power () {
            when : "A";
        }
        pin ("A") {
            direction : input;
            rise_capacitance : two;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_8x8") {
                }
            }
        }
    }
}
