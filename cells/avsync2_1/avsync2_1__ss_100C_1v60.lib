/*
 * avsync2_1 at ss_100C_1v60: ss models, 100 C, VPWR 1.6 V.
 * Written by avlint/charlib.py (python3 -m avlint.charlib); do not edit.
 * Netlist: RC-extracted layout (Magic extresist) avsync2_1.pex.spice; benches: benches/char_seq.spice, benches/char.toml.
 * avlint-inputs-sha256: 3099d26c87c2ad3f2711b3f92ae965c3217c68e7f740f5fdac803ce2078acea5
 * Tables: input slew 0.01, 0.04, 0.15, 0.5, 1.5 ns (20-80 %, driven as a linear ramp of slew / 0.6); output load 0.0005, 0.002, 0.007, 0.027, 0.1 pF.
 * Delays from 50 % of the input to 50 % of the output; internal energy per arc = energy from VPWR in the edge window less the leakage and less half C.VPWR^2 of the load (as the kit splits it).
 */
library ("avsync2_1__ss_100C_1v60") {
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
    cell ("avsync2_1") {
        leakage_power () {
            value : 0.097412;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.08601248;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.09897104;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.11830448;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.1026704;
            when : "CLK&D&Q";
        }
        leakage_power () {
            value : 0.08953008;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.13186608;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : -0.2638368;
            when : "!CLK&D&Q";
        }
        area : 41.2896;
        cell_leakage_power : 0.05761622;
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
            capacitance : 0.0017638875;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0017643875;
            internal_power () {
                fall_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0246443, 0.0245845, 0.0245389, 0.0243563, 0.0242894");
                }
                rise_power ("power_inputs_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0206237, 0.0206254, 0.0204754, 0.0204702, 0.0204533");
                }
            }
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0017633875;
        }
        pin ("D") {
            /*
             * setup/hold: pass = Q settles to the captured value with clk->Q at most 110 % of clk->Q with the constraint far from violated (kit violation_delay_degrade_pct 10); bisection to 2 ps; Q load 0.005 pF
             */
            capacitance : 0.005447040625;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0054602;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00543388125;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.0214844, 0.246094, 0.60498", \
                        "-0.118896, 0.116699, 0.456055", \
                        "-0.265381, -0.000488281, 0.375488");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.0847168, 0.0874023, 0.4646", \
                        "-0.292236, -0.109131, 0.260742", \
                        "-0.564453, -0.355713, 0.0227051");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.0102539, -0.208008, -0.480469", \
                        "0.13147, -0.0992432, -0.370605", \
                        "0.277588, 0.0128174, -0.338745");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.118286, -0.0377197, -0.307983", \
                        "0.329224, 0.152344, -0.119019", \
                        "0.603882, 0.397339, 0.0875244");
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
                    values("0.00768912, 0.00581904, -0.0005152, -0.0260781, -0.119511", \
                        "0.00769344, 0.00582368, -0.00051056, -0.0260738, -0.119506", \
                        "0.00767072, 0.00580112, -0.00053264, -0.0260949, -0.119525", \
                        "0.00760512, 0.00573344, -0.00059968, -0.026157, -0.119585", \
                        "0.00752304, 0.00564912, -0.00067968, -0.0262243, -0.119649");
                }
                rise_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.011393, 0.0133309, 0.0197626, 0.045355, 0.0820928", \
                        "0.0113781, 0.0133166, 0.0197493, 0.045341, 0.0810944", \
                        "0.0113803, 0.0133194, 0.0197536, 0.0453406, 0.0774138", \
                        "0.0113968, 0.0133362, 0.0197706, 0.0453267, 0.064829", \
                        "0.0115982, 0.0135395, 0.0199738, 0.0452024, 0.0271595");
                }
                related_pin : "CLK";
            }
            max_capacitance : 0.1;
            max_transition : 4.31725;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.4452, 0.470835, 0.539126, 0.747791, 1.4215", \
                        "0.458939, 0.484523, 0.552737, 0.761335, 1.43504", \
                        "0.506981, 0.532698, 0.600846, 0.809548, 1.48329", \
                        "0.652776, 0.678515, 0.746954, 0.955995, 1.62972", \
                        "0.931843, 0.957333, 1.02591, 1.23505, 1.90888");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.72103, 0.768331, 0.921044, 1.52389, 3.71704", \
                        "0.73456, 0.781689, 0.934646, 1.53745, 3.73056", \
                        "0.782824, 0.830157, 0.983173, 1.58599, 3.77888", \
                        "0.931031, 0.978434, 1.13133, 1.73432, 3.92708", \
                        "1.21231, 1.25934, 1.41251, 2.01553, 4.20828");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0890045, 0.108849, 0.170151, 0.39976, 1.27666", \
                        "0.0891, 0.108561, 0.170078, 0.399605, 1.27642", \
                        "0.0881414, 0.109175, 0.170003, 0.399433, 1.27775", \
                        "0.0892412, 0.10878, 0.17068, 0.400063, 1.2766", \
                        "0.0914663, 0.109601, 0.171068, 0.40071, 1.27864");
                }
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.152376, 0.211617, 0.4176, 1.25512, 4.31711", \
                        "0.152278, 0.21149, 0.417709, 1.25521, 4.31712", \
                        "0.152491, 0.211801, 0.417797, 1.25457, 4.3171", \
                        "0.151986, 0.211707, 0.417611, 1.25534, 4.31717", \
                        "0.152154, 0.211926, 0.418201, 1.25887, 4.31725");
                }
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
