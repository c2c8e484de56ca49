/* Written by pimro from its own ngspice runs (pimro library, run library-20261221T034315-9864). */
library ("pimro_cmos_load_inv_vdd_vdd__tt_025C_1v80") {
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
    lu_table_template ("delay_17x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0024998900, 0.0037287100, 0.0055615200, 0.0082952500, 0.0123727000, 0.0184544000, 0.0275255000, 0.0410555000, 0.0612360000, 0.0913361000, 0.1362320000, 0.2031950000, 0.3030740000, 0.4520480000, 0.6742490000, 1.0056700000, 1.5000000000");
        index_2("0.0206219000, 0.0291653000, 0.0412480000, 0.0583365000, 0.0825044000, 0.1166850000, 0.1650260000");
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
    cell ("pimro_cmos_load_inv_vdd_vdd") {
        leakage_power () {
            value : 0.0026905529;
            when : "!A";
        }
        leakage_power () {
            value : 0.0388395000;
            when : "A";
        }
        area : 6.0700000000;
        cell_leakage_power : 0.0207650265;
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
            capacitance : 0.0206281667;
            direction : "input";
            fall_capacitance : 0.0206219444;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0206281667;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1650260000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_17x7") {
                    index_1("0.0024998900, 0.0037287100, 0.0055615200, 0.0082952500, 0.0123727000, 0.0184544000, 0.0275255000, 0.0410555000, 0.0612360000, 0.0913361000, 0.1362320000, 0.2031950000, 0.3030740000, 0.4520480000, 0.6742490000, 1.0056700000, 1.5000000000");
                    index_2("0.0206219000, 0.0291653000, 0.0412480000, 0.0583365000, 0.0825044000, 0.1166850000, 0.1650260000");
                    values("0.0207835000, 0.0252606000, 0.0315064000, 0.0402738000, 0.0526263000, 0.0700607000, 0.0946876000", \
                           "0.0210857000, 0.0256020000, 0.0318791000, 0.0406704000, 0.0530408000, 0.0704882000, 0.0951222000", \
                           "0.0215626000, 0.0261210000, 0.0324414000, 0.0412636000, 0.0536585000, 0.0711247000, 0.0957751000", \
                           "0.0223122000, 0.0269256000, 0.0332906000, 0.0421578000, 0.0545867000, 0.0720776000, 0.0967497000", \
                           "0.0235079000, 0.0281656000, 0.0345859000, 0.0435043000, 0.0559783000, 0.0735055000, 0.0982049000", \
                           "0.0254057000, 0.0300957000, 0.0365665000, 0.0455406000, 0.0580657000, 0.0756386000, 0.1003710000", \
                           "0.0284239000, 0.0331141000, 0.0396128000, 0.0486357000, 0.0612155000, 0.0788385000, 0.1036240000", \
                           "0.0330904000, 0.0378221000, 0.0443152000, 0.0533600000, 0.0659798000, 0.0836602000, 0.1084890000", \
                           "0.0386684000, 0.0444895000, 0.0515517000, 0.0605798000, 0.0732140000, 0.0909202000, 0.1157960000", \
                           "0.0449560000, 0.0521101000, 0.0608287000, 0.0713492000, 0.0841956000, 0.1019040000, 0.1267930000", \
                           "0.0518185000, 0.0606329000, 0.0713563000, 0.0843211000, 0.0998683000, 0.1185080000, 0.1433750000", \
                           "0.0589650000, 0.0698283000, 0.0830504000, 0.0990151000, 0.1181640000, 0.1410580000, 0.1683600000", \
                           "0.0658932000, 0.0792469000, 0.0955244000, 0.1151960000, 0.1388060000, 0.1669940000, 0.2005820000", \
                           "0.0718535000, 0.0881571000, 0.1081210000, 0.1322980000, 0.1613800000, 0.1961430000, 0.2375110000", \
                           "0.0756771000, 0.0954540000, 0.1197590000, 0.1493470000, 0.1850370000, 0.2278000000, 0.2787730000", \
                           "0.0755158000, 0.0993667000, 0.1287640000, 0.1646740000, 0.2082500000, 0.2606820000, 0.3233630000", \
                           "0.0684258000, 0.0970828000, 0.1324740000, 0.1758350000, 0.2286590000, 0.2925190000, 0.3692590000");
                }
                cell_rise ("delay_17x7") {
                    index_1("0.0024998900, 0.0037287100, 0.0055615200, 0.0082952500, 0.0123727000, 0.0184544000, 0.0275255000, 0.0410555000, 0.0612360000, 0.0913361000, 0.1362320000, 0.2031950000, 0.3030740000, 0.4520480000, 0.6742490000, 1.0056700000, 1.5000000000");
                    index_2("0.0206219000, 0.0291653000, 0.0412480000, 0.0583365000, 0.0825044000, 0.1166850000, 0.1650260000");
                    values("0.0202645000, 0.0248384000, 0.0311488000, 0.0399212000, 0.0521856000, 0.0694013000, 0.0936183000", \
                           "0.0207087000, 0.0253038000, 0.0316331000, 0.0404238000, 0.0526965000, 0.0699254000, 0.0941483000", \
                           "0.0213946000, 0.0260142000, 0.0323678000, 0.0411766000, 0.0534692000, 0.0707092000, 0.0949407000", \
                           "0.0224617000, 0.0270968000, 0.0334722000, 0.0423114000, 0.0546268000, 0.0718818000, 0.0961278000", \
                           "0.0241181000, 0.0287639000, 0.0351618000, 0.0440193000, 0.0563610000, 0.0736336000, 0.0978999000", \
                           "0.0266862000, 0.0313213000, 0.0377226000, 0.0466010000, 0.0589668000, 0.0762702000, 0.1005560000", \
                           "0.0306592000, 0.0352369000, 0.0416230000, 0.0505062000, 0.0628926000, 0.0802174000, 0.1045320000", \
                           "0.0367958000, 0.0412605000, 0.0475652000, 0.0564213000, 0.0688024000, 0.0861484000, 0.1104850000", \
                           "0.0453323000, 0.0504351000, 0.0566502000, 0.0653973000, 0.0777358000, 0.0950653000, 0.1194100000", \
                           "0.0557909000, 0.0621333000, 0.0698333000, 0.0790437000, 0.0912406000, 0.1084960000, 0.1328180000", \
                           "0.0687281000, 0.0766655000, 0.0862653000, 0.0978043000, 0.1115960000, 0.1287710000, 0.1529780000", \
                           "0.0846481000, 0.0945811000, 0.1066110000, 0.1210570000, 0.1382690000, 0.1586920000, 0.1833230000", \
                           "0.1041910000, 0.1165660000, 0.1316270000, 0.1497500000, 0.1713210000, 0.1968800000, 0.2270310000", \
                           "0.1283260000, 0.1436020000, 0.1623330000, 0.1849780000, 0.2120420000, 0.2441190000, 0.2819010000", \
                           "0.1584750000, 0.1770640000, 0.2000970000, 0.2281830000, 0.2619870000, 0.3022140000, 0.3496920000", \
                           "0.1967200000, 0.2190780000, 0.2470220000, 0.2814510000, 0.3232770000, 0.3734390000, 0.4329390000", \
                           "0.2461470000, 0.2727680000, 0.3062580000, 0.3478800000, 0.3989600000, 0.4608530000, 0.5349330000");
                }
                fall_transition ("delay_17x7") {
                    index_1("0.0024998900, 0.0037287100, 0.0055615200, 0.0082952500, 0.0123727000, 0.0184544000, 0.0275255000, 0.0410555000, 0.0612360000, 0.0913361000, 0.1362320000, 0.2031950000, 0.3030740000, 0.4520480000, 0.6742490000, 1.0056700000, 1.5000000000");
                    index_2("0.0206219000, 0.0291653000, 0.0412480000, 0.0583365000, 0.0825044000, 0.1166850000, 0.1650260000");
                    values("0.0179166000, 0.0237266000, 0.0319406000, 0.0435464000, 0.0599834000, 0.0831998000, 0.1160230000", \
                           "0.0179133000, 0.0237268000, 0.0319404000, 0.0435521000, 0.0599829000, 0.0832081000, 0.1160360000", \
                           "0.0179123000, 0.0237176000, 0.0319354000, 0.0435531000, 0.0599800000, 0.0832061000, 0.1160060000", \
                           "0.0179146000, 0.0237267000, 0.0319344000, 0.0435559000, 0.0599841000, 0.0832057000, 0.1160160000", \
                           "0.0179158000, 0.0237253000, 0.0319388000, 0.0435632000, 0.0599870000, 0.0831974000, 0.1160160000", \
                           "0.0179131000, 0.0237248000, 0.0319393000, 0.0435499000, 0.0599798000, 0.0831959000, 0.1160340000", \
                           "0.0183122000, 0.0237738000, 0.0319411000, 0.0435570000, 0.0599807000, 0.0831932000, 0.1160310000", \
                           "0.0203059000, 0.0251579000, 0.0325384000, 0.0436059000, 0.0599845000, 0.0831865000, 0.1160360000", \
                           "0.0248788000, 0.0288928000, 0.0353055000, 0.0452690000, 0.0605006000, 0.0832109000, 0.1160350000", \
                           "0.0313231000, 0.0359867000, 0.0417172000, 0.0502555000, 0.0637994000, 0.0846850000, 0.1161930000", \
                           "0.0396803000, 0.0452858000, 0.0522790000, 0.0607443000, 0.0721558000, 0.0906499000, 0.1194110000", \
                           "0.0505243000, 0.0574255000, 0.0657088000, 0.0760172000, 0.0883716000, 0.1042720000, 0.1294610000", \
                           "0.0645803000, 0.0730162000, 0.0832469000, 0.0956999000, 0.1105110000, 0.1288230000, 0.1512000000", \
                           "0.0830316000, 0.0932558000, 0.1056990000, 0.1207600000, 0.1392150000, 0.1610030000, 0.1876080000", \
                           "0.1078020000, 0.1199010000, 0.1349920000, 0.1534930000, 0.1755820000, 0.2026030000, 0.2343780000", \
                           "0.1423050000, 0.1559010000, 0.1735870000, 0.1956610000, 0.2227520000, 0.2550940000, 0.2943500000", \
                           "0.1916570000, 0.2060140000, 0.2254870000, 0.2511280000, 0.2832260000, 0.3225620000, 0.3699750000");
                }
                rise_transition ("delay_17x7") {
                    index_1("0.0024998900, 0.0037287100, 0.0055615200, 0.0082952500, 0.0123727000, 0.0184544000, 0.0275255000, 0.0410555000, 0.0612360000, 0.0913361000, 0.1362320000, 0.2031950000, 0.3030740000, 0.4520480000, 0.6742490000, 1.0056700000, 1.5000000000");
                    index_2("0.0206219000, 0.0291653000, 0.0412480000, 0.0583365000, 0.0825044000, 0.1166850000, 0.1650260000");
                    values("0.0212819000, 0.0275290000, 0.0363080000, 0.0486594000, 0.0660372000, 0.0905372000, 0.1250700000", \
                           "0.0212830000, 0.0275284000, 0.0363058000, 0.0486508000, 0.0660430000, 0.0905338000, 0.1250880000", \
                           "0.0212829000, 0.0275281000, 0.0363124000, 0.0486603000, 0.0660378000, 0.0905353000, 0.1250870000", \
                           "0.0212730000, 0.0275275000, 0.0363044000, 0.0486554000, 0.0660360000, 0.0905332000, 0.1250940000", \
                           "0.0212402000, 0.0275077000, 0.0362998000, 0.0486574000, 0.0660322000, 0.0905280000, 0.1250940000", \
                           "0.0211681000, 0.0274733000, 0.0362828000, 0.0486468000, 0.0660259000, 0.0905193000, 0.1250870000", \
                           "0.0213082000, 0.0273853000, 0.0362369000, 0.0486217000, 0.0660324000, 0.0905353000, 0.1250810000", \
                           "0.0230293000, 0.0283954000, 0.0364892000, 0.0485719000, 0.0660109000, 0.0905068000, 0.1250780000", \
                           "0.0270623000, 0.0316170000, 0.0387581000, 0.0497014000, 0.0661548000, 0.0905141000, 0.1250860000", \
                           "0.0342141000, 0.0384076000, 0.0443057000, 0.0538668000, 0.0686940000, 0.0912725000, 0.1250710000", \
                           "0.0432077000, 0.0484926000, 0.0550527000, 0.0630432000, 0.0757852000, 0.0959680000, 0.1270990000", \
                           "0.0551706000, 0.0615987000, 0.0693821000, 0.0788859000, 0.0904573000, 0.1076890000, 0.1352010000", \
                           "0.0707010000, 0.0787084000, 0.0883063000, 0.0998194000, 0.1136950000, 0.1305860000, 0.1539550000", \
                           "0.0903582000, 0.1005870000, 0.1127420000, 0.1270880000, 0.1440530000, 0.1643500000, 0.1890380000", \
                           "0.1151230000, 0.1281280000, 0.1437180000, 0.1619950000, 0.1834670000, 0.2085270000, 0.2382780000", \
                           "0.1464960000, 0.1628720000, 0.1826590000, 0.2060780000, 0.2335780000, 0.2654750000, 0.3025250000", \
                           "0.1870800000, 0.2071830000, 0.2318340000, 0.2615910000, 0.2967570000, 0.3377630000, 0.3849250000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
