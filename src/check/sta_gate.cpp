#include "check/sta_gate.h"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <locale>
#include <limits>
#include <map>
#include <set>
#include <regex>
#include <sstream>
#include <system_error>

#include "liberty/function.h"
#include "liberty/reader.h"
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

// Every Warning and Error line of a log, trimmed, and a non-zero status as an
// error of its own.
void collect_warnings_and_errors(const std::vector<std::string>& lines, int status, std::vector<std::string>& warnings,
                                 std::vector<std::string>& errors) {
  for (const auto& l : lines) {
    if (is_warning_line(l)) warnings.push_back(trim(l));
    else if (is_error_line(l)) errors.push_back(trim(l));
  }
  if (status != 0) errors.push_back(status_text(status));
}

}  // namespace

StaReadResult judge_sta_log(const std::string& log, int status, const std::string& where) {
  // Algorithm: collect every Warning and Error line. A non-zero status or an
  // Error line is a failure whatever else the log holds. Without those, the
  // marker line must be there (else the log is truncated: throw); then any
  // Warning line is a failure, and a log with none passes.
  StaReadResult r{false, status, {}, {}, log};
  const auto lines = split_lines(log);
  collect_warnings_and_errors(lines, status, r.warnings, r.errors);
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

// ---- the path gate ----

namespace {

const char* const kPathTop = "tockchar_path";
const char* const kPathIn = "tockchar_in";
const char* const kPathOut = "tockchar_out";

bool simple_identifier(const std::string& name) {
  static const std::regex simple("[A-Za-z_][A-Za-z0-9_]*");
  return std::regex_match(name, simple);
}

std::string side_port(size_t k, const std::string& pin) {
  return "side_" + std::to_string(k) + "_" + pin;
}

// A number as OpenSTA prints it; inf and nan parse (and are judged later).
bool parse_any_number(const std::string& text, double* value) {
  const char* first = text.data();
  const char* last = text.data() + text.size();
  const auto [ptr, ec] = std::from_chars(first, last, *value);
  return !text.empty() && ec == std::errc() && ptr == last;
}

// The middle entry of a table's index (the table's own, else its template's).
double middle_index(const liberty::Group& library, const liberty::Group& table,
                    const std::string& name, const std::string& where) {
  const liberty::Attribute* a = table.attribute(name);
  if (!a && !table.args.empty())
    if (const liberty::Group* tmpl = library.child("lu_table_template", table.args.front()))
      a = tmpl->attribute(name);
  if (!a || a->values.empty())
    throw CheckError(where, "the first cell_rise table has no " + name);
  std::vector<double> v;
  try {
    v = liberty::parse_number_list(a->values.front().text);
  } catch (const std::exception& e) {
    throw CheckError(where, "the first cell_rise table's " + name + " does not parse: " + e.what());
  }
  if (v.empty()) throw CheckError(where, "the first cell_rise table's " + name + " is empty");
  const double m = v[v.size() / 2];
  if (!std::isfinite(m) || m <= 0.0)
    throw CheckError(where, "the first cell_rise table's " + name + " middle entry is not positive");
  return m;
}

liberty::Group read_library(const std::string& path, const std::string& where) {
  try {
    return liberty::read_liberty_file(path);
  } catch (const std::exception& e) {
    throw CheckError(where, std::string("cannot read the library: ") + e.what());
  }
}

}  // namespace

std::vector<LibraryCell> library_cells(const std::string& liberty_path) {
  // Algorithm: parse the file with the project's Liberty reader; for each
  // cell group in order collect the area, the input pins and the one output
  // pin with its function, refusing (by name) what a chain cannot use.
  const std::string where = "library cells (" + liberty_path + ")";
  const std::string path = absolute_existing_file(liberty_path, where, "Liberty file");
  const liberty::Group lib = read_library(path, where);
  std::vector<LibraryCell> cells;
  for (const liberty::Group* c : lib.children_of("cell")) {
    LibraryCell cell;
    cell.name = c->args.empty() ? "" : c->args.front();
    if (!simple_identifier(cell.name))
      throw CheckError(where, "cell name '" + cell.name + "' is not a simple identifier");
    const auto area = c->number("area");
    cell.area = area ? *area : std::numeric_limits<double>::quiet_NaN();
    std::vector<const liberty::Group*> outputs;
    for (const liberty::Group* p : c->children_of("pin")) {
      const std::string pin = p->args.empty() ? "" : p->args.front();
      if (!simple_identifier(pin))
        throw CheckError(where, "cell " + cell.name + ": pin name '" + pin + "' is not a simple identifier");
      const auto dir = p->simple("direction");
      if (dir && *dir == "input") cell.inputs.push_back(pin);
      else if (dir && *dir == "output") outputs.push_back(p);
      else
        throw CheckError(where, "cell " + cell.name + ": pin " + pin + " has direction '" +
                                    dir.value_or("") + "' (input or output expected)");
    }
    if (outputs.size() != 1)
      throw CheckError(where, "cell " + cell.name + " has " + std::to_string(outputs.size()) +
                                  " output pins (the chain needs exactly one)");
    cell.output = outputs.front()->args.front();
    const auto function = outputs.front()->simple("function");
    if (!function || function->empty())
      throw CheckError(where, "cell " + cell.name + ": output " + cell.output + " has no function");
    cell.function = *function;
    if (cell.inputs.empty()) throw CheckError(where, "cell " + cell.name + " has no input pin");
    cells.push_back(cell);
  }
  if (cells.empty()) throw CheckError(where, "the library has no cell");
  return cells;
}

std::vector<ChainStage> chain_stages(const std::vector<LibraryCell>& cells, const std::string& where) {
  // Algorithm: parse each cell's function; every name in it must be an input
  // pin. For each input pin in order, count through the assignments of the
  // other pins; the first under which the output differs between input 0 and
  // input 1 gives the stage (inverting when input 1 gives output 0).
  std::vector<ChainStage> chain;
  for (size_t k = 0; k < cells.size(); ++k) {
    const LibraryCell& c = cells[k];
    liberty::BoolExpr expr = [&] {
      try {
        return liberty::BoolExpr::parse(c.function);
      } catch (const std::exception& e) {
        throw CheckError(where, "cell " + c.name + ": function \"" + c.function + "\" does not parse: " + e.what());
      }
    }();
    for (const auto& name : expr.inputs())
      if (std::find(c.inputs.begin(), c.inputs.end(), name) == c.inputs.end())
        throw CheckError(where, "cell " + c.name + ": function \"" + c.function + "\" names " + name +
                                    ", which is not an input pin of the cell");
    bool found = false;
    for (size_t i = 0; i < c.inputs.size() && !found; ++i) {
      std::vector<std::string> others;
      for (size_t j = 0; j < c.inputs.size(); ++j)
        if (j != i) others.push_back(c.inputs[j]);
      for (size_t m = 0; m < (size_t{1} << others.size()) && !found; ++m) {
        std::map<std::string, bool> values;
        std::vector<std::pair<std::string, bool>> sides;
        for (size_t j = 0; j < others.size(); ++j) {
          const bool v = ((m >> (others.size() - 1 - j)) & 1U) != 0;
          values[others[j]] = v;
          sides.emplace_back(others[j], v);
        }
        values[c.inputs[i]] = false;
        const bool y0 = expr.eval(values);
        values[c.inputs[i]] = true;
        const bool y1 = expr.eval(values);
        if (y0 == y1) continue;
        chain.push_back({c.name, "s" + std::to_string(k), c.inputs[i], c.output, sides, !y1});
        found = true;
      }
    }
    if (!found)
      throw CheckError(where, "cell " + c.name + ": no input of function \"" + c.function +
                                  "\" can toggle the output");
  }
  return chain;
}

std::string sta_path_netlist(const std::vector<ChainStage>& chain) {
  // Algorithm: ports first (in, out, then every side input), then wires
  // n1..n(N-1) between the stages, then one instance a stage, named pins.
  std::vector<std::string> sides;
  for (size_t k = 0; k < chain.size(); ++k)
    for (const auto& [pin, value] : chain[k].sides) sides.push_back(side_port(k, pin));
  std::ostringstream v;
  v << "// Written by tockchar run_sta_path_gate: one instance of every library cell in a chain.\n"
    << "module " << kPathTop << " (" << kPathIn << ", " << kPathOut;
  for (const auto& s : sides) v << ", " << s;
  v << ");\n  input " << kPathIn << ";\n  output " << kPathOut << ";\n";
  for (const auto& s : sides) v << "  input " << s << ";\n";
  for (size_t k = 1; k < chain.size(); ++k) v << "  wire n" << k << ";\n";
  for (size_t k = 0; k < chain.size(); ++k) {
    const ChainStage& s = chain[k];
    const std::string from = k == 0 ? kPathIn : "n" + std::to_string(k);
    const std::string to = k + 1 == chain.size() ? kPathOut : "n" + std::to_string(k + 1);
    v << "  " << s.cell << " " << s.instance << " (." << s.input << "(" << from << ")";
    for (const auto& [pin, value] : s.sides) v << ", ." << pin << "(" << side_port(k, pin) << ")";
    v << ", ." << s.output << "(" << to << "));\n";
  }
  v << "endmodule\n";
  return v.str();
}

namespace {

// One row of a report_checks table: its numbers, the edge (^, v or none) and
// the description.
struct PathRow {
  std::vector<double> numbers;
  char edge = ' ';
  std::string description;
};

PathRow parse_path_row(const std::string& line, const std::string& where) {
  std::istringstream in(line);
  std::vector<std::string> words;
  for (std::string w; in >> w;) words.push_back(w);
  PathRow row;
  size_t i = 0;
  for (double v = 0.0; i < words.size() && parse_any_number(words[i], &v); ++i) row.numbers.push_back(v);
  if (i < words.size() && (words[i] == "^" || words[i] == "v")) row.edge = words[i++][0];
  for (; i < words.size(); ++i) row.description += (row.description.empty() ? "" : " ") + words[i];
  if (row.numbers.empty() || row.description.empty())
    throw CheckError(where, "cannot parse the path row '" + trim(line) + "'");
  return row;
}

// Judges one "tockchar: path rise|fall" section; adds to r.errors and returns
// the data arrival time (NaN when not reported).
double judge_path_section(const std::vector<std::string>& lines, char in_edge,
                          const std::vector<ChainStage>& chain, const std::string& where,
                          std::vector<std::string>* errors) {
  // Algorithm: "No paths found." fails. Otherwise the Startpoint and Endpoint
  // lines must name the ports, and the table (between the dashed line after
  // the "Description" header and the next dashed line) is parsed row by row:
  // the input port row, then for each instance pin row the instance must be
  // the next expected stage's (its input pin row, then its output pin row),
  // and the data arrival time row ends the path.
  const std::string edge_name = in_edge == '^' ? "rising" : "falling";
  const std::string which = " for a " + edge_name + " " + kPathIn;
  const auto fail = [&](const std::string& e) { errors->push_back(e); };
  for (const auto& l : lines)
    if (trim(l) == "No paths found.") {
      fail(std::string("OpenSTA found no path from ") + kPathIn + " to " + kPathOut + which);
      return std::numeric_limits<double>::quiet_NaN();
    }
  bool start_ok = false, end_ok = false;
  size_t header = lines.size();
  for (size_t i = 0; i < lines.size(); ++i) {
    const std::string t = trim(lines[i]);
    if (starts_with(t, "Startpoint:")) start_ok = t == std::string("Startpoint: ") + kPathIn + " (input port)";
    if (starts_with(t, "Endpoint:")) end_ok = t == std::string("Endpoint: ") + kPathOut + " (output port)";
    if (header == lines.size() && t.find("Description") != std::string::npos) header = i;
  }
  if (header + 1 >= lines.size() || trim(lines[header + 1]).find_first_not_of('-') != std::string::npos ||
      trim(lines[header + 1]).empty())
    throw CheckError(where, "no path table" + which);
  if (!start_ok) fail(std::string("the path") + which + " does not start at input port " + kPathIn);
  if (!end_ok) fail(std::string("the path") + which + " does not end at output port " + kPathOut);

  static const std::regex pin_row(R"(^([A-Za-z_][A-Za-z0-9_]*)/([A-Za-z_][A-Za-z0-9_]*) \(([^)]*)\)$)");
  static const std::regex port_row(R"(^([A-Za-z_][A-Za-z0-9_]*) \((in|out)\)$)");
  std::map<std::string, size_t> stage_of;
  for (size_t k = 0; k < chain.size(); ++k) stage_of[chain[k].instance] = k;
  size_t next = 0;          // the next stage expected on the path
  bool at_input = false;    // its input pin row was seen
  char edge = in_edge;      // the edge expected at the next stage's input
  double arrival = std::numeric_limits<double>::quiet_NaN();
  bool has_arrival = false;
  bool ended = false;
  std::smatch m;
  for (size_t i = header + 2; i < lines.size(); ++i) {
    const std::string t = trim(lines[i]);
    if (!t.empty() && t.find_first_not_of('-') == std::string::npos) {
      ended = true;
      break;
    }
    if (t.empty()) throw CheckError(where, "an empty line inside the path table" + which);
    const PathRow row = parse_path_row(t, where);
    if (row.description == "input external delay") continue;
    if (row.description == "data arrival time") {
      if (has_arrival) throw CheckError(where, "two data arrival times" + which);
      arrival = row.numbers.back();
      has_arrival = true;
      continue;
    }
    if (row.numbers.size() < 2) throw CheckError(where, "the path row '" + t + "' has no delay and time");
    if (std::regex_match(row.description, m, port_row)) {
      const bool is_in = m[2] == "in";
      if (is_in && (m[1] != kPathIn || row.edge != in_edge))
        fail("the path" + which + " starts with '" + t + "'");
      if (!is_in && m[1] != kPathOut) fail("the path" + which + " ends at '" + t + "'");
      continue;
    }
    if (!std::regex_match(row.description, m, pin_row))
      throw CheckError(where, "cannot parse the path row '" + t + "'");
    const std::string inst = m[1], pin = m[2], cell = m[3];
    const auto it = stage_of.find(inst);
    if (it == stage_of.end()) {
      fail("the path" + which + " goes through '" + row.description + "', not an instance of the chain");
      continue;
    }
    const size_t k = it->second;
    if (k < next) {
      fail("the path" + which + " comes back to " + inst + " (cell " + cell + ") out of order");
      continue;
    }
    for (; next < k; ++next, at_input = false)
      fail("cell " + chain[next].cell + " (instance " + chain[next].instance + ", " + chain[next].input +
           " -> " + chain[next].output + ") is not on the path" + which);
    const ChainStage& s = chain[k];
    if (cell != s.cell) fail("instance " + inst + " is reported as cell " + cell + ", expected " + s.cell);
    if (!at_input) {  // the stage's input pin row
      if (pin != s.input)
        fail("cell " + s.cell + " (instance " + inst + "): the path" + which + " enters at pin " + pin +
             ", not the chained input " + s.input);
      else if (row.edge != edge)
        fail("cell " + s.cell + " (instance " + inst + "): the path" + which + " reaches " + s.input +
             " with edge " + row.edge + ", expected " + edge);
      edge = row.edge;
      at_input = true;
      continue;
    }
    // The stage's output pin row: its Delay column is the cell's delay.
    const double delay = row.numbers[row.numbers.size() - 2];
    const char expected = s.inverting ? (edge == '^' ? 'v' : '^') : edge;
    if (pin != s.output)
      fail("cell " + s.cell + " (instance " + inst + "): the path" + which + " leaves at pin " + pin +
           ", not the output " + s.output);
    else if (row.edge != expected)
      fail("cell " + s.cell + " (instance " + inst + "): output " + s.output + " has edge " + row.edge +
           " where its function gives " + expected + which);
    if (!std::isfinite(delay))
      fail("cell " + s.cell + " (instance " + inst + "): stage delay " + std::to_string(delay) + which +
           " is not finite");
    edge = row.edge;
    at_input = false;
    ++next;
  }
  if (!ended) throw CheckError(where, "the path table" + which + " is cut short");
  for (; next < chain.size(); ++next, at_input = false)
    fail("cell " + chain[next].cell + " (instance " + chain[next].instance + ", " + chain[next].input +
         " -> " + chain[next].output + ") is not on the path" + which);
  if (!has_arrival)
    throw CheckError(where, "no data arrival time" + which);
  if (!std::isfinite(arrival) || arrival <= 0.0)
    fail("the data arrival time" + which + " is " + std::to_string(arrival) + ", not finite and positive");
  return arrival;
}

}  // namespace

StaPathResult judge_sta_path_log(const std::string& log, int status,
                                 const std::vector<ChainStage>& chain, const std::string& where) {
  // Algorithm: as judge_sta_log for status, Error and Warning lines and the
  // marker; then the edge sections (one per stage: an enabled edge for each
  // input edge, with the output edge the function gives); then the rise and
  // fall sections, each judged by judge_path_section.
  StaPathResult r{false, status, std::numeric_limits<double>::quiet_NaN(),
                  std::numeric_limits<double>::quiet_NaN(), {}, {}, log};
  if (chain.empty()) throw CheckError(where, "an empty chain");
  const auto lines = split_lines(log);
  collect_warnings_and_errors(lines, status, r.warnings, r.errors);
  if (!r.errors.empty()) return r;
  if (!has_line(lines, kStaPathMarker))
    throw CheckError(where, std::string("OpenSTA log has no '") + kStaPathMarker +
                                "' line: the run stopped before the paths were reported");
  for (const auto& w : r.warnings) r.errors.push_back("OpenSTA warning: " + w);

  // The stage sections: "tockchar: edges <instance> <in> <out>", then what
  // report_edges printed for that pin pair under the held side inputs: a
  // header "<in> -> <out> <role>", reason lines "Disabled by ...", and one
  // line an edge "^ -> v <delays>[ disabled]".
  static const std::regex edges_marker(R"(^tockchar: edges (\S+) (\S+) (\S+)$)");
  static const std::regex edges_header(R"(^(\S+) -> (\S+) (\S+)$)");
  static const std::regex edge_line(R"(^([\^v]) -> ([\^v]) (\S+)( disabled)?$)");
  struct StageEdges {
    bool seen = false;
    int edges = 0;
    std::set<std::string> enabled;  // "^v": rising input, falling output
  };
  std::map<std::string, StageEdges> edges;
  std::smatch m;
  for (size_t i = 0; i < lines.size(); ++i) {
    const std::string t = trim(lines[i]);
    if (!starts_with(t, "tockchar: edges")) continue;
    if (!std::regex_match(t, m, edges_marker)) throw CheckError(where, "cannot parse the line '" + t + "'");
    const std::string inst = m[1], from = m[2], to = m[3];
    StageEdges& se = edges[inst];
    if (se.seen) throw CheckError(where, "two edge sections for instance " + inst);
    se.seen = true;
    for (size_t j = i + 1; j < lines.size() && !starts_with(trim(lines[j]), "tockchar:"); ++j) {
      const std::string u = trim(lines[j]);
      if (u.empty() || starts_with(u, "Disabled by")) continue;
      if (std::regex_match(u, m, edge_line)) {
        ++se.edges;
        if (m[4].length() == 0) se.enabled.insert(m[1].str() + m[2].str());
      } else if (!std::regex_match(u, m, edges_header) || m[1] != from || m[2] != to) {
        throw CheckError(where, "cannot parse the report_edges line '" + u + "' of instance " + inst);
      }
    }
  }
  for (const auto& s : chain) {
    const auto it = edges.find(s.instance);
    if (it == edges.end()) throw CheckError(where, "no edge section for instance " + s.instance);
    const std::string arc = s.input + " -> " + s.output;
    if (it->second.edges == 0) {
      r.errors.push_back("cell " + s.cell + " (instance " + s.instance + ") has no timing arc " + arc);
      continue;
    }
    for (const char in : {'^', 'v'}) {
      const char out = s.inverting ? (in == '^' ? 'v' : '^') : in;
      if (!it->second.enabled.count(std::string(1, in) + out))
        r.errors.push_back("cell " + s.cell + " (instance " + s.instance + "): no enabled timing edge " + arc + " " +
                           in + " -> " + out + " under the held side inputs, where its function gives one");
    }
  }

  for (const char in_edge : {'^', 'v'}) {
    const std::string marker = std::string("tockchar: path ") + (in_edge == '^' ? "rise" : "fall");
    size_t at = lines.size();
    for (size_t i = 0; i < lines.size(); ++i)
      if (trim(lines[i]) == marker) {
        if (at != lines.size()) throw CheckError(where, "two '" + marker + "' lines");
        at = i;
      }
    if (at == lines.size()) throw CheckError(where, "OpenSTA log has no '" + marker + "' line");
    size_t end = at + 1;
    while (end < lines.size() && !starts_with(trim(lines[end]), "tockchar:")) ++end;
    const std::vector<std::string> section(lines.begin() + static_cast<std::ptrdiff_t>(at) + 1,
                                           lines.begin() + static_cast<std::ptrdiff_t>(end));
    const double arrival = judge_path_section(section, in_edge, chain, where, &r.errors);
    (in_edge == '^' ? r.arrival_rise : r.arrival_fall) = arrival;
  }
  r.passed = r.errors.empty();
  return r;
}

StaPathResult run_sta_path_gate(const std::string& liberty_path,
                                const std::vector<std::string>& expected_cells,
                                const std::string& run_dir) {
  // Algorithm: read the library's cells and chain those without an ff group
  // (library_flop_cells); pick the input transition and load from the
  // first chained cell; write the netlist; run
  // tcl/sta_path.tcl with the stages and the case values in environment
  // variables; judge the log; then add a failure for each expected cell the
  // library lacks and each library cell not expected.
  const std::string where = "OpenSTA path gate (" + liberty_path + ")";
  if (expected_cells.empty()) throw CheckError(where, "no expected cells");
  const std::string lib_path = absolute_existing_file(liberty_path, where, "Liberty file");
  const std::string script = tcl_script("sta_path.tcl", where);
  const auto cells = library_cells(lib_path);
  // A flop (a cell with an ff group) has no combinational path through it:
  // the chain leaves it out, and the counter gate times it.
  std::set<std::string> flops;
  for (const auto& f : library_flop_cells(lib_path)) flops.insert(f.name);
  std::vector<LibraryCell> chained;
  for (const auto& c : cells)
    if (!flops.count(c.name)) chained.push_back(c);
  if (chained.empty()) throw CheckError(where, "the library has no cell without an ff group to chain");
  const auto chain = chain_stages(chained, where);
  const liberty::Group lib = read_library(lib_path, where);
  const liberty::Group* table = nullptr;
  if (const liberty::Group* c = lib.child("cell", chained.front().name))
    for (const liberty::Group* p : c->children_of("pin"))
      for (const liberty::Group* t : p->children_of("timing"))
        if (!table) table = t->child("cell_rise");
  if (!table) throw CheckError(where, "cell " + chained.front().name + " has no cell_rise table");
  const double slew = middle_index(lib, *table, "index_1", where);
  const double load = middle_index(lib, *table, "index_2", where);

  make_run_dir(run_dir, where);
  const fs::path verilog = fs::absolute(fs::path(run_dir) / "tockchar_path.v");
  write_text(verilog, sta_path_netlist(chain), where);
  std::string stages, cases;
  for (size_t k = 0; k < chain.size(); ++k) {
    stages += (k ? " " : "") + chain[k].instance + " " + chain[k].input + " " + chain[k].output;
    for (const auto& [pin, value] : chain[k].sides)
      cases += (cases.empty() ? "" : " ") + side_port(k, pin) + " " + (value ? "1" : "0");
  }
  const std::map<std::string, std::string> env = {
      {"TOCKCHAR_LIBERTY", lib_path},       {"TOCKCHAR_VERILOG", verilog.string()},
      {"TOCKCHAR_TOP", kPathTop},           {"TOCKCHAR_IN_PORT", kPathIn},
      {"TOCKCHAR_OUT_PORT", kPathOut},      {"TOCKCHAR_STAGES", stages},
      {"TOCKCHAR_CASES", cases},            {"TOCKCHAR_INPUT_SLEW", number_text(slew)},
      {"TOCKCHAR_LOAD", number_text(load)},
  };
  const auto result = run_sta(script, run_dir, env, "sta_path.log", where);
  StaPathResult r = judge_sta_path_log(result.output, result.status(), chain, where);
  std::set<std::string> in_library;
  for (const auto& c : cells) in_library.insert(c.name);
  const std::set<std::string> expected(expected_cells.begin(), expected_cells.end());
  for (const auto& e : expected)
    if (!in_library.count(e)) r.errors.push_back("cell " + e + " is not in the library");
  for (const auto& c : in_library)
    if (!expected.count(c)) r.errors.push_back("cell " + c + " of the library is not an expected cell");
  r.passed = r.passed && r.errors.empty();
  return r;
}

// ---- the counter gate ----

namespace {

// The shortest text (6 to 17 significant digits) that reads back as `v`, so
// that the SDC says 0.15, not 0.14999999999999999.
std::string sdc_number(double v) {
  for (int digits = 6;; ++digits) {
    std::ostringstream s;
    s.imbue(std::locale::classic());
    s.precision(digits);
    s << v;
    if (digits >= 17 || std::stod(s.str()) == v) return s.str();
  }
}

// Within half a unit of the 6th decimal OpenSTA prints, plus its single
// precision (1e-6 relative).
bool same_at_six_decimals(double shown, double wanted) {
  return std::fabs(shown - wanted) <= 5e-7 + 1e-6 * std::fabs(wanted);
}

// The lines after the marker line `marker` up to the next "tockchar:" line.
// Throws when the marker is missing or appears twice.
std::vector<std::string> counter_section(const std::vector<std::string>& lines, const std::string& marker,
                                         const std::string& where) {
  size_t at = lines.size();
  for (size_t i = 0; i < lines.size(); ++i)
    if (trim(lines[i]) == marker) {
      if (at != lines.size()) throw CheckError(where, "two '" + marker + "' lines");
      at = i;
    }
  if (at == lines.size()) throw CheckError(where, "OpenSTA log has no '" + marker + "' line");
  std::vector<std::string> out;
  for (size_t i = at + 1; i < lines.size() && !starts_with(trim(lines[i]), "tockchar:"); ++i) out.push_back(lines[i]);
  return out;
}

// A report_checks section, its table rows parsed. `reported` is false for
// "No paths found.".
struct CheckReport {
  bool reported = false;
  std::string startpoint, endpoint, path_type;
  std::vector<PathRow> rows;  // every row of the table, in order
};

CheckReport parse_check_report(const std::vector<std::string>& lines, const std::string& what,
                               const std::string& where) {
  // Algorithm: "No paths found." alone is an unreported path. Otherwise the
  // Startpoint, Endpoint and Path Type lines, the header line holding
  // "Description" followed by a dashed line, and after it every line that is
  // neither blank nor dashed is a row (parse_path_row); the report must end
  // with a slack row.
  CheckReport r;
  for (const auto& l : lines)
    if (trim(l) == "No paths found.") return r;
  size_t header = lines.size();
  for (size_t i = 0; i < lines.size(); ++i) {
    const std::string t = trim(lines[i]);
    if (starts_with(t, "Startpoint: ")) r.startpoint = t.substr(12);
    else if (starts_with(t, "Endpoint: ")) r.endpoint = t.substr(10);
    else if (starts_with(t, "Path Type: ")) r.path_type = t.substr(11);
    else if (t.find("Description") != std::string::npos) {
      header = i;
      break;
    }
  }
  if (r.startpoint.empty() || r.endpoint.empty() || r.path_type.empty())
    throw CheckError(where, "the " + what + " report has no Startpoint, Endpoint or Path Type line");
  if (header + 1 >= lines.size() || trim(lines[header + 1]).empty() ||
      trim(lines[header + 1]).find_first_not_of('-') != std::string::npos)
    throw CheckError(where, "the " + what + " report has no path table");
  for (size_t i = header + 2; i < lines.size(); ++i) {
    const std::string t = trim(lines[i]);
    if (t.empty() || t.find_first_not_of('-') == std::string::npos) continue;
    r.rows.push_back(parse_path_row(t, where));
  }
  if (r.rows.empty() || r.rows.back().description.rfind("slack (", 0) != 0)
    throw CheckError(where, "the " + what + " report is cut short (no slack row)");
  r.reported = true;
  return r;
}

// The value of the column `k` from the right of a row (0: Time, 1: Delay,
// 2: Slew) when the row has that many numbers.
bool column_from_right(const PathRow& row, size_t k, double* value) {
  if (row.numbers.size() <= k) return false;
  *value = row.numbers[row.numbers.size() - 1 - k];
  return true;
}

// Judges one setup or hold report; adds to errors.
StaCheckPath judge_check_report(const std::vector<std::string>& lines, bool setup,
                                const std::vector<FlopCell>& flops, const std::string& where,
                                std::vector<std::string>* errors, CheckReport* report) {
  const std::string what = setup ? "setup" : "hold";
  StaCheckPath p;
  p.arrival = std::numeric_limits<double>::quiet_NaN();
  p.slack = std::numeric_limits<double>::quiet_NaN();
  *report = parse_check_report(lines, what, where);
  if (!report->reported) {
    errors->push_back("OpenSTA found no " + what + " path to a register data pin");
    return p;
  }
  p.found = true;
  p.startpoint = report->startpoint;
  const std::string type = setup ? "max" : "min";
  if (report->path_type != type)
    errors->push_back("the " + what + " report's Path Type is '" + report->path_type + "', not " + type);
  static const std::regex pin_row(R"(^(\S+)/([^/\s]+) \(([^)\s]+)\)$)");
  bool arrival_seen = false, library_check = false;
  std::smatch m;
  for (const auto& row : report->rows) {
    if (row.description == "data arrival time" && !arrival_seen) {
      arrival_seen = true;
      p.arrival = row.numbers.back();
      continue;
    }
    if (!arrival_seen && std::regex_match(row.description, m, pin_row)) {
      p.end_instance = m[1];
      p.end_pin = m[2];
      p.end_cell = m[3];
    }
    if (row.description == (setup ? "library setup time" : "library hold time")) library_check = true;
    if (row.description == "slack (MET)" || row.description == "slack (VIOLATED)") {
      p.slack = row.numbers.back();
      p.met = row.description == "slack (MET)";
    }
  }
  if (!arrival_seen) throw CheckError(where, "the " + what + " report has no data arrival time");
  if (std::isnan(p.slack)) throw CheckError(where, "the " + what + " report has no 'slack (MET)' or '(VIOLATED)' row");
  const FlopCell* flop = nullptr;
  for (const auto& f : flops)
    if (f.name == p.end_cell) flop = &f;
  if (!flop)
    errors->push_back("the " + what + " path ends at " + p.end_instance + "/" + p.end_pin + " (" + p.end_cell +
                      "), not at a pin of a flop cell");
  else if (p.end_pin != flop->next_state)
    errors->push_back("the " + what + " path ends at " + p.end_instance + "/" + p.end_pin + " of flop cell " +
                      flop->name + ", not at its data pin " + flop->next_state);
  if (!library_check)
    errors->push_back(std::string("the ") + what + " path has no '" + (setup ? "library setup time" : "library hold time") +
                      "' row: OpenSTA found no " + what + " check in the library");
  if (!p.met)
    errors->push_back("the " + what + " path is VIOLATED: slack " + number_text(p.slack));
  if (!std::isfinite(p.arrival) || !std::isfinite(p.slack))
    errors->push_back("the " + what + " path's arrival or slack is not finite");
  return p;
}

}  // namespace

std::vector<FlopCell> library_flop_cells(const std::string& liberty_path) {
  // Algorithm: parse the file; every cell group with an ff child gives one
  // FlopCell; its names come from the ff group's two arguments, its pins from
  // clocked_on and next_state, each of which must name one input pin.
  const std::string where = "library flop cells (" + liberty_path + ")";
  const std::string path = absolute_existing_file(liberty_path, where, "Liberty file");
  const liberty::Group lib = read_library(path, where);
  std::vector<FlopCell> out;
  for (const liberty::Group* c : lib.children_of("cell")) {
    const liberty::Group* ff = c->child("ff");
    if (!ff) continue;
    FlopCell f;
    f.name = c->args.empty() ? "" : c->args.front();
    if (ff->args.size() != 2) throw CheckError(where, "cell " + f.name + ": the ff group needs two names");
    f.state = ff->args[0];
    f.state_n = ff->args[1];
    f.clocked_on = ff->simple("clocked_on").value_or("");
    f.next_state = ff->simple("next_state").value_or("");
    for (std::string* pin : {&f.clocked_on, &f.next_state}) {
      *pin = trim(*pin);
      bool input = false;
      for (const liberty::Group* p : c->children_of("pin"))
        if (!p->args.empty() && p->args.front() == *pin && p->simple("direction") == std::string("input")) input = true;
      if (pin->empty() || !simple_identifier(*pin) || !input)
        throw CheckError(where, "cell " + f.name + ": the ff group's " +
                                    (pin == &f.clocked_on ? "clocked_on" : "next_state") + " '" + *pin +
                                    "' is not an input pin of the cell");
    }
    out.push_back(f);
  }
  return out;
}

std::string counter_sdc_text(const CounterSdc& sdc) {
  std::ostringstream s;
  s << "# Written by tockchar run_sta_counter_gate (values in ns and pF).\n"
    << "create_clock -name " << sdc.clock_port << " -period " << sdc_number(sdc.period) << " [get_ports "
    << sdc.clock_port << "]\n"
    << "set_clock_transition " << sdc_number(sdc.clock_transition) << " [get_clocks " << sdc.clock_port << "]\n"
    << "set_input_delay " << sdc_number(sdc.input_delay) << " -clock " << sdc.clock_port
    << " [all_inputs -no_clocks]\n"
    << "set_input_transition " << sdc_number(sdc.input_transition) << " [all_inputs -no_clocks]\n"
    << "set_output_delay " << sdc_number(sdc.output_delay) << " -clock " << sdc.clock_port << " [all_outputs]\n"
    << "set_load " << sdc_number(sdc.output_load) << " [all_outputs]\n";
  return s.str();
}

StaCounterResult judge_sta_counter_log(const std::string& log, int status, const std::vector<FlopCell>& flops,
                                       const CounterSdc& sdc, const std::vector<std::string>& data_inputs,
                                       const std::string& where) {
  // Algorithm: as judge_sta_log for status, Error and Warning lines and the
  // marker; then each section in turn (units, clocks and the period line,
  // setup, hold, one input section a data input, output), each compared with
  // the SDC's values as the header states.
  const double nan = std::numeric_limits<double>::quiet_NaN();
  StaCounterResult r{false, status, nan, nan, nan, nan, {}, {}, nan, {}, {}, {}, {}, log};
  const auto lines = split_lines(log);
  collect_warnings_and_errors(lines, status, r.warnings, r.errors);
  if (flops.empty())
    r.errors.push_back("the library has no flop cell (no cell with an ff group): the counter gate needs one");
  if (!r.errors.empty()) return r;
  if (!has_line(lines, kStaCounterMarker))
    throw CheckError(where, std::string("OpenSTA log has no '") + kStaCounterMarker +
                                "' line: the run stopped before the counter was timed");
  for (const auto& w : r.warnings) r.errors.push_back("OpenSTA warning: " + w);
  const auto fail = [&](const std::string& e) { r.errors.push_back(e); };

  // Units.
  {
    const auto units = counter_section(lines, "tockchar: units", where);
    bool ns = false, pf = false;
    for (const auto& l : units) {
      ns = ns || trim(l) == "time 1ns";
      pf = pf || trim(l) == "capacitance 1pF";
    }
    if (!ns || !pf) fail("OpenSTA's units are not 1ns and 1pF, the units of the SDC's values");
  }
  // Clocks: the table row, then the period line.
  {
    const auto clocks = counter_section(lines, "tockchar: clocks", where);
    for (const auto& l : clocks) {
      std::istringstream in(l);
      std::vector<std::string> w;
      for (std::string t; in >> t;) w.push_back(t);
      if (w.empty() || w[0] != sdc.clock_port) continue;
      if (w.size() < 2) throw CheckError(where, "cannot parse the clock row '" + trim(l) + "'");
      if (!std::isnan(r.period_table)) throw CheckError(where, "two rows for clock " + sdc.clock_port);
      r.period_table = parse_number(w[1], where, "the clock period");
    }
    if (std::isnan(r.period_table))
      throw CheckError(where, "report_clock_properties shows no clock " + sdc.clock_port);
    if (!(std::fabs(r.period_table - sdc.period) <= 0.005 + 1e-6 * std::fabs(sdc.period)))
      fail("report_clock_properties gives clock " + sdc.clock_port + " the period " + number_text(r.period_table) +
           ", the SDC " + number_text(sdc.period));
    static const std::regex period_line(R"(^tockchar: period (\S+) (\S+)$)");
    std::smatch m;
    for (const auto& l : lines) {
      const std::string t = trim(l);
      if (!starts_with(t, "tockchar: period")) continue;
      if (!std::regex_match(t, m, period_line)) throw CheckError(where, "cannot parse the line '" + t + "'");
      if (!std::isnan(r.period)) throw CheckError(where, "two period lines");
      if (m[1] != sdc.clock_port) fail("the period line names clock " + m[1].str() + ", not " + sdc.clock_port);
      r.period = parse_number(m[2], where, "the clock period");
    }
    if (std::isnan(r.period)) throw CheckError(where, "OpenSTA log has no 'tockchar: period' line");
    if (!same_at_six_decimals(r.period, sdc.period))
      fail("OpenSTA gives clock " + sdc.clock_port + " the period " + number_text(r.period) + ", the SDC " +
           number_text(sdc.period));
  }
  // Setup and hold.
  const std::string clock_row = "clock " + sdc.clock_port + " (rise edge)";
  {
    CheckReport report;
    r.setup = judge_check_report(counter_section(lines, "tockchar: setup", where), true, flops, where, &r.errors,
                                 &report);
    if (report.reported) {
      // The launch clock row comes first, the capture clock row after the
      // data arrival time.
      bool after_arrival = false;
      for (const auto& row : report.rows) {
        if (row.description == "data arrival time") after_arrival = true;
        if (row.description != clock_row) continue;
        double v = 0;
        if (!after_arrival && std::isnan(r.clock_transition) && column_from_right(row, 2, &v)) r.clock_transition = v;
        if (after_arrival && std::isnan(r.capture_edge)) r.capture_edge = row.numbers.back();
      }
      if (std::isnan(r.capture_edge) || !same_at_six_decimals(r.capture_edge, sdc.period))
        fail("the setup path's capture edge of clock " + sdc.clock_port + " is at " + number_text(r.capture_edge) +
             ", not the SDC's period " + number_text(sdc.period));
      if (std::isnan(r.clock_transition) || !same_at_six_decimals(r.clock_transition, sdc.clock_transition))
        fail("the setup path's clock slew is " + number_text(r.clock_transition) + ", not the SDC's clock transition " +
             number_text(sdc.clock_transition));
    }
    r.hold = judge_check_report(counter_section(lines, "tockchar: hold", where), false, flops, where, &r.errors,
                                &report);
  }
  // One input section per data input, no other.
  {
    std::set<std::string> expected(data_inputs.begin(), data_inputs.end());
    if (expected.empty()) throw CheckError(where, "no data input to check");
    for (const auto& l : lines) {
      const std::string t = trim(l);
      if (starts_with(t, "tockchar: input ") && !expected.count(t.substr(16)))
        fail("OpenSTA reports input " + t.substr(16) + ", which is not a data input of the netlist");
    }
    for (const auto& port : data_inputs) {
      const auto section = counter_section(lines, "tockchar: input " + port, where);
      const CheckReport report = parse_check_report(section, "input " + port, where);
      if (!report.reported) {
        fail("OpenSTA found no path from input " + port);
        continue;
      }
      if (!starts_with(report.startpoint, port + " (input port"))
        fail("the path from input " + port + " starts at " + report.startpoint);
      double delay = std::numeric_limits<double>::quiet_NaN(), slew = delay;
      for (const auto& row : report.rows) {
        double v = 0;
        if (row.description == "input external delay" && std::isnan(delay) && column_from_right(row, 1, &v)) delay = v;
        if (row.description == port + " (in)" && std::isnan(slew) && column_from_right(row, 2, &v)) slew = v;
      }
      r.input_delays[port] = delay;
      r.input_transitions[port] = slew;
      if (std::isnan(delay) || !same_at_six_decimals(delay, sdc.input_delay))
        fail("input " + port + ": OpenSTA's input external delay is " + number_text(delay) + ", the SDC's " +
             number_text(sdc.input_delay));
      if (std::isnan(slew) || !same_at_six_decimals(slew, sdc.input_transition))
        fail("input " + port + ": OpenSTA's input slew is " + number_text(slew) + ", the SDC's transition " +
             number_text(sdc.input_transition));
    }
  }
  // Output.
  {
    const CheckReport report = parse_check_report(counter_section(lines, "tockchar: output", where), "output", where);
    if (!report.reported) {
      fail("OpenSTA found no path to an output port");
    } else {
      for (const auto& row : report.rows) {
        double v = 0;
        if (row.description == "output external delay" && std::isnan(r.output_delay) && column_from_right(row, 1, &v))
          r.output_delay = -v;
      }
      if (std::isnan(r.output_delay) || !same_at_six_decimals(r.output_delay, sdc.output_delay))
        fail("OpenSTA's output external delay is " + number_text(r.output_delay) + ", the SDC's " +
             number_text(sdc.output_delay));
    }
  }
  r.passed = r.errors.empty();
  return r;
}

std::vector<std::string> netlist_input_ports(const std::string& verilog, const std::string& top,
                                             const std::string& where) {
  // Algorithm: from the line "module TOP(" (or "module TOP (") to
  // "endmodule", every "input [msb:lsb] a, b;" declaration gives its names,
  // each bus expanded from msb to lsb.
  static const std::regex decl(R"(^\s*input\s+(?:wire\s+)?(?:\[\s*(-?\d+)\s*:\s*(-?\d+)\s*\]\s*)?([^;]+);\s*$)");
  std::vector<std::string> ports;
  bool inside = false, found = false;
  for (const auto& l : split_lines(verilog)) {
    const std::string s = trim(l);
    if (!inside) {
      inside = starts_with(s, "module " + top + "(") || starts_with(s, "module " + top + " (") ||
               s == "module " + top + ";";
      found = found || inside;
      continue;
    }
    if (s == "endmodule") break;
    if (!starts_with(s, "input ") && !starts_with(s, "input\t")) continue;
    std::smatch m;
    if (!std::regex_match(l, m, decl)) throw CheckError(where, "cannot parse the declaration '" + s + "'");
    std::istringstream names(m[3].str());
    for (std::string n; std::getline(names, n, ',');) {
      n = trim(n);
      if (!simple_identifier(n)) throw CheckError(where, "input '" + n + "' is not a simple identifier");
      if (m[1].length() == 0) {
        ports.push_back(n);
        continue;
      }
      const int msb = std::stoi(m[1]), lsb = std::stoi(m[2]);
      for (int i = msb;; i += msb >= lsb ? -1 : 1) {
        ports.push_back(n + "[" + std::to_string(i) + "]");
        if (i == lsb) break;
      }
    }
  }
  if (!found) throw CheckError(where, "the netlist has no module " + top);
  return ports;
}

StaCounterResult run_sta_counter_gate(const std::string& liberty_path, const std::string& netlist_path,
                                      const std::string& top, const CounterSdc& sdc, const std::string& run_dir) {
  // Algorithm: read the flop cells (none: fail without running sta); read
  // the netlist's inputs, which must hold the clock port; write the SDC; run
  // tcl/sta_counter.tcl; judge the log against the non-clock inputs.
  const std::string where = "OpenSTA counter gate (" + liberty_path + ", " + netlist_path + ")";
  if (!simple_identifier(top)) throw CheckError(where, "top module name '" + top + "' is not a simple identifier");
  if (!simple_identifier(sdc.clock_port))
    throw CheckError(where, "clock port '" + sdc.clock_port + "' is not a simple identifier");
  const std::string lib = absolute_existing_file(liberty_path, where, "Liberty file");
  const std::string netlist = absolute_existing_file(netlist_path, where, "mapped netlist");
  const std::string script = tcl_script("sta_counter.tcl", where);
  const auto flops = library_flop_cells(lib);
  const double nan = std::numeric_limits<double>::quiet_NaN();
  if (flops.empty())
    return StaCounterResult{false, 0, nan, nan, nan, nan, {}, {}, nan, {}, {}, {},
                            {"the library has no flop cell (no cell with an ff group): the counter gate needs one"},
                            ""};
  std::ifstream in(netlist, std::ios::binary);
  std::ostringstream text;
  text << in.rdbuf();
  const auto inputs = netlist_input_ports(text.str(), top, where);
  std::vector<std::string> data_inputs;
  bool clock = false;
  for (const auto& p : inputs) {
    if (p == sdc.clock_port) clock = true;
    else data_inputs.push_back(p);
  }
  if (!clock) throw CheckError(where, "module " + top + " has no input " + sdc.clock_port + " for the clock");
  make_run_dir(run_dir, where);
  const fs::path sdc_path = fs::absolute(fs::path(run_dir) / "counter.sdc");
  write_text(sdc_path, counter_sdc_text(sdc), where);
  const std::map<std::string, std::string> env = {
      {"TOCKCHAR_LIBERTY", lib}, {"TOCKCHAR_VERILOG", netlist},          {"TOCKCHAR_TOP", top},
      {"TOCKCHAR_SDC", sdc_path.string()}, {"TOCKCHAR_CLOCK", sdc.clock_port},
  };
  const auto result = run_sta(script, run_dir, env, "sta_counter.log", where);
  return judge_sta_counter_log(result.output, result.status(), flops, sdc, data_inputs, where);
}

}  // namespace tockchar::check
