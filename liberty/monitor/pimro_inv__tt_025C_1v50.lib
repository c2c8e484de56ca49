/* Written by pimro from its own ngspice runs (pimro library, run library-20261221T034315-9864). */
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
    lu_table_template ("delay_18x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0022656000, 0.0033198500, 0.0048646900, 0.0071283700, 0.0104454000, 0.0153060000, 0.0224284000, 0.0328650000, 0.0481581000, 0.0705676000, 0.1034050000, 0.1515220000, 0.2220300000, 0.3253480000, 0.4767430000, 0.6985860000, 1.0236600000, 1.5000000000");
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
                cell_fall ("delay_18x7") {
                    index_1("0.0022656000, 0.0033198500, 0.0048646900, 0.0071283700, 0.0104454000, 0.0153060000, 0.0224284000, 0.0328650000, 0.0481581000, 0.0705676000, 0.1034050000, 0.1515220000, 0.2220300000, 0.3253480000, 0.4767430000, 0.6985860000, 1.0236600000, 1.5000000000");
                    index_2("0.0195781000, 0.0276892000, 0.0391605000, 0.0553844000, 0.0783296000, 0.1107810000, 0.1566770000");
                    values("0.0240812000, 0.0293516000, 0.0367379000, 0.0471302000, 0.0617970000, 0.0825092000, 0.1117800000", \
                           "0.0244534000, 0.0297491000, 0.0371546000, 0.0475670000, 0.0622418000, 0.0829533000, 0.1122370000", \
                           "0.0250045000, 0.0303372000, 0.0377733000, 0.0482028000, 0.0628878000, 0.0836233000, 0.1129040000", \
                           "0.0258280000, 0.0312052000, 0.0386778000, 0.0491365000, 0.0638465000, 0.0845941000, 0.1138850000", \
                           "0.0270671000, 0.0324971000, 0.0400098000, 0.0505056000, 0.0652469000, 0.0860183000, 0.1153280000", \
                           "0.0289355000, 0.0344147000, 0.0419874000, 0.0525275000, 0.0673065000, 0.0881039000, 0.1174370000", \
                           "0.0317597000, 0.0372894000, 0.0449124000, 0.0555044000, 0.0703268000, 0.0911688000, 0.1205340000", \
                           "0.0360319000, 0.0415902000, 0.0492608000, 0.0599035000, 0.0747840000, 0.0956670000, 0.1250760000", \
                           "0.0424821000, 0.0480400000, 0.0557297000, 0.0664272000, 0.0813506000, 0.1022830000, 0.1317390000", \
                           "0.0513628000, 0.0576475000, 0.0653856000, 0.0761105000, 0.0910642000, 0.1120230000, 0.1415230000", \
                           "0.0621606000, 0.0699212000, 0.0792597000, 0.0904507000, 0.1054340000, 0.1264310000, 0.1559410000", \
                           "0.0753376000, 0.0849384000, 0.0964844000, 0.1102640000, 0.1266760000, 0.1476760000, 0.1772110000", \
                           "0.0913212000, 0.1032570000, 0.1175690000, 0.1345880000, 0.1548330000, 0.1787990000, 0.2085500000", \
                           "0.1105410000, 0.1254340000, 0.1431970000, 0.1643390000, 0.1893940000, 0.2189780000, 0.2539190000", \
                           "0.1333110000, 0.1520130000, 0.1742620000, 0.2005850000, 0.2316170000, 0.2682760000, 0.3113300000", \
                           "0.1596530000, 0.1833780000, 0.2113160000, 0.2443420000, 0.2830230000, 0.3284640000, 0.3818810000", \
                           "0.1891180000, 0.2193420000, 0.2548080000, 0.2964500000, 0.3449370000, 0.4017610000, 0.4678750000", \
                           "0.2202570000, 0.2589790000, 0.3043290000, 0.3571480000, 0.4185030000, 0.4897040000, 0.5724000000");
                }
                cell_rise ("delay_18x7") {
                    index_1("0.0022656000, 0.0033198500, 0.0048646900, 0.0071283700, 0.0104454000, 0.0153060000, 0.0224284000, 0.0328650000, 0.0481581000, 0.0705676000, 0.1034050000, 0.1515220000, 0.2220300000, 0.3253480000, 0.4767430000, 0.6985860000, 1.0236600000, 1.5000000000");
                    index_2("0.0195781000, 0.0276892000, 0.0391605000, 0.0553844000, 0.0783296000, 0.1107810000, 0.1566770000");
                    values("0.0254693000, 0.0315343000, 0.0400422000, 0.0520015000, 0.0688661000, 0.0926848000, 0.1263110000", \
                           "0.0259198000, 0.0320115000, 0.0405320000, 0.0525077000, 0.0693833000, 0.0932048000, 0.1268630000", \
                           "0.0265930000, 0.0327124000, 0.0412588000, 0.0532514000, 0.0701415000, 0.0939769000, 0.1276330000", \
                           "0.0276015000, 0.0337559000, 0.0423306000, 0.0543473000, 0.0712558000, 0.0950866000, 0.1287570000", \
                           "0.0291199000, 0.0353080000, 0.0439159000, 0.0559631000, 0.0728896000, 0.0967454000, 0.1304340000", \
                           "0.0314048000, 0.0376233000, 0.0462628000, 0.0583443000, 0.0753112000, 0.0991973000, 0.1329050000", \
                           "0.0348571000, 0.0410783000, 0.0497455000, 0.0618633000, 0.0788634000, 0.1027790000, 0.1365100000", \
                           "0.0400420000, 0.0462589000, 0.0549234000, 0.0670655000, 0.0840904000, 0.1080470000, 0.1418270000", \
                           "0.0478198000, 0.0539894000, 0.0626397000, 0.0747595000, 0.0918227000, 0.1157980000, 0.1496190000", \
                           "0.0594188000, 0.0655045000, 0.0740987000, 0.0861891000, 0.1032260000, 0.1272360000, 0.1610500000", \
                           "0.0746741000, 0.0822124000, 0.0910907000, 0.1031020000, 0.1201060000, 0.1440690000, 0.1779100000", \
                           "0.0940707000, 0.1036710000, 0.1149580000, 0.1281530000, 0.1450230000, 0.1689590000, 0.2027160000", \
                           "0.1187570000, 0.1310240000, 0.1454060000, 0.1621960000, 0.1817020000, 0.2056150000, 0.2393470000", \
                           "0.1501030000, 0.1658330000, 0.1842520000, 0.2056140000, 0.2303940000, 0.2589980000, 0.2931620000", \
                           "0.1897750000, 0.2100180000, 0.2336510000, 0.2609990000, 0.2925640000, 0.3288840000, 0.3707350000", \
                           "0.2398140000, 0.2659450000, 0.2963450000, 0.3314810000, 0.3718790000, 0.4181830000, 0.4712880000", \
                           "0.3027110000, 0.3364820000, 0.3757020000, 0.4208910000, 0.4728110000, 0.5321210000, 0.5998480000", \
                           "0.3815330000, 0.4251780000, 0.4757360000, 0.5340250000, 0.6008940000, 0.6770340000, 0.7636690000");
                }
                fall_transition ("delay_18x7") {
                    index_1("0.0022656000, 0.0033198500, 0.0048646900, 0.0071283700, 0.0104454000, 0.0153060000, 0.0224284000, 0.0328650000, 0.0481581000, 0.0705676000, 0.1034050000, 0.1515220000, 0.2220300000, 0.3253480000, 0.4767430000, 0.6985860000, 1.0236600000, 1.5000000000");
                    index_2("0.0195781000, 0.0276892000, 0.0391605000, 0.0553844000, 0.0783296000, 0.1107810000, 0.1566770000");
                    values("0.0201716000, 0.0269076000, 0.0364379000, 0.0499120000, 0.0689825000, 0.0959394000, 0.1340700000", \
                           "0.0201731000, 0.0269045000, 0.0364315000, 0.0499179000, 0.0689826000, 0.0959422000, 0.1340760000", \
                           "0.0201741000, 0.0269039000, 0.0364412000, 0.0499157000, 0.0689682000, 0.0959444000, 0.1340820000", \
                           "0.0201735000, 0.0269054000, 0.0364339000, 0.0499155000, 0.0689821000, 0.0959445000, 0.1340820000", \
                           "0.0201684000, 0.0269089000, 0.0364305000, 0.0499093000, 0.0689804000, 0.0959408000, 0.1340680000", \
                           "0.0201742000, 0.0269039000, 0.0364399000, 0.0499140000, 0.0689792000, 0.0959387000, 0.1340630000", \
                           "0.0201749000, 0.0269033000, 0.0364375000, 0.0499162000, 0.0689782000, 0.0959457000, 0.1340790000", \
                           "0.0202616000, 0.0269133000, 0.0364411000, 0.0499109000, 0.0689781000, 0.0959344000, 0.1340710000", \
                           "0.0217168000, 0.0276370000, 0.0365710000, 0.0499234000, 0.0689753000, 0.0959416000, 0.1340760000", \
                           "0.0254573000, 0.0305169000, 0.0384083000, 0.0506679000, 0.0689925000, 0.0959380000, 0.1340800000", \
                           "0.0318581000, 0.0368419000, 0.0435287000, 0.0541904000, 0.0709594000, 0.0963535000, 0.1340750000", \
                           "0.0400314000, 0.0459637000, 0.0534046000, 0.0625390000, 0.0770478000, 0.0999008000, 0.1352160000", \
                           "0.0507523000, 0.0578674000, 0.0667058000, 0.0774045000, 0.0903075000, 0.1100870000, 0.1418030000", \
                           "0.0648167000, 0.0733560000, 0.0841001000, 0.0968179000, 0.1120630000, 0.1307640000, 0.1577430000", \
                           "0.0832582000, 0.0939869000, 0.1065360000, 0.1216850000, 0.1403080000, 0.1624880000, 0.1888220000", \
                           "0.1080690000, 0.1207450000, 0.1360580000, 0.1542120000, 0.1760610000, 0.2032130000, 0.2351630000", \
                           "0.1416890000, 0.1570130000, 0.1752740000, 0.1973300000, 0.2237880000, 0.2553770000, 0.2940570000", \
                           "0.1867880000, 0.2052710000, 0.2274190000, 0.2538910000, 0.2860690000, 0.3242200000, 0.3695000000");
                }
                rise_transition ("delay_18x7") {
                    index_1("0.0022656000, 0.0033198500, 0.0048646900, 0.0071283700, 0.0104454000, 0.0153060000, 0.0224284000, 0.0328650000, 0.0481581000, 0.0705676000, 0.1034050000, 0.1515220000, 0.2220300000, 0.3253480000, 0.4767430000, 0.6985860000, 1.0236600000, 1.5000000000");
                    index_2("0.0195781000, 0.0276892000, 0.0391605000, 0.0553844000, 0.0783296000, 0.1107810000, 0.1566770000");
                    values("0.0253235000, 0.0337048000, 0.0455743000, 0.0623305000, 0.0860779000, 0.1196030000, 0.1670440000", \
                           "0.0253222000, 0.0337130000, 0.0455681000, 0.0623478000, 0.0860499000, 0.1195820000, 0.1670650000", \
                           "0.0253265000, 0.0337067000, 0.0455714000, 0.0623344000, 0.0860477000, 0.1196110000, 0.1670580000", \
                           "0.0253271000, 0.0337129000, 0.0455715000, 0.0623336000, 0.0860754000, 0.1196090000, 0.1670440000", \
                           "0.0253271000, 0.0337145000, 0.0455730000, 0.0623501000, 0.0860761000, 0.1196180000, 0.1670490000", \
                           "0.0253279000, 0.0337175000, 0.0455777000, 0.0623312000, 0.0860472000, 0.1196210000, 0.1670550000", \
                           "0.0253179000, 0.0337102000, 0.0455660000, 0.0623395000, 0.0860482000, 0.1196180000, 0.1670410000", \
                           "0.0253232000, 0.0337081000, 0.0455792000, 0.0623513000, 0.0860747000, 0.1196160000, 0.1670170000", \
                           "0.0260924000, 0.0338729000, 0.0455719000, 0.0623509000, 0.0860730000, 0.1196130000, 0.1670690000", \
                           "0.0291594000, 0.0358915000, 0.0464488000, 0.0623608000, 0.0860709000, 0.1196020000, 0.1670510000", \
                           "0.0356972000, 0.0411591000, 0.0501276000, 0.0644952000, 0.0865528000, 0.1196180000, 0.1670660000", \
                           "0.0459794000, 0.0515492000, 0.0586750000, 0.0708271000, 0.0904029000, 0.1209290000, 0.1670740000", \
                           "0.0594480000, 0.0660819000, 0.0742929000, 0.0842683000, 0.1006170000, 0.1276010000, 0.1698410000", \
                           "0.0777661000, 0.0858086000, 0.0955132000, 0.1071500000, 0.1214430000, 0.1436450000, 0.1806470000", \
                           "0.1027600000, 0.1124640000, 0.1240660000, 0.1381210000, 0.1549520000, 0.1754580000, 0.2057950000", \
                           "0.1364970000, 0.1484130000, 0.1627320000, 0.1797180000, 0.1999970000, 0.2242640000, 0.2537300000", \
                           "0.1819090000, 0.1970790000, 0.2148790000, 0.2356820000, 0.2605150000, 0.2897950000, 0.3246860000", \
                           "0.2427640000, 0.2621790000, 0.2847010000, 0.3111470000, 0.3418720000, 0.3776380000, 0.4198450000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
