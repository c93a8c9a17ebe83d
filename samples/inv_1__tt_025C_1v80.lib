/* tockchar: cell inv_1 at corner tt_025C_1v80; header from the kit's sky130_fd_sc_hd Liberty for this corner, every table from tockchar's ngspice runs */
library ("tockchar__inv_1__tt_025C_1v80") {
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
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    default_operating_conditions : "tt_025C_1v80";
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VNB", 0.0000000000);
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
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
            capacitance : 0.0020570000;
            rise_capacitance : 0.0020585111;
            fall_capacitance : 0.0020554889;
            max_transition : 1.500000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            max_capacitance : 0.1812840000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0171039298, 0.0242789079, 0.0418313055, 0.0864931076, 0.2038758245, 0.5165126104, 1.351008092", \
                        "0.0231363589, 0.0295243372, 0.0469654076, 0.0919631539, 0.2096533088, 0.5224616596, 1.357007675", \
                        "0.0355727620, 0.0437726679, 0.0603391777, 0.1050548212, 0.2232866120, 0.5362846505, 1.371044504", \
                        "0.0548162841, 0.0689909034, 0.0932845667, 0.1369524710, 0.2547386642, 0.5684662920, 1.403222928", \
                        "0.0865933785, 0.1089661941, 0.1496786469, 0.2139617925, 0.3286626422, 0.6422614286, 1.477796060", \
                        "0.1415777592, 0.1759548463, 0.2400060574, 0.3479321998, 0.5098171981, 0.8130606976, 1.650177988", \
                        "0.2463864187, 0.2953719841, 0.3913710496, 0.5592423935, 0.8314643168, 1.228021135, 2.041242625");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0113007621, 0.0201903740, 0.0434539143, 0.1059271261, 0.2727543734, 0.7181097714, 1.907457495", \
                        "0.0114830108, 0.0198622526, 0.0435766474, 0.1060157228, 0.2726849377, 0.7181678853, 1.907411522", \
                        "0.0183269207, 0.0235371137, 0.0430477191, 0.1059170642, 0.2729092680, 0.7179974611, 1.907572732", \
                        "0.0296947437, 0.0386025418, 0.0538129073, 0.1046365111, 0.2728828500, 0.7182531281, 1.907167859", \
                        "0.0488360644, 0.0632562320, 0.0885404790, 0.1294497988, 0.2682344533, 0.7196557667, 1.907440598", \
                        "0.0802913381, 0.1040916890, 0.1458547510, 0.2113599013, 0.3195234730, 0.7051300301, 1.911282524", \
                        "0.1350206524, 0.1696827681, 0.2370486020, 0.3473696316, 0.5082374526, 0.8003397821, 1.885830949");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0104265529, 0.0133100729, 0.0208540767, 0.0402193842, 0.0913170094, 0.2277349474, 0.5918519340", \
                        "0.0140936110, 0.0181425944, 0.0256855655, 0.0449437319, 0.0962832198, 0.2325969520, 0.5968064153", \
                        "0.0183122777, 0.0249623825, 0.0367380326, 0.0566692546, 0.1074005356, 0.2442286923, 0.6081393330", \
                        "0.0220757500, 0.0324913634, 0.0514635531, 0.0828843161, 0.1345995105, 0.2701152768, 0.6350147800", \
                        "0.0207317491, 0.0372815065, 0.0673496198, 0.1179165546, 0.1972878914, 0.3317701370, 0.6949973587", \
                        "0.0025754644, 0.0290586564, 0.0779331088, 0.1572124068, 0.2857839772, 0.4823608771, 0.8354948413", \
                        "-0.0611071330, -0.0207811870, 0.0530194672, 0.1814473059, 0.3828519394, 0.7023859324, 1.184805477");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0044012883, 0.0077800939, 0.0174895288, 0.0426151675, 0.1096952120, 0.2891669967, 0.7680886135", \
                        "0.0074656327, 0.0096757302, 0.0173566679, 0.0425639318, 0.1099118720, 0.2890169278, 0.7682161607", \
                        "0.0123580168, 0.0165119157, 0.0231146651, 0.0426841036, 0.1093901245, 0.2895306001, 0.7678094766", \
                        "0.0206477373, 0.0268871082, 0.0386075926, 0.0569263314, 0.1088434564, 0.2888685777, 0.7686685308", \
                        "0.0361352146, 0.0462237226, 0.0638813525, 0.0943665589, 0.1411082240, 0.2844471624, 0.7691951601", \
                        "0.0649227935, 0.0809785451, 0.1091629622, 0.1552823649, 0.2316438962, 0.3514864104, 0.7523242233", \
                        "0.1195962682, 0.1443174072, 0.1889251358, 0.2618071791, 0.3783808845, 0.5643750115, 0.8829080961");
                }
            }
        }
    }
}
