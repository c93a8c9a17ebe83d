/* tockchar: cell inv_1 at corner tt_025C_1v80 (process tt, 1.80 V, 25.0 C); header from the kit's sky130_fd_sc_hd__tt_025C_1v80, operating conditions from the corner, every table from tockchar's ngspice runs */
library ("tockchar__inv_1__tt_025C_1v80") {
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
            capacitance : 0.0020570000;
            rise_capacitance : 0.0020585111;
            fall_capacitance : 0.0020554889;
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
                    values("0.0171192568, 0.0243055728, 0.0418507600, 0.0864921809, 0.2038691540, 0.5165120368, 1.351003922", \
                        "0.0231393594, 0.0295433884, 0.0470227369, 0.0920207895, 0.2096524130, 0.5224741063, 1.357015047", \
                        "0.0356133418, 0.0437898304, 0.0603202220, 0.1051002770, 0.2232907771, 0.5361245417, 1.370955366", \
                        "0.0548675971, 0.0689775523, 0.0934394331, 0.1369189459, 0.2547743079, 0.5683398569, 1.402689633", \
                        "0.0865622250, 0.1091637212, 0.1486925956, 0.2141299059, 0.3285111573, 0.6422981598, 1.477384669", \
                        "0.1415372690, 0.1761024016, 0.2392464334, 0.3448014412, 0.5114625240, 0.8124263053, 1.650368774", \
                        "0.2464224062, 0.2952475787, 0.3920061336, 0.5588222270, 0.8254836076, 1.230145386, 2.040220748");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0113061291, 0.0201923452, 0.0434471902, 0.1059225330, 0.2727648152, 0.7181049406, 1.907460605", \
                        "0.0112376983, 0.0196800946, 0.0435466815, 0.1060160853, 0.2726592250, 0.7181794660, 1.907403859", \
                        "0.0178598761, 0.0231619580, 0.0429080055, 0.1057937499, 0.2730342933, 0.7179488195, 1.907610457", \
                        "0.0292039723, 0.0383556693, 0.0536476900, 0.1050271134, 0.2723468229, 0.7185903461, 1.907041651", \
                        "0.0487305561, 0.0631166314, 0.0881074658, 0.1297299858, 0.2694540621, 0.7189826279, 1.907942227", \
                        "0.0802634361, 0.1039499382, 0.1449179595, 0.2107766742, 0.3194402517, 0.7055359113, 1.911125501", \
                        "0.1349706451, 0.1698461638, 0.2368406342, 0.3451870741, 0.5095200392, 0.8028103912, 1.884772816");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0104163628, 0.0133054563, 0.0208722042, 0.0402182987, 0.0913124458, 0.2277341402, 0.5918485723", \
                        "0.0141611521, 0.0181991301, 0.0257083765, 0.0449892989, 0.0962805713, 0.2326077373, 0.5968118545", \
                        "0.0184045345, 0.0250507448, 0.0368020740, 0.0566802753, 0.1074124768, 0.2441026718, 0.6080700341", \
                        "0.0221225249, 0.0325572474, 0.0515049542, 0.0829042204, 0.1345975313, 0.2700318358, 0.6346108119", \
                        "0.0207854337, 0.0372266130, 0.0673525354, 0.1179407682, 0.1972808718, 0.3317650872, 0.6947052323", \
                        "0.0024799993, 0.0293833145, 0.0780541633, 0.1571655380, 0.2857989649, 0.4823136535, 0.8354475587", \
                        "-0.0611129184, -0.0207915355, 0.0524531197, 0.1817316987, 0.3827173431, 0.7023896432, 1.184695037");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0043537840, 0.0077246868, 0.0174969680, 0.0426341477, 0.1095290123, 0.2893673636, 0.7679696091", \
                        "0.0069502085, 0.0093670387, 0.0171303326, 0.0424626219, 0.1104308464, 0.2884052512, 0.7685792264", \
                        "0.0116419134, 0.0159364325, 0.0227972357, 0.0427525303, 0.1073186165, 0.2920213892, 0.7663442107", \
                        "0.0204184301, 0.0267141980, 0.0382006822, 0.0568569137, 0.1098105964, 0.2828548764, 0.7725666280", \
                        "0.0360292201, 0.0461121635, 0.0638488622, 0.0936090111, 0.1420736405, 0.2867853293, 0.7672878010", \
                        "0.0648818751, 0.0809500132, 0.1090514391, 0.1548748891, 0.2301919619, 0.3531015648, 0.7559422183", \
                        "0.1195911513, 0.1443182044, 0.1889506673, 0.2621151952, 0.3776134202, 0.5659990329, 0.8778814693");
                }
            }
        }
    }
}
