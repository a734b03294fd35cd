/*
 * Mapping case: clkinv_8 of inverter.lib followed by a copy of it with its
 * name changed to bufinv_8, which sorts first
 */
library ("map_two_inverters") {
    cell ("sky130_fd_sc_hd__clkinv_8") {
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A)"; }
    }

    cell ("sky130_fd_sc_hd__bufinv_8") {
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A)"; }
    }
}
