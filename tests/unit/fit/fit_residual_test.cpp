// The fit report's worst residuals (greatest absolute and greatest relative,
// and where the relative one is) on unequal residuals, with the samples given
// in either order.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>

#include "fit/table_fit.h"

using tockchar::fit::Sample;

namespace {

std::vector<Sample> curved_samples() {
  // A surface that is not bilinear (x*x term), so residuals are unequal.
  const std::vector<double> xs = tockchar::fit::dense_axis({0.0, 1.0, 3.0}, 4);
  const std::vector<double> ys = tockchar::fit::dense_axis({0.0, 2.0, 5.0}, 4);
  std::vector<Sample> s;
  for (double x : xs)
    for (double y : ys) s.push_back({x, y, 0.05 + 0.3 * x * x + 0.1 * y + 0.02 * x * y});
  return s;
}

}  // namespace

TEST(FitResidual, WorstResidualsAreTheGreatestInEitherSampleOrder) {
  const std::vector<double> i1{0.0, 1.0, 3.0}, i2{0.0, 2.0, 5.0};
  auto s = curved_samples();
  auto forward = tockchar::fit::fit_table(i1, i2, s, 0.04);
  std::reverse(s.begin(), s.end());
  auto backward = tockchar::fit::fit_table(i1, i2, s, 0.04);
  // Recompute them here from the fitted table.
  double max_abs = 0, max_rel = 0, wx = -1, wy = -1;
  for (const auto& p : s) {
    double r = std::fabs(tockchar::fit::bilinear(forward.table, p.x, p.y) - p.value);
    max_abs = std::max(max_abs, r);
    double rel = r / std::max(std::fabs(p.value), 0.04);
    if (rel > max_rel) {
      max_rel = rel;
      wx = p.x;
      wy = p.y;
    }
  }
  ASSERT_GT(max_abs, 1e-3);  // the residuals really differ from zero
  for (const auto* f : {&forward, &backward}) {
    EXPECT_NEAR(f->max_abs_residual, max_abs, 1e-12);
    EXPECT_NEAR(f->max_rel_residual, max_rel, 1e-12);
    EXPECT_DOUBLE_EQ(f->worst_x, wx);
    EXPECT_DOUBLE_EQ(f->worst_y, wy);
  }
  // The least residual is far below the greatest: a min-for-max swap would show.
  double min_abs = 1e9;
  for (const auto& p : s) min_abs = std::min(min_abs, std::fabs(tockchar::fit::bilinear(forward.table, p.x, p.y) - p.value));
  EXPECT_LT(min_abs, 0.5 * forward.max_abs_residual);
}
