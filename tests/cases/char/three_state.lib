/* ---------------------------------------------------------------------------
   three_state.lib  Tri-state buffer with a three_state_enable arc
   --------------------------------------------------------------------------- */
/* The figures are made up. The A-Z arc is a sound combinational arc, so
   plan_arcs must pass it and stop at the TE_B-Z enable arc. */
library ("char_three_state") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("sky130_fd_sc_hd__ebufn_1") {
        area : 10.009600000;
        pin ("A") {
            capacitance : 0.0017000000;
            direction : "input";
        }
        pin ("TE_B") {
            capacitance : 0.0034000000;
            direction : "input";
        }
        pin ("Z") {
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1000000000");
                    values("0.0900000000, 0.6000000000", \
                        "0.2000000000, 0.8000000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1000000000");
                    values("0.0800000000, 0.9000000000", \
                        "0.1900000000, 1.1000000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1000000000");
                    values("0.0300000000, 0.6000000000", \
                        "0.0400000000, 0.6100000000");
                }
                related_pin : "A";
                rise_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1000000000");
                    values("0.0400000000, 1.0000000000", \
                        "0.0500000000, 1.0100000000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1000000000");
                    values("0.1100000000, 0.6500000000", \
                        "0.2300000000, 0.7700000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1000000000");
                    values("0.1300000000, 0.9500000000", \
                        "0.2600000000, 1.0900000000");
                }
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
            }
        }
    }
}
