/* Written by pimro from its own ngspice runs (pimro library, run library-20261221T091151-2678). */
library ("pimro_custom_inv_vdd_vss_vss_bn__tt_025C_1v80") {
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
        index_1("0.0026957900, 0.0040019800, 0.0059410500, 0.0088196400, 0.0130930000, 0.0194369000, 0.0288545000, 0.0428353000, 0.0635901000, 0.0944011000, 0.1401410000, 0.2080430000, 0.3088450000, 0.4584880000, 0.6806370000, 1.0104200000, 1.5000000000");
        index_2("0.0206235000, 0.0291661000, 0.0412472000, 0.0583325000, 0.0824947000, 0.1166650000, 0.1649910000");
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
    cell ("pimro_custom_inv_vdd_vss_vss_bn") {
        leakage_power () {
            value : 0.0026807349;
            when : "!A";
        }
        leakage_power () {
            value : 0.0387670320;
            when : "A";
        }
        area : 7.3900000000;
        cell_leakage_power : 0.0207238834;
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
            capacitance : 0.0206237778;
            direction : "input";
            fall_capacitance : 0.0206235000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0206237778;
        }
        pin ("VBN") {
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1649910000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_17x7") {
                    index_1("0.0026957900, 0.0040019800, 0.0059410500, 0.0088196400, 0.0130930000, 0.0194369000, 0.0288545000, 0.0428353000, 0.0635901000, 0.0944011000, 0.1401410000, 0.2080430000, 0.3088450000, 0.4584880000, 0.6806370000, 1.0104200000, 1.5000000000");
                    index_2("0.0206235000, 0.0291661000, 0.0412472000, 0.0583325000, 0.0824947000, 0.1166650000, 0.1649910000");
                    values("0.0344320000, 0.0416862000, 0.0517659000, 0.0658755000, 0.0857344000, 0.1137340000, 0.1532750000", \
                           "0.0349318000, 0.0422557000, 0.0523905000, 0.0665446000, 0.0864346000, 0.1144600000, 0.1540130000", \
                           "0.0355943000, 0.0430016000, 0.0532113000, 0.0674247000, 0.0873518000, 0.1154070000, 0.1549800000", \
                           "0.0364859000, 0.0439794000, 0.0542760000, 0.0685630000, 0.0885490000, 0.1166470000, 0.1562510000", \
                           "0.0377402000, 0.0453192000, 0.0557112000, 0.0700884000, 0.0901438000, 0.1182960000, 0.1579490000", \
                           "0.0395875000, 0.0472364000, 0.0577230000, 0.0721976000, 0.0923513000, 0.1205740000, 0.1602810000", \
                           "0.0423901000, 0.0500923000, 0.0606530000, 0.0752341000, 0.0954785000, 0.1238010000, 0.1635790000", \
                           "0.0466816000, 0.0544227000, 0.0650538000, 0.0797149000, 0.1000710000, 0.1284900000, 0.1683560000", \
                           "0.0533249000, 0.0610485000, 0.0717120000, 0.0864480000, 0.1068890000, 0.1354100000, 0.1753790000", \
                           "0.0614348000, 0.0706239000, 0.0818514000, 0.0966157000, 0.1171230000, 0.1457350000, 0.1858120000", \
                           "0.0702311000, 0.0814502000, 0.0951711000, 0.1118470000, 0.1325590000, 0.1612350000, 0.2013720000", \
                           "0.0794041000, 0.0931171000, 0.1098880000, 0.1302420000, 0.1547810000, 0.1845090000, 0.2246960000", \
                           "0.0884082000, 0.1051490000, 0.1256300000, 0.1505180000, 0.1804280000, 0.2164310000, 0.2597140000", \
                           "0.0964930000, 0.1168060000, 0.1417460000, 0.1720610000, 0.2086560000, 0.2525880000, 0.3051600000", \
                           "0.1023340000, 0.1269120000, 0.1570900000, 0.1940090000, 0.2385280000, 0.2921700000, 0.3563010000", \
                           "0.1036950000, 0.1333550000, 0.1698510000, 0.2144620000, 0.2685570000, 0.3337050000, 0.4119950000", \
                           "0.0969112000, 0.1327650000, 0.1768650000, 0.2306240000, 0.2959660000, 0.3752770000, 0.4703770000");
                }
                cell_rise ("delay_17x7") {
                    index_1("0.0026957900, 0.0040019800, 0.0059410500, 0.0088196400, 0.0130930000, 0.0194369000, 0.0288545000, 0.0428353000, 0.0635901000, 0.0944011000, 0.1401410000, 0.2080430000, 0.3088450000, 0.4584880000, 0.6806370000, 1.0104200000, 1.5000000000");
                    index_2("0.0206235000, 0.0291661000, 0.0412472000, 0.0583325000, 0.0824947000, 0.1166650000, 0.1649910000");
                    values("0.0799814000, 0.0994563000, 0.1267040000, 0.1650260000, 0.2190410000, 0.2953010000, 0.4030740000", \
                           "0.0799330000, 0.0995364000, 0.1268940000, 0.1652950000, 0.2193760000, 0.2956840000, 0.4034710000", \
                           "0.0798048000, 0.0995707000, 0.1270660000, 0.1655680000, 0.2197410000, 0.2961020000, 0.4039540000", \
                           "0.0796750000, 0.0996437000, 0.1273040000, 0.1659520000, 0.2202160000, 0.2966880000, 0.4046000000", \
                           "0.0797047000, 0.0998655000, 0.1277380000, 0.1665630000, 0.2209860000, 0.2975510000, 0.4055640000", \
                           "0.0802217000, 0.1005230000, 0.1285980000, 0.1676350000, 0.2222380000, 0.2989750000, 0.4070900000", \
                           "0.0817152000, 0.1020700000, 0.1302800000, 0.1695160000, 0.2243310000, 0.3012640000, 0.4095510000", \
                           "0.0848987000, 0.1051670000, 0.1334120000, 0.1727800000, 0.2277990000, 0.3049370000, 0.4134220000", \
                           "0.0907758000, 0.1108270000, 0.1389520000, 0.1783120000, 0.2334420000, 0.3107540000, 0.4194440000", \
                           "0.1007430000, 0.1204680000, 0.1482920000, 0.1874740000, 0.2425410000, 0.3199390000, 0.4287840000", \
                           "0.1168890000, 0.1360470000, 0.1634400000, 0.2022570000, 0.2570680000, 0.3343440000, 0.4432160000", \
                           "0.1376430000, 0.1596900000, 0.1873610000, 0.2255950000, 0.2799130000, 0.3568110000, 0.4654630000", \
                           "0.1632040000, 0.1891870000, 0.2215400000, 0.2618450000, 0.3153910000, 0.3916250000, 0.4997380000", \
                           "0.1945090000, 0.2252240000, 0.2635030000, 0.3108990000, 0.3695700000, 0.4451210000, 0.5523060000", \
                           "0.2333740000, 0.2695490000, 0.3147860000, 0.3708600000, 0.4399430000, 0.5251500000, 0.6326020000", \
                           "0.2827850000, 0.3249240000, 0.3779930000, 0.4442590000, 0.5259700000, 0.6264940000, 0.7500300000", \
                           "0.3472820000, 0.3958340000, 0.4574860000, 0.5348810000, 0.6314220000, 0.7504710000, 0.8962080000");
                }
                fall_transition ("delay_17x7") {
                    index_1("0.0026957900, 0.0040019800, 0.0059410500, 0.0088196400, 0.0130930000, 0.0194369000, 0.0288545000, 0.0428353000, 0.0635901000, 0.0944011000, 0.1401410000, 0.2080430000, 0.3088450000, 0.4584880000, 0.6806370000, 1.0104200000, 1.5000000000");
                    index_2("0.0206235000, 0.0291661000, 0.0412472000, 0.0583325000, 0.0824947000, 0.1166650000, 0.1649910000");
                    values("0.0290783000, 0.0383212000, 0.0513737000, 0.0698829000, 0.0959900000, 0.1329440000, 0.1851760000", \
                           "0.0290833000, 0.0383253000, 0.0513992000, 0.0698852000, 0.0959834000, 0.1329280000, 0.1851950000", \
                           "0.0290891000, 0.0383316000, 0.0513947000, 0.0698622000, 0.0960232000, 0.1329540000, 0.1851970000", \
                           "0.0290938000, 0.0383341000, 0.0514079000, 0.0698945000, 0.0960007000, 0.1329330000, 0.1851950000", \
                           "0.0290970000, 0.0383396000, 0.0514013000, 0.0698860000, 0.0960315000, 0.1329660000, 0.1851990000", \
                           "0.0290989000, 0.0383483000, 0.0514106000, 0.0698954000, 0.0959903000, 0.1329540000, 0.1851450000", \
                           "0.0291130000, 0.0383453000, 0.0514302000, 0.0698822000, 0.0960407000, 0.1329590000, 0.1851250000", \
                           "0.0292891000, 0.0383432000, 0.0514347000, 0.0699106000, 0.0960287000, 0.1329720000, 0.1852190000", \
                           "0.0315422000, 0.0396515000, 0.0518322000, 0.0699057000, 0.0960159000, 0.1329780000, 0.1851290000", \
                           "0.0374412000, 0.0444076000, 0.0551991000, 0.0716614000, 0.0963917000, 0.1329820000, 0.1852150000", \
                           "0.0454140000, 0.0536044000, 0.0637271000, 0.0781703000, 0.1004870000, 0.1345160000, 0.1852030000", \
                           "0.0561885000, 0.0655843000, 0.0774066000, 0.0923541000, 0.1119670000, 0.1424190000, 0.1891420000", \
                           "0.0702464000, 0.0813894000, 0.0951049000, 0.1122870000, 0.1338320000, 0.1612250000, 0.2029790000", \
                           "0.0882540000, 0.1016880000, 0.1182480000, 0.1382600000, 0.1630160000, 0.1940590000, 0.2330310000", \
                           "0.1113970000, 0.1277080000, 0.1475410000, 0.1717210000, 0.2011890000, 0.2372870000, 0.2819440000", \
                           "0.1414860000, 0.1610450000, 0.1851120000, 0.2143050000, 0.2497630000, 0.2924660000, 0.3447730000", \
                           "0.1813050000, 0.2047240000, 0.2332740000, 0.2685580000, 0.3110090000, 0.3629260000, 0.4254320000");
                }
                rise_transition ("delay_17x7") {
                    index_1("0.0026957900, 0.0040019800, 0.0059410500, 0.0088196400, 0.0130930000, 0.0194369000, 0.0288545000, 0.0428353000, 0.0635901000, 0.0944011000, 0.1401410000, 0.2080430000, 0.3088450000, 0.4584880000, 0.6806370000, 1.0104200000, 1.5000000000");
                    index_2("0.0206235000, 0.0291661000, 0.0412472000, 0.0583325000, 0.0824947000, 0.1166650000, 0.1649910000");
                    values("0.0945984000, 0.1203450000, 0.1567060000, 0.2081380000, 0.2806580000, 0.3834530000, 0.5284270000", \
                           "0.0945953000, 0.1203580000, 0.1566530000, 0.2081510000, 0.2806640000, 0.3834050000, 0.5286090000", \
                           "0.0945929000, 0.1203570000, 0.1567570000, 0.2081170000, 0.2806500000, 0.3833680000, 0.5284300000", \
                           "0.0946000000, 0.1203560000, 0.1567570000, 0.2081420000, 0.2807480000, 0.3833760000, 0.5284090000", \
                           "0.0945606000, 0.1203350000, 0.1567570000, 0.2080860000, 0.2807230000, 0.3834450000, 0.5284500000", \
                           "0.0945982000, 0.1203270000, 0.1567360000, 0.2080290000, 0.2806790000, 0.3834100000, 0.5286150000", \
                           "0.0945951000, 0.1203540000, 0.1567580000, 0.2080340000, 0.2807610000, 0.3834790000, 0.5285460000", \
                           "0.0945769000, 0.1203610000, 0.1567560000, 0.2080770000, 0.2806860000, 0.3834230000, 0.5284420000", \
                           "0.0943571000, 0.1202630000, 0.1567240000, 0.2080970000, 0.2806500000, 0.3834020000, 0.5284490000", \
                           "0.0961275000, 0.1205190000, 0.1566020000, 0.2080160000, 0.2806360000, 0.3834100000, 0.5285040000", \
                           "0.1026640000, 0.1248630000, 0.1582910000, 0.2080160000, 0.2807870000, 0.3834600000, 0.5284010000", \
                           "0.1159890000, 0.1357820000, 0.1661270000, 0.2122680000, 0.2813780000, 0.3834190000, 0.5284360000", \
                           "0.1332550000, 0.1567340000, 0.1839790000, 0.2257420000, 0.2894200000, 0.3856420000, 0.5286290000", \
                           "0.1501060000, 0.1780940000, 0.2139550000, 0.2535920000, 0.3113400000, 0.3997120000, 0.5339170000", \
                           "0.1751810000, 0.2060710000, 0.2451220000, 0.2946210000, 0.3541820000, 0.4346510000, 0.5575460000", \
                           "0.2083500000, 0.2435630000, 0.2878370000, 0.3433590000, 0.4126410000, 0.4995980000, 0.6121730000", \
                           "0.2507390000, 0.2913010000, 0.3424790000, 0.4064720000, 0.4858350000, 0.5845530000, 0.7088810000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
