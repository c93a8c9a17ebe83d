// Lawson's minimax fit of NLDM nodes (fit_table_minimax): never worse than
// its least-squares start, exact on bilinear data, reports the greatest
// residual-to-bound ratio and where it is, and refuses what it cannot fit.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <random>
#include <string>
#include <vector>

#include "fit/table_fit.h"

using tockchar::fit::bilinear;
using tockchar::fit::dense_axis;
using tockchar::fit::fit_bound;
using tockchar::fit::fit_table;
using tockchar::fit::fit_table_minimax;
using tockchar::fit::FitError;
using tockchar::fit::FitSpec;
using tockchar::fit::Sample;
using tockchar::fit::Table2;
using tockchar::fit::TableFit;

namespace {

// The hd grid's first, middle and last slews and loads (library units).
const std::vector<double> kIndex1{0.01, 0.1224745, 1.5};
const std::vector<double> kIndex2{0.0005, 0.0095206, 0.1812843};

std::vector<Sample> dense_samples(const std::function<double(double, double)>& f, int parts = 4) {
  std::vector<Sample> s;
  for (double x : dense_axis(kIndex1, parts))
    for (double y : dense_axis(kIndex2, parts)) s.push_back({x, y, f(x, y)});
  return s;
}

// A smooth function bilinear interpolation cannot represent: its corners all
// differ, and it curves along both axes.
double bowl(double x, double y) { return 0.02 + 0.3 * x * x + 20.0 * y * y + 0.5 * x * y; }

// A kink across the slew axis inside the middle interval, on a slope in the load.
double kink(double x, double y) { return 0.05 + 0.4 * std::fabs(x - 0.6) + 2.0 * y + 0.1 * x; }

// The worst |bilinear - value| / bound over `samples` for a table, computed
// here, not by the fit.
struct Worst {
  double ratio = -1;
  double x = 0, y = 0;
};
Worst worst_ratio(const Table2& t, const std::vector<Sample>& samples, const FitSpec& spec) {
  Worst w;
  for (const auto& s : samples) {
    const double r = std::fabs(bilinear(t, s.x, s.y) - s.value) / fit_bound(spec, s.value);
    if (r > w.ratio) w = {r, s.x, s.y};
  }
  return w;
}

// The least-squares fit that fit_table_minimax starts from: fit_table
// weighted by 1 / max(|v|, abs / rel), which is rel / bound(v).
TableFit least_squares(const std::vector<Sample>& samples, const FitSpec& spec) {
  return fit_table(kIndex1, kIndex2, samples, spec.abs / spec.rel);
}

void expect_tables_near(const Table2& a, const Table2& b, double tol) {
  ASSERT_EQ(a.values.size(), b.values.size());
  for (size_t i = 0; i < a.values.size(); ++i)
    for (size_t j = 0; j < a.values[i].size(); ++j) EXPECT_NEAR(a.values[i][j], b.values[i][j], tol) << i << "," << j;
}

}  // namespace

TEST(FitBound, IsTheGreaterOfTheRelativeAndTheAbsoluteTerm) {
  const FitSpec spec{0.05, 0.002, 200};  // the terms meet at |v| = 0.04
  EXPECT_DOUBLE_EQ(fit_bound(spec, 0.041), 0.05 * 0.041);  // the relative term, just past the meeting point
  EXPECT_DOUBLE_EQ(fit_bound(spec, 0.039), 0.002);         // the absolute term, just before it
  EXPECT_DOUBLE_EQ(fit_bound(spec, -0.041), 0.05 * 0.041);  // on |v|
  EXPECT_DOUBLE_EQ(fit_bound(spec, -0.039), 0.002);
  EXPECT_DOUBLE_EQ(fit_bound(spec, 0.0), 0.002);
}

