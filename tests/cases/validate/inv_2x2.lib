/* Test case made by UVIX from its own written inv_1 library at tt_025C_1v80, cut to 2 slews by 2 loads with
   made-up entries, every one of them different: the kit library of the kit runs' flow test. */
library ("uvix_sky130_fd_sc_hd__tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1, "pf");
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map("VSS", 0);
    voltage_map("KAPWR", 1.8);
    voltage_map("LOWLVPWR", 1.8);
    voltage_map("VGND", 0);
    voltage_map("VNB", 0);
    voltage_map("VPB", 1.8);
    voltage_map("VPWR", 1.8);
    voltage_map("VPWRIN", 1.8);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 1.5;
    lu_table_template ("del_2x2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2");
        index_2("1, 2");
    }
    power_lut_template ("pwr_2x2") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2");
        index_2("1, 2");
    }

    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        cell_footprint : "sky130_fd_sc_hd__inv";
        cell_leakage_power : 0.00145957;
        leakage_power () {
            value : 0.00020814;
            when : "!A";
        }
        leakage_power () {
            value : 0.002711;
            when : "A";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            physical_connection : device_layer;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            physical_connection : device_layer;
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.00242304;
            rise_capacitance : 0.00242305;
            fall_capacitance : 0.00242302;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            max_capacitance : 0.14;
            max_transition : 1.49673;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("pwr_2x2") {
                    index_1("0.01, 0.05");
                    index_2("0.0005, 0.002");
                    values("0.0068, 0.0071", \
                        "0.0066, 0.0069");
                }
                fall_power ("pwr_2x2") {
                    index_1("0.01, 0.05");
                    index_2("0.0005, 0.002");
                    values("-0.0006, -0.0004", \
                        "-0.0011, -0.0010");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_2x2") {
                    index_1("0.01, 0.05");
                    index_2("0.0005, 0.002");
                    values("0.0251, 0.0412", \
                        "0.0403, 0.0556");
                }
                rise_transition ("del_2x2") {
                    index_1("0.01, 0.05");
                    index_2("0.0005, 0.002");
                    values("0.0202, 0.0405", \
                        "0.0306, 0.0509");
                }
                cell_fall ("del_2x2") {
                    index_1("0.01, 0.05");
                    index_2("0.0005, 0.002");
                    values("0.0137, 0.0218", \
                        "0.0229, 0.0311");
                }
                fall_transition ("del_2x2") {
                    index_1("0.01, 0.05");
                    index_2("0.0005, 0.002");
                    values("0.0081, 0.0183", \
                        "0.0164, 0.0265");
                }
            }
        }
    }
}
