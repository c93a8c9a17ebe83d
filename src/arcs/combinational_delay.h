// Arc kind: combinational delay and output slew (cell_rise, cell_fall,
// rise_transition, fall_transition), in two steps:
//   1. the probe: the four corners of the delay grid (fastest and slowest
//      input slew, lightest and heaviest load), with generous windows, give
//      the expected response anywhere on the grid by bilinear interpolation;
//   2. the sweep: one deck a (cell, arc, input slew) sweeps the loads of the
//      dense grid, each point with windows and a max step sized from the
//      expected response (deck::sized_timing).
// Each table is then fitted to the sweep's points (fit::fit_table_minimax).
#pragma once

#include <functional>
#include <map>
#include <string>
#include <vector>

#include "arcs/truth_table.h"
#include "fit/table_fit.h"
#include "kit/kit_header.h"
#include "liberty/library_builder.h"
#include "run/job_pool.h"

namespace tockchar::arcs {

// One point of a deck: its tag in the measure names, its slew and load
// (library units).
struct SweepPoint {
  std::string tag;
  double slew = 0, load = 0;
  bool energy = true;  // the point's energies are measured (and its windows hold their settling)
};

// The values a point gives, in library units; slews divided by the slew
// derate, as Liberty writes them.
// Energies (library energy units, capacitive_load_unit x voltage_unit^2) are
// what VPWR and VPB deliver over each input edge's window; NaN at a point
// that does not measure them.
struct PointValues {
  double delay_in_rise, slew_in_rise, delay_in_fall, slew_in_fall;
  double energy_in_rise = 0, energy_in_fall = 0;
};

// Jobs and, for each job, the points it runs (in job order), and how to
// build the job again with every max step scaled (a retry after ngspice
// stopped a transient with "Timestep too small").
struct DelayPlan {
  Arc arc;
  std::vector<run::Job> jobs;
  std::vector<std::vector<SweepPoint>> points;
  std::vector<std::function<run::Job(double step_scale)>> rebuild;
};

// The expected response at a point: bilinear in (slew, load) between the
// probe's four grid corners; the energy's settling times the greatest of the
// four corners'.
struct ResponseModel {
  double slew_lo = 0, slew_hi = 0, load_lo = 0, load_hi = 0;
  deck::Response at_corner[2][2];  // [slew hi?][load hi?], seconds
  deck::Response at(double slew, double load) const;
};

DelayPlan plan_probe(const deck::DeckContext& ctx, const Arc& arc, const kit::DelayGrid& grid);
// Each corner's response, and the time by which the supplies' energy settles
// after each input edge: the first of deck::energy_probe_offsets() after which
// it changes by no more than deck::kEnergySettleShareOfBound of its bound
// (`energy_bound`, library energy units).
ResponseModel read_probe(const deck::DeckContext& ctx, const DelayPlan& plan, const std::vector<run::JobResult>& results,
                         const fit::FitSpec& energy_bound);

// The sweep over the dense axes, at most `points_per_deck` loads a deck (0:
// every load of a slew in one deck). The energies are measured at the points
// whose index on each dense axis is a multiple of `energy_every` (2 with the
// product's 4 steps an interval: the nodes and the intervals' midpoints,
// 13 x 13 of the 25 x 25 points); only those windows are lengthened by the
// energy's extra settling time. The other points' windows are sized by the
// output's edge alone, and no energy is read from them.
DelayPlan plan_sweep(const deck::DeckContext& ctx, const Arc& arc, const std::vector<double>& slews,
                     const std::vector<double>& loads, const ResponseModel& expected, int points_per_deck,
                     int energy_every = 1);

// Reads every point of a plan's runs (results in the plan's job order).
// Each transient is read on its own part of the log, so a failed measure or a
// non-converged run names its point; so does an output that has not reached
// its rail (within 1 % of the supply) at the end of a settle window, and an
// energy window whose last sixth holds more than 10 % of the power bound
// (`energy_bound`, library energy units) of the window's energy.
std::vector<std::pair<SweepPoint, PointValues>> read_points(const deck::DeckContext& ctx, const DelayPlan& plan,
                                                            const std::vector<run::JobResult>& results,
                                                            const fit::FitSpec& energy_bound);

// The energies of one point's two windows from its charge measures (see
// deck::energy_measure_names): E = -V * (q_vpwr + q_vpb), library energy
// units. Throws MeasureError (naming `what`) when a window's tail holds more
// than kTailShareOfBound of the power bound of its energy.
inline constexpr double kTailShareOfBound = 0.1;
std::pair<double, double> window_energies(const deck::DeckContext& ctx, const std::map<std::string, double>& values,
                                          const std::string& tag, const fit::FitSpec& energy_bound, const std::string& deck,
                                          const std::string& what);

// The fitted tables of one arc and each table's fit.
struct ArcFit {
  liberty::TimingArcData data;
  std::vector<std::pair<std::string, fit::TableFit>> fits;  // cell_rise, rise_transition, cell_fall, fall_transition
};

// Pairs each input edge with the output edge it drives (opposite for
// negative_unate) and fits each table on the delay grid.
// `spec_of(table)` gives each table type's bound and iteration limit.
ArcFit fit_arc(const Arc& arc, const kit::DelayGrid& grid, const std::vector<std::pair<SweepPoint, PointValues>>& points,
               const std::function<fit::FitSpec(const std::string&)>& spec_of);

}  // namespace tockchar::arcs
