// The step retry (run/step_retry) with real ngspice: a job whose transient
// ngspice stops early ("Timestep too small") is built again with its max step
// scaled by 0.97^attempt and rerun, at most kStepRetries times; a job that
// still stops is returned as it is and its reader (parse_measures) rejects it.
// Decks: tests/cases/decks/timestep_abort_at_1ps.sp (stops at 1 ps, passes at
// 0.97 ps) and timestep_abort.sp (stops at every step tried). Every pool has a
// fresh run_root, no cache, and one attempt a run, and counts its ngspice runs
// through a wrapper script, so "ran" is counted, not inferred.
#include "run/step_retry.h"

#include <gtest/gtest.h>

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "measure/measure_parser.h"
#include "support/test_support.h"

namespace fs = std::filesystem;
namespace ts = tockchar::testing_support;
using tockchar::measure::MeasureError;
using tockchar::measure::parse_measures;
using tockchar::measure::stopped_early;
using tockchar::run::Job;
using tockchar::run::JobPool;
using tockchar::run::JobResult;
using tockchar::run::kStepRetries;
using tockchar::run::kStepScale;
using tockchar::run::PoolConfig;
using tockchar::run::Rebuild;
using tockchar::run::run_with_step_retries;

namespace {

const char* kTranLine = ".tran 1p 3n 0 1p";

std::string case_deck(const std::string& file) { return ts::read_text(ts::repo_path("tests/cases/decks/" + file)); }

// The case deck with its max step (and print step) set to 1 ps * scale.
std::string deck_at_scale(const std::string& file, double scale) {
  char step[32];
  std::snprintf(step, sizeof step, "%.6g", 1e-12 * scale);
  return ts::replace_once(case_deck(file), kTranLine, std::string(".tran ") + step + " 3n 0 " + step);
}

// A stand-in for ngspice that notes each batch run (`-b`) in <dir>/ngspice_runs,
// then becomes the real ngspice from PATH.
std::string counting_ngspice(const fs::path& dir) {
  const fs::path script = dir / "ngspice_counting.sh";
  ts::write_text(script, "#!/bin/sh\n[ \"$1\" = -b ] && echo run >> '" + (dir / "ngspice_runs").string() +
                             "'\nexec ngspice \"$@\"\n");
  fs::permissions(script, fs::perms::owner_all);
  return script.string();
}

int ngspice_runs(const fs::path& dir) {
  std::ifstream in(dir / "ngspice_runs");
  int n = 0;
  std::string line;
  while (std::getline(in, line)) ++n;
  return n;
}

// A fresh run_root, no cache (every result comes from an ngspice run made
// here), one attempt a run (ngspice's exit 1 on a stop is not retried by the
// pool itself, so each run counted is one the step retry asked for).
PoolConfig pool_config(const ts::TempDir& tmp) {
  PoolConfig cfg;
  cfg.workers = 1;
  cfg.run_root = (tmp.path() / "runs").string();
  cfg.cache_dir = "";
  cfg.max_attempts = 1;
  cfg.ngspice = counting_ngspice(tmp.path());
  return cfg;
}

// The case deck as a job, and a rebuild that notes each scale it is asked for.
Job job_of(const std::string& name, const std::string& file) { return Job{name, case_deck(file), {}, ""}; }
Rebuild recording_rebuild(const std::string& name, const std::string& file, std::vector<double>* scales) {
  return [name, file, scales](double scale) {
    scales->push_back(scale);
    return Job{name, deck_at_scale(file, scale), {}, ""};
  };
}

std::string line_of(const std::string& text, int number) {
  std::istringstream in(text);
  std::string line;
  for (int n = 1; std::getline(in, line); ++n)
    if (n == number) return line;
  return "";
}

}  // namespace

TEST(StepRetry, TheCaseDecksHoldTheTranLineTheRebuildRewrites) {
  for (const char* file : {"timestep_abort.sp", "timestep_abort_at_1ps.sp"}) {
    const std::string deck = case_deck(file);
    EXPECT_NE(deck.find(kTranLine), std::string::npos) << file;
    EXPECT_EQ(deck.find(kTranLine), deck.rfind(kTranLine)) << file << ": more than one tran line";
  }
  EXPECT_NE(deck_at_scale("timestep_abort_at_1ps.sp", kStepScale).find(".tran 9.7e-13 3n 0 9.7e-13\n"), std::string::npos);
  EXPECT_NE(deck_at_scale("timestep_abort.sp", kStepScale * kStepScale).find(".tran 9.409e-13 3n 0 9.409e-13\n"),
            std::string::npos);
}

