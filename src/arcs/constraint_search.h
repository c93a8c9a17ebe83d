// The search behind every timing constraint (setup_rising, hold_rising,
// min_pulse_width): the least offset at which a probe passes, where a larger
// offset passes and a smaller one fails. One search is a state machine that
// asks for one probe at a time, so that the searches of every point of every
// cell run side by side, one job each, in the pool's batches.
//
// The search has two phases.
//   1. Bracket: from a first guess, step outward (each step twice the last)
//      until one probe has failed and one has passed. Both ends of the
//      bracket are probes that were run, never assumed.
//   2. Narrow: the invariant is that the probe at `lo` fails and the probe at
//      `hi` passes, with lo < hi. Each probe inside (lo, hi) replaces one end.
//      The next offset is the secant root of the probes' margins (how far
//      each probe's delay is below its criterion; Illinois' halving keeps an
//      end that is kept twice from stalling) when both ends have a margin and
//      the root lies well inside the bracket, and the midpoint otherwise, or
//      when the last two probes did not halve the bracket. The search stops
//      when hi - lo is at most the tolerance, and its value is hi: the least
//      offset known to pass, within the tolerance.
// Every limit is a count: a bracket not found within kMaxBracketSteps steps,
// or a search not narrowed within kMaxProbes probes, is an error naming the
// search, never a default.
#pragma once

#include <optional>
#include <stdexcept>
#include <string>

namespace tockchar::arcs {

class SearchError : public std::runtime_error {
 public:
  explicit SearchError(const std::string& what) : std::runtime_error(what) {}
};

// What one probe gave: did it pass, and (when the output's delay was
// measured) its margin, criterion - delay in seconds: positive when it
// passes by that much, negative when the delay exceeded the criterion. A
// probe whose output never reached its new value has no margin.
struct ProbeOutcome {
  bool pass = false;
  std::optional<double> margin;
};

inline constexpr int kMaxBracketSteps = 12;
inline constexpr int kMaxProbes = 40;

class ConstraintSearch {
 public:
  // `name` is used in errors ("dff at tt_025C_1v80 setup_rising rise at CLK
  // 0.01 ns, D 0.5 ns"); `guess` is the first offset tried, `step` the first
  // bracketing step (> 0), `tolerance` the width at which the search stops
  // (> 0), all in seconds. `floor` (when set) is the least offset the search
  // may try: a probe there that passes gives the value floor (min_pulse_width
  // starts at the full-swing ramp).
  ConstraintSearch(std::string name, double guess, double step, double tolerance, std::optional<double> floor = std::nullopt);

  bool done() const { return done_; }
  // The offset of the next probe. Throws SearchError when done.
  double next() const;
  // Records the outcome of the probe at next(). Throws SearchError when a
  // count limit is reached, or when the outcomes contradict the search's
  // premise (a pass below a fail).
  void record(const ProbeOutcome& outcome);
  // The least passing offset; throws SearchError unless done.
  double value() const;
  int probes() const { return probes_; }
  double lo() const { return lo_; }
  double hi() const { return hi_; }
  const std::string& name() const { return name_; }

 private:
  void choose_next();
  std::string name_;
  double step_, tolerance_;
  std::optional<double> floor_;
  double next_ = 0;
  int probes_ = 0, bracket_steps_ = 0;
  bool done_ = false;
  // Bracket phase: what has been seen.
  bool have_pass_ = false, have_fail_ = false;
  double lo_ = 0, hi_ = 0;  // fail end, pass end (valid once each is seen)
  std::optional<double> lo_margin_, hi_margin_;
  double lo_weight_ = 1, hi_weight_ = 1;  // Illinois' halving of a kept end's margin
  int kept_lo_ = 0, kept_hi_ = 0;
  double width_two_ago_ = 0, width_one_ago_ = 0;
};

}  // namespace tockchar::arcs
