/*
 * avsync2_1 at tt_025C_1v80: tt models, 25 C, VPWR 1.8 V.
 * Written by avlint/charlib.py (python3 -m avlint.charlib); do not edit.
 * Netlist: RC-extracted layout (Magic extresist) avsync2_1.pex.spice; benches: benches/char_seq.spice, benches/char.toml.
 * avlint-inputs-sha256: 8bfc3e845f1a36a2843fb6096dc6fac328b1eba4e1d62f1c5ffc222f9cf182bc
 * Tables: input slew 0.01, 0.04, 0.15, 0.5, 1.5 ns (20-80 %, driven as a linear ramp of slew / 0.6); output load 0.0005, 0.002, 0.007, 0.027, 0.1 pF.
 * Delays from 50 % of the input to 50 % of the output; internal energy per arc = energy from VPWR in the edge window less the leakage and less half C.VPWR^2 of the load (as the kit splits it).
 */
library ("avsync2_1__tt_025C_1v80") {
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
    cell ("avsync2_1") {
        leakage_power () {
            value : 0.1046718;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.09734436;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.08770374;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.09611064;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.10054998;
            when : "CLK&D&Q";
        }
        leakage_power () {
            value : 0.09891486;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.11349036;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : -0.15729948;
            when : "!CLK&D&Q";
        }
        area : 41.2896;
        cell_leakage_power : 0.0676857825;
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
            capacitance : 0.001807019444;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.001807888889;
            internal_power () {
                fall_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0313483, 0.0312095, 0.031117, 0.0309895, 0.0314246");
                }
                rise_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0259875, 0.0259781, 0.0258129, 0.0258892, 0.026339");
                }
            }
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00180615;
        }
        pin ("D") {
            /*
             * setup/hold: pass = Q settles to the captured value with clk->Q at most 110 % of clk->Q with the constraint far from violated (kit violation_delay_degrade_pct 10); bisection to 2 ps; Q load 0.005 pF
             */
            capacitance : 0.005580219444;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.005553327778;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.005607111111;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.00805664, 0.191162, 0.438965", \
                        "-0.0786133, 0.121582, 0.355957", \
                        "-0.118896, 0.138672, 0.37793");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.0578613, 0.0837402, 0.208252", \
                        "-0.205566, -0.0371094, 0.121582", \
                        "-0.322754, -0.128662, 0.088623");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.00146484, -0.150879, -0.349731", \
                        "0.0853271, -0.109131, -0.290405", \
                        "0.122681, -0.134399, -0.347534");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.0787354, -0.0256348, -0.0366211", \
                        "0.229248, 0.0765381, 0.00512695", \
                        "0.348999, 0.16333, 0.0128174");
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
                    values("0.00965322, 0.0072828, -0.00073908, -0.0330946, -0.151344", \
                        "0.00963144, 0.00726246, -0.00075798, -0.0331126, -0.151362", \
                        "0.00963648, 0.00726624, -0.00075456, -0.0331088, -0.151358", \
                        "0.00952596, 0.00715482, -0.00086004, -0.0332005, -0.151445", \
                        "0.00944982, 0.00707382, -0.00093402, -0.0332523, -0.151484");
                }
                rise_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.014621, 0.0170726, 0.0252153, 0.0577166, 0.161198", \
                        "0.0146165, 0.017069, 0.0252128, 0.0577154, 0.160768", \
                        "0.0146335, 0.0170872, 0.0252333, 0.0577368, 0.159103", \
                        "0.0147429, 0.0171988, 0.025349, 0.0578509, 0.153232", \
                        "0.0150232, 0.0174803, 0.0256352, 0.0581314, 0.129698");
                }
                related_pin : "CLK";
            }
            max_capacitance : 0.1;
            max_transition : 2.81595;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.257439, 0.273203, 0.315322, 0.44442, 0.859516", \
                        "0.268498, 0.284297, 0.326364, 0.455474, 0.870591", \
                        "0.310282, 0.325943, 0.368012, 0.497151, 0.912243", \
                        "0.406948, 0.422737, 0.464852, 0.594137, 1.00924", \
                        "0.529261, 0.545062, 0.587318, 0.716653, 1.13172");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.423458, 0.453547, 0.551279, 0.935965, 2.33202", \
                        "0.434916, 0.464971, 0.562718, 0.947436, 2.34349", \
                        "0.477081, 0.507234, 0.604988, 0.989725, 2.38575", \
                        "0.575871, 0.605916, 0.703713, 1.08844, 2.48439", \
                        "0.699323, 0.729538, 0.827365, 1.21213, 2.60777");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0539741, 0.066126, 0.103951, 0.24519, 0.78192", \
                        "0.0538037, 0.0659467, 0.104108, 0.245163, 0.78216", \
                        "0.0530921, 0.0659551, 0.103753, 0.245266, 0.782231", \
                        "0.0534214, 0.0662539, 0.104086, 0.245484, 0.78197", \
                        "0.0545848, 0.0664427, 0.104332, 0.245757, 0.783093");
                }
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0983368, 0.137459, 0.272481, 0.818016, 2.81595", \
                        "0.0982097, 0.137443, 0.272268, 0.817951, 2.81588", \
                        "0.0982252, 0.137482, 0.272363, 0.820913, 2.81505", \
                        "0.0982172, 0.137436, 0.27227, 0.819535, 2.81555", \
                        "0.0982297, 0.137344, 0.272608, 0.821468, 2.81432");
                }
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
