// Every Liberty entry type and reported figure of every built (cell, corner),
// against an independent simulation (decks this test writes, with the kit's
// full .lib section at the corner's process, temperature and voltage, run by
// the reference module) or the specification's values. Tolerances are tight
// enough to catch a factor of 2, a swapped edge or sense, and min for max.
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
#include "support/built_set.h"

namespace fs = std::filesystem;
namespace ts = tockchar::testing_support;
namespace ref = tockchar::testing_support::reference;
using tockchar::liberty::Group;

namespace {

using State = std::map<std::string, bool>;

std::string num(double v) {
  char b[40];
  std::snprintf(b, sizeof b, "%.6g", v);
  return b;
}

// What the test's own deck measures for one built pair: for every input
// state, the output levels and the power drawn from VPWR and VPB (each state
// a circuit with its own supplies); for every input, the charge a 100 ps
// full-swing ramp draws over each edge with the output loaded by 1 fF and the
// other inputs held as the first arc from that input holds them. All in one
// transient.
struct OwnRuns {
  std::vector<std::string> inputs;
  std::vector<State> states;
  std::vector<std::map<std::string, double>> level;  // per state: output pin -> V
  std::vector<double> power_nw;                      // per state
  std::map<std::string, std::pair<double, double>> capacitance_pf;  // input -> (rise, fall)
};

OwnRuns own_runs(const ts::BuiltPair& pair, const Group& cell) {
  OwnRuns o;
  for (const Group* p : cell.children_of("pin"))
    if (p->simple("direction") == std::string("input")) o.inputs.push_back(p->args.at(0));
  const double v = pair.corner.voltage;
  const auto pins = ref::subckt_pins(pair.cell.netlist, pair.cell.name);
  // An instance line: each pin to node prefix+pin (lower case), supplies as given.
  auto instance = [&](const std::string& name, const std::string& prefix, const std::string& vpwr, const std::string& vpb) {
    std::string l = name;
    for (const auto& p : pins) {
      if (p == "VPWR") l += " " + vpwr;
      else if (p == "VPB") l += " " + vpb;
      else if (p == "VGND" || p == "VNB") l += " 0";
      else l += " " + prefix + p;
    }
    return l + " " + pair.cell.name + "\n";
  };
  std::string body = ".option gmin=1e-18\nvdd vdd 0 " + num(v) + "\n";
  std::vector<std::string> measures;
  for (size_t m = 0; m < (size_t{1} << o.inputs.size()); ++m) {
    State s;
    for (size_t k = 0; k < o.inputs.size(); ++k) s[o.inputs[k]] = ((m >> (o.inputs.size() - 1 - k)) & 1U) != 0;
    o.states.push_back(s);
    const std::string pre = "s" + std::to_string(m) + "_";
    body += "vp" + std::to_string(m) + " " + pre + "vpwr 0 " + num(v) + "\nvb" + std::to_string(m) + " " + pre + "vpb 0 " + num(v) + "\n";
    for (const auto& [pin, level] : s) body += "v" + pre + pin + " " + pre + pin + " 0 " + num(level ? v : 0.0) + "\n";
    body += instance("xs" + std::to_string(m), pre, pre + "vpwr", pre + "vpb");
    measures.push_back("ip" + std::to_string(m));
    body += ".measure tran ip" + std::to_string(m) + " AVG i(vp" + std::to_string(m) + ") FROM=5n TO=10n\n";
    measures.push_back("ib" + std::to_string(m));
    body += ".measure tran ib" + std::to_string(m) + " AVG i(vb" + std::to_string(m) + ") FROM=5n TO=10n\n";
    for (const auto& [out, f] : pair.cell.outputs) {
      measures.push_back("v" + std::to_string(m) + "_" + out);
      body += ".measure tran v" + std::to_string(m) + "_" + out + " AVG v(" + pre + out + ") FROM=5n TO=10n\n";
    }
  }
  const auto lib_arcs = [&] {
    std::vector<ts::LibraryArc> a;
    const Group* lib_cell = &cell;
    for (const Group* pin : lib_cell->children_of("pin"))
      for (const Group* t : pin->children_of("timing"))
        a.push_back({*t->simple("related_pin"), pin->args.at(0), *t->simple("timing_sense"), {}, {}});
    return a;
  }();
  for (size_t i = 0; i < o.inputs.size(); ++i) {
    const std::string& in = o.inputs[i];
    const ts::LibraryArc* arc = nullptr;
    for (const auto& a : lib_arcs)
      if (!arc && a.input == in) arc = &a;
    if (!arc) throw std::runtime_error(pair.library + ": input " + in + " has no timing group");
    const std::string pre = "c" + std::to_string(i) + "_";
    body += "vc" + std::to_string(i) + " " + pre + in + " 0 PWL(0 0 1n 0 1.1n " + num(v) + " 11n " + num(v) + " 11.1n 0)\n";
    for (const auto& [pin, level] : ts::side_inputs(pair.cell, *arc))
      body += "v" + pre + pin + " " + pre + pin + " 0 " + num(level ? v : 0.0) + "\n";
    body += instance("xc" + std::to_string(i), pre, "vdd", "vdd");
    for (const auto& [out, f] : pair.cell.outputs) body += "cl" + std::to_string(i) + "_" + out + " " + pre + out + " 0 1f\n";
    measures.push_back("qr" + std::to_string(i));
    body += ".measure tran qr" + std::to_string(i) + " INTEG i(vc" + std::to_string(i) + ") FROM=1n TO=11n\n";
    measures.push_back("qf" + std::to_string(i));
    body += ".measure tran qf" + std::to_string(i) + " INTEG i(vc" + std::to_string(i) + ") FROM=11n TO=21n\n";
  }
  body += ".tran 1p 21n 0 2p\n";
  const auto m = ref::run_measure_deck(pair.corner, pair.cell.netlist, body, measures,
                                       "independent entries of " + pair.cell.name);
  for (size_t k = 0; k < o.states.size(); ++k) {
    std::map<std::string, double> lv;
    for (const auto& [out, f] : pair.cell.outputs) lv[out] = m.at("v" + std::to_string(k) + "_" + out);
    o.level.push_back(lv);
    o.power_nw.push_back(-v * (m.at("ip" + std::to_string(k)) + m.at("ib" + std::to_string(k))) / 1e-9);
  }
  for (size_t i = 0; i < o.inputs.size(); ++i)
    o.capacitance_pf[o.inputs[i]] = {-m.at("qr" + std::to_string(i)) / v / 1e-12, m.at("qf" + std::to_string(i)) / v / 1e-12};
  return o;
}

// Runs `check` on every built pair that wrote a library, with its cell group
// and the test's own runs.
template <typename Check>
void for_each_built(Check check) {
  int n = 0;
  for (const auto& pair : ts::built_pairs()) {
    if (!fs::exists(pair.library)) {
      EXPECT_TRUE(ts::cell_left_out(pair.cell.name, pair.corner.name)) << pair.library << " is missing and not a listed miss";
      continue;
    }
    const auto lib = tockchar::liberty::read_liberty_file(pair.library);
    const Group* cell = lib.child("cell", pair.cell.name);
    ASSERT_TRUE(cell) << pair.library;
    check(pair, *cell, own_runs(pair, *cell));
    ++n;
  }
  EXPECT_GT(n, 0);
}

}  // namespace

