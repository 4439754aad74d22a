/* crosscheck_nopin.lib: inv_1 with its output pin alone */
library ("crosscheck_nopin") {
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("Y") {
            direction : output;
            function : "(!A)";
        }
    }
}
