// Unit tests of the sequential reference (support/reference_sequential.*),
// not gates: its bisection on planted probes, its probe reading on planted
// measures, an ideal flip-flop whose answers are known (tests/cases/reference/
// ideal_flop.spice), a flop that never switches (an error, never a value),
// and the kit's own sky130_fd_sc_hd__dfxtp_1 devices as a plain netlist
// against the kit's tables (the figures the plain netlist is expected to
// reach: CLK->Q 25-50 % fast, setup within about 60 ps).
#include <gtest/gtest.h>

#include <chrono>
#include <cmath>
#include <cstdio>
#include <string>

#include "liberty/reader.h"
#include "support/reference_sequential.h"
#include "support/test_support.h"

namespace ts = tockchar::testing_support;
namespace ref = tockchar::testing_support::reference;
using ref::ConstraintKind;

namespace {

ref::Corner tt_corner() { return {"tt_025C_1v80", "sky130A", "tt", 1.8, 25}; }

ref::Flop flop_of(const std::string& netlist, const std::string& cell) {
  ref::Flop f;
  f.corner = tt_corner();
  f.netlist = netlist;
  f.cell = cell;
  f.th = ref::read_seq_thresholds(ts::kit_hd_liberty_path());
  return f;
}

ref::Flop ideal_flop() { return flop_of(ts::repo_path("tests/cases/reference/ideal_flop.spice"), "ideal_flop"); }

// A probe batch that passes at x >= threshold[k].
ref::ProbeBatch step_probe(std::vector<double> thresholds, int* calls = nullptr) {
  return [thresholds, calls](const std::vector<std::pair<size_t, double>>& req) {
    if (calls) ++*calls;
    std::vector<bool> out;
    for (const auto& [k, x] : req) out.push_back(x >= thresholds.at(k));
    return out;
  };
}

}  // namespace

// ---- the bisection ----

TEST(SequentialBisection, FindsTheLeastPassingOffsetWithinATenthOfAPicosecondFromEitherSide) {
  for (double start : {0.0, 0.9, -0.7}) {
    ref::SearchSpec s;
    s.what = "planted";
    s.start = start;
    const auto r = ref::bisect_all({s}, step_probe({0.1234567}));
    ASSERT_EQ(r.size(), 1u);
    EXPECT_GE(r[0].value, 0.1234567) << start;
    EXPECT_LE(r[0].value - 0.1234567, 1e-4) << start;
    EXPECT_LT(r[0].fail, 0.1234567) << start;
    EXPECT_LE(r[0].value - r[0].fail, 1e-4) << start;
    EXPECT_LT(r[0].probes, 30) << start;
  }
}

TEST(SequentialBisection, SearchesSideBySideKeepTheirOwnAnswersInEitherOrderOneBatchARound) {
  for (const auto& th : {std::vector<double>{-0.3, 0.45}, std::vector<double>{0.45, -0.3}}) {
    ref::SearchSpec a, b;
    a.what = "a";
    b.what = "b";
    int calls = 0;
    const auto r = ref::bisect_all({a, b}, step_probe(th, &calls));
    for (size_t k = 0; k < 2; ++k) {
      EXPECT_GE(r[k].value, th[k]);
      EXPECT_LE(r[k].value - th[k], 1e-4);
    }
    EXPECT_EQ(calls, std::max(r[0].probes, r[1].probes));
  }
}

TEST(SequentialBisection, ANeverPassingProbeIsAnErrorNamingThePointNeverAValue) {
  ref::SearchSpec s;
  s.what = "setup at (clock 0.3, D 0.7)";
  try {
    ref::bisect_all({s}, [](const std::vector<std::pair<size_t, double>>& req) { return std::vector<bool>(req.size(), false); });
    FAIL() << "no error";
  } catch (const std::runtime_error& e) {
    EXPECT_NE(std::string(e.what()).find("setup at (clock 0.3, D 0.7)"), std::string::npos) << e.what();
    EXPECT_NE(std::string(e.what()).find("no bracket"), std::string::npos) << e.what();
  }
}