TEST(IndependentEntries, PinCapacitanceAgreesWithTheTestsOwnChargeMeasurement) {
  for_each_built([](const ts::BuiltPair& pair, const Group& cell, const OwnRuns& own) {
    for (const auto& [in, c] : own.capacitance_pf) {
      const Group* pin = cell.child("pin", in);
      ASSERT_TRUE(pin) << pair.library << " " << in;
      EXPECT_NEAR(*pin->number("rise_capacitance"), c.first, 0.10 * c.first) << pair.library << " " << in;
      EXPECT_NEAR(*pin->number("fall_capacitance"), c.second, 0.10 * c.second) << pair.library << " " << in;
      EXPECT_NEAR(*pin->number("capacitance"), (c.first + c.second) / 2, 0.10 * (c.first + c.second) / 2) << pair.library;
    }
  });
}

TEST(IndependentEntries, FunctionAndSenseAgreeWithTheTestsOwnDcRuns) {
  for_each_built([](const ts::BuiltPair& pair, const Group& cell, const OwnRuns& own) {
    const double v = pair.corner.voltage;
    for (const Group* pin : cell.children_of("pin")) {
      if (pin->simple("direction") != std::string("output")) continue;
      const std::string out = pin->args.at(0);
      auto f = tockchar::liberty::BoolExpr::parse(*pin->simple("function"));
      std::map<State, bool> sim;
      for (size_t k = 0; k < own.states.size(); ++k) {
        const double y = own.level[k].at(out);
        ASSERT_TRUE(y > 0.9 * v || y < 0.1 * v) << pair.library << ": " << out << " settles at " << y << " V";
        sim[own.states[k]] = y > 0.9 * v;
        EXPECT_EQ(f.eval(own.states[k]), sim[own.states[k]]) << pair.library << " " << out;
      }
      for (const Group* t : pin->children_of("timing")) {
        ts::LibraryArc arc{*t->simple("related_pin"), out, *t->simple("timing_sense"), {}, {}};
        State lo = ts::side_inputs(pair.cell, arc), hi = lo;
        lo[arc.input] = false;
        hi[arc.input] = true;
        ASSERT_NE(sim.at(lo), sim.at(hi)) << pair.library << ": " << arc.input << " does not toggle " << out;
        EXPECT_EQ(arc.timing_sense, sim.at(hi) ? "positive_unate" : "negative_unate") << pair.library;
      }
    }
  });
}

