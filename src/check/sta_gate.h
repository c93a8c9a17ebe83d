// The OpenSTA gate: does OpenSTA read a written Liberty file without a word of
// complaint? And the OpenSTA delay-calculation query used by the unseen-point
// gate: what delay and output slew does OpenSTA compute for one cell arc at
// one (input slew, load) point?
//
// OpenSTA says nothing about missing pg_pins, voltage_map or negative values;
// the Liberty writer checks those itself. This gate catches what OpenSTA does
// report: any "Warning NNNN:" line, any "Error" line, a non-zero exit status
// (139 = a crash) and a log that stops before the library was read.
//
// And the path gate (below): OpenSTA times one path through one instance of
// every combinational cell of a library (a cell with an ff group is left out:
// the counter gate times it), each side input held where the cell's function
// lets the chained input through.
//
// And the counter gate (run_sta_counter_gate, last below): OpenSTA times the
// Yosys-mapped 4-bit counter on a library with a flop cell under an SDC the
// gate writes, and must report setup and hold paths to the flop's data pin
// and print the SDC's values back.
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "check/check_error.h"

namespace tockchar::check {

struct StaReadResult {
  bool passed;                        // true only for a clean, complete read
  int status;                         // sta's shell-style exit status (128+signal)
  std::vector<std::string> warnings;  // every "Warning ..." line, as printed
  std::vector<std::string> errors;    // every "Error ..." line, and the status
  std::string log;                    // all that sta printed
};

// The line tcl/sta_read_liberty.tcl prints after read_liberty returned.
inline constexpr const char* kStaReadMarker = "tockchar: read_liberty done";
// The line tcl/sta_dcalc.tcl prints after report_dcalc returned.
inline constexpr const char* kStaDcalcMarker = "tockchar: dcalc done";

// Judges the log of one tcl/sta_read_liberty.tcl run.
//   - status != 0 or any Error line: failed (errors lists why);
//   - otherwise, no marker line: throws CheckError (a truncated log is never a
//     pass, and a clean-looking partial log cannot be judged);
//   - otherwise any Warning line: failed;
//   - otherwise passed.
// `where` names the run in messages (e.g. the Liberty file).
StaReadResult judge_sta_log(const std::string& log, int status, const std::string& where);

// Runs `sta -no_init -no_splash -exit tcl/sta_read_liberty.tcl` in run_dir
// (created when missing) with TOCKCHAR_LIBERTY=liberty_path, saves the log as
// run_dir/sta_read_liberty.log and judges it. Throws CheckError when sta is not
// on PATH, the Liberty file or the Tcl script is missing, or the log is
// truncated.
StaReadResult run_sta_read_gate(const std::string& liberty_path, const std::string& run_dir);

struct DcalcArc {
  char in_edge;   // 'r' or 'f': the edge at from_pin
  char out_edge;  // 'r' or 'f': the edge OpenSTA reports at to_pin for it
  double delay;   // OpenSTA's "Delay =", in the library's time unit
  double slew;    // OpenSTA's "Slew =", in the library's time unit
};

// Runs tcl/sta_dcalc.tcl on a one-instance netlist written into run_dir
// (module tockchar_dcalc: port a -> instance u0 of `cell` -> port y), with
// input_slew on port a and load on port y (library units), and returns, in
// report order, one entry per timing arc from_pin -> to_pin that OpenSTA
// reports: one per input edge for a unate arc (a non-unate arc gives two per
// input edge). The output edge is whatever OpenSTA derived from the library's
// timing_sense, so a wrong timing_sense shows up as a wrong pairing and value.
// Throws CheckError on a non-zero status, any Error or Warning line, a missing
// marker, a missing or unparsable Delay/Slew, a missing input edge, or table
// axes that do not show the requested slew and load.
std::vector<DcalcArc> run_sta_dcalc(const std::string& liberty_path, const std::string& cell,
                                    const std::string& from_pin, const std::string& to_pin,
                                    double input_slew, double load, const std::string& run_dir);

// The parser behind run_sta_dcalc, exposed for tests: `log` is the complete
// sta output of tcl/sta_dcalc.tcl, `status` its exit status.
std::vector<DcalcArc> parse_sta_dcalc_log(const std::string& log, int status,
                                          const std::string& cell, const std::string& from_pin,
                                          const std::string& to_pin, double input_slew,
                                          double load, const std::string& where);

// ---- A path through every cell of a library ----
//
// The path gate: OpenSTA times one path through one instance of every cell of
// a library that has no ff group (a flop is timed by the counter gate,
// below). The netlist chains the cells in the library's order: port
// tockchar_in drives the chained input of the first instance, each instance's
// output drives the chained input of the next, and the last one drives port
// tockchar_out. Every other input is a port of its own, held by
// set_case_analysis at a value under which the chained input toggles the
// output (found by evaluating the cell's `function`). The Yosys design gate
// (yosys_gate.h) uses the same cells and stages for its driver chain.

// One cell of a library, as the gates need it.
struct LibraryCell {
  std::string name;
  double area;                      // its `area`; NaN when it has none
  std::vector<std::string> inputs;  // its input pins, in the library's order
  std::string output;               // its one output pin
  std::string function;             // that pin's `function`
};

// Every cell group of the Liberty file, in file order. Throws CheckError when
// the file cannot be read or parsed, has no cell, or has a cell the chain
// cannot use (naming it): not exactly one output pin, no `function` on it, no
// input pin, or a cell or pin name that is not a simple identifier.
std::vector<LibraryCell> library_cells(const std::string& liberty_path);

// One instance of the chain.
struct ChainStage {
  std::string cell;      // the library cell
  std::string instance;  // s0, s1, ... in chain order
  std::string input;     // the chained input pin
  std::string output;    // the cell's output pin
  std::vector<std::pair<std::string, bool>> sides;  // the other inputs and their held values
  bool inverting;        // the output is the chained input inverted under the sides
};

// The chain through `cells`, in their order. For each cell, the first input
// pin (library order) for which some assignment of the other inputs makes the
// output follow or oppose it is chained; the sides are the first such
// assignment, counting up from all-zero with the other inputs in library
// order, the first one most significant. Throws CheckError naming the cell
// when its function does not parse, names a pin the cell does not have, or
// no input can toggle the output.
std::vector<ChainStage> chain_stages(const std::vector<LibraryCell>& cells, const std::string& where);

// The path netlist (module tockchar_path, ports tockchar_in, tockchar_out and
// one side_<k>_<pin> per side input); exposed for tests.
std::string sta_path_netlist(const std::vector<ChainStage>& chain);

// The line tcl/sta_path.tcl prints last.
inline constexpr const char* kStaPathMarker = "tockchar: sta_path done";

struct StaPathResult {
  bool passed;                        // true only when every check below holds
  int status;                         // sta's shell-style exit status
  double arrival_rise;                // arrival at tockchar_out for a rising input; NaN when not reported
  double arrival_fall;                // the same for a falling input
  std::vector<std::string> warnings;  // every "Warning ..." line
  std::vector<std::string> errors;    // why it failed, naming the cell where one is to blame
  std::string log;
};

// Judges the log of one tcl/sta_path.tcl run on the netlist of `chain`.
//   - status != 0, any Error line or any Warning line: failed;
//   - no marker line: throws CheckError (a truncated log is never a pass);
//   - one "tockchar: edges <instance> <in> <out>" section per stage (else
//     throws), holding report_edges of that pin pair under the held side
//     inputs: no edge, or no enabled edge from a rising (and from a falling)
//     input to the output edge the function gives, fails naming the cell
//     (a timing_sense that contradicts the function shows as "disabled");
//   - for each input edge ("tockchar: path rise" / "tockchar: path fall"):
//     the report_checks path from tockchar_in to tockchar_out must pass
//     through every stage in order (its chained input pin, then its output
//     pin, with the cell's name), with each output edge the input edge
//     (inverted for an inverting stage), a finite stage delay, and a finite
//     positive data arrival time; what is missing or wrong fails, naming the
//     cell. "No paths found." fails. A table row it cannot parse, or a
//     section without its report, throws CheckError.
StaPathResult judge_sta_path_log(const std::string& log, int status,
                                 const std::vector<ChainStage>& chain, const std::string& where);

// Reads the library's cells, builds the chain and its netlist in run_dir
// (created when missing), runs tcl/sta_path.tcl with input transition and
// load from the library (the middle entries of index_1 and index_2 of the
// first cell's first cell_rise table), saves the log as run_dir/sta_path.log
// and judges it. `expected_cells` are the cells the library must hold (the
// cell list's, at this corner): one the library lacks, or a library cell not
// among them, fails the gate by name. Throws CheckError when sta, the file or
// the script is missing, expected_cells is empty, or the log cannot be judged.
StaPathResult run_sta_path_gate(const std::string& liberty_path,
                                const std::vector<std::string>& expected_cells,
                                const std::string& run_dir);

// ---- The counter gate: a mapped sequential design under an SDC ----
//
// OpenSTA times the Yosys-mapped 4-bit counter (run_yosys_counter_gate in
// yosys_gate.h writes it) on a library with a flop cell, under an SDC the
// gate writes from stated values (CounterSdc), and prints back what it holds:
// the clock period, the input delay and slew of every non-clock input, the
// output delay. The gate passes only when OpenSTA says nothing (no Warning or
// Error line), reports a setup path and a hold path each ending at the data
// pin (the ff group's next_state) of a flop cell, both met, and every value
// it prints back is the SDC's.

// A cell with an ff group: its name and the group's state names and pins.
struct FlopCell {
  std::string name;
  std::string state, state_n;  // the ff group's two names, e.g. IQ and IQ_N
  std::string clocked_on;      // the clock pin, e.g. CLK
  std::string next_state;      // the data pin, e.g. D
};

// Every cell of the Liberty file with an ff group, in file order (empty when
// there is none). Throws CheckError when the file cannot be read or parsed,
// or an ff group lacks its two names, clocked_on or next_state, or either of
// those is not a single pin name of an input pin of the cell.
std::vector<FlopCell> library_flop_cells(const std::string& liberty_path);

// The SDC's values, in ns and pF: the gate checks that OpenSTA's units are
// 1ns and 1pF (the library's time_unit and capacitive_load_unit).
struct CounterSdc {
  std::string clock_port = "clk";  // the clock's port, and the clock's name
  double period = 5.0;             // create_clock -period
  double clock_transition = 0.1;   // set_clock_transition
  double input_delay = 0.5;        // set_input_delay on every non-clock input
  double input_transition = 0.15;  // set_input_transition on every non-clock input
  double output_delay = 1.0;       // set_output_delay on every output
  double output_load = 0.005;      // set_load on every output
};

// The SDC text of `sdc`: create_clock, set_clock_transition, set_input_delay
// and set_input_transition on [all_inputs -no_clocks], set_output_delay and
// set_load on [all_outputs]; numbers with 17 significant digits.
std::string counter_sdc_text(const CounterSdc& sdc);

// The line tcl/sta_counter.tcl prints last.
inline constexpr const char* kStaCounterMarker = "tockchar: sta_counter done";

// One reported check path (setup or hold).
struct StaCheckPath {
  bool found = false;        // a path table was reported
  std::string startpoint;    // as the "Startpoint:" line names it
  std::string end_instance;  // the instance of the last pin before "data arrival time"
  std::string end_pin;       // its pin
  std::string end_cell;      // its cell
  double arrival;            // data arrival time; NaN when not reported
  double slack;              // NaN when not reported
  bool met = false;          // "slack (MET)"
};

struct StaCounterResult {
  bool passed;                // true only when every check below holds
  int status;                 // sta's shell-style exit status
  double period_table;        // report_clock_properties' period (2 decimals); NaN when absent
  double period;              // get_property period (6 decimals); NaN when absent
  double capture_edge;        // the setup path's capture clock edge time; NaN when absent
  double clock_transition;    // the slew of the setup path's launch clock row; NaN when absent
  std::map<std::string, double> input_delays;       // per input port: its "input external delay"
  std::map<std::string, double> input_transitions;  // per input port: the slew of its "(in)" row
  double output_delay;        // minus the "output external delay" row's delay; NaN when absent
  StaCheckPath setup, hold;
  std::vector<std::string> warnings;  // every "Warning ..." line
  std::vector<std::string> errors;    // why it failed
  std::string log;
};

// Judges the log of one tcl/sta_counter.tcl run.
//   - status != 0, any Error or Warning line: failed;
//   - no marker line, or a section missing or twice, or a table row it cannot
//     parse: throws CheckError (a truncated or garbled log is never a pass);
//   - units: time 1ns and capacitance 1pF, else failed;
//   - clocks: the clock's row of report_clock_properties within half a unit
//     of its 2nd decimal of sdc.period, and the period line within 5e-7 (plus
//     1e-6 relative, OpenSTA's single precision) of it;
//   - setup and hold: "No paths found." fails; else Path Type max (min), a
//     "library setup time" ("library hold time") row, the last pin row before
//     "data arrival time" a pin of a flop cell that is its next_state pin,
//     and "slack (MET)"; in the setup path the capture clock row's time is
//     the period and the launch clock row's slew the clock transition;
//   - one "tockchar: input <port>" section per port of `data_inputs` (the
//     non-clock inputs) and no other: its "input external delay" row gives
//     sdc.input_delay and its "<port> (in)" row's slew sdc.input_transition;
//   - output: its "output external delay" row gives -sdc.output_delay.
// Values at 6 decimals are compared within 5e-7 plus 1e-6 relative.
// An empty `flops` fails (the gate needs a flop cell).
StaCounterResult judge_sta_counter_log(const std::string& log, int status, const std::vector<FlopCell>& flops,
                                       const CounterSdc& sdc, const std::vector<std::string>& data_inputs,
                                       const std::string& where);

// The input ports of module `top` in a (Yosys-written) Verilog netlist, one
// a bit (a [3:0] bus gives name[3] .. name[0]), in declaration order; exposed
// for tests. Throws CheckError when the module is missing or a declaration
// does not parse.
std::vector<std::string> netlist_input_ports(const std::string& verilog, const std::string& top,
                                             const std::string& where);

// Runs the counter gate: reads the library's flop cells (none fails the gate
// with a message, never a skip), writes run_dir/counter.sdc from `sdc`, runs
// tcl/sta_counter.tcl on the library and the mapped netlist (module `top`),
// saves run_dir/sta_counter.log and judges it; the non-clock inputs are the
// netlist's input ports other than sdc.clock_port (which must be one). Throws
// CheckError when sta, the files or the script are missing, or the log cannot
// be judged.
StaCounterResult run_sta_counter_gate(const std::string& liberty_path, const std::string& netlist_path,
                                      const std::string& top, const CounterSdc& sdc, const std::string& run_dir);

}  // namespace tockchar::check
