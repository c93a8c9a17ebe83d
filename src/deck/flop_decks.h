// Deck builder for flip-flops: one deck runs one or more transients (points),
// each setting the load and the clock's and data's piece-wise linear sources
// with alter (templates/flop_point.sp) inside the deck of its arc kind
// (templates/flop_clock_to_q.sp, flop_reference.sp, flop_constraint.sp,
// flop_pulse_width.sp, flop_pin_energy.sp, flop_leakage.sp). Times are
// written with 17 significant digits: a probe's offset of 0.1 ps at a clock
// edge several ns into the run needs them.
#pragma once

#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "deck/decks.h"
#include "run/job_pool.h"

namespace tockchar::deck {

// The flop's logic pins: the clock, the data input and the output, as the
// cell list's ff token and output name them. Every other pin of the
// subcircuit must be a pg pin.
struct FlopPins {
  std::string clock, data, output;
};

// A piece-wise linear source: a start level, then ramps, each starting no
// earlier than the last one ended (seconds, volts).
inline constexpr double kWaveSlack = 1e-18;  // seconds
class Wave {
 public:
  explicit Wave(double v0 = 0) : points_{{0.0, v0}} {}
  // A ramp from the present level to `to`, starting at `start`, lasting
  // `duration` (> 0). Throws DeckError when it starts more than kWaveSlack
  // before the last ramp's end.
  void ramp(double start, double duration, double to);
  double level() const { return points_.back().second; }
  double end() const { return points_.back().first; }
  // "0 v0 t1 v1 ...", 17 significant digits.
  std::string text() const;

 private:
  std::vector<std::pair<double, double>> points_;
};

struct FlopPoint {
  std::string tag;
  std::string comment;  // one line, for the deck's reader
  double load_farad = 0;
  Wave clk, d;
  double stop = 0, max_step = 0;  // seconds
  std::string measures;           // the point's meas lines (names end in _<tag>)
  // Probes only: the arrival marker's source (templates/flop_constraint.sp,
  // flop_pulse_width.sp); ignored by the other templates.
  std::optional<Wave> aux;
};

// The job of `points` in the deck template `template_name` (one of those
// above). Its name is <cell>__<corner>__<kind>__<tag>; its cost the time
// steps of its transients at their max steps.
run::Job flop_job(const DeckContext& ctx, const FlopPins& pins, const std::string& template_name, const std::string& kind,
                  const std::string& tag, const std::vector<FlopPoint>& points);

// The operating point of one state (templates/flop_leakage_op.sp): clock and
// data held at `v_clk`, `v_data` volts, the output loaded, each `nodesets`
// entry (a node name of XDUT's netlist, as internal_nodes gives it, and its
// volts) as a .nodeset, and `prints` the lines after `op`.
run::Job flop_op_job(const DeckContext& ctx, const FlopPins& pins, const std::string& tag, const std::string& when, double v_clk,
                     double v_data, double load_farad, const std::vector<std::pair<std::string, double>>& nodesets,
                     const std::string& prints);

// The nodes of a subcircuit that are not its pins, in the order they first
// appear on its device lines (X, M, C, R, D), continuation lines joined.
// Throws DeckError when a device line cannot be read.
std::vector<std::string> internal_nodes(const kit::Subckt& subckt);

// The number with 17 significant digits.
std::string exact_number(double v);

}  // namespace tockchar::deck
