/* Mapping case: clkinv_8 of inverter.lib with its function changed to (A) */
library ("map_false_inverter") {
    cell ("sky130_fd_sc_hd__clkinv_8") {
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(A)"; }
    }
}
