/* Written by pimro from its own ngspice runs (pimro library, run library-20261221T034315-9864). */
library ("pimro_starved_inv_vdd_vss__tt_025C_1v20") {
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
    lu_table_template ("delay_16x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0045666000, 0.0067198500, 0.0098884000, 0.0145510000, 0.0214121000, 0.0315084000, 0.0463652000, 0.0682274000, 0.1003980000, 0.1477380000, 0.2173990000, 0.3199080000, 0.4707510000, 0.6927210000, 1.0193500000, 1.5000000000");
        index_2("0.0180934000, 0.0255882000, 0.0361874000, 0.0511772000, 0.0723761000, 0.1023560000, 0.1447550000");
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
    cell ("pimro_starved_inv_vdd_vss") {
        leakage_power () {
            value : 0.0009810920;
            when : "!A";
        }
        leakage_power () {
            value : 0.0069921263;
            when : "A";
        }
        area : 5.0150000000;
        cell_leakage_power : 0.0039866091;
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
            capacitance : 0.0180943333;
            direction : "input";
            fall_capacitance : 0.0180934167;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0180943333;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1447550000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_16x7") {
                    index_1("0.0045666000, 0.0067198500, 0.0098884000, 0.0145510000, 0.0214121000, 0.0315084000, 0.0463652000, 0.0682274000, 0.1003980000, 0.1477380000, 0.2173990000, 0.3199080000, 0.4707510000, 0.6927210000, 1.0193500000, 1.5000000000");
                    index_2("0.0180934000, 0.0255882000, 0.0361874000, 0.0511772000, 0.0723761000, 0.1023560000, 0.1447550000");
                    values("0.0667797000, 0.0814683000, 0.1019220000, 0.1305430000, 0.1707190000, 0.2272360000, 0.3069140000", \
                           "0.0674859000, 0.0822262000, 0.1027200000, 0.1313740000, 0.1715660000, 0.2281110000, 0.3077780000", \
                           "0.0686619000, 0.0834742000, 0.1040240000, 0.1327210000, 0.1729480000, 0.2295130000, 0.3092070000", \
                           "0.0705375000, 0.0854433000, 0.1060700000, 0.1348260000, 0.1751020000, 0.2316870000, 0.3114110000", \
                           "0.0734597000, 0.0884632000, 0.1091830000, 0.1380180000, 0.1783600000, 0.2350010000, 0.3147440000", \
                           "0.0779214000, 0.0930509000, 0.1138710000, 0.1428100000, 0.1832280000, 0.2399250000, 0.3197210000", \
                           "0.0847263000, 0.0999567000, 0.1208880000, 0.1499290000, 0.1904520000, 0.2472240000, 0.3270870000", \
                           "0.0950829000, 0.1103570000, 0.1313950000, 0.1605270000, 0.2011460000, 0.2580330000, 0.3379490000", \
                           "0.1107580000, 0.1260080000, 0.1470780000, 0.1762870000, 0.2170090000, 0.2739880000, 0.3539960000", \
                           "0.1343930000, 0.1494990000, 0.1705190000, 0.1997700000, 0.2405260000, 0.2975710000, 0.3776780000", \
                           "0.1689360000, 0.1846660000, 0.2054720000, 0.2346320000, 0.2754040000, 0.3324760000, 0.4126560000", \
                           "0.2143510000, 0.2336420000, 0.2571520000, 0.2864290000, 0.3270680000, 0.3841970000, 0.4643570000", \
                           "0.2736190000, 0.2974660000, 0.3263870000, 0.3613830000, 0.4037630000, 0.4606490000, 0.5407830000", \
                           "0.3509030000, 0.3807550000, 0.4167740000, 0.4599740000, 0.5117610000, 0.5738100000, 0.6537380000", \
                           "0.4514480000, 0.4892360000, 0.5346180000, 0.5886450000, 0.6527820000, 0.7292210000, 0.8199370000", \
                           "0.5818030000, 0.6303980000, 0.6879810000, 0.7563520000, 0.8368520000, 0.9316520000, 1.0436000000");
                }
                cell_rise ("delay_16x7") {
                    index_1("0.0045666000, 0.0067198500, 0.0098884000, 0.0145510000, 0.0214121000, 0.0315084000, 0.0463652000, 0.0682274000, 0.1003980000, 0.1477380000, 0.2173990000, 0.3199080000, 0.4707510000, 0.6927210000, 1.0193500000, 1.5000000000");
                    index_2("0.0180934000, 0.0255882000, 0.0361874000, 0.0511772000, 0.0723761000, 0.1023560000, 0.1447550000");
                    values("0.0509073000, 0.0627827000, 0.0794379000, 0.1028420000, 0.1358760000, 0.1825010000, 0.2483560000", \
                           "0.0521410000, 0.0640605000, 0.0807395000, 0.1041790000, 0.1372030000, 0.1838580000, 0.2497150000", \
                           "0.0539322000, 0.0658901000, 0.0826065000, 0.1060780000, 0.1391270000, 0.1857900000, 0.2517050000", \
                           "0.0565346000, 0.0685526000, 0.0853155000, 0.1088290000, 0.1419230000, 0.1885980000, 0.2545030000", \
                           "0.0603704000, 0.0724495000, 0.0892743000, 0.1128380000, 0.1459760000, 0.1926910000, 0.2586270000", \
                           "0.0660549000, 0.0781976000, 0.0950861000, 0.1187200000, 0.1519020000, 0.1986660000, 0.2646350000", \
                           "0.0745360000, 0.0867262000, 0.1036830000, 0.1273790000, 0.1606450000, 0.2074290000, 0.2734800000", \
                           "0.0872345000, 0.0994204000, 0.1164190000, 0.1401760000, 0.1735040000, 0.2203700000, 0.2864430000", \
                           "0.1061820000, 0.1183510000, 0.1353390000, 0.1591060000, 0.1924880000, 0.2394530000, 0.3055900000", \
                           "0.1345250000, 0.1465270000, 0.1634820000, 0.1872160000, 0.2205760000, 0.2675560000, 0.3338090000", \
                           "0.1762370000, 0.1884840000, 0.2052380000, 0.2288470000, 0.2622210000, 0.3091760000, 0.3753650000", \
                           "0.2326560000, 0.2486080000, 0.2672550000, 0.2905930000, 0.3237290000, 0.3707130000, 0.4368630000", \
                           "0.3083580000, 0.3291780000, 0.3534520000, 0.3815770000, 0.4150080000, 0.4616390000, 0.5276230000", \
                           "0.4099110000, 0.4373190000, 0.4691060000, 0.5057200000, 0.5476760000, 0.5961830000, 0.6618000000", \
                           "0.5459830000, 0.5824870000, 0.6244220000, 0.6724130000, 0.7271370000, 0.7892990000, 0.8601970000", \
                           "0.7281410000, 0.7769950000, 0.8329130000, 0.8962440000, 0.9680240000, 1.0491900000, 1.1410700000");
                }
                fall_transition ("delay_16x7") {
                    index_1("0.0045666000, 0.0067198500, 0.0098884000, 0.0145510000, 0.0214121000, 0.0315084000, 0.0463652000, 0.0682274000, 0.1003980000, 0.1477380000, 0.2173990000, 0.3199080000, 0.4707510000, 0.6927210000, 1.0193500000, 1.5000000000");
                    index_2("0.0180934000, 0.0255882000, 0.0361874000, 0.0511772000, 0.0723761000, 0.1023560000, 0.1447550000");
                    values("0.0598364000, 0.0780711000, 0.1038070000, 0.1401020000, 0.1912710000, 0.2636170000, 0.3657070000", \
                           "0.0598541000, 0.0781008000, 0.1038190000, 0.1401260000, 0.1913220000, 0.2636250000, 0.3658050000", \
                           "0.0598836000, 0.0781393000, 0.1038450000, 0.1401110000, 0.1913270000, 0.2636290000, 0.3657570000", \
                           "0.0599309000, 0.0782049000, 0.1038990000, 0.1401670000, 0.1912910000, 0.2636340000, 0.3657440000", \
                           "0.0600155000, 0.0782601000, 0.1039230000, 0.1401990000, 0.1913340000, 0.2636110000, 0.3657640000", \
                           "0.0600563000, 0.0783128000, 0.1039800000, 0.1402230000, 0.1913870000, 0.2636650000, 0.3657230000", \
                           "0.0601197000, 0.0783493000, 0.1040340000, 0.1402610000, 0.1913960000, 0.2636600000, 0.3657940000", \
                           "0.0600856000, 0.0783430000, 0.1040470000, 0.1402600000, 0.1913930000, 0.2636400000, 0.3658450000", \
                           "0.0599877000, 0.0782559000, 0.1039820000, 0.1402370000, 0.1913940000, 0.2635940000, 0.3657510000", \
                           "0.0625131000, 0.0791664000, 0.1038520000, 0.1401220000, 0.1913190000, 0.2636050000, 0.3657910000", \
                           "0.0704307000, 0.0849421000, 0.1072400000, 0.1409320000, 0.1911780000, 0.2634950000, 0.3657810000", \
                           "0.0862566000, 0.0992267000, 0.1182050000, 0.1482620000, 0.1941790000, 0.2636180000, 0.3656730000", \
                           "0.1079160000, 0.1230490000, 0.1420840000, 0.1674610000, 0.2078810000, 0.2710130000, 0.3669600000", \
                           "0.1374840000, 0.1551120000, 0.1772520000, 0.2045970000, 0.2396710000, 0.2943630000, 0.3810630000", \
                           "0.1777140000, 0.1988000000, 0.2249750000, 0.2565390000, 0.2959530000, 0.3452670000, 0.4195200000", \
                           "0.2337330000, 0.2589060000, 0.2897080000, 0.3272400000, 0.3727480000, 0.4290530000, 0.4989020000");
                }
                rise_transition ("delay_16x7") {
                    index_1("0.0045666000, 0.0067198500, 0.0098884000, 0.0145510000, 0.0214121000, 0.0315084000, 0.0463652000, 0.0682274000, 0.1003980000, 0.1477380000, 0.2173990000, 0.3199080000, 0.4707510000, 0.6927210000, 1.0193500000, 1.5000000000");
                    index_2("0.0180934000, 0.0255882000, 0.0361874000, 0.0511772000, 0.0723761000, 0.1023560000, 0.1447550000");
                    values("0.0505444000, 0.0668718000, 0.0899496000, 0.1225900000, 0.1687380000, 0.2340190000, 0.3263100000", \
                           "0.0505475000, 0.0668527000, 0.0899534000, 0.1225480000, 0.1687200000, 0.2340190000, 0.3262150000", \
                           "0.0505463000, 0.0668570000, 0.0899501000, 0.1225830000, 0.1687200000, 0.2339640000, 0.3263080000", \
                           "0.0505476000, 0.0668517000, 0.0899539000, 0.1225570000, 0.1686820000, 0.2340170000, 0.3263060000", \
                           "0.0505452000, 0.0668714000, 0.0899511000, 0.1225730000, 0.1686920000, 0.2340240000, 0.3263330000", \
                           "0.0505560000, 0.0668402000, 0.0899115000, 0.1225810000, 0.1687600000, 0.2340000000, 0.3263200000", \
                           "0.0505638000, 0.0668949000, 0.0899383000, 0.1225810000, 0.1687220000, 0.2339150000, 0.3262810000", \
                           "0.0505652000, 0.0669064000, 0.0899844000, 0.1225630000, 0.1687620000, 0.2339830000, 0.3263000000", \
                           "0.0505821000, 0.0669133000, 0.0899305000, 0.1226380000, 0.1687570000, 0.2340050000, 0.3262120000", \
                           "0.0534521000, 0.0679850000, 0.0900084000, 0.1226520000, 0.1687480000, 0.2339480000, 0.3263360000", \
                           "0.0618277000, 0.0739963000, 0.0934657000, 0.1234040000, 0.1688350000, 0.2340720000, 0.3262300000", \
                           "0.0795675000, 0.0885518000, 0.1044740000, 0.1305460000, 0.1714330000, 0.2341800000, 0.3263740000", \
                           "0.1066250000, 0.1165010000, 0.1285850000, 0.1491440000, 0.1841630000, 0.2403020000, 0.3270740000", \
                           "0.1444170000, 0.1561950000, 0.1706050000, 0.1876730000, 0.2146560000, 0.2618420000, 0.3389040000", \
                           "0.1981450000, 0.2123020000, 0.2293890000, 0.2497660000, 0.2745510000, 0.3100540000, 0.3735790000", \
                           "0.2748740000, 0.2914890000, 0.3118180000, 0.3365590000, 0.3660540000, 0.4013500000, 0.4488920000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
