/* ---------------------------------------------------------------------------
   no_disable.lib  Three-state output without a disable group
   --------------------------------------------------------------------------- */
/* Z carries three_state, but no timing group follows it. */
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
        }
    }
}
