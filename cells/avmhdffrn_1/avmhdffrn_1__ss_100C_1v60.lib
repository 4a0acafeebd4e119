/*
 * avmhdffrn_1 at ss_100C_1v60: ss models, 100 C, VPWR 1.6 V.
 * Written by avlint/charlib.py (python3 -m avlint.charlib); do not edit.
 * Netlist: RC-extracted layout (Magic extresist) avmhdffrn_1.pex.spice; benches: benches/char_seq.spice, benches/char.toml.
 * avlint-inputs-sha256: d8042e8ffc67334ac5ef75c53456874347ddc950d44b84b71fbcfd7fb888540d
 * Tables: input slew 0.01, 0.04, 0.15, 0.5, 1.5 ns (20-80 %, driven as a linear ramp of slew / 0.6); output load 0.0005, 0.002, 0.007, 0.027, 0.1 pF.
 * Delays from 50 % of the input to 50 % of the output; internal energy per arc = energy from VPWR in the edge window less the leakage and less half C.VPWR^2 of the load (as the kit splits it).
 */
library ("avmhdffrn_1__ss_100C_1v60") {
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
    cell ("avmhdffrn_1") {
        leakage_power () {
            value : 0.056704;
            when : "RESET_B&CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.0499832;
            when : "RESET_B&CLK&D&!Q";
        }
        leakage_power () {
            value : 0.05395968;
            when : "RESET_B&!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.07380624;
            when : "RESET_B&!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.06516528;
            when : "RESET_B&CLK&D&Q";
        }
        leakage_power () {
            value : 0.06953344;
            when : "RESET_B&CLK&!D&Q";
        }
        leakage_power () {
            value : 0.06720176;
            when : "RESET_B&!CLK&!D&Q";
        }
        leakage_power () {
            value : -0.07457088;
            when : "RESET_B&!CLK&D&Q";
        }
        leakage_power () {
            value : 0.09106208;
            when : "!RESET_B&!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.0583264;
            when : "!RESET_B&!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.06193184;
            when : "!RESET_B&CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.04844384;
            when : "!RESET_B&CLK&D&!Q";
        }
        area : 32.5312;
        cell_leakage_power : 0.05179557333;
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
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
            capacitance : 0.001757265625;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0017630125;
            internal_power () {
                fall_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0173728, 0.0172934, 0.0172339, 0.0170502, 0.0170094");
                }
                rise_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.013897, 0.0139002, 0.0137259, 0.013671, 0.0136589");
                }
            }
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00175151875;
        }
        pin ("D") {
            /*
             * setup/hold: pass = Q settles to the captured value with clk->Q at most 110 % of clk->Q with the constraint far from violated (kit violation_delay_degrade_pct 10); bisection to 2 ps; Q load 0.005 pF
             */
            capacitance : 0.00684721875;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0072299375;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0064645;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.120361, 0.368164, 0.937012", \
                        "-0.0212402, 0.211914, 0.750244", \
                        "-0.118896, 0.125244, 0.608643");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.0178223, 0.231445, 0.669678", \
                        "-0.144531, 0.0373535, 0.46582", \
                        "-0.338623, -0.161621, 0.254639");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.0377197, -0.234375, -0.505737", \
                        "0.067749, -0.150879, -0.436523", \
                        "0.156738, -0.0882568, -0.446411");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.120483, 0.295166, 0.857666", \
                        "0.303955, 0.387451, 0.899414", \
                        "0.514893, 0.439087, 0.868652");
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
                    values("0.00846365, 0.00659064, 0.000260304, -0.0252908, -0.118406", \
                        "0.00846456, 0.00659189, 0.000261872, -0.0252893, -0.118357", \
                        "0.00853827, 0.00666528, 0.000335264, -0.0252157, -0.118103", \
                        "0.00832739, 0.00645266, 0.000123056, -0.0254245, -0.117668", \
                        "0.00821242, 0.00633482, 5.696e-06, -0.0255298, -0.115322");
                }
                rise_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0122256, 0.0141657, 0.0206053, 0.0462847, 0.0871427", \
                        "0.0122175, 0.0141583, 0.020599, 0.0462784, 0.0862051", \
                        "0.0122156, 0.0141563, 0.0205978, 0.0462748, 0.0826818", \
                        "0.0122383, 0.0141797, 0.0206221, 0.0462776, 0.0709833", \
                        "0.0123486, 0.0142911, 0.0207363, 0.0461526, 0.0358787");
                }
                related_pin : "CLK";
            }
            internal_power () {
                fall_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0240144, 0.0221515, 0.0157931, -0.00978384, -0.102479", \
                        "0.0238541, 0.0219978, 0.0156442, -0.00994064, -0.102401", \
                        "0.0236165, 0.0217707, 0.0154402, -0.0101546, -0.101738", \
                        "0.0233883, 0.021552, 0.015283, -0.0102475, -0.0989477", \
                        "0.0232363, 0.0213946, 0.0151589, -0.0102435, -0.0895158");
                }
                related_pin : "RESET_B";
            }
            max_capacitance : 0.1;
            max_transition : 4.28553;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.459608, 0.485884, 0.556132, 0.769273, 1.43316", \
                        "0.473192, 0.499503, 0.569874, 0.782991, 1.44687", \
                        "0.520537, 0.546842, 0.617058, 0.830157, 1.49405", \
                        "0.652397, 0.678727, 0.748987, 0.962139, 1.62599", \
                        "0.880742, 0.907, 0.97733, 1.19046, 1.85431");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.597233, 0.643345, 0.793725, 1.38885, 3.5538", \
                        "0.610282, 0.656538, 0.806983, 1.40212, 3.5671", \
                        "0.658929, 0.705247, 0.855662, 1.45082, 3.61582", \
                        "0.793865, 0.840277, 0.990592, 1.58579, 3.75061", \
                        "1.02502, 1.07154, 1.22178, 1.81699, 3.98164");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.10325, 0.121776, 0.183276, 0.411353, 1.28337", \
                        "0.102332, 0.122324, 0.183302, 0.411638, 1.2832", \
                        "0.102131, 0.122829, 0.183208, 0.411615, 1.28511", \
                        "0.102933, 0.121984, 0.183373, 0.411847, 1.285", \
                        "0.101852, 0.122725, 0.183482, 0.412029, 1.28557");
                }
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.167786, 0.22787, 0.431311, 1.25899, 4.28541", \
                        "0.167676, 0.227834, 0.431065, 1.2585, 4.28539", \
                        "0.167583, 0.228194, 0.431108, 1.25947, 4.28537", \
                        "0.167779, 0.227826, 0.43129, 1.25979, 4.28536", \
                        "0.168002, 0.227986, 0.431769, 1.26345, 4.28553");
                }
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.278173, 0.302105, 0.367348, 0.571136, 1.17083", \
                        "0.292514, 0.316437, 0.381727, 0.585448, 1.18569", \
                        "0.347616, 0.371647, 0.437023, 0.64062, 1.2428", \
                        "0.528755, 0.552837, 0.618659, 0.822361, 1.42987", \
                        "0.979774, 1.0075, 1.08071, 1.29131, 1.90819");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0863584, 0.107927, 0.16886, 0.39937, 1.283", \
                        "0.0871027, 0.107082, 0.169185, 0.399273, 1.28277", \
                        "0.0861666, 0.106698, 0.169021, 0.399255, 1.28268", \
                        "0.0875466, 0.107997, 0.168844, 0.399389, 1.28321", \
                        "0.11003, 0.127243, 0.184643, 0.40568, 1.28274");
                }
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
            }
        }
        pin ("RESET_B") {
            /*
             * recovery: RESET_B released before CLK, pass as for setup (Q captures D = 1); removal: released after CLK, pass = Q stays below 10 % of VPWR
             */
            capacitance : 0.00612444375;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.00602960625;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00621928125;
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.341064, -0.223877, -0.0981445", \
                        "-0.544922, -0.424072, -0.297119", \
                        "-0.781738, -0.658447, -0.529053");
                }
                related_pin : "CLK";
                timing_type : "recovery_rising";
            }
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.384155, 0.551147, 0.801636", \
                        "0.579712, 0.75, 0.99939", \
                        "0.812622, 0.98291, 1.2345");
                }
                related_pin : "CLK";
                timing_type : "removal_rising";
            }
        }
    }
}
