// The texts the main job writes beside its Liberty files: each (cell,
// corner)'s report, and the Liberty's header comment.
#pragma once

#include <optional>
#include <string>
#include <vector>

#include "check/kit_median.h"
#include "cli/characterise.h"
#include "cli/prepare.h"

namespace tockchar::cli {

// "%.*f"
std::string fixed(double v, int digits);

// The report: the corner (process section, voltage, temperature, header
// Liberty, the kit's temperature range and whether this corner extrapolates
// the models), the kit median or the statement that the kit has no table at
// this corner, and each table's fit as a fraction of its bound.
std::string report_text(const PreparedCell& cell, const PreparedCorner& corner,
                        const std::optional<check::KitMedianResult>& km, const std::vector<TableReport>& fits,
                        const std::vector<std::string>& arc_lines);

// The Liberty file's first line: what the library is and where its parts
// come from; at a corner below the kit's lowest temperature, that it
// extrapolates the models.
std::string liberty_comment(const std::string& cell, const PreparedCorner& corner);

}  // namespace tockchar::cli