TEST(MinimaxFit, WorstRatioIsNeverAboveTheLeastSquaresOnesAndBelowItOnCurvedData) {
  const FitSpec spec{0.05, 0.002, 200};
  using Function = std::pair<std::string, double (*)(double, double)>;
  for (const auto& [name, f] : std::vector<Function>{{"bowl", bowl}, {"kink", kink}}) {
    const auto samples = dense_samples(f);
    // The corners of the table all differ.
    const double c[4] = {f(kIndex1.front(), kIndex2.front()), f(kIndex1.front(), kIndex2.back()),
                         f(kIndex1.back(), kIndex2.front()), f(kIndex1.back(), kIndex2.back())};
    for (int a = 0; a < 4; ++a)
      for (int b = a + 1; b < 4; ++b) ASSERT_NE(c[a], c[b]) << name;
    const TableFit ls = least_squares(samples, spec);
    const double ls_worst = worst_ratio(ls.table, samples, spec).ratio;
    const TableFit mm = fit_table_minimax(kIndex1, kIndex2, samples, spec);
    const double mm_worst = worst_ratio(mm.table, samples, spec).ratio;
    EXPECT_NEAR(mm.max_bound_ratio, mm_worst, 1e-12 * mm_worst) << name;
    // The least-squares fit leaves real error: this is not an exact case.
    EXPECT_GT(ls_worst, 0.05) << name;
    EXPECT_LE(mm_worst, ls_worst) << name;
    // Strictly better: the least-squares fit spends accuracy where the error
    // is already small, and minimax levels the worst points down.
    EXPECT_LT(mm_worst, ls_worst) << name;
    // On the bowl by a tenth or more (on the kink, whose error sits in one
    // interval, by less).
    if (name == "bowl") {
      EXPECT_LT(mm_worst, 0.9 * ls_worst) << name;
    }
    std::printf("%s: worst residual / bound: least squares %.4f, minimax %.4f (%d iterations)\n", name.c_str(), ls_worst,
                mm_worst, mm.iterations);
    EXPECT_GT(mm.iterations, 0) << name;
    EXPECT_EQ(mm.samples, static_cast<int>(samples.size())) << name;
  }
}

TEST(MinimaxFit, BilinearDataIsFittedWithResidualsOfAlmostZero) {
  std::mt19937 rng{42};
  std::uniform_real_distribution<double> u(0.05, 1.0);
  Table2 nodes{kIndex1, kIndex2, {}};
  for (size_t i = 0; i < kIndex1.size(); ++i) {
    nodes.values.emplace_back();
    for (size_t j = 0; j < kIndex2.size(); ++j) nodes.values.back().push_back(u(rng));
  }
  const auto samples = dense_samples([&](double x, double y) { return bilinear(nodes, x, y); });
  const TableFit mm = fit_table_minimax(kIndex1, kIndex2, samples, FitSpec{0.05, 0.002, 200});
  EXPECT_LT(mm.max_abs_residual, 1e-12);
  EXPECT_LT(mm.max_bound_ratio, 1e-9);
  expect_tables_near(mm.table, nodes, 1e-12);
}

TEST(MinimaxFit, MaxBoundRatioIsTheGreatestRatioInEitherSampleOrder) {
  // The least-squares start (no reweighting), whose ratios all differ, so a
  // fit that reported the least ratio, or the first or last sample's, fails.
  const FitSpec spec{0.05, 0.002, 0};
  auto samples = dense_samples(bowl);
  for (int order = 0; order < 2; ++order) {
    if (order == 1) std::reverse(samples.begin(), samples.end());
    const TableFit fit = fit_table_minimax(kIndex1, kIndex2, samples, spec);
    const Worst w = worst_ratio(fit.table, samples, spec);
    double least = 1e300;
    for (const auto& s : samples)
      least = std::min(least, std::fabs(bilinear(fit.table, s.x, s.y) - s.value) / fit_bound(spec, s.value));
    ASSERT_LT(least, 0.5 * w.ratio) << "the ratios are not spread enough to tell least from greatest";
    EXPECT_NEAR(fit.max_bound_ratio, w.ratio, 1e-12 * w.ratio) << "order " << order;
    // worst_x / worst_y name the sample with that ratio.
    EXPECT_DOUBLE_EQ(fit.worst_x, w.x) << "order " << order;
    EXPECT_DOUBLE_EQ(fit.worst_y, w.y) << "order " << order;
  }
}

