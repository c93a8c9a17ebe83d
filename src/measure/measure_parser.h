// The measure stage: reads the `.measure` results out of an ngspice batch log
// and rejects any run whose numbers cannot be trusted. It never substitutes a
// default: a value is either read from the log or the run is rejected.
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace tockchar::measure {

// A rejected run. what() reads
//   "deck <deck_name>: line <n>: <what>"   (n: 1-based line of the log)
//   "deck <deck_name>: <what>"             (line_number <= 0: no one line is at fault)
class MeasureError : public std::runtime_error {
 public:
  MeasureError(const std::string& deck_name, int line_number, const std::string& what);
  const std::string& deck_name() const { return deck_name_; }
  int line_number() const { return line_number_; }

 private:
  std::string deck_name_;
  int line_number_;
};

struct Measurements {
  std::map<std::string, double> values;  // keyed by the names in `expected`, spelled as given there
};

// Returns the value of every name in `expected` (matched case-insensitively:
// ngspice prints measure names in lower case). Throws MeasureError naming the
// deck when
//   - the log shows non-convergence (ngspice 45: "Timestep too small",
//     "simulation(s) aborted", "Transient solution failed", "DC solution
//     failed", "Transient op failed", "gmin stepping failed", "source stepping
//     failed", "singular matrix", "no convergence", "iteration limit reached",
//     "The operating point could not be simulated");
//   - any measure failed ("Error: measure  NAME  trig(TRIG) : out of interval",
//     " .measure tran NAME ... failed!"), whether expected or not: ngspice
//     still exits 0 then, so the log is read;
//   - exit_status is non-zero;
//   - an expected name is missing, or appears more than once;
//   - an expected value is not a finite number.
// The first two are checked in log order and reported at their line, before
// the exit status, so the most specific cause is the one named.
Measurements parse_measures(const std::string& log, const std::string& deck_name,
                            const std::vector<std::string>& expected, int exit_status);

// True when ngspice stopped a transient early ("Timestep too small"): the
// run is retried with a perturbed max step (cli/characterise), since each
// INTEG measure after the stop would integrate only up to it.
bool stopped_early(const std::string& log);

// The log of a deck whose .control block runs several transients, split into
// one part a transient: part k runs from the k-th "Initial Transient
// Solution" header (which ngspice prints as each transient starts) to the
// next; the text before the first header goes with part 0. Throws
// MeasureError naming the deck when the count is not `expected`.
std::vector<std::string> split_transients(const std::string& log, const std::string& deck_name, size_t expected);

// ngspice's own analysis time for a run: the last "Total analysis time
// (seconds) = X" line of its log (ngspice prints a running total, in batch
// mode at the end and in a .control block at each rusage). Throws
// MeasureError naming the deck when the log has no such line or X is not a
// number.
double analysis_seconds(const std::string& log, const std::string& deck_name);

}  // namespace tockchar::measure
