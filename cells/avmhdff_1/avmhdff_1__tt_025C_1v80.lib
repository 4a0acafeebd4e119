/*
 * avmhdff_1 at tt_025C_1v80: tt models, 25 C, VPWR 1.8 V.
 * Written by avlint/charlib.py (python3 -m avlint.charlib); do not edit.
 * Netlist: RC-extracted layout (Magic extresist) avmhdff_1.pex.spice; benches: benches/char_seq.spice, benches/char.toml.
 * avlint-inputs-sha256: 39663b7692751c5cd71fbeaf5758cb56be1908caf9cd210f15435426b85059a9
 * Tables: input slew 0.01, 0.04, 0.15, 0.5, 1.5 ns (20-80 %, driven as a linear ramp of slew / 0.6); output load 0.0005, 0.002, 0.007, 0.027, 0.1 pF.
 * Delays from 50 % of the input to 50 % of the output; internal energy per arc = energy from VPWR in the edge window less the leakage and less half C.VPWR^2 of the load (as the kit splits it).
 */
library ("avmhdff_1__tt_025C_1v80") {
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
    cell ("avmhdff_1") {
        leakage_power () {
            value : 0.07269264;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.06441318;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.0678051;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.10561338;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.08908614;
            when : "CLK&D&Q";
        }
        leakage_power () {
            value : 0.07544808;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.09117522;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : -0.11665944;
            when : "!CLK&D&Q";
        }
        area : 26.2752;
        cell_leakage_power : 0.0561967875;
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
            capacitance : 0.001802166667;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.001802216667;
            internal_power () {
                fall_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0208145, 0.0206298, 0.0205231, 0.0204388, 0.0209471");
                }
                rise_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0155188, 0.0154835, 0.0152436, 0.0152915, 0.0158169");
                }
            }
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001802116667;
        }
        pin ("D") {
            /*
             * setup/hold: pass = Q settles to the captured value with clk->Q at most 110 % of clk->Q with the constraint far from violated (kit violation_delay_degrade_pct 10); bisection to 2 ps; Q load 0.005 pF
             */
            capacitance : 0.008343138889;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.008494;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.008192277778;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.0825195, 0.315674, 0.76001", \
                        "0.00805664, 0.225342, 0.62085", \
                        "0.0166016, 0.247314, 0.614746");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.00805664, 0.156982, 0.2229", \
                        "-0.0871582, 0.0617676, 0.150879", \
                        "-0.143311, 0.0239258, 0.194824");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.0234375, -0.161865, -0.322266", \
                        "0.0249023, -0.154175, -0.32666", \
                        "0.0128174, -0.216797, -0.43103");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.0512695, 0.257812, 0.768677", \
                        "0.165527, 0.272095, 0.691772", \
                        "0.227051, 0.217163, 0.563232");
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
                    values("0.00958756, 0.00722227, -0.000792648, -0.0331386, -0.151369", \
                        "0.00958723, 0.00722126, -0.00079398, -0.0331406, -0.151367", \
                        "0.00963241, 0.00726372, -0.000752526, -0.033098, -0.151312", \
                        "0.00934839, 0.00697869, -0.00103617, -0.0333727, -0.151539", \
                        "0.00926933, 0.00689515, -0.00111265, -0.0334314, -0.151407");
                }
                rise_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0131742, 0.0156349, 0.0237932, 0.0563189, 0.161354", \
                        "0.0131548, 0.0156165, 0.0237767, 0.0563035, 0.160952", \
                        "0.0132902, 0.015752, 0.023915, 0.0564405, 0.159586", \
                        "0.0132281, 0.0156918, 0.0238582, 0.0563768, 0.154479", \
                        "0.0134671, 0.0159353, 0.02411, 0.0566229, 0.134597");
                }
                related_pin : "CLK";
            }
            max_capacitance : 0.1;
            max_transition : 2.79927;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.228474, 0.244166, 0.285656, 0.413139, 0.824996", \
                        "0.239713, 0.255302, 0.296879, 0.424365, 0.836202", \
                        "0.278623, 0.294189, 0.335644, 0.463132, 0.874979", \
                        "0.352442, 0.368087, 0.4095, 0.536983, 0.948821", \
                        "0.431665, 0.447264, 0.488682, 0.616168, 1.02798");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.315828, 0.345685, 0.442469, 0.824906, 2.21287", \
                        "0.327109, 0.356982, 0.453807, 0.836201, 2.2242", \
                        "0.367503, 0.3973, 0.494139, 0.87647, 2.26441", \
                        "0.44197, 0.471736, 0.568638, 0.950992, 2.33877", \
                        "0.520504, 0.550326, 0.647245, 1.02957, 2.41731");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0536894, 0.0645648, 0.101999, 0.242202, 0.774883", \
                        "0.0527921, 0.0645817, 0.101824, 0.24227, 0.774782", \
                        "0.0529719, 0.064477, 0.101868, 0.242254, 0.774874", \
                        "0.0522921, 0.0645968, 0.101631, 0.242152, 0.776066", \
                        "0.0519554, 0.0645902, 0.101774, 0.242595, 0.776346");
                }
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0943674, 0.133495, 0.267866, 0.811159, 2.79898", \
                        "0.0942511, 0.133629, 0.267885, 0.811072, 2.79869", \
                        "0.094152, 0.133565, 0.267764, 0.81171, 2.79717", \
                        "0.0943901, 0.13351, 0.268013, 0.814062, 2.79927", \
                        "0.0943912, 0.133547, 0.268009, 0.813317, 2.79893");
                }
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