TEST(MinimaxFit, WorstPointNamesWhereTheReweightedFitIsWorst) {
  const FitSpec spec{0.05, 0.002, 200};
  auto samples = dense_samples(kink);
  for (int order = 0; order < 2; ++order) {
    if (order == 1) std::reverse(samples.begin(), samples.end());
    const TableFit fit = fit_table_minimax(kIndex1, kIndex2, samples, spec);
    // Minimax levels several points to nearly one ratio; the named point is
    // one of those with the greatest, whichever it is.
    const double v = kink(fit.worst_x, fit.worst_y);
    const double at_named = std::fabs(bilinear(fit.table, fit.worst_x, fit.worst_y) - v) / fit_bound(spec, v);
    EXPECT_NEAR(at_named, fit.max_bound_ratio, 1e-12 * fit.max_bound_ratio) << "order " << order;
    EXPECT_NEAR(fit.max_bound_ratio, worst_ratio(fit.table, samples, spec).ratio, 1e-12 * fit.max_bound_ratio);
  }
}

TEST(MinimaxFit, AnIterationLimitOfZeroReturnsTheLeastSquaresStart) {
  const FitSpec spec{0.05, 0.002, 0};
  const auto samples = dense_samples(bowl);
  const TableFit mm = fit_table_minimax(kIndex1, kIndex2, samples, spec);
  const TableFit ls = least_squares(samples, spec);
  EXPECT_EQ(mm.iterations, 0);
  expect_tables_near(mm.table, ls.table, 1e-10);
  // One iteration more moves it (the data is not bilinear).
  const TableFit one = fit_table_minimax(kIndex1, kIndex2, samples, FitSpec{0.05, 0.002, 1});
  EXPECT_EQ(one.iterations, 1);
  EXPECT_LT(one.max_bound_ratio, mm.max_bound_ratio);
}

TEST(MinimaxFit, ANodeNoSampleTouchesIsRankDeficientAndThrows) {
  // Many samples, all inside the first cell: the nodes of the last row and
  // column have no weight from any of them.
  std::vector<Sample> samples;
  for (double x : dense_axis({kIndex1[0], kIndex1[1]}, 6))
    for (double y : dense_axis({kIndex2[0], kIndex2[1]}, 6)) samples.push_back({x, y, bowl(x, y)});
  ASSERT_GT(samples.size(), kIndex1.size() * kIndex2.size());
  try {
    fit_table_minimax(kIndex1, kIndex2, samples, FitSpec{0.05, 0.002, 200});
    FAIL() << "a node without samples was given a value";
  } catch (const FitError& e) {
    EXPECT_NE(std::string(e.what()).find("rank deficient"), std::string::npos) << e.what();
  }
}

TEST(MinimaxFit, NonPositiveBoundOrNegativeIterationsThrow) {
  const auto samples = dense_samples(bowl);
  for (const FitSpec bad : {FitSpec{0.0, 0.002, 200}, FitSpec{-0.05, 0.002, 200}, FitSpec{0.05, 0.0, 200},
                            FitSpec{0.05, -0.002, 200}, FitSpec{0.05, 0.002, -1}}) {
    EXPECT_THROW(fit_table_minimax(kIndex1, kIndex2, samples, bad), FitError)
        << bad.rel << " " << bad.abs << " " << bad.iterations;
  }
  // Just inside each: the least positive terms and no iteration at all.
  EXPECT_NO_THROW(fit_table_minimax(kIndex1, kIndex2, samples, FitSpec{1e-12, 1e-12, 0}));
}
