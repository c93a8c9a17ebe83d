// Measure-stage tests on real ngspice runs: each deck under tests/cases/decks/
// fails in one way, goes through JobPool (real ngspice, run folders and cache
// in a temporary folder), and parse_measures must reject its log.
#include <gtest/gtest.h>

#include <string>
#include <vector>

#include "measure/measure_parser.h"
#include "run/job_pool.h"
#include "support/test_support.h"

namespace ts = tockchar::testing_support;
using tockchar::measure::MeasureError;
using tockchar::measure::parse_measures;
using tockchar::run::Job;
using tockchar::run::JobPool;
using tockchar::run::JobResult;
using tockchar::run::PoolConfig;

namespace {

// Runs tests/cases/decks/<file> once through a fresh JobPool.
JobResult run_case(const std::string& file) {
  const std::string deck = ts::read_text(ts::repo_path("tests/cases/decks/" + file));
  ts::TempDir tmp;
  PoolConfig cfg;
  cfg.workers = 1;
  cfg.run_root = (tmp.path() / "runs").string();
  cfg.cache_dir = (tmp.path() / "cache").string();
  JobPool pool(cfg);
  return pool.run_all({Job{file, deck, {}, ""}}).at(0);
}

// The error text parse_measures throws for this run, or "" when it does not throw.
std::string rejection(const JobResult& r, const std::vector<std::string>& expected) {
  try {
    parse_measures(r.log, r.name, expected, r.status);
  } catch (const MeasureError& e) {
    EXPECT_EQ(e.deck_name(), r.name);
    return e.what();
  }
  return "";
}

}  // namespace

TEST(MeasureParser, ReadsTheValuesOfARealPassingDeck) {
  const JobResult r = run_case("rc_ok.sp");
  ASSERT_EQ(r.status, 0) << r.log;
  const auto m = parse_measures(r.log, r.name, {"cell_rise", "vmax"}, r.status);
  // RC = 10 ps; from 50 % of the input edge to 50 % of the output: about
  // RC ln 2 = 6.9 ps plus part of the 10 ps edge.
  EXPECT_GT(m.values.at("cell_rise"), 5e-12);
  EXPECT_LT(m.values.at("cell_rise"), 12e-12);
  EXPECT_NEAR(m.values.at("vmax"), 1.8, 1e-3);
}

TEST(MeasureParser, RejectsARealNonConvergentDeck) {
  const JobResult r = run_case("nonconvergence_timestep.sp");
  const std::string what = rejection(r, {"vmax"});
  EXPECT_TRUE(ts::contains(what, "deck nonconvergence_timestep.sp: line ")) << what;
  EXPECT_TRUE(ts::contains(what, "ngspice did not converge")) << what;
  EXPECT_TRUE(ts::contains(what, "Timestep too small")) << what;
  // The log alone rejects it, whatever the exit status.
  EXPECT_THROW(parse_measures(r.log, r.name, {"vmax"}, 0), MeasureError);
}

TEST(MeasureParser, RejectsARealDeckWithAnOutOfIntervalMeasure) {
  const JobResult r = run_case("measure_out_of_interval.sp");
  EXPECT_EQ(r.status, 0) << "ngspice 45 exits 0 after a failed measure; the log must be read";
  const std::string what = rejection(r, {"vmax", "cell_rise_late"});
  EXPECT_TRUE(ts::contains(what, "measure 'cell_rise_late' failed: out of interval")) << what;
  // Also when the failed measure is not one the caller expects.
  EXPECT_THROW(parse_measures(r.log, r.name, {"vmax"}, r.status), MeasureError);
}

TEST(MeasureParser, RejectsARealDeckMissingAnExpectedValue) {
  const JobResult r = run_case("missing_measure.sp");
  EXPECT_EQ(r.status, 0) << r.log;
  const std::string what = rejection(r, {"cell_rise", "cell_fall"});
  EXPECT_EQ(what, "deck missing_measure.sp: expected measure 'cell_fall' is missing from the log");
}

TEST(MeasureParser, RejectsARealDeckThatExitsNonZero) {
  const JobResult r = run_case("nonzero_exit_unknown_model.sp");
  EXPECT_NE(r.status, 0) << r.log;
  EXPECT_EQ(r.attempts, 2);
  const std::string what = rejection(r, {"vmax"});
  EXPECT_TRUE(ts::contains(what, "ngspice exited with status " + std::to_string(r.status))) << what;
}
