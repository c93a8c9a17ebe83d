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
using tockchar::deck::energy_measure_names;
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
  // Per point: alter CLOAD, alter the source, tran, six measures, eight
  // charge measures; then rusage.
  const size_t per = 17;
  ASSERT_EQ(st.size(), points.size() * per + 1) << job.deck;
  for (size_t k = 0; k < points.size(); ++k) {
    const LoadPoint& p = points[k];
    const PointTiming& t = p.timing;
    const std::string where = "point " + p.tag;
    const auto* b = &st[k * per];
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
    // The charges: each supply over each input edge's whole window, then over
    // the last sixth of each window.
    const auto q = energy_measure_names(p.tag);
    ASSERT_EQ(q.size(), 8u);
    const double from[8] = {t.rise_start, t.rise_start, t.fall_start(), t.fall_start(),
                            t.fall_start() - t.settle_after_rise / 6, t.fall_start() - t.settle_after_rise / 6,
                            t.stop() - t.settle_after_fall / 6, t.stop() - t.settle_after_fall / 6};
    const double to[8] = {t.fall_start(), t.fall_start(), t.stop(), t.stop(), t.fall_start(), t.fall_start(), t.stop(), t.stop()};
    for (size_t m = 0; m < 8; ++m) {
      auto w = words(b[9 + m]);
      ASSERT_EQ(w.size(), 7u) << b[9 + m];
      EXPECT_EQ(w[2], q[m]) << where;
      EXPECT_EQ(w[3], "INTEG") << where;
      EXPECT_EQ(w[4], m % 2 == 0 ? "i(VPWR)" : "i(VPB)") << where << " " << q[m];
      expect_deck_number(std::stod(w[5].substr(5)), from[m], where + " " + q[m] + " from");
      expect_deck_number(std::stod(w[6].substr(3)), to[m], where + " " + q[m] + " to");
    }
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
                                                 {"pin_capacitance.sp", "pin capacitance"},
                                                 {"input_power.sp", "input-pin energy"}};
  const std::map<std::string, std::string> blocks{{"combinational_delay_point.sp", "combinational_delay.sp"},
                                                  {"energy_point.sp", "combinational_delay.sp"},
                                                  {"input_power_point.sp", "input_power.sp"}};
  // The flip-flop's templates (deck/flop_decks.h): their measures are written
  // by the builder into each point's block (flop_point.sp), so their headers
  // name them in words; each still names its arc kind and its measures.
  const std::map<std::string, std::string> flop_kinds{{"flop_clock_to_q.sp", "clock-to-output delay"},
                                                      {"flop_reference.sp", "clock-to-output delay"},
                                                      {"flop_constraint.sp", "setup_rising or hold_rising"},
                                                      {"flop_pulse_width.sp", "min_pulse_width"},
                                                      {"flop_pin_energy.sp", "input-pin internal power"},
                                                      {"flop_leakage.sp", "leakage of a flip-flop"},
                                                      {"flop_leakage_op.sp", "leakage of a flip-flop"},
                                                      {"flop_point.sp", ""}};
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
    if (flop_kinds.count(name)) {
      const auto lines = read_lines(entry.path());
      ASSERT_FALSE(lines.empty()) << name;
      EXPECT_EQ(lines[0].rfind("* ", 0), 0u) << name << ": first line is not a comment";
      if (!flop_kinds.at(name).empty()) {
        EXPECT_NE(lines[0].find("arc kind: "), std::string::npos) << name;
        EXPECT_NE(lines[0].find(flop_kinds.at(name)), std::string::npos) << name << ": " << lines[0];
        std::string header;
        for (size_t i = 0; i < lines.size() && !lines[i].empty() && lines[i][0] == '*'; ++i) header += lines[i] + "\n";
        EXPECT_TRUE(std::regex_search(header, std::regex("\\b(Measures|Prints)\\b"))) << name;
        std::string all;
        for (const auto& l : lines) all += l + "\n";
        EXPECT_NE(all.find("\n.option num_threads=1\n"), std::string::npos) << name << ": no one thread a run";
      }
      continue;
    }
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
  EXPECT_EQ(seen.size(), kinds.size() + blocks.size() + flop_kinds.size());
  for (const auto& [name, kind] : flop_kinds) EXPECT_TRUE(seen.count(name)) << name << " is missing";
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

