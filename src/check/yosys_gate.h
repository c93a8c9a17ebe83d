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
//     one-inverter library. So ABC is given a copy of the library with three
//     scaffold cells added (a buffer, an inverter and a NAND2; huge area and
//     delay, never wanted by the mapper);
//     Yosys itself reads and measures the original file, and a mapped design
//     that uses a scaffold cell fails the gate.
// run_yosys_gate (one per-cell library, one class) always adds them; the
// design gate below adds them only when the library has fewer than 3
// function classes (a merged library of the release's cells has 3 or 4 and
// maps without them), and the counter gate (run_yosys_counter_gate, last
// below) when its combinational cells have fewer than 3.
#pragma once

#include <map>
#include <string>
#include <vector>

#include "check/check_error.h"
#include "check/sta_gate.h"  // LibraryCell, ChainStage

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

// ---- The design gate: a real design on a library of several cells ----
//
// Two Yosys runs in run_dir, each with a fresh short TMPDIR:
//   1. yosys_map.ys: read_liberty -lib LIB; read_verilog RTL; synth -top TOP;
//      abc -liberty ABC_LIB -script "+strash;dch,-f;map,-M,1;topo;";
//      opt_clean; select -assert-none t:tockchar_scaffold_*; stat -liberty
//      LIB; write_verilog -noattr mapped.v. Its stat gives the cells ABC
//      chose.
//   2. yosys_design.ys: the mapped TOP inside tockchar_design
//      (tockchar_design.v), which adds one instance, by name, of every library
//      cell ABC did not choose (same-function cells such as larger inverters
//      are never chosen: ABC keeps one cell a function class), chained as
//      drivers of the first output bit of TOP onto an extra output port
//      tockchar_driven, side inputs tied to the values chain_stages gives;
//      hierarchy, flatten, select -assert-none t:tockchar_scaffold_*,
//      stat -liberty LIB, then select -assert-min 1 t:<cell> for every
//      library cell. Nothing re-maps the design in this run.
// ABC_LIB is LIB itself when the library has at least 3 function classes
// (abc_needs_scaffold), else run_dir/abc_liberty.lib with the scaffold cells
// (as run_yosys_gate). Measured with Yosys 0.69 on a six-cell library
// (inv_1/2/4, nand2, nor2, mux2; no buffer): the classic script maps with no
// scaffold; libraries of 1 or 2 classes are refused ("Library with only N
// cell classes cannot be used."); the default mapper (&nf) still crashes
// without a buffer, which is why the classic script stays.

// True when ABC's read_lib would refuse the cells: fewer than 3 function
// classes (cells with the same truth table over their inputs in library
// order are one class).
bool abc_needs_scaffold(const std::vector<LibraryCell>& cells);

// The last `stat -liberty` of a Yosys log.
struct YosysStat {
  std::string module;                        // the one module of the block
  double area;                               // its "Chip area"
  int cells;                                 // the "N AREA cells" total
  std::map<std::string, int> counts;         // per cell type
  std::map<std::string, double> type_areas;  // per cell type as printed (3 decimals); NaN for "-"
};

// Parses the block after the log's last "Printing statistics." line: one
// "=== module ===" line, the "N AREA cells" line and the per-type lines after
// it, and the "Chip area for module" line. Throws CheckError when any of them
// is missing or does not parse, or the block has more than one module.
YosysStat parse_yosys_stat(const std::string& log, const std::string& where);

struct YosysDesignResult {
  bool passed;                        // true only when every check holds
  int status;                         // of the failing run, else of the second
  double area;                        // stat's chip area of the final design; NaN when not measured
  double expected_area;               // sum over cells of count x expected area; NaN when not computed
  bool scaffold;                      // ABC read a copy with the scaffold cells
  std::map<std::string, int> mapped;  // the cells ABC chose for the RTL design
  std::vector<std::string> added;     // the cells instantiated by name, in library order
  std::map<std::string, int> counts;  // the final design's cells
  std::vector<std::string> errors;    // why it failed, naming the cell where one is to blame
  std::string log;                    // the logs of the runs made
};

// Judges the second run's log against the library's cells and the expected
// area of each (the twin's LEF size). Fails on a non-zero status or an ERROR
// line (Yosys names a missing cell in its select assertion), and on stat
// showing: a library cell without an ff group with no instance (a flop is
// used by the counter gate, below; it must still have an expected area); a
// cell type that is not a
// library cell; a cell whose stat area is not count x expected area (to the
// 3 decimals stat prints); a chip area that is not the sum of those (to 1e-5);
// a library cell with no expected area or an expected cell the library lacks.
// Throws CheckError when a clean log has no parsable stat block.
YosysDesignResult judge_yosys_design_log(const std::string& log, int status,
                                         const std::vector<LibraryCell>& cells,
                                         const std::map<std::string, double>& expected_areas,
                                         const std::string& where);

