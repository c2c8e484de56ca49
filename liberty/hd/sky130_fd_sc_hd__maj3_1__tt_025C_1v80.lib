/* Written by pimro from its own ngspice runs (pimro library, run library-20261220T023149-1968). */
library ("sky130_fd_sc_hd__maj3_1__tt_025C_1v80") {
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
    cell ("sky130_fd_sc_hd__maj3_1") {
        leakage_power () {
            value : 0.0027356211;
            when : "!A&!B&!C";
        }
        leakage_power () {
            value : 0.0028274384;
            when : "!A&!B&C";
        }
        leakage_power () {
            value : 0.0028195369;
            when : "!A&B&!C";
        }
        leakage_power () {
            value : 0.0123716358;
            when : "!A&B&C";
        }
        leakage_power () {
            value : 0.0028353352;
            when : "A&!B&!C";
        }
        leakage_power () {
            value : 0.0045714816;
            when : "A&!B&C";
        }
        leakage_power () {
            value : 0.0084715596;
            when : "A&B&!C";
        }
        leakage_power () {
            value : 0.0123653448;
            when : "A&B&C";
        }
        area : 10.0096000000;
        cell_leakage_power : 0.0061247442;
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
            capacitance : 0.0029644167;
            direction : "input";
            fall_capacitance : 0.0029567278;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0029644167;
        }
        pin ("B") {
            capacitance : 0.0029950722;
            direction : "input";
            fall_capacitance : 0.0029894889;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0029950722;
        }
        pin ("C") {
            capacitance : 0.0035257611;
            direction : "input";
            fall_capacitance : 0.0035093556;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0035257611;
        }
        pin ("X") {
            direction : "output";
            function : "(A&B) | (A&C) | (B&C)";
            max_capacitance : 0.1250000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.3261350000, 0.3330880000, 0.3448630000, 0.3636620000, 0.3924970000, 0.4363460000, 0.5048490000, 0.6188200000, 0.8252800000", \
                           "0.3291440000, 0.3360960000, 0.3478740000, 0.3666760000, 0.3955120000, 0.4393640000, 0.5078650000, 0.6218310000, 0.8282790000", \
                           "0.3352150000, 0.3421690000, 0.3539450000, 0.3727450000, 0.4015880000, 0.4454450000, 0.5139510000, 0.6279180000, 0.8343630000", \
                           "0.3462860000, 0.3532370000, 0.3649880000, 0.3837920000, 0.4126540000, 0.4565160000, 0.5250270000, 0.6389960000, 0.8454360000", \
                           "0.3665480000, 0.3734610000, 0.3852550000, 0.4040220000, 0.4328800000, 0.4767670000, 0.5453000000, 0.6592750000, 0.8656970000", \
                           "0.4051240000, 0.4120500000, 0.4238350000, 0.4426590000, 0.4714570000, 0.5153480000, 0.5840040000, 0.6980750000, 0.9043970000", \
                           "0.4779290000, 0.4848420000, 0.4966180000, 0.5153650000, 0.5445980000, 0.5885530000, 0.6572050000, 0.7713610000, 0.9779730000", \
                           "0.6079910000, 0.6152670000, 0.6276610000, 0.6471860000, 0.6768660000, 0.7217270000, 0.7907240000, 0.9052120000, 1.1118800000", \
                           "0.8118680000, 0.8201080000, 0.8339890000, 0.8558180000, 0.8882160000, 0.9362070000, 1.0093300000, 1.1275500000, 1.3367000000");
                }
                cell_rise ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.1148080000, 0.1200500000, 0.1296650000, 0.1475500000, 0.1796100000, 0.2394270000, 0.3558060000, 0.5864230000, 1.0454100000", \
                           "0.1177850000, 0.1230260000, 0.1326340000, 0.1505170000, 0.1825720000, 0.2423860000, 0.3587560000, 0.5893520000, 1.0483100000", \
                           "0.1228620000, 0.1281050000, 0.1376940000, 0.1555730000, 0.1876170000, 0.2474210000, 0.3637900000, 0.5943820000, 1.0533300000", \
                           "0.1320650000, 0.1373190000, 0.1468760000, 0.1647320000, 0.1967380000, 0.2565010000, 0.3728750000, 0.6034890000, 1.0624400000", \
                           "0.1487690000, 0.1540200000, 0.1635110000, 0.1811450000, 0.2130960000, 0.2728620000, 0.3892330000, 0.6198940000, 1.0789000000", \
                           "0.1767040000, 0.1820580000, 0.1917510000, 0.2090690000, 0.2411540000, 0.3009230000, 0.4173490000, 0.6481080000, 1.1071900000", \
                           "0.2159070000, 0.2215670000, 0.2317280000, 0.2495620000, 0.2814900000, 0.3417800000, 0.4585720000, 0.6893020000, 1.1484900000", \
                           "0.2632110000, 0.2694940000, 0.2805130000, 0.2993760000, 0.3320300000, 0.3919970000, 0.5089160000, 0.7403670000, 1.1995100000", \
                           "0.3078570000, 0.3153180000, 0.3282220000, 0.3492840000, 0.3838910000, 0.4446370000, 0.5611290000, 0.7923740000, 1.2522900000");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0512841000, 0.0550411000, 0.0615333000, 0.0725087000, 0.0912487000, 0.1242320000, 0.1852180000, 0.3055580000, 0.5549350000", \
                           "0.0512969000, 0.0550512000, 0.0615424000, 0.0725191000, 0.0912567000, 0.1242370000, 0.1852140000, 0.3055440000, 0.5549050000", \
                           "0.0513497000, 0.0551025000, 0.0615837000, 0.0725783000, 0.0912996000, 0.1242730000, 0.1852420000, 0.3055550000, 0.5549040000", \
                           "0.0515280000, 0.0552875000, 0.0617075000, 0.0727128000, 0.0914230000, 0.1243700000, 0.1853090000, 0.3056050000, 0.5549210000", \
                           "0.0517157000, 0.0554411000, 0.0620126000, 0.0729910000, 0.0916083000, 0.1246150000, 0.1855020000, 0.3058040000, 0.5549700000", \
                           "0.0517209000, 0.0554581000, 0.0620124000, 0.0730874000, 0.0915937000, 0.1245570000, 0.1856530000, 0.3060210000, 0.5551070000", \
                           "0.0517076000, 0.0554560000, 0.0620045000, 0.0729791000, 0.0916252000, 0.1246260000, 0.1857140000, 0.3059650000, 0.5552720000", \
                           "0.0558640000, 0.0595765000, 0.0658787000, 0.0768171000, 0.0950341000, 0.1270540000, 0.1872850000, 0.3068850000, 0.5556240000", \
                           "0.0655204000, 0.0695798000, 0.0762123000, 0.0877190000, 0.1065770000, 0.1386390000, 0.1982560000, 0.3156890000, 0.5607470000");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0317860000, 0.0367894000, 0.0488468000, 0.0679565000, 0.1065720000, 0.1861150000, 0.3487930000, 0.6761500000, 1.3297100000", \
                           "0.0318224000, 0.0368198000, 0.0488619000, 0.0679676000, 0.1065680000, 0.1860980000, 0.3487640000, 0.6761040000, 1.3296500000", \
                           "0.0319216000, 0.0369574000, 0.0489731000, 0.0680147000, 0.1065920000, 0.1860970000, 0.3487580000, 0.6760890000, 1.3296200000", \
                           "0.0323062000, 0.0371331000, 0.0491369000, 0.0681744000, 0.1066940000, 0.1861150000, 0.3487620000, 0.6760930000, 1.3296200000", \
                           "0.0321803000, 0.0371020000, 0.0467823000, 0.0682733000, 0.1067770000, 0.1863220000, 0.3488460000, 0.6761310000, 1.3296300000", \
                           "0.0334739000, 0.0383190000, 0.0478969000, 0.0693371000, 0.1074740000, 0.1867340000, 0.3491680000, 0.6762410000, 1.3297000000", \
                           "0.0362188000, 0.0410716000, 0.0505573000, 0.0692859000, 0.1099860000, 0.1884500000, 0.3501820000, 0.6769090000, 1.3299800000", \
                           "0.0418346000, 0.0465009000, 0.0556206000, 0.0734994000, 0.1106880000, 0.1906300000, 0.3515470000, 0.6781280000, 1.3310600000", \
                           "0.0517620000, 0.0566724000, 0.0656170000, 0.0825610000, 0.1171630000, 0.1923600000, 0.3533780000, 0.6795370000, 1.3324400000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.3001530000, 0.3070320000, 0.3188680000, 0.3382580000, 0.3688470000, 0.4157460000, 0.4882290000, 0.6065330000, 0.8161930000", \
                           "0.3009930000, 0.3078590000, 0.3196830000, 0.3390620000, 0.3696400000, 0.4165250000, 0.4889870000, 0.6072540000, 0.8168600000", \
                           "0.3032520000, 0.3101010000, 0.3219070000, 0.3412590000, 0.3718100000, 0.4186790000, 0.4911270000, 0.6093720000, 0.8189390000", \
                           "0.3100440000, 0.3168720000, 0.3286610000, 0.3479770000, 0.3784900000, 0.4253310000, 0.4977680000, 0.6160020000, 0.8255480000", \
                           "0.3277940000, 0.3346730000, 0.3464790000, 0.3658060000, 0.3962410000, 0.4430220000, 0.5154670000, 0.6336920000, 0.8432190000", \
                           "0.3686470000, 0.3755030000, 0.3872940000, 0.4065690000, 0.4369930000, 0.4837410000, 0.5562310000, 0.6744850000, 0.8838890000", \
                           "0.4535470000, 0.4603240000, 0.4720500000, 0.4912410000, 0.5211240000, 0.5678190000, 0.6402270000, 0.7586330000, 0.9683530000", \
                           "0.6077010000, 0.6149520000, 0.6274120000, 0.6474250000, 0.6784800000, 0.7257140000, 0.7989210000, 0.9177590000, 1.1276800000", \
                           "0.8325750000, 0.8412980000, 0.8560300000, 0.8792890000, 0.9138140000, 0.9643320000, 1.0429600000, 1.1678400000, 1.3825700000");
                }
                cell_rise ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.1121320000, 0.1177050000, 0.1277670000, 0.1459590000, 0.1788050000, 0.2391360000, 0.3555480000, 0.5860180000, 1.0448700000", \
                           "0.1153410000, 0.1209130000, 0.1309720000, 0.1490880000, 0.1819330000, 0.2422710000, 0.3586810000, 0.5891280000, 1.0479500000", \
                           "0.1211260000, 0.1266960000, 0.1367560000, 0.1547650000, 0.1875960000, 0.2479310000, 0.3643520000, 0.5947890000, 1.0535800000", \
                           "0.1318120000, 0.1373820000, 0.1474420000, 0.1653400000, 0.1981060000, 0.2583900000, 0.3748290000, 0.6053010000, 1.0640900000", \
                           "0.1518290000, 0.1573660000, 0.1673830000, 0.1851440000, 0.2177240000, 0.2779710000, 0.3944620000, 0.6250590000, 1.0839300000", \
                           "0.1842340000, 0.1901350000, 0.2005650000, 0.2187420000, 0.2507000000, 0.3110840000, 0.4276280000, 0.6583260000, 1.1173100000", \
                           "0.2231930000, 0.2294180000, 0.2404450000, 0.2594800000, 0.2926400000, 0.3538880000, 0.4713040000, 0.7019810000, 1.1610700000", \
                           "0.2662660000, 0.2730680000, 0.2849800000, 0.3052750000, 0.3396220000, 0.4012210000, 0.5192950000, 0.7520260000, 1.2112500000", \
                           "0.3013710000, 0.3095880000, 0.3235620000, 0.3461400000, 0.3830520000, 0.4471520000, 0.5650290000, 0.7973000000, 1.2590600000");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0494781000, 0.0536509000, 0.0611125000, 0.0740215000, 0.0955667000, 0.1313670000, 0.1941900000, 0.3144680000, 0.5608550000", \
                           "0.0494569000, 0.0536272000, 0.0610837000, 0.0739826000, 0.0955185000, 0.1313060000, 0.1941140000, 0.3143680000, 0.5607250000", \
                           "0.0494754000, 0.0536582000, 0.0611116000, 0.0739956000, 0.0955151000, 0.1312950000, 0.1940860000, 0.3143110000, 0.5606330000", \
                           "0.0495869000, 0.0538213000, 0.0612030000, 0.0740528000, 0.0955445000, 0.1313390000, 0.1941480000, 0.3143300000, 0.5606070000", \
                           "0.0497946000, 0.0539417000, 0.0614952000, 0.0742555000, 0.0956522000, 0.1314770000, 0.1942450000, 0.3144410000, 0.5606680000", \
                           "0.0497368000, 0.0538710000, 0.0613234000, 0.0741225000, 0.0955356000, 0.1314170000, 0.1944640000, 0.3147250000, 0.5609160000", \
                           "0.0495612000, 0.0536563000, 0.0610847000, 0.0738411000, 0.0953587000, 0.1312660000, 0.1942390000, 0.3145870000, 0.5609740000", \
                           "0.0560545000, 0.0600481000, 0.0670361000, 0.0793988000, 0.0999240000, 0.1349370000, 0.1967570000, 0.3159940000, 0.5614650000", \
                           "0.0720307000, 0.0762789000, 0.0834984000, 0.0951966000, 0.1147890000, 0.1492860000, 0.2119480000, 0.3312450000, 0.5715810000");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0337495000, 0.0388104000, 0.0486030000, 0.0699028000, 0.1082250000, 0.1870470000, 0.3489630000, 0.6759870000, 1.3295300000", \
                           "0.0337742000, 0.0388410000, 0.0486172000, 0.0699099000, 0.1082140000, 0.1870230000, 0.3489290000, 0.6759470000, 1.3294900000", \
                           "0.0338973000, 0.0389326000, 0.0486970000, 0.0699711000, 0.1082350000, 0.1870180000, 0.3489050000, 0.6759120000, 1.3294400000", \
                           "0.0340904000, 0.0391135000, 0.0488727000, 0.0701077000, 0.1082920000, 0.1870470000, 0.3489050000, 0.6758950000, 1.3294100000", \
                           "0.0340551000, 0.0391003000, 0.0488321000, 0.0680760000, 0.1084460000, 0.1872140000, 0.3489580000, 0.6759060000, 1.3294000000", \
                           "0.0365890000, 0.0416952000, 0.0511788000, 0.0698074000, 0.1077960000, 0.1880440000, 0.3493410000, 0.6760450000, 1.3294700000", \
                           "0.0396994000, 0.0449084000, 0.0546306000, 0.0735841000, 0.1116780000, 0.1917580000, 0.3514540000, 0.6767950000, 1.3296200000", \
                           "0.0463698000, 0.0513737000, 0.0606481000, 0.0789332000, 0.1156040000, 0.1951800000, 0.3553210000, 0.6805500000, 1.3315100000", \
                           "0.0583242000, 0.0633543000, 0.0722504000, 0.0896288000, 0.1241640000, 0.2025460000, 0.3573730000, 0.6829090000, 1.3355300000");
                }
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.3386230000, 0.3455940000, 0.3573950000, 0.3762270000, 0.4050980000, 0.4489870000, 0.5175200000, 0.6315180000, 0.8380220000", \
                           "0.3400340000, 0.3470000000, 0.3588000000, 0.3776310000, 0.4065040000, 0.4503910000, 0.5189140000, 0.6328880000, 0.8393480000", \
                           "0.3431530000, 0.3501120000, 0.3619060000, 0.3807230000, 0.4095950000, 0.4534860000, 0.5220110000, 0.6359770000, 0.8424170000", \
                           "0.3508290000, 0.3577960000, 0.3695600000, 0.3883640000, 0.4172310000, 0.4611260000, 0.5296590000, 0.6436250000, 0.8500530000", \
                           "0.3692290000, 0.3761700000, 0.3879830000, 0.4068320000, 0.4356220000, 0.4795250000, 0.5480750000, 0.6620490000, 0.8684570000", \
                           "0.4101670000, 0.4170350000, 0.4288120000, 0.4476640000, 0.4764530000, 0.5203410000, 0.5889450000, 0.7030640000, 0.9093710000", \
                           "0.4943620000, 0.5012430000, 0.5130560000, 0.5317790000, 0.5601410000, 0.6039770000, 0.6726630000, 0.7867370000, 0.9933180000", \
                           "0.6532820000, 0.6605800000, 0.6728790000, 0.6921290000, 0.7211240000, 0.7647910000, 0.8337100000, 0.9480260000, 1.1546400000", \
                           "0.8930880000, 0.9020030000, 0.9167900000, 0.9399650000, 0.9737890000, 1.0221100000, 1.0955300000, 1.2137200000, 1.4226300000");
                }
                cell_rise ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.1155150000, 0.1207580000, 0.1303020000, 0.1474660000, 0.1802020000, 0.2404910000, 0.3568490000, 0.5872640000, 1.0460700000", \
                           "0.1186280000, 0.1238700000, 0.1334120000, 0.1505710000, 0.1832980000, 0.2435940000, 0.3599500000, 0.5903430000, 1.0491100000", \
                           "0.1243860000, 0.1296270000, 0.1391690000, 0.1563220000, 0.1883640000, 0.2486620000, 0.3650290000, 0.5954200000, 1.0541700000", \
                           "0.1350950000, 0.1403550000, 0.1498850000, 0.1670410000, 0.1983430000, 0.2577650000, 0.3741740000, 0.6048940000, 1.0639500000", \
                           "0.1552190000, 0.1604420000, 0.1699530000, 0.1870460000, 0.2182830000, 0.2776460000, 0.3940730000, 0.6248690000, 1.0839800000", \
                           "0.1900110000, 0.1953340000, 0.2050100000, 0.2222280000, 0.2533870000, 0.3127500000, 0.4291920000, 0.6600550000, 1.1192700000", \
                           "0.2340230000, 0.2396870000, 0.2498160000, 0.2676110000, 0.2993900000, 0.3591780000, 0.4757900000, 0.7067100000, 1.1660200000", \
                           "0.2829700000, 0.2894720000, 0.3006810000, 0.3196010000, 0.3521480000, 0.4118920000, 0.5286570000, 0.7604520000, 1.2199300000", \
                           "0.3257610000, 0.3337230000, 0.3472240000, 0.3688400000, 0.4036200000, 0.4641800000, 0.5802930000, 0.8116680000, 1.2725700000");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0513131000, 0.0550719000, 0.0615642000, 0.0725453000, 0.0912860000, 0.1242750000, 0.1852820000, 0.3056600000, 0.5550870000", \
                           "0.0513048000, 0.0550611000, 0.0615527000, 0.0725325000, 0.0912688000, 0.1242460000, 0.1852360000, 0.3055880000, 0.5549780000", \
                           "0.0513332000, 0.0551074000, 0.0615995000, 0.0725818000, 0.0913088000, 0.1242750000, 0.1852460000, 0.3055690000, 0.5549320000", \
                           "0.0515152000, 0.0552979000, 0.0617338000, 0.0727038000, 0.0914327000, 0.1243790000, 0.1853450000, 0.3056180000, 0.5549320000", \
                           "0.0517790000, 0.0554651000, 0.0620309000, 0.0729522000, 0.0916529000, 0.1246220000, 0.1854990000, 0.3057510000, 0.5549890000", \
                           "0.0517228000, 0.0554516000, 0.0619791000, 0.0730881000, 0.0915900000, 0.1245600000, 0.1856940000, 0.3060280000, 0.5551540000", \
                           "0.0516965000, 0.0554538000, 0.0619982000, 0.0729349000, 0.0916163000, 0.1246490000, 0.1856750000, 0.3060520000, 0.5553720000", \
                           "0.0560918000, 0.0595424000, 0.0655497000, 0.0762528000, 0.0938518000, 0.1262430000, 0.1866350000, 0.3065160000, 0.5554660000", \
                           "0.0726903000, 0.0766100000, 0.0836966000, 0.0946033000, 0.1116450000, 0.1420100000, 0.1998510000, 0.3163620000, 0.5607730000");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0317912000, 0.0367919000, 0.0465414000, 0.0658321000, 0.1082100000, 0.1870240000, 0.3489240000, 0.6759350000, 1.3294800000", \
                           "0.0318309000, 0.0368194000, 0.0465585000, 0.0658361000, 0.1082060000, 0.1870070000, 0.3488960000, 0.6758910000, 1.3294200000", \
                           "0.0319585000, 0.0369263000, 0.0466082000, 0.0658866000, 0.1082290000, 0.1870050000, 0.3488900000, 0.6758760000, 1.3293900000", \
                           "0.0321658000, 0.0371010000, 0.0467864000, 0.0660169000, 0.1050610000, 0.1854170000, 0.3487700000, 0.6763290000, 1.3298600000", \
                           "0.0322733000, 0.0370974000, 0.0467685000, 0.0660939000, 0.1052310000, 0.1854850000, 0.3488490000, 0.6763600000, 1.3298700000", \
                           "0.0335453000, 0.0384343000, 0.0479290000, 0.0667925000, 0.1055580000, 0.1857140000, 0.3491330000, 0.6765120000, 1.3299000000", \
                           "0.0373737000, 0.0419344000, 0.0511620000, 0.0696694000, 0.1079470000, 0.1875870000, 0.3502660000, 0.6770640000, 1.3300500000", \
                           "0.0443633000, 0.0490738000, 0.0574037000, 0.0749007000, 0.1111140000, 0.1891420000, 0.3516720000, 0.6795750000, 1.3314700000", \
                           "0.0565877000, 0.0613407000, 0.0697029000, 0.0858428000, 0.1188650000, 0.1926770000, 0.3525010000, 0.6799490000, 1.3345500000");
                }
                related_pin : "C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
