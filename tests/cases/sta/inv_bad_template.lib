/* tockchar test library, faulty variant of inv_good.lib: cell_fall names the
   table template del_4x4, which the library never defines (OpenSTA warns).
   The rest is inv_good.lib unchanged, whose notes follow.

   tockchar test library: one inverter with small NLDM tables whose corners
   are all distinct, so the test can check a bilinear look-up off the grid.
   Tables are 3x3: ABC (inside Yosys) derives its gate delay from the first
   and second-to-last load points and divides by zero on a 2-point index.
   Units: ns, pF, V, mA, nW, kohm. Written by the project for the unit tests. */
library (tockchar_test_inv) {
  delay_model : table_lookup;
  technology (cmos);
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.8;
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0.0);
  voltage_map (VPB, 1.8);
  voltage_map (VNB, 0.0);
  default_max_transition : 1.5;
  default_fanout_load : 1.0;
  default_inout_pin_cap : 0.0;
  default_input_pin_cap : 0.0;
  default_output_pin_cap : 0.0;
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 1.0;
  operating_conditions (tt_025C_1v80) {
    process : 1.0;
    temperature : 25.0;
    voltage : 1.8;
  }
  default_operating_conditions : tt_025C_1v80;
  lu_table_template (del_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.8");
    index_2 ("0.002, 0.01, 0.05");
  }
  cell (inv_1) {
    area : 3.7536;
    cell_leakage_power : 0.05;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pg_pin (VPB) {
      voltage_name : VPB;
      pg_type : nwell;
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0023;
      rise_capacitance : 0.0024;
      fall_capacitance : 0.0022;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.2;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.05");
          values ("0.021, 0.048, 0.172", \
                  "0.035, 0.062, 0.189", \
                  "0.071, 0.103, 0.241");
        }
        rise_transition (del_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.05");
          values ("0.018, 0.061, 0.274", \
                  "0.034, 0.072, 0.281", \
                  "0.095, 0.131, 0.317");
        }
        cell_fall (del_4x4) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.05");
          values ("0.016, 0.033, 0.109", \
                  "0.029, 0.047, 0.126", \
                  "0.058, 0.081, 0.167");
        }
        fall_transition (del_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.05");
          values ("0.012, 0.037, 0.158", \
                  "0.027, 0.049, 0.166", \
                  "0.071, 0.093, 0.203");
        }
      }
    }
  }
}
