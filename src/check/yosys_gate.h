// The Yosys gate: can Yosys read a written Liberty file, can its ABC map a
// small design onto the library's cells, and what area does `stat -liberty`
// give? A run fails on any line with ERROR or a non-zero exit status; a run
// that looks clean but has no "Chip area" line cannot be judged and throws.
//
// Two facts about Yosys 0.69's ABC shape the run (see yosys_gate.cpp):
//   - the default abc mapper crashes on a library without a buffer, so the
//     classic mapper script "+strash;dch,-f;map,-M,1;topo;" is used;
//   - ABC's read_lib refuses any Liberty file with fewer than 3 cell classes
//     ("Library with only 1 cell classes cannot be used."), which is every
//     one-inverter library. So ABC is given a copy of the library with two
//     scaffold cells added (huge area and delay, never wanted by the mapper);
//     Yosys itself reads and measures the original file, and a mapped design
//     that uses a scaffold cell fails the gate.
#pragma once

#include <string>
#include <vector>

#include "check/check_error.h"

namespace tockchar::check {

struct YosysResult {
  bool passed;                      // true only for a clean run with an area
  int status;                       // yosys's shell-style exit status (128+signal)
  double area;                      // "Chip area" of the top module; NaN when failed
  std::vector<std::string> errors;  // every line with ERROR, and the status
  std::string log;                  // all that yosys printed
};

// Judges one Yosys log.
//   - status != 0 or any line containing ERROR: failed, area NaN;
//   - otherwise the "Chip area for top module '...': X" line, or else the one
//     "Chip area for module '...': X" line, gives the area; none, several
//     without a top line, or an unparsable number throws CheckError.
YosysResult judge_yosys_log(const std::string& log, int status, const std::string& where);

// Runs in run_dir (created when missing), with a fresh short TMPDIR under /tmp
// (removed afterwards) and TERM=xterm:
//   yosys -s yosys_gate.ys
// where yosys_gate.ys is
//   read_liberty -lib LIB
//   read_verilog VERILOG
//   synth -top TOP
//   abc -liberty ABC_LIB -script "+strash;dch,-f;map,-M,1;topo;"
//   select -assert-none t:tockchar_scaffold_*
//   stat -liberty LIB
// and ABC_LIB is run_dir/abc_liberty.lib, LIB with the scaffold cells added.
// The log is saved as run_dir/yosys_gate.log. Throws CheckError when yosys is
// not on PATH, an input file is missing, or the log cannot be judged.
YosysResult run_yosys_gate(const std::string& liberty_path, const std::string& verilog_path,
                           const std::string& top, const std::string& run_dir);

// The text of LIB with the scaffold cells inserted before the closing brace
// of its library group; exposed for tests. When no balanced library group is
// found (a garbled file) the text comes back unchanged, for Yosys's own
// reader to reject. Throws CheckError when the library already has a cell
// whose name starts with tockchar_scaffold_.
std::string add_abc_scaffold_cells(const std::string& liberty_text, const std::string& where);

}  // namespace tockchar::check
