/* Mapping case: a library group without any cell */
library ("map_empty") {
    time_unit : "1ns";
}
