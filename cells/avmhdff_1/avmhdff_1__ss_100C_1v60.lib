/*
 * avmhdff_1 at ss_100C_1v60: ss models, 100 C, VPWR 1.6 V.
 * Written by avlint/charlib.py (python3 -m avlint.charlib); do not edit.
 * Netlist: RC-extracted layout (Magic extresist) avmhdff_1.pex.spice; benches: benches/char_seq.spice, benches/char.toml.
 * avlint-inputs-sha256: d0f05760d269b82ba1beb7de4c465874d312665992f70a59b99697bd51b0b976
 * Tables: input slew 0.01, 0.04, 0.15, 0.5, 1.5 ns (20-80 %, driven as a linear ramp of slew / 0.6); output load 0.0005, 0.002, 0.007, 0.027, 0.1 pF.
 * Delays from 50 % of the input to 50 % of the output; internal energy per arc = energy from VPWR in the edge window less the leakage and less half C.VPWR^2 of the load (as the kit splits it).
 */
library ("avmhdff_1__ss_100C_1v60") {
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
    cell ("avmhdff_1") {
        leakage_power () {
            value : 0.06107904;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.05374032;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.05988672;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.08000768;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.07269648;
            when : "CLK&D&Q";
        }
        leakage_power () {
            value : 0.06132672;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.09083536;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : -0.05185216;
            when : "!CLK&D&Q";
        }
        area : 26.2752;
        cell_leakage_power : 0.05346502;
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
            capacitance : 0.001757284375;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.001762925;
            internal_power () {
                fall_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0163936, 0.0163109, 0.0162493, 0.0160658, 0.0160323");
                }
                rise_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0123863, 0.0123803, 0.0122074, 0.0121469, 0.0121369");
                }
            }
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00175164375;
        }
        pin ("D") {
            /*
             * setup/hold: pass = Q settles to the captured value with clk->Q at most 110 % of clk->Q with the constraint far from violated (kit violation_delay_degrade_pct 10); bisection to 2 ps; Q load 0.005 pF
             */
            capacitance : 0.007524;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0080966875;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0069513125;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.150879, 0.387695, 0.918701", \
                        "0.00439453, 0.233887, 0.74292", \
                        "-0.0871582, 0.1521, 0.62085");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.0300293, 0.237549, 0.647705", \
                        "-0.127441, 0.0471191, 0.445068", \
                        "-0.314209, -0.143311, 0.249756");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.0388184, -0.226685, -0.481567", \
                        "0.0622559, -0.151978, -0.42334", \
                        "0.144653, -0.0970459, -0.445312");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.100708, 0.29187, 0.862061", \
                        "0.278687, 0.37207, 0.880737", \
                        "0.478638, 0.409424, 0.829102");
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
                    values("0.00760166, 0.00573456, -0.000596304, -0.0261528, -0.119302", \
                        "0.00763733, 0.00576978, -0.000561232, -0.0261182, -0.119222", \
                        "0.0075912, 0.00572298, -0.000607856, -0.0261647, -0.119092", \
                        "0.0074939, 0.00562336, -0.00070704, -0.0262599, -0.118561", \
                        "0.00737702, 0.0055036, -0.00082536, -0.0263666, -0.116288");
                }
                rise_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0103433, 0.0122862, 0.018728, 0.0443395, 0.0862708", \
                        "0.0103296, 0.0122728, 0.0187154, 0.0443263, 0.0853585", \
                        "0.0103328, 0.0122764, 0.0187201, 0.0443264, 0.0818898", \
                        "0.0103641, 0.0123085, 0.0187536, 0.044339, 0.0704851", \
                        "0.0104529, 0.0123982, 0.0188436, 0.0442468, 0.0361671");
                }
                related_pin : "CLK";
            }
            max_capacitance : 0.1;
            max_transition : 4.29732;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.396353, 0.421788, 0.489083, 0.695507, 1.35259", \
                        "0.410107, 0.435605, 0.502972, 0.709391, 1.36648", \
                        "0.457163, 0.482748, 0.550117, 0.756523, 1.41359", \
                        "0.587158, 0.612712, 0.680041, 0.886413, 1.54346", \
                        "0.808874, 0.834409, 0.901735, 1.10808, 1.76513");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.534604, 0.581417, 0.732949, 1.33297, 3.51637", \
                        "0.547305, 0.593872, 0.745557, 1.34559, 3.52907", \
                        "0.596494, 0.643117, 0.794838, 1.395, 3.57854", \
                        "0.728465, 0.775229, 0.926901, 1.5269, 3.71012", \
                        "0.951903, 0.998596, 1.15029, 1.75037, 3.93351");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0862481, 0.107164, 0.166634, 0.395114, 1.26676", \
                        "0.0875823, 0.106745, 0.167055, 0.395253, 1.26766", \
                        "0.0867367, 0.106712, 0.166857, 0.395189, 1.26876", \
                        "0.0868542, 0.106951, 0.16725, 0.39534, 1.26915", \
                        "0.0880322, 0.106533, 0.167376, 0.395458, 1.26917");
                }
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.146531, 0.20576, 0.411806, 1.24687, 4.2973", \
                        "0.146538, 0.206317, 0.411764, 1.24702, 4.29731", \
                        "0.146151, 0.206477, 0.41174, 1.24661, 4.29726", \
                        "0.14649, 0.206122, 0.411655, 1.24763, 4.29727", \
                        "0.146851, 0.206208, 0.413259, 1.24999, 4.29732");
                }
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
