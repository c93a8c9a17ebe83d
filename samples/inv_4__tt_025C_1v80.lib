/* tockchar: cell inv_4 at corner tt_025C_1v80 (process tt, 1.80 V, 25.0 C); header from the kit's sky130_fd_sc_hd__tt_025C_1v80, operating conditions from the corner, every table from tockchar's ngspice runs */
library ("tockchar__inv_4__tt_025C_1v80") {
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
    cell ("inv_4") {
        area : 6.256000000;
        cell_leakage_power : 0.0058923792;
        leakage_power () {
            value : 0.0008867909;
            when : "!A";
        }
        leakage_power () {
            value : 0.0108979675;
            when : "A";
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
            capacitance : 0.0082202222;
            rise_capacitance : 0.0082109444;
            fall_capacitance : 0.0082295000;
            max_transition : 1.500000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            max_capacitance : 0.5630590000;
            max_transition : 1.500255000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.500000000");
                    index_2("0.0005000000, 0.0016127510, 0.0052019320, 0.0167788400, 0.0541201900, 0.1745648000, 0.5630591000");
                    values("0.0191837359, 0.0214182114, 0.0281984257, 0.0481873624, 0.1093522958, 0.3047272553, 0.9341572469", \
                        "0.0188935000, 0.0209302965, 0.0273545517, 0.0472804724, 0.1089675547, 0.3045032942, 0.9340768137", \
                        "0.0188457013, 0.0207534786, 0.0268771998, 0.0463913946, 0.1081594841, 0.3041705825, 0.9338557413", \
                        "0.0191228170, 0.0209348244, 0.0268222082, 0.0458928029, 0.1072422014, 0.3036468124, 0.9334068360", \
                        "0.0200882337, 0.0218017431, 0.0274570933, 0.0460874757, 0.1067673517, 0.3027710272, 0.9332097010", \
                        "0.0229712972, 0.0244381510, 0.0296705140, 0.0476125216, 0.1074460677, 0.3024026441, 0.9325693478", \
                        "0.0307807640, 0.0318459636, 0.0362520870, 0.0529372485, 0.1111187141, 0.3041084010, 0.9326036415");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.500000000");
                    index_2("0.0005000000, 0.0016127510, 0.0052019320, 0.0167788400, 0.0541201900, 0.1745648000, 0.5630591000");
                    values("-0.0086728246, -0.0099749813, -0.0148656266, -0.0327730754, -0.0929820666, -0.2880165366, -0.9173421304", \
                        "-0.0094929980, -0.0109084054, -0.0157861154, -0.0332961055, -0.0931368769, -0.2880435744, -0.9173425603", \
                        "-0.0099572794, -0.0115463644, -0.0167224003, -0.0341846371, -0.0935055110, -0.2881910882, -0.9173707680", \
                        "-0.0099364483, -0.0116750307, -0.0172302271, -0.0351515882, -0.0942112938, -0.2884294359, -0.9174604959", \
                        "-0.0090910191, -0.0109902161, -0.0169070546, -0.0355069503, -0.0951010964, -0.2888975253, -0.9176476889", \
                        "-0.0062157686, -0.0083474789, -0.0148912050, -0.0345275968, -0.0951744536, -0.2895395774, -0.9179060661", \
                        "0.0017191856, -0.0007457110, -0.0081357908, -0.0293504589, -0.0924132851, -0.2888349403, -0.9179424319");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0016127500, 0.0052019300, 0.0167788000, 0.0541202000, 0.1745650000, 0.5630590000");
                    values("0.0137772366, 0.0162561505, 0.0240466744, 0.0466880411, 0.1162040057, 0.3380317128, 1.052836012", \
                        "0.0200591744, 0.0223951138, 0.0292851080, 0.0518911055, 0.1218559668, 0.3439382178, 1.058858431", \
                        "0.0303273625, 0.0344454264, 0.0435507222, 0.0650068771, 0.1351978752, 0.3575664525, 1.072695795", \
                        "0.0465211422, 0.0529418600, 0.0687655441, 0.0989186630, 0.1658018311, 0.3902753222, 1.104265568", \
                        "0.0732730787, 0.0835009392, 0.1087034473, 0.1582011396, 0.2475946158, 0.4590549385, 1.181705921", \
                        "0.1220202842, 0.1369579647, 0.1753512744, 0.2545224951, 0.3975304006, 0.6530724900, 1.342285141", \
                        "0.2190273480, 0.2399354143, 0.2940746487, 0.4156588338, 0.6434705340, 1.035066301, 1.750714646");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0016127500, 0.0052019300, 0.0167788000, 0.0541202000, 0.1745650000, 0.5630590000");
                    values("0.0070404197, 0.0102330755, 0.0198354755, 0.0500269586, 0.1480237838, 0.4637615374, 1.482508597", \
                        "0.0084654353, 0.0103865357, 0.0192963980, 0.0502234288, 0.1479371447, 0.4639674533, 1.482357410", \
                        "0.0145583225, 0.0171945985, 0.0228086590, 0.0490911093, 0.1484852784, 0.4631067971, 1.483006981", \
                        "0.0237397353, 0.0279696953, 0.0380783232, 0.0580325106, 0.1446389368, 0.4676526174, 1.479818317", \
                        "0.0398408627, 0.0467262767, 0.0628748842, 0.0939284523, 0.1588628429, 0.4502571072, 1.492344200", \
                        "0.0663611560, 0.0769555098, 0.1036909615, 0.1548490991, 0.2400875390, 0.4692513635, 1.473356562", \
                        "0.1164759276, 0.1305097452, 0.1688408394, 0.2533459916, 0.3992025457, 0.6311003683, 1.453915350");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0016127500, 0.0052019300, 0.0167788000, 0.0541202000, 0.1745650000, 0.5630590000");
                    values("0.0088933502, 0.0100616268, 0.0131992368, 0.0229653027, 0.0531151724, 0.1498522190, 0.4617425340", \
                        "0.0116715953, 0.0135989327, 0.0180966390, 0.0277541615, 0.0579826030, 0.1547592494, 0.4666878062", \
                        "0.0145645260, 0.0174954521, 0.0249927549, 0.0393777710, 0.0693108877, 0.1661661850, 0.4779650913", \
                        "0.0159510472, 0.0207061573, 0.0323237455, 0.0562248152, 0.0980686388, 0.1915647795, 0.5049663553", \
                        "0.0108622451, 0.0185195444, 0.0368448503, 0.0746333316, 0.1439718449, 0.2594072579, 0.5618151026", \
                        "-0.0131447713, -0.0011188206, 0.0287764521, 0.0897783198, 0.1981748757, 0.3874016687, 0.7152878262", \
                        "-0.0845635003, -0.0663823733, -0.0219036209, 0.0704638280, 0.2471485244, 0.5456240819, 1.048413829");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0016127500, 0.0052019300, 0.0167788000, 0.0541202000, 0.1745650000, 0.5630590000");
                    values("0.0032242873, 0.0040219012, 0.0075754669, 0.0201933269, 0.0594906732, 0.1867304825, 0.5968903778", \
                        "0.0053640213, 0.0066239915, 0.0092059149, 0.0196580806, 0.0596719597, 0.1865989064, 0.5972049816", \
                        "0.0092728399, 0.0110830784, 0.0158880631, 0.0244547552, 0.0582033957, 0.1877235533, 0.5956978759", \
                        "0.0165299520, 0.0195365154, 0.0266200335, 0.0409205515, 0.0679990326, 0.1818589478, 0.6030961838", \
                        "0.0297854564, 0.0346329357, 0.0459028506, 0.0680956110, 0.1083009223, 0.1957885495, 0.5797346974", \
                        "0.0550857324, 0.0626646110, 0.0806097411, 0.1159059320, 0.1787623561, 0.2855789930, 0.5946906635", \
                        "0.1051518821, 0.1162103436, 0.1437955773, 0.1996005654, 0.2993576465, 0.4727717374, 0.7742469033");
                }
            }
        }
    }
}
