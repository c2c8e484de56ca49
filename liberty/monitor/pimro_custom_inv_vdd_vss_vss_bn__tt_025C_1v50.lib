/* Written by pimro from its own ngspice runs (pimro library, run library-20261221T091151-2678). */
library ("pimro_custom_inv_vdd_vss_vss_bn__tt_025C_1v50") {
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 1.5183700000;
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
        index_1("0.0030535000, 0.0045012600, 0.0066354500, 0.0097815200, 0.0144192000, 0.0212559000, 0.0313339000, 0.0461903000, 0.0680906000, 0.1003740000, 0.1479650000, 0.2181200000, 0.3215380000, 0.4739890000, 0.6987220000, 1.0300100000, 1.5183700000");
        index_2("0.0195780000, 0.0276888000, 0.0391596000, 0.0553825000, 0.0783261000, 0.1107750000, 0.1566670000");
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
    cell ("pimro_custom_inv_vdd_vss_vss_bn") {
        leakage_power () {
            value : 0.0016893107;
            when : "!A";
        }
        leakage_power () {
            value : 0.0164419155;
            when : "A";
        }
        area : 7.3900000000;
        cell_leakage_power : 0.0090656131;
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
            capacitance : 0.0195832667;
            direction : "input";
            fall_capacitance : 0.0195780667;
            max_transition : 1.5183700000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0195832667;
        }
        pin ("VBN") {
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1566670000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_17x7") {
                    index_1("0.0030535000, 0.0045012600, 0.0066354500, 0.0097815200, 0.0144192000, 0.0212559000, 0.0313339000, 0.0461903000, 0.0680906000, 0.1003740000, 0.1479650000, 0.2181200000, 0.3215380000, 0.4739890000, 0.6987220000, 1.0300100000, 1.5183700000");
                    index_2("0.0195780000, 0.0276888000, 0.0391596000, 0.0553825000, 0.0783261000, 0.1107750000, 0.1566670000");
                    values("0.0429753000, 0.0520859000, 0.0647965000, 0.0826274000, 0.1077500000, 0.1432140000, 0.1933130000", \
                           "0.0436260000, 0.0527995000, 0.0655568000, 0.0834316000, 0.1085830000, 0.1440570000, 0.1941670000", \
                           "0.0445196000, 0.0537720000, 0.0665971000, 0.0845194000, 0.1097050000, 0.1452140000, 0.1953410000", \
                           "0.0457517000, 0.0551064000, 0.0680119000, 0.0860005000, 0.1112450000, 0.1467860000, 0.1969420000", \
                           "0.0474822000, 0.0569480000, 0.0699592000, 0.0880423000, 0.1133490000, 0.1489410000, 0.1991290000", \
                           "0.0499941000, 0.0595555000, 0.0726927000, 0.0908784000, 0.1162700000, 0.1519380000, 0.2021820000", \
                           "0.0536722000, 0.0633631000, 0.0766056000, 0.0949167000, 0.1204200000, 0.1561720000, 0.2064730000", \
                           "0.0591752000, 0.0689778000, 0.0823639000, 0.1007730000, 0.1264060000, 0.1622650000, 0.2126580000", \
                           "0.0675068000, 0.0773653000, 0.0908716000, 0.1094360000, 0.1351920000, 0.1711530000, 0.2216570000", \
                           "0.0799666000, 0.0900148000, 0.1035650000, 0.1222520000, 0.1481520000, 0.1842590000, 0.2348490000", \
                           "0.0954829000, 0.1077410000, 0.1226120000, 0.1413660000, 0.1673570000, 0.2035850000, 0.2543350000", \
                           "0.1140800000, 0.1291490000, 0.1473890000, 0.1693020000, 0.1959750000, 0.2322850000, 0.2831300000", \
                           "0.1362900000, 0.1548560000, 0.1772730000, 0.2041980000, 0.2363770000, 0.2749520000, 0.3258590000", \
                           "0.1624850000, 0.1854580000, 0.2131470000, 0.2463100000, 0.2858900000, 0.3329550000, 0.3891520000", \
                           "0.1928840000, 0.2215210000, 0.2558590000, 0.2968890000, 0.3456200000, 0.4034840000, 0.4721980000", \
                           "0.2270430000, 0.2629220000, 0.3059930000, 0.3568350000, 0.4172970000, 0.4886600000, 0.5731530000", \
                           "0.2638130000, 0.3089970000, 0.3629760000, 0.4270160000, 0.5022970000, 0.5907770000, 0.6950020000");
                }
                cell_rise ("delay_17x7") {
                    index_1("0.0030535000, 0.0045012600, 0.0066354500, 0.0097815200, 0.0144192000, 0.0212559000, 0.0313339000, 0.0461903000, 0.0680906000, 0.1003740000, 0.1479650000, 0.2181200000, 0.3215380000, 0.4739890000, 0.6987220000, 1.0300100000, 1.5183700000");
                    index_2("0.0195780000, 0.0276888000, 0.0391596000, 0.0553825000, 0.0783261000, 0.1107750000, 0.1566670000");
                    values("0.1210400000, 0.1499220000, 0.1904540000, 0.2475160000, 0.3280380000, 0.4417520000, 0.6024230000", \
                           "0.1210960000, 0.1501100000, 0.1907460000, 0.2478900000, 0.3284600000, 0.4422480000, 0.6029850000", \
                           "0.1210700000, 0.1502690000, 0.1910430000, 0.2483110000, 0.3289290000, 0.4427520000, 0.6036210000", \
                           "0.1210630000, 0.1504800000, 0.1914300000, 0.2488340000, 0.3296140000, 0.4434980000, 0.6044360000", \
                           "0.1212250000, 0.1508820000, 0.1920720000, 0.2496750000, 0.3306050000, 0.4446520000, 0.6056170000", \
                           "0.1218930000, 0.1517910000, 0.1932500000, 0.2511150000, 0.3322530000, 0.4464040000, 0.6075440000", \
                           "0.1236770000, 0.1537480000, 0.1954240000, 0.2535350000, 0.3349190000, 0.4493610000, 0.6106450000", \
                           "0.1273590000, 0.1574860000, 0.1993580000, 0.2577200000, 0.3393960000, 0.4540540000, 0.6155410000", \
                           "0.1341580000, 0.1641650000, 0.2060630000, 0.2645770000, 0.3464950000, 0.4614230000, 0.6231660000", \
                           "0.1456340000, 0.1753870000, 0.2171260000, 0.2756460000, 0.3576600000, 0.4728360000, 0.6349360000", \
                           "0.1640240000, 0.1934460000, 0.2348520000, 0.2931780000, 0.3751470000, 0.4904870000, 0.6527290000", \
                           "0.1926030000, 0.2215300000, 0.2625070000, 0.3204460000, 0.4021610000, 0.5173580000, 0.6796730000", \
                           "0.2331150000, 0.2645300000, 0.3048620000, 0.3622740000, 0.4434690000, 0.5582350000, 0.7204040000", \
                           "0.2837070000, 0.3213350000, 0.3677590000, 0.4256000000, 0.5060730000, 0.6202310000, 0.7818210000", \
                           "0.3467270000, 0.3924870000, 0.4484330000, 0.5167360000, 0.6003920000, 0.7134670000, 0.8742280000", \
                           "0.4248070000, 0.4811170000, 0.5492710000, 0.6317370000, 0.7316510000, 0.8534830000, 1.0126700000", \
                           "0.5213920000, 0.5906520000, 0.6744500000, 0.7751520000, 0.8962840000, 1.0421900000, 1.2189800000");
                }
                fall_transition ("delay_17x7") {
                    index_1("0.0030535000, 0.0045012600, 0.0066354500, 0.0097815200, 0.0144192000, 0.0212559000, 0.0313339000, 0.0461903000, 0.0680906000, 0.1003740000, 0.1479650000, 0.2181200000, 0.3215380000, 0.4739890000, 0.6987220000, 1.0300100000, 1.5183700000");
                    index_2("0.0195780000, 0.0276888000, 0.0391596000, 0.0553825000, 0.0783261000, 0.1107750000, 0.1566670000");
                    values("0.0367605000, 0.0483686000, 0.0647890000, 0.0879876000, 0.1208090000, 0.1671620000, 0.2327140000", \
                           "0.0367680000, 0.0483771000, 0.0647889000, 0.0879888000, 0.1207540000, 0.1672080000, 0.2328020000", \
                           "0.0367650000, 0.0483815000, 0.0647900000, 0.0879711000, 0.1208060000, 0.1671900000, 0.2328170000", \
                           "0.0367791000, 0.0483715000, 0.0647802000, 0.0879926000, 0.1207890000, 0.1672050000, 0.2327720000", \
                           "0.0367842000, 0.0483758000, 0.0647756000, 0.0879744000, 0.1207910000, 0.1671530000, 0.2328140000", \
                           "0.0367974000, 0.0483897000, 0.0648043000, 0.0879707000, 0.1208100000, 0.1671500000, 0.2327170000", \
                           "0.0368044000, 0.0484108000, 0.0648103000, 0.0879888000, 0.1208100000, 0.1671340000, 0.2328240000", \
                           "0.0367990000, 0.0483996000, 0.0648078000, 0.0880118000, 0.1208320000, 0.1672250000, 0.2327700000", \
                           "0.0375159000, 0.0485306000, 0.0648196000, 0.0880337000, 0.1208250000, 0.1672200000, 0.2327340000", \
                           "0.0413234000, 0.0510516000, 0.0658910000, 0.0881923000, 0.1208550000, 0.1671790000, 0.2328420000", \
                           "0.0499295000, 0.0584371000, 0.0713544000, 0.0913302000, 0.1218870000, 0.1671890000, 0.2328420000", \
                           "0.0614223000, 0.0714459000, 0.0839831000, 0.1013160000, 0.1285520000, 0.1703510000, 0.2332590000", \
                           "0.0772358000, 0.0886349000, 0.1029220000, 0.1213640000, 0.1451210000, 0.1821400000, 0.2397460000", \
                           "0.0983787000, 0.1117880000, 0.1285310000, 0.1493510000, 0.1756510000, 0.2089990000, 0.2594580000", \
                           "0.1264380000, 0.1426780000, 0.1623230000, 0.1864720000, 0.2168230000, 0.2539400000, 0.3019520000", \
                           "0.1638340000, 0.1834170000, 0.2072560000, 0.2358480000, 0.2708830000, 0.3148510000, 0.3687510000", \
                           "0.2136040000, 0.2377690000, 0.2663810000, 0.3009700000, 0.3424360000, 0.3933420000, 0.4568110000");
                }
                rise_transition ("delay_17x7") {
                    index_1("0.0030535000, 0.0045012600, 0.0066354500, 0.0097815200, 0.0144192000, 0.0212559000, 0.0313339000, 0.0461903000, 0.0680906000, 0.1003740000, 0.1479650000, 0.2181200000, 0.3215380000, 0.4739890000, 0.6987220000, 1.0300100000, 1.5183700000");
                    index_2("0.0195780000, 0.0276888000, 0.0391596000, 0.0553825000, 0.0783261000, 0.1107750000, 0.1566670000");
                    values("0.1304260000, 0.1677850000, 0.2204780000, 0.2949320000, 0.4001730000, 0.5490100000, 0.7593530000", \
                           "0.1304600000, 0.1677850000, 0.2204760000, 0.2948700000, 0.4001850000, 0.5489780000, 0.7591920000", \
                           "0.1303910000, 0.1677080000, 0.2204810000, 0.2949510000, 0.4002250000, 0.5490400000, 0.7593610000", \
                           "0.1304350000, 0.1677160000, 0.2204850000, 0.2949120000, 0.4001760000, 0.5490440000, 0.7593620000", \
                           "0.1304600000, 0.1677210000, 0.2204060000, 0.2949330000, 0.4002030000, 0.5489960000, 0.7591970000", \
                           "0.1303980000, 0.1677540000, 0.2204070000, 0.2949570000, 0.4001440000, 0.5490440000, 0.7593590000", \
                           "0.1304610000, 0.1677510000, 0.2204240000, 0.2948740000, 0.4001240000, 0.5488560000, 0.7593550000", \
                           "0.1303950000, 0.1677430000, 0.2204480000, 0.2949170000, 0.4001480000, 0.5488460000, 0.7593660000", \
                           "0.1304570000, 0.1677230000, 0.2204480000, 0.2949030000, 0.4001360000, 0.5489700000, 0.7593560000", \
                           "0.1302980000, 0.1677150000, 0.2204610000, 0.2949450000, 0.4000980000, 0.5489670000, 0.7592750000", \
                           "0.1313210000, 0.1674250000, 0.2204010000, 0.2949240000, 0.4001690000, 0.5489780000, 0.7592400000", \
                           "0.1387790000, 0.1717650000, 0.2212460000, 0.2948680000, 0.4002030000, 0.5489030000, 0.7591740000", \
                           "0.1566780000, 0.1853710000, 0.2300930000, 0.2982800000, 0.4000840000, 0.5489790000, 0.7593650000", \
                           "0.1862020000, 0.2145710000, 0.2530750000, 0.3140690000, 0.4080940000, 0.5499760000, 0.7593240000", \
                           "0.2209930000, 0.2549470000, 0.2990240000, 0.3512500000, 0.4349150000, 0.5650650000, 0.7627090000", \
                           "0.2735020000, 0.3102070000, 0.3575420000, 0.4183350000, 0.4937600000, 0.6083800000, 0.7887980000", \
                           "0.3453070000, 0.3876670000, 0.4406550000, 0.5066190000, 0.5919800000, 0.6997340000, 0.8574040000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
