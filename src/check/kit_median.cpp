#include "check/kit_median.h"

#include <algorithm>
#include <map>
#include <cstdio>
#include <sstream>

#include "check/check_error.h"
#include "check/stats.h"

namespace tockchar::check {
using liberty::Group;

const std::vector<std::string>& kit_median_classes() {
  static const std::vector<std::string> c{"cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                          "pin_capacitance", "rise_power", "fall_power",
                                          "input_pin_power", "leakage"};
  return c;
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

}  // namespace

std::vector<ClassValue> class_values_of_cell(const Group& cell, const std::string& where) {
  std::vector<ClassValue> out;
  for (const Group* pin : cell.children_of("pin")) {
    const std::string pn = pin->args.empty() ? "" : pin->args[0];
    for (const char* a : {"capacitance", "rise_capacitance", "fall_capacitance"})
      if (pin->attribute(a)) out.push_back({"pin_capacitance", pn + " " + a, num(*pin, a, where)});
    std::map<std::string, int> groups_of;  // related pin -> timing groups
    for (const Group* t : pin->children_of("timing"))
      if (auto rp = t->simple("related_pin")) ++groups_of[*rp];
    for (const Group* t : pin->children_of("timing")) {
      auto rp = t->simple("related_pin");
      if (!rp) throw CheckError(where, "timing group of pin " + pn + " has no related_pin");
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

double class_limit(const std::string& cls, double limit) { return cls == "leakage" ? kLeakageLimitFactor * limit : limit; }

KitMedianResult kit_median(const std::vector<ClassValue>& ours, const std::vector<ClassValue>& twin, double limit,
                           const std::string& where) {
  KitMedianResult r;
  r.limit = limit;
  for (const auto& c : kit_median_classes()) {
    ClassMedian m;
    m.cls = c;
    m.limit = class_limit(c, limit);
    r.classes.push_back(m);
  }
  std::map<std::string, double> ref;
  for (const auto& v : twin) ref[v.cls + "|" + v.key] = v.value;
  for (const auto& v : ours) {
    auto it = ref.find(v.cls + "|" + v.key);
    if (it == ref.end()) throw CheckError(where, "the twin has no value for " + v.key + " (class " + v.cls + ")");
    ClassMedian* m = nullptr;
    for (auto& c : r.classes)
      if (c.cls == v.cls) m = &c;
    if (!m) throw CheckError(where, "unknown class " + v.cls);
    m->present = true;
    m->errors.push_back(relative_error(v.value, it->second));
    m->labels.push_back(v.key);
    m->ours.push_back(v.value);
    m->twin.push_back(it->second);
  }
  for (auto& c : r.classes) {
    if (!c.present) continue;
    c.median = median(c.errors);
    c.pass = c.median <= c.limit;
  }
  return r;
}

KitMedianResult kit_median(const Group& ours, const Group& twin, double limit, const std::string& where) {
  return kit_median(class_values_of_cell(ours, where), class_values_of_cell(twin, where + " (twin)"), limit, where);
}

std::string kit_median_report(const KitMedianResult& r, const std::string& title) {
  std::ostringstream o;
  char buf[160];
  o << title << "\n";
  std::snprintf(buf, sizeof buf, "limit: median relative error at most %.0f%% per class (leakage: %.0f%%, its one wider bound)\n",
                r.limit * 100, class_limit("leakage", r.limit) * 100);
  o << buf;
  o << "leakage's wider bound, for a measured reason: the kit's leakage does not scale with the devices' width, while the "
       "models' does (run: make test at tt_025C_1v80, the leakage sections of the inv_1, inv_2 and inv_4 reports; README, "
       "\"Leakage\")\n\n";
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
