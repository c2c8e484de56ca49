/* Written by pimro from its own ngspice runs (pimro library, run library-20261219T230003-13368). */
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
            capacitance : 0.0206213889;
            direction : "input";
            fall_capacitance : 0.0205909444;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0206213889;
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
                    values("0.0192392000, 0.0237504000, 0.0304359000, 0.0404715000, 0.0557067000, 0.0790048000, 0.1147680000", \
                           "0.0218947000, 0.0264429000, 0.0332134000, 0.0433540000, 0.0586885000, 0.0820662000, 0.1178880000", \
                           "0.0272750000, 0.0319405000, 0.0387204000, 0.0489240000, 0.0643620000, 0.0878412000, 0.1237480000", \
                           "0.0344131000, 0.0408461000, 0.0491816000, 0.0597708000, 0.0752266000, 0.0987890000, 0.1347880000", \
                           "0.0427493000, 0.0515992000, 0.0629304000, 0.0775435000, 0.0957905000, 0.1196410000, 0.1556810000", \
                           "0.0511017000, 0.0634967000, 0.0794284000, 0.0993543000, 0.1244970000, 0.1559370000, 0.1953800000", \
                           "0.0575050000, 0.0744918000, 0.0963614000, 0.1241840000, 0.1591740000, 0.2023760000, 0.2567470000", \
                           "0.0578662000, 0.0807340000, 0.1104170000, 0.1484890000, 0.1965120000, 0.2565530000, 0.3310830000", \
                           "0.0438363000, 0.0743677000, 0.1141180000, 0.1653380000, 0.2305450000, 0.3129050000, 0.4159810000");
                }
                cell_rise ("delay_9x7") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0150000000, 0.0230984000, 0.0355689000, 0.0547723000, 0.0843433000, 0.1298790000, 0.2000000000");
                    values("0.0181564000, 0.0224546000, 0.0288867000, 0.0386037000, 0.0534041000, 0.0760696000, 0.1108800000", \
                           "0.0217790000, 0.0260497000, 0.0324932000, 0.0422534000, 0.0571110000, 0.0798284000, 0.1146800000", \
                           "0.0289859000, 0.0331733000, 0.0395411000, 0.0492887000, 0.0641739000, 0.0869336000, 0.1218330000", \
                           "0.0393432000, 0.0454420000, 0.0530904000, 0.0628677000, 0.0776599000, 0.1004050000, 0.1353260000", \
                           "0.0536029000, 0.0623302000, 0.0732484000, 0.0867490000, 0.1033890000, 0.1259620000, 0.1607970000", \
                           "0.0730947000, 0.0854867000, 0.1011090000, 0.1204360000, 0.1442480000, 0.1731020000, 0.2090660000", \
                           "0.1001200000, 0.1173590000, 0.1393980000, 0.1668950000, 0.2006100000, 0.2419960000, 0.2923420000", \
                           "0.1393080000, 0.1624770000, 0.1925280000, 0.2308550000, 0.2788000000, 0.3376010000, 0.4090680000", \
                           "0.1987380000, 0.2292050000, 0.2691220000, 0.3207180000, 0.3865110000, 0.4690350000, 0.5705650000");
                }
                fall_transition ("delay_9x7") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0150000000, 0.0230984000, 0.0355689000, 0.0547723000, 0.0843433000, 0.1298790000, 0.2000000000");
                    values("0.0129900000, 0.0183247000, 0.0265485000, 0.0392171000, 0.0587267000, 0.0887746000, 0.1350460000", \
                           "0.0130172000, 0.0183675000, 0.0265786000, 0.0392380000, 0.0587408000, 0.0887848000, 0.1350500000", \
                           "0.0152634000, 0.0195486000, 0.0269959000, 0.0392802000, 0.0587916000, 0.0888199000, 0.1350740000", \
                           "0.0215932000, 0.0259827000, 0.0318463000, 0.0420819000, 0.0596491000, 0.0889325000, 0.1351530000", \
                           "0.0309382000, 0.0368638000, 0.0444969000, 0.0541615000, 0.0681975000, 0.0933180000, 0.1361610000", \
                           "0.0446405000, 0.0528733000, 0.0633225000, 0.0765968000, 0.0930009000, 0.1141960000, 0.1494950000", \
                           "0.0645532000, 0.0758702000, 0.0903533000, 0.1086120000, 0.1313530000, 0.1596200000, 0.1945710000", \
                           "0.0946314000, 0.1098890000, 0.1295430000, 0.1546280000, 0.1863050000, 0.2248350000, 0.2739410000", \
                           "0.1421340000, 0.1621880000, 0.1883270000, 0.2221480000, 0.2649240000, 0.3192880000, 0.3861950000");
                }
                rise_transition ("delay_9x7") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0150000000, 0.0230984000, 0.0355689000, 0.0547723000, 0.0843433000, 0.1298790000, 0.2000000000");
                    values("0.0143894000, 0.0201607000, 0.0290307000, 0.0426893000, 0.0637172000, 0.0960953000, 0.1459490000", \
                           "0.0144281000, 0.0201785000, 0.0290549000, 0.0427041000, 0.0637262000, 0.0961007000, 0.1459520000", \
                           "0.0169359000, 0.0215794000, 0.0294720000, 0.0427586000, 0.0637444000, 0.0961208000, 0.1459650000", \
                           "0.0242627000, 0.0281195000, 0.0342435000, 0.0453768000, 0.0643679000, 0.0962064000, 0.1460130000", \
                           "0.0349590000, 0.0405338000, 0.0476035000, 0.0567262000, 0.0720481000, 0.0997165000, 0.1464930000", \
                           "0.0511628000, 0.0591123000, 0.0688842000, 0.0811182000, 0.0966856000, 0.1180190000, 0.1578140000", \
                           "0.0743979000, 0.0860702000, 0.1004810000, 0.1177990000, 0.1389600000, 0.1655750000, 0.1984870000", \
                           "0.1081500000, 0.1247510000, 0.1457370000, 0.1715920000, 0.2025800000, 0.2395220000, 0.2838780000", \
                           "0.1600210000, 0.1822180000, 0.2112010000, 0.2482470000, 0.2934360000, 0.3482210000, 0.4131210000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
