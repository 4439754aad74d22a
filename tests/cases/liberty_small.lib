/* Small library for the group reader,
   with a comment over two lines */
library ("liberty_small") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    nom_voltage : 1.8;  // trailing comment
    capacitive_load_unit (1, "pf");
    lu_table_template ("delay_2x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1");
        index_2 ("0.0005, 0.005, 0.05");
    }
    cell ("liberty_nand") {
        area : 1.5;
        pin ("A") {
            direction : input;
            capacitance : 0.0023;
        }
        pin ("Y") {
            direction : output;
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise ("delay_2x3") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.0005, 0.005, 0.05");
                    values ("0.021, 0.043, 0.252", \
                            "0.035, 0.061, 0.287");
                }
            }
        }
    }
    cell ("liberty_inv_2") {
        area : 1.25;
    }
    cell ("liberty_inv") {
        area : 0.75;
        pin ("A") {
            direction : input;
        }
    }
}
