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
        area : 32.8440000000;
        cell_leakage_power : 1.3202600000;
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
            value : 1.0592900000;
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
            capacitance : 0.0042282800;
            max_transition : 1.0000000000;
            internal_power () {
                rise_power ("power_inputs_5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    values ("0.0001114950, 0.0001523320, 0.0002320950, 0.0003024720, 0.0003895330");
                }
                fall_power ("power_inputs_5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    values ("-0.0004425050, -0.0004553950, -0.0004482220, -0.0004356790, -0.0004019250");
                }
            }
        }
        pin ("CLKB") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "true";
            capacitance : 0.0036415100;
            max_transition : 1.0000000000;
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.0083716900;
            max_transition : 1.0000000000;
            internal_power () {
                when : "!CLK & CLKB & RESET_B";
                rise_power ("power_inputs_5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    values ("-0.0011247500, -0.0011751200, -0.0015154500, -0.0018379500, -0.0018072600");
                }
                fall_power ("power_inputs_5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    values ("0.0142822000, 0.0141977000, 0.0138691000, 0.0137021000, 0.0138753000");
                }
            }
            internal_power () {
                when : "CLK & !CLKB & RESET_B";
                rise_power ("power_inputs_5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    values ("-0.0017210800, -0.0016803300, -0.0016784700, -0.0016782800, -0.0016783600");
                }
                fall_power ("power_inputs_5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    values ("0.0016353400, 0.0016654000, 0.0016729000, 0.0016753300, 0.0016775500");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("0.2464000000, 0.2177000000, 0.4655000000", \
                        "0.2865000000, 0.2586000000, 0.5059000000", \
                        "0.6385000000, 0.6128000000, 0.8845000000");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("0.2275000000, 0.1782000000, 0.3730000000", \
                        "0.2804000000, 0.2330000000, 0.4393000000", \
                        "0.6807000000, 0.6337000000, 0.9154000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("-0.0255000000, -0.1087000000, -0.4029000000", \
                        "0.0151000000, -0.1227000000, -0.4413000000", \
                        "0.3822000000, 0.0851000000, -0.7910000000");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("-0.0306000000, -0.0941000000, -0.2898000000", \
                        "-0.0618000000, -0.1463000000, -0.3547000000", \
                        "0.1610000000, -0.0863000000, -0.8149000000");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.0063004400;
            max_transition : 1.0000000000;
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("0.1179000000, 0.0611000000, -0.0797000000", \
                        "0.1632000000, 0.1113000000, -0.0266000000", \
                        "0.5393000000, 0.4602000000, 0.2711000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("-0.0026000000, 0.0582000000, 0.2296000000", \
                        "-0.0418000000, 0.0046000000, 0.1818000000", \
                        "-0.2179000000, -0.1703000000, 0.0034000000");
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
                    values ("0.0159815000, 0.0160160000, 0.0161047000, 0.0161574000, 0.0127601000", \
                        "0.0158656000, 0.0159198000, 0.0160006000, 0.0160526000, 0.0127974000", \
                        "0.0159450000, 0.0159941000, 0.0160708000, 0.0161265000, 0.0131309000", \
                        "0.0159555000, 0.0159747000, 0.0160313000, 0.0160803000, 0.0137264000", \
                        "0.0161437000, 0.0161465000, 0.0161751000, 0.0162075000, 0.0152132000");
                }
                fall_power ("power_outputs_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0187212000, 0.0187505000, 0.0188333000, 0.0189059000, 0.0189569000", \
                        "0.0186427000, 0.0187172000, 0.0187899000, 0.0188599000, 0.0189104000", \
                        "0.0185440000, 0.0185663000, 0.0186449000, 0.0187179000, 0.0187701000", \
                        "0.0183425000, 0.0183510000, 0.0184124000, 0.0184821000, 0.0185470000", \
                        "0.0183055000, 0.0183180000, 0.0183412000, 0.0183913000, 0.0184579000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.2429330000, 0.2838460000, 0.3528230000, 0.4538060000, 0.6490490000", \
                        "0.2592110000, 0.3001650000, 0.3692840000, 0.4709280000, 0.6666340000", \
                        "0.3000090000, 0.3409050000, 0.4098930000, 0.5117080000, 0.7077040000", \
                        "0.4024750000, 0.4427940000, 0.5112560000, 0.6129100000, 0.8090440000", \
                        "0.5907150000, 0.6327680000, 0.7025600000, 0.8053290000, 1.0021900000");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.3017710000, 0.3386060000, 0.3952090000, 0.4741500000, 0.6026650000", \
                        "0.3182830000, 0.3555670000, 0.4131910000, 0.4930190000, 0.6221060000", \
                        "0.3598050000, 0.3970610000, 0.4552160000, 0.5356790000, 0.6651770000", \
                        "0.4757750000, 0.5125890000, 0.5706660000, 0.6514420000, 0.7811340000", \
                        "0.7145090000, 0.7527810000, 0.8123140000, 0.8941020000, 1.0242200000");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0971656000, 0.1361470000, 0.2105430000, 0.3415550000, 0.6073930000", \
                        "0.0972089000, 0.1364160000, 0.2114070000, 0.3427960000, 0.6084840000", \
                        "0.0970593000, 0.1362520000, 0.2116320000, 0.3433360000, 0.6090580000", \
                        "0.0960137000, 0.1355850000, 0.2114870000, 0.3435730000, 0.6093360000", \
                        "0.1066870000, 0.1433660000, 0.2171440000, 0.3477940000, 0.6115020000");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0936225000, 0.1183940000, 0.1657640000, 0.2357970000, 0.3485500000", \
                        "0.0942708000, 0.1201560000, 0.1681860000, 0.2381040000, 0.3499810000", \
                        "0.0941557000, 0.1206530000, 0.1695410000, 0.2395810000, 0.3509630000", \
                        "0.0926279000, 0.1197880000, 0.1697150000, 0.2401350000, 0.3512800000", \
                        "0.1010280000, 0.1272240000, 0.1755580000, 0.2440020000, 0.3531040000");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.5503050000, 0.5822980000, 0.6311860000, 0.6952270000, 0.8000880000", \
                        "0.5660200000, 0.5979820000, 0.6468920000, 0.7109130000, 0.8159020000", \
                        "0.6100340000, 0.6419730000, 0.6908940000, 0.7549280000, 0.8601510000", \
                        "0.6983890000, 0.7303080000, 0.7792270000, 0.8432710000, 0.9487570000", \
                        "0.8781210000, 0.9128790000, 0.9638890000, 1.0289300000, 1.1345700000");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0808453000, 0.1028970000, 0.1406850000, 0.1967520000, 0.3021320000", \
                        "0.0808467000, 0.1028450000, 0.1407120000, 0.1967190000, 0.3020520000", \
                        "0.0808228000, 0.1028130000, 0.1407000000, 0.1967110000, 0.3019360000", \
                        "0.0808224000, 0.1028130000, 0.1406970000, 0.1967060000, 0.3018240000", \
                        "0.0962312000, 0.1161120000, 0.1499890000, 0.2014820000, 0.3018490000");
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
