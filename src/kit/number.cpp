#include "kit/number.h"

#include <cmath>
#include <cstdlib>

namespace tockchar::kit {

bool parse_finite_number(const std::string& token, double* value) {
  if (token.empty()) return false;
  char* end = nullptr;
  const double v = std::strtod(token.c_str(), &end);
  if (end == token.c_str() || *end != '\0' || !std::isfinite(v)) return false;
  *value = v;
  return true;
}

}  // namespace tockchar::kit
