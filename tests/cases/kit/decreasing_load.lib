/* Written for the KELD tests: index_2 of cell_rise decreases,
   0.0100000000 then 0.0050000000 (line 25).
   The other tables are sound; the reader must refuse this file. */
library ("index_cases") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("sky130_fd_sc_hd__clkinv_8") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                cell_fall ("del_1_3_2") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000");
                    values("0.0210000000, 0.0620000000", \
                        "0.0330000000, 0.0750000000", \
                        "0.1140000000, 0.1590000000");
                }
                cell_rise ("del_1_3_2") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0100000000, 0.0050000000");
                    values("0.0210000000, 0.0620000000", \
                        "0.0330000000, 0.0750000000", \
                        "0.1140000000, 0.1590000000");
                }
                fall_transition ("del_1_3_2") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000");
                    values("0.0210000000, 0.0620000000", \
                        "0.0330000000, 0.0750000000", \
                        "0.1140000000, 0.1590000000");
                }
                rise_transition ("del_1_3_2") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000");
                    values("0.0210000000, 0.0620000000", \
                        "0.0330000000, 0.0750000000", \
                        "0.1140000000, 0.1590000000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
