/*
 * avsync2_2 at ss_100C_1v60: ss models, 100 C, VPWR 1.6 V.
 * Written by avlint/charlib.py (python3 -m avlint.charlib); do not edit.
 * Netlist: RC-extracted layout (Magic extresist) avsync2_2.pex.spice; benches: benches/char_seq.spice, benches/char.toml.
 * avlint-inputs-sha256: dd07ca6a046480a20d7cd4b6ec8179fa04fca49b13e6dc96a0b23b6608c291ef
 * Tables: input slew 0.01, 0.04, 0.15, 0.5, 1.5 ns (20-80 %, driven as a linear ramp of slew / 0.6); output load 0.0005, 0.002, 0.007, 0.027, 0.1 pF.
 * Delays from 50 % of the input to 50 % of the output; internal energy per arc = energy from VPWR in the edge window less the leakage and less half C.VPWR^2 of the load (as the kit splits it).
 */
library ("avsync2_2__ss_100C_1v60") {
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
    cell ("avsync2_2") {
        leakage_power () {
            value : 0.10042832;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.08913392;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.10191136;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.12132304;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.10498912;
            when : "CLK&D&Q";
        }
        leakage_power () {
            value : 0.09180384;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.12805504;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : -0.1110288;
            when : "!CLK&D&Q";
        }
        area : 41.2896;
        cell_leakage_power : 0.07832698;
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
            capacitance : 0.001763109375;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.00176313125;
            internal_power () {
                fall_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0248054, 0.0247459, 0.0247016, 0.0245158, 0.0244579");
                }
                rise_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0207974, 0.0207995, 0.020649, 0.0206434, 0.0206248");
                }
            }
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0017630875;
        }
        pin ("D") {
            /*
             * setup/hold: pass = Q settles to the captured value with clk->Q at most 110 % of clk->Q with the constraint far from violated (kit violation_delay_degrade_pct 10); bisection to 2 ps; Q load 0.005 pF
             */
            capacitance : 0.005446903125;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.005460075;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00543373125;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.0214844, 0.244873, 0.602539", \
                        "-0.120117, 0.116699, 0.456055", \
                        "-0.266602, -0.00170898, 0.376709");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.0859375, 0.0861816, 0.463379", \
                        "-0.293457, -0.109131, 0.259521", \
                        "-0.566895, -0.356934, 0.0202637");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.00915527, -0.206909, -0.478271", \
                        "0.132568, -0.0992432, -0.371704", \
                        "0.278687, 0.013916, -0.338745");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.120483, -0.0366211, -0.305786", \
                        "0.331421, 0.153442, -0.119019", \
                        "0.607178, 0.397339, 0.0897217");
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
                    values("0.0099728, 0.00813184, 0.00190192, -0.023512, -0.11688", \
                        "0.00997584, 0.00813488, 0.00190432, -0.023509, -0.116877", \
                        "0.00994624, 0.0081056, 0.00187616, -0.0235357, -0.116902", \
                        "0.00987072, 0.00802624, 0.00178944, -0.0236211, -0.116983", \
                        "0.00979008, 0.00793888, 0.0016928, -0.0237099, -0.117057");
                }
                rise_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0132258, 0.0151771, 0.0216453, 0.0473666, 0.136802", \
                        "0.013211, 0.0151634, 0.0216317, 0.0473514, 0.13661", \
                        "0.0132016, 0.0151571, 0.0216315, 0.0473589, 0.135922", \
                        "0.0132184, 0.0151741, 0.0216493, 0.0473771, 0.132934", \
                        "0.0134158, 0.0153722, 0.0218475, 0.0475781, 0.115762");
                }
                related_pin : "CLK";
            }
            max_capacitance : 0.1;
            max_transition : 2.18274;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.501219, 0.521242, 0.571404, 0.706888, 1.07037", \
                        "0.515118, 0.534568, 0.584954, 0.720383, 1.08385", \
                        "0.562868, 0.582864, 0.632964, 0.768428, 1.13194", \
                        "0.708911, 0.728691, 0.778964, 0.914691, 1.27828", \
                        "0.988261, 1.00815, 1.05825, 1.19407, 1.55772");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.713647, 0.74017, 0.820605, 1.12406, 2.21869", \
                        "0.727348, 0.753934, 0.834259, 1.13773, 2.23218", \
                        "0.775517, 0.80214, 0.882704, 1.18621, 2.28108", \
                        "0.92428, 0.950842, 1.03136, 1.33487, 2.4295", \
                        "1.20619, 1.23277, 1.31316, 1.6169, 2.71108");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0870465, 0.0999119, 0.134671, 0.254238, 0.673845", \
                        "0.0883595, 0.0991141, 0.134037, 0.254301, 0.673686", \
                        "0.0861278, 0.0990444, 0.13449, 0.254431, 0.67388", \
                        "0.0863572, 0.0985047, 0.134483, 0.25496, 0.673758", \
                        "0.0865824, 0.0996294, 0.134516, 0.254965, 0.674622");
                }
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.100851, 0.129502, 0.228404, 0.643374, 2.1793", \
                        "0.10046, 0.129591, 0.228416, 0.6431, 2.18019", \
                        "0.100619, 0.12928, 0.228098, 0.64349, 2.18218", \
                        "0.10015, 0.129478, 0.228676, 0.643537, 2.18005", \
                        "0.101195, 0.129272, 0.228261, 0.645097, 2.18274");
                }
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
