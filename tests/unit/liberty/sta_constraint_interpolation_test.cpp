// OpenSTA on a written flip-flop: it reads the library (alone and merged with
// a combinational one) without a word, and the setup and hold times it looks
// up in D's setup_rising and hold_rising tables, whose own index_1 (CLK's
// slew) and index_2 (D's slew) differ from the template's and from each
// other's, are our bilinear interpolation at (CLK slew, D slew): off the grid
// in both axes, in the last interval of both, and beyond the last node (linear
// extrapolation, as check::sta_table_value does for the kit median).
//
// The library is written by build_library from a made-up flip-flop
// (liberty/dff_cell.h); the netlist (tests/cases/sta/dff_setup_check.v) puts
// port clk on CLK and port d on D; the SDC, written here, sets the clock on
// clk, an input delay on d and each port's slew with set_input_transition.
// tests/cases/sta/dff_setup_check.tcl prints each check with its slews.
#include <gtest/gtest.h>

#include <cstdio>
#include <sstream>
#include <string>
#include <vector>

#include "check/kit_median.h"
#include "check/sta_gate.h"
#include "cli/merge.h"
#include "fit/bilinear.h"
#include "kit/kit_header.h"
#include "liberty/dff_cell.h"
#include "liberty/library_builder.h"
#include "liberty/writer.h"
#include "run/process.h"
#include "support/test_support.h"

namespace ts = tockchar::testing_support;
using namespace tockchar::liberty;
using tockchar::fit::Table2;

namespace {

constexpr const char* kMarker = "tockchar: dff_setup_check done";
// report_checks prints 7 decimals of OpenSTA's single-precision values.
constexpr double kTol = 2e-6;

// One reported check at u0/D: OpenSTA's library setup (hold) time and the
// slews it shows at u0/CLK and u0/D.
struct ReportedCheck {
  double library_time = 0;  // the setup time (the row's value negated) or the hold time (the row's value)
  double clk_slew = 0, d_slew = 0;
};

std::vector<std::string> lines_of(const std::string& text) {
  std::vector<std::string> out;
  std::istringstream in(text);
  for (std::string l; std::getline(in, l);) out.push_back(l);
  return out;
}

// The first number of a report row, and the row's slew column when it has
// three numbers (slew, delay, time) before its description.
std::vector<double> numbers_before_text(const std::string& line) {
  std::istringstream in(line);
  std::vector<double> out;
  for (std::string w; in >> w;) {
    char* end = nullptr;
    const double v = std::strtod(w.c_str(), &end);
    if (end == w.c_str() || *end != '\0') break;
    out.push_back(v);
  }
  return out;
}

// The section after "tockchar: <delay> <edge>" up to the next such line.
ReportedCheck reported_check(const std::string& log, const std::string& delay, const std::string& edge) {
  const auto lines = lines_of(log);
  const std::string head = "tockchar: " + delay + " " + edge;
  size_t k = 0;
  while (k < lines.size() && lines[k] != head) ++k;
  if (k == lines.size()) throw std::runtime_error("no section '" + head + "' in the log");
  ReportedCheck r;
  bool time = false, clk = false, d = false;
  const std::string row = delay == "max" ? "library setup time" : "library hold time";
  for (++k; k < lines.size() && lines[k].rfind("tockchar:", 0) != 0; ++k) {
    const std::string& l = lines[k];
    const auto n = numbers_before_text(l);
    if (l.find(row) != std::string::npos && n.size() == 2) {
      r.library_time = delay == "max" ? -n[0] : n[0];
      time = true;
    } else if (l.find(" u0/CLK (tc_dff)") != std::string::npos && n.size() == 3) {
      r.clk_slew = n[0];
      clk = true;
    } else if (l.find(" u0/D (tc_dff)") != std::string::npos && n.size() == 3) {
      r.d_slew = n[0];
      d = true;
    }
  }
  if (!(time && clk && d)) throw std::runtime_error("section '" + head + "' lacks the " + row + " or a slew row");
  return r;
}

// Runs the check script at (clk_slew, d_slew) on `lib_path`; the log must be
// clean (status 0, no Warning or Error line) and complete (the marker).
std::string run_checks(const std::string& lib_path, const ts::TempDir& tmp, double clk_slew, double d_slew) {
  char sdc[512];
  std::snprintf(sdc, sizeof sdc,
                "create_clock -name clk -period 10 [get_ports clk]\n"
                "set_propagated_clock [all_clocks]\n"
                "set_input_transition %.9g [get_ports clk]\n"
                "set_input_transition %.9g [get_ports d]\n"
                "set_input_delay 1 -clock clk [get_ports d]\n",
                clk_slew, d_slew);
  ts::write_text(tmp.file("check.sdc"), sdc);
  tockchar::run::ProcessSpec spec;
  spec.argv = {"sta", "-no_init", "-no_splash", "-exit", ts::repo_path("tests/cases/sta/dff_setup_check.tcl")};
  spec.cwd = tmp.path().string();
  spec.env = {{"TOCKCHAR_LIBERTY", lib_path},
              {"TOCKCHAR_NETLIST", ts::repo_path("tests/cases/sta/dff_setup_check.v")},
              {"TOCKCHAR_SDC", tmp.file("check.sdc")}};
  const auto r = tockchar::run::run_process(spec);  // throws when sta is not on PATH
  EXPECT_EQ(r.status(), 0) << r.output;
  EXPECT_NE(r.output.find(kMarker), std::string::npos) << r.output;
  for (const auto& l : lines_of(r.output)) {
    EXPECT_EQ(l.find("Warning"), std::string::npos) << l;
    EXPECT_EQ(l.find("Error"), std::string::npos) << l;
  }
  return r.output;
}

std::string written_dff_library(const ts::TempDir& tmp) {
  const std::string path = tmp.file("tc_dff.lib");
  ts::write_liberty_file(path, build_library(ts::kit_header()->library(), "tc_dff_lib", {ts::made_up_dff("tc_dff")}));
  return path;
}

struct Point {
  const char* what;
  double clk_slew, d_slew;
  bool inside;  // inside every table of D (fit::bilinear refuses points outside)
};

// The points, checked against each of D's four tables (each has its own axes):
// off the grid in both axes, in the last interval of both axes of every
// table, and beyond the last node of both axes of every table.
const Point kPoints[] = {{"off the grid in both axes", 0.2, 0.37, true},
                         {"in the last interval of both axes", 1.3, 1.2, true},
                         {"beyond the last node of both axes", 1.62, 1.57, false}};

}  // namespace

