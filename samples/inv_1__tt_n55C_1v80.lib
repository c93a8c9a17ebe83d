/* tockchar: cell inv_1 at corner tt_n55C_1v80 (process tt, 1.80 V, -55.0 C); header from the kit's sky130_fd_sc_hd__tt_025C_1v80, operating conditions from the corner, every table from tockchar's ngspice runs. -55.0 C is below the lowest nom_temperature of the kit's sky130_fd_sc_hd Liberty files (-40.0 C): this corner extrapolates the models */
library ("tockchar__inv_1__tt_n55C_1v80") {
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
    default_operating_conditions : "tt_n55C_1v80";
    voltage_map("VPWR", 1.800000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPB", 1.800000000);
    voltage_map("VNB", 0.0000000000);
    operating_conditions ("tt_n55C_1v80") {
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
            capacitance : 0.0019885889;
            rise_capacitance : 0.0019897611;
            fall_capacitance : 0.0019874167;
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
                    values("0.0189539915, 0.0268729971, 0.0465659170, 0.0970510052, 0.2297278047, 0.5831317229, 1.526315636", \
                        "0.0253882745, 0.0328201529, 0.0524442773, 0.1031250820, 0.2361994098, 0.5897376093, 1.533046181", \
                        "0.0408292928, 0.0485939205, 0.0672033782, 0.1179596464, 0.2512354837, 0.6050556041, 1.548519640", \
                        "0.0680953259, 0.0816034791, 0.1045000788, 0.1527275017, 0.2869324099, 0.6406690423, 1.584159393", \
                        "0.1172248408, 0.1397008290, 0.1778308264, 0.2408653079, 0.3671902903, 0.7243451304, 1.666948017", \
                        "0.2072304203, 0.2454354663, 0.3089366078, 0.4114328080, 0.5726880772, 0.9117118864, 1.861160891", \
                        "0.3740196119, 0.4383667435, 0.5476148785, 0.7185130067, 0.9774655125, 1.369750327, 2.298700128");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0123226708, 0.0220367675, 0.0480086029, 0.1177117951, 0.3035245698, 0.7999048539, 2.125246653", \
                        "0.0118731823, 0.0218272748, 0.0482278701, 0.1175788591, 0.3036287602, 0.7998227649, 2.125291552", \
                        "0.0161004088, 0.0228310299, 0.0473364388, 0.1181123815, 0.3032450266, 0.8001633855, 2.125122415", \
                        "0.0274582941, 0.0354145043, 0.0529088346, 0.1153720318, 0.3051217112, 0.7986799292, 2.125944196", \
                        "0.0472204609, 0.0602991743, 0.0818327613, 0.1290740300, 0.2971005308, 0.8049877398, 2.122655836", \
                        "0.0852771844, 0.1053396021, 0.1405857234, 0.1956409305, 0.3250589227, 0.7828223222, 2.134089528", \
                        "0.1540336545, 0.1878022015, 0.2452553620, 0.3366091995, 0.4714238855, 0.8334825790, 2.111523171");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0097034861, 0.0122248769, 0.0187859637, 0.0358658012, 0.0809528983, 0.2014466766, 0.5230173717", \
                        "0.0134548990, 0.0172605518, 0.0239939339, 0.0408492414, 0.0861552255, 0.2065098426, 0.5281893246", \
                        "0.0181837312, 0.0243118361, 0.0352504545, 0.0532287343, 0.0977305414, 0.2185205439, 0.5398725359", \
                        "0.0235328209, 0.0332079589, 0.0506354883, 0.0796720014, 0.1264334641, 0.2453593918, 0.5676134276", \
                        "0.0260358305, 0.0417886266, 0.0695525680, 0.1162489268, 0.1896627212, 0.3106250934, 0.6296221591", \
                        "0.0145053322, 0.0419582252, 0.0908592810, 0.1622692535, 0.2809660321, 0.4629682378, 0.7785198318", \
                        "-0.0463022901, 0.0010670092, 0.0826547416, 0.2070623160, 0.3946052482, 0.6876580666, 1.135016687");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0039309181, 0.0066855577, 0.0151842585, 0.0371586244, 0.0954176555, 0.2520874581, 0.6690117747", \
                        "0.0064139127, 0.0086302892, 0.0150490616, 0.0368972745, 0.0961924435, 0.2512736261, 0.6697656728", \
                        "0.0106134834, 0.0145694214, 0.0210105322, 0.0377023629, 0.0934338503, 0.2543857732, 0.6669418666", \
                        "0.0186157236, 0.0242992195, 0.0350310671, 0.0519021711, 0.0967116752, 0.2460497409, 0.6763173810", \
                        "0.0337850092, 0.0424372210, 0.0584969265, 0.0857820201, 0.1294286608, 0.2516277050, 0.6547605304", \
                        "0.0639426010, 0.0775319093, 0.1012530933, 0.1424010714, 0.2111825493, 0.3223023305, 0.6620124840", \
                        "0.1236579922, 0.1463471326, 0.1832429241, 0.2439279053, 0.3471917249, 0.5187720754, 0.7974801828");
                }
            }
        }
    }
}
