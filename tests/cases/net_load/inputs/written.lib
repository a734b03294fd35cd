/* ---------------------------------------------------------------------------
   written.lib  Written tables of the net-load reading tests
   --------------------------------------------------------------------------- */
/* Every table is 10 ns/pF times the load, whatever the slew, so that a
   reading gives the net capacitance that it was read at. The cells differ
   in Z's own capacitance and in the tables that they hold. */
library ("keld__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    nom_voltage : 1.8;
    nom_temperature : 25;
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("netload_rise_larger") {
        area : 10;
        pin ("A") {
            capacitance : 0.0017;
            direction : "input";
        }
        pin ("TE_B") {
            capacitance : 0.0034;
            direction : "input";
        }
        pin ("Z") {
            capacitance : 0.0025;
            rise_capacitance : 0.003;
            fall_capacitance : 0.002;
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0200000000");
                    values ("0.0100000000, 0.2000000000", \
                        "0.0100000000, 0.2000000000");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0200000000");
                    values ("0.0100000000, 0.2000000000", \
                        "0.0100000000, 0.2000000000");
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0200000000");
                    values ("0.0100000000, 0.2000000000", \
                        "0.0100000000, 0.2000000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0200000000");
                    values ("0.0100000000, 0.2000000000", \
                        "0.0100000000, 0.2000000000");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0200000000");
                    values ("0.0100000000, 0.2000000000", \
                        "0.0100000000, 0.2000000000");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0200000000");
                    values ("0.0100000000, 0.2000000000", \
                        "0.0100000000, 0.2000000000");
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0200000000");
                    values ("0.0100000000, 0.2000000000", \
                        "0.0100000000, 0.2000000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0200000000");
                    values ("0.0100000000, 0.2000000000", \
                        "0.0100000000, 0.2000000000");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0200000000");
                    values ("0.0100000000, 0.2000000000", \
                        "0.0100000000, 0.2000000000");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0200000000");
                    values ("0.0100000000, 0.2000000000", \
                        "0.0100000000, 0.2000000000");
                }
                rise_transition ("scalar") {
                    values ("0.0000000000");
                }
                fall_transition ("scalar") {
                    values ("0.0000000000");
                }
            }
        }
    }
    cell ("netload_fall_larger") {
        area : 10;
        pin ("A") {
            capacitance : 0.0017;
            direction : "input";
        }
        pin ("TE_B") {
            capacitance : 0.0034;
            direction : "input";
        }
        pin ("Z") {
            capacitance : 0.0025;
            rise_capacitance : 0.002;
            fall_capacitance : 0.003;
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0200000000");
                    values ("0.0100000000, 0.2000000000", \
                        "0.0100000000, 0.2000000000");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0200000000");
                    values ("0.0100000000, 0.2000000000", \
                        "0.0100000000, 0.2000000000");
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0200000000");
                    values ("0.0100000000, 0.2000000000", \
                        "0.0100000000, 0.2000000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0200000000");
                    values ("0.0100000000, 0.2000000000", \
                        "0.0100000000, 0.2000000000");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0200000000");
                    values ("0.0100000000, 0.2000000000", \
                        "0.0100000000, 0.2000000000");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0200000000");
                    values ("0.0100000000, 0.2000000000", \
                        "0.0100000000, 0.2000000000");
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0200000000");
                    values ("0.0100000000, 0.2000000000", \
                        "0.0100000000, 0.2000000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0200000000");
                    values ("0.0100000000, 0.2000000000", \
                        "0.0100000000, 0.2000000000");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0200000000");
                    values ("0.0100000000, 0.2000000000", \
                        "0.0100000000, 0.2000000000");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0200000000");
                    values ("0.0100000000, 0.2000000000", \
                        "0.0100000000, 0.2000000000");
                }
                rise_transition ("scalar") {
                    values ("0.0000000000");
                }
                fall_transition ("scalar") {
                    values ("0.0000000000");
                }
            }
        }
    }
    cell ("netload_no_own") {
        area : 10;
        pin ("A") {
            capacitance : 0.0017;
            direction : "input";
        }
        pin ("TE_B") {
            capacitance : 0.0034;
            direction : "input";
        }
        pin ("Z") {
            capacitance : 0.0025;
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0200000000");
                    values ("0.0100000000, 0.2000000000", \
                        "0.0100000000, 0.2000000000");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0200000000");
                    values ("0.0100000000, 0.2000000000", \
                        "0.0100000000, 0.2000000000");
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0200000000");
                    values ("0.0100000000, 0.2000000000", \
                        "0.0100000000, 0.2000000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0200000000");
                    values ("0.0100000000, 0.2000000000", \
                        "0.0100000000, 0.2000000000");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0200000000");
                    values ("0.0100000000, 0.2000000000", \
                        "0.0100000000, 0.2000000000");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0200000000");
                    values ("0.0100000000, 0.2000000000", \
                        "0.0100000000, 0.2000000000");
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0200000000");
                    values ("0.0100000000, 0.2000000000", \
                        "0.0100000000, 0.2000000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0200000000");
                    values ("0.0100000000, 0.2000000000", \
                        "0.0100000000, 0.2000000000");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0200000000");
                    values ("0.0100000000, 0.2000000000", \
                        "0.0100000000, 0.2000000000");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0200000000");
                    values ("0.0100000000, 0.2000000000", \
                        "0.0100000000, 0.2000000000");
                }
                rise_transition ("scalar") {
                    values ("0.0000000000");
                }
                fall_transition ("scalar") {
                    values ("0.0000000000");
                }
            }
        }
    }
    cell ("netload_no_fall_transition") {
        area : 10;
        pin ("A") {
            capacitance : 0.0017;
            direction : "input";
        }
        pin ("TE_B") {
            capacitance : 0.0034;
            direction : "input";
        }
        pin ("Z") {
            capacitance : 0.0025;
            rise_capacitance : 0.003;
            fall_capacitance : 0.002;
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0200000000");
                    values ("0.0100000000, 0.2000000000", \
                        "0.0100000000, 0.2000000000");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0200000000");
                    values ("0.0100000000, 0.2000000000", \
                        "0.0100000000, 0.2000000000");
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0200000000");
                    values ("0.0100000000, 0.2000000000", \
                        "0.0100000000, 0.2000000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0200000000");
                    values ("0.0100000000, 0.2000000000", \
                        "0.0100000000, 0.2000000000");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0200000000");
                    values ("0.0100000000, 0.2000000000", \
                        "0.0100000000, 0.2000000000");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0200000000");
                    values ("0.0100000000, 0.2000000000", \
                        "0.0100000000, 0.2000000000");
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0200000000");
                    values ("0.0100000000, 0.2000000000", \
                        "0.0100000000, 0.2000000000");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0200000000");
                    values ("0.0100000000, 0.2000000000", \
                        "0.0100000000, 0.2000000000");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0010000000, 0.0200000000");
                    values ("0.0100000000, 0.2000000000", \
                        "0.0100000000, 0.2000000000");
                }
                rise_transition ("scalar") {
                    values ("0.0000000000");
                }
                fall_transition ("scalar") {
                    values ("0.0000000000");
                }
            }
        }
    }
}
