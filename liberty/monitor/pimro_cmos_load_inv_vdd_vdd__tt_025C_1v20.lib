/* Written by pimro from its own ngspice runs (pimro library, run library-20261221T091151-2678). */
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
    lu_table_template ("delay_17x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0027217000, 0.0040380200, 0.0059909600, 0.0088884300, 0.0131872000, 0.0195651000, 0.0290275000, 0.0430663000, 0.0638948000, 0.0947969000, 0.1406440000, 0.2086650000, 0.3095840000, 0.4593110000, 0.6814510000, 1.0110300000, 1.5000000000");
        index_2("0.0141390000, 0.0205858000, 0.0299720000, 0.0436379000, 0.0635348000, 0.0925038000, 0.1346820000");
    }
    lu_table_template ("driver_waveform_17x16") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("0.0027217000, 0.0040380200, 0.0059909600, 0.0088884300, 0.0131872000, 0.0195651000, 0.0290275000, 0.0430663000, 0.0638948000, 0.0947969000, 0.1406440000, 0.2086650000, 0.3095840000, 0.4593110000, 0.6814510000, 1.0110300000, 1.5000000000");
        index_2("0.000000e+00, 0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.3000000000, 0.4000000000, 0.5000000000, 0.6000000000, 0.7000000000, 0.8000000000, 0.9000000000, 0.9500000000, 0.9800000000, 1.0000000000");
    }
    normalized_driver_waveform ("driver_waveform_17x16") {
        index_1("0.0027217000, 0.0040380200, 0.0059909600, 0.0088884300, 0.0131872000, 0.0195651000, 0.0290275000, 0.0430663000, 0.0638948000, 0.0947969000, 0.1406440000, 0.2086650000, 0.3095840000, 0.4593110000, 0.6814510000, 1.0110300000, 1.5000000000");
        index_2("0.000000e+00, 0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.3000000000, 0.4000000000, 0.5000000000, 0.6000000000, 0.7000000000, 0.8000000000, 0.9000000000, 0.9500000000, 0.9800000000, 1.0000000000");
        values("0.000000e+00, 2.721700e-05, 8.437270e-05, 0.0002395096, 0.0004817409, 0.0009226563, 0.0013363547, 0.0017446097, 0.0021583081, 0.0025937801, 0.0030727993, 0.0036443563, 0.0045534041, 0.0056039803, 0.0073812504, 0.0092728319", \
               "0.000000e+00, 4.038020e-05, 0.0001251786, 0.0003553458, 0.0007147295, 0.0013688888, 0.0019826678, 0.0025883708, 0.0032021499, 0.0038482331, 0.0045589246, 0.0054069088, 0.0067556075, 0.0083142832, 0.0109511102, 0.0137575341", \
               "0.000000e+00, 5.990960e-05, 0.0001857198, 0.0005272045, 0.0010603999, 0.0020309354, 0.0029415614, 0.0038402054, 0.0047508313, 0.0057093849, 0.0067637938, 0.0080218954, 0.0100228761, 0.0123353866, 0.0162474835, 0.0204112007", \
               "0.000000e+00, 8.888430e-05, 0.0002755413, 0.0007821818, 0.0015732521, 0.0030131778, 0.0043642191, 0.0056974836, 0.0070485250, 0.0084706738, 0.0100350375, 0.0119016078, 0.0148703434, 0.0183012774, 0.0241054222, 0.0302828810", \
               "0.000000e+00, 0.0001318720, 0.0004088032, 0.0011604736, 0.0023341344, 0.0044704608, 0.0064749152, 0.0084529952, 0.0104574496, 0.0125674016, 0.0148883488, 0.0176576608, 0.0220621856, 0.0271524448, 0.0357636864, 0.0449287904", \
               "0.000000e+00, 0.0001956510, 0.0006065181, 0.0017217288, 0.0034630227, 0.0066325689, 0.0096064641, 0.0125412291, 0.0155151243, 0.0186455403, 0.0220889979, 0.0261976689, 0.0327324123, 0.0402845409, 0.0530605512, 0.0666582957", \
               "0.000000e+00, 0.0002902750, 0.0008998525, 0.0025544200, 0.0051378675, 0.0098403225, 0.0142525025, 0.0186066275, 0.0230188075, 0.0276632075, 0.0327720475, 0.0388678225, 0.0485630075, 0.0597676225, 0.0787225800, 0.0988966925", \
               "0.000000e+00, 0.0004306630, 0.0013350553, 0.0037898344, 0.0076227351, 0.0145994757, 0.0211455533, 0.0276054983, 0.0341515759, 0.0410421839, 0.0486218527, 0.0576657757, 0.0720499199, 0.0886735117, 0.1167958056, 0.1467268841", \
               "0.000000e+00, 0.0006389480, 0.0019807388, 0.0056227424, 0.0113093796, 0.0216603372, 0.0313723468, 0.0409565668, 0.0506685764, 0.0608917444, 0.0721372292, 0.0855551372, 0.1068960004, 0.1315593932, 0.1732826976, 0.2176895836", \
               "0.000000e+00, 0.0009479690, 0.0029387039, 0.0083421272, 0.0167790513, 0.0321361491, 0.0465452779, 0.0607648129, 0.0751739417, 0.0903414457, 0.1070257001, 0.1269330491, 0.1585952137, 0.1951868171, 0.2570891928, 0.3229730383", \
               "0.000000e+00, 0.0014064400, 0.0043599640, 0.0123766720, 0.0248939880, 0.0476783160, 0.0690562040, 0.0901528040, 0.1115306920, 0.1340337320, 0.1587870760, 0.1883223160, 0.2352974120, 0.2895859960, 0.3814265280, 0.4791741080", \
               "0.000000e+00, 0.0020866500, 0.0064686150, 0.0183625200, 0.0369337050, 0.0707374350, 0.1024545150, 0.1337542650, 0.1654713450, 0.1988577450, 0.2355827850, 0.2794024350, 0.3490965450, 0.4296412350, 0.5658994800, 0.7109216550", \
               "0.000000e+00, 0.0030958400, 0.0095971040, 0.0272433920, 0.0547963680, 0.1049489760, 0.1520057440, 0.1984433440, 0.2455001120, 0.2950335520, 0.3495203360, 0.4145329760, 0.5179340320, 0.6374334560, 0.8395918080, 1.0547526880", \
               "0.000000e+00, 0.0045931100, 0.0142386410, 0.0404193680, 0.0812980470, 0.1557064290, 0.2255217010, 0.2944183510, 0.3642336230, 0.4377233830, 0.5185621190, 0.6150174290, 0.7684273030, 0.9457213490, 1.2456514320, 1.5648725770", \
               "0.000000e+00, 0.0068145100, 0.0211249810, 0.0599676880, 0.1206168270, 0.2310118890, 0.3345924410, 0.4368100910, 0.5403906430, 0.6494228030, 0.7693581790, 0.9124628890, 1.1400675230, 1.4031076090, 1.8480951120, 2.3217035570", \
               "0.000000e+00, 0.0101103000, 0.0313419300, 0.0889706400, 0.1789523100, 0.3427391700, 0.4964157300, 0.6480702300, 0.8017467900, 0.9635115900, 1.1414528700, 1.3537691700, 1.6914531900, 2.0817107700, 2.7419133600, 3.4445792100", \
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
            capacitance : 0.0168351667;
            direction : "input";
            fall_capacitance : 0.0141390667;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0168351667;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1346820000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_17x7") {
                    index_1("0.0027217000, 0.0040380200, 0.0059909600, 0.0088884300, 0.0131872000, 0.0195651000, 0.0290275000, 0.0430663000, 0.0638948000, 0.0947969000, 0.1406440000, 0.2086650000, 0.3095840000, 0.4593110000, 0.6814510000, 1.0110300000, 1.5000000000");
                    index_2("0.0141390000, 0.0205858000, 0.0299720000, 0.0436379000, 0.0635348000, 0.0925038000, 0.1346820000");
                    values("0.0312257000, 0.0376408000, 0.0469129000, 0.0603527000, 0.0798733000, 0.1082640000, 0.1495700000", \
                           "0.0322304000, 0.0386672000, 0.0479543000, 0.0614048000, 0.0809307000, 0.1093290000, 0.1506390000", \
                           "0.0337266000, 0.0401920000, 0.0494981000, 0.0629623000, 0.0825076000, 0.1109010000, 0.1522260000", \
                           "0.0359585000, 0.0424590000, 0.0517960000, 0.0652852000, 0.0848355000, 0.1132470000, 0.1545740000", \
                           "0.0392940000, 0.0458391000, 0.0552127000, 0.0687252000, 0.0883055000, 0.1167350000, 0.1580650000", \
                           "0.0441018000, 0.0508816000, 0.0603000000, 0.0738525000, 0.0934523000, 0.1219050000, 0.1632440000", \
                           "0.0505028000, 0.0577623000, 0.0677256000, 0.0814771000, 0.1011120000, 0.1295810000, 0.1709430000", \
                           "0.0591575000, 0.0669697000, 0.0776636000, 0.0922928000, 0.1125080000, 0.1410040000, 0.1823890000", \
                           "0.0710500000, 0.0796185000, 0.0910192000, 0.1067160000, 0.1282310000, 0.1579050000, 0.1994010000", \
                           "0.0870684000, 0.0966411000, 0.1094140000, 0.1262660000, 0.1492560000, 0.1808670000, 0.2243590000", \
                           "0.1086500000, 0.1198510000, 0.1340880000, 0.1530090000, 0.1780280000, 0.2116310000, 0.2580240000", \
                           "0.1368670000, 0.1504270000, 0.1675910000, 0.1890330000, 0.2169650000, 0.2539810000, 0.3032180000", \
                           "0.1747040000, 0.1907530000, 0.2113880000, 0.2374270000, 0.2697900000, 0.3109320000, 0.3654770000", \
                           "0.2255370000, 0.2453280000, 0.2696950000, 0.3008160000, 0.3399670000, 0.3884080000, 0.4490470000", \
                           "0.2920780000, 0.3176110000, 0.3485180000, 0.3857240000, 0.4322880000, 0.4907320000, 0.5629020000", \
                           "0.3793240000, 0.4122920000, 0.4522550000, 0.4998930000, 0.5564120000, 0.6257020000, 0.7125530000", \
                           "0.4941480000, 0.5367370000, 0.5882590000, 0.6497650000, 0.7224410000, 0.8075190000, 0.9104720000");
                }
                cell_rise ("delay_17x7") {
                    index_1("0.0027217000, 0.0040380200, 0.0059909600, 0.0088884300, 0.0131872000, 0.0195651000, 0.0290275000, 0.0430663000, 0.0638948000, 0.0947969000, 0.1406440000, 0.2086650000, 0.3095840000, 0.4593110000, 0.6814510000, 1.0110300000, 1.5000000000");
                    index_2("0.0141390000, 0.0205858000, 0.0299720000, 0.0436379000, 0.0635348000, 0.0925038000, 0.1346820000");
                    values("0.0490063000, 0.0596021000, 0.0747221000, 0.0964389000, 0.1277790000, 0.1731690000, 0.2390000000", \
                           "0.0501775000, 0.0607979000, 0.0759401000, 0.0976759000, 0.1290240000, 0.1744030000, 0.2402360000", \
                           "0.0519354000, 0.0625761000, 0.0777447000, 0.0994936000, 0.1308660000, 0.1762780000, 0.2421220000", \
                           "0.0545637000, 0.0652407000, 0.0804379000, 0.1022130000, 0.1336150000, 0.1790400000, 0.2448820000", \
                           "0.0585287000, 0.0692247000, 0.0844504000, 0.1062650000, 0.1376820000, 0.1831170000, 0.2490320000", \
                           "0.0645188000, 0.0752106000, 0.0904555000, 0.1122990000, 0.1437420000, 0.1892260000, 0.2551310000", \
                           "0.0735660000, 0.0842417000, 0.0994510000, 0.1213020000, 0.1527840000, 0.1982800000, 0.2642210000", \
                           "0.0856931000, 0.0972474000, 0.1130050000, 0.1347850000, 0.1662590000, 0.2117410000, 0.2777310000", \
                           "0.1019430000, 0.1145290000, 0.1315450000, 0.1547430000, 0.1864130000, 0.2318820000, 0.2978320000", \
                           "0.1243390000, 0.1377850000, 0.1563330000, 0.1815160000, 0.2155810000, 0.2619270000, 0.3277750000", \
                           "0.1550180000, 0.1701940000, 0.1900930000, 0.2173250000, 0.2544660000, 0.3045230000, 0.3725470000", \
                           "0.1965890000, 0.2138110000, 0.2367680000, 0.2667250000, 0.3066180000, 0.3612440000, 0.4348030000", \
                           "0.2539020000, 0.2739160000, 0.2996530000, 0.3340650000, 0.3789890000, 0.4376360000, 0.5178140000", \
                           "0.3295690000, 0.3549470000, 0.3865110000, 0.4255110000, 0.4767510000, 0.5436940000, 0.6301080000", \
                           "0.4305600000, 0.4622190000, 0.5020320000, 0.5510770000, 0.6105240000, 0.6864190000, 0.7856740000", \
                           "0.5677990000, 0.6063830000, 0.6557590000, 0.7173150000, 0.7924970000, 0.8827870000, 0.9948910000", \
                           "0.7545540000, 0.8036440000, 0.8635370000, 0.9393540000, 1.0333900000, 1.1474300000, 1.2832600000");
                }
                fall_transition ("delay_17x7") {
                    index_1("0.0027217000, 0.0040380200, 0.0059909600, 0.0088884300, 0.0131872000, 0.0195651000, 0.0290275000, 0.0430663000, 0.0638948000, 0.0947969000, 0.1406440000, 0.2086650000, 0.3095840000, 0.4593110000, 0.6814510000, 1.0110300000, 1.5000000000");
                    index_2("0.0141390000, 0.0205858000, 0.0299720000, 0.0436379000, 0.0635348000, 0.0925038000, 0.1346820000");
                    values("0.0256473000, 0.0339746000, 0.0461078000, 0.0637627000, 0.0894724000, 0.1269300000, 0.1814330000", \
                           "0.0256417000, 0.0339731000, 0.0461057000, 0.0637654000, 0.0894633000, 0.1269310000, 0.1814320000", \
                           "0.0256492000, 0.0339729000, 0.0461028000, 0.0637547000, 0.0894864000, 0.1268980000, 0.1814410000", \
                           "0.0256404000, 0.0339742000, 0.0461034000, 0.0637654000, 0.0894728000, 0.1269010000, 0.1814240000", \
                           "0.0259359000, 0.0341041000, 0.0461077000, 0.0637559000, 0.0894714000, 0.1269250000, 0.1814270000", \
                           "0.0268831000, 0.0348430000, 0.0466036000, 0.0639433000, 0.0894812000, 0.1269230000, 0.1814340000", \
                           "0.0285627000, 0.0365916000, 0.0480585000, 0.0649874000, 0.0900510000, 0.1270090000, 0.1814390000", \
                           "0.0308204000, 0.0390895000, 0.0508400000, 0.0674990000, 0.0919716000, 0.1281800000, 0.1817250000", \
                           "0.0339049000, 0.0424472000, 0.0547008000, 0.0718124000, 0.0959920000, 0.1314440000, 0.1838310000", \
                           "0.0389754000, 0.0476147000, 0.0597911000, 0.0775750000, 0.1026170000, 0.1378370000, 0.1890500000", \
                           "0.0461580000, 0.0553286000, 0.0679501000, 0.0856487000, 0.1111910000, 0.1477510000, 0.1991020000", \
                           "0.0562619000, 0.0662593000, 0.0796121000, 0.0983381000, 0.1237250000, 0.1605610000, 0.2138350000", \
                           "0.0698795000, 0.0812554000, 0.0962467000, 0.1156510000, 0.1429830000, 0.1803280000, 0.2332790000", \
                           "0.0887450000, 0.1013710000, 0.1184030000, 0.1405090000, 0.1690580000, 0.2086970000, 0.2632440000", \
                           "0.1166680000, 0.1305050000, 0.1488740000, 0.1735310000, 0.2061930000, 0.2477030000, 0.3052390000", \
                           "0.1557290000, 0.1722050000, 0.1926470000, 0.2192830000, 0.2553230000, 0.3032280000, 0.3645840000", \
                           "0.2116580000, 0.2302610000, 0.2547590000, 0.2854050000, 0.3235340000, 0.3762060000, 0.4449740000");
                }
                rise_transition ("delay_17x7") {
                    index_1("0.0027217000, 0.0040380200, 0.0059909600, 0.0088884300, 0.0131872000, 0.0195651000, 0.0290275000, 0.0430663000, 0.0638948000, 0.0947969000, 0.1406440000, 0.2086650000, 0.3095840000, 0.4593110000, 0.6814510000, 1.0110300000, 1.5000000000");
                    index_2("0.0141390000, 0.0205858000, 0.0299720000, 0.0436379000, 0.0635348000, 0.0925038000, 0.1346820000");
                    values("0.0468458000, 0.0608162000, 0.0812122000, 0.1109690000, 0.1542620000, 0.2173200000, 0.3092580000", \
                           "0.0468516000, 0.0608198000, 0.0812253000, 0.1109430000, 0.1542100000, 0.2173020000, 0.3092420000", \
                           "0.0468426000, 0.0607902000, 0.0811885000, 0.1109730000, 0.1542020000, 0.2173470000, 0.3092580000", \
                           "0.0468068000, 0.0608021000, 0.0812215000, 0.1109650000, 0.1542630000, 0.2173830000, 0.3092520000", \
                           "0.0467368000, 0.0607609000, 0.0811597000, 0.1109540000, 0.1542740000, 0.2172890000, 0.3091870000", \
                           "0.0470940000, 0.0608158000, 0.0811329000, 0.1108850000, 0.1542600000, 0.2173940000, 0.3092560000", \
                           "0.0487102000, 0.0619837000, 0.0817504000, 0.1110240000, 0.1542650000, 0.2173500000, 0.3092420000", \
                           "0.0523608000, 0.0651708000, 0.0842387000, 0.1126370000, 0.1548850000, 0.2173010000, 0.3091330000", \
                           "0.0569877000, 0.0705298000, 0.0895923000, 0.1170260000, 0.1579740000, 0.2189410000, 0.3093090000", \
                           "0.0632180000, 0.0776742000, 0.0975802000, 0.1255130000, 0.1652440000, 0.2243720000, 0.3125100000", \
                           "0.0716261000, 0.0865885000, 0.1080780000, 0.1374670000, 0.1783960000, 0.2358230000, 0.3212760000", \
                           "0.0850494000, 0.1004750000, 0.1216700000, 0.1527800000, 0.1960660000, 0.2557850000, 0.3390910000", \
                           "0.1039220000, 0.1205990000, 0.1434650000, 0.1739780000, 0.2185750000, 0.2820930000, 0.3691070000", \
                           "0.1317000000, 0.1496040000, 0.1738120000, 0.2072230000, 0.2519390000, 0.3156090000, 0.4080090000", \
                           "0.1680350000, 0.1903120000, 0.2177560000, 0.2528460000, 0.3016780000, 0.3669780000, 0.4583500000", \
                           "0.2185030000, 0.2445760000, 0.2776200000, 0.3185320000, 0.3699120000, 0.4407300000, 0.5362120000", \
                           "0.2910690000, 0.3207940000, 0.3590340000, 0.4077420000, 0.4681410000, 0.5427710000, 0.6456460000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
