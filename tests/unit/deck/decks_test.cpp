// Deck builders on the real templates (TOCKCHAR_SOURCE_DIR/templates) and
// the real kit models (resolve_models on corners/corners.txt's first corner),
// and the time plans of a delay point (generous_timing, sized_timing).
#include "deck/decks.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <limits>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "deck/template.h"
#include "kit/inputs.h"
#include "kit/kit.h"

namespace fs = std::filesystem;
using tockchar::deck::ArcPins;
using tockchar::deck::DeckContext;
using tockchar::deck::DeckError;
using tockchar::deck::delay_measure_names;
using tockchar::deck::delay_sweep_job;
using tockchar::deck::generous_timing;
using tockchar::deck::kEdgeStepFraction;
using tockchar::deck::kRampStepFraction;
using tockchar::deck::kSettleEdges;
using tockchar::deck::leakage_job;
using tockchar::deck::LoadPoint;
using tockchar::deck::pin_capacitance_job;
using tockchar::deck::PointTiming;
using tockchar::deck::ramp_time;
using tockchar::deck::Response;
using tockchar::deck::sized_timing;

namespace {

const std::string kTemplates = TOCKCHAR_SOURCE_DIR "/templates";

tockchar::kit::Thresholds kit_thresholds(double derate = 1.0) {
  tockchar::kit::Thresholds t{};
  t.input_rise = t.input_fall = t.output_rise = t.output_fall = 0.5;
  t.slew_lower_rise = t.slew_lower_fall = 0.2;
  t.slew_upper_rise = t.slew_upper_fall = 0.8;
  t.slew_derate = derate;
  return t;
}

// Thresholds whose rise and fall slews span unequal parts of the supply, so
// the rising and falling input ramps of one slew differ: the rise spans
// `rise_span`, the fall `fall_span` (both centred on half the supply).
tockchar::kit::Thresholds uneven_thresholds(double rise_span, double fall_span) {
  tockchar::kit::Thresholds t = kit_thresholds();
  t.slew_lower_rise = 0.5 - rise_span / 2;
  t.slew_upper_rise = 0.5 + rise_span / 2;
  t.slew_lower_fall = 0.5 - fall_span / 2;
  t.slew_upper_fall = 0.5 + fall_span / 2;
  return t;
}

// The project's first corner and inv_1, with the corner's temperature set to
// 2.5 C so that the .temp line is checked against a value that is not the
// default.
DeckContext context(double derate = 1.0) {
  DeckContext c;
  c.corner = tockchar::kit::parse_corner_file(TOCKCHAR_SOURCE_DIR "/corners/corners.txt").at(0);
  c.models = tockchar::kit::resolve_models(c.corner);
  c.corner.temperature = 2.5;
  c.subckt = tockchar::kit::read_subckts(TOCKCHAR_SOURCE_DIR "/cells/inv_1.spice").at("inv_1");
  c.thresholds = kit_thresholds(derate);
  c.units = {1e-9, 1e-12, 1.0, 1e-9, 1e-3};
  c.templates_dir = kTemplates;
  return c;
}

// One load point with the generous time plan of `slew` (library units).
LoadPoint generous_point(const DeckContext& ctx, const std::string& tag, double slew, double load) {
  return LoadPoint{tag, load, generous_timing(ctx.thresholds, slew * ctx.units.time)};
}

// A one-point sweep deck: the shape most facts below are checked on.
tockchar::run::Job one_point_job(const DeckContext& ctx, const ArcPins& arc, double slew, double load,
                                 const std::string& tag = "t") {
  return delay_sweep_job(ctx, arc, slew, {generous_point(ctx, "l0", slew, load)}, "delay", tag);
}

std::vector<std::string> lines_of(const std::string& text) {
  std::vector<std::string> out;
  std::stringstream ss(text);
  for (std::string l; std::getline(ss, l);) out.push_back(l);
  return out;
}

std::vector<std::string> words(const std::string& line) {
  std::vector<std::string> w;
  std::stringstream ss(line);
  for (std::string x; ss >> x;) w.push_back(x);
  return w;
}

// The lines that start with `head` (after leading blanks).
std::vector<std::string> lines_starting(const std::string& deck, const std::string& head) {
  std::vector<std::string> out;
  for (const auto& l : lines_of(deck)) {
    auto b = l.find_first_not_of(" \t");
    if (b != std::string::npos && l.compare(b, head.size(), head) == 0) out.push_back(l.substr(b));
  }
  return out;
}

std::string one_line(const std::string& deck, const std::string& head) {
  auto ls = lines_starting(deck, head);
  EXPECT_EQ(ls.size(), 1u) << "lines starting '" << head << "'";
  return ls.empty() ? "" : ls[0];
}

// The numbers between `open` and `close` on a line: "PULSE(" ... ")" or "= [" ... "]".
std::vector<double> numbers_between(const std::string& line, const std::string& open, const std::string& close) {
  auto b = line.find(open);
  if (b == std::string::npos) return {};
  b += open.size();
  auto e = line.find(close, b);
  std::vector<double> out;
  for (const auto& w : words(line.substr(b, e - b))) out.push_back(std::stod(w));
  return out;
}

// "TRIG v(in) VAL=... RISE=1 TARG v(out) VAL=... FALL=1": the TRIG and TARG edges.
std::pair<std::string, std::string> measure_edges(const std::string& line) {
  std::smatch m;
  std::regex re(R"(TRIG .*?\b(RISE|FALL)=1 TARG .*?\b(RISE|FALL)=1)");
  if (!std::regex_search(line, m, re)) return {"", ""};
  return {m[1], m[2]};
}

double val_of(const std::string& line, int which) {  // which-th VAL= on the line
  size_t p = 0;
  for (int k = 0; k <= which; ++k) {
    p = line.find("VAL=", p);
    if (p == std::string::npos) return NAN;
    p += 4;
  }
  return std::stod(line.substr(p));
}

double at_of(const std::string& line) {  // the AT= of a FIND measure
  auto p = line.find("AT=");
  return p == std::string::npos ? NAN : std::stod(line.substr(p + 3));
}

using Edges = std::pair<std::string, std::string>;

// The TRIG and TARG edges of the deck's `meas tran <name>` line.
Edges edges_of(const std::string& deck, const std::string& name) {
  return measure_edges(one_line(deck, "meas tran " + name + " "));
}

// The TRIG and TARG levels (VAL=, volts) of the deck's `meas tran <name>` line.
void expect_levels(const std::string& deck, const std::string& name, double trig, double targ) {
  const std::string line = one_line(deck, "meas tran " + name + " ");
  EXPECT_NEAR(val_of(line, 0), trig, 1e-9) << line;
  EXPECT_NEAR(val_of(line, 1), targ, 1e-9) << line;
}

// The statements of the deck's .control block (comments and blank lines left out).
std::vector<std::string> control_statements(const std::string& deck) {
  std::vector<std::string> out;
  bool inside = false;
  for (const auto& l : lines_of(deck)) {
    auto w = words(l);
    if (w.empty() || w[0][0] == '*') continue;
    if (w[0] == ".control") {
      inside = true;
      continue;
    }
    if (w[0] == ".endc") break;
    if (inside) out.push_back(l.substr(l.find_first_not_of(" \t")));
  }
  return out;
}

// A relative comparison for the 10-significant-digit numbers of a deck.
void expect_deck_number(double got, double want, const std::string& what) {
  EXPECT_NEAR(got, want, 2e-9 * std::fabs(want)) << what;
}

}  // namespace

