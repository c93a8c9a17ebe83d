#include "measure/measure_parser.h"

#include <array>
#include <cctype>
#include <charconv>
#include <cmath>
#include <sstream>

namespace tockchar::measure {

namespace {

std::string lower(std::string s) {
  for (char& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

std::string trim(const std::string& s) {
  const auto first = s.find_first_not_of(" \t\r\f\v");
  if (first == std::string::npos) return "";
  const auto last = s.find_last_not_of(" \t\r\f\v");
  return s.substr(first, last - first + 1);
}

std::vector<std::string> tokens_of(const std::string& s) {
  std::vector<std::string> tokens;
  std::istringstream in(s);
  std::string t;
  while (in >> t) tokens.push_back(t);
  return tokens;
}

// What ngspice 45 prints (lower-cased here) when a solution was not found or
// was found only by the fall-back steppers; any of them rejects the run. Some
// come with exit status 1 ("Timestep too small" + "simulation(s) aborted"),
// some with 0 (a singular matrix rescued by the transient op), so the log is
// always read.
constexpr std::array<const char*, 12> kNonConvergence = {
    "timestep too small",           // "doAnalyses: TRAN:  Timestep too small; time = ...", "Transient op failed, timestep too small"
    "simulation(s) aborted",        // "run simulation(s) aborted"
    "simulation aborted",
    "transient solution failed",    // "Transient solution failed -"
    "dc solution failed",           // "DC solution failed -"
    "transient op failed",
    "could not be simulated",       // "Error: The operating point could not be simulated successfully."
    "gmin stepping failed",         // "Warning: Dynamic gmin stepping failed", "True gmin ...", "spice3 gmin ..."
    "source stepping failed",       // "Warning: source stepping failed"
    "singular matrix",              // "Warning: singular matrix:  check node a"
    "no convergence",
    "iteration limit reached",
};

// A measure-failure line, searched anywhere in the line (ngspice writes these
// to stderr and its results to buffered stdout, so in the merged log a
// failure may land glued to the end of a stdout line). Fills the measure's
// name and the reason. Forms seen from ngspice 45:
//   "Error: measure  never  trig(TRIG) : out of interval"
//   " .measure tran never trig v(in) val=0.9 rise=5 ... failed!"
//   "	measure 'x'  failed", " meas x failed!"
bool measure_failure(const std::string& line, std::string* name, std::string* reason) {
  const std::string low = lower(line);
  auto pos = low.find("error: measure");
  if (pos != std::string::npos) {
    const std::string rest = line.substr(pos + std::string("error: measure").size());
    const auto tokens = tokens_of(rest);
    *name = tokens.empty() ? "?" : tokens[0];
    const auto colon = rest.rfind(':');
    *reason = trim(colon == std::string::npos ? rest : rest.substr(colon + 1));
    if (reason->empty()) *reason = trim(rest);
    return true;
  }
  if (low.find("failed") == std::string::npos) return false;
  pos = low.find(".meas");
  if (pos != std::string::npos) {
    // ".measure <analysis> <name> ..."
    const auto tokens = tokens_of(line.substr(pos));
    *name = tokens.size() >= 3 ? tokens[2] : "?";
    *reason = "ngspice reports '" + trim(line.substr(pos)) + "'";
    return true;
  }
  for (const char* word : {"measure ", "meas "}) {
    pos = low.find(word);
    if (pos == std::string::npos) continue;
    const auto tokens = tokens_of(line.substr(pos));
    std::string n = tokens.size() >= 2 ? tokens[1] : "?";
    if (n.size() >= 2 && n.front() == '\'' && n.back() == '\'') n = n.substr(1, n.size() - 2);
    *name = n;
    *reason = "ngspice reports '" + trim(line.substr(pos)) + "'";
    return true;
  }
  return false;
}

// "name   =  1.027126e-11 targ= ..." -> name, value token. The name is the
// first token of the line and '=' follows it (spaces allowed in between).
bool result_line(const std::string& line, std::string* name, std::string* value) {
  const auto eq = line.find('=');
  if (eq == std::string::npos) return false;
  const auto left = tokens_of(line.substr(0, eq));
  if (left.size() != 1) return false;
  const auto right = tokens_of(line.substr(eq + 1));
  if (right.empty()) return false;
  *name = left[0];
  *value = right[0];
  return true;
}

// The whole token must be a number and finite ("nan", "inf", "1.0e-9x" and
// "failed" are not).
bool parse_number(const std::string& token, double* out) {
  double v = 0.0;
  const char* first = token.data();
  const char* last = token.data() + token.size();
  if (first != last && *first == '+') ++first;
  const auto [ptr, ec] = std::from_chars(first, last, v);
  if (ec != std::errc() || ptr != last || !std::isfinite(v)) return false;
  *out = v;
  return true;
}

}  // namespace

MeasureError::MeasureError(const std::string& deck_name, int line_number, const std::string& what)
    : std::runtime_error("deck " + deck_name + ": " +
                         (line_number > 0 ? "line " + std::to_string(line_number) + ": " : std::string()) + what),
      deck_name_(deck_name),
      line_number_(line_number) {}

// One pass over the log lines, in order: a non-convergence or measure-failure
// line throws at once; a result line whose name is expected is kept (with its
// line number). Then the exit status, then every expected name must have been
// kept exactly once with a finite numeric value. Invariant: a value reaches
// the caller only from a run that exited 0, converged, had no failed measure,
// and printed that value once.
bool stopped_early(const std::string& log) {
  std::string l = log;
  for (auto& c : l) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return l.find("timestep too small") != std::string::npos;
}

Measurements parse_measures(const std::string& log, const std::string& deck_name,
                            const std::vector<std::string>& expected, int exit_status) {
  struct Found {
    int line = 0;
    std::string token;
    int count = 0;
  };
  std::map<std::string, Found> found;  // lower-case expected name -> what the log said
  for (const auto& name : expected) found[lower(name)];

  std::istringstream in(log);
  std::string line;
  int number = 0;
  int first_error_line = 0;
  std::string first_error;
  while (std::getline(in, line)) {
    ++number;
    const std::string low = lower(line);
    for (const char* pattern : kNonConvergence)
      if (low.find(pattern) != std::string::npos)
        throw MeasureError(deck_name, number, "ngspice did not converge: '" + trim(line) + "'");
    std::string name, text;
    if (measure_failure(line, &name, &text))
      throw MeasureError(deck_name, number, "measure '" + name + "' failed: " + text);
    if (first_error_line == 0 && low.find("error") != std::string::npos) {
      first_error_line = number;
      first_error = trim(line);
    }
    if (result_line(line, &name, &text)) {
      auto it = found.find(lower(name));
      if (it == found.end()) continue;
      if (it->second.count++ == 0) {
        it->second.line = number;
        it->second.token = text;
      }
    }
  }

  if (exit_status != 0) {
    std::string what = "ngspice exited with status " + std::to_string(exit_status);
    if (first_error_line > 0)
      what += "; first error at log line " + std::to_string(first_error_line) + ": '" + first_error + "'";
    else
      what += "; the log names no error";
    throw MeasureError(deck_name, 0, what);
  }

  Measurements out;
  for (const auto& name : expected) {
    const Found& f = found.at(lower(name));
    if (f.count == 0) throw MeasureError(deck_name, 0, "expected measure '" + name + "' is missing from the log");
    if (f.count > 1)
      throw MeasureError(deck_name, f.line,
                         "measure '" + name + "' is printed " + std::to_string(f.count) + " times; which one is meant is unclear");
    double v = 0.0;
    if (!parse_number(f.token, &v))
      throw MeasureError(deck_name, f.line, "measure '" + name + "' value '" + f.token + "' is not a number");
    out.values[name] = v;
  }
  return out;
}

std::vector<std::string> split_transients(const std::string& log, const std::string& deck_name, size_t expected) {
  const std::string header = "Initial Transient Solution";
  std::vector<std::string> parts;
  std::string preamble;
  std::istringstream in(log);
  std::string line;
  while (std::getline(in, line)) {
    if (line.find(header) != std::string::npos) parts.emplace_back(parts.empty() ? preamble : std::string());
    (parts.empty() ? preamble : parts.back()) += line + "\n";
  }
  if (parts.size() != expected)
    throw MeasureError(deck_name, 0, "the log holds " + std::to_string(parts.size()) + " transients; the deck runs " +
                                         std::to_string(expected));
  return parts;
}

double analysis_seconds(const std::string& log, const std::string& deck_name) {
  const std::string marker = "Total analysis time (seconds) =";
  std::istringstream in(log);
  std::string line, last;
  int number = 0, last_line = 0;
  while (std::getline(in, line)) {
    ++number;
    const auto pos = line.find(marker);
    if (pos == std::string::npos) continue;
    last = trim(line.substr(pos + marker.size()));
    last_line = number;
  }
  if (last_line == 0) throw MeasureError(deck_name, 0, "the log has no '" + marker + "' line");
  double v = 0;
  if (!parse_number(last, &v) || v < 0)
    throw MeasureError(deck_name, last_line, "analysis time '" + last + "' is not a number");
  return v;
}

}  // namespace tockchar::measure
