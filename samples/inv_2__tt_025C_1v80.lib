/* tockchar: cell inv_2 at corner tt_025C_1v80 (process tt, 1.80 V, 25.0 C); header from the kit's sky130_fd_sc_hd__tt_025C_1v80, operating conditions from the corner, every table from tockchar's ngspice runs */
library ("tockchar__inv_2__tt_025C_1v80") {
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
    cell ("inv_2") {
        area : 3.753600000;
        cell_leakage_power : 0.0029462568;
        leakage_power () {
            value : 0.0004434229;
            when : "!A";
        }
        leakage_power () {
            value : 0.0054490906;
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
            capacitance : 0.0041140222;
            rise_capacitance : 0.0041132222;
            fall_capacitance : 0.0041148222;
            max_transition : 1.500000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            max_capacitance : 0.3314310000;
            max_transition : 1.497817000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.500000000");
                    index_2("0.0005000000, 0.0014764110, 0.0043595770, 0.0128730500, 0.0380118100, 0.1122421000, 0.3314308000");
                    values("0.0100973802, 0.0120076907, 0.0172246280, 0.0315149063, 0.0724379780, 0.1928056793, 0.5479345452", \
                        "0.0099058125, 0.0116761862, 0.0167516470, 0.0311453673, 0.0723022317, 0.1927157335, 0.5478737357", \
                        "0.0098510419, 0.0115230243, 0.0164202537, 0.0306677493, 0.0719984460, 0.1925744095, 0.5477765572", \
                        "0.0099686339, 0.0115633067, 0.0163077525, 0.0303268761, 0.0715456833, 0.1923353040, 0.5475355732", \
                        "0.0104254526, 0.0119499348, 0.0165417319, 0.0303151363, 0.0712168298, 0.1919531535, 0.5474898364", \
                        "0.0118142092, 0.0131566616, 0.0175211031, 0.0309227557, 0.0714040606, 0.1916879372, 0.5472108217", \
                        "0.0156348627, 0.0166934805, 0.0205630722, 0.0333214272, 0.0729763879, 0.1923410329, 0.5471658157");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.500000000");
                    index_2("0.0005000000, 0.0014764110, 0.0043595770, 0.0128730500, 0.0380118100, 0.1122421000, 0.3314308000");
                    values("-0.0046232509, -0.0058538986, -0.0100677644, -0.0235958177, -0.0642131533, -0.1844389893, -0.5395104526", \
                        "-0.0050633689, -0.0063404662, -0.0104572958, -0.0237698212, -0.0642739210, -0.1844462315, -0.5395097594", \
                        "-0.0053350415, -0.0067360569, -0.0109522711, -0.0241164339, -0.0644111030, -0.1845042025, -0.5395251405", \
                        "-0.0053583541, -0.0068785615, -0.0113251263, -0.0245935207, -0.0646770669, -0.1846094452, -0.5395516633", \
                        "-0.0049743100, -0.0066128232, -0.0112992015, -0.0249028226, -0.0650922384, -0.1847993282, -0.5396456165", \
                        "-0.0035939928, -0.0054094232, -0.0104900405, -0.0246098028, -0.0652677087, -0.1850800388, -0.5397640799", \
                        "0.0002971879, -0.0017846022, -0.0074192126, -0.0224164533, -0.0642100408, -0.1848595114, -0.5397746429");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0014764100, 0.0043595800, 0.0128730000, 0.0380118000, 0.1122420000, 0.3314310000");
                    values("0.0148829329, 0.0192326904, 0.0311374968, 0.0635520746, 0.1565854381, 0.4299046943, 1.236436934", \
                        "0.0211591400, 0.0249577608, 0.0361747824, 0.0689619442, 0.1623012229, 0.4358423288, 1.242459755", \
                        "0.0322482324, 0.0383603665, 0.0502958736, 0.0817428036, 0.1759610557, 0.4494417192, 1.256372252", \
                        "0.0495419963, 0.0594860727, 0.0797562270, 0.1154176856, 0.2064290520, 0.4820621675, 1.287979335", \
                        "0.0780704850, 0.0938965210, 0.1266905317, 0.1848156857, 0.2849491419, 0.5537115997, 1.364009883", \
                        "0.1290097870, 0.1524982562, 0.2041226720, 0.2974212736, 0.4547496780, 0.7305718453, 1.533352348", \
                        "0.2287378569, 0.2618337022, 0.3363875038, 0.4833056390, 0.7351970320, 1.142752574, 1.926306462");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0014764100, 0.0043595800, 0.0128730000, 0.0380118000, 0.1122420000, 0.3314310000");
                    values("0.0084855312, 0.0139015656, 0.0289923555, 0.0735109784, 0.2055538663, 0.5945704500, 1.744245039", \
                        "0.0092555006, 0.0134525678, 0.0287567552, 0.0738465376, 0.2050738808, 0.5951045252, 1.743907332", \
                        "0.0158854474, 0.0193441412, 0.0297564713, 0.0725302736, 0.2069435929, 0.5930912924, 1.745201390", \
                        "0.0256381685, 0.0324009265, 0.0444778669, 0.0762579640, 0.2001934436, 0.6009844789, 1.740196663", \
                        "0.0431210873, 0.0534476510, 0.0741468562, 0.1087933033, 0.2075852527, 0.5795456386, 1.754473147", \
                        "0.0712677269, 0.0880377608, 0.1222503775, 0.1812771609, 0.2778612879, 0.5876164784, 1.743583056", \
                        "0.1229581199, 0.1457226866, 0.1993302266, 0.2973104475, 0.4557405660, 0.7129749781, 1.715610249");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0014764100, 0.0043595800, 0.0128730000, 0.0380118000, 0.1122420000, 0.3314310000");
                    values("0.0094484069, 0.0112617439, 0.0162028426, 0.0302899945, 0.0706824920, 0.1899522256, 0.5418505435", \
                        "0.0125589577, 0.0155265864, 0.0212385672, 0.0349451723, 0.0756853810, 0.1947936353, 0.5468368095", \
                        "0.0159550673, 0.0205173851, 0.0303960920, 0.0470724898, 0.0866361472, 0.2064077225, 0.5580004738", \
                        "0.0181674404, 0.0255388337, 0.0406882369, 0.0691477458, 0.1152582123, 0.2316488766, 0.5850495615", \
                        "0.0144333006, 0.0261571104, 0.0505076500, 0.0949021409, 0.1712476139, 0.2965682832, 0.6434363890", \
                        "-0.0075348131, 0.0112782092, 0.0497648276, 0.1230952696, 0.2417844221, 0.4398760372, 0.7886720122", \
                        "-0.0761873561, -0.0477572404, 0.0103191146, 0.1237697836, 0.3153446961, 0.6316371023, 1.136174270");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0014764100, 0.0043595800, 0.0128730000, 0.0380118000, 0.1122420000, 0.3314310000");
                    values("0.0035758598, 0.0052144732, 0.0114647516, 0.0296599512, 0.0825444855, 0.2395621286, 0.7021901749", \
                        "0.0059643101, 0.0077125872, 0.0119252063, 0.0292309326, 0.0829900261, 0.2389824916, 0.7028738440", \
                        "0.0101187016, 0.0130510103, 0.0189781415, 0.0312633378, 0.0812360614, 0.2414087682, 0.7002129121", \
                        "0.0179712554, 0.0224372090, 0.0318818247, 0.0481822858, 0.0859116376, 0.2331942065, 0.7104399261", \
                        "0.0320813622, 0.0393513552, 0.0539065130, 0.0801469892, 0.1233924695, 0.2411114595, 0.6843946143", \
                        "0.0586642832, 0.0701476348, 0.0934083188, 0.1344338056, 0.2045865212, 0.3213062227, 0.6918573378", \
                        "0.1103008272, 0.1275839377, 0.1639050981, 0.2293513680, 0.3388357334, 0.5236601478, 0.8385634608");
                }
            }
        }
    }
}
