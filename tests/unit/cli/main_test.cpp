// The tockchar command line, run as the built program (TOCKCHAR_BINARY_DIR/
// tockchar): a --jobs value that is not a whole number of workers is refused
// naming the flag, before anything is read or written, and merge reports a
// file it cannot open or write by its path.
#include <gtest/gtest.h>

#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

#include "kit/kit_header.h"
#include "liberty/library_builder.h"
#include "liberty/reader.h"
#include "run/process.h"
#include "support/test_support.h"

namespace fs = std::filesystem;
namespace ts = tockchar::testing_support;
using tockchar::run::ProcessResult;

namespace {

// The built program; a test that cannot find it fails.
std::string tockchar_binary() {
  const std::string p = std::string(TOCKCHAR_BINARY_DIR) + "/tockchar";
  if (!fs::is_regular_file(p))
    throw std::runtime_error(p + " is not built (cmake --build " + TOCKCHAR_BINARY_DIR + " --target tockchar)");
  return p;
}

ProcessResult run_tockchar(const std::vector<std::string>& args) {
  tockchar::run::ProcessSpec spec;
  spec.argv = {tockchar_binary()};
  spec.argv.insert(spec.argv.end(), args.begin(), args.end());
  return tockchar::run::run_process(spec);
}

// `tockchar run ... --jobs <value>` with a cell list that does not exist: a
// --jobs value that slipped through would stop at the cell list instead, with
// another message, and never start a run.
ProcessResult run_with_jobs(const ts::TempDir& tmp, const std::string& value) {
  return run_tockchar({"run", "--cells", tmp.file("no_cells.txt"), "--corners", tmp.file("no_corners.txt"), "--out",
                       tmp.file("out"), "--runs", tmp.file("runs"), "--jobs", value});
}

void expect_refused(const ProcessResult& r, const std::string& says, const ts::TempDir& tmp) {
  EXPECT_FALSE(r.signalled) << r.output;
  EXPECT_TRUE(r.exit_code == 1 || r.exit_code == 2) << "exit " << r.exit_code << "\n" << r.output;
  EXPECT_NE(r.output.find(says), std::string::npos) << r.output;
  EXPECT_FALSE(fs::exists(tmp.file("out")));
  EXPECT_FALSE(fs::exists(tmp.file("runs")));
}

// A per-cell library of one inverter on the kit's header, written into `tmp`.
std::string write_cell_library(const ts::TempDir& tmp) {
  const std::string path = tmp.file("tc_inv__tt.lib");
  ts::write_liberty_file(
      path,
      tockchar::liberty::build_library(ts::kit_header()->library(), "tockchar__tc_inv",
                                       {ts::inverter_cell("tc_inv", {3.7536, 0.0023, 0.0022, 0.18, 0.01, 0.02, 1.0, 0.0})}),
      "/* per-cell library tc_inv */\n");
  return path;
}

}  // namespace

TEST(CommandLine, JobsThatIsNotAWholeNumberOfWorkersIsRefusedNamingTheFlag) {
  ts::TempDir tmp("cli_jobs");
  for (const std::string value : {"abc", "4x", "-1", "2.5", "", " 4", "4 ", "+-4", "0x4"}) {
    SCOPED_TRACE("--jobs '" + value + "'");
    expect_refused(run_with_jobs(tmp, value), "--jobs: '" + value + "' is not a whole number of workers", tmp);
  }
}

TEST(CommandLine, JobsOfZeroOrTooManyWorkersIsRefusedNamingTheFlag) {
  ts::TempDir tmp("cli_jobs");
  expect_refused(run_with_jobs(tmp, "0"), "--jobs: '0' workers would run nothing", tmp);
  expect_refused(run_with_jobs(tmp, "99999999999999999999"), "--jobs: '99999999999999999999' is too large", tmp);
  expect_refused(run_tockchar({"run", "--cells", tmp.file("no_cells.txt"), "--jobs"}), "--jobs needs a value", tmp);
}

TEST(CommandLine, JobsThatIsAWholeNumberGoesOnToTheInputs) {
  // The control: a good --jobs value passes, and the run stops at the missing
  // cell list, naming it.
  ts::TempDir tmp("cli_jobs");
  const ProcessResult r = run_with_jobs(tmp, "3");
  EXPECT_EQ(r.status(), 1) << r.output;
  EXPECT_EQ(r.output.find("--jobs"), std::string::npos) << r.output;
  EXPECT_NE(r.output.find(tmp.file("no_cells.txt")), std::string::npos) << r.output;
}

TEST(CommandLine, MergeWritesTheMergedFile) {
  REQUIRE_KIT();
  ts::TempDir tmp("cli_merge");
  const std::string lib = write_cell_library(tmp);
  const std::string out = tmp.file("merged.lib");
  const ProcessResult r = run_tockchar({"merge", "--name", "tockchar_test_merged", "--out", out, lib});
  EXPECT_EQ(r.status(), 0) << r.output;
  EXPECT_NE(r.output.find("wrote " + out), std::string::npos) << r.output;
  const auto merged = tockchar::liberty::read_liberty_file(out);
  EXPECT_NE(merged.child("cell", "tc_inv"), nullptr);
}

TEST(CommandLine, MergeThatCannotOpenItsFileFailsNamingThePath) {
  REQUIRE_KIT();
  ts::TempDir tmp("cli_merge");
  const std::string lib = write_cell_library(tmp);
  const std::string out = tmp.file("no_such_folder/merged.lib");
  const ProcessResult r = run_tockchar({"merge", "--name", "tockchar_test_merged", "--out", out, lib});
  EXPECT_EQ(r.status(), 1) << r.output;
  EXPECT_NE(r.output.find("cannot open " + out + " for writing"), std::string::npos) << r.output;
  EXPECT_EQ(r.output.find("wrote "), std::string::npos) << r.output;
  EXPECT_FALSE(fs::exists(out));
}

TEST(CommandLine, MergeThatCannotWriteItsFileFailsNamingThePath) {
  // /dev/full opens, then every write to it fails (ENOSPC): only a check
  // after the file is closed sees that.
  REQUIRE_KIT();
  ASSERT_TRUE(fs::is_character_file("/dev/full")) << "this test writes to /dev/full, which this system lacks";
  ts::TempDir tmp("cli_merge");
  const std::string lib = write_cell_library(tmp);
  const ProcessResult r = run_tockchar({"merge", "--name", "tockchar_test_merged", "--out", "/dev/full", lib});
  EXPECT_EQ(r.status(), 1) << r.output;
  EXPECT_NE(r.output.find("cannot write /dev/full"), std::string::npos) << r.output;
  EXPECT_EQ(r.output.find("wrote "), std::string::npos) << r.output;
  EXPECT_TRUE(fs::is_character_file("/dev/full"));
}
