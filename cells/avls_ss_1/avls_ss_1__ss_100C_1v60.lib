/*
 * avls_ss_1 at ss_100C_1v60: ss models, 100 C, VPWR 1.6 V.
 * Written by avlint/charlib.py (python3 -m avlint.charlib); do not edit.
 * Netlist: RC-extracted layout (Magic extresist) avls_ss_1.pex.spice; benches: benches/char_comb.spice, benches/char.toml.
 * avlint-inputs-sha256: 26ee5f84d71fd2f329264440661e3702f39a0915391ab96a295eee4767490a8f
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
            value : 0.3561488;
            when : "A";
        }
        leakage_power () {
            value : 0.04516128;
            when : "!A";
        }
        area : 22.5216;
        cell_leakage_power : 0.20065504;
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
            capacitance : 0.002932558333;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.002799183333;
            input_voltage : "avls_ss_1_A";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.003065933333;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            output_voltage : "avls_ss_1_X";
            internal_power () {
                fall_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.121708, 0.119679, 0.113152, 0.0875436, -0.00570756", \
                        "0.121705, 0.119679, 0.113154, 0.0875504, -0.00569764", \
                        "0.121662, 0.119635, 0.113119, 0.0875278, -0.00571236", \
                        "0.121602, 0.119578, 0.113062, 0.0874739, -0.0057626", \
                        "0.121638, 0.119614, 0.1131, 0.0875121, -0.00572452");
                }
                rise_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.112703, 0.114189, 0.119778, 0.144044, 0.236387", \
                        "0.112693, 0.114178, 0.119767, 0.144033, 0.236374", \
                        "0.11269, 0.114177, 0.11977, 0.144036, 0.236369", \
                        "0.112683, 0.114172, 0.119771, 0.144044, 0.236337", \
                        "0.11271, 0.114203, 0.119801, 0.144059, 0.236334");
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
                    values("40.9201, 40.9744, 41.0909, 41.3429, 41.88", \
                        "40.9313, 40.985, 41.1006, 41.3529, 41.8899", \
                        "40.9795, 41.0334, 41.1493, 41.4016, 41.9386", \
                        "41.1408, 41.1948, 41.3107, 41.563, 42.1", \
                        "41.6323, 41.6867, 41.8028, 42.0551, 42.5922");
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
                    values("0.177253, 0.203342, 0.260267, 0.416916, 0.900142", \
                        "0.177907, 0.200721, 0.260192, 0.417335, 0.900188", \
                        "0.176689, 0.202014, 0.258652, 0.416845, 0.900355", \
                        "0.174427, 0.200457, 0.258613, 0.416953, 0.901279", \
                        "0.180727, 0.203929, 0.260949, 0.417242, 0.901476");
                }
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.548466, 0.665535, 0.899731, 1.26482, 1.85968", \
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
