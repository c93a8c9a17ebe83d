// Least-squares fit of NLDM nodes: exact for bilinear data, refuses an
// unconstrained node, weights by relative error above a floor; dense axes.
#include "fit/table_fit.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <limits>
#include <random>
#include <vector>

using tockchar::fit::bilinear;
using tockchar::fit::dense_axis;
using tockchar::fit::fit_table;
using tockchar::fit::FitError;
using tockchar::fit::Sample;
using tockchar::fit::Table2;
using tockchar::fit::TableFit;

namespace {

const std::vector<double> kIndex1{0.01, 0.1224745, 1.5};
const std::vector<double> kIndex2{0.0005, 0.0095206, 0.1812843};

// Node values all different, drawn with a fixed seed.
Table2 random_nodes() {
  std::mt19937 rng{42};
  std::uniform_real_distribution<double> u(0.05, 1.0);
  Table2 t;
  t.index_1 = kIndex1;
  t.index_2 = kIndex2;
  for (size_t i = 0; i < kIndex1.size(); ++i) {
    t.values.emplace_back();
    for (size_t j = 0; j < kIndex2.size(); ++j) t.values.back().push_back(u(rng));
  }
  return t;
}

std::vector<Sample> dense_samples(const Table2& nodes, int parts) {
  std::vector<Sample> s;
  for (double x : dense_axis(nodes.index_1, parts))
    for (double y : dense_axis(nodes.index_2, parts)) s.push_back({x, y, bilinear(nodes, x, y)});
  return s;
}

}  // namespace

TEST(DenseAxis, FourPartsGiveThreeSubPointsPerIntervalAndTheNodes) {
  const std::vector<double> axis{0.0, 1.0, 3.0};
  auto d = dense_axis(axis, 4);
  const std::vector<double> want{0.0, 0.25, 0.5, 0.75, 1.0, 1.5, 2.0, 2.5, 3.0};
  ASSERT_EQ(d.size(), want.size());
  for (size_t k = 0; k < want.size(); ++k) EXPECT_NEAR(d[k], want[k], 1e-15) << k;
  // On a kit-like axis: every node is kept, with exactly 3 points strictly inside each interval.
  const std::vector<double> kit{0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5};
  auto dk = dense_axis(kit, 4);
  EXPECT_EQ(dk.size(), 4 * (kit.size() - 1) + 1);
  for (size_t n = 0; n < kit.size(); ++n) EXPECT_EQ(dk[4 * n], kit[n]) << n;
  for (size_t n = 0; n + 1 < kit.size(); ++n) {
    int inside = 0;
    for (double v : dk) inside += (v > kit[n] && v < kit[n + 1]) ? 1 : 0;
    EXPECT_EQ(inside, 3) << "interval " << n;
  }
}

TEST(DenseAxis, OnePartIsTheNodesAndZeroPartsThrows) {
  const std::vector<double> axis{0.1, 0.2, 0.7};
  EXPECT_EQ(dense_axis(axis, 1), axis);
  EXPECT_THROW(dense_axis(axis, 0), FitError);
}

TEST(FitTable, BilinearSamplesAreFittedExactly) {
  const Table2 nodes = random_nodes();
  const auto samples = dense_samples(nodes, 4);
  TableFit f = fit_table(kIndex1, kIndex2, samples, 0.04);
  EXPECT_EQ(f.samples, static_cast<int>(samples.size()));
  EXPECT_EQ(f.table.index_1, kIndex1);
  EXPECT_EQ(f.table.index_2, kIndex2);
  for (size_t i = 0; i < 3; ++i)
    for (size_t j = 0; j < 3; ++j) EXPECT_NEAR(f.table.values[i][j], nodes.values[i][j], 1e-9) << i << "," << j;
  EXPECT_LT(f.max_abs_residual, 1e-9);
  EXPECT_LT(f.max_rel_residual, 1e-8);
}

TEST(FitTable, RandomlyPlacedBilinearSamplesAreFittedExactly) {
  const Table2 nodes = random_nodes();
  std::mt19937 rng{42};
  std::uniform_real_distribution<double> ux(kIndex1.front(), kIndex1.back()), uy(kIndex2.front(), kIndex2.back());
  std::vector<Sample> samples;
  // Nodes included so every node is constrained however the draws fall.
  for (double x : kIndex1)
    for (double y : kIndex2) samples.push_back({x, y, bilinear(nodes, x, y)});
  for (int k = 0; k < 200; ++k) {
    double x = ux(rng), y = uy(rng);
    samples.push_back({x, y, bilinear(nodes, x, y)});
  }
  TableFit f = fit_table(kIndex1, kIndex2, samples, 0.04);
  for (size_t i = 0; i < 3; ++i)
    for (size_t j = 0; j < 3; ++j) EXPECT_NEAR(f.table.values[i][j], nodes.values[i][j], 1e-9) << i << "," << j;
}

TEST(FitTable, NodeWithNoNearbySampleIsRankDeficientAndThrows) {
  const Table2 nodes = random_nodes();
  // Drop every sample of the last cell (both axes past their middle node):
  // the corner node (2, 2) then has no sample near it.
  std::vector<Sample> samples;
  for (const Sample& s : dense_samples(nodes, 4))
    if (!(s.x > kIndex1[1] && s.y > kIndex2[1])) samples.push_back(s);
  ASSERT_GT(samples.size(), 9u);  // enough samples in number, just not there
  EXPECT_THROW(fit_table(kIndex1, kIndex2, samples, 0.04), FitError);
}

