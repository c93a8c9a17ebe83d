// Internal power (src/arcs/internal_power.h): the pin-energy plan and its
// reader on hand-written logs shaped like ngspice 45's output for
// templates/input_power.sp (one "Initial Transient Solution" header a
// transient, then that transient's measures as `name = value` lines), the
// mean over holding states, the output pins' tables from synthetic sweep
// points, and the input pins' tables from synthetic pin energies.
#include "arcs/internal_power.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <functional>
#include <limits>
#include <map>
#include <string>
#include <vector>

#include "deck/decks.h"
#include "deck/template.h"
#include "kit/inputs.h"
#include "kit/kit.h"
#include "measure/measure_parser.h"

using tockchar::arcs::Arc;
using tockchar::arcs::fit_internal_power;
using tockchar::arcs::input_pin_power;
using tockchar::arcs::PinEnergies;
using tockchar::arcs::PinEnergyPlan;
using tockchar::arcs::plan_pin_energy;
using tockchar::arcs::PointValues;
using tockchar::arcs::read_pin_energy;
using tockchar::arcs::State;
using tockchar::arcs::SweepPoint;
using tockchar::deck::DeckContext;
using tockchar::fit::FitError;
using tockchar::fit::FitSpec;
using tockchar::measure::MeasureError;

namespace {

constexpr double kVdd = 1.8;
const FitSpec kBound{0.05, 0.002, 200};

// Output thresholds that differ (45 % rising, 55 % falling), so a reader
// that takes the wrong one for a held output shows.
tockchar::kit::Thresholds thresholds() {
  tockchar::kit::Thresholds t{};
  t.input_rise = t.input_fall = 0.5;
  t.output_rise = 0.45;
  t.output_fall = 0.55;
  t.slew_lower_rise = t.slew_lower_fall = 0.2;
  t.slew_upper_rise = t.slew_upper_fall = 0.8;
  t.slew_derate = 1.0;
  return t;
}

// The numbers only: what the readers and fits use (no models, no templates).
DeckContext bare_context(double voltage_unit = 1.0) {
  DeckContext c;
  c.corner.name = "tt_025C_1v80";
  c.corner.voltage = kVdd;
  c.thresholds = thresholds();
  c.units = {1e-9, 1e-12, voltage_unit, 1e-9, 1e-3};
  return c;
}

// The project's first corner, its models and inv_1's subcircuit renamed to
// a three-input cell's pins (the deck text is only read, never run).
DeckContext deck_context() {
  DeckContext c = bare_context();
  c.corner = tockchar::kit::parse_corner_file(TOCKCHAR_SOURCE_DIR "/corners/corners.txt").at(0);
  c.models = tockchar::kit::resolve_models(c.corner);
  c.subckt = tockchar::kit::read_subckts(TOCKCHAR_SOURCE_DIR "/cells/inv_1.spice").at("inv_1");
  c.subckt.pins = {"A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "X"};
  c.subckt.name = "mux2";
  c.templates_dir = TOCKCHAR_SOURCE_DIR "/templates";
  return c;
}

std::string num(double v) {
  char b[40];
  std::snprintf(b, sizeof b, "%.9e", v);
  return b;
}

// One pin-energy point's energies and the held output's extremes.
struct PinPoint {
  double e_rise, e_fall;  // library energy units (1 pJ here)
  double out_min, out_max;
  double tail_rise = 0, tail_fall = 0;  // energy of each window's last sixth
};

// Charges that give energy `e` (E = -V * (q_vpwr + q_vpb) / 1 pJ), split
// unequally between the two supplies so that a reader dropping one shows.
std::pair<double, double> charges(double e) {
  const double q = -e * 1e-12 / kVdd;
  return {0.8 * q, 0.2 * q};
}

// One transient's share of the log.
std::string pin_transient(const std::string& tag, const PinPoint& p) {
  std::string s =
      " Initial Transient Solution\n"
      " --------------------------\n"
      "\n"
      "Node                                   Voltage\n"
      "----                                   -------\n"
      "in                                           0\n"
      "out                                        1.8\n"
      "\n"
      "No. of Data Rows : 2817\n";
  auto integ = [&](const std::string& name, double q) {
    s += name + "_" + tag + "  =  " + num(q) + " from=  2.000000e-10 to=  1.300000e-09\n";
  };
  const auto [rp, rb] = charges(p.e_rise);
  const auto [fp, fb] = charges(p.e_fall);
  const auto [trp, trb] = charges(p.tail_rise);
  const auto [tfp, tfb] = charges(p.tail_fall);
  integ("q_vpwr_in_rise", rp);
  integ("q_vpb_in_rise", rb);
  integ("q_vpwr_in_fall", fp);
  integ("q_vpb_in_fall", fb);
  integ("qt_vpwr_in_rise", trp);
  integ("qt_vpb_in_rise", trb);
  integ("qt_vpwr_in_fall", tfp);
  integ("qt_vpb_in_fall", tfb);
  s += "out_min_" + tag + "  =  " + num(p.out_min) + " at=  1.250000e-09\n";
  s += "out_max_" + tag + "  =  " + num(p.out_max) + " at=  2.100000e-10\n";
  s += "\n";
  return s;
}

std::string pin_log(const std::vector<PinPoint>& points) {
  std::string log =
      "Note: No compatibility mode selected!\n\n"
      "Circuit: * tockchar deck template -- arc kind: input-pin energy\n\n"
      "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n\n";
  for (size_t k = 0; k < points.size(); ++k) log += pin_transient("s" + std::to_string(k), points[k]);
  log += "Total analysis time (seconds) = 0.52\n";
  return log;
}

// A plan as plan_pin_energy makes it, without a deck: the reader uses the
// jobs' names, the states and the slews.
PinEnergyPlan bare_plan(const std::vector<State>& states, const std::vector<double>& slews) {
  PinEnergyPlan p;
  p.input = "S";
  p.output = "X";
  p.states = states;
  p.slews = slews;
  p.load = 0.0005;
  for (size_t h = 0; h < states.size(); ++h) p.jobs.push_back({"mux2__tt_025C_1v80__pin_energy__S__h" + std::to_string(h), "", {}, ""});
  return p;
}

tockchar::run::JobResult result_of(const std::string& log, int status = 0) {
  tockchar::run::JobResult r;
  r.log = log;
  r.status = status;
  return r;
}

std::string rejection(const std::function<void()>& f) {
  try {
    f();
  } catch (const MeasureError& e) {
    return e.what();
  }
  return "";
}

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace

// ---- plan_pin_energy ----

TEST(PlanPinEnergy, OneDeckAHoldingStateEachSweepingEverySlewInOrder) {
  const DeckContext ctx = deck_context();
  const std::vector<State> holding{{{"A0", false}, {"A1", false}}, {{"A0", true}, {"A1", true}}};
  const std::vector<double> slews{0.01, 0.1224745, 1.5};
  const auto plan = plan_pin_energy(ctx, "S", "X", holding, slews, 0.0005);
  EXPECT_EQ(plan.input, "S");
  EXPECT_EQ(plan.output, "X");
  EXPECT_EQ(plan.states, holding);
  EXPECT_EQ(plan.slews, slews);
  EXPECT_DOUBLE_EQ(plan.load, 0.0005);
  ASSERT_EQ(plan.jobs.size(), 2u);
  ASSERT_EQ(plan.rebuild.size(), 2u);
  for (size_t h = 0; h < 2; ++h) {
    const auto& job = plan.jobs[h];
    EXPECT_EQ(job.name, "mux2__" + ctx.corner.name + "__pin_energy__S__h" + std::to_string(h));
    // The state's side sources, at its levels.
    for (const std::string pin : {"A0", "A1"}) {
      const std::string head = "VSIDE_" + pin + " n_" + (pin == "A0" ? "a0" : "a1") + " 0 ";
      const size_t p = job.deck.find(head);
      ASSERT_NE(p, std::string::npos) << head << "\n" << job.deck;
      EXPECT_DOUBLE_EQ(std::stod(job.deck.substr(p + head.size())), holding[h].at(pin) ? 1.8 : 0.0) << head;
    }
    // One transient a slew, each on pin_energy_timing's plan, in slew order.
    size_t at = 0;
    for (size_t k = 0; k < slews.size(); ++k) {
      const auto t = tockchar::deck::pin_energy_timing(ctx.thresholds, slews[k] * 1e-9);
      const std::string tag = "s" + std::to_string(k);
      const size_t p = job.deck.find("meas tran out_max_" + tag + " ", at);
      ASSERT_NE(p, std::string::npos) << tag;
      at = p;
      EXPECT_TRUE(has(job.deck, "tran " + tockchar::deck::spice_number(t.max_step) + " ")) << tag;
    }
  }
  EXPECT_NE(plan.jobs[0].deck, plan.jobs[1].deck);
}

TEST(PlanPinEnergy, RebuildScalesEveryMaxStepAndKeepsTheName) {
  const DeckContext ctx = deck_context();
  const std::vector<double> slews{0.01, 1.5};
  const auto plan = plan_pin_energy(ctx, "S", "X", {{{"A0", true}, {"A1", true}}}, slews, 0.01);
  const auto again = plan.rebuild[0](1.0);
  EXPECT_EQ(again.deck, plan.jobs[0].deck);
  const auto scaled = plan.rebuild[0](0.37);
  EXPECT_EQ(scaled.name, plan.jobs[0].name);
  for (double s : slews) {
    const auto t = tockchar::deck::pin_energy_timing(ctx.thresholds, s * 1e-9);
    const std::string step = tockchar::deck::spice_number(t.max_step * 0.37);
    EXPECT_TRUE(has(scaled.deck, "tran " + step + " ")) << s << "\n" << scaled.deck;
    EXPECT_FALSE(has(scaled.deck, "tran " + tockchar::deck::spice_number(t.max_step) + " ")) << s;
  }
}

TEST(PlanPinEnergy, NoHoldingStateGivesNoDeck) {
  const auto plan = plan_pin_energy(deck_context(), "S", "X", {}, {0.01, 1.5}, 0.01);
  EXPECT_TRUE(plan.jobs.empty());
  EXPECT_TRUE(plan.rebuild.empty());
}

// ---- read_pin_energy ----

TEST(ReadPinEnergy, GivesEachStateAndSlewItsOwnRiseAndFallEnergy) {
  const DeckContext ctx = bare_context();
  const auto plan = bare_plan({{{"A0", false}, {"A1", false}}, {{"A0", true}, {"A1", true}}}, {0.01, 0.5, 1.5});
  // State 0 holds the output low, state 1 high; every energy differs.
  const std::vector<PinPoint> low{{0.0041, -0.0039, 0.0, 0.02}, {0.0043, -0.0037, -0.01, 0.05}, {0.0047, -0.0031, 0.0, 0.0}};
  const std::vector<PinPoint> high{{0.0052, -0.0028, 1.78, 1.8}, {0.0055, -0.0026, 1.75, 1.83}, {0.0061, -0.0022, 1.8, 1.8}};
  const auto e = read_pin_energy(ctx, plan, {result_of(pin_log(low)), result_of(pin_log(high))}, kBound);
  EXPECT_EQ(e.slews, plan.slews);
  ASSERT_EQ(e.rise.size(), 2u);
  ASSERT_EQ(e.fall.size(), 2u);
  for (size_t k = 0; k < 3; ++k) {
    EXPECT_NEAR(e.rise[0][k], low[k].e_rise, 1e-12) << k;
    EXPECT_NEAR(e.fall[0][k], low[k].e_fall, 1e-12) << k;
    EXPECT_NEAR(e.rise[1][k], high[k].e_rise, 1e-12) << k;
    EXPECT_NEAR(e.fall[1][k], high[k].e_fall, 1e-12) << k;
  }
}

TEST(ReadPinEnergy, AHeldOutputJustInsideItsThresholdPassesAndJustPastIsRejectedOnEachRail) {
  const DeckContext ctx = bare_context();
  const auto plan = bare_plan({{{"A0", true}, {"A1", true}}}, {0.01});
  const double d = 1e-4;
  // High: its lowest point must stay above the falling threshold (55 %).
  const double fall_th = 0.55 * kVdd, rise_th = 0.45 * kVdd;
  auto read = [&](double lo, double hi) {
    return read_pin_energy(ctx, plan, {result_of(pin_log({{0.005, -0.003, lo, hi}}))}, kBound);
  };
  EXPECT_NO_THROW(read(fall_th + d, 1.8));
  const std::string high_past = rejection([&] { read(fall_th - d, 1.8); });
  EXPECT_TRUE(has(high_past, "the output is not held")) << high_past;
  EXPECT_TRUE(has(high_past, "input_net_transition 0.01")) << high_past;
  EXPECT_TRUE(has(high_past, plan.jobs[0].name)) << high_past;
  // Low: its highest point must stay below the rising threshold (45 %).
  EXPECT_NO_THROW(read(0.0, rise_th - d));
  const std::string low_past = rejection([&] { read(0.0, rise_th + d); });
  EXPECT_TRUE(has(low_past, "the output is not held")) << low_past;
}

TEST(ReadPinEnergy, AWindowWhoseTailIsNotNegligibleIsRejectedNamingTheSlew) {
  const DeckContext ctx = bare_context();
  const auto plan = bare_plan({{{"A0", true}, {"A1", true}}}, {0.01, 0.5});
  // E = 0.005 pJ: its bound is the absolute 0.002, its tail limit 0.0002.
  PinPoint bad{0.005, -0.003, 1.8, 1.8};
  bad.tail_fall = 0.00021;
  const std::string why =
      rejection([&] { read_pin_energy(ctx, plan, {result_of(pin_log({{0.005, -0.003, 1.8, 1.8}, bad}))}, kBound); });
  EXPECT_TRUE(has(why, "input_net_transition 0.5")) << why;
  EXPECT_TRUE(has(why, "falling window")) << why;
}

TEST(ReadPinEnergy, AMissingOrGarbledMeasureOrAFailedRunIsRejected) {
  const DeckContext ctx = bare_context();
  const auto plan = bare_plan({{{"A0", true}, {"A1", true}}}, {0.01, 0.5});
  const std::vector<PinPoint> pts{{0.005, -0.003, 1.8, 1.8}, {0.006, -0.002, 1.8, 1.8}};
  const std::string good = pin_log(pts);
  ASSERT_NO_THROW(read_pin_energy(ctx, plan, {result_of(good)}, kBound));
  // A charge measure missing from the second point's part: named with its slew.
  std::string missing = good;
  const size_t at = missing.find("q_vpb_in_fall_s1");
  missing.erase(at, missing.find('\n', at) - at + 1);
  const std::string why = rejection([&] { read_pin_energy(ctx, plan, {result_of(missing)}, kBound); });
  EXPECT_TRUE(has(why, "q_vpb_in_fall_s1")) << why;
  EXPECT_TRUE(has(why, "input_net_transition 0.5")) << why;
  // The held output's extreme missing.
  std::string no_max = good;
  const size_t m = no_max.find("out_max_s0");
  no_max.erase(m, no_max.find('\n', m) - m + 1);
  EXPECT_THROW(read_pin_energy(ctx, plan, {result_of(no_max)}, kBound), MeasureError);
  // A value that is not a number.
  std::string garbled = good;
  const size_t g = garbled.find("=", garbled.find("q_vpwr_in_rise_s1"));
  garbled.replace(g, 2, "= nan ");
  EXPECT_THROW(read_pin_energy(ctx, plan, {result_of(garbled)}, kBound), MeasureError);
  // One transient fewer than the slews.
  EXPECT_THROW(read_pin_energy(ctx, plan, {result_of(pin_log({pts[0]}))}, kBound), MeasureError);
  // A run that exited non-zero.
  EXPECT_THROW(read_pin_energy(ctx, plan, {result_of(good, 1)}, kBound), MeasureError);
}

// ---- PinEnergies::mean_rise / mean_fall ----

TEST(PinEnergies, MeanIsOverTheStatesAtOneSlewAndZeroWithoutAState) {
  PinEnergies e;
  e.slews = {0.01, 1.5};
  e.rise = {{1.0, 10.0}, {3.0, 50.0}};
  e.fall = {{-2.0, 7.0}, {-6.0, 9.0}};
  EXPECT_DOUBLE_EQ(e.mean_rise(0), 2.0);
  EXPECT_DOUBLE_EQ(e.mean_rise(1), 30.0);
  EXPECT_DOUBLE_EQ(e.mean_fall(0), -4.0);
  EXPECT_DOUBLE_EQ(e.mean_fall(1), 8.0);
  PinEnergies none;
  none.slews = {0.01};
  EXPECT_EQ(none.mean_rise(0), 0.0);
  EXPECT_EQ(none.mean_fall(0), 0.0);
  EXPECT_THROW(e.mean_rise(2), std::out_of_range);
}

// ---- fit_internal_power ----

namespace {

const std::vector<double> kSlews{0.01, 0.5, 1.5};
const std::vector<double> kLoads{0.0005, 0.05, 0.18};

tockchar::kit::DelayGrid power_grid() { return {"power_outputs_1", kSlews, kLoads}; }

// Energies of one arc at every node of the grid, all different: the input's
// rise and fall energies follow unequal formulas.
std::vector<std::pair<SweepPoint, PointValues>> arc_points(double scale) {
  std::vector<std::pair<SweepPoint, PointValues>> out;
  for (size_t i = 0; i < kSlews.size(); ++i)
    for (size_t j = 0; j < kLoads.size(); ++j) {
      const double s = kSlews[i], l = kLoads[j];
      PointValues v{0.1, 0.1, 0.1, 0.1};
      v.energy_in_rise = scale * (0.010 + 0.003 * s * s) + 1.7 * l;
      v.energy_in_fall = scale * (0.004 + 0.001 * s) + 0.2 * l * l;
      out.push_back({{"l" + std::to_string(j), s, l}, v});
    }
  return out;
}

// Pin energies at the grid's slews, written to 7 digits (as the delay and
// power grids of the kit write the same numbers), two states.
PinEnergies pin_energies() {
  PinEnergies e;
  e.slews = {0.0100000, 0.5000001, 1.4999999};
  e.rise = {{0.0011, 0.0013, 0.0019}, {0.0021, 0.0027, 0.0031}};
  e.fall = {{-0.0005, -0.0004, -0.0002}, {-0.0009, -0.0012, -0.0016}};
  return e;
}

Arc arc(bool negative) {
  Arc a;
  a.pins = {"S", "X", {}, negative};
  a.timing_sense = negative ? "negative_unate" : "positive_unate";
  return a;
}

size_t slew_index(double s) {
  for (size_t k = 0; k < kSlews.size(); ++k)
    if (kSlews[k] == s) return k;
  return 99;
}

// The expected table value: E of the edge that moves the output that way,
// less 1/2 C V^2 (library energy units) and the pin energy of that edge.
double expected(const PointValues& v, double slew, double load, bool negative, bool out_rise, const PinEnergies* pin,
                double half_cv2_per_load) {
  const bool input_rises = out_rise != negative;
  const size_t k = slew_index(slew);
  const double e = input_rises ? v.energy_in_rise : v.energy_in_fall;
  const double ep = pin ? (input_rises ? pin->mean_rise(k) : pin->mean_fall(k)) : 0.0;
  return e - half_cv2_per_load * load - ep;
}

double node_value(const tockchar::fit::Table2& t, double s, double l) {
  for (size_t i = 0; i < t.index_1.size(); ++i)
    for (size_t j = 0; j < t.index_2.size(); ++j)
      if (t.index_1[i] == s && t.index_2[j] == l) return t.values[i][j];
  return std::numeric_limits<double>::quiet_NaN();
}

}  // namespace

TEST(FitInternalPower, PositiveAndNegativeArcsTakeTheEdgeThatMovesTheOutputLessHalfCV2AndThePinEnergy) {
  // Volt as the voltage unit (cap unit / energy unit = 1), then 100 mV (= 100).
  for (double vu : {1.0, 0.1}) {
    const DeckContext ctx = bare_context(vu);
    const double half = 0.5 * kVdd * kVdd * 1e-12 / (1e-12 * vu * vu);
    const PinEnergies pin = pin_energies();
    for (bool negative : {false, true}) {
      const Arc a = arc(negative);
      const auto pts = arc_points(1.0);
      const auto f = fit_internal_power(ctx, {&a}, {&pts}, &pin, power_grid(), kBound);
      const std::string where = std::string(negative ? "negative" : "positive") + ", voltage unit " + std::to_string(vu);
      EXPECT_EQ(f.data.related_pin, "S") << where;
      EXPECT_EQ(f.data.template_name, "power_outputs_1") << where;
      ASSERT_EQ(f.fits.size(), 2u);
      EXPECT_EQ(f.fits[0].table, "rise_power");
      EXPECT_EQ(f.fits[1].table, "fall_power");
      EXPECT_EQ(f.data.rise_power.index_1, kSlews);
      EXPECT_EQ(f.data.rise_power.index_2, kLoads);
      for (const auto& [p, v] : pts) {
        EXPECT_NEAR(node_value(f.data.rise_power, p.slew, p.load), expected(v, p.slew, p.load, negative, true, &pin, half), 1e-9)
            << where << " rise at " << p.slew << ", " << p.load;
        EXPECT_NEAR(node_value(f.data.fall_power, p.slew, p.load), expected(v, p.slew, p.load, negative, false, &pin, half), 1e-9)
            << where << " fall at " << p.slew << ", " << p.load;
      }
    }
  }
}

TEST(FitInternalPower, WithoutPinEnergiesOnlyHalfCV2IsTakenOff) {
  const DeckContext ctx = bare_context();
  const double half = 0.5 * kVdd * kVdd;
  const Arc a = arc(true);
  const auto pts = arc_points(1.0);
  const auto f = fit_internal_power(ctx, {&a}, {&pts}, nullptr, power_grid(), kBound);
  for (const auto& [p, v] : pts) {
    EXPECT_NEAR(node_value(f.data.rise_power, p.slew, p.load), v.energy_in_fall - half * p.load, 1e-9);
    EXPECT_NEAR(node_value(f.data.fall_power, p.slew, p.load), v.energy_in_rise - half * p.load, 1e-9);
  }
}

TEST(FitInternalPower, TwoArcsOfOneRelatedPinGiveTheirMean) {
  const DeckContext ctx = bare_context();
  const double half = 0.5 * kVdd * kVdd;
  const PinEnergies pin = pin_energies();
  const Arc pos = arc(false), neg = arc(true);
  const auto pos_pts = arc_points(1.0), neg_pts = arc_points(3.0);
  // In both orders of the arcs.
  for (bool pos_first : {true, false}) {
    const auto f = pos_first ? fit_internal_power(ctx, {&pos, &neg}, {&pos_pts, &neg_pts}, &pin, power_grid(), kBound)
                             : fit_internal_power(ctx, {&neg, &pos}, {&neg_pts, &pos_pts}, &pin, power_grid(), kBound);
    for (size_t n = 0; n < pos_pts.size(); ++n) {
      const auto& [p, vp] = pos_pts[n];
      const auto& vn = neg_pts[n].second;
      const double rise = (expected(vp, p.slew, p.load, false, true, &pin, half) + expected(vn, p.slew, p.load, true, true, &pin, half)) / 2;
      const double fall =
          (expected(vp, p.slew, p.load, false, false, &pin, half) + expected(vn, p.slew, p.load, true, false, &pin, half)) / 2;
      EXPECT_NEAR(node_value(f.data.rise_power, p.slew, p.load), rise, 1e-9) << pos_first << " " << p.slew << ", " << p.load;
      EXPECT_NEAR(node_value(f.data.fall_power, p.slew, p.load), fall, 1e-9) << pos_first << " " << p.slew << ", " << p.load;
    }
  }
}

TEST(FitInternalPower, APointMissingInOneArcOrAPinEnergyMissingThrows) {
  const DeckContext ctx = bare_context();
  const PinEnergies pin = pin_energies();
  const Arc pos = arc(false), neg = arc(true);
  const auto full = arc_points(1.0);
  auto short_of_one = full;
  short_of_one.erase(short_of_one.begin() + 4);
  // Either arc lacking the point.
  EXPECT_THROW(fit_internal_power(ctx, {&pos, &neg}, {&full, &short_of_one}, &pin, power_grid(), kBound), FitError);
  EXPECT_THROW(fit_internal_power(ctx, {&pos, &neg}, {&short_of_one, &full}, &pin, power_grid(), kBound), FitError);
  // A point at a slew the pin energies do not hold.
  PinEnergies gap = pin;
  gap.slews[1] = 0.51;
  EXPECT_THROW(fit_internal_power(ctx, {&pos}, {&full}, &gap, power_grid(), kBound), FitError);
  // No arc, or arcs and point sets that do not pair.
  EXPECT_THROW(fit_internal_power(ctx, {}, {}, &pin, power_grid(), kBound), FitError);
  EXPECT_THROW(fit_internal_power(ctx, {&pos, &neg}, {&full}, &pin, power_grid(), kBound), FitError);
}

TEST(FitInternalPower, APinEnergySlewWithinOneTenThousandthOfAPointsSlewMatchesAndJustPastDoesNot) {
  const DeckContext ctx = bare_context();
  const Arc a = arc(false);
  const auto pts = arc_points(1.0);
  for (double side : {1.0, -1.0}) {
    PinEnergies inside = pin_energies(), past = pin_energies();
    inside.slews[1] = 0.5 * (1 + side * 0.9e-4);
    past.slews[1] = 0.5 * (1 + side * 1.1e-4);
    EXPECT_NO_THROW(fit_internal_power(ctx, {&a}, {&pts}, &inside, power_grid(), kBound)) << side;
    EXPECT_THROW(fit_internal_power(ctx, {&a}, {&pts}, &past, power_grid(), kBound), FitError) << side;
  }
}

// ---- input_pin_power ----

namespace {

// A sweep of seven slews; the table's axis holds three of them.
const std::vector<double> kSweep{0.01, 0.05, 0.1, 0.3, 1.0, 1.5, 2.0};
const tockchar::kit::DelayGrid kAxis{"power_inputs_1", {0.01, 0.1, 1.5}, {}};

// First state: linear between the axis nodes but for `bump` at sweep index
// `where` of series rise (or fall); the second state is far off everywhere,
// so a table taken from it (or from the mean) shows.
PinEnergies sweep_with_bump(bool in_rise, size_t where, double bump) {
  PinEnergies e;
  e.slews = kSweep;
  std::vector<double> r, f;
  for (double s : kSweep) {
    r.push_back(0.004 + 0.002 * s);
    f.push_back(-0.003 + 0.001 * s);
  }
  (in_rise ? r : f)[where] += bump;
  // Outside the axis (2.0) a large error that must not count.
  r.back() += 1.0;
  f.back() -= 1.0;
  e.rise = {r, std::vector<double>(kSweep.size(), 9.0)};
  e.fall = {f, std::vector<double>(kSweep.size(), -9.0)};
  return e;
}

}  // namespace

TEST(InputPinPower, NodeValuesComeFromTheFirstHoldingState) {
  const PinEnergies e = sweep_with_bump(true, 1, 0.0);
  const auto f = input_pin_power(e, kAxis, kBound);
  EXPECT_EQ(f.data.template_name, "power_inputs_1");
  EXPECT_EQ(f.data.index_1, kAxis.index_1);
  const std::vector<size_t> at{0, 2, 5};
  ASSERT_EQ(f.data.rise_power.size(), 3u);
  ASSERT_EQ(f.data.fall_power.size(), 3u);
  for (size_t n = 0; n < 3; ++n) {
    EXPECT_DOUBLE_EQ(f.data.rise_power[n], e.rise[0][at[n]]) << n;
    EXPECT_DOUBLE_EQ(f.data.fall_power[n], e.fall[0][at[n]]) << n;
  }
  // Linear between the nodes: no error at the other slews (2.0 lies outside).
  EXPECT_NEAR(f.worst_of_bound, 0.0, 1e-9);
}

TEST(InputPinPower, WorstOfBoundIsTheGreatestInterpolationErrorInEitherOrder) {
  // Two bumps, each the greater once: in rise at 0.05 (first interval) and in
  // fall at 1.0 (last interval), off the nodes.
  // Every value here is under 0.04 in magnitude, so its bound is the absolute 0.002.
  for (bool rise_greater : {true, false}) {
    PinEnergies e = sweep_with_bump(true, 1, rise_greater ? 0.0009 : 0.0004);
    e.fall[0][4] += rise_greater ? -0.0004 : -0.0009;
    const auto f = input_pin_power(e, kAxis, kBound);
    const double want = 0.0009 / 0.002;
    EXPECT_NEAR(f.worst_of_bound, want, 1e-6) << rise_greater;
    EXPECT_DOUBLE_EQ(f.worst_slew, rise_greater ? 0.05 : 1.0) << rise_greater;
  }
}

TEST(InputPinPower, TheErrorIsInUnitsOfTheRelativeBoundAboveItsKnee) {
  // A value of 0.1 has the bound 0.05 * 0.1 = 0.005.
  PinEnergies e;
  e.slews = {0.01, 0.3, 1.5};
  e.rise = {{0.1, 0.1 + 0.0025, 0.1}};
  e.fall = {{0.05, 0.05, 0.05}};
  const tockchar::kit::DelayGrid axis{"power_inputs_1", {0.01, 1.5}, {}};
  const auto f = input_pin_power(e, axis, kBound);
  EXPECT_NEAR(f.worst_of_bound, 0.0025 / (0.05 * 0.1025), 1e-9);
  EXPECT_DOUBLE_EQ(f.worst_slew, 0.3);
}

TEST(InputPinPower, AnAxisNodeWithinOneTenThousandthOfASweepSlewMatchesAndJustPastDoesNot) {
  for (double side : {1.0, -1.0}) {
    const PinEnergies e = sweep_with_bump(true, 1, 0.0);
    const tockchar::kit::DelayGrid inside{"power_inputs_1", {0.01, 0.1 * (1 + side * 0.9e-4), 1.5}, {}};
    const tockchar::kit::DelayGrid past{"power_inputs_1", {0.01, 0.1 * (1 + side * 1.1e-4), 1.5}, {}};
    EXPECT_NO_THROW(input_pin_power(e, inside, kBound)) << side;
    EXPECT_THROW(input_pin_power(e, past, kBound), FitError) << side;
  }
}

TEST(InputPinPower, ANodeMissingFromTheSweepOrNoHoldingStateThrows) {
  const PinEnergies e = sweep_with_bump(true, 1, 0.0);
  const tockchar::kit::DelayGrid off{"power_inputs_1", {0.01, 0.2, 1.5}, {}};
  EXPECT_THROW(input_pin_power(e, off, kBound), FitError);
  PinEnergies none;
  none.slews = kSweep;
  EXPECT_THROW(input_pin_power(none, kAxis, kBound), FitError);
}