// Runs the two passes above on LIB with the RTL design (top module `top`),
// saving yosys_map.log and yosys_design.log in run_dir. `expected_areas`
// maps each cell the library must hold to its expected area. A failing first
// run fails the gate with its errors (and no second run). Throws CheckError
// when yosys or an input is missing, the library's cells cannot be read
// (library_cells), the mapped netlist's ports cannot be read, or a log
// cannot be judged.
YosysDesignResult run_yosys_design_gate(const std::string& liberty_path, const std::string& rtl_path,
                                        const std::string& top,
                                        const std::map<std::string, double>& expected_areas,
                                        const std::string& run_dir);

// ---- The counter gate: a sequential design on a library with a flop ----
//
// One Yosys run in run_dir (yosys_counter.ys), with a fresh short TMPDIR:
//   read_liberty -lib LIB; read_verilog RTL; synth -top TOP;
//   dfflibmap -liberty LIB;
//   abc -liberty ABC_LIB -script "+strash;dch,-f;map,-M,1;topo;";
//   opt_clean; select -assert-none t:tockchar_scaffold_*; stat -liberty LIB;
//   write_verilog -noattr counter_mapped.v; select -assert-none t:$_*
// ABC_LIB is LIB when its combinational cells have at least 3 function
// classes, else a copy with the scaffold cells (as the design gate). The
// mapped netlist is the input of the OpenSTA counter gate
// (run_sta_counter_gate in sta_gate.h). Measured with Yosys 0.69 on
// tests/cases/sta/counter_cells.lib and tests/cases/yosys/counter4.v:
// synth leaves 4 $_SDFFE_PP0P_ cells (synchronous reset and enable);
// dfflibmap legalises them onto the library's plain D flop with the reset
// and enable in logic, and on a library without a flop it stops with "ERROR:
// FF ... cannot be legalized: D flip-flops are not supported".

struct YosysCounterResult {
  bool passed;                        // true only when every check holds
  int status;                         // yosys's shell-style exit status; 0 when yosys was not run
  std::vector<std::string> flop_cells;  // the library's cells with an ff group
  int flops;                          // instances of those cells in the mapped design; -1 when not measured
  double area;                        // stat's chip area; NaN when not measured
  double expected_area;               // sum over cells of count x expected area; NaN when not computed
  std::map<std::string, int> counts;  // the mapped design's cells
  std::string netlist;                // run_dir/counter_mapped.v when Yosys wrote it, else empty
  std::vector<std::string> errors;    // why it failed, naming the cell where one is to blame
  std::string log;                    // all that yosys printed
};

// Judges the log of one counter run. Fails on: no flop cell in the library
// (`flop_cells` empty); a non-zero status or an ERROR line; a cell type of
// Yosys's own ($-prefixed, e.g. $_DFF_P_ or $_XOR_) in stat; flop-cell
// instances other than `state_bits`; and stat's areas as the design gate
// judges them (a type that is not a library cell, a type's area not count x
// its expected area, the chip area not their sum, a library cell with no
// expected area or an expected cell the library lacks). Throws CheckError
// when a clean log has no parsable stat block (a truncated or garbled log).
YosysCounterResult judge_yosys_counter_log(const std::string& log, int status,
                                           const std::vector<std::string>& library_cell_names,
                                           const std::vector<std::string>& flop_cells, int state_bits,
                                           const std::map<std::string, double>& expected_areas,
                                           const std::string& where);

// Runs the counter gate on LIB with the RTL counter (top module `top`, with
// `state_bits` state bits), saving yosys_counter.log and counter_mapped.v in
// run_dir. A library without a flop cell fails the gate with that message
// (Yosys is not run); it is never skipped. `expected_areas` maps each cell
// the library must hold to its expected area (the twin's LEF size). Throws
// CheckError when yosys or an input is missing, the library cannot be read,
// or the log cannot be judged.
YosysCounterResult run_yosys_counter_gate(const std::string& liberty_path, const std::string& rtl_path,
                                          const std::string& top, int state_bits,
                                          const std::map<std::string, double>& expected_areas,
                                          const std::string& run_dir);

}  // namespace tockchar::check
