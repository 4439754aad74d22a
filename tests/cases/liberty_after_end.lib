library ("liberty_after_end") {
    time_unit : "1ns";
}
}
