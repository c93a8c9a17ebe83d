#include "cli/characterise.h"

#include <algorithm>
#include <chrono>
#include <cmath>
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
#include "arcs/internal_power.h"
#include "arcs/leakage.h"
#include "arcs/pin_capacitance.h"
#include "arcs/truth_table.h"
#include "check/kit_median.h"
#include "check/unseen_points.h"
#include "cli/flop_stages.h"
#include "cli/prepare.h"
#include "cli/report.h"
#include "deck/decks.h"
#include "liberty/writer.h"
#include "measure/arc_name.h"
#include "measure/measure_parser.h"
#include "run/job_pool.h"
#include "run/step_retry.h"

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
  kit::DelayGrid grid, power_grid;
  arcs::LeakagePlan leakage_plan;
  arcs::LeakageResult leakage;
  std::vector<arcs::Arc> arcs;
  arcs::PinCapacitancePlan capacitance_plan;
  std::vector<arcs::DelayPlan> probes, sweeps;
  std::vector<arcs::PinEnergyPlan> pin_energy;  // one an input that some side state holds
  // Where each plan's jobs start in its stage's batch.
  size_t leakage_at = 0, capacitance_at = 0;
  std::vector<size_t> probe_at, sweep_at, pin_energy_at;
  // Progress: runs and cache hits so far, the jobs of the stage still
  // running, and when its first job began (seconds into the run).
  int runs = 0, hits = 0, open_jobs = 0;
  double first_start = -1;
  std::string where() const { return cell->spec.name + " at " + corner->corner.name; }
};

// The jobs of many units run as one pool call, so that no worker waits at a
// unit's end; each unit's jobs take a contiguous slice, and each job knows
// its pair for the progress lines.
// A job that ngspice stopped early is run again with a perturbed max step
// (run/step_retry).
class Batch {
 public:
  using Rebuild = run::Rebuild;
  size_t add(const std::vector<run::Job>& jobs, Pair* pair, const std::vector<Rebuild>& rebuild = {}) {
    const size_t first = jobs_.size();
    jobs_.insert(jobs_.end(), jobs.begin(), jobs.end());
    owners_.insert(owners_.end(), jobs.size(), pair);
    for (size_t k = 0; k < jobs.size(); ++k) rebuild_.push_back(k < rebuild.size() ? rebuild[k] : Rebuild{});
    pair->open_jobs += static_cast<int>(jobs.size());
    return first;
  }
  std::vector<run::JobResult> slice(size_t first, size_t count) const {
    return {results_.begin() + static_cast<long>(first), results_.begin() + static_cast<long>(first + count)};
  }
  void run(run::JobPool& pool, RunSummary& summary, const std::function<double()>& seconds,
           const std::function<void(Pair&)>& on_pair_done) {
    std::vector<std::pair<run::Job, run::JobResult>> reruns;
    results_ = run::run_with_step_retries(
        pool, jobs_, rebuild_,
        [&](size_t i, const run::JobResult& r) {
          Pair& p = *owners_[i];
          const double began = seconds() - r.seconds;
          if (p.first_start < 0 || began < p.first_start) p.first_start = began;
          ++p.runs;
          p.hits += r.from_cache ? 1 : 0;
          if (--p.open_jobs == 0 && on_pair_done) on_pair_done(p);
        },
        &reruns);
    // The first attempts (a stopped one is counted with its rerun) and the reruns.
    summary.jobs += static_cast<int>(jobs_.size());
    summary.step_retries += static_cast<int>(reruns.size());
    auto count = [&](const run::Job& job, const run::JobResult& r) {
      summary.cache_hits += r.from_cache ? 1 : 0;
      if (!r.from_cache && r.status == 0 && !measure::stopped_early(r.log)) {
        summary.analysis_seconds += measure::analysis_seconds(r.log, job.name);
        summary.job_seconds += r.seconds;
      }
    };
    std::map<std::string, bool> rerun_names;
    for (const auto& [job, r] : reruns) {
      count(job, r);
      rerun_names[job.name] = true;
    }
    for (size_t i = 0; i < results_.size(); ++i)
      if (!rerun_names.count(jobs_[i].name)) count(jobs_[i], results_[i]);
  }

