/* Written by pimro from its own ngspice runs (pimro library, run library-20261221T091151-2678). */
library ("pimro_custom_inv_vdd_vss_vss_bn__tt_025C_1v20") {
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 3.1515400000;
    default_operating_conditions : "tt_025C_1v20";
    operating_conditions ("tt_025C_1v20") {
        voltage : 1.2000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("delay_18x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0046531000, 0.0068274600, 0.0100179000, 0.0146991000, 0.0215679000, 0.0316464000, 0.0464346000, 0.0681331000, 0.0999711000, 0.1466870000, 0.2152320000, 0.3158090000, 0.4633830000, 0.6799180000, 0.9976390000, 1.4638300000, 2.1478600000, 3.1515400000");
        index_2("0.0180952000, 0.0255920000, 0.0361947000, 0.0511899000, 0.0723977000, 0.1023920000, 0.1448130000");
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
    cell ("pimro_custom_inv_vdd_vss_vss_bn") {
        leakage_power () {
            value : 0.0010007310;
            when : "!A";
        }
        leakage_power () {
            value : 0.0069916766;
            when : "A";
        }
        area : 7.3900000000;
        cell_leakage_power : 0.0039962038;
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
            capacitance : 0.0181015000;
            direction : "input";
            fall_capacitance : 0.0180952500;
            max_transition : 3.1515400000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0181015000;
        }
        pin ("VBN") {
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1448130000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_18x7") {
                    index_1("0.0046531000, 0.0068274600, 0.0100179000, 0.0146991000, 0.0215679000, 0.0316464000, 0.0464346000, 0.0681331000, 0.0999711000, 0.1466870000, 0.2152320000, 0.3158090000, 0.4633830000, 0.6799180000, 0.9976390000, 1.4638300000, 2.1478600000, 3.1515400000");
                    index_2("0.0180952000, 0.0255920000, 0.0361947000, 0.0511899000, 0.0723977000, 0.1023920000, 0.1448130000");
                    values("0.0668588000, 0.0811526000, 0.1011710000, 0.1293370000, 0.1690720000, 0.2251960000, 0.3045160000", \
                           "0.0679362000, 0.0822844000, 0.1023450000, 0.1305390000, 0.1702990000, 0.2264460000, 0.3057840000", \
                           "0.0695237000, 0.0839534000, 0.1040790000, 0.1323210000, 0.1721110000, 0.2282730000, 0.3076330000", \
                           "0.0718412000, 0.0863739000, 0.1065800000, 0.1348870000, 0.1747170000, 0.2309050000, 0.3102910000", \
                           "0.0752022000, 0.0898491000, 0.1101560000, 0.1385480000, 0.1784450000, 0.2346950000, 0.3140920000", \
                           "0.0800261000, 0.0948524000, 0.1152840000, 0.1437730000, 0.1837540000, 0.2400640000, 0.3195180000", \
                           "0.0870610000, 0.1020320000, 0.1226480000, 0.1513000000, 0.1913710000, 0.2477290000, 0.3272540000", \
                           "0.0974077000, 0.1125270000, 0.1332980000, 0.1621150000, 0.2023610000, 0.2588480000, 0.3384030000", \
                           "0.1126950000, 0.1279880000, 0.1489240000, 0.1778750000, 0.2182510000, 0.2749110000, 0.3546240000", \
                           "0.1354510000, 0.1508250000, 0.1719170000, 0.2010620000, 0.2415710000, 0.2983280000, 0.3781830000", \
                           "0.1687220000, 0.1847440000, 0.2059060000, 0.2351950000, 0.2758810000, 0.3327860000, 0.4126860000", \
                           "0.2123020000, 0.2321580000, 0.2560130000, 0.2856050000, 0.3264240000, 0.3834790000, 0.4635010000", \
                           "0.2687830000, 0.2934580000, 0.3230690000, 0.3584240000, 0.4009510000, 0.4580660000, 0.5382850000", \
                           "0.3419870000, 0.3730290000, 0.4100060000, 0.4538860000, 0.5060510000, 0.5680580000, 0.6482090000", \
                           "0.4370490000, 0.4763470000, 0.5229390000, 0.5780380000, 0.6428170000, 0.7192390000, 0.8096110000", \
                           "0.5603540000, 0.6104720000, 0.6698070000, 0.7392300000, 0.8204890000, 0.9157560000, 1.0274000000", \
                           "0.7188470000, 0.7841350000, 0.8600780000, 0.9486540000, 1.0518900000, 1.1712400000, 1.3106400000", \
                           "0.9212410000, 1.0069700000, 1.1055600000, 1.2208300000, 1.3520800000, 1.5041900000, 1.6792700000");
                }
                cell_rise ("delay_18x7") {
                    index_1("0.0046531000, 0.0068274600, 0.0100179000, 0.0146991000, 0.0215679000, 0.0316464000, 0.0464346000, 0.0681331000, 0.0999711000, 0.1466870000, 0.2152320000, 0.3158090000, 0.4633830000, 0.6799180000, 0.9976390000, 1.4638300000, 2.1478600000, 3.1515400000");
                    index_2("0.0180952000, 0.0255920000, 0.0361947000, 0.0511899000, 0.0723977000, 0.1023920000, 0.1448130000");
                    values("0.2635610000, 0.3250380000, 0.4114710000, 0.5332920000, 0.7052610000, 0.9481960000, 1.2915800000", \
                           "0.2636790000, 0.3253470000, 0.4119370000, 0.5338850000, 0.7058770000, 0.9489750000, 1.2924100000", \
                           "0.2637140000, 0.3256230000, 0.4123920000, 0.5345280000, 0.7067140000, 0.9498440000, 1.2933300000", \
                           "0.2637560000, 0.3259650000, 0.4130160000, 0.5353330000, 0.7077190000, 0.9509710000, 1.2946500000", \
                           "0.2640490000, 0.3266580000, 0.4140540000, 0.5366510000, 0.7092620000, 0.9526350000, 1.2964900000", \
                           "0.2652140000, 0.3281950000, 0.4160140000, 0.5389840000, 0.7118940000, 0.9555690000, 1.2995900000", \
                           "0.2681790000, 0.3315420000, 0.4197650000, 0.5431330000, 0.7164410000, 0.9603780000, 1.3045800000", \
                           "0.2744050000, 0.3379520000, 0.4265200000, 0.5503800000, 0.7240460000, 0.9684630000, 1.3131000000", \
                           "0.2858520000, 0.3493960000, 0.4381400000, 0.5623110000, 0.7364790000, 0.9813850000, 1.3263100000", \
                           "0.3051970000, 0.3685010000, 0.4572080000, 0.5815720000, 0.7560880000, 1.0013700000, 1.3468800000", \
                           "0.3361580000, 0.3990840000, 0.4874700000, 0.6117040000, 0.7863350000, 1.0319600000, 1.3778200000", \
                           "0.3839400000, 0.4463350000, 0.5342440000, 0.6581240000, 0.8325220000, 1.0782000000, 1.4244900000", \
                           "0.4561990000, 0.5181160000, 0.6054230000, 0.7286290000, 0.9025890000, 1.1479500000, 1.4942700000", \
                           "0.5649640000, 0.6256120000, 0.7121690000, 0.8346430000, 1.0077500000, 1.2526400000, 1.5984800000", \
                           "0.7137680000, 0.7841740000, 0.8715230000, 0.9927580000, 1.1649300000, 1.4086400000, 1.7537200000", \
                           "0.9087230000, 0.9948930000, 1.0999600000, 1.2284200000, 1.3986500000, 1.6408200000, 1.9843900000", \
                           "1.1631000000, 1.2707300000, 1.4006200000, 1.5565400000, 1.7446400000, 1.9852500000, 2.3266900000", \
                           "1.4943400000, 1.6307000000, 1.7931300000, 1.9859700000, 2.2158500000, 2.4913100000, 2.8335100000");
                }
                fall_transition ("delay_18x7") {
                    index_1("0.0046531000, 0.0068274600, 0.0100179000, 0.0146991000, 0.0215679000, 0.0316464000, 0.0464346000, 0.0681331000, 0.0999711000, 0.1466870000, 0.2152320000, 0.3158090000, 0.4633830000, 0.6799180000, 0.9976390000, 1.4638300000, 2.1478600000, 3.1515400000");
                    index_2("0.0180952000, 0.0255920000, 0.0361947000, 0.0511899000, 0.0723977000, 0.1023920000, 0.1448130000");
                    values("0.0579718000, 0.0760719000, 0.1016590000, 0.1378650000, 0.1890420000, 0.2613960000, 0.3637310000", \
                           "0.0579743000, 0.0760573000, 0.1016810000, 0.1378470000, 0.1890060000, 0.2614050000, 0.3637390000", \
                           "0.0579769000, 0.0760775000, 0.1016630000, 0.1378650000, 0.1890410000, 0.2613690000, 0.3637170000", \
                           "0.0579821000, 0.0760813000, 0.1016660000, 0.1378660000, 0.1890070000, 0.2613550000, 0.3637390000", \
                           "0.0579837000, 0.0760873000, 0.1016640000, 0.1378360000, 0.1889820000, 0.2613860000, 0.3636410000", \
                           "0.0579992000, 0.0760746000, 0.1016580000, 0.1378690000, 0.1889970000, 0.2613980000, 0.3637190000", \
                           "0.0580053000, 0.0760998000, 0.1016900000, 0.1378400000, 0.1890140000, 0.2613510000, 0.3636650000", \
                           "0.0580087000, 0.0761071000, 0.1017040000, 0.1378370000, 0.1890390000, 0.2614140000, 0.3636680000", \
                           "0.0580006000, 0.0761420000, 0.1017130000, 0.1378810000, 0.1889930000, 0.2614020000, 0.3637350000", \
                           "0.0599543000, 0.0766870000, 0.1017200000, 0.1379080000, 0.1890470000, 0.2614150000, 0.3637530000", \
                           "0.0673986000, 0.0820042000, 0.1044650000, 0.1386640000, 0.1890420000, 0.2614460000, 0.3637510000", \
                           "0.0828927000, 0.0956927000, 0.1148710000, 0.1450900000, 0.1915020000, 0.2614740000, 0.3637290000", \
                           "0.1048220000, 0.1195530000, 0.1383260000, 0.1636990000, 0.2044580000, 0.2681410000, 0.3648460000", \
                           "0.1349810000, 0.1516790000, 0.1731770000, 0.1998320000, 0.2346290000, 0.2905200000, 0.3774350000", \
                           "0.1766680000, 0.1964650000, 0.2208880000, 0.2519300000, 0.2906770000, 0.3396200000, 0.4147130000", \
                           "0.2341980000, 0.2575250000, 0.2862520000, 0.3219120000, 0.3666110000, 0.4217490000, 0.4906720000", \
                           "0.3145280000, 0.3425360000, 0.3764490000, 0.4177160000, 0.4693070000, 0.5332660000, 0.6115940000", \
                           "0.4268260000, 0.4601830000, 0.5003330000, 0.5502870000, 0.6099850000, 0.6833960000, 0.7748330000");
                }
                rise_transition ("delay_18x7") {
                    index_1("0.0046531000, 0.0068274600, 0.0100179000, 0.0146991000, 0.0215679000, 0.0316464000, 0.0464346000, 0.0681331000, 0.0999711000, 0.1466870000, 0.2152320000, 0.3158090000, 0.4633830000, 0.6799180000, 0.9976390000, 1.4638300000, 2.1478600000, 3.1515400000");
                    index_2("0.0180952000, 0.0255920000, 0.0361947000, 0.0511899000, 0.0723977000, 0.1023920000, 0.1448130000");
                    values("0.2579520000, 0.3361000000, 0.4465840000, 0.6026230000, 0.8232070000, 1.1349600000, 1.5758400000", \
                           "0.2579590000, 0.3361230000, 0.4465840000, 0.6025830000, 0.8230620000, 1.1349700000, 1.5756900000", \
                           "0.2579720000, 0.3360990000, 0.4464730000, 0.6025630000, 0.8232100000, 1.1350500000, 1.5758300000", \
                           "0.2580200000, 0.3361330000, 0.4465120000, 0.6026370000, 0.8231650000, 1.1349600000, 1.5759900000", \
                           "0.2579240000, 0.3361170000, 0.4465400000, 0.6025860000, 0.8231480000, 1.1348600000, 1.5758300000", \
                           "0.2579820000, 0.3361430000, 0.4465740000, 0.6026310000, 0.8231550000, 1.1349200000, 1.5758900000", \
                           "0.2579620000, 0.3361520000, 0.4465810000, 0.6025670000, 0.8231460000, 1.1348600000, 1.5758000000", \
                           "0.2580170000, 0.3361250000, 0.4465450000, 0.6026160000, 0.8231270000, 1.1348400000, 1.5759100000", \
                           "0.2579850000, 0.3361430000, 0.4465010000, 0.6025570000, 0.8231530000, 1.1349800000, 1.5758300000", \
                           "0.2579180000, 0.3361550000, 0.4465800000, 0.6025780000, 0.8232060000, 1.1349000000, 1.5760400000", \
                           "0.2580170000, 0.3360830000, 0.4465910000, 0.6025700000, 0.8231480000, 1.1349700000, 1.5756900000", \
                           "0.2575970000, 0.3361690000, 0.4465610000, 0.6026060000, 0.8230810000, 1.1349000000, 1.5759100000", \
                           "0.2636690000, 0.3372330000, 0.4464980000, 0.6026410000, 0.8231470000, 1.1348900000, 1.5760400000", \
                           "0.2864530000, 0.3523040000, 0.4524900000, 0.6027850000, 0.8231100000, 1.1350800000, 1.5759400000", \
                           "0.3383840000, 0.3932460000, 0.4812060000, 0.6182810000, 0.8260080000, 1.1349500000, 1.5760000000", \
                           "0.4212280000, 0.4783600000, 0.5498140000, 0.6681480000, 0.8556610000, 1.1435200000, 1.5759300000", \
                           "0.5404440000, 0.6004300000, 0.6788220000, 0.7807450000, 0.9378840000, 1.1959100000, 1.5953700000", \
                           "0.7103700000, 0.7772550000, 0.8617230000, 0.9706940000, 1.1140300000, 1.3292700000, 1.6816000000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
