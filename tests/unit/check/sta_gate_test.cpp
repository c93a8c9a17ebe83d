// Tests of the OpenSTA gate and the OpenSTA delay-calculation query. They run
// the real `sta` on the project's test libraries in tests/cases/sta/.
#include "check/sta_gate.h"

#include <gtest/gtest.h>

#include <functional>
#include <map>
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

}  // namespace
}  // namespace tockchar::check
