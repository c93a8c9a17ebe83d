// A made-up master-slave flip-flop's CellData for the Liberty tests: every
// number is invented by the test (no table of any shipped library), every
// value differs from every other, and each constraint table has its own axes
// of unequal lengths (8x9, 7x6, 6x8, 9x5), so that an axis or a row written or
// read in the wrong place shows.
#pragma once

#include <string>
#include <vector>

#include "liberty/library_builder.h"
#include "support/test_support.h"

namespace tockchar::testing_support {

// values[i][j] = base + a i + b j + c i j on the given axes.
inline fit::Table2 made_up_table(const std::vector<double>& index_1, const std::vector<double>& index_2, double base,
                                 double a, double b, double c) {
  fit::Table2 t{index_1, index_2, {}};
  for (size_t i = 0; i < index_1.size(); ++i) {
    std::vector<double> row;
    for (size_t j = 0; j < index_2.size(); ++j)
      row.push_back(base + a * static_cast<double>(i) + b * static_cast<double>(j) +
                    c * static_cast<double>(i) * static_cast<double>(j));
    t.values.push_back(row);
  }
  return t;
}

// Cell `name`: inputs CLK (clock) and D, output Q = IQ, ff ("IQ","IQ_N")
// clocked on CLK with next state D. D holds setup_rising (values 0.11..0.23
// and 0.31..0.42) and hold_rising (negative: -0.51.. and -0.71..) on
// vio_3_3_1; CLK holds min_pulse_width (0.2.. high, 0.35.. low) on
// constraint_3_0_1; Q's rising_edge non_unate arc from CLK on del_1_7_7.
inline liberty::CellData made_up_dff(const std::string& name) {
  liberty::CellData c;
  c.name = name;
  c.area = 20.0192;
  c.ff = liberty::FlipFlopData{"IQ", "IQ_N", "CLK", "D"};

  liberty::InputPinData clk;
  clk.name = "CLK";
  clk.rise_capacitance = 0.001811;
  clk.fall_capacitance = 0.001743;
  clk.max_transition = 1.51;
  clk.clock = true;
  clk.power = liberty::InputPowerData{"power_inputs_1", {0.01, 0.05, 0.2, 0.8, 1.5}, {0.0121, 0.0127, 0.0133, 0.0141, 0.0152},
                                      {0.0093, 0.0096, 0.0101, 0.0108, 0.0117}};
  liberty::PulseWidthData mpw;
  mpw.related_pin = "CLK";
  mpw.related_output_pin = "Q";
  mpw.template_name = "constraint_3_0_1";
  mpw.violation_delay_degrade_pct = 10.5;
  mpw.index_1 = {0.01, 0.09, 0.4, 0.95, 1.5};
  mpw.rise_constraint = {0.2013, 0.2147, 0.2391, 0.2719, 0.3064};
  mpw.fall_constraint = {0.3521, 0.3588, 0.3702, 0.3877, 0.4093};
  clk.min_pulse_width = mpw;

  liberty::InputPinData d;
  d.name = "D";
  d.rise_capacitance = 0.001691;
  d.fall_capacitance = 0.001627;
  d.max_transition = 1.49;
  d.power = liberty::InputPowerData{"power_inputs_1", {0.01, 0.07, 0.3, 1.5}, {0.0043, 0.0046, 0.0051, 0.0059},
                                    {-0.0017, -0.0015, -0.0012, -0.0008}};
  liberty::ConstraintData setup;
  setup.related_pin = "CLK";
  setup.timing_type = "setup_rising";
  setup.template_name = "vio_3_3_1";
  setup.violation_delay_degrade_pct = 10.5;
  setup.rise_constraint = made_up_table({0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1.0, 1.5},
                                        {0.011, 0.025, 0.05, 0.09, 0.16, 0.3, 0.55, 0.9, 1.45}, 0.11, 0.0123, 0.00317,
                                        0.000071);
  setup.fall_constraint = made_up_table({0.012, 0.04, 0.11, 0.25, 0.5, 0.9, 1.48}, {0.013, 0.06, 0.2, 0.45, 0.8, 1.47},
                                        0.31, 0.0111, 0.00419, 0.000083);
  liberty::ConstraintData hold;
  hold.related_pin = "CLK";
  hold.timing_type = "hold_rising";
  hold.template_name = "vio_3_3_1";
  hold.violation_delay_degrade_pct = 10.5;
  hold.rise_constraint = made_up_table({0.02, 0.08, 0.21, 0.45, 0.9, 1.5}, {0.01, 0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.5},
                                       -0.51, 0.0097, -0.00231, 0.000059);
  hold.fall_constraint = made_up_table({0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.0, 1.5}, {0.015, 0.1, 0.4, 0.9, 1.5},
                                       -0.71, 0.0089, 0.00273, -0.000047);
  d.constraints = {setup, hold};
  c.inputs = {clk, d};

  liberty::OutputPinData q;
  q.name = "Q";
  q.function = "IQ";
  q.max_capacitance = 0.1306;
  q.max_transition = 1.502;
  liberty::TimingArcData a;
  a.related_pin = "CLK";
  a.timing_sense = "non_unate";
  a.timing_type = "rising_edge";
  a.template_name = "del_1_7_7";
  a.cell_rise = small_table(0.281, 0.0031);
  a.cell_fall = small_table(0.263, 0.0029);
  a.rise_transition = small_table(0.0417, 0.0061);
  a.fall_transition = small_table(0.0353, 0.0043);
  q.arcs.push_back(a);
  liberty::InternalPowerData p;
  p.related_pin = "CLK";
  p.template_name = "power_outputs_1";
  p.rise_power = small_table(0.0171, 0.0007);
  p.fall_power = small_table(0.0149, 0.0005);
  q.power.push_back(p);
  c.outputs = {q};

  c.leakage = {{"CLK&D&!Q", 0.01012}, {"!CLK&!D&!Q", 0.00934}, {"CLK&!D&Q", 0.01175}, {"!CLK&D&Q", 0.00892},
               {"!CLK&D&!Q", 0.01063}, {"CLK&!D&!Q", 0.00987}, {"CLK&D&Q", 0.01218}, {"!CLK&!D&Q", 0.00851}};
  return c;
}

}  // namespace tockchar::testing_support
