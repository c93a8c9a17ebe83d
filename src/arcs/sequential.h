// Arc kinds of a flip-flop (a cell whose cell list line has an ff token):
//   - the clock-to-output arc (rising_edge, non_unate): a probe at the delay
//     grid's four corners sizes the windows, then a sweep of the dense grid,
//     one deck a clock slew (templates/flop_clock_to_q.sp), fitted as the
//     combinational tables are;
//   - the output's internal power from the same sweep's energies, and the
//     clock's and the data's input-pin power (templates/flop_pin_energy.sp);
//   - leakage for each state of clock, data and output
//     (templates/flop_leakage.sp);
//   - setup_rising, hold_rising and min_pulse_width by search
//     (arcs/constraint_search.h; templates/flop_constraint.sp,
//     flop_pulse_width.sp), against a degrade criterion read from the twin.
// What each entry means is written in the README ("Flip-flops"); every
// window is sized from the corner's own clock-to-output response.
#pragma once

#include <functional>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "arcs/combinational_delay.h"
#include "arcs/constraint_search.h"
#include "deck/flop_decks.h"
#include "fit/table_fit.h"
#include "kit/kit_header.h"
#include "liberty/library_builder.h"
#include "run/job_pool.h"
#include "run/step_retry.h"

namespace tockchar::arcs {

// A plan's jobs and, for each, what it holds.
struct FlopPlan {
  std::vector<run::Job> jobs;
  std::vector<std::vector<SweepPoint>> points;  // per job, its points (slew, load)
  std::vector<std::function<run::Job(double step_scale)>> rebuild;
};

// The probe: the delay grid's four corners with generous windows.
FlopPlan plan_flop_probe(const deck::DeckContext& ctx, const deck::FlopPins& pins, const kit::DelayGrid& grid);
// `at_corner[slew hi][load hi]`: cross_after_rise and edge_after_rise for the
// output's rising edge, *_after_fall for its falling edge (both on a rising
// clock edge), and the energy's extra settling time after each.
// The energy's extra settling time (the first of deck::energy_probe_offsets
// after which the window's energy stays within kEnergySettleShareOfBound of
// its power bound, beyond the output's window) at each corner, as the
// combinational probe reads it.
ResponseModel read_flop_probe(const deck::DeckContext& ctx, const FlopPlan& plan, const std::vector<run::JobResult>& results,
                              const fit::FitSpec& energy_bound);

// The sweep over the dense axes; energies at the points whose dense indices
// are multiples of `energy_every`.
FlopPlan plan_flop_sweep(const deck::DeckContext& ctx, const deck::FlopPins& pins, const kit::DelayGrid& grid,
                         const std::vector<double>& slews, const std::vector<double>& loads, const ResponseModel& expected,
                         int energy_every);
// PointValues: delay_in_rise/slew_in_rise are the output's RISING edge,
// *_in_fall its falling edge, both after a rising clock edge; energies
// (library units) those the supplies deliver over each clock edge's window.
std::vector<std::pair<SweepPoint, PointValues>> read_flop_sweep(const deck::DeckContext& ctx, const FlopPlan& plan,
                                                                const std::vector<run::JobResult>& results,
                                                                const fit::FitSpec& energy_bound);

// Input-pin energies by slew (library units): the clock's edges that leave
// the output unchanged (the mean over D=Q=0 and D=Q=1), or the data's edges
// with the clock low and Q=0.
struct FlopPinEnergy {
  std::string pin;
  std::vector<double> slews, rise, fall;
};
FlopPlan plan_flop_pin_energy(const deck::DeckContext& ctx, const deck::FlopPins& pins, const kit::DelayGrid& grid,
                              const std::string& pin, const std::vector<double>& slews);
FlopPinEnergy read_flop_pin_energy(const deck::DeckContext& ctx, const deck::FlopPins& pins, const FlopPlan& plan,
                                   const std::string& pin, const std::vector<run::JobResult>& results,
                                   const fit::FitSpec& energy_bound);

// Leakage, in two steps for each state of (clock, data, output), in
// all_states order of the three: a transient puts the flop in the state and
// reads every internal node (templates/flop_leakage.sp); then the operating
// point with those nodes as .nodeset values gives the currents
// (templates/flop_leakage_op.sp). Each state's leakage is the total power
// delivered into the cell, the supplies' and each input held high.
struct FlopLeakagePlan {
  std::vector<std::map<std::string, bool>> states;
  std::vector<std::string> nodes;  // the cell's internal nodes (deck::internal_nodes)
  double load_farad = 0;
  FlopPlan plan;
};
FlopLeakagePlan plan_flop_leakage(const deck::DeckContext& ctx, const deck::FlopPins& pins, const kit::DelayGrid& grid);
// One operating-point job a state; throws MeasureError when a transient left
// the output off its state's rail.
FlopPlan plan_flop_leakage_op(const deck::DeckContext& ctx, const deck::FlopPins& pins, const FlopLeakagePlan& plan,
                              const std::vector<run::JobResult>& results);
// Throws MeasureError when an operating point's output is off its state's
// rail, or a power is negative.
std::vector<liberty::LeakageData> read_flop_leakage(const deck::DeckContext& ctx, const deck::FlopPins& pins,
                                                    const FlopLeakagePlan& plan, const FlopPlan& ops,
                                                    const std::vector<run::JobResult>& results);

// The constraints. `run_batch` runs jobs and returns their results in order
// (the pool with step retries); each round asks every open search for one
// probe. `pct` is the twin's violation_delay_degrade_pct.
struct ConstraintTables {
  std::vector<liberty::ConstraintData> groups;      // setup_rising, hold_rising
  std::optional<liberty::PulseWidthData> pulse;     // min_pulse_width
  // Each search's probe count, by entry ("setup_rising rise_constraint
  // [CLK 0.01, D 0.5]"), for the report; each added axis node, and why.
  std::vector<std::pair<std::string, int>> probes;
  std::vector<std::string> refinements;
  std::vector<std::string> probe_tables;  // the report's lines: each table's probe counts at its nodes
};
// The constraint tables start on the delay grid's slew axis (both axes) and
// are refined where they curve: each interval's midpoint is searched at the
// other axis's first and last node, and becomes a node when its value misses
// the linear interpolation of its interval's ends by more than
// kRefineShareOfBound of the unseen-point bound (3 ps); at most
// kMaxAddedNodes nodes an axis of a table.
inline constexpr double kConstraintUnseenBound = 3e-12;
inline constexpr double kRefineShareOfBound = 0.5;
inline constexpr int kMaxAddedNodes = 5;
inline constexpr double kSearchTolerance = 0.1e-12;
// The max step of every probe's transient: 2 ps, and a tenth of its fastest
// ramp below that.
inline constexpr double kProbeMaxStep = 5e-12;
// Probes a deck: one model load for this many transients (the load took a
// quarter of a one-probe job's 0.49 s). A fixed count, never the number of
// workers: a deck's text, and so its cache entry, is the same on any machine.
inline constexpr size_t kProbesPerDeck = 8;
using RunBatch = std::function<std::vector<run::JobResult>(const std::vector<run::Job>&, const std::vector<run::Rebuild>&)>;
ConstraintTables characterise_constraints(const deck::DeckContext& ctx, const deck::FlopPins& pins, const kit::DelayGrid& grid,
                                          const std::string& vio_template, const std::string& pulse_template, double pct,
                                          const std::string& where, const RunBatch& run_batch, const ResponseModel& expected);

}  // namespace tockchar::arcs
