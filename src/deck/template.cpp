#include "deck/template.h"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>

namespace tockchar::deck {

// Scan left to right; at '{' read a name of [a-z0-9_]; it must close with '}'
// and have a value. Values are inserted as they are (not rescanned).
std::string fill_template(const std::string& text, const std::map<std::string, std::string>& values,
                          const std::string& template_name) {
  std::string out;
  out.reserve(text.size() * 2);
  int line = 1;
  for (size_t i = 0; i < text.size(); ++i) {
    char c = text[i];
    if (c == '\n') ++line;
    if (c != '{') {
      if (c == '}') throw DeckError(template_name + ":" + std::to_string(line), "stray '}'");
      out += c;
      continue;
    }
    size_t j = i + 1;
    while (j < text.size() && (std::islower(static_cast<unsigned char>(text[j])) ||
                               std::isdigit(static_cast<unsigned char>(text[j])) || text[j] == '_'))
      ++j;
    if (j >= text.size() || text[j] != '}' || j == i + 1)
      throw DeckError(template_name + ":" + std::to_string(line), "malformed placeholder");
    std::string name = text.substr(i + 1, j - i - 1);
    auto it = values.find(name);
    if (it == values.end())
      throw DeckError(template_name + ":" + std::to_string(line), "placeholder {" + name + "} has no value");
    out += it->second;
    i = j;
  }
  return out;
}

std::string read_template(const std::string& templates_dir, const std::string& name) {
  std::string path = templates_dir + "/" + name;
  std::ifstream in(path);
  if (!in) throw DeckError(path, "cannot open deck template");
  std::stringstream ss;
  ss << in.rdbuf();
  return ss.str();
}

std::string spice_number(double v) {
  if (!std::isfinite(v)) throw DeckError("spice_number", "value is not finite");
  char buf[40];
  std::snprintf(buf, sizeof buf, "%.9e", v);
  return buf;
}

}  // namespace tockchar::deck
