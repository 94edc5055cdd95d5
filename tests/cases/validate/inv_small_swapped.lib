/* Test case made by UVIX from its own written inv_1 library at tt_025C_1v80, shrunk to 3 slews by 4 loads, with rise_power and fall_power exchanged. */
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
    lu_table_template ("del_3x4") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3");
        index_2("1, 2, 3, 4");
    }
    power_lut_template ("pwr_3x4") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3");
        index_2("1, 2, 3, 4");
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
                rise_power ("pwr_3x4") {
                    index_1("0.01, 0.2425, 1.5");
                    index_2("0.0005, 0.00388, 0.03011, 0.14");
                    values("-0.000573395, -0.000375302, -0.000281582, -0.000267822", \
                        "-0.0011655, -0.00106305, -0.000589581, -0.000352015", \
                        "0.00106085, 0.000419951, -0.000399782, -0.000429552");
                }
                fall_power ("pwr_3x4") {
                    index_1("0.01, 0.2425, 1.5");
                    index_2("0.0005, 0.00388, 0.03011, 0.14");
                    values("0.00682146, 0.0071561, 0.00739003, 0.00742705", \
                        "0.00655003, 0.00655474, 0.00681921, 0.00719602", \
                        "0.00880278, 0.00826392, 0.00737281, 0.00701924");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_3x4") {
                    index_1("0.01, 0.2425, 1.5");
                    index_2("0.0005, 0.00388, 0.03011, 0.14");
                    values("0.0249043, 0.0512752, 0.245383, 1.05424", \
                        "0.0991145, 0.148449, 0.351993, 1.16207", \
                        "0.293602, 0.423539, 0.875936, 1.75107");
                }
                rise_transition ("del_3x4") {
                    index_1("0.01, 0.2425, 1.5");
                    index_2("0.0005, 0.00388, 0.03011, 0.14");
                    values("0.0201937, 0.0556652, 0.330816, 1.4835", \
                        "0.0563724, 0.0882312, 0.330808, 1.48345", \
                        "0.167796, 0.257599, 0.544713, 1.49673");
                }
                cell_fall ("del_3x4") {
                    index_1("0.01, 0.2425, 1.5");
                    index_2("0.0005, 0.00388, 0.03011, 0.14");
                    values("0.01371, 0.0250207, 0.109488, 0.462399", \
                        "0.036265, 0.0733618, 0.19839, 0.550949", \
                        "-0.0223903, 0.0787436, 0.419855, 1.01592");
                }
                fall_transition ("del_3x4") {
                    index_1("0.01, 0.2425, 1.5");
                    index_2("0.0005, 0.00388, 0.03011, 0.14");
                    values("0.00807917, 0.0223459, 0.133157, 0.597384", \
                        "0.0408722, 0.0629776, 0.150613, 0.59741", \
                        "0.14243, 0.202337, 0.399638, 0.772942");
                }
            }
        }
    }
}
