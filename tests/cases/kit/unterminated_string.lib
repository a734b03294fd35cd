/* Sample whose function string of pin Y (line 92) has no closing
   quote. */
library ("kit_sample") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 1.2500000000;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("del_1_3_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2");
    }
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VNB", 0.0000000000);
    input_threshold_pct_fall : 51.000000000;
    input_threshold_pct_rise : 52.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 53.000000000;
    output_threshold_pct_rise : 54.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 21.000000000;
    slew_lower_threshold_pct_rise : 22.000000000;
    slew_upper_threshold_pct_fall :  81.00000000;
    slew_upper_threshold_pct_rise :  82.00000000;

    cell ("sky130_fd_sc_hd__mux2i_1") {
        leakage_power () {
            value : 0.0012000000;
            when : "!A0&!A1&!S";
        }
        area : 10.009600000;
        cell_footprint : "sky130_fd_sc_hd__mux2i";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A0") {
            capacitance : 0.0031000000;
            direction : "input";
            fall_capacitance : 0.0030000000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0032000000;
        }
        pin ("A1") {
            capacitance : 0.0033000000;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("S") {
            capacitance : 0.0057000000;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A0&!S) | (!A1&S);
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("0.0010000000, 0.0020000000", \
                        "0.0030000000, 0.0040000000");
                }
                related_pin : "S";
            }
            max_capacitance : 0.0700000000;
            max_transition : 1.4900000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_3_2") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("0.0210000000, 0.0620000000", \
                        "0.0330000000, 0.0750000000", \
                        "0.1140000000, 0.1590000000");
                }
                cell_rise ("del_1_3_2") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("0.0310000000, 0.0920000000", \
                        "0.0430000000, 0.1050000000", \
                        "0.1540000000, 0.2290000000");
                }
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_3_2") {
                    index_1("0.0150000000, 0.1500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0200000000");
                    values("0.0410000000, 0.1020000000", \
                        "0.0530000000, 0.1150000000", \
                        "0.1640000000, 0.2390000000");
                }
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_3_2") {
                    index_1("0.0150000000, 0.1500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0200000000");
                    values("0.0510000000, 0.1120000000", \
                        "0.0630000000, 0.1250000000", \
                        "0.1740000000, 0.2490000000");
                }
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("sky130_fd_sc_hd__ebufn_2") {
        /* A brace in a comment { and one in a string must not count. */
        area : 11.260800000;
        cell_footprint : "sky130_fd_sc_hd__ebufn";
        cell_description : "driver with enable { low }";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0018180000;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("TE_B") {
            capacitance : 0.0040830000;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Z") {
            capacitance : 0.0027540000;
            direction : "output";
            function : "(A)";
            max_capacitance : 0.1254370000;
            max_transition : 1.5154890000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            three_state : "(TE_B)";
            timing () {
                cell_rise ("del_1_3_2") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("0.0710000000, 0.1320000000", \
                        "0.0830000000, 0.1450000000", \
                        "0.1940000000, 0.2690000000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_2") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("0.0810000000, 0.1420000000", \
                        "0.0930000000, 0.1550000000", \
                        "0.2040000000, 0.2790000000");
                }
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
            }
            timing () {
                cell_fall ("del_1_3_2") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("0.0510000000, 0.0520000000", \
                        "0.0530000000, 0.0540000000", \
                        "0.0550000000, 0.0560000000");
                }
                fall_transition ("scalar") {
                    values("0.0000000000");
                }
                related_pin : "TE_B";
                rise_transition ("scalar") {
                    values("0.0000000000");
                }
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
            }
        }
    }
}
