/* cell_fall, whose index is its template's: a row of two for an index_2 of three */
library ("nokit_tables_bad") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1, "pf");
    lu_table_template ("del_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.5");
        index_2("0.001, 0.01, 0.1");
    }

    cell ("nokit_inv_1") {
        area : 3.75;
        pin ("A") {
            direction : "input";
            capacitance : 0.0017;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                cell_rise ("del_2_3") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.021, 0.042, 0.063", \
                        "0.031, 0.052, 0.073");
                }
                cell_fall ("del_2_3") {
                    values("0.021, 0.042, 0.063", \
                        "0.031, 0.052");
                }
            }
        }
    }
}
