// The unseen-point gate on the main job's library, and its judge on planted
// cases. Bound: each table type's worst error at most 5 % or 2 ps, whichever
// is larger (the specification's figures).
#include <gtest/gtest.h>

#include <filesystem>
#include <iostream>

#include "check/check_error.h"
#include "check/unseen_points.h"
#include "liberty/reader.h"
#include "support/gate_support.h"

namespace ts = tockchar::testing_support;
using tockchar::check::judge_unseen;
using tockchar::check::UnseenPoint;

namespace {

constexpr double kRel = 0.05;
constexpr double kAbs = 0.002;  // ns

std::vector<double> grid_axis(const tockchar::liberty::Group& lib, const char* which) {
  const auto* cell = lib.child("cell", "inv_1");
  if (!cell) throw std::runtime_error("library has no cell inv_1");
  const auto* pin = cell->child("pin", "Y");
  if (!pin) throw std::runtime_error("inv_1 has no pin Y");
  const auto* t = pin->child("timing");
  if (!t) throw std::runtime_error("pin Y has no timing");
  const auto* tab = t->child("cell_rise");
  if (!tab) throw std::runtime_error("no cell_rise");
  return tockchar::liberty::parse_number_list(tab->attribute(which)->values.front().text);
}

std::vector<UnseenPoint> all_classes(double spice, double sta) {
  std::vector<UnseenPoint> v;
  for (const auto& t : tockchar::check::unseen_tables()) v.push_back({t, 0.1, 0.01, spice, sta});
  return v;
}

}  // namespace

TEST(UnseenPointGate, MainLibraryMeetsTheBoundOnEveryTableType) {
  const std::string lib_path = ts::main_library();
  ASSERT_TRUE(std::filesystem::exists(lib_path)) << "the main job's library is missing: " << lib_path;
  auto lib = tockchar::liberty::read_liberty_file(lib_path);
  auto x = grid_axis(lib, "index_1"), y = grid_axis(lib, "index_2");
  auto pts = ts::unseen_grid_points(x, y);
  ASSERT_GE(pts.size(), 6u);
  bool last_x = false, last_y = false;
  for (const auto& p : pts) {
    last_x = last_x || (p.slew > x[x.size() - 2] && p.slew < x.back());
    last_y = last_y || (p.load > y[y.size() - 2] && p.load < y.back());
  }
  EXPECT_TRUE(last_x && last_y) << "points must include the last interval of each axis";
  auto refs = ts::spice_references(pts, ts::repo_path("cells/inv_1.spice"));
  auto points = ts::unseen_points(lib_path, pts, refs);
  auto v = judge_unseen(points, kRel, kAbs);
  std::cout << tockchar::check::unseen_report(points, v, kRel, kAbs);
  EXPECT_TRUE(v.passed);
}

TEST(UnseenPointGate, MissingLibraryIsNeverAPass) {
  std::vector<ts::GridPoint> pts{{0.1, 0.01}};
  std::vector<ts::SpiceReference> refs{{0.05, 0.05, 0.05, 0.05, true}};
  EXPECT_THROW(ts::unseen_points("/nonexistent/nokit.lib", pts, refs), tockchar::check::CheckError);
}

TEST(UnseenPointGate, TruncatedLibraryIsNeverAPass) {
  const std::string dir = ts::fresh_temp_dir("unseen_trunc");
  std::string text = ts::read_text(ts::main_library());
  ts::write_text(dir + "/cut.lib", text.substr(0, text.size() / 2));
  std::vector<ts::GridPoint> pts{{0.1, 0.01}};
  std::vector<ts::SpiceReference> refs{{0.05, 0.05, 0.05, 0.05, true}};
  EXPECT_THROW(ts::unseen_points(dir + "/cut.lib", pts, refs), tockchar::check::CheckError);
  std::filesystem::remove_all(dir);
}

// ---- the judge ----

TEST(UnseenJudge, JustInsideTheRelativeBoundPasses) {
  // 1 ns reference: bound 50 ps; 49.9 ps off on both sides passes.
  EXPECT_TRUE(judge_unseen(all_classes(1.0, 1.0499), kRel, kAbs).passed);
  EXPECT_TRUE(judge_unseen(all_classes(1.0, 0.9501), kRel, kAbs).passed);
}

TEST(UnseenJudge, JustPastTheRelativeBoundFailsOnEachSide) {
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

TEST(UnseenJudge, OneClassFailingAloneFailsTheGateAndIsNamed) {
  for (const auto& bad : tockchar::check::unseen_tables()) {
    for (double sta : {1.06, 0.94}) {
      auto pts = all_classes(1.0, 1.01);
      for (auto& p : pts)
        if (p.table == bad) p.sta = sta;
      auto v = judge_unseen(pts, kRel, kAbs);
      EXPECT_FALSE(v.passed) << bad;
      for (const auto& c : v.classes) EXPECT_EQ(c.pass, c.table != bad) << bad << " / " << c.table;
    }
  }
}

TEST(UnseenJudge, WorstPointIsTheGreatestErrorInEitherOrder) {
  std::vector<UnseenPoint> a{{"cell_rise", 0.1, 0.01, 1.0, 1.01}, {"cell_rise", 0.2, 0.02, 1.0, 1.04}};
  for (const auto& t : {"cell_fall", "rise_transition", "fall_transition"}) a.push_back({t, 0.1, 0.01, 1.0, 1.0});
  auto b = a;
  std::swap(b[0], b[1]);
  auto va = judge_unseen(a, kRel, kAbs), vb = judge_unseen(b, kRel, kAbs);
  EXPECT_NEAR(va.classes[0].worst_error, 0.04, 1e-12);
  EXPECT_NEAR(vb.classes[0].worst_error, 0.04, 1e-12);
  EXPECT_EQ(a[va.classes[0].worst].slew, 0.2);
  EXPECT_EQ(b[vb.classes[0].worst].slew, 0.2);
}

TEST(UnseenJudge, AMissingTableTypeIsUndecidedAndThrows) {
  auto pts = all_classes(1.0, 1.0);
  pts.pop_back();
  EXPECT_THROW(judge_unseen(pts, kRel, kAbs), tockchar::check::CheckError);
}

TEST(UnseenJudge, AnUnknownTableTypeThrows) {
  auto pts = all_classes(1.0, 1.0);
  pts[0].table = "cell_sideways";
  EXPECT_THROW(judge_unseen(pts, kRel, kAbs), tockchar::check::CheckError);
}
