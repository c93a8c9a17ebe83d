/* tockchar: cell nor2 at corner tt_025C_1v80 (process tt, 1.80 V, 25.0 C); header from the kit's sky130_fd_sc_hd__tt_025C_1v80, operating conditions from the corner, every table from tockchar's ngspice runs */
library ("tockchar__nor2__tt_025C_1v80") {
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
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("nor2") {
        area : 3.753600000;
        cell_leakage_power : 0.0015155687;
        leakage_power () {
            value : 0.0004434767;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0027245150;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.0001714367;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.0027228465;
            when : "A&B";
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
        pin ("A") {
            direction : input;
            capacitance : 0.0020290250;
            rise_capacitance : 0.0020286333;
            fall_capacitance : 0.0020294167;
            max_transition : 1.500000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    values("-0.0029423628, -0.0030095352, -0.0030732894, -0.0031167900, -0.0031441680, -0.0031628682, -0.0031771854");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    values("0.0030940074, 0.0030961656, 0.0030978198, 0.0031234050, 0.0031453380, 0.0031627674, 0.0031772016");
                }
            }
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0020551722;
            rise_capacitance : 0.0020540500;
            fall_capacitance : 0.0020562944;
            max_transition : 1.500000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    values("-0.0012506108, -0.0012485898, -0.0012469343, -0.0012463510, -0.0012464483, -0.0012463727, -0.0012462449");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    values("0.0012223889, 0.0012383786, 0.0012420232, 0.0012459948, 0.0012462125, 0.0012460037, 0.0012464321");
                }
            }
        }
        pin ("Y") {
            direction : output;
            function : "(!A&!B)";
            max_capacitance : 0.0860700000;
            max_transition : 1.494479000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.500000000");
                    index_2("0.0005000000, 0.0011792790, 0.0027813980, 0.0065600890, 0.0154723500, 0.0364924400, 0.0860695400");
                    values("0.0054871156, 0.0066889449, 0.0094271956, 0.0156816187, 0.0301912863, 0.0642769583, 0.1446294966", \
                        "0.0053393031, 0.0065120859, 0.0092382244, 0.0155309007, 0.0301187148, 0.0642269113, 0.1446009187", \
                        "0.0052435211, 0.0063936759, 0.0090742484, 0.0153403589, 0.0299607933, 0.0641612908, 0.1445842786", \
                        "0.0051449458, 0.0062853145, 0.0089416465, 0.0151578278, 0.0297504172, 0.0639977055, 0.1444660686", \
                        "0.0050646159, 0.0061966335, 0.0088429387, 0.0150356324, 0.0295739962, 0.0637892286, 0.1443019969", \
                        "0.0051417383, 0.0062276582, 0.0088211955, 0.0149633741, 0.0294780728, 0.0636225470, 0.1440994088", \
                        "0.0061201073, 0.0070824278, 0.0094972449, 0.0154324040, 0.0297309238, 0.0637032124, 0.1440315369");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.500000000");
                    index_2("0.0005000000, 0.0011792790, 0.0027813980, 0.0065600890, 0.0154723500, 0.0364924400, 0.0860695400");
                    values("0.0018684297, 0.0007775057, -0.0018071542, -0.0079220815, -0.0223421098, -0.0563843381, -0.1366837445", \
                        "0.0017815583, 0.0007103614, -0.0018486420, -0.0079379536, -0.0223560331, -0.0563764685, -0.1366795310", \
                        "0.0016443132, 0.0005928269, -0.0019283979, -0.0079723979, -0.0223508629, -0.0563679351, -0.1366474580", \
                        "0.0015021920, 0.0004477914, -0.0020619239, -0.0080647077, -0.0223946442, -0.0563682832, -0.1366380312", \
                        "0.0015056022, 0.0004185983, -0.0021387134, -0.0081656287, -0.0224701027, -0.0564055963, -0.1366439844", \
                        "0.0018755153, 0.0007410467, -0.0019029329, -0.0080728369, -0.0224939316, -0.0564259958, -0.1366553924", \
                        "0.0031803174, 0.0019810396, -0.0007957618, -0.0071993113, -0.0219223530, -0.0561507468, -0.1365132411");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.500000000");
                    index_2("0.0005000000, 0.0011792790, 0.0027813980, 0.0065600890, 0.0154723500, 0.0364924400, 0.0860695400");
                    values("0.0052524446, 0.0064964648, 0.0092820349, 0.0155671041, 0.0300933461, 0.0641936514, 0.1445310261", \
                        "0.0050572884, 0.0062608778, 0.0090287149, 0.0153727192, 0.0299885169, 0.0641388475, 0.1445051652", \
                        "0.0049647895, 0.0061241338, 0.0088321434, 0.0151393454, 0.0298093173, 0.0640351900, 0.1444314873", \
                        "0.0049642422, 0.0060851221, 0.0087292720, 0.0149559860, 0.0295778928, 0.0638638577, 0.1443413701", \
                        "0.0051232118, 0.0062076394, 0.0087904594, 0.0149227852, 0.0294344452, 0.0636508216, 0.1441801787", \
                        "0.0056422185, 0.0066762844, 0.0091678328, 0.0151807271, 0.0295200137, 0.0635801786, 0.1440052240", \
                        "0.0071408622, 0.0080573598, 0.0103910549, 0.0162015297, 0.0302768820, 0.0640085519, 0.1441280022");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.500000000");
                    index_2("0.0005000000, 0.0011792790, 0.0027813980, 0.0065600890, 0.0154723500, 0.0364924400, 0.0860695400");
                    values("-0.0010546424, -0.0020066878, -0.0044637722, -0.0105037957, -0.0248985516, -0.0589324499, -0.1392389249", \
                        "-0.0012630900, -0.0021818663, -0.0045618176, -0.0105239592, -0.0248753812, -0.0588902567, -0.1391870140", \
                        "-0.0015082666, -0.0024483169, -0.0047859748, -0.0106498900, -0.0249250840, -0.0588927989, -0.1391811400", \
                        "-0.0016773450, -0.0026831461, -0.0050792564, -0.0108977095, -0.0250628735, -0.0589515407, -0.1391893643", \
                        "-0.0016154158, -0.0027083450, -0.0052386408, -0.0111614134, -0.0252908547, -0.0590815249, -0.1392476314", \
                        "-0.0011017940, -0.0022890432, -0.0049849977, -0.0111588247, -0.0254992239, -0.0592533177, -0.1393522684", \
                        "0.0004973471, -0.0008169726, -0.0037442541, -0.0102707882, -0.0250339141, -0.0591584946, -0.1393606230");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0444343048, 0.0556534028, 0.0813399132, 0.1399780870, 0.2756946616, 0.5941703937, 1.344248914", \
                        "0.0494702234, 0.0604216257, 0.0860797550, 0.1450227246, 0.2813701675, 0.6001754820, 1.350482057", \
                        "0.0626031254, 0.0728230034, 0.0978725165, 0.1566611711, 0.2933076182, 0.6127933227, 1.363453625", \
                        "0.0873944172, 0.0994720875, 0.1254773331, 0.1827678218, 0.3194569225, 0.6392028572, 1.390481763", \
                        "0.1283386709, 0.1466088786, 0.1815150548, 0.2456634659, 0.3794736427, 0.6996769358, 1.451358405", \
                        "0.1952345762, 0.2243807399, 0.2774532881, 0.3675311269, 0.5255057558, 0.8398841648, 1.592531686", \
                        "0.3158693484, 0.3589202071, 0.4401454575, 0.5768168847, 0.7990090459, 1.170700691, 1.915997733");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0325053192, 0.0466492792, 0.0800770916, 0.1586794416, 0.3437830397, 0.7802584361, 1.809637451", \
                        "0.0326541713, 0.0468609533, 0.0801124228, 0.1586334546, 0.3438041838, 0.7802622384, 1.809629207", \
                        "0.0323192765, 0.0461364019, 0.0799785096, 0.1588114179, 0.3437367014, 0.7802788321, 1.809689100", \
                        "0.0404497308, 0.0521486943, 0.0813219981, 0.1578212947, 0.3441326857, 0.7801902836, 1.809535722", \
                        "0.0604653242, 0.0735389813, 0.1010480929, 0.1660576581, 0.3415749365, 0.7809946373, 1.810018937", \
                        "0.1017933386, 0.1173707565, 0.1501830846, 0.2169523928, 0.3661909550, 0.7749680984, 1.809473718", \
                        "0.1720900244, 0.1936986079, 0.2388715737, 0.3247534436, 0.4853390473, 0.8355644701, 1.804109376");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0141016525, 0.0167969670, 0.0227047488, 0.0354960385, 0.0645654990, 0.1324292015, 0.2918239188", \
                        "0.0194319236, 0.0219592415, 0.0274686776, 0.0402319569, 0.0694631501, 0.1371864634, 0.2966774744", \
                        "0.0282552188, 0.0321287004, 0.0392173070, 0.0519779939, 0.0806070475, 0.1487066315, 0.3078710349", \
                        "0.0387856291, 0.0447680903, 0.0563708411, 0.0766797122, 0.1086029425, 0.1745456539, 0.3346427744", \
                        "0.0485713440, 0.0578341679, 0.0758995546, 0.1079850435, 0.1610979163, 0.2400128795, 0.3938988530", \
                        "0.0480102714, 0.0629839845, 0.0917390716, 0.1424823966, 0.2258400342, 0.3569271648, 0.5477994316", \
                        "0.0079204557, 0.0304217271, 0.0753654725, 0.1568566705, 0.2896937065, 0.4954950439, 0.8041828300");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0085365559, 0.0117303248, 0.0188133365, 0.0347284055, 0.0721550426, 0.1611314221, 0.3705356796", \
                        "0.0093363980, 0.0118082494, 0.0182637967, 0.0344882217, 0.0725969395, 0.1608846587, 0.3706764631", \
                        "0.0147670691, 0.0175754270, 0.0226561486, 0.0354473668, 0.0709571241, 0.1619893938, 0.3701607865", \
                        "0.0243118299, 0.0287027959, 0.0369453668, 0.0496638213, 0.0773617774, 0.1582224428, 0.3723451747", \
                        "0.0414349214, 0.0483570131, 0.0610810384, 0.0822083455, 0.1145479446, 0.1764908046, 0.3642249125", \
                        "0.0722209296, 0.0835663256, 0.1038949022, 0.1368694532, 0.1886508713, 0.2663356262, 0.4090170850", \
                        "0.1270057412, 0.1459153551, 0.1793472795, 0.2329516056, 0.3141262931, 0.4370991078, 0.6247946812");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0340130477, 0.0456809594, 0.0717664451, 0.1305569063, 0.2662499072, 0.5846044253, 1.334519770", \
                        "0.0376971827, 0.0490504808, 0.0750103947, 0.1341817097, 0.2706500274, 0.5893808287, 1.339583285", \
                        "0.0501938408, 0.0606754296, 0.0857197813, 0.1448619296, 0.2816182209, 0.6011641139, 1.351644665", \
                        "0.0759583436, 0.0900205209, 0.1155658953, 0.1721780466, 0.3093827569, 0.6290076849, 1.380268061", \
                        "0.1152707023, 0.1378802297, 0.1778965425, 0.2441111208, 0.3743449748, 0.6956232054, 1.446666898", \
                        "0.1817308672, 0.2149837796, 0.2764596034, 0.3792690744, 0.5449246350, 0.8492599288, 1.603332317", \
                        "0.3046147308, 0.3506975553, 0.4396332321, 0.5956849235, 0.8472298952, 1.231502158, 1.960630809");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0325089288, 0.0466192153, 0.0799539297, 0.1587410875, 0.3437531914, 0.7802728483, 1.809629811", \
                        "0.0321323422, 0.0468027588, 0.0804841172, 0.1584458219, 0.3438964132, 0.7802189594, 1.809649617", \
                        "0.0328775126, 0.0457108512, 0.0785007064, 0.1595492379, 0.3433709153, 0.7804506895, 1.809610823", \
                        "0.0466584040, 0.0578739000, 0.0826044611, 0.1567449041, 0.3447329212, 0.7799085707, 1.809616509", \
                        "0.0683332128, 0.0849956115, 0.1145858360, 0.1704123991, 0.3392183535, 0.7821002534, 1.809700101", \
                        "0.1046732362, 0.1294283861, 0.1737793890, 0.2479081142, 0.3773828256, 0.7699693648, 1.811013993", \
                        "0.1644642399, 0.2000543599, 0.2675922583, 0.3797763798, 0.5545591934, 0.8604542290, 1.796238813");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0116341468, 0.0139991229, 0.0194886089, 0.0318993091, 0.0605553687, 0.1281398278, 0.2873358385", \
                        "0.0160244733, 0.0190162104, 0.0244723721, 0.0366973457, 0.0656433196, 0.1331068211, 0.2924075716", \
                        "0.0212694904, 0.0262926482, 0.0350599502, 0.0486465504, 0.0767671937, 0.1446977002, 0.3036997764", \
                        "0.0260985499, 0.0340972155, 0.0481580228, 0.0712490311, 0.1049725397, 0.1704620238, 0.3304844396", \
                        "0.0264078946, 0.0389957565, 0.0615017559, 0.0980386441, 0.1548017687, 0.2361456443, 0.3896284654", \
                        "0.0102383765, 0.0309378124, 0.0672556834, 0.1253814879, 0.2148010183, 0.3501440107, 0.5437922381", \
                        "-0.0538547284, -0.0217686076, 0.0337262624, 0.1284515010, 0.2706795625, 0.4839272475, 0.7970428510");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0053073605, 0.0081888165, 0.0152387169, 0.0312407905, 0.0687045466, 0.1576307353, 0.3669746162", \
                        "0.0073871627, 0.0094204970, 0.0149970222, 0.0308928542, 0.0690972351, 0.1574385936, 0.3670800744", \
                        "0.0125041242, 0.0156260118, 0.0208936721, 0.0326303930, 0.0675458412, 0.1583688347, 0.3666700142", \
                        "0.0219019438, 0.0265187376, 0.0349923908, 0.0480608692, 0.0748465805, 0.1548726490, 0.3686121937", \
                        "0.0389196578, 0.0463774675, 0.0593283675, 0.0805068336, 0.1129494712, 0.1740041698, 0.3607526245", \
                        "0.0704411316, 0.0823362343, 0.1029590889, 0.1357147588, 0.1871248266, 0.2647977561, 0.4063958392", \
                        "0.1297117970, 0.1485522878, 0.1811924610, 0.2333975375, 0.3133921422, 0.4355296058, 0.6233914068");
                }
            }
        }
    }
}
