/* Written by pimro from its own ngspice runs (pimro library, run library-20261220T023149-1968). */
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
    lu_table_template ("delay_9x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
        index_2("0.0150000000, 0.0230984000, 0.0355689000, 0.0547723000, 0.0843433000, 0.1298790000, 0.2000000000");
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
            capacitance : 0.0195914000;
            direction : "input";
            fall_capacitance : 0.0195766000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0195914000;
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
                    values("0.0237546000, 0.0292674000, 0.0374891000, 0.0499229000, 0.0689014000, 0.0980072000, 0.1427440000", \
                           "0.0270725000, 0.0326833000, 0.0410134000, 0.0535444000, 0.0726027000, 0.1017690000, 0.1465460000", \
                           "0.0337053000, 0.0393490000, 0.0477751000, 0.0604033000, 0.0795663000, 0.1088230000, 0.1536700000", \
                           "0.0455845000, 0.0522135000, 0.0607856000, 0.0734951000, 0.0927433000, 0.1220840000, 0.1670220000", \
                           "0.0621534000, 0.0715410000, 0.0834334000, 0.0982846000, 0.1177250000, 0.1471250000, 0.1921190000", \
                           "0.0849035000, 0.0982583000, 0.1151520000, 0.1362170000, 0.1622850000, 0.1944800000, 0.2394520000", \
                           "0.1151870000, 0.1346060000, 0.1588380000, 0.1889160000, 0.2258860000, 0.2713310000, 0.3270280000", \
                           "0.1530930000, 0.1818810000, 0.2174050000, 0.2608580000, 0.3138980000, 0.3786190000, 0.4574480000", \
                           "0.1949370000, 0.2383390000, 0.2914120000, 0.3556250000, 0.4329020000, 0.5261390000, 0.6387300000");
                }
                cell_rise ("delay_9x7") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0150000000, 0.0230984000, 0.0355689000, 0.0547723000, 0.0843433000, 0.1298790000, 0.2000000000");
                    values("0.0253471000, 0.0316098000, 0.0410111000, 0.0552785000, 0.0770814000, 0.1105320000, 0.1619560000", \
                           "0.0294654000, 0.0357567000, 0.0452180000, 0.0595536000, 0.0814210000, 0.1149220000, 0.1663850000", \
                           "0.0375755000, 0.0438226000, 0.0532868000, 0.0676714000, 0.0896002000, 0.1231710000, 0.1746890000", \
                           "0.0531498000, 0.0594101000, 0.0687873000, 0.0831175000, 0.1050760000, 0.1386950000, 0.1902740000", \
                           "0.0771599000, 0.0865108000, 0.0980549000, 0.1125610000, 0.1344200000, 0.1679890000, 0.2195810000", \
                           "0.1127720000, 0.1267860000, 0.1439470000, 0.1647900000, 0.1899250000, 0.2232890000, 0.2748060000", \
                           "0.1652380000, 0.1863900000, 0.2122150000, 0.2433350000, 0.2805380000, 0.3249460000, 0.3788490000", \
                           "0.2418450000, 0.2740650000, 0.3131180000, 0.3599670000, 0.4157430000, 0.4817450000, 0.5599100000", \
                           "0.3525720000, 0.4016100000, 0.4610560000, 0.5321480000, 0.6163100000, 0.7152460000, 0.8318380000");
                }
                fall_transition ("delay_9x7") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0150000000, 0.0230984000, 0.0355689000, 0.0547723000, 0.0843433000, 0.1298790000, 0.2000000000");
                    values("0.0163700000, 0.0230894000, 0.0334369000, 0.0493764000, 0.0739219000, 0.1117250000, 0.1699370000", \
                           "0.0163746000, 0.0230965000, 0.0334507000, 0.0493875000, 0.0739295000, 0.1117290000, 0.1699430000", \
                           "0.0168832000, 0.0231699000, 0.0334551000, 0.0494076000, 0.0739564000, 0.1117580000, 0.1699520000", \
                           "0.0217881000, 0.0266384000, 0.0352867000, 0.0498768000, 0.0739670000, 0.1117960000, 0.1700040000", \
                           "0.0317716000, 0.0376740000, 0.0452802000, 0.0568348000, 0.0773197000, 0.1123780000, 0.1700610000", \
                           "0.0470265000, 0.0550726000, 0.0653844000, 0.0783854000, 0.0952894000, 0.1238970000, 0.1746040000", \
                           "0.0710972000, 0.0820089000, 0.0958101000, 0.1135520000, 0.1359280000, 0.1639250000, 0.2035060000", \
                           "0.1100890000, 0.1249630000, 0.1437610000, 0.1674020000, 0.1975350000, 0.2349500000, 0.2829160000", \
                           "0.1740650000, 0.1948380000, 0.2205310000, 0.2527130000, 0.2929790000, 0.3438560000, 0.4078110000");
                }
                rise_transition ("delay_9x7") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0150000000, 0.0230984000, 0.0355689000, 0.0547723000, 0.0843433000, 0.1298790000, 0.2000000000");
                    values("0.0205801000, 0.0289434000, 0.0418306000, 0.0616643000, 0.0922028000, 0.1392260000, 0.2116360000", \
                           "0.0205838000, 0.0289538000, 0.0418423000, 0.0616717000, 0.0922093000, 0.1392300000, 0.2116390000", \
                           "0.0206718000, 0.0289634000, 0.0418540000, 0.0617092000, 0.0922362000, 0.1392400000, 0.2116450000", \
                           "0.0247328000, 0.0312384000, 0.0425761000, 0.0617193000, 0.0922848000, 0.1392650000, 0.2116650000", \
                           "0.0367281000, 0.0421329000, 0.0504478000, 0.0660632000, 0.0934978000, 0.1393510000, 0.2117530000", \
                           "0.0563927000, 0.0637762000, 0.0733492000, 0.0854296000, 0.1065690000, 0.1454690000, 0.2126830000", \
                           "0.0888925000, 0.0991857000, 0.1119530000, 0.1281170000, 0.1485870000, 0.1772950000, 0.2319060000", \
                           "0.1422570000, 0.1570430000, 0.1752200000, 0.1974100000, 0.2250320000, 0.2593220000, 0.3031240000", \
                           "0.2282110000, 0.2509140000, 0.2779540000, 0.3101910000, 0.3489760000, 0.3960490000, 0.4544150000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
