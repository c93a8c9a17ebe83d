// The reduced model set (the FET parameter and model files of the corner's
// section) is used only because it gives the same numbers as the kit's full
// `.lib ... <process>`: the same delay sweep deck, run both ways, must agree,
// for each process of the corner file (tt, ss and ff).
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <map>
#include <set>

#include "deck/decks.h"
#include "kit/inputs.h"
#include "kit/kit.h"
#include "kit/trimmed_models.h"
#include "kit/kit_header.h"
#include "measure/measure_parser.h"
#include "run/job_pool.h"
#include "support/gate_support.h"

namespace ts = tockchar::testing_support;
using tockchar::kit::Corner;

namespace {

// The first corner of each process in the project's corner file, in file order.
std::vector<Corner> first_corner_of_each_process() {
  std::vector<Corner> out;
  std::set<std::string> seen;
  for (const auto& c : tockchar::kit::parse_corner_file(ts::repo_path("corners/corners.txt")))
    if (seen.insert(c.process).second) out.push_back(c);
  return out;
}

}  // namespace

TEST(ReducedModels, GiveTheSameDelaysAsTheFullLibSection) {
  const auto corners = first_corner_of_each_process();
  std::set<std::string> processes;
  for (const auto& c : corners) processes.insert(c.process);
  ASSERT_EQ(processes, (std::set<std::string>{"tt", "ss", "ff"}));

  tockchar::deck::ArcPins arc{"A", "Y", {}, true};
  // A fast and a slow corner of the grid, so both strong and weak inversion count.
  const std::pair<double, double> points[] = {{0.0230506, 0.0013351700}, {0.650743, 0.0678883}};
  struct Run {
    std::string process;
    size_t point;
    bool full;
  };
  std::vector<tockchar::run::Job> jobs;
  std::vector<Run> runs;
  ts::TempDir trimmed("trimmed_models");
  for (const auto& corner : corners) {
    auto models = tockchar::kit::resolve_models(corner);
    const auto header = tockchar::kit::KitHeader::read(tockchar::kit::hd_liberty_path(corner));
    const auto subckts = tockchar::kit::read_subckts(ts::repo_path("cells/inv_1.spice"));
    // As the product runs it: models_fet.spice cut to the devices the cell uses.
    tockchar::kit::use_trimmed_fet_models(models, tockchar::kit::devices_of(subckts.at("inv_1")), trimmed.path().string());
    EXPECT_NE(models.include_text().find(trimmed.path().string() + "/models_fet__"), std::string::npos) << corner.name;
    tockchar::deck::DeckContext ctx{corner, models, subckts.at("inv_1"), header.thresholds(), header.units(),
                                    ts::repo_path("templates"), false};
    for (size_t k = 0; k < 2; ++k) {
      const auto [slew, load] = points[k];
      const tockchar::deck::LoadPoint p{"l0", load, tockchar::deck::generous_timing(ctx.thresholds, slew * ctx.units.time)};
      for (bool full : {false, true}) {
        ctx.full_models = full;
        jobs.push_back(tockchar::deck::delay_sweep_job(ctx, arc, slew, {p}, full ? "full" : "reduced", "p" + std::to_string(k)));
        runs.push_back({corner.process, k, full});
      }
    }
    // The full run reads the corner's own section of the kit's combined library.
    EXPECT_NE(jobs.back().deck.find(".lib " + models.full_lib_file + " " + corner.process + "\n"), std::string::npos)
        << corner.name;
  }
  tockchar::run::PoolConfig cfg;
  cfg.workers = 3;
  cfg.run_root = ts::fresh_temp_dir("reduced_models");
  tockchar::run::JobPool pool(cfg);
  const auto res = pool.run_all(jobs);
  std::filesystem::remove_all(cfg.run_root);

  const auto all_names = tockchar::deck::delay_measure_names("l0");
  const std::vector<std::string> names(all_names.begin(), all_names.begin() + 4);  // delays and slews
  std::map<std::string, std::map<size_t, double>> full_delay;                      // process -> point -> delay_in_rise
  for (size_t k = 0; k < jobs.size(); k += 2) {
    auto values = [&](size_t i) {
      const auto part = tockchar::measure::split_transients(res[i].log, jobs[i].name, 1).at(0);
      return tockchar::measure::parse_measures(part, jobs[i].name, names, res[i].status);
    };
    ASSERT_FALSE(runs[k].full);
    ASSERT_TRUE(runs[k + 1].full);
    const auto reduced = values(k), full = values(k + 1);
    for (const auto& n : names) {
      const double a = reduced.values.at(n), b = full.values.at(n);
      EXPECT_GT(b, 0.0) << jobs[k + 1].name << " " << n;
      EXPECT_NEAR(a, b, 1e-6 * std::abs(b)) << jobs[k].name << " " << n;
    }
    full_delay[runs[k].process][runs[k].point] = full.values.at(names[0]);
  }
  // The three sections are not one model: at each point ss is slower than
  // tt, and tt slower than ff, so the comparison above ran each process.
  for (size_t k = 0; k < 2; ++k) {
    EXPECT_GT(full_delay["ss"][k], full_delay["tt"][k]) << "point " << k;
    EXPECT_GT(full_delay["tt"][k], full_delay["ff"][k]) << "point " << k;
  }
}

TEST(ReducedModels, AreTheFetFilesOfTheCornersSection) {
  for (const auto& corner : first_corner_of_each_process()) {
    auto m = tockchar::kit::resolve_models(corner);
    std::vector<std::string> names;
    for (const auto& f : m.files) names.push_back(std::filesystem::path(f).filename().string());
    const std::vector<std::string> want{"parameters_fet_" + corner.process + ".spice", "parameters_res_nom.spice",
                                        "parameters_cap_nom.spice", "models_global.spice", "models_fet.spice"};
    EXPECT_EQ(names, want) << corner.name;
    EXPECT_EQ(m.full_lib_section, corner.process) << corner.name;
    EXPECT_NE(m.spiceinit.find("set ngbehavior=hsa"), std::string::npos);
    EXPECT_NE(m.spiceinit.find("set ng_nomodcheck"), std::string::npos);
  }
}
