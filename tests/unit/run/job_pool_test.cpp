// Run-stage tests: deck normalisation, cache keys, and JobPool with real
// ngspice. Every run folder and cache lives in a fresh temporary folder. A
// small wrapper script in that folder counts ngspice runs, so "ran once" is
// counted, not inferred.
#include "run/job_pool.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

#include "support/test_support.h"

namespace fs = std::filesystem;
namespace ts = tockchar::testing_support;
using tockchar::run::cache_key;
using tockchar::run::Job;
using tockchar::run::JobPool;
using tockchar::run::JobResult;
using tockchar::run::normalise_deck;
using tockchar::run::PoolConfig;
using tockchar::run::RunError;

namespace {

std::string case_deck(const std::string& file) {
  return ts::read_text(ts::repo_path("tests/cases/decks/" + file));
}

// A stand-in for ngspice that notes each run in <dir>/ngspice_runs, then
// becomes the real ngspice from PATH.
std::string counting_ngspice(const fs::path& dir) {
  const fs::path script = dir / "ngspice_counting.sh";
  ts::write_text(script, "#!/bin/sh\necho run >> '" + (dir / "ngspice_runs").string() + "'\nexec ngspice \"$@\"\n");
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

PoolConfig pool_config(const ts::TempDir& tmp, int workers = 1) {
  PoolConfig cfg;
  cfg.workers = workers;
  cfg.run_root = (tmp.path() / "runs").string();
  cfg.cache_dir = (tmp.path() / "cache").string();
  cfg.ngspice = counting_ngspice(tmp.path());
  return cfg;
}

Job rc_job(const std::string& name) { return Job{name, case_deck("rc_ok.sp"), {}, ""}; }

// A deck that includes a model file by absolute path.
std::string diode_deck(const fs::path& model) {
  return "* diode through an included model\n"
         ".option num_threads=1\n"
         ".temp 25\n"
         ".include \"" + model.string() + "\"\n"
         "V1 in 0 DC 1\nR1 in a 1k\nD1 a 0 dtest\n"
         ".tran 1p 1n\n.measure tran va max v(a)\n.end\n";
}

int cache_entries(const fs::path& cache_dir) {
  if (!fs::exists(cache_dir)) return 0;
  int n = 0;
  for (const auto& e : fs::directory_iterator(cache_dir)) n += e.path().extension() == ".log";
  return n;
}

}  // namespace

TEST(NormaliseDeck, DropsCommentAndBlankLinesAndFoldsWhiteSpace) {
  EXPECT_EQ(normalise_deck("* title\n\nR1   a\tb  1k  \n  * indented comment\n   \n.tran 1p 1n\r\n"),
            "R1 a b 1k\n.tran 1p 1n\n");
}

TEST(NormaliseDeck, KeepsCaseAndTextAfterDollarOrSemicolon) {
  EXPECT_EQ(normalise_deck("V1 In 0 DC 1  $ note\nR1 in 0 1K ;  other\n"), "V1 In 0 DC 1 $ note\nR1 in 0 1K ; other\n");
}

TEST(CacheKey, IsSharedByDecksDifferingOnlyInCommentsAndWhiteSpace) {
  Job a = rc_job("a");
  Job b = rc_job("b");
  b.deck = "* another title\n\n" + ts::replace_once(b.deck, "R1 in out 1k", "R1   in\tout  1k   \n* a note\n");
  EXPECT_EQ(normalise_deck(a.deck), normalise_deck(b.deck));
  EXPECT_EQ(cache_key(a), cache_key(b));
  EXPECT_EQ(cache_key(a).size(), 64u);
}

TEST(CacheKey, ChangesWhenTheDeckOrSpiceinitChanges) {
  const Job a = rc_job("a");
  Job deck_changed = a;
  deck_changed.deck = ts::replace_once(a.deck, "R1 in out 1k", "R1 in out 2k");
  Job init_changed = a;
  init_changed.spiceinit = "set ngbehavior=hsa\n";
  EXPECT_NE(cache_key(a), cache_key(deck_changed));
  EXPECT_NE(cache_key(a), cache_key(init_changed));
}

TEST(CacheKey, ChangesWhenOneByteOfAModelFileChanges) {
  ts::TempDir tmp;
  const fs::path model = tmp.path() / "test_diode.lib";
  const std::string original = case_deck("test_diode.lib");
  ts::write_text(model, original);
  const Job job{"diode", diode_deck(model), {model.string()}, ""};
  const std::string before = cache_key(job);
  ts::write_text(model, ts::replace_once(original, "N=1.0", "N=1.1"));
  EXPECT_NE(cache_key(job), before);
  ts::write_text(model, original);
  EXPECT_EQ(cache_key(job), before);
}

TEST(CacheKey, ThrowsNamingTheJobAndAMissingModelFile) {
  ts::TempDir tmp;
  const fs::path model = tmp.path() / "absent.lib";
  const Job job{"diode_missing", diode_deck(model), {model.string()}, ""};
  try {
    cache_key(job);
    FAIL() << "cache_key accepted a missing model file";
  } catch (const RunError& e) {
    EXPECT_NE(std::string(e.what()).find("diode_missing"), std::string::npos) << e.what();
    EXPECT_NE(std::string(e.what()).find(model.string()), std::string::npos) << e.what();
  }
}

TEST(JobPool, RunsTheSameDeckTwiceOnlyOnceThroughTheCache) {
  ts::TempDir tmp;
  JobPool pool(pool_config(tmp));
  const auto first = pool.run_all({rc_job("rc_first")});
  const auto second = pool.run_all({rc_job("rc_second")});
  ASSERT_EQ(first.size(), 1u);
  ASSERT_EQ(second.size(), 1u);
  EXPECT_EQ(first[0].status, 0) << first[0].log;
  EXPECT_FALSE(first[0].from_cache);
  EXPECT_EQ(first[0].attempts, 1);
  EXPECT_TRUE(second[0].from_cache);
  EXPECT_EQ(second[0].attempts, 0);
  EXPECT_EQ(second[0].status, 0);
  EXPECT_EQ(second[0].name, "rc_second");
  EXPECT_EQ(second[0].log, first[0].log);
  EXPECT_NE(first[0].log.find("cell_rise"), std::string::npos) << first[0].log;
  EXPECT_EQ(ngspice_runs(tmp.path()), 1);
  EXPECT_EQ(cache_entries(tmp.path() / "cache"), 1);
}

TEST(JobPool, RunsTheSameDeckTwiceInOneBatchOnlyOnce) {
  ts::TempDir tmp;
  JobPool pool(pool_config(tmp, 2));
  Job copy = rc_job("rc_copy");
  copy.deck = "* the same deck with other comments\n" + copy.deck;
  const auto results = pool.run_all({rc_job("rc_a"), copy});
  ASSERT_EQ(results.size(), 2u);
  EXPECT_EQ(results[0].name, "rc_a");
  EXPECT_EQ(results[1].name, "rc_copy");
  EXPECT_FALSE(results[0].from_cache);
  EXPECT_TRUE(results[1].from_cache);
  EXPECT_EQ(results[1].log, results[0].log);
  EXPECT_EQ(ngspice_runs(tmp.path()), 1);
}

TEST(JobPool, RerunsNgspiceWhenOneByteOfAModelFileChanges) {
  ts::TempDir tmp;
  const fs::path model = tmp.path() / "test_diode.lib";
  const std::string original = case_deck("test_diode.lib");
  ts::write_text(model, original);
  JobPool pool(pool_config(tmp));
  const Job job{"diode", diode_deck(model), {model.string()}, ""};
  const auto first = pool.run_all({job});
  ts::write_text(model, ts::replace_once(original, "N=1.0", "N=1.1"));
  const auto second = pool.run_all({job});
  EXPECT_EQ(first[0].status, 0) << first[0].log;
  EXPECT_EQ(second[0].status, 0) << second[0].log;
  EXPECT_FALSE(second[0].from_cache);
  EXPECT_EQ(ngspice_runs(tmp.path()), 2);
}

TEST(JobPool, RefusesADeckLackingNumThreads) {
  ts::TempDir tmp;
  JobPool pool(pool_config(tmp));
  Job job = rc_job("rc_no_threads");
  job.deck = ts::replace_once(job.deck, ".option num_threads=1\n", "");
  try {
    pool.run_all({job});
    FAIL() << "a deck without num_threads was run";
  } catch (const RunError& e) {
    EXPECT_NE(std::string(e.what()).find("rc_no_threads"), std::string::npos) << e.what();
    EXPECT_NE(std::string(e.what()).find("num_threads=1"), std::string::npos) << e.what();
  }
  EXPECT_EQ(ngspice_runs(tmp.path()), 0);
}

TEST(JobPool, RefusesADeckSettingNumThreadsOtherThanOne) {
  ts::TempDir tmp;
  JobPool pool(pool_config(tmp));
  Job job = rc_job("rc_four_threads");
  job.deck = ts::replace_once(job.deck, "num_threads=1", "num_threads = 4");
  EXPECT_THROW(pool.run_all({job}), RunError);
}

TEST(JobPool, RefusesNumThreadsSetOnlyInTheTitleLine) {
  // ngspice takes the first line as the title and ignores it.
  ts::TempDir tmp;
  JobPool pool(pool_config(tmp));
  Job job = rc_job("rc_title");
  job.deck = ".option num_threads=1\n" + ts::replace_once(job.deck, ".option num_threads=1\n", "");
  EXPECT_THROW(pool.run_all({job}), RunError);
}

TEST(JobPool, RefusesADeckLackingTemp) {
  ts::TempDir tmp;
  JobPool pool(pool_config(tmp));
  Job job = rc_job("rc_no_temp");
  job.deck = ts::replace_once(job.deck, ".temp 25\n", "");
  try {
    pool.run_all({job});
    FAIL() << "a deck without .temp was run";
  } catch (const RunError& e) {
    EXPECT_NE(std::string(e.what()).find("rc_no_temp"), std::string::npos) << e.what();
    EXPECT_NE(std::string(e.what()).find(".temp"), std::string::npos) << e.what();
  }
  EXPECT_EQ(ngspice_runs(tmp.path()), 0);
}

TEST(JobPool, RefusesAnIncludeMissingFromModelFiles) {
  ts::TempDir tmp;
  const fs::path model = tmp.path() / "test_diode.lib";
  ts::write_text(model, case_deck("test_diode.lib"));
  JobPool pool(pool_config(tmp));
  const Job job{"diode_unlisted", diode_deck(model), {}, ""};
  EXPECT_THROW(pool.run_all({job}), RunError);
  EXPECT_EQ(ngspice_runs(tmp.path()), 0);
}

TEST(JobPool, RetriesAFailingDeckMaxAttemptsTimesAndNeverCachesIt) {
  ts::TempDir tmp;
  PoolConfig cfg = pool_config(tmp);
  cfg.max_attempts = 3;
  JobPool pool(cfg);
  const Job job{"unknown_model", case_deck("nonzero_exit_unknown_model.sp"), {}, ""};
  const auto first = pool.run_all({job});
  ASSERT_EQ(first.size(), 1u);
  EXPECT_EQ(first[0].attempts, 3);
  EXPECT_NE(first[0].status, 0);
  EXPECT_FALSE(first[0].from_cache);
  EXPECT_NE(first[0].log.find("no_such_model"), std::string::npos) << first[0].log;
  EXPECT_EQ(ngspice_runs(tmp.path()), 3);
  EXPECT_EQ(cache_entries(tmp.path() / "cache"), 0);
  // Not cached: the next batch runs it again, all attempts.
  const auto second = pool.run_all({job});
  EXPECT_FALSE(second[0].from_cache);
  EXPECT_EQ(second[0].attempts, 3);
  EXPECT_EQ(ngspice_runs(tmp.path()), 6);
}

TEST(JobPool, ReturnsResultsInJobOrderWithSeveralWorkers) {
  ts::TempDir tmp;
  PoolConfig cfg = pool_config(tmp, 3);
  cfg.cache_dir.clear();
  JobPool pool(cfg);
  std::vector<Job> jobs;
  for (int t = 10; t <= 70; t += 10) {
    Job job = rc_job("rc_temp_" + std::to_string(t));
    job.deck = ts::replace_once(job.deck, ".temp 25", ".temp " + std::to_string(t));
    jobs.push_back(job);
  }
  const auto results = pool.run_all(jobs);
  ASSERT_EQ(results.size(), jobs.size());
  for (std::size_t i = 0; i < jobs.size(); ++i) {
    const int t = 10 * static_cast<int>(i + 1);
    EXPECT_EQ(results[i].name, jobs[i].name);
    EXPECT_EQ(results[i].status, 0) << results[i].log;
    EXPECT_NE(results[i].log.find("TEMP = " + std::to_string(t) + ".000000"), std::string::npos) << results[i].log;
  }
  EXPECT_EQ(ngspice_runs(tmp.path()), 7);
  EXPECT_TRUE(fs::is_directory(tmp.path() / "runs" / "w2"));
  EXPECT_FALSE(fs::exists(tmp.path() / "runs" / "w3"));
}

TEST(JobPool, WritesDeckAndSpiceinitIntoTheWorkerFolderWhereNgspiceReadsThem) {
  ts::TempDir tmp;
  JobPool pool(pool_config(tmp));
  Job job = rc_job("rc_spiceinit");
  job.spiceinit = "echo tockchar-spiceinit-was-read\n";
  const auto results = pool.run_all({job});
  EXPECT_NE(results[0].log.find("tockchar-spiceinit-was-read"), std::string::npos) << results[0].log;
  EXPECT_EQ(ts::read_text(tmp.path() / "runs" / "w0" / "deck.sp"), job.deck);
  EXPECT_EQ(ts::read_text(tmp.path() / "runs" / "w0" / ".spiceinit"), job.spiceinit);
}

TEST(JobPool, ThrowsRunErrorWhenNgspiceCannotBeStarted) {
  ts::TempDir tmp;
  PoolConfig cfg = pool_config(tmp);
  cfg.ngspice = "tockchar-no-such-ngspice";
  JobPool pool(cfg);
  EXPECT_THROW(pool.run_all({rc_job("rc_no_ngspice")}), RunError);
}

TEST(JobPool, RefusesAConfigurationWithoutRunRootOrAttempts) {
  PoolConfig cfg;
  EXPECT_THROW(JobPool{cfg}, RunError);
  cfg.run_root = "runs";
  cfg.max_attempts = 0;
  EXPECT_THROW(JobPool{cfg}, RunError);
}
