library ("ovis__ss_100C_1v60") {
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
    default_operating_conditions : "ss_100C_1v60";
    nom_process : 1.0000000000;
    nom_temperature : 100.0000000000;
    nom_voltage : 1.6000000000;
    operating_conditions ("ss_100C_1v60") {
        process : 1.0000000000;
        temperature : 100.0000000000;
        voltage : 1.6000000000;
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
    voltage_map ("VPB", 1.6000000000);
    voltage_map ("VPWR", 1.6000000000);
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
            value : 0.0091822112;
            when : "!C0&!C1&!CIN";
        }
        leakage_power () {
            value : 0.0129083056;
            when : "!C0&!C1&CIN";
        }
        leakage_power () {
            value : 0.0121096624;
            when : "!C0&C1&!CIN";
        }
        leakage_power () {
            value : 5.6411088000;
            when : "!C0&C1&CIN";
        }
        leakage_power () {
            value : 4.5364064000;
            when : "C0&C1&!CIN";
        }
        leakage_power () {
            value : 3.0456960000;
            when : "C0&C1&CIN";
        }
        cell_leakage_power : 2.2095685632;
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
            capacitance : 0.0030109000;
            rise_capacitance : 0.0030129625;
            fall_capacitance : 0.0030088375;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("C1") {
            direction : "input";
            capacitance : 0.0029484563;
            rise_capacitance : 0.0029608000;
            fall_capacitance : 0.0029361125;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CIN") {
            direction : "input";
            capacitance : 0.0032857781;
            rise_capacitance : 0.0032880000;
            fall_capacitance : 0.0032835562;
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
                    values("0.0940199900, 0.1052250000, 0.1309273000, 0.1900040000, 0.3266763000, 0.6445816000, 1.3854910000", \
                        "0.0980658600, 0.1093515000, 0.1352682000, 0.1946809000, 0.3317275000, 0.6498172000, 1.3908590000", \
                        "0.1081384000, 0.1194213000, 0.1454127000, 0.2051487000, 0.3426327000, 0.6611837000, 1.4024310000", \
                        "0.1299628000, 0.1411271000, 0.1669653000, 0.2265560000, 0.3643433000, 0.6833811000, 1.4251430000", \
                        "0.1676462000, 0.1817742000, 0.2121377000, 0.2741520000, 0.4118902000, 0.7312457000, 1.4736150000", \
                        "0.2161835000, 0.2366093000, 0.2790325000, 0.3622617000, 0.5204284000, 0.8414759000, 1.5843060000", \
                        "0.2758133000, 0.3058353000, 0.3683572000, 0.4887322000, 0.7048723000, 1.0900310000, 1.8411990000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0375316600, 0.0414790100, 0.0503773400, 0.0703290700, 0.1154397000, 0.2190315000, 0.4593236000", \
                        "0.0427030300, 0.0466656300, 0.0555927200, 0.0755747200, 0.1207151000, 0.2243268000, 0.4646295000", \
                        "0.0551413400, 0.0590791300, 0.0680000400, 0.0880412900, 0.1332546000, 0.2369158000, 0.4772482000", \
                        "0.0826174900, 0.0875359900, 0.0973974800, 0.1174140000, 0.1626303000, 0.2663604000, 0.5067249000", \
                        "0.1250272000, 0.1324077000, 0.1481237000, 0.1781365000, 0.2311919000, 0.3347611000, 0.5750562000", \
                        "0.1856712000, 0.1977424000, 0.2221343000, 0.2696697000, 0.3535337000, 0.4909011000, 0.7333745000", \
                        "0.2705117000, 0.2892634000, 0.3274589000, 0.4017919000, 0.5340341000, 0.7513494000, 1.0890530000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0866755900, 0.1020074000, 0.1377254000, 0.2211301000, 0.4156393000, 0.8691410000, 1.9270450000", \
                        "0.0866837000, 0.1019808000, 0.1377426000, 0.2211441000, 0.4156402000, 0.8691744000, 1.9269680000", \
                        "0.0866619200, 0.1019714000, 0.1377378000, 0.2213175000, 0.4157133000, 0.8692709000, 1.9269910000", \
                        "0.0893543600, 0.1035330000, 0.1383392000, 0.2211658000, 0.4159211000, 0.8691496000, 1.9270880000", \
                        "0.1147048000, 0.1265988000, 0.1558824000, 0.2303141000, 0.4162258000, 0.8695846000, 1.9273480000", \
                        "0.1718951000, 0.1863544000, 0.2183027000, 0.2886800000, 0.4510388000, 0.8743197000, 1.9279130000", \
                        "0.2735159000, 0.2921481000, 0.3330539000, 0.4192684000, 0.5929813000, 0.9669900000, 1.9449980000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0336939800, 0.0382614100, 0.0490327300, 0.0742725700, 0.1333996000, 0.2716532000, 0.5945074000", \
                        "0.0333689000, 0.0380553600, 0.0489507500, 0.0742664100, 0.1333336000, 0.2717084000, 0.5944990000", \
                        "0.0334097100, 0.0378466400, 0.0485541900, 0.0741058900, 0.1333733000, 0.2716787000, 0.5944912000", \
                        "0.0445942100, 0.0477746800, 0.0560416500, 0.0775227000, 0.1333801000, 0.2716683000, 0.5945464000", \
                        "0.0722735900, 0.0773143000, 0.0876147900, 0.1079778000, 0.1514911000, 0.2741546000, 0.5945213000", \
                        "0.1210891000, 0.1285709000, 0.1442889000, 0.1750411000, 0.2295291000, 0.3280574000, 0.6042933000", \
                        "0.2080085000, 0.2204964000, 0.2453747000, 0.2929128000, 0.3750998000, 0.5102098000, 0.7404831000");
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
                    values("0.0494546700, 0.0550484600, 0.0678386600, 0.0970204900, 0.1641207000, 0.3196224000, 0.6815867000", \
                        "0.0541786100, 0.0598163400, 0.0726631600, 0.1019327000, 0.1691017000, 0.3246598000, 0.6866771000", \
                        "0.0657483100, 0.0713936100, 0.0842910600, 0.1136628000, 0.1809509000, 0.3366260000, 0.6986442000", \
                        "0.0930377600, 0.0992328100, 0.1121022000, 0.1413398000, 0.2086628000, 0.3644065000, 0.7265028000", \
                        "0.1345610000, 0.1441414000, 0.1648180000, 0.2035932000, 0.2736381000, 0.4290640000, 0.7910569000", \
                        "0.1856129000, 0.2014144000, 0.2336313000, 0.2961084000, 0.4048699000, 0.5799986000, 0.9410217000", \
                        "0.2421622000, 0.2649854000, 0.3143427000, 0.4108439000, 0.5833966000, 0.8633426000, 1.2899050000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0557087600, 0.0621516500, 0.0769772900, 0.1110951000, 0.1900654000, 0.3738127000, 0.8021740000", \
                        "0.0605823300, 0.0671423000, 0.0821408600, 0.1164466000, 0.1955816000, 0.3794381000, 0.8078419000", \
                        "0.0709078500, 0.0775433200, 0.0927201700, 0.1273178000, 0.2067487000, 0.3908026000, 0.8193212000", \
                        "0.0927236900, 0.0999190200, 0.1154440000, 0.1503054000, 0.2301368000, 0.4145432000, 0.8432935000", \
                        "0.1303388000, 0.1399014000, 0.1600526000, 0.2008679000, 0.2831395000, 0.4681478000, 0.8973342000", \
                        "0.1870524000, 0.2019129000, 0.2320565000, 0.2897097000, 0.3945184000, 0.5914671000, 1.0217040000", \
                        "0.2661379000, 0.2899306000, 0.3374535000, 0.4272911000, 0.5820473000, 0.8415185000, 1.3076850000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0499695100, 0.0576268200, 0.0757327500, 0.1179357000, 0.2170190000, 0.4483580000, 0.9883105000", \
                        "0.0498704100, 0.0576017600, 0.0756890400, 0.1179502000, 0.2169650000, 0.4483504000, 0.9882794000", \
                        "0.0496091800, 0.0572164400, 0.0755267000, 0.1179198000, 0.2171248000, 0.4484209000, 0.9883282000", \
                        "0.0608388900, 0.0668116300, 0.0817808100, 0.1196216000, 0.2171399000, 0.4484853000, 0.9882492000", \
                        "0.0977696400, 0.1051826000, 0.1202578000, 0.1497627000, 0.2297313000, 0.4484755000, 0.9882931000", \
                        "0.1599736000, 0.1712435000, 0.1955805000, 0.2398360000, 0.3156179000, 0.4899917000, 0.9889812000", \
                        "0.2576846000, 0.2768604000, 0.3166848000, 0.3899369000, 0.5110038000, 0.7020794000, 1.0975080000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0445540400, 0.0529109500, 0.0724872800, 0.1180407000, 0.2240092000, 0.4713431000, 1.0482300000", \
                        "0.0446178200, 0.0529379700, 0.0724405400, 0.1180039000, 0.2240742000, 0.4713931000, 1.0483690000", \
                        "0.0446574300, 0.0529686300, 0.0725469100, 0.1180112000, 0.2241030000, 0.4714410000, 1.0483730000", \
                        "0.0494416900, 0.0569551700, 0.0748787400, 0.1184477000, 0.2240884000, 0.4714936000, 1.0485290000", \
                        "0.0692670500, 0.0765289900, 0.0937275300, 0.1320883000, 0.2288134000, 0.4714815000, 1.0482410000", \
                        "0.1117417000, 0.1203897000, 0.1399164000, 0.1821550000, 0.2714886000, 0.4883763000, 1.0484300000", \
                        "0.1968986000, 0.2091898000, 0.2341773000, 0.2863414000, 0.3875862000, 0.5968465000, 1.0938320000");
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
                    values("0.0756706200, 0.0870300500, 0.1129626000, 0.1722341000, 0.3090317000, 0.6269788000, 1.3679530000", \
                        "0.0780599600, 0.0896385100, 0.1159521000, 0.1757523000, 0.3130083000, 0.6312587000, 1.3723600000", \
                        "0.0858542100, 0.0973928600, 0.1239044000, 0.1842050000, 0.3221730000, 0.6409444000, 1.3823710000", \
                        "0.1085066000, 0.1194910000, 0.1454705000, 0.2055488000, 0.3439332000, 0.6633940000, 1.4053450000", \
                        "0.1494980000, 0.1653157000, 0.1977649000, 0.2597796000, 0.3969612000, 0.7163057000, 1.4587050000", \
                        "0.1992833000, 0.2228334000, 0.2715341000, 0.3641979000, 0.5261492000, 0.8427261000, 1.5835670000", \
                        "0.2566499000, 0.2899941000, 0.3598325000, 0.4962061000, 0.7394353000, 1.1408060000, 1.8792800000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0484504400, 0.0550149900, 0.0699531600, 0.1042037000, 0.1832828000, 0.3670968000, 0.7954802000", \
                        "0.0529661100, 0.0596425800, 0.0748181700, 0.1093255000, 0.1886171000, 0.3725667000, 0.8010202000", \
                        "0.0636346100, 0.0704115900, 0.0858070700, 0.1206770000, 0.2003425000, 0.3845428000, 0.8131366000", \
                        "0.0886375000, 0.0962494600, 0.1118079000, 0.1468488000, 0.2269508000, 0.4115465000, 0.8403924000", \
                        "0.1266945000, 0.1383984000, 0.1622408000, 0.2070218000, 0.2889560000, 0.4738359000, 0.9029614000", \
                        "0.1805087000, 0.1982468000, 0.2344487000, 0.3029881000, 0.4213207000, 0.6190646000, 1.0478400000", \
                        "0.2551773000, 0.2824369000, 0.3367015000, 0.4403868000, 0.6207043000, 0.9148275000, 1.3852050000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0865852000, 0.1019189000, 0.1377195000, 0.2211555000, 0.4156538000, 0.8691500000, 1.9270880000", \
                        "0.0865538500, 0.1019206000, 0.1377146000, 0.2211453000, 0.4156482000, 0.8691723000, 1.9270640000", \
                        "0.0861481200, 0.1017019000, 0.1377209000, 0.2211758000, 0.4156637000, 0.8692731000, 1.9269710000", \
                        "0.0922114400, 0.1055241000, 0.1383946000, 0.2212016000, 0.4158271000, 0.8693127000, 1.9269970000", \
                        "0.1297004000, 0.1427682000, 0.1682622000, 0.2354676000, 0.4162092000, 0.8691607000, 1.9269870000", \
                        "0.1906402000, 0.2097081000, 0.2475176000, 0.3207876000, 0.4686910000, 0.8746245000, 1.9279170000", \
                        "0.2915414000, 0.3178776000, 0.3735781000, 0.4806083000, 0.6682894000, 1.0132630000, 1.9453010000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0444203600, 0.0528173700, 0.0724551500, 0.1179894000, 0.2240017000, 0.4713413000, 1.0482840000", \
                        "0.0443717700, 0.0528378200, 0.0723906100, 0.1179951000, 0.2240685000, 0.4713517000, 1.0483620000", \
                        "0.0440564300, 0.0525771600, 0.0722986000, 0.1179872000, 0.2240859000, 0.4714427000, 1.0484060000", \
                        "0.0533536500, 0.0597740400, 0.0762079300, 0.1182691000, 0.2240713000, 0.4714647000, 1.0485690000", \
                        "0.0827527200, 0.0902057100, 0.1072384000, 0.1411773000, 0.2305630000, 0.4714852000, 1.0482700000", \
                        "0.1348229000, 0.1457130000, 0.1685481000, 0.2138851000, 0.2972400000, 0.4953838000, 1.0484410000", \
                        "0.2295905000, 0.2458979000, 0.2796068000, 0.3441351000, 0.4588854000, 0.6615387000, 1.1138600000");
                }
            }
            internal_power () {
                related_pin : "C0";
                rise_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0116633600, 0.0125438048, 0.0145730624, 0.0192556160, 0.0301135360, 0.0553892800, 0.1142878080", \
                        "0.0115650080, 0.0124543968, 0.0145029824, 0.0192151360, 0.0301020160, 0.0553974400, 0.1143054080", \
                        "0.0114254720, 0.0123140608, 0.0143698624, 0.0191084160, 0.0300364160, 0.0553676800, 0.1142974080", \
                        "0.0113001760, 0.0121795488, 0.0142220224, 0.0189564160, 0.0299117760, 0.0552907200, 0.1142574080", \
                        "0.0112074560, 0.0120791168, 0.0141058624, 0.0188148160, 0.0297533760, 0.0551577600, 0.1141678080", \
                        "0.0113288320, 0.0121772608, 0.0141639424, 0.0188148160, 0.0296829760, 0.0550318400, 0.1140286080", \
                        "0.0125671520, 0.0133445088, 0.0151985024, 0.0196404160, 0.0302408960, 0.0552924800, 0.1140526080");
                }
                fall_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0017759680, 0.0009250208, -0.0010617376, -0.0057002560, -0.0165262080, -0.0417854080, -0.1007122880", \
                        "0.0016598400, 0.0008136928, -0.0011654336, -0.0057949760, -0.0166134560, -0.0418680480, -0.1007925600", \
                        "0.0015017760, 0.0006647648, -0.0012979936, -0.0059051520, -0.0167022080, -0.0419422080, -0.1008588320", \
                        "0.0013145440, 0.0004847168, -0.0014620896, -0.0060397760, -0.0168000000, -0.0420097120, -0.1009081280", \
                        "0.0012106240, 0.0003721088, -0.0015850656, -0.0061634720, -0.0169022400, -0.0420785440, -0.1009508320", \
                        "0.0015088640, 0.0006376768, -0.0013812096, -0.0060503040, -0.0168724320, -0.0420857280, -0.1009618240", \
                        "0.0029449440, 0.0020154208, -0.0001243616, -0.0050142080, -0.0161504480, -0.0416670080, -0.1007391840");
                }
            }
            internal_power () {
                related_pin : "C1";
                rise_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0123474880, 0.0132089248, 0.0152108224, 0.0198650560, 0.0307021760, 0.0559659200, 0.1148878080", \
                        "0.0122719200, 0.0131405728, 0.0151551424, 0.0198256960, 0.0306772160, 0.0559502400, 0.1148782080", \
                        "0.0121568480, 0.0130309248, 0.0150581824, 0.0197514560, 0.0306292160, 0.0559224000, 0.1148606080", \
                        "0.0120759520, 0.0129433568, 0.0149639424, 0.0196607360, 0.0305594560, 0.0558793600, 0.1148366080", \
                        "0.0122124480, 0.0130569248, 0.0150359424, 0.0196765760, 0.0305325760, 0.0558444800, 0.1148110080", \
                        "0.0129385440, 0.0137471648, 0.0156535424, 0.0201639360, 0.0308405760, 0.0559918400, 0.1148622080", \
                        "0.0151111200, 0.0158703808, 0.0176700224, 0.0219703360, 0.0322933760, 0.0569774400, 0.1153310080");
                }
                fall_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("-0.0005251475, -0.0013593522, -0.0033233418, -0.0079400144, -0.0187511312, -0.0440027456, -0.1029270256", \
                        "-0.0006513254, -0.0014706624, -0.0034100923, -0.0079975613, -0.0187849040, -0.0440222272, -0.1029393280", \
                        "-0.0008388352, -0.0016456320, -0.0035580336, -0.0081029843, -0.0188471672, -0.0440547880, -0.1029558992", \
                        "-0.0010412400, -0.0018511520, -0.0037583520, -0.0082729030, -0.0189623720, -0.0441186584, -0.1029875171", \
                        "-0.0011541360, -0.0019823552, -0.0039185088, -0.0084565456, -0.0191287488, -0.0442303870, -0.1030479352", \
                        "-0.0009630736, -0.0018289712, -0.0038309360, -0.0084614336, -0.0192199536, -0.0443449504, -0.1031299210", \
                        "0.0003862128, -0.0005853104, -0.0027817072, -0.0076989552, -0.0187734544, -0.0441593946, -0.1030835640");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0100615840, 0.0109561568, 0.0130023424, 0.0176981760, 0.0285639360, 0.0538435200, 0.1127454080", \
                        "0.0099245600, 0.0108363648, 0.0129164224, 0.0176576960, 0.0285623360, 0.0538665600, 0.1127790080", \
                        "0.0097267200, 0.0106397728, 0.0127373824, 0.0175260160, 0.0284912960, 0.0538411200, 0.1127790080", \
                        "0.0095924800, 0.0104816128, 0.0125497024, 0.0173338560, 0.0283452160, 0.0537593600, 0.1127406080", \
                        "0.0097054880, 0.0105576128, 0.0125561024, 0.0172452160, 0.0281978560, 0.0536326400, 0.1126606080", \
                        "0.0103670400, 0.0111769888, 0.0130903424, 0.0176245760, 0.0283621760, 0.0536268800, 0.1125854080", \
                        "0.0123089760, 0.0130578688, 0.0148524224, 0.0191751360, 0.0295664960, 0.0543438400, 0.1128782080");
                }
                fall_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("-0.0004178208, -0.0012417328, -0.0031920400, -0.0077946960, -0.0185957104, -0.0438417104, -0.1027632928", \
                        "-0.0005159605, -0.0013193904, -0.0032359408, -0.0078001888, -0.0185691888, -0.0437957664, -0.1027075744", \
                        "-0.0007032107, -0.0014896133, -0.0033687786, -0.0078756480, -0.0185906816, -0.0437799328, -0.1026716272", \
                        "-0.0009380688, -0.0017272240, -0.0035955336, -0.0080560070, -0.0186970336, -0.0438240208, -0.1026774928", \
                        "-0.0010460928, -0.0018685040, -0.0037844672, -0.0082745645, -0.0188821752, -0.0439358432, -0.1027294752", \
                        "-0.0006696875, -0.0015571301, -0.0035902733, -0.0082424336, -0.0189804675, -0.0440561638, -0.1028075568", \
                        "0.0010018880, 0.0000039360, -0.0022450256, -0.0072452768, -0.0184062784, -0.0438269472, -0.1027397328");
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
