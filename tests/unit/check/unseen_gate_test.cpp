// The unseen-point gate on every arc of every (cell, corner) the run built,
// and its judge on planted cases. Bound: each table type's worst error at
// most 5 % or 2 ps, whichever is larger (the specification's figures); for
// the cell_fall class one wider bound, 10 % or 4 ps (check::table_bound, with
// its measured reason in the README).
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <future>
#include <iostream>
#include <thread>

#include "check/check_error.h"
#include "check/unseen_points.h"
#include "liberty/reader.h"
#include "support/built_set.h"

namespace ts = tockchar::testing_support;
using tockchar::check::judge_unseen;
using tockchar::check::judge_unseen_cases;
using tockchar::check::UnseenCase;
using tockchar::check::UnseenPoint;

namespace {

constexpr double kRel = 0.05;
constexpr double kAbs = 0.002;  // ns
constexpr double kNs = 1e-9;    // the library time unit of every planted case

std::vector<UnseenPoint> all_classes(double spice, double sta) {
  std::vector<UnseenPoint> v;
  for (const auto& t : tockchar::check::unseen_tables()) v.push_back({t, 0.1, 0.01, spice, sta});
  return v;
}

struct Judged {
  tockchar::check::UnseenCase c;
  std::string text;
};

// The gate's cases: one per arc of every built pair (a pair the run left
// out must stand in misses.txt), each at unseen_grid_points and box_points.
// A flop (a cell with an ff token) is left out, said on stdout: the
// sequential unseen gate judges it.
std::vector<Judged> gate_cases() {
  std::vector<std::future<Judged>> futures;
  for (const auto& pair : ts::combinational_pairs("unseen-point gate")) {
    if (!std::filesystem::exists(pair.library)) {
      if (!ts::cell_left_out(pair.cell.name, pair.corner.name))
        throw std::runtime_error("no library for " + pair.cell.name + " at " + pair.corner.name + " and no listed miss");
      continue;
    }
    const auto lib = tockchar::liberty::read_liberty_file(pair.library);
    for (const auto& arc : ts::library_arcs(lib, pair.cell.name)) {
      futures.push_back(std::async(std::launch::async, [pair, arc] {
        auto pts = ts::unseen_grid_points(arc.index_1, arc.index_2);
        for (const auto& b : ts::box_points(arc.index_1, arc.index_2)) pts.push_back(b);
        Judged j;
        j.c.name = pair.cell.name + " at " + pair.corner.name + ": " + arc.input + " -> " + arc.output;
        j.c.points = ts::unseen_points_of(pair, pair.library, arc, pts);
        return j;
      }));
    }
  }
  std::vector<Judged> out;
  for (auto& f : futures) out.push_back(f.get());
  return out;
}

}  // namespace

TEST(UnseenPointGate, EveryArcOfEveryBuiltPairMeetsItsBound) {
  const auto cases = gate_cases();
  ASSERT_FALSE(cases.empty());
  std::vector<UnseenCase> plain;
  for (const auto& j : cases) plain.push_back(j.c);
  const auto s = judge_unseen_cases(plain, kNs);
  for (size_t k = 0; k < cases.size(); ++k) {
    std::cout << "== " << cases[k].c.name << "\n";
    for (const auto& c : s.verdicts[k].classes)
      std::printf("%-16s worst %.2f ps (%.0f%% of its bound %.2f ps), largest %.2f ps\n", c.table.c_str(),
                  1000 * c.worst_error, 100 * c.worst_ratio, 1000 * c.worst_bound, 1000 * c.largest_error);
  }
  for (const auto& f : s.failing) ADD_FAILURE() << "misses its bound: " << f;
  EXPECT_TRUE(s.passed);
}

