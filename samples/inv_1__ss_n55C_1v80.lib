/* tockchar: cell inv_1 at corner ss_n55C_1v80 (process ss, 1.80 V, -55.0 C); header from the kit's sky130_fd_sc_hd__tt_025C_1v80, operating conditions from the corner, every table from tockchar's ngspice runs. -55.0 C is below the lowest nom_temperature of the kit's sky130_fd_sc_hd Liberty files (-40.0 C): this corner extrapolates the models */
library ("tockchar__inv_1__ss_n55C_1v80") {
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
    nom_temperature : -55.00000000;
    nom_voltage : 1.800000000;
    default_operating_conditions : "ss_n55C_1v80";
    voltage_map("VPWR", 1.800000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPB", 1.800000000);
    voltage_map("VNB", 0.0000000000);
    operating_conditions ("ss_n55C_1v80") {
        voltage : 1.800000000;
        process : 1.0000000000;
        temperature : -55.00000000;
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
            capacitance : 0.0019390972;
            rise_capacitance : 0.0019381500;
            fall_capacitance : 0.0019400444;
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
                    values("0.0224575156, 0.0318599962, 0.0553797242, 0.1156558815, 0.2744995341, 0.6977724612, 1.827571876", \
                        "0.0290575909, 0.0381771500, 0.0616024053, 0.1222209531, 0.2814595093, 0.7048880030, 1.834784912", \
                        "0.0459437439, 0.0545547668, 0.0773554261, 0.1381387690, 0.2976022462, 0.7213236938, 1.851429471", \
                        "0.0799120041, 0.0929992922, 0.1163594777, 0.1751981138, 0.3360833987, 0.7594789273, 1.889636971", \
                        "0.1420011985, 0.1646036033, 0.2030246812, 0.2688529151, 0.4214561550, 0.8496843185, 1.978250568", \
                        "0.2605824870, 0.2993946592, 0.3644112211, 0.4679180957, 0.6400370592, 1.050440705, 2.186955952", \
                        "0.4869889454, 0.5555891167, 0.6693361214, 0.8433291086, 1.106741122, 1.531390746, 2.660408224");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0144852964, 0.0258089696, 0.0563050881, 0.1378120883, 0.3550674039, 0.9356489736, 2.485654442", \
                        "0.0141907237, 0.0259284256, 0.0564249828, 0.1375637812, 0.3553261075, 0.9354917644, 2.485747918", \
                        "0.0156986724, 0.0254180650, 0.0559943740, 0.1384947994, 0.3543843214, 0.9361038696, 2.485405655", \
                        "0.0266454025, 0.0341033389, 0.0574458429, 0.1348205992, 0.3582014005, 0.9337049547, 2.486823005", \
                        "0.0455060465, 0.0587549378, 0.0794030441, 0.1407675121, 0.3471478166, 0.9412263511, 2.482561756", \
                        "0.0822854088, 0.1027552087, 0.1381953622, 0.1926241259, 0.3587100951, 0.9278370632, 2.490171557", \
                        "0.1535092604, 0.1843308291, 0.2410630362, 0.3322999069, 0.4698125676, 0.9323003284, 2.487903815");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0107934230, 0.0137542164, 0.0214683819, 0.0412708088, 0.0938843682, 0.2343541638, 0.6093524276", \
                        "0.0154578678, 0.0192797266, 0.0267914696, 0.0466465704, 0.0993277221, 0.2397562414, 0.6147980397", \
                        "0.0218498942, 0.0283700975, 0.0394718250, 0.0593153490, 0.1117969595, 0.2523132934, 0.6272759429", \
                        "0.0306307411, 0.0407309322, 0.0592334420, 0.0890989769, 0.1410739057, 0.2812748931, 0.6561883103", \
                        "0.0398221332, 0.0566162738, 0.0864649202, 0.1354703430, 0.2113682817, 0.3478929576, 0.7232700998", \
                        "0.0429945388, 0.0731314972, 0.1214155171, 0.2006404971, 0.3253836073, 0.5139277439, 0.8757555304", \
                        "0.0101722664, 0.0628254362, 0.1506164309, 0.2825346981, 0.4818585718, 0.7923387104, 1.256550382");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0043606393, 0.0079135466, 0.0177466261, 0.0431132106, 0.1108327091, 0.2926132288, 0.7769288612", \
                        "0.0065739850, 0.0089971705, 0.0173156138, 0.0430912956, 0.1116810793, 0.2921208440, 0.7772346929", \
                        "0.0110023620, 0.0150712184, 0.0216835761, 0.0428328477, 0.1087618135, 0.2939512127, 0.7761364482", \
                        "0.0191458324, 0.0251168976, 0.0362244891, 0.0545018438, 0.1100545289, 0.2922764098, 0.7775506441", \
                        "0.0347094215, 0.0437576581, 0.0604514922, 0.0889838669, 0.1358389760, 0.2880020510, 0.7790725311", \
                        "0.0662541924, 0.0799818252, 0.1048336375, 0.1475580701, 0.2193477979, 0.3381133120, 0.7617008550", \
                        "0.1321812028, 0.1534076400, 0.1900192185, 0.2532564535, 0.3608228914, 0.5358947655, 0.8564149085");
                }
            }
        }
    }
}
