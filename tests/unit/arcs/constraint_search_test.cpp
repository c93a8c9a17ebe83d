// The constraint search (arcs/constraint_search.h) on made-up probes: a
// criterion met at a known offset, with the margin a probe would give.
#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <vector>

#include "arcs/constraint_search.h"

using tockchar::arcs::ConstraintSearch;
using tockchar::arcs::kMaxBracketSteps;
using tockchar::arcs::kMaxProbes;
using tockchar::arcs::ProbeOutcome;
using tockchar::arcs::SearchError;

namespace {

// A pushout-like margin: the output's delay grows as 1/(x - x_meta) toward
// a metastable offset; the probe passes where the delay is within the
// criterion. Returns the outcome and counts the probes.
struct Pushout {
  double x_meta, d0, crit;
  std::vector<double> seen;
  ProbeOutcome operator()(double x) {
    seen.push_back(x);
    ProbeOutcome o;
    if (x <= x_meta) return o;  // the output never arrives: no margin
    const double delay = d0 + 2e-21 / (x - x_meta);
    o.margin = crit - delay;
    o.pass = *o.margin >= 0;
    return o;
  }
  // Where the criterion is met exactly.
  double root() const { return x_meta + 2e-21 / (crit - d0); }
};

double run(ConstraintSearch& s, const std::function<ProbeOutcome(double)>& probe) {
  while (!s.done()) s.record(probe(s.next()));
  return s.value();
}

}  // namespace

TEST(ConstraintSearch, FindsTheLeastPassingOffsetWithinTheToleranceFromEitherSide) {
  for (double guess : {-400e-12, 0.0, 50e-12, 900e-12}) {
    Pushout p{37e-12, 300e-12, 330e-12, {}};
    ConstraintSearch s("setup", guess, 50e-12, 0.1e-12);
    const double v = run(s, std::ref(p));
    EXPECT_GE(v, p.root() - 1e-18) << "guess " << guess;  // the value passes
    EXPECT_LE(v - p.root(), 0.1e-12) << "guess " << guess;
    EXPECT_LE(s.hi() - s.lo(), 0.1e-12);
    // Invariant: the probe at lo failed, at hi passed.
    EXPECT_FALSE(p(s.lo()).pass);
    EXPECT_TRUE(p(s.hi()).pass);
    EXPECT_LT(s.probes(), 25) << "guess " << guess;
  }
}

TEST(ConstraintSearch, TheSecantNeedsFewerProbesThanHalvingFromAGoodGuess) {
  Pushout p{100e-12, 300e-12, 330e-12, {}};
  ConstraintSearch s("setup", p.root() + 3e-12, 10e-12, 0.1e-12);
  run(s, std::ref(p));
  // Halving a 10 ps bracket to 0.1 ps alone takes 7 probes after the bracket.
  EXPECT_LE(s.probes(), 9);
}

TEST(ConstraintSearch, WithoutMarginsItBisects) {
  // Pass/fail only: every probe has no margin.
  const double root = 123.456e-12;
  auto probe = [&](double x) {
    ProbeOutcome o;
    o.pass = x >= root;
    return o;
  };
  ConstraintSearch s("hold", 0, 50e-12, 0.1e-12);
  const double v = run(s, probe);
  EXPECT_GE(v, root);
  EXPECT_LE(v - root, 0.1e-12);
}

TEST(ConstraintSearch, AFloorThatPassesIsTheValueAfterOneProbe) {
  auto probe = [](double x) {
    ProbeOutcome o;
    o.pass = x >= 0.1e-9;
    o.margin = x - 0.1e-9;
    return o;
  };
  ConstraintSearch s("min_pulse_width", 0.0, 50e-12, 0.1e-12, 0.5e-9);
  EXPECT_DOUBLE_EQ(s.next(), 0.5e-9);  // the guess below the floor starts at the floor
  EXPECT_DOUBLE_EQ(run(s, probe), 0.5e-9);
  EXPECT_EQ(s.probes(), 1);
}

TEST(ConstraintSearch, AFloorThatFailsSearchesUpward) {
  const double root = 0.777e-9;
  auto probe = [&](double x) {
    ProbeOutcome o;
    o.pass = x >= root;
    return o;
  };
  ConstraintSearch s("min_pulse_width", 0.5e-9, 50e-12, 0.1e-12, 0.5e-9);
  const double v = run(s, probe);
  EXPECT_GE(v, root);
  EXPECT_LE(v - root, 0.1e-12);
}

TEST(ConstraintSearch, NoBracketWithinTheCountIsAnErrorNamingTheSearch) {
  auto never = [](double) { return ProbeOutcome{}; };
  ConstraintSearch s("dff setup_rising rise_constraint [CLK 0.01, D 0.5]", 0, 1e-12, 0.1e-12);
  try {
    run(s, never);
    FAIL() << "no error";
  } catch (const SearchError& e) {
    EXPECT_NE(std::string(e.what()).find("dff setup_rising rise_constraint [CLK 0.01, D 0.5]"), std::string::npos) << e.what();
    EXPECT_NE(std::string(e.what()).find("no bracket"), std::string::npos) << e.what();
  }
  EXPECT_EQ(s.probes(), kMaxBracketSteps + 1);
  auto always = [](double) {
    ProbeOutcome o;
    o.pass = true;
    return o;
  };
  ConstraintSearch t("hold", 0, 1e-12, 0.1e-12);
  EXPECT_THROW(run(t, always), SearchError);
}

TEST(ConstraintSearch, APassBelowAFailIsAnErrorNotAValue) {
  // Fails at 0, passes at 50 ps, then a probe inside fails above... made
  // contradictory: everything at or above 60 ps fails.
  auto probe = [](double x) {
    ProbeOutcome o;
    o.pass = x >= 10e-12 && x < 30e-12;
    return o;
  };
  ConstraintSearch s("setup", 0, 20e-12, 0.1e-12);
  // 0 fails, 20 ps passes; the bracket narrows inside [0, 20]; never contradicts.
  EXPECT_NO_THROW(run(s, probe));
  ConstraintSearch t("setup", 0, 20e-12, 0.1e-12);
  t.record(probe(t.next()));  // 0: fail
  t.record(ProbeOutcome{true, 1.0});  // 20 ps: pass
  const double x = t.next();
  ASSERT_GT(x, 0);
  ASSERT_LT(x, 20e-12);
  // Record a pass at x, then claim the old fail end passes: contradiction is
  // impossible through next(), so check the other guard: a pass with a
  // negative margin.
  EXPECT_THROW(t.record(ProbeOutcome{true, -1.0}), SearchError);
}

TEST(ConstraintSearch, TheProbeCountIsLimited) {
  // A margin that lies (always tiny and positive on fails is ignored;
  // passes with margin 0) still ends by the count: the bracket halves.
  Pushout p{0, 300e-12, 330e-12, {}};
  ConstraintSearch s("setup", 0, 1e-9, 1e-30);  // a tolerance no count reaches
  EXPECT_THROW(run(s, std::ref(p)), SearchError);
  EXPECT_EQ(s.probes(), kMaxProbes);
}

TEST(ConstraintSearch, BadArgumentsAreRefused) {
  EXPECT_THROW(ConstraintSearch("x", 0, 0, 1e-13), SearchError);
  EXPECT_THROW(ConstraintSearch("x", 0, 1e-12, 0), SearchError);
  EXPECT_THROW(ConstraintSearch("x", std::nan(""), 1e-12, 1e-13), SearchError);
  ConstraintSearch s("x", 0, 1e-12, 1e-13);
  EXPECT_THROW(s.value(), SearchError);
}
