/*
 * avmhdff_2 at ss_100C_1v60: ss models, 100 C, VPWR 1.6 V.
 * Written by avlint/charlib.py (python3 -m avlint.charlib); do not edit.
 * Netlist: RC-extracted layout (Magic extresist) avmhdff_2.pex.spice; benches: benches/char_seq.spice, benches/char.toml.
 * avlint-inputs-sha256: 6d93a56e51d28eabad641520aef4dcbde882a1bb1a85f401b0d3bddbc7d680c9
 * Tables: input slew 0.01, 0.04, 0.15, 0.5, 1.5 ns (20-80 %, driven as a linear ramp of slew / 0.6); output load 0.0005, 0.002, 0.007, 0.027, 0.1 pF.
 * Delays from 50 % of the input to 50 % of the output; internal energy per arc = energy from VPWR in the edge window less the leakage and less half C.VPWR^2 of the load (as the kit splits it).
 */
library ("avmhdff_2__ss_100C_1v60") {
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
    cell ("avmhdff_2") {
        leakage_power () {
            value : 0.06384384;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.05663984;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.06289456;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.08223568;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.060524;
            when : "CLK&D&Q";
        }
        leakage_power () {
            value : 0.06196944;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.06665168;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.02570432;
            when : "!CLK&D&Q";
        }
        area : 26.2752;
        cell_leakage_power : 0.06005792;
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
            capacitance : 0.00176150625;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.00176346875;
            internal_power () {
                fall_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0165563, 0.0164741, 0.0164131, 0.0162296, 0.0161922");
                }
                rise_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0125488, 0.0125567, 0.0123774, 0.012316, 0.0123007");
                }
            }
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00175954375;
        }
        pin ("D") {
            /*
             * setup/hold: pass = Q settles to the captured value with clk->Q at most 110 % of clk->Q with the constraint far from violated (kit violation_delay_degrade_pct 10); bisection to 2 ps; Q load 0.005 pF
             */
            capacitance : 0.00752228125;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0080953125;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00694925;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.148438, 0.386475, 0.923584", \
                        "0.00317383, 0.232666, 0.750244", \
                        "-0.0883789, 0.150879, 0.626953");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.0324707, 0.241211, 0.65625", \
                        "-0.126221, 0.0483398, 0.449951", \
                        "-0.314209, -0.143311, 0.252197");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.0355225, -0.223389, -0.469482", \
                        "0.0655518, -0.148682, -0.415649", \
                        "0.147949, -0.0926514, -0.440918");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.106201, 0.297363, 0.871948", \
                        "0.286377, 0.383057, 0.90271", \
                        "0.488525, 0.425903, 0.867554");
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
                    values("0.00989662, 0.00805531, 0.00182691, -0.0235812, -0.11694", \
                        "0.00991515, 0.00807418, 0.00184533, -0.0235625, -0.116921", \
                        "0.00987379, 0.00803197, 0.00180117, -0.0236076, -0.116965", \
                        "0.00977378, 0.00792898, 0.0016933, -0.0237141, -0.117064", \
                        "0.00965453, 0.00780509, 0.00156142, -0.0238407, -0.117157");
                }
                rise_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0121849, 0.0141491, 0.0206392, 0.0463962, 0.136665", \
                        "0.0121838, 0.014147, 0.020636, 0.0463919, 0.136521", \
                        "0.0122701, 0.0142345, 0.0207258, 0.0464842, 0.136049", \
                        "0.0122115, 0.0141767, 0.0206695, 0.0464288, 0.133665", \
                        "0.0123025, 0.0142684, 0.0207661, 0.0465246, 0.120843");
                }
                related_pin : "CLK";
            }
            max_capacitance : 0.1;
            max_transition : 2.17631;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.45452, 0.474062, 0.524414, 0.658941, 1.01948", \
                        "0.467942, 0.488158, 0.538175, 0.672668, 1.03321", \
                        "0.5156, 0.535299, 0.585296, 0.719721, 1.08027", \
                        "0.645255, 0.664931, 0.714905, 0.849377, 1.20991", \
                        "0.867608, 0.887357, 0.937272, 1.07164, 1.43224");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.524815, 0.550951, 0.630295, 0.932215, 2.02462", \
                        "0.538278, 0.564288, 0.643721, 0.945601, 2.03806", \
                        "0.586663, 0.612726, 0.692171, 0.994096, 2.08635", \
                        "0.719828, 0.745858, 0.825239, 1.12722, 2.2193", \
                        "0.944225, 0.970267, 1.04966, 1.35177, 2.44347");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0874109, 0.097808, 0.132675, 0.251534, 0.668653", \
                        "0.0858985, 0.0973454, 0.133107, 0.251617, 0.668568", \
                        "0.0867145, 0.0978552, 0.132326, 0.25155, 0.668709", \
                        "0.0851669, 0.0969282, 0.132396, 0.251647, 0.669266", \
                        "0.085377, 0.0979606, 0.132585, 0.251809, 0.669616");
                }
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0956701, 0.124498, 0.2237, 0.639218, 2.17546", \
                        "0.0954582, 0.124532, 0.223554, 0.639526, 2.17589", \
                        "0.095168, 0.124595, 0.223754, 0.639519, 2.17631", \
                        "0.0953837, 0.124587, 0.223839, 0.639233, 2.17535", \
                        "0.0953743, 0.124847, 0.224173, 0.641422, 2.17623");
                }
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
