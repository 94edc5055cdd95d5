library ("nokit_missing_semicolon") {
    lu_table_template ("del_1_2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1")
        index_2 ("0.001, 0.01");
    }
}
