// Gates a and b on every library the run built: OpenSTA reads each per-cell
// library and each corner's merged library with no warning, and Yosys maps a
// design of each cell's own function onto its library and reports the cell's
// area (the twin's LEF size). The header each library writes is compared
// with the specification's values: the header Liberty's units, thresholds,
// slew derate and templates, the corner file's operating conditions and
// voltage_map, the twin's max_transition and max_capacitance.
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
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
std::string function_module(const ts::reference::Cell& cell, const Group& lib) {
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

TEST(MainLibrary, YosysMapsEachCellsFunctionOntoItAndReportsItsArea) {
  for (const auto& pair : ts::built_pairs()) {
    if (!fs::exists(pair.library)) continue;
    ts::TempDir dir("main_yosys");
    const auto lib = tockchar::liberty::read_liberty_file(pair.library);
    ts::write_text(dir.file("cell_function.v"), function_module(pair.cell, lib));
    auto r = tockchar::check::run_yosys_gate(pair.library, dir.file("cell_function.v"), "cell_function",
                                             dir.file("run"));
    EXPECT_TRUE(r.passed) << pair.library << "\n" << r.log;
    EXPECT_NEAR(r.area, lef_area(pair.cell.twin), 1e-4) << pair.library;
  }
}

// Over corners: of the built libraries, copied, one is changed so that
// OpenSTA warns (a table template the library never defines) or errs (the
// file cut short); the gate fails that one alone, and passes the rest. Yosys
// fails the cut one alone.
TEST(MainLibrary, OneLibraryOfTheCornersFailingAloneFailsTheGateAndIsNamed) {
  std::vector<std::string> libs;
  for (const auto& pair : ts::built_pairs())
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
  const auto cells = ts::built_pairs();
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
      for (const char* a : {"index_1", "index_2"})
        EXPECT_EQ(tockchar::liberty::parse_number_list(t->attribute(a)->values.at(0).text),
                  tockchar::liberty::parse_number_list(h->attribute(a)->values.at(0).text));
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
