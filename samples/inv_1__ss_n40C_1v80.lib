/* tockchar: cell inv_1 at corner ss_n40C_1v80 (process ss, 1.80 V, -40.0 C); header from the kit's sky130_fd_sc_hd__tt_025C_1v80, operating conditions from the corner, every table from tockchar's ngspice runs */
library ("tockchar__inv_1__ss_n40C_1v80") {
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
    default_operating_conditions : "ss_n40C_1v80";
    voltage_map("VPWR", 1.800000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPB", 1.800000000);
    voltage_map("VNB", 0.0000000000);
    operating_conditions ("ss_n40C_1v80") {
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
            capacitance : 0.0019508444;
            rise_capacitance : 0.0019498611;
            fall_capacitance : 0.0019518278;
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
                    values("0.0220796531, 0.0313239849, 0.0543539824, 0.1133173620, 0.2687185457, 0.6828344712, 1.788208965", \
                        "0.0285389302, 0.0374876871, 0.0604694571, 0.1197823911, 0.2755623269, 0.6898321536, 1.795293233", \
                        "0.0451296192, 0.0536033507, 0.0758823007, 0.1354252297, 0.2914348080, 0.7059812107, 1.811653908", \
                        "0.0775192157, 0.0909669352, 0.1143566043, 0.1717514088, 0.3292515361, 0.7434644374, 1.849189697", \
                        "0.1359647407, 0.1590448186, 0.1981195423, 0.2640157470, 0.4130015944, 0.8321068977, 1.936203663", \
                        "0.2457183240, 0.2853038460, 0.3514642838, 0.4567534024, 0.6284341559, 1.029021553, 2.141356774", \
                        "0.4514246820, 0.5210390691, 0.6366753821, 0.8140386939, 1.081539488, 1.503136474, 2.605560838");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0142882602, 0.0253901254, 0.0552981007, 0.1352857372, 0.3484714618, 0.9181765285, 2.439105466", \
                        "0.0139240741, 0.0254755502, 0.0554536798, 0.1350464930, 0.3487148190, 0.9179799700, 2.439221193", \
                        "0.0159041819, 0.0250853149, 0.0548931859, 0.1359472926, 0.3478378444, 0.9187415346, 2.438790099", \
                        "0.0272476790, 0.0347804673, 0.0570256082, 0.1323423838, 0.3514129543, 0.9157368390, 2.440564979", \
                        "0.0466022372, 0.0599486041, 0.0806018358, 0.1395808075, 0.3406180263, 0.9261793120, 2.434660314", \
                        "0.0844368485, 0.1050622369, 0.1407594226, 0.1951490360, 0.3549445041, 0.8986903136, 2.450257815", \
                        "0.1562741628, 0.1882482932, 0.2459397335, 0.3380583767, 0.4755339943, 0.9215461675, 2.437836632");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0109550450, 0.0140074410, 0.0219425201, 0.0422590025, 0.0962441538, 0.2403523380, 0.6250727661", \
                        "0.0156113140, 0.0194885636, 0.0271980701, 0.0475987029, 0.1016424200, 0.2457209123, 0.6304788944", \
                        "0.0219058609, 0.0285496115, 0.0398228887, 0.0601366897, 0.1140349778, 0.2581794321, 0.6428806894", \
                        "0.0303037145, 0.0406082041, 0.0594962540, 0.0898371272, 0.1430274109, 0.2869782084, 0.6715662070", \
                        "0.0383287072, 0.0555236756, 0.0859945954, 0.1360176439, 0.2131078223, 0.3529519715, 0.7382826925", \
                        "0.0384084418, 0.0689697165, 0.1187585269, 0.1996108090, 0.3268459065, 0.5183689081, 0.8893846982", \
                        "-0.0018758642, 0.0506918161, 0.1413386221, 0.2760580780, 0.4799485232, 0.7962646873, 1.267995755");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0044744206, 0.0081582916, 0.0182626871, 0.0443408740, 0.1141103647, 0.3009384020, 0.7992053110", \
                        "0.0066788207, 0.0091697099, 0.0178048680, 0.0443605973, 0.1145859084, 0.3006441940, 0.7993933051", \
                        "0.0112253010, 0.0153409809, 0.0220952443, 0.0439337787, 0.1130958606, 0.3017140638, 0.7987546813", \
                        "0.0195885261, 0.0256522007, 0.0369031770, 0.0554626471, 0.1130787542, 0.3008259712, 0.7996272032", \
                        "0.0356266833, 0.0448233793, 0.0617434733, 0.0906762409, 0.1382802512, 0.2960794314, 0.8018948792", \
                        "0.0678730763, 0.0820246328, 0.1073115158, 0.1506558644, 0.2235791616, 0.3443472876, 0.7831169466", \
                        "0.1336398668, 0.1564111414, 0.1945480179, 0.2590087205, 0.3683277477, 0.5454436607, 0.8761589125");
                }
            }
        }
    }
}
