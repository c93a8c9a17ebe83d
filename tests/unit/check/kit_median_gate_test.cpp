// Gate d, the kit median: each arc class's median relative error against the
// twin in the kit's tt_025C_1v80 Liberty is at most 25 % (the specification's
// limit; leakage at check::class_limit's one wider bound). Planted cases sit
// just inside and just past each class's limit on each side.
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <algorithm>
#include <iostream>
#include <map>
#include <optional>
#include <sstream>

#include "check/check_error.h"
#include "check/kit_median.h"
#include "check/stats.h"
#include "liberty/reader.h"
#include "support/built_set.h"

namespace ts = tockchar::testing_support;
using tockchar::check::kit_median;
using tockchar::liberty::Group;

namespace {

constexpr double kLimit = 0.25;

// A cell whose values are the reference values times (1 + e[class]).
std::string cell_text(const std::map<std::string, double>& e) {
  auto f = [&](const std::string& cls, double v) {
    auto it = e.find(cls);
    std::ostringstream o;
    o.precision(12);
    o << v * (1 + (it == e.end() ? 0.0 : it->second));
    return o.str();
  };
  auto table = [&](const std::string& t, double a, double b, double c, double d) {
    return "      " + t + " (\"t2\") { index_1(\"0.1, 0.2\"); index_2(\"0.01, 0.02\"); values(\"" + f(t, a) + ", " +
           f(t, b) + "\", \"" + f(t, c) + ", " + f(t, d) + "\"); }\n";
  };
  // Input-pin power: one axis, rise and fall (the fall one negative, as the kit's are).
  auto input_power = [&](const std::string& t, double a, double b) {
    return "      " + t + " (\"p1\") { index_1(\"0.1, 0.2\"); values(\"" + f("input_pin_power", a) + ", " +
           f("input_pin_power", b) + "\"); }\n";
  };
  return "cell (\"c\") {\n  cell_leakage_power : " + f("leakage", 2.0) +
         ";\n  leakage_power () { value : " + f("leakage", 1.0) + "; when : \"A\"; }\n" +
         "  leakage_power () { value : " + f("leakage", 3.0) + "; when : \"!A\"; }\n" +
         "  pin (\"A\") { direction : input; capacitance : " + f("pin_capacitance", 0.002) +
         "; rise_capacitance : " + f("pin_capacitance", 0.0021) + "; fall_capacitance : " + f("pin_capacitance", 0.0019) +
         ";\n    internal_power () {\n" + input_power("rise_power", 0.0041, 0.0042) + input_power("fall_power", -0.0039, -0.0038) +
         "    }\n  }\n  pin (\"Y\") { direction : output;\n    internal_power () { related_pin : \"A\";\n" +
         table("rise_power", 0.004, 0.05, 0.006, 0.052) + table("fall_power", 0.002, -0.045, 0.003, -0.044) +
         "    }\n    timing () { related_pin : \"A\"; timing_sense : negative_unate;\n" +
         table("cell_rise", 0.01, 0.02, 0.03, 0.04) + table("cell_fall", 0.011, 0.021, 0.031, 0.041) +
         table("rise_transition", 0.012, 0.022, 0.032, 0.042) + table("fall_transition", 0.013, 0.023, 0.033, 0.043) +
         "    }\n  }\n}\n";
}

Group cell(const std::map<std::string, double>& e) { return tockchar::liberty::parse_liberty(cell_text(e), "planted"); }

}  // namespace

// The misses.txt line of (cell, corner, class), and its reported figure.
static std::optional<double> listed_figure(const std::string& cell, const std::string& corner, const std::string& cls) {
  for (const auto& l : ts::miss_lines()) {
    std::istringstream ls(l);
    std::string c, k, cl;
    double figure = 0;
    if ((ls >> c >> k >> cl >> figure) && c == cell && k == corner && cl == cls) return figure;
  }
  return std::nullopt;
}

