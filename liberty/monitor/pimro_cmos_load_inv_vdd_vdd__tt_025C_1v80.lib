/* Written by pimro from its own ngspice runs (pimro library, run library-20261220T182242-11481). */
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
    lu_table_template ("delay_13x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0024998900, 0.0036695900, 0.0053865800, 0.0079069400, 0.0116066000, 0.0170372000, 0.0250089000, 0.0367105000, 0.0538871000, 0.0791007000, 0.1161120000, 0.1704400000, 0.2501880000");
        index_2("0.0206219000, 0.0291653000, 0.0412480000, 0.0583365000, 0.0825044000, 0.1166850000, 0.1650260000");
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
            capacitance : 0.0206281667;
            direction : "input";
            fall_capacitance : 0.0206219444;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0206281667;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1650260000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_13x7") {
                    index_1("0.0024998900, 0.0036695900, 0.0053865800, 0.0079069400, 0.0116066000, 0.0170372000, 0.0250089000, 0.0367105000, 0.0538871000, 0.0791007000, 0.1161120000, 0.1704400000, 0.2501880000");
                    index_2("0.0206219000, 0.0291653000, 0.0412480000, 0.0583365000, 0.0825044000, 0.1166850000, 0.1650260000");
                    values("0.0207835000, 0.0252606000, 0.0315064000, 0.0402738000, 0.0526263000, 0.0700607000, 0.0946876000", \
                           "0.0210714000, 0.0255860000, 0.0318610000, 0.0406513000, 0.0530211000, 0.0704658000, 0.0951053000", \
                           "0.0215149000, 0.0260732000, 0.0323875000, 0.0412076000, 0.0536010000, 0.0710635000, 0.0957142000", \
                           "0.0222047000, 0.0268085000, 0.0331702000, 0.0420307000, 0.0544551000, 0.0719420000, 0.0966151000", \
                           "0.0232791000, 0.0279293000, 0.0343401000, 0.0432496000, 0.0557169000, 0.0732365000, 0.0979292000", \
                           "0.0249528000, 0.0296404000, 0.0360985000, 0.0450632000, 0.0575803000, 0.0751397000, 0.0998651000", \
                           "0.0275706000, 0.0322636000, 0.0387563000, 0.0477698000, 0.0603386000, 0.0779484000, 0.1027230000", \
                           "0.0316149000, 0.0362901000, 0.0427867000, 0.0518298000, 0.0644455000, 0.0821067000, 0.1069230000", \
                           "0.0368041000, 0.0422498000, 0.0488913000, 0.0579290000, 0.0705669000, 0.0882639000, 0.1131310000", \
                           "0.0426212000, 0.0492626000, 0.0573463000, 0.0670907000, 0.0797089000, 0.0974218000, 0.1223040000", \
                           "0.0490216000, 0.0571322000, 0.0669972000, 0.0789192000, 0.0932337000, 0.1110380000, 0.1359200000", \
                           "0.0558116000, 0.0657267000, 0.0777885000, 0.0923434000, 0.1098190000, 0.1307150000, 0.1561110000", \
                           "0.0626359000, 0.0747434000, 0.0894789000, 0.1072760000, 0.1286230000, 0.1541360000, 0.1845250000");
                }
                cell_rise ("delay_13x7") {
                    index_1("0.0024998900, 0.0036695900, 0.0053865800, 0.0079069400, 0.0116066000, 0.0170372000, 0.0250089000, 0.0367105000, 0.0538871000, 0.0791007000, 0.1161120000, 0.1704400000, 0.2501880000");
                    index_2("0.0206219000, 0.0291653000, 0.0412480000, 0.0583365000, 0.0825044000, 0.1166850000, 0.1650260000");
                    values("0.0202645000, 0.0248384000, 0.0311488000, 0.0399212000, 0.0521856000, 0.0694013000, 0.0936183000", \
                           "0.0206871000, 0.0252810000, 0.0316075000, 0.0403996000, 0.0526776000, 0.0698961000, 0.0941168000", \
                           "0.0213284000, 0.0259458000, 0.0322940000, 0.0411053000, 0.0533957000, 0.0706339000, 0.0948627000", \
                           "0.0223088000, 0.0269436000, 0.0333162000, 0.0421491000, 0.0544615000, 0.0717144000, 0.0959518000", \
                           "0.0238034000, 0.0284501000, 0.0348438000, 0.0436982000, 0.0560322000, 0.0733075000, 0.0975699000", \
                           "0.0260818000, 0.0307200000, 0.0371224000, 0.0459949000, 0.0583583000, 0.0756542000, 0.0999359000", \
                           "0.0295439000, 0.0341447000, 0.0405292000, 0.0494171000, 0.0617979000, 0.0791185000, 0.1034230000", \
                           "0.0348029000, 0.0393093000, 0.0456448000, 0.0545104000, 0.0668945000, 0.0842395000, 0.1085640000", \
                           "0.0424413000, 0.0471039000, 0.0533149000, 0.0621105000, 0.0744705000, 0.0918070000, 0.1161560000", \
                           "0.0517651000, 0.0576253000, 0.0647424000, 0.0734642000, 0.0857265000, 0.1030220000, 0.1273510000", \
                           "0.0632306000, 0.0704797000, 0.0792685000, 0.0898299000, 0.1024910000, 0.1196550000, 0.1439240000", \
                           "0.0772403000, 0.0862391000, 0.0971466000, 0.1102180000, 0.1258200000, 0.1443470000, 0.1684450000", \
                           "0.0943251000, 0.1054550000, 0.1189890000, 0.1352370000, 0.1545930000, 0.1775250000, 0.2046600000");
                }
                fall_transition ("delay_13x7") {
                    index_1("0.0024998900, 0.0036695900, 0.0053865800, 0.0079069400, 0.0116066000, 0.0170372000, 0.0250089000, 0.0367105000, 0.0538871000, 0.0791007000, 0.1161120000, 0.1704400000, 0.2501880000");
                    index_2("0.0206219000, 0.0291653000, 0.0412480000, 0.0583365000, 0.0825044000, 0.1166850000, 0.1650260000");
                    values("0.0179166000, 0.0237266000, 0.0319406000, 0.0435464000, 0.0599834000, 0.0831998000, 0.1160230000", \
                           "0.0179094000, 0.0237267000, 0.0319409000, 0.0435552000, 0.0599843000, 0.0831908000, 0.1160070000", \
                           "0.0179154000, 0.0237262000, 0.0319351000, 0.0435562000, 0.0599835000, 0.0832013000, 0.1160230000", \
                           "0.0179166000, 0.0237242000, 0.0319351000, 0.0435534000, 0.0599832000, 0.0832055000, 0.1160210000", \
                           "0.0179149000, 0.0237268000, 0.0319398000, 0.0435575000, 0.0599651000, 0.0831934000, 0.1160330000", \
                           "0.0179086000, 0.0237239000, 0.0319364000, 0.0435532000, 0.0599750000, 0.0831849000, 0.1160270000", \
                           "0.0180929000, 0.0237169000, 0.0319341000, 0.0435507000, 0.0599800000, 0.0832067000, 0.1160100000", \
                           "0.0195316000, 0.0245645000, 0.0321829000, 0.0435573000, 0.0599724000, 0.0831825000, 0.1160360000", \
                           "0.0230843000, 0.0273399000, 0.0341179000, 0.0444548000, 0.0601166000, 0.0832181000, 0.1160070000", \
                           "0.0288049000, 0.0332024000, 0.0388419000, 0.0479659000, 0.0621837000, 0.0837745000, 0.1160340000", \
                           "0.0360823000, 0.0413177000, 0.0477101000, 0.0557237000, 0.0680863000, 0.0875162000, 0.1174610000", \
                           "0.0453688000, 0.0517064000, 0.0594441000, 0.0688301000, 0.0803124000, 0.0970751000, 0.1239430000", \
                           "0.0573984000, 0.0650433000, 0.0743638000, 0.0856057000, 0.0993451000, 0.1159620000, 0.1388790000");
                }
                rise_transition ("delay_13x7") {
                    index_1("0.0024998900, 0.0036695900, 0.0053865800, 0.0079069400, 0.0116066000, 0.0170372000, 0.0250089000, 0.0367105000, 0.0538871000, 0.0791007000, 0.1161120000, 0.1704400000, 0.2501880000");
                    index_2("0.0206219000, 0.0291653000, 0.0412480000, 0.0583365000, 0.0825044000, 0.1166850000, 0.1650260000");
                    values("0.0212819000, 0.0275290000, 0.0363080000, 0.0486594000, 0.0660372000, 0.0905372000, 0.1250700000", \
                           "0.0212800000, 0.0275325000, 0.0363010000, 0.0486504000, 0.0660348000, 0.0905286000, 0.1250930000", \
                           "0.0212821000, 0.0275284000, 0.0363030000, 0.0486518000, 0.0660363000, 0.0905330000, 0.1250930000", \
                           "0.0212742000, 0.0275297000, 0.0363000000, 0.0486594000, 0.0660263000, 0.0905391000, 0.1250880000", \
                           "0.0212493000, 0.0275095000, 0.0363050000, 0.0486523000, 0.0660353000, 0.0905333000, 0.1250730000", \
                           "0.0211918000, 0.0274752000, 0.0362903000, 0.0486403000, 0.0660431000, 0.0905371000, 0.1250840000", \
                           "0.0211197000, 0.0274131000, 0.0362456000, 0.0486275000, 0.0660210000, 0.0905351000, 0.1250950000", \
                           "0.0223589000, 0.0279365000, 0.0362444000, 0.0485962000, 0.0660227000, 0.0905192000, 0.1250910000", \
                           "0.0254348000, 0.0302688000, 0.0377510000, 0.0490533000, 0.0659787000, 0.0905155000, 0.1250640000", \
                           "0.0315413000, 0.0354216000, 0.0418298000, 0.0518935000, 0.0673643000, 0.0906616000, 0.1250810000", \
                           "0.0392776000, 0.0442328000, 0.0501081000, 0.0585900000, 0.0722508000, 0.0934783000, 0.1257380000", \
                           "0.0495402000, 0.0553604000, 0.0625708000, 0.0714161000, 0.0828639000, 0.1014480000, 0.1306570000", \
                           "0.0627908000, 0.0699431000, 0.0785735000, 0.0890524000, 0.1018340000, 0.1178620000, 0.1432990000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