// Where the kit has a table: the run either left leakage out and reported its
// median error (recomputed here from the test's own DC runs and the kit's
// values), or wrote it (then the written values are the test's own).
TEST(IndependentEntries, ReportedLeakageMedianAgreesWithTheTestsOwnDcRuns) {
  int judged = 0;
  for_each_built([&](const ts::BuiltPair& pair, const Group& cell, const OwnRuns& own) {
    const std::string kit_path = ts::kit_table_at(pair.corner);
    auto when_of = [&](const State& s) {
      std::string w;
      for (const auto& [pin, level] : s) w += (w.empty() ? "" : "&") + std::string(level ? "" : "!") + pin;
      return w;
    };
    bool listed = false;
    double reported = 0;
    for (const auto& l : ts::miss_lines()) {
      std::istringstream ls(l);
      std::string c, k, cls;
      double median = 0;
      if ((ls >> c >> k >> cls >> median) && c == pair.cell.name && cls == "leakage") listed = true, reported = median;
    }
    if (listed) {
      EXPECT_FALSE(cell.attribute("cell_leakage_power")) << pair.library << ": leakage listed as a miss but written";
    } else {
      ASSERT_TRUE(cell.attribute("cell_leakage_power")) << pair.library << ": leakage neither written nor listed as a miss";
      for (const Group* lp : cell.children_of("leakage_power"))
        for (size_t k = 0; k < own.states.size(); ++k)
          if (when_of(own.states[k]) == *lp->simple("when")) {
            EXPECT_NEAR(*lp->number("value"), own.power_nw[k], 0.10 * own.power_nw[k]) << pair.library;
          }
    }
    if (kit_path.empty() || !listed) return;
    const auto kit = tockchar::liberty::read_liberty_file(kit_path);
    const Group* twin = kit.child("cell", pair.cell.twin);
    ASSERT_TRUE(twin);
    std::map<std::string, double> kv;
    for (const Group* lp : twin->children_of("leakage_power")) kv[*lp->simple("when")] = *lp->number("value");
    std::vector<double> errs;
    double mean = 0;
    for (size_t k = 0; k < own.states.size(); ++k) {
      errs.push_back(tockchar::check::relative_error(own.power_nw[k], kv.at(when_of(own.states[k]))));
      mean += own.power_nw[k] / static_cast<double>(own.states.size());
    }
    errs.push_back(tockchar::check::relative_error(mean, *twin->number("cell_leakage_power")));
    EXPECT_NEAR(reported, tockchar::check::median(errs), 0.02) << "reported leakage median against the test's own";
    ++judged;
  });
  EXPECT_GT(judged, 0) << "no built pair where the kit has a table and leakage is a listed miss";
}

// The specification's values, typed here on purpose: 1 ns, 1 pF, thresholds
// 50 %, slews 20 % to 80 %, derate 1; and the twin's grid and limits.
TEST(IndependentEntries, HeaderHoldsTheSpecificationsValuesAndTheTwinsGrid) {
  for (const auto& pair : ts::built_pairs()) {
    if (!fs::exists(pair.library)) continue;
    const auto ours = tockchar::liberty::read_liberty_file(pair.library);
    EXPECT_EQ(*ours.simple("time_unit"), "1ns");
    EXPECT_DOUBLE_EQ(std::stod(ours.attribute("capacitive_load_unit")->values.at(0).text), 1.0);
    EXPECT_EQ(ours.attribute("capacitive_load_unit")->values.at(1).text, "pf");
    EXPECT_DOUBLE_EQ(*ours.number("slew_derate_from_library"), 1.0);
    for (const char* a : {"input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                          "output_threshold_pct_fall"})
      EXPECT_DOUBLE_EQ(*ours.number(a), 50.0) << a;
    EXPECT_DOUBLE_EQ(*ours.number("slew_lower_threshold_pct_rise"), 20.0);
    EXPECT_DOUBLE_EQ(*ours.number("slew_lower_threshold_pct_fall"), 20.0);
    EXPECT_DOUBLE_EQ(*ours.number("slew_upper_threshold_pct_rise"), 80.0);
    EXPECT_DOUBLE_EQ(*ours.number("slew_upper_threshold_pct_fall"), 80.0);
    const auto head = tockchar::liberty::read_liberty_file(ts::pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/" +
                                                           pair.header + ".lib");
    const Group* twin = head.child("cell", pair.cell.twin);
    ASSERT_TRUE(twin);
    for (const auto& arc : ts::library_arcs(ours, pair.cell.name)) {
      const Group* kt = twin->child("pin", arc.output)->child("timing")->child("cell_fall");
      ASSERT_TRUE(kt);
      EXPECT_EQ(arc.index_1, tockchar::liberty::parse_number_list(kt->attribute("index_1")->values.front().text));
      EXPECT_EQ(arc.index_2, tockchar::liberty::parse_number_list(kt->attribute("index_2")->values.front().text));
    }
  }
}
