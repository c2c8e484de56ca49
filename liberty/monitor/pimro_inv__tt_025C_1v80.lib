/* Written by pimro from its own ngspice runs (pimro library, run library-20261221T034315-9864). */
library ("pimro_inv__tt_025C_1v80") {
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
        index_1("0.0023933000, 0.0035794400, 0.0053534500, 0.0080066800, 0.0119749000, 0.0179097000, 0.0267860000, 0.0400614000, 0.0599162000, 0.0896113000, 0.1340240000, 0.2004470000, 0.2997900000, 0.4483700000, 0.6705860000, 1.0029400000, 1.5000000000");
        index_2("0.0206237000, 0.0291667000, 0.0412484000, 0.0583347000, 0.0824987000, 0.1166720000, 0.1650010000");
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
    cell ("pimro_inv") {
        leakage_power () {
            value : 0.0026485310;
            when : "!A";
        }
        leakage_power () {
            value : 0.0387262620;
            when : "A";
        }
        area : 2.6400000000;
        cell_leakage_power : 0.0206873965;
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
            capacitance : 0.0206251111;
            direction : "input";
            fall_capacitance : 0.0206237778;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0206251111;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1650010000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_17x7") {
                    index_1("0.0023933000, 0.0035794400, 0.0053534500, 0.0080066800, 0.0119749000, 0.0179097000, 0.0267860000, 0.0400614000, 0.0599162000, 0.0896113000, 0.1340240000, 0.2004470000, 0.2997900000, 0.4483700000, 0.6705860000, 1.0029400000, 1.5000000000");
                    index_2("0.0206237000, 0.0291667000, 0.0412484000, 0.0583347000, 0.0824987000, 0.1166720000, 0.1650010000");
                    values("0.0203684000, 0.0248463000, 0.0310935000, 0.0398611000, 0.0522046000, 0.0696383000, 0.0942598000", \
                           "0.0206573000, 0.0251738000, 0.0314521000, 0.0402433000, 0.0526042000, 0.0700463000, 0.0946850000", \
                           "0.0211109000, 0.0256744000, 0.0319937000, 0.0408176000, 0.0532091000, 0.0706631000, 0.0953175000", \
                           "0.0218325000, 0.0264471000, 0.0328150000, 0.0416823000, 0.0541049000, 0.0715934000, 0.0962634000", \
                           "0.0229853000, 0.0276490000, 0.0340685000, 0.0429860000, 0.0554584000, 0.0729835000, 0.0976743000", \
                           "0.0248298000, 0.0295200000, 0.0359958000, 0.0449723000, 0.0574977000, 0.0750655000, 0.0997923000", \
                           "0.0277699000, 0.0324707000, 0.0389670000, 0.0479934000, 0.0605778000, 0.0781934000, 0.1029670000", \
                           "0.0323440000, 0.0370775000, 0.0435760000, 0.0526188000, 0.0652459000, 0.0829085000, 0.1077380000", \
                           "0.0378194000, 0.0436352000, 0.0506868000, 0.0597191000, 0.0723516000, 0.0900567000, 0.1149310000", \
                           "0.0439821000, 0.0511556000, 0.0598616000, 0.0703554000, 0.0831820000, 0.1008730000, 0.1257680000", \
                           "0.0507057000, 0.0595539000, 0.0702979000, 0.0832214000, 0.0987391000, 0.1173000000, 0.1421790000", \
                           "0.0576997000, 0.0686176000, 0.0818682000, 0.0978324000, 0.1169600000, 0.1397860000, 0.1669450000", \
                           "0.0644411000, 0.0779038000, 0.0942155000, 0.1139220000, 0.1375480000, 0.1656840000, 0.1991150000", \
                           "0.0701614000, 0.0866214000, 0.1066680000, 0.1309320000, 0.1600580000, 0.1947680000, 0.2360530000", \
                           "0.0736959000, 0.0936727000, 0.1181520000, 0.1478480000, 0.1836150000, 0.2264870000, 0.2773660000", \
                           "0.0731544000, 0.0972620000, 0.1268920000, 0.1630090000, 0.2067240000, 0.2592960000, 0.3220090000", \
                           "0.0655273000, 0.0944976000, 0.1302470000, 0.1738690000, 0.2270070000, 0.2910820000, 0.3680020000");
                }
                cell_rise ("delay_17x7") {
                    index_1("0.0023933000, 0.0035794400, 0.0053534500, 0.0080066800, 0.0119749000, 0.0179097000, 0.0267860000, 0.0400614000, 0.0599162000, 0.0896113000, 0.1340240000, 0.2004470000, 0.2997900000, 0.4483700000, 0.6705860000, 1.0029400000, 1.5000000000");
                    index_2("0.0206237000, 0.0291667000, 0.0412484000, 0.0583347000, 0.0824987000, 0.1166720000, 0.1650010000");
                    values("0.0183260000, 0.0226829000, 0.0287672000, 0.0373099000, 0.0493414000, 0.0663174000, 0.0902793000", \
                           "0.0187408000, 0.0231261000, 0.0292321000, 0.0377839000, 0.0498374000, 0.0668242000, 0.0907921000", \
                           "0.0193847000, 0.0238013000, 0.0299346000, 0.0385145000, 0.0505765000, 0.0675523000, 0.0915780000", \
                           "0.0203948000, 0.0248365000, 0.0309931000, 0.0396044000, 0.0516938000, 0.0686996000, 0.0927096000", \
                           "0.0219722000, 0.0264352000, 0.0326255000, 0.0412533000, 0.0533623000, 0.0704225000, 0.0944330000", \
                           "0.0244439000, 0.0288949000, 0.0350945000, 0.0437665000, 0.0559167000, 0.0729926000, 0.0970275000", \
                           "0.0282780000, 0.0327044000, 0.0389017000, 0.0475772000, 0.0597416000, 0.0768436000, 0.1009270000", \
                           "0.0341927000, 0.0385549000, 0.0447088000, 0.0533549000, 0.0655197000, 0.0826379000, 0.1067770000", \
                           "0.0418266000, 0.0472074000, 0.0535691000, 0.0621694000, 0.0743114000, 0.0914203000, 0.1155500000", \
                           "0.0511943000, 0.0579489000, 0.0660000000, 0.0755428000, 0.0876064000, 0.1046550000, 0.1287540000", \
                           "0.0626845000, 0.0711996000, 0.0813374000, 0.0933266000, 0.1074810000, 0.1246760000, 0.1487150000", \
                           "0.0766964000, 0.0874464000, 0.1002300000, 0.1153380000, 0.1330920000, 0.1539530000, 0.1787680000", \
                           "0.0938583000, 0.1073240000, 0.1233850000, 0.1424270000, 0.1648210000, 0.1910300000, 0.2216850000", \
                           "0.1150560000, 0.1316640000, 0.1517350000, 0.1756030000, 0.2038110000, 0.2368300000, 0.2753750000", \
                           "0.1417040000, 0.1619450000, 0.1866490000, 0.2163290000, 0.2515750000, 0.2931300000, 0.3417540000", \
                           "0.1758710000, 0.2002520000, 0.2301600000, 0.2665280000, 0.3102820000, 0.3621180000, 0.4231950000", \
                           "0.2204140000, 0.2495140000, 0.2854900000, 0.3294740000, 0.3828600000, 0.4469760000, 0.5230640000");
                }
                fall_transition ("delay_17x7") {
                    index_1("0.0023933000, 0.0035794400, 0.0053534500, 0.0080066800, 0.0119749000, 0.0179097000, 0.0267860000, 0.0400614000, 0.0599162000, 0.0896113000, 0.1340240000, 0.2004470000, 0.2997900000, 0.4483700000, 0.6705860000, 1.0029400000, 1.5000000000");
                    index_2("0.0206237000, 0.0291667000, 0.0412484000, 0.0583347000, 0.0824987000, 0.1166720000, 0.1650010000");
                    values("0.0166926000, 0.0223327000, 0.0303096000, 0.0415953000, 0.0575446000, 0.0801090000, 0.1120460000", \
                           "0.0166933000, 0.0223290000, 0.0303090000, 0.0415918000, 0.0575529000, 0.0801150000, 0.1120300000", \
                           "0.0166933000, 0.0223324000, 0.0303081000, 0.0415925000, 0.0575464000, 0.0801228000, 0.1120350000", \
                           "0.0166924000, 0.0223294000, 0.0303121000, 0.0415934000, 0.0575409000, 0.0801095000, 0.1120490000", \
                           "0.0166896000, 0.0223308000, 0.0303066000, 0.0415965000, 0.0575571000, 0.0801290000, 0.1120460000", \
                           "0.0166924000, 0.0223300000, 0.0303048000, 0.0415978000, 0.0575510000, 0.0801212000, 0.1120300000", \
                           "0.0170449000, 0.0223647000, 0.0303120000, 0.0415849000, 0.0575544000, 0.0801245000, 0.1120250000", \
                           "0.0190051000, 0.0236681000, 0.0308574000, 0.0416154000, 0.0575494000, 0.0801195000, 0.1120250000", \
                           "0.0233540000, 0.0273018000, 0.0335290000, 0.0432071000, 0.0579799000, 0.0801162000, 0.1120450000", \
                           "0.0292936000, 0.0340209000, 0.0397876000, 0.0480547000, 0.0611747000, 0.0815025000, 0.1121330000", \
                           "0.0369381000, 0.0426404000, 0.0496885000, 0.0582082000, 0.0693778000, 0.0872413000, 0.1152050000", \
                           "0.0466239000, 0.0536663000, 0.0621965000, 0.0725953000, 0.0849668000, 0.1006520000, 0.1250460000", \
                           "0.0589708000, 0.0677493000, 0.0782786000, 0.0908731000, 0.1060870000, 0.1241140000, 0.1464920000", \
                           "0.0746021000, 0.0854481000, 0.0984214000, 0.1139450000, 0.1326970000, 0.1547050000, 0.1814300000", \
                           "0.0947197000, 0.1079940000, 0.1240410000, 0.1433510000, 0.1660840000, 0.1936550000, 0.2256760000", \
                           "0.1213300000, 0.1372550000, 0.1567690000, 0.1803770000, 0.2086690000, 0.2421290000, 0.2824550000", \
                           "0.1567200000, 0.1759020000, 0.1991700000, 0.2279750000, 0.2624060000, 0.3040860000, 0.3536100000");
                }
                rise_transition ("delay_17x7") {
                    index_1("0.0023933000, 0.0035794400, 0.0053534500, 0.0080066800, 0.0119749000, 0.0179097000, 0.0267860000, 0.0400614000, 0.0599162000, 0.0896113000, 0.1340240000, 0.2004470000, 0.2997900000, 0.4483700000, 0.6705860000, 1.0029400000, 1.5000000000");
                    index_2("0.0206237000, 0.0291667000, 0.0412484000, 0.0583347000, 0.0824987000, 0.1166720000, 0.1650010000");
                    values("0.0183987000, 0.0244844000, 0.0330921000, 0.0452546000, 0.0624505000, 0.0867609000, 0.1211850000", \
                           "0.0183989000, 0.0244857000, 0.0330893000, 0.0452610000, 0.0624519000, 0.0867648000, 0.1211710000", \
                           "0.0183988000, 0.0244849000, 0.0330906000, 0.0452528000, 0.0624459000, 0.0867858000, 0.1211450000", \
                           "0.0183991000, 0.0244846000, 0.0330896000, 0.0452635000, 0.0624427000, 0.0867819000, 0.1211720000", \
                           "0.0184008000, 0.0244892000, 0.0330898000, 0.0452588000, 0.0624617000, 0.0867664000, 0.1211840000", \
                           "0.0184039000, 0.0244913000, 0.0330908000, 0.0452513000, 0.0624519000, 0.0867651000, 0.1211610000", \
                           "0.0188280000, 0.0244977000, 0.0330873000, 0.0452562000, 0.0624423000, 0.0867664000, 0.1211700000", \
                           "0.0208905000, 0.0258717000, 0.0335836000, 0.0452619000, 0.0624572000, 0.0867826000, 0.1211580000", \
                           "0.0253459000, 0.0295097000, 0.0362007000, 0.0466876000, 0.0627340000, 0.0867733000, 0.1211660000", \
                           "0.0322200000, 0.0367391000, 0.0421803000, 0.0511650000, 0.0655881000, 0.0877269000, 0.1211860000", \
                           "0.0407280000, 0.0462347000, 0.0528397000, 0.0607408000, 0.0730291000, 0.0927441000, 0.1233270000", \
                           "0.0520591000, 0.0586772000, 0.0667249000, 0.0763036000, 0.0879816000, 0.1047570000, 0.1318780000", \
                           "0.0665462000, 0.0749571000, 0.0849215000, 0.0969106000, 0.1108760000, 0.1279860000, 0.1509570000", \
                           "0.0847299000, 0.0956713000, 0.1083480000, 0.1233350000, 0.1408720000, 0.1613010000, 0.1860280000", \
                           "0.1077840000, 0.1216060000, 0.1380460000, 0.1571670000, 0.1792180000, 0.2050870000, 0.2349500000", \
                           "0.1372380000, 0.1545040000, 0.1753190000, 0.1998680000, 0.2283660000, 0.2608860000, 0.2987010000", \
                           "0.1759390000, 0.1969950000, 0.2227140000, 0.2537940000, 0.2900520000, 0.3322960000, 0.3807350000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
