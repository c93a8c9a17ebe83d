#include "support/built_set.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <optional>
#include <sstream>
#include <stdexcept>

#include "liberty/function.h"
#include "liberty/reader.h"

namespace tockchar::testing_support {
namespace fs = std::filesystem;
namespace {

std::string env_or(const char* name, const std::string& fallback) {
  const char* e = std::getenv(name);
  return e && *e ? std::string(e) : fallback;
}

std::vector<std::vector<std::string>> rows_of(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error(path + ": cannot open");
  std::vector<std::vector<std::string>> rows;
  std::string line;
  while (std::getline(in, line)) {
    if (auto h = line.find('#'); h != std::string::npos) line.erase(h);
    std::istringstream ls(line);
    std::vector<std::string> w;
    for (std::string t; ls >> t;) w.push_back(t);
    if (!w.empty()) rows.push_back(w);
  }
  return rows;
}

}  // namespace

std::string sample_path() { return env_or("TOCKCHAR_SAMPLE", repo_path("ci/sample.txt")); }
std::string cell_list_path() { return env_or("TOCKCHAR_CELLS", repo_path("cells/cells.txt")); }
std::string corner_file_path() { return env_or("TOCKCHAR_CORNERS", repo_path("corners/corners.txt")); }

std::vector<BuiltPair> built_pairs() {
  const auto cells = reference::read_cell_list(cell_list_path());
  const auto corners = reference::read_corner_file(corner_file_path());
  std::map<std::string, std::string> headers;
  for (const auto& r : rows_of(corner_file_path())) {
    if (r.size() != 6) throw std::runtime_error(corner_file_path() + ": a corner line without its header Liberty");
    headers[r[0]] = r[5];
  }
  std::vector<BuiltPair> out;
  for (const auto& r : rows_of(sample_path())) {
    if (r.size() != 2) throw std::runtime_error(sample_path() + ": expected `cell corner`");
    BuiltPair p;
    p.cell = reference::find_cell(cells, r[0]);
    p.corner = reference::find_corner(corners, r[1]);
    p.header = headers.at(r[1]);
    p.library = out_lib_dir() + "/" + r[0] + "__" + r[1] + ".lib";
    p.report = out_lib_dir() + "/report__" + r[0] + "__" + r[1] + ".txt";
    out.push_back(p);
  }
  if (out.empty()) throw std::runtime_error(sample_path() + ": the sample names no pair");
  return out;
}

std::vector<KitLibertyHeader> kit_liberty_headers() {
  const fs::path dir = fs::path(pdk_root()) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib";
  std::vector<KitLibertyHeader> out;
  for (const auto& e : fs::directory_iterator(dir)) {
    if (e.path().extension() != ".lib") continue;
    KitLibertyHeader h;
    h.path = e.path().string();
    std::ifstream in(h.path);
    std::string line;
    int found = 0;
    while (found < 3 && std::getline(in, line)) {
      if (line.find("cell (") != std::string::npos) break;
      auto value = [&](const std::string& name) -> std::string {
        const auto p = line.find(name);
        if (p == std::string::npos) return "";
        const auto colon = line.find(':', p);
        const auto semi = line.find(';', p);
        if (colon == std::string::npos || semi == std::string::npos) return "";
        std::string v = line.substr(colon + 1, semi - colon - 1);
        v.erase(std::remove_if(v.begin(), v.end(), [](char c) { return c == ' ' || c == '"'; }), v.end());
        return v;
      };
      if (auto v = value("nom_voltage"); !v.empty()) h.voltage = std::stod(v), ++found;
      else if (auto t = value("nom_temperature"); !t.empty()) h.temperature = std::stod(t), ++found;
      else if (auto o = value("default_operating_conditions"); !o.empty()) h.process = o.substr(0, o.find('_')), ++found;
    }
    if (found != 3) throw std::runtime_error(h.path + ": header without nom_voltage, nom_temperature or default_operating_conditions");
    out.push_back(h);
  }
  if (out.empty()) throw std::runtime_error(dir.string() + ": no kit Liberty");
  return out;
}

std::string kit_table_at(const reference::Corner& c) {
  for (const auto& h : kit_liberty_headers())
    if (h.process == c.process && std::fabs(h.voltage - c.voltage) < 1e-6 && std::fabs(h.temperature - c.temperature) < 1e-6)
      return h.path;
  return "";
}

std::vector<std::string> miss_lines() {
  std::vector<std::string> out;
  for (const auto& r : rows_of(out_lib_dir() + "/misses.txt")) {
    std::string line;
    for (const auto& w : r) line += (line.empty() ? "" : " ") + w;
    out.push_back(line);
  }
  return out;
}

bool cell_left_out(const std::string& cell, const std::string& corner) {
  for (const auto& l : miss_lines()) {
    std::istringstream ls(l);
    std::string c, k, cls;
    ls >> c >> k >> cls;
    if (c == cell && k == corner && cls != "leakage") return true;
  }
  return false;
}

std::vector<LibraryArc> library_arcs(const liberty::Group& library, const std::string& cell_name) {
  const liberty::Group* cell = library.child("cell", cell_name);
  if (!cell) throw std::runtime_error("the library has no cell " + cell_name);
  std::vector<LibraryArc> out;
  for (const liberty::Group* pin : cell->children_of("pin")) {
    for (const liberty::Group* t : pin->children_of("timing")) {
      LibraryArc a;
      a.output = pin->args.at(0);
      auto rp = t->simple("related_pin");
      auto sense = t->simple("timing_sense");
      const liberty::Group* tab = t->child("cell_rise");
      if (!rp || !sense || !tab || !tab->attribute("index_1") || !tab->attribute("index_2"))
        throw std::runtime_error("a timing group of " + cell_name + "/" + a.output + " lacks related_pin, timing_sense or cell_rise");
      a.input = *rp;
      a.timing_sense = *sense;
      a.index_1 = liberty::parse_number_list(tab->attribute("index_1")->values.front().text);
      a.index_2 = liberty::parse_number_list(tab->attribute("index_2")->values.front().text);
      out.push_back(a);
    }
  }
  if (out.empty()) throw std::runtime_error("cell " + cell_name + " has no timing group");
  return out;
}

std::map<std::string, bool> side_inputs(const reference::Cell& cell, const LibraryArc& arc) {
  std::string function;
  for (const auto& [pin, f] : cell.outputs)
    if (pin == arc.output) function = f;
  if (function.empty()) throw std::runtime_error("cell " + cell.name + " has no output " + arc.output);
  const auto expr = liberty::BoolExpr::parse(function);
  std::vector<std::string> others;
  for (const auto& in : expr.inputs())
    if (in != arc.input) others.push_back(in);
  std::optional<std::map<std::string, bool>> first_toggle;
  for (size_t m = 0; m < (size_t{1} << others.size()); ++m) {
    std::map<std::string, bool> side;
    for (size_t k = 0; k < others.size(); ++k) side[others[k]] = ((m >> (others.size() - 1 - k)) & 1U) != 0;
    auto lo = side, hi = side;
    lo[arc.input] = false;
    hi[arc.input] = true;
    const bool y0 = expr.eval(lo), y1 = expr.eval(hi);
    if (y0 == y1) continue;
    if (y1 == (arc.timing_sense == "positive_unate")) return side;
    if (!first_toggle) first_toggle = side;
  }
  // No state follows the written sense (a library whose sense is wrong): the
  // reference still simulates the cell as it is, and the values show it.
  if (first_toggle) return *first_toggle;
  throw std::runtime_error("no side state of " + cell.name + " makes " + arc.output + " follow " + arc.input);
}

std::vector<GridPoint> box_points(const std::vector<double>& x, const std::vector<double>& y) {
  if (x.size() < 2 || y.size() < 4) throw std::runtime_error("grid too small for the box");
  const size_t lx = x.size() - 2;
  std::vector<GridPoint> out;
  for (double fx : {0.15, 0.4, 0.65, 0.9})
    for (size_t iy = 0; iy < 3; ++iy)
      for (double fy : {0.3, 0.85})
        out.push_back({x[lx] + fx * (x[lx + 1] - x[lx]), y[iy] + fy * (y[iy + 1] - y[iy])});
  return out;
}

std::vector<check::UnseenPoint> unseen_points_of(const BuiltPair& pair, const std::string& library, const LibraryArc& arc,
                                                 const std::vector<GridPoint>& pts) {
  reference::Arc ra{arc.input, arc.output, side_inputs(pair.cell, arc)};
  std::vector<reference::Point> rp;
  for (const auto& p : pts) rp.push_back({p.slew, p.load});
  std::vector<SpiceReference> refs;
  for (const auto& r : reference::simulate_arc(pair.corner, pair.cell, ra, rp))
    refs.push_back({r.delay_in_rise, r.slew_in_rise, r.delay_in_fall, r.slew_in_fall, r.output_falls_on_input_rise});
  return unseen_points(library, pair.cell.name, arc.input, arc.output, pts, refs);
}

}  // namespace tockchar::testing_support
