// Tests of the OpenSTA gate and the OpenSTA delay-calculation query. They run
// the real `sta` on the project's test libraries in tests/cases/sta/.
#include "check/sta_gate.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <functional>
#include <map>
#include <sstream>
#include <stdexcept>
#include <vector>

#include <array>
#include <cmath>
#include <string>

#include "liberty/function.h"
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

// ---- the path gate: one path through one instance of every library cell ----
//
// The chain comes from the library itself (tests/cases/sta/six_cells.lib,
// six cells with invented tables); the logs under tests/cases/sta/path_*_log.txt
// are a real run on that library (path_good_log.txt) and hand-made faults of it.

const std::string kSixCells = "six_cells.lib";

std::vector<ChainStage> six_chain() {
  return chain_stages(library_cells(case_path(kSixCells)), "six_cells");
}

std::vector<std::string> cell_names(const std::string& lib) {
  std::vector<std::string> out;
  for (const auto& c : library_cells(lib)) out.push_back(c.name);
  return out;
}

// True when some message names `cell` as a cell ("cell NAME ").
bool names_cell(const std::vector<std::string>& errors, const std::string& cell) {
  for (const auto& e : errors)
    if (e.find("cell " + cell + " ") != std::string::npos) return true;
  return false;
}

// A judgement that fails: a result that did not pass, or a CheckError.
bool judged_failing(const std::string& log, int status) {
  try {
    return !judge_sta_path_log(log, status, six_chain(), "t").passed;
  } catch (const CheckError&) {
    return true;
  }
}

TEST(StaPathChain, EveryCellOnceWithSidesThatLetTheChainedInputThrough) {
  // The chain holds each library cell once, in library order; evaluating
  // each cell's function at its side values, the output follows (or, for an
  // inverting stage, opposes) the chained input.
  const auto cells = library_cells(case_path(kSixCells));
  const auto chain = chain_stages(cells, "t");
  ASSERT_EQ(chain.size(), cells.size());
  for (size_t k = 0; k < cells.size(); ++k) {
    EXPECT_EQ(chain[k].cell, cells[k].name);
    EXPECT_EQ(chain[k].output, cells[k].output);
    EXPECT_EQ(chain[k].sides.size() + 1, cells[k].inputs.size()) << cells[k].name;
    const auto expr = liberty::BoolExpr::parse(cells[k].function);
    std::map<std::string, bool> v(chain[k].sides.begin(), chain[k].sides.end());
    v[chain[k].input] = false;
    const bool y0 = expr.eval(v);
    v[chain[k].input] = true;
    const bool y1 = expr.eval(v);
    EXPECT_NE(y0, y1) << cells[k].name;
    EXPECT_EQ(chain[k].inverting, !y1) << cells[k].name;
  }
}

TEST(StaPathChain, CellThatCannotBeChainedThrowsNamingIt) {
  // The middle cell's function made constant: no input toggles it.
  const auto cells = library_cells(case_path(kSixCells));
  auto broken = cells;
  const size_t bad = cells.size() / 2;
  broken[bad].function = "0";
  try {
    chain_stages(broken, "t");
    ADD_FAILURE() << "a constant function was chained";
  } catch (const CheckError& e) {
    EXPECT_NE(std::string(e.what()).find("cell " + cells[bad].name), std::string::npos) << e.what();
  }
  broken = cells;
  broken[bad].function = "(!" + cells[bad].inputs.front() + " &";  // garbled
  EXPECT_THROW(chain_stages(broken, "t"), CheckError);
  broken = cells;
  broken[bad].function = "(!tockchar_no_pin)";
  EXPECT_THROW(chain_stages(broken, "t"), CheckError);
}

TEST(StaPathJudge, GoodLogPasses) {
  const auto r = judge_sta_path_log(read_text(case_path("path_good_log.txt")), 0, six_chain(), "t");
  EXPECT_TRUE(r.passed);
  EXPECT_TRUE(r.errors.empty()) << r.errors.front();
  EXPECT_NEAR(r.arrival_rise, 0.301735, 1e-9);
  EXPECT_NEAR(r.arrival_fall, 0.345195, 1e-9);
}

TEST(StaPathJudge, MissingInstanceFailsNamingItsCell) {
  // path_missing_stage_log.txt: the rising path skips instance s2.
  const auto chain = six_chain();
  const auto r = judge_sta_path_log(read_text(case_path("path_missing_stage_log.txt")), 0, chain, "t");
  EXPECT_FALSE(r.passed);
  EXPECT_TRUE(names_cell(r.errors, chain[2].cell));
  EXPECT_NE(r.errors.front().find(chain[2].instance), std::string::npos) << r.errors.front();
}

