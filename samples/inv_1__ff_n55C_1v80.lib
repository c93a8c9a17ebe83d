/* tockchar: cell inv_1 at corner ff_n55C_1v80 (process ff, 1.80 V, -55.0 C); header from the kit's sky130_fd_sc_hd__tt_025C_1v80, operating conditions from the corner, every table from tockchar's ngspice runs. -55.0 C is below the lowest nom_temperature of the kit's sky130_fd_sc_hd Liberty files (-40.0 C): this corner extrapolates the models */
library ("tockchar__inv_1__ff_n55C_1v80") {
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
    default_operating_conditions : "ff_n55C_1v80";
    voltage_map("VPWR", 1.800000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPB", 1.800000000);
    voltage_map("VNB", 0.0000000000);
    operating_conditions ("ff_n55C_1v80") {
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
            capacitance : 0.0020387472;
            rise_capacitance : 0.0020370556;
            fall_capacitance : 0.0020404389;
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
                    values("0.0166007459, 0.0237883008, 0.0416139923, 0.0872200750, 0.2068099383, 0.5251051580, 1.374516692", \
                        "0.0227428591, 0.0291334727, 0.0467136138, 0.0925027734, 0.2124437137, 0.5309181497, 1.380451472", \
                        "0.0350464162, 0.0433834760, 0.0600548168, 0.1053755260, 0.2257199094, 0.5443680806, 1.394102331", \
                        "0.0546607011, 0.0685965354, 0.0930536529, 0.1370337254, 0.2567128287, 0.5760056055, 1.425493747", \
                        "0.0884382099, 0.1104738723, 0.1490446661, 0.2138879881, 0.3297757269, 0.6488810251, 1.499124841", \
                        "0.1484315263, 0.1825980269, 0.2439360873, 0.3465661021, 0.5116002086, 0.8170859283, 1.669656522", \
                        "0.2658303902, 0.3136435511, 0.4089845405, 0.5706729116, 0.8298846534, 1.231787159, 2.055112630");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0109506169, 0.0200492363, 0.0437531817, 0.1073363745, 0.2772648089, 0.7307570454, 1.941933105", \
                        "0.0111138332, 0.0195454709, 0.0437774214, 0.1074919845, 0.2771217709, 0.7308506843, 1.941866079", \
                        "0.0179601717, 0.0233564823, 0.0433983223, 0.1070452308, 0.2776128827, 0.7305544917, 1.942104370", \
                        "0.0294597418, 0.0385148129, 0.0542174547, 0.1069299217, 0.2765812725, 0.7313060211, 1.941464261", \
                        "0.0502224119, 0.0640399677, 0.0886997853, 0.1308861948, 0.2744021512, 0.7315623522, 1.942387276", \
                        "0.0859401985, 0.1086330100, 0.1475418845, 0.2122876263, 0.3224504112, 0.7184697361, 1.945441985", \
                        "0.1510398250, 0.1845516415, 0.2483600072, 0.3516810027, 0.5110976221, 0.8138219634, 1.920231420");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0084750802, 0.0107179854, 0.0161382566, 0.0306856389, 0.0688421993, 0.1708662268, 0.4430974535", \
                        "0.0110622061, 0.0148090553, 0.0211151282, 0.0351798823, 0.0736149111, 0.1754665725, 0.4478282349", \
                        "0.0137722694, 0.0194636268, 0.0301098259, 0.0469059426, 0.0840758969, 0.1865179246, 0.4584176664", \
                        "0.0149275522, 0.0239825822, 0.0401532009, 0.0681879894, 0.1115310408, 0.2105613075, 0.4841343190", \
                        "0.0092049096, 0.0238041659, 0.0496152232, 0.0922001127, 0.1633795219, 0.2734528771, 0.5390561948", \
                        "-0.0184783024, 0.0058923624, 0.0477485388, 0.1197854603, 0.2251916869, 0.4021252262, 0.6834829282", \
                        "-0.1033058902, -0.0639606028, 0.0014383627, 0.1148246718, 0.2870840245, 0.5602185136, 0.9898029215");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0037993896, 0.0057833461, 0.0128331163, 0.0318789648, 0.0818870668, 0.2161361891, 0.5739176993", \
                        "0.0062513670, 0.0085674026, 0.0134989029, 0.0314337943, 0.0822778344, 0.2157179744, 0.5743539860", \
                        "0.0104417222, 0.0141888170, 0.0208160942, 0.0338399449, 0.0806470646, 0.2175125154, 0.5726413562", \
                        "0.0183629764, 0.0238581249, 0.0342613597, 0.0511558021, 0.0865568862, 0.2109967948, 0.5795387740", \
                        "0.0330617081, 0.0416192714, 0.0570091863, 0.0835207864, 0.1254499578, 0.2230948210, 0.5603069712", \
                        "0.0616460497, 0.0750752508, 0.0986420949, 0.1385619964, 0.2053277459, 0.3103883271, 0.5807850974", \
                        "0.1195616172, 0.1395237150, 0.1760951376, 0.2364188220, 0.3377573581, 0.5046791088, 0.7679473823");
                }
            }
        }
    }
}