TEST(DelaySweepJob, DeckRunsOneThreadAtTheCornerTemperature) {
  auto ctx = context();
  auto job = one_point_job(ctx, {"A", "Y", {}, true}, 0.1224745, 0.0095206, "s3");
  EXPECT_EQ(lines_starting(job.deck, ".option num_threads=1").size(), 1u);
  auto temp = words(one_line(job.deck, ".temp"));
  ASSERT_EQ(temp.size(), 2u);
  EXPECT_DOUBLE_EQ(std::stod(temp[1]), 2.5);
  EXPECT_EQ(job.deck.find('{'), std::string::npos) << "unfilled placeholder";
  EXPECT_EQ(job.deck.find('}'), std::string::npos) << "unfilled placeholder";
  EXPECT_EQ(job.name, "inv_1__" + ctx.corner.name + "__delay__A__Y__s3");
}

TEST(DelaySweepJob, KindAndTagNameTheJob) {
  auto ctx = context();
  const double slew = 0.1;
  auto job = delay_sweep_job(ctx, {"A", "Y", {}, true}, slew, {generous_point(ctx, "l0", slew, 0.01)}, "probe", "s1");
  EXPECT_EQ(job.name, "inv_1__" + ctx.corner.name + "__probe__A__Y__s1");
}

TEST(DelaySweepJob, DeckIncludesTheReducedKitModelSet) {
  auto ctx = context();
  auto job = one_point_job(ctx, {"A", "Y", {}, true}, 0.1, 0.01);
  EXPECT_EQ(job.model_files, ctx.models.files);
  for (const auto& f : ctx.models.files) EXPECT_NE(job.deck.find(".include " + f + "\n"), std::string::npos) << f;
  for (const auto& p : ctx.models.params) EXPECT_NE(job.deck.find(p + "\n"), std::string::npos) << p;
  EXPECT_EQ(job.spiceinit, ctx.models.spiceinit);
  EXPECT_NE(job.deck.find(".subckt inv_1"), std::string::npos);
}

