// Merges per-cell Liberty files of one corner into one library. Their
// headers must agree (the table templates aside: the merged library takes the
// union of the files' lu_table_template and power_lut_template groups, and a
// template of one name must be the same in every file); the cells are taken
// in the order given.
#pragma once

#include <string>
#include <vector>

#include "liberty/group.h"

namespace tockchar::cli {

liberty::Group merge_libraries(const std::vector<std::string>& files, const std::string& name);

}  // namespace tockchar::cli
