/*
 * Mapping case: clkinv_8 of false_inverter.lib, whose function is (A),
 * followed by clkinv_8 of inverter.lib with its name changed to myinv_2
 */
library ("map_false_and_true_inverter") {
    cell ("sky130_fd_sc_hd__clkinv_8") {
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(A)"; }
    }

    cell ("sky130_fd_sc_hd__myinv_2") {
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A)"; }
    }
}
