/* shale_tt_025C_1v80: sh_clkdrv, sh_dffr and sh_dffsr at process tt, 1.80 V, 25 C.
   Written by char/liberty.tcl from build/char; do not edit. */
library ("shale_tt_025C_1v80") {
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
    default_operating_conditions : "tt_025C_1v80";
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
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    operating_conditions ("tt_025C_1v80") {
        process : 1.0000000000;
        temperature : 25.0000000000;
        voltage : 1.8000000000;
        tree_type : "balanced_tree";
    }
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VPWR", 1.8000000000);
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
        cell_leakage_power : 0.4258905000;
        leakage_power () {
            when : "!CK";
            value : 0.2905160000;
        }
        leakage_power () {
            when : "CK";
            value : 0.5612650000;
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
            capacitance : 0.0067755600;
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
                    values ("0.0046902900, 0.0058031200, 0.0060284200, 0.0063698900, 0.0066626100", \
                        "0.0043509900, 0.0047216300, 0.0049138600, 0.0053574600, 0.0057957300", \
                        "0.0040281600, 0.0038050600, 0.0037482000, 0.0039258500, 0.0045303200", \
                        "0.0056871600, 0.0055876200, 0.0053993600, 0.0053739800, 0.0057667400", \
                        "0.0115559000, 0.0111592000, 0.0103988000, 0.0096822100, 0.0094420900");
                }
                fall_power ("power_outputs_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0283690000, 0.0285116000, 0.0296391000, 0.0292732000, 0.0294519000", \
                        "0.0274366000, 0.0281396000, 0.0284510000, 0.0285625000, 0.0288562000", \
                        "0.0276122000, 0.0277807000, 0.0277763000, 0.0280066000, 0.0284284000", \
                        "0.0298689000, 0.0296052000, 0.0298212000, 0.0297977000, 0.0298457000", \
                        "0.0369048000, 0.0365472000, 0.0359260000, 0.0354536000, 0.0350960000");
                }
            }
            timing () {
                related_pin : "CK";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0428222000, 0.0509142000, 0.0658766000, 0.0897255000, 0.1365940000", \
                        "0.0566866000, 0.0645680000, 0.0794043000, 0.1033890000, 0.1505520000", \
                        "0.0792364000, 0.0874190000, 0.1023150000, 0.1263720000, 0.1737330000", \
                        "0.1057400000, 0.1153570000, 0.1309360000, 0.1549220000, 0.2022040000", \
                        "0.1284200000, 0.1418110000, 0.1611120000, 0.1865290000, 0.2339650000");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0529659000, 0.0593555000, 0.0695595000, 0.0840581000, 0.1106500000", \
                        "0.0681153000, 0.0744352000, 0.0846613000, 0.0992269000, 0.1258750000", \
                        "0.1021780000, 0.1091670000, 0.1202530000, 0.1356260000, 0.1627070000", \
                        "0.1505800000, 0.1594880000, 0.1726740000, 0.1897840000, 0.2186210000", \
                        "0.2185710000, 0.2300660000, 0.2470790000, 0.2678970000, 0.2998400000");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0169337000, 0.0269338000, 0.0475284000, 0.0823052000, 0.1520660000", \
                        "0.0170977000, 0.0270406000, 0.0475688000, 0.0823115000, 0.1520690000", \
                        "0.0194473000, 0.0286285000, 0.0484371000, 0.0827665000, 0.1522640000", \
                        "0.0258676000, 0.0337722000, 0.0512875000, 0.0839755000, 0.1527340000", \
                        "0.0374629000, 0.0463704000, 0.0616448000, 0.0901736000, 0.1554130000");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0130577000, 0.0183666000, 0.0281555000, 0.0441201000, 0.0764779000", \
                        "0.0131707000, 0.0184672000, 0.0282116000, 0.0441478000, 0.0764836000", \
                        "0.0159822000, 0.0211340000, 0.0306886000, 0.0459725000, 0.0773976000", \
                        "0.0229847000, 0.0283282000, 0.0373423000, 0.0518720000, 0.0820889000", \
                        "0.0331222000, 0.0397703000, 0.0498673000, 0.0636924000, 0.0910983000");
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
                    values ("0.0283690000, 0.0285116000, 0.0296391000, 0.0292732000, 0.0294519000", \
                        "0.0274366000, 0.0281396000, 0.0284510000, 0.0285625000, 0.0288562000", \
                        "0.0276122000, 0.0277807000, 0.0277763000, 0.0280066000, 0.0284284000", \
                        "0.0298689000, 0.0296052000, 0.0298212000, 0.0297977000, 0.0298457000", \
                        "0.0369048000, 0.0365472000, 0.0359260000, 0.0354536000, 0.0350960000");
                }
                fall_power ("power_outputs_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0046902900, 0.0058031200, 0.0060284200, 0.0063698900, 0.0066626100", \
                        "0.0043509900, 0.0047216300, 0.0049138600, 0.0053574600, 0.0057957300", \
                        "0.0040281600, 0.0038050600, 0.0037482000, 0.0039258500, 0.0045303200", \
                        "0.0056871600, 0.0055876200, 0.0053993600, 0.0053739800, 0.0057667400", \
                        "0.0115559000, 0.0111592000, 0.0103988000, 0.0096822100, 0.0094420900");
                }
            }
            timing () {
                related_pin : "CK";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0199681000, 0.0275686000, 0.0420448000, 0.0656440000, 0.1124980000", \
                        "0.0345405000, 0.0432638000, 0.0576738000, 0.0814540000, 0.1285540000", \
                        "0.0534252000, 0.0698142000, 0.0936156000, 0.1223930000, 0.1694480000", \
                        "0.0755299000, 0.1027350000, 0.1436810000, 0.1936140000, 0.2651200000", \
                        "0.1013690000, 0.1419880000, 0.2052980000, 0.2860240000, 0.4052170000");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0227345000, 0.0311896000, 0.0471812000, 0.0731687000, 0.1246850000", \
                        "0.0354141000, 0.0446625000, 0.0608978000, 0.0873030000, 0.1392280000", \
                        "0.0528575000, 0.0692295000, 0.0938969000, 0.1245320000, 0.1764140000", \
                        "0.0737843000, 0.0998577000, 0.1399190000, 0.1903490000, 0.2650390000", \
                        "0.0980128000, 0.1372030000, 0.1979790000, 0.2760000000, 0.3939400000");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0157746000, 0.0262339000, 0.0471836000, 0.0820960000, 0.1519070000", \
                        "0.0222173000, 0.0295413000, 0.0478118000, 0.0820989000, 0.1519100000", \
                        "0.0422688000, 0.0531364000, 0.0695182000, 0.0942126000, 0.1547010000", \
                        "0.0750317000, 0.0941148000, 0.1216020000, 0.1545970000, 0.2045020000", \
                        "0.1315340000, 0.1610780000, 0.2067200000, 0.2627120000, 0.3417280000");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0147489000, 0.0248752000, 0.0451598000, 0.0790003000, 0.1466550000", \
                        "0.0193607000, 0.0270342000, 0.0453630000, 0.0790077000, 0.1466590000", \
                        "0.0370791000, 0.0478585000, 0.0642068000, 0.0888579000, 0.1484740000", \
                        "0.0669658000, 0.0845384000, 0.1110690000, 0.1440490000, 0.1938470000", \
                        "0.1220130000, 0.1482500000, 0.1888820000, 0.2407540000, 0.3181500000");
                }
            }
        }
    }

    cell ("sh_dffr") {
        area : 32.8440000000;
        cell_leakage_power : 0.1986275000;
        leakage_power () {
            when : "!CLK & CLKB & !D & !Q & RESET_B";
            value : 0.2144230000;
        }
        leakage_power () {
            when : "!CLK & CLKB & D & Q & RESET_B";
            value : 0.1795730000;
        }
        leakage_power () {
            when : "CLK & !CLKB & !D & !Q & RESET_B";
            value : 0.2362820000;
        }
        leakage_power () {
            when : "CLK & !CLKB & D & Q & RESET_B";
            value : 0.1642320000;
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
            capacitance : 0.0043006700;
            max_transition : 1.0000000000;
            internal_power () {
                rise_power ("power_inputs_5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    values ("0.0003848850, 0.0003459240, 0.0003760030, 0.0004471000, 0.0003791320");
                }
                fall_power ("power_inputs_5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    values ("-0.0005270050, -0.0005619040, -0.0005630490, -0.0005395380, -0.0005073930");
                }
            }
        }
        pin ("CLKB") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "true";
            capacitance : 0.0037083600;
            max_transition : 1.0000000000;
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.0082974400;
            max_transition : 1.0000000000;
            internal_power () {
                when : "!CLK & CLKB & RESET_B";
                rise_power ("power_inputs_5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    values ("-0.0012904500, -0.0015621600, -0.0022484800, -0.0021027700, -0.0012042000");
                }
                fall_power ("power_inputs_5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    values ("0.0178038000, 0.0176484000, 0.0171359000, 0.0171738000, 0.0177295000");
                }
            }
            internal_power () {
                when : "CLK & !CLKB & RESET_B";
                rise_power ("power_inputs_5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    values ("-0.0020879000, -0.0020361300, -0.0020349500, -0.0020347300, -0.0020351300");
                }
                fall_power ("power_inputs_5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    values ("0.0019676000, 0.0020189600, 0.0020284300, 0.0020315900, 0.0020341100");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("0.1362000000, 0.1418000000, 0.3819000000", \
                        "0.1780000000, 0.1852000000, 0.4313000000", \
                        "0.4191000000, 0.4047000000, 0.8123000000");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("0.1572000000, 0.1182000000, 0.2156000000", \
                        "0.2083000000, 0.1726000000, 0.2940000000", \
                        "0.5591000000, 0.4770000000, 0.7974000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("-0.0195000000, -0.1011000000, -0.3330000000", \
                        "0.0262000000, -0.1263000000, -0.3813000000", \
                        "0.3677000000, -0.0305000000, -0.7379000000");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("-0.0224000000, -0.0710000000, -0.1357000000", \
                        "-0.0463000000, -0.1303000000, -0.2140000000", \
                        "0.1074000000, -0.1739000000, -0.6993000000");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.0063648900;
            max_transition : 1.0000000000;
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("0.0553000000, 0.0152000000, 0.0252000000", \
                        "0.1026000000, 0.0644000000, 0.0706000000", \
                        "0.5016000000, 0.3453000000, 0.2841000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("0.0078000000, 0.0444000000, 0.1101000000", \
                        "-0.0278000000, 0.0052000000, 0.0767000000", \
                        "-0.1092000000, -0.0664000000, 0.0156000000");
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
                    values ("0.0194769000, 0.0195728000, 0.0196463000, 0.0197777000, 0.0194399000", \
                        "0.0196987000, 0.0198135000, 0.0199146000, 0.0200382000, 0.0197313000", \
                        "0.0198459000, 0.0198760000, 0.0199722000, 0.0200697000, 0.0198166000", \
                        "0.0199692000, 0.0198765000, 0.0198702000, 0.0199503000, 0.0198241000", \
                        "0.0206835000, 0.0207145000, 0.0206826000, 0.0207076000, 0.0207181000");
                }
                fall_power ("power_outputs_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0237524000, 0.0236582000, 0.0237480000, 0.0237942000, 0.0238311000", \
                        "0.0238876000, 0.0238328000, 0.0239032000, 0.0239375000, 0.0239782000", \
                        "0.0237111000, 0.0238028000, 0.0238244000, 0.0239019000, 0.0239628000", \
                        "0.0236668000, 0.0237148000, 0.0237121000, 0.0237762000, 0.0238462000", \
                        "0.0253771000, 0.0253291000, 0.0252295000, 0.0252073000, 0.0252361000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.1418660000, 0.1686000000, 0.2147020000, 0.2843880000, 0.4215080000", \
                        "0.1566740000, 0.1834200000, 0.2295800000, 0.2994980000, 0.4367310000", \
                        "0.1942430000, 0.2208030000, 0.2667310000, 0.3366200000, 0.4739120000", \
                        "0.2680600000, 0.2946830000, 0.3407080000, 0.4107590000, 0.5480340000", \
                        "0.3639330000, 0.3932480000, 0.4410430000, 0.5123510000, 0.6507470000");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.1711330000, 0.1957650000, 0.2329410000, 0.2833120000, 0.3646520000", \
                        "0.1859220000, 0.2107770000, 0.2487500000, 0.2997840000, 0.3815470000", \
                        "0.2279430000, 0.2525200000, 0.2905770000, 0.3418900000, 0.4238010000", \
                        "0.3462670000, 0.3696550000, 0.4067630000, 0.4578140000, 0.5394940000", \
                        "0.5390240000, 0.5672820000, 0.6102300000, 0.6660460000, 0.7516730000");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0618863000, 0.0893994000, 0.1429950000, 0.2383170000, 0.4319200000", \
                        "0.0619548000, 0.0895387000, 0.1432900000, 0.2387110000, 0.4322730000", \
                        "0.0617814000, 0.0891688000, 0.1434060000, 0.2389690000, 0.4324690000", \
                        "0.0636400000, 0.0905871000, 0.1447290000, 0.2400330000, 0.4329050000", \
                        "0.0759615000, 0.1004700000, 0.1515780000, 0.2451440000, 0.4363720000");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0636302000, 0.0787745000, 0.1073010000, 0.1497930000, 0.2179350000", \
                        "0.0638611000, 0.0797550000, 0.1091920000, 0.1516420000, 0.2190400000", \
                        "0.0624053000, 0.0790585000, 0.1091800000, 0.1519660000, 0.2192690000", \
                        "0.0603290000, 0.0771644000, 0.1076290000, 0.1509130000, 0.2186120000", \
                        "0.0798259000, 0.0971401000, 0.1268150000, 0.1670580000, 0.2300940000");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.3460280000, 0.3666840000, 0.3982250000, 0.4393190000, 0.5062530000", \
                        "0.3620600000, 0.3827320000, 0.4142990000, 0.4553930000, 0.5223180000", \
                        "0.4031170000, 0.4237720000, 0.4553280000, 0.4964270000, 0.5633830000", \
                        "0.4719910000, 0.4926130000, 0.5241650000, 0.5652680000, 0.6322370000", \
                        "0.6554470000, 0.6815400000, 0.7176670000, 0.7615800000, 0.8300350000");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0515309000, 0.0657644000, 0.0897308000, 0.1243900000, 0.1879200000", \
                        "0.0513300000, 0.0656267000, 0.0895429000, 0.1244290000, 0.1878690000", \
                        "0.0515102000, 0.0657514000, 0.0897100000, 0.1244040000, 0.1879100000", \
                        "0.0514723000, 0.0657260000, 0.0896798000, 0.1244130000, 0.1878970000", \
                        "0.0762623000, 0.0877659000, 0.1062950000, 0.1349530000, 0.1925520000");
                }
            }
        }
    }

    cell ("sh_dffsr") {
        area : 40.6640000000;
        cell_leakage_power : 0.2712612500;
        leakage_power () {
            when : "!CLK & CLKB & !D & !Q & RESET_B & SET_B";
            value : 0.3043980000;
        }
        leakage_power () {
            when : "!CLK & CLKB & D & Q & RESET_B & SET_B";
            value : 0.2348660000;
        }
        leakage_power () {
            when : "CLK & !CLKB & !D & !Q & RESET_B & SET_B";
            value : 0.3262570000;
        }
        leakage_power () {
            when : "CLK & !CLKB & D & Q & RESET_B & SET_B";
            value : 0.2195240000;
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
            capacitance : 0.0043868300;
            max_transition : 1.0000000000;
            internal_power () {
                rise_power ("power_inputs_5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    values ("0.0006114240, 0.0005521460, 0.0005679910, 0.0005833160, 0.0005485770");
                }
                fall_power ("power_inputs_5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    values ("-0.0003802230, -0.0004509810, -0.0004704220, -0.0005334890, -0.0005465110");
                }
            }
        }
        pin ("CLKB") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "true";
            capacitance : 0.0048349600;
            max_transition : 1.0000000000;
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.0070679400;
            max_transition : 1.0000000000;
            internal_power () {
                when : "!CLK & CLKB & RESET_B & SET_B";
                rise_power ("power_inputs_5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    values ("-0.0000224794, -0.0001674890, -0.0008247350, -0.0009290450, -0.0004261850");
                }
                fall_power ("power_inputs_5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    values ("0.0204336000, 0.0203630000, 0.0198398000, 0.0195903000, 0.0196723000");
                }
            }
            internal_power () {
                when : "CLK & !CLKB & RESET_B & SET_B";
                rise_power ("power_inputs_5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    values ("-0.0021320300, -0.0020735400, -0.0020734900, -0.0020734100, -0.0020738400");
                }
                fall_power ("power_inputs_5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    values ("0.0020728600, 0.0020557100, 0.0020644300, 0.0020693900, 0.0020720000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("0.1524000000, 0.1500000000, 0.3833000000", \
                        "0.1939000000, 0.1955000000, 0.4331000000", \
                        "0.4615000000, 0.4435000000, 0.8222000000");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("0.3706000000, 0.3034000000, 0.2307000000", \
                        "0.4120000000, 0.3443000000, 0.3094000000", \
                        "0.6988000000, 0.6256000000, 0.8000000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("-0.0243000000, -0.1011000000, -0.3374000000", \
                        "-0.0040000000, -0.1287000000, -0.3849000000", \
                        "0.1990000000, -0.0517000000, -0.7578000000");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("-0.0188000000, -0.0657000000, -0.1315000000", \
                        "-0.0303000000, -0.1244000000, -0.2107000000", \
                        "0.2116000000, -0.0694000000, -0.6740000000");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.0064486100;
            max_transition : 1.0000000000;
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("0.0705000000, 0.0314000000, 0.0289000000", \
                        "0.1147000000, 0.0777000000, 0.0733000000", \
                        "0.5090000000, 0.3638000000, 0.2918000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("-0.0020000000, 0.0330000000, 0.0992000000", \
                        "-0.0392000000, -0.0077000000, 0.0643000000", \
                        "-0.1344000000, -0.0908000000, -0.0090000000");
                }
            }
        }
        pin ("SET_B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.0059440600;
            max_transition : 1.0000000000;
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("0.3236000000, 0.2569000000, 0.0018000000", \
                        "0.3517000000, 0.2846000000, 0.0327000000", \
                        "0.3654000000, 0.2987000000, 0.0534000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("-0.1370000000, -0.0964000000, 0.1091000000", \
                        "-0.1643000000, -0.1222000000, 0.0764000000", \
                        "-0.1893000000, -0.1482000000, 0.0400000000");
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
                    values ("0.0268206000, 0.0268176000, 0.0268905000, 0.0269881000, 0.0265990000", \
                        "0.0269312000, 0.0270379000, 0.0270908000, 0.0271991000, 0.0268470000", \
                        "0.0270387000, 0.0270190000, 0.0271200000, 0.0271999000, 0.0269055000", \
                        "0.0270516000, 0.0269677000, 0.0270155000, 0.0270775000, 0.0269185000", \
                        "0.0276962000, 0.0276266000, 0.0276257000, 0.0276288000, 0.0276182000");
                }
                fall_power ("power_outputs_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0274751000, 0.0273936000, 0.0272849000, 0.0272408000, 0.0272060000", \
                        "0.0275613000, 0.0273771000, 0.0272837000, 0.0272493000, 0.0272194000", \
                        "0.0272011000, 0.0271139000, 0.0270220000, 0.0269884000, 0.0269677000", \
                        "0.0271383000, 0.0270942000, 0.0270130000, 0.0270014000, 0.0270217000", \
                        "0.0286961000, 0.0284832000, 0.0283497000, 0.0282867000, 0.0282712000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.1557630000, 0.1859920000, 0.2361890000, 0.3096630000, 0.4483470000", \
                        "0.1710610000, 0.2013190000, 0.2515170000, 0.3250890000, 0.4639920000", \
                        "0.2086530000, 0.2387950000, 0.2888080000, 0.3622780000, 0.5012340000", \
                        "0.2894250000, 0.3193380000, 0.3690510000, 0.4423150000, 0.5812190000", \
                        "0.3984890000, 0.4320560000, 0.4842990000, 0.5589260000, 0.6987950000");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.2659540000, 0.3026570000, 0.3556300000, 0.4209870000, 0.5239770000", \
                        "0.2782890000, 0.3150010000, 0.3685720000, 0.4350360000, 0.5388170000", \
                        "0.3116830000, 0.3479860000, 0.4013060000, 0.4681270000, 0.5722780000", \
                        "0.4220100000, 0.4560740000, 0.5074500000, 0.5733260000, 0.6770090000", \
                        "0.6666020000, 0.7010700000, 0.7521650000, 0.8174970000, 0.9204370000");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0633357000, 0.0924522000, 0.1479990000, 0.2413250000, 0.4314570000", \
                        "0.0634311000, 0.0925015000, 0.1481380000, 0.2417100000, 0.4318790000", \
                        "0.0626803000, 0.0923684000, 0.1479090000, 0.2418180000, 0.4320810000", \
                        "0.0639971000, 0.0928329000, 0.1482360000, 0.2420770000, 0.4322750000", \
                        "0.0772599000, 0.1038780000, 0.1560060000, 0.2473790000, 0.4350080000");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0950286000, 0.1149360000, 0.1466720000, 0.1941950000, 0.2731460000", \
                        "0.0946449000, 0.1152070000, 0.1483120000, 0.1964830000, 0.2750540000", \
                        "0.0919100000, 0.1132830000, 0.1475990000, 0.1966820000, 0.2755800000", \
                        "0.0816967000, 0.1049320000, 0.1419540000, 0.1930630000, 0.2734500000", \
                        "0.0897768000, 0.1104640000, 0.1447250000, 0.1939140000, 0.2731080000");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.3667760000, 0.3912740000, 0.4277910000, 0.4742870000, 0.5475710000", \
                        "0.3833040000, 0.4078310000, 0.4443400000, 0.4908050000, 0.5641170000", \
                        "0.4247520000, 0.4492990000, 0.4857990000, 0.5322880000, 0.6056030000", \
                        "0.4949950000, 0.5195160000, 0.5560240000, 0.6024850000, 0.6758170000", \
                        "0.6973060000, 0.7282730000, 0.7706270000, 0.8211300000, 0.8975930000");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0552878000, 0.0713330000, 0.0971986000, 0.1333660000, 0.1978740000", \
                        "0.0554231000, 0.0715363000, 0.0973169000, 0.1334250000, 0.1979350000", \
                        "0.0552810000, 0.0713692000, 0.0971867000, 0.1333890000, 0.1978540000", \
                        "0.0553926000, 0.0715092000, 0.0972974000, 0.1334120000, 0.1979170000", \
                        "0.0835636000, 0.0960333000, 0.1161440000, 0.1469880000, 0.2065380000");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_sense : "negative_unate";
                timing_type : "preset";
                cell_rise ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.4004590000, 0.4261850000, 0.4699730000, 0.5373650000, 0.6686570000", \
                        "0.4096390000, 0.4353230000, 0.4791280000, 0.5464960000, 0.6778030000", \
                        "0.4382080000, 0.4639300000, 0.5077130000, 0.5751120000, 0.7064000000", \
                        "0.5129850000, 0.5387040000, 0.5825200000, 0.6498910000, 0.7811860000", \
                        "0.6560800000, 0.6821150000, 0.7261080000, 0.7934880000, 0.9247350000");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0550431000, 0.0811798000, 0.1339420000, 0.2260760000, 0.4161310000", \
                        "0.0549849000, 0.0809314000, 0.1340100000, 0.2260280000, 0.4161200000", \
                        "0.0551230000, 0.0811642000, 0.1339750000, 0.2260810000, 0.4161230000", \
                        "0.0552180000, 0.0811651000, 0.1340160000, 0.2260570000, 0.4161410000", \
                        "0.0565423000, 0.0821389000, 0.1345820000, 0.2263340000, 0.4161770000");
                }
            }
        }
    }
}
