/* Expected of uvix scale on in.lib with --unit capacitive_load_unit=1ff, written by hand: capacitance and internal energy times 1000. */
library ("nokit_ops_tt") {
    define(sim_opt,timing,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit(1, "ff");
    default_max_transition : 1.5000000000;
    default_input_pin_cap : 0;
    default_cell_leakage_power : 0.0000000000;
    nom_voltage : 1.8000000000;
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    wire_load("Tiny") {
        capacitance : 0.0142;
        resistance : 0.0745;
        slope : 8.3631;
        fanout_length( 1, 23.2746);
    }
    power_lut_template ("power_2_3") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1000, 2000, 3000");
    }
    lu_table_template ("del_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1000, 2000, 3000");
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
            capacitance : 1.75;
            rise_capacitance_range(1.7, 1.8);
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 72;
            max_transition : 1.5000000000;
            internal_power () {
                related_pin : "A";
                rise_power ("power_2_3") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.5, 5, 50");
                    values("1.1, 2.2, 3.3", \
                        "-2.0153, 4.4, 5.5");
                }
                fall_power ("power_2_3") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.5, 5, 50");
                    values("2.1, 3.2, 4.3", \
                        "3.1, 5.4, 6.5");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_2_3") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.5, 5, 50");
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
            capacitance : 4.5;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 140;
        }
    }

    cell ("nokit_nand2_1") {
        area : 3.7536000000;
        cell_leakage_power : 0.0030000000;
        pin ("A") {
            direction : "input";
            capacitance : 2.3;
        }
        pin ("B") {
            direction : "input";
            capacitance : 2.4;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            timing () {
                related_pin : "A";
                sim_opt : "runlvl=5";
                cell_fall ("del_2_3") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.5, 5, 50");
                    values("0.0150000000, 0.0250000000, 0.0350000000", \
                        "0.0450000000, 0.0550000000, 0.0650000000");
                }
            }
            timing () {
                related_pin : "B";
                cell_fall ("del_2_3") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.5, 5, 50");
                    values("0.0160000000, 0.0260000000, 0.0360000000", \
                        "0.0460000000, 0.0560000000, 0.0660000000");
                }
            }
        }
    }
}
