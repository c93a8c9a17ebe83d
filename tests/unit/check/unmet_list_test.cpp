// The unmet list (UNMET.md): one file, printed by CI. Its rows must include
// everything not yet built, and its `miss` rows must be exactly what the run
// measured and left out (out/lib/misses.txt), each with its measured figure.
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <map>
#include <regex>
#include <set>
#include <cstdlib>
#include <sstream>

#include "support/built_set.h"

namespace ts = tockchar::testing_support;

namespace {

struct Row {
  std::string kind, name, reason;
};

std::vector<Row> rows(const std::string& text) {
  std::vector<Row> out;
  std::istringstream in(text);
  std::string line;
  const std::regex re("^- ([a-z]+): (.+?) \xE2\x80\x94 (.+)$");
  while (std::getline(in, line)) {
    std::smatch m;
    if (line.rfind("- ", 0) != 0) continue;
    if (!std::regex_match(line, m, re)) throw std::runtime_error("unparsed unmet row: " + line);
    out.push_back({m[1], m[2], m[3]});
  }
  return out;
}

bool has(const std::vector<Row>& r, const std::string& kind, const std::string& name) {
  for (const auto& x : r)
    if (x.kind == kind && x.name == name) return true;
  return false;
}

}  // namespace

TEST(UnmetList, HoldsEveryRowTheReleaseLeavesForLater) {
  auto r = rows(ts::read_text(ts::repo_path("UNMET.md")));
  for (const char* c : {"sync2", "bang_bang_pd"}) EXPECT_TRUE(has(r, "cell", c)) << c;
  for (const char* f : {"metastability_report", "monte_carlo_guard_band", "yield_multiplier",
                        "synchroniser_counter_timed_path"})
    EXPECT_TRUE(has(r, "figure", f)) << f;
  EXPECT_TRUE(has(r, "kit", "ihp-sg13g2"));
  for (const char* f : {"latch_gate_a2_length_doubled", "tau_fitted_with_log10", "leading_lagging_swapped",
                        "least_mtbf_reported_as_greatest"})
    EXPECT_TRUE(has(r, "fault", f)) << f;
}

// A corner of the corner file that the run built is not on the list as
// unbuilt; one whose model misses stands there as a `miss` row instead.
TEST(UnmetList, NoCornerTheRunBuiltStandsAsNotBuilt) {
  auto r = rows(ts::read_text(ts::repo_path("UNMET.md")));
  for (const auto& pair : ts::built_pairs()) EXPECT_FALSE(has(r, "corner", pair.corner.name)) << pair.corner.name;
}

// Every cell of the cell list is built: none stands on the list as not built
// (a cell whose model misses stands there by its `miss` rows instead), and no
// arc kind the run writes does.
TEST(UnmetList, NoCellOfTheCellListAndNoArcTheRunWritesStandsAsNotBuilt) {
  auto r = rows(ts::read_text(ts::repo_path("UNMET.md")));
  for (const auto& cell : tockchar::testing_support::reference::read_cell_list(ts::cell_list_path()))
    EXPECT_FALSE(has(r, "cell", cell.name)) << cell.name;
  for (const char* a : {"internal_power", "setup_rising", "hold_rising", "min_pulse_width", "ff_group"}) EXPECT_FALSE(has(r, "arc", a)) << a;
  EXPECT_FALSE(has(r, "figure", "extracted_netlist_class"));
}

