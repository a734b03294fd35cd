/*
 * Mapping case: inverter_ebufn.lib with the function of ebufn_2
 * changed to (!A)
 */
library ("map_inverting_ebufn") {
    cell ("sky130_fd_sc_hd__clkinv_8") {
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A)"; }
    }

    cell ("sky130_fd_sc_hd__ebufn_2") {
        pin ("A") { direction : "input"; }
        pin ("TE_B") { direction : "input"; }
        pin ("Z") { direction : "output"; function : "(!A)"; three_state : "(TE_B)"; }
    }
}
