/* ---------------------------------------------------------------------------
   fresh_einv.lib  Fresh twin library of one three-state inverter
   --------------------------------------------------------------------------- */
/* Every delay table has four unequal corners, so that an interpolated
   delay tells the table apart from its neighbours. */
library ("keld__tt_125C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 125;
    default_max_transition : 1.5;
    voltage_map (VGND, 0);
    voltage_map (VNB, 0);
    voltage_map (VPB, 1.8);
    voltage_map (VPWR, 1.8);
    operating_conditions ("tt_125C_1v80") {
        process : 1;
        temperature : 125;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_125C_1v80";
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    cell ("keld_sample_einv") {
        area : 5;
        pg_pin (VGND) {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin (VPWR) {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("TE_B") {
            direction : "input";
            capacitance : 0.003;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Z") {
            direction : "output";
            capacitance : 0.001;
            function : "(!A)";
            three_state : "(TE_B)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5;
            max_capacitance : 0.1;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.020, 0.045, 0.300", \
                            "0.035, 0.065, 0.330", \
                            "0.110, 0.150, 0.440");
                }
                cell_rise ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.030, 0.060, 0.350", \
                            "0.045, 0.080, 0.380", \
                            "0.120, 0.170, 0.500");
                }
                fall_transition ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.012, 0.050, 0.450", \
                            "0.022, 0.060, 0.470", \
                            "0.080, 0.120, 0.540");
                }
                rise_transition ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.015, 0.070, 0.600", \
                            "0.025, 0.080, 0.620", \
                            "0.090, 0.150, 0.700");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_fall ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.030, 0.055, 0.310", \
                            "0.045, 0.075, 0.340", \
                            "0.120, 0.160, 0.450");
                }
                cell_rise ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.040, 0.070, 0.360", \
                            "0.055, 0.090, 0.390", \
                            "0.130, 0.180, 0.510");
                }
                fall_transition ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.013, 0.051, 0.451", \
                            "0.023, 0.061, 0.471", \
                            "0.081, 0.121, 0.541");
                }
                rise_transition ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.016, 0.071, 0.601", \
                            "0.026, 0.081, 0.621", \
                            "0.091, 0.151, 0.701");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_fall ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.021, 0.024, 0.036", \
                            "0.026, 0.029, 0.042", \
                            "0.046, 0.050, 0.066");
                }
                cell_rise ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.025, 0.028, 0.040", \
                            "0.030, 0.033, 0.046", \
                            "0.050, 0.054, 0.070");
                }
                fall_transition ("scalar") {
                    values ("0");
                }
                rise_transition ("scalar") {
                    values ("0");
                }
            }
        }
    }
}
