/* Written by pimro from its own ngspice runs (pimro library, run library-20261220T023149-1968). */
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
            capacitance : 0.0048248889;
            direction : "input";
            fall_capacitance : 0.0048197333;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0048248889;
        }
        pin ("A1") {
            capacitance : 0.0047327278;
            direction : "input";
            fall_capacitance : 0.0047322667;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0047327278;
        }
        pin ("S") {
            capacitance : 0.0069648333;
            direction : "input";
            fall_capacitance : 0.0069415556;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0069648333;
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
                    values("0.0317630000, 0.0332817000, 0.0362565000, 0.0420416000, 0.0532401000, 0.0749836000, 0.1175790000, 0.2017270000, 0.3688330000", \
                           "0.0347640000, 0.0362879000, 0.0392760000, 0.0450902000, 0.0563313000, 0.0781214000, 0.1207630000, 0.2049440000, 0.3720700000", \
                           "0.0404263000, 0.0419400000, 0.0449236000, 0.0507569000, 0.0620324000, 0.0838658000, 0.1265620000, 0.2107920000, 0.3779510000", \
                           "0.0513269000, 0.0529019000, 0.0558601000, 0.0615178000, 0.0727127000, 0.0945548000, 0.1372850000, 0.2215630000, 0.3887680000", \
                           "0.0660227000, 0.0681435000, 0.0721999000, 0.0796143000, 0.0926148000, 0.1147530000, 0.1574100000, 0.2416800000, 0.4088770000", \
                           "0.0824902000, 0.0854423000, 0.0909873000, 0.1012350000, 0.1190970000, 0.1486730000, 0.1955250000, 0.2795700000, 0.4465940000", \
                           "0.0981007000, 0.1021560000, 0.1098730000, 0.1240610000, 0.1488540000, 0.1898280000, 0.2540550000, 0.3511560000, 0.5177620000", \
                           "0.1065020000, 0.1121000000, 0.1227910000, 0.1424580000, 0.1769470000, 0.2339460000, 0.3229820000, 0.4564390000, 0.6520110000", \
                           "0.0936358000, 0.1013730000, 0.1161310000, 0.1433560000, 0.1912220000, 0.2706080000, 0.3947920000, 0.5798390000, 0.8485980000");
                }
                cell_rise ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0846306000, 0.0886596000, 0.0966224000, 0.1122900000, 0.1430370000, 0.2034730000, 0.3228470000, 0.5597770000, 1.0313700000", \
                           "0.0866778000, 0.0907435000, 0.0987751000, 0.1145730000, 0.1455430000, 0.2062700000, 0.3259280000, 0.5630860000, 1.0348300000", \
                           "0.0915016000, 0.0955779000, 0.1036340000, 0.1195240000, 0.1507070000, 0.2117700000, 0.3318340000, 0.5693430000, 1.0413300000", \
                           "0.1023630000, 0.1064390000, 0.1144410000, 0.1303060000, 0.1615440000, 0.2228150000, 0.3433000000, 0.5812890000, 1.0536600000", \
                           "0.1253760000, 0.1293760000, 0.1372170000, 0.1528740000, 0.1838670000, 0.2449950000, 0.3656210000, 0.6040670000, 1.0769400000", \
                           "0.1695400000, 0.1739770000, 0.1823880000, 0.1980120000, 0.2283850000, 0.2889370000, 0.4091500000, 0.6476140000, 1.1209200000", \
                           "0.2349570000, 0.2409010000, 0.2523220000, 0.2735370000, 0.3109480000, 0.3742600000, 0.4933600000, 0.7310430000, 1.2042000000", \
                           "0.3284840000, 0.3366900000, 0.3523670000, 0.3813550000, 0.4325650000, 0.5182610000, 0.6544340000, 0.8905090000, 1.3622800000", \
                           "0.4656120000, 0.4765970000, 0.4976930000, 0.5369960000, 0.6069390000, 0.7242270000, 0.9100060000, 1.1918900000, 1.6622400000");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0268537000, 0.0286493000, 0.0322167000, 0.0393148000, 0.0534471000, 0.0816066000, 0.1377450000, 0.2496350000, 0.4726510000", \
                           "0.0268281000, 0.0286280000, 0.0322114000, 0.0393277000, 0.0534570000, 0.0816113000, 0.1377500000, 0.2496390000, 0.4726520000", \
                           "0.0266493000, 0.0284140000, 0.0319872000, 0.0392230000, 0.0534419000, 0.0816401000, 0.1377680000, 0.2496490000, 0.4726590000", \
                           "0.0299411000, 0.0314419000, 0.0344994000, 0.0407752000, 0.0539740000, 0.0815297000, 0.1377850000, 0.2496790000, 0.4726760000", \
                           "0.0398893000, 0.0416022000, 0.0448719000, 0.0509585000, 0.0619799000, 0.0858843000, 0.1383660000, 0.2498230000, 0.4727440000", \
                           "0.0557505000, 0.0579667000, 0.0620918000, 0.0697185000, 0.0832550000, 0.1062800000, 0.1508080000, 0.2522350000, 0.4730440000", \
                           "0.0808411000, 0.0837908000, 0.0894253000, 0.0995491000, 0.1170530000, 0.1460460000, 0.1933360000, 0.2794230000, 0.4783380000", \
                           "0.1191010000, 0.1232820000, 0.1311260000, 0.1451880000, 0.1691480000, 0.2076680000, 0.2679380000, 0.3623420000, 0.5315150000", \
                           "0.1777740000, 0.1836790000, 0.1947470000, 0.2145210000, 0.2479450000, 0.3011030000, 0.3817260000, 0.5031040000, 0.6891650000");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0796872000, 0.0849177000, 0.0953311000, 0.1160500000, 0.1572580000, 0.2392240000, 0.4023550000, 0.7272450000, 1.3746400000", \
                           "0.0796961000, 0.0849238000, 0.0953393000, 0.1160570000, 0.1572630000, 0.2392280000, 0.4023570000, 0.7272470000, 1.3746400000", \
                           "0.0797225000, 0.0849471000, 0.0953704000, 0.1160740000, 0.1572830000, 0.2392370000, 0.4023640000, 0.7272510000, 1.3746400000", \
                           "0.0797575000, 0.0849922000, 0.0954608000, 0.1161770000, 0.1573510000, 0.2392660000, 0.4023760000, 0.7272580000, 1.3746500000", \
                           "0.0816633000, 0.0864878000, 0.0961375000, 0.1162180000, 0.1574200000, 0.2394220000, 0.4024700000, 0.7273140000, 1.3746700000", \
                           "0.0972179000, 0.1012500000, 0.1095000000, 0.1266330000, 0.1630010000, 0.2403390000, 0.4026670000, 0.7274520000, 1.3747400000", \
                           "0.1301840000, 0.1352390000, 0.1449150000, 0.1629320000, 0.1941890000, 0.2603540000, 0.4077130000, 0.7277890000, 1.3749500000", \
                           "0.1792320000, 0.1859040000, 0.1984660000, 0.2214820000, 0.2616890000, 0.3296250000, 0.4542940000, 0.7405450000, 1.3762100000", \
                           "0.2496590000, 0.2588470000, 0.2761750000, 0.3076040000, 0.3617830000, 0.4499290000, 0.5894500000, 0.8345870000, 1.4010300000");
                }
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0326488000, 0.0341813000, 0.0371805000, 0.0430031000, 0.0542490000, 0.0760367000, 0.1186540000, 0.2028060000, 0.3699180000", \
                           "0.0355981000, 0.0371363000, 0.0401497000, 0.0460018000, 0.0572927000, 0.0791292000, 0.1217950000, 0.2059820000, 0.3731140000", \
                           "0.0411667000, 0.0426978000, 0.0457182000, 0.0515985000, 0.0629310000, 0.0848110000, 0.1275370000, 0.2117760000, 0.3789420000", \
                           "0.0520650000, 0.0536240000, 0.0565404000, 0.0622490000, 0.0735300000, 0.0954395000, 0.1382050000, 0.2224910000, 0.3897030000", \
                           "0.0669473000, 0.0690773000, 0.0730970000, 0.0804770000, 0.0934235000, 0.1155590000, 0.1582890000, 0.2425630000, 0.4097680000", \
                           "0.0838006000, 0.0866877000, 0.0922449000, 0.1023820000, 0.1201540000, 0.1496040000, 0.1963410000, 0.2804260000, 0.4474560000", \
                           "0.0999300000, 0.1039460000, 0.1115870000, 0.1256460000, 0.1502780000, 0.1910180000, 0.2550980000, 0.3520080000, 0.5186570000", \
                           "0.1090160000, 0.1145790000, 0.1251460000, 0.1446510000, 0.1789050000, 0.2356550000, 0.3243110000, 0.4575100000, 0.6528830000", \
                           "0.0971029000, 0.1047600000, 0.1193720000, 0.1463670000, 0.1938990000, 0.2728650000, 0.3965650000, 0.5812290000, 0.8497520000");
                }
                cell_rise ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0829655000, 0.0870015000, 0.0949736000, 0.1106550000, 0.1414120000, 0.2018480000, 0.3212110000, 0.5581250000, 1.0297000000", \
                           "0.0850756000, 0.0891439000, 0.0971849000, 0.1130020000, 0.1439880000, 0.2047250000, 0.3243840000, 0.5615310000, 1.0332600000", \
                           "0.0899619000, 0.0940384000, 0.1021110000, 0.1180150000, 0.1492100000, 0.2102900000, 0.3303620000, 0.5678660000, 1.0398400000", \
                           "0.1009200000, 0.1049710000, 0.1129730000, 0.1288710000, 0.1600860000, 0.2213740000, 0.3418710000, 0.5798640000, 1.0522300000", \
                           "0.1240290000, 0.1279790000, 0.1358200000, 0.1514760000, 0.1824430000, 0.2435720000, 0.3642090000, 0.6026650000, 1.0755400000", \
                           "0.1680500000, 0.1725210000, 0.1810150000, 0.1967270000, 0.2269980000, 0.2875310000, 0.4077370000, 0.6462090000, 1.1195300000", \
                           "0.2326540000, 0.2387710000, 0.2502600000, 0.2716480000, 0.3093540000, 0.3728980000, 0.4919600000, 0.7296440000, 1.2028100000", \
                           "0.3251610000, 0.3334500000, 0.3492930000, 0.3785790000, 0.4302310000, 0.5162950000, 0.6530080000, 0.8891010000, 1.3609200000", \
                           "0.4609710000, 0.4720810000, 0.4934100000, 0.5330350000, 0.6034670000, 0.7213980000, 0.9079850000, 1.1903100000, 1.6608300000");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0276314000, 0.0294111000, 0.0329674000, 0.0400336000, 0.0541033000, 0.0821694000, 0.1381990000, 0.2500140000, 0.4730080000", \
                           "0.0276161000, 0.0294018000, 0.0329703000, 0.0400477000, 0.0541161000, 0.0821800000, 0.1382050000, 0.2500170000, 0.4730100000", \
                           "0.0273606000, 0.0290716000, 0.0327424000, 0.0399399000, 0.0541292000, 0.0822204000, 0.1382290000, 0.2500260000, 0.4730160000", \
                           "0.0303325000, 0.0318915000, 0.0349979000, 0.0413246000, 0.0545728000, 0.0821628000, 0.1383110000, 0.2500750000, 0.4730390000", \
                           "0.0403136000, 0.0420052000, 0.0452674000, 0.0513115000, 0.0623385000, 0.0863946000, 0.1388100000, 0.2501790000, 0.4731230000", \
                           "0.0562471000, 0.0583802000, 0.0625092000, 0.0700623000, 0.0835946000, 0.1065190000, 0.1511800000, 0.2525890000, 0.4733280000", \
                           "0.0814007000, 0.0843245000, 0.0899206000, 0.0999782000, 0.1174410000, 0.1464040000, 0.1936940000, 0.2796100000, 0.4786200000", \
                           "0.1198830000, 0.1240380000, 0.1318210000, 0.1457950000, 0.1696240000, 0.2080040000, 0.2681700000, 0.3626110000, 0.5316220000", \
                           "0.1788150000, 0.1846850000, 0.1956660000, 0.2153290000, 0.2486000000, 0.3016050000, 0.3822270000, 0.5030890000, 0.6892270000");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0779164000, 0.0831495000, 0.0935657000, 0.1142870000, 0.1554900000, 0.2374380000, 0.4005400000, 0.7253940000, 1.3727500000", \
                           "0.0779163000, 0.0831508000, 0.0935696000, 0.1142930000, 0.1554930000, 0.2374410000, 0.4005420000, 0.7253950000, 1.3727500000", \
                           "0.0779289000, 0.0831587000, 0.0935722000, 0.1143120000, 0.1555060000, 0.2374540000, 0.4005450000, 0.7253970000, 1.3727500000", \
                           "0.0779211000, 0.0831401000, 0.0936179000, 0.1143690000, 0.1555430000, 0.2374780000, 0.4005700000, 0.7254110000, 1.3727500000", \
                           "0.0798621000, 0.0847160000, 0.0944312000, 0.1143130000, 0.1555400000, 0.2375840000, 0.4006670000, 0.7254540000, 1.3727700000", \
                           "0.0959426000, 0.0998438000, 0.1080690000, 0.1251400000, 0.1613770000, 0.2385500000, 0.4009230000, 0.7256090000, 1.3728400000", \
                           "0.1288220000, 0.1340490000, 0.1436850000, 0.1616920000, 0.1929200000, 0.2588170000, 0.4056170000, 0.7262530000, 1.3731500000", \
                           "0.1777660000, 0.1843950000, 0.1970270000, 0.2201790000, 0.2605600000, 0.3283660000, 0.4527580000, 0.7388910000, 1.3741600000", \
                           "0.2476860000, 0.2569320000, 0.2743760000, 0.3059740000, 0.3603340000, 0.4486140000, 0.5880090000, 0.8323810000, 1.3980100000");
                }
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0359653000, 0.0374413000, 0.0403492000, 0.0460462000, 0.0571670000, 0.0788542000, 0.1213940000, 0.2054950000, 0.3725760000", \
                           "0.0389826000, 0.0404616000, 0.0433726000, 0.0490785000, 0.0602076000, 0.0819010000, 0.1244490000, 0.2085540000, 0.3756380000", \
                           "0.0441883000, 0.0456694000, 0.0485703000, 0.0542701000, 0.0654103000, 0.0871403000, 0.1297200000, 0.2138430000, 0.3809340000", \
                           "0.0533245000, 0.0548607000, 0.0578141000, 0.0635105000, 0.0746276000, 0.0963939000, 0.1390210000, 0.2231820000, 0.3902960000", \
                           "0.0668650000, 0.0686937000, 0.0721835000, 0.0788177000, 0.0910291000, 0.1133630000, 0.1561410000, 0.2404280000, 0.4076190000", \
                           "0.0843376000, 0.0867522000, 0.0913753000, 0.0999301000, 0.1151890000, 0.1416410000, 0.1877250000, 0.2724910000, 0.4399390000", \
                           "0.1028820000, 0.1062680000, 0.1127270000, 0.1246440000, 0.1455350000, 0.1805360000, 0.2373120000, 0.3312670000, 0.5001690000", \
                           "0.1160260000, 0.1208690000, 0.1301110000, 0.1471170000, 0.1767450000, 0.2258260000, 0.3030360000, 0.4212500000, 0.6099380000", \
                           "0.1097170000, 0.1167260000, 0.1300810000, 0.1545270000, 0.1970290000, 0.2670810000, 0.3762890000, 0.5385770000, 0.7774980000");
                }
                cell_rise ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0953120000, 0.0991666000, 0.1068300000, 0.1220430000, 0.1522380000, 0.2121600000, 0.3311380000, 0.5678020000, 1.0392300000", \
                           "0.0986150000, 0.1024990000, 0.1102050000, 0.1254940000, 0.1557950000, 0.2158370000, 0.3349210000, 0.5716600000, 1.0431400000", \
                           "0.1053860000, 0.1092750000, 0.1170200000, 0.1323760000, 0.1627940000, 0.2229930000, 0.3422400000, 0.5791090000, 1.0506700000", \
                           "0.1180210000, 0.1219140000, 0.1296820000, 0.1450210000, 0.1754890000, 0.2358090000, 0.3552400000, 0.5922960000, 1.0640000000", \
                           "0.1408000000, 0.1446400000, 0.1523520000, 0.1676230000, 0.1979950000, 0.2583110000, 0.3778680000, 0.6151140000, 1.0870100000", \
                           "0.1810180000, 0.1851710000, 0.1934020000, 0.2088460000, 0.2390360000, 0.2992710000, 0.4188440000, 0.6562350000, 1.1283400000", \
                           "0.2430920000, 0.2481270000, 0.2579990000, 0.2767870000, 0.3117170000, 0.3752550000, 0.4950020000, 0.7325840000, 1.2049100000", \
                           "0.3355040000, 0.3423260000, 0.3555070000, 0.3800600000, 0.4243180000, 0.5019700000, 0.6356700000, 0.8752580000, 1.3481500000", \
                           "0.4701690000, 0.4797960000, 0.4981130000, 0.5321830000, 0.5928520000, 0.6956540000, 0.8634270000, 1.1373700000, 1.6159700000");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0270913000, 0.0289049000, 0.0325106000, 0.0396672000, 0.0538861000, 0.0821296000, 0.1382250000, 0.2500220000, 0.4730120000", \
                           "0.0270925000, 0.0289159000, 0.0325173000, 0.0396826000, 0.0538994000, 0.0821376000, 0.1382310000, 0.2500260000, 0.4730140000", \
                           "0.0270811000, 0.0288941000, 0.0324916000, 0.0396461000, 0.0539054000, 0.0821611000, 0.1382510000, 0.2500380000, 0.4730170000", \
                           "0.0287097000, 0.0304088000, 0.0337728000, 0.0405637000, 0.0543386000, 0.0821926000, 0.1383410000, 0.2500670000, 0.4730380000", \
                           "0.0351483000, 0.0368074000, 0.0399906000, 0.0463461000, 0.0586822000, 0.0847921000, 0.1388640000, 0.2502360000, 0.4731270000", \
                           "0.0478466000, 0.0496700000, 0.0532441000, 0.0600100000, 0.0728282000, 0.0972464000, 0.1463130000, 0.2521580000, 0.4734190000", \
                           "0.0693962000, 0.0717235000, 0.0761288000, 0.0843361000, 0.0992648000, 0.1256240000, 0.1735060000, 0.2685480000, 0.4776840000", \
                           "0.1040510000, 0.1070940000, 0.1129350000, 0.1236930000, 0.1428100000, 0.1748780000, 0.2284780000, 0.3228000000, 0.5098390000", \
                           "0.1590810000, 0.1632720000, 0.1712240000, 0.1858440000, 0.2115290000, 0.2536060000, 0.3203580000, 0.4275140000, 0.6142590000");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0787987000, 0.0840329000, 0.0944628000, 0.1152470000, 0.1566700000, 0.2390010000, 0.4023970000, 0.7273400000, 1.3747200000", \
                           "0.0788109000, 0.0840420000, 0.0944747000, 0.1152600000, 0.1566820000, 0.2390100000, 0.4024000000, 0.7273410000, 1.3747200000", \
                           "0.0788268000, 0.0840794000, 0.0944960000, 0.1152900000, 0.1567060000, 0.2390250000, 0.4024080000, 0.7273430000, 1.3747300000", \
                           "0.0789070000, 0.0842076000, 0.0945871000, 0.1153350000, 0.1567590000, 0.2390520000, 0.4024330000, 0.7273570000, 1.3747300000", \
                           "0.0795105000, 0.0845044000, 0.0948440000, 0.1154590000, 0.1568360000, 0.2391090000, 0.4024750000, 0.7274030000, 1.3747500000", \
                           "0.0877444000, 0.0923099000, 0.1018130000, 0.1209710000, 0.1598210000, 0.2395760000, 0.4027730000, 0.7275550000, 1.3748400000", \
                           "0.1100440000, 0.1149150000, 0.1243680000, 0.1428470000, 0.1780250000, 0.2516800000, 0.4066690000, 0.7280490000, 1.3751600000", \
                           "0.1512700000, 0.1565480000, 0.1670220000, 0.1870980000, 0.2250160000, 0.2960960000, 0.4359310000, 0.7380990000, 1.3757800000", \
                           "0.2195220000, 0.2261440000, 0.2389210000, 0.2629950000, 0.3071050000, 0.3859090000, 0.5274170000, 0.7990460000, 1.3962800000");
                }
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.1118460000, 0.1134990000, 0.1167170000, 0.1229000000, 0.1346490000, 0.1569620000, 0.1999060000, 0.2841460000, 0.4512650000", \
                           "0.1150960000, 0.1167510000, 0.1199710000, 0.1261580000, 0.1379080000, 0.1602210000, 0.2031650000, 0.2874040000, 0.4545240000", \
                           "0.1217970000, 0.1234430000, 0.1266690000, 0.1328630000, 0.1446200000, 0.1669370000, 0.2098820000, 0.2941200000, 0.4612390000", \
                           "0.1352010000, 0.1368760000, 0.1401060000, 0.1462970000, 0.1580660000, 0.1804190000, 0.2234010000, 0.3076640000, 0.4747840000", \
                           "0.1614730000, 0.1631430000, 0.1663840000, 0.1725940000, 0.1843790000, 0.2067660000, 0.2497980000, 0.3340980000, 0.5012570000", \
                           "0.2090670000, 0.2107440000, 0.2140330000, 0.2203290000, 0.2320820000, 0.2545790000, 0.2976760000, 0.3820350000, 0.5492160000", \
                           "0.2811640000, 0.2829600000, 0.2864400000, 0.2930430000, 0.3052740000, 0.3281540000, 0.3718070000, 0.4563840000, 0.6237090000", \
                           "0.3852530000, 0.3872650000, 0.3911490000, 0.3984150000, 0.4115890000, 0.4353430000, 0.4798090000, 0.5649440000, 0.7326670000", \
                           "0.5354030000, 0.5378490000, 0.5424650000, 0.5510400000, 0.5660960000, 0.5921430000, 0.6382580000, 0.7244500000, 0.8924260000");
                }
                cell_rise ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.1289430000, 0.1328870000, 0.1407020000, 0.1561370000, 0.1865710000, 0.2466540000, 0.3656980000, 0.6023580000, 1.0737300000", \
                           "0.1320400000, 0.1359870000, 0.1438060000, 0.1592480000, 0.1896940000, 0.2497910000, 0.3688460000, 0.6055290000, 1.0769500000", \
                           "0.1377990000, 0.1417430000, 0.1495660000, 0.1650200000, 0.1954970000, 0.2556360000, 0.3747330000, 0.6114450000, 1.0828900000", \
                           "0.1486820000, 0.1526280000, 0.1604400000, 0.1759220000, 0.2064420000, 0.2666750000, 0.3859060000, 0.6227000000, 1.0941900000", \
                           "0.1660480000, 0.1699600000, 0.1777790000, 0.1932670000, 0.2238110000, 0.2841410000, 0.4034940000, 0.6404380000, 1.1120200000", \
                           "0.1878670000, 0.1918650000, 0.1997010000, 0.2151810000, 0.2456780000, 0.3060440000, 0.4255120000, 0.6625910000, 1.1343100000", \
                           "0.2129120000, 0.2168550000, 0.2246510000, 0.2401170000, 0.2706280000, 0.3309790000, 0.4505560000, 0.6877790000, 1.1596200000", \
                           "0.2367630000, 0.2407420000, 0.2485470000, 0.2639650000, 0.2943870000, 0.3545440000, 0.4741400000, 0.7115900000, 1.1836100000", \
                           "0.2484170000, 0.2525300000, 0.2605430000, 0.2761670000, 0.3066840000, 0.3667170000, 0.4861640000, 0.7236960000, 1.1960200000");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0306639000, 0.0324011000, 0.0358598000, 0.0427225000, 0.0563748000, 0.0837032000, 0.1388020000, 0.2499200000, 0.4726730000", \
                           "0.0307092000, 0.0324358000, 0.0358844000, 0.0427509000, 0.0563933000, 0.0837137000, 0.1388050000, 0.2499240000, 0.4726800000", \
                           "0.0308322000, 0.0325517000, 0.0359956000, 0.0428450000, 0.0564627000, 0.0837592000, 0.1388260000, 0.2499320000, 0.4726860000", \
                           "0.0308526000, 0.0325967000, 0.0360404000, 0.0428987000, 0.0565311000, 0.0838410000, 0.1389110000, 0.2499740000, 0.4727030000", \
                           "0.0308783000, 0.0325904000, 0.0360657000, 0.0429136000, 0.0565542000, 0.0838250000, 0.1390060000, 0.2501000000, 0.4727650000", \
                           "0.0315179000, 0.0332004000, 0.0366154000, 0.0434182000, 0.0568999000, 0.0841303000, 0.1391410000, 0.2502370000, 0.4730370000", \
                           "0.0345825000, 0.0362219000, 0.0395827000, 0.0461530000, 0.0592742000, 0.0858866000, 0.1402070000, 0.2506740000, 0.4734130000", \
                           "0.0406380000, 0.0421859000, 0.0452647000, 0.0515807000, 0.0641056000, 0.0896141000, 0.1425960000, 0.2519290000, 0.4736650000", \
                           "0.0503979000, 0.0520385000, 0.0552305000, 0.0614952000, 0.0737030000, 0.0980443000, 0.1478780000, 0.2543690000, 0.4748080000");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0780230000, 0.0832390000, 0.0936291000, 0.1143180000, 0.1554900000, 0.2374160000, 0.4004910000, 0.7252970000, 1.3725700000", \
                           "0.0780343000, 0.0832566000, 0.0936446000, 0.1143380000, 0.1555140000, 0.2374490000, 0.4005430000, 0.7253870000, 1.3727200000", \
                           "0.0780529000, 0.0832882000, 0.0936601000, 0.1143500000, 0.1555300000, 0.2374580000, 0.4005560000, 0.7254050000, 1.3727500000", \
                           "0.0782239000, 0.0833982000, 0.0937875000, 0.1144490000, 0.1555960000, 0.2374900000, 0.4005790000, 0.7254150000, 1.3727600000", \
                           "0.0782434000, 0.0834734000, 0.0938588000, 0.1145500000, 0.1557420000, 0.2376590000, 0.4006710000, 0.7254630000, 1.3727700000", \
                           "0.0786234000, 0.0837853000, 0.0941363000, 0.1148010000, 0.1559850000, 0.2377800000, 0.4008750000, 0.7256360000, 1.3728600000", \
                           "0.0791173000, 0.0842858000, 0.0945152000, 0.1151140000, 0.1561470000, 0.2379300000, 0.4014510000, 0.7262670000, 1.3732000000", \
                           "0.0806546000, 0.0857147000, 0.0957647000, 0.1160340000, 0.1566870000, 0.2383350000, 0.4013580000, 0.7270120000, 1.3743600000", \
                           "0.0849577000, 0.0897610000, 0.0995431000, 0.1190080000, 0.1585700000, 0.2391890000, 0.4018390000, 0.7271360000, 1.3750400000");
                }
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
