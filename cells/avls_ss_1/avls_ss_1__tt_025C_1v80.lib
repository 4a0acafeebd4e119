/*
 * avls_ss_1 at tt_025C_1v80: tt models, 25 C, VPWR 1.8 V.
 * Written by avlint/charlib.py (python3 -m avlint.charlib); do not edit.
 * Netlist: RC-extracted layout (Magic extresist) avls_ss_1.pex.spice; benches: benches/char_comb.spice, benches/char.toml.
 * avlint-inputs-sha256: 0e5fbf18963493e7d33d347a2caa688528b87e7b43bdfb95b7f72ff5ef0c8a43
 * Tables: input slew 0.01, 0.04, 0.15, 0.5, 1.5 ns (20-80 %, driven as a linear ramp of slew / 0.6); output load 0.0005, 0.002, 0.007, 0.027, 0.1 pF.
 * Delays from 50 % of the input to 50 % of the output; internal energy per arc = energy from VPWR in the edge window less the leakage and less half C.VPWR^2 of the load (as the kit splits it).
 * Input A swings 0 to 0.6 V (reduced swing, cell.toml [swing] tt_025C_1v80); its thresholds are percentages of 0.6 V.  Leakage 'A' is with A at 0.6 V.
 */
library ("avls_ss_1__tt_025C_1v80") {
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
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    voltage_map("VPWR", 1.8);
    voltage_map("VPB", 1.8);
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
        vimax : 1.8;
    }
    output_voltage ("avls_ss_1_X") {
        vol : 0.0;
        voh : 1.8;
        vomin : 0.0;
        vomax : 1.8;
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
            value : 2.27619;
            when : "A";
        }
        leakage_power () {
            value : 1.4467176;
            when : "!A";
        }
        area : 22.5216;
        cell_leakage_power : 1.8614538;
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
             * A swings 0 to 0.6 V at this corner (cell.toml [swing]), not to VPWR 1.8 V: delays start at 50 % of 0.6 V and the slew index is the 20-80 % time of that swing.
             */
            capacitance : 0.003166775;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.003051033333;
            input_voltage : "avls_ss_1_A";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.003282516667;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            output_voltage : "avls_ss_1_X";
            internal_power () {
                fall_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0773529, 0.0746889, 0.0663306, 0.0338878, -0.0841228", \
                        "0.0772987, 0.0746332, 0.0662776, 0.0338441, -0.0841586", \
                        "0.0772534, 0.0745876, 0.0662355, 0.0338076, -0.0841905", \
                        "0.0774014, 0.0747365, 0.0663854, 0.0339617, -0.0840292", \
                        "0.077587, 0.0749221, 0.0665717, 0.0341443, -0.0838511");
                }
                rise_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0740077, 0.0761587, 0.0837964, 0.115584, 0.233594", \
                        "0.0739792, 0.0761304, 0.0837676, 0.115558, 0.233578", \
                        "0.073948, 0.0761001, 0.0837411, 0.11554, 0.233565", \
                        "0.0739804, 0.0761302, 0.0837681, 0.115564, 0.233557", \
                        "0.0739716, 0.0761208, 0.0837575, 0.115541, 0.233125");
                }
                related_pin : "A";
            }
            max_capacitance : 0.1;
            max_transition : 1.21832;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("8.02991, 8.06263, 8.13545, 8.29633, 8.64641", \
                        "8.04249, 8.07548, 8.14795, 8.3089, 8.65898", \
                        "8.09806, 8.13081, 8.20311, 8.36414, 8.71421", \
                        "8.28199, 8.31487, 8.38726, 8.54816, 8.89822", \
                        "8.82627, 8.8585, 8.93177, 9.09267, 9.44275");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("18.0639, 18.1205, 18.2535, 18.5444, 19.1754", \
                        "18.085, 18.1426, 18.2755, 18.5665, 19.1975", \
                        "18.1652, 18.2219, 18.355, 18.6461, 19.2773", \
                        "18.4151, 18.4716, 18.6049, 18.8958, 19.5273", \
                        "19.1263, 19.1835, 19.3169, 19.6077, 20.2394");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.107506, 0.126394, 0.164312, 0.267688, 0.589626", \
                        "0.107367, 0.1263, 0.164197, 0.267593, 0.589623", \
                        "0.107088, 0.124513, 0.163933, 0.267607, 0.589471", \
                        "0.10728, 0.125048, 0.163775, 0.267532, 0.590618", \
                        "0.108729, 0.126936, 0.164178, 0.267712, 0.590827");
                }
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.163573, 0.199154, 0.286045, 0.474138, 1.21246", \
                        "0.161971, 0.200594, 0.28532, 0.473981, 1.21287", \
                        "0.16085, 0.199092, 0.28491, 0.474576, 1.21242", \
                        "0.161633, 0.19922, 0.285036, 0.474812, 1.21237", \
                        "0.163412, 0.201392, 0.284987, 0.474998, 1.21832");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
