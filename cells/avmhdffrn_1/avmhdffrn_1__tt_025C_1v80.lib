/*
 * avmhdffrn_1 at tt_025C_1v80: tt models, 25 C, VPWR 1.8 V.
 * Written by avlint/charlib.py (python3 -m avlint.charlib); do not edit.
 * Netlist: RC-extracted layout (Magic extresist) avmhdffrn_1.pex.spice; benches: benches/char_seq.spice, benches/char.toml.
 * avlint-inputs-sha256: 655b98ab6f16c8199677c323eef5dd0f73ca5fb5638e1d9030cdb7e8c71cbdf8
 * Tables: input slew 0.01, 0.04, 0.15, 0.5, 1.5 ns (20-80 %, driven as a linear ramp of slew / 0.6); output load 0.0005, 0.002, 0.007, 0.027, 0.1 pF.
 * Delays from 50 % of the input to 50 % of the output; internal energy per arc = energy from VPWR in the edge window less the leakage and less half C.VPWR^2 of the load (as the kit splits it).
 */
library ("avmhdffrn_1__tt_025C_1v80") {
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
    cell ("avmhdffrn_1") {
        leakage_power () {
            value : 0.06098382;
            when : "RESET_B&CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.054108;
            when : "RESET_B&CLK&D&!Q";
        }
        leakage_power () {
            value : 0.06189786;
            when : "RESET_B&!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.09591552;
            when : "RESET_B&!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.07787934;
            when : "RESET_B&CLK&D&Q";
        }
        leakage_power () {
            value : 0.08150274;
            when : "RESET_B&CLK&!D&Q";
        }
        leakage_power () {
            value : 0.07317054;
            when : "RESET_B&!CLK&!D&Q";
        }
        leakage_power () {
            value : -0.007133112;
            when : "RESET_B&!CLK&D&Q";
        }
        leakage_power () {
            value : 0.09401274;
            when : "!RESET_B&!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.05986224;
            when : "!RESET_B&!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.06638094;
            when : "!RESET_B&CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.09415656;
            when : "!RESET_B&CLK&D&!Q";
        }
        area : 32.5312;
        cell_leakage_power : 0.067728099;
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
            capacitance : 0.0018011;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.001800194444;
            internal_power () {
                fall_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0220516, 0.0218714, 0.0217615, 0.0216713, 0.022162");
                }
                rise_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0174238, 0.017394, 0.0171671, 0.0172104, 0.0177114");
                }
            }
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001802005556;
        }
        pin ("D") {
            /*
             * setup/hold: pass = Q settles to the captured value with clk->Q at most 110 % of clk->Q with the constraint far from violated (kit violation_delay_degrade_pct 10); bisection to 2 ps; Q load 0.005 pF
             */
            capacitance : 0.007427138889;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.007619333333;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.007234944444;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.0629883, 0.304688, 0.789307", \
                        "-0.0090332, 0.211914, 0.655029", \
                        "-0.0065918, 0.229004, 0.630615");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.000732422, 0.17041, 0.341309", \
                        "-0.100586, 0.0593262, 0.232666", \
                        "-0.164062, 0.010498, 0.226562");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.0212402, -0.170654, -0.361816", \
                        "0.0303955, -0.151978, -0.344238", \
                        "0.0249023, -0.209106, -0.433228");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.0644531, 0.263306, 0.769775", \
                        "0.185303, 0.287476, 0.717041", \
                        "0.256714, 0.240234, 0.60498");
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
                    values("0.0106569, 0.00828553, 0.000271242, -0.0320694, -0.150295", \
                        "0.0106648, 0.00829271, 0.000278604, -0.0320624, -0.150285", \
                        "0.0105734, 0.0082004, 0.000185094, -0.0321549, -0.150366", \
                        "0.0104284, 0.00805097, 3.681e-05, -0.0322963, -0.150463", \
                        "0.0103, 0.00792004, -9.1386e-05, -0.032407, -0.150381");
                }
                rise_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0155004, 0.0179576, 0.0261142, 0.0586513, 0.163639", \
                        "0.0154985, 0.0179562, 0.026114, 0.0586522, 0.163248", \
                        "0.0154924, 0.0179508, 0.0261105, 0.0586491, 0.161722", \
                        "0.0155818, 0.018041, 0.0262034, 0.0587378, 0.156657", \
                        "0.0158152, 0.0182774, 0.0264467, 0.0589772, 0.136282");
                }
                related_pin : "CLK";
            }
            internal_power () {
                fall_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0303383, 0.0279853, 0.0199503, -0.0124133, -0.130506", \
                        "0.0300456, 0.0277009, 0.019674, -0.0127004, -0.130768", \
                        "0.0296852, 0.0273568, 0.0193763, -0.0129866, -0.130942", \
                        "0.0295609, 0.0272396, 0.0193477, -0.0128732, -0.130372", \
                        "0.030445, 0.0280886, 0.0201785, -0.0119241, -0.127562");
                }
                related_pin : "RESET_B";
            }
            max_capacitance : 0.1;
            max_transition : 2.785;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.263824, 0.279859, 0.323298, 0.455106, 0.872049", \
                        "0.275013, 0.291309, 0.334629, 0.466443, 0.883404", \
                        "0.314142, 0.330275, 0.373567, 0.505381, 0.922326", \
                        "0.390627, 0.406693, 0.449995, 0.581851, 0.998797", \
                        "0.474805, 0.49089, 0.534198, 0.666037, 1.083");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.352082, 0.381495, 0.477194, 0.855733, 2.22929", \
                        "0.363538, 0.392838, 0.488643, 0.867191, 2.24079", \
                        "0.404081, 0.433492, 0.52931, 0.907744, 2.28142", \
                        "0.481898, 0.511319, 0.607155, 0.985634, 2.35915", \
                        "0.566642, 0.596041, 0.692007, 1.07042, 2.44381");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.062887, 0.0749134, 0.111875, 0.25272, 0.786498", \
                        "0.0627453, 0.0744876, 0.112033, 0.252805, 0.786894", \
                        "0.0626378, 0.074398, 0.111704, 0.252751, 0.78657", \
                        "0.0615072, 0.0740703, 0.111818, 0.253012, 0.787567", \
                        "0.0617441, 0.0742517, 0.111822, 0.253127, 0.787948");
                }
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.108695, 0.147429, 0.279782, 0.817193, 2.7845", \
                        "0.108541, 0.147436, 0.27984, 0.817835, 2.78475", \
                        "0.108784, 0.147458, 0.279935, 0.818253, 2.785", \
                        "0.10893, 0.147226, 0.27996, 0.82197, 2.78309", \
                        "0.108976, 0.147455, 0.281378, 0.818455, 2.78478");
                }
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.166356, 0.181144, 0.221449, 0.34734, 0.758685", \
                        "0.179654, 0.194449, 0.234768, 0.360621, 0.771964", \
                        "0.231145, 0.245964, 0.286373, 0.412179, 0.823561", \
                        "0.391557, 0.407221, 0.449168, 0.576048, 0.987732", \
                        "0.709499, 0.729963, 0.78255, 0.922111, 1.33748");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0525416, 0.0654446, 0.103087, 0.244593, 0.784885", \
                        "0.0522633, 0.065613, 0.103064, 0.244545, 0.784842", \
                        "0.0527456, 0.0654905, 0.103012, 0.244499, 0.784773", \
                        "0.0572476, 0.0696781, 0.105948, 0.245756, 0.785218", \
                        "0.0842412, 0.0959619, 0.131097, 0.260365, 0.787812");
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
            capacitance : 0.006480138889;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.006131944444;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.006828333333;
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.209229, -0.148193, -0.133545", \
                        "-0.342285, -0.277588, -0.26416", \
                        "-0.428955, -0.363037, -0.349609");
                }
                related_pin : "CLK";
                timing_type : "recovery_rising";
            }
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.245728, 0.403931, 0.675293", \
                        "0.375366, 0.534668, 0.810425", \
                        "0.459961, 0.617065, 0.882935");
                }
                related_pin : "CLK";
                timing_type : "removal_rising";
            }
        }
    }
}
