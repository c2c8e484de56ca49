/* Written by pimro from its own ngspice runs (pimro library, run library-20261219T230003-13368). */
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
            capacitance : 0.0029684056;
            direction : "input";
            fall_capacitance : 0.0029546389;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0029684056;
        }
        pin ("B") {
            capacitance : 0.0029987944;
            direction : "input";
            fall_capacitance : 0.0029907056;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0029987944;
        }
        pin ("C") {
            capacitance : 0.0035270889;
            direction : "input";
            fall_capacitance : 0.0035092500;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0035270889;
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
                    values("0.3261720000, 0.3331250000, 0.3449000000, 0.3637000000, 0.3925350000, 0.4363860000, 0.5048890000, 0.6188600000, 0.8253160000", \
                           "0.3291370000, 0.3360910000, 0.3478660000, 0.3666680000, 0.3955060000, 0.4393570000, 0.5078590000, 0.6218250000, 0.8282730000", \
                           "0.3352200000, 0.3421750000, 0.3539510000, 0.3727510000, 0.4015930000, 0.4454510000, 0.5139570000, 0.6279230000, 0.8343680000", \
                           "0.3463170000, 0.3532430000, 0.3650090000, 0.3838230000, 0.4126710000, 0.4565360000, 0.5250510000, 0.6390200000, 0.8454590000", \
                           "0.3663980000, 0.3734100000, 0.3851410000, 0.4039940000, 0.4328630000, 0.4767530000, 0.5453040000, 0.6592750000, 0.8656970000", \
                           "0.4042890000, 0.4112100000, 0.4232540000, 0.4419370000, 0.4708810000, 0.5149440000, 0.5837000000, 0.6977010000, 0.9040620000", \
                           "0.4769900000, 0.4843020000, 0.4959050000, 0.5149510000, 0.5437190000, 0.5877610000, 0.6572020000, 0.7715300000, 0.9776340000", \
                           "0.6073460000, 0.6149710000, 0.6272140000, 0.6469890000, 0.6766180000, 0.7202110000, 0.7898450000, 0.9043870000, 1.1112700000", \
                           "0.8114780000, 0.8197840000, 0.8334440000, 0.8553220000, 0.8880040000, 0.9355960000, 1.0064500000, 1.1258500000, 1.3358600000");
                }
                cell_rise ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.1148100000, 0.1200530000, 0.1296670000, 0.1475520000, 0.1796120000, 0.2394290000, 0.3558080000, 0.5864240000, 1.0454200000", \
                           "0.1177800000, 0.1230210000, 0.1326270000, 0.1505090000, 0.1825650000, 0.2423780000, 0.3587480000, 0.5893450000, 1.0483100000", \
                           "0.1228610000, 0.1281030000, 0.1376880000, 0.1555660000, 0.1876100000, 0.2474150000, 0.3637830000, 0.5943750000, 1.0533200000", \
                           "0.1320020000, 0.1372540000, 0.1468010000, 0.1646540000, 0.1966530000, 0.2564120000, 0.3727760000, 0.6033850000, 1.0623400000", \
                           "0.1490470000, 0.1542780000, 0.1637940000, 0.1813470000, 0.2133270000, 0.2729360000, 0.3892860000, 0.6199160000, 1.0789100000", \
                           "0.1768140000, 0.1822500000, 0.1919520000, 0.2092380000, 0.2413680000, 0.3009090000, 0.4171610000, 0.6478190000, 1.1069600000", \
                           "0.2159950000, 0.2217140000, 0.2319220000, 0.2497880000, 0.2819340000, 0.3415300000, 0.4578730000, 0.6884310000, 1.1475700000", \
                           "0.2631330000, 0.2694830000, 0.2805530000, 0.2994850000, 0.3324700000, 0.3921240000, 0.5072830000, 0.7381160000, 1.1972900000", \
                           "0.3077920000, 0.3153530000, 0.3281840000, 0.3493020000, 0.3842280000, 0.4452380000, 0.5603730000, 0.7886610000, 1.2480500000");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0512844000, 0.0550418000, 0.0615316000, 0.0725103000, 0.0912483000, 0.1242320000, 0.1852180000, 0.3055570000, 0.5549340000", \
                           "0.0512963000, 0.0550533000, 0.0615433000, 0.0725199000, 0.0912563000, 0.1242370000, 0.1852150000, 0.3055440000, 0.5549050000", \
                           "0.0513494000, 0.0551042000, 0.0615862000, 0.0725787000, 0.0913009000, 0.1242720000, 0.1852420000, 0.3055540000, 0.5549040000", \
                           "0.0515298000, 0.0552878000, 0.0617603000, 0.0727559000, 0.0914554000, 0.1244070000, 0.1853280000, 0.3055950000, 0.5549190000", \
                           "0.0521907000, 0.0558233000, 0.0622302000, 0.0732316000, 0.0918329000, 0.1248290000, 0.1857210000, 0.3057820000, 0.5549800000", \
                           "0.0537991000, 0.0574541000, 0.0633665000, 0.0741708000, 0.0930200000, 0.1255900000, 0.1862790000, 0.3063130000, 0.5551210000", \
                           "0.0534787000, 0.0575395000, 0.0632003000, 0.0742425000, 0.0930494000, 0.1257850000, 0.1877890000, 0.3074090000, 0.5559730000", \
                           "0.0571992000, 0.0615207000, 0.0672471000, 0.0778510000, 0.0967824000, 0.1296290000, 0.1887460000, 0.3090480000, 0.5576890000", \
                           "0.0671182000, 0.0709500000, 0.0779696000, 0.0889090000, 0.1083710000, 0.1419280000, 0.2006060000, 0.3185840000, 0.5633640000");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0317897000, 0.0367881000, 0.0488467000, 0.0679568000, 0.1065730000, 0.1861150000, 0.3487930000, 0.6761500000, 1.3297100000", \
                           "0.0318286000, 0.0368180000, 0.0488701000, 0.0679644000, 0.1065680000, 0.1860990000, 0.3487640000, 0.6761040000, 1.3296500000", \
                           "0.0319748000, 0.0369165000, 0.0489772000, 0.0680182000, 0.1065920000, 0.1860960000, 0.3487580000, 0.6760880000, 1.3296200000", \
                           "0.0325015000, 0.0373793000, 0.0469386000, 0.0682598000, 0.1066990000, 0.1861400000, 0.3487640000, 0.6760920000, 1.3296200000", \
                           "0.0332299000, 0.0382951000, 0.0478246000, 0.0688050000, 0.1069910000, 0.1862110000, 0.3488040000, 0.6761310000, 1.3296400000", \
                           "0.0341946000, 0.0392988000, 0.0487290000, 0.0700893000, 0.1082440000, 0.1869490000, 0.3490680000, 0.6762760000, 1.3296700000", \
                           "0.0377457000, 0.0424650000, 0.0514542000, 0.0698690000, 0.1108910000, 0.1892280000, 0.3502780000, 0.6768390000, 1.3298900000", \
                           "0.0426728000, 0.0475313000, 0.0566574000, 0.0743550000, 0.1115350000, 0.1921150000, 0.3521050000, 0.6792370000, 1.3312100000", \
                           "0.0521963000, 0.0570231000, 0.0660623000, 0.0830020000, 0.1184460000, 0.1938330000, 0.3533210000, 0.6841640000, 1.3337200000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.3001710000, 0.3070500000, 0.3188860000, 0.3382750000, 0.3688640000, 0.4157620000, 0.4882450000, 0.6065390000, 0.8161950000", \
                           "0.3009910000, 0.3078610000, 0.3196820000, 0.3390620000, 0.3696390000, 0.4165250000, 0.4889870000, 0.6072540000, 0.8168590000", \
                           "0.3032490000, 0.3101040000, 0.3219070000, 0.3412570000, 0.3718140000, 0.4186810000, 0.4911270000, 0.6093730000, 0.8189390000", \
                           "0.3100260000, 0.3168630000, 0.3286520000, 0.3479780000, 0.3784950000, 0.4253310000, 0.4977700000, 0.6160040000, 0.8255500000", \
                           "0.3277690000, 0.3346290000, 0.3464020000, 0.3657320000, 0.3962020000, 0.4430300000, 0.5154680000, 0.6336910000, 0.8432180000", \
                           "0.3683500000, 0.3750320000, 0.3868930000, 0.4063640000, 0.4368060000, 0.4836030000, 0.5561040000, 0.6743980000, 0.8838890000", \
                           "0.4533680000, 0.4601610000, 0.4720740000, 0.4911730000, 0.5210890000, 0.5676610000, 0.6408890000, 0.7594010000, 0.9687660000", \
                           "0.6075120000, 0.6145100000, 0.6270940000, 0.6471590000, 0.6783790000, 0.7249910000, 0.7980140000, 0.9170680000, 1.1268600000", \
                           "0.8325740000, 0.8410280000, 0.8557860000, 0.8788870000, 0.9135650000, 0.9642750000, 1.0404900000, 1.1662400000, 1.3814200000");
                }
                cell_rise ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.1121320000, 0.1177050000, 0.1277670000, 0.1459590000, 0.1788050000, 0.2391360000, 0.3555480000, 0.5860150000, 1.0448600000", \
                           "0.1153410000, 0.1209130000, 0.1309720000, 0.1490870000, 0.1819320000, 0.2422700000, 0.3586810000, 0.5891270000, 1.0479400000", \
                           "0.1211280000, 0.1266980000, 0.1367560000, 0.1547640000, 0.1875930000, 0.2479300000, 0.3643500000, 0.5947870000, 1.0535800000", \
                           "0.1317870000, 0.1373680000, 0.1474350000, 0.1653100000, 0.1980730000, 0.2583580000, 0.3748010000, 0.6052750000, 1.0640700000", \
                           "0.1521190000, 0.1576740000, 0.1677260000, 0.1855110000, 0.2180180000, 0.2781590000, 0.3945870000, 0.6251630000, 1.0840300000", \
                           "0.1843830000, 0.1902700000, 0.2006980000, 0.2189190000, 0.2511170000, 0.3113410000, 0.4277560000, 0.6583800000, 1.1173500000", \
                           "0.2233040000, 0.2295080000, 0.2405650000, 0.2596520000, 0.2932970000, 0.3540660000, 0.4710230000, 0.7016220000, 1.1606600000", \
                           "0.2662810000, 0.2730410000, 0.2850090000, 0.3053350000, 0.3400700000, 0.4016830000, 0.5183530000, 0.7505580000, 1.2095700000", \
                           "0.3013910000, 0.3096200000, 0.3235350000, 0.3461610000, 0.3832410000, 0.4477700000, 0.5654790000, 0.7953270000, 1.2562000000");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0494776000, 0.0536513000, 0.0611112000, 0.0740202000, 0.0955668000, 0.1313670000, 0.1941910000, 0.3144630000, 0.5608510000", \
                           "0.0494540000, 0.0536264000, 0.0610821000, 0.0739835000, 0.0955192000, 0.1313070000, 0.1941130000, 0.3143670000, 0.5607240000", \
                           "0.0494846000, 0.0536551000, 0.0611118000, 0.0739902000, 0.0955064000, 0.1312850000, 0.1940850000, 0.3143140000, 0.5606330000", \
                           "0.0496870000, 0.0537906000, 0.0612585000, 0.0741119000, 0.0955994000, 0.1313840000, 0.1941430000, 0.3143300000, 0.5606120000", \
                           "0.0500898000, 0.0544732000, 0.0618279000, 0.0746558000, 0.0959641000, 0.1315580000, 0.1943690000, 0.3144510000, 0.5606680000", \
                           "0.0524916000, 0.0556707000, 0.0630386000, 0.0756639000, 0.0964950000, 0.1321690000, 0.1951200000, 0.3150250000, 0.5608470000", \
                           "0.0515655000, 0.0548815000, 0.0624426000, 0.0750634000, 0.0963842000, 0.1323060000, 0.1961230000, 0.3162760000, 0.5614920000", \
                           "0.0585995000, 0.0618902000, 0.0684253000, 0.0801464000, 0.1012150000, 0.1363400000, 0.1981230000, 0.3181190000, 0.5636920000", \
                           "0.0730070000, 0.0772210000, 0.0846716000, 0.0963629000, 0.1164060000, 0.1523970000, 0.2144560000, 0.3351560000, 0.5748820000");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0337530000, 0.0388113000, 0.0486021000, 0.0699050000, 0.1082250000, 0.1870470000, 0.3489640000, 0.6759880000, 1.3295300000", \
                           "0.0337905000, 0.0388371000, 0.0486235000, 0.0699104000, 0.1082150000, 0.1870240000, 0.3489300000, 0.6759470000, 1.3294900000", \
                           "0.0339012000, 0.0389604000, 0.0486827000, 0.0699524000, 0.1082290000, 0.1870120000, 0.3489070000, 0.6759090000, 1.3294500000", \
                           "0.0343903000, 0.0393831000, 0.0490003000, 0.0702256000, 0.1083760000, 0.1870420000, 0.3489000000, 0.6758940000, 1.3294100000", \
                           "0.0350538000, 0.0402770000, 0.0498323000, 0.0686419000, 0.1088190000, 0.1872090000, 0.3488990000, 0.6759130000, 1.3294100000", \
                           "0.0374992000, 0.0424659000, 0.0521883000, 0.0704889000, 0.1107120000, 0.1884410000, 0.3493440000, 0.6760550000, 1.3294900000", \
                           "0.0408484000, 0.0456890000, 0.0557026000, 0.0741141000, 0.1127110000, 0.1926120000, 0.3523970000, 0.6767470000, 1.3297400000", \
                           "0.0472815000, 0.0521806000, 0.0615306000, 0.0796206000, 0.1170930000, 0.1969230000, 0.3565970000, 0.6814920000, 1.3315300000", \
                           "0.0586877000, 0.0638932000, 0.0729451000, 0.0900691000, 0.1254300000, 0.2039100000, 0.3590510000, 0.6850700000, 1.3375800000");
                }
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.3386730000, 0.3456440000, 0.3574460000, 0.3762780000, 0.4051500000, 0.4490390000, 0.5175720000, 0.6315710000, 0.8380700000", \
                           "0.3400350000, 0.3470040000, 0.3588020000, 0.3776340000, 0.4065070000, 0.4503940000, 0.5189170000, 0.6328900000, 0.8393500000", \
                           "0.3431550000, 0.3501100000, 0.3618980000, 0.3807280000, 0.4095990000, 0.4534890000, 0.5220120000, 0.6359790000, 0.8424190000", \
                           "0.3508350000, 0.3577940000, 0.3695570000, 0.3883670000, 0.4172470000, 0.4611360000, 0.5296610000, 0.6436280000, 0.8500570000", \
                           "0.3691570000, 0.3760990000, 0.3878640000, 0.4067010000, 0.4356110000, 0.4795140000, 0.5480830000, 0.6620520000, 0.8684620000", \
                           "0.4096990000, 0.4164250000, 0.4283650000, 0.4472560000, 0.4762530000, 0.5203200000, 0.5890290000, 0.7030510000, 0.9093990000", \
                           "0.4937220000, 0.5004600000, 0.5123590000, 0.5313610000, 0.5600130000, 0.6038370000, 0.6731570000, 0.7873760000, 0.9935680000", \
                           "0.6526700000, 0.6598700000, 0.6724200000, 0.6915740000, 0.7207560000, 0.7638600000, 0.8326500000, 0.9474390000, 1.1541200000", \
                           "0.8926940000, 0.9017250000, 0.9163770000, 0.9396460000, 0.9735450000, 1.0219200000, 1.0926900000, 1.2122700000, 1.4215200000");
                }
                cell_rise ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.1155150000, 0.1207580000, 0.1303020000, 0.1474660000, 0.1802030000, 0.2404920000, 0.3568500000, 0.5872630000, 1.0460700000", \
                           "0.1186290000, 0.1238710000, 0.1334120000, 0.1505710000, 0.1832880000, 0.2435840000, 0.3599390000, 0.5903320000, 1.0491000000", \
                           "0.1243880000, 0.1296290000, 0.1391690000, 0.1563200000, 0.1883510000, 0.2486480000, 0.3650140000, 0.5954060000, 1.0541600000", \
                           "0.1351140000, 0.1403620000, 0.1498980000, 0.1670350000, 0.1983160000, 0.2577280000, 0.3741380000, 0.6048590000, 1.0639000000", \
                           "0.1555100000, 0.1607280000, 0.1702970000, 0.1873940000, 0.2185770000, 0.2778190000, 0.3942300000, 0.6250100000, 1.0841100000", \
                           "0.1901480000, 0.1954740000, 0.2051420000, 0.2224200000, 0.2536230000, 0.3126890000, 0.4290390000, 0.6599110000, 1.1191400000", \
                           "0.2339800000, 0.2397600000, 0.2499720000, 0.2678380000, 0.2999180000, 0.3591900000, 0.4755390000, 0.7064220000, 1.1656600000", \
                           "0.2829280000, 0.2893900000, 0.3006640000, 0.3196690000, 0.3526080000, 0.4123160000, 0.5278200000, 0.7588850000, 1.2182300000", \
                           "0.3256890000, 0.3336690000, 0.3471560000, 0.3688550000, 0.4038980000, 0.4646670000, 0.5803420000, 0.8090510000, 1.2683500000");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0513128000, 0.0550716000, 0.0615639000, 0.0725451000, 0.0912858000, 0.1242750000, 0.1852820000, 0.3056590000, 0.5550850000", \
                           "0.0513062000, 0.0550639000, 0.0615549000, 0.0725322000, 0.0912685000, 0.1242490000, 0.1852380000, 0.3055890000, 0.5549790000", \
                           "0.0513458000, 0.0550877000, 0.0615905000, 0.0725706000, 0.0913022000, 0.1242740000, 0.1852440000, 0.3055730000, 0.5549300000", \
                           "0.0515129000, 0.0553024000, 0.0617530000, 0.0727609000, 0.0914845000, 0.1244250000, 0.1853130000, 0.3056130000, 0.5549320000", \
                           "0.0519705000, 0.0558621000, 0.0623097000, 0.0733591000, 0.0919712000, 0.1248050000, 0.1856260000, 0.3058140000, 0.5549730000", \
                           "0.0541941000, 0.0573996000, 0.0635891000, 0.0744855000, 0.0927387000, 0.1256910000, 0.1865190000, 0.3064980000, 0.5552300000", \
                           "0.0544191000, 0.0568892000, 0.0636710000, 0.0745716000, 0.0932705000, 0.1265030000, 0.1877260000, 0.3076470000, 0.5560080000", \
                           "0.0577829000, 0.0604516000, 0.0672904000, 0.0772961000, 0.0947107000, 0.1275070000, 0.1881040000, 0.3087190000, 0.5572520000", \
                           "0.0747857000, 0.0778052000, 0.0850975000, 0.0957171000, 0.1130840000, 0.1448160000, 0.2018740000, 0.3196320000, 0.5638020000");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0005000000, 0.0009970400, 0.0019881800, 0.0039645800, 0.0079056900, 0.0157646000, 0.0314358000, 0.0626856000, 0.1250000000");
                    values("0.0317937000, 0.0367888000, 0.0465395000, 0.0658339000, 0.1082100000, 0.1870240000, 0.3489240000, 0.6759350000, 1.3294800000", \
                           "0.0318178000, 0.0368178000, 0.0465586000, 0.0658398000, 0.1082060000, 0.1870080000, 0.3488960000, 0.6758910000, 1.3294200000", \
                           "0.0319763000, 0.0369568000, 0.0466625000, 0.0658886000, 0.1082250000, 0.1870120000, 0.3488870000, 0.6758770000, 1.3293900000", \
                           "0.0325420000, 0.0373580000, 0.0470074000, 0.0661209000, 0.1050870000, 0.1854010000, 0.3487640000, 0.6763270000, 1.3298600000", \
                           "0.0333329000, 0.0380186000, 0.0478636000, 0.0664647000, 0.1053980000, 0.1854300000, 0.3488140000, 0.6763540000, 1.3298700000", \
                           "0.0348902000, 0.0395342000, 0.0490879000, 0.0674634000, 0.1063820000, 0.1861820000, 0.3490190000, 0.6764180000, 1.3299200000", \
                           "0.0388752000, 0.0433519000, 0.0521380000, 0.0703967000, 0.1086930000, 0.1887960000, 0.3508930000, 0.6769440000, 1.3302000000", \
                           "0.0454234000, 0.0497292000, 0.0584838000, 0.0754582000, 0.1122680000, 0.1904180000, 0.3535440000, 0.6802740000, 1.3310700000", \
                           "0.0570007000, 0.0618746000, 0.0703766000, 0.0863671000, 0.1203140000, 0.1945160000, 0.3551250000, 0.6829120000, 1.3359300000");
                }
                related_pin : "C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
