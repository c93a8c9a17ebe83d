// Liberty reader: text -> Group tree. Reads the kit's 13 MB hd libraries (for
// their headers and twin cells) and the project's own output (for checks).
#pragma once

#include <string>

#include "liberty/group.h"
#include "liberty/library_builder.h"

namespace tockchar::liberty {

// Throws LibertyError(file, line, what) on any syntax it does not know.
Group parse_liberty(const std::string& text, const std::string& file);
Group read_liberty_file(const std::string& path);

// A cell group read back into the data build_library writes it from: area,
// leakage states, the ff group, input pins (capacitances, clock, internal
// power, setup/hold constraints and min_pulse_width, each table with its own
// indexes) and output pins (function, limits, internal power, timing arcs).
// Throws LibertyError(file, line, what) when an attribute or table it needs is
// missing, does not parse, or its values do not fit its indexes.
CellData cell_data_of(const Group& cell, const std::string& file);

}  // namespace tockchar::liberty