TEST(StaPathJudge, TruncatedLogThrows) {
  EXPECT_THROW(judge_sta_path_log(read_text(case_path("path_truncated_log.txt")), 0, six_chain(), "t"),
               CheckError);
  // Cut anywhere: never a pass.
  const std::string good = read_text(case_path("path_good_log.txt"));
  for (size_t cut = 0; cut < good.size(); cut += 97) EXPECT_TRUE(judged_failing(good.substr(0, cut), 0)) << cut;
}

TEST(StaPathJudge, GarbledRowThrows) {
  EXPECT_THROW(judge_sta_path_log(read_text(case_path("path_garbled_log.txt")), 0, six_chain(), "t"),
               CheckError);
}

TEST(StaPathJudge, WarningLineFails) {
  const auto r = judge_sta_path_log(read_text(case_path("path_warning_log.txt")), 0, six_chain(), "t");
  EXPECT_FALSE(r.passed);
  ASSERT_EQ(r.warnings.size(), 1u);
  EXPECT_NE(r.warnings.front().find("Warning 1212"), std::string::npos);
}

TEST(StaPathJudge, NonZeroStatusFails) {
  for (int status : {1, 139}) {
    const auto r = judge_sta_path_log(read_text(case_path("path_good_log.txt")), status, six_chain(), "t");
    EXPECT_FALSE(r.passed) << status;
    EXPECT_FALSE(r.errors.empty());
  }
}

TEST(StaPathJudge, ErrorLineFails) {
  const auto r = judge_sta_path_log("Error: six_cells.lib line 3, syntax error\n" + read_text(case_path("path_good_log.txt")),
                                    0, six_chain(), "t");
  EXPECT_FALSE(r.passed);
}

TEST(StaPathJudge, StageWithoutArcFailsNamingItsCell) {
  // The last stage's report_edges lines removed: the library has no arc there.
  const auto chain = six_chain();
  std::string log = read_text(case_path("path_good_log.txt"));
  const std::string marker = "tockchar: edges " + chain.back().instance + " " + chain.back().input + " " +
                             chain.back().output + "\n";
  const auto a = log.find(marker);
  ASSERT_NE(a, std::string::npos);
  const auto b = log.find("tockchar:", a + marker.size());
  log = log.substr(0, a + marker.size()) + log.substr(b);
  const auto r = judge_sta_path_log(log, 0, chain, "t");
  EXPECT_FALSE(r.passed);
  EXPECT_TRUE(names_cell(r.errors, chain.back().cell));
  for (size_t k = 0; k + 1 < chain.size(); ++k) EXPECT_FALSE(names_cell(r.errors, chain[k].cell)) << chain[k].cell;
}

TEST(StaPathJudge, StageWithOnlyDisabledEdgesFailsNamingItsCell) {
  // path_disabled_stage_log.txt: instance s3's edges are disabled under the
  // held side inputs (its timing_sense contradicts its function), so no path
  // is found; the judge names that cell and no other.
  const auto chain = six_chain();
  const auto r = judge_sta_path_log(read_text(case_path("path_disabled_stage_log.txt")), 0, chain, "t");
  EXPECT_FALSE(r.passed);
  EXPECT_TRUE(names_cell(r.errors, chain[3].cell));
  for (size_t k = 0; k < chain.size(); ++k)
    if (k != 3) {
      EXPECT_FALSE(names_cell(r.errors, chain[k].cell)) << chain[k].cell;
    }
}

TEST(StaPathJudge, MissingOrGarbledEdgeSectionThrows) {
  const std::string good = read_text(case_path("path_good_log.txt"));
  const auto chain = six_chain();
  const std::string marker = "tockchar: edges " + chain[0].instance + " ";
  EXPECT_THROW(judge_sta_path_log(testing_support::replace_once(good, marker, "tockchar: nothing "), 0, chain, "t"),
               CheckError);
  EXPECT_THROW(judge_sta_path_log(testing_support::replace_once(good, "  ^ -> v 0.02:0.02", "  ^ => v 0.02:0.02"), 0,
                                  chain, "t"),
               CheckError);
}

