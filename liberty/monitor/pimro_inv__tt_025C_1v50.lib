/* Written by pimro from its own ngspice runs (pimro library, run library-20261220T181132-9765). */
library ("pimro_inv__tt_025C_1v50") {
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
    default_operating_conditions : "tt_025C_1v50";
    operating_conditions ("tt_025C_1v50") {
        voltage : 1.5000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("delay_14x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0022656000, 0.0033266400, 0.0048846000, 0.0071722000, 0.0105311000, 0.0154632000, 0.0227050000, 0.0333383000, 0.0489516000, 0.0718770000, 0.1055390000, 0.1549660000, 0.2275410000, 0.3341040000");
        index_2("0.0195845000, 0.0276967000, 0.0391691000, 0.0553934000, 0.0783381000, 0.1107870000, 0.1566770000");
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
    cell ("pimro_inv") {
        leakage_power () {
            value : 0.0016634314;
            when : "!A";
        }
        leakage_power () {
            value : 0.0164085405;
            when : "A";
        }
        area : 2.6400000000;
        cell_leakage_power : 0.0090359860;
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
            capacitance : 0.0195845333;
            direction : "input";
            fall_capacitance : 0.0195781333;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0195845333;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1566770000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_14x7") {
                    index_1("0.0022656000, 0.0033266400, 0.0048846000, 0.0071722000, 0.0105311000, 0.0154632000, 0.0227050000, 0.0333383000, 0.0489516000, 0.0718770000, 0.1055390000, 0.1549660000, 0.2275410000, 0.3341040000");
                    index_2("0.0195845000, 0.0276967000, 0.0391691000, 0.0553934000, 0.0783381000, 0.1107870000, 0.1566770000");
                    values("0.0240854000, 0.0293569000, 0.0367440000, 0.0471358000, 0.0617991000, 0.0825126000, 0.1117800000", \
                           "0.0244600000, 0.0297567000, 0.0371627000, 0.0475761000, 0.0622505000, 0.0829622000, 0.1122400000", \
                           "0.0250161000, 0.0303490000, 0.0377847000, 0.0482156000, 0.0629057000, 0.0836362000, 0.1129110000", \
                           "0.0258486000, 0.0312285000, 0.0387007000, 0.0491613000, 0.0638715000, 0.0846149000, 0.1139050000", \
                           "0.0271030000, 0.0325356000, 0.0400509000, 0.0505461000, 0.0652893000, 0.0860592000, 0.1153650000", \
                           "0.0290006000, 0.0344816000, 0.0420558000, 0.0525973000, 0.0673769000, 0.0881749000, 0.1175040000", \
                           "0.0318762000, 0.0374078000, 0.0450312000, 0.0556250000, 0.0704546000, 0.0912936000, 0.1206550000", \
                           "0.0362327000, 0.0417917000, 0.0494607000, 0.0601120000, 0.0749905000, 0.0958774000, 0.1252820000", \
                           "0.0428255000, 0.0483826000, 0.0560747000, 0.0667689000, 0.0817008000, 0.1026310000, 0.1320850000", \
                           "0.0518444000, 0.0581865000, 0.0659578000, 0.0766847000, 0.0916419000, 0.1126040000, 0.1421050000", \
                           "0.0628043000, 0.0706565000, 0.0800989000, 0.0913949000, 0.1063750000, 0.1273710000, 0.1568700000", \
                           "0.0762048000, 0.0859230000, 0.0976127000, 0.1115730000, 0.1281810000, 0.1492120000, 0.1787390000", \
                           "0.0924637000, 0.1045770000, 0.1190510000, 0.1363390000, 0.1568480000, 0.1811430000, 0.2110060000", \
                           "0.1120280000, 0.1271380000, 0.1452050000, 0.1666510000, 0.1920540000, 0.2220990000, 0.2575440000");
                }
                cell_rise ("delay_14x7") {
                    index_1("0.0022656000, 0.0033266400, 0.0048846000, 0.0071722000, 0.0105311000, 0.0154632000, 0.0227050000, 0.0333383000, 0.0489516000, 0.0718770000, 0.1055390000, 0.1549660000, 0.2275410000, 0.3341040000");
                    index_2("0.0195845000, 0.0276967000, 0.0391691000, 0.0553934000, 0.0783381000, 0.1107870000, 0.1566770000");
                    values("0.0254741000, 0.0315401000, 0.0400482000, 0.0520074000, 0.0688737000, 0.0926894000, 0.1263110000", \
                           "0.0259277000, 0.0320213000, 0.0405412000, 0.0525177000, 0.0693928000, 0.0931931000, 0.1268670000", \
                           "0.0266065000, 0.0327262000, 0.0412748000, 0.0532677000, 0.0701569000, 0.0939909000, 0.1276480000", \
                           "0.0276261000, 0.0337818000, 0.0423580000, 0.0543738000, 0.0712838000, 0.0951197000, 0.1287840000", \
                           "0.0291645000, 0.0353516000, 0.0439565000, 0.0560113000, 0.0729408000, 0.0967921000, 0.1304760000", \
                           "0.0314858000, 0.0376993000, 0.0463468000, 0.0584301000, 0.0753949000, 0.0992669000, 0.1330000000", \
                           "0.0349979000, 0.0412159000, 0.0498863000, 0.0620031000, 0.0790029000, 0.1029310000, 0.1366370000", \
                           "0.0402882000, 0.0465012000, 0.0551691000, 0.0673101000, 0.0843414000, 0.1082910000, 0.1420630000", \
                           "0.0482286000, 0.0543853000, 0.0630497000, 0.0751693000, 0.0922213000, 0.1162180000, 0.1500160000", \
                           "0.0601044000, 0.0661880000, 0.0747783000, 0.0868783000, 0.1039050000, 0.1278980000, 0.1617360000", \
                           "0.0756032000, 0.0832385000, 0.0922052000, 0.1042270000, 0.1212340000, 0.1451700000, 0.1790100000", \
                           "0.0953821000, 0.1051050000, 0.1165570000, 0.1299600000, 0.1468430000, 0.1707010000, 0.2045020000", \
                           "0.1205640000, 0.1330210000, 0.1476380000, 0.1646810000, 0.1844840000, 0.2085020000, 0.2422060000", \
                           "0.1525750000, 0.1685880000, 0.1873170000, 0.2090490000, 0.2342430000, 0.2633230000, 0.2977720000");
                }
                fall_transition ("delay_14x7") {
                    index_1("0.0022656000, 0.0033266400, 0.0048846000, 0.0071722000, 0.0105311000, 0.0154632000, 0.0227050000, 0.0333383000, 0.0489516000, 0.0718770000, 0.1055390000, 0.1549660000, 0.2275410000, 0.3341040000");
                    index_2("0.0195845000, 0.0276967000, 0.0391691000, 0.0553934000, 0.0783381000, 0.1107870000, 0.1566770000");
                    values("0.0201790000, 0.0269152000, 0.0364473000, 0.0499170000, 0.0689858000, 0.0959489000, 0.1340700000", \
                           "0.0201781000, 0.0269103000, 0.0364382000, 0.0499265000, 0.0689894000, 0.0959486000, 0.1340740000", \
                           "0.0201759000, 0.0269114000, 0.0364408000, 0.0499197000, 0.0689852000, 0.0959458000, 0.1340810000", \
                           "0.0201800000, 0.0269127000, 0.0364395000, 0.0499255000, 0.0689895000, 0.0959508000, 0.1340820000", \
                           "0.0201800000, 0.0269153000, 0.0364415000, 0.0499174000, 0.0689883000, 0.0959426000, 0.1340760000", \
                           "0.0201804000, 0.0269116000, 0.0364429000, 0.0499201000, 0.0689832000, 0.0959430000, 0.1340610000", \
                           "0.0201805000, 0.0269119000, 0.0364433000, 0.0499243000, 0.0689823000, 0.0959472000, 0.1340700000", \
                           "0.0202788000, 0.0269198000, 0.0364488000, 0.0499248000, 0.0689869000, 0.0959437000, 0.1340680000", \
                           "0.0217867000, 0.0277030000, 0.0366238000, 0.0499313000, 0.0689873000, 0.0959506000, 0.1340700000", \
                           "0.0257229000, 0.0307410000, 0.0386501000, 0.0507275000, 0.0690201000, 0.0959430000, 0.1340700000", \
                           "0.0322396000, 0.0372890000, 0.0439159000, 0.0545343000, 0.0711835000, 0.0963407000, 0.1340550000", \
                           "0.0405861000, 0.0467124000, 0.0540251000, 0.0631907000, 0.0776233000, 0.1003430000, 0.1353510000", \
                           "0.0515573000, 0.0587940000, 0.0676915000, 0.0783121000, 0.0914695000, 0.1110340000, 0.1421960000", \
                           "0.0659829000, 0.0746663000, 0.0854260000, 0.0983592000, 0.1137520000, 0.1327430000, 0.1593970000");
                }
                rise_transition ("delay_14x7") {
                    index_1("0.0022656000, 0.0033266400, 0.0048846000, 0.0071722000, 0.0105311000, 0.0154632000, 0.0227050000, 0.0333383000, 0.0489516000, 0.0718770000, 0.1055390000, 0.1549660000, 0.2275410000, 0.3341040000");
                    index_2("0.0195845000, 0.0276967000, 0.0391691000, 0.0553934000, 0.0783381000, 0.1107870000, 0.1566770000");
                    values("0.0253303000, 0.0337102000, 0.0455813000, 0.0623412000, 0.0860838000, 0.1196070000, 0.1670440000", \
                           "0.0253271000, 0.0337234000, 0.0455760000, 0.0623555000, 0.0860594000, 0.1196220000, 0.1670650000", \
                           "0.0253320000, 0.0337160000, 0.0455811000, 0.0623445000, 0.0860611000, 0.1196060000, 0.1670630000", \
                           "0.0253338000, 0.0337194000, 0.0455854000, 0.0623430000, 0.0860841000, 0.1196220000, 0.1670470000", \
                           "0.0253337000, 0.0337166000, 0.0455866000, 0.0623604000, 0.0860885000, 0.1196230000, 0.1670500000", \
                           "0.0253332000, 0.0337133000, 0.0455839000, 0.0623513000, 0.0860585000, 0.1196230000, 0.1670190000", \
                           "0.0253275000, 0.0337122000, 0.0455886000, 0.0623515000, 0.0860603000, 0.1196320000, 0.1670540000", \
                           "0.0253289000, 0.0337186000, 0.0455815000, 0.0623564000, 0.0860862000, 0.1196060000, 0.1670270000", \
                           "0.0261948000, 0.0339065000, 0.0455806000, 0.0623613000, 0.0860702000, 0.1196340000, 0.1670260000", \
                           "0.0294034000, 0.0361129000, 0.0465589000, 0.0623965000, 0.0860825000, 0.1196060000, 0.1670140000", \
                           "0.0361510000, 0.0415242000, 0.0504830000, 0.0647515000, 0.0866662000, 0.1196270000, 0.1670690000", \
                           "0.0466746000, 0.0523654000, 0.0594024000, 0.0713867000, 0.0908353000, 0.1211460000, 0.1670590000", \
                           "0.0604802000, 0.0672496000, 0.0754751000, 0.0854616000, 0.1015520000, 0.1282590000, 0.1701340000", \
                           "0.0792418000, 0.0874172000, 0.0972565000, 0.1090590000, 0.1234160000, 0.1452180000, 0.1819260000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
