/* Mapping case: five_cells.lib less a2bb2o_2, which adder4 instantiates */
library ("map_no_a2bb2o") {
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

    cell ("sky130_fd_sc_hd__mux2i_1") {
        pin ("A0") { direction : "input"; }
        pin ("A1") { direction : "input"; }
        pin ("S") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A0&!S) | (!A1&S)"; }
    }

    cell ("sky130_fd_sc_hd__fa_1") {
        pin ("A") { direction : "input"; }
        pin ("B") { direction : "input"; }
        pin ("CIN") { direction : "input"; }
        pin ("COUT") { direction : "output"; function : "(A&B) | (A&CIN) | (B&CIN)"; }
        pin ("SUM") { direction : "output"; function : "(A^B^CIN)"; }
    }
}
