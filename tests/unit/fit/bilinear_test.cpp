// Bilinear interpolation on an NLDM grid: exact at nodes, linear in each
// axis between them, and no extrapolation.
#include "fit/bilinear.h"

#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <random>
#include <vector>

using tockchar::fit::bilinear;
using tockchar::fit::FitError;
using tockchar::fit::interval_of;
using tockchar::fit::Table2;

namespace {

// 3 rows (index_1) by 4 columns (index_2), unevenly spaced; all twelve
// values differ and are not themselves bilinear.
Table2 grid() {
  Table2 t;
  t.index_1 = {0.1, 0.4, 1.0};
  t.index_2 = {0.01, 0.05, 0.2, 0.5};
  t.values = {{1.0, 2.5, 4.0, 7.5},   //
              {1.7, 3.1, 5.9, 8.2},   //
              {2.2, 4.4, 6.3, 9.9}};  //
  return t;
}

constexpr double kTol = 1e-12;

}  // namespace

TEST(Bilinear, ExactAtEveryNode) {
  const Table2 t = grid();
  for (size_t i = 0; i < t.index_1.size(); ++i)
    for (size_t j = 0; j < t.index_2.size(); ++j)
      EXPECT_NEAR(bilinear(t, t.index_1[i], t.index_2[j]), t.values[i][j], kTol) << i << "," << j;
}

TEST(Bilinear, OffGridInBothAxesInTheFirstCell) {
  // x = 0.16: tx = (0.16-0.1)/0.3 = 0.2;  y = 0.02: ty = (0.02-0.01)/0.04 = 0.25
  // 0.8*0.75*1.0 + 0.2*0.75*1.7 + 0.8*0.25*2.5 + 0.2*0.25*3.1 = 0.6 + 0.255 + 0.5 + 0.155
  EXPECT_NEAR(bilinear(grid(), 0.16, 0.02), 1.51, kTol);
}

TEST(Bilinear, OffGridInAnInnerInterval) {
  // x = 0.25: tx = 0.5 in [0.1, 0.4];  y = 0.125: ty = 0.5 in [0.05, 0.2]
  // 0.25 * (2.5 + 3.1 + 4.0 + 5.9)
  EXPECT_NEAR(bilinear(grid(), 0.25, 0.125), 3.875, kTol);
}

TEST(Bilinear, LastIntervalOfIndex1) {
  // x = 0.85: tx = 0.45/0.6 = 0.75 in [0.4, 1.0];  y = 0.03: ty = 0.5 in [0.01, 0.05]
  // 0.25*0.5*1.7 + 0.75*0.5*2.2 + 0.25*0.5*3.1 + 0.75*0.5*4.4
  EXPECT_NEAR(bilinear(grid(), 0.85, 0.03), 3.075, kTol);
}

TEST(Bilinear, LastIntervalOfIndex2) {
  // x = 0.25: tx = 0.5;  y = 0.35: ty = 0.15/0.3 = 0.5 in [0.2, 0.5]
  // 0.25 * (4.0 + 5.9 + 7.5 + 8.2)
  EXPECT_NEAR(bilinear(grid(), 0.25, 0.35), 6.4, kTol);
}

TEST(Bilinear, LastIntervalBothAxes) {
  // x = 0.7: tx = 0.5 in [0.4, 1.0];  y = 0.44: ty = 0.24/0.3 = 0.8 in [0.2, 0.5]
  // 0.5*0.2*5.9 + 0.5*0.2*6.3 + 0.5*0.8*8.2 + 0.5*0.8*9.9 = 0.59 + 0.63 + 3.28 + 3.96
  EXPECT_NEAR(bilinear(grid(), 0.7, 0.44), 8.46, kTol);
}

TEST(Bilinear, LastNodeAndLastEdges) {
  const Table2 t = grid();
  EXPECT_NEAR(bilinear(t, 1.0, 0.5), 9.9, kTol);
  EXPECT_NEAR(bilinear(t, 1.0, 0.03), 0.5 * (2.2 + 4.4), kTol);  // on the last row
  EXPECT_NEAR(bilinear(t, 0.25, 0.5), 0.5 * (7.5 + 8.2), kTol);  // on the last column
  EXPECT_EQ(interval_of(t.index_1, 1.0), 1u);
  EXPECT_EQ(interval_of(t.index_2, 0.5), 2u);
}

TEST(Bilinear, IntervalOfANodeIsTheIntervalBelowIt) {
  const std::vector<double> axis{0.1, 0.4, 1.0};
  EXPECT_EQ(interval_of(axis, 0.1), 0u);
  EXPECT_EQ(interval_of(axis, 0.4), 0u);
  EXPECT_EQ(interval_of(axis, 0.40001), 1u);
  EXPECT_EQ(interval_of(axis, 1.0), 1u);
}

TEST(Bilinear, OutsideTheGridThrows) {
  const Table2 t = grid();
  EXPECT_THROW(bilinear(t, 0.0999, 0.1), FitError);
  EXPECT_THROW(bilinear(t, 1.0001, 0.1), FitError);
  EXPECT_THROW(bilinear(t, 0.5, 0.0099), FitError);
  EXPECT_THROW(bilinear(t, 0.5, 0.5001), FitError);
  EXPECT_THROW(bilinear(t, 2.0, 2.0), FitError);
}

// A NaN query is not inside the grid either: it must be refused, not
// answered with NaN.
TEST(Bilinear, NanQueryThrows) {
  const Table2 t = grid();
  const double nan = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(bilinear(t, nan, 0.1), FitError);
  EXPECT_THROW(bilinear(t, 0.5, nan), FitError);
}

TEST(Bilinear, MalformedTablesThrow) {
  Table2 t = grid();
  t.values.pop_back();
  EXPECT_THROW(bilinear(t, 0.2, 0.1), FitError);
  t = grid();
  t.values[1].pop_back();
  EXPECT_THROW(bilinear(t, 0.2, 0.1), FitError);
  t = grid();
  t.index_2 = {0.01, 0.2, 0.05, 0.5};  // not increasing
  EXPECT_THROW(bilinear(t, 0.2, 0.1), FitError);
  EXPECT_THROW(interval_of({0.5}, 0.5), FitError);
  EXPECT_THROW(interval_of({0.5, 0.5}, 0.5), FitError);
}

TEST(Bilinear, ReproducesAGloballyBilinearFunctionEverywhere) {
  // f = a + b x + c y + d x y is bilinear in every cell, so interpolating its
  // node values gives f itself at any point of the grid.
  auto f = [](double x, double y) { return 0.3 - 1.2 * x + 4.5 * y + 7.25 * x * y; };
  Table2 t;
  t.index_1 = {0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5};
  t.index_2 = {0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813};
  for (double x : t.index_1) {
    t.values.emplace_back();
    for (double y : t.index_2) t.values.back().push_back(f(x, y));
  }
  std::mt19937 rng{42};
  std::uniform_real_distribution<double> ux(0.01, 1.5), uy(0.0005, 0.1813);
  for (int k = 0; k < 1000; ++k) {
    double x = ux(rng), y = uy(rng);
    EXPECT_NEAR(bilinear(t, x, y), f(x, y), 1e-12) << x << "," << y;
  }
}
