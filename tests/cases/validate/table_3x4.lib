/* Test case: one 3 x 4 timing table and one power table, every value and every corner different. */
library ("table_3x4") {
    time_unit : "1ns";
    capacitive_load_unit(1, "pf");
    lu_table_template ("del_3x4") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.01, 0.05, 0.2");
        index_2("0.001, 0.004, 0.016, 0.064");
    }
    power_lut_template ("pwr_3x4") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.01, 0.05, 0.2");
        index_2("0.001, 0.004, 0.016, 0.064");
    }
    cell ("table_3x4_cell") {
        pin ("A") {
            direction : input;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            internal_power () {
                related_pin : "A";
                rise_power ("pwr_3x4") {
                    index_1("0.01, 0.05, 0.2");
                    index_2("0.001, 0.004, 0.016, 0.064");
                    values("0.005, 0.0052, 0.0055, 0.0061", \
                        "0.0047, 0.0051, 0.0056, 0.0063", \
                        "0.0041, 0.0046, 0.0054, 0.0066");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_3x4") {
                    index_1("0.01, 0.05, 0.2");
                    index_2("0.001, 0.004, 0.016, 0.064");
                    values("0.02, 0.035, 0.08, 0.26", \
                        "0.03, 0.047, 0.094, 0.276", \
                        "0.06, 0.081, 0.132, 0.32");
                }
            }
        }
    }
}
