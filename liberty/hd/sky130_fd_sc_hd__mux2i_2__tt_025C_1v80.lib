/* Written by pimro from its own ngspice runs (pimro library, run library-20261219T230003-13368). */
library ("sky130_fd_sc_hd__mux2i_2__tt_025C_1v80") {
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
    cell ("sky130_fd_sc_hd__mux2i_2") {
        leakage_power () {
            value : 0.0006648938;
            when : "!A0&!A1&!S";
        }
        leakage_power () {
            value : 0.0031680306;
            when : "!A0&!A1&S";
        }
        leakage_power () {
            value : 0.0009537991;
            when : "!A0&A1&!S";
        }
        leakage_power () {
            value : 0.0083970299;
            when : "!A0&A1&S";
        }
        leakage_power () {
            value : 0.0058942098;
            when : "A0&!A1&!S";
        }
        leakage_power () {
            value : 0.0034570260;
            when : "A0&!A1&S";
        }
        leakage_power () {
            value : 0.0110368386;
            when : "A0&A1&!S";
        }
        leakage_power () {
            value : 0.0135394189;
            when : "A0&A1&S";
        }
        area : 13.7632000000;
        cell_leakage_power : 0.0058889058;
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
        pin ("A0") {
            capacitance : 0.0048242944;
            direction : "input";
            fall_capacitance : 0.0048232889;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0048242944;
        }
        pin ("A1") {
            capacitance : 0.0047363000;
            direction : "input";
            fall_capacitance : 0.0047363000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0047341278;
        }
        pin ("S") {
            capacitance : 0.0069808889;
            direction : "input";
            fall_capacitance : 0.0069436111;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0069808889;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A0&!S) | (!A1&S)";
            max_capacitance : 0.1250000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0317635000, 0.0332816000, 0.0362571000, 0.0420420000, 0.0532395000, 0.0749829000, 0.1175780000, 0.2017300000, 0.3688350000", \
                           "0.0347640000, 0.0362884000, 0.0392763000, 0.0450870000, 0.0563266000, 0.0781212000, 0.1207620000, 0.2049430000, 0.3720720000", \
                           "0.0404155000, 0.0419308000, 0.0449128000, 0.0507309000, 0.0620032000, 0.0838565000, 0.1265610000, 0.2107920000, 0.3779500000", \
                           "0.0513277000, 0.0528765000, 0.0558526000, 0.0615114000, 0.0726265000, 0.0944945000, 0.1372650000, 0.2215620000, 0.3887670000", \
                           "0.0659968000, 0.0681673000, 0.0722081000, 0.0796411000, 0.0925595000, 0.1145950000, 0.1572880000, 0.2416280000, 0.4088780000", \
                           "0.0825089000, 0.0854170000, 0.0909995000, 0.1012390000, 0.1190820000, 0.1485070000, 0.1952330000, 0.2793260000, 0.4465180000", \
                           "0.0981008000, 0.1021560000, 0.1098730000, 0.1240630000, 0.1488710000, 0.1897910000, 0.2537350000, 0.3505400000, 0.5173300000", \
                           "0.1065120000, 0.1120980000, 0.1227850000, 0.1424550000, 0.1769490000, 0.2339590000, 0.3228990000, 0.4554720000, 0.6509560000", \
                           "0.0936381000, 0.1013760000, 0.1161310000, 0.1433570000, 0.1912260000, 0.2706080000, 0.3948090000, 0.5797290000, 0.8470570000");
                }
                cell_rise ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0846298000, 0.0886595000, 0.0966215000, 0.1122890000, 0.1430360000, 0.2034820000, 0.3228610000, 0.5597840000, 1.0313700000", \
                           "0.0866796000, 0.0907423000, 0.0987747000, 0.1145740000, 0.1455410000, 0.2062620000, 0.3259210000, 0.5630930000, 1.0348200000", \
                           "0.0915045000, 0.0955727000, 0.1036410000, 0.1195200000, 0.1506820000, 0.2117390000, 0.3318000000, 0.5693050000, 1.0413000000", \
                           "0.1023730000, 0.1064450000, 0.1144300000, 0.1302740000, 0.1614650000, 0.2227240000, 0.3432030000, 0.5811870000, 1.0535500000", \
                           "0.1253290000, 0.1293560000, 0.1372420000, 0.1528750000, 0.1836630000, 0.2447770000, 0.3654010000, 0.6038320000, 1.0767000000", \
                           "0.1695950000, 0.1739200000, 0.1823830000, 0.1980060000, 0.2282790000, 0.2885020000, 0.4086940000, 0.6471640000, 1.1204700000", \
                           "0.2348680000, 0.2408940000, 0.2523300000, 0.2735120000, 0.3109670000, 0.3739960000, 0.4929790000, 0.7305630000, 1.2036600000", \
                           "0.3284610000, 0.3366620000, 0.3523370000, 0.3813420000, 0.4326000000, 0.5181810000, 0.6538680000, 0.8901660000, 1.3617600000", \
                           "0.4656120000, 0.4765970000, 0.4976930000, 0.5369960000, 0.6069390000, 0.7242280000, 0.9095620000, 1.1916200000, 1.6620700000");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0268555000, 0.0286478000, 0.0322153000, 0.0393170000, 0.0534470000, 0.0816057000, 0.1377450000, 0.2496360000, 0.4726500000", \
                           "0.0268366000, 0.0286357000, 0.0322184000, 0.0393285000, 0.0534618000, 0.0816133000, 0.1377490000, 0.2496390000, 0.4726530000", \
                           "0.0266563000, 0.0284210000, 0.0320384000, 0.0392265000, 0.0534594000, 0.0816240000, 0.1377590000, 0.2496510000, 0.4726590000", \
                           "0.0300125000, 0.0315229000, 0.0346478000, 0.0408562000, 0.0540922000, 0.0816343000, 0.1377950000, 0.2496910000, 0.4726830000", \
                           "0.0400274000, 0.0417735000, 0.0449905000, 0.0510971000, 0.0620868000, 0.0863667000, 0.1385410000, 0.2498110000, 0.4727650000", \
                           "0.0558055000, 0.0580216000, 0.0621821000, 0.0697868000, 0.0834934000, 0.1066110000, 0.1512410000, 0.2525120000, 0.4729970000", \
                           "0.0808394000, 0.0837955000, 0.0894237000, 0.0995667000, 0.1171250000, 0.1463140000, 0.1941780000, 0.2806890000, 0.4791510000", \
                           "0.1191070000, 0.1232890000, 0.1311270000, 0.1451850000, 0.1691600000, 0.2078690000, 0.2682690000, 0.3637390000, 0.5334360000", \
                           "0.1777680000, 0.1836870000, 0.1947470000, 0.2145160000, 0.2479360000, 0.3011410000, 0.3821730000, 0.5037610000, 0.6914760000");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0796876000, 0.0849181000, 0.0953305000, 0.1160500000, 0.1572540000, 0.2392290000, 0.4023560000, 0.7272440000, 1.3746400000", \
                           "0.0796979000, 0.0849256000, 0.0953398000, 0.1160540000, 0.1572640000, 0.2392280000, 0.4023530000, 0.7272490000, 1.3746400000", \
                           "0.0797186000, 0.0849600000, 0.0953546000, 0.1160840000, 0.1572800000, 0.2392400000, 0.4023640000, 0.7272510000, 1.3746500000", \
                           "0.0797938000, 0.0849891000, 0.0954781000, 0.1161850000, 0.1573560000, 0.2392670000, 0.4023900000, 0.7272620000, 1.3746500000", \
                           "0.0816230000, 0.0865648000, 0.0963578000, 0.1162630000, 0.1575230000, 0.2393990000, 0.4024700000, 0.7273100000, 1.3746600000", \
                           "0.0972567000, 0.1012100000, 0.1094880000, 0.1266650000, 0.1631790000, 0.2406140000, 0.4028100000, 0.7274730000, 1.3747600000", \
                           "0.1302070000, 0.1353530000, 0.1450540000, 0.1630290000, 0.1941820000, 0.2612430000, 0.4089660000, 0.7280650000, 1.3750800000", \
                           "0.1792410000, 0.1858650000, 0.1984050000, 0.2214690000, 0.2618820000, 0.3303470000, 0.4552360000, 0.7419240000, 1.3756400000", \
                           "0.2496590000, 0.2588470000, 0.2761750000, 0.3076040000, 0.3618040000, 0.4501970000, 0.5917810000, 0.8378950000, 1.4028600000");
                }
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0326497000, 0.0341815000, 0.0371810000, 0.0430033000, 0.0542488000, 0.0760360000, 0.1186530000, 0.2028130000, 0.3699230000", \
                           "0.0355972000, 0.0371369000, 0.0401506000, 0.0460003000, 0.0572884000, 0.0791286000, 0.1217940000, 0.2059810000, 0.3731220000", \
                           "0.0411540000, 0.0426939000, 0.0457072000, 0.0515723000, 0.0629024000, 0.0848044000, 0.1275360000, 0.2117750000, 0.3789410000", \
                           "0.0520575000, 0.0536079000, 0.0565352000, 0.0622441000, 0.0734435000, 0.0953821000, 0.1381850000, 0.2224900000, 0.3897010000", \
                           "0.0669560000, 0.0690694000, 0.0730949000, 0.0804774000, 0.0933583000, 0.1153990000, 0.1581640000, 0.2425140000, 0.4097660000", \
                           "0.0837819000, 0.0866921000, 0.0922236000, 0.1023780000, 0.1201160000, 0.1494200000, 0.1960460000, 0.2801950000, 0.4473780000", \
                           "0.0999293000, 0.1039450000, 0.1115860000, 0.1256460000, 0.1502690000, 0.1909550000, 0.2546060000, 0.3513960000, 0.5181890000", \
                           "0.1090160000, 0.1145830000, 0.1251490000, 0.1446550000, 0.1789050000, 0.2355970000, 0.3242250000, 0.4566490000, 0.6518310000", \
                           "0.0971086000, 0.1047670000, 0.1193760000, 0.1463710000, 0.1939040000, 0.2728650000, 0.3965730000, 0.5811260000, 0.8476370000");
                }
                cell_rise ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0829654000, 0.0870013000, 0.0949731000, 0.1106540000, 0.1414110000, 0.2018460000, 0.3212100000, 0.5581230000, 1.0297000000", \
                           "0.0850747000, 0.0891433000, 0.0971862000, 0.1130020000, 0.1439860000, 0.2047190000, 0.3243750000, 0.5615210000, 1.0332400000", \
                           "0.0899607000, 0.0940421000, 0.1021100000, 0.1180110000, 0.1491850000, 0.2102580000, 0.3303260000, 0.5678280000, 1.0398000000", \
                           "0.1009420000, 0.1049560000, 0.1129760000, 0.1288220000, 0.1600100000, 0.2212830000, 0.3417720000, 0.5797610000, 1.0521300000", \
                           "0.1239700000, 0.1279860000, 0.1358680000, 0.1514790000, 0.1822460000, 0.2433560000, 0.3639860000, 0.6024290000, 1.0753000000", \
                           "0.1680550000, 0.1725040000, 0.1810620000, 0.1967260000, 0.2269010000, 0.2871000000, 0.4072850000, 0.6457590000, 1.1191000000", \
                           "0.2326710000, 0.2386950000, 0.2502880000, 0.2716970000, 0.3093120000, 0.3726350000, 0.4915600000, 0.7291430000, 1.2022600000", \
                           "0.3251620000, 0.3334480000, 0.3492890000, 0.3785780000, 0.4302050000, 0.5161180000, 0.6523360000, 0.8887540000, 1.3603400000", \
                           "0.4609700000, 0.4720820000, 0.4934100000, 0.5330350000, 0.6034670000, 0.7213650000, 0.9074020000, 1.1901300000, 1.6606400000");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0276306000, 0.0294156000, 0.0329675000, 0.0400319000, 0.0541051000, 0.0821703000, 0.1381990000, 0.2500180000, 0.4730100000", \
                           "0.0276210000, 0.0293970000, 0.0329664000, 0.0400471000, 0.0541207000, 0.0821795000, 0.1382060000, 0.2500180000, 0.4730130000", \
                           "0.0273921000, 0.0291596000, 0.0327358000, 0.0399785000, 0.0541413000, 0.0822192000, 0.1382300000, 0.2500250000, 0.4730150000", \
                           "0.0305065000, 0.0319577000, 0.0351635000, 0.0414509000, 0.0547486000, 0.0822187000, 0.1383060000, 0.2500690000, 0.4730400000", \
                           "0.0404593000, 0.0421874000, 0.0453974000, 0.0514225000, 0.0624633000, 0.0868308000, 0.1390650000, 0.2502350000, 0.4731210000", \
                           "0.0562446000, 0.0584218000, 0.0625422000, 0.0701588000, 0.0838509000, 0.1069260000, 0.1515770000, 0.2529860000, 0.4733840000", \
                           "0.0814010000, 0.0843210000, 0.0899216000, 0.0999993000, 0.1175410000, 0.1468050000, 0.1943060000, 0.2810110000, 0.4795460000", \
                           "0.1198760000, 0.1240330000, 0.1318220000, 0.1457960000, 0.1696290000, 0.2082630000, 0.2684470000, 0.3634160000, 0.5337680000", \
                           "0.1788160000, 0.1846850000, 0.1956610000, 0.2153310000, 0.2486000000, 0.3016600000, 0.3823600000, 0.5039300000, 0.6921270000");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0779160000, 0.0831495000, 0.0935654000, 0.1142880000, 0.1554900000, 0.2374380000, 0.4005380000, 0.7253910000, 1.3727400000", \
                           "0.0779138000, 0.0831500000, 0.0935664000, 0.1142930000, 0.1554920000, 0.2374400000, 0.4005390000, 0.7253900000, 1.3727400000", \
                           "0.0779158000, 0.0831668000, 0.0935827000, 0.1143130000, 0.1555040000, 0.2374540000, 0.4005480000, 0.7253980000, 1.3727500000", \
                           "0.0779270000, 0.0831746000, 0.0936033000, 0.1143520000, 0.1555410000, 0.2375010000, 0.4005720000, 0.7254100000, 1.3727500000", \
                           "0.0800314000, 0.0848853000, 0.0945509000, 0.1143150000, 0.1556950000, 0.2376080000, 0.4006670000, 0.7254620000, 1.3727700000", \
                           "0.0958317000, 0.0999085000, 0.1081350000, 0.1251940000, 0.1614630000, 0.2387630000, 0.4009710000, 0.7255980000, 1.3728600000", \
                           "0.1289670000, 0.1339770000, 0.1437150000, 0.1618330000, 0.1930580000, 0.2596920000, 0.4071650000, 0.7262540000, 1.3732000000", \
                           "0.1777710000, 0.1843770000, 0.1970480000, 0.2201710000, 0.2605320000, 0.3293860000, 0.4544900000, 0.7402990000, 1.3738900000", \
                           "0.2476850000, 0.2569310000, 0.2743760000, 0.3059740000, 0.3603770000, 0.4491890000, 0.5904030000, 0.8365430000, 1.4012700000");
                }
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0359668000, 0.0374427000, 0.0403512000, 0.0460503000, 0.0571708000, 0.0788559000, 0.1213960000, 0.2055030000, 0.3725830000", \
                           "0.0389755000, 0.0404543000, 0.0433669000, 0.0490731000, 0.0602012000, 0.0818953000, 0.1244420000, 0.2085470000, 0.3756380000", \
                           "0.0441889000, 0.0456697000, 0.0485817000, 0.0542940000, 0.0654395000, 0.0871555000, 0.1297220000, 0.2138400000, 0.3809310000", \
                           "0.0533228000, 0.0548629000, 0.0578127000, 0.0635182000, 0.0746576000, 0.0964018000, 0.1390280000, 0.2231840000, 0.3902960000", \
                           "0.0668488000, 0.0686767000, 0.0721847000, 0.0788008000, 0.0910281000, 0.1133650000, 0.1561250000, 0.2403960000, 0.4075760000", \
                           "0.0843285000, 0.0867507000, 0.0913525000, 0.0999102000, 0.1151530000, 0.1415470000, 0.1874970000, 0.2722670000, 0.4396880000", \
                           "0.1028960000, 0.1062690000, 0.1127150000, 0.1246310000, 0.1455150000, 0.1804200000, 0.2368330000, 0.3309450000, 0.4998550000", \
                           "0.1160230000, 0.1208710000, 0.1301100000, 0.1471190000, 0.1767440000, 0.2257670000, 0.3026730000, 0.4204770000, 0.6104550000", \
                           "0.1097170000, 0.1167260000, 0.1300810000, 0.1545270000, 0.1970290000, 0.2670790000, 0.3761550000, 0.5375840000, 0.7765920000");
                }
                cell_rise ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0953133000, 0.0991681000, 0.1068310000, 0.1220450000, 0.1522400000, 0.2121710000, 0.3311500000, 0.5678110000, 1.0392400000", \
                           "0.0986073000, 0.1024850000, 0.1101940000, 0.1254840000, 0.1557860000, 0.2158300000, 0.3349130000, 0.5716640000, 1.0431400000", \
                           "0.1053900000, 0.1092870000, 0.1170280000, 0.1323850000, 0.1628000000, 0.2230020000, 0.3422490000, 0.5791180000, 1.0506900000", \
                           "0.1180430000, 0.1219630000, 0.1296730000, 0.1450430000, 0.1755160000, 0.2358290000, 0.3552620000, 0.5923210000, 1.0640200000", \
                           "0.1408120000, 0.1446650000, 0.1523590000, 0.1676650000, 0.1980350000, 0.2582970000, 0.3778180000, 0.6150710000, 1.0869600000", \
                           "0.1810460000, 0.1851570000, 0.1934380000, 0.2088530000, 0.2391480000, 0.2992060000, 0.4187570000, 0.6561210000, 1.1282400000", \
                           "0.2430240000, 0.2482130000, 0.2580310000, 0.2767950000, 0.3117600000, 0.3753990000, 0.4948430000, 0.7323940000, 1.2046800000", \
                           "0.3354960000, 0.3423270000, 0.3555030000, 0.3800490000, 0.4243270000, 0.5020170000, 0.6356850000, 0.8751370000, 1.3477900000", \
                           "0.4701370000, 0.4797520000, 0.4981380000, 0.5322070000, 0.5928140000, 0.6955780000, 0.8632110000, 1.1378100000, 1.6165900000");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0270950000, 0.0289072000, 0.0325098000, 0.0396684000, 0.0538851000, 0.0821290000, 0.1382240000, 0.2500260000, 0.4730150000", \
                           "0.0271008000, 0.0289090000, 0.0325185000, 0.0396803000, 0.0538962000, 0.0821378000, 0.1382320000, 0.2500250000, 0.4730170000", \
                           "0.0271214000, 0.0289298000, 0.0324732000, 0.0396781000, 0.0539135000, 0.0821595000, 0.1382520000, 0.2500380000, 0.4730210000", \
                           "0.0287526000, 0.0305550000, 0.0338723000, 0.0406907000, 0.0545536000, 0.0822216000, 0.1383420000, 0.2500690000, 0.4730430000", \
                           "0.0352324000, 0.0369050000, 0.0401138000, 0.0464570000, 0.0590273000, 0.0853482000, 0.1392040000, 0.2502410000, 0.4731100000", \
                           "0.0478835000, 0.0496559000, 0.0532843000, 0.0600368000, 0.0731880000, 0.0977292000, 0.1468520000, 0.2527560000, 0.4734170000", \
                           "0.0694175000, 0.0716909000, 0.0760981000, 0.0843047000, 0.0993979000, 0.1262170000, 0.1745410000, 0.2700430000, 0.4788360000", \
                           "0.1040490000, 0.1070880000, 0.1129320000, 0.1236930000, 0.1428440000, 0.1752780000, 0.2292780000, 0.3251580000, 0.5132170000", \
                           "0.1590810000, 0.1632720000, 0.1712240000, 0.1858440000, 0.2115280000, 0.2537500000, 0.3213270000, 0.4291100000, 0.6179660000");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0787986000, 0.0840328000, 0.0944625000, 0.1152470000, 0.1566670000, 0.2390050000, 0.4023990000, 0.7273380000, 1.3747200000", \
                           "0.0788044000, 0.0840439000, 0.0944701000, 0.1152570000, 0.1566800000, 0.2390090000, 0.4023970000, 0.7273440000, 1.3747200000", \
                           "0.0788431000, 0.0840640000, 0.0945065000, 0.1152830000, 0.1567010000, 0.2390260000, 0.4024070000, 0.7273440000, 1.3747300000", \
                           "0.0789435000, 0.0841157000, 0.0946064000, 0.1153720000, 0.1567420000, 0.2390410000, 0.4024220000, 0.7273580000, 1.3747300000", \
                           "0.0796416000, 0.0846745000, 0.0950309000, 0.1155500000, 0.1568920000, 0.2390880000, 0.4025100000, 0.7273780000, 1.3747500000", \
                           "0.0880266000, 0.0926084000, 0.1020940000, 0.1210320000, 0.1602900000, 0.2399730000, 0.4027620000, 0.7275180000, 1.3748400000", \
                           "0.1103360000, 0.1151430000, 0.1245070000, 0.1429660000, 0.1785910000, 0.2530920000, 0.4075880000, 0.7278390000, 1.3749900000", \
                           "0.1512770000, 0.1565730000, 0.1669960000, 0.1871280000, 0.2252340000, 0.2976470000, 0.4385890000, 0.7399470000, 1.3762100000", \
                           "0.2195550000, 0.2261170000, 0.2388880000, 0.2630020000, 0.3071860000, 0.3865750000, 0.5309860000, 0.8019960000, 1.3996800000");
                }
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.1118460000, 0.1135000000, 0.1167170000, 0.1229000000, 0.1346500000, 0.1569620000, 0.1999070000, 0.2841500000, 0.4512670000", \
                           "0.1150960000, 0.1167510000, 0.1199710000, 0.1261560000, 0.1379090000, 0.1602210000, 0.2031650000, 0.2874050000, 0.4545260000", \
                           "0.1217820000, 0.1234500000, 0.1266710000, 0.1328590000, 0.1446170000, 0.1669340000, 0.2098770000, 0.2941150000, 0.4612340000", \
                           "0.1351930000, 0.1369000000, 0.1401040000, 0.1463490000, 0.1581220000, 0.1804490000, 0.2233930000, 0.3076320000, 0.4747500000", \
                           "0.1616470000, 0.1633200000, 0.1665480000, 0.1727920000, 0.1844860000, 0.2069430000, 0.2500240000, 0.3342930000, 0.5014150000", \
                           "0.2089610000, 0.2106410000, 0.2139740000, 0.2203530000, 0.2319990000, 0.2542430000, 0.2974440000, 0.3818000000, 0.5490160000", \
                           "0.2809990000, 0.2828930000, 0.2863900000, 0.2930860000, 0.3055180000, 0.3279040000, 0.3710690000, 0.4559560000, 0.6236480000", \
                           "0.3849990000, 0.3871470000, 0.3909530000, 0.3982800000, 0.4116470000, 0.4352550000, 0.4789770000, 0.5639010000, 0.7321750000", \
                           "0.5352070000, 0.5376070000, 0.5423510000, 0.5509080000, 0.5659000000, 0.5920550000, 0.6377500000, 0.7235200000, 0.8921270000");
                }
                cell_rise ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.1289430000, 0.1328880000, 0.1407020000, 0.1561380000, 0.1865720000, 0.2466550000, 0.3656990000, 0.6023590000, 1.0737300000", \
                           "0.1320400000, 0.1359870000, 0.1438060000, 0.1592480000, 0.1896940000, 0.2497910000, 0.3688460000, 0.6055280000, 1.0769500000", \
                           "0.1378390000, 0.1417870000, 0.1496070000, 0.1650610000, 0.1955330000, 0.2556770000, 0.3747770000, 0.6114910000, 1.0829300000", \
                           "0.1487610000, 0.1527010000, 0.1605190000, 0.1759970000, 0.2065110000, 0.2667370000, 0.3859270000, 0.6227110000, 1.0942000000", \
                           "0.1657400000, 0.1697930000, 0.1775640000, 0.1930380000, 0.2236390000, 0.2839540000, 0.4032750000, 0.6402290000, 1.1118300000", \
                           "0.1878650000, 0.1918690000, 0.1996730000, 0.2151570000, 0.2452800000, 0.3054480000, 0.4248670000, 0.6619280000, 1.1336300000", \
                           "0.2130820000, 0.2169330000, 0.2247880000, 0.2402740000, 0.2702070000, 0.3299620000, 0.4494090000, 0.6865590000, 1.1583300000", \
                           "0.2368390000, 0.2408760000, 0.2486980000, 0.2642020000, 0.2943860000, 0.3540790000, 0.4727120000, 0.7100060000, 1.1819200000", \
                           "0.2483530000, 0.2523930000, 0.2604920000, 0.2761910000, 0.3069780000, 0.3667000000, 0.4851320000, 0.7217270000, 1.1932300000");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0306638000, 0.0324016000, 0.0358577000, 0.0427230000, 0.0563748000, 0.0837030000, 0.1388030000, 0.2499220000, 0.4726720000", \
                           "0.0307074000, 0.0324367000, 0.0358809000, 0.0427491000, 0.0563951000, 0.0837131000, 0.1388050000, 0.2499240000, 0.4726800000", \
                           "0.0308647000, 0.0326134000, 0.0360214000, 0.0428667000, 0.0564539000, 0.0837545000, 0.1388280000, 0.2499350000, 0.4726840000", \
                           "0.0314296000, 0.0329182000, 0.0363731000, 0.0431110000, 0.0567572000, 0.0838857000, 0.1389110000, 0.2499650000, 0.4727080000", \
                           "0.0317700000, 0.0333409000, 0.0367438000, 0.0434623000, 0.0571580000, 0.0843406000, 0.1392330000, 0.2501170000, 0.4727810000", \
                           "0.0322398000, 0.0339546000, 0.0371882000, 0.0440109000, 0.0574743000, 0.0846357000, 0.1395050000, 0.2506140000, 0.4729090000", \
                           "0.0358384000, 0.0374656000, 0.0403384000, 0.0466709000, 0.0599802000, 0.0865940000, 0.1408960000, 0.2517230000, 0.4741240000", \
                           "0.0414388000, 0.0430371000, 0.0458970000, 0.0520724000, 0.0653424000, 0.0907657000, 0.1439540000, 0.2529430000, 0.4751020000", \
                           "0.0508358000, 0.0527087000, 0.0559536000, 0.0619456000, 0.0744109000, 0.0993525000, 0.1498820000, 0.2561460000, 0.4764660000");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0780231000, 0.0832394000, 0.0936298000, 0.1143180000, 0.1554900000, 0.2374150000, 0.4004880000, 0.7252930000, 1.3725600000", \
                           "0.0780341000, 0.0832565000, 0.0936443000, 0.1143370000, 0.1555130000, 0.2374470000, 0.4005400000, 0.7253820000, 1.3727200000", \
                           "0.0780746000, 0.0832761000, 0.0936775000, 0.1143590000, 0.1555240000, 0.2374580000, 0.4005550000, 0.7254050000, 1.3727500000", \
                           "0.0781947000, 0.0833873000, 0.0937541000, 0.1144170000, 0.1555610000, 0.2375070000, 0.4005800000, 0.7254180000, 1.3727600000", \
                           "0.0786740000, 0.0838762000, 0.0940972000, 0.1147410000, 0.1557850000, 0.2376600000, 0.4006580000, 0.7254630000, 1.3727700000", \
                           "0.0788708000, 0.0838874000, 0.0944085000, 0.1148810000, 0.1563660000, 0.2382660000, 0.4009400000, 0.7256340000, 1.3728700000", \
                           "0.0794699000, 0.0845021000, 0.0948433000, 0.1151800000, 0.1563690000, 0.2384370000, 0.4020930000, 0.7261350000, 1.3730600000", \
                           "0.0811975000, 0.0861811000, 0.0961348000, 0.1162770000, 0.1571920000, 0.2395460000, 0.4029690000, 0.7284070000, 1.3744100000", \
                           "0.0853903000, 0.0901440000, 0.0997887000, 0.1191220000, 0.1593050000, 0.2401960000, 0.4046140000, 0.7301770000, 1.3766400000");
                }
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
