/* shale_ss_100C_1v60: sh_clkdrv, sh_dffr and sh_dffsr at process ss, 1.60 V, 100 C.
   Written by char/liberty.tcl from build/char; do not edit. */
library ("shale_ss_100C_1v60") {
    technology ("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0000000000, "pf");
    revision : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_output_pin_cap : 0.0000000000;
    default_leakage_power_density : 0.0000000000;
    default_max_transition : 1.0000000000;
    default_operating_conditions : "ss_100C_1v60";
    input_threshold_pct_rise : 50.0000000000;
    input_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    output_threshold_pct_fall : 50.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_derate_from_library : 1.0000000000;
    nom_process : 1.0000000000;
    nom_temperature : 100.0000000000;
    nom_voltage : 1.6000000000;
    operating_conditions ("ss_100C_1v60") {
        process : 1.0000000000;
        temperature : 100.0000000000;
        voltage : 1.6000000000;
        tree_type : "balanced_tree";
    }
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.6000000000);
    voltage_map ("VPWR", 1.6000000000);
    lu_table_template ("delay_5x5") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
        index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
    }
    lu_table_template ("constraint_3x3") {
        variable_1 : "constrained_pin_transition";
        variable_2 : "related_pin_transition";
        index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
        index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
    }
    power_lut_template ("power_outputs_5x5") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
        index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
    }
    power_lut_template ("power_inputs_5") {
        variable_1 : "input_transition_time";
        index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
    }

    cell ("sh_clkdrv") {
        area : 15.6400000000;
        cell_leakage_power : 3.3091600000;
        leakage_power () {
            when : "!CK";
            value : 2.2128200000;
        }
        leakage_power () {
            when : "CK";
            value : 4.4055000000;
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("CK") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "true";
            capacitance : 0.0066957500;
            max_transition : 1.0000000000;
        }
        pin ("CLK") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "CK";
            max_capacitance : 0.0200000000;
            internal_power () {
                related_pin : "CK";
                rise_power ("power_outputs_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0042442400, 0.0049893900, 0.0055087400, 0.0056395700, 0.0057433000", \
                        "0.0032032500, 0.0036379700, 0.0043099200, 0.0045799300, 0.0047853000", \
                        "0.0024921400, 0.0025759900, 0.0028551800, 0.0033675400, 0.0037415900", \
                        "0.0027178900, 0.0031074600, 0.0032214000, 0.0034300400, 0.0037106700", \
                        "0.0046916900, 0.0045411800, 0.0045822500, 0.0045043300, 0.0046024100");
                }
                fall_power ("power_outputs_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0231544000, 0.0232476000, 0.0234104000, 0.0235366000, 0.0235144000", \
                        "0.0220787000, 0.0224464000, 0.0227672000, 0.0231370000, 0.0232742000", \
                        "0.0219139000, 0.0218616000, 0.0220723000, 0.0223623000, 0.0226600000", \
                        "0.0223712000, 0.0222943000, 0.0224730000, 0.0226332000, 0.0227735000", \
                        "0.0242657000, 0.0241816000, 0.0241474000, 0.0240922000, 0.0241450000");
                }
            }
            timing () {
                related_pin : "CK";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0662954000, 0.0775171000, 0.0978382000, 0.1300640000, 0.1935480000", \
                        "0.0823707000, 0.0934368000, 0.1137170000, 0.1461250000, 0.2098370000", \
                        "0.1205550000, 0.1318420000, 0.1521810000, 0.1847020000, 0.2487500000", \
                        "0.1827810000, 0.1953910000, 0.2166190000, 0.2494430000, 0.3138170000", \
                        "0.2739200000, 0.2909750000, 0.3158240000, 0.3499700000, 0.4143290000");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0798427000, 0.0896883000, 0.1057080000, 0.1289720000, 0.1725640000", \
                        "0.0948534000, 0.1046380000, 0.1207010000, 0.1440460000, 0.1876920000", \
                        "0.1345190000, 0.1444930000, 0.1608380000, 0.1844930000, 0.2284100000", \
                        "0.1959730000, 0.2078620000, 0.2265750000, 0.2523920000, 0.2982370000", \
                        "0.2681630000, 0.2837210000, 0.3066180000, 0.3359180000, 0.3846090000");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0244734000, 0.0377297000, 0.0650905000, 0.1114890000, 0.2048910000", \
                        "0.0245108000, 0.0377983000, 0.0651169000, 0.1114880000, 0.2048880000", \
                        "0.0263471000, 0.0390646000, 0.0657196000, 0.1116300000, 0.2048970000", \
                        "0.0329764000, 0.0442830000, 0.0689513000, 0.1133930000, 0.2058620000", \
                        "0.0481257000, 0.0588146000, 0.0796262000, 0.1193450000, 0.2081190000");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0206579000, 0.0291916000, 0.0454766000, 0.0724734000, 0.1276040000", \
                        "0.0207096000, 0.0292574000, 0.0455175000, 0.0724820000, 0.1276040000", \
                        "0.0223034000, 0.0304656000, 0.0462563000, 0.0728645000, 0.1277320000", \
                        "0.0295225000, 0.0378678000, 0.0534876000, 0.0792248000, 0.1325810000", \
                        "0.0436648000, 0.0524418000, 0.0672437000, 0.0910803000, 0.1409580000");
                }
            }
        }
        pin ("CLKB") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "!CK";
            max_capacitance : 0.0200000000;
            internal_power () {
                related_pin : "CK";
                rise_power ("power_outputs_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0231544000, 0.0232476000, 0.0234104000, 0.0235366000, 0.0235144000", \
                        "0.0220787000, 0.0224464000, 0.0227672000, 0.0231370000, 0.0232742000", \
                        "0.0219139000, 0.0218616000, 0.0220723000, 0.0223623000, 0.0226600000", \
                        "0.0223712000, 0.0222943000, 0.0224730000, 0.0226332000, 0.0227735000", \
                        "0.0242657000, 0.0241816000, 0.0241474000, 0.0240922000, 0.0241450000");
                }
                fall_power ("power_outputs_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0042442400, 0.0049893900, 0.0055087400, 0.0056395700, 0.0057433000", \
                        "0.0032032500, 0.0036379700, 0.0043099200, 0.0045799300, 0.0047853000", \
                        "0.0024921400, 0.0025759900, 0.0028551800, 0.0033675400, 0.0037415900", \
                        "0.0027178900, 0.0031074600, 0.0032214000, 0.0034300400, 0.0037106700", \
                        "0.0046916900, 0.0045411800, 0.0045822500, 0.0045043300, 0.0046024100");
                }
            }
            timing () {
                related_pin : "CK";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0270195000, 0.0371253000, 0.0565312000, 0.0884143000, 0.1519130000", \
                        "0.0430031000, 0.0530604000, 0.0727114000, 0.1048800000, 0.1686180000", \
                        "0.0677906000, 0.0865740000, 0.1135290000, 0.1468270000, 0.2106640000", \
                        "0.0927054000, 0.1269680000, 0.1762380000, 0.2344110000, 0.3161210000", \
                        "0.1043520000, 0.1609670000, 0.2452840000, 0.3468960000, 0.4896480000");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0368877000, 0.0508184000, 0.0772529000, 0.1203830000, 0.2060100000", \
                        "0.0512910000, 0.0654353000, 0.0926297000, 0.1365180000, 0.2227670000", \
                        "0.0858676000, 0.1054600000, 0.1346930000, 0.1785850000, 0.2652980000", \
                        "0.1395790000, 0.1728150000, 0.2224700000, 0.2834840000, 0.3744730000", \
                        "0.2253800000, 0.2787560000, 0.3594320000, 0.4593860000, 0.6051840000");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0219695000, 0.0359741000, 0.0640231000, 0.1108000000, 0.2043470000", \
                        "0.0249563000, 0.0367698000, 0.0640226000, 0.1108070000, 0.2043490000", \
                        "0.0485991000, 0.0604578000, 0.0789438000, 0.1165060000, 0.2043610000", \
                        "0.0914178000, 0.1116150000, 0.1405510000, 0.1763670000, 0.2400910000", \
                        "0.1630160000, 0.1994140000, 0.2506960000, 0.3099300000, 0.3935950000");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0255532000, 0.0426279000, 0.0768175000, 0.1337880000, 0.2476790000", \
                        "0.0259464000, 0.0426096000, 0.0768141000, 0.1337850000, 0.2476790000", \
                        "0.0446850000, 0.0571043000, 0.0829449000, 0.1345250000, 0.2476800000", \
                        "0.0824652000, 0.1032910000, 0.1342400000, 0.1736780000, 0.2627210000", \
                        "0.1484950000, 0.1825410000, 0.2327380000, 0.2941130000, 0.3846640000");
                }
            }
        }
    }

    cell ("sh_dffr") {
        area : 29.7160000000;
        cell_leakage_power : 1.3202575000;
        leakage_power () {
            when : "!CLK & CLKB & !D & !Q & RESET_B";
            value : 1.4471400000;
        }
        leakage_power () {
            when : "!CLK & CLKB & D & Q & RESET_B";
            value : 1.1901100000;
        }
        leakage_power () {
            when : "CLK & !CLKB & !D & !Q & RESET_B";
            value : 1.5845000000;
        }
        leakage_power () {
            when : "CLK & !CLKB & D & Q & RESET_B";
            value : 1.0592800000;
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        ff ("IQ", "IQN") {
            clocked_on : "CLK";
            next_state : "D";
            clear : "!RESET_B";
        }
        pin ("CLK") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "true";
            capacitance : 0.0040100500;
            max_transition : 1.0000000000;
            internal_power () {
                rise_power ("power_inputs_5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    values ("0.0007394670, 0.0007550580, 0.0007964810, 0.0008354260, 0.0008949150");
                }
                fall_power ("power_inputs_5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    values ("-0.0008370060, -0.0008518060, -0.0008637430, -0.0008726680, -0.0008656690");
                }
            }
        }
        pin ("CLKB") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "true";
            capacitance : 0.0046864900;
            max_transition : 1.0000000000;
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.0064405600;
            max_transition : 1.0000000000;
            internal_power () {
                when : "!CLK & CLKB & RESET_B";
                rise_power ("power_inputs_5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    values ("-0.0004203610, -0.0005562900, -0.0008985180, -0.0012005500, -0.0012165900");
                }
                fall_power ("power_inputs_5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    values ("0.0145480000, 0.0144614000, 0.0140865000, 0.0139509000, 0.0141283000");
                }
            }
            internal_power () {
                when : "CLK & !CLKB & RESET_B";
                rise_power ("power_inputs_5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    values ("-0.0015629000, -0.0015164300, -0.0015149200, -0.0015147100, -0.0015148900");
                }
                fall_power ("power_inputs_5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    values ("0.0015124200, 0.0014865100, 0.0015043800, 0.0015127100, 0.0015142800");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("0.2271000000, 0.1955000000, 0.4226000000", \
                        "0.2709000000, 0.2399000000, 0.4680000000", \
                        "0.6094000000, 0.5810000000, 0.8597000000");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("0.2111000000, 0.1616000000, 0.3387000000", \
                        "0.2646000000, 0.2166000000, 0.4082000000", \
                        "0.6537000000, 0.6006000000, 0.8927000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("-0.0295000000, -0.1137000000, -0.3823000000", \
                        "-0.0125000000, -0.1434000000, -0.4256000000", \
                        "0.2637000000, -0.1068000000, -0.8016000000");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("-0.0277000000, -0.0908000000, -0.2756000000", \
                        "-0.0604000000, -0.1451000000, -0.3438000000", \
                        "0.1217000000, -0.1365000000, -0.8188000000");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.0059808700;
            max_transition : 1.0000000000;
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("0.1116000000, 0.0531000000, -0.0942000000", \
                        "0.1611000000, 0.1055000000, -0.0414000000", \
                        "0.5305000000, 0.4595000000, 0.2454000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("-0.0073000000, 0.0430000000, 0.1853000000", \
                        "-0.0526000000, -0.0091000000, 0.1383000000", \
                        "-0.2400000000, -0.1890000000, -0.0280000000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "IQ";
            max_capacitance : 0.0200000000;
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0170472000, 0.0171249000, 0.0172457000, 0.0173247000, 0.0131120000", \
                        "0.0170039000, 0.0170660000, 0.0171899000, 0.0172728000, 0.0132283000", \
                        "0.0170775000, 0.0171559000, 0.0172750000, 0.0173570000, 0.0136272000", \
                        "0.0171602000, 0.0172305000, 0.0173156000, 0.0173920000, 0.0144532000", \
                        "0.0174656000, 0.0174957000, 0.0175406000, 0.0176049000, 0.0163179000");
                }
                fall_power ("power_outputs_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0196752000, 0.0197522000, 0.0198832000, 0.0199998000, 0.0200641000", \
                        "0.0197081000, 0.0197820000, 0.0199020000, 0.0200086000, 0.0200675000", \
                        "0.0195615000, 0.0196169000, 0.0197446000, 0.0198635000, 0.0199377000", \
                        "0.0194184000, 0.0194586000, 0.0195476000, 0.0196502000, 0.0197368000", \
                        "0.0194130000, 0.0194084000, 0.0194458000, 0.0195221000, 0.0196220000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.2747970000, 0.3196240000, 0.3939600000, 0.5014460000, 0.7031530000", \
                        "0.2917710000, 0.3366460000, 0.4112590000, 0.5193710000, 0.7214220000", \
                        "0.3331660000, 0.3780280000, 0.4525620000, 0.5608310000, 0.7630490000", \
                        "0.4365040000, 0.4807350000, 0.5546130000, 0.6626260000, 0.8648540000", \
                        "0.6387960000, 0.6841020000, 0.7585790000, 0.8669430000, 1.0690500000");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.3525900000, 0.3939280000, 0.4570190000, 0.5430510000, 0.6726030000", \
                        "0.3689330000, 0.4109800000, 0.4751320000, 0.5618090000, 0.6917730000", \
                        "0.4097330000, 0.4520170000, 0.5168390000, 0.6040270000, 0.7343260000", \
                        "0.5253510000, 0.5673890000, 0.6323160000, 0.7197920000, 0.8503720000", \
                        "0.7792690000, 0.8218040000, 0.8869940000, 0.9745550000, 1.1053500000");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.1068290000, 0.1480790000, 0.2256500000, 0.3586450000, 0.6193260000", \
                        "0.1067510000, 0.1483450000, 0.2266140000, 0.3598170000, 0.6200930000", \
                        "0.1066560000, 0.1482800000, 0.2269400000, 0.3603790000, 0.6206100000", \
                        "0.1052720000, 0.1473670000, 0.2267480000, 0.3606370000, 0.6209110000", \
                        "0.1157440000, 0.1546290000, 0.2316130000, 0.3636610000, 0.6222330000");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.1103750000, 0.1376840000, 0.1881160000, 0.2539370000, 0.3622770000", \
                        "0.1117490000, 0.1396590000, 0.1904640000, 0.2558580000, 0.3634460000", \
                        "0.1119300000, 0.1407870000, 0.1921060000, 0.2572830000, 0.3642660000", \
                        "0.1109850000, 0.1407330000, 0.1927980000, 0.2580000000, 0.3646630000", \
                        "0.1172480000, 0.1455880000, 0.1961370000, 0.2599950000, 0.3655520000");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.5681490000, 0.6035640000, 0.6572840000, 0.7267780000, 0.8377890000", \
                        "0.5842630000, 0.6196530000, 0.6734030000, 0.7428940000, 0.8540970000", \
                        "0.6293660000, 0.6647470000, 0.7185410000, 0.7880440000, 0.8996120000", \
                        "0.7105320000, 0.7459400000, 0.7997590000, 0.8692930000, 0.9812550000", \
                        "0.9115840000, 0.9466770000, 0.9991640000, 1.0667300000, 1.1761400000");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0931492000, 0.1164420000, 0.1556290000, 0.2132400000, 0.3202550000", \
                        "0.0930942000, 0.1163620000, 0.1556020000, 0.2132340000, 0.3202280000", \
                        "0.0931020000, 0.1163650000, 0.1556330000, 0.2131850000, 0.3200900000", \
                        "0.0931536000, 0.1164110000, 0.1556390000, 0.2131930000, 0.3198880000", \
                        "0.0975127000, 0.1179830000, 0.1535030000, 0.2076440000, 0.3112700000");
                }
            }
        }
    }

    cell ("sh_dffsr") {
        area : 40.6640000000;
        cell_leakage_power : 1.8481625000;
        leakage_power () {
            when : "!CLK & CLKB & !D & !Q & RESET_B & SET_B";
            value : 2.1328200000;
        }
        leakage_power () {
            when : "!CLK & CLKB & D & Q & RESET_B & SET_B";
            value : 1.5602400000;
        }
        leakage_power () {
            when : "CLK & !CLKB & !D & !Q & RESET_B & SET_B";
            value : 2.2701800000;
        }
        leakage_power () {
            when : "CLK & !CLKB & D & Q & RESET_B & SET_B";
            value : 1.4294100000;
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        ff ("IQ", "IQN") {
            clocked_on : "CLK";
            next_state : "D";
            clear : "!RESET_B";
            preset : "!SET_B";
            clear_preset_var1 : "L";
            clear_preset_var2 : "H";
        }
        pin ("CLK") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "true";
            capacitance : 0.0043133600;
            max_transition : 1.0000000000;
            internal_power () {
                rise_power ("power_inputs_5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    values ("0.0004068980, 0.0003957480, 0.0004151480, 0.0004280110, 0.0004704670");
                }
                fall_power ("power_inputs_5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    values ("-0.0002899430, -0.0003482040, -0.0003771320, -0.0004183240, -0.0004317470");
                }
            }
        }
        pin ("CLKB") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "true";
            capacitance : 0.0047681200;
            max_transition : 1.0000000000;
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.0071329400;
            max_transition : 1.0000000000;
            internal_power () {
                when : "!CLK & CLKB & RESET_B & SET_B";
                rise_power ("power_inputs_5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    values ("-0.0001192720, -0.0001478920, -0.0003611190, -0.0007205180, -0.0008346910");
                }
                fall_power ("power_inputs_5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    values ("0.0162932000, 0.0162358000, 0.0159279000, 0.0156965000, 0.0155710000");
                }
            }
            internal_power () {
                when : "CLK & !CLKB & RESET_B & SET_B";
                rise_power ("power_inputs_5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    values ("-0.0017568700, -0.0017103600, -0.0017090600, -0.0017088900, -0.0017090100");
                }
                fall_power ("power_inputs_5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    values ("0.0016977000, 0.0017005300, 0.0016988200, 0.0017048000, 0.0017071800");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("0.2758000000, 0.2400000000, 0.4723000000", \
                        "0.3159000000, 0.2812000000, 0.5131000000", \
                        "0.6757000000, 0.6505000000, 0.9002000000");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("0.5135000000, 0.4493000000, 0.3905000000", \
                        "0.5592000000, 0.4945000000, 0.4575000000", \
                        "0.8629000000, 0.8092000000, 0.9216000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("-0.0203000000, -0.1042000000, -0.4110000000", \
                        "-0.0118000000, -0.1353000000, -0.4498000000", \
                        "0.0569000000, -0.1540000000, -0.8178000000");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("-0.0251000000, -0.0871000000, -0.2841000000", \
                        "-0.0420000000, -0.1372000000, -0.3500000000", \
                        "0.2483000000, 0.0361000000, -0.7890000000");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.0063838100;
            max_transition : 1.0000000000;
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("0.1425000000, 0.0952000000, -0.0727000000", \
                        "0.1855000000, 0.1351000000, -0.0202000000", \
                        "0.5495000000, 0.4802000000, 0.2759000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("-0.0200000000, 0.0378000000, 0.2080000000", \
                        "-0.0584000000, -0.0158000000, 0.1587000000", \
                        "-0.2531000000, -0.2030000000, -0.0328000000");
                }
            }
        }
        pin ("SET_B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.0058725400;
            max_transition : 1.0000000000;
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("0.4401000000, 0.3757000000, 0.0544000000", \
                        "0.4871000000, 0.4224000000, 0.1074000000", \
                        "0.6034000000, 0.5367000000, 0.2328000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("-0.1971000000, -0.1514000000, 0.0895000000", \
                        "-0.2434000000, -0.1976000000, 0.0371000000", \
                        "-0.3652000000, -0.3181000000, -0.0992000000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "IQ";
            max_capacitance : 0.0200000000;
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0215175000, 0.0215516000, 0.0216126000, 0.0216379000, 0.0176413000", \
                        "0.0215077000, 0.0215260000, 0.0215924000, 0.0216227000, 0.0177833000", \
                        "0.0215158000, 0.0215613000, 0.0216202000, 0.0216520000, 0.0181119000", \
                        "0.0215570000, 0.0215967000, 0.0216360000, 0.0216682000, 0.0188852000", \
                        "0.0216992000, 0.0217112000, 0.0217211000, 0.0217456000, 0.0205053000");
                }
                fall_power ("power_outputs_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0201801000, 0.0201402000, 0.0201371000, 0.0201520000, 0.0201163000", \
                        "0.0201126000, 0.0200721000, 0.0200705000, 0.0200812000, 0.0200470000", \
                        "0.0200387000, 0.0200117000, 0.0200086000, 0.0200240000, 0.0199924000", \
                        "0.0200626000, 0.0200302000, 0.0200268000, 0.0200406000, 0.0200257000", \
                        "0.0203810000, 0.0203590000, 0.0203434000, 0.0203525000, 0.0203530000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.2698260000, 0.3167590000, 0.3927300000, 0.5005720000, 0.6982290000", \
                        "0.2872050000, 0.3341240000, 0.4100940000, 0.5182490000, 0.7166060000", \
                        "0.3282410000, 0.3751550000, 0.4510140000, 0.5591320000, 0.7578130000", \
                        "0.4310950000, 0.4773990000, 0.5526810000, 0.6604550000, 0.8592060000", \
                        "0.6352060000, 0.6832510000, 0.7595170000, 0.8677130000, 1.0667400000");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.4859490000, 0.5395200000, 0.6192130000, 0.7192520000, 0.8803360000", \
                        "0.5001510000, 0.5538630000, 0.6341570000, 0.7354640000, 0.8976310000", \
                        "0.5339970000, 0.5876800000, 0.6681020000, 0.7702650000, 0.9333160000", \
                        "0.6324540000, 0.6858100000, 0.7658770000, 0.8682850000, 1.0318300000", \
                        "0.8921420000, 0.9430720000, 1.0208800000, 1.1220600000, 1.2850900000");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.1009520000, 0.1427910000, 0.2201810000, 0.3477650000, 0.6076860000", \
                        "0.1007170000, 0.1427120000, 0.2203730000, 0.3486950000, 0.6088430000", \
                        "0.1007500000, 0.1426480000, 0.2204110000, 0.3489980000, 0.6093650000", \
                        "0.0991048000, 0.1414870000, 0.2197660000, 0.3489870000, 0.6095960000", \
                        "0.1092430000, 0.1484210000, 0.2238890000, 0.3515090000, 0.6107390000");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.1316460000, 0.1656170000, 0.2191910000, 0.2982300000, 0.4295020000", \
                        "0.1318290000, 0.1663090000, 0.2211400000, 0.3009940000, 0.4319890000", \
                        "0.1315150000, 0.1661680000, 0.2220170000, 0.3028250000, 0.4339600000", \
                        "0.1297470000, 0.1647190000, 0.2215720000, 0.3033190000, 0.4348160000", \
                        "0.1223080000, 0.1578520000, 0.2164780000, 0.3001560000, 0.4330450000");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.5830720000, 0.6210330000, 0.6775110000, 0.7495770000, 0.8635700000", \
                        "0.5987620000, 0.6367860000, 0.6932340000, 0.7653050000, 0.8794380000", \
                        "0.6432550000, 0.6812810000, 0.7377590000, 0.8098320000, 0.9242450000", \
                        "0.7321190000, 0.7701480000, 0.8266440000, 0.8987150000, 1.0134400000", \
                        "0.9462310000, 0.9873240000, 1.0464800000, 1.1203800000, 1.2367700000");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0869016000, 0.1116860000, 0.1518920000, 0.2096320000, 0.3158660000", \
                        "0.0869901000, 0.1115930000, 0.1519160000, 0.2096060000, 0.3157880000", \
                        "0.0870421000, 0.1116050000, 0.1518980000, 0.2095710000, 0.3156720000", \
                        "0.0870426000, 0.1116350000, 0.1518730000, 0.2095430000, 0.3155340000", \
                        "0.1003650000, 0.1233100000, 0.1605130000, 0.2155640000, 0.3190650000");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_sense : "negative_unate";
                timing_type : "preset";
                cell_rise ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.6354680000, 0.6740930000, 0.7380880000, 0.8338720000, 1.0177600000", \
                        "0.6470720000, 0.6856810000, 0.7496780000, 0.8454670000, 1.0293600000", \
                        "0.6766940000, 0.7153340000, 0.7793200000, 0.8751300000, 1.0590000000", \
                        "0.7536240000, 0.7922710000, 0.8562630000, 0.9520650000, 1.1359400000", \
                        "0.9241430000, 0.9630600000, 1.0272400000, 1.1231400000, 1.3070400000");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0845050000, 0.1207040000, 0.1927610000, 0.3177340000, 0.5775830000", \
                        "0.0845140000, 0.1205780000, 0.1928160000, 0.3177500000, 0.5775890000", \
                        "0.0845343000, 0.1207140000, 0.1928110000, 0.3177940000, 0.5775650000", \
                        "0.0845966000, 0.1207820000, 0.1927820000, 0.3177930000, 0.5775690000", \
                        "0.0855900000, 0.1216000000, 0.1933750000, 0.3181270000, 0.5776850000");
                }
            }
        }
    }
}
