/* Test case: the small inverter library cut down, with the brace that opens cell_rise missing. */
library ("uvix_sky130_fd_sc_hd__tt_025C_1v80") {
    time_unit : "1ns";
    lu_table_template ("del_3x4") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3");
        index_2("1, 2, 3, 4");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("Y") {
            direction : output;
            function : "(!A)";
            timing () {
                related_pin : "A";
                cell_rise ("del_3x4")
                    index_1("0.01, 0.2425, 1.5");
                    index_2("0.0005, 0.00388, 0.03011, 0.14");
                    values("0.0249043, 0.0512752, 0.245383, 1.05424", \
                        "0.0991145, 0.148449, 0.351993, 1.16207", \
                        "0.293602, 0.423539, 0.875936, 1.75107");
                }
            }
        }
    }
}
