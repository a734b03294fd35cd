/* ---------------------------------------------------------------------------
   linear_ebuf.lib  Disable tables of the linear stand-in
   --------------------------------------------------------------------------- */
/* Every delay is the hand figure 10 kOhm x C x ln(V0 / (V0 - 0.18 V)) with
   V0 = 1.8 V x 10 / 17.527 = 1.027 V, 0.19270 RC; the slew does not enter,
   because the stand-in's switch opens at TE_B's 50% point. C is the index
   load less Z's rise_capacitance for cell_rise and its fall_capacitance for
   cell_fall, the capacitor that the check puts on Z. */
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
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    cell ("keld_linear_ebuf") {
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
            capacitance : 0.0020;
            direction : "output";
            rise_capacitance : 0.0021;
            fall_capacitance : 0.0019;
            function : "(A)";
            three_state : "(TE_B)";
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1 ("0.0010000000, 0.0050000000, 0.0100000000");
                    index_2 ("0.0050000000, 0.0500000000, 0.1000000000");
                    values ("0.0059736758, 0.0926883243, 0.1890379337", \
                        "0.0059736758, 0.0926883243, 0.1890379337", \
                        "0.0059736758, 0.0926883243, 0.1890379337");
                }
                cell_rise ("del_1_3_3") {
                    index_1 ("0.0010000000, 0.0050000000, 0.0100000000");
                    index_2 ("0.0050000000, 0.0500000000, 0.1000000000");
                    values ("0.0055882773, 0.0923029259, 0.1886525353", \
                        "0.0055882773, 0.0923029259, 0.1886525353", \
                        "0.0055882773, 0.0923029259, 0.1886525353");
                }
                fall_transition ("scalar") {
                    values ("0.0000000000");
                }
                related_pin : "TE_B";
                rise_transition ("scalar") {
                    values ("0.0000000000");
                }
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
            }
        }
    }
}
