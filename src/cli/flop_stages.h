// The main job's stages for flip-flops (cells with an ff token): the
// orchestration of arcs/sequential across every flop pair, and the cell's
// data assembled from the runs. The combinational stages (characterise.cpp)
// never see a flop; the kit median, the leaving out and the writing are the
// same for both.
#pragma once

#include <functional>
#include <string>
#include <vector>

#include "cli/characterise.h"
#include "cli/prepare.h"
#include "deck/decks.h"
#include "kit/kit_header.h"
#include "liberty/library_builder.h"
#include "run/job_pool.h"

namespace tockchar::cli {

struct FlopPair {
  const PreparedCell* cell = nullptr;
  const PreparedCorner* corner = nullptr;
  deck::DeckContext ctx;
  kit::DelayGrid grid, power_grid;
  std::string where() const { return cell->spec.name + " at " + corner->corner.name; }
};

// What one flop pair gave, before the kit median is judged.
struct FlopResult {
  liberty::CellData data;
  std::vector<TableReport> fits;
  std::vector<Miss> misses;  // fits that miss their bound at a point they were fitted to
  bool cell_out = false;
  std::vector<std::string> arc_lines;  // the report's "== arcs ==" lines: criterion, load, probe counts, nodes added
  double constraint_seconds = 0;       // wall time of the constraint searches
  int constraint_probes = 0;
};

// The flops' dense grid: each interval of the delay grid in two (13 x 13 on
// the hd grid), every point measuring the supplies' energy.
inline constexpr int kFlopDenseParts = 2;

// Runs every flop pair's decks through `pool` (counted in `summary`) and
// assembles each pair's cell. Throws on any failed run, as the
// combinational stages do.
std::vector<FlopResult> characterise_flops(const std::vector<FlopPair>& pairs, run::JobPool& pool, RunSummary& summary,
                                           const RunOptions& opt, const std::function<double()>& seconds);

}  // namespace tockchar::cli