TEST(UnseenPointGate, PointsIncludeTheLastIntervalsAndTheBox) {
  const std::vector<double> x{0.01, 0.02, 0.05, 0.12, 0.28, 0.65, 1.5}, y{0.0005, 0.0013, 0.0036, 0.0095, 0.025, 0.068, 0.18};
  auto pts = ts::unseen_grid_points(x, y);
  bool last_x = false, last_y = false, both = false;
  for (const auto& p : pts) {
    last_x = last_x || (p.slew > x[5] && p.slew < x[6]);
    last_y = last_y || (p.load > y[5] && p.load < y[6]);
    both = both || (p.slew > x[5] && p.load > y[5]);
  }
  EXPECT_TRUE(last_x && last_y && both);
  const auto box = ts::box_points(x, y);
  ASSERT_EQ(box.size(), 24u);
  for (const auto& p : box) {
    EXPECT_GT(p.slew, x[5]);
    EXPECT_LT(p.slew, x[6]);
    EXPECT_GT(p.load, y[0]);
    EXPECT_LT(p.load, y[3]);
    // Never at the fit's sub-points (1/4, 1/2, 3/4 of an interval).
    const double fx = (p.slew - x[5]) / (x[6] - x[5]);
    for (double q : {0.25, 0.5, 0.75}) EXPECT_GT(std::fabs(fx - q), 0.05);
  }
}

TEST(UnseenPointGate, MissingLibraryIsNeverAPass) {
  auto pairs = ts::combinational_pairs("unseen-point gate");
  ASSERT_FALSE(pairs.empty());
  ts::LibraryArc arc{"A", "Y", "negative_unate", {}, {}};
  EXPECT_ANY_THROW(ts::unseen_points_of(pairs.front(), "/nonexistent/nokit.lib", arc, {{0.1, 0.01}}));
}

TEST(UnseenPointGate, TruncatedLibraryIsNeverAPass) {
  auto pairs = ts::combinational_pairs("unseen-point gate");
  ASSERT_FALSE(pairs.empty());
  ASSERT_TRUE(std::filesystem::exists(pairs.front().library));
  ts::TempDir dir("unseen_trunc");
  const std::string text = ts::read_text(pairs.front().library);
  ts::write_text(dir.file("cut.lib"), text.substr(0, text.size() / 2));
  const auto lib = tockchar::liberty::read_liberty_file(pairs.front().library);
  const auto arcs = ts::library_arcs(lib, pairs.front().cell.name);
  EXPECT_ANY_THROW(ts::unseen_points_of(pairs.front(), dir.file("cut.lib"), arcs.front(), {{0.1, 0.01}}));
}

TEST(UnseenPointGate, ASampleWithAPairNeitherBuiltNorListedIsNeverAPass) {
  ts::TempDir dir("unseen_sample");
  const auto pairs = ts::built_pairs();
  ts::write_text(dir.file("misses.txt"), "# nothing left out\n");
  ts::ScopedEnv out("TOCKCHAR_OUT_DIR", dir.path().string());
  EXPECT_ANY_THROW(gate_cases());
}

// ---- the judge ----

TEST(UnseenJudge, TheBoundsAreTheSpecificationsAndCellFallsWiderOne) {
  for (const auto& t : tockchar::check::unseen_tables()) {
    const auto b = tockchar::check::table_bound(t);
    const double factor = t == "cell_fall" ? 2.0 : 1.0;
    EXPECT_DOUBLE_EQ(b.rel, factor * 0.05) << t;
    EXPECT_DOUBLE_EQ(b.abs_seconds, factor * 2e-12) << t;
  }
  EXPECT_THROW(tockchar::check::table_bound("cell_sideways"), tockchar::check::CheckError);
}

TEST(UnseenJudge, JustInsideTheRelativeBoundPasses) {
  // 1 ns reference: bound 50 ps (100 ps for cell_fall); 49.9 ps off on both sides passes.
  EXPECT_TRUE(judge_unseen(all_classes(1.0, 1.0499), kNs).passed);
  EXPECT_TRUE(judge_unseen(all_classes(1.0, 0.9501), kNs).passed);
  EXPECT_TRUE(judge_unseen(all_classes(1.0, 1.0499), kRel, kAbs).passed);
}

TEST(UnseenJudge, JustPastTheRelativeBoundFailsOnEachSide) {
  EXPECT_FALSE(judge_unseen(all_classes(1.0, 1.0501), kNs).passed);
  EXPECT_FALSE(judge_unseen(all_classes(1.0, 0.9499), kNs).passed);
  EXPECT_FALSE(judge_unseen(all_classes(1.0, 1.0501), kRel, kAbs).passed);
  EXPECT_FALSE(judge_unseen(all_classes(1.0, 0.9499), kRel, kAbs).passed);
}

