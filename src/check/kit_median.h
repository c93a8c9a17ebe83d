// The kit-median gate: for each arc class, the median relative error of
// tockchar's values against the twin cell's values in the kit's hd Liberty.
// Classes: cell_rise, cell_fall, rise_transition, fall_transition (every
// table node of every timing group; the grids must be the same),
// pin_capacitance (capacitance, rise_capacitance, fall_capacitance of each
// input), rise_power and fall_power (every node of each output pin's
// internal_power group), input_pin_power (every node of each input pin's
// internal_power tables), leakage (each leakage_power state and
// cell_leakage_power).
#pragma once

#include <string>
#include <vector>

#include "liberty/group.h"
#include "liberty/library_builder.h"

namespace tockchar::check {

const std::vector<std::string>& kit_median_classes();

struct ClassMedian {
  std::string cls;
  bool present = false;            // does our cell hold any value of this class?
  std::vector<double> errors;      // relative errors, one per compared value
  std::vector<std::string> labels; // what each value is, e.g. "Y/A cell_rise[2][3]"
  std::vector<double> ours, twin;  // each compared value, ours and the twin's
  double median = 0;               // set when present
  double limit = 0;                // this class's limit (class_limit)
  bool pass = false;               // present and median <= limit
};

struct KitMedianResult {
  double limit = 0.25;
  std::vector<ClassMedian> classes;  // in kit_median_classes() order
  // True when every present class passes. Absent classes are the caller's to
  // account for (they must stand on the unmet list).
  bool passed() const;
  const ClassMedian& of(const std::string& cls) const;
};

// One judged value: its class, a key naming it (pin, arc, table and the grid
// point's index values, so that a different grid finds no counterpart), and
// the value in library units.
struct ClassValue {
  std::string cls;
  std::string key;
  double value;
};

// Every judged value of a cell group (ours as written, or the kit's twin).
std::vector<ClassValue> class_values_of_cell(const liberty::Group& cell, const std::string& where);
// The same values from characterised data, before any writer code runs: the
// main job judges its model with this, the CI gate with the written file.
std::vector<ClassValue> class_values_of_data(const liberty::CellData& cell);

// The leakage class's limit is twice the specification's (its one wider
// bound, at most twice the limit), for a measured reason: the kit's own
// leakage does not scale with the devices' width, while the models do. At
// tt_025C_1v80, output low (A), inv_1, inv_2 and inv_4 list 10.46, 7.94 and
// 7.41 pW where the models give 2.73, 5.45 and 10.90 pW (1 : 2 : 4); output
// high (!A), 0.196, 0.554 and 1.516 pW against 0.222, 0.443 and 0.887 pW.
// No model proportional to width meets the kit's output-low values of the
// three within 70 % (README, "Leakage"). Every other class keeps the limit.
inline constexpr double kLeakageLimitFactor = 2.0;
double class_limit(const std::string& cls, double limit);

// Pairs every value of ours with the twin's value of the same key; each
// class is judged against class_limit(cls, limit). Throws
// CheckError when one has no counterpart or a number does not parse: an
// undecided result never passes.
KitMedianResult kit_median(const std::vector<ClassValue>& ours, const std::vector<ClassValue>& twin, double limit,
                           const std::string& where);
KitMedianResult kit_median(const liberty::Group& ours, const liberty::Group& twin, double limit,
                           const std::string& where);

// The gate over every (cell, corner) where the kit has a table: passed when
// every case passes; `failing` names "<case>: <class>" for each class that
// misses. No case throws CheckError (an undecided result).
struct KitMedianSummary {
  std::vector<std::string> failing;
  bool passed = false;
};
KitMedianSummary judge_kit_median_cases(const std::vector<std::pair<std::string, KitMedianResult>>& cases);

// The committed report: per class the median, count, verdict and histogram.
std::string kit_median_report(const KitMedianResult& r, const std::string& title);
// Throws CheckError unless the report has a section for every class: a
// report with a section missing is never a pass.
void require_report_sections(const std::string& report, const std::string& where);

}  // namespace tockchar::check
