// Gate e, the faults: each patch under tests/faults is a deliberate test bug.
// The test applies it to a copy of the tree, builds and runs that copy at the
// corners where the fault must be caught (lines of THIS tree's corner file,
// chosen by process and temperature), and judges what the copy wrote with the
// gates of THIS tree: the kit-median gate (against the kit's twin, where the
// kit has a table at the corner), the unseen-point gate (OpenSTA on the
// copy's library against the independent SPICE reference at the corner's
// process and temperature, with this tree's netlist), the twin gate, and for
// the flip-flop (the cell list's cell with an ff token) the sequential
// reference's comparisons of the sequential gate (support/sequential_gate.*:
// CLK->Q, setup_rising, hold_rising and min_pulse_width at off-grid points,
// on the netlist the copy's run characterised, with the twin's criterion).
// The reference never comes from the patched copy. A fault counts as caught
// only when a gate ran to its verdict and a value fell outside its
// tolerance. Thirteen patches: nine judged on the combinational cells, four
// on the flop.
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <optional>
#include <sstream>
#include <thread>

#include "check/kit_median.h"
#include "check/sta_gate.h"
#include "check/twin_gate.h"
#include "check/unseen_points.h"
#include "liberty/reader.h"
#include "run/process.h"
#include "support/built_set.h"
#include "support/sequential_gate.h"

namespace fs = std::filesystem;
namespace ts = tockchar::testing_support;
namespace ref = tockchar::testing_support::reference;
namespace sg = tockchar::testing_support::sequential_gate;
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

// Runs the copy's tockchar (`tockchar`) at the given corners with the copy's
// cell list (or only the lines `cells_text` of it), netlists and templates
// and the shared ngspice cache, into the copy's out/<out_name>; returns that
// folder.
std::string run_copy(const std::string& copy, const std::string& tockchar, const std::string& corners_text,
                     const std::string& cells_text = "", const std::string& out_name = "lib") {
  const std::string jobs = std::to_string(std::max(1u, std::thread::hardware_concurrency()));
  ts::write_text(copy + "/corners/fault_corners.txt", corners_text);
  std::string cells = copy + "/cells/cells.txt";
  if (!cells_text.empty()) ts::write_text(cells = copy + "/cells/fault_cells.txt", cells_text);
  run_ok({tockchar, "run", "--cells", cells, "--corners", copy + "/corners/fault_corners.txt", "--out", copy + "/out/" + out_name,
          "--runs", copy + "/out/runs", "--cache", std::string(TOCKCHAR_SOURCE_DIR) + "/out/cache", "--templates",
          copy + "/templates", "--jobs", jobs},
         copy);
  return copy + "/out/" + out_name;
}

// Builds the copy's tockchar and runs its main job (run_copy); returns the
// copy's output folder.
std::string build_and_run(const std::string& copy, const std::string& patch_name, const std::string& corners_text,
                          const std::string& cells_text = "") {
  return run_copy(copy, copy_binary(copy, patch_name), corners_text, cells_text);
}

// The combinational cells of this tree's cell list that have `property`, in
// list order; throws when none has it, so a fault is never judged on no cell.
// A flop (a cell with an ff token) is left out by that token, said on
// stdout: these faults are judged by the combinational gates.
std::vector<ref::Cell> cells_where(const std::string& property, const std::function<bool(const ref::Cell&)>& has) {
  std::vector<ref::Cell> out;
  for (const auto& c : ref::read_cell_list(ts::cell_list_path())) {
    if (c.ff) {
      std::cout << "faults: " << c.name << " left out (a flop: " << c.ff->state << "=ff(" << c.ff->clocked_on << ","
                << c.ff->next_state << ")); the combinational gates judge these faults\n";
      continue;
    }
    if (has(c)) out.push_back(c);
  }
  if (out.empty()) throw std::runtime_error("the cell list has no cell with " + property);
  return out;
}

// The lines of this tree's cell list that name `cells`: the copy runs only these.
std::string cell_lines(const std::vector<ref::Cell>& cells) {
  std::ifstream in(ts::cell_list_path());
  std::string text;
  for (std::string line; std::getline(in, line);) {
    std::istringstream ls(line);
    std::string name;
    if (!(ls >> name) || name[0] == '#') continue;
    for (const auto& c : cells)
      if (c.name == name) text += line + "\n";
  }
  if (text.empty()) throw std::runtime_error("no line of the cell list names the chosen cells");
  return text;
}

