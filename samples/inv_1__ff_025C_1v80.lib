/* tockchar: cell inv_1 at corner ff_025C_1v80 (process ff, 1.80 V, 25.0 C); header from the kit's sky130_fd_sc_hd__tt_025C_1v80, operating conditions from the corner, every table from tockchar's ngspice runs */
library ("tockchar__inv_1__ff_025C_1v80") {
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
    default_operating_conditions : "ff_025C_1v80";
    voltage_map("VPWR", 1.800000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPB", 1.800000000);
    voltage_map("VNB", 0.0000000000);
    operating_conditions ("ff_025C_1v80") {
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
            capacitance : 0.0021119222;
            rise_capacitance : 0.0021097000;
            fall_capacitance : 0.0021141444;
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
                    values("0.0155484977, 0.0222850057, 0.0390644153, 0.0814820430, 0.1928029980, 0.4889894237, 1.279566796", \
                        "0.0210618790, 0.0270206047, 0.0432370226, 0.0861080412, 0.1975739405, 0.4940881518, 1.284666440", \
                        "0.0301313412, 0.0390313091, 0.0553084716, 0.0968477669, 0.2094829363, 0.5054907004, 1.296631587", \
                        "0.0430669815, 0.0569621057, 0.0821296763, 0.1260036114, 0.2344823897, 0.5339370197, 1.323218927", \
                        "0.0650858530, 0.0846532864, 0.1225236586, 0.1885010758, 0.3067409286, 0.5927767942, 1.389449532", \
                        "0.1070041060, 0.1330737395, 0.1867806469, 0.2853214875, 0.4535586615, 0.7494987792, 1.532613163", \
                        "0.1925254861, 0.2265809956, 0.2978540626, 0.4385103976, 0.6890704565, 1.110181805, 1.872513192");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0102361296, 0.0188756577, 0.0408540129, 0.0993806125, 0.2567119380, 0.6754078103, 1.794758879", \
                        "0.0114568147, 0.0183674549, 0.0405900922, 0.1001362665, 0.2559162524, 0.6761163754, 1.794327509", \
                        "0.0193259442, 0.0246768116, 0.0414323836, 0.0973472967, 0.2589301103, 0.6734667641, 1.795964017", \
                        "0.0297130742, 0.0397471611, 0.0566544808, 0.1011133558, 0.2504588140, 0.6824563573, 1.790426126", \
                        "0.0467386945, 0.0622343207, 0.0903196445, 0.1361211947, 0.2575899962, 0.6596783853, 1.805338015", \
                        "0.0786033798, 0.0985586713, 0.1413212898, 0.2151017871, 0.3345808743, 0.6703069228, 1.791506695", \
                        "0.1478197320, 0.1702292373, 0.2245614206, 0.3362876583, 0.5233692101, 0.8122864704, 1.777549827");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0090959005, 0.0115567082, 0.0177689368, 0.0341226506, 0.0769751980, 0.1914950370, 0.4970561592", \
                        "0.0117214401, 0.0156797080, 0.0224630106, 0.0383988230, 0.0815751562, 0.1959192342, 0.5016225193", \
                        "0.0140356175, 0.0201497829, 0.0315337527, 0.0496467276, 0.0915782940, 0.2065891267, 0.5118181578", \
                        "0.0142956975, 0.0236994624, 0.0409862539, 0.0710831941, 0.1179160377, 0.2297277084, 0.5366204648", \
                        "0.0076933783, 0.0219396568, 0.0483695776, 0.0940635751, 0.1701529643, 0.2897802011, 0.5897391097", \
                        "-0.0180443123, 0.0036059137, 0.0433528774, 0.1157894965, 0.2301398547, 0.4191337389, 0.7270159034", \
                        "-0.0900300653, -0.0591842214, -0.0014059737, 0.1047316448, 0.2815536585, 0.5734739799, 1.033971779");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0040491957, 0.0064783576, 0.0146838814, 0.0362328382, 0.0929978232, 0.2456709017, 0.6521472840", \
                        "0.0067697494, 0.0091582093, 0.0149594996, 0.0357754794, 0.0936982124, 0.2449875898, 0.6527918327", \
                        "0.0113401129, 0.0154433755, 0.0223552208, 0.0377535805, 0.0910672063, 0.2477212851, 0.6503225021", \
                        "0.0196827675, 0.0257959733, 0.0369694681, 0.0547677027, 0.0964998659, 0.2396774138, 0.6590281592", \
                        "0.0354503710, 0.0444214445, 0.0613440287, 0.0902198528, 0.1358788186, 0.2498572814, 0.6371441400", \
                        "0.0675470344, 0.0804153829, 0.1048235838, 0.1484580639, 0.2215021222, 0.3372197670, 0.6530215813", \
                        "0.1365366760, 0.1529850775, 0.1879504004, 0.2509205196, 0.3614238372, 0.5442672640, 0.8325556493");
                }
            }
        }
    }
}