TEST(StaPathJudge, NoPathFails) {
  std::string log = read_text(case_path("path_good_log.txt"));
  const auto a = log.find("Startpoint:");
  const auto b = log.find("tockchar: path fall");
  log = log.substr(0, a) + "No paths found.\n" + log.substr(b);
  const auto r = judge_sta_path_log(log, 0, six_chain(), "t");
  EXPECT_FALSE(r.passed);
  EXPECT_TRUE(std::isnan(r.arrival_rise));
}

TEST(StaPathJudge, WrongOutputEdgeFailsNamingTheCell) {
  // s1 (an inverter) reported with its input's edge at its output.
  const auto chain = six_chain();
  const std::string log = testing_support::replace_once(
      read_text(case_path("path_good_log.txt")), "^ " + chain[1].instance + "/" + chain[1].output,
      "v " + chain[1].instance + "/" + chain[1].output);
  const auto r = judge_sta_path_log(log, 0, chain, "t");
  EXPECT_FALSE(r.passed);
  EXPECT_TRUE(names_cell(r.errors, chain[1].cell));
}

TEST(StaPathJudge, NonFiniteStageDelayAndNonPositiveArrivalFail) {
  const auto chain = six_chain();
  const std::string good = read_text(case_path("path_good_log.txt"));
  const auto r = judge_sta_path_log(testing_support::replace_once(good, "0.024072    0.068497", "nan    0.068497"), 0,
                                    chain, "t");
  EXPECT_FALSE(r.passed);
  EXPECT_TRUE(names_cell(r.errors, chain[1].cell));
  const auto z = judge_sta_path_log(
      testing_support::replace_once(good, "0.301735   data arrival time", "0.000000   data arrival time"), 0, chain,
      "t");
  EXPECT_FALSE(z.passed);
}

TEST(StaPathGate, SixCellLibraryPassesThroughEveryCell) {
  const std::string lib = case_path(kSixCells);
  testing_support::TempDir tmp("sta_path_good");
  const std::string dir = tmp.path().string();
  const auto r = run_sta_path_gate(lib, cell_names(lib), dir);
  EXPECT_TRUE(r.passed) << r.log;
  EXPECT_GT(r.arrival_rise, 0.0);
  EXPECT_GT(r.arrival_fall, 0.0);
  for (const auto& s : six_chain())
    EXPECT_NE(r.log.find(s.instance + "/" + s.output + " (" + s.cell + ")"), std::string::npos) << s.cell;
}

TEST(StaPathGate, OneBrokenCellFailsNamedWhileTheLibraryPasses) {
  // The middle cell of the library loses the timing arc of its chained
  // input (its related_pin points at another pin): the gate fails naming it.
  const std::string lib = case_path(kSixCells);
  const auto chain = six_chain();
  const auto cells = library_cells(lib);
  size_t bad = cells.size() / 2;
  while (cells[bad].inputs.size() < 2) bad = (bad + 1) % cells.size();
  const std::string text = read_text(lib);
  const auto at = text.find("cell (" + cells[bad].name + ")");
  ASSERT_NE(at, std::string::npos);
  std::string other;
  for (const auto& in : cells[bad].inputs)
    if (in != chain[bad].input && other.empty()) other = in;
  const std::string from = "related_pin : \"" + chain[bad].input + "\"";
  const auto rp = text.find(from, at);
  ASSERT_NE(rp, std::string::npos);
  const std::string broken = text.substr(0, rp) + "related_pin : \"" + other + "\"" + text.substr(rp + from.size());
  testing_support::TempDir dir("sta_path_broken");
  testing_support::write_text(dir.file("broken.lib"), broken);
  const auto r = run_sta_path_gate(dir.file("broken.lib"), cell_names(lib), dir.file("run"));
  EXPECT_FALSE(r.passed) << r.log;
  EXPECT_TRUE(names_cell(r.errors, cells[bad].name)) << r.log;
  for (const auto& c : cells)
    if (c.name != cells[bad].name) {
      EXPECT_FALSE(names_cell(r.errors, c.name)) << c.name;
    }
  EXPECT_TRUE(run_sta_path_gate(lib, cell_names(lib), dir.file("good")).passed);
}

TEST(StaPathGate, ExpectedCellMissingFromTheLibraryFailsNamingIt) {
  const std::string lib = case_path(kSixCells);
  auto names = cell_names(lib);
  names.push_back("tockchar_absent_cell");
  testing_support::TempDir dir("sta_path_absent");
  const auto r = run_sta_path_gate(lib, names, dir.file("absent"));
  EXPECT_FALSE(r.passed);
  EXPECT_TRUE(names_cell(r.errors, "tockchar_absent_cell"));
  names = cell_names(lib);
  const std::string dropped = names.back();
  names.pop_back();
  const auto s = run_sta_path_gate(lib, names, dir.file("extra"));
  EXPECT_FALSE(s.passed);
  EXPECT_TRUE(names_cell(s.errors, dropped));
}

