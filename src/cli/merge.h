// Merges per-cell Liberty files of one corner into one library. Their
// headers must agree; the cells are taken in the order given.
#pragma once

#include <string>
#include <vector>

#include "liberty/group.h"

namespace tockchar::cli {

liberty::Group merge_libraries(const std::vector<std::string>& files, const std::string& name);

}  // namespace tockchar::cli
