/* Written by pimro from its own ngspice runs (pimro library, run library-20261221T091151-2678). */
library ("pimro_npass_inv_vdd__tt_025C_1v50") {
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 4.5680000000;
    default_operating_conditions : "tt_025C_1v50";
    operating_conditions ("tt_025C_1v50") {
        voltage : 1.5000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("delay_15x8") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0170549000, 0.0254256000, 0.0379045000, 0.0565081000, 0.0842423000, 0.1255880000, 0.1872270000, 0.2791190000, 0.4161100000, 0.6203380000, 0.9248000000, 1.3786900000, 2.0553600000, 3.0641300000, 4.5680000000");
        index_2("0.0087762600, 0.0128252000, 0.0187420000, 0.0273886000, 0.0400243000, 0.0584894000, 0.0854733000, 0.1249070000");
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
    cell ("pimro_npass_inv_vdd") {
        leakage_power () {
            value : 0.0024494925;
            when : "!A";
        }
        leakage_power () {
            value : 9.476145e-05;
            when : "A";
        }
        area : 1.6253000000;
        cell_leakage_power : 0.0012721270;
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
            capacitance : 0.0156132667;
            direction : "input";
            fall_capacitance : 0.0156132667;
            max_transition : 4.5680000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0087762667;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1249070000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_15x8") {
                    index_1("0.0170549000, 0.0254256000, 0.0379045000, 0.0565081000, 0.0842423000, 0.1255880000, 0.1872270000, 0.2791190000, 0.4161100000, 0.6203380000, 0.9248000000, 1.3786900000, 2.0553600000, 3.0641300000, 4.5680000000");
                    index_2("0.0087762600, 0.0128252000, 0.0187420000, 0.0273886000, 0.0400243000, 0.0584894000, 0.0854733000, 0.1249070000");
                    values("0.3954470000, 0.4643790000, 0.5551670000, 0.6748200000, 0.8326550000, 1.0404900000, 1.3150400000, 1.6779000000", \
                           "0.3943590000, 0.4633750000, 0.5542730000, 0.6741000000, 0.8320000000, 1.0399100000, 1.3144800000, 1.6773800000", \
                           "0.3933480000, 0.4627250000, 0.5538820000, 0.6738480000, 0.8318030000, 1.0399100000, 1.3144900000, 1.6774300000", \
                           "0.3926450000, 0.4624340000, 0.5539320000, 0.6741970000, 0.8324560000, 1.0407300000, 1.3154500000, 1.6785400000", \
                           "0.3922340000, 0.4627500000, 0.5548880000, 0.6755750000, 0.8340320000, 1.0426100000, 1.3176900000, 1.6809100000", \
                           "0.3923930000, 0.4636800000, 0.5565860000, 0.6779510000, 0.8370110000, 1.0461000000, 1.3214700000, 1.6848900000", \
                           "0.3938610000, 0.4661580000, 0.5600030000, 0.6823330000, 0.8422750000, 1.0519200000, 1.3278400000, 1.6918700000", \
                           "0.3968100000, 0.4702100000, 0.5652980000, 0.6888690000, 0.8500430000, 1.0608400000, 1.3378000000, 1.7026800000", \
                           "0.4016850000, 0.4764710000, 0.5732870000, 0.6984430000, 0.8611900000, 1.0734900000, 1.3521300000, 1.7185800000", \
                           "0.4036800000, 0.4839420000, 0.5844320000, 0.7121610000, 0.8771170000, 1.0915600000, 1.3720900000, 1.7406400000", \
                           "0.3947620000, 0.4820030000, 0.5916210000, 0.7284180000, 0.8991140000, 1.1172400000, 1.4007500000, 1.7719500000", \
                           "0.3717890000, 0.4659270000, 0.5844580000, 0.7330120000, 0.9183370000, 1.1493700000, 1.4399600000, 1.8160600000", \
                           "0.3302870000, 0.4315110000, 0.5591080000, 0.7192160000, 0.9196800000, 1.1700400000, 1.4827600000, 1.8747900000", \
                           "0.2621410000, 0.3722430000, 0.5102090000, 0.6825480000, 0.8984000000, 1.1681400000, 1.5058300000, 1.9286800000", \
                           "0.1514950000, 0.2748660000, 0.4269160000, 0.6148040000, 0.8479630000, 1.1382800000, 1.5012900000, 1.9564700000");
                }
                cell_rise ("delay_15x8") {
                    index_1("0.0170549000, 0.0254256000, 0.0379045000, 0.0565081000, 0.0842423000, 0.1255880000, 0.1872270000, 0.2791190000, 0.4161100000, 0.6203380000, 0.9248000000, 1.3786900000, 2.0553600000, 3.0641300000, 4.5680000000");
                    index_2("0.0087762600, 0.0128252000, 0.0187420000, 0.0273886000, 0.0400243000, 0.0584894000, 0.0854733000, 0.1249070000");
                    values("0.2242460000, 0.2818370000, 0.3642260000, 0.4827490000, 0.6540470000, 0.9027020000, 1.2647500000, 1.7927800000", \
                           "0.2262830000, 0.2838810000, 0.3664510000, 0.4852690000, 0.6569380000, 0.9059620000, 1.2682700000, 1.7965400000", \
                           "0.2303280000, 0.2878980000, 0.3705660000, 0.4896350000, 0.6616600000, 0.9110860000, 1.2737900000, 1.8023400000", \
                           "0.2379230000, 0.2953480000, 0.3780250000, 0.4972120000, 0.6695300000, 0.9193410000, 1.2824400000, 1.8113600000", \
                           "0.2508160000, 0.3080540000, 0.3905790000, 0.5098070000, 0.6823030000, 0.9324260000, 1.2959400000, 1.8252700000", \
                           "0.2715340000, 0.3285330000, 0.4108660000, 0.5299920000, 0.7025520000, 0.9529160000, 1.3168100000, 1.8465300000", \
                           "0.3038440000, 0.3605630000, 0.4426520000, 0.5615560000, 0.7340300000, 0.9845200000, 1.3486600000, 1.8788200000", \
                           "0.3532600000, 0.4097400000, 0.4915730000, 0.6101940000, 0.7824830000, 1.0329100000, 1.3972100000, 1.9276700000", \
                           "0.4280330000, 0.4843080000, 0.5658790000, 0.6842710000, 0.8563050000, 1.1065700000, 1.4708500000, 2.0014500000", \
                           "0.5405120000, 0.5965660000, 0.6780290000, 0.7962350000, 0.9679580000, 1.2179600000, 1.5820100000, 2.1126700000", \
                           "0.7005610000, 0.7646400000, 0.8461570000, 0.9641760000, 1.1359000000, 1.3856700000, 1.7495300000, 2.2799900000", \
                           "0.9113890000, 0.9939710000, 1.0940800000, 1.2157500000, 1.3872400000, 1.6372700000, 2.0009000000, 2.5311500000", \
                           "1.1897800000, 1.2968000000, 1.4259500000, 1.5799400000, 1.7632500000, 2.0130000000, 2.3769900000, 2.9072500000", \
                           "1.5590100000, 1.6975500000, 1.8647700000, 2.0633100000, 2.2980900000, 2.5742800000, 2.9385000000, 3.4688200000", \
                           "2.0522300000, 2.2309400000, 2.4466700000, 2.7032700000, 3.0059300000, 3.3608700000, 3.7751800000, 4.3074300000");
                }
                fall_transition ("delay_15x8") {
                    index_1("0.0170549000, 0.0254256000, 0.0379045000, 0.0565081000, 0.0842423000, 0.1255880000, 0.1872270000, 0.2791190000, 0.4161100000, 0.6203380000, 0.9248000000, 1.3786900000, 2.0553600000, 3.0641300000, 4.5680000000");
                    index_2("0.0087762600, 0.0128252000, 0.0187420000, 0.0273886000, 0.0400243000, 0.0584894000, 0.0854733000, 0.1249070000");
                    values("0.3583920000, 0.4290430000, 0.5208200000, 0.6391100000, 0.7914070000, 0.9880470000, 1.2415700000, 1.5688100000", \
                           "0.3583360000, 0.4291620000, 0.5207890000, 0.6391190000, 0.7914180000, 0.9881040000, 1.2415700000, 1.5688500000", \
                           "0.3583860000, 0.4291180000, 0.5207290000, 0.6391620000, 0.7917230000, 0.9882660000, 1.2415900000, 1.5688700000", \
                           "0.3584700000, 0.4292880000, 0.5209040000, 0.6392060000, 0.7917230000, 0.9883420000, 1.2417100000, 1.5690500000", \
                           "0.3586810000, 0.4294620000, 0.5210790000, 0.6393560000, 0.7918960000, 0.9884260000, 1.2420200000, 1.5692200000", \
                           "0.3591000000, 0.4297780000, 0.5212870000, 0.6396690000, 0.7921040000, 0.9885380000, 1.2418600000, 1.5687100000", \
                           "0.3602680000, 0.4308000000, 0.5222220000, 0.6404370000, 0.7927180000, 0.9892960000, 1.2423500000, 1.5694400000", \
                           "0.3645900000, 0.4338200000, 0.5245230000, 0.6422450000, 0.7942670000, 0.9905960000, 1.2435900000, 1.5704300000", \
                           "0.3780210000, 0.4445420000, 0.5322440000, 0.6472610000, 0.7980450000, 0.9932180000, 1.2459900000, 1.5725400000", \
                           "0.4035560000, 0.4682190000, 0.5527620000, 0.6636460000, 0.8092990000, 1.0007900000, 1.2510300000, 1.5764400000", \
                           "0.4350330000, 0.5037710000, 0.5891260000, 0.6976410000, 0.8389280000, 1.0234900000, 1.2661900000, 1.5856900000", \
                           "0.4654600000, 0.5396020000, 0.6322560000, 0.7476660000, 0.8906240000, 1.0709600000, 1.3061500000, 1.6150700000", \
                           "0.4982840000, 0.5756910000, 0.6744170000, 0.7974410000, 0.9517320000, 1.1422800000, 1.3784400000, 1.6805500000", \
                           "0.5420450000, 0.6202420000, 0.7211850000, 0.8493020000, 1.0115500000, 1.2140800000, 1.4674900000, 1.7812800000", \
                           "0.6111180000, 0.6869440000, 0.7861940000, 0.9142770000, 1.0785000000, 1.2885300000, 1.5546500000, 1.8887600000");
                }
                rise_transition ("delay_15x8") {
                    index_1("0.0170549000, 0.0254256000, 0.0379045000, 0.0565081000, 0.0842423000, 0.1255880000, 0.1872270000, 0.2791190000, 0.4161100000, 0.6203380000, 0.9248000000, 1.3786900000, 2.0553600000, 3.0641300000, 4.5680000000");
                    index_2("0.0087762600, 0.0128252000, 0.0187420000, 0.0273886000, 0.0400243000, 0.0584894000, 0.0854733000, 0.1249070000");
                    values("0.2009680000, 0.2735520000, 0.3796460000, 0.5347300000, 0.7614050000, 1.0925100000, 1.5764300000, 2.2837900000", \
                           "0.2009480000, 0.2735230000, 0.3796210000, 0.5347490000, 0.7614060000, 1.0925300000, 1.5766700000, 2.2839000000", \
                           "0.2009480000, 0.2735440000, 0.3796470000, 0.5347410000, 0.7613850000, 1.0924700000, 1.5766500000, 2.2837800000", \
                           "0.2009870000, 0.2735540000, 0.3796420000, 0.5347470000, 0.7613700000, 1.0925500000, 1.5764900000, 2.2840300000", \
                           "0.2009470000, 0.2735230000, 0.3796230000, 0.5346980000, 0.7613130000, 1.0926200000, 1.5766200000, 2.2840200000", \
                           "0.2011070000, 0.2736260000, 0.3796490000, 0.5346920000, 0.7613970000, 1.0924800000, 1.5764200000, 2.2838200000", \
                           "0.2010780000, 0.2738710000, 0.3798270000, 0.5347410000, 0.7613180000, 1.0924900000, 1.5766700000, 2.2840300000", \
                           "0.2013020000, 0.2740210000, 0.3801940000, 0.5350160000, 0.7614260000, 1.0925300000, 1.5766100000, 2.2839900000", \
                           "0.2031930000, 0.2738860000, 0.3803720000, 0.5355910000, 0.7617290000, 1.0926500000, 1.5765800000, 2.2837600000", \
                           "0.2192070000, 0.2822300000, 0.3815710000, 0.5354310000, 0.7626180000, 1.0931400000, 1.5768500000, 2.2840200000", \
                           "0.2603680000, 0.3140380000, 0.4012010000, 0.5411020000, 0.7626780000, 1.0936200000, 1.5778900000, 2.2842200000", \
                           "0.3330680000, 0.3843770000, 0.4569680000, 0.5790510000, 0.7783790000, 1.0947300000, 1.5782300000, 2.2853800000", \
                           "0.4288960000, 0.4921880000, 0.5702050000, 0.6714690000, 0.8427830000, 1.1267700000, 1.5822200000, 2.2879000000", \
                           "0.5542760000, 0.6338990000, 0.7296220000, 0.8453950000, 0.9912250000, 1.2327700000, 1.6387700000, 2.2962700000", \
                           "0.7140700000, 0.8152740000, 0.9371230000, 1.0809300000, 1.2531700000, 1.4653400000, 1.8080700000, 2.3906600000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
