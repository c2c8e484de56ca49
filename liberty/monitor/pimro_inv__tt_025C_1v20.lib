/* Written by pimro from its own ngspice runs (pimro library, run library-20261220T181132-9765). */
library ("pimro_inv__tt_025C_1v20") {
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
    lu_table_template ("delay_15x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0025128900, 0.0037369800, 0.0055573300, 0.0082644100, 0.0122902000, 0.0182769000, 0.0271799000, 0.0404198000, 0.0601090000, 0.0893891000, 0.1329320000, 0.1976860000, 0.2939820000, 0.4371860000, 0.6501480000");
        index_2("0.0180965000, 0.0255924000, 0.0361932000, 0.0511849000, 0.0723863000, 0.1023700000, 0.1447730000");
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
    cell ("pimro_inv") {
        leakage_power () {
            value : 0.0009810239;
            when : "!A";
        }
        leakage_power () {
            value : 0.0069654251;
            when : "A";
        }
        area : 2.6400000000;
        cell_leakage_power : 0.0039732245;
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
            capacitance : 0.0180965833;
            direction : "input";
            fall_capacitance : 0.0180883333;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0180965833;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1447730000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_15x7") {
                    index_1("0.0025128900, 0.0037369800, 0.0055573300, 0.0082644100, 0.0122902000, 0.0182769000, 0.0271799000, 0.0404198000, 0.0601090000, 0.0893891000, 0.1329320000, 0.1976860000, 0.2939820000, 0.4371860000, 0.6501480000");
                    index_2("0.0180965000, 0.0255924000, 0.0361932000, 0.0511849000, 0.0723863000, 0.1023700000, 0.1447730000");
                    values("0.0336192000, 0.0410443000, 0.0514910000, 0.0662152000, 0.0870015000, 0.1163810000, 0.1579030000", \
                           "0.0342221000, 0.0416658000, 0.0521240000, 0.0668570000, 0.0876508000, 0.1170330000, 0.1585570000", \
                           "0.0351236000, 0.0425861000, 0.0530651000, 0.0678085000, 0.0886144000, 0.1180040000, 0.1595350000", \
                           "0.0364720000, 0.0439619000, 0.0544663000, 0.0692314000, 0.0900465000, 0.1194450000, 0.1609740000", \
                           "0.0384958000, 0.0460234000, 0.0565520000, 0.0713454000, 0.0921815000, 0.1215890000, 0.1631400000", \
                           "0.0415256000, 0.0491021000, 0.0596641000, 0.0744922000, 0.0953527000, 0.1247830000, 0.1663460000", \
                           "0.0460779000, 0.0537136000, 0.0643187000, 0.0791768000, 0.1000770000, 0.1295350000, 0.1711100000", \
                           "0.0529246000, 0.0606198000, 0.0712838000, 0.0861836000, 0.1071170000, 0.1366100000, 0.1782170000", \
                           "0.0632191000, 0.0709747000, 0.0817046000, 0.0966550000, 0.1176320000, 0.1471610000, 0.1887980000", \
                           "0.0787419000, 0.0865050000, 0.0972751000, 0.1123020000, 0.1333310000, 0.1628910000, 0.2045440000", \
                           "0.1011370000, 0.1098090000, 0.1206280000, 0.1356860000, 0.1567530000, 0.1863580000, 0.2280330000", \
                           "0.1307370000, 0.1417390000, 0.1548980000, 0.1706240000, 0.1917080000, 0.2213930000, 0.2630490000", \
                           "0.1699910000, 0.1840170000, 0.2007250000, 0.2205280000, 0.2439110000, 0.2735710000, 0.3153440000", \
                           "0.2221230000, 0.2401610000, 0.2615090000, 0.2867140000, 0.3162610000, 0.3509720000, 0.3931990000", \
                           "0.2913030000, 0.3147520000, 0.3423050000, 0.3745820000, 0.4121240000, 0.4560600000, 0.5072640000");
                }
                cell_rise ("delay_15x7") {
                    index_1("0.0025128900, 0.0037369800, 0.0055573300, 0.0082644100, 0.0122902000, 0.0182769000, 0.0271799000, 0.0404198000, 0.0601090000, 0.0893891000, 0.1329320000, 0.1976860000, 0.2939820000, 0.4371860000, 0.6501480000");
                    index_2("0.0180965000, 0.0255924000, 0.0361932000, 0.0511849000, 0.0723863000, 0.1023700000, 0.1447730000");
                    values("0.0488261000, 0.0606574000, 0.0772628000, 0.1006480000, 0.1336620000, 0.1802730000, 0.2461490000", \
                           "0.0494632000, 0.0613203000, 0.0779450000, 0.1013400000, 0.1343640000, 0.1809840000, 0.2468330000", \
                           "0.0504265000, 0.0623118000, 0.0789597000, 0.1023870000, 0.1354130000, 0.1820450000, 0.2479350000", \
                           "0.0518738000, 0.0637972000, 0.0804822000, 0.1039330000, 0.1369810000, 0.1836230000, 0.2495200000", \
                           "0.0540461000, 0.0660254000, 0.0827491000, 0.1062420000, 0.1393130000, 0.1859680000, 0.2518600000", \
                           "0.0573460000, 0.0693612000, 0.0861501000, 0.1096790000, 0.1427850000, 0.1894770000, 0.2554320000", \
                           "0.0623316000, 0.0744013000, 0.0912256000, 0.1148250000, 0.1479690000, 0.1947300000, 0.2606920000", \
                           "0.0698998000, 0.0819850000, 0.0988635000, 0.1225100000, 0.1557240000, 0.2025120000, 0.2684900000", \
                           "0.0813673000, 0.0934434000, 0.1103350000, 0.1340080000, 0.1672940000, 0.2141420000, 0.2801670000", \
                           "0.0987306000, 0.1107270000, 0.1275950000, 0.1512710000, 0.1845580000, 0.2314730000, 0.2975910000", \
                           "0.1248120000, 0.1367360000, 0.1535380000, 0.1771480000, 0.2104460000, 0.2573490000, 0.3235030000", \
                           "0.1640100000, 0.1757870000, 0.1924060000, 0.2159970000, 0.2491870000, 0.2960260000, 0.3622080000", \
                           "0.2180860000, 0.2331620000, 0.2507640000, 0.2740150000, 0.3072050000, 0.3538620000, 0.4199170000", \
                           "0.2911520000, 0.3110050000, 0.3341340000, 0.3609110000, 0.3937900000, 0.4404580000, 0.5062410000", \
                           "0.3899690000, 0.4163190000, 0.4468130000, 0.4819430000, 0.5221730000, 0.5694650000, 0.6352990000");
                }
                fall_transition ("delay_15x7") {
                    index_1("0.0025128900, 0.0037369800, 0.0055573300, 0.0082644100, 0.0122902000, 0.0182769000, 0.0271799000, 0.0404198000, 0.0601090000, 0.0893891000, 0.1329320000, 0.1976860000, 0.2939820000, 0.4371860000, 0.6501480000");
                    index_2("0.0180965000, 0.0255924000, 0.0361932000, 0.0511849000, 0.0723863000, 0.1023700000, 0.1447730000");
                    values("0.0293487000, 0.0389727000, 0.0525817000, 0.0718458000, 0.0990689000, 0.1375810000, 0.1920390000", \
                           "0.0293478000, 0.0389786000, 0.0525819000, 0.0718336000, 0.0990702000, 0.1375780000, 0.1920420000", \
                           "0.0293511000, 0.0389762000, 0.0525799000, 0.0718334000, 0.0990713000, 0.1375690000, 0.1920290000", \
                           "0.0293426000, 0.0389789000, 0.0525823000, 0.0718397000, 0.0990693000, 0.1375790000, 0.1920500000", \
                           "0.0293501000, 0.0389786000, 0.0525903000, 0.0718451000, 0.0990707000, 0.1375850000, 0.1920310000", \
                           "0.0293502000, 0.0389785000, 0.0525905000, 0.0718451000, 0.0990723000, 0.1375810000, 0.1920290000", \
                           "0.0293598000, 0.0389755000, 0.0525792000, 0.0718319000, 0.0990690000, 0.1375800000, 0.1920470000", \
                           "0.0293532000, 0.0389740000, 0.0525896000, 0.0718378000, 0.0990707000, 0.1375740000, 0.1920420000", \
                           "0.0294138000, 0.0389876000, 0.0525930000, 0.0718487000, 0.0990732000, 0.1375630000, 0.1920370000", \
                           "0.0312735000, 0.0398269000, 0.0527516000, 0.0718478000, 0.0990881000, 0.1375690000, 0.1920120000", \
                           "0.0367500000, 0.0440507000, 0.0554279000, 0.0729858000, 0.0991255000, 0.1376000000, 0.1920330000", \
                           "0.0471205000, 0.0538170000, 0.0631353000, 0.0783817000, 0.1021150000, 0.1381030000, 0.1920730000", \
                           "0.0611782000, 0.0692713000, 0.0792764000, 0.0919397000, 0.1122400000, 0.1446220000, 0.1942800000", \
                           "0.0803921000, 0.0901015000, 0.1020990000, 0.1168460000, 0.1344890000, 0.1616250000, 0.2053600000", \
                           "0.1071160000, 0.1189490000, 0.1331780000, 0.1507190000, 0.1715330000, 0.1970280000, 0.2332720000");
                }
                rise_transition ("delay_15x7") {
                    index_1("0.0025128900, 0.0037369800, 0.0055573300, 0.0082644100, 0.0122902000, 0.0182769000, 0.0271799000, 0.0404198000, 0.0601090000, 0.0893891000, 0.1329320000, 0.1976860000, 0.2939820000, 0.4371860000, 0.6501480000");
                    index_2("0.0180965000, 0.0255924000, 0.0361932000, 0.0511849000, 0.0723863000, 0.1023700000, 0.1447730000");
                    values("0.0494984000, 0.0658147000, 0.0888826000, 0.1214760000, 0.1676030000, 0.2327260000, 0.3249870000", \
                           "0.0494997000, 0.0658131000, 0.0888817000, 0.1214780000, 0.1676040000, 0.2327660000, 0.3251040000", \
                           "0.0494813000, 0.0658119000, 0.0888819000, 0.1214970000, 0.1675750000, 0.2328260000, 0.3249620000", \
                           "0.0494884000, 0.0658188000, 0.0888784000, 0.1214930000, 0.1676130000, 0.2328560000, 0.3250650000", \
                           "0.0494993000, 0.0658157000, 0.0888681000, 0.1214890000, 0.1676330000, 0.2328170000, 0.3251050000", \
                           "0.0494948000, 0.0658007000, 0.0888357000, 0.1214910000, 0.1676340000, 0.2328710000, 0.3250460000", \
                           "0.0495025000, 0.0658094000, 0.0888813000, 0.1214940000, 0.1676190000, 0.2327540000, 0.3250540000", \
                           "0.0495171000, 0.0657965000, 0.0888489000, 0.1214970000, 0.1675340000, 0.2328760000, 0.3251060000", \
                           "0.0495050000, 0.0658308000, 0.0888780000, 0.1214790000, 0.1675840000, 0.2328110000, 0.3251070000", \
                           "0.0494949000, 0.0657940000, 0.0888691000, 0.1215190000, 0.1676060000, 0.2327760000, 0.3250630000", \
                           "0.0514492000, 0.0663415000, 0.0888955000, 0.1215420000, 0.1675830000, 0.2328760000, 0.3251000000", \
                           "0.0584356000, 0.0712064000, 0.0912264000, 0.1218230000, 0.1677040000, 0.2328070000, 0.3249940000", \
                           "0.0741032000, 0.0838045000, 0.1004820000, 0.1273660000, 0.1693600000, 0.2328860000, 0.3251720000", \
                           "0.0999149000, 0.1096160000, 0.1220480000, 0.1437020000, 0.1799490000, 0.2373490000, 0.3253830000", \
                           "0.1361580000, 0.1478720000, 0.1619780000, 0.1791600000, 0.2073290000, 0.2559490000, 0.3347830000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
