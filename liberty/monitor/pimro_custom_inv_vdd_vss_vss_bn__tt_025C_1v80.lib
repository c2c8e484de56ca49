/* Written by pimro from its own ngspice runs (pimro library, run library-20261220T182242-11481). */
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
    lu_table_template ("delay_16x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0026957900, 0.0040141000, 0.0059770800, 0.0089000000, 0.0132523000, 0.0197329000, 0.0293827000, 0.0437515000, 0.0651469000, 0.0970051000, 0.1444430000, 0.2150780000, 0.3202560000, 0.4768670000, 0.7100650000, 1.0573100000");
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
                cell_fall ("delay_16x7") {
                    index_1("0.0026957900, 0.0040141000, 0.0059770800, 0.0089000000, 0.0132523000, 0.0197329000, 0.0293827000, 0.0437515000, 0.0651469000, 0.0970051000, 0.1444430000, 0.2150780000, 0.3202560000, 0.4768670000, 0.7100650000, 1.0573100000");
                    index_2("0.0206235000, 0.0291661000, 0.0412472000, 0.0583325000, 0.0824947000, 0.1166650000, 0.1649910000");
                    values("0.0344320000, 0.0416862000, 0.0517659000, 0.0658755000, 0.0857344000, 0.1137340000, 0.1532750000", \
                           "0.0349364000, 0.0422613000, 0.0523970000, 0.0665556000, 0.0864408000, 0.1144660000, 0.1540160000", \
                           "0.0356056000, 0.0430145000, 0.0532257000, 0.0674348000, 0.0873676000, 0.1154260000, 0.1549960000", \
                           "0.0365096000, 0.0440029000, 0.0543047000, 0.0685930000, 0.0885834000, 0.1166800000, 0.1562790000", \
                           "0.0377857000, 0.0453689000, 0.0557623000, 0.0701413000, 0.0902039000, 0.1183560000, 0.1580100000", \
                           "0.0396744000, 0.0473254000, 0.0578156000, 0.0722959000, 0.0924445000, 0.1206800000, 0.1603860000", \
                           "0.0425461000, 0.0502532000, 0.0608188000, 0.0754035000, 0.0956552000, 0.1239740000, 0.1637590000", \
                           "0.0469678000, 0.0547077000, 0.0653434000, 0.0800098000, 0.1003740000, 0.1287940000, 0.1686620000", \
                           "0.0538103000, 0.0615492000, 0.0722126000, 0.0869560000, 0.1074030000, 0.1359280000, 0.1759050000", \
                           "0.0620240000, 0.0713433000, 0.0827230000, 0.0974778000, 0.1179950000, 0.1466100000, 0.1866890000", \
                           "0.0709186000, 0.0823239000, 0.0962500000, 0.1131760000, 0.1340280000, 0.1626950000, 0.2028390000", \
                           "0.0801685000, 0.0941164000, 0.1111720000, 0.1318760000, 0.1568110000, 0.1869540000, 0.2271120000", \
                           "0.0892120000, 0.1062710000, 0.1271380000, 0.1524220000, 0.1829480000, 0.2196140000, 0.2636280000", \
                           "0.0972001000, 0.1179190000, 0.1433330000, 0.1742480000, 0.2115840000, 0.2563570000, 0.3100250000", \
                           "0.1027400000, 0.1278470000, 0.1586320000, 0.1962190000, 0.2417770000, 0.2966040000, 0.3621580000", \
                           "0.1034450000, 0.1337460000, 0.1710100000, 0.2165990000, 0.2719390000, 0.3386750000, 0.4186560000");
                }
                cell_rise ("delay_16x7") {
                    index_1("0.0026957900, 0.0040141000, 0.0059770800, 0.0089000000, 0.0132523000, 0.0197329000, 0.0293827000, 0.0437515000, 0.0651469000, 0.0970051000, 0.1444430000, 0.2150780000, 0.3202560000, 0.4768670000, 0.7100650000, 1.0573100000");
                    index_2("0.0206235000, 0.0291661000, 0.0412472000, 0.0583325000, 0.0824947000, 0.1166650000, 0.1649910000");
                    values("0.0799814000, 0.0994563000, 0.1267040000, 0.1650260000, 0.2190410000, 0.2953010000, 0.4030740000", \
                           "0.0799322000, 0.0995317000, 0.1268950000, 0.1652960000, 0.2193790000, 0.2956860000, 0.4034660000", \
                           "0.0798034000, 0.0995735000, 0.1270600000, 0.1655800000, 0.2197390000, 0.2961040000, 0.4039620000", \
                           "0.0796708000, 0.0996346000, 0.1273160000, 0.1659630000, 0.2202320000, 0.2966970000, 0.4046090000", \
                           "0.0797093000, 0.0998775000, 0.1277570000, 0.1665820000, 0.2210170000, 0.2975940000, 0.4056020000", \
                           "0.0802537000, 0.1005620000, 0.1286350000, 0.1676840000, 0.2223040000, 0.2990460000, 0.4071710000", \
                           "0.0818127000, 0.1021740000, 0.1303830000, 0.1696230000, 0.2244550000, 0.3014010000, 0.4096950000", \
                           "0.0851345000, 0.1054010000, 0.1336320000, 0.1730110000, 0.2280260000, 0.3051870000, 0.4136760000", \
                           "0.0912571000, 0.1112950000, 0.1393970000, 0.1787550000, 0.2338840000, 0.3112110000, 0.4199090000", \
                           "0.1016240000, 0.1213190000, 0.1491230000, 0.1882850000, 0.2433410000, 0.3207290000, 0.4295890000", \
                           "0.1183210000, 0.1375710000, 0.1649150000, 0.2036970000, 0.2584790000, 0.3357360000, 0.4445950000", \
                           "0.1396070000, 0.1619430000, 0.1898970000, 0.2280770000, 0.2823460000, 0.3592050000, 0.4678220000", \
                           "0.1658480000, 0.1921960000, 0.2250390000, 0.2660260000, 0.3194960000, 0.3956450000, 0.5037020000", \
                           "0.1980310000, 0.2293040000, 0.2681230000, 0.3163060000, 0.3759400000, 0.4517890000, 0.5588650000", \
                           "0.2381000000, 0.2749520000, 0.3209420000, 0.3780050000, 0.4483490000, 0.5350490000, 0.6433950000", \
                           "0.2893660000, 0.3321830000, 0.3862680000, 0.4537050000, 0.5370100000, 0.6394830000, 0.7653730000");
                }
                fall_transition ("delay_16x7") {
                    index_1("0.0026957900, 0.0040141000, 0.0059770800, 0.0089000000, 0.0132523000, 0.0197329000, 0.0293827000, 0.0437515000, 0.0651469000, 0.0970051000, 0.1444430000, 0.2150780000, 0.3202560000, 0.4768670000, 0.7100650000, 1.0573100000");
                    index_2("0.0206235000, 0.0291661000, 0.0412472000, 0.0583325000, 0.0824947000, 0.1166650000, 0.1649910000");
                    values("0.0290783000, 0.0383212000, 0.0513737000, 0.0698829000, 0.0959900000, 0.1329440000, 0.1851760000", \
                           "0.0290788000, 0.0383263000, 0.0513956000, 0.0698760000, 0.0959828000, 0.1329260000, 0.1851690000", \
                           "0.0290871000, 0.0383292000, 0.0513908000, 0.0698887000, 0.0960237000, 0.1329290000, 0.1851990000", \
                           "0.0290919000, 0.0383269000, 0.0514024000, 0.0698946000, 0.0959765000, 0.1329320000, 0.1852110000", \
                           "0.0290946000, 0.0383386000, 0.0514083000, 0.0698951000, 0.0960144000, 0.1329640000, 0.1851980000", \
                           "0.0290991000, 0.0383507000, 0.0514034000, 0.0698976000, 0.0960367000, 0.1329450000, 0.1851420000", \
                           "0.0291120000, 0.0383485000, 0.0514267000, 0.0698848000, 0.0960344000, 0.1329580000, 0.1852070000", \
                           "0.0293336000, 0.0383555000, 0.0514202000, 0.0699144000, 0.0960191000, 0.1329800000, 0.1851810000", \
                           "0.0317909000, 0.0398162000, 0.0518992000, 0.0699092000, 0.0960242000, 0.1329920000, 0.1851240000", \
                           "0.0379901000, 0.0449056000, 0.0555572000, 0.0719335000, 0.0964866000, 0.1329210000, 0.1851570000", \
                           "0.0461690000, 0.0544022000, 0.0646688000, 0.0789643000, 0.1010090000, 0.1347790000, 0.1852600000", \
                           "0.0572532000, 0.0667248000, 0.0787447000, 0.0938094000, 0.1133160000, 0.1435050000, 0.1898400000", \
                           "0.0717371000, 0.0830952000, 0.0971004000, 0.1144780000, 0.1361580000, 0.1637420000, 0.2048940000", \
                           "0.0902876000, 0.1040520000, 0.1207570000, 0.1413060000, 0.1666070000, 0.1979180000, 0.2373200000", \
                           "0.1142460000, 0.1308660000, 0.1511010000, 0.1758270000, 0.2058450000, 0.2424980000, 0.2879110000", \
                           "0.1454230000, 0.1654460000, 0.1900670000, 0.2199090000, 0.2560880000, 0.2999060000, 0.3530250000");
                }
                rise_transition ("delay_16x7") {
                    index_1("0.0026957900, 0.0040141000, 0.0059770800, 0.0089000000, 0.0132523000, 0.0197329000, 0.0293827000, 0.0437515000, 0.0651469000, 0.0970051000, 0.1444430000, 0.2150780000, 0.3202560000, 0.4768670000, 0.7100650000, 1.0573100000");
                    index_2("0.0206235000, 0.0291661000, 0.0412472000, 0.0583325000, 0.0824947000, 0.1166650000, 0.1649910000");
                    values("0.0945984000, 0.1203450000, 0.1567060000, 0.2081380000, 0.2806580000, 0.3834530000, 0.5284270000", \
                           "0.0945931000, 0.1203370000, 0.1566590000, 0.2081340000, 0.2806200000, 0.3834080000, 0.5284210000", \
                           "0.0945789000, 0.1203550000, 0.1567100000, 0.2080060000, 0.2807490000, 0.3833420000, 0.5284340000", \
                           "0.0945788000, 0.1202800000, 0.1567530000, 0.2081380000, 0.2806780000, 0.3834360000, 0.5285450000", \
                           "0.0945943000, 0.1203120000, 0.1567070000, 0.2081240000, 0.2806890000, 0.3833870000, 0.5284590000", \
                           "0.0945942000, 0.1202880000, 0.1567030000, 0.2081070000, 0.2807850000, 0.3834110000, 0.5285100000", \
                           "0.0945810000, 0.1203600000, 0.1567500000, 0.2081220000, 0.2807490000, 0.3833740000, 0.5285190000", \
                           "0.0945725000, 0.1203550000, 0.1567200000, 0.2081330000, 0.2807470000, 0.3833980000, 0.5285350000", \
                           "0.0943743000, 0.1203090000, 0.1566930000, 0.2080440000, 0.2806300000, 0.3834110000, 0.5284790000", \
                           "0.0964303000, 0.1206580000, 0.1566820000, 0.2080950000, 0.2807090000, 0.3834730000, 0.5285170000", \
                           "0.1034100000, 0.1254420000, 0.1586170000, 0.2081380000, 0.2807850000, 0.3833520000, 0.5284300000", \
                           "0.1175500000, 0.1372100000, 0.1672420000, 0.2129060000, 0.2815890000, 0.3833150000, 0.5285660000", \
                           "0.1343970000, 0.1592790000, 0.1862200000, 0.2275360000, 0.2907180000, 0.3862970000, 0.5285020000", \
                           "0.1522190000, 0.1804940000, 0.2165120000, 0.2572300000, 0.3145440000, 0.4020520000, 0.5351370000", \
                           "0.1783300000, 0.2096450000, 0.2492500000, 0.2990990000, 0.3603160000, 0.4399130000, 0.5614970000", \
                           "0.2127180000, 0.2484960000, 0.2935670000, 0.3498770000, 0.4201710000, 0.5092680000, 0.6210460000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
