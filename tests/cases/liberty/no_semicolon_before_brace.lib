/* Hand-written: the last attribute of a group without its semicolon, as OpenSTA and Yosys read it. */
library ("nokit_no_semicolon") {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    lu_table_template ("del_1_2") {
        variable_1 : input_net_transition;
        index_1 ("0.01, 0.1")
    }
    cell ("nokit_buf_1") {
        area : 3.75;
        pin ("A") {
            direction : input;
            capacitance : 0.002
        }
        pin ("X") {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise ("del_1_2") {
                    index_1 ("0.01, 0.1");
                    values ("1.345, 1.345")
                }
                cell_fall ("del_1_2") {
                    values ("1.5, 1.6")
                }
                rise_transition ("del_1_2") {
                    values ("0.25, 0.5") /* a comment before the brace */
                }
                fall_transition ("del_1_2") {
                    values ("0.2, 0.4");
                }
            }
        }
    }
}