TEST(SequentialBisection, ANeverFailingProbeIsAnError) {
  ref::SearchSpec s;
  s.what = "hold";
  EXPECT_THROW(
      ref::bisect_all({s}, [](const std::vector<std::pair<size_t, double>>& req) { return std::vector<bool>(req.size(), true); }),
      std::runtime_error);
}

TEST(SequentialBisection, APassingFloorIsTheValueAndAFailingOneSearchesUpward) {
  ref::SearchSpec s;
  s.what = "pulse";
  s.floor = true;
  s.start = 0.2;
  auto r = ref::bisect_all({s}, step_probe({0.1}));
  EXPECT_TRUE(r[0].at_floor);
  EXPECT_EQ(r[0].value, 0.2);
  EXPECT_EQ(r[0].probes, 1);
  r = ref::bisect_all({s}, step_probe({0.33}));
  EXPECT_FALSE(r[0].at_floor);
  EXPECT_GE(r[0].value, 0.33);
  EXPECT_LE(r[0].value - 0.33, 1e-4);
}

TEST(SequentialBisection, ABisectionThatDoesNotCloseWithinItsCountIsAnError) {
  ref::SearchSpec s;
  s.what = "slow";
  s.max_bisections = 3;
  EXPECT_THROW(ref::bisect_all({s}, step_probe({0.123})), std::runtime_error);
  s.max_bisections = 40;
  EXPECT_NO_THROW(ref::bisect_all({s}, step_probe({0.123})));
}

// ---- the probe reading ----

TEST(SequentialProbeReading, PassNeedsTheNewValueAtTheDeadlineAndAtTheEndAndAWrongOldStateThrows) {
  REQUIRE_KIT();
  const auto f = ideal_flop();
  ref::ConstraintSetup setup;
  setup.load = 0.0005;
  setup.delay_d_slew = 0.01;
  const ref::ConstraintPoint rise{ConstraintKind::setup_rise, 0.1, 0.1};
  const auto deck = ref::probe_deck(f, setup, {{rise, 0.05, 0.1}});
  auto m = [](double pre, double dl, double end) {
    return std::map<std::string, double>{{"pre_0", pre}, {"dl_0", dl}, {"end_0", end}};
  };
  EXPECT_TRUE(ref::probe_outcomes(deck, m(0.0, 1.0, 1.7)).at(0));
  EXPECT_FALSE(ref::probe_outcomes(deck, m(0.0, 0.8, 1.7)).at(0));   // late at the deadline
  EXPECT_FALSE(ref::probe_outcomes(deck, m(0.0, 1.0, 1.6)).at(0));   // not beyond 90 % at the end
  EXPECT_THROW(ref::probe_outcomes(deck, m(1.8, 1.8, 1.8)), std::runtime_error);  // Q was not 0
  EXPECT_THROW(ref::probe_outcomes(deck, {{"pre_0", 0.0}, {"dl_0", 1.0}}), std::runtime_error);  // a measure missing
  // Q falling: the mirror.
  const ref::ConstraintPoint fall{ConstraintKind::setup_fall, 0.1, 0.1};
  const auto fdeck = ref::probe_deck(f, setup, {{fall, 0.05, 0.1}});
  EXPECT_TRUE(ref::probe_outcomes(fdeck, m(1.8, 0.8, 0.1)).at(0));
  EXPECT_FALSE(ref::probe_outcomes(fdeck, m(1.8, 1.0, 0.1)).at(0));
  EXPECT_FALSE(ref::probe_outcomes(fdeck, m(1.8, 0.8, 0.2)).at(0));
}

// ---- an ideal flop: known answers ----

