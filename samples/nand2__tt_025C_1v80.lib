/* tockchar: cell nand2 at corner tt_025C_1v80 (process tt, 1.80 V, 25.0 C); header from the kit's sky130_fd_sc_hd__tt_025C_1v80, operating conditions from the corner, every table from tockchar's ngspice runs */
library ("tockchar__nand2__tt_025C_1v80") {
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
    cell ("nand2") {
        area : 3.753600000;
        cell_leakage_power : 0.0014844577;
        leakage_power () {
            value : 0.0000586222;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0002216863;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.0002084161;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.0054491063;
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
            capacitance : 0.0020588389;
            rise_capacitance : 0.0020598056;
            fall_capacitance : 0.0020578722;
            max_transition : 1.500000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    values("-0.0032276484, -0.0032289624, -0.0032253156, -0.0032239764, -0.0032232438, -0.0032217876, -0.0032191578");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    values("0.0037547154, 0.0037729008, 0.0037766628, 0.0037807866, 0.0037811232, 0.0037814058, 0.0037828332");
                }
            }
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0020141861;
            rise_capacitance : 0.0020223889;
            fall_capacitance : 0.0020059833;
            max_transition : 1.500000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    values("-0.0032499306, -0.0032534874, -0.0032509296, -0.0032502978, -0.0032504112, -0.0032503194, -0.0032503212");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    values("0.0032780286, 0.0032530716, 0.0032458446, 0.0032476266, 0.0032475960, 0.0032475870, 0.0032481072");
                }
            }
        }
        pin ("Y") {
            direction : output;
            function : "(!A)|(!B)";
            max_capacitance : 0.1666360000;
            max_transition : 1.496376000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.500000000");
                    index_2("0.0005000000, 0.0013165470, 0.0034665930, 0.0091278680, 0.0240345400, 0.0632852100, 0.1666359000");
                    values("0.0022420350, 0.0038239968, 0.0075800247, 0.0169231671, 0.0411840265, 0.1047865852, 0.2722225901", \
                        "0.0020058665, 0.0035135385, 0.0073303374, 0.0168060332, 0.0410766310, 0.1047569035, 0.2722085341", \
                        "0.0018844706, 0.0033072945, 0.0070157282, 0.0165401390, 0.0409659670, 0.1046624664, 0.2721533280", \
                        "0.0018804660, 0.0032351404, 0.0068170400, 0.0162264408, 0.0407333041, 0.1045106895, 0.2720643616", \
                        "0.0020566411, 0.0033568498, 0.0068324496, 0.0160666958, 0.0404439876, 0.1043634669, 0.2720282865", \
                        "0.0026487164, 0.0038708616, 0.0072017773, 0.0162476881, 0.0403630278, 0.1041198414, 0.2718714565", \
                        "0.0043523610, 0.0054147586, 0.0085125751, 0.0172475521, 0.0409531968, 0.1042648942, 0.2717513890");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.500000000");
                    index_2("0.0005000000, 0.0013165470, 0.0034665930, 0.0091278680, 0.0240345400, 0.0632852100, 0.1666359000");
                    values("0.0012591098, 0.0001029221, -0.0032330059, -0.0123198362, -0.0364372150, -0.1000118662, -0.2674343904", \
                        "0.0010128985, -0.0001244650, -0.0033737321, -0.0123868493, -0.0364576076, -0.1000160905, -0.2674331614", \
                        "0.0008126532, -0.0003725983, -0.0036057814, -0.0125253609, -0.0365159015, -0.1000432221, -0.2674444375", \
                        "0.0007372216, -0.0005214889, -0.0038406472, -0.0127412526, -0.0366354019, -0.1000936563, -0.2674657314", \
                        "0.0008507886, -0.0004785095, -0.0039228078, -0.0129421813, -0.0368243431, -0.1001879580, -0.2675098461", \
                        "0.0013902747, -0.0000394033, -0.0036700690, -0.0129100577, -0.0369647553, -0.1003281088, -0.2675802856", \
                        "0.0030781811, 0.0014721565, -0.0024535660, -0.0120907967, -0.0366000969, -0.1002791015, -0.2676080578");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.500000000");
                    index_2("0.0005000000, 0.0013165470, 0.0034665930, 0.0091278680, 0.0240345400, 0.0632852100, 0.1666359000");
                    values("0.0053120660, 0.0066936230, 0.0102302495, 0.0194419358, 0.0436274924, 0.1072560059, 0.2746931016", \
                        "0.0051320713, 0.0065262825, 0.0101194253, 0.0193839427, 0.0435925552, 0.1072271112, 0.2746995514", \
                        "0.0049806693, 0.0063590492, 0.0099539832, 0.0192762577, 0.0435372567, 0.1071820434, 0.2746694081", \
                        "0.0049265622, 0.0062723817, 0.0098168428, 0.0191158252, 0.0434382925, 0.1070831659, 0.2745805344", \
                        "0.0050432723, 0.0063557631, 0.0098364237, 0.0190412203, 0.0433094468, 0.1070489574, 0.2745963033", \
                        "0.0055457754, 0.0068122335, 0.0101834953, 0.0192423301, 0.0433299300, 0.1069755656, 0.2745537054", \
                        "0.0070526114, 0.0082382041, 0.0114469261, 0.0202424154, 0.0439613187, 0.1072339207, 0.2745922736");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.500000000");
                    index_2("0.0005000000, 0.0013165470, 0.0034665930, 0.0091278680, 0.0240345400, 0.0632852100, 0.1666359000");
                    values("0.0013975373, 0.0001993284, -0.0031768763, -0.0122845225, -0.0364115470, -0.0999866475, -0.2674107748", \
                        "0.0011820536, 0.0000157918, -0.0032849513, -0.0123407394, -0.0364183874, -0.0999888384, -0.2674059620", \
                        "0.0009799667, -0.0002099100, -0.0034783144, -0.0124481473, -0.0364705588, -0.1000066941, -0.2674159081", \
                        "0.0008523498, -0.0003856101, -0.0037047935, -0.0126346129, -0.0365688168, -0.1000612787, -0.2674364055", \
                        "0.0008280982, -0.0004537177, -0.0038473566, -0.0128412065, -0.0367414709, -0.1001339293, -0.2674714057", \
                        "0.0010635339, -0.0003056624, -0.0038046791, -0.0129343853, -0.0369102246, -0.1002730635, -0.2675373506", \
                        "0.0022839752, 0.0007463872, -0.0030170495, -0.0124597055, -0.0367509924, -0.1003038830, -0.2675898298");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0196854636, 0.0268998573, 0.0439835977, 0.0864708858, 0.1965451630, 0.4855188371, 1.246106884", \
                        "0.0252038019, 0.0317926484, 0.0490822884, 0.0920488615, 0.2023798512, 0.4915738781, 1.252180757", \
                        "0.0383572761, 0.0457007609, 0.0619252746, 0.1050532923, 0.2159720715, 0.5052393465, 1.266134230", \
                        "0.0592362178, 0.0720305145, 0.0946669319, 0.1363474313, 0.2473963600, 0.5372821688, 1.298069930", \
                        "0.0933653259, 0.1136359420, 0.1509561090, 0.2132935432, 0.3208874660, 0.6111565374, 1.372891888", \
                        "0.1512556090, 0.1827212794, 0.2424049100, 0.3423646864, 0.5017072747, 0.7819728345, 1.545104435", \
                        "0.2580204231, 0.3035066117, 0.3945972910, 0.5540205098, 0.8092440483, 1.197073717, 1.935789807");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0140709684, 0.0226481685, 0.0450665737, 0.1044745570, 0.2608603485, 0.6724861857, 1.756491898", \
                        "0.0136493916, 0.0222123638, 0.0452192562, 0.1045459620, 0.2607567845, 0.6725705279, 1.756427857", \
                        "0.0194113217, 0.0247626023, 0.0444616767, 0.1043913624, 0.2611748661, 0.6722833058, 1.756675769", \
                        "0.0322803548, 0.0401317822, 0.0544057400, 0.1037364272, 0.2602226635, 0.6733049200, 1.755845230", \
                        "0.0537298882, 0.0663905378, 0.0893308805, 0.1284804671, 0.2586965066, 0.6721905910, 1.757789293", \
                        "0.0891620378, 0.1100426274, 0.1474288310, 0.2093236508, 0.3115612360, 0.6630875323, 1.757506338", \
                        "0.1492074068, 0.1806085451, 0.2422976631, 0.3438590996, 0.5014620823, 0.7686013668, 1.735681749");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0158605201, 0.0208567311, 0.0329911048, 0.0635079849, 0.1434076751, 0.3534057707, 0.9063119556", \
                        "0.0201034196, 0.0249753997, 0.0369863817, 0.0679702015, 0.1478315129, 0.3579717224, 0.9108431113", \
                        "0.0267471343, 0.0341874143, 0.0477243939, 0.0779672079, 0.1584525343, 0.3683604511, 0.9214499172", \
                        "0.0336803295, 0.0449728586, 0.0672374687, 0.1041147124, 0.1820171904, 0.3932571225, 0.9456126482", \
                        "0.0369956658, 0.0547344963, 0.0886201617, 0.1487880090, 0.2437346253, 0.4474034431, 1.003632180", \
                        "0.0262443999, 0.0535192599, 0.1071838408, 0.1989865564, 0.3528682201, 0.5916264520, 1.129269050", \
                        "-0.0257886004, 0.0144195134, 0.0946996990, 0.2379420770, 0.4738245562, 0.8549426549, 1.450889611");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0101403105, 0.0163068723, 0.0317394548, 0.0720836212, 0.1788143168, 0.4594927501, 1.198791847", \
                        "0.0111741109, 0.0159960546, 0.0313639688, 0.0723940998, 0.1786644958, 0.4596339140, 1.198671151", \
                        "0.0168089480, 0.0219612685, 0.0332389868, 0.0711238334, 0.1794592948, 0.4590720180, 1.199174754", \
                        "0.0265499376, 0.0341858379, 0.0489998181, 0.0781207582, 0.1759428133, 0.4619601211, 1.196955437", \
                        "0.0448736566, 0.0562448448, 0.0777048731, 0.1163788498, 0.1924352240, 0.4505183209, 1.206444651", \
                        "0.0769050813, 0.0948625332, 0.1277531664, 0.1844345838, 0.2798904668, 0.4847527734, 1.175870104", \
                        "0.1354664250, 0.1622610365, 0.2139695728, 0.3013925428, 0.4456450062, 0.6755254662, 1.237931538");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0283269718, 0.0348562674, 0.0512881259, 0.0934510843, 0.2034673596, 0.4924421170, 1.253051818", \
                        "0.0335564759, 0.0401830429, 0.0568732514, 0.0992081834, 0.2093143539, 0.4984134205, 1.259008333", \
                        "0.0474829558, 0.0538424269, 0.0701153970, 0.1128370409, 0.2230859106, 0.5121794961, 1.272942907", \
                        "0.0754038781, 0.0846718275, 0.1032219830, 0.1444555431, 0.2552204785, 0.5443607541, 1.305016679", \
                        "0.1199647439, 0.1350286664, 0.1663030366, 0.2221366499, 0.3289199546, 0.6189630442, 1.379941744", \
                        "0.1938164662, 0.2174925643, 0.2677484753, 0.3583716326, 0.5109037886, 0.7900216594, 1.552844058", \
                        "0.3216303408, 0.3571005087, 0.4341381348, 0.5804405016, 0.8243760274, 1.205467196, 1.944262305");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0206703897, 0.0292397408, 0.0518420630, 0.1114333648, 0.2679682908, 0.6798310029, 1.764020849", \
                        "0.0203208745, 0.0291839576, 0.0520248964, 0.1114045064, 0.2679451063, 0.6798698312, 1.763976932", \
                        "0.0222745741, 0.0294583812, 0.0513127611, 0.1115620281, 0.2680909148, 0.6797403990, 1.764134623", \
                        "0.0351543319, 0.0419708514, 0.0578421330, 0.1101551089, 0.2680047757, 0.6802149454, 1.763620205", \
                        "0.0579874264, 0.0696067980, 0.0915420285, 0.1311761204, 0.2650433014, 0.6801777780, 1.764919156", \
                        "0.0968340929, 0.1155939640, 0.1508393065, 0.2115935620, 0.3147335330, 0.6701561699, 1.765296966", \
                        "0.1577585278, 0.1886148705, 0.2479500292, 0.3470906395, 0.5029607252, 0.7734582452, 1.743489359");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0194928749, 0.0243314387, 0.0362648378, 0.0667300497, 0.1465738142, 0.3565761098, 0.9094681197", \
                        "0.0234536278, 0.0283078735, 0.0402916742, 0.0710562254, 0.1509408903, 0.3610008983, 0.9138950577", \
                        "0.0303866923, 0.0364079776, 0.0493021569, 0.0799275496, 0.1601504288, 0.3701986194, 0.9231655221", \
                        "0.0394175109, 0.0484016760, 0.0664382998, 0.1011388992, 0.1807243332, 0.3914765452, 0.9442974657", \
                        "0.0464930966, 0.0610867073, 0.0895122335, 0.1399393398, 0.2303729495, 0.4386543204, 0.9933694923", \
                        "0.0397523877, 0.0641684012, 0.1112611463, 0.1915614290, 0.3234023427, 0.5552206609, 1.102779695", \
                        "-0.0081083893, 0.0295630498, 0.1049290392, 0.2354471631, 0.4441466247, 0.7747249105, 1.366677576");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0103533064, 0.0162875662, 0.0316752863, 0.0721243609, 0.1787952199, 0.4595032196, 1.198782441", \
                        "0.0105141368, 0.0160869028, 0.0315438098, 0.0722625366, 0.1787269131, 0.4596029882, 1.198698773", \
                        "0.0141280500, 0.0189945106, 0.0323320185, 0.0717009554, 0.1791723076, 0.4592063924, 1.199061746", \
                        "0.0226348864, 0.0284973890, 0.0417201621, 0.0754166537, 0.1772266006, 0.4613297917, 1.197477681", \
                        "0.0396253366, 0.0475530979, 0.0645996729, 0.0994086080, 0.1867618156, 0.4531953498, 1.204191411", \
                        "0.0723307830, 0.0838500164, 0.1075566877, 0.1534405262, 0.2432217986, 0.4746351293, 1.184417376", \
                        "0.1349159632, 0.1507692548, 0.1860132092, 0.2520810748, 0.3716494890, 0.5975360086, 1.221904194");
                }
            }
        }
    }
}
