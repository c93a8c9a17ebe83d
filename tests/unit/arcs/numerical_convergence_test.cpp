// Numerical convergence of the delay sweep: the product sizes each point's
// max step from the expected response (deck::sized_timing). Its values must
// not depend on that choice: the same decks rerun with every transient's step
// and max step at 0.1 ps must give each delay and slew within max(0.1 ps,
// 0.1 %), and each window's energy within a tenth of the power bound,
// max(0.5 %, 0.1 fJ).
//
// The sample, kept small because the 0.1-ps runs are slow: every cell of the
// cell list, the cells taking in turn the tt corners of the corner file with
// the lowest and the highest temperature, at six fixed points of the dense
// grid the product sweeps (the energies at those of them where the product
// measures them): its fastest and slowest slew with its lightest and heaviest load,
// and two points inside the grid whose slew is in the last interval and load
// in the first. The decks are built as src/cli/characterise.cpp builds them:
// the leakage runs give the truth table and the arcs, the probe gives the
// expected response, plan_sweep gives the decks.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "arcs/combinational_delay.h"
#include "arcs/leakage.h"
#include "arcs/truth_table.h"
#include "check/unseen_points.h"
#include "cli/characterise.h"
#include "deck/decks.h"
#include "fit/table_fit.h"
#include "kit/inputs.h"
#include "kit/kit.h"
#include "kit/kit_header.h"
#include "kit/trimmed_models.h"
#include "liberty/function.h"
#include "run/job_pool.h"
#include "support/gate_support.h"  // out_lib_dir
#include "support/test_support.h"

namespace ts = tockchar::testing_support;
namespace arcs = tockchar::arcs;
namespace kit = tockchar::kit;

namespace {

// The reference's step: 0.1 ps.
constexpr double kFixedStep = 1e-13;
// The tolerance on a product value: max(0.1 ps, 0.1 % of the reference).
constexpr double kAbsTolSeconds = 0.1e-12;
constexpr double kRelTol = 1e-3;

// |product - reference| as a fraction of max(0.1 ps, 0.1 % of |reference|);
// at most 1 passes. Values in library time units of `time_unit` seconds.
double convergence_ratio(double product, double reference, double time_unit) {
  const double tol = std::max(kAbsTolSeconds / time_unit, kRelTol * std::fabs(reference));
  return std::fabs(product - reference) / tol;
}

// One compared value: where, which table it feeds, and its ratio.
struct Compared {
  std::string table;  // cell_rise, cell_fall, rise_transition, fall_transition
  double ratio = 0;
};

// The greatest ratio of each table type.
std::map<std::string, double> worst_by_table(const std::vector<Compared>& values) {
  std::map<std::string, double> worst;
  for (const auto& v : values) {
    auto it = worst.find(v.table);
    if (it == worst.end()) worst.emplace(v.table, v.ratio);
    else it->second = std::max(it->second, v.ratio);
  }
  return worst;
}

// The table each measured value feeds: the input's rise drives the output's
// fall on a negative_unate arc, its rise on a positive_unate one.
std::vector<std::string> tables_of_values(bool negative) {
  if (negative) return {"cell_fall", "fall_transition", "cell_rise", "rise_transition"};
  return {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};
}

// The deck with every `tran` line's step and max step set to `step`, its
// stop and start kept. Fails the test when a tran line has another shape.
std::string with_fixed_step(const std::string& deck, double step, int* replaced) {
  std::ostringstream out;
  std::istringstream in(deck);
  char num[32];
  std::snprintf(num, sizeof num, "%.3e", step);
  *replaced = 0;
  for (std::string line; std::getline(in, line);) {
    std::istringstream ls(line);
    std::vector<std::string> w;
    for (std::string t; ls >> t;) w.push_back(t);
    if (!w.empty() && w[0] == "tran") {
      EXPECT_EQ(w.size(), 5u) << "tran line of another shape: " << line;
      if (w.size() == 5) {
        line = "tran " + std::string(num) + " " + w[2] + " " + w[3] + " " + std::string(num);
        ++*replaced;
      }
    }
    out << line << "\n";
  }
  return out.str();
}

// The sample of the dense axes: indices into (xs, ys) made with `parts`
// steps an interval.
std::vector<std::pair<size_t, size_t>> sample_indices(size_t n_slews, size_t n_loads, int parts) {
  const size_t P = static_cast<size_t>(parts);
  const size_t last_x = n_slews - 1, last_y = n_loads - 1;
  const size_t last_interval_x = last_x - P;  // the node that starts the slew axis's last interval
  return {{0, 0},
          {0, last_y},
          {last_x, 0},
          {last_x, last_y},
          {last_interval_x + 1, P - 1},   // inside: first sub-point of the last slew interval, last of the first load interval
          {last_x - 1, 1}};               // inside: last sub-point of the last slew interval, first of the first load interval
}

struct PointReport {
  std::string cell, corner, arc;
  double time_unit;  // seconds of one library time unit
  double slew, load;
  arcs::PointValues product, fixed;
  double ratio[4];
};

}  // namespace

