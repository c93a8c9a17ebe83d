// The kit-median gate: for each arc class, the median relative error of
// tockchar's values against the twin cell's values in the kit's hd Liberty.
// Classes: cell_rise, cell_fall, rise_transition, fall_transition (every
// table node of every timing group; the grids must be the same),
// pin_capacitance (capacitance, rise_capacitance, fall_capacitance of each
// input), rise_power and fall_power (every node of each output pin's
// internal_power group), input_pin_power (every node of each input pin's
// internal_power tables), leakage (each leakage_power state and
// cell_leakage_power), and the constraint classes setup_rising, hold_rising
// and min_pulse_width (every node of the twin's rise_constraint and
// fall_constraint tables, against ours interpolated there; below).
#pragma once

#include <stdexcept>
#include <string>
#include <utility>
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
  std::string netlist_class;  // whose wider bounds apply (empty: both classes')
  std::vector<ClassMedian> classes;  // in kit_median_classes() order
  // True when every present class passes. Absent classes are the caller's to
  // account for (they must stand on the unmet list).
  bool passed() const;
  const ClassMedian& of(const std::string& cls) const;
};

// One judged value: its class, a key naming it (pin, arc, table and the grid
// point's index values, so that a different grid finds no counterpart), and
// the value in library units.
//
// The constraint classes (is_constraint_class) are keyed otherwise: a
// constraint table carries its own axes, so its key names the table alone
// (pin, related pin, timing type, table: "D/CLK setup_rising rise_constraint")
// and `at` holds the node's index values (index_1 and index_2; index_1 alone
// for min_pulse_width). Every node of our table is one value; kit_median puts
// our table back together from them and compares each of the twin's nodes with
// it interpolated at that node's index values (sta_table_value). `at` is empty
// for every other class, whose key holds the grid point instead.
struct ClassValue {
  ClassValue() = default;
  ClassValue(std::string cls_, std::string key_, double value_, std::vector<double> at_ = {})
      : cls(std::move(cls_)), key(std::move(key_)), value(value_), at(std::move(at_)) {}
  std::string cls;
  std::string key;
  double value = 0;
  std::vector<double> at;
};

// setup_rising, hold_rising, min_pulse_width.
bool is_constraint_class(const std::string& cls);

// A table looked up as OpenSTA looks up a Liberty table (Table1/Table2
// findValue): on each axis the interval of the point (the first one below
// the first node, the last one from the last-but-one node on), and linear
// interpolation in it, so bilinear inside the table and linear extrapolation
// outside; an axis of one node is constant. Throws CheckError when an axis is
// empty or not strictly increasing, or the values do not fit the axes.
double sta_axis_value(const std::vector<double>& axis, const std::vector<double>& values, double x,
                      const std::string& where);
double sta_table_value(const fit::Table2& t, double x, double y, const std::string& where);

// Every judged value of a cell group (ours as written, or the kit's twin).
std::vector<ClassValue> class_values_of_cell(const liberty::Group& cell, const std::string& where);
// The same values from characterised data, before any writer code runs: the
// main job judges its model with this, the CI gate with the written file.
std::vector<ClassValue> class_values_of_data(const liberty::CellData& cell);

// A class's one wider bound: twice the limit (at most twice, as the
// specification allows), for a measured reason, each with the run that
// measured it (README, "Wider bounds"):
//   - leakage, both netlist classes: the kit's own leakage does not scale with
//     the devices' width, while the models' does. At tt_025C_1v80, output low
//     (A), inv_1, inv_2 and inv_4 list 10.46, 7.94 and 7.41 pW where the
//     models give 2.73, 5.45 and 10.90 pW (1 : 2 : 4); output high (!A),
//     0.196, 0.554 and 1.516 pW against 0.222, 0.443 and 0.887 pW. No model
//     proportional to width meets the kit's output-low values of the three
//     within 70 % (README, "Leakage").
//   - rise_transition, extracted: the models' pull-up (pfet_01v8_hvt) is weaker
//     than the one the kit's tables were made with, and the pull-down is not:
//     extracted inv_1 is 28.0 % slow on rise_transition and 26.3 % on
//     cell_rise, 3.9 % and 3.5 % on the falling tables; extracted dff's
//     rise_transition is a uniform 9 to 15.5 % slow (median 14.6 %), and with
//     every pfet 15 % wider it is 0.2 %.
//   - setup_rising, extracted: the same pull-up and the constraints' load,
//     which the kit does not state: extracted dff's setup_rising median is
//     17.6 % at the kit's 18 nodes; 12.2 % with every pfet 15 % wider (its
//     fall_constraint 3.1 %); 10.2 % with that and a 3.43 fF load instead of
//     the grid's lightest 0.5 fF. Its rise_constraint stays 9 to 33 ps
//     pessimistic, for a cause not found.
// Every other class keeps the limit.
inline constexpr double kLeakageLimitFactor = 2.0;
inline constexpr double kWiderBoundFactor = 2.0;
struct WiderBound {
  std::string cls;            // the kit-median class
  std::string netlist_class;  // the netlist class it applies to; empty: both
  std::string reason;         // one line: the measured reason and the run that measured it
};
const std::vector<WiderBound>& wider_bounds();
// The class's limit: kWiderBoundFactor x `limit` when a wider bound applies
// to it in `netlist_class` (empty: the bounds of both classes alone).
double class_limit(const std::string& cls, double limit, const std::string& netlist_class = "");

// The limit of a cell's netlist class (the cell list's `class` column): 10 %
// for "extracted" (the twin's own layout, wiring capacitance kept), 25 % for
// "plain". Throws std::invalid_argument for any other word. The caller passes
// it to kit_median as `limit` (class_limit then applies leakage's factor).
double netlist_class_limit(const std::string& netlist_class);

// Pairs every value of ours with the twin's value of the same key; each
// class is judged against class_limit(cls, limit). A constraint class pairs
// each of the twin's nodes of a table with our table of that key interpolated
// there. Throws CheckError when one has no counterpart (a constraint table of
// ours that the twin lacks), our constraint nodes do not make a full grid, or
// a number does not parse: an undecided result never passes.
KitMedianResult kit_median(const std::vector<ClassValue>& ours, const std::vector<ClassValue>& twin, double limit,
                           const std::string& where, const std::string& netlist_class = "");
KitMedianResult kit_median(const liberty::Group& ours, const liberty::Group& twin, double limit,
                           const std::string& where, const std::string& netlist_class = "");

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
