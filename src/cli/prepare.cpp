#include "cli/prepare.h"

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>

#include "check/twin_gate.h"
#include "kit/extract.h"
#include "kit/trimmed_models.h"

namespace tockchar::cli {
namespace fs = std::filesystem;
using kit::InputError;

namespace {

std::vector<PreparedCorner> prepare_corners(const std::vector<kit::Corner>& corners_in, PreparedInputs& in) {
  std::map<std::string, kit::KitCatalogue> catalogues;  // by the kit's Liberty folder
  std::vector<PreparedCorner> corners;
  for (const auto& c : corners_in) {
    PreparedCorner pc;
    pc.corner = c;
    pc.models = kit::resolve_models(c);
    const std::string header_path = kit::hd_liberty_path(c);
    pc.lef = kit::hd_lef_path(c);
    pc.header = &in.read_kit_liberty(header_path);
    const std::string dir = kit::hd_liberty_dir(c);
    if (!catalogues.count(dir)) catalogues.emplace(dir, kit::KitCatalogue::read(dir));
    const auto& cat = catalogues.at(dir);
    pc.kit_table = cat.at(c.process, c.voltage, c.temperature);
    pc.kit_lowest = cat.lowest_temperature();
    pc.kit_highest = cat.highest_temperature();
    corners.push_back(pc);
  }
  return corners;
}

// A cell of class extracted takes Magic's extraction of its twin's layout
// (kit::extract_twin_netlist, in a fresh folder under `extract_folder`,
// once: the layout is the same at every corner) instead of a netlist file.
// A sequential cell's inputs are its ff's clocked_on and next_state and the
// pins its functions name, less the ff's state names (Q=IQ names IQ).
std::vector<PreparedCell> prepare_cells(const std::vector<kit::CellSpec>& cells_in, const std::vector<PreparedCorner>& corners,
                                        const std::string& extract_folder) {
  std::vector<PreparedCell> cells;
  for (const auto& spec : cells_in) {
    PreparedCell pc;
    pc.spec = spec;
    std::set<std::string> ins;
    for (const auto& o : spec.outputs) {
      try {
        auto e = liberty::BoolExpr::parse(o.function);
        ins.insert(e.inputs().begin(), e.inputs().end());
        pc.functions.emplace(o.pin, e);
      } catch (const std::invalid_argument& e) {
        throw InputError(spec.file, spec.line, e.what());
      }
      pc.outputs.push_back(o.pin);
    }
    if (spec.ff) {
      ins.erase(spec.ff->state);
      ins.erase(spec.ff->state_n);
      ins.insert(spec.ff->clocked_on);
      ins.insert(spec.ff->next_state);
    }
    pc.inputs.assign(ins.begin(), ins.end());
    if (pc.inputs.empty()) throw InputError(spec.file, spec.line, "cell '" + spec.name + "' has no input");
    std::map<std::string, kit::Subckt> subckts;
    if (spec.netlist_class == "extracted") {
      subckts.emplace(spec.name, kit::extract_twin_netlist(spec, corners.front().corner, extract_folder));
    } else {
      if (!fs::is_regular_file(spec.netlist)) throw InputError(spec.file, spec.line, "netlist not found: " + spec.netlist);
      subckts = kit::read_subckts(spec.netlist);
    }
    kit::check_cell_against_netlist(spec, subckts, pc.inputs);
    pc.subckt = subckts.at(spec.name);
    for (const auto& c : corners) {
      if (!c.header->library().child("cell", spec.twin))
        throw InputError(spec.file, spec.line, "twin '" + spec.twin + "' is not a cell of " + c.header->file());
      pc.area = kit::twin_area_from_lef(c.lef, spec.twin);
    }
    cells.push_back(pc);
  }
  return cells;
}

}  // namespace

const kit::KitHeader& PreparedInputs::read_kit_liberty(const std::string& path) {
  auto it = kit_libraries.find(path);
  if (it == kit_libraries.end()) it = kit_libraries.emplace(path, std::make_unique<kit::KitHeader>(kit::KitHeader::read(path))).first;
  return *it->second;
}

std::vector<std::pair<std::string, std::string>> parse_sample(const std::string& path, const std::vector<kit::CellSpec>& cells,
                                                              const std::vector<kit::Corner>& corners) {
  std::ifstream in(path);
  if (!in) throw InputError(path, 0, "cannot open the sample file");
  std::vector<std::pair<std::string, std::string>> out;
  std::string line;
  int ln = 0;
  while (std::getline(in, line)) {
    ++ln;
    if (auto h = line.find('#'); h != std::string::npos) line.erase(h);
    std::istringstream ls(line);
    std::vector<std::string> w;
    for (std::string t; ls >> t;) w.push_back(t);
    if (w.empty()) continue;
    if (w.size() != 2) throw InputError(path, ln, "expected: cell corner");
    bool cell_known = false, corner_known = false;
    for (const auto& c : cells) cell_known = cell_known || c.name == w[0];
    for (const auto& c : corners) corner_known = corner_known || c.name == w[1];
    if (!cell_known) throw InputError(path, ln, "cell '" + w[0] + "' is not in the cell list");
    if (!corner_known) throw InputError(path, ln, "corner '" + w[1] + "' is not in the corner file");
    for (const auto& p : out)
      if (p.first == w[0] && p.second == w[1]) throw InputError(path, ln, "pair " + w[0] + " " + w[1] + " is listed twice");
    out.emplace_back(w[0], w[1]);
  }
  if (out.empty()) throw InputError(path, 0, "the sample names no pair");
  return out;
}

// Each cell in a fresh folder outside the repository, removed afterwards.
void run_twin_gates(const std::vector<PreparedCell>& cells) {
  for (const auto& c : cells) {
    // An extracted cell's netlist is the twin's layout itself: nothing to compare.
    if (c.spec.netlist_class == "extracted") continue;
    std::string tmpl = (fs::temp_directory_path() / "tockchar_twin_XXXXXX").string();
    if (!mkdtemp(tmpl.data())) throw InputError(c.spec.file, c.spec.line, "cannot make a folder for the twin gate");
    check::TwinResult r;
    try {
      r = check::run_twin_gate(c.spec.twin, c.spec.netlist, c.spec.name, tmpl);
    } catch (...) {
      fs::remove_all(tmpl);
      throw;
    }
    fs::remove_all(tmpl);
    if (!r.passed)
      throw InputError(c.spec.file, c.spec.line,
                       "twin gate: netgen finds " + c.spec.name + " unlike the kit's layout of " + c.spec.twin +
                           (r.property_errors ? " (property errors)" : " (circuits do not match uniquely)"));
  }
}

std::unique_ptr<PreparedInputs> prepare_inputs(const RunOptions& opt) {
  auto in = std::make_unique<PreparedInputs>();
  const auto cells_in = kit::parse_cell_list(opt.cells_file);
  const auto corners_in = kit::parse_corner_file(opt.corners_file);
  std::vector<std::pair<std::string, std::string>> wanted;
  if (!opt.sample_file.empty()) wanted = parse_sample(opt.sample_file, cells_in, corners_in);
  in->corners = prepare_corners(corners_in, *in);
  in->cells = prepare_cells(cells_in, in->corners, opt.run_root + "/extracted");
  // Each corner's models_fet.spice cut to the devices the cells use, beside
  // the cache (or the run folders): the same cut keeps the same path, so a
  // warm run finds its decks in the cache.
  std::set<std::string> devices;
  for (const auto& c : in->cells)
    for (const auto& d : kit::devices_of(c.subckt)) devices.insert(d);
  const std::string folder = (opt.cache_dir.empty() ? opt.run_root : opt.cache_dir) + "/models";
  std::map<std::string, std::string> cut;  // each model file is cut once
  for (auto& c : in->corners) kit::use_trimmed_fet_models(c.models, devices, folder, &cut);
  for (size_t k = 0; k < in->corners.size(); ++k)
    for (size_t c = 0; c < in->cells.size(); ++c) {
      bool in_sample = wanted.empty();
      for (const auto& w : wanted)
        in_sample = in_sample || (w.first == in->cells[c].spec.name && w.second == in->corners[k].corner.name);
      if (in_sample) in->pairs.emplace_back(c, k);
    }
  return in;
}

}  // namespace tockchar::cli
