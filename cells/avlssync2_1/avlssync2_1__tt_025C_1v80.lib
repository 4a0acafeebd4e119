/*
 * avlssync2_1 at tt_025C_1v80: tt models, 25 C, VPWR 1.8 V.
 * Written by avlint/charlib.py (python3 -m avlint.charlib); do not edit.
 * Netlist: RC-extracted layout (Magic extresist) avlssync2_1.pex.spice; benches: benches/char_seq.spice, benches/char.toml.
 * avlint-inputs-sha256: 1da1a63b0ff9e86257ea2f1030725c5f06860947cbf74cd6433a30288fbe3714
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
            value : 0.16313022;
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
            value : 0.2849598;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.2235546;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 28.87452;
            when : "!CLK&D&Q";
        }
        area : 68.816;
        cell_leakage_power : 14.5530578;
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
            capacitance : 0.001837844444;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.001840816667;
            internal_power () {
                fall_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0318638, 0.0317502, 0.0316256, 0.031511, 0.0319455");
                }
                rise_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0259132, 0.025888, 0.0257414, 0.0258016, 0.0262323");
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
            capacitance : 0.0057376;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.005774948571;
            input_voltage : "avlssync2_1_D";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.005700251429;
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
                    values("0.00970308, 0.00732888, -0.00070344, -0.0330725, -0.151329", \
                        "0.00971244, 0.0073386, -0.00069282, -0.0330617, -0.151317", \
                        "0.00969876, 0.00732492, -0.00070614, -0.0330737, -0.15133", \
                        "0.0095895, 0.00721638, -0.00080442, -0.0331569, -0.151409", \
                        "0.0095265, 0.00715032, -0.00085968, -0.0331855, -0.151425");
                }
                rise_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0886183, 0.091067, 0.0992045, 0.131702, 0.250089", \
                        "0.0886288, 0.0910784, 0.0992169, 0.131714, 0.250104", \
                        "0.088569, 0.0910211, 0.0991643, 0.131665, 0.250058", \
                        "0.0888277, 0.0912818, 0.0994293, 0.131929, 0.250318", \
                        "0.0890861, 0.0915419, 0.0996944, 0.132189, 0.250572");
                }
                related_pin : "CLK";
            }
            max_capacitance : 0.1;
            max_transition : 2.80658;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.25758, 0.273155, 0.314765, 0.442498, 0.853944", \
                        "0.266599, 0.282244, 0.323886, 0.451618, 0.863082", \
                        "0.307654, 0.323253, 0.364861, 0.492675, 0.904144", \
                        "0.408493, 0.424176, 0.465898, 0.593936, 1.00547", \
                        "0.532994, 0.548695, 0.590675, 0.718839, 1.13035");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.422346, 0.452346, 0.549758, 0.933501, 2.32492", \
                        "0.434018, 0.463955, 0.561387, 0.945173, 2.33659", \
                        "0.476137, 0.506224, 0.603705, 0.987539, 2.37906", \
                        "0.576989, 0.606911, 0.704407, 1.08826, 2.47967", \
                        "0.704445, 0.734371, 0.832086, 1.21597, 2.60703");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0529685, 0.0648041, 0.102671, 0.242495, 0.775212", \
                        "0.05251, 0.0647574, 0.102378, 0.24253, 0.775172", \
                        "0.0527245, 0.0648682, 0.102499, 0.242538, 0.775228", \
                        "0.0526504, 0.0652389, 0.10281, 0.24277, 0.77561", \
                        "0.0539576, 0.0655049, 0.103015, 0.243237, 0.77656");
                }
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0966223, 0.13584, 0.270557, 0.815667, 2.80647", \
                        "0.0965171, 0.13578, 0.270575, 0.815382, 2.80658", \
                        "0.0966837, 0.135743, 0.270524, 0.816977, 2.80631", \
                        "0.0968403, 0.135753, 0.270556, 0.815348, 2.80547", \
                        "0.0969129, 0.135875, 0.270625, 0.816302, 2.80568");
                }
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
