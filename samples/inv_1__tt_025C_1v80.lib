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
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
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
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.500000000");
                    index_2("0.0005000000, 0.0013351650, 0.0035653330, 0.0095206180, 0.0254232000, 0.0678883500, 0.1812843000");
                    values("0.0055426991, 0.0071101995, 0.0109853234, 0.0208029085, 0.0466446554, 0.1154654140, 0.2991926924", \
                        "0.0054078442, 0.0068988173, 0.0107525109, 0.0206542739, 0.0465731643, 0.1154311062, 0.2991642226", \
                        "0.0053542244, 0.0067781309, 0.0105428109, 0.0204326607, 0.0464576903, 0.1153375202, 0.2991262923", \
                        "0.0053921326, 0.0067627497, 0.0104371134, 0.0202321104, 0.0462487813, 0.1152547306, 0.2990013978", \
                        "0.0056009867, 0.0069186062, 0.0105042053, 0.0201708069, 0.0460554393, 0.1150863466, 0.2989780384", \
                        "0.0062496393, 0.0074775189, 0.0109168630, 0.0204065589, 0.0460842382, 0.1149359256, 0.2988447427", \
                        "0.0080818540, 0.0091166621, 0.0123011222, 0.0214734431, 0.0467511936, 0.1151933142, 0.2988143205");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.500000000");
                    index_2("0.0005000000, 0.0013351650, 0.0035653330, 0.0095206180, 0.0254232000, 0.0678883500, 0.1812843000");
                    values("-0.0026180689, -0.0037682106, -0.0072060942, -0.0167695375, -0.0424982882, -0.1112808196, -0.2949761530", \
                        "-0.0028548260, -0.0039977424, -0.0073509387, -0.0168354892, -0.0425178982, -0.1112840099, -0.2949752845", \
                        "-0.0030259846, -0.0042327466, -0.0075790070, -0.0169645689, -0.0425774360, -0.1113093684, -0.2949824652", \
                        "-0.0030690803, -0.0043615679, -0.0078069432, -0.0171756350, -0.0426802788, -0.1113536136, -0.2949965644", \
                        "-0.0029088248, -0.0042851420, -0.0078702921, -0.0173677416, -0.0428595950, -0.1114381333, -0.2950397169", \
                        "-0.0022687344, -0.0037670180, -0.0075721594, -0.0173148309, -0.0429847019, -0.1115607425, -0.2950979615", \
                        "-0.0003931769, -0.0020859599, -0.0062206029, -0.0164114196, -0.0425835454, -0.1114843843, -0.2951002030");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0171192568, 0.0243055728, 0.0418507598, 0.0864921820, 0.2038691488, 0.5165120998, 1.351002164", \
                        "0.0231393594, 0.0295433883, 0.0470227373, 0.0920207862, 0.2096524289, 0.5224739160, 1.357020340", \
                        "0.0356133418, 0.0437898304, 0.0603202200, 0.1051002920, 0.2232907093, 0.5361253308, 1.370933608", \
                        "0.0548675971, 0.0689775523, 0.0934394447, 0.1369188683, 0.2547746200, 0.5683364324, 1.402782255", \
                        "0.0865622252, 0.1091637205, 0.1486925957, 0.2141299057, 0.3285128861, 0.6422836674, 1.477623326", \
                        "0.1415372689, 0.1761024019, 0.2392464334, 0.3448014412, 0.5114625240, 0.8124225767, 1.650428375", \
                        "0.2464224062, 0.2952475786, 0.3920061336, 0.5588222270, 0.8254836076, 1.230140952, 2.040247421");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0113061291, 0.0201923452, 0.0434471902, 0.1059225330, 0.2727648176, 0.7181049169, 1.907460721", \
                        "0.0112376983, 0.0196800946, 0.0435466815, 0.1060160853, 0.2726592178, 0.7181795372, 1.907403511", \
                        "0.0178598761, 0.0231619580, 0.0429080055, 0.1057937499, 0.2730343224, 0.7179485298, 1.907611871", \
                        "0.0292039723, 0.0383556694, 0.0536476899, 0.1050271135, 0.2723467020, 0.7185915497, 1.907035780", \
                        "0.0487305561, 0.0631166314, 0.0881074654, 0.1297299909, 0.2694540494, 0.7189847224, 1.907889484", \
                        "0.0802634361, 0.1039499382, 0.1449179595, 0.2107766742, 0.3194402262, 0.7055359115, 1.911103464", \
                        "0.1349706451, 0.1698461638, 0.2368406342, 0.3451870741, 0.5095200642, 0.8028103921, 1.884621857");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0104163628, 0.0133054563, 0.0208722041, 0.0402182993, 0.0913124412, 0.2277341883, 0.5918474578", \
                        "0.0141611522, 0.0181991300, 0.0257083768, 0.0449892972, 0.0962805854, 0.2326075911, 0.5968152209", \
                        "0.0184045343, 0.0250507452, 0.0368020725, 0.0566802833, 0.1074124146, 0.2441032893, 0.6080560691", \
                        "0.0221225254, 0.0325572459, 0.0515049606, 0.0829041781, 0.1345978356, 0.2700290554, 0.6346714871", \
                        "0.0207854353, 0.0372266083, 0.0673525635, 0.1179405477, 0.1972825729, 0.3317521255, 0.6948924052", \
                        "0.0024799993, 0.0293833145, 0.0780541633, 0.1571655072, 0.2857992808, 0.4823110738, 0.8354806062", \
                        "-0.0611129184, -0.0207915355, 0.0524531197, 0.1817317248, 0.3827170449, 0.7023922175, 1.184748140");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0043537840, 0.0077246868, 0.0174969680, 0.0426341477, 0.1095290123, 0.2893673647, 0.7679702661", \
                        "0.0069502085, 0.0093670387, 0.0171303326, 0.0424626219, 0.1104308464, 0.2884052481, 0.7685772552", \
                        "0.0116419134, 0.0159364325, 0.0227972357, 0.0427525303, 0.1073186164, 0.2920214018, 0.7663522269", \
                        "0.0204184302, 0.0267141980, 0.0382006822, 0.0568569141, 0.1098105957, 0.2828548242, 0.7725333237", \
                        "0.0360292201, 0.0461121635, 0.0638488622, 0.0936090094, 0.1420735962, 0.2867856439, 0.7671043931", \
                        "0.0648818751, 0.0809500132, 0.1090514388, 0.1548748484, 0.2301924406, 0.3531138606, 0.7558784092", \
                        "0.1195911516, 0.1443182033, 0.1889506734, 0.2621151783, 0.3776083986, 0.5660031476, 0.8775093794");
                }
            }
        }
    }
}
