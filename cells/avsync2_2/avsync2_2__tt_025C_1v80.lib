/*
 * avsync2_2 at tt_025C_1v80: tt models, 25 C, VPWR 1.8 V.
 * Written by avlint/charlib.py (python3 -m avlint.charlib); do not edit.
 * Netlist: RC-extracted layout (Magic extresist) avsync2_2.pex.spice; benches: benches/char_seq.spice, benches/char.toml.
 * avlint-inputs-sha256: 9576428cfa97bbd0b9a5bc4844727183ad3de37e555fd958a2c6d816a42eb62d
 * Tables: input slew 0.01, 0.04, 0.15, 0.5, 1.5 ns (20-80 %, driven as a linear ramp of slew / 0.6); output load 0.0005, 0.002, 0.007, 0.027, 0.1 pF.
 * Delays from 50 % of the input to 50 % of the output; internal energy per arc = energy from VPWR in the edge window less the leakage and less half C.VPWR^2 of the load (as the kit splits it).
 */
library ("avsync2_2__tt_025C_1v80") {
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
    cell ("avsync2_2") {
        leakage_power () {
            value : 0.1210095;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.11030346;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.11081286;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.10855584;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.10722744;
            when : "CLK&D&Q";
        }
        leakage_power () {
            value : 0.11952612;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.13906314;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : -0.01817568;
            when : "!CLK&D&Q";
        }
        area : 41.2896;
        cell_leakage_power : 0.099790335;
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
            capacitance : 0.001805172222;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.001805872222;
            internal_power () {
                fall_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0315401, 0.0314006, 0.0313195, 0.0311656, 0.0316116");
                }
                rise_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0262035, 0.0261878, 0.0260453, 0.0261115, 0.0265435");
                }
            }
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001804472222;
        }
        pin ("D") {
            /*
             * setup/hold: pass = Q settles to the captured value with clk->Q at most 110 % of clk->Q with the constraint far from violated (kit violation_delay_degrade_pct 10); bisection to 2 ps; Q load 0.005 pF
             */
            capacitance : 0.005580136111;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.005553272222;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.005607;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.00805664, 0.189941, 0.438965", \
                        "-0.079834, 0.120361, 0.357178", \
                        "-0.120117, 0.138672, 0.376709");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.059082, 0.0825195, 0.208252", \
                        "-0.208008, -0.0371094, 0.120361", \
                        "-0.325195, -0.131104, 0.0898438");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.00146484, -0.14978, -0.348633", \
                        "0.0864258, -0.109131, -0.290405", \
                        "0.124878, -0.133301, -0.346436");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.079834, -0.0256348, -0.0377197", \
                        "0.231445, 0.0765381, 0.00402832", \
                        "0.351196, 0.164429, 0.013916");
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
                    values("0.0127123, 0.010364, 0.00245268, -0.0297331, -0.147907", \
                        "0.0126952, 0.0103468, 0.002439, -0.0297454, -0.147918", \
                        "0.0126585, 0.01031, 0.00239796, -0.0297841, -0.147956", \
                        "0.0125555, 0.0101999, 0.0022797, -0.029893, -0.148052", \
                        "0.0124906, 0.010121, 0.00218178, -0.0299785, -0.14811");
                }
                rise_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0169495, 0.0194123, 0.0275929, 0.0601546, 0.178188", \
                        "0.0169256, 0.01939, 0.0275753, 0.0601436, 0.178168", \
                        "0.016924, 0.0193887, 0.0275758, 0.0601472, 0.17812", \
                        "0.01703, 0.0194958, 0.0276867, 0.0602606, 0.17799", \
                        "0.0173466, 0.019814, 0.0280094, 0.0605815, 0.176439");
                }
                related_pin : "CLK";
            }
            max_capacitance : 0.1;
            max_transition : 1.43217;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.288083, 0.300142, 0.33108, 0.414829, 0.63961", \
                        "0.299128, 0.311359, 0.342114, 0.425876, 0.650664", \
                        "0.34066, 0.352646, 0.38349, 0.467248, 0.692047", \
                        "0.437543, 0.449621, 0.480456, 0.564338, 0.789143", \
                        "0.561076, 0.5731, 0.603902, 0.687718, 0.912507");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.418069, 0.434778, 0.485777, 0.67931, 1.37706", \
                        "0.429352, 0.446097, 0.497087, 0.690669, 1.38848", \
                        "0.471571, 0.488349, 0.53929, 0.732895, 1.43073", \
                        "0.57097, 0.587665, 0.638683, 0.832273, 1.53001", \
                        "0.695505, 0.7122, 0.763165, 0.956957, 1.65455");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.05226, 0.0599969, 0.0819083, 0.156255, 0.414265", \
                        "0.0528675, 0.0595596, 0.0818643, 0.156215, 0.414258", \
                        "0.0519145, 0.0600135, 0.0815228, 0.156294, 0.414333", \
                        "0.0518878, 0.0597091, 0.0819, 0.156217, 0.414594", \
                        "0.0521959, 0.0597739, 0.0819153, 0.156342, 0.414606");
                }
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0646757, 0.0832005, 0.14823, 0.420901, 1.42839", \
                        "0.0645262, 0.083238, 0.148325, 0.421015, 1.42933", \
                        "0.0645808, 0.0832194, 0.14816, 0.42091, 1.43147", \
                        "0.0645529, 0.0831259, 0.148029, 0.420899, 1.42906", \
                        "0.0647442, 0.0833348, 0.148319, 0.423017, 1.43217");
                }
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