TEST(UnmetList, MissRowsAreExactlyTheMeasuredMisses) {
  auto r = rows(ts::read_text(ts::repo_path("UNMET.md")));
  std::map<std::string, double> measured;
  std::istringstream in(ts::read_text(ts::out_lib_dir() + "/misses.txt"));
  std::string line;
  while (std::getline(in, line)) {
    if (line.empty() || line[0] == '#') continue;
    std::istringstream ls(line);
    std::string cell, corner, cls;
    double median = 0, limit = 0;
    if (!(ls >> cell >> corner >> cls >> median >> limit)) FAIL() << "unparsed misses.txt line: " << line;
    measured[cell + " " + corner + " " + cls] = median;
  }
  std::set<std::string> listed;
  for (const auto& x : r) {
    if (x.kind != "miss") continue;
    listed.insert(x.name);
    auto it = measured.find(x.name);
    ASSERT_NE(it, measured.end()) << "UNMET.md lists " << x.name << " but the main job did not miss it";
    char figure[32];
    std::snprintf(figure, sizeof figure, "%.1f %%", it->second * 100);
    EXPECT_NE(x.reason.find(figure), std::string::npos) << x.name << ": the row must give the measured " << figure;
  }
  for (const auto& [name, m] : measured) EXPECT_TRUE(listed.count(name)) << "missed but not on the unmet list: " << name;
}

TEST(UnmetList, AnUnparsedRowIsAnError) {
  EXPECT_THROW(rows("- cell inv_2 not built\n"), std::runtime_error);
  EXPECT_NO_THROW(rows("- cell: inv_2 \xE2\x80\x94 not built yet\n"));
}

// ---- the netlist classes: `classmiss: <cell> <class> <corner> <kit-median class>` rows ----

namespace {

// cell corner class -> median, from a misses.txt (its kit-median lines; the
// fit: lines are the main job's `miss` rows).
std::map<std::string, double> misses_of(const std::string& path) {
  std::map<std::string, double> out;
  std::istringstream in(ts::read_text(path));
  std::string line;
  while (std::getline(in, line)) {
    if (line.empty() || line[0] == '#') continue;
    std::istringstream ls(line);
    std::string cell, corner, cls;
    double median = 0, limit = 0;
    if (!(ls >> cell >> corner >> cls >> median >> limit)) throw std::runtime_error(path + ": unparsed line: " + line);
    out[cell + " " + corner + " " + cls] = median;
  }
  return out;
}

// The `cell corner` lines of a sample file.
std::vector<std::pair<std::string, std::string>> sample_pairs(const std::string& path) {
  std::vector<std::pair<std::string, std::string>> out;
  std::istringstream in(ts::read_text(path));
  std::string line;
  while (std::getline(in, line)) {
    const auto hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    std::istringstream ls(line);
    std::string cell, corner, extra;
    if (!(ls >> cell)) continue;
    if (!(ls >> corner) || (ls >> extra)) throw std::runtime_error(path + ": expected `cell corner`: " + line);
    out.push_back({cell, corner});
  }
  return out;
}

std::string figure_text(double median) {
  char figure[32];
  std::snprintf(figure, sizeof figure, "%.1f %%", median * 100);
  return figure;
}

// The extracted class's CI run: $TOCKCHAR_EXTRACTED_SAMPLE (default
// ci/sample_extracted.txt), its output under out/extracted/lib.
std::string extracted_out() { return ts::repo_path("out/extracted/lib"); }
std::string extracted_sample() {
  const char* e = std::getenv("TOCKCHAR_EXTRACTED_SAMPLE");
  return e && *e ? e : ts::repo_path("ci/sample_extracted.txt");
}

}  // namespace

