#include "kit/kit_header.h"

#include <cctype>
#include <stdexcept>

#include "kit/number.h"
#include "liberty/reader.h"

namespace tockchar::kit {
using liberty::Group;
using liberty::LibertyError;

namespace {

std::string lower(const std::string& s) {
  std::string out;
  for (char c : s) out += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return out;
}

std::string trim(const std::string& s) {
  const auto b = s.find_first_not_of(" \t\r\n");
  if (b == std::string::npos) return "";
  const auto e = s.find_last_not_of(" \t\r\n");
  return s.substr(b, e - b + 1);
}

// Splits "<number><prefix><base>" (case ignored, white space allowed between
// the number and the unit) into the number's text and the prefix's scale.
struct SplitUnit {
  std::string number;  // trimmed; empty when the text has none
  double scale;
};

SplitUnit split_unit(const std::string& text, const std::string& base) {
  const std::string t = lower(trim(text));
  const std::string b = lower(base);
  if (b.empty() || t.size() < b.size() || t.compare(t.size() - b.size(), b.size(), b) != 0)
    throw std::invalid_argument("unit '" + text + "' is not in " + base);
  std::string rest = t.substr(0, t.size() - b.size());
  double scale = 1;
  if (!rest.empty() && std::isalpha(static_cast<unsigned char>(rest.back()))) {
    switch (rest.back()) {
      case 'm': scale = 1e-3; break;
      case 'u': scale = 1e-6; break;
      case 'n': scale = 1e-9; break;
      case 'p': scale = 1e-12; break;
      case 'f': scale = 1e-15; break;
      case 'k': scale = 1e3; break;
      default: throw std::invalid_argument("unit '" + text + "' has an unknown prefix");
    }
    rest.pop_back();
  }
  return {trim(rest), scale};
}

}  // namespace

double parse_unit(const std::string& text, const std::string& base) {
  const SplitUnit u = split_unit(text, base);
  if (u.number.empty()) throw std::invalid_argument("unit '" + text + "' has no number (e.g. \"1" + text + "\")");
  double mult = 0;
  if (!parse_finite_number(u.number, &mult) || !(mult > 0))
    throw std::invalid_argument("unit '" + text + "': '" + u.number + "' is not a finite positive number");
  return mult * u.scale;
}

double unit_scale(const std::string& text, const std::string& base) {
  const SplitUnit u = split_unit(text, base);
  if (!u.number.empty())
    throw std::invalid_argument("unit name '" + text + "' carries text before its unit ('" + u.number + "')");
  return u.scale;
}

KitHeader KitHeader::read(const std::string& path) {
  KitHeader h;
  h.file_ = path;
  h.lib_ = liberty::read_liberty_file(path);
  const Group& L = h.lib_;
  auto num = [&](const char* name) {
    const auto* a = L.attribute(name);
    if (!a || a->values.size() != 1) throw LibertyError(path, L.line, std::string("kit header has no '") + name + "'");
    double v = 0;
    if (!parse_finite_number(a->values[0].text, &v))
      throw LibertyError(path, a->line, std::string(name) + ": '" + a->values[0].text + "' is not a finite number");
    return v;
  };
  auto pct = [&](const char* name) { return num(name) / 100.0; };
  h.th_.input_rise = pct("input_threshold_pct_rise");
  h.th_.input_fall = pct("input_threshold_pct_fall");
  h.th_.output_rise = pct("output_threshold_pct_rise");
  h.th_.output_fall = pct("output_threshold_pct_fall");
  h.th_.slew_lower_rise = pct("slew_lower_threshold_pct_rise");
  h.th_.slew_upper_rise = pct("slew_upper_threshold_pct_rise");
  h.th_.slew_lower_fall = pct("slew_lower_threshold_pct_fall");
  h.th_.slew_upper_fall = pct("slew_upper_threshold_pct_fall");
  h.th_.slew_derate = num("slew_derate_from_library");
  auto unit = [&](const char* name, const char* base) {
    const auto* a = L.attribute(name);
    if (!a || a->values.size() != 1) throw LibertyError(path, L.line, std::string("kit header has no '") + name + "'");
    try {
      return parse_unit(a->values[0].text, base);
    } catch (const std::invalid_argument& e) {
      throw LibertyError(path, a->line, std::string(name) + ": " + e.what());
    }
  };
  h.units_.time = unit("time_unit", "s");
  h.units_.voltage = unit("voltage_unit", "V");
  h.units_.leakage_power = unit("leakage_power_unit", "W");
  h.units_.current = unit("current_unit", "A");
  const auto* cap = L.attribute("capacitive_load_unit");
  if (!cap || cap->values.size() != 2) throw LibertyError(path, L.line, "kit header has no capacitive_load_unit(n, unit)");
  double cap_count = 0;
  if (!parse_finite_number(cap->values[0].text, &cap_count) || !(cap_count > 0))
    throw LibertyError(path, cap->line,
                       "capacitive_load_unit: '" + cap->values[0].text + "' is not a finite positive number");
  try {
    h.units_.capacitance = cap_count * unit_scale(cap->values[1].text, "f");
  } catch (const std::invalid_argument& e) {
    throw LibertyError(path, cap->line, std::string("capacitive_load_unit: ") + e.what());
  }
  // Every voltage_map is checked here, before any run: (name, one finite
  // number). voltage_map() checks the one it is asked for again.
  for (const auto& a : L.attributes) {
    if (a.name != "voltage_map") continue;
    double v = 0;
    if (a.values.size() != 2) throw LibertyError(path, a.line, "voltage_map is not (name, voltage)");
    if (!parse_finite_number(a.values[1].text, &v))
      throw LibertyError(path, a.line,
                         "voltage_map " + a.values[0].text + ": '" + a.values[1].text + "' is not a finite number");
  }
  return h;
}

const Group& KitHeader::twin(const std::string& name) const {
  const Group* c = lib_.child("cell", name);
  if (!c) throw LibertyError(file_, 0, "the kit library has no cell '" + name + "'");
  return *c;
}

DelayGrid KitHeader::delay_grid(const std::string& twin_name) const {
  const Group& cell = twin(twin_name);
  for (const Group& pin : cell.children) {
    if (pin.type != "pin") continue;
    for (const Group* t : pin.children_of("timing")) {
      const Group* table = t->child("cell_rise");
      if (!table) continue;
      const auto* i1 = table->attribute("index_1");
      const auto* i2 = table->attribute("index_2");
      if (!i1 || !i2 || i1->values.empty() || i2->values.empty() || table->args.empty())
        throw LibertyError(file_, table->line, "twin '" + twin_name + "' cell_rise has no index_1/index_2");
      DelayGrid g;
      g.template_name = table->args.front();
      g.index_1 = liberty::parse_number_list(i1->values.front().text);
      g.index_2 = liberty::parse_number_list(i2->values.front().text);
      return g;
    }
  }
  throw LibertyError(file_, cell.line, "twin '" + twin_name + "' has no cell_rise table");
}

DelayGrid KitHeader::power_grid(const std::string& twin_name) const {
  const Group& cell = twin(twin_name);
  for (const Group* pin : cell.children_of("pin")) {
    if (pin->simple("direction") != std::string("output")) continue;
    for (const Group* ip : pin->children_of("internal_power")) {
      const Group* table = ip->child("rise_power");
      if (!table) continue;
      const auto* i1 = table->attribute("index_1");
      const auto* i2 = table->attribute("index_2");
      if (!i1 || !i2 || i1->values.empty() || i2->values.empty() || table->args.empty())
        throw LibertyError(file_, table->line, "twin '" + twin_name + "' rise_power has no index_1/index_2");
      DelayGrid g;
      g.template_name = table->args.front();
      g.index_1 = liberty::parse_number_list(i1->values.front().text);
      g.index_2 = liberty::parse_number_list(i2->values.front().text);
      return g;
    }
  }
  throw LibertyError(file_, cell.line, "twin '" + twin_name + "' has no internal_power rise_power table on an output pin");
}

DelayGrid KitHeader::input_power_axis(const std::string& twin_name, const std::string& pin_name) const {
  const Group& cell = twin(twin_name);
  const Group* pin = cell.child("pin", pin_name);
  if (!pin) throw LibertyError(file_, cell.line, "twin '" + twin_name + "' has no pin " + pin_name);
  for (const Group* ip : pin->children_of("internal_power")) {
    const Group* table = ip->child("rise_power");
    if (!table) continue;
    const auto* i1 = table->attribute("index_1");
    if (!i1 || i1->values.empty() || table->args.empty())
      throw LibertyError(file_, table->line, "twin '" + twin_name + "' pin " + pin_name + " rise_power has no index_1");
    DelayGrid g;
    g.template_name = table->args.front();
    g.index_1 = liberty::parse_number_list(i1->values.front().text);
    return g;
  }
  throw LibertyError(file_, pin->line, "twin '" + twin_name + "' pin " + pin_name + " has no internal_power rise_power table");
}

double KitHeader::voltage_map(const std::string& name) const {
  for (const auto& a : lib_.attributes) {
    if (a.name != "voltage_map" || a.values.size() != 2 || a.values[0].text != name) continue;
    double v = 0;
    if (!parse_finite_number(a.values[1].text, &v))
      throw LibertyError(file_, a.line, "voltage_map " + name + ": '" + a.values[1].text + "' is not a finite number");
    return v;
  }
  throw LibertyError(file_, lib_.line, "kit header has no voltage_map for '" + name + "'");
}

}  // namespace tockchar::kit
