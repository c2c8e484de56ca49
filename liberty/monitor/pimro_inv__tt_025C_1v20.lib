/* Written by pimro from its own ngspice runs (pimro library, run library-20261220T023149-1968). */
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
    lu_table_template ("delay_9x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
        index_2("0.0150000000, 0.0230984000, 0.0355689000, 0.0547723000, 0.0843433000, 0.1298790000, 0.2000000000");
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
            capacitance : 0.0180976667;
            direction : "input";
            fall_capacitance : 0.0180928333;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0180976667;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.2000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_9x7") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0150000000, 0.0230984000, 0.0355689000, 0.0547723000, 0.0843433000, 0.1298790000, 0.2000000000");
                    values("0.0341965000, 0.0423618000, 0.0547425000, 0.0736636000, 0.1026880000, 0.1473060000, 0.2159660000", \
                           "0.0385565000, 0.0468170000, 0.0592634000, 0.0782494000, 0.1073180000, 0.1519660000, 0.2206450000", \
                           "0.0468736000, 0.0552480000, 0.0678022000, 0.0868571000, 0.1159920000, 0.1606880000, 0.2294000000", \
                           "0.0627815000, 0.0712402000, 0.0839144000, 0.1030820000, 0.1322910000, 0.1770470000, 0.2458040000", \
                           "0.0921210000, 0.1016450000, 0.1143660000, 0.1336370000, 0.1629560000, 0.2077580000, 0.2765760000", \
                           "0.1384630000, 0.1523100000, 0.1696840000, 0.1912330000, 0.2205830000, 0.2654940000, 0.3342860000", \
                           "0.2109030000, 0.2315010000, 0.2569780000, 0.2882530000, 0.3266220000, 0.3738860000, 0.4427980000", \
                           "0.3238990000, 0.3554480000, 0.3938340000, 0.4402250000, 0.4960170000, 0.5636430000, 0.6454310000", \
                           "0.4981970000, 0.5481240000, 0.6077470000, 0.6784090000, 0.7620690000, 0.8611700000, 0.9799820000");
                }
                cell_rise ("delay_9x7") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0150000000, 0.0230984000, 0.0355689000, 0.0547723000, 0.0843433000, 0.1298790000, 0.2000000000");
                    values("0.0478055000, 0.0607928000, 0.0804708000, 0.1105130000, 0.1565780000, 0.2273710000, 0.3362870000", \
                           "0.0525402000, 0.0656239000, 0.0854018000, 0.1155290000, 0.1616600000, 0.2325000000, 0.3414510000", \
                           "0.0617257000, 0.0748643000, 0.0947386000, 0.1249740000, 0.1712030000, 0.2421220000, 0.3511290000", \
                           "0.0794882000, 0.0925949000, 0.1124840000, 0.1427970000, 0.1891370000, 0.2601620000, 0.3692540000", \
                           "0.1135840000, 0.1265160000, 0.1462910000, 0.1765660000, 0.2229380000, 0.2940520000, 0.4032450000", \
                           "0.1762190000, 0.1909910000, 0.2104050000, 0.2405610000, 0.2867140000, 0.3577620000, 0.4670180000", \
                           "0.2776870000, 0.3004430000, 0.3281300000, 0.3613800000, 0.4072370000, 0.4778250000, 0.5869460000", \
                           "0.4409240000, 0.4768210000, 0.5197810000, 0.5707780000, 0.6312450000, 0.7041410000, 0.8127210000", \
                           "0.7026170000, 0.7604600000, 0.8287430000, 0.9085750000, 1.0016300000, 1.1100300000, 1.2366100000");
                }
                fall_transition ("delay_9x7") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0150000000, 0.0230984000, 0.0355689000, 0.0547723000, 0.0843433000, 0.1298790000, 0.2000000000");
                    values("0.0253669000, 0.0357551000, 0.0517561000, 0.0764035000, 0.1143570000, 0.1728030000, 0.2628060000", \
                           "0.0253796000, 0.0357748000, 0.0517712000, 0.0764130000, 0.1143640000, 0.1728070000, 0.2628080000", \
                           "0.0253840000, 0.0357779000, 0.0517916000, 0.0764407000, 0.1143840000, 0.1728210000, 0.2628190000", \
                           "0.0259124000, 0.0357859000, 0.0517992000, 0.0764581000, 0.1144100000, 0.1728730000, 0.2628470000", \
                           "0.0323505000, 0.0401900000, 0.0538770000, 0.0769559000, 0.1144570000, 0.1729000000, 0.2629170000", \
                           "0.0483377000, 0.0566995000, 0.0675284000, 0.0859074000, 0.1183720000, 0.1735760000, 0.2629810000", \
                           "0.0744300000, 0.0856386000, 0.1000690000, 0.1182060000, 0.1432980000, 0.1885520000, 0.2682080000", \
                           "0.1187950000, 0.1337510000, 0.1527520000, 0.1770200000, 0.2079080000, 0.2464880000, 0.3080630000", \
                           "0.1967340000, 0.2165040000, 0.2415100000, 0.2733250000, 0.3135360000, 0.3651070000, 0.4299970000");
                }
                rise_transition ("delay_9x7") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0150000000, 0.0230984000, 0.0355689000, 0.0547723000, 0.0843433000, 0.1298790000, 0.2000000000");
                    values("0.0427404000, 0.0603418000, 0.0874459000, 0.1291800000, 0.1934460000, 0.2924060000, 0.4447940000", \
                           "0.0427461000, 0.0603470000, 0.0874511000, 0.1291850000, 0.1934480000, 0.2924080000, 0.4447940000", \
                           "0.0427824000, 0.0603585000, 0.0874722000, 0.1291960000, 0.1934590000, 0.2924150000, 0.4448000000", \
                           "0.0427701000, 0.0603877000, 0.0875244000, 0.1292120000, 0.1934990000, 0.2924360000, 0.4448050000", \
                           "0.0446398000, 0.0608110000, 0.0875613000, 0.1292920000, 0.1935830000, 0.2925230000, 0.4448730000", \
                           "0.0585846000, 0.0705900000, 0.0924810000, 0.1303760000, 0.1937130000, 0.2927450000, 0.4450040000", \
                           "0.0936270000, 0.1049530000, 0.1197970000, 0.1484770000, 0.2014120000, 0.2936730000, 0.4451420000", \
                           "0.1545690000, 0.1697150000, 0.1888140000, 0.2124890000, 0.2486010000, 0.3210630000, 0.4532900000", \
                           "0.2633680000, 0.2834640000, 0.3088150000, 0.3405990000, 0.3800440000, 0.4304160000, 0.5267750000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
