library ("liberty_unclosed") {
    time_unit : "1ns";
    cell ("liberty_inv") {
        area : 0.75;
        pin ("A") {
            direction : input;
        }
