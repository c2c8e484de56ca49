/* Written by pimro from its own ngspice runs (pimro library, run library-20261219T230003-13368). */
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
            capacitance : 0.0195832000;
            direction : "input";
            fall_capacitance : 0.0195656667;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0195832000;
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
                    values("0.0237410000, 0.0292549000, 0.0374763000, 0.0499101000, 0.0688865000, 0.0979895000, 0.1427260000", \
                           "0.0270416000, 0.0326512000, 0.0409850000, 0.0535209000, 0.0725771000, 0.1017380000, 0.1465140000", \
                           "0.0336387000, 0.0392825000, 0.0477066000, 0.0603564000, 0.0795229000, 0.1087700000, 0.1536110000", \
                           "0.0454857000, 0.0520903000, 0.0606528000, 0.0733672000, 0.0926320000, 0.1219900000, 0.1669210000", \
                           "0.0621082000, 0.0714055000, 0.0830627000, 0.0980039000, 0.1175390000, 0.1469300000, 0.1919270000", \
                           "0.0848882000, 0.0982226000, 0.1150270000, 0.1358240000, 0.1616950000, 0.1940250000, 0.2390240000", \
                           "0.1151690000, 0.1345770000, 0.1587720000, 0.1887650000, 0.2253990000, 0.2705740000, 0.3260120000", \
                           "0.1530960000, 0.1818580000, 0.2173750000, 0.2607830000, 0.3136620000, 0.3778790000, 0.4557970000", \
                           "0.1949400000, 0.2383450000, 0.2914190000, 0.3556080000, 0.4328750000, 0.5257950000, 0.6375500000");
                }
                cell_rise ("delay_9x7") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0150000000, 0.0230984000, 0.0355689000, 0.0547723000, 0.0843433000, 0.1298790000, 0.2000000000");
                    values("0.0253238000, 0.0315852000, 0.0409859000, 0.0552525000, 0.0770555000, 0.1105060000, 0.1619310000", \
                           "0.0294112000, 0.0357028000, 0.0451641000, 0.0595000000, 0.0813655000, 0.1148660000, 0.1663280000", \
                           "0.0375250000, 0.0437580000, 0.0532114000, 0.0675888000, 0.0895189000, 0.1230810000, 0.1745990000", \
                           "0.0530845000, 0.0593611000, 0.0687232000, 0.0830449000, 0.1049750000, 0.1385930000, 0.1901640000", \
                           "0.0770770000, 0.0863860000, 0.0979977000, 0.1124810000, 0.1343030000, 0.1678670000, 0.2194400000", \
                           "0.1127450000, 0.1266690000, 0.1437020000, 0.1645850000, 0.1898660000, 0.2232680000, 0.2745710000", \
                           "0.1652380000, 0.1864030000, 0.2121020000, 0.2429630000, 0.2802840000, 0.3249430000, 0.3786790000", \
                           "0.2418410000, 0.2740550000, 0.3130950000, 0.3598490000, 0.4153390000, 0.4810180000, 0.5591570000", \
                           "0.3525760000, 0.4016080000, 0.4610680000, 0.5320400000, 0.6160410000, 0.7147810000, 0.8314480000");
                }
                fall_transition ("delay_9x7") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0150000000, 0.0230984000, 0.0355689000, 0.0547723000, 0.0843433000, 0.1298790000, 0.2000000000");
                    values("0.0163743000, 0.0230895000, 0.0334378000, 0.0493763000, 0.0739231000, 0.1117250000, 0.1699370000", \
                           "0.0164167000, 0.0231226000, 0.0334520000, 0.0493927000, 0.0739302000, 0.1117320000, 0.1699410000", \
                           "0.0169688000, 0.0232087000, 0.0335249000, 0.0494316000, 0.0739526000, 0.1117560000, 0.1699600000", \
                           "0.0219151000, 0.0268872000, 0.0354084000, 0.0499425000, 0.0740894000, 0.1118300000, 0.1699910000", \
                           "0.0318088000, 0.0378734000, 0.0455370000, 0.0571945000, 0.0775360000, 0.1127360000, 0.1701580000", \
                           "0.0470838000, 0.0551682000, 0.0655886000, 0.0789207000, 0.0961724000, 0.1245750000, 0.1750680000", \
                           "0.0711519000, 0.0820433000, 0.0959921000, 0.1139260000, 0.1367030000, 0.1655900000, 0.2051820000", \
                           "0.1101010000, 0.1249530000, 0.1437960000, 0.1676680000, 0.1978620000, 0.2364700000, 0.2851440000", \
                           "0.1740640000, 0.1948370000, 0.2206050000, 0.2527950000, 0.2930840000, 0.3445710000, 0.4086270000");
                }
                rise_transition ("delay_9x7") {
                    index_1("0.0100000000, 0.0187073000, 0.0349964000, 0.0654688000, 0.1224740000, 0.2291170000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2("0.0150000000, 0.0230984000, 0.0355689000, 0.0547723000, 0.0843433000, 0.1298790000, 0.2000000000");
                    values("0.0205776000, 0.0289483000, 0.0418305000, 0.0616642000, 0.0922028000, 0.1392260000, 0.2116350000", \
                           "0.0206091000, 0.0289659000, 0.0418455000, 0.0616736000, 0.0922067000, 0.1392310000, 0.2116380000", \
                           "0.0208329000, 0.0290263000, 0.0418646000, 0.0617045000, 0.0922264000, 0.1392470000, 0.2116470000", \
                           "0.0249153000, 0.0314898000, 0.0427143000, 0.0618257000, 0.0923170000, 0.1392690000, 0.2116800000", \
                           "0.0370039000, 0.0424802000, 0.0508541000, 0.0665943000, 0.0938578000, 0.1394550000, 0.2117860000", \
                           "0.0565265000, 0.0642282000, 0.0740281000, 0.0859690000, 0.1068900000, 0.1460280000, 0.2131800000", \
                           "0.0889873000, 0.0993854000, 0.1125190000, 0.1290270000, 0.1493410000, 0.1785670000, 0.2336470000", \
                           "0.1422420000, 0.1571130000, 0.1754670000, 0.1983040000, 0.2261540000, 0.2611510000, 0.3050980000", \
                           "0.2282100000, 0.2508970000, 0.2779290000, 0.3102580000, 0.3498220000, 0.3981210000, 0.4576270000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