// Every built pair at a corner where the kit ships a table: each written
// class meets the limit, and a class the library lacks is a measured miss
// (input_pin_power excepted where the convention gives the cell none: no
// side state of any input holds every output, as in an inverter). A pair the
// run left out (no written library; cell_left_out says so) is judged on its
// out/lib/left_out/ library instead: every class that misses there must be
// listed with the median found here, and at least one listed class must be
// one that takes the cell out (a timing or capacitance class) unless the
// cell went out for a fit miss.
TEST(KitMedianGate, EveryBuiltPairWithAKitTableMeetsTheLimitOnEveryWrittenClass) {
  std::vector<std::pair<std::string, tockchar::check::KitMedianResult>> cases;
  int left_out = 0;
  for (const auto& pair : ts::built_pairs()) {
    const std::string kit_path = ts::kit_table_at(pair.corner);
    if (kit_path.empty()) continue;
    const bool written = std::filesystem::exists(pair.library);
    if (!written) ASSERT_TRUE(ts::cell_left_out(pair.cell.name, pair.corner.name)) << pair.library << " is missing and not a listed miss";
    const std::string path = written ? pair.library : ts::left_out_library(pair);
    ASSERT_TRUE(std::filesystem::exists(path)) << path;
    auto ours_lib = tockchar::liberty::read_liberty_file(path);
    auto kit = tockchar::liberty::read_liberty_file(kit_path);
    const Group* ours = ours_lib.child("cell", pair.cell.name);
    const Group* twin = kit.child("cell", pair.cell.twin);
    ASSERT_TRUE(ours && twin);
    const std::string name = pair.cell.name + " at " + pair.corner.name;
    auto r = kit_median(*ours, *twin, kLimit, name);
    std::cout << tockchar::check::kit_median_report(r, std::string("kit median of the ") + (written ? "written" : "left-out") +
                                                         " library: " + name);
    bool any_input_power = false;
    for (const auto& in : ts::reference::input_pins(pair.cell))
      any_input_power = any_input_power || ts::reference::input_pin_side_state(pair.cell, in).has_value();
    for (const auto& c : r.classes) {
      if (c.present) continue;
      if (c.cls == "input_pin_power" && !any_input_power) continue;  // none by the convention
      EXPECT_TRUE(listed_figure(pair.cell.name, pair.corner.name, c.cls))
          << name << ": " << c.cls << " is absent from the library but not a listed miss";
    }
    for (const char* c : {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "pin_capacitance"})
      EXPECT_TRUE(r.of(c).present) << name << ": " << c;
    if (written) {
      cases.push_back({name, r});
      continue;
    }
    bool takes_cell = false;
    for (const auto& c : r.classes) {
      if (!c.present || c.pass) continue;
      const auto figure = listed_figure(pair.cell.name, pair.corner.name, c.cls);
      EXPECT_TRUE(figure) << name << ": " << c.cls << " misses the kit median in the left-out library but is not listed";
      if (figure) EXPECT_NEAR(*figure, c.median, 1e-3) << name << ": " << c.cls << "'s listed median";
      takes_cell = takes_cell || !(c.cls == "leakage" || c.cls == "rise_power" || c.cls == "fall_power" || c.cls == "input_pin_power");
    }
    bool fit_miss = false;
    for (const auto& l : ts::miss_lines()) fit_miss = fit_miss || (l.rfind(pair.cell.name + " " + pair.corner.name + " fit:", 0) == 0);
    EXPECT_TRUE(takes_cell || fit_miss) << name << ": left out, but no timing or capacitance class misses and no fit miss is listed";
    ++left_out;
  }
  std::cout << cases.size() << " written and " << left_out << " left-out pairs judged at corners where the kit has a table\n";
  ASSERT_FALSE(cases.empty()) << "no written pair stands at a corner where the kit has a table";
  const auto s = tockchar::check::judge_kit_median_cases(cases);
  for (const auto& f : s.failing) ADD_FAILURE() << "misses the limit: " << f;
  EXPECT_TRUE(s.passed);
}

