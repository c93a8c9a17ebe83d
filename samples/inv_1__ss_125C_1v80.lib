/* tockchar: cell inv_1 at corner ss_125C_1v80 (process ss, 1.80 V, 125.0 C); header from the kit's sky130_fd_sc_hd__tt_025C_1v80, operating conditions from the corner, every table from tockchar's ngspice runs */
library ("tockchar__inv_1__ss_125C_1v80") {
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
    default_operating_conditions : "ss_125C_1v80";
    voltage_map("VPWR", 1.800000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPB", 1.800000000);
    voltage_map("VNB", 0.0000000000);
    operating_conditions ("ss_125C_1v80") {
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
            capacitance : 0.0020833611;
            rise_capacitance : 0.0020837667;
            fall_capacitance : 0.0020829556;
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
                    values("0.0184529280, 0.0262200659, 0.0449059344, 0.0923866066, 0.2175961384, 0.5512250419, 1.441886657", \
                        "0.0239825267, 0.0309465850, 0.0497705919, 0.0977022414, 0.2230938509, 0.5569199074, 1.447577383", \
                        "0.0357800318, 0.0444088850, 0.0621472274, 0.1101060309, 0.2360839573, 0.5698651457, 1.460843635", \
                        "0.0525040377, 0.0674489905, 0.0935890657, 0.1401196743, 0.2659989584, 0.6004130974, 1.490963277", \
                        "0.0785189807, 0.1016136872, 0.1434221235, 0.2134489706, 0.3358708037, 0.6706746786, 1.561568454", \
                        "0.1230309064, 0.1564858624, 0.2206121924, 0.3318063431, 0.5103194976, 0.8320300483, 1.726114548", \
                        "0.2058043262, 0.2525249937, 0.3457725640, 0.5151336254, 0.7966577312, 1.230895658, 2.095135265");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0127619628, 0.0222851720, 0.0473119999, 0.1146205557, 0.2943024219, 0.7739441745, 2.054897342", \
                        "0.0124807776, 0.0217133068, 0.0474760759, 0.1146949967, 0.2941969846, 0.7740210161, 2.054839833", \
                        "0.0194540161, 0.0252081874, 0.0465851748, 0.1145509243, 0.2945887480, 0.7737684518, 2.055055146", \
                        "0.0312037294, 0.0412051129, 0.0582688279, 0.1134217800, 0.2938820266, 0.7745078575, 2.054429958", \
                        "0.0495162970, 0.0656197472, 0.0937727515, 0.1411541204, 0.2903983908, 0.7749343980, 2.055491064", \
                        "0.0789190257, 0.1039454956, 0.1492629975, 0.2239519181, 0.3470223231, 0.7595511898, 2.059482943", \
                        "0.1309087116, 0.1655853117, 0.2355218107, 0.3553052813, 0.5440001540, 0.8636112055, 2.030833156");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0127558333, 0.0168839130, 0.0272166493, 0.0532477857, 0.1223130450, 0.3064476789, 0.7980824027", \
                        "0.0171952232, 0.0216662522, 0.0316711907, 0.0580673820, 0.1271355270, 0.3113512498, 0.8029739168", \
                        "0.0226206607, 0.0302938915, 0.0433005388, 0.0690295241, 0.1384580485, 0.3225484538, 0.8143087631", \
                        "0.0282340715, 0.0397495670, 0.0617045395, 0.0968709774, 0.1640538852, 0.3490105889, 0.8401691180", \
                        "0.0308142016, 0.0487010273, 0.0821299095, 0.1402200677, 0.2297857686, 0.4075044466, 0.9014731717", \
                        "0.0227140337, 0.0497612187, 0.1016297054, 0.1902582124, 0.3379653382, 0.5615708743, 1.036590614", \
                        "-0.0168445693, 0.0228414550, 0.1002157071, 0.2361341031, 0.4614201886, 0.8276460017, 1.382778539");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0059269974, 0.0110295056, 0.0242143145, 0.0586261974, 0.1511256879, 0.3979110437, 1.057004086", \
                        "0.0079067880, 0.0113655927, 0.0236570330, 0.0589058213, 0.1510813091, 0.3979593116, 1.056952487", \
                        "0.0134253503, 0.0182299776, 0.0269965049, 0.0575786980, 0.1515604754, 0.3977092162, 1.057222007", \
                        "0.0225489371, 0.0301355937, 0.0436813749, 0.0676502978, 0.1485047298, 0.3997328378, 1.055757714", \
                        "0.0387641019, 0.0504652887, 0.0712946936, 0.1071669621, 0.1693348814, 0.3895790723, 1.063829647", \
                        "0.0685169626, 0.0864569178, 0.1187183384, 0.1730578906, 0.2635830685, 0.4317309450, 1.034345117", \
                        "0.1235832984, 0.1510301690, 0.2013738391, 0.2850867561, 0.4237612907, 0.6382427938, 1.110672431");
                }
            }
        }
    }
}
