/* Mapping case: clkinv_8, nor4_4 and mux2i_1 */
library ("map_nor_mux") {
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
}
