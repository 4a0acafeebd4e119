/*
 * avsync3rn_1 at tt_025C_1v80: tt models, 25 C, VPWR 1.8 V.
 * Written by avlint/charlib.py (python3 -m avlint.charlib); do not edit.
 * Netlist: RC-extracted layout (Magic extresist) avsync3rn_1.pex.spice; benches: benches/char_seq.spice, benches/char.toml.
 * avlint-inputs-sha256: 50fd694f69ec290c9d79550c2e5e5838f01be839fa7635eee8e4e83329cf3c92
 * Tables: input slew 0.01, 0.04, 0.15, 0.5, 1.5 ns (20-80 %, driven as a linear ramp of slew / 0.6); output load 0.0005, 0.002, 0.007, 0.027, 0.1 pF.
 * Delays from 50 % of the input to 50 % of the output; internal energy per arc = energy from VPWR in the edge window less the leakage and less half C.VPWR^2 of the load (as the kit splits it).
 */
library ("avsync3rn_1__tt_025C_1v80") {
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
    cell ("avsync3rn_1") {
        leakage_power () {
            value : 0.1911906;
            when : "RESET_B&CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.1646811;
            when : "RESET_B&CLK&D&!Q";
        }
        leakage_power () {
            value : 0.17459676;
            when : "RESET_B&!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.16953858;
            when : "RESET_B&!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.1901214;
            when : "RESET_B&CLK&D&Q";
        }
        leakage_power () {
            value : 0.2051496;
            when : "RESET_B&CLK&!D&Q";
        }
        leakage_power () {
            value : 0.2228382;
            when : "RESET_B&!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.1951776;
            when : "RESET_B&!CLK&D&Q";
        }
        leakage_power () {
            value : 0.1803888;
            when : "!RESET_B&!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.16722162;
            when : "!RESET_B&!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.16203402;
            when : "!RESET_B&CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.14503626;
            when : "!RESET_B&CLK&D&!Q";
        }
        area : 72.5696;
        cell_leakage_power : 0.180664545;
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
            capacitance : 0.002266441667;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.002266938889;
            internal_power () {
                fall_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0475767, 0.0473886, 0.0471992, 0.0470932, 0.0477886");
                }
                rise_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0407383, 0.0407351, 0.0405997, 0.0407806, 0.041497");
                }
            }
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002265944444;
        }
        pin ("D") {
            /*
             * setup/hold: pass = Q settles to the captured value with clk->Q at most 110 % of clk->Q with the constraint far from violated (kit violation_delay_degrade_pct 10); bisection to 2 ps; Q load 0.005 pF
             */
            capacitance : 0.005460975;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.005525511111;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.005396438889;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.010498, 0.216797, 0.502441", \
                        "-0.0737305, 0.132568, 0.410889", \
                        "-0.109131, 0.148438, 0.415771");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.0822754, 0.0739746, 0.261963", \
                        "-0.234863, -0.0529785, 0.145996", \
                        "-0.353271, -0.149414, 0.097168");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.00366211, -0.171753, -0.40686", \
                        "0.0831299, -0.119019, -0.335449", \
                        "0.117188, -0.14209, -0.373901");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.111694, -0.0157471, -0.0574951", \
                        "0.265503, 0.0974121, -0.00915527", \
                        "0.385254, 0.1875, 0.00952148");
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
                    values("0.0105007, 0.00812322, 9.522e-05, -0.0322661, -0.150519", \
                        "0.0104985, 0.0081207, 9.306e-05, -0.0322673, -0.150521", \
                        "0.0104531, 0.00807678, 4.914e-05, -0.0323084, -0.15056", \
                        "0.0103405, 0.0079614, -5.904e-05, -0.0324045, -0.15065", \
                        "0.0102265, 0.0078444, -0.00016938, -0.0324909, -0.150724");
                }
                rise_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0180553, 0.0204979, 0.028627, 0.0611015, 0.163642", \
                        "0.0180191, 0.0204622, 0.028593, 0.0610686, 0.163154", \
                        "0.0180641, 0.0205078, 0.0286396, 0.061115, 0.161376", \
                        "0.0182162, 0.02066, 0.0287933, 0.0612664, 0.155097", \
                        "0.0184988, 0.0209435, 0.0290813, 0.0615485, 0.129935");
                }
                related_pin : "CLK";
            }
            internal_power () {
                fall_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0911745, 0.0888451, 0.0808436, 0.0485028, -0.0696496", \
                        "0.0899608, 0.0876406, 0.0796493, 0.0473018, -0.0708599", \
                        "0.0885577, 0.0862517, 0.0783106, 0.0459868, -0.0721885", \
                        "0.0879529, 0.0856442, 0.0777866, 0.0456212, -0.0725132", \
                        "0.0912166, 0.0888635, 0.0809777, 0.0489134, -0.0691364");
                }
                related_pin : "RESET_B";
            }
            max_capacitance : 0.1;
            max_transition : 2.78677;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.288129, 0.304728, 0.349429, 0.484327, 0.902842", \
                        "0.299707, 0.316396, 0.361028, 0.495877, 0.914366", \
                        "0.340712, 0.357357, 0.401981, 0.536961, 0.955467", \
                        "0.435244, 0.451886, 0.496583, 0.631878, 1.05046", \
                        "0.551805, 0.568437, 0.613217, 0.748533, 1.16706");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.557281, 0.588187, 0.686008, 1.06583, 2.44045", \
                        "0.568404, 0.599274, 0.69712, 1.07701, 2.45157", \
                        "0.611662, 0.642737, 0.740653, 1.12048, 2.49513", \
                        "0.710721, 0.741891, 0.839669, 1.21956, 2.59413", \
                        "0.831729, 0.862678, 0.960606, 1.34056, 2.71488");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0637047, 0.0762286, 0.114557, 0.256129, 0.788344", \
                        "0.0633362, 0.0758825, 0.114464, 0.256187, 0.788616", \
                        "0.0632159, 0.0759297, 0.114662, 0.256334, 0.788767", \
                        "0.0625428, 0.0754897, 0.114854, 0.256851, 0.788743", \
                        "0.0638882, 0.0759155, 0.114885, 0.257038, 0.789698");
                }
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.115294, 0.153166, 0.283135, 0.818391, 2.78632", \
                        "0.115587, 0.152983, 0.283152, 0.818889, 2.78655", \
                        "0.115727, 0.153142, 0.283084, 0.81862, 2.78677", \
                        "0.115393, 0.153033, 0.283022, 0.821232, 2.78471", \
                        "0.11546, 0.153219, 0.283212, 0.822126, 2.78658");
                }
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.159638, 0.173955, 0.213316, 0.338685, 0.754806", \
                        "0.172563, 0.186904, 0.226292, 0.351662, 0.767768", \
                        "0.223655, 0.238018, 0.277535, 0.40306, 0.819335", \
                        "0.381001, 0.396463, 0.438061, 0.56557, 0.983328", \
                        "0.691679, 0.712613, 0.766554, 0.910379, 1.33417");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0492155, 0.0618342, 0.100089, 0.243992, 0.787256", \
                        "0.049117, 0.0619993, 0.100019, 0.244088, 0.787081", \
                        "0.0494987, 0.0621745, 0.100114, 0.244326, 0.787456", \
                        "0.0562621, 0.0679682, 0.104655, 0.247001, 0.789915", \
                        "0.0848965, 0.0974429, 0.135247, 0.266574, 0.796678");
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
            capacitance : 0.01526961111;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.01502105556;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.01551816667;
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.389893, -0.288574, -0.209229", \
                        "-0.543701, -0.442383, -0.363037", \
                        "-0.665771, -0.565674, -0.485107");
                }
                related_pin : "CLK";
                timing_type : "recovery_rising";
            }
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.391846, 0.289673, 0.210571", \
                        "0.545654, 0.443481, 0.365479", \
                        "0.667603, 0.566528, 0.486328");
                }
                related_pin : "CLK";
                timing_type : "removal_rising";
            }
        }
    }
}
