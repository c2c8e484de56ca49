/* Written by pimro from its own ngspice runs (pimro library, run library-20261220T182242-11481). */
library ("pimro_cmos_load_inv_vdd_vdd__tt_025C_1v20") {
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
    default_operating_conditions : "tt_025C_1v20";
    operating_conditions ("tt_025C_1v20") {
        voltage : 1.2000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("delay_15x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0027217000, 0.0040298100, 0.0059666300, 0.0088343200, 0.0130803000, 0.0193670000, 0.0286752000, 0.0424571000, 0.0628630000, 0.0930764000, 0.1378110000, 0.2040460000, 0.3021150000, 0.4473190000, 0.6623100000");
        index_2("0.0180862000, 0.0255805000, 0.0361799000, 0.0511714000, 0.0723748000, 0.1023640000, 0.1447800000");
    }
    voltage_map("VGND", 0.000000e+00);
    voltage_map("VNB", 0.000000e+00);
    voltage_map("VPB", 1.2000000000);
    voltage_map("VPWR", 1.2000000000);
    driver_model : "ramp";
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.2000000000;
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    cell ("pimro_cmos_load_inv_vdd_vdd") {
        leakage_power () {
            value : 0.0010076459;
            when : "!A";
        }
        leakage_power () {
            value : 0.0069863309;
            when : "A";
        }
        area : 6.0700000000;
        cell_leakage_power : 0.0039969884;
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
            capacitance : 0.0180974167;
            direction : "input";
            fall_capacitance : 0.0180862500;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0180974167;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1447800000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_15x7") {
                    index_1("0.0027217000, 0.0040298100, 0.0059666300, 0.0088343200, 0.0130803000, 0.0193670000, 0.0286752000, 0.0424571000, 0.0628630000, 0.0930764000, 0.1378110000, 0.2040460000, 0.3021150000, 0.4473190000, 0.6623100000");
                    index_2("0.0180862000, 0.0255805000, 0.0361799000, 0.0511714000, 0.0723748000, 0.1023640000, 0.1447800000");
                    values("0.0343999000, 0.0418246000, 0.0522663000, 0.0669927000, 0.0877836000, 0.1171700000, 0.1586990000", \
                           "0.0350460000, 0.0424891000, 0.0529452000, 0.0676801000, 0.0884733000, 0.1178660000, 0.1594100000", \
                           "0.0360098000, 0.0434711000, 0.0539470000, 0.0686946000, 0.0895048000, 0.1188980000, 0.1604380000", \
                           "0.0374452000, 0.0449308000, 0.0554319000, 0.0702010000, 0.0910216000, 0.1204180000, 0.1619820000", \
                           "0.0395843000, 0.0471084000, 0.0576332000, 0.0724316000, 0.0932689000, 0.1226920000, 0.1642460000", \
                           "0.0427750000, 0.0503507000, 0.0609075000, 0.0757382000, 0.0966087000, 0.1260420000, 0.1676220000", \
                           "0.0475484000, 0.0551724000, 0.0657797000, 0.0806406000, 0.1015430000, 0.1310030000, 0.1725990000", \
                           "0.0546837000, 0.0623760000, 0.0730389000, 0.0879386000, 0.1088750000, 0.1383700000, 0.1799970000", \
                           "0.0653743000, 0.0731143000, 0.0838543000, 0.0988024000, 0.1197780000, 0.1493170000, 0.1909590000", \
                           "0.0814185000, 0.0891634000, 0.0999320000, 0.1149480000, 0.1359750000, 0.1655500000, 0.2072300000", \
                           "0.1043530000, 0.1130860000, 0.1239330000, 0.1389770000, 0.1600720000, 0.1896400000, 0.2313510000", \
                           "0.1345750000, 0.1456240000, 0.1588990000, 0.1747440000, 0.1958480000, 0.2254890000, 0.2672010000", \
                           "0.1745330000, 0.1885750000, 0.2053780000, 0.2253420000, 0.2489800000, 0.2786600000, 0.3203970000", \
                           "0.2274350000, 0.2454460000, 0.2668560000, 0.2921630000, 0.3219580000, 0.3570040000, 0.3994150000", \
                           "0.2974000000, 0.3207550000, 0.3483080000, 0.3806490000, 0.4184380000, 0.4626730000, 0.5142740000");
                }
                cell_rise ("delay_15x7") {
                    index_1("0.0027217000, 0.0040298100, 0.0059666300, 0.0088343200, 0.0130803000, 0.0193670000, 0.0286752000, 0.0424571000, 0.0628630000, 0.0930764000, 0.1378110000, 0.2040460000, 0.3021150000, 0.4473190000, 0.6623100000");
                    index_2("0.0180862000, 0.0255805000, 0.0361799000, 0.0511714000, 0.0723748000, 0.1023640000, 0.1447800000");
                    values("0.0545108000, 0.0666706000, 0.0836134000, 0.1073390000, 0.1406480000, 0.1875860000, 0.2537210000", \
                           "0.0552018000, 0.0673858000, 0.0843440000, 0.1080650000, 0.1414080000, 0.1883350000, 0.2545080000", \
                           "0.0562467000, 0.0684499000, 0.0854348000, 0.1091850000, 0.1425210000, 0.1894700000, 0.2556620000", \
                           "0.0578054000, 0.0700475000, 0.0870565000, 0.1108320000, 0.1441780000, 0.1911240000, 0.2573600000", \
                           "0.0601388000, 0.0724189000, 0.0894642000, 0.1132680000, 0.1466670000, 0.1936460000, 0.2598600000", \
                           "0.0636486000, 0.0759614000, 0.0930462000, 0.1168980000, 0.1503150000, 0.1973010000, 0.2635720000", \
                           "0.0689209000, 0.0812675000, 0.0984000000, 0.1222920000, 0.1557470000, 0.2027990000, 0.2690900000", \
                           "0.0768508000, 0.0892089000, 0.1063800000, 0.1303170000, 0.1638430000, 0.2109340000, 0.2772450000", \
                           "0.0887698000, 0.1011200000, 0.1182950000, 0.1422750000, 0.1758260000, 0.2229910000, 0.2893040000", \
                           "0.1066780000, 0.1189790000, 0.1361310000, 0.1601090000, 0.1937030000, 0.2408950000, 0.3072640000", \
                           "0.1335330000, 0.1456920000, 0.1627730000, 0.1867120000, 0.2202970000, 0.2674650000, 0.3339450000", \
                           "0.1738260000, 0.1857150000, 0.2025720000, 0.2263730000, 0.2598890000, 0.3070770000, 0.3735300000", \
                           "0.2309210000, 0.2450480000, 0.2620670000, 0.2855460000, 0.3188720000, 0.3659010000, 0.4323440000", \
                           "0.3077210000, 0.3261580000, 0.3481050000, 0.3739230000, 0.4068010000, 0.4535510000, 0.5197420000", \
                           "0.4113280000, 0.4355690000, 0.4642540000, 0.4979430000, 0.5370500000, 0.5840020000, 0.6497680000");
                }
                fall_transition ("delay_15x7") {
                    index_1("0.0027217000, 0.0040298100, 0.0059666300, 0.0088343200, 0.0130803000, 0.0193670000, 0.0286752000, 0.0424571000, 0.0628630000, 0.0930764000, 0.1378110000, 0.2040460000, 0.3021150000, 0.4473190000, 0.6623100000");
                    index_2("0.0180862000, 0.0255805000, 0.0361799000, 0.0511714000, 0.0723748000, 0.1023640000, 0.1447800000");
                    values("0.0307440000, 0.0404187000, 0.0541137000, 0.0734984000, 0.1008970000, 0.1396720000, 0.1944740000", \
                           "0.0307416000, 0.0404255000, 0.0541267000, 0.0734991000, 0.1009080000, 0.1396730000, 0.1944760000", \
                           "0.0307442000, 0.0404265000, 0.0541257000, 0.0734959000, 0.1008990000, 0.1396730000, 0.1944560000", \
                           "0.0307334000, 0.0404333000, 0.0541164000, 0.0735032000, 0.1009080000, 0.1396490000, 0.1944700000", \
                           "0.0307371000, 0.0404215000, 0.0541236000, 0.0734966000, 0.1009010000, 0.1396760000, 0.1944510000", \
                           "0.0307387000, 0.0404224000, 0.0541229000, 0.0735028000, 0.1009090000, 0.1396680000, 0.1944450000", \
                           "0.0307464000, 0.0404205000, 0.0541195000, 0.0734965000, 0.1008980000, 0.1396400000, 0.1944710000", \
                           "0.0307520000, 0.0404368000, 0.0541274000, 0.0735020000, 0.1009070000, 0.1396500000, 0.1944810000", \
                           "0.0308588000, 0.0404271000, 0.0541334000, 0.0735007000, 0.1009090000, 0.1396760000, 0.1944550000", \
                           "0.0329178000, 0.0414823000, 0.0544204000, 0.0735045000, 0.1009140000, 0.1396510000, 0.1944830000", \
                           "0.0386991000, 0.0459451000, 0.0573416000, 0.0748349000, 0.1010430000, 0.1396900000, 0.1944880000", \
                           "0.0493596000, 0.0561538000, 0.0656016000, 0.0806613000, 0.1042560000, 0.1405330000, 0.1944870000", \
                           "0.0640610000, 0.0720018000, 0.0819292000, 0.0946377000, 0.1150350000, 0.1470530000, 0.1969130000", \
                           "0.0840258000, 0.0937129000, 0.1056510000, 0.1201440000, 0.1379070000, 0.1649220000, 0.2086620000", \
                           "0.1118410000, 0.1232460000, 0.1375350000, 0.1547770000, 0.1755790000, 0.2011140000, 0.2375240000");
                }
                rise_transition ("delay_15x7") {
                    index_1("0.0027217000, 0.0040298100, 0.0059666300, 0.0088343200, 0.0130803000, 0.0193670000, 0.0286752000, 0.0424571000, 0.0628630000, 0.0930764000, 0.1378110000, 0.2040460000, 0.3021150000, 0.4473190000, 0.6623100000");
                    index_2("0.0180862000, 0.0255805000, 0.0361799000, 0.0511714000, 0.0723748000, 0.1023640000, 0.1447800000");
                    values("0.0553617000, 0.0716593000, 0.0946784000, 0.1273310000, 0.1734920000, 0.2388560000, 0.3312400000", \
                           "0.0553865000, 0.0716641000, 0.0946879000, 0.1273640000, 0.1735290000, 0.2387610000, 0.3311920000", \
                           "0.0553750000, 0.0716750000, 0.0947005000, 0.1273630000, 0.1734950000, 0.2388650000, 0.3312440000", \
                           "0.0553935000, 0.0716551000, 0.0947126000, 0.1273200000, 0.1734560000, 0.2388060000, 0.3312150000", \
                           "0.0554015000, 0.0716537000, 0.0946867000, 0.1273340000, 0.1735500000, 0.2388620000, 0.3310830000", \
                           "0.0553843000, 0.0716797000, 0.0947295000, 0.1273630000, 0.1734780000, 0.2388250000, 0.3311060000", \
                           "0.0553773000, 0.0716613000, 0.0947096000, 0.1273630000, 0.1734680000, 0.2387570000, 0.3311850000", \
                           "0.0553759000, 0.0716432000, 0.0947052000, 0.1273180000, 0.1735660000, 0.2388630000, 0.3310820000", \
                           "0.0552852000, 0.0716276000, 0.0946877000, 0.1273570000, 0.1734630000, 0.2388460000, 0.3312360000", \
                           "0.0550823000, 0.0715340000, 0.0946361000, 0.1273590000, 0.1735590000, 0.2388210000, 0.3312380000", \
                           "0.0559683000, 0.0714630000, 0.0945575000, 0.1273220000, 0.1734640000, 0.2388200000, 0.3312600000", \
                           "0.0616509000, 0.0752035000, 0.0959529000, 0.1272450000, 0.1735010000, 0.2388930000, 0.3312650000", \
                           "0.0755273000, 0.0864061000, 0.1041510000, 0.1319230000, 0.1746060000, 0.2387380000, 0.3312730000", \
                           "0.1006090000, 0.1106220000, 0.1241060000, 0.1470680000, 0.1843920000, 0.2426090000, 0.3313560000", \
                           "0.1356240000, 0.1480210000, 0.1628740000, 0.1807570000, 0.2105320000, 0.2605220000, 0.3401680000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
