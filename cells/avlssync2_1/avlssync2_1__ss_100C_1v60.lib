/*
 * avlssync2_1 at ss_100C_1v60: ss models, 100 C, VPWR 1.6 V.
 * Written by avlint/charlib.py (python3 -m avlint.charlib); do not edit.
 * Netlist: RC-extracted layout (Magic extresist) avlssync2_1.pex.spice; benches: benches/char_seq.spice, benches/char.toml.
 * avlint-inputs-sha256: 27be1afffecab7d9bc77b17f1b16f51a710930e642d4651287fc083ee166fab6
 * Tables: input slew 0.01, 0.04, 0.15, 0.5, 1.5 ns (20-80 %, driven as a linear ramp of slew / 0.6); output load 0.0005, 0.002, 0.007, 0.027, 0.1 pF.
 * Delays from 50 % of the input to 50 % of the output; internal energy per arc = energy from VPWR in the edge window less the leakage and less half C.VPWR^2 of the load (as the kit splits it).
 */
library ("avlssync2_1__ss_100C_1v60") {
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
    input_voltage ("avlssync2_1_D") {
        vil : 0.0;
        vih : 0.4125;
        vimin : 0.0;
        vimax : 1.6;
    }
    lu_table_template ("del_1_5_5") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1.0, 2.0, 3.0, 4.0, 5.0");
        index_2("1.0, 2.0, 3.0, 4.0, 5.0");
    }
    power_lut_template ("power_inputs_5") {
        variable_1 : "input_transition_time";
        index_1("1.0, 2.0, 3.0, 4.0, 5.0");
    }
    power_lut_template ("power_outputs_5_5") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1.0, 2.0, 3.0, 4.0, 5.0");
        index_2("1.0, 2.0, 3.0, 4.0, 5.0");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1.0, 2.0, 3.0");
        index_2("1.0, 2.0, 3.0");
    }
    cell ("avlssync2_1") {
        leakage_power () {
            value : 0.230768;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 9.915152;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 9.94224;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.3526576;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 9.923792;
            when : "CLK&D&Q";
        }
        leakage_power () {
            value : 0.3440544;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.279704;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 9.923024;
            when : "!CLK&D&Q";
        }
        area : 68.816;
        cell_leakage_power : 5.113924;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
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
        pin ("CLK") {
            capacitance : 0.00178975625;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.00178951875;
            internal_power () {
                fall_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0250677, 0.0250261, 0.024959, 0.0247867, 0.0247342");
                }
                rise_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.020599, 0.0205946, 0.020439, 0.0204163, 0.0203886");
                }
            }
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00178999375;
        }
        pin ("D") {
            /*
             * setup/hold: pass = Q settles to the captured value with clk->Q at most 110 % of clk->Q with the constraint far from violated (kit violation_delay_degrade_pct 10); bisection to 2 ps; Q load 0.005 pF
             * D swings 0 to 0.4125 V at this corner (cell.toml [swing]), not to VPWR 1.6 V; its thresholds are percentages of 0.4125 V.
             */
            capacitance : 0.005621781818;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.005633430303;
            input_voltage : "avlssync2_1_D";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.005610133333;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("25.7168, 25.9063, 26.3303", \
                        "25.5708, 25.7659, 26.1829", \
                        "25.422, 25.6157, 26.0369");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("73.2975, 73.5965, 74.2366", \
                        "73.0953, 73.4098, 74.0401", \
                        "72.8441, 73.1557, 73.7888");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-1.5, -1.5, -1.5", \
                        "-1.5, -1.5, -1.5", \
                        "-1.5, -1.5, -1.5");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-1.5, -1.5, -1.5", \
                        "-1.5, -1.5, -1.5", \
                        "-1.5, -1.5, -1.5");
                }
                related_pin : "CLK";
                timing_type : "hold_rising";
            }
        }
        pin ("Q") {
            /*
             * 2 stages: Q shows D captured 1 CLK edges earlier; clk->Q is from the edge that moves Q
             */
            direction : "output";
            function : "IQ";
            internal_power () {
                fall_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0077704, 0.00589856, -0.00044352, -0.026019, -0.119458", \
                        "0.00776592, 0.00589488, -0.00044688, -0.0260221, -0.119461", \
                        "0.00773536, 0.00586432, -0.00047632, -0.0260493, -0.119487", \
                        "0.00768144, 0.0058088, -0.0005288, -0.0260962, -0.119533", \
                        "0.007596, 0.00572208, -0.0006088, -0.0261597, -0.119589");
                }
                rise_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0969338, 0.0988706, 0.105299, 0.1309, 0.224516", \
                        "0.0969334, 0.0988706, 0.1053, 0.130901, 0.224517", \
                        "0.0969182, 0.098856, 0.105287, 0.130887, 0.224508", \
                        "0.0969184, 0.0988563, 0.105287, 0.130881, 0.224505", \
                        "0.0970062, 0.0989448, 0.105376, 0.130978, 0.224589");
                }
                related_pin : "CLK";
            }
            max_capacitance : 0.1;
            max_transition : 4.30797;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.444753, 0.470045, 0.5374, 0.743632, 1.41152", \
                        "0.455674, 0.481056, 0.548303, 0.754512, 1.42237", \
                        "0.502172, 0.527688, 0.595001, 0.80138, 1.46932", \
                        "0.653955, 0.679366, 0.746887, 0.953612, 1.62163", \
                        "0.935151, 0.96048, 1.02843, 1.23539, 1.90353");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.720346, 0.767656, 0.920254, 1.52211, 3.70985", \
                        "0.734209, 0.781141, 0.933967, 1.53584, 3.72348", \
                        "0.782524, 0.82967, 0.982624, 1.5845, 3.77215", \
                        "0.931683, 0.979024, 1.13175, 1.73377, 3.92127", \
                        "1.21803, 1.26501, 1.41799, 2.01994, 4.20737");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0872589, 0.106517, 0.167733, 0.395309, 1.26762", \
                        "0.0873103, 0.106014, 0.167234, 0.395265, 1.26801", \
                        "0.0864715, 0.107034, 0.167319, 0.395158, 1.26807", \
                        "0.086831, 0.107291, 0.168377, 0.395276, 1.26793", \
                        "0.0892446, 0.108295, 0.168552, 0.396477, 1.26912");
                }
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.150978, 0.210239, 0.416286, 1.25159, 4.30797", \
                        "0.151036, 0.210467, 0.416454, 1.2519, 4.30782", \
                        "0.151081, 0.210593, 0.416486, 1.25118, 4.3067", \
                        "0.150969, 0.210667, 0.416424, 1.25176, 4.30787", \
                        "0.150749, 0.210746, 0.417004, 1.2542, 4.30723");
                }
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