TEST(StaConstraintInterpolation, ThePointsLieWhereTheyAreMeantToInEveryTable) {
  const CellData dff = ts::made_up_dff("tc_dff");
  const auto& d = dff.inputs[1];
  ASSERT_EQ(d.name, "D");
  for (const auto& k : d.constraints)
    for (const Table2* t : {&k.rise_constraint, &k.fall_constraint}) {
      const auto& i1 = t->index_1;
      const auto& i2 = t->index_2;
      // Off the grid: no node of either axis.
      for (double x : i1) EXPECT_NE(x, kPoints[0].clk_slew);
      for (double y : i2) EXPECT_NE(y, kPoints[0].d_slew);
      // The last interval, strictly inside it.
      EXPECT_GT(kPoints[1].clk_slew, i1[i1.size() - 2]);
      EXPECT_LT(kPoints[1].clk_slew, i1.back());
      EXPECT_GT(kPoints[1].d_slew, i2[i2.size() - 2]);
      EXPECT_LT(kPoints[1].d_slew, i2.back());
      // Beyond the last node.
      EXPECT_GT(kPoints[2].clk_slew, i1.back());
      EXPECT_GT(kPoints[2].d_slew, i2.back());
    }
}

TEST(StaConstraintInterpolation, OpenStaReadsTheWrittenAndTheMergedDffLibraryWithoutAWarning) {
  REQUIRE_KIT();
  ts::TempDir tmp("sta_dff_read");
  const std::string dff = written_dff_library(tmp);
  auto r = tockchar::check::run_sta_read_gate(dff, tmp.file("run_dff"));
  EXPECT_TRUE(r.passed) << r.log;
  EXPECT_TRUE(r.warnings.empty()) << r.log;
  // Merged with a combinational cell's library: the union of the templates.
  const std::string inv = tmp.file("tc_inv.lib");
  ts::write_liberty_file(inv, build_library(ts::kit_header()->library(), "tc_inv_lib",
                                            {ts::inverter_cell("tc_inv", {3.7536, 0.00232, 0.00221, 0.1812843, 0.0123,
                                                                          0.0456, 1.0, 0.001})}));
  const Group merged = tockchar::cli::merge_libraries({inv, dff}, "tc_merged");
  for (const char* t : {"del_1_7_7", "vio_3_3_1", "constraint_3_0_1"})
    EXPECT_NE(merged.child("lu_table_template", t), nullptr) << t;
  const std::string merged_path = tmp.file("tc_merged.lib");
  ts::write_liberty_file(merged_path, merged);
  r = tockchar::check::run_sta_read_gate(merged_path, tmp.file("run_merged"));
  EXPECT_TRUE(r.passed) << r.log;
  EXPECT_TRUE(r.warnings.empty()) << r.log;
}

