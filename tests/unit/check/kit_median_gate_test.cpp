// Gate d, the kit median: each arc class's median relative error against the
// twin in the kit's tt_025C_1v80 Liberty is at most 25 % (the specification's
// limit). Planted cases sit just inside and just past it on each side.
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <map>
#include <sstream>

#include "check/check_error.h"
#include "check/kit_median.h"
#include "check/stats.h"
#include "liberty/reader.h"
#include "support/gate_support.h"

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

TEST(KitMedianGate, MainLibraryMeetsTheLimitOnEveryWrittenClass) {
  ASSERT_TRUE(std::filesystem::exists(ts::main_library())) << ts::main_library();
  auto ours_lib = tockchar::liberty::read_liberty_file(ts::main_library());
  auto kit = tockchar::liberty::read_liberty_file(ts::kit_hd_liberty_path());
  const Group* ours = ours_lib.child("cell", "inv_1");
  const Group* twin = kit.child("cell", "sky130_fd_sc_hd__inv_1");
  ASSERT_TRUE(ours && twin);
  auto r = kit_median(*ours, *twin, kLimit, "main library");
  std::cout << tockchar::check::kit_median_report(r, "kit median of the written library");
  EXPECT_TRUE(r.passed());
  // A class the library lacks must be a measured miss of the main job.
  const std::string misses = ts::read_text(ts::out_lib_dir() + "/misses.txt");
  for (const auto& c : r.classes) {
    if (c.present) continue;
    EXPECT_NE(misses.find("inv_1 tt_025C_1v80 " + c.cls + " "), std::string::npos)
        << c.cls << " is absent from the library but not a listed miss";
  }
  // The timing and capacitance classes must be there.
  for (const char* c : {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "pin_capacitance"})
    EXPECT_TRUE(r.of(c).present) << c;
}

TEST(KitMedianGate, CommittedReportIsTheOneTheMainJobWrote) {
  const std::string made = ts::read_text(ts::out_lib_dir() + "/kit_median__inv_1__tt_025C_1v80.txt");
  const std::string committed = ts::read_text(ts::repo_path("reports/kit_median__inv_1__tt_025C_1v80.txt"));
  EXPECT_EQ(made, committed);
  EXPECT_NO_THROW(tockchar::check::require_report_sections(committed, "committed report"));
  EXPECT_EQ(ts::read_text(ts::out_lib_dir() + "/fit_report.txt"),
            ts::read_text(ts::repo_path("reports/fit_report__tt_025C_1v80.txt")));
}

TEST(KitMedianGate, AReportWithASectionMissingIsNeverAPass) {
  const std::string made = ts::read_text(ts::out_lib_dir() + "/kit_median__inv_1__tt_025C_1v80.txt");
  std::string cut = made;
  cut.replace(cut.find("\nleakage:"), 9, "\nleakag_:");
  EXPECT_THROW(tockchar::check::require_report_sections(cut, "garbled"), tockchar::check::CheckError);
  EXPECT_THROW(tockchar::check::require_report_sections(made.substr(0, made.size() / 3), "truncated"),
               tockchar::check::CheckError);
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
