// Tests of the Yosys gates. They run the real `yosys` on the project's test
// libraries tests/cases/sta/inv_good.lib and six_cells.lib and the designs
// tests/cases/yosys/inv_chain.v and compare_max4.v.
#include "check/yosys_gate.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "support/test_support.h"

namespace tockchar::check {
namespace {

using testing_support::fresh_temp_dir;
using testing_support::read_text;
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

// ---- the design gate: a comparator with a mux stage on a six-cell library ----
//
// tests/cases/sta/six_cells.lib (invented tables, areas as the twins' LEF)
// and tests/cases/yosys/compare_max4.v; each cell's expected area is its
// twin's LEF SIZE, the twin from tests/cases/yosys/six_cells_twins.txt. The
// logs under tests/cases/yosys/design_*_log.txt are the stat block of a real
// second run on that library (design_good_log.txt) and hand-made faults of it.

std::string six_lib() { return repo_path("tests/cases/sta/six_cells.lib"); }
std::string design_rtl() { return repo_path("tests/cases/yosys/compare_max4.v"); }
const char* const kDesignTop = "compare_max4";

// The twin's area: SIZE w BY h of its MACRO in the kit's LEF, read here.
double twin_lef_area(const std::string& twin) {
  std::ifstream in(testing_support::pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef");
  std::string line;
  bool inside = false;
  while (std::getline(in, line)) {
    std::istringstream ls(line);
    std::vector<std::string> w;
    for (std::string s; ls >> s;) w.push_back(s);
    if (w.size() >= 2 && w[0] == "MACRO") inside = w[1] == twin;
    if (inside && w.size() >= 4 && w[0] == "SIZE") return std::stod(w[1]) * std::stod(w[3]);
  }
  throw std::runtime_error("no SIZE for " + twin);
}

// Each cell of six_cells_twins.txt and its twin's LEF area.
std::map<std::string, double> six_expected_areas() {
  std::ifstream in(repo_path("tests/cases/yosys/six_cells_twins.txt"));
  std::map<std::string, double> out;
  std::string line;
  while (std::getline(in, line)) {
    if (auto h = line.find('#'); h != std::string::npos) line.erase(h);
    std::istringstream ls(line);
    std::string cell, twin;
    if (!(ls >> cell)) continue;
    if (!(ls >> twin)) throw std::runtime_error("six_cells_twins.txt: a cell without its twin");
    out[cell] = twin_lef_area(twin);
  }
  if (out.empty()) throw std::runtime_error("six_cells_twins.txt lists no cell");
  return out;
}

bool names_cell(const std::vector<std::string>& errors, const std::string& cell) {
  for (const auto& e : errors)
    if (e.find("cell " + cell + " ") != std::string::npos || e.find("cell " + cell + ":") != std::string::npos ||
        e.find("t:" + cell) != std::string::npos)
      return true;
  return false;
}

std::string design_case(const std::string& name) { return read_text(repo_path("tests/cases/yosys/" + name)); }

TEST(YosysDesignGate, SixCellLibraryNeedsNoScaffoldAndOneCellLibraryDoes) {
  EXPECT_FALSE(abc_needs_scaffold(library_cells(six_lib())));
  EXPECT_TRUE(abc_needs_scaffold(library_cells(repo_path("tests/cases/sta/inv_good.lib"))));
  // The one-input cells (one class: the inverters) plus one more cell: 2
  // classes, still refused by ABC; plus a third class: enough.
  std::vector<LibraryCell> fewer;
  std::vector<LibraryCell> others;
  for (const auto& c : library_cells(six_lib())) (c.inputs.size() == 1 ? fewer : others).push_back(c);
  ASSERT_GE(fewer.size(), 1u);
  ASSERT_GE(others.size(), 2u);
  EXPECT_TRUE(abc_needs_scaffold(fewer));
  fewer.push_back(others[0]);
  EXPECT_TRUE(abc_needs_scaffold(fewer));
  fewer.push_back(others[1]);
  EXPECT_FALSE(abc_needs_scaffold(fewer));
}

TEST(YosysDesignGate, ComparatorUsesEveryCellAndItsAreaIsTheTwinsLefAreas) {
  testing_support::TempDir dir("yosys_design_good");
  const auto areas = six_expected_areas();
  const auto r = run_yosys_design_gate(six_lib(), design_rtl(), kDesignTop, areas, dir.file("run"));
  ASSERT_TRUE(r.passed) << (r.errors.empty() ? "" : r.errors.front()) << "\n" << r.log;
  EXPECT_FALSE(r.scaffold);
  // ABC chose some cells; the rest were added by name, one each.
  EXPECT_FALSE(r.mapped.empty());
  double sum = 0.0;
  for (const auto& c : library_cells(six_lib())) {
    ASSERT_TRUE(r.counts.count(c.name)) << c.name;
    EXPECT_GE(r.counts.at(c.name), 1) << c.name;
    const bool added = std::find(r.added.begin(), r.added.end(), c.name) != r.added.end();
    EXPECT_NE(added, r.mapped.count(c.name) == 1) << c.name;
    sum += r.counts.at(c.name) * areas.at(c.name);
  }
  EXPECT_NEAR(r.area, sum, 1e-5);
  EXPECT_NEAR(r.expected_area, sum, 1e-9);
  EXPECT_EQ(r.log.find("tockchar_scaffold_"), std::string::npos);
  // The driver instances are in the wrapper Yosys measured.
  const std::string wrapper = read_text(dir.file("run/tockchar_design.v"));
  for (const auto& a : r.added) EXPECT_NE(wrapper.find("  " + a + " tockchar_drv"), std::string::npos) << a;
}

TEST(YosysDesignGate, OneCellWithAWrongAreaFailsNamedWhileTheLibraryPasses) {
  // The middle cell of the library gets a different area: the gate names it
  // and no other cell.
  const auto cells = library_cells(six_lib());
  const std::string bad = cells[cells.size() / 2].name;
  const std::string text = read_text(six_lib());
  const auto at = text.find("cell (" + bad + ")");
  ASSERT_NE(at, std::string::npos);
  const auto area = text.find("area : ", at);
  const auto semi = text.find(';', area);
  const std::string broken = text.substr(0, area) + "area : 99.0" + text.substr(semi);
  testing_support::TempDir dir("yosys_design_area");
  testing_support::write_text(dir.file("broken.lib"), broken);
  const auto r = run_yosys_design_gate(dir.file("broken.lib"), design_rtl(), kDesignTop, six_expected_areas(),
                                       dir.file("run"));
  EXPECT_FALSE(r.passed) << r.log;
  EXPECT_TRUE(names_cell(r.errors, bad)) << r.log;
  for (const auto& c : cells)
    if (c.name != bad) {
      EXPECT_FALSE(names_cell(r.errors, c.name)) << c.name;
    }
  EXPECT_TRUE(run_yosys_design_gate(six_lib(), design_rtl(), kDesignTop, six_expected_areas(), dir.file("good")).passed);
}

TEST(YosysDesignGate, OneCellRemovedFailsNamingIt) {
  const auto cells = library_cells(six_lib());
  const std::string gone = cells[cells.size() / 2].name;
  std::string text = read_text(six_lib());
  const auto at = text.find("  cell (" + gone + ")");
  const auto next = text.find("  cell (", at + 1);
  ASSERT_NE(at, std::string::npos);
  text = text.substr(0, at) + (next == std::string::npos ? "}\n" : text.substr(next));
  testing_support::TempDir dir("yosys_design_removed");
  testing_support::write_text(dir.file("removed.lib"), text);
  const auto r = run_yosys_design_gate(dir.file("removed.lib"), design_rtl(), kDesignTop, six_expected_areas(),
                                       dir.file("run"));
  EXPECT_FALSE(r.passed) << r.log;
  EXPECT_TRUE(names_cell(r.errors, gone)) << r.log;
}

TEST(YosysDesignGate, GarbledOrMissingInputThrowsOrFails) {
  testing_support::TempDir dir("yosys_design_garbled");
  const std::string text = read_text(six_lib());
  testing_support::write_text(dir.file("cut.lib"), text.substr(0, text.size() / 2));
  EXPECT_THROW(run_yosys_design_gate(dir.file("cut.lib"), design_rtl(), kDesignTop, six_expected_areas(),
                                     dir.file("a")),
               CheckError);
  EXPECT_THROW(run_yosys_design_gate(six_lib(), repo_path("tests/cases/yosys/no_such.v"), kDesignTop,
                                     six_expected_areas(), dir.file("b")),
               CheckError);
  // A design Yosys cannot read fails in the mapping run.
  testing_support::write_text(dir.file("bad.v"), "module compare_max4 (input a, output y);\n  assign y = ;\nendmodule\n");
  const auto r = run_yosys_design_gate(six_lib(), dir.file("bad.v"), kDesignTop, six_expected_areas(), dir.file("c"));
  EXPECT_FALSE(r.passed);
  ASSERT_FALSE(r.errors.empty());
  EXPECT_EQ(r.errors.front().rfind("mapping: ", 0), 0u) << r.errors.front();
  EXPECT_NE(r.errors.front().find("ERROR"), std::string::npos) << r.errors.front();
}

TEST(YosysDesignGate, OneCellLibraryUsesTheScaffoldAndFailsOnTheComparator) {
  // An inverter alone cannot build a comparator: ABC (reading the scaffold
  // copy) reaches for a scaffold cell and the gate fails, never counts it.
  const std::string inv = repo_path("tests/cases/sta/inv_good.lib");
  std::map<std::string, double> areas;
  for (const auto& c : library_cells(inv)) areas[c.name] = c.area;
  testing_support::TempDir dir("yosys_design_inv");
  const auto r = run_yosys_design_gate(inv, design_rtl(), kDesignTop, areas, dir.file("run"));
  EXPECT_FALSE(r.passed);
  EXPECT_TRUE(r.scaffold);
  ASSERT_FALSE(r.errors.empty());
  EXPECT_NE(r.errors.front().find("tockchar_scaffold_"), std::string::npos) << r.errors.front();
}

TEST(YosysDesignGate, MissingYosysThrows) {
  testing_support::TempDir empty_dir("yosys_design_nopath");
  testing_support::TempDir run_dir("yosys_design_noprog");
  testing_support::ScopedEnv no_path("PATH", empty_dir.path().string());
  try {
    const auto r = run_yosys_design_gate(six_lib(), design_rtl(), kDesignTop, six_expected_areas(),
                                         run_dir.path().string());
    ADD_FAILURE() << "returned passed=" << r.passed << " without yosys on PATH";
  } catch (const CheckError& e) {
    EXPECT_NE(std::string(e.what()).find("cannot run Yosys"), std::string::npos) << e.what();
  }
}

TEST(YosysStatParse, ReadsCountsTypeAreasAndChipArea) {
  const auto s = parse_yosys_stat(design_case("design_good_log.txt"), "t");
  EXPECT_EQ(s.module, "tockchar_design");
  EXPECT_DOUBLE_EQ(s.area, 175.168);
  EXPECT_EQ(s.cells, 40);
  int total = 0;
  for (const auto& [type, n] : s.counts) total += n;
  EXPECT_EQ(total, 40);
  for (const auto& c : library_cells(six_lib())) EXPECT_TRUE(s.counts.count(c.name)) << c.name;
}

TEST(YosysStatParse, TruncatedOrGarbledThrows) {
  EXPECT_THROW(parse_yosys_stat(design_case("design_truncated_log.txt"), "t"), CheckError);
  EXPECT_THROW(parse_yosys_stat(design_case("design_garbled_log.txt"), "t"), CheckError);
  EXPECT_THROW(parse_yosys_stat("End of script.\n", "t"), CheckError);
}

TEST(YosysDesignJudge, GoodLogPasses) {
  const auto r = judge_yosys_design_log(design_case("design_good_log.txt"), 0, library_cells(six_lib()),
                                        six_expected_areas(), "t");
  EXPECT_TRUE(r.passed) << (r.errors.empty() ? "" : r.errors.front());
  EXPECT_NEAR(r.expected_area, 175.168, 1e-6);
}

TEST(YosysDesignJudge, MissingCellFailsNamingIt) {
  // design_missing_cell_log.txt lacks the inverter ABC never chooses and the
  // wrapper did not add: the judge names it from stat alone.
  const auto cells = library_cells(six_lib());
  const auto s = parse_yosys_stat(design_case("design_missing_cell_log.txt"), "t");
  std::vector<std::string> absent;
  for (const auto& c : cells)
    if (!s.counts.count(c.name)) absent.push_back(c.name);
  ASSERT_EQ(absent.size(), 1u);
  const auto r = judge_yosys_design_log(design_case("design_missing_cell_log.txt"), 0, cells, six_expected_areas(), "t");
  EXPECT_FALSE(r.passed);
  EXPECT_TRUE(names_cell(r.errors, absent.front()));
  // With Yosys's own select assertion failing after stat: fails the same way.
  const auto y = judge_yosys_design_log(
      design_case("design_missing_cell_log.txt") + "ERROR: Assertion failed: selection is empty: t:" + absent.front() + "\n",
      1, cells, six_expected_areas(), "t");
  EXPECT_FALSE(y.passed);
  EXPECT_TRUE(names_cell(y.errors, absent.front()));
}

TEST(YosysDesignJudge, WrongAreaFailsNamingTheCell) {
  const auto cells = library_cells(six_lib());
  const auto good = parse_yosys_stat(design_case("design_good_log.txt"), "t");
  const auto bad = parse_yosys_stat(design_case("design_wrong_area_log.txt"), "t");
  std::string changed;
  for (const auto& [type, a] : good.type_areas)
    if (bad.type_areas.at(type) != a) changed = type;
  ASSERT_FALSE(changed.empty());
  const auto r = judge_yosys_design_log(design_case("design_wrong_area_log.txt"), 0, cells, six_expected_areas(), "t");
  EXPECT_FALSE(r.passed);
  EXPECT_TRUE(names_cell(r.errors, changed));
}

TEST(YosysDesignJudge, NonZeroStatusOrErrorFails) {
  const auto cells = library_cells(six_lib());
  EXPECT_FALSE(judge_yosys_design_log(design_case("design_good_log.txt"), 139, cells, six_expected_areas(), "t").passed);
  EXPECT_FALSE(judge_yosys_design_log("ERROR: ABC failed\n" + design_case("design_good_log.txt"), 0, cells,
                                      six_expected_areas(), "t")
                   .passed);
  // A failed run without statistics fails rather than throwing.
  EXPECT_FALSE(judge_yosys_design_log("ERROR: ABC failed\n", 1, cells, six_expected_areas(), "t").passed);
}

TEST(YosysDesignJudge, TruncatedCleanLogThrows) {
  EXPECT_THROW(judge_yosys_design_log(design_case("design_truncated_log.txt"), 0, library_cells(six_lib()),
                                      six_expected_areas(), "t"),
               CheckError);
}

TEST(YosysDesignJudge, ScaffoldOrForeignCellFails) {
  const std::string log = testing_support::replace_once(design_case("design_good_log.txt"), "   inv_4\n",
                                                        "   tockchar_scaffold_buf\n");
  const auto r = judge_yosys_design_log(log, 0, library_cells(six_lib()), six_expected_areas(), "t");
  EXPECT_FALSE(r.passed);
  bool named = false;
  for (const auto& e : r.errors) named = named || e.find("tockchar_scaffold_buf") != std::string::npos;
  EXPECT_TRUE(named);
}

TEST(YosysDesignJudge, ExpectedAreasMustCoverTheLibraryExactly) {
  const auto cells = library_cells(six_lib());
  auto areas = six_expected_areas();
  const std::string dropped = cells.front().name;
  areas.erase(dropped);
  const auto r = judge_yosys_design_log(design_case("design_good_log.txt"), 0, cells, areas, "t");
  EXPECT_FALSE(r.passed);
  EXPECT_TRUE(names_cell(r.errors, dropped));
  areas = six_expected_areas();
  areas["tockchar_absent_cell"] = 1.0;
  const auto s = judge_yosys_design_log(design_case("design_good_log.txt"), 0, cells, areas, "t");
  EXPECT_FALSE(s.passed);
  EXPECT_TRUE(names_cell(s.errors, "tockchar_absent_cell"));
}

// ---- the counter gate: a 4-bit counter on a library with a flop ----
//
// tests/cases/sta/counter_cells.lib (the five combinational cells of
// six_cells.lib and a dff with the product's structure; invented tables,
// areas as the twins' LEF) and tests/cases/yosys/counter4.v; expected areas
// from the twins of tests/cases/yosys/counter_cells_twins.txt. The logs
// tests/cases/yosys/counter_*_log.txt are the stat block of a real run on
// that library (counter_good_log.txt) and hand-made faults of it.

std::string counter_lib() { return repo_path("tests/cases/sta/counter_cells.lib"); }
std::string counter_rtl() { return repo_path("tests/cases/yosys/counter4.v"); }
const char* const kCounterTop = "counter4";
constexpr int kStateBits = 4;

std::map<std::string, double> counter_expected_areas() {
  std::ifstream in(repo_path("tests/cases/yosys/counter_cells_twins.txt"));
  std::map<std::string, double> out;
  std::string line;
  while (std::getline(in, line)) {
    if (auto h = line.find('#'); h != std::string::npos) line.erase(h);
    std::istringstream ls(line);
    std::string cell, twin;
    if (!(ls >> cell)) continue;
    if (!(ls >> twin)) throw std::runtime_error("counter_cells_twins.txt: a cell without its twin");
    out[cell] = twin_lef_area(twin);
  }
  if (out.empty()) throw std::runtime_error("counter_cells_twins.txt lists no cell");
  return out;
}

std::vector<std::string> counter_cell_names() {
  std::vector<std::string> out;
  for (const auto& c : library_cells(counter_lib())) out.push_back(c.name);
  return out;
}

// The flop cells as the test finds them: the cell groups holding an ff group,
// by its own scan of the text.
std::vector<std::string> flop_cells_by_scan(const std::string& text) {
  std::vector<std::string> out;
  size_t at = 0;
  while ((at = text.find("  cell (", at)) != std::string::npos) {
    const size_t close = text.find(')', at);
    const std::string name = text.substr(at + 8, close - at - 8);
    const size_t next = text.find("  cell (", close);
    const std::string body = text.substr(close, (next == std::string::npos ? text.size() : next) - close);
    if (body.find(" ff (") != std::string::npos) out.push_back(name);
    at = close;
  }
  return out;
}

bool mentions(const std::vector<std::string>& errors, const std::string& text) {
  for (const auto& e : errors)
    if (e.find(text) != std::string::npos) return true;
  return false;
}

TEST(YosysCounterGate, FourStateBitsOnTheFlopCellAtTheTwinsLefAreas) {
  testing_support::TempDir dir("yosys_counter_good");
  const auto areas = counter_expected_areas();
  const auto flops = flop_cells_by_scan(read_text(counter_lib()));
  ASSERT_EQ(flops.size(), 1u);
  const auto r = run_yosys_counter_gate(counter_lib(), counter_rtl(), kCounterTop, kStateBits, areas, dir.file("run"));
  ASSERT_TRUE(r.passed) << (r.errors.empty() ? "" : r.errors.front()) << "\n" << r.log;
  EXPECT_EQ(r.flop_cells, flops);
  EXPECT_EQ(r.flops, kStateBits);
  ASSERT_TRUE(r.counts.count(flops.front()));
  EXPECT_EQ(r.counts.at(flops.front()), kStateBits);
  // The test's own sum; no Yosys cell type left.
  double sum = 0.0;
  for (const auto& [type, n] : r.counts) {
    EXPECT_NE(type.front(), '$') << type;
    ASSERT_TRUE(areas.count(type)) << type;
    sum += n * areas.at(type);
  }
  EXPECT_NEAR(r.area, sum, 1e-5);
  EXPECT_NEAR(r.expected_area, sum, 1e-9);
  // The mapped netlist the OpenSTA counter gate reads: 4 flop instances.
  ASSERT_FALSE(r.netlist.empty());
  const std::string v = read_text(r.netlist);
  size_t n = 0;
  for (size_t at = v.find("  " + flops.front() + " "); at != std::string::npos;
       at = v.find("  " + flops.front() + " ", at + 1))
    ++n;
  EXPECT_EQ(n, static_cast<size_t>(kStateBits)) << v;
  EXPECT_EQ(v.find("$_"), std::string::npos) << v;
}

TEST(YosysCounterGate, LibraryWithoutAFlopFailsSayingSo) {
  // six_cells.lib holds no cell with an ff group: the gate fails (never
  // skips) before Yosys runs; and the counter library with its flop cut out
  // fails the same way.
  testing_support::TempDir dir("yosys_counter_noflop");
  const auto r = run_yosys_counter_gate(six_lib(), counter_rtl(), kCounterTop, kStateBits, six_expected_areas(),
                                        dir.file("six"));
  EXPECT_FALSE(r.passed);
  EXPECT_TRUE(r.flop_cells.empty());
  EXPECT_TRUE(mentions(r.errors, "no flop cell")) << (r.errors.empty() ? "" : r.errors.front());
  EXPECT_TRUE(r.netlist.empty());

  const std::string text = read_text(counter_lib());
  const auto at = text.find("  cell (dff)");
  ASSERT_NE(at, std::string::npos);
  const auto end = text.rfind("}\n");
  testing_support::write_text(dir.file("no_dff.lib"), text.substr(0, at) + text.substr(end));
  auto areas = counter_expected_areas();
  const auto s = run_yosys_counter_gate(dir.file("no_dff.lib"), counter_rtl(), kCounterTop, kStateBits, areas,
                                        dir.file("cut"));
  EXPECT_FALSE(s.passed);
  EXPECT_TRUE(mentions(s.errors, "no flop cell"));
  EXPECT_TRUE(names_cell(s.errors, "dff"));  // expected, not in the library
}

TEST(YosysCounterGate, StateBitsJustPastTheCountOnEachSideFail) {
  testing_support::TempDir dir("yosys_counter_bits");
  for (const int bits : {kStateBits - 1, kStateBits + 1}) {
    const auto r = run_yosys_counter_gate(counter_lib(), counter_rtl(), kCounterTop, bits, counter_expected_areas(),
                                          dir.file("run" + std::to_string(bits)));
    EXPECT_FALSE(r.passed) << bits;
    EXPECT_EQ(r.flops, kStateBits);
    EXPECT_TRUE(mentions(r.errors, "instances of the flop cell")) << bits;
  }
}

TEST(YosysCounterGate, FlopWithAWrongAreaFailsNamingIt) {
  const std::string text = read_text(counter_lib());
  const auto at = text.find("cell (dff)");
  const auto area = text.find("area : ", at);
  const auto semi = text.find(';', area);
  testing_support::TempDir dir("yosys_counter_area");
  testing_support::write_text(dir.file("area.lib"), text.substr(0, area) + "area : 21.0" + text.substr(semi));
  const auto r = run_yosys_counter_gate(dir.file("area.lib"), counter_rtl(), kCounterTop, kStateBits,
                                        counter_expected_areas(), dir.file("run"));
  EXPECT_FALSE(r.passed);
  EXPECT_TRUE(names_cell(r.errors, "dff")) << r.log;
  for (const auto& c : counter_cell_names())
    if (c != "dff") {
      EXPECT_FALSE(names_cell(r.errors, c)) << c;
    }
}

TEST(YosysCounterGate, GarbledOrMissingInputThrowsOrFails) {
  testing_support::TempDir dir("yosys_counter_garbled");
  const std::string text = read_text(counter_lib());
  testing_support::write_text(dir.file("cut.lib"), text.substr(0, text.size() / 2));
  EXPECT_THROW(run_yosys_counter_gate(dir.file("cut.lib"), counter_rtl(), kCounterTop, kStateBits,
                                      counter_expected_areas(), dir.file("a")),
               CheckError);
  EXPECT_THROW(run_yosys_counter_gate(counter_lib(), repo_path("tests/cases/yosys/no_such.v"), kCounterTop, kStateBits,
                                      counter_expected_areas(), dir.file("b")),
               CheckError);
  testing_support::write_text(dir.file("bad.v"), "module counter4 (input clk, output reg q);\n  always @(posedge clk) q <= ;\nendmodule\n");
  const auto r = run_yosys_counter_gate(counter_lib(), dir.file("bad.v"), kCounterTop, kStateBits,
                                        counter_expected_areas(), dir.file("c"));
  EXPECT_FALSE(r.passed);
  EXPECT_TRUE(mentions(r.errors, "ERROR"));
}

TEST(YosysCounterGate, MissingYosysThrows) {
  testing_support::TempDir empty_dir("yosys_counter_nopath");
  testing_support::TempDir run_dir("yosys_counter_noprog");
  testing_support::ScopedEnv no_path("PATH", empty_dir.path().string());
  try {
    const auto r = run_yosys_counter_gate(counter_lib(), counter_rtl(), kCounterTop, kStateBits,
                                          counter_expected_areas(), run_dir.path().string());
    ADD_FAILURE() << "returned passed=" << r.passed << " without yosys on PATH";
  } catch (const CheckError& e) {
    EXPECT_NE(std::string(e.what()).find("cannot run Yosys"), std::string::npos) << e.what();
  }
}

std::string counter_case(const std::string& name) { return read_text(repo_path("tests/cases/yosys/" + name)); }

YosysCounterResult judge_counter(const std::string& log, int status = 0, int bits = kStateBits) {
  return judge_yosys_counter_log(log, status, counter_cell_names(), {"dff"}, bits, counter_expected_areas(), "t");
}

TEST(YosysCounterJudge, GoodLogPasses) {
  const auto r = judge_counter(counter_case("counter_good_log.txt"));
  EXPECT_TRUE(r.passed) << (r.errors.empty() ? "" : r.errors.front());
  EXPECT_EQ(r.flops, kStateBits);
  EXPECT_NEAR(r.area, 173.9168, 1e-6);
  EXPECT_NEAR(r.expected_area, 173.9168, 1e-6);
}

TEST(YosysCounterJudge, YosysInternalCellFailsNamingIt) {
  const auto r = judge_counter(counter_case("counter_internal_cell_log.txt"));
  EXPECT_FALSE(r.passed);
  EXPECT_TRUE(mentions(r.errors, "Yosys internal cell $_DFF_P_"));
  EXPECT_TRUE(mentions(r.errors, "3 instances of the flop cell"));
  // The select assertion after stat, as Yosys prints it, fails alone too.
  const auto s = judge_counter(counter_case("counter_good_log.txt") +
                                   "ERROR: Assertion failed: selection is not empty: t:$_*\n",
                               1);
  EXPECT_FALSE(s.passed);
  EXPECT_TRUE(mentions(s.errors, "internal cells remain"));
}

TEST(YosysCounterJudge, MissingFlopFails) {
  const auto r = judge_counter(counter_case("counter_missing_flop_log.txt"));
  EXPECT_FALSE(r.passed);
  EXPECT_EQ(r.flops, kStateBits - 1);
  EXPECT_TRUE(mentions(r.errors, "instances of the flop cell"));
}

TEST(YosysCounterJudge, StateBitsOneEitherSideFail) {
  EXPECT_FALSE(judge_counter(counter_case("counter_good_log.txt"), 0, kStateBits - 1).passed);
  EXPECT_FALSE(judge_counter(counter_case("counter_good_log.txt"), 0, kStateBits + 1).passed);
  EXPECT_TRUE(judge_counter(counter_case("counter_good_log.txt"), 0, kStateBits).passed);
}

TEST(YosysCounterJudge, TruncatedOrGarbledThrows) {
  EXPECT_THROW(judge_counter(counter_case("counter_truncated_log.txt")), CheckError);
  EXPECT_THROW(judge_counter(counter_case("counter_garbled_log.txt")), CheckError);
  EXPECT_THROW(judge_counter("End of script.\n"), CheckError);
}

TEST(YosysCounterJudge, NonZeroStatusErrorOrNoFlopFails) {
  EXPECT_FALSE(judge_counter(counter_case("counter_good_log.txt"), 139).passed);
  EXPECT_FALSE(judge_counter("ERROR: ABC failed\n" + counter_case("counter_good_log.txt")).passed);
  EXPECT_FALSE(judge_counter("ERROR: ABC failed\n", 1).passed);
  const auto r = judge_yosys_counter_log(counter_case("counter_good_log.txt"), 0, counter_cell_names(), {}, kStateBits,
                                         counter_expected_areas(), "t");
  EXPECT_FALSE(r.passed);
  EXPECT_TRUE(mentions(r.errors, "no flop cell"));
}

TEST(YosysCounterJudge, WrongFlopAreaFailsNamingIt) {
  const std::string log = testing_support::replace_once(counter_case("counter_good_log.txt"), "80.077   dff",
                                                        "80.577   dff");
  const auto r = judge_counter(log);
  EXPECT_FALSE(r.passed);
  EXPECT_TRUE(names_cell(r.errors, "dff"));
}


// ---- the design gate on a library with a flop ----
//
// counter_cells.lib holds a dff (an ff group) beside five combinational
// cells. The comparator is combinational: "every library cell is used"
// covers the cells without an ff group, the flop is left to the counter gate
// (never instantiated as a driver), and it must still be an expected cell.

TEST(YosysDesignGate, LibraryWithAFlopPassesWithTheFlopLeftToTheCounterGate) {
  const auto flops = flop_cells_by_scan(read_text(counter_lib()));
  ASSERT_EQ(flops, std::vector<std::string>{"dff"});
  testing_support::TempDir dir("yosys_design_flop");
  const auto areas = counter_expected_areas();
  ASSERT_TRUE(areas.count("dff"));
  const auto r = run_yosys_design_gate(counter_lib(), design_rtl(), kDesignTop, areas, dir.file("run"));
  ASSERT_TRUE(r.passed) << (r.errors.empty() ? "" : r.errors.front()) << "\n" << r.log;
  EXPECT_FALSE(r.mapped.empty());
  EXPECT_EQ(std::find(r.added.begin(), r.added.end(), "dff"), r.added.end());
  EXPECT_FALSE(r.counts.count("dff")) << "the flop is in the combinational design";
  double sum = 0.0;
  int used = 0;
  for (const auto& name : counter_cell_names()) {
    if (name == "dff") continue;
    ASSERT_TRUE(r.counts.count(name)) << name;
    EXPECT_GE(r.counts.at(name), 1) << name;
    sum += r.counts.at(name) * areas.at(name);
    ++used;
  }
  EXPECT_EQ(used, 5);
  EXPECT_NEAR(r.area, sum, 1e-5);
  EXPECT_EQ(read_text(dir.file("run/yosys_design.ys")).find("t:dff"), std::string::npos);
}

TEST(YosysDesignGate, LibraryWithAFlopStillFailsACombinationalCellMissing) {
  const std::string text = read_text(counter_lib());
  testing_support::TempDir dir("yosys_design_flop_missing");
  // nand2 cut out while the list expects it: named, and nothing else.
  const auto at = text.find("  cell (nand2)");
  const auto next = text.find("  cell (", at + 1);
  ASSERT_NE(at, std::string::npos);
  ASSERT_NE(next, std::string::npos);
  testing_support::write_text(dir.file("cut.lib"), text.substr(0, at) + text.substr(next));
  const auto r = run_yosys_design_gate(dir.file("cut.lib"), design_rtl(), kDesignTop, counter_expected_areas(),
                                       dir.file("cut"));
  EXPECT_FALSE(r.passed) << r.log;
  EXPECT_TRUE(names_cell(r.errors, "nand2")) << (r.errors.empty() ? "" : r.errors.front());
  EXPECT_FALSE(names_cell(r.errors, "dff"));
  // The flop without an expected area: the library and the list disagree.
  auto areas = counter_expected_areas();
  areas.erase("dff");
  const auto s = run_yosys_design_gate(counter_lib(), design_rtl(), kDesignTop, areas, dir.file("no_area"));
  EXPECT_FALSE(s.passed);
  EXPECT_TRUE(names_cell(s.errors, "dff")) << (s.errors.empty() ? "" : s.errors.front());
  for (const auto& name : counter_cell_names())
    if (name != "dff") {
      EXPECT_FALSE(names_cell(s.errors, name)) << name;
    }
  // An expected flop the library lacks: named as missing.
  areas = counter_expected_areas();
  areas["dff2"] = areas.at("dff");
  const auto u = run_yosys_design_gate(counter_lib(), design_rtl(), kDesignTop, areas, dir.file("absent"));
  EXPECT_FALSE(u.passed);
  EXPECT_TRUE(names_cell(u.errors, "dff2")) << (u.errors.empty() ? "" : u.errors.front());
}

}  // namespace
}  // namespace tockchar::check
