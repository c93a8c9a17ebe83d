// The twin gate: the project's own netlist of a cell must have the same
// devices (count, type, connections, w and l) as the kit's shipped layout of
// its twin cell. Magic extracts the twin's layout, netgen compares the two
// netlists with the kit's LVS set-up, and the gate judges netgen's report.
#pragma once

#include <string>

#include "check/check_error.h"

namespace tockchar::check {

struct TwinResult {
  bool circuits_match_uniquely;  // the final verdict is "Circuits match uniquely."
  bool property_errors;          // the report found device properties (w, l, ...) differ
  bool passed;                   // circuits_match_uniquely && !property_errors
  std::string report;            // netgen's report text, as judged
};

// Judges the text of a netgen LVS report. `where` names the report in errors.
// passed only for "Circuits match uniquely." without "Property errors were
// found." (netgen exits 0 either way, so only the text decides). A report
// without a recognisable final verdict (empty, truncated, garbled) throws
// CheckError: a check that cannot decide never passes.
TwinResult judge_netgen_report(const std::string& report_text, const std::string& where);

// Runs the gate for one cell: Magic extracts the kit's layout of `twin_cell`
// (e.g. "sky130_fd_sc_hd__inv_1", found under $PDK_ROOT/sky130A/libs.ref/
// <library>/mag/), netgen compares it with subckt `cell` of `netlist_path`,
// and the report is judged. Everything is written inside `run_dir` (created
// when missing; refused when inside the source tree or the kit).
// Throws CheckError when PDK_ROOT is unset, a kit file or the netlist is
// missing, a program cannot be run or fails, or a report is missing.
TwinResult run_twin_gate(const std::string& twin_cell, const std::string& netlist_path,
                         const std::string& cell, const std::string& run_dir);

}  // namespace tockchar::check
