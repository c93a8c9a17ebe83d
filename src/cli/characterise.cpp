#include "cli/characterise.h"

#include <algorithm>
#include <chrono>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <future>
#include <map>
#include <memory>
#include <optional>
#include <sstream>

#include "arcs/combinational_delay.h"
#include "arcs/leakage.h"
#include "arcs/pin_capacitance.h"
#include "arcs/truth_table.h"
#include "check/kit_median.h"
#include "check/unseen_points.h"
#include "cli/prepare.h"
#include "cli/report.h"
#include "deck/decks.h"
#include "liberty/writer.h"
#include "measure/arc_name.h"
#include "measure/measure_parser.h"
#include "run/job_pool.h"

namespace tockchar::cli {
namespace fs = std::filesystem;
using kit::InputError;

namespace {

constexpr size_t kMaxLibertyBytes = 50 * 1024;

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
  // Where each plan's jobs start in its stage's batch.
  size_t leakage_at = 0, capacitance_at = 0;
  std::vector<size_t> probe_at, sweep_at;
  // Progress: runs and cache hits so far, the jobs of the stage still
  // running, and when its first job began (seconds into the run).
  int runs = 0, hits = 0, open_jobs = 0;
  double first_start = -1;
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
  void run(run::JobPool& pool, RunSummary& summary, const std::function<double()>& seconds,
           const std::function<void(Pair&)>& on_pair_done) {
    results_ = pool.run_all(jobs_, [&](size_t i, const run::JobResult& r) {
      Pair& p = *owners_[i];
      const double began = seconds() - r.seconds;
      if (p.first_start < 0 || began < p.first_start) p.first_start = began;
      ++p.runs;
      p.hits += r.from_cache ? 1 : 0;
      if (--p.open_jobs == 0 && on_pair_done) on_pair_done(p);
    });
    summary.jobs += static_cast<int>(jobs_.size());
    for (size_t i = 0; i < results_.size(); ++i) {
      summary.cache_hits += results_[i].from_cache ? 1 : 0;
      if (!results_[i].from_cache && results_[i].status == 0) {
        summary.analysis_seconds += measure::analysis_seconds(results_[i].log, jobs_[i].name);
        summary.job_seconds += results_[i].seconds;
      }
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

// Stage 1, leakage: one DC deck a state. Its truth table is checked against
// the cell list's functions, and the arcs are read off it.
void leakage_stage(std::vector<std::unique_ptr<Pair>>& pairs, run::JobPool& pool, RunSummary& summary,
                   const std::function<double()>& seconds) {
  Batch batch;
  for (auto& p : pairs) {
    p->leakage_plan = arcs::plan_leakage(p->ctx, p->cell->inputs, p->cell->outputs);
    p->leakage_at = batch.add(p->leakage_plan.jobs, p.get());
  }
  batch.run(pool, summary, seconds, nullptr);
  for (auto& pp : pairs) {
    Pair& p = *pp;
    const auto& spec = p.cell->spec;
    p.leakage = arcs::read_leakage(p.leakage_plan, batch.slice(p.leakage_at, p.leakage_plan.jobs.size()), p.cell->outputs,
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
}

// Stage 2: pin capacitance, and the probe of each arc's response. Returns the
// batch: the capacitance runs are read when the cell is assembled.
std::unique_ptr<Batch> probe_stage(std::vector<std::unique_ptr<Pair>>& pairs, run::JobPool& pool, RunSummary& summary,
                                   const std::function<double()>& seconds) {
  auto batch = std::make_unique<Batch>();
  for (auto& p : pairs) {
    p->capacitance_at = batch->add(p->capacitance_plan.jobs, p.get());
    for (const auto& a : p->arcs) {
      p->probes.push_back(arcs::plan_probe(p->ctx, a, p->grid));
      p->probe_at.push_back(batch->add(p->probes.back().jobs, p.get()));
    }
  }
  batch->run(pool, summary, seconds, nullptr);
  return batch;
}

// Stage 3: the delay sweeps, with windows sized from the probes; a progress
// line as each pair's last sweep finishes.
std::unique_ptr<Batch> sweep_stage(std::vector<std::unique_ptr<Pair>>& pairs, const Batch& probes, run::JobPool& pool,
                                   RunSummary& summary, const RunOptions& opt, const std::function<double()>& seconds) {
  auto batch = std::make_unique<Batch>();
  for (auto& p : pairs) {
    const auto xs = fit::dense_axis(p->grid.index_1, opt.dense_parts);
    const auto ys = fit::dense_axis(p->grid.index_2, opt.dense_parts);
    for (size_t a = 0; a < p->arcs.size(); ++a) {
      const auto& probe = p->probes[a];
      const auto expected = arcs::read_probe(p->ctx, probe, probes.slice(p->probe_at[a], probe.jobs.size()));
      p->sweeps.push_back(arcs::plan_sweep(p->ctx, p->arcs[a], xs, ys, expected, opt.points_per_deck));
      p->sweep_at.push_back(batch->add(p->sweeps.back().jobs, p.get()));
    }
  }
  batch->run(pool, summary, seconds, [&](Pair& p) {
    if (!opt.progress) return;
    char buf[320];
    const double now = seconds();
    std::snprintf(buf, sizeof buf, "tockchar: %s: %d runs, %d from the cache, %.1f s wall (from %.1f s to %.1f s into the run)\n",
                  p.where().c_str(), p.runs, p.hits, now - p.first_start, p.first_start, now);
    *opt.progress << buf << std::flush;
  });
  return batch;
}

// One pair's cell as characterised, judged before anything is written.
struct Judged {
  const Pair* pair = nullptr;
  liberty::CellData data;
  std::optional<check::KitMedianResult> kit_median;
  std::vector<TableReport> fits;
  std::vector<Miss> misses;
  bool cell_out = false;
};

// Assembles the cell from its runs (limits from the twin in the header
// Liberty), fits each table, and judges: a table whose fit misses its bound
// at a point it was fitted to takes the cell out; where the kit ships a table
// at this corner, a kit-median class that misses is left out (leakage) or
// takes the cell out (any timing or capacitance class). Each miss goes to
// Judged::misses. Reads nothing but its own pair's runs and the kit Liberty
// files already read, so pairs are judged side by side.
Judged assemble_and_judge(const Pair& p, const Batch& probes, const Batch& sweeps, const PreparedInputs& in,
                          const RunOptions& opt) {
  const kit::KitHeader& H = *p.corner->header;
  const std::string& corner_name = p.corner->corner.name;
  const auto& spec = p.cell->spec;
  Judged j;
  j.pair = &p;
  liberty::CellData& cd = j.data;
  cd.name = spec.name;
  cd.area = p.cell->area;
  cd.leakage = p.leakage.leakage;
  const liberty::Group& twin = H.twin(spec.twin);
  auto twin_limit = [&](const std::string& pin, const std::string& attr) -> std::optional<double> {
    const liberty::Group* g = twin.child("pin", pin);
    if (!g) throw InputError(spec.file, spec.line, "twin " + spec.twin + " has no pin " + pin);
    return g->number(attr);
  };
  auto required = [&](const std::string& pin, const std::string& attr) {
    auto v = twin_limit(pin, attr);
    if (!v) throw InputError(spec.file, spec.line, "twin " + spec.twin + " pin " + pin + " has no " + attr);
    return *v;
  };
  cd.inputs = arcs::read_pin_capacitance(p.capacitance_plan, probes.slice(p.capacitance_at, p.capacitance_plan.jobs.size()),
                                         p.ctx.corner.voltage, H.units().capacitance,
                                         [&](const std::string& pin) { return required(pin, "max_transition"); });
  const double time_unit = H.units().time;
  auto spec_of = [&](const std::string& table) {
    const check::TableBound b = check::table_bound(table);
    return fit::FitSpec{b.rel, b.abs_seconds / time_unit, opt.fit_iterations};
  };
  for (const auto& o : spec.outputs) {
    liberty::OutputPinData op;
    op.name = o.pin;
    op.function = o.function;
    op.max_capacitance = required(o.pin, "max_capacitance");
    op.max_transition = twin_limit(o.pin, "max_transition");
    for (size_t a = 0; a < p.arcs.size(); ++a) {
      if (p.arcs[a].pins.output != o.pin) continue;
      const auto& sweep = p.sweeps[a];
      const auto points = arcs::read_points(p.ctx, sweep, sweeps.slice(p.sweep_at[a], sweep.jobs.size()));
      auto f = arcs::fit_arc(p.arcs[a], p.grid, points, spec_of);
      for (const auto& [table, tf] : f.fits) {
        const std::string arc = measure::arc_name({table, p.arcs[a].pins.input, o.pin});
        j.fits.push_back({cd.name, corner_name, arc, table, tf.samples, tf.iterations, tf.max_abs_residual, tf.max_bound_ratio,
                          tf.worst_x, tf.worst_y});
        if (tf.max_bound_ratio > 1.0) {
          j.misses.push_back({cd.name, corner_name, "fit:" + arc, tf.max_bound_ratio, 1.0});
          j.cell_out = true;
        }
      }
      op.arcs.push_back(f.data);
    }
    cd.outputs.push_back(op);
  }
  if (p.corner->kit_table) {
    const std::string where = cd.name + " at " + corner_name;
    j.kit_median = check::kit_median(check::class_values_of_data(cd),
                                     check::class_values_of_cell(in.kit_libraries.at(p.corner->kit_table->path)->twin(spec.twin), where),
                                     opt.kit_median_limit, where);
    for (const auto& c : j.kit_median->classes) {
      if (!c.present || c.pass) continue;
      j.misses.push_back({cd.name, corner_name, c.cls, c.median, opt.kit_median_limit});
      if (c.cls != "leakage") j.cell_out = true;
    }
  }
  return j;
}

}  // namespace

std::string liberty_file_name(const std::string& cell, const std::string& corner) { return cell + "__" + corner + ".lib"; }
std::string report_file_name(const std::string& cell, const std::string& corner) {
  return "report__" + cell + "__" + corner + ".txt";
}

// corners x cells x arc kinds -> jobs -> measures -> tables -> judgement ->
// files. Invariant: nothing is written until every pair is characterised
// and judged, so a failure anywhere leaves out_dir untouched.
RunSummary characterise(const RunOptions& opt) {
  const auto t0 = std::chrono::steady_clock::now();
  auto seconds = [&] { return std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count(); };

  // ---- Phase 1: read and check every input. ----
  auto in = prepare_inputs(opt);
  // The twin gate runs beside the ngspice runs (Magic and netgen take one
  // core for a second or so); its verdict is taken before anything is judged
  // or written, so a netlist unlike its twin's layout still stops the run.
  std::future<void> twin_gates;
  if (opt.twin_gate) twin_gates = std::async(std::launch::async, [&in] { run_twin_gates(in->cells); });
  std::vector<std::unique_ptr<Pair>> pairs;
  for (const auto& [c, k] : in->pairs) {
    auto p = std::make_unique<Pair>();
    p->cell = &in->cells[c];
    p->corner = &in->corners[k];
    const kit::KitHeader& H = *p->corner->header;
    p->ctx = deck::DeckContext{p->corner->corner, p->corner->models, p->cell->subckt, H.thresholds(), H.units(),
                               opt.templates_dir, false};
    p->grid = H.delay_grid(p->cell->spec.twin);
    pairs.push_back(std::move(p));
  }

  // ---- Phase 2: characterise, one pool call a stage across every pair. ----
  run::PoolConfig pcfg;
  pcfg.workers = opt.workers;
  pcfg.run_root = opt.run_root;
  pcfg.cache_dir = opt.cache_dir;
  run::JobPool pool(pcfg);
  RunSummary summary;
  summary.workers = pool.config().workers;
  const std::function<double()> since_start = seconds;
  leakage_stage(pairs, pool, summary, since_start);
  const auto probes = probe_stage(pairs, pool, summary, since_start);
  const auto sweeps = sweep_stage(pairs, *probes, pool, summary, opt, since_start);

  if (twin_gates.valid()) twin_gates.get();

  // ---- Tables and judgement (still nothing written). ----
  // Pairs are judged side by side; their misses and fits are taken in pair
  // order, so misses.txt does not depend on which finished first.
  for (const auto& p : pairs)
    if (p->corner->kit_table) in->read_kit_liberty(p->corner->kit_table->path);
  std::vector<Judged> judged;
  const size_t at_once = static_cast<size_t>(summary.workers);
  for (size_t first = 0; first < pairs.size(); first += at_once) {
    std::vector<std::future<Judged>> judging;
    for (size_t k = first; k < std::min(pairs.size(), first + at_once); ++k)
      judging.push_back(std::async(std::launch::async, [&, pair = pairs[k].get()] {
        return assemble_and_judge(*pair, *probes, *sweeps, *in, opt);
      }));
    for (auto& f : judging) {
      judged.push_back(f.get());
      summary.fits.insert(summary.fits.end(), judged.back().fits.begin(), judged.back().fits.end());
      summary.misses.insert(summary.misses.end(), judged.back().misses.begin(), judged.back().misses.end());
    }
  }

  // A leakage model that misses the kit median wherever it is judged is left
  // out of the cell's library at every corner: the netlist and the method are
  // the same at each, and the corners without a kit table cannot show it
  // meets the limit.
  std::map<std::string, std::string> leakage_missed;  // cell -> where it was judged and missed
  for (const auto& j : judged)
    if (j.kit_median)
      for (const auto& c : j.kit_median->classes)
        if (c.cls == "leakage" && c.present && !c.pass)
          leakage_missed[j.data.name] = j.pair->corner->corner.name + " (kit median " + fixed(100 * c.median, 1) + " %)";

  struct Output {
    std::string path, text;
  };
  std::vector<Output> outputs;
  for (auto& j : judged) {
    const PreparedCorner& corner = *j.pair->corner;
    const auto& c = corner.corner;
    std::string report = report_text(*j.pair->cell, corner, j.kit_median, j.fits);
    if (auto it = leakage_missed.find(j.data.name); it != leakage_missed.end()) {
      j.data.leakage.clear();
      report += "\n== left out ==\nleakage_power and cell_leakage_power: the leakage class misses the kit median at " + it->second +
                ", so it is left out of " + j.data.name + "'s library at every corner\n";
    }
    outputs.push_back({(fs::path(opt.out_dir) / report_file_name(j.data.name, c.name)).string(), report});
    if (j.cell_out) continue;
    const std::string lib_name = "tockchar__" + j.data.name + "__" + c.name;
    const auto lib = liberty::build_library(corner.header->library(), lib_name, {j.data},
                                            liberty::OperatingPoint{c.name, c.voltage, c.temperature});
    const std::string text = liberty_comment(j.data.name, corner) + liberty::to_liberty_text(lib);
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
