// Shared by the gate tests: where the main job's library is, the independent
// SPICE reference (decks this test code writes itself, with the kit's full
// .lib section, never tockchar's templates), and OpenSTA's values.
#pragma once

#include <string>
#include <vector>

#include "check/unseen_points.h"
#include "support/test_support.h"  // repo_path, fresh_temp_dir, read_text, write_text, ...

namespace tockchar::testing_support {

// The main job's output folder: $TOCKCHAR_OUT_DIR, else <repo>/out/lib.
std::string out_lib_dir();
std::string main_library();      // out_lib_dir()/inv_1__tt_025C_1v80.lib

struct GridPoint {
  double slew, load;
};

// Off-grid points: fixed fractions of fixed intervals (never 1/4, 1/2 or 3/4,
// which the fit's dense runs use), including the last interval of each axis.
std::vector<GridPoint> unseen_grid_points(const std::vector<double>& index_1, const std::vector<double>& index_2);

struct SpiceReference {
  double delay_in_rise, slew_in_rise, delay_in_fall, slew_in_fall;
  bool output_falls_on_input_rise;
};

// One reference transient a point, for cell inv_1 of `netlist`, at tt 25 C 1.8 V,
// thresholds 50 % and slews 20-80 % (the specification's values, typed here on
// purpose: the reference does not read the kit header tockchar reads). Each
// deck runs through reference::run_deck (support/reference_spice.h): its own
// ngspice launch, output reading and cache, not the product's. Superseded by
// reference::simulate_arc, which puts all points in one deck; kept while
// ReferenceSpice.InverterAtTwoCornersIsSlowerAtSs compares the two.
std::vector<SpiceReference> spice_references(const std::vector<GridPoint>& pts, const std::string& netlist);

// OpenSTA's values for the same points from `library`, for the arc `input` ->
// `output` of `cell`; the table type of each value comes from the SPICE
// reference's output edge.
std::vector<check::UnseenPoint> unseen_points(const std::string& library, const std::string& cell, const std::string& input,
                                              const std::string& output, const std::vector<GridPoint>& pts,
                                              const std::vector<SpiceReference>& refs);

}  // namespace tockchar::testing_support
