/*
 * avmhdff_2 at tt_025C_1v80: tt models, 25 C, VPWR 1.8 V.
 * Written by avlint/charlib.py (python3 -m avlint.charlib); do not edit.
 * Netlist: RC-extracted layout (Magic extresist) avmhdff_2.pex.spice; benches: benches/char_seq.spice, benches/char.toml.
 * avlint-inputs-sha256: 911fd8ab61f0c950e2b7adfdfa46704bdfaaf2c626f59d9584a00e7d16e27f45
 * Tables: input slew 0.01, 0.04, 0.15, 0.5, 1.5 ns (20-80 %, driven as a linear ramp of slew / 0.6); output load 0.0005, 0.002, 0.007, 0.027, 0.1 pF.
 * Delays from 50 % of the input to 50 % of the output; internal energy per arc = energy from VPWR in the edge window less the leakage and less half C.VPWR^2 of the load (as the kit splits it).
 */
library ("avmhdff_2__tt_025C_1v80") {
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
    cell ("avmhdff_2") {
        leakage_power () {
            value : 0.079758;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.0719802;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.07797996;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.11381292;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.07628076;
            when : "CLK&D&Q";
        }
        leakage_power () {
            value : 0.07979454;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.07402212;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : -0.04455846;
            when : "!CLK&D&Q";
        }
        area : 26.2752;
        cell_leakage_power : 0.066133755;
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
            capacitance : 0.001802058333;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.001802038889;
            internal_power () {
                fall_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0210197, 0.0208354, 0.0207274, 0.0206428, 0.0211471");
                }
                rise_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0157379, 0.0157037, 0.0154657, 0.0155113, 0.0160295");
                }
            }
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001802077778;
        }
        pin ("D") {
            /*
             * setup/hold: pass = Q settles to the captured value with clk->Q at most 110 % of clk->Q with the constraint far from violated (kit violation_delay_degrade_pct 10); bisection to 2 ps; Q load 0.005 pF
             */
            capacitance : 0.008343333333;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.008494222222;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.008192444444;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.0812988, 0.318115, 0.789307", \
                        "0.00927734, 0.227783, 0.641602", \
                        "0.0166016, 0.247314, 0.628174");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.00927734, 0.161865, 0.232666", \
                        "-0.0859375, 0.0617676, 0.154541", \
                        "-0.143311, 0.0239258, 0.196045");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.0212402, -0.156372, -0.310181", \
                        "0.0270996, -0.153076, -0.320068", \
                        "0.0161133, -0.2146, -0.428833");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.0556641, 0.269897, 0.797241", \
                        "0.173218, 0.29187, 0.736816", \
                        "0.23584, 0.242432, 0.62146");
                }
                related_pin : "CLK";
                timing_type : "hold_rising";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            internal_power () {
                fall_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0126478, 0.0102997, 0.00239287, -0.0297822, -0.147946", \
                        "0.0126451, 0.0102978, 0.00239162, -0.0297849, -0.147949", \
                        "0.0125479, 0.0101988, 0.00228827, -0.0298878, -0.14805", \
                        "0.0123845, 0.0100276, 0.00210886, -0.0300618, -0.148216", \
                        "0.0123016, 0.00993602, 0.00200234, -0.0301588, -0.14829");
                }
                rise_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.015531, 0.0180121, 0.0262292, 0.0588478, 0.176926", \
                        "0.0155058, 0.0179883, 0.0262078, 0.05883, 0.176899", \
                        "0.0156448, 0.0181271, 0.0263469, 0.058971, 0.176992", \
                        "0.0155689, 0.0180525, 0.0262767, 0.058905, 0.176729", \
                        "0.0158141, 0.0182995, 0.0265295, 0.059163, 0.175611");
                }
                related_pin : "CLK";
            }
            max_capacitance : 0.1;
            max_transition : 1.42675;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.260331, 0.272484, 0.303396, 0.386731, 0.609999", \
                        "0.271572, 0.283842, 0.314571, 0.397925, 0.621185", \
                        "0.310468, 0.32248, 0.353278, 0.436585, 0.659842", \
                        "0.384429, 0.396507, 0.427211, 0.510514, 0.733747", \
                        "0.464269, 0.476304, 0.506906, 0.590142, 0.813405");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.308868, 0.325217, 0.375628, 0.568168, 1.26395", \
                        "0.32018, 0.336539, 0.386968, 0.579524, 1.27533", \
                        "0.360438, 0.376855, 0.42732, 0.619924, 1.31572", \
                        "0.435555, 0.452024, 0.502444, 0.695144, 1.39079", \
                        "0.515253, 0.531674, 0.582127, 0.774857, 1.47039");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0518159, 0.0597741, 0.0814694, 0.154905, 0.411521", \
                        "0.0525278, 0.0594888, 0.0812261, 0.154912, 0.41151", \
                        "0.0516497, 0.0595239, 0.0809282, 0.154913, 0.411692", \
                        "0.0512833, 0.0588656, 0.0810336, 0.154976, 0.411909", \
                        "0.0514284, 0.0590485, 0.0808158, 0.154919, 0.411793");
                }
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0614539, 0.0800749, 0.145386, 0.418006, 1.42565", \
                        "0.0614594, 0.0800971, 0.145442, 0.41804, 1.42504", \
                        "0.0613051, 0.0799647, 0.145442, 0.417903, 1.42196", \
                        "0.0613125, 0.0801442, 0.145504, 0.419237, 1.42675", \
                        "0.0614138, 0.0802951, 0.145576, 0.420026, 1.42561");
                }
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
