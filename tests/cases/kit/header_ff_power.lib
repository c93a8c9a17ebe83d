/* A small library for KitHeader's energy unit and power grids
   (tests/unit/kit/kit_header_test.cpp): the header attributes KitHeader::read
   takes, with capacitive_load_unit in femtofarads, and hand-written cells:
     tc_power  input A with internal power, input B without, output Y with
               an internal_power group whose fall_power comes before its
               rise_power (as the kit writes them), on two-axis indexes
               that differ from each other;
     tc_quiet  an output pin without internal power;
     tc_no_i2  an output rise_power without index_2. */
library ("tockchar_test_ff_power") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit(1.0000000000, "ff");
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_temperature : 25.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    cell ("tc_power") {
        pin ("A") {
            direction : "input";
            internal_power () {
                fall_power ("in_fall_tmpl") {
                    index_1("0.0200000000, 0.3000000000");
                    values("4.1000000000, 4.2000000000");
                }
                rise_power ("in_rise_tmpl") {
                    index_1("0.0100000000, 0.2000000000, 1.2000000000");
                    values("-3.9000000000, -3.8000000000, -3.7000000000");
                }
            }
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A&!B)";
            internal_power () {
                fall_power ("out_fall_tmpl") {
                    index_1("0.0300000000, 0.4000000000");
                    index_2("5.0000000000, 50.000000000");
                    values("-1.0000000000, -2.0000000000", "-3.0000000000, -4.0000000000");
                }
                related_pin : "A";
                rise_power ("out_rise_tmpl") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.5000000000, 9.5000000000, 181.00000000, 250.00000000");
                    values("1.0, 2.0, 3.0, 4.0", "5.0, 6.0, 7.0, 8.0", "9.0, 10.0, 11.0, 12.0");
                }
            }
        }
    }
    cell ("tc_quiet") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(A)";
        }
    }
    cell ("tc_no_i2") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(A)";
            internal_power () {
                related_pin : "A";
                rise_power ("out_rise_tmpl") {
                    index_1("0.0100000000, 0.1000000000");
                    values("1.0, 2.0");
                }
            }
        }
    }
}
