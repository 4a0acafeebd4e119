/*
 * avlssync2_1 at tt_025C_1v80: tt models, 25 C, VPWR 1.8 V.
 * Written by avlint/charlib.py (python3 -m avlint.charlib); do not edit.
 * Netlist: RC-extracted layout (Magic extresist) avlssync2_1.pex.spice; benches: benches/char_seq.spice, benches/char.toml.
 * avlint-inputs-sha256: 74a106667417b885a3fe3b855d1d188bb7552444feb89ae4580ff8f029f544d8
 * Tables: input slew 0.01, 0.04, 0.15, 0.5, 1.5 ns (20-80 %, driven as a linear ramp of slew / 0.6); output load 0.0005, 0.002, 0.007, 0.027, 0.1 pF.
 * Delays from 50 % of the input to 50 % of the output; internal energy per arc = energy from VPWR in the edge window less the leakage and less half C.VPWR^2 of the load (as the kit splits it).
 */
library ("avlssync2_1__tt_025C_1v80") {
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
    input_voltage ("avlssync2_1_D") {
        vil : 0.0;
        vih : 0.4375;
        vimin : 0.0;
        vimax : 1.8;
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
    cell ("avlssync2_1") {
        leakage_power () {
            value : 0.16313094;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 28.85796;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 28.87542;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.2817378;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 28.86318;
            when : "CLK&D&Q";
        }
        leakage_power () {
            value : 0.2814318;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.2239866;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 28.87002;
            when : "!CLK&D&Q";
        }
        area : 68.816;
        cell_leakage_power : 14.55210839;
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
            capacitance : 0.001837847222;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.001840822222;
            internal_power () {
                fall_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0318733, 0.0317597, 0.0316352, 0.0315205, 0.031955");
                }
                rise_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0259267, 0.0259015, 0.0257549, 0.0258151, 0.026246");
                }
            }
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001834872222;
        }
        pin ("D") {
            /*
             * setup/hold: pass = Q settles to the captured value with clk->Q at most 110 % of clk->Q with the constraint far from violated (kit violation_delay_degrade_pct 10); bisection to 2 ps; Q load 0.005 pF
             * D swings 0 to 0.4375 V at this corner (cell.toml [swing]), not to VPWR 1.8 V; its thresholds are percentages of 0.4375 V.
             */
            capacitance : 0.00573752;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.005774765714;
            input_voltage : "avlssync2_1_D";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.005700274286;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("6.90436, 7.1037, 7.54309", \
                        "6.81311, 7.01526, 7.45184", \
                        "6.7724, 6.97455, 7.41254");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("56.4012, 56.7185, 57.4036", \
                        "56.2609, 56.595, 57.2702", \
                        "56.1598, 56.4953, 57.1719");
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
                    values("0.0097281, 0.00735372, -0.00067932, -0.0330487, -0.151305", \
                        "0.00973746, 0.00736344, -0.00066888, -0.0330377, -0.151294", \
                        "0.00972396, 0.00734976, -0.00068166, -0.0330496, -0.151306", \
                        "0.00961488, 0.0072414, -0.00077994, -0.0331328, -0.151385", \
                        "0.0095499, 0.00717336, -0.00083718, -0.033163, -0.151403");
                }
                rise_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0168075, 0.0143775, 0.0062775, -0.0261223, -0.144382", \
                        "0.0168181, 0.0143881, 0.00628812, -0.0261117, -0.144372", \
                        "0.0168136, 0.0143836, 0.00628362, -0.0261162, -0.144376", \
                        "0.0169378, 0.0145078, 0.00640782, -0.025992, -0.144252", \
                        "0.0172235, 0.0147937, 0.00669366, -0.0257063, -0.143966");
                }
                related_pin : "CLK";
            }
            max_capacitance : 0.1;
            max_transition : 2.80653;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.257592, 0.273169, 0.314784, 0.442527, 0.853975", \
                        "0.266612, 0.282259, 0.323907, 0.451649, 0.863114", \
                        "0.307666, 0.323268, 0.364883, 0.492705, 0.904173", \
                        "0.408493, 0.424178, 0.465903, 0.593949, 1.00549", \
                        "0.53298, 0.548707, 0.590662, 0.718827, 1.13034");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("200.416, 200.446, 200.544, 200.928, 202.32", \
                        "200.427, 200.457, 200.555, 200.94, 202.331", \
                        "200.47, 200.5, 200.598, 200.982, 202.374", \
                        "200.571, 200.601, 200.699, 201.084, 202.475", \
                        "200.702, 200.732, 200.83, 201.214, 202.606");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0529849, 0.064818, 0.102683, 0.242479, 0.775216", \
                        "0.0525174, 0.0647711, 0.102411, 0.242542, 0.775173", \
                        "0.0527345, 0.0648904, 0.102514, 0.242559, 0.775216", \
                        "0.0526581, 0.0652317, 0.102826, 0.242774, 0.775447", \
                        "0.0541866, 0.0654974, 0.103014, 0.243224, 0.776528");
                }
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.096856, 0.136111, 0.27114, 0.815668, 2.80653", \
                        "0.0967746, 0.136155, 0.271083, 0.815289, 2.80653", \
                        "0.0967145, 0.136147, 0.271098, 0.817743, 2.80595", \
                        "0.096965, 0.136238, 0.271978, 0.816132, 2.80591", \
                        "0.0968218, 0.136119, 0.271332, 0.818671, 2.80498");
                }
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
