// The comparisons of the independent-simulation gate on a flip-flop, shared
// by the gate (tests/unit/check/unseen_sequential_gate_test.cpp) and the
// faults test (tests/unit/faults/faults_test.cpp), so that both judge a
// written flop with the same code: the written tables read and interpolated
// as OpenSTA does (bilinear in each table's own axes, linear extrapolation
// outside), the test's own sequential reference (support/
// reference_sequential.h) at points off those axes, and each comparison
// judged against its bound:
//  - CLK->Q (cell_rise, cell_fall, rise_transition, fall_transition) at
//    off-grid (CLK slew, load) points: check::table_bound (5 % or 2 ps;
//    cell_fall 10 % or 4 ps);
//  - setup_rising and hold_rising, rise and fall, at (CLK slew, D slew)
//    points at 0.3 and 0.7 of intervals of each table's own axes (never a
//    node or a midpoint), by the reference's own bisection: 3 ps;
//  - min_pulse_width, high and low, at off-grid CLK slews: 3 ps (the greater
//    of the searches capturing 1 and capturing 0: a pulse must serve both).
#pragma once

#include <cstddef>
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "liberty/group.h"
#include "support/reference_sequential.h"

namespace tockchar::testing_support::sequential_gate {

// A written table with its own axes (one axis when index_2 is empty).
struct Table {
  std::vector<double> index_1, index_2;
  std::vector<std::vector<double>> values;  // one row per index_1 entry (one row for a one-axis table)
};

// Throws, naming `where`, when index_1 or values is missing or garbled, or
// the rows do not match the axes.
Table read_table(const liberty::Group* g, const std::string& where);

// The table at (x, y) as OpenSTA looks it up: bilinear in the interval
// holding the point, the end intervals extended linearly outside the axes.
double interpolate(const Table& t, double x, double y = 0);

struct Comparison {
  std::string what;
  double ours = 0, reference = 0, bound = 0;
};

// Every comparison printed; passes when every |ours - reference| <= bound
// (a non-finite number never passes). No comparison is undecided: throws
// when there is none.
bool judge(const std::vector<Comparison>& cs);

// A comparison misses when |ours - reference| exceeds its bound, or either
// is not finite (judge's rule for one comparison, without printing).
bool misses(const Comparison& c);

inline constexpr double kConstraintBoundNs = 0.003;  // 3 ps

// min_pulse_width: a pulse must serve a capturing edge of either value, so
// the width is the greater of the searches capturing 1 and capturing 0.
double pulse_width_of(double capturing_1, double capturing_0);

// The point at fraction f of interval k of `axis`.
double at(const std::vector<double>& axis, size_t k, double f);

// The first timing group of `pin` with this timing_type; null when none.
const liberty::Group* timing_of(const liberty::Group& pin, const std::string& type);

// A flop as its written library states it: the reference's Flop (the corner,
// the netlist the product characterised, the pins of the ff group and of the
// output with a rising_edge group, the header's thresholds), the pins, the
// CLK->Q group and its four tables, and the library's time unit in ns.
// Throws when the ff group lacks clocked_on or next_state, a pin or the
// rising_edge group is missing, or a CLK->Q table is missing or has one axis.
struct WrittenFlop {
  std::string name;  // "<cell> at <corner>": names every comparison
  reference::Flop flop;
  const liberty::Group* clk_pin = nullptr;
  const liberty::Group* d_pin = nullptr;
  const liberty::Group* q_pin = nullptr;
  const liberty::Group* arc = nullptr;  // Q's rising_edge group
  double ns = 1;                        // the library's time unit in ns
  std::vector<Table> delay;             // cell_rise, cell_fall, rise_transition, fall_transition
};
WrittenFlop written_flop(const liberty::Group& library, const liberty::Group& cell, const std::string& cell_name,
                         const reference::Corner& corner, const std::string& header_liberty, const std::string& netlist);

// ---- CLK->Q ----

// The gate's four off-grid (CLK slew ns, load pF) points of the delay grid:
// (interval 1 at 0.3, interval 2 at 0.7), (last at 0.7, first at 0.3),
// (interval 3 at 0.4, last at 0.7), (last at 0.3, last at 0.3). The
// reference simulates them in one deck (one cache entry for every caller).
std::vector<reference::ClkPoint> clock_to_q_points(const WrittenFlop& w);
// The reference's CLK->Q at `points` (one clk_to_q deck, D slew the delay
// grid's smallest index_1) against the four tables interpolated there.
std::vector<Comparison> clock_to_q_comparisons(const WrittenFlop& w, const std::vector<reference::ClkPoint>& points);

// ---- setup_rising, hold_rising, min_pulse_width ----

// A point on one axis of a table: the first or the last interval, at
// `fraction` of its width.
struct AxisPick {
  bool last = false;
  double fraction = 0;
};
struct ConstraintPicks {
  // (CLK slew, D slew) points of each of the four setup_rising and
  // hold_rising tables, on each table's own axes.
  std::vector<std::pair<AxisPick, AxisPick>> setup_hold;
  // CLK slews of each min_pulse_width table (each searched capturing 1 and
  // capturing 0).
  std::vector<AxisPick> pulse;
};
// The gate's: (first at 0.3, last at 0.7), (last at 0.7, first at 0.3),
// (last at 0.7, last at 0.7); pulse widths at the first interval's 0.3 and
// the last's 0.7.
ConstraintPicks gate_constraint_picks();

struct ConstraintRun {
  std::vector<Comparison> comparisons;  // setup and hold in table order (setup rise, setup fall, hold rise, hold fall), then the pulse widths
  std::vector<reference::ConstraintResult> results;
  int probes = 0, rounds = 0;  // rounds: the most probes of one search
  size_t sessions = 0;         // ngspice sessions (ConstraintSetup::groups)
  double degrade_pct = 0;      // the criterion the reference used
};
// The reference's searches at `picks` (reference::constraints: the
// reference CLK->Q at each distinct clock slew in one clk_to_q deck, then
// the bisections) against the written tables interpolated there. The
// criterion is the violation_delay_degrade_pct the written groups carry
// (throws when one lacks it or two differ), or `twin_pct` when given (the
// twin's own, read by the caller from the kit); then a written value other
// than the twin's adds a comparison with bound 0, which misses. The load is
// the delay grid's smallest index_2 and the reference CLK->Q's D slew its
// smallest index_1 (specification, "What each DFF entry means"). Throws when
// a group or table is missing or garbled, or picks.setup_hold is empty.
ConstraintRun constraint_comparisons(const WrittenFlop& w, const ConstraintPicks& picks,
                                     std::optional<double> twin_pct = std::nullopt);

}  // namespace tockchar::testing_support::sequential_gate
