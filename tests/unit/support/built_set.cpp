#include "support/built_set.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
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

bool skipped_as_flop(const BuiltPair& pair, const std::string& gate) {
  if (!pair.cell.ff) return false;
  std::cout << "[ " << gate << " ] " << pair.cell.name << " at " << pair.corner.name << ": skipped, a flop (its ff token "
            << pair.cell.ff->state << "=ff(" << pair.cell.ff->clocked_on << "," << pair.cell.ff->next_state
            << ")); the sequential gates judge it\n";
  return true;
}

std::vector<BuiltPair> combinational_pairs(const std::string& gate) {
  std::vector<BuiltPair> out;
  for (const auto& pair : built_pairs())
    if (!skipped_as_flop(pair, gate)) out.push_back(pair);
  if (out.empty())
    throw std::runtime_error(gate + ": every pair of the sample is a flop (an ff token in " + cell_list_path() +
                             "): no combinational pair to judge");
  return out;
}

namespace {

void refuse_flop(const reference::Cell& cell, const std::string& what) {
  if (cell.ff)
    throw std::runtime_error(what + ": cell " + cell.name + " has an ff token; the combinational reference does not "
                             "judge a flop");
}

}  // namespace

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
    if (c != cell || cls == "leakage" || cls == "rise_power" || cls == "fall_power" || cls == "input_pin_power") continue;
    // A fit miss leaves the cell out at its corner; a timing or capacitance
    // class that misses the kit median, at every corner.
    if (cls.rfind("fit:", 0) == 0 ? k == corner : true) return true;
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
  refuse_flop(cell, "side_inputs");
  std::string function;
  for (const auto& [pin, f] : cell.outputs)
    if (pin == arc.output) function = f;
  if (function.empty()) throw std::runtime_error("cell " + cell.name + " has no output " + arc.output);
  const auto expr = liberty::BoolExpr::parse(function);
  std::vector<std::string> others;
  for (const auto& in : expr.inputs())
    if (in != arc.input) others.push_back(in);
  std::optional<std::map<std::string, bool>> first_toggle, last_follow;
  for (size_t m = 0; m < (size_t{1} << others.size()); ++m) {
    std::map<std::string, bool> side;
    for (size_t k = 0; k < others.size(); ++k) side[others[k]] = ((m >> (others.size() - 1 - k)) & 1U) != 0;
    auto lo = side, hi = side;
    lo[arc.input] = false;
    hi[arc.input] = true;
    const bool y0 = expr.eval(lo), y1 = expr.eval(hi);
    if (y0 == y1) continue;
    if (y1 == (arc.timing_sense == "positive_unate")) last_follow = side;
    if (!first_toggle) first_toggle = side;
  }
  if (last_follow) return *last_follow;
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
  refuse_flop(pair.cell, "unseen_points_of");
  reference::Arc ra{arc.input, arc.output, side_inputs(pair.cell, arc)};
  std::vector<reference::Point> rp;
  for (const auto& p : pts) rp.push_back({p.slew, p.load});
  std::vector<SpiceReference> refs;
  for (const auto& r : reference::simulate_arc(pair.corner, pair.cell, ra, rp))
    refs.push_back({r.delay_in_rise, r.slew_in_rise, r.delay_in_fall, r.slew_in_fall, r.output_falls_on_input_rise});
  return unseen_points(library, pair.cell.name, arc.input, arc.output, pts, refs);
}

// ---- power ----

