/* Written by pimro from its own ngspice runs (pimro library, run library-20261220T182242-11481). */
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
    lu_table_template ("delay_14x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0023791000, 0.0034868900, 0.0051105100, 0.0074901400, 0.0109778000, 0.0160894000, 0.0235813000, 0.0345615000, 0.0506545000, 0.0742410000, 0.1088100000, 0.1594760000, 0.2337340000, 0.3425680000");
        index_2("0.0195756000, 0.0276867000, 0.0391584000, 0.0553832000, 0.0783308000, 0.1107860000, 0.1566900000");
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
            capacitance : 0.0195862000;
            direction : "input";
            fall_capacitance : 0.0195756667;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0195862000;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1566900000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_14x7") {
                    index_1("0.0023791000, 0.0034868900, 0.0051105100, 0.0074901400, 0.0109778000, 0.0160894000, 0.0235813000, 0.0345615000, 0.0506545000, 0.0742410000, 0.1088100000, 0.1594760000, 0.2337340000, 0.3425680000");
                    index_2("0.0195756000, 0.0276867000, 0.0391584000, 0.0553832000, 0.0783308000, 0.1107860000, 0.1566900000");
                    values("0.0245817000, 0.0298503000, 0.0372384000, 0.0476354000, 0.0623029000, 0.0830108000, 0.1122950000", \
                           "0.0249748000, 0.0302709000, 0.0376793000, 0.0480897000, 0.0627626000, 0.0834854000, 0.1127770000", \
                           "0.0255604000, 0.0308909000, 0.0383272000, 0.0487592000, 0.0634548000, 0.0841829000, 0.1134780000", \
                           "0.0264328000, 0.0318084000, 0.0392820000, 0.0497442000, 0.0644575000, 0.0852099000, 0.1145080000", \
                           "0.0277444000, 0.0331711000, 0.0406875000, 0.0511873000, 0.0659319000, 0.0866970000, 0.1160130000", \
                           "0.0297210000, 0.0351980000, 0.0427688000, 0.0533131000, 0.0680965000, 0.0888957000, 0.1182370000", \
                           "0.0327072000, 0.0382309000, 0.0458504000, 0.0564504000, 0.0712772000, 0.0921277000, 0.1214990000", \
                           "0.0372208000, 0.0427705000, 0.0504364000, 0.0610848000, 0.0759614000, 0.0968533000, 0.1262700000", \
                           "0.0440326000, 0.0495740000, 0.0572705000, 0.0679673000, 0.0828888000, 0.1038300000, 0.1332840000", \
                           "0.0532706000, 0.0596459000, 0.0674444000, 0.0781594000, 0.0931298000, 0.1140980000, 0.1436010000", \
                           "0.0645129000, 0.0723941000, 0.0818937000, 0.0932894000, 0.1082560000, 0.1292540000, 0.1587870000", \
                           "0.0782262000, 0.0879661000, 0.0997207000, 0.1138060000, 0.1305770000, 0.1516440000, 0.1811900000", \
                           "0.0948554000, 0.1069720000, 0.1215170000, 0.1389570000, 0.1596810000, 0.1842150000, 0.2142000000", \
                           "0.1148570000, 0.1299610000, 0.1481070000, 0.1697060000, 0.1953280000, 0.2256350000, 0.2614690000");
                }
                cell_rise ("delay_14x7") {
                    index_1("0.0023791000, 0.0034868900, 0.0051105100, 0.0074901400, 0.0109778000, 0.0160894000, 0.0235813000, 0.0345615000, 0.0506545000, 0.0742410000, 0.1088100000, 0.1594760000, 0.2337340000, 0.3425680000");
                    index_2("0.0195756000, 0.0276867000, 0.0391584000, 0.0553832000, 0.0783308000, 0.1107860000, 0.1566900000");
                    values("0.0282740000, 0.0346014000, 0.0433625000, 0.0555923000, 0.0727155000, 0.0967623000, 0.1306660000", \
                           "0.0287591000, 0.0351044000, 0.0438846000, 0.0561256000, 0.0732525000, 0.0973310000, 0.1312210000", \
                           "0.0294834000, 0.0358513000, 0.0446543000, 0.0569105000, 0.0740433000, 0.0981358000, 0.1320330000", \
                           "0.0305682000, 0.0369650000, 0.0457888000, 0.0580672000, 0.0752186000, 0.0993299000, 0.1332420000", \
                           "0.0321949000, 0.0386155000, 0.0474670000, 0.0597734000, 0.0769482000, 0.1010670000, 0.1349950000", \
                           "0.0346398000, 0.0410750000, 0.0499592000, 0.0622847000, 0.0794920000, 0.1036470000, 0.1375810000", \
                           "0.0383080000, 0.0447439000, 0.0536456000, 0.0660050000, 0.0832410000, 0.1074110000, 0.1414060000", \
                           "0.0438075000, 0.0502261000, 0.0591186000, 0.0714915000, 0.0887648000, 0.1129670000, 0.1469740000", \
                           "0.0520549000, 0.0583976000, 0.0672570000, 0.0796158000, 0.0969056000, 0.1211360000, 0.1551600000", \
                           "0.0644011000, 0.0705888000, 0.0793482000, 0.0916604000, 0.1089420000, 0.1331590000, 0.1672480000", \
                           "0.0813867000, 0.0886064000, 0.0973411000, 0.1095130000, 0.1267010000, 0.1509180000, 0.1849680000", \
                           "0.1029710000, 0.1120910000, 0.1230250000, 0.1359910000, 0.1530030000, 0.1770880000, 0.2111160000", \
                           "0.1305700000, 0.1421190000, 0.1559740000, 0.1724080000, 0.1917920000, 0.2157710000, 0.2496290000", \
                           "0.1657270000, 0.1804630000, 0.1980960000, 0.2189620000, 0.2434700000, 0.2721240000, 0.3064740000");
                }
                fall_transition ("delay_14x7") {
                    index_1("0.0023791000, 0.0034868900, 0.0051105100, 0.0074901400, 0.0109778000, 0.0160894000, 0.0235813000, 0.0345615000, 0.0506545000, 0.0742410000, 0.1088100000, 0.1594760000, 0.2337340000, 0.3425680000");
                    index_2("0.0195756000, 0.0276867000, 0.0391584000, 0.0553832000, 0.0783308000, 0.1107860000, 0.1566900000");
                    values("0.0213948000, 0.0282497000, 0.0379385000, 0.0516643000, 0.0710558000, 0.0984973000, 0.1372860000", \
                           "0.0213943000, 0.0282442000, 0.0379385000, 0.0516700000, 0.0710688000, 0.0985007000, 0.1372580000", \
                           "0.0213951000, 0.0282499000, 0.0379427000, 0.0516691000, 0.0710472000, 0.0985004000, 0.1372890000", \
                           "0.0213944000, 0.0282488000, 0.0379439000, 0.0516636000, 0.0710439000, 0.0984815000, 0.1372900000", \
                           "0.0213952000, 0.0282431000, 0.0379508000, 0.0516693000, 0.0710503000, 0.0984979000, 0.1372830000", \
                           "0.0213938000, 0.0282498000, 0.0379408000, 0.0516592000, 0.0710423000, 0.0984970000, 0.1372660000", \
                           "0.0213914000, 0.0282504000, 0.0379446000, 0.0516647000, 0.0710665000, 0.0984783000, 0.1372850000", \
                           "0.0215543000, 0.0282526000, 0.0379480000, 0.0516632000, 0.0710672000, 0.0984963000, 0.1372800000", \
                           "0.0231809000, 0.0291414000, 0.0382008000, 0.0516719000, 0.0710517000, 0.0984871000, 0.1372690000", \
                           "0.0272460000, 0.0322911000, 0.0403517000, 0.0526181000, 0.0711933000, 0.0985023000, 0.1372820000", \
                           "0.0341985000, 0.0391871000, 0.0458910000, 0.0566953000, 0.0734093000, 0.0990774000, 0.1372570000", \
                           "0.0431331000, 0.0490959000, 0.0565528000, 0.0657150000, 0.0803628000, 0.1034560000, 0.1389170000", \
                           "0.0549851000, 0.0621819000, 0.0709344000, 0.0817502000, 0.0948471000, 0.1143880000, 0.1463460000", \
                           "0.0707626000, 0.0791175000, 0.0898273000, 0.1026480000, 0.1182090000, 0.1368410000, 0.1638510000");
                }
                rise_transition ("delay_14x7") {
                    index_1("0.0023791000, 0.0034868900, 0.0051105100, 0.0074901400, 0.0109778000, 0.0160894000, 0.0235813000, 0.0345615000, 0.0506545000, 0.0742410000, 0.1088100000, 0.1594760000, 0.2337340000, 0.3425680000");
                    index_2("0.0195756000, 0.0276867000, 0.0391584000, 0.0553832000, 0.0783308000, 0.1107860000, 0.1566900000");
                    values("0.0289046000, 0.0373808000, 0.0493485000, 0.0662131000, 0.0900535000, 0.1237240000, 0.1712680000", \
                           "0.0289015000, 0.0373797000, 0.0493474000, 0.0662114000, 0.0900600000, 0.1237050000, 0.1712950000", \
                           "0.0289096000, 0.0373792000, 0.0493511000, 0.0662225000, 0.0900663000, 0.1237210000, 0.1712920000", \
                           "0.0289136000, 0.0373907000, 0.0493522000, 0.0662228000, 0.0900649000, 0.1237060000, 0.1712920000", \
                           "0.0289079000, 0.0373873000, 0.0493514000, 0.0662271000, 0.0900678000, 0.1237130000, 0.1712910000", \
                           "0.0288865000, 0.0373690000, 0.0493484000, 0.0662297000, 0.0900648000, 0.1237000000, 0.1712880000", \
                           "0.0288343000, 0.0373457000, 0.0493368000, 0.0662159000, 0.0900640000, 0.1237130000, 0.1712780000", \
                           "0.0287161000, 0.0372935000, 0.0493088000, 0.0662156000, 0.0900569000, 0.1237330000, 0.1712970000", \
                           "0.0291597000, 0.0371871000, 0.0492201000, 0.0661804000, 0.0900521000, 0.1237260000, 0.1712580000", \
                           "0.0318045000, 0.0389376000, 0.0498378000, 0.0661061000, 0.0900115000, 0.1237160000, 0.1712930000", \
                           "0.0379608000, 0.0439002000, 0.0533310000, 0.0680317000, 0.0903691000, 0.1236920000, 0.1712870000", \
                           "0.0486456000, 0.0541486000, 0.0617825000, 0.0743561000, 0.0942428000, 0.1249320000, 0.1712680000", \
                           "0.0627456000, 0.0694842000, 0.0778136000, 0.0879986000, 0.1048340000, 0.1319480000, 0.1742410000", \
                           "0.0818988000, 0.0900192000, 0.0999593000, 0.1119640000, 0.1264600000, 0.1488540000, 0.1859890000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
