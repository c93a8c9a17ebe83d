// Deck builders: one per arc kind, each filling its template in templates/.
// Times and capacitances come in library units (the kit header's) and go into
// the deck in SI.
#pragma once

#include <map>
#include <string>
#include <vector>

#include "kit/inputs.h"
#include "kit/kit.h"
#include "kit/kit_header.h"
#include "run/job_pool.h"

namespace tockchar::deck {

struct DeckContext {
  kit::Corner corner;
  kit::KitModels models;
  kit::Subckt subckt;
  kit::Thresholds thresholds;
  kit::Units units;
  std::string templates_dir;
  bool full_models = false;  // .lib section instead of the reduced set (for the equality test)
};

// One combinational arc: `input` switches, `output` answers, every other
// input is held at the level in `side`.
struct ArcPins {
  std::string input;
  std::string output;
  std::map<std::string, bool> side;
  bool negative = true;  // negative_unate: input rise -> output fall
};

// The time plan of one transient: the input rises at start, stays high for
// the settle window after its rising ramp, falls, and the run stops a settle
// window after the falling ramp. Seconds.
struct PointTiming {
  double rise_start = 0.2e-9;
  double ramp_rise = 0, ramp_fall = 0;  // full-swing ramp times of the input
  double settle_after_rise = 0;         // end of the rising ramp -> start of the falling ramp
  double settle_after_fall = 0;         // end of the falling ramp -> stop
  double max_step = 0;
  double fall_start() const { return rise_start + ramp_rise + settle_after_rise; }
  double stop() const { return fall_start() + ramp_fall + settle_after_fall; }
};

// What is expected of the output after each input edge (seconds): the time
// from the start of the input ramp to the output's threshold crossing, and
// the output's full-swing edge time (slew / (upper - lower threshold)).
struct Response {
  double cross_after_rise = 0, edge_after_rise = 0;
  double cross_after_fall = 0, edge_after_fall = 0;
};

// Generous windows for a response not yet known (the probe, pin
// capacitance): each settle window is 10 ns plus twice the slower ramp, and
// the max step a tenth of the faster ramp, within 0.5 to 5 ps.
PointTiming generous_timing(const kit::Thresholds& th, double slew_seconds);

// Windows sized from an expected response. After each input edge the window
// runs to the later of the ramp's end and the expected crossing, plus
// kSettleEdges expected output edges; the max step is the lesser of a tenth
// of the faster input ramp and a fortieth of the faster expected output edge
// (never below 0.05 ps). The reader checks that the output has reached its
// rail at the end of each window, so an estimate that falls short fails the
// deck instead of passing a truncated edge.
inline constexpr double kSettleEdges = 6.0;
inline constexpr double kRampStepFraction = 10.0;
inline constexpr double kEdgeStepFraction = 40.0;
PointTiming sized_timing(const kit::Thresholds& th, double slew_seconds, const Response& expected);

// One load point of a delay sweep: its measure names end in _<tag>.
struct LoadPoint {
  std::string tag;   // "l7"
  double load = 0;   // library capacitance units
  PointTiming timing;
};

// The measure names of one load point, in this order: delay_in_rise,
// slew_in_rise, delay_in_fall, slew_in_fall, level_before_fall, level_at_end.
std::vector<std::string> delay_measure_names(const std::string& tag);

// One deck for one arc at one input slew (library units), sweeping the loads:
// templates/combinational_delay.sp with one templates/combinational_delay_point.sp
// block a point. `kind` names the job ("delay" or "probe"). The job's cost
// is the time steps its transients take at their max steps.
run::Job delay_sweep_job(const DeckContext& ctx, const ArcPins& arc, double input_net_transition,
                         const std::vector<LoadPoint>& points, const std::string& kind, const std::string& tag);
run::Job pin_capacitance_job(const DeckContext& ctx, const ArcPins& arc, double input_net_transition,
                             double total_output_net_capacitance);
// `state` gives every input's level; `outputs` are measured as v_<pin lower-case>.
run::Job leakage_job(const DeckContext& ctx, const std::map<std::string, bool>& state,
                     const std::vector<std::string>& outputs, const std::string& when);

// The input ramp's full swing time for a library slew, per edge:
// slew * derate / (upper - lower) thresholds.
double ramp_time(const kit::Thresholds& th, double slew_seconds, bool rise);

}  // namespace tockchar::deck