TEST(NumericalConvergence, TheToleranceIsTheGreaterOfATenthPicosecondAndATenthPercent) {
  const double ns = 1e-9;  // library unit: values below in ns
  // A 10 ps value: 0.1 ps is the greater term (0.1 % would be 0.01 ps).
  for (const double ref : {0.010, -0.010}) {
    EXPECT_LE(convergence_ratio(ref + 0.99e-4, ref, ns), 1.0) << ref << ": just inside, above";
    EXPECT_GT(convergence_ratio(ref + 1.01e-4, ref, ns), 1.0) << ref << ": just past, above";
    EXPECT_LE(convergence_ratio(ref - 0.99e-4, ref, ns), 1.0) << ref << ": just inside, below";
    EXPECT_GT(convergence_ratio(ref - 1.01e-4, ref, ns), 1.0) << ref << ": just past, below";
  }
  // A 1 ns value: 0.1 % (1 ps) is the greater term.
  for (const double ref : {1.0, -1.0}) {
    EXPECT_LE(convergence_ratio(ref + 0.99e-3, ref, ns), 1.0) << ref << ": just inside, above";
    EXPECT_GT(convergence_ratio(ref + 1.01e-3, ref, ns), 1.0) << ref << ": just past, above";
    EXPECT_LE(convergence_ratio(ref - 0.99e-3, ref, ns), 1.0) << ref << ": just inside, below";
    EXPECT_GT(convergence_ratio(ref - 1.01e-3, ref, ns), 1.0) << ref << ": just past, below";
  }
  // The 0.1 % is of the reference, not of the product: 1.0 against 1.00101
  // is past (its 0.1 % is 1.00101 ps), 1.00101 against 1.0 too.
  EXPECT_GT(convergence_ratio(1.0, 1.00101, ns), 1.0);
  EXPECT_NEAR(convergence_ratio(1.0005, 1.0, ns), 0.5, 1e-9);
  // In picoseconds as the library unit the same 0.1 ps holds.
  EXPECT_LE(convergence_ratio(10.099, 10.0, 1e-12), 1.0);
  EXPECT_GT(convergence_ratio(10.101, 10.0, 1e-12), 1.0);
}

TEST(NumericalConvergence, WorstRatioOfATableIsItsGreatestInEitherOrder) {
  std::vector<Compared> v{{"cell_rise", 0.2}, {"cell_fall", 0.9}, {"cell_rise", 0.7}, {"cell_fall", 0.1}};
  for (int order = 0; order < 2; ++order) {
    if (order == 1) std::reverse(v.begin(), v.end());
    const auto w = worst_by_table(v);
    ASSERT_EQ(w.size(), 2u);
    EXPECT_DOUBLE_EQ(w.at("cell_rise"), 0.7) << "order " << order;
    EXPECT_DOUBLE_EQ(w.at("cell_fall"), 0.9) << "order " << order;
  }
}

