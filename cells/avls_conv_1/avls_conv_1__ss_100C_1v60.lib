/*
 * avls_conv_1 at ss_100C_1v60: ss models, 100 C, VPWR 1.6 V.
 * Written by avlint/charlib.py (python3 -m avlint.charlib); do not edit.
 * Netlist: RC-extracted layout (Magic extresist) avls_conv_1.pex.spice; benches: benches/char_comb.spice, benches/char.toml.
 * avlint-inputs-sha256: 8ab631fa8e7584cc0dfd33f6bf6d52fad29544a816edcefd8358ca9d31d6f30e
 * Tables: input slew 0.01, 0.04, 0.15, 0.5, 1.5 ns (20-80 %, driven as a linear ramp of slew / 0.6); output load 0.0005, 0.002, 0.007, 0.027, 0.1 pF.
 * Delays from 50 % of the input to 50 % of the output; internal energy per arc = energy from VPWR in the edge window less the leakage and less half C.VPWR^2 of the load (as the kit splits it).
 * Input A swings 0 to 0.9 V (reduced swing, cell.toml [swing] ss_100C_1v60); its thresholds are percentages of 0.9 V.  Leakage 'A' is with A at 0.9 V.
 */
library ("avls_conv_1__ss_100C_1v60") {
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
    input_voltage ("avls_conv_1_A") {
        vil : 0.0;
        vih : 0.9;
        vimin : 0.0;
        vimax : 1.6;
    }
    output_voltage ("avls_conv_1_X") {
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
    cell ("avls_conv_1") {
        leakage_power () {
            value : 168.5952;
            when : "A";
        }
        leakage_power () {
            value : 0.015246976;
            when : "!A";
        }
        area : 8.7584;
        cell_leakage_power : 84.30522349;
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
             * A swings 0 to 0.9 V at this corner (cell.toml [swing]), not to VPWR 1.6 V: delays start at 50 % of 0.9 V and the slew index is the 20-80 % time of that swing.
             */
            capacitance : 0.002143822222;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.002141222222;
            input_voltage : "avls_conv_1_A";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002146422222;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            output_voltage : "avls_conv_1_X";
            internal_power () {
                fall_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.00762873, 0.00582035, -0.000425317, -0.0259236, -0.11933", \
                        "0.00763998, 0.00582939, -0.000416037, -0.0259116, -0.119318", \
                        "0.00757841, 0.00575, -0.000496725, -0.0259607, -0.119348", \
                        "0.00757889, 0.00571035, -0.000566597, -0.0259899, -0.119328", \
                        "0.00797395, 0.00605331, -0.000293285, -0.0257406, -0.119042");
                }
                rise_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.00535504, 0.00731376, 0.0138117, 0.0395421, 0.132897", \
                        "0.00523264, 0.00719392, 0.0136954, 0.0394344, 0.13279", \
                        "0.00507152, 0.0070328, 0.0135341, 0.039276, 0.132635", \
                        "0.00496432, 0.00692368, 0.0134126, 0.0391381, 0.13248", \
                        "0.0051648, 0.00709136, 0.0135261, 0.0391894, 0.132568");
                }
                related_pin : "A";
            }
            max_capacitance : 0.1;
            max_transition : 1.89829;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.157411, 0.173886, 0.213372, 0.331092, 0.725268", \
                        "0.165071, 0.181581, 0.221116, 0.338857, 0.733045", \
                        "0.194734, 0.21119, 0.250713, 0.368605, 0.762877", \
                        "0.242486, 0.262979, 0.308308, 0.431679, 0.826474", \
                        "0.114635, 0.144753, 0.20956, 0.354004, 0.755339");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.277306, 0.307914, 0.382769, 0.648183, 1.60989", \
                        "0.293015, 0.323747, 0.398574, 0.664087, 1.62595", \
                        "0.360256, 0.390773, 0.465587, 0.731027, 1.69295", \
                        "0.58445, 0.615167, 0.689823, 0.955086, 1.91708", \
                        "1.23242, 1.2653, 1.34125, 1.60585, 2.56808");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0384872, 0.049491, 0.0838921, 0.220045, 0.744572", \
                        "0.0375436, 0.0493662, 0.0841366, 0.22016, 0.744602", \
                        "0.0385887, 0.0495172, 0.084109, 0.220311, 0.744669", \
                        "0.0527495, 0.0633859, 0.0957574, 0.22603, 0.744762", \
                        "0.0897027, 0.102585, 0.136654, 0.252247, 0.754042");
                }
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0743689, 0.0957013, 0.173174, 0.535635, 1.89526", \
                        "0.0737671, 0.0960675, 0.173767, 0.535766, 1.89536", \
                        "0.0756555, 0.0966019, 0.173909, 0.535501, 1.89534", \
                        "0.0751856, 0.0968147, 0.174119, 0.538372, 1.89585", \
                        "0.0844971, 0.104254, 0.177049, 0.538582, 1.89829");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
