/* Written by pimro from its own ngspice runs (pimro library, run library-20261221T091151-2678). */
library ("pimro_starved_inv_vdd_vss__tt_025C_1v80") {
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
        index_1("0.0025058000, 0.0037369600, 0.0055730100, 0.0083111500, 0.0123946000, 0.0184843000, 0.0275661000, 0.0411100000, 0.0613082000, 0.0914304000, 0.1363520000, 0.2033450000, 0.3032530000, 0.4522480000, 0.6744480000, 1.0058200000, 1.5000000000");
        index_2("0.0157998000, 0.0231453000, 0.0339055000, 0.0496682000, 0.0727590000, 0.1065850000, 0.1561360000");
    }
    lu_table_template ("driver_waveform_17x16") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("0.0025058000, 0.0037369600, 0.0055730100, 0.0083111500, 0.0123946000, 0.0184843000, 0.0275661000, 0.0411100000, 0.0613082000, 0.0914304000, 0.1363520000, 0.2033450000, 0.3032530000, 0.4522480000, 0.6744480000, 1.0058200000, 1.5000000000");
        index_2("0.000000e+00, 0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.3000000000, 0.4000000000, 0.5000000000, 0.6000000000, 0.7000000000, 0.8000000000, 0.9000000000, 0.9500000000, 0.9800000000, 1.0000000000");
    }
    normalized_driver_waveform ("driver_waveform_17x16") {
        index_1("0.0025058000, 0.0037369600, 0.0055730100, 0.0083111500, 0.0123946000, 0.0184843000, 0.0275661000, 0.0411100000, 0.0613082000, 0.0914304000, 0.1363520000, 0.2033450000, 0.3032530000, 0.4522480000, 0.6744480000, 1.0058200000, 1.5000000000");
        index_2("0.000000e+00, 0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.3000000000, 0.4000000000, 0.5000000000, 0.6000000000, 0.7000000000, 0.8000000000, 0.9000000000, 0.9500000000, 0.9800000000, 1.0000000000");
        values("0.000000e+00, 2.505800e-05, 7.767980e-05, 0.0002205104, 0.0004435266, 0.0008494662, 0.0012303478, 0.0016062178, 0.0019870994, 0.0023880274, 0.0028290482, 0.0033552662, 0.0041922034, 0.0051594422, 0.0067957296, 0.0085372606", \
               "0.000000e+00, 3.736960e-05, 0.0001158458, 0.0003288525, 0.0006614419, 0.0012668294, 0.0018348474, 0.0023953914, 0.0029634093, 0.0035613229, 0.0042190278, 0.0050037894, 0.0062519341, 0.0076944006, 0.0101346355, 0.0127318227", \
               "0.000000e+00, 5.573010e-05, 0.0001727633, 0.0004904249, 0.0009864228, 0.0018892504, 0.0027363479, 0.0035722994, 0.0044193969, 0.0053110785, 0.0062919283, 0.0074622604, 0.0093236457, 0.0114748276, 0.0151140031, 0.0189872451", \
               "0.000000e+00, 8.311150e-05, 0.0002576456, 0.0007313812, 0.0014710735, 0.0028174798, 0.0040807746, 0.0053274472, 0.0065907420, 0.0079205259, 0.0093832883, 0.0111286299, 0.0139045540, 0.0171126579, 0.0225398388, 0.0283160881", \
               "0.000000e+00, 0.0001239460, 0.0003842326, 0.0010907248, 0.0021938442, 0.0042017694, 0.0060857486, 0.0079449386, 0.0098289178, 0.0118120538, 0.0139935034, 0.0165963694, 0.0207361658, 0.0255204814, 0.0336141552, 0.0422284022", \
               "0.000000e+00, 0.0001848430, 0.0005730133, 0.0016266184, 0.0032717211, 0.0062661777, 0.0090757913, 0.0118484363, 0.0146580499, 0.0176155379, 0.0208687747, 0.0247504777, 0.0309242339, 0.0380591737, 0.0501294216, 0.0629760101", \
               "0.000000e+00, 0.0002756610, 0.0008545491, 0.0024258168, 0.0048791997, 0.0093449079, 0.0135349551, 0.0176698701, 0.0218599173, 0.0262704933, 0.0311221269, 0.0369110079, 0.0461180853, 0.0567585999, 0.0747592632, 0.0939177027", \
               "0.000000e+00, 0.0004111000, 0.0012744100, 0.0036176800, 0.0072764700, 0.0139362900, 0.0201850100, 0.0263515100, 0.0326002300, 0.0391778300, 0.0464131900, 0.0550462900, 0.0687770300, 0.0846454900, 0.1114903200, 0.1400617700", \
               "0.000000e+00, 0.0006130820, 0.0019005542, 0.0053951216, 0.0108515514, 0.0207834798, 0.0301023262, 0.0392985562, 0.0486174026, 0.0584267146, 0.0692169578, 0.0820916798, 0.1025686186, 0.1262335838, 0.1662678384, 0.2088770374", \
               "0.000000e+00, 0.0009143040, 0.0028343424, 0.0080458752, 0.0161831808, 0.0309949056, 0.0448923264, 0.0586068864, 0.0725043072, 0.0871331712, 0.1032249216, 0.1224253056, 0.1529630592, 0.1882551936, 0.2479592448, 0.3115033728", \
               "0.000000e+00, 0.0013635200, 0.0042269120, 0.0119989760, 0.0241343040, 0.0462233280, 0.0669488320, 0.0874016320, 0.1081271360, 0.1299434560, 0.1539414080, 0.1825753280, 0.2281168960, 0.2807487680, 0.3697866240, 0.4645512640", \
               "0.000000e+00, 0.0020334500, 0.0063036950, 0.0178943600, 0.0359920650, 0.0689339550, 0.0998423950, 0.1303441450, 0.1612525850, 0.1937877850, 0.2295765050, 0.2722789550, 0.3401961850, 0.4186873550, 0.5514716400, 0.6927964150", \
               "0.000000e+00, 0.0030325300, 0.0094008430, 0.0266862640, 0.0536757810, 0.1028027670, 0.1488972230, 0.1943851730, 0.2404796290, 0.2890001090, 0.3423726370, 0.4060557670, 0.5073422690, 0.6243979270, 0.8224221360, 1.0331829710", \
               "0.000000e+00, 0.0045224800, 0.0140196880, 0.0397978240, 0.0800478960, 0.1533120720, 0.2220537680, 0.2898909680, 0.3586326640, 0.4309923440, 0.5105879920, 0.6055600720, 0.7566109040, 0.9311786320, 1.2264965760, 1.5408089360", \
               "0.000000e+00, 0.0067444800, 0.0209078880, 0.0593514240, 0.1193772960, 0.2286378720, 0.3311539680, 0.4323211680, 0.5348372640, 0.6427489440, 0.7614517920, 0.9030858720, 1.1283515040, 1.3886884320, 1.8291029760, 2.2978443360", \
               "0.000000e+00, 0.0100582000, 0.0311804200, 0.0885121600, 0.1780301400, 0.3409729800, 0.4938576200, 0.6447306200, 0.7976152600, 0.9585464600, 1.1355707800, 1.3467929800, 1.6827368600, 2.0709833800, 2.7277838400, 3.4268287400", \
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
    cell ("pimro_starved_inv_vdd_vss") {
        leakage_power () {
            value : 0.0026486669;
            when : "!A";
        }
        leakage_power () {
            value : 0.0387682920;
            when : "A";
        }
        area : 5.0150000000;
        cell_leakage_power : 0.0207084795;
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
            capacitance : 0.0195170000;
            direction : "input";
            fall_capacitance : 0.0157998889;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0195170000;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1561360000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_17x7") {
                    index_1("0.0025058000, 0.0037369600, 0.0055730100, 0.0083111500, 0.0123946000, 0.0184843000, 0.0275661000, 0.0411100000, 0.0613082000, 0.0914304000, 0.1363520000, 0.2033450000, 0.3032530000, 0.4522480000, 0.6744480000, 1.0058200000, 1.5000000000");
                    index_2("0.0157998000, 0.0231453000, 0.0339055000, 0.0496682000, 0.0727590000, 0.1065850000, 0.1561360000");
                    values("0.0298508000, 0.0364509000, 0.0457947000, 0.0591719000, 0.0784738000, 0.1064810000, 0.1472410000", \
                           "0.0301242000, 0.0367910000, 0.0461929000, 0.0596210000, 0.0789584000, 0.1069800000, 0.1477670000", \
                           "0.0306226000, 0.0373590000, 0.0468381000, 0.0603280000, 0.0797084000, 0.1077780000, 0.1485840000", \
                           "0.0314989000, 0.0383016000, 0.0478614000, 0.0614273000, 0.0808745000, 0.1089790000, 0.1498290000", \
                           "0.0330015000, 0.0398473000, 0.0494772000, 0.0631253000, 0.0826545000, 0.1108180000, 0.1517080000", \
                           "0.0351808000, 0.0422689000, 0.0520339000, 0.0657530000, 0.0853643000, 0.1136040000, 0.1545520000", \
                           "0.0382149000, 0.0455714000, 0.0557350000, 0.0697978000, 0.0894864000, 0.1178170000, 0.1588420000", \
                           "0.0424277000, 0.0501718000, 0.0607052000, 0.0753447000, 0.0956640000, 0.1241700000, 0.1652810000", \
                           "0.0479292000, 0.0562779000, 0.0675051000, 0.0827878000, 0.1039400000, 0.1334600000, 0.1749570000", \
                           "0.0545207000, 0.0639175000, 0.0763807000, 0.0927613000, 0.1150820000, 0.1457790000, 0.1888270000", \
                           "0.0623295000, 0.0730971000, 0.0870737000, 0.1055500000, 0.1296920000, 0.1623540000, 0.2071450000", \
                           "0.0708776000, 0.0835034000, 0.0998678000, 0.1207510000, 0.1481480000, 0.1838750000, 0.2317200000", \
                           "0.0797716000, 0.0948489000, 0.1140960000, 0.1387280000, 0.1700590000, 0.2105590000, 0.2635090000", \
                           "0.0883564000, 0.1063130000, 0.1293550000, 0.1585390000, 0.1955180000, 0.2424150000, 0.3023320000", \
                           "0.0959559000, 0.1171600000, 0.1445050000, 0.1794370000, 0.2234440000, 0.2788310000, 0.3486920000", \
                           "0.1010840000, 0.1262190000, 0.1586530000, 0.1999850000, 0.2526230000, 0.3186260000, 0.4011510000", \
                           "0.1015170000, 0.1312930000, 0.1697590000, 0.2187960000, 0.2810170000, 0.3598470000, 0.4584890000");
                }
                cell_rise ("delay_17x7") {
                    index_1("0.0025058000, 0.0037369600, 0.0055730100, 0.0083111500, 0.0123946000, 0.0184843000, 0.0275661000, 0.0411100000, 0.0613082000, 0.0914304000, 0.1363520000, 0.2033450000, 0.3032530000, 0.4522480000, 0.6744480000, 1.0058200000, 1.5000000000");
                    index_2("0.0157998000, 0.0231453000, 0.0339055000, 0.0496682000, 0.0727590000, 0.1065850000, 0.1561360000");
                    values("0.0169052000, 0.0207259000, 0.0261863000, 0.0340941000, 0.0456021000, 0.0624115000, 0.0870053000", \
                           "0.0176306000, 0.0214853000, 0.0269760000, 0.0349007000, 0.0464302000, 0.0632398000, 0.0878350000", \
                           "0.0187193000, 0.0226046000, 0.0281286000, 0.0360785000, 0.0476202000, 0.0644563000, 0.0890683000", \
                           "0.0203274000, 0.0242799000, 0.0298369000, 0.0378224000, 0.0493828000, 0.0662498000, 0.0908625000", \
                           "0.0224234000, 0.0266269000, 0.0323965000, 0.0404178000, 0.0520037000, 0.0688958000, 0.0935400000", \
                           "0.0252684000, 0.0297054000, 0.0358170000, 0.0442272000, 0.0559359000, 0.0728348000, 0.0974774000", \
                           "0.0291002000, 0.0339400000, 0.0403747000, 0.0492765000, 0.0615783000, 0.0787260000, 0.1034150000", \
                           "0.0341696000, 0.0394852000, 0.0465784000, 0.0560480000, 0.0690466000, 0.0870895000, 0.1122430000", \
                           "0.0404189000, 0.0467179000, 0.0547656000, 0.0651691000, 0.0791374000, 0.0981533000, 0.1246280000", \
                           "0.0484504000, 0.0557038000, 0.0651333000, 0.0771987000, 0.0925638000, 0.1131650000, 0.1410430000", \
                           "0.0582375000, 0.0671560000, 0.0782055000, 0.0922594000, 0.1102370000, 0.1329840000, 0.1633210000", \
                           "0.0702733000, 0.0810751000, 0.0946525000, 0.1114020000, 0.1322760000, 0.1589880000, 0.1926550000", \
                           "0.0850287000, 0.0982873000, 0.1147080000, 0.1351860000, 0.1603310000, 0.1913700000, 0.2309750000", \
                           "0.1031290000, 0.1193030000, 0.1394860000, 0.1643100000, 0.1950260000, 0.2326100000, 0.2786580000", \
                           "0.1257890000, 0.1452410000, 0.1697990000, 0.2003150000, 0.2375660000, 0.2834260000, 0.3394030000", \
                           "0.1548360000, 0.1779090000, 0.2073710000, 0.2443290000, 0.2901110000, 0.3458120000, 0.4139550000", \
                           "0.1921930000, 0.2198610000, 0.2548430000, 0.2990580000, 0.3544420000, 0.4227340000, 0.5057870000");
                }
                fall_transition ("delay_17x7") {
                    index_1("0.0025058000, 0.0037369600, 0.0055730100, 0.0083111500, 0.0123946000, 0.0184843000, 0.0275661000, 0.0411100000, 0.0613082000, 0.0914304000, 0.1363520000, 0.2033450000, 0.3032530000, 0.4522480000, 0.6744480000, 1.0058200000, 1.5000000000");
                    index_2("0.0157998000, 0.0231453000, 0.0339055000, 0.0496682000, 0.0727590000, 0.1065850000, 0.1561360000");
                    values("0.0254955000, 0.0336141000, 0.0454169000, 0.0625808000, 0.0876028000, 0.1241110000, 0.1776760000", \
                           "0.0254965000, 0.0336199000, 0.0454116000, 0.0625531000, 0.0875730000, 0.1241510000, 0.1776710000", \
                           "0.0254813000, 0.0336168000, 0.0454318000, 0.0625749000, 0.0876020000, 0.1241420000, 0.1776540000", \
                           "0.0255024000, 0.0336161000, 0.0454298000, 0.0625752000, 0.0875812000, 0.1241750000, 0.1776490000", \
                           "0.0258319000, 0.0337920000, 0.0454749000, 0.0625609000, 0.0876070000, 0.1241570000, 0.1776840000", \
                           "0.0266218000, 0.0344550000, 0.0459467000, 0.0628049000, 0.0876134000, 0.1241430000, 0.1776470000", \
                           "0.0277742000, 0.0357437000, 0.0470873000, 0.0636609000, 0.0881651000, 0.1242590000, 0.1776340000", \
                           "0.0297839000, 0.0376051000, 0.0490512000, 0.0656184000, 0.0896172000, 0.1253350000, 0.1780550000", \
                           "0.0330112000, 0.0409602000, 0.0521932000, 0.0686587000, 0.0927887000, 0.1277860000, 0.1798370000", \
                           "0.0378999000, 0.0460195000, 0.0573518000, 0.0737409000, 0.0975906000, 0.1326320000, 0.1838570000", \
                           "0.0444994000, 0.0532429000, 0.0653211000, 0.0817371000, 0.1055380000, 0.1402700000, 0.1913340000", \
                           "0.0536405000, 0.0633280000, 0.0760767000, 0.0937617000, 0.1178820000, 0.1525440000, 0.2032220000", \
                           "0.0653122000, 0.0764764000, 0.0910892000, 0.1099660000, 0.1360390000, 0.1714800000, 0.2219560000", \
                           "0.0804306000, 0.0935549000, 0.1102420000, 0.1321850000, 0.1602250000, 0.1985300000, 0.2505510000", \
                           "0.0994862000, 0.1151210000, 0.1351750000, 0.1604010000, 0.1929830000, 0.2346690000, 0.2906780000", \
                           "0.1242900000, 0.1426640000, 0.1664560000, 0.1967610000, 0.2346990000, 0.2829310000, 0.3450470000", \
                           "0.1570170000, 0.1790520000, 0.2068870000, 0.2425110000, 0.2878920000, 0.3444940000, 0.4159480000");
                }
                rise_transition ("delay_17x7") {
                    index_1("0.0025058000, 0.0037369600, 0.0055730100, 0.0083111500, 0.0123946000, 0.0184843000, 0.0275661000, 0.0411100000, 0.0613082000, 0.0914304000, 0.1363520000, 0.2033450000, 0.3032530000, 0.4522480000, 0.6744480000, 1.0058200000, 1.5000000000");
                    index_2("0.0157998000, 0.0231453000, 0.0339055000, 0.0496682000, 0.0727590000, 0.1065850000, 0.1561360000");
                    values("0.0155498000, 0.0208216000, 0.0285477000, 0.0398346000, 0.0563954000, 0.0806167000, 0.1161540000", \
                           "0.0155533000, 0.0208221000, 0.0285351000, 0.0398534000, 0.0564026000, 0.0806358000, 0.1161300000", \
                           "0.0156583000, 0.0208396000, 0.0285406000, 0.0398396000, 0.0563839000, 0.0806245000, 0.1161440000", \
                           "0.0160530000, 0.0211399000, 0.0286927000, 0.0398704000, 0.0563998000, 0.0806350000, 0.1161170000", \
                           "0.0168702000, 0.0218390000, 0.0292341000, 0.0402121000, 0.0565133000, 0.0806319000, 0.1161420000", \
                           "0.0179310000, 0.0230521000, 0.0303639000, 0.0411481000, 0.0571608000, 0.0809159000, 0.1161560000", \
                           "0.0196617000, 0.0246974000, 0.0321938000, 0.0430013000, 0.0586255000, 0.0820006000, 0.1167220000", \
                           "0.0224395000, 0.0275887000, 0.0348698000, 0.0456874000, 0.0615328000, 0.0843616000, 0.1184950000", \
                           "0.0267026000, 0.0317110000, 0.0392682000, 0.0499296000, 0.0656923000, 0.0887287000, 0.1221390000", \
                           "0.0322220000, 0.0380138000, 0.0456543000, 0.0564880000, 0.0721809000, 0.0951568000, 0.1287220000", \
                           "0.0400602000, 0.0462838000, 0.0548256000, 0.0662321000, 0.0820742000, 0.1049860000, 0.1384970000", \
                           "0.0505846000, 0.0578363000, 0.0670703000, 0.0796622000, 0.0967256000, 0.1199520000, 0.1533440000", \
                           "0.0638541000, 0.0727701000, 0.0838994000, 0.0978260000, 0.1166040000, 0.1416270000, 0.1755470000", \
                           "0.0812410000, 0.0919328000, 0.1055310000, 0.1225180000, 0.1433870000, 0.1710890000, 0.2080100000", \
                           "0.1035490000, 0.1168810000, 0.1333170000, 0.1539220000, 0.1795320000, 0.2106550000, 0.2518150000", \
                           "0.1328680000, 0.1489120000, 0.1693050000, 0.1945330000, 0.2253920000, 0.2637230000, 0.3100610000", \
                           "0.1723390000, 0.1914360000, 0.2160310000, 0.2468550000, 0.2849740000, 0.3310500000, 0.3886010000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
