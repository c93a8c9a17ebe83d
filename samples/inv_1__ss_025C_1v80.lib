/* tockchar: cell inv_1 at corner ss_025C_1v80 (process ss, 1.80 V, 25.0 C); header from the kit's sky130_fd_sc_hd__tt_025C_1v80, operating conditions from the corner, every table from tockchar's ngspice runs */
library ("tockchar__inv_1__ss_025C_1v80") {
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
    default_operating_conditions : "ss_025C_1v80";
    voltage_map("VPWR", 1.800000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPB", 1.800000000);
    voltage_map("VNB", 0.0000000000);
    operating_conditions ("ss_025C_1v80") {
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
            capacitance : 0.0020006972;
            rise_capacitance : 0.0020003778;
            fall_capacitance : 0.0020010167;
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
                    values("0.0205150627, 0.0291263917, 0.0502127667, 0.1040233777, 0.2458764506, 0.6239112113, 1.633037350", \
                        "0.0264985857, 0.0346393968, 0.0558562296, 0.1100333092, 0.2522017793, 0.6303944372, 1.639568393", \
                        "0.0415069869, 0.0497295705, 0.0698804007, 0.1244565384, 0.2669009506, 0.6452908260, 1.654698232", \
                        "0.0671567253, 0.0816465234, 0.1059788542, 0.1578185458, 0.3017529606, 0.6799084104, 1.689331272", \
                        "0.1107285838, 0.1349977252, 0.1762416244, 0.2438077498, 0.3789765106, 0.7616254187, 1.769532754", \
                        "0.1861294163, 0.2268446520, 0.2957423202, 0.4069856982, 0.5801114243, 0.9427037601, 1.959131862", \
                        "0.3219473384, 0.3863955401, 0.5022420199, 0.6874372106, 0.9686696107, 1.388403262, 2.383520980");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0135736225, 0.0238738821, 0.0515046319, 0.1256948350, 0.3233458671, 0.8514457021, 2.261414170", \
                        "0.0130178055, 0.0237136626, 0.0518104336, 0.1254885181, 0.3235050275, 0.8513245597, 2.261481704", \
                        "0.0171979532, 0.0244052393, 0.0506281588, 0.1262916039, 0.3229338640, 0.8517991219, 2.261232830", \
                        "0.0295024575, 0.0376433296, 0.0562185300, 0.1229365601, 0.3253446399, 0.8499585029, 2.262284445", \
                        "0.0501255190, 0.0641923170, 0.0876822795, 0.1369604976, 0.3160991212, 0.8573298307, 2.258419738", \
                        "0.0875630981, 0.1105120342, 0.1492213730, 0.2085830669, 0.3447126318, 0.8328318648, 2.271254549", \
                        "0.1482207435, 0.1880862197, 0.2546702597, 0.3566599080, 0.5010504074, 0.8843276796, 2.247622869");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0116555983, 0.0151279507, 0.0240177003, 0.0465917745, 0.1065641753, 0.2665611479, 0.6937316134", \
                        "0.0162511428, 0.0203604945, 0.0289666248, 0.0517468773, 0.1117462981, 0.2717633446, 0.6989455932", \
                        "0.0221340343, 0.0292598134, 0.0412491431, 0.0636803684, 0.1237555681, 0.2837450094, 0.7109675821", \
                        "0.0290295641, 0.0400471469, 0.0604653309, 0.0927840102, 0.1514309999, 0.3117149929, 0.7385801618", \
                        "0.0330950642, 0.0514347195, 0.0837193575, 0.1379580896, 0.2200986421, 0.3747670936, 0.8033847658", \
                        "0.0238433813, 0.0541088439, 0.1093790262, 0.1944163961, 0.3320908012, 0.5363681923, 0.9482520341", \
                        "-0.0306384799, 0.0179932744, 0.1080573941, 0.2514610735, 0.4703496201, 0.8104247330, 1.315222413");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0050054475, 0.0092689357, 0.0205459359, 0.0498712356, 0.1282650616, 0.3384693189, 0.8987595445", \
                        "0.0071586415, 0.0099549701, 0.0200991320, 0.0499263205, 0.1290980997, 0.3380205578, 0.8990220713", \
                        "0.0121083333, 0.0166049957, 0.0236829032, 0.0493714085, 0.1262819326, 0.3396693584, 0.8981017433", \
                        "0.0212324659, 0.0277684301, 0.0397205823, 0.0600962782, 0.1266869347, 0.3391626025, 0.8985486335", \
                        "0.0381409129, 0.0484534590, 0.0665833328, 0.0977755899, 0.1494599947, 0.3320221665, 0.9032162308", \
                        "0.0697366339, 0.0864226177, 0.1147342491, 0.1622463365, 0.2409949328, 0.3779369912, 0.8798065720", \
                        "0.1271272376, 0.1557166288, 0.2027247020, 0.2764905806, 0.3963539564, 0.5828734550, 0.9663941422");
                }
            }
        }
    }
}
