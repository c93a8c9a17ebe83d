// The reduced model set (the FET parameter and model files of the corner's
// section) is used only because it gives the same numbers as the kit's full
// `.lib ... <process>`: the same delay sweep deck, run both ways, must agree,
// for each process of the corner file (tt, ss and ff), on inv_1 and on the
// flip-flop that needs the special_nfet_01v8 models.
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <iostream>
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

// The flip-flop's pass-gate and keeper nfets are sky130_fd_pr__special_nfet_01v8,
// whose models the reduced set takes from the section's corners/<process>.spice.
// One transient a process on cells/dff.spice: Q captured at two rising clock
// edges (D high, then low), each edge's CLK->Q delay and Q's slew; reduced
// (cut as the run cuts it) and full `.lib` must agree to 1e-6.
TEST(ReducedModels, GiveTheSameFlipFlopDelaysAsTheFullLibSection) {
  const auto corners = first_corner_of_each_process();
  ASSERT_EQ(corners.size(), 3u);
  const auto subckts = tockchar::kit::read_subckts(ts::repo_path("cells/dff.spice"));
  const auto& dff = subckts.at("dff");
  const auto devices = tockchar::kit::devices_of(dff);
  ASSERT_EQ(devices.count("sky130_fd_pr__special_nfet_01v8"), 1u);
  const std::vector<std::string> names{"clk_q_rise", "clk_q_fall", "q_rise_slew", "q_fall_slew"};
  std::vector<tockchar::run::Job> jobs;
  ts::TempDir trimmed("trimmed_models_dff");
  for (const auto& corner : corners) {
    auto models = tockchar::kit::resolve_models(corner);
    tockchar::kit::use_trimmed_fet_models(models, devices, trimmed.path().string());
    const std::string pm3 = "sky130_fd_pr__special_nfet_01v8__" + corner.process + ".pm3.spice";
    bool has_pm3 = false;
    for (const auto& f : models.files) has_pm3 = has_pm3 || std::filesystem::path(f).filename() == pm3;
    EXPECT_TRUE(has_pm3) << corner.name << ": the reduced set lacks " << pm3;
    for (bool full : {false, true}) {
      // CLK rises at 0.5 ns (D low: Q low whatever it held), at 3 ns (D high
      // since 2 ns: Q rises) and at 5 ns (D low since 4.5 ns: Q falls).
      std::string deck = "* ReducedModels: dff CLK->Q at " + corner.name + (full ? ", full .lib" : ", reduced set") + "\n";
      deck += ".option num_threads=1\n.temp " + std::to_string(corner.temperature) + "\n";
      deck += full ? models.full_include_text() : models.include_text();
      deck += dff.text;
      const std::string v = std::to_string(corner.voltage), half = std::to_string(corner.voltage / 2);
      deck += "Xdut clk d 0 0 vdd vdd q dff\nVdd vdd 0 " + v + "\nCq q 0 5f\n";
      deck += "Vclk clk 0 PWL(0 0 0.5n 0 0.55n " + v + " 1.5n " + v + " 1.55n 0 3n 0 3.05n " + v + " 4n " + v +
              " 4.05n 0 5n 0 5.05n " + v + ")\n";
      deck += "Vd d 0 PWL(0 0 2n 0 2.05n " + v + " 4.5n " + v + " 4.55n 0)\n";
      deck += ".tran 1p 7n\n";
      deck += ".measure tran clk_q_rise trig v(clk) val=" + half + " rise=2 targ v(q) val=" + half + " rise=last\n";
      deck += ".measure tran clk_q_fall trig v(clk) val=" + half + " rise=3 targ v(q) val=" + half + " fall=last\n";
      deck += ".measure tran q_rise_slew trig v(q) val=" + std::to_string(0.2 * corner.voltage) + " rise=last targ v(q) val=" +
              std::to_string(0.8 * corner.voltage) + " rise=last\n";
      deck += ".measure tran q_fall_slew trig v(q) val=" + std::to_string(0.8 * corner.voltage) + " fall=last targ v(q) val=" +
              std::to_string(0.2 * corner.voltage) + " fall=last\n.end\n";
      tockchar::run::Job j;
      j.name = "dff__" + corner.name + (full ? "__full" : "__reduced");
      j.deck = deck;
      j.model_files = full ? std::vector<std::string>{models.full_lib_file} : models.files;
      j.spiceinit = models.spiceinit;
      jobs.push_back(j);
    }
  }
  tockchar::run::PoolConfig cfg;
  cfg.workers = 2;
  cfg.run_root = ts::fresh_temp_dir("reduced_models_dff");
  tockchar::run::JobPool pool(cfg);
  const auto res = pool.run_all(jobs);
  std::filesystem::remove_all(cfg.run_root);
  std::map<std::string, double> rise;  // process -> full clk_q_rise
  for (size_t k = 0; k < jobs.size(); k += 2) {
    const auto reduced = tockchar::measure::parse_measures(res[k].log, jobs[k].name, names, res[k].status);
    const auto full = tockchar::measure::parse_measures(res[k + 1].log, jobs[k + 1].name, names, res[k + 1].status);
    for (const auto& n : names) {
      const double a = reduced.values.at(n), b = full.values.at(n);
      EXPECT_GT(b, 0.0) << jobs[k + 1].name << " " << n;
      EXPECT_NEAR(a, b, 1e-6 * std::abs(b)) << jobs[k].name << " " << n;
      std::cout << jobs[k].name << " " << n << " reduced " << a << " full " << b << "\n";
    }
    rise[corners[k / 2].process] = full.values.at("clk_q_rise");
  }
  EXPECT_GT(rise["ss"], rise["tt"]);
  EXPECT_GT(rise["tt"], rise["ff"]);
}

