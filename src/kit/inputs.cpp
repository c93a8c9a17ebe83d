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

namespace {

bool is_pin_name(const std::string& s) {
  if (s.empty()) return false;
  for (char c : s)
    if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_') return false;
  return true;
}

// The token STATE=ff(CLOCK,NEXT), each name [A-Za-z0-9_]+, nothing after ')'.
// Returns false when `token` is not an ff token at all (its right side does
// not start with "ff("); throws InputError when it is one but malformed.
bool parse_ff_token(const std::string& token, const std::string& path, int ln, FlipFlopSpec* ff) {
  const auto eq = token.find('=');
  if (eq == std::string::npos || token.compare(eq + 1, 3, "ff(") != 0) return false;
  const std::string form = "ff token '" + token + "' is not of the form STATE=ff(CLOCK,NEXT)";
  const std::string state = token.substr(0, eq);
  const auto open = eq + 4, close = token.find(')', open);
  if (close == std::string::npos || close + 1 != token.size()) throw InputError(path, ln, form);
  const std::string args = token.substr(open, close - open);
  const auto comma = args.find(',');
  if (comma == std::string::npos) throw InputError(path, ln, form);
  const std::string clock = args.substr(0, comma), next = args.substr(comma + 1);
  if (!is_pin_name(state) || !is_pin_name(clock) || !is_pin_name(next)) throw InputError(path, ln, form);
  *ff = FlipFlopSpec{state, state + "_N", clock, next};
  return true;
}

}  // namespace

// Columns: name netlist twin class, then OUT=function tokens, then at most one
// ff token, last. The netlist is resolved against the cell list's folder,
// except '-' (class extracted: the netlist comes from the twin's layout).
std::vector<CellSpec> parse_cell_list(const std::string& path) {
  std::vector<CellSpec> cells;
  auto lines = read_lines(path);
  fs::path dir = fs::path(path).parent_path();
  for (size_t i = 0; i < lines.size(); ++i) {
    int ln = static_cast<int>(i + 1);
    auto w = split_ws(strip_comment(lines[i]));
    if (w.empty()) continue;
    if (w.size() < 4) throw InputError(path, ln, "expected: name netlist twin class OUT=function ... [STATE=ff(CLOCK,NEXT)]");
    CellSpec c;
    c.name = w[0];
    c.twin = w[2];
    c.netlist_class = w[3];
    if (c.netlist_class != "plain" && c.netlist_class != "extracted")
      throw InputError(path, ln, "unknown class '" + w[3] + "' (plain or extracted, the column after the twin)");
    if (c.netlist_class == "plain") {
      if (w[1] == "-") throw InputError(path, ln, "netlist '-' with class plain: a plain cell names its netlist file");
      c.netlist = (dir / w[1]).lexically_normal().string();
      if (!fs::is_regular_file(c.netlist)) throw InputError(path, ln, "netlist not found: " + c.netlist);
    } else {
      if (w[1] != "-")
        throw InputError(path, ln, "netlist '" + w[1] + "' with class extracted: an extracted cell's netlist is '-'");
      c.netlist = "-";
    }
    for (size_t k = 4; k < w.size(); ++k) {
      FlipFlopSpec ff;
      if (parse_ff_token(w[k], path, ln, &ff)) {
        if (c.ff) throw InputError(path, ln, "a second ff token '" + w[k] + "'");
        c.ff = ff;
        continue;
      }
      if (c.ff) throw InputError(path, ln, "output '" + w[k] + "' after the ff token (the ff token comes last)");
      auto eq = w[k].find('=');
      if (eq == std::string::npos || eq == 0 || eq + 1 == w[k].size())
        throw InputError(path, ln, "output '" + w[k] + "' is not of the form OUT=function");
      c.outputs.push_back({w[k].substr(0, eq), w[k].substr(eq + 1)});
    }
    if (c.outputs.empty()) throw InputError(path, ln, "cell '" + c.name + "' has no output");
    if (c.ff) {
      // The ff's pins are inputs: neither an output, a power pin, the state
      // nor one pin for both.
      const auto& f = *c.ff;
      for (const auto& p : {f.clocked_on, f.next_state}) {
        bool bad = p == f.state || p == f.state_n;
        for (const auto& o : c.outputs) bad = bad || o.pin == p;
        for (const auto& g : pg_pin_names()) bad = bad || g == p;
        if (bad) throw InputError(path, ln, "ff pin '" + p + "' of " + f.state + "=ff(" + f.clocked_on + "," + f.next_state + ") is not an input");
      }
      if (f.clocked_on == f.next_state)
        throw InputError(path, ln, "ff " + f.state + " names '" + f.clocked_on + "' as both clocked_on and next_state");
      for (const auto& o : c.outputs)
        if (o.pin == f.state || o.pin == f.state_n)
          throw InputError(path, ln, "ff state '" + f.state + "' is also an output's name");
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
  if (cell.ff) {
    const auto& f = *cell.ff;
    for (const auto& p : {f.clocked_on, f.next_state}) {
      const bool input = std::find(inputs.begin(), inputs.end(), p) != inputs.end();
      if (!input || std::find(s.pins.begin(), s.pins.end(), p) == s.pins.end())
        throw InputError(cell.file, cell.line,
                         "ff pin '" + p + "' of " + f.state + "=ff(" + f.clocked_on + "," + f.next_state +
                             ") is not an input pin of subcircuit '" + s.name + "' (" + s.file + ":" + std::to_string(s.line) + ")");
    }
  }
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
