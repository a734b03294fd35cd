/* ---------------------------------------------------------------------------
   plain.lib  A buffer without a three-state output
   --------------------------------------------------------------------------- */
/* The disable check finds nothing to judge here and must fail. */
library ("keld__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("keld_linear_buf") {
        area : 5;
        pin ("A") {
            capacitance : 0.0017;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1 ("0.0100000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.1000000000");
                    values ("0.0900000000, 0.6000000000", \
                        "0.2000000000, 0.8000000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1 ("0.0100000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.1000000000");
                    values ("0.0800000000, 0.9000000000", \
                        "0.1900000000, 1.1000000000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
