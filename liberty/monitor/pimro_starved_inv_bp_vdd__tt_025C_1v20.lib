/* Written by pimro from its own ngspice runs (pimro library, run library-20261221T091151-2678). */
library ("pimro_starved_inv_bp_vdd__tt_025C_1v20") {
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 135.3840000000;
    default_operating_conditions : "tt_025C_1v20";
    operating_conditions ("tt_025C_1v20") {
        voltage : 1.2000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("delay_27x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0038401000, 0.0057442800, 0.0085926800, 0.0128535000, 0.0192272000, 0.0287613000, 0.0430231000, 0.0643568000, 0.0962693000, 0.1440060000, 0.2154140000, 0.3222310000, 0.4820150000, 0.7210310000, 1.0785700000, 1.6133900000, 2.4134200000, 3.6101600000, 5.4003200000, 8.0781600000, 12.0839000000, 18.0759000000, 27.0391000000, 40.4469000000, 60.5032000000, 90.5048000000, 135.3840000000");
        index_2("0.0180906000, 0.0255849000, 0.0361838000, 0.0511734000, 0.0723727000, 0.1023540000, 0.1447560000");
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
    cell ("pimro_starved_inv_bp_vdd") {
        leakage_power () {
            value : 0.0009810503;
            when : "!A";
        }
        leakage_power () {
            value : 0.0069862532;
            when : "A";
        }
        area : 5.0150000000;
        cell_leakage_power : 0.0039836518;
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
            capacitance : 0.0180944167;
            direction : "input";
            fall_capacitance : 0.0180906667;
            max_transition : 135.3840000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0180944167;
        }
        pin ("VBP") {
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1447560000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_27x7") {
                    index_1("0.0038401000, 0.0057442800, 0.0085926800, 0.0128535000, 0.0192272000, 0.0287613000, 0.0430231000, 0.0643568000, 0.0962693000, 0.1440060000, 0.2154140000, 0.3222310000, 0.4820150000, 0.7210310000, 1.0785700000, 1.6133900000, 2.4134200000, 3.6101600000, 5.4003200000, 8.0781600000, 12.0839000000, 18.0759000000, 27.0391000000, 40.4469000000, 60.5032000000, 90.5048000000, 135.3840000000");
                    index_2("0.0180906000, 0.0255849000, 0.0361838000, 0.0511734000, 0.0723727000, 0.1023540000, 0.1447560000");
                    values("9.0519400000, 11.4122000000, 14.8263000000, 19.7750000000, 26.9191000000, 37.1557000000, 51.7249000000", \
                           "9.0232700000, 11.3904000000, 14.8117000000, 19.7629000000, 26.9117000000, 37.1504000000, 51.7199000000", \
                           "8.9848200000, 11.3627000000, 14.7899000000, 19.7473000000, 26.8986000000, 37.1424000000, 51.7124000000", \
                           "8.9289000000, 11.3184000000, 14.7581000000, 19.7253000000, 26.8824000000, 37.1299000000, 51.7044000000", \
                           "8.8525100000, 11.2606000000, 14.7115000000, 19.6899000000, 26.8558000000, 37.1126000000, 51.6900000000", \
                           "8.7512200000, 11.1783000000, 14.6499000000, 19.6421000000, 26.8192000000, 37.0830000000, 51.6717000000", \
                           "8.6218000000, 11.0688000000, 14.5584000000, 19.5706000000, 26.7666000000, 37.0440000000, 51.6399000000", \
                           "8.4688900000, 10.9301000000, 14.4413000000, 19.4751000000, 26.6951000000, 36.9891000000, 51.5972000000", \
                           "8.2966300000, 10.7645000000, 14.2931000000, 19.3517000000, 26.5924000000, 36.9106000000, 51.5396000000", \
                           "8.1179200000, 10.5802000000, 14.1165000000, 19.1916000000, 26.4561000000, 36.8043000000, 51.4569000000", \
                           "7.9462600000, 10.3941000000, 13.9201000000, 19.0041000000, 26.2868000000, 36.6593000000, 51.3434000000", \
                           "7.7920000000, 10.2162000000, 13.7266000000, 18.7995000000, 26.0940000000, 36.4872000000, 51.1964000000", \
                           "7.6614100000, 10.0642000000, 13.5496000000, 18.6018000000, 25.8844000000, 36.2856000000, 51.0193000000", \
                           "7.5583000000, 9.9412700000, 13.4013000000, 18.4279000000, 25.6910000000, 36.0814000000, 50.8233000000", \
                           "7.4997000000, 9.8626800000, 13.3014000000, 18.3025000000, 25.5398000000, 35.9106000000, 50.6421000000", \
                           "7.5026500000, 9.8501100000, 13.2668000000, 18.2435000000, 25.4582000000, 35.8025000000, 50.5160000000", \
                           "7.5954700000, 9.9215900000, 13.3175000000, 18.2757000000, 25.4621000000, 35.7880000000, 50.4780000000", \
                           "7.8041400000, 10.1105000000, 13.4824000000, 18.4143000000, 25.5792000000, 35.8800000000, 50.5469000000", \
                           "8.1796900000, 10.4587000000, 13.8028000000, 18.7017000000, 25.8339000000, 36.1168000000, 50.7598000000", \
                           "8.8046700000, 11.0475000000, 14.3457000000, 19.2052000000, 26.2993000000, 36.5499000000, 51.1698000000", \
                           "9.7941100000, 11.9909000000, 15.2343000000, 20.0270000000, 27.0653000000, 37.2681000000, 51.8552000000", \
                           "10.9044000000, 13.4024000000, 16.6417000000, 21.3433000000, 28.2923000000, 38.4179000000, 52.9586000000", \
                           "11.9797000000, 14.8493000000, 18.5962000000, 23.4110000000, 30.2078000000, 40.2107000000, 54.6733000000", \
                           "13.0313000000, 16.2553000000, 20.5073000000, 26.0690000000, 33.2299000000, 42.9960000000, 57.3124000000", \
                           "14.0972000000, 17.6484000000, 22.3845000000, 28.6403000000, 36.8172000000, 47.3672000000, 61.3905000000", \
                           "15.1715000000, 19.0656000000, 24.2526000000, 31.1650000000, 40.3026000000, 52.2449000000, 67.6468000000", \
                           "16.2294000000, 20.4894000000, 26.1457000000, 33.7010000000, 43.7157000000, 56.9688000000, 74.3179000000");
                }
                cell_rise ("delay_27x7") {
                    index_1("0.0038401000, 0.0057442800, 0.0085926800, 0.0128535000, 0.0192272000, 0.0287613000, 0.0430231000, 0.0643568000, 0.0962693000, 0.1440060000, 0.2154140000, 0.3222310000, 0.4820150000, 0.7210310000, 1.0785700000, 1.6133900000, 2.4134200000, 3.6101600000, 5.4003200000, 8.0781600000, 12.0839000000, 18.0759000000, 27.0391000000, 40.4469000000, 60.5032000000, 90.5048000000, 135.3840000000");
                    index_2("0.0180906000, 0.0255849000, 0.0361838000, 0.0511734000, 0.0723727000, 0.1023540000, 0.1447560000");
                    values("0.0508121000, 0.0626850000, 0.0793237000, 0.1027350000, 0.1357560000, 0.1823680000, 0.2482570000", \
                           "0.0521125000, 0.0640164000, 0.0806851000, 0.1041180000, 0.1371470000, 0.1837880000, 0.2496760000", \
                           "0.0539653000, 0.0659173000, 0.0826206000, 0.1060840000, 0.1391360000, 0.1857670000, 0.2516870000", \
                           "0.0566423000, 0.0686430000, 0.0853899000, 0.1088860000, 0.1419480000, 0.1886050000, 0.2545360000", \
                           "0.0605422000, 0.0726018000, 0.0893946000, 0.1129130000, 0.1460140000, 0.1926930000, 0.2586420000", \
                           "0.0662802000, 0.0784093000, 0.0952448000, 0.1188160000, 0.1519370000, 0.1986540000, 0.2645990000", \
                           "0.0748114000, 0.0870018000, 0.1039020000, 0.1275100000, 0.1606690000, 0.2074010000, 0.2733410000", \
                           "0.0875586000, 0.0998015000, 0.1167520000, 0.1404050000, 0.1736080000, 0.2203370000, 0.2863210000", \
                           "0.1066210000, 0.1189760000, 0.1359440000, 0.1596430000, 0.1928830000, 0.2396550000, 0.3056500000", \
                           "0.1352930000, 0.1476570000, 0.1647370000, 0.1884440000, 0.2216920000, 0.2684580000, 0.3344760000", \
                           "0.1784100000, 0.1907890000, 0.2078170000, 0.2315130000, 0.2647950000, 0.3115730000, 0.3775640000", \
                           "0.2380870000, 0.2541080000, 0.2725410000, 0.2962130000, 0.3293980000, 0.3760540000, 0.4420600000", \
                           "0.3188160000, 0.3402130000, 0.3647280000, 0.3927890000, 0.4263050000, 0.4728930000, 0.5386770000", \
                           "0.4281820000, 0.4567980000, 0.4895230000, 0.5268370000, 0.5692290000, 0.6180690000, 0.6837490000", \
                           "0.5762740000, 0.6147970000, 0.6588600000, 0.7086030000, 0.7648600000, 0.8286600000, 0.9011490000", \
                           "0.7762960000, 0.8287210000, 0.8881620000, 0.9551670000, 1.0304200000, 1.1149400000, 1.2104700000", \
                           "1.0455000000, 1.1174600000, 1.1986900000, 1.2894900000, 1.3910200000, 1.5039000000, 1.6304300000", \
                           "1.4057200000, 1.5055500000, 1.6178500000, 1.7422000000, 1.8800600000, 2.0324600000, 2.2015500000", \
                           "1.8831300000, 2.0238500000, 2.1797700000, 2.3519700000, 2.5413600000, 2.7490000000, 2.9771900000", \
                           "2.5075800000, 2.7084600000, 2.9284500000, 3.1695500000, 3.4325900000, 3.7177500000, 4.0299600000", \
                           "3.3117500000, 3.6001800000, 3.9143500000, 4.2562700000, 4.6246500000, 5.0226700000, 5.4514400000", \
                           "4.3271400000, 4.7414900000, 5.1956000000, 5.6822900000, 6.2064700000, 6.7665800000, 7.3653000000", \
                           "5.5810400000, 6.1746100000, 6.8233900000, 7.5292800000, 8.2790300000, 9.0739400000, 9.9166100000", \
                           "7.0937300000, 7.9314500000, 8.8575600000, 9.8678200000, 10.9401000000, 12.0845000000, 13.2859000000", \
                           "8.8874400000, 10.0427000000, 11.3424000000, 12.7751000000, 14.3180000000, 15.9530000000, 17.6779000000", \
                           "10.9765000000, 12.5276000000, 14.3054000000, 16.3000000000, 18.4782000000, 20.8170000000, 23.2965000000", \
                           "13.3989000000, 15.4226000000, 17.7965000000, 20.4967000000, 23.5193000000, 26.8118000000, 30.3391000000");
                }
                fall_transition ("delay_27x7") {
                    index_1("0.0038401000, 0.0057442800, 0.0085926800, 0.0128535000, 0.0192272000, 0.0287613000, 0.0430231000, 0.0643568000, 0.0962693000, 0.1440060000, 0.2154140000, 0.3222310000, 0.4820150000, 0.7210310000, 1.0785700000, 1.6133900000, 2.4134200000, 3.6101600000, 5.4003200000, 8.0781600000, 12.0839000000, 18.0759000000, 27.0391000000, 40.4469000000, 60.5032000000, 90.5048000000, 135.3840000000");
                    index_2("0.0180906000, 0.0255849000, 0.0361838000, 0.0511734000, 0.0723727000, 0.1023540000, 0.1447560000");
                    values("10.5857000000, 13.9322000000, 18.7351000000, 25.5734000000, 35.2255000000, 48.7645000000, 67.6956000000", \
                           "10.5796000000, 13.9323000000, 18.7335000000, 25.5748000000, 35.2256000000, 48.7638000000, 67.6783000000", \
                           "10.5740000000, 13.9221000000, 18.7325000000, 25.5738000000, 35.2221000000, 48.7617000000, 67.6892000000", \
                           "10.5653000000, 13.9215000000, 18.7262000000, 25.5669000000, 35.2281000000, 48.7440000000, 67.6815000000", \
                           "10.5579000000, 13.9085000000, 18.7186000000, 25.5661000000, 35.2223000000, 48.7558000000, 67.6891000000", \
                           "10.5432000000, 13.8993000000, 18.7116000000, 25.5613000000, 35.2149000000, 48.7515000000, 67.6769000000", \
                           "10.5236000000, 13.8819000000, 18.6997000000, 25.5524000000, 35.2106000000, 48.7471000000, 67.6951000000", \
                           "10.4983000000, 13.8606000000, 18.6830000000, 25.5421000000, 35.2080000000, 48.7374000000, 67.6975000000", \
                           "10.4750000000, 13.8388000000, 18.6647000000, 25.5270000000, 35.1986000000, 48.7452000000, 67.6817000000", \
                           "10.4436000000, 13.8097000000, 18.6407000000, 25.5066000000, 35.1829000000, 48.7237000000, 67.6752000000", \
                           "10.4158000000, 13.7748000000, 18.6037000000, 25.4829000000, 35.1621000000, 48.7292000000, 67.6779000000", \
                           "10.3865000000, 13.7463000000, 18.5735000000, 25.4501000000, 35.1477000000, 48.7052000000, 67.6686000000", \
                           "10.3568000000, 13.7107000000, 18.5423000000, 25.4232000000, 35.1262000000, 48.6916000000, 67.6554000000", \
                           "10.3286000000, 13.6785000000, 18.5064000000, 25.3871000000, 35.0968000000, 48.6734000000, 67.6493000000", \
                           "10.2976000000, 13.6475000000, 18.4691000000, 25.3577000000, 35.0697000000, 48.6564000000, 67.6383000000", \
                           "10.2629000000, 13.6081000000, 18.4343000000, 25.3218000000, 35.0412000000, 48.6462000000, 67.6311000000", \
                           "10.2273000000, 13.5676000000, 18.3903000000, 25.2817000000, 35.0107000000, 48.6147000000, 67.6089000000", \
                           "10.1796000000, 13.5176000000, 18.3370000000, 25.2331000000, 34.9690000000, 48.5927000000, 67.6147000000", \
                           "10.1269000000, 13.4500000000, 18.2706000000, 25.1668000000, 34.9125000000, 48.5509000000, 67.5920000000", \
                           "10.2989000000, 13.4335000000, 18.1635000000, 25.0675000000, 34.8314000000, 48.4914000000, 67.5504000000", \
                           "10.8485000000, 13.7798000000, 18.2362000000, 24.9315000000, 34.6965000000, 48.3959000000, 67.5015000000", \
                           "11.8907000000, 14.6547000000, 18.8388000000, 25.1539000000, 34.5488000000, 48.2206000000, 67.3849000000", \
                           "12.7686000000, 16.1620000000, 20.1952000000, 26.1383000000, 35.0134000000, 48.0951000000, 67.1691000000", \
                           "13.7576000000, 17.2490000000, 22.0963000000, 28.1584000000, 36.5580000000, 48.9764000000, 67.1415000000", \
                           "15.3478000000, 18.9071000000, 23.8451000000, 30.6206000000, 39.5374000000, 51.4316000000, 68.7080000000", \
                           "17.5146000000, 21.2709000000, 26.3807000000, 33.3933000000, 42.9467000000, 55.7737000000, 72.5796000000", \
                           "20.4118000000, 24.3843000000, 29.8007000000, 37.1685000000, 47.1442000000, 60.6627000000, 78.9610000000");
                }
                rise_transition ("delay_27x7") {
                    index_1("0.0038401000, 0.0057442800, 0.0085926800, 0.0128535000, 0.0192272000, 0.0287613000, 0.0430231000, 0.0643568000, 0.0962693000, 0.1440060000, 0.2154140000, 0.3222310000, 0.4820150000, 0.7210310000, 1.0785700000, 1.6133900000, 2.4134200000, 3.6101600000, 5.4003200000, 8.0781600000, 12.0839000000, 18.0759000000, 27.0391000000, 40.4469000000, 60.5032000000, 90.5048000000, 135.3840000000");
                    index_2("0.0180906000, 0.0255849000, 0.0361838000, 0.0511734000, 0.0723727000, 0.1023540000, 0.1447560000");
                    values("0.0500192000, 0.0663249000, 0.0893647000, 0.1219730000, 0.1680780000, 0.2332020000, 0.3255010000", \
                           "0.0500144000, 0.0663249000, 0.0893665000, 0.1219730000, 0.1680300000, 0.2333000000, 0.3255000000", \
                           "0.0500196000, 0.0663221000, 0.0893679000, 0.1219370000, 0.1680660000, 0.2332140000, 0.3254400000", \
                           "0.0500154000, 0.0663164000, 0.0893755000, 0.1219410000, 0.1680450000, 0.2332340000, 0.3253990000", \
                           "0.0500074000, 0.0663245000, 0.0893751000, 0.1219820000, 0.1680450000, 0.2332240000, 0.3254350000", \
                           "0.0500104000, 0.0663079000, 0.0893591000, 0.1219680000, 0.1680420000, 0.2332570000, 0.3254980000", \
                           "0.0500334000, 0.0663246000, 0.0893722000, 0.1219510000, 0.1680570000, 0.2332850000, 0.3254910000", \
                           "0.0500085000, 0.0663392000, 0.0894040000, 0.1219770000, 0.1680710000, 0.2332280000, 0.3254240000", \
                           "0.0500480000, 0.0663384000, 0.0894435000, 0.1220410000, 0.1680720000, 0.2332530000, 0.3254960000", \
                           "0.0513889000, 0.0666292000, 0.0894415000, 0.1220500000, 0.1681850000, 0.2332450000, 0.3254640000", \
                           "0.0582486000, 0.0711008000, 0.0913219000, 0.1222330000, 0.1681830000, 0.2334360000, 0.3255670000", \
                           "0.0745779000, 0.0840658000, 0.1008780000, 0.1278900000, 0.1698500000, 0.2334010000, 0.3257010000", \
                           "0.1015430000, 0.1113560000, 0.1241240000, 0.1457120000, 0.1817110000, 0.2387280000, 0.3263320000", \
                           "0.1396990000, 0.1517910000, 0.1667160000, 0.1849580000, 0.2127500000, 0.2606010000, 0.3381330000", \
                           "0.1958510000, 0.2101070000, 0.2278730000, 0.2497230000, 0.2762570000, 0.3121930000, 0.3759570000", \
                           "0.2779210000, 0.2948540000, 0.3159190000, 0.3416810000, 0.3734680000, 0.4118750000, 0.4603130000", \
                           "0.3991420000, 0.4193530000, 0.4441800000, 0.4745440000, 0.5123900000, 0.5583070000, 0.6133440000", \
                           "0.5798780000, 0.6038790000, 0.6327110000, 0.6684450000, 0.7125890000, 0.7667310000, 0.8323550000", \
                           "0.8502360000, 0.8780940000, 0.9116340000, 0.9528140000, 1.0035900000, 1.0671100000, 1.1445500000", \
                           "1.2515800000, 1.2857800000, 1.3250300000, 1.3732800000, 1.4321100000, 1.5047000000, 1.5939400000", \
                           "1.8402500000, 1.8893100000, 1.9385600000, 1.9968200000, 2.0637500000, 2.1469800000, 2.2503200000", \
                           "2.6934400000, 2.7698800000, 2.8436600000, 2.9183200000, 2.9998600000, 3.0943700000, 3.2136100000", \
                           "3.8992900000, 4.0315400000, 4.1536200000, 4.2672200000, 4.3783600000, 4.4969600000, 4.6343800000", \
                           "5.5656300000, 5.7989100000, 6.0189200000, 6.2165500000, 6.3910300000, 6.5583300000, 6.7293300000", \
                           "7.8166100000, 8.2130000000, 8.6070000000, 8.9647600000, 9.2832900000, 9.5567300000, 9.8063700000", \
                           "10.7672000000, 11.4444000000, 12.1113000000, 12.7613000000, 13.3386000000, 13.8369000000, 14.2696000000", \
                           "14.7114000000, 15.7151000000, 16.7816000000, 17.8900000000, 18.9062000000, 19.8284000000, 20.6158000000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
