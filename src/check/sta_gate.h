// The OpenSTA gate: does OpenSTA read a written Liberty file without a word of
// complaint? And the OpenSTA delay-calculation query used by the unseen-point
// gate: what delay and output slew does OpenSTA compute for one cell arc at
// one (input slew, load) point?
//
// OpenSTA says nothing about missing pg_pins, voltage_map or negative values;
// the Liberty writer checks those itself. This gate catches what OpenSTA does
// report: any "Warning NNNN:" line, any "Error" line, a non-zero exit status
// (139 = a crash) and a log that stops before the library was read.
#pragma once

#include <string>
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

}  // namespace tockchar::check
