/*
 * avls_conv_1 at tt_025C_1v80: tt models, 25 C, VPWR 1.8 V.
 * Written by avlint/charlib.py (python3 -m avlint.charlib); do not edit.
 * Netlist: RC-extracted layout (Magic extresist) avls_conv_1.pex.spice; benches: benches/char_comb.spice, benches/char.toml.
 * avlint-inputs-sha256: 734b57e959bc4286529938d7dbd5ed87d7e683dd2dbebba4739d0623e20f78b1
 * Tables: input slew 0.01, 0.04, 0.15, 0.5, 1.5 ns (20-80 %, driven as a linear ramp of slew / 0.6); output load 0.0005, 0.002, 0.007, 0.027, 0.1 pF.
 * Delays from 50 % of the input to 50 % of the output; internal energy per arc = energy from VPWR in the edge window less the leakage and less half C.VPWR^2 of the load (as the kit splits it).
 * Input A swings 0 to 0.9 V (reduced swing, cell.toml [swing] tt_025C_1v80); its thresholds are percentages of 0.9 V.  Leakage 'A' is with A at 0.9 V.
 */
library ("avls_conv_1__tt_025C_1v80") {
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
    input_voltage ("avls_conv_1_A") {
        vil : 0.0;
        vih : 0.9;
        vimin : 0.0;
        vimax : 1.8;
    }
    output_voltage ("avls_conv_1_X") {
        vol : 0.0;
        voh : 1.8;
        vomin : 0.0;
        vomax : 1.8;
    }
    lu_table_template ("del_1_5_5") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1.0, 2.0, 3.0, 4.0, 5.0");
        index_2("1.0, 2.0, 3.0, 4.0, 5.0");
    }
    power_lut_template ("power_outputs_5_5") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1.0, 2.0, 3.0, 4.0, 5.0");
        index_2("1.0, 2.0, 3.0, 4.0, 5.0");
    }
    cell ("avls_conv_1") {
        leakage_power () {
            value : 2450.718;
            when : "A";
        }
        leakage_power () {
            value : 0.009334368;
            when : "!A";
        }
        area : 8.7584;
        cell_leakage_power : 1225.363667;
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
        pin ("A") {
            /*
             * A swings 0 to 0.9 V at this corner (cell.toml [swing]), not to VPWR 1.8 V: delays start at 50 % of 0.9 V and the slew index is the 20-80 % time of that swing.
             */
            capacitance : 0.002239533333;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.002237422222;
            input_voltage : "avls_conv_1_A";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002241644444;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            output_voltage : "avls_conv_1_X";
            internal_power () {
                fall_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.00937944, 0.00707413, -0.000862629, -0.0331581, -0.151384", \
                        "0.0093737, 0.00706671, -0.000859209, -0.0331352, -0.151352", \
                        "0.00937707, 0.00703098, -0.000895839, -0.0331071, -0.151282", \
                        "0.00981817, 0.00740524, -0.000587931, -0.0327818, -0.150907", \
                        "0.0116536, 0.00913144, 0.000996393, -0.0312925, -0.149411");
                }
                rise_power ("power_outputs_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0063342, 0.0087444, 0.0168138, 0.0489852, 0.165865", \
                        "0.0060642, 0.0084762, 0.0165474, 0.048726, 0.165613", \
                        "0.0055368, 0.007947, 0.0160182, 0.0481968, 0.165091", \
                        "0.0045522, 0.0069624, 0.0150282, 0.0471816, 0.164027", \
                        "0.0025848, 0.0049644, 0.0129546, 0.0450108, 0.161635");
                }
                related_pin : "A";
            }
            max_capacitance : 0.1;
            max_transition : 1.4112;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0930757, 0.10411, 0.130615, 0.209955, 0.476422", \
                        "0.0968408, 0.107889, 0.134377, 0.213752, 0.480246", \
                        "0.104678, 0.116688, 0.144278, 0.224298, 0.490896", \
                        "0.0211481, 0.0379669, 0.0742175, 0.163091, 0.432259", \
                        "-0.411849, -0.388448, -0.337716, -0.227811, 0.0469515");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.229117, 0.255499, 0.316349, 0.510551, 1.21302", \
                        "0.245762, 0.272043, 0.332958, 0.527269, 1.2298", \
                        "0.315068, 0.341472, 0.402338, 0.596595, 1.2992", \
                        "0.551078, 0.577541, 0.638195, 0.832281, 1.53496", \
                        "1.23833, 1.2666, 1.32881, 1.52248, 2.22486");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0252382, 0.0324827, 0.0558289, 0.147353, 0.500228", \
                        "0.0244972, 0.0324028, 0.0557766, 0.147414, 0.500208", \
                        "0.0279635, 0.0352661, 0.0578934, 0.148253, 0.500227", \
                        "0.0459164, 0.0540697, 0.07601, 0.158531, 0.50272", \
                        "0.0710331, 0.0831476, 0.109063, 0.185457, 0.509806");
                }
                rise_transition ("del_1_5_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.007, 0.027, 0.1");
                    values("0.0627533, 0.0820375, 0.13706, 0.39781, 1.40896", \
                        "0.062518, 0.0819406, 0.137456, 0.397745, 1.40788", \
                        "0.063133, 0.0823602, 0.137595, 0.397498, 1.4087", \
                        "0.0643457, 0.0828127, 0.137763, 0.399441, 1.40728", \
                        "0.0708164, 0.0884878, 0.140237, 0.400152, 1.4112");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
