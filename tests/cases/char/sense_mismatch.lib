/* ---------------------------------------------------------------------------
   sense_mismatch.lib  Inverter whose timing sense contradicts its function
   --------------------------------------------------------------------------- */
/* The figures are made up. Only timing_sense is at fault, so plan_arcs must
   stop at the sense and not at a table. */
library ("char_sense_mismatch") {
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
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536000000;
        pin ("A") {
            capacitance : 0.0024000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1000000000");
                    values("0.0200000000, 0.5000000000", \
                        "0.1000000000, 0.7000000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1000000000");
                    values("0.0300000000, 0.8000000000", \
                        "0.1200000000, 1.0000000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1000000000");
                    values("0.0100000000, 0.6000000000", \
                        "0.2000000000, 0.7000000000");
                }
                related_pin : "A";
                rise_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1000000000");
                    values("0.0200000000, 1.1000000000", \
                        "0.2500000000, 1.2000000000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
