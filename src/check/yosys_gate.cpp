#include "check/yosys_gate.h"

#include <stdlib.h>

#include <algorithm>
#include <charconv>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <limits>
#include <locale>
#include <regex>
#include <set>
#include <sstream>
#include <system_error>

#include "liberty/function.h"
#include "run/process.h"

namespace tockchar::check {

namespace {

namespace fs = std::filesystem;

// The scaffold cells added to ABC's copy of the library. ABC's read_lib needs
// at least 3 cell classes and, to derive a gate delay, at least 3 load points
// in a table (it uses the first and the second-to-last; with 2 points it
// divides by zero and asserts). A buffer, an inverter and a NAND2 make any
// one-class library a 3-class one (an inverter's; and a NAND2's, which ABC
// cannot map onto without an inverter: "Mapping has failed", measured on a
// one-nand2 library with the buffer and NAND2 scaffold alone). Their area (1e6) and delay (1000 time
// units and up) are so large in any unit set that the mapper takes a library
// cell whenever one can do the job; when none can, the design uses a scaffold
// cell and the gate's `select -assert-none` fails the run.
const char* const kScaffoldCells = R"LIB(
  /* tockchar Yosys gate scaffold: ABC-only cells, never in a written library. */
  lu_table_template (tockchar_scaffold_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5, 1.0");
    index_2 ("0.01, 0.05, 0.1");
  }
  cell (tockchar_scaffold_buf) {
    area : 1000000;
    pin (A) { direction : input; capacitance : 0.01; }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (tockchar_scaffold_3x3) { values ("1000, 2000, 3000", "2000, 3000, 4000", "3000, 4000, 5000"); }
        cell_fall (tockchar_scaffold_3x3) { values ("1000, 2000, 3000", "2000, 3000, 4000", "3000, 4000, 5000"); }
        rise_transition (tockchar_scaffold_3x3) { values ("1000, 2000, 3000", "2000, 3000, 4000", "3000, 4000, 5000"); }
        fall_transition (tockchar_scaffold_3x3) { values ("1000, 2000, 3000", "2000, 3000, 4000", "3000, 4000, 5000"); }
      }
    }
  }
  cell (tockchar_scaffold_inv) {
    area : 1000000;
    pin (A) { direction : input; capacitance : 0.01; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (tockchar_scaffold_3x3) { values ("1000, 2000, 3000", "2000, 3000, 4000", "3000, 4000, 5000"); }
        cell_fall (tockchar_scaffold_3x3) { values ("1000, 2000, 3000", "2000, 3000, 4000", "3000, 4000, 5000"); }
        rise_transition (tockchar_scaffold_3x3) { values ("1000, 2000, 3000", "2000, 3000, 4000", "3000, 4000, 5000"); }
        fall_transition (tockchar_scaffold_3x3) { values ("1000, 2000, 3000", "2000, 3000, 4000", "3000, 4000, 5000"); }
      }
    }
  }
  cell (tockchar_scaffold_nand2) {
    area : 1000000;
    pin (A) { direction : input; capacitance : 0.01; }
    pin (B) { direction : input; capacitance : 0.01; }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (tockchar_scaffold_3x3) { values ("1000, 2000, 3000", "2000, 3000, 4000", "3000, 4000, 5000"); }
        cell_fall (tockchar_scaffold_3x3) { values ("1000, 2000, 3000", "2000, 3000, 4000", "3000, 4000, 5000"); }
        rise_transition (tockchar_scaffold_3x3) { values ("1000, 2000, 3000", "2000, 3000, 4000", "3000, 4000, 5000"); }
        fall_transition (tockchar_scaffold_3x3) { values ("1000, 2000, 3000", "2000, 3000, 4000", "3000, 4000, 5000"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (tockchar_scaffold_3x3) { values ("1000, 2000, 3000", "2000, 3000, 4000", "3000, 4000, 5000"); }
        cell_fall (tockchar_scaffold_3x3) { values ("1000, 2000, 3000", "2000, 3000, 4000", "3000, 4000, 5000"); }
        rise_transition (tockchar_scaffold_3x3) { values ("1000, 2000, 3000", "2000, 3000, 4000", "3000, 4000, 5000"); }
        fall_transition (tockchar_scaffold_3x3) { values ("1000, 2000, 3000", "2000, 3000, 4000", "3000, 4000, 5000"); }
      }
    }
  }
)LIB";

const char* const kAbcScript = "+strash;dch,-f;map,-M,1;topo;";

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

std::string status_text(int status) {
  if (status > 128) {
    std::string s = "yosys ended by signal " + std::to_string(status - 128) + " (status " +
                    std::to_string(status) + ")";
    if (status == 139) s += ": a crash (segmentation fault)";
    if (status == 134) s += ": an abort (failed assertion)";
    return s;
  }
  return "yosys exited with status " + std::to_string(status);
}

