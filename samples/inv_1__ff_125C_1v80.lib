/* tockchar: cell inv_1 at corner ff_125C_1v80 (process ff, 1.80 V, 125.0 C); header from the kit's sky130_fd_sc_hd__tt_025C_1v80, operating conditions from the corner, every table from tockchar's ngspice runs */
library ("tockchar__inv_1__ff_125C_1v80") {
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
    nom_temperature : 125.0000000;
    nom_voltage : 1.800000000;
    default_operating_conditions : "ff_125C_1v80";
    voltage_map("VPWR", 1.800000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPB", 1.800000000);
    voltage_map("VNB", 0.0000000000);
    operating_conditions ("ff_125C_1v80") {
        voltage : 1.800000000;
        process : 1.0000000000;
        temperature : 125.0000000;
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
            capacitance : 0.0022043500;
            rise_capacitance : 0.0022035889;
            fall_capacitance : 0.0022051111;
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
                    values("0.0154554003, 0.0222626399, 0.0393839150, 0.0823004745, 0.1950291554, 0.4948975012, 1.295397806", \
                        "0.0201296577, 0.0262221858, 0.0424135188, 0.0859500273, 0.1987041182, 0.4989647524, 1.299378904", \
                        "0.0259139930, 0.0355419545, 0.0527922580, 0.0940381235, 0.2082904078, 0.5077247080, 1.308954024", \
                        "0.0340690645, 0.0470502847, 0.0728033205, 0.1200515134, 0.2274885376, 0.5312859151, 1.329423516", \
                        "0.0490894714, 0.0657182569, 0.1004681876, 0.1672362491, 0.2894424017, 0.5752334437, 1.384037664", \
                        "0.0769179357, 0.0990104654, 0.1445873768, 0.2345684165, 0.4045455281, 0.7205320800, 1.491084640", \
                        "0.1318564254, 0.1604010000, 0.2208263864, 0.3400480407, 0.5708868071, 1.000613434, 1.784518019");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0104494547, 0.0192770701, 0.0412536321, 0.0994903747, 0.2561913974, 0.6734167456, 1.788587002", \
                        "0.0127783606, 0.0186919039, 0.0406479276, 0.1001952143, 0.2555585748, 0.6739851253, 1.788232200", \
                        "0.0208680452, 0.0275991431, 0.0428251041, 0.0976139734, 0.2579622916, 0.6718696327, 1.789576127", \
                        "0.0293774967, 0.0407538771, 0.0608317231, 0.1038013832, 0.2504649847, 0.6794839451, 1.784777489", \
                        "0.0463349115, 0.0604510284, 0.0908093501, 0.1440636065, 0.2621477620, 0.6581308182, 1.799255938", \
                        "0.0823771709, 0.0986312119, 0.1378944403, 0.2158220635, 0.3523013048, 0.6780626894, 1.778769135", \
                        "0.1626963511, 0.1806780334, 0.2245408392, 0.3278296853, 0.5272227609, 0.8584071300, 1.782322112");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0099291361, 0.0126854119, 0.0199173478, 0.0385815128, 0.0874949387, 0.2180916695, 0.5665637648", \
                        "0.0126240866, 0.0168011569, 0.0242358545, 0.0425853586, 0.0918329222, 0.2222742513, 0.5708858404", \
                        "0.0149932089, 0.0213139991, 0.0333152596, 0.0531548208, 0.1012694777, 0.2323748671, 0.5805452176", \
                        "0.0162108699, 0.0254540902, 0.0429904156, 0.0746410488, 0.1260549261, 0.2543599550, 0.6040032736", \
                        "0.0126957313, 0.0262783722, 0.0522144911, 0.0985816688, 0.1783458934, 0.3106794999, 0.6547970228", \
                        "-0.0034922700, 0.0161278582, 0.0534835883, 0.1226618851, 0.2406804050, 0.4393120936, 0.7829039715", \
                        "-0.0499962941, -0.0239169491, 0.0278908445, 0.1276773481, 0.3007882355, 0.5982975134, 1.086803942");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0044207797, 0.0075106232, 0.0171527168, 0.0420737020, 0.1080012714, 0.2853382906, 0.7573644287", \
                        "0.0074217481, 0.0099560330, 0.0170690686, 0.0416696260, 0.1088439847, 0.2845019915, 0.7581348392", \
                        "0.0120084603, 0.0166392475, 0.0242540484, 0.0430321264, 0.1058903668, 0.2876653629, 0.7552692933", \
                        "0.0211344271, 0.0273740560, 0.0393911786, 0.0593936367, 0.1102823009, 0.2790567669, 0.7648625914", \
                        "0.0395127837, 0.0484446687, 0.0655867982, 0.0960320882, 0.1477771280, 0.2867501915, 0.7420024779", \
                        "0.0779739386, 0.0906267640, 0.1147532410, 0.1585350183, 0.2358138924, 0.3686762135, 0.7534945096", \
                        "0.1623313533, 0.1778092098, 0.2122763977, 0.2745160588, 0.3850737025, 0.5800463657, 0.9161614406");
                }
            }
        }
    }
}
