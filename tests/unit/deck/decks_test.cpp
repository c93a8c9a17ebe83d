// Deck builders on the real templates (TOCKCHAR_SOURCE_DIR/templates) and
// the real kit models (resolve_models on corners/corners.txt's corner).
#include "deck/decks.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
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
using tockchar::deck::delay_job;
using tockchar::deck::leakage_job;
using tockchar::deck::pin_capacitance_job;
using tockchar::deck::ramp_time;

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

// The project's corner and inv_1, with the corner's temperature set to 2.5 C
// so that the .temp line is checked against a value that is not the default.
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

// The numbers inside PWL( ... ) of a source line.
std::vector<double> pwl_numbers(const std::string& line) {
  auto b = line.find("PWL(");
  auto e = line.find(')', b);
  std::vector<double> out;
  for (const auto& w : words(line.substr(b + 4, e - b - 4))) out.push_back(std::stod(w));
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

using Edges = std::pair<std::string, std::string>;

// The TRIG and TARG edges of the deck's `.measure tran <name>` line.
Edges edges_of(const std::string& deck, const std::string& name) {
  return measure_edges(one_line(deck, ".measure tran " + name));
}

// The TRIG and TARG levels (VAL=, volts) of the deck's `.measure tran <name>` line.
void expect_levels(const std::string& deck, const std::string& name, double trig, double targ) {
  const std::string line = one_line(deck, ".measure tran " + name);
  EXPECT_NEAR(val_of(line, 0), trig, 1e-9) << line;
  EXPECT_NEAR(val_of(line, 1), targ, 1e-9) << line;
}

}  // namespace

TEST(DelayJob, DeckRunsOneThreadAtTheCornerTemperature) {
  auto ctx = context();
  auto job = delay_job(ctx, {"A", "Y", {}, true}, 0.1224745, 0.0095206, "s3_l3");
  EXPECT_EQ(lines_starting(job.deck, ".option num_threads=1").size(), 1u);
  auto temp = words(one_line(job.deck, ".temp"));
  ASSERT_EQ(temp.size(), 2u);
  EXPECT_DOUBLE_EQ(std::stod(temp[1]), 2.5);
  EXPECT_EQ(job.deck.find('{'), std::string::npos) << "unfilled placeholder";
  EXPECT_EQ(job.deck.find('}'), std::string::npos) << "unfilled placeholder";
  EXPECT_EQ(job.name, "inv_1__tt_025C_1v80__delay__A__Y__s3_l3");
}

TEST(DelayJob, DeckIncludesTheReducedKitModelSet) {
  auto ctx = context();
  auto job = delay_job(ctx, {"A", "Y", {}, true}, 0.1, 0.01, "t");
  EXPECT_EQ(job.model_files, ctx.models.files);
  for (const auto& f : ctx.models.files) EXPECT_NE(job.deck.find(".include " + f + "\n"), std::string::npos) << f;
  for (const auto& p : ctx.models.params) EXPECT_NE(job.deck.find(p + "\n"), std::string::npos) << p;
  EXPECT_EQ(job.spiceinit, ctx.models.spiceinit);
  EXPECT_NE(job.deck.find(".subckt inv_1"), std::string::npos);
}

TEST(DelayJob, RampFullSwingTimeIsSlewTimesDerateOverSixTenths) {
  for (double derate : {1.0, 0.5}) {
    auto ctx = context(derate);
    const double slew = 0.1224745;  // ns
    auto job = delay_job(ctx, {"A", "Y", {}, true}, slew, 0.0095206, "t");
    auto n = pwl_numbers(one_line(job.deck, "VIN "));
    // 0 0  t1 0  t2 V  t3 V  t4 0
    ASSERT_EQ(n.size(), 10u);
    const double want = slew * 1e-9 * derate / 0.6;
    // Times are printed with 10 significant digits: at ~10 ns that is 1e-17 s.
    const double tol = 1e-16;
    EXPECT_NEAR(n[4] - n[2], want, tol) << "rising ramp, derate " << derate;
    EXPECT_NEAR(n[8] - n[6], want, tol) << "falling ramp, derate " << derate;
    EXPECT_DOUBLE_EQ(n[5], 1.8);
    EXPECT_DOUBLE_EQ(n[7], 1.8);
    EXPECT_EQ(n[3], 0.0);
    EXPECT_EQ(n[9], 0.0);
    EXPECT_LT(n[4], n[6]);  // settles before falling
    EXPECT_NEAR(ramp_time(ctx.thresholds, slew * 1e-9, true), want, want * 1e-12);
    EXPECT_NEAR(ramp_time(ctx.thresholds, slew * 1e-9, false), want, want * 1e-12);
  }
}

