/*
 * Mapping case: mux_cells.lib with ebufn_2 added, its pins, directions,
 * function and three_state attribute as in the kit's tt_025C_1v80 Liberty
 */
library ("map_mux_ebufn") {
    cell ("sky130_fd_sc_hd__mux2i_1") {
        pin ("A0") { direction : "input"; }
        pin ("A1") { direction : "input"; }
        pin ("S") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A0&!S) | (!A1&S)"; }
    }

    cell ("sky130_fd_sc_hd__clkinv_8") {
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A)"; }
    }

    cell ("sky130_fd_sc_hd__ebufn_2") {
        pin ("A") { direction : "input"; }
        pin ("TE_B") { direction : "input"; }
        pin ("Z") { direction : "output"; function : "(A)"; three_state : "(TE_B)"; }
    }
}
