/* Mapping case: mux_cells.lib with the function of mux2i_1 not inverted */
library ("map_mux_not_inverting") {
    cell ("sky130_fd_sc_hd__mux2i_1") {
        pin ("A0") { direction : "input"; }
        pin ("A1") { direction : "input"; }
        pin ("S") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(A0&!S) | (A1&S)"; }
    }

    cell ("sky130_fd_sc_hd__clkinv_8") {
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A)"; }
    }
}