TEST(DelayJob, LoadIsInFarads) {
  auto ctx = context();
  auto job = delay_job(ctx, {"A", "Y", {}, true}, 0.1, 0.0095206, "t");
  auto w = words(one_line(job.deck, "CLOAD"));
  ASSERT_EQ(w.size(), 4u);
  EXPECT_EQ(w[1], "out");
  EXPECT_NEAR(std::stod(w[3]), 0.0095206e-12, 1e-24);
}

TEST(DelayJob, NegativeArcMeasuresFallingOutputAfterRisingInput) {
  auto job = delay_job(context(), {"A", "Y", {}, true}, 0.1, 0.01, "t");
  EXPECT_EQ(edges_of(job.deck, "delay_in_rise"), Edges("RISE", "FALL"));
  EXPECT_EQ(edges_of(job.deck, "delay_in_fall"), Edges("FALL", "RISE"));
  EXPECT_EQ(edges_of(job.deck, "slew_in_rise"), Edges("FALL", "FALL"));
  EXPECT_EQ(edges_of(job.deck, "slew_in_fall"), Edges("RISE", "RISE"));
  // Falling output slew runs from 80 % down to 20 % of 1.8 V.
  expect_levels(job.deck, "slew_in_rise", 0.8 * 1.8, 0.2 * 1.8);
  expect_levels(job.deck, "delay_in_rise", 0.9, 0.9);
}

TEST(DelayJob, PositiveArcMeasuresRisingOutputAfterRisingInput) {
  auto job = delay_job(context(), {"A", "Y", {}, false}, 0.1, 0.01, "t");
  EXPECT_EQ(edges_of(job.deck, "delay_in_rise"), Edges("RISE", "RISE"));
  EXPECT_EQ(edges_of(job.deck, "delay_in_fall"), Edges("FALL", "FALL"));
  EXPECT_EQ(edges_of(job.deck, "slew_in_rise"), Edges("RISE", "RISE"));
  expect_levels(job.deck, "slew_in_rise", 0.2 * 1.8, 0.8 * 1.8);
}

TEST(DelayJob, DutPinsFollowTheSubcircuitOrderAndSideInputsGetSources) {
  auto ctx = context();
  ctx.subckt.pins = {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"};
  ctx.subckt.name = "nand2";
  auto job = delay_job(ctx, {"A", "Y", {{"B", true}}, true}, 0.1, 0.01, "t");
  EXPECT_EQ(words(one_line(job.deck, "XDUT")),
            (std::vector<std::string>{"XDUT", "in", "n_b", "vgnd", "vnb", "vpb", "vpwr", "out", "nand2"}));
  auto side = words(one_line(job.deck, "VSIDE_B"));
  ASSERT_EQ(side.size(), 4u);
  EXPECT_EQ(side[1], "n_b");
  EXPECT_DOUBLE_EQ(std::stod(side[3]), 1.8);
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
  EXPECT_EQ(job.name, "nand2__tt_025C_1v80__leakage__A1B0");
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
  const std::map<std::string, std::string> kinds{{"combinational_delay.sp", "combinational delay"},
                                                 {"leakage.sp", "leakage"},
                                                 {"pin_capacitance.sp", "pin capacitance"}};
  std::set<std::string> seen;
  for (const auto& entry : fs::directory_iterator(kTemplates)) {
    if (entry.path().extension() != ".sp") continue;
    const std::string name = entry.path().filename().string();
    seen.insert(name);
    std::ifstream in(entry.path());
    std::vector<std::string> lines;
    for (std::string l; std::getline(in, l);) lines.push_back(l);
    ASSERT_FALSE(lines.empty()) << name;
    const std::string& first = lines[0];
    EXPECT_EQ(first.rfind("* ", 0), 0u) << name << ": first line is not a comment";
    auto k = first.find("arc kind:");
    ASSERT_NE(k, std::string::npos) << name << ": first line names no arc kind";
    ASSERT_TRUE(kinds.count(name)) << name << ": a template this test does not know";
    EXPECT_NE(first.find(kinds.at(name), k), std::string::npos) << name << ": " << first;
    // The leading comment block names every measure the template makes.
    std::string header;
    size_t i = 0;
    for (; i < lines.size() && !lines[i].empty() && lines[i][0] == '*'; ++i) header += lines[i] + "\n";
    EXPECT_NE(header.find("Measures"), std::string::npos) << name;
    int measures = 0;
    for (; i < lines.size(); ++i) {
      auto w = words(lines[i]);
      if (w.size() >= 3 && w[0] == ".measure") {
        ++measures;
        EXPECT_TRUE(std::regex_search(header, std::regex("\\b" + w[2] + "\\b")))
            << name << ": measure " << w[2] << " not in the header";
      }
    }
    EXPECT_GT(measures, 0) << name;
  }
  EXPECT_EQ(seen.size(), kinds.size());
}