TEST(UnseenJudge, AbsoluteBoundGovernsSmallValues) {
  // 20 ps reference: 5 % is 1 ps, so the 2 ps floor governs.
  EXPECT_TRUE(judge_unseen(all_classes(0.020, 0.0219), kRel, kAbs).passed);
  EXPECT_TRUE(judge_unseen(all_classes(0.020, 0.0181), kRel, kAbs).passed);
  EXPECT_FALSE(judge_unseen(all_classes(0.020, 0.0221), kRel, kAbs).passed);
  EXPECT_FALSE(judge_unseen(all_classes(0.020, 0.0179), kRel, kAbs).passed);
}

TEST(UnseenJudge, CellFallsWiderBoundHasItsOwnEdgesOnEachSideAndTerm) {
  auto only_cell_fall = [](double spice, double sta) {
    auto pts = all_classes(spice, spice);
    for (auto& p : pts)
      if (p.table == "cell_fall") p.sta = sta;
    return judge_unseen(pts, kNs);
  };
  // Relative term: 1 ns reference, bound 100 ps.
  EXPECT_TRUE(only_cell_fall(1.0, 1.0999).passed);
  EXPECT_TRUE(only_cell_fall(1.0, 0.9001).passed);
  EXPECT_FALSE(only_cell_fall(1.0, 1.1001).passed);
  EXPECT_FALSE(only_cell_fall(1.0, 0.8999).passed);
  // Absolute term: 20 ps reference, 10 % is 2 ps, so the 4 ps floor governs.
  EXPECT_TRUE(only_cell_fall(0.020, 0.0239).passed);
  EXPECT_TRUE(only_cell_fall(0.020, 0.0161).passed);
  EXPECT_FALSE(only_cell_fall(0.020, 0.0241).passed);
  EXPECT_FALSE(only_cell_fall(0.020, 0.0159).passed);
  // The other table types keep 5 % or 2 ps: 3 ps off a 20 ps value misses.
  for (const auto& t : {"cell_rise", "rise_transition", "fall_transition"}) {
    auto pts = all_classes(0.020, 0.020);
    for (auto& p : pts)
      if (p.table == t) p.sta = 0.023;
    EXPECT_FALSE(judge_unseen(pts, kNs).passed) << t;
  }
}

TEST(UnseenJudge, OneClassFailingAloneFailsTheGateAndIsNamed) {
  for (const auto& bad : tockchar::check::unseen_tables()) {
    for (double sta : {1.11, 0.89}) {
      auto pts = all_classes(1.0, 1.01);
      for (auto& p : pts)
        if (p.table == bad) p.sta = sta;
      auto v = judge_unseen(pts, kNs);
      EXPECT_FALSE(v.passed) << bad;
      for (const auto& c : v.classes) EXPECT_EQ(c.pass, c.table != bad) << bad << " / " << c.table;
    }
  }
}

// Over corners: one corner of twelve fails while the rest pass, once above and
// once below the reference, once on the relative and once on the absolute
// term, for each table type.
TEST(UnseenJudge, OneCornerOfTwelveFailingAloneFailsTheGateAndIsNamed) {
  struct Plant {
    double spice, sta;
  };
  const Plant plants[] = {{1.0, 1.11}, {1.0, 0.89}, {0.020, 0.0245}, {0.020, 0.0155}};
  for (const auto& table : tockchar::check::unseen_tables()) {
    for (const auto& plant : plants) {
      std::vector<UnseenCase> cases;
      for (int k = 0; k < 12; ++k) {
        UnseenCase c{"corner_" + std::to_string(k), all_classes(1.0, 1.01)};
        if (k == 7)
          for (auto& p : c.points)
            if (p.table == table) p.spice = plant.spice, p.sta = plant.sta;
        cases.push_back(c);
      }
      const auto s = judge_unseen_cases(cases, kNs);
      EXPECT_FALSE(s.passed) << table << " " << plant.sta;
      ASSERT_EQ(s.failing.size(), 1u) << table << " " << plant.sta;
      EXPECT_EQ(s.failing[0], "corner_7: " + table);
    }
  }
  std::vector<UnseenCase> good;
  for (int k = 0; k < 12; ++k) good.push_back({"corner_" + std::to_string(k), all_classes(1.0, 1.01)});
  EXPECT_TRUE(judge_unseen_cases(good, kNs).passed);
}

