/* Written by pimro from its own ngspice runs (pimro library, run library-20261221T091151-2678). */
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
        index_2("0.0140525000, 0.0204806000, 0.0298491000, 0.0435031000, 0.0634028000, 0.0924054000, 0.1346750000");
    }
    lu_table_template ("driver_waveform_16x16") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("0.0045666000, 0.0067198500, 0.0098884000, 0.0145510000, 0.0214121000, 0.0315084000, 0.0463652000, 0.0682274000, 0.1003980000, 0.1477380000, 0.2173990000, 0.3199080000, 0.4707510000, 0.6927210000, 1.0193500000, 1.5000000000");
        index_2("0.000000e+00, 0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.3000000000, 0.4000000000, 0.5000000000, 0.6000000000, 0.7000000000, 0.8000000000, 0.9000000000, 0.9500000000, 0.9800000000, 1.0000000000");
    }
    normalized_driver_waveform ("driver_waveform_16x16") {
        index_1("0.0045666000, 0.0067198500, 0.0098884000, 0.0145510000, 0.0214121000, 0.0315084000, 0.0463652000, 0.0682274000, 0.1003980000, 0.1477380000, 0.2173990000, 0.3199080000, 0.4707510000, 0.6927210000, 1.0193500000, 1.5000000000");
        index_2("0.000000e+00, 0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.3000000000, 0.4000000000, 0.5000000000, 0.6000000000, 0.7000000000, 0.8000000000, 0.9000000000, 0.9500000000, 0.9800000000, 1.0000000000");
        values("0.000000e+00, 4.566600e-05, 0.0001415646, 0.0004018608, 0.0008082882, 0.0015480774, 0.0022422006, 0.0029271906, 0.0036213138, 0.0043519698, 0.0051556914, 0.0061146774, 0.0076399218, 0.0094026294, 0.0123846192, 0.0155584062", \
               "0.000000e+00, 6.719850e-05, 0.0002083153, 0.0005913468, 0.0011894134, 0.0022780292, 0.0032994464, 0.0043074239, 0.0053288411, 0.0064040171, 0.0075867106, 0.0089978792, 0.0112423091, 0.0138361712, 0.0182242332, 0.0228945289", \
               "0.000000e+00, 9.888400e-05, 0.0003065404, 0.0008701792, 0.0017502468, 0.0033521676, 0.0048552044, 0.0063384644, 0.0078415012, 0.0094236452, 0.0111640036, 0.0132405676, 0.0165432932, 0.0203602156, 0.0268173408, 0.0336897788", \
               "0.000000e+00, 0.0001455100, 0.0004510810, 0.0012804880, 0.0025755270, 0.0049327890, 0.0071445410, 0.0093271910, 0.0115389430, 0.0138671030, 0.0164280790, 0.0194837890, 0.0243438230, 0.0299605090, 0.0394623120, 0.0495752570", \
               "0.000000e+00, 0.0002141210, 0.0006637751, 0.0018842648, 0.0037899417, 0.0072587019, 0.0105133411, 0.0137251561, 0.0169797953, 0.0204057313, 0.0241742609, 0.0286708019, 0.0358224433, 0.0440875139, 0.0580696152, 0.0729510247", \
               "0.000000e+00, 0.0003150840, 0.0009767604, 0.0027727392, 0.0055769868, 0.0106813476, 0.0154706244, 0.0201968844, 0.0249861612, 0.0300275052, 0.0355729836, 0.0421897476, 0.0527135532, 0.0648757956, 0.0854507808, 0.1073491188", \
               "0.000000e+00, 0.0004636520, 0.0014373212, 0.0040801376, 0.0082066404, 0.0157178028, 0.0227653132, 0.0297200932, 0.0367676036, 0.0441860356, 0.0523463108, 0.0620830028, 0.0775689796, 0.0954659468, 0.1257424224, 0.1579662364", \
               "0.000000e+00, 0.0006822740, 0.0021150494, 0.0060040112, 0.0120762498, 0.0231290886, 0.0334996534, 0.0437337634, 0.0541043282, 0.0650207122, 0.0770287346, 0.0913564886, 0.1141444402, 0.1404802166, 0.1850327088, 0.2324507518", \
               "0.000000e+00, 0.0010039800, 0.0031123380, 0.0088350240, 0.0177704460, 0.0340349220, 0.0492954180, 0.0643551180, 0.0796156140, 0.0956792940, 0.1133493420, 0.1344329220, 0.1679658540, 0.2067194820, 0.2722793760, 0.3420559860", \
               "0.000000e+00, 0.0014773800, 0.0045798780, 0.0130009440, 0.0261496260, 0.0500831820, 0.0725393580, 0.0947000580, 0.1171562340, 0.1407943140, 0.1667962020, 0.1978211820, 0.2471656740, 0.3041925420, 0.4006654560, 0.5033433660", \
               "0.000000e+00, 0.0021739900, 0.0067393690, 0.0191311120, 0.0384796230, 0.0736982610, 0.1067429090, 0.1393527590, 0.1723974070, 0.2071812470, 0.2454434710, 0.2910972610, 0.3637085270, 0.4476245410, 0.5895860880, 0.7406783930", \
               "0.000000e+00, 0.0031990800, 0.0099171480, 0.0281519040, 0.0566237160, 0.1084488120, 0.1570748280, 0.2050610280, 0.2536870440, 0.3048723240, 0.3611761320, 0.4283568120, 0.5352060840, 0.6586905720, 0.8675904960, 1.0899265560", \
               "0.000000e+00, 0.0047075100, 0.0145932810, 0.0414260880, 0.0833229270, 0.1595845890, 0.2311387410, 0.3017513910, 0.3733055430, 0.4486257030, 0.5314778790, 0.6303355890, 0.7875664230, 0.9692763090, 1.2766767120, 1.6038486570", \
               "0.000000e+00, 0.0069272100, 0.0214743510, 0.0609594480, 0.1226116170, 0.2348324190, 0.3401260110, 0.4440341610, 0.5493277530, 0.6601631130, 0.7820820090, 0.9275534190, 1.1589222330, 1.4263125390, 1.8786593520, 2.3601004470", \
               "0.000000e+00, 0.0101935000, 0.0315998500, 0.0897028000, 0.1804249500, 0.3455596500, 0.5005008500, 0.6534033500, 0.8083445500, 0.9714405500, 1.1508461500, 1.3649096500, 1.7053725500, 2.0988416500, 2.7644772000, 3.4729254500", \
               "0.000000e+00, 0.0150000000, 0.0465000000, 0.1320000000, 0.2655000000, 0.5085000000, 0.7365000000, 0.9615000000, 1.1895000000, 1.4295000000, 1.6935000000, 2.0085000000, 2.5095000000, 3.0885000000, 4.0680000000, 5.1105000000");
    }
    voltage_map("VGND", 0.000000e+00);
    voltage_map("VNB", 0.000000e+00);
    voltage_map("VPB", 1.2000000000);
    voltage_map("VPWR", 1.2000000000);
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
            capacitance : 0.0168343333;
            direction : "input";
            fall_capacitance : 0.0140525000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0168343333;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1346750000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_16x7") {
                    index_1("0.0045666000, 0.0067198500, 0.0098884000, 0.0145510000, 0.0214121000, 0.0315084000, 0.0463652000, 0.0682274000, 0.1003980000, 0.1477380000, 0.2173990000, 0.3199080000, 0.4707510000, 0.6927210000, 1.0193500000, 1.5000000000");
                    index_2("0.0140525000, 0.0204806000, 0.0298491000, 0.0435031000, 0.0634028000, 0.0924054000, 0.1346750000");
                    values("0.0597370000, 0.0725206000, 0.0907550000, 0.1169480000, 0.1547660000, 0.2095310000, 0.2890210000", \
                           "0.0609194000, 0.0737694000, 0.0920564000, 0.1182890000, 0.1561380000, 0.2109270000, 0.2904140000", \
                           "0.0628000000, 0.0757300000, 0.0940866000, 0.1203800000, 0.1582660000, 0.2130750000, 0.2925870000", \
                           "0.0657349000, 0.0787601000, 0.0972047000, 0.1235630000, 0.1614950000, 0.2163400000, 0.2958800000", \
                           "0.0702555000, 0.0833723000, 0.1019120000, 0.1283520000, 0.1663550000, 0.2212510000, 0.3008100000", \
                           "0.0770976000, 0.0903546000, 0.1089780000, 0.1355140000, 0.1735850000, 0.2285440000, 0.3081570000", \
                           "0.0864164000, 0.1004000000, 0.1195590000, 0.1461670000, 0.1843140000, 0.2393230000, 0.3189950000", \
                           "0.0990432000, 0.1138640000, 0.1340820000, 0.1618090000, 0.2002280000, 0.2552980000, 0.3350200000", \
                           "0.1166040000, 0.1322530000, 0.1535640000, 0.1828790000, 0.2231270000, 0.2789110000, 0.3586650000", \
                           "0.1401540000, 0.1573300000, 0.1803350000, 0.2111480000, 0.2537100000, 0.3123230000, 0.3936280000", \
                           "0.1719740000, 0.1911880000, 0.2162360000, 0.2499790000, 0.2949590000, 0.3568500000, 0.4423280000", \
                           "0.2131180000, 0.2357370000, 0.2647850000, 0.3018050000, 0.3512730000, 0.4171830000, 0.5073050000", \
                           "0.2674220000, 0.2936430000, 0.3278140000, 0.3714740000, 0.4265230000, 0.4989720000, 0.5957030000", \
                           "0.3393050000, 0.3708060000, 0.4104090000, 0.4616070000, 0.5268120000, 0.6088050000, 0.7148530000", \
                           "0.4318540000, 0.4714440000, 0.5202980000, 0.5803410000, 0.6566750000, 0.7536020000, 0.8749840000", \
                           "0.5514360000, 0.6011120000, 0.6625130000, 0.7377050000, 0.8284410000, 0.9415250000, 1.0852200000");
                }
                cell_rise ("delay_16x7") {
                    index_1("0.0045666000, 0.0067198500, 0.0098884000, 0.0145510000, 0.0214121000, 0.0315084000, 0.0463652000, 0.0682274000, 0.1003980000, 0.1477380000, 0.2173990000, 0.3199080000, 0.4707510000, 0.6927210000, 1.0193500000, 1.5000000000");
                    index_2("0.0140525000, 0.0204806000, 0.0298491000, 0.0435031000, 0.0634028000, 0.0924054000, 0.1346750000");
                    values("0.0461019000, 0.0563765000, 0.0711542000, 0.0925406000, 0.1235730000, 0.1686810000, 0.2343630000", \
                           "0.0481106000, 0.0584249000, 0.0732383000, 0.0946496000, 0.1257070000, 0.1708370000, 0.2365490000", \
                           "0.0510398000, 0.0614108000, 0.0762648000, 0.0977135000, 0.1287900000, 0.1739480000, 0.2396560000", \
                           "0.0553674000, 0.0657794000, 0.0806896000, 0.1021710000, 0.1332750000, 0.1784660000, 0.2442050000", \
                           "0.0617751000, 0.0722386000, 0.0871841000, 0.1087090000, 0.1398630000, 0.1850800000, 0.2508390000", \
                           "0.0708122000, 0.0818068000, 0.0968017000, 0.1183650000, 0.1495430000, 0.1947780000, 0.2605760000", \
                           "0.0827104000, 0.0946276000, 0.1107580000, 0.1326400000, 0.1638390000, 0.2090940000, 0.2748750000", \
                           "0.0986768000, 0.1116650000, 0.1292360000, 0.1528860000, 0.1849820000, 0.2302420000, 0.2960280000", \
                           "0.1208260000, 0.1348210000, 0.1538080000, 0.1796280000, 0.2143660000, 0.2615140000, 0.3272820000", \
                           "0.1504380000, 0.1665670000, 0.1876180000, 0.2153400000, 0.2532290000, 0.3042220000, 0.3733490000", \
                           "0.1911700000, 0.2091910000, 0.2332240000, 0.2646170000, 0.3053310000, 0.3608420000, 0.4356230000", \
                           "0.2453440000, 0.2676780000, 0.2950180000, 0.3306390000, 0.3771910000, 0.4371260000, 0.5183600000", \
                           "0.3167410000, 0.3447480000, 0.3791730000, 0.4206640000, 0.4732480000, 0.5420100000, 0.6301540000", \
                           "0.4122840000, 0.4467600000, 0.4897880000, 0.5420480000, 0.6046520000, 0.6821720000, 0.7834320000", \
                           "0.5421120000, 0.5841040000, 0.6366980000, 0.7018770000, 0.7805950000, 0.8743670000, 0.9884160000", \
                           "0.7144520000, 0.7701150000, 0.8353060000, 0.9146410000, 1.0124100000, 1.1300700000, 1.2693600000");
                }
                fall_transition ("delay_16x7") {
                    index_1("0.0045666000, 0.0067198500, 0.0098884000, 0.0145510000, 0.0214121000, 0.0315084000, 0.0463652000, 0.0682274000, 0.1003980000, 0.1477380000, 0.2173990000, 0.3199080000, 0.4707510000, 0.6927210000, 1.0193500000, 1.5000000000");
                    index_2("0.0140525000, 0.0204806000, 0.0298491000, 0.0435031000, 0.0634028000, 0.0924054000, 0.1346750000");
                    values("0.0499672000, 0.0656815000, 0.0884778000, 0.1215490000, 0.1696620000, 0.2396340000, 0.3414650000", \
                           "0.0500191000, 0.0657010000, 0.0885017000, 0.1215560000, 0.1696500000, 0.2395830000, 0.3415010000", \
                           "0.0500639000, 0.0657219000, 0.0885085000, 0.1215840000, 0.1696630000, 0.2396390000, 0.3415360000", \
                           "0.0500906000, 0.0657706000, 0.0885449000, 0.1216240000, 0.1696960000, 0.2396520000, 0.3415380000", \
                           "0.0503701000, 0.0658347000, 0.0885660000, 0.1216330000, 0.1696930000, 0.2396340000, 0.3415240000", \
                           "0.0515597000, 0.0666845000, 0.0889547000, 0.1216800000, 0.1696870000, 0.2396110000, 0.3414970000", \
                           "0.0539674000, 0.0689101000, 0.0906536000, 0.1227060000, 0.1699890000, 0.2396280000, 0.3414910000", \
                           "0.0571126000, 0.0724281000, 0.0942132000, 0.1256550000, 0.1719440000, 0.2404470000, 0.3414670000", \
                           "0.0613683000, 0.0771133000, 0.0995044000, 0.1312950000, 0.1767970000, 0.2439510000, 0.3432930000", \
                           "0.0685337000, 0.0840340000, 0.1065460000, 0.1392030000, 0.1854950000, 0.2515100000, 0.3490550000", \
                           "0.0787985000, 0.0950362000, 0.1178230000, 0.1500290000, 0.1972900000, 0.2648510000, 0.3608160000", \
                           "0.0932151000, 0.1104720000, 0.1342520000, 0.1676510000, 0.2142420000, 0.2824330000, 0.3808640000", \
                           "0.1122850000, 0.1319100000, 0.1577250000, 0.1923000000, 0.2411070000, 0.3086200000, 0.4074660000", \
                           "0.1389850000, 0.1605140000, 0.1892790000, 0.2278270000, 0.2778770000, 0.3490810000, 0.4471700000", \
                           "0.1771970000, 0.2010310000, 0.2324770000, 0.2746160000, 0.3309550000, 0.4043120000, 0.5073230000", \
                           "0.2284640000, 0.2574340000, 0.2934920000, 0.3392970000, 0.4013230000, 0.4833000000, 0.5900510000");
                }
                rise_transition ("delay_16x7") {
                    index_1("0.0045666000, 0.0067198500, 0.0098884000, 0.0145510000, 0.0214121000, 0.0315084000, 0.0463652000, 0.0682274000, 0.1003980000, 0.1477380000, 0.2173990000, 0.3199080000, 0.4707510000, 0.6927210000, 1.0193500000, 1.5000000000");
                    index_2("0.0140525000, 0.0204806000, 0.0298491000, 0.0435031000, 0.0634028000, 0.0924054000, 0.1346750000");
                    values("0.0417385000, 0.0557332000, 0.0761463000, 0.1058420000, 0.1491540000, 0.2123510000, 0.3043490000", \
                           "0.0417526000, 0.0557419000, 0.0761471000, 0.1058410000, 0.1491810000, 0.2123600000, 0.3043870000", \
                           "0.0417641000, 0.0557488000, 0.0761386000, 0.1058830000, 0.1491350000, 0.2123220000, 0.3043750000", \
                           "0.0417874000, 0.0557341000, 0.0761323000, 0.1058830000, 0.1492200000, 0.2123240000, 0.3043830000", \
                           "0.0426912000, 0.0562030000, 0.0762375000, 0.1058460000, 0.1491370000, 0.2123570000, 0.3043900000", \
                           "0.0449928000, 0.0579776000, 0.0774293000, 0.1063660000, 0.1492190000, 0.2123560000, 0.3043810000", \
                           "0.0488368000, 0.0618710000, 0.0806133000, 0.1086520000, 0.1504330000, 0.2125260000, 0.3043330000", \
                           "0.0537881000, 0.0674056000, 0.0867215000, 0.1138800000, 0.1543840000, 0.2148520000, 0.3048030000", \
                           "0.0601323000, 0.0747381000, 0.0949488000, 0.1230360000, 0.1624890000, 0.2211370000, 0.3088110000", \
                           "0.0701053000, 0.0842386000, 0.1055030000, 0.1352740000, 0.1763610000, 0.2336440000, 0.3187720000", \
                           "0.0843036000, 0.0996800000, 0.1204210000, 0.1506880000, 0.1943920000, 0.2543420000, 0.3378050000", \
                           "0.1045740000, 0.1207000000, 0.1435060000, 0.1737290000, 0.2172960000, 0.2808440000, 0.3684410000", \
                           "0.1330820000, 0.1511650000, 0.1747570000, 0.2076740000, 0.2521460000, 0.3148980000, 0.4071180000", \
                           "0.1713030000, 0.1925880000, 0.2196810000, 0.2542900000, 0.3025690000, 0.3676150000, 0.4575770000", \
                           "0.2245890000, 0.2488230000, 0.2805820000, 0.3206270000, 0.3710880000, 0.4413610000, 0.5361420000", \
                           "0.3018940000, 0.3275660000, 0.3635000000, 0.4101290000, 0.4689150000, 0.5425580000, 0.6446920000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