// Every built pair's report: where the kit has a table, the kit-median
// section with every class; elsewhere the plain statement that the kit has
// no table there. And the -55 C corners say they extrapolate the models.
TEST(KitMedianGate, EveryReportSaysWhetherTheKitHasATableAndWhetherItExtrapolates) {
  double lowest = 1e9;
  for (const auto& h : ts::kit_liberty_headers()) lowest = std::min(lowest, h.temperature);
  for (const auto& pair : ts::built_pairs()) {
    const std::string report = ts::read_text(pair.report);
    const bool has_table = !ts::kit_table_at(pair.corner).empty();
    const bool says_none = report.find("the kit has no table at this corner and no kit median is judged here") != std::string::npos;
    EXPECT_EQ(says_none, !has_table) << pair.report;
    if (has_table) {
      EXPECT_NO_THROW(tockchar::check::require_report_sections(report, pair.report));
    }
    const bool says_extrapolates = report.find("this corner extrapolates the models") != std::string::npos;
    EXPECT_EQ(says_extrapolates, pair.corner.temperature < lowest) << pair.report;
    if (std::filesystem::exists(pair.library)) {
      const std::string lib = ts::read_text(pair.library);
      const std::string first = lib.substr(0, lib.find('\n'));
      EXPECT_EQ(first.find("this corner extrapolates the models") != std::string::npos, pair.corner.temperature < lowest)
          << pair.library;
    }
  }
}

// Every report of the sample is committed; of the libraries, the ones at the
// corner where the kit has a table (small samples, one a written cell).
TEST(KitMedianGate, CommittedReportsAndSamplesAreTheOnesTheRunWrote) {
  int samples = 0;
  for (const auto& pair : ts::built_pairs()) {
    const std::string name = "report__" + pair.cell.name + "__" + pair.corner.name + ".txt";
    EXPECT_EQ(ts::read_text(pair.report), ts::read_text(ts::repo_path("reports/" + name))) << name;
    EXPECT_LT(std::filesystem::file_size(ts::repo_path("reports/" + name)), 50u * 1024u) << name;
    if (!std::filesystem::exists(pair.library) || ts::kit_table_at(pair.corner).empty()) continue;
    ++samples;
    const std::string lib = pair.cell.name + "__" + pair.corner.name + ".lib";
    EXPECT_EQ(ts::read_text(pair.library), ts::read_text(ts::repo_path("samples/" + lib))) << lib;
    EXPECT_LT(std::filesystem::file_size(ts::repo_path("samples/" + lib)), 50u * 1024u) << lib;
  }
  EXPECT_GT(samples, 0) << "no written library at a corner where the kit has a table";
}

TEST(KitMedianGate, AReportWithASectionMissingIsNeverAPass) {
  std::string made;
  for (const auto& pair : ts::built_pairs())
    if (made.empty() && !ts::kit_table_at(pair.corner).empty()) made = ts::read_text(pair.report);
  ASSERT_FALSE(made.empty());
  std::string cut = made;
  cut.replace(cut.find("\nleakage:"), 9, "\nleakag_:");
  EXPECT_THROW(tockchar::check::require_report_sections(cut, "garbled"), tockchar::check::CheckError);
  EXPECT_THROW(tockchar::check::require_report_sections(made.substr(0, made.find("pin_capacitance:")), "truncated"),
               tockchar::check::CheckError);
}

// Over corners: one corner of three fails while the rest pass, once above and
// once below the twin, for each class.
// Each class at its own limit (check::class_limit: leakage has its one wider bound).
TEST(KitMedianGate, OneCornerFailingAloneFailsTheGateAndIsNamed) {
  for (const auto& bad : tockchar::check::kit_median_classes()) {
    const double lim = tockchar::check::class_limit(bad, kLimit);
    for (double e : {lim + 0.001, -(lim + 0.001)}) {
      std::vector<std::pair<std::string, tockchar::check::KitMedianResult>> cases;
      for (int k = 0; k < 3; ++k)
        cases.push_back({"corner_" + std::to_string(k), kit_median(cell(k == 1 ? std::map<std::string, double>{{bad, e}}
                                                                                : std::map<std::string, double>{{bad, 0.8 * lim}}),
                                                                   cell({}), kLimit, "planted")});
      const auto s = tockchar::check::judge_kit_median_cases(cases);
      EXPECT_FALSE(s.passed) << bad << " " << e;
      ASSERT_EQ(s.failing.size(), 1u) << bad << " " << e;
      EXPECT_EQ(s.failing[0], "corner_1: " + bad);
    }
  }
  EXPECT_THROW(tockchar::check::judge_kit_median_cases({}), tockchar::check::CheckError);
}