// ---- energy measure names ----

TEST(EnergyMeasureNames, AreTheFourWindowChargesThenTheFourTailChargesEachWithTheTag) {
  EXPECT_EQ(energy_measure_names("l7"),
            (std::vector<std::string>{"q_vpwr_in_rise_l7", "q_vpb_in_rise_l7", "q_vpwr_in_fall_l7", "q_vpb_in_fall_l7",
                                      "qt_vpwr_in_rise_l7", "qt_vpb_in_rise_l7", "qt_vpwr_in_fall_l7", "qt_vpb_in_fall_l7"}));
  EXPECT_EQ(tockchar::deck::held_output_measure_names("s3"), (std::vector<std::string>{"out_min_s3", "out_max_s3"}));
}

TEST(EnergyProbeMeasureNames, AreFourChargesAnOffsetInOffsetOrder) {
  const auto& off = tockchar::deck::energy_probe_offsets();
  ASSERT_EQ(off.size(), 11u);
  for (size_t k = 0; k + 1 < off.size(); ++k) EXPECT_LT(off[k], off[k + 1]);
  const auto n = tockchar::deck::energy_probe_measure_names("l1");
  ASSERT_EQ(n.size(), 4 * off.size());
  for (size_t k = 0; k < off.size(); ++k) {
    const std::string s = "_" + std::to_string(k) + "_l1";
    EXPECT_EQ(n[4 * k], "eq_vpwr_in_rise" + s);
    EXPECT_EQ(n[4 * k + 1], "eq_vpb_in_rise" + s);
    EXPECT_EQ(n[4 * k + 2], "eq_vpwr_in_fall" + s);
    EXPECT_EQ(n[4 * k + 3], "eq_vpb_in_fall" + s);
  }
}

// ---- the probe's charge readings ----

TEST(DelaySweepJob, AProbeDeckReadsBothSuppliesAtEachOffsetFromEachRampsStartAndADelayDeckDoesNot) {
  auto ctx = context();
  const double slew = 0.0530;
  const std::vector<LoadPoint> points{generous_point(ctx, "l0", slew, 0.0005), generous_point(ctx, "l1", slew, 0.18)};
  const auto probe = delay_sweep_job(ctx, {"A", "Y", {}, true}, slew, points, "probe", "s0");
  const auto delay = delay_sweep_job(ctx, {"A", "Y", {}, true}, slew, points, "delay", "s0");
  const auto& off = tockchar::deck::energy_probe_offsets();
  const auto st = control_statements(probe.deck);
  const size_t per = 17 + 4 * off.size();
  ASSERT_EQ(st.size(), points.size() * per + 1) << probe.deck;
  for (size_t k = 0; k < points.size(); ++k) {
    const PointTiming& t = points[k].timing;
    const auto names = tockchar::deck::energy_probe_measure_names(points[k].tag);
    const auto* b = &st[k * per + 17];
    for (size_t o = 0; o < off.size(); ++o)
      for (size_t m = 0; m < 4; ++m) {
        const auto w = words(b[4 * o + m]);
        const std::string where = points[k].tag + " " + names[4 * o + m];
        ASSERT_EQ(w.size(), 7u) << b[4 * o + m];
        EXPECT_EQ(w[0], "meas") << where;
        EXPECT_EQ(w[2], names[4 * o + m]) << where;
        EXPECT_EQ(w[3], "INTEG") << where;
        EXPECT_EQ(w[4], m % 2 == 0 ? "i(VPWR)" : "i(VPB)") << where;
        const double start = m < 2 ? t.rise_start : t.fall_start();
        expect_deck_number(std::stod(w[5].substr(5)), start, where + " from");
        expect_deck_number(std::stod(w[6].substr(3)), start + off[o], where + " to");
      }
  }
  EXPECT_EQ(st.back(), "rusage");
  EXPECT_EQ(lines_starting(probe.deck, "meas tran eq_").size(), points.size() * 4 * off.size());
  EXPECT_TRUE(lines_starting(delay.deck, "meas tran eq_").empty());
  EXPECT_EQ(control_statements(delay.deck).size(), points.size() * 17 + 1);
}

