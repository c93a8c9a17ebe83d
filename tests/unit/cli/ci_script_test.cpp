// .ci/run prints the unmet list however it ends, and keeps its exit status.
// The script and UNMET.md are copied into a temporary tree laid out like the
// repository, apt-get is a stub first on PATH, and the script is run with
// bash; it stops at apt-get or at the PDK_ROOT check, so it never reaches
// `make test` (and a tree without a Makefile could not run it).
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <stdexcept>
#include <string>

#include "run/process.h"
#include "support/test_support.h"

namespace fs = std::filesystem;
namespace ts = tockchar::testing_support;

namespace {

const char* const kUnmetFirstLine = "# The unmet list";

// Runs the repository's .ci/run from a copy in `tree`, with an apt-get stub
// that prints its arguments and exits `apt_status`, and PDK_ROOT as it is in
// the environment of the call.
tockchar::run::ProcessResult run_ci_copy(const ts::TempDir& tree, int apt_status) {
  fs::create_directories(tree.path() / ".ci");
  fs::copy_file(ts::repo_path(".ci/run"), tree.path() / ".ci" / "run");
  fs::copy_file(ts::repo_path("UNMET.md"), tree.path() / "UNMET.md");
  const fs::path stub = tree.path() / "stub";
  fs::create_directories(stub);
  ts::write_text((stub / "apt-get").string(),
                 "#!/bin/sh\necho \"apt-get stub: $*\"\nexit " + std::to_string(apt_status) + "\n");
  fs::permissions(stub / "apt-get", fs::perms::owner_all | fs::perms::group_read | fs::perms::group_exec);
  const char* path = std::getenv("PATH");
  if (!path) throw std::runtime_error("PATH is not set");
  tockchar::run::ProcessSpec spec;
  spec.argv = {"bash", ".ci/run"};
  spec.cwd = tree.path().string();
  spec.env = {{"PATH", stub.string() + ":" + path}};
  return tockchar::run::run_process(spec);
}

}  // namespace

TEST(CiScript, PrintsTheUnmetListAndKeepsTheStatusWhenAptGetFails) {
  ts::TempDir tree("ci_script");
  const auto r = run_ci_copy(tree, 100);
  EXPECT_FALSE(r.signalled) << r.output;
  EXPECT_NE(r.status(), 0) << r.output;
  EXPECT_EQ(r.status(), 100) << "the script must end with apt-get's status\n" << r.output;
  EXPECT_NE(r.output.find("apt-get stub: update"), std::string::npos) << "the stub was not run\n" << r.output;
  EXPECT_EQ(r.output.find("apt-get stub: install"), std::string::npos) << r.output;
  EXPECT_NE(r.output.find(kUnmetFirstLine), std::string::npos) << r.output;
  EXPECT_NE(r.output.find(ts::read_text(ts::repo_path("UNMET.md"))), std::string::npos)
      << "the whole unmet list is not in the output\n" << r.output;
}

TEST(CiScript, PrintsTheUnmetListAndKeepsTheStatusWhenPdkRootIsUnset) {
  ts::TempDir tree("ci_script");
  tockchar::run::ProcessResult r;
  {
    ts::ScopedEnv no_pdk("PDK_ROOT", nullptr);
    r = run_ci_copy(tree, 0);
  }
  EXPECT_FALSE(r.signalled) << r.output;
  EXPECT_NE(r.status(), 0) << r.output;
  EXPECT_EQ(r.status(), 1) << r.output;
  EXPECT_NE(r.output.find("apt-get stub: install"), std::string::npos) << "the stub was not run\n" << r.output;
  EXPECT_NE(r.output.find("PDK_ROOT must name the folder holding sky130A"), std::string::npos) << r.output;
  EXPECT_NE(r.output.find(kUnmetFirstLine), std::string::npos) << r.output;
  EXPECT_NE(r.output.find(ts::read_text(ts::repo_path("UNMET.md"))), std::string::npos)
      << "the whole unmet list is not in the output\n" << r.output;
}
