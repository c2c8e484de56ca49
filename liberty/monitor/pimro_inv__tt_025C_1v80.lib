/* Written by pimro from its own ngspice runs (pimro library, run library-20261220T182242-11481). */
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
    lu_table_template ("delay_13x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0023933000, 0.0035165000, 0.0051668200, 0.0075916500, 0.0111545000, 0.0163894000, 0.0240810000, 0.0353825000, 0.0519878000, 0.0763861000, 0.1122350000, 0.1649070000, 0.2423000000");
        index_2("0.0206237000, 0.0291667000, 0.0412484000, 0.0583347000, 0.0824987000, 0.1166720000, 0.1650010000");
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
            capacitance : 0.0206251111;
            direction : "input";
            fall_capacitance : 0.0206237778;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0206251111;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1650010000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_13x7") {
                    index_1("0.0023933000, 0.0035165000, 0.0051668200, 0.0075916500, 0.0111545000, 0.0163894000, 0.0240810000, 0.0353825000, 0.0519878000, 0.0763861000, 0.1122350000, 0.1649070000, 0.2423000000");
                    index_2("0.0206237000, 0.0291667000, 0.0412484000, 0.0583347000, 0.0824987000, 0.1166720000, 0.1650010000");
                    values("0.0203684000, 0.0248463000, 0.0310935000, 0.0398611000, 0.0522046000, 0.0696383000, 0.0942598000", \
                           "0.0206419000, 0.0251556000, 0.0314330000, 0.0402231000, 0.0525901000, 0.0700258000, 0.0946660000", \
                           "0.0210623000, 0.0256188000, 0.0319357000, 0.0407571000, 0.0531472000, 0.0705976000, 0.0952492000", \
                           "0.0217167000, 0.0263237000, 0.0326868000, 0.0415455000, 0.0539685000, 0.0714521000, 0.0961125000", \
                           "0.0227399000, 0.0273959000, 0.0338083000, 0.0427175000, 0.0551799000, 0.0726949000, 0.0973813000", \
                           "0.0243454000, 0.0290339000, 0.0354986000, 0.0444616000, 0.0569679000, 0.0745304000, 0.0992415000", \
                           "0.0268563000, 0.0315568000, 0.0380524000, 0.0470681000, 0.0596332000, 0.0772376000, 0.1019950000", \
                           "0.0307497000, 0.0354302000, 0.0419364000, 0.0509787000, 0.0635907000, 0.0812468000, 0.1060600000", \
                           "0.0358047000, 0.0412141000, 0.0478219000, 0.0568628000, 0.0694974000, 0.0871896000, 0.1120560000", \
                           "0.0414569000, 0.0480640000, 0.0560784000, 0.0657104000, 0.0783320000, 0.0960448000, 0.1209320000", \
                           "0.0476830000, 0.0557594000, 0.0655425000, 0.0773314000, 0.0914725000, 0.1092230000, 0.1340880000", \
                           "0.0542947000, 0.0641627000, 0.0761435000, 0.0905502000, 0.1078110000, 0.1284140000, 0.1536530000", \
                           "0.0609439000, 0.0729976000, 0.0876361000, 0.1052750000, 0.1263450000, 0.1515640000, 0.1815010000");
                }
                cell_rise ("delay_13x7") {
                    index_1("0.0023933000, 0.0035165000, 0.0051668200, 0.0075916500, 0.0111545000, 0.0163894000, 0.0240810000, 0.0353825000, 0.0519878000, 0.0763861000, 0.1122350000, 0.1649070000, 0.2423000000");
                    index_2("0.0206237000, 0.0291667000, 0.0412484000, 0.0583347000, 0.0824987000, 0.1166720000, 0.1650010000");
                    values("0.0183260000, 0.0226829000, 0.0287672000, 0.0373099000, 0.0493414000, 0.0663174000, 0.0902793000", \
                           "0.0187161000, 0.0231003000, 0.0292073000, 0.0377623000, 0.0498105000, 0.0667972000, 0.0907851000", \
                           "0.0193172000, 0.0237271000, 0.0298581000, 0.0384401000, 0.0504849000, 0.0674875000, 0.0915124000", \
                           "0.0202347000, 0.0246700000, 0.0308289000, 0.0394290000, 0.0515220000, 0.0685419000, 0.0925476000", \
                           "0.0216411000, 0.0260944000, 0.0322867000, 0.0409157000, 0.0530278000, 0.0700700000, 0.0940830000", \
                           "0.0238002000, 0.0282565000, 0.0344618000, 0.0431233000, 0.0552623000, 0.0723326000, 0.0963919000", \
                           "0.0270932000, 0.0315274000, 0.0377292000, 0.0464103000, 0.0585754000, 0.0756669000, 0.0997356000", \
                           "0.0320908000, 0.0364768000, 0.0426453000, 0.0513061000, 0.0634804000, 0.0806080000, 0.1047160000", \
                           "0.0389677000, 0.0439080000, 0.0500095000, 0.0586404000, 0.0707955000, 0.0878884000, 0.1119980000", \
                           "0.0472413000, 0.0534139000, 0.0607753000, 0.0695639000, 0.0816615000, 0.0987575000, 0.1228690000", \
                           "0.0573345000, 0.0650210000, 0.0741748000, 0.0850218000, 0.0978168000, 0.1148400000, 0.1389060000", \
                           "0.0695505000, 0.0791694000, 0.0905831000, 0.1040790000, 0.1199780000, 0.1386830000, 0.1626260000", \
                           "0.0843448000, 0.0962941000, 0.1105590000, 0.1274230000, 0.1472010000, 0.1704220000, 0.1976550000");
                }
                fall_transition ("delay_13x7") {
                    index_1("0.0023933000, 0.0035165000, 0.0051668200, 0.0075916500, 0.0111545000, 0.0163894000, 0.0240810000, 0.0353825000, 0.0519878000, 0.0763861000, 0.1122350000, 0.1649070000, 0.2423000000");
                    index_2("0.0206237000, 0.0291667000, 0.0412484000, 0.0583347000, 0.0824987000, 0.1166720000, 0.1650010000");
                    values("0.0166926000, 0.0223327000, 0.0303096000, 0.0415953000, 0.0575446000, 0.0801090000, 0.1120460000", \
                           "0.0166923000, 0.0223274000, 0.0303090000, 0.0415949000, 0.0575552000, 0.0801072000, 0.1120480000", \
                           "0.0166910000, 0.0223297000, 0.0303053000, 0.0415927000, 0.0575538000, 0.0801223000, 0.1120290000", \
                           "0.0166925000, 0.0223276000, 0.0303081000, 0.0415886000, 0.0575537000, 0.0801234000, 0.1120460000", \
                           "0.0166886000, 0.0223282000, 0.0303116000, 0.0415930000, 0.0575559000, 0.0801282000, 0.1120340000", \
                           "0.0166900000, 0.0223280000, 0.0303111000, 0.0415905000, 0.0575536000, 0.0801198000, 0.1120310000", \
                           "0.0168335000, 0.0223343000, 0.0303122000, 0.0415913000, 0.0575522000, 0.0801278000, 0.1120200000", \
                           "0.0181766000, 0.0230765000, 0.0304919000, 0.0415960000, 0.0575561000, 0.0801062000, 0.1120460000", \
                           "0.0215208000, 0.0256821000, 0.0322648000, 0.0423820000, 0.0576150000, 0.0801123000, 0.1120450000", \
                           "0.0267564000, 0.0311516000, 0.0367198000, 0.0456300000, 0.0594831000, 0.0805532000, 0.1120490000", \
                           "0.0333065000, 0.0386044000, 0.0450306000, 0.0529622000, 0.0650048000, 0.0839553000, 0.1131470000", \
                           "0.0416104000, 0.0480360000, 0.0557897000, 0.0651060000, 0.0765399000, 0.0929851000, 0.1191620000", \
                           "0.0520858000, 0.0598767000, 0.0693382000, 0.0806796000, 0.0943239000, 0.1107050000, 0.1332960000");
                }
                rise_transition ("delay_13x7") {
                    index_1("0.0023933000, 0.0035165000, 0.0051668200, 0.0075916500, 0.0111545000, 0.0163894000, 0.0240810000, 0.0353825000, 0.0519878000, 0.0763861000, 0.1122350000, 0.1649070000, 0.2423000000");
                    index_2("0.0206237000, 0.0291667000, 0.0412484000, 0.0583347000, 0.0824987000, 0.1166720000, 0.1650010000");
                    values("0.0183987000, 0.0244844000, 0.0330921000, 0.0452546000, 0.0624505000, 0.0867609000, 0.1211850000", \
                           "0.0184006000, 0.0244845000, 0.0330893000, 0.0452510000, 0.0624514000, 0.0867651000, 0.1211470000", \
                           "0.0183987000, 0.0244849000, 0.0330986000, 0.0452548000, 0.0624552000, 0.0867778000, 0.1211500000", \
                           "0.0183988000, 0.0244898000, 0.0330924000, 0.0452609000, 0.0624481000, 0.0867619000, 0.1211720000", \
                           "0.0183996000, 0.0244894000, 0.0330884000, 0.0452509000, 0.0624441000, 0.0867654000, 0.1211600000", \
                           "0.0184002000, 0.0244898000, 0.0330906000, 0.0452523000, 0.0624472000, 0.0867689000, 0.1211580000", \
                           "0.0185488000, 0.0244899000, 0.0330971000, 0.0452498000, 0.0624518000, 0.0867645000, 0.1211360000", \
                           "0.0200393000, 0.0252647000, 0.0332313000, 0.0452602000, 0.0624527000, 0.0867692000, 0.1211580000", \
                           "0.0234250000, 0.0278734000, 0.0349618000, 0.0459095000, 0.0624638000, 0.0867840000, 0.1211810000", \
                           "0.0294640000, 0.0332678000, 0.0392686000, 0.0489223000, 0.0640040000, 0.0870101000, 0.1211800000", \
                           "0.0366887000, 0.0417392000, 0.0476820000, 0.0557188000, 0.0689963000, 0.0898789000, 0.1218480000", \
                           "0.0462237000, 0.0522106000, 0.0595001000, 0.0683100000, 0.0794991000, 0.0977957000, 0.1267130000", \
                           "0.0584416000, 0.0658740000, 0.0747158000, 0.0852088000, 0.0981222000, 0.1140180000, 0.1392350000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
