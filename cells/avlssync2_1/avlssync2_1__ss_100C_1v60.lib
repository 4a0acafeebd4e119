/*
 * avlssync2_1 at ss_100C_1v60: ss models, 100 C, VPWR 1.6 V.
 * Written by avlint/charlib.py (python3 -m avlint.charlib); do not edit.
 * Netlist: RC-extracted layout (Magic extresist) avlssync2_1.pex.spice; benches: benches/char_seq.spice, benches/char.toml.
 * avlint-inputs-sha256: 281af29d31973023bc4895ea22ef7241b7a7f1d161aa0b3e0aaca49b21bb2bb5
 * Tables: input slew 0.01, 0.04, 0.15, 0.5, 1.5 ns (20-80 %, driven as a linear ramp of slew / 0.6); output load 0.0005, 0.002, 0.007, 0.027, 0.1 pF.
 * Delays from 50 % of the input to 50 % of the output; internal energy per arc = energy from VPWR in the edge window less the leakage and less half C.VPWR^2 of the load (as the kit splits it).
 */
library ("avlssync2_1__ss_100C_1v60") {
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
    input_voltage ("avlssync2_1_D") {
        vil : 0.0;
        vih : 0.4125;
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
    cell ("avlssync2_1") {
        leakage_power () {
            value : 0.230768;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 9.915152;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 9.94224;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.3526576;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 9.923792;
            when : "CLK&D&Q";
        }
        leakage_power () {
            value : 0.3439936;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.2797008;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 9.923056;
            when : "!CLK&D&Q";
        }
        area : 68.816;
        cell_leakage_power : 5.11392;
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
            capacitance : 0.00178975625;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.00178951875;
            internal_power () {
                fall_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0250787, 0.0250371, 0.0249701, 0.0247978, 0.0247453");
                }
                rise_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0206147, 0.0206102, 0.0204547, 0.0204322, 0.0204046");
                }
            }
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00178999375;
        }
        pin ("D") {
            /*
             * setup/hold: pass = Q settles to the captured value with clk->Q at most 110 % of clk->Q with the constraint far from violated (kit violation_delay_degrade_pct 10); bisection to 2 ps; Q load 0.005 pF
             * D swings 0 to 0.4125 V at this corner (cell.toml [swing]), not to VPWR 1.6 V; its thresholds are percentages of 0.4125 V.
             */
            capacitance : 0.00562169697;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.005633260606;
            input_voltage : "avlssync2_1_D";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.005610133333;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("25.7168, 25.9063, 26.3303", \
                        "25.5708, 25.7659, 26.1829", \
                        "25.422, 25.6157, 26.0369");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("73.2975, 73.5965, 74.2366", \
                        "73.0953, 73.4098, 74.0401", \
                        "72.8441, 73.1557, 73.7888");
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
                    values("0.00779792, 0.00592592, -0.00041632, -0.025992, -0.119431", \
                        "0.00779376, 0.00592224, -0.00041936, -0.0259949, -0.119434", \
                        "0.00776304, 0.00589168, -0.00044912, -0.0260222, -0.11946", \
                        "0.00770896, 0.00583632, -0.0005016, -0.0260691, -0.119505", \
                        "0.00762464, 0.0057504, -0.00058096, -0.0261323, -0.119562");
                }
                rise_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0119568, 0.0100366, 0.0036368, -0.021963, -0.115403", \
                        "0.0119602, 0.01004, 0.00364016, -0.0219598, -0.1154", \
                        "0.0119752, 0.0100552, 0.0036552, -0.0219448, -0.115385", \
                        "0.0120082, 0.0100882, 0.00368832, -0.0219117, -0.115352", \
                        "0.0121565, 0.0102365, 0.00383664, -0.0217634, -0.115203");
                }
                related_pin : "CLK";
            }
            max_capacitance : 0.1;
            max_transition : 4.30796;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.444774, 0.470069, 0.537434, 0.743685, 1.41158", \
                        "0.455696, 0.481079, 0.548335, 0.754561, 1.42243", \
                        "0.502192, 0.52771, 0.595055, 0.801426, 1.46935", \
                        "0.653903, 0.679357, 0.746942, 0.953656, 1.62166", \
                        "0.935113, 0.9605, 1.02846, 1.23544, 1.90356");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("200.71, 200.758, 200.911, 201.514, 203.701", \
                        "200.724, 200.771, 200.925, 201.527, 203.715", \
                        "200.772, 200.82, 200.974, 201.576, 203.764", \
                        "200.922, 200.97, 201.123, 201.726, 203.913", \
                        "201.211, 201.259, 201.412, 202.015, 204.203");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0872722, 0.10655, 0.167693, 0.395301, 1.26776", \
                        "0.0873355, 0.10602, 0.167397, 0.395306, 1.26736", \
                        "0.0865007, 0.107187, 0.167569, 0.395179, 1.26874", \
                        "0.08714, 0.107184, 0.168314, 0.395512, 1.26797", \
                        "0.0890397, 0.108355, 0.168747, 0.396405, 1.26933");
                }
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.15147, 0.211282, 0.416954, 1.25176, 4.30796", \
                        "0.151313, 0.210792, 0.417124, 1.25213, 4.30781", \
                        "0.151307, 0.211079, 0.417164, 1.25157, 4.30673", \
                        "0.151172, 0.211199, 0.417055, 1.25147, 4.30786", \
                        "0.151206, 0.211154, 0.417513, 1.25414, 4.30722");
                }
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