TEST(SequentialReferenceIdealFlop, ClkToQIsTheBridgesDelayAndItsTransitionTheOutputRamp) {
  REQUIRE_KIT();
  const auto r = ref::clk_to_q(ideal_flop(), {{0.1, 0.001}, {1.0, 0.01}}, 0.01);
  for (const auto& x : r) {
    std::printf("ideal flop: cell_rise %.4f cell_fall %.4f rise_transition %.4f fall_transition %.4f ns\n", x.cell_rise,
                x.cell_fall, x.rise_transition, x.fall_transition);
    EXPECT_NEAR(x.rise_transition, 0.024, 0.001);
    EXPECT_NEAR(x.fall_transition, 0.024, 0.001);
    EXPECT_NEAR(x.cell_rise, x.cell_fall, 0.002);
    EXPECT_GT(x.cell_rise, 0.05);
    EXPECT_LT(x.cell_rise, 0.1);
  }
  // The clock's slew does not move an ideal flop's CLK->Q (50 % to 50 %).
  EXPECT_NEAR(r[0].cell_rise, r[1].cell_rise, 0.002);
}

TEST(SequentialReferenceIdealFlop, SetupAndHoldAreZeroAndEachPulseWidthIsTheRamp) {
  REQUIRE_KIT();
  const auto f = ideal_flop();
  ref::ConstraintSetup setup;
  setup.load = 0.0005;
  setup.delay_d_slew = 0.01;
  std::vector<ref::ConstraintPoint> pts;
  for (auto k : {ConstraintKind::setup_rise, ConstraintKind::setup_fall, ConstraintKind::hold_rise,
                 ConstraintKind::hold_fall})
    pts.push_back({k, 0.2, 0.5});
  for (auto k : {ConstraintKind::pulse_high, ConstraintKind::pulse_low}) pts.push_back({k, 0.3, 0, true});
  const auto r = ref::constraints(f, setup, pts);
  for (const auto& x : r) {
    std::printf("ideal flop: %-32s %9.5f ns, %d probes\n", ref::kind_name(x.point.kind), x.value, x.search.probes);
    if (x.point.kind == ConstraintKind::pulse_high || x.point.kind == ConstraintKind::pulse_low) {
      EXPECT_TRUE(x.search.at_floor);
      EXPECT_NEAR(x.value, 0.3 / 0.6, 1e-9);  // one full-swing ramp at 20-80 %, derate 1
    } else {
      // Zero, to the probes' 2 ps maximum step (the bridges see a crossing at
      // a time point).
      EXPECT_NEAR(x.value, 0.0, 0.0021) << ref::kind_name(x.point.kind);
    }
  }
}

TEST(SequentialReferenceStuckFlop, ASearchWhoseOutputNeverSwitchesIsAnErrorNotADefault) {
  REQUIRE_KIT();
  const auto f = flop_of(ts::repo_path("tests/cases/reference/stuck_flop.spice"), "stuck_flop");
  ref::ConstraintSetup setup;
  setup.load = 0.0005;
  setup.delay_d_slew = 0.01;
  EXPECT_THROW(ref::constraints(f, setup, {{ConstraintKind::setup_rise, 0.1, 0.1}}), std::runtime_error);
  // The probes alone, with a planted reference CLK->Q: the search never
  // passes and must say so.
  std::vector<ref::SearchSpec> specs(1);
  specs[0].what = "stuck flop setup";
  specs[0].max_bracket_steps = 3;
  auto batch = [&](const std::vector<std::pair<size_t, double>>& req) {
    std::vector<ref::Probe> probes;
    for (const auto& r : req) probes.push_back({{ConstraintKind::setup_rise, 0.1, 0.1}, r.second, 0.3});
    const auto deck = ref::probe_deck(f, setup, probes);
    return ref::probe_outcomes(deck, ref::run_deck(deck.name, deck.text, deck.measures));
  };
  EXPECT_THROW(ref::bisect_all(specs, batch), std::runtime_error);
}

TEST(SequentialReference, AMissingNetlistOrPinIsAnError) {
  REQUIRE_KIT();
  auto f = ideal_flop();
  f.netlist = "/nonexistent/flop.spice";
  EXPECT_THROW(ref::clk_to_q(f, {{0.1, 0.001}}, 0.01), std::runtime_error);
  f = ideal_flop();
  f.clock = "CK";
  EXPECT_THROW(ref::clk_to_q(f, {{0.1, 0.001}}, 0.01), std::runtime_error);
}

