library ("ovis__tt_025C_1v80") {
    /* OVIS branch-based cells. Internal power: energy per output transition
       (pJ), VPWR energy minus C_load*VDD^2/2 on each edge, as the kit does. */
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    operating_conditions ("tt_025C_1v80") {
        process : 1.0000000000;
        temperature : 25.0000000000;
        voltage : 1.8000000000;
        tree_type : "balanced_tree";
    }
    input_threshold_pct_rise : 50.0000000000;
    input_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    output_threshold_pct_fall : 50.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_derate_from_library : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_output_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_leakage_power_density : 0.0000000000;
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VPWR", 1.8000000000);
    lu_table_template ("delay_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
        index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
    }
    power_lut_template ("energy_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
        index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
    }
    power_lut_template ("energy_in_7") {
        variable_1 : "input_transition_time";
        index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
    }
    cell ("ovis_csc0_1") {
        /* ovis never : "C0 & !C1" */
        area : 15.0144000000;
        leakage_power () {
            value : 0.0002243642;
            when : "!C0&!C1&!CIN";
        }
        leakage_power () {
            value : 0.0003682492;
            when : "!C0&!C1&CIN";
        }
        leakage_power () {
            value : 0.0004098159;
            when : "!C0&C1&!CIN";
        }
        leakage_power () {
            value : 1.0087970400;
            when : "!C0&C1&CIN";
        }
        leakage_power () {
            value : 0.7172607600;
            when : "C0&C1&!CIN";
        }
        leakage_power () {
            value : 0.5115628800;
            when : "C0&C1&CIN";
        }
        cell_leakage_power : 0.3731038516;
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
        pin ("C0") {
            direction : "input";
            /* capacitance: input charge / VDD over the edge, slew 0.1224740000 ns, load 0.0063473000 pF, side C1&!CIN */
            capacitance : 0.0030495361;
            rise_capacitance : 0.0030502278;
            fall_capacitance : 0.0030488444;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                /* output still: C1&CIN */
                /* output load: 0.0063473000 pF */
                rise_power ("energy_in_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0031412700, -0.0033931440, -0.0036211500, -0.0037702440, -0.0038583900, -0.0039125520, -0.0039483360");
                }
                fall_power ("energy_in_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0040023540, 0.0040216320, 0.0040309920, 0.0040373280, 0.0040428360, 0.0040479300, 0.0040526460");
                }
            }
        }
        pin ("C1") {
            direction : "input";
            /* capacitance: input charge / VDD over the edge, slew 0.1224740000 ns, load 0.0063473000 pF, side !C0&CIN */
            capacitance : 0.0029919806;
            rise_capacitance : 0.0030047167;
            fall_capacitance : 0.0029792444;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                /* output still: !C0&!CIN */
                /* output load: 0.0063473000 pF */
                rise_power ("energy_in_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0040614120, -0.0040700880, -0.0040739400, -0.0040755600, -0.0040762800, -0.0040765680, -0.0040763520");
                }
                fall_power ("energy_in_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0041208120, 0.0040821480, 0.0040753620, 0.0040751640, 0.0040755060, 0.0040757400, 0.0040759020");
                }
            }
        }
        pin ("CIN") {
            direction : "input";
            /* capacitance: input charge / VDD over the edge, slew 0.1224740000 ns, load 0.0063473000 pF, side !C0&C1 */
            capacitance : 0.0033277750;
            rise_capacitance : 0.0033285333;
            fall_capacitance : 0.0033270167;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                /* output still: !C0&!C1 | C0&C1 */
                /* output load: 0.0063473000 pF */
                rise_power ("energy_in_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0020271240, -0.0020349900, -0.0020384460, -0.0020399400, -0.0020405700, -0.0020408220, -0.0020405880");
                }
                fall_power ("energy_in_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0048184560, 0.0048317400, 0.0048374280, 0.0048399300, 0.0048410280, 0.0048415680, 0.0048419640");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "!(C0 | (C1 & CIN))";
            max_capacitance : 0.0805764000;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                /* sensitized by C1&!CIN */
                related_pin : "C0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0696952700, 0.0784764900, 0.0985610000, 0.1444882000, 0.2503350000, 0.4960766000, 1.0686680000", \
                        "0.0735330400, 0.0823367900, 0.1025442000, 0.1487614000, 0.2549828000, 0.5010273000, 1.0737780000", \
                        "0.0831646000, 0.0918551800, 0.1119229000, 0.1581726000, 0.2647403000, 0.5112292000, 1.0843020000", \
                        "0.1038800000, 0.1128695000, 0.1328630000, 0.1788631000, 0.2853769000, 0.5322640000, 1.1058070000", \
                        "0.1353683000, 0.1475595000, 0.1733441000, 0.2258623000, 0.3331297000, 0.5800536000, 1.1541160000", \
                        "0.1832604000, 0.2005788000, 0.2366432000, 0.3067268000, 0.4380994000, 0.6920439000, 1.2661060000", \
                        "0.2662419000, 0.2897468000, 0.3392683000, 0.4367304000, 0.6152200000, 0.9324025000, 1.5278180000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0249628500, 0.0276651700, 0.0337198300, 0.0471889200, 0.0775004100, 0.1469805000, 0.3080928000", \
                        "0.0296786400, 0.0323624100, 0.0384170400, 0.0519064300, 0.0822378800, 0.1517331000, 0.3128515000", \
                        "0.0411167300, 0.0438757700, 0.0497293800, 0.0631017200, 0.0934538300, 0.1629729000, 0.3241027000", \
                        "0.0584509500, 0.0628791100, 0.0716720900, 0.0886295000, 0.1197750000, 0.1892213000, 0.3503256000", \
                        "0.0798989200, 0.0866322900, 0.1000721000, 0.1264499000, 0.1729900000, 0.2504422000, 0.4111818000", \
                        "0.1013507000, 0.1112872000, 0.1320385000, 0.1724068000, 0.2445739000, 0.3640840000, 0.5528356000", \
                        "0.1102539000, 0.1254371000, 0.1566233000, 0.2178044000, 0.3279867000, 0.5125651000, 0.8048213000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0640864700, 0.0760128600, 0.1038694000, 0.1688641000, 0.3202689000, 0.6733283000, 1.4969440000", \
                        "0.0641120400, 0.0760054200, 0.1039008000, 0.1688913000, 0.3202883000, 0.6733741000, 1.4970100000", \
                        "0.0642061300, 0.0761277300, 0.1038847000, 0.1688431000, 0.3202480000, 0.6734263000, 1.4970500000", \
                        "0.0702967200, 0.0810278900, 0.1065959000, 0.1690717000, 0.3203270000, 0.6734036000, 1.4969860000", \
                        "0.0962752400, 0.1067407000, 0.1297542000, 0.1840146000, 0.3244007000, 0.6733354000, 1.4972830000", \
                        "0.1451355000, 0.1569612000, 0.1839396000, 0.2417169000, 0.3671945000, 0.6866991000, 1.4971050000", \
                        "0.2214782000, 0.2375511000, 0.2718973000, 0.3469374000, 0.4940244000, 0.7923426000, 1.5332070000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0215558700, 0.0246647100, 0.0318538700, 0.0485382900, 0.0876794300, 0.1794459000, 0.3938404000", \
                        "0.0210295800, 0.0242443600, 0.0315980300, 0.0484682300, 0.0876647700, 0.1794197000, 0.3938365000", \
                        "0.0244696400, 0.0270143500, 0.0332069400, 0.0486962300, 0.0876991600, 0.1794803000, 0.3938957000", \
                        "0.0381000900, 0.0411197600, 0.0472520400, 0.0595552000, 0.0918483000, 0.1794360000, 0.3939720000", \
                        "0.0617546500, 0.0662354800, 0.0755281500, 0.0931994300, 0.1252160000, 0.1951379000, 0.3940861000", \
                        "0.1035800000, 0.1105475000, 0.1245395000, 0.1512608000, 0.1984499000, 0.2780869000, 0.4367811000", \
                        "0.1798302000, 0.1900125000, 0.2121247000, 0.2528832000, 0.3244435000, 0.4420564000, 0.6317627000");
                }
            }
            timing () {
                /* sensitized by !C0&CIN */
                related_pin : "C1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0390653300, 0.0435438700, 0.0537598100, 0.0770533500, 0.1305950000, 0.2547104000, 0.5436877000", \
                        "0.0435233200, 0.0480301900, 0.0583149600, 0.0817091300, 0.1353537000, 0.2595443000, 0.5485565000", \
                        "0.0547964600, 0.0592480600, 0.0694889600, 0.0929118300, 0.1466522000, 0.2709578000, 0.5600557000", \
                        "0.0788428000, 0.0844818600, 0.0962625700, 0.1197574000, 0.1732864000, 0.2975432000, 0.5866611000", \
                        "0.1128548000, 0.1214877000, 0.1395163000, 0.1745498000, 0.2364265000, 0.3598483000, 0.6485527000", \
                        "0.1592804000, 0.1721195000, 0.1989763000, 0.2521324000, 0.3475697000, 0.5048423000, 0.7931310000", \
                        "0.2279920000, 0.2459272000, 0.2835192000, 0.3591477000, 0.5008150000, 0.7430270000, 1.1254780000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0347500200, 0.0387849100, 0.0479946500, 0.0690824300, 0.1178025000, 0.2310808000, 0.4951139000", \
                        "0.0388880800, 0.0429890400, 0.0523119300, 0.0735448100, 0.1223852000, 0.2357390000, 0.4998085000", \
                        "0.0474872300, 0.0516678600, 0.0611258900, 0.0825532500, 0.1316056000, 0.2451114000, 0.5092606000", \
                        "0.0623548300, 0.0677450100, 0.0791283700, 0.1025159000, 0.1520022000, 0.2658241000, 0.5301866000", \
                        "0.0818761600, 0.0899680900, 0.1065471000, 0.1382133000, 0.1968045000, 0.3131128000, 0.5780343000", \
                        "0.1011490000, 0.1135172000, 0.1390061000, 0.1872412000, 0.2712515000, 0.4147287000, 0.6876763000", \
                        "0.1115964000, 0.1300640000, 0.1686406000, 0.2415577000, 0.3687753000, 0.5779955000, 0.9203936000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0387105800, 0.0449253700, 0.0594207500, 0.0934119500, 0.1730226000, 0.3589467000, 0.7928766000", \
                        "0.0385996600, 0.0448255100, 0.0593792800, 0.0933926500, 0.1730224000, 0.3589554000, 0.7928885000", \
                        "0.0399282700, 0.0456464300, 0.0594290000, 0.0933832000, 0.1730067000, 0.3589795000, 0.7928869000", \
                        "0.0551856300, 0.0594500700, 0.0703267600, 0.0986776300, 0.1732822000, 0.3590361000, 0.7927997000", \
                        "0.0865420000, 0.0935787700, 0.1076509000, 0.1351097000, 0.1949551000, 0.3617095000, 0.7930536000", \
                        "0.1363944000, 0.1471609000, 0.1699222000, 0.2121798000, 0.2846350000, 0.4213315000, 0.8017097000", \
                        "0.2180949000, 0.2345740000, 0.2679106000, 0.3337493000, 0.4482140000, 0.6296196000, 0.9496294000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0264708400, 0.0316319100, 0.0436873400, 0.0718572700, 0.1375067000, 0.2905460000, 0.6475217000", \
                        "0.0264712400, 0.0316368500, 0.0436938100, 0.0718402800, 0.1374962000, 0.2905404000, 0.6475364000", \
                        "0.0278380600, 0.0326282000, 0.0441133400, 0.0719297600, 0.1375081000, 0.2905680000, 0.6475734000", \
                        "0.0366917100, 0.0412083400, 0.0513772200, 0.0759408600, 0.1382576000, 0.2905390000, 0.6476354000", \
                        "0.0572862400, 0.0623624800, 0.0739368400, 0.0983227800, 0.1528541000, 0.2940124000, 0.6475873000", \
                        "0.0980962600, 0.1048935000, 0.1191356000, 0.1489849000, 0.2082145000, 0.3337408000, 0.6573438000", \
                        "0.1784668000, 0.1864040000, 0.2060011000, 0.2447251000, 0.3197391000, 0.4626613000, 0.7551739000");
                }
            }
            timing () {
                /* sensitized by !C0&C1 */
                related_pin : "CIN";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0561365100, 0.0651449500, 0.0855350700, 0.1317355000, 0.2377250000, 0.4835597000, 1.0561950000", \
                        "0.0583334800, 0.0674120300, 0.0880560000, 0.1347564000, 0.2413097000, 0.4875158000, 1.0603440000", \
                        "0.0666567100, 0.0755017400, 0.0959482500, 0.1427779000, 0.2498802000, 0.4966969000, 1.0699130000", \
                        "0.0894402000, 0.0988775800, 0.1183995000, 0.1643372000, 0.2711456000, 0.5183789000, 1.0921180000", \
                        "0.1234146000, 0.1370955000, 0.1653781000, 0.2192653000, 0.3245250000, 0.5704629000, 1.1441380000", \
                        "0.1712991000, 0.1903964000, 0.2305798000, 0.3088800000, 0.4485079000, 0.6974155000, 1.2674470000", \
                        "0.2472479000, 0.2726341000, 0.3263483000, 0.4339852000, 0.6344829000, 0.9775815000, 1.5637390000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0300643500, 0.0341517100, 0.0434507500, 0.0646304900, 0.1134273000, 0.2267486000, 0.4908036000", \
                        "0.0342580600, 0.0384154900, 0.0478379700, 0.0691997000, 0.1181478000, 0.2315687000, 0.4956708000", \
                        "0.0444774900, 0.0485253700, 0.0579422500, 0.0794697000, 0.1286434000, 0.2422265000, 0.5064211000", \
                        "0.0600142100, 0.0664441100, 0.0793887000, 0.1035865000, 0.1527635000, 0.2665199000, 0.5308589000", \
                        "0.0778428400, 0.0875032900, 0.1071503000, 0.1441075000, 0.2078238000, 0.3229349000, 0.5871973000", \
                        "0.0944097200, 0.1085372000, 0.1377384000, 0.1931477000, 0.2898024000, 0.4477006000, 0.7182693000", \
                        "0.0976334100, 0.1183550000, 0.1617549000, 0.2434897000, 0.3872199000, 0.6256131000, 1.0035320000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0640043400, 0.0759747400, 0.1038625000, 0.1688259000, 0.3202627000, 0.6733755000, 1.4969920000", \
                        "0.0639019700, 0.0759259300, 0.1038440000, 0.1688416000, 0.3202309000, 0.6733695000, 1.4969710000", \
                        "0.0634285800, 0.0753358800, 0.1037034000, 0.1688119000, 0.3202361000, 0.6733379000, 1.4970330000", \
                        "0.0754796400, 0.0849062800, 0.1085223000, 0.1690900000, 0.3202494000, 0.6734690000, 1.4970740000", \
                        "0.1073446000, 0.1195186000, 0.1444396000, 0.1934711000, 0.3258079000, 0.6734447000, 1.4972110000", \
                        "0.1566324000, 0.1732979000, 0.2077163000, 0.2738847000, 0.3938918000, 0.6929816000, 1.4971030000", \
                        "0.2422290000, 0.2636326000, 0.3095462000, 0.4026253000, 0.5708099000, 0.8600080000, 1.5496580000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0262131600, 0.0314591900, 0.0435951600, 0.0718559600, 0.1375170000, 0.2905498000, 0.6475600000", \
                        "0.0261110800, 0.0313672000, 0.0435503900, 0.0718139700, 0.1374841000, 0.2905739000, 0.6475383000", \
                        "0.0286044900, 0.0330530300, 0.0440779200, 0.0718047300, 0.1374813000, 0.2906052000, 0.6475735000", \
                        "0.0422715300, 0.0468784000, 0.0565213600, 0.0785343500, 0.1382747000, 0.2905395000, 0.6476268000", \
                        "0.0671619900, 0.0733369800, 0.0864613100, 0.1123429000, 0.1623653000, 0.2951752000, 0.6475616000", \
                        "0.1124241000, 0.1215166000, 0.1398811000, 0.1756476000, 0.2409768000, 0.3589103000, 0.6617528000", \
                        "0.1983981000, 0.2115084000, 0.2379807000, 0.2888730000, 0.3798946000, 0.5383382000, 0.8158520000");
                }
            }
            internal_power () {
                /* sensitized by C1&!CIN */
                related_pin : "C0";
                rise_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0142498440, 0.0153813042, 0.0179787096, 0.0239405940, 0.0377124840, 0.0697212000, 0.1443118320", \
                        "0.0140622480, 0.0151968042, 0.0178122096, 0.0238176540, 0.0376442640, 0.0696951000, 0.1443100320", \
                        "0.0138812400, 0.0150023682, 0.0176032296, 0.0236173140, 0.0374952240, 0.0696106800, 0.1442704320", \
                        "0.0137387160, 0.0148480722, 0.0174250296, 0.0234059940, 0.0372801240, 0.0694503000, 0.1441786320", \
                        "0.0137091960, 0.0148001562, 0.0173454696, 0.0232774740, 0.0370902240, 0.0692373600, 0.1440148320", \
                        "0.0144954900, 0.0155193642, 0.0179450496, 0.0237008340, 0.0373026240, 0.0692447400, 0.1438942320", \
                        "0.0177606000, 0.0186603282, 0.0208504296, 0.0262174140, 0.0392621040, 0.0705346200, 0.1445044320");
                }
                fall_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0015598800, 0.0004846842, -0.0020272284, -0.0078951600, -0.0215945280, -0.0535613400, -0.1281381840", \
                        "0.0013985820, 0.0003312882, -0.0021677904, -0.0080202960, -0.0217066500, -0.0536653800, -0.1282380660", \
                        "0.0011886480, 0.0001330542, -0.0023440644, -0.0081644940, -0.0218186460, -0.0537547140, -0.1283149620", \
                        "0.0009792630, -0.0000731898, -0.0025385724, -0.0083298960, -0.0219403620, -0.0538367940, -0.1283720400", \
                        "0.0010074420, -0.0000710838, -0.0025776144, -0.0084091860, -0.0220288860, -0.0539038260, -0.1284146280", \
                        "0.0019431720, 0.0007946982, -0.0018480924, -0.0078957180, -0.0217498500, -0.0537793200, -0.1283589540", \
                        "0.0053387460, 0.0040839642, 0.0012108636, -0.0052833960, -0.0198387540, -0.0526201380, -0.1277256960");
                }
            }
            internal_power () {
                /* sensitized by !C0&CIN */
                related_pin : "C1";
                rise_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0151561260, 0.0162564282, 0.0188056296, 0.0247135140, 0.0384429240, 0.0704264400, 0.1450102320", \
                        "0.0150021000, 0.0161129682, 0.0186837696, 0.0246245940, 0.0383869440, 0.0703933200, 0.1449886320", \
                        "0.0148478940, 0.0159554502, 0.0185291496, 0.0244915740, 0.0382942440, 0.0703389600, 0.1449580320", \
                        "0.0148878720, 0.0159688422, 0.0184987296, 0.0244148940, 0.0382035240, 0.0702703800, 0.1449184320", \
                        "0.0154971540, 0.0165332682, 0.0189748296, 0.0247430340, 0.0383585040, 0.0703090800, 0.1449166320", \
                        "0.0175167000, 0.0184902282, 0.0207987696, 0.0263162340, 0.0395335440, 0.0710193600, 0.1452694320", \
                        "0.0229262400, 0.0238137282, 0.0259350696, 0.0310748940, 0.0436254840, 0.0741222000, 0.1472386320");
                }
                fall_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("-0.0010973916, -0.0021459546, -0.0046217484, -0.0104551312, -0.0241308938, -0.0560848237, -0.1306551695", \
                        "-0.0012851550, -0.0023132952, -0.0047535876, -0.0105428466, -0.0241817832, -0.0561133231, -0.1306723718", \
                        "-0.0015363324, -0.0025541316, -0.0049652820, -0.0106995870, -0.0242765388, -0.0561630690, -0.1306972849", \
                        "-0.0017573454, -0.0027893934, -0.0052121520, -0.0109278378, -0.0244424304, -0.0562586130, -0.1307450628", \
                        "-0.0017672058, -0.0028372806, -0.0053211798, -0.0111041082, -0.0246384378, -0.0564062940, -0.1308290796", \
                        "-0.0008097890, -0.0020140438, -0.0047262258, -0.0107912952, -0.0245658636, -0.0564626268, -0.1308991932", \
                        "0.0035011440, 0.0020384622, -0.0012058344, -0.0081925560, -0.0230484222, -0.0557110692, -0.1305721013");
                }
            }
            internal_power () {
                /* sensitized by !C0&C1 */
                related_pin : "CIN";
                rise_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0123089940, 0.0134720622, 0.0161097696, 0.0221045940, 0.0358948440, 0.0679116600, 0.1425064320", \
                        "0.0120403620, 0.0132137442, 0.0158896296, 0.0219587940, 0.0358268040, 0.0678970800, 0.1425190320", \
                        "0.0117979020, 0.0129456522, 0.0156018096, 0.0216992340, 0.0356527440, 0.0678094200, 0.1424866320", \
                        "0.0117927720, 0.0128906982, 0.0154614096, 0.0214686540, 0.0354099240, 0.0676402200, 0.1423984320", \
                        "0.0123148980, 0.0133594902, 0.0158210496, 0.0216398340, 0.0353647440, 0.0674924400, 0.1422724320", \
                        "0.0140158980, 0.0149934762, 0.0173233296, 0.0228987540, 0.0362278440, 0.0678920400, 0.1423624320", \
                        "0.0185607000, 0.0194222682, 0.0215342496, 0.0267473340, 0.0395029440, 0.0703054800, 0.1437268320");
                }
                fall_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("-0.0009512593, -0.0019836628, -0.0044380062, -0.0102501770, -0.0239108269, -0.0558564898, -0.1304228812", \
                        "-0.0011016162, -0.0021091212, -0.0045179870, -0.0102744754, -0.0238879309, -0.0558045806, -0.1303563105", \
                        "-0.0013451868, -0.0023403042, -0.0047126160, -0.0103993015, -0.0239382067, -0.0558010598, -0.1303231698", \
                        "-0.0015893298, -0.0026017002, -0.0049840290, -0.0106383294, -0.0240945196, -0.0558749777, -0.1303434756", \
                        "-0.0015217290, -0.0026001342, -0.0050831766, -0.0108328950, -0.0243026118, -0.0560170211, -0.1304144287", \
                        "-0.0003145590, -0.0015468840, -0.0043066552, -0.0104223127, -0.0242069526, -0.0560650255, -0.1304695908", \
                        "0.0039271320, 0.0024834582, -0.0007329924, -0.0077011020, -0.0225668358, -0.0552494880, -0.1301037516");
                }
            }
        }
    }
    cell ("ovis_fill_1") {
        /* well and substrate tie: supplies only, no logic pins */
        area : 2.5024000000;
        cell_leakage_power : 0.0000000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
    }
    cell ("ovis_tap_1") {
        /* well and substrate tie: supplies only, no logic pins */
        area : 5.0048000000;
        cell_leakage_power : 0.0000000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
    }
}
