/* Written by pimro from its own ngspice runs (pimro library, run library-20261221T091151-2678). */
library ("pimro_npass_inv_vdd__tt_025C_1v20") {
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 41.5504000000;
    default_operating_conditions : "tt_025C_1v20";
    operating_conditions ("tt_025C_1v20") {
        voltage : 1.2000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("delay_19x8") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0308780000, 0.0460764000, 0.0687555000, 0.1025980000, 0.1530970000, 0.2284520000, 0.3408980000, 0.5086910000, 0.7590720000, 1.1326900000, 1.6902100000, 2.5221500000, 3.7635700000, 5.6160300000, 8.3802800000, 12.5051000000, 18.6602000000, 27.8449000000, 41.5504000000");
        index_2("0.0080373300, 0.0118321000, 0.0174185000, 0.0256425000, 0.0377494000, 0.0555725000, 0.0818105000, 0.1204370000");
    }
    voltage_map("VGND", 0.000000e+00);
    voltage_map("VNB", 0.000000e+00);
    voltage_map("VPB", 1.2000000000);
    voltage_map("VPWR", 1.2000000000);
    driver_model : "ramp";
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
    cell ("pimro_npass_inv_vdd") {
        leakage_power () {
            value : 0.0012326622;
            when : "!A";
        }
        leakage_power () {
            value : 6.583380e-05;
            when : "A";
        }
        area : 1.6253000000;
        cell_leakage_power : 0.0006492480;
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
            capacitance : 0.0150545833;
            direction : "input";
            fall_capacitance : 0.0150545833;
            max_transition : 41.5504000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0080373333;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1204370000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_19x8") {
                    index_1("0.0308780000, 0.0460764000, 0.0687555000, 0.1025980000, 0.1530970000, 0.2284520000, 0.3408980000, 0.5086910000, 0.7590720000, 1.1326900000, 1.6902100000, 2.5221500000, 3.7635700000, 5.6160300000, 8.3802800000, 12.5051000000, 18.6602000000, 27.8449000000, 41.5504000000");
                    index_2("0.0080373300, 0.0118321000, 0.0174185000, 0.0256425000, 0.0377494000, 0.0555725000, 0.0818105000, 0.1204370000");
                    values("6.4970200000, 7.6108100000, 9.0422500000, 10.8812000000, 13.2430000000, 16.2678000000, 20.1291000000, 25.0477000000", \
                           "6.4905100000, 7.6052300000, 9.0371600000, 10.8771000000, 13.2409000000, 16.2660000000, 20.1265000000, 25.0438000000", \
                           "6.4813000000, 7.5984800000, 9.0330500000, 10.8744000000, 13.2391000000, 16.2636000000, 20.1261000000, 25.0469000000", \
                           "6.4688000000, 7.5900400000, 9.0267800000, 10.8713000000, 13.2373000000, 16.2602000000, 20.1209000000, 25.0437000000", \
                           "6.4533800000, 7.5798900000, 9.0212200000, 10.8693000000, 13.2374000000, 16.2661000000, 20.1280000000, 25.0464000000", \
                           "6.4349800000, 7.5672000000, 9.0154000000, 10.8673000000, 13.2379000000, 16.2661000000, 20.1326000000, 25.0544000000", \
                           "6.4153100000, 7.5536000000, 9.0080900000, 10.8663000000, 13.2432000000, 16.2704000000, 20.1406000000, 25.0637000000", \
                           "6.3945700000, 7.5403400000, 9.0036000000, 10.8686000000, 13.2482000000, 16.2849000000, 20.1582000000, 25.0778000000", \
                           "6.3781100000, 7.5323000000, 9.0036100000, 10.8785000000, 13.2641000000, 16.3107000000, 20.1856000000, 25.1146000000", \
                           "6.3698100000, 7.5306900000, 9.0134500000, 10.8992000000, 13.2973000000, 16.3486000000, 20.2294000000, 25.1641000000", \
                           "6.3817400000, 7.5441700000, 9.0344400000, 10.9304000000, 13.3405000000, 16.4054000000, 20.2945000000, 25.2301000000", \
                           "6.4193300000, 7.5870100000, 9.0855000000, 10.9947000000, 13.4169000000, 16.4927000000, 20.3962000000, 25.3445000000", \
                           "6.4920800000, 7.6662100000, 9.1730600000, 11.0889000000, 13.5345000000, 16.6302000000, 20.5483000000, 25.5201000000", \
                           "6.6105400000, 7.7952800000, 9.3159100000, 11.2487000000, 13.7077000000, 16.8268000000, 20.7721000000, 25.7665000000", \
                           "6.7647300000, 7.9893800000, 9.5337000000, 11.4886000000, 13.9721000000, 17.1149000000, 21.0898000000, 26.1126000000", \
                           "6.7853800000, 8.1361100000, 9.7995500000, 11.8343000000, 14.3629000000, 17.5459000000, 21.5560000000, 26.6229000000", \
                           "6.5838400000, 8.0597100000, 9.8919000000, 12.1301000000, 14.8510000000, 18.1517000000, 22.2319000000, 27.3652000000", \
                           "6.0914900000, 7.6973600000, 9.6914300000, 12.1459000000, 15.1379000000, 18.7650000000, 23.1278000000, 28.4206000000", \
                           "5.2108900000, 6.9572300000, 9.1272200000, 11.7967000000, 15.0624000000, 19.0348000000, 23.8360000000, 29.6247000000");
                }
                cell_rise ("delay_19x8") {
                    index_1("0.0308780000, 0.0460764000, 0.0687555000, 0.1025980000, 0.1530970000, 0.2284520000, 0.3408980000, 0.5086910000, 0.7590720000, 1.1326900000, 1.6902100000, 2.5221500000, 3.7635700000, 5.6160300000, 8.3802800000, 12.5051000000, 18.6602000000, 27.8449000000, 41.5504000000");
                    index_2("0.0080373300, 0.0118321000, 0.0174185000, 0.0256425000, 0.0377494000, 0.0555725000, 0.0818105000, 0.1204370000");
                    values("0.4722660000, 0.5933620000, 0.7685710000, 1.0231800000, 1.3947300000, 1.9387500000, 2.7374600000, 3.9116400000", \
                           "0.4769940000, 0.5981670000, 0.7737500000, 1.0289500000, 1.4012200000, 1.9459800000, 2.7452400000, 3.9198300000", \
                           "0.4860740000, 0.6072220000, 0.7830090000, 1.0386200000, 1.4115900000, 1.9571300000, 2.7570600000, 3.9322100000", \
                           "0.5023510000, 0.6232600000, 0.7990290000, 1.0549100000, 1.4283600000, 1.9746400000, 2.7753400000, 3.9511900000", \
                           "0.5294750000, 0.6500660000, 0.8255740000, 1.0815100000, 1.4552700000, 2.0021300000, 2.8036200000, 3.9802600000", \
                           "0.5727340000, 0.6928790000, 0.8680540000, 1.1237800000, 1.4976500000, 2.0448900000, 2.8470100000, 4.0244100000", \
                           "0.6398280000, 0.7595310000, 0.9342710000, 1.1896300000, 1.5632900000, 2.1106500000, 2.9132100000, 4.0913500000", \
                           "0.7424190000, 0.8616200000, 1.0358500000, 1.2908100000, 1.6641200000, 2.2113400000, 3.0142000000, 4.1927300000", \
                           "0.8977310000, 1.0165300000, 1.1903200000, 1.4447400000, 1.8176300000, 2.3644600000, 3.1671600000, 4.3459800000", \
                           "1.1313000000, 1.2498000000, 1.4233300000, 1.6772600000, 2.0495800000, 2.5960400000, 3.3984300000, 4.5770600000", \
                           "1.4816600000, 1.5997500000, 1.7731500000, 2.0268800000, 2.3988000000, 2.9445800000, 3.7465600000, 4.9249400000", \
                           "1.9948700000, 2.1241600000, 2.2967800000, 2.5499800000, 2.9221100000, 3.4677600000, 4.2690200000, 5.4471600000", \
                           "2.7039700000, 2.8733300000, 3.0777700000, 3.3332600000, 3.7048700000, 4.2509100000, 5.0519900000, 6.2295400000", \
                           "3.6785600000, 3.9012300000, 4.1704200000, 4.4899900000, 4.8745200000, 5.4203400000, 6.2216400000, 7.3998100000", \
                           "5.0225200000, 5.3183800000, 5.6756800000, 6.0948100000, 6.5884500000, 7.1670100000, 7.9678500000, 9.1477000000", \
                           "6.8797500000, 7.2763700000, 7.7462400000, 8.3021200000, 8.9533100000, 9.7052700000, 10.5770000000, 11.7548000000", \
                           "9.4537100000, 9.9775800000, 10.6077000000, 11.3447000000, 12.2045000000, 13.1979000000, 14.3354000000, 15.6489000000", \
                           "13.0231000000, 13.7350000000, 14.5690000000, 15.5525000000, 16.6978000000, 18.0165000000, 19.5103000000, 21.2267000000", \
                           "17.9992000000, 18.9514000000, 20.0693000000, 21.3897000000, 22.9032000000, 24.6451000000, 26.6306000000, 28.8994000000");
                }
                fall_transition ("delay_19x8") {
                    index_1("0.0308780000, 0.0460764000, 0.0687555000, 0.1025980000, 0.1530970000, 0.2284520000, 0.3408980000, 0.5086910000, 0.7590720000, 1.1326900000, 1.6902100000, 2.5221500000, 3.7635700000, 5.6160300000, 8.3802800000, 12.5051000000, 18.6602000000, 27.8449000000, 41.5504000000");
                    index_2("0.0080373300, 0.0118321000, 0.0174185000, 0.0256425000, 0.0377494000, 0.0555725000, 0.0818105000, 0.1204370000");
                    values("5.7517100000, 6.7471600000, 8.0062300000, 9.5833500000, 11.5510000000, 13.9989000000, 17.0297000000, 20.7767000000", \
                           "5.7529600000, 6.7458800000, 8.0053100000, 9.5838700000, 11.5525000000, 13.9985000000, 17.0267000000, 20.7730000000", \
                           "5.7529000000, 6.7464200000, 8.0066700000, 9.5841700000, 11.5526000000, 13.9978000000, 17.0285000000, 20.7791000000", \
                           "5.7525100000, 6.7470900000, 8.0066900000, 9.5841700000, 11.5534000000, 13.9947000000, 17.0214000000, 20.7734000000", \
                           "5.7533900000, 6.7481900000, 8.0072300000, 9.5843900000, 11.5522000000, 13.9999000000, 17.0289000000, 20.7748000000", \
                           "5.7539600000, 6.7474500000, 8.0075200000, 9.5851300000, 11.5532000000, 13.9967000000, 17.0304000000, 20.7788000000", \
                           "5.7560100000, 6.7501400000, 8.0087000000, 9.5854900000, 11.5537000000, 13.9952000000, 17.0293000000, 20.7772000000", \
                           "5.7565800000, 6.7518000000, 8.0099800000, 9.5838700000, 11.5506000000, 13.9971000000, 17.0305000000, 20.7734000000", \
                           "5.7598000000, 6.7539500000, 8.0118100000, 9.5882200000, 11.5512000000, 14.0024000000, 17.0312000000, 20.7798000000", \
                           "5.7628500000, 6.7573900000, 8.0151800000, 9.5898100000, 11.5552000000, 14.0036000000, 17.0309000000, 20.7813000000", \
                           "5.7691400000, 6.7614700000, 8.0193700000, 9.5941400000, 11.5591000000, 14.0074000000, 17.0350000000, 20.7717000000", \
                           "5.7847100000, 6.7740500000, 8.0315700000, 9.6057600000, 11.5682000000, 14.0105000000, 17.0378000000, 20.7796000000", \
                           "5.8268100000, 6.8095400000, 8.0569500000, 9.6236500000, 11.5879000000, 14.0291000000, 17.0487000000, 20.7977000000", \
                           "5.9892500000, 6.9257700000, 8.1324900000, 9.6801900000, 11.6261000000, 14.0592000000, 17.0769000000, 20.8189000000", \
                           "6.3530800000, 7.2424700000, 8.3906300000, 9.8628400000, 11.7404000000, 14.1355000000, 17.1328000000, 20.8524000000", \
                           "6.8738400000, 7.7913800000, 8.9125400000, 10.3298000000, 12.1178000000, 14.3945000000, 17.2929000000, 20.9629000000", \
                           "7.3883800000, 8.4037700000, 9.6394900000, 11.1103000000, 12.8699000000, 15.0640000000, 17.8054000000, 21.3063000000", \
                           "7.8902200000, 8.9893000000, 10.3299000000, 11.9514000000, 13.8834000000, 16.1702000000, 18.8797000000, 22.2422000000", \
                           "8.4821600000, 9.6151200000, 11.0338000000, 12.7667000000, 14.8596000000, 17.3723000000, 20.3374000000, 23.8244000000");
                }
                rise_transition ("delay_19x8") {
                    index_1("0.0308780000, 0.0460764000, 0.0687555000, 0.1025980000, 0.1530970000, 0.2284520000, 0.3408980000, 0.5086910000, 0.7590720000, 1.1326900000, 1.6902100000, 2.5221500000, 3.7635700000, 5.6160300000, 8.3802800000, 12.5051000000, 18.6602000000, 27.8449000000, 41.5504000000");
                    index_2("0.0080373300, 0.0118321000, 0.0174185000, 0.0256425000, 0.0377494000, 0.0555725000, 0.0818105000, 0.1204370000");
                    values("0.4121930000, 0.5621770000, 0.7830430000, 1.1083200000, 1.5872800000, 2.2922700000, 3.3302400000, 4.8581900000", \
                           "0.4121490000, 0.5621380000, 0.7830730000, 1.1084000000, 1.5872700000, 2.2922200000, 3.3301900000, 4.8579400000", \
                           "0.4121130000, 0.5621770000, 0.7830360000, 1.1083800000, 1.5872300000, 2.2921800000, 3.3302200000, 4.8581600000", \
                           "0.4121890000, 0.5621500000, 0.7830750000, 1.1083700000, 1.5873000000, 2.2922400000, 3.3302000000, 4.8580900000", \
                           "0.4121670000, 0.5621690000, 0.7830230000, 1.1084000000, 1.5872000000, 2.2922300000, 3.3302400000, 4.8582000000", \
                           "0.4122230000, 0.5622670000, 0.7830620000, 1.1084000000, 1.5872600000, 2.2922600000, 3.3302500000, 4.8581800000", \
                           "0.4126300000, 0.5625060000, 0.7833420000, 1.1084000000, 1.5873100000, 2.2923200000, 3.3300700000, 4.8577600000", \
                           "0.4126980000, 0.5626290000, 0.7838250000, 1.1087700000, 1.5872900000, 2.2922200000, 3.3302500000, 4.8582100000", \
                           "0.4125330000, 0.5627830000, 0.7840500000, 1.1093800000, 1.5879100000, 2.2924900000, 3.3302100000, 4.8582100000", \
                           "0.4138100000, 0.5626940000, 0.7839040000, 1.1092500000, 1.5886900000, 2.2931600000, 3.3304100000, 4.8578200000", \
                           "0.4398180000, 0.5738050000, 0.7845700000, 1.1096600000, 1.5892100000, 2.2941100000, 3.3313300000, 4.8585400000", \
                           "0.5198670000, 0.6326420000, 0.8175210000, 1.1169000000, 1.5889800000, 2.2941100000, 3.3339000000, 4.8600800000", \
                           "0.6792770000, 0.7746350000, 0.9264690000, 1.1842700000, 1.6104400000, 2.2952300000, 3.3332900000, 4.8623400000", \
                           "0.8978350000, 1.0206200000, 1.1654300000, 1.3703300000, 1.7324400000, 2.3434700000, 3.3355500000, 4.8637100000", \
                           "1.1939000000, 1.3501000000, 1.5351400000, 1.7497800000, 2.0360600000, 2.5473200000, 3.4271400000, 4.8704800000", \
                           "1.5930700000, 1.7929900000, 2.0315000000, 2.3045000000, 2.6248600000, 3.0291700000, 3.7550200000, 5.0267700000", \
                           "2.1235300000, 2.3893300000, 2.6961300000, 3.0506400000, 3.4542800000, 3.9269200000, 4.5102900000, 5.5484000000", \
                           "2.8209700000, 3.1795200000, 3.5864400000, 4.0484100000, 4.5703600000, 5.1700900000, 5.8646400000, 6.7081700000", \
                           "3.7229500000, 4.2102700000, 4.7624300000, 5.3765800000, 6.0609000000, 6.8359500000, 7.7182300000, 8.7438000000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
