#include "support/reference_spice.h"

#include "support/gate_support.h"  // out_lib_dir

#include <fcntl.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <atomic>
#include <cctype>
#include <csignal>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <mutex>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>

namespace tockchar::testing_support::reference {
namespace fs = std::filesystem;

namespace {

// ---- small text helpers ----

std::string lower(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

std::string trim(const std::string& s) {
  const auto b = s.find_first_not_of(" \t\r\n");
  if (b == std::string::npos) return "";
  const auto e = s.find_last_not_of(" \t\r\n");
  return s.substr(b, e - b + 1);
}

std::vector<std::string> words(const std::string& s) {
  std::istringstream in(s);
  std::vector<std::string> out;
  for (std::string w; in >> w;) out.push_back(w);
  return out;
}

bool iequal(const std::string& a, const std::string& b) { return lower(a) == lower(b); }

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

std::string slurp(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error("reference: cannot read " + path);
  std::ostringstream ss;
  ss << in.rdbuf();
  if (in.bad()) throw std::runtime_error("reference: error reading " + path);
  return ss.str();
}

void spill(const std::string& path, const std::string& text) {
  std::ofstream out(path, std::ios::binary | std::ios::trunc);
  out << text;
  out.close();
  if (!out) throw std::runtime_error("reference: cannot write " + path);
}

std::vector<std::string> lines_of(const std::string& text) {
  std::vector<std::string> out;
  std::istringstream in(text);
  for (std::string l; std::getline(in, l);) {
    if (!l.empty() && l.back() == '\r') l.pop_back();
    out.push_back(l);
  }
  return out;
}

// The whole token as a finite number, or nullopt-like false.
bool parse_number(const std::string& token, double& value) {
  if (token.empty()) return false;
  char* end = nullptr;
  errno = 0;
  const double v = std::strtod(token.c_str(), &end);
  if (errno != 0 || end != token.c_str() + token.size() || !std::isfinite(v)) return false;
  value = v;
  return true;
}

std::string fmt(double v) {
  char b[64];
  std::snprintf(b, sizeof b, "%.10e", v);
  return b;
}

// A fresh folder under the system temporary folder; the caller removes it.
std::string temp_folder(const std::string& tag) {
  std::string tmpl = (fs::temp_directory_path() / ("tockchar_reference_" + tag + "_XXXXXX")).string();
  if (!::mkdtemp(tmpl.data())) throw std::runtime_error("reference: mkdtemp failed for " + tmpl + ": " + std::strerror(errno));
  return tmpl;
}

struct FolderGuard {
  std::string path;
  ~FolderGuard() {
    std::error_code ec;
    if (!path.empty()) fs::remove_all(path, ec);
  }
};

// ---- process launch ----

// The first executable `program` on $PATH; throws when there is none.
std::string find_on_path(const std::string& program) {
  const char* p = std::getenv("PATH");
  const std::string path = p ? p : "";
  std::string dir;
  std::istringstream in(path);
  while (std::getline(in, dir, ':')) {
    if (dir.empty()) dir = ".";
    const std::string candidate = dir + "/" + program;
    struct stat st {};
    if (::stat(candidate.c_str(), &st) == 0 && S_ISREG(st.st_mode) && ::access(candidate.c_str(), X_OK) == 0)
      return candidate;
  }
  throw std::runtime_error("reference: " + program + " is not on PATH (PATH=" + path + ")");
}

// Runs argv (argv[0] an executable path) in `cwd` with stdin from /dev/null
// and stdout and stderr both into `output_file`; waits for it, however long
// it takes, and returns its exit status (128 + signal for a signal). Throws
// when the program cannot be started.
int run_program(const std::vector<std::string>& argv, const std::string& cwd, const std::string& output_file) {
  int report[2];  // the child writes errno here when exec fails; closed on exec
  if (::pipe2(report, O_CLOEXEC) != 0) throw std::runtime_error(std::string("reference: pipe2: ") + std::strerror(errno));
  std::vector<char*> args;
  for (const auto& a : argv) args.push_back(const_cast<char*>(a.c_str()));
  args.push_back(nullptr);
  const pid_t pid = ::fork();
  if (pid < 0) {
    ::close(report[0]);
    ::close(report[1]);
    throw std::runtime_error(std::string("reference: fork: ") + std::strerror(errno));
  }
  if (pid == 0) {
    int err = 0;
    const int out = ::open(output_file.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    const int in = ::open("/dev/null", O_RDONLY);
    if (out < 0 || in < 0 || ::dup2(in, 0) < 0 || ::dup2(out, 1) < 0 || ::dup2(out, 2) < 0 || ::chdir(cwd.c_str()) != 0)
      err = errno;
    if (!err) {
      ::execv(args[0], args.data());
      err = errno;
    }
    const ssize_t ignored = ::write(report[1], &err, sizeof err);
    (void)ignored;
    ::_exit(127);
  }
  ::close(report[1]);
  int child_errno = 0;
  ssize_t got;
  do got = ::read(report[0], &child_errno, sizeof child_errno);
  while (got < 0 && errno == EINTR);
  ::close(report[0]);
  int status = 0;
  while (::waitpid(pid, &status, 0) < 0) {
    if (errno != EINTR) throw std::runtime_error(std::string("reference: waitpid: ") + std::strerror(errno));
  }
  if (got == static_cast<ssize_t>(sizeof child_errno))
    throw std::runtime_error("reference: cannot start " + argv[0] + ": " + std::strerror(child_errno));
  if (WIFEXITED(status)) return WEXITSTATUS(status);
  if (WIFSIGNALED(status)) return 128 + WTERMSIG(status);
  throw std::runtime_error("reference: " + argv[0] + " ended in an unknown state");
}

// ---- SHA-256 by sha256sum ----

// The digests of `paths`, in order, from one sha256sum run. sha256sum prints
// one line per file, "<64 hex>  <name>", with a leading '\' when it escaped
// the name; only the digest is read, so the order carries the pairing.
std::vector<std::string> sha256sum_files(const std::vector<std::string>& paths) {
  std::vector<std::string> out;
  if (paths.empty()) return out;
  const std::string tool = find_on_path("sha256sum");
  FolderGuard dir{temp_folder("sha")};
  std::vector<std::string> argv{tool, "--binary", "--"};
  argv.insert(argv.end(), paths.begin(), paths.end());
  const std::string log = dir.path + "/sha256sum.out";
  const int status = run_program(argv, dir.path, log);
  const std::string text = slurp(log);
  if (status != 0) throw std::runtime_error("reference: sha256sum exited " + std::to_string(status) + ": " + text);
  for (const auto& raw : lines_of(text)) {
    if (raw.empty()) continue;
    const std::string l = raw[0] == '\\' ? raw.substr(1) : raw;
    const std::string hex = l.substr(0, 64);
    if (hex.size() != 64 || hex.find_first_not_of("0123456789abcdef") != std::string::npos)
      throw std::runtime_error("reference: unparsed sha256sum line: " + raw);
    out.push_back(hex);
  }
  if (out.size() != paths.size())
    throw std::runtime_error("reference: sha256sum gave " + std::to_string(out.size()) + " digests for " +
                             std::to_string(paths.size()) + " files");
  return out;
}

struct Stamp {
  long long size = -1, sec = 0, nsec = 0;
  bool operator==(const Stamp& o) const { return size == o.size && sec == o.sec && nsec == o.nsec; }
};

Stamp stamp_of(const std::string& path) {
  struct stat st {};
  if (::stat(path.c_str(), &st) != 0 || !S_ISREG(st.st_mode))
    throw std::runtime_error("reference: missing file " + path);
  return {static_cast<long long>(st.st_size), static_cast<long long>(st.st_mtim.tv_sec),
          static_cast<long long>(st.st_mtim.tv_nsec)};
}

std::mutex digest_mutex;
std::map<std::string, std::pair<Stamp, std::string>> digest_memo;

// The digests of `paths`. Invariant: a memoised digest is used only while
// the file's size and modification time (to the nanosecond) are those seen
// when it was computed; every other file is hashed, all in one sha256sum run.
std::vector<std::string> digests(const std::vector<std::string>& paths) {
  std::lock_guard<std::mutex> lock(digest_mutex);
  std::vector<Stamp> stamps;
  std::vector<std::string> todo;
  for (const auto& p : paths) {
    stamps.push_back(stamp_of(p));
    auto it = digest_memo.find(p);
    if (it == digest_memo.end() || !(it->second.first == stamps.back())) todo.push_back(p);
  }
  constexpr size_t kBatch = 200;  // keeps each argument list far below ARG_MAX
  for (size_t b = 0; b < todo.size(); b += kBatch) {
    std::vector<std::string> part(todo.begin() + b, todo.begin() + std::min(todo.size(), b + kBatch));
    auto d = sha256sum_files(part);
    for (size_t k = 0; k < part.size(); ++k) digest_memo[part[k]] = {stamp_of(part[k]), d[k]};
  }
  std::vector<std::string> out;
  for (size_t k = 0; k < paths.size(); ++k) {
    const auto& m = digest_memo.at(paths[k]);
    if (!(m.first == stamps[k])) throw std::runtime_error("reference: " + paths[k] + " changed while it was hashed");
    out.push_back(m.second);
  }
  return out;
}

// ---- .include / .lib following ----

// Splits a SPICE control line into words; a word in single or double quotes
// may hold blanks and loses its quotes.
std::vector<std::string> spice_words(const std::string& line) {
  std::vector<std::string> out;
  size_t i = 0;
  while (i < line.size()) {
    while (i < line.size() && std::isspace(static_cast<unsigned char>(line[i]))) ++i;
    if (i >= line.size()) break;
    if (line[i] == '"' || line[i] == '\'') {
      const char q = line[i];
      const auto end = line.find(q, i + 1);
      if (end == std::string::npos) throw std::runtime_error("reference: unclosed quote in: " + line);
      out.push_back(line.substr(i + 1, end - i - 1));
      i = end + 1;
    } else {
      size_t j = i;
      while (j < line.size() && !std::isspace(static_cast<unsigned char>(line[j]))) ++j;
      out.push_back(line.substr(i, j - i));
      i = j;
    }
  }
  return out;
}

bool is_include(const std::string& w) {
  const std::string l = lower(w);
  return l == ".include" || l == ".inc" || l == ".incl";
}

std::string resolve(const std::string& raw, const std::string& including_file) {
  fs::path p(raw);
  if (p.is_relative()) {
    if (including_file.empty())
      throw std::runtime_error("reference: a deck's own .include/.lib paths must be absolute (the deck runs in a fresh "
                               "folder): " + raw);
    p = fs::path(including_file).parent_path() / p;
  }
  return p.lexically_normal().string();
}

struct Walker {
  std::vector<ReachedFile> out;
  std::set<std::pair<std::string, std::string>> seen;

  // The active dot lines of `text`: with an empty section, every line outside
  // a `.lib NAME` ... `.endl` definition; with a section, the lines between
  // `.lib <section>` and its `.endl`. Throws when the section is absent or
  // unclosed.
  static std::vector<std::string> active_lines(const std::string& text, const std::string& section,
                                               const std::string& where) {
    std::vector<std::string> out;
    bool in_definition = false, in_wanted = false, found = false;
    for (const auto& raw : lines_of(text)) {
      const std::string l = trim(raw);
      if (l.empty() || l[0] != '.') continue;  // only dot lines matter here ('*' comments, devices, '+' lines do not)
      const std::string head = lower(l.substr(0, l.find_first_of(" \t")));
      if (head != ".lib" && head != ".endl" && !is_include(head)) {
        if (section.empty() ? !in_definition : in_wanted) out.push_back(l);
        continue;
      }
      const auto w = spice_words(l);
      if (head == ".lib" && w.size() == 2) {  // a section definition starts
        if (in_definition) throw std::runtime_error("reference: " + where + ": nested .lib section " + w[1]);
        in_definition = true;
        in_wanted = !section.empty() && iequal(w[1], section);
        found = found || in_wanted;
        continue;
      }
      if (head == ".endl") {
        in_definition = in_wanted = false;
        continue;
      }
      if (section.empty() ? !in_definition : in_wanted) out.push_back(l);
    }
    if (in_definition) throw std::runtime_error("reference: " + where + ": a .lib section is not closed by .endl");
    if (!section.empty() && !found) throw std::runtime_error("reference: " + where + " has no .lib section " + section);
    return out;
  }

  // Invariant: every (file, section) pair is appended to `out` once, before
  // its own lines are followed, so a cycle ends at the second visit.
  // `including_file` is empty for the deck itself.
  void follow_lines(const std::vector<std::string>& lines, const std::string& including_file) {
    for (const auto& l : lines) {
      const auto w = spice_words(l);
      if (w.empty()) continue;
      if (is_include(w[0])) {
        if (w.size() < 2) throw std::runtime_error("reference: .include without a file: " + l);
        visit(resolve(w[1], including_file), "");
      } else if (lower(w[0]) == ".lib" && w.size() >= 3) {
        visit(resolve(w[1], including_file), w[2]);
      }
    }
  }

  void visit(const std::string& path, const std::string& section) {
    if (!seen.insert({path, lower(section)}).second) return;
    out.push_back({path, section});
    const std::string where = section.empty() ? path : path + " (section " + section + ")";
    if (!fs::is_regular_file(path)) throw std::runtime_error("reference: missing file " + where);
    follow_lines(active_lines(slurp(path), section, where), path);
  }
};

void frame(std::string& into, const std::string& tag, const std::string& text) {
  into += tag + " " + std::to_string(text.size()) + "\n" + text + "\n";
}

// ---- ngspice's output ----

const char* const kMeasureFailures[] = {"failed", "out of interval", "error: measure"};
const char* const kNonConvergence[] = {"timestep too small",      "simulation(s) aborted",     "singular matrix",
                                       "no convergence",          "gmin stepping failed",      "source stepping failed",
                                       "transient solution failed", "dc solution failed",       "could not be simulated"};

std::string tail(const std::string& output, size_t lines) {
  auto all = lines_of(output);
  std::string out;
  for (size_t k = all.size() > lines ? all.size() - lines : 0; k < all.size(); ++k) out += "\n    " + all[k];
  return out;
}

bool is_power_pin(const std::string& pin) { return iequal(pin, "VPWR") || iequal(pin, "VPB"); }
bool is_ground_pin(const std::string& pin) { return iequal(pin, "VGND") || iequal(pin, "VNB"); }

}  // namespace

// ---- the project's inputs ----

std::vector<Corner> read_corner_file(const std::string& path) {
  const std::string text = slurp(path);
  std::vector<Corner> out;
  int n = 0;
  // Invariant: every line, once its '#' comment is cut, is blank or yields
  // exactly one corner with a name not seen before; anything else throws
  // with file:line.
  for (const auto& raw : lines_of(text)) {
    ++n;
    const std::string where = path + ":" + std::to_string(n) + ": ";
    const auto w = words(raw.substr(0, raw.find('#')));
    if (w.empty()) continue;
    if (w.size() != 5 && w.size() != 6)
      throw std::runtime_error(where + "expected name kit process voltage temperature [header], got " +
                               std::to_string(w.size()) + " columns");
    Corner c;
    c.name = w[0];
    c.kit = w[1];
    c.process = w[2];
    if (c.process != "tt" && c.process != "ss" && c.process != "ff")
      throw std::runtime_error(where + "unknown process corner '" + c.process + "' (tt, ss or ff)");
    if (!parse_number(w[3], c.voltage) || c.voltage <= 0) throw std::runtime_error(where + "bad voltage '" + w[3] + "'");
    if (!parse_number(w[4], c.temperature)) throw std::runtime_error(where + "non-numeric temperature '" + w[4] + "'");
    for (const auto& o : out)
      if (o.name == c.name) throw std::runtime_error(where + "corner " + c.name + " listed twice");
    out.push_back(c);
  }
  if (out.empty()) throw std::runtime_error(path + ": no corner");
  return out;
}

namespace {

template <typename T>
const T& find_named(const std::vector<T>& items, const std::string& name, const std::string& kind) {
  for (const auto& x : items)
    if (x.name == name) return x;
  throw std::runtime_error("reference: no " + kind + " " + name);
}

}  // namespace

const Corner& find_corner(const std::vector<Corner>& corners, const std::string& name) {
  return find_named(corners, name, "corner");
}

std::vector<Cell> read_cell_list(const std::string& path, const std::string& out_dir) {
  const std::string text = slurp(path);
  const fs::path folder = fs::path(path).parent_path();
  static const std::regex ff_token(R"(^([A-Za-z_][A-Za-z0-9_]*)=ff\(([A-Za-z_][A-Za-z0-9_]*),([A-Za-z_][A-Za-z0-9_]*)\)$)");
  std::vector<Cell> out;
  int n = 0;
  // Invariant: every line, once its '#' comment is cut, is blank or yields
  // exactly one cell with a name not seen before, a class, at least one
  // OUT=function and at most one ff token, last; anything else throws with
  // file:line.
  for (const auto& raw : lines_of(text)) {
    ++n;
    const std::string where = path + ":" + std::to_string(n) + ": ";
    const auto w = words(raw.substr(0, raw.find('#')));
    if (w.empty()) continue;
    if (w.size() < 5) throw std::runtime_error(where + "expected name netlist twin class OUT=function...");
    Cell c;
    c.name = w[0];
    c.twin = w[2];
    c.netlist_class = w[3];
    if (c.netlist_class == "plain") {
      if (w[1] == "-") throw std::runtime_error(where + "netlist '-' with class plain (only an extracted cell has none)");
      c.netlist = fs::path(w[1]).is_absolute() ? w[1] : (folder / w[1]).lexically_normal().string();
    } else if (c.netlist_class == "extracted") {
      if (w[1] != "-") throw std::runtime_error(where + "class extracted with netlist '" + w[1] + "' (expected '-')");
      if (out_dir.empty()) throw std::runtime_error(where + "extracted cell " + c.name + " and no output folder");
      c.netlist = (fs::path(out_dir) / "netlists" / (c.name + ".spice")).lexically_normal().string();
    } else {
      throw std::runtime_error(where + "class '" + w[3] + "' (plain or extracted expected)");
    }
    for (size_t k = 4; k < w.size(); ++k) {
      std::smatch m;
      if (w[k].find("=ff(") != std::string::npos) {  // STATE=ff(CLOCK,NEXT): the flop's state, not an output
        if (!std::regex_match(w[k], m, ff_token))
          throw std::runtime_error(where + "expected STATE=ff(CLOCK,NEXT), got '" + w[k] + "'");
        if (k + 1 != w.size()) throw std::runtime_error(where + "the ff token '" + w[k] + "' is not last");
        FlipFlop f{m[1], m[1].str() + "_N", m[2], m[3]};
        if (f.clocked_on == f.next_state || f.clocked_on == f.state || f.next_state == f.state)
          throw std::runtime_error(where + "the ff token '" + w[k] + "' names one pin twice or the state as a pin");
        for (const auto& [pin, function] : c.outputs)
          if (pin == f.clocked_on || pin == f.next_state || pin == f.state)
            throw std::runtime_error(where + "the ff token '" + w[k] + "' names output " + pin);
        c.ff = f;
        c.flip_flops.push_back(w[k]);
        continue;
      }
      const auto eq = w[k].find('=');
      if (eq == std::string::npos || eq == 0 || eq + 1 == w[k].size())
        throw std::runtime_error(where + "expected OUT=function, got '" + w[k] + "'");
      c.outputs.emplace_back(w[k].substr(0, eq), w[k].substr(eq + 1));
    }
    if (c.outputs.empty()) throw std::runtime_error(where + "cell " + c.name + " has no OUT=function");
    for (const auto& o : out)
      if (o.name == c.name) throw std::runtime_error(where + "cell " + c.name + " listed twice");
    out.push_back(c);
  }
  if (out.empty()) throw std::runtime_error(path + ": no cell");
  return out;
}

std::vector<Cell> read_cell_list(const std::string& path) { return read_cell_list(path, out_lib_dir()); }

const Cell& find_cell(const std::vector<Cell>& cells, const std::string& name) { return find_named(cells, name, "cell"); }

std::vector<std::string> subckt_pins(const std::string& netlist, const std::string& cell) {
  const auto lines = lines_of(slurp(netlist));
  // Invariant: once the .subckt line of `cell` is found, every following
  // '+' line (comment lines between are skipped) continues it; the first other
  // line ends it.
  for (size_t k = 0; k < lines.size(); ++k) {
    auto w = words(lines[k]);
    if (w.size() < 2 || lower(w[0]) != ".subckt" || !iequal(w[1], cell)) continue;
    std::vector<std::string> all(w.begin() + 2, w.end());
    for (size_t j = k + 1; j < lines.size(); ++j) {
      const std::string t = trim(lines[j]);
      if (t.empty() || t[0] == '*') continue;
      if (t[0] != '+') break;
      auto more = words(t.substr(1));
      all.insert(all.end(), more.begin(), more.end());
    }
    std::vector<std::string> pins;
    for (const auto& p : all) {
      if (lower(p) == "params:" || has(p, "=")) break;  // parameters follow the pins
      pins.push_back(p);
    }
    if (pins.empty()) throw std::runtime_error(netlist + ": .subckt " + cell + " has no pins");
    return pins;
  }
  throw std::runtime_error(netlist + ": no .subckt " + cell);
}

// ---- the kit ----

std::string full_model_library(const Corner& corner) {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw std::runtime_error("reference: PDK_ROOT is not set");
  const std::string lib = std::string(root) + "/" + corner.kit + "/libs.tech/combined/sky130.lib.spice";
  if (!fs::is_regular_file(lib)) throw std::runtime_error("reference: corner " + corner.name + ": missing " + lib);
  return lib;
}

const std::string& spiceinit_text() {
  static const std::string t = "set ngbehavior=hsa\nset ng_nomodcheck\n";
  return t;
}

// ---- the cache ----

std::string cache_dir() { return std::string(TOCKCHAR_BINARY_DIR) + "/reference-cache"; }

std::string cache_path(const std::string& key) { return cache_dir() + "/" + key + ".reference.log"; }

std::vector<ReachedFile> reached_files(const std::string& deck) {
  Walker w;
  w.follow_lines(Walker::active_lines(deck, "", "the deck"), "");
  return w.out;
}

std::string file_digest(const std::string& path) {
  return digests({fs::path(path).lexically_normal().string()}).front();
}

// Invariant: the framed text holds everything ngspice reads for this deck
// (the deck, the .spiceinit, and each reached file's path, section and
// content digest), each part as "<tag> <length>\n<bytes>\n", so two different
// inputs never frame to the same text.
std::string cache_key(const std::string& deck, const std::string& spiceinit, const std::string& simulator) {
  const auto files = reached_files(deck);
  std::vector<std::string> paths;
  for (const auto& f : files) paths.push_back(f.path);
  const auto d = digests(paths);
  std::string framed;
  frame(framed, "simulator", simulator);
  frame(framed, "deck", deck);
  frame(framed, "spiceinit", spiceinit);
  for (size_t k = 0; k < files.size(); ++k) {
    frame(framed, "file", files[k].path);
    frame(framed, "section", files[k].section);
    frame(framed, "sha256", d[k]);
  }
  FolderGuard dir{temp_folder("key")};
  const std::string input = dir.path + "/key_input";
  spill(input, framed);
  return sha256sum_files({input}).front();
}

// ---- ngspice ----

std::map<std::string, double> read_measures(const std::string& output, int status, const std::string& deck_name,
                                            const std::vector<std::string>& measures) {
  const std::string where = "reference deck '" + deck_name + "': ";
  std::map<std::string, int> wanted;  // lower-case name -> index in `measures`
  for (size_t k = 0; k < measures.size(); ++k) {
    if (!wanted.emplace(lower(measures[k]), static_cast<int>(k)).second)
      throw std::runtime_error(where + "measure " + measures[k] + " asked for twice");
  }
  std::vector<int> seen(measures.size(), 0);
  std::vector<double> value(measures.size(), 0.0);
  // Invariant: every line is judged before the exit status, so the message
  // names the cause; a failure or non-convergence line throws at once, and a
  // line whose first word is a wanted measure must read
  // "<name> = <finite number> ..." or it throws.
  for (const auto& raw : lines_of(output)) {
    const std::string l = lower(trim(raw));
    for (const char* m : kNonConvergence)
      if (has(l, m)) throw std::runtime_error(where + "did not converge: " + trim(raw));
    for (const char* m : kMeasureFailures)
      if (has(l, m)) throw std::runtime_error(where + "a measure failed: " + trim(raw));
    if (l.rfind("error", 0) == 0) throw std::runtime_error(where + "ngspice reported: " + trim(raw));
    const auto eq = l.find('=');
    if (eq == std::string::npos) continue;
    const std::string name = trim(l.substr(0, eq));
    auto it = wanted.find(name);
    if (it == wanted.end()) continue;
    const auto rest = words(l.substr(eq + 1));
    double v = 0;
    if (rest.empty() || !parse_number(rest[0], v)) throw std::runtime_error(where + "unparsed measure line: " + trim(raw));
    ++seen[it->second];
    value[it->second] = v;
  }
  if (status != 0)
    throw std::runtime_error(where + "ngspice exited with status " + std::to_string(status) + "; its output ends:" +
                             tail(output, 12));
  std::map<std::string, double> out;
  for (size_t k = 0; k < measures.size(); ++k) {
    if (seen[k] != 1)
      throw std::runtime_error(where + "measure " + measures[k] + " appears " + std::to_string(seen[k]) +
                               " times in ngspice's output (expected once)");
    out[measures[k]] = value[k];
  }
  return out;
}

// Invariant: a cache entry exists only for an output that read cleanly
// (exit 0, no failure line, every measure once); it is written under a
// temporary name and renamed, so a reader sees no entry or a whole one.
std::string simulator_version(const std::string& name) {
  const std::string ngspice = name.find('/') == std::string::npos ? find_on_path(name) : name;
  static std::mutex m;
  static std::map<std::string, std::string> known;
  std::lock_guard<std::mutex> lock(m);
  if (auto it = known.find(ngspice); it != known.end()) return it->second;
  FolderGuard dir{temp_folder("version")};
  const std::string log = dir.path + "/version.out";
  const int status = run_program({ngspice, "-v"}, dir.path, log);
  std::string version;
  for (const auto& line : lines_of(slurp(log)))
    if (lower(line).find("ngspice") != std::string::npos) version += line + "\n";
  if (status != 0 || version.empty()) throw std::runtime_error("reference: '" + ngspice + " -v' names no version");
  return known[ngspice] = version;
}

std::map<std::string, double> run_deck(const std::string& name, const std::string& deck,
                                       const std::vector<std::string>& measures) {
  const std::string where = "reference deck '" + name + "': ";
  bool threads = false, temp = false;
  for (const auto& raw : lines_of(deck)) {
    const auto w = words(lower(raw));
    if (w.empty()) continue;
    if (w[0] == ".option" || w[0] == ".options")
      threads = threads || std::find(w.begin(), w.end(), "num_threads=1") != w.end();
    if (w[0] == ".temp" && w.size() == 2) temp = true;
    if (w[0] == ".control") throw std::runtime_error(where + "a reference deck has no .control block");
  }
  if (!threads) throw std::runtime_error(where + "the deck does not set .option num_threads=1");
  if (!temp) throw std::runtime_error(where + "the deck does not set .temp");
  // ngspice must be on PATH even when the cache holds the output: a check
  // that cannot run fails, and a warm cache must not hide that.
  const std::string ngspice = find_on_path("ngspice");
  const std::string key = cache_key(deck, spiceinit_text(), simulator_version(ngspice));
  const std::string cached = cache_path(key);
  if (fs::is_regular_file(cached)) return read_measures(slurp(cached), 0, name, measures);

  // One run a key across the test processes that ctest runs side by side:
  // the first takes <entry>.lock (O_EXCL, its pid inside) and runs; the
  // others wait for its entry, and run themselves when it fails (the lock
  // gone and no entry) or its holder is gone.
  fs::create_directories(cache_dir());
  const std::string lock = cached + ".lock";
  for (;;) {
    const int fd = ::open(lock.c_str(), O_CREAT | O_EXCL | O_WRONLY, 0644);
    if (fd >= 0) {
      const std::string pid = std::to_string(::getpid()) + "\n";
      (void)!::write(fd, pid.data(), pid.size());
      ::close(fd);
      break;
    }
    if (errno != EEXIST) throw std::runtime_error(where + "cannot create the lock " + lock + ": " + std::strerror(errno));
    for (;;) {
      if (fs::is_regular_file(cached)) return read_measures(slurp(cached), 0, name, measures);
      std::ifstream in(lock);
      long holder = 0;
      if (!(in >> holder)) break;  // gone (or being written): try to take it again
      if (::kill(static_cast<pid_t>(holder), 0) != 0 && errno == ESRCH) {
        std::error_code ec;
        fs::remove(lock, ec);  // its holder died: a stale lock
        break;
      }
      ::usleep(200000);
    }
  }
  struct LockGuard {
    std::string path;
    ~LockGuard() {
      std::error_code ec;
      fs::remove(path, ec);
    }
  } lock_guard{lock};
  if (fs::is_regular_file(cached)) return read_measures(slurp(cached), 0, name, measures);

  FolderGuard run{temp_folder("run")};
  spill(run.path + "/deck.sp", deck);
  spill(run.path + "/.spiceinit", spiceinit_text());
  const std::string log = run.path + "/ngspice.out";
  const int status = run_program({ngspice, "-b", "deck.sp"}, run.path, log);
  const std::string output = slurp(log);
  auto values = read_measures(output, status, name, measures);  // throws before anything is cached

  fs::create_directories(cache_dir());
  static std::atomic<unsigned> serial{0};  // a temporary name unique to this process and call
  const std::string tmp = cached + ".tmp." + std::to_string(::getpid()) + "." + std::to_string(serial++);
  spill(tmp, output);
  fs::rename(tmp, cached);
  return values;
}

std::map<std::string, double> run_measure_deck(const Corner& corner, const std::string& netlist, const std::string& body,
                                               const std::vector<std::string>& measures, const std::string& name) {
  if (!fs::is_regular_file(netlist)) throw std::runtime_error("reference: missing netlist " + netlist);
  const std::string deck = "* " + name + ": reference measure deck, written by the test code (not a tockchar template)\n"
                           ".option num_threads=1\n.temp " + fmt(corner.temperature) + "\n.lib " +
                           full_model_library(corner) + " " + corner.process + "\n.include " +
                           fs::absolute(netlist).lexically_normal().string() + "\n" + body + ".end\n";
  return run_deck(name + " at " + corner.name, deck, measures);
}

// ---- one cell arc ----

std::vector<ArcPoint> simulate_arc(const Corner& corner, const Cell& cell, const Arc& arc, const std::vector<Point>& points) {
  const std::string what = cell.name + " " + arc.input + "->" + arc.output + " at " + corner.name;
  if (points.empty()) throw std::runtime_error("reference: " + what + ": no points");
  for (const auto& p : points)
    if (!(p.slew > 0) || !(p.load >= 0) || !std::isfinite(p.slew) || !std::isfinite(p.load))
      throw std::runtime_error("reference: " + what + ": bad point (slew " + fmt(p.slew) + ", load " + fmt(p.load) + ")");
  const std::string netlist = fs::absolute(cell.netlist).lexically_normal().string();
  const auto pins = subckt_pins(netlist, cell.name);

  // Each pin's role, from the .subckt line; every pin must have one, every
  // named pin must exist.
  auto is_pin = [&](const std::string& n) {
    return std::any_of(pins.begin(), pins.end(), [&](const std::string& p) { return iequal(p, n); });
  };
  if (!is_pin(arc.input)) throw std::runtime_error("reference: " + what + ": no pin " + arc.input + " in " + netlist);
  if (!is_pin(arc.output)) throw std::runtime_error("reference: " + what + ": no pin " + arc.output + " in " + netlist);
  for (const auto& s : arc.side_inputs)
    if (!is_pin(s.first)) throw std::runtime_error("reference: " + what + ": no side pin " + s.first + " in " + netlist);

  const double vdd = corner.voltage;
  const double lo = 0.2 * vdd, hi = 0.8 * vdd, mid = 0.5 * vdd;  // the specification's thresholds
  const double derate_span = 0.6;                                 // 80 % - 20 %, slew_derate 1
  double longest = 0;
  for (const auto& p : points) longest = std::max(longest, p.slew * 1e-9 / derate_span);
  // The schedule, common to all points: the rising edges start at t_rise, the
  // falling edges at t_fall, the run stops at t_stop; each level after an edge
  // is held for `hold` after the longest ramp has ended. Before t_rise the
  // input is at the DC operating point's low level. Held 8 ns plus twice the
  // ramp, at a 1 ps max step, every delay and slew of the 32 unseen points at
  // tt_125C, ss_n55C and ff_n55C was within 0.03 ps of the same deck held 12 ns
  // plus twice the ramp at a 0.5 ps max step, in less than half the time; the
  // settling measures below still fail a point that has not settled.
  const double hold = 8e-9 + 2 * longest;
  const double t_rise = 1e-9;
  const double t_fall = t_rise + longest + hold;
  const double t_stop = t_fall + longest + hold;
  const double before = 1e-12;  // the settling measures sit this far before each edge

  std::ostringstream d;
  d << "* reference arc deck (" << what << "), written by the test code (not a tockchar template)\n"
    << "* " << points.size() << " points, one circuit each, one transient\n"
    << ".option num_threads=1\n"
    << ".temp " << fmt(corner.temperature) << "\n"
    << ".lib " << full_model_library(corner) << " " << corner.process << "\n"
    << ".include " << netlist << "\n";
  std::vector<std::string> measures;
  for (size_t k = 0; k < points.size(); ++k) {
    const std::string K = std::to_string(k);
    const double ramp = points[k].slew * 1e-9 / derate_span;
    d << "* point " << K << ": slew " << fmt(points[k].slew) << " ns, load " << fmt(points[k].load) << " pF\n";
    d << "vsup_" << K << " sup_" << K << " 0 " << fmt(vdd) << "\n";
    d << "vin_" << K << " in_" << K << " 0 PWL(0 0 " << fmt(t_rise) << " 0 " << fmt(t_rise + ramp) << " " << fmt(vdd) << " "
      << fmt(t_fall) << " " << fmt(vdd) << " " << fmt(t_fall + ramp) << " 0)\n";
    std::string nodes;
    for (const auto& p : pins) {
      std::string node;
      if (is_power_pin(p)) node = "sup_" + K;
      else if (is_ground_pin(p)) node = "0";
      else if (iequal(p, arc.input)) node = "in_" + K;
      else if (iequal(p, arc.output)) node = "out_" + K;
      else {
        auto side = std::find_if(arc.side_inputs.begin(), arc.side_inputs.end(),
                                 [&](const auto& s) { return iequal(s.first, p); });
        const bool other_output = std::any_of(cell.outputs.begin(), cell.outputs.end(),
                                              [&](const auto& o) { return iequal(o.first, p); });
        if (side != arc.side_inputs.end()) {
          node = "side_" + K + "_" + lower(p);
          d << "vside_" << K << "_" << lower(p) << " " << node << " 0 " << fmt(side->second ? vdd : 0.0) << "\n";
        } else if (other_output) {
          node = "open_" + K + "_" + lower(p);
        } else {
          throw std::runtime_error("reference: " + what + ": pin " + p +
                                   " is neither a supply pin, the arc's input or output, a side input nor an output");
        }
      }
      nodes += " " + node;
    }
    d << "xcell_" << K << nodes << " " << cell.name << "\n";
    d << "cload_" << K << " out_" << K << " 0 " << fmt(points[k].load * 1e-12) << "\n";
  }
  d << ".tran 0.1p " << fmt(t_stop) << " 0 1p\n";
  for (size_t k = 0; k < points.size(); ++k) {
    const std::string K = std::to_string(k), in = "v(in_" + K + ")", out = "v(out_" + K + ")";
    d << ".measure tran before_rise_" << K << " FIND " << out << " AT=" << fmt(t_rise - before) << "\n"
      << ".measure tran before_fall_" << K << " FIND " << out << " AT=" << fmt(t_fall - before) << "\n"
      << ".measure tran at_end_" << K << " FIND " << out << " AT=" << fmt(t_stop - before) << "\n"
      << ".measure tran delay_rise_" << K << " TRIG " << in << " VAL=" << fmt(mid) << " TD=" << fmt(t_rise)
      << " RISE=1 TARG " << out << " VAL=" << fmt(mid) << " TD=" << fmt(t_rise) << " CROSS=1\n"
      << ".measure tran slew_rise_" << K << " TRIG " << out << " VAL=" << fmt(lo) << " TD=" << fmt(t_rise)
      << " CROSS=1 TARG " << out << " VAL=" << fmt(hi) << " TD=" << fmt(t_rise) << " CROSS=1\n"
      << ".measure tran delay_fall_" << K << " TRIG " << in << " VAL=" << fmt(mid) << " TD=" << fmt(t_fall)
      << " FALL=1 TARG " << out << " VAL=" << fmt(mid) << " TD=" << fmt(t_fall) << " CROSS=1\n"
      << ".measure tran slew_fall_" << K << " TRIG " << out << " VAL=" << fmt(lo) << " TD=" << fmt(t_fall)
      << " CROSS=1 TARG " << out << " VAL=" << fmt(hi) << " TD=" << fmt(t_fall) << " CROSS=1\n";
    for (const char* m : {"before_rise_", "before_fall_", "at_end_", "delay_rise_", "slew_rise_", "delay_fall_", "slew_fall_"})
      measures.push_back(m + K);
  }
  d << ".end\n";

  const auto v = run_deck(what + ", " + std::to_string(points.size()) + " points", d.str(), measures);
  std::vector<ArcPoint> out;
  for (size_t k = 0; k < points.size(); ++k) {
    const std::string K = std::to_string(k);
    const double b_rise = v.at("before_rise_" + K), b_fall = v.at("before_fall_" + K), end = v.at("at_end_" + K);
    // Settled: within 1 % of a rail. The output must sit on one rail before
    // the rising edge and at the end, and on the other before the falling edge.
    auto rail = [&](double x) -> int {
      if (std::fabs(x) <= 0.01 * vdd) return 0;
      if (std::fabs(x - vdd) <= 0.01 * vdd) return 1;
      return -1;
    };
    const int r0 = rail(b_rise), r1 = rail(b_fall), r2 = rail(end);
    const std::string at = "reference: " + what + ", point " + K + " (slew " + fmt(points[k].slew) + " ns, load " +
                           fmt(points[k].load) + " pF): ";
    if (r0 < 0 || r1 < 0 || r2 < 0)
      throw std::runtime_error(at + "output not settled within 1 % of a rail before an edge (" + fmt(b_rise) + ", " +
                               fmt(b_fall) + ", " + fmt(end) + " V)");
    if (r0 == r1 || r2 != r0)
      throw std::runtime_error(at + "the output does not switch with the input (" + fmt(b_rise) + ", " + fmt(b_fall) +
                               ", " + fmt(end) + " V)");
    ArcPoint p{};
    p.output_falls_on_input_rise = r0 == 1;
    p.delay_in_rise = v.at("delay_rise_" + K) * 1e9;
    p.slew_in_rise = std::fabs(v.at("slew_rise_" + K)) * 1e9;
    p.delay_in_fall = v.at("delay_fall_" + K) * 1e9;
    p.slew_in_fall = std::fabs(v.at("slew_fall_" + K)) * 1e9;
    out.push_back(p);
  }
  return out;
}


// ---- power ----

namespace {

bool is_supply_pin(const std::string& pin) { return is_power_pin(pin) || is_ground_pin(pin); }

bool is_output_of(const Cell& cell, const std::string& pin) {
  return std::any_of(cell.outputs.begin(), cell.outputs.end(), [&](const auto& o) { return iequal(o.first, pin); });
}

// One circuit's input schedule: the input rises at t_rise, falls at t_fall,
// and the circuit's windows end at t_stop; each level is held for `hold`
// after its ramp: simulate_arc's 8 ns plus twice the ramp, plus 100 ns per pF
// of load. The load term is the energy's: simulate_arc needs the output
// within 1 % of a rail, the energy's settledness asks the supply's tail for
// 1e-3. Without it nor2 at its kit grid's largest load (0.086 pF) at
// ss_n40C_1v80 and 0.4 ns slew left 2.3e-3 of the output's rising edge in the
// window's last quarter; with it, 6e-7. Each circuit has its own schedule;
// the run ends with the longest.
struct Schedule {
  double t_rise, t_fall, t_stop;
};

Schedule schedule_for(double slew, double load) {
  const double ramp = slew * 1e-9 / 0.6;  // 20-80 % at slew_derate 1
  const double hold = 8e-9 + 2 * ramp + 100e-9 * load;  // load in pF: 100 ns per pF
  Schedule t{};
  t.t_rise = 1e-9;
  t.t_fall = t.t_rise + ramp + hold;
  t.t_stop = t.t_fall + ramp + hold;
  return t;
}

// The times each supply's charge meter is read: the rising edge's window
// start, its last quarter's start, its end (= the falling edge's window
// start), the falling window's last quarter's start, its end.
std::vector<double> meter_times(const Schedule& t) {
  return {t.t_rise, t.t_rise + 0.75 * (t.t_fall - t.t_rise), t.t_fall, t.t_fall + 0.75 * (t.t_stop - t.t_fall), t.t_stop};
}

constexpr double kBefore = 1e-12;  // level measures sit this far before each edge

// One circuit of an energy deck.
struct EnergyCircuit {
  double slew;  // ns
  double load;  // pF on each loaded output
  SideState side;
};

// Writes an energy deck: per circuit K, a supply sup_K, a 0 V sense source
// and a charge meter for each power pin (VPWR, VPB) the .subckt has, ground
// pins on node 0, the input's PWL, side sources, the cell, and `load` on the
// outputs in `loaded`. Every output pin of the cell present in the .subckt
// (and `arc_output`) gets node out_K_<pin> and level measures.
EnergyDeck write_energy_deck(const Corner& corner, const Cell& cell, const std::string& input,
                             const std::string& arc_output, const std::vector<EnergyCircuit>& circuits, bool pin_deck,
                             const std::string& what) {
  if (circuits.empty()) throw std::runtime_error("reference: " + what + ": no points");
  for (const auto& c : circuits)
    if (!(c.slew > 0) || !(c.load >= 0) || !std::isfinite(c.slew) || !std::isfinite(c.load))
      throw std::runtime_error("reference: " + what + ": bad point (slew " + fmt(c.slew) + ", load " + fmt(c.load) + ")");
  const std::string netlist = fs::absolute(cell.netlist).lexically_normal().string();
  const auto pins = subckt_pins(netlist, cell.name);
  auto pin_named = [&](const std::string& n) -> const std::string* {
    for (const auto& p : pins)
      if (iequal(p, n)) return &p;
    return nullptr;
  };
  if (!pin_named(input)) throw std::runtime_error("reference: " + what + ": no pin " + input + " in " + netlist);
  if (!arc_output.empty() && !pin_named(arc_output))
    throw std::runtime_error("reference: " + what + ": no pin " + arc_output + " in " + netlist);
  for (const auto& c : circuits)
    for (const auto& s : c.side)
      if (!pin_named(s.first)) throw std::runtime_error("reference: " + what + ": no side pin " + s.first + " in " + netlist);

  EnergyDeck deck;
  deck.vdd = corner.voltage;
  deck.output = arc_output;
  deck.pin_deck = pin_deck;
  for (const auto& p : pins)
    if ((is_output_of(cell, p) || iequal(p, arc_output)) && !iequal(p, input)) deck.outputs.push_back(p);
  if (deck.outputs.empty()) throw std::runtime_error("reference: " + what + ": the cell has no output pin in " + netlist);
  std::vector<std::string> power;  // the power pins present, in .subckt order
  for (const auto& p : pins)
    if (is_power_pin(p)) power.push_back(p);
  if (power.empty()) throw std::runtime_error("reference: " + what + ": no VPWR or VPB pin in " + netlist);

  std::vector<Schedule> schedules;
  double t_end = 0;
  for (const auto& c : circuits) {
    schedules.push_back(schedule_for(c.slew, c.load));
    t_end = std::max(t_end, schedules.back().t_stop);
  }
  const double vdd = corner.voltage;

  std::ostringstream d;
  d << "* reference energy deck (" << what << "), written by the test code (not a tockchar template)\n"
    << "* " << circuits.size() << " circuits, one transient; charge meters: F element into 1 pF, v(meter) = pC\n"
    << ".option num_threads=1\n"
    << ".temp " << fmt(corner.temperature) << "\n"
    << ".lib " << full_model_library(corner) << " " << corner.process << "\n"
    << ".include " << netlist << "\n";
  std::vector<std::string> measures;
  for (size_t k = 0; k < circuits.size(); ++k) {
    const auto& c = circuits[k];
    const std::string K = std::to_string(k);
    const double ramp = c.slew * 1e-9 / 0.6;
    const Schedule& t = schedules[k];
    deck.slews.push_back(c.slew);
    deck.loads.push_back(c.load);
    d << "* circuit " << K << ": slew " << fmt(c.slew) << " ns, load " << fmt(c.load) << " pF\n";
    d << "vsup_" << K << " sup_" << K << " 0 " << fmt(vdd) << "\n";
    d << "vin_" << K << " in_" << K << " 0 PWL(0 0 " << fmt(t.t_rise) << " 0 " << fmt(t.t_rise + ramp) << " " << fmt(vdd)
      << " " << fmt(t.t_fall) << " " << fmt(vdd) << " " << fmt(t.t_fall + ramp) << " 0)\n";
    for (const auto& p : power) {
      const std::string P = lower(p), sense = "vsense_" + K + "_" + P, q = "q_" + K + "_" + P;
      // i(sense) > 0: current from the supply into the cell's pin. The F
      // element pours that current from node 0 into the meter node.
      d << sense << " sup_" << K << " " << P << "_" << K << " 0\n"
        << "fmeter_" << K << "_" << P << " 0 " << q << " " << sense << " 1\n"
        << "cmeter_" << K << "_" << P << " " << q << " 0 1e-12\n"
        << ".ic v(" << q << ")=0\n";
    }
    std::string nodes;
    for (const auto& p : pins) {
      std::string node;
      if (is_power_pin(p)) node = lower(p) + "_" + K;
      else if (is_ground_pin(p)) node = "0";
      else if (iequal(p, input)) node = "in_" + K;
      else if (std::any_of(deck.outputs.begin(), deck.outputs.end(), [&](const std::string& o) { return iequal(o, p); }))
        node = "out_" + K + "_" + lower(p);
      else {
        auto side = std::find_if(c.side.begin(), c.side.end(), [&](const auto& s) { return iequal(s.first, p); });
        if (side == c.side.end())
          throw std::runtime_error("reference: " + what + ": pin " + p +
                                   " is neither a supply pin, the input, a side input nor an output");
        node = "side_" + K + "_" + lower(p);
        d << "vside_" << K << "_" << lower(p) << " " << node << " 0 " << fmt(side->second ? vdd : 0.0) << "\n";
      }
      nodes += " " + node;
    }
    d << "xcell_" << K << nodes << " " << cell.name << "\n";
    for (const auto& o : deck.outputs) {
      const bool loaded = pin_deck || iequal(o, arc_output);
      if (loaded && c.load > 0)
        d << "cload_" << K << "_" << lower(o) << " out_" << K << "_" << lower(o) << " 0 " << fmt(c.load * 1e-12) << "\n";
    }
  }
  // simulate_arc's 1 ps maximum step: nor2's smallest edge energy (0.01 ns
  // slew, 0.0005 pF, ss_n40C_1v80) moved by 3 % at a 5 ps step, and by 0.2 %
  // from 1 ps to 0.5 ps.
  d << ".tran 0.1p " << fmt(t_end) << " 0 1p\n";
  for (size_t k = 0; k < circuits.size(); ++k) {
    const std::string K = std::to_string(k);
    const Schedule& t = schedules[k];
    const auto times = meter_times(t);
    for (const auto& p : power)
      for (size_t j = 0; j < times.size(); ++j) {
        const std::string m = "mq_" + K + "_" + lower(p) + "_" + std::to_string(j);
        d << ".measure tran " << m << " FIND v(q_" << K << "_" << lower(p) << ") AT=" << fmt(times[j]) << "\n";
        measures.push_back(m);
      }
    for (const auto& o : deck.outputs) {
      const std::string v = "v(out_" + K + "_" + lower(o) + ")", O = K + "_" + lower(o);
      d << ".measure tran lv0_" << O << " FIND " << v << " AT=" << fmt(t.t_rise - kBefore) << "\n"
        << ".measure tran lv1_" << O << " FIND " << v << " AT=" << fmt(t.t_fall - kBefore) << "\n"
        << ".measure tran lv2_" << O << " FIND " << v << " AT=" << fmt(t.t_stop - kBefore) << "\n"
        << ".measure tran mx_" << O << " MAX " << v << " FROM=" << fmt(t.t_rise) << " TO=" << fmt(t.t_stop) << "\n"
        << ".measure tran mn_" << O << " MIN " << v << " FROM=" << fmt(t.t_rise) << " TO=" << fmt(t.t_stop) << "\n";
      for (const char* m : {"lv0_", "lv1_", "lv2_", "mx_", "mn_"}) measures.push_back(m + O);
    }
  }
  d << ".end\n";
  deck.name = what + ", " + std::to_string(circuits.size()) + " circuits";
  deck.text = d.str();
  deck.measures = measures;
  return deck;
}

// The power pins an energy deck metered, recovered from its measure names
// (mq_<k>_<pin>_0), in order.
std::vector<std::string> metered_pins(const EnergyDeck& deck) {
  std::vector<std::string> out;
  const std::string head = "mq_0_";
  for (const auto& m : deck.measures) {
    if (m.rfind(head, 0) != 0 || m.size() < head.size() + 3 || m.substr(m.size() - 2) != "_0") continue;
    out.push_back(m.substr(head.size(), m.size() - head.size() - 2));
  }
  if (out.empty()) throw std::runtime_error("reference deck '" + deck.name + "': no charge meter");
  return out;
}

double measured(const std::map<std::string, double>& v, const std::string& name, const EnergyDeck& deck) {
  auto it = v.find(name);
  if (it == v.end()) throw std::runtime_error("reference deck '" + deck.name + "': measure " + name + " missing");
  if (!std::isfinite(it->second)) throw std::runtime_error("reference deck '" + deck.name + "': measure " + name + " not finite");
  return it->second;
}

// The two windows' energies of circuit k, per metered pin: [rising][pin],
// [falling][pin], pJ. Throws when a window has not settled: for each pin,
// |E over the last quarter| <= max(1e-3 |E_VPWR + E_VPB over the window|,
// 1e-4 pJ).
struct WindowEnergy {
  std::vector<double> rise, fall;  // per metered pin
  double rise_total = 0, fall_total = 0;
};

WindowEnergy window_energy(const EnergyDeck& deck, const std::map<std::string, double>& v, size_t k,
                           const std::string& at) {
  const auto pins = metered_pins(deck);
  const std::string K = std::to_string(k);
  WindowEnergy w;
  std::vector<double> late_rise, late_fall;
  for (const auto& p : pins) {
    double q[5];
    for (int j = 0; j < 5; ++j) q[j] = measured(v, "mq_" + K + "_" + p + "_" + std::to_string(j), deck);
    // pC x V = pJ
    w.rise.push_back(deck.vdd * (q[2] - q[0]));
    w.fall.push_back(deck.vdd * (q[4] - q[2]));
    late_rise.push_back(deck.vdd * (q[2] - q[1]));
    late_fall.push_back(deck.vdd * (q[4] - q[3]));
    w.rise_total += w.rise.back();
    w.fall_total += w.fall.back();
  }
  constexpr double kRelative = 1e-3, kFloor = 1e-4;  // pJ (the header says why)
  for (size_t j = 0; j < pins.size(); ++j) {
    const std::pair<const char*, std::pair<double, double>> checks[] = {
        {"rising", {late_rise[j], w.rise_total}}, {"falling", {late_fall[j], w.fall_total}}};
    for (const auto& c : checks) {
      const double late = c.second.first, total = c.second.second;
      if (std::fabs(late) > std::max(kRelative * std::fabs(total), kFloor))
        throw std::runtime_error(at + "the supply current has not settled in the input's " + c.first + " edge's window: " +
                                 pins[j] + " delivered " + fmt(late) + " pJ in the window's last quarter of " +
                                 fmt(total) + " pJ in all (limit: 1e-3 of it or 1e-4 pJ)");
    }
  }
  return w;
}

// -1 off both rails, 0 within 1 % of 0, 1 within 1 % of the supply.
int rail_of(double x, double vdd) {
  if (std::fabs(x) <= 0.01 * vdd) return 0;
  if (std::fabs(x - vdd) <= 0.01 * vdd) return 1;
  return -1;
}

std::string circuit_at(const EnergyDeck& deck, size_t k) {
  return "reference deck '" + deck.name + "', circuit " + std::to_string(k) + " (slew " + fmt(deck.slews[k]) +
         " ns, load " + fmt(deck.loads[k]) + " pF): ";
}

// ---- the function evaluator ----

struct FunctionParser {
  const std::string& text;
  const SideState& values;
  size_t i = 0;

  [[noreturn]] void fail(const std::string& why) const {
    throw std::runtime_error("reference: function '" + text + "': " + why + " at character " + std::to_string(i + 1));
  }
  void blanks() {
    while (i < text.size() && std::isspace(static_cast<unsigned char>(text[i]))) ++i;
  }
  bool accept(char c) {
    blanks();
    if (i < text.size() && text[i] == c) {
      ++i;
      return true;
    }
    return false;
  }
  bool expr() {
    bool v = term();
    while (accept('|')) v = term() || v;  // both sides parsed: no short-circuit
    return v;
  }
  bool term() {
    bool v = factor();
    while (accept('&')) v = factor() && v;
    return v;
  }
  bool factor() {
    if (accept('!')) return !factor();
    if (accept('(')) {
      const bool v = expr();
      if (!accept(')')) fail("expected ')'");
      return v;
    }
    blanks();
    const size_t b = i;
    while (i < text.size() && (std::isalnum(static_cast<unsigned char>(text[i])) || text[i] == '_')) ++i;
    if (i == b) fail(i < text.size() ? std::string("unexpected '") + text[i] + "'" : "unexpected end");
    if (!std::isalpha(static_cast<unsigned char>(text[b])) && text[b] != '_') {
      i = b;
      fail("a pin name starts with a letter");
    }
    const std::string name = text.substr(b, i - b);
    for (const auto& kv : values)
      if (kv.first == name) return kv.second;
    i = b;
    fail("no value for pin " + name);
  }
};

std::string when_text(const std::vector<std::string>& pins, const SideState& state) {
  std::string out;
  for (const auto& p : pins) out += (out.empty() ? "" : "&") + std::string(state.at(p) ? "" : "!") + p;
  return out;
}

// Every assignment of `pins` (sorted), the first pin the most significant
// bit, 0 before 1.
std::vector<SideState> assignments(const std::vector<std::string>& pins) {
  if (pins.size() > 16) throw std::runtime_error("reference: more than 16 inputs");
  std::vector<SideState> out;
  const size_t n = pins.size();
  for (size_t code = 0; code < (size_t{1} << n); ++code) {
    SideState s;
    for (size_t j = 0; j < n; ++j) s[pins[j]] = (code >> (n - 1 - j)) & 1;
    out.push_back(s);
  }
  return out;
}

}  // namespace

EnergyDeck arc_energy_deck(const Corner& corner, const Cell& cell, const Arc& arc, const std::vector<Point>& points) {
  const std::string what = "energy " + cell.name + " " + arc.input + "->" + arc.output + " at " + corner.name;
  std::vector<EnergyCircuit> circuits;
  for (const auto& p : points) circuits.push_back({p.slew, p.load, arc.side_inputs});
  return write_energy_deck(corner, cell, arc.input, arc.output, circuits, false, what);
}

std::vector<ArcEnergy> arc_energies(const EnergyDeck& deck, const std::map<std::string, double>& v) {
  if (deck.pin_deck || deck.output.empty()) throw std::runtime_error("reference deck '" + deck.name + "' is not an arc deck");
  std::vector<ArcEnergy> out;
  const std::string O = lower(deck.output);
  for (size_t k = 0; k < deck.slews.size(); ++k) {
    const std::string K = std::to_string(k), at = circuit_at(deck, k);
    const double b_rise = measured(v, "lv0_" + K + "_" + O, deck), b_fall = measured(v, "lv1_" + K + "_" + O, deck),
                 end = measured(v, "lv2_" + K + "_" + O, deck);
    const int r0 = rail_of(b_rise, deck.vdd), r1 = rail_of(b_fall, deck.vdd), r2 = rail_of(end, deck.vdd);
    if (r0 < 0 || r1 < 0 || r2 < 0)
      throw std::runtime_error(at + "output not settled within 1 % of a rail before an edge (" + fmt(b_rise) + ", " +
                               fmt(b_fall) + ", " + fmt(end) + " V)");
    if (r0 == r1 || r2 != r0)
      throw std::runtime_error(at + "the output does not switch with the input (" + fmt(b_rise) + ", " + fmt(b_fall) +
                               ", " + fmt(end) + " V)");
    const auto w = window_energy(deck, v, k, at);
    const auto pins = metered_pins(deck);
    ArcEnergy e;
    e.output_falls_on_input_rise = r0 == 1;
    e.energy_in_rise = w.rise_total;
    e.energy_in_fall = w.fall_total;
    for (size_t j = 0; j < pins.size(); ++j) {
      (pins[j] == "vpwr" ? e.vpwr_in_rise : e.vpb_in_rise) += w.rise[j];
      (pins[j] == "vpwr" ? e.vpwr_in_fall : e.vpb_in_fall) += w.fall[j];
    }
    out.push_back(e);
  }
  return out;
}

std::vector<ArcEnergy> simulate_arc_energy(const Corner& corner, const Cell& cell, const Arc& arc,
                                           const std::vector<Point>& points) {
  const auto deck = arc_energy_deck(corner, cell, arc, points);
  return arc_energies(deck, run_deck(deck.name, deck.text, deck.measures));
}

EnergyDeck pin_energy_deck(const Corner& corner, const Cell& cell, const std::string& input, const SideState& side_state,
                           const std::vector<double>& slews, double load) {
  std::string state;
  for (const auto& s : side_state) state += (state.empty() ? "" : " ") + s.first + "=" + (s.second ? "1" : "0");
  const std::string what = "pin energy " + cell.name + " " + input + " (" + state + ") at " + corner.name;
  std::vector<EnergyCircuit> circuits;
  for (double s : slews) circuits.push_back({s, load, side_state});
  return write_energy_deck(corner, cell, input, "", circuits, true, what);
}

std::vector<PinEnergy> pin_energies(const EnergyDeck& deck, const std::map<std::string, double>& v) {
  if (!deck.pin_deck) throw std::runtime_error("reference deck '" + deck.name + "' is not a pin deck");
  std::vector<PinEnergy> out;
  for (size_t k = 0; k < deck.slews.size(); ++k) {
    const std::string K = std::to_string(k), at = circuit_at(deck, k);
    double excursion = 0;
    for (const auto& o : deck.outputs) {
      const std::string O = K + "_" + lower(o);
      const double first = measured(v, "lv0_" + O, deck), before_fall = measured(v, "lv1_" + O, deck),
                   end = measured(v, "lv2_" + O, deck), hi = measured(v, "mx_" + O, deck),
                   lo = measured(v, "mn_" + O, deck);
      const int r = rail_of(first, deck.vdd);
      if (r < 0)
        throw std::runtime_error(at + "output " + o + " is not on a rail before the first edge (" + fmt(first) + " V)");
      const double rail = r ? deck.vdd : 0.0;
      if ((r ? lo < 0.5 * deck.vdd : hi > 0.5 * deck.vdd) || rail_of(before_fall, deck.vdd) != r ||
          rail_of(end, deck.vdd) != r)
        throw std::runtime_error(at + "output " + o + " switches (from " + fmt(first) + " V it reaches " +
                                 fmt(r ? lo : hi) + " V, then " + fmt(before_fall) + " V before the falling edge and " +
                                 fmt(end) + " V at the end): the toggle does not hold it");
      excursion = std::max({excursion, std::fabs(hi - rail) / deck.vdd, std::fabs(lo - rail) / deck.vdd});
    }
    const auto w = window_energy(deck, v, k, at);
    out.push_back({deck.slews[k], w.rise_total, w.fall_total, excursion});
  }
  return out;
}

std::vector<PinEnergy> simulate_pin_energy(const Corner& corner, const Cell& cell, const std::string& input,
                                           const SideState& side_state, const std::vector<double>& slews, double load) {
  const auto deck = pin_energy_deck(corner, cell, input, side_state, slews, load);
  return pin_energies(deck, run_deck(deck.name, deck.text, deck.measures));
}

bool evaluate_function(const std::string& function, const SideState& values) {
  FunctionParser p{function, values};
  const bool v = p.expr();
  p.blanks();
  if (p.i != function.size()) p.fail(std::string("unexpected '") + function[p.i] + "'");
  return v;
}

std::vector<std::string> input_pins(const Cell& cell) {
  std::vector<std::string> out;
  for (const auto& p : subckt_pins(fs::absolute(cell.netlist).lexically_normal().string(), cell.name))
    if (!is_supply_pin(p) && !is_output_of(cell, p)) out.push_back(p);
  std::sort(out.begin(), out.end());
  if (out.empty()) throw std::runtime_error("reference: cell " + cell.name + " has no input pin");
  return out;
}

std::vector<SideState> side_states(const Cell& cell, const std::string& input) {
  auto pins = input_pins(cell);
  const auto it = std::find(pins.begin(), pins.end(), input);
  if (it == pins.end()) throw std::runtime_error("reference: cell " + cell.name + " has no input pin " + input);
  pins.erase(it);
  return assignments(pins);
}

namespace {

const std::string& function_of(const Cell& cell, const std::string& output) {
  for (const auto& o : cell.outputs)
    if (o.first == output) return o.second;
  throw std::runtime_error("reference: cell " + cell.name + " has no output " + output + " in the cell list");
}

// Whether toggling `input` in `side` leaves `function` unchanged.
bool holds(const std::string& function, const SideState& side, const std::string& input) {
  SideState lo = side, hi = side;
  lo[input] = false;
  hi[input] = true;
  return evaluate_function(function, lo) == evaluate_function(function, hi);
}

}  // namespace

std::vector<SideState> holding_side_states(const Cell& cell, const std::string& output, const std::string& input) {
  const std::string& f = function_of(cell, output);
  std::vector<SideState> out;
  for (const auto& s : side_states(cell, input))
    if (holds(f, s, input)) out.push_back(s);
  return out;
}

std::optional<SideState> input_pin_side_state(const Cell& cell, const std::string& input) {
  for (const auto& s : side_states(cell, input))
    if (std::all_of(cell.outputs.begin(), cell.outputs.end(), [&](const auto& o) { return holds(o.second, s, input); }))
      return s;
  return std::nullopt;
}

std::vector<ArcPower> arc_power(const Corner& corner, const Cell& cell, const Arc& arc, const std::vector<Point>& points) {
  const auto arcs = simulate_arc_energy(corner, cell, arc, points);
  // The distinct slews, in first-seen order, and their mean E_pin per input edge.
  std::vector<double> slews;
  for (const auto& p : points)
    if (std::find(slews.begin(), slews.end(), p.slew) == slews.end()) slews.push_back(p.slew);
  std::vector<double> pin_rise(slews.size(), 0.0), pin_fall(slews.size(), 0.0);
  const auto holding = holding_side_states(cell, arc.output, arc.input);
  for (const auto& side : holding) {
    const auto e = simulate_pin_energy(corner, cell, arc.input, side, slews);
    for (size_t j = 0; j < slews.size(); ++j) {
      pin_rise[j] += e[j].energy_rise / holding.size();
      pin_fall[j] += e[j].energy_fall / holding.size();
    }
  }
  std::vector<ArcPower> out;
  for (size_t k = 0; k < points.size(); ++k) {
    const size_t j = std::find(slews.begin(), slews.end(), points[k].slew) - slews.begin();
    const auto& a = arcs[k];
    ArcPower p;
    p.output_falls_on_input_rise = a.output_falls_on_input_rise;
    p.half_cv2 = 0.5 * points[k].load * corner.voltage * corner.voltage;  // pF x V^2 = pJ
    // The output's rising edge is the input's falling edge when the arc inverts.
    p.energy_out_rise = a.output_falls_on_input_rise ? a.energy_in_fall : a.energy_in_rise;
    p.energy_out_fall = a.output_falls_on_input_rise ? a.energy_in_rise : a.energy_in_fall;
    p.pin_out_rise = a.output_falls_on_input_rise ? pin_fall[j] : pin_rise[j];
    p.pin_out_fall = a.output_falls_on_input_rise ? pin_rise[j] : pin_fall[j];
    p.rise_power = p.energy_out_rise - p.half_cv2 - p.pin_out_rise;
    p.fall_power = p.energy_out_fall - p.half_cv2 - p.pin_out_fall;
    out.push_back(p);
  }
  return out;
}

std::vector<PinEnergy> input_pin_power(const Corner& corner, const Cell& cell, const std::string& input,
                                       const std::vector<double>& slews) {
  const auto side = input_pin_side_state(cell, input);
  if (!side)
    throw std::runtime_error("reference: cell " + cell.name + " pin " + input +
                             ": no side state holds every output, so it has no input-pin power");
  return simulate_pin_energy(corner, cell, input, *side, slews);
}

Leakage simulate_leakage(const Corner& corner, const Cell& cell) {
  const std::string what = "leakage " + cell.name + " at " + corner.name;
  const std::string netlist = fs::absolute(cell.netlist).lexically_normal().string();
  const auto pins = subckt_pins(netlist, cell.name);
  const auto inputs = input_pins(cell);
  const auto states = assignments(inputs);
  const double vdd = corner.voltage;

  std::ostringstream d;
  d << "* reference leakage deck (" << what << "), written by the test code (not a tockchar template)\n"
    << "* " << states.size() << " states, one circuit each, one DC operating point (a one-step sweep of a dummy source)\n"
    << ".option num_threads=1 gmin=1e-15\n"
    << ".temp " << fmt(corner.temperature) << "\n"
    << ".lib " << full_model_library(corner) << " " << corner.process << "\n"
    << ".include " << netlist << "\n"
    << "vdummy dummy 0 0\nrdummy dummy 0 1\n";
  std::vector<std::string> measures;
  // Sense sources: supply pins and inputs (named by pin), per state.
  for (size_t k = 0; k < states.size(); ++k) {
    const std::string K = std::to_string(k);
    d << "* state " << K << ": " << when_text(inputs, states[k]) << "\n";
    d << "vsup_" << K << " sup_" << K << " 0 " << fmt(vdd) << "\n";
    std::string nodes;
    for (const auto& p : pins) {
      const std::string P = lower(p), node = P + "_" + K, sense = "vsense_" + K + "_" + P;
      if (is_power_pin(p)) {
        d << sense << " sup_" << K << " " << node << " 0\n";  // + into the cell
      } else if (is_ground_pin(p)) {
        d << sense << " " << node << " 0 0\n";  // + out of the cell
      } else if (is_output_of(cell, p)) {
        // open
      } else {
        const bool level = states[k].at(p);
        d << "vlevel_" << K << "_" << P << " level_" << K << "_" << P << " 0 " << fmt(level ? vdd : 0.0) << "\n"
          << sense << " level_" << K << "_" << P << " " << node << " 0\n";  // + into the cell
      }
      nodes += " " + node;
      if (!is_output_of(cell, p)) {
        d << ".measure dc i_" << K << "_" << P << " FIND i(" << sense << ") AT=0\n";
        measures.push_back("i_" + K + "_" + P);
      } else {
        d << ".measure dc o_" << K << "_" << P << " FIND v(" << node << ") AT=0\n";
        measures.push_back("o_" + K + "_" + P);
      }
    }
    d << "xcell_" << K << nodes << " " << cell.name << "\n";
  }
  d << ".dc vdummy 0 1 1\n.end\n";
  const std::string name = what + ", " + std::to_string(states.size()) + " states";
  const auto v = run_deck(name, d.str(), measures);

  Leakage out;
  for (size_t k = 0; k < states.size(); ++k) {
    const std::string K = std::to_string(k);
    LeakageState s;
    s.when = when_text(inputs, states[k]);
    const std::string at = "reference deck '" + name + "', state " + s.when + ": ";
    double power = 0, in = 0, outward = 0, scale = 0;  // W, A, A, A
    for (const auto& p : pins) {
      const std::string P = lower(p);
      if (is_output_of(cell, p)) {
        SideState values = states[k];
        const double level = evaluate_function(function_of(cell, p), values) ? vdd : 0.0;
        const double got = v.at("o_" + K + "_" + P);
        if (std::fabs(got - level) > 0.1 * vdd)
          throw std::runtime_error(at + "output " + p + " at " + fmt(got) + " V, its function gives " + fmt(level) + " V");
        continue;
      }
      const double i = v.at("i_" + K + "_" + P);
      scale += std::fabs(i);
      if (is_ground_pin(p)) {
        outward += i;
        (iequal(p, "VGND") ? s.i_vgnd : s.i_vnb) += i;
      } else if (is_power_pin(p)) {
        in += i;
        power += vdd * i;
        (iequal(p, "VPWR") ? s.i_vpwr : s.i_vpb) += i;
      } else {
        in += i;
        power += (states[k].at(p) ? vdd : 0.0) * i;
      }
    }
    if (std::fabs(in - outward) > 1e-3 * scale + 1e-16)
      throw std::runtime_error(at + "KCL does not hold: " + fmt(in) + " A in, " + fmt(outward) + " A out");
    s.power = power * 1e9;
    out.states.push_back(s);
    out.mean += s.power / states.size();
  }
  return out;
}

}  // namespace tockchar::testing_support::reference
