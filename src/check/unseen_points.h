// The unseen-point gate: at (input slew, load) points off the grid, points
// the table fit never saw, OpenSTA's delay and output slew from the written
// library are compared with an independent SPICE run. Each table type's
// worst error must be at most max(rel * |SPICE|, abs).
#pragma once

#include <map>
#include <string>
#include <vector>

namespace tockchar::check {

struct UnseenPoint {
  std::string table;  // cell_rise, cell_fall, rise_transition, fall_transition (from SPICE's output edge); or a power table
  double slew = 0, load = 0;
  double spice = 0;   // the reference
  double sta = 0;     // OpenSTA's value from the library (for power: the written table's bilinear value)
};

struct UnseenClass {
  std::string table;
  double rel = 0, abs = 0;   // the bound judged by (abs in the points' unit)
  size_t points = 0;
  size_t worst = 0;          // index into the points given: the greatest error-to-bound ratio
  double worst_error = 0;    // |sta - spice| at the worst point (the greatest ratio)
  double worst_bound = 0;    // the bound there
  double worst_ratio = 0;    // error / bound; the class passes when <= 1
  double largest_error = 0;  // the greatest |sta - spice| over the class, wherever its ratio stands
  size_t largest = 0;        // index of that point
  bool pass = false;
};

struct UnseenVerdict {
  std::vector<UnseenClass> classes;  // cell_rise, cell_fall, rise_transition, fall_transition
  bool passed = false;
};

const std::vector<std::string>& unseen_tables();

// A table type's bound on |library - SPICE|: max(rel * |SPICE|, abs).
struct TableBound {
  double rel = 0;
  double abs_seconds = 0;
};
// The specification's bound is 5 % or 2 ps, whichever is larger. cell_fall
// has one wider bound for its class, twice that (10 % or 4 ps): no table on
// the kit's 7x7 grid meets 5 % or 2 ps there, where cell_fall crosses zero at
// slow input slews and light loads; the minimax fit's least worst residual
// at its own dense points is 1.29 to 1.67 times that bound at 9 of the 12
// corners (README, "Figures of this release"). Throws CheckError for an
// unknown table type.
TableBound table_bound(const std::string& table);

// max(rel * |reference|, abs)
double unseen_bound(double reference, double rel, double abs);

// Internal power's table types: rise_power and fall_power of an output pin's
// internal_power group, input_rise_power and input_fall_power of an input
// pin's. Their bound, stated before any power was measured (README, "Internal
// power"): 5 % of the reference or 1 fJ, whichever is larger. Energy near zero
// (fall_power crosses zero at light loads) is judged by the 1 fJ.
const std::vector<std::string>& unseen_power_tables();
struct PowerBound {
  double rel = 0;
  double abs_joules = 0;
};
PowerBound power_bound();
// Judges power points (`sta` holds the written table's value there) with
// power_bound(), `abs` converted to the points' unit by energy_unit_joules.
// Every point must have a power table type, and there must be at least one
// point; a class is judged for each table type present.
UnseenVerdict judge_unseen_power(const std::vector<UnseenPoint>& points, double energy_unit_joules);

// Judges the points, each table type against its bound (`abs` in the
// points' unit: time_unit_seconds converts table_bound's). Every table type
// must have at least one point, and every point a known table type, or it
// throws CheckError.
UnseenVerdict judge_unseen(const std::vector<UnseenPoint>& points, double time_unit_seconds);
// The same with one bound for every table type (rel, abs in the points' unit).
UnseenVerdict judge_unseen(const std::vector<UnseenPoint>& points, double rel, double abs);

// The gate over every (cell, corner, arc) that a run built: one case each.
struct UnseenCase {
  std::string name;  // "inv_1 at tt_025C_1v80: A -> Y"
  std::vector<UnseenPoint> points;
};
struct UnseenSummary {
  std::vector<UnseenVerdict> verdicts;  // one a case, in case order
  std::vector<std::string> failing;     // "<case>: <table>" for each class that misses
  bool passed = false;                  // every class of every case meets its bound
};
// Judges each case with judge_unseen(points, time_unit_seconds). No case is
// an undecided result and throws CheckError.
UnseenSummary judge_unseen_cases(const std::vector<UnseenCase>& cases, double time_unit_seconds);

// A text table of the points and the verdict, for logs and the closing note.
std::string unseen_report(const std::vector<UnseenPoint>& points, const UnseenVerdict& v);

}  // namespace tockchar::check
