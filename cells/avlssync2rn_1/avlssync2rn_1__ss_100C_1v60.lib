/*
 * avlssync2rn_1 at ss_100C_1v60: ss models, 100 C, VPWR 1.6 V.
 * Written by avlint/charlib.py (python3 -m avlint.charlib); do not edit.
 * Netlist: RC-extracted layout (Magic extresist) avlssync2rn_1.pex.spice; benches: benches/char_seq.spice, benches/char.toml.
 * avlint-inputs-sha256: 36d6ee97c75b183d3fdf82fa0a7b264af7a962712358d1e9e64496e396b9bfad
 * Tables: input slew 0.01, 0.04, 0.15, 0.5, 1.5 ns (20-80 %, driven as a linear ramp of slew / 0.6); output load 0.0005, 0.002, 0.007, 0.027, 0.1 pF.
 * Delays from 50 % of the input to 50 % of the output; internal energy per arc = energy from VPWR in the edge window less the leakage and less half C.VPWR^2 of the load (as the kit splits it).
 */
library ("avlssync2rn_1__ss_100C_1v60") {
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
    input_voltage ("avlssync2rn_1_D") {
        vil : 0.0;
        vih : 0.4375;
        vimin : 0.0;
        vimax : 1.6;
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
            value : 0.207624;
            when : "RESET_B&CLK&!D&!Q";
        }
        leakage_power () {
            value : 7.775488;
            when : "RESET_B&CLK&D&!Q";
        }
        leakage_power () {
            value : 7.790112;
            when : "RESET_B&!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.3066176;
            when : "RESET_B&!CLK&!D&!Q";
        }
        leakage_power () {
            value : 7.78208;
            when : "RESET_B&CLK&D&Q";
        }
        leakage_power () {
            value : 0.309864;
            when : "RESET_B&CLK&!D&Q";
        }
        leakage_power () {
            value : 0.2632944;
            when : "RESET_B&!CLK&!D&Q";
        }
        leakage_power () {
            value : 7.780736;
            when : "RESET_B&!CLK&D&Q";
        }
        leakage_power () {
            value : 7.77648;
            when : "!RESET_B&!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.2943536;
            when : "!RESET_B&!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.2214;
            when : "!RESET_B&CLK&!D&!Q";
        }
        leakage_power () {
            value : 7.754976;
            when : "!RESET_B&CLK&D&!Q";
        }
        area : 73.8208;
        cell_leakage_power : 4.0219188;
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
            capacitance : 0.001786353125;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0017873625;
            internal_power () {
                fall_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0270672, 0.0270298, 0.0269683, 0.026796, 0.026725");
                }
                rise_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0226075, 0.0226005, 0.0224462, 0.0224227, 0.0223443");
                }
            }
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00178534375;
        }
        pin ("D") {
            /*
             * setup/hold: pass = Q settles to the captured value with clk->Q at most 110 % of clk->Q with the constraint far from violated (kit violation_delay_degrade_pct 10); bisection to 2 ps; Q load 0.005 pF
             * D swings 0 to 0.4375 V at this corner (cell.toml [swing]), not to VPWR 1.6 V; its thresholds are percentages of 0.4375 V.
             */
            capacitance : 0.003332274286;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.003308365714;
            input_voltage : "avlssync2rn_1_D";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.003356182857;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("18.8859, 19.0908, 19.54", \
                        "18.7314, 18.9406, 19.387", \
                        "18.5756, 18.7848, 19.2312");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("68.2031, 68.5021, 69.1478", \
                        "67.9981, 68.3112, 68.9513", \
                        "67.7356, 68.0444, 68.6874");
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
                    values("0.0083744, 0.00650128, 0.00016512, -0.0254019, -0.118838", \
                        "0.00837088, 0.00649776, 0.00016144, -0.0254053, -0.118842", \
                        "0.00835424, 0.0064808, 0.00014416, -0.025421, -0.118856", \
                        "0.00828608, 0.00641056, 7.568e-05, -0.0254843, -0.118918", \
                        "0.00823776, 0.00636016, 3.04e-05, -0.0255163, -0.118943");
                }
                rise_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0863034, 0.0882374, 0.0946651, 0.120274, 0.213884", \
                        "0.0863336, 0.0882678, 0.094696, 0.120303, 0.213914", \
                        "0.0863218, 0.0882578, 0.0946885, 0.120296, 0.213912", \
                        "0.0863187, 0.088255, 0.0946851, 0.120284, 0.213905", \
                        "0.0865237, 0.0884602, 0.0948909, 0.120488, 0.214105");
                }
                related_pin : "CLK";
            }
            internal_power () {
                fall_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0482648, 0.046421, 0.0400898, 0.0145365, -0.0788043", \
                        "0.0478354, 0.0460016, 0.0396786, 0.01412, -0.0792269", \
                        "0.0474371, 0.0456112, 0.0393109, 0.0137488, -0.0796152", \
                        "0.0465878, 0.044769, 0.0385341, 0.0130523, -0.0803144", \
                        "0.046255, 0.0444203, 0.0382082, 0.0128526, -0.0804502");
                }
                related_pin : "RESET_B";
            }
            max_capacitance : 0.1;
            max_transition : 4.28666;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.509251, 0.53566, 0.607186, 0.822374, 1.49803", \
                        "0.519802, 0.546809, 0.617958, 0.833164, 1.50881", \
                        "0.567062, 0.593874, 0.665182, 0.880468, 1.55616", \
                        "0.718381, 0.745107, 0.816687, 1.03237, 1.70815", \
                        "1.01006, 1.03704, 1.10869, 1.32454, 2.00045");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.827459, 0.876748, 1.03131, 1.62842, 3.79439", \
                        "0.841118, 0.890474, 1.04506, 1.64212, 3.80818", \
                        "0.889065, 0.938478, 1.09319, 1.69035, 3.85655", \
                        "1.04068, 1.09021, 1.24492, 1.84212, 4.00805", \
                        "1.33759, 1.38726, 1.54176, 2.13907, 4.30439");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.103262, 0.122191, 0.184014, 0.412579, 1.27975", \
                        "0.102673, 0.122369, 0.184632, 0.412952, 1.27967", \
                        "0.101507, 0.122719, 0.184313, 0.412968, 1.28115", \
                        "0.101863, 0.12225, 0.184734, 0.412958, 1.2808", \
                        "0.103177, 0.122743, 0.185325, 0.414103, 1.28166");
                }
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.177968, 0.236711, 0.435185, 1.25783, 4.28589", \
                        "0.178071, 0.236422, 0.435293, 1.25768, 4.28617", \
                        "0.178222, 0.237, 0.435296, 1.25813, 4.28666", \
                        "0.177676, 0.236928, 0.435394, 1.25825, 4.2862", \
                        "0.177861, 0.236974, 0.435763, 1.26312, 4.28633");
                }
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.26384, 0.287216, 0.35298, 0.558847, 1.22848", \
                        "0.277837, 0.301283, 0.367089, 0.57292, 1.24252", \
                        "0.33326, 0.356792, 0.422772, 0.628615, 1.2982", \
                        "0.514431, 0.538114, 0.604718, 0.811382, 1.48176", \
                        "0.958479, 0.986965, 1.06309, 1.28049, 1.95531");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0806928, 0.102363, 0.167377, 0.398853, 1.27466", \
                        "0.0806423, 0.102553, 0.167379, 0.399273, 1.27494", \
                        "0.0812097, 0.102279, 0.167857, 0.399396, 1.27491", \
                        "0.0823784, 0.103121, 0.168183, 0.399617, 1.277", \
                        "0.107814, 0.127535, 0.190548, 0.412341, 1.28208");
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
            capacitance : 0.01042725;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.010539875;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.010314625;
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.53302, -0.372986, -0.183472", \
                        "-0.746399, -0.586365, -0.395447", \
                        "-1.04541, -0.88678, -0.694458");
                }
                related_pin : "CLK";
                timing_type : "recovery_rising";
            }
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.533913, 0.373787, 0.184616", \
                        "0.747253, 0.587059, 0.396584", \
                        "1.0467, 0.887398, 0.695");
                }
                related_pin : "CLK";
                timing_type : "removal_rising";
            }
        }
    }
}
