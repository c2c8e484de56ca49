/* Written by pimro from its own ngspice runs (pimro library, run library-20261221T091151-2678). */
library ("pimro_npass_inv_vdd__tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 3.1275400000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("delay_15x8") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0107979000, 0.0161879000, 0.0242682000, 0.0363818000, 0.0545421000, 0.0817672000, 0.1225820000, 0.1837690000, 0.2754990000, 0.4130160000, 0.6191760000, 0.9282430000, 1.3915800000, 2.0862000000, 3.1275400000");
        index_2("0.0095197200, 0.0138211000, 0.0200661000, 0.0291327000, 0.0422961000, 0.0614071000, 0.0891534000, 0.1294370000");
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
    cell ("pimro_npass_inv_vdd") {
        leakage_power () {
            value : 0.0083100240;
            when : "!A";
        }
        leakage_power () {
            value : 0.0001975171;
            when : "A";
        }
        area : 1.6253000000;
        cell_leakage_power : 0.0042537705;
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
            capacitance : 0.0161795556;
            direction : "input";
            fall_capacitance : 0.0161795556;
            max_transition : 3.1275400000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0095197222;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1294370000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_15x8") {
                    index_1("0.0107979000, 0.0161879000, 0.0242682000, 0.0363818000, 0.0545421000, 0.0817672000, 0.1225820000, 0.1837690000, 0.2754990000, 0.4130160000, 0.6191760000, 0.9282430000, 1.3915800000, 2.0862000000, 3.1275400000");
                    index_2("0.0095197200, 0.0138211000, 0.0200661000, 0.0291327000, 0.0422961000, 0.0614071000, 0.0891534000, 0.1294370000");
                    values("0.0749624000, 0.0893593000, 0.1089830000, 0.1357920000, 0.1724590000, 0.2227110000, 0.2917840000, 0.3868490000", \
                           "0.0742298000, 0.0886527000, 0.1083050000, 0.1351280000, 0.1718120000, 0.2220970000, 0.2911610000, 0.3862420000", \
                           "0.0735813000, 0.0880677000, 0.1077800000, 0.1346560000, 0.1713820000, 0.2217060000, 0.2908050000, 0.3859430000", \
                           "0.0730830000, 0.0876725000, 0.1074720000, 0.1344360000, 0.1712390000, 0.2215950000, 0.2907710000, 0.3859720000", \
                           "0.0726875000, 0.0874266000, 0.1073770000, 0.1344730000, 0.1714120000, 0.2219050000, 0.2911740000, 0.3864840000", \
                           "0.0721980000, 0.0872686000, 0.1074640000, 0.1347970000, 0.1719550000, 0.2226500000, 0.2921190000, 0.3875870000", \
                           "0.0705958000, 0.0865496000, 0.1075090000, 0.1353360000, 0.1728560000, 0.2238950000, 0.2936610000, 0.3894370000", \
                           "0.0670471000, 0.0839622000, 0.1061840000, 0.1354140000, 0.1740030000, 0.2256970000, 0.2959620000, 0.3922030000", \
                           "0.0609861000, 0.0788889000, 0.1023800000, 0.1332120000, 0.1738630000, 0.2276030000, 0.2990970000, 0.3961170000", \
                           "0.0512711000, 0.0703927000, 0.0952741000, 0.1278190000, 0.1705910000, 0.2270570000, 0.3018790000, 0.4012420000", \
                           "0.0351818000, 0.0564345000, 0.0833634000, 0.1179620000, 0.1631010000, 0.2224570000, 0.3008760000, 0.4050350000", \
                           "0.0074145200, 0.0323747000, 0.0630055000, 0.1011590000, 0.1496410000, 0.2123850000, 0.2947120000, 0.4037810000", \
                           "-0.0408507000, -0.0101680000, 0.0267633000, 0.0712301000, 0.1257720000, 0.1940040000, 0.2815440000, 0.3961450000", \
                           "-0.1233350000, -0.0846534000, -0.0385400000, 0.0162839000, 0.0813860000, 0.1597560000, 0.2564300000, 0.3791500000", \
                           "-0.2607220000, -0.2113300000, -0.1526270000, -0.0833846000, -0.0020026500, 0.0933595000, 0.2068770000, 0.3448030000");
                }
                cell_rise ("delay_15x8") {
                    index_1("0.0107979000, 0.0161879000, 0.0242682000, 0.0363818000, 0.0545421000, 0.0817672000, 0.1225820000, 0.1837690000, 0.2754990000, 0.4130160000, 0.6191760000, 0.9282430000, 1.3915800000, 2.0862000000, 3.1275400000");
                    index_2("0.0095197200, 0.0138211000, 0.0200661000, 0.0291327000, 0.0422961000, 0.0614071000, 0.0891534000, 0.1294370000");
                    values("0.1516560000, 0.1911950000, 0.2472720000, 0.3272630000, 0.4419820000, 0.6072730000, 0.8462730000, 1.1924100000", \
                           "0.1526450000, 0.1921640000, 0.2483370000, 0.3284930000, 0.4434470000, 0.6089800000, 0.8481570000, 1.1944900000", \
                           "0.1544360000, 0.1939400000, 0.2502130000, 0.3305740000, 0.4457980000, 0.6116060000, 0.8510370000, 1.1976500000", \
                           "0.1582400000, 0.1976730000, 0.2539580000, 0.3344460000, 0.4498990000, 0.6160090000, 0.8557370000, 1.2025500000", \
                           "0.1651940000, 0.2044730000, 0.2606960000, 0.3412570000, 0.4568880000, 0.6232750000, 0.8633220000, 1.2104400000", \
                           "0.1767930000, 0.2159030000, 0.2719890000, 0.3525170000, 0.4682190000, 0.6348460000, 0.8751550000, 1.2226500000", \
                           "0.1953080000, 0.2342410000, 0.2901420000, 0.3705320000, 0.4862600000, 0.6530050000, 0.8935630000, 1.2413100000", \
                           "0.2241330000, 0.2628300000, 0.3185230000, 0.3987330000, 0.5143340000, 0.6811100000, 0.9219150000, 1.2699500000", \
                           "0.2683420000, 0.3067850000, 0.3622600000, 0.4421970000, 0.5576460000, 0.7243100000, 0.9652070000, 1.3134500000", \
                           "0.3349430000, 0.3738130000, 0.4289580000, 0.5086430000, 0.6238830000, 0.7903190000, 1.0311100000, 1.3794900000", \
                           "0.4229650000, 0.4713710000, 0.5304120000, 0.6097460000, 0.7245480000, 0.8908210000, 1.1313300000, 1.4796300000", \
                           "0.5377100000, 0.5983130000, 0.6726410000, 0.7625990000, 0.8774460000, 1.0433000000, 1.2834700000, 1.6313000000", \
                           "0.6894800000, 0.7649500000, 0.8577590000, 0.9704710000, 1.1061500000, 1.2740600000, 1.5135400000, 1.8611800000", \
                           "0.8930830000, 0.9861170000, 1.1014800000, 1.2419900000, 1.4117200000, 1.6147900000, 1.8614100000, 2.2083300000", \
                           "1.1709400000, 1.2837700000, 1.4250500000, 1.5996000000, 1.8110400000, 2.0650600000, 2.3681200000, 2.7312500000");
                }
                fall_transition ("delay_15x8") {
                    index_1("0.0107979000, 0.0161879000, 0.0242682000, 0.0363818000, 0.0545421000, 0.0817672000, 0.1225820000, 0.1837690000, 0.2754990000, 0.4130160000, 0.6191760000, 0.9282430000, 1.3915800000, 2.0862000000, 3.1275400000");
                    index_2("0.0095197200, 0.0138211000, 0.0200661000, 0.0291327000, 0.0422961000, 0.0614071000, 0.0891534000, 0.1294370000");
                    values("0.0645545000, 0.0808328000, 0.1030230000, 0.1331770000, 0.1740740000, 0.2294130000, 0.3042100000, 0.4048220000", \
                           "0.0645708000, 0.0808555000, 0.1030390000, 0.1331830000, 0.1740880000, 0.2294530000, 0.3042410000, 0.4048320000", \
                           "0.0646361000, 0.0809034000, 0.1030870000, 0.1332370000, 0.1741210000, 0.2295000000, 0.3042710000, 0.4049400000", \
                           "0.0648468000, 0.0810876000, 0.1032400000, 0.1333440000, 0.1742230000, 0.2295320000, 0.3043560000, 0.4050060000", \
                           "0.0655408000, 0.0816119000, 0.1036540000, 0.1336990000, 0.1744910000, 0.2298040000, 0.3044970000, 0.4051550000", \
                           "0.0674617000, 0.0832060000, 0.1048910000, 0.1345630000, 0.1751440000, 0.2302910000, 0.3049360000, 0.4054500000", \
                           "0.0708102000, 0.0864647000, 0.1078100000, 0.1370170000, 0.1769400000, 0.2315620000, 0.3058320000, 0.4061800000", \
                           "0.0747443000, 0.0910221000, 0.1126890000, 0.1417420000, 0.1811620000, 0.2348570000, 0.3081330000, 0.4076980000", \
                           "0.0794099000, 0.0960249000, 0.1184600000, 0.1484840000, 0.1882410000, 0.2415780000, 0.3136970000, 0.4118150000", \
                           "0.0865779000, 0.1028660000, 0.1253770000, 0.1559890000, 0.1970640000, 0.2516050000, 0.3237380000, 0.4207140000", \
                           "0.0989043000, 0.1143830000, 0.1360510000, 0.1660300000, 0.2073340000, 0.2631190000, 0.3373810000, 0.4352820000", \
                           "0.1198140000, 0.1343480000, 0.1547620000, 0.1830080000, 0.2226260000, 0.2777650000, 0.3527340000, 0.4530490000", \
                           "0.1516070000, 0.1668160000, 0.1865830000, 0.2128990000, 0.2498240000, 0.3020560000, 0.3744030000, 0.4744050000", \
                           "0.1979290000, 0.2150190000, 0.2361630000, 0.2626880000, 0.2979940000, 0.3456880000, 0.4127710000, 0.5078240000", \
                           "0.2623860000, 0.2838830000, 0.3085500000, 0.3384840000, 0.3751820000, 0.4214380000, 0.4840530000, 0.5703950000");
                }
                rise_transition ("delay_15x8") {
                    index_1("0.0107979000, 0.0161879000, 0.0242682000, 0.0363818000, 0.0545421000, 0.0817672000, 0.1225820000, 0.1837690000, 0.2754990000, 0.4130160000, 0.6191760000, 0.9282430000, 1.3915800000, 2.0862000000, 3.1275400000");
                    index_2("0.0095197200, 0.0138211000, 0.0200661000, 0.0291327000, 0.0422961000, 0.0614071000, 0.0891534000, 0.1294370000");
                    values("0.1421510000, 0.1930790000, 0.2670820000, 0.3745750000, 0.5305750000, 0.7571150000, 1.0860500000, 1.5634600000", \
                           "0.1421660000, 0.1930310000, 0.2670560000, 0.3745390000, 0.5305890000, 0.7570980000, 1.0859600000, 1.5635500000", \
                           "0.1421360000, 0.1930620000, 0.2670720000, 0.3745240000, 0.5306180000, 0.7571480000, 1.0860000000, 1.5636800000", \
                           "0.1421380000, 0.1930490000, 0.2670550000, 0.3745180000, 0.5306320000, 0.7571510000, 1.0859500000, 1.5635200000", \
                           "0.1421190000, 0.1930620000, 0.2670820000, 0.3745750000, 0.5305260000, 0.7571900000, 1.0861000000, 1.5636900000", \
                           "0.1421650000, 0.1930790000, 0.2670810000, 0.3745500000, 0.5306360000, 0.7571800000, 1.0860700000, 1.5637800000", \
                           "0.1421490000, 0.1931240000, 0.2670960000, 0.3745200000, 0.5305770000, 0.7571610000, 1.0859500000, 1.5634900000", \
                           "0.1423420000, 0.1933570000, 0.2672990000, 0.3746270000, 0.5306350000, 0.7572000000, 1.0861000000, 1.5636600000", \
                           "0.1475300000, 0.1948850000, 0.2672850000, 0.3748870000, 0.5307630000, 0.7571810000, 1.0861500000, 1.5635800000", \
                           "0.1656340000, 0.2070190000, 0.2725440000, 0.3754520000, 0.5313070000, 0.7574530000, 1.0859800000, 1.5635500000", \
                           "0.2031850000, 0.2385250000, 0.2957810000, 0.3882190000, 0.5342320000, 0.7578260000, 1.0862000000, 1.5637600000", \
                           "0.2535900000, 0.2959450000, 0.3476140000, 0.4277040000, 0.5579660000, 0.7657050000, 1.0872800000, 1.5640900000", \
                           "0.3140820000, 0.3676770000, 0.4309330000, 0.5083250000, 0.6219340000, 0.8066430000, 1.1031900000, 1.5664500000", \
                           "0.3839030000, 0.4517350000, 0.5338900000, 0.6301070000, 0.7467140000, 0.9083990000, 1.1716500000, 1.5950500000", \
                           "0.4638250000, 0.5501960000, 0.6540590000, 0.7774500000, 0.9225050000, 1.0970600000, 1.3296100000, 1.7068000000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
