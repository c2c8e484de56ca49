/* Written by pimro from its own ngspice runs (pimro library, run library-20261221T034315-9864). */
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
    lu_table_template ("delay_17x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0025128900, 0.0037468800, 0.0055868200, 0.0083302800, 0.0124209000, 0.0185203000, 0.0276149000, 0.0411755000, 0.0613950000, 0.0915436000, 0.1364970000, 0.2035250000, 0.3034680000, 0.4524880000, 0.6746860000, 1.0060000000, 1.5000000000");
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
                cell_fall ("delay_17x7") {
                    index_1("0.0025128900, 0.0037468800, 0.0055868200, 0.0083302800, 0.0124209000, 0.0185203000, 0.0276149000, 0.0411755000, 0.0613950000, 0.0915436000, 0.1364970000, 0.2035250000, 0.3034680000, 0.4524880000, 0.6746860000, 1.0060000000, 1.5000000000");
                    index_2("0.0180883000, 0.0255827000, 0.0361822000, 0.0511732000, 0.0723753000, 0.1023620000, 0.1447730000");
                    values("0.0336111000, 0.0410361000, 0.0514801000, 0.0662023000, 0.0869893000, 0.1163730000, 0.1579030000", \
                           "0.0342190000, 0.0416611000, 0.0521183000, 0.0668513000, 0.0876484000, 0.1170290000, 0.1585610000", \
                           "0.0351302000, 0.0425913000, 0.0530696000, 0.0678147000, 0.0886196000, 0.1180120000, 0.1595510000", \
                           "0.0364961000, 0.0439829000, 0.0544879000, 0.0692535000, 0.0900686000, 0.1194660000, 0.1610130000", \
                           "0.0385533000, 0.0460797000, 0.0566090000, 0.0714022000, 0.0922380000, 0.1216500000, 0.1632070000", \
                           "0.0416409000, 0.0492166000, 0.0597799000, 0.0746088000, 0.0954747000, 0.1248980000, 0.1664670000", \
                           "0.0462918000, 0.0539283000, 0.0645360000, 0.0793947000, 0.1003000000, 0.1297570000, 0.1713450000", \
                           "0.0533047000, 0.0610041000, 0.0716769000, 0.0865737000, 0.1075100000, 0.1370050000, 0.1786140000", \
                           "0.0638871000, 0.0716456000, 0.0823699000, 0.0973401000, 0.1183140000, 0.1478420000, 0.1894810000", \
                           "0.0798848000, 0.0876392000, 0.0984156000, 0.1134610000, 0.1344810000, 0.1640360000, 0.2056990000", \
                           "0.1028530000, 0.1116600000, 0.1225370000, 0.1375780000, 0.1586730000, 0.1882640000, 0.2299630000", \
                           "0.1332390000, 0.1444430000, 0.1578400000, 0.1737740000, 0.1948780000, 0.2245280000, 0.2662280000", \
                           "0.1736290000, 0.1879480000, 0.2049710000, 0.2251470000, 0.2489830000, 0.2787020000, 0.3204340000", \
                           "0.2273620000, 0.2458180000, 0.2676450000, 0.2933480000, 0.3235140000, 0.3589690000, 0.4015400000", \
                           "0.2987980000, 0.3228260000, 0.3510500000, 0.3840950000, 0.4225470000, 0.4674580000, 0.5198060000", \
                           "0.3934940000, 0.4252290000, 0.4621160000, 0.5049190000, 0.5544300000, 0.6118210000, 0.6781490000", \
                           "0.5180110000, 0.5606100000, 0.6097180000, 0.6657370000, 0.7301960000, 0.8040200000, 0.8889310000");
                }
                cell_rise ("delay_17x7") {
                    index_1("0.0025128900, 0.0037468800, 0.0055868200, 0.0083302800, 0.0124209000, 0.0185203000, 0.0276149000, 0.0411755000, 0.0613950000, 0.0915436000, 0.1364970000, 0.2035250000, 0.3034680000, 0.4524880000, 0.6746860000, 1.0060000000, 1.5000000000");
                    index_2("0.0180883000, 0.0255827000, 0.0361822000, 0.0511732000, 0.0723753000, 0.1023620000, 0.1447730000");
                    values("0.0488130000, 0.0606431000, 0.0772505000, 0.1006300000, 0.1336450000, 0.1802610000, 0.2461490000", \
                           "0.0494552000, 0.0613105000, 0.0779333000, 0.1013270000, 0.1343530000, 0.1809780000, 0.2468430000", \
                           "0.0504283000, 0.0623126000, 0.0789606000, 0.1023820000, 0.1354130000, 0.1820440000, 0.2479520000", \
                           "0.0518948000, 0.0638177000, 0.0805023000, 0.1039530000, 0.1370010000, 0.1836460000, 0.2495550000", \
                           "0.0541100000, 0.0660825000, 0.0828042000, 0.1062990000, 0.1393740000, 0.1860410000, 0.2519340000", \
                           "0.0574648000, 0.0694861000, 0.0862714000, 0.1098030000, 0.1429110000, 0.1896020000, 0.2555820000", \
                           "0.0625619000, 0.0746326000, 0.0914596000, 0.1150400000, 0.1482160000, 0.1949540000, 0.2609320000", \
                           "0.0703198000, 0.0824015000, 0.0992811000, 0.1229240000, 0.1561490000, 0.2029330000, 0.2689570000", \
                           "0.0821029000, 0.0941783000, 0.1110630000, 0.1347510000, 0.1680180000, 0.2148690000, 0.2809730000", \
                           "0.0999794000, 0.1119950000, 0.1288490000, 0.1525180000, 0.1858360000, 0.2327330000, 0.2988390000", \
                           "0.1270070000, 0.1389080000, 0.1556520000, 0.1792660000, 0.2125520000, 0.2594660000, 0.3256520000", \
                           "0.1674330000, 0.1793180000, 0.1960460000, 0.2194690000, 0.2526100000, 0.2995350000, 0.3656860000", \
                           "0.2231430000, 0.2385430000, 0.2565160000, 0.2797560000, 0.3128860000, 0.3596080000, 0.4256730000", \
                           "0.2985600000, 0.3189020000, 0.3426070000, 0.3700000000, 0.4030930000, 0.4497210000, 0.5155130000", \
                           "0.4007590000, 0.4278460000, 0.4591680000, 0.4952000000, 0.5364640000, 0.5844100000, 0.6500260000", \
                           "0.5391940000, 0.5754800000, 0.6171770000, 0.6648960000, 0.7191800000, 0.7809730000, 0.8512800000", \
                           "0.7260970000, 0.7752950000, 0.8314460000, 0.8950500000, 0.9671180000, 1.0483200000, 1.1401700000");
                }
                fall_transition ("delay_17x7") {
                    index_1("0.0025128900, 0.0037468800, 0.0055868200, 0.0083302800, 0.0124209000, 0.0185203000, 0.0276149000, 0.0411755000, 0.0613950000, 0.0915436000, 0.1364970000, 0.2035250000, 0.3034680000, 0.4524880000, 0.6746860000, 1.0060000000, 1.5000000000");
                    index_2("0.0180883000, 0.0255827000, 0.0361822000, 0.0511732000, 0.0723753000, 0.1023620000, 0.1447730000");
                    values("0.0293380000, 0.0389626000, 0.0525653000, 0.0718164000, 0.0990602000, 0.1375710000, 0.1920390000", \
                           "0.0293339000, 0.0389658000, 0.0525694000, 0.0718300000, 0.0990473000, 0.1375730000, 0.1920360000", \
                           "0.0293401000, 0.0389632000, 0.0525653000, 0.0718180000, 0.0990564000, 0.1375640000, 0.1920270000", \
                           "0.0293359000, 0.0389614000, 0.0525696000, 0.0718307000, 0.0990602000, 0.1375730000, 0.1920480000", \
                           "0.0293385000, 0.0389647000, 0.0525762000, 0.0718300000, 0.0990556000, 0.1375770000, 0.1920400000", \
                           "0.0293392000, 0.0389630000, 0.0525667000, 0.0718297000, 0.0990474000, 0.1375730000, 0.1920500000", \
                           "0.0293495000, 0.0389664000, 0.0525674000, 0.0718150000, 0.0990602000, 0.1375720000, 0.1920450000", \
                           "0.0293508000, 0.0389697000, 0.0525728000, 0.0718274000, 0.0990548000, 0.1375690000, 0.1920430000", \
                           "0.0294519000, 0.0389743000, 0.0525768000, 0.0718341000, 0.0990411000, 0.1375650000, 0.1920480000", \
                           "0.0314717000, 0.0400555000, 0.0527895000, 0.0718465000, 0.0990718000, 0.1375560000, 0.1920450000", \
                           "0.0373327000, 0.0444567000, 0.0558078000, 0.0731989000, 0.0992013000, 0.1375910000, 0.1920550000", \
                           "0.0479009000, 0.0549751000, 0.0642170000, 0.0791474000, 0.1024640000, 0.1384700000, 0.1920840000", \
                           "0.0624842000, 0.0706726000, 0.0808248000, 0.0935119000, 0.1135420000, 0.1451050000, 0.1945970000", \
                           "0.0823407000, 0.0923925000, 0.1045940000, 0.1193670000, 0.1371030000, 0.1638110000, 0.2072390000", \
                           "0.1100830000, 0.1221030000, 0.1367200000, 0.1544260000, 0.1755230000, 0.2016030000, 0.2373030000", \
                           "0.1493640000, 0.1637870000, 0.1811380000, 0.2022460000, 0.2277880000, 0.2584810000, 0.2961720000", \
                           "0.2056640000, 0.2227550000, 0.2436500000, 0.2684870000, 0.2991110000, 0.3358780000, 0.3805720000");
                }
                rise_transition ("delay_17x7") {
                    index_1("0.0025128900, 0.0037468800, 0.0055868200, 0.0083302800, 0.0124209000, 0.0185203000, 0.0276149000, 0.0411755000, 0.0613950000, 0.0915436000, 0.1364970000, 0.2035250000, 0.3034680000, 0.4524880000, 0.6746860000, 1.0060000000, 1.5000000000");
                    index_2("0.0180883000, 0.0255827000, 0.0361822000, 0.0511732000, 0.0723753000, 0.1023620000, 0.1447730000");
                    values("0.0494810000, 0.0657972000, 0.0888358000, 0.1214500000, 0.1675790000, 0.2327080000, 0.3249870000", \
                           "0.0494824000, 0.0657924000, 0.0888577000, 0.1214520000, 0.1675820000, 0.2327520000, 0.3251020000", \
                           "0.0494710000, 0.0657909000, 0.0888563000, 0.1214660000, 0.1675500000, 0.2327590000, 0.3249930000", \
                           "0.0494706000, 0.0657875000, 0.0888518000, 0.1214710000, 0.1675960000, 0.2328520000, 0.3250760000", \
                           "0.0494673000, 0.0657955000, 0.0888475000, 0.1214640000, 0.1676070000, 0.2328580000, 0.3251060000", \
                           "0.0494792000, 0.0657731000, 0.0888139000, 0.1214550000, 0.1676100000, 0.2328240000, 0.3249840000", \
                           "0.0494812000, 0.0657847000, 0.0888584000, 0.1214280000, 0.1675140000, 0.2328050000, 0.3251010000", \
                           "0.0494979000, 0.0657829000, 0.0888409000, 0.1214370000, 0.1676110000, 0.2328170000, 0.3250950000", \
                           "0.0495057000, 0.0658044000, 0.0888686000, 0.1214700000, 0.1676020000, 0.2328090000, 0.3249870000", \
                           "0.0495092000, 0.0657768000, 0.0888509000, 0.1214340000, 0.1676090000, 0.2328580000, 0.3251070000", \
                           "0.0516159000, 0.0664961000, 0.0888976000, 0.1214700000, 0.1676120000, 0.2328490000, 0.3250350000", \
                           "0.0591927000, 0.0717451000, 0.0915532000, 0.1219810000, 0.1675970000, 0.2328860000, 0.3250740000", \
                           "0.0758662000, 0.0853712000, 0.1017000000, 0.1282210000, 0.1696760000, 0.2329540000, 0.3250770000", \
                           "0.1025510000, 0.1123700000, 0.1247290000, 0.1459110000, 0.1814790000, 0.2382280000, 0.3256400000", \
                           "0.1401960000, 0.1522130000, 0.1665560000, 0.1838040000, 0.2111130000, 0.2589850000, 0.3364040000", \
                           "0.1940630000, 0.2086650000, 0.2259800000, 0.2465970000, 0.2715240000, 0.3069540000, 0.3710230000", \
                           "0.2722040000, 0.2893970000, 0.3102800000, 0.3353490000, 0.3649590000, 0.4008070000, 0.4478610000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
