/*
 * avls_ss_1 at tt_025C_1v80: tt models, 25 C, VPWR 1.8 V.
 * Written by avlint/charlib.py (python3 -m avlint.charlib); do not edit.
 * Netlist: RC-extracted layout (Magic extresist) avls_ss_1.pex.spice; benches: benches/char_comb.spice, benches/char.toml.
 * avlint-inputs-sha256: a95539898499b14c93ec5a62f642893f472b704978a77c9983d7d06e0d9b71aa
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
            value : 2.092608;
            when : "A";
        }
        leakage_power () {
            value : 0.0282456;
            when : "!A";
        }
        area : 22.5216;
        cell_leakage_power : 1.0604268;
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
            capacitance : 0.003156016667;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.00302785;
            input_voltage : "avls_ss_1_A";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.003284183333;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            output_voltage : "avls_ss_1_X";
            internal_power () {
                fall_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0775219, 0.0748541, 0.0664816, 0.0340125, -0.0840153", \
                        "0.0774443, 0.0747775, 0.0664172, 0.0339713, -0.0840405", \
                        "0.0773956, 0.0747294, 0.066377, 0.0339497, -0.0840482", \
                        "0.0775356, 0.0748725, 0.0665227, 0.0340996, -0.0838909", \
                        "0.077723, 0.0750581, 0.066707, 0.0342785, -0.0837176");
                }
                rise_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0740001, 0.0761512, 0.0837885, 0.115576, 0.233587", \
                        "0.0739713, 0.0761228, 0.0837598, 0.115551, 0.233569", \
                        "0.0739403, 0.0760924, 0.0837332, 0.115532, 0.233557", \
                        "0.0739734, 0.0761226, 0.0837602, 0.115556, 0.23355", \
                        "0.0739623, 0.0761116, 0.0837487, 0.115532, 0.233116");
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
                    values("8.06861, 8.10136, 8.17408, 8.33494, 8.68502", \
                        "8.08186, 8.11486, 8.18726, 8.34824, 8.6983", \
                        "8.13855, 8.17121, 8.24356, 8.40464, 8.75467", \
                        "8.32541, 8.35792, 8.43045, 8.59139, 8.94147", \
                        "8.87279, 8.90468, 8.9782, 9.13907, 9.48916");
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
                    values("0.108035, 0.126515, 0.164883, 0.267803, 0.589624", \
                        "0.107444, 0.12639, 0.164552, 0.267752, 0.589599", \
                        "0.107105, 0.124536, 0.16402, 0.267734, 0.589687", \
                        "0.107672, 0.125196, 0.164008, 0.26748, 0.590555", \
                        "0.108858, 0.126038, 0.164726, 0.267652, 0.590857");
                }
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.163573, 0.199154, 0.286045, 0.474138, 1.21246", \
                        "0.161971, 0.200594, 0.28532, 0.473981, 1.21287", \
                        "0.16085, 0.199092, 0.28491, 0.474576, 1.21242", \
                        "0.161632, 0.19922, 0.285036, 0.474812, 1.21237", \
                        "0.163412, 0.201392, 0.284987, 0.474998, 1.21832");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