double parse_number(const std::string& text, const std::string& where, const std::string& what) {
  const std::string t = trim(text);
  double value = 0.0;
  const char* last = t.data() + t.size();
  const auto [ptr, ec] = std::from_chars(t.data(), last, value);
  if (t.empty() || ec != std::errc() || ptr != last || !std::isfinite(value))
    throw CheckError(where, "cannot parse " + what + " from '" + t + "'");
  return value;
}

std::string absolute_existing_file(const std::string& path, const std::string& where,
                                   const std::string& what) {
  std::error_code ec;
  if (path.empty() || !fs::is_regular_file(path, ec))
    throw CheckError(where, what + " '" + path + "' is not a readable file");
  return fs::absolute(path).lexically_normal().string();
}

std::string read_text(const fs::path& path, const std::string& where) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw CheckError(where, "cannot read " + path.string());
  std::ostringstream s;
  s << in.rdbuf();
  if (in.bad()) throw CheckError(where, "cannot read " + path.string());
  return s.str();
}

void write_text(const fs::path& path, const std::string& text, const std::string& where) {
  std::ofstream out(path, std::ios::binary);
  out << text;
  out.close();
  if (!out) throw CheckError(where, "cannot write " + path.string());
}

// A path goes into the Yosys script in double quotes; refuse the characters
// that would end or break that quoting rather than guess at escapes.
std::string script_path(const std::string& path, const std::string& where) {
  if (path.find_first_of("\"'\\;#\n\r") != std::string::npos)
    throw CheckError(where, "path '" + path + "' has a character the Yosys script cannot quote");
  return "\"" + path + "\"";
}

// A fresh TMPDIR under /tmp for one Yosys run, removed when this goes out of
// scope. Short on purpose: Yosys's abc hangs when TMPDIR is long.
class ScratchDir {
 public:
  explicit ScratchDir(const std::string& where) {
    std::string templ = "/tmp/tcy.XXXXXX";
    if (::mkdtemp(templ.data()) == nullptr)
      throw CheckError(where, "cannot create a TMPDIR for yosys under /tmp");
    path_ = templ;
  }
  ~ScratchDir() {
    std::error_code ec;
    fs::remove_all(path_, ec);
  }
  ScratchDir(const ScratchDir&) = delete;
  ScratchDir& operator=(const ScratchDir&) = delete;
  const std::string& path() const { return path_; }

 private:
  std::string path_;
};


// Runs `yosys -s NAME.ys` in dir with a fresh short TMPDIR and TERM=xterm,
// and saves what it printed as dir/NAME.log.
run::ProcessResult run_yosys_script(const fs::path& dir, const std::string& name,
                                    const std::string& where) {
  ScratchDir tmp(where);
  run::ProcessSpec spec;
  spec.argv = {"yosys", "-s", name + ".ys"};
  spec.cwd = dir.string();
  spec.env = {{"TMPDIR", tmp.path()}, {"TERM", "xterm"}};
  run::ProcessResult result;
  try {
    result = run::run_process(spec);
  } catch (const run::ProcessError& e) {
    throw CheckError(where, std::string("cannot run Yosys: ") + e.what());
  }
  write_text(dir / (name + ".log"), result.output, where);
  return result;
}

}  // namespace

std::string add_abc_scaffold_cells(const std::string& text, const std::string& where) {
  // Algorithm: refuse a library that already names a tockchar_scaffold_ cell.
  // Then scan the text keeping track of /* */ and // comments, "..." strings
  // (with backslash escapes) and the brace depth; the first '}' that brings
  // the depth back to 0 closes the library group, and the scaffold cells go
  // just before it. No such brace: return the text unchanged.
  if (text.find("tockchar_scaffold_") != std::string::npos)
    throw CheckError(where, "the library already uses the name prefix tockchar_scaffold_, "
                            "reserved for the Yosys gate's scaffold cells");
  int depth = 0;
  bool opened = false;
  for (size_t i = 0; i < text.size(); ++i) {
    const char c = text[i];
    const char next = i + 1 < text.size() ? text[i + 1] : '\0';
    if (c == '/' && next == '*') {
      const auto end = text.find("*/", i + 2);
      if (end == std::string::npos) return text;
      i = end + 1;
    } else if (c == '/' && next == '/') {
      const auto end = text.find('\n', i + 2);
      if (end == std::string::npos) return text;
      i = end;
    } else if (c == '"') {
      size_t j = i + 1;
      while (j < text.size() && text[j] != '"') j += (text[j] == '\\') ? 2 : 1;
      if (j >= text.size()) return text;
      i = j;
    } else if (c == '{') {
      ++depth;
      opened = true;
    } else if (c == '}') {
      --depth;
      if (depth < 0) return text;
      if (depth == 0 && opened) return text.substr(0, i) + kScaffoldCells + text.substr(i);
    }
  }
  return text;
}

