// Gate e, the faults: each patch under tests/faults is a deliberate test bug.
// The test applies it to a copy of the tree, builds and runs that copy at the
// corners where the fault must be caught (lines of THIS tree's corner file,
// chosen by process and temperature), and judges what the copy wrote with the
// gates of THIS tree: the kit-median gate (against the kit's twin, where the
// kit has a table at the corner), the unseen-point gate (OpenSTA on the
// copy's library against the independent SPICE reference at the corner's
// process and temperature, with this tree's netlist) and the twin gate. The
// reference never comes from the patched copy. A fault counts as caught only
// when a gate ran to its verdict and a value fell outside its tolerance.
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <thread>

#include "check/kit_median.h"
#include "check/twin_gate.h"
#include "check/unseen_points.h"
#include "liberty/reader.h"
#include "run/process.h"
#include "support/built_set.h"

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

// The lines of this tree's corner file whose process and temperature match;
// throws when one is missing, so a fault is never judged at no corner.
std::string corner_lines(const std::vector<std::pair<std::string, double>>& wanted) {
  std::ifstream in(ts::corner_file_path());
  std::string text, line;
  for (const auto& [process, temperature] : wanted) {
    bool found = false;
    for (const auto& c : tockchar::testing_support::reference::read_corner_file(ts::corner_file_path()))
      if (!found && c.process == process && c.temperature == temperature) {
        std::ifstream again(ts::corner_file_path());
        while (std::getline(again, line)) {
          std::istringstream ls(line);
          std::string name;
          if (ls >> name && name == c.name) text += line + "\n";
        }
        found = true;
      }
    if (!found)
      throw std::runtime_error("the corner file has no " + process + " corner at " + std::to_string(temperature) + " C");
  }
  return text;
}

// The files a patch changes, from its "+++ b/<path>" lines.
std::vector<std::string> changed_files(const std::string& patch) {
  std::vector<std::string> out;
  std::istringstream in(patch);
  for (std::string line; std::getline(in, line);)
    if (line.rfind("+++ b/", 0) == 0) out.push_back(line.substr(6, line.find_first_of("\t ", 6) - 6));
  if (out.empty()) throw std::runtime_error("the patch changes no file");
  return out;
}

// The compile command of `source` in this tree's build (compile_commands.json).
std::string compile_command(const std::string& source) {
  const std::string json = ts::read_text(std::string(TOCKCHAR_BINARY_DIR) + "/compile_commands.json");
  const std::string key = "\"file\": \"" + source + "\"";
  const size_t at = json.find(key);
  if (at == std::string::npos) throw std::runtime_error("no compile command for " + source);
  const size_t open = json.rfind('{', at);
  const size_t cmd = json.find("\"command\": \"", open);
  if (cmd == std::string::npos || cmd > at + key.size() + 2000) throw std::runtime_error("no command for " + source);
  std::string c;
  for (size_t i = cmd + 12; i < json.size() && json[i] != '"'; ++i) {
    if (json[i] == '\\' && i + 1 < json.size()) ++i;
    c += json[i];
  }
  return c;
}

