/*
 * Mapping case: mux_cells.lib with mux2i_1 renamed mymux2i_1 and A0 and A1
 * exchanged in its function, so that A1 is passed inverted when S is low
 */
library ("map_swapped_mux") {
    cell ("sky130_fd_sc_hd__mymux2i_1") {
        pin ("A0") { direction : "input"; }
        pin ("A1") { direction : "input"; }
        pin ("S") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A1&!S) | (!A0&S)"; }
    }

    cell ("sky130_fd_sc_hd__clkinv_8") {
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A)"; }
    }
}