YosysResult judge_yosys_log(const std::string& log, int status, const std::string& where) {
  // Algorithm: every line containing ERROR is an error, and so is a non-zero
  // status; either fails the run (area NaN: not measured). A clean run must
  // show its area: the "Chip area for top module" line when Yosys prints one
  // (a hierarchy), else the single "Chip area for module" line. None, more
  // than one candidate, or a number that does not parse throws CheckError.
  YosysResult r{false, status, std::numeric_limits<double>::quiet_NaN(), {}, log};
  const auto lines = split_lines(log);
  for (const auto& l : lines) {
    if (l.find("ERROR") == std::string::npos) continue;
    std::string e = trim(l);
    if (e.find("tockchar_scaffold_") != std::string::npos)
      e += " (the design needs a function the library's cells cannot build)";
    r.errors.push_back(e);
  }
  if (status != 0) r.errors.push_back(status_text(status));
  if (!r.errors.empty()) return r;

  static const std::regex area_line(R"(Chip area for (top module|module) '([^']*)': (\S+)\s*$)");
  std::vector<std::string> top_values;
  std::vector<std::string> module_values;
  std::smatch m;
  for (const auto& l : lines) {
    if (!std::regex_search(l, m, area_line)) continue;
    (m[1] == "top module" ? top_values : module_values).push_back(m[3]);
  }
  const auto& chosen = top_values.empty() ? module_values : top_values;
  if (chosen.empty())
    throw CheckError(where, "Yosys log has no 'Chip area' line: stat -liberty did not report");
  if (chosen.size() > 1)
    throw CheckError(where, "Yosys log has " + std::to_string(chosen.size()) +
                                " 'Chip area' lines and no single top module to choose");
  r.area = parse_number(chosen.front(), where, "the chip area");
  r.passed = true;
  return r;
}

YosysResult run_yosys_gate(const std::string& liberty_path, const std::string& verilog_path,
                           const std::string& top, const std::string& run_dir) {
  // Algorithm: resolve the inputs to absolute paths (yosys runs in run_dir),
  // write ABC's copy of the library with the scaffold cells and the script,
  // run yosys with a fresh short TMPDIR, save the log and judge it.
  const std::string where = "Yosys gate (" + liberty_path + ", " + verilog_path + ", top " + top + ")";
  static const std::regex simple_name("[A-Za-z_][A-Za-z0-9_$]*");
  if (!std::regex_match(top, simple_name))
    throw CheckError(where, "top module name '" + top + "' is not a simple identifier");
  const std::string lib = absolute_existing_file(liberty_path, where, "Liberty file");
  const std::string verilog = absolute_existing_file(verilog_path, where, "Verilog file");
  if (run_dir.empty()) throw CheckError(where, "empty run folder");
  std::error_code ec;
  fs::create_directories(run_dir, ec);
  if (ec || !fs::is_directory(run_dir))
    throw CheckError(where, "cannot create run folder " + run_dir + ": " + ec.message());
  const fs::path dir = fs::absolute(run_dir);

  const fs::path abc_lib = dir / "abc_liberty.lib";
  write_text(abc_lib, add_abc_scaffold_cells(read_text(lib, where), where), where);

  std::ostringstream script;
  script << "# Written by tockchar run_yosys_gate.\n"
         << "read_liberty -lib " << script_path(lib, where) << "\n"
         << "read_verilog " << script_path(verilog, where) << "\n"
         << "synth -top " << top << "\n"
         << "abc -liberty " << script_path(abc_lib.string(), where) << " -script \"" << kAbcScript
         << "\"\n"
         << "select -assert-none t:tockchar_scaffold_*\n"
         << "stat -liberty " << script_path(lib, where) << "\n";
  write_text(dir / "yosys_gate.ys", script.str(), where);

  const auto result = run_yosys_script(dir, "yosys_gate", where);
  return judge_yosys_log(result.output, result.status(), where);
}

// ---- the design gate ----

