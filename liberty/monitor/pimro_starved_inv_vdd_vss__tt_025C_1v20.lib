/* Written by pimro from its own ngspice runs (pimro library, run library-20261220T182242-11481). */
library ("pimro_starved_inv_vdd_vss__tt_025C_1v20") {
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
    lu_table_template ("delay_14x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0045666000, 0.0067481500, 0.0099718800, 0.0147356000, 0.0217751000, 0.0321776000, 0.0475494000, 0.0702647000, 0.1038310000, 0.1534340000, 0.2267320000, 0.3350470000, 0.4951050000, 0.7316260000");
        index_2("0.0180934000, 0.0255882000, 0.0361874000, 0.0511772000, 0.0723761000, 0.1023560000, 0.1447550000");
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
    cell ("pimro_starved_inv_vdd_vss") {
        leakage_power () {
            value : 0.0009810920;
            when : "!A";
        }
        leakage_power () {
            value : 0.0069921263;
            when : "A";
        }
        area : 5.0150000000;
        cell_leakage_power : 0.0039866091;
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
            capacitance : 0.0180943333;
            direction : "input";
            fall_capacitance : 0.0180934167;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0180943333;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1447550000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_14x7") {
                    index_1("0.0045666000, 0.0067481500, 0.0099718800, 0.0147356000, 0.0217751000, 0.0321776000, 0.0475494000, 0.0702647000, 0.1038310000, 0.1534340000, 0.2267320000, 0.3350470000, 0.4951050000, 0.7316260000");
                    index_2("0.0180934000, 0.0255882000, 0.0361874000, 0.0511772000, 0.0723761000, 0.1023560000, 0.1447550000");
                    values("0.0667797000, 0.0814683000, 0.1019220000, 0.1305430000, 0.1707190000, 0.2272360000, 0.3069140000", \
                           "0.0674963000, 0.0822376000, 0.1027350000, 0.1313850000, 0.1715750000, 0.2281210000, 0.3077940000", \
                           "0.0686952000, 0.0835091000, 0.1040590000, 0.1327590000, 0.1729860000, 0.2295420000, 0.3092460000", \
                           "0.0706154000, 0.0855227000, 0.1061510000, 0.1349130000, 0.1751840000, 0.2317710000, 0.3114980000", \
                           "0.0736170000, 0.0886223000, 0.1093490000, 0.1381920000, 0.1785320000, 0.2351770000, 0.3149220000", \
                           "0.0782253000, 0.0933591000, 0.1141850000, 0.1431310000, 0.1835570000, 0.2402470000, 0.3200500000", \
                           "0.0852818000, 0.1005130000, 0.1214470000, 0.1505050000, 0.1910310000, 0.2478110000, 0.3276730000", \
                           "0.0960626000, 0.1113330000, 0.1323750000, 0.1615200000, 0.2021480000, 0.2590260000, 0.3389700000", \
                           "0.1124500000, 0.1276990000, 0.1487670000, 0.1779840000, 0.2187120000, 0.2756990000, 0.3556980000", \
                           "0.1372600000, 0.1523510000, 0.1733680000, 0.2026300000, 0.2433860000, 0.3004120000, 0.3805280000", \
                           "0.1733090000, 0.1894170000, 0.2101820000, 0.2393200000, 0.2800780000, 0.3371950000, 0.4173400000", \
                           "0.2206450000, 0.2404130000, 0.2645290000, 0.2941450000, 0.3347320000, 0.3918300000, 0.4720370000", \
                           "0.2825600000, 0.3071020000, 0.3368710000, 0.3728120000, 0.4162030000, 0.4730280000, 0.5531650000", \
                           "0.3635920000, 0.3944210000, 0.4315800000, 0.4761450000, 0.5295150000, 0.5932930000, 0.6736150000");
                }
                cell_rise ("delay_14x7") {
                    index_1("0.0045666000, 0.0067481500, 0.0099718800, 0.0147356000, 0.0217751000, 0.0321776000, 0.0475494000, 0.0702647000, 0.1038310000, 0.1534340000, 0.2267320000, 0.3350470000, 0.4951050000, 0.7316260000");
                    index_2("0.0180934000, 0.0255882000, 0.0361874000, 0.0511772000, 0.0723761000, 0.1023560000, 0.1447550000");
                    values("0.0509073000, 0.0627827000, 0.0794379000, 0.1028420000, 0.1358760000, 0.1825010000, 0.2483560000", \
                           "0.0521568000, 0.0640762000, 0.0807564000, 0.1041970000, 0.1372380000, 0.1838760000, 0.2497260000", \
                           "0.0539778000, 0.0659377000, 0.0826548000, 0.1061310000, 0.1391920000, 0.1858500000, 0.2517130000", \
                           "0.0566380000, 0.0686578000, 0.0854221000, 0.1089380000, 0.1420320000, 0.1886840000, 0.2546400000", \
                           "0.0605752000, 0.0726578000, 0.0894854000, 0.1130510000, 0.1461840000, 0.1929030000, 0.2588230000", \
                           "0.0664340000, 0.0785745000, 0.0954790000, 0.1191140000, 0.1523020000, 0.1990420000, 0.2650280000", \
                           "0.0752222000, 0.0874149000, 0.1043730000, 0.1280730000, 0.1613330000, 0.2081500000, 0.2741900000", \
                           "0.0883994000, 0.1006140000, 0.1176100000, 0.1413740000, 0.1747050000, 0.2216000000, 0.2876880000", \
                           "0.1082370000, 0.1203450000, 0.1373340000, 0.1611450000, 0.1945280000, 0.2414690000, 0.3076520000", \
                           "0.1379490000, 0.1499520000, 0.1668540000, 0.1905490000, 0.2239850000, 0.2709680000, 0.3371620000", \
                           "0.1816140000, 0.1941330000, 0.2108460000, 0.2343990000, 0.2677570000, 0.3147660000, 0.3809540000", \
                           "0.2405950000, 0.2570610000, 0.2763060000, 0.2997890000, 0.3328530000, 0.3797140000, 0.4459280000", \
                           "0.3199770000, 0.3415720000, 0.3667110000, 0.3957780000, 0.4297750000, 0.4762890000, 0.5422860000", \
                           "0.4267980000, 0.4553970000, 0.4884030000, 0.5264060000, 0.5699790000, 0.6198480000, 0.6852940000");
                }
                fall_transition ("delay_14x7") {
                    index_1("0.0045666000, 0.0067481500, 0.0099718800, 0.0147356000, 0.0217751000, 0.0321776000, 0.0475494000, 0.0702647000, 0.1038310000, 0.1534340000, 0.2267320000, 0.3350470000, 0.4951050000, 0.7316260000");
                    index_2("0.0180934000, 0.0255882000, 0.0361874000, 0.0511772000, 0.0723761000, 0.1023560000, 0.1447550000");
                    values("0.0598364000, 0.0780711000, 0.1038070000, 0.1401020000, 0.1912710000, 0.2636170000, 0.3657070000", \
                           "0.0598614000, 0.0781295000, 0.1038560000, 0.1401290000, 0.1913260000, 0.2636280000, 0.3657950000", \
                           "0.0599043000, 0.0781290000, 0.1038460000, 0.1401430000, 0.1913240000, 0.2636290000, 0.3657560000", \
                           "0.0599519000, 0.0782047000, 0.1038840000, 0.1401640000, 0.1913470000, 0.2636320000, 0.3658310000", \
                           "0.0600168000, 0.0782285000, 0.1039200000, 0.1401760000, 0.1913480000, 0.2636230000, 0.3657680000", \
                           "0.0600763000, 0.0783189000, 0.1039850000, 0.1402350000, 0.1913340000, 0.2636480000, 0.3657640000", \
                           "0.0601247000, 0.0783442000, 0.1040050000, 0.1402420000, 0.1914070000, 0.2636770000, 0.3657580000", \
                           "0.0600835000, 0.0783476000, 0.1040380000, 0.1402720000, 0.1913820000, 0.2636710000, 0.3658130000", \
                           "0.0600477000, 0.0782044000, 0.1039780000, 0.1402310000, 0.1913600000, 0.2636230000, 0.3658350000", \
                           "0.0629247000, 0.0794630000, 0.1039140000, 0.1401090000, 0.1913280000, 0.2635530000, 0.3658130000", \
                           "0.0717436000, 0.0859640000, 0.1079860000, 0.1412330000, 0.1910970000, 0.2635270000, 0.3657470000", \
                           "0.0884306000, 0.1016960000, 0.1202250000, 0.1497530000, 0.1951280000, 0.2640180000, 0.3656560000", \
                           "0.1112000000, 0.1266820000, 0.1460650000, 0.1710950000, 0.2106880000, 0.2728570000, 0.3679890000", \
                           "0.1424190000, 0.1605610000, 0.1829570000, 0.2110650000, 0.2462730000, 0.2995740000, 0.3847250000");
                }
                rise_transition ("delay_14x7") {
                    index_1("0.0045666000, 0.0067481500, 0.0099718800, 0.0147356000, 0.0217751000, 0.0321776000, 0.0475494000, 0.0702647000, 0.1038310000, 0.1534340000, 0.2267320000, 0.3350470000, 0.4951050000, 0.7316260000");
                    index_2("0.0180934000, 0.0255882000, 0.0361874000, 0.0511772000, 0.0723761000, 0.1023560000, 0.1447550000");
                    values("0.0505444000, 0.0668718000, 0.0899496000, 0.1225900000, 0.1687380000, 0.2340190000, 0.3263100000", \
                           "0.0505476000, 0.0668435000, 0.0899534000, 0.1225500000, 0.1687090000, 0.2340150000, 0.3262760000", \
                           "0.0505476000, 0.0668583000, 0.0899494000, 0.1225410000, 0.1687570000, 0.2339950000, 0.3262470000", \
                           "0.0505475000, 0.0668627000, 0.0899527000, 0.1225480000, 0.1687450000, 0.2339520000, 0.3263390000", \
                           "0.0505425000, 0.0668680000, 0.0899533000, 0.1225600000, 0.1686590000, 0.2340230000, 0.3263020000", \
                           "0.0505584000, 0.0668721000, 0.0899472000, 0.1225460000, 0.1686600000, 0.2339220000, 0.3261970000", \
                           "0.0505751000, 0.0668650000, 0.0899534000, 0.1225740000, 0.1686760000, 0.2340160000, 0.3263240000", \
                           "0.0505713000, 0.0668546000, 0.0899213000, 0.1225790000, 0.1686590000, 0.2340200000, 0.3263190000", \
                           "0.0506558000, 0.0668739000, 0.0900057000, 0.1226000000, 0.1686590000, 0.2339850000, 0.3263310000", \
                           "0.0539159000, 0.0682882000, 0.0900657000, 0.1226180000, 0.1688370000, 0.2339700000, 0.3262350000", \
                           "0.0631320000, 0.0751442000, 0.0941949000, 0.1238480000, 0.1688180000, 0.2340440000, 0.3263250000", \
                           "0.0823891000, 0.0910933000, 0.1065120000, 0.1319920000, 0.1723650000, 0.2342900000, 0.3262870000", \
                           "0.1108350000, 0.1210010000, 0.1330400000, 0.1528730000, 0.1869220000, 0.2419880000, 0.3278660000", \
                           "0.1509590000, 0.1630830000, 0.1777700000, 0.1953730000, 0.2209320000, 0.2665850000, 0.3421530000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
