#include "kit/extract.h"

#include <array>

#include <stdlib.h>

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <vector>

#include "kit/kit.h"
#include "run/process.h"

namespace tockchar::kit {
namespace fs = std::filesystem;
namespace {

std::vector<std::string> words(const std::string& line) {
  std::istringstream in(line);
  std::vector<std::string> w;
  for (std::string t; in >> t;) w.push_back(t);
  return w;
}

std::string lower(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

std::vector<std::string> lines_of(const std::string& text) {
  std::vector<std::string> out;
  std::istringstream in(text);
  for (std::string l; std::getline(in, l);) {
    if (!l.empty() && l.back() == '\r') l.pop_back();
    out.push_back(l);
  }
  return out;
}

// The last `n` characters of a program's output, for error messages.
std::string tail(const std::string& text, size_t n = 1500) {
  return text.size() <= n ? text : "..." + text.substr(text.size() - n);
}

// The ports of `.subckt <name>` in SPICE text (its '+' lines continue it;
// a parameter a=b ends them); `found` false when there is no such line.
std::vector<std::string> subckt_ports(const std::vector<std::string>& lines, const std::string& name, bool* found) {
  *found = false;
  std::vector<std::string> pins;
  for (size_t i = 0; i < lines.size(); ++i) {
    auto w = words(lines[i]);
    if (w.size() < 2 || lower(w[0]) != ".subckt" || w[1] != name) continue;
    *found = true;
    std::vector<std::string> all(w.begin() + 2, w.end());
    for (size_t j = i + 1; j < lines.size() && !lines[j].empty() && lines[j][0] == '+'; ++j)
      for (const auto& t : words(lines[j].substr(1))) all.push_back(t);
    for (const auto& t : all) {
      if (t.find('=') != std::string::npos) break;
      pins.push_back(t);
    }
    break;
  }
  return pins;
}

std::string read_all(const fs::path& p) {
  std::ifstream in(p, std::ios::binary);
  std::ostringstream ss;
  ss << in.rdbuf();
  return ss.str();
}

}  // namespace

// Algorithm:
//  1. Find the kit's files (layout, magicrc, the library's spice netlist) and
//     the script, and Magic on PATH; any missing -> InputError.
//  2. Make a fresh folder under run_folder (mkdtemp) and run Magic there.
//     A start failure, a crash, a non-zero exit or no netlist -> InputError.
//  3. Take the block from `.subckt <twin>` to its `.ends`: none, or no device
//     line (X or M) in it -> InputError. Its ports must be the twin's ports
//     in the kit netlist, as a set; they are written in the kit netlist's
//     order (a port's position on the .subckt line changes no connection).
//  4. Write <cell>.spice (a header comment, `.subckt <cell> <ports>`, the
//     block's device and capacitor lines as Magic wrote them, `.ends <cell>`)
//     and read it back with read_subckts, so the Subckt is the project's own
//     reading of a file that stays in the folder.
Subckt extract_twin_netlist(const CellSpec& cell, const Corner& corner, const std::string& run_folder) {
  auto fail = [&](const std::string& what) { return InputError(cell.file, cell.line, "cell '" + cell.name + "' (class extracted): " + what); };

  // 1. inputs
  if (corner.kit != "sky130A") throw fail("unknown kit '" + corner.kit + "' (this release characterises sky130A)");
  const char* root_env = std::getenv("PDK_ROOT");
  if (!root_env || !*root_env) throw fail("PDK_ROOT is not set");
  const auto sep = cell.twin.find("__");
  if (sep == std::string::npos || sep == 0) throw fail("twin '" + cell.twin + "' is not <library>__<cell>");
  for (char ch : cell.twin + cell.name)
    if (!std::isalnum(static_cast<unsigned char>(ch)) && ch != '_')
      throw fail("the twin's and the cell's names may hold only [A-Za-z0-9_]");
  const std::string library = cell.twin.substr(0, sep);
  const fs::path kit = fs::path(root_env) / corner.kit;
  const fs::path layout = kit / "libs.ref" / library / "mag" / (cell.twin + ".mag");
  const fs::path magicrc = kit / "libs.tech" / "magic" / (corner.kit + ".magicrc");
  const fs::path kit_spice = kit / "libs.ref" / library / "spice" / (library + ".spice");
  const fs::path script = fs::path(TOCKCHAR_SOURCE_DIR) / "tcl" / "magic_extract_rc.tcl";
  for (const auto& [p, what] : std::vector<std::pair<fs::path, std::string>>{
           {layout, "the kit's layout of the twin"}, {magicrc, "the kit's Magic set-up"},
           {kit_spice, "the kit's spice netlist"}, {script, "the extraction script"}})
    if (!fs::is_regular_file(p)) throw fail(what + " is missing: " + p.string());
  if (!run::find_on_path("magic")) throw fail("Magic ('magic') is not on PATH; the extracted class needs it");

  // 2. a fresh folder and the Magic run
  std::error_code ec;
  fs::create_directories(run_folder, ec);
  if (ec) throw fail("cannot create " + run_folder + ": " + ec.message());
  std::string tmpl = (fs::absolute(run_folder) / ("extract_" + cell.name + "_XXXXXX")).string();
  if (!mkdtemp(tmpl.data())) throw fail("cannot make a folder under " + run_folder);
  const fs::path dir(tmpl);
  const fs::path raw = dir / (cell.twin + ".spice");
  run::ProcessSpec magic;
  magic.argv = {"magic", "-dnull", "-noconsole", "-rcfile", magicrc.string(), script.string()};
  magic.cwd = dir.string();
  magic.env = {{"TOCKCHAR_TWIN_LAYOUT", layout.string()}, {"TOCKCHAR_TWIN_SPICE", raw.string()}};
  run::ProcessResult res;
  try {
    res = run::run_process(magic);
  } catch (const run::ProcessError& e) {
    throw fail(std::string("cannot run magic: ") + e.what());
  }
  { std::ofstream(dir / "magic.out", std::ios::binary) << res.output; }
  if (res.status() != 0) throw fail("magic ended with status " + std::to_string(res.status()) + "; its output ends:\n" + tail(res.output));
  if (!fs::is_regular_file(raw)) throw fail("magic wrote no netlist " + raw.string() + "; its output ends:\n" + tail(res.output));

  // 3. the twin's block
  const auto lines = lines_of(read_all(raw));
  bool found = false;
  const auto ports = subckt_ports(lines, cell.twin, &found);
  if (!found) throw fail("the extracted netlist " + raw.string() + " has no .subckt " + cell.twin);
  std::vector<std::string> body;
  bool inside = false, ended = false;
  int devices = 0;
  for (const auto& l : lines) {
    const auto w = words(l);
    const std::string head = w.empty() ? "" : lower(w[0]);
    if (!inside) {
      inside = head == ".subckt" && w.size() >= 2 && w[1] == cell.twin;
      continue;
    }
    if (head == ".ends") {
      ended = true;
      break;
    }
    if (!l.empty() && l[0] == '+' && body.empty()) continue;  // the .subckt line's continuation
    if (head.empty() || head[0] == '*') continue;
    if (head[0] == 'x' || head[0] == 'm') ++devices;
    // Magic marks a capacitor to a node it finds floating with a trailing
    // "**FLOATING"; to ngspice that would be one more token, so the mark goes.
    if (head[0] == 'c' && w.size() == 5 && w[4].rfind("**", 0) == 0) {
      body.push_back(w[0] + " " + w[1] + " " + w[2] + " " + w[3]);
      continue;
    }
    body.push_back(l);
  }
  if (!ended) throw fail("the extracted netlist " + raw.string() + " has no .ends for " + cell.twin);
  if (devices == 0) throw fail("the extracted netlist " + raw.string() + " has no device");
  // Magic writes the capacitors in an order that changes from run to run
  // (the same capacitors; seen on two extractions of dfxtp_1), which would
  // change every deck's text and so its cache key. They are written in a
  // canonical order instead: sorted by their two nodes (the lesser first)
  // and value, and numbered C0, C1, ... in that order; every other line
  // keeps Magic's order.
  {
    std::vector<std::array<std::string, 3>> caps;
    std::vector<std::string> rest;
    for (const auto& l : body) {
      const auto w = words(l);
      if (!w.empty() && (w[0][0] == 'C' || w[0][0] == 'c') && w.size() == 4) {
        caps.push_back({std::min(w[1], w[2]), std::max(w[1], w[2]), w[3]});
        continue;
      }
      if (!w.empty() && (w[0][0] == 'C' || w[0][0] == 'c')) throw fail("cannot read the capacitor line '" + l + "'");
      rest.push_back(l);
    }
    std::sort(caps.begin(), caps.end());
    for (size_t k = 0; k < caps.size(); ++k)
      rest.push_back("C" + std::to_string(k) + " " + caps[k][0] + " " + caps[k][1] + " " + caps[k][2]);
    body = rest;
  }
  bool kit_found = false;
  const auto kit_ports = subckt_ports(lines_of(read_all(kit_spice)), cell.twin, &kit_found);
  if (!kit_found) throw fail("the kit's spice netlist " + kit_spice.string() + " has no .subckt " + cell.twin);
  auto sorted = [](std::vector<std::string> v) {
    std::sort(v.begin(), v.end());
    return v;
  };
  auto join = [](const std::vector<std::string>& v) {
    std::string s;
    for (const auto& p : v) s += (s.empty() ? "" : " ") + p;
    return s;
  };
  if (sorted(ports) != sorted(kit_ports))
    throw fail("the extracted ports (" + join(ports) + ") are not the twin's (" + join(kit_ports) + ")");

  // 4. the renamed netlist
  const fs::path out = dir / (cell.name + ".spice");
  {
    std::ofstream o(out, std::ios::binary);
    o << "* tockchar cell " << cell.name << " (class extracted): Magic's extraction of the kit's layout of " << cell.twin
      << ",\n* devices with ad/as/pd/ps and every wiring capacitance (ext2spice cthresh 0); units of the kit's magicrc:\n"
      << "* w, l in um, capacitance in fF. Ports in the order of the kit's spice netlist; Magic's **FLOATING marks dropped.\n"
      << ".subckt " << cell.name << " " << join(kit_ports) << "\n";
    for (const auto& l : body) o << l << "\n";
    o << ".ends " << cell.name << "\n";
    o.close();
    if (!o) throw fail("cannot write " + out.string());
  }
  return read_subckts(out.string()).at(cell.name);
}

}  // namespace tockchar::kit