namespace {

const char* const kDesignTop = "tockchar_design";
const char* const kDrivenPort = "tockchar_driven";

// A port of the mapped module as Yosys's write_verilog declares it.
struct Port {
  std::string direction;  // input or output
  std::string range;      // "[3:0]" or empty
  std::string lsb;        // the right index of the range, or empty
  std::string name;
};

// The input and output declarations of module `top` in Yosys-written
// Verilog, in their order. Throws CheckError when the module is missing, a
// port is inout or escaped, or there is no output.
std::vector<Port> module_ports(const std::string& verilog, const std::string& top,
                               const std::string& where) {
  static const std::regex decl(
      R"(^\s*(input|output|inout)\s+(?:(\[\s*(-?\d+)\s*:\s*(-?\d+)\s*\])\s+)?(\S+)\s*;\s*$)");
  std::vector<Port> ports;
  bool inside = false;
  for (const auto& l : split_lines(verilog)) {
    const std::string s = trim(l);
    if (!inside) {
      inside = s.rfind("module " + top + "(", 0) == 0 || s.rfind("module " + top + " (", 0) == 0 ||
               s == "module " + top + ";";
      continue;
    }
    if (s == "endmodule") break;
    std::smatch m;
    if (!std::regex_match(l, m, decl)) continue;
    const std::string name = m[5];
    static const std::regex simple("[A-Za-z_][A-Za-z0-9_]*");
    if (m[1] == "inout" || !std::regex_match(name, simple))
      throw CheckError(where, "mapped module " + top + ": port '" + name + "' (" + m[1].str() +
                                  ") cannot be wrapped");
    ports.push_back({m[1], m[2], m[4], name});
  }
  if (!inside) throw CheckError(where, "the mapped netlist has no module " + top);
  if (std::none_of(ports.begin(), ports.end(), [](const Port& p) { return p.direction == "output"; }))
    throw CheckError(where, "mapped module " + top + " has no output port");
  return ports;
}

// The wrapper of the second run: TOP as tockchar_core, then one driver
// instance per stage, the first fed by TOP's first output bit, the last
// driving port tockchar_driven; side inputs tied to constants.
std::string design_wrapper(const std::string& top, const std::vector<Port>& ports,
                           const std::vector<ChainStage>& drivers, const std::string& where) {
  for (const auto& p : ports)
    if (p.name == kDrivenPort) throw CheckError(where, "module " + top + " has a port named " + kDrivenPort);
  std::ostringstream v;
  v << "// Written by tockchar run_yosys_design_gate: the mapped " << top
    << " and one instance of every library cell it does not use.\n"
    << "module " << kDesignTop << " (";
  for (size_t i = 0; i < ports.size(); ++i) v << (i ? ", " : "") << ports[i].name;
  if (!drivers.empty()) v << ", " << kDrivenPort;
  v << ");\n";
  for (const auto& p : ports) v << "  " << p.direction << " " << (p.range.empty() ? "" : p.range + " ") << p.name << ";\n";
  if (!drivers.empty()) v << "  output " << kDrivenPort << ";\n";
  for (size_t k = 1; k < drivers.size(); ++k) v << "  wire tockchar_d" << k << ";\n";
  v << "  " << top << " tockchar_core (";
  for (size_t i = 0; i < ports.size(); ++i) v << (i ? ", " : "") << "." << ports[i].name << "(" << ports[i].name << ")";
  v << ");\n";
  std::string source;
  for (const auto& p : ports)
    if (p.direction == "output" && source.empty()) source = p.lsb.empty() ? p.name : p.name + "[" + p.lsb + "]";
  for (size_t k = 0; k < drivers.size(); ++k) {
    const ChainStage& s = drivers[k];
    const std::string from = k == 0 ? source : "tockchar_d" + std::to_string(k);
    const std::string to = k + 1 == drivers.size() ? kDrivenPort : "tockchar_d" + std::to_string(k + 1);
    v << "  " << s.cell << " tockchar_drv" << k << " (." << s.input << "(" << from << ")";
    for (const auto& [pin, value] : s.sides) v << ", ." << pin << "(1'b" << (value ? 1 : 0) << ")";
    v << ", ." << s.output << "(" << to << "));\n";
  }
  v << "endmodule\n";
  return v.str();
}

std::string number_text(double v) {
  std::ostringstream s;
  s.imbue(std::locale::classic());
  s.precision(10);
  s << v;
  return s.str();
}

// Every library cell has an expected area and every expected cell is in the
// library; adds an error naming each that is not.
void check_expected_cells(const std::set<std::string>& library, const std::map<std::string, double>& expected_areas,
                          std::vector<std::string>* errors) {
  for (const auto& c : library)
    if (!expected_areas.count(c)) errors->push_back("cell " + c + " of the library has no expected area");
  for (const auto& [name, area] : expected_areas)
    if (!library.count(name)) errors->push_back("cell " + name + " is not in the library");
}

// stat's areas against the expected ones (the design and counter gates'
// area check): every type a library cell; each type's printed area count x
// its expected area (half a unit of the 3rd decimal stat prints, plus
// rounding); the per-type counts adding up to the total; the chip area the
// sum (1e-5). Adds an error for each miss, naming the cell; returns the sum,
// or NaN when a type has no expected area.
double check_stat_areas(const YosysStat& s, const std::set<std::string>& library,
                        const std::map<std::string, double>& expected_areas, std::vector<std::string>* errors) {
  int total = 0;
  double expected_total = 0.0;
  bool all_known = true;
  for (const auto& [type, count] : s.counts) {
    total += count;
    if (!library.count(type)) {
      errors->push_back("cell type " + type + " in the design is not a library cell");
      all_known = false;
      continue;
    }
    const auto e = expected_areas.find(type);
    if (e == expected_areas.end()) {
      all_known = false;
      continue;
    }
    const double want = count * e->second;
    expected_total += want;
    const double shown = s.type_areas.at(type);
    if (!(std::fabs(shown - want) <= 5e-4 + 1e-9 * std::fabs(want)))
      errors->push_back("cell " + type + ": stat gives area " + number_text(shown) + " for " +
                        std::to_string(count) + " instances; " + std::to_string(count) +
                        " x its expected area " + number_text(e->second) + " is " + number_text(want));
  }
  if (total != s.cells)
    errors->push_back("stat's per-type counts add up to " + std::to_string(total) + ", its total is " +
                      std::to_string(s.cells));
  if (!all_known) return std::numeric_limits<double>::quiet_NaN();
  if (!(std::fabs(s.area - expected_total) <= 1e-5 + 1e-9 * expected_total))
    errors->push_back("chip area " + number_text(s.area) + " is not the sum of count x expected area, " +
                      number_text(expected_total));
  return expected_total;
}

}  // namespace

