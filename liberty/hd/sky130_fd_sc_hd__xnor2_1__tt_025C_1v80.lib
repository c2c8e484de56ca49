/* Written by pimro from its own ngspice runs (pimro library, run library-20261220T023149-1968). */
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
            capacitance : 0.0044986278;
            direction : "input";
            fall_capacitance : 0.0044916556;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0044986278;
        }
        pin ("B") {
            capacitance : 0.0045884722;
            direction : "input";
            fall_capacitance : 0.0045555222;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0045884722;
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
                    values("0.0363775000, 0.0394241000, 0.0453075000, 0.0566239000, 0.0784930000, 0.1212200000, 0.2055750000, 0.3731270000, 0.7067580000", \
                           "0.0397148000, 0.0427818000, 0.0486927000, 0.0600406000, 0.0819364000, 0.1246730000, 0.2090310000, 0.3765830000, 0.7102140000", \
                           "0.0452839000, 0.0483705000, 0.0543223000, 0.0657108000, 0.0876557000, 0.1304220000, 0.2148070000, 0.3823670000, 0.7160020000", \
                           "0.0543999000, 0.0575761000, 0.0635745000, 0.0749866000, 0.0970030000, 0.1398690000, 0.2243130000, 0.3919080000, 0.7255570000", \
                           "0.0675013000, 0.0712717000, 0.0782508000, 0.0909508000, 0.1136940000, 0.1567960000, 0.2414370000, 0.4092010000, 0.7429030000", \
                           "0.0843245000, 0.0892684000, 0.0983193000, 0.1142260000, 0.1413670000, 0.1880370000, 0.2733060000, 0.4414620000, 0.7754520000", \
                           "0.1018290000, 0.1087260000, 0.1213520000, 0.1432500000, 0.1792550000, 0.2368880000, 0.3316370000, 0.5013140000, 0.8360370000", \
                           "0.1129490000, 0.1228880000, 0.1409670000, 0.1721860000, 0.2229870000, 0.3015820000, 0.4207350000, 0.6106050000, 0.9482150000", \
                           "0.1027390000, 0.1171780000, 0.1434020000, 0.1885280000, 0.2615430000, 0.3730920000, 0.5370790000, 0.7772410000, 1.1536100000");
                }
                cell_rise ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0941256000, 0.1020820000, 0.1177260000, 0.1484450000, 0.2089220000, 0.3285530000, 0.5661590000, 1.0391700000, 1.9818100000", \
                           "0.0972669000, 0.1052860000, 0.1210300000, 0.1518850000, 0.2125070000, 0.3322590000, 0.5699460000, 1.0430100000, 1.9856700000", \
                           "0.1038040000, 0.1118590000, 0.1276700000, 0.1586660000, 0.2194750000, 0.3394170000, 0.5772500000, 1.0504100000, 1.9931200000", \
                           "0.1160600000, 0.1240880000, 0.1399040000, 0.1709410000, 0.2318710000, 0.3520240000, 0.5900610000, 1.0633700000, 2.0061800000", \
                           "0.1383490000, 0.1463400000, 0.1621000000, 0.1930650000, 0.2539840000, 0.3742490000, 0.6124950000, 1.0860000000, 2.0289600000", \
                           "0.1782330000, 0.1868280000, 0.2031260000, 0.2340110000, 0.2948580000, 0.4151320000, 0.6535220000, 1.1272600000, 2.0704100000", \
                           "0.2395750000, 0.2501130000, 0.2699460000, 0.3060750000, 0.3709580000, 0.4913210000, 0.7298610000, 1.2038500000, 2.1473000000", \
                           "0.3315830000, 0.3456870000, 0.3716470000, 0.4178320000, 0.4970420000, 0.6320010000, 0.8725920000, 1.3471300000, 2.2909000000", \
                           "0.4675630000, 0.4869690000, 0.5227590000, 0.5856690000, 0.6905180000, 0.8594710000, 1.1347500000, 1.6149000000, 2.5597900000");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0243163000, 0.0280193000, 0.0353160000, 0.0496893000, 0.0780793000, 0.1344340000, 0.2466660000, 0.4703590000, 0.9162660000", \
                           "0.0244256000, 0.0281353000, 0.0354346000, 0.0497893000, 0.0781510000, 0.1344630000, 0.2466720000, 0.4703600000, 0.9162670000", \
                           "0.0244874000, 0.0282150000, 0.0355564000, 0.0499061000, 0.0782338000, 0.1344960000, 0.2466880000, 0.4703670000, 0.9162690000", \
                           "0.0258546000, 0.0293638000, 0.0363309000, 0.0502198000, 0.0782901000, 0.1345730000, 0.2467350000, 0.4703820000, 0.9162820000", \
                           "0.0315068000, 0.0349121000, 0.0415945000, 0.0543877000, 0.0807681000, 0.1350860000, 0.2468380000, 0.4704720000, 0.9163200000", \
                           "0.0430243000, 0.0468635000, 0.0541578000, 0.0675295000, 0.0925660000, 0.1422570000, 0.2486990000, 0.4706900000, 0.9164330000", \
                           "0.0632861000, 0.0680922000, 0.0769152000, 0.0924865000, 0.1197170000, 0.1686760000, 0.2647980000, 0.4749520000, 0.9167590000", \
                           "0.0962788000, 0.1026440000, 0.1142300000, 0.1342300000, 0.1675340000, 0.2223440000, 0.3183960000, 0.5063290000, 0.9247840000", \
                           "0.1497590000, 0.1583940000, 0.1740320000, 0.2008700000, 0.2443900000, 0.3126310000, 0.4215460000, 0.6102000000, 0.9828280000");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0761636000, 0.0865604000, 0.1072710000, 0.1485220000, 0.2306810000, 0.3943150000, 0.7202650000, 1.3697400000, 2.6642200000", \
                           "0.0761774000, 0.0865726000, 0.1072790000, 0.1485270000, 0.2306840000, 0.3943180000, 0.7202670000, 1.3697400000, 2.6642200000", \
                           "0.0762194000, 0.0866048000, 0.1072990000, 0.1485520000, 0.2306950000, 0.3943240000, 0.7202710000, 1.3697400000, 2.6642200000", \
                           "0.0763368000, 0.0867330000, 0.1074100000, 0.1486100000, 0.2307460000, 0.3943530000, 0.7202850000, 1.3697500000, 2.6642300000", \
                           "0.0769111000, 0.0868985000, 0.1074650000, 0.1487810000, 0.2309050000, 0.3944510000, 0.7203380000, 1.3697600000, 2.6642400000", \
                           "0.0857145000, 0.0951179000, 0.1139040000, 0.1522590000, 0.2315010000, 0.3947580000, 0.7204410000, 1.3698600000, 2.6642800000", \
                           "0.1083120000, 0.1178050000, 0.1364120000, 0.1716660000, 0.2446400000, 0.3984810000, 0.7208630000, 1.3701900000, 2.6644300000", \
                           "0.1490210000, 0.1597990000, 0.1800490000, 0.2182390000, 0.2894080000, 0.4286020000, 0.7307930000, 1.3710900000, 2.6650000000", \
                           "0.2149990000, 0.2284660000, 0.2536030000, 0.2984490000, 0.3777680000, 0.5196250000, 0.7924540000, 1.3909300000, 2.6669200000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0870409000, 0.0908913000, 0.0979234000, 0.1105200000, 0.1333260000, 0.1763430000, 0.2606250000, 0.4280520000, 0.7615690000", \
                           "0.0906428000, 0.0944956000, 0.1015290000, 0.1141290000, 0.1369390000, 0.1799570000, 0.2642380000, 0.4316630000, 0.7651790000", \
                           "0.0976837000, 0.1015370000, 0.1085620000, 0.1211710000, 0.1439810000, 0.1870040000, 0.2712870000, 0.4387140000, 0.7722300000", \
                           "0.1113150000, 0.1151520000, 0.1221740000, 0.1347810000, 0.1576260000, 0.2006700000, 0.2849590000, 0.4524070000, 0.7859360000", \
                           "0.1375400000, 0.1413600000, 0.1483480000, 0.1609410000, 0.1838280000, 0.2269830000, 0.3113580000, 0.4788570000, 0.8124100000", \
                           "0.1834090000, 0.1873900000, 0.1945980000, 0.2074270000, 0.2303640000, 0.2736330000, 0.3580840000, 0.5255710000, 0.8591670000", \
                           "0.2512860000, 0.2557910000, 0.2637190000, 0.2774190000, 0.3012830000, 0.3450050000, 0.4297450000, 0.5973360000, 0.9308590000", \
                           "0.3484540000, 0.3539660000, 0.3633400000, 0.3789410000, 0.4045000000, 0.4491450000, 0.5342650000, 0.7021660000, 1.0356100000", \
                           "0.4889260000, 0.4956700000, 0.5072460000, 0.5260570000, 0.5552930000, 0.6025290000, 0.6881090000, 0.8560430000, 1.1900400000");
                }
                cell_rise ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0770734000, 0.0816601000, 0.0902417000, 0.1061580000, 0.1361270000, 0.1943420000, 0.3096760000, 0.5394940000, 0.9978560000", \
                           "0.0799648000, 0.0845526000, 0.0931357000, 0.1090620000, 0.1390620000, 0.1973050000, 0.3126590000, 0.5425140000, 1.0009400000", \
                           "0.0848678000, 0.0894319000, 0.0979924000, 0.1139000000, 0.1439260000, 0.2022320000, 0.3176290000, 0.5475060000, 1.0059600000", \
                           "0.0936227000, 0.0981226000, 0.1066380000, 0.1225220000, 0.1526360000, 0.2111030000, 0.3266320000, 0.5565700000, 1.0150500000", \
                           "0.1084430000, 0.1130250000, 0.1215730000, 0.1375020000, 0.1677400000, 0.2263880000, 0.3421310000, 0.5721980000, 1.0307200000", \
                           "0.1291310000, 0.1338700000, 0.1426350000, 0.1588260000, 0.1893050000, 0.2483120000, 0.3642790000, 0.5944820000, 1.0530700000", \
                           "0.1536720000, 0.1587040000, 0.1679110000, 0.1845340000, 0.2152290000, 0.2743930000, 0.3909300000, 0.6213910000, 1.0800400000", \
                           "0.1764410000, 0.1822170000, 0.1924030000, 0.2100270000, 0.2413070000, 0.3004240000, 0.4169490000, 0.6482700000, 1.1070200000", \
                           "0.1848100000, 0.1919220000, 0.2041340000, 0.2242150000, 0.2574460000, 0.3170480000, 0.4333630000, 0.6646470000, 1.1242700000");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0234400000, 0.0269869000, 0.0338872000, 0.0473898000, 0.0743563000, 0.1292300000, 0.2405970000, 0.4639790000, 0.9096880000", \
                           "0.0234896000, 0.0270251000, 0.0339296000, 0.0474130000, 0.0743691000, 0.1292360000, 0.2406000000, 0.4639800000, 0.9096880000", \
                           "0.0236282000, 0.0271549000, 0.0340409000, 0.0474886000, 0.0744178000, 0.1292560000, 0.2406100000, 0.4639870000, 0.9096910000", \
                           "0.0237798000, 0.0272491000, 0.0340957000, 0.0475678000, 0.0745100000, 0.1293060000, 0.2406360000, 0.4639980000, 0.9097030000", \
                           "0.0238566000, 0.0274052000, 0.0342273000, 0.0476780000, 0.0746554000, 0.1294690000, 0.2407840000, 0.4640750000, 0.9097440000", \
                           "0.0259258000, 0.0292363000, 0.0358024000, 0.0488475000, 0.0753575000, 0.1296180000, 0.2409460000, 0.4643110000, 0.9098810000", \
                           "0.0309614000, 0.0342485000, 0.0404940000, 0.0528859000, 0.0783414000, 0.1315500000, 0.2416450000, 0.4648140000, 0.9101790000", \
                           "0.0393945000, 0.0426538000, 0.0488593000, 0.0605941000, 0.0843155000, 0.1351580000, 0.2433130000, 0.4655850000, 0.9109400000", \
                           "0.0517196000, 0.0553248000, 0.0619614000, 0.0737441000, 0.0961343000, 0.1428720000, 0.2467750000, 0.4667500000, 0.9123310000");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0281991000, 0.0330701000, 0.0428473000, 0.0626940000, 0.1031610000, 0.1850710000, 0.3492710000, 0.6769500000, 1.3304400000", \
                           "0.0282488000, 0.0330990000, 0.0428738000, 0.0627267000, 0.1032030000, 0.1851360000, 0.3493730000, 0.6770990000, 1.3306300000", \
                           "0.0283667000, 0.0332132000, 0.0429626000, 0.0627688000, 0.1032250000, 0.1851610000, 0.3494070000, 0.6771520000, 1.3307200000", \
                           "0.0285522000, 0.0333862000, 0.0430996000, 0.0629047000, 0.1033130000, 0.1851990000, 0.3494320000, 0.6771730000, 1.3307400000", \
                           "0.0292402000, 0.0340161000, 0.0436540000, 0.0632989000, 0.1034970000, 0.1853290000, 0.3495090000, 0.6772010000, 1.3307500000", \
                           "0.0312026000, 0.0358771000, 0.0453091000, 0.0645335000, 0.1043450000, 0.1857740000, 0.3497140000, 0.6773350000, 1.3308300000", \
                           "0.0346923000, 0.0392063000, 0.0481538000, 0.0667316000, 0.1056370000, 0.1867120000, 0.3504860000, 0.6780380000, 1.3310400000", \
                           "0.0416746000, 0.0456715000, 0.0541793000, 0.0715159000, 0.1085500000, 0.1879100000, 0.3510860000, 0.6796590000, 1.3317300000", \
                           "0.0529953000, 0.0574603000, 0.0655542000, 0.0814719000, 0.1153930000, 0.1910890000, 0.3524260000, 0.6804200000, 1.3344600000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0295663000, 0.0324670000, 0.0381184000, 0.0491389000, 0.0707095000, 0.1131720000, 0.1972910000, 0.3646460000, 0.6981250000", \
                           "0.0329575000, 0.0359536000, 0.0417348000, 0.0528983000, 0.0745983000, 0.1171340000, 0.2012860000, 0.3686560000, 0.7021410000", \
                           "0.0384409000, 0.0415102000, 0.0474167000, 0.0587269000, 0.0805843000, 0.1232510000, 0.2074820000, 0.3748850000, 0.7083870000", \
                           "0.0467052000, 0.0501160000, 0.0563894000, 0.0678707000, 0.0899413000, 0.1328030000, 0.2171810000, 0.3846540000, 0.7181930000", \
                           "0.0571840000, 0.0614688000, 0.0692176000, 0.0827801000, 0.1062420000, 0.1495590000, 0.2342820000, 0.4019620000, 0.7355890000", \
                           "0.0688617000, 0.0747694000, 0.0852777000, 0.1030720000, 0.1320830000, 0.1800380000, 0.2658050000, 0.4341060000, 0.7680850000", \
                           "0.0780896000, 0.0865471000, 0.1015300000, 0.1265760000, 0.1661020000, 0.2267150000, 0.3232460000, 0.4935720000, 0.8284530000", \
                           "0.0766196000, 0.0890286000, 0.1108690000, 0.1470250000, 0.2033160000, 0.2870070000, 0.4100740000, 0.6020200000, 0.9402970000", \
                           "0.0473662000, 0.0657838000, 0.0979577000, 0.1507500000, 0.2321180000, 0.3514770000, 0.5217510000, 0.7663530000, 1.1448900000");
                }
                cell_rise ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0812949000, 0.0893474000, 0.1051250000, 0.1359930000, 0.1966030000, 0.3163300000, 0.5539960000, 1.0270500000, 1.9697000000", \
                           "0.0832343000, 0.0913800000, 0.1073120000, 0.1383990000, 0.1992470000, 0.3191730000, 0.5569720000, 1.0301000000, 1.9728000000", \
                           "0.0884105000, 0.0965720000, 0.1125960000, 0.1438640000, 0.2049920000, 0.3252160000, 0.5632550000, 1.0365300000, 1.9793100000", \
                           "0.1000060000, 0.1081350000, 0.1241020000, 0.1554010000, 0.2166960000, 0.3372020000, 0.5755370000, 1.0490400000, 1.9919500000", \
                           "0.1237710000, 0.1317620000, 0.1475380000, 0.1786330000, 0.2398150000, 0.3603970000, 0.5989750000, 1.0727400000, 2.0158600000", \
                           "0.1682990000, 0.1771730000, 0.1934560000, 0.2240510000, 0.2846530000, 0.4049390000, 0.6434650000, 1.1174200000, 2.0607600000", \
                           "0.2339140000, 0.2458330000, 0.2678070000, 0.3063930000, 0.3706350000, 0.4900130000, 0.7279400000, 1.2016800000, 2.1451200000", \
                           "0.3280310000, 0.3442370000, 0.3742910000, 0.4268230000, 0.5139100000, 0.6513610000, 0.8881820000, 1.3608000000, 2.3036600000", \
                           "0.4661760000, 0.4879110000, 0.5283400000, 0.5997860000, 0.7189280000, 0.9063560000, 1.1897300000, 1.6617200000, 2.6023100000");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0176697000, 0.0214014000, 0.0287818000, 0.0433238000, 0.0719013000, 0.1283250000, 0.2404620000, 0.4639780000, 0.9096890000", \
                           "0.0178810000, 0.0216251000, 0.0290148000, 0.0435367000, 0.0720586000, 0.1283980000, 0.2404800000, 0.4639820000, 0.9096900000", \
                           "0.0181306000, 0.0218416000, 0.0292033000, 0.0437187000, 0.0722167000, 0.1284920000, 0.2405120000, 0.4639940000, 0.9096950000", \
                           "0.0205780000, 0.0237730000, 0.0304397000, 0.0442917000, 0.0723604000, 0.1286320000, 0.2405990000, 0.4640280000, 0.9097110000", \
                           "0.0268218000, 0.0302657000, 0.0368599000, 0.0493740000, 0.0751262000, 0.1292310000, 0.2408460000, 0.4641520000, 0.9097450000", \
                           "0.0387086000, 0.0426065000, 0.0499838000, 0.0633786000, 0.0881742000, 0.1370090000, 0.2429110000, 0.4645350000, 0.9099390000", \
                           "0.0589840000, 0.0640283000, 0.0731470000, 0.0889862000, 0.1161730000, 0.1646410000, 0.2596430000, 0.4687840000, 0.9105870000", \
                           "0.0924760000, 0.0990671000, 0.1109660000, 0.1312590000, 0.1645300000, 0.2190900000, 0.3143840000, 0.5014680000, 0.9184440000", \
                           "0.1488640000, 0.1572640000, 0.1726200000, 0.1991340000, 0.2423140000, 0.3100690000, 0.4183250000, 0.6051960000, 0.9784540000");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0760316000, 0.0864627000, 0.1072170000, 0.1485060000, 0.2306800000, 0.3943160000, 0.7202660000, 1.3697400000, 2.6642200000", \
                           "0.0760241000, 0.0864619000, 0.1072170000, 0.1485110000, 0.2306840000, 0.3943180000, 0.7202670000, 1.3697400000, 2.6642200000", \
                           "0.0760120000, 0.0864666000, 0.1072410000, 0.1485290000, 0.2306970000, 0.3943260000, 0.7202710000, 1.3697400000, 2.6642200000", \
                           "0.0759271000, 0.0864179000, 0.1072600000, 0.1485790000, 0.2307460000, 0.3943510000, 0.7202820000, 1.3697500000, 2.6642200000", \
                           "0.0778962000, 0.0876272000, 0.1073910000, 0.1483400000, 0.2308300000, 0.3944420000, 0.7203100000, 1.3697700000, 2.6642400000", \
                           "0.0935344000, 0.1018150000, 0.1187500000, 0.1546780000, 0.2316460000, 0.3947670000, 0.7204900000, 1.3698300000, 2.6642700000", \
                           "0.1250650000, 0.1352370000, 0.1541650000, 0.1865090000, 0.2523770000, 0.4001410000, 0.7211270000, 1.3701900000, 2.6644500000", \
                           "0.1719640000, 0.1854590000, 0.2099270000, 0.2518670000, 0.3213100000, 0.4463910000, 0.7341180000, 1.3713300000, 2.6648300000", \
                           "0.2386570000, 0.2576060000, 0.2913140000, 0.3481850000, 0.4391920000, 0.5812870000, 0.8269800000, 1.3966300000, 2.6665600000");
                }
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0887501000, 0.0919997000, 0.0981113000, 0.1095120000, 0.1310590000, 0.1730020000, 0.2564980000, 0.4234290000, 0.7566830000", \
                           "0.0917240000, 0.0949776000, 0.1010950000, 0.1125120000, 0.1340770000, 0.1760360000, 0.2595420000, 0.4264770000, 0.7597320000", \
                           "0.0979963000, 0.1012670000, 0.1074170000, 0.1188610000, 0.1404720000, 0.1824590000, 0.2659750000, 0.4329080000, 0.7661580000", \
                           "0.1109040000, 0.1141690000, 0.1203790000, 0.1319430000, 0.1536600000, 0.1957610000, 0.2792950000, 0.4462250000, 0.7794670000", \
                           "0.1360570000, 0.1394220000, 0.1457600000, 0.1575010000, 0.1794450000, 0.2216980000, 0.3053370000, 0.4722870000, 0.8055110000", \
                           "0.1783380000, 0.1820040000, 0.1888080000, 0.2011760000, 0.2234620000, 0.2660210000, 0.3497470000, 0.5166650000, 0.8498600000", \
                           "0.2396550000, 0.2438140000, 0.2513860000, 0.2647900000, 0.2883380000, 0.3319290000, 0.4162620000, 0.5831680000, 0.9162520000", \
                           "0.3274620000, 0.3325990000, 0.3416490000, 0.3569450000, 0.3824180000, 0.4271240000, 0.5121460000, 0.6801080000, 1.0129900000", \
                           "0.4550990000, 0.4615360000, 0.4727410000, 0.4913360000, 0.5207340000, 0.5683000000, 0.6541210000, 0.8219100000, 1.1559800000");
                }
                cell_rise ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0760291000, 0.0806180000, 0.0891915000, 0.1050490000, 0.1348440000, 0.1927820000, 0.3078590000, 0.5375370000, 0.9958870000", \
                           "0.0785868000, 0.0831711000, 0.0917386000, 0.1076010000, 0.1374340000, 0.1954120000, 0.3104970000, 0.5401620000, 0.9984960000", \
                           "0.0837348000, 0.0882810000, 0.0968061000, 0.1126360000, 0.1425160000, 0.2006040000, 0.3157580000, 0.5454430000, 1.0037700000", \
                           "0.0937655000, 0.0982469000, 0.1066920000, 0.1224850000, 0.1524450000, 0.2107830000, 0.3261620000, 0.5559500000, 1.0143200000", \
                           "0.1107030000, 0.1153090000, 0.1238510000, 0.1397280000, 0.1698510000, 0.2284390000, 0.3441190000, 0.5740830000, 1.0325100000", \
                           "0.1316500000, 0.1363760000, 0.1451300000, 0.1613450000, 0.1919990000, 0.2510810000, 0.3670550000, 0.5972120000, 1.0557300000", \
                           "0.1552440000, 0.1602760000, 0.1693720000, 0.1858560000, 0.2163920000, 0.2757270000, 0.3928480000, 0.6233050000, 1.0818800000", \
                           "0.1758330000, 0.1815820000, 0.1916660000, 0.2090180000, 0.2399770000, 0.2988420000, 0.4155760000, 0.6476550000, 1.1064000000", \
                           "0.1804620000, 0.1876370000, 0.1998930000, 0.2197980000, 0.2524290000, 0.3115510000, 0.4276830000, 0.6592320000, 1.1197500000");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0284401000, 0.0321210000, 0.0392405000, 0.0530369000, 0.0802891000, 0.1353350000, 0.2468170000, 0.4703630000, 0.9162660000", \
                           "0.0285037000, 0.0321862000, 0.0392965000, 0.0530683000, 0.0803059000, 0.1353410000, 0.2468200000, 0.4703640000, 0.9162660000", \
                           "0.0287019000, 0.0323600000, 0.0394329000, 0.0531729000, 0.0803568000, 0.1353620000, 0.2468260000, 0.4703690000, 0.9162690000", \
                           "0.0288611000, 0.0324951000, 0.0395410000, 0.0533140000, 0.0804779000, 0.1353920000, 0.2468440000, 0.4703910000, 0.9162780000", \
                           "0.0293528000, 0.0329401000, 0.0398785000, 0.0535095000, 0.0806187000, 0.1355850000, 0.2470110000, 0.4704640000, 0.9163190000", \
                           "0.0304873000, 0.0342424000, 0.0413440000, 0.0547606000, 0.0815458000, 0.1360680000, 0.2472370000, 0.4707320000, 0.9164600000", \
                           "0.0328396000, 0.0364293000, 0.0433342000, 0.0565177000, 0.0827205000, 0.1367910000, 0.2471600000, 0.4709070000, 0.9168890000", \
                           "0.0396386000, 0.0434140000, 0.0501781000, 0.0628256000, 0.0874932000, 0.1387460000, 0.2476690000, 0.4706630000, 0.9173260000", \
                           "0.0505953000, 0.0548361000, 0.0623224000, 0.0754112000, 0.0987192000, 0.1462380000, 0.2499770000, 0.4702520000, 0.9167690000");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0282141000, 0.0330895000, 0.0428759000, 0.0627406000, 0.1032290000, 0.1851630000, 0.3494090000, 0.6771610000, 1.3307300000", \
                           "0.0282544000, 0.0331203000, 0.0428961000, 0.0627511000, 0.1032320000, 0.1851650000, 0.3494110000, 0.6771620000, 1.3307300000", \
                           "0.0283726000, 0.0332235000, 0.0429841000, 0.0627926000, 0.1032400000, 0.1851710000, 0.3494170000, 0.6771650000, 1.3307300000", \
                           "0.0285127000, 0.0334430000, 0.0430990000, 0.0629520000, 0.1033350000, 0.1851920000, 0.3494290000, 0.6771710000, 1.3307400000", \
                           "0.0298462000, 0.0345276000, 0.0440457000, 0.0634294000, 0.1035350000, 0.1853890000, 0.3495150000, 0.6771970000, 1.3307500000", \
                           "0.0317183000, 0.0363143000, 0.0457629000, 0.0652314000, 0.1052220000, 0.1865160000, 0.3498700000, 0.6773650000, 1.3308400000", \
                           "0.0356611000, 0.0398409000, 0.0486981000, 0.0671581000, 0.1062170000, 0.1876030000, 0.3516280000, 0.6783170000, 1.3310400000", \
                           "0.0434023000, 0.0471911000, 0.0551826000, 0.0718553000, 0.1087320000, 0.1883750000, 0.3521780000, 0.6799890000, 1.3328300000", \
                           "0.0558248000, 0.0599742000, 0.0676761000, 0.0826648000, 0.1155380000, 0.1910760000, 0.3525280000, 0.6813320000, 1.3355600000");
                }
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
