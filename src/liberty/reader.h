// Liberty reader: text -> Group tree. Reads the kit's 13 MB hd libraries (for
// their headers and twin cells) and the project's own output (for checks).
#pragma once

#include <string>

#include "liberty/group.h"

namespace tockchar::liberty {

// Throws LibertyError(file, line, what) on any syntax it does not know.
Group parse_liberty(const std::string& text, const std::string& file);
Group read_liberty_file(const std::string& path);

}  // namespace tockchar::liberty