bool abc_needs_scaffold(const std::vector<LibraryCell>& cells) {
  // Algorithm: a class key a cell: its input count and its truth table over
  // its inputs in library order (first input most significant); fewer than 3
  // distinct keys need the scaffold. A function that does not parse is a key
  // of its own (the gate fails on it elsewhere).
  std::set<std::string> classes;
  for (const auto& c : cells) {
    std::string key = std::to_string(c.inputs.size()) + ":";
    try {
      const auto expr = liberty::BoolExpr::parse(c.function);
      if (c.inputs.size() > 16) throw std::invalid_argument("too many inputs");
      for (size_t m = 0; m < (size_t{1} << c.inputs.size()); ++m) {
        std::map<std::string, bool> values;
        for (size_t j = 0; j < c.inputs.size(); ++j)
          values[c.inputs[j]] = ((m >> (c.inputs.size() - 1 - j)) & 1U) != 0;
        key += expr.eval(values) ? '1' : '0';
      }
    } catch (const std::exception&) {
      key += "?" + c.name;
    }
    classes.insert(key);
  }
  return classes.size() < 3;
}

YosysStat parse_yosys_stat(const std::string& log, const std::string& where) {
  // Algorithm: find the last "Printing statistics." line; in the lines after
  // it, the "=== NAME ===" lines (exactly one), the "N AREA cells" line and
  // the per-type lines "N AREA TYPE" that follow it up to the first line of
  // another shape, and the one "Chip area for module" line.
  const auto lines = split_lines(log);
  size_t start = lines.size();
  for (size_t i = 0; i < lines.size(); ++i)
    if (lines[i].find("Printing statistics.") != std::string::npos) start = i;
  if (start == lines.size()) throw CheckError(where, "Yosys log has no statistics");
  static const std::regex module_line(R"(^\s*=== (\S+) ===\s*$)");
  static const std::regex cells_line(R"(^\s*(\d+)\s+(\S+)\s+cells\s*$)");
  static const std::regex type_line(R"(^\s*(\d+)\s+(\S+)\s+(\S+)\s*$)");
  static const std::regex area_line(R"(Chip area for module '([^']*)': (\S+)\s*$)");
  YosysStat s{"", std::numeric_limits<double>::quiet_NaN(), -1, {}, {}};
  int modules = 0;
  bool in_types = false;
  bool has_area = false;
  std::smatch m;
  for (size_t i = start + 1; i < lines.size(); ++i) {
    const std::string& l = lines[i];
    if (in_types) {
      if (std::regex_match(l, m, type_line)) {
        const std::string type = m[3];
        if (s.counts.count(type)) throw CheckError(where, "stat lists cell type " + type + " twice");
        s.counts[type] = std::stoi(m[1]);
        double a = std::numeric_limits<double>::quiet_NaN();
        if (m[2] != "-") a = parse_number(m[2], where, "the area of cell type " + type);
        s.type_areas[type] = a;
        continue;
      }
      in_types = false;
    }
    if (std::regex_match(l, m, module_line)) {
      ++modules;
      s.module = m[1];
    } else if (std::regex_match(l, m, cells_line)) {
      if (s.cells >= 0) throw CheckError(where, "stat has two 'cells' lines");
      s.cells = std::stoi(m[1]);
      in_types = true;
    } else if (std::regex_search(l, m, area_line)) {
      if (has_area) throw CheckError(where, "stat has two 'Chip area' lines");
      s.area = parse_number(m[2], where, "the chip area");
      has_area = true;
    }
  }
  if (modules != 1)
    throw CheckError(where, "the last statistics show " + std::to_string(modules) + " modules, not one");
  if (s.cells < 0) throw CheckError(where, "the last statistics have no 'cells' line with an area");
  if (!has_area) throw CheckError(where, "the last statistics have no 'Chip area' line");
  return s;
}

