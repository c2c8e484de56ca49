/* Written by pimro from its own ngspice runs (pimro library, run library-20261221T091151-2678). */
library ("pimro_starved_inv_bp_vdd__tt_025C_1v50") {
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 15.7903000000;
    default_operating_conditions : "tt_025C_1v50";
    operating_conditions ("tt_025C_1v50") {
        voltage : 1.5000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("delay_23x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0021557000, 0.0032304400, 0.0048409900, 0.0072544800, 0.0108712000, 0.0162912000, 0.0244132000, 0.0365845000, 0.0548239000, 0.0821567000, 0.1231160000, 0.1844970000, 0.2764780000, 0.4143180000, 0.6208780000, 0.9304200000, 1.3942900000, 2.0894100000, 3.1311000000, 4.6921300000, 7.0314200000, 10.5370000000, 15.7903000000");
        index_2("0.0195794000, 0.0276921000, 0.0391663000, 0.0553946000, 0.0783472000, 0.1108100000, 0.1567240000");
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
    cell ("pimro_starved_inv_bp_vdd") {
        leakage_power () {
            value : 0.0016634712;
            when : "!A";
        }
        leakage_power () {
            value : 0.0164405040;
            when : "A";
        }
        area : 5.0150000000;
        cell_leakage_power : 0.0090519876;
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
            capacitance : 0.0195904667;
            direction : "input";
            fall_capacitance : 0.0195794667;
            max_transition : 15.7903000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0195904667;
        }
        pin ("VBP") {
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1567240000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_23x7") {
                    index_1("0.0021557000, 0.0032304400, 0.0048409900, 0.0072544800, 0.0108712000, 0.0162912000, 0.0244132000, 0.0365845000, 0.0548239000, 0.0821567000, 0.1231160000, 0.1844970000, 0.2764780000, 0.4143180000, 0.6208780000, 0.9304200000, 1.3942900000, 2.0894100000, 3.1311000000, 4.6921300000, 7.0314200000, 10.5370000000, 15.7903000000");
                    index_2("0.0195794000, 0.0276921000, 0.0391663000, 0.0553946000, 0.0783472000, 0.1108100000, 0.1567240000");
                    values("1.0562200000, 1.3180000000, 1.6943700000, 2.2397100000, 3.0340500000, 4.1916300000, 5.8722200000", \
                           "1.0510300000, 1.3141900000, 1.6915900000, 2.2376300000, 3.0325000000, 4.1903700000, 5.8712300000", \
                           "1.0437300000, 1.3085900000, 1.6874600000, 2.2346400000, 3.0301800000, 4.1887000000, 5.8699600000", \
                           "1.0334500000, 1.3007300000, 1.6814600000, 2.2301300000, 3.0267100000, 4.1860700000, 5.8679200000", \
                           "1.0197600000, 1.2898200000, 1.6729300000, 2.2234500000, 3.0216800000, 4.1821600000, 5.8650200000", \
                           "1.0021600000, 1.2750700000, 1.6610600000, 2.2142800000, 3.0145000000, 4.1766300000, 5.8606900000", \
                           "0.9808210000, 1.2563300000, 1.6454500000, 2.2014000000, 3.0043500000, 4.1687300000, 5.8545300000", \
                           "0.9567770000, 1.2338100000, 1.6254300000, 2.1843600000, 2.9903500000, 4.1575900000, 5.8458600000", \
                           "0.9319680000, 1.2088500000, 1.6016600000, 2.1635200000, 2.9723900000, 4.1427800000, 5.8340600000", \
                           "0.9092200000, 1.1840800000, 1.5764600000, 2.1392600000, 2.9506700000, 4.1241800000, 5.8188700000", \
                           "0.8916750000, 1.1633400000, 1.5530000000, 2.1147300000, 2.9269500000, 4.1027800000, 5.8011200000", \
                           "0.8822040000, 1.1501200000, 1.5359900000, 2.0943500000, 2.9048900000, 4.0814400000, 5.7817500000", \
                           "0.8831260000, 1.1473900000, 1.5289100000, 2.0826400000, 2.8891700000, 4.0636400000, 5.7646900000", \
                           "0.8971100000, 1.1579300000, 1.5352300000, 2.0839400000, 2.8851200000, 4.0547900000, 5.7534600000", \
                           "0.9289720000, 1.1860100000, 1.5589600000, 2.1023100000, 2.8975700000, 4.0608100000, 5.7544500000", \
                           "0.9859970000, 1.2390500000, 1.6068200000, 2.1444600000, 2.9329400000, 4.0890300000, 5.7755300000", \
                           "1.0758300000, 1.3283200000, 1.6903100000, 2.2206000000, 3.0008200000, 4.1481400000, 5.8259600000", \
                           "1.1665700000, 1.4540400000, 1.8271500000, 2.3481900000, 3.1171300000, 4.2526400000, 5.9193900000", \
                           "1.2455200000, 1.5704900000, 1.9982200000, 2.5537700000, 3.3084500000, 4.4264300000, 6.0762900000", \
                           "1.3129900000, 1.6724100000, 2.1509600000, 2.7833100000, 3.6070900000, 4.7073400000, 6.3305500000", \
                           "1.3695800000, 1.7599300000, 2.2849200000, 2.9871100000, 3.9179700000, 5.1345800000, 6.7392200000", \
                           "1.4130700000, 1.8337000000, 2.4008500000, 3.1654900000, 4.1904700000, 5.5536900000, 7.3406100000", \
                           "1.4335600000, 1.8873700000, 2.4973700000, 3.3194500000, 4.4304100000, 5.9210400000, 7.9022100000");
                }
                cell_rise ("delay_23x7") {
                    index_1("0.0021557000, 0.0032304400, 0.0048409900, 0.0072544800, 0.0108712000, 0.0162912000, 0.0244132000, 0.0365845000, 0.0548239000, 0.0821567000, 0.1231160000, 0.1844970000, 0.2764780000, 0.4143180000, 0.6208780000, 0.9304200000, 1.3942900000, 2.0894100000, 3.1311000000, 4.6921300000, 7.0314200000, 10.5370000000, 15.7903000000");
                    index_2("0.0195794000, 0.0276921000, 0.0391663000, 0.0553946000, 0.0783472000, 0.1108100000, 0.1567240000");
                    values("0.0261409000, 0.0322155000, 0.0407222000, 0.0526882000, 0.0695581000, 0.0933716000, 0.1270460000", \
                           "0.0267580000, 0.0328609000, 0.0413890000, 0.0533650000, 0.0702475000, 0.0940768000, 0.1277400000", \
                           "0.0276341000, 0.0337718000, 0.0423252000, 0.0543236000, 0.0712204000, 0.0950601000, 0.1287280000", \
                           "0.0288932000, 0.0350697000, 0.0436571000, 0.0556809000, 0.0725875000, 0.0964379000, 0.1301380000", \
                           "0.0307293000, 0.0369543000, 0.0455811000, 0.0576331000, 0.0745715000, 0.0984393000, 0.1321330000", \
                           "0.0334501000, 0.0397242000, 0.0483937000, 0.0604798000, 0.0774447000, 0.1013390000, 0.1350480000", \
                           "0.0375246000, 0.0438481000, 0.0525576000, 0.0646905000, 0.0816863000, 0.1056010000, 0.1393260000", \
                           "0.0436706000, 0.0500351000, 0.0587890000, 0.0709548000, 0.0879856000, 0.1119250000, 0.1456780000", \
                           "0.0529707000, 0.0593320000, 0.0681234000, 0.0803402000, 0.0973978000, 0.1213680000, 0.1551420000", \
                           "0.0669157000, 0.0734028000, 0.0821851000, 0.0944302000, 0.1115010000, 0.1355030000, 0.1692910000", \
                           "0.0851092000, 0.0935634000, 0.1034110000, 0.1156320000, 0.1327250000, 0.1567330000, 0.1905030000", \
                           "0.1084870000, 0.1194730000, 0.1322650000, 0.1471180000, 0.1646110000, 0.1885830000, 0.2223660000", \
                           "0.1384810000, 0.1527640000, 0.1694020000, 0.1886580000, 0.2108720000, 0.2365570000, 0.2702510000", \
                           "0.1768920000, 0.1954860000, 0.2172160000, 0.2422340000, 0.2710370000, 0.3041560000, 0.3422330000", \
                           "0.2258820000, 0.2502330000, 0.2784890000, 0.3111920000, 0.3487120000, 0.3916290000, 0.4407100000", \
                           "0.2880910000, 0.3199990000, 0.3569650000, 0.3996640000, 0.4485870000, 0.5045040000, 0.5682250000", \
                           "0.3666400000, 0.4084760000, 0.4569780000, 0.5129230000, 0.5769410000, 0.6497540000, 0.7327370000", \
                           "0.4648340000, 0.5198570000, 0.5838520000, 0.6570610000, 0.7409030000, 0.8363100000, 0.9444650000", \
                           "0.5870190000, 0.6592960000, 0.7430290000, 0.8395320000, 0.9496190000, 1.0748500000, 1.2162400000", \
                           "0.7378830000, 0.8322060000, 0.9419180000, 1.0686500000, 1.2133900000, 1.3775000000, 1.5632500000", \
                           "0.9228350000, 1.0453500000, 1.1887700000, 1.3542000000, 1.5445400000, 1.7599200000, 2.0039300000", \
                           "1.1495200000, 1.3072400000, 1.4927800000, 1.7083400000, 1.9567400000, 2.2397400000, 2.5597600000", \
                           "1.4267300000, 1.6270800000, 1.8652800000, 2.1437200000, 2.4659800000, 2.8352500000, 3.2554400000");
                }
                fall_transition ("delay_23x7") {
                    index_1("0.0021557000, 0.0032304400, 0.0048409900, 0.0072544800, 0.0108712000, 0.0162912000, 0.0244132000, 0.0365845000, 0.0548239000, 0.0821567000, 0.1231160000, 0.1844970000, 0.2764780000, 0.4143180000, 0.6208780000, 0.9304200000, 1.3942900000, 2.0894100000, 3.1311000000, 4.6921300000, 7.0314200000, 10.5370000000, 15.7903000000");
                    index_2("0.0195794000, 0.0276921000, 0.0391663000, 0.0553946000, 0.0783472000, 0.1108100000, 0.1567240000");
                    values("1.1645700000, 1.5327400000, 2.0683500000, 2.8490000000, 3.9779400000, 5.5984700000, 7.8974600000", \
                           "1.1640300000, 1.5321900000, 2.0681600000, 2.8488400000, 3.9788500000, 5.6000000000, 7.8952600000", \
                           "1.1632600000, 1.5312700000, 2.0678100000, 2.8482700000, 3.9774800000, 5.5980400000, 7.8961600000", \
                           "1.1621900000, 1.5304100000, 2.0667200000, 2.8474300000, 3.9779400000, 5.5979900000, 7.8949900000", \
                           "1.1605300000, 1.5292900000, 2.0653800000, 2.8466900000, 3.9778000000, 5.5990500000, 7.8977600000", \
                           "1.1585000000, 1.5270600000, 2.0638600000, 2.8450600000, 3.9752400000, 5.5961500000, 7.8958200000", \
                           "1.1562600000, 1.5245300000, 2.0614500000, 2.8430800000, 3.9736400000, 5.5974600000, 7.8953700000", \
                           "1.1533800000, 1.5216600000, 2.0582400000, 2.8403600000, 3.9726300000, 5.5939800000, 7.8933100000", \
                           "1.1498200000, 1.5179300000, 2.0543800000, 2.8363400000, 3.9680300000, 5.5929200000, 7.8934100000", \
                           "1.1468000000, 1.5137000000, 2.0497700000, 2.8308100000, 3.9642900000, 5.5884200000, 7.8888400000", \
                           "1.1433100000, 1.5097900000, 2.0449700000, 2.8255300000, 3.9586800000, 5.5835700000, 7.8878300000", \
                           "1.1401400000, 1.5052700000, 2.0396100000, 2.8200800000, 3.9536600000, 5.5780500000, 7.8805200000", \
                           "1.1366000000, 1.5008700000, 2.0341000000, 2.8136700000, 3.9468800000, 5.5719800000, 7.8763700000", \
                           "1.1328900000, 1.4962800000, 2.0278700000, 2.8062600000, 3.9370000000, 5.5646000000, 7.8710000000", \
                           "1.1290500000, 1.4900200000, 2.0206400000, 2.7977000000, 3.9281000000, 5.5557400000, 7.8642200000", \
                           "1.1513400000, 1.4924700000, 2.0106900000, 2.7865300000, 3.9157100000, 5.5429200000, 7.8535900000", \
                           "1.2162900000, 1.5373900000, 2.0268200000, 2.7740100000, 3.8990900000, 5.5253200000, 7.8385000000", \
                           "1.3308900000, 1.6419500000, 2.1040600000, 2.8106800000, 3.8871500000, 5.4997300000, 7.8146400000", \
                           "1.3965900000, 1.7909400000, 2.2631700000, 2.9340600000, 3.9540500000, 5.4937600000, 7.7741800000", \
                           "1.4870300000, 1.8876600000, 2.4409100000, 3.1656200000, 4.1459400000, 5.6052400000, 7.7845100000", \
                           "1.6362600000, 2.0449300000, 2.6142700000, 3.4003300000, 4.4737300000, 5.8948900000, 7.9704700000", \
                           "1.8518600000, 2.2740600000, 2.8604100000, 3.6750100000, 4.7986900000, 6.3510300000, 8.4006700000", \
                           "2.1594700000, 2.5927900000, 3.1997600000, 4.0442100000, 5.2122100000, 6.8167500000, 9.0220800000");
                }
                rise_transition ("delay_23x7") {
                    index_1("0.0021557000, 0.0032304400, 0.0048409900, 0.0072544800, 0.0108712000, 0.0162912000, 0.0244132000, 0.0365845000, 0.0548239000, 0.0821567000, 0.1231160000, 0.1844970000, 0.2764780000, 0.4143180000, 0.6208780000, 0.9304200000, 1.3942900000, 2.0894100000, 3.1311000000, 4.6921300000, 7.0314200000, 10.5370000000, 15.7903000000");
                    index_2("0.0195794000, 0.0276921000, 0.0391663000, 0.0553946000, 0.0783472000, 0.1108100000, 0.1567240000");
                    values("0.0255632000, 0.0339509000, 0.0458105000, 0.0625982000, 0.0863322000, 0.1198550000, 0.1673430000", \
                           "0.0255644000, 0.0339442000, 0.0458208000, 0.0625977000, 0.0862980000, 0.1198770000, 0.1673430000", \
                           "0.0255641000, 0.0339442000, 0.0458180000, 0.0625984000, 0.0863251000, 0.1198970000, 0.1672810000", \
                           "0.0255639000, 0.0339504000, 0.0458134000, 0.0625893000, 0.0863220000, 0.1198460000, 0.1673350000", \
                           "0.0255580000, 0.0339570000, 0.0458215000, 0.0626036000, 0.0863073000, 0.1198730000, 0.1672870000", \
                           "0.0255738000, 0.0339570000, 0.0458235000, 0.0626020000, 0.0863079000, 0.1198970000, 0.1673290000", \
                           "0.0255737000, 0.0339546000, 0.0458138000, 0.0625970000, 0.0863027000, 0.1198800000, 0.1673010000", \
                           "0.0255772000, 0.0339671000, 0.0458203000, 0.0625753000, 0.0863144000, 0.1198810000, 0.1673320000", \
                           "0.0264016000, 0.0341227000, 0.0458373000, 0.0626044000, 0.0863013000, 0.1198840000, 0.1673480000", \
                           "0.0300568000, 0.0366192000, 0.0470074000, 0.0627745000, 0.0863398000, 0.1198560000, 0.1673040000", \
                           "0.0384310000, 0.0433792000, 0.0519329000, 0.0658953000, 0.0874074000, 0.1198810000, 0.1673140000", \
                           "0.0502469000, 0.0562871000, 0.0635237000, 0.0747894000, 0.0934764000, 0.1228340000, 0.1678300000", \
                           "0.0668775000, 0.0740499000, 0.0829106000, 0.0938357000, 0.1085850000, 0.1337780000, 0.1739620000", \
                           "0.0901445000, 0.0988165000, 0.1094800000, 0.1225320000, 0.1384390000, 0.1588220000, 0.1924810000", \
                           "0.1224910000, 0.1333970000, 0.1463050000, 0.1621080000, 0.1810640000, 0.2042410000, 0.2328570000", \
                           "0.1672090000, 0.1812730000, 0.1973940000, 0.2167250000, 0.2399300000, 0.2677650000, 0.3013140000", \
                           "0.2299410000, 0.2474600000, 0.2681590000, 0.2925540000, 0.3213250000, 0.3550020000, 0.3955080000", \
                           "0.3156730000, 0.3390240000, 0.3661560000, 0.3969670000, 0.4331280000, 0.4754330000, 0.5250250000", \
                           "0.4331830000, 0.4650250000, 0.5007850000, 0.5412130000, 0.5875500000, 0.6414730000, 0.7031870000", \
                           "0.5933970000, 0.6367350000, 0.6849840000, 0.7397590000, 0.8007690000, 0.8694150000, 0.9479950000", \
                           "0.8113840000, 0.8699650000, 0.9377470000, 1.0114900000, 1.0932200000, 1.1834800000, 1.2857900000", \
                           "1.1096300000, 1.1888100000, 1.2793000000, 1.3811600000, 1.4933300000, 1.6152700000, 1.7508200000", \
                           "1.5192600000, 1.6245200000, 1.7461200000, 1.8818000000, 2.0361700000, 2.2051200000, 2.3864500000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
