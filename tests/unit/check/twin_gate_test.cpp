// The twin gate: judging netgen reports, and the real Magic + netgen run of
// cells/inv_1.spice against the kit's layout of sky130_fd_sc_hd__inv_1.
#include "check/twin_gate.h"

#include <gtest/gtest.h>

#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <initializer_list>
#include <sstream>
#include <stdexcept>
#include <string>

#include "run/process.h"
#include "support/test_support.h"

namespace fs = std::filesystem;
namespace ts = tockchar::testing_support;
using tockchar::check::CheckError;
using tockchar::check::judge_netgen_report;
using tockchar::check::run_twin_gate;
using tockchar::check::TwinResult;

namespace {

const char* const kTwin = "sky130_fd_sc_hd__inv_1";

// Shortened from netgen 1.5 reports of this gate (inv_1 vs the kit's inv_1).
const char* const kMatchReport = R"(
Subcircuit summary:
Circuit 1: sky130_fd_sc_hd__inv_1          |Circuit 2: inv_1
-------------------------------------------|-------------------------------------------
sky130_fd_pr__nfet_01v8 (1)                |sky130_fd_pr__nfet_01v8 (1)
sky130_fd_pr__pfet_01v8_hvt (1)            |sky130_fd_pr__pfet_01v8_hvt (1)
Number of devices: 2                       |Number of devices: 2
Number of nets: 6                          |Number of nets: 6
---------------------------------------------------------------------------------------
Netlists match uniquely.
Cell pin lists are equivalent.
Device classes sky130_fd_sc_hd__inv_1 and inv_1 are equivalent.

Final result: Circuits match uniquely.
.
)";

const char* const kPropertyErrorReport = R"(
Subcircuit summary:
Circuit 1: sky130_fd_sc_hd__inv_1          |Circuit 2: inv_1
Number of devices: 2                       |Number of devices: 2
Number of nets: 6                          |Number of nets: 6
---------------------------------------------------------------------------------------
Netlists match uniquely with property errors.
sky130_fd_pr__nfet_01v8:0 vs. sky130_fd_pr__nfet_01v8:MN0:
 w circuit1: 0.65   circuit2: 0.84   (delta=25.5%, cutoff=1%)
Cell pin lists are equivalent.
Device classes sky130_fd_sc_hd__inv_1 and inv_1 are equivalent.

Final result: Circuits match uniquely.
Property errors were found.

The following cells had property errors:
 sky130_fd_sc_hd__inv_1
)";

const char* const kDeviceCountReport = R"(
Subcircuit summary:
Circuit 1: sky130_fd_sc_hd__inv_1          |Circuit 2: inv_1
-------------------------------------------|-------------------------------------------
sky130_fd_pr__nfet_01v8 (1)                |sky130_fd_pr__nfet_01v8 (1)
sky130_fd_pr__pfet_01v8_hvt (1)            |(no matching element)
Number of devices: 2 **Mismatch**          |Number of devices: 1 **Mismatch**
Number of nets: 6 **Mismatch**             |Number of nets: 4 **Mismatch**
---------------------------------------------------------------------------------------
Netlists do not match.
Port matching may fail to disambiguate symmetries.

Final result: Netlists do not match.
Port matching may fail to disambiguate symmetries.
)";

// Runs the gate on a copy of cells/inv_1.spice with the first `from` replaced
// by `to`, in a fresh folder.
TwinResult run_on_mutated(const std::string& tag, const std::string& from, const std::string& to) {
  const std::string dir = ts::fresh_temp_dir("twin_" + tag);
  const std::string netlist = (fs::path(dir) / "inv_1_mutated.spice").string();
  ts::write_text(netlist, ts::replace_once(ts::read_text(ts::repo_path("cells/inv_1.spice")), from, to));
  return run_twin_gate(kTwin, netlist, "inv_1", (fs::path(dir) / "run").string());
}

// Each of `tos` in place of `from`: the gate passes.
void expect_passes_with(const std::string& tag, const std::string& from, std::initializer_list<const char*> tos) {
  for (const char* to : tos) {
    TwinResult r = run_on_mutated(tag, from, to);
    EXPECT_TRUE(r.passed) << to << "\n" << r.report;
  }
}

