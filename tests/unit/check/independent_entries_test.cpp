// Every Liberty entry type and reported figure of every built (cell, corner),
// against an independent simulation (decks this test writes, with the kit's
// full .lib section at the corner's process, temperature and voltage, run by
// the reference module) or the specification's values. Tolerances are tight
// enough to catch a factor of 2, a swapped edge or sense, and min for max.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <set>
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

// "A&!B" (any order, blanks allowed) -> {A: 1, B: 0}; throws on anything else.
State state_of_when(const std::string& when) {
  State s;
  std::string cur;
  auto take = [&] {
    if (cur.empty()) throw std::runtime_error("garbled when \"" + when + "\"");
    const bool neg = cur[0] == '!';
    const std::string pin = neg ? cur.substr(1) : cur;
    if (pin.empty() || s.count(pin)) throw std::runtime_error("garbled when \"" + when + "\"");
    s[pin] = !neg;
    cur.clear();
  };
  for (char c : when) {
    if (c == ' ') continue;
    if (c == '&') take();
    else cur += c;
  }
  take();
  return s;
}

std::string when_of(const State& s) {
  std::string w;
  for (const auto& [pin, level] : s) w += (w.empty() ? "" : "&") + std::string(level ? "" : "!") + pin;
  return w;
}

// Leakage's tolerance here, nW: 10 % of the reference or 20 fW. The floor is
// the reference's own error: it solves at gmin 1e-15 S, which adds about
// 1.8 fA a shunted junction at 1.8 V. Measured with ngspice's .dc on the
// same circuit: nand2 at ss_n40C_1v80, state !A&!B, reads 21.4 fW at gmin
// 1e-15 and 18.1 fW at 1e-18; in the run judged when this was written, the
// states of 20 to 105 fW sat 3 to 13 fW under the reference (inv_4 at
// ff_n40C_1v80, !A: 91.2 against 104.2 fW; 12 to 15 % of the reference).
double leakage_tolerance(double reference_nw) { return std::max(0.10 * std::fabs(reference_nw), 2e-5); }

// Internal power's tolerance here, pJ: 10 % of the reference or 1 fJ.
double power_tolerance(double reference_pj) { return std::max(0.10 * std::fabs(reference_pj), 0.001); }

std::string at(const ts::GridPoint& p) {
  char b[64];
  std::snprintf(b, sizeof b, " at %.4g ns, %.4g pF", p.slew, p.load);
  return b;
}

// The reference's delays and slews, by the output's edge, against a timing
// group's tables read bilinearly.
std::vector<tockchar::check::UnseenPoint> delay_points(const std::vector<ref::ArcPoint>& r, const std::vector<ts::GridPoint>& pts,
                                                       const std::map<std::string, ts::WrittenTable>& tables) {
  std::vector<tockchar::check::UnseenPoint> out;
  for (size_t k = 0; k < pts.size(); ++k) {
    const auto& a = r.at(k);
    const bool inv = a.output_falls_on_input_rise;
    const std::pair<const char*, double> values[] = {{"cell_rise", inv ? a.delay_in_fall : a.delay_in_rise},
                                                     {"rise_transition", inv ? a.slew_in_fall : a.slew_in_rise},
                                                     {"cell_fall", inv ? a.delay_in_rise : a.delay_in_fall},
                                                     {"fall_transition", inv ? a.slew_in_rise : a.slew_in_fall}};
    for (const auto& [table, spice] : values)
      out.push_back({table, pts[k].slew, pts[k].load, spice, ts::bilinear_at(tables.at(table), pts[k].slew, pts[k].load)});
  }
  return out;
}

