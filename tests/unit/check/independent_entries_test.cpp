// Every Liberty entry type and reported figure of the main job, against an
// independent simulation (decks this test writes, with the kit's full .lib
// section) or the specification's values. Tolerances are tight enough to
// catch a factor of 2, a swapped edge or sense, and min for max.
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <sstream>

#include "check/kit_median.h"
#include "check/stats.h"
#include "liberty/function.h"
#include "liberty/reader.h"
#include "support/gate_support.h"
#include "support/reference_spice.h"

namespace fs = std::filesystem;
namespace ts = tockchar::testing_support;
using tockchar::liberty::Group;

namespace {

Group kit_library() { return tockchar::liberty::read_liberty_file(ts::kit_hd_liberty_path()); }

// The main job's corner, from the corner file by the reference's own reader;
// each deck goes through the reference module (its own ngspice launch, output
// reading and cache), never the product's job pool or measure parser.
std::map<std::string, double> run_deck(const std::string& name, const std::string& body, const std::vector<std::string>& measures) {
  namespace ref = ts::reference;
  const auto corner = ref::find_corner(ref::read_corner_file(ts::repo_path("corners/corners.txt")), "tt_025C_1v80");
  return ref::run_measure_deck(corner, ts::repo_path("cells/inv_1.spice"), body, measures, name);
}

// DC state: supply currents and the output level with input A at `a` volts.
std::map<std::string, double> dc_state(double a) {
  char body[1024];
  std::snprintf(body, sizeof body,
                ".option gmin=1e-18\nvp vdd 0 1.8\nvb vb 0 1.8\nva a 0 %.3f\nx0 a 0 0 vb vdd y inv_1\n.tran 0.1n 10n\n"
                ".measure tran ip AVG i(vp) FROM=5n TO=10n\n.measure tran ib AVG i(vb) FROM=5n TO=10n\n"
                ".measure tran vy AVG v(y) FROM=5n TO=10n\n",
                a);
  return run_deck(a > 0.9 ? "independent_dc_a1" : "independent_dc_a0", body, {"ip", "ib", "vy"});
}

const Group& main_cell(const Group& lib) {
  const Group* c = lib.child("cell", "inv_1");
  if (!c) throw std::runtime_error("main library has no inv_1");
  return *c;
}

}  // namespace

TEST(IndependentEntries, PinCapacitanceAgreesWithTheTestsOwnChargeMeasurement) {
  auto lib = tockchar::liberty::read_liberty_file(ts::main_library());
  const Group* pin = main_cell(lib).child("pin", "A");
  ASSERT_TRUE(pin);
  // Own method: a 100 ps full-swing ramp into A, Y loaded by 1 fF; the charge
  // the source gives over each edge until the cell settles, over 1.8 V.
  const std::string body =
      "vp vdd 0 1.8\nva a 0 PWL(0 0 1n 0 1.1n 1.8 11n 1.8 11.1n 0)\nx0 a 0 0 vdd vdd y inv_1\ncl y 0 1f\n"
      ".tran 1p 21n 0 2p\n.measure tran qr INTEG i(va) FROM=1n TO=11n\n.measure tran qf INTEG i(va) FROM=11n TO=21n\n";
  auto m = run_deck("independent_pin_cap", body, {"qr", "qf"});
  const double c_rise = -m.at("qr") / 1.8 / 1e-12, c_fall = m.at("qf") / 1.8 / 1e-12;  // pF
  EXPECT_NEAR(*pin->number("rise_capacitance"), c_rise, 0.10 * c_rise);
  EXPECT_NEAR(*pin->number("fall_capacitance"), c_fall, 0.10 * c_fall);
  EXPECT_NEAR(*pin->number("capacitance"), (c_rise + c_fall) / 2, 0.10 * (c_rise + c_fall) / 2);
}

TEST(IndependentEntries, FunctionAndSenseAgreeWithTheTestsOwnDcRuns) {
  auto lib = tockchar::liberty::read_liberty_file(ts::main_library());
  const Group* y = main_cell(lib).child("pin", "Y");
  ASSERT_TRUE(y);
  auto f = tockchar::liberty::BoolExpr::parse(*y->simple("function"));
  const double y0 = dc_state(0.0).at("vy"), y1 = dc_state(1.8).at("vy");
  EXPECT_EQ(f.eval({{"A", false}}), y0 > 0.9);
  EXPECT_EQ(f.eval({{"A", true}}), y1 > 0.9);
  const std::string sense = y1 < y0 ? "negative_unate" : "positive_unate";
  EXPECT_EQ(*y->child("timing")->simple("timing_sense"), sense);
}