// Over arcs: one arc of a pair's five fails while the rest pass, once above
// and once below the reference, on the relative and on the absolute term,
// for each table type.
TEST(UnseenJudge, OneArcOfSeveralFailingAloneFailsTheGateAndIsNamed) {
  struct Plant {
    double spice, sta;
  };
  const Plant plants[] = {{1.0, 1.11}, {1.0, 0.89}, {0.020, 0.0245}, {0.020, 0.0155}};
  const char* arcs[] = {"A -> Y", "B -> Y", "A0 -> X", "A1 -> X", "S -> X"};
  for (const auto& table : tockchar::check::unseen_tables()) {
    for (const auto& plant : plants) {
      std::vector<UnseenCase> cases;
      for (int k = 0; k < 5; ++k) {
        UnseenCase c{std::string("cell at tt: ") + arcs[k], all_classes(1.0, 1.04)};
        if (k == 3)
          for (auto& p : c.points)
            if (p.table == table) p.spice = plant.spice, p.sta = plant.sta;
        cases.push_back(c);
      }
      const auto s = judge_unseen_cases(cases, kNs);
      EXPECT_FALSE(s.passed) << table << " " << plant.sta;
      ASSERT_EQ(s.failing.size(), 1u) << table << " " << plant.sta;
      EXPECT_EQ(s.failing[0], "cell at tt: A1 -> X: " + table);
    }
  }
}

// The summary's verdicts keep each case's worst: two arcs with unequal
// worst ratios, in either order, each keeps its own.
TEST(UnseenJudge, EachCasesWorstStaysWithItsCaseInEitherOrder) {
  UnseenCase lo{"lo", all_classes(1.0, 1.01)}, hi{"hi", all_classes(1.0, 1.04)};
  for (const auto& cases : {std::vector<UnseenCase>{lo, hi}, std::vector<UnseenCase>{hi, lo}}) {
    const auto s = judge_unseen_cases(cases, kNs);
    for (size_t k = 0; k < cases.size(); ++k) {
      const double expect = cases[k].name == "hi" ? 0.04 : 0.01;
      for (const auto& c : s.verdicts[k].classes) {
        const double bound = c.table == "cell_fall" ? 0.10 : 0.05;
        EXPECT_NEAR(c.worst_ratio, expect / bound, 1e-9) << cases[k].name << " " << c.table;
      }
    }
  }
}

TEST(UnseenJudge, WorstPointIsTheGreatestRatioAndLargestTheGreatestErrorInEitherOrder) {
  // Point a: 1 ns, 40 ps off (ratio 0.8); point b: 20 ps, 1.9 ps off (ratio 0.95).
  std::vector<UnseenPoint> a{{"cell_rise", 0.1, 0.01, 1.0, 1.04}, {"cell_rise", 0.2, 0.02, 0.020, 0.0219}};
  for (const auto& t : {"cell_fall", "rise_transition", "fall_transition"}) a.push_back({t, 0.1, 0.01, 1.0, 1.0});
  auto b = a;
  std::swap(b[0], b[1]);
  for (const auto& pts : {a, b}) {
    const auto v = judge_unseen(pts, kNs);
    EXPECT_EQ(pts[v.classes[0].worst].slew, 0.2);
    EXPECT_NEAR(v.classes[0].worst_ratio, 0.95, 1e-9);
    EXPECT_EQ(pts[v.classes[0].largest].slew, 0.1);
    EXPECT_NEAR(v.classes[0].largest_error, 0.04, 1e-12);
  }
}

TEST(UnseenJudge, AMissingTableTypeIsUndecidedAndThrows) {
  auto pts = all_classes(1.0, 1.0);
  pts.pop_back();
  EXPECT_THROW(judge_unseen(pts, kNs), tockchar::check::CheckError);
  EXPECT_THROW(judge_unseen_cases({{"c", pts}}, kNs), tockchar::check::CheckError);
  EXPECT_THROW(judge_unseen_cases({}, kNs), tockchar::check::CheckError);
}

TEST(UnseenJudge, AnUnknownTableTypeThrows) {
  auto pts = all_classes(1.0, 1.0);
  pts[0].table = "cell_sideways";
  EXPECT_THROW(judge_unseen(pts, kNs), tockchar::check::CheckError);
}
