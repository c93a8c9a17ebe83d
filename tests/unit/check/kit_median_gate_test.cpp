// Gate d, the kit median: each arc class's median relative error against the
// twin in the kit's tt_025C_1v80 Liberty is at most 25 % (the specification's
// limit). Planted cases sit just inside and just past it on each side.
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <algorithm>
#include <iostream>
#include <map>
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
  return "cell (\"c\") {\n  cell_leakage_power : " + f("leakage", 2.0) +
         ";\n  leakage_power () { value : " + f("leakage", 1.0) + "; when : \"A\"; }\n" +
         "  leakage_power () { value : " + f("leakage", 3.0) + "; when : \"!A\"; }\n" +
         "  pin (\"A\") { direction : input; capacitance : " + f("pin_capacitance", 0.002) +
         "; rise_capacitance : " + f("pin_capacitance", 0.0021) + "; fall_capacitance : " + f("pin_capacitance", 0.0019) +
         "; }\n  pin (\"Y\") { direction : output;\n    timing () { related_pin : \"A\";\n" +
         table("cell_rise", 0.01, 0.02, 0.03, 0.04) + table("cell_fall", 0.011, 0.021, 0.031, 0.041) +
         table("rise_transition", 0.012, 0.022, 0.032, 0.042) + table("fall_transition", 0.013, 0.023, 0.033, 0.043) +
         "    }\n  }\n}\n";
}

Group cell(const std::map<std::string, double>& e) { return tockchar::liberty::parse_liberty(cell_text(e), "planted"); }

}  // namespace

// Every built pair at a corner where the kit ships a table: each written
// class meets the limit, and a class the library lacks is a measured miss.
TEST(KitMedianGate, EveryBuiltPairWithAKitTableMeetsTheLimitOnEveryWrittenClass) {
  std::vector<std::pair<std::string, tockchar::check::KitMedianResult>> cases;
  for (const auto& pair : ts::built_pairs()) {
    const std::string kit_path = ts::kit_table_at(pair.corner);
    if (kit_path.empty()) continue;
    ASSERT_TRUE(std::filesystem::exists(pair.library)) << pair.library;
    auto ours_lib = tockchar::liberty::read_liberty_file(pair.library);
    auto kit = tockchar::liberty::read_liberty_file(kit_path);
    const Group* ours = ours_lib.child("cell", pair.cell.name);
    const Group* twin = kit.child("cell", pair.cell.twin);
    ASSERT_TRUE(ours && twin);
    const std::string name = pair.cell.name + " at " + pair.corner.name;
    auto r = kit_median(*ours, *twin, kLimit, name);
    std::cout << tockchar::check::kit_median_report(r, "kit median of the written library: " + name);
    const std::string misses = ts::read_text(ts::out_lib_dir() + "/misses.txt");
    for (const auto& c : r.classes) {
      if (c.present) continue;
      EXPECT_NE(misses.find(pair.cell.name + " " + pair.corner.name + " " + c.cls + " "), std::string::npos)
          << name << ": " << c.cls << " is absent from the library but not a listed miss";
    }
    for (const char* c : {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "pin_capacitance"})
      EXPECT_TRUE(r.of(c).present) << name << ": " << c;
    cases.push_back({name, r});
  }
  ASSERT_FALSE(cases.empty()) << "no built pair stands at a corner where the kit has a table";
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

TEST(KitMedianGate, CommittedReportsAndSamplesAreTheOnesTheRunWrote) {
  for (const auto& pair : ts::built_pairs()) {
    const std::string name = "report__" + pair.cell.name + "__" + pair.corner.name + ".txt";
    EXPECT_EQ(ts::read_text(pair.report), ts::read_text(ts::repo_path("reports/" + name))) << name;
    if (!std::filesystem::exists(pair.library)) continue;
    const std::string lib = pair.cell.name + "__" + pair.corner.name + ".lib";
    EXPECT_EQ(ts::read_text(pair.library), ts::read_text(ts::repo_path("samples/" + lib))) << lib;
    EXPECT_LT(std::filesystem::file_size(ts::repo_path("samples/" + lib)), 50u * 1024u) << lib;
    EXPECT_LT(std::filesystem::file_size(ts::repo_path("reports/" + name)), 50u * 1024u) << name;
  }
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
TEST(KitMedianGate, OneCornerFailingAloneFailsTheGateAndIsNamed) {
  for (const auto& bad : tockchar::check::kit_median_classes()) {
    for (double e : {0.251, -0.251}) {
      std::vector<std::pair<std::string, tockchar::check::KitMedianResult>> cases;
      for (int k = 0; k < 3; ++k)
        cases.push_back({"corner_" + std::to_string(k), kit_median(cell(k == 1 ? std::map<std::string, double>{{bad, e}}
                                                                                : std::map<std::string, double>{{bad, 0.2}}),
                                                                   cell({}), kLimit, "planted")});
      const auto s = tockchar::check::judge_kit_median_cases(cases);
      EXPECT_FALSE(s.passed) << bad << " " << e;
      ASSERT_EQ(s.failing.size(), 1u) << bad << " " << e;
      EXPECT_EQ(s.failing[0], "corner_1: " + bad);
    }
  }
  EXPECT_THROW(tockchar::check::judge_kit_median_cases({}), tockchar::check::CheckError);
}

TEST(KitMedianGate, JustInsideTheLimitPassesOnEachSide) {
  for (double e : {0.249, -0.249}) {
    std::map<std::string, double> err;
    for (const auto& c : tockchar::check::kit_median_classes()) err[c] = e;
    auto r = kit_median(cell(err), cell({}), kLimit, "planted");
    EXPECT_TRUE(r.passed()) << e;
  }
}

TEST(KitMedianGate, JustPastTheLimitFailsOnEachSide) {
  for (double e : {0.251, -0.251}) {
    std::map<std::string, double> err;
    for (const auto& c : tockchar::check::kit_median_classes()) err[c] = e;
    EXPECT_FALSE(kit_median(cell(err), cell({}), kLimit, "planted").passed()) << e;
  }
}

TEST(KitMedianGate, OneClassFailingAloneFailsTheGateAndIsNamed) {
  for (const auto& bad : tockchar::check::kit_median_classes()) {
    for (double e : {0.30, -0.30}) {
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