YosysDesignResult judge_yosys_design_log(const std::string& log, int status,
                                         const std::vector<LibraryCell>& cells,
                                         const std::map<std::string, double>& expected_areas,
                                         const std::string& where) {
  // Algorithm: ERROR lines and the status first (as judge_yosys_log). Then
  // the stat block (on a failed run, when it parses, for the names it
  // gives): every library cell at least once, no other type, each type's
  // printed area against count x expected (half a unit of the 3rd decimal,
  // plus rounding), the chip area against the sum (1e-5), the type counts
  // against the total. The library and the expected cells must match.
  YosysDesignResult r{false, status, std::numeric_limits<double>::quiet_NaN(),
                      std::numeric_limits<double>::quiet_NaN(), false, {}, {}, {}, {}, log};
  for (const auto& l : split_lines(log))
    if (l.find("ERROR") != std::string::npos) r.errors.push_back(trim(l));
  if (status != 0) r.errors.push_back(status_text(status));
  const bool run_failed = !r.errors.empty();

  std::set<std::string> library;
  for (const auto& c : cells) library.insert(c.name);
  check_expected_cells(library, expected_areas, &r.errors);

  YosysStat s;
  try {
    s = parse_yosys_stat(log, where);
  } catch (const CheckError&) {
    if (run_failed) return r;
    throw;
  }
  r.area = s.area;
  r.counts = s.counts;
  r.expected_area = check_stat_areas(s, library, expected_areas, &r.errors);
  for (const auto& c : cells)
    if (!s.counts.count(c.name) || s.counts.at(c.name) < 1)
      r.errors.push_back("cell " + c.name + " does not appear in the design");
  r.passed = r.errors.empty();
  return r;
}

