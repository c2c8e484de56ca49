/* Written by pimro from its own ngspice runs (pimro library, run library-20261221T034315-9864). */
library ("pimro_cmos_load_inv_vdd_vdd__tt_025C_1v50") {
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
        index_1("0.0023791000, 0.0035595300, 0.0053256500, 0.0079680600, 0.0119215000, 0.0178366000, 0.0266865000, 0.0399275000, 0.0597382000, 0.0893783000, 0.1337250000, 0.2000740000, 0.2993450000, 0.4478700000, 0.6700870000, 1.0025600000, 1.5000000000");
        index_2("0.0195756000, 0.0276867000, 0.0391584000, 0.0553832000, 0.0783308000, 0.1107860000, 0.1566900000");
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
    cell ("pimro_cmos_load_inv_vdd_vdd") {
        leakage_power () {
            value : 0.0016976020;
            when : "!A";
        }
        leakage_power () {
            value : 0.0164405505;
            when : "A";
        }
        area : 6.0700000000;
        cell_leakage_power : 0.0090690763;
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
            capacitance : 0.0195862000;
            direction : "input";
            fall_capacitance : 0.0195756667;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0195862000;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1566900000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_17x7") {
                    index_1("0.0023791000, 0.0035595300, 0.0053256500, 0.0079680600, 0.0119215000, 0.0178366000, 0.0266865000, 0.0399275000, 0.0597382000, 0.0893783000, 0.1337250000, 0.2000740000, 0.2993450000, 0.4478700000, 0.6700870000, 1.0025600000, 1.5000000000");
                    index_2("0.0195756000, 0.0276867000, 0.0391584000, 0.0553832000, 0.0783308000, 0.1107860000, 0.1566900000");
                    values("0.0245817000, 0.0298503000, 0.0372384000, 0.0476354000, 0.0623029000, 0.0830108000, 0.1122950000", \
                           "0.0250011000, 0.0302995000, 0.0377083000, 0.0481196000, 0.0627963000, 0.0835190000, 0.1128070000", \
                           "0.0256385000, 0.0309741000, 0.0384132000, 0.0488440000, 0.0635370000, 0.0842740000, 0.1135720000", \
                           "0.0266094000, 0.0319949000, 0.0394725000, 0.0499403000, 0.0646611000, 0.0854158000, 0.1147190000", \
                           "0.0281031000, 0.0335403000, 0.0410690000, 0.0515740000, 0.0663326000, 0.0871103000, 0.1164230000", \
                           "0.0304093000, 0.0358978000, 0.0434811000, 0.0540409000, 0.0688404000, 0.0896458000, 0.1190010000", \
                           "0.0339697000, 0.0395063000, 0.0471360000, 0.0577534000, 0.0726018000, 0.0934646000, 0.1228460000", \
                           "0.0394670000, 0.0450191000, 0.0526935000, 0.0633708000, 0.0782757000, 0.0991819000, 0.1286090000", \
                           "0.0478173000, 0.0534796000, 0.0611646000, 0.0718682000, 0.0868126000, 0.1077730000, 0.1372590000", \
                           "0.0584425000, 0.0655089000, 0.0740407000, 0.0847638000, 0.0997360000, 0.1207100000, 0.1502410000", \
                           "0.0715657000, 0.0803965000, 0.0910608000, 0.1038250000, 0.1192500000, 0.1402560000, 0.1697810000", \
                           "0.0877124000, 0.0987846000, 0.1121450000, 0.1280960000, 0.1471020000, 0.1696940000, 0.1992220000", \
                           "0.1074010000, 0.1213550000, 0.1381310000, 0.1581580000, 0.1818920000, 0.2100570000, 0.2433500000", \
                           "0.1310280000, 0.1487770000, 0.1700060000, 0.1952010000, 0.2249920000, 0.2602090000, 0.3017100000", \
                           "0.1587960000, 0.1815380000, 0.2085370000, 0.2404570000, 0.2779990000, 0.3221780000, 0.3742170000", \
                           "0.1903060000, 0.2196240000, 0.2542650000, 0.2949980000, 0.3427010000, 0.3984730000, 0.4636960000", \
                           "0.2241310000, 0.2622360000, 0.3070230000, 0.3593380000, 0.4202320000, 0.4911520000, 0.5736830000");
                }
                cell_rise ("delay_17x7") {
                    index_1("0.0023791000, 0.0035595300, 0.0053256500, 0.0079680600, 0.0119215000, 0.0178366000, 0.0266865000, 0.0399275000, 0.0597382000, 0.0893783000, 0.1337250000, 0.2000740000, 0.2993450000, 0.4478700000, 0.6700870000, 1.0025600000, 1.5000000000");
                    index_2("0.0195756000, 0.0276867000, 0.0391584000, 0.0553832000, 0.0783308000, 0.1107860000, 0.1566900000");
                    values("0.0282740000, 0.0346014000, 0.0433625000, 0.0555923000, 0.0727155000, 0.0967623000, 0.1306660000", \
                           "0.0287911000, 0.0351399000, 0.0439187000, 0.0561519000, 0.0732885000, 0.0973681000, 0.1312510000", \
                           "0.0295803000, 0.0359543000, 0.0447568000, 0.0570147000, 0.0741494000, 0.0982332000, 0.1321510000", \
                           "0.0307878000, 0.0371894000, 0.0460222000, 0.0582978000, 0.0754669000, 0.0995546000, 0.1334820000", \
                           "0.0326413000, 0.0390667000, 0.0479239000, 0.0602375000, 0.0774290000, 0.1015410000, 0.1354950000", \
                           "0.0354854000, 0.0419278000, 0.0508152000, 0.0631530000, 0.0803683000, 0.1045220000, 0.1384810000", \
                           "0.0398492000, 0.0462850000, 0.0551871000, 0.0675512000, 0.0848107000, 0.1089830000, 0.1429730000", \
                           "0.0465367000, 0.0529284000, 0.0618210000, 0.0741985000, 0.0914739000, 0.1156890000, 0.1497200000", \
                           "0.0567795000, 0.0630589000, 0.0718952000, 0.0842403000, 0.1015360000, 0.1257690000, 0.1598050000", \
                           "0.0721862000, 0.0785187000, 0.0871955000, 0.0994458000, 0.1167030000, 0.1409150000, 0.1749880000", \
                           "0.0923668000, 0.1005490000, 0.1103710000, 0.1224860000, 0.1396070000, 0.1637660000, 0.1978100000", \
                           "0.1185290000, 0.1290060000, 0.1415870000, 0.1565240000, 0.1742360000, 0.1982130000, 0.2321400000", \
                           "0.1523330000, 0.1658620000, 0.1820440000, 0.2012130000, 0.2237800000, 0.2501740000, 0.2838390000", \
                           "0.1959620000, 0.2134900000, 0.2344150000, 0.2591060000, 0.2880960000, 0.3219210000, 0.3612520000", \
                           "0.2520270000, 0.2747650000, 0.3018970000, 0.3339150000, 0.3714030000, 0.4149580000, 0.4653630000", \
                           "0.3239090000, 0.3534680000, 0.3887450000, 0.4304020000, 0.4789290000, 0.5352760000, 0.6003710000", \
                           "0.4155430000, 0.4540240000, 0.5000300000, 0.5542890000, 0.6174360000, 0.6906180000, 0.7749320000");
                }
                fall_transition ("delay_17x7") {
                    index_1("0.0023791000, 0.0035595300, 0.0053256500, 0.0079680600, 0.0119215000, 0.0178366000, 0.0266865000, 0.0399275000, 0.0597382000, 0.0893783000, 0.1337250000, 0.2000740000, 0.2993450000, 0.4478700000, 0.6700870000, 1.0025600000, 1.5000000000");
                    index_2("0.0195756000, 0.0276867000, 0.0391584000, 0.0553832000, 0.0783308000, 0.1107860000, 0.1566900000");
                    values("0.0213948000, 0.0282497000, 0.0379385000, 0.0516643000, 0.0710558000, 0.0984973000, 0.1372860000", \
                           "0.0213949000, 0.0282500000, 0.0379382000, 0.0516700000, 0.0710696000, 0.0984997000, 0.1372810000", \
                           "0.0213956000, 0.0282498000, 0.0379425000, 0.0516727000, 0.0710691000, 0.0985007000, 0.1372790000", \
                           "0.0213866000, 0.0282491000, 0.0379415000, 0.0516593000, 0.0710539000, 0.0984796000, 0.1372770000", \
                           "0.0213824000, 0.0282472000, 0.0379432000, 0.0516721000, 0.0710564000, 0.0984699000, 0.1372830000", \
                           "0.0213858000, 0.0282484000, 0.0379425000, 0.0516698000, 0.0710547000, 0.0984967000, 0.1372900000", \
                           "0.0213973000, 0.0282460000, 0.0379495000, 0.0516688000, 0.0710612000, 0.0984756000, 0.1372680000", \
                           "0.0219464000, 0.0283569000, 0.0379515000, 0.0516647000, 0.0710439000, 0.0984983000, 0.1372910000", \
                           "0.0245499000, 0.0301773000, 0.0388120000, 0.0518264000, 0.0710712000, 0.0984996000, 0.1372670000", \
                           "0.0303861000, 0.0350992000, 0.0425167000, 0.0541369000, 0.0718807000, 0.0985012000, 0.1372890000", \
                           "0.0387164000, 0.0442759000, 0.0509346000, 0.0607941000, 0.0764901000, 0.1007410000, 0.1376440000", \
                           "0.0498162000, 0.0563807000, 0.0646812000, 0.0746830000, 0.0876549000, 0.1088580000, 0.1423800000", \
                           "0.0646433000, 0.0726125000, 0.0825606000, 0.0946379000, 0.1092530000, 0.1275310000, 0.1561720000", \
                           "0.0846730000, 0.0944460000, 0.1064000000, 0.1208490000, 0.1385030000, 0.1597490000, 0.1858130000", \
                           "0.1127620000, 0.1243070000, 0.1385330000, 0.1559930000, 0.1771290000, 0.2027540000, 0.2339500000", \
                           "0.1521870000, 0.1655300000, 0.1824080000, 0.2031840000, 0.2285520000, 0.2592190000, 0.2963800000", \
                           "0.2087780000, 0.2238300000, 0.2433320000, 0.2678310000, 0.2983850000, 0.3352860000, 0.3795550000");
                }
                rise_transition ("delay_17x7") {
                    index_1("0.0023791000, 0.0035595300, 0.0053256500, 0.0079680600, 0.0119215000, 0.0178366000, 0.0266865000, 0.0399275000, 0.0597382000, 0.0893783000, 0.1337250000, 0.2000740000, 0.2993450000, 0.4478700000, 0.6700870000, 1.0025600000, 1.5000000000");
                    index_2("0.0195756000, 0.0276867000, 0.0391584000, 0.0553832000, 0.0783308000, 0.1107860000, 0.1566900000");
                    values("0.0289046000, 0.0373808000, 0.0493485000, 0.0662131000, 0.0900535000, 0.1237240000, 0.1712680000", \
                           "0.0289010000, 0.0373871000, 0.0493477000, 0.0662281000, 0.0900598000, 0.1237050000, 0.1712400000", \
                           "0.0289106000, 0.0373901000, 0.0493461000, 0.0662233000, 0.0900669000, 0.1237150000, 0.1712940000", \
                           "0.0289150000, 0.0373883000, 0.0493461000, 0.0662310000, 0.0900635000, 0.1237160000, 0.1712940000", \
                           "0.0289065000, 0.0373848000, 0.0493517000, 0.0662142000, 0.0900615000, 0.1237130000, 0.1712760000", \
                           "0.0288781000, 0.0373740000, 0.0493453000, 0.0662265000, 0.0900655000, 0.1237160000, 0.1712740000", \
                           "0.0288074000, 0.0373416000, 0.0493290000, 0.0662170000, 0.0900388000, 0.1237280000, 0.1712970000", \
                           "0.0286523000, 0.0372526000, 0.0492776000, 0.0661992000, 0.0900574000, 0.1237300000, 0.1712820000", \
                           "0.0299679000, 0.0376513000, 0.0491656000, 0.0661608000, 0.0900248000, 0.1237190000, 0.1712400000", \
                           "0.0342181000, 0.0408242000, 0.0510722000, 0.0666471000, 0.0899831000, 0.1237090000, 0.1712590000", \
                           "0.0434914000, 0.0485981000, 0.0571177000, 0.0707685000, 0.0918545000, 0.1238430000, 0.1712760000", \
                           "0.0564731000, 0.0627768000, 0.0702451000, 0.0813251000, 0.0995110000, 0.1281350000, 0.1722780000", \
                           "0.0744688000, 0.0820481000, 0.0913551000, 0.1026210000, 0.1172260000, 0.1414730000, 0.1805510000", \
                           "0.0992110000, 0.1086280000, 0.1198390000, 0.1335370000, 0.1499770000, 0.1700310000, 0.2025790000", \
                           "0.1333490000, 0.1451260000, 0.1590340000, 0.1757500000, 0.1955880000, 0.2194520000, 0.2481710000", \
                           "0.1802860000, 0.1952050000, 0.2127520000, 0.2336170000, 0.2578510000, 0.2869420000, 0.3214840000", \
                           "0.2442320000, 0.2636560000, 0.2865200000, 0.3126780000, 0.3432610000, 0.3790690000, 0.4212110000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