// Every miss the extracted class's CI run measured stands on the list: as a
// `classmiss` row, or, for a cell the release takes from the extracted class,
// as the main job's `miss` row; and every `classmiss` row of the extracted
// class for a (cell, corner) of that run is one it measured.
TEST(UnmetList, ClassMissRowsOfTheExtractedClassAreTheExtractedRunsMisses) {
  auto r = rows(ts::read_text(ts::repo_path("UNMET.md")));
  const auto measured = misses_of(extracted_out() + "/misses.txt");
  std::set<std::string> ran;  // "cell corner" of the extracted sample
  for (const auto& [cell, corner] : sample_pairs(extracted_sample())) ran.insert(cell + " " + corner);
  ASSERT_FALSE(ran.empty()) << extracted_sample();
  std::set<std::string> release_extracted;  // cells the release takes from the extracted class
  for (const auto& c : ts::reference::read_cell_list(ts::cell_list_path()))
    if (c.netlist_class == "extracted") release_extracted.insert(c.name);
  for (const auto& [name, median] : measured) {
    if (name.find(" fit:") != std::string::npos) {
      ADD_FAILURE() << "the extracted run left out a fit: " << name;
      continue;
    }
    std::istringstream ns(name);
    std::string cell, corner, cls;
    ns >> cell >> corner >> cls;
    const std::string class_row = cell + " extracted " + corner + " " + cls;
    const Row* row = nullptr;
    for (const auto& x : r)
      if ((x.kind == "classmiss" && x.name == class_row) || (x.kind == "miss" && x.name == name && release_extracted.count(cell))) row = &x;
    ASSERT_NE(row, nullptr) << "the extracted class missed " << name << " but the unmet list does not say so";
    EXPECT_NE(row->reason.find(figure_text(median)), std::string::npos) << name << ": the row must give " << figure_text(median);
  }
  for (const auto& x : r) {
    if (x.kind != "classmiss") continue;
    std::istringstream ns(x.name);
    std::string cell, cls_word, corner, cls;
    ASSERT_TRUE(ns >> cell >> cls_word >> corner >> cls) << "unparsed classmiss row: " << x.name;
    if (cls_word != "extracted" || !ran.count(cell + " " + corner)) continue;
    EXPECT_TRUE(measured.count(cell + " " + corner + " " + cls)) << "UNMET.md lists " << x.name << " but the extracted run did not miss it";
  }
}

// The `classmiss` rows that CI does not measure (a class of a cell outside
// the CI samples: `make classes` measured them) agree with the committed
// report of that run, reports/classes/<class>/report__<cell>__<corner>.txt:
// the report says the class MISSES, with the row's median.
TEST(UnmetList, ClassMissRowsOutsideCiAgreeWithTheCommittedClassReports) {
  auto r = rows(ts::read_text(ts::repo_path("UNMET.md")));
  int judged = 0;
  for (const auto& x : r) {
    if (x.kind != "classmiss") continue;
    std::istringstream ns(x.name);
    std::string cell, cls_word, corner, cls;
    ASSERT_TRUE(ns >> cell >> cls_word >> corner >> cls) << "unparsed classmiss row: " << x.name;
    ASSERT_TRUE(cls_word == "plain" || cls_word == "extracted") << x.name;
    const std::string report = ts::repo_path("reports/classes/" + cls_word + "/report__" + cell + "__" + corner + ".txt");
    const std::string text = ts::read_text(report);
    const auto at = text.find("\n" + cls + ": median ");
    ASSERT_NE(at, std::string::npos) << report << " has no " << cls << " line";
    const std::string line = text.substr(at + 1, text.find('\n', at + 1) - at - 1);
    EXPECT_NE(line.find("MISSES"), std::string::npos) << report << ": " << line;
    const auto m = line.find("median ");
    const double median = std::stod(line.substr(m + 7)) / 100;
    EXPECT_NE(x.reason.find(figure_text(median)), std::string::npos) << x.name << ": the row must give " << figure_text(median);
    ++judged;
  }
  EXPECT_GT(judged, 0) << "no classmiss row: the classes that miss must stand on the list";
}

TEST(UnmetList, AClassMissRowWithoutItsClassOrCornerIsAnError) {
  // The row's name must carry cell, netlist class, corner and kit-median class.
  const auto r = rows("- classmiss: dff plain tt_025C_1v80 cell_rise \xE2\x80\x94 kit median 28.4 % against 25 %\n");
  ASSERT_EQ(r.size(), 1u);
  std::istringstream ns(r[0].name);
  std::string a, b, c, d;
  EXPECT_TRUE(ns >> a >> b >> c >> d);
  const auto bad = rows("- classmiss: dff plain \xE2\x80\x94 no corner\n");
  std::istringstream bs(bad[0].name);
  EXPECT_FALSE(bs >> a >> b >> c >> d);
}
