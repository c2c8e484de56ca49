/* Written by pimro from its own ngspice runs (pimro library, run library-20261220T182242-11481). */
library ("pimro_inv__tt_025C_1v20") {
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
        index_1("0.0025128900, 0.0037369800, 0.0055573300, 0.0082644100, 0.0122902000, 0.0182769000, 0.0271799000, 0.0404198000, 0.0601090000, 0.0893891000, 0.1329320000, 0.1976860000, 0.2939820000, 0.4371860000, 0.6501480000");
        index_2("0.0180883000, 0.0255827000, 0.0361822000, 0.0511732000, 0.0723753000, 0.1023620000, 0.1447730000");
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
    cell ("pimro_inv") {
        leakage_power () {
            value : 0.0009810239;
            when : "!A";
        }
        leakage_power () {
            value : 0.0069654251;
            when : "A";
        }
        area : 2.6400000000;
        cell_leakage_power : 0.0039732245;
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
            capacitance : 0.0180965833;
            direction : "input";
            fall_capacitance : 0.0180883333;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0180965833;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1447730000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_15x7") {
                    index_1("0.0025128900, 0.0037369800, 0.0055573300, 0.0082644100, 0.0122902000, 0.0182769000, 0.0271799000, 0.0404198000, 0.0601090000, 0.0893891000, 0.1329320000, 0.1976860000, 0.2939820000, 0.4371860000, 0.6501480000");
                    index_2("0.0180883000, 0.0255827000, 0.0361822000, 0.0511732000, 0.0723753000, 0.1023620000, 0.1447730000");
                    values("0.0336111000, 0.0410361000, 0.0514801000, 0.0662023000, 0.0869893000, 0.1163730000, 0.1579030000", \
                           "0.0342139000, 0.0416559000, 0.0521132000, 0.0668465000, 0.0876406000, 0.1170250000, 0.1585570000", \
                           "0.0351153000, 0.0425765000, 0.0530544000, 0.0677981000, 0.0886036000, 0.1179960000, 0.1595350000", \
                           "0.0364637000, 0.0439495000, 0.0544551000, 0.0692194000, 0.0900373000, 0.1194340000, 0.1609740000", \
                           "0.0384875000, 0.0460131000, 0.0565414000, 0.0713337000, 0.0921700000, 0.1215820000, 0.1631400000", \
                           "0.0415172000, 0.0490923000, 0.0596532000, 0.0744806000, 0.0953425000, 0.1247750000, 0.1663460000", \
                           "0.0460694000, 0.0537038000, 0.0643079000, 0.0791654000, 0.1000660000, 0.1295270000, 0.1711100000", \
                           "0.0529170000, 0.0606097000, 0.0712732000, 0.0861718000, 0.1071060000, 0.1366020000, 0.1782170000", \
                           "0.0632111000, 0.0709686000, 0.0816938000, 0.0966433000, 0.1176220000, 0.1471540000, 0.1887980000", \
                           "0.0787334000, 0.0864941000, 0.0972627000, 0.1122910000, 0.1333200000, 0.1628830000, 0.2045440000", \
                           "0.1011280000, 0.1097990000, 0.1206170000, 0.1356740000, 0.1567430000, 0.1863510000, 0.2280330000", \
                           "0.1307230000, 0.1417260000, 0.1548860000, 0.1706120000, 0.1916970000, 0.2213850000, 0.2630490000", \
                           "0.1699740000, 0.1840000000, 0.2007090000, 0.2205140000, 0.2438990000, 0.2735640000, 0.3153440000", \
                           "0.2221010000, 0.2401410000, 0.2614880000, 0.2866950000, 0.3162470000, 0.3509640000, 0.3931990000", \
                           "0.2912750000, 0.3147240000, 0.3422790000, 0.3745590000, 0.4121040000, 0.4560330000, 0.5072640000");
                }
                cell_rise ("delay_15x7") {
                    index_1("0.0025128900, 0.0037369800, 0.0055573300, 0.0082644100, 0.0122902000, 0.0182769000, 0.0271799000, 0.0404198000, 0.0601090000, 0.0893891000, 0.1329320000, 0.1976860000, 0.2939820000, 0.4371860000, 0.6501480000");
                    index_2("0.0180883000, 0.0255827000, 0.0361822000, 0.0511732000, 0.0723753000, 0.1023620000, 0.1447730000");
                    values("0.0488130000, 0.0606431000, 0.0772505000, 0.1006300000, 0.1336450000, 0.1802610000, 0.2461490000", \
                           "0.0494501000, 0.0613053000, 0.0779277000, 0.1013220000, 0.1343470000, 0.1809720000, 0.2468330000", \
                           "0.0504133000, 0.0622965000, 0.0789426000, 0.1023690000, 0.1353960000, 0.1820330000, 0.2479350000", \
                           "0.0518607000, 0.0637821000, 0.0804642000, 0.1039150000, 0.1369640000, 0.1836100000, 0.2495200000", \
                           "0.0540327000, 0.0660097000, 0.0827358000, 0.1062230000, 0.1392960000, 0.1859600000, 0.2518600000", \
                           "0.0573327000, 0.0693513000, 0.0861329000, 0.1096610000, 0.1427680000, 0.1894650000, 0.2554320000", \
                           "0.0623183000, 0.0743861000, 0.0912141000, 0.1148030000, 0.1479640000, 0.1947180000, 0.2606920000", \
                           "0.0698865000, 0.0819694000, 0.0988397000, 0.1224920000, 0.1557070000, 0.2025000000, 0.2684900000", \
                           "0.0813462000, 0.0934278000, 0.1103180000, 0.1339900000, 0.1672770000, 0.2141290000, 0.2801670000", \
                           "0.0987176000, 0.1107120000, 0.1275780000, 0.1512530000, 0.1845410000, 0.2314610000, 0.2975910000", \
                           "0.1247990000, 0.1367200000, 0.1535210000, 0.1771300000, 0.2104290000, 0.2573370000, 0.3235030000", \
                           "0.1639960000, 0.1757720000, 0.1923830000, 0.2159790000, 0.2491700000, 0.2960140000, 0.3622080000", \
                           "0.2180670000, 0.2331450000, 0.2507470000, 0.2739970000, 0.3071880000, 0.3538490000, 0.4199170000", \
                           "0.2911470000, 0.3109810000, 0.3341120000, 0.3608920000, 0.3937740000, 0.4404460000, 0.5062410000", \
                           "0.3899380000, 0.4162870000, 0.4467840000, 0.4819160000, 0.5221540000, 0.5694530000, 0.6352990000");
                }
                fall_transition ("delay_15x7") {
                    index_1("0.0025128900, 0.0037369800, 0.0055573300, 0.0082644100, 0.0122902000, 0.0182769000, 0.0271799000, 0.0404198000, 0.0601090000, 0.0893891000, 0.1329320000, 0.1976860000, 0.2939820000, 0.4371860000, 0.6501480000");
                    index_2("0.0180883000, 0.0255827000, 0.0361822000, 0.0511732000, 0.0723753000, 0.1023620000, 0.1447730000");
                    values("0.0293380000, 0.0389626000, 0.0525653000, 0.0718164000, 0.0990602000, 0.1375710000, 0.1920390000", \
                           "0.0293377000, 0.0389656000, 0.0525759000, 0.0718294000, 0.0990564000, 0.1375670000, 0.1920420000", \
                           "0.0293407000, 0.0389637000, 0.0525695000, 0.0718148000, 0.0990573000, 0.1375600000, 0.1920290000", \
                           "0.0293323000, 0.0389613000, 0.0525757000, 0.0718215000, 0.0990563000, 0.1375780000, 0.1920500000", \
                           "0.0293394000, 0.0389653000, 0.0525693000, 0.0718301000, 0.0990564000, 0.1375750000, 0.1920310000", \
                           "0.0293404000, 0.0389657000, 0.0525763000, 0.0718301000, 0.0990572000, 0.1375710000, 0.1920290000", \
                           "0.0293492000, 0.0389627000, 0.0525666000, 0.0718155000, 0.0990549000, 0.1375700000, 0.1920470000", \
                           "0.0293465000, 0.0389609000, 0.0525741000, 0.0718215000, 0.0990566000, 0.1375640000, 0.1920420000", \
                           "0.0294034000, 0.0389778000, 0.0525793000, 0.0718337000, 0.0990582000, 0.1375530000, 0.1920370000", \
                           "0.0312639000, 0.0398101000, 0.0527311000, 0.0718325000, 0.0990739000, 0.1375580000, 0.1920120000", \
                           "0.0367549000, 0.0440373000, 0.0554118000, 0.0729758000, 0.0991117000, 0.1375900000, 0.1920330000", \
                           "0.0471065000, 0.0538094000, 0.0631279000, 0.0783722000, 0.1021030000, 0.1380940000, 0.1920730000", \
                           "0.0611685000, 0.0692692000, 0.0792633000, 0.0919294000, 0.1122300000, 0.1446120000, 0.1942800000", \
                           "0.0803798000, 0.0900761000, 0.1021110000, 0.1168330000, 0.1344770000, 0.1616160000, 0.2053600000", \
                           "0.1071010000, 0.1189350000, 0.1331650000, 0.1507070000, 0.1714160000, 0.1969100000, 0.2332720000");
                }
                rise_transition ("delay_15x7") {
                    index_1("0.0025128900, 0.0037369800, 0.0055573300, 0.0082644100, 0.0122902000, 0.0182769000, 0.0271799000, 0.0404198000, 0.0601090000, 0.0893891000, 0.1329320000, 0.1976860000, 0.2939820000, 0.4371860000, 0.6501480000");
                    index_2("0.0180883000, 0.0255827000, 0.0361822000, 0.0511732000, 0.0723753000, 0.1023620000, 0.1447730000");
                    values("0.0494810000, 0.0657972000, 0.0888358000, 0.1214500000, 0.1675790000, 0.2327080000, 0.3249870000", \
                           "0.0494822000, 0.0657949000, 0.0888577000, 0.1214530000, 0.1675800000, 0.2327750000, 0.3251040000", \
                           "0.0494639000, 0.0657909000, 0.0888580000, 0.1214710000, 0.1675510000, 0.2328080000, 0.3249620000", \
                           "0.0494698000, 0.0657969000, 0.0888562000, 0.1214720000, 0.1675920000, 0.2328410000, 0.3250650000", \
                           "0.0494819000, 0.0657927000, 0.0888507000, 0.1214630000, 0.1676090000, 0.2327850000, 0.3251050000", \
                           "0.0494764000, 0.0657951000, 0.0888111000, 0.1214680000, 0.1676100000, 0.2328530000, 0.3250460000", \
                           "0.0494845000, 0.0657906000, 0.0888584000, 0.1214510000, 0.1676110000, 0.2327370000, 0.3250540000", \
                           "0.0494990000, 0.0657747000, 0.0888487000, 0.1214710000, 0.1675090000, 0.2328580000, 0.3251060000", \
                           "0.0494951000, 0.0658001000, 0.0888535000, 0.1214550000, 0.1675620000, 0.2327950000, 0.3251070000", \
                           "0.0494782000, 0.0657724000, 0.0888462000, 0.1214940000, 0.1675820000, 0.2327560000, 0.3250630000", \
                           "0.0514331000, 0.0663224000, 0.0888716000, 0.1215170000, 0.1675600000, 0.2328580000, 0.3251000000", \
                           "0.0583917000, 0.0711894000, 0.0912047000, 0.1217980000, 0.1676800000, 0.2327900000, 0.3249940000", \
                           "0.0740903000, 0.0837898000, 0.1004640000, 0.1273450000, 0.1693370000, 0.2328680000, 0.3251720000", \
                           "0.0999286000, 0.1096050000, 0.1220320000, 0.1436900000, 0.1799290000, 0.2373330000, 0.3253830000", \
                           "0.1361440000, 0.1478570000, 0.1619640000, 0.1791470000, 0.2073150000, 0.2559350000, 0.3347830000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
