#include "cli/flop_stages.h"

#include <chrono>
#include <cmath>
#include <cstdio>
#include <map>

#include "arcs/internal_power.h"
#include "arcs/pin_capacitance.h"
#include "arcs/sequential.h"
#include "check/kit_median.h"
#include "check/unseen_points.h"
#include "fit/table_fit.h"
#include "measure/arc_name.h"
#include "measure/measure_parser.h"
#include "run/step_retry.h"

namespace tockchar::cli {
namespace {

using kit::InputError;

// Runs jobs with step retries and counts them in the summary (as the
// combinational stages' Batch does).
std::vector<run::JobResult> run_counted(run::JobPool& pool, RunSummary& summary, const std::vector<run::Job>& jobs,
                                        const std::vector<run::Rebuild>& rebuild) {
  std::vector<std::pair<run::Job, run::JobResult>> reruns;
  auto results = run::run_with_step_retries(pool, jobs, rebuild, nullptr, &reruns);
  summary.jobs += static_cast<int>(jobs.size());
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
  for (size_t i = 0; i < results.size(); ++i)
    if (!rerun_names.count(jobs[i].name)) count(jobs[i], results[i]);
  return results;
}

// Many plans' jobs as one pool call; each plan takes a slice.
struct Gather {
  std::vector<run::Job> jobs;
  std::vector<run::Rebuild> rebuild;
  size_t add(const std::vector<run::Job>& j, const std::vector<std::function<run::Job(double)>>& r) {
    const size_t first = jobs.size();
    jobs.insert(jobs.end(), j.begin(), j.end());
    for (size_t k = 0; k < j.size(); ++k) rebuild.push_back(k < r.size() ? r[k] : run::Rebuild{});
    return first;
  }
  std::vector<run::JobResult> results;
  std::vector<run::JobResult> slice(size_t first, size_t n) const {
    return {results.begin() + static_cast<long>(first), results.begin() + static_cast<long>(first + n)};
  }
};

deck::FlopPins pins_of(const PreparedCell& c) {
  if (!c.spec.ff) throw InputError(c.spec.file, c.spec.line, "cell " + c.spec.name + " has no ff token");
  if (c.outputs.size() != 1)
    throw InputError(c.spec.file, c.spec.line, "flip-flop " + c.spec.name + " must have one output (it has " + std::to_string(c.outputs.size()) + ")");
  return {c.spec.ff->clocked_on, c.spec.ff->next_state, c.outputs.front()};
}

// The degrade criterion and the templates, read from the twin: every
// constraint group must carry the same violation_delay_degrade_pct.
struct TwinConstraints {
  double pct = 0;
  std::string vio_template, pulse_template;
};
TwinConstraints twin_constraints(const liberty::Group& twin, const kit::CellSpec& spec, const deck::FlopPins& pins) {
  TwinConstraints t;
  std::vector<double> pcts;
  auto scan = [&](const std::string& pin, const std::string& type, std::string* tmpl) {
    const liberty::Group* p = twin.child("pin", pin);
    if (!p) throw InputError(spec.file, spec.line, "twin " + spec.twin + " has no pin " + pin);
    bool found = false;
    for (const auto& g : p->children) {
      if (g.type != "timing") continue;
      const auto tt = g.simple("timing_type");
      if (!tt || *tt != type) continue;
      found = true;
      const auto pct = g.number("violation_delay_degrade_pct");
      if (!pct) throw InputError(spec.file, spec.line, "twin " + spec.twin + "'s " + type + " group has no violation_delay_degrade_pct");
      pcts.push_back(*pct);
      const liberty::Group* rc = g.child("rise_constraint");
      if (!rc || rc->args.empty()) throw InputError(spec.file, spec.line, "twin " + spec.twin + "'s " + type + " group has no rise_constraint template");
      *tmpl = rc->args.front();
    }
    if (!found) throw InputError(spec.file, spec.line, "twin " + spec.twin + " has no " + type + " group on " + pin);
  };
  std::string vio_hold;
  scan(pins.data, "setup_rising", &t.vio_template);
  scan(pins.data, "hold_rising", &vio_hold);
  scan(pins.clock, "min_pulse_width", &t.pulse_template);
  if (vio_hold != t.vio_template)
    throw InputError(spec.file, spec.line, "twin " + spec.twin + "'s setup_rising and hold_rising use different templates");
  for (double p : pcts)
    if (p != pcts.front())
      throw InputError(spec.file, spec.line, "twin " + spec.twin + "'s constraint groups disagree on violation_delay_degrade_pct");
  t.pct = pcts.front();
  if (!(t.pct > 0)) throw InputError(spec.file, spec.line, "twin " + spec.twin + "'s violation_delay_degrade_pct is not positive");
  return t;
}

std::string fixed(double v, int digits) {
  char b[64];
  std::snprintf(b, sizeof b, "%.*f", digits, v);
  return b;
}

}  // namespace

std::vector<FlopResult> characterise_flops(const std::vector<FlopPair>& pairs, run::JobPool& pool, RunSummary& summary,
                                           const RunOptions& opt, const std::function<double()>& seconds) {
  std::vector<FlopResult> out(pairs.size());
  if (pairs.empty()) return out;
  struct State {
    deck::FlopPins pins;
    arcs::FlopPlan probe, sweep, clk_energy, d_energy, leak_ops;
    arcs::FlopLeakagePlan leak;
    arcs::PinCapacitancePlan caps;
    size_t probe_at = 0, leak_at = 0, caps_at = 0, clk_at = 0, d_at = 0, sweep_at = 0, ops_at = 0;
    arcs::ResponseModel model;
    fit::FitSpec power_spec;
  };
  std::vector<State> st(pairs.size());
  // Stage A: everything that needs no probe.
  Gather a;
  for (size_t i = 0; i < pairs.size(); ++i) {
    const FlopPair& p = pairs[i];
    State& s = st[i];
    s.pins = pins_of(*p.cell);
    const check::PowerBound pb = check::power_bound();
    s.power_spec = fit::FitSpec{pb.rel, pb.abs_joules / p.ctx.units.energy(), opt.fit_iterations};
    s.probe = arcs::plan_flop_probe(p.ctx, s.pins, p.grid);
    s.probe_at = a.add(s.probe.jobs, s.probe.rebuild);
    s.leak = arcs::plan_flop_leakage(p.ctx, s.pins, p.grid);
    s.leak_at = a.add(s.leak.plan.jobs, s.leak.plan.rebuild);
    // Pin capacitance: the clock toggled with D low, D toggled with the clock
    // low (the master transparent), at the grid's middle slew and lightest load.
    s.caps.inputs = {s.pins.clock, s.pins.data};
    for (const auto& [in, other] : {std::pair{s.pins.clock, s.pins.data}, std::pair{s.pins.data, s.pins.clock}}) {
      deck::ArcPins ap;
      ap.input = in;
      ap.output = s.pins.output;
      ap.side = {{other, false}};
      s.caps.jobs.push_back(deck::pin_capacitance_job(p.ctx, ap, p.grid.index_1[p.grid.index_1.size() / 2], p.grid.index_2.front()));
    }
    s.caps_at = a.add(s.caps.jobs, {});
    const auto slews = fit::dense_axis(p.grid.index_1, kFlopDenseParts);
    s.clk_energy = arcs::plan_flop_pin_energy(p.ctx, s.pins, p.grid, s.pins.clock, slews);
    s.clk_at = a.add(s.clk_energy.jobs, s.clk_energy.rebuild);
    s.d_energy = arcs::plan_flop_pin_energy(p.ctx, s.pins, p.grid, s.pins.data, slews);
    s.d_at = a.add(s.d_energy.jobs, s.d_energy.rebuild);
  }
  a.results = run_counted(pool, summary, a.jobs, a.rebuild);
  // Stage B: the sweeps and the leakage operating points.
  Gather b;
  for (size_t i = 0; i < pairs.size(); ++i) {
    const FlopPair& p = pairs[i];
    State& s = st[i];
    s.model = arcs::read_flop_probe(p.ctx, s.probe, a.slice(s.probe_at, s.probe.jobs.size()), s.power_spec);
    s.sweep = arcs::plan_flop_sweep(p.ctx, s.pins, p.grid, fit::dense_axis(p.grid.index_1, kFlopDenseParts),
                                    fit::dense_axis(p.grid.index_2, kFlopDenseParts), s.model, 1);
    s.sweep_at = b.add(s.sweep.jobs, s.sweep.rebuild);
    s.leak_ops = arcs::plan_flop_leakage_op(p.ctx, s.pins, s.leak, a.slice(s.leak_at, s.leak.plan.jobs.size()));
    s.ops_at = b.add(s.leak_ops.jobs, s.leak_ops.rebuild);
  }
  b.results = run_counted(pool, summary, b.jobs, b.rebuild);

  for (size_t i = 0; i < pairs.size(); ++i) {
    const FlopPair& p = pairs[i];
    State& s = st[i];
    FlopResult& r = out[i];
    const auto& spec = p.cell->spec;
    const kit::KitHeader& H = *p.corner->header;
    const liberty::Group& twin = H.twin(spec.twin);
    const std::string corner_name = p.corner->corner.name;
    auto required = [&](const std::string& pin, const std::string& attr) {
      const liberty::Group* g = twin.child("pin", pin);
      if (!g) throw InputError(spec.file, spec.line, "twin " + spec.twin + " has no pin " + pin);
      auto v = g->number(attr);
      if (!v) throw InputError(spec.file, spec.line, "twin " + spec.twin + " pin " + pin + " has no " + attr);
      return *v;
    };
    liberty::CellData& cd = r.data;
    cd.name = spec.name;
    cd.area = p.cell->area;
    cd.ff = liberty::FlipFlopData{spec.ff->state, spec.ff->state_n, spec.ff->clocked_on, spec.ff->next_state};
    cd.leakage = arcs::read_flop_leakage(p.ctx, s.pins, s.leak, s.leak_ops, b.slice(s.ops_at, s.leak_ops.jobs.size()));
    cd.inputs = arcs::read_pin_capacitance(s.caps, a.slice(s.caps_at, s.caps.jobs.size()), p.ctx.corner.voltage, H.units().capacitance,
                                           [&](const std::string& pin) { return required(pin, "max_transition"); });
    auto report_fit = [&](const std::string& arc, const std::string& table, const fit::TableFit& tf) {
      r.fits.push_back({cd.name, corner_name, arc, table, tf.samples, tf.iterations, tf.max_abs_residual, tf.max_bound_ratio,
                        tf.worst_x, tf.worst_y});
      if (tf.max_bound_ratio > 1.0) {
        r.misses.push_back({cd.name, corner_name, "fit:" + arc, tf.max_bound_ratio, 1.0});
        r.cell_out = true;
      }
    };
    // Input-pin power: the clock's edges that leave the output (mean over
    // D=Q=0 and D=Q=1), and D's edges with the clock low.
    std::map<std::string, arcs::FlopPinEnergy> energies;
    energies[s.pins.clock] =
        arcs::read_flop_pin_energy(p.ctx, s.pins, s.clk_energy, s.pins.clock, a.slice(s.clk_at, s.clk_energy.jobs.size()), s.power_spec);
    energies[s.pins.data] =
        arcs::read_flop_pin_energy(p.ctx, s.pins, s.d_energy, s.pins.data, a.slice(s.d_at, s.d_energy.jobs.size()), s.power_spec);
    for (auto& ip : cd.inputs) {
      const auto& e = energies.at(ip.name);
      arcs::PinEnergies pe;
      pe.slews = e.slews;
      pe.rise = {e.rise};
      pe.fall = {e.fall};
      const auto f = arcs::input_pin_power(pe, H.input_power_axis(spec.twin, ip.name), s.power_spec);
      ip.power = f.data;
      const std::string arc = "input_pin_power__" + ip.name;
      r.fits.push_back({cd.name, corner_name, arc, "input_pin_power", static_cast<int>(pe.slews.size()), 0, 0, f.worst_of_bound,
                        f.worst_slew, 0});
      if (f.worst_of_bound > 1.0) {
        r.misses.push_back({cd.name, corner_name, "fit:" + arc, f.worst_of_bound, 1.0});
        r.cell_out = true;
      }
      ip.clock = ip.name == s.pins.clock;
    }
    r.arc_lines.push_back("input " + s.pins.clock + ": the clock (clock : true); input-pin power: its edges that leave " + s.pins.output +
                          " unchanged, the mean over " + s.pins.data + "=" + s.pins.output + "=0 and " + s.pins.data + "=" +
                          s.pins.output + "=1; capacitance with " + s.pins.data + " low");
    r.arc_lines.push_back("input " + s.pins.data + ": input-pin power: its edges with " + s.pins.clock + " low and " + s.pins.output +
                          "=0; capacitance with " + s.pins.clock + " low");

    // The clock-to-output arc: the sweep's points fitted as a positive-unate
    // arc (the output's rising edge in the "rise" values), written as
    // rising_edge, non_unate.
    const auto points = arcs::read_flop_sweep(p.ctx, s.sweep, b.slice(s.sweep_at, s.sweep.jobs.size()), s.power_spec);
    arcs::Arc arc;
    arc.pins.input = s.pins.clock;
    arc.pins.output = s.pins.output;
    arc.pins.negative = false;
    arc.timing_sense = "non_unate";
    const double time_unit = H.units().time;
    auto spec_of = [&](const std::string& table) {
      const check::TableBound bd = check::table_bound(table);
      return fit::FitSpec{bd.rel, bd.abs_seconds / time_unit, opt.fit_iterations};
    };
    auto f = arcs::fit_arc(arc, p.grid, points, spec_of);
    f.data.timing_type = "rising_edge";
    for (const auto& [table, tf] : f.fits) report_fit(measure::arc_name({table, s.pins.clock, s.pins.output, ""}), table, tf);
    liberty::OutputPinData op;
    op.name = s.pins.output;
    op.function = spec.outputs.front().function;
    op.max_capacitance = required(s.pins.output, "max_capacitance");
    if (const liberty::Group* g = twin.child("pin", s.pins.output)) op.max_transition = g->number("max_transition");
    op.arcs.push_back(f.data);
    // Q's internal power: both output edges follow a rising clock edge, so
    // the pin energy subtracted from each is the clock's rising one.
    {
      const auto& ce = energies.at(s.pins.clock);
      arcs::PinEnergies pe;
      pe.slews = ce.slews;
      pe.rise = {ce.rise};
      pe.fall = {ce.rise};
      kit::DelayGrid fit_grid = p.grid;
      fit_grid.template_name = p.power_grid.template_name;
      std::vector<const arcs::Arc*> group{&arc};
      std::vector<const std::vector<std::pair<arcs::SweepPoint, arcs::PointValues>>*> pts{&points};
      auto pf = arcs::fit_internal_power(p.ctx, group, pts, &pe, fit_grid, s.power_spec);
      for (fit::Table2* t : {&pf.data.rise_power, &pf.data.fall_power}) {
        t->index_1 = p.power_grid.index_1;
        t->index_2 = p.power_grid.index_2;
      }
      for (const auto& x : pf.fits) report_fit(measure::arc_name({x.table, s.pins.clock, s.pins.output, ""}), x.table, x.fit);
      op.power.push_back(pf.data);
    }
    cd.outputs.push_back(op);
    r.arc_lines.push_back("arc " + s.pins.clock + " -> " + s.pins.output + " rising_edge non_unate: the output's rising edge captures " +
                          s.pins.data + "=1 with " + s.pins.output + "=0 before, its falling edge " + s.pins.data + "=0 with " +
                          s.pins.output + "=1; " + s.pins.data + " settled " + fixed(2, 0) +
                          " expected clock-to-output delays before the clock ramp starts");

    // Constraints by search.
    const TwinConstraints tc = twin_constraints(twin, spec, s.pins);
    const auto t0 = seconds();
    arcs::RunBatch run_batch = [&](const std::vector<run::Job>& jobs, const std::vector<run::Rebuild>& rb) {
      return run_counted(pool, summary, jobs, rb);
    };
    const auto ct = arcs::characterise_constraints(p.ctx, s.pins, p.grid, tc.vio_template, tc.pulse_template, tc.pct, p.where(),
                                                   run_batch, s.model);
    r.constraint_seconds = seconds() - t0;
    for (auto& ip : cd.inputs) {
      if (ip.name == s.pins.data) ip.constraints = ct.groups;
      if (ip.name == s.pins.clock) ip.min_pulse_width = ct.pulse;
    }
    r.arc_lines.push_back("constraints: the twin's violation_delay_degrade_pct " + liberty::format_number(tc.pct, 6) +
                          " %: a probe passes when " + s.pins.output + " reaches its new value within (1 + pct/100) times the " +
                          "clock-to-output delay with " + s.pins.data + " far from the edge, and is still past 90 % (10 %) of the rail " +
                          "at the end of the run; load: the delay grid's smallest index_2, " + liberty::format_number(p.grid.index_2.front(), 6) +
                          " (the kit does not state the constraints' load)");
    int total = 0;
    for (const auto& [name, n] : ct.probes) total += n;
    for (const auto& line : ct.probe_tables) r.arc_lines.push_back(line);
    r.constraint_probes = total;
    // No time here: the report is committed and compared with the run's,
    // so it holds only what the run decides (the wall time goes to the
    // progress line and make bench).
    r.arc_lines.push_back("constraint searches: " + std::to_string(ct.probes.size()) + ", probes: " + std::to_string(total) + " (mean " +
                          fixed(ct.probes.empty() ? 0.0 : double(total) / ct.probes.size(), 2) + ")");
    for (const auto& n : ct.refinements) r.arc_lines.push_back("refined: " + n);
  }
  return out;
}

}  // namespace tockchar::cli
