library ("liberty_first") {
    time_unit : "1ns";
}
library ("liberty_second") {
    time_unit : "1ns";
}
