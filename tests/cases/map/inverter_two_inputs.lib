/* Mapping case: clkinv_8 of inverter.lib with an unused input B added */
library ("map_inverter_two_inputs") {
    cell ("sky130_fd_sc_hd__clkinv_8") {
        pin ("A") { direction : "input"; }
        pin ("B") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A)"; }
    }
}
