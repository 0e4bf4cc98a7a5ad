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
        area : 29.7160000000;
        cell_leakage_power : 0.1986257500;
        leakage_power () {
            when : "!CLK & CLKB & !D & !Q & RESET_B";
            value : 0.2144210000;
        }
        leakage_power () {
            when : "!CLK & CLKB & D & Q & RESET_B";
            value : 0.1795710000;
        }
        leakage_power () {
            when : "CLK & !CLKB & !D & !Q & RESET_B";
            value : 0.2362810000;
        }
        leakage_power () {
            when : "CLK & !CLKB & D & Q & RESET_B";
            value : 0.1642300000;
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
            capacitance : 0.0040818800;
            max_transition : 1.0000000000;
            internal_power () {
                rise_power ("power_inputs_5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    values ("0.0009674090, 0.0009617740, 0.0010335100, 0.0010869000, 0.0010784200");
                }
                fall_power ("power_inputs_5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    values ("-0.0010244100, -0.0010820800, -0.0010982800, -0.0011153700, -0.0011022700");
                }
            }
        }
        pin ("CLKB") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "true";
            capacitance : 0.0047530600;
            max_transition : 1.0000000000;
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.0063676100;
            max_transition : 1.0000000000;
            internal_power () {
                when : "!CLK & CLKB & RESET_B";
                rise_power ("power_inputs_5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    values ("-0.0003550990, -0.0008603800, -0.0014585000, -0.0013148700, -0.0005497420");
                }
                fall_power ("power_inputs_5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    values ("0.0182637000, 0.0180170000, 0.0174891000, 0.0175032000, 0.0180694000");
                }
            }
            internal_power () {
                when : "CLK & !CLKB & RESET_B";
                rise_power ("power_inputs_5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    values ("-0.0018864700, -0.0018290300, -0.0018279000, -0.0018278000, -0.0018282600");
                }
                fall_power ("power_inputs_5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    values ("0.0017897800, 0.0017989400, 0.0018180200, 0.0018252100, 0.0018275200");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("0.1241000000, 0.1302000000, 0.3449000000", \
                        "0.1696000000, 0.1767000000, 0.3997000000", \
                        "0.3908000000, 0.3783000000, 0.7928000000");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("0.1496000000, 0.1093000000, 0.1879000000", \
                        "0.2010000000, 0.1640000000, 0.2693000000", \
                        "0.5314000000, 0.4572000000, 0.7817000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("-0.0222000000, -0.0995000000, -0.3123000000", \
                        "0.0025000000, -0.1346000000, -0.3663000000", \
                        "0.2365000000, -0.1100000000, -0.7461000000");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("-0.0202000000, -0.0654000000, -0.1227000000", \
                        "-0.0436000000, -0.1279000000, -0.2038000000", \
                        "0.0789000000, -0.1846000000, -0.7075000000");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.0060517200;
            max_transition : 1.0000000000;
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("0.0534000000, 0.0133000000, 0.0093000000", \
                        "0.1018000000, 0.0613000000, 0.0536000000", \
                        "0.4932000000, 0.3471000000, 0.2647000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.0100000000, 0.1500000000, 1.0000000000");
                    index_2 ("0.0100000000, 0.1500000000, 1.0000000000");
                    values ("0.0009000000, 0.0306000000, 0.0748000000", \
                        "-0.0371000000, -0.0063000000, 0.0429000000", \
                        "-0.1268000000, -0.0801000000, -0.0103000000");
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
                    values ("0.0211921000, 0.0212178000, 0.0213729000, 0.0215631000, 0.0212176000", \
                        "0.0211138000, 0.0212433000, 0.0213773000, 0.0215698000, 0.0212640000", \
                        "0.0213881000, 0.0214313000, 0.0215902000, 0.0217462000, 0.0214946000", \
                        "0.0214889000, 0.0214545000, 0.0215524000, 0.0216686000, 0.0215590000", \
                        "0.0223890000, 0.0223403000, 0.0223719000, 0.0224215000, 0.0224684000");
                }
                fall_power ("power_outputs_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0254212000, 0.0254756000, 0.0255332000, 0.0256263000, 0.0257098000", \
                        "0.0254927000, 0.0255099000, 0.0255575000, 0.0256455000, 0.0257153000", \
                        "0.0252536000, 0.0252613000, 0.0253973000, 0.0255123000, 0.0256220000", \
                        "0.0252273000, 0.0251892000, 0.0252582000, 0.0253509000, 0.0254817000", \
                        "0.0268909000, 0.0267192000, 0.0265821000, 0.0265750000, 0.0266343000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.1599690000, 0.1890870000, 0.2385070000, 0.3124420000, 0.4532890000", \
                        "0.1750740000, 0.2042150000, 0.2537400000, 0.3278600000, 0.4687850000", \
                        "0.2127800000, 0.2417980000, 0.2910930000, 0.3651010000, 0.5059880000", \
                        "0.2922600000, 0.3209190000, 0.3698500000, 0.4436090000, 0.5842990000", \
                        "0.4002760000, 0.4317610000, 0.4825440000, 0.5575800000, 0.6987820000");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.2009630000, 0.2283620000, 0.2695820000, 0.3243720000, 0.4066050000", \
                        "0.2152880000, 0.2432410000, 0.2852870000, 0.3405440000, 0.4230960000", \
                        "0.2556640000, 0.2835330000, 0.3258410000, 0.3813850000, 0.4640930000", \
                        "0.3756330000, 0.4023040000, 0.4439000000, 0.4992190000, 0.5818790000", \
                        "0.5869650000, 0.6177230000, 0.6638720000, 0.7227660000, 0.8081900000");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0675575000, 0.0964194000, 0.1522650000, 0.2484320000, 0.4387090000", \
                        "0.0677405000, 0.0964783000, 0.1524940000, 0.2488640000, 0.4389500000", \
                        "0.0671613000, 0.0962805000, 0.1526350000, 0.2491310000, 0.4391820000", \
                        "0.0687421000, 0.0971997000, 0.1533930000, 0.2496290000, 0.4394300000", \
                        "0.0830264000, 0.1088600000, 0.1617480000, 0.2554280000, 0.4425810000");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0750437000, 0.0915520000, 0.1218580000, 0.1618450000, 0.2274650000", \
                        "0.0758796000, 0.0931110000, 0.1237820000, 0.1633020000, 0.2283600000", \
                        "0.0749015000, 0.0930343000, 0.1242280000, 0.1638310000, 0.2285530000", \
                        "0.0713328000, 0.0905763000, 0.1228170000, 0.1630540000, 0.2280020000", \
                        "0.0933240000, 0.1115080000, 0.1413910000, 0.1776200000, 0.2380430000");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.3574520000, 0.3802130000, 0.4149000000, 0.4595600000, 0.5308750000", \
                        "0.3744560000, 0.3972520000, 0.4318930000, 0.4765970000, 0.5479040000", \
                        "0.4143760000, 0.4371640000, 0.4718850000, 0.5165710000, 0.5879200000", \
                        "0.4765420000, 0.4993210000, 0.5339980000, 0.5787250000, 0.6500740000", \
                        "0.6802230000, 0.7052110000, 0.7414250000, 0.7864400000, 0.8572870000");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0500000000, 0.1500000000, 0.4000000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000");
                    values ("0.0596084000, 0.0746272000, 0.0995051000, 0.1352420000, 0.2000290000", \
                        "0.0597048000, 0.0745782000, 0.0994907000, 0.1353180000, 0.1999820000", \
                        "0.0596334000, 0.0746361000, 0.0994829000, 0.1352330000, 0.2000230000", \
                        "0.0596673000, 0.0745699000, 0.0995015000, 0.1352980000, 0.1999470000", \
                        "0.0772721000, 0.0878924000, 0.1073120000, 0.1381700000, 0.1985290000");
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
