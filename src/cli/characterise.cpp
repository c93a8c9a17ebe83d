#include "cli/characterise.h"

#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <memory>
#include <optional>
#include <set>
#include <sstream>

#include "arcs/combinational_delay.h"
#include "arcs/leakage.h"
#include "arcs/pin_capacitance.h"
#include "arcs/truth_table.h"
#include "check/kit_median.h"
#include "check/twin_gate.h"
#include "check/unseen_points.h"
#include "deck/decks.h"
#include "kit/catalogue.h"
#include "kit/kit.h"
#include "kit/kit_header.h"
#include "liberty/function.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "measure/arc_name.h"
#include "measure/measure_parser.h"
#include "run/job_pool.h"

namespace tockchar::cli {
namespace fs = std::filesystem;
using kit::InputError;

namespace {

constexpr size_t kMaxLibertyBytes = 50 * 1024;

struct PreparedCorner {
  kit::Corner corner;
  kit::KitModels models;
  const kit::KitHeader* header = nullptr;      // the corner file's header Liberty
  std::string lef;
  std::optional<kit::KitLiberty> kit_table;    // the kit's Liberty at this exact process, voltage and temperature
  double kit_lowest = 0, kit_highest = 0;      // nom_temperature range of the kit's shipped Liberty files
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

// One cell at one corner, and what each stage made of it.
struct Pair {
  const PreparedCell* cell = nullptr;
  const PreparedCorner* corner = nullptr;
  deck::DeckContext ctx;
  kit::DelayGrid grid;
  arcs::LeakagePlan leakage_plan;
  arcs::LeakageResult leakage;
  std::vector<arcs::Arc> arcs;
  arcs::PinCapacitancePlan capacitance_plan;
  std::vector<arcs::DelayPlan> probes, sweeps;
  // Progress: runs, cache hits and ngspice seconds so far, and the jobs of
  // the last stage still running.
  int runs = 0, hits = 0, open_jobs = 0;
  std::string where() const { return cell->spec.name + " at " + corner->corner.name; }
};

// The jobs of many units run as one pool call, so that no worker waits at a
// unit's end; each unit's jobs take a contiguous slice, and each job knows
// its pair for the progress lines.
class Batch {
 public:
  size_t add(const std::vector<run::Job>& jobs, Pair* pair) {
    const size_t first = jobs_.size();
    jobs_.insert(jobs_.end(), jobs.begin(), jobs.end());
    owners_.insert(owners_.end(), jobs.size(), pair);
    pair->open_jobs += static_cast<int>(jobs.size());
    return first;
  }
  std::vector<run::JobResult> slice(size_t first, size_t count) const {
    return {results_.begin() + static_cast<long>(first), results_.begin() + static_cast<long>(first + count)};
  }
  void run(run::JobPool& pool, RunSummary& summary, const std::function<void(Pair&)>& on_pair_done) {
    results_ = pool.run_all(jobs_, [&](size_t i, const run::JobResult& r) {
      Pair& p = *owners_[i];
      ++p.runs;
      p.hits += r.from_cache ? 1 : 0;
      if (--p.open_jobs == 0 && on_pair_done) on_pair_done(p);
    });
    summary.jobs += static_cast<int>(jobs_.size());
    for (size_t i = 0; i < results_.size(); ++i) {
      summary.cache_hits += results_[i].from_cache ? 1 : 0;
      if (!results_[i].from_cache && results_[i].status == 0)
        summary.analysis_seconds += measure::analysis_seconds(results_[i].log, jobs_[i].name);
    }
  }