TEST(StepRetry, AJobThatStopsAt1psIsRerunOnceAt097psAndThatRunIsRead) {
  ts::TempDir tmp("step_retry_g");
  JobPool pool(pool_config(tmp));
  const std::string name = "timestep_abort_at_1ps";
  std::vector<double> scales;
  std::vector<JobResult> first;  // the first pass, as on_done sees it
  std::vector<std::pair<Job, JobResult>> reruns;
  const auto results = run_with_step_retries(
      pool, {job_of(name, "timestep_abort_at_1ps.sp")}, {recording_rebuild(name, "timestep_abort_at_1ps.sp", &scales)},
      [&](size_t, const JobResult& r) { first.push_back(r); }, &reruns);

  // The first attempt (max step 1 ps) stopped early.
  ASSERT_EQ(first.size(), 1u);
  EXPECT_TRUE(stopped_early(first[0].log)) << first[0].log;
  EXPECT_NE(first[0].status, 0) << "ngspice exits 1 when a batch transient stops";
  EXPECT_FALSE(first[0].from_cache);

  // One rerun, at 0.97 ps, which completed.
  ASSERT_EQ(scales.size(), 1u);
  EXPECT_DOUBLE_EQ(scales[0], kStepScale);
  ASSERT_EQ(reruns.size(), 1u);
  EXPECT_EQ(reruns[0].first.name, name);
  EXPECT_NE(reruns[0].first.deck.find(".tran 9.7e-13 3n 0 9.7e-13"), std::string::npos) << reruns[0].first.deck;
  EXPECT_EQ(reruns[0].second.status, 0) << reruns[0].second.log;
  EXPECT_FALSE(reruns[0].second.from_cache);
  EXPECT_FALSE(stopped_early(reruns[0].second.log)) << reruns[0].second.log;
  EXPECT_EQ(ngspice_runs(tmp.path()), 2);

  // The rerun's result replaced the first one, and it reads.
  ASSERT_EQ(results.size(), 1u);
  EXPECT_EQ(results[0].log, reruns[0].second.log);
  EXPECT_EQ(results[0].status, 0);
  const auto m = parse_measures(results[0].log, name, {"q_all", "lmax"}, results[0].status);
  ASSERT_EQ(m.values.count("q_all"), 1u);
  ASSERT_EQ(m.values.count("lmax"), 1u);
  // At 0.97 ps no time point falls in the 0.2 ps glitch, so the latch never
  // set and the loop never ran: that is why it completes.
  EXPECT_LT(m.values.at("lmax"), 0.5);
  EXPECT_NEAR(m.values.at("q_all"), 0.0, 1e-18);
}

