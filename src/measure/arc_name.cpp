#include "measure/arc_name.h"

#include <stdexcept>
#include <vector>

namespace tockchar::measure {

std::string arc_name(const ArcName& a) {
  if (a.table.empty() || a.related_pin.empty() || a.pin.empty())
    throw std::invalid_argument("arc name needs a table, a related pin and a pin");
  for (const auto* s : {&a.table, &a.related_pin, &a.pin, &a.group})
    if (!s->empty() && (s->find("__") != std::string::npos || s->front() == '_' || s->back() == '_'))
      throw std::invalid_argument("arc name part '" + *s + "' holds '__' or starts or ends with '_'");
  return a.table + "__" + a.related_pin + "__" + a.pin + (a.group.empty() ? "" : "__" + a.group);
}

ArcName parse_arc_name(const std::string& text) {
  std::vector<std::string> parts;
  size_t b = 0;
  for (;;) {
    size_t e = text.find("__", b);
    parts.push_back(text.substr(b, e == std::string::npos ? std::string::npos : e - b));
    if (e == std::string::npos) break;
    b = e + 2;
  }
  if ((parts.size() != 3 && parts.size() != 4) || parts[0].empty() || parts[1].empty() || parts[2].empty() ||
      (parts.size() == 4 && parts[3].empty()))
    throw std::invalid_argument("'" + text + "' is not an arc name table__related_pin__pin[__group]");
  return {parts[0], parts[1], parts[2], parts.size() == 4 ? parts[3] : ""};
}

}  // namespace tockchar::measure
