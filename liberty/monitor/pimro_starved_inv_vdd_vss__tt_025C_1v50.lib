/* Written by pimro from its own ngspice runs (pimro library, run library-20261221T091151-2678). */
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
    lu_table_template ("delay_17x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0026436000, 0.0039292900, 0.0058402700, 0.0086806300, 0.0129024000, 0.0191773000, 0.0285040000, 0.0423667000, 0.0629714000, 0.0935970000, 0.1391170000, 0.2067750000, 0.3073390000, 0.4568100000, 0.6789760000, 1.0091900000, 1.5000000000");
        index_2("0.0149152000, 0.0218470000, 0.0320004000, 0.0468726000, 0.0686567000, 0.1005650000, 0.1473030000");
    }
    lu_table_template ("driver_waveform_17x16") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("0.0026436000, 0.0039292900, 0.0058402700, 0.0086806300, 0.0129024000, 0.0191773000, 0.0285040000, 0.0423667000, 0.0629714000, 0.0935970000, 0.1391170000, 0.2067750000, 0.3073390000, 0.4568100000, 0.6789760000, 1.0091900000, 1.5000000000");
        index_2("0.000000e+00, 0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.3000000000, 0.4000000000, 0.5000000000, 0.6000000000, 0.7000000000, 0.8000000000, 0.9000000000, 0.9500000000, 0.9800000000, 1.0000000000");
    }
    normalized_driver_waveform ("driver_waveform_17x16") {
        index_1("0.0026436000, 0.0039292900, 0.0058402700, 0.0086806300, 0.0129024000, 0.0191773000, 0.0285040000, 0.0423667000, 0.0629714000, 0.0935970000, 0.1391170000, 0.2067750000, 0.3073390000, 0.4568100000, 0.6789760000, 1.0091900000, 1.5000000000");
        index_2("0.000000e+00, 0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.3000000000, 0.4000000000, 0.5000000000, 0.6000000000, 0.7000000000, 0.8000000000, 0.9000000000, 0.9500000000, 0.9800000000, 1.0000000000");
        values("0.000000e+00, 2.643600e-05, 8.195160e-05, 0.0002326368, 0.0004679172, 0.0008961804, 0.0012980076, 0.0016945476, 0.0020963748, 0.0025193508, 0.0029846244, 0.0035397804, 0.0044227428, 0.0054431724, 0.0071694432, 0.0090067452", \
               "0.000000e+00, 3.929290e-05, 0.0001218080, 0.0003457775, 0.0006954843, 0.0013320293, 0.0019292814, 0.0025186749, 0.0031159270, 0.0037446134, 0.0044361684, 0.0052613193, 0.0065737022, 0.0080904081, 0.0106562345, 0.0133870910", \
               "0.000000e+00, 5.840270e-05, 0.0001810484, 0.0005139438, 0.0010337278, 0.0019798515, 0.0028675726, 0.0037436131, 0.0046313341, 0.0055657773, 0.0065936648, 0.0078201215, 0.0097707717, 0.0120251159, 0.0158388122, 0.0198977999", \
               "0.000000e+00, 8.680630e-05, 0.0002690995, 0.0007638954, 0.0015364715, 0.0029427336, 0.0042621893, 0.0055642838, 0.0068837396, 0.0082726404, 0.0098004313, 0.0116233636, 0.0145226940, 0.0178734172, 0.0235418686, 0.0295749064", \
               "0.000000e+00, 0.0001290240, 0.0003999744, 0.0011354112, 0.0022837248, 0.0043739136, 0.0063350784, 0.0082704384, 0.0102316032, 0.0122959872, 0.0145668096, 0.0172763136, 0.0215857152, 0.0265660416, 0.0349913088, 0.0439584768", \
               "0.000000e+00, 0.0001917730, 0.0005944963, 0.0016876024, 0.0033943821, 0.0065011047, 0.0094160543, 0.0122926493, 0.0152075989, 0.0182759669, 0.0216511717, 0.0256784047, 0.0320836229, 0.0394860607, 0.0520088376, 0.0653370611", \
               "0.000000e+00, 0.0002850400, 0.0008836240, 0.0025083520, 0.0050452080, 0.0096628560, 0.0139954640, 0.0182710640, 0.0226036720, 0.0271643120, 0.0321810160, 0.0381668560, 0.0476871920, 0.0586897360, 0.0773028480, 0.0971131280", \
               "0.000000e+00, 0.0004236670, 0.0013133677, 0.0037282696, 0.0074989059, 0.0143623113, 0.0208020497, 0.0271570547, 0.0335967931, 0.0403754651, 0.0478320043, 0.0567290113, 0.0708794891, 0.0872330353, 0.1148984904, 0.1443433469", \
               "0.000000e+00, 0.0006297140, 0.0019521134, 0.0055414832, 0.0111459378, 0.0213473046, 0.0309189574, 0.0403646674, 0.0499363202, 0.0600117442, 0.0710947106, 0.0843187046, 0.1053511522, 0.1296581126, 0.1707784368, 0.2145435598", \
               "0.000000e+00, 0.0009359700, 0.0029015070, 0.0082365360, 0.0165666690, 0.0317293830, 0.0459561270, 0.0599956770, 0.0742224210, 0.0891979410, 0.1056710130, 0.1253263830, 0.1565877810, 0.1927162230, 0.2538350640, 0.3188849790", \
               "0.000000e+00, 0.0013911700, 0.0043126270, 0.0122422960, 0.0246237090, 0.0471606630, 0.0683064470, 0.0891739970, 0.1103197810, 0.1325785010, 0.1570630930, 0.1862776630, 0.2327427410, 0.2864419030, 0.3772853040, 0.4739716190", \
               "0.000000e+00, 0.0020677500, 0.0064100250, 0.0181962000, 0.0365991750, 0.0700967250, 0.1015265250, 0.1325427750, 0.1639725750, 0.1970565750, 0.2334489750, 0.2768717250, 0.3459345750, 0.4257497250, 0.5607738000, 0.7044824250", \
               "0.000000e+00, 0.0030733900, 0.0095275090, 0.0270458320, 0.0543990030, 0.1041879210, 0.1509034490, 0.1970042990, 0.2437198270, 0.2928940670, 0.3469857310, 0.4115269210, 0.5141781470, 0.6328110010, 0.8335033680, 1.0471039730", \
               "0.000000e+00, 0.0045681000, 0.0141611100, 0.0401992800, 0.0808553700, 0.1548585900, 0.2242937100, 0.2928152100, 0.3622503300, 0.4353399300, 0.5157384900, 0.6116685900, 0.7642431300, 0.9405717900, 1.2388687200, 1.5563516700", \
               "0.000000e+00, 0.0067897600, 0.0210482560, 0.0597498880, 0.1201787520, 0.2301728640, 0.3333772160, 0.4352236160, 0.5384279680, 0.6470641280, 0.7665639040, 0.9091488640, 1.1359268480, 1.3980115840, 1.8413829120, 2.3132712320", \
               "0.000000e+00, 0.0100919000, 0.0312848900, 0.0888087200, 0.1786266300, 0.3421154100, 0.4955122900, 0.6468907900, 0.8002876700, 0.9617580700, 1.1393755100, 1.3513054100, 1.6883748700, 2.0779222100, 2.7369232800, 3.4383103300", \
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
            capacitance : 0.0184128000;
            direction : "input";
            fall_capacitance : 0.0149152000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0184128000;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1473030000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_17x7") {
                    index_1("0.0026436000, 0.0039292900, 0.0058402700, 0.0086806300, 0.0129024000, 0.0191773000, 0.0285040000, 0.0423667000, 0.0629714000, 0.0935970000, 0.1391170000, 0.2067750000, 0.3073390000, 0.4568100000, 0.6789760000, 1.0091900000, 1.5000000000");
                    index_2("0.0149152000, 0.0218470000, 0.0320004000, 0.0468726000, 0.0686567000, 0.1005650000, 0.1473030000");
                    values("0.0375678000, 0.0457477000, 0.0574045000, 0.0741667000, 0.0984110000, 0.1336350000, 0.1849570000", \
                           "0.0380045000, 0.0462468000, 0.0579574000, 0.0747577000, 0.0990351000, 0.1342750000, 0.1855960000", \
                           "0.0387372000, 0.0470575000, 0.0588326000, 0.0756890000, 0.1000050000, 0.1352760000, 0.1866120000", \
                           "0.0399433000, 0.0483459000, 0.0602066000, 0.0771289000, 0.1014950000, 0.1368090000, 0.1881690000", \
                           "0.0419040000, 0.0503843000, 0.0623331000, 0.0793406000, 0.1037790000, 0.1391380000, 0.1905370000", \
                           "0.0449690000, 0.0535833000, 0.0656090000, 0.0827049000, 0.1072190000, 0.1426420000, 0.1941080000", \
                           "0.0491747000, 0.0582007000, 0.0706086000, 0.0878101000, 0.1124050000, 0.1479130000, 0.1994400000", \
                           "0.0550408000, 0.0644451000, 0.0774442000, 0.0953443000, 0.1202290000, 0.1558050000, 0.2074020000", \
                           "0.0630307000, 0.0731062000, 0.0866955000, 0.1054460000, 0.1314150000, 0.1676390000, 0.2193020000", \
                           "0.0736700000, 0.0846650000, 0.0993200000, 0.1191890000, 0.1463330000, 0.1841710000, 0.2370840000", \
                           "0.0869553000, 0.0995704000, 0.1160740000, 0.1375430000, 0.1666270000, 0.2061810000, 0.2614710000", \
                           "0.1038960000, 0.1182860000, 0.1371060000, 0.1617090000, 0.1934810000, 0.2361110000, 0.2940010000", \
                           "0.1244280000, 0.1417730000, 0.1637680000, 0.1918290000, 0.2284100000, 0.2755890000, 0.3381430000", \
                           "0.1491820000, 0.1700150000, 0.1965740000, 0.2300630000, 0.2719890000, 0.3263260000, 0.3963060000", \
                           "0.1781480000, 0.2038760000, 0.2360730000, 0.2764350000, 0.3269780000, 0.3897030000, 0.4702330000", \
                           "0.2108200000, 0.2428360000, 0.2829190000, 0.3322970000, 0.3932790000, 0.4692100000, 0.5629420000", \
                           "0.2462850000, 0.2861430000, 0.3362540000, 0.3979460000, 0.4732180000, 0.5650620000, 0.6785440000");
                }
                cell_rise ("delay_17x7") {
                    index_1("0.0026436000, 0.0039292900, 0.0058402700, 0.0086806300, 0.0129024000, 0.0191773000, 0.0285040000, 0.0423667000, 0.0629714000, 0.0935970000, 0.1391170000, 0.2067750000, 0.3073390000, 0.4568100000, 0.6789760000, 1.0091900000, 1.5000000000");
                    index_2("0.0149152000, 0.0218470000, 0.0320004000, 0.0468726000, 0.0686567000, 0.1005650000, 0.1473030000");
                    values("0.0233995000, 0.0286593000, 0.0362386000, 0.0472368000, 0.0632743000, 0.0866985000, 0.1209870000", \
                           "0.0243430000, 0.0296385000, 0.0372422000, 0.0482608000, 0.0643131000, 0.0877393000, 0.1220370000", \
                           "0.0257318000, 0.0310661000, 0.0387077000, 0.0497532000, 0.0658099000, 0.0892734000, 0.1235660000", \
                           "0.0278049000, 0.0331838000, 0.0408595000, 0.0519287000, 0.0680260000, 0.0915026000, 0.1258140000", \
                           "0.0308264000, 0.0363426000, 0.0440510000, 0.0551620000, 0.0712850000, 0.0947824000, 0.1291060000", \
                           "0.0348026000, 0.0407178000, 0.0488036000, 0.0599739000, 0.0761223000, 0.0996457000, 0.1339940000", \
                           "0.0401615000, 0.0464998000, 0.0551527000, 0.0669817000, 0.0833318000, 0.1068850000, 0.1412400000", \
                           "0.0475174000, 0.0544176000, 0.0636109000, 0.0762900000, 0.0936608000, 0.1176710000, 0.1520640000", \
                           "0.0573611000, 0.0650024000, 0.0752413000, 0.0887607000, 0.1073380000, 0.1328750000, 0.1681660000", \
                           "0.0702497000, 0.0793051000, 0.0906730000, 0.1058080000, 0.1257700000, 0.1530340000, 0.1905690000", \
                           "0.0868014000, 0.0976289000, 0.1113810000, 0.1284700000, 0.1508010000, 0.1803270000, 0.2203150000", \
                           "0.1086970000, 0.1214650000, 0.1378280000, 0.1585440000, 0.1842250000, 0.2171360000, 0.2607730000", \
                           "0.1366030000, 0.1528330000, 0.1724800000, 0.1970220000, 0.2280560000, 0.2664670000, 0.3149860000", \
                           "0.1721250000, 0.1926170000, 0.2176160000, 0.2476930000, 0.2843610000, 0.3306260000, 0.3877320000", \
                           "0.2177600000, 0.2434470000, 0.2749340000, 0.3130670000, 0.3585170000, 0.4132620000, 0.4819960000", \
                           "0.2752330000, 0.3085630000, 0.3483660000, 0.3962540000, 0.4538880000, 0.5222110000, 0.6036130000", \
                           "0.3473410000, 0.3904420000, 0.4421170000, 0.5030740000, 0.5753720000, 0.6618380000, 0.7639410000");
                }
                fall_transition ("delay_17x7") {
                    index_1("0.0026436000, 0.0039292900, 0.0058402700, 0.0086806300, 0.0129024000, 0.0191773000, 0.0285040000, 0.0423667000, 0.0629714000, 0.0935970000, 0.1391170000, 0.2067750000, 0.3073390000, 0.4568100000, 0.6789760000, 1.0091900000, 1.5000000000");
                    index_2("0.0149152000, 0.0218470000, 0.0320004000, 0.0468726000, 0.0686567000, 0.1005650000, 0.1473030000");
                    values("0.0317778000, 0.0418945000, 0.0565827000, 0.0779654000, 0.1091860000, 0.1547930000, 0.2214500000", \
                           "0.0317985000, 0.0418873000, 0.0565975000, 0.0779838000, 0.1091960000, 0.1547740000, 0.2215300000", \
                           "0.0317975000, 0.0419199000, 0.0566031000, 0.0779735000, 0.1092000000, 0.1547720000, 0.2215070000", \
                           "0.0318043000, 0.0419115000, 0.0566221000, 0.0780173000, 0.1092190000, 0.1547640000, 0.2214890000", \
                           "0.0319594000, 0.0419708000, 0.0566072000, 0.0779945000, 0.1091830000, 0.1548220000, 0.2214990000", \
                           "0.0326681000, 0.0424646000, 0.0568768000, 0.0780382000, 0.1092030000, 0.1547950000, 0.2214530000", \
                           "0.0339647000, 0.0437111000, 0.0578428000, 0.0786797000, 0.1094190000, 0.1548060000, 0.2214820000", \
                           "0.0357490000, 0.0457204000, 0.0599280000, 0.0803825000, 0.1105900000, 0.1553820000, 0.2214810000", \
                           "0.0388679000, 0.0485980000, 0.0629140000, 0.0836591000, 0.1134320000, 0.1574780000, 0.2226660000", \
                           "0.0434767000, 0.0535942000, 0.0677042000, 0.0883436000, 0.1185100000, 0.1620500000, 0.2262220000", \
                           "0.0505060000, 0.0608152000, 0.0752573000, 0.0960479000, 0.1259040000, 0.1697240000, 0.2334890000", \
                           "0.0597432000, 0.0711210000, 0.0865420000, 0.1075370000, 0.1378510000, 0.1811950000, 0.2452120000", \
                           "0.0730758000, 0.0852162000, 0.1018430000, 0.1247530000, 0.1554330000, 0.1995480000, 0.2629480000", \
                           "0.0907973000, 0.1049470000, 0.1232320000, 0.1475140000, 0.1812170000, 0.2263420000, 0.2907300000", \
                           "0.1145270000, 0.1310570000, 0.1525250000, 0.1799340000, 0.2154380000, 0.2648790000, 0.3314040000", \
                           "0.1463310000, 0.1664300000, 0.1910340000, 0.2231110000, 0.2639190000, 0.3161920000, 0.3885460000", \
                           "0.1889110000, 0.2135200000, 0.2433930000, 0.2806010000, 0.3279910000, 0.3886370000, 0.4656300000");
                }
                rise_transition ("delay_17x7") {
                    index_1("0.0026436000, 0.0039292900, 0.0058402700, 0.0086806300, 0.0129024000, 0.0191773000, 0.0285040000, 0.0423667000, 0.0629714000, 0.0935970000, 0.1391170000, 0.2067750000, 0.3073390000, 0.4568100000, 0.6789760000, 1.0091900000, 1.5000000000");
                    index_2("0.0149152000, 0.0218470000, 0.0320004000, 0.0468726000, 0.0686567000, 0.1005650000, 0.1473030000");
                    values("0.0211661000, 0.0283636000, 0.0388958000, 0.0543329000, 0.0769350000, 0.1100280000, 0.1584480000", \
                           "0.0211768000, 0.0283603000, 0.0389064000, 0.0543343000, 0.0769353000, 0.1100350000, 0.1584970000", \
                           "0.0211702000, 0.0283618000, 0.0388957000, 0.0543426000, 0.0769156000, 0.1100310000, 0.1584790000", \
                           "0.0213796000, 0.0284336000, 0.0389088000, 0.0543292000, 0.0769382000, 0.1100250000, 0.1584400000", \
                           "0.0220854000, 0.0289577000, 0.0392062000, 0.0543997000, 0.0769385000, 0.1100280000, 0.1584620000", \
                           "0.0234507000, 0.0302038000, 0.0401963000, 0.0550580000, 0.0771977000, 0.1100420000, 0.1584650000", \
                           "0.0252885000, 0.0322491000, 0.0421870000, 0.0567380000, 0.0783673000, 0.1106270000, 0.1585520000", \
                           "0.0278469000, 0.0349363000, 0.0452790000, 0.0599777000, 0.0810255000, 0.1126300000, 0.1596270000", \
                           "0.0322422000, 0.0392455000, 0.0494546000, 0.0645079000, 0.0860489000, 0.1167670000, 0.1628380000", \
                           "0.0382675000, 0.0457441000, 0.0562558000, 0.0710057000, 0.0928169000, 0.1243920000, 0.1693800000", \
                           "0.0473390000, 0.0551482000, 0.0657770000, 0.0813007000, 0.1029010000, 0.1346320000, 0.1807420000", \
                           "0.0591275000, 0.0681201000, 0.0800374000, 0.0955939000, 0.1182940000, 0.1499240000, 0.1961780000", \
                           "0.0760338000, 0.0856143000, 0.0991194000, 0.1167540000, 0.1396790000, 0.1728300000, 0.2190370000", \
                           "0.1000300000, 0.1109010000, 0.1249890000, 0.1448130000, 0.1710370000, 0.2048300000, 0.2531460000", \
                           "0.1321490000, 0.1455530000, 0.1623320000, 0.1833890000, 0.2124740000, 0.2512470000, 0.3012800000", \
                           "0.1757370000, 0.1920840000, 0.2129260000, 0.2384020000, 0.2698430000, 0.3124350000, 0.3700460000", \
                           "0.2355320000, 0.2560160000, 0.2815290000, 0.3127130000, 0.3508020000, 0.3977040000, 0.4601750000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