 private:
  std::vector<run::Job> jobs_;
  std::vector<Pair*> owners_;
  std::vector<run::JobResult> results_;
};

void write_checked(const std::string& path, const std::string& text) {
  std::ofstream f(path, std::ios::binary | std::ios::trunc);
  if (!f) throw liberty::LibertyError(path, 0, "cannot open for writing");
  f << text;
  f.close();
  if (!f) throw liberty::LibertyError(path, 0, "cannot write");
}

std::string fixed(double v, int digits) {
  char buf[64];
  std::snprintf(buf, sizeof buf, "%.*f", digits, v);
  return buf;
}

std::vector<PreparedCorner> prepare_corners(const std::vector<kit::Corner>& corners_in,
                                            std::map<std::string, std::unique_ptr<kit::KitHeader>>& headers) {
  std::map<std::string, kit::KitCatalogue> catalogues;  // by the kit's Liberty folder
  std::vector<PreparedCorner> corners;
  for (const auto& c : corners_in) {
    PreparedCorner pc;
    pc.corner = c;
    pc.models = kit::resolve_models(c);
    const std::string header_path = kit::hd_liberty_path(c);
    pc.lef = kit::hd_lef_path(c);
    if (!headers.count(header_path)) headers.emplace(header_path, std::make_unique<kit::KitHeader>(kit::KitHeader::read(header_path)));
    pc.header = headers.at(header_path).get();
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

std::vector<PreparedCell> prepare_cells(const std::vector<kit::CellSpec>& cells_in, const std::vector<PreparedCorner>& corners) {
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
    pc.inputs.assign(ins.begin(), ins.end());
    if (pc.inputs.empty()) throw InputError(spec.file, spec.line, "cell '" + spec.name + "' has no input");
    if (!fs::is_regular_file(spec.netlist)) throw InputError(spec.file, spec.line, "netlist not found: " + spec.netlist);
    auto subckts = kit::read_subckts(spec.netlist);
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

// The twin gate for each cell, before any ngspice run: a netlist that does
// not have its twin's devices is bad input. Runs in a fresh folder outside
// the repository, removed afterwards.
void run_twin_gates(const std::vector<PreparedCell>& cells) {
  for (const auto& c : cells) {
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

std::string report_text(const Pair& p, const std::optional<check::KitMedianResult>& km, const std::vector<TableReport>& fits) {
  const auto& c = p.corner->corner;
  std::ostringstream o;
  o << "tockchar report: " << p.cell->spec.name << " at " << c.name << " (run: tockchar run, the README's main job)\n\n";
  o << "== corner ==\n";
  o << "process " << c.process << ": the '.lib " << c.process
    << "' section of the kit's combined models (its .param lines, parameter and FET model files)\n";
  o << "voltage " << fixed(c.voltage, 2) << " V, temperature " << fixed(c.temperature, 1) << " C\n";
  o << "header Liberty: " << c.header << " (units, thresholds, slew derate, templates, the twin's delay grid)\n";
  o << "kit Liberty temperatures: " << fixed(p.corner->kit_lowest, 1) << " to " << fixed(p.corner->kit_highest, 1)
    << " C (the nom_temperature of the kit's shipped sky130_fd_sc_hd Liberty files)\n";
  if (p.corner->extrapolated())
    o << "extrapolation: " << fixed(c.temperature, 1) << " C is below the lowest of them, " << fixed(p.corner->kit_lowest, 1)
      << " C: this corner extrapolates the models\n";
  else
    o << "extrapolation: none; " << fixed(c.temperature, 1) << " C is not below the kit's lowest temperature\n";
  o << "\n== kit median ==\n";
  if (km) {
    o << "against " << p.cell->spec.twin << " in the kit's " << fs::path(p.corner->kit_table->path).filename().string() << "\n";
    o << check::kit_median_report(*km, "kit median of " + p.cell->spec.name + " at " + c.name);
  } else {
    o << "The kit ships no sky130_fd_sc_hd Liberty at process " << c.process << ", " << fixed(c.voltage, 2) << " V, "
      << fixed(c.temperature, 1) << " C, so the kit has no table at this corner and no kit median is judged here.\n";
  }
  o << "\n== fit ==\n";
  o << "each table: Lawson's minimax fit of the grid's nodes to the dense runs; its worst residual there as a fraction of the "
       "table type's unseen-point bound:\n";
  for (const auto& t : check::unseen_tables()) {
    const auto b = check::table_bound(t);
    o << "  " << t << ": max(" << fixed(100 * b.rel, 1) << " %, " << fixed(b.abs_seconds * 1e12, 1) << " ps)\n";
  }
  o << "# arc samples iterations worst_of_bound max_abs_residual at_input_net_transition at_total_output_net_capacitance\n";
  for (const auto& f : fits)
    o << f.arc << " " << f.samples << " " << f.iterations << " " << liberty::format_number(f.max_bound_ratio, 4) << " "
      << liberty::format_number(f.max_abs_residual, 6) << " " << liberty::format_number(f.worst_x, 6) << " "
      << liberty::format_number(f.worst_y, 6) << "\n";
  return o.str();
}

}  // namespace

std::string liberty_file_name(const std::string& cell, const std::string& corner) { return cell + "__" + corner + ".lib"; }
std::string report_file_name(const std::string& cell, const std::string& corner) {
  return "report__" + cell + "__" + corner + ".txt";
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

RunSummary characterise(const RunOptions& opt) {
  const auto t0 = std::chrono::steady_clock::now();
  auto seconds = [&] { return std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count(); };

  // ---- Phase 1: read and check every input; nothing is written here. ----
  const auto cells_in = kit::parse_cell_list(opt.cells_file);
  const auto corners_in = kit::parse_corner_file(opt.corners_file);
  std::vector<std::pair<std::string, std::string>> wanted;
  if (!opt.sample_file.empty()) wanted = parse_sample(opt.sample_file, cells_in, corners_in);
  std::map<std::string, std::unique_ptr<kit::KitHeader>> headers;  // by path: headers, and the kit tables judged against
  const auto corners = prepare_corners(corners_in, headers);
  const auto cells = prepare_cells(cells_in, corners);
  if (opt.twin_gate) run_twin_gates(cells);

  std::vector<std::unique_ptr<Pair>> pairs;
  for (const auto& pcn : corners) {
    for (const auto& cell : cells) {
      bool in_sample = wanted.empty();
      for (const auto& w : wanted) in_sample = in_sample || (w.first == cell.spec.name && w.second == pcn.corner.name);
      if (!in_sample) continue;
      auto p = std::make_unique<Pair>();
      p->cell = &cell;
      p->corner = &pcn;
      const kit::KitHeader& H = *pcn.header;
      p->ctx = deck::DeckContext{pcn.corner, pcn.models, cell.subckt, H.thresholds(), H.units(), opt.templates_dir, false};
      p->grid = H.delay_grid(cell.spec.twin);
      pairs.push_back(std::move(p));
    }
  }

  // ---- Phase 2: characterise, one pool call a stage across every pair. ----
  run::PoolConfig pcfg;
  pcfg.workers = opt.workers;
  pcfg.run_root = opt.run_root;
  pcfg.cache_dir = opt.cache_dir;
  run::JobPool pool(pcfg);
  RunSummary summary;
  summary.workers = pool.config().workers;

  // Stage 1, leakage: the truth table, checked against the cell list's
  // functions, and the arcs read off it.
  Batch leakage;
  std::vector<size_t> leakage_at;
  for (auto& p : pairs) {
    p->leakage_plan = arcs::plan_leakage(p->ctx, p->cell->inputs, p->cell->outputs);
    leakage_at.push_back(leakage.add(p->leakage_plan.jobs, p.get()));
  }
  leakage.run(pool, summary, nullptr);
  for (size_t k = 0; k < pairs.size(); ++k) {
    Pair& p = *pairs[k];
    const auto& spec = p.cell->spec;
    p.leakage = arcs::read_leakage(p.leakage_plan, leakage.slice(leakage_at[k], p.leakage_plan.jobs.size()), p.cell->outputs,
                                   p.ctx.corner.voltage, p.ctx.units.leakage_power);
    for (const auto& [state, outs] : p.leakage.table)
      for (const auto& [pin, f] : p.cell->functions)
        if (f.eval(state) != outs.at(pin))
          throw InputError(spec.file, spec.line,
                           "function of " + pin + " disagrees with the simulated output at " + arcs::when_text(state) + " at " +
                               p.corner->corner.name);
    try {
      p.arcs = arcs::arcs_of(p.leakage.table, p.cell->inputs, p.cell->outputs);
      p.capacitance_plan = arcs::plan_pin_capacitance(p.ctx, p.cell->inputs, p.arcs, p.grid);
    } catch (const std::invalid_argument& e) {
      throw InputError(spec.file, spec.line, e.what());
    }
  }

  // Stage 2: pin capacitance, and the probe of each arc's response.
  Batch probes;
  std::vector<size_t> capacitance_at;
  std::vector<std::vector<size_t>> probe_at(pairs.size());
  for (size_t k = 0; k < pairs.size(); ++k) {
    Pair& p = *pairs[k];
    capacitance_at.push_back(probes.add(p.capacitance_plan.jobs, &p));
    for (const auto& a : p.arcs) {
      p.probes.push_back(arcs::plan_probe(p.ctx, a, p.grid));
      probe_at[k].push_back(probes.add(p.probes.back().jobs, &p));
    }
  }
  probes.run(pool, summary, nullptr);

  // Stage 3: the delay sweeps, with windows sized from the probes.
  Batch sweeps;
  std::vector<std::vector<size_t>> sweep_at(pairs.size());
  for (size_t k = 0; k < pairs.size(); ++k) {
    Pair& p = *pairs[k];
    const auto xs = fit::dense_axis(p.grid.index_1, opt.dense_parts);
    const auto ys = fit::dense_axis(p.grid.index_2, opt.dense_parts);
    for (size_t a = 0; a < p.arcs.size(); ++a) {
      const auto& probe = p.probes[a];
      const auto model = arcs::read_probe(p.ctx, probe, probes.slice(probe_at[k][a], probe.jobs.size()));
      p.sweeps.push_back(arcs::plan_sweep(p.ctx, p.arcs[a], xs, ys, model, opt.points_per_deck));
      sweep_at[k].push_back(sweeps.add(p.sweeps.back().jobs, &p));
    }
  }
  sweeps.run(pool, summary, [&](Pair& p) {
    if (!opt.progress) return;
    char buf[256];
    std::snprintf(buf, sizeof buf, "tockchar: %s: %d runs, %d from the cache, done %.1f s into the run\n", p.where().c_str(), p.runs,
                  p.hits, seconds());
    *opt.progress << buf << std::flush;
  });

  // ---- Tables, judgement, texts (still nothing written). ----
  struct Output {
    std::string path, text;
  };
  std::vector<Output> outputs;
  struct Judged {
    const Pair* pair;
    liberty::CellData data;
    std::optional<check::KitMedianResult> km;
    std::vector<TableReport> fits;
    bool cell_out;
  };
  std::vector<Judged> judged;
  for (size_t k = 0; k < pairs.size(); ++k) {
    Pair& p = *pairs[k];
    const kit::KitHeader& H = *p.corner->header;
    const std::string& corner_name = p.corner->corner.name;
    liberty::CellData cd;
    cd.name = p.cell->spec.name;
    cd.area = p.cell->area;
    cd.leakage = p.leakage.leakage;
    // The limits are the twin's, as the header Liberty gives them.
    const liberty::Group& twin = H.twin(p.cell->spec.twin);
    auto twin_limit = [&](const std::string& pin, const std::string& attr) -> std::optional<double> {
      const liberty::Group* g = twin.child("pin", pin);
      if (!g) throw InputError(p.cell->spec.file, p.cell->spec.line, "twin " + p.cell->spec.twin + " has no pin " + pin);
      return g->number(attr);
    };
    auto required = [&](const std::string& pin, const std::string& attr) {
      auto v = twin_limit(pin, attr);
      if (!v)
        throw InputError(p.cell->spec.file, p.cell->spec.line, "twin " + p.cell->spec.twin + " pin " + pin + " has no " + attr);
      return *v;
    };
    cd.inputs = arcs::read_pin_capacitance(p.capacitance_plan, probes.slice(capacitance_at[k], p.capacitance_plan.jobs.size()),
                                           p.ctx.corner.voltage, H.units().capacitance,
                                           [&](const std::string& pin) { return required(pin, "max_transition"); });
    const double time_unit = H.units().time;
    auto spec_of = [&](const std::string& table) {
      const check::TableBound b = check::table_bound(table);
      return fit::FitSpec{b.rel, b.abs_seconds / time_unit, opt.fit_iterations};
    };
    std::vector<TableReport> fits;
    bool cell_out = false;
    for (const auto& o : p.cell->spec.outputs) {
      liberty::OutputPinData op;
      op.name = o.pin;
      op.function = o.function;
      op.max_capacitance = required(o.pin, "max_capacitance");
      op.max_transition = twin_limit(o.pin, "max_transition");
      for (size_t a = 0; a < p.arcs.size(); ++a) {
        if (p.arcs[a].pins.output != o.pin) continue;
        const auto& sweep = p.sweeps[a];
        const auto points = arcs::read_points(p.ctx, sweep, sweeps.slice(sweep_at[k][a], sweep.jobs.size()));
        auto f = arcs::fit_arc(p.arcs[a], p.grid, points, spec_of);
        for (const auto& [table, tf] : f.fits) {
          const std::string arc = measure::arc_name({table, p.arcs[a].pins.input, o.pin});
          fits.push_back({cd.name, corner_name, arc, table, tf.samples, tf.iterations, tf.max_abs_residual, tf.max_bound_ratio,
                          tf.worst_x, tf.worst_y});
          // A table the fit cannot bring within the bound at the points it
          // was fitted to is left out, and the cell with it.
          if (tf.max_bound_ratio > 1.0) {
            summary.misses.push_back({cd.name, corner_name, "fit:" + arc, tf.max_bound_ratio, 1.0});
            cell_out = true;
          }
        }
        op.arcs.push_back(f.data);
      }
      cd.outputs.push_back(op);
    }
    summary.fits.insert(summary.fits.end(), fits.begin(), fits.end());

    // The kit median, where the kit ships a table at this corner: a class
    // whose median misses the limit is left out (leakage), or the cell is
    // (any timing or capacitance class), and stands on the misses list.
    std::optional<check::KitMedianResult> km;
    if (p.corner->kit_table) {
      const std::string& kit_path = p.corner->kit_table->path;
      if (!headers.count(kit_path)) headers.emplace(kit_path, std::make_unique<kit::KitHeader>(kit::KitHeader::read(kit_path)));
      const std::string where = cd.name + " at " + corner_name;
      km = check::kit_median(check::class_values_of_data(cd),
                             check::class_values_of_cell(headers.at(kit_path)->twin(p.cell->spec.twin), where),
                             opt.kit_median_limit, where);
      for (const auto& c : km->classes) {
        if (!c.present || c.pass) continue;
        summary.misses.push_back({cd.name, corner_name, c.cls, c.median, opt.kit_median_limit});
        if (c.cls != "leakage") cell_out = true;
      }
    }
    judged.push_back({&p, cd, km, fits, cell_out});
  }

  // A leakage model that misses the kit median wherever it is judged is left
  // out of the cell's library at every corner: the netlist and the method are
  // the same at each, and the corners without a kit table cannot show it
  // meets the limit.
  std::map<std::string, std::string> leakage_missed;  // cell -> where it was judged and missed
  for (const auto& j : judged)
    if (j.km)
      for (const auto& c : j.km->classes)
        if (c.cls == "leakage" && c.present && !c.pass)
          leakage_missed[j.data.name] = j.pair->corner->corner.name + " (kit median " + fixed(100 * c.median, 1) + " %)";
  for (auto& j : judged) {
    const Pair& p = *j.pair;
    const auto& c = p.corner->corner;
    std::string report = report_text(p, j.km, j.fits);
    if (auto it = leakage_missed.find(j.data.name); it != leakage_missed.end()) {
      j.data.leakage.clear();
      report += "\n== left out ==\nleakage_power and cell_leakage_power: the leakage class misses the kit median at " + it->second +
                ", so it is left out of " + j.data.name + "'s library at every corner\n";
    }
    outputs.push_back({(fs::path(opt.out_dir) / report_file_name(j.data.name, c.name)).string(), report});
    if (j.cell_out) continue;
    const std::string lib_name = "tockchar__" + j.data.name + "__" + c.name;
    auto lib = liberty::build_library(p.corner->header->library(), lib_name, {j.data},
                                      liberty::OperatingPoint{c.name, c.voltage, c.temperature});
    std::string comment = "/* tockchar: cell " + j.data.name + " at corner " + c.name + " (process " + c.process + ", " +
                          fixed(c.voltage, 2) + " V, " + fixed(c.temperature, 1) + " C); header from the kit's " + c.header +
                          ", operating conditions from the corner, every table from tockchar's ngspice runs";
    if (p.corner->extrapolated())
      comment += ". " + fixed(c.temperature, 1) + " C is below the lowest nom_temperature of the kit's sky130_fd_sc_hd Liberty files (" +
                 fixed(p.corner->kit_lowest, 1) + " C): this corner extrapolates the models";
    const std::string text = comment + " */\n" + liberty::to_liberty_text(lib);
    if (text.size() >= kMaxLibertyBytes)
      throw liberty::LibertyError(lib_name, 0, "Liberty text is " + std::to_string(text.size()) + " bytes, over the 50 KB limit");
    outputs.push_back({(fs::path(opt.out_dir) / liberty_file_name(j.data.name, c.name)).string(), text});
  }

  // ---- Phase 3: write. ----
  std::error_code ec;
  fs::create_directories(opt.out_dir, ec);
  if (ec) throw liberty::LibertyError(opt.out_dir, 0, "cannot create the output folder: " + ec.message());
  for (const auto& o : outputs) {
    write_checked(o.path, o.text);
    summary.written.push_back(o.path);
  }
  std::ostringstream misses;
  misses << "# tockchar misses: what is left out of the written library\n";
  misses << "# cell corner class figure limit (kit-median classes: median relative error; fit:<arc>: worst residual / bound)\n";
  for (const auto& m : summary.misses)
    misses << m.cell << " " << m.corner << " " << m.cls << " " << liberty::format_number(m.figure, 4) << " "
           << liberty::format_number(m.limit, 4) << "\n";
  write_checked((fs::path(opt.out_dir) / "misses.txt").string(), misses.str());
  return summary;
}

}  // namespace tockchar::cli
