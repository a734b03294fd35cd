/*
 * Mapping case: clkinv_8 of inverter.lib with its name changed to myinv_2
 * and the closing parenthesis of its function left out
 */
library ("map_garbled_function") {
    cell ("sky130_fd_sc_hd__myinv_2") {
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A"; }
    }
}
