// Run-stage tests: deck normalisation, cache keys, and JobPool with real
// ngspice. Every run folder and cache lives in a fresh temporary folder. A
// small wrapper script in that folder counts ngspice runs, so "ran once" is
// counted, not inferred.
#include "run/job_pool.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <sstream>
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

// A stand-in for ngspice that notes each batch run of a deck (`-b`; not the
// `-v` that names the simulator for the cache key) in <dir>/ngspice_runs,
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

TEST(CacheKey, AnotherNgspiceMissesTheCache) {
  const Job job{"j", "* t\n.option num_threads=1\n.temp 25\nR1 a 0 1k\n.end\n", {}, "set ngbehavior=hsa\n"};
  EXPECT_NE(cache_key(job, "ngspice-45 : Circuit level simulation program\n"),
            cache_key(job, "ngspice-44 : Circuit level simulation program\n"));
  EXPECT_EQ(cache_key(job, "ngspice-45\n"), cache_key(job, "ngspice-45\n"));
}

TEST(SimulatorVersion, NamesTheNgspiceOnPathAndAMissingOneIsAnError) {
  const std::string v = tockchar::run::simulator_version("ngspice");
  EXPECT_NE(v.find("ngspice"), std::string::npos) << v;
  ts::TempDir empty("no_ngspice");
  ts::ScopedEnv path("PATH", empty.path().string());
  EXPECT_THROW(tockchar::run::simulator_version("ngspice"), RunError);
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

TEST(JobPool, ThrowsRunErrorWhenNgspiceIsNotOnPath) {
  // PoolConfig.ngspice left at its default, "ngspice", and PATH a fresh empty
  // folder: run_all must throw, never return a result or cache a log.
  ts::TempDir tmp;
  ts::TempDir empty_dir("no_ngspice_path");
  PoolConfig cfg;
  ASSERT_EQ(cfg.ngspice, "ngspice");
  cfg.workers = 1;
  cfg.run_root = (tmp.path() / "runs").string();
  cfg.cache_dir = (tmp.path() / "cache").string();
  JobPool pool(cfg);
  bool threw = false;
  std::string msg;
  {
    ts::ScopedEnv no_path("PATH", empty_dir.path().string());
    try {
      const auto results = pool.run_all({rc_job("rc_no_ngspice_on_path")});
      ADD_FAILURE() << "run_all returned " << results.size() << " results without ngspice on PATH";
    } catch (const RunError& e) {
      threw = true;
      msg = e.what();
    }
  }
  EXPECT_TRUE(threw);
  EXPECT_NE(msg.find("rc_no_ngspice_on_path"), std::string::npos) << msg;
  EXPECT_NE(msg.find("cannot run ngspice"), std::string::npos) << msg;
  EXPECT_NE(msg.find("'ngspice' not found on PATH"), std::string::npos) << msg;
  EXPECT_EQ(cache_entries(tmp.path() / "cache"), 0);
}

TEST(JobPool, RefusesAConfigurationWithoutRunRootOrAttempts) {
  PoolConfig cfg;
  EXPECT_THROW(JobPool{cfg}, RunError);
  cfg.run_root = "runs";
  cfg.max_attempts = 0;
  EXPECT_THROW(JobPool{cfg}, RunError);
}

namespace {

// A copy of tests/cases/run/<name> in `dir`, so a test can edit its files.
fs::path copy_case_folder(const std::string& name, const fs::path& dir) {
  const fs::path to = dir / name;
  fs::copy(ts::repo_path("tests/cases/run/" + name), to, fs::copy_options::recursive);
  return to;
}

// The diode deck reading its model through a `.lib FILE SECTION` line.
std::string diode_lib_deck(const fs::path& lib, const std::string& section) {
  return ts::replace_once(diode_deck(lib), ".include \"" + lib.string() + "\"", ".lib \"" + lib.string() + "\" " + section);
}

// The value of the deck's `va` measure: the log line "va  =  <value> ...".
double measured_va(const JobResult& r) {
  std::istringstream in(r.log);
  for (std::string line; std::getline(in, line);) {
    std::istringstream ls(line);
    std::string name, eq;
    double v = 0;
    if (ls >> name >> eq >> v && name == "va" && eq == "=") return v;
  }
  ADD_FAILURE() << "no va measure in the log:\n" << r.log;
  return 0;
}

}  // namespace

TEST(CacheKey, ANestedModelFileEditMissesTheCache) {
  ts::TempDir tmp;
  JobPool pool(pool_config(tmp));

  // .include of a file that .include's the model by a relative path.
  const fs::path nested = copy_case_folder("nested_include", tmp.path());
  const fs::path outer = nested / "outer.spice", inner = nested / "models" / "diode_model.spice";
  const Job inc{"diode_nested", diode_deck(outer), {outer.string()}, ""};
  const std::string inner_text = ts::read_text(inner);
  const std::string inc_before = cache_key(inc);
  const auto first = pool.run_all({inc});
  ASSERT_EQ(first[0].status, 0) << first[0].log;
  ts::write_text(inner, ts::replace_once(inner_text, "N=1.0", "N=1.1"));
  EXPECT_NE(cache_key(inc), inc_before) << "an edit two includes down left the key as it was";
  const auto edited = pool.run_all({inc});
  EXPECT_FALSE(edited[0].from_cache);
  // ngspice did read the nested file: the edit moved the measured voltage.
  EXPECT_NE(measured_va(edited[0]), measured_va(first[0]));
  EXPECT_EQ(ngspice_runs(tmp.path()), 2);
  ts::write_text(inner, inner_text);
  EXPECT_EQ(cache_key(inc), inc_before);

  // .lib FILE SECTION: the section's nested file counts, another section's does not.
  const fs::path sections = copy_case_folder("sections", tmp.path());
  const fs::path lib = sections / "sections.lib";
  const fs::path in_a = sections / "section_a.spice", in_b = sections / "section_b.spice";
  const Job lib_job{"diode_section_a", diode_lib_deck(lib, "diode_a"), {lib.string()}, ""};
  const std::string lib_before = cache_key(lib_job);
  const auto lib_first = pool.run_all({lib_job});
  ASSERT_EQ(lib_first[0].status, 0) << lib_first[0].log;
  EXPECT_EQ(ngspice_runs(tmp.path()), 3);

  const std::string b_text = ts::read_text(in_b);
  ts::write_text(in_b, ts::replace_once(b_text, "N=1.5", "N=1.7"));
  EXPECT_EQ(cache_key(lib_job), lib_before) << "an edit only another section reaches changed the key";
  const auto after_b = pool.run_all({lib_job});
  EXPECT_TRUE(after_b[0].from_cache);
  EXPECT_EQ(ngspice_runs(tmp.path()), 3);

  const std::string a_text = ts::read_text(in_a);
  ts::write_text(in_a, ts::replace_once(a_text, "N=1.0", "N=1.1"));
  EXPECT_NE(cache_key(lib_job), lib_before) << "an edit of the section's nested file left the key as it was";
  const auto after_a = pool.run_all({lib_job});
  EXPECT_FALSE(after_a[0].from_cache);
  EXPECT_NE(measured_va(after_a[0]), measured_va(lib_first[0]));
  EXPECT_EQ(ngspice_runs(tmp.path()), 4);
}

TEST(JobPool, CallsOnDoneOncePerJobWithItsIndexAndTimesEachRun) {
  ts::TempDir tmp;
  PoolConfig cfg = pool_config(tmp, 3);
  JobPool pool(cfg);
  std::vector<Job> jobs;
  for (int t = 10; t <= 50; t += 10) {
    Job job = rc_job("rc_done_" + std::to_string(t));
    job.deck = ts::replace_once(job.deck, ".temp 25", ".temp " + std::to_string(t));
    jobs.push_back(job);
  }
  jobs.push_back(rc_job("rc_done_copy_a"));
  jobs.push_back(rc_job("rc_done_copy_b"));  // the same deck: a cache hit in the same batch
  std::vector<int> calls(jobs.size(), 0);
  std::vector<JobResult> seen(jobs.size());
  const auto results = pool.run_all(jobs, [&](std::size_t i, const JobResult& r) {
    ASSERT_LT(i, jobs.size());
    ++calls[i];
    seen[i] = r;
  });
  ASSERT_EQ(results.size(), jobs.size());
  int hits = 0;
  for (std::size_t i = 0; i < jobs.size(); ++i) {
    EXPECT_EQ(calls[i], 1) << jobs[i].name;
    EXPECT_EQ(seen[i].name, jobs[i].name) << "on_done's index " << i << " names another job";
    EXPECT_EQ(seen[i].log, results[i].log) << jobs[i].name;
    EXPECT_EQ(seen[i].seconds, results[i].seconds) << jobs[i].name;
    EXPECT_EQ(results[i].status, 0) << results[i].log;
    hits += results[i].from_cache ? 1 : 0;
    if (!results[i].from_cache) {
      EXPECT_GT(results[i].seconds, 0.0) << jobs[i].name;
    }
    EXPECT_GE(results[i].seconds, 0.0) << jobs[i].name;
  }
  EXPECT_EQ(hits, 1);
  EXPECT_EQ(ngspice_runs(tmp.path()), 6);
  // Without a callback the same batch still returns every result.
  EXPECT_EQ(pool.run_all(jobs).size(), jobs.size());
}

// A .control deck whose first transient stops early ("Timestep too small")
// and whose last completes: ngspice exits 0, and the log must still not be
// cached (tests/cases/decks/timestep_abort_control.sp).
TEST(JobPool, NeverCachesALogWhoseTransientStoppedEarlyThoughTheRunExitedZero) {
  ts::TempDir tmp("stopped_cache");
  PoolConfig cfg = pool_config(tmp);
  cfg.max_attempts = 1;
  JobPool pool(cfg);
  const Job job{"timestep_abort_control", case_deck("timestep_abort_control.sp"), {}, ""};
  const auto first = pool.run_all({job});
  ASSERT_EQ(first.size(), 1u);
  EXPECT_EQ(first[0].status, 0) << first[0].log;
  EXPECT_FALSE(first[0].from_cache);
  EXPECT_NE(first[0].log.find("Timestep too small"), std::string::npos) << first[0].log;
  EXPECT_EQ(cache_entries(tmp.path() / "cache"), 0);
  // The next batch runs ngspice again.
  const auto second = pool.run_all({job});
  EXPECT_FALSE(second[0].from_cache);
  EXPECT_EQ(second[0].attempts, 1);
  EXPECT_EQ(ngspice_runs(tmp.path()), 2);
  EXPECT_EQ(cache_entries(tmp.path() / "cache"), 0);
  // The same pool caches a deck that completes (so the cache folder works).
  pool.run_all({rc_job("rc_completes")});
  EXPECT_EQ(cache_entries(tmp.path() / "cache"), 1);
}
