/* Written by pimro from its own ngspice runs (pimro library, run library-20261221T034315-9864). */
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
        index_2("0.0180862000, 0.0255805000, 0.0361799000, 0.0511714000, 0.0723748000, 0.1023640000, 0.1447800000");
    }
    voltage_map("VGND", 0.000000e+00);
    voltage_map("VNB", 0.000000e+00);
    voltage_map("VPB", 1.2000000000);
    voltage_map("VPWR", 1.2000000000);
    driver_model : "ramp";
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
            capacitance : 0.0180974167;
            direction : "input";
            fall_capacitance : 0.0180862500;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0180974167;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1447800000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_17x7") {
                    index_1("0.0027217000, 0.0040380200, 0.0059909600, 0.0088884300, 0.0131872000, 0.0195651000, 0.0290275000, 0.0430663000, 0.0638948000, 0.0947969000, 0.1406440000, 0.2086650000, 0.3095840000, 0.4593110000, 0.6814510000, 1.0110300000, 1.5000000000");
                    index_2("0.0180862000, 0.0255805000, 0.0361799000, 0.0511714000, 0.0723748000, 0.1023640000, 0.1447800000");
                    values("0.0343999000, 0.0418246000, 0.0522663000, 0.0669927000, 0.0877836000, 0.1171700000, 0.1586990000", \
                           "0.0350500000, 0.0424931000, 0.0529497000, 0.0676830000, 0.0884779000, 0.1178710000, 0.1594140000", \
                           "0.0360218000, 0.0434819000, 0.0539594000, 0.0687096000, 0.0895166000, 0.1189130000, 0.1604510000", \
                           "0.0374720000, 0.0449570000, 0.0554599000, 0.0702249000, 0.0910523000, 0.1204460000, 0.1620090000", \
                           "0.0396382000, 0.0471619000, 0.0576893000, 0.0724878000, 0.0933274000, 0.1227480000, 0.1643080000", \
                           "0.0428721000, 0.0504527000, 0.0610109000, 0.0758393000, 0.0967075000, 0.1261490000, 0.1677170000", \
                           "0.0477256000, 0.0553606000, 0.0659609000, 0.0808277000, 0.1017270000, 0.1311900000, 0.1727930000", \
                           "0.0550026000, 0.0626911000, 0.0733608000, 0.0882616000, 0.1092070000, 0.1387050000, 0.1803290000", \
                           "0.0659200000, 0.0736612000, 0.0843941000, 0.0993518000, 0.1203340000, 0.1498630000, 0.1915220000", \
                           "0.0823349000, 0.0900836000, 0.1008560000, 0.1158880000, 0.1369180000, 0.1664750000, 0.2081520000", \
                           "0.1057210000, 0.1145580000, 0.1254590000, 0.1405140000, 0.1615850000, 0.1911840000, 0.2328960000", \
                           "0.1365710000, 0.1477610000, 0.1612050000, 0.1772490000, 0.1983360000, 0.2279980000, 0.2697440000", \
                           "0.1774060000, 0.1916660000, 0.2087220000, 0.2289780000, 0.2529290000, 0.2827270000, 0.3244660000", \
                           "0.2315570000, 0.2498690000, 0.2716470000, 0.2973740000, 0.3276450000, 0.3632370000, 0.4059420000", \
                           "0.3032880000, 0.3270880000, 0.3551760000, 0.3880830000, 0.4265710000, 0.4715570000, 0.5240320000", \
                           "0.3980040000, 0.4293210000, 0.4659440000, 0.5085150000, 0.5578040000, 0.6150700000, 0.6814090000", \
                           "0.5225250000, 0.5642190000, 0.6125850000, 0.6682320000, 0.7320650000, 0.8055570000, 0.8902710000");
                }
                cell_rise ("delay_17x7") {
                    index_1("0.0027217000, 0.0040380200, 0.0059909600, 0.0088884300, 0.0131872000, 0.0195651000, 0.0290275000, 0.0430663000, 0.0638948000, 0.0947969000, 0.1406440000, 0.2086650000, 0.3095840000, 0.4593110000, 0.6814510000, 1.0110300000, 1.5000000000");
                    index_2("0.0180862000, 0.0255805000, 0.0361799000, 0.0511714000, 0.0723748000, 0.1023640000, 0.1447800000");
                    values("0.0545108000, 0.0666706000, 0.0836134000, 0.1073390000, 0.1406480000, 0.1875860000, 0.2537210000", \
                           "0.0552063000, 0.0673899000, 0.0843486000, 0.1080710000, 0.1414150000, 0.1883400000, 0.2545190000", \
                           "0.0562598000, 0.0684633000, 0.0854495000, 0.1091990000, 0.1425240000, 0.1894860000, 0.2556760000", \
                           "0.0578344000, 0.0700750000, 0.0870871000, 0.1108540000, 0.1442200000, 0.1911630000, 0.2573920000", \
                           "0.0602017000, 0.0724793000, 0.0895261000, 0.1133320000, 0.1467290000, 0.1937080000, 0.2599200000", \
                           "0.0637579000, 0.0760763000, 0.0931604000, 0.1170060000, 0.1504390000, 0.1974320000, 0.2636900000", \
                           "0.0691216000, 0.0814692000, 0.0985996000, 0.1224890000, 0.1559630000, 0.2029830000, 0.2692520000", \
                           "0.0772031000, 0.0895605000, 0.1067250000, 0.1306760000, 0.1641930000, 0.2112950000, 0.2775690000", \
                           "0.0893800000, 0.1017340000, 0.1189090000, 0.1428740000, 0.1764530000, 0.2235760000, 0.2899380000", \
                           "0.1076950000, 0.1200000000, 0.1371510000, 0.1611200000, 0.1947220000, 0.2418870000, 0.3083370000", \
                           "0.1352480000, 0.1474020000, 0.1644660000, 0.1883990000, 0.2219890000, 0.2691870000, 0.3356150000", \
                           "0.1766530000, 0.1885200000, 0.2053450000, 0.2291330000, 0.2626550000, 0.3098350000, 0.3762800000", \
                           "0.2350610000, 0.2494190000, 0.2666270000, 0.2900730000, 0.3233850000, 0.3704160000, 0.4368010000", \
                           "0.3137740000, 0.3325590000, 0.3548870000, 0.3811690000, 0.4140960000, 0.4607600000, 0.5269580000", \
                           "0.4201320000, 0.4448700000, 0.4741150000, 0.5084540000, 0.5483520000, 0.5956820000, 0.6613650000", \
                           "0.5638390000, 0.5966250000, 0.6352980000, 0.6804000000, 0.7325960000, 0.7925950000, 0.8617810000", \
                           "0.7577580000, 0.8016390000, 0.8531720000, 0.9129230000, 0.9816330000, 1.0601900000, 1.1498900000");
                }
                fall_transition ("delay_17x7") {
                    index_1("0.0027217000, 0.0040380200, 0.0059909600, 0.0088884300, 0.0131872000, 0.0195651000, 0.0290275000, 0.0430663000, 0.0638948000, 0.0947969000, 0.1406440000, 0.2086650000, 0.3095840000, 0.4593110000, 0.6814510000, 1.0110300000, 1.5000000000");
                    index_2("0.0180862000, 0.0255805000, 0.0361799000, 0.0511714000, 0.0723748000, 0.1023640000, 0.1447800000");
                    values("0.0307440000, 0.0404187000, 0.0541137000, 0.0734984000, 0.1008970000, 0.1396720000, 0.1944740000", \
                           "0.0307415000, 0.0404223000, 0.0541266000, 0.0734948000, 0.1009060000, 0.1396710000, 0.1944720000", \
                           "0.0307419000, 0.0404266000, 0.0541263000, 0.0735035000, 0.1008910000, 0.1396780000, 0.1944560000", \
                           "0.0307323000, 0.0404315000, 0.0541158000, 0.0734867000, 0.1009130000, 0.1396460000, 0.1944830000", \
                           "0.0307428000, 0.0404278000, 0.0541260000, 0.0734963000, 0.1008930000, 0.1396720000, 0.1944450000", \
                           "0.0307525000, 0.0404332000, 0.0541247000, 0.0734974000, 0.1009150000, 0.1396720000, 0.1944550000", \
                           "0.0307555000, 0.0404355000, 0.0541201000, 0.0735035000, 0.1009070000, 0.1396480000, 0.1944800000", \
                           "0.0307547000, 0.0404362000, 0.0541288000, 0.0734979000, 0.1009130000, 0.1396720000, 0.1944820000", \
                           "0.0308886000, 0.0404382000, 0.0541322000, 0.0735102000, 0.1008910000, 0.1396430000, 0.1944780000", \
                           "0.0330504000, 0.0415914000, 0.0544369000, 0.0735066000, 0.1009180000, 0.1396710000, 0.1944800000", \
                           "0.0391310000, 0.0463236000, 0.0576275000, 0.0749919000, 0.1011260000, 0.1396910000, 0.1944880000", \
                           "0.0500516000, 0.0570180000, 0.0661809000, 0.0812851000, 0.1045820000, 0.1406900000, 0.1944740000", \
                           "0.0651424000, 0.0731723000, 0.0832359000, 0.0958299000, 0.1157480000, 0.1476320000, 0.1970290000", \
                           "0.0855981000, 0.0954240000, 0.1073760000, 0.1221710000, 0.1400850000, 0.1667170000, 0.2102170000", \
                           "0.1142540000, 0.1257180000, 0.1402790000, 0.1577430000, 0.1788050000, 0.2047120000, 0.2405490000", \
                           "0.1548410000, 0.1686090000, 0.1854920000, 0.2063070000, 0.2315350000, 0.2618750000, 0.2994270000", \
                           "0.2130700000, 0.2292610000, 0.2489060000, 0.2731990000, 0.3033390000, 0.3396330000, 0.3839610000");
                }
                rise_transition ("delay_17x7") {
                    index_1("0.0027217000, 0.0040380200, 0.0059909600, 0.0088884300, 0.0131872000, 0.0195651000, 0.0290275000, 0.0430663000, 0.0638948000, 0.0947969000, 0.1406440000, 0.2086650000, 0.3095840000, 0.4593110000, 0.6814510000, 1.0110300000, 1.5000000000");
                    index_2("0.0180862000, 0.0255805000, 0.0361799000, 0.0511714000, 0.0723748000, 0.1023640000, 0.1447800000");
                    values("0.0553617000, 0.0716593000, 0.0946784000, 0.1273310000, 0.1734920000, 0.2388560000, 0.3312400000", \
                           "0.0553866000, 0.0716654000, 0.0946880000, 0.1273650000, 0.1735390000, 0.2387620000, 0.3311580000", \
                           "0.0553741000, 0.0716750000, 0.0947128000, 0.1273630000, 0.1734460000, 0.2388660000, 0.3312450000", \
                           "0.0553951000, 0.0716750000, 0.0947133000, 0.1273450000, 0.1735030000, 0.2387900000, 0.3312170000", \
                           "0.0553866000, 0.0716499000, 0.0946916000, 0.1273190000, 0.1735530000, 0.2388620000, 0.3311100000", \
                           "0.0553992000, 0.0716521000, 0.0946948000, 0.1273450000, 0.1735180000, 0.2388480000, 0.3311020000", \
                           "0.0553805000, 0.0716629000, 0.0947309000, 0.1273480000, 0.1735110000, 0.2388180000, 0.3312420000", \
                           "0.0553475000, 0.0716588000, 0.0947115000, 0.1273220000, 0.1735230000, 0.2388430000, 0.3312290000", \
                           "0.0552725000, 0.0715937000, 0.0946810000, 0.1273460000, 0.1735560000, 0.2387920000, 0.3312520000", \
                           "0.0550720000, 0.0715309000, 0.0946321000, 0.1272830000, 0.1735580000, 0.2388040000, 0.3311980000", \
                           "0.0561319000, 0.0715348000, 0.0945466000, 0.1273060000, 0.1735430000, 0.2387880000, 0.3312540000", \
                           "0.0620861000, 0.0756013000, 0.0962610000, 0.1273430000, 0.1734440000, 0.2388220000, 0.3311790000", \
                           "0.0767627000, 0.0874679000, 0.1049440000, 0.1324940000, 0.1749030000, 0.2388110000, 0.3311650000", \
                           "0.1025950000, 0.1128170000, 0.1261440000, 0.1487040000, 0.1854170000, 0.2432370000, 0.3314590000", \
                           "0.1388350000, 0.1512970000, 0.1663360000, 0.1841760000, 0.2133270000, 0.2625740000, 0.3415640000", \
                           "0.1901010000, 0.2056120000, 0.2238310000, 0.2455050000, 0.2708320000, 0.3083920000, 0.3744150000", \
                           "0.2637260000, 0.2828980000, 0.3052510000, 0.3313090000, 0.3624530000, 0.3989160000, 0.4480490000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
