/* Written by pimro from its own ngspice runs (pimro library, run library-20261220T181132-9765). */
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
        index_2("0.0206251000, 0.0291683000, 0.0412502000, 0.0583366000, 0.0825004000, 0.1166730000, 0.1650010000");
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
                    index_2("0.0206251000, 0.0291683000, 0.0412502000, 0.0583366000, 0.0825004000, 0.1166730000, 0.1650010000");
                    values("0.0203691000, 0.0248470000, 0.0310941000, 0.0398621000, 0.0522110000, 0.0696388000, 0.0942598000", \
                           "0.0206427000, 0.0251570000, 0.0314325000, 0.0402241000, 0.0525910000, 0.0700264000, 0.0946660000", \
                           "0.0210631000, 0.0256208000, 0.0319366000, 0.0407581000, 0.0531481000, 0.0705982000, 0.0952492000", \
                           "0.0217174000, 0.0263254000, 0.0326877000, 0.0415461000, 0.0539694000, 0.0714525000, 0.0961125000", \
                           "0.0227407000, 0.0273968000, 0.0338092000, 0.0427185000, 0.0551807000, 0.0726955000, 0.0973813000", \
                           "0.0243461000, 0.0290348000, 0.0354995000, 0.0444629000, 0.0569688000, 0.0745309000, 0.0992415000", \
                           "0.0268574000, 0.0315577000, 0.0380532000, 0.0470691000, 0.0596281000, 0.0772381000, 0.1019950000", \
                           "0.0307505000, 0.0354310000, 0.0419374000, 0.0509799000, 0.0635916000, 0.0812473000, 0.1060600000", \
                           "0.0358057000, 0.0412151000, 0.0478228000, 0.0568639000, 0.0694973000, 0.0871901000, 0.1120560000", \
                           "0.0414581000, 0.0480652000, 0.0560796000, 0.0657113000, 0.0783325000, 0.0960454000, 0.1209320000", \
                           "0.0476845000, 0.0557608000, 0.0655438000, 0.0773326000, 0.0914734000, 0.1092240000, 0.1340880000", \
                           "0.0542965000, 0.0641644000, 0.0761444000, 0.0905529000, 0.1078120000, 0.1284150000, 0.1536530000", \
                           "0.0609461000, 0.0729997000, 0.0876381000, 0.1052760000, 0.1263470000, 0.1515650000, 0.1815010000");
                }
                cell_rise ("delay_13x7") {
                    index_1("0.0023933000, 0.0035165000, 0.0051668200, 0.0075916500, 0.0111545000, 0.0163894000, 0.0240810000, 0.0353825000, 0.0519878000, 0.0763861000, 0.1122350000, 0.1649070000, 0.2423000000");
                    index_2("0.0206251000, 0.0291683000, 0.0412502000, 0.0583366000, 0.0825004000, 0.1166730000, 0.1650010000");
                    values("0.0183267000, 0.0226838000, 0.0287668000, 0.0373107000, 0.0493422000, 0.0663183000, 0.0902793000", \
                           "0.0187168000, 0.0231011000, 0.0292082000, 0.0377591000, 0.0498114000, 0.0667976000, 0.0907851000", \
                           "0.0193180000, 0.0237277000, 0.0298587000, 0.0384412000, 0.0504845000, 0.0674881000, 0.0915124000", \
                           "0.0202354000, 0.0246703000, 0.0308298000, 0.0394275000, 0.0515226000, 0.0685426000, 0.0925476000", \
                           "0.0216419000, 0.0260956000, 0.0322878000, 0.0409167000, 0.0530287000, 0.0700705000, 0.0940830000", \
                           "0.0238009000, 0.0282621000, 0.0344633000, 0.0431258000, 0.0552633000, 0.0723330000, 0.0963919000", \
                           "0.0270939000, 0.0315283000, 0.0377301000, 0.0464105000, 0.0585762000, 0.0756673000, 0.0997356000", \
                           "0.0320915000, 0.0364777000, 0.0426461000, 0.0513171000, 0.0634811000, 0.0806085000, 0.1047160000", \
                           "0.0389686000, 0.0439088000, 0.0500103000, 0.0586413000, 0.0707964000, 0.0878893000, 0.1119980000", \
                           "0.0472424000, 0.0534149000, 0.0607763000, 0.0695649000, 0.0816623000, 0.0987580000, 0.1228690000", \
                           "0.0573359000, 0.0650223000, 0.0741760000, 0.0850229000, 0.0978176000, 0.1148400000, 0.1389060000", \
                           "0.0695523000, 0.0791711000, 0.0905847000, 0.1040810000, 0.1199790000, 0.1386830000, 0.1626260000", \
                           "0.0843470000, 0.0962962000, 0.1105610000, 0.1274240000, 0.1472030000, 0.1704220000, 0.1976550000");
                }
                fall_transition ("delay_13x7") {
                    index_1("0.0023933000, 0.0035165000, 0.0051668200, 0.0075916500, 0.0111545000, 0.0163894000, 0.0240810000, 0.0353825000, 0.0519878000, 0.0763861000, 0.1122350000, 0.1649070000, 0.2423000000");
                    index_2("0.0206251000, 0.0291683000, 0.0412502000, 0.0583366000, 0.0825004000, 0.1166730000, 0.1650010000");
                    values("0.0166936000, 0.0223338000, 0.0303121000, 0.0415963000, 0.0575467000, 0.0801095000, 0.1120460000", \
                           "0.0166927000, 0.0223299000, 0.0303135000, 0.0415958000, 0.0575551000, 0.0801078000, 0.1120480000", \
                           "0.0166921000, 0.0223292000, 0.0303064000, 0.0415939000, 0.0575547000, 0.0801230000, 0.1120290000", \
                           "0.0166934000, 0.0223282000, 0.0303093000, 0.0415888000, 0.0575548000, 0.0801236000, 0.1120460000", \
                           "0.0166895000, 0.0223293000, 0.0303127000, 0.0415942000, 0.0575572000, 0.0801289000, 0.1120340000", \
                           "0.0166911000, 0.0223290000, 0.0303123000, 0.0415928000, 0.0575547000, 0.0801204000, 0.1120310000", \
                           "0.0168340000, 0.0223354000, 0.0303135000, 0.0415923000, 0.0575447000, 0.0801284000, 0.1120200000", \
                           "0.0181776000, 0.0230775000, 0.0304929000, 0.0415967000, 0.0575569000, 0.0801069000, 0.1120460000", \
                           "0.0215212000, 0.0256831000, 0.0322659000, 0.0423830000, 0.0576151000, 0.0801129000, 0.1120450000", \
                           "0.0267571000, 0.0311524000, 0.0367207000, 0.0456310000, 0.0594844000, 0.0805541000, 0.1120490000", \
                           "0.0333077000, 0.0386053000, 0.0450315000, 0.0529630000, 0.0650058000, 0.0839559000, 0.1131470000", \
                           "0.0416117000, 0.0480371000, 0.0557893000, 0.0651115000, 0.0765406000, 0.0929854000, 0.1191620000", \
                           "0.0520872000, 0.0598782000, 0.0693394000, 0.0806808000, 0.0943249000, 0.1107050000, 0.1332960000");
                }
                rise_transition ("delay_13x7") {
                    index_1("0.0023933000, 0.0035165000, 0.0051668200, 0.0075916500, 0.0111545000, 0.0163894000, 0.0240810000, 0.0353825000, 0.0519878000, 0.0763861000, 0.1122350000, 0.1649070000, 0.2423000000");
                    index_2("0.0206251000, 0.0291683000, 0.0412502000, 0.0583366000, 0.0825004000, 0.1166730000, 0.1650010000");
                    values("0.0183997000, 0.0244861000, 0.0330931000, 0.0452549000, 0.0624516000, 0.0867623000, 0.1211850000", \
                           "0.0184016000, 0.0244858000, 0.0330907000, 0.0452623000, 0.0624527000, 0.0867659000, 0.1211470000", \
                           "0.0183997000, 0.0244861000, 0.0331005000, 0.0452557000, 0.0624570000, 0.0867783000, 0.1211500000", \
                           "0.0183998000, 0.0244910000, 0.0330937000, 0.0452594000, 0.0624490000, 0.0867623000, 0.1211720000", \
                           "0.0184006000, 0.0244907000, 0.0330873000, 0.0452522000, 0.0624453000, 0.0867661000, 0.1211600000", \
                           "0.0184012000, 0.0244930000, 0.0330923000, 0.0452546000, 0.0624485000, 0.0867696000, 0.1211580000", \
                           "0.0185497000, 0.0244910000, 0.0330984000, 0.0452484000, 0.0624530000, 0.0867651000, 0.1211360000", \
                           "0.0200403000, 0.0252657000, 0.0332323000, 0.0452650000, 0.0624540000, 0.0867699000, 0.1211580000", \
                           "0.0234256000, 0.0278744000, 0.0349630000, 0.0459108000, 0.0624651000, 0.0867846000, 0.1211810000", \
                           "0.0294647000, 0.0332685000, 0.0392695000, 0.0489235000, 0.0640051000, 0.0870108000, 0.1211800000", \
                           "0.0366896000, 0.0417401000, 0.0476828000, 0.0557198000, 0.0689973000, 0.0898795000, 0.1218480000", \
                           "0.0462246000, 0.0522115000, 0.0595011000, 0.0683108000, 0.0795000000, 0.0977962000, 0.1267130000", \
                           "0.0584429000, 0.0658753000, 0.0747171000, 0.0852102000, 0.0981230000, 0.1140190000, 0.1392350000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
