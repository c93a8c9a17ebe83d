#include "check/sta_gate.h"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <locale>
#include <map>
#include <regex>
#include <sstream>
#include <system_error>

#include "run/process.h"

#ifndef TOCKCHAR_SOURCE_DIR
#error "TOCKCHAR_SOURCE_DIR must name the repository root (set by CMakeLists.txt)"
#endif

namespace tockchar::check {

namespace {

namespace fs = std::filesystem;

std::vector<std::string> split_lines(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream in(text);
  std::string line;
  while (std::getline(in, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    lines.push_back(line);
  }
  return lines;
}

std::string trim(const std::string& s) {
  const auto b = s.find_first_not_of(" \t");
  if (b == std::string::npos) return "";
  const auto e = s.find_last_not_of(" \t");
  return s.substr(b, e - b + 1);
}

bool starts_with(const std::string& s, const std::string& prefix) {
  return s.compare(0, prefix.size(), prefix) == 0;
}

// A Warning line: OpenSTA prints "Warning NNNN: file line N, text"; any line
// whose first word starts with "Warning" counts, numbered or not.
bool is_warning_line(const std::string& line) {
  const std::string t = trim(line);
  return starts_with(t, "Warning") || starts_with(t, "WARNING");
}

// An Error line: OpenSTA prints "Error: NNN file line N, text" (and Tcl errors
// as "Error: ..."); any line whose first word starts with "Error" counts.
bool is_error_line(const std::string& line) {
  const std::string t = trim(line);
  return starts_with(t, "Error") || starts_with(t, "ERROR");
}

bool has_line(const std::vector<std::string>& lines, const std::string& wanted) {
  for (const auto& l : lines)
    if (trim(l) == wanted) return true;
  return false;
}

std::string status_text(int status) {
  if (status > 128) {
    std::string s = "sta ended by signal " + std::to_string(status - 128) + " (status " +
                    std::to_string(status) + ")";
    if (status == 139) s += ": a crash (segmentation fault)";
    return s;
  }
  return "sta exited with status " + std::to_string(status);
}

// Parses the whole of `text` as one finite double, or throws.
double parse_number(const std::string& text, const std::string& where, const std::string& what) {
  const std::string t = trim(text);
  double value = 0.0;
  const char* first = t.data();
  const char* last = t.data() + t.size();
  const auto [ptr, ec] = std::from_chars(first, last, value);
  if (t.empty() || ec != std::errc() || ptr != last || !std::isfinite(value))
    throw CheckError(where, "cannot parse " + what + " from '" + t + "'");
  return value;
}

std::string tcl_script(const std::string& name, const std::string& where) {
  const fs::path p = fs::path(TOCKCHAR_SOURCE_DIR) / "tcl" / name;
  if (!fs::is_regular_file(p)) throw CheckError(where, "Tcl script " + p.string() + " is missing");
  return p.string();
}

std::string absolute_existing_file(const std::string& path, const std::string& where,
                                   const std::string& what) {
  std::error_code ec;
  if (path.empty() || !fs::is_regular_file(path, ec))
    throw CheckError(where, what + " '" + path + "' is not a readable file");
  return fs::absolute(path).lexically_normal().string();
}

void make_run_dir(const std::string& run_dir, const std::string& where) {
  if (run_dir.empty()) throw CheckError(where, "empty run folder");
  std::error_code ec;
  fs::create_directories(run_dir, ec);
  if (ec || !fs::is_directory(run_dir))
    throw CheckError(where, "cannot create run folder " + run_dir + ": " + ec.message());
}

void write_text(const fs::path& path, const std::string& text, const std::string& where) {
  std::ofstream out(path, std::ios::binary);
  out << text;
  out.close();
  if (!out) throw CheckError(where, "cannot write " + path.string());
}

// Runs sta on one Tcl script in run_dir with the given environment; a missing
// sta becomes a CheckError. The log is saved next to the run.
run::ProcessResult run_sta(const std::string& script, const std::string& run_dir,
                           const std::map<std::string, std::string>& env,
                           const std::string& log_name, const std::string& where) {
  run::ProcessSpec spec;
  spec.argv = {"sta", "-no_init", "-no_splash", "-exit", script};
  spec.cwd = run_dir;
  spec.env = env;
  run::ProcessResult result;
  try {
    result = run::run_process(spec);
  } catch (const run::ProcessError& e) {
    throw CheckError(where, std::string("cannot run OpenSTA: ") + e.what());
  }
  write_text(fs::path(run_dir) / log_name, result.output, where);
  return result;
}

// A simple Verilog identifier is written as is; anything else is escaped
// (backslash, name, space), which every Verilog reader accepts.
std::string verilog_name(const std::string& name) {
  static const std::regex simple("[A-Za-z_][A-Za-z0-9_$]*");
  if (std::regex_match(name, simple)) return name;
  return "\\" + name + " ";
}

std::string number_text(double v) {
  std::ostringstream s;
  s.imbue(std::locale::classic());
  s.precision(17);
  s << v;
  return s.str();
}

// True when `shown` (printed by OpenSTA from a float, 8 decimals) is the value
// that was asked for.
bool same_value(double shown, double wanted) {
  return std::fabs(shown - wanted) <= 1e-5 * std::max(std::fabs(shown), std::fabs(wanted)) + 2e-8;
}

}  // namespace

StaReadResult judge_sta_log(const std::string& log, int status, const std::string& where) {
  // Algorithm: collect every Warning and Error line. A non-zero status or an
  // Error line is a failure whatever else the log holds. Without those, the
  // marker line must be there (else the log is truncated: throw); then any
  // Warning line is a failure, and a log with none passes.
  StaReadResult r{false, status, {}, {}, log};
  const auto lines = split_lines(log);
  for (const auto& l : lines) {
    if (is_warning_line(l)) r.warnings.push_back(trim(l));
    else if (is_error_line(l)) r.errors.push_back(trim(l));
  }
  if (status != 0) r.errors.push_back(status_text(status));
  if (!r.errors.empty()) return r;
  if (!has_line(lines, kStaReadMarker))
    throw CheckError(where, std::string("OpenSTA log has no '") + kStaReadMarker +
                                "' line: the run stopped before the library was read");
  r.passed = r.warnings.empty();
  return r;
}

StaReadResult run_sta_read_gate(const std::string& liberty_path, const std::string& run_dir) {
  // Algorithm: resolve the Liberty file to an absolute path (sta runs in
  // run_dir), run tcl/sta_read_liberty.tcl with it in TOCKCHAR_LIBERTY, save
  // the log and judge it with judge_sta_log.
  const std::string where = "OpenSTA gate (" + liberty_path + ")";
  const std::string lib = absolute_existing_file(liberty_path, where, "Liberty file");
  const std::string script = tcl_script("sta_read_liberty.tcl", where);
  make_run_dir(run_dir, where);
  const auto result =
      run_sta(script, run_dir, {{"TOCKCHAR_LIBERTY", lib}}, "sta_read_liberty.log", where);
  return judge_sta_log(result.output, result.status(), where);
}

std::vector<DcalcArc> parse_sta_dcalc_log(const std::string& log, int status,
                                          const std::string& cell, const std::string& from_pin,
                                          const std::string& to_pin, double input_slew,
                                          double load, const std::string& where) {
  // Algorithm:
  //  1. Refuse the log outright on a non-zero status, any Error or Warning
  //     line, or a missing marker line.
  //  2. Walk the lines. "Cell: NAME" must name `cell`. A header
  //     "FROM ^|v -> TO ^|v" opens an arc (its pins must be from_pin/to_pin;
  //     ^ is a rise, v a fall). Inside an arc, "input_net_transition = X" and
  //     "total_output_net_capacitance = X" must show the requested slew and
  //     load, and exactly one "Delay = X" and one "Slew = X" line give the
  //     values ("Driver waveform slew" and "Table value" lines are not these).
  //  3. Every arc needs both numbers, and both input edges must be present.
  if (status != 0) throw CheckError(where, status_text(status) + "\n" + log);
  const auto lines = split_lines(log);
  for (const auto& l : lines) {
    if (is_error_line(l)) throw CheckError(where, "OpenSTA error: " + trim(l));
    if (is_warning_line(l)) throw CheckError(where, "OpenSTA warning: " + trim(l));
  }
  if (!has_line(lines, kStaDcalcMarker))
    throw CheckError(where, std::string("OpenSTA log has no '") + kStaDcalcMarker +
                                "' line: the run stopped before report_dcalc finished");

  static const std::regex header(R"(^\s*(\S+) ([\^v]) -> (\S+) ([\^v])\s*$)");
  static const std::regex delay_line(R"(^\s*Delay = (\S+)\s*$)");
  static const std::regex slew_line(R"(^\s*Slew = (\S+)\s*$)");
  static const std::regex axis_line(
      R"((input_net_transition|total_output_net_capacitance) = (\S+)\s*$)");
  static const std::regex cell_line(R"(^\s*Cell: (\S+)\s*$)");

  struct Partial {
    DcalcArc arc;
    bool has_delay = false;
    bool has_slew = false;
  };
  std::vector<Partial> arcs;
  bool cell_seen = false;
  std::smatch m;
  for (const auto& l : lines) {
    if (std::regex_match(l, m, cell_line)) {
      if (m[1] != cell)
        throw CheckError(where, "OpenSTA reports cell '" + m[1].str() + "', expected '" + cell + "'");
      cell_seen = true;
    } else if (std::regex_match(l, m, header)) {
      if (m[1] != from_pin || m[3] != to_pin)
        throw CheckError(where, "OpenSTA reports arc '" + trim(l) + "', expected " + from_pin +
                                    " -> " + to_pin);
      Partial p;
      p.arc.in_edge = m[2] == "^" ? 'r' : 'f';
      p.arc.out_edge = m[4] == "^" ? 'r' : 'f';
      p.arc.delay = 0.0;
      p.arc.slew = 0.0;
      arcs.push_back(p);
    } else if (std::regex_match(l, m, delay_line)) {
      if (arcs.empty() || arcs.back().has_delay)
        throw CheckError(where, "'" + trim(l) + "' outside an arc or twice in one arc");
      arcs.back().arc.delay = parse_number(m[1], where, "the delay");
      arcs.back().has_delay = true;
    } else if (std::regex_match(l, m, slew_line)) {
      if (arcs.empty() || arcs.back().has_slew)
        throw CheckError(where, "'" + trim(l) + "' outside an arc or twice in one arc");
      arcs.back().arc.slew = parse_number(m[1], where, "the slew");
      arcs.back().has_slew = true;
    } else if (std::regex_search(l, m, axis_line)) {
      const bool is_slew = m[1] == "input_net_transition";
      const double shown = parse_number(m[2], where, m[1].str());
      const double wanted = is_slew ? input_slew : load;
      if (!same_value(shown, wanted))
        throw CheckError(where, "OpenSTA looked up " + m[1].str() + " = " + m[2].str() +
                                    " where " + number_text(wanted) + " was set");
    }
  }
  if (!cell_seen) throw CheckError(where, "OpenSTA log names no cell (no 'Cell:' line)");
  if (arcs.empty())
    throw CheckError(where, "OpenSTA reports no timing arc " + from_pin + " -> " + to_pin);
  bool rise_in = false;
  bool fall_in = false;
  std::vector<DcalcArc> out;
  for (const auto& p : arcs) {
    const std::string name = std::string(1, p.arc.in_edge) + "->" + p.arc.out_edge;
    if (!p.has_delay) throw CheckError(where, "no 'Delay =' line for arc " + name);
    if (!p.has_slew) throw CheckError(where, "no 'Slew =' line for arc " + name);
    (p.arc.in_edge == 'r' ? rise_in : fall_in) = true;
    out.push_back(p.arc);
  }
  if (!rise_in) throw CheckError(where, "no arc for a rising " + from_pin);
  if (!fall_in) throw CheckError(where, "no arc for a falling " + from_pin);
  return out;
}

std::vector<DcalcArc> run_sta_dcalc(const std::string& liberty_path, const std::string& cell,
                                    const std::string& from_pin, const std::string& to_pin,
                                    double input_slew, double load, const std::string& run_dir) {
  // Algorithm: check the request, write the one-instance netlist into run_dir,
  // run tcl/sta_dcalc.tcl with the request in environment variables (numbers
  // with 17 significant digits), save the log and parse it.
  const std::string where = "OpenSTA dcalc (" + liberty_path + " " + cell + " " + from_pin +
                            "->" + to_pin + " slew " + number_text(input_slew) + " load " +
                            number_text(load) + ")";
  if (cell.empty() || from_pin.empty() || to_pin.empty())
    throw CheckError(where, "empty cell or pin name");
  if (!std::isfinite(input_slew) || input_slew <= 0.0)
    throw CheckError(where, "input slew must be finite and positive");
  if (!std::isfinite(load) || load < 0.0)
    throw CheckError(where, "load must be finite and not negative");
  const std::string lib = absolute_existing_file(liberty_path, where, "Liberty file");
  const std::string script = tcl_script("sta_dcalc.tcl", where);
  make_run_dir(run_dir, where);

  const fs::path verilog = fs::absolute(fs::path(run_dir) / "tockchar_dcalc.v");
  std::ostringstream v;
  v << "// Written by tockchar run_sta_dcalc: one " << cell << " for OpenSTA report_dcalc.\n"
    << "module tockchar_dcalc (a, y);\n"
    << "  input a;\n"
    << "  output y;\n"
    << "  " << verilog_name(cell) << " u0 (." << verilog_name(from_pin) << "(a), ."
    << verilog_name(to_pin) << "(y));\n"
    << "endmodule\n";
  write_text(verilog, v.str(), where);

  const std::map<std::string, std::string> env = {
      {"TOCKCHAR_LIBERTY", lib},
      {"TOCKCHAR_VERILOG", verilog.string()},
      {"TOCKCHAR_TOP", "tockchar_dcalc"},
      {"TOCKCHAR_INSTANCE", "u0"},
      {"TOCKCHAR_FROM_PIN", from_pin},
      {"TOCKCHAR_TO_PIN", to_pin},
      {"TOCKCHAR_INPUT_SLEW", number_text(input_slew)},
      {"TOCKCHAR_LOAD", number_text(load)},
  };
  const auto result = run_sta(script, run_dir, env, "sta_dcalc.log", where);
  return parse_sta_dcalc_log(result.output, result.status(), cell, from_pin, to_pin, input_slew,
                             load, where);
}

}  // namespace tockchar::check