TEST(DelaySweepJob, FullModelsIncludeTheCornersLibSectionOnly) {
  auto ctx = context();
  ctx.full_models = true;
  auto job = one_point_job(ctx, {"A", "Y", {}, true}, 0.1, 0.01);
  EXPECT_EQ(job.model_files, std::vector<std::string>{ctx.models.full_lib_file});
  EXPECT_EQ(one_line(job.deck, ".lib "), ".lib " + ctx.models.full_lib_file + " " + ctx.corner.process);
  EXPECT_TRUE(lines_starting(job.deck, ".include").empty());
}

TEST(DelaySweepJob, RampFullSwingTimeIsSlewTimesDerateOverSixTenths) {
  for (double derate : {1.0, 0.5}) {
    auto ctx = context(derate);
    const double slew = 0.1224745;  // ns
    const LoadPoint p = generous_point(ctx, "l0", slew, 0.0095206);
    auto job = delay_sweep_job(ctx, {"A", "Y", {}, true}, slew, {p}, "delay", "t");
    const double want = slew * 1e-9 * derate / 0.6;
    // The source as written and as each point alters it: v1 v2 td tr tf pw per.
    const auto written = numbers_between(one_line(job.deck, "VIN "), "PULSE(", ")");
    const auto altered = numbers_between(one_line(job.deck, "alter @VIN[pulse]"), "= [", "]");
    for (const auto* n : {&written, &altered}) {
      ASSERT_EQ(n->size(), 7u);
      EXPECT_EQ((*n)[0], 0.0);
      EXPECT_DOUBLE_EQ((*n)[1], 1.8);
      expect_deck_number((*n)[2], p.timing.rise_start, "delay before the rise");
      expect_deck_number((*n)[3], want, "rising ramp, derate " + std::to_string(derate));
      expect_deck_number((*n)[4], want, "falling ramp, derate " + std::to_string(derate));
    }
    // The input stays high for the settle window after its rising ramp.
    expect_deck_number(altered[5], p.timing.settle_after_rise, "high time");
    EXPECT_GT(altered[5], 0.0);
    EXPECT_NEAR(ramp_time(ctx.thresholds, slew * 1e-9, true), want, want * 1e-12);
    EXPECT_NEAR(ramp_time(ctx.thresholds, slew * 1e-9, false), want, want * 1e-12);
  }
}

TEST(DelaySweepJob, LoadIsInFarads) {
  auto ctx = context();
  auto job = one_point_job(ctx, {"A", "Y", {}, true}, 0.1, 0.0095206);
  auto w = words(one_line(job.deck, "alter CLOAD"));
  ASSERT_EQ(w.size(), 4u);
  EXPECT_EQ(w[2], "=");
  EXPECT_NEAR(std::stod(w[3]), 0.0095206e-12, 1e-24);
  // The load element the alter lines set sits on the output node.
  auto c = words(one_line(job.deck, "CLOAD"));
  ASSERT_EQ(c.size(), 4u);
  EXPECT_EQ(c[1], "out");
}

TEST(DelaySweepJob, NegativeArcMeasuresFallingOutputAfterRisingInput) {
  auto job = one_point_job(context(), {"A", "Y", {}, true}, 0.1, 0.01);
  EXPECT_EQ(edges_of(job.deck, "delay_in_rise_l0"), Edges("RISE", "FALL"));
  EXPECT_EQ(edges_of(job.deck, "delay_in_fall_l0"), Edges("FALL", "RISE"));
  EXPECT_EQ(edges_of(job.deck, "slew_in_rise_l0"), Edges("FALL", "FALL"));
  EXPECT_EQ(edges_of(job.deck, "slew_in_fall_l0"), Edges("RISE", "RISE"));
  // Falling output slew runs from 80 % down to 20 % of 1.8 V.
  expect_levels(job.deck, "slew_in_rise_l0", 0.8 * 1.8, 0.2 * 1.8);
  expect_levels(job.deck, "delay_in_rise_l0", 0.9, 0.9);
}