// The copy's tockchar. Its patch changes only .cpp files of src/ and files
// the run reads (templates, netlists), never a header: so its binary is this
// tree's build relinked with the patched translation units compiled from the
// copy, each with this tree's compile command (its -o and source swapped).
// The linker takes the patched objects first and leaves the library's
// members of the same names out. A patch that touches anything else builds
// the whole copy with CMake.
std::string copy_binary(const std::string& copy, const std::string& patch_name) {
  const std::string src = TOCKCHAR_SOURCE_DIR, bin = TOCKCHAR_BINARY_DIR;
  const auto files = changed_files(ts::read_text(src + "/tests/faults/" + patch_name + ".patch"));
  bool relink = true;
  for (const auto& f : files)
    if (f.find(".h") == f.size() - 2 || f.find("CMakeLists") != std::string::npos) relink = false;
  const std::string jobs = std::to_string(std::max(1u, std::thread::hardware_concurrency()));
  if (!relink) {
    run_ok({"cmake", "-S", copy, "-B", copy + "/build", "-DCMAKE_BUILD_TYPE=Release", "-DTOCKCHAR_TESTS=OFF"}, copy);
    run_ok({"cmake", "--build", copy + "/build", "--target", "tockchar", "-j", jobs}, copy);
    return copy + "/build/tockchar";
  }
  fs::create_directories(copy + "/build");
  std::string objects;
  for (const auto& f : files) {
    if (f.rfind("src/", 0) != 0 || fs::path(f).extension() != ".cpp") continue;
    std::string cmd = compile_command(src + "/" + f);
    const std::string obj = copy + "/build/" + fs::path(f).stem().string() + ".o";
    const size_t o = cmd.find(" -o ");
    const size_t o_end = cmd.find(' ', o + 4);
    cmd.replace(o + 4, o_end - (o + 4), obj);
    cmd = ts::replace_once(cmd, " " + src + "/" + f, " " + copy + "/" + f);
    run_ok({"sh", "-c", cmd}, bin);
    objects += " " + obj;
  }
  std::string link = ts::read_text(bin + "/CMakeFiles/tockchar.dir/link.txt");
  while (!link.empty() && (link.back() == '\n' || link.back() == ' ')) link.pop_back();
  link = ts::replace_once(link, " -o tockchar ", objects + " -o " + copy + "/build/tockchar ");
  // No dependency file into this tree's build: it is make's, not the copy's.
  const size_t dep = link.find(" -Wl,--dependency-file=");
  if (dep != std::string::npos) link.erase(dep, link.find(' ', dep + 1) - dep);
  run_ok({"sh", "-c", link}, bin);
  return copy + "/build/tockchar";
}

// Builds the copy's tockchar and runs its main job at the given corners with
// the copy's cell list, netlists and templates and the shared ngspice cache;
// returns the copy's output folder.
std::string build_and_run(const std::string& copy, const std::string& patch_name, const std::string& corners_text) {
  const std::string jobs = std::to_string(std::max(1u, std::thread::hardware_concurrency()));
  const std::string tockchar = copy_binary(copy, patch_name);
  ts::write_text(copy + "/corners/fault_corners.txt", corners_text);
  run_ok({tockchar, "run", "--cells", copy + "/cells/cells.txt", "--corners", copy + "/corners/fault_corners.txt", "--out",
          copy + "/out/lib", "--runs", copy + "/out/runs", "--cache", std::string(TOCKCHAR_SOURCE_DIR) + "/out/cache",
          "--templates", copy + "/templates", "--jobs", jobs},
         copy);
  return copy + "/out/lib";
}

struct Verdicts {
  std::vector<std::pair<std::string, tockchar::check::KitMedianResult>> kit;  // where the kit has a table
  std::vector<tockchar::check::UnseenCase> cases;
  tockchar::check::UnseenSummary unseen;
};

// The gates of this tree on the copy's libraries: every cell of this tree's
// cell list at each corner the copy ran.
Verdicts judge(const std::string& copy_out, const std::string& corners_text) {
  Verdicts v;
  const auto kit = tockchar::liberty::read_liberty_file(ts::kit_hd_liberty_path());
  const auto cells = ts::reference::read_cell_list(ts::cell_list_path());
  const auto corners = ts::reference::read_corner_file(ts::corner_file_path());
  std::istringstream in(corners_text);
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream ls(line);
    std::string corner_name;
    if (!(ls >> corner_name)) continue;
    for (const auto& cell : cells) {
      ts::BuiltPair pair{cell, ts::reference::find_corner(corners, corner_name), "", "", ""};
      const std::string lib_path = copy_out + "/" + cell.name + "__" + corner_name + ".lib";
      const auto lib = tockchar::liberty::read_liberty_file(lib_path);
      const auto* ours = lib.child("cell", cell.name);
      if (!ours) throw std::runtime_error(lib_path + " has no cell " + cell.name);
      // The kit median where the kit's table is at this corner: tt, 1.8 V, 25 C.
      if (pair.corner.process == "tt" && pair.corner.temperature == 25 && pair.corner.voltage == 1.8)
        v.kit.push_back({corner_name, tockchar::check::kit_median(*ours, *kit.child("cell", cell.twin), 0.25, lib_path)});
      for (const auto& arc : ts::library_arcs(lib, cell.name)) {
        auto pts = ts::unseen_grid_points(arc.index_1, arc.index_2);
        v.cases.push_back({cell.name + " at " + corner_name + ": " + arc.input + " -> " + arc.output,
                           ts::unseen_points_of(pair, lib_path, arc, pts)});
      }
    }
  }
  v.unseen = tockchar::check::judge_unseen_cases(v.cases, 1e-9);
  return v;
}