// A cell list without special_nfet_01v8 keeps the set it had: the special
// files leave it, so the decks of the combinational cells keep their text.
TEST(ReducedModels, LeaveOutTheSpecialNfetFilesWhenNoCellUsesThem) {
  ts::TempDir trimmed("trimmed_models_inv");
  for (const auto& corner : first_corner_of_each_process()) {
    auto models = tockchar::kit::resolve_models(corner);
    const auto subckts = tockchar::kit::read_subckts(ts::repo_path("cells/inv_1.spice"));
    tockchar::kit::use_trimmed_fet_models(models, tockchar::kit::devices_of(subckts.at("inv_1")), trimmed.path().string());
    for (const auto& f : models.files)
      EXPECT_EQ(f.find("special_nfet"), std::string::npos) << corner.name << ": " << f;
    EXPECT_EQ(models.files.size(), 5u) << corner.name;
  }
}

TEST(ReducedModels, AreTheFetFilesOfTheCornersSection) {
  for (const auto& corner : first_corner_of_each_process()) {
    auto m = tockchar::kit::resolve_models(corner);
    std::vector<std::string> names;
    for (const auto& f : m.files) names.push_back(std::filesystem::path(f).filename().string());
    // Then, from corners/<process>.spice, the special_nfet_01v8 model and its mismatch file.
    const std::vector<std::string> want{"parameters_fet_" + corner.process + ".spice", "parameters_res_nom.spice",
                                        "parameters_cap_nom.spice", "models_global.spice", "models_fet.spice",
                                        "sky130_fd_pr__special_nfet_01v8__" + corner.process + ".pm3.spice",
                                        "sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice"};
    EXPECT_EQ(names, want) << corner.name;
    EXPECT_EQ(m.full_lib_section, corner.process) << corner.name;
    EXPECT_NE(m.spiceinit.find("set ngbehavior=hsa"), std::string::npos);
    EXPECT_NE(m.spiceinit.find("set ng_nomodcheck"), std::string::npos);
  }
}
