/* Mapping case: clkinv_8 of inverter.lib with Y made three-state by A */
library ("map_three_state_inverter") {
    cell ("sky130_fd_sc_hd__clkinv_8") {
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A)"; three_state : "(A)"; }
    }
}
