/* Written by pimro from its own ngspice runs (pimro library, run library-20261221T091151-2678). */
library ("pimro_starved_inv_bp_vdd__tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 5.7604000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("delay_21x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0021198000, 0.0031477700, 0.0046742400, 0.0069409400, 0.0103069000, 0.0153050000, 0.0227270000, 0.0337482000, 0.0501139000, 0.0744159000, 0.1105030000, 0.1640900000, 0.2436630000, 0.3618240000, 0.5372860000, 0.7978350000, 1.1847300000, 1.7592600000, 2.6123800000, 3.8792200000, 5.7604000000");
        index_2("0.0206257000, 0.0291709000, 0.0412562000, 0.0583485000, 0.0825220000, 0.1167100000, 0.1650640000");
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
    cell ("pimro_starved_inv_bp_vdd") {
        leakage_power () {
            value : 0.0026487044;
            when : "!A";
        }
        leakage_power () {
            value : 0.0388396080;
            when : "A";
        }
        area : 5.0150000000;
        cell_leakage_power : 0.0207441562;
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
            capacitance : 0.0206328889;
            direction : "input";
            fall_capacitance : 0.0206257222;
            max_transition : 5.7604000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0206328889;
        }
        pin ("VBP") {
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1650640000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_21x7") {
                    index_1("0.0021198000, 0.0031477700, 0.0046742400, 0.0069409400, 0.0103069000, 0.0153050000, 0.0227270000, 0.0337482000, 0.0501139000, 0.0744159000, 0.1105030000, 0.1640900000, 0.2436630000, 0.3618240000, 0.5372860000, 0.7978350000, 1.1847300000, 1.7592600000, 2.6123800000, 3.8792200000, 5.7604000000");
                    index_2("0.0206257000, 0.0291709000, 0.0412562000, 0.0583485000, 0.0825220000, 0.1167100000, 0.1650640000");
                    values("0.4016340000, 0.4998380000, 0.6395440000, 0.8402010000, 1.1303800000, 1.5510800000, 2.1607300000", \
                           "0.3984040000, 0.4973360000, 0.6376340000, 0.8388770000, 1.1292500000, 1.5502300000, 2.1600400000", \
                           "0.3939040000, 0.4938620000, 0.6349890000, 0.8367630000, 1.1277400000, 1.5490300000, 2.1591400000", \
                           "0.3878870000, 0.4890410000, 0.6312420000, 0.8338790000, 1.1255400000, 1.5472800000, 2.1577100000", \
                           "0.3802600000, 0.4826750000, 0.6261510000, 0.8298840000, 1.1222700000, 1.5447200000, 2.1557300000", \
                           "0.3711750000, 0.4746560000, 0.6194310000, 0.8243310000, 1.1179400000, 1.5412800000, 2.1529800000", \
                           "0.3610850000, 0.4652070000, 0.6109540000, 0.8173050000, 1.1120700000, 1.5366300000, 2.1491600000", \
                           "0.3509790000, 0.4550250000, 0.6013310000, 0.8087050000, 1.1047000000, 1.5305600000, 2.1442300000", \
                           "0.3423050000, 0.4454020000, 0.5914430000, 0.7991800000, 1.0962300000, 1.5232100000, 2.1382700000", \
                           "0.3361940000, 0.4377600000, 0.5826510000, 0.7898450000, 1.0871500000, 1.5150700000, 2.1315100000", \
                           "0.3339330000, 0.4336770000, 0.5766950000, 0.7823370000, 1.0788100000, 1.5067600000, 2.1240000000", \
                           "0.3365450000, 0.4343610000, 0.5751320000, 0.7785160000, 1.0730600000, 1.4998500000, 2.1169300000", \
                           "0.3453770000, 0.4413290000, 0.5798250000, 0.7804290000, 1.0721700000, 1.4964500000, 2.1118900000", \
                           "0.3624420000, 0.4565390000, 0.5926670000, 0.7904990000, 1.0787900000, 1.4995500000, 2.1119400000", \
                           "0.3864700000, 0.4837740000, 0.6174310000, 0.8119660000, 1.0963500000, 1.5126100000, 2.1205800000", \
                           "0.4120310000, 0.5175070000, 0.6594310000, 0.8506240000, 1.1302200000, 1.5409600000, 2.1430000000", \
                           "0.4385840000, 0.5528390000, 0.7064990000, 0.9116830000, 1.1892500000, 1.5925900000, 2.1865500000", \
                           "0.4690820000, 0.5905950000, 0.7559880000, 0.9793640000, 1.2782200000, 1.6808600000, 2.2633600000", \
                           "0.5087630000, 0.6359120000, 0.8106610000, 1.0495800000, 1.3739400000, 1.8090200000, 2.3932700000", \
                           "0.5617900000, 0.6954380000, 0.8779380000, 1.1291100000, 1.4738200000, 1.9434200000, 2.5757100000", \
                           "0.6312720000, 0.7739130000, 0.9661270000, 1.2284400000, 1.5893100000, 2.0854700000, 2.7632800000");
                }
                cell_rise ("delay_21x7") {
                    index_1("0.0021198000, 0.0031477700, 0.0046742400, 0.0069409400, 0.0103069000, 0.0153050000, 0.0227270000, 0.0337482000, 0.0501139000, 0.0744159000, 0.1105030000, 0.1640900000, 0.2436630000, 0.3618240000, 0.5372860000, 0.7978350000, 1.1847300000, 1.7592600000, 2.6123800000, 3.8792200000, 5.7604000000");
                    index_2("0.0206257000, 0.0291709000, 0.0412562000, 0.0583485000, 0.0825220000, 0.1167100000, 0.1650640000");
                    values("0.0188601000, 0.0232164000, 0.0293018000, 0.0378339000, 0.0498714000, 0.0668361000, 0.0908298000", \
                           "0.0193397000, 0.0237250000, 0.0298249000, 0.0383851000, 0.0504119000, 0.0674084000, 0.0914091000", \
                           "0.0200153000, 0.0244331000, 0.0305597000, 0.0391357000, 0.0511820000, 0.0681908000, 0.0921969000", \
                           "0.0209911000, 0.0254418000, 0.0316029000, 0.0402007000, 0.0522673000, 0.0692820000, 0.0933071000", \
                           "0.0224254000, 0.0269094000, 0.0331021000, 0.0417189000, 0.0538257000, 0.0708412000, 0.0948705000", \
                           "0.0245675000, 0.0290742000, 0.0352978000, 0.0439480000, 0.0560757000, 0.0731215000, 0.0971554000", \
                           "0.0277809000, 0.0323102000, 0.0385482000, 0.0472341000, 0.0593820000, 0.0764577000, 0.1005060000", \
                           "0.0326279000, 0.0371481000, 0.0434028000, 0.0521094000, 0.0642787000, 0.0813633000, 0.1054500000", \
                           "0.0397001000, 0.0444242000, 0.0506712000, 0.0593825000, 0.0715640000, 0.0886810000, 0.1127780000", \
                           "0.0482587000, 0.0543267000, 0.0615215000, 0.0702456000, 0.0824416000, 0.0995545000, 0.1236650000", \
                           "0.0586217000, 0.0662790000, 0.0753482000, 0.0860254000, 0.0986645000, 0.1157700000, 0.1398580000", \
                           "0.0710096000, 0.0807119000, 0.0921963000, 0.1056610000, 0.1214520000, 0.1399570000, 0.1640220000", \
                           "0.0856797000, 0.0979398000, 0.1124920000, 0.1295510000, 0.1495040000, 0.1727470000, 0.1999630000", \
                           "0.1028760000, 0.1183380000, 0.1366620000, 0.1582900000, 0.1835500000, 0.2129530000, 0.2471170000", \
                           "0.1228340000, 0.1421970000, 0.1652380000, 0.1925210000, 0.2245110000, 0.2617160000, 0.3048840000", \
                           "0.1456910000, 0.1698180000, 0.1987260000, 0.2329400000, 0.2732160000, 0.3203170000, 0.3749510000", \
                           "0.1711890000, 0.2013120000, 0.2373690000, 0.2801840000, 0.3307620000, 0.3899860000, 0.4590710000", \
                           "0.1985640000, 0.2361860000, 0.2813190000, 0.3347290000, 0.3978460000, 0.4720820000, 0.5589520000", \
                           "0.2261020000, 0.2730600000, 0.3292910000, 0.3961000000, 0.4749370000, 0.5676620000, 0.6764820000", \
                           "0.2507590000, 0.3092780000, 0.3794140000, 0.4630400000, 0.5613670000, 0.6772170000, 0.8130870000", \
                           "0.2675880000, 0.3400990000, 0.4274600000, 0.5315190000, 0.6544690000, 0.7994800000, 0.9692630000");
                }
                fall_transition ("delay_21x7") {
                    index_1("0.0021198000, 0.0031477700, 0.0046742400, 0.0069409400, 0.0103069000, 0.0153050000, 0.0227270000, 0.0337482000, 0.0501139000, 0.0744159000, 0.1105030000, 0.1640900000, 0.2436630000, 0.3618240000, 0.5372860000, 0.7978350000, 1.1847300000, 1.7592600000, 2.6123800000, 3.8792200000, 5.7604000000");
                    index_2("0.0206257000, 0.0291709000, 0.0412562000, 0.0583485000, 0.0825220000, 0.1167100000, 0.1650640000");
                    values("0.4328790000, 0.5674040000, 0.7620620000, 1.0446000000, 1.4539600000, 2.0420300000, 2.8814300000", \
                           "0.4326130000, 0.5670210000, 0.7617660000, 1.0446000000, 1.4536600000, 2.0426100000, 2.8815100000", \
                           "0.4322030000, 0.5668200000, 0.7614550000, 1.0442000000, 1.4534100000, 2.0424400000, 2.8805100000", \
                           "0.4317430000, 0.5662070000, 0.7610410000, 1.0437700000, 1.4529500000, 2.0420200000, 2.8816300000", \
                           "0.4311000000, 0.5655640000, 0.7604510000, 1.0432900000, 1.4526500000, 2.0417800000, 2.8809600000", \
                           "0.4302470000, 0.5648280000, 0.7598210000, 1.0424500000, 1.4520900000, 2.0411100000, 2.8807600000", \
                           "0.4293460000, 0.5637860000, 0.7584930000, 1.0416000000, 1.4511200000, 2.0397900000, 2.8800800000", \
                           "0.4283060000, 0.5624440000, 0.7572130000, 1.0401200000, 1.4498000000, 2.0389100000, 2.8793800000", \
                           "0.4271010000, 0.5611730000, 0.7556660000, 1.0381700000, 1.4477200000, 2.0380900000, 2.8783300000", \
                           "0.4261280000, 0.5597000000, 0.7539110000, 1.0364400000, 1.4459800000, 2.0356400000, 2.8757700000", \
                           "0.4249730000, 0.5583900000, 0.7522210000, 1.0340700000, 1.4435300000, 2.0340900000, 2.8749500000", \
                           "0.4237770000, 0.5568400000, 0.7500040000, 1.0316000000, 1.4404600000, 2.0302600000, 2.8724100000", \
                           "0.4236220000, 0.5548710000, 0.7477840000, 1.0287400000, 1.4372400000, 2.0269900000, 2.8694500000", \
                           "0.4333200000, 0.5579190000, 0.7450160000, 1.0248700000, 1.4331300000, 2.0223700000, 2.8645300000", \
                           "0.4557850000, 0.5752250000, 0.7541760000, 1.0229200000, 1.4270000000, 2.0164700000, 2.8587400000", \
                           "0.4903530000, 0.6090730000, 0.7819700000, 1.0395400000, 1.4271800000, 2.0068400000, 2.8493400000", \
                           "0.4989510000, 0.6455130000, 0.8301360000, 1.0821500000, 1.4545100000, 2.0115800000, 2.8369800000", \
                           "0.5217160000, 0.6683870000, 0.8730960000, 1.1496800000, 1.5170400000, 2.0536300000, 2.8483200000", \
                           "0.5659990000, 0.7116250000, 0.9176260000, 1.2065300000, 1.6103100000, 2.1440000000, 2.9130800000", \
                           "0.6426950000, 0.7843890000, 0.9889870000, 1.2803300000, 1.6907600000, 2.2661900000, 3.0408500000", \
                           "0.7645020000, 0.9026210000, 1.1028800000, 1.3913600000, 1.8042800000, 2.3879900000, 3.2050200000");
                }
                rise_transition ("delay_21x7") {
                    index_1("0.0021198000, 0.0031477700, 0.0046742400, 0.0069409400, 0.0103069000, 0.0153050000, 0.0227270000, 0.0337482000, 0.0501139000, 0.0744159000, 0.1105030000, 0.1640900000, 0.2436630000, 0.3618240000, 0.5372860000, 0.7978350000, 1.1847300000, 1.7592600000, 2.6123800000, 3.8792200000, 5.7604000000");
                    index_2("0.0206257000, 0.0291709000, 0.0412562000, 0.0583485000, 0.0825220000, 0.1167100000, 0.1650640000");
                    values("0.0185676000, 0.0246564000, 0.0332512000, 0.0454298000, 0.0626366000, 0.0869679000, 0.1213430000", \
                           "0.0185628000, 0.0246549000, 0.0332631000, 0.0454290000, 0.0626364000, 0.0869664000, 0.1213770000", \
                           "0.0185606000, 0.0246524000, 0.0332620000, 0.0454219000, 0.0626349000, 0.0869680000, 0.1213650000", \
                           "0.0185604000, 0.0246509000, 0.0332552000, 0.0454318000, 0.0626338000, 0.0869645000, 0.1213740000", \
                           "0.0185670000, 0.0246509000, 0.0332574000, 0.0454297000, 0.0626351000, 0.0869482000, 0.1213490000", \
                           "0.0185656000, 0.0246544000, 0.0332578000, 0.0454293000, 0.0626389000, 0.0869684000, 0.1213500000", \
                           "0.0185657000, 0.0246514000, 0.0332633000, 0.0454312000, 0.0626155000, 0.0869623000, 0.1213530000", \
                           "0.0193658000, 0.0248871000, 0.0332581000, 0.0454298000, 0.0626346000, 0.0869585000, 0.1213770000", \
                           "0.0220760000, 0.0268531000, 0.0342947000, 0.0456346000, 0.0626235000, 0.0869672000, 0.1213790000", \
                           "0.0277539000, 0.0315399000, 0.0378843000, 0.0479891000, 0.0635522000, 0.0869688000, 0.1213730000", \
                           "0.0348854000, 0.0397951000, 0.0457262000, 0.0542006000, 0.0678387000, 0.0892167000, 0.1217540000", \
                           "0.0447698000, 0.0506143000, 0.0577075000, 0.0665756000, 0.0779322000, 0.0965763000, 0.1261230000", \
                           "0.0579941000, 0.0650491000, 0.0735858000, 0.0841203000, 0.0967063000, 0.1127590000, 0.1384170000", \
                           "0.0755675000, 0.0843523000, 0.0948080000, 0.1074310000, 0.1223720000, 0.1408980000, 0.1636160000", \
                           "0.0988674000, 0.1099610000, 0.1230650000, 0.1385900000, 0.1569420000, 0.1788300000, 0.2053640000", \
                           "0.1300570000, 0.1438430000, 0.1602120000, 0.1796990000, 0.2022180000, 0.2292460000, 0.2607820000", \
                           "0.1721640000, 0.1893100000, 0.2098890000, 0.2339780000, 0.2623160000, 0.2957150000, 0.3344400000", \
                           "0.2293410000, 0.2507880000, 0.2762920000, 0.3063190000, 0.3413950000, 0.3832640000, 0.4312930000", \
                           "0.3071860000, 0.3339620000, 0.3658760000, 0.4034410000, 0.4470700000, 0.4986980000, 0.5593550000", \
                           "0.4141330000, 0.4478110000, 0.4876460000, 0.5346630000, 0.5896060000, 0.6536440000, 0.7291680000", \
                           "0.5622680000, 0.6040140000, 0.6538170000, 0.7130040000, 0.7820370000, 0.8621550000, 0.9556760000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
