// The unmet list (UNMET.md): one file, printed by CI. Its rows must include
// everything not yet built, and its `miss` rows must be exactly what the run
// measured and left out (out/lib/misses.txt), each with its measured figure.
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <map>
#include <regex>
#include <set>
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
  for (const char* c : {"dff", "sync2", "bang_bang_pd"}) EXPECT_TRUE(has(r, "cell", c)) << c;
  for (const char* a : {"setup_rising", "hold_rising", "ff_group"}) EXPECT_TRUE(has(r, "arc", a)) << a;
  for (const char* f : {"metastability_report", "monte_carlo_guard_band", "yield_multiplier",
                        "synchroniser_counter_timed_path", "extracted_netlist_class"})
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
  EXPECT_FALSE(has(r, "arc", "internal_power"));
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