struct Verdicts {
  std::vector<std::pair<std::string, tockchar::check::KitMedianResult>> kit;  // where the kit has a table
  std::vector<tockchar::check::UnseenCase> cases;
  tockchar::check::UnseenSummary unseen;
};

// The gates of this tree on the copy's libraries: each of `cells` at each
// corner the copy ran.
Verdicts judge(const std::string& copy_out, const std::string& corners_text, const std::vector<ref::Cell>& cells) {
  Verdicts v;
  const auto kit = tockchar::liberty::read_liberty_file(ts::kit_hd_liberty_path());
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

// The cell these faults are judged on: the first of the cell list that no
// side state holds on any input (an inverter: one arc, the cheapest runs).
// The faults it stands for (writer, units, sense, temperature, process) do
// not depend on the cell.
std::vector<ref::Cell> first_cell_without_a_held_input() {
  const auto cells = cells_where("no input that a side state holds", [](const ref::Cell& c) {
    for (const auto& [output, f] : c.outputs)
      for (const auto& in : ref::input_pins(c))
        if (!ref::holding_side_states(c, output, in).empty()) return false;
    return true;
  });
  return {cells.front()};
}

// Applies the fault's patch to a copy of the tree, builds and runs the copy
// at the corners for `cells` alone, judges what it wrote, and says which gate
// caught the fault.
Verdicts judged_fault(const std::string& fault, const std::vector<std::pair<std::string, double>>& at,
                      const std::vector<ref::Cell>& cells = first_cell_without_a_held_input()) {
  const std::string corners = corner_lines(at);
  const std::string copy = patched_copy(fault);
  auto v = judge(build_and_run(copy, fault, corners, cell_lines(cells)), corners, cells);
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

// Some input of the cell has two timing groups to some output: the output
// rises with the input under one side state and falls under another.
bool has_an_input_with_two_groups(const ref::Cell& cell) {
  for (const auto& [output, function] : cell.outputs)
    for (const auto& in : ref::input_pins(cell)) {
      bool rises = false, falls = false;
      for (auto side : ref::side_states(cell, in)) {
        side[in] = false;
        const bool y0 = ref::evaluate_function(function, side);
        side[in] = true;
        const bool y1 = ref::evaluate_function(function, side);
        if (y0 != y1) (y1 ? rises : falls) = true;
      }
      if (rises && falls) return true;
    }
  return false;
}

// What the copy wrote for `cell` at `corner`: its library, or, when the run
// left the cell out, the one it wrote beside in left_out/ (with the cell's
// timing tables).
std::string written_library(const std::string& copy_out, const std::string& cell, const std::string& corner) {
  for (const std::string& dir : {copy_out, copy_out + "/left_out"}) {
    const std::string path = dir + "/" + cell + "__" + corner + ".lib";
    if (fs::exists(path)) return path;
  }
  throw std::runtime_error("the copy wrote no library of " + cell + " at " + corner);
}

// The figure misses.txt of the copy's run gives `cls` of `cell` at `corner`;
// nothing when the class is not listed.
std::optional<double> listed_miss(const std::string& copy_out, const std::string& cell, const std::string& corner,
                                  const std::string& cls) {
  std::istringstream in(ts::read_text(copy_out + "/misses.txt"));
  for (std::string line; std::getline(in, line);) {
    std::istringstream ls(line);
    std::string c, k, m;
    double figure = 0;
    if (line.empty() || line[0] == '#' || !(ls >> c >> k >> m >> figure)) continue;
    if (c == cell && k == corner && m == cls) return figure;
  }
  return std::nullopt;
}

// The unseen-point gate on one timing group of a pin pair with two (mux2's
// S): at the gate's points, the reference at the side state the group's
// declared sense gives (side_inputs) against OpenSTA's values of that group
// alone (report_dcalc reports both groups' arcs: a positive_unate group's
// keep their edge, a negative_unate group's invert it).
tockchar::check::UnseenCase group_case(const ts::BuiltPair& pair, const std::string& library, const ts::LibraryArc& arc) {
  const auto pts = ts::unseen_grid_points(arc.index_1, arc.index_2);
  std::vector<ref::Point> rp;
  for (const auto& p : pts) rp.push_back({p.slew, p.load});
  const auto refs = ref::simulate_arc(pair.corner, pair.cell, {arc.input, arc.output, ts::side_inputs(pair.cell, arc)}, rp);
  std::string side;
  for (const auto& [pin, level] : ts::side_inputs(pair.cell, arc))
    side += (side.empty() ? "" : ", ") + pin + "=" + (level ? "1" : "0");
  tockchar::check::UnseenCase c{pair.cell.name + " at " + pair.corner.name + ": " + arc.input + " -> " + arc.output + " " +
                                    arc.timing_sense + " (side state " + side + ")",
                                {}};
  const std::string dir = ts::fresh_temp_dir("fault_group_sta");
  const bool positive = arc.timing_sense == "positive_unate";
  for (size_t k = 0; k < pts.size(); ++k)
    for (const auto& a : tockchar::check::run_sta_dcalc(library, pair.cell.name, arc.input, arc.output, pts[k].slew, pts[k].load,
                                                        dir + "/p" + std::to_string(k))) {
      if ((a.in_edge == a.out_edge) != positive) continue;  // the other group's arc
      const bool in_rise = a.in_edge == 'r';
      const bool out_falls = in_rise ? refs[k].output_falls_on_input_rise : !refs[k].output_falls_on_input_rise;
      c.points.push_back({out_falls ? "cell_fall" : "cell_rise", pts[k].slew, pts[k].load,
                          in_rise ? refs[k].delay_in_rise : refs[k].delay_in_fall, a.delay});
      c.points.push_back({out_falls ? "fall_transition" : "rise_transition", pts[k].slew, pts[k].load,
                          in_rise ? refs[k].slew_in_rise : refs[k].slew_in_fall, a.slew});
    }
  fs::remove_all(dir);
  return c;
}


// ---- the flip-flop's faults ----

// The flop of this tree's cell list: the first cell with an ff token (never
// chosen by name), its netlist resolved against `out_dir` (an extracted
// cell's is <out_dir>/netlists/<cell>.spice, the one that run characterised).
// Throws when the list has no flop, so a flop fault is never judged on no cell.
ref::Cell flop_cell(const std::string& out_dir) {
  for (const auto& c : ref::read_cell_list(ts::cell_list_path(), out_dir))
    if (c.ff) return c;
  throw std::runtime_error(ts::cell_list_path() + " has no cell with an ff token");
}

// The sixth column of a corner line: the header Liberty's name.
std::string header_of(const std::string& corner_line) {
  std::istringstream ls(corner_line);
  std::vector<std::string> w;
  for (std::string t; ls >> t;) w.push_back(t);
  if (w.size() != 6) throw std::runtime_error("a corner line without its header Liberty: " + corner_line);
  return w[5];
}

// The twin's violation_delay_degrade_pct: every setup_rising, hold_rising and
// min_pulse_width group of the kit's cell must carry the same one. The
// reference's criterion comes from here (specification, "What each DFF entry
// means"), never from the copy's library.
double twin_degrade_pct(const tockchar::liberty::Group& twin, const std::string& where) {
  std::optional<double> pct;
  for (const auto* pin : twin.children_of("pin"))
    for (const auto* t : pin->children_of("timing")) {
      const std::string type = t->simple("timing_type").value_or("");
      if (type != "setup_rising" && type != "hold_rising" && type != "min_pulse_width") continue;
      const auto v = t->number("violation_delay_degrade_pct");
      if (!v) throw std::runtime_error(where + ": a " + type + " group without violation_delay_degrade_pct");
      if (pct && *pct != *v) throw std::runtime_error(where + ": two violation_delay_degrade_pct values");
      pct = v;
    }
  if (!pct) throw std::runtime_error(where + ": no constraint group carries violation_delay_degrade_pct");
  return *pct;
}

// The netlist the reference simulates: the one the copy's run characterised
// (flop_cell). When the built set's netlist of the cell, the one the
// sequential gate simulates (<out_lib_dir>/netlists/<cell>.spice), holds the
// same text, that path is simulated instead: the same circuit, and the
// reference's cache (keyed on each included file's path and content) then
// serves the gate and these faults with one entry a deck.
std::string reference_netlist(const ref::Cell& cell) {
  const std::string built = ts::out_lib_dir() + "/netlists/" + cell.name + ".spice";
  if (fs::exists(built) && ts::read_text(built) == ts::read_text(cell.netlist)) return built;
  return cell.netlist;
}

// The flop faults' constraint points, fewer than the gate's but among them:
// on each setup_rising and hold_rising table's own axes, (first CLK-slew
// interval at 0.3, last D-slew interval at 0.7) and (last at 0.7, last at
// 0.7), so the last interval of each axis is judged; and min_pulse_width at
// the last CLK-slew interval's 0.7 (there extracted dff's pulse widths are
// at their floor, one probe a search), which keeps the reference CLK->Q deck
// of the searches the gate's (the same clock slews in the same order: one
// cache entry). On extracted dff at tt 25 C the 12 searches took 126 probes,
// 97 to 113 s on 2 cores.
sg::ConstraintPicks fault_constraint_picks() {
  const auto gate = sg::gate_constraint_picks();
  sg::ConstraintPicks p;
  p.setup_hold = {gate.setup_hold[0], gate.setup_hold[2]};
  p.pulse = {gate.pulse[1]};
  return p;
}

const std::vector<std::string> kConstraintTables = {"setup_rising rise_constraint", "setup_rising fall_constraint",
                                                    "hold_rising rise_constraint", "hold_rising fall_constraint"};

struct FlopVerdicts {
  std::string cell, corner, library;  // the flop, the corner and the copy's library judged
  tockchar::check::KitMedianResult kit;
  std::vector<sg::Comparison> clock_to_q;   // empty unless asked for
  std::vector<sg::Comparison> constraints;  // empty unless asked for
};

// The comparisons whose text names `table` (e.g. "setup_rising
// rise_constraint", "cell_fall") and miss.
std::vector<sg::Comparison> missing(const std::vector<sg::Comparison>& cs, const std::string& table) {
  std::vector<sg::Comparison> out;
  for (const auto& c : cs)
    if (c.what.find(": " + table + " at") != std::string::npos && sg::misses(c)) out.push_back(c);
  return out;
}

// Prints what caught the fault among the named kit-median classes and the
// named tables of the sequential reference's comparisons `cs`: each class
// past its limit, each comparison outside its bound.
void say_flop_catches(const FlopVerdicts& v, const std::vector<std::string>& classes, const std::vector<sg::Comparison>& cs,
                      const std::vector<std::string>& tables) {
  for (const auto& cls : classes) {
    const auto& c = v.kit.of(cls);
    if (c.present && !c.pass)
      std::cout << "  caught by the kit-median gate at " << v.corner << ": " << cls << " median " << c.median * 100 << "% > "
                << c.limit * 100 << "%\n";
  }
  for (const auto& t : tables)
    for (const auto& c : missing(cs, t))
      std::cout << "  caught by the sequential reference, " << c.what << ": ours " << c.ours << " ns, reference " << c.reference
                << " ns, off by " << (c.ours - c.reference) * 1000 << " ps against a bound of " << c.bound * 1000 << " ps\n";
}

// Applies the fault's patch to a copy of the tree, builds and runs the copy
// for the flop alone at the tt corner at 25 C (where the kit has a table),
// and judges the library it wrote (or wrote beside, in left_out/) with this
// tree's gates: the kit median against the twin at the limit of the flop's
// netlist class, and the sequential reference (support/sequential_gate.*:
// the gate's CLK->Q points when `clock_to_q`, fault_constraint_picks when
// `constraints`, the criterion the twin's). Prints every comparison and each
// catch.
FlopVerdicts judged_flop(const std::string& out, const std::string& corners, bool clock_to_q, bool constraints);

FlopVerdicts judged_flop_fault(const std::string& fault, bool clock_to_q, bool constraints) {
  const std::string corners = corner_lines({{"tt", 25}});
  const std::string copy = patched_copy(fault);
  const std::string out = build_and_run(copy, fault, corners, cell_lines({flop_cell(copy + "/out/lib")}));
  std::cout << "fault " << fault << ":\n";
  const auto v = judged_flop(out, corners, clock_to_q, constraints);
  fs::remove_all(copy);
  return v;
}

// This tree's gates on the flop's library in the run folder `out` at the
// corner of `corners` (one line of this tree's corner file).
FlopVerdicts judged_flop(const std::string& out, const std::string& corners, bool clock_to_q, bool constraints) {
  std::string corner;
  std::istringstream(corners) >> corner;
  const ref::Cell cell = flop_cell(out);
  FlopVerdicts v{cell.name, corner, written_library(out, cell.name, corner), {}, {}, {}};
  std::cout << "  " << cell.name << " (class " << cell.netlist_class << ") at " << corner << ", " << v.library << "\n";
  const auto lib = tockchar::liberty::read_liberty_file(v.library);
  const auto* ours = lib.child("cell", cell.name);
  if (!ours) throw std::runtime_error(v.library + " has no cell " + cell.name);
  const auto pc = ref::find_corner(ref::read_corner_file(ts::corner_file_path()), corner);
  const std::string kit_path = ts::kit_table_at(pc);
  if (kit_path.empty()) throw std::runtime_error("the kit has no Liberty at " + corner);
  const auto kit = tockchar::liberty::read_liberty_file(kit_path);
  const auto* twin = kit.child("cell", cell.twin);
  if (!twin) throw std::runtime_error(kit_path + " has no cell " + cell.twin);
  v.kit = tockchar::check::kit_median(*ours, *twin, tockchar::check::netlist_class_limit(cell.netlist_class),
                                      cell.name + " at " + corner + " (the copy's)", cell.netlist_class);
  std::cout << tockchar::check::kit_median_report(v.kit, "kit median of the copy's library: " + cell.name + " at " + corner);

  const std::string netlist = reference_netlist(cell);
  std::cout << "  the reference simulates " << netlist << (netlist == cell.netlist ? "" : " (the same text as " + cell.netlist + ")")
            << "\n";
  const auto w = sg::written_flop(lib, *ours, cell.name, pc,
                                  ts::pdk_root() + "/" + pc.kit + "/libs.ref/sky130_fd_sc_hd/lib/" + header_of(corners) + ".lib",
                                  netlist);
  if (clock_to_q) {
    v.clock_to_q = sg::clock_to_q_comparisons(w, sg::clock_to_q_points(w));
    sg::judge(v.clock_to_q);
  }
  if (constraints) {
    const auto run = sg::constraint_comparisons(w, fault_constraint_picks(), twin_degrade_pct(*twin, kit_path + " " + cell.twin));
    std::cout << "  the reference's constraints: " << run.results.size() << " searches, " << run.probes << " probes, criterion "
              << run.degrade_pct << " %\n";
    v.constraints = run.comparisons;
    sg::judge(v.constraints);
  }

  return v;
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
  EXPECT_EQ(n, 13);
}

// 1/2 C_L V^2 left in the output pin's arc energy (src/arcs/internal_power.cpp).
// At tt 25 C, where the kit has a table, the run's own kit-median judgement
// finds rise_power and fall_power past 25 %: it is this tree's
// check::kit_median (the copy's tockchar is this tree's build relinked with the
// patched internal_power.o alone), against the kit's twin. It lists both in
// misses.txt and leaves the output pins' power out of the cell's library at
// every corner of that run, so this tree's kit-median gate finds the classes
// absent from the written library. The unseen-point power gate judges the
// tables of a second run at a tt corner where the kit has no table (nothing
// is left out there): the reference's arc_power against them. One cell, the
// first with no input that a side state holds (E_pin = 0: the arc energy is
// E - 1/2 C_L V^2 alone).
TEST(Faults, HalfCv2NotSubtractedIsCaught) {
  const std::string fault = "half_cv2_not_subtracted";
  const auto cell = cells_where("no input that a side state holds", [](const ref::Cell& c) {
                      for (const auto& in : ref::input_pins(c))
                        if (ref::input_pin_side_state(c, in)) return false;
                      return true;
                    }).front();
  const std::string at_kit = corner_lines({{"tt", 25}}), hot = corner_lines({{"tt", 125}});
  const std::string kit_corner = corner_named(25, "tt"), hot_corner = corner_named(125, "tt");
  const std::string copy = patched_copy(fault);
  const std::string tockchar = copy_binary(copy, fault);
  const std::string out_kit = run_copy(copy, tockchar, at_kit, cell_lines({cell}), "lib_kit");
  const std::string out_hot = run_copy(copy, tockchar, hot, cell_lines({cell}), "lib_hot");

  std::cout << "fault " << fault << " (" << cell.name << "):\n";
  // The kit median at tt 25 C.
  const auto rise = listed_miss(out_kit, cell.name, kit_corner, "rise_power");
  const auto fall = listed_miss(out_kit, cell.name, kit_corner, "fall_power");
  for (const auto& [cls, m] : {std::pair{"rise_power", rise}, std::pair{"fall_power", fall}})
    if (m) std::cout << "  caught by the kit-median gate at " << kit_corner << ": " << cls << " median " << *m * 100 << "% > 25%\n";
  ASSERT_TRUE(rise && fall) << "misses.txt lists no rise_power or fall_power miss at " << kit_corner;
  EXPECT_GT(*rise, 0.25);
  EXPECT_GT(*fall, 0.25);
  const std::string kit_lib = written_library(out_kit, cell.name, kit_corner);
  const auto written = tockchar::liberty::read_liberty_file(kit_lib);
  EXPECT_TRUE(ts::output_power_groups(written, cell.name).empty()) << kit_lib << " still holds output power";
  const auto kit = tockchar::liberty::read_liberty_file(ts::kit_hd_liberty_path());
  const auto km = tockchar::check::kit_median(*written.child("cell", cell.name), *kit.child("cell", cell.twin), 0.25, kit_lib);
  EXPECT_FALSE(km.of("rise_power").present);
  EXPECT_FALSE(km.of("fall_power").present);

  // The unseen-point power gate at the tt corner without a kit table.
  const ts::BuiltPair pair{cell, ref::find_corner(ref::read_corner_file(ts::corner_file_path()), hot_corner), "", "", ""};
  const std::string hot_lib = written_library(out_hot, cell.name, hot_corner);
  const auto lib = tockchar::liberty::read_liberty_file(hot_lib);
  const double unit = ts::energy_unit_joules(lib);
  const auto arcs = ts::library_arcs(lib, cell.name);
  const auto groups = ts::output_power_groups(lib, cell.name);
  ASSERT_FALSE(groups.empty()) << hot_lib << " holds no output power";
  for (const auto& g : groups) {
    const auto pts = ts::unseen_grid_points(g.rise.index_1, g.rise.index_2);
    const auto r = ts::reference_output_power(pair, arcs, g.output, g.related_pin, pts);
    std::vector<tockchar::check::UnseenPoint> points;
    for (size_t k = 0; k < pts.size(); ++k) {
      // The reference's energies are in pJ.
      points.push_back({"rise_power", pts[k].slew, pts[k].load, r[k].rise_power * 1e-12 / unit,
                        ts::bilinear_at(g.rise, pts[k].slew, pts[k].load)});
      points.push_back({"fall_power", pts[k].slew, pts[k].load, r[k].fall_power * 1e-12 / unit,
                        ts::bilinear_at(g.fall, pts[k].slew, pts[k].load)});
    }
    const auto v = tockchar::check::judge_unseen_power(points, unit);
    for (const auto& c : v.classes)
      std::cout << "  " << (c.pass ? "passes" : "caught by") << " the unseen-point power gate, " << cell.name << " at " << hot_corner
                << ": " << g.related_pin << " -> " << g.output << " " << c.table << " off by " << c.worst_error * unit / 1e-15
                << " fJ against a bound of " << c.worst_bound * unit / 1e-15 << " fJ (largest error " << c.largest_error * unit / 1e-15
                << " fJ)\n";
    for (const auto& c : v.classes) EXPECT_FALSE(c.pass) << g.related_pin << " -> " << g.output << " " << c.table;
  }
  fs::remove_all(copy);
}

// An input with two timing groups (mux2's S) with each group's label on the
// other group's side state and edges (src/arcs/truth_table.cpp arcs_of): the
// runs are the ones the tree makes, only the labels move. Judged at tt 25 C
// on the cells with such an input, from the library the copy wrote (or the
// one it wrote beside, in left_out/, when the run left the cell out): the
// unseen-point gate on each such group, the reference at the side state the
// group's declared sense gives against OpenSTA's values of that group; and
// the kit median of cell_rise and cell_fall, printed (measured within 25 %:
// not the catch).
TEST(Faults, SideStatesOfTwoTimingGroupsSwappedAreCaught) {
  const std::string fault = "mux2_s_side_states_swapped";
  const auto cells = cells_where("an input with two timing groups", has_an_input_with_two_groups);
  const std::string corners = corner_lines({{"tt", 25}}), corner = corner_named(25, "tt");
  const std::string copy = patched_copy(fault);
  const std::string out = build_and_run(copy, fault, corners, cell_lines(cells));
  const auto kit = tockchar::liberty::read_liberty_file(ts::kit_hd_liberty_path());
  const auto all_corners = ref::read_corner_file(ts::corner_file_path());
  std::cout << "fault " << fault << ":\n";
  std::vector<tockchar::check::UnseenCase> cases;
  for (const auto& cell : cells) {
    const std::string path = written_library(out, cell.name, corner);
    const auto lib = tockchar::liberty::read_liberty_file(path);
    const auto km = tockchar::check::kit_median(*lib.child("cell", cell.name), *kit.child("cell", cell.twin), 0.25, path);
    for (const char* cls : {"cell_rise", "cell_fall"})
      std::cout << "  kit median at " << corner << ", " << cell.name << " " << cls << ": " << km.of(cls).median * 100 << "% ("
                << (km.of(cls).pass ? "within" : "past") << " 25%)\n";
    const ts::BuiltPair pair{cell, ref::find_corner(all_corners, corner), "", path, ""};
    const auto arcs = ts::library_arcs(lib, cell.name);
    for (const auto& a : arcs) {
      size_t same_pins = 0;
      for (const auto& b : arcs) same_pins += (b.input == a.input && b.output == a.output) ? 1 : 0;
      if (same_pins == 2) cases.push_back(group_case(pair, path, a));
    }
  }
  ASSERT_FALSE(cases.empty()) << "no pin pair with two timing groups in the written libraries";
  const auto s = tockchar::check::judge_unseen_cases(cases, 1e-9);
  for (size_t k = 0; k < cases.size(); ++k) {
    for (const auto& c : s.verdicts[k].classes)
      if (!c.pass)
        std::cout << "  caught by the unseen-point gate, " << cases[k].name << ": " << c.table << " off by " << c.worst_error * 1000
                  << " ps against a bound of " << c.worst_bound * 1000 << " ps\n";
    EXPECT_FALSE(s.verdicts[k].passed) << cases[k].name;
  }
  fs::remove_all(copy);
}

// The series nfets of a stack swapped in a netlist (cells/nand2.spice: B's
// nfet next to Y, A's next to VGND). The devices, their sizes and the nets
// are the same, so netgen matches the netlists, but their gate pins land on
// the other's place in the twin's layout: caught by the twin gate (netgen's
// final verdict "Top level cell failed pin matching.", A and B each a pin
// mismatch). The run itself stops on it (tockchar run runs the twin gate for
// every cell before anything is written); the test runs the gate on the
// copy's netlist of each cell whose netlist the patch changes.
TEST(Faults, SeriesDevicesSwappedInTheNetlistAreCaught) {
  const std::string fault = "nand2_series_swapped";
  const auto changed = changed_files(ts::read_text(std::string(TOCKCHAR_SOURCE_DIR) + "/tests/faults/" + fault + ".patch"));
  auto netlist_of = [&](const ref::Cell& c) -> std::string {
    for (const auto& f : changed)
      if (fs::weakly_canonical(std::string(TOCKCHAR_SOURCE_DIR) + "/" + f) == fs::weakly_canonical(c.netlist)) return f;
    return "";
  };
  const auto cells = cells_where("a netlist the patch changes", [&](const ref::Cell& c) { return !netlist_of(c).empty(); });
  const std::string copy = patched_copy(fault);
  std::cout << "fault " << fault << ":\n";
  for (const auto& cell : cells) {
    const std::string dir = ts::fresh_temp_dir("fault_twin");
    auto r = tockchar::check::run_twin_gate(cell.twin, copy + "/" + netlist_of(cell), cell.name, dir);
    std::string verdict = "(none)", mismatches;
    std::istringstream in(r.report);
    for (std::string line; std::getline(in, line);) {
      if (line.find("Final result:") != std::string::npos || line.find("failed pin matching") != std::string::npos) verdict = line;
      if (line.find("**Mismatch**") != std::string::npos) mismatches += "\n    " + line;
    }
    std::cout << "  caught by the twin gate (" << cell.name << " against " << cell.twin << "): " << verdict << mismatches << "\n";
    EXPECT_FALSE(r.passed) << cell.name;
    EXPECT_FALSE(r.circuits_match_uniquely) << cell.name;
    fs::remove_all(dir);
  }
  fs::remove_all(copy);
}

// ---- the flip-flop's faults: the flop of the cell list, at tt 25 C ----

// setup_rising and hold_rising swapped in the Liberty writer
// (src/liberty/library_builder.cpp). No deck runs again (the copy's decks are
// this tree's, in the shared cache). Caught by the kit median of both
// classes and by the sequential reference at every table.
TEST(Faults, SetupAndHoldSwappedInTheWriterAreCaught) {
  const auto v = judged_flop_fault("setup_hold_swapped", false, true);
  say_flop_catches(v, {"setup_rising", "hold_rising"}, v.constraints, kConstraintTables);
  for (const char* cls : {"setup_rising", "hold_rising"}) {
    ASSERT_TRUE(v.kit.of(cls).present) << cls;
    EXPECT_FALSE(v.kit.of(cls).pass) << cls << " median " << v.kit.of(cls).median;
  }
  for (const auto& t : kConstraintTables)
    EXPECT_FALSE(missing(v.constraints, t).empty()) << "the sequential reference does not catch it on " << t;
}

// rise_constraint and fall_constraint swapped in the Liberty writer (both
// setup_rising and hold_rising). No deck runs again. Caught as the swap of
// setup and hold.
TEST(Faults, RiseAndFallConstraintSwappedInTheWriterAreCaught) {
  const auto v = judged_flop_fault("rise_fall_constraint_swapped", false, true);
  say_flop_catches(v, {"setup_rising", "hold_rising"}, v.constraints, kConstraintTables);
  for (const char* cls : {"setup_rising", "hold_rising"}) {
    ASSERT_TRUE(v.kit.of(cls).present) << cls;
    EXPECT_FALSE(v.kit.of(cls).pass) << cls << " median " << v.kit.of(cls).median;
  }
  for (const auto& t : kConstraintTables)
    EXPECT_FALSE(missing(v.constraints, t).empty()) << "the sequential reference does not catch it on " << t;
}

// The CLK->Q sweep measures each delay from the clock's falling edge
// (src/arcs/sequential.cpp): the copy runs its CLK->Q sweep again. Caught by
// the sequential reference's CLK->Q at the gate's points (cell_rise and
// cell_fall) and by the kit median of cell_rise and cell_fall.
TEST(Faults, ClockToQFromTheFallingEdgeIsCaught) {
  const auto v = judged_flop_fault("clock_to_q_from_falling_edge", true, false);
  say_flop_catches(v, {"cell_rise", "cell_fall"}, v.clock_to_q, {"cell_rise", "cell_fall"});
  for (const char* t : {"cell_rise", "cell_fall"}) {
    EXPECT_FALSE(missing(v.clock_to_q, t).empty()) << "the sequential reference does not catch it on " << t;
    ASSERT_TRUE(v.kit.of(t).present) << t;
    EXPECT_FALSE(v.kit.of(t).pass) << t << " median " << v.kit.of(t).median;
  }
}

// The twin's violation_delay_degrade_pct read as a fraction
// (src/arcs/sequential.cpp): the product's constraint criterion is 100 times
// looser, and the copy runs every constraint search again (one corner).
// Caught by the sequential reference's own bisection with the twin's
// criterion at off-grid points: on extracted dff at tt 25 C (a dev run of
// the copy) setup_rising was 14 to 58 ps low at every point, rise and fall,
// and hold_rising fall_constraint 56 and 103 ps low; hold_rising
// rise_constraint moved 8 ps at one point and 2.9 ps at the other, so it is
// printed, not required.
// Not run by CI (gtest's DISABLED_ prefix; it stands on UNMET.md): the copy's
// constraint searches at tt_025C_1v80 alone take about 12 minutes on 2 cores,
// which CI's 60 minutes do not hold beside the rest. Run it with
// ./tockchar_unit_tests --gtest_also_run_disabled_tests
// --gtest_filter=Faults.DISABLED_DegradePercentReadAsAFractionIsCaught
TEST(Faults, DISABLED_DegradePercentReadAsAFractionIsCaught) {
  const auto v = judged_flop_fault("degrade_pct_as_fraction", false, true);
  say_flop_catches(v, {"setup_rising", "hold_rising"}, v.constraints, kConstraintTables);
  for (const char* t : {"setup_rising rise_constraint", "setup_rising fall_constraint", "hold_rising fall_constraint"})
    EXPECT_FALSE(missing(v.constraints, t).empty()) << "the sequential reference does not catch it on " << t;
}
