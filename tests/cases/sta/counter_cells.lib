/* tockchar test library: five combinational cells (three inverters, nand2,
   nor2) and a rising-edge D flip-flop (dff), named as the release's cells, for
   the Yosys and OpenSTA counter gates. The combinational cells are those of
   six_cells.lib (tests/cases/sta); the dff has the structure the product
   writes: an ff group, clock : "true" on CLK with min_pulse_width on the
   constraint_3_0_1 template, setup_rising and hold_rising on D with
   rise_constraint and fall_constraint on the vio_3_3_1 template, and a
   rising_edge non_unate CLK -> Q arc. Every table value is made up for the
   tests (plausible in size and trend, none from a shipped library); each
   table carries its own index. Areas equal the twins' LEF sizes
   (dff: sky130_fd_sc_hd__dfxtp_1). No buffer cell. Units: ns, pF, V, mA, nW,
   kohm. */
library (tockchar_test_counter) {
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
  lu_table_template (vio_3_3_1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  lu_table_template (constraint_3_0_1) {
    variable_1 : related_pin_transition;
    index_1 ("1, 2, 3");
  }
  cell (inv_1) {
    area : 3.7536;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0018;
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
          values ("0.0321, 0.0707, 0.2590", \
                  "0.0514, 0.0910, 0.2804", \
                  "0.1251, 0.1658, 0.3563");
        }
        rise_transition (del_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.05");
          values ("0.0299, 0.0930, 0.4057", \
                  "0.0388, 0.1026, 0.4160", \
                  "0.0725, 0.1370, 0.4511");
        }
        cell_fall (del_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.05");
          values ("0.0262, 0.0583, 0.2152", \
                  "0.0436, 0.0766, 0.2344", \
                  "0.1105, 0.1444, 0.3031");
        }
        fall_transition (del_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.05");
          values ("0.0236, 0.0740, 0.3241", \
                  "0.0307, 0.0816, 0.3322", \
                  "0.0576, 0.1090, 0.3601");
        }
      }
    }
  }
  cell (inv_2) {
    area : 3.7536;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0022;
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
          values ("0.0246, 0.0459, 0.1478", \
                  "0.0422, 0.0646, 0.1676", \
                  "0.1093, 0.1328, 0.2369");
        }
        rise_transition (del_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.05");
          values ("0.0206, 0.0549, 0.2236", \
                  "0.0288, 0.0638, 0.2332", \
                  "0.0595, 0.0952, 0.2653");
        }
        cell_fall (del_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.05");
          values ("0.0201, 0.0378, 0.1227", \
                  "0.0360, 0.0546, 0.1404", \
                  "0.0969, 0.1164, 0.2031");
        }
        fall_transition (del_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.05");
          values ("0.0162, 0.0436, 0.1785", \
                  "0.0227, 0.0506, 0.1860", \
                  "0.0472, 0.0756, 0.2115");
        }
      }
    }
  }
  cell (inv_4) {
    area : 6.2560;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0026;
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
          values ("0.0206, 0.0333, 0.0919", \
                  "0.0366, 0.0503, 0.1101", \
                  "0.0971, 0.1119, 0.1728");
        }
        rise_transition (del_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.05");
          values ("0.0158, 0.0357, 0.1324", \
                  "0.0233, 0.0439, 0.1413", \
                  "0.0510, 0.0723, 0.1704");
        }
        cell_fall (del_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.05");
          values ("0.0168, 0.0273, 0.0762", \
                  "0.0312, 0.0426, 0.0924", \
                  "0.0861, 0.0984, 0.1491");
        }
        fall_transition (del_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.05");
          values ("0.0124, 0.0283, 0.1056", \
                  "0.0183, 0.0347, 0.1125", \
                  "0.0404, 0.0573, 0.1356");
        }
      }
    }
  }
  cell (nand2) {
    area : 3.7536;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0030;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0031;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "(!A) | (!B)";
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
          values ("0.0422, 0.0856, 0.2979", \
                  "0.0648, 0.1092, 0.3226", \
                  "0.1517, 0.1972, 0.4117");
        }
        rise_transition (del_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.05");
          values ("0.0377, 0.1089, 0.4616", \
                  "0.0482, 0.1200, 0.4734", \
                  "0.0879, 0.1604, 0.5145");
        }
        cell_fall (del_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.05");
          values ("0.0342, 0.0703, 0.2472", \
                  "0.0546, 0.0916, 0.2694", \
                  "0.1335, 0.1714, 0.3501");
        }
        fall_transition (del_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.05");
          values ("0.0298, 0.0866, 0.3687", \
                  "0.0381, 0.0954, 0.3780", \
                  "0.0698, 0.1276, 0.4107");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.05");
          values ("0.0474, 0.0908, 0.3031", \
                  "0.0700, 0.1144, 0.3278", \
                  "0.1569, 0.2024, 0.4169");
        }
        rise_transition (del_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.05");
          values ("0.0413, 0.1125, 0.4652", \
                  "0.0518, 0.1236, 0.4770", \
                  "0.0915, 0.1640, 0.5181");
        }
        cell_fall (del_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.05");
          values ("0.0382, 0.0743, 0.2512", \
                  "0.0586, 0.0956, 0.2734", \
                  "0.1375, 0.1754, 0.3541");
        }
        fall_transition (del_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.05");
          values ("0.0326, 0.0894, 0.3715", \
                  "0.0409, 0.0982, 0.3808", \
                  "0.0726, 0.1304, 0.4135");
        }
      }
    }
  }
  cell (nor2) {
    area : 3.7536;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0034;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0035;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "(!A&!B)";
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
          values ("0.0557, 0.1172, 0.4208", \
                  "0.0815, 0.1442, 0.4488", \
                  "0.1816, 0.2454, 0.5511");
        }
        rise_transition (del_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.05");
          values ("0.0512, 0.1528, 0.6574", \
                  "0.0632, 0.1654, 0.6708", \
                  "0.1089, 0.2118, 0.7179");
        }
        cell_fall (del_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.05");
          values ("0.0450, 0.0963, 0.3492", \
                  "0.0684, 0.1206, 0.3744", \
                  "0.1593, 0.2124, 0.4671");
        }
        fall_transition (del_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.05");
          values ("0.0405, 0.1216, 0.5253", \
                  "0.0500, 0.1316, 0.5358", \
                  "0.0865, 0.1686, 0.5733");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.05");
          values ("0.0609, 0.1224, 0.4260", \
                  "0.0867, 0.1494, 0.4540", \
                  "0.1868, 0.2506, 0.5563");
        }
        rise_transition (del_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.05");
          values ("0.0549, 0.1564, 0.6611", \
                  "0.0668, 0.1690, 0.6744", \
                  "0.1125, 0.2154, 0.7215");
        }
        cell_fall (del_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.05");
          values ("0.0490, 0.1003, 0.3532", \
                  "0.0724, 0.1246, 0.3784", \
                  "0.1633, 0.2164, 0.4711");
        }
        fall_transition (del_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.05");
          values ("0.0433, 0.1244, 0.5281", \
                  "0.0528, 0.1344, 0.5386", \
                  "0.0893, 0.1714, 0.5761");
        }
      }
    }
  }
  cell (dff) {
    area : 20.0192;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pin (CLK) {
      direction : input;
      clock : "true";
      capacitance : 0.0017;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "CLK";
        related_output_pin : "Q";
        timing_type : min_pulse_width;
        violation_delay_degrade_pct : 10.0;
        rise_constraint (constraint_3_0_1) {
          index_1 ("0.05, 0.4, 1.2");
          values ("0.214, 0.362, 0.738");
        }
        fall_constraint (constraint_3_0_1) {
          index_1 ("0.05, 0.4, 1.2");
          values ("0.173, 0.309, 0.687");
        }
      }
    }
    pin (D) {
      direction : input;
      clock : "false";
      capacitance : 0.0018;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        violation_delay_degrade_pct : 10.0;
        rise_constraint (vio_3_3_1) {
          index_1 ("0.05, 0.4, 1.2");
          index_2 ("0.05, 0.4, 1.2");
          values ("0.082, 0.171, 0.352", \
                  "0.061, 0.148, 0.327", \
                  "0.024, 0.109, 0.286");
        }
        fall_constraint (vio_3_3_1) {
          index_1 ("0.05, 0.4, 1.2");
          index_2 ("0.05, 0.4, 1.2");
          values ("0.136, 0.244, 0.468", \
                  "0.112, 0.219, 0.441", \
                  "0.071, 0.176, 0.395");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        violation_delay_degrade_pct : 10.0;
        rise_constraint (vio_3_3_1) {
          index_1 ("0.05, 0.4, 1.2");
          index_2 ("0.05, 0.4, 1.2");
          values ("-0.047, -0.112, -0.251", \
                  "-0.026, -0.089, -0.226", \
                  "0.013, -0.051, -0.184");
        }
        fall_constraint (vio_3_3_1) {
          index_1 ("0.05, 0.4, 1.2");
          index_2 ("0.05, 0.4, 1.2");
          values ("-0.068, -0.139, -0.297", \
                  "-0.044, -0.115, -0.270", \
                  "-0.006, -0.074, -0.228");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.15;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (del_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.05");
          values ("0.268, 0.309, 0.497", \
                  "0.281, 0.322, 0.511", \
                  "0.327, 0.369, 0.559");
        }
        rise_transition (del_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.05");
          values ("0.032, 0.079, 0.318", \
                  "0.034, 0.081, 0.319", \
                  "0.041, 0.087, 0.324");
        }
        cell_fall (del_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.05");
          values ("0.297, 0.329, 0.461", \
                  "0.311, 0.343, 0.476", \
                  "0.358, 0.391, 0.524");
        }
        fall_transition (del_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.05");
          values ("0.029, 0.061, 0.213", \
                  "0.031, 0.062, 0.214", \
                  "0.037, 0.068, 0.219");
        }
      }
    }
  }
}
