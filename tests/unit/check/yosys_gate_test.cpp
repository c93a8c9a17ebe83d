// Tests of the Yosys gate. They run the real `yosys` on the project's test
// library tests/cases/sta/inv_good.lib and design tests/cases/yosys/inv_chain.v.
#include "check/yosys_gate.h"

#include <gtest/gtest.h>

#include <cmath>
#include <string>

#include "support/test_support.h"

namespace tockchar::check {
namespace {

using testing_support::fresh_temp_dir;
using testing_support::repo_path;

// inv_1's area in tests/cases/sta/inv_good.lib, and the number of inverters
// inv_chain.v needs: outputs y, z and w are 3, 5 and 1 inversions of a, b, c,
// so each needs exactly one inverter after synthesis.
constexpr double kInvArea = 3.7536;
constexpr int kInverters = 3;

TEST(YosysGate, GoodLibraryMapsInverterChain) {
  const auto r = run_yosys_gate(repo_path("tests/cases/sta/inv_good.lib"),
                                repo_path("tests/cases/yosys/inv_chain.v"), "inv_chain",
                                fresh_temp_dir("yosys_good"));
  EXPECT_TRUE(r.passed) << r.log;
  EXPECT_EQ(r.status, 0);
  EXPECT_TRUE(r.errors.empty());
  EXPECT_NEAR(r.area, kInverters * kInvArea, 1e-6) << r.log;
  EXPECT_NE(r.log.find("inv_1 cells:        3"), std::string::npos) << r.log;
}

TEST(YosysGate, GarbledLibraryFails) {
  const auto r = run_yosys_gate(repo_path("tests/cases/sta/inv_garbled.lib"),
                                repo_path("tests/cases/yosys/inv_chain.v"), "inv_chain",
                                fresh_temp_dir("yosys_garbled"));
  EXPECT_FALSE(r.passed);
  EXPECT_NE(r.status, 0);
  ASSERT_FALSE(r.errors.empty());
  EXPECT_NE(r.errors.front().find("ERROR"), std::string::npos);
  EXPECT_TRUE(std::isnan(r.area));
}

TEST(YosysGate, DesignBeyondTheLibraryFails) {
  // An AND cannot be built from inverters alone: ABC must reach for a
  // scaffold cell, and the gate must fail rather than count it.
  const std::string dir = fresh_temp_dir("yosys_and");
  const std::string v = dir + "/and2.v";
  testing_support::write_text(v, "module and2 (input a, input b, output y);\n  assign y = a & b;\nendmodule\n");
  const auto r = run_yosys_gate(repo_path("tests/cases/sta/inv_good.lib"), v, "and2", dir);
  EXPECT_FALSE(r.passed) << r.log;
  ASSERT_FALSE(r.errors.empty());
  EXPECT_NE(r.errors.front().find("tockchar_scaffold_"), std::string::npos) << r.errors.front();
}

TEST(YosysGate, MissingYosysThrowsRatherThanPassing) {
  // An empty folder as the whole PATH: yosys cannot be found, and the gate
  // must throw rather than pass or report a failed run.
  testing_support::TempDir empty_dir("yosys_nopath");
  testing_support::TempDir run_dir("yosys_noprog");
  bool threw = false;
  std::string msg;
  {
    testing_support::ScopedEnv no_path("PATH", empty_dir.path().string());
    try {
      const auto r = run_yosys_gate(repo_path("tests/cases/sta/inv_good.lib"), repo_path("tests/cases/yosys/inv_chain.v"),
                                    "inv_chain", run_dir.path().string());
      ADD_FAILURE() << "the gate returned (passed=" << r.passed << ") without yosys on PATH";
    } catch (const CheckError& e) {
      threw = true;
      msg = e.what();
    }
  }
  EXPECT_TRUE(threw);
  EXPECT_NE(msg.find("cannot run Yosys"), std::string::npos) << msg;
  EXPECT_NE(msg.find("'yosys' not found on PATH"), std::string::npos) << msg;
}

TEST(YosysGate, MissingVerilogThrows) {
  EXPECT_THROW(run_yosys_gate(repo_path("tests/cases/sta/inv_good.lib"),
                              repo_path("tests/cases/yosys/no_such.v"), "inv_chain",
                              fresh_temp_dir("yosys_missing")),
               CheckError);
}

TEST(YosysGateJudge, ReadsChipArea) {
  const auto r = judge_yosys_log("   Chip area for module '\\inv_chain': 11.260800\n", 0, "t");
  EXPECT_TRUE(r.passed);
  EXPECT_DOUBLE_EQ(r.area, 11.2608);
}

TEST(YosysGateJudge, PrefersTopModuleArea) {
  const auto r = judge_yosys_log(
      "   Chip area for module '\\a': 1.0\n   Chip area for module '\\b': 2.0\n"
      "   Chip area for top module '\\top': 3.5\n",
      0, "t");
  EXPECT_TRUE(r.passed);
  EXPECT_DOUBLE_EQ(r.area, 3.5);
}

TEST(YosysGateJudge, MissingChipAreaThrows) {
  EXPECT_THROW(judge_yosys_log("5. Printing statistics.\nEnd of script.\n", 0, "t"), CheckError);
}

TEST(YosysGateJudge, UnparsableChipAreaThrows) {
  EXPECT_THROW(judge_yosys_log("   Chip area for module '\\m': 11.2x\n", 0, "t"), CheckError);
}

TEST(YosysGateJudge, ErrorLineFails) {
  const auto r = judge_yosys_log(
      "ERROR: Syntax error in liberty file on line 85.\n   Chip area for module '\\m': 1.0\n", 0,
      "t");
  EXPECT_FALSE(r.passed);
  ASSERT_EQ(r.errors.size(), 1u);
  EXPECT_TRUE(std::isnan(r.area));
}

TEST(YosysGateJudge, NonZeroStatusFails) {
  const auto r = judge_yosys_log("   Chip area for module '\\m': 1.0\n", 134, "t");
  EXPECT_FALSE(r.passed);
  EXPECT_EQ(r.status, 134);
  EXPECT_FALSE(r.errors.empty());
}

TEST(YosysGateScaffold, InsertsBeforeLibraryClose) {
  const std::string lib =
      "/* } a brace in a comment */\nlibrary (x) {\n  cell (c) { area : \"}\"; }\n}\n/* tail */\n";
  const std::string out = add_abc_scaffold_cells(lib, "t");
  const auto at = out.find("cell (tockchar_scaffold_buf)");
  ASSERT_NE(at, std::string::npos);
  EXPECT_LT(out.find("cell (c)"), at);
  EXPECT_EQ(out.substr(out.size() - std::string("}\n/* tail */\n").size()), "}\n/* tail */\n");
}

TEST(YosysGateScaffold, UnbalancedTextUnchangedAndReservedNameThrows) {
  EXPECT_EQ(add_abc_scaffold_cells("library (x) {\n", "t"), "library (x) {\n");
  EXPECT_THROW(add_abc_scaffold_cells("library (x) { cell (tockchar_scaffold_buf) {} }", "t"),
               CheckError);
}

}  // namespace
}  // namespace tockchar::check