// ---- the kit's dfxtp_1 devices as a plain netlist, against the kit ----

namespace {

struct KitFlop {
  ref::Flop flop;
  tockchar::liberty::Group lib;
  const tockchar::liberty::Group* cell = nullptr;
};

const KitFlop& kit_flop() {
  static const KitFlop k = [] {
    KitFlop k;
    const std::string twin = "sky130_fd_sc_hd__dfxtp_1";
    k.flop = flop_of(ref::kit_subckt_netlist("sky130A", twin), twin);
    k.lib = tockchar::liberty::read_liberty_file(ts::kit_hd_liberty_path());
    k.cell = k.lib.child("cell", twin);
    if (!k.cell) throw std::runtime_error("the kit has no " + twin);
    return k;
  }();
  return k;
}

// A kit table's value at a node (i, j) of its own axes.
double kit_value(const tockchar::liberty::Group& table, size_t i, size_t j) {
  const auto* v = table.attribute("values");
  return tockchar::liberty::parse_number_list(v->values.at(i).text).at(j);
}

const tockchar::liberty::Group& kit_group(const std::string& pin, const std::string& timing_type, const std::string& table) {
  const auto* p = kit_flop().cell->child("pin", pin);
  for (const auto* t : p->children_of("timing"))
    if (t->simple("timing_type").value_or("") == timing_type) return *t->child(table);
  throw std::runtime_error("no " + timing_type + " " + table + " on " + pin);
}

}  // namespace

TEST(SequentialReferenceKitFlop, ClkToQIsFasterThanTheKitsAndByAQuarterToAHalfAtTheLightestLoad) {
  REQUIRE_KIT();
  const auto& k = kit_flop();
  // Nodes of the kit's del_1_7_7 grid: (0, 0), (3, 4), (6, 6).
  const size_t nodes[][2] = {{0, 0}, {3, 4}, {6, 6}};
  const std::vector<double> x{0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5};
  const std::vector<double> y{0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058};
  std::vector<ref::ClkPoint> pts;
  for (const auto& n : nodes) pts.push_back({x[n[0]], y[n[1]]});
  const auto t0 = std::chrono::steady_clock::now();
  const auto r = ref::clk_to_q(k.flop, pts, 0.01);
  std::printf("CLK->Q deck: %.1f s\n", std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count());
  for (size_t m = 0; m < pts.size(); ++m) {
    const double kr = kit_value(kit_group("Q", "rising_edge", "cell_rise"), nodes[m][0], nodes[m][1]);
    const double kf = kit_value(kit_group("Q", "rising_edge", "cell_fall"), nodes[m][0], nodes[m][1]);
    const double ktr = kit_value(kit_group("Q", "rising_edge", "rise_transition"), nodes[m][0], nodes[m][1]);
    const double ktf = kit_value(kit_group("Q", "rising_edge", "fall_transition"), nodes[m][0], nodes[m][1]);
    std::printf("(%.4g ns, %.4g pF): cell_rise %.4f (kit %.4f, %+.0f %%), cell_fall %.4f (kit %.4f, %+.0f %%), "
                "rise_transition %.4f (kit %.4f), fall_transition %.4f (kit %.4f)\n",
                pts[m].clk_slew, pts[m].load, r[m].cell_rise, kr, 100 * (r[m].cell_rise / kr - 1), r[m].cell_fall, kf,
                100 * (r[m].cell_fall / kf - 1), r[m].rise_transition, ktr, r[m].fall_transition, ktf);
    // Fast at every point; by a quarter to a half at the lightest load,
    // where the cell's own nodes (no wiring capacitance in a plain netlist)
    // dominate.
    for (double ratio : {r[m].cell_rise / kr, r[m].cell_fall / kf}) {
      EXPECT_GT(ratio, 0.45);
      EXPECT_LT(ratio, m == 0 ? 0.75 : 1.0);
    }
  }
}