TEST(StaPathGate, GarbledOrMissingLibraryThrows) {
  testing_support::TempDir dir("sta_path_garbled");
  EXPECT_THROW(run_sta_path_gate(case_path("inv_garbled.lib"), {"inv_1"}, dir.file("garbled")),
               CheckError);
  EXPECT_THROW(run_sta_path_gate(case_path("no_such.lib"), {"inv_1"}, dir.file("missing")),
               CheckError);
}

TEST(StaPathGate, MissingProgramThrows) {
  testing_support::TempDir dir("sta_path_noprog");
  const std::string msg = error_without_sta("sta_path_nopath", [&] {
    const auto r = run_sta_path_gate(case_path(kSixCells), cell_names(case_path(kSixCells)), dir.file("run"));
    return "returned passed=" + std::to_string(r.passed);
  });
  EXPECT_NE(msg.find("cannot run OpenSTA"), std::string::npos) << msg;
}

// ---- the counter gate: the mapped 4-bit counter under the gate's SDC ----
//
// tests/cases/sta/counter_cells.lib (a dff with the product's structure and
// five combinational cells, invented tables) and counter4_mapped.v (what the
// Yosys counter gate wrote for tests/cases/yosys/counter4.v on it). The logs
// tests/cases/sta/counter_*_log.txt are a real run's (counter_good_log.txt,
// default CounterSdc) and hand-made faults of it.

const char* const kCounterLib = "counter_cells.lib";
const char* const kCounterNetlist = "counter4_mapped.v";
const char* const kCounterTop = "counter4";

// The netlist's input ports other than the clock, by the test's own scan of
// its "input" lines.
std::vector<std::string> counter_data_inputs(const std::string& clock) {
  std::vector<std::string> out;
  std::istringstream in(read_text(case_path(kCounterNetlist)));
  for (std::string line; std::getline(in, line);) {
    std::istringstream w(line);
    std::string kw, name;
    if (!(w >> kw >> name) || kw != "input") continue;
    if (!name.empty() && name.back() == ';') name.pop_back();
    if (name != clock) out.push_back(name);
  }
  return out;
}

bool mentions(const std::vector<std::string>& errors, const std::string& text) {
  for (const auto& e : errors)
    if (e.find(text) != std::string::npos) return true;
  return false;
}

std::string counter_log(const std::string& name) { return read_text(case_path(name)); }

StaCounterResult judge_counter(const std::string& log, const CounterSdc& sdc = CounterSdc{}, int status = 0) {
  return judge_sta_counter_log(log, status, library_flop_cells(case_path(kCounterLib)), sdc,
                               counter_data_inputs(sdc.clock_port), "t");
}

// What OpenSTA printed back equals what the SDC set, each value checked by
// the test itself.
void expect_reports_the_sdc(const StaCounterResult& r, const CounterSdc& sdc) {
  EXPECT_NEAR(r.period, sdc.period, 1e-6);
  EXPECT_NEAR(r.period_table, sdc.period, 0.005);
  EXPECT_NEAR(r.capture_edge, sdc.period, 1e-6);
  EXPECT_NEAR(r.clock_transition, sdc.clock_transition, 1e-6);
  EXPECT_NEAR(r.output_delay, sdc.output_delay, 1e-6);
  const auto inputs = counter_data_inputs(sdc.clock_port);
  ASSERT_FALSE(inputs.empty());
  EXPECT_EQ(r.input_delays.size(), inputs.size());
  for (const auto& p : inputs) {
    ASSERT_TRUE(r.input_delays.count(p) && r.input_transitions.count(p)) << p;
    EXPECT_NEAR(r.input_delays.at(p), sdc.input_delay, 1e-6) << p;
    EXPECT_NEAR(r.input_transitions.at(p), sdc.input_transition, 1e-6) << p;
  }
  for (const StaCheckPath* p : {&r.setup, &r.hold}) {
    EXPECT_TRUE(p->found);
    EXPECT_EQ(p->end_cell, "dff");
    EXPECT_EQ(p->end_pin, "D");
    EXPECT_TRUE(p->met);
  }
}

