// One strict number parser for every number tockchar reads from a file: the
// whole token must be a finite number ("1.8", "-40", "1e-3"); trailing text
// ("1.8x"), an empty token, "nan" and "inf" are refused.
#pragma once

#include <string>

namespace tockchar::kit {

bool parse_finite_number(const std::string& token, double* value);

}  // namespace tockchar::kit
