/* Written by pimro from its own ngspice runs (pimro library, run library-20261219T230003-13368). */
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
            capacitance : 0.0180754167;
            direction : "input";
            fall_capacitance : 0.0180754167;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0180650000;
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
                    values("0.0341947000, 0.0423627000, 0.0547423000, 0.0736562000, 0.1026770000, 0.1472950000, 0.2159540000", \
                           "0.0385243000, 0.0467945000, 0.0592588000, 0.0782341000, 0.1072970000, 0.1519430000, 0.2206210000", \
                           "0.0467905000, 0.0551724000, 0.0677499000, 0.0868183000, 0.1159510000, 0.1606450000, 0.2293560000", \
                           "0.0627167000, 0.0710818000, 0.0837702000, 0.1029450000, 0.1321750000, 0.1769430000, 0.2457060000", \
                           "0.0921011000, 0.1015610000, 0.1140950000, 0.1333040000, 0.1626360000, 0.2074940000, 0.2763310000", \
                           "0.1384610000, 0.1522930000, 0.1695710000, 0.1909350000, 0.2199890000, 0.2648690000, 0.3337450000", \
                           "0.2109070000, 0.2315110000, 0.2569330000, 0.2881290000, 0.3262260000, 0.3727340000, 0.4415670000", \
                           "0.3238940000, 0.3554350000, 0.3938400000, 0.4401130000, 0.4959010000, 0.5628970000, 0.6439210000", \
                           "0.4981940000, 0.5481250000, 0.6077410000, 0.6784010000, 0.7619910000, 0.8610910000, 0.9790130000");
                }
                cell_rise ("delay_9x7") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0150000000, 0.0230984000, 0.0355689000, 0.0547723000, 0.0843433000, 0.1298790000, 0.2000000000");
                    values("0.0477804000, 0.0607659000, 0.0804439000, 0.1104860000, 0.1565510000, 0.2273440000, 0.3362600000", \
                           "0.0524794000, 0.0655610000, 0.0853341000, 0.1154610000, 0.1615910000, 0.2324330000, 0.3413830000", \
                           "0.0615967000, 0.0747273000, 0.0945982000, 0.1248260000, 0.1710530000, 0.2419690000, 0.3509750000", \
                           "0.0792907000, 0.0923722000, 0.1122950000, 0.1426030000, 0.1889400000, 0.2599580000, 0.3690480000", \
                           "0.1135170000, 0.1262780000, 0.1460420000, 0.1763130000, 0.2226840000, 0.2937800000, 0.4029850000", \
                           "0.1761950000, 0.1909140000, 0.2102300000, 0.2402530000, 0.2864330000, 0.3574720000, 0.4666820000", \
                           "0.2776940000, 0.3004520000, 0.3280430000, 0.3610900000, 0.4067570000, 0.4774070000, 0.5864430000", \
                           "0.4409230000, 0.4768270000, 0.5197520000, 0.5706210000, 0.6305720000, 0.7035950000, 0.8118360000", \
                           "0.7026100000, 0.7604640000, 0.8287610000, 0.9085710000, 1.0015000000, 1.1094900000, 1.2359700000");
                }
                fall_transition ("delay_9x7") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0150000000, 0.0230984000, 0.0355689000, 0.0547723000, 0.0843433000, 0.1298790000, 0.2000000000");
                    values("0.0253670000, 0.0357545000, 0.0517578000, 0.0764024000, 0.1143570000, 0.1728030000, 0.2628060000", \
                           "0.0253841000, 0.0357724000, 0.0517697000, 0.0764129000, 0.1143610000, 0.1728080000, 0.2628090000", \
                           "0.0254340000, 0.0358363000, 0.0518163000, 0.0764427000, 0.1143850000, 0.1728190000, 0.2628150000", \
                           "0.0260256000, 0.0359059000, 0.0518855000, 0.0765404000, 0.1144400000, 0.1728640000, 0.2628530000", \
                           "0.0324244000, 0.0403578000, 0.0541595000, 0.0770439000, 0.1146450000, 0.1730060000, 0.2629680000", \
                           "0.0484085000, 0.0568093000, 0.0676851000, 0.0862037000, 0.1190500000, 0.1740190000, 0.2633440000", \
                           "0.0744587000, 0.0857427000, 0.1002050000, 0.1187160000, 0.1440110000, 0.1899000000, 0.2690800000", \
                           "0.1188120000, 0.1337660000, 0.1529030000, 0.1773270000, 0.2083250000, 0.2478470000, 0.3101160000", \
                           "0.1967270000, 0.2164880000, 0.2415290000, 0.2734230000, 0.3139660000, 0.3656280000, 0.4308170000");
                }
                rise_transition ("delay_9x7") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0150000000, 0.0230984000, 0.0355689000, 0.0547723000, 0.0843433000, 0.1298790000, 0.2000000000");
                    values("0.0427403000, 0.0603427000, 0.0874451000, 0.1291810000, 0.1934460000, 0.2924050000, 0.4447940000", \
                           "0.0427532000, 0.0603462000, 0.0874513000, 0.1291850000, 0.1934490000, 0.2924080000, 0.4447950000", \
                           "0.0428010000, 0.0603849000, 0.0874734000, 0.1292010000, 0.1934600000, 0.2924150000, 0.4447990000", \
                           "0.0428632000, 0.0604599000, 0.0875479000, 0.1292160000, 0.1934770000, 0.2924300000, 0.4448110000", \
                           "0.0447627000, 0.0610914000, 0.0878266000, 0.1294030000, 0.1935800000, 0.2924970000, 0.4448750000", \
                           "0.0586350000, 0.0707481000, 0.0929966000, 0.1311440000, 0.1937850000, 0.2927580000, 0.4449830000", \
                           "0.0937033000, 0.1052540000, 0.1200530000, 0.1493460000, 0.2025490000, 0.2946990000, 0.4455600000", \
                           "0.1545630000, 0.1697660000, 0.1889240000, 0.2133010000, 0.2494050000, 0.3239140000, 0.4561770000", \
                           "0.2633580000, 0.2834620000, 0.3088170000, 0.3407540000, 0.3811460000, 0.4313880000, 0.5304570000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
