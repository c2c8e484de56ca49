/* Written by pimro from its own ngspice runs (pimro library, run library-20261220T023149-1968). */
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
            capacitance : 0.0020026833;
            direction : "input";
            fall_capacitance : 0.0020026833;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0020021111;
        }
        pin ("TE_B") {
            capacitance : 0.0042988833;
            direction : "input";
            fall_capacitance : 0.0042986944;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0042988833;
        }
        pin ("Z") {
            capacitance : 0.0052230389;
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
                    values("0.1158710000, 0.1190040000, 0.1245940000, 0.1341100000, 0.1497830000, 0.1757200000, 0.2209660000, 0.3059110000, 0.4729920000", \
                           "0.1192540000, 0.1223870000, 0.1279810000, 0.1375060000, 0.1531890000, 0.1791360000, 0.2243880000, 0.3093340000, 0.4764160000", \
                           "0.1259980000, 0.1291270000, 0.1347220000, 0.1442390000, 0.1599260000, 0.1858810000, 0.2311380000, 0.3160850000, 0.4831660000", \
                           "0.1393150000, 0.1424440000, 0.1480240000, 0.1575220000, 0.1731970000, 0.1991840000, 0.2444410000, 0.3293840000, 0.4964670000", \
                           "0.1652760000, 0.1683840000, 0.1739320000, 0.1834090000, 0.1989800000, 0.2249740000, 0.2703470000, 0.3553820000, 0.5224640000", \
                           "0.2145540000, 0.2176470000, 0.2231510000, 0.2325780000, 0.2480380000, 0.2740480000, 0.3195260000, 0.4046770000, 0.5718040000", \
                           "0.2940150000, 0.2975910000, 0.3039080000, 0.3143470000, 0.3310260000, 0.3578800000, 0.4039630000, 0.4892700000, 0.6564160000", \
                           "0.4072690000, 0.4116020000, 0.4191540000, 0.4317420000, 0.4512630000, 0.4809540000, 0.5293520000, 0.6160070000, 0.7833010000", \
                           "0.5677900000, 0.5730180000, 0.5822790000, 0.5976740000, 0.6215270000, 0.6568060000, 0.7096710000, 0.7987900000, 0.9664750000");
                }
                cell_rise ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0839804000, 0.0885589000, 0.0974655000, 0.1147430000, 0.1480930000, 0.2122700000, 0.3370340000, 0.5829920000, 1.0715900000", \
                           "0.0871335000, 0.0917102000, 0.1006140000, 0.1178830000, 0.1512340000, 0.2154310000, 0.3402140000, 0.5861730000, 1.0747600000", \
                           "0.0931319000, 0.0976989000, 0.1065780000, 0.1238030000, 0.1570910000, 0.2212760000, 0.3461080000, 0.5921170000, 1.0807300000", \
                           "0.1044810000, 0.1090070000, 0.1177820000, 0.1348050000, 0.1678560000, 0.2319620000, 0.3569560000, 0.6031820000, 1.0919600000", \
                           "0.1248200000, 0.1292420000, 0.1378400000, 0.1545860000, 0.1872890000, 0.2512640000, 0.3765100000, 0.6231140000, 1.1121900000", \
                           "0.1536640000, 0.1581510000, 0.1667560000, 0.1833220000, 0.2156520000, 0.2792550000, 0.4044570000, 0.6513880000, 1.1408400000", \
                           "0.1887480000, 0.1934740000, 0.2023230000, 0.2189280000, 0.2509040000, 0.3140030000, 0.4390680000, 0.6860820000, 1.1757800000", \
                           "0.2264640000, 0.2319800000, 0.2418560000, 0.2592580000, 0.2912100000, 0.3535010000, 0.4778280000, 0.7248620000, 1.2147500000", \
                           "0.2569790000, 0.2637500000, 0.2756570000, 0.2956780000, 0.3292420000, 0.3910890000, 0.5141020000, 0.7605800000, 1.2505900000");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0260838000, 0.0280707000, 0.0318184000, 0.0388837000, 0.0523817000, 0.0787258000, 0.1317310000, 0.2405950000, 0.4622180000", \
                           "0.0261156000, 0.0281107000, 0.0318571000, 0.0389061000, 0.0524114000, 0.0787400000, 0.1317380000, 0.2405970000, 0.4622190000", \
                           "0.0262314000, 0.0281889000, 0.0319330000, 0.0389839000, 0.0524665000, 0.0787911000, 0.1317680000, 0.2406070000, 0.4622230000", \
                           "0.0263041000, 0.0283004000, 0.0320376000, 0.0390600000, 0.0525686000, 0.0789235000, 0.1318520000, 0.2406430000, 0.4622440000", \
                           "0.0263491000, 0.0283414000, 0.0320570000, 0.0391314000, 0.0526568000, 0.0789895000, 0.1319300000, 0.2407780000, 0.4623070000", \
                           "0.0270357000, 0.0288490000, 0.0326289000, 0.0396024000, 0.0530293000, 0.0791989000, 0.1320640000, 0.2409060000, 0.4625330000", \
                           "0.0338240000, 0.0357637000, 0.0393491000, 0.0458240000, 0.0582703000, 0.0830117000, 0.1341050000, 0.2416350000, 0.4629030000", \
                           "0.0449694000, 0.0471541000, 0.0512568000, 0.0580525000, 0.0701495000, 0.0932267000, 0.1415250000, 0.2458400000, 0.4643400000", \
                           "0.0607762000, 0.0633264000, 0.0680302000, 0.0761571000, 0.0892269000, 0.1116790000, 0.1560080000, 0.2541190000, 0.4679460000");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0363435000, 0.0416922000, 0.0523813000, 0.0737813000, 0.1164860000, 0.2012920000, 0.3698030000, 0.7053690000, 1.3742300000", \
                           "0.0363549000, 0.0417016000, 0.0523908000, 0.0737854000, 0.1164880000, 0.2012960000, 0.3698040000, 0.7053700000, 1.3742300000", \
                           "0.0364184000, 0.0417373000, 0.0524109000, 0.0738013000, 0.1164970000, 0.2013070000, 0.3698120000, 0.7053740000, 1.3742300000", \
                           "0.0365326000, 0.0417973000, 0.0524466000, 0.0738623000, 0.1165730000, 0.2013320000, 0.3698350000, 0.7053850000, 1.3742400000", \
                           "0.0368629000, 0.0420732000, 0.0526648000, 0.0739411000, 0.1166840000, 0.2014380000, 0.3699260000, 0.7054270000, 1.3742600000", \
                           "0.0391444000, 0.0440422000, 0.0542623000, 0.0749477000, 0.1170910000, 0.2015620000, 0.3701890000, 0.7056030000, 1.3743500000", \
                           "0.0437497000, 0.0482142000, 0.0576487000, 0.0771806000, 0.1182880000, 0.2024130000, 0.3708160000, 0.7062180000, 1.3745900000", \
                           "0.0519978000, 0.0564037000, 0.0649892000, 0.0828079000, 0.1212340000, 0.2035120000, 0.3714810000, 0.7068990000, 1.3757100000", \
                           "0.0648353000, 0.0695624000, 0.0785224000, 0.0950294000, 0.1295500000, 0.2067220000, 0.3724990000, 0.7083770000, 1.3767900000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0848408000, 0.0871105000, 0.0912993000, 0.0988509000, 0.1122970000, 0.1363900000, 0.1806670000, 0.2654230000, 0.4325620000", \
                           "0.0879284000, 0.0902008000, 0.0943958000, 0.1019450000, 0.1153960000, 0.1394880000, 0.1837660000, 0.2685230000, 0.4356620000", \
                           "0.0945582000, 0.0968365000, 0.1010350000, 0.1085860000, 0.1220430000, 0.1461410000, 0.1904150000, 0.2751680000, 0.4423060000", \
                           "0.1081000000, 0.1103750000, 0.1145650000, 0.1221180000, 0.1355790000, 0.1597220000, 0.2040440000, 0.2888110000, 0.4559440000", \
                           "0.1344860000, 0.1367560000, 0.1409550000, 0.1485190000, 0.1618910000, 0.1860440000, 0.2304110000, 0.3152020000, 0.4823700000", \
                           "0.1788420000, 0.1813480000, 0.1858930000, 0.1938610000, 0.2076220000, 0.2319710000, 0.2764730000, 0.3613690000, 0.5285120000", \
                           "0.2423050000, 0.2453090000, 0.2506640000, 0.2597660000, 0.2747760000, 0.3000730000, 0.3456280000, 0.4311320000, 0.5985960000", \
                           "0.3315360000, 0.3353270000, 0.3419440000, 0.3529970000, 0.3704850000, 0.3982300000, 0.4452750000, 0.5317750000, 0.6997970000", \
                           "0.4590820000, 0.4638100000, 0.4721520000, 0.4859010000, 0.5072660000, 0.5395380000, 0.5901510000, 0.6790810000, 0.8477800000");
                }
                cell_rise ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0466438000, 0.0507967000, 0.0588475000, 0.0743395000, 0.1050660000, 0.1665880000, 0.2893580000, 0.5340830000, 1.0219900000", \
                           "0.0508017000, 0.0549597000, 0.0629951000, 0.0784754000, 0.1092140000, 0.1707380000, 0.2935110000, 0.5382310000, 1.0261400000", \
                           "0.0583391000, 0.0624889000, 0.0705115000, 0.0859842000, 0.1167310000, 0.1782550000, 0.3010280000, 0.5457470000, 1.0336500000", \
                           "0.0712539000, 0.0754493000, 0.0835469000, 0.0990893000, 0.1298400000, 0.1913640000, 0.3141390000, 0.5588590000, 1.0467600000", \
                           "0.0918631000, 0.0966363000, 0.1055960000, 0.1217550000, 0.1525850000, 0.2141650000, 0.3369660000, 0.5817030000, 1.0696200000", \
                           "0.1217720000, 0.1278030000, 0.1389410000, 0.1586950000, 0.1931640000, 0.2553930000, 0.3784290000, 0.6232540000, 1.1112100000", \
                           "0.1638430000, 0.1723570000, 0.1877420000, 0.2141400000, 0.2576010000, 0.3297900000, 0.4552880000, 0.7005940000, 1.1887200000", \
                           "0.2184680000, 0.2312890000, 0.2541710000, 0.2926770000, 0.3531410000, 0.4464460000, 0.5939330000, 0.8443230000, 1.3334200000", \
                           "0.2818270000, 0.3018820000, 0.3371630000, 0.3957680000, 0.4855280000, 0.6174050000, 0.8103680000, 1.1047800000, 1.6024400000");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0190927000, 0.0211330000, 0.0250948000, 0.0326817000, 0.0471412000, 0.0749175000, 0.1296580000, 0.2399300000, 0.4621350000", \
                           "0.0191715000, 0.0211937000, 0.0251367000, 0.0327340000, 0.0471670000, 0.0749318000, 0.1296660000, 0.2399320000, 0.4621360000", \
                           "0.0193020000, 0.0212595000, 0.0251969000, 0.0328145000, 0.0472286000, 0.0749647000, 0.1296840000, 0.2399380000, 0.4621430000", \
                           "0.0192856000, 0.0213012000, 0.0252487000, 0.0328101000, 0.0472370000, 0.0750238000, 0.1297820000, 0.2399800000, 0.4621580000", \
                           "0.0192937000, 0.0213508000, 0.0252581000, 0.0328878000, 0.0473092000, 0.0750946000, 0.1298080000, 0.2401200000, 0.4621980000", \
                           "0.0217235000, 0.0236364000, 0.0274056000, 0.0345858000, 0.0485557000, 0.0757174000, 0.1301460000, 0.2403400000, 0.4625140000", \
                           "0.0270566000, 0.0287978000, 0.0323686000, 0.0392506000, 0.0525404000, 0.0788121000, 0.1320810000, 0.2411130000, 0.4629810000", \
                           "0.0354835000, 0.0373115000, 0.0409203000, 0.0476831000, 0.0605982000, 0.0850743000, 0.1361280000, 0.2433100000, 0.4635160000", \
                           "0.0475643000, 0.0494686000, 0.0531757000, 0.0601913000, 0.0731189000, 0.0970061000, 0.1447550000, 0.2477340000, 0.4654410000");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0365049000, 0.0416547000, 0.0520816000, 0.0732271000, 0.1157560000, 0.2008510000, 0.3697060000, 0.7053660000, 1.3742300000", \
                           "0.0365200000, 0.0416651000, 0.0521010000, 0.0732396000, 0.1157680000, 0.2008690000, 0.3697110000, 0.7053670000, 1.3742300000", \
                           "0.0366345000, 0.0417476000, 0.0521399000, 0.0732826000, 0.1157960000, 0.2008890000, 0.3697200000, 0.7053710000, 1.3742300000", \
                           "0.0374528000, 0.0424469000, 0.0526581000, 0.0735233000, 0.1159110000, 0.2009060000, 0.3697460000, 0.7053810000, 1.3742400000", \
                           "0.0427841000, 0.0470880000, 0.0564252000, 0.0760308000, 0.1168280000, 0.2010690000, 0.3698190000, 0.7054230000, 1.3742700000", \
                           "0.0547313000, 0.0595008000, 0.0688544000, 0.0871897000, 0.1244640000, 0.2039790000, 0.3701320000, 0.7055930000, 1.3743100000", \
                           "0.0777086000, 0.0830285000, 0.0932198000, 0.1129340000, 0.1501880000, 0.2216430000, 0.3764870000, 0.7061870000, 1.3746700000", \
                           "0.1201700000, 0.1263260000, 0.1380950000, 0.1601980000, 0.2005520000, 0.2735400000, 0.4122190000, 0.7187640000, 1.3753900000", \
                           "0.1948560000, 0.2021940000, 0.2163190000, 0.2426490000, 0.2895430000, 0.3700850000, 0.5128220000, 0.7864220000, 1.3973800000");
                }
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
            }
            timing () {
                cell_fall ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.2821330000, 0.2936010000, 0.3162080000, 0.3606060000, 0.4477250000, 0.6192380000, 0.9587090000, 1.6334300000, 2.9773400000", \
                           "0.2700900000, 0.2817670000, 0.3047020000, 0.3495330000, 0.4371050000, 0.6089890000, 0.9487090000, 1.6235800000, 2.9675800000", \
                           "0.2540230000, 0.2660300000, 0.2895310000, 0.3352020000, 0.4237740000, 0.5965940000, 0.9369990000, 1.6123200000, 2.9565600000", \
                           "0.2334090000, 0.2456790000, 0.2697100000, 0.3163350000, 0.4063110000, 0.5807030000, 0.9224470000, 1.5986800000, 2.9435200000", \
                           "0.2083730000, 0.2205300000, 0.2444860000, 0.2912720000, 0.3819900000, 0.5577020000, 0.9010070000, 1.5785600000, 2.9243100000", \
                           "0.1779050000, 0.1909320000, 0.2136090000, 0.2589250000, 0.3482500000, 0.5234700000, 0.8673750000, 1.5460100000, 2.8927400000", \
                           "0.1336060000, 0.1427100000, 0.1652430000, 0.2124530000, 0.3033640000, 0.4767890000, 0.8165070000, 1.4929300000, 2.8388300000", \
                           "0.1070140000, 0.1153810000, 0.1314860000, 0.1630540000, 0.2418060000, 0.4090660000, 0.7450460000, 1.4099900000, 2.7480700000", \
                           "0.0552057000, 0.0641570000, 0.0817380000, 0.1155900000, 0.1794250000, 0.3263140000, 0.6410610000, 1.2907700000, 2.6037900000");
                }
                cell_rise ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.2863910000, 0.2999690000, 0.3261740000, 0.3757100000, 0.4679810000, 0.6416940000, 0.9781760000, 1.6430800000, 2.9663200000", \
                           "0.2886300000, 0.3021780000, 0.3283670000, 0.3780290000, 0.4707640000, 0.6451480000, 0.9820790000, 1.6471400000, 2.9704400000", \
                           "0.2920100000, 0.3053160000, 0.3311520000, 0.3805660000, 0.4737160000, 0.6492820000, 0.9874520000, 1.6532400000, 2.9768500000", \
                           "0.2958710000, 0.3088720000, 0.3342480000, 0.3828830000, 0.4757930000, 0.6528390000, 0.9937370000, 1.6615300000, 2.9862700000", \
                           "0.3003750000, 0.3130320000, 0.3374820000, 0.3852070000, 0.4776910000, 0.6554540000, 0.9984920000, 1.6690800000, 2.9957100000", \
                           "0.3083180000, 0.3206190000, 0.3446420000, 0.3915020000, 0.4828450000, 0.6599390000, 1.0038000000, 1.6764800000, 3.0052100000", \
                           "0.3192770000, 0.3310380000, 0.3541960000, 0.4004510000, 0.4899590000, 0.6652530000, 1.0083200000, 1.6818800000, 3.0122200000", \
                           "0.3297490000, 0.3411200000, 0.3635770000, 0.4078770000, 0.4950220000, 0.6667140000, 1.0077000000, 1.6801700000, 3.0110400000", \
                           "0.3268920000, 0.3376980000, 0.3592860000, 0.4021940000, 0.4868650000, 0.6558980000, 0.9917020000, 1.6605200000, 2.9901300000");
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
