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
  std::string table;  // cell_rise, cell_fall, rise_transition, fall_transition (from SPICE's output edge)
  double slew = 0, load = 0;
  double spice = 0;   // the reference
  double sta = 0;     // OpenSTA's value from the library
};

struct UnseenClass {
  std::string table;
  size_t points = 0;
  size_t worst = 0;          // index into the points given
  double worst_error = 0;    // |sta - spice| at the worst point
  double worst_bound = 0;    // the bound there
  double worst_ratio = 0;    // error / bound; the class passes when <= 1
  bool pass = false;
};

struct UnseenVerdict {
  std::vector<UnseenClass> classes;  // cell_rise, cell_fall, rise_transition, fall_transition
  bool passed = false;
};

const std::vector<std::string>& unseen_tables();

// max(rel * |reference|, abs)
double unseen_bound(double reference, double rel, double abs);

// Judges the points. Every table type must have at least one point, and
// every point a known table type, or it throws CheckError.
UnseenVerdict judge_unseen(const std::vector<UnseenPoint>& points, double rel, double abs);

// A text table of the points and the verdict, for logs and the closing note.
std::string unseen_report(const std::vector<UnseenPoint>& points, const UnseenVerdict& v, double rel, double abs);

}  // namespace tockchar::check