TEST(StaCounterFlops, ReadsTheFfGroupAndFindsNoneInACombinationalLibrary) {
  const auto flops = library_flop_cells(case_path(kCounterLib));
  ASSERT_EQ(flops.size(), 1u);
  EXPECT_EQ(flops[0].name, "dff");
  EXPECT_EQ(flops[0].state, "IQ");
  EXPECT_EQ(flops[0].state_n, "IQ_N");
  EXPECT_EQ(flops[0].clocked_on, "CLK");
  EXPECT_EQ(flops[0].next_state, "D");
  EXPECT_TRUE(library_flop_cells(case_path(kSixCells)).empty());
  // An ff group whose next_state names no pin of the cell cannot be judged.
  testing_support::TempDir dir("sta_counter_ff");
  testing_support::write_text(dir.file("bad.lib"), testing_support::replace_once(read_text(case_path(kCounterLib)),
                                                                               "next_state : \"D\"", "next_state : \"DX\""));
  EXPECT_THROW(library_flop_cells(dir.file("bad.lib")), CheckError);
}

TEST(StaCounterNetlist, InputPortsOneABit) {
  const std::string v = "module m(a, b, c);\n  input a;\n  input [1:0] b;\n  output c;\nendmodule\n";
  EXPECT_EQ(netlist_input_ports(v, "m", "t"), (std::vector<std::string>{"a", "b[1]", "b[0]"}));
  EXPECT_THROW(netlist_input_ports(v, "other", "t"), CheckError);
  EXPECT_EQ(netlist_input_ports(read_text(case_path(kCounterNetlist)), kCounterTop, "t"),
            (std::vector<std::string>{"clk", "rst", "en"}));
}

TEST(StaCounterSdc, WritesEveryStatedValue) {
  CounterSdc sdc;
  sdc.period = 7.25;
  sdc.input_transition = 0.15;
  const std::string t = counter_sdc_text(sdc);
  EXPECT_NE(t.find("create_clock -name clk -period 7.25 [get_ports clk]"), std::string::npos) << t;
  EXPECT_NE(t.find("set_input_transition 0.15 [all_inputs -no_clocks]"), std::string::npos) << t;
  EXPECT_NE(t.find("set_input_delay 0.5 -clock clk [all_inputs -no_clocks]"), std::string::npos) << t;
  EXPECT_NE(t.find("set_output_delay 1 -clock clk [all_outputs]"), std::string::npos) << t;
  EXPECT_NE(t.find("set_clock_transition 0.1 [get_clocks clk]"), std::string::npos) << t;
  EXPECT_NE(t.find("set_load 0.005 [all_outputs]"), std::string::npos) << t;
}

TEST(StaCounterGate, MappedCounterHasSetupAndHoldPathsToTheFlopsDataPinAndReportsTheSdc) {
  testing_support::TempDir dir("sta_counter_good");
  const CounterSdc sdc;
  const auto r = run_sta_counter_gate(case_path(kCounterLib), case_path(kCounterNetlist), kCounterTop, sdc,
                                      dir.file("run"));
  ASSERT_TRUE(r.passed) << (r.errors.empty() ? "" : r.errors.front()) << "\n" << r.log;
  EXPECT_TRUE(r.warnings.empty());
  expect_reports_the_sdc(r, sdc);
}

TEST(StaCounterGate, OtherSdcValuesAreReportedBack) {
  // Every value moved from the default: what OpenSTA prints follows the SDC.
  testing_support::TempDir dir("sta_counter_other");
  CounterSdc sdc;
  sdc.period = 7.25;
  sdc.clock_transition = 0.05;
  sdc.input_delay = 0.3;
  sdc.input_transition = 0.07;
  sdc.output_delay = 0.8;
  sdc.output_load = 0.01;
  const auto r = run_sta_counter_gate(case_path(kCounterLib), case_path(kCounterNetlist), kCounterTop, sdc,
                                      dir.file("run"));
  ASSERT_TRUE(r.passed) << (r.errors.empty() ? "" : r.errors.front()) << "\n" << r.log;
  expect_reports_the_sdc(r, sdc);
}

TEST(StaCounterGate, LibraryWithoutAFlopFailsSayingSo) {
  testing_support::TempDir dir("sta_counter_noflop");
  const auto r = run_sta_counter_gate(case_path(kSixCells), case_path(kCounterNetlist), kCounterTop, CounterSdc{},
                                      dir.file("run"));
  EXPECT_FALSE(r.passed);
  EXPECT_TRUE(mentions(r.errors, "no flop cell"));
}

