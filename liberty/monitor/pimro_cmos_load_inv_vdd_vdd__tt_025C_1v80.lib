/* Written by pimro from its own ngspice runs (pimro library, run library-20261221T091151-2678). */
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
        index_2("0.0159937000, 0.0234202000, 0.0342951000, 0.0502195000, 0.0735382000, 0.1076850000, 0.1576870000");
    }
    lu_table_template ("driver_waveform_17x16") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("0.0024998900, 0.0037287100, 0.0055615200, 0.0082952500, 0.0123727000, 0.0184544000, 0.0275255000, 0.0410555000, 0.0612360000, 0.0913361000, 0.1362320000, 0.2031950000, 0.3030740000, 0.4520480000, 0.6742490000, 1.0056700000, 1.5000000000");
        index_2("0.000000e+00, 0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.3000000000, 0.4000000000, 0.5000000000, 0.6000000000, 0.7000000000, 0.8000000000, 0.9000000000, 0.9500000000, 0.9800000000, 1.0000000000");
    }
    normalized_driver_waveform ("driver_waveform_17x16") {
        index_1("0.0024998900, 0.0037287100, 0.0055615200, 0.0082952500, 0.0123727000, 0.0184544000, 0.0275255000, 0.0410555000, 0.0612360000, 0.0913361000, 0.1362320000, 0.2031950000, 0.3030740000, 0.4520480000, 0.6742490000, 1.0056700000, 1.5000000000");
        index_2("0.000000e+00, 0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.3000000000, 0.4000000000, 0.5000000000, 0.6000000000, 0.7000000000, 0.8000000000, 0.9000000000, 0.9500000000, 0.9800000000, 1.0000000000");
        values("0.000000e+00, 2.499890e-05, 7.749659e-05, 0.0002199903, 0.0004424805, 0.0008474627, 0.0012274460, 0.0016024295, 0.0019824128, 0.0023823952, 0.0028223758, 0.0033473527, 0.0041823160, 0.0051472735, 0.0067797017, 0.0085171252", \
               "0.000000e+00, 3.728710e-05, 0.0001155900, 0.0003281265, 0.0006599817, 0.0012640327, 0.0018307966, 0.0023901031, 0.0029568670, 0.0035534606, 0.0042097136, 0.0049927427, 0.0062381318, 0.0076774139, 0.0101122615, 0.0127037150", \
               "0.000000e+00, 5.561520e-05, 0.0001724071, 0.0004894138, 0.0009843890, 0.0018853553, 0.0027307063, 0.0035649343, 0.0044102854, 0.0053001286, 0.0062789561, 0.0074468753, 0.0093044230, 0.0114511697, 0.0150828422, 0.0189480986", \
               "0.000000e+00, 8.295250e-05, 0.0002571528, 0.0007299820, 0.0014682593, 0.0028120898, 0.0040729677, 0.0053172553, 0.0065781333, 0.0079053733, 0.0093653373, 0.0111073398, 0.0138779533, 0.0170799198, 0.0224967180, 0.0282619168", \
               "0.000000e+00, 0.0001237270, 0.0003835537, 0.0010887976, 0.0021899679, 0.0041943453, 0.0060749957, 0.0079309007, 0.0098115511, 0.0117911831, 0.0139687783, 0.0165670453, 0.0206995271, 0.0254753893, 0.0335547624, 0.0421537889", \
               "0.000000e+00, 0.0001845440, 0.0005720864, 0.0016239872, 0.0032664288, 0.0062560416, 0.0090611104, 0.0118292704, 0.0146343392, 0.0175870432, 0.0208350176, 0.0247104416, 0.0308742112, 0.0379976096, 0.0500483328, 0.0628741408", \
               "0.000000e+00, 0.0002752550, 0.0008532905, 0.0024222440, 0.0048720135, 0.0093311445, 0.0135150205, 0.0176438455, 0.0218277215, 0.0262318015, 0.0310762895, 0.0368566445, 0.0460501615, 0.0566750045, 0.0746491560, 0.0937793785", \
               "0.000000e+00, 0.0004105550, 0.0012727205, 0.0036128840, 0.0072668235, 0.0139178145, 0.0201582505, 0.0263165755, 0.0325570115, 0.0391258915, 0.0463516595, 0.0549733145, 0.0686858515, 0.0845332745, 0.1113425160, 0.1398760885", \
               "0.000000e+00, 0.0006123600, 0.0018983160, 0.0053887680, 0.0108387720, 0.0207590040, 0.0300668760, 0.0392522760, 0.0485601480, 0.0583579080, 0.0691354440, 0.0819950040, 0.1024478280, 0.1260849240, 0.1660720320, 0.2086310520", \
               "0.000000e+00, 0.0009133610, 0.0028314191, 0.0080375768, 0.0161664897, 0.0309629379, 0.0448460251, 0.0585464401, 0.0724295273, 0.0870433033, 0.1031184569, 0.1222990379, 0.1528052953, 0.1880610299, 0.2477035032, 0.3111820927", \
               "0.000000e+00, 0.0013623200, 0.0042231920, 0.0119884160, 0.0241130640, 0.0461826480, 0.0668899120, 0.0873247120, 0.1080319760, 0.1298290960, 0.1538059280, 0.1824146480, 0.2279161360, 0.2805016880, 0.3694611840, 0.4641424240", \
               "0.000000e+00, 0.0020319500, 0.0062990450, 0.0178811600, 0.0359655150, 0.0688831050, 0.0997687450, 0.1302479950, 0.1611336350, 0.1936448350, 0.2294071550, 0.2720781050, 0.3399452350, 0.4183785050, 0.5510648400, 0.6922853650", \
               "0.000000e+00, 0.0030307400, 0.0093952940, 0.0266705120, 0.0536440980, 0.1027420860, 0.1488093340, 0.1942704340, 0.2403376820, 0.2888295220, 0.3421705460, 0.4058160860, 0.5070428020, 0.6240293660, 0.8219366880, 1.0325731180", \
               "0.000000e+00, 0.0045204800, 0.0140134880, 0.0397802240, 0.0800124960, 0.1532442720, 0.2219555680, 0.2897627680, 0.3584740640, 0.4308017440, 0.5103621920, 0.6052922720, 0.7562763040, 0.9307668320, 1.2259541760, 1.5401275360", \
               "0.000000e+00, 0.0067424900, 0.0209017190, 0.0593339120, 0.1193420730, 0.2285704110, 0.3310562590, 0.4321936090, 0.5346794570, 0.6425592970, 0.7612271210, 0.9028194110, 1.1280185770, 1.3882786910, 1.8285632880, 2.2971663430", \
               "0.000000e+00, 0.0100567000, 0.0311757700, 0.0884989600, 0.1780035900, 0.3409221300, 0.4937839700, 0.6446344700, 0.7974963100, 0.9584035100, 1.1354014300, 1.3465921300, 1.6824859100, 2.0706745300, 2.7273770400, 3.4263176900", \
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
            capacitance : 0.0197107778;
            direction : "input";
            fall_capacitance : 0.0159937778;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0197107778;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1576870000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_17x7") {
                    index_1("0.0024998900, 0.0037287100, 0.0055615200, 0.0082952500, 0.0123727000, 0.0184544000, 0.0275255000, 0.0410555000, 0.0612360000, 0.0913361000, 0.1362320000, 0.2031950000, 0.3030740000, 0.4520480000, 0.6742490000, 1.0056700000, 1.5000000000");
                    index_2("0.0159937000, 0.0234202000, 0.0342951000, 0.0502195000, 0.0735382000, 0.1076850000, 0.1576870000");
                    values("0.0187342000, 0.0226785000, 0.0283401000, 0.0365298000, 0.0484621000, 0.0658841000, 0.0913585000", \
                           "0.0192179000, 0.0232069000, 0.0289032000, 0.0371222000, 0.0490754000, 0.0665100000, 0.0919967000", \
                           "0.0199725000, 0.0240096000, 0.0297490000, 0.0380083000, 0.0499900000, 0.0674461000, 0.0929479000", \
                           "0.0211537000, 0.0252417000, 0.0310337000, 0.0393403000, 0.0513585000, 0.0688452000, 0.0943675000", \
                           "0.0227409000, 0.0270418000, 0.0329879000, 0.0413507000, 0.0534147000, 0.0709401000, 0.0964878000", \
                           "0.0248811000, 0.0294101000, 0.0356720000, 0.0443436000, 0.0565036000, 0.0740728000, 0.0996571000", \
                           "0.0277456000, 0.0326248000, 0.0392097000, 0.0483289000, 0.0610007000, 0.0787757000, 0.1044060000", \
                           "0.0313956000, 0.0367980000, 0.0439501000, 0.0536276000, 0.0669195000, 0.0854763000, 0.1115210000", \
                           "0.0357255000, 0.0419107000, 0.0500413000, 0.0605979000, 0.0748417000, 0.0942676000, 0.1214680000", \
                           "0.0408196000, 0.0480574000, 0.0573126000, 0.0694473000, 0.0851067000, 0.1060430000, 0.1345190000", \
                           "0.0463895000, 0.0550063000, 0.0660360000, 0.0799453000, 0.0979721000, 0.1212290000, 0.1519810000", \
                           "0.0521403000, 0.0625809000, 0.0757322000, 0.0923941000, 0.1132690000, 0.1399610000, 0.1744540000", \
                           "0.0575636000, 0.0702132000, 0.0862020000, 0.1061560000, 0.1311520000, 0.1623500000, 0.2018250000", \
                           "0.0620903000, 0.0772831000, 0.0965834000, 0.1208300000, 0.1508860000, 0.1882010000, 0.2347050000", \
                           "0.0644497000, 0.0828346000, 0.1060690000, 0.1352330000, 0.1716900000, 0.2166760000, 0.2722270000", \
                           "0.0628919000, 0.0850200000, 0.1130670000, 0.1482140000, 0.1919670000, 0.2464730000, 0.3135820000", \
                           "0.0546882000, 0.0811827000, 0.1148650000, 0.1572360000, 0.2100180000, 0.2753610000, 0.3565400000");
                }
                cell_rise ("delay_17x7") {
                    index_1("0.0024998900, 0.0037287100, 0.0055615200, 0.0082952500, 0.0123727000, 0.0184544000, 0.0275255000, 0.0410555000, 0.0612360000, 0.0913361000, 0.1362320000, 0.2031950000, 0.3030740000, 0.4520480000, 0.6742490000, 1.0056700000, 1.5000000000");
                    index_2("0.0159937000, 0.0234202000, 0.0342951000, 0.0502195000, 0.0735382000, 0.1076850000, 0.1576870000");
                    values("0.0182571000, 0.0223208000, 0.0280700000, 0.0363021000, 0.0481814000, 0.0654080000, 0.0904737000", \
                           "0.0189595000, 0.0230375000, 0.0288081000, 0.0370605000, 0.0489496000, 0.0661844000, 0.0912597000", \
                           "0.0200535000, 0.0241381000, 0.0299241000, 0.0381991000, 0.0501074000, 0.0673527000, 0.0924412000", \
                           "0.0217543000, 0.0258307000, 0.0316249000, 0.0399061000, 0.0518345000, 0.0691052000, 0.0942026000", \
                           "0.0240185000, 0.0283086000, 0.0342059000, 0.0424914000, 0.0544304000, 0.0717243000, 0.0968345000", \
                           "0.0270749000, 0.0315828000, 0.0377946000, 0.0463801000, 0.0583474000, 0.0756445000, 0.1007740000", \
                           "0.0312928000, 0.0360680000, 0.0425646000, 0.0516064000, 0.0641028000, 0.0815389000, 0.1066770000", \
                           "0.0368986000, 0.0420589000, 0.0491174000, 0.0586033000, 0.0717772000, 0.0900448000, 0.1155220000", \
                           "0.0439907000, 0.0500187000, 0.0577632000, 0.0681392000, 0.0821050000, 0.1013400000, 0.1280800000", \
                           "0.0529848000, 0.0599265000, 0.0690457000, 0.0807706000, 0.0960227000, 0.1166260000, 0.1447500000", \
                           "0.0643977000, 0.0726730000, 0.0831403000, 0.0968507000, 0.1144440000, 0.1369970000, 0.1673670000", \
                           "0.0783746000, 0.0884258000, 0.1011940000, 0.1171220000, 0.1376190000, 0.1639020000, 0.1973020000", \
                           "0.0958537000, 0.1079060000, 0.1233620000, 0.1428630000, 0.1670430000, 0.1975450000, 0.2366910000", \
                           "0.1174660000, 0.1322080000, 0.1508970000, 0.1744020000, 0.2039520000, 0.2404290000, 0.2858060000", \
                           "0.1445920000, 0.1622880000, 0.1850140000, 0.2136670000, 0.2492650000, 0.2937720000, 0.3485030000", \
                           "0.1793530000, 0.2003000000, 0.2274910000, 0.2621990000, 0.3057040000, 0.3593600000, 0.4260220000", \
                           "0.2249650000, 0.2494290000, 0.2814740000, 0.3228900000, 0.3754380000, 0.4410140000, 0.5215810000");
                }
                fall_transition ("delay_17x7") {
                    index_1("0.0024998900, 0.0037287100, 0.0055615200, 0.0082952500, 0.0123727000, 0.0184544000, 0.0275255000, 0.0410555000, 0.0612360000, 0.0913361000, 0.1362320000, 0.2031950000, 0.3030740000, 0.4520480000, 0.6742490000, 1.0056700000, 1.5000000000");
                    index_2("0.0159937000, 0.0234202000, 0.0342951000, 0.0502195000, 0.0735382000, 0.1076850000, 0.1576870000");
                    values("0.0147657000, 0.0198124000, 0.0272118000, 0.0380343000, 0.0538926000, 0.0770886000, 0.1110270000", \
                           "0.0147686000, 0.0198190000, 0.0272100000, 0.0380367000, 0.0538928000, 0.0770904000, 0.1110120000", \
                           "0.0147905000, 0.0198188000, 0.0272100000, 0.0380392000, 0.0538911000, 0.0770697000, 0.1110340000", \
                           "0.0150405000, 0.0199776000, 0.0272729000, 0.0380358000, 0.0538858000, 0.0770851000, 0.1110340000", \
                           "0.0156451000, 0.0204885000, 0.0276540000, 0.0382563000, 0.0539466000, 0.0770760000, 0.1110290000", \
                           "0.0165607000, 0.0214739000, 0.0285539000, 0.0389723000, 0.0544177000, 0.0772679000, 0.1110530000", \
                           "0.0181035000, 0.0229608000, 0.0301052000, 0.0405232000, 0.0555758000, 0.0781264000, 0.1114530000", \
                           "0.0205690000, 0.0255208000, 0.0325748000, 0.0429424000, 0.0580954000, 0.0800713000, 0.1128980000", \
                           "0.0243550000, 0.0294148000, 0.0365400000, 0.0468362000, 0.0619106000, 0.0839201000, 0.1160290000", \
                           "0.0294435000, 0.0349969000, 0.0425846000, 0.0529783000, 0.0679537000, 0.0898995000, 0.1219280000", \
                           "0.0365933000, 0.0427359000, 0.0509006000, 0.0620850000, 0.0772972000, 0.0991922000, 0.1310390000", \
                           "0.0458512000, 0.0530107000, 0.0624086000, 0.0743624000, 0.0909444000, 0.1132720000, 0.1453060000", \
                           "0.0581990000, 0.0666168000, 0.0774057000, 0.0914075000, 0.1092830000, 0.1336190000, 0.1664030000", \
                           "0.0745047000, 0.0845650000, 0.0972621000, 0.1133660000, 0.1343240000, 0.1610570000, 0.1967240000", \
                           "0.0967681000, 0.1082050000, 0.1233990000, 0.1425020000, 0.1668390000, 0.1976430000, 0.2370330000", \
                           "0.1284550000, 0.1410470000, 0.1581250000, 0.1806600000, 0.2094890000, 0.2451960000, 0.2907830000", \
                           "0.1748820000, 0.1872340000, 0.2057000000, 0.2310210000, 0.2646320000, 0.3070800000, 0.3596100000");
                }
                rise_transition ("delay_17x7") {
                    index_1("0.0024998900, 0.0037287100, 0.0055615200, 0.0082952500, 0.0123727000, 0.0184544000, 0.0275255000, 0.0410555000, 0.0612360000, 0.0913361000, 0.1362320000, 0.2031950000, 0.3030740000, 0.4520480000, 0.6742490000, 1.0056700000, 1.5000000000");
                    index_2("0.0159937000, 0.0234202000, 0.0342951000, 0.0502195000, 0.0735382000, 0.1076850000, 0.1576870000");
                    values("0.0178701000, 0.0233256000, 0.0312568000, 0.0427973000, 0.0595965000, 0.0840965000, 0.1198430000", \
                           "0.0178583000, 0.0233146000, 0.0312550000, 0.0427883000, 0.0596001000, 0.0840852000, 0.1198470000", \
                           "0.0179205000, 0.0233023000, 0.0312369000, 0.0427871000, 0.0595914000, 0.0840855000, 0.1198440000", \
                           "0.0182766000, 0.0235587000, 0.0313439000, 0.0427759000, 0.0595780000, 0.0840862000, 0.1198500000", \
                           "0.0190295000, 0.0242029000, 0.0318452000, 0.0430837000, 0.0596681000, 0.0840880000, 0.1198480000", \
                           "0.0201726000, 0.0254529000, 0.0329065000, 0.0439657000, 0.0602621000, 0.0843298000, 0.1198420000", \
                           "0.0218093000, 0.0270910000, 0.0347907000, 0.0457544000, 0.0616728000, 0.0853647000, 0.1203600000", \
                           "0.0246472000, 0.0298627000, 0.0374254000, 0.0484712000, 0.0645451000, 0.0876192000, 0.1220750000", \
                           "0.0286512000, 0.0340010000, 0.0417882000, 0.0526881000, 0.0686888000, 0.0920095000, 0.1256380000", \
                           "0.0344735000, 0.0403491000, 0.0480132000, 0.0592309000, 0.0751368000, 0.0983464000, 0.1322250000", \
                           "0.0421830000, 0.0486013000, 0.0573679000, 0.0687423000, 0.0849443000, 0.1081620000, 0.1418600000", \
                           "0.0529994000, 0.0600713000, 0.0695090000, 0.0824191000, 0.0994202000, 0.1228630000, 0.1566510000", \
                           "0.0666737000, 0.0754351000, 0.0864674000, 0.1003760000, 0.1193210000, 0.1444940000, 0.1786120000", \
                           "0.0840756000, 0.0947354000, 0.1082860000, 0.1250820000, 0.1458120000, 0.1737060000, 0.2109460000", \
                           "0.1062900000, 0.1194520000, 0.1357430000, 0.1564460000, 0.1817810000, 0.2128070000, 0.2539310000", \
                           "0.1344040000, 0.1506190000, 0.1710230000, 0.1960500000, 0.2271950000, 0.2654960000, 0.3119210000", \
                           "0.1710100000, 0.1905080000, 0.2154230000, 0.2466340000, 0.2848050000, 0.3314320000, 0.3889150000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