TEST(StepRetry, AJobThatStopsAtEveryStepIsRerunTwiceThenTheLogReaderRejectsIt) {
  ts::TempDir tmp("step_retry_a");
  JobPool pool(pool_config(tmp));
  const std::string name = "timestep_abort";
  std::vector<double> scales;
  std::vector<std::pair<Job, JobResult>> reruns;
  const auto results = run_with_step_retries(pool, {job_of(name, "timestep_abort.sp")},
                                             {recording_rebuild(name, "timestep_abort.sp", &scales)}, nullptr, &reruns);

  ASSERT_EQ(kStepRetries, 2);
  ASSERT_EQ(scales.size(), 2u);
  EXPECT_DOUBLE_EQ(scales[0], kStepScale);
  EXPECT_DOUBLE_EQ(scales[1], kStepScale * kStepScale);
  ASSERT_EQ(reruns.size(), 2u);
  EXPECT_NE(reruns[0].first.deck.find(".tran 9.7e-13 3n 0 9.7e-13"), std::string::npos);
  EXPECT_NE(reruns[1].first.deck.find(".tran 9.409e-13 3n 0 9.409e-13"), std::string::npos);
  for (const auto& [job, r] : reruns) {
    EXPECT_EQ(job.name, name);
    EXPECT_TRUE(stopped_early(r.log)) << r.log;
    EXPECT_FALSE(r.from_cache);
  }
  EXPECT_EQ(ngspice_runs(tmp.path()), 3);

  // The last rerun is returned as it is: stopped.
  ASSERT_EQ(results.size(), 1u);
  const JobResult& last = results[0];
  EXPECT_EQ(last.log, reruns[1].second.log);
  EXPECT_TRUE(stopped_early(last.log));
  EXPECT_NE(last.status, 0);
  // ngspice read the deck and ran the transient: no netlist error stopped it.
  EXPECT_NE(last.log.find("Initial Transient Solution"), std::string::npos) << last.log;
  EXPECT_EQ(last.log.find("no simulations run"), std::string::npos) << last.log;
  EXPECT_EQ(last.log.find("Error"), std::string::npos) << last.log;

  // The log reader rejects it at its stop line (before the exit status), naming the deck.
  try {
    parse_measures(last.log, name, {"q_across"}, last.status);
    FAIL() << "a stopped transient was read:\n" << last.log;
  } catch (const MeasureError& e) {
    const std::string what = e.what();
    EXPECT_EQ(e.deck_name(), name);
    EXPECT_NE(what.find("deck " + name), std::string::npos) << what;
    EXPECT_NE(what.find("Timestep too small"), std::string::npos) << what;
    EXPECT_NE(what.find("did not converge"), std::string::npos) << what;
    EXPECT_EQ(what.find("exited with status"), std::string::npos) << what;
    ASSERT_GT(e.line_number(), 0) << what;
    EXPECT_NE(line_of(last.log, e.line_number()).find("Timestep too small"), std::string::npos)
        << "line " << e.line_number() << ": " << line_of(last.log, e.line_number());
  }
}

TEST(StepRetry, AJobWithoutARebuildIsNotRerun) {
  ts::TempDir tmp("step_retry_none");
  JobPool pool(pool_config(tmp));
  std::vector<double> scales;
  std::vector<std::pair<Job, JobResult>> reruns;
  // Job 0 stops early and has an empty Rebuild; job 1 stops early and has no
  // entry at all (the rebuild list is shorter than the jobs).
  const std::vector<Job> jobs{job_of("no_rebuild", "timestep_abort.sp"), job_of("past_the_list", "timestep_abort.sp")};
  const auto results = run_with_step_retries(pool, jobs, {Rebuild{}}, nullptr, &reruns);
  EXPECT_TRUE(reruns.empty());
  EXPECT_EQ(ngspice_runs(tmp.path()), 2);
  ASSERT_EQ(results.size(), 2u);
  for (size_t i = 0; i < results.size(); ++i) {
    EXPECT_EQ(results[i].name, jobs[i].name);
    EXPECT_TRUE(stopped_early(results[i].log)) << results[i].log;
    EXPECT_EQ(results[i].attempts, 1);
    EXPECT_THROW(parse_measures(results[i].log, jobs[i].name, {"q_across"}, results[i].status), MeasureError);
  }
}

TEST(StepRetry, OnlyTheStoppedJobWithARebuildIsRerun) {
  ts::TempDir tmp("step_retry_mixed");
  JobPool pool(pool_config(tmp));
  std::vector<double> scales;
  std::vector<std::pair<Job, JobResult>> reruns;
  const std::vector<Job> jobs{job_of("stops_no_rebuild", "timestep_abort.sp"),
                              job_of("stops_at_1ps", "timestep_abort_at_1ps.sp")};
  const auto results = run_with_step_retries(
      pool, jobs, {Rebuild{}, recording_rebuild("stops_at_1ps", "timestep_abort_at_1ps.sp", &scales)}, nullptr, &reruns);
  ASSERT_EQ(reruns.size(), 1u);
  EXPECT_EQ(reruns[0].first.name, "stops_at_1ps");
  ASSERT_EQ(scales.size(), 1u);
  EXPECT_DOUBLE_EQ(scales[0], kStepScale);
  EXPECT_EQ(ngspice_runs(tmp.path()), 3);
  ASSERT_EQ(results.size(), 2u);
  EXPECT_TRUE(stopped_early(results[0].log));
  EXPECT_FALSE(stopped_early(results[1].log)) << results[1].log;
  EXPECT_NO_THROW(parse_measures(results[1].log, "stops_at_1ps", {"q_all", "lmax"}, results[1].status));
}