YosysDesignResult run_yosys_design_gate(const std::string& liberty_path, const std::string& rtl_path,
                                        const std::string& top,
                                        const std::map<std::string, double>& expected_areas,
                                        const std::string& run_dir) {
  // Algorithm: read the library's cells (library_cells) less the flops
  // (library_flop_cells) and decide the scaffold; run 1 maps the RTL and
  // writes mapped.v; its stat gives the
  // cells ABC chose; the library cells it did not choose become a driver
  // chain (chain_stages) in tockchar_design.v; run 2 reads both, flattens
  // and measures; judge_yosys_design_log judges run 2, and the final counts
  // must be run 1's plus one a driver.
  const std::string where = "Yosys design gate (" + liberty_path + ", " + rtl_path + ", top " + top + ")";
  static const std::regex simple_name("[A-Za-z_][A-Za-z0-9_]*");
  if (!std::regex_match(top, simple_name) || top == kDesignTop)
    throw CheckError(where, "top module name '" + top + "' is not a simple identifier or is " + kDesignTop);
  const std::string lib = absolute_existing_file(liberty_path, where, "Liberty file");
  const std::string rtl = absolute_existing_file(rtl_path, where, "Verilog file");
  if (run_dir.empty()) throw CheckError(where, "empty run folder");
  std::error_code ec;
  fs::create_directories(run_dir, ec);
  if (ec || !fs::is_directory(run_dir))
    throw CheckError(where, "cannot create run folder " + run_dir + ": " + ec.message());
  const fs::path dir = fs::absolute(run_dir);

  // A flop (a cell with an ff group) is no part of this combinational
  // design: "every library cell is used" covers the cells without an ff
  // group (`cells`), and the counter gate covers the flop. The flop must
  // still be an expected cell; its area is the counter gate's to judge.
  const auto all_cells = library_cells(lib);
  std::set<std::string> flops;
  for (const auto& f : library_flop_cells(lib)) flops.insert(f.name);
  std::vector<LibraryCell> cells;
  for (const auto& c : all_cells)
    if (!flops.count(c.name)) cells.push_back(c);
  if (cells.empty()) throw CheckError(where, "the library has no cell without an ff group");
  std::map<std::string, double> cell_areas;
  std::vector<std::string> flop_errors;
  for (const auto& [name, area] : expected_areas)
    if (!flops.count(name)) cell_areas[name] = area;
  for (const auto& f : flops)
    if (!expected_areas.count(f)) flop_errors.push_back("cell " + f + " of the library has no expected area");
  const bool scaffold = abc_needs_scaffold(cells);
  std::string abc_lib = lib;
  if (scaffold) {
    abc_lib = (dir / "abc_liberty.lib").string();
    write_text(abc_lib, add_abc_scaffold_cells(read_text(lib, where), where), where);
  }

  std::ostringstream map_script;
  map_script << "# Written by tockchar run_yosys_design_gate: map the design.\n"
             << "read_liberty -lib " << script_path(lib, where) << "\n"
             << "read_verilog " << script_path(rtl, where) << "\n"
             << "synth -top " << top << "\n"
             << "abc -liberty " << script_path(abc_lib, where) << " -script \"" << kAbcScript << "\"\n"
             << "opt_clean\n"
             << "select -assert-none t:tockchar_scaffold_*\n"
             << "stat -liberty " << script_path(lib, where) << "\n"
             << "write_verilog -noattr mapped.v\n";
  write_text(dir / "yosys_map.ys", map_script.str(), where);
  std::error_code rm;
  fs::remove(dir / "mapped.v", rm);
  const auto first = run_yosys_script(dir, "yosys_map", where);
  YosysDesignResult r{false, first.status(), std::numeric_limits<double>::quiet_NaN(),
                      std::numeric_limits<double>::quiet_NaN(), scaffold, {}, {}, {}, {},
                      "==== yosys_map.log ====\n" + first.output};
  for (const auto& l : split_lines(first.output))
    if (l.find("ERROR") != std::string::npos) {
      std::string e = "mapping: " + trim(l);
      if (e.find("tockchar_scaffold_") != std::string::npos)
        e += " (the design needs a function the library's cells cannot build)";
      r.errors.push_back(e);
    }
  if (first.status() != 0) r.errors.push_back("mapping: " + status_text(first.status()));
  if (!r.errors.empty()) return r;
  const YosysStat mapped = parse_yosys_stat(first.output, where + " mapping");
  r.mapped = mapped.counts;
  std::set<std::string> library;
  for (const auto& c : cells) library.insert(c.name);
  for (const auto& [type, count] : mapped.counts)
    if (!library.count(type)) r.errors.push_back("mapping: cell type " + type + " is not a library cell");
  if (!r.errors.empty()) return r;

  std::vector<LibraryCell> unused;
  for (const auto& c : cells)
    if (!mapped.counts.count(c.name)) {
      unused.push_back(c);
      r.added.push_back(c.name);
    }
  const auto drivers = chain_stages(unused, where);
  const auto ports = module_ports(read_text(dir / "mapped.v", where), top, where);
  write_text(dir / "tockchar_design.v", design_wrapper(top, ports, drivers, where), where);

  std::ostringstream design_script;
  design_script << "# Written by tockchar run_yosys_design_gate: measure the mapped design and its drivers.\n"
                << "read_liberty -lib " << script_path(lib, where) << "\n"
                << "read_verilog mapped.v\n"
                << "read_verilog tockchar_design.v\n"
                << "hierarchy -check -top " << kDesignTop << "\n"
                << "flatten -noscopeinfo\n"
                << "hierarchy -top " << kDesignTop << "\n"
                << "select -assert-none t:tockchar_scaffold_*\n"
                << "stat -liberty " << script_path(lib, where) << "\n";
  for (const auto& c : cells) design_script << "select -assert-min 1 t:" << c.name << "\n";
  write_text(dir / "yosys_design.ys", design_script.str(), where);
  const auto second = run_yosys_script(dir, "yosys_design", where);
  YosysDesignResult d = judge_yosys_design_log(second.output, second.status(), cells, cell_areas, where);
  d.errors.insert(d.errors.end(), flop_errors.begin(), flop_errors.end());
  d.passed = d.passed && flop_errors.empty();
  d.scaffold = scaffold;
  d.mapped = r.mapped;
  d.added = r.added;
  d.log = r.log + "==== yosys_design.log ====\n" + second.output;
  if (d.status == 0) {
    for (const auto& c : cells) {
      const int want = (mapped.counts.count(c.name) ? mapped.counts.at(c.name) : 0) +
                       (std::find(d.added.begin(), d.added.end(), c.name) != d.added.end() ? 1 : 0);
      const int got = d.counts.count(c.name) ? d.counts.at(c.name) : 0;
      if (got != want)
        d.errors.push_back("cell " + c.name + ": " + std::to_string(got) + " instances in the design, " +
                           std::to_string(want) + " expected from the mapping and the drivers");
    }
    d.passed = d.errors.empty();
  }
  return d;
}

// ---- the counter gate ----

YosysCounterResult judge_yosys_counter_log(const std::string& log, int status,
                                           const std::vector<std::string>& library_cell_names,
                                           const std::vector<std::string>& flop_cells, int state_bits,
                                           const std::map<std::string, double>& expected_areas,
                                           const std::string& where) {
  // Algorithm: no flop cell, ERROR lines and the status first (as the design
  // judge); then the stat block: Yosys's own cell types, the flop-cell count
  // against state_bits, and check_stat_areas.
  YosysCounterResult r{false, status, flop_cells, -1, std::numeric_limits<double>::quiet_NaN(),
                       std::numeric_limits<double>::quiet_NaN(), {}, "", {}, log};
  if (flop_cells.empty())
    r.errors.push_back("the library has no flop cell (no cell with an ff group): the counter's " +
                       std::to_string(state_bits) + " state bits need one");
  for (const auto& l : split_lines(log))
    if (l.find("ERROR") != std::string::npos) {
      std::string e = trim(l);
      if (e.find("$_") != std::string::npos && e.find("Assertion failed") != std::string::npos)
        e += " (Yosys internal cells remain in the mapped counter)";
      r.errors.push_back(e);
    }
  if (status != 0) r.errors.push_back(status_text(status));
  const bool run_failed = !r.errors.empty();
  const std::set<std::string> library(library_cell_names.begin(), library_cell_names.end());
  check_expected_cells(library, expected_areas, &r.errors);

  YosysStat s;
  try {
    s = parse_yosys_stat(log, where);
  } catch (const CheckError&) {
    if (run_failed) return r;
    throw;
  }
  r.area = s.area;
  r.counts = s.counts;
  for (const auto& [type, count] : s.counts)
    if (!type.empty() && type[0] == '$')
      r.errors.push_back("Yosys internal cell " + type + " (" + std::to_string(count) +
                         " instances) remains in the mapped counter");
  int flops = 0;
  for (const auto& f : flop_cells)
    if (s.counts.count(f)) flops += s.counts.at(f);
  r.flops = flops;
  if (!flop_cells.empty() && flops != state_bits) {
    std::string names;
    for (const auto& f : flop_cells) names += (names.empty() ? "" : ", ") + f;
    r.errors.push_back("the mapped counter has " + std::to_string(flops) + " instances of the flop cell (" + names +
                       ") for its " + std::to_string(state_bits) + " state bits");
  }
  r.expected_area = check_stat_areas(s, library, expected_areas, &r.errors);
  r.passed = r.errors.empty();
  return r;
}

