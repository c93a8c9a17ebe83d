#include "liberty/writer.h"

#include <sstream>

namespace tockchar::liberty {
namespace {

std::string value_text(const Value& v) { return v.quoted ? "\"" + v.text + "\"" : v.text; }

}  // namespace

void write_liberty(std::ostream& out, const Group& g, int indent) {
  const std::string pad(static_cast<size_t>(indent) * 4, ' ');
  const std::string inner(static_cast<size_t>(indent + 1) * 4, ' ');
  out << pad << g.type << " (";
  for (size_t i = 0; i < g.args.size(); ++i) out << (i ? ", " : "") << "\"" << g.args[i] << "\"";
  out << ") {\n";
  for (const auto& a : g.attributes) {
    if (!a.complex) {
      out << inner << a.name << " : " << (a.values.empty() ? std::string("\"\"") : value_text(a.values.front()))
          << ";\n";
      continue;
    }
    out << inner << a.name << "(";
    const bool rows = a.values.size() > 1 && a.values.front().quoted && a.name == "values";
    for (size_t i = 0; i < a.values.size(); ++i) {
      if (i) out << (rows ? ", \\\n" + inner + "    " : std::string(", "));
      out << value_text(a.values[i]);
    }
    out << ");\n";
  }
  for (const auto& c : g.children) write_liberty(out, c, indent + 1);
  out << pad << "}\n";
}

std::string to_liberty_text(const Group& g) {
  std::ostringstream ss;
  write_liberty(ss, g);
  return ss.str();
}

}  // namespace tockchar::liberty