// Each of `tos` in place of `from`: netgen finds property errors and the gate fails.
void expect_property_errors_with(const std::string& tag, const std::string& from,
                                 std::initializer_list<const char*> tos) {
  for (const char* to : tos) {
    TwinResult r = run_on_mutated(tag, from, to);
    EXPECT_TRUE(r.property_errors) << to << "\n" << r.report;
    EXPECT_FALSE(r.passed) << to << "\n" << r.report;
  }
}

// Runs the gate and returns the CheckError's message; fails the test if the
// gate returned instead of throwing.
template <typename Fn>
std::string check_error_of(Fn fn) {
  try {
    TwinResult r = fn();
    ADD_FAILURE() << "the gate returned (passed=" << r.passed << ") instead of throwing";
  } catch (const CheckError& e) {
    return e.what();
  }
  return "";
}

// Fills `dir` with a link to every program on the current PATH (the first of
// each name, as a shell would find it) except `left_out`, and returns how many
// links it made. With PATH set to `dir`, everything runs as before but
// `left_out` cannot be found.
int link_programs_except(const fs::path& dir, const std::string& left_out) {
  const char* path = std::getenv("PATH");
  if (!path) throw std::runtime_error("PATH is not set");
  int links = 0;
  std::stringstream ss(path);
  std::string folder;
  while (std::getline(ss, folder, ':')) {
    std::error_code ec;
    if (folder.empty() || !fs::is_directory(folder, ec)) continue;
    for (const auto& e : fs::directory_iterator(folder, ec)) {
      const std::string name = e.path().filename().string();
      if (name == left_out || fs::exists(fs::symlink_status(dir / name))) continue;
      if (!fs::is_regular_file(e.path(), ec) || ::access(e.path().c_str(), X_OK) != 0) continue;
      fs::create_symlink(fs::absolute(e.path()), dir / name);
      ++links;
    }
  }
  return links;
}

}  // namespace

// ---- judging report texts ----

TEST(TwinGate, UniqueMatchReportPasses) {
  TwinResult r = judge_netgen_report(kMatchReport, "match report");
  EXPECT_TRUE(r.circuits_match_uniquely);
  EXPECT_FALSE(r.property_errors);
  EXPECT_TRUE(r.passed);
}

TEST(TwinGate, UniqueMatchWithPropertyErrorsFails) {
  TwinResult r = judge_netgen_report(kPropertyErrorReport, "property report");
  EXPECT_TRUE(r.circuits_match_uniquely);
  EXPECT_TRUE(r.property_errors);
  EXPECT_FALSE(r.passed);
}

TEST(TwinGate, DeviceCountMismatchReportFails) {
  TwinResult r = judge_netgen_report(kDeviceCountReport, "count report");
  EXPECT_FALSE(r.circuits_match_uniquely);
  EXPECT_FALSE(r.passed);
}

TEST(TwinGate, PortErrorsAndSymmetriesAreNotAUniqueMatch) {
  EXPECT_FALSE(judge_netgen_report("Final result: Circuits match uniquely with port errors.\n", "r").passed);
  EXPECT_FALSE(judge_netgen_report("Final result: Circuits match with 2 symmetries.\n", "r").passed);
  EXPECT_FALSE(judge_netgen_report("Final result: Top level cell failed pin matching.\n", "r").passed);
}

TEST(TwinGate, PropertyErrorsAboveACutVerdictStillFail) {
  // The report cut right after the verdict line still shows the
  // per-subcircuit "... with property errors." above it.
  std::string text = kPropertyErrorReport;
  text = text.substr(0, text.find("Property errors were found."));
  TwinResult r = judge_netgen_report(text, "cut property report");
  EXPECT_TRUE(r.property_errors);
  EXPECT_FALSE(r.passed);
}

TEST(TwinGate, EmptyReportThrows) {
  EXPECT_THROW(judge_netgen_report("", "empty report"), CheckError);
  EXPECT_THROW(judge_netgen_report("\n  \n", "blank report"), CheckError);
}

