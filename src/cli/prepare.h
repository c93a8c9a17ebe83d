// The main job's first phase: every input read and checked, nothing written.
// The cell list, the corner file and the sample; for each corner its reduced
// models, header Liberty, LEF and what the kit ships at that corner; for each
// cell its subcircuit, functions and area; the twin gate for each cell.
#pragma once

#include <map>
#include <memory>
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "cli/characterise.h"
#include "kit/catalogue.h"
#include "kit/inputs.h"
#include "kit/kit.h"
#include "kit/kit_header.h"
#include "liberty/function.h"

namespace tockchar::cli {

struct PreparedCorner {
  kit::Corner corner;
  kit::KitModels models;
  const kit::KitHeader* header = nullptr;    // the corner file's header Liberty
  std::string lef;
  std::optional<kit::KitLiberty> kit_table;  // the kit's Liberty at this exact process, voltage and temperature
  double kit_lowest = 0, kit_highest = 0;    // nom_temperature range of the kit's shipped Liberty files
  bool extrapolated() const { return corner.temperature < kit_lowest; }
};

struct PreparedCell {
  kit::CellSpec spec;
  kit::Subckt subckt;
  std::vector<std::string> inputs;  // sorted
  std::vector<std::string> outputs;
  std::map<std::string, liberty::BoolExpr> functions;
  double area = 0;
};

struct PreparedInputs {
  std::vector<PreparedCorner> corners;
  std::vector<PreparedCell> cells;
  // The (cell, corner) pairs to build, by index, corner by corner: the
  // sample's, or every cell at every corner.
  std::vector<std::pair<size_t, size_t>> pairs;
  // Kit Liberty files read so far, by path (the header Liberty and the kit
  // tables judged against); read_kit_liberty reads each once.
  std::map<std::string, std::unique_ptr<kit::KitHeader>> kit_libraries;
  const kit::KitHeader& read_kit_liberty(const std::string& path);
};

// Throws kit::InputError (and the stage errors) for any bad input.
std::unique_ptr<PreparedInputs> prepare_inputs(const RunOptions& opt);

// The twin gate for each cell of class plain: Magic extracts the twin's
// layout, netgen compares it with the cell's netlist, in a fresh folder
// outside the repository. A netlist unlike its twin's layout is an InputError
// naming the cell list's line. A cell of class extracted is skipped: its
// netlist is Magic's extraction of that layout (kit/extract.h).
void run_twin_gates(const std::vector<PreparedCell>& cells);

}  // namespace tockchar::cli
