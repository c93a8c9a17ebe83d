// The reduced model set (the FET parameter and model files of the corner's
// section) is used only because it gives the same numbers as the kit's full
// `.lib ... tt`: the same delay deck, run both ways, must agree.
#include <gtest/gtest.h>

#include <filesystem>

#include "deck/decks.h"
#include "kit/inputs.h"
#include "kit/kit.h"
#include "kit/kit_header.h"
#include "measure/measure_parser.h"
#include "run/job_pool.h"
#include "support/gate_support.h"

namespace ts = tockchar::testing_support;

TEST(ReducedModels, GiveTheSameDelaysAsTheFullLibSection) {
  auto corners = tockchar::kit::parse_corner_file(ts::repo_path("corners/corners.txt"));
  const auto& corner = corners.front();
  auto models = tockchar::kit::resolve_models(corner);
  auto header = tockchar::kit::KitHeader::read(tockchar::kit::hd_liberty_path(corner));
  auto subckts = tockchar::kit::read_subckts(ts::repo_path("cells/inv_1.spice"));
  tockchar::deck::DeckContext ctx{corner, models, subckts.at("inv_1"), header.thresholds(), header.units(),
                                  ts::repo_path("templates"), false};
  tockchar::deck::ArcPins arc{"A", "Y", {}, true};
  // A fast and a slow corner of the grid, so both strong and weak inversion count.
  const std::pair<double, double> points[] = {{0.0230506, 0.0013351700}, {0.650743, 0.0678883}};
  std::vector<tockchar::run::Job> jobs;
  for (const auto& [s, l] : points) {
    ctx.full_models = false;
    jobs.push_back(tockchar::deck::delay_job(ctx, arc, s, l, "reduced"));
    ctx.full_models = true;
    jobs.push_back(tockchar::deck::delay_job(ctx, arc, s, l, "full"));
  }
  tockchar::run::PoolConfig cfg;
  cfg.run_root = ts::fresh_temp_dir("reduced_models");
  tockchar::run::JobPool pool(cfg);
  auto res = pool.run_all(jobs);
  const std::vector<std::string> names{"delay_in_rise", "slew_in_rise", "delay_in_fall", "slew_in_fall"};
  for (size_t k = 0; k < jobs.size(); k += 2) {
    auto reduced = tockchar::measure::parse_measures(res[k].log, jobs[k].name, names, res[k].status);
    auto full = tockchar::measure::parse_measures(res[k + 1].log, jobs[k + 1].name, names, res[k + 1].status);
    for (const auto& n : names) {
      const double a = reduced.values.at(n), b = full.values.at(n);
      EXPECT_NEAR(a, b, 1e-6 * std::abs(b)) << jobs[k].name << " " << n;
    }
  }
  std::filesystem::remove_all(cfg.run_root);
}

TEST(ReducedModels, AreTheFetFilesOfTheCornersSection) {
  auto corners = tockchar::kit::parse_corner_file(ts::repo_path("corners/corners.txt"));
  auto m = tockchar::kit::resolve_models(corners.front());
  std::vector<std::string> names;
  for (const auto& f : m.files) names.push_back(std::filesystem::path(f).filename().string());
  const std::vector<std::string> want{"parameters_fet_tt.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
                                      "models_global.spice", "models_fet.spice"};
  EXPECT_EQ(names, want);
  EXPECT_NE(m.spiceinit.find("set ngbehavior=hsa"), std::string::npos);
  EXPECT_NE(m.spiceinit.find("set ng_nomodcheck"), std::string::npos);
}