TEST(DelaySweepJob, AProbeRefusesAWindowShorterThanTheLastOffsetOnEitherEdge) {
  auto ctx = context();
  const double slew = 0.0530, last = tockchar::deck::energy_probe_offsets().back();
  const PointTiming base = generous_timing(ctx.thresholds, slew * 1e-9);
  const double d = 0.1e-12;
  for (bool rise : {true, false})
    for (double delta : {d, -d}) {
      PointTiming t = base;
      if (rise) t.settle_after_rise = last - t.ramp_rise + delta;
      else t.settle_after_fall = last - t.ramp_fall + delta;
      const std::vector<LoadPoint> p{{"l0", 0.01, t}};
      const std::string where = std::string(rise ? "rise" : "fall") + (delta > 0 ? " inside" : " past");
      if (delta > 0) EXPECT_NO_THROW(delay_sweep_job(ctx, {"A", "Y", {}, true}, slew, p, "probe", "s0")) << where;
      else EXPECT_THROW(delay_sweep_job(ctx, {"A", "Y", {}, true}, slew, p, "probe", "s0"), DeckError) << where;
      // A delay deck reads no offset: the same window is accepted.
      EXPECT_NO_THROW(delay_sweep_job(ctx, {"A", "Y", {}, true}, slew, p, "delay", "s0")) << where;
    }
}

// ---- sized_timing: the energy's extra settling time ----

TEST(SizedTiming, EnergyExtraAddsToTheEdgeSizedWindowOfItsOwnEdge) {
  const auto th = kit_thresholds();
  const double slew = 0.12e-9, ramp = slew / 0.6;
  for (const auto& [extra_rise, extra_fall] : {std::pair{1.3e-9, 0.4e-9}, std::pair{0.4e-9, 1.3e-9}}) {
    Response r{350e-12, 80e-12, 150e-12, 30e-12};
    const PointTiming without = sized_timing(th, slew, r);
    r.energy_extra_after_rise = extra_rise;
    r.energy_extra_after_fall = extra_fall;
    const PointTiming t = sized_timing(th, slew, r);
    EXPECT_NEAR(t.settle_after_rise, tockchar::deck::edge_settle(350e-12, ramp, 80e-12) + extra_rise, 1e-21);
    EXPECT_NEAR(t.settle_after_fall, tockchar::deck::edge_settle(150e-12, ramp, 30e-12) + extra_fall, 1e-21);
    EXPECT_NEAR(t.settle_after_rise - without.settle_after_rise, extra_rise, 1e-21);
    EXPECT_NEAR(t.settle_after_fall - without.settle_after_fall, extra_fall, 1e-21);
    EXPECT_DOUBLE_EQ(t.max_step, without.max_step);
  }
}

TEST(SizedTiming, ANegativeOrNonFiniteEnergyExtraIsRefusedAndZeroIsAccepted) {
  const auto th = kit_thresholds();
  const Response good{100e-12, 50e-12, 120e-12, 60e-12};
  for (auto field : {&Response::energy_extra_after_rise, &Response::energy_extra_after_fall}) {
    Response zero = good;
    zero.*field = 0.0;
    EXPECT_NO_THROW(sized_timing(th, 0.1e-9, zero));
    Response tiny = good;
    tiny.*field = 1e-18;
    EXPECT_NO_THROW(sized_timing(th, 0.1e-9, tiny));
    for (double bad : {-1e-18, -1e-9, std::numeric_limits<double>::quiet_NaN(), std::numeric_limits<double>::infinity(),
                       -std::numeric_limits<double>::infinity()}) {
      Response r = good;
      r.*field = bad;
      EXPECT_THROW(sized_timing(th, 0.1e-9, r), DeckError) << bad;
    }
  }
}

TEST(EdgeSettle, IsTheCrossingPastTheRampPlusSixEdges) {
  const double ramp = 200e-12, edge = 40e-12, d = 1e-12;
  EXPECT_NEAR(tockchar::deck::edge_settle(ramp - d, ramp, edge), 6 * edge, 1e-24);
  EXPECT_NEAR(tockchar::deck::edge_settle(ramp, ramp, edge), 6 * edge, 1e-24);
  EXPECT_NEAR(tockchar::deck::edge_settle(ramp + d, ramp, edge), d + 6 * edge, 1e-24);
  EXPECT_NEAR(tockchar::deck::edge_settle(350e-12, ramp, 10e-12), 150e-12 + 60e-12, 1e-24);
}

