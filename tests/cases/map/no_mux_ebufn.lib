/*
 * Mapping case: no_mux.lib with ebufn_2 added, its pins, directions,
 * function and three_state attribute as in the kit's tt_025C_1v80 Liberty
 */
library ("map_no_mux_ebufn") {
    cell ("sky130_fd_sc_hd__clkinv_8") {
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A)"; }
    }

    cell ("sky130_fd_sc_hd__nor4_4") {
        pin ("A") { direction : "input"; }
        pin ("B") { direction : "input"; }
        pin ("C") { direction : "input"; }
        pin ("D") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A&!B&!C&!D)"; }
    }

    cell ("sky130_fd_sc_hd__a2bb2o_2") {
        pin ("A1_N") { direction : "input"; }
        pin ("A2_N") { direction : "input"; }
        pin ("B1") { direction : "input"; }
        pin ("B2") { direction : "input"; }
        pin ("X") { direction : "output"; function : "(B1&B2) | (!A1_N&!A2_N)"; }
    }

    cell ("sky130_fd_sc_hd__fa_1") {
        pin ("A") { direction : "input"; }
        pin ("B") { direction : "input"; }
        pin ("CIN") { direction : "input"; }
        pin ("COUT") { direction : "output"; function : "(A&B) | (A&CIN) | (B&CIN)"; }
        pin ("SUM") { direction : "output"; function : "(A^B^CIN)"; }
    }

    cell ("sky130_fd_sc_hd__ebufn_2") {
        pin ("A") { direction : "input"; }
        pin ("TE_B") { direction : "input"; }
        pin ("Z") { direction : "output"; function : "(A)"; three_state : "(TE_B)"; }
    }
}