TEST(FitTable, FewerSamplesThanNodesThrows) {
  const Table2 nodes = random_nodes();
  std::vector<Sample> samples;
  for (double x : kIndex1)
    for (double y : kIndex2) samples.push_back({x, y, bilinear(nodes, x, y)});
  samples.pop_back();
  EXPECT_THROW(fit_table(kIndex1, kIndex2, samples, 0.04), FitError);
}

TEST(FitTable, BadFloorNonFiniteValueOrOutsideSampleThrows) {
  const Table2 nodes = random_nodes();
  auto samples = dense_samples(nodes, 2);
  EXPECT_THROW(fit_table(kIndex1, kIndex2, samples, 0.0), FitError);
  EXPECT_THROW(fit_table(kIndex1, kIndex2, samples, -1.0), FitError);
  auto nan = samples;
  nan[3].value = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(fit_table(kIndex1, kIndex2, nan, 0.04), FitError);
  auto outside = samples;
  outside.push_back({2.0, 0.01, 1.0});
  EXPECT_THROW(fit_table(kIndex1, kIndex2, outside, 0.04), FitError);
}

namespace {

// Data a single bilinear cell cannot follow: f = 0.01 + (x + y)^2 on [0,1]^2,
// 0.01 at the origin and 4.01 at the far corner.
std::vector<Sample> curved_samples() {
  std::vector<Sample> s;
  const std::vector<double> axis{0.0, 1.0};
  for (double x : dense_axis(axis, 4))
    for (double y : dense_axis(axis, 4)) s.push_back({x, y, 0.01 + (x + y) * (x + y)});
  return s;
}

double sum_sq(const TableFit& f, const std::vector<Sample>& s, double floor) {
  double sum = 0;
  for (const auto& p : s) {
    double r = bilinear(f.table, p.x, p.y) - p.value;
    double w = floor > 0 ? 1.0 / std::max(std::fabs(p.value), floor) : 1.0;
    sum += r * r * w * w;
  }
  return sum;
}

}  // namespace

TEST(FitTable, FloorWeightingPenalisesALargeRelativeErrorAtASmallValue) {
  const std::vector<double> axis{0.0, 1.0};
  const auto s = curved_samples();
  // floor 1e-3 is below every value: each residual is weighed relative to its
  // value. floor 100 is above every value: every sample weighs alike (plain
  // least squares).
  TableFit rel = fit_table(axis, axis, s, 1e-3);
  TableFit abs = fit_table(axis, axis, s, 100.0);
  const double small = 0.01;  // the value at the origin
  const double rel_err_weighted = std::fabs(bilinear(rel.table, 0, 0) - small) / small;
  const double rel_err_plain = std::fabs(bilinear(abs.table, 0, 0) - small) / small;
  // Plain least squares misses the small value by a large fraction of itself;
  // the relative weighting pulls the fit onto it.
  EXPECT_GT(rel_err_plain, 1.0);
  EXPECT_LT(rel_err_weighted, 0.1 * rel_err_plain);
  // Each fit is optimal for its own measure.
  EXPECT_LE(sum_sq(rel, s, 1e-3), sum_sq(abs, s, 1e-3));
  EXPECT_LE(sum_sq(abs, s, 0), sum_sq(rel, s, 0));
  // And over all samples the worst error relative to the value is smaller.
  auto worst_rel = [&](const TableFit& f) {
    double w = 0;
    for (const auto& p : s) w = std::max(w, std::fabs(bilinear(f.table, p.x, p.y) - p.value) / std::fabs(p.value));
    return w;
  };
  EXPECT_LT(worst_rel(rel), worst_rel(abs));
  EXPECT_NEAR(rel.max_rel_residual, worst_rel(rel), 1e-12);  // floor below every value
}

TEST(FitTable, ValuesBelowTheFloorWeighAlike) {
  // With the floor above every |value| the weights are all 1/floor, so the
  // result does not depend on the floor: it is the plain least-squares fit.
  const std::vector<double> axis{0.0, 1.0};
  const auto s = curved_samples();
  TableFit a = fit_table(axis, axis, s, 5.0);
  TableFit b = fit_table(axis, axis, s, 500.0);
  for (size_t i = 0; i < 2; ++i)
    for (size_t j = 0; j < 2; ++j) EXPECT_NEAR(a.table.values[i][j], b.table.values[i][j], 1e-12);
  // The relative residual it reports is |r| / floor for such samples.
  EXPECT_NEAR(a.max_rel_residual * 5.0, a.max_abs_residual, 1e-12);
}

TEST(FitTable, WorstPointIsWhereTheRelativeResidualIsLargest) {
  const std::vector<double> axis{0.0, 1.0};
  std::vector<Sample> s;  // not symmetric in x and y, so the worst point is unique
  for (double x : dense_axis(axis, 4))
    for (double y : dense_axis(axis, 4)) s.push_back({x, y, 0.01 + (x + 2 * y) * (x + 2 * y)});
  TableFit f = fit_table(axis, axis, s, 0.04);
  double worst = 0, wx = -1, wy = -1;
  for (const auto& p : s) {
    double r = std::fabs(bilinear(f.table, p.x, p.y) - p.value) / std::max(std::fabs(p.value), 0.04);
    if (r > worst) {
      worst = r;
      wx = p.x;
      wy = p.y;
    }
  }
  EXPECT_NEAR(f.max_rel_residual, worst, 1e-12);
  EXPECT_EQ(f.worst_x, wx);
  EXPECT_EQ(f.worst_y, wy);
}
