/* Mapping case: clkinv_8 with the group of pin Y never closed */
library ("map_garbled") {
    cell ("sky130_fd_sc_hd__clkinv_8") {
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A)";
    }
}
