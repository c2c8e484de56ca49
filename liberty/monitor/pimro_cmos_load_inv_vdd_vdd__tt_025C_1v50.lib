/* Written by pimro from its own ngspice runs (pimro library, run library-20261221T091151-2678). */
library ("pimro_cmos_load_inv_vdd_vdd__tt_025C_1v50") {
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
    lu_table_template ("delay_17x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0023791000, 0.0035595300, 0.0053256500, 0.0079680600, 0.0119215000, 0.0178366000, 0.0266865000, 0.0399275000, 0.0597382000, 0.0893783000, 0.1337250000, 0.2000740000, 0.2993450000, 0.4478700000, 0.6700870000, 1.0025600000, 1.5000000000");
        index_2("0.0150673000, 0.0220507000, 0.0322708000, 0.0472276000, 0.0691166000, 0.1011510000, 0.1480320000");
    }
    lu_table_template ("driver_waveform_17x16") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("0.0023791000, 0.0035595300, 0.0053256500, 0.0079680600, 0.0119215000, 0.0178366000, 0.0266865000, 0.0399275000, 0.0597382000, 0.0893783000, 0.1337250000, 0.2000740000, 0.2993450000, 0.4478700000, 0.6700870000, 1.0025600000, 1.5000000000");
        index_2("0.000000e+00, 0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.3000000000, 0.4000000000, 0.5000000000, 0.6000000000, 0.7000000000, 0.8000000000, 0.9000000000, 0.9500000000, 0.9800000000, 1.0000000000");
    }
    normalized_driver_waveform ("driver_waveform_17x16") {
        index_1("0.0023791000, 0.0035595300, 0.0053256500, 0.0079680600, 0.0119215000, 0.0178366000, 0.0266865000, 0.0399275000, 0.0597382000, 0.0893783000, 0.1337250000, 0.2000740000, 0.2993450000, 0.4478700000, 0.6700870000, 1.0025600000, 1.5000000000");
        index_2("0.000000e+00, 0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.3000000000, 0.4000000000, 0.5000000000, 0.6000000000, 0.7000000000, 0.8000000000, 0.9000000000, 0.9500000000, 0.9800000000, 1.0000000000");
        values("0.000000e+00, 2.379100e-05, 7.375210e-05, 0.0002093608, 0.0004211007, 0.0008065149, 0.0011681381, 0.0015250031, 0.0018866263, 0.0022672823, 0.0026860039, 0.0031856149, 0.0039802343, 0.0048985669, 0.0064521192, 0.0081055937", \
               "0.000000e+00, 3.559530e-05, 0.0001103454, 0.0003132386, 0.0006300368, 0.0012066807, 0.0017477292, 0.0022816587, 0.0028227073, 0.0033922321, 0.0040187094, 0.0047662107, 0.0059550937, 0.0073290723, 0.0096534454, 0.0121273187", \
               "0.000000e+00, 5.325650e-05, 0.0001650952, 0.0004686572, 0.0009426401, 0.0018053954, 0.0026148942, 0.0034137417, 0.0042232405, 0.0050753444, 0.0060126589, 0.0071310454, 0.0089098125, 0.0109655134, 0.0144431628, 0.0181444896", \
               "0.000000e+00, 7.968060e-05, 0.0002470099, 0.0007011893, 0.0014103466, 0.0027011723, 0.0039123175, 0.0051075265, 0.0063186716, 0.0075935612, 0.0089959397, 0.0106692323, 0.0133305644, 0.0164062355, 0.0216093787, 0.0271471804", \
               "0.000000e+00, 0.0001192150, 0.0003695665, 0.0010490920, 0.0021101055, 0.0040413885, 0.0058534565, 0.0076416815, 0.0094537495, 0.0113611895, 0.0134593735, 0.0159628885, 0.0199446695, 0.0245463685, 0.0323311080, 0.0406165505", \
               "0.000000e+00, 0.0001783660, 0.0005529346, 0.0015696208, 0.0031570782, 0.0060466074, 0.0087577706, 0.0114332606, 0.0141444238, 0.0169982798, 0.0201375214, 0.0238832074, 0.0298406318, 0.0367255594, 0.0483728592, 0.0607692962", \
               "0.000000e+00, 0.0002668650, 0.0008272815, 0.0023484120, 0.0047235105, 0.0090467235, 0.0131030715, 0.0171060465, 0.0211623945, 0.0254322345, 0.0301290585, 0.0357332235, 0.0446465145, 0.0549475035, 0.0723737880, 0.0909209055", \
               "0.000000e+00, 0.0003992750, 0.0012377525, 0.0035136200, 0.0070671675, 0.0135354225, 0.0196044025, 0.0255935275, 0.0316625075, 0.0380509075, 0.0450781475, 0.0534629225, 0.0667987075, 0.0822107225, 0.1082833800, 0.1360329925", \
               "0.000000e+00, 0.0005973820, 0.0018518842, 0.0052569616, 0.0105736614, 0.0202512498, 0.0293314562, 0.0382921862, 0.0473723926, 0.0569305046, 0.0674444278, 0.0799894498, 0.0999420086, 0.1230009538, 0.1620099984, 0.2035280474", \
               "0.000000e+00, 0.0008937830, 0.0027707273, 0.0078652904, 0.0158199591, 0.0302992437, 0.0438847453, 0.0572914903, 0.0708769919, 0.0851775199, 0.1009081007, 0.1196775437, 0.1495298959, 0.1840299197, 0.2423939496, 0.3045118681", \
               "0.000000e+00, 0.0013372500, 0.0041454750, 0.0117678000, 0.0236693250, 0.0453327750, 0.0656589750, 0.0857177250, 0.1060439250, 0.1274399250, 0.1509755250, 0.1790577750, 0.2237219250, 0.2753397750, 0.3626622000, 0.4556010750", \
               "0.000000e+00, 0.0020007400, 0.0062022940, 0.0176065120, 0.0354130980, 0.0678250860, 0.0982363340, 0.1282474340, 0.1586586820, 0.1906705220, 0.2258835460, 0.2678990860, 0.3347238020, 0.4119523660, 0.5426006880, 0.6816521180", \
               "0.000000e+00, 0.0029934500, 0.0092796950, 0.0263423600, 0.0529840650, 0.1014779550, 0.1469783950, 0.1918801450, 0.2373805850, 0.2852757850, 0.3379605050, 0.4008229550, 0.5008041850, 0.6163513550, 0.8118236400, 1.0198684150", \
               "0.000000e+00, 0.0044787000, 0.0138839700, 0.0394125600, 0.0792729900, 0.1518279300, 0.2199041700, 0.2870846700, 0.3551609100, 0.4268201100, 0.5056452300, 0.5996979300, 0.7492865100, 0.9221643300, 1.2146234400, 1.5258930900", \
               "0.000000e+00, 0.0067008700, 0.0207726970, 0.0589676560, 0.1186053990, 0.2271594930, 0.3290127170, 0.4295257670, 0.5313789910, 0.6385929110, 0.7565282230, 0.8972464930, 1.1210555510, 1.3797091330, 1.8172759440, 2.2829864090", \
               "0.000000e+00, 0.0100256000, 0.0310793600, 0.0882252800, 0.1774531200, 0.3398678400, 0.4922569600, 0.6426409600, 0.7950300800, 0.9554396800, 1.1318902400, 1.3424278400, 1.6772828800, 2.0642710400, 2.7189427200, 3.4157219200", \
               "0.000000e+00, 0.0150000000, 0.0465000000, 0.1320000000, 0.2655000000, 0.5085000000, 0.7365000000, 0.9615000000, 1.1895000000, 1.4295000000, 1.6935000000, 2.0085000000, 2.5095000000, 3.0885000000, 4.0680000000, 5.1105000000");
    }
    voltage_map("VGND", 0.000000e+00);
    voltage_map("VNB", 0.000000e+00);
    voltage_map("VPB", 1.5000000000);
    voltage_map("VPWR", 1.5000000000);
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
    cell ("pimro_cmos_load_inv_vdd_vdd") {
        leakage_power () {
            value : 0.0016976020;
            when : "!A";
        }
        leakage_power () {
            value : 0.0164405505;
            when : "A";
        }
        area : 6.0700000000;
        cell_leakage_power : 0.0090690763;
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
            capacitance : 0.0185040000;
            direction : "input";
            fall_capacitance : 0.0150673333;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0185040000;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1480320000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_17x7") {
                    index_1("0.0023791000, 0.0035595300, 0.0053256500, 0.0079680600, 0.0119215000, 0.0178366000, 0.0266865000, 0.0399275000, 0.0597382000, 0.0893783000, 0.1337250000, 0.2000740000, 0.2993450000, 0.4478700000, 0.6700870000, 1.0025600000, 1.5000000000");
                    index_2("0.0150673000, 0.0220507000, 0.0322708000, 0.0472276000, 0.0691166000, 0.1011510000, 0.1480320000");
                    values("0.0220982000, 0.0266761000, 0.0332861000, 0.0428892000, 0.0568915000, 0.0773422000, 0.1072450000", \
                           "0.0227358000, 0.0273480000, 0.0339851000, 0.0436070000, 0.0576209000, 0.0780751000, 0.1079870000", \
                           "0.0237011000, 0.0283571000, 0.0350296000, 0.0446799000, 0.0587152000, 0.0791880000, 0.1091040000", \
                           "0.0251765000, 0.0298850000, 0.0366024000, 0.0462909000, 0.0603514000, 0.0808435000, 0.1107790000", \
                           "0.0273637000, 0.0322035000, 0.0389776000, 0.0487105000, 0.0628074000, 0.0833235000, 0.1132730000", \
                           "0.0302785000, 0.0354235000, 0.0425062000, 0.0523519000, 0.0664962000, 0.0870494000, 0.1170310000", \
                           "0.0342622000, 0.0397143000, 0.0472333000, 0.0575991000, 0.0720344000, 0.0926362000, 0.1226370000", \
                           "0.0395980000, 0.0455854000, 0.0535972000, 0.0645751000, 0.0797918000, 0.1010070000, 0.1310750000", \
                           "0.0466464000, 0.0533682000, 0.0621888000, 0.0740585000, 0.0901125000, 0.1124650000, 0.1436120000", \
                           "0.0554856000, 0.0633544000, 0.0735520000, 0.0866427000, 0.1041660000, 0.1277550000, 0.1605730000", \
                           "0.0668446000, 0.0760133000, 0.0878605000, 0.1031950000, 0.1227320000, 0.1485660000, 0.1832950000", \
                           "0.0808061000, 0.0920695000, 0.1062100000, 0.1239550000, 0.1468760000, 0.1760680000, 0.2140980000", \
                           "0.0979930000, 0.1117350000, 0.1290710000, 0.1505970000, 0.1772550000, 0.2113850000, 0.2548150000", \
                           "0.1185040000, 0.1358320000, 0.1571450000, 0.1835090000, 0.2161000000, 0.2560510000, 0.3067040000", \
                           "0.1422750000, 0.1642970000, 0.1912630000, 0.2240150000, 0.2639070000, 0.3128300000, 0.3725880000", \
                           "0.1690370000, 0.1970090000, 0.2313060000, 0.2727800000, 0.3226180000, 0.3825770000, 0.4558550000", \
                           "0.1974300000, 0.2334450000, 0.2770420000, 0.3297930000, 0.3930780000, 0.4683740000, 0.5582040000");
                }
                cell_rise ("delay_17x7") {
                    index_1("0.0023791000, 0.0035595300, 0.0053256500, 0.0079680600, 0.0119215000, 0.0178366000, 0.0266865000, 0.0399275000, 0.0597382000, 0.0893783000, 0.1337250000, 0.2000740000, 0.2993450000, 0.4478700000, 0.6700870000, 1.0025600000, 1.5000000000");
                    index_2("0.0150673000, 0.0220507000, 0.0322708000, 0.0472276000, 0.0691166000, 0.1011510000, 0.1480320000");
                    values("0.0253162000, 0.0308679000, 0.0387623000, 0.0500988000, 0.0664914000, 0.0902813000, 0.1249160000", \
                           "0.0261401000, 0.0317119000, 0.0396304000, 0.0509849000, 0.0673776000, 0.0911842000, 0.1258330000", \
                           "0.0274016000, 0.0329921000, 0.0409335000, 0.0523020000, 0.0687138000, 0.0925252000, 0.1271880000", \
                           "0.0293392000, 0.0349421000, 0.0428991000, 0.0542962000, 0.0707277000, 0.0945455000, 0.1292220000", \
                           "0.0323336000, 0.0379158000, 0.0458783000, 0.0572869000, 0.0737448000, 0.0975844000, 0.1322780000", \
                           "0.0364527000, 0.0423478000, 0.0504036000, 0.0618138000, 0.0782761000, 0.1021490000, 0.1368540000", \
                           "0.0419731000, 0.0482553000, 0.0568324000, 0.0686500000, 0.0851206000, 0.1089830000, 0.1437040000", \
                           "0.0496587000, 0.0562476000, 0.0653952000, 0.0779803000, 0.0952882000, 0.1193150000, 0.1540280000", \
                           "0.0599130000, 0.0672889000, 0.0771467000, 0.0904825000, 0.1089610000, 0.1343530000, 0.1695180000", \
                           "0.0738624000, 0.0820888000, 0.0930249000, 0.1077460000, 0.1273490000, 0.1544690000, 0.1917730000", \
                           "0.0917328000, 0.1017520000, 0.1145420000, 0.1308210000, 0.1526770000, 0.1816520000, 0.2214610000", \
                           "0.1152020000, 0.1270430000, 0.1424410000, 0.1620230000, 0.1865220000, 0.2188940000, 0.2617730000", \
                           "0.1461630000, 0.1606050000, 0.1787080000, 0.2021640000, 0.2318750000, 0.2687830000, 0.3166420000", \
                           "0.1856820000, 0.2040090000, 0.2268080000, 0.2547350000, 0.2901190000, 0.3349010000, 0.3903810000", \
                           "0.2365990000, 0.2595680000, 0.2884320000, 0.3239710000, 0.3669210000, 0.4200370000, 0.4871170000", \
                           "0.3021980000, 0.3313660000, 0.3674720000, 0.4123780000, 0.4670080000, 0.5325970000, 0.6121430000", \
                           "0.3854010000, 0.4230900000, 0.4696360000, 0.5260660000, 0.5949590000, 0.6783690000, 0.7776260000");
                }
                fall_transition ("delay_17x7") {
                    index_1("0.0023791000, 0.0035595300, 0.0053256500, 0.0079680600, 0.0119215000, 0.0178366000, 0.0266865000, 0.0399275000, 0.0597382000, 0.0893783000, 0.1337250000, 0.2000740000, 0.2993450000, 0.4478700000, 0.6700870000, 1.0025600000, 1.5000000000");
                    index_2("0.0150673000, 0.0220507000, 0.0322708000, 0.0472276000, 0.0691166000, 0.1011510000, 0.1480320000");
                    values("0.0175781000, 0.0234831000, 0.0321185000, 0.0447594000, 0.0632802000, 0.0903570000, 0.1299510000", \
                           "0.0175851000, 0.0234780000, 0.0321183000, 0.0447587000, 0.0632752000, 0.0903519000, 0.1299750000", \
                           "0.0175850000, 0.0234867000, 0.0321253000, 0.0447637000, 0.0632802000, 0.0903557000, 0.1299750000", \
                           "0.0176962000, 0.0235222000, 0.0321196000, 0.0447717000, 0.0632759000, 0.0903524000, 0.1299510000", \
                           "0.0181715000, 0.0238700000, 0.0323294000, 0.0448172000, 0.0632727000, 0.0903518000, 0.1299390000", \
                           "0.0191102000, 0.0247864000, 0.0330654000, 0.0453398000, 0.0635083000, 0.0903665000, 0.1299500000", \
                           "0.0204418000, 0.0262664000, 0.0346024000, 0.0466175000, 0.0644720000, 0.0909079000, 0.1300770000", \
                           "0.0226712000, 0.0283815000, 0.0368609000, 0.0491158000, 0.0666326000, 0.0925789000, 0.1310710000", \
                           "0.0260148000, 0.0320167000, 0.0404011000, 0.0526506000, 0.0704968000, 0.0961317000, 0.1338210000", \
                           "0.0311102000, 0.0372654000, 0.0459167000, 0.0583212000, 0.0760461000, 0.1019510000, 0.1395110000", \
                           "0.0378253000, 0.0447875000, 0.0541295000, 0.0667683000, 0.0848508000, 0.1106070000, 0.1483430000", \
                           "0.0475713000, 0.0550017000, 0.0652303000, 0.0791306000, 0.0975628000, 0.1240300000, 0.1617140000", \
                           "0.0607876000, 0.0694247000, 0.0805802000, 0.0956868000, 0.1162790000, 0.1434790000, 0.1818970000", \
                           "0.0787087000, 0.0889609000, 0.1020110000, 0.1187780000, 0.1408850000, 0.1712740000, 0.2113580000", \
                           "0.1041690000, 0.1158740000, 0.1309000000, 0.1506740000, 0.1758330000, 0.2085060000, 0.2526190000", \
                           "0.1403640000, 0.1539200000, 0.1714140000, 0.1934730000, 0.2229050000, 0.2603210000, 0.3080160000", \
                           "0.1928050000, 0.2076890000, 0.2278220000, 0.2536980000, 0.2866040000, 0.3301180000, 0.3857690000");
                }
                rise_transition ("delay_17x7") {
                    index_1("0.0023791000, 0.0035595300, 0.0053256500, 0.0079680600, 0.0119215000, 0.0178366000, 0.0266865000, 0.0399275000, 0.0597382000, 0.0893783000, 0.1337250000, 0.2000740000, 0.2993450000, 0.4478700000, 0.6700870000, 1.0025600000, 1.5000000000");
                    index_2("0.0150673000, 0.0220507000, 0.0322708000, 0.0472276000, 0.0691166000, 0.1011510000, 0.1480320000");
                    values("0.0241812000, 0.0314825000, 0.0421690000, 0.0577489000, 0.0804871000, 0.1137470000, 0.1623100000", \
                           "0.0241795000, 0.0314948000, 0.0421626000, 0.0577412000, 0.0805005000, 0.1137360000, 0.1623210000", \
                           "0.0241537000, 0.0314815000, 0.0421657000, 0.0577480000, 0.0804993000, 0.1137340000, 0.1623040000", \
                           "0.0242055000, 0.0314317000, 0.0421309000, 0.0577303000, 0.0804974000, 0.1137330000, 0.1623160000", \
                           "0.0247187000, 0.0317884000, 0.0422636000, 0.0577134000, 0.0804834000, 0.1137380000, 0.1623160000", \
                           "0.0259218000, 0.0328047000, 0.0430094000, 0.0581529000, 0.0805691000, 0.1137290000, 0.1623260000", \
                           "0.0276914000, 0.0347445000, 0.0447393000, 0.0595486000, 0.0814912000, 0.1140670000, 0.1623040000", \
                           "0.0299949000, 0.0374009000, 0.0477535000, 0.0623839000, 0.0838352000, 0.1157150000, 0.1631010000", \
                           "0.0340699000, 0.0411543000, 0.0516792000, 0.0669370000, 0.0884641000, 0.1194810000, 0.1659020000", \
                           "0.0398433000, 0.0474861000, 0.0579143000, 0.0730433000, 0.0951694000, 0.1267300000, 0.1718560000", \
                           "0.0484053000, 0.0561052000, 0.0673562000, 0.0828504000, 0.1046640000, 0.1367390000, 0.1829100000", \
                           "0.0599879000, 0.0690423000, 0.0807034000, 0.0967787000, 0.1197460000, 0.1513860000, 0.1979020000", \
                           "0.0759321000, 0.0861467000, 0.0997736000, 0.1174220000, 0.1406320000, 0.1741220000, 0.2203720000", \
                           "0.0991438000, 0.1102520000, 0.1251540000, 0.1454160000, 0.1716070000, 0.2055070000, 0.2543170000", \
                           "0.1307480000, 0.1445330000, 0.1617660000, 0.1833490000, 0.2131050000, 0.2518350000, 0.3016300000", \
                           "0.1738370000, 0.1909250000, 0.2121160000, 0.2379680000, 0.2698890000, 0.3133260000, 0.3708330000", \
                           "0.2329390000, 0.2541220000, 0.2802390000, 0.3123260000, 0.3512000000, 0.3983330000, 0.4619710000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
