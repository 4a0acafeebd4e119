/*
 * avls_ss_1 at ss_100C_1v60: ss models, 100 C, VPWR 1.6 V.
 * Written by avlint/charlib.py (python3 -m avlint.charlib); do not edit.
 * Netlist: RC-extracted layout (Magic extresist) avls_ss_1.pex.spice; benches: benches/char_comb.spice, benches/char.toml.
 * avlint-inputs-sha256: 298264ca778fcf50d9597dae6d1c2844c7c8443475b7fc1062e71d497be8927f
 * Tables: input slew 0.01, 0.04, 0.15, 0.5, 1.5 ns (20-80 %, driven as a linear ramp of slew / 0.6); output load 0.0005, 0.002, 0.007, 0.027, 0.1 pF.
 * Delays from 50 % of the input to 50 % of the output; internal energy per arc = energy from VPWR in the edge window less the leakage and less half C.VPWR^2 of the load (as the kit splits it).
 * Input A swings 0 to 0.6 V (reduced swing, cell.toml [swing] ss_100C_1v60); its thresholds are percentages of 0.6 V.  Leakage 'A' is with A at 0.6 V.
 */
library ("avls_ss_1__ss_100C_1v60") {
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, "pf");
    revision : 1.0;
    default_cell_leakage_power : 0.0;
    default_fanout_load : 1.0;
    default_inout_pin_cap : 0.0;
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_max_transition : 1.5;
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.6;
        process : 1.0;
        temperature : 100.0;
        tree_type : "balanced_tree";
    }
    nom_process : 1.0;
    nom_temperature : 100.0;
    nom_voltage : 1.6;
    voltage_map("VPWR", 1.6);
    voltage_map("VPB", 1.6);
    voltage_map("VGND", 0.0);
    voltage_map("VNB", 0.0);
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    input_voltage ("avls_ss_1_A") {
        vil : 0.0;
        vih : 0.6;
        vimin : 0.0;
        vimax : 1.6;
    }
    output_voltage ("avls_ss_1_X") {
        vol : 0.0;
        voh : 1.6;
        vomin : 0.0;
        vomax : 1.6;
    }
    lu_table_template ("del_1_5_5") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1.0, 2.0, 3.0, 4.0, 5.0");
        index_2("1.0, 2.0, 3.0, 4.0, 5.0");
    }
    power_lut_template ("power_outputs_5_5") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1.0, 2.0, 3.0, 4.0, 5.0");
        index_2("1.0, 2.0, 3.0, 4.0, 5.0");
    }
    cell ("avls_ss_1") {
        leakage_power () {
            value : 1.2697088;
            when : "A";
        }
        leakage_power () {
            value : 1.76296;
            when : "!A";
        }
        area : 22.5216;
        cell_leakage_power : 1.5163344;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            /*
             * A swings 0 to 0.6 V at this corner (cell.toml [swing]), not to VPWR 1.6 V: delays start at 50 % of 0.6 V and the slew index is the 20-80 % time of that swing.
             */
            capacitance : 0.002947816667;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.002832133333;
            input_voltage : "avls_ss_1_A";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0030635;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            output_voltage : "avls_ss_1_X";
            internal_power () {
                fall_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.121478, 0.119452, 0.112932, 0.0873313, -0.00591461", \
                        "0.121482, 0.119456, 0.112936, 0.0873383, -0.0059054", \
                        "0.121466, 0.11944, 0.112923, 0.0873335, -0.00590506", \
                        "0.121437, 0.119411, 0.112895, 0.0873069, -0.00593004", \
                        "0.121461, 0.119438, 0.112923, 0.0873356, -0.00590138");
                }
                rise_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.112663, 0.114149, 0.119738, 0.144003, 0.236346", \
                        "0.112653, 0.114138, 0.119727, 0.143994, 0.236335", \
                        "0.11265, 0.114137, 0.11973, 0.143997, 0.23633", \
                        "0.112643, 0.114132, 0.119731, 0.144006, 0.236297", \
                        "0.11267, 0.114163, 0.119761, 0.14402, 0.236293");
                }
                related_pin : "A";
            }
            max_capacitance : 0.1;
            max_transition : 1.86181;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("40.2603, 40.3145, 40.4302, 40.6825, 41.2195", \
                        "40.2696, 40.3237, 40.4401, 40.6923, 41.2294", \
                        "40.3187, 40.3726, 40.4886, 40.7408, 41.2779", \
                        "40.4791, 40.5332, 40.6491, 40.9013, 41.4383", \
                        "40.9672, 41.0213, 41.1384, 41.3905, 41.9277");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("28.8141, 28.987, 29.3933, 30.2436, 31.4277", \
                        "28.8338, 29.0056, 29.4123, 30.2615, 31.4466", \
                        "28.9112, 29.0859, 29.4902, 30.3406, 31.5254", \
                        "29.1532, 29.3261, 29.7299, 30.5797, 31.764", \
                        "29.8487, 30.0222, 30.4258, 31.2753, 32.4603");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.178821, 0.20271, 0.26099, 0.417346, 0.900062", \
                        "0.177036, 0.203163, 0.259172, 0.416987, 0.900127", \
                        "0.176789, 0.201376, 0.258867, 0.416953, 0.900433", \
                        "0.173808, 0.20025, 0.258208, 0.416767, 0.900772", \
                        "0.176887, 0.203602, 0.259634, 0.417082, 0.901022");
                }
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.548465, 0.665535, 0.899731, 1.26482, 1.85968", \
                        "0.550183, 0.663077, 0.896511, 1.26586, 1.8593", \
                        "0.548526, 0.664657, 0.89792, 1.26588, 1.8598", \
                        "0.543853, 0.6548, 0.896958, 1.26737, 1.86021", \
                        "0.550989, 0.655998, 0.895427, 1.26583, 1.86181");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
