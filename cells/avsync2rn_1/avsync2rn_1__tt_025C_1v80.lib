/*
 * avsync2rn_1 at tt_025C_1v80: tt models, 25 C, VPWR 1.8 V.
 * Written by avlint/charlib.py (python3 -m avlint.charlib); do not edit.
 * Netlist: RC-extracted layout (Magic extresist) avsync2rn_1.pex.spice; benches: benches/char_seq.spice, benches/char.toml.
 * avlint-inputs-sha256: 9df51bd7b1ba61499102e9d5863dfb0c3f2b62430414e32741185c9886959c98
 * Tables: input slew 0.01, 0.04, 0.15, 0.5, 1.5 ns (20-80 %, driven as a linear ramp of slew / 0.6); output load 0.0005, 0.002, 0.007, 0.027, 0.1 pF.
 * Delays from 50 % of the input to 50 % of the output; internal energy per arc = energy from VPWR in the edge window less the leakage and less half C.VPWR^2 of the load (as the kit splits it).
 */
library ("avsync2rn_1__tt_025C_1v80") {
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
    cell ("avsync2rn_1") {
        leakage_power () {
            value : 0.1145385;
            when : "RESET_B&CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.10567296;
            when : "RESET_B&CLK&D&!Q";
        }
        leakage_power () {
            value : 0.10081494;
            when : "RESET_B&!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.11490012;
            when : "RESET_B&!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.13113666;
            when : "RESET_B&CLK&D&Q";
        }
        leakage_power () {
            value : 0.12872304;
            when : "RESET_B&CLK&!D&Q";
        }
        leakage_power () {
            value : 0.14913594;
            when : "RESET_B&!CLK&!D&Q";
        }
        leakage_power () {
            value : -0.2556918;
            when : "RESET_B&!CLK&D&Q";
        }
        leakage_power () {
            value : 0.11379312;
            when : "!RESET_B&!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.1309752;
            when : "!RESET_B&!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.12808008;
            when : "!RESET_B&CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.09888534;
            when : "!RESET_B&CLK&D&!Q";
        }
        area : 50.048;
        cell_leakage_power : 0.088413675;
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
            capacitance : 0.001802516667;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.001804766667;
            internal_power () {
                fall_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0337113, 0.0335822, 0.0334841, 0.0333572, 0.0337559");
                }
                rise_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0283505, 0.0283322, 0.0282064, 0.028273, 0.0286895");
                }
            }
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001800266667;
        }
        pin ("D") {
            /*
             * setup/hold: pass = Q settles to the captured value with clk->Q at most 110 % of clk->Q with the constraint far from violated (kit violation_delay_degrade_pct 10); bisection to 2 ps; Q load 0.005 pF
             */
            capacitance : 0.005556827778;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.005525655556;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.005588;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.00927734, 0.215576, 0.502441", \
                        "-0.0810547, 0.127686, 0.403564", \
                        "-0.126221, 0.131348, 0.397461");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.059082, 0.0922852, 0.269287", \
                        "-0.210449, -0.0371094, 0.148438", \
                        "-0.337402, -0.139648, 0.0922852");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.00256348, -0.167358, -0.39917", \
                        "0.088623, -0.112427, -0.323364", \
                        "0.132568, -0.126709, -0.357422");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.0864258, -0.0311279, -0.0827637", \
                        "0.241333, 0.0831299, -0.0201416", \
                        "0.369873, 0.17981, 0.00732422");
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
                    values("0.0103054, 0.00793116, -8.91e-05, -0.0324412, -0.15069", \
                        "0.0103369, 0.00796302, -5.67e-05, -0.0324077, -0.150656", \
                        "0.0104015, 0.00802908, 9.36e-06, -0.032339, -0.150587", \
                        "0.0101608, 0.00778482, -0.00022914, -0.0325647, -0.150806", \
                        "0.0101018, 0.00772128, -0.0002889, -0.0326041, -0.150835");
                }
                rise_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0164131, 0.0188609, 0.0269995, 0.0594945, 0.163018", \
                        "0.0163996, 0.0188487, 0.0269901, 0.0594878, 0.162583", \
                        "0.0164093, 0.0188591, 0.0270018, 0.0594999, 0.160887", \
                        "0.0165262, 0.0189769, 0.0271217, 0.0596171, 0.154875", \
                        "0.016832, 0.0192847, 0.0274351, 0.0599227, 0.130618");
                }
                related_pin : "CLK";
            }
            internal_power () {
                fall_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0598347, 0.0575084, 0.0495112, 0.0171803, -0.10096", \
                        "0.0590107, 0.0566944, 0.0487073, 0.0163701, -0.101779", \
                        "0.0584266, 0.0561155, 0.0481687, 0.0158503, -0.102315", \
                        "0.057854, 0.0555408, 0.0476755, 0.0155083, -0.102629", \
                        "0.0598388, 0.0574798, 0.049583, 0.0175163, -0.100545");
                }
                related_pin : "RESET_B";
            }
            max_capacitance : 0.1;
            max_transition : 2.78442;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.290582, 0.307109, 0.351439, 0.485145, 0.901338", \
                        "0.302238, 0.318821, 0.36308, 0.496762, 0.912941", \
                        "0.34352, 0.360009, 0.404234, 0.537951, 0.954122", \
                        "0.443294, 0.459886, 0.504225, 0.638038, 1.05421", \
                        "0.573704, 0.590211, 0.634518, 0.768327, 1.18449");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.479515, 0.510678, 0.608455, 0.987759, 2.362", \
                        "0.490815, 0.521774, 0.619692, 0.999021, 2.37327", \
                        "0.533694, 0.564771, 0.662681, 1.04207, 2.41624", \
                        "0.636623, 0.667689, 0.765683, 1.14506, 2.51912", \
                        "0.768966, 0.799913, 0.897949, 1.27726, 2.65127");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0620461, 0.0744734, 0.112672, 0.253674, 0.781703", \
                        "0.0615271, 0.0742605, 0.112577, 0.253504, 0.781912", \
                        "0.061223, 0.0740389, 0.112652, 0.253564, 0.781798", \
                        "0.0613762, 0.0741508, 0.112917, 0.253821, 0.782313", \
                        "0.0627254, 0.0742434, 0.11292, 0.25388, 0.783206");
                }
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.11325, 0.151014, 0.281042, 0.815905, 2.78438", \
                        "0.113241, 0.150966, 0.28097, 0.815712, 2.78442", \
                        "0.113107, 0.150945, 0.280941, 0.817158, 2.78395", \
                        "0.112981, 0.151089, 0.281404, 0.8192, 2.78368", \
                        "0.113358, 0.151157, 0.280976, 0.820544, 2.78295");
                }
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.158596, 0.173229, 0.213794, 0.340772, 0.753737", \
                        "0.171636, 0.186272, 0.226864, 0.353839, 0.766787", \
                        "0.223094, 0.23778, 0.278517, 0.405628, 0.818649", \
                        "0.382072, 0.397852, 0.440585, 0.569541, 0.983553", \
                        "0.695903, 0.716976, 0.772042, 0.917261, 1.33624");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0497167, 0.0626699, 0.101923, 0.244235, 0.779416", \
                        "0.0497913, 0.0628837, 0.10194, 0.244125, 0.779524", \
                        "0.0501938, 0.0631123, 0.102037, 0.244294, 0.779554", \
                        "0.0562853, 0.0687305, 0.106295, 0.246736, 0.781051", \
                        "0.0843666, 0.0974441, 0.136384, 0.265326, 0.785681");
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
            capacitance : 0.010555;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.01068994444;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.01042005556;
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.31543, -0.21167, -0.132324", \
                        "-0.47168, -0.36792, -0.287354", \
                        "-0.605957, -0.502197, -0.419189");
                }
                related_pin : "CLK";
                timing_type : "recovery_rising";
            }
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.317139, 0.21167, 0.132568", \
                        "0.473145, 0.368774, 0.287476", \
                        "0.606079, 0.503906, 0.42041");
                }
                related_pin : "CLK";
                timing_type : "removal_rising";
            }
        }
    }
}
