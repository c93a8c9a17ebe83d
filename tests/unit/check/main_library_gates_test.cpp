// Gates a and b on the main job's library: OpenSTA reads it with no warning,
// and Yosys maps a small design with it and reports the area.
#include <gtest/gtest.h>

#include <filesystem>

#include "check/sta_gate.h"
#include "check/yosys_gate.h"
#include "support/gate_support.h"

namespace ts = tockchar::testing_support;

TEST(MainLibrary, OpenStaReadsItWithoutWarning) {
  ASSERT_TRUE(std::filesystem::exists(ts::main_library())) << ts::main_library();
  const std::string dir = ts::fresh_temp_dir("main_sta");
  auto r = tockchar::check::run_sta_read_gate(ts::main_library(), dir);
  EXPECT_TRUE(r.passed) << r.log;
  EXPECT_EQ(r.status, 0);
  EXPECT_TRUE(r.warnings.empty());
  std::filesystem::remove_all(dir);
}

TEST(MainLibrary, MergedLibraryOpenStaReadsItWithoutWarning) {
  const std::string merged = ts::out_lib_dir() + "/../tockchar_sky130A_tt_025C_1v80.lib";
  ASSERT_TRUE(std::filesystem::exists(merged)) << "make's merged library is missing: " << merged;
  const std::string dir = ts::fresh_temp_dir("merged_sta");
  auto r = tockchar::check::run_sta_read_gate(merged, dir);
  EXPECT_TRUE(r.passed) << r.log;
  std::filesystem::remove_all(dir);
}

TEST(MainLibrary, YosysMapsTheInverterChainAndReportsItsArea) {
  ASSERT_TRUE(std::filesystem::exists(ts::main_library())) << ts::main_library();
  const std::string dir = ts::fresh_temp_dir("main_yosys");
  auto r = tockchar::check::run_yosys_gate(ts::main_library(), ts::repo_path("tests/cases/yosys/inv_chain.v"), "inv_chain", dir);
  EXPECT_TRUE(r.passed) << r.log;
  // inv_chain maps to three inverters; inv_1's area is the twin's LEF size, 1.38 um x 2.72 um.
  EXPECT_NEAR(r.area, 3 * 1.38 * 2.72, 1e-4);
  std::filesystem::remove_all(dir);
}

TEST(MainLibrary, LibraryIsUnderFiftyKilobytes) {
  ASSERT_TRUE(std::filesystem::exists(ts::main_library()));
  EXPECT_LT(std::filesystem::file_size(ts::main_library()), 50u * 1024u);
}

TEST(MainLibrary, CommittedSampleIsTheOneTheMainJobWrote) {
  EXPECT_EQ(ts::read_text(ts::repo_path("samples/inv_1__tt_025C_1v80.lib")), ts::read_text(ts::main_library()));
}