// Runs `check` on every built pair that wrote a library, with its cell group
// and the test's own runs. Here and in every test below a flop (a cell with
// an ff token) is left out, said on stdout (ts::combinational_pairs): these
// are combinational decks; the sequential gates judge a flop.
template <typename Check>
void for_each_built(Check check) {
  int n = 0;
  for (const auto& pair : ts::combinational_pairs("independent entries")) {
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

// The reference's leakage (reference::simulate_leakage: its own DC deck per
// state, gmin 1e-15) against each written leakage_power, by its `when`, and
// cell_leakage_power against the reference's mean, within 10 % of the
// reference or 20 fW (leakage_tolerance). A factor of 2 misses wherever the
// reference is above 40 fW; a written max or min of the states in place of
// the mean misses too wherever the states spread by more than the tolerance
// on each side of the mean, which the test requires (so min for max is
// decided). A pair whose leakage is a listed miss must not write it (the
// next test judges its reported median).
TEST(IndependentEntries, LeakageInEachStateAgreesWithTheReference) {
  int judged = 0;
  for (const auto& pair : ts::combinational_pairs("independent entries")) {
    if (!fs::exists(pair.library)) {
      EXPECT_TRUE(ts::cell_left_out(pair.cell.name, pair.corner.name)) << pair.library << " is missing and not a listed miss";
      continue;
    }
    const auto lib = tockchar::liberty::read_liberty_file(pair.library);
    const Group* cell = lib.child("cell", pair.cell.name);
    ASSERT_TRUE(cell) << pair.library;
    const auto written = cell->children_of("leakage_power");
    if (ts::class_listed(pair.cell.name, "leakage")) {
      EXPECT_FALSE(cell->attribute("cell_leakage_power")) << pair.library << ": leakage listed as a miss but written";
      EXPECT_TRUE(written.empty()) << pair.library << ": leakage listed as a miss but written";
      std::printf("%s at %s: leakage left out (listed in misses.txt)\n", pair.cell.name.c_str(), pair.corner.name.c_str());
      continue;
    }
    const double nw = ts::leakage_unit_watts(lib) / 1e-9;  // library leakage unit -> nW
    const auto r = ref::simulate_leakage(pair.corner, pair.cell);
    ASSERT_EQ(written.size(), r.states.size()) << pair.library << ": one leakage_power a state";
    std::set<State> seen;
    double lo = 1e300, hi = -1e300;
    for (const auto& s : r.states) {
      const State state = state_of_when(s.when);
      const Group* w = nullptr;
      for (const Group* lp : written)
        if (lp->simple("when") && state_of_when(*lp->simple("when")) == state) w = lp;
      ASSERT_TRUE(w) << pair.library << ": no leakage_power when " << s.when;
      seen.insert(state);
      const double value = *w->number("value") * nw;
      EXPECT_NEAR(value, s.power, leakage_tolerance(s.power)) << pair.library << " when " << s.when;
      std::printf("%s at %s: leakage when %-8s written %.5g nW, reference %.5g nW (%+.1f%%)\n", pair.cell.name.c_str(),
                  pair.corner.name.c_str(), s.when.c_str(), value, s.power, 100 * (value - s.power) / s.power);
      lo = std::min(lo, s.power), hi = std::max(hi, s.power);
    }
    EXPECT_EQ(seen.size(), r.states.size()) << pair.library;
    ASSERT_TRUE(cell->number("cell_leakage_power")) << pair.library;
    const double mean = *cell->number("cell_leakage_power") * nw;
    EXPECT_NEAR(mean, r.mean, leakage_tolerance(r.mean)) << pair.library << ": cell_leakage_power";
    std::printf("%s at %s: cell_leakage_power written %.5g nW, reference mean %.5g nW (%+.1f%%); states %.5g to %.5g nW\n",
                pair.cell.name.c_str(), pair.corner.name.c_str(), mean, r.mean, 100 * (mean - r.mean) / r.mean, lo, hi);
    EXPECT_GT(hi - r.mean, leakage_tolerance(r.mean)) << pair.library << ": the greatest state cannot be told from the mean";
    EXPECT_GT(r.mean - lo, leakage_tolerance(r.mean)) << pair.library << ": the least state cannot be told from the mean";
    ++judged;
  }
  EXPECT_GT(judged, 0) << "no written leakage to judge";
}

// Where the kit has a table: the run either listed leakage as a miss, and its
// reported median error must be the test's own (the reference's states and
// mean against the kit's values, within 2 points), or it wrote leakage, and
// the test's own median must then meet the leakage class's limit within
// those 2 points (so the run did not fail to list a miss). The limit is the
// specification's 25 % through check::class_limit (leakage's one wider bound).
TEST(IndependentEntries, ReportedLeakageMedianAgreesWithTheReference) {
  const double kLimit = tockchar::check::class_limit("leakage", 0.25);
  int judged = 0;
  for (const auto& pair : ts::combinational_pairs("independent entries")) {
    const std::string kit_path = ts::kit_table_at(pair.corner);
    if (kit_path.empty()) continue;
    bool listed = false;
    double reported = 0;
    for (const auto& l : ts::miss_lines()) {
      std::istringstream ls(l);
      std::string c, k, cls;
      double median = 0;
      if ((ls >> c >> k >> cls >> median) && c == pair.cell.name && k == pair.corner.name && cls == "leakage")
        listed = true, reported = median;
    }
    const auto kit = tockchar::liberty::read_liberty_file(kit_path);
    const Group* twin = kit.child("cell", pair.cell.twin);
    ASSERT_TRUE(twin) << kit_path << " has no " << pair.cell.twin;
    const double nw = ts::leakage_unit_watts(kit) / 1e-9;
    const auto r = ref::simulate_leakage(pair.corner, pair.cell);
    std::vector<double> errs;
    for (const auto& s : r.states) {
      const Group* k = nullptr;
      for (const Group* lp : twin->children_of("leakage_power"))
        if (lp->simple("when") && state_of_when(*lp->simple("when")) == state_of_when(s.when)) k = lp;
      ASSERT_TRUE(k) << pair.cell.twin << " has no leakage_power when " << s.when;
      errs.push_back(tockchar::check::relative_error(s.power, *k->number("value") * nw));
    }
    ASSERT_TRUE(twin->number("cell_leakage_power"));
    errs.push_back(tockchar::check::relative_error(r.mean, *twin->number("cell_leakage_power") * nw));
    const double own = tockchar::check::median(errs);
    std::printf("%s at %s: leakage kit median, the reference's own %.1f%%; %s\n", pair.cell.name.c_str(),
                pair.corner.name.c_str(), 100 * own,
                listed ? ("listed as a miss, reported " + std::to_string(100 * reported) + "%").c_str() : "written (not listed)");
    if (listed) {
      EXPECT_NEAR(reported, own, 0.02) << pair.cell.name << ": reported leakage median against the reference's own";
    } else {
      EXPECT_LE(own, kLimit + 0.02) << pair.cell.name << ": the reference's leakage misses the kit median, but the run did not list it";
    }
    ++judged;
  }
  EXPECT_GT(judged, 0) << "no built pair where the kit has a table";
}

// Internal power at points the fit never saw (the unseen gate's points:
// unseen_grid_points and box_points of the table's axes, so the reference
// cache serves both): the reference's arc_power (at each timing group's side
// state, the mean over a pin's two groups) against the written rise_power and
// fall_power read bilinearly, each within 10 % of the reference or 1 fJ. At
// the heaviest load judged the test requires the check to decide: each
// edge's reference more than twice its tolerance off zero (so a factor of 2,
// or of 1/2, misses) and the two edges further apart than their two
// tolerances (so rise_power and fall_power swapped miss); there the
// reference's rise_power must be positive (about +1/2 C V^2) and fall_power
// negative (about -1/2 C V^2), and so the written ones.
TEST(IndependentEntries, InternalPowerOnEachEdgeAgreesWithTheReference) {
  int judged = 0;
  for (const auto& pair : ts::combinational_pairs("independent entries")) {
    if (!fs::exists(pair.library)) {
      EXPECT_TRUE(ts::cell_left_out(pair.cell.name, pair.corner.name)) << pair.library << " is missing and not a listed miss";
      continue;
    }
    const auto lib = tockchar::liberty::read_liberty_file(pair.library);
    ASSERT_NEAR(ts::energy_unit_joules(lib), 1e-12, 1e-18) << pair.library << ": the reference's energies are pJ";
    const auto arcs = ts::library_arcs(lib, pair.cell.name);
    const auto groups = ts::output_power_groups(lib, pair.cell.name);
    if (groups.empty()) {
      EXPECT_TRUE(ts::class_listed(pair.cell.name, "rise_power") || ts::class_listed(pair.cell.name, "fall_power"))
          << pair.library << ": no output internal_power and no listed miss";
      continue;
    }
    for (const auto& g : groups) {
      auto pts = ts::unseen_grid_points(g.rise.index_1, g.rise.index_2);
      for (const auto& b : ts::box_points(g.rise.index_1, g.rise.index_2)) pts.push_back(b);
      const auto r = ts::reference_output_power(pair, arcs, g.output, g.related_pin, pts);
      const std::string where = pair.library + " " + g.related_pin + " -> " + g.output;
      double worst_rise = 0, worst_fall = 0;
      size_t h = 0;
      for (size_t k = 0; k < pts.size(); ++k) {
        const double wr = ts::bilinear_at(g.rise, pts[k].slew, pts[k].load);
        const double wf = ts::bilinear_at(g.fall, pts[k].slew, pts[k].load);
        EXPECT_NEAR(wr, r[k].rise_power, power_tolerance(r[k].rise_power)) << where << " rise_power" << at(pts[k]);
        EXPECT_NEAR(wf, r[k].fall_power, power_tolerance(r[k].fall_power)) << where << " fall_power" << at(pts[k]);
        worst_rise = std::max(worst_rise, std::fabs(wr - r[k].rise_power) / power_tolerance(r[k].rise_power));
        worst_fall = std::max(worst_fall, std::fabs(wf - r[k].fall_power) / power_tolerance(r[k].fall_power));
        if (pts[k].load > pts[h].load) h = k;
      }
      const auto& rh = r[h];
      const double wr = ts::bilinear_at(g.rise, pts[h].slew, pts[h].load), wf = ts::bilinear_at(g.fall, pts[h].slew, pts[h].load);
      EXPECT_GT(std::fabs(rh.rise_power), 2 * power_tolerance(rh.rise_power)) << where << ": a factor of 2 is not decided";
      EXPECT_GT(std::fabs(rh.fall_power), 2 * power_tolerance(rh.fall_power)) << where << ": a factor of 2 is not decided";
      EXPECT_GT(std::fabs(rh.rise_power - rh.fall_power), power_tolerance(rh.rise_power) + power_tolerance(rh.fall_power))
          << where << ": swapped edges are not decided";
      EXPECT_GT(rh.rise_power, 0) << where;
      EXPECT_LT(rh.fall_power, 0) << where;
      EXPECT_GT(wr, 0) << where;
      EXPECT_LT(wf, 0) << where;
      std::printf("%s at %s %s -> %s: at %.4g ns, %.4g pF (1/2 C V^2 = %.2f fJ): rise_power written %.2f fJ, reference %.2f fJ; "
                  "fall_power written %.2f fJ, reference %.2f fJ; worst over %zu points: rise %.0f%%, fall %.0f%% of 10 %% or 1 fJ\n",
                  pair.cell.name.c_str(), pair.corner.name.c_str(), g.related_pin.c_str(), g.output.c_str(), pts[h].slew,
                  pts[h].load, 1000 * rh.half_cv2, 1000 * wr, 1000 * rh.rise_power, 1000 * wf, 1000 * rh.fall_power, pts.size(),
                  100 * worst_rise, 100 * worst_fall);
      ++judged;
    }
  }
  EXPECT_GT(judged, 0) << "no output internal power to judge";
}

// Input-pin power at unseen_slews of its axis: the reference's
// input_pin_power (raw E of the toggle in the first side state that holds
// every output) against the written rise_power and fall_power read
// linearly, each within 10 % of the reference or 1 fJ. Required to decide:
// at some slew the two edges are further apart than their two tolerances
// (so rise_power and fall_power swapped miss), and on the pin's larger edge
// the reference is more than its tolerance off zero (so the value doubled
// misses there). Halved, an energy under 2 fJ stays within the 1 fJ floor
// (nor2's B: about 1.2 fJ), and a tighter floor would be tighter than the
// specification's bound: the test prints, for each edge, whether a factor
// of 2 and of 1/2 would miss. A pin the convention gives no input-pin power
// (no side state holds every output) must have none.
TEST(IndependentEntries, InputPinPowerAgreesWithTheReference) {
  int judged = 0;
  for (const auto& pair : ts::combinational_pairs("independent entries")) {
    if (!fs::exists(pair.library)) {
      EXPECT_TRUE(ts::cell_left_out(pair.cell.name, pair.corner.name)) << pair.library << " is missing and not a listed miss";
      continue;
    }
    const auto lib = tockchar::liberty::read_liberty_file(pair.library);
    ASSERT_NEAR(ts::energy_unit_joules(lib), 1e-12, 1e-18) << pair.library;
    const auto inputs = ts::input_power_groups(lib, pair.cell.name);
    for (const auto& pin : ref::input_pins(pair.cell)) {
      const ts::InputPower* w = nullptr;
      for (const auto& ip : inputs)
        if (ip.input == pin) w = &ip;
      const bool defined = ref::input_pin_side_state(pair.cell, pin).has_value();
      if (!defined) {
        EXPECT_FALSE(w) << pair.library << ": input-pin power on " << pin << ", which no side state defines";
        continue;
      }
      if (!w) {
        EXPECT_TRUE(ts::class_listed(pair.cell.name, "input_pin_power")) << pair.library << ": no input-pin power on " << pin;
        continue;
      }
      const auto slews = ts::unseen_slews(w->rise.index_1);
      const auto r = ref::input_pin_power(pair.corner, pair.cell, pin, slews);
      const std::string where = pair.library + " input " + pin;
      size_t hr = 0, hf = 0;
      bool apart = false;
      double worst_rise = 0, worst_fall = 0;
      for (size_t k = 0; k < slews.size(); ++k) {
        const double wr = ts::linear_at(w->rise, slews[k]), wf = ts::linear_at(w->fall, slews[k]);
        EXPECT_NEAR(wr, r[k].energy_rise, power_tolerance(r[k].energy_rise)) << where << " rise_power at " << slews[k] << " ns";
        EXPECT_NEAR(wf, r[k].energy_fall, power_tolerance(r[k].energy_fall)) << where << " fall_power at " << slews[k] << " ns";
        worst_rise = std::max(worst_rise, std::fabs(wr - r[k].energy_rise) / power_tolerance(r[k].energy_rise));
        worst_fall = std::max(worst_fall, std::fabs(wf - r[k].energy_fall) / power_tolerance(r[k].energy_fall));
        if (std::fabs(r[k].energy_rise) > std::fabs(r[hr].energy_rise)) hr = k;
        if (std::fabs(r[k].energy_fall) > std::fabs(r[hf].energy_fall)) hf = k;
        apart = apart || std::fabs(r[k].energy_rise - r[k].energy_fall) >
                             power_tolerance(r[k].energy_rise) + power_tolerance(r[k].energy_fall);
      }
      const double er = r[hr].energy_rise, ef = r[hf].energy_fall;
      const double larger = std::max(std::fabs(er), std::fabs(ef));
      EXPECT_GT(larger, power_tolerance(larger)) << where << ": a factor of 2 is not decided on either edge";
      EXPECT_TRUE(apart) << where << ": swapped edges are not decided";
      auto decided = [](double e) {
        return std::string(std::fabs(e) > power_tolerance(e) ? "x2 decided" : "x2 NOT decided") + ", " +
               (std::fabs(e) > 2 * power_tolerance(e) ? "x1/2 decided" : "x1/2 NOT decided");
      };
      std::printf("%s at %s input %s: rise_power written %.3f fJ, reference %.3f fJ at %.4g ns (%s); fall_power written %.3f fJ, "
                  "reference %.3f fJ at %.4g ns (%s); worst over %zu slews: rise %.0f%%, fall %.0f%% of 10 %% or 1 fJ\n",
                  pair.cell.name.c_str(), pair.corner.name.c_str(), pin.c_str(), 1000 * ts::linear_at(w->rise, slews[hr]),
                  1000 * er, slews[hr], decided(er).c_str(), 1000 * ts::linear_at(w->fall, slews[hf]), 1000 * ef, slews[hf],
                  decided(ef).c_str(), slews.size(), 100 * worst_rise, 100 * worst_fall);
      ++judged;
    }
  }
  EXPECT_GT(judged, 0) << "no input-pin power to judge";
}

// A related pin with two timing groups to one output (found from the
// library: mux2's S has a positive_unate and a negative_unate one): at the
// delay gate's 8 fixed unseen points, the reference (simulate_arc) at each group's
// own side state (side_inputs: the last state in which the output follows
// the pin with the group's sense) must match the group's four tables (read
// bilinearly, judged by check::judge_unseen with the delay bounds), and the
// reference at the OTHER group's side state must not (at least one table
// type misses), so side states swapped between the groups are caught. Run on
// the written library, and where the run left the cell out, on its
// out/lib/left_out/ library: the left-out library is judged so that the S
// groups are still checked.
TEST(IndependentEntries, EachPinWithTwoTimingGroupsMatchesItsOwnSideStateAndNotTheOthers) {
  int judged = 0;
  for (const auto& pair : ts::combinational_pairs("independent entries")) {
    std::string path = pair.library;
    if (!fs::exists(path)) {
      ASSERT_TRUE(ts::cell_left_out(pair.cell.name, pair.corner.name)) << pair.library << " is missing and not a listed miss";
      path = ts::left_out_library(pair);
      ASSERT_TRUE(fs::exists(path)) << path << ": a left-out cell without its left-out library";
    }
    const auto lib = tockchar::liberty::read_liberty_file(path);
    ASSERT_EQ(*lib.simple("time_unit"), "1ns") << path;
    const Group* cell = lib.child("cell", pair.cell.name);
    ASSERT_TRUE(cell) << path;
    const auto arcs = ts::library_arcs(lib, pair.cell.name);
    for (size_t a = 0; a < arcs.size(); ++a) {
      std::vector<size_t> same;
      for (size_t b = 0; b < arcs.size(); ++b)
        if (arcs[b].input == arcs[a].input && arcs[b].output == arcs[a].output) same.push_back(b);
      ASSERT_LE(same.size(), 2u) << path << ": more than two timing groups " << arcs[a].input << " -> " << arcs[a].output;
      if (same.size() != 2) continue;
      const auto& own = arcs[a];
      const auto& other = arcs[same[0] == a ? same[1] : same[0]];
      ASSERT_NE(own.timing_sense, other.timing_sense) << path << ": two groups of one sense";
      const auto side_own = ts::side_inputs(pair.cell, own), side_other = ts::side_inputs(pair.cell, other);
      EXPECT_NE(side_own, side_other) << path;
      // The group's tables, found by its related pin and sense.
      const Group* timing = nullptr;
      for (const Group* t : cell->child("pin", own.output)->children_of("timing"))
        if (t->simple("related_pin") == own.input && t->simple("timing_sense") == own.timing_sense) timing = t;
      ASSERT_TRUE(timing) << path;
      std::map<std::string, ts::WrittenTable> tables;
      for (const auto& tn : tockchar::check::unseen_tables()) {
        const Group* tg = timing->child(tn);
        ASSERT_TRUE(tg) << path << ": " << own.input << " -> " << own.output << " " << own.timing_sense << " lacks " << tn;
        tables[tn] = ts::written_table(lib, *tg, path);
      }
      // The delay gate's 8 fixed unseen points (not its box): a match and a
      // mismatch of a side state show at every point, and the runs stay short.
      const auto pts = ts::unseen_grid_points(own.index_1, own.index_2);
      std::vector<ref::Point> rp;
      for (const auto& p : pts) rp.push_back({p.slew, p.load});
      const auto at_own = delay_points(ref::simulate_arc(pair.corner, pair.cell, {own.input, own.output, side_own}, rp), pts, tables);
      const auto at_other =
          delay_points(ref::simulate_arc(pair.corner, pair.cell, {own.input, own.output, side_other}, rp), pts, tables);
      const auto v_own = tockchar::check::judge_unseen(at_own, 1e-9);
      const auto v_other = tockchar::check::judge_unseen(at_other, 1e-9);
      const std::string where = path + " " + own.input + " -> " + own.output + " " + own.timing_sense;
      EXPECT_TRUE(v_own.passed) << where << ": its tables do not match the reference at its own side state " << when_of(side_own);
      EXPECT_FALSE(v_other.passed) << where << ": its tables match the reference at the other group's side state "
                                   << when_of(side_other) << " too, so a swap would pass";
      std::printf("%s at %s%s %s -> %s %s: own side %s, other side %s; worst of bound per table, own / other:",
                  pair.cell.name.c_str(), pair.corner.name.c_str(), path == pair.library ? "" : " (left-out library)",
                  own.input.c_str(), own.output.c_str(), own.timing_sense.c_str(), when_of(side_own).c_str(),
                  when_of(side_other).c_str());
      for (size_t c = 0; c < v_own.classes.size(); ++c)
        std::printf(" %s %.0f%% / %.0f%%", v_own.classes[c].table.c_str(), 100 * v_own.classes[c].worst_ratio,
                    100 * v_other.classes[c].worst_ratio);
      std::printf("\n");
      ++judged;
    }
  }
  EXPECT_GT(judged, 0) << "no related pin with two timing groups in any built library";
}

// The specification's values, typed here on purpose: 1 ns, 1 pF, thresholds
// 50 %, slews 20 % to 80 %, derate 1; and the twin's grid and limits.
TEST(IndependentEntries, HeaderHoldsTheSpecificationsValuesAndTheTwinsGrid) {
  int judged = 0;
  for (const auto& pair : ts::combinational_pairs("independent entries")) {
    if (!fs::exists(pair.library)) {
      EXPECT_TRUE(ts::cell_left_out(pair.cell.name, pair.corner.name)) << pair.library << " is missing and not a listed miss";
      continue;
    }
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
    ++judged;
  }
  EXPECT_GT(judged, 0) << "no written library to judge";
}
