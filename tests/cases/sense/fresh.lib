/* Sense check case: clkinv_8 A-Y delays from the kit tt tables, cut to a 3 by 3 grid */
library ("sense_fresh") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_rise : 50.0000000000;
    input_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    output_threshold_pct_fall : 50.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_derate_from_library : 1.0000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    voltage_map ("VPWR", 1.8000000000);
    voltage_map ("VGND", 0.0000000000);
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__clkinv_8") {
        area : 16.265600000;
        pin ("A") {
            capacitance : 0.0202110000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    index_2("0.0005000000, 0.0262825000, 1.3815400000");
                    values("0.0192440000, 0.0406968000, 1.0465543000", \
                        "0.0385935000, 0.0759184000, 1.0822802000", \
                        "0.0157523000, 0.1490291000, 1.6012225000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    index_2("0.0005000000, 0.0262825000, 1.3815400000");
                    values("0.0177579000, 0.0388445000, 1.0281902000", \
                        "0.0511016000, 0.0873279000, 1.0816088000", \
                        "0.1925032000, 0.3317487000, 1.7217072000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
