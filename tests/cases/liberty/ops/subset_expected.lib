/* Expected of uvix subset on in.lib with --cells nokit_inv_*, written by hand. */
library ("nokit_ops_tt") {
    define(sim_opt,timing,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 1.5000000000;
    default_input_pin_cap : 0.0000000000;
    default_cell_leakage_power : 0.0000000000;
    nom_voltage : 1.8000000000;
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    wire_load("Tiny") {
        capacitance : 1.42e-05;
        resistance : 0.0745;
        slope : 8.3631;
        fanout_length( 1, 23.2746);
    }
    power_lut_template ("power_2_3") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    lu_table_template ("del_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }

    cell ("nokit_inv_1") {
        area : 3.7536000000;
        cell_leakage_power : 0.0016590000;
        leakage_power () {
            value : 0.0012300000;
            when : "A";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0017500000;
            rise_capacitance_range(0.0017000000, 0.0018000000);
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.0720000000;
            max_transition : 1.5000000000;
            internal_power () {
                related_pin : "A";
                rise_power ("power_2_3") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0500000000");
                    values("0.0011000000, 0.0022000000, 0.0033000000", \
                        "-0.0020153000, 0.0044000000, 0.0055000000");
                }
                fall_power ("power_2_3") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0500000000");
                    values("0.0021000000, 0.0032000000, 0.0043000000", \
                        "0.0031000000, 0.0054000000, 0.0065000000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_2_3") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0500000000");
                    values("0.0210000000, 0.0420000000, 0.0630000000", \
                        "0.0310000000, 0.0520000000, 0.0730000000");
                }
            }
        }
    }

    cell ("nokit_inv_2") {
        area : 3.7536000000;
        cell_leakage_power : 0.0021000000;
        pin ("A") {
            direction : "input";
            capacitance : 0.0045000000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1400000000;
        }
    }
}