TEST(DelaySweepJob, PositiveArcMeasuresRisingOutputAfterRisingInput) {
  auto job = one_point_job(context(), {"A", "Y", {}, false}, 0.1, 0.01);
  EXPECT_EQ(edges_of(job.deck, "delay_in_rise_l0"), Edges("RISE", "RISE"));
  EXPECT_EQ(edges_of(job.deck, "delay_in_fall_l0"), Edges("FALL", "FALL"));
  EXPECT_EQ(edges_of(job.deck, "slew_in_rise_l0"), Edges("RISE", "RISE"));
  expect_levels(job.deck, "slew_in_rise_l0", 0.2 * 1.8, 0.8 * 1.8);
}

TEST(DelaySweepJob, DutPinsFollowTheSubcircuitOrderAndSideInputsGetSources) {
  auto ctx = context();
  ctx.subckt.pins = {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"};
  ctx.subckt.name = "nand2";
  auto job = one_point_job(ctx, {"A", "Y", {{"B", true}}, true}, 0.1, 0.01);
  EXPECT_EQ(words(one_line(job.deck, "XDUT")),
            (std::vector<std::string>{"XDUT", "in", "n_b", "vgnd", "vnb", "vpb", "vpwr", "out", "nand2"}));
  auto side = words(one_line(job.deck, "VSIDE_B"));
  ASSERT_EQ(side.size(), 4u);
  EXPECT_EQ(side[1], "n_b");
  EXPECT_DOUBLE_EQ(std::stod(side[3]), 1.8);
}

TEST(DelaySweepJob, HoldsOnePointBlockPerLoadWithItsTagsAndMeasureNames) {
  auto ctx = context();
  const double slew = 0.0530;
  // Three loads, each with its own time plan (sized from unequal responses),
  // tags not in load order.
  const std::vector<LoadPoint> points{
      {"l9", 0.18, sized_timing(ctx.thresholds, slew * 1e-9, {900e-12, 1500e-12, 700e-12, 1900e-12})},
      {"l0", 0.0005, sized_timing(ctx.thresholds, slew * 1e-9, {60e-12, 20e-12, 70e-12, 30e-12})},
      {"l4", 0.0254, sized_timing(ctx.thresholds, slew * 1e-9, {200e-12, 300e-12, 250e-12, 400e-12})}};
  auto job = delay_sweep_job(ctx, {"A", "Y", {}, true}, slew, points, "delay", "s2");
  EXPECT_EQ(lines_starting(job.deck, ".option num_threads=1").size(), 1u);
  EXPECT_EQ(words(one_line(job.deck, ".temp")).size(), 2u);
  EXPECT_EQ(job.deck.find('{'), std::string::npos) << "unfilled placeholder";

  const auto st = control_statements(job.deck);
  // Per point: alter CLOAD, alter the source, tran, six measures; then rusage.
  ASSERT_EQ(st.size(), points.size() * 9 + 1) << job.deck;
  for (size_t k = 0; k < points.size(); ++k) {
    const LoadPoint& p = points[k];
    const PointTiming& t = p.timing;
    const std::string where = "point " + p.tag;
    const auto* b = &st[k * 9];
    auto cload = words(b[0]);
    ASSERT_EQ(cload.size(), 4u) << b[0];
    EXPECT_EQ(cload[1], "CLOAD") << where;
    expect_deck_number(std::stod(cload[3]), p.load * 1e-12, where + " load");
    const auto pulse = numbers_between(b[1], "= [", "]");
    ASSERT_EQ(pulse.size(), 7u) << b[1];
    expect_deck_number(pulse[5], t.settle_after_rise, where + " high time");
    // tran <step> <stop> 0 <max step>: the stop a little past the last measure.
    auto tran = words(b[2]);
    ASSERT_EQ(tran.size(), 5u) << b[2];
    EXPECT_EQ(tran[0], "tran");
    expect_deck_number(std::stod(tran[1]), t.max_step, where + " step");
    expect_deck_number(std::stod(tran[4]), t.max_step, where + " max step");
    EXPECT_GT(std::stod(tran[2]), t.stop()) << where;
    const auto names = delay_measure_names(p.tag);
    ASSERT_EQ(names.size(), 6u);
    for (size_t m = 0; m < names.size(); ++m) {
      auto w = words(b[3 + m]);
      ASSERT_GE(w.size(), 3u) << b[3 + m];
      EXPECT_EQ(w[0], "meas") << where;
      EXPECT_EQ(w[1], "tran") << where;
      EXPECT_EQ(w[2], names[m]) << where;
    }
    // The rail checks read the output at the end of each settle window.
    expect_deck_number(at_of(b[7]), t.fall_start(), where + " level before the fall");
    expect_deck_number(at_of(b[8]), t.stop(), where + " level at the end");
  }
  EXPECT_EQ(st.back(), "rusage");
}

TEST(DelaySweepJob, RefusesAnEmptySweep) {
  EXPECT_THROW(delay_sweep_job(context(), {"A", "Y", {}, true}, 0.1, {}, "delay", "s0"), DeckError);
}

TEST(DelayMeasureNames, AreTheFourValuesThenTheTwoRailLevelsEachWithTheTag) {
  EXPECT_EQ(delay_measure_names("l7"),
            (std::vector<std::string>{"delay_in_rise_l7", "slew_in_rise_l7", "delay_in_fall_l7", "slew_in_fall_l7",
                                      "level_before_fall_l7", "level_at_end_l7"}));
}

// ---- generous_timing ----

TEST(GenerousTiming, EachWindowIsTenNanosecondsPlusTwiceTheSlowerRamp) {
  // Rise span 0.6, fall span 0.8, then the other way round: the slower ramp
  // is once the rising and once the falling one.
  for (const auto& [rise_span, fall_span] : {std::pair{0.6, 0.8}, std::pair{0.8, 0.6}}) {
    const auto th = uneven_thresholds(rise_span, fall_span);
    const double slew = 0.03e-9;  // ramps of 50 and 37.5 ps
    const PointTiming t = generous_timing(th, slew);
    const double ramp_rise = slew / rise_span, ramp_fall = slew / fall_span;
    EXPECT_NEAR(t.ramp_rise, ramp_rise, 1e-24);
    EXPECT_NEAR(t.ramp_fall, ramp_fall, 1e-24);
    const double slower = std::max(ramp_rise, ramp_fall);
    EXPECT_NEAR(t.settle_after_rise, 10e-9 + 2 * slower, 1e-21) << rise_span << " " << fall_span;
    EXPECT_NEAR(t.settle_after_fall, 10e-9 + 2 * slower, 1e-21) << rise_span << " " << fall_span;
    // A tenth of the faster ramp (here within the 0.5 to 5 ps clamp).
    EXPECT_NEAR(t.max_step, std::min(ramp_rise, ramp_fall) / 10, 1e-24) << rise_span << " " << fall_span;
    EXPECT_DOUBLE_EQ(t.fall_start(), t.rise_start + ramp_rise + t.settle_after_rise);
    EXPECT_DOUBLE_EQ(t.stop(), t.fall_start() + ramp_fall + t.settle_after_fall);
  }
}

TEST(GenerousTiming, MaxStepIsATenthOfTheFasterRampWithinHalfAndFivePicoseconds) {
  const auto th = kit_thresholds();  // ramp = slew / 0.6: max step = slew / 6 inside the clamp
  auto step_for_ramp = [&](double ramp) { return generous_timing(th, ramp * 0.6).max_step; };
  // The 0.5 ps floor: a ramp of 5 ps gives exactly 0.5 ps.
  EXPECT_NEAR(step_for_ramp(5.01e-12), 0.501e-12, 1e-18);  // just inside
  EXPECT_DOUBLE_EQ(step_for_ramp(4.99e-12), 0.5e-12);      // just past
  // The 5 ps cap: a ramp of 50 ps gives exactly 5 ps.
  EXPECT_NEAR(step_for_ramp(49.9e-12), 4.99e-12, 1e-18);  // just inside
  EXPECT_DOUBLE_EQ(step_for_ramp(50.1e-12), 5e-12);       // just past
}

// ---- sized_timing ----

TEST(SizedTiming, WindowAfterEachEdgeCoversTheLaterOfRampAndCrossingPlusSettleEdges) {
  const auto th = kit_thresholds();
  const double slew = 0.12e-9, ramp = slew / 0.6;  // 200 ps, both edges
  // Crossings after the ramp's end on one edge and before it on the other,
  // in both assignments, with unequal edges.
  const Response cases[] = {{350e-12, 80e-12, 150e-12, 30e-12}, {150e-12, 30e-12, 350e-12, 80e-12}};
  for (const Response& r : cases) {
    const PointTiming t = sized_timing(th, slew, r);
    EXPECT_NEAR(t.ramp_rise, ramp, 1e-24);
    EXPECT_NEAR(t.ramp_fall, ramp, 1e-24);
    EXPECT_NEAR(t.settle_after_rise, std::max(0.0, r.cross_after_rise - ramp) + kSettleEdges * r.edge_after_rise, 1e-21);
    EXPECT_NEAR(t.settle_after_fall, std::max(0.0, r.cross_after_fall - ramp) + kSettleEdges * r.edge_after_fall, 1e-21);
  }
  EXPECT_EQ(kSettleEdges, 6.0);
}

TEST(SizedTiming, CrossingJustBeforeOrAfterTheRampsEndMovesTheWindowOnlyAfterIt) {
  const auto th = kit_thresholds();
  const double slew = 0.12e-9, ramp = slew / 0.6, edge = 40e-12, d = 1e-12;
  for (double cross : {ramp - d, ramp, ramp + d}) {
    const PointTiming t = sized_timing(th, slew, {cross, edge, cross, edge});
    const double want = (cross > ramp ? cross - ramp : 0.0) + kSettleEdges * edge;
    EXPECT_NEAR(t.settle_after_rise, want, 1e-21) << cross;
    EXPECT_NEAR(t.settle_after_fall, want, 1e-21) << cross;
  }
}

TEST(SizedTiming, WindowGrowsWithTheExpectedEdge) {
  const auto th = kit_thresholds();
  const double slew = 0.05e-9;
  const PointTiming a = sized_timing(th, slew, {100e-12, 50e-12, 100e-12, 50e-12});
  const PointTiming b = sized_timing(th, slew, {100e-12, 500e-12, 100e-12, 50e-12});
  EXPECT_NEAR(b.settle_after_rise - a.settle_after_rise, kSettleEdges * 450e-12, 1e-21);
  EXPECT_DOUBLE_EQ(b.settle_after_fall, a.settle_after_fall);
}

TEST(SizedTiming, MaxStepIsTheLesserOfTheFasterRampOverTenAndTheFasterEdgeOverForty) {
  EXPECT_EQ(kRampStepFraction, 10.0);
  EXPECT_EQ(kEdgeStepFraction, 40.0);
  // Unequal ramps (rise span 0.6, fall span 0.8, and the other way round)
  // and unequal edges in both orders: a min/max swap on either pair fails.
  for (const auto& [rise_span, fall_span] : {std::pair{0.6, 0.8}, std::pair{0.8, 0.6}}) {
    const auto th = uneven_thresholds(rise_span, fall_span);
    const double slew = 0.06e-9;  // ramps 100 and 75 ps: the faster over ten is 7.5 ps
    const double faster_ramp = std::min(slew / rise_span, slew / fall_span);
    for (const auto& [edge_rise, edge_fall] : {std::pair{200e-12, 600e-12}, std::pair{600e-12, 200e-12}}) {
      // The edges' term wins: 200 ps / 40 = 5 ps < 7.5 ps.
      const PointTiming t = sized_timing(th, slew, {100e-12, edge_rise, 100e-12, edge_fall});
      EXPECT_NEAR(t.max_step, std::min(edge_rise, edge_fall) / kEdgeStepFraction, 1e-24)
          << rise_span << " " << fall_span << " " << edge_rise << " " << edge_fall;
      // The ramps' term wins: 2 ns / 40 = 50 ps > 7.5 ps.
      const PointTiming u = sized_timing(th, slew, {100e-12, 10 * edge_rise, 100e-12, 10 * edge_fall});
      EXPECT_NEAR(u.max_step, faster_ramp / kRampStepFraction, 1e-24)
          << rise_span << " " << fall_span << " " << edge_rise << " " << edge_fall;
    }
  }
}

TEST(SizedTiming, MaxStepNeverFallsBelowFiveHundredthsOfAPicosecond) {
  const auto th = kit_thresholds();
  const double slew = 0.12e-9;  // ramp 200 ps: its term is 20 ps, never the lesser here
  // The floor: an edge of 2 ps gives exactly 0.05 ps.
  const PointTiming inside = sized_timing(th, slew, {10e-12, 2.02e-12, 10e-12, 2.02e-12});
  EXPECT_NEAR(inside.max_step, 0.0505e-12, 1e-20);
  const PointTiming past = sized_timing(th, slew, {10e-12, 1.98e-12, 10e-12, 1.98e-12});
  EXPECT_DOUBLE_EQ(past.max_step, 0.05e-12);
}

TEST(SizedTiming, NonFiniteExpectedValuesThrow) {
  const auto th = kit_thresholds();
  const Response good{100e-12, 50e-12, 120e-12, 60e-12};
  EXPECT_NO_THROW(sized_timing(th, 0.1e-9, good));
  double Response::*fields[] = {&Response::cross_after_rise, &Response::edge_after_rise, &Response::cross_after_fall,
                                &Response::edge_after_fall};
  for (double bad : {std::numeric_limits<double>::quiet_NaN(), std::numeric_limits<double>::infinity(),
                     -std::numeric_limits<double>::infinity()}) {
    for (auto f : fields) {
      Response r = good;
      r.*f = bad;
      EXPECT_THROW(sized_timing(th, 0.1e-9, r), DeckError) << bad;
    }
  }
}

namespace {

// Each of the two fields at zero or below makes sized_timing throw; at the
// least positive value it does not. Returns that just-inside timing.
tockchar::deck::PointTiming expect_non_positive_refused(double Response::*after_rise, double Response::*after_fall) {
  const auto th = kit_thresholds();
  const Response good{100e-12, 50e-12, 120e-12, 60e-12};
  for (double bad : {0.0, -1e-15, -50e-12})
    for (auto field : {after_rise, after_fall}) {
      Response r = good;
      r.*field = bad;
      EXPECT_THROW(sized_timing(th, 0.1e-9, r), DeckError) << bad;
    }
  Response tiny = good;
  tiny.*after_rise = tiny.*after_fall = 1e-18;
  return sized_timing(th, 0.1e-9, tiny);
}

}  // namespace

TEST(SizedTiming, NonPositiveExpectedCrossingsThrow) {
  expect_non_positive_refused(&Response::cross_after_rise, &Response::cross_after_fall);
}

TEST(SizedTiming, NonPositiveExpectedEdgesThrow) {
  // Just inside: the least positive edge is accepted (its step sits on the floor).
  EXPECT_DOUBLE_EQ(expect_non_positive_refused(&Response::edge_after_rise, &Response::edge_after_fall).max_step, 0.05e-12);
}

TEST(LeakageJob, OneSourcePerInputAtItsLevel) {
  auto ctx = context();
  ctx.subckt.pins = {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"};
  ctx.subckt.name = "nand2";
  auto job = leakage_job(ctx, {{"A", true}, {"B", false}}, {"Y"}, "A&!B");
  auto sources = lines_starting(job.deck, "VIN_");
  ASSERT_EQ(sources.size(), 2u);
  std::map<std::string, double> level;
  for (const auto& s : sources) {
    auto w = words(s);
    ASSERT_EQ(w.size(), 4u) << s;
    EXPECT_EQ(w[2], "0") << s;
    level[w[1]] = std::stod(w[3]);
  }
  EXPECT_DOUBLE_EQ(level.at("n_a"), 1.8);
  EXPECT_DOUBLE_EQ(level.at("n_b"), 0.0);
  EXPECT_EQ(words(one_line(job.deck, "XDUT")),
            (std::vector<std::string>{"XDUT", "n_a", "n_b", "vgnd", "vnb", "vpb", "vpwr", "n_y", "nand2"}));
  EXPECT_EQ(lines_starting(job.deck, ".measure tran v_y AVG v(n_y)").size(), 1u);
  EXPECT_EQ(lines_starting(job.deck, ".option num_threads=1").size(), 1u);
  EXPECT_EQ(job.name, "nand2__" + ctx.corner.name + "__leakage__A1B0");
  EXPECT_EQ(job.deck.find('{'), std::string::npos);
}

TEST(LeakageJob, InverterInputLowAndHigh) {
  auto ctx = context();
  for (bool a : {false, true}) {
    auto job = leakage_job(ctx, {{"A", a}}, {"Y"}, a ? "A" : "!A");
    auto w = words(one_line(job.deck, "VIN_A"));
    ASSERT_EQ(w.size(), 4u);
    EXPECT_DOUBLE_EQ(std::stod(w[3]), a ? 1.8 : 0.0);
  }
}

TEST(PinCapacitanceJob, IntegratesTheInputSourceOverBothRamps) {
  auto job = pin_capacitance_job(context(), {"A", "Y", {}, true}, 0.1, 0.0005);
  EXPECT_EQ(lines_starting(job.deck, ".measure tran q_in_rise INTEG i(VIN)").size(), 1u);
  EXPECT_EQ(lines_starting(job.deck, ".measure tran q_in_fall INTEG i(VIN)").size(), 1u);
  EXPECT_EQ(lines_starting(job.deck, ".option num_threads=1").size(), 1u);
  EXPECT_NEAR(std::stod(words(one_line(job.deck, "CLOAD"))[3]), 0.0005e-12, 1e-24);
}

TEST(DeckTemplates, EachStartsWithACommentNamingItsArcKindAndMeasures) {
  // A whole-deck template names its arc kind on its first line and, in its
  // leading comment block, every measure it makes: the combinational delay
  // template's measures are made by the point block it repeats
  // (combinational_delay_point.sp), each named with the point's tag.
  const std::map<std::string, std::string> kinds{{"combinational_delay.sp", "combinational delay"},
                                                 {"leakage.sp", "leakage"},
                                                 {"pin_capacitance.sp", "pin capacitance"}};
  const std::map<std::string, std::string> blocks{{"combinational_delay_point.sp", "combinational_delay.sp"}};
  auto read_lines = [](const fs::path& p) {
    std::ifstream in(p);
    std::vector<std::string> lines;
    for (std::string l; std::getline(in, l);) lines.push_back(l);
    return lines;
  };
  // The measures each template makes, with a block's counted in its deck's.
  std::map<std::string, std::vector<std::string>> measures;
  std::set<std::string> seen;
  for (const auto& entry : fs::directory_iterator(kTemplates)) {
    if (entry.path().extension() != ".sp") continue;
    const std::string name = entry.path().filename().string();
    seen.insert(name);
    ASSERT_TRUE(kinds.count(name) || blocks.count(name)) << name << ": a template this test does not know";
    const std::string owner = blocks.count(name) ? blocks.at(name) : name;
    for (const auto& l : read_lines(entry.path())) {
      auto w = words(l);
      if (w.size() >= 3 && (w[0] == ".measure" || w[0] == "meas") && w[1] == "tran") {
        std::string m = w[2];
        // A block's measure carries the point's tag, which the deck's
        // header writes as _<tag>.
        const std::string tag = "_{tag}";
        if (m.size() > tag.size() && m.compare(m.size() - tag.size(), tag.size(), tag) == 0)
          m = m.substr(0, m.size() - tag.size()) + "_<tag>";
        measures[owner].push_back(m);
      }
    }
    const auto lines = read_lines(entry.path());
    ASSERT_FALSE(lines.empty()) << name;
    EXPECT_EQ(lines[0].rfind("* ", 0), 0u) << name << ": first line is not a comment";
  }
  EXPECT_EQ(seen.size(), kinds.size() + blocks.size());
  for (const auto& [name, kind] : kinds) {
    const auto lines = read_lines(fs::path(kTemplates) / name);
    ASSERT_FALSE(lines.empty()) << name;
    const std::string& first = lines[0];
    auto k = first.find("arc kind:");
    ASSERT_NE(k, std::string::npos) << name << ": first line names no arc kind";
    EXPECT_NE(first.find(kind, k), std::string::npos) << name << ": " << first;
    // The leading comment block names every measure the template makes.
    std::string header;
    for (size_t i = 0; i < lines.size() && !lines[i].empty() && lines[i][0] == '*'; ++i) header += lines[i] + "\n";
    EXPECT_TRUE(std::regex_search(header, std::regex("\\b[Mm]easures\\b"))) << name;
    EXPECT_FALSE(measures[name].empty()) << name;
    for (const auto& m : measures[name])
      EXPECT_TRUE(std::regex_search(header, std::regex("\\b" + m + "(?![A-Za-z0-9_])")))
          << name << ": measure " << m << " not in the header";
  }
}