TEST(StaCounterGate, MissingInputsOrClockPortThrow) {
  testing_support::TempDir dir("sta_counter_missing");
  EXPECT_THROW(run_sta_counter_gate(case_path("no_such.lib"), case_path(kCounterNetlist), kCounterTop, CounterSdc{},
                                    dir.file("a")),
               CheckError);
  EXPECT_THROW(run_sta_counter_gate(case_path(kCounterLib), case_path("no_such.v"), kCounterTop, CounterSdc{},
                                    dir.file("b")),
               CheckError);
  CounterSdc sdc;
  sdc.clock_port = "no_clock";
  EXPECT_THROW(run_sta_counter_gate(case_path(kCounterLib), case_path(kCounterNetlist), kCounterTop, sdc,
                                    dir.file("c")),
               CheckError);
}

TEST(StaCounterGate, MissingProgramThrows) {
  testing_support::TempDir dir("sta_counter_noprog");
  const std::string msg = error_without_sta("sta_counter_nopath", [&] {
    const auto r = run_sta_counter_gate(case_path(kCounterLib), case_path(kCounterNetlist), kCounterTop, CounterSdc{},
                                        dir.file("run"));
    return "returned passed=" + std::to_string(r.passed);
  });
  EXPECT_NE(msg.find("cannot run OpenSTA"), std::string::npos) << msg;
}

TEST(StaCounterJudge, GoodLogPassesAndReportsTheSdc) {
  const auto r = judge_counter(counter_log("counter_good_log.txt"));
  ASSERT_TRUE(r.passed) << (r.errors.empty() ? "" : r.errors.front());
  expect_reports_the_sdc(r, CounterSdc{});
}

TEST(StaCounterJudge, MissingHoldPathFails) {
  const auto r = judge_counter(counter_log("counter_no_hold_log.txt"));
  EXPECT_FALSE(r.passed);
  EXPECT_FALSE(r.hold.found);
  EXPECT_TRUE(mentions(r.errors, "no hold path"));
}

TEST(StaCounterJudge, PathEndingElsewhereFails) {
  const auto r = judge_counter(counter_log("counter_wrong_end_log.txt"));
  EXPECT_FALSE(r.passed);
  EXPECT_TRUE(mentions(r.errors, "the setup path ends at"));
  // The same path's end moved to the flop's clock pin: not its data pin.
  const std::string log = testing_support::replace_once(counter_log("counter_good_log.txt"), "_53_/D (dff)",
                                                        "_53_/CLK (dff)");
  const auto s = judge_counter(log);
  EXPECT_FALSE(s.passed);
  EXPECT_TRUE(mentions(s.errors, "not at its data pin D"));
}

TEST(StaCounterJudge, WarningOrErrorLineOrBadStatusFails) {
  const auto r = judge_counter(counter_log("counter_warning_log.txt"));
  EXPECT_FALSE(r.passed);
  EXPECT_EQ(r.warnings.size(), 1u);
  EXPECT_FALSE(judge_counter("Error: counter.sdc line 1, unknown command.\n" + counter_log("counter_good_log.txt")).passed);
  EXPECT_FALSE(judge_counter(counter_log("counter_good_log.txt"), CounterSdc{}, 139).passed);
}

TEST(StaCounterJudge, TruncatedOrGarbledLogThrows) {
  EXPECT_THROW(judge_counter(counter_log("counter_truncated_log.txt")), CheckError);
  const std::string good = counter_log("counter_good_log.txt");
  // A section missing (the marker line kept).
  EXPECT_THROW(judge_counter(testing_support::replace_once(good, "tockchar: hold\n", "")), CheckError);
  // A table row that does not parse.
  EXPECT_THROW(judge_counter(testing_support::replace_once(good, "4.005082   slack (MET)", "4.0O5082   slack (MET)")),
               CheckError);
}

TEST(StaCounterJudge, ReportedPeriodThatDiffersFails) {
  const auto r = judge_counter(counter_log("counter_period_log.txt"));
  EXPECT_FALSE(r.passed);
  EXPECT_NEAR(r.period, 5.5, 1e-9);
  EXPECT_TRUE(mentions(r.errors, "the period 5.5"));
}