TEST(SequentialReferenceKitFlop, SetupAndHoldLandNearTheKitsAtItsNodes) {
  REQUIRE_KIT();
  const auto& k = kit_flop();
  ref::ConstraintSetup setup;
  setup.load = 0.0005;
  setup.delay_d_slew = 0.01;
  setup.degrade_pct = 10;
  const std::vector<double> axis{0.01, 0.5, 1.5};
  const size_t nodes[][2] = {{0, 0}, {1, 1}, {2, 2}};
  std::vector<ref::ConstraintPoint> pts;
  const ConstraintKind kinds[] = {ConstraintKind::setup_rise, ConstraintKind::setup_fall, ConstraintKind::hold_rise,
                                  ConstraintKind::hold_fall};
  for (const auto& n : nodes)
    for (auto kind : kinds) pts.push_back({kind, axis[n[0]], axis[n[1]]});
  const auto t0 = std::chrono::steady_clock::now();
  const auto r = ref::constraints(k.flop, setup, pts);
  const double secs = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  int rounds = 0;
  for (const auto& x : r) rounds = std::max(rounds, x.search.probes);
  std::printf("%zu searches side by side: %.1f s, %d rounds (one deck a round)\n", r.size(), secs, rounds);
  for (size_t m = 0; m < r.size(); ++m) {
    const auto& n = nodes[m / 4];
    const bool setup_kind = r[m].point.kind == ConstraintKind::setup_rise || r[m].point.kind == ConstraintKind::setup_fall;
    const bool rise = r[m].point.kind == ConstraintKind::setup_rise || r[m].point.kind == ConstraintKind::hold_rise;
    const double kit = kit_value(kit_group("D", setup_kind ? "setup_rising" : "hold_rising", rise ? "rise_constraint" : "fall_constraint"),
                                 n[0], n[1]);
    std::printf("%-30s (clock %.3g, D %.3g ns): %.4f ns (kit %.4f, %+.1f ps), reference CLK->Q %.4f ns, %d probes\n",
                ref::kind_name(r[m].point.kind), r[m].point.clk_slew, r[m].point.d_slew, r[m].value, kit,
                1000 * (r[m].value - kit), r[m].reference_delay, r[m].search.probes);
    if (setup_kind) {
      EXPECT_NEAR(r[m].value, kit, 0.1);
    }
    EXPECT_NEAR(r[m].value, kit, 0.2);
  }
}

