/*
 * avsync3_1 at tt_025C_1v80: tt models, 25 C, VPWR 1.8 V.
 * Written by avlint/charlib.py (python3 -m avlint.charlib); do not edit.
 * Netlist: RC-extracted layout (Magic extresist) avsync3_1.pex.spice; benches: benches/char_seq.spice, benches/char.toml.
 * avlint-inputs-sha256: cbf3d9bb3f014be257d09a439998be55bb9ab1044fc6aa6546546ede3377087a
 * Tables: input slew 0.01, 0.04, 0.15, 0.5, 1.5 ns (20-80 %, driven as a linear ramp of slew / 0.6); output load 0.0005, 0.002, 0.007, 0.027, 0.1 pF.
 * Delays from 50 % of the input to 50 % of the output; internal energy per arc = energy from VPWR in the edge window less the leakage and less half C.VPWR^2 of the load (as the kit splits it).
 */
library ("avsync3_1__tt_025C_1v80") {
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
    cell ("avsync3_1") {
        leakage_power () {
            value : 0.15609636;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.1444482;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.15165882;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.1445517;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.14520996;
            when : "CLK&D&Q";
        }
        leakage_power () {
            value : 0.1392759;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.1641492;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.04731822;
            when : "!CLK&D&Q";
        }
        area : 57.5552;
        cell_leakage_power : 0.136588545;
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
            capacitance : 0.00219835;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.002280494444;
            internal_power () {
                fall_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0434601, 0.0432389, 0.0430778, 0.0429395, 0.0437188");
                }
                rise_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0366242, 0.0366178, 0.036621, 0.0366757, 0.0373948");
                }
            }
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002116205556;
        }
        pin ("D") {
            /*
             * setup/hold: pass = Q settles to the captured value with clk->Q at most 110 % of clk->Q with the constraint far from violated (kit violation_delay_degrade_pct 10); bisection to 2 ps; Q load 0.005 pF
             */
            capacitance : 0.005586180556;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.005554972222;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.005617388889;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.00927734, 0.192383, 0.441406", \
                        "-0.0712891, 0.127686, 0.365723", \
                        "-0.0981445, 0.159424, 0.397461");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.0749512, 0.0715332, 0.207031", \
                        "-0.221436, -0.0432129, 0.125244", \
                        "-0.328857, -0.128662, 0.10083");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.00366211, -0.154175, -0.358521", \
                        "0.0776367, -0.116821, -0.30249", \
                        "0.104004, -0.153076, -0.366211");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.0974121, -0.0179443, -0.0245361", \
                        "0.245728, 0.0831299, 0.00622559", \
                        "0.354492, 0.161133, 0.00292969");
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
                    values("0.00965754, 0.00728478, -0.00074646, -0.0331148, -0.15137", \
                        "0.00965538, 0.00728298, -0.00074736, -0.033115, -0.15137", \
                        "0.00947448, 0.00710136, -0.00092808, -0.033295, -0.15155", \
                        "0.00948726, 0.00711396, -0.00090504, -0.0332557, -0.151506", \
                        "0.00940878, 0.00703242, -0.00097794, -0.0333032, -0.151539");
                }
                rise_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0158918, 0.0183375, 0.0264694, 0.0589464, 0.16184", \
                        "0.0158294, 0.0182752, 0.0264083, 0.0588865, 0.161331", \
                        "0.0157122, 0.0181598, 0.0262966, 0.0587761, 0.159455", \
                        "0.0159716, 0.0184198, 0.0265579, 0.0590357, 0.153589", \
                        "0.0162864, 0.0187358, 0.0268785, 0.0593523, 0.129751");
                }
                related_pin : "CLK";
            }
            max_capacitance : 0.1;
            max_transition : 2.80998;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.249454, 0.26517, 0.307096, 0.4355, 0.846683", \
                        "0.260719, 0.276516, 0.31848, 0.446885, 0.858043", \
                        "0.301928, 0.317702, 0.359613, 0.488163, 0.899351", \
                        "0.392416, 0.408218, 0.450246, 0.579082, 0.99032", \
                        "0.498884, 0.514715, 0.556927, 0.685828, 1.09702");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.484161, 0.514001, 0.611381, 0.995628, 2.38897", \
                        "0.495713, 0.525495, 0.622944, 1.00725, 2.40052", \
                        "0.538598, 0.568669, 0.666155, 1.05046, 2.44365", \
                        "0.632312, 0.662275, 0.759808, 1.14418, 2.53718", \
                        "0.742066, 0.77202, 0.869502, 1.25385, 2.6468");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0539449, 0.0656427, 0.103378, 0.243137, 0.776098", \
                        "0.0533222, 0.0654301, 0.10316, 0.24315, 0.776106", \
                        "0.0533999, 0.0655843, 0.103435, 0.243311, 0.776164", \
                        "0.0530233, 0.0657367, 0.103787, 0.243863, 0.776873", \
                        "0.0542872, 0.0663973, 0.104013, 0.244106, 0.776881");
                }
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0978027, 0.136649, 0.271437, 0.817347, 2.80998", \
                        "0.0979218, 0.136744, 0.271314, 0.818138, 2.80988", \
                        "0.0979783, 0.136517, 0.271253, 0.818781, 2.8089", \
                        "0.0980369, 0.136517, 0.271473, 0.819253, 2.80964", \
                        "0.0979198, 0.136653, 0.271438, 0.821126, 2.80884");
                }
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