// Over cells: one cell of five fails just past its class's limit while the
// rest stand just inside it, once above and once below the twin, for each
// class (the power classes among them).
TEST(KitMedianGate, OneCellOfSeveralFailingAloneFailsTheGateAndIsNamed) {
  for (const auto& bad : tockchar::check::kit_median_classes()) {
    const double lim = tockchar::check::class_limit(bad, kLimit);
    for (double e : {lim + 0.001, -(lim + 0.001)}) {
      std::vector<std::pair<std::string, tockchar::check::KitMedianResult>> cases;
      for (int k = 0; k < 5; ++k) {
        const std::map<std::string, double> err = k == 2 ? std::map<std::string, double>{{bad, e}}
                                                         : std::map<std::string, double>{{bad, e > 0 ? lim - 0.001 : -(lim - 0.001)}};
        cases.push_back({"cell_" + std::to_string(k) + " at tt_025C_1v80", kit_median(cell(err), cell({}), kLimit, "planted")});
      }
      const auto s = tockchar::check::judge_kit_median_cases(cases);
      EXPECT_FALSE(s.passed) << bad << " " << e;
      ASSERT_EQ(s.failing.size(), 1u) << bad << " " << e;
      EXPECT_EQ(s.failing[0], "cell_2 at tt_025C_1v80: " + bad);
    }
  }
}

// The planted cell holds every class, the power classes too: each is present
// and judged, so the planted cases above judge them all.
TEST(KitMedianGate, ThePlantedCellHoldsEveryClass) {
  const auto r = kit_median(cell({}), cell({}), kLimit, "planted");
  for (const auto& c : tockchar::check::kit_median_classes()) {
    EXPECT_TRUE(r.of(c).present) << c;
    EXPECT_TRUE(r.of(c).pass) << c;
  }
}

// A power value of ours without the twin's counterpart is undecided.
TEST(KitMedianGate, APowerValueWithoutCounterpartIsUndecidedAndThrows) {
  const std::string twin = ts::replace_once(cell_text({}), "related_pin : \"A\";\n      rise_power", "related_pin : \"B\";\n      rise_power");
  EXPECT_THROW(kit_median(cell({}), tockchar::liberty::parse_liberty(twin, "twin"), kLimit, "planted"),
               tockchar::check::CheckError);
  const std::string input = ts::replace_once(cell_text({}), "(\"p1\") { index_1(\"0.1, 0.2\")", "(\"p1\") { index_1(\"0.1, 0.3\")");
  EXPECT_THROW(kit_median(cell({}), tockchar::liberty::parse_liberty(input, "twin"), kLimit, "planted"),
               tockchar::check::CheckError);
}

// The report's greatest error of a class: three unequal errors (10, 40 and
// 20 %) on a power class's values, in either order; the median stays 20 %.
TEST(KitMedianGate, TheReportsGreatestErrorIsTheGreatestInEitherOrder) {
  for (const std::string cls : {"rise_power", "fall_power", "input_pin_power"}) {
    const std::vector<tockchar::check::ClassValue> twin{{cls, "k_a", -0.010}, {cls, "k_b", 0.020}, {cls, "k_c", -0.030}};
    std::vector<tockchar::check::ClassValue> ours{{cls, "k_a", -0.011}, {cls, "k_b", 0.028}, {cls, "k_c", -0.036}};
    for (int order = 0; order < 2; ++order) {
      if (order == 1) std::reverse(ours.begin(), ours.end());
      const auto r = kit_median(ours, twin, kLimit, "planted");
      EXPECT_NEAR(r.of(cls).median, 0.20, 1e-9) << cls;
      const std::string text = tockchar::check::kit_median_report(r, "planted");
      EXPECT_NE(text.find(cls + ": median 20.0% over 3 values, meets the limit"), std::string::npos) << text;
      EXPECT_NE(text.find("greatest 40.0% at k_b\n"), std::string::npos) << text;
    }
  }
}

// Every class just inside its own limit (check::class_limit), above and below the twin.
TEST(KitMedianGate, JustInsideTheLimitPassesOnEachSide) {
  for (double sign : {1.0, -1.0}) {
    std::map<std::string, double> err;
    for (const auto& c : tockchar::check::kit_median_classes()) err[c] = sign * (tockchar::check::class_limit(c, kLimit) - 0.001);
    auto r = kit_median(cell(err), cell({}), kLimit, "planted");
    EXPECT_TRUE(r.passed()) << sign;
  }
}