TEST(IndependentEntries, ReportedLeakageMedianAgreesWithTheTestsOwnDcRuns) {
  // The main job left leakage out and reported its median error in misses.txt;
  // recompute that figure from the test's own DC runs and the kit's values.
  auto s0 = dc_state(0.0), s1 = dc_state(1.8);
  const double p0 = -1.8 * (s0.at("ip") + s0.at("ib")) / 1e-9, p1 = -1.8 * (s1.at("ip") + s1.at("ib")) / 1e-9;  // nW
  auto kit = kit_library();
  const Group* twin = kit.child("cell", "sky130_fd_sc_hd__inv_1");
  ASSERT_TRUE(twin);
  std::map<std::string, double> kv;
  for (const Group* lp : twin->children_of("leakage_power")) kv[*lp->simple("when")] = *lp->number("value");
  std::vector<double> errs{tockchar::check::relative_error(p0, kv.at("!A")), tockchar::check::relative_error(p1, kv.at("A")),
                           tockchar::check::relative_error((p0 + p1) / 2, *twin->number("cell_leakage_power"))};
  const double own = tockchar::check::median(errs);
  std::istringstream in(ts::read_text(ts::out_lib_dir() + "/misses.txt"));
  std::string line;
  bool found = false;
  while (std::getline(in, line)) {
    std::istringstream ls(line);
    std::string cell, corner, cls;
    double median = 0;
    if (line.empty() || line[0] == '#' || !(ls >> cell >> corner >> cls >> median)) continue;
    if (cell == "inv_1" && cls == "leakage") {
      found = true;
      EXPECT_NEAR(median, own, 0.02) << "reported leakage median against the test's own";
    }
  }
  // The main job either reported leakage as a miss or wrote it: then the written values must be the test's own.
  if (!found) {
    auto lib = tockchar::liberty::read_liberty_file(ts::main_library());
    const Group& c = main_cell(lib);
    ASSERT_TRUE(c.attribute("cell_leakage_power")) << "leakage neither written nor listed as a miss";
    for (const Group* lp : c.children_of("leakage_power")) {
      const double own_p = *lp->simple("when") == "A" ? p1 : p0;
      EXPECT_NEAR(*lp->number("value"), own_p, 0.10 * own_p) << *lp->simple("when");
    }
  }
}

TEST(IndependentEntries, HeaderEqualsTheKitHeaderForEveryCopiedAttribute) {
  auto ours = tockchar::liberty::read_liberty_file(ts::main_library());
  auto kit = kit_library();
  for (const char* name : {"delay_model", "time_unit", "voltage_unit", "leakage_power_unit", "current_unit",
                           "pulling_resistance_unit", "capacitive_load_unit", "default_max_transition",
                           "input_threshold_pct_fall", "input_threshold_pct_rise", "output_threshold_pct_fall",
                           "output_threshold_pct_rise", "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
                           "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_derate_from_library",
                           "nom_process"}) {
    const auto* a = ours.attribute(name);
    const auto* b = kit.attribute(name);
    ASSERT_TRUE(a && b) << name;
    ASSERT_EQ(a->values.size(), b->values.size()) << name;
    for (size_t k = 0; k < a->values.size(); ++k) EXPECT_EQ(a->values[k].text, b->values[k].text) << name;
  }
  const Group* oc = ours.child("operating_conditions", "tt_025C_1v80");
  ASSERT_TRUE(oc);
  EXPECT_DOUBLE_EQ(*oc->number("voltage"), 1.8);
  EXPECT_DOUBLE_EQ(*oc->number("temperature"), 25.0);
  // The specification's values, typed here on purpose.
  EXPECT_EQ(*ours.simple("time_unit"), "1ns");
  EXPECT_DOUBLE_EQ(*ours.number("slew_derate_from_library"), 1.0);
  EXPECT_DOUBLE_EQ(*ours.number("input_threshold_pct_rise"), 50.0);
  EXPECT_DOUBLE_EQ(*ours.number("slew_lower_threshold_pct_rise"), 20.0);
  EXPECT_DOUBLE_EQ(*ours.number("slew_upper_threshold_pct_fall"), 80.0);
}

TEST(IndependentEntries, LimitsAndGridEqualTheTwins) {
  auto ours = tockchar::liberty::read_liberty_file(ts::main_library());
  auto kit = kit_library();
  const Group& c = main_cell(ours);
  const Group* twin = kit.child("cell", "sky130_fd_sc_hd__inv_1");
  ASSERT_TRUE(twin);
  EXPECT_NEAR(*c.child("pin", "A")->number("max_transition"), *twin->child("pin", "A")->number("max_transition"), 1e-9);
  EXPECT_NEAR(*c.child("pin", "Y")->number("max_capacitance"), *twin->child("pin", "Y")->number("max_capacitance"), 1e-6);
  const Group* ot = c.child("pin", "Y")->child("timing")->child("cell_fall");
  const Group* kt = twin->child("pin", "Y")->child("timing")->child("cell_fall");
  for (const char* idx : {"index_1", "index_2"}) {
    auto a = tockchar::liberty::parse_number_list(ot->attribute(idx)->values.front().text);
    auto b = tockchar::liberty::parse_number_list(kt->attribute(idx)->values.front().text);
    ASSERT_EQ(a.size(), b.size());
    for (size_t k = 0; k < a.size(); ++k) EXPECT_NEAR(a[k], b[k], 1e-9) << idx;
  }
  EXPECT_NEAR(*c.number("area"), 1.38 * 2.72, 1e-6);
}
