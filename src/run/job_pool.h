// The run stage: a pool of worker threads that runs SPICE decks through
// ngspice in batch mode, one ngspice process per job, with a content-keyed
// cache of successful logs and a retry limit counted in attempts (never in
// seconds).
//
// Folder layout (all under PoolConfig::run_root, one folder per worker):
//   run_root/w0/deck.sp, run_root/w0/.spiceinit, ...   worker 0's current job
//   run_root/w1/...                                     worker 1's current job
// A worker folder is emptied before each attempt, so it only ever holds the
// files of the job it is running. A run_root belongs to one JobPool at a time.
//
// Cache layout: cache_dir/<cache_key(job)>.log holds the log of a run that
// exited 0; it is written to a temporary name and renamed into place, so a
// reader sees either no entry or a complete one. A failed run is never cached.
#pragma once

#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace tockchar::run {

// A job that cannot be run as given (a deck without `.option num_threads=1`
// or `.temp`, an unreadable model file, ngspice missing): says where and what.
class RunError : public std::runtime_error {
 public:
  // `where` names the job ("job inv_1__tt_025C_1v80__delay__s3_l5") or the
  // pool; the message reads "<where>: <what>".
  RunError(const std::string& where, const std::string& what)
      : std::runtime_error(where + ": " + what), where_(where) {}
  const std::string& where() const { return where_; }

 private:
  std::string where_;
};

struct Job {
  std::string name;                      // e.g. "inv_1__tt_025C_1v80__delay__s3_l5"; used in error messages
  std::string deck;                      // full SPICE deck text
  std::vector<std::string> model_files;  // every file the deck .include's (absolute paths at run time)
  std::string spiceinit;                 // text of the .spiceinit written beside the deck
  // The expected cost (any unit, e.g. time steps): run_all starts the costly
  // jobs first, so that no worker is left with a long job at the end. Not part
  // of the cache key; 0 for every job keeps the given order.
  double cost = 0;
};

struct JobResult {
  std::string name;
  std::string log;     // ngspice's stdout+stderr of the last attempt (or the cached log)
  int status = -1;     // exit status of the last attempt; 128 + signal for a crash; 0 from the cache
  bool from_cache = false;  // true: ngspice was not run, the log came from cache_dir
  int attempts = 0;    // ngspice runs made for this job (0 for a cache hit)
  double seconds = 0;  // wall time spent on this job by its worker (ngspice runs, or reading the cache)
};

struct PoolConfig {
  int workers = 0;               // 0: std::thread::hardware_concurrency()
  std::string run_root;          // worker folders go here (required)
  std::string cache_dir;         // empty: no cache
  int max_attempts = 2;          // ngspice runs per job at most, >= 1
  std::string ngspice = "ngspice";
};

class JobPool {
 public:
  // Throws RunError for an unusable configuration (empty run_root,
  // max_attempts < 1, negative workers).
  explicit JobPool(PoolConfig cfg);

  // Runs every job and returns one result per job, in job order. Every job is
  // checked (check_job) before any is run. A job whose ngspice exits non-zero
  // after max_attempts is returned with that status and log: no exception, the
  // measure stage rejects it. Throws RunError when a job cannot be run at all.
  std::vector<JobResult> run_all(const std::vector<Job>& jobs);
  // The same; `on_done(i, result)` is called as job i finishes, one call at a
  // time (the pool holds a lock around it), from the worker that ran it.
  using DoneCallback = std::function<void(std::size_t, const JobResult&)>;
  std::vector<JobResult> run_all(const std::vector<Job>& jobs, const DoneCallback& on_done);

  const PoolConfig& config() const { return cfg_; }

 private:
  JobResult run_one(const Job& job, const std::string& key, const std::string& folder) const;

  PoolConfig cfg_;
};

// The deck text as the cache sees it: comment lines (first non-blank
// character '*') and blank lines dropped, every run of spaces/tabs folded to
// one space, each line trimmed, case kept, lines joined by '\n'. Nothing else
// is special ('$' and ';' are kept as written).
std::string normalise_deck(const std::string& deck);

// Hex SHA-256 over normalise_deck(deck), the .spiceinit text and the contents
// of every model file, in list order, and of every file those reach through
// nested `.include` and `.lib` lines (each part length-framed, so no two
// different inputs concatenate alike). Throws RunError naming the job and the
// file when a model file cannot be read.
// `simulator` names the ngspice that runs the job (its `ngspice -v` text):
// another build of ngspice misses the cache.
std::string cache_key(const Job& job, const std::string& simulator = "");
std::string cache_key(const Job& job, std::map<std::string, std::string>* memo, const std::string& simulator = "");

// The version text of an ngspice (`ngspice -v`, its lines naming ngspice).
// Throws RunError when it cannot be run or names no version.
std::string simulator_version(const std::string& ngspice);

// Throws RunError naming the job unless its deck (the first line is the
// title, which ngspice ignores, so it does not count) has:
//   - a `.option`/`.options` line setting num_threads=1, and none setting
//     another value;
//   - a `.temp` line with a value;
//   - every `.include`/`.inc`/`.lib` path listed in model_files;
// and every model file is an absolute path.
void check_job(const Job& job);

}  // namespace tockchar::run
