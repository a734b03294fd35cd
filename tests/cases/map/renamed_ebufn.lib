/* Mapping case: inverter_ebufn.lib with ebufn_2 renamed mybuf_2 */
library ("map_renamed_ebufn") {
    cell ("sky130_fd_sc_hd__clkinv_8") {
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A)"; }
    }

    cell ("sky130_fd_sc_hd__mybuf_2") {
        pin ("A") { direction : "input"; }
        pin ("TE_B") { direction : "input"; }
        pin ("Z") { direction : "output"; function : "(A)"; three_state : "(TE_B)"; }
    }
}
