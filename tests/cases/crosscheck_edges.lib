/* crosscheck_edges.lib: power tables that cannot be split by edge */
library ("crosscheck_edges") {
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("Y") {
            direction : output;
            function : "(!A)";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.0005, 0.01");
                    values ("0.0047, 0.0054", "0.0046, 0.0053");
                }
                fall_power ("energy_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.0005, 0.02");
                    values ("-0.0018, -0.0013", "-0.0020, -0.0014");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        pin ("Y") {
            direction : output;
            function : "(!(A&B))";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.0005, 0.01");
                    values ("0.0052, 0.0059", "0.0050, 0.0058");
                }
                fall_power ("energy_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.0005, 0.01");
                    values ("-0.0012, -0.0008", "-0.0014, -0.0008");
                }
            }
        }
    }
}