 private:
  std::vector<run::Job> jobs_;
  std::vector<Pair*> owners_;
  std::vector<Rebuild> rebuild_;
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
// The pin energies (internal power) run here too: they need no probe.
std::unique_ptr<Batch> probe_stage(std::vector<std::unique_ptr<Pair>>& pairs, run::JobPool& pool, RunSummary& summary,
                                   const RunOptions& opt, const std::function<double()>& seconds) {
  auto batch = std::make_unique<Batch>();
  for (auto& p : pairs) {
    p->capacitance_at = batch->add(p->capacitance_plan.jobs, p.get());
    for (const auto& a : p->arcs) {
      p->probes.push_back(arcs::plan_probe(p->ctx, a, p->grid));
      p->probe_at.push_back(batch->add(p->probes.back().jobs, p.get(), p->probes.back().rebuild));
    }
    // E_pin is needed at the sweep's energy slews alone (plan_sweep): every
    // other dense slew, the nodes among them.
    const auto dense = fit::dense_axis(p->grid.index_1, opt.dense_parts);
    const size_t every = static_cast<size_t>(std::max(1, opt.dense_parts / 2));
    std::vector<double> xs;
    for (size_t k = 0; k < dense.size(); k += every) xs.push_back(dense[k]);
    for (const auto& in : p->cell->inputs) {
      const auto holding = arcs::holding_states(p->leakage.table, p->cell->inputs, in);
      if (holding.empty()) continue;
      std::string out;
      for (const auto& a : p->arcs)
        if (out.empty() && a.pins.input == in) out = a.pins.output;
      p->pin_energy.push_back(arcs::plan_pin_energy(p->ctx, in, out, holding, xs, p->grid.index_2.front()));
      p->pin_energy_at.push_back(batch->add(p->pin_energy.back().jobs, p.get(), p->pin_energy.back().rebuild));
    }
  }
  batch->run(pool, summary, seconds, nullptr);
  return batch;
}

// The power bound (check::power_bound) in the pair's library energy units.
fit::FitSpec power_spec_of(const Pair& p, const RunOptions& opt) {
  const check::PowerBound pb = check::power_bound();
  return fit::FitSpec{pb.rel, pb.abs_joules / p.ctx.units.energy(), opt.fit_iterations};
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
      const auto expected = arcs::read_probe(p->ctx, probe, probes.slice(p->probe_at[a], probe.jobs.size()), power_spec_of(*p, opt));
      p->sweeps.push_back(arcs::plan_sweep(p->ctx, p->arcs[a], xs, ys, expected, opt.points_per_deck, std::max(1, opt.dense_parts / 2)));
      p->sweep_at.push_back(batch->add(p->sweeps.back().jobs, p.get(), p->sweeps.back().rebuild));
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
  const PreparedCell* cell = nullptr;
  const PreparedCorner* corner = nullptr;
  liberty::CellData data;
  std::optional<check::KitMedianResult> kit_median;
  std::vector<TableReport> fits;
  std::vector<std::string> arc_lines;  // each arc's side state, each input's holding states
  std::vector<Miss> misses;
  bool cell_out = false;
};

// Classes that, when they miss the kit median, are left out by themselves
// (at every corner of the cell); any other class takes the cell out.
bool left_out_alone(const std::string& cls) {
  return cls == "leakage" || cls == "rise_power" || cls == "fall_power" || cls == "input_pin_power";
}

// Assembles the cell from its runs (limits from the twin in the header
// Liberty), fits each table, and judges: a table whose fit misses its bound
// at a point it was fitted to takes the cell out; where the kit ships a table
// at this corner, a kit-median class that misses is left out (leakage and
// the power classes) or takes the cell out (any timing or capacitance
// class). Each miss goes to Judged::misses. Reads nothing but its own pair's
// runs and the kit Liberty files already read, so pairs are judged side by
// side.
Judged assemble_and_judge(const Pair& p, const Batch& probes, const Batch& sweeps, const PreparedInputs& in,
                          const RunOptions& opt) {
  const kit::KitHeader& H = *p.corner->header;
  const std::string& corner_name = p.corner->corner.name;
  const auto& spec = p.cell->spec;
  Judged j;
  j.cell = p.cell;
  j.corner = p.corner;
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
  const check::PowerBound pb = check::power_bound();
  const fit::FitSpec power_spec{pb.rel, pb.abs_joules / H.units().energy(), opt.fit_iterations};
  auto report_fit = [&](const std::string& arc, const std::string& table, const fit::TableFit& tf) {
    j.fits.push_back({cd.name, corner_name, arc, table, tf.samples, tf.iterations, tf.max_abs_residual, tf.max_bound_ratio,
                      tf.worst_x, tf.worst_y});
    if (tf.max_bound_ratio > 1.0) {
      j.misses.push_back({cd.name, corner_name, "fit:" + arc, tf.max_bound_ratio, 1.0});
      j.cell_out = true;
    }
  };

  // Pin energies, by input: every holding state's toggles.
  std::map<std::string, arcs::PinEnergies> pin_energy;
  for (size_t k = 0; k < p.pin_energy.size(); ++k) {
    const auto& plan = p.pin_energy[k];
    pin_energy[plan.input] = arcs::read_pin_energy(p.ctx, plan, probes.slice(p.pin_energy_at[k], plan.jobs.size()), power_spec);
    std::string states;
    for (const auto& st : plan.states) states += (states.empty() ? "" : ", ") + arcs::when_text(st);
    j.arc_lines.push_back("input " + plan.input + ": toggles that hold the output under " + states +
                          " (E_pin: their mean; input-pin power: " + arcs::when_text(plan.states.front()) + ")");
  }
  for (const auto& i : p.cell->inputs)
    if (!pin_energy.count(i)) j.arc_lines.push_back("input " + i + ": no side state holds the output (E_pin = 0, no input-pin power)");
  for (auto& ip : cd.inputs) {
    auto it = pin_energy.find(ip.name);
    const liberty::Group* twin_pin = twin.child("pin", ip.name);
    const bool twin_has = twin_pin && twin_pin->child("internal_power");
    if (it == pin_energy.end()) {
      if (twin_has)
        throw InputError(spec.file, spec.line,
                         "twin " + spec.twin + " has input-pin power on " + ip.name + ", but no side state holds the output");
      continue;
    }
    if (!twin_has)
      throw InputError(spec.file, spec.line, "twin " + spec.twin + " has no input-pin power on " + ip.name + " to take its axis from");
    const auto f = arcs::input_pin_power(it->second, H.input_power_axis(spec.twin, ip.name), power_spec);
    ip.power = f.data;
    fit::TableFit tf;
    tf.samples = static_cast<int>(it->second.slews.size());
    tf.max_bound_ratio = f.worst_of_bound;
    tf.worst_x = f.worst_slew;
    const std::string arc = "input_pin_power__" + ip.name;
    j.fits.push_back({cd.name, corner_name, arc, "input_pin_power", tf.samples, 0, 0, f.worst_of_bound, f.worst_slew, 0});
    if (f.worst_of_bound > 1.0) {
      j.misses.push_back({cd.name, corner_name, "fit:" + arc, f.worst_of_bound, 1.0});
      j.cell_out = true;
    }
  }

  // Every arc's sweep points, read once.
  std::vector<std::vector<std::pair<arcs::SweepPoint, arcs::PointValues>>> points(p.arcs.size());
  for (size_t a = 0; a < p.arcs.size(); ++a)
    points[a] = arcs::read_points(p.ctx, p.sweeps[a], sweeps.slice(p.sweep_at[a], p.sweeps[a].jobs.size()), power_spec);
  auto pair_count = [&](const arcs::Arc& arc) {
    int n = 0;
    for (const auto& b : p.arcs) n += (b.pins.input == arc.pins.input && b.pins.output == arc.pins.output) ? 1 : 0;
    return n;
  };

  for (const auto& o : spec.outputs) {
    liberty::OutputPinData op;
    op.name = o.pin;
    op.function = o.function;
    op.max_capacitance = required(o.pin, "max_capacitance");
    op.max_transition = twin_limit(o.pin, "max_transition");
    std::vector<std::string> related;  // inputs with an arc to this output, in arc order
    for (size_t a = 0; a < p.arcs.size(); ++a) {
      const auto& arc = p.arcs[a];
      if (arc.pins.output != o.pin) continue;
      if (std::find(related.begin(), related.end(), arc.pins.input) == related.end()) related.push_back(arc.pins.input);
      auto f = arcs::fit_arc(arc, p.grid, points[a], spec_of);
      const std::string group = pair_count(arc) > 1 ? arc.timing_sense : "";
      j.arc_lines.push_back("arc " + arc.pins.input + " -> " + o.pin + " " + arc.timing_sense + ": side state " +
                            (arc.pins.side.empty() ? std::string("(none)") : arcs::when_text(arc.pins.side)));
      for (const auto& [table, tf] : f.fits) report_fit(measure::arc_name({table, arc.pins.input, o.pin, group}), table, tf);
      op.arcs.push_back(f.data);
    }
    for (const auto& r : related) {
      std::vector<const arcs::Arc*> group;
      std::vector<const std::vector<std::pair<arcs::SweepPoint, arcs::PointValues>>*> pts;
      for (size_t a = 0; a < p.arcs.size(); ++a)
        if (p.arcs[a].pins.output == o.pin && p.arcs[a].pins.input == r) {
          group.push_back(&p.arcs[a]);
          pts.push_back(&points[a]);
        }
      auto it = pin_energy.find(r);
      kit::DelayGrid fit_grid = p.grid;
      fit_grid.template_name = p.power_grid.template_name;
      auto f = arcs::fit_internal_power(p.ctx, group, pts, it == pin_energy.end() ? nullptr : &it->second, fit_grid, power_spec);
      for (fit::Table2* t : {&f.data.rise_power, &f.data.fall_power}) {
        t->index_1 = p.power_grid.index_1;
        t->index_2 = p.power_grid.index_2;
      }
      for (const auto& pf : f.fits) report_fit(measure::arc_name({pf.table, r, o.pin}), pf.table, pf.fit);
      op.power.push_back(f.data);
    }
    cd.outputs.push_back(op);
  }
  if (p.corner->kit_table) {
    const std::string where = cd.name + " at " + corner_name;
    j.kit_median = check::kit_median(check::class_values_of_data(cd),
                                     check::class_values_of_cell(in.kit_libraries.at(p.corner->kit_table->path)->twin(spec.twin), where),
                                     check::netlist_class_limit(spec.netlist_class), where, spec.netlist_class);
    for (const auto& c : j.kit_median->classes) {
      if (!c.present || c.pass) continue;
      j.misses.push_back({cd.name, corner_name, c.cls, c.median, c.limit});
      if (!left_out_alone(c.cls)) j.cell_out = true;
    }
  }
  return j;
}

// Leaves out of a cell's data what a class left out alone covers.
void leave_out(liberty::CellData& cd, const std::string& cls) {
  if (cls == "leakage") cd.leakage.clear();
  if (cls == "input_pin_power")
    for (auto& i : cd.inputs) i.power.reset();
  if (cls == "rise_power" || cls == "fall_power")
    for (auto& o : cd.outputs) o.power.clear();
}

std::string left_out_text(const std::string& cls) {
  if (cls == "leakage") return "leakage_power and cell_leakage_power";
  if (cls == "input_pin_power") return "the input pins' internal_power groups";
  return "the output pins' internal_power groups (rise_power and fall_power)";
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
  std::vector<FlopPair> flops;  // cells with an ff token: their own stages (cli/flop_stages)
  for (const auto& [c, k] : in->pairs) {
    if (in->cells[c].spec.ff) {
      FlopPair f;
      f.cell = &in->cells[c];
      f.corner = &in->corners[k];
      const kit::KitHeader& H = *f.corner->header;
      f.ctx = deck::DeckContext{f.corner->corner, f.corner->models, f.cell->subckt, H.thresholds(), H.units(), opt.templates_dir, false};
      f.grid = H.delay_grid(f.cell->spec.twin);
      f.power_grid = H.power_grid(f.cell->spec.twin);
      flops.push_back(f);
      continue;
    }
    auto p = std::make_unique<Pair>();
    p->cell = &in->cells[c];
    p->corner = &in->corners[k];
    const kit::KitHeader& H = *p->corner->header;
    p->ctx = deck::DeckContext{p->corner->corner, p->corner->models, p->cell->subckt, H.thresholds(), H.units(),
                               opt.templates_dir, false};
    p->grid = H.delay_grid(p->cell->spec.twin);
    // The twin's power tables sit on its delay grid, written to other digits
    // (0.1666359 against 0.166636): checked to agree within 1e-5. The power
    // tables are fitted on the delay grid, where the sweep's points lie, and
    // written with the twin's power indexes.
    p->power_grid = H.power_grid(p->cell->spec.twin);
    auto same_axis = [](const std::vector<double>& a, const std::vector<double>& b) {
      if (a.size() != b.size()) return false;
      for (size_t k = 0; k < a.size(); ++k)
        if (std::fabs(a[k] - b[k]) > 1e-5 * std::max(std::fabs(a[k]), std::fabs(b[k]))) return false;
      return true;
    };
    if (!same_axis(p->power_grid.index_1, p->grid.index_1) || !same_axis(p->power_grid.index_2, p->grid.index_2))
      throw InputError(p->cell->spec.file, p->cell->spec.line,
                       "twin " + p->cell->spec.twin + "'s power grid is not its delay grid");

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
  const auto probes = probe_stage(pairs, pool, summary, opt, since_start);
  const auto sweeps = sweep_stage(pairs, *probes, pool, summary, opt, since_start);
  const double flops_from = seconds();
  auto flop_results = characterise_flops(flops, pool, summary, opt, since_start);
  if (opt.progress)
    for (size_t i = 0; i < flops.size(); ++i) {
      char buf[320];
      std::snprintf(buf, sizeof buf, "tockchar: %s: the flop's stages with the others from %.1f s; its constraints: %d probes, %.1f s wall\n",
                    flops[i].where().c_str(), flops_from, flop_results[i].constraint_probes, flop_results[i].constraint_seconds);
      *opt.progress << buf << std::flush;
    }
  for (const auto& r : flop_results) {
    summary.constraint_seconds += r.constraint_seconds;
    summary.constraint_probes += r.constraint_probes;
  }

  if (twin_gates.valid()) twin_gates.get();

  // ---- Tables and judgement (still nothing written). ----
  // Pairs are judged side by side; their misses and fits are taken in pair
  // order, so misses.txt does not depend on which finished first.
  for (const auto& p : pairs)
    if (p->corner->kit_table) in->read_kit_liberty(p->corner->kit_table->path);
  for (const auto& f : flops)
    if (f.corner->kit_table) in->read_kit_liberty(f.corner->kit_table->path);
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

  // The flops, judged as the combinational cells are.
  for (size_t i = 0; i < flops.size(); ++i) {
    const FlopPair& f = flops[i];
    FlopResult& r = flop_results[i];
    Judged j;
    j.cell = f.cell;
    j.corner = f.corner;
    j.data = std::move(r.data);
    j.fits = r.fits;
    j.arc_lines = r.arc_lines;
    j.misses = r.misses;
    j.cell_out = r.cell_out;
    if (f.corner->kit_table) {
      const std::string where = j.data.name + " at " + f.corner->corner.name;
      const auto& spec = f.cell->spec;
      j.kit_median = check::kit_median(
          check::class_values_of_data(j.data),
          check::class_values_of_cell(in->kit_libraries.at(f.corner->kit_table->path)->twin(spec.twin), where),
          check::netlist_class_limit(spec.netlist_class), where, spec.netlist_class);
      for (const auto& c : j.kit_median->classes) {
        if (!c.present || c.pass) continue;
        j.misses.push_back({j.data.name, f.corner->corner.name, c.cls, c.median, c.limit});
        if (!left_out_alone(c.cls)) j.cell_out = true;
      }
    }
    summary.fits.insert(summary.fits.end(), j.fits.begin(), j.fits.end());
    summary.misses.insert(summary.misses.end(), j.misses.begin(), j.misses.end());
    judged.push_back(std::move(j));
  }

  // A model that misses the kit median where it is judged is left out at
  // every corner: the netlist and the method are the same at each, and the
  // corners without a kit table cannot show it meets the limit. A leakage or
  // power class goes alone; any timing or capacitance class takes the cell.
  std::map<std::string, std::map<std::string, std::string>> left_out;  // cell -> class -> where it was judged and missed
  for (const auto& j : judged)
    if (j.kit_median)
      for (const auto& c : j.kit_median->classes)
        if (c.present && !c.pass)
          left_out[j.data.name][c.cls] = j.corner->corner.name + " (kit median " + fixed(100 * c.median, 1) + " %)";

  struct Output {
    std::string path, text;
  };
  std::vector<Output> outputs;
  for (auto& j : judged) {
    const PreparedCorner& corner = *j.corner;
    const auto& c = corner.corner;
    std::string report = report_text(*j.cell, corner, j.kit_median, j.fits, j.arc_lines);
    bool out = j.cell_out;
    if (auto it = left_out.find(j.data.name); it != left_out.end()) {
      report += "\n== left out ==\n";
      for (const auto& [cls, where] : it->second) {
        if (left_out_alone(cls)) {
          leave_out(j.data, cls);
          report += left_out_text(cls) + ": the " + cls + " class misses the kit median at " + where + ", so it is left out of " +
                    j.data.name + "'s library at every corner\n";
        } else {
          out = true;
          report += "the cell: its " + cls + " class misses the kit median at " + where + ", so " + j.data.name +
                    " is left out of the library at every corner\n";
        }
      }
    }
    outputs.push_back({(fs::path(opt.out_dir) / report_file_name(j.data.name, c.name)).string(), report});
    const std::string lib_name = "tockchar__" + j.data.name + "__" + c.name;
    const auto lib = liberty::build_library(corner.header->library(), lib_name, {j.data},
                                            liberty::OperatingPoint{c.name, c.voltage, c.temperature});
    const std::string text = liberty_comment(j.data.name, corner) + liberty::to_liberty_text(lib);
    if (text.size() >= kMaxLibertyBytes)
      throw liberty::LibertyError(lib_name, 0, "Liberty text is " + std::to_string(text.size()) + " bytes, over the 50 KB limit");
    // A cell left out is written beside, in left_out/, for inspection: never
    // merged, never part of the release.
    const fs::path dir = out ? fs::path(opt.out_dir) / "left_out" : fs::path(opt.out_dir);
    outputs.push_back({(dir / liberty_file_name(j.data.name, c.name)).string(), text});
  }

  // Each cell's characterised netlist, so that the tests' reference runs the
  // very subcircuit the decks ran (an extracted cell's exists nowhere else).
  for (const auto& c : in->cells) {
    bool built = false;
    for (const auto& j : judged) built = built || j.cell == &c;
    if (built)
      outputs.push_back({(fs::path(opt.out_dir) / "netlists" / (c.spec.name + ".spice")).string(),
                         "* tockchar: the netlist of cell " + c.spec.name + " as characterised (class " + c.spec.netlist_class +
                             (c.spec.netlist_class == "extracted" ? ", Magic's extraction of " + c.spec.twin + "'s layout" : ", " + c.spec.netlist) +
                             ")\n" + c.subckt.text + "\n"});
  }

  // ---- Phase 3: write. ----
  std::error_code ec;
  fs::create_directories(fs::path(opt.out_dir) / "left_out", ec);
  if (!ec) fs::create_directories(fs::path(opt.out_dir) / "netlists", ec);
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
