/* Written by pimro from its own ngspice runs (pimro library, run library-20261220T023149-1968). */
library ("sky130_fd_sc_hd__a2bb2oi_1__tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 1.5000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("delay_9x9") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
        index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
    }
    voltage_map("VGND", 0.000000e+00);
    voltage_map("VNB", 0.000000e+00);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    driver_model : "ramp";
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    cell ("sky130_fd_sc_hd__a2bb2oi_1") {
        leakage_power () {
            value : 0.0031258188;
            when : "!A1_N&!A2_N&!B1&!B2";
        }
        leakage_power () {
            value : 0.0031258260;
            when : "!A1_N&!A2_N&!B1&B2";
        }
        leakage_power () {
            value : 0.0031258026;
            when : "!A1_N&!A2_N&B1&!B2";
        }
        leakage_power () {
            value : 0.0031202064;
            when : "!A1_N&!A2_N&B1&B2";
        }
        leakage_power () {
            value : 0.0029385594;
            when : "!A1_N&A2_N&!B1&!B2";
        }
        leakage_power () {
            value : 0.0030830994;
            when : "!A1_N&A2_N&!B1&B2";
        }
        leakage_power () {
            value : 0.0031255974;
            when : "!A1_N&A2_N&B1&!B2";
        }
        leakage_power () {
            value : 0.0029380860;
            when : "!A1_N&A2_N&B1&B2";
        }
        leakage_power () {
            value : 0.0003606338;
            when : "A1_N&!A2_N&!B1&!B2";
        }
        leakage_power () {
            value : 0.0005051648;
            when : "A1_N&!A2_N&!B1&B2";
        }
        leakage_power () {
            value : 0.0005476558;
            when : "A1_N&!A2_N&B1&!B2";
        }
        leakage_power () {
            value : 0.0003601497;
            when : "A1_N&!A2_N&B1&B2";
        }
        leakage_power () {
            value : 0.0029318616;
            when : "A1_N&A2_N&!B1&!B2";
        }
        leakage_power () {
            value : 0.0030763926;
            when : "A1_N&A2_N&!B1&B2";
        }
        leakage_power () {
            value : 0.0031189014;
            when : "A1_N&A2_N&B1&!B2";
        }
        leakage_power () {
            value : 0.0029313814;
            when : "A1_N&A2_N&B1&B2";
        }
        area : 8.7584000000;
        cell_leakage_power : 0.0024009461;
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
        pin ("A1_N") {
            capacitance : 0.0024035611;
            direction : "input";
            fall_capacitance : 0.0024035611;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0023958167;
        }
        pin ("A2_N") {
            capacitance : 0.0025703889;
            direction : "input";
            fall_capacitance : 0.0025703889;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0025676833;
        }
        pin ("B1") {
            capacitance : 0.0023908056;
            direction : "input";
            fall_capacitance : 0.0023905556;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0023908056;
        }
        pin ("B2") {
            capacitance : 0.0026341111;
            direction : "input";
            fall_capacitance : 0.0026341111;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0026184444;
        }
        pin ("Y") {
            direction : "output";
            function : "(A1_N&!B1) | (A1_N&!B2) | (A2_N&!B1) | (A2_N&!B2)";
            max_capacitance : 0.1250000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.1286630000, 0.1324030000, 0.1390320000, 0.1502680000, 0.1688230000, 0.1998230000, 0.2542200000, 0.3562360000, 0.5568030000", \
                           "0.1316780000, 0.1354180000, 0.1420440000, 0.1532810000, 0.1718380000, 0.2028430000, 0.2572430000, 0.3592590000, 0.5598270000", \
                           "0.1382070000, 0.1419340000, 0.1485440000, 0.1597640000, 0.1783160000, 0.2093170000, 0.2637100000, 0.3657220000, 0.5662880000", \
                           "0.1504790000, 0.1542000000, 0.1608230000, 0.1720460000, 0.1906050000, 0.2216400000, 0.2760160000, 0.3780100000, 0.5785680000", \
                           "0.1727970000, 0.1765270000, 0.1831220000, 0.1943330000, 0.2129110000, 0.2439810000, 0.2984770000, 0.4004730000, 0.6009860000", \
                           "0.2128140000, 0.2165600000, 0.2232150000, 0.2344970000, 0.2531180000, 0.2843320000, 0.3388690000, 0.4409170000, 0.6414500000", \
                           "0.2757210000, 0.2797910000, 0.2870110000, 0.2992000000, 0.3190050000, 0.3514310000, 0.4069700000, 0.5093410000, 0.7098550000", \
                           "0.3700540000, 0.3746930000, 0.3828430000, 0.3964460000, 0.4182350000, 0.4528800000, 0.5106460000, 0.6146440000, 0.8157340000", \
                           "0.5093420000, 0.5148470000, 0.5245060000, 0.5405580000, 0.5658160000, 0.6045490000, 0.6661470000, 0.7723640000, 0.9740370000");
                }
                cell_rise ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.1029990000, 0.1111940000, 0.1272680000, 0.1586570000, 0.2199450000, 0.3402930000, 0.5783670000, 1.0516300000, 1.9943800000", \
                           "0.1061220000, 0.1143090000, 0.1303770000, 0.1617660000, 0.2230680000, 0.3434410000, 0.5815290000, 1.0547900000, 1.9975400000", \
                           "0.1119030000, 0.1200610000, 0.1360930000, 0.1674600000, 0.2287870000, 0.3492610000, 0.5874570000, 1.0607900000, 2.0035800000", \
                           "0.1224040000, 0.1305550000, 0.1465360000, 0.1778610000, 0.2392370000, 0.3598840000, 0.5983330000, 1.0718700000, 2.0147800000", \
                           "0.1383150000, 0.1463540000, 0.1622960000, 0.1935540000, 0.2549190000, 0.3756880000, 0.6144010000, 1.0882300000, 2.0313300000", \
                           "0.1580600000, 0.1660970000, 0.1820040000, 0.2132110000, 0.2744400000, 0.3952740000, 0.6341570000, 1.1082500000, 2.0516000000", \
                           "0.1803360000, 0.1882910000, 0.2040950000, 0.2351650000, 0.2962400000, 0.4170340000, 0.6560080000, 1.1302600000, 2.0738800000", \
                           "0.2007410000, 0.2086020000, 0.2242050000, 0.2550210000, 0.3157850000, 0.4361390000, 0.6753730000, 1.1497600000, 2.0934700000", \
                           "0.2077340000, 0.2156510000, 0.2310940000, 0.2614750000, 0.3218980000, 0.4417150000, 0.6805280000, 1.1554600000, 2.0992400000");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0352281000, 0.0371376000, 0.0410931000, 0.0491045000, 0.0648143000, 0.0954883000, 0.1572060000, 0.2846400000, 0.5455380000", \
                           "0.0352592000, 0.0371688000, 0.0411246000, 0.0491348000, 0.0648381000, 0.0955009000, 0.1572130000, 0.2846430000, 0.5455400000", \
                           "0.0352856000, 0.0372057000, 0.0411640000, 0.0491636000, 0.0648822000, 0.0955397000, 0.1572370000, 0.2846520000, 0.5455430000", \
                           "0.0354073000, 0.0373378000, 0.0412008000, 0.0491940000, 0.0649310000, 0.0955913000, 0.1572960000, 0.2846770000, 0.5455570000", \
                           "0.0354553000, 0.0373461000, 0.0413037000, 0.0492541000, 0.0649322000, 0.0956344000, 0.1572820000, 0.2847420000, 0.5455990000", \
                           "0.0363297000, 0.0381944000, 0.0419791000, 0.0498027000, 0.0653162000, 0.0958237000, 0.1574260000, 0.2848020000, 0.5457600000", \
                           "0.0410481000, 0.0428834000, 0.0466090000, 0.0542574000, 0.0694874000, 0.0993249000, 0.1595880000, 0.2855570000, 0.5459250000", \
                           "0.0495039000, 0.0511210000, 0.0547197000, 0.0622403000, 0.0771616000, 0.1063320000, 0.1654580000, 0.2894650000, 0.5473700000", \
                           "0.0634479000, 0.0652268000, 0.0689947000, 0.0764086000, 0.0912704000, 0.1194560000, 0.1758290000, 0.2955460000, 0.5505900000");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0707252000, 0.0813034000, 0.1022620000, 0.1437630000, 0.2260820000, 0.3897290000, 0.7155460000, 1.3647800000, 2.6589800000", \
                           "0.0707384000, 0.0813155000, 0.1022680000, 0.1437670000, 0.2260850000, 0.3897300000, 0.7155470000, 1.3647800000, 2.6589800000", \
                           "0.0707775000, 0.0813405000, 0.1023030000, 0.1437890000, 0.2260900000, 0.3897350000, 0.7155490000, 1.3647900000, 2.6589800000", \
                           "0.0708555000, 0.0814618000, 0.1023540000, 0.1438480000, 0.2261420000, 0.3897530000, 0.7155610000, 1.3647900000, 2.6589800000", \
                           "0.0707917000, 0.0814455000, 0.1024520000, 0.1439750000, 0.2262690000, 0.3898220000, 0.7156110000, 1.3648100000, 2.6589900000", \
                           "0.0711340000, 0.0817877000, 0.1026740000, 0.1442790000, 0.2265650000, 0.3901380000, 0.7157080000, 1.3649100000, 2.6590400000", \
                           "0.0714191000, 0.0819624000, 0.1029200000, 0.1445830000, 0.2270480000, 0.3908580000, 0.7165070000, 1.3651300000, 2.6591900000", \
                           "0.0728343000, 0.0831225000, 0.1036740000, 0.1448990000, 0.2272890000, 0.3913650000, 0.7175200000, 1.3664300000, 2.6595400000", \
                           "0.0778177000, 0.0874622000, 0.1068450000, 0.1465370000, 0.2280830000, 0.3914840000, 0.7183710000, 1.3677000000, 2.6617100000");
                }
                related_pin : "A1_N";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.1182040000, 0.1219520000, 0.1285980000, 0.1398500000, 0.1584210000, 0.1894360000, 0.2438440000, 0.3458660000, 0.5464380000", \
                           "0.1199260000, 0.1236770000, 0.1303160000, 0.1415690000, 0.1601420000, 0.1911640000, 0.2455750000, 0.3475990000, 0.5481710000", \
                           "0.1249780000, 0.1287120000, 0.1353300000, 0.1465610000, 0.1651260000, 0.1961420000, 0.2505470000, 0.3525670000, 0.5531380000", \
                           "0.1364600000, 0.1401820000, 0.1467890000, 0.1580230000, 0.1765850000, 0.2076400000, 0.2620250000, 0.3640310000, 0.5645960000", \
                           "0.1600390000, 0.1637410000, 0.1703210000, 0.1815320000, 0.2001330000, 0.2312380000, 0.2857700000, 0.3877940000, 0.5883160000", \
                           "0.2049240000, 0.2086520000, 0.2152880000, 0.2265720000, 0.2451300000, 0.2763740000, 0.3309730000, 0.4330780000, 0.6335980000", \
                           "0.2736410000, 0.2778540000, 0.2852060000, 0.2973920000, 0.3171010000, 0.3497220000, 0.4056700000, 0.5080740000, 0.7085080000", \
                           "0.3714150000, 0.3764470000, 0.3851750000, 0.3993640000, 0.4212380000, 0.4553630000, 0.5128490000, 0.6172250000, 0.8189410000", \
                           "0.5132970000, 0.5193520000, 0.5298550000, 0.5469430000, 0.5729990000, 0.6113520000, 0.6714010000, 0.7766310000, 0.9786010000");
                }
                cell_rise ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0998283000, 0.1080640000, 0.1241860000, 0.1555760000, 0.2167330000, 0.3367860000, 0.5745070000, 1.0474700000, 1.9900100000", \
                           "0.1028910000, 0.1111180000, 0.1272380000, 0.1586510000, 0.2198740000, 0.3400100000, 0.5777640000, 1.0507200000, 1.9932400000", \
                           "0.1083070000, 0.1164910000, 0.1325690000, 0.1639980000, 0.2253390000, 0.3456930000, 0.5836380000, 1.0566900000, 1.9992500000", \
                           "0.1177600000, 0.1259250000, 0.1419690000, 0.1733760000, 0.2348250000, 0.3554730000, 0.5937770000, 1.0670800000, 2.0097500000", \
                           "0.1311410000, 0.1392230000, 0.1552110000, 0.1865060000, 0.2479350000, 0.3687530000, 0.6074120000, 1.0810600000, 2.0239600000", \
                           "0.1470580000, 0.1550880000, 0.1710560000, 0.2023670000, 0.2635950000, 0.3844280000, 0.6233060000, 1.0973100000, 2.0404900000", \
                           "0.1639230000, 0.1718550000, 0.1876550000, 0.2187300000, 0.2799660000, 0.4008580000, 0.6397710000, 1.1139700000, 2.0574700000", \
                           "0.1771280000, 0.1849040000, 0.2004630000, 0.2311910000, 0.2919790000, 0.4124880000, 0.6517720000, 1.1260400000, 2.0696800000", \
                           "0.1741700000, 0.1821870000, 0.1976700000, 0.2279980000, 0.2882770000, 0.4081740000, 0.6469190000, 1.1218800000, 2.0655900000");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0352302000, 0.0371393000, 0.0410979000, 0.0491084000, 0.0648225000, 0.0954929000, 0.1572070000, 0.2846410000, 0.5455380000", \
                           "0.0352577000, 0.0371719000, 0.0411265000, 0.0491381000, 0.0648418000, 0.0955074000, 0.1572140000, 0.2846430000, 0.5455390000", \
                           "0.0352882000, 0.0371928000, 0.0411707000, 0.0491710000, 0.0648882000, 0.0955440000, 0.1572390000, 0.2846530000, 0.5455430000", \
                           "0.0354406000, 0.0373050000, 0.0412459000, 0.0492596000, 0.0649459000, 0.0955976000, 0.1573140000, 0.2846840000, 0.5455610000", \
                           "0.0354834000, 0.0374161000, 0.0413256000, 0.0493472000, 0.0649962000, 0.0956374000, 0.1573210000, 0.2847690000, 0.5456110000", \
                           "0.0368813000, 0.0385904000, 0.0423744000, 0.0501338000, 0.0655542000, 0.0959461000, 0.1575010000, 0.2848230000, 0.5457840000", \
                           "0.0444948000, 0.0458660000, 0.0491437000, 0.0561004000, 0.0707703000, 0.1005500000, 0.1606150000, 0.2859990000, 0.5459710000", \
                           "0.0567612000, 0.0581270000, 0.0610680000, 0.0669982000, 0.0799031000, 0.1072680000, 0.1661550000, 0.2911700000, 0.5487810000", \
                           "0.0731539000, 0.0746629000, 0.0779325000, 0.0841864000, 0.0966160000, 0.1212460000, 0.1749130000, 0.2952580000, 0.5527800000");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0705971000, 0.0811674000, 0.1021170000, 0.1436120000, 0.2259320000, 0.3895870000, 0.7154150000, 1.3646600000, 2.6588700000", \
                           "0.0706090000, 0.0811797000, 0.1021260000, 0.1436170000, 0.2259350000, 0.3895880000, 0.7154160000, 1.3646600000, 2.6588700000", \
                           "0.0706485000, 0.0812122000, 0.1021550000, 0.1436320000, 0.2259490000, 0.3895950000, 0.7154190000, 1.3646700000, 2.6588700000", \
                           "0.0707401000, 0.0812988000, 0.1022610000, 0.1437050000, 0.2259710000, 0.3896220000, 0.7154320000, 1.3646700000, 2.6588700000", \
                           "0.0708243000, 0.0813150000, 0.1022240000, 0.1437660000, 0.2261560000, 0.3897020000, 0.7154760000, 1.3647000000, 2.6588900000", \
                           "0.0710480000, 0.0817883000, 0.1026730000, 0.1441370000, 0.2265720000, 0.3899810000, 0.7156570000, 1.3647900000, 2.6589300000", \
                           "0.0714954000, 0.0820052000, 0.1029470000, 0.1444540000, 0.2270690000, 0.3907600000, 0.7163540000, 1.3651000000, 2.6591000000", \
                           "0.0737073000, 0.0837400000, 0.1040370000, 0.1449360000, 0.2273180000, 0.3913950000, 0.7168260000, 1.3664400000, 2.6595200000", \
                           "0.0804023000, 0.0897978000, 0.1085740000, 0.1474080000, 0.2283240000, 0.3916330000, 0.7183790000, 1.3686500000, 2.6617900000");
                }
                related_pin : "A2_N";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0343557000, 0.0375336000, 0.0436292000, 0.0552281000, 0.0774178000, 0.1204640000, 0.2051080000, 0.3729020000, 0.7067360000", \
                           "0.0372494000, 0.0404277000, 0.0465151000, 0.0581174000, 0.0803218000, 0.1233820000, 0.2080300000, 0.3758270000, 0.7096620000", \
                           "0.0422782000, 0.0454384000, 0.0515156000, 0.0631204000, 0.0853441000, 0.1284290000, 0.2130900000, 0.3808930000, 0.7147310000", \
                           "0.0513394000, 0.0546301000, 0.0607131000, 0.0722748000, 0.0945174000, 0.1376740000, 0.2223880000, 0.3902110000, 0.7240590000", \
                           "0.0648508000, 0.0686505000, 0.0757327000, 0.0885464000, 0.1114810000, 0.1548030000, 0.2396850000, 0.4076430000, 0.7415320000", \
                           "0.0823097000, 0.0873111000, 0.0964311000, 0.1123870000, 0.1396040000, 0.1863630000, 0.2717740000, 0.4400480000, 0.7741760000", \
                           "0.1009690000, 0.1078780000, 0.1204460000, 0.1422820000, 0.1781970000, 0.2357290000, 0.3303860000, 0.5000900000, 0.8349160000", \
                           "0.1145020000, 0.1242740000, 0.1420690000, 0.1728920000, 0.2232200000, 0.3013340000, 0.4201100000, 0.6096470000, 0.9471350000", \
                           "0.1093350000, 0.1232330000, 0.1485860000, 0.1925400000, 0.2642320000, 0.3745090000, 0.5375260000, 0.7768760000, 1.1527300000");
                }
                cell_rise ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0949742000, 0.1027740000, 0.1181750000, 0.1485620000, 0.2086590000, 0.3279180000, 0.5652030000, 1.0379700000, 1.9804300000", \
                           "0.0982347000, 0.1060890000, 0.1215800000, 0.1520920000, 0.2123250000, 0.3317000000, 0.5690640000, 1.0418800000, 1.9843600000", \
                           "0.1050350000, 0.1129290000, 0.1284780000, 0.1591110000, 0.2195120000, 0.3390590000, 0.5765570000, 1.0494600000, 1.9919900000", \
                           "0.1181900000, 0.1260790000, 0.1416270000, 0.1723030000, 0.2328290000, 0.3525660000, 0.5902550000, 1.0633000000, 2.0059200000", \
                           "0.1418700000, 0.1496740000, 0.1651550000, 0.1957350000, 0.2562520000, 0.3760980000, 0.6139750000, 1.0872100000, 2.0299700000", \
                           "0.1826300000, 0.1911680000, 0.2070940000, 0.2376670000, 0.2980180000, 0.4178720000, 0.6558780000, 1.1293200000, 2.0722700000", \
                           "0.2445070000, 0.2549040000, 0.2744360000, 0.3102730000, 0.3746530000, 0.4945990000, 0.7327850000, 1.2064300000, 2.1496500000", \
                           "0.3356200000, 0.3497740000, 0.3756460000, 0.4217250000, 0.5008040000, 0.6354040000, 0.8756760000, 1.3499200000, 2.2934800000", \
                           "0.4654920000, 0.4855050000, 0.5222100000, 0.5862860000, 0.6922290000, 0.8620020000, 1.1373300000, 1.6174100000, 2.5621800000");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0273673000, 0.0309457000, 0.0382944000, 0.0522997000, 0.0802519000, 0.1362180000, 0.2481960000, 0.4717780000, 0.9176720000", \
                           "0.0272949000, 0.0308907000, 0.0382595000, 0.0522908000, 0.0802529000, 0.1362200000, 0.2482000000, 0.4717800000, 0.9176730000", \
                           "0.0272121000, 0.0307733000, 0.0379074000, 0.0522735000, 0.0802812000, 0.1362460000, 0.2482130000, 0.4717870000, 0.9176770000", \
                           "0.0288863000, 0.0322644000, 0.0389660000, 0.0527381000, 0.0802950000, 0.1363180000, 0.2482610000, 0.4718110000, 0.9177000000", \
                           "0.0353545000, 0.0385676000, 0.0451491000, 0.0572697000, 0.0830767000, 0.1367770000, 0.2484060000, 0.4718870000, 0.9177380000", \
                           "0.0476975000, 0.0516666000, 0.0582203000, 0.0710143000, 0.0954968000, 0.1444430000, 0.2504740000, 0.4720460000, 0.9178310000", \
                           "0.0690338000, 0.0735257000, 0.0819018000, 0.0968539000, 0.1233930000, 0.1715420000, 0.2666980000, 0.4765750000, 0.9183060000", \
                           "0.1024510000, 0.1085430000, 0.1196510000, 0.1390400000, 0.1715910000, 0.2256540000, 0.3208640000, 0.5084590000, 0.9263280000", \
                           "0.1551990000, 0.1636930000, 0.1790840000, 0.2055000000, 0.2485130000, 0.3162460000, 0.4246020000, 0.6123870000, 0.9855110000");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0707434000, 0.0812654000, 0.1021600000, 0.1436200000, 0.2259320000, 0.3895870000, 0.7154150000, 1.3646600000, 2.6588700000", \
                           "0.0707595000, 0.0812769000, 0.1021680000, 0.1436240000, 0.2259360000, 0.3895880000, 0.7154160000, 1.3646600000, 2.6588700000", \
                           "0.0707799000, 0.0813102000, 0.1021900000, 0.1436340000, 0.2259470000, 0.3895960000, 0.7154200000, 1.3646700000, 2.6588700000", \
                           "0.0708865000, 0.0814386000, 0.1022920000, 0.1437150000, 0.2259740000, 0.3896120000, 0.7154330000, 1.3646700000, 2.6588700000", \
                           "0.0713878000, 0.0818178000, 0.1024600000, 0.1439040000, 0.2260840000, 0.3897120000, 0.7154740000, 1.3646900000, 2.6588800000", \
                           "0.0791059000, 0.0886364000, 0.1077950000, 0.1468900000, 0.2267220000, 0.3899170000, 0.7156120000, 1.3647900000, 2.6589100000", \
                           "0.0997642000, 0.1096350000, 0.1287040000, 0.1647370000, 0.2384210000, 0.3934700000, 0.7161480000, 1.3650200000, 2.6590800000", \
                           "0.1382420000, 0.1493810000, 0.1705020000, 0.2095530000, 0.2816930000, 0.4218910000, 0.7259770000, 1.3661800000, 2.6596000000", \
                           "0.2048160000, 0.2185300000, 0.2438900000, 0.2893230000, 0.3692180000, 0.5122750000, 0.7854780000, 1.3854100000, 2.6615500000");
                }
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0310079000, 0.0342009000, 0.0403110000, 0.0519306000, 0.0741345000, 0.1171890000, 0.2018370000, 0.3696360000, 0.7034710000", \
                           "0.0337569000, 0.0369526000, 0.0430691000, 0.0547008000, 0.0769206000, 0.1199890000, 0.2046480000, 0.3724520000, 0.7062900000", \
                           "0.0392341000, 0.0423923000, 0.0484872000, 0.0601427000, 0.0823830000, 0.1254740000, 0.2101510000, 0.3779660000, 0.7118100000", \
                           "0.0500899000, 0.0533438000, 0.0592170000, 0.0706978000, 0.0929167000, 0.1360220000, 0.2206990000, 0.3885290000, 0.7223810000", \
                           "0.0647338000, 0.0690809000, 0.0769766000, 0.0905125000, 0.1130910000, 0.1560980000, 0.2407310000, 0.4085110000, 0.7423620000", \
                           "0.0814728000, 0.0874044000, 0.0981230000, 0.1166490000, 0.1469140000, 0.1942700000, 0.2786750000, 0.4462380000, 0.7799380000", \
                           "0.0977902000, 0.1059140000, 0.1206350000, 0.1461800000, 0.1878830000, 0.2526700000, 0.3503410000, 0.5175800000, 0.8507360000", \
                           "0.1073150000, 0.1184350000, 0.1387810000, 0.1741040000, 0.2320060000, 0.3218440000, 0.4558010000, 0.6519030000, 0.9842770000", \
                           "0.0963374000, 0.1116360000, 0.1396200000, 0.1884250000, 0.2687860000, 0.3938700000, 0.5797950000, 0.8489030000, 1.2363300000");
                }
                cell_rise ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0772400000, 0.0854559000, 0.1013980000, 0.1323280000, 0.1928240000, 0.3123070000, 0.5496790000, 1.0224600000, 1.9649200000", \
                           "0.0796867000, 0.0879560000, 0.1040640000, 0.1353200000, 0.1962230000, 0.3160540000, 0.5536730000, 1.0266100000, 1.9691400000", \
                           "0.0857341000, 0.0939217000, 0.1099930000, 0.1414000000, 0.2026940000, 0.3229980000, 0.5609930000, 1.0341800000, 1.9768500000", \
                           "0.0984438000, 0.1064600000, 0.1222960000, 0.1535350000, 0.2149490000, 0.3356910000, 0.5741960000, 1.0477600000, 1.9906800000", \
                           "0.1217910000, 0.1297200000, 0.1452870000, 0.1761600000, 0.2372610000, 0.3580910000, 0.5970640000, 1.0711600000, 2.0144600000", \
                           "0.1590860000, 0.1684300000, 0.1859520000, 0.2175200000, 0.2781510000, 0.3987160000, 0.6378030000, 1.1124100000, 2.0562400000", \
                           "0.2137070000, 0.2256790000, 0.2475420000, 0.2862380000, 0.3537510000, 0.4745620000, 0.7134830000, 1.1883600000, 2.1327600000", \
                           "0.2914430000, 0.3083910000, 0.3386690000, 0.3900560000, 0.4744330000, 0.6134920000, 0.8555440000, 1.3306100000, 2.2754300000", \
                           "0.4007800000, 0.4252380000, 0.4686800000, 0.5414650000, 0.6566390000, 0.8341680000, 1.1150400000, 1.5973900000, 2.5430300000");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0275712000, 0.0311127000, 0.0384123000, 0.0523660000, 0.0802775000, 0.1362230000, 0.2481970000, 0.4717480000, 0.9176720000", \
                           "0.0273832000, 0.0309737000, 0.0380598000, 0.0523234000, 0.0802670000, 0.1362250000, 0.2481430000, 0.4717490000, 0.9176740000", \
                           "0.0269966000, 0.0305478000, 0.0377674000, 0.0522290000, 0.0802733000, 0.1362460000, 0.2482140000, 0.4717560000, 0.9176750000", \
                           "0.0304241000, 0.0334674000, 0.0396729000, 0.0527186000, 0.0800773000, 0.1363190000, 0.2482370000, 0.4718000000, 0.9176890000", \
                           "0.0405334000, 0.0436447000, 0.0500549000, 0.0612125000, 0.0848879000, 0.1371080000, 0.2483580000, 0.4718950000, 0.9177430000", \
                           "0.0560699000, 0.0604496000, 0.0683546000, 0.0821892000, 0.1055730000, 0.1498970000, 0.2508200000, 0.4721730000, 0.9178950000", \
                           "0.0803206000, 0.0863080000, 0.0969728000, 0.1150910000, 0.1446540000, 0.1922950000, 0.2784620000, 0.4777340000, 0.9183910000", \
                           "0.1171430000, 0.1256170000, 0.1405550000, 0.1655010000, 0.2050750000, 0.2660660000, 0.3610330000, 0.5303990000, 0.9287860000", \
                           "0.1726970000, 0.1848080000, 0.2061300000, 0.2414070000, 0.2964280000, 0.3787500000, 0.5008810000, 0.6872840000, 1.0256400000");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0548808000, 0.0652999000, 0.0860493000, 0.1273180000, 0.2093820000, 0.3727340000, 0.6982260000, 1.3471200000, 2.6409900000", \
                           "0.0549133000, 0.0653233000, 0.0860586000, 0.1273240000, 0.2093850000, 0.3727360000, 0.6982270000, 1.3471300000, 2.6409900000", \
                           "0.0549441000, 0.0653560000, 0.0860705000, 0.1273300000, 0.2093970000, 0.3727410000, 0.6982300000, 1.3471300000, 2.6409900000", \
                           "0.0551347000, 0.0655084000, 0.0861579000, 0.1273620000, 0.2094180000, 0.3727660000, 0.6982450000, 1.3471300000, 2.6409900000", \
                           "0.0567799000, 0.0665329000, 0.0868006000, 0.1276320000, 0.2095920000, 0.3728620000, 0.6982780000, 1.3471600000, 2.6410000000", \
                           "0.0676970000, 0.0764699000, 0.0945337000, 0.1322240000, 0.2107270000, 0.3731420000, 0.6984520000, 1.3472300000, 2.6410500000", \
                           "0.0883184000, 0.0984452000, 0.1175830000, 0.1537070000, 0.2248290000, 0.3776040000, 0.6989820000, 1.3475600000, 2.6411900000", \
                           "0.1268860000, 0.1384880000, 0.1599930000, 0.1992580000, 0.2713000000, 0.4088650000, 0.7097180000, 1.3486900000, 2.6417300000", \
                           "0.1931680000, 0.2072520000, 0.2332920000, 0.2793720000, 0.3595870000, 0.5020110000, 0.7722630000, 1.3688500000, 2.6438000000");
                }
                related_pin : "B2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
