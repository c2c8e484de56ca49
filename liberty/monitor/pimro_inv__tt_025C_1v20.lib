/* Written by pimro from its own ngspice runs (pimro library, run library-20261221T091151-2678). */
library ("pimro_inv__tt_025C_1v20") {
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
    default_operating_conditions : "tt_025C_1v20";
    operating_conditions ("tt_025C_1v20") {
        voltage : 1.2000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("delay_17x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0025128900, 0.0037468800, 0.0055868200, 0.0083302800, 0.0124209000, 0.0185203000, 0.0276149000, 0.0411755000, 0.0613950000, 0.0915436000, 0.1364970000, 0.2035250000, 0.3034680000, 0.4524880000, 0.6746860000, 1.0060000000, 1.5000000000");
        index_2("0.0140705000, 0.0204895000, 0.0298367000, 0.0434480000, 0.0632687000, 0.0921315000, 0.1341620000");
    }
    lu_table_template ("driver_waveform_17x16") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("0.0025128900, 0.0037468800, 0.0055868200, 0.0083302800, 0.0124209000, 0.0185203000, 0.0276149000, 0.0411755000, 0.0613950000, 0.0915436000, 0.1364970000, 0.2035250000, 0.3034680000, 0.4524880000, 0.6746860000, 1.0060000000, 1.5000000000");
        index_2("0.000000e+00, 0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.3000000000, 0.4000000000, 0.5000000000, 0.6000000000, 0.7000000000, 0.8000000000, 0.9000000000, 0.9500000000, 0.9800000000, 1.0000000000");
    }
    normalized_driver_waveform ("driver_waveform_17x16") {
        index_1("0.0025128900, 0.0037468800, 0.0055868200, 0.0083302800, 0.0124209000, 0.0185203000, 0.0276149000, 0.0411755000, 0.0613950000, 0.0915436000, 0.1364970000, 0.2035250000, 0.3034680000, 0.4524880000, 0.6746860000, 1.0060000000, 1.5000000000");
        index_2("0.000000e+00, 0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.3000000000, 0.4000000000, 0.5000000000, 0.6000000000, 0.7000000000, 0.8000000000, 0.9000000000, 0.9500000000, 0.9800000000, 1.0000000000");
        values("0.000000e+00, 2.512890e-05, 7.789959e-05, 0.0002211343, 0.0004447815, 0.0008518697, 0.0012338290, 0.0016107625, 0.0019927218, 0.0023947842, 0.0028370528, 0.0033647597, 0.0042040650, 0.0051740405, 0.0068149577, 0.0085614162", \
               "0.000000e+00, 3.746880e-05, 0.0001161533, 0.0003297254, 0.0006631978, 0.0012701923, 0.0018397181, 0.0024017501, 0.0029712758, 0.0035707766, 0.0042302275, 0.0050170723, 0.0062685302, 0.0077148259, 0.0101615386, 0.0127656202", \
               "0.000000e+00, 5.586820e-05, 0.0001731914, 0.0004916402, 0.0009888671, 0.0018939320, 0.0027431286, 0.0035811516, 0.0044303483, 0.0053242395, 0.0063075198, 0.0074807520, 0.0093467499, 0.0115032624, 0.0151514558, 0.0190342957", \
               "0.000000e+00, 8.330280e-05, 0.0002582387, 0.0007330646, 0.0014744596, 0.0028239649, 0.0040901675, 0.0053397095, 0.0066059120, 0.0079387568, 0.0094048861, 0.0111542449, 0.0139365584, 0.0171520465, 0.0225917194, 0.0283812640", \
               "0.000000e+00, 0.0001242090, 0.0003850479, 0.0010930392, 0.0021984993, 0.0042106851, 0.0060986619, 0.0079617969, 0.0098497737, 0.0118371177, 0.0140231961, 0.0166315851, 0.0207801657, 0.0255746331, 0.0336854808, 0.0423180063", \
               "0.000000e+00, 0.0001852030, 0.0005741293, 0.0016297864, 0.0032780931, 0.0062783817, 0.0090934673, 0.0118715123, 0.0146865979, 0.0176498459, 0.0209094187, 0.0247986817, 0.0309844619, 0.0381332977, 0.0502270536, 0.0630986621", \
               "0.000000e+00, 0.0002761490, 0.0008560619, 0.0024301112, 0.0048878373, 0.0093614511, 0.0135589159, 0.0177011509, 0.0218986157, 0.0263169997, 0.0311772221, 0.0369763511, 0.0461997277, 0.0568590791, 0.0748916088, 0.0940839643", \
               "0.000000e+00, 0.0004117550, 0.0012764405, 0.0036234440, 0.0072880635, 0.0139584945, 0.0202171705, 0.0263934955, 0.0326521715, 0.0392402515, 0.0464871395, 0.0551339945, 0.0688866115, 0.0847803545, 0.1116679560, 0.1402849285", \
               "0.000000e+00, 0.0006139500, 0.0019032450, 0.0054027600, 0.0108669150, 0.0208129050, 0.0301449450, 0.0393541950, 0.0486862350, 0.0585094350, 0.0693149550, 0.0822079050, 0.1027138350, 0.1264123050, 0.1665032400, 0.2091727650", \
               "0.000000e+00, 0.0009154360, 0.0028378516, 0.0080558368, 0.0162032172, 0.0310332804, 0.0449479076, 0.0586794476, 0.0725940748, 0.0872410508, 0.1033527244, 0.1225768804, 0.1531524428, 0.1884882724, 0.2482662432, 0.3118890452", \
               "0.000000e+00, 0.0013649700, 0.0042314070, 0.0120117360, 0.0241599690, 0.0462724830, 0.0670200270, 0.0874945770, 0.1082421210, 0.1300816410, 0.1541051130, 0.1827694830, 0.2283594810, 0.2810473230, 0.3701798640, 0.4650452790", \
               "0.000000e+00, 0.0020352500, 0.0063092750, 0.0179102000, 0.0360239250, 0.0689949750, 0.0999307750, 0.1304595250, 0.1613953250, 0.1939593250, 0.2297797250, 0.2725199750, 0.3404973250, 0.4190579750, 0.5519598000, 0.6934096750", \
               "0.000000e+00, 0.0030346800, 0.0094075080, 0.0267051840, 0.0537138360, 0.1028756520, 0.1490027880, 0.1945229880, 0.2406501240, 0.2892050040, 0.3426153720, 0.4063436520, 0.5077019640, 0.6248406120, 0.8230052160, 1.0339154760", \
               "0.000000e+00, 0.0045248800, 0.0140271280, 0.0398189440, 0.0800903760, 0.1533934320, 0.2221716080, 0.2900448080, 0.3588229840, 0.4312210640, 0.5108589520, 0.6058814320, 0.7570124240, 0.9316727920, 1.2271474560, 1.5416266160", \
               "0.000000e+00, 0.0067468600, 0.0209152660, 0.0593723680, 0.1194194220, 0.2287185540, 0.3312708260, 0.4324737260, 0.5350259980, 0.6429757580, 0.7617204940, 0.9034045540, 1.1287496780, 1.3891784740, 1.8297484320, 2.2986552020", \
               "0.000000e+00, 0.0100600000, 0.0311860000, 0.0885280000, 0.1780620000, 0.3410340000, 0.4939460000, 0.6448460000, 0.7977580000, 0.9587180000, 1.1357740000, 1.3470340000, 1.6830380000, 2.0713540000, 2.7282720000, 3.4274420000", \
               "0.000000e+00, 0.0150000000, 0.0465000000, 0.1320000000, 0.2655000000, 0.5085000000, 0.7365000000, 0.9615000000, 1.1895000000, 1.4295000000, 1.6935000000, 2.0085000000, 2.5095000000, 3.0885000000, 4.0680000000, 5.1105000000");
    }
    voltage_map("VGND", 0.000000e+00);
    voltage_map("VNB", 0.000000e+00);
    voltage_map("VPB", 1.2000000000);
    voltage_map("VPWR", 1.2000000000);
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
    cell ("pimro_inv") {
        leakage_power () {
            value : 0.0009810239;
            when : "!A";
        }
        leakage_power () {
            value : 0.0069654251;
            when : "A";
        }
        area : 2.6400000000;
        cell_leakage_power : 0.0039732245;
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
            capacitance : 0.0167701667;
            direction : "input";
            fall_capacitance : 0.0140706000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0167701667;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1341620000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_17x7") {
                    index_1("0.0025128900, 0.0037468800, 0.0055868200, 0.0083302800, 0.0124209000, 0.0185203000, 0.0276149000, 0.0411755000, 0.0613950000, 0.0915436000, 0.1364970000, 0.2035250000, 0.3034680000, 0.4524880000, 0.6746860000, 1.0060000000, 1.5000000000");
                    index_2("0.0140705000, 0.0204895000, 0.0298367000, 0.0434480000, 0.0632687000, 0.0921315000, 0.1341620000");
                    values("0.0303050000, 0.0366965000, 0.0459304000, 0.0593140000, 0.0787634000, 0.1070480000, 0.1482000000", \
                           "0.0312434000, 0.0376568000, 0.0469054000, 0.0603011000, 0.0797528000, 0.1080430000, 0.1492050000", \
                           "0.0326479000, 0.0390888000, 0.0483600000, 0.0617721000, 0.0812352000, 0.1095300000, 0.1507030000", \
                           "0.0347537000, 0.0412332000, 0.0505332000, 0.0639660000, 0.0834448000, 0.1117550000, 0.1529290000", \
                           "0.0379180000, 0.0444438000, 0.0537794000, 0.0672414000, 0.0867391000, 0.1150670000, 0.1562560000", \
                           "0.0425351000, 0.0492589000, 0.0586406000, 0.0721378000, 0.0916674000, 0.1200050000, 0.1612040000", \
                           "0.0487094000, 0.0559228000, 0.0658109000, 0.0794594000, 0.0990206000, 0.1273880000, 0.1686090000", \
                           "0.0570817000, 0.0648547000, 0.0754723000, 0.0899854000, 0.1100240000, 0.1384140000, 0.1796460000", \
                           "0.0686392000, 0.0771617000, 0.0884927000, 0.1040790000, 0.1254180000, 0.1548570000, 0.1961520000", \
                           "0.0842666000, 0.0938051000, 0.1065050000, 0.1232200000, 0.1460560000, 0.1774250000, 0.2206050000", \
                           "0.1054090000, 0.1165790000, 0.1307430000, 0.1495370000, 0.1743480000, 0.2077480000, 0.2538130000", \
                           "0.1331450000, 0.1467010000, 0.1638030000, 0.1851160000, 0.2128750000, 0.2496200000, 0.2985520000", \
                           "0.1704960000, 0.1865680000, 0.2071650000, 0.2331320000, 0.2652610000, 0.3061590000, 0.3603430000", \
                           "0.2207780000, 0.2406980000, 0.2651420000, 0.2961990000, 0.3351840000, 0.3834390000, 0.4437070000", \
                           "0.2868120000, 0.3126030000, 0.3437280000, 0.3810200000, 0.4275590000, 0.4858220000, 0.5576640000", \
                           "0.3737840000, 0.4072030000, 0.4474310000, 0.4954460000, 0.5521470000, 0.6213440000, 0.7080390000", \
                           "0.4885980000, 0.5319230000, 0.5839980000, 0.6460840000, 0.7193000000, 0.8048270000, 0.9077740000");
                }
                cell_rise ("delay_17x7") {
                    index_1("0.0025128900, 0.0037468800, 0.0055868200, 0.0083302800, 0.0124209000, 0.0185203000, 0.0276149000, 0.0411755000, 0.0613950000, 0.0915436000, 0.1364970000, 0.2035250000, 0.3034680000, 0.4524880000, 0.6746860000, 1.0060000000, 1.5000000000");
                    index_2("0.0140705000, 0.0204895000, 0.0298367000, 0.0434480000, 0.0632687000, 0.0921315000, 0.1341620000");
                    values("0.0433385000, 0.0535410000, 0.0682469000, 0.0895202000, 0.1203990000, 0.1652820000, 0.2305480000", \
                           "0.0444168000, 0.0546529000, 0.0693698000, 0.0906594000, 0.1215450000, 0.1664260000, 0.2317670000", \
                           "0.0460480000, 0.0563136000, 0.0710716000, 0.0923873000, 0.1232910000, 0.1682050000, 0.2335250000", \
                           "0.0485044000, 0.0588153000, 0.0736044000, 0.0949458000, 0.1258840000, 0.1708120000, 0.2361450000", \
                           "0.0522185000, 0.0625764000, 0.0774104000, 0.0987956000, 0.1297570000, 0.1746820000, 0.2400190000", \
                           "0.0578729000, 0.0682522000, 0.0831222000, 0.1045370000, 0.1355450000, 0.1805280000, 0.2458870000", \
                           "0.0662427000, 0.0768412000, 0.0917229000, 0.1131840000, 0.1442010000, 0.1892260000, 0.2546260000", \
                           "0.0774395000, 0.0889594000, 0.1046580000, 0.1261640000, 0.1572140000, 0.2022460000, 0.2676700000", \
                           "0.0925691000, 0.1051700000, 0.1222010000, 0.1452980000, 0.1767280000, 0.2217310000, 0.2871550000", \
                           "0.1137880000, 0.1272910000, 0.1458000000, 0.1709790000, 0.2049240000, 0.2510310000, 0.3164160000", \
                           "0.1424980000, 0.1581040000, 0.1783670000, 0.2055470000, 0.2426200000, 0.2925240000, 0.3602310000", \
                           "0.1821700000, 0.1997540000, 0.2231570000, 0.2536370000, 0.2935200000, 0.3479920000, 0.4213310000", \
                           "0.2358630000, 0.2575200000, 0.2841160000, 0.3189770000, 0.3644330000, 0.4232020000, 0.5031310000", \
                           "0.3071210000, 0.3345590000, 0.3682140000, 0.4086500000, 0.4603530000, 0.5277830000, 0.6144520000", \
                           "0.4032600000, 0.4373480000, 0.4797890000, 0.5311970000, 0.5927540000, 0.6691390000, 0.7689070000", \
                           "0.5352250000, 0.5770180000, 0.6292560000, 0.6939740000, 0.7719040000, 0.8646380000, 0.9776860000", \
                           "0.7120450000, 0.7681210000, 0.8334540000, 0.9127000000, 1.0102300000, 1.1275500000, 1.2665100000");
                }
                fall_transition ("delay_17x7") {
                    index_1("0.0025128900, 0.0037468800, 0.0055868200, 0.0083302800, 0.0124209000, 0.0185203000, 0.0276149000, 0.0411755000, 0.0613950000, 0.0915436000, 0.1364970000, 0.2035250000, 0.3034680000, 0.4524880000, 0.6746860000, 1.0060000000, 1.5000000000");
                    index_2("0.0140705000, 0.0204895000, 0.0298367000, 0.0434480000, 0.0632687000, 0.0921315000, 0.1341620000");
                    values("0.0241810000, 0.0324224000, 0.0444223000, 0.0618991000, 0.0873626000, 0.1244130000, 0.1784210000", \
                           "0.0241845000, 0.0324248000, 0.0444186000, 0.0619085000, 0.0873628000, 0.1244320000, 0.1784130000", \
                           "0.0241897000, 0.0324194000, 0.0444259000, 0.0619023000, 0.0873550000, 0.1244320000, 0.1784140000", \
                           "0.0241893000, 0.0324168000, 0.0444169000, 0.0618999000, 0.0873551000, 0.1244200000, 0.1784070000", \
                           "0.0244145000, 0.0325124000, 0.0444226000, 0.0619021000, 0.0873612000, 0.1244210000, 0.1784030000", \
                           "0.0252810000, 0.0331758000, 0.0448382000, 0.0620236000, 0.0873651000, 0.1244320000, 0.1784170000", \
                           "0.0268750000, 0.0348110000, 0.0461704000, 0.0629624000, 0.0878053000, 0.1244650000, 0.1784120000", \
                           "0.0289744000, 0.0371923000, 0.0488123000, 0.0653318000, 0.0895919000, 0.1254920000, 0.1786370000", \
                           "0.0318634000, 0.0403904000, 0.0525158000, 0.0694634000, 0.0934427000, 0.1285350000, 0.1805350000", \
                           "0.0367019000, 0.0453233000, 0.0573676000, 0.0750275000, 0.0998533000, 0.1347080000, 0.1855220000", \
                           "0.0436075000, 0.0527183000, 0.0653903000, 0.0828372000, 0.1081210000, 0.1443960000, 0.1952250000", \
                           "0.0532230000, 0.0632834000, 0.0765276000, 0.0950937000, 0.1204730000, 0.1569650000, 0.2096730000", \
                           "0.0660717000, 0.0777166000, 0.0927081000, 0.1121010000, 0.1392380000, 0.1762400000, 0.2288240000", \
                           "0.0846290000, 0.0971610000, 0.1142470000, 0.1364190000, 0.1648940000, 0.2041980000, 0.2579920000", \
                           "0.1112730000, 0.1254660000, 0.1439340000, 0.1686010000, 0.2013960000, 0.2431090000, 0.2999010000", \
                           "0.1483840000, 0.1655930000, 0.1867910000, 0.2135150000, 0.2497120000, 0.2975610000, 0.3589760000", \
                           "0.2016350000, 0.2217310000, 0.2471260000, 0.2786670000, 0.3171420000, 0.3691670000, 0.4395420000");
                }
                rise_transition ("delay_17x7") {
                    index_1("0.0025128900, 0.0037468800, 0.0055868200, 0.0083302800, 0.0124209000, 0.0185203000, 0.0276149000, 0.0411755000, 0.0613950000, 0.0915436000, 0.1364970000, 0.2035250000, 0.3034680000, 0.4524880000, 0.6746860000, 1.0060000000, 1.5000000000");
                    index_2("0.0140705000, 0.0204895000, 0.0298367000, 0.0434480000, 0.0632687000, 0.0921315000, 0.1341620000");
                    values("0.0407589000, 0.0547136000, 0.0750391000, 0.1046220000, 0.1477890000, 0.2105900000, 0.3020240000", \
                           "0.0407547000, 0.0547104000, 0.0750407000, 0.1046420000, 0.1477670000, 0.2105760000, 0.3019300000", \
                           "0.0407594000, 0.0547132000, 0.0750424000, 0.1046650000, 0.1477470000, 0.2105170000, 0.3019390000", \
                           "0.0407578000, 0.0546840000, 0.0750196000, 0.1046690000, 0.1477890000, 0.2105360000, 0.3019480000", \
                           "0.0407555000, 0.0546896000, 0.0750420000, 0.1046590000, 0.1477890000, 0.2105870000, 0.3020200000", \
                           "0.0413320000, 0.0549218000, 0.0750570000, 0.1046560000, 0.1477890000, 0.2105140000, 0.3020130000", \
                           "0.0431904000, 0.0563162000, 0.0758863000, 0.1048780000, 0.1477710000, 0.2105610000, 0.3019460000", \
                           "0.0468406000, 0.0596798000, 0.0785160000, 0.1066350000, 0.1485080000, 0.2105930000, 0.3019270000", \
                           "0.0514401000, 0.0649960000, 0.0839587000, 0.1111540000, 0.1516740000, 0.2122760000, 0.3022490000", \
                           "0.0575664000, 0.0720644000, 0.0918955000, 0.1196710000, 0.1590360000, 0.2176250000, 0.3051630000", \
                           "0.0667060000, 0.0810015000, 0.1022770000, 0.1316360000, 0.1721470000, 0.2291950000, 0.3141920000", \
                           "0.0805063000, 0.0958398000, 0.1163600000, 0.1467590000, 0.1899090000, 0.2491760000, 0.3318140000", \
                           "0.1000840000, 0.1164130000, 0.1387940000, 0.1689720000, 0.2125070000, 0.2754060000, 0.3619660000", \
                           "0.1280650000, 0.1461050000, 0.1696790000, 0.2026640000, 0.2466470000, 0.3092970000, 0.4007140000", \
                           "0.1657820000, 0.1875790000, 0.2146180000, 0.2491390000, 0.2971520000, 0.3616170000, 0.4516270000", \
                           "0.2193560000, 0.2440100000, 0.2760480000, 0.3161050000, 0.3666210000, 0.4364940000, 0.5308730000", \
                           "0.2978080000, 0.3241740000, 0.3605470000, 0.4075650000, 0.4669540000, 0.5403470000, 0.6424810000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
