// Gate e, the faults: each patch under tests/faults is a deliberate test bug.
// The test applies it to a copy of the tree, builds and runs that copy, and
// judges what the copy wrote with the gates of THIS tree: the kit-median gate
// (against the kit's twin), the unseen-point gate (OpenSTA on the copy's
// library against SPICE runs of this tree's netlist) and the twin gate. The
// reference never comes from the patched copy. A fault counts as caught only
// when a gate ran to its verdict and a value fell outside its tolerance.
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <sstream>
#include <thread>

#include "check/kit_median.h"
#include "check/twin_gate.h"
#include "check/unseen_points.h"
#include "liberty/reader.h"
#include "run/process.h"
#include "support/gate_support.h"

namespace fs = std::filesystem;
namespace ts = tockchar::testing_support;
using tockchar::run::ProcessSpec;
using tockchar::run::run_process;

namespace {

std::string run_ok(const std::vector<std::string>& argv, const std::string& cwd, const std::string& stdin_text = "") {
  ProcessSpec spec;
  spec.argv = argv;
  spec.cwd = cwd;
  spec.stdin_text = stdin_text;
  auto r = run_process(spec);
  if (r.status() != 0) {
    std::string cmd;
    for (const auto& a : argv) cmd += a + " ";
    throw std::runtime_error("command failed (" + std::to_string(r.status()) + "): " + cmd + "\n" + r.output);
  }
  return r.output;
}

// A copy of this tree's files (tracked and untracked-but-not-ignored, as they
// are in the working tree), with the patch applied.
std::string patched_copy(const std::string& patch_name) {
  const std::string src = TOCKCHAR_SOURCE_DIR;
  const std::string dst = ts::fresh_temp_dir("fault_" + patch_name);
  std::string files = run_ok({"git", "ls-files", "--cached", "--others", "--exclude-standard"}, src);
  std::istringstream in(files);
  std::string f;
  while (std::getline(in, f)) {
    if (f.empty() || !fs::exists(src + "/" + f)) continue;
    fs::create_directories(fs::path(dst + "/" + f).parent_path());
    fs::copy_file(src + "/" + f, dst + "/" + f, fs::copy_options::overwrite_existing);
  }
  const std::string patch = ts::read_text(src + "/tests/faults/" + patch_name + ".patch");
  if (patch.rfind("DELIBERATE TEST BUG", 0) != 0) throw std::runtime_error(patch_name + ": first line must say it is a deliberate test bug");
  run_ok({"patch", "-p1", "--forward", "--batch"}, dst, patch);
  return dst;
}

// Builds the copy's tockchar and runs its main job with the shared ngspice
// cache; returns the copy's library for inv_1 at tt_025C_1v80.
std::string build_and_run(const std::string& copy) {
  const std::string jobs = std::to_string(std::max(1u, std::thread::hardware_concurrency()));
  run_ok({"cmake", "-S", copy, "-B", copy + "/build", "-DCMAKE_BUILD_TYPE=Release", "-DTOCKCHAR_TESTS=OFF"}, copy);
  run_ok({"cmake", "--build", copy + "/build", "--target", "tockchar", "-j", jobs}, copy);
  run_ok({copy + "/build/tockchar", "run", "--cells", copy + "/cells/cells.txt", "--corners", copy + "/corners/corners.txt",
          "--out", copy + "/out/lib", "--runs", copy + "/out/runs", "--cache", std::string(TOCKCHAR_SOURCE_DIR) + "/out/cache",
          "--jobs", jobs},
         copy);
  return copy + "/out/lib/inv_1__tt_025C_1v80.lib";
}

struct Verdicts {
  tockchar::check::KitMedianResult kit;
  tockchar::check::UnseenVerdict unseen;
  std::string unseen_text;
};

Verdicts judge(const std::string& lib_path) {
  auto ours = tockchar::liberty::read_liberty_file(lib_path);
  auto kit = tockchar::liberty::read_liberty_file(ts::kit_hd_liberty_path());
  const auto* cell = ours.child("cell", "inv_1");
  if (!cell) throw std::runtime_error(lib_path + " has no cell inv_1");
  Verdicts v;
  v.kit = tockchar::check::kit_median(*cell, *kit.child("cell", "sky130_fd_sc_hd__inv_1"), 0.25, lib_path);
  const auto* tab = cell->child("pin", "Y")->child("timing")->child("cell_rise");
  auto x = tockchar::liberty::parse_number_list(tab->attribute("index_1")->values.front().text);
  auto y = tockchar::liberty::parse_number_list(tab->attribute("index_2")->values.front().text);
  auto pts = ts::unseen_grid_points(x, y);
  // The reference: this tree's netlist, never the copy's.
  auto refs = ts::spice_references(pts, ts::repo_path("cells/inv_1.spice"));
  auto points = ts::unseen_points(lib_path, pts, refs);
  v.unseen = tockchar::check::judge_unseen(points, 0.05, 0.002);
  v.unseen_text = tockchar::check::unseen_report(points, v.unseen, 0.05, 0.002);
  return v;
}

void say_caught(const std::string& fault, const Verdicts& v) {
  std::cout << "fault " << fault << ":\n";
  for (const auto& c : v.kit.classes)
    if (c.present && !c.pass)
      std::cout << "  caught by the kit-median gate: " << c.cls << " median " << c.median * 100 << "% > 25%\n";
  for (const auto& c : v.unseen.classes)
    if (!c.pass)
      std::cout << "  caught by the unseen-point gate: " << c.table << " worst error " << c.worst_error * 1000
                << " ps > bound " << c.worst_bound * 1000 << " ps\n";
}

// Applies the fault's patch to a copy of the tree, builds and runs the copy,
// judges the library it wrote, and says which gate caught the fault.
Verdicts judged_fault(const std::string& fault) {
  const std::string copy = patched_copy(fault);
  auto v = judge(build_and_run(copy));
  fs::remove_all(copy);
  say_caught(fault, v);
  return v;
}

}  // namespace

