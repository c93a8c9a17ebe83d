/* tockchar: cell inv_1 at corner ff_n40C_1v80 (process ff, 1.80 V, -40.0 C); header from the kit's sky130_fd_sc_hd__tt_025C_1v80, operating conditions from the corner, every table from tockchar's ngspice runs */
library ("tockchar__inv_1__ff_n40C_1v80") {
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
    default_operating_conditions : "ff_n40C_1v80";
    voltage_map("VPWR", 1.800000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPB", 1.800000000);
    voltage_map("VNB", 0.0000000000);
    operating_conditions ("ff_n40C_1v80") {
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
            capacitance : 0.0020518056;
            rise_capacitance : 0.0020505722;
            fall_capacitance : 0.0020530389;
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
                    values("0.0163212794, 0.0233928851, 0.0409198524, 0.0856541825, 0.2029667266, 0.5152007936, 1.348456763", \
                        "0.0223586149, 0.0286111345, 0.0458428750, 0.0908149034, 0.2084493658, 0.5208721970, 1.354236167", \
                        "0.0339882765, 0.0424321673, 0.0589096764, 0.1032779825, 0.2214267339, 0.5339567465, 1.367553724", \
                        "0.0521948558, 0.0661361810, 0.0908092589, 0.1343699395, 0.2514547995, 0.5648729438, 1.398081637", \
                        "0.0830162047, 0.1048320364, 0.1434483411, 0.2085162697, 0.3233065038, 0.6355393414, 1.470011744", \
                        "0.1381913513, 0.1707544903, 0.2312581080, 0.3336334991, 0.4993013508, 0.8005067676, 1.635693304", \
                        "0.2481889325, 0.2922088246, 0.3823615420, 0.5414484495, 0.8002070192, 1.204874914, 2.011749432");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0107489358, 0.0197185120, 0.0429612701, 0.1051621980, 0.2718325497, 0.7161413631, 1.903088076", \
                        "0.0111172147, 0.0191938331, 0.0429099327, 0.1056733807, 0.2714574383, 0.7163658251, 1.902942726", \
                        "0.0182042045, 0.0235111614, 0.0428193378, 0.1038717349, 0.2728316861, 0.7155767830, 1.903476893", \
                        "0.0295816258, 0.0387155367, 0.0545298386, 0.1052599274, 0.2702491240, 0.7172981941, 1.902237565", \
                        "0.0498030212, 0.0639381725, 0.0890057382, 0.1316088079, 0.2697073207, 0.7159886334, 1.904230901", \
                        "0.0836878741, 0.1067191181, 0.1469524252, 0.2128431516, 0.3227105435, 0.7055986056, 1.905029971", \
                        "0.1481525256, 0.1792528431, 0.2435825533, 0.3497539963, 0.5157341329, 0.8089643522, 1.881766431");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0085891484, 0.0108696686, 0.0164352534, 0.0313146707, 0.0703309018, 0.1746465387, 0.4529865379", \
                        "0.0111800185, 0.0149697317, 0.0213628537, 0.0357694567, 0.0750754180, 0.1792165812, 0.4576910634", \
                        "0.0137979655, 0.0195794116, 0.0303772379, 0.0474165323, 0.0854540198, 0.1902049467, 0.4682102613", \
                        "0.0146356743, 0.0238347527, 0.0402808208, 0.0687420509, 0.1127230696, 0.2140873774, 0.4937809485", \
                        "0.0082416452, 0.0229290751, 0.0491189342, 0.0924951717, 0.1646844071, 0.2764919898, 0.5483872440", \
                        "-0.0201012403, 0.0037742529, 0.0455610828, 0.1184817021, 0.2260420699, 0.4054236271, 0.6915536783", \
                        "-0.1041113356, -0.0667085863, -0.0027761946, 0.1098487330, 0.2848603022, 0.5625331904, 0.9983566268");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0038436818, 0.0059037956, 0.0131661431, 0.0326647261, 0.0838913665, 0.2214572348, 0.5880139128", \
                        "0.0063474858, 0.0086760631, 0.0137560083, 0.0322142333, 0.0843261122, 0.2210003459, 0.5884821034", \
                        "0.0106396035, 0.0144393562, 0.0211002444, 0.0345357084, 0.0825765307, 0.2229252347, 0.5866589524", \
                        "0.0187303330, 0.0243349616, 0.0348613234, 0.0518022594, 0.0883484162, 0.2161705423, 0.5938512365", \
                        "0.0335545400, 0.0423519385, 0.0581120584, 0.0849755250, 0.1273661814, 0.2279264689, 0.5741320819", \
                        "0.0624430046, 0.0759632754, 0.1002155137, 0.1410498764, 0.2088143184, 0.3151191168, 0.5934824094", \
                        "0.1218815975, 0.1410865731, 0.1778660442, 0.2400936231, 0.3436958275, 0.5130957069, 0.7797737028");
                }
            }
        }
    }
}
