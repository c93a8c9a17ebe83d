/* tockchar: cell dff at corner tt_025C_1v80 (process tt, 1.80 V, 25.0 C); header from the kit's sky130_fd_sc_hd__tt_025C_1v80, operating conditions from the corner, every table from tockchar's ngspice runs */
library ("tockchar__dff__tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 1.5000000000;
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    slew_derate_from_library : 1.0000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.00000000;
    nom_voltage : 1.800000000;
    default_operating_conditions : "tt_025C_1v80";
    voltage_map("VPWR", 1.800000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPB", 1.800000000);
    voltage_map("VNB", 0.0000000000);
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.800000000;
        process : 1.0000000000;
        temperature : 25.00000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("dff") {
        area : 20.01920000;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("CLK") {
            direction : input;
            clock : "true";
            capacitance : 0.0020371000;
            rise_capacitance : 0.0020370667;
            fall_capacitance : 0.0020371333;
            max_transition : 1.500000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                related_output_pin : "Q";
                timing_type : min_pulse_width;
                violation_delay_degrade_pct : 10.00000000;
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    values("0.1611583064, 0.1621078198, 0.1659775191, 0.2041233333, 0.4705183333, 1.084571667, 2.500000000");
                }
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    values("0.2313576847, 0.2327807029, 0.2392461341, 0.2659876181, 0.4705183333, 1.084571667, 2.500000000");
                }
            }
        }
        pin ("D") {
            direction : input;
            clock : "false";
            capacitance : 0.0018294889;
            rise_capacitance : 0.0018297444;
            fall_capacitance : 0.0018292333;
            max_transition : 1.500000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                violation_delay_degrade_pct : 10.00000000;
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.3744190000, 0.4665270000, 0.6507430000, 0.8630572500, 1.075371500, 1.500000000");
                    index_2("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572500, 1.075371500, 1.500000000");
                    values("0.0734257755, 0.0781337642, 0.0888606711, 0.1103991589, 0.1316921282, 0.1488554590, 0.1792920195, 0.2016229156, 0.2210050264, 0.2356478003, 0.2551530022", \
                        "0.0677915713, 0.0725533570, 0.0832866596, 0.1048349043, 0.1262848682, 0.1435283283, 0.1740614546, 0.1963952738, 0.2157456175, 0.2303454071, 0.2498406212", \
                        "0.0555292054, 0.0602895246, 0.0710811864, 0.0928011990, 0.1142776658, 0.1315180840, 0.1619620662, 0.1841678269, 0.2033844552, 0.2178648767, 0.2371534065", \
                        "0.0355992599, 0.0403811544, 0.0512554026, 0.0728046043, 0.0931738377, 0.1093986425, 0.1382493492, 0.1594491719, 0.1778511374, 0.1917290246, 0.2101525822", \
                        "0.0222503983, 0.0270287920, 0.0378385857, 0.0591224483, 0.0787601434, 0.0942580761, 0.1214492234, 0.1414372671, 0.1588209532, 0.1718471668, 0.1889514460", \
                        "0.0137324537, 0.0184857899, 0.0292876409, 0.0502616909, 0.0695203546, 0.0846685745, 0.1110350472, 0.1302400172, 0.1467883459, 0.1591284288, 0.1750759872", \
                        "0.0068218564, 0.0115464372, 0.0222496141, 0.0430286525, 0.0619726107, 0.0769006782, 0.1026458670, 0.1213154813, 0.1373201709, 0.1491668846, 0.1642005101", \
                        "0.0017914406, 0.0064802634, 0.0170810563, 0.0376390967, 0.0563914416, 0.0711894279, 0.0965126413, 0.1147982739, 0.1304421513, 0.1419704138, 0.1564919439", \
                        "-0.0047508532, -0.0001422344, 0.0102850153, 0.0304515089, 0.0489169139, 0.0635886639, 0.0883476780, 0.1060769579, 0.1211893490, 0.1322744242, 0.1460500146", \
                        "-0.0084362410, -0.0038481131, 0.0064024734, 0.0262095512, 0.0444018328, 0.0588875920, 0.0832369884, 0.1005971626, 0.1152930403, 0.1260291550, 0.1392593738", \
                        "-0.0093977944, -0.0048790193, 0.0052656042, 0.0247758149, 0.0426836464, 0.0570959781, 0.0811672028, 0.0982117920, 0.1125943936, 0.1230618064, 0.1359017759", \
                        "-0.0059062599, -0.0014382137, 0.0084665837, 0.0275408787, 0.0451048637, 0.0592359061, 0.0829617210, 0.0995120235, 0.1134387171, 0.1234978327, 0.1356765477");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572500, 1.075371500, 1.500000000");
                    index_2("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572500, 1.075371500, 1.287685750, 1.500000000");
                    values("0.1137333020, 0.1188148743, 0.1318663958, 0.1637820291, 0.2389744201, 0.3212104348, 0.3956772702, 0.4724154907, 0.5421738567, 0.6065882128, 0.6666696998", \
                        "0.1082067343, 0.1133444516, 0.1264115002, 0.1583608799, 0.2336051127, 0.3159565972, 0.3904177585, 0.4671405259, 0.5369462885, 0.6013761749, 0.6614452808", \
                        "0.0977857020, 0.1028718172, 0.1159380926, 0.1479110368, 0.2233979401, 0.3053346899, 0.3793542791, 0.4557731050, 0.5254382683, 0.5898213604, 0.6499206136", \
                        "0.0769535260, 0.0819247962, 0.0949041827, 0.1268789751, 0.2023226483, 0.2836230665, 0.3570329517, 0.4328426445, 0.5020936051, 0.5662522752, 0.6263310499", \
                        "0.0569016559, 0.0618926766, 0.0748482393, 0.1066281974, 0.1815894344, 0.2622158226, 0.3353477114, 0.4109815866, 0.4800832991, 0.5442562460, 0.6045041485", \
                        "0.0406810131, 0.0457021527, 0.0586741656, 0.0904458951, 0.1651371218, 0.2450458195, 0.3178836265, 0.3933795040, 0.4624459646, 0.5266628390, 0.5870192261", \
                        "0.0120550532, 0.0172310128, 0.0303801740, 0.0623402929, 0.1363426174, 0.2152477610, 0.2875503953, 0.3626504532, 0.4314755112, 0.4956337632, 0.5560864175", \
                        "-0.0095818255, -0.0042957385, 0.0091568618, 0.0414571791, 0.1151767371, 0.1932776733, 0.2651089925, 0.3399127683, 0.4086299126, 0.4727101836, 0.5331139976", \
                        "-0.0287461361, -0.0233734962, -0.0097366935, 0.0229731721, 0.0965808990, 0.1741464695, 0.2455150024, 0.3199549824, 0.3884158613, 0.4523616816, 0.5127236872", \
                        "-0.0432872123, -0.0379134894, -0.0241327466, 0.0086305178, 0.0822861303, 0.1595086112, 0.2305529363, 0.3047040327, 0.3729312916, 0.4366916124, 0.4969214170", \
                        "-0.0626994616, -0.0573514676, -0.0435379014, -0.0108312434, 0.0626431721, 0.1393209184, 0.2099252132, 0.2837144313, 0.3515670915, 0.4150576619, 0.4750505962");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                violation_delay_degrade_pct : 10.00000000;
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.075371500, 1.500000000");
                    index_2("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572500, 1.075371500, 1.500000000");
                    values("-0.0310176833, -0.0358772797, -0.0466617005, -0.0679861493, -0.0860271348, -0.0999119653, -0.1229704837, -0.1384659789, -0.1505420591, -0.1582540935, -0.1647256762", \
                        "-0.0267876216, -0.0316416261, -0.0424626057, -0.0638031219, -0.0817230643, -0.0955418446, -0.1185561416, -0.1340286460, -0.1460576879, -0.1537653445, -0.1602472215", \
                        "-0.0182585131, -0.0230972463, -0.0340560895, -0.0551313990, -0.0727756621, -0.0863678716, -0.1090412006, -0.1243858822, -0.1363904200, -0.1441516045, -0.1508736403", \
                        "-0.0044201562, -0.0092198808, -0.0200210983, -0.0406961006, -0.0580699208, -0.0712916669, -0.0933087988, -0.1082522964, -0.1199808521, -0.1276846726, -0.1346540315", \
                        "0.0056948312, 0.0009794451, -0.0096796851, -0.0300182582, -0.0472656598, -0.0603645422, -0.0820860448, -0.0968023069, -0.1084115793, -0.1160342378, -0.1230070934", \
                        "0.0127770359, 0.0081666598, -0.0023798836, -0.0224722555, -0.0396519152, -0.0526723757, -0.0742570793, -0.0888605747, -0.1003896255, -0.1079792858, -0.1149867389", \
                        "0.0231558904, 0.0186033030, 0.0083865160, -0.0112764426, -0.0284379407, -0.0413833252, -0.0627803854, -0.0772492810, -0.0886814622, -0.0962277014, -0.1033392469", \
                        "0.0286334016, 0.0241101411, 0.0140186656, -0.0052421180, -0.0223345558, -0.0352932010, -0.0566638350, -0.0710708834, -0.0824409382, -0.0899679287, -0.0971169790", \
                        "0.0309652215, 0.0265214314, 0.0167157893, -0.0019803676, -0.0188418449, -0.0318675796, -0.0532809362, -0.0676820603, -0.0790258718, -0.0865403621, -0.0937920849", \
                        "0.0251308195, 0.0207449099, 0.0111153323, -0.0072103460, -0.0238576984, -0.0369189503, -0.0583864402, -0.0728453229, -0.0842247583, -0.0917286254, -0.0990274021");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572500, 1.075371500, 1.500000000");
                    index_2("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.3744190000, 0.4665270000, 0.6507430000, 0.8630572500, 1.075371500, 1.287685750, 1.500000000");
                    values("-0.0332467838, -0.0383263196, -0.0513174684, -0.0834137148, -0.1546285659, -0.1913706310, -0.2247723200, -0.2848227104, -0.3458220844, -0.4006088235, -0.4507117556, -0.4970717128", \
                        "-0.0289302119, -0.0339689045, -0.0469626759, -0.0790258072, -0.1502770349, -0.1870560494, -0.2205685237, -0.2807192591, -0.3419077130, -0.3968803889, -0.4471687289, -0.4937482251", \
                        "-0.0198712248, -0.0246502447, -0.0373270213, -0.0690610054, -0.1403534486, -0.1773071528, -0.2110269301, -0.2716417813, -0.3333962024, -0.3889848894, -0.4399457840, -0.4872092541", \
                        "-0.0005775475, -0.0055780892, -0.0183017640, -0.0495486271, -0.1203716788, -0.1576744527, -0.1918692568, -0.2536517835, -0.3169335636, -0.3741559671, -0.4268949526, -0.4760892545", \
                        "0.0189774520, 0.0137316282, 0.0004791450, -0.0310361833, -0.1016810760, -0.1390219938, -0.1733434834, -0.2356900102, -0.3000301162, -0.3584627467, -0.4124737895, -0.4630608358", \
                        "0.0349381162, 0.0294970609, 0.0158632617, -0.0161490598, -0.0868354041, -0.1241847300, -0.1586475997, -0.2213815513, -0.2861432150, -0.3452050598, -0.3999553164, -0.4513250706", \
                        "0.0630192427, 0.0574545103, 0.0434172366, 0.0106502836, -0.0604737584, -0.0978800525, -0.1325142066, -0.1955634110, -0.2609688477, -0.3207776953, -0.3763623572, -0.4286293049", \
                        "0.0831696832, 0.0775992476, 0.0635128080, 0.0305777403, -0.0409741388, -0.0784613421, -0.1132351872, -0.1764062717, -0.2420216525, -0.3021796218, -0.3582341765, -0.4110303264", \
                        "0.1003059157, 0.0947699308, 0.0807606341, 0.0479377653, -0.0237385292, -0.0612803348, -0.0962074920, -0.1595243518, -0.2253077363, -0.2856477124, -0.3419229914, -0.3949967422", \
                        "0.1129856494, 0.1074673981, 0.0935735902, 0.0609727076, -0.0105510541, -0.0480573521, -0.0830667730, -0.1465126074, -0.2124350970, -0.2728844551, -0.3293057364, -0.3825285863", \
                        "0.1292428505, 0.1238430829, 0.1101465567, 0.0780548851, 0.0072487813, -0.0300571748, -0.0650285027, -0.1284986813, -0.1945165371, -0.2551418863, -0.3117350677, -0.3651650894");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            max_capacitance : 0.1620580000;
            max_transition : 1.497951000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.2714286502, 0.2786970803, 0.2958018325, 0.3383740626, 0.4474728596, 0.7297789955, 1.467642810", \
                        "0.2761999228, 0.2834696480, 0.3005810491, 0.3431473676, 0.4522205209, 0.7345111967, 1.472377407", \
                        "0.2872126843, 0.2944819845, 0.3115973898, 0.3541477039, 0.4632266483, 0.7455760361, 1.483419113", \
                        "0.3131130822, 0.3203841142, 0.3375127402, 0.3800286634, 0.4890463837, 0.7714504781, 1.509601256", \
                        "0.3599332726, 0.3672015305, 0.3843275239, 0.4267501507, 0.5357923545, 0.8182868195, 1.556598291", \
                        "0.4243123404, 0.4315963862, 0.4488027536, 0.4914354685, 0.5997326745, 0.8823550213, 1.620515350", \
                        "0.4977138163, 0.5050269325, 0.5222327542, 0.5638053809, 0.6718088332, 0.9544077268, 1.692593374");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0255424069, 0.0330544731, 0.0537106949, 0.1106649865, 0.2633115727, 0.6640595381, 1.715183990", \
                        "0.0255414085, 0.0330491388, 0.0537140479, 0.1106538646, 0.2633276610, 0.6640539772, 1.715186711", \
                        "0.0255431545, 0.0330595119, 0.0537098565, 0.1106606179, 0.2633285691, 0.6640679053, 1.715194217", \
                        "0.0255471487, 0.0330587297, 0.0537134205, 0.1106573008, 0.2633268787, 0.6640849030, 1.715213740", \
                        "0.0255544413, 0.0330661900, 0.0537190500, 0.1106646319, 0.2633270732, 0.6640889744, 1.715248669", \
                        "0.0255958148, 0.0331024344, 0.0537414121, 0.1106690765, 0.2633277848, 0.6640929424, 1.715240836", \
                        "0.0256994547, 0.0331895209, 0.0537971770, 0.1106867897, 0.2633359104, 0.6640890782, 1.715243065");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.2869546341, 0.2923224988, 0.3035445308, 0.3262150261, 0.3757217360, 0.4988116701, 0.8206547648", \
                        "0.2916900883, 0.2970589942, 0.3082864005, 0.3309636194, 0.3804659629, 0.5035331626, 0.8253828256", \
                        "0.3025161391, 0.3078869495, 0.3191153476, 0.3417993411, 0.3913420367, 0.5145340307, 0.8363305308", \
                        "0.3278549066, 0.3332283148, 0.3444595329, 0.3671547996, 0.4167100847, 0.5400915931, 0.8627075706", \
                        "0.3731788730, 0.3785490078, 0.3897877248, 0.4124699431, 0.4619873667, 0.5855437578, 0.9082295648", \
                        "0.4349757616, 0.4403692747, 0.4515622239, 0.4743394602, 0.5240740668, 0.6468949913, 0.9696124996", \
                        "0.5030560944, 0.5084803994, 0.5197010190, 0.5424828181, 0.5921435489, 0.7136020446, 1.036409104");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0182294484, 0.0219366559, 0.0307897443, 0.0523334198, 0.1100173657, 0.2687660629, 0.6921126183", \
                        "0.0182281082, 0.0219402891, 0.0307863178, 0.0523647076, 0.1100535851, 0.2687662970, 0.6921200652", \
                        "0.0182345925, 0.0219415186, 0.0307861253, 0.0523578108, 0.1100964359, 0.2688245516, 0.6921270716", \
                        "0.0182378890, 0.0219412380, 0.0307993459, 0.0523461554, 0.1100653382, 0.2688710380, 0.6922282907", \
                        "0.0182380474, 0.0219439854, 0.0308011949, 0.0523460226, 0.1100825644, 0.2688621714, 0.6922744202", \
                        "0.0182466694, 0.0219557969, 0.0308009598, 0.0523498332, 0.1100596355, 0.2688464243, 0.6922900906", \
                        "0.0182639804, 0.0219696131, 0.0308208031, 0.0523631691, 0.1100950253, 0.2688755679, 0.6922783299");
                }
            }
        }
    }
}