namespace {

std::vector<double> numbers_of(const liberty::Attribute* a, const std::string& what, const std::string& where) {
  if (!a || a->values.empty()) throw std::runtime_error(where + ": no " + what);
  try {
    return liberty::parse_number_list(a->values.front().text);
  } catch (const std::exception& e) {
    throw std::runtime_error(where + ": " + what + ": " + e.what());
  }
}

// The interval of `axis` holding x: i with axis[i] <= x <= axis[i+1]; throws outside.
size_t interval_of(const std::vector<double>& axis, double x, const std::string& what) {
  if (axis.size() < 2) throw std::runtime_error(what + ": an axis with fewer than two points");
  const double span = axis.back() - axis.front();
  if (!(x >= axis.front() - 1e-12 * span) || !(x <= axis.back() + 1e-12 * span))
    throw std::runtime_error(what + ": " + std::to_string(x) + " lies outside the table's axis");
  size_t i = 0;
  while (i + 2 < axis.size() && x > axis[i + 1]) ++i;
  return i;
}

double unit_scale(const std::string& text, const std::map<std::string, double>& units, const std::string& where) {
  // "1V", "1nW", "10mV": a number then a unit.
  size_t k = 0;
  while (k < text.size() && (std::isdigit(static_cast<unsigned char>(text[k])) || text[k] == '.')) ++k;
  if (k == 0) throw std::runtime_error(where + ": unit '" + text + "' has no number");
  std::string u = text.substr(k);
  std::transform(u.begin(), u.end(), u.begin(), [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  auto it = units.find(u);
  if (it == units.end()) throw std::runtime_error(where + ": unknown unit '" + text + "'");
  return std::stod(text.substr(0, k)) * it->second;
}

}  // namespace

WrittenTable written_table(const liberty::Group& library, const liberty::Group& tab, const std::string& where) {
  const std::string w = where + " " + tab.type;
  if (tab.args.empty()) throw std::runtime_error(w + ": no template");
  const liberty::Group* tmpl = library.child("power_lut_template", tab.args.front());
  if (!tmpl) tmpl = library.child("lu_table_template", tab.args.front());
  if (!tmpl) throw std::runtime_error(w + ": the library has no template " + tab.args.front());
  const auto v1 = tmpl->simple("variable_1"), v2 = tmpl->simple("variable_2");
  if (!v1 || (*v1 != "input_transition_time" && *v1 != "input_net_transition"))
    throw std::runtime_error(w + ": template " + tab.args.front() + "'s variable_1 is not an input slew");
  if (v2 && *v2 != "total_output_net_capacitance")
    throw std::runtime_error(w + ": template " + tab.args.front() + "'s variable_2 is not the output load");
  WrittenTable t;
  t.index_1 = numbers_of(tab.attribute("index_1"), "index_1", w);
  if (v2) t.index_2 = numbers_of(tab.attribute("index_2"), "index_2", w);
  else if (tab.attribute("index_2")) throw std::runtime_error(w + ": index_2 on a one-axis template");
  const liberty::Attribute* vals = tab.attribute("values");
  if (!vals || vals->values.empty()) throw std::runtime_error(w + ": no values");
  for (const auto& r : vals->values) {
    try {
      t.values.push_back(liberty::parse_number_list(r.text));
    } catch (const std::exception& e) {
      throw std::runtime_error(w + ": values: " + e.what());
    }
  }
  const size_t rows = t.index_2.empty() ? 1 : t.index_1.size();
  const size_t cols = t.index_2.empty() ? t.index_1.size() : t.index_2.size();
  if (t.values.size() != rows) throw std::runtime_error(w + ": the rows do not match index_1");
  for (const auto& r : t.values) {
    if (r.size() != cols) throw std::runtime_error(w + ": a row does not match its index");
    for (double x : r)
      if (!std::isfinite(x)) throw std::runtime_error(w + ": a value is not finite");
  }
  return t;
}

double bilinear_at(const WrittenTable& t, double slew, double load) {
  if (t.index_2.empty()) throw std::runtime_error("bilinear_at: a one-axis table");
  const size_t i = interval_of(t.index_1, slew, "bilinear_at index_1");
  const size_t j = interval_of(t.index_2, load, "bilinear_at index_2");
  const double u = (slew - t.index_1[i]) / (t.index_1[i + 1] - t.index_1[i]);
  const double w = (load - t.index_2[j]) / (t.index_2[j + 1] - t.index_2[j]);
  const auto& v = t.values;
  return (1 - u) * (1 - w) * v[i][j] + (1 - u) * w * v[i][j + 1] + u * (1 - w) * v[i + 1][j] + u * w * v[i + 1][j + 1];
}

double linear_at(const WrittenTable& t, double slew) {
  if (!t.index_2.empty()) throw std::runtime_error("linear_at: a two-axis table");
  const size_t i = interval_of(t.index_1, slew, "linear_at index_1");
  const double u = (slew - t.index_1[i]) / (t.index_1[i + 1] - t.index_1[i]);
  return (1 - u) * t.values[0][i] + u * t.values[0][i + 1];
}

double energy_unit_joules(const liberty::Group& library) {
  const auto vu = library.simple("voltage_unit");
  if (!vu) throw std::runtime_error("the library has no voltage_unit");
  const double volt = unit_scale(*vu, {{"v", 1.0}, {"mv", 1e-3}}, "voltage_unit");
  const liberty::Attribute* cu = library.attribute("capacitive_load_unit");
  if (!cu || cu->values.size() != 2) throw std::runtime_error("the library has no capacitive_load_unit (number, unit)");
  std::string u = cu->values[1].text;
  std::transform(u.begin(), u.end(), u.begin(), [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  const std::map<std::string, double> farads{{"pf", 1e-12}, {"ff", 1e-15}};
  if (!farads.count(u)) throw std::runtime_error("capacitive_load_unit: unknown unit '" + cu->values[1].text + "'");
  return volt * volt * std::stod(cu->values[0].text) * farads.at(u);
}

double leakage_unit_watts(const liberty::Group& library) {
  const auto lu = library.simple("leakage_power_unit");
  if (!lu) throw std::runtime_error("the library has no leakage_power_unit");
  return unit_scale(*lu, {{"w", 1.0}, {"mw", 1e-3}, {"uw", 1e-6}, {"nw", 1e-9}, {"pw", 1e-12}}, "leakage_power_unit");
}

std::vector<OutputPower> output_power_groups(const liberty::Group& library, const std::string& cell_name) {
  const liberty::Group* cell = library.child("cell", cell_name);
  if (!cell) throw std::runtime_error("the library has no cell " + cell_name);
  std::vector<OutputPower> out;
  for (const liberty::Group* pin : cell->children_of("pin")) {
    if (pin->simple("direction") != std::string("output")) continue;
    for (const liberty::Group* ip : pin->children_of("internal_power")) {
      OutputPower p;
      p.output = pin->args.at(0);
      const auto rp = ip->simple("related_pin");
      const liberty::Group* r = ip->child("rise_power");
      const liberty::Group* f = ip->child("fall_power");
      const std::string where = cell_name + "/" + p.output + " internal_power";
      if (!rp || !r || !f) throw std::runtime_error(where + " lacks related_pin, rise_power or fall_power");
      p.related_pin = *rp;
      p.rise = written_table(library, *r, where + " (" + *rp + ")");
      p.fall = written_table(library, *f, where + " (" + *rp + ")");
      if (p.rise.index_2.empty() || p.fall.index_2.empty()) throw std::runtime_error(where + ": a one-axis table");
      out.push_back(p);
    }
  }
  return out;
}

std::vector<InputPower> input_power_groups(const liberty::Group& library, const std::string& cell_name) {
  const liberty::Group* cell = library.child("cell", cell_name);
  if (!cell) throw std::runtime_error("the library has no cell " + cell_name);
  std::vector<InputPower> out;
  for (const liberty::Group* pin : cell->children_of("pin")) {
    if (pin->simple("direction") != std::string("input")) continue;
    for (const liberty::Group* ip : pin->children_of("internal_power")) {
      InputPower p;
      p.input = pin->args.at(0);
      const std::string where = cell_name + "/" + p.input + " internal_power";
      const liberty::Group* r = ip->child("rise_power");
      const liberty::Group* f = ip->child("fall_power");
      if (!r || !f) throw std::runtime_error(where + " lacks rise_power or fall_power");
      if (ip->simple("related_pin")) throw std::runtime_error(where + " has a related_pin");
      p.rise = written_table(library, *r, where);
      p.fall = written_table(library, *f, where);
      if (!p.rise.index_2.empty() || !p.fall.index_2.empty()) throw std::runtime_error(where + ": a two-axis table");
      out.push_back(p);
    }
  }
  return out;
}

std::vector<double> unseen_slews(const std::vector<double>& x) {
  if (x.size() < 2) throw std::runtime_error("unseen_slews: an axis with fewer than two points");
  std::vector<double> out;
  for (size_t i = 0; i + 1 < x.size(); ++i) out.push_back(x[i] + (i % 2 == 0 ? 0.4 : 0.6) * (x[i + 1] - x[i]));
  const size_t l = x.size() - 2;
  for (double f : {0.15, 0.9}) out.push_back(x[l] + f * (x[l + 1] - x[l]));
  return out;
}

bool class_listed(const std::string& cell, const std::string& cls) {
  for (const auto& l : miss_lines()) {
    std::istringstream ls(l);
    std::string c, k, cl;
    ls >> c >> k >> cl;
    if (c == cell && cl == cls) return true;
  }
  return false;
}

std::string left_out_library(const BuiltPair& pair) {
  return out_lib_dir() + "/left_out/" + pair.cell.name + "__" + pair.corner.name + ".lib";
}

std::vector<reference::ArcPower> reference_output_power(const BuiltPair& pair, const std::vector<LibraryArc>& arcs,
                                                        const std::string& output, const std::string& related,
                                                        const std::vector<GridPoint>& pts) {
  refuse_flop(pair.cell, "reference_output_power");
  std::vector<reference::Point> rp;
  for (const auto& p : pts) rp.push_back({p.slew, p.load});
  // The reference's transient runs as long as its heaviest load needs (it
  // holds each level 100 ns a pF longer): the points above a tenth of the
  // heaviest load go to a deck of their own, so the light ones (the box of
  // slow slew and light load) run in a short one. Same values, less time.
  double heaviest = 0;
  for (const auto& p : rp) heaviest = std::max(heaviest, p.load);
  std::vector<size_t> light, heavy;
  for (size_t k = 0; k < rp.size(); ++k) (rp[k].load > 0.1 * heaviest ? heavy : light).push_back(k);
  auto arc_power_split = [&](const reference::Arc& ra) {
    std::vector<reference::ArcPower> out(rp.size());
    for (const auto* part : {&light, &heavy}) {
      if (part->empty()) continue;
      std::vector<reference::Point> sub;
      for (size_t k : *part) sub.push_back(rp[k]);
      const auto got = reference::arc_power(pair.corner, pair.cell, ra, sub);
      if (got.size() != sub.size()) throw std::runtime_error("the reference gave another count of points");
      for (size_t i = 0; i < part->size(); ++i) out[(*part)[i]] = got[i];
    }
    return out;
  };
  std::vector<reference::ArcPower> mean;
  size_t groups = 0;
  for (const auto& arc : arcs) {
    if (arc.output != output || arc.input != related) continue;
    const reference::Arc ra{arc.input, arc.output, side_inputs(pair.cell, arc)};
    const auto one = arc_power_split(ra);
    if (mean.empty()) {
      mean.assign(one.size(), reference::ArcPower{});
      for (size_t k = 0; k < one.size(); ++k) mean[k].output_falls_on_input_rise = one[k].output_falls_on_input_rise;
    }
    for (size_t k = 0; k < one.size(); ++k) {
      auto& m = mean[k];
      const auto& o = one[k];
      m.rise_power += o.rise_power, m.fall_power += o.fall_power;
      m.energy_out_rise += o.energy_out_rise, m.energy_out_fall += o.energy_out_fall;
      m.pin_out_rise += o.pin_out_rise, m.pin_out_fall += o.pin_out_fall;
      m.half_cv2 += o.half_cv2;
    }
    ++groups;
  }
  if (groups == 0)
    throw std::runtime_error(pair.cell.name + " at " + pair.corner.name + ": internal_power " + output + "/" + related +
                             " has no timing group of that pin pair");
  for (auto& m : mean) {
    for (double* x : {&m.rise_power, &m.fall_power, &m.energy_out_rise, &m.energy_out_fall, &m.pin_out_rise,
                      &m.pin_out_fall, &m.half_cv2})
      *x /= static_cast<double>(groups);
    // With two groups the input edge behind each output edge differs between
    // them: output_falls_on_input_rise keeps the first group's.
  }
  return mean;
}

}  // namespace tockchar::testing_support