YosysCounterResult run_yosys_counter_gate(const std::string& liberty_path, const std::string& rtl_path,
                                          const std::string& top, int state_bits,
                                          const std::map<std::string, double>& expected_areas,
                                          const std::string& run_dir) {
  // Algorithm: read the library's cells and flop cells; none: fail without
  // running Yosys. Decide the scaffold on the combinational cells (the flop
  // cells are not ABC's); run the script in the header; judge its log; the
  // netlist is returned when Yosys wrote it.
  const std::string where = "Yosys counter gate (" + liberty_path + ", " + rtl_path + ", top " + top + ")";
  static const std::regex simple_name("[A-Za-z_][A-Za-z0-9_]*");
  if (!std::regex_match(top, simple_name))
    throw CheckError(where, "top module name '" + top + "' is not a simple identifier");
  if (state_bits < 1) throw CheckError(where, "the counter needs at least one state bit");
  const std::string lib = absolute_existing_file(liberty_path, where, "Liberty file");
  const std::string rtl = absolute_existing_file(rtl_path, where, "Verilog file");
  if (run_dir.empty()) throw CheckError(where, "empty run folder");
  std::error_code ec;
  fs::create_directories(run_dir, ec);
  if (ec || !fs::is_directory(run_dir))
    throw CheckError(where, "cannot create run folder " + run_dir + ": " + ec.message());
  const fs::path dir = fs::absolute(run_dir);

  const auto cells = library_cells(lib);
  std::vector<std::string> flop_names;
  for (const auto& f : library_flop_cells(lib)) flop_names.push_back(f.name);
  std::vector<std::string> names;
  std::vector<LibraryCell> combinational;
  for (const auto& c : cells) {
    names.push_back(c.name);
    if (std::find(flop_names.begin(), flop_names.end(), c.name) == flop_names.end()) combinational.push_back(c);
  }
  if (flop_names.empty()) return judge_yosys_counter_log("", 0, names, flop_names, state_bits, expected_areas, where);

  std::string abc_lib = lib;
  if (abc_needs_scaffold(combinational)) {
    abc_lib = (dir / "abc_liberty.lib").string();
    write_text(abc_lib, add_abc_scaffold_cells(read_text(lib, where), where), where);
  }
  std::ostringstream script;
  script << "# Written by tockchar run_yosys_counter_gate: map the counter, flops by dfflibmap.\n"
         << "read_liberty -lib " << script_path(lib, where) << "\n"
         << "read_verilog " << script_path(rtl, where) << "\n"
         << "synth -top " << top << "\n"
         << "dfflibmap -liberty " << script_path(lib, where) << "\n"
         << "abc -liberty " << script_path(abc_lib, where) << " -script \"" << kAbcScript << "\"\n"
         << "opt_clean\n"
         << "select -assert-none t:tockchar_scaffold_*\n"
         << "stat -liberty " << script_path(lib, where) << "\n"
         << "write_verilog -noattr counter_mapped.v\n"
         << "select -assert-none t:$_*\n";
  write_text(dir / "yosys_counter.ys", script.str(), where);
  std::error_code rm;
  fs::remove(dir / "counter_mapped.v", rm);
  const auto result = run_yosys_script(dir, "yosys_counter", where);
  YosysCounterResult r =
      judge_yosys_counter_log(result.output, result.status(), names, flop_names, state_bits, expected_areas, where);
  if (fs::is_regular_file(dir / "counter_mapped.v")) r.netlist = (dir / "counter_mapped.v").string();
  else if (r.passed) {
    r.errors.push_back("Yosys wrote no counter_mapped.v");
    r.passed = false;
  }
  return r;
}

}  // namespace tockchar::check
