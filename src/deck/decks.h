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
// And how much longer than the window the output's edges size (below) the
// supplies' energy takes to settle: internal nodes charged through a device
// in subthreshold (nand2's, mux2's) settle long after the output (0: no
// longer).
struct Response {
  double cross_after_rise = 0, edge_after_rise = 0;
  double cross_after_fall = 0, edge_after_fall = 0;
  double energy_extra_after_rise = 0, energy_extra_after_fall = 0;
};

// The probe's offsets from the start of each input ramp at which it reads
// the supplies' charge (INTEG from the ramp's start): the energy's settling
// time is the first offset after which the energy changes by no more than
// kEnergySettleShareOfBound of the power bound (arcs::read_probe).
inline const std::vector<double>& energy_probe_offsets() {
  static const std::vector<double> t{0.02e-9, 0.05e-9, 0.1e-9, 0.2e-9, 0.5e-9, 1e-9, 2e-9, 3e-9, 5e-9, 7e-9, 10e-9};
  return t;
}
inline constexpr double kEnergySettleShareOfBound = 0.05;

// Generous windows for a response not yet known (the probe, pin
// capacitance): each settle window is 10 ns plus twice the slower ramp, and
// the max step a tenth of the faster ramp, within 0.5 to 5 ps.
PointTiming generous_timing(const kit::Thresholds& th, double slew_seconds);

// Windows sized from an expected response. After each input edge the window
// runs to the later of the ramp's end and the expected crossing, plus
// kSettleEdges expected output edges, plus the expected extra time the
// supplies' energy takes to settle; the max step is the least of a tenth
// of the faster input ramp, a fortieth of the faster expected output edge
// and 20 ps (never below 0.05 ps). The reader checks that the output has reached its
// rail at the end of each window, so an estimate that falls short fails the
// deck instead of passing a truncated edge.
inline constexpr double kSettleEdges = 6.0;
inline constexpr double kRampStepFraction = 10.0;
inline constexpr double kEdgeStepFraction = 40.0;
// And never above 20 ps: mux2's two stages at the slowest slew and heaviest
// load (tt_125C_1v80, 1.5 ns, 0.173 pF) gave a delay 0.89 ps (1.03 times
// 0.1 ps or 0.1 %) off the 0.1 ps step's at the step the fractions alone
// gave (NumericalConvergence).
inline constexpr double kMaxStepCeiling = 20e-12;
PointTiming sized_timing(const kit::Thresholds& th, double slew_seconds, const Response& expected);
// The settle window the output's edge alone sizes, after a ramp of `ramp`
// seconds: max(0, cross - ramp) + kSettleEdges * edge.
double edge_settle(double cross, double ramp, double edge);

// The probe's charge measures of one point: for each offset k of
// energy_probe_offsets(), eq_vpwr_in_rise_k, eq_vpb_in_rise_k,
// eq_vpwr_in_fall_k, eq_vpb_in_fall_k (in that order, offset by offset).
std::vector<std::string> energy_probe_measure_names(const std::string& tag);

// One load point of a delay sweep: its measure names end in _<tag>.
struct LoadPoint {
  std::string tag;   // "l7"
  double load = 0;   // library capacitance units
  PointTiming timing;
  bool energy = true;  // the point also measures each supply's charge (templates/energy_point.sp)
};

// The measure names of one load point, in this order: delay_in_rise,
// slew_in_rise, delay_in_fall, slew_in_fall, level_before_fall, level_at_end.
std::vector<std::string> delay_measure_names(const std::string& tag);

// The charge measures of one point (templates/energy_point.sp; a delay
// sweep's energy points and every pin-energy point), in this order: q_vpwr_in_rise, q_vpb_in_rise, q_vpwr_in_fall, q_vpb_in_fall (each
// supply's INTEG i() over the window of each input edge: from the start of
// its ramp to the end of its settle window), then qt_vpwr_in_rise,
// qt_vpb_in_rise, qt_vpwr_in_fall, qt_vpb_in_fall (the same over the last
// kTailFraction of each settle window, which the reader requires to be
// negligible: the window held the whole edge).
std::vector<std::string> energy_measure_names(const std::string& tag);
inline constexpr double kTailFraction = 1.0 / 6.0;

// The time plan of a pin-energy point: the input toggles with the output
// held, so no output edge sizes the window: each settle window is
// kPinSettleSeconds after the ramp, the max step the lesser of a tenth of the
// faster ramp and kPinMaxStepSeconds. The tail check (above) shows that the
// internal nodes settled within it.
inline constexpr double kPinSettleSeconds = 1e-9;
inline constexpr double kPinMaxStepSeconds = 2e-12;
PointTiming pin_energy_timing(const kit::Thresholds& th, double slew_seconds);

// One slew point of a pin-energy deck.
struct SlewPoint {
  std::string tag;   // "s7"
  double slew = 0;   // library time units
  PointTiming timing;
};

// The measure names of one pin-energy point besides its charges: out_min,
// out_max (the held output's extremes over the transient), in this order.
std::vector<std::string> held_output_measure_names(const std::string& tag);

// One deck for one arc at one input slew (library units), sweeping the loads:
// templates/combinational_delay.sp with one templates/combinational_delay_point.sp
// block a point. `kind` names the job ("delay" or "probe"). The job's cost
// is the time steps its transients take at their max steps.
run::Job delay_sweep_job(const DeckContext& ctx, const ArcPins& arc, double input_net_transition,
                         const std::vector<LoadPoint>& points, const std::string& kind, const std::string& tag);
run::Job pin_capacitance_job(const DeckContext& ctx, const ArcPins& arc, double input_net_transition,
                             double total_output_net_capacitance);
// One deck for one input toggled under a side state that holds the output
// (templates/input_power.sp with one templates/input_power_point.sp block a
// slew): each point toggles the input up and down at its slew, with the
// output loaded by `total_output_net_capacitance`, and measures each
// supply's charge over each edge and the output's extremes.
run::Job pin_energy_job(const DeckContext& ctx, const ArcPins& toggle, const std::vector<SlewPoint>& points,
                        double total_output_net_capacitance, const std::string& tag);
// `state` gives every input's level; `outputs` are measured as v_<pin
// lower-case>; each input source's current as i_in_<pin lower-case>.
run::Job leakage_job(const DeckContext& ctx, const std::map<std::string, bool>& state,
                     const std::vector<std::string>& outputs, const std::string& when);

// The input ramp's full swing time for a library slew, per edge:
// slew * derate / (upper - lower) thresholds.
double ramp_time(const kit::Thresholds& th, double slew_seconds, bool rise);

}  // namespace tockchar::deck
