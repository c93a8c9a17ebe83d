// Arc names in one place: "cell_rise__A__Y" = table, related pin, pin;
// "cell_rise__S__X__positive_unate" when the pair has two timing groups.
#pragma once

#include <string>

namespace tockchar::measure {

struct ArcName {
  std::string table;        // cell_rise, cell_fall, rise_transition, fall_transition, ...
  std::string related_pin;  // A
  std::string pin;          // Y
  std::string group;        // optional: the timing_sense, when the pin pair has two groups (mux2's S)
};

std::string arc_name(const ArcName& a);
// Throws std::invalid_argument unless the text has three or four non-empty parts.
ArcName parse_arc_name(const std::string& text);

}  // namespace tockchar::measure
