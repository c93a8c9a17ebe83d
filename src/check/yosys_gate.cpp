#include "check/yosys_gate.h"

#include <stdlib.h>

#include <charconv>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <limits>
#include <regex>
#include <sstream>
#include <system_error>

#include "run/process.h"

namespace tockchar::check {

namespace {

namespace fs = std::filesystem;

// The scaffold cells added to ABC's copy of the library. ABC's read_lib needs
// at least 3 cell classes and, to derive a gate delay, at least 3 load points
// in a table (it uses the first and the second-to-last; with 2 points it
// divides by zero and asserts). A buffer and a NAND2 make any one-class
// library (an inverter) a 3-class one. Their area (1e6) and delay (1000 time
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

  ScratchDir tmp(where);
  run::ProcessSpec spec;
  spec.argv = {"yosys", "-s", "yosys_gate.ys"};
  spec.cwd = dir.string();
  spec.env = {{"TMPDIR", tmp.path()}, {"TERM", "xterm"}};
  run::ProcessResult result;
  try {
    result = run::run_process(spec);
  } catch (const run::ProcessError& e) {
    throw CheckError(where, std::string("cannot run Yosys: ") + e.what());
  }
  write_text(dir / "yosys_gate.log", result.output, where);
  return judge_yosys_log(result.output, result.status(), where);
}

}  // namespace tockchar::check