// Each class alone just past its own limit, above and below the twin.
TEST(KitMedianGate, JustPastTheLimitFailsOnEachSide) {
  for (const auto& bad : tockchar::check::kit_median_classes())
    for (double sign : {1.0, -1.0}) {
      const auto r = kit_median(cell({{bad, sign * (tockchar::check::class_limit(bad, kLimit) + 0.001)}}), cell({}), kLimit, "planted");
      EXPECT_FALSE(r.passed()) << bad << " " << sign;
      EXPECT_FALSE(r.of(bad).pass) << bad << " " << sign;
    }
}

TEST(KitMedianGate, OneClassFailingAloneFailsTheGateAndIsNamed) {
  for (const auto& bad : tockchar::check::kit_median_classes()) {
    const double lim = tockchar::check::class_limit(bad, kLimit);
    for (double e : {lim + 0.05, -(lim + 0.05)}) {
      auto r = kit_median(cell({{bad, e}}), cell({}), kLimit, "planted");
      EXPECT_FALSE(r.passed()) << bad;
      for (const auto& c : r.classes) EXPECT_EQ(c.pass, c.cls != bad) << bad << " / " << c.cls;
    }
  }
}

TEST(KitMedianGate, AValueWithoutCounterpartIsUndecidedAndThrows) {
  std::string twin = cell_text({});
  twin.replace(twin.find("when : \"!A\""), 11, "when : \"B\"");
  EXPECT_THROW(kit_median(cell({}), tockchar::liberty::parse_liberty(twin, "twin"), kLimit, "planted"),
               tockchar::check::CheckError);
}

TEST(KitMedianGate, ADifferentGridIsUndecidedAndThrows) {
  std::string twin = cell_text({});
  twin.replace(twin.find("0.1, 0.2"), 8, "0.1, 0.3");
  EXPECT_THROW(kit_median(cell({}), tockchar::liberty::parse_liberty(twin, "twin"), kLimit, "planted"),
               tockchar::check::CheckError);
}

TEST(KitMedianGate, AnUnparsableValueThrows) {
  std::string ours = cell_text({});
  ours.replace(ours.find("0.04"), 4, "0.0x");
  EXPECT_THROW(kit_median(tockchar::liberty::parse_liberty(ours, "ours"), cell({}), kLimit, "planted"),
               tockchar::check::CheckError);
}

TEST(KitMedianGate, MissingKitLibraryIsNeverAPass) {
  EXPECT_THROW(tockchar::liberty::read_liberty_file("/nonexistent/nokit.lib"), tockchar::liberty::LibertyError);
}

// ---- the helpers ----

TEST(Median, UnequalInputsInEitherOrder) {
  EXPECT_DOUBLE_EQ(tockchar::check::median({0.1, 0.5, 0.2}), 0.2);
  EXPECT_DOUBLE_EQ(tockchar::check::median({0.5, 0.2, 0.1}), 0.2);
  EXPECT_DOUBLE_EQ(tockchar::check::median({0.4, 0.1, 0.3, 0.2}), 0.25);
  EXPECT_DOUBLE_EQ(tockchar::check::median({0.2, 0.3, 0.1, 0.4}), 0.25);
}

TEST(Median, EmptyOrNonFiniteThrows) {
  EXPECT_THROW(tockchar::check::median({}), tockchar::check::CheckError);
  EXPECT_THROW(tockchar::check::median({0.1, std::nan("")}), tockchar::check::CheckError);
}

TEST(WorstOf, GreatestAndLeastInEitherOrder) {
  EXPECT_EQ(tockchar::check::index_of_greatest({0.1, 0.7, 0.3}), 1u);
  EXPECT_EQ(tockchar::check::index_of_greatest({0.7, 0.1, 0.3}), 0u);
  EXPECT_EQ(tockchar::check::index_of_least({0.1, 0.7, 0.3}), 0u);
  EXPECT_EQ(tockchar::check::index_of_least({0.7, 0.3, 0.1}), 2u);
  EXPECT_THROW(tockchar::check::index_of_greatest({}), tockchar::check::CheckError);
}

TEST(RelativeError, ZeroReferenceIsUndefined) {
  EXPECT_NEAR(tockchar::check::relative_error(1.2, 1.0), 0.2, 1e-15);
  EXPECT_NEAR(tockchar::check::relative_error(0.8, 1.0), 0.2, 1e-15);
  EXPECT_THROW(tockchar::check::relative_error(1.0, 0.0), tockchar::check::CheckError);
}
