/* Written by pimro from its own ngspice runs (pimro library, run library-20261219T230003-13368). */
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
            capacitance : 0.0024042222;
            direction : "input";
            fall_capacitance : 0.0024042222;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0023976500;
        }
        pin ("A2_N") {
            capacitance : 0.0025724556;
            direction : "input";
            fall_capacitance : 0.0025703333;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0025724556;
        }
        pin ("B1") {
            capacitance : 0.0023925500;
            direction : "input";
            fall_capacitance : 0.0023909167;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0023925500;
        }
        pin ("B2") {
            capacitance : 0.0026346944;
            direction : "input";
            fall_capacitance : 0.0026346944;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0026180500;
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
                    values("0.1286610000, 0.1324010000, 0.1390310000, 0.1502660000, 0.1688220000, 0.1998220000, 0.2542200000, 0.3562350000, 0.5568030000", \
                           "0.1316770000, 0.1354160000, 0.1420400000, 0.1532750000, 0.1718340000, 0.2028400000, 0.2572400000, 0.3592560000, 0.5598240000", \
                           "0.1381970000, 0.1419430000, 0.1485510000, 0.1597700000, 0.1783150000, 0.2093170000, 0.2637100000, 0.3657220000, 0.5662880000", \
                           "0.1506690000, 0.1542980000, 0.1609120000, 0.1721110000, 0.1906400000, 0.2216270000, 0.2760060000, 0.3779960000, 0.5785550000", \
                           "0.1730300000, 0.1766630000, 0.1832030000, 0.1944950000, 0.2130960000, 0.2441300000, 0.2984700000, 0.4004130000, 0.6009400000", \
                           "0.2128240000, 0.2166770000, 0.2232600000, 0.2345720000, 0.2531850000, 0.2844450000, 0.3391980000, 0.4409120000, 0.6413590000", \
                           "0.2760610000, 0.2800510000, 0.2871880000, 0.2993400000, 0.3190460000, 0.3512780000, 0.4065720000, 0.5092470000, 0.7093940000", \
                           "0.3704110000, 0.3749590000, 0.3830420000, 0.3965620000, 0.4182720000, 0.4526940000, 0.5100960000, 0.6143380000, 0.8149280000", \
                           "0.5096300000, 0.5152280000, 0.5247970000, 0.5406690000, 0.5658740000, 0.6045590000, 0.6657020000, 0.7703620000, 0.9729310000");
                }
                cell_rise ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.1030000000, 0.1111950000, 0.1272690000, 0.1586580000, 0.2199510000, 0.3403070000, 0.5783760000, 1.0516300000, 1.9943800000", \
                           "0.1061200000, 0.1143120000, 0.1303800000, 0.1617680000, 0.2230700000, 0.3434420000, 0.5815420000, 1.0548000000, 1.9975500000", \
                           "0.1118980000, 0.1200570000, 0.1360910000, 0.1674510000, 0.2287830000, 0.3492590000, 0.5874670000, 1.0608200000, 2.0036100000", \
                           "0.1223780000, 0.1304570000, 0.1464310000, 0.1777330000, 0.2391300000, 0.3597710000, 0.5982020000, 1.0717300000, 2.0146300000", \
                           "0.1380610000, 0.1461230000, 0.1621130000, 0.1933790000, 0.2547000000, 0.3753870000, 0.6142080000, 1.0880700000, 2.0311800000", \
                           "0.1580570000, 0.1661640000, 0.1822370000, 0.2133070000, 0.2743560000, 0.3948380000, 0.6336490000, 1.1077000000, 2.0510200000", \
                           "0.1807030000, 0.1886850000, 0.2043680000, 0.2354180000, 0.2964370000, 0.4163550000, 0.6551120000, 1.1294200000, 2.0730500000", \
                           "0.2008670000, 0.2087800000, 0.2243960000, 0.2551750000, 0.3163510000, 0.4362810000, 0.6737460000, 1.1482700000, 2.0920200000", \
                           "0.2076680000, 0.2156400000, 0.2310330000, 0.2615090000, 0.3222180000, 0.4417470000, 0.6797030000, 1.1537500000, 2.0972300000");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0352274000, 0.0371372000, 0.0410932000, 0.0491018000, 0.0648159000, 0.0954890000, 0.1572060000, 0.2846400000, 0.5455380000", \
                           "0.0352563000, 0.0371708000, 0.0411259000, 0.0491319000, 0.0648378000, 0.0955027000, 0.1572100000, 0.2846420000, 0.5455400000", \
                           "0.0353183000, 0.0372253000, 0.0412149000, 0.0492311000, 0.0649231000, 0.0955550000, 0.1572380000, 0.2846520000, 0.5455430000", \
                           "0.0354938000, 0.0373146000, 0.0414286000, 0.0494201000, 0.0651046000, 0.0957267000, 0.1573280000, 0.2846750000, 0.5455590000", \
                           "0.0359335000, 0.0377076000, 0.0418718000, 0.0498382000, 0.0653791000, 0.0959520000, 0.1575630000, 0.2847970000, 0.5455810000", \
                           "0.0365782000, 0.0385893000, 0.0424750000, 0.0503974000, 0.0657780000, 0.0964428000, 0.1580050000, 0.2851950000, 0.5456750000", \
                           "0.0413954000, 0.0433290000, 0.0471020000, 0.0548836000, 0.0702156000, 0.1000150000, 0.1604890000, 0.2862590000, 0.5463100000", \
                           "0.0496968000, 0.0516060000, 0.0551177000, 0.0627461000, 0.0778070000, 0.1073360000, 0.1668520000, 0.2906980000, 0.5485660000", \
                           "0.0636650000, 0.0655718000, 0.0691702000, 0.0767681000, 0.0919656000, 0.1207460000, 0.1776590000, 0.2976440000, 0.5519960000");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0707243000, 0.0813042000, 0.1022620000, 0.1437630000, 0.2260860000, 0.3897370000, 0.7155530000, 1.3647900000, 2.6589800000", \
                           "0.0707323000, 0.0813101000, 0.1022700000, 0.1437690000, 0.2260830000, 0.3897310000, 0.7155560000, 1.3647900000, 2.6589800000", \
                           "0.0707775000, 0.0813432000, 0.1023010000, 0.1437870000, 0.2260930000, 0.3897360000, 0.7155510000, 1.3647900000, 2.6589800000", \
                           "0.0708997000, 0.0814663000, 0.1024090000, 0.1438720000, 0.2261330000, 0.3897610000, 0.7155610000, 1.3647900000, 2.6589900000", \
                           "0.0714147000, 0.0818774000, 0.1027460000, 0.1441150000, 0.2262780000, 0.3898150000, 0.7156120000, 1.3648100000, 2.6589900000", \
                           "0.0714492000, 0.0820195000, 0.1027580000, 0.1443520000, 0.2268160000, 0.3901760000, 0.7157870000, 1.3648700000, 2.6590300000", \
                           "0.0721114000, 0.0823612000, 0.1031940000, 0.1445280000, 0.2271090000, 0.3911870000, 0.7163440000, 1.3651700000, 2.6592100000", \
                           "0.0736315000, 0.0838739000, 0.1040020000, 0.1450580000, 0.2274670000, 0.3917140000, 0.7185070000, 1.3661100000, 2.6596200000", \
                           "0.0784360000, 0.0879273000, 0.1070800000, 0.1466080000, 0.2283100000, 0.3922040000, 0.7191200000, 1.3693300000, 2.6611000000");
                }
                related_pin : "A1_N";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.1182060000, 0.1219540000, 0.1285990000, 0.1398520000, 0.1584230000, 0.1894370000, 0.2438460000, 0.3458680000, 0.5464400000", \
                           "0.1199340000, 0.1236750000, 0.1303160000, 0.1415700000, 0.1601440000, 0.1911640000, 0.2455750000, 0.3476000000, 0.5481720000", \
                           "0.1250000000, 0.1287200000, 0.1353250000, 0.1465630000, 0.1651260000, 0.1961420000, 0.2505500000, 0.3525690000, 0.5531390000", \
                           "0.1366730000, 0.1403500000, 0.1469290000, 0.1581060000, 0.1766200000, 0.2076380000, 0.2620330000, 0.3640330000, 0.5645930000", \
                           "0.1602940000, 0.1640380000, 0.1705520000, 0.1817000000, 0.2003180000, 0.2313860000, 0.2857770000, 0.3877330000, 0.5882660000", \
                           "0.2050080000, 0.2086830000, 0.2153800000, 0.2266340000, 0.2452150000, 0.2762730000, 0.3310270000, 0.4327780000, 0.6331990000", \
                           "0.2740300000, 0.2780010000, 0.2853260000, 0.2974960000, 0.3171640000, 0.3494460000, 0.4053660000, 0.5080270000, 0.7073110000", \
                           "0.3717560000, 0.3767200000, 0.3853630000, 0.3994480000, 0.4212150000, 0.4554300000, 0.5120410000, 0.6167000000, 0.8176050000", \
                           "0.5135950000, 0.5195220000, 0.5299840000, 0.5470200000, 0.5730310000, 0.6112640000, 0.6709690000, 0.7755210000, 0.9789840000");
                }
                cell_rise ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0998283000, 0.1080640000, 0.1241850000, 0.1555750000, 0.2167290000, 0.3367830000, 0.5745040000, 1.0474700000, 1.9900100000", \
                           "0.1028900000, 0.1111210000, 0.1272390000, 0.1586510000, 0.2198710000, 0.3400010000, 0.5777560000, 1.0507200000, 1.9932400000", \
                           "0.1082710000, 0.1164720000, 0.1325700000, 0.1639950000, 0.2253490000, 0.3457160000, 0.5836780000, 1.0567400000, 1.9993100000", \
                           "0.1176750000, 0.1258330000, 0.1418590000, 0.1732430000, 0.2347340000, 0.3553750000, 0.5936660000, 1.0669600000, 2.0096400000", \
                           "0.1308570000, 0.1388850000, 0.1548450000, 0.1864200000, 0.2476960000, 0.3685320000, 0.6072650000, 1.0809600000, 2.0238400000", \
                           "0.1471470000, 0.1551820000, 0.1711550000, 0.2025080000, 0.2634840000, 0.3841500000, 0.6229630000, 1.0969000000, 2.0400800000", \
                           "0.1642240000, 0.1721680000, 0.1878540000, 0.2189220000, 0.2802030000, 0.4004900000, 0.6387830000, 1.1131500000, 2.0564600000", \
                           "0.1771860000, 0.1850170000, 0.2005920000, 0.2313060000, 0.2924200000, 0.4121970000, 0.6502900000, 1.1246300000, 2.0682800000", \
                           "0.1741230000, 0.1821900000, 0.1976090000, 0.2280120000, 0.2885280000, 0.4081370000, 0.6457310000, 1.1203200000, 2.0638300000");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0352298000, 0.0371391000, 0.0410982000, 0.0491103000, 0.0648215000, 0.0954926000, 0.1572070000, 0.2846410000, 0.5455380000", \
                           "0.0352568000, 0.0371669000, 0.0411260000, 0.0491380000, 0.0648437000, 0.0955045000, 0.1572150000, 0.2846430000, 0.5455390000", \
                           "0.0353350000, 0.0372410000, 0.0412066000, 0.0492100000, 0.0649185000, 0.0955457000, 0.1572280000, 0.2846510000, 0.5455450000", \
                           "0.0355054000, 0.0374643000, 0.0414073000, 0.0495097000, 0.0651727000, 0.0957277000, 0.1573090000, 0.2846750000, 0.5455600000", \
                           "0.0358208000, 0.0378399000, 0.0417105000, 0.0497353000, 0.0655314000, 0.0959815000, 0.1575990000, 0.2847980000, 0.5456010000", \
                           "0.0371644000, 0.0388611000, 0.0427386000, 0.0506263000, 0.0660342000, 0.0965151000, 0.1581320000, 0.2852300000, 0.5457700000", \
                           "0.0448006000, 0.0463206000, 0.0495717000, 0.0565865000, 0.0717840000, 0.1013070000, 0.1615180000, 0.2867210000, 0.5467210000", \
                           "0.0570373000, 0.0583150000, 0.0612772000, 0.0672611000, 0.0806463000, 0.1092530000, 0.1676100000, 0.2923340000, 0.5499880000", \
                           "0.0734275000, 0.0748915000, 0.0780821000, 0.0844527000, 0.0970281000, 0.1228290000, 0.1770240000, 0.2974370000, 0.5541930000");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0705962000, 0.0811673000, 0.1021170000, 0.1436120000, 0.2259320000, 0.3895860000, 0.7154150000, 1.3646700000, 2.6588700000", \
                           "0.0706026000, 0.0811744000, 0.1021260000, 0.1436190000, 0.2259340000, 0.3895880000, 0.7154160000, 1.3646700000, 2.6588700000", \
                           "0.0706344000, 0.0811972000, 0.1021570000, 0.1436300000, 0.2259480000, 0.3895930000, 0.7154200000, 1.3646700000, 2.6588700000", \
                           "0.0706889000, 0.0813350000, 0.1022710000, 0.1437240000, 0.2259960000, 0.3896210000, 0.7154290000, 1.3646700000, 2.6588700000", \
                           "0.0712899000, 0.0815574000, 0.1025420000, 0.1438200000, 0.2260760000, 0.3896680000, 0.7154810000, 1.3646900000, 2.6588800000", \
                           "0.0716402000, 0.0819801000, 0.1027240000, 0.1443510000, 0.2267340000, 0.3899010000, 0.7156420000, 1.3647800000, 2.6589200000", \
                           "0.0721423000, 0.0824735000, 0.1030690000, 0.1446010000, 0.2272020000, 0.3909810000, 0.7164050000, 1.3650700000, 2.6590500000", \
                           "0.0744102000, 0.0842160000, 0.1043850000, 0.1450270000, 0.2274320000, 0.3918090000, 0.7185220000, 1.3664900000, 2.6595400000", \
                           "0.0808473000, 0.0902505000, 0.1086470000, 0.1476610000, 0.2285750000, 0.3923180000, 0.7183480000, 1.3702100000, 2.6617000000");
                }
                related_pin : "A2_N";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0343574000, 0.0375349000, 0.0436306000, 0.0552294000, 0.0774191000, 0.1204650000, 0.2051090000, 0.3729040000, 0.7067370000", \
                           "0.0372359000, 0.0404162000, 0.0465133000, 0.0581197000, 0.0803164000, 0.1233680000, 0.2080160000, 0.3758130000, 0.7096470000", \
                           "0.0422531000, 0.0454145000, 0.0515010000, 0.0631210000, 0.0853386000, 0.1284090000, 0.2130670000, 0.3808690000, 0.7147060000", \
                           "0.0513056000, 0.0545802000, 0.0606589000, 0.0722186000, 0.0944713000, 0.1375990000, 0.2222950000, 0.3901180000, 0.7239660000", \
                           "0.0647900000, 0.0686251000, 0.0756983000, 0.0885123000, 0.1114360000, 0.1546950000, 0.2395100000, 0.4074000000, 0.7412870000", \
                           "0.0823021000, 0.0873022000, 0.0964137000, 0.1123750000, 0.1395400000, 0.1862560000, 0.2716560000, 0.4397740000, 0.7737720000", \
                           "0.1009480000, 0.1078600000, 0.1204570000, 0.1422950000, 0.1782130000, 0.2356370000, 0.3302760000, 0.5000270000, 0.8344110000", \
                           "0.1145040000, 0.1242600000, 0.1420570000, 0.1728810000, 0.2232290000, 0.3012980000, 0.4199060000, 0.6096380000, 0.9471230000", \
                           "0.1093290000, 0.1232250000, 0.1485820000, 0.1925380000, 0.2642240000, 0.3745600000, 0.5373840000, 0.7765500000, 1.1532300000");
                }
                cell_rise ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0949754000, 0.1027770000, 0.1181770000, 0.1485650000, 0.2086610000, 0.3279220000, 0.5652070000, 1.0379800000, 1.9804300000", \
                           "0.0982343000, 0.1060900000, 0.1215800000, 0.1520930000, 0.2123270000, 0.3317010000, 0.5690660000, 1.0418900000, 1.9843700000", \
                           "0.1050440000, 0.1129270000, 0.1284850000, 0.1591170000, 0.2195190000, 0.3390660000, 0.5765650000, 1.0494700000, 1.9920100000", \
                           "0.1182090000, 0.1260950000, 0.1416440000, 0.1723210000, 0.2328460000, 0.3525840000, 0.5902720000, 1.0633100000, 2.0059400000", \
                           "0.1417660000, 0.1496580000, 0.1651860000, 0.1958010000, 0.2563240000, 0.3761580000, 0.6140420000, 1.0872800000, 2.0300400000", \
                           "0.1824960000, 0.1911610000, 0.2070300000, 0.2376890000, 0.2981570000, 0.4177150000, 0.6557070000, 1.1291300000, 2.0720800000", \
                           "0.2444630000, 0.2548700000, 0.2744020000, 0.3102380000, 0.3745770000, 0.4946550000, 0.7326940000, 1.2063100000, 2.1495000000", \
                           "0.3356000000, 0.3497600000, 0.3756400000, 0.4217520000, 0.5007390000, 0.6354890000, 0.8759970000, 1.3499000000, 2.2934300000", \
                           "0.4654890000, 0.4855030000, 0.5222110000, 0.5862850000, 0.6922020000, 0.8618500000, 1.1377400000, 1.6185400000, 2.5626700000");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0273694000, 0.0309450000, 0.0382942000, 0.0522976000, 0.0802525000, 0.1362180000, 0.2481970000, 0.4717780000, 0.9176720000", \
                           "0.0273066000, 0.0308995000, 0.0382577000, 0.0522836000, 0.0802512000, 0.1362220000, 0.2481990000, 0.4717800000, 0.9176740000", \
                           "0.0272021000, 0.0307928000, 0.0378978000, 0.0522668000, 0.0802652000, 0.1362410000, 0.2482090000, 0.4717840000, 0.9176930000", \
                           "0.0290702000, 0.0323864000, 0.0391693000, 0.0526292000, 0.0803174000, 0.1363270000, 0.2482370000, 0.4718020000, 0.9177050000", \
                           "0.0354748000, 0.0388147000, 0.0450874000, 0.0571477000, 0.0832533000, 0.1372140000, 0.2484260000, 0.4718820000, 0.9177380000", \
                           "0.0478867000, 0.0514445000, 0.0582682000, 0.0710321000, 0.0957009000, 0.1450090000, 0.2509820000, 0.4721300000, 0.9178290000", \
                           "0.0690464000, 0.0735609000, 0.0819011000, 0.0968931000, 0.1234920000, 0.1720890000, 0.2681050000, 0.4777400000, 0.9183640000", \
                           "0.1024660000, 0.1085530000, 0.1196820000, 0.1390470000, 0.1716310000, 0.2260770000, 0.3219610000, 0.5111220000, 0.9279630000", \
                           "0.1552110000, 0.1637040000, 0.1790850000, 0.2055060000, 0.2485140000, 0.3164850000, 0.4257040000, 0.6148100000, 0.9903470000");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0707444000, 0.0812659000, 0.1021580000, 0.1436190000, 0.2259320000, 0.3895870000, 0.7154150000, 1.3646700000, 2.6588700000", \
                           "0.0707534000, 0.0812754000, 0.1021660000, 0.1436260000, 0.2259350000, 0.3895880000, 0.7154160000, 1.3646700000, 2.6588700000", \
                           "0.0707863000, 0.0812942000, 0.1021870000, 0.1436460000, 0.2259450000, 0.3895940000, 0.7154180000, 1.3646700000, 2.6588700000", \
                           "0.0708446000, 0.0814221000, 0.1022790000, 0.1437070000, 0.2259890000, 0.3896190000, 0.7154310000, 1.3646700000, 2.6588700000", \
                           "0.0718936000, 0.0822796000, 0.1027130000, 0.1439650000, 0.2261260000, 0.3897000000, 0.7154830000, 1.3646900000, 2.6588900000", \
                           "0.0794309000, 0.0888552000, 0.1081030000, 0.1468240000, 0.2268020000, 0.3899870000, 0.7155720000, 1.3647700000, 2.6589300000", \
                           "0.1001930000, 0.1098160000, 0.1289080000, 0.1647940000, 0.2386560000, 0.3943940000, 0.7162350000, 1.3650800000, 2.6590400000", \
                           "0.1383680000, 0.1496070000, 0.1706000000, 0.2095800000, 0.2819210000, 0.4231040000, 0.7267600000, 1.3662500000, 2.6595300000", \
                           "0.2048170000, 0.2185260000, 0.2438960000, 0.2893210000, 0.3691890000, 0.5125730000, 0.7865670000, 1.3893000000, 2.6607700000");
                }
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0310088000, 0.0342019000, 0.0403123000, 0.0519316000, 0.0741357000, 0.1171900000, 0.2018390000, 0.3696370000, 0.7034720000", \
                           "0.0337595000, 0.0369549000, 0.0430714000, 0.0547004000, 0.0769216000, 0.1199900000, 0.2046490000, 0.3724530000, 0.7062920000", \
                           "0.0392354000, 0.0423960000, 0.0484888000, 0.0601250000, 0.0823760000, 0.1254740000, 0.2101520000, 0.3779670000, 0.7118110000", \
                           "0.0500851000, 0.0533433000, 0.0592173000, 0.0706777000, 0.0928560000, 0.1359940000, 0.2206990000, 0.3885300000, 0.7223820000", \
                           "0.0647651000, 0.0691150000, 0.0769478000, 0.0905165000, 0.1130740000, 0.1559770000, 0.2406820000, 0.4085140000, 0.7423650000", \
                           "0.0814833000, 0.0874116000, 0.0981215000, 0.1166520000, 0.1468710000, 0.1941900000, 0.2784370000, 0.4461490000, 0.7799390000", \
                           "0.0977964000, 0.1058840000, 0.1206600000, 0.1461690000, 0.1879080000, 0.2527400000, 0.3500310000, 0.5170800000, 0.8505490000", \
                           "0.1073260000, 0.1184340000, 0.1387880000, 0.1741100000, 0.2319940000, 0.3218750000, 0.4557040000, 0.6513250000, 0.9835260000", \
                           "0.0963374000, 0.1116360000, 0.1396200000, 0.1884250000, 0.2687850000, 0.3938660000, 0.5799180000, 0.8488790000, 1.2349900000");
                }
                cell_rise ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0772401000, 0.0854561000, 0.1013980000, 0.1323270000, 0.1928230000, 0.3123050000, 0.5496780000, 1.0224600000, 1.9649200000", \
                           "0.0796858000, 0.0879555000, 0.1040650000, 0.1353190000, 0.1962220000, 0.3160520000, 0.5536700000, 1.0266100000, 1.9691400000", \
                           "0.0857365000, 0.0939222000, 0.1100000000, 0.1414060000, 0.2027000000, 0.3230030000, 0.5609980000, 1.0341800000, 1.9768600000", \
                           "0.0984732000, 0.1064710000, 0.1222990000, 0.1535440000, 0.2149580000, 0.3357030000, 0.5742080000, 1.0477800000, 1.9907000000", \
                           "0.1219460000, 0.1298630000, 0.1453940000, 0.1762110000, 0.2373210000, 0.3581550000, 0.5971240000, 1.0712000000, 2.0145000000", \
                           "0.1590590000, 0.1684040000, 0.1859520000, 0.2175530000, 0.2782980000, 0.3985120000, 0.6376280000, 1.1122100000, 2.0560400000", \
                           "0.2136840000, 0.2256720000, 0.2475280000, 0.2862190000, 0.3536780000, 0.4747190000, 0.7134280000, 1.1882100000, 2.1326400000", \
                           "0.2914500000, 0.3084000000, 0.3386650000, 0.3900600000, 0.4744090000, 0.6135320000, 0.8559260000, 1.3306300000, 2.2754000000", \
                           "0.4007820000, 0.4252490000, 0.4686720000, 0.5414530000, 0.6566550000, 0.8340790000, 1.1152600000, 1.5982400000, 2.5433100000");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0275716000, 0.0311129000, 0.0384125000, 0.0523642000, 0.0802776000, 0.1362230000, 0.2481970000, 0.4717480000, 0.9176720000", \
                           "0.0273755000, 0.0309767000, 0.0380721000, 0.0523261000, 0.0802696000, 0.1362260000, 0.2481440000, 0.4717490000, 0.9176730000", \
                           "0.0270588000, 0.0306034000, 0.0377577000, 0.0520381000, 0.0802569000, 0.1362400000, 0.2482090000, 0.4717530000, 0.9176770000", \
                           "0.0306188000, 0.0335873000, 0.0397924000, 0.0527437000, 0.0801880000, 0.1363190000, 0.2482520000, 0.4718050000, 0.9176880000", \
                           "0.0404763000, 0.0438762000, 0.0502700000, 0.0610215000, 0.0849433000, 0.1372500000, 0.2483570000, 0.4718920000, 0.9177420000", \
                           "0.0561214000, 0.0605350000, 0.0684723000, 0.0822610000, 0.1057200000, 0.1502860000, 0.2512590000, 0.4721150000, 0.9178840000", \
                           "0.0803338000, 0.0863026000, 0.0970032000, 0.1150470000, 0.1447580000, 0.1928140000, 0.2795680000, 0.4785270000, 0.9183100000", \
                           "0.1171490000, 0.1256190000, 0.1405550000, 0.1654990000, 0.2050930000, 0.2663130000, 0.3618990000, 0.5315170000, 0.9299940000", \
                           "0.1726970000, 0.1848080000, 0.2061300000, 0.2414070000, 0.2964270000, 0.3787590000, 0.5015210000, 0.6888590000, 1.0288000000");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0548813000, 0.0653006000, 0.0860497000, 0.1273180000, 0.2093820000, 0.3727340000, 0.6982260000, 1.3471300000, 2.6409900000", \
                           "0.0549143000, 0.0653213000, 0.0860612000, 0.1273230000, 0.2093860000, 0.3727360000, 0.6982270000, 1.3471300000, 2.6409900000", \
                           "0.0549584000, 0.0653410000, 0.0860862000, 0.1273360000, 0.2093960000, 0.3727400000, 0.6982310000, 1.3471300000, 2.6409900000", \
                           "0.0551388000, 0.0654563000, 0.0861391000, 0.1273760000, 0.2094340000, 0.3727690000, 0.6982410000, 1.3471400000, 2.6409900000", \
                           "0.0569766000, 0.0667574000, 0.0868717000, 0.1275720000, 0.2094840000, 0.3728440000, 0.6982900000, 1.3471500000, 2.6410000000", \
                           "0.0678022000, 0.0765241000, 0.0946286000, 0.1323300000, 0.2107510000, 0.3730070000, 0.6983730000, 1.3472400000, 2.6410400000", \
                           "0.0883766000, 0.0984236000, 0.1176470000, 0.1537550000, 0.2250270000, 0.3783820000, 0.6990380000, 1.3474400000, 2.6412100000", \
                           "0.1269510000, 0.1384840000, 0.1599340000, 0.1992420000, 0.2713800000, 0.4096010000, 0.7105570000, 1.3484900000, 2.6417900000", \
                           "0.1931790000, 0.2072460000, 0.2332800000, 0.2793670000, 0.3595610000, 0.5020870000, 0.7736990000, 1.3709900000, 2.6437200000");
                }
                related_pin : "B2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
