/* Written by pimro from its own ngspice runs (pimro library, run library-20261221T034315-9864). */
library ("pimro_starved_inv_vdd_vss__tt_025C_1v50") {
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
    default_operating_conditions : "tt_025C_1v50";
    operating_conditions ("tt_025C_1v50") {
        voltage : 1.5000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("delay_17x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0026436000, 0.0039292900, 0.0058402700, 0.0086806300, 0.0129024000, 0.0191773000, 0.0285040000, 0.0423667000, 0.0629714000, 0.0935970000, 0.1391170000, 0.2067750000, 0.3073390000, 0.4568100000, 0.6789760000, 1.0091900000, 1.5000000000");
        index_2("0.0195794000, 0.0276905000, 0.0391618000, 0.0553852000, 0.0783295000, 0.1107790000, 0.1566710000");
    }
    voltage_map("VGND", 0.000000e+00);
    voltage_map("VNB", 0.000000e+00);
    voltage_map("VPB", 1.5000000000);
    voltage_map("VPWR", 1.5000000000);
    driver_model : "ramp";
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.5000000000;
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    cell ("pimro_starved_inv_vdd_vss") {
        leakage_power () {
            value : 0.0016634920;
            when : "!A";
        }
        leakage_power () {
            value : 0.0164428200;
            when : "A";
        }
        area : 5.0150000000;
        cell_leakage_power : 0.0090531560;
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
            capacitance : 0.0195838667;
            direction : "input";
            fall_capacitance : 0.0195794000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0195838667;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1566710000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_17x7") {
                    index_1("0.0026436000, 0.0039292900, 0.0058402700, 0.0086806300, 0.0129024000, 0.0191773000, 0.0285040000, 0.0423667000, 0.0629714000, 0.0935970000, 0.1391170000, 0.2067750000, 0.3073390000, 0.4568100000, 0.6789760000, 1.0091900000, 1.5000000000");
                    index_2("0.0195794000, 0.0276905000, 0.0391618000, 0.0553852000, 0.0783295000, 0.1107790000, 0.1566710000");
                    values("0.0426321000, 0.0520210000, 0.0650456000, 0.0832081000, 0.1086610000, 0.1444130000, 0.1947630000", \
                           "0.0428784000, 0.0523200000, 0.0653845000, 0.0835800000, 0.1090530000, 0.1448290000, 0.1951810000", \
                           "0.0433169000, 0.0528272000, 0.0659492000, 0.0841901000, 0.1096890000, 0.1454910000, 0.1958540000", \
                           "0.0440631000, 0.0536580000, 0.0668520000, 0.0851551000, 0.1107030000, 0.1465340000, 0.1969210000", \
                           "0.0452974000, 0.0549838000, 0.0682675000, 0.0866463000, 0.1122500000, 0.1481340000, 0.1985620000", \
                           "0.0473034000, 0.0570724000, 0.0704506000, 0.0889265000, 0.1146100000, 0.1505550000, 0.2010280000", \
                           "0.0505213000, 0.0603493000, 0.0738149000, 0.0923856000, 0.1181700000, 0.1541840000, 0.2047350000", \
                           "0.0556502000, 0.0654720000, 0.0789840000, 0.0976317000, 0.1235160000, 0.1596400000, 0.2102690000", \
                           "0.0637104000, 0.0734555000, 0.0869479000, 0.1056270000, 0.1315920000, 0.1678100000, 0.2185340000", \
                           "0.0761285000, 0.0857839000, 0.0991559000, 0.1178120000, 0.1437760000, 0.1800550000, 0.2308710000", \
                           "0.0921226000, 0.1036840000, 0.1178240000, 0.1363060000, 0.1622310000, 0.1984950000, 0.2493460000", \
                           "0.1117040000, 0.1257900000, 0.1430300000, 0.1640170000, 0.1900790000, 0.2262510000, 0.2770590000", \
                           "0.1354690000, 0.1527720000, 0.1738960000, 0.1994770000, 0.2304450000, 0.2680000000, 0.3187160000", \
                           "0.1639270000, 0.1853950000, 0.2114180000, 0.2429470000, 0.2808470000, 0.3263740000, 0.3812000000", \
                           "0.1972970000, 0.2240820000, 0.2565170000, 0.2955370000, 0.3423320000, 0.3981900000, 0.4650430000", \
                           "0.2354440000, 0.2690940000, 0.3097550000, 0.3584760000, 0.4165970000, 0.4858020000, 0.5680000000", \
                           "0.2771290000, 0.3198590000, 0.3710920000, 0.4323320000, 0.5052470000, 0.5913420000, 0.6932000000");
                }
                cell_rise ("delay_17x7") {
                    index_1("0.0026436000, 0.0039292900, 0.0058402700, 0.0086806300, 0.0129024000, 0.0191773000, 0.0285040000, 0.0423667000, 0.0629714000, 0.0935970000, 0.1391170000, 0.2067750000, 0.3073390000, 0.4568100000, 0.6789760000, 1.0091900000, 1.5000000000");
                    index_2("0.0195794000, 0.0276905000, 0.0391618000, 0.0553852000, 0.0783295000, 0.1107790000, 0.1566710000");
                    values("0.0262468000, 0.0323323000, 0.0408442000, 0.0528112000, 0.0696840000, 0.0935060000, 0.1271500000", \
                           "0.0268658000, 0.0329790000, 0.0415167000, 0.0535012000, 0.0703839000, 0.0941980000, 0.1278660000", \
                           "0.0277612000, 0.0339094000, 0.0424710000, 0.0544735000, 0.0713823000, 0.0952232000, 0.1288790000", \
                           "0.0290800000, 0.0352707000, 0.0438711000, 0.0559010000, 0.0728343000, 0.0966933000, 0.1303770000", \
                           "0.0310492000, 0.0372908000, 0.0459352000, 0.0580083000, 0.0749500000, 0.0988430000, 0.1325220000", \
                           "0.0340306000, 0.0403117000, 0.0490036000, 0.0611192000, 0.0781036000, 0.1020190000, 0.1357260000", \
                           "0.0385781000, 0.0448660000, 0.0535952000, 0.0657507000, 0.0827932000, 0.1067380000, 0.1405050000", \
                           "0.0454754000, 0.0517588000, 0.0605045000, 0.0726958000, 0.0897775000, 0.1137710000, 0.1475710000", \
                           "0.0559893000, 0.0622034000, 0.0709048000, 0.0831169000, 0.1002150000, 0.1242330000, 0.1580850000", \
                           "0.0708827000, 0.0779810000, 0.0866013000, 0.0987420000, 0.1158430000, 0.1398860000, 0.1737660000", \
                           "0.0898995000, 0.0989803000, 0.1096880000, 0.1222750000, 0.1392970000, 0.1633320000, 0.1971770000", \
                           "0.1143370000, 0.1260340000, 0.1397500000, 0.1557940000, 0.1744520000, 0.1983590000, 0.2321420000", \
                           "0.1456750000, 0.1607720000, 0.1784700000, 0.1990770000, 0.2229490000, 0.2505910000, 0.2844030000", \
                           "0.1857090000, 0.2053140000, 0.2282130000, 0.2548100000, 0.2854570000, 0.3208450000, 0.3615560000", \
                           "0.2366990000, 0.2622180000, 0.2919800000, 0.3263360000, 0.3659580000, 0.4113900000, 0.4635200000", \
                           "0.3013840000, 0.3346210000, 0.3733270000, 0.4179930000, 0.4692690000, 0.5279780000, 0.5950690000", \
                           "0.3830190000, 0.4263930000, 0.4768950000, 0.5349820000, 0.6015840000, 0.6776220000, 0.7642940000");
                }
                fall_transition ("delay_17x7") {
                    index_1("0.0026436000, 0.0039292900, 0.0058402700, 0.0086806300, 0.0129024000, 0.0191773000, 0.0285040000, 0.0423667000, 0.0629714000, 0.0935970000, 0.1391170000, 0.2067750000, 0.3073390000, 0.4568100000, 0.6789760000, 1.0091900000, 1.5000000000");
                    index_2("0.0195794000, 0.0276905000, 0.0391618000, 0.0553852000, 0.0783295000, 0.1107790000, 0.1566710000");
                    values("0.0385904000, 0.0503589000, 0.0668817000, 0.0901977000, 0.1230370000, 0.1693790000, 0.2348590000", \
                           "0.0385952000, 0.0503710000, 0.0669098000, 0.0901975000, 0.1230380000, 0.1694070000, 0.2348700000", \
                           "0.0386134000, 0.0503835000, 0.0669097000, 0.0901970000, 0.1230280000, 0.1694090000, 0.2348640000", \
                           "0.0386246000, 0.0503908000, 0.0669272000, 0.0901773000, 0.1230520000, 0.1694120000, 0.2348960000", \
                           "0.0386351000, 0.0504251000, 0.0669284000, 0.0902149000, 0.1230480000, 0.1694130000, 0.2349310000", \
                           "0.0386624000, 0.0504373000, 0.0669528000, 0.0902132000, 0.1230600000, 0.1694220000, 0.2348720000", \
                           "0.0386563000, 0.0504387000, 0.0669609000, 0.0902420000, 0.1230450000, 0.1694020000, 0.2348290000", \
                           "0.0385791000, 0.0503988000, 0.0669597000, 0.0902455000, 0.1230710000, 0.1694260000, 0.2349510000", \
                           "0.0393104000, 0.0504467000, 0.0668750000, 0.0901952000, 0.1230460000, 0.1693750000, 0.2349450000", \
                           "0.0430386000, 0.0529354000, 0.0678316000, 0.0902335000, 0.1229700000, 0.1693560000, 0.2348660000", \
                           "0.0514471000, 0.0597896000, 0.0729003000, 0.0932147000, 0.1237140000, 0.1692830000, 0.2348300000", \
                           "0.0627431000, 0.0726222000, 0.0848861000, 0.1024030000, 0.1298570000, 0.1717430000, 0.2348260000", \
                           "0.0780129000, 0.0894329000, 0.1036510000, 0.1217910000, 0.1454990000, 0.1828570000, 0.2406710000", \
                           "0.0983413000, 0.1118410000, 0.1285130000, 0.1493340000, 0.1752890000, 0.2087510000, 0.2595030000", \
                           "0.1254860000, 0.1416040000, 0.1615420000, 0.1858740000, 0.2159120000, 0.2535030000, 0.3007320000", \
                           "0.1617560000, 0.1815460000, 0.2053360000, 0.2344380000, 0.2698910000, 0.3135140000, 0.3674320000", \
                           "0.2106470000, 0.2346520000, 0.2638420000, 0.2988220000, 0.3413490000, 0.3927900000, 0.4555550000");
                }
                rise_transition ("delay_17x7") {
                    index_1("0.0026436000, 0.0039292900, 0.0058402700, 0.0086806300, 0.0129024000, 0.0191773000, 0.0285040000, 0.0423667000, 0.0629714000, 0.0935970000, 0.1391170000, 0.2067750000, 0.3073390000, 0.4568100000, 0.6789760000, 1.0091900000, 1.5000000000");
                    index_2("0.0195794000, 0.0276905000, 0.0391618000, 0.0553852000, 0.0783295000, 0.1107790000, 0.1566710000");
                    values("0.0260019000, 0.0344182000, 0.0463374000, 0.0631591000, 0.0869642000, 0.1206200000, 0.1682110000", \
                           "0.0260009000, 0.0344259000, 0.0463407000, 0.0631729000, 0.0869650000, 0.1206080000, 0.1682020000", \
                           "0.0260063000, 0.0344210000, 0.0463340000, 0.0631488000, 0.0869637000, 0.1206170000, 0.1682130000", \
                           "0.0260008000, 0.0344356000, 0.0463401000, 0.0631540000, 0.0869675000, 0.1206210000, 0.1681580000", \
                           "0.0260124000, 0.0344331000, 0.0463407000, 0.0631719000, 0.0869602000, 0.1206130000, 0.1682170000", \
                           "0.0260209000, 0.0344291000, 0.0463399000, 0.0631697000, 0.0869639000, 0.1205950000, 0.1682170000", \
                           "0.0260159000, 0.0344295000, 0.0463329000, 0.0631474000, 0.0869691000, 0.1206020000, 0.1681470000", \
                           "0.0261823000, 0.0344410000, 0.0463458000, 0.0631606000, 0.0869694000, 0.1206230000, 0.1681750000", \
                           "0.0284342000, 0.0355986000, 0.0465849000, 0.0631780000, 0.0869748000, 0.1206010000, 0.1682010000", \
                           "0.0338580000, 0.0397428000, 0.0492958000, 0.0643225000, 0.0869758000, 0.1206280000, 0.1681980000", \
                           "0.0439128000, 0.0489452000, 0.0565836000, 0.0694069000, 0.0897825000, 0.1212040000, 0.1682130000", \
                           "0.0573227000, 0.0636383000, 0.0713432000, 0.0814262000, 0.0986436000, 0.1265200000, 0.1697230000", \
                           "0.0756718000, 0.0832908000, 0.0925309000, 0.1038520000, 0.1178400000, 0.1409990000, 0.1791310000", \
                           "0.1011610000, 0.1103200000, 0.1215090000, 0.1350440000, 0.1514650000, 0.1713740000, 0.2027050000", \
                           "0.1359020000, 0.1473590000, 0.1610260000, 0.1775420000, 0.1972290000, 0.2210740000, 0.2496810000", \
                           "0.1836070000, 0.1980350000, 0.2152090000, 0.2354040000, 0.2595460000, 0.2883770000, 0.3229790000", \
                           "0.2487540000, 0.2669280000, 0.2887880000, 0.3144630000, 0.3444740000, 0.3798410000, 0.4215620000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