TEST(NumericalConvergence, TheSampleHoldsTheGridsFourCornersAndTwoPointsInsideTheLastSlewAndFirstLoadInterval) {
  // The hd grid's 7 nodes an axis, 4 steps an interval: 25 dense points.
  const auto s = sample_indices(25, 25, 4);
  ASSERT_EQ(s.size(), 6u);
  const std::set<std::pair<size_t, size_t>> distinct(s.begin(), s.end());
  EXPECT_EQ(distinct.size(), 6u);
  for (size_t k = 4; k < 6; ++k) {
    EXPECT_GT(s[k].first, 20u) << k;  // strictly inside the last slew interval (nodes 20 and 24)
    EXPECT_LT(s[k].first, 24u) << k;
    EXPECT_GT(s[k].second, 0u) << k;  // strictly inside the first load interval (nodes 0 and 4)
    EXPECT_LT(s[k].second, 4u) << k;
  }
}

TEST(NumericalConvergence, ProductValuesMatchAFixedPointOneTenthPicosecondStep) {
  // A flop (a cell with an ff token) is left out, by that token and said so:
  // these are combinational decks (truth table, delay arcs); the flop's
  // decks are the sequential ones.
  std::vector<kit::CellSpec> cells;
  for (const auto& c : kit::parse_cell_list(ts::repo_path("cells/cells.txt"))) {
    if (c.ff) {
      std::printf("numerical convergence: %s skipped, a flop (%s=ff(%s,%s)); its decks are the sequential ones\n",
                  c.name.c_str(), c.ff->state.c_str(), c.ff->clocked_on.c_str(), c.ff->next_state.c_str());
      continue;
    }
    cells.push_back(c);
  }
  const auto corners_in = kit::parse_corner_file(ts::repo_path("corners/corners.txt"));
  ASSERT_FALSE(cells.empty()) << "no combinational cell in the cell list: nothing to judge";
  // The tt corners with the lowest and the highest temperature.
  std::vector<kit::Corner> tt;
  for (const auto& c : corners_in)
    if (c.process == "tt") tt.push_back(c);
  ASSERT_FALSE(tt.empty()) << "the corner file has no tt corner";
  auto by_temperature = [](const kit::Corner& a, const kit::Corner& b) { return a.temperature < b.temperature; };
  std::vector<kit::Corner> corners{*std::min_element(tt.begin(), tt.end(), by_temperature),
                                   *std::max_element(tt.begin(), tt.end(), by_temperature)};
  if (corners[0].name == corners[1].name) corners.pop_back();
  const tockchar::cli::RunOptions defaults;  // the product's dense grid: dense_parts steps an interval
  const int parts = defaults.dense_parts;
  ASSERT_GE(parts, 2);

  const std::string run_root = ts::fresh_temp_dir("numerical_convergence");
  tockchar::run::PoolConfig cfg;
  cfg.workers = 3;
  cfg.run_root = run_root;  // no cache: every value comes from a run made here
  tockchar::run::JobPool pool(cfg);

  std::vector<PointReport> reports;
  std::vector<Compared> compared;
  for (size_t ci = 0; ci < corners.size(); ++ci) {
    const auto& corner = corners[ci];
    const auto models = kit::resolve_models(corner);
    const auto header = kit::KitHeader::read(kit::hd_liberty_path(corner));
    for (size_t k = 0; k < cells.size(); ++k) {
      // The cells alternate between the two corners, in cell-list order: each
      // cell at one of them, both corners in the sample.
      if (k % corners.size() != ci) continue;
      const auto& spec = cells[k];
      // Inputs and outputs as characterise reads them: the functions' pins, sorted.
      std::set<std::string> ins;
      std::vector<std::string> outputs;
      std::map<std::string, tockchar::liberty::BoolExpr> functions;
      for (const auto& o : spec.outputs) {
        auto e = tockchar::liberty::BoolExpr::parse(o.function);
        ins.insert(e.inputs().begin(), e.inputs().end());
        functions.emplace(o.pin, e);
        outputs.push_back(o.pin);
      }
      const std::vector<std::string> inputs(ins.begin(), ins.end());
      // Class extracted (netlist '-'): the netlist the product characterised.
      const std::string netlist =
          spec.netlist_class == "extracted" ? ts::out_lib_dir() + "/netlists/" + spec.name + ".spice" : spec.netlist;
      const auto subckt = kit::read_subckts(netlist).at(spec.name);
      // As the product runs it: models_fet.spice cut to the devices the cell uses.
      auto cut_models = models;
      kit::use_trimmed_fet_models(cut_models, kit::devices_of(subckt), run_root + "/models");
      const tockchar::deck::DeckContext ctx{corner, cut_models, subckt, header.thresholds(), header.units(),
                                            ts::repo_path("templates"), false};
      const auto grid = header.delay_grid(spec.twin);
      const double unit = ctx.units.time;

      // Stage 1: the truth table and the arcs.
      const auto lplan = arcs::plan_leakage(ctx, inputs, outputs);
      const auto leakage = arcs::read_leakage(lplan, pool.run_all(lplan.jobs), outputs, corner.voltage, ctx.units.leakage_power);
      for (const auto& [state, outs] : leakage.table)
        for (const auto& [pin, f] : functions)
          ASSERT_EQ(f.eval(state), outs.at(pin)) << spec.name << " " << pin << " at " << arcs::when_text(state);
      const auto cell_arcs = arcs::arcs_of(leakage.table, inputs, outputs);
      ASSERT_FALSE(cell_arcs.empty()) << spec.name;

      const auto xs = tockchar::fit::dense_axis(grid.index_1, parts);
      const auto ys = tockchar::fit::dense_axis(grid.index_2, parts);
      for (const auto& arc : cell_arcs) {
        // Stage 2: the probe; stage 3: the sweep, one point a deck so that
        // the sample's decks can be picked out of the product's plan.
        const auto probe = arcs::plan_probe(ctx, arc, grid);
        const auto pb0 = tockchar::check::power_bound();
        const auto model = arcs::read_probe(ctx, probe, pool.run_all(probe.jobs),
                                            tockchar::fit::FitSpec{pb0.rel, pb0.abs_joules / ctx.units.energy(), 0});
        const auto sweep = arcs::plan_sweep(ctx, arc, xs, ys, model, 1, std::max(1, parts / 2));
        ASSERT_EQ(sweep.jobs.size(), xs.size() * ys.size());
        arcs::DelayPlan product{arc, {}, {}}, fixed{arc, {}, {}};
        for (const auto& [i, j] : sample_indices(xs.size(), ys.size(), parts)) {
          const size_t k = i * ys.size() + j;
          ASSERT_EQ(sweep.points[k].size(), 1u);
          ASSERT_EQ(sweep.points[k][0].slew, xs[i]);
          ASSERT_EQ(sweep.points[k][0].load, ys[j]);
          product.jobs.push_back(sweep.jobs[k]);
          product.points.push_back(sweep.points[k]);
          auto job = sweep.jobs[k];
          int replaced = 0;
          job.deck = with_fixed_step(job.deck, kFixedStep, &replaced);
          job.name += "__step_0.1ps";
          ASSERT_EQ(replaced, 1) << job.name;
          fixed.jobs.push_back(job);
          fixed.points.push_back(sweep.points[k]);
        }
        std::vector<tockchar::run::Job> batch = product.jobs;
        batch.insert(batch.end(), fixed.jobs.begin(), fixed.jobs.end());
        const auto results = pool.run_all(batch);
        const std::vector<tockchar::run::JobResult> product_results(results.begin(), results.begin() + product.jobs.size());
        const std::vector<tockchar::run::JobResult> fixed_results(results.begin() + product.jobs.size(), results.end());
        const auto pb = tockchar::check::power_bound();
        const tockchar::fit::FitSpec power_spec{pb.rel, pb.abs_joules / ctx.units.energy(), 0};
        const auto pv = arcs::read_points(ctx, product, product_results, power_spec);
        const auto fv = arcs::read_points(ctx, fixed, fixed_results, power_spec);
        ASSERT_EQ(pv.size(), fv.size());
        const auto tables = tables_of_values(arc.pins.negative);
        for (size_t p = 0; p < pv.size(); ++p) {
          const auto& a = pv[p].second;
          const auto& b = fv[p].second;
          const double got[4] = {a.delay_in_rise, a.slew_in_rise, a.delay_in_fall, a.slew_in_fall};
          const double ref[4] = {b.delay_in_rise, b.slew_in_rise, b.delay_in_fall, b.slew_in_fall};
          const char* names[4] = {"delay_in_rise", "slew_in_rise", "delay_in_fall", "slew_in_fall"};
          PointReport r{spec.name, corner.name, arc.pins.input + "->" + arc.pins.output, unit, pv[p].first.slew,
                        pv[p].first.load, a, b, {}};
          for (int v = 0; v < 4; ++v) {
            r.ratio[v] = convergence_ratio(got[v], ref[v], unit);
            compared.push_back({tables[static_cast<size_t>(v)], r.ratio[v]});
            EXPECT_LE(r.ratio[v], 1.0) << spec.name << " at " << corner.name << ", " << names[v] << " at slew "
                                       << r.slew << ", load " << r.load << ": product " << got[v] << ", 0.1 ps step "
                                       << ref[v] << " (library time units)";
          }
          // Energies: within a tenth of the power bound, max(0.5 %, 0.1 fJ).
          const double e_got[2] = {a.energy_in_rise, a.energy_in_fall}, e_ref[2] = {b.energy_in_rise, b.energy_in_fall};
          EXPECT_EQ(pv[p].first.energy, fv[p].first.energy);
          for (int v = 0; v < 2 && pv[p].first.energy; ++v) {
            const double tol = std::max(0.1 * pb.rel * std::fabs(e_ref[v]), 0.1 * pb.abs_joules / ctx.units.energy());
            const double ratio = std::fabs(e_got[v] - e_ref[v]) / tol;
            compared.push_back({v == 0 ? "energy_in_rise" : "energy_in_fall", ratio});
            EXPECT_LE(ratio, 1.0) << spec.name << " at " << corner.name << ", energy of the input's " << (v == 0 ? "rise" : "fall")
                                  << " at slew " << r.slew << ", load " << r.load << ": product " << e_got[v]
                                  << ", 0.1 ps step " << e_ref[v] << " (library energy units)";
          }
          reports.push_back(r);
        }
      }
    }
  }
  std::filesystem::remove_all(run_root);

  // The table: each point, each value as product / 0.1-ps run (ps) and its
  // ratio to the tolerance; then the worst ratio of each table type.
  ASSERT_FALSE(reports.empty());
  std::printf("numerical convergence: product max step vs a fixed 0.1 ps step; ratio = |difference| / max(0.1 ps, 0.1 %%)\n");
  std::printf("%-8s %-14s %-6s %9s %9s | %-26s | %-26s | %-26s | %-26s\n", "cell", "corner", "arc", "slew", "load",
              "delay_in_rise ps (ratio)", "slew_in_rise ps (ratio)", "delay_in_fall ps (ratio)", "slew_in_fall ps (ratio)");
  for (const auto& r : reports) {
    const double ps = r.time_unit / 1e-12;  // library time unit to ps
    const double got[4] = {r.product.delay_in_rise, r.product.slew_in_rise, r.product.delay_in_fall, r.product.slew_in_fall};
    const double ref[4] = {r.fixed.delay_in_rise, r.fixed.slew_in_rise, r.fixed.delay_in_fall, r.fixed.slew_in_fall};
    std::printf("%-8s %-14s %-6s %9.5f %9.6f", r.cell.c_str(), r.corner.c_str(), r.arc.c_str(), r.slew, r.load);
    for (int v = 0; v < 4; ++v) std::printf(" | %9.3f/%9.3f (%.3f)", got[v] * ps, ref[v] * ps, r.ratio[v]);
    std::printf("\n");
  }
  const auto worst = worst_by_table(compared);
  for (const auto& [table, ratio] : worst) std::printf("worst ratio %-16s %.3f\n", table.c_str(), ratio);
  EXPECT_EQ(worst.size(), 6u);
}
