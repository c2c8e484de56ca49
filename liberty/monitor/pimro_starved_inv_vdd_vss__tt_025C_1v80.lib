/* Written by pimro from its own ngspice runs (pimro library, run library-20261221T034315-9864). */
library ("pimro_starved_inv_vdd_vss__tt_025C_1v80") {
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
    lu_table_template ("delay_17x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0025058000, 0.0037369600, 0.0055730100, 0.0083111500, 0.0123946000, 0.0184843000, 0.0275661000, 0.0411100000, 0.0613082000, 0.0914304000, 0.1363520000, 0.2033450000, 0.3032530000, 0.4522480000, 0.6744480000, 1.0058200000, 1.5000000000");
        index_2("0.0206223000, 0.0291648000, 0.0412456000, 0.0583307000, 0.0824928000, 0.1166640000, 0.1649890000");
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
    cell ("pimro_starved_inv_vdd_vss") {
        leakage_power () {
            value : 0.0026486669;
            when : "!A";
        }
        leakage_power () {
            value : 0.0387682920;
            when : "A";
        }
        area : 5.0150000000;
        cell_leakage_power : 0.0207084795;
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
            capacitance : 0.0206236111;
            direction : "input";
            fall_capacitance : 0.0206236111;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0206223889;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1649890000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_17x7") {
                    index_1("0.0025058000, 0.0037369600, 0.0055730100, 0.0083111500, 0.0123946000, 0.0184843000, 0.0275661000, 0.0411100000, 0.0613082000, 0.0914304000, 0.1363520000, 0.2033450000, 0.3032530000, 0.4522480000, 0.6744480000, 1.0058200000, 1.5000000000");
                    index_2("0.0206223000, 0.0291648000, 0.0412456000, 0.0583307000, 0.0824928000, 0.1166640000, 0.1649890000");
                    values("0.0338297000, 0.0413256000, 0.0516759000, 0.0660648000, 0.0861854000, 0.1144180000, 0.1541510000", \
                           "0.0339545000, 0.0415113000, 0.0519116000, 0.0663387000, 0.0864899000, 0.1147460000, 0.1544830000", \
                           "0.0342109000, 0.0418396000, 0.0523061000, 0.0667871000, 0.0869799000, 0.1152550000, 0.1550260000", \
                           "0.0346974000, 0.0424038000, 0.0529503000, 0.0674985000, 0.0877411000, 0.1160640000, 0.1558730000", \
                           "0.0355752000, 0.0433517000, 0.0539823000, 0.0686169000, 0.0889319000, 0.1173210000, 0.1571600000", \
                           "0.0371001000, 0.0449208000, 0.0556213000, 0.0703497000, 0.0907498000, 0.1192090000, 0.1591010000", \
                           "0.0396787000, 0.0474964000, 0.0582391000, 0.0730368000, 0.0935293000, 0.1220750000, 0.1620460000", \
                           "0.0439358000, 0.0516697000, 0.0623861000, 0.0772161000, 0.0977786000, 0.1264070000, 0.1664560000", \
                           "0.0507587000, 0.0583301000, 0.0689323000, 0.0837092000, 0.1042940000, 0.1329920000, 0.1731270000", \
                           "0.0591911000, 0.0681526000, 0.0791648000, 0.0937868000, 0.1142920000, 0.1429960000, 0.1832030000", \
                           "0.0687361000, 0.0795437000, 0.0928377000, 0.1091350000, 0.1296340000, 0.1582340000, 0.1984140000", \
                           "0.0791806000, 0.0922880000, 0.1083870000, 0.1280650000, 0.1520550000, 0.1814350000, 0.2214900000", \
                           "0.0900836000, 0.1059610000, 0.1255370000, 0.1494600000, 0.1785510000, 0.2137950000, 0.2564740000", \
                           "0.1007670000, 0.1199780000, 0.1437200000, 0.1728150000, 0.2082200000, 0.2510090000, 0.3026590000", \
                           "0.1103330000, 0.1334220000, 0.1620640000, 0.1973310000, 0.2403580000, 0.2924320000, 0.3552910000", \
                           "0.1174010000, 0.1448740000, 0.1791960000, 0.2216980000, 0.2737530000, 0.3370340000, 0.4135420000", \
                           "0.1197320000, 0.1523150000, 0.1930800000, 0.2438340000, 0.3064090000, 0.3829800000, 0.4757590000");
                }
                cell_rise ("delay_17x7") {
                    index_1("0.0025058000, 0.0037369600, 0.0055730100, 0.0083111500, 0.0123946000, 0.0184843000, 0.0275661000, 0.0411100000, 0.0613082000, 0.0914304000, 0.1363520000, 0.2033450000, 0.3032530000, 0.4522480000, 0.6744480000, 1.0058200000, 1.5000000000");
                    index_2("0.0206223000, 0.0291648000, 0.0412456000, 0.0583307000, 0.0824928000, 0.1166640000, 0.1649890000");
                    values("0.0188912000, 0.0232567000, 0.0293488000, 0.0378925000, 0.0499258000, 0.0668996000, 0.0908663000", \
                           "0.0193760000, 0.0237690000, 0.0298834000, 0.0384466000, 0.0504863000, 0.0674656000, 0.0914485000", \
                           "0.0200794000, 0.0245153000, 0.0306493000, 0.0392423000, 0.0513059000, 0.0683065000, 0.0922919000", \
                           "0.0211471000, 0.0256125000, 0.0317921000, 0.0404005000, 0.0524938000, 0.0695047000, 0.0935124000", \
                           "0.0227791000, 0.0272756000, 0.0334843000, 0.0421362000, 0.0542504000, 0.0712901000, 0.0953072000", \
                           "0.0252942000, 0.0297972000, 0.0360401000, 0.0447248000, 0.0568691000, 0.0739436000, 0.0979964000", \
                           "0.0291709000, 0.0336611000, 0.0399084000, 0.0486179000, 0.0607962000, 0.0779105000, 0.1019910000", \
                           "0.0351374000, 0.0395708000, 0.0457932000, 0.0544982000, 0.0667064000, 0.0838356000, 0.1079540000", \
                           "0.0428445000, 0.0482970000, 0.0547360000, 0.0634115000, 0.0756018000, 0.0927521000, 0.1168740000", \
                           "0.0522555000, 0.0590925000, 0.0672427000, 0.0768942000, 0.0890362000, 0.1061390000, 0.1302710000", \
                           "0.0637657000, 0.0723730000, 0.0826082000, 0.0947300000, 0.1090160000, 0.1263220000, 0.1503990000", \
                           "0.0777547000, 0.0885846000, 0.1014830000, 0.1167270000, 0.1346560000, 0.1556920000, 0.1806400000", \
                           "0.0947640000, 0.1083070000, 0.1245140000, 0.1437010000, 0.1662710000, 0.1926860000, 0.2235830000", \
                           "0.1155880000, 0.1323550000, 0.1525560000, 0.1766570000, 0.2050150000, 0.2382720000, 0.2770880000", \
                           "0.1414140000, 0.1618940000, 0.1868020000, 0.2167300000, 0.2522890000, 0.2940950000, 0.3429910000", \
                           "0.1739550000, 0.1987240000, 0.2290920000, 0.2658330000, 0.3099030000, 0.3621750000, 0.4235570000", \
                           "0.2154530000, 0.2452810000, 0.2819280000, 0.3266230000, 0.3806350000, 0.4453220000, 0.5218430000");
                }
                fall_transition ("delay_17x7") {
                    index_1("0.0025058000, 0.0037369600, 0.0055730100, 0.0083111500, 0.0123946000, 0.0184843000, 0.0275661000, 0.0411100000, 0.0613082000, 0.0914304000, 0.1363520000, 0.2033450000, 0.3032530000, 0.4522480000, 0.6744480000, 1.0058200000, 1.5000000000");
                    index_2("0.0206223000, 0.0291648000, 0.0412456000, 0.0583307000, 0.0824928000, 0.1166640000, 0.1649890000");
                    values("0.0308352000, 0.0402251000, 0.0534159000, 0.0719757000, 0.0981162000, 0.1350140000, 0.1872390000", \
                           "0.0308357000, 0.0402334000, 0.0534283000, 0.0719758000, 0.0980968000, 0.1350070000, 0.1872210000", \
                           "0.0308432000, 0.0402253000, 0.0534088000, 0.0719812000, 0.0981282000, 0.1350370000, 0.1872200000", \
                           "0.0308368000, 0.0402308000, 0.0534324000, 0.0719740000, 0.0981262000, 0.1350600000, 0.1872600000", \
                           "0.0308427000, 0.0402368000, 0.0534532000, 0.0719959000, 0.0980986000, 0.1350030000, 0.1871940000", \
                           "0.0308266000, 0.0402463000, 0.0534330000, 0.0720018000, 0.0980932000, 0.1350050000, 0.1872380000", \
                           "0.0307813000, 0.0402130000, 0.0534207000, 0.0719540000, 0.0981142000, 0.1350150000, 0.1871780000", \
                           "0.0312524000, 0.0401713000, 0.0533633000, 0.0719228000, 0.0981254000, 0.1349930000, 0.1872430000", \
                           "0.0339154000, 0.0419519000, 0.0539912000, 0.0718630000, 0.0980144000, 0.1349870000, 0.1872450000", \
                           "0.0401106000, 0.0469999000, 0.0576893000, 0.0739827000, 0.0984930000, 0.1349200000, 0.1871680000", \
                           "0.0483816000, 0.0564642000, 0.0664263000, 0.0807405000, 0.1028760000, 0.1365780000, 0.1872080000", \
                           "0.0591737000, 0.0684465000, 0.0802483000, 0.0948612000, 0.1143650000, 0.1447440000, 0.1913000000", \
                           "0.0729937000, 0.0841848000, 0.0978798000, 0.1148730000, 0.1361750000, 0.1635400000, 0.2050350000", \
                           "0.0905155000, 0.1040060000, 0.1205430000, 0.1407530000, 0.1654560000, 0.1963760000, 0.2353150000", \
                           "0.1126660000, 0.1290140000, 0.1491280000, 0.1735580000, 0.2032060000, 0.2391800000, 0.2840040000", \
                           "0.1409500000, 0.1606840000, 0.1848960000, 0.2147320000, 0.2507140000, 0.2938510000, 0.3467710000", \
                           "0.1780730000, 0.2014730000, 0.2306560000, 0.2662860000, 0.3099240000, 0.3625840000, 0.4262850000");
                }
                rise_transition ("delay_17x7") {
                    index_1("0.0025058000, 0.0037369600, 0.0055730100, 0.0083111500, 0.0123946000, 0.0184843000, 0.0275661000, 0.0411100000, 0.0613082000, 0.0914304000, 0.1363520000, 0.2033450000, 0.3032530000, 0.4522480000, 0.6744480000, 1.0058200000, 1.5000000000");
                    index_2("0.0206223000, 0.0291648000, 0.0412456000, 0.0583307000, 0.0824928000, 0.1166640000, 0.1649890000");
                    values("0.0190184000, 0.0251484000, 0.0337977000, 0.0460602000, 0.0633559000, 0.0878674000, 0.1224860000", \
                           "0.0190130000, 0.0251454000, 0.0337976000, 0.0460568000, 0.0633576000, 0.0878446000, 0.1224800000", \
                           "0.0190183000, 0.0251374000, 0.0338063000, 0.0460567000, 0.0633545000, 0.0878555000, 0.1224850000", \
                           "0.0190116000, 0.0251478000, 0.0337967000, 0.0460480000, 0.0633541000, 0.0878366000, 0.1224850000", \
                           "0.0190080000, 0.0251401000, 0.0338130000, 0.0460611000, 0.0633578000, 0.0878706000, 0.1224850000", \
                           "0.0190137000, 0.0251435000, 0.0337987000, 0.0460608000, 0.0633684000, 0.0878383000, 0.1224830000", \
                           "0.0193773000, 0.0251457000, 0.0338031000, 0.0460568000, 0.0633652000, 0.0878566000, 0.1224800000", \
                           "0.0214120000, 0.0264623000, 0.0342412000, 0.0460561000, 0.0633668000, 0.0878570000, 0.1224740000", \
                           "0.0259315000, 0.0300896000, 0.0368322000, 0.0474410000, 0.0636070000, 0.0878618000, 0.1224800000", \
                           "0.0330157000, 0.0374569000, 0.0429055000, 0.0519821000, 0.0664580000, 0.0887671000, 0.1224910000", \
                           "0.0418946000, 0.0472626000, 0.0537831000, 0.0616454000, 0.0739698000, 0.0938189000, 0.1248000000", \
                           "0.0536611000, 0.0601637000, 0.0681068000, 0.0776583000, 0.0892323000, 0.1060070000, 0.1333340000", \
                           "0.0689613000, 0.0771463000, 0.0868668000, 0.0984740000, 0.1125280000, 0.1294770000, 0.1526760000", \
                           "0.0884318000, 0.0989540000, 0.1113120000, 0.1259130000, 0.1430760000, 0.1635060000, 0.1881970000", \
                           "0.1135360000, 0.1267800000, 0.1424700000, 0.1611410000, 0.1827710000, 0.2081450000, 0.2378100000", \
                           "0.1461690000, 0.1625880000, 0.1824960000, 0.2060360000, 0.2337420000, 0.2656870000, 0.3034460000", \
                           "0.1895760000, 0.2095560000, 0.2341410000, 0.2635950000, 0.2988210000, 0.3396020000, 0.3869040000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
