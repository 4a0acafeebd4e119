/*
 * avsync3_1 at ss_100C_1v60: ss models, 100 C, VPWR 1.6 V.
 * Written by avlint/charlib.py (python3 -m avlint.charlib); do not edit.
 * Netlist: RC-extracted layout (Magic extresist) avsync3_1.pex.spice; benches: benches/char_seq.spice, benches/char.toml.
 * avlint-inputs-sha256: 020d68791d9905e604b57655a6bf779f4862138f06936d5d89fdfd5bc671dc34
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
            value : 0.14044208;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.12570912;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.1497808;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.1618128;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.13825088;
            when : "CLK&D&Q";
        }
        leakage_power () {
            value : 0.12908448;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.15253808;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : -0.2369792;
            when : "!CLK&D&Q";
        }
        area : 57.5552;
        cell_leakage_power : 0.09507988;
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
            capacitance : 0.001762959375;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0017630875;
            internal_power () {
                fall_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0330906, 0.0330456, 0.033019, 0.0328251, 0.0327418");
                }
                rise_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0290843, 0.0290965, 0.0289526, 0.0289818, 0.0289437");
                }
            }
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00176283125;
        }
        pin ("D") {
            /*
             * setup/hold: pass = Q settles to the captured value with clk->Q at most 110 % of clk->Q with the constraint far from violated (kit violation_delay_degrade_pct 10); bisection to 2 ps; Q load 0.005 pF
             */
            capacitance : 0.005370871875;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.00530934375;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0054324;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.00561523, 0.226562, 0.570801", \
                        "-0.156738, 0.0874023, 0.418213", \
                        "-0.341064, -0.0725098, 0.321777");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.178711, -0.00292969, 0.384033", \
                        "-0.394775, -0.201904, 0.175293", \
                        "-0.7146, -0.494873, -0.104248");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.00402832, -0.19812, -0.468384", \
                        "0.168823, -0.0717773, -0.35083", \
                        "0.353394, 0.0842285, -0.291504");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.216064, 0.046875, -0.234375", \
                        "0.432495, 0.24353, -0.0410156", \
                        "0.754395, 0.534668, 0.207275");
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
                    values("0.00762672, 0.0057552, -0.00058032, -0.0261464, -0.119581", \
                        "0.00760864, 0.00573776, -0.00059776, -0.0261634, -0.119598", \
                        "0.00771072, 0.00584016, -0.00049376, -0.0260571, -0.119491", \
                        "0.00758224, 0.00570976, -0.00062384, -0.0261837, -0.119615", \
                        "0.00754256, 0.005668, -0.00065984, -0.0262061, -0.119636");
                }
                rise_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0124051, 0.0143406, 0.0207675, 0.0463435, 0.0785427", \
                        "0.012379, 0.0143154, 0.0207437, 0.0463187, 0.0774794", \
                        "0.0123934, 0.0143302, 0.0207594, 0.0463277, 0.0736166", \
                        "0.0124224, 0.0143595, 0.0207885, 0.0463133, 0.060255", \
                        "0.0125982, 0.0145331, 0.0209629, 0.0459682, 0.0197253");
                }
                related_pin : "CLK";
            }
            max_capacitance : 0.1;
            max_transition : 4.31215;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.499693, 0.52546, 0.593616, 0.801115, 1.46853", \
                        "0.513291, 0.538884, 0.606871, 0.814408, 1.48183", \
                        "0.561227, 0.587092, 0.655086, 0.862682, 1.53014", \
                        "0.712853, 0.738606, 0.806772, 1.01474, 1.68227", \
                        "1.03434, 1.06024, 1.1286, 1.33678, 2.00442");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.902113, 0.949537, 1.10228, 1.70484, 3.89474", \
                        "0.915726, 0.962774, 1.11576, 1.71828, 3.90825", \
                        "0.963537, 1.0108, 1.16378, 1.7664, 3.95622", \
                        "1.11732, 1.16456, 1.31759, 1.92029, 4.1099", \
                        "1.44383, 1.4913, 1.64421, 2.24702, 4.4364");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0879033, 0.109295, 0.169535, 0.396516, 1.26942", \
                        "0.09053, 0.108421, 0.169687, 0.396192, 1.26929", \
                        "0.0880323, 0.108525, 0.169471, 0.396521, 1.26939", \
                        "0.0890795, 0.108377, 0.169804, 0.396632, 1.27014", \
                        "0.0894231, 0.110037, 0.170689, 0.397595, 1.27052");
                }
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.15303, 0.2114, 0.417384, 1.25325, 4.31195", \
                        "0.152359, 0.21178, 0.417508, 1.25311, 4.31213", \
                        "0.152566, 0.211788, 0.417392, 1.25377, 4.31215", \
                        "0.152328, 0.211456, 0.417426, 1.25381, 4.31133", \
                        "0.152863, 0.211466, 0.418009, 1.2572, 4.31108");
                }
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
