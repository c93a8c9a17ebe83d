/* tockchar: cell inv_1 at corner tt_n40C_1v80 (process tt, 1.80 V, -40.0 C); header from the kit's sky130_fd_sc_hd__tt_025C_1v80, operating conditions from the corner, every table from tockchar's ngspice runs */
library ("tockchar__inv_1__tt_n40C_1v80") {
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
    nom_temperature : -40.00000000;
    nom_voltage : 1.800000000;
    default_operating_conditions : "tt_n40C_1v80";
    voltage_map("VPWR", 1.800000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPB", 1.800000000);
    voltage_map("VNB", 0.0000000000);
    operating_conditions ("tt_n40C_1v80") {
        voltage : 1.800000000;
        process : 1.0000000000;
        temperature : -40.00000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("inv_1") {
        area : 3.753600000;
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
            capacitance : 0.0020015611;
            rise_capacitance : 0.0020020611;
            fall_capacitance : 0.0020010611;
            max_transition : 1.500000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            max_capacitance : 0.1812840000;
            max_transition : 1.498350000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0185642247, 0.0263314003, 0.0455528622, 0.0947630176, 0.2240951680, 0.5686009309, 1.488054966", \
                        "0.0249157292, 0.0321244658, 0.0513042697, 0.1007348950, 0.2304433599, 0.5750863423, 1.494650950", \
                        "0.0398429016, 0.0476403936, 0.0657513840, 0.1152531739, 0.2452092698, 0.5900962451, 1.509834502", \
                        "0.0654754595, 0.0791629128, 0.1023752296, 0.1493657473, 0.2801527583, 0.6250513205, 1.544746580", \
                        "0.1109696616, 0.1336465762, 0.1721965935, 0.2357933434, 0.3589450735, 0.7069825591, 1.625958812", \
                        "0.1925643655, 0.2309078825, 0.2949869000, 0.3986069205, 0.5608213540, 0.8906790611, 1.816319937", \
                        "0.3426336106, 0.4052972499, 0.5143717633, 0.6866546475, 0.9482927662, 1.341773259, 2.244330004");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0120967407, 0.0216117813, 0.0469617122, 0.1150745718, 0.2966445954, 0.7816424283, 2.076641413", \
                        "0.0116726968, 0.0213331410, 0.0472157421, 0.1149664559, 0.2967201760, 0.7815853207, 2.076669078", \
                        "0.0164186199, 0.0227548341, 0.0461525904, 0.1154275002, 0.2964349277, 0.7818405027, 2.076557521", \
                        "0.0279411765, 0.0358482004, 0.0527963945, 0.1130092739, 0.2978743609, 0.7807364979, 2.077128434", \
                        "0.0480313743, 0.0610221217, 0.0830815648, 0.1284560497, 0.2906094941, 0.7860351534, 2.074555455", \
                        "0.0856813277, 0.1066389666, 0.1421841354, 0.1992085097, 0.3225281425, 0.7650208647, 2.084847552", \
                        "0.1511207658, 0.1869495961, 0.2465120273, 0.3403548005, 0.4777277293, 0.8243166956, 2.060175336");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0098371925, 0.0124221311, 0.0191704895, 0.0366686680, 0.0828663699, 0.2063058382, 0.5357440607", \
                        "0.0135875308, 0.0174407095, 0.0243134604, 0.0416164302, 0.0880292046, 0.2113370116, 0.5408813213", \
                        "0.0182167481, 0.0244505443, 0.0355541470, 0.0538751281, 0.0995300114, 0.2232607512, 0.5524912305", \
                        "0.0231869066, 0.0330542511, 0.0508070282, 0.0803141212, 0.1279633414, 0.2499471876, 0.5800270800", \
                        "0.0246501601, 0.0406787135, 0.0690659993, 0.1166020636, 0.1911758551, 0.3145842575, 0.6417285496", \
                        "0.0103717598, 0.0383134283, 0.0878074848, 0.1611936000, 0.2819967467, 0.4667913625, 0.7891557861", \
                        "-0.0545168883, -0.0078565417, 0.0733517897, 0.2009862505, 0.3920325761, 0.6907462233, 1.144748155");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0040014805, 0.0068709177, 0.0156053117, 0.0381537683, 0.0979775780, 0.2588547669, 0.6869622025", \
                        "0.0065151213, 0.0087607857, 0.0154198843, 0.0379037734, 0.0987855698, 0.2580087066, 0.6877424828", \
                        "0.0108160777, 0.0148342120, 0.0213310814, 0.0386277683, 0.0959331692, 0.2612315770, 0.6848259340", \
                        "0.0190500211, 0.0248149501, 0.0356655317, 0.0527597321, 0.0990762952, 0.2527113935, 0.6944182662", \
                        "0.0345656890, 0.0434309441, 0.0597263863, 0.0873480042, 0.1316594859, 0.2579677822, 0.6726424741", \
                        "0.0648072520, 0.0790818475, 0.1035401324, 0.1452792078, 0.2149810159, 0.3281207311, 0.6792756725", \
                        "0.1227916851, 0.1470913299, 0.1864077062, 0.2492162196, 0.3539868981, 0.5279395872, 0.8069630202");
                }
            }
        }
    }
}
