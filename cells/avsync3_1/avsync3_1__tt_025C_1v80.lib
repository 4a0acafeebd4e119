/*
 * avsync3_1 at tt_025C_1v80: tt models, 25 C, VPWR 1.8 V.
 * Written by avlint/charlib.py (python3 -m avlint.charlib); do not edit.
 * Netlist: RC-extracted layout (Magic extresist) avsync3_1.pex.spice; benches: benches/char_seq.spice, benches/char.toml.
 * avlint-inputs-sha256: 84e2876a03a041ccb6660c8c4b5cd47ddb94320bc11bcd535e0290f55e755d62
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
            value : 0.1578762;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.14611464;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.15214266;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.14458356;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.14685552;
            when : "CLK&D&Q";
        }
        leakage_power () {
            value : 0.14086368;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.16435242;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.08925588;
            when : "!CLK&D&Q";
        }
        area : 57.5552;
        cell_leakage_power : 0.14275557;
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
            capacitance : 0.001805111111;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.001809311111;
            internal_power () {
                fall_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0421342, 0.042026, 0.0419445, 0.0417884, 0.0421625");
                }
                rise_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0367214, 0.0367355, 0.0366178, 0.0367623, 0.0371601");
                }
            }
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001800911111;
        }
        pin ("D") {
            /*
             * setup/hold: pass = Q settles to the captured value with clk->Q at most 110 % of clk->Q with the constraint far from violated (kit violation_delay_degrade_pct 10); bisection to 2 ps; Q load 0.005 pF
             */
            capacitance : 0.005579963889;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.005553538889;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.005606388889;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.00292969, 0.176514, 0.421875", \
                        "-0.112793, 0.097168, 0.330322", \
                        "-0.184814, 0.0837402, 0.336426");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.116455, 0.0385742, 0.183838", \
                        "-0.284912, -0.101807, 0.0825195", \
                        "-0.441162, -0.234863, 0.00561523");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.00842285, -0.145386, -0.34314", \
                        "0.119385, -0.0871582, -0.272827", \
                        "0.189697, -0.0794678, -0.311279");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.13916, 0.00622559, -0.0157471", \
                        "0.30835, 0.136963, 0.0435791", \
                        "0.466553, 0.266602, 0.0897217");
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
                    values("0.00956718, 0.00719316, -0.00083178, -0.033192, -0.151444", \
                        "0.00956934, 0.00719658, -0.00082692, -0.0331861, -0.151438", \
                        "0.00954252, 0.00717102, -0.0008532, -0.0332095, -0.151461", \
                        "0.00946116, 0.00708768, -0.00092808, -0.0332712, -0.151517", \
                        "0.00941634, 0.00703908, -0.0009693, -0.0332881, -0.151523");
                }
                rise_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0160015, 0.0184462, 0.0265774, 0.0590504, 0.161413", \
                        "0.0159529, 0.0183998, 0.0265349, 0.0590116, 0.160915", \
                        "0.0159768, 0.0184244, 0.0265617, 0.0590396, 0.159116", \
                        "0.0160724, 0.0185218, 0.0266614, 0.0591381, 0.152497", \
                        "0.0164068, 0.0188582, 0.0270031, 0.0594713, 0.125781");
                }
                related_pin : "CLK";
            }
            max_capacitance : 0.1;
            max_transition : 2.81009;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.288802, 0.304606, 0.346721, 0.475438, 0.886655", \
                        "0.30049, 0.316332, 0.358417, 0.487078, 0.898284", \
                        "0.342991, 0.358735, 0.400807, 0.529511, 0.940729", \
                        "0.45451, 0.470393, 0.512542, 0.641405, 1.05262", \
                        "0.611238, 0.627305, 0.669738, 0.798778, 1.20998");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.527732, 0.557532, 0.654921, 1.03912, 2.43227", \
                        "0.538758, 0.568759, 0.666217, 1.05047, 2.44367", \
                        "0.582234, 0.612258, 0.709796, 1.09406, 2.48727", \
                        "0.696557, 0.726469, 0.823967, 1.20829, 2.6014", \
                        "0.857699, 0.887499, 0.985225, 1.36939, 2.76232");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0542242, 0.0664602, 0.103692, 0.243579, 0.776399", \
                        "0.0538824, 0.066077, 0.103775, 0.243679, 0.776171", \
                        "0.0537062, 0.0659249, 0.103705, 0.243579, 0.777098", \
                        "0.0541085, 0.0658612, 0.103656, 0.243828, 0.776975", \
                        "0.055285, 0.0671156, 0.104469, 0.244135, 0.777341");
                }
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0982636, 0.136666, 0.271376, 0.81635, 2.80883", \
                        "0.0979924, 0.136667, 0.271279, 0.816017, 2.80842", \
                        "0.0977477, 0.136614, 0.271408, 0.816112, 2.80829", \
                        "0.098026, 0.136608, 0.271442, 0.818091, 2.80972", \
                        "0.0982662, 0.136859, 0.27174, 0.821448, 2.81009");
                }
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
