/*
 * avsync2rn_1 at ss_100C_1v60: ss models, 100 C, VPWR 1.6 V.
 * Written by avlint/charlib.py (python3 -m avlint.charlib); do not edit.
 * Netlist: RC-extracted layout (Magic extresist) avsync2rn_1.pex.spice; benches: benches/char_seq.spice, benches/char.toml.
 * avlint-inputs-sha256: 85cf1db9f1ec5daab46b816daf6eea3441674cc6e4882738963256fed3cd6825
 * Tables: input slew 0.01, 0.04, 0.15, 0.5, 1.5 ns (20-80 %, driven as a linear ramp of slew / 0.6); output load 0.0005, 0.002, 0.007, 0.027, 0.1 pF.
 * Delays from 50 % of the input to 50 % of the output; internal energy per arc = energy from VPWR in the edge window less the leakage and less half C.VPWR^2 of the load (as the kit splits it).
 */
library ("avsync2rn_1__ss_100C_1v60") {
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
    cell ("avsync2rn_1") {
        leakage_power () {
            value : 0.11938048;
            when : "RESET_B&CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.10169024;
            when : "RESET_B&CLK&D&!Q";
        }
        leakage_power () {
            value : 0.11426112;
            when : "RESET_B&!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.13695296;
            when : "RESET_B&!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.11429808;
            when : "RESET_B&CLK&D&Q";
        }
        leakage_power () {
            value : 0.13281808;
            when : "RESET_B&CLK&!D&Q";
        }
        leakage_power () {
            value : 0.13673296;
            when : "RESET_B&!CLK&!D&Q";
        }
        leakage_power () {
            value : -0.2972032;
            when : "RESET_B&!CLK&D&Q";
        }
        leakage_power () {
            value : 0.10158944;
            when : "!RESET_B&!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.10476512;
            when : "!RESET_B&!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.10667328;
            when : "!RESET_B&CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.08527536;
            when : "!RESET_B&CLK&D&!Q";
        }
        area : 50.048;
        cell_leakage_power : 0.07976949333;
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
            capacitance : 0.00176135625;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.00176091875;
            internal_power () {
                fall_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0265178, 0.0264626, 0.0264248, 0.0262387, 0.0261763");
                }
                rise_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0224978, 0.0225006, 0.0223582, 0.0223485, 0.0222838");
                }
            }
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00176179375;
        }
        pin ("D") {
            /*
             * setup/hold: pass = Q settles to the captured value with clk->Q at most 110 % of clk->Q with the constraint far from violated (kit violation_delay_degrade_pct 10); bisection to 2 ps; Q load 0.005 pF
             */
            capacitance : 0.005412178125;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.005467;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00535735625;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.0251465, 0.263184, 0.669678", \
                        "-0.118896, 0.119141, 0.507324", \
                        "-0.272705, -0.0078125, 0.391357");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.0859375, 0.0898438, 0.498779", \
                        "-0.294678, -0.110352, 0.290039", \
                        "-0.577881, -0.36792, 0.0336914");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.0124512, -0.220093, -0.52771", \
                        "0.133667, -0.102539, -0.401367", \
                        "0.285278, 0.0216064, -0.346436");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.130371, -0.0311279, -0.334351", \
                        "0.342407, 0.162231, -0.138794", \
                        "0.628052, 0.418213, 0.088623");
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
                    values("0.00821568, 0.00634352, 1.2e-05, -0.0255464, -0.118978", \
                        "0.00821952, 0.00634848, 1.744e-05, -0.0255413, -0.118973", \
                        "0.00819024, 0.00631888, -1.2e-05, -0.0255693, -0.118999", \
                        "0.00812544, 0.00625136, -7.936e-05, -0.025632, -0.119059", \
                        "0.00809104, 0.00621488, -0.0001128, -0.0256536, -0.119076");
                }
                rise_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0128168, 0.0147528, 0.0211842, 0.0467795, 0.0819709", \
                        "0.0128141, 0.0147501, 0.0211814, 0.0467747, 0.0809456", \
                        "0.0128221, 0.014759, 0.0211923, 0.0467795, 0.0771632", \
                        "0.0128458, 0.0147834, 0.0212158, 0.0467642, 0.0641923", \
                        "0.0130672, 0.015007, 0.0214403, 0.046564, 0.0253466");
                }
                related_pin : "CLK";
            }
            internal_power () {
                fall_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0475038, 0.0456626, 0.0393312, 0.0137811, -0.0795557", \
                        "0.0471021, 0.0452694, 0.0389456, 0.0133906, -0.0799525", \
                        "0.0467299, 0.0449024, 0.038599, 0.0130392, -0.0803211", \
                        "0.0459178, 0.0440965, 0.0378562, 0.0123717, -0.0809976", \
                        "0.0456251, 0.043789, 0.0375698, 0.0122037, -0.0811282");
                }
                related_pin : "RESET_B";
            }
            max_capacitance : 0.1;
            max_transition : 4.28303;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.503806, 0.530444, 0.602418, 0.818141, 1.49343", \
                        "0.517275, 0.544546, 0.616165, 0.831848, 1.5071", \
                        "0.565421, 0.592423, 0.664112, 0.879871, 1.55518", \
                        "0.711407, 0.738399, 0.810253, 1.02636, 1.7017", \
                        "1.00026, 1.02728, 1.09946, 1.31559, 1.99101");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.8203, 0.869685, 1.02423, 1.62104, 3.78648", \
                        "0.834223, 0.883586, 1.0382, 1.6349, 3.80048", \
                        "0.882768, 0.932221, 1.08695, 1.68374, 3.84942", \
                        "1.03283, 1.08239, 1.23707, 1.83394, 3.99934", \
                        "1.32485, 1.37456, 1.52915, 2.12614, 4.29094");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.103708, 0.122569, 0.184243, 0.413029, 1.27817", \
                        "0.102454, 0.122881, 0.185018, 0.412587, 1.27767", \
                        "0.102133, 0.123175, 0.184403, 0.412862, 1.27893", \
                        "0.101446, 0.12265, 0.184584, 0.412982, 1.27801", \
                        "0.10273, 0.123448, 0.185125, 0.41381, 1.27973");
                }
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.176393, 0.234857, 0.433271, 1.25546, 4.28293", \
                        "0.17626, 0.234592, 0.433315, 1.25517, 4.28286", \
                        "0.176534, 0.235208, 0.433179, 1.25592, 4.28303", \
                        "0.176177, 0.23481, 0.433514, 1.2561, 4.28295", \
                        "0.176186, 0.235073, 0.433943, 1.26063, 4.28292");
                }
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.263443, 0.287139, 0.35391, 0.562611, 1.23612", \
                        "0.277628, 0.301369, 0.368171, 0.57687, 1.25035", \
                        "0.333044, 0.356849, 0.423778, 0.632429, 1.30586", \
                        "0.51464, 0.538619, 0.606236, 0.815691, 1.4894", \
                        "0.961684, 0.990407, 1.06768, 1.28733, 1.96329");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0808618, 0.103775, 0.169359, 0.403014, 1.27686", \
                        "0.0818236, 0.103284, 0.169369, 0.403295, 1.27665", \
                        "0.0814181, 0.103547, 0.169499, 0.403368, 1.27713", \
                        "0.0821149, 0.10486, 0.170421, 0.403802, 1.27731", \
                        "0.107274, 0.128638, 0.192374, 0.414612, 1.2797");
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
            capacitance : 0.0104050625;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.01051875;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.010291375;
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.533936, -0.375244, -0.190918", \
                        "-0.745117, -0.587646, -0.4021", \
                        "-1.03809, -0.881836, -0.69751");
                }
                related_pin : "CLK";
                timing_type : "recovery_rising";
            }
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.534668, 0.376465, 0.192993", \
                        "0.746704, 0.588501, 0.402832", \
                        "1.04004, 0.884033, 0.697266");
                }
                related_pin : "CLK";
                timing_type : "removal_rising";
            }
        }
    }
}
