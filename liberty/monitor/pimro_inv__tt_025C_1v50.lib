/* Written by pimro from its own ngspice runs (pimro library, run library-20261221T091151-2678). */
library ("pimro_inv__tt_025C_1v50") {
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
    lu_table_template ("delay_18x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0022656000, 0.0033198500, 0.0048646900, 0.0071283700, 0.0104454000, 0.0153060000, 0.0224284000, 0.0328650000, 0.0481581000, 0.0705676000, 0.1034050000, 0.1515220000, 0.2220300000, 0.3253480000, 0.4767430000, 0.6985860000, 1.0236600000, 1.5000000000");
        index_2("0.0150164000, 0.0219727000, 0.0321515000, 0.0470455000, 0.0688392000, 0.1007290000, 0.1473910000");
    }
    lu_table_template ("driver_waveform_18x16") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("0.0022656000, 0.0033198500, 0.0048646900, 0.0071283700, 0.0104454000, 0.0153060000, 0.0224284000, 0.0328650000, 0.0481581000, 0.0705676000, 0.1034050000, 0.1515220000, 0.2220300000, 0.3253480000, 0.4767430000, 0.6985860000, 1.0236600000, 1.5000000000");
        index_2("0.000000e+00, 0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.3000000000, 0.4000000000, 0.5000000000, 0.6000000000, 0.7000000000, 0.8000000000, 0.9000000000, 0.9500000000, 0.9800000000, 1.0000000000");
    }
    normalized_driver_waveform ("driver_waveform_18x16") {
        index_1("0.0022656000, 0.0033198500, 0.0048646900, 0.0071283700, 0.0104454000, 0.0153060000, 0.0224284000, 0.0328650000, 0.0481581000, 0.0705676000, 0.1034050000, 0.1515220000, 0.2220300000, 0.3253480000, 0.4767430000, 0.6985860000, 1.0236600000, 1.5000000000");
        index_2("0.000000e+00, 0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.3000000000, 0.4000000000, 0.5000000000, 0.6000000000, 0.7000000000, 0.8000000000, 0.9000000000, 0.9500000000, 0.9800000000, 1.0000000000");
        values("0.000000e+00, 2.265600e-05, 7.023360e-05, 0.0001993728, 0.0004010112, 0.0007680384, 0.0011124096, 0.0014522496, 0.0017966208, 0.0021591168, 0.0025578624, 0.0030336384, 0.0037903488, 0.0046648704, 0.0061443072, 0.0077188992", \
               "0.000000e+00, 3.319850e-05, 0.0001029153, 0.0002921468, 0.0005876135, 0.0011254292, 0.0016300463, 0.0021280239, 0.0026326411, 0.0031638170, 0.0037481107, 0.0044452792, 0.0055541091, 0.0068355712, 0.0090034332, 0.0113107289", \
               "0.000000e+00, 4.864690e-05, 0.0001508054, 0.0004280927, 0.0008610501, 0.0016491299, 0.0023885628, 0.0031182663, 0.0038576992, 0.0046360496, 0.0054922350, 0.0065138199, 0.0081386264, 0.0100163967, 0.0131930393, 0.0165739988", \
               "0.000000e+00, 7.128370e-05, 0.0002209795, 0.0006272966, 0.0012617215, 0.0024165174, 0.0035000297, 0.0045692852, 0.0056527974, 0.0067933366, 0.0080479297, 0.0095448874, 0.0119257630, 0.0146773138, 0.0193321394, 0.0242863566", \
               "0.000000e+00, 0.0001044540, 0.0003238074, 0.0009191952, 0.0018488358, 0.0035409906, 0.0051286914, 0.0066955014, 0.0082832022, 0.0099544662, 0.0117928566, 0.0139863906, 0.0174751542, 0.0215070786, 0.0283279248, 0.0355874778", \
               "0.000000e+00, 0.0001530600, 0.0004744860, 0.0013469280, 0.0027091620, 0.0051887340, 0.0075152460, 0.0098111460, 0.0121376580, 0.0145866180, 0.0172804740, 0.0204947340, 0.0256069380, 0.0315150540, 0.0415098720, 0.0521475420", \
               "0.000000e+00, 0.0002242840, 0.0006952804, 0.0019736992, 0.0039698268, 0.0076032276, 0.0110123444, 0.0143766044, 0.0177857212, 0.0213742652, 0.0253216636, 0.0300316276, 0.0375227132, 0.0461800756, 0.0608258208, 0.0764135588", \
               "0.000000e+00, 0.0003286500, 0.0010188150, 0.0028921200, 0.0058171050, 0.0111412350, 0.0161367150, 0.0210664650, 0.0260619450, 0.0313203450, 0.0371045850, 0.0440062350, 0.0549831450, 0.0676690350, 0.0891298800, 0.1119710550", \
               "0.000000e+00, 0.0004815810, 0.0014929011, 0.0042379128, 0.0085239837, 0.0163255959, 0.0236456271, 0.0308693421, 0.0381893733, 0.0458946693, 0.0543704949, 0.0644836959, 0.0805685013, 0.0991575279, 0.1306047672, 0.1640746467", \
               "0.000000e+00, 0.0007056760, 0.0021875956, 0.0062099488, 0.0124904652, 0.0239224164, 0.0346486916, 0.0452338316, 0.0559601068, 0.0672509228, 0.0796708204, 0.0944900164, 0.1180595948, 0.1452986884, 0.1913793312, 0.2404238132", \
               "0.000000e+00, 0.0010340500, 0.0032055550, 0.0090996400, 0.0183026850, 0.0350542950, 0.0507718550, 0.0662826050, 0.0820001650, 0.0985449650, 0.1167442450, 0.1384592950, 0.1729965650, 0.2129108950, 0.2804343600, 0.3523008350", \
               "0.000000e+00, 0.0015152200, 0.0046971820, 0.0133339360, 0.0268193940, 0.0513659580, 0.0743973020, 0.0971256020, 0.1201569460, 0.1444004660, 0.1710683380, 0.2028879580, 0.2534963060, 0.3119837980, 0.4109276640, 0.5162354540", \
               "0.000000e+00, 0.0022203000, 0.0068829300, 0.0195386400, 0.0392993100, 0.0752681700, 0.1090167300, 0.1423212300, 0.1760697900, 0.2115945900, 0.2506718700, 0.2972981700, 0.3714561900, 0.4571597700, 0.6021453600, 0.7564562100", \
               "0.000000e+00, 0.0032534800, 0.0100857880, 0.0286306240, 0.0575865960, 0.1102929720, 0.1597458680, 0.2085480680, 0.2580009640, 0.3100566440, 0.3673178920, 0.4356409720, 0.5443072040, 0.6698915320, 0.8823437760, 1.1084606360", \
               "0.000000e+00, 0.0047674300, 0.0147790330, 0.0419533840, 0.0843835110, 0.1616158770, 0.2340808130, 0.3055922630, 0.3780571990, 0.4543360790, 0.5382428470, 0.6383588770, 0.7975910390, 0.9816138370, 1.2929270160, 1.6242634010", \
               "0.000000e+00, 0.0069858600, 0.0216561660, 0.0614755680, 0.1236497220, 0.2368206540, 0.3430057260, 0.4477936260, 0.5539786980, 0.6657524580, 0.7887035940, 0.9354066540, 1.1687343780, 1.4383885740, 1.8945652320, 2.3800825020", \
               "0.000000e+00, 0.0102366000, 0.0317334600, 0.0900820800, 0.1811878200, 0.3470207400, 0.5026170600, 0.6561660600, 0.8117623800, 0.9755479800, 1.1557121400, 1.3706807400, 1.7125831800, 2.1077159400, 2.7761659200, 3.4876096200", \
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
    cell ("pimro_inv") {
        leakage_power () {
            value : 0.0016634314;
            when : "!A";
        }
        leakage_power () {
            value : 0.0164085405;
            when : "A";
        }
        area : 2.6400000000;
        cell_leakage_power : 0.0090359860;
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
            capacitance : 0.0184238667;
            direction : "input";
            fall_capacitance : 0.0150164000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0184238667;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1473910000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_18x7") {
                    index_1("0.0022656000, 0.0033198500, 0.0048646900, 0.0071283700, 0.0104454000, 0.0153060000, 0.0224284000, 0.0328650000, 0.0481581000, 0.0705676000, 0.1034050000, 0.1515220000, 0.2220300000, 0.3253480000, 0.4767430000, 0.6985860000, 1.0236600000, 1.5000000000");
                    index_2("0.0150164000, 0.0219727000, 0.0321515000, 0.0470455000, 0.0688392000, 0.1007290000, 0.1473910000");
                    values("0.0215381000, 0.0261026000, 0.0326848000, 0.0422453000, 0.0561850000, 0.0765434000, 0.1062990000", \
                           "0.0221011000, 0.0266988000, 0.0333074000, 0.0428887000, 0.0568383000, 0.0772065000, 0.1069740000", \
                           "0.0229374000, 0.0275775000, 0.0342204000, 0.0438233000, 0.0577901000, 0.0781680000, 0.1079520000", \
                           "0.0241888000, 0.0288766000, 0.0355635000, 0.0452036000, 0.0591968000, 0.0795911000, 0.1093760000", \
                           "0.0260496000, 0.0308100000, 0.0375475000, 0.0472283000, 0.0612561000, 0.0816752000, 0.1114810000", \
                           "0.0285143000, 0.0335480000, 0.0404808000, 0.0502096000, 0.0642806000, 0.0847305000, 0.1145490000", \
                           "0.0317803000, 0.0371256000, 0.0444507000, 0.0545677000, 0.0687302000, 0.0892187000, 0.1190770000", \
                           "0.0361894000, 0.0419332000, 0.0496586000, 0.0603424000, 0.0751253000, 0.0958213000, 0.1257140000", \
                           "0.0419797000, 0.0482404000, 0.0566700000, 0.0679493000, 0.0835390000, 0.1051750000, 0.1354570000", \
                           "0.0492142000, 0.0564836000, 0.0657949000, 0.0781406000, 0.0946778000, 0.1174490000, 0.1491330000", \
                           "0.0583425000, 0.0666779000, 0.0775361000, 0.0914272000, 0.1094950000, 0.1337800000, 0.1670530000", \
                           "0.0697353000, 0.0796220000, 0.0920961000, 0.1082200000, 0.1287980000, 0.1553380000, 0.1909930000", \
                           "0.0835073000, 0.0955152000, 0.1105620000, 0.1291960000, 0.1530480000, 0.1834650000, 0.2224210000", \
                           "0.1002350000, 0.1148290000, 0.1330400000, 0.1556380000, 0.1834230000, 0.2185350000, 0.2634310000", \
                           "0.1198190000, 0.1380700000, 0.1604230000, 0.1877570000, 0.2215290000, 0.2627720000, 0.3143960000", \
                           "0.1421540000, 0.1650810000, 0.1930450000, 0.2268240000, 0.2676670000, 0.3177590000, 0.3788420000", \
                           "0.1670980000, 0.1958440000, 0.2309230000, 0.2732570000, 0.3239610000, 0.3846000000, 0.4586600000", \
                           "0.1929370000, 0.2295980000, 0.2737370000, 0.3269790000, 0.3905230000, 0.4659760000, 0.5557320000");
                }
                cell_rise ("delay_18x7") {
                    index_1("0.0022656000, 0.0033198500, 0.0048646900, 0.0071283700, 0.0104454000, 0.0153060000, 0.0224284000, 0.0328650000, 0.0481581000, 0.0705676000, 0.1034050000, 0.1515220000, 0.2220300000, 0.3253480000, 0.4767430000, 0.6985860000, 1.0236600000, 1.5000000000");
                    index_2("0.0150164000, 0.0219727000, 0.0321515000, 0.0470455000, 0.0688392000, 0.1007290000, 0.1473910000");
                    values("0.0226264000, 0.0278804000, 0.0354617000, 0.0464622000, 0.0624979000, 0.0858965000, 0.1201250000", \
                           "0.0233459000, 0.0286305000, 0.0362320000, 0.0472517000, 0.0632947000, 0.0867184000, 0.1209460000", \
                           "0.0244186000, 0.0297348000, 0.0373642000, 0.0484032000, 0.0644607000, 0.0878923000, 0.1221300000", \
                           "0.0260272000, 0.0313756000, 0.0390316000, 0.0500958000, 0.0661780000, 0.0896294000, 0.1238670000", \
                           "0.0284461000, 0.0338181000, 0.0415036000, 0.0525934000, 0.0686973000, 0.0921748000, 0.1264130000", \
                           "0.0317056000, 0.0373890000, 0.0451676000, 0.0562906000, 0.0724225000, 0.0959104000, 0.1301790000", \
                           "0.0360203000, 0.0420815000, 0.0503513000, 0.0617395000, 0.0778984000, 0.1014010000, 0.1357050000", \
                           "0.0419411000, 0.0483139000, 0.0571446000, 0.0692516000, 0.0859670000, 0.1095030000, 0.1438180000", \
                           "0.0497345000, 0.0568416000, 0.0662360000, 0.0791306000, 0.0968740000, 0.1213680000, 0.1557430000", \
                           "0.0602092000, 0.0680408000, 0.0785253000, 0.0924187000, 0.1112640000, 0.1372780000, 0.1731620000", \
                           "0.0734379000, 0.0829037000, 0.0947417000, 0.1101730000, 0.1307080000, 0.1582680000, 0.1964000000", \
                           "0.0904650000, 0.1016660000, 0.1159550000, 0.1337600000, 0.1564550000, 0.1866800000, 0.2270550000", \
                           "0.1126590000, 0.1260060000, 0.1428120000, 0.1641720000, 0.1907360000, 0.2241710000, 0.2686000000", \
                           "0.1405730000, 0.1574290000, 0.1778700000, 0.2029440000, 0.2347080000, 0.2740880000, 0.3233010000", \
                           "0.1758320000, 0.1969000000, 0.2226420000, 0.2535010000, 0.2908690000, 0.3378840000, 0.3961000000", \
                           "0.2206620000, 0.2470080000, 0.2791090000, 0.3179340000, 0.3641930000, 0.4195610000, 0.4889210000", \
                           "0.2766640000, 0.3104700000, 0.3508800000, 0.3992600000, 0.4573190000, 0.5262050000, 0.6080260000", \
                           "0.3462970000, 0.3896690000, 0.4415210000, 0.5027010000, 0.5748880000, 0.6612740000, 0.7634040000");
                }
                fall_transition ("delay_18x7") {
                    index_1("0.0022656000, 0.0033198500, 0.0048646900, 0.0071283700, 0.0104454000, 0.0153060000, 0.0224284000, 0.0328650000, 0.0481581000, 0.0705676000, 0.1034050000, 0.1515220000, 0.2220300000, 0.3253480000, 0.4767430000, 0.6985860000, 1.0236600000, 1.5000000000");
                    index_2("0.0150164000, 0.0219727000, 0.0321515000, 0.0470455000, 0.0688392000, 0.1007290000, 0.1473910000");
                    values("0.0163888000, 0.0221624000, 0.0306098000, 0.0429820000, 0.0610941000, 0.0875929000, 0.1263400000", \
                           "0.0163875000, 0.0221595000, 0.0306125000, 0.0429911000, 0.0610958000, 0.0875887000, 0.1263530000", \
                           "0.0163845000, 0.0221633000, 0.0306103000, 0.0429803000, 0.0610902000, 0.0875896000, 0.1263570000", \
                           "0.0164377000, 0.0221622000, 0.0306094000, 0.0429881000, 0.0610951000, 0.0875924000, 0.1263380000", \
                           "0.0167890000, 0.0223971000, 0.0307192000, 0.0429932000, 0.0610916000, 0.0875937000, 0.1263640000", \
                           "0.0175344000, 0.0230681000, 0.0312202000, 0.0432878000, 0.0611775000, 0.0875883000, 0.1263540000", \
                           "0.0185800000, 0.0242199000, 0.0323299000, 0.0441929000, 0.0617780000, 0.0878233000, 0.1263580000", \
                           "0.0201049000, 0.0258089000, 0.0341287000, 0.0460260000, 0.0632361000, 0.0888641000, 0.1268380000", \
                           "0.0226948000, 0.0284101000, 0.0366502000, 0.0487158000, 0.0661131000, 0.0911501000, 0.1285350000", \
                           "0.0263938000, 0.0322604000, 0.0407685000, 0.0527083000, 0.0701808000, 0.0955797000, 0.1320810000", \
                           "0.0313941000, 0.0379029000, 0.0465731000, 0.0588993000, 0.0763539000, 0.1017080000, 0.1387330000", \
                           "0.0381658000, 0.0452729000, 0.0550016000, 0.0676404000, 0.0855845000, 0.1110240000, 0.1480490000", \
                           "0.0476095000, 0.0554933000, 0.0657715000, 0.0800705000, 0.0989259000, 0.1248650000, 0.1619920000", \
                           "0.0598371000, 0.0691949000, 0.0810247000, 0.0960610000, 0.1169380000, 0.1446330000, 0.1824340000", \
                           "0.0762331000, 0.0870350000, 0.1010020000, 0.1185280000, 0.1408800000, 0.1711170000, 0.2116130000", \
                           "0.0984971000, 0.1113710000, 0.1271320000, 0.1478880000, 0.1732880000, 0.2061670000, 0.2504760000", \
                           "0.1281370000, 0.1435610000, 0.1627400000, 0.1860880000, 0.2163850000, 0.2543240000, 0.3027220000", \
                           "0.1684230000, 0.1870470000, 0.2099800000, 0.2380590000, 0.2728580000, 0.3169920000, 0.3733620000");
                }
                rise_transition ("delay_18x7") {
                    index_1("0.0022656000, 0.0033198500, 0.0048646900, 0.0071283700, 0.0104454000, 0.0153060000, 0.0224284000, 0.0328650000, 0.0481581000, 0.0705676000, 0.1034050000, 0.1515220000, 0.2220300000, 0.3253480000, 0.4767430000, 0.6985860000, 1.0236600000, 1.5000000000");
                    index_2("0.0150164000, 0.0219727000, 0.0321515000, 0.0470455000, 0.0688392000, 0.1007290000, 0.1473910000");
                    values("0.0206040000, 0.0277994000, 0.0383301000, 0.0537362000, 0.0762546000, 0.1092200000, 0.1574610000", \
                           "0.0206007000, 0.0278000000, 0.0383306000, 0.0537296000, 0.0762507000, 0.1092150000, 0.1574660000", \
                           "0.0205982000, 0.0278028000, 0.0383302000, 0.0537127000, 0.0762447000, 0.1092020000, 0.1574680000", \
                           "0.0206712000, 0.0278043000, 0.0383314000, 0.0537257000, 0.0762437000, 0.1092340000, 0.1574610000", \
                           "0.0211328000, 0.0280924000, 0.0384276000, 0.0537318000, 0.0762670000, 0.1092150000, 0.1574480000", \
                           "0.0221625000, 0.0289333000, 0.0390065000, 0.0540190000, 0.0762738000, 0.1092360000, 0.1574570000", \
                           "0.0236282000, 0.0305263000, 0.0403940000, 0.0550726000, 0.0768907000, 0.1093650000, 0.1574710000", \
                           "0.0255563000, 0.0327254000, 0.0428275000, 0.0571778000, 0.0785819000, 0.1103990000, 0.1577620000", \
                           "0.0286783000, 0.0356830000, 0.0460588000, 0.0608564000, 0.0818291000, 0.1130090000, 0.1594130000", \
                           "0.0332597000, 0.0405959000, 0.0507207000, 0.0656439000, 0.0873271000, 0.1180350000, 0.1634330000", \
                           "0.0397375000, 0.0472142000, 0.0580232000, 0.0728519000, 0.0944349000, 0.1260570000, 0.1709820000", \
                           "0.0487988000, 0.0571175000, 0.0678072000, 0.0835523000, 0.1053270000, 0.1368120000, 0.1827520000", \
                           "0.0606960000, 0.0701248000, 0.0824269000, 0.0982296000, 0.1210390000, 0.1528410000, 0.1988450000", \
                           "0.0776577000, 0.0874954000, 0.1013770000, 0.1194340000, 0.1428950000, 0.1759470000, 0.2225010000", \
                           "0.1009640000, 0.1125810000, 0.1271270000, 0.1472590000, 0.1740290000, 0.2083890000, 0.2564380000", \
                           "0.1318170000, 0.1461100000, 0.1635680000, 0.1850680000, 0.2144860000, 0.2538560000, 0.3041430000", \
                           "0.1732340000, 0.1906210000, 0.2121470000, 0.2383280000, 0.2703210000, 0.3130840000, 0.3710710000", \
                           "0.2292740000, 0.2505090000, 0.2768630000, 0.3088730000, 0.3476510000, 0.3950520000, 0.4575570000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