// OpenSTA's setup and hold times at each point against our own lookup of the
// written tables: fit::bilinear inside, check::sta_table_value everywhere.
TEST(StaConstraintInterpolation, OpenStaLooksUpSetupAndHoldAsOurBilinearOnTheTablesOwnAxes) {
  REQUIRE_KIT();
  ts::TempDir tmp("sta_dff_check");
  const std::string lib = written_dff_library(tmp);
  const CellData dff = ts::made_up_dff("tc_dff");
  const ConstraintData& setup = dff.inputs[1].constraints[0];
  const ConstraintData& hold = dff.inputs[1].constraints[1];
  ASSERT_EQ(setup.timing_type, "setup_rising");
  ASSERT_EQ(hold.timing_type, "hold_rising");
  for (const Point& p : kPoints) {
    const std::string log = run_checks(lib, tmp, p.clk_slew, p.d_slew);
    const struct {
      const char* delay;
      const char* edge;
      const Table2* table;
    } checks[] = {{"max", "rise", &setup.rise_constraint},
                  {"max", "fall", &setup.fall_constraint},
                  {"min", "rise", &hold.rise_constraint},
                  {"min", "fall", &hold.fall_constraint}};
    for (const auto& c : checks) {
      const std::string what = std::string(p.what) + ", " + c.delay + " " + c.edge;
      ReportedCheck r;
      ASSERT_NO_THROW(r = reported_check(log, c.delay, c.edge)) << what << "\n" << log;
      // The lookup point is the one the SDC set.
      EXPECT_NEAR(r.clk_slew, p.clk_slew, kTol) << what;
      EXPECT_NEAR(r.d_slew, p.d_slew, kTol) << what;
      const double ours = tockchar::check::sta_table_value(*c.table, p.clk_slew, p.d_slew, what);
      EXPECT_NEAR(r.library_time, ours, kTol) << what;
      if (p.inside) EXPECT_NEAR(ours, tockchar::fit::bilinear(*c.table, p.clk_slew, p.d_slew), 1e-12) << what;
      // Not merely a node's value: the point lies between the nodes.
      for (const auto& row : c.table->values)
        for (double v : row) EXPECT_GT(std::abs(r.library_time - v), 10 * kTol) << what;
    }
  }
}

// A log without its marker or a section is never read as a check.
TEST(StaConstraintInterpolation, ALogWithoutItsSectionOrRowIsNotRead) {
  const std::string good =
      "tockchar: max rise\n"
      "   0.3700000    0.0000000    1.0000000 ^ u0/D (tc_dff)\n"
      "   0.2000000    0.0000000   10.0000000 ^ u0/CLK (tc_dff)\n"
      "               -0.1689872    9.8310127   library setup time\n"
      "tockchar: dff_setup_check done\n";
  const ReportedCheck r = reported_check(good, "max", "rise");
  EXPECT_DOUBLE_EQ(r.library_time, 0.1689872);
  EXPECT_DOUBLE_EQ(r.clk_slew, 0.2);
  EXPECT_DOUBLE_EQ(r.d_slew, 0.37);
  EXPECT_THROW(reported_check(good, "max", "fall"), std::runtime_error);
  EXPECT_THROW(reported_check(ts::replace_once(good, "library setup time", "library setup"), "max", "rise"),
               std::runtime_error);
  EXPECT_THROW(reported_check(ts::replace_once(good, "u0/CLK", "u1/CLK"), "max", "rise"), std::runtime_error);
}
