#include "kit/inputs.h"

#include "kit/number.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

namespace tockchar::kit {
namespace fs = std::filesystem;
namespace {

std::vector<std::string> split_ws(const std::string& s) {
  std::vector<std::string> out;
  std::stringstream ss(s);
  std::string w;
  while (ss >> w) out.push_back(w);
  return out;
}

std::string strip_comment(const std::string& line) {
  auto p = line.find('#');
  return p == std::string::npos ? line : line.substr(0, p);
}

std::vector<std::string> read_lines(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw InputError(path, 0, "cannot open file");
  std::vector<std::string> lines;
  std::string l;
  while (std::getline(in, l)) lines.push_back(l);
  return lines;
}


std::string lower(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

}  // namespace

const std::vector<std::string>& pg_pin_names() {
  static const std::vector<std::string> names{"VPWR", "VGND", "VPB", "VNB"};
  return names;
}

std::vector<CellSpec> parse_cell_list(const std::string& path) {
  std::vector<CellSpec> cells;
  auto lines = read_lines(path);
  fs::path dir = fs::path(path).parent_path();
  for (size_t i = 0; i < lines.size(); ++i) {
    int ln = static_cast<int>(i + 1);
    auto w = split_ws(strip_comment(lines[i]));
    if (w.empty()) continue;
    if (w.size() < 4) throw InputError(path, ln, "expected: name netlist twin OUT=function ...");
    CellSpec c;
    c.name = w[0];
    c.netlist = (dir / w[1]).lexically_normal().string();
    c.twin = w[2];
    for (size_t k = 3; k < w.size(); ++k) {
      auto eq = w[k].find('=');
      if (eq == std::string::npos || eq == 0 || eq + 1 == w[k].size())
        throw InputError(path, ln, "output '" + w[k] + "' is not of the form OUT=function");
      c.outputs.push_back({w[k].substr(0, eq), w[k].substr(eq + 1)});
    }
    c.file = path;
    c.line = ln;
    for (const auto& o : cells)
      if (o.name == c.name) throw InputError(path, ln, "cell '" + c.name + "' is listed twice");
    cells.push_back(std::move(c));
  }
  if (cells.empty()) throw InputError(path, 0, "the cell list names no cell");
  return cells;
}

std::vector<Corner> parse_corner_file(const std::string& path) {
  std::vector<Corner> corners;
  auto lines = read_lines(path);
  for (size_t i = 0; i < lines.size(); ++i) {
    int ln = static_cast<int>(i + 1);
    auto w = split_ws(strip_comment(lines[i]));
    if (w.empty()) continue;
    if (w.size() != 6) throw InputError(path, ln, "expected: name kit process voltage temperature header");
    Corner c;
    c.name = w[0];
    c.kit = w[1];
    c.process = w[2];
    if (c.process != "tt" && c.process != "ss" && c.process != "ff")
      throw InputError(path, ln, "unknown process corner '" + c.process + "' (tt, ss or ff)");
    if (!parse_finite_number(w[3], &c.voltage) || !(c.voltage > 0))
      throw InputError(path, ln, "voltage '" + w[3] + "' is not a finite positive number");
    if (!parse_finite_number(w[4], &c.temperature))
      throw InputError(path, ln, "temperature '" + w[4] + "' is not a finite number");
    c.header = w[5];
    c.file = path;
    c.line = ln;
    for (const auto& o : corners)
      if (o.name == c.name) throw InputError(path, ln, "corner '" + c.name + "' is listed twice");
    corners.push_back(std::move(c));
  }
  if (corners.empty()) throw InputError(path, 0, "the corner file names no corner");
  return corners;
}

// Reads every .subckt ... .ends block of a SPICE file; '+' lines continue the
// line before them. Names compare case-sensitively, as the Liberty does.
std::map<std::string, Subckt> read_subckts(const std::string& path) {
  auto raw = read_lines(path);
  std::map<std::string, Subckt> out;
  Subckt* cur = nullptr;
  std::string cur_name;
  for (size_t i = 0; i < raw.size(); ++i) {
    int ln = static_cast<int>(i + 1);
    std::string l = raw[i];
    auto w = split_ws(l);
    std::string head = w.empty() ? "" : lower(w[0]);
    if (head == ".subckt") {
      if (cur) throw InputError(path, ln, "nested .subckt inside '" + cur_name + "'");
      if (w.size() < 2) throw InputError(path, ln, ".subckt without a name");
      cur_name = w[1];
      if (out.count(cur_name)) throw InputError(path, ln, "subcircuit '" + cur_name + "' defined twice");
      Subckt s;
      s.name = cur_name;
      s.file = path;
      s.line = ln;
      for (size_t k = 2; k < w.size(); ++k) {
        if (w[k].find('=') != std::string::npos) break;
        s.pins.push_back(w[k]);
      }
      // Continuation lines of the .subckt line add pins.
      size_t j = i + 1;
      s.text = l + "\n";
      while (j < raw.size() && !raw[j].empty() && raw[j][0] == '+') {
        auto cw = split_ws(raw[j].substr(1));
        for (auto& p : cw) {
          if (p.find('=') != std::string::npos) break;
          s.pins.push_back(p);
        }
        s.text += raw[j] + "\n";
        ++j;
      }
      // A pin listed twice (two ports on one node) is refused at the .subckt
      // line; ngspice folds names to lower case, so "A" and "a" are one pin.
      for (size_t a = 0; a < s.pins.size(); ++a)
        for (size_t b = 0; b < a; ++b)
          if (lower(s.pins[a]) == lower(s.pins[b]))
            throw InputError(path, ln, "subcircuit '" + cur_name + "' lists pin '" + s.pins[b] + "' twice" +
                                           (s.pins[a] == s.pins[b] ? std::string()
                                                                   : " (as '" + s.pins[a] + "' too; SPICE ignores case)"));
      i = j - 1;
      out[cur_name] = std::move(s);
      cur = &out[cur_name];
      continue;
    }
    if (!cur) continue;
    cur->text += l + "\n";
    if (head == ".ends") cur = nullptr;
  }
  if (cur) throw InputError(path, cur->line, "subcircuit '" + cur->name + "' has no .ends");
  return out;
}

void check_cell_against_netlist(const CellSpec& cell, const std::map<std::string, Subckt>& subckts,
                                const std::vector<std::string>& inputs) {
  auto it = subckts.find(cell.name);
  if (it == subckts.end())
    throw InputError(cell.file, cell.line, "unknown cell '" + cell.name + "': no subcircuit of that name in " + cell.netlist);
  const Subckt& s = it->second;
  std::vector<std::string> want = pg_pin_names();
  for (const auto& o : cell.outputs) want.push_back(o.pin);
  want.insert(want.end(), inputs.begin(), inputs.end());
  for (const auto& p : want)
    if (std::find(s.pins.begin(), s.pins.end(), p) == s.pins.end())
      throw InputError(s.file, s.line, "subcircuit '" + s.name + "' has no pin '" + p + "' (cell list " + cell.file + ":" + std::to_string(cell.line) + ")");
  for (const auto& p : s.pins) {
    if (std::find(want.begin(), want.end(), p) == want.end())
      throw InputError(s.file, s.line, "subcircuit '" + s.name + "' pin '" + p + "' is neither a power pin nor named by the cell's functions");
  }
}

}  // namespace tockchar::kit
