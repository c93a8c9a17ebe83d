#include "liberty/group.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <sstream>

namespace tockchar::liberty {

const Attribute* Group::attribute(const std::string& name) const {
  for (const auto& a : attributes)
    if (a.name == name) return &a;
  return nullptr;
}

std::optional<std::string> Group::simple(const std::string& name) const {
  const Attribute* a = attribute(name);
  if (!a || a->values.empty()) return std::nullopt;
  return a->values.front().text;
}

std::optional<double> Group::number(const std::string& name) const {
  auto s = simple(name);
  if (!s) return std::nullopt;
  char* end = nullptr;
  double v = std::strtod(s->c_str(), &end);
  if (end == s->c_str() || *end != '\0') return std::nullopt;
  return v;
}

const Group* Group::child(const std::string& type, const std::string& arg0) const {
  for (const auto& c : children) {
    if (c.type != type) continue;
    if (arg0.empty() || (!c.args.empty() && c.args.front() == arg0)) return &c;
  }
  return nullptr;
}

std::vector<const Group*> Group::children_of(const std::string& type) const {
  std::vector<const Group*> out;
  for (const auto& c : children)
    if (c.type == type) out.push_back(&c);
  return out;
}

Group& Group::add_child(Group g) {
  children.push_back(std::move(g));
  return children.back();
}

void Group::set_simple(const std::string& name, const std::string& text, bool quoted) {
  for (auto& a : attributes) {
    if (a.name == name && !a.complex) {
      a.values = {Value{text, quoted}};
      return;
    }
  }
  attributes.push_back(Attribute{name, false, {Value{text, quoted}}, 0});
}

void Group::set_number(const std::string& name, double v, int digits) {
  set_simple(name, format_number(v, digits), false);
}

void Group::add_complex(const std::string& name, std::vector<Value> values) {
  attributes.push_back(Attribute{name, true, std::move(values), 0});
}

std::string format_number(double v, int digits) {
  if (!std::isfinite(v)) throw std::invalid_argument("format_number: value is not finite");
  // Fixed notation with `digits` significant figures below the point for
  // values under 1, like the kit's "0.0143656000".
  char buf[64];
  double a = std::fabs(v);
  int decimals = digits;
  if (a >= 1.0) {
    int int_digits = static_cast<int>(std::floor(std::log10(a))) + 1;
    decimals = std::max(1, digits - int_digits);
  }
  std::snprintf(buf, sizeof buf, "%.*f", decimals, v);
  std::string s(buf);
  if (s == "-0." + std::string(static_cast<size_t>(decimals), '0')) s = s.substr(1);
  return s;
}

std::vector<double> parse_number_list(const std::string& text) {
  std::vector<double> out;
  std::string item;
  std::stringstream ss(text);
  while (std::getline(ss, item, ',')) {
    size_t b = item.find_first_not_of(" \t\r\n");
    size_t e = item.find_last_not_of(" \t\r\n");
    if (b == std::string::npos) throw std::invalid_argument("empty number in list '" + text + "'");
    std::string t = item.substr(b, e - b + 1);
    char* end = nullptr;
    double v = std::strtod(t.c_str(), &end);
    if (end == t.c_str() || *end != '\0') throw std::invalid_argument("not a number: '" + t + "'");
    out.push_back(v);
  }
  return out;
}

std::string join_numbers(const std::vector<double>& v, int digits) {
  std::string s;
  for (size_t i = 0; i < v.size(); ++i) {
    if (i) s += ", ";
    s += format_number(v[i], digits);
  }
  return s;
}

}  // namespace tockchar::liberty
