// Liberty writer: prints a Group tree, four spaces an indent level. Table
// rows (a complex attribute of several quoted values) go one to a line.
#pragma once

#include <ostream>
#include <string>

#include "liberty/group.h"

namespace tockchar::liberty {

void write_liberty(std::ostream& out, const Group& g, int indent = 0);
std::string to_liberty_text(const Group& g);

}  // namespace tockchar::liberty