TEST(TwinGate, TruncatedReportThrows) {
  const std::string full = kMatchReport;
  // Cut before the final result, and cut inside the verdict itself.
  EXPECT_THROW(judge_netgen_report(full.substr(0, full.find("Final result:")), "cut1"), CheckError);
  EXPECT_THROW(judge_netgen_report(full.substr(0, full.find("uniquely.") + 4), "cut2"), CheckError);
  EXPECT_THROW(judge_netgen_report("Final result: \n", "cut3"), CheckError);
}

TEST(TwinGate, GarbledReportThrowsNamingTheReport) {
  try {
    judge_netgen_report("Final result: all good, trust me\n", "tests/garbled_report");
    FAIL() << "a garbled verdict was judged";
  } catch (const CheckError& e) {
    EXPECT_NE(std::string(e.what()).find("tests/garbled_report"), std::string::npos) << e.what();
  }
}

// ---- the real Magic + netgen run ----

TEST(TwinGate, ProjectInverterMatchesKitLayout) {
  const std::string run_dir = ts::fresh_temp_dir("twin_match");
  TwinResult r = run_twin_gate(kTwin, ts::repo_path("cells/inv_1.spice"), "inv_1", run_dir);
  EXPECT_TRUE(r.circuits_match_uniquely) << r.report;
  EXPECT_FALSE(r.property_errors) << r.report;
  EXPECT_TRUE(r.passed) << r.report;
  EXPECT_TRUE(fs::is_regular_file(fs::path(run_dir) / "twin_layout.spice"));
  EXPECT_TRUE(fs::is_regular_file(fs::path(run_dir) / "lvs_report.txt"));
}

TEST(TwinGate, WiderNfetFailsWithPropertyErrors) { expect_property_errors_with("wide", "w=0.65", {"w=0.84"}); }

TEST(TwinGate, DoubledChannelLengthFails) { expect_property_errors_with("long", "l=0.15", {"l=0.30"}); }

TEST(TwinGate, MissingPfetFailsOnDeviceCount) {
  TwinResult r = run_on_mutated("nopfet", "XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15", "");
  EXPECT_FALSE(r.circuits_match_uniquely) << r.report;
  EXPECT_FALSE(r.passed) << r.report;
}

TEST(TwinGate, EmptyPathThrowsRatherThanPassing) {
  const std::string run_dir = ts::fresh_temp_dir("twin_nopath");
  ts::ScopedEnv no_path("PATH", "");
  std::string msg = check_error_of(
      [&] { return run_twin_gate(kTwin, ts::repo_path("cells/inv_1.spice"), "inv_1", run_dir); });
  EXPECT_NE(msg.find("cannot run magic"), std::string::npos) << msg;
}

TEST(TwinGate, MissingMagicThrowsRatherThanPassing) {
  // A fresh empty folder as the whole PATH: magic, the first tool, cannot be
  // found, and the gate must throw naming it.
  ts::TempDir empty_dir("twin_nomagic_path");
  ts::TempDir run_dir("twin_nomagic");
  std::string msg;
  {
    ts::ScopedEnv no_path("PATH", empty_dir.path().string());
    msg = check_error_of(
        [&] { return run_twin_gate(kTwin, ts::repo_path("cells/inv_1.spice"), "inv_1", run_dir.path().string()); });
  }
  EXPECT_NE(msg.find("cannot run magic"), std::string::npos) << msg;
  EXPECT_NE(msg.find("'magic' not found on PATH"), std::string::npos) << msg;
}

