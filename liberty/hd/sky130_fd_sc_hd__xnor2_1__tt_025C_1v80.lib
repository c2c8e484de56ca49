/* Written by pimro from its own ngspice runs (pimro library, run library-20261219T230003-13368). */
library ("sky130_fd_sc_hd__xnor2_1__tt_025C_1v80") {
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
    cell ("sky130_fd_sc_hd__xnor2_1") {
        leakage_power () {
            value : 0.0003398254;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0055855854;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.0030499110;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.0056283552;
            when : "A&B";
        }
        area : 8.7584000000;
        cell_leakage_power : 0.0036509192;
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
            capacitance : 0.0044970278;
            direction : "input";
            fall_capacitance : 0.0044943722;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0044970278;
        }
        pin ("B") {
            capacitance : 0.0045834389;
            direction : "input";
            fall_capacitance : 0.0045543722;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0045834389;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A&!B) | (A&B)";
            max_capacitance : 0.1250000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0363784000, 0.0394259000, 0.0453092000, 0.0566247000, 0.0784939000, 0.1212210000, 0.2055840000, 0.3731340000, 0.7067620000", \
                           "0.0397176000, 0.0427844000, 0.0486946000, 0.0600431000, 0.0819370000, 0.1246750000, 0.2090320000, 0.3765910000, 0.7102210000", \
                           "0.0452987000, 0.0483842000, 0.0543315000, 0.0657311000, 0.0876669000, 0.1304330000, 0.2148040000, 0.3823640000, 0.7160050000", \
                           "0.0544260000, 0.0575981000, 0.0635814000, 0.0750260000, 0.0970489000, 0.1398780000, 0.2242980000, 0.3918850000, 0.7255340000", \
                           "0.0674698000, 0.0712324000, 0.0782555000, 0.0909502000, 0.1137040000, 0.1567630000, 0.2413450000, 0.4090280000, 0.7427290000", \
                           "0.0843429000, 0.0892798000, 0.0983282000, 0.1142050000, 0.1413240000, 0.1879460000, 0.2731610000, 0.4411280000, 0.7749990000", \
                           "0.1017990000, 0.1087560000, 0.1213490000, 0.1432320000, 0.1792530000, 0.2368220000, 0.3315310000, 0.5010000000, 0.8353640000", \
                           "0.1129530000, 0.1228880000, 0.1409670000, 0.1721870000, 0.2229820000, 0.3015370000, 0.4204760000, 0.6106830000, 0.9480640000", \
                           "0.1027390000, 0.1171780000, 0.1434020000, 0.1885280000, 0.2615410000, 0.3731040000, 0.5370650000, 0.7767590000, 1.1539300000");
                }
                cell_rise ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0941244000, 0.1020820000, 0.1177260000, 0.1484450000, 0.2089390000, 0.3285700000, 0.5661680000, 1.0391800000, 1.9818100000", \
                           "0.0972653000, 0.1052820000, 0.1210260000, 0.1518820000, 0.2125050000, 0.3322650000, 0.5699610000, 1.0430200000, 1.9856800000", \
                           "0.1037960000, 0.1118560000, 0.1276700000, 0.1586650000, 0.2194770000, 0.3394190000, 0.5772520000, 1.0504300000, 1.9931300000", \
                           "0.1160650000, 0.1240580000, 0.1398840000, 0.1709350000, 0.2318760000, 0.3520270000, 0.5900660000, 1.0633700000, 2.0062000000", \
                           "0.1382080000, 0.1461830000, 0.1620350000, 0.1930090000, 0.2539720000, 0.3742330000, 0.6124570000, 1.0859600000, 2.0289200000", \
                           "0.1779810000, 0.1867750000, 0.2030200000, 0.2339240000, 0.2948060000, 0.4149990000, 0.6533610000, 1.1270900000, 2.0702500000", \
                           "0.2396390000, 0.2501360000, 0.2699310000, 0.3060620000, 0.3708170000, 0.4915080000, 0.7300840000, 1.2040100000, 2.1474100000", \
                           "0.3316220000, 0.3456560000, 0.3716700000, 0.4178070000, 0.4970720000, 0.6319920000, 0.8728630000, 1.3471200000, 2.2908400000", \
                           "0.4675640000, 0.4869700000, 0.5227580000, 0.5856690000, 0.6905010000, 0.8594210000, 1.1347200000, 1.6157600000, 2.5603100000");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0243093000, 0.0280148000, 0.0353180000, 0.0496905000, 0.0780786000, 0.1344350000, 0.2466690000, 0.4703610000, 0.9162660000", \
                           "0.0244253000, 0.0281399000, 0.0354442000, 0.0497995000, 0.0781514000, 0.1344650000, 0.2466740000, 0.4703640000, 0.9162680000", \
                           "0.0245962000, 0.0282495000, 0.0355783000, 0.0498927000, 0.0782346000, 0.1345050000, 0.2466890000, 0.4703670000, 0.9162730000", \
                           "0.0261837000, 0.0296546000, 0.0366063000, 0.0503867000, 0.0783688000, 0.1345800000, 0.2467240000, 0.4703870000, 0.9162810000", \
                           "0.0316676000, 0.0352456000, 0.0418778000, 0.0544065000, 0.0809743000, 0.1353050000, 0.2468450000, 0.4704720000, 0.9163160000", \
                           "0.0431671000, 0.0470257000, 0.0542640000, 0.0676271000, 0.0927300000, 0.1429190000, 0.2492770000, 0.4707270000, 0.9164670000", \
                           "0.0633110000, 0.0681183000, 0.0768847000, 0.0925166000, 0.1199410000, 0.1692120000, 0.2663930000, 0.4754790000, 0.9168290000", \
                           "0.0962810000, 0.1026480000, 0.1142210000, 0.1342320000, 0.1675630000, 0.2227640000, 0.3198660000, 0.5101460000, 0.9263200000", \
                           "0.1497590000, 0.1583940000, 0.1740320000, 0.2008700000, 0.2443820000, 0.3127840000, 0.4227490000, 0.6124800000, 0.9903430000");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0761652000, 0.0865594000, 0.1072710000, 0.1485200000, 0.2306890000, 0.3943200000, 0.7202680000, 1.3697400000, 2.6642200000", \
                           "0.0761767000, 0.0865665000, 0.1072800000, 0.1485290000, 0.2306850000, 0.3943260000, 0.7202740000, 1.3697400000, 2.6642200000", \
                           "0.0762200000, 0.0865975000, 0.1073090000, 0.1485520000, 0.2306930000, 0.3943220000, 0.7202710000, 1.3697500000, 2.6642300000", \
                           "0.0763234000, 0.0867474000, 0.1074230000, 0.1486180000, 0.2307470000, 0.3943480000, 0.7202830000, 1.3697500000, 2.6642400000", \
                           "0.0775225000, 0.0872245000, 0.1077790000, 0.1487710000, 0.2309040000, 0.3944510000, 0.7203310000, 1.3697700000, 2.6642400000", \
                           "0.0860210000, 0.0954413000, 0.1141270000, 0.1525150000, 0.2315710000, 0.3947510000, 0.7205070000, 1.3698600000, 2.6642900000", \
                           "0.1085980000, 0.1182090000, 0.1366230000, 0.1717790000, 0.2447020000, 0.3993040000, 0.7211410000, 1.3701800000, 2.6643700000", \
                           "0.1491520000, 0.1598840000, 0.1801690000, 0.2183100000, 0.2896520000, 0.4295390000, 0.7330460000, 1.3709000000, 2.6648300000", \
                           "0.2149950000, 0.2284630000, 0.2536030000, 0.2984500000, 0.3778380000, 0.5201930000, 0.7939270000, 1.3940800000, 2.6669900000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0870422000, 0.0908925000, 0.0979246000, 0.1105210000, 0.1333270000, 0.1763440000, 0.2606270000, 0.4280540000, 0.7615700000", \
                           "0.0906458000, 0.0944969000, 0.1015310000, 0.1141310000, 0.1369400000, 0.1799580000, 0.2642390000, 0.4316650000, 0.7651800000", \
                           "0.0976989000, 0.1015440000, 0.1085760000, 0.1211750000, 0.1439840000, 0.1870050000, 0.2712890000, 0.4387150000, 0.7722320000", \
                           "0.1113850000, 0.1152090000, 0.1222470000, 0.1348390000, 0.1576480000, 0.2006720000, 0.2849690000, 0.4524130000, 0.7859370000", \
                           "0.1377490000, 0.1415890000, 0.1486390000, 0.1612510000, 0.1840020000, 0.2272210000, 0.3115680000, 0.4790520000, 0.8126050000", \
                           "0.1833890000, 0.1874720000, 0.1946720000, 0.2075090000, 0.2305470000, 0.2732640000, 0.3575580000, 0.5249120000, 0.8584690000", \
                           "0.2511850000, 0.2556720000, 0.2636800000, 0.2774910000, 0.3015480000, 0.3449300000, 0.4287940000, 0.5958510000, 0.9292580000", \
                           "0.3484650000, 0.3538560000, 0.3633350000, 0.3789170000, 0.4046790000, 0.4496760000, 0.5338120000, 0.6988670000, 1.0317100000", \
                           "0.4888790000, 0.4956500000, 0.5072080000, 0.5260100000, 0.5552900000, 0.6028040000, 0.6885460000, 0.8549090000, 1.1886000000");
                }
                cell_rise ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0770754000, 0.0816627000, 0.0902436000, 0.1061590000, 0.1361290000, 0.1943440000, 0.3096770000, 0.5394960000, 0.9978570000", \
                           "0.0799534000, 0.0845408000, 0.0931249000, 0.1090510000, 0.1390480000, 0.1972910000, 0.3126460000, 0.5425020000, 1.0009300000", \
                           "0.0848545000, 0.0894230000, 0.0979729000, 0.1138750000, 0.1438920000, 0.2021960000, 0.3175950000, 0.5474720000, 1.0059300000", \
                           "0.0937824000, 0.0983171000, 0.1067870000, 0.1226380000, 0.1527180000, 0.2111610000, 0.3266860000, 0.5566230000, 1.0151000000", \
                           "0.1085880000, 0.1131520000, 0.1216870000, 0.1376330000, 0.1677130000, 0.2262540000, 0.3419660000, 0.5720230000, 1.0305600000", \
                           "0.1292530000, 0.1339940000, 0.1428160000, 0.1590090000, 0.1893620000, 0.2480310000, 0.3639540000, 0.5942030000, 1.0527900000", \
                           "0.1536870000, 0.1587880000, 0.1680300000, 0.1846540000, 0.2156080000, 0.2742560000, 0.3901430000, 0.6205160000, 1.0791700000", \
                           "0.1764380000, 0.1822240000, 0.1924020000, 0.2100590000, 0.2416180000, 0.3005120000, 0.4159510000, 0.6466310000, 1.1054500000", \
                           "0.1847940000, 0.1919050000, 0.2041350000, 0.2242170000, 0.2576030000, 0.3175750000, 0.4327390000, 0.6628950000, 1.1214800000");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0234381000, 0.0269857000, 0.0338866000, 0.0473893000, 0.0743577000, 0.1292310000, 0.2405970000, 0.4639780000, 0.9096870000", \
                           "0.0235064000, 0.0270290000, 0.0339142000, 0.0474127000, 0.0743654000, 0.1292340000, 0.2405990000, 0.4639820000, 0.9096880000", \
                           "0.0236913000, 0.0272032000, 0.0340479000, 0.0475124000, 0.0744172000, 0.1292520000, 0.2406100000, 0.4639870000, 0.9096910000", \
                           "0.0243767000, 0.0278727000, 0.0345372000, 0.0477788000, 0.0745709000, 0.1293240000, 0.2406290000, 0.4640030000, 0.9097020000", \
                           "0.0249531000, 0.0283570000, 0.0347356000, 0.0482232000, 0.0751372000, 0.1294360000, 0.2407220000, 0.4640850000, 0.9097330000", \
                           "0.0263980000, 0.0298377000, 0.0364372000, 0.0495583000, 0.0759245000, 0.1304550000, 0.2411680000, 0.4642950000, 0.9098290000", \
                           "0.0317745000, 0.0348431000, 0.0411610000, 0.0534206000, 0.0792952000, 0.1324440000, 0.2428230000, 0.4652330000, 0.9102530000", \
                           "0.0401550000, 0.0433561000, 0.0493574000, 0.0610548000, 0.0855321000, 0.1366690000, 0.2443780000, 0.4673420000, 0.9124850000", \
                           "0.0518135000, 0.0554648000, 0.0621790000, 0.0741344000, 0.0967125000, 0.1452710000, 0.2485590000, 0.4686730000, 0.9147050000");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0282018000, 0.0330702000, 0.0428467000, 0.0626931000, 0.1031620000, 0.1850710000, 0.3492710000, 0.6769500000, 1.3304400000", \
                           "0.0282438000, 0.0331104000, 0.0428799000, 0.0627202000, 0.1032000000, 0.1851350000, 0.3493740000, 0.6771000000, 1.3306300000", \
                           "0.0283401000, 0.0332237000, 0.0429643000, 0.0627736000, 0.1032220000, 0.1851600000, 0.3494050000, 0.6771530000, 1.3307200000", \
                           "0.0288423000, 0.0336180000, 0.0432332000, 0.0629049000, 0.1032500000, 0.1851870000, 0.3494350000, 0.6771740000, 1.3307300000", \
                           "0.0299479000, 0.0346343000, 0.0440049000, 0.0634314000, 0.1036150000, 0.1853310000, 0.3494670000, 0.6772150000, 1.3307600000", \
                           "0.0320306000, 0.0366573000, 0.0458094000, 0.0647482000, 0.1045500000, 0.1861620000, 0.3497510000, 0.6773070000, 1.3308200000", \
                           "0.0351758000, 0.0398260000, 0.0487024000, 0.0670134000, 0.1060900000, 0.1871420000, 0.3507840000, 0.6777200000, 1.3310100000", \
                           "0.0418155000, 0.0462133000, 0.0546034000, 0.0716983000, 0.1090750000, 0.1885570000, 0.3526340000, 0.6794960000, 1.3323200000", \
                           "0.0531834000, 0.0576993000, 0.0658167000, 0.0815683000, 0.1160860000, 0.1920400000, 0.3535190000, 0.6810500000, 1.3356700000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0295640000, 0.0324658000, 0.0381167000, 0.0491370000, 0.0707071000, 0.1131690000, 0.1972890000, 0.3646440000, 0.6981230000", \
                           "0.0329752000, 0.0359640000, 0.0417394000, 0.0529035000, 0.0746023000, 0.1171360000, 0.2012860000, 0.3686570000, 0.7021430000", \
                           "0.0384840000, 0.0415391000, 0.0474290000, 0.0587540000, 0.0806085000, 0.1232560000, 0.2074660000, 0.3748670000, 0.7083700000", \
                           "0.0467458000, 0.0501694000, 0.0564401000, 0.0679322000, 0.0899953000, 0.1328340000, 0.2171680000, 0.3846340000, 0.7181730000", \
                           "0.0571680000, 0.0614574000, 0.0692080000, 0.0827667000, 0.1062680000, 0.1495200000, 0.2341670000, 0.4017960000, 0.7354240000", \
                           "0.0688495000, 0.0747621000, 0.0852697000, 0.1030680000, 0.1320480000, 0.1800120000, 0.2656550000, 0.4337530000, 0.7675990000", \
                           "0.0780795000, 0.0865392000, 0.1015280000, 0.1265770000, 0.1660940000, 0.2266440000, 0.3232120000, 0.4933190000, 0.8277670000", \
                           "0.0766209000, 0.0890291000, 0.1108690000, 0.1470240000, 0.2033130000, 0.2870270000, 0.4098590000, 0.6019670000, 0.9402660000", \
                           "0.0473614000, 0.0657841000, 0.0979569000, 0.1507490000, 0.2321150000, 0.3514930000, 0.5217930000, 0.7658360000, 1.1447800000");
                }
                cell_rise ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0812967000, 0.0893492000, 0.1051260000, 0.1359950000, 0.1966230000, 0.3163500000, 0.5540080000, 1.0270500000, 1.9697000000", \
                           "0.0832388000, 0.0913801000, 0.1073120000, 0.1384000000, 0.1992480000, 0.3191840000, 0.5569920000, 1.0301100000, 1.9728000000", \
                           "0.0884118000, 0.0965779000, 0.1125960000, 0.1438700000, 0.2049910000, 0.3252060000, 0.5632310000, 1.0365200000, 1.9792900000", \
                           "0.1000600000, 0.1081310000, 0.1240990000, 0.1553830000, 0.2166480000, 0.3371410000, 0.5754580000, 1.0489500000, 1.9918800000", \
                           "0.1237310000, 0.1317560000, 0.1474960000, 0.1786080000, 0.2396650000, 0.3602170000, 0.5987780000, 1.0725400000, 2.0156600000", \
                           "0.1681320000, 0.1770330000, 0.1934530000, 0.2240480000, 0.2845460000, 0.4045290000, 0.6430330000, 1.1169700000, 2.0603200000", \
                           "0.2338360000, 0.2457840000, 0.2678750000, 0.3064280000, 0.3706290000, 0.4895670000, 0.7270810000, 1.2007700000, 2.1442000000", \
                           "0.3279700000, 0.3442130000, 0.3742540000, 0.4268190000, 0.5139720000, 0.6511680000, 0.8873920000, 1.3597800000, 2.3025600000", \
                           "0.4660860000, 0.4879340000, 0.5283590000, 0.5998040000, 0.7189330000, 0.9063960000, 1.1894000000, 1.6606600000, 2.6012800000");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0176643000, 0.0213961000, 0.0287856000, 0.0433254000, 0.0719001000, 0.1283250000, 0.2404620000, 0.4639770000, 0.9096880000", \
                           "0.0178703000, 0.0216225000, 0.0290142000, 0.0435380000, 0.0720595000, 0.1283980000, 0.2404800000, 0.4639820000, 0.9096900000", \
                           "0.0182051000, 0.0218514000, 0.0292570000, 0.0437185000, 0.0722240000, 0.1284870000, 0.2405150000, 0.4639940000, 0.9096950000", \
                           "0.0207583000, 0.0239489000, 0.0306162000, 0.0443795000, 0.0724090000, 0.1286460000, 0.2406010000, 0.4640280000, 0.9097110000", \
                           "0.0269312000, 0.0304275000, 0.0369293000, 0.0493610000, 0.0752450000, 0.1294480000, 0.2408560000, 0.4641480000, 0.9097440000", \
                           "0.0387616000, 0.0426940000, 0.0500758000, 0.0633847000, 0.0882266000, 0.1375100000, 0.2433960000, 0.4644490000, 0.9098820000", \
                           "0.0589384000, 0.0640277000, 0.0731504000, 0.0889740000, 0.1162090000, 0.1651070000, 0.2608250000, 0.4697490000, 0.9103610000", \
                           "0.0924752000, 0.0990662000, 0.1109640000, 0.1312610000, 0.1645770000, 0.2194130000, 0.3156220000, 0.5044870000, 0.9197050000", \
                           "0.1488630000, 0.1572620000, 0.1726170000, 0.1991310000, 0.2423140000, 0.3102480000, 0.4189740000, 0.6084400000, 0.9837200000");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0760316000, 0.0864628000, 0.1072170000, 0.1485040000, 0.2306880000, 0.3943210000, 0.7202680000, 1.3697400000, 2.6642200000", \
                           "0.0760214000, 0.0864567000, 0.1072210000, 0.1485100000, 0.2306830000, 0.3943260000, 0.7202740000, 1.3697400000, 2.6642200000", \
                           "0.0760161000, 0.0864742000, 0.1072280000, 0.1485320000, 0.2306940000, 0.3943230000, 0.7202710000, 1.3697500000, 2.6642300000", \
                           "0.0758797000, 0.0864226000, 0.1072710000, 0.1485950000, 0.2307400000, 0.3943530000, 0.7202800000, 1.3697500000, 2.6642400000", \
                           "0.0784138000, 0.0880537000, 0.1076960000, 0.1484880000, 0.2308440000, 0.3944440000, 0.7203320000, 1.3697700000, 2.6642400000", \
                           "0.0938700000, 0.1019960000, 0.1190570000, 0.1547630000, 0.2318380000, 0.3946300000, 0.7204960000, 1.3698600000, 2.6642800000", \
                           "0.1251810000, 0.1354880000, 0.1543300000, 0.1865540000, 0.2525380000, 0.4002820000, 0.7208830000, 1.3701100000, 2.6644500000", \
                           "0.1719720000, 0.1853900000, 0.2099860000, 0.2518880000, 0.3216340000, 0.4471740000, 0.7347010000, 1.3712500000, 2.6648200000", \
                           "0.2387290000, 0.2575370000, 0.2912490000, 0.3481790000, 0.4392000000, 0.5813670000, 0.8283230000, 1.3997100000, 2.6664500000");
                }
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0887498000, 0.0920004000, 0.0981116000, 0.1095120000, 0.1310590000, 0.1730030000, 0.2565040000, 0.4234360000, 0.7566880000", \
                           "0.0917236000, 0.0949765000, 0.1010960000, 0.1125120000, 0.1340780000, 0.1760370000, 0.2595430000, 0.4264830000, 0.7597380000", \
                           "0.0980068000, 0.1012660000, 0.1074070000, 0.1188610000, 0.1404710000, 0.1824610000, 0.2659760000, 0.4329100000, 0.7661660000", \
                           "0.1108540000, 0.1141190000, 0.1203470000, 0.1319200000, 0.1536440000, 0.1957100000, 0.2792580000, 0.4461920000, 0.7794310000", \
                           "0.1360510000, 0.1393870000, 0.1458110000, 0.1575320000, 0.1793490000, 0.2216420000, 0.3052740000, 0.4722370000, 0.8054530000", \
                           "0.1782380000, 0.1820300000, 0.1888820000, 0.2012260000, 0.2236100000, 0.2657520000, 0.3493420000, 0.5160690000, 0.8493060000", \
                           "0.2395810000, 0.2438010000, 0.2513990000, 0.2647860000, 0.2885810000, 0.3319650000, 0.4157310000, 0.5820620000, 0.9142080000", \
                           "0.3274560000, 0.3326470000, 0.3416740000, 0.3569570000, 0.3825480000, 0.4276710000, 0.5114120000, 0.6789840000, 1.0111500000", \
                           "0.4550530000, 0.4614800000, 0.4727730000, 0.4913190000, 0.5206860000, 0.5685300000, 0.6544020000, 0.8211440000, 1.1552600000");
                }
                cell_rise ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0760295000, 0.0806192000, 0.0891924000, 0.1050490000, 0.1348440000, 0.1927820000, 0.3078590000, 0.5375370000, 0.9958870000", \
                           "0.0785873000, 0.0831715000, 0.0917403000, 0.1076030000, 0.1374350000, 0.1954120000, 0.3104970000, 0.5401610000, 0.9984960000", \
                           "0.0837345000, 0.0882855000, 0.0968047000, 0.1126310000, 0.1425100000, 0.2005940000, 0.3157480000, 0.5454290000, 1.0037600000", \
                           "0.0939492000, 0.0984520000, 0.1068670000, 0.1226200000, 0.1525810000, 0.2109020000, 0.3262650000, 0.5560430000, 1.0144100000", \
                           "0.1108700000, 0.1154930000, 0.1240350000, 0.1398720000, 0.1698770000, 0.2284020000, 0.3440160000, 0.5739730000, 1.0323900000", \
                           "0.1318020000, 0.1365360000, 0.1453150000, 0.1615520000, 0.1921950000, 0.2508360000, 0.3667110000, 0.5968180000, 1.0553700000", \
                           "0.1552960000, 0.1603260000, 0.1694710000, 0.1859670000, 0.2167880000, 0.2757620000, 0.3921120000, 0.6224410000, 1.0810400000", \
                           "0.1757780000, 0.1815540000, 0.1916840000, 0.2090680000, 0.2402810000, 0.2993920000, 0.4148490000, 0.6460270000, 1.1048200000", \
                           "0.1804600000, 0.1876350000, 0.1998940000, 0.2198010000, 0.2526000000, 0.3121660000, 0.4277340000, 0.6579150000, 1.1173200000");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0284391000, 0.0321189000, 0.0392393000, 0.0530368000, 0.0802891000, 0.1353350000, 0.2468200000, 0.4703650000, 0.9162660000", \
                           "0.0285148000, 0.0321843000, 0.0392962000, 0.0530733000, 0.0803012000, 0.1353410000, 0.2468190000, 0.4703680000, 0.9162680000", \
                           "0.0287572000, 0.0324320000, 0.0394483000, 0.0531840000, 0.0803511000, 0.1353620000, 0.2468270000, 0.4703680000, 0.9162730000", \
                           "0.0295318000, 0.0331518000, 0.0399855000, 0.0535783000, 0.0805655000, 0.1354400000, 0.2468440000, 0.4703880000, 0.9162810000", \
                           "0.0303468000, 0.0337108000, 0.0406336000, 0.0540647000, 0.0811060000, 0.1357380000, 0.2469800000, 0.4704530000, 0.9163190000", \
                           "0.0313653000, 0.0349972000, 0.0418885000, 0.0552103000, 0.0823290000, 0.1367120000, 0.2475540000, 0.4707200000, 0.9164300000", \
                           "0.0339544000, 0.0374563000, 0.0439647000, 0.0572006000, 0.0838472000, 0.1378050000, 0.2482970000, 0.4717890000, 0.9169790000", \
                           "0.0405228000, 0.0441900000, 0.0509547000, 0.0632793000, 0.0883367000, 0.1403420000, 0.2491500000, 0.4725790000, 0.9184900000", \
                           "0.0507783000, 0.0551762000, 0.0628248000, 0.0756190000, 0.0994852000, 0.1485440000, 0.2524060000, 0.4720430000, 0.9192470000");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0282163000, 0.0330866000, 0.0428733000, 0.0627412000, 0.1032290000, 0.1851630000, 0.3494090000, 0.6771610000, 1.3307300000", \
                           "0.0282466000, 0.0331220000, 0.0428959000, 0.0627458000, 0.1032280000, 0.1851620000, 0.3494110000, 0.6771610000, 1.3307300000", \
                           "0.0284005000, 0.0332046000, 0.0429605000, 0.0627918000, 0.1032470000, 0.1851690000, 0.3494170000, 0.6771650000, 1.3307300000", \
                           "0.0289464000, 0.0335920000, 0.0433218000, 0.0629484000, 0.1032980000, 0.1851960000, 0.3494360000, 0.6771760000, 1.3307400000", \
                           "0.0303782000, 0.0349420000, 0.0442797000, 0.0636322000, 0.1037780000, 0.1852810000, 0.3495100000, 0.6771990000, 1.3307500000", \
                           "0.0325896000, 0.0371999000, 0.0463377000, 0.0655026000, 0.1053610000, 0.1867660000, 0.3498250000, 0.6773120000, 1.3308300000", \
                           "0.0364479000, 0.0406349000, 0.0493430000, 0.0674561000, 0.1065750000, 0.1881550000, 0.3521300000, 0.6783890000, 1.3311000000", \
                           "0.0438610000, 0.0476442000, 0.0554840000, 0.0722440000, 0.1092530000, 0.1887920000, 0.3537430000, 0.6807370000, 1.3327700000", \
                           "0.0560295000, 0.0602036000, 0.0678566000, 0.0827722000, 0.1163010000, 0.1920590000, 0.3539700000, 0.6830460000, 1.3368400000");
                }
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
