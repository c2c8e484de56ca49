/* Written by pimro from its own ngspice runs (pimro library, run library-20261220T182242-11481). */
library ("pimro_starved_inv_vdd_vss__tt_025C_1v50") {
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
    lu_table_template ("delay_14x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0026436000, 0.0039378300, 0.0058656600, 0.0087373100, 0.0130148000, 0.0193865000, 0.0288775000, 0.0430151000, 0.0640740000, 0.0954426000, 0.1421680000, 0.2117700000, 0.3154460000, 0.4698780000");
        index_2("0.0195794000, 0.0276905000, 0.0391618000, 0.0553852000, 0.0783295000, 0.1107790000, 0.1566710000");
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
    cell ("pimro_starved_inv_vdd_vss") {
        leakage_power () {
            value : 0.0016634920;
            when : "!A";
        }
        leakage_power () {
            value : 0.0164428200;
            when : "A";
        }
        area : 5.0150000000;
        cell_leakage_power : 0.0090531560;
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
            capacitance : 0.0195838667;
            direction : "input";
            fall_capacitance : 0.0195794000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0195838667;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1566710000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_14x7") {
                    index_1("0.0026436000, 0.0039378300, 0.0058656600, 0.0087373100, 0.0130148000, 0.0193865000, 0.0288775000, 0.0430151000, 0.0640740000, 0.0954426000, 0.1421680000, 0.2117700000, 0.3154460000, 0.4698780000");
                    index_2("0.0195794000, 0.0276905000, 0.0391618000, 0.0553852000, 0.0783295000, 0.1107790000, 0.1566710000");
                    values("0.0426321000, 0.0520210000, 0.0650456000, 0.0832081000, 0.1086610000, 0.1444130000, 0.1947630000", \
                           "0.0428789000, 0.0523227000, 0.0653867000, 0.0835825000, 0.1090570000, 0.1448320000, 0.1951820000", \
                           "0.0433230000, 0.0528334000, 0.0659563000, 0.0841996000, 0.1097040000, 0.1455010000, 0.1958630000", \
                           "0.0440790000, 0.0536748000, 0.0668717000, 0.0851728000, 0.1107230000, 0.1465550000, 0.1969420000", \
                           "0.0453324000, 0.0550200000, 0.0683049000, 0.0866867000, 0.1122960000, 0.1481710000, 0.1986120000", \
                           "0.0473727000, 0.0571450000, 0.0705214000, 0.0890021000, 0.1146940000, 0.1506320000, 0.2011140000", \
                           "0.0506509000, 0.0604823000, 0.0739487000, 0.0925242000, 0.1183140000, 0.1543310000, 0.2048880000", \
                           "0.0558966000, 0.0657233000, 0.0792295000, 0.0978835000, 0.1237680000, 0.1598940000, 0.2105140000", \
                           "0.0641495000, 0.0738859000, 0.0873843000, 0.1060590000, 0.1320230000, 0.1682400000, 0.2189740000", \
                           "0.0768432000, 0.0865406000, 0.0999069000, 0.1185550000, 0.1445140000, 0.1808000000, 0.2316320000", \
                           "0.0931006000, 0.1047760000, 0.1190870000, 0.1375610000, 0.1634740000, 0.1997270000, 0.2505950000", \
                           "0.1130140000, 0.1272690000, 0.1447060000, 0.1659560000, 0.1921500000, 0.2282990000, 0.2791250000", \
                           "0.1371870000, 0.1547200000, 0.1761520000, 0.2020750000, 0.2334480000, 0.2713980000, 0.3221000000", \
                           "0.1661360000, 0.1879480000, 0.2143800000, 0.2463130000, 0.2847940000, 0.3309910000, 0.3865730000");
                }
                cell_rise ("delay_14x7") {
                    index_1("0.0026436000, 0.0039378300, 0.0058656600, 0.0087373100, 0.0130148000, 0.0193865000, 0.0288775000, 0.0430151000, 0.0640740000, 0.0954426000, 0.1421680000, 0.2117700000, 0.3154460000, 0.4698780000");
                    index_2("0.0195794000, 0.0276905000, 0.0391618000, 0.0553852000, 0.0783295000, 0.1107790000, 0.1566710000");
                    values("0.0262468000, 0.0323323000, 0.0408442000, 0.0528112000, 0.0696840000, 0.0935060000, 0.1271500000", \
                           "0.0268698000, 0.0329837000, 0.0415202000, 0.0535053000, 0.0703882000, 0.0942091000, 0.1278680000", \
                           "0.0277730000, 0.0339216000, 0.0424836000, 0.0544894000, 0.0713968000, 0.0952391000, 0.1288980000", \
                           "0.0291063000, 0.0352987000, 0.0438973000, 0.0559338000, 0.0728624000, 0.0967204000, 0.1303780000", \
                           "0.0311010000, 0.0373451000, 0.0459904000, 0.0580610000, 0.0750127000, 0.0988817000, 0.1325870000", \
                           "0.0341313000, 0.0404088000, 0.0491044000, 0.0612208000, 0.0782084000, 0.1021240000, 0.1358540000", \
                           "0.0387590000, 0.0450531000, 0.0537727000, 0.0659394000, 0.0829818000, 0.1069160000, 0.1406920000", \
                           "0.0458110000, 0.0520860000, 0.0608320000, 0.0730251000, 0.0900982000, 0.1140890000, 0.1479030000", \
                           "0.0565541000, 0.0627665000, 0.0714661000, 0.0836810000, 0.1007770000, 0.1248160000, 0.1586330000", \
                           "0.0717132000, 0.0788936000, 0.0875552000, 0.0997178000, 0.1168170000, 0.1408310000, 0.1747010000", \
                           "0.0910856000, 0.1002940000, 0.1111490000, 0.1238590000, 0.1408640000, 0.1649060000, 0.1987240000", \
                           "0.1160100000, 0.1278880000, 0.1418320000, 0.1581050000, 0.1770630000, 0.2009180000, 0.2347510000", \
                           "0.1480120000, 0.1633740000, 0.1813780000, 0.2023180000, 0.2265740000, 0.2546830000, 0.2886810000", \
                           "0.1889480000, 0.2089250000, 0.2322440000, 0.2592970000, 0.2905270000, 0.3265170000, 0.3679850000");
                }
                fall_transition ("delay_14x7") {
                    index_1("0.0026436000, 0.0039378300, 0.0058656600, 0.0087373100, 0.0130148000, 0.0193865000, 0.0288775000, 0.0430151000, 0.0640740000, 0.0954426000, 0.1421680000, 0.2117700000, 0.3154460000, 0.4698780000");
                    index_2("0.0195794000, 0.0276905000, 0.0391618000, 0.0553852000, 0.0783295000, 0.1107790000, 0.1566710000");
                    values("0.0385904000, 0.0503589000, 0.0668817000, 0.0901977000, 0.1230370000, 0.1693790000, 0.2348590000", \
                           "0.0385877000, 0.0503722000, 0.0669110000, 0.0901976000, 0.1230400000, 0.1694060000, 0.2348830000", \
                           "0.0386136000, 0.0503622000, 0.0669044000, 0.0901980000, 0.1230420000, 0.1694090000, 0.2348580000", \
                           "0.0386313000, 0.0504046000, 0.0669172000, 0.0902015000, 0.1230520000, 0.1694130000, 0.2348970000", \
                           "0.0386512000, 0.0503995000, 0.0669352000, 0.0902142000, 0.1230330000, 0.1694090000, 0.2349200000", \
                           "0.0386595000, 0.0504419000, 0.0669804000, 0.0902490000, 0.1230270000, 0.1694160000, 0.2348370000", \
                           "0.0386480000, 0.0504257000, 0.0669870000, 0.0902570000, 0.1230760000, 0.1693980000, 0.2348960000", \
                           "0.0385731000, 0.0503898000, 0.0669590000, 0.0902367000, 0.1230550000, 0.1694230000, 0.2348740000", \
                           "0.0394110000, 0.0504623000, 0.0668389000, 0.0901715000, 0.1230450000, 0.1693840000, 0.2349360000", \
                           "0.0433113000, 0.0531530000, 0.0679727000, 0.0902071000, 0.1229610000, 0.1693690000, 0.2348940000", \
                           "0.0519363000, 0.0603559000, 0.0734154000, 0.0934810000, 0.1238390000, 0.1692590000, 0.2347580000", \
                           "0.0635209000, 0.0734859000, 0.0858746000, 0.1032650000, 0.1304450000, 0.1722530000, 0.2349400000", \
                           "0.0791248000, 0.0907326000, 0.1050960000, 0.1232970000, 0.1469900000, 0.1839990000, 0.2416140000", \
                           "0.0999698000, 0.1136930000, 0.1305970000, 0.1515240000, 0.1778930000, 0.2112810000, 0.2617210000");
                }
                rise_transition ("delay_14x7") {
                    index_1("0.0026436000, 0.0039378300, 0.0058656600, 0.0087373100, 0.0130148000, 0.0193865000, 0.0288775000, 0.0430151000, 0.0640740000, 0.0954426000, 0.1421680000, 0.2117700000, 0.3154460000, 0.4698780000");
                    index_2("0.0195794000, 0.0276905000, 0.0391618000, 0.0553852000, 0.0783295000, 0.1107790000, 0.1566710000");
                    values("0.0260019000, 0.0344182000, 0.0463374000, 0.0631591000, 0.0869642000, 0.1206200000, 0.1682110000", \
                           "0.0260013000, 0.0344213000, 0.0463402000, 0.0631729000, 0.0869648000, 0.1206160000, 0.1682070000", \
                           "0.0260090000, 0.0344192000, 0.0463341000, 0.0631515000, 0.0869655000, 0.1206200000, 0.1682040000", \
                           "0.0260002000, 0.0344247000, 0.0463367000, 0.0631625000, 0.0869671000, 0.1206180000, 0.1682180000", \
                           "0.0260143000, 0.0344205000, 0.0463407000, 0.0631632000, 0.0869618000, 0.1205960000, 0.1682110000", \
                           "0.0260167000, 0.0344320000, 0.0463386000, 0.0631627000, 0.0869528000, 0.1205920000, 0.1681840000", \
                           "0.0260148000, 0.0344375000, 0.0463307000, 0.0631512000, 0.0869637000, 0.1206030000, 0.1681800000", \
                           "0.0262440000, 0.0344381000, 0.0463389000, 0.0631723000, 0.0869626000, 0.1206080000, 0.1681490000", \
                           "0.0285867000, 0.0357259000, 0.0466178000, 0.0631626000, 0.0869706000, 0.1206210000, 0.1682160000", \
                           "0.0342655000, 0.0400349000, 0.0495644000, 0.0644411000, 0.0870289000, 0.1206350000, 0.1682120000", \
                           "0.0445711000, 0.0496164000, 0.0571795000, 0.0698327000, 0.0901022000, 0.1213120000, 0.1682100000", \
                           "0.0582708000, 0.0645764000, 0.0723860000, 0.0823874000, 0.0993460000, 0.1270960000, 0.1700340000", \
                           "0.0771053000, 0.0848485000, 0.0941187000, 0.1056310000, 0.1195270000, 0.1424560000, 0.1801550000", \
                           "0.1032800000, 0.1125920000, 0.1239510000, 0.1375840000, 0.1541230000, 0.1742610000, 0.2052340000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
