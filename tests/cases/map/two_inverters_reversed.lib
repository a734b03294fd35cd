/* Mapping case: the two cells of two_inverters.lib in reverse order */
library ("map_two_inverters_reversed") {
    cell ("sky130_fd_sc_hd__bufinv_8") {
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A)"; }
    }

    cell ("sky130_fd_sc_hd__clkinv_8") {
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A)"; }
    }
}
