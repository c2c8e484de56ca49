/* Written by pimro from its own ngspice runs (pimro library, run library-20261220T182242-11481). */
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
    lu_table_template ("delay_14x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0025058000, 0.0036831300, 0.0054136300, 0.0079571800, 0.0116958000, 0.0171910000, 0.0252681000, 0.0371401000, 0.0545901000, 0.0802388000, 0.1179380000, 0.1733510000, 0.2547990000, 0.3745140000");
        index_2("0.0206223000, 0.0291648000, 0.0412456000, 0.0583307000, 0.0824928000, 0.1166640000, 0.1649890000");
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
            capacitance : 0.0206236111;
            direction : "input";
            fall_capacitance : 0.0206236111;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0206223889;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1649890000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_14x7") {
                    index_1("0.0025058000, 0.0036831300, 0.0054136300, 0.0079571800, 0.0116958000, 0.0171910000, 0.0252681000, 0.0371401000, 0.0545901000, 0.0802388000, 0.1179380000, 0.1733510000, 0.2547990000, 0.3745140000");
                    index_2("0.0206223000, 0.0291648000, 0.0412456000, 0.0583307000, 0.0824928000, 0.1166640000, 0.1649890000");
                    values("0.0338297000, 0.0413256000, 0.0516759000, 0.0660648000, 0.0861854000, 0.1144180000, 0.1541510000", \
                           "0.0339471000, 0.0415016000, 0.0519011000, 0.0663280000, 0.0864732000, 0.1147310000, 0.1544630000", \
                           "0.0341862000, 0.0418109000, 0.0522714000, 0.0667506000, 0.0869357000, 0.1152180000, 0.1549840000", \
                           "0.0346301000, 0.0423287000, 0.0528612000, 0.0674097000, 0.0876444000, 0.1159700000, 0.1557670000", \
                           "0.0354156000, 0.0431834000, 0.0537977000, 0.0684227000, 0.0887279000, 0.1171060000, 0.1569400000", \
                           "0.0367604000, 0.0445769000, 0.0552638000, 0.0699748000, 0.0903621000, 0.1188060000, 0.1586830000", \
                           "0.0389977000, 0.0468241000, 0.0575620000, 0.0723469000, 0.0928127000, 0.1213460000, 0.1612940000", \
                           "0.0426516000, 0.0504109000, 0.0611469000, 0.0759758000, 0.0965223000, 0.1251290000, 0.1651550000", \
                           "0.0484552000, 0.0560757000, 0.0667212000, 0.0815239000, 0.1021080000, 0.1307890000, 0.1709060000", \
                           "0.0563095000, 0.0647445000, 0.0753139000, 0.0900006000, 0.1105440000, 0.1392570000, 0.1794450000", \
                           "0.0651698000, 0.0752415000, 0.0876641000, 0.1029000000, 0.1232990000, 0.1519400000, 0.1921470000", \
                           "0.0749355000, 0.0870368000, 0.1019590000, 0.1202110000, 0.1424780000, 0.1709830000, 0.2111190000", \
                           "0.0853253000, 0.0999141000, 0.1178780000, 0.1398640000, 0.1666040000, 0.1990070000, 0.2394260000", \
                           "0.0958271000, 0.1133730000, 0.1350720000, 0.1616080000, 0.1938110000, 0.2329090000, 0.2800450000");
                }
                cell_rise ("delay_14x7") {
                    index_1("0.0025058000, 0.0036831300, 0.0054136300, 0.0079571800, 0.0116958000, 0.0171910000, 0.0252681000, 0.0371401000, 0.0545901000, 0.0802388000, 0.1179380000, 0.1733510000, 0.2547990000, 0.3745140000");
                    index_2("0.0206223000, 0.0291648000, 0.0412456000, 0.0583307000, 0.0824928000, 0.1166640000, 0.1649890000");
                    values("0.0188912000, 0.0232567000, 0.0293488000, 0.0378925000, 0.0499258000, 0.0668996000, 0.0908663000", \
                           "0.0193534000, 0.0237489000, 0.0298591000, 0.0384228000, 0.0504623000, 0.0674518000, 0.0914439000", \
                           "0.0200217000, 0.0244510000, 0.0305869000, 0.0391716000, 0.0512243000, 0.0682312000, 0.0922236000", \
                           "0.0210075000, 0.0254728000, 0.0316453000, 0.0402548000, 0.0523396000, 0.0693423000, 0.0933542000", \
                           "0.0224974000, 0.0269869000, 0.0331938000, 0.0418294000, 0.0539434000, 0.0709913000, 0.0950102000", \
                           "0.0247511000, 0.0292559000, 0.0354926000, 0.0441741000, 0.0563179000, 0.0733756000, 0.0974194000", \
                           "0.0281753000, 0.0326748000, 0.0389186000, 0.0476251000, 0.0598024000, 0.0768874000, 0.1009670000", \
                           "0.0333715000, 0.0378257000, 0.0440517000, 0.0527602000, 0.0649572000, 0.0820984000, 0.1061950000", \
                           "0.0404555000, 0.0455678000, 0.0517488000, 0.0604324000, 0.0726336000, 0.0897665000, 0.1138930000", \
                           "0.0489677000, 0.0553168000, 0.0628861000, 0.0718605000, 0.0840133000, 0.1011560000, 0.1252860000", \
                           "0.0593186000, 0.0672367000, 0.0766601000, 0.0878147000, 0.1009530000, 0.1180290000, 0.1421200000", \
                           "0.0718398000, 0.0817273000, 0.0934847000, 0.1073850000, 0.1237530000, 0.1430060000, 0.1670890000", \
                           "0.0869424000, 0.0992431000, 0.1139190000, 0.1312790000, 0.1516800000, 0.1756060000, 0.2036340000", \
                           "0.1052190000, 0.1204090000, 0.1386350000, 0.1603060000, 0.1857560000, 0.2156070000, 0.2504170000");
                }
                fall_transition ("delay_14x7") {
                    index_1("0.0025058000, 0.0036831300, 0.0054136300, 0.0079571800, 0.0116958000, 0.0171910000, 0.0252681000, 0.0371401000, 0.0545901000, 0.0802388000, 0.1179380000, 0.1733510000, 0.2547990000, 0.3745140000");
                    index_2("0.0206223000, 0.0291648000, 0.0412456000, 0.0583307000, 0.0824928000, 0.1166640000, 0.1649890000");
                    values("0.0308352000, 0.0402251000, 0.0534159000, 0.0719757000, 0.0981162000, 0.1350140000, 0.1872390000", \
                           "0.0308307000, 0.0402270000, 0.0534260000, 0.0719404000, 0.0980869000, 0.1350130000, 0.1872450000", \
                           "0.0308443000, 0.0402444000, 0.0534232000, 0.0719710000, 0.0981331000, 0.1350110000, 0.1872530000", \
                           "0.0308524000, 0.0402480000, 0.0534273000, 0.0719804000, 0.0980921000, 0.1349950000, 0.1872320000", \
                           "0.0308396000, 0.0402431000, 0.0534303000, 0.0719696000, 0.0980890000, 0.1350300000, 0.1871730000", \
                           "0.0308321000, 0.0402553000, 0.0534310000, 0.0720021000, 0.0981095000, 0.1349980000, 0.1872420000", \
                           "0.0307993000, 0.0402327000, 0.0534223000, 0.0719939000, 0.0981432000, 0.1350130000, 0.1872600000", \
                           "0.0309291000, 0.0401352000, 0.0533787000, 0.0719655000, 0.0981049000, 0.1350330000, 0.1872390000", \
                           "0.0328560000, 0.0411411000, 0.0535551000, 0.0718949000, 0.0980774000, 0.1350010000, 0.1872080000", \
                           "0.0376142000, 0.0448913000, 0.0560369000, 0.0728910000, 0.0980045000, 0.1349590000, 0.1871300000", \
                           "0.0451190000, 0.0527528000, 0.0624879000, 0.0775836000, 0.1006840000, 0.1354720000, 0.1871430000", \
                           "0.0545276000, 0.0632968000, 0.0743706000, 0.0882110000, 0.1087460000, 0.1405380000, 0.1887920000", \
                           "0.0665614000, 0.0768029000, 0.0895516000, 0.1056260000, 0.1255150000, 0.1537740000, 0.1976180000", \
                           "0.0817970000, 0.0940020000, 0.1091720000, 0.1276800000, 0.1508600000, 0.1795830000, 0.2185700000");
                }
                rise_transition ("delay_14x7") {
                    index_1("0.0025058000, 0.0036831300, 0.0054136300, 0.0079571800, 0.0116958000, 0.0171910000, 0.0252681000, 0.0371401000, 0.0545901000, 0.0802388000, 0.1179380000, 0.1733510000, 0.2547990000, 0.3745140000");
                    index_2("0.0206223000, 0.0291648000, 0.0412456000, 0.0583307000, 0.0824928000, 0.1166640000, 0.1649890000");
                    values("0.0190184000, 0.0251484000, 0.0337977000, 0.0460602000, 0.0633559000, 0.0878674000, 0.1224860000", \
                           "0.0190092000, 0.0251458000, 0.0338006000, 0.0460563000, 0.0633681000, 0.0878261000, 0.1224810000", \
                           "0.0190092000, 0.0251382000, 0.0338144000, 0.0460601000, 0.0633708000, 0.0878395000, 0.1224720000", \
                           "0.0190184000, 0.0251448000, 0.0337966000, 0.0460528000, 0.0633547000, 0.0878573000, 0.1224850000", \
                           "0.0190105000, 0.0251456000, 0.0338014000, 0.0460415000, 0.0633630000, 0.0878522000, 0.1224720000", \
                           "0.0190132000, 0.0251439000, 0.0338140000, 0.0460599000, 0.0633548000, 0.0878559000, 0.1224680000", \
                           "0.0191530000, 0.0251435000, 0.0338098000, 0.0460496000, 0.0633571000, 0.0878479000, 0.1224780000", \
                           "0.0207059000, 0.0259439000, 0.0339588000, 0.0460476000, 0.0633814000, 0.0878320000, 0.1224680000", \
                           "0.0242827000, 0.0287029000, 0.0358046000, 0.0467924000, 0.0633624000, 0.0878703000, 0.1224870000", \
                           "0.0306342000, 0.0345268000, 0.0404344000, 0.0500254000, 0.0651603000, 0.0881546000, 0.1224910000", \
                           "0.0383667000, 0.0434268000, 0.0493596000, 0.0574574000, 0.0705584000, 0.0913696000, 0.1233780000", \
                           "0.0485898000, 0.0545780000, 0.0618106000, 0.0708659000, 0.0820398000, 0.1001390000, 0.1288320000", \
                           "0.0618284000, 0.0692501000, 0.0780165000, 0.0887634000, 0.1016250000, 0.1176520000, 0.1425160000", \
                           "0.0786735000, 0.0879709000, 0.0989817000, 0.1122020000, 0.1278050000, 0.1463620000, 0.1690010000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