TEST(SequentialReferenceKitFlop, PowerAndLeakageStandBesideTheKits) {
  REQUIRE_KIT();
  const auto& k = kit_flop();
  ref::EnergySetup es;
  es.load = 0.0005;
  es.d_slew = 0.01;
  es.clk_slew_for_d = 0.01;
  const auto clk = ref::clock_pin_energy(k.flop, es, {0.1224745});
  const auto d = ref::data_pin_energy(k.flop, es, {0.1224745});
  const auto q = ref::q_power(k.flop, es, {{0.1224745, 0.0090016}});
  const auto leak = ref::flop_leakage(k.flop);
  auto kit1 = [&](const std::string& pin, const char* side) {
    return kit_value(*k.cell->child("pin", pin)->child("internal_power")->child(side), 0, 3);
  };
  std::printf("CLK rise_power %.5f pJ (kit %.5f), fall_power %.5f (kit %.5f)\n", clk[0].rise, kit1("CLK", "rise_power"),
              clk[0].fall, kit1("CLK", "fall_power"));
  std::printf("D rise_power %.5f pJ (kit %.5f), fall_power %.5f (kit %.5f)\n", d[0].rise, kit1("D", "rise_power"), d[0].fall,
              kit1("D", "fall_power"));
  const auto* qp = k.cell->child("pin", "Q")->child("internal_power");
  std::printf("Q rise_power %.5f pJ (kit %.5f), fall_power %.5f (kit %.5f); E %.5f / %.5f, 1/2CV2 %.5f, CLK %.5f\n",
              q[0].rise_power, kit_value(*qp->child("rise_power"), 3, 3), q[0].fall_power,
              kit_value(*qp->child("fall_power"), 3, 3), q[0].energy_rise, q[0].energy_fall, q[0].half_cv2, q[0].clock_rise);
  double mean = 0;
  for (const auto& s : leak) {
    double kit = 0;
    for (const auto* g : k.cell->children_of("leakage_power"))
      if (g->simple("when").value_or("") == s.when) kit = *g->number("value");
    std::printf("leakage %-10s %.5f nW (kit %.5f)\n", s.when.c_str(), s.power, kit);
    EXPECT_GT(s.power, 0.0);
    mean += s.power / leak.size();
  }
  // The clock pin's energies: positive, the fall above the rise (as the
  // kit's: 0.02243 against 0.01745 pJ), and below the kit's: a plain netlist
  // carries no wiring capacitance, and the clock buffer's two nets are the
  // cell's longest wires (measured here at 0.1224745 ns: rise 0.35, fall 0.46
  // of the kit's; the factor of 2 first expected of them did not hold).
  EXPECT_GT(clk[0].rise, 0.0);
  EXPECT_GT(clk[0].fall, clk[0].rise);
  EXPECT_LT(clk[0].rise, kit1("CLK", "rise_power"));
  EXPECT_LT(clk[0].fall, kit1("CLK", "fall_power"));
  EXPECT_GT(mean / *k.cell->number("cell_leakage_power"), 0.2);
  EXPECT_LT(mean / *k.cell->number("cell_leakage_power"), 5.0);
}

// ---- leakage: the operating point the transient's nodes seed ----

TEST(SequentialLeakage, TheInternalNodesAreTheDeviceNodesThatAreNotPins) {
  const auto nodes = ref::internal_nodes(ts::repo_path("cells/dff.spice"), "dff");
  const std::vector<std::string> want{"clkn", "clkp", "db", "m", "m_pd", "m_pu", "mb", "s", "s_pd", "s_pu", "sb"};
  EXPECT_EQ(nodes, want);
  // The kit's netlist: Magic's names, '#' and all.
  REQUIRE_KIT();
  const auto kit = ref::internal_nodes(ref::kit_subckt_netlist("sky130A", "sky130_fd_sc_hd__dfxtp_1"),
                                       "sky130_fd_sc_hd__dfxtp_1");
  EXPECT_EQ(kit.size(), 11u);
  for (const auto& n : kit) EXPECT_EQ(n.back(), '#') << n;
}

TEST(SequentialLeakage, AnUnreadDeviceOrAMissingSubcircuitIsAnError) {
  EXPECT_THROW(ref::internal_nodes(ts::repo_path("tests/cases/reference/flop_unread_device.spice"), "flop_unread_device"),
               std::runtime_error);
  EXPECT_THROW(ref::internal_nodes(ts::repo_path("cells/dff.spice"), "no_such_cell"), std::runtime_error);
  EXPECT_THROW(ref::internal_nodes("/nonexistent/dff.spice", "dff"), std::runtime_error);
  // '+' continuation lines are joined: the continued instance's nodes count.
  const auto nodes = ref::internal_nodes(ts::repo_path("tests/cases/reference/flop_continued.spice"), "flop_continued");
  EXPECT_EQ(nodes, (std::vector<std::string>{"n1", "n2"}));
}

TEST(SequentialLeakage, EachStateHoldsItsQAndThePlainFlopLeaksPicowatts) {
  REQUIRE_KIT();
  const auto f = flop_of(ts::repo_path("cells/dff.spice"), "dff");
  const auto leak = ref::flop_leakage(f);
  ASSERT_EQ(leak.size(), 8u);
  for (const auto& s : leak) {
    std::printf("dff leakage %-10s %.6f nW\n", s.when.c_str(), s.power);
    // 24 FETs at tt, 25 C: picowatts (the kit's dfxtp_1 states: 8.0 to 9.2 pW).
    EXPECT_GT(s.power, 0.001) << s.when;
    EXPECT_LT(s.power, 0.1) << s.when;
  }
  EXPECT_EQ(leak[0].when, "!CLK&!D&!Q");
  EXPECT_EQ(leak[7].when, "CLK&D&Q");
}

