/* Mapping case: clkinv_8 of inverter.lib with the function of Y left out */
library ("map_no_function") {
    cell ("sky130_fd_sc_hd__clkinv_8") {
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; }
    }
}
