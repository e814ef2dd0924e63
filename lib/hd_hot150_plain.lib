library ("savt_hd__tt_150C_1v80") {
    /* Written by savt. Units, thresholds, slew derate, default limits and nominal
       process are those of the header of sky130_fd_sc_hd__tt_100C_1v80.lib; temperature and supply are the
       corner's. */
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0000000000, "pf");
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_leakage_power_density : 0.0000000000;
    input_threshold_pct_rise : 50.0000000000;
    input_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    output_threshold_pct_fall : 50.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_derate_from_library : 1.0000000000;
    nom_process : 1.0000000000;
    nom_temperature : 150.0000000000;
    nom_voltage : 1.8000000000;
    operating_conditions ("tt_150C_1v80") {
        process : 1.0000000000;
        temperature : 150.0000000000;
        voltage : 1.8000000000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_150C_1v80";
    voltage_map ("VSS", 0.0000000000);
    voltage_map ("KAPWR", 1.8000000000);
    voltage_map ("LOWLVPWR", 1.8000000000);
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VPWR", 1.8000000000);
    voltage_map ("VPWRIN", 1.8000000000);
    lu_table_template ("savt_del_13x13") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    }
    cell ("sky130_fd_sc_hd__nand3_1") {
        /* savt hot, run hot-hot150-plain-20261217T130847Z-27983 (ngspice waveforms made by run(s) hot-hot150-plain-20261217T130847Z-27983): corner hot150 = tt, 150 C, 1.80 V; */
        /* plain netlist (the kit's hd SPICE netlist). */
        /* Grid: the index axes of sky130_fd_sc_hd__nand3_1 in sky130_fd_sc_hd__tt_100C_1v80.lib, with the geometric mean */
        /* inserted between neighbouring values. Delay 50-50 %, transition 20-80 % / 1; */
        /* pin capacitance: charge from the input ramp source over each edge from the steady state / VDD */
        /* at slew 0.0100000000 and load 0.0005000000, held 2.5600e-7 s after each edge (the shortest hold of 2 ns doubling */
        /* after which less than 0.2 % of each edge's charge is left in the cell after a whole cycle). */
        /* max_transition: the header's default_max_transition; max_capacitance: the last load index, */
        /* or where a transition at a slew within max_transition exceeds it, the load at which the */
        /* greatest one reaches it, interpolated in these tables. Area: the placement box of the */
        /* kit's layout view sky130_fd_sc_hd__nand3_1.mag; cell_footprint: the name without its drive strength. */
        /* 150 C lies outside the models' -40 to 125 C range: these tables extrapolate the models. */
        area : 5.0048000000;
        cell_footprint : "sky130_fd_sc_hd__nand3";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0021646606;
            rise_capacitance : 0.0021646642;
            fall_capacitance : 0.0021646570;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0021365052;
            rise_capacitance : 0.0021376852;
            fall_capacitance : 0.0021353252;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0021320656;
            rise_capacitance : 0.0021338584;
            fall_capacitance : 0.0021302728;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&B&C)";
            max_capacitance : 0.1084603189;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("savt_del_13x13") {
                    index_1 ("0.0100000000, 0.0151824240, 0.0230506000, 0.0349963602, 0.0531329000, 0.0806684498, 0.1224740000, 0.1859455765, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
                    index_2 ("0.0005000000, 0.0007937947, 0.0012602200, 0.0020007154, 0.0031763200, 0.0050426969, 0.0080057400, 0.0127098317, 0.0201780000, 0.0320344292, 0.0508576000, 0.0807411332, 0.1281840000");
                    values ("0.0199036356, 0.0221475085, 0.0255808985, 0.0308190632, 0.0388429733, 0.0512557375, 0.0706575704, 0.1012058271, 0.1495134578, 0.2260696539, 0.3475144325, 0.5402512638, 0.8461917166", \
                        "0.0216562223, 0.0238566175, 0.0272749811, 0.0325343343, 0.0406071786, 0.0530881021, 0.0725576988, 0.1031629696, 0.1515055709, 0.2280753208, 0.3495109529, 0.5422147686, 0.8480945259", \
                        "0.0244800907, 0.0266431508, 0.0300090572, 0.0352410535, 0.0433249653, 0.0558694405, 0.0754044011, 0.1060798576, 0.1544808667, 0.2310927212, 0.3525574875, 0.5452822440, 0.8511749509", \
                        "0.0289632997, 0.0310874670, 0.0343682227, 0.0395156696, 0.0475887940, 0.0601458355, 0.0797340682, 0.1104815564, 0.1589494645, 0.2356150824, 0.3571182319, 0.5498696481, 0.8557807744", \
                        "0.0338559178, 0.0367103113, 0.0407867757, 0.0463041634, 0.0542665419, 0.0667915873, 0.0864041404, 0.1171920676, 0.1657255469, 0.2424498330, 0.3640039636, 0.5567879632, 0.8627243268", \
                        "0.0395217431, 0.0430436954, 0.0480757543, 0.0550634085, 0.0645187155, 0.0771597176, 0.0966978581, 0.1274744332, 0.1760492827, 0.2528464534, 0.3744490353, 0.5672757788, 0.8732381070", \
                        "0.0460552898, 0.0503676048, 0.0565587860, 0.0651995536, 0.0769004018, 0.0923877739, 0.1126756120, 0.1433573545, 0.1919008157, 0.2686923536, 0.3903295900, 0.5832032784, 0.8891974440", \
                        "0.0537148543, 0.0589245701, 0.0664496268, 0.0770180601, 0.0914610980, 0.1106443124, 0.1355868402, 0.1678769871, 0.2162643443, 0.2929455615, 0.4145973604, 0.6074465869, 0.9134625717", \
                        "0.0628226224, 0.0690759092, 0.0781182515, 0.0908905467, 0.1084883059, 0.1320861843, 0.1629837868, 0.2027058079, 0.2537244895, 0.3301771707, 0.4516375138, 0.6443846875, 0.9503866978", \
                        "0.0736866617, 0.0811838765, 0.0920306021, 0.1073696976, 0.1285655645, 0.1572561409, 0.1952214054, 0.2443703359, 0.3069847328, 0.3873403362, 0.5083001130, 0.7009527572, 1.0067062457", \
                        "0.0865811760, 0.0955837613, 0.1086022188, 0.1270010468, 0.1524736629, 0.1870089139, 0.2330963437, 0.2934594484, 0.3710416238, 0.4692291350, 0.5954351075, 0.7873842560, 1.0925213872", \
                        "0.1018632078, 0.1126781453, 0.1283266626, 0.1504327489, 0.1809841600, 0.2224485219, 0.2779340965, 0.3511726254, 0.4463944233, 0.5680520650, 0.7215089766, 0.9196352885, 1.2242031154", \
                        "0.1198547976, 0.1328212708, 0.1516117207, 0.1781896251, 0.2149247032, 0.2647378173, 0.3313375376, 0.4195122423, 0.5350602385, 0.6844408269, 0.8744830940, 1.1136117058, 1.4254070292");
                }
                cell_fall ("savt_del_13x13") {
                    index_1 ("0.0100000000, 0.0151824240, 0.0230506000, 0.0349963602, 0.0531329000, 0.0806684498, 0.1224740000, 0.1859455765, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
                    index_2 ("0.0005000000, 0.0007937947, 0.0012602200, 0.0020007154, 0.0031763200, 0.0050426969, 0.0080057400, 0.0127098317, 0.0201780000, 0.0320344292, 0.0508576000, 0.0807411332, 0.1281840000");
                    values ("0.0271737223, 0.0303090632, 0.0351665880, 0.0426651612, 0.0542693116, 0.0723408013, 0.1006964766, 0.1454387654, 0.2162696019, 0.3285755742, 0.5067740348, 0.7896186291, 1.2386215394", \
                        "0.0279487242, 0.0311070163, 0.0360093609, 0.0435902303, 0.0553008677, 0.0734856722, 0.1019438129, 0.1467670241, 0.2176549632, 0.3300016234, 0.5082291964, 0.7910908781, 1.2401047432", \
                        "0.0295843961, 0.0327220324, 0.0376394745, 0.0452554131, 0.0570451676, 0.0753442258, 0.1039211750, 0.1488467036, 0.2198131007, 0.3322136870, 0.5104794592, 0.7933680093, 1.2423979850", \
                        "0.0327482683, 0.0357680710, 0.0405949884, 0.0481681954, 0.0599919056, 0.0783658553, 0.1070499393, 0.1520899753, 0.2231512672, 0.3356254216, 0.5139408541, 0.7968653495, 1.2459195715", \
                        "0.0375320748, 0.0409280621, 0.0458050826, 0.0531649264, 0.0648888895, 0.0832500873, 0.1120027430, 0.1571408134, 0.2283052281, 0.3408672351, 0.5192466718, 0.8022146676, 1.2513010101", \
                        "0.0427215973, 0.0467611991, 0.0526655884, 0.0611181155, 0.0729192043, 0.0911453355, 0.1198291175, 0.1650229274, 0.2362651824, 0.3489086338, 0.5273602824, 0.8103814263, 1.2595031613", \
                        "0.0484399330, 0.0532499885, 0.0602947567, 0.0703617219, 0.0844554086, 0.1038061147, 0.1322490169, 0.1773475033, 0.2485779676, 0.3612583454, 0.5397638430, 0.8228367049, 1.2719945544", \
                        "0.0547054000, 0.0604018170, 0.0687530554, 0.0807332909, 0.0975235133, 0.1205992245, 0.1518568626, 0.1966570942, 0.2676953669, 0.3802832439, 0.5587650394, 0.8418530080, 1.2910321047", \
                        "0.0615395516, 0.0682670135, 0.0781244485, 0.0922811496, 0.1121915009, 0.1396590249, 0.1768614967, 0.2266783776, 0.2974562317, 0.4096845744, 0.5879252909, 0.8709173136, 1.3200574818", \
                        "0.0688556164, 0.0768103232, 0.0884500815, 0.1051301485, 0.1286066872, 0.1610853371, 0.2053184011, 0.2646415471, 0.3434227512, 0.4552949891, 0.6329086356, 0.9155705687, 1.3644166120", \
                        "0.0763864196, 0.0858022667, 0.0995594018, 0.1192512148, 0.1469092078, 0.1851564437, 0.2373999112, 0.3078289839, 0.4016275054, 0.5256130082, 0.7025706741, 0.9842350710, 1.4324413466", \
                        "0.0836026530, 0.0947474058, 0.1110153580, 0.1342975803, 0.1669462297, 0.2120087856, 0.2734701844, 0.3566180833, 0.4679846409, 0.6155349552, 0.8100036130, 1.0901142217, 1.5369745415", \
                        "0.0895370209, 0.1027075430, 0.1219613621, 0.1495127977, 0.1881187262, 0.2413180467, 0.3137309679, 0.4115405533, 0.5429371691, 0.7181217306, 0.9494933460, 1.2538477731, 1.6981692356");
                }
                rise_transition ("savt_del_13x13") {
                    index_1 ("0.0100000000, 0.0151824240, 0.0230506000, 0.0349963602, 0.0531329000, 0.0806684498, 0.1224740000, 0.1859455765, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
                    index_2 ("0.0005000000, 0.0007937947, 0.0012602200, 0.0020007154, 0.0031763200, 0.0050426969, 0.0080057400, 0.0127098317, 0.0201780000, 0.0320344292, 0.0508576000, 0.0807411332, 0.1281840000");
                    values ("0.0155283240, 0.0182936509, 0.0226846372, 0.0296579370, 0.0407242961, 0.0583031312, 0.0862016357, 0.1304939018, 0.2008107761, 0.3124414600, 0.4896663668, 0.7710258144, 1.2177092963", \
                        "0.0155344518, 0.0182995869, 0.0226857347, 0.0296618399, 0.0407325654, 0.0583074217, 0.0862020248, 0.1304957360, 0.2008118616, 0.3124423065, 0.4896671978, 0.7710256632, 1.2177101813", \
                        "0.0157499287, 0.0183255544, 0.0227148040, 0.0296662381, 0.0407474770, 0.0583132774, 0.0862128362, 0.1304955088, 0.2008155776, 0.3124449485, 0.4896679214, 0.7710265726, 1.2177106099", \
                        "0.0179568674, 0.0201042220, 0.0237540404, 0.0300334263, 0.0407835981, 0.0583151411, 0.0862236277, 0.1305121863, 0.2008210082, 0.3124455521, 0.4896709667, 0.7710273615, 1.2177118162", \
                        "0.0227677790, 0.0244121638, 0.0274017520, 0.0327634717, 0.0422713506, 0.0586276955, 0.0862364692, 0.1305388481, 0.2008265249, 0.3124598903, 0.4896774798, 0.7710323511, 1.2177118138", \
                        "0.0284221743, 0.0309752060, 0.0346348818, 0.0391455000, 0.0472220318, 0.0617501155, 0.0872882300, 0.1305968861, 0.2008690852, 0.3124736665, 0.4896947566, 0.7710434566, 1.2177139052", \
                        "0.0354144610, 0.0385349620, 0.0430372087, 0.0492531804, 0.0576042950, 0.0699167426, 0.0926571216, 0.1324020636, 0.2009556139, 0.3125087278, 0.4896849623, 0.7710430660, 1.2177244380", \
                        "0.0444929645, 0.0483204765, 0.0538378940, 0.0615219215, 0.0719614084, 0.0859394283, 0.1054365802, 0.1410890507, 0.2041400086, 0.3126857161, 0.4898053815, 0.7711131184, 1.2177366310", \
                        "0.0564316155, 0.0610353928, 0.0677227127, 0.0771342172, 0.0899499732, 0.1070401984, 0.1295624245, 0.1607653841, 0.2172759702, 0.3178266927, 0.4898840606, 0.7712070353, 1.2178359883", \
                        "0.0725129663, 0.0779931611, 0.0859561628, 0.0972443516, 0.1129280176, 0.1339575601, 0.1615292163, 0.1973717308, 0.2471742687, 0.3373434759, 0.4974704346, 0.7713460627, 1.2177732725", \
                        "0.0943312358, 0.1008672300, 0.1103377464, 0.1238196035, 0.1426335487, 0.1681881630, 0.2020311972, 0.2459436340, 0.3021557078, 0.3822342922, 0.5262722058, 0.7808539863, 1.2183835461", \
                        "0.1241833800, 0.1320062239, 0.1433866951, 0.1595456273, 0.1819656142, 0.2125819892, 0.2536565078, 0.3075931086, 0.3769575473, 0.4652487866, 0.5931839429, 0.8236673114, 1.2310446476", \
                        "0.1656005367, 0.1749250304, 0.1885529153, 0.2079561488, 0.2348847599, 0.2715280846, 0.3207432712, 0.3860716726, 0.4711491585, 0.5799003065, 0.7186575628, 0.9225552796, 1.2928132138");
                }
                fall_transition ("savt_del_13x13") {
                    index_1 ("0.0100000000, 0.0151824240, 0.0230506000, 0.0349963602, 0.0531329000, 0.0806684498, 0.1224740000, 0.1859455765, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
                    index_2 ("0.0005000000, 0.0007937947, 0.0012602200, 0.0020007154, 0.0031763200, 0.0050426969, 0.0080057400, 0.0127098317, 0.0201780000, 0.0320344292, 0.0508576000, 0.0807411332, 0.1281840000");
                    values ("0.0252726685, 0.0291770164, 0.0353401834, 0.0450931202, 0.0605304358, 0.0849925018, 0.1238003026, 0.1853853702, 0.2831408395, 0.4383170647, 0.6846634434, 1.0757539265, 1.6966447899", \
                        "0.0251859557, 0.0291274147, 0.0353094686, 0.0450878386, 0.0605286724, 0.0849968468, 0.1238048136, 0.1853882525, 0.2831388731, 0.4383169040, 0.6846642390, 1.0757549390, 1.6966440149", \
                        "0.0249460607, 0.0289479055, 0.0352150606, 0.0450613726, 0.0605337120, 0.0850059652, 0.1238085698, 0.1853964176, 0.2831411737, 0.4383179277, 0.6846653427, 1.0757549339, 1.6966449354", \
                        "0.0256075269, 0.0292066974, 0.0351048295, 0.0448231072, 0.0604934030, 0.0850162775, 0.1238131428, 0.1854021458, 0.2831518633, 0.4383242298, 0.6846657449, 1.0757568110, 1.6966458883", \
                        "0.0287005609, 0.0319052546, 0.0371705067, 0.0459264410, 0.0605765433, 0.0849311329, 0.1238523265, 0.1854254852, 0.2831634942, 0.4383303895, 0.6846740310, 1.0757612550, 1.6966488681", \
                        "0.0336536102, 0.0378361483, 0.0424515962, 0.0502867122, 0.0635102627, 0.0859590086, 0.1237245277, 0.1854631136, 0.2831925597, 0.4383289423, 0.6846829596, 1.0757716595, 1.6966509719", \
                        "0.0384649699, 0.0428798729, 0.0494432941, 0.0590826576, 0.0712024036, 0.0915220790, 0.1263776614, 0.1856563225, 0.2832712330, 0.4383789280, 0.6847167257, 1.0757904664, 1.6966683852", \
                        "0.0461719830, 0.0509971878, 0.0581622875, 0.0685778703, 0.0836298878, 0.1040132118, 0.1356805883, 0.1901936031, 0.2838013743, 0.4384184484, 0.6847326500, 1.0758043063, 1.6966906527", \
                        "0.0575080460, 0.0628854318, 0.0708295055, 0.0823845075, 0.0989264098, 0.1224793785, 0.1551728434, 0.2049064945, 0.2913967404, 0.4395761790, 0.6849390931, 1.0759333391, 1.6967596542", \
                        "0.0735372500, 0.0796711030, 0.0886554197, 0.1016319982, 0.1201778727, 0.1464333098, 0.1833694573, 0.2348124159, 0.3138383654, 0.4506890879, 0.6861306280, 1.0761621167, 1.6968242952", \
                        "0.0958332673, 0.1029940127, 0.1134197688, 0.1283057463, 0.1493770978, 0.1789612037, 0.2204219607, 0.2783181147, 0.3590970298, 0.4845868721, 0.7032033837, 1.0780589709, 1.6971108704", \
                        "0.1267289216, 0.1352317694, 0.1475335509, 0.1649980691, 0.1894053298, 0.2232715433, 0.2702419497, 0.3355378625, 0.4263200882, 0.5534428232, 0.7533114448, 1.1015923985, 1.6990557469", \
                        "0.1698275879, 0.1799608154, 0.1946382423, 0.2154010845, 0.2442126677, 0.2836814052, 0.3377081243, 0.4118959068, 0.5144519079, 0.6564933119, 0.8566696694, 1.1756662101, 1.7307808147");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("savt_del_13x13") {
                    index_1 ("0.0100000000, 0.0151824240, 0.0230506000, 0.0349963602, 0.0531329000, 0.0806684498, 0.1224740000, 0.1859455765, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
                    index_2 ("0.0005000000, 0.0007937947, 0.0012602200, 0.0020007154, 0.0031763200, 0.0050426969, 0.0080057400, 0.0127098317, 0.0201780000, 0.0320344292, 0.0508576000, 0.0807411332, 0.1281840000");
                    values ("0.0276636378, 0.0297530520, 0.0330001399, 0.0380457379, 0.0459027141, 0.0581943615, 0.0775202733, 0.1080326387, 0.1563265269, 0.2328813117, 0.3543297106, 0.5470705447, 0.8530143443", \
                        "0.0292941763, 0.0314057831, 0.0346839807, 0.0397688760, 0.0476742697, 0.0600148403, 0.0793835354, 0.1099236072, 0.1582341718, 0.2347872500, 0.3562166419, 0.5489198726, 0.8547992897", \
                        "0.0319423084, 0.0340560334, 0.0373461188, 0.0424636893, 0.0504128521, 0.0628076400, 0.0822287718, 0.1128156306, 0.1611608671, 0.2377432071, 0.3591911788, 0.5519072205, 0.8577959967", \
                        "0.0362154971, 0.0383147355, 0.0416043548, 0.0467167886, 0.0546846889, 0.0671191607, 0.0865900368, 0.1172319565, 0.1656227244, 0.2422375732, 0.3637115851, 0.5564459314, 0.8623468638", \
                        "0.0429350948, 0.0451284239, 0.0483520890, 0.0534309039, 0.0613779941, 0.0738028204, 0.0933093192, 0.1239925945, 0.1724276389, 0.2490788163, 0.3705856865, 0.5633437757, 0.8692605306", \
                        "0.0510268463, 0.0537631928, 0.0578103285, 0.0636571912, 0.0718369900, 0.0842183767, 0.1036653874, 0.1343634225, 0.1828245956, 0.2595169529, 0.3810521394, 0.5738330832, 0.8797677040", \
                        "0.0605893447, 0.0639491136, 0.0689347800, 0.0761304771, 0.0862837995, 0.1002358455, 0.1197414800, 0.1503528089, 0.1987722699, 0.2754508999, 0.3969972949, 0.5897903583, 0.8957390056", \
                        "0.0718489566, 0.0759425459, 0.0820409682, 0.0908810724, 0.1034172376, 0.1206261135, 0.1437406608, 0.1749176171, 0.2232226788, 0.2998270472, 0.4213114102, 0.6140887019, 0.9200360378", \
                        "0.0852802604, 0.0901970401, 0.0975520238, 0.1082988483, 0.1236146082, 0.1448293368, 0.1734196429, 0.2110114987, 0.2608166244, 0.3371399425, 0.4585163777, 0.6511515828, 0.9570058966", \
                        "0.1015680698, 0.1074317506, 0.1162213649, 0.1291120126, 0.1475932688, 0.1734260833, 0.2085695050, 0.2550607644, 0.3154824675, 0.3944646789, 0.5153972854, 0.7077699860, 1.0133978081", \
                        "0.1216118203, 0.1285959630, 0.1390894725, 0.1544604988, 0.1765022251, 0.2075311295, 0.2501504945, 0.3072422587, 0.3818447794, 0.4776880519, 0.6025653908, 0.7944139045, 1.0993764016", \
                        "0.1464742451, 0.1548100862, 0.1672869104, 0.1855974758, 0.2118942705, 0.2488598755, 0.2999242121, 0.3690759887, 0.4605538916, 0.5789534821, 0.7298729062, 0.9267634586, 1.2311707535", \
                        "0.1774802997, 0.1874346631, 0.2023341755, 0.2241946308, 0.2555528523, 0.2996048392, 0.3604642855, 0.4431684516, 0.5538572874, 0.6990733511, 0.8856051094, 1.1219671500, 1.4326141621");
                }
                cell_fall ("savt_del_13x13") {
                    index_1 ("0.0100000000, 0.0151824240, 0.0230506000, 0.0349963602, 0.0531329000, 0.0806684498, 0.1224740000, 0.1859455765, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
                    index_2 ("0.0005000000, 0.0007937947, 0.0012602200, 0.0020007154, 0.0031763200, 0.0050426969, 0.0080057400, 0.0127098317, 0.0201780000, 0.0320344292, 0.0508576000, 0.0807411332, 0.1281840000");
                    values ("0.0360218836, 0.0391143856, 0.0438961494, 0.0512993431, 0.0627954277, 0.0807721824, 0.1090547848, 0.1537448504, 0.2245414110, 0.3368247710, 0.5150087919, 0.7978441157, 1.2468412214", \
                        "0.0370323613, 0.0401598652, 0.0450013336, 0.0524885899, 0.0640863319, 0.0821620085, 0.1105288001, 0.1552859054, 0.2261264134, 0.3384424536, 0.5166503738, 0.7994991553, 1.2485048841", \
                        "0.0386385403, 0.0417917763, 0.0466866187, 0.0542408061, 0.0659359066, 0.0841251354, 0.1125972906, 0.1574430007, 0.2283490907, 0.3407084757, 0.5189482861, 0.8018185601, 1.2508374981", \
                        "0.0412111788, 0.0443494128, 0.0492461391, 0.0568309846, 0.0686024426, 0.0868905447, 0.1154889311, 0.1604405269, 0.2314366284, 0.3438594059, 0.5221400836, 0.8050411906, 1.2540805237", \
                        "0.0450277779, 0.0483401213, 0.0532998437, 0.0608893659, 0.0726935188, 0.0910624183, 0.1197604042, 0.1648337492, 0.2359387590, 0.3484470693, 0.5267898758, 0.8097303608, 1.2587985829", \
                        "0.0492198030, 0.0529528479, 0.0585881451, 0.0670392231, 0.0791313878, 0.0975274756, 0.1263095201, 0.1715048536, 0.2427255852, 0.3553415124, 0.5337679932, 0.8167686235, 1.2658744703", \
                        "0.0544500847, 0.0587125087, 0.0650334322, 0.0743060914, 0.0878759248, 0.1075847702, 0.1364783988, 0.1817318659, 0.2530897710, 0.3658199721, 0.5443552533, 0.8274316480, 1.2765937928", \
                        "0.0600136155, 0.0651174586, 0.0726072236, 0.0833874856, 0.0987114727, 0.1205246308, 0.1518962420, 0.1975479134, 0.2690219446, 0.3818535358, 0.5604869756, 0.8436547769, 1.2928807602", \
                        "0.0655317487, 0.0716863911, 0.0806894116, 0.0935829669, 0.1116762380, 0.1367523493, 0.1716596516, 0.2212276756, 0.2934251787, 0.4064013632, 0.5850880492, 0.8683435358, 1.3176482615", \
                        "0.0708456638, 0.0782399221, 0.0890415996, 0.1044801621, 0.1260859663, 0.1557956957, 0.1962451522, 0.2517409506, 0.3298551777, 0.4438877336, 0.6227513733, 0.9060486732, 1.3553782476", \
                        "0.0759459243, 0.0847310099, 0.0975826597, 0.1159624811, 0.1416852262, 0.1770281043, 0.2249182058, 0.2893945565, 0.3770805018, 0.4999938640, 0.6801669998, 0.9634511854, 1.4128422387", \
                        "0.0804345101, 0.0908122582, 0.1059984048, 0.1277637496, 0.1582627305, 0.2002007625, 0.2570216911, 0.3332607409, 0.4351652006, 0.5731707382, 0.7663929874, 1.0512922430, 1.5006337811", \
                        "0.0826144807, 0.0949210869, 0.1129537748, 0.1387776562, 0.1749797878, 0.2247331085, 0.2921222260, 0.3824756598, 0.5028683462, 0.6631053855, 0.8798349360, 1.1834896279, 1.6342996494");
                }
                rise_transition ("savt_del_13x13") {
                    index_1 ("0.0100000000, 0.0151824240, 0.0230506000, 0.0349963602, 0.0531329000, 0.0806684498, 0.1224740000, 0.1859455765, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
                    index_2 ("0.0005000000, 0.0007937947, 0.0012602200, 0.0020007154, 0.0031763200, 0.0050426969, 0.0080057400, 0.0127098317, 0.0201780000, 0.0320344292, 0.0508576000, 0.0807411332, 0.1281840000");
                    values ("0.0220713453, 0.0248376941, 0.0292316369, 0.0362186712, 0.0473163796, 0.0649334490, 0.0928918349, 0.1372620060, 0.2076711681, 0.3194055336, 0.4967397500, 0.7782107940, 1.2250068006", \
                        "0.0220809037, 0.0248531703, 0.0292494749, 0.0362319650, 0.0473225802, 0.0649382687, 0.0928939165, 0.1372632626, 0.2076712063, 0.3194059426, 0.4967392372, 0.7782110184, 1.2250080766", \
                        "0.0220787946, 0.0248444131, 0.0292745441, 0.0362401014, 0.0473394322, 0.0649396317, 0.0929033808, 0.1372664189, 0.2076733042, 0.3194078376, 0.4967397976, 0.7782112950, 1.2250085315", \
                        "0.0227438948, 0.0252774944, 0.0294110779, 0.0362427980, 0.0473652322, 0.0649713602, 0.0929100075, 0.1372714526, 0.2076779198, 0.3194113087, 0.4967418876, 0.7782138005, 1.2250078941", \
                        "0.0258503272, 0.0280744424, 0.0317530554, 0.0378696258, 0.0480158424, 0.0650059438, 0.0929618300, 0.1372806281, 0.2076871648, 0.3194199483, 0.4967480758, 0.7782109731, 1.2250107384", \
                        "0.0323527767, 0.0344647936, 0.0375560807, 0.0427841008, 0.0518196201, 0.0673186403, 0.0936235216, 0.1373668746, 0.2077350153, 0.3194207416, 0.4967671858, 0.7782278486, 1.2250138746", \
                        "0.0401027901, 0.0429078532, 0.0469852244, 0.0528767713, 0.0608186750, 0.0743437052, 0.0979785537, 0.1387998370, 0.2077173394, 0.3194991416, 0.4967875835, 0.7782463671, 1.2250299924", \
                        "0.0501108919, 0.0535685960, 0.0585878361, 0.0657224601, 0.0756619217, 0.0890747108, 0.1097788878, 0.1463810078, 0.2106429595, 0.3195135195, 0.4967917539, 0.7782573303, 1.2250588643", \
                        "0.0627806942, 0.0670381514, 0.0732787170, 0.0821147087, 0.0943765326, 0.1108355854, 0.1328942111, 0.1651302016, 0.2226739576, 0.3243023825, 0.4971046203, 0.7782275702, 1.2250536326", \
                        "0.0790483001, 0.0842690553, 0.0919031809, 0.1027899950, 0.1179277383, 0.1383240125, 0.1653478953, 0.2007003043, 0.2518670579, 0.3431610904, 0.5037186313, 0.7784214244, 1.2251936432", \
                        "0.1003410724, 0.1066813456, 0.1159846129, 0.1292468894, 0.1477007387, 0.1728715285, 0.2061909234, 0.2495806768, 0.3059106821, 0.3869105272, 0.5319484079, 0.7879002127, 1.2254839462", \
                        "0.1286978181, 0.1364178076, 0.1476710686, 0.1637508427, 0.1861621571, 0.2167201833, 0.2577265197, 0.3114561951, 0.3801496254, 0.4689983465, 0.5976127833, 0.8296010908, 1.2375862964", \
                        "0.1670232758, 0.1764481432, 0.1901660072, 0.2096630271, 0.2367566042, 0.2736752648, 0.3233431536, 0.3890641225, 0.4742899553, 0.5831902416, 0.7216317605, 0.9271914970, 1.2990283284");
                }
                fall_transition ("savt_del_13x13") {
                    index_1 ("0.0100000000, 0.0151824240, 0.0230506000, 0.0349963602, 0.0531329000, 0.0806684498, 0.1224740000, 0.1859455765, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
                    index_2 ("0.0005000000, 0.0007937947, 0.0012602200, 0.0020007154, 0.0031763200, 0.0050426969, 0.0080057400, 0.0127098317, 0.0201780000, 0.0320344292, 0.0508576000, 0.0807411332, 0.1281840000");
                    values ("0.0254059796, 0.0292686793, 0.0353963426, 0.0451183558, 0.0605309036, 0.0849883870, 0.1237979342, 0.1853844602, 0.2831400380, 0.4383164654, 0.6846632242, 1.0757538570, 1.6966448436", \
                        "0.0254124122, 0.0292828543, 0.0353970291, 0.0451240982, 0.0605394315, 0.0849956941, 0.1238040162, 0.1853849896, 0.2831393762, 0.4383169189, 0.6846640788, 1.0757544311, 1.6966440267", \
                        "0.0254595384, 0.0293082025, 0.0354251769, 0.0451459104, 0.0605557262, 0.0850021791, 0.1238112320, 0.1853937594, 0.2831428293, 0.4383157252, 0.6846642591, 1.0757556111, 1.6966444001", \
                        "0.0257572599, 0.0295112909, 0.0355301191, 0.0451791833, 0.0605624622, 0.0850156598, 0.1238284634, 0.1853996920, 0.2831464105, 0.4383195906, 0.6846666342, 1.0757573540, 1.6966446523", \
                        "0.0278189946, 0.0312543442, 0.0368436270, 0.0459498687, 0.0607928861, 0.0850994309, 0.1238301683, 0.1854030185, 0.2831632375, 0.4383301095, 0.6846748179, 1.0757580168, 1.6966465074", \
                        "0.0322993717, 0.0353500240, 0.0403817140, 0.0488561888, 0.0629408067, 0.0860819622, 0.1239925564, 0.1854741674, 0.2831739500, 0.4383432577, 0.6846717581, 1.0757673149, 1.6966515648", \
                        "0.0374473914, 0.0410867727, 0.0467361715, 0.0553633264, 0.0680412663, 0.0897615957, 0.1261437851, 0.1858342192, 0.2832063460, 0.4383780767, 0.6846811552, 1.0757680677, 1.6966525800", \
                        "0.0455018918, 0.0493225979, 0.0551889974, 0.0641734109, 0.0779013547, 0.0985042269, 0.1321934412, 0.1893583520, 0.2841034143, 0.4383738382, 0.6846997273, 1.0757828302, 1.6966829917", \
                        "0.0574577549, 0.0615165446, 0.0677500059, 0.0772698209, 0.0915907644, 0.1133126466, 0.1462369556, 0.1991738158, 0.2896190095, 0.4398414509, 0.6849546024, 1.0759185841, 1.6967625292", \
                        "0.0747027109, 0.0790804734, 0.0858109699, 0.0960418162, 0.1113974697, 0.1343470051, 0.1687016724, 0.2208171727, 0.3044989869, 0.4478479719, 0.6867542865, 1.0761628290, 1.6967397520", \
                        "0.0985123249, 0.1034279190, 0.1109442129, 0.1222804635, 0.1391471815, 0.1639656295, 0.2006718065, 0.2550840312, 0.3373809610, 0.4703239334, 0.6981463476, 1.0783567617, 1.6972613121", \
                        "0.1301789038, 0.1359583187, 0.1447476033, 0.1578672450, 0.1770904117, 0.2049037299, 0.2451361828, 0.3035384299, 0.3898545875, 0.5199509374, 0.7318621041, 1.0950691371, 1.6986752016", \
                        "0.1725066292, 0.1793650498, 0.1898235184, 0.2054231089, 0.2281041287, 0.2603731095, 0.3059225698, 0.3705565120, 0.4636434418, 0.5999625342, 0.8059473131, 1.1450232840, 1.7240680040");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("savt_del_13x13") {
                    index_1 ("0.0100000000, 0.0151824240, 0.0230506000, 0.0349963602, 0.0531329000, 0.0806684498, 0.1224740000, 0.1859455765, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
                    index_2 ("0.0005000000, 0.0007937947, 0.0012602200, 0.0020007154, 0.0031763200, 0.0050426969, 0.0080057400, 0.0127098317, 0.0201780000, 0.0320344292, 0.0508576000, 0.0807411332, 0.1281840000");
                    values ("0.0316458389, 0.0338663799, 0.0372923855, 0.0425731668, 0.0507149005, 0.0633208771, 0.0829635642, 0.1137724467, 0.1623230337, 0.2390909072, 0.3607089959, 0.5535808090, 0.8596227769", \
                        "0.0333460760, 0.0355761796, 0.0390238274, 0.0443236938, 0.0524874701, 0.0651141390, 0.0847727353, 0.1155852888, 0.1641378328, 0.2408924008, 0.3624842629, 0.5553148891, 0.8612895798", \
                        "0.0360592569, 0.0383040157, 0.0417549619, 0.0470815106, 0.0552745302, 0.0679295762, 0.0876147644, 0.1184495211, 0.1670141698, 0.2437836311, 0.3653853613, 0.5582209074, 0.8642016379", \
                        "0.0403749659, 0.0426175932, 0.0460838658, 0.0514167941, 0.0596191854, 0.0723033318, 0.0920188302, 0.1228800710, 0.1714663602, 0.2482490667, 0.3698648671, 0.5627104279, 0.8686972436", \
                        "0.0473466520, 0.0494986090, 0.0528955672, 0.0581953700, 0.0663965495, 0.0790759755, 0.0988099854, 0.1296947689, 0.1783018123, 0.2551019714, 0.3767285096, 0.5695873674, 0.8755807020", \
                        "0.0573221358, 0.0598255478, 0.0635384923, 0.0689055745, 0.0769427762, 0.0895739227, 0.1092772696, 0.1401590596, 0.1887710169, 0.2655738016, 0.3872116856, 0.5800766711, 0.8860802705", \
                        "0.0691258287, 0.0721536412, 0.0766734569, 0.0832987162, 0.0927066927, 0.1058327535, 0.1254244434, 0.1562144613, 0.2047875676, 0.2815769332, 0.4031978891, 0.5960591121, 0.9020616736", \
                        "0.0831672022, 0.0868335588, 0.0923316562, 0.1004028636, 0.1119811056, 0.1281173298, 0.1501016497, 0.1809549684, 0.2293883012, 0.3060607978, 0.4275976508, 0.6204227341, 0.9263772933", \
                        "0.0999602826, 0.1043680036, 0.1109973308, 0.1207740190, 0.1348788568, 0.1546828520, 0.1817813542, 0.2179430949, 0.2670674113, 0.3435454667, 0.4648953854, 0.6575687529, 0.9634378180", \
                        "0.1204464867, 0.1256594536, 0.1335488532, 0.1452559233, 0.1622553325, 0.1863285487, 0.2195378455, 0.2641722130, 0.3227489252, 0.4009078780, 0.5219582447, 0.7142351308, 1.0198481542", \
                        "0.1460294187, 0.1521698873, 0.1614816969, 0.1753288737, 0.1954813499, 0.2243411935, 0.2645754657, 0.3191883880, 0.3915652460, 0.4852613836, 0.6091909293, 0.8010638695, 1.1060427001", \
                        "0.1786275882, 0.1858391543, 0.1967623872, 0.2130497317, 0.2368638631, 0.2709797856, 0.3189450522, 0.3849250817, 0.4734015525, 0.5890359354, 0.7376559560, 0.9335271577, 1.2378740581", \
                        "0.2208269500, 0.2293078920, 0.2421561699, 0.2613195017, 0.2893342514, 0.3295195588, 0.3861827148, 0.4646023161, 0.5711953441, 0.7126311199, 0.8959741080, 1.1299037169, 1.4395468537");
                }
                cell_fall ("savt_del_13x13") {
                    index_1 ("0.0100000000, 0.0151824240, 0.0230506000, 0.0349963602, 0.0531329000, 0.0806684498, 0.1224740000, 0.1859455765, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
                    index_2 ("0.0005000000, 0.0007937947, 0.0012602200, 0.0020007154, 0.0031763200, 0.0050426969, 0.0080057400, 0.0127098317, 0.0201780000, 0.0320344292, 0.0508576000, 0.0807411332, 0.1281840000");
                    values ("0.0396550524, 0.0427515574, 0.0475424638, 0.0549481416, 0.0664469600, 0.0844242151, 0.1127066736, 0.1573978443, 0.2281947630, 0.3404784753, 0.5186625778, 0.8014979983, 1.2504951430", \
                        "0.0407113261, 0.0438475931, 0.0486996183, 0.0561874631, 0.0677841108, 0.0858621714, 0.1142311354, 0.1589873200, 0.2298292687, 0.3421456200, 0.5203535916, 0.8032025949, 1.2522083584", \
                        "0.0422572205, 0.0454025537, 0.0503060726, 0.0578628767, 0.0695620484, 0.0877519593, 0.1162293735, 0.1610740028, 0.2319828801, 0.3443441125, 0.5225834672, 0.8054551804, 1.2544742558", \
                        "0.0445649905, 0.0477100780, 0.0526028463, 0.0602010612, 0.0719914487, 0.0902881162, 0.1188907959, 0.1638483223, 0.2348492370, 0.3472752069, 0.5255577719, 0.8084601660, 1.2575003490", \
                        "0.0478945760, 0.0510674383, 0.0559599126, 0.0635342008, 0.0753559583, 0.0937439556, 0.1224582162, 0.1675416238, 0.2386483753, 0.3511639681, 0.5295092161, 0.8124516261, 1.2615220761", \
                        "0.0515704705, 0.0550195940, 0.0602899032, 0.0682907554, 0.0802015717, 0.0985991014, 0.1274017877, 0.1726140588, 0.2438433242, 0.3564633404, 0.5348919933, 0.8178944636, 1.2670022721", \
                        "0.0557514104, 0.0594764684, 0.0651422485, 0.0736975438, 0.0865344604, 0.1057339291, 0.1346104388, 0.1798984224, 0.2512414248, 0.3639652214, 0.5424988634, 0.8255761678, 1.2747370361", \
                        "0.0601968894, 0.0644205007, 0.0707300968, 0.0801217230, 0.0940249470, 0.1146059874, 0.1451752107, 0.1908304181, 0.2622675427, 0.3750790365, 0.5536823397, 0.8368501109, 1.2860754611", \
                        "0.0640752900, 0.0691253427, 0.0765741376, 0.0873869182, 0.1029634306, 0.1254992260, 0.1583879267, 0.2068498987, 0.2790925659, 0.3919701166, 0.5706842007, 0.8538987077, 1.3031710289", \
                        "0.0661633491, 0.0723975659, 0.0815022018, 0.0945408373, 0.1128676294, 0.1384989528, 0.1747678793, 0.2270830258, 0.3037366778, 0.4179474794, 0.5966053545, 0.8798343073, 1.3290913246", \
                        "0.0654202639, 0.0730982216, 0.0842895581, 0.1002138219, 0.1223877308, 0.1527706176, 0.1943130030, 0.2521821407, 0.3350012753, 0.4560202510, 0.6365440084, 0.9196841873, 1.3687801291", \
                        "0.0613002580, 0.0705331880, 0.0840211095, 0.1032521118, 0.1300429423, 0.1665872205, 0.2158121606, 0.2821906689, 0.3738470517, 0.5045241545, 0.6953887966, 0.9807978226, 1.4296542922", \
                        "0.0526221222, 0.0635138542, 0.0794839841, 0.1023428926, 0.1343057374, 0.1780412549, 0.2369205798, 0.3153648374, 0.4203928807, 0.5648808847, 0.7707460970, 1.0715398487, 1.5229729266");
                }
                rise_transition ("savt_del_13x13") {
                    index_1 ("0.0100000000, 0.0151824240, 0.0230506000, 0.0349963602, 0.0531329000, 0.0806684498, 0.1224740000, 0.1859455765, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
                    index_2 ("0.0005000000, 0.0007937947, 0.0012602200, 0.0020007154, 0.0031763200, 0.0050426969, 0.0080057400, 0.0127098317, 0.0201780000, 0.0320344292, 0.0508576000, 0.0807411332, 0.1281840000");
                    values ("0.0288653138, 0.0316254708, 0.0360006272, 0.0429469038, 0.0539751568, 0.0715015015, 0.0993785097, 0.1436924386, 0.2140865986, 0.3258507842, 0.5032506372, 0.7848136220, 1.2317196486", \
                        "0.0288348612, 0.0316117222, 0.0359928616, 0.0429445644, 0.0539781777, 0.0715075968, 0.0993793457, 0.1436915015, 0.2140880484, 0.3258495787, 0.5032486500, 0.7848149705, 1.2317213116", \
                        "0.0286887252, 0.0315090483, 0.0359584622, 0.0429393998, 0.0539845427, 0.0715157647, 0.0993854175, 0.1436936276, 0.2140877221, 0.3258523527, 0.5032514418, 0.7848141363, 1.2317218256", \
                        "0.0286398884, 0.0313585767, 0.0356865337, 0.0428310611, 0.0539773876, 0.0715156501, 0.0993817404, 0.1436973030, 0.2140953565, 0.3258528068, 0.5032538228, 0.7848160461, 1.2317223267", \
                        "0.0306409962, 0.0331285451, 0.0371283054, 0.0435796842, 0.0541461325, 0.0715271943, 0.0993847832, 0.1437331274, 0.2141108894, 0.3258578159, 0.5032529239, 0.7848205518, 1.2317252022", \
                        "0.0360317355, 0.0381696196, 0.0416417592, 0.0474473716, 0.0569937083, 0.0730215086, 0.0997963608, 0.1437962112, 0.2141535738, 0.3258640716, 0.5032729012, 0.7848271501, 1.2317276391", \
                        "0.0447058899, 0.0473046842, 0.0511421653, 0.0564059986, 0.0647706878, 0.0790248203, 0.1034789546, 0.1449839770, 0.2142398565, 0.3259095666, 0.5033068556, 0.7848465932, 1.2317373445", \
                        "0.0553794590, 0.0585530943, 0.0632559448, 0.0699960591, 0.0794963651, 0.0924735589, 0.1140329878, 0.1517957736, 0.2162249856, 0.3261012568, 0.5033873115, 0.7848979341, 1.2317523972", \
                        "0.0689064337, 0.0728493550, 0.0786851057, 0.0870131486, 0.0986851348, 0.1146158532, 0.1360739942, 0.1693835469, 0.2277535712, 0.3299584336, 0.5035372207, 0.7849871794, 1.2318089178", \
                        "0.0859579264, 0.0908374270, 0.0980059784, 0.1083515612, 0.1228320831, 0.1425622973, 0.1689256997, 0.2038218474, 0.2556692032, 0.3481483480, 0.5093093381, 0.7852556653, 1.2320052491", \
                        "0.1077570500, 0.1136983827, 0.1225128088, 0.1351957400, 0.1530146388, 0.1775096958, 0.2102521893, 0.2530203218, 0.3087651583, 0.3907255769, 0.5368808986, 0.7941959187, 1.2319292959", \
                        "0.1361934138, 0.1434071329, 0.1540699684, 0.1694562632, 0.1911994947, 0.2212324097, 0.2616553078, 0.3149153995, 0.3835921081, 0.4720227887, 0.6015275649, 0.8348448106, 1.2434899782", \
                        "0.1739881606, 0.1827523418, 0.1956581125, 0.2142824002, 0.2405632600, 0.2768987960, 0.3261666264, 0.3917324234, 0.4769538870, 0.5855850888, 0.7244108557, 0.9311495619, 1.3045691020");
                }
                fall_transition ("savt_del_13x13") {
                    index_1 ("0.0100000000, 0.0151824240, 0.0230506000, 0.0349963602, 0.0531329000, 0.0806684498, 0.1224740000, 0.1859455765, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
                    index_2 ("0.0005000000, 0.0007937947, 0.0012602200, 0.0020007154, 0.0031763200, 0.0050426969, 0.0080057400, 0.0127098317, 0.0201780000, 0.0320344292, 0.0508576000, 0.0807411332, 0.1281840000");
                    values ("0.0254060581, 0.0292645990, 0.0353964653, 0.0451162992, 0.0605260082, 0.0849837424, 0.1237955594, 0.1853827577, 0.2831400136, 0.4383164673, 0.6846631604, 1.0757538472, 1.6966448349", \
                        "0.0254263060, 0.0292724395, 0.0354036370, 0.0451166554, 0.0605409896, 0.0849939602, 0.1238027974, 0.1853854430, 0.2831373468, 0.4383161203, 0.6846638433, 1.0757547760, 1.6966439382", \
                        "0.0254413831, 0.0292981193, 0.0354211731, 0.0451223369, 0.0605497150, 0.0850101678, 0.1238142644, 0.1853925765, 0.2831419308, 0.4383168997, 0.6846646558, 1.0757553627, 1.6966448400", \
                        "0.0255519718, 0.0293770775, 0.0354696610, 0.0451504748, 0.0605550492, 0.0850122685, 0.1238263315, 0.1853992191, 0.2831457459, 0.4383198416, 0.6846662957, 1.0757572871, 1.6966445395", \
                        "0.0265763699, 0.0301984878, 0.0360307120, 0.0454183673, 0.0606409425, 0.0850448471, 0.1238579871, 0.1854260632, 0.2831614000, 0.4383320588, 0.6846728938, 1.0757615368, 1.6966486710", \
                        "0.0294439187, 0.0328097007, 0.0382870933, 0.0472551447, 0.0619306610, 0.0856236472, 0.1239418903, 0.1854688824, 0.2831885256, 0.4383312651, 0.6846800448, 1.0757708641, 1.6966489979", \
                        "0.0333133512, 0.0369245892, 0.0426296020, 0.0515857497, 0.0653765923, 0.0881971065, 0.1254707646, 0.1858240486, 0.2832443199, 0.4383483686, 0.6846998596, 1.0757815860, 1.6966610590", \
                        "0.0395234617, 0.0431330148, 0.0488593126, 0.0578975004, 0.0721448179, 0.0943100764, 0.1298785737, 0.1886039188, 0.2840199365, 0.4385110267, 0.6847855666, 1.0758338264, 1.6966970917", \
                        "0.0497447323, 0.0533658689, 0.0590893542, 0.0680994643, 0.0823125575, 0.1046263391, 0.1398540407, 0.1958455032, 0.2886017313, 0.4398671751, 0.6847387824, 1.0758955715, 1.6966813838", \
                        "0.0658889117, 0.0695761776, 0.0753808118, 0.0844451433, 0.0986293049, 0.1208874377, 0.1559994513, 0.2114089413, 0.2998449381, 0.4468711005, 0.6868818013, 1.0760892716, 1.6968981051", \
                        "0.0902188632, 0.0939919729, 0.0999670558, 0.1092892550, 0.1237765458, 0.1461739886, 0.1812603786, 0.2365023308, 0.3240710192, 0.4643251231, 0.6975523279, 1.0794255892, 1.6970947063", \
                        "0.1244277026, 0.1284701346, 0.1348736413, 0.1448943932, 0.1603405747, 0.1838593512, 0.2197198861, 0.2752429363, 0.3625122543, 0.5010228748, 0.7236707269, 1.0945243329, 1.7012442507", \
                        "0.1691134048, 0.1738466771, 0.1813445707, 0.1929654295, 0.2105868468, 0.2367850182, 0.2754716341, 0.3331625612, 0.4212677827, 0.5597776213, 0.7785423242, 1.1327340246, 1.7239580679");
                }
            }
        }
    }
}
