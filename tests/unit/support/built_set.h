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

// True when the cell list gives the pair's cell an ff token (a flop,
// reference::Cell::ff): the combinational gates and reference paths leave it
// out, and this prints the skip on stdout naming `gate`, the cell and the
// corner (the sequential gates judge it). Decided by the ff token alone,
// never by a cell's name. A test that skips must still judge at least one
// pair, or fail.
bool skipped_as_flop(const BuiltPair& pair, const std::string& gate);
// built_pairs() without the flops (each skip printed by skipped_as_flop,
// naming `gate`), in the sample's order. Throws when no pair is left: a
// combinational gate that would judge nothing fails.
std::vector<BuiltPair> combinational_pairs(const std::string& gate);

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
// True when misses.txt leaves `cell` out at `corner`: a fit miss at that
// corner, or a timing or capacitance class that misses the kit median at any
// corner (the run leaves such a cell out at every corner). Leakage and the
// power classes go alone.
bool cell_left_out(const std::string& cell, const std::string& corner);

// One timing group of a written library.
struct LibraryArc {
  std::string input, output, timing_sense;
  std::vector<double> index_1, index_2;  // of its cell_rise table
};
std::vector<LibraryArc> library_arcs(const liberty::Group& library, const std::string& cell);

// The side inputs of an arc, as the specification states them: the last
// assignment of the other inputs (in sorted order, lowest first, so the last
// is the highest) under which the cell list's function of the output follows
// the input with the group's sense (the output rises with the input for
// positive_unate, falls for negative_unate); when none does, the first under
// which the output toggles at all. Throws when none does, and for a cell with
// an ff token (a flop has no combinational side inputs).
std::map<std::string, bool> side_inputs(const reference::Cell& cell, const LibraryArc& arc);

// The unseen points' box of slow input slew and light load: the last interval
// of index_1 by the first three of index_2, at fractions 0.15, 0.4, 0.65, 0.9
// of the slew interval and 0.3, 0.85 of each load interval (never 1/4, 1/2 or
// 3/4, which the fit's dense runs use).
std::vector<GridPoint> box_points(const std::vector<double>& index_1, const std::vector<double>& index_2);

// The gate's points of one arc: unseen_grid_points and box_points. For each,
// the independent SPICE reference (reference::simulate_arc at the pair's
// corner) and OpenSTA's report_dcalc on `library`; the table type of each
// value comes from the reference's output edge. Throws for a cell with an ff
// token (the combinational reference does not simulate a flop).
std::vector<check::UnseenPoint> unseen_points_of(const BuiltPair& pair, const std::string& library, const LibraryArc& arc,
                                                 const std::vector<GridPoint>& points);

// ---- power (the internal_power and leakage gates) ----

// A written table, as the library holds it: index_1 (input slew, library
// time unit), index_2 (output load; empty for a one-axis table) and the rows
// of values (one row per index_1 entry; a one-axis table has one row).
struct WrittenTable {
  std::vector<double> index_1, index_2;
  std::vector<std::vector<double>> values;
};
// Reads a table group. Throws when an index or the values are missing or do
// not parse, or the rows do not match the indexes; and when the table's
// template (power_lut_template or lu_table_template of `library`) is absent
// or its variables are not input_transition_time (or input_net_transition)
// then total_output_net_capacitance: the test reads index_1 as slew and
// index_2 as load only when the library says so.
WrittenTable written_table(const liberty::Group& library, const liberty::Group& table, const std::string& where);
// The test's own interpolation of a two-axis table: bilinear in the grid
// cell holding (slew, load), as Liberty tables are read. Throws outside the
// grid (the gates ask for points inside it) and on a one-axis table.
double bilinear_at(const WrittenTable& t, double slew, double load);
// The same for a one-axis table (input-pin power), linear in index_1.
double linear_at(const WrittenTable& t, double slew);

// The library's energy unit in joules: voltage_unit squared times
// capacitive_load_unit (so 1 V and 1 pF give 1e-12: pJ). Its leakage unit in
// watts (leakage_power_unit). Throw on a missing or unknown unit.
double energy_unit_joules(const liberty::Group& library);
double leakage_unit_watts(const liberty::Group& library);

// An output pin's internal_power group for one related pin.
struct OutputPower {
  std::string output, related_pin;
  WrittenTable rise, fall;  // rise_power, fall_power
};
// Every output internal_power group of `cell`, in library order (none when
// the library holds none). Throws when a group lacks related_pin, rise_power
// or fall_power.
std::vector<OutputPower> output_power_groups(const liberty::Group& library, const std::string& cell);
// An input pin's internal_power group (no related_pin; one axis).
struct InputPower {
  std::string input;
  WrittenTable rise, fall;
};
std::vector<InputPower> input_power_groups(const liberty::Group& library, const std::string& cell);

// Off-grid slews of a one-axis table: in every interval of index_1 one
// point at 0.4 (even intervals) or 0.6 (odd) of its width, and in the last
// interval 0.15 and 0.9 as well (never 1/4, 1/2 or 3/4).
std::vector<double> unseen_slews(const std::vector<double>& index_1);

// True when misses.txt lists class `cls` for `cell` at any corner: a class
// that goes alone (leakage, rise_power, fall_power, input_pin_power) is left
// out of the cell's library at every corner once it misses at one.
bool class_listed(const std::string& cell, const std::string& cls);

// The library a left-out cell was written to for inspection:
// out_lib_dir()/left_out/<cell>__<corner>.lib.
std::string left_out_library(const BuiltPair& pair);

// The reference's output power for one related pin of a written library:
// reference::arc_power at the side state (side_inputs) of each of the pin's
// timing groups to `output` in `arcs`, averaged over those groups (mux2's S
// has two). Throws when the pin has no timing group to `output`, and for a
// cell with an ff token.
std::vector<reference::ArcPower> reference_output_power(const BuiltPair& pair, const std::vector<LibraryArc>& arcs,
                                                        const std::string& output, const std::string& related,
                                                        const std::vector<GridPoint>& points);

}  // namespace tockchar::testing_support