TEST(TwinGate, MissingNetgenThrowsRatherThanPassing) {
  // PATH holds links to every program but netgen: Magic extracts the twin's
  // layout as usual, then netgen cannot be found and the gate must throw
  // naming it, never judge a report that was not written.
  ts::TempDir tools("twin_nonetgen_path");
  ASSERT_TRUE(tockchar::run::find_on_path("netgen")) << "netgen is not on PATH to begin with";
  ASSERT_GT(link_programs_except(tools.path(), "netgen"), 0);
  ts::TempDir run_dir("twin_nonetgen");
  std::string msg;
  {
    ts::ScopedEnv only_others("PATH", tools.path().string());
    ASSERT_FALSE(tockchar::run::find_on_path("netgen"));
    ASSERT_TRUE(tockchar::run::find_on_path("magic"));
    msg = check_error_of(
        [&] { return run_twin_gate(kTwin, ts::repo_path("cells/inv_1.spice"), "inv_1", run_dir.path().string()); });
  }
  EXPECT_NE(msg.find("cannot run netgen"), std::string::npos) << msg;
  EXPECT_NE(msg.find("'netgen' not found on PATH"), std::string::npos) << msg;
  // Magic ran and wrote the extracted netlist; no LVS report exists.
  EXPECT_TRUE(fs::is_regular_file(run_dir.path() / "twin_layout.spice"));
  EXPECT_FALSE(fs::exists(run_dir.path() / "lvs_report.txt"));
}

TEST(TwinGate, UnsetPdkRootThrows) {
  const std::string run_dir = ts::fresh_temp_dir("twin_nopdk");
  ts::ScopedEnv no_pdk("PDK_ROOT", nullptr);
  std::string msg = check_error_of(
      [&] { return run_twin_gate(kTwin, ts::repo_path("cells/inv_1.spice"), "inv_1", run_dir); });
  EXPECT_NE(msg.find("PDK_ROOT is not set"), std::string::npos) << msg;
}

TEST(TwinGate, UnknownTwinCellThrows) {
  const std::string run_dir = ts::fresh_temp_dir("twin_notwin");
  std::string msg = check_error_of([&] {
    return run_twin_gate("sky130_fd_sc_hd__no_such_cell_1", ts::repo_path("cells/inv_1.spice"), "inv_1",
                         run_dir);
  });
  EXPECT_NE(msg.find("kit layout of the twin cell"), std::string::npos) << msg;
}

TEST(TwinGate, WrongSubcktNameThrows) {
  // netgen cannot find the cell, stops before "LVS Done." without a report,
  // and still exits 0.
  const std::string run_dir = ts::fresh_temp_dir("twin_nocell");
  std::string msg = check_error_of(
      [&] { return run_twin_gate(kTwin, ts::repo_path("cells/inv_1.spice"), "inv_9", run_dir); });
  EXPECT_NE(msg.find("netgen did not finish"), std::string::npos) << msg;
  EXPECT_NE(msg.find("Cannot find cell inv_9"), std::string::npos) << msg;
}

TEST(TwinGate, RunFolderInsideTheRepoIsRefused) {
  std::string msg = check_error_of([&] {
    return run_twin_gate(kTwin, ts::repo_path("cells/inv_1.spice"), "inv_1",
                         ts::repo_path("runs/twin_gate_should_not_exist"));
  });
  EXPECT_NE(msg.find("inside the source tree"), std::string::npos) << msg;
  EXPECT_FALSE(fs::exists(ts::repo_path("runs/twin_gate_should_not_exist")));
}

// The twin gate's limit is netgen's property tolerance in the kit's
// sky130A_setup.tcl: w and l within 1 % (netgen's delta is |a - b| over their
// mean). Just inside passes and just past fails, on each side, for w and l.
TEST(TwinGate, WidthJustInsideTheToleranceOnEitherSidePasses) {
  expect_passes_with("w_in", "w=0.65", {"w=0.655", "w=0.645"});
}

TEST(TwinGate, WidthJustPastTheToleranceOnEitherSideFails) {
  expect_property_errors_with("w_out", "w=0.65", {"w=0.657", "w=0.643"});
}

TEST(TwinGate, LengthJustInsideTheToleranceOnEitherSidePasses) {
  expect_passes_with("l_in", "l=0.15", {"l=0.1512", "l=0.1488"});
}

TEST(TwinGate, LengthJustPastTheToleranceOnEitherSideFails) {
  expect_property_errors_with("l_out", "l=0.15", {"l=0.1517", "l=0.1483"});
}
