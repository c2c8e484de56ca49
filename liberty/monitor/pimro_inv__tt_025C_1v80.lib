/* Written by pimro from its own ngspice runs (pimro library, run library-20261221T091151-2678). */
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
    lu_table_template ("delay_17x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0023933000, 0.0035794400, 0.0053534500, 0.0080066800, 0.0119749000, 0.0179097000, 0.0267860000, 0.0400614000, 0.0599162000, 0.0896113000, 0.1340240000, 0.2004470000, 0.2997900000, 0.4483700000, 0.6705860000, 1.0029400000, 1.5000000000");
        index_2("0.0159508000, 0.0233569000, 0.0342016000, 0.0500814000, 0.0733343000, 0.1073830000, 0.1572420000");
    }
    lu_table_template ("driver_waveform_17x16") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("0.0023933000, 0.0035794400, 0.0053534500, 0.0080066800, 0.0119749000, 0.0179097000, 0.0267860000, 0.0400614000, 0.0599162000, 0.0896113000, 0.1340240000, 0.2004470000, 0.2997900000, 0.4483700000, 0.6705860000, 1.0029400000, 1.5000000000");
        index_2("0.000000e+00, 0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.3000000000, 0.4000000000, 0.5000000000, 0.6000000000, 0.7000000000, 0.8000000000, 0.9000000000, 0.9500000000, 0.9800000000, 1.0000000000");
    }
    normalized_driver_waveform ("driver_waveform_17x16") {
        index_1("0.0023933000, 0.0035794400, 0.0053534500, 0.0080066800, 0.0119749000, 0.0179097000, 0.0267860000, 0.0400614000, 0.0599162000, 0.0896113000, 0.1340240000, 0.2004470000, 0.2997900000, 0.4483700000, 0.6705860000, 1.0029400000, 1.5000000000");
        index_2("0.000000e+00, 0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.3000000000, 0.4000000000, 0.5000000000, 0.6000000000, 0.7000000000, 0.8000000000, 0.9000000000, 0.9500000000, 0.9800000000, 1.0000000000");
        values("0.000000e+00, 2.393300e-05, 7.419230e-05, 0.0002106104, 0.0004236141, 0.0008113287, 0.0011751103, 0.0015341053, 0.0018978869, 0.0022808149, 0.0027020357, 0.0032046287, 0.0040039909, 0.0049278047, 0.0064906296, 0.0081539731", \
               "0.000000e+00, 3.579440e-05, 0.0001109626, 0.0003149907, 0.0006335609, 0.0012134302, 0.0017575050, 0.0022944210, 0.0028384959, 0.0034112063, 0.0040411878, 0.0047928702, 0.0059884031, 0.0073700670, 0.0097074413, 0.0121951521", \
               "0.000000e+00, 5.353450e-05, 0.0001659570, 0.0004711036, 0.0009475606, 0.0018148196, 0.0026285439, 0.0034315615, 0.0042452859, 0.0051018378, 0.0060440451, 0.0071682696, 0.0089563219, 0.0110227536, 0.0145185564, 0.0182392042", \
               "0.000000e+00, 8.006680e-05, 0.0002482071, 0.0007045878, 0.0014171824, 0.0027142645, 0.0039312799, 0.0051322819, 0.0063492972, 0.0076303660, 0.0090395417, 0.0107209445, 0.0133951756, 0.0164857541, 0.0217141162, 0.0272787588", \
               "0.000000e+00, 0.0001197490, 0.0003712219, 0.0010537912, 0.0021195573, 0.0040594911, 0.0058796759, 0.0076759109, 0.0094960957, 0.0114120797, 0.0135196621, 0.0160343911, 0.0200340077, 0.0246563191, 0.0324759288, 0.0407984843", \
               "0.000000e+00, 0.0001790970, 0.0005552007, 0.0015760536, 0.0031700169, 0.0060713883, 0.0087936627, 0.0114801177, 0.0142023921, 0.0170679441, 0.0202200513, 0.0239810883, 0.0299629281, 0.0368760723, 0.0485711064, 0.0610183479", \
               "0.000000e+00, 0.0002678600, 0.0008303660, 0.0023571680, 0.0047411220, 0.0090804540, 0.0131519260, 0.0171698260, 0.0212412980, 0.0255270580, 0.0302413940, 0.0358664540, 0.0448129780, 0.0551523740, 0.0726436320, 0.0912599020", \
               "0.000000e+00, 0.0004006140, 0.0012419034, 0.0035254032, 0.0070908678, 0.0135808146, 0.0196701474, 0.0256793574, 0.0317686902, 0.0381785142, 0.0452293206, 0.0536422146, 0.0670227222, 0.0824864226, 0.1086465168, 0.1364891898", \
               "0.000000e+00, 0.0005991620, 0.0018574022, 0.0052726256, 0.0106051674, 0.0203115918, 0.0294188542, 0.0384062842, 0.0475135466, 0.0571001386, 0.0676453898, 0.0802277918, 0.1002398026, 0.1233674558, 0.1624927344, 0.2041344934", \
               "0.000000e+00, 0.0008961130, 0.0027779503, 0.0078857944, 0.0158612001, 0.0303782307, 0.0439991483, 0.0574408433, 0.0710617609, 0.0853995689, 0.1011711577, 0.1199895307, 0.1499197049, 0.1845096667, 0.2430258456, 0.3053056991", \
               "0.000000e+00, 0.0013402400, 0.0041547440, 0.0117941120, 0.0237222480, 0.0454341360, 0.0658057840, 0.0859093840, 0.1062810320, 0.1277248720, 0.1513130960, 0.1794581360, 0.2242221520, 0.2759554160, 0.3634730880, 0.4566197680", \
               "0.000000e+00, 0.0020044700, 0.0062138570, 0.0176393360, 0.0354791190, 0.0679515330, 0.0984194770, 0.1284865270, 0.1589544710, 0.1910259910, 0.2263046630, 0.2683985330, 0.3353478310, 0.4127203730, 0.5436122640, 0.6829229290", \
               "0.000000e+00, 0.0029979000, 0.0092934900, 0.0263815200, 0.0530628300, 0.1016288100, 0.1471968900, 0.1921653900, 0.2377334700, 0.2856998700, 0.3384629100, 0.4014188100, 0.5015486700, 0.6172676100, 0.8130304800, 1.0213845300", \
               "0.000000e+00, 0.0044837000, 0.0138994700, 0.0394565600, 0.0793614900, 0.1519974300, 0.2201496700, 0.2874051700, 0.3555574100, 0.4272966100, 0.5062097300, 0.6003674300, 0.7501230100, 0.9231938300, 1.2159794400, 1.5275965900", \
               "0.000000e+00, 0.0067058600, 0.0207881660, 0.0590115680, 0.1186937220, 0.2273286540, 0.3292577260, 0.4298456260, 0.5317746980, 0.6390684580, 0.7570915940, 0.8979146540, 1.1218903780, 1.3807365740, 1.8186292320, 2.2846865020", \
               "0.000000e+00, 0.0100294000, 0.0310911400, 0.0882587200, 0.1775203800, 0.3399966600, 0.4924435400, 0.6428845400, 0.7953314200, 0.9558018200, 1.1323192600, 1.3429366600, 1.6779186200, 2.0650534600, 2.7199732800, 3.4170165800", \
               "0.000000e+00, 0.0150000000, 0.0465000000, 0.1320000000, 0.2655000000, 0.5085000000, 0.7365000000, 0.9615000000, 1.1895000000, 1.4295000000, 1.6935000000, 2.0085000000, 2.5095000000, 3.0885000000, 4.0680000000, 5.1105000000");
    }
    voltage_map("VGND", 0.000000e+00);
    voltage_map("VNB", 0.000000e+00);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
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
            capacitance : 0.0196552222;
            direction : "input";
            fall_capacitance : 0.0159508889;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0196552222;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1572420000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_17x7") {
                    index_1("0.0023933000, 0.0035794400, 0.0053534500, 0.0080066800, 0.0119749000, 0.0179097000, 0.0267860000, 0.0400614000, 0.0599162000, 0.0896113000, 0.1340240000, 0.2004470000, 0.2997900000, 0.4483700000, 0.6705860000, 1.0029400000, 1.5000000000");
                    index_2("0.0159508000, 0.0233569000, 0.0342016000, 0.0500814000, 0.0733343000, 0.1073830000, 0.1572420000");
                    values("0.0182754000, 0.0222144000, 0.0278559000, 0.0360272000, 0.0479217000, 0.0653008000, 0.0907075000", \
                           "0.0187359000, 0.0227178000, 0.0283994000, 0.0365961000, 0.0485187000, 0.0659055000, 0.0913183000", \
                           "0.0194586000, 0.0234898000, 0.0292182000, 0.0374567000, 0.0494019000, 0.0668010000, 0.0922376000", \
                           "0.0205958000, 0.0246794000, 0.0304596000, 0.0387472000, 0.0507322000, 0.0681638000, 0.0936178000", \
                           "0.0221347000, 0.0264296000, 0.0323546000, 0.0406932000, 0.0527284000, 0.0702037000, 0.0956737000", \
                           "0.0242133000, 0.0287381000, 0.0349810000, 0.0436188000, 0.0557375000, 0.0732594000, 0.0987761000", \
                           "0.0270023000, 0.0318781000, 0.0384456000, 0.0475317000, 0.0601503000, 0.0778508000, 0.1034190000", \
                           "0.0305587000, 0.0359687000, 0.0430976000, 0.0527397000, 0.0659825000, 0.0844538000, 0.1103830000", \
                           "0.0347919000, 0.0409804000, 0.0490917000, 0.0596130000, 0.0737939000, 0.0931375000, 0.1202140000", \
                           "0.0397514000, 0.0470154000, 0.0562607000, 0.0683591000, 0.0839550000, 0.1047820000, 0.1331440000", \
                           "0.0451885000, 0.0538264000, 0.0648543000, 0.0787583000, 0.0966997000, 0.1198590000, 0.1504540000", \
                           "0.0507407000, 0.0612461000, 0.0744314000, 0.0910743000, 0.1119110000, 0.1384700000, 0.1728270000", \
                           "0.0559579000, 0.0687022000, 0.0847585000, 0.1047400000, 0.1296500000, 0.1607550000, 0.2001010000", \
                           "0.0602179000, 0.0755754000, 0.0949356000, 0.1192300000, 0.1493230000, 0.1865520000, 0.2328860000", \
                           "0.0622590000, 0.0808186000, 0.1042560000, 0.1334650000, 0.1699420000, 0.2149480000, 0.2703620000", \
                           "0.0602193000, 0.0826401000, 0.1109110000, 0.1462170000, 0.1900360000, 0.2445600000, 0.3117680000", \
                           "0.0513564000, 0.0782741000, 0.1122800000, 0.1549380000, 0.2078630000, 0.2733530000, 0.3545450000");
                }
                cell_rise ("delay_17x7") {
                    index_1("0.0023933000, 0.0035794400, 0.0053534500, 0.0080066800, 0.0119749000, 0.0179097000, 0.0267860000, 0.0400614000, 0.0599162000, 0.0896113000, 0.1340240000, 0.2004470000, 0.2997900000, 0.4483700000, 0.6705860000, 1.0029400000, 1.5000000000");
                    index_2("0.0159508000, 0.0233569000, 0.0342016000, 0.0500814000, 0.0733343000, 0.1073830000, 0.1572420000");
                    values("0.0164172000, 0.0202454000, 0.0257383000, 0.0336910000, 0.0452746000, 0.0622160000, 0.0869500000", \
                           "0.0170694000, 0.0209233000, 0.0264457000, 0.0344219000, 0.0460157000, 0.0629700000, 0.0876828000", \
                           "0.0180890000, 0.0219698000, 0.0275211000, 0.0355208000, 0.0471492000, 0.0640755000, 0.0888616000", \
                           "0.0196249000, 0.0235696000, 0.0291383000, 0.0371679000, 0.0488250000, 0.0657626000, 0.0905437000", \
                           "0.0216555000, 0.0258386000, 0.0316077000, 0.0396677000, 0.0513431000, 0.0683055000, 0.0931316000", \
                           "0.0244482000, 0.0288497000, 0.0349498000, 0.0433696000, 0.0551256000, 0.0721574000, 0.0969568000", \
                           "0.0282339000, 0.0330276000, 0.0394333000, 0.0483341000, 0.0606622000, 0.0778834000, 0.1027020000", \
                           "0.0332758000, 0.0385358000, 0.0455796000, 0.0550199000, 0.0680458000, 0.0861285000, 0.1113610000", \
                           "0.0395113000, 0.0457479000, 0.0537294000, 0.0640826000, 0.0780243000, 0.0970901000, 0.1236190000", \
                           "0.0475494000, 0.0547441000, 0.0641079000, 0.0760913000, 0.0913977000, 0.1119810000, 0.1399130000", \
                           "0.0573517000, 0.0662385000, 0.0772159000, 0.0911953000, 0.1090790000, 0.1317540000, 0.1620870000", \
                           "0.0694782000, 0.0802525000, 0.0937811000, 0.1104250000, 0.1312180000, 0.1578270000, 0.1914160000", \
                           "0.0844425000, 0.0976448000, 0.1140180000, 0.1344170000, 0.1594620000, 0.1903940000, 0.2298830000", \
                           "0.1029840000, 0.1190900000, 0.1392160000, 0.1639400000, 0.1945180000, 0.2319800000, 0.2779290000", \
                           "0.1265570000, 0.1458690000, 0.1703220000, 0.2006270000, 0.2377600000, 0.2834100000, 0.3392710000", \
                           "0.1573380000, 0.1800950000, 0.2092500000, 0.2459910000, 0.2914980000, 0.3469940000, 0.4149770000", \
                           "0.1978530000, 0.2248970000, 0.2593160000, 0.3030540000, 0.3579570000, 0.4258640000, 0.5086870000");
                }
                fall_transition ("delay_17x7") {
                    index_1("0.0023933000, 0.0035794400, 0.0053534500, 0.0080066800, 0.0119749000, 0.0179097000, 0.0267860000, 0.0400614000, 0.0599162000, 0.0896113000, 0.1340240000, 0.2004470000, 0.2997900000, 0.4483700000, 0.6705860000, 1.0029400000, 1.5000000000");
                    index_2("0.0159508000, 0.0233569000, 0.0342016000, 0.0500814000, 0.0733343000, 0.1073830000, 0.1572420000");
                    values("0.0136087000, 0.0184931000, 0.0256556000, 0.0361464000, 0.0514933000, 0.0739892000, 0.1069240000", \
                           "0.0136099000, 0.0184973000, 0.0256580000, 0.0361408000, 0.0514990000, 0.0739850000, 0.1069220000", \
                           "0.0136284000, 0.0184966000, 0.0256512000, 0.0361443000, 0.0515046000, 0.0739852000, 0.1069210000", \
                           "0.0138628000, 0.0186355000, 0.0257096000, 0.0361440000, 0.0514995000, 0.0739718000, 0.1069210000", \
                           "0.0144148000, 0.0191273000, 0.0260592000, 0.0363399000, 0.0515452000, 0.0739875000, 0.1069080000", \
                           "0.0152507000, 0.0200403000, 0.0269176000, 0.0370155000, 0.0519867000, 0.0741446000, 0.1069240000", \
                           "0.0167026000, 0.0214147000, 0.0283671000, 0.0384690000, 0.0531164000, 0.0749533000, 0.1072770000", \
                           "0.0189697000, 0.0238093000, 0.0306726000, 0.0407344000, 0.0554732000, 0.0768386000, 0.1086490000", \
                           "0.0224344000, 0.0274738000, 0.0343940000, 0.0444587000, 0.0590891000, 0.0804906000, 0.1116790000", \
                           "0.0271204000, 0.0325697000, 0.0400904000, 0.0502198000, 0.0648534000, 0.0861745000, 0.1173300000", \
                           "0.0334978000, 0.0397167000, 0.0477946000, 0.0588126000, 0.0737742000, 0.0950407000, 0.1260760000", \
                           "0.0416996000, 0.0489455000, 0.0584021000, 0.0702783000, 0.0865749000, 0.1085560000, 0.1397250000", \
                           "0.0522481000, 0.0610061000, 0.0719943000, 0.0860125000, 0.1037850000, 0.1276970000, 0.1599920000", \
                           "0.0657325000, 0.0763447000, 0.0895296000, 0.1060180000, 0.1269650000, 0.1536520000, 0.1888300000", \
                           "0.0834820000, 0.0960721000, 0.1119580000, 0.1317920000, 0.1566510000, 0.1875880000, 0.2271050000", \
                           "0.1067290000, 0.1218920000, 0.1409900000, 0.1648190000, 0.1947120000, 0.2313970000, 0.2773970000", \
                           "0.1379930000, 0.1560310000, 0.1788450000, 0.2073970000, 0.2430590000, 0.2876200000, 0.3422450000");
                }
                rise_transition ("delay_17x7") {
                    index_1("0.0023933000, 0.0035794400, 0.0053534500, 0.0080066800, 0.0119749000, 0.0179097000, 0.0267860000, 0.0400614000, 0.0599162000, 0.0896113000, 0.1340240000, 0.2004470000, 0.2997900000, 0.4483700000, 0.6705860000, 1.0029400000, 1.5000000000");
                    index_2("0.0159508000, 0.0233569000, 0.0342016000, 0.0500814000, 0.0733343000, 0.1073830000, 0.1572420000");
                    values("0.0150649000, 0.0203466000, 0.0280715000, 0.0393812000, 0.0559385000, 0.0801548000, 0.1156530000", \
                           "0.0150728000, 0.0203509000, 0.0280709000, 0.0393852000, 0.0559323000, 0.0801550000, 0.1156580000", \
                           "0.0151733000, 0.0203742000, 0.0280734000, 0.0393813000, 0.0559300000, 0.0801728000, 0.1156310000", \
                           "0.0155795000, 0.0206637000, 0.0282215000, 0.0393964000, 0.0559400000, 0.0801740000, 0.1156620000", \
                           "0.0163945000, 0.0213606000, 0.0287613000, 0.0397462000, 0.0560418000, 0.0801754000, 0.1156390000", \
                           "0.0174354000, 0.0225702000, 0.0298857000, 0.0406533000, 0.0566689000, 0.0804413000, 0.1156640000", \
                           "0.0191640000, 0.0242130000, 0.0316783000, 0.0424819000, 0.0581059000, 0.0814949000, 0.1161880000", \
                           "0.0218685000, 0.0270530000, 0.0343503000, 0.0451565000, 0.0609770000, 0.0837751000, 0.1178730000", \
                           "0.0260206000, 0.0311072000, 0.0386696000, 0.0493643000, 0.0650516000, 0.0880818000, 0.1214690000", \
                           "0.0313309000, 0.0372357000, 0.0448882000, 0.0558028000, 0.0715058000, 0.0944011000, 0.1279570000", \
                           "0.0389002000, 0.0451558000, 0.0538497000, 0.0653540000, 0.0812295000, 0.1041280000, 0.1375880000", \
                           "0.0488973000, 0.0563561000, 0.0657817000, 0.0784900000, 0.0956059000, 0.1188560000, 0.1522720000", \
                           "0.0614189000, 0.0706117000, 0.0820684000, 0.0961264000, 0.1150680000, 0.1402540000, 0.1742620000", \
                           "0.0775031000, 0.0886865000, 0.1027600000, 0.1201250000, 0.1413670000, 0.1692740000, 0.2062870000", \
                           "0.0977889000, 0.1117930000, 0.1290360000, 0.1502030000, 0.1762820000, 0.2080650000, 0.2494090000", \
                           "0.1239610000, 0.1410620000, 0.1624740000, 0.1886360000, 0.2204420000, 0.2597780000, 0.3069960000", \
                           "0.1588630000, 0.1790500000, 0.2050010000, 0.2375210000, 0.2768300000, 0.3244360000, 0.3831330000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
