/* Written by pimro from its own ngspice runs (pimro library, run library-20261219T230003-13368). */
library ("sky130_fd_sc_hd__ebufn_2__tt_025C_1v80") {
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
    cell ("sky130_fd_sc_hd__ebufn_2") {
        leakage_power () {
            value : 0.0055371443;
            when : "!A&!TE_B";
        }
        leakage_power () {
            value : 0.0027378565;
            when : "!A&TE_B";
        }
        leakage_power () {
            value : 0.0030586860;
            when : "A&!TE_B";
        }
        leakage_power () {
            value : 0.0052018240;
            when : "A&TE_B";
        }
        area : 11.2608000000;
        cell_leakage_power : 0.0041338777;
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
        pin ("A") {
            capacitance : 0.0020038444;
            direction : "input";
            fall_capacitance : 0.0020038444;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0020009500;
        }
        pin ("TE_B") {
            capacitance : 0.0043040167;
            direction : "input";
            fall_capacitance : 0.0043040167;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0042971056;
        }
        pin ("Z") {
            capacitance : 0.0052143111;
            direction : "output";
            function : "(A)";
            max_capacitance : 0.1250000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            three_state : "(TE_B)";
            timing () {
                cell_fall ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.1158710000, 0.1190040000, 0.1245950000, 0.1341110000, 0.1497830000, 0.1757200000, 0.2209670000, 0.3059120000, 0.4729930000", \
                           "0.1192560000, 0.1223900000, 0.1279810000, 0.1375050000, 0.1531890000, 0.1791370000, 0.2243890000, 0.3093350000, 0.4764170000", \
                           "0.1259950000, 0.1291270000, 0.1347150000, 0.1442420000, 0.1599270000, 0.1858830000, 0.2311390000, 0.3160850000, 0.4831670000", \
                           "0.1393410000, 0.1424330000, 0.1480140000, 0.1575310000, 0.1732190000, 0.1991830000, 0.2444420000, 0.3293840000, 0.4964680000", \
                           "0.1652790000, 0.1683490000, 0.1739430000, 0.1834630000, 0.1990920000, 0.2251340000, 0.2704100000, 0.3553540000, 0.5224430000", \
                           "0.2145180000, 0.2175710000, 0.2231870000, 0.2326130000, 0.2481340000, 0.2739860000, 0.3196170000, 0.4047540000, 0.5718710000", \
                           "0.2939970000, 0.2975580000, 0.3038690000, 0.3143240000, 0.3310560000, 0.3579060000, 0.4036010000, 0.4890220000, 0.6554630000", \
                           "0.4072180000, 0.4115870000, 0.4191430000, 0.4316600000, 0.4510860000, 0.4809490000, 0.5283810000, 0.6150990000, 0.7826660000", \
                           "0.5678160000, 0.5730070000, 0.5822520000, 0.5976060000, 0.6213780000, 0.6566000000, 0.7091550000, 0.7962020000, 0.9646120000");
                }
                cell_rise ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0839808000, 0.0885592000, 0.0974665000, 0.1147430000, 0.1480940000, 0.2122710000, 0.3370350000, 0.5829920000, 1.0715900000", \
                           "0.0871367000, 0.0917124000, 0.1006120000, 0.1178830000, 0.1512350000, 0.2154320000, 0.3402140000, 0.5861740000, 1.0747700000", \
                           "0.0931388000, 0.0976920000, 0.1065700000, 0.1237860000, 0.1570760000, 0.2212630000, 0.3460990000, 0.5921100000, 1.0807300000", \
                           "0.1045470000, 0.1090670000, 0.1178080000, 0.1348370000, 0.1679260000, 0.2320520000, 0.3570500000, 0.6032850000, 1.0920600000", \
                           "0.1249180000, 0.1293660000, 0.1379270000, 0.1545780000, 0.1872690000, 0.2511830000, 0.3763120000, 0.6228610000, 1.1119100000", \
                           "0.1538140000, 0.1583600000, 0.1669750000, 0.1835280000, 0.2158080000, 0.2790920000, 0.4041610000, 0.6510030000, 1.1404200000", \
                           "0.1887170000, 0.1935170000, 0.2024360000, 0.2190870000, 0.2512860000, 0.3139230000, 0.4382320000, 0.6849550000, 1.1746900000", \
                           "0.2264600000, 0.2319840000, 0.2418370000, 0.2592920000, 0.2915470000, 0.3537350000, 0.4771960000, 0.7229150000, 1.2127800000", \
                           "0.2569960000, 0.2637360000, 0.2756520000, 0.2956850000, 0.3293810000, 0.3916540000, 0.5141590000, 0.7577950000, 1.2476000000");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0260867000, 0.0280733000, 0.0318160000, 0.0388807000, 0.0523850000, 0.0787257000, 0.1317320000, 0.2405950000, 0.4622180000", \
                           "0.0261114000, 0.0281189000, 0.0318583000, 0.0389175000, 0.0524113000, 0.0787403000, 0.1317380000, 0.2405970000, 0.4622190000", \
                           "0.0261797000, 0.0282628000, 0.0319432000, 0.0390448000, 0.0525093000, 0.0787847000, 0.1317660000, 0.2406070000, 0.4622240000", \
                           "0.0267765000, 0.0285206000, 0.0323641000, 0.0393586000, 0.0528184000, 0.0790209000, 0.1318400000, 0.2406420000, 0.4622440000", \
                           "0.0273861000, 0.0289674000, 0.0325749000, 0.0398028000, 0.0531356000, 0.0794772000, 0.1321620000, 0.2407300000, 0.4623040000", \
                           "0.0282314000, 0.0296567000, 0.0332095000, 0.0400135000, 0.0535639000, 0.0799076000, 0.1327400000, 0.2412470000, 0.4625130000", \
                           "0.0348315000, 0.0361783000, 0.0400166000, 0.0464618000, 0.0591459000, 0.0839307000, 0.1351910000, 0.2427590000, 0.4635600000", \
                           "0.0451970000, 0.0476694000, 0.0516768000, 0.0585243000, 0.0709855000, 0.0944541000, 0.1436040000, 0.2477640000, 0.4659650000", \
                           "0.0607866000, 0.0633626000, 0.0683470000, 0.0764055000, 0.0897645000, 0.1134530000, 0.1580560000, 0.2564440000, 0.4703990000");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0363435000, 0.0416950000, 0.0523835000, 0.0737811000, 0.1164860000, 0.2012930000, 0.3698030000, 0.7053690000, 1.3742300000", \
                           "0.0363545000, 0.0417026000, 0.0523863000, 0.0737859000, 0.1164910000, 0.2012960000, 0.3698050000, 0.7053700000, 1.3742300000", \
                           "0.0364012000, 0.0417531000, 0.0524201000, 0.0738021000, 0.1165030000, 0.2013080000, 0.3698100000, 0.7053720000, 1.3742300000", \
                           "0.0366969000, 0.0418605000, 0.0525278000, 0.0738403000, 0.1165310000, 0.2013470000, 0.3698310000, 0.7053870000, 1.3742400000", \
                           "0.0373130000, 0.0426238000, 0.0529852000, 0.0741016000, 0.1166990000, 0.2014500000, 0.3699260000, 0.7054170000, 1.3742600000", \
                           "0.0400579000, 0.0448461000, 0.0548161000, 0.0751223000, 0.1171740000, 0.2020900000, 0.3700790000, 0.7055960000, 1.3743500000", \
                           "0.0443047000, 0.0490160000, 0.0581747000, 0.0774541000, 0.1185360000, 0.2030170000, 0.3716370000, 0.7060230000, 1.3746300000", \
                           "0.0523753000, 0.0569234000, 0.0655401000, 0.0831886000, 0.1218140000, 0.2044130000, 0.3726240000, 0.7084240000, 1.3758300000", \
                           "0.0650065000, 0.0697545000, 0.0787686000, 0.0951652000, 0.1302780000, 0.2078970000, 0.3737510000, 0.7128250000, 1.3797900000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0848391000, 0.0871096000, 0.0912993000, 0.0988477000, 0.1122960000, 0.1363870000, 0.1806660000, 0.2654210000, 0.4325600000", \
                           "0.0879259000, 0.0901972000, 0.0943913000, 0.1019430000, 0.1153930000, 0.1394840000, 0.1837630000, 0.2685180000, 0.4356580000", \
                           "0.0945607000, 0.0968327000, 0.1010340000, 0.1085920000, 0.1220460000, 0.1461370000, 0.1904120000, 0.2751650000, 0.4423050000", \
                           "0.1081050000, 0.1103900000, 0.1146320000, 0.1222150000, 0.1356830000, 0.1597680000, 0.2040360000, 0.2887810000, 0.4559140000", \
                           "0.1345640000, 0.1368850000, 0.1410540000, 0.1486510000, 0.1619320000, 0.1862540000, 0.2307750000, 0.3154960000, 0.4826040000", \
                           "0.1788420000, 0.1813180000, 0.1859230000, 0.1939670000, 0.2075350000, 0.2315950000, 0.2763070000, 0.3612160000, 0.5283120000", \
                           "0.2422770000, 0.2452500000, 0.2505980000, 0.2597890000, 0.2748580000, 0.3001210000, 0.3452380000, 0.4309210000, 0.5985500000", \
                           "0.3315510000, 0.3353240000, 0.3419340000, 0.3529540000, 0.3705040000, 0.3981290000, 0.4446560000, 0.5297790000, 0.6982380000", \
                           "0.4591510000, 0.4639070000, 0.4721940000, 0.4859240000, 0.5071650000, 0.5394060000, 0.5899900000, 0.6768490000, 0.8448290000");
                }
                cell_rise ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0466465000, 0.0507997000, 0.0588505000, 0.0743384000, 0.1050680000, 0.1665860000, 0.2893600000, 0.5340830000, 1.0219900000", \
                           "0.0508033000, 0.0549568000, 0.0629930000, 0.0784736000, 0.1092140000, 0.1707360000, 0.2935090000, 0.5382320000, 1.0261300000", \
                           "0.0583501000, 0.0624963000, 0.0705176000, 0.0859950000, 0.1167400000, 0.1782660000, 0.3010380000, 0.5457580000, 1.0336600000", \
                           "0.0713456000, 0.0755696000, 0.0836319000, 0.0991561000, 0.1298880000, 0.1914080000, 0.3141770000, 0.5588940000, 1.0468000000", \
                           "0.0918920000, 0.0967182000, 0.1056670000, 0.1218430000, 0.1526840000, 0.2141770000, 0.3369620000, 0.5816850000, 1.0695900000", \
                           "0.1217810000, 0.1278180000, 0.1389610000, 0.1587210000, 0.1932670000, 0.2553700000, 0.3783050000, 0.6231290000, 1.1110700000", \
                           "0.1638560000, 0.1723700000, 0.1877530000, 0.2141580000, 0.2576210000, 0.3299920000, 0.4552390000, 0.7004090000, 1.1884900000", \
                           "0.2184900000, 0.2313100000, 0.2541860000, 0.2926920000, 0.3531710000, 0.4464740000, 0.5941190000, 0.8442800000, 1.3331100000", \
                           "0.2818610000, 0.3019120000, 0.3371890000, 0.3957910000, 0.4855560000, 0.6174250000, 0.8102520000, 1.1050700000, 1.6032100000");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0190931000, 0.0211299000, 0.0250931000, 0.0326861000, 0.0471392000, 0.0749164000, 0.1296590000, 0.2399310000, 0.4621350000", \
                           "0.0191678000, 0.0211922000, 0.0251551000, 0.0327291000, 0.0471728000, 0.0749340000, 0.1296650000, 0.2399340000, 0.4621370000", \
                           "0.0194073000, 0.0214272000, 0.0253114000, 0.0328803000, 0.0472436000, 0.0749921000, 0.1296870000, 0.2399440000, 0.4621430000", \
                           "0.0202647000, 0.0219163000, 0.0256936000, 0.0331520000, 0.0475174000, 0.0751914000, 0.1297680000, 0.2399850000, 0.4621600000", \
                           "0.0205835000, 0.0223719000, 0.0259243000, 0.0332920000, 0.0476704000, 0.0754500000, 0.1301170000, 0.2401130000, 0.4622270000", \
                           "0.0228702000, 0.0244040000, 0.0278206000, 0.0350325000, 0.0489666000, 0.0762079000, 0.1309030000, 0.2407650000, 0.4624700000", \
                           "0.0279671000, 0.0295226000, 0.0329417000, 0.0397191000, 0.0532703000, 0.0797175000, 0.1328070000, 0.2423390000, 0.4636330000", \
                           "0.0359555000, 0.0376827000, 0.0413946000, 0.0480698000, 0.0610372000, 0.0864729000, 0.1374230000, 0.2445900000, 0.4653730000", \
                           "0.0477490000, 0.0495891000, 0.0534979000, 0.0605178000, 0.0734724000, 0.0981781000, 0.1464100000, 0.2496440000, 0.4676850000");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0365050000, 0.0416573000, 0.0520815000, 0.0732277000, 0.1157560000, 0.2008510000, 0.3697060000, 0.7053660000, 1.3742300000", \
                           "0.0365137000, 0.0416780000, 0.0521025000, 0.0732444000, 0.1157700000, 0.2008680000, 0.3697120000, 0.7053670000, 1.3742300000", \
                           "0.0365998000, 0.0417628000, 0.0521556000, 0.0732732000, 0.1157940000, 0.2008900000, 0.3697200000, 0.7053700000, 1.3742300000", \
                           "0.0377609000, 0.0425832000, 0.0528270000, 0.0735968000, 0.1158880000, 0.2009180000, 0.3697390000, 0.7053770000, 1.3742400000", \
                           "0.0429155000, 0.0471875000, 0.0566122000, 0.0760969000, 0.1168360000, 0.2009790000, 0.3697770000, 0.7054280000, 1.3742700000", \
                           "0.0548551000, 0.0596173000, 0.0689927000, 0.0872297000, 0.1247470000, 0.2044660000, 0.3701170000, 0.7055390000, 1.3743100000", \
                           "0.0777543000, 0.0830637000, 0.0932851000, 0.1129830000, 0.1503090000, 0.2221690000, 0.3778960000, 0.7061850000, 1.3746300000", \
                           "0.1201490000, 0.1263040000, 0.1380870000, 0.1601840000, 0.2006240000, 0.2739460000, 0.4137740000, 0.7203870000, 1.3751700000", \
                           "0.1948170000, 0.2021640000, 0.2162850000, 0.2426340000, 0.2895250000, 0.3703840000, 0.5146150000, 0.7887090000, 1.4000500000");
                }
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
            }
            timing () {
                cell_fall ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.2821870000, 0.2936560000, 0.3162650000, 0.3606670000, 0.4477880000, 0.6193010000, 0.9587730000, 1.6335000000, 2.9774100000", \
                           "0.2701610000, 0.2818400000, 0.3047800000, 0.3496130000, 0.4371880000, 0.6090750000, 0.9487980000, 1.6236700000, 2.9676700000", \
                           "0.2541140000, 0.2661230000, 0.2896260000, 0.3352980000, 0.4238730000, 0.5966950000, 0.9371100000, 1.6124300000, 2.9566800000", \
                           "0.2333840000, 0.2456600000, 0.2696930000, 0.3163220000, 0.4063080000, 0.5807090000, 0.9224700000, 1.5987200000, 2.9435400000", \
                           "0.2083990000, 0.2205690000, 0.2445290000, 0.2913360000, 0.3820780000, 0.5578200000, 0.9011520000, 1.5787600000, 2.9245200000", \
                           "0.1782280000, 0.1911920000, 0.2138200000, 0.2591020000, 0.3485750000, 0.5238010000, 0.8677270000, 1.5464400000, 2.8931500000", \
                           "0.1340540000, 0.1435310000, 0.1652790000, 0.2125650000, 0.3037770000, 0.4772960000, 0.8170530000, 1.4935000000, 2.8394700000", \
                           "0.1069860000, 0.1153800000, 0.1314590000, 0.1631330000, 0.2418340000, 0.4096490000, 0.7454570000, 1.4104300000, 2.7485500000", \
                           "0.0552268000, 0.0641499000, 0.0817273000, 0.1155700000, 0.1795990000, 0.3271840000, 0.6408600000, 1.2896500000, 2.6029200000");
                }
                cell_rise ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.2864140000, 0.2999920000, 0.3261930000, 0.3757240000, 0.4679900000, 0.6417000000, 0.9781780000, 1.6430800000, 2.9663200000", \
                           "0.2886590000, 0.3022070000, 0.3283920000, 0.3780510000, 0.4707810000, 0.6451600000, 0.9820900000, 1.6471400000, 2.9704400000", \
                           "0.2919680000, 0.3052830000, 0.3311390000, 0.3805380000, 0.4735840000, 0.6491210000, 0.9873270000, 1.6531400000, 2.9767500000", \
                           "0.2962120000, 0.3091750000, 0.3344820000, 0.3833020000, 0.4763870000, 0.6533700000, 0.9939220000, 1.6616600000, 2.9863400000", \
                           "0.2992570000, 0.3119250000, 0.3367470000, 0.3849360000, 0.4776720000, 0.6555770000, 0.9985320000, 1.6690000000, 2.9955800000", \
                           "0.3085980000, 0.3209060000, 0.3451010000, 0.3922870000, 0.4838130000, 0.6608770000, 1.0044300000, 1.6768300000, 3.0053600000", \
                           "0.3189230000, 0.3306730000, 0.3538340000, 0.4002740000, 0.4911260000, 0.6662390000, 1.0086000000, 1.6813900000, 3.0113900000", \
                           "0.3298250000, 0.3411520000, 0.3636310000, 0.4079610000, 0.4955620000, 0.6659970000, 1.0073400000, 1.6783100000, 3.0076000000", \
                           "0.3270180000, 0.3378360000, 0.3593940000, 0.4022830000, 0.4878670000, 0.6554030000, 0.9885060000, 1.6565600000, 2.9852100000");
                }
                fall_transition ("scalar") {
                    values("0.000000e+00");
                }
                rise_transition ("scalar") {
                    values("0.000000e+00");
                }
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
            }
        }
    }
}
