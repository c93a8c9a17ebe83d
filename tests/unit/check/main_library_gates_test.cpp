// Gates a and b on every library the run built: OpenSTA reads each per-cell
// library and each corner's merged library with no warning, and Yosys maps a
// design of each cell's own function onto its library and reports the cell's
// area (the twin's LEF size). On each corner's merged library, OpenSTA times
// a path through one instance of every cell, and Yosys maps a comparator
// (plus one instance of each cell ABC does not choose) at the sum of the
// twins' LEF areas. The header each library writes is compared
// with the specification's values: the header Liberty's units, thresholds,
// slew derate and templates, the corner file's operating conditions and
// voltage_map, the twin's max_transition and max_capacitance.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <regex>
#include <stdexcept>
#include <utility>
#include <vector>
#include <set>
#include <sstream>

#include "check/sta_gate.h"
#include "check/yosys_gate.h"
#include "liberty/reader.h"
#include "support/built_set.h"

namespace fs = std::filesystem;
namespace ts = tockchar::testing_support;
using tockchar::liberty::Group;

namespace {

// The twin's area from the kit's LEF, read by the test: SIZE w BY h of its MACRO.
double lef_area(const std::string& twin) {
  std::ifstream in(ts::pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef");
  std::string line;
  bool inside = false;
  while (std::getline(in, line)) {
    std::istringstream ls(line);
    std::vector<std::string> w;
    for (std::string t; ls >> t;) w.push_back(t);
    if (w.size() >= 2 && w[0] == "MACRO") inside = w[1] == twin;
    if (inside && w.size() >= 4 && w[0] == "SIZE") return std::stod(w[1]) * std::stod(w[3]);
  }
  throw std::runtime_error("no SIZE for " + twin);
}

// A Verilog module whose one output is the cell's function of its inputs
// (Liberty's !, &, |, ^ and parentheses, which are Verilog's ~, &, |, ^).
// Refuses a flop (an ff token): its output function names its state.
std::string function_module(const ts::reference::Cell& cell, const Group& lib) {
  if (cell.ff) throw std::runtime_error("function_module: " + cell.name + " is a flop (an ff token)");
  const Group* c = lib.child("cell", cell.name);
  std::set<std::string> inputs;
  for (const Group* p : c->children_of("pin"))
    if (p->simple("direction") == std::string("input")) inputs.insert(p->args.at(0));
  std::string ports, body;
  for (const auto& in : inputs) ports += "input " + in + ", ";
  for (size_t k = 0; k < cell.outputs.size(); ++k) {
    std::string expr = cell.outputs[k].second;
    for (auto& ch : expr)
      if (ch == '!') ch = '~';
    ports += "output " + cell.outputs[k].first + (k + 1 < cell.outputs.size() ? ", " : "");
    body += "  assign " + cell.outputs[k].first + " = " + expr + ";\n";
  }
  return "module cell_function(" + ports + ");\n" + body + "endmodule\n";
}

// ---- the merged libraries, for the path and design gates ----

// One corner of the sample whose run wrote at least one per-cell library:
// make's merged library there and the cells it merged (the written ones).
struct MergedCorner {
  std::string corner, library;
  std::vector<ts::reference::Cell> cells;
};

std::vector<MergedCorner> merged_corners() {
  std::map<std::string, MergedCorner> by_corner;
  for (const auto& pair : ts::built_pairs()) {
    if (!fs::exists(pair.library)) continue;
    auto& m = by_corner[pair.corner.name];
    m.corner = pair.corner.name;
    m.library = ts::out_lib_dir() + "/../tockchar_sky130A_" + pair.corner.name + ".lib";
    m.cells.push_back(pair.cell);
  }
  std::vector<MergedCorner> out;
  for (auto& [name, m] : by_corner) out.push_back(m);
  return out;
}

// The merged cells without an ff token: the ones the path gate chains and
// the design gate's comparator uses; a flop is the counter gates' (below).
std::vector<ts::reference::Cell> combinational_of(const MergedCorner& m) {
  std::vector<ts::reference::Cell> out;
  for (const auto& c : m.cells)
    if (!c.ff) out.push_back(c);
  return out;
}

std::vector<std::string> names_of(const MergedCorner& m) {
  std::vector<std::string> out;
  for (const auto& c : m.cells) out.push_back(c.name);
  return out;
}

// Each merged cell's expected area: its twin's LEF SIZE.
std::map<std::string, double> twin_areas(const MergedCorner& m) {
  std::map<std::string, double> out;
  for (const auto& c : m.cells) out[c.name] = lef_area(c.twin);
  return out;
}

// The cell names of a Liberty file, in file order, by the test's own scan of
// its `cell (...)` group heads.
std::vector<std::string> liberty_cell_names(const std::string& text) {
  static const std::regex head(R"re(\bcell\s*\(\s*"?([A-Za-z_][A-Za-z0-9_]*)"?\s*\)\s*\{)re");
  std::vector<std::string> out;
  for (auto it = std::sregex_iterator(text.begin(), text.end(), head); it != std::sregex_iterator(); ++it)
    out.push_back((*it)[1]);
  return out;
}

// [begin, end) of the group of `cell` in a Liberty text: from its head to its
// closing brace (braces inside "..." skipped).
std::pair<size_t, size_t> cell_span(const std::string& text, const std::string& cell) {
  const std::regex head("\\bcell\\s*\\(\\s*\"?" + cell + "\"?\\s*\\)\\s*\\{");
  std::smatch m;
  if (!std::regex_search(text, m, head)) throw std::runtime_error("no cell " + cell);
  const size_t begin = static_cast<size_t>(m.position(0));
  size_t i = begin + static_cast<size_t>(m.length(0));
  int depth = 1;
  bool quoted = false;
  for (; i < text.size() && depth > 0; ++i) {
    if (text[i] == '"') quoted = !quoted;
    else if (!quoted && text[i] == '{') ++depth;
    else if (!quoted && text[i] == '}') --depth;
  }
  if (depth != 0) throw std::runtime_error("cell " + cell + " is not closed");
  return {begin, i};
}

// True when a message names `cell` as a cell.
bool names_cell(const std::vector<std::string>& errors, const std::string& cell) {
  for (const auto& e : errors)
    if (e.find("cell " + cell + " ") != std::string::npos || e.find("cell " + cell + ":") != std::string::npos ||
        e.find("t:" + cell) != std::string::npos)
      return true;
  return false;
}

const char* const kComparator = "tests/cases/yosys/compare_max4.v";
const char* const kComparatorTop = "compare_max4";

// The design the gate maps onto a merged library: the comparator with a mux
// stage when the library can build any logic (an inverter and a two-input
// NAND or NOR among its cells, judged from the cell list's functions with the
// reference's own evaluator), else a module of its first cell's own function
// (CI's sample writes a subset of the cells at most corners: inverters alone,
// or one nand2). Either way the gate instantiates by name every cell the
// mapping left unused, so the design uses every cell of the library.
struct Design {
  std::string rtl, top;
};
Design design_for(const MergedCorner& m, const ts::TempDir& dir) {
  bool inverter = false, nand_or_nor = false;
  const auto cells = combinational_of(m);  // a flop's function names its state
  for (const auto& c : cells)
    for (const auto& [out, f] : c.outputs) {
      const auto ins = ts::reference::input_pins(c);
      if (ins.size() == 1) {
        inverter = inverter || (ts::reference::evaluate_function(f, {{ins[0], false}}) &&
                                !ts::reference::evaluate_function(f, {{ins[0], true}}));
      } else if (ins.size() == 2) {
        bool nand = true, nor = true;
        for (int a = 0; a < 2; ++a)
          for (int b = 0; b < 2; ++b) {
            const bool y = ts::reference::evaluate_function(f, {{ins[0], a != 0}, {ins[1], b != 0}});
            nand = nand && y == !(a && b);
            nor = nor && y == !(a || b);
          }
        nand_or_nor = nand_or_nor || nand || nor;
      }
    }
  if (inverter && nand_or_nor) return {ts::repo_path(kComparator), kComparatorTop};
  if (cells.empty()) throw std::runtime_error(m.library + ": no cell without an ff token");
  const auto lib = tockchar::liberty::read_liberty_file(m.library);
  ts::write_text(dir.file("cell_function.v"), function_module(cells.front(), lib));
  return {dir.file("cell_function.v"), "cell_function"};
}

}  // namespace

TEST(MainLibrary, OpenStaReadsEveryBuiltLibraryWithoutWarning) {
  for (const auto& pair : ts::built_pairs()) {
    if (!fs::exists(pair.library)) {
      EXPECT_TRUE(ts::cell_left_out(pair.cell.name, pair.corner.name)) << pair.library << " is missing and not a listed miss";
      continue;
    }
    ts::TempDir dir("main_sta");
    auto r = tockchar::check::run_sta_read_gate(pair.library, dir.path().string());
    EXPECT_TRUE(r.passed) << pair.library << "\n" << r.log;
    EXPECT_EQ(r.status, 0);
    EXPECT_TRUE(r.warnings.empty());
  }
}

TEST(MainLibrary, OpenStaReadsEveryCornersMergedLibraryWithoutWarning) {
  std::set<std::string> corners;
  for (const auto& pair : ts::built_pairs())
    if (fs::exists(pair.library)) corners.insert(pair.corner.name);
  ASSERT_FALSE(corners.empty());
  for (const auto& c : corners) {
    const std::string merged = ts::out_lib_dir() + "/../tockchar_sky130A_" + c + ".lib";
    ASSERT_TRUE(fs::exists(merged)) << "make's merged library is missing: " << merged;
    ts::TempDir dir("merged_sta");
    auto r = tockchar::check::run_sta_read_gate(merged, dir.path().string());
    EXPECT_TRUE(r.passed) << merged << "\n" << r.log;
  }
}

// A flop (an ff token) has no function of its inputs to map: it is left out,
// said on stdout, and the counter gates (below) map it.
TEST(MainLibrary, YosysMapsEachCellsFunctionOntoItAndReportsItsArea) {
  int judged = 0;
  for (const auto& pair : ts::combinational_pairs("yosys cell gate")) {
    if (!fs::exists(pair.library)) continue;
    ts::TempDir dir("main_yosys");
    const auto lib = tockchar::liberty::read_liberty_file(pair.library);
    ts::write_text(dir.file("cell_function.v"), function_module(pair.cell, lib));
    auto r = tockchar::check::run_yosys_gate(pair.library, dir.file("cell_function.v"), "cell_function",
                                             dir.file("run"));
    EXPECT_TRUE(r.passed) << pair.library << "\n" << r.log;
    EXPECT_NEAR(r.area, lef_area(pair.cell.twin), 1e-4) << pair.library;
    ++judged;
  }
  EXPECT_GT(judged, 0) << "no written library of a combinational cell to map onto";
}

// Over corners: of the built libraries, copied, one is changed so that
// OpenSTA warns (a table template the library never defines) or errs (the
// file cut short); the gate fails that one alone, and passes the rest. Yosys
// fails the cut one alone.
TEST(MainLibrary, OneLibraryOfTheCornersFailingAloneFailsTheGateAndIsNamed) {
  // Combinational cells' libraries (the Yosys part maps the cell's function;
  // a flop has none).
  std::vector<std::string> libs;
  for (const auto& pair : ts::combinational_pairs("corners failing alone"))
    if (fs::exists(pair.library)) libs.push_back(pair.library);
  ASSERT_GE(libs.size(), 2u);
  const size_t bad = libs.size() / 2;
  struct Plant {
    std::string what;
    std::function<std::string(const std::string&)> change;
  };
  const std::vector<Plant> plants{
      {"warning", [](const std::string& t) { return ts::replace_once(t, "cell_fall (\"", "cell_fall (\"tockchar_undefined_"); }},
      {"error", [](const std::string& t) { return t.substr(0, t.size() / 2); }},
  };
  for (const auto& plant : plants) {
    ts::TempDir dir("sta_corners");
    std::vector<std::string> failed;
    for (size_t k = 0; k < libs.size(); ++k) {
      const std::string copy = dir.file(fs::path(libs[k]).filename().string());
      const std::string text = ts::read_text(libs[k]);
      ts::write_text(copy, k == bad ? plant.change(text) : text);
      auto r = tockchar::check::run_sta_read_gate(copy, dir.file("run" + std::to_string(k)));
      if (!r.passed) failed.push_back(copy);
      if (k == bad) {
        EXPECT_FALSE(plant.what == "warning" ? r.warnings.empty() : r.errors.empty()) << plant.what << "\n" << r.log;
      }
    }
    ASSERT_EQ(failed.size(), 1u) << plant.what;
    EXPECT_EQ(fs::path(failed[0]).filename(), fs::path(libs[bad]).filename()) << plant.what;
  }
  // Yosys: the cut library fails, its neighbour passes.
  ts::TempDir dir("yosys_corners");
  const auto cells = ts::combinational_pairs("corners failing alone");
  std::string module;
  for (const auto& pair : cells)
    if (pair.library == libs[bad])
      module = function_module(pair.cell, tockchar::liberty::read_liberty_file(pair.library));
  ASSERT_FALSE(module.empty());
  ts::write_text(dir.file("cell_function.v"), module);
  ts::write_text(dir.file("cut.lib"), ts::read_text(libs[bad]).substr(0, ts::read_text(libs[bad]).size() / 2));
  bool cut_failed = true;
  try {
    cut_failed = !tockchar::check::run_yosys_gate(dir.file("cut.lib"), dir.file("cell_function.v"), "cell_function", dir.file("a")).passed;
  } catch (const tockchar::check::CheckError&) {
    cut_failed = true;  // a log it cannot judge is never a pass
  }
  EXPECT_TRUE(cut_failed);
  EXPECT_TRUE(tockchar::check::run_yosys_gate(libs[bad], dir.file("cell_function.v"), "cell_function", dir.file("b")).passed);
}

TEST(MainLibrary, EveryLibraryIsUnderFiftyKilobytes) {
  for (const auto& pair : ts::built_pairs())
    if (fs::exists(pair.library)) {
      EXPECT_LT(fs::file_size(pair.library), 50u * 1024u) << pair.library;
    }
}

// ---- the header, against the specification's values ----

TEST(MainLibrary, EveryHeaderIsTheHeaderLibertysTheCornersAndTheTwins) {
  for (const auto& pair : ts::built_pairs()) {
    if (!fs::exists(pair.library)) continue;
    const auto ours = tockchar::liberty::read_liberty_file(pair.library);
    const auto head = tockchar::liberty::read_liberty_file(ts::pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/" +
                                                           pair.header + ".lib");
    const std::string where = pair.library;
    // Units, thresholds, slew derate: as the header Liberty writes them.
    for (const char* a : {"time_unit", "voltage_unit", "leakage_power_unit", "current_unit", "pulling_resistance_unit",
                          "delay_model"})
      EXPECT_EQ(ours.simple(a), head.simple(a)) << where << " " << a;
    for (const char* a : {"input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                          "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                          "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
                          "nom_process", "default_max_transition"}) {
      ASSERT_TRUE(ours.number(a) && head.number(a)) << where << " " << a;
      EXPECT_DOUBLE_EQ(*ours.number(a), *head.number(a)) << where << " " << a;
    }
    const auto* cap_ours = ours.attribute("capacitive_load_unit");
    const auto* cap_head = head.attribute("capacitive_load_unit");
    ASSERT_TRUE(cap_ours && cap_head);
    EXPECT_DOUBLE_EQ(std::stod(cap_ours->values.at(0).text), std::stod(cap_head->values.at(0).text));
    EXPECT_EQ(cap_ours->values.at(1).text, cap_head->values.at(1).text);
    // Templates: each one written is the header Liberty's, index for index.
    for (const Group* t : ours.children_of("lu_table_template")) {
      const Group* h = head.child("lu_table_template", t->args.at(0));
      ASSERT_TRUE(h) << where << " " << t->args.at(0);
      for (const char* a : {"variable_1", "variable_2"}) EXPECT_EQ(t->simple(a), h->simple(a));
      // A one-axis template (constraint_3_0_1) has no index_2: neither may.
      for (const char* a : {"index_1", "index_2"}) {
        ASSERT_EQ(t->attribute(a) != nullptr, h->attribute(a) != nullptr) << where << " " << t->args.at(0) << " " << a;
        if (!t->attribute(a)) continue;
        EXPECT_EQ(tockchar::liberty::parse_number_list(t->attribute(a)->values.at(0).text),
                  tockchar::liberty::parse_number_list(h->attribute(a)->values.at(0).text));
      }
    }
    // Operating conditions and voltage_map: the corner file's.
    EXPECT_DOUBLE_EQ(*ours.number("nom_voltage"), pair.corner.voltage) << where;
    EXPECT_DOUBLE_EQ(*ours.number("nom_temperature"), pair.corner.temperature) << where;
    EXPECT_EQ(ours.simple("default_operating_conditions"), pair.corner.name) << where;
    const Group* oc = ours.child("operating_conditions", pair.corner.name);
    ASSERT_TRUE(oc) << where;
    EXPECT_DOUBLE_EQ(*oc->number("voltage"), pair.corner.voltage);
    EXPECT_DOUBLE_EQ(*oc->number("temperature"), pair.corner.temperature);
    int maps = 0;
    for (const auto& a : ours.attributes) {
      if (a.name != "voltage_map") continue;
      ++maps;
      const bool power = a.values.at(0).text == "VPWR" || a.values.at(0).text == "VPB";
      EXPECT_DOUBLE_EQ(std::stod(a.values.at(1).text), power ? pair.corner.voltage : 0.0) << where << " " << a.values.at(0).text;
    }
    EXPECT_EQ(maps, 4) << where;
    // Limits: the twin's in the header Liberty.
    const Group* cell = ours.child("cell", pair.cell.name);
    const Group* twin = head.child("cell", pair.cell.twin);
    ASSERT_TRUE(cell && twin) << where;
    for (const Group* pin : cell->children_of("pin")) {
      const Group* tp = twin->child("pin", pin->args.at(0));
      ASSERT_TRUE(tp) << where << " pin " << pin->args.at(0);
      for (const char* a : {"max_transition", "max_capacitance"}) {
        EXPECT_EQ(pin->number(a).has_value(), tp->number(a).has_value()) << where << " " << a;
        if (pin->number(a) && tp->number(a)) {
          EXPECT_DOUBLE_EQ(*pin->number(a), *tp->number(a)) << where << " " << a;
        }
      }
    }
  }
}

TEST(MainLibrary, TheSampleHoldsEveryCellAndEveryCorner) {
  std::set<std::string> cells, corners;
  for (const auto& pair : ts::built_pairs()) {
    cells.insert(pair.cell.name);
    corners.insert(pair.corner.name);
  }
  for (const auto& c : ts::reference::read_cell_list(ts::cell_list_path())) EXPECT_TRUE(cells.count(c.name)) << c.name;
  for (const auto& c : ts::reference::read_corner_file(ts::corner_file_path())) EXPECT_TRUE(corners.count(c.name)) << c.name;
}

// ---- the path and design gates on every corner's merged library ----

TEST(MainLibrary, OpenStaTimesAPathThroughEveryCellOfEveryCornersMergedLibrary) {
  const auto corners = merged_corners();
  ASSERT_FALSE(corners.empty());
  for (const auto& m : corners) {
    ASSERT_TRUE(fs::exists(m.library)) << "make's merged library is missing: " << m.library;
    // The merged library holds exactly the cells written at this corner.
    auto in_lib = liberty_cell_names(ts::read_text(m.library));
    auto want = names_of(m);
    std::sort(in_lib.begin(), in_lib.end());
    std::sort(want.begin(), want.end());
    EXPECT_EQ(in_lib, want) << m.library;
    ts::TempDir dir("merged_sta_path");
    const auto r = tockchar::check::run_sta_path_gate(m.library, names_of(m), dir.file("run"));
    EXPECT_TRUE(r.passed) << m.library << "\n" << (r.errors.empty() ? "" : r.errors.front()) << "\n" << r.log;
    EXPECT_GT(r.arrival_rise, 0.0) << m.library;
    EXPECT_GT(r.arrival_fall, 0.0) << m.library;
    EXPECT_TRUE(r.warnings.empty()) << m.library;
    // Every merged cell without an ff token is an instance on the reported
    // path; a flop (an ff token) is not: the chain leaves it to the counter
    // gates. The flop is found by the cell list's token, not by its name.
    const auto chained = combinational_of(m);
    EXPECT_FALSE(chained.empty()) << m.library << ": no combinational cell to chain";
    for (const auto& c : m.cells) {
      const auto first = r.log.find(" (" + c.name + ")");
      if (c.ff) {
        EXPECT_EQ(first, std::string::npos) << m.library << ": the flop " << c.name << " is on the path";
      } else {
        EXPECT_NE(first, std::string::npos) << m.library << " " << c.name;
      }
    }
  }
}

TEST(MainLibrary, YosysMapsAComparatorOntoEveryCornersMergedLibraryAtItsTwinsLefArea) {
  const auto corners = merged_corners();
  ASSERT_FALSE(corners.empty());
  for (const auto& m : corners) {
    ASSERT_TRUE(fs::exists(m.library)) << "make's merged library is missing: " << m.library;
    ts::TempDir dir("merged_yosys_design");
    const auto areas = twin_areas(m);
    const Design d = design_for(m, dir);
    const auto r = tockchar::check::run_yosys_design_gate(m.library, d.rtl, d.top, areas, dir.file("run"));
    EXPECT_TRUE(r.passed) << m.library << "\n" << (r.errors.empty() ? "" : r.errors.front()) << "\n" << r.log;
    if (!r.passed) continue;
    // The test's own sum: every merged cell without an ff token at least
    // once, at its twin's area; a flop (the counter gates') not at all.
    double sum = 0.0;
    for (const auto& c : m.cells) {
      const int n = r.counts.count(c.name) ? r.counts.at(c.name) : 0;
      if (c.ff) {
        EXPECT_EQ(n, 0) << m.library << ": the flop " << c.name << " is in the comparator";
      } else {
        EXPECT_GE(n, 1) << m.library << " " << c.name;
      }
      sum += n * areas.at(c.name);
    }
    for (const auto& [type, n] : r.counts) EXPECT_TRUE(areas.count(type)) << m.library << " " << type;
    EXPECT_NEAR(r.area, sum, 1e-5) << m.library;
    EXPECT_FALSE(r.mapped.empty()) << m.library << ": ABC mapped nothing";
  }
}

// A copy of one merged library with one cell broken three ways (its area
// doubled, its timing_sense flipped against its function, the cell removed):
// each gate that can see the fault fails naming that cell and no other, and
// the unmodified copy passes both. The cell is the middle one of the
// library's own cell groups without an ff token in the cell list (a flop is
// the counter gates').
TEST(MainLibrary, OneBrokenCellOfAMergedLibraryFailsTheGatesNamingIt) {
  const auto corners = merged_corners();
  ASSERT_FALSE(corners.empty());
  // The corner whose merged library holds the most cells (the first of them).
  size_t most = 0;
  for (size_t k = 1; k < corners.size(); ++k)
    if (corners[k].cells.size() > corners[most].cells.size()) most = k;
  const MergedCorner& m = corners[most];
  ASSERT_GE(m.cells.size(), 3u) << "no merged library holds three cells";
  ASSERT_TRUE(fs::exists(m.library)) << m.library;
  const std::string text = ts::read_text(m.library);
  const auto cells = liberty_cell_names(text);
  std::vector<std::string> combinational;
  for (const auto& c : combinational_of(m))
    if (std::find(cells.begin(), cells.end(), c.name) != cells.end()) combinational.push_back(c.name);
  std::sort(combinational.begin(), combinational.end(), [&](const std::string& a, const std::string& b) {
    return std::find(cells.begin(), cells.end(), a) < std::find(cells.begin(), cells.end(), b);
  });
  ASSERT_FALSE(combinational.empty());
  const std::string bad = combinational[combinational.size() / 2];
  const auto [begin, end] = cell_span(text, bad);
  const std::string group = text.substr(begin, end - begin);
  const auto areas = twin_areas(m);
  ts::TempDir dir("merged_broken");
  const Design d = design_for(m, dir);
  const std::string rtl = d.rtl;

  // Unmodified: both pass.
  ts::write_text(dir.file("same.lib"), text);
  EXPECT_TRUE(tockchar::check::run_sta_path_gate(dir.file("same.lib"), names_of(m), dir.file("sta_same")).passed);
  EXPECT_TRUE(tockchar::check::run_yosys_design_gate(dir.file("same.lib"), rtl, d.top, areas,
                                                     dir.file("yosys_same"))
                  .passed);

  // Area doubled: the design gate names the cell, and only it.
  {
    static const std::regex area(R"(area\s*:\s*([0-9.eE+-]+)\s*;)");
    std::smatch a;
    ASSERT_TRUE(std::regex_search(group, a, area)) << bad;
    const double doubled = 2.0 * std::stod(a[1]);
    const std::string changed = a.prefix().str() + "area : " + std::to_string(doubled) + ";" + a.suffix().str();
    ts::write_text(dir.file("area.lib"), text.substr(0, begin) + changed + text.substr(end));
    const auto r = tockchar::check::run_yosys_design_gate(dir.file("area.lib"), rtl, d.top, areas,
                                                          dir.file("yosys_area"));
    EXPECT_FALSE(r.passed) << r.log;
    EXPECT_TRUE(names_cell(r.errors, bad)) << r.log;
    for (const auto& c : cells)
      if (c != bad) {
        EXPECT_FALSE(names_cell(r.errors, c)) << c;
      }
  }
  // timing_sense flipped (positive <-> negative unate): the path gate sees
  // the output edge disagree with the function, at that cell only.
  {
    std::string flipped = group;
    for (const auto& [from, to] : std::vector<std::pair<std::string, std::string>>{
             {"positive_unate", "tockchar_swap"}, {"negative_unate", "positive_unate"}, {"tockchar_swap", "negative_unate"}})
      for (size_t at = flipped.find(from); at != std::string::npos; at = flipped.find(from, at + to.size()))
        flipped.replace(at, from.size(), to);
    ASSERT_NE(flipped, group) << bad << " has no unate timing_sense to flip";
    ts::write_text(dir.file("sense.lib"), text.substr(0, begin) + flipped + text.substr(end));
    const auto r = tockchar::check::run_sta_path_gate(dir.file("sense.lib"), names_of(m), dir.file("sta_sense"));
    EXPECT_FALSE(r.passed) << r.log;
    EXPECT_TRUE(names_cell(r.errors, bad)) << r.log;
    for (const auto& c : cells)
      if (c != bad) {
        EXPECT_FALSE(names_cell(r.errors, c)) << c;
      }
  }
  // The cell removed: both gates name it as missing from the library.
  {
    ts::write_text(dir.file("removed.lib"), text.substr(0, begin) + text.substr(end));
    bool sta_failed = false;
    std::vector<std::string> sta_errors;
    try {
      const auto s = tockchar::check::run_sta_path_gate(dir.file("removed.lib"), names_of(m), dir.file("sta_removed"));
      sta_failed = !s.passed;
      sta_errors = s.errors;
    } catch (const tockchar::check::CheckError& e) {
      sta_failed = true;  // never a pass
      sta_errors = {e.what()};
    }
    EXPECT_TRUE(sta_failed);
    EXPECT_TRUE(names_cell(sta_errors, bad)) << (sta_errors.empty() ? "" : sta_errors.front());
    bool yosys_failed = false;
    std::vector<std::string> yosys_errors;
    try {
      const auto y = tockchar::check::run_yosys_design_gate(dir.file("removed.lib"), rtl, d.top, areas,
                                                            dir.file("yosys_removed"));
      yosys_failed = !y.passed;
      yosys_errors = y.errors;
    } catch (const tockchar::check::CheckError& e) {
      yosys_failed = true;  // never a pass
      yosys_errors = {e.what()};
    }
    EXPECT_TRUE(yosys_failed);
    EXPECT_TRUE(names_cell(yosys_errors, bad)) << (yosys_errors.empty() ? "" : yosys_errors.front());
  }
}

// ---- the counter gates on every corner's merged library with a flop ----
//
// Yosys maps the 4-bit counter (tests/cases/yosys/counter4.v) onto each
// corner's merged library that holds a flop cell (a cell with an ff group),
// and OpenSTA times the mapped counter under the gate's SDC. Which corners
// must hold a flop comes from what was built: the cell list's cells with an
// ff token (`STATE=ff(CLOCK,DATA)`) that the sample puts at that corner. Such
// a cell missing from the merged library fails the counter gates there, also
// when the run left it out as a listed miss (misses.txt): the gates cannot
// run without it, and a gate that cannot run fails. A merged library with no
// flop where the sample puts none is reported, not judged; the counter gates
// running on no library at all fails.

namespace {

const char* const kCounter = "tests/cases/yosys/counter4.v";
const char* const kCounterTop = "counter4";
constexpr int kCounterStateBits = 4;

// The cells of the cell list with an ff token, by the test's own scan of the
// list's lines (first word the cell, any later word NAME=ff(...)).
std::set<std::string> cell_list_flop_cells() {
  static const std::regex ff_token(R"(^[A-Za-z_][A-Za-z0-9_]*=ff\(.*\)$)");
  std::set<std::string> out;
  std::istringstream in(ts::read_text(ts::cell_list_path()));
  for (std::string line; std::getline(in, line);) {
    if (const auto h = line.find('#'); h != std::string::npos) line.erase(h);
    std::istringstream w(line);
    std::string name, word;
    if (!(w >> name)) continue;
    while (w >> word)
      if (std::regex_match(word, ff_token)) out.insert(name);
  }
  return out;
}

// The cells with an ff group in a Liberty text, by the test's own scan.
std::vector<std::string> liberty_flop_cells(const std::string& text) {
  std::vector<std::string> out;
  static const std::regex ff_group(R"(\bff\s*\()");
  for (const auto& c : liberty_cell_names(text)) {
    const auto [begin, end] = cell_span(text, c);
    const std::string group = text.substr(begin, end - begin);
    if (std::regex_search(group, ff_group)) out.push_back(c);
  }
  return out;
}

// Runs both counter gates on `library`; returns the number of failures it
// recorded (0: both passed and OpenSTA printed back the SDC's values).
int run_counter_gates(const std::string& library, const std::map<std::string, double>& areas, const std::string& dir) {
  const int before = ::testing::UnitTest::GetInstance()->current_test_info()->result()->total_part_count();
  const auto y = tockchar::check::run_yosys_counter_gate(library, ts::repo_path(kCounter), kCounterTop,
                                                         kCounterStateBits, areas, dir + "/yosys");
  EXPECT_TRUE(y.passed) << library << "\n" << (y.errors.empty() ? "" : y.errors.front()) << "\n" << y.log;
  EXPECT_EQ(y.flops, kCounterStateBits) << library;
  double sum = 0.0;
  for (const auto& [type, n] : y.counts) {
    EXPECT_TRUE(areas.count(type)) << library << " " << type;
    if (areas.count(type)) sum += n * areas.at(type);
  }
  EXPECT_NEAR(y.area, sum, 1e-5) << library;
  if (y.netlist.empty()) {
    ADD_FAILURE() << library << ": the OpenSTA counter gate cannot run: the Yosys counter gate wrote no netlist";
  } else {
    const tockchar::check::CounterSdc sdc;
    const auto s = tockchar::check::run_sta_counter_gate(library, y.netlist, kCounterTop, sdc, dir + "/sta");
    EXPECT_TRUE(s.passed) << library << "\n" << (s.errors.empty() ? "" : s.errors.front()) << "\n" << s.log;
    EXPECT_TRUE(s.warnings.empty()) << library;
    EXPECT_NEAR(s.period, sdc.period, 1e-6) << library;
    EXPECT_NEAR(s.capture_edge, sdc.period, 1e-6) << library;
    EXPECT_NEAR(s.output_delay, sdc.output_delay, 1e-6) << library;
    EXPECT_FALSE(s.input_delays.empty()) << library;
    for (const auto& [port, d] : s.input_delays) EXPECT_NEAR(d, sdc.input_delay, 1e-6) << library << " " << port;
    for (const auto& [port, t] : s.input_transitions)
      EXPECT_NEAR(t, sdc.input_transition, 1e-6) << library << " " << port;
    const auto flops = liberty_flop_cells(ts::read_text(library));
    for (const auto* p : {&s.setup, &s.hold}) {
      EXPECT_TRUE(p->found && p->met) << library;
      EXPECT_NE(std::find(flops.begin(), flops.end(), p->end_cell), flops.end()) << library << " " << p->end_cell;
    }
  }
  return ::testing::UnitTest::GetInstance()->current_test_info()->result()->total_part_count() - before;
}

}  // namespace

TEST(MainLibrary, CounterGatesRunOnEveryCornersMergedLibraryWithAFlop) {
  const auto ff_cells = cell_list_flop_cells();
  // The ff cells the sample puts at each corner, and every corner built.
  std::map<std::string, std::vector<std::string>> sampled;
  std::set<std::string> corners;
  for (const auto& pair : ts::built_pairs()) {
    corners.insert(pair.corner.name);
    if (ff_cells.count(pair.cell.name)) sampled[pair.corner.name].push_back(pair.cell.name);
  }
  std::map<std::string, MergedCorner> merged;
  for (const auto& m : merged_corners()) merged[m.corner] = m;
  int ran = 0;
  for (const auto& corner : corners) {
    const std::string library = ts::out_lib_dir() + "/../tockchar_sky130A_" + corner + ".lib";
    const auto& want = sampled[corner];
    if (!fs::exists(library)) {
      if (!want.empty())
        ADD_FAILURE() << "corner " << corner << ": no merged library " << library
                      << ", so the counter gates cannot run on the sample's flop cell " << want.front()
                      << (ts::cell_left_out(want.front(), corner) ? " (the run left it out: a listed miss)" : "");
      continue;
    }
    const std::string text = ts::read_text(library);
    const auto flops = liberty_flop_cells(text);
    std::vector<std::string> product_flops;
    for (const auto& f : tockchar::check::library_flop_cells(library)) product_flops.push_back(f.name);
    EXPECT_EQ(product_flops, flops) << library;
    for (const auto& cell : want)
      if (std::find(flops.begin(), flops.end(), cell) == flops.end())
        ADD_FAILURE() << library << ": cell " << cell << " has an ff token in the cell list and the sample puts it at "
                      << corner << ", but the merged library lacks it, so the counter gates cannot run on it; "
                      << (ts::cell_left_out(cell, corner) ? "the run left it out (a listed miss in misses.txt)"
                                                          : "it is missing and not a listed miss");
    if (flops.empty()) {
      std::cout << "[ counter  ] " << library << ": no flop cell (no cell with an ff group); the counter gates "
                << "need one and do not run on this library\n";
      continue;
    }
    ASSERT_TRUE(merged.count(corner)) << library;
    ts::TempDir dir("merged_counter");
    run_counter_gates(library, twin_areas(merged.at(corner)), dir.path().string());
    ++ran;
  }
  EXPECT_GT(ran, 0) << "the counter gates ran on no merged library: the cell list holds "
                    << (ff_cells.empty() ? "no cell with an ff token" : "cells with an ff token")
                    << " and no corner's merged library holds a flop cell";
}

// The merged library with a flop, copied with its flop cells removed: the
// Yosys counter gate fails saying it has no flop cell (never a skip), and
// the OpenSTA counter gate does too; the unmodified copy passes both.
TEST(MainLibrary, CounterGatesFailOnAMergedLibraryWithItsFlopRemoved) {
  const MergedCorner* chosen = nullptr;
  const auto corners = merged_corners();
  for (const auto& m : corners)
    if (!chosen && fs::exists(m.library) && !liberty_flop_cells(ts::read_text(m.library)).empty()) chosen = &m;
  ASSERT_TRUE(chosen) << "no merged library holds a flop cell";
  const std::string text = ts::read_text(chosen->library);
  std::string cut = text;
  std::vector<std::string> removed;
  for (const auto& f : liberty_flop_cells(text)) {
    const auto [begin, end] = cell_span(cut, f);
    cut = cut.substr(0, begin) + cut.substr(end);
    removed.push_back(f);
  }
  auto areas = twin_areas(*chosen);
  for (const auto& f : removed) areas.erase(f);
  ts::TempDir dir("merged_counter_cut");
  ts::write_text(dir.file("same.lib"), text);
  ts::write_text(dir.file("cut.lib"), cut);
  EXPECT_EQ(run_counter_gates(dir.file("same.lib"), twin_areas(*chosen), dir.file("same")), 0);
  const auto y = tockchar::check::run_yosys_counter_gate(dir.file("cut.lib"), ts::repo_path(kCounter), kCounterTop,
                                                         kCounterStateBits, areas, dir.file("cut_yosys"));
  EXPECT_FALSE(y.passed);
  EXPECT_NE(y.errors.empty() ? std::string::npos : y.errors.front().find("no flop cell"), std::string::npos)
      << (y.errors.empty() ? "" : y.errors.front());
  // The OpenSTA gate on the cut library, with the netlist mapped on the whole one.
  const std::string netlist = dir.file("same") + "/yosys/counter_mapped.v";
  ASSERT_TRUE(fs::exists(netlist));
  const auto s = tockchar::check::run_sta_counter_gate(dir.file("cut.lib"), netlist, kCounterTop,
                                                       tockchar::check::CounterSdc{}, dir.file("cut_sta"));
  EXPECT_FALSE(s.passed);
}