TEST(StaCounterJudge, SdcValuesJustPastTheirLimitOnEachSideFail) {
  // The judge's limit at 6 decimals: 5e-7 plus 1e-6 relative. The log says
  // period 5, input delay 0.5, input slew 0.15, output delay 1, clock slew 0.1.
  const std::string good = counter_log("counter_good_log.txt");
  const auto with = [](double CounterSdc::*field, double v) {
    CounterSdc sdc;
    sdc.*field = v;
    return sdc;
  };
  struct Case {
    double CounterSdc::*field;
    double value, inside, past;
  };
  for (const Case& c : {Case{&CounterSdc::period, 5.0, 5e-6, 6e-6}, Case{&CounterSdc::input_delay, 0.5, 6e-7, 1.5e-6},
                        Case{&CounterSdc::input_transition, 0.15, 6e-7, 1.5e-6},
                        Case{&CounterSdc::output_delay, 1.0, 1e-6, 2e-6},
                        Case{&CounterSdc::clock_transition, 0.1, 5e-7, 1.5e-6}}) {
    for (const double sign : {-1.0, 1.0}) {
      EXPECT_TRUE(judge_counter(good, with(c.field, c.value + sign * c.inside)).passed) << c.value << " " << sign;
      EXPECT_FALSE(judge_counter(good, with(c.field, c.value + sign * c.past)).passed) << c.value << " " << sign;
    }
  }
}

TEST(StaCounterJudge, PlantedValueOrViolationOrUnitFails) {
  const std::string good = counter_log("counter_good_log.txt");
  // The input delay of input en printed as 0.4.
  const size_t en = good.find("tockchar: input en");
  ASSERT_NE(en, std::string::npos);
  const std::string delay = good.substr(0, en) + testing_support::replace_once(good.substr(en),
                                                                               "0.500000    0.500000 v input external delay",
                                                                               "0.400000    0.400000 v input external delay");
  const auto d = judge_counter(delay);
  EXPECT_FALSE(d.passed);
  EXPECT_TRUE(mentions(d.errors, "input en: OpenSTA's input external delay is 0.4"));
  EXPECT_FALSE(mentions(d.errors, "input rst"));
  // A violated hold check.
  const std::string hold = good.substr(0, good.find("tockchar: hold")) +
                           testing_support::replace_once(good.substr(good.find("tockchar: hold")), "slack (MET)",
                                                         "slack (VIOLATED)");
  const auto h = judge_counter(hold);
  EXPECT_FALSE(h.passed);
  EXPECT_TRUE(mentions(h.errors, "the hold path is VIOLATED"));
  // Another time unit.
  EXPECT_FALSE(judge_counter(testing_support::replace_once(good, " time 1ns", " time 1ps")).passed);
  // Inputs that are not the netlist's: one more expected (its section is
  // missing: throws), one reported that is not expected (fails).
  EXPECT_THROW(judge_sta_counter_log(good, 0, library_flop_cells(case_path(kCounterLib)), CounterSdc{},
                                     {"rst", "en", "tockchar_extra"}, "t"),
               CheckError);
  EXPECT_FALSE(
      judge_sta_counter_log(good, 0, library_flop_cells(case_path(kCounterLib)), CounterSdc{}, {"rst"}, "t").passed);
  // No flop cell.
  EXPECT_FALSE(judge_sta_counter_log(good, 0, {}, CounterSdc{}, {"rst", "en"}, "t").passed);
}


// ---- the path gate on a library with a flop ----
//
// tests/cases/sta/counter_cells.lib: five combinational cells and a dff (a
// cell with an ff group, whose output function names its state IQ). The
// chain leaves the flop out (the counter gate times it); every other cell
// stays on the path, and the flop must still be an expected cell.

// The library text with the group of `cell` cut out (braces counted).
std::string without_cell(const std::string& text, const std::string& cell) {
  const auto at = text.find("  cell (" + cell + ")");
  if (at == std::string::npos) throw std::runtime_error("no cell " + cell);
  size_t i = text.find('{', at);
  int depth = 0;
  for (; i < text.size(); ++i) {
    if (text[i] == '{') ++depth;
    if (text[i] == '}' && --depth == 0) break;
  }
  if (depth != 0) throw std::runtime_error("cell " + cell + " is not closed");
  return text.substr(0, at) + text.substr(i + 1);
}

