/*
 * avsync3rn_1 at ss_100C_1v60: ss models, 100 C, VPWR 1.6 V.
 * Written by avlint/charlib.py (python3 -m avlint.charlib); do not edit.
 * Netlist: RC-extracted layout (Magic extresist) avsync3rn_1.pex.spice; benches: benches/char_seq.spice, benches/char.toml.
 * avlint-inputs-sha256: dfbd0472d2ee7e1d87a7872ca26bd28f9bf55cdbc8871d3d0744e7689a36fb0e
 * Tables: input slew 0.01, 0.04, 0.15, 0.5, 1.5 ns (20-80 %, driven as a linear ramp of slew / 0.6); output load 0.0005, 0.002, 0.007, 0.027, 0.1 pF.
 * Delays from 50 % of the input to 50 % of the output; internal energy per arc = energy from VPWR in the edge window less the leakage and less half C.VPWR^2 of the load (as the kit splits it).
 */
library ("avsync3rn_1__ss_100C_1v60") {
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
    cell ("avsync3rn_1") {
        leakage_power () {
            value : 0.1784064;
            when : "RESET_B&CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.15081472;
            when : "RESET_B&CLK&D&!Q";
        }
        leakage_power () {
            value : 0.1756016;
            when : "RESET_B&!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.1926688;
            when : "RESET_B&!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.1690992;
            when : "RESET_B&CLK&D&Q";
        }
        leakage_power () {
            value : 0.1781424;
            when : "RESET_B&CLK&!D&Q";
        }
        leakage_power () {
            value : 0.2220464;
            when : "RESET_B&!CLK&!D&Q";
        }
        leakage_power () {
            value : -0.09471472;
            when : "RESET_B&!CLK&D&Q";
        }
        leakage_power () {
            value : 0.1614976;
            when : "!RESET_B&!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.14905072;
            when : "!RESET_B&!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.13919136;
            when : "!RESET_B&CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.12202368;
            when : "!RESET_B&CLK&D&!Q";
        }
        area : 72.5696;
        cell_leakage_power : 0.1453190133;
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
            capacitance : 0.002137346875;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.002059225;
            internal_power () {
                fall_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0374818, 0.0373774, 0.0371866, 0.0370576, 0.0371272");
                }
                rise_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0323112, 0.0322894, 0.0321778, 0.0321755, 0.0322307");
                }
            }
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00221546875;
        }
        pin ("D") {
            /*
             * setup/hold: pass = Q settles to the captured value with clk->Q at most 110 % of clk->Q with the constraint far from violated (kit violation_delay_degrade_pct 10); bisection to 2 ps; Q load 0.005 pF
             */
            capacitance : 0.005408809375;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0054721125;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00534550625;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.0300293, 0.271729, 0.674561", \
                        "-0.0944824, 0.143555, 0.529297", \
                        "-0.206787, 0.0568848, 0.452393");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.106689, 0.064209, 0.481689", \
                        "-0.306885, -0.118896, 0.287598", \
                        "-0.544922, -0.331299, 0.0776367");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.0168457, -0.225586, -0.5354", \
                        "0.108398, -0.124512, -0.424438", \
                        "0.221558, -0.0432129, -0.405762");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.153442, -0.00366211, -0.309082", \
                        "0.354492, 0.171021, -0.130005", \
                        "0.595093, 0.383057, 0.0490723");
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
                    values("0.00836624, 0.00649216, 0.00015392, -0.0254133, -0.118848", \
                        "0.00839088, 0.00651632, 0.00017744, -0.0253902, -0.118825", \
                        "0.00836368, 0.00648992, 0.00015232, -0.0254147, -0.118849", \
                        "0.0082768, 0.00640144, 6.672e-05, -0.0254923, -0.118923", \
                        "0.00824288, 0.00636512, 3.408e-05, -0.0255114, -0.118936");
                }
                rise_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0140358, 0.0159678, 0.0223917, 0.0479608, 0.0797752", \
                        "0.014052, 0.0159837, 0.0224062, 0.0479718, 0.078752", \
                        "0.0140541, 0.0159882, 0.0224136, 0.0479718, 0.0748013", \
                        "0.0141006, 0.0160342, 0.0224606, 0.0479771, 0.0617558", \
                        "0.0142698, 0.0162046, 0.0226299, 0.0476757, 0.0239424");
                }
                related_pin : "CLK";
            }
            internal_power () {
                fall_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0723552, 0.0705091, 0.0641701, 0.0386029, -0.0547386", \
                        "0.0717514, 0.069915, 0.0635837, 0.0380107, -0.055337", \
                        "0.0711262, 0.069299, 0.062991, 0.0374154, -0.0559475", \
                        "0.0698517, 0.0680323, 0.0617941, 0.0363034, -0.0570554", \
                        "0.0693981, 0.0675638, 0.0613499, 0.0359891, -0.0572944");
                }
                related_pin : "RESET_B";
            }
            max_capacitance : 0.1;
            max_transition : 4.2887;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.483644, 0.510605, 0.582635, 0.799581, 1.47614", \
                        "0.496974, 0.523921, 0.595895, 0.812698, 1.48925", \
                        "0.54504, 0.571892, 0.64372, 0.860567, 1.53713", \
                        "0.680456, 0.707546, 0.77972, 0.997267, 1.67399", \
                        "0.917515, 0.94455, 1.01702, 1.23488, 1.91174");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.942879, 0.992283, 1.14707, 1.74484, 3.91111", \
                        "0.955849, 1.00544, 1.16004, 1.75788, 3.92402", \
                        "1.00539, 1.05476, 1.2096, 1.80741, 3.97343", \
                        "1.14515, 1.1947, 1.34961, 1.94752, 4.1136", \
                        "1.39067, 1.44001, 1.59494, 2.19297, 4.35841");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.10382, 0.123774, 0.186862, 0.415127, 1.28512", \
                        "0.102765, 0.124055, 0.18623, 0.415212, 1.28494", \
                        "0.102203, 0.124049, 0.185949, 0.415298, 1.28489", \
                        "0.103583, 0.124451, 0.187049, 0.416278, 1.28615", \
                        "0.105818, 0.12494, 0.187489, 0.417052, 1.28668");
                }
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.180868, 0.239215, 0.438365, 1.26042, 4.28868", \
                        "0.18141, 0.239075, 0.437743, 1.25998, 4.2887", \
                        "0.180321, 0.239033, 0.437968, 1.26077, 4.28826", \
                        "0.180384, 0.238811, 0.438168, 1.26001, 4.28809", \
                        "0.180498, 0.238736, 0.438234, 1.26475, 4.28754");
                }
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.263055, 0.285842, 0.349221, 0.554112, 1.23208", \
                        "0.277082, 0.299939, 0.363366, 0.568233, 1.24614", \
                        "0.332229, 0.355175, 0.418809, 0.623729, 1.30166", \
                        "0.512768, 0.535852, 0.600219, 0.806311, 1.48531", \
                        "0.955091, 0.983029, 1.05742, 1.27484, 1.95914");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0797154, 0.1, 0.16351, 0.402088, 1.28792", \
                        "0.0792283, 0.100425, 0.163653, 0.401956, 1.28775", \
                        "0.0799337, 0.100353, 0.1639, 0.402285, 1.28829", \
                        "0.0809617, 0.101362, 0.164641, 0.403674, 1.28982", \
                        "0.106482, 0.12699, 0.187724, 0.4171, 1.2957");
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
            capacitance : 0.01503971875;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.015936625;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0141428125;
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.651123, -0.493652, -0.314209", \
                        "-0.851318, -0.693848, -0.513184", \
                        "-1.09546, -0.94043, -0.758545");
                }
                related_pin : "CLK";
                timing_type : "recovery_rising";
            }
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.651123, 0.495117, 0.314941", \
                        "0.851074, 0.696167, 0.514893", \
                        "1.09717, 0.940063, 0.759888");
                }
                related_pin : "CLK";
                timing_type : "removal_rising";
            }
        }
    }
}
