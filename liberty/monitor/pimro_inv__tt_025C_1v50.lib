/* Written by pimro from its own ngspice runs (pimro library, run library-20261220T182242-11481). */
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
        index_2("0.0195781000, 0.0276892000, 0.0391605000, 0.0553844000, 0.0783296000, 0.1107810000, 0.1566770000");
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
                    index_2("0.0195781000, 0.0276892000, 0.0391605000, 0.0553844000, 0.0783296000, 0.1107810000, 0.1566770000");
                    values("0.0240812000, 0.0293516000, 0.0367379000, 0.0471302000, 0.0617970000, 0.0825092000, 0.1117800000", \
                           "0.0244558000, 0.0297518000, 0.0371575000, 0.0475700000, 0.0622446000, 0.0829581000, 0.1122400000", \
                           "0.0250119000, 0.0303460000, 0.0377804000, 0.0482099000, 0.0629020000, 0.0836323000, 0.1129110000", \
                           "0.0258443000, 0.0312246000, 0.0386958000, 0.0491559000, 0.0638656000, 0.0846049000, 0.1139050000", \
                           "0.0270987000, 0.0325307000, 0.0400447000, 0.0505411000, 0.0652835000, 0.0860554000, 0.1153650000", \
                           "0.0289961000, 0.0344766000, 0.0420502000, 0.0525904000, 0.0673716000, 0.0881711000, 0.1175040000", \
                           "0.0318718000, 0.0374027000, 0.0450269000, 0.0556191000, 0.0704494000, 0.0912898000, 0.1206550000", \
                           "0.0362284000, 0.0417860000, 0.0494539000, 0.0601033000, 0.0749856000, 0.0958735000, 0.1252820000", \
                           "0.0428211000, 0.0483775000, 0.0560684000, 0.0667629000, 0.0816952000, 0.1026280000, 0.1320850000", \
                           "0.0518387000, 0.0581839000, 0.0659529000, 0.0766787000, 0.0916363000, 0.1126010000, 0.1421050000", \
                           "0.0627976000, 0.0706501000, 0.0800924000, 0.0913889000, 0.1063700000, 0.1273670000, 0.1568700000", \
                           "0.0761965000, 0.0859145000, 0.0976046000, 0.1115650000, 0.1281750000, 0.1492080000, 0.1787390000", \
                           "0.0924533000, 0.1045660000, 0.1190410000, 0.1363300000, 0.1568410000, 0.1811390000, 0.2110060000", \
                           "0.1120150000, 0.1271250000, 0.1451930000, 0.1666400000, 0.1920450000, 0.2220930000, 0.2575440000");
                }
                cell_rise ("delay_14x7") {
                    index_1("0.0022656000, 0.0033266400, 0.0048846000, 0.0071722000, 0.0105311000, 0.0154632000, 0.0227050000, 0.0333383000, 0.0489516000, 0.0718770000, 0.1055390000, 0.1549660000, 0.2275410000, 0.3341040000");
                    index_2("0.0195781000, 0.0276892000, 0.0391605000, 0.0553844000, 0.0783296000, 0.1107810000, 0.1566770000");
                    values("0.0254693000, 0.0315343000, 0.0400422000, 0.0520015000, 0.0688661000, 0.0926848000, 0.1263110000", \
                           "0.0259229000, 0.0320153000, 0.0405346000, 0.0525111000, 0.0693866000, 0.0931884000, 0.1268670000", \
                           "0.0266016000, 0.0327191000, 0.0412684000, 0.0532611000, 0.0701511000, 0.0939866000, 0.1276480000", \
                           "0.0276213000, 0.0337745000, 0.0423520000, 0.0543676000, 0.0712778000, 0.0951160000, 0.1287840000", \
                           "0.0291596000, 0.0353497000, 0.0439539000, 0.0560051000, 0.0729348000, 0.0967874000, 0.1304760000", \
                           "0.0314808000, 0.0376940000, 0.0463404000, 0.0584234000, 0.0753887000, 0.0992602000, 0.1330000000", \
                           "0.0349930000, 0.0412111000, 0.0498785000, 0.0619961000, 0.0789966000, 0.1029270000, 0.1366370000", \
                           "0.0402832000, 0.0464955000, 0.0551627000, 0.0673034000, 0.0843351000, 0.1082890000, 0.1420630000", \
                           "0.0482239000, 0.0543796000, 0.0630433000, 0.0751626000, 0.0922154000, 0.1162150000, 0.1500160000", \
                           "0.0600995000, 0.0661824000, 0.0747719000, 0.0868707000, 0.1038980000, 0.1278940000, 0.1617360000", \
                           "0.0755969000, 0.0832322000, 0.0921988000, 0.1042210000, 0.1212280000, 0.1451660000, 0.1790100000", \
                           "0.0953735000, 0.1050960000, 0.1165490000, 0.1299540000, 0.1468360000, 0.1706970000, 0.2045020000", \
                           "0.1205530000, 0.1330100000, 0.1476280000, 0.1646720000, 0.1844770000, 0.2084980000, 0.2422060000", \
                           "0.1525610000, 0.1685750000, 0.1873050000, 0.2090380000, 0.2342350000, 0.2633180000, 0.2977720000");
                }
                fall_transition ("delay_14x7") {
                    index_1("0.0022656000, 0.0033266400, 0.0048846000, 0.0071722000, 0.0105311000, 0.0154632000, 0.0227050000, 0.0333383000, 0.0489516000, 0.0718770000, 0.1055390000, 0.1549660000, 0.2275410000, 0.3341040000");
                    index_2("0.0195781000, 0.0276892000, 0.0391605000, 0.0553844000, 0.0783296000, 0.1107810000, 0.1566770000");
                    values("0.0201716000, 0.0269076000, 0.0364379000, 0.0499120000, 0.0689825000, 0.0959394000, 0.1340700000", \
                           "0.0201727000, 0.0269041000, 0.0364319000, 0.0499186000, 0.0689826000, 0.0959435000, 0.1340740000", \
                           "0.0201707000, 0.0269090000, 0.0364373000, 0.0499124000, 0.0689793000, 0.0959411000, 0.1340810000", \
                           "0.0201747000, 0.0269090000, 0.0364410000, 0.0499148000, 0.0689784000, 0.0959416000, 0.1340820000", \
                           "0.0201746000, 0.0269090000, 0.0364312000, 0.0499123000, 0.0689807000, 0.0959389000, 0.1340760000", \
                           "0.0201750000, 0.0269046000, 0.0364359000, 0.0499104000, 0.0689765000, 0.0959381000, 0.1340610000", \
                           "0.0201752000, 0.0269057000, 0.0364401000, 0.0499168000, 0.0689786000, 0.0959423000, 0.1340700000", \
                           "0.0202793000, 0.0269135000, 0.0364423000, 0.0499122000, 0.0689821000, 0.0959386000, 0.1340680000", \
                           "0.0217779000, 0.0276973000, 0.0366157000, 0.0499238000, 0.0689805000, 0.0959455000, 0.1340700000", \
                           "0.0257197000, 0.0307360000, 0.0386455000, 0.0507214000, 0.0690133000, 0.0959385000, 0.1340700000", \
                           "0.0322356000, 0.0372878000, 0.0439104000, 0.0545262000, 0.0711766000, 0.0963356000, 0.1340550000", \
                           "0.0405809000, 0.0467048000, 0.0540201000, 0.0631841000, 0.0776052000, 0.1003370000, 0.1353510000", \
                           "0.0515511000, 0.0587860000, 0.0676877000, 0.0783016000, 0.0914651000, 0.1110290000, 0.1421960000", \
                           "0.0659762000, 0.0746597000, 0.0854186000, 0.0983525000, 0.1137500000, 0.1327380000, 0.1593970000");
                }
                rise_transition ("delay_14x7") {
                    index_1("0.0022656000, 0.0033266400, 0.0048846000, 0.0071722000, 0.0105311000, 0.0154632000, 0.0227050000, 0.0333383000, 0.0489516000, 0.0718770000, 0.1055390000, 0.1549660000, 0.2275410000, 0.3341040000");
                    index_2("0.0195781000, 0.0276892000, 0.0391605000, 0.0553844000, 0.0783296000, 0.1107810000, 0.1566770000");
                    values("0.0253235000, 0.0337048000, 0.0455743000, 0.0623305000, 0.0860779000, 0.1196030000, 0.1670440000", \
                           "0.0253208000, 0.0337145000, 0.0455665000, 0.0623446000, 0.0860506000, 0.1196130000, 0.1670650000", \
                           "0.0253253000, 0.0337031000, 0.0455721000, 0.0623354000, 0.0860489000, 0.1195970000, 0.1670630000", \
                           "0.0253271000, 0.0337046000, 0.0455744000, 0.0623313000, 0.0860745000, 0.1196160000, 0.1670470000", \
                           "0.0253272000, 0.0337172000, 0.0455794000, 0.0623496000, 0.0860802000, 0.1196170000, 0.1670500000", \
                           "0.0253264000, 0.0337012000, 0.0455750000, 0.0623406000, 0.0860490000, 0.1196140000, 0.1670190000", \
                           "0.0253207000, 0.0337064000, 0.0455788000, 0.0623433000, 0.0860516000, 0.1196270000, 0.1670540000", \
                           "0.0253223000, 0.0337110000, 0.0455728000, 0.0623470000, 0.0860774000, 0.1195970000, 0.1670270000", \
                           "0.0261892000, 0.0338994000, 0.0455721000, 0.0623521000, 0.0860608000, 0.1196260000, 0.1670260000", \
                           "0.0293981000, 0.0361065000, 0.0465507000, 0.0623881000, 0.0860737000, 0.1196000000, 0.1670140000", \
                           "0.0361456000, 0.0415199000, 0.0504758000, 0.0647430000, 0.0866578000, 0.1196210000, 0.1670690000", \
                           "0.0466700000, 0.0523605000, 0.0593963000, 0.0713797000, 0.0908280000, 0.1211400000, 0.1670590000", \
                           "0.0604747000, 0.0672436000, 0.0754696000, 0.0854563000, 0.1015460000, 0.1282540000, 0.1701340000", \
                           "0.0792344000, 0.0874105000, 0.0972498000, 0.1090530000, 0.1234040000, 0.1452140000, 0.1819260000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
