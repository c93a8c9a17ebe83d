#include "check/kit_median.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <sstream>

#include "check/check_error.h"
#include "check/stats.h"

namespace tockchar::check {
using liberty::Group;

const std::vector<std::string>& kit_median_classes() {
  static const std::vector<std::string> c{"cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                          "pin_capacitance", "rise_power", "fall_power",
                                          "input_pin_power", "leakage", "setup_rising", "hold_rising",
                                          "min_pulse_width"};
  return c;
}

bool is_constraint_class(const std::string& cls) {
  return cls == "setup_rising" || cls == "hold_rising" || cls == "min_pulse_width";
}

// OpenSTA's lookup on one axis: the interval k of x (0 below the first node,
// the last one from the last-but-one node on) and x's fraction of it, which
// lies outside [0, 1] beyond the axis's ends (linear extrapolation).
namespace {
struct AxisPoint {
  size_t k;
  double f;
};

AxisPoint axis_point(const std::vector<double>& axis, double x, const std::string& where) {
  if (axis.empty()) throw CheckError(where, "a table axis has no nodes");
  for (size_t k = 0; k + 1 < axis.size(); ++k)
    if (!(axis[k] < axis[k + 1])) throw CheckError(where, "a table axis is not strictly increasing");
  if (!std::isfinite(x)) throw CheckError(where, "a lookup point is not finite");
  if (axis.size() == 1) return {0, 0.0};
  size_t k = 0;
  while (k + 2 < axis.size() && x >= axis[k + 1]) ++k;
  return {k, (x - axis[k]) / (axis[k + 1] - axis[k])};
}
}  // namespace

double sta_axis_value(const std::vector<double>& axis, const std::vector<double>& values, double x,
                      const std::string& where) {
  if (values.size() != axis.size()) throw CheckError(where, "a one-axis table's values do not fit its index_1");
  const AxisPoint p = axis_point(axis, x, where);
  if (axis.size() == 1) return values[0];
  return (1 - p.f) * values[p.k] + p.f * values[p.k + 1];
}

double sta_table_value(const fit::Table2& t, double x, double y, const std::string& where) {
  if (t.values.size() != t.index_1.size()) throw CheckError(where, "a table's rows do not fit its index_1");
  for (const auto& r : t.values)
    if (r.size() != t.index_2.size()) throw CheckError(where, "a table's columns do not fit its index_2");
  const AxisPoint px = axis_point(t.index_1, x, where);
  const AxisPoint py = axis_point(t.index_2, y, where);
  auto row = [&](size_t i) {
    if (t.index_2.size() == 1) return t.values[i][0];
    return (1 - py.f) * t.values[i][py.k] + py.f * t.values[i][py.k + 1];
  };
  if (t.index_1.size() == 1) return row(0);
  return (1 - px.f) * row(px.k) + px.f * row(px.k + 1);
}

double netlist_class_limit(const std::string& netlist_class) {
  if (netlist_class == "extracted") return 0.10;
  if (netlist_class == "plain") return 0.25;
  throw std::invalid_argument("netlist class '" + netlist_class + "' is neither 'extracted' nor 'plain'");
}

bool KitMedianResult::passed() const {
  for (const auto& c : classes)
    if (c.present && !c.pass) return false;
  return true;
}

const ClassMedian& KitMedianResult::of(const std::string& cls) const {
  for (const auto& c : classes)
    if (c.cls == cls) return c;
  throw CheckError("kit median", "no class '" + cls + "'");
}

namespace {

std::vector<std::vector<double>> table_values(const Group& t, const std::string& where) {
  const auto* v = t.attribute("values");
  if (!v) throw CheckError(where, t.type + " has no values");
  std::vector<std::vector<double>> rows;
  try {
    for (const auto& r : v->values) rows.push_back(liberty::parse_number_list(r.text));
  } catch (const std::invalid_argument& e) {
    throw CheckError(where, t.type + ": " + e.what());
  }
  return rows;
}

std::vector<double> index_values(const Group& t, const char* name, const std::string& where) {
  const auto* a = t.attribute(name);
  if (!a || a->values.empty()) throw CheckError(where, t.type + " has no " + name);
  try {
    return liberty::parse_number_list(a->values.front().text);
  } catch (const std::invalid_argument& e) {
    throw CheckError(where, t.type + " " + name + ": " + e.what());
  }
}

// "A&!B" and "!B&A" name the same state.
std::string normalise_when(const std::string& w) {
  std::vector<std::string> parts;
  std::string cur;
  for (char c : w) {
    if (c == ' ') continue;
    if (c == '&') {
      parts.push_back(cur);
      cur.clear();
    } else {
      cur += c;
    }
  }
  parts.push_back(cur);
  std::sort(parts.begin(), parts.end(), [](const std::string& a, const std::string& b) {
    auto key = [](const std::string& s) { return s.empty() || s[0] != '!' ? s : s.substr(1); };
    return key(a) < key(b);
  });
  std::string out;
  for (const auto& p : parts) out += (out.empty() ? "" : "&") + p;
  return out;
}

double num(const Group& g, const std::string& attr, const std::string& where) {
  auto v = g.number(attr);
  if (!v) throw CheckError(where, g.type + " has no numeric " + attr);
  return *v;
}

// `group` tells apart two groups of one pin pair: the timing_sense of a
// timing group when its pin pair has two (mux2's S has a positive and a
// negative one); empty for a pair with one group, so that a sense written
// wrong still meets the twin's values (and shows in them), and for
// internal_power, of which a related pin has one.
std::string grid_key(const std::string& pin, const std::string& related, const std::string& group, const std::string& table,
                     double x, double y) {
  char buf[64];
  std::snprintf(buf, sizeof buf, "@%.6g,%.6g", x, y);
  return pin + "/" + related + (group.empty() ? "" : " " + group) + " " + table + buf;
}

std::string axis_key(const std::string& pin, const std::string& table, double x) {
  char buf[40];
  std::snprintf(buf, sizeof buf, "@%.6g", x);
  return pin + " input " + table + buf;
}

// The values of a two-axis table, each with its key.
void grid_values(const Group& tab, const std::string& pin, const std::string& related, const std::string& group,
                 const std::string& cls, const std::string& w, std::vector<ClassValue>& out) {
  auto i1 = index_values(tab, "index_1", w), i2 = index_values(tab, "index_2", w);
  auto v = table_values(tab, w);
  if (v.size() != i1.size()) throw CheckError(w, "row count differs from index_1");
  for (size_t i = 0; i < v.size(); ++i) {
    if (v[i].size() != i2.size()) throw CheckError(w, "column count differs from index_2");
    for (size_t j = 0; j < v[i].size(); ++j) out.push_back({cls, grid_key(pin, related, group, tab.type, i1[i], i2[j]), v[i][j]});
  }
}

std::string constraint_key(const std::string& pin, const std::string& related, const std::string& type,
                           const std::string& table) {
  return pin + "/" + related + " " + type + " " + table;
}

// Every node of a constraint table, each with its index values in `at`.
void constraint_nodes(const std::string& cls, const std::string& key, const fit::Table2& t, const std::string& w,
                      std::vector<ClassValue>& out) {
  if (t.index_1.empty() || t.index_2.empty()) throw CheckError(w, "a constraint table has an empty index");
  if (t.values.size() != t.index_1.size()) throw CheckError(w, "row count differs from index_1");
  for (size_t i = 0; i < t.values.size(); ++i) {
    if (t.values[i].size() != t.index_2.size()) throw CheckError(w, "column count differs from index_2");
    for (size_t j = 0; j < t.values[i].size(); ++j) out.push_back({cls, key, t.values[i][j], {t.index_1[i], t.index_2[j]}});
  }
}

void pulse_nodes(const std::string& key, const std::vector<double>& index_1, const std::vector<double>& values,
                 const std::string& w, std::vector<ClassValue>& out) {
  if (index_1.empty() || values.size() != index_1.size())
    throw CheckError(w, "min_pulse_width values are not one a point of index_1");
  for (size_t i = 0; i < index_1.size(); ++i) out.push_back({"min_pulse_width", key, values[i], {index_1[i]}});
}

// The constraint groups of an input pin (setup_rising, hold_rising: two axes;
// min_pulse_width: index_1 alone), read from the written or the twin's cell.
void constraint_values_of_group(const Group& t, const std::string& pn, const std::string& rp, const std::string& type,
                                const std::string& where, std::vector<ClassValue>& out) {
  for (const char* tn : {"rise_constraint", "fall_constraint"}) {
    const Group* tab = t.child(tn);
    const std::string w = where + " " + pn + "/" + rp + " " + type + " " + tn;
    if (!tab) throw CheckError(w, "the " + type + " timing group has no " + tn);
    const std::string key = constraint_key(pn, rp, type, tn);
    if (type == "min_pulse_width") {
      if (tab->attribute("index_2")) throw CheckError(w, "a min_pulse_width table has an index_2");
      auto v = table_values(*tab, w);
      if (v.size() != 1) throw CheckError(w, "values are not one row");
      pulse_nodes(key, index_values(*tab, "index_1", w), v[0], w, out);
    } else {
      constraint_nodes(type, key, fit::Table2{index_values(*tab, "index_1", w), index_values(*tab, "index_2", w),
                                              table_values(*tab, w)},
                       w, out);
    }
  }
}

}  // namespace

std::vector<ClassValue> class_values_of_cell(const Group& cell, const std::string& where) {
  std::vector<ClassValue> out;
  for (const Group* pin : cell.children_of("pin")) {
    const std::string pn = pin->args.empty() ? "" : pin->args[0];
    for (const char* a : {"capacitance", "rise_capacitance", "fall_capacitance"})
      if (pin->attribute(a)) out.push_back({"pin_capacitance", pn + " " + a, num(*pin, a, where)});
    // A constraint group (its timing_type a constraint class) is judged in
    // its class; the others are delay groups.
    auto constraint_type = [](const Group& t) {
      auto type = t.simple("timing_type");
      return type && is_constraint_class(*type) ? *type : std::string();
    };
    std::map<std::string, int> groups_of;  // related pin -> delay timing groups
    for (const Group* t : pin->children_of("timing"))
      if (auto rp = t->simple("related_pin"); rp && constraint_type(*t).empty()) ++groups_of[*rp];
    for (const Group* t : pin->children_of("timing")) {
      auto rp = t->simple("related_pin");
      if (!rp) throw CheckError(where, "timing group of pin " + pn + " has no related_pin");
      if (const std::string type = constraint_type(*t); !type.empty()) {
        constraint_values_of_group(*t, pn, *rp, type, where, out);
        continue;
      }
      auto sense = t->simple("timing_sense");
      if (!sense) throw CheckError(where, "timing group " + pn + "/" + *rp + " has no timing_sense");
      const std::string group = groups_of[*rp] > 1 ? *sense : "";
      for (const char* tn : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
        if (const Group* tab = t->child(tn)) grid_values(*tab, pn, *rp, group, tn, where + " " + pn + "/" + *rp + " " + tn, out);
    }
    for (const Group* ip : pin->children_of("internal_power")) {
      auto rp = ip->simple("related_pin");
      for (const char* tn : {"rise_power", "fall_power"}) {
        const Group* tab = ip->child(tn);
        if (!tab) continue;
        if (rp) {
          grid_values(*tab, pn, *rp, "", tn, where + " " + pn + "/" + *rp + " " + tn, out);
        } else {
          const std::string w = where + " " + pn + " " + tn;
          auto i1 = index_values(*tab, "index_1", w);
          auto v = table_values(*tab, w);
          if (v.size() != 1 || v[0].size() != i1.size()) throw CheckError(w, "values are not one row of index_1's length");
          for (size_t i = 0; i < i1.size(); ++i) out.push_back({"input_pin_power", axis_key(pn, tn, i1[i]), v[0][i]});
        }
      }
    }
  }
  for (const Group* lp : cell.children_of("leakage_power")) {
    auto w = lp->simple("when");
    if (!w) throw CheckError(where, "leakage_power without when");
    out.push_back({"leakage", "leakage_power " + normalise_when(*w), num(*lp, "value", where)});
  }
  if (cell.attribute("cell_leakage_power"))
    out.push_back({"leakage", "cell_leakage_power", num(cell, "cell_leakage_power", where)});
  return out;
}

std::vector<ClassValue> class_values_of_data(const liberty::CellData& c) {
  std::vector<ClassValue> out;
  for (const auto& in : c.inputs) {
    out.push_back({"pin_capacitance", in.name + " capacitance", (in.rise_capacitance + in.fall_capacitance) / 2});
    out.push_back({"pin_capacitance", in.name + " rise_capacitance", in.rise_capacitance});
    out.push_back({"pin_capacitance", in.name + " fall_capacitance", in.fall_capacitance});
    if (in.power)
      for (size_t i = 0; i < in.power->index_1.size(); ++i) {
        out.push_back({"input_pin_power", axis_key(in.name, "rise_power", in.power->index_1[i]), in.power->rise_power[i]});
        out.push_back({"input_pin_power", axis_key(in.name, "fall_power", in.power->index_1[i]), in.power->fall_power[i]});
      }
    for (const auto& k : in.constraints) {
      if (!is_constraint_class(k.timing_type) || k.timing_type == "min_pulse_width")
        throw CheckError(c.name + " " + in.name, "constraint timing_type '" + k.timing_type + "' is not setup_rising or hold_rising");
      const std::string w = c.name + " " + in.name + "/" + k.related_pin + " " + k.timing_type;
      constraint_nodes(k.timing_type, constraint_key(in.name, k.related_pin, k.timing_type, "rise_constraint"),
                       k.rise_constraint, w + " rise_constraint", out);
      constraint_nodes(k.timing_type, constraint_key(in.name, k.related_pin, k.timing_type, "fall_constraint"),
                       k.fall_constraint, w + " fall_constraint", out);
    }
    if (const auto& m = in.min_pulse_width) {
      const std::string w = c.name + " " + in.name + "/" + m->related_pin + " min_pulse_width";
      pulse_nodes(constraint_key(in.name, m->related_pin, "min_pulse_width", "rise_constraint"), m->index_1,
                  m->rise_constraint, w + " rise_constraint", out);
      pulse_nodes(constraint_key(in.name, m->related_pin, "min_pulse_width", "fall_constraint"), m->index_1,
                  m->fall_constraint, w + " fall_constraint", out);
    }
  }
  for (const auto& o : c.outputs) {
    std::map<std::string, int> groups_of;  // related pin -> timing groups
    for (const auto& a : o.arcs) ++groups_of[a.related_pin];
    for (const auto& a : o.arcs) {
      const std::string group = groups_of[a.related_pin] > 1 ? a.timing_sense : "";
      const std::pair<const char*, const fit::Table2*> tables[] = {
          {"cell_rise", &a.cell_rise}, {"cell_fall", &a.cell_fall}, {"rise_transition", &a.rise_transition},
          {"fall_transition", &a.fall_transition}};
      for (const auto& [tn, t] : tables)
        for (size_t i = 0; i < t->index_1.size(); ++i)
          for (size_t j = 0; j < t->index_2.size(); ++j)
            out.push_back({tn, grid_key(o.name, a.related_pin, group, tn, t->index_1[i], t->index_2[j]), t->values[i][j]});
    }
    for (const auto& p : o.power) {
      const std::pair<const char*, const fit::Table2*> tables[] = {{"rise_power", &p.rise_power}, {"fall_power", &p.fall_power}};
      for (const auto& [tn, t] : tables)
        for (size_t i = 0; i < t->index_1.size(); ++i)
          for (size_t j = 0; j < t->index_2.size(); ++j)
            out.push_back({tn, grid_key(o.name, p.related_pin, "", tn, t->index_1[i], t->index_2[j]), t->values[i][j]});
    }
  }
  double sum = 0;
  for (const auto& l : c.leakage) {
    out.push_back({"leakage", "leakage_power " + normalise_when(l.when), l.value});
    sum += l.value;
  }
  if (!c.leakage.empty()) out.push_back({"leakage", "cell_leakage_power", sum / static_cast<double>(c.leakage.size())});
  return out;
}

const std::vector<WiderBound>& wider_bounds() {
  static const std::vector<WiderBound> b{
      {"leakage", "",
       "the kit's leakage does not scale with the devices' width, while the models' does (run: make test at tt_025C_1v80, "
       "the leakage sections of the inv_1, inv_2 and inv_4 reports; README, \"Wider bounds\")"},
      {"rise_transition", "extracted",
       "the models' pull-up is weaker than the one the kit's tables were made with, the pull-down is not: extracted inv_1 "
       "28.0 % slow on rise_transition, 3.9 % on fall_transition; extracted dff's rise_transition 14.6 %, 0.2 % with every "
       "pfet 15 % wider (runs: make test, the extracted class's reports at tt_025C_1v80; README, \"Wider bounds\")"},
      {"setup_rising", "extracted",
       "the same pull-up and the load the kit does not state: extracted dff's setup_rising median 17.5 % (make test); "
       "searched at the kit's nodes, 17.6 %, 12.2 % with every pfet 15 % wider, 10.2 % with that and a 3.43 fF load "
       "(fall_constraint 3.5 %; rise_constraint stays 9 to 33 ps pessimistic, a cause not found) (runs of "
       "src/arcs/sequential on the extracted netlist while this release was built; README, \"Wider bounds\")"},
  };
  return b;
}

double class_limit(const std::string& cls, double limit, const std::string& netlist_class) {
  for (const auto& b : wider_bounds())
    if (b.cls == cls && (b.netlist_class.empty() || b.netlist_class == netlist_class)) return kWiderBoundFactor * limit;
  return limit;
}

KitMedianResult kit_median(const std::vector<ClassValue>& ours, const std::vector<ClassValue>& twin, double limit,
                           const std::string& where, const std::string& netlist_class) {
  KitMedianResult r;
  r.limit = limit;
  r.netlist_class = netlist_class;
  for (const auto& c : kit_median_classes()) {
    ClassMedian m;
    m.cls = c;
    m.limit = class_limit(c, limit, netlist_class);
    r.classes.push_back(m);
  }
  auto class_of = [&](const std::string& cls) {
    for (auto& c : r.classes)
      if (c.cls == cls) return &c;
    throw CheckError(where, "unknown class " + cls);
  };
  auto judge = [&](ClassMedian* m, const std::string& label, double o, double t) {
    m->present = true;
    m->errors.push_back(relative_error(o, t));
    m->labels.push_back(label);
    m->ours.push_back(o);
    m->twin.push_back(t);
  };
  // Grid classes: each value of ours against the twin's of the same key.
  std::map<std::string, double> ref;
  for (const auto& v : twin)
    if (!is_constraint_class(v.cls)) ref[v.cls + "|" + v.key] = v.value;
  // Constraint classes: our nodes and the twin's, by table, in first-seen order.
  std::vector<std::string> our_tables;
  std::map<std::string, std::vector<const ClassValue*>> our_nodes, twin_nodes;
  for (const auto& v : twin)
    if (is_constraint_class(v.cls)) twin_nodes[v.cls + "|" + v.key].push_back(&v);
  for (const auto& v : ours) {
    ClassMedian* m = class_of(v.cls);
    if (is_constraint_class(v.cls)) {
      const std::string k = v.cls + "|" + v.key;
      if (our_nodes[k].empty()) our_tables.push_back(k);
      our_nodes[k].push_back(&v);
      continue;
    }
    auto it = ref.find(v.cls + "|" + v.key);
    if (it == ref.end()) throw CheckError(where, "the twin has no value for " + v.key + " (class " + v.cls + ")");
    judge(m, v.key, v.value, it->second);
  }
  // Our table put back together from its nodes (which must make a full grid,
  // each node once), then looked up at each of the twin's nodes as OpenSTA
  // would look it up.
  for (const auto& k : our_tables) {
    const auto& nodes = our_nodes[k];
    const std::string cls = nodes.front()->cls, key = nodes.front()->key;
    const size_t dims = cls == "min_pulse_width" ? 1 : 2;
    const std::string w = where + " " + key;
    std::set<double> axis_1, axis_2;
    for (const ClassValue* n : nodes) {
      if (n->at.size() != dims) throw CheckError(w, "a node of ours has " + std::to_string(n->at.size()) + " index values, not " + std::to_string(dims));
      axis_1.insert(n->at[0]);
      if (dims == 2) axis_2.insert(n->at[1]);
    }
    fit::Table2 t;
    t.index_1.assign(axis_1.begin(), axis_1.end());
    t.index_2 = dims == 2 ? std::vector<double>(axis_2.begin(), axis_2.end()) : std::vector<double>{0.0};
    t.values.assign(t.index_1.size(), std::vector<double>(t.index_2.size(), std::nan("")));
    for (const ClassValue* n : nodes) {
      const size_t i = static_cast<size_t>(std::distance(axis_1.begin(), axis_1.find(n->at[0])));
      const size_t j = dims == 2 ? static_cast<size_t>(std::distance(axis_2.begin(), axis_2.find(n->at[1]))) : 0;
      if (!std::isnan(t.values[i][j])) throw CheckError(w, "a node of ours is given twice");
      if (!std::isfinite(n->value)) throw CheckError(w, "a value of ours is not finite");
      t.values[i][j] = n->value;
    }
    for (const auto& row : t.values)
      for (double x : row)
        if (std::isnan(x)) throw CheckError(w, "our nodes do not make a full grid");
    auto tw = twin_nodes.find(k);
    if (tw == twin_nodes.end()) throw CheckError(where, "the twin has no table for " + key + " (class " + cls + ")");
    ClassMedian* m = class_of(cls);
    for (const ClassValue* n : tw->second) {
      if (n->at.size() != dims) throw CheckError(w, "a twin node has " + std::to_string(n->at.size()) + " index values, not " + std::to_string(dims));
      const double y = dims == 2 ? n->at[1] : 0.0;
      char buf[64];
      if (dims == 2) std::snprintf(buf, sizeof buf, "@%.6g,%.6g", n->at[0], n->at[1]);
      else std::snprintf(buf, sizeof buf, "@%.6g", n->at[0]);
      judge(m, key + buf, sta_table_value(t, n->at[0], y, w), n->value);
    }
  }
  for (auto& c : r.classes) {
    if (!c.present) continue;
    c.median = median(c.errors);
    c.pass = c.median <= c.limit;
  }
  return r;
}

KitMedianResult kit_median(const Group& ours, const Group& twin, double limit, const std::string& where,
                           const std::string& netlist_class) {
  return kit_median(class_values_of_cell(ours, where), class_values_of_cell(twin, where + " (twin)"), limit, where, netlist_class);
}

std::string kit_median_report(const KitMedianResult& r, const std::string& title) {
  std::ostringstream o;
  char buf[160];
  o << title << "\n";
  std::string wider;
  for (const auto& b : wider_bounds())
    if (b.netlist_class.empty() || b.netlist_class == r.netlist_class)
      wider += (wider.empty() ? "" : ", ") + b.cls + ": " + std::to_string(static_cast<int>(std::lround(class_limit(b.cls, r.limit, r.netlist_class) * 100))) + "%";
  o << "limit: median relative error at most " << std::lround(r.limit * 100) << "% per class"
    << (r.netlist_class.empty() ? "" : " (the " + r.netlist_class + " netlist class)")
    << (wider.empty() ? "" : "; one wider bound a class, each for a measured reason: " + wider) << "\n";
  for (const auto& b : wider_bounds())
    if (b.netlist_class.empty() || b.netlist_class == r.netlist_class) o << b.cls << "'s wider bound: " << b.reason << "\n";
  o << "\n";
  for (const auto& c : r.classes) {
    if (!c.present) {
      o << c.cls << ": no values\n\n";
      continue;
    }
    size_t w = index_of_greatest(c.errors);
    std::snprintf(buf, sizeof buf, "%s: median %.1f%% over %zu values, %s (%.0f%%); greatest %.1f%% at %s\n", c.cls.c_str(),
                  c.median * 100, c.errors.size(), c.pass ? "meets the limit" : "MISSES the limit", c.limit * 100,
                  c.errors[w] * 100, c.labels[w].c_str());
    o << buf << histogram(c.errors) << "\n";
    if (c.cls == "leakage")
      for (size_t k = 0; k < c.errors.size(); ++k) {
        std::snprintf(buf, sizeof buf, "  %s: ours %.6g, kit %.6g, error %.1f%%\n", c.labels[k].c_str(), c.ours[k], c.twin[k],
                      c.errors[k] * 100);
        o << buf;
      }
  }
  return o.str();
}

void require_report_sections(const std::string& report, const std::string& where) {
  for (const auto& c : kit_median_classes()) {
    const std::string head = c + ":";
    bool found = report.rfind(head, 0) == 0 || report.find("\n" + head) != std::string::npos;
    if (!found) throw CheckError(where, "report has no section for " + c);
  }
}

KitMedianSummary judge_kit_median_cases(const std::vector<std::pair<std::string, KitMedianResult>>& cases) {
  if (cases.empty()) throw CheckError("kit median", "no case to judge");
  KitMedianSummary s;
  s.passed = true;
  for (const auto& [name, r] : cases) {
    for (const auto& c : r.classes)
      if (c.present && !c.pass) s.failing.push_back(name + ": " + c.cls);
    s.passed = s.passed && r.passed();
  }
  return s;
}

}  // namespace tockchar::check
