// Arc names in one place: "cell_rise__A__Y" = table, related pin, pin.
#pragma once

#include <string>

namespace tockchar::measure {

struct ArcName {
  std::string table;        // cell_rise, cell_fall, rise_transition, fall_transition, ...
  std::string related_pin;  // A
  std::string pin;          // Y
};

std::string arc_name(const ArcName& a);
// Throws std::invalid_argument unless the text has exactly three non-empty parts.
ArcName parse_arc_name(const std::string& text);

}  // namespace tockchar::measure