void say_caught(const std::string& fault, const Verdicts& v) {
  std::cout << "fault " << fault << ":\n";
  for (const auto& [corner, r] : v.kit)
    for (const auto& c : r.classes)
      if (c.present && !c.pass)
        std::cout << "  caught by the kit-median gate at " << corner << ": " << c.cls << " median " << c.median * 100 << "% > 25%\n";
  for (size_t k = 0; k < v.cases.size(); ++k)
    for (const auto& c : v.unseen.verdicts[k].classes)
      if (!c.pass)
        std::cout << "  caught by the unseen-point gate, " << v.cases[k].name << ": " << c.table << " off by " << c.worst_error * 1000
                  << " ps against a bound of " << c.worst_bound * 1000 << " ps\n";
}

// Applies the fault's patch to a copy of the tree, builds and runs the copy
// at the corners, judges what it wrote, and says which gate caught the fault.
Verdicts judged_fault(const std::string& fault, const std::vector<std::pair<std::string, double>>& at) {
  const std::string corners = corner_lines(at);
  const std::string copy = patched_copy(fault);
  auto v = judge(build_and_run(copy, fault, corners), corners);
  fs::remove_all(copy);
  say_caught(fault, v);
  return v;
}

// True when the unseen-point gate misses at every case of `corner`'s name.
bool unseen_caught_at(const Verdicts& v, const std::string& corner_part) {
  bool any = false;
  for (size_t k = 0; k < v.cases.size(); ++k)
    if (v.cases[k].name.find(" at " + corner_part) != std::string::npos) {
      any = true;
      if (v.unseen.verdicts[k].passed) return false;
    }
  return any;
}

std::string corner_named(double temperature, const std::string& process) {
  for (const auto& c : ts::reference::read_corner_file(ts::corner_file_path()))
    if (c.process == process && c.temperature == temperature) return c.name;
  throw std::runtime_error("no such corner");
}

}  // namespace

TEST(Faults, RiseAndFallSwappedInTheWriterIsCaught) {
  const auto v = judged_fault("swap_rise_fall", {{"tt", 25}});
  ASSERT_EQ(v.kit.size(), 1u);
  EXPECT_FALSE(v.kit[0].second.of("cell_rise").pass);
  EXPECT_FALSE(v.kit[0].second.of("cell_fall").pass);
  EXPECT_FALSE(v.unseen.passed);
}

TEST(Faults, CapacitanceOffByAThousandIsCaught) {
  const auto v = judged_fault("capacitance_in_ff", {{"tt", 25}});
  ASSERT_EQ(v.kit.size(), 1u);
  ASSERT_TRUE(v.kit[0].second.of("pin_capacitance").present);
  EXPECT_GT(v.kit[0].second.of("pin_capacitance").median, 100.0);
  EXPECT_FALSE(v.kit[0].second.passed());
}

TEST(Faults, TimingSenseInvertedIsCaught) {
  const auto v = judged_fault("timing_sense_inverted", {{"tt", 25}});
  EXPECT_FALSE(v.unseen.passed);
}

// The decks lose .temp: caught at -40 C and at 125 C, each on its own.
TEST(Faults, TemperatureIgnoredIsCaughtAtTheColdAndTheHotCorner) {
  const auto v = judged_fault("temperature_ignored", {{"tt", -40}, {"tt", 125}});
  EXPECT_TRUE(unseen_caught_at(v, corner_named(-40, "tt"))) << "not caught at -40 C";
  EXPECT_TRUE(unseen_caught_at(v, corner_named(125, "tt"))) << "not caught at 125 C";
}

// Every corner takes the tt models: caught at an ss and at an ff corner, each on its own.
TEST(Faults, ProcessSectionIgnoredIsCaughtAtAnSsAndAnFfCorner) {
  const auto v = judged_fault("process_ignored", {{"ss", 25}, {"ff", 25}});
  EXPECT_TRUE(unseen_caught_at(v, corner_named(25, "ss"))) << "not caught at ss";
  EXPECT_TRUE(unseen_caught_at(v, corner_named(25, "ff"))) << "not caught at ff";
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
  EXPECT_EQ(n, 6);
}
