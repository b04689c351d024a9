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
            capacitance : 0.0030505889;
            rise_capacitance : 0.0030502167;
            fall_capacitance : 0.0030509611;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("C1") {
            direction : "input";
            capacitance : 0.0029930194;
            rise_capacitance : 0.0030047000;
            fall_capacitance : 0.0029813389;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CIN") {
            direction : "input";
            capacitance : 0.0033289278;
            rise_capacitance : 0.0033285111;
            fall_capacitance : 0.0033293444;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "!(C0 | (C1 & CIN))";
            max_capacitance : 0.0805764000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "C0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                /* sensitized by C1&!CIN */
                cell_rise ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0696979300, 0.0784756900, 0.0985579400, 0.1444909000, 0.2503292000, 0.4960753000, 1.0686520000", \
                        "0.0735346700, 0.0823459600, 0.1025556000, 0.1487612000, 0.2549855000, 0.5010356000, 1.0737790000", \
                        "0.0831832300, 0.0918721800, 0.1119269000, 0.1581790000, 0.2647324000, 0.5112359000, 1.0843100000", \
                        "0.1038917000, 0.1128767000, 0.1328735000, 0.1788657000, 0.2853789000, 0.5322377000, 1.1058090000", \
                        "0.1353857000, 0.1475677000, 0.1733446000, 0.2258624000, 0.3331360000, 0.5800374000, 1.1540820000", \
                        "0.1833024000, 0.2005920000, 0.2366181000, 0.3067279000, 0.4380837000, 0.6920662000, 1.2661050000", \
                        "0.2662265000, 0.2897070000, 0.3392411000, 0.4367080000, 0.6152079000, 0.9323950000, 1.5276980000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0249534000, 0.0276587100, 0.0337131200, 0.0471815900, 0.0774932400, 0.1469738000, 0.3080813000", \
                        "0.0296801400, 0.0323631400, 0.0384170900, 0.0519059500, 0.0822374300, 0.1517323000, 0.3128515000", \
                        "0.0411204400, 0.0438740600, 0.0497292800, 0.0631054300, 0.0934539900, 0.1629730000, 0.3241032000", \
                        "0.0585717400, 0.0628042600, 0.0716552900, 0.0886446200, 0.1197745000, 0.1892227000, 0.3503247000", \
                        "0.0801347000, 0.0863983900, 0.1001680000, 0.1264247000, 0.1729988000, 0.2504414000, 0.4111790000", \
                        "0.1015492000, 0.1111327000, 0.1321720000, 0.1724133000, 0.2445952000, 0.3640859000, 0.5528359000", \
                        "0.1102407000, 0.1256455000, 0.1567034000, 0.2177750000, 0.3279658000, 0.5126134000, 0.8049205000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0640995900, 0.0760339700, 0.1038899000, 0.1688305000, 0.3202610000, 0.6734064000, 1.4969130000", \
                        "0.0641241100, 0.0760776000, 0.1039583000, 0.1688880000, 0.3202969000, 0.6734062000, 1.4970170000", \
                        "0.0642151300, 0.0761794300, 0.1038845000, 0.1688549000, 0.3202429000, 0.6733683000, 1.4970690000", \
                        "0.0705010900, 0.0809680400, 0.1066040000, 0.1690995000, 0.3202780000, 0.6734400000, 1.4970260000", \
                        "0.0963722500, 0.1066804000, 0.1297779000, 0.1839766000, 0.3243186000, 0.6734631000, 1.4972710000", \
                        "0.1445176000, 0.1574258000, 0.1842691000, 0.2421547000, 0.3672151000, 0.6867128000, 1.4969810000", \
                        "0.2215426000, 0.2374822000, 0.2726980000, 0.3468252000, 0.4939453000, 0.7924830000, 1.5325000000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0215542600, 0.0246711700, 0.0318542000, 0.0485386000, 0.0876832400, 0.1794442000, 0.3938408000", \
                        "0.0210281900, 0.0242424200, 0.0315978100, 0.0484669500, 0.0876744500, 0.1794208000, 0.3938353000", \
                        "0.0244831300, 0.0269850100, 0.0332937300, 0.0487029500, 0.0876989700, 0.1795119000, 0.3938400000", \
                        "0.0380655200, 0.0409943100, 0.0472850300, 0.0596156500, 0.0918432900, 0.1794488000, 0.3939412000", \
                        "0.0619816200, 0.0664227200, 0.0754769900, 0.0931682700, 0.1253309000, 0.1950580000, 0.3940535000", \
                        "0.1034937000, 0.1105913000, 0.1244655000, 0.1511136000, 0.1984503000, 0.2780115000, 0.4366510000", \
                        "0.1797134000, 0.1900948000, 0.2121039000, 0.2529834000, 0.3245401000, 0.4420841000, 0.6320728000");
                }
            }
            timing () {
                related_pin : "C1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                /* sensitized by !C0&CIN */
                cell_rise ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0390600700, 0.0435361800, 0.0537542800, 0.0770479100, 0.1305843000, 0.2547065000, 0.5436760000", \
                        "0.0435200900, 0.0480348300, 0.0583146300, 0.0817089500, 0.1353536000, 0.2595448000, 0.5485632000", \
                        "0.0547951100, 0.0592476100, 0.0694876400, 0.0929157200, 0.1466638000, 0.2709736000, 0.5600531000", \
                        "0.0788072700, 0.0844489500, 0.0962593100, 0.1197613000, 0.1732838000, 0.2975375000, 0.5866923000", \
                        "0.1127866000, 0.1215438000, 0.1395179000, 0.1745608000, 0.2364233000, 0.3598829000, 0.6485299000", \
                        "0.1597351000, 0.1721778000, 0.1989552000, 0.2520362000, 0.3474978000, 0.5048512000, 0.7932609000", \
                        "0.2282139000, 0.2462733000, 0.2834356000, 0.3591936000, 0.5008190000, 0.7429820000, 1.1254130000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0347459600, 0.0387796800, 0.0479910700, 0.0690773900, 0.1177980000, 0.2310758000, 0.4951085000", \
                        "0.0388856900, 0.0429866600, 0.0523097200, 0.0735427800, 0.1223833000, 0.2357366000, 0.4998065000", \
                        "0.0474876300, 0.0516677900, 0.0611332500, 0.0825552500, 0.1316047000, 0.2451093000, 0.5092600000", \
                        "0.0623403500, 0.0677364100, 0.0791234000, 0.1025127000, 0.1520001000, 0.2658226000, 0.5301849000", \
                        "0.0819283800, 0.0899679600, 0.1065460000, 0.1382063000, 0.1968017000, 0.3131126000, 0.5780344000", \
                        "0.1011230000, 0.1134783000, 0.1390229000, 0.1872364000, 0.2712511000, 0.4147246000, 0.6876757000", \
                        "0.1115658000, 0.1301180000, 0.1686308000, 0.2415602000, 0.3687981000, 0.5779171000, 0.9204038000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0387198600, 0.0449275800, 0.0594148300, 0.0934411800, 0.1730635000, 0.3589482000, 0.7928675000", \
                        "0.0385840900, 0.0448230100, 0.0593924500, 0.0934446200, 0.1730238000, 0.3589541000, 0.7928146000", \
                        "0.0399243900, 0.0457106500, 0.0594754400, 0.0934226000, 0.1730024000, 0.3589645000, 0.7928964000", \
                        "0.0551692500, 0.0595333400, 0.0704173200, 0.0987741000, 0.1732863000, 0.3590743000, 0.7928109000", \
                        "0.0865567100, 0.0935716400, 0.1077411000, 0.1351573000, 0.1948422000, 0.3616510000, 0.7931726000", \
                        "0.1363528000, 0.1474339000, 0.1699984000, 0.2122275000, 0.2849076000, 0.4215844000, 0.8017949000", \
                        "0.2180036000, 0.2335661000, 0.2684041000, 0.3338362000, 0.4481282000, 0.6300957000, 0.9484870000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0264710200, 0.0316322800, 0.0436861500, 0.0718554300, 0.1374910000, 0.2905609000, 0.6475292000", \
                        "0.0264708600, 0.0316369200, 0.0436874800, 0.0718424700, 0.1374913000, 0.2905652000, 0.6475574000", \
                        "0.0277310400, 0.0327204700, 0.0441193500, 0.0718903300, 0.1374915000, 0.2906058000, 0.6475557000", \
                        "0.0366746100, 0.0411204200, 0.0514199200, 0.0759252500, 0.1383528000, 0.2905405000, 0.6475754000", \
                        "0.0572197100, 0.0625331800, 0.0738982300, 0.0985119800, 0.1528551000, 0.2940105000, 0.6475849000", \
                        "0.0979887900, 0.1048322000, 0.1191979000, 0.1488825000, 0.2081107000, 0.3338092000, 0.6572871000", \
                        "0.1785015000, 0.1863730000, 0.2058557000, 0.2447233000, 0.3196149000, 0.4627662000, 0.7551085000");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                /* sensitized by !C0&C1 */
                cell_rise ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0561385200, 0.0651529800, 0.0855403300, 0.1317345000, 0.2377335000, 0.4835540000, 1.0561860000", \
                        "0.0583368400, 0.0674142300, 0.0880578400, 0.1347617000, 0.2413066000, 0.4875219000, 1.0603430000", \
                        "0.0666631400, 0.0755031400, 0.0959480400, 0.1427765000, 0.2498806000, 0.4966971000, 1.0699140000", \
                        "0.0894411900, 0.0988841500, 0.1184127000, 0.1643377000, 0.2711459000, 0.5183734000, 1.0921090000", \
                        "0.1233924000, 0.1370851000, 0.1653818000, 0.2192645000, 0.3245129000, 0.5704727000, 1.1441530000", \
                        "0.1712806000, 0.1904063000, 0.2306017000, 0.3089046000, 0.4484843000, 0.6973835000, 1.2674480000", \
                        "0.2473107000, 0.2726432000, 0.3263200000, 0.4339667000, 0.6344744000, 0.9776425000, 1.5638170000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0300587700, 0.0341456200, 0.0434436700, 0.0646230400, 0.1134193000, 0.2267408000, 0.4907950000", \
                        "0.0342616700, 0.0384144300, 0.0478377800, 0.0691993400, 0.1181476000, 0.2315681000, 0.4956705000", \
                        "0.0444779100, 0.0485258500, 0.0579471000, 0.0794722500, 0.1286435000, 0.2422267000, 0.5064210000", \
                        "0.0600322000, 0.0664457200, 0.0794046700, 0.1035857000, 0.1527625000, 0.2665196000, 0.5308602000", \
                        "0.0778202900, 0.0874385900, 0.1071714000, 0.1441031000, 0.2078487000, 0.3229348000, 0.5871988000", \
                        "0.0943447800, 0.1085229000, 0.1377533000, 0.1931419000, 0.2897787000, 0.4477489000, 0.7182746000", \
                        "0.0976672300, 0.1183833000, 0.1617302000, 0.2434911000, 0.3872206000, 0.6256120000, 1.0036410000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0640027400, 0.0759825700, 0.1038541000, 0.1688872000, 0.3202601000, 0.6733862000, 1.4970020000", \
                        "0.0639088900, 0.0759434200, 0.1038727000, 0.1688273000, 0.3202417000, 0.6734065000, 1.4969460000", \
                        "0.0633505700, 0.0753502600, 0.1037070000, 0.1688143000, 0.3202384000, 0.6734221000, 1.4970120000", \
                        "0.0755558400, 0.0850414200, 0.1085518000, 0.1690965000, 0.3202476000, 0.6733315000, 1.4970410000", \
                        "0.1072771000, 0.1195064000, 0.1444624000, 0.1934872000, 0.3259288000, 0.6733335000, 1.4971210000", \
                        "0.1565682000, 0.1731952000, 0.2075436000, 0.2736781000, 0.3941543000, 0.6930434000, 1.4969580000", \
                        "0.2421250000, 0.2640272000, 0.3097010000, 0.4021859000, 0.5706771000, 0.8601268000, 1.5524720000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0262340900, 0.0314573000, 0.0435958700, 0.0718672100, 0.1375153000, 0.2905339000, 0.6475466000", \
                        "0.0261093900, 0.0313664300, 0.0435508900, 0.0718148500, 0.1374872000, 0.2905643000, 0.6475094000", \
                        "0.0285560300, 0.0330720300, 0.0440951500, 0.0718296200, 0.1374964000, 0.2905929000, 0.6475728000", \
                        "0.0421714300, 0.0468297500, 0.0565542200, 0.0785282100, 0.1383379000, 0.2905377000, 0.6475612000", \
                        "0.0669839800, 0.0733606100, 0.0864374500, 0.1124118000, 0.1623363000, 0.2951908000, 0.6475684000", \
                        "0.1124822000, 0.1213953000, 0.1398563000, 0.1757519000, 0.2409722000, 0.3588997000, 0.6617249000", \
                        "0.1984002000, 0.2114536000, 0.2379750000, 0.2888962000, 0.3799311000, 0.5386208000, 0.8158456000");
                }
            }
            internal_power () {
                related_pin : "C0";
                rise_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0142730460, 0.0154041102, 0.0180008496, 0.0239620140, 0.0377333640, 0.0697419000, 0.1443334320", \
                        "0.0140717340, 0.0152061642, 0.0178213896, 0.0238266540, 0.0376532640, 0.0697039200, 0.1443190320", \
                        "0.0138853440, 0.0150064002, 0.0176071896, 0.0236212740, 0.0374991840, 0.0696146400, 0.1442758320", \
                        "0.0137404620, 0.0148497642, 0.0174266496, 0.0234074340, 0.0372815640, 0.0694517400, 0.1441822320", \
                        "0.0137113380, 0.0148021542, 0.0173472696, 0.0232789140, 0.0370914840, 0.0692382600, 0.1440166320", \
                        "0.0144953460, 0.0155194362, 0.0179452296, 0.0237011940, 0.0373031640, 0.0692452800, 0.1438960320", \
                        "0.0177602400, 0.0186596082, 0.0208493496, 0.0262161540, 0.0392613840, 0.0705346200, 0.1445116320");
                }
                fall_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0015601860, 0.0004849542, -0.0020270304, -0.0078950160, -0.0215944020, -0.0535612500, -0.1281380940", \
                        "0.0013984560, 0.0003311802, -0.0021678624, -0.0080203320, -0.0217066680, -0.0536653980, -0.1282381020", \
                        "0.0011886840, 0.0001331082, -0.0023440104, -0.0081644580, -0.0218186100, -0.0537546960, -0.1283149620", \
                        "0.0009793260, -0.0000731898, -0.0025386084, -0.0083299320, -0.0219403800, -0.0538367940, -0.1283720400", \
                        "0.0010074420, -0.0000710658, -0.0025776144, -0.0084091860, -0.0220288860, -0.0539038260, -0.1284146100", \
                        "0.0019428300, 0.0007946082, -0.0018481284, -0.0078957000, -0.0217498320, -0.0537793200, -0.1283589900", \
                        "0.0053389800, 0.0040841262, 0.0012109536, -0.0052832880, -0.0198386280, -0.0526200480, -0.1277257140");
                }
            }
            internal_power () {
                related_pin : "C1";
                rise_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0151733520, 0.0162733482, 0.0188220096, 0.0247293540, 0.0384584040, 0.0704417400, 0.1450246320", \
                        "0.0150089040, 0.0161196282, 0.0186904296, 0.0246310740, 0.0383936040, 0.0703998000, 0.1449958320", \
                        "0.0148506660, 0.0159582042, 0.0185318496, 0.0244942740, 0.0382969440, 0.0703416600, 0.1449616320", \
                        "0.0148894740, 0.0159699762, 0.0184998096, 0.0244161540, 0.0382046040, 0.0702714600, 0.1449202320", \
                        "0.0154971540, 0.0165334482, 0.0189750096, 0.0247433940, 0.0383590440, 0.0703096200, 0.1449184320", \
                        "0.0175183200, 0.0184905882, 0.0207994896, 0.0263165940, 0.0395335440, 0.0710193600, 0.1452694320", \
                        "0.0229264200, 0.0238137282, 0.0259345296, 0.0310739940, 0.0436245840, 0.0741209400, 0.1472404320");
                }
                fall_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("-0.0010971108, -0.0021457404, -0.0046216224, -0.0104550799, -0.0241308709, -0.0560847996, -0.1306551409", \
                        "-0.0012852180, -0.0023133402, -0.0047536056, -0.0105428502, -0.0241817832, -0.0561133287, -0.1306723799", \
                        "-0.0015363180, -0.0025541136, -0.0049652586, -0.0106995654, -0.0242765280, -0.0561630672, -0.1306972845", \
                        "-0.0017571456, -0.0027892242, -0.0052120314, -0.0109277712, -0.0244424034, -0.0562585950, -0.1307450502", \
                        "-0.0017672040, -0.0028373220, -0.0053211906, -0.0111041154, -0.0246384486, -0.0564062958, -0.1308290742", \
                        "-0.0008097332, -0.0020139694, -0.0047261520, -0.0107912610, -0.0245658528, -0.0564626430, -0.1308992094", \
                        "0.0035011440, 0.0020383182, -0.0012059064, -0.0081925920, -0.0230483538, -0.0557110296, -0.1305720734");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0123272820, 0.0134896302, 0.0161263296, 0.0221200740, 0.0359092440, 0.0679257000, 0.1425208320", \
                        "0.0120472380, 0.0132204402, 0.0158961096, 0.0219650940, 0.0358329240, 0.0679032000, 0.1425262320", \
                        "0.0118006200, 0.0129483342, 0.0156043296, 0.0217019340, 0.0356552640, 0.0678119400, 0.1424902320", \
                        "0.0117938880, 0.0128917602, 0.0154624896, 0.0214697340, 0.0354110040, 0.0676413000, 0.1424002320", \
                        "0.0123150960, 0.0133597242, 0.0158214096, 0.0216403740, 0.0353654640, 0.0674929800, 0.1422742320", \
                        "0.0140160600, 0.0149937462, 0.0173235096, 0.0228989340, 0.0362278440, 0.0678922200, 0.1423642320", \
                        "0.0185605200, 0.0194219082, 0.0215337096, 0.0267466140, 0.0395020440, 0.0703049400, 0.1437358320");
                }
                fall_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("-0.0009505352, -0.0019831183, -0.0044376779, -0.0102500165, -0.0239107644, -0.0558564694, -0.1304228810", \
                        "-0.0011017170, -0.0021091986, -0.0045180329, -0.0102745054, -0.0238879330, -0.0558045747, -0.1303563103", \
                        "-0.0013451634, -0.0023402826, -0.0047126016, -0.0103992946, -0.0239382099, -0.0558010690, -0.1303231806", \
                        "-0.0015893838, -0.0026017686, -0.0049840776, -0.0106383654, -0.0240945291, -0.0558749738, -0.1303434630", \
                        "-0.0015217542, -0.0026001342, -0.0050831748, -0.0108328950, -0.0243026118, -0.0560170202, -0.1304144230", \
                        "-0.0003145770, -0.0015468570, -0.0043066319, -0.0104222785, -0.0242069364, -0.0560650397, -0.1304696041", \
                        "0.0039271860, 0.0024834582, -0.0007329564, -0.0077010840, -0.0225667458, -0.0552494412, -0.1301037048");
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
