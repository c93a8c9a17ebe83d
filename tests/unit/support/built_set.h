// What the gates judge: the (cell, corner) pairs of the run's sample, read by
// the test code itself from the sample file, the cell list and the corner
// file (support/reference_spice.h's own readers), and the arcs each written
// library holds. No gate names a cell, a pin or a corner: they come from here.
//   $TOCKCHAR_SAMPLE   the sample file (default: ci/sample.txt)
//   $TOCKCHAR_CELLS    the cell list (default: cells/cells.txt)
//   $TOCKCHAR_CORNERS  the corner file (default: corners/corners.txt)
//   $TOCKCHAR_OUT_DIR  the run's output folder (default: out/lib)
#pragma once

#include <map>
#include <string>
#include <vector>

#include "check/unseen_points.h"
#include "liberty/group.h"
#include "support/gate_support.h"
#include "support/reference_spice.h"

namespace tockchar::testing_support {

std::string sample_path();
std::string cell_list_path();
std::string corner_file_path();

struct BuiltPair {
  reference::Cell cell;
  reference::Corner corner;
  std::string header;   // the corner file's sixth column: the header Liberty's name
  std::string library;  // out_lib_dir()/<cell>__<corner>.lib (absent when the run left the cell out)
  std::string report;   // out_lib_dir()/report__<cell>__<corner>.txt
};

// The sample's pairs, in its order. Throws on a garbled line, an unknown cell
// or corner, or an empty sample.
std::vector<BuiltPair> built_pairs();

// The kit's shipped sky130_fd_sc_hd Liberty files, by the test code's own
// scan of each file's header (text before its first cell group):
// nom_voltage, nom_temperature and the process (the first part of
// default_operating_conditions).
struct KitLibertyHeader {
  std::string path, process;
  double voltage = 0, temperature = 0;
};
std::vector<KitLibertyHeader> kit_liberty_headers();
// The kit's Liberty at exactly this corner's process, voltage and
// temperature; empty when the kit has none.
std::string kit_table_at(const reference::Corner& corner);

// The lines of out_lib_dir()/misses.txt that are not comments; throws when
// the file is missing.
std::vector<std::string> miss_lines();
// True when misses.txt leaves `cell` out at `corner` (a timing, capacitance
// or fit class: anything but leakage).
bool cell_left_out(const std::string& cell, const std::string& corner);

// One timing group of a written library.
struct LibraryArc {
  std::string input, output, timing_sense;
  std::vector<double> index_1, index_2;  // of its cell_rise table
};
std::vector<LibraryArc> library_arcs(const liberty::Group& library, const std::string& cell);

// The side inputs of an arc: the first assignment of the other inputs (in
// sorted order, lowest first) under which the cell list's function of the
// output follows the input with the group's sense (the output rises with the
// input for positive_unate, falls for negative_unate); when none does, the
// first under which the output toggles at all. Throws when none does.
std::map<std::string, bool> side_inputs(const reference::Cell& cell, const LibraryArc& arc);

// The unseen points' box of slow input slew and light load: the last interval
// of index_1 by the first three of index_2, at fractions 0.15, 0.4, 0.65, 0.9
// of the slew interval and 0.3, 0.85 of each load interval (never 1/4, 1/2 or
// 3/4, which the fit's dense runs use).
std::vector<GridPoint> box_points(const std::vector<double>& index_1, const std::vector<double>& index_2);

// The gate's points of one arc: unseen_grid_points and box_points. For each,
// the independent SPICE reference (reference::simulate_arc at the pair's
// corner) and OpenSTA's report_dcalc on `library`; the table type of each
// value comes from the reference's output edge.
std::vector<check::UnseenPoint> unseen_points_of(const BuiltPair& pair, const std::string& library, const LibraryArc& arc,
                                                 const std::vector<GridPoint>& points);

}  // namespace tockchar::testing_support
