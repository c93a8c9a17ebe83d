#include "run/job_pool.h"

#include "measure/measure_parser.h"

#include <unistd.h>

#include <algorithm>
#include <atomic>
#include <chrono>
#include <cctype>
#include <exception>
#include <filesystem>
#include <fstream>
#include <map>
#include <mutex>
#include <sstream>
#include <thread>

#include "run/process.h"
#include "run/sha256.h"

namespace tockchar::run {

namespace fs = std::filesystem;

namespace {

std::string job_where(const Job& job) { return "job " + (job.name.empty() ? "<unnamed>" : job.name); }

std::string lower(std::string s) {
  for (char& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

bool is_space(char c) { return c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v'; }

// Splits on '\n'; a trailing '\r' stays on its line (is_space treats it as
// white space everywhere it matters).
std::vector<std::string> split_lines(const std::string& text) {
  std::vector<std::string> lines;
  std::string::size_type start = 0;
  while (start <= text.size()) {
    auto end = text.find('\n', start);
    if (end == std::string::npos) {
      if (start < text.size()) lines.push_back(text.substr(start));
      break;
    }
    lines.push_back(text.substr(start, end - start));
    start = end + 1;
  }
  return lines;
}

// One line with white-space runs folded to one space and both ends trimmed.
std::string fold_spaces(const std::string& line) {
  std::string out;
  bool pending_space = false;
  for (char c : line) {
    if (is_space(c)) {
      pending_space = !out.empty();
      continue;
    }
    if (pending_space) out.push_back(' ');
    pending_space = false;
    out.push_back(c);
  }
  return out;
}

std::vector<std::string> tokens_of(const std::string& folded) {
  std::vector<std::string> tokens;
  std::istringstream in(folded);
  std::string t;
  while (in >> t) tokens.push_back(t);
  return tokens;
}

std::string unquote(std::string s) {
  if (s.size() >= 2 && ((s.front() == '"' && s.back() == '"') || (s.front() == '\'' && s.back() == '\'')))
    return s.substr(1, s.size() - 2);
  return s;
}

// The deck's statements as ngspice reads them: the title (first line) left
// out, comment and blank lines dropped, '+' continuation lines joined to the
// statement before them, white space folded. Lines inside .control/.endc are
// left out too: they are commands, not netlist statements.
std::vector<std::string> statements_of(const std::string& deck) {
  std::vector<std::string> statements;
  const auto lines = split_lines(deck);
  bool in_control = false;
  for (std::size_t i = 1; i < lines.size(); ++i) {
    std::string folded = fold_spaces(lines[i]);
    if (folded.empty() || folded[0] == '*') continue;
    const std::string head = lower(tokens_of(folded).front());
    if (head == ".control") {
      in_control = true;
      continue;
    }
    if (head == ".endc") {
      in_control = false;
      continue;
    }
    if (in_control) continue;
    if (folded[0] == '+') {
      if (!statements.empty()) statements.back() += " " + fold_spaces(folded.substr(1));
      continue;
    }
    statements.push_back(folded);
  }
  return statements;
}

std::string read_file_or_throw(const std::string& path, const std::string& where, const std::string& what) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw RunError(where, "cannot read " + what + " '" + path + "'");
  std::ostringstream ss;
  ss << in.rdbuf();
  if (in.bad()) throw RunError(where, "error while reading " + what + " '" + path + "'");
  return ss.str();
}

void write_file_or_throw(const fs::path& path, const std::string& text, const std::string& where) {
  std::ofstream out(path, std::ios::binary | std::ios::trunc);
  if (!out) throw RunError(where, "cannot write '" + path.string() + "'");
  out << text;
  out.close();
  if (!out) throw RunError(where, "error while writing '" + path.string() + "'");
}

// Empties `folder` (creating it when missing), so it holds nothing of an
// earlier job.
void reset_folder(const fs::path& folder, const std::string& where) {
  std::error_code ec;
  fs::create_directories(folder, ec);
  if (ec) throw RunError(where, "cannot create run folder '" + folder.string() + "': " + ec.message());
  std::vector<fs::path> entries;  // listed first, removed after: no removal while iterating
  for (const auto& entry : fs::directory_iterator(folder, ec)) entries.push_back(entry.path());
  if (ec) throw RunError(where, "cannot list run folder '" + folder.string() + "': " + ec.message());
  for (const auto& entry : entries) {
    fs::remove_all(entry, ec);
    if (ec) throw RunError(where, "cannot clear run folder '" + folder.string() + "': " + ec.message());
  }
}

}  // namespace

// Line by line: drop blank and '*' lines, fold white space, trim; the kept
// lines each end in '\n'. Invariant: two decks that differ only in comment
// lines, blank lines or white-space runs normalise to the same text.
std::string normalise_deck(const std::string& deck) {
  std::string out;
  for (const auto& line : split_lines(deck)) {
    std::string folded = fold_spaces(line);
    if (folded.empty() || folded[0] == '*') continue;
    out += folded;
    out += '\n';
  }
  return out;
}

// Each part goes in as "<tag> <byte count>\n<bytes>\n", so the hash input
// determines the parts uniquely (no shifting of bytes between deck, .spiceinit
// and model files gives the same key).
std::string cache_key(const Job& job, const std::string& simulator) {
  std::map<std::string, std::string> memo;
  return cache_key(job, &memo, simulator);
}

std::string simulator_version(const std::string& ngspice) {
  ProcessSpec spec;
  spec.argv = {ngspice, "-v"};
  ProcessResult r;
  try {
    r = run_process(spec);
  } catch (const ProcessError& e) {
    throw RunError("JobPool", std::string("cannot run ngspice: ") + e.what());
  }
  std::string version;
  for (const auto& line : split_lines(r.output))
    if (lower(line).find("ngspice") != std::string::npos) version += fold_spaces(line) + "\n";
  if (r.status() != 0 || version.empty())
    throw RunError("JobPool", "'" + ngspice + " -v' names no version (status " + std::to_string(r.status()) + ")");
  return version;
}

namespace {

// One `.include PATH` or `.lib PATH SECTION` line of a deck or model file:
// the path as written (quotes stripped) and the section (empty for .include).
struct IncludeLine {
  std::string path, section;
};

// The include lines among `statements` (already folded). When `section` is
// given, only the lines between `.lib SECTION` and `.endl` count, as ngspice
// reads a `.lib FILE SECTION` line.
std::vector<IncludeLine> include_lines(const std::vector<std::string>& statements, const std::string& section) {
  std::vector<IncludeLine> out;
  bool inside = section.empty();
  for (const auto& st : statements) {
    const auto t = tokens_of(st);
    if (t.empty()) continue;
    const std::string head = lower(t[0]);
    if (!section.empty()) {
      if (head == ".lib" && t.size() == 2 && t[1] == section) inside = true;
      else if (head == ".endl" && inside) break;
      if (!inside || (head == ".lib" && t.size() == 2)) continue;
    }
    if ((head == ".include" || head == ".inc") && t.size() >= 2) out.push_back({unquote(t[1]), ""});
    else if (head == ".lib" && t.size() >= 3) out.push_back({unquote(t[1]), t[2]});
  }
  return out;
}

// Statements of a model file: every line (no title line to skip), comments
// dropped, white space folded.
std::vector<std::string> model_statements(const std::string& text) {
  std::vector<std::string> out;
  for (const auto& line : split_lines(text)) {
    std::string f = fold_spaces(line);
    if (f.empty() || f[0] == '*') continue;
    out.push_back(f);
  }
  return out;
}

// The digest of all that one include line reaches: the file's bytes, then,
// in order, the digest of each include line inside it (inside its section,
// for a .lib line), with relative paths resolved against the including
// file's folder, as ngspice resolves them. Invariant: a change to any byte of
// any file reached changes the digest. A (file, section) already being
// followed (a file that names itself) adds its name only, so the walk ends.
std::string reach_digest(const std::string& path, const std::string& section, const std::string& where,
                         std::map<std::string, std::string>* memo, std::vector<std::string>* walking) {
  const std::string key = path + "\n" + section;
  if (auto it = memo->find(key); it != memo->end()) return it->second;
  if (std::find(walking->begin(), walking->end(), key) != walking->end()) return "cycle " + key;
  walking->push_back(key);
  const std::string text = read_file_or_throw(path, where, "model file");
  Sha256 h;
  h.update("file " + std::to_string(text.size()) + "\n");
  h.update(text);
  const fs::path dir = fs::path(path).parent_path();
  for (const auto& inc : include_lines(model_statements(text), section)) {
    fs::path p(inc.path);
    if (p.is_relative()) p = dir / p;
    const std::string d = reach_digest(p.lexically_normal().string(), inc.section, where, memo, walking);
    h.update("\nreach " + inc.path + " " + inc.section + " " + d);
  }
  walking->pop_back();
  return memo->emplace(key, h.hex()).first->second;
}

}  // namespace

// Each include line of the deck enters the key as the digest of all it
// reaches (reach_digest); `memo` keeps those digests for one run_all call, so
// a 2 MB model file is read once a batch rather than once a job.
std::string cache_key(const Job& job, std::map<std::string, std::string>* memo, const std::string& simulator) {
  Sha256 h;
  auto part = [&h](const std::string& tag, const std::string& body) {
    h.update(tag + " " + std::to_string(body.size()) + "\n");
    h.update(body);
    h.update("\n");
  };
  part("tockchar-run-cache", "2");
  part("simulator", simulator);
  part("deck", normalise_deck(job.deck));
  part("spiceinit", job.spiceinit);
  std::vector<std::string> walking;
  for (const auto& inc : include_lines(statements_of(job.deck), ""))
    part("model", inc.path + " " + inc.section + " " + reach_digest(inc.path, inc.section, job_where(job), memo, &walking));
  // The model files as listed (check_job has shown that every include line
  // of the deck names one of them); their nested files came in above.
  for (const auto& path : job.model_files) {
    auto it = memo->find("bytes\n" + path);
    if (it == memo->end()) {
      Sha256 m;
      m.update(read_file_or_throw(path, job_where(job), "model file"));
      it = memo->emplace("bytes\n" + path, m.hex()).first;
    }
    part("model file", path + " " + it->second);
  }
  return h.hex();
}

void check_job(const Job& job) {
  const std::string where = job_where(job);
  bool threads_set = false;
  bool temp_set = false;
  for (const auto& statement : statements_of(job.deck)) {
    // Spaces around '=' are allowed by ngspice; drop them for matching.
    std::string s = statement;
    for (auto pos = s.find(" ="); pos != std::string::npos; pos = s.find(" =")) s.erase(pos, 1);
    for (auto pos = s.find("= "); pos != std::string::npos; pos = s.find("= ")) s.erase(pos + 1, 1);
    const auto tokens = tokens_of(s);
    const std::string head = lower(tokens.front());
    if (head == ".option" || head == ".options") {
      for (std::size_t i = 1; i < tokens.size(); ++i) {
        const std::string t = lower(tokens[i]);
        if (t.rfind("num_threads=", 0) != 0) continue;
        if (t != "num_threads=1")
          throw RunError(where, "deck sets '" + tokens[i] + "'; every deck must set .option num_threads=1");
        threads_set = true;
      }
    } else if (head == ".temp") {
      if (tokens.size() < 2) throw RunError(where, "deck has a .temp line without a value: '" + statement + "'");
      temp_set = true;
    } else if (head == ".include" || head == ".inc" || (head == ".lib" && tokens.size() >= 3)) {
      const auto parts = tokens_of(statement);
      const std::string path = parts.size() >= 2 ? unquote(parts[1]) : std::string();
      if (std::find(job.model_files.begin(), job.model_files.end(), path) == job.model_files.end())
        throw RunError(where, "deck includes '" + path +
                                  "', which is not in the job's model_files (the cache key would not cover it)");
    }
  }
  if (!threads_set) throw RunError(where, "deck lacks '.option num_threads=1' (every deck must set it)");
  if (!temp_set) throw RunError(where, "deck lacks a '.temp' line");
  for (const auto& path : job.model_files)
    if (!fs::path(path).is_absolute())
      throw RunError(where, "model file '" + path + "' is not an absolute path (the deck runs in a worker folder)");
}

JobPool::JobPool(PoolConfig cfg) : cfg_(std::move(cfg)) {
  if (cfg_.run_root.empty()) throw RunError("JobPool", "PoolConfig.run_root is empty");
  if (cfg_.max_attempts < 1)
    throw RunError("JobPool", "PoolConfig.max_attempts is " + std::to_string(cfg_.max_attempts) + "; it must be >= 1");
  if (cfg_.workers < 0)
    throw RunError("JobPool", "PoolConfig.workers is " + std::to_string(cfg_.workers) + "; it must be >= 0");
  if (cfg_.workers == 0) cfg_.workers = std::max(1u, std::thread::hardware_concurrency());
}

// One job: a cache hit returns the stored log; otherwise up to max_attempts
// runs of `ngspice -b deck.sp` in a freshly emptied worker folder, stopping at
// the first that exits 0 (whose log is then cached, unless ngspice stopped a
// transient early: a .control deck exits 0 when its last transient
// completes). Invariant: only a log of an exit-0 run whose transients all
// ran to their stop is ever written to the cache.
JobResult JobPool::run_one(const Job& job, const std::string& key, const std::string& folder) const {
  const std::string where = job_where(job);
  const bool caching = !cfg_.cache_dir.empty();
  const fs::path cache_entry = caching ? fs::path(cfg_.cache_dir) / (key + ".log") : fs::path();
  if (caching && fs::exists(cache_entry))
    return JobResult{job.name, read_file_or_throw(cache_entry.string(), where, "cache entry"), 0, true, 0};

  ProcessResult last;
  for (int attempt = 1; attempt <= cfg_.max_attempts; ++attempt) {
    reset_folder(folder, where);
    write_file_or_throw(fs::path(folder) / "deck.sp", job.deck, where);
    write_file_or_throw(fs::path(folder) / ".spiceinit", job.spiceinit, where);
    ProcessSpec spec;
    spec.argv = {cfg_.ngspice, "-b", "deck.sp"};
    spec.cwd = folder;
    try {
      last = run_process(spec);
    } catch (const ProcessError& e) {
      throw RunError(where, std::string("cannot run ngspice: ") + e.what());
    }
    if (last.status() != 0) continue;
    if (caching && !measure::stopped_early(last.output)) {
      const fs::path tmp = fs::path(cfg_.cache_dir) / (key + ".log.tmp." + std::to_string(::getpid()) + "." +
                                                     fs::path(folder).filename().string());
      write_file_or_throw(tmp, last.output, where);
      std::error_code ec;
      fs::rename(tmp, cache_entry, ec);
      if (ec) throw RunError(where, "cannot move cache entry into '" + cache_entry.string() + "': " + ec.message());
    }
    return JobResult{job.name, last.output, 0, false, attempt};
  }
  return JobResult{job.name, last.output, last.status(), false, cfg_.max_attempts};
}

// Every job is checked first, so a bad deck stops the batch before any
// ngspice run. With a cache, jobs with equal keys run once: the first of each
// key ("leaders") run in a first pass, the rest ("followers") in a second,
// where they find the leader's cache entry (or run themselves when the leader
// failed, as failures are not cached). Each pass hands job indices to the
// workers through an atomic counter; worker t only touches run_root/w<t> and
// results[i] of the indices it took, so no two threads share a file or slot.
std::vector<JobResult> JobPool::run_all(const std::vector<Job>& jobs) { return run_all(jobs, DoneCallback()); }

std::vector<JobResult> JobPool::run_all(const std::vector<Job>& jobs, const DoneCallback& on_done) {
  for (const auto& job : jobs) check_job(job);
  std::vector<JobResult> results(jobs.size());
  if (jobs.empty()) return results;

  const bool caching = !cfg_.cache_dir.empty();
  std::vector<std::string> keys(jobs.size());
  std::vector<std::size_t> leaders, followers;
  if (caching) {
    std::error_code ec;
    fs::create_directories(cfg_.cache_dir, ec);
    if (ec) throw RunError("JobPool", "cannot create cache folder '" + cfg_.cache_dir + "': " + ec.message());
    // The ngspice that would run the jobs is part of every key (and must be
    // there: a warm cache never hides a missing ngspice).
    std::string simulator;
    try {
      simulator = simulator_version(cfg_.ngspice);
    } catch (const RunError& e) {
      throw RunError(job_where(jobs.front()), e.what());
    }
    std::map<std::string, std::string> digest_memo;
    std::map<std::string, std::size_t> first_of_key;
    for (std::size_t i = 0; i < jobs.size(); ++i) {
      keys[i] = cache_key(jobs[i], &digest_memo, simulator);
      if (first_of_key.emplace(keys[i], i).second)
        leaders.push_back(i);
      else
        followers.push_back(i);
    }
  } else {
    for (std::size_t i = 0; i < jobs.size(); ++i) {
      for (const auto& path : jobs[i].model_files)
        if (!std::ifstream(path)) throw RunError(job_where(jobs[i]), "cannot read model file '" + path + "'");
      leaders.push_back(i);
    }
  }

  std::vector<std::exception_ptr> errors(jobs.size());
  std::mutex done_mutex;
  auto run_pass = [&](const std::vector<std::size_t>& indices) {
    if (indices.empty()) return;
    std::atomic<std::size_t> next{0};
    std::atomic<bool> stop{false};
    const std::size_t n_workers = std::min<std::size_t>(static_cast<std::size_t>(cfg_.workers), indices.size());
    std::vector<std::thread> threads;
    for (std::size_t w = 0; w < n_workers; ++w) {
      const std::string folder = (fs::path(cfg_.run_root) / ("w" + std::to_string(w))).string();
      threads.emplace_back([&, folder] {
        while (!stop) {
          const std::size_t k = next++;
          if (k >= indices.size()) break;
          const std::size_t i = indices[k];
          try {
            const auto t0 = std::chrono::steady_clock::now();
            results[i] = run_one(jobs[i], keys[i], folder);
            results[i].seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
            if (on_done) {
              std::lock_guard<std::mutex> lock(done_mutex);
              on_done(i, results[i]);
            }
          } catch (...) {
            errors[i] = std::current_exception();
            stop = true;
          }
        }
      });
    }
    for (auto& t : threads) t.join();
    for (const auto& e : errors)
      if (e) std::rethrow_exception(e);
  };
  // Longest first (stable, so equal costs keep the given order): a greedy
  // schedule that leaves no long job for the end of a pass.
  auto by_cost = [&](std::size_t a, std::size_t b) { return jobs[a].cost > jobs[b].cost; };
  std::stable_sort(leaders.begin(), leaders.end(), by_cost);
  std::stable_sort(followers.begin(), followers.end(), by_cost);
  run_pass(leaders);
  run_pass(followers);
  return results;
}

}  // namespace tockchar::run
