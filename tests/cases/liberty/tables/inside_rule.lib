/* Every form of table just inside the rules: own index, the template's, one axis, none, three and four. */
library ("nokit_tables") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1, "pf");
    lu_table_template ("del_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.5");
        index_2("0.001, 0.01, 0.1");
    }
    power_lut_template ("del_2_3") {
        variable_1 : "input_transition_time";
        index_1("0.01, 0.1, 0.5, 1.5");
    }
    lu_table_template ("con_3") {
        variable_1 : "related_pin_transition";
        index_1("0.01, 0.1, 0.5");
    }
    lu_table_template ("ovrf") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        variable_3 : "time";
    }
    lu_table_template ("pnlh") {
        variable_1 : "input_noise_height";
        variable_2 : "input_noise_width";
        variable_3 : "total_output_net_capacitance";
        variable_4 : "time";
    }

    cell ("nokit_inv_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.0017;
            ccsn_first_stage () {
                output_voltage_rise () {
                    vector ("ovrf") {
                        index_1("0.01");
                        index_2("0.001");
                        index_3("0.012, 0.022, 0.034");
                        values("0.15, 0.75, 1.35");
                    }
                    vector ("ovrf") {
                        index_1("0.01, 0.1");
                        index_2("0.001");
                        index_3("0.06, 0.08, 0.094");
                        values("0.15, 0.75, 1.35", \
                            "0.15, 0.75, 1.35");
                    }
                }
                propagated_noise_high () {
                    vector ("pnlh") {
                        index_1("0.9");
                        index_2("0.95");
                        index_3("0.001");
                        index_4("0.45, 0.55, 0.71");
                        values("1.49, 1.34, 1.49");
                    }
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                related_pin : "A";
                rise_power ("del_2_3") {
                    values("0.001, 0.002, 0.003, 0.004");
                }
                fall_power ("scalar") {
                    values (0);
                }
            }
            timing () {
                related_pin : "A";
                cell_rise ("del_2_3") {
                    index_1("0.01, 0.5");
                    index_2("0.0005, 0.005, 0.05");
                    values("0.021, 0.042, 0.063", \
                        "0.031, 0.052, 0.073");
                }
                cell_fall ("del_2_3") {
                    values("0.021 0.042 0.063", \
                        "0.031,0.052,0.073,");
                }
                rise_transition ("del_2_3") {
                    index_2("0.0005, 0.005, 0.05, 0.5");
                    values("0.02, 0.04, 0.06, 0.6", \
                        "0.03, 0.05, 0.07, 0.7");
                }
                fall_transition ("scalar") {
                    values("0.05");
                }
            }
            timing () {
                related_pin : "A";
                timing_type : "min_pulse_width";
                rise_constraint ("con_3") {
                    values("0.1, 0.2, 0.3");
                }
                fall_constraint ("con_3") {
                    index_1("0.01, 0.02");
                    values("0.1, 0.2");
                }
            }
        }
    }
}
