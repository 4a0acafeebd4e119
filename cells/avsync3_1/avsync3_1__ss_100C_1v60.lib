/*
 * avsync3_1 at ss_100C_1v60: ss models, 100 C, VPWR 1.6 V.
 * Written by avlint/charlib.py (python3 -m avlint.charlib); do not edit.
 * Netlist: RC-extracted layout (Magic extresist) avsync3_1.pex.spice; benches: benches/char_seq.spice, benches/char.toml.
 * avlint-inputs-sha256: 448fb969d29dd74038a35d22e5f62f99a2f63b236dd6688ccf6e3bba4f557ccb
 * Tables: input slew 0.01, 0.04, 0.15, 0.5, 1.5 ns (20-80 %, driven as a linear ramp of slew / 0.6); output load 0.0005, 0.002, 0.007, 0.027, 0.1 pF.
 * Delays from 50 % of the input to 50 % of the output; internal energy per arc = energy from VPWR in the edge window less the leakage and less half C.VPWR^2 of the load (as the kit splits it).
 */
library ("avsync3_1__ss_100C_1v60") {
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
    cell ("avsync3_1") {
        leakage_power () {
            value : 0.14067744;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.1259928;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.1553344;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.1666192;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.13755056;
            when : "CLK&D&Q";
        }
        leakage_power () {
            value : 0.12866128;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.1858448;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.11660672;
            when : "!CLK&D&Q";
        }
        area : 57.5552;
        cell_leakage_power : 0.1446609;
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
            capacitance : 0.002215725;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0022217125;
            internal_power () {
                fall_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0342168, 0.0341032, 0.0339915, 0.0337733, 0.0338675");
                }
                rise_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0290518, 0.0290323, 0.028897, 0.0288923, 0.0289586");
                }
            }
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0022097375;
        }
        pin ("D") {
            /*
             * setup/hold: pass = Q settles to the captured value with clk->Q at most 110 % of clk->Q with the constraint far from violated (kit violation_delay_degrade_pct 10); bisection to 2 ps; Q load 0.005 pF
             */
            capacitance : 0.005447365625;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0054628375;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00543189375;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.0263672, 0.252197, 0.608643", \
                        "-0.0932617, 0.141113, 0.479248", \
                        "-0.197021, 0.0678711, 0.437744");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.0981445, 0.0703125, 0.458496", \
                        "-0.294678, -0.10791, 0.269287", \
                        "-0.520508, -0.308105, 0.0800781");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.0157471, -0.213501, -0.488159", \
                        "0.105103, -0.123413, -0.396973", \
                        "0.208374, -0.0552979, -0.400269");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.132568, -0.0212402, -0.295898", \
                        "0.331421, 0.151245, -0.126709", \
                        "0.558838, 0.348999, 0.0336914");
                }
                related_pin : "CLK";
                timing_type : "hold_rising";
            }
        }
        pin ("Q") {
            /*
             * 3 stages: Q shows D captured 2 CLK edges earlier; clk->Q is from the edge that moves Q
             */
            direction : "output";
            function : "IQ";
            internal_power () {
                fall_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.00769168, 0.00582144, -0.0005192, -0.0260923, -0.119529", \
                        "0.00770032, 0.0058296, -0.00051104, -0.0260842, -0.119521", \
                        "0.00769824, 0.00582816, -0.00051216, -0.0260853, -0.119523", \
                        "0.0076416, 0.00576944, -0.00056736, -0.026133, -0.119567", \
                        "0.0075792, 0.00570496, -0.00062608, -0.0261766, -0.119604");
                }
                rise_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0123037, 0.0142384, 0.0206646, 0.0462363, 0.0807365", \
                        "0.0122853, 0.014219, 0.0206437, 0.0462123, 0.0797128", \
                        "0.0122989, 0.0142349, 0.0206624, 0.0462261, 0.0759235", \
                        "0.0123365, 0.014273, 0.0207006, 0.0462346, 0.0634149", \
                        "0.0125403, 0.01448, 0.0209074, 0.0461027, 0.0270686");
                }
                related_pin : "CLK";
            }
            max_capacitance : 0.1;
            max_transition : 4.31143;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.419071, 0.44443, 0.512211, 0.71928, 1.38664", \
                        "0.431072, 0.456646, 0.524363, 0.73149, 1.39886", \
                        "0.479344, 0.504862, 0.572613, 0.779748, 1.44709", \
                        "0.612109, 0.637704, 0.705819, 0.913597, 1.58115", \
                        "0.837801, 0.863523, 0.931714, 1.13979, 1.80745");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.815611, 0.862853, 1.01562, 1.61818, 3.80807", \
                        "0.828795, 0.875864, 1.02872, 1.63126, 3.82118", \
                        "0.877661, 0.92484, 1.07783, 1.68044, 3.87049", \
                        "1.01362, 1.06108, 1.21395, 1.81668, 4.00632", \
                        "1.2456, 1.29296, 1.44597, 2.04876, 4.23829");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0881902, 0.107663, 0.168935, 0.395664, 1.2686", \
                        "0.0884574, 0.108236, 0.168472, 0.395557, 1.26892", \
                        "0.0866304, 0.108108, 0.168855, 0.395553, 1.27055", \
                        "0.0875677, 0.108436, 0.169264, 0.396591, 1.27034", \
                        "0.089475, 0.109093, 0.170206, 0.397315, 1.2709");
                }
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.153055, 0.211737, 0.417251, 1.2534, 4.31115", \
                        "0.152886, 0.211453, 0.417288, 1.25366, 4.31106", \
                        "0.152322, 0.211751, 0.417229, 1.25285, 4.31143", \
                        "0.152653, 0.2117, 0.417537, 1.25439, 4.31086", \
                        "0.152392, 0.211706, 0.418079, 1.25561, 4.31085");
                }
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