TEST(Faults, RiseAndFallSwappedInTheWriterIsCaught) {
  const auto v = judged_fault("swap_rise_fall");
  EXPECT_FALSE(v.kit.of("cell_rise").pass);
  EXPECT_FALSE(v.kit.of("cell_fall").pass);
  EXPECT_FALSE(v.unseen.passed);
}

TEST(Faults, CapacitanceOffByAThousandIsCaught) {
  const auto v = judged_fault("capacitance_in_ff");
  ASSERT_TRUE(v.kit.of("pin_capacitance").present);
  EXPECT_GT(v.kit.of("pin_capacitance").median, 100.0);
  EXPECT_FALSE(v.kit.passed());
}

TEST(Faults, TimingSenseInvertedIsCaught) {
  const auto v = judged_fault("timing_sense_inverted");
  std::cout << v.unseen_text;
  EXPECT_FALSE(v.unseen.passed);
}

TEST(Faults, ChannelLengthDoubledInTheNetlistIsCaught) {
  const std::string copy = patched_copy("channel_length_doubled");
  const std::string dir = ts::fresh_temp_dir("fault_twin");
  auto r = tockchar::check::run_twin_gate("sky130_fd_sc_hd__inv_1", copy + "/cells/inv_1.spice", "inv_1", dir);
  std::cout << "fault channel_length_doubled:\n  caught by the twin gate: "
            << (r.property_errors ? "netgen property error (l)" : "no property error") << "\n";
  EXPECT_FALSE(r.passed);
  EXPECT_TRUE(r.property_errors);
  fs::remove_all(dir);
  fs::remove_all(copy);
}

TEST(Faults, EveryPatchSaysItIsADeliberateTestBug) {
  int n = 0;
  for (const auto& e : fs::directory_iterator(std::string(TOCKCHAR_SOURCE_DIR) + "/tests/faults")) {
    if (e.path().extension() != ".patch") continue;
    ++n;
    EXPECT_EQ(ts::read_text(e.path().string()).rfind("DELIBERATE TEST BUG", 0), 0u) << e.path();
  }
  EXPECT_EQ(n, 4);
}
