#include "liberty/library_builder.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "kit/inputs.h"
#include "kit/number.h"

namespace tockchar::liberty {

const std::vector<std::string>& header_attribute_names() {
  static const std::vector<std::string> names{
      "technology", "delay_model", "time_unit", "voltage_unit", "leakage_power_unit", "current_unit",
      "pulling_resistance_unit", "capacitive_load_unit", "default_max_transition",
      "input_threshold_pct_fall", "input_threshold_pct_rise", "output_threshold_pct_fall",
      "output_threshold_pct_rise", "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
      "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_derate_from_library",
      "nom_process", "nom_temperature", "nom_voltage", "default_operating_conditions"};
  return names;
}

namespace {

Group table_group(const std::string& type, const std::string& tmpl, const fit::Table2& t) {
  Group g;
  g.type = type;
  g.args = {tmpl};
  g.add_complex("index_1", {Value{join_numbers(t.index_1), true}});
  g.add_complex("index_2", {Value{join_numbers(t.index_2), true}});
  std::vector<Value> rows;
  for (const auto& r : t.values) rows.push_back(Value{join_numbers(r), true});
  g.add_complex("values", rows);
  return g;
}

Group table_group_1d(const std::string& type, const std::string& tmpl, const std::vector<double>& index_1,
                     const std::vector<double>& values) {
  if (values.size() != index_1.size())
    throw LibertyError(type, 0, "a one-axis table needs one value a point of index_1");
  Group g;
  g.type = type;
  g.args = {tmpl};
  g.add_complex("index_1", {Value{join_numbers(index_1), true}});
  g.add_complex("values", {Value{join_numbers(values), true}});
  return g;
}

// A constraint table (setup_rising, hold_rising) with its own index_1 and
// index_2; one row of values a point of index_1, one value a point of index_2.
Group constraint_table_2d(const std::string& type, const std::string& tmpl, const fit::Table2& t,
                          const std::string& where) {
  if (t.index_1.empty() || t.index_2.empty()) throw LibertyError(where, 0, type + " has an empty index_1 or index_2");
  if (t.values.size() != t.index_1.size())
    throw LibertyError(where, 0, type + " has " + std::to_string(t.values.size()) + " rows for " +
                                     std::to_string(t.index_1.size()) + " points of index_1");
  for (const auto& r : t.values)
    if (r.size() != t.index_2.size())
      throw LibertyError(where, 0, type + " has a row of " + std::to_string(r.size()) + " values for " +
                                       std::to_string(t.index_2.size()) + " points of index_2");
  return table_group(type, tmpl, t);
}

Group constraint_timing(const ConstraintData& c, const std::string& where) {
  Group t;
  t.type = "timing";
  t.set_simple("related_pin", c.related_pin, true);
  t.set_simple("timing_type", c.timing_type, false);
  t.set_number("violation_delay_degrade_pct", c.violation_delay_degrade_pct);
  const std::string w = where + " " + c.timing_type;
  t.add_child(constraint_table_2d("rise_constraint", c.template_name, c.rise_constraint, w));
  t.add_child(constraint_table_2d("fall_constraint", c.template_name, c.fall_constraint, w));
  return t;
}

Group pulse_width_timing(const PulseWidthData& m) {
  Group t;
  t.type = "timing";
  t.set_simple("related_pin", m.related_pin, true);
  if (!m.related_output_pin.empty()) t.set_simple("related_output_pin", m.related_output_pin, true);
  t.set_simple("timing_type", "min_pulse_width", false);
  t.set_number("violation_delay_degrade_pct", m.violation_delay_degrade_pct);
  t.add_child(table_group_1d("rise_constraint", m.template_name, m.index_1, m.rise_constraint));
  t.add_child(table_group_1d("fall_constraint", m.template_name, m.index_1, m.fall_constraint));
  return t;
}

Group pg_pin(const std::string& name, const std::string& type, const std::string& bias) {
  Group g;
  g.type = "pg_pin";
  g.args = {name};
  g.set_simple("pg_type", type, false);
  g.set_simple("voltage_name", name, true);
  if (!bias.empty()) g.set_simple("related_bias_pin", bias, true);
  return g;
}

}  // namespace

Group build_library(const Group& kit, const std::string& name, const std::vector<CellData>& cells,
                    const std::optional<OperatingPoint>& corner) {
  Group lib;
  lib.type = "library";
  lib.args = {name};
  for (const auto& n : header_attribute_names()) {
    const Attribute* a = kit.attribute(n);
    if (!a) throw LibertyError("kit library", kit.line, "header attribute '" + n + "' is missing");
    lib.attributes.push_back(*a);
  }
  for (const auto& pg : kit::pg_pin_names()) {
    const Attribute* found = nullptr;
    for (const auto& a : kit.attributes)
      if (a.name == "voltage_map" && !a.values.empty() && a.values[0].text == pg) found = &a;
    if (!found || found->values.size() != 2) throw LibertyError("kit library", kit.line, "no voltage_map for " + pg);
    lib.attributes.push_back(*found);
  }
  auto cond = kit.simple("default_operating_conditions");
  const Group* oc = cond ? kit.child("operating_conditions", *cond) : nullptr;
  if (!oc) throw LibertyError("kit library", kit.line, "no operating_conditions group for default_operating_conditions");
  Group conditions = *oc;
  if (corner) {
    auto set_attr = [&](Group& g, const std::string& attr, const std::string& text, bool quoted) {
      for (auto& a : g.attributes)
        if (a.name == attr) a.values = {Value{text, quoted}};
    };
    set_attr(lib, "nom_voltage", format_number(corner->voltage), false);
    set_attr(lib, "nom_temperature", format_number(corner->temperature), false);
    set_attr(lib, "default_operating_conditions", corner->name, true);
    for (auto& a : lib.attributes) {
      if (a.name != "voltage_map") continue;
      double kit_v = 0;
      if (!kit::parse_finite_number(a.values[1].text, &kit_v))
        throw LibertyError("kit library", a.line, "voltage_map value '" + a.values[1].text + "' is not a number");
      a.values[1] = Value{format_number(kit_v != 0 ? corner->voltage : 0.0), false};
    }
    conditions.args = {corner->name};
    if (!conditions.attribute("voltage") || !conditions.attribute("temperature"))
      throw LibertyError("kit library", oc->line, "operating_conditions has no voltage or temperature");
    set_attr(conditions, "voltage", format_number(corner->voltage), false);
    set_attr(conditions, "temperature", format_number(corner->temperature), false);
  }
  lib.add_child(conditions);
  std::vector<std::string> templates;
  std::vector<std::string> power_templates;
  auto once = [](std::vector<std::string>& list, const std::string& t) {
    if (std::find(list.begin(), list.end(), t) == list.end()) list.push_back(t);
  };
  for (const auto& c : cells) {
    for (const auto& o : c.outputs) {
      for (const auto& a : o.arcs) once(templates, a.template_name);
      for (const auto& p : o.power) once(power_templates, p.template_name);
    }
    for (const auto& in : c.inputs) {
      if (in.power) once(power_templates, in.power->template_name);
      for (const auto& k : in.constraints) once(templates, k.template_name);
      if (in.min_pulse_width) once(templates, in.min_pulse_width->template_name);
    }
  }
  for (const auto& t : templates) {
    const Group* g = kit.child("lu_table_template", t);
    if (!g) throw LibertyError("kit library", kit.line, "no lu_table_template '" + t + "'");
    lib.add_child(*g);
  }
  for (const auto& t : power_templates) {
    const Group* g = kit.child("power_lut_template", t);
    if (!g) throw LibertyError("kit library", kit.line, "no power_lut_template '" + t + "'");
    lib.add_child(*g);
  }
  for (const auto& c : cells) {
    Group cell;
    cell.type = "cell";
    cell.args = {c.name};
    cell.set_number("area", c.area);
    double sum = 0;
    for (const auto& l : c.leakage) sum += l.value;
    if (!c.leakage.empty()) cell.set_number("cell_leakage_power", sum / static_cast<double>(c.leakage.size()));
    for (const auto& l : c.leakage) {
      Group g;
      g.type = "leakage_power";
      g.set_number("value", l.value);
      g.set_simple("when", l.when, true);
      cell.add_child(g);
    }
    if (c.ff) {
      Group ff;
      ff.type = "ff";
      ff.args = {c.ff->state, c.ff->state_n};
      ff.set_simple("clocked_on", c.ff->clocked_on, true);
      ff.set_simple("next_state", c.ff->next_state, true);
      cell.add_child(ff);
    }
    cell.add_child(pg_pin("VGND", "primary_ground", "VNB"));
    cell.add_child(pg_pin("VNB", "pwell", ""));
    cell.add_child(pg_pin("VPB", "nwell", ""));
    cell.add_child(pg_pin("VPWR", "primary_power", "VPB"));
    for (const auto& in : c.inputs) {
      Group p;
      p.type = "pin";
      p.args = {in.name};
      p.set_simple("direction", "input", false);
      if (in.clock || c.ff) p.set_simple("clock", in.clock ? "true" : "false", true);
      p.set_number("capacitance", (in.rise_capacitance + in.fall_capacitance) / 2);
      p.set_number("rise_capacitance", in.rise_capacitance);
      p.set_number("fall_capacitance", in.fall_capacitance);
      p.set_number("max_transition", in.max_transition);
      p.set_simple("related_power_pin", "VPWR", true);
      p.set_simple("related_ground_pin", "VGND", true);
      if (in.power) {
        Group ip;
        ip.type = "internal_power";
        ip.add_child(table_group_1d("rise_power", in.power->template_name, in.power->index_1, in.power->rise_power));
        ip.add_child(table_group_1d("fall_power", in.power->template_name, in.power->index_1, in.power->fall_power));
        p.add_child(ip);
      }
      for (const auto& k : in.constraints) p.add_child(constraint_timing(k, "cell " + c.name + " pin " + in.name));
      if (in.min_pulse_width) p.add_child(pulse_width_timing(*in.min_pulse_width));
      cell.add_child(p);
    }
    for (const auto& out : c.outputs) {
      Group p;
      p.type = "pin";
      p.args = {out.name};
      p.set_simple("direction", "output", false);
      p.set_simple("function", out.function, true);
      p.set_number("max_capacitance", out.max_capacitance);
      if (out.max_transition) p.set_number("max_transition", *out.max_transition);
      p.set_simple("related_power_pin", "VPWR", true);
      p.set_simple("related_ground_pin", "VGND", true);
      for (const auto& pw : out.power) {
        Group ip;
        ip.type = "internal_power";
        ip.set_simple("related_pin", pw.related_pin, true);
        ip.add_child(table_group("rise_power", pw.template_name, pw.rise_power));
        ip.add_child(table_group("fall_power", pw.template_name, pw.fall_power));
        p.add_child(ip);
      }
      for (const auto& a : out.arcs) {
        Group t;
        t.type = "timing";
        t.set_simple("related_pin", a.related_pin, true);
        t.set_simple("timing_sense", a.timing_sense, false);
        t.set_simple("timing_type", a.timing_type, false);
        t.add_child(table_group("cell_rise", a.template_name, a.cell_rise));
        t.add_child(table_group("rise_transition", a.template_name, a.rise_transition));
        t.add_child(table_group("cell_fall", a.template_name, a.cell_fall));
        t.add_child(table_group("fall_transition", a.template_name, a.fall_transition));
        p.add_child(t);
      }
      cell.add_child(p);
    }
    lib.add_child(cell);
  }
  validate_library(lib, name);
  return lib;
}

void validate_library(const Group& lib, const std::string& where) {
  std::vector<std::string> mapped;
  for (const auto& a : lib.attributes)
    if (a.name == "voltage_map" && !a.values.empty()) mapped.push_back(a.values[0].text);
  auto fail = [&](const Group& g, const std::string& what) { throw LibertyError(where, g.line, what); };
  // An attribute's own line when it was read from a file, else its group's.
  auto fail_at = [&](const Group& g, const Attribute& a, const std::string& what) {
    throw LibertyError(where, a.line > 0 ? a.line : g.line, what);
  };
  // A present attribute must be one finite number, and not negative; one that
  // does not parse ("abc", "1.2.3", "nan") is an error, never skipped.
  auto nonneg = [&](const Group& g, const std::string& attr, const std::string& ctx) {
    const Attribute* a = g.attribute(attr);
    if (!a) return;
    if (a->values.size() != 1)
      fail_at(g, *a, ctx + ": " + attr + " holds " + std::to_string(a->values.size()) + " values, not one number");
    double v = 0;
    if (!kit::parse_finite_number(a->values[0].text, &v))
      fail_at(g, *a, ctx + ": " + attr + " '" + a->values[0].text + "' is not a finite number");
    if (v < 0) fail_at(g, *a, ctx + ": " + attr + " is negative");
  };
  for (const Group* cell : lib.children_of("cell")) {
    const std::string cn = cell->args.empty() ? "?" : cell->args[0];
    nonneg(*cell, "area", "cell " + cn);
    nonneg(*cell, "cell_leakage_power", "cell " + cn);
    std::vector<std::string> pgs;
    for (const Group* pg : cell->children_of("pg_pin")) {
      const std::string pn = pg->args.empty() ? "?" : pg->args[0];
      pgs.push_back(pn);
      auto vn = pg->simple("voltage_name");
      if (!vn) fail(*pg, "cell " + cn + " pg_pin " + pn + " has no voltage_name");
      if (std::find(mapped.begin(), mapped.end(), *vn) == mapped.end())
        fail(*pg, "cell " + cn + " pg_pin " + pn + ": voltage_name " + *vn + " has no voltage_map");
      if (!pg->simple("pg_type")) fail(*pg, "cell " + cn + " pg_pin " + pn + " has no pg_type");
    }
    for (const auto& need : kit::pg_pin_names())
      if (std::find(pgs.begin(), pgs.end(), need) == pgs.end()) fail(*cell, "cell " + cn + " has no pg_pin " + need);
    for (const Group* lp : cell->children_of("leakage_power")) nonneg(*lp, "value", "cell " + cn + " leakage_power");
    for (const Group* ff : cell->children_of("ff")) {
      if (ff->args.size() != 2) fail(*ff, "cell " + cn + " ff group needs two names (the state and its complement)");
      for (const char* a : {"clocked_on", "next_state"})
        if (!ff->simple(a)) fail(*ff, "cell " + cn + " ff group has no " + a);
    }
    for (const Group* pin : cell->children_of("pin")) {
      const std::string ctx = "cell " + cn + " pin " + (pin->args.empty() ? "?" : pin->args[0]);
      for (const char* a : {"capacitance", "rise_capacitance", "fall_capacitance", "max_transition", "max_capacitance"})
        nonneg(*pin, a, ctx);
      for (const char* a : {"related_power_pin", "related_ground_pin"}) {
        auto v = pin->simple(a);
        if (!v) fail(*pin, ctx + " has no " + a);
        if (std::find(pgs.begin(), pgs.end(), *v) == pgs.end()) fail(*pin, ctx + ": " + a + " " + *v + " is not a pg_pin");
      }
      // Internal power may be negative (the kit's own fall_power and input
      // rise_power hold such values), but every row must parse and be finite.
      for (const Group* ip : pin->children_of("internal_power")) {
        for (const std::string pt : {"rise_power", "fall_power"}) {
          const Group* table = ip->child(pt);
          if (!table) fail(*ip, ctx + " internal_power has no " + pt);
          const Attribute* vals = table->attribute("values");
          if (!vals) fail(*table, ctx + " " + pt + " has no values");
          for (size_t r = 0; r < vals->values.size(); ++r) {
            std::vector<double> row;
            try {
              row = parse_number_list(vals->values[r].text);
            } catch (const std::invalid_argument& e) {
              fail_at(*table, *vals, ctx + " " + pt + " values row " + std::to_string(r + 1) + " does not parse: " + e.what());
            }
            for (double x : row)
              if (!std::isfinite(x)) fail_at(*table, *vals, ctx + " " + pt + " holds a value that is not finite");
          }
        }
      }
      for (const Group* t : pin->children_of("timing")) {
        // Every row of every table must parse; only the transitions must also
        // be non-negative (cell_rise and cell_fall may be negative).
        for (const std::string tt : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
          const Group* table = t->child(tt);
          if (!table) continue;
          const Attribute* vals = table->attribute("values");
          if (!vals) fail(*table, ctx + " " + tt + " has no values");
          const bool transition = tt == "rise_transition" || tt == "fall_transition";
          for (size_t r = 0; r < vals->values.size(); ++r) {
            const std::string row_ctx = ctx + " " + tt + " values row " + std::to_string(r + 1);
            std::vector<double> row;
            try {
              row = parse_number_list(vals->values[r].text);
            } catch (const std::invalid_argument& e) {
              fail_at(*table, *vals, row_ctx + " does not parse: " + e.what());
            }
            for (double x : row) {
              if (!std::isfinite(x)) fail_at(*table, *vals, row_ctx + " holds a value that is not finite");
              if (transition && x < 0) fail_at(*table, *vals, ctx + " " + tt + " holds a negative value");
            }
          }
        }
        // Constraint tables: setup and hold may be negative (hold often is),
        // a min_pulse_width may not. Each row must parse and be finite, and
        // the table's own indexes must give its shape: one row a point of
        // index_1 with one value a point of index_2, or with no index_2 one
        // row of index_1's length.
        const auto type = t->simple("timing_type");
        const bool pulse = type && *type == "min_pulse_width";
        const bool constraint = pulse || (type && (*type == "setup_rising" || *type == "hold_rising"));
        for (const std::string tt : {"rise_constraint", "fall_constraint"}) {
          const Group* table = t->child(tt);
          if (!table) {
            if (constraint) fail(*t, ctx + " " + *type + " timing has no " + tt);
            continue;
          }
          const Attribute* vals = table->attribute("values");
          if (!vals) fail(*table, ctx + " " + tt + " has no values");
          auto index = [&](const char* name) -> std::optional<std::vector<double>> {
            const Attribute* a = table->attribute(name);
            if (!a) return std::nullopt;
            try {
              if (a->values.size() != 1) throw std::invalid_argument("not one list");
              return parse_number_list(a->values[0].text);
            } catch (const std::invalid_argument& e) {
              fail_at(*table, *a, ctx + " " + tt + " " + name + " does not parse: " + e.what());
            }
            return std::nullopt;
          };
          const auto i1 = index("index_1"), i2 = index("index_2");
          std::vector<std::vector<double>> rows;
          for (size_t r = 0; r < vals->values.size(); ++r) {
            const std::string row_ctx = ctx + " " + tt + " values row " + std::to_string(r + 1);
            try {
              rows.push_back(parse_number_list(vals->values[r].text));
            } catch (const std::invalid_argument& e) {
              fail_at(*table, *vals, row_ctx + " does not parse: " + e.what());
            }
            for (double x : rows.back()) {
              if (!std::isfinite(x)) fail_at(*table, *vals, row_ctx + " holds a value that is not finite");
              if (pulse && x < 0) fail_at(*table, *vals, ctx + " min_pulse_width " + tt + " holds a negative value");
            }
          }
          if (i1 && i2) {
            if (rows.size() != i1->size())
              fail_at(*table, *vals, ctx + " " + tt + " has " + std::to_string(rows.size()) + " rows for " +
                                         std::to_string(i1->size()) + " points of index_1");
            for (const auto& r : rows)
              if (r.size() != i2->size())
                fail_at(*table, *vals, ctx + " " + tt + " has a row of " + std::to_string(r.size()) + " values for " +
                                           std::to_string(i2->size()) + " points of index_2");
          } else if (i1 && (rows.size() != 1 || rows[0].size() != i1->size())) {
            fail_at(*table, *vals, ctx + " " + tt + " values are not one row of index_1's length");
          }
        }
      }
    }
  }
}

}  // namespace tockchar::liberty
