/* Written by pimro from its own ngspice runs (pimro library, run library-20261220T023149-1968). */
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
    lu_table_template ("delay_9x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
        index_2("0.0150000000, 0.0230984000, 0.0355689000, 0.0547723000, 0.0843433000, 0.1298790000, 0.2000000000");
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
            capacitance : 0.0206310000;
            direction : "input";
            fall_capacitance : 0.0206231111;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0206310000;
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
                    values("0.0192472000, 0.0237598000, 0.0304464000, 0.0404817000, 0.0557176000, 0.0790177000, 0.1147830000", \
                           "0.0219103000, 0.0264603000, 0.0332315000, 0.0433734000, 0.0587097000, 0.0820882000, 0.1179150000", \
                           "0.0273265000, 0.0319792000, 0.0387603000, 0.0489657000, 0.0644027000, 0.0878845000, 0.1237980000", \
                           "0.0345002000, 0.0409808000, 0.0492813000, 0.0598489000, 0.0753209000, 0.0988716000, 0.1348720000", \
                           "0.0427611000, 0.0517422000, 0.0632355000, 0.0777884000, 0.0960187000, 0.1198310000, 0.1558440000", \
                           "0.0511354000, 0.0635481000, 0.0795157000, 0.0996729000, 0.1249540000, 0.1564480000, 0.1956110000", \
                           "0.0575095000, 0.0745163000, 0.0964256000, 0.1243580000, 0.1594260000, 0.2031510000, 0.2572610000", \
                           "0.0578620000, 0.0807446000, 0.1104460000, 0.1484950000, 0.1968130000, 0.2572600000, 0.3323920000", \
                           "0.0438371000, 0.0743673000, 0.1141220000, 0.1652960000, 0.2306740000, 0.3133880000, 0.4170840000");
                }
                cell_rise ("delay_9x7") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0150000000, 0.0230984000, 0.0355689000, 0.0547723000, 0.0843433000, 0.1298790000, 0.2000000000");
                    values("0.0181719000, 0.0224743000, 0.0289063000, 0.0386239000, 0.0534258000, 0.0760921000, 0.1109040000", \
                           "0.0217991000, 0.0260799000, 0.0325258000, 0.0422907000, 0.0571467000, 0.0798647000, 0.1147170000", \
                           "0.0289946000, 0.0331879000, 0.0395827000, 0.0493384000, 0.0642149000, 0.0869827000, 0.1218820000", \
                           "0.0393726000, 0.0454601000, 0.0531032000, 0.0628686000, 0.0777097000, 0.1004610000, 0.1353840000", \
                           "0.0536579000, 0.0623909000, 0.0733034000, 0.0867956000, 0.1033800000, 0.1260240000, 0.1608850000", \
                           "0.0731125000, 0.0855775000, 0.1012180000, 0.1205540000, 0.1442330000, 0.1731010000, 0.2090970000", \
                           "0.1001440000, 0.1174070000, 0.1394490000, 0.1670070000, 0.2009270000, 0.2422310000, 0.2923250000", \
                           "0.1393080000, 0.1625020000, 0.1925710000, 0.2309550000, 0.2789240000, 0.3378800000, 0.4094980000", \
                           "0.1987360000, 0.2292060000, 0.2691640000, 0.3208480000, 0.3866400000, 0.4691660000, 0.5710120000");
                }
                fall_transition ("delay_9x7") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0150000000, 0.0230984000, 0.0355689000, 0.0547723000, 0.0843433000, 0.1298790000, 0.2000000000");
                    values("0.0129814000, 0.0183222000, 0.0265492000, 0.0392169000, 0.0587278000, 0.0887739000, 0.1350460000", \
                           "0.0129801000, 0.0183269000, 0.0265587000, 0.0392361000, 0.0587404000, 0.0887814000, 0.1350530000", \
                           "0.0151335000, 0.0195114000, 0.0269333000, 0.0392427000, 0.0587681000, 0.0888196000, 0.1350690000", \
                           "0.0214514000, 0.0257753000, 0.0316168000, 0.0419119000, 0.0595036000, 0.0888445000, 0.1351150000", \
                           "0.0308667000, 0.0367240000, 0.0442314000, 0.0537791000, 0.0678976000, 0.0930340000, 0.1359150000", \
                           "0.0445300000, 0.0527596000, 0.0630788000, 0.0759414000, 0.0924235000, 0.1135370000, 0.1489870000", \
                           "0.0645152000, 0.0758008000, 0.0902545000, 0.1081060000, 0.1306530000, 0.1586030000, 0.1937360000", \
                           "0.0946301000, 0.1098460000, 0.1295380000, 0.1545060000, 0.1857330000, 0.2243120000, 0.2720340000", \
                           "0.1421280000, 0.1621850000, 0.1882970000, 0.2218960000, 0.2648690000, 0.3185360000, 0.3845280000");
                }
                rise_transition ("delay_9x7") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0150000000, 0.0230984000, 0.0355689000, 0.0547723000, 0.0843433000, 0.1298790000, 0.2000000000");
                    values("0.0143924000, 0.0201600000, 0.0290314000, 0.0426919000, 0.0637180000, 0.0960954000, 0.1459490000", \
                           "0.0143955000, 0.0201616000, 0.0290469000, 0.0427065000, 0.0637278000, 0.0961016000, 0.1459520000", \
                           "0.0168352000, 0.0214417000, 0.0293846000, 0.0427137000, 0.0637484000, 0.0961125000, 0.1459690000", \
                           "0.0240768000, 0.0278729000, 0.0340315000, 0.0451603000, 0.0643135000, 0.0961698000, 0.1460220000", \
                           "0.0347128000, 0.0402718000, 0.0473266000, 0.0563113000, 0.0718622000, 0.0993768000, 0.1463170000", \
                           "0.0509243000, 0.0586648000, 0.0683707000, 0.0805635000, 0.0959262000, 0.1177070000, 0.1572010000", \
                           "0.0742794000, 0.0857850000, 0.0999575000, 0.1171520000, 0.1381580000, 0.1641080000, 0.1975790000", \
                           "0.1081410000, 0.1246340000, 0.1453440000, 0.1707450000, 0.2012640000, 0.2380600000, 0.2822630000", \
                           "0.1599890000, 0.1822080000, 0.2110490000, 0.2477230000, 0.2925290000, 0.3464010000, 0.4102730000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