// ---- pin_energy_timing ----

TEST(PinEnergyTiming, EachWindowIsOneNanosecondAndTheStepTheLesserOfTheFasterRampOverTenAndTwoPicoseconds) {
  EXPECT_EQ(tockchar::deck::kPinSettleSeconds, 1e-9);
  EXPECT_EQ(tockchar::deck::kPinMaxStepSeconds, 2e-12);
  // Unequal ramps in both orders: ramps of 10 and 7.5 ps, the faster over ten 0.75 ps.
  for (const auto& [rise_span, fall_span] : {std::pair{0.6, 0.8}, std::pair{0.8, 0.6}}) {
    const auto th = uneven_thresholds(rise_span, fall_span);
    const PointTiming t = tockchar::deck::pin_energy_timing(th, 6e-12);
    EXPECT_NEAR(t.ramp_rise, 6e-12 / rise_span, 1e-24);
    EXPECT_NEAR(t.ramp_fall, 6e-12 / fall_span, 1e-24);
    EXPECT_EQ(t.settle_after_rise, 1e-9);
    EXPECT_EQ(t.settle_after_fall, 1e-9);
    EXPECT_NEAR(t.max_step, 0.75e-12, 1e-24) << rise_span;
  }
  // The 2 ps cap: a faster ramp of 20 ps gives exactly 2 ps.
  const auto th = kit_thresholds();  // ramp = slew / 0.6
  EXPECT_NEAR(tockchar::deck::pin_energy_timing(th, 19.8e-12 * 0.6).max_step, 1.98e-12, 1e-24);  // just inside
  EXPECT_DOUBLE_EQ(tockchar::deck::pin_energy_timing(th, 20.2e-12 * 0.6).max_step, 2e-12);        // just past
  EXPECT_DOUBLE_EQ(tockchar::deck::pin_energy_timing(th, 1.5e-9).max_step, 2e-12);
}

// ---- pin_energy_job ----

