/*
 * avlssync2rn_1 at tt_025C_1v80: tt models, 25 C, VPWR 1.8 V.
 * Written by avlint/charlib.py (python3 -m avlint.charlib); do not edit.
 * Netlist: RC-extracted layout (Magic extresist) avlssync2rn_1.pex.spice; benches: benches/char_seq.spice, benches/char.toml.
 * avlint-inputs-sha256: 4903a1c9929dd0e4af562c46e52de09ec2e6722f2121465d9e11ec7c5d162f5a
 * Tables: input slew 0.01, 0.04, 0.15, 0.5, 1.5 ns (20-80 %, driven as a linear ramp of slew / 0.6); output load 0.0005, 0.002, 0.007, 0.027, 0.1 pF.
 * Delays from 50 % of the input to 50 % of the output; internal energy per arc = energy from VPWR in the edge window less the leakage and less half C.VPWR^2 of the load (as the kit splits it).
 */
library ("avlssync2rn_1__tt_025C_1v80") {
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
    input_voltage ("avlssync2rn_1_D") {
        vil : 0.0;
        vih : 0.45;
        vimin : 0.0;
        vimax : 1.8;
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
    cell ("avlssync2rn_1") {
        leakage_power () {
            value : 0.17603604;
            when : "RESET_B&CLK&!D&!Q";
        }
        leakage_power () {
            value : 25.30908;
            when : "RESET_B&CLK&D&!Q";
        }
        leakage_power () {
            value : 25.32348;
            when : "RESET_B&!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.2736918;
            when : "RESET_B&!CLK&!D&!Q";
        }
        leakage_power () {
            value : 25.32042;
            when : "RESET_B&CLK&D&Q";
        }
        leakage_power () {
            value : 0.2672604;
            when : "RESET_B&CLK&!D&Q";
        }
        leakage_power () {
            value : 0.2366838;
            when : "RESET_B&!CLK&!D&Q";
        }
        leakage_power () {
            value : 25.32834;
            when : "RESET_B&!CLK&D&Q";
        }
        leakage_power () {
            value : 25.31376;
            when : "!RESET_B&!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.2601144;
            when : "!RESET_B&!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.1983708;
            when : "!RESET_B&CLK&!D&!Q";
        }
        leakage_power () {
            value : 25.29018;
            when : "!RESET_B&CLK&D&!Q";
        }
        area : 73.8208;
        cell_leakage_power : 12.77478477;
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
            capacitance : 0.001833252778;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.001840655556;
            internal_power () {
                fall_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0343877, 0.0342842, 0.0341624, 0.0340434, 0.0344491");
                }
                rise_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0284416, 0.0284198, 0.0283025, 0.0283549, 0.0287575");
                }
            }
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00182585;
        }
        pin ("D") {
            /*
             * setup/hold: pass = Q settles to the captured value with clk->Q at most 110 % of clk->Q with the constraint far from violated (kit violation_delay_degrade_pct 10); bisection to 2 ps; Q load 0.005 pF
             * D swings 0 to 0.45 V at this corner (cell.toml [swing]), not to VPWR 1.8 V; its thresholds are percentages of 0.45 V.
             */
            capacitance : 0.003393466667;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.003381844444;
            input_voltage : "avlssync2rn_1_D";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.003405088889;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("5.3363, 5.54126, 5.99048", \
                        "5.23944, 5.4458, 5.89221", \
                        "5.19452, 5.40088, 5.84729");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("63.3599, 63.6744, 64.3608", \
                        "63.2153, 63.5452, 64.2233", \
                        "63.1044, 63.4357, 64.1152");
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
                    values("0.0104877, 0.00810954, 8.064e-05, -0.0322814, -0.150535", \
                        "0.0105111, 0.00813258, 0.00010332, -0.0322576, -0.150511", \
                        "0.010456, 0.0080793, 5.184e-05, -0.0323057, -0.150559", \
                        "0.0103383, 0.0079605, -5.922e-05, -0.032404, -0.150651", \
                        "0.0102623, 0.0078804, -0.00013284, -0.0324547, -0.150691");
                }
                rise_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0819011, 0.0843482, 0.0924863, 0.124981, 0.243372", \
                        "0.0819265, 0.0843743, 0.0925137, 0.12501, 0.243403", \
                        "0.0818759, 0.0843242, 0.0924651, 0.124962, 0.243357", \
                        "0.0820715, 0.084521, 0.092664, 0.125156, 0.243551", \
                        "0.0824537, 0.0849053, 0.0930535, 0.125542, 0.243935");
                }
                related_pin : "CLK";
            }
            internal_power () {
                fall_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0622377, 0.0599137, 0.0519316, 0.0196128, -0.0985324", \
                        "0.0614173, 0.0591021, 0.0511294, 0.0188032, -0.0993515", \
                        "0.0607743, 0.0584681, 0.0505397, 0.0182336, -0.0999364", \
                        "0.0601418, 0.0578333, 0.0499849, 0.017834, -0.100302", \
                        "0.062194, 0.0598379, 0.0519545, 0.0199069, -0.0981418");
                }
                related_pin : "RESET_B";
            }
            max_capacitance : 0.1;
            max_transition : 2.7857;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.29427, 0.310738, 0.355046, 0.48871, 0.905938", \
                        "0.303822, 0.320413, 0.364531, 0.498154, 0.915366", \
                        "0.344594, 0.361054, 0.405237, 0.538902, 0.956145", \
                        "0.44858, 0.465122, 0.509432, 0.643299, 1.06057", \
                        "0.581775, 0.598275, 0.642665, 0.776611, 1.19386");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.482808, 0.513925, 0.611697, 0.991164, 2.36559", \
                        "0.494134, 0.525149, 0.623009, 1.00252, 2.3769", \
                        "0.537228, 0.568253, 0.666147, 1.04567, 2.42014", \
                        "0.6418, 0.672885, 0.770841, 1.15041, 2.52472", \
                        "0.778538, 0.80954, 0.907528, 1.28712, 2.66124");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0624444, 0.0749125, 0.113137, 0.254141, 0.784264", \
                        "0.0625542, 0.074329, 0.112879, 0.254137, 0.784778", \
                        "0.0622484, 0.0743456, 0.113098, 0.254133, 0.784823", \
                        "0.0614722, 0.074413, 0.113089, 0.254449, 0.785236", \
                        "0.0628319, 0.0746412, 0.113387, 0.254692, 0.785773");
                }
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.113597, 0.15146, 0.281611, 0.816764, 2.78568", \
                        "0.113545, 0.151419, 0.281572, 0.816735, 2.78555", \
                        "0.113517, 0.151498, 0.281576, 0.817084, 2.78444", \
                        "0.113501, 0.151622, 0.282274, 0.818873, 2.7857", \
                        "0.113722, 0.1513, 0.281869, 0.818925, 2.78383");
                }
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.159035, 0.173578, 0.213876, 0.339865, 0.751096", \
                        "0.172086, 0.186656, 0.226976, 0.352962, 0.764175", \
                        "0.223557, 0.238156, 0.278605, 0.404687, 0.816021", \
                        "0.382021, 0.397574, 0.440011, 0.567831, 0.980299", \
                        "0.693765, 0.714585, 0.769335, 0.913669, 1.33167");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0495784, 0.0626238, 0.101647, 0.2428, 0.778339", \
                        "0.0494413, 0.0624887, 0.101542, 0.242692, 0.77824", \
                        "0.050459, 0.06254, 0.101671, 0.242881, 0.778588", \
                        "0.0570845, 0.0683205, 0.105486, 0.24474, 0.780495", \
                        "0.0849242, 0.0972105, 0.135842, 0.264429, 0.786949");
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
            capacitance : 0.01020061111;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0107245;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.009676722222;
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.314026, -0.207336, -0.125916", \
                        "-0.472656, -0.365967, -0.281738", \
                        "-0.611633, -0.506348, -0.417908");
                }
                related_pin : "CLK";
                timing_type : "recovery_rising";
            }
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.315285, 0.208511, 0.125977", \
                        "0.474174, 0.367401, 0.282875", \
                        "0.612602, 0.506721, 0.41938");
                }
                related_pin : "CLK";
                timing_type : "removal_rising";
            }
        }
    }
}
