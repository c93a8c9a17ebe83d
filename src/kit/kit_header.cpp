#include "kit/kit_header.h"

#include <cctype>
#include <cstdlib>

#include "liberty/reader.h"

namespace tockchar::kit {
using liberty::Group;
using liberty::LibertyError;

double parse_unit(const std::string& text, const std::string& base) {
  char* end = nullptr;
  double mult = std::strtod(text.c_str(), &end);
  if (end == text.c_str()) mult = 1.0;
  std::string rest(end);
  while (!rest.empty() && std::isspace(static_cast<unsigned char>(rest.front()))) rest.erase(rest.begin());
  std::string lower;
  for (char c : rest) lower += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  std::string b;
  for (char c : base) b += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  if (lower.size() < b.size() || lower.substr(lower.size() - b.size()) != b)
    throw std::invalid_argument("unit '" + text + "' is not in " + base);
  std::string prefix = lower.substr(0, lower.size() - b.size());
  double scale;
  if (prefix.empty()) scale = 1;
  else if (prefix == "m") scale = 1e-3;
  else if (prefix == "u") scale = 1e-6;
  else if (prefix == "n") scale = 1e-9;
  else if (prefix == "p") scale = 1e-12;
  else if (prefix == "f") scale = 1e-15;
  else if (prefix == "k") scale = 1e3;
  else throw std::invalid_argument("unit '" + text + "' has an unknown prefix");
  return mult * scale;
}

KitHeader KitHeader::read(const std::string& path) {
  KitHeader h;
  h.file_ = path;
  h.lib_ = liberty::read_liberty_file(path);
  const Group& L = h.lib_;
  auto num = [&](const char* name) {
    auto v = L.number(name);
    if (!v) throw LibertyError(path, L.line, std::string("kit header has no numeric '") + name + "'");
    return *v;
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
    auto s = L.simple(name);
    if (!s) throw LibertyError(path, L.line, std::string("kit header has no '") + name + "'");
    try {
      return parse_unit(*s, base);
    } catch (const std::invalid_argument& e) {
      throw LibertyError(path, L.line, e.what());
    }
  };
  h.units_.time = unit("time_unit", "s");
  h.units_.voltage = unit("voltage_unit", "V");
  h.units_.leakage_power = unit("leakage_power_unit", "W");
  h.units_.current = unit("current_unit", "A");
  const auto* cap = L.attribute("capacitive_load_unit");
  if (!cap || cap->values.size() != 2) throw LibertyError(path, L.line, "kit header has no capacitive_load_unit(n, unit)");
  try {
    h.units_.capacitance = std::stod(cap->values[0].text) * parse_unit(cap->values[1].text, "f");
  } catch (const std::exception& e) {
    throw LibertyError(path, cap->line, std::string("capacitive_load_unit: ") + e.what());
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

double KitHeader::voltage_map(const std::string& name) const {
  for (const auto& a : lib_.attributes) {
    if (a.name == "voltage_map" && a.values.size() == 2 && a.values[0].text == name) return std::stod(a.values[1].text);
  }
  throw LibertyError(file_, lib_.line, "kit header has no voltage_map for '" + name + "'");
}

}  // namespace tockchar::kit