namespace {

// inv_1's subcircuit text under a two-data-input, one-select cell's pins
// (the deck is only read here).
DeckContext mux_context() {
  DeckContext c = context();
  c.subckt.pins = {"A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "X"};
  c.subckt.name = "mux2";
  return c;
}

tockchar::deck::SlewPoint slew_point(const DeckContext& ctx, const std::string& tag, double slew) {
  return {tag, slew, tockchar::deck::pin_energy_timing(ctx.thresholds, slew * ctx.units.time)};
}

}  // namespace

TEST(PinEnergyJob, HoldsOneBlockASlewWithItsTagsTheHeldSideInputsTheLoadAndTheMeasures) {
  const DeckContext ctx = mux_context();
  const ArcPins toggle{"S", "X", {{"A0", true}, {"A1", true}}, false};
  // Tags not in slew order.
  const std::vector<tockchar::deck::SlewPoint> points{slew_point(ctx, "s2", 0.5), slew_point(ctx, "s0", 0.01)};
  const auto job = tockchar::deck::pin_energy_job(ctx, toggle, points, 0.0095206, "h1");
  EXPECT_EQ(job.name, "mux2__" + ctx.corner.name + "__pin_energy__S__h1");
  EXPECT_EQ(job.deck.find('{'), std::string::npos) << "unfilled placeholder";
  EXPECT_EQ(job.deck.find('}'), std::string::npos) << "unfilled placeholder";
  EXPECT_EQ(lines_starting(job.deck, ".option num_threads=1").size(), 1u);
  EXPECT_DOUBLE_EQ(std::stod(words(one_line(job.deck, ".temp"))[1]), 2.5);
  EXPECT_EQ(job.model_files, ctx.models.files);
  EXPECT_NE(job.deck.find("input S under A0&A1, output X held"), std::string::npos) << job.deck;
  // The held side inputs and the toggled input on the cell's pins.
  for (const std::string pin : {"A0", "A1"}) {
    const auto w = words(one_line(job.deck, "VSIDE_" + pin));
    ASSERT_EQ(w.size(), 4u);
    EXPECT_EQ(w[1], pin == "A0" ? "n_a0" : "n_a1");
    EXPECT_EQ(w[2], "0");
    EXPECT_DOUBLE_EQ(std::stod(w[3]), 1.8) << pin;
  }
  EXPECT_EQ(words(one_line(job.deck, "XDUT")),
            (std::vector<std::string>{"XDUT", "n_a0", "n_a1", "in", "vgnd", "vnb", "vpb", "vpwr", "out", "mux2"}));
  // The load, in farads, on the output, set once for every point.
  const auto c = words(one_line(job.deck, "CLOAD"));
  ASSERT_EQ(c.size(), 4u);
  EXPECT_EQ(c[1], "out");
  EXPECT_EQ(c[2], "0");
  expect_deck_number(std::stod(c[3]), 0.0095206e-12, "load");
  EXPECT_TRUE(lines_starting(job.deck, "alter CLOAD").empty());

  // Per point: alter the source, tran, eight charge measures, the output's
  // two extremes; then rusage.
  const auto st = control_statements(job.deck);
  const size_t per = 12;
  ASSERT_EQ(st.size(), points.size() * per + 1) << job.deck;
  double cost = 0;
  for (size_t k = 0; k < points.size(); ++k) {
    const auto& p = points[k];
    const PointTiming& t = p.timing;
    cost += t.stop() / t.max_step;
    const std::string where = "point " + p.tag;
    const auto* b = &st[k * per];
    const auto pulse = numbers_between(b[0], "= [", "]");
    ASSERT_EQ(pulse.size(), 7u) << b[0];
    EXPECT_EQ(pulse[0], 0.0);
    EXPECT_DOUBLE_EQ(pulse[1], 1.8);
    expect_deck_number(pulse[2], t.rise_start, where + " delay");
    expect_deck_number(pulse[3], ramp_time(ctx.thresholds, p.slew * 1e-9, true), where + " rising ramp");
    expect_deck_number(pulse[4], ramp_time(ctx.thresholds, p.slew * 1e-9, false), where + " falling ramp");
    expect_deck_number(pulse[5], t.settle_after_rise, where + " high time");
    const auto tran = words(b[1]);
    ASSERT_EQ(tran.size(), 5u) << b[1];
    EXPECT_EQ(tran[0], "tran");
    expect_deck_number(std::stod(tran[1]), t.max_step, where + " step");
    EXPECT_GT(std::stod(tran[2]), t.stop()) << where;
    EXPECT_EQ(tran[3], "0");
    expect_deck_number(std::stod(tran[4]), t.max_step, where + " max step");
    const auto q = energy_measure_names(p.tag);
    const double from[8] = {t.rise_start, t.rise_start, t.fall_start(), t.fall_start(),
                            t.fall_start() - t.settle_after_rise / 6, t.fall_start() - t.settle_after_rise / 6,
                            t.stop() - t.settle_after_fall / 6, t.stop() - t.settle_after_fall / 6};
    const double to[8] = {t.fall_start(), t.fall_start(), t.stop(), t.stop(), t.fall_start(), t.fall_start(), t.stop(), t.stop()};
    for (size_t m = 0; m < 8; ++m) {
      const auto w = words(b[2 + m]);
      ASSERT_EQ(w.size(), 7u) << b[2 + m];
      EXPECT_EQ(w[0], "meas");
      EXPECT_EQ(w[2], q[m]) << where;
      EXPECT_EQ(w[3], "INTEG") << where;
      EXPECT_EQ(w[4], m % 2 == 0 ? "i(VPWR)" : "i(VPB)") << where << " " << q[m];
      expect_deck_number(std::stod(w[5].substr(5)), from[m], where + " " + q[m] + " from");
      expect_deck_number(std::stod(w[6].substr(3)), to[m], where + " " + q[m] + " to");
    }
    const auto held = tockchar::deck::held_output_measure_names(p.tag);
    for (size_t m = 0; m < 2; ++m) {
      const auto w = words(b[10 + m]);
      ASSERT_EQ(w.size(), 7u) << b[10 + m];
      EXPECT_EQ(w[2], held[m]) << where;
      EXPECT_EQ(w[3], m == 0 ? "MIN" : "MAX") << where;
      EXPECT_EQ(w[4], "v(out)") << where;
      EXPECT_EQ(w[5], "FROM=0") << where;
      expect_deck_number(std::stod(w[6].substr(3)), t.stop(), where + " " + held[m] + " to");
    }
  }
  EXPECT_EQ(st.back(), "rusage");
  EXPECT_NEAR(job.cost, cost, 1e-9 * cost);
}

TEST(PinEnergyJob, ALowSideInputIsHeldAtZeroAndNoSideStateIsNamedNone) {
  const DeckContext mux = mux_context();
  const auto low = tockchar::deck::pin_energy_job(mux, {"S", "X", {{"A0", false}, {"A1", true}}, false},
                                                  {slew_point(mux, "s0", 0.1)}, 0.001, "h0");
  EXPECT_DOUBLE_EQ(std::stod(words(one_line(low.deck, "VSIDE_A0"))[3]), 0.0);
  EXPECT_DOUBLE_EQ(std::stod(words(one_line(low.deck, "VSIDE_A1"))[3]), 1.8);
  EXPECT_NE(low.deck.find("under !A0&A1,"), std::string::npos);
  const DeckContext inv = context();
  const auto none = tockchar::deck::pin_energy_job(inv, {"A", "Y", {}, true}, {slew_point(inv, "s0", 0.1)}, 0.001, "h0");
  EXPECT_TRUE(lines_starting(none.deck, "VSIDE_").empty());
  EXPECT_NE(none.deck.find("under (none),"), std::string::npos);
}

TEST(PinEnergyJob, RefusesAnEmptyListAndRampsThatAreNotTheSlews) {
  DeckContext ctx = mux_context();
  ctx.thresholds = uneven_thresholds(0.6, 0.8);  // unequal ramps, so the two are told apart
  const ArcPins toggle{"S", "X", {{"A0", true}, {"A1", true}}, false};
  EXPECT_THROW(tockchar::deck::pin_energy_job(ctx, toggle, {}, 0.001, "h0"), DeckError);
  for (bool rise : {true, false}) {
    for (double scale : {1 + 1e-12, 1 - 1e-12}) {  // just inside the 1e-9 tolerance
      auto p = slew_point(ctx, "s0", 0.1);
      (rise ? p.timing.ramp_rise : p.timing.ramp_fall) *= scale;
      EXPECT_NO_THROW(tockchar::deck::pin_energy_job(ctx, toggle, {p}, 0.001, "h0")) << rise << " " << scale;
    }
    for (double scale : {1 + 1e-6, 1 - 1e-6}) {  // just past it
      auto p = slew_point(ctx, "s0", 0.1);
      (rise ? p.timing.ramp_rise : p.timing.ramp_fall) *= scale;
      EXPECT_THROW(tockchar::deck::pin_energy_job(ctx, toggle, {p}, 0.001, "h0"), DeckError) << rise << " " << scale;
    }
  }
  // The second point's timing is another slew's.
  auto other = slew_point(ctx, "s1", 0.2);
  other.slew = 0.1;
  EXPECT_THROW(tockchar::deck::pin_energy_job(ctx, toggle, {slew_point(ctx, "s0", 0.1), other}, 0.001, "h0"), DeckError);
}

// ---- leakage_job: the input sources' currents ----

TEST(LeakageJob, MeasuresEachInputSourcesCurrent) {
  auto ctx = context();
  ctx.subckt.pins = {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"};
  ctx.subckt.name = "nand2";
  const auto job = leakage_job(ctx, {{"A", true}, {"B", false}}, {"Y"}, "A&!B");
  EXPECT_EQ(lines_starting(job.deck, ".measure tran i_in_").size(), 2u);
  for (const std::string pin : {"A", "B"}) {
    const std::string low = pin == "A" ? "a" : "b";
    const auto w = words(one_line(job.deck, ".measure tran i_in_" + low + " "));
    ASSERT_EQ(w.size(), 7u);
    EXPECT_EQ(w[3], "AVG");
    EXPECT_EQ(w[4], "i(VIN_" + pin + ")");
    EXPECT_EQ(w[5], "FROM=5n");
    EXPECT_EQ(w[6], "TO=10n");
  }
}