TEST(StaPathGate, LibraryWithAFlopPassesWithTheFlopLeftOutOfTheChain) {
  const std::string lib = case_path(kCounterLib);
  const auto flops = library_flop_cells(lib);
  ASSERT_EQ(flops.size(), 1u);
  const std::string flop = flops.front().name;
  // The flop's function names its state, not an input: chained, it throws.
  try {
    chain_stages(library_cells(lib), "t");
    ADD_FAILURE() << "a flop was chained";
  } catch (const CheckError& e) {
    EXPECT_NE(std::string(e.what()).find("cell " + flop), std::string::npos) << e.what();
  }
  testing_support::TempDir dir("sta_path_flop");
  const auto r = run_sta_path_gate(lib, cell_names(lib), dir.file("run"));
  EXPECT_TRUE(r.passed) << (r.errors.empty() ? "" : r.errors.front()) << "\n" << r.log;
  EXPECT_GT(r.arrival_rise, 0.0);
  EXPECT_GT(r.arrival_fall, 0.0);
  int on_path = 0;
  for (const auto& c : library_cells(lib)) {
    const bool found = r.log.find(" (" + c.name + ")") != std::string::npos;
    if (c.name == flop) {
      EXPECT_FALSE(found) << "the flop is on the combinational path";
    } else {
      EXPECT_TRUE(found) << c.name;
      ++on_path;
    }
  }
  EXPECT_EQ(on_path, 5);
  // The flop is still a cell the library must hold and the list must expect.
  auto names = cell_names(lib);
  names.erase(std::find(names.begin(), names.end(), flop));
  const auto unexpected = run_sta_path_gate(lib, names, dir.file("unexpected"));
  EXPECT_FALSE(unexpected.passed);
  EXPECT_TRUE(names_cell(unexpected.errors, flop));
}

TEST(StaPathGate, LibraryWithAFlopStillFailsACombinationalCellMissingFromTheChain) {
  const std::string lib = case_path(kCounterLib);
  const std::string text = read_text(lib);
  testing_support::TempDir dir("sta_path_flop_missing");
  // nand2 cut from the library while the cell list expects it: the chain
  // lacks it and the gate fails naming it, and no other cell.
  testing_support::write_text(dir.file("cut.lib"), without_cell(text, "nand2"));
  const auto r = run_sta_path_gate(dir.file("cut.lib"), cell_names(lib), dir.file("cut"));
  EXPECT_FALSE(r.passed) << r.log;
  EXPECT_TRUE(names_cell(r.errors, "nand2")) << (r.errors.empty() ? "" : r.errors.front());
  for (const auto& c : cell_names(lib))
    if (c != "nand2") {
      EXPECT_FALSE(names_cell(r.errors, c)) << c;
    }
  // nor2's chained arc moved to its other input: the path breaks at nor2.
  std::vector<LibraryCell> combinational;
  for (const auto& c : library_cells(lib))
    if (c.name != library_flop_cells(lib).front().name) combinational.push_back(c);
  const auto chain = chain_stages(combinational, "t");
  size_t k = 0;
  while (k < chain.size() && chain[k].cell != "nor2") ++k;
  ASSERT_LT(k, chain.size());
  const std::string other = chain[k].input == "A" ? "B" : "A";
  const auto at = text.find("cell (nor2)");
  const std::string from = "related_pin : \"" + chain[k].input + "\"";
  const auto rp = text.find(from, at);
  ASSERT_NE(rp, std::string::npos);
  testing_support::write_text(dir.file("arc.lib"),
                              text.substr(0, rp) + "related_pin : \"" + other + "\"" + text.substr(rp + from.size()));
  const auto s = run_sta_path_gate(dir.file("arc.lib"), cell_names(lib), dir.file("arc"));
  EXPECT_FALSE(s.passed) << s.log;
  EXPECT_TRUE(names_cell(s.errors, "nor2")) << (s.errors.empty() ? "" : s.errors.front());
  EXPECT_FALSE(names_cell(s.errors, "dff"));
}

TEST(StaPathGate, ALibraryOfFlopsAloneThrows) {
  const std::string text = read_text(case_path(kCounterLib));
  // The fixture's cells without an ff group are cut, found from the
  // library itself, never named.
  std::vector<std::string> flops;
  for (const auto& f : library_flop_cells(case_path(kCounterLib))) flops.push_back(f.name);
  ASSERT_FALSE(flops.empty());
  std::string flops_only = text;
  for (const auto& c : cell_names(case_path(kCounterLib)))
    if (std::find(flops.begin(), flops.end(), c) == flops.end()) flops_only = without_cell(flops_only, c);
  testing_support::TempDir dir("sta_path_flops_only");
  testing_support::write_text(dir.file("flops.lib"), flops_only);
  EXPECT_THROW(run_sta_path_gate(dir.file("flops.lib"), flops, dir.file("run")), CheckError);
}

}  // namespace
}  // namespace tockchar::check
