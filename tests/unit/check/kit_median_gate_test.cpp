// Gate d, the kit median: each arc class's median relative error against the
// twin in the kit's tt_025C_1v80 Liberty is at most 25 % (the specification's
// limit; leakage at check::class_limit's one wider bound). Planted cases sit
// just inside and just past each class's limit on each side. The constraint
// classes (setup_rising, hold_rising, min_pulse_width) compare each twin node
// with our table, on its own axes, interpolated there as OpenSTA would.
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <algorithm>
#include <iostream>
#include <map>
#include <optional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "check/check_error.h"
#include "check/kit_median.h"
#include "check/stats.h"
#include "fit/bilinear.h"
#include "kit/kit_header.h"
#include "liberty/dff_cell.h"
#include "liberty/library_builder.h"
#include "liberty/writer.h"
#include "liberty/reader.h"
#include "support/built_set.h"
#include "support/test_support.h"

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
  // A constraint table of class `cls` (setup and hold on two axes, hold
  // negative, as it often is; min_pulse_width on one).
  auto constraint = [&](const std::string& cls, const std::string& t, double a, double b, double c, double d) {
    return "      " + t + " (\"v2\") { index_1(\"0.1, 0.2\"); index_2(\"0.01, 0.02\"); values(\"" + f(cls, a) + ", " +
           f(cls, b) + "\", \"" + f(cls, c) + ", " + f(cls, d) + "\"); }\n";
  };
  auto pulse = [&](const std::string& t, double a, double b, double c) {
    return "      " + t + " (\"c1\") { index_1(\"0.1, 0.2, 0.4\"); values(\"" + f("min_pulse_width", a) + ", " +
           f("min_pulse_width", b) + ", " + f("min_pulse_width", c) + "\"); }\n";
  };
  const std::string constraints =
      "    timing () { related_pin : \"CLK\"; timing_type : setup_rising; violation_delay_degrade_pct : 10;\n" +
      constraint("setup_rising", "rise_constraint", 0.101, 0.113, 0.127, 0.139) +
      constraint("setup_rising", "fall_constraint", 0.151, 0.163, 0.177, 0.189) +
      "    }\n    timing () { related_pin : \"CLK\"; timing_type : hold_rising; violation_delay_degrade_pct : 10;\n" +
      constraint("hold_rising", "rise_constraint", -0.041, -0.053, -0.067, -0.079) +
      constraint("hold_rising", "fall_constraint", -0.021, -0.033, -0.047, -0.059) + "    }\n";
  const std::string clock_pin =
      "  pin (\"CLK\") { direction : input; clock : \"true\";\n"
      "    timing () { related_pin : \"CLK\"; related_output_pin : \"Y\"; timing_type : min_pulse_width; "
      "violation_delay_degrade_pct : 10;\n" +
      pulse("rise_constraint", 0.211, 0.229, 0.263) + pulse("fall_constraint", 0.307, 0.331, 0.359) + "    }\n  }\n";
  return "cell (\"c\") {\n  cell_leakage_power : " + f("leakage", 2.0) +
         ";\n  leakage_power () { value : " + f("leakage", 1.0) + "; when : \"A\"; }\n" +
         "  leakage_power () { value : " + f("leakage", 3.0) + "; when : \"!A\"; }\n" +
         "  pin (\"A\") { direction : input; capacitance : " + f("pin_capacitance", 0.002) +
         "; rise_capacitance : " + f("pin_capacitance", 0.0021) + "; fall_capacitance : " + f("pin_capacitance", 0.0019) +
         ";\n    internal_power () {\n" + input_power("rise_power", 0.0041, 0.0042) + input_power("fall_power", -0.0039, -0.0038) +
         "    }\n" + constraints + "  }\n" + clock_pin + "  pin (\"Y\") { direction : output;\n    internal_power () { related_pin : \"A\";\n" +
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
    if (!written) {
      ASSERT_TRUE(ts::cell_left_out(pair.cell.name, pair.corner.name)) << pair.library << " is missing and not a listed miss";
    }
    const std::string path = written ? pair.library : ts::left_out_library(pair);
    ASSERT_TRUE(std::filesystem::exists(path)) << path;
    auto ours_lib = tockchar::liberty::read_liberty_file(path);
    auto kit = tockchar::liberty::read_liberty_file(kit_path);
    const Group* ours = ours_lib.child("cell", pair.cell.name);
    const Group* twin = kit.child("cell", pair.cell.twin);
    ASSERT_TRUE(ours && twin);
    const std::string name = pair.cell.name + " at " + pair.corner.name;
    // The limit of the cell's netlist class: 25 % plain, 10 % extracted.
    auto r = kit_median(*ours, *twin, tockchar::check::netlist_class_limit(pair.cell.netlist_class), name, pair.cell.netlist_class);
    std::cout << tockchar::check::kit_median_report(r, std::string("kit median of the ") + (written ? "written" : "left-out") +
                                                         " library: " + name);
    // A flop (an ff token) has input-pin power on both of its inputs by its
    // own convention (the clock's edges that hold the output, D's with the
    // clock low); a combinational cell where some side state holds an output.
    bool any_input_power = pair.cell.ff.has_value();
    if (!pair.cell.ff)
      for (const auto& in : ts::reference::input_pins(pair.cell))
        any_input_power = any_input_power || ts::reference::input_pin_side_state(pair.cell, in).has_value();
    const auto twin_values = tockchar::check::class_values_of_cell(*twin, name + " (twin)");
    for (const auto& c : r.classes) {
      if (c.present) continue;
      if (c.cls == "input_pin_power" && !any_input_power) continue;  // none by the convention
      // A constraint class the twin has no table of (a combinational cell's).
      if (tockchar::check::is_constraint_class(c.cls) &&
          std::none_of(twin_values.begin(), twin_values.end(), [&](const auto& v) { return v.cls == c.cls; }))
        continue;
      // rise_power and fall_power are one internal_power group a pin: a miss
      // of either leaves the group, and so both, out (the run's leave_out).
      const bool output_power = c.cls == "rise_power" || c.cls == "fall_power";
      EXPECT_TRUE(listed_figure(pair.cell.name, pair.corner.name, c.cls) ||
                  (output_power && (listed_figure(pair.cell.name, pair.corner.name, "rise_power") ||
                                    listed_figure(pair.cell.name, pair.corner.name, "fall_power"))))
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
      if (figure) {
        EXPECT_NEAR(*figure, c.median, 1e-3) << name << ": " << c.cls << "'s listed median";
      }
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

// ---- the constraint classes: our tables on their own axes ----

namespace {

using tockchar::check::ClassValue;
using tockchar::check::CheckError;

// A bilinear function of (CLK slew, D slew): bilinear interpolation and its
// linear extrapolation reproduce it exactly on any grid, so ours on another
// grid, scaled by (1 + e), meets the twin's nodes with a relative error of e.
double plane(double x, double y) { return 0.083 + 0.21 * x + 0.117 * y + 0.052 * x * y; }

// Nodes of a table of class `cls`, key `key`, on the axes given, valued
// scale * plane (a one-axis table when index_2 is empty).
std::vector<ClassValue> nodes(const std::string& cls, const std::string& key, const std::vector<double>& index_1,
                              const std::vector<double>& index_2, double scale) {
  std::vector<ClassValue> out;
  for (double x : index_1) {
    if (index_2.empty()) out.push_back({cls, key, scale * plane(x, 0.0), {x}});
    for (double y : index_2) out.push_back({cls, key, scale * plane(x, y), {x, y}});
  }
  return out;
}

// The constraint arcs of a flip-flop: D's setup and hold (rise and fall) and
// CLK's min_pulse_width (high and low).
struct Arc {
  std::string cls, key;
};
const Arc kArcs[] = {{"setup_rising", "D/CLK setup_rising rise_constraint"}, {"setup_rising", "D/CLK setup_rising fall_constraint"},
                     {"hold_rising", "D/CLK hold_rising rise_constraint"},   {"hold_rising", "D/CLK hold_rising fall_constraint"},
                     {"min_pulse_width", "CLK/CLK min_pulse_width rise_constraint"},
                     {"min_pulse_width", "CLK/CLK min_pulse_width fall_constraint"}};

// The twin on the kit's 3x3 style of axes; ours on 8x9 (one axis of 8 for
// min_pulse_width) reaching past neither end of the twin's: the twin's first
// node lies below ours (extrapolation) and its last inside our last interval.
std::vector<ClassValue> twin_arcs() {
  std::vector<ClassValue> out;
  for (const auto& a : kArcs) {
    const bool pulse = a.cls == "min_pulse_width";
    auto n = nodes(a.cls, a.key, {0.005, 0.4, 1.3}, pulse ? std::vector<double>{} : std::vector<double>{0.004, 0.35, 1.2}, 1.0);
    out.insert(out.end(), n.begin(), n.end());
  }
  return out;
}

std::vector<ClassValue> our_arcs(const std::map<std::string, double>& err_of_key) {
  std::vector<ClassValue> out;
  for (const auto& a : kArcs) {
    const bool pulse = a.cls == "min_pulse_width";
    const auto it = err_of_key.find(a.key);
    const double e = it == err_of_key.end() ? 0.0 : it->second;
    auto n = nodes(a.cls, a.key, {0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1.0, 1.5},
                   pulse ? std::vector<double>{} : std::vector<double>{0.011, 0.025, 0.05, 0.09, 0.16, 0.3, 0.55, 0.9, 1.45},
                   1.0 + e);
    out.insert(out.end(), n.begin(), n.end());
  }
  return out;
}

std::map<std::string, double> err_of_class(const std::string& cls, double e) {
  std::map<std::string, double> out;
  for (const auto& a : kArcs)
    if (a.cls == cls) out[a.key] = e;
  return out;
}

}  // namespace

// Each constraint class alone just past its limit fails, just inside passes,
// above and below the twin, with our tables on axes other than the twin's.
TEST(KitMedianConstraint, JustPastTheLimitFailsAndJustInsidePassesOnEachSideOnOurOwnAxes) {
  for (const char* cls : {"setup_rising", "hold_rising", "min_pulse_width"})
    for (double sign : {1.0, -1.0}) {
      const auto past = kit_median(our_arcs(err_of_class(cls, sign * (kLimit + 0.001))), twin_arcs(), kLimit, "planted");
      EXPECT_FALSE(past.of(cls).pass) << cls << " " << sign;
      EXPECT_NEAR(past.of(cls).median, kLimit + 0.001, 1e-12) << cls;
      EXPECT_FALSE(past.passed());
      const auto inside = kit_median(our_arcs(err_of_class(cls, sign * (kLimit - 0.001))), twin_arcs(), kLimit, "planted");
      EXPECT_TRUE(inside.of(cls).pass) << cls << " " << sign;
      EXPECT_NEAR(inside.of(cls).median, kLimit - 0.001, 1e-12) << cls;
      EXPECT_TRUE(inside.passed());
      // Every twin node is judged once: 9 a two-axis table, 3 a one-axis one.
      EXPECT_EQ(inside.of(cls).errors.size(), std::string(cls) == "min_pulse_width" ? 6u : 18u) << cls;
    }
}

// The extracted netlist class's limit, 10 %, on the same planted cases.
TEST(KitMedianConstraint, TheExtractedClassesLimitJudgesJustPastAndJustInside) {
  const double lim = tockchar::check::netlist_class_limit("extracted");
  for (const char* cls : {"setup_rising", "hold_rising", "min_pulse_width"})
    for (double sign : {1.0, -1.0}) {
      EXPECT_FALSE(kit_median(our_arcs(err_of_class(cls, sign * (lim + 0.001))), twin_arcs(), lim, "planted").of(cls).pass) << cls;
      EXPECT_TRUE(kit_median(our_arcs(err_of_class(cls, sign * (lim - 0.001))), twin_arcs(), lim, "planted").of(cls).pass) << cls;
    }
}

// One arc of several far off: its class fails alone, and the report's
// greatest error names that arc; the other arcs of the class pull the median
// only as far as their share. Each arc in turn, above and below the twin.
TEST(KitMedianConstraint, OneArcOfSeveralFailingAloneFailsOnlyItsClassAndIsNamed) {
  for (const auto& bad : kArcs)
    for (double e : {0.6, -0.6}) {
      // The class's other arc sits just inside the limit, so that the median
      // (over the two arcs' nodes) lies past it only through the bad arc.
      std::map<std::string, double> err;
      for (const auto& a : kArcs) err[a.key] = a.cls == bad.cls ? kLimit + 0.001 : 0.0;
      err[bad.key] = e;
      const auto r = kit_median(our_arcs(err), twin_arcs(), kLimit, "planted");
      for (const auto& c : r.classes) {
        if (!tockchar::check::is_constraint_class(c.cls)) continue;
        EXPECT_EQ(c.pass, c.cls != bad.cls) << bad.key << " / " << c.cls;
      }
      const auto& m = r.of(bad.cls);
      const size_t w = tockchar::check::index_of_greatest(m.errors);
      EXPECT_EQ(m.labels[w].rfind(bad.key + "@", 0), 0u) << m.labels[w];
      EXPECT_NEAR(m.errors[w], 0.6, 1e-12);
      const std::string text = tockchar::check::kit_median_report(r, "planted");
      EXPECT_NE(text.find(bad.cls + ": median"), std::string::npos) << text;
      EXPECT_NE(text.find("MISSES the limit"), std::string::npos) << text;
    }
}

// Our table (corners all differ, no plane) looked up at the twin's nodes:
// off the grid in both axes, in the last interval of both, beyond the last
// node and below the first (linear extrapolation), each against the value
// its bilinear weights give, written out in the test.
TEST(KitMedianConstraint, OurTableIsInterpolatedAtTheTwinsNodesOffGridAndInTheLastInterval) {
  const std::vector<double> i1{0.1, 0.4, 1.0}, i2{0.05, 0.2, 0.6, 1.2};
  const std::vector<std::vector<double>> v{{0.131, 0.147, 0.173, 0.211}, {0.158, 0.169, 0.197, 0.239}, {0.223, 0.241, 0.262, 0.307}};
  std::vector<ClassValue> ours;
  for (size_t i = 0; i < i1.size(); ++i)
    for (size_t j = 0; j < i2.size(); ++j) ours.push_back({"setup_rising", "D/CLK setup_rising rise_constraint", v[i][j], {i1[i], i2[j]}});
  struct Node {
    double x, y, want;
  };
  // (0.25, 0.1): interval 0 of both, tx = 0.5, ty = 1/3.
  // (0.85, 0.9): the last interval of both, tx = 0.75, ty = 0.5.
  // (1.3, 1.5): beyond the last node, tx = 1.5, ty = 1.5 of the last intervals.
  // (0.04, 0.02): below the first node, tx = -0.2, ty = -0.2 of the first intervals.
  auto w4 = [](double a, double b, double c, double d, double tx, double ty) {
    return (1 - tx) * (1 - ty) * a + tx * (1 - ty) * b + (1 - tx) * ty * c + tx * ty * d;
  };
  const Node twin_nodes[] = {{0.25, 0.1, w4(v[0][0], v[1][0], v[0][1], v[1][1], 0.5, 1.0 / 3)},
                             {0.85, 0.9, w4(v[1][2], v[2][2], v[1][3], v[2][3], 0.75, 0.5)},
                             {1.3, 1.5, w4(v[1][2], v[2][2], v[1][3], v[2][3], 1.5, 1.5)},
                             {0.04, 0.02, w4(v[0][0], v[1][0], v[0][1], v[1][1], -0.2, -0.2)}};
  std::vector<ClassValue> twin;
  for (const auto& n : twin_nodes) twin.push_back({"setup_rising", "D/CLK setup_rising rise_constraint", 0.2, {n.x, n.y}});
  // In either order of our nodes.
  for (int order = 0; order < 2; ++order) {
    if (order == 1) std::reverse(ours.begin(), ours.end());
    const auto r = kit_median(ours, twin, kLimit, "planted");
    const auto& m = r.of("setup_rising");
    ASSERT_EQ(m.ours.size(), 4u);
    for (size_t k = 0; k < 4; ++k) {
      EXPECT_NEAR(m.ours[k], twin_nodes[k].want, 1e-15) << k;
      EXPECT_EQ(m.twin[k], 0.2);
      EXPECT_NEAR(m.errors[k], std::abs(twin_nodes[k].want - 0.2) / 0.2, 1e-12) << k;
    }
  }
  // The same numbers from the lookup itself, and from fit::bilinear inside.
  const tockchar::fit::Table2 t{i1, i2, v};
  for (const auto& n : twin_nodes) EXPECT_NEAR(tockchar::check::sta_table_value(t, n.x, n.y, "t"), n.want, 1e-15);
  for (int k = 0; k < 2; ++k)
    EXPECT_NEAR(tockchar::check::sta_table_value(t, twin_nodes[k].x, twin_nodes[k].y, "t"),
                tockchar::fit::bilinear(t, twin_nodes[k].x, twin_nodes[k].y), 1e-15);
  // One axis (min_pulse_width): inside, the last interval, beyond both ends.
  const std::vector<double> a{0.1, 0.4, 1.0}, av{0.211, 0.229, 0.263};
  EXPECT_NEAR(tockchar::check::sta_axis_value(a, av, 0.2, "t"), 0.211 + (0.229 - 0.211) / 3, 1e-15);
  EXPECT_NEAR(tockchar::check::sta_axis_value(a, av, 0.85, "t"), 0.229 + 0.75 * (0.263 - 0.229), 1e-15);
  EXPECT_NEAR(tockchar::check::sta_axis_value(a, av, 1.3, "t"), 0.229 + 1.5 * (0.263 - 0.229), 1e-15);
  EXPECT_NEAR(tockchar::check::sta_axis_value(a, av, 0.04, "t"), 0.211 - 0.2 * (0.229 - 0.211), 1e-15);
  EXPECT_THROW(tockchar::check::sta_axis_value({0.1, 0.1}, {1, 2}, 0.1, "t"), CheckError);
  EXPECT_THROW(tockchar::check::sta_axis_value(a, {1, 2}, 0.1, "t"), CheckError);
}

// A different grid of the DELAY tables still finds no counterpart, while the
// constraint tables on their own (different) grids are judged.
TEST(KitMedianConstraint, ADifferentDelayGridStillThrowsWhileConstraintGridsMayDiffer) {
  std::string ours_text = cell_text({});
  ours_text = ts::replace_once(ours_text, "(\"v2\") { index_1(\"0.1, 0.2\"); index_2(\"0.01, 0.02\")",
                               "(\"v2\") { index_1(\"0.1, 0.3\"); index_2(\"0.01, 0.03\")");
  ours_text = ts::replace_once(ours_text, "index_1(\"0.1, 0.2, 0.4\")", "index_1(\"0.1, 0.25, 0.4\")");
  const auto r = kit_median(tockchar::liberty::parse_liberty(ours_text, "ours"), cell({}), kLimit, "planted");
  // Interpolated, no longer node for node: at the twin's (0.2, 0.02), the
  // middle of our moved rise table, the mean of its four corners.
  const auto& setup = r.of("setup_rising");
  ASSERT_TRUE(setup.present);
  const auto at = std::find(setup.labels.begin(), setup.labels.end(), "A/CLK setup_rising rise_constraint@0.2,0.02");
  ASSERT_NE(at, setup.labels.end());
  EXPECT_NEAR(setup.ours[static_cast<size_t>(at - setup.labels.begin())], (0.101 + 0.113 + 0.127 + 0.139) / 4, 1e-12);
  EXPECT_GT(*std::max_element(setup.errors.begin(), setup.errors.end()), 0.0);
  EXPECT_TRUE(r.of("min_pulse_width").present);
  std::string delay = cell_text({});
  delay = ts::replace_once(delay, "(\"t2\") { index_1(\"0.1, 0.2\")", "(\"t2\") { index_1(\"0.1, 0.3\")");
  EXPECT_THROW(kit_median(tockchar::liberty::parse_liberty(delay, "ours"), cell({}), kLimit, "planted"), CheckError);
}

// A garbled constraint table, ours or the twin's, is undecided: index_2
// missing, a value too few, index_1 that does not parse, or the table absent
// from the twin.
TEST(KitMedianConstraint, AGarbledConstraintTableIsUndecidedAndThrows) {
  const std::string good = cell_text({});
  const std::string garbled[] = {
      ts::replace_once(good, "(\"v2\") { index_1(\"0.1, 0.2\"); index_2(\"0.01, 0.02\");", "(\"v2\") { index_1(\"0.1, 0.2\");"),
      ts::replace_once(good, "(\"v2\") { index_1(\"0.1, 0.2\"); index_2(\"0.01, 0.02\");",
                       "(\"v2\") { index_1(\"0.1, 0.2\"); index_2(\"0.01, 0.02, 0.03\");"),
      ts::replace_once(good, "(\"v2\") { index_1(\"0.1, 0.2\");", "(\"v2\") { index_1(\"0.1, 0.2, 0.3\");"),
      ts::replace_once(good, "(\"c1\") { index_1(\"0.1, 0.2, 0.4\")", "(\"c1\") { index_1(\"0.1, 0.2\")"),
      ts::replace_once(good, "(\"c1\") { index_1(\"0.1, 0.2, 0.4\")", "(\"c1\") { index_1(\"0.1, 0.2, 0.4x\")"),
      ts::replace_once(good, "related_pin : \"CLK\"; timing_type : hold_rising;", "related_pin : \"X\"; timing_type : hold_rising;"),
  };
  for (size_t k = 0; k < std::size(garbled); ++k) {
    EXPECT_THROW(kit_median(tockchar::liberty::parse_liberty(garbled[k], "ours"), cell({}), kLimit, "planted"), CheckError) << k;
    EXPECT_THROW(kit_median(cell({}), tockchar::liberty::parse_liberty(garbled[k], "twin"), kLimit, "planted"), CheckError) << k;
  }
  // Our nodes that do not make a full grid, or a node given twice.
  auto ours = our_arcs({});
  ours.erase(ours.begin() + 5);
  EXPECT_THROW(kit_median(ours, twin_arcs(), kLimit, "planted"), CheckError);
  ours = our_arcs({});
  ours.push_back(ours.front());
  EXPECT_THROW(kit_median(ours, twin_arcs(), kLimit, "planted"), CheckError);
  // A twin node with the wrong number of index values.
  auto twin = twin_arcs();
  twin.front().at.pop_back();
  EXPECT_THROW(kit_median(our_arcs({}), twin, kLimit, "planted"), CheckError);
}

// The data's values and the written cell's are the same nodes: a made-up
// flip-flop judged against itself written by build_library and read back.
TEST(KitMedianConstraint, TheDataAndTheWrittenDffGiveTheSameConstraintNodes) {
  REQUIRE_KIT();
  const auto dff = ts::made_up_dff("tc_dff");
  const auto lib = tockchar::liberty::parse_liberty(
      tockchar::liberty::to_liberty_text(tockchar::liberty::build_library(ts::kit_header()->library(), "t", {dff})), "t.lib");
  const auto r = kit_median(tockchar::check::class_values_of_data(dff),
                            tockchar::check::class_values_of_cell(*lib.child("cell", "tc_dff"), "written"), kLimit, "dff");
  // 8x9 + 7x6 setup nodes, 6x8 + 9x5 hold nodes, 5 + 5 pulse widths.
  EXPECT_EQ(r.of("setup_rising").errors.size(), 72u + 42u);
  EXPECT_EQ(r.of("hold_rising").errors.size(), 48u + 45u);
  EXPECT_EQ(r.of("min_pulse_width").errors.size(), 10u);
  for (const char* cls : {"setup_rising", "hold_rising", "min_pulse_width"})
    for (double e : r.of(cls).errors) EXPECT_LT(e, 1e-9) << cls;
}

TEST(NetlistClassLimit, TenPercentExtractedTwentyFivePlainAndNothingElse) {
  EXPECT_DOUBLE_EQ(tockchar::check::netlist_class_limit("extracted"), 0.10);
  EXPECT_DOUBLE_EQ(tockchar::check::netlist_class_limit("plain"), 0.25);
  for (const char* bad : {"", "Plain", "extract", "extracted ", "-"})
    EXPECT_THROW(tockchar::check::netlist_class_limit(bad), std::invalid_argument) << bad;
}

// The kit's own flip-flop gives its constraint nodes under the keys ours
// take (D/CLK setup_rising ..., CLK/CLK min_pulse_width ...): a made-up
// flip-flop's constraint values (not its delay grid) find every counterpart.
TEST(KitMedianConstraint, TheKitsFlipFlopGivesItsNodesUnderTheKeysOursTake) {
  REQUIRE_KIT();
  const auto twin = tockchar::check::class_values_of_cell(ts::kit_header()->twin("sky130_fd_sc_hd__dfxtp_1"), "kit dfxtp_1");
  std::map<std::string, size_t> count;
  for (const auto& v : twin)
    if (tockchar::check::is_constraint_class(v.cls)) {
      ++count[v.key];
      EXPECT_EQ(v.at.size(), v.cls == "min_pulse_width" ? 1u : 2u) << v.key;
    }
  for (const auto& a : kArcs) EXPECT_EQ(count[a.key], a.cls == "min_pulse_width" ? 3u : 9u) << a.key;
  std::vector<ClassValue> ours;
  for (const auto& v : tockchar::check::class_values_of_data(ts::made_up_dff("tc_dff")))
    if (tockchar::check::is_constraint_class(v.cls)) ours.push_back(v);
  const auto r = kit_median(ours, twin, kLimit, "made-up dff against the kit's dfxtp_1");
  for (const char* cls : {"setup_rising", "hold_rising", "min_pulse_width"}) {
    EXPECT_TRUE(r.of(cls).present) << cls;
    EXPECT_EQ(r.of(cls).errors.size(), std::string(cls) == "min_pulse_width" ? 6u : 18u) << cls;
  }
}
