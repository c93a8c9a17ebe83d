// Tests of the OpenSTA gate and the OpenSTA delay-calculation query. They run
// the real `sta` on the project's test libraries in tests/cases/sta/.
#include "check/sta_gate.h"

#include <gtest/gtest.h>

#include <functional>

#include <array>
#include <cmath>
#include <string>

#include "support/test_support.h"

namespace tockchar::check {
namespace {

using testing_support::fresh_temp_dir;
using testing_support::read_text;
using testing_support::ScopedEnv;

// The one cell of the fixture libraries under tests/cases/sta.
const char* const kCell = "inv_1";

std::string case_path(const std::string& name) { return testing_support::repo_path("tests/cases/sta/" + name); }

// The 3x3 tables of tests/cases/sta/inv_good.lib, copied here so the test can
// compute the bilinear value itself. Rows follow index_1 (input transition),
// columns index_2 (output load).
constexpr std::array<double, 3> kSlewIndex = {0.05, 0.2, 0.8};
constexpr std::array<double, 3> kLoadIndex = {0.002, 0.01, 0.05};
using Table = std::array<std::array<double, 3>, 3>;
constexpr Table kCellRise = {{{0.021, 0.048, 0.172}, {0.035, 0.062, 0.189}, {0.071, 0.103, 0.241}}};
constexpr Table kRiseTransition = {
    {{0.018, 0.061, 0.274}, {0.034, 0.072, 0.281}, {0.095, 0.131, 0.317}}};
constexpr Table kCellFall = {{{0.016, 0.033, 0.109}, {0.029, 0.047, 0.126}, {0.058, 0.081, 0.167}}};
constexpr Table kFallTransition = {
    {{0.012, 0.037, 0.158}, {0.027, 0.049, 0.166}, {0.071, 0.093, 0.203}}};

// The off-grid point: slew 0.3 lies between index_1 points 1 and 2 (0.2,
// 0.8), load 0.02 between index_2 points 1 and 2 (0.01, 0.05).
constexpr double kSlew = 0.3;
constexpr double kLoad = 0.02;
constexpr int kRow = 1;
constexpr int kCol = 1;

// Bilinear interpolation in the cell [kRow, kRow+1] x [kCol, kCol+1]:
// v = (1-t)(1-u) v00 + (1-t) u v01 + t (1-u) v10 + t u v11 with
// t = (slew - s0)/(s1 - s0), u = (load - c0)/(c1 - c0).
double bilinear(const Table& v) {
  const double t = (kSlew - kSlewIndex[kRow]) / (kSlewIndex[kRow + 1] - kSlewIndex[kRow]);
  const double u = (kLoad - kLoadIndex[kCol]) / (kLoadIndex[kCol + 1] - kLoadIndex[kCol]);
  return (1 - t) * (1 - u) * v[kRow][kCol] + (1 - t) * u * v[kRow][kCol + 1] +
         t * (1 - u) * v[kRow + 1][kCol] + t * u * v[kRow + 1][kCol + 1];
}

// The four corners around the point are distinct, so a look-up that used the
// wrong corner, axis or table could not come out equal by chance.
void expect_distinct_corners(const Table& v) {
  const double c[4] = {v[kRow][kCol], v[kRow][kCol + 1], v[kRow + 1][kCol], v[kRow + 1][kCol + 1]};
  for (int i = 0; i < 4; ++i)
    for (int j = i + 1; j < 4; ++j) EXPECT_NE(c[i], c[j]);
}

// OpenSTA works in single precision and the script prints 8 decimals.
constexpr double kTol = 1e-6;

const std::string kCleanLog = std::string("some line\n") + kStaReadMarker + "\n";

TEST(StaGate, GoodLibraryPasses) {
  const auto r = run_sta_read_gate(case_path("inv_good.lib"), fresh_temp_dir("sta_good"));
  EXPECT_TRUE(r.passed) << r.log;
  EXPECT_EQ(r.status, 0);
  EXPECT_TRUE(r.warnings.empty());
  EXPECT_TRUE(r.errors.empty());
}

TEST(StaGate, TableRowCountMismatchFails) {
  const auto r = run_sta_read_gate(case_path("inv_bad_rows.lib"), fresh_temp_dir("sta_rows"));
  EXPECT_FALSE(r.passed) << r.log;
  ASSERT_FALSE(r.warnings.empty()) << r.log;
  EXPECT_NE(r.warnings.front().find("Warning"), std::string::npos);
  EXPECT_NE(r.warnings.front().find("rows"), std::string::npos) << r.warnings.front();
}

TEST(StaGate, UndefinedTemplateFails) {
  const auto r = run_sta_read_gate(case_path("inv_bad_template.lib"), fresh_temp_dir("sta_tmpl"));
  EXPECT_FALSE(r.passed) << r.log;
  ASSERT_FALSE(r.warnings.empty()) << r.log;
  EXPECT_NE(r.log.find("del_4x4"), std::string::npos) << r.log;
}

TEST(StaGate, GarbledLibraryFails) {
  const auto r = run_sta_read_gate(case_path("inv_garbled.lib"), fresh_temp_dir("sta_garbled"));
  EXPECT_FALSE(r.passed) << r.log;
  EXPECT_NE(r.status, 0);
  EXPECT_FALSE(r.errors.empty());
}

TEST(StaGate, MissingLibraryThrows) {
  EXPECT_THROW(run_sta_read_gate(case_path("no_such.lib"), fresh_temp_dir("sta_missing")),
               CheckError);
}

// The error `call` throws with an empty folder as the whole PATH (sta cannot
// be found); a call that returns instead is a failure, never a pass.
std::string error_without_sta(const std::string& tag, const std::function<std::string()>& call) {
  testing_support::TempDir empty_dir(tag);
  ScopedEnv no_path("PATH", empty_dir.path().string());
  try {
    ADD_FAILURE() << call() << " without sta on PATH";
  } catch (const CheckError& e) {
    return e.what();
  }
  return "";
}

TEST(StaGate, MissingProgramThrows) {
  const std::string msg = error_without_sta("sta_nopath", [] {
    const auto r = run_sta_read_gate(case_path("inv_good.lib"), fresh_temp_dir("sta_noprog"));
    return "the read gate returned (passed=" + std::to_string(r.passed) + ")";
  });
  EXPECT_NE(msg.find("cannot run OpenSTA"), std::string::npos) << msg;
  EXPECT_NE(msg.find("'sta' not found on PATH"), std::string::npos) << msg;
}

TEST(StaDcalc, MissingProgramThrowsRatherThanReturningNoArcs) {
  testing_support::TempDir run_dir("dcalc_noprog");
  const std::string msg = error_without_sta("dcalc_nopath", [&] {
    const auto arcs = run_sta_dcalc(case_path("inv_good.lib"), kCell, "A", "Y", kSlew, kLoad, run_dir.path().string());
    return "run_sta_dcalc returned " + std::to_string(arcs.size()) + " arcs";
  });
  EXPECT_NE(msg.find("cannot run OpenSTA"), std::string::npos) << msg;
  EXPECT_NE(msg.find("'sta' not found on PATH"), std::string::npos) << msg;
}

TEST(StaGateJudge, CleanLogWithMarkerPasses) {
  const auto r = judge_sta_log(kCleanLog, 0, "test");
  EXPECT_TRUE(r.passed);
}

TEST(StaGateJudge, MissingMarkerThrows) {
  EXPECT_THROW(judge_sta_log("some line\n", 0, "test"), CheckError);
  EXPECT_THROW(judge_sta_log("", 0, "test"), CheckError);
}

TEST(StaGateJudge, TruncatedMarkerThrows) {
  // The marker cut short by a truncated log is not the marker.
  EXPECT_THROW(judge_sta_log("tockchar: read_lib", 0, "test"), CheckError);
}

TEST(StaGateJudge, CrashStatusFails) {
  const auto r = judge_sta_log(kCleanLog, 139, "test");
  EXPECT_FALSE(r.passed);
  EXPECT_EQ(r.status, 139);
  ASSERT_FALSE(r.errors.empty());
  EXPECT_NE(r.errors.back().find("139"), std::string::npos);
  // A crash before the marker fails too; it is not a truncation to throw on.
  EXPECT_FALSE(judge_sta_log("some line\n", 139, "test").passed);
}

TEST(StaGateJudge, InventedWarningFails) {
  const auto r = judge_sta_log(
      "Warning 1234: lib.lib line 1, something odd.\n" + std::string(kStaReadMarker) + "\n", 0,
      "test");
  EXPECT_FALSE(r.passed);
  ASSERT_EQ(r.warnings.size(), 1u);
  EXPECT_EQ(r.warnings[0], "Warning 1234: lib.lib line 1, something odd.");
}

TEST(StaGateJudge, ErrorLineFails) {
  const auto r =
      judge_sta_log("Error: 164 lib.lib line 3, syntax error\n" + kCleanLog, 0, "test");
  EXPECT_FALSE(r.passed);
  EXPECT_EQ(r.errors.size(), 1u);
}

TEST(StaDcalc, OffGridPointIsBilinear) {
  expect_distinct_corners(kCellRise);
  expect_distinct_corners(kRiseTransition);
  expect_distinct_corners(kCellFall);
  expect_distinct_corners(kFallTransition);
  // The copy above is the file's table.
  const std::string lib_text = read_text(case_path("inv_good.lib"));
  EXPECT_NE(lib_text.find("\"0.029, 0.047, 0.126\""), std::string::npos);
  EXPECT_NE(lib_text.find("\"0.035, 0.062, 0.189\""), std::string::npos);

  const auto arcs = run_sta_dcalc(case_path("inv_good.lib"), kCell, "A", "Y", kSlew, kLoad,
                                  fresh_temp_dir("dcalc_good"));
  ASSERT_EQ(arcs.size(), 2u);
  bool saw_rise = false;
  bool saw_fall = false;
  for (const auto& a : arcs) {
    if (a.in_edge == 'r') {
      // negative_unate: A rise -> Y fall, cell_fall and fall_transition.
      saw_rise = true;
      EXPECT_EQ(a.out_edge, 'f');
      EXPECT_NEAR(a.delay, bilinear(kCellFall), kTol);
      EXPECT_NEAR(a.slew, bilinear(kFallTransition), kTol);
    } else {
      saw_fall = true;
      EXPECT_EQ(a.in_edge, 'f');
      EXPECT_EQ(a.out_edge, 'r');
      EXPECT_NEAR(a.delay, bilinear(kCellRise), kTol);
      EXPECT_NEAR(a.slew, bilinear(kRiseTransition), kTol);
    }
  }
  EXPECT_TRUE(saw_rise);
  EXPECT_TRUE(saw_fall);
  // Worked out in the test: cell_fall at (0.3, 0.02) is 0.0727083..., not a corner.
  EXPECT_NEAR(bilinear(kCellFall), 0.07270833333, 1e-10);
}

TEST(StaDcalc, PositiveUnatePairsRiseWithRise) {
  const auto arcs = run_sta_dcalc(case_path("inv_positive_unate.lib"), kCell, "A", "Y", kSlew,
                                  kLoad, fresh_temp_dir("dcalc_pos"));
  ASSERT_EQ(arcs.size(), 2u);
  bool saw_rise = false;
  for (const auto& a : arcs) {
    if (a.in_edge != 'r') continue;
    saw_rise = true;
    EXPECT_EQ(a.out_edge, 'r');
    EXPECT_NEAR(a.delay, bilinear(kCellRise), kTol);
    EXPECT_NEAR(a.slew, bilinear(kRiseTransition), kTol);
  }
  EXPECT_TRUE(saw_rise);
}

TEST(StaDcalc, UnknownPinThrows) {
  EXPECT_THROW(run_sta_dcalc(case_path("inv_good.lib"), kCell, "B", "Y", kSlew, kLoad,
                             fresh_temp_dir("dcalc_pin")),
               CheckError);
}

TEST(StaDcalc, WarningLibraryThrows) {
  EXPECT_THROW(run_sta_dcalc(case_path("inv_bad_rows.lib"), kCell, "A", "Y", kSlew, kLoad,
                             fresh_temp_dir("dcalc_warn")),
               CheckError);
}

// A log in the shape tcl/sta_dcalc.tcl prints, for the parser tests.
std::string dcalc_log(const std::string& delay_fall, const std::string& extra = "") {
  return "Library: tockchar_test_inv\n"
         "Cell: inv_1\n"
         "Arc sense: negative_unate\n"
         "Arc type: combinational\n"
         "A ^ -> Y v\n"
         "------- input_net_transition = 0.30000001\n"
         "|       total_output_net_capacitance = 0.02000000\n"
         "Table value = 0.07270833\n"
         "Delay = " + delay_fall + "\n"
         "Slew = 0.08529166\n"
         "Driver waveform slew = 0.08529166\n"
         ".............................................\n"
         "A v -> Y ^\n"
         "Delay = 0.10104167\n"
         "Slew = 0.13312499\n" +
         extra + kStaDcalcMarker + "\n";
}

TEST(StaDcalcParse, ReadsBothArcs) {
  const auto arcs = parse_sta_dcalc_log(dcalc_log("0.07270833"), 0, kCell, "A", "Y", 0.3, 0.02, "t");
  ASSERT_EQ(arcs.size(), 2u);
  EXPECT_EQ(arcs[0].in_edge, 'r');
  EXPECT_EQ(arcs[0].out_edge, 'f');
  EXPECT_DOUBLE_EQ(arcs[0].delay, 0.07270833);
  EXPECT_DOUBLE_EQ(arcs[0].slew, 0.08529166);
  EXPECT_EQ(arcs[1].in_edge, 'f');
  EXPECT_EQ(arcs[1].out_edge, 'r');
}

TEST(StaDcalcParse, UnparsableDelayThrows) {
  EXPECT_THROW(parse_sta_dcalc_log(dcalc_log("0.07x"), 0, kCell, "A", "Y", 0.3, 0.02, "t"),
               CheckError);
  EXPECT_THROW(parse_sta_dcalc_log(dcalc_log("nan"), 0, kCell, "A", "Y", 0.3, 0.02, "t"),
               CheckError);
}

TEST(StaDcalcParse, MissingDelayThrows) {
  std::string log = dcalc_log("0.07270833");
  log.erase(log.find("Delay = 0.10104167\n"), std::string("Delay = 0.10104167\n").size());
  EXPECT_THROW(parse_sta_dcalc_log(log, 0, kCell, "A", "Y", 0.3, 0.02, "t"), CheckError);
}

TEST(StaDcalcParse, WarningThrows) {
  EXPECT_THROW(parse_sta_dcalc_log(dcalc_log("0.07270833", "Warning 1234: invented.\n"), 0,
                                   kCell, "A", "Y", 0.3, 0.02, "t"),
               CheckError);
}

TEST(StaDcalcParse, MissingMarkerOrBadStatusThrows) {
  std::string log = dcalc_log("0.07270833");
  EXPECT_THROW(parse_sta_dcalc_log(log, 139, kCell, "A", "Y", 0.3, 0.02, "t"), CheckError);
  log.erase(log.find(kStaDcalcMarker));
  EXPECT_THROW(parse_sta_dcalc_log(log, 0, kCell, "A", "Y", 0.3, 0.02, "t"), CheckError);
}

TEST(StaDcalcParse, WrongLookupPointThrows) {
  // OpenSTA looked up a load other than the one set (e.g. a wire load added).
  EXPECT_THROW(parse_sta_dcalc_log(dcalc_log("0.07270833"), 0, kCell, "A", "Y", 0.3, 0.025, "t"),
               CheckError);
}

}  // namespace
}  // namespace tockchar::check
