// The main job: inputs -> ngspice runs -> fitted tables -> one Liberty file a
// cell and corner, and its report. All inputs are checked before anything is
// written. The orchestration only: each arc kind is a unit of src/arcs/.
#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "fit/table_fit.h"
#include "kit/inputs.h"

namespace tockchar::cli {

struct RunOptions {
  std::string cells_file;
  std::string corners_file;
  std::string sample_file;    // empty: every cell at every corner; else the (cell, corner) pairs it names
  std::string out_dir;        // Liberty files and the reports
  std::string templates_dir;  // deck templates
  std::string run_root;       // worker folders
  std::string cache_dir;      // ngspice log cache; empty: none
  int workers = 0;            // 0: the core count
  int dense_parts = 4;        // each grid interval split in 4: 3 sub-points inside it
  int points_per_deck = 0;    // loads a delay deck sweeps; 0: every load of its slew (make bench also runs 1)
  bool twin_gate = true;      // Magic and netgen compare each netlist with its twin's layout before any run
  // Lawson's iterations a table. The fit minimises each table's worst
  // residual in units of its unseen-point bound (check::table_bound), and a
  // table whose fit misses that bound at a point it was fitted to is left out.
  int fit_iterations = 200;
  double kit_median_limit = 0.25;  // the specification's limit on each class's median error
  std::ostream* progress = nullptr;  // a line as each (cell, corner) finishes
};

struct TableReport {
  std::string cell, corner, arc, table;  // table: a timing table, rise_power, fall_power or input_pin_power
  int samples = 0;
  int iterations = 0;
  double max_abs_residual = 0, max_bound_ratio = 0;
  double worst_x = 0, worst_y = 0;
};

// A class left out of the written library: a kit-median class (figure: its
// median relative error) or a fitted table (class "fit:<table>__<pin>__<pin>";
// figure: its worst residual as a fraction of the bound).
struct Miss {
  std::string cell, corner, cls;
  double figure, limit;
};

struct RunSummary {
  std::vector<Miss> misses;
  std::vector<std::string> written;  // Liberty files and reports
  std::vector<TableReport> fits;
  int jobs = 0;
  int cache_hits = 0;
  int step_retries = 0;         // runs made again with a perturbed max step after "Timestep too small"
  double analysis_seconds = 0;  // ngspice's own analysis time, summed over the runs made (not the cache hits)
  double job_seconds = 0;       // the workers' time on those runs (process start, model load, analysis, output)
  int workers = 0;
  // The flops' constraint searches (setup_rising, hold_rising, min_pulse_width):
  // their wall time and probes, also counted in the figures above.
  double constraint_seconds = 0;
  int constraint_probes = 0;
};

// Throws kit::InputError (and the stage errors) on any failure; a failure
// anywhere before the writing leaves out_dir untouched.
RunSummary characterise(const RunOptions& opt);

// Liberty file name of a cell at a corner: <cell>__<corner>.lib
std::string liberty_file_name(const std::string& cell, const std::string& corner);
// Report file name of a cell at a corner: report__<cell>__<corner>.txt
std::string report_file_name(const std::string& cell, const std::string& corner);

// The sample file: one `cell corner` pair a line, `#` comments. Each pair
// must name a cell of `cells` and a corner of `corners`, once; InputError
// with file and line otherwise.
std::vector<std::pair<std::string, std::string>> parse_sample(const std::string& path, const std::vector<kit::CellSpec>& cells,
                                                              const std::vector<kit::Corner>& corners);

}  // namespace tockchar::cli
