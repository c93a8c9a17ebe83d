/* tockchar: cell inv_1 at corner tt_125C_1v80 (process tt, 1.80 V, 125.0 C); header from the kit's sky130_fd_sc_hd__tt_025C_1v80, operating conditions from the corner, every table from tockchar's ngspice runs */
library ("tockchar__inv_1__tt_125C_1v80") {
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
    default_operating_conditions : "tt_125C_1v80";
    voltage_map("VPWR", 1.800000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPB", 1.800000000);
    voltage_map("VNB", 0.0000000000);
    operating_conditions ("tt_125C_1v80") {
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
            capacitance : 0.0021438389;
            rise_capacitance : 0.0021450944;
            fall_capacitance : 0.0021425833;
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
                    values("0.0155638351, 0.0220224332, 0.0378740382, 0.0777578283, 0.1828674275, 0.4626016193, 1.209477095", \
                        "0.0209662388, 0.0267036107, 0.0421155425, 0.0826459835, 0.1876881329, 0.4678161700, 1.214561768", \
                        "0.0297084926, 0.0384521592, 0.0542221884, 0.0932480884, 0.1999005878, 0.4790999182, 1.226722505", \
                        "0.0413949598, 0.0551727617, 0.0800046300, 0.1239190361, 0.2245421974, 0.5085373011, 1.252938113", \
                        "0.0604416770, 0.0798359285, 0.1173408784, 0.1832561826, 0.2976441180, 0.5649408748, 1.320733793", \
                        "0.0944173057, 0.1210229827, 0.1747000918, 0.2727087626, 0.4401713391, 0.7361622238, 1.457467835", \
                        "0.1582114723, 0.1949522984, 0.2685242361, 0.4090565186, 0.6590531193, 1.077168679, 1.807162768");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0105202285, 0.0189079271, 0.0402114079, 0.0969715420, 0.2495801060, 0.6557015648, 1.741426901", \
                        "0.0116491592, 0.0183414383, 0.0399378925, 0.0977273562, 0.2488112473, 0.6563847132, 1.741008993", \
                        "0.0196607313, 0.0249248743, 0.0408789730, 0.0949199219, 0.2517489566, 0.6538181335, 1.742599872", \
                        "0.0294868311, 0.0397625034, 0.0569260842, 0.0992544929, 0.2433823145, 0.6626273596, 1.737153344", \
                        "0.0455685686, 0.0611388198, 0.0897283336, 0.1365379529, 0.2518330609, 0.6398693166, 1.752312635", \
                        "0.0749370650, 0.0955700544, 0.1383151261, 0.2134466662, 0.3346021640, 0.6533490640, 1.736031921", \
                        "0.1330935708, 0.1600177548, 0.2170862801, 0.3291118982, 0.5197974530, 0.8112623929, 1.726427749");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0113342192, 0.0147216193, 0.0235404265, 0.0457611243, 0.1044256022, 0.2609133618, 0.6786189838", \
                        "0.0150714401, 0.0193625243, 0.0278971112, 0.0502239277, 0.1090586974, 0.2655123560, 0.6832822086", \
                        "0.0189779978, 0.0260752102, 0.0386434140, 0.0610033115, 0.1195699822, 0.2762770796, 0.6939216464", \
                        "0.0224409901, 0.0328736989, 0.0528336903, 0.0865740897, 0.1447592302, 0.3008888023, 0.7187980777", \
                        "0.0223716376, 0.0379492203, 0.0676939487, 0.1204891371, 0.2058667406, 0.3581045832, 0.7759712194", \
                        "0.0113893044, 0.0345388737, 0.0789221295, 0.1574772237, 0.2921045887, 0.5041769167, 0.9066486716", \
                        "-0.0288855615, 0.0041485947, 0.0678491538, 0.1852558619, 0.3837729377, 0.7202921449, 1.241947121");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0050019630, 0.0091387015, 0.0205399548, 0.0498672267, 0.1281632303, 0.3384978900, 0.8984498386", \
                        "0.0076372497, 0.0104095878, 0.0199839633, 0.0498241574, 0.1291886033, 0.3375423275, 0.8990289929", \
                        "0.0126369535, 0.0174685765, 0.0252364527, 0.0495180770, 0.1256731598, 0.3410926896, 0.8969221058", \
                        "0.0212894627, 0.0284039875, 0.0413245847, 0.0634496539, 0.1273770515, 0.3334581588, 0.9018506709", \
                        "0.0374748055, 0.0478733886, 0.0672730005, 0.1010641254, 0.1584978187, 0.3336498778, 0.9002022125", \
                        "0.0688473641, 0.0843459860, 0.1130844275, 0.1628356089, 0.2486570067, 0.3941128137, 0.8820693911", \
                        "0.1310918015, 0.1537118960, 0.1966612684, 0.2712850347, 0.3976942925, 0.6133034444, 0.9938377560");
                }
            }
        }
    }
}