// ---- one ngspice process a group of searches ----

TEST(SequentialSession, AgreesWithADeckAProbeOnEachSideOfAFoundSetupTime) {
  REQUIRE_KIT();
  const auto& k = kit_flop();
  ref::ConstraintSetup setup;
  setup.load = 0.0005;
  setup.delay_d_slew = 0.01;
  const ref::ConstraintPoint p{ConstraintKind::setup_fall, 0.05, 0.2};
  const auto t0 = std::chrono::steady_clock::now();
  const auto r = ref::constraints(k.flop, setup, {p});
  std::printf("one setup search (one session): %.1f s, %d probes; %.4f ns (failing at %.4f)\n",
              std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count(), r[0].search.probes, r[0].value,
              r[0].search.fail);
  ASSERT_FALSE(r[0].search.at_floor);
  // The same search again in a fresh session of its own, timed: the same
  // value (the probes are the same transients).
  {
    ref::SessionProbes session(k.flop, setup);
    ref::SearchSpec spec;
    spec.what = "setup_fall again";
    const auto again = ref::bisect_all({spec}, [&](const std::vector<std::pair<size_t, double>>& req) {
      std::vector<ref::Probe> probes;
      for (const auto& q : req) probes.push_back({p, q.second, r[0].reference_delay});
      return session.round(probes);
    });
    std::printf("one setup bisection in one session: starting ngspice and loading the circuit %.2f s, %d probes %.2f s\n",
                session.load_seconds(), session.transients(), session.probe_seconds());
    EXPECT_EQ(again[0].value, r[0].value);
    EXPECT_EQ(again[0].probes, r[0].search.probes);
  }
  for (const auto& [x, pass] : {std::pair<double, bool>{r[0].value, true}, {r[0].search.fail, false}}) {
    const auto deck = ref::probe_deck(k.flop, setup, {{p, x, r[0].reference_delay}});
    EXPECT_EQ(ref::probe_outcomes(deck, ref::run_deck(deck.name, deck.text, deck.measures)).at(0), pass) << x;
  }
}

TEST(SequentialSession, EachProbeStartsFromAFreshStateInEitherOrder) {
  REQUIRE_KIT();
  // The ideal flop's XSPICE models keep their state from one transient to
  // the next unless the session resets them: without the reset the second
  // probe's precondition pulse did not set Q.
  const auto f = ideal_flop();
  ref::ConstraintSetup setup;
  setup.load = 0.0005;
  setup.delay_d_slew = 0.01;
  const ref::ConstraintPoint sr{ConstraintKind::setup_rise, 0.1, 0.1}, hr{ConstraintKind::hold_rise, 0.1, 0.1};
  const std::vector<std::pair<ref::Probe, bool>> probes{
      {{sr, 0.05, 0.1}, true}, {{sr, -0.05, 0.1}, false}, {{hr, 0.05, 0.1}, true}, {{hr, -0.05, 0.1}, false}};
  for (bool reversed : {false, true}) {
    ref::SessionProbes s(f, setup);
    struct Print {
      ref::SessionProbes& s;
      ~Print() { std::printf("session: load %.2f s, %d probes %.2f s\n", s.load_seconds(), s.transients(), s.probe_seconds()); }
    } print{s};
    for (size_t j = 0; j < probes.size(); ++j) {
      const auto& [pr, pass] = probes[reversed ? probes.size() - 1 - j : j];
      EXPECT_EQ(s.one(pr), pass) << ref::kind_name(pr.point.kind) << " at " << pr.x << (reversed ? ", reversed" : "");
    }
    EXPECT_EQ(s.transients(), 4);
  }
}
