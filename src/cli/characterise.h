// The main job: inputs -> ngspice runs -> fitted tables -> one Liberty file a
// cell and corner. All inputs are checked before anything is written.
#pragma once

#include <string>
#include <vector>

#include "kit/inputs.h"
#include "liberty/library_builder.h"

namespace tockchar::cli {

struct RunOptions {
  std::string cells_file;
  std::string corners_file;
  std::string out_dir;        // Liberty files and the run report
  std::string templates_dir;  // deck templates
  std::string run_root;       // worker folders
  std::string cache_dir;      // ngspice log cache; empty: none
  int workers = 0;            // 0: the core count
  int dense_parts = 4;        // each grid interval split in 4: 3 sub-points inside it
  double fit_floor = 0.040;   // library time units: the fit's relative-error floor (40 ps)
  double kit_median_limit = 0.25;  // the specification's limit on each class's median error
};

struct TableReport {
  std::string cell, corner, arc, table;
  int samples;
  double max_abs_residual, max_rel_residual;
  double worst_x, worst_y;
};

struct Miss {
  std::string cell, corner, cls;
  double median, limit;
};

struct Report {
  std::string path, text;
};

struct RunSummary {
  std::vector<Miss> misses;     // left out of the written library
  std::vector<Report> reports;  // kit-median reports
  std::vector<std::string> written;  // Liberty files
  std::vector<TableReport> fits;
  int jobs = 0;
  int cache_hits = 0;
};

// Throws kit::InputError (and the stage errors) on any failure; a failure in
// the checking phase leaves out_dir untouched.
RunSummary characterise(const RunOptions& opt);

// Liberty file name of a cell at a corner: <cell>__<corner>.lib
std::string liberty_file_name(const std::string& cell, const std::string& corner);

}  // namespace tockchar::cli
