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
    power_lut_template ("energy_in_7") {
        variable_1 : "input_transition_time";
        index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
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
            /* capacitance: input charge / VDD over the edge, slew 0.1224740000 ns, load 0.0063473000 pF, side C1&!CIN */
            capacitance : 0.0030079156;
            rise_capacitance : 0.0030129500;
            fall_capacitance : 0.0030028812;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                /* output still: C1&CIN */
                /* output load: 0.0063473000 pF */
                rise_power ("energy_in_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0023168800, -0.0024822240, -0.0026596640, -0.0027954880, -0.0028841600, -0.0029433920, -0.0029849280");
                }
                fall_power ("energy_in_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0032158400, 0.0032718560, 0.0032973600, 0.0033092960, 0.0033153440, 0.0033186720, 0.0033203840");
                }
            }
        }
        pin ("C1") {
            direction : "input";
            /* capacitance: input charge / VDD over the edge, slew 0.1224740000 ns, load 0.0063473000 pF, side !C0&CIN */
            capacitance : 0.0029455563;
            rise_capacitance : 0.0029608000;
            fall_capacitance : 0.0029303125;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                /* output still: !C0&!CIN */
                /* output load: 0.0063473000 pF */
                rise_power ("energy_in_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0032047040, -0.0032114880, -0.0032144640, -0.0032157920, -0.0032163360, -0.0032165920, -0.0032167360");
                }
                fall_power ("energy_in_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0032411360, 0.0032268000, 0.0032192160, 0.0032178560, 0.0032176160, 0.0032173600, 0.0032170560");
                }
            }
        }
        pin ("CIN") {
            direction : "input";
            /* capacitance: input charge / VDD over the edge, slew 0.1224740000 ns, load 0.0063473000 pF, side !C0&C1 */
            capacitance : 0.0032826281;
            rise_capacitance : 0.0032879937;
            fall_capacitance : 0.0032772625;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                /* output still: !C0&!C1 | C0&C1 */
                /* output load: 0.0063473000 pF */
                rise_power ("energy_in_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0014764528, -0.0014826816, -0.0014853872, -0.0014865808, -0.0014870464, -0.0014872272, -0.0014872448");
                }
                fall_power ("energy_in_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0037371040, 0.0037783200, 0.0037962720, 0.0038040320, 0.0038074400, 0.0038089760, 0.0038098880");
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
                    values("0.0940085100, 0.1052201000, 0.1309127000, 0.1900036000, 0.3266806000, 0.6445503000, 1.3854660000", \
                        "0.0980373500, 0.1093315000, 0.1352622000, 0.1946724000, 0.3317204000, 0.6498275000, 1.3908700000", \
                        "0.1081222000, 0.1194287000, 0.1454147000, 0.2051265000, 0.3426165000, 0.6611290000, 1.4024540000", \
                        "0.1299907000, 0.1411649000, 0.1669468000, 0.2265648000, 0.3643549000, 0.6834177000, 1.4251520000", \
                        "0.1676009000, 0.1817251000, 0.2121271000, 0.2741516000, 0.4118683000, 0.7312422000, 1.4736220000", \
                        "0.2162439000, 0.2366228000, 0.2790792000, 0.3622571000, 0.5204334000, 0.8414507000, 1.5843170000", \
                        "0.2758839000, 0.3058436000, 0.3683899000, 0.4887207000, 0.7048696000, 1.0900290000, 1.8411880000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0375334600, 0.0414806500, 0.0503787000, 0.0703307000, 0.1154414000, 0.2190331000, 0.4593254000", \
                        "0.0427037600, 0.0466662000, 0.0555941000, 0.0755755100, 0.1207157000, 0.2243277000, 0.4646301000", \
                        "0.0551435700, 0.0590757800, 0.0679987100, 0.0880434300, 0.1332559000, 0.2369172000, 0.4772478000", \
                        "0.0825430000, 0.0875464400, 0.0973967900, 0.1174159000, 0.1626301000, 0.2663614000, 0.5067244000", \
                        "0.1249440000, 0.1324040000, 0.1479668000, 0.1781277000, 0.2311958000, 0.3347617000, 0.5750544000", \
                        "0.1860678000, 0.1973209000, 0.2219181000, 0.2696690000, 0.3535108000, 0.4909048000, 0.7333700000", \
                        "0.2701385000, 0.2889668000, 0.3268677000, 0.4017813000, 0.5340631000, 0.7513771000, 1.0890220000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0867015300, 0.1019915000, 0.1377347000, 0.2211394000, 0.4156497000, 0.8691859000, 1.9270380000", \
                        "0.0867558200, 0.1019940000, 0.1377609000, 0.2211845000, 0.4156427000, 0.8691844000, 1.9269650000", \
                        "0.0866609300, 0.1020087000, 0.1378234000, 0.2212794000, 0.4157146000, 0.8692460000, 1.9269770000", \
                        "0.0893899200, 0.1035100000, 0.1383417000, 0.2212081000, 0.4156882000, 0.8693256000, 1.9270210000", \
                        "0.1146920000, 0.1265277000, 0.1558790000, 0.2303771000, 0.4161355000, 0.8695753000, 1.9273630000", \
                        "0.1716854000, 0.1865862000, 0.2185819000, 0.2887798000, 0.4508461000, 0.8743194000, 1.9273470000", \
                        "0.2730342000, 0.2920648000, 0.3334766000, 0.4188100000, 0.5930894000, 0.9664160000, 1.9467220000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0336656000, 0.0382416300, 0.0490288200, 0.0743235700, 0.1334048000, 0.2716604000, 0.5945697000", \
                        "0.0333641200, 0.0380522000, 0.0489501400, 0.0742608000, 0.1333430000, 0.2716505000, 0.5945510000", \
                        "0.0334032200, 0.0380235600, 0.0485809500, 0.0741231800, 0.1333856000, 0.2716571000, 0.5945197000", \
                        "0.0446026300, 0.0477632000, 0.0560344200, 0.0775183200, 0.1334684000, 0.2716349000, 0.5945356000", \
                        "0.0719982900, 0.0770830600, 0.0874334300, 0.1079481000, 0.1513685000, 0.2741942000, 0.5945313000", \
                        "0.1209185000, 0.1287510000, 0.1444081000, 0.1749757000, 0.2295270000, 0.3279695000, 0.6041031000", \
                        "0.2082358000, 0.2197088000, 0.2451053000, 0.2932772000, 0.3754885000, 0.5105006000, 0.7401262000");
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
                    values("0.0494617200, 0.0550601500, 0.0678462800, 0.0970308300, 0.1641330000, 0.3196356000, 0.6816298000", \
                        "0.0541785500, 0.0598117200, 0.0726631800, 0.1019330000, 0.1691083000, 0.3246625000, 0.6866414000", \
                        "0.0657442800, 0.0713923200, 0.0842923500, 0.1136663000, 0.1809588000, 0.3366317000, 0.6986807000", \
                        "0.0930290800, 0.0992036300, 0.1121102000, 0.1413497000, 0.2086635000, 0.3644079000, 0.7265143000", \
                        "0.1343063000, 0.1441989000, 0.1647670000, 0.2036050000, 0.2736415000, 0.4291245000, 0.7910621000", \
                        "0.1856881000, 0.2009880000, 0.2336866000, 0.2961455000, 0.4048760000, 0.5799802000, 0.9408941000", \
                        "0.2422053000, 0.2655997000, 0.3141876000, 0.4107063000, 0.5833845000, 0.8633429000, 1.2899120000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0557002400, 0.0621515100, 0.0769785400, 0.1110923000, 0.1900667000, 0.3738213000, 0.8021736000", \
                        "0.0605809500, 0.0671410400, 0.0821397100, 0.1164460000, 0.1955812000, 0.3794322000, 0.8078408000", \
                        "0.0708920400, 0.0775626900, 0.0927234400, 0.1273184000, 0.2067501000, 0.3908039000, 0.8193214000", \
                        "0.0927294600, 0.0999235300, 0.1154486000, 0.1503093000, 0.2301315000, 0.4145453000, 0.8432948000", \
                        "0.1303893000, 0.1399223000, 0.1600206000, 0.2008610000, 0.2831334000, 0.4681526000, 0.8973301000", \
                        "0.1870633000, 0.2017240000, 0.2320274000, 0.2896986000, 0.3945159000, 0.5914612000, 1.0217200000", \
                        "0.2665818000, 0.2895617000, 0.3375917000, 0.4272747000, 0.5820327000, 0.8415301000, 1.3076840000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0499571300, 0.0576252500, 0.0756934200, 0.1180024000, 0.2170786000, 0.4483744000, 0.9883279000", \
                        "0.0498609800, 0.0576022200, 0.0756447700, 0.1179640000, 0.2169672000, 0.4483965000, 0.9882060000", \
                        "0.0496114400, 0.0572455800, 0.0756221700, 0.1179226000, 0.2170895000, 0.4484499000, 0.9881731000", \
                        "0.0608483200, 0.0667593700, 0.0816645500, 0.1196422000, 0.2170800000, 0.4485850000, 0.9883129000", \
                        "0.0979360600, 0.1052038000, 0.1202580000, 0.1497824000, 0.2294651000, 0.4485048000, 0.9883601000", \
                        "0.1602249000, 0.1719006000, 0.1956068000, 0.2396025000, 0.3156085000, 0.4899948000, 0.9890363000", \
                        "0.2575578000, 0.2763059000, 0.3166030000, 0.3891537000, 0.5112436000, 0.7018980000, 1.0960270000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0445515500, 0.0529115200, 0.0724624000, 0.1180780000, 0.2240142000, 0.4713448000, 1.0483420000", \
                        "0.0445954000, 0.0529771600, 0.0724393400, 0.1180060000, 0.2240599000, 0.4713729000, 1.0482420000", \
                        "0.0446734200, 0.0529777100, 0.0725444100, 0.1180360000, 0.2240162000, 0.4713768000, 1.0483040000", \
                        "0.0494070800, 0.0569567500, 0.0749411700, 0.1184580000, 0.2240834000, 0.4714522000, 1.0485630000", \
                        "0.0687356500, 0.0765923200, 0.0937942700, 0.1321313000, 0.2288285000, 0.4714692000, 1.0482460000", \
                        "0.1115345000, 0.1209738000, 0.1401509000, 0.1820990000, 0.2714623000, 0.4882659000, 1.0483140000", \
                        "0.1977772000, 0.2088474000, 0.2335226000, 0.2862451000, 0.3871645000, 0.5969326000, 1.0941870000");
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
                    values("0.0756463900, 0.0870116400, 0.1129462000, 0.1722257000, 0.3090258000, 0.6269570000, 1.3679530000", \
                        "0.0780547000, 0.0896302200, 0.1159441000, 0.1757503000, 0.3130046000, 0.6312319000, 1.3723310000", \
                        "0.0858472800, 0.0973947100, 0.1239133000, 0.1842007000, 0.3221853000, 0.6409482000, 1.3823490000", \
                        "0.1085205000, 0.1195079000, 0.1454490000, 0.2055624000, 0.3439311000, 0.6634208000, 1.4053480000", \
                        "0.1494545000, 0.1653105000, 0.1977761000, 0.2597700000, 0.3969281000, 0.7163088000, 1.4587000000", \
                        "0.1991175000, 0.2227437000, 0.2715005000, 0.3642409000, 0.5261489000, 0.8426912000, 1.5835750000", \
                        "0.2566064000, 0.2898724000, 0.3598057000, 0.4961904000, 0.7394438000, 1.1407950000, 1.8791280000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0484515200, 0.0550100700, 0.0699543000, 0.1042053000, 0.1832847000, 0.3670907000, 0.7954857000", \
                        "0.0529652200, 0.0596426000, 0.0748186500, 0.1093304000, 0.1886173000, 0.3725695000, 0.8010192000", \
                        "0.0636351500, 0.0704000900, 0.0858154400, 0.1206778000, 0.2003443000, 0.3845410000, 0.8131378000", \
                        "0.0886372600, 0.0962505900, 0.1118068000, 0.1468512000, 0.2269500000, 0.4115440000, 0.8403918000", \
                        "0.1267302000, 0.1384211000, 0.1622430000, 0.2070031000, 0.2889583000, 0.4738230000, 0.9029590000", \
                        "0.1804263000, 0.1980788000, 0.2345269000, 0.3029715000, 0.4213258000, 0.6190632000, 1.0478080000", \
                        "0.2557074000, 0.2818670000, 0.3368800000, 0.4403773000, 0.6206538000, 0.9148439000, 1.3852010000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0865897600, 0.1019723000, 0.1377249000, 0.2211509000, 0.4156690000, 0.8691497000, 1.9270700000", \
                        "0.0865364200, 0.1019871000, 0.1377100000, 0.2211346000, 0.4156350000, 0.8691818000, 1.9270560000", \
                        "0.0861872700, 0.1017080000, 0.1376899000, 0.2211830000, 0.4156310000, 0.8692263000, 1.9269670000", \
                        "0.0923940300, 0.1056814000, 0.1383597000, 0.2211738000, 0.4158725000, 0.8693128000, 1.9269750000", \
                        "0.1296462000, 0.1427397000, 0.1682696000, 0.2354954000, 0.4161968000, 0.8695128000, 1.9273320000", \
                        "0.1908427000, 0.2093360000, 0.2473102000, 0.3209745000, 0.4684302000, 0.8746329000, 1.9273240000", \
                        "0.2915133000, 0.3187207000, 0.3736361000, 0.4800720000, 0.6683206000, 1.0135250000, 1.9484860000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0444157000, 0.0528139600, 0.0724345900, 0.1179816000, 0.2240043000, 0.4713388000, 1.0483080000", \
                        "0.0443775800, 0.0528260500, 0.0724093800, 0.1179995000, 0.2240059000, 0.4713643000, 1.0482760000", \
                        "0.0440451600, 0.0525802900, 0.0723147300, 0.1179852000, 0.2241053000, 0.4714425000, 1.0482030000", \
                        "0.0533607900, 0.0597587400, 0.0762033900, 0.1182655000, 0.2241049000, 0.4715074000, 1.0485350000", \
                        "0.0823445500, 0.0902298700, 0.1070112000, 0.1410586000, 0.2305423000, 0.4714947000, 1.0482450000", \
                        "0.1346495000, 0.1459212000, 0.1689283000, 0.2138692000, 0.2973310000, 0.4955020000, 1.0484140000", \
                        "0.2295297000, 0.2458997000, 0.2793533000, 0.3440029000, 0.4589940000, 0.6609333000, 1.1143380000");
                }
            }
            internal_power () {
                /* sensitized by C1&!CIN */
                related_pin : "C0";
                rise_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0116073120, 0.0124886848, 0.0145193024, 0.0192031360, 0.0300620160, 0.0553385600, 0.1142398080", \
                        "0.0115399040, 0.0124296608, 0.0144788224, 0.0191914560, 0.0300788160, 0.0553744000, 0.1142862080", \
                        "0.0114146560, 0.0123034048, 0.0143593024, 0.0190980160, 0.0300263360, 0.0553576000, 0.1142894080", \
                        "0.0112956000, 0.0121750688, 0.0142177024, 0.0189520960, 0.0299074560, 0.0552865600, 0.1142558080", \
                        "0.0112053280, 0.0120769888, 0.0141039424, 0.0188128960, 0.0297514560, 0.0551560000, 0.1141694080", \
                        "0.0113277120, 0.0121760768, 0.0141628224, 0.0188138560, 0.0296821760, 0.0550315200, 0.1140334080", \
                        "0.0125668800, 0.0133442208, 0.0151981824, 0.0196400960, 0.0302405760, 0.0552964800, 0.1140542080");
                }
                fall_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0017760480, 0.0009251008, -0.0010616416, -0.0057001600, -0.0165261120, -0.0417853280, -0.1007122080", \
                        "0.0016598720, 0.0008137088, -0.0011654016, -0.0057949440, -0.0166134400, -0.0418680320, -0.1007925440", \
                        "0.0015020000, 0.0006649728, -0.0012978496, -0.0059050240, -0.0167021280, -0.0419421440, -0.1008587680", \
                        "0.0013142880, 0.0004843968, -0.0014622656, -0.0060398720, -0.0168000480, -0.0420097440, -0.1009081440", \
                        "0.0012103840, 0.0003719168, -0.0015850976, -0.0061634560, -0.0169022400, -0.0420785440, -0.1009508320", \
                        "0.0015088160, 0.0006375808, -0.0013812576, -0.0060503520, -0.0168725600, -0.0420858400, -0.1009618880", \
                        "0.0029442400, 0.0020148928, -0.0001250976, -0.0050147200, -0.0161508160, -0.0416673440, -0.1007396000");
                }
            }
            internal_power () {
                /* sensitized by !C0&CIN */
                related_pin : "C1";
                rise_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0123062720, 0.0131682848, 0.0151709824, 0.0198260160, 0.0306636160, 0.0559278400, 0.1148510080", \
                        "0.0122534400, 0.0131223168, 0.0151372224, 0.0198080960, 0.0306597760, 0.0559329600, 0.1148606080", \
                        "0.0121488800, 0.0130230528, 0.0150505024, 0.0197437760, 0.0306216960, 0.0559148800, 0.1148542080", \
                        "0.0120725600, 0.0129399968, 0.0149605824, 0.0196573760, 0.0305560960, 0.0558761600, 0.1148350080", \
                        "0.0122112000, 0.0130557248, 0.0150345024, 0.0196752960, 0.0305311360, 0.0558432000, 0.1148110080", \
                        "0.0129370240, 0.0137463648, 0.0156527424, 0.0201631360, 0.0308400960, 0.0559912000, 0.1148638080", \
                        "0.0151111360, 0.0158707008, 0.0176700224, 0.0219703360, 0.0322933760, 0.0569777600, 0.1153454080");
                }
                fall_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("-0.0005250720, -0.0013592779, -0.0033232837, -0.0079399888, -0.0187511328, -0.0440027568, -0.1029270416", \
                        "-0.0006513069, -0.0014706472, -0.0034100811, -0.0079975584, -0.0187849072, -0.0440222368, -0.1029393376", \
                        "-0.0008387104, -0.0016455245, -0.0035579427, -0.0081029194, -0.0188471213, -0.0440547518, -0.1029558672", \
                        "-0.0010411424, -0.0018510784, -0.0037583088, -0.0082728877, -0.0189623721, -0.0441186611, -0.1029875168", \
                        "-0.0011541392, -0.0019823520, -0.0039185056, -0.0084565456, -0.0191287440, -0.0442303834, -0.1030479307", \
                        "-0.0009630880, -0.0018289344, -0.0038309504, -0.0084615200, -0.0192200928, -0.0443450138, -0.1031299426", \
                        "0.0003851408, -0.0005861136, -0.0027823408, -0.0076994592, -0.0187738256, -0.0441597997, -0.1030839512");
                }
            }
            internal_power () {
                /* sensitized by !C0&C1 */
                related_pin : "CIN";
                rise_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0100158240, 0.0109118528, 0.0129599424, 0.0176578560, 0.0285250560, 0.0538054400, 0.1127102080", \
                        "0.0099052800, 0.0108176288, 0.0128985024, 0.0176404160, 0.0285456960, 0.0538502400, 0.1127662080", \
                        "0.0097186880, 0.0106319328, 0.0127297024, 0.0175186560, 0.0284840960, 0.0538340800, 0.1127758080", \
                        "0.0095889760, 0.0104782048, 0.0125465024, 0.0173306560, 0.0283420160, 0.0537563200, 0.1127406080", \
                        "0.0097041920, 0.0105562048, 0.0125546624, 0.0172437760, 0.0281965760, 0.0536315200, 0.1126622080", \
                        "0.0103664640, 0.0111765088, 0.0130897024, 0.0176237760, 0.0283615360, 0.0536267200, 0.1125902080", \
                        "0.0123091840, 0.0130579808, 0.0148524224, 0.0191751360, 0.0295666560, 0.0543484800, 0.1128798080");
                }
                fall_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("-0.0004178896, -0.0012417824, -0.0031920816, -0.0077947424, -0.0185957888, -0.0438418240, -0.1027634208", \
                        "-0.0005159762, -0.0013193984, -0.0032359440, -0.0078001968, -0.0185692032, -0.0437957888, -0.1027075968", \
                        "-0.0007029891, -0.0014894403, -0.0033686595, -0.0078755888, -0.0185906560, -0.0437799248, -0.1026716272", \
                        "-0.0009382688, -0.0017274016, -0.0035956670, -0.0080560843, -0.0186970640, -0.0438240288, -0.1026774848", \
                        "-0.0010460736, -0.0018684816, -0.0037844480, -0.0082745490, -0.0188821630, -0.0439358336, -0.1027294704", \
                        "-0.0006697507, -0.0015571918, -0.0035903027, -0.0082424614, -0.0189805581, -0.0440562339, -0.1028075856", \
                        "0.0010014080, 0.0000034144, -0.0022456112, -0.0072458288, -0.0184066912, -0.0438273552, -0.1027401280");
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
