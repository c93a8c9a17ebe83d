// The unseen-point gate for internal power, on every internal_power group of
// every (cell, corner) the run built, and its judge on planted cases.
//
// For each written library (out/lib/<cell>__<corner>.lib of the sample's
// pairs; a pair without one must be a cell that misses.txt leaves out) and
// each output internal_power group (output pin, related pin): at the points
// the delay gate uses (unseen_grid_points and box_points of the table's own
// axes, never the fit's sub-points at 1/4, 1/2, 3/4 of an interval), the
// reference's arc_power (support/reference_spice.h: its own decks, function
// evaluator and holding states) at the side state of each of the pin's
// timing groups, averaged over the groups when the pin has two (mux2's S),
// against the written rise_power and fall_power read by the test's own
// bilinear interpolation (built_set's bilinear_at, not src/fit). For each
// input pin's internal_power: at unseen_slews of its axis, the reference's
// input_pin_power against the written table read linearly. Judged by
// check::judge_unseen_power: 5 % of the reference or 1 fJ, whichever is
// larger. A miss fails CI; accuracy gates are never listed as misses.
#include <gtest/gtest.h>
#include <sched.h>

#include <algorithm>
#include <atomic>
#include <cmath>
#include <cstdio>
#include <exception>
#include <filesystem>
#include <functional>
#include <iostream>
#include <optional>
#include <thread>

#include "check/check_error.h"
#include "check/unseen_points.h"
#include "liberty/reader.h"
#include "support/built_set.h"

namespace fs = std::filesystem;
namespace ts = tockchar::testing_support;
namespace ref = tockchar::testing_support::reference;
using tockchar::check::judge_unseen_power;
using tockchar::check::UnseenPoint;
using tockchar::check::UnseenVerdict;

namespace {

constexpr double kPj = 1e-12;  // the reference's energy unit, and the planted cases'

// One judged group: a (cell, corner, output internal_power group) or a
// (cell, corner, input pin).
struct PowerCase {
  std::string cell, corner, group;  // group: "A -> Y" or "input A"
  std::vector<UnseenPoint> points;
  double energy_unit = kPj;  // joules per unit of the points' values
  std::string name() const { return cell + " at " + corner + ": " + group; }
};

struct PowerSummary {
  std::vector<UnseenVerdict> verdicts;  // one a case, in case order
  std::vector<std::string> failing;     // "<case>: <table>" for each class that misses
  bool passed = false;
};

// Judges each case with judge_unseen_power; no case is undecided and throws.
PowerSummary judge_power_cases(const std::vector<PowerCase>& cases) {
  if (cases.empty()) throw tockchar::check::CheckError("unseen power", "no case to judge");
  PowerSummary s;
  s.passed = true;
  for (const auto& c : cases) {
    s.verdicts.push_back(judge_unseen_power(c.points, c.energy_unit));
    for (const auto& k : s.verdicts.back().classes)
      if (!k.pass) s.failing.push_back(c.name() + ": " + k.table);
    s.passed = s.passed && s.verdicts.back().passed;
  }
  return s;
}

// The worst of each (cell, table type) over its corners and groups: the
// greatest error-to-bound ratio, and apart the largest error, each with
// where it stands. Cells in first-seen order, tables in
// unseen_power_tables() order.
struct CellWorst {
  std::string cell, table;
  size_t points = 0;
  double worst_ratio = -1, worst_error_fj = 0, worst_bound_fj = 0;
  std::string worst_at;
  double largest_error_fj = -1;
  std::string largest_at;
};

std::string point_text(const UnseenPoint& p) {
  char b[80];
  std::snprintf(b, sizeof b, " (slew %.4g ns, load %.4g pF)", p.slew, p.load);
  return b;
}

std::vector<CellWorst> worst_by_cell_and_table(const std::vector<PowerCase>& cases, const PowerSummary& s) {
  if (s.verdicts.size() != cases.size()) throw std::runtime_error("worst_by_cell_and_table: verdicts do not match the cases");
  std::vector<std::string> cells;
  for (const auto& c : cases)
    if (std::find(cells.begin(), cells.end(), c.cell) == cells.end()) cells.push_back(c.cell);
  std::vector<CellWorst> out;
  for (const auto& cell : cells)
    for (const auto& table : tockchar::check::unseen_power_tables()) {
      CellWorst w{cell, table};
      for (size_t k = 0; k < cases.size(); ++k) {
        if (cases[k].cell != cell) continue;
        const double fj = cases[k].energy_unit / 1e-15;
        for (const auto& c : s.verdicts[k].classes) {
          if (c.table != table) continue;
          w.points += c.points;
          if (c.worst_ratio > w.worst_ratio) {
            w.worst_ratio = c.worst_ratio;
            w.worst_error_fj = c.worst_error * fj;
            w.worst_bound_fj = c.worst_bound * fj;
            w.worst_at = cases[k].corner + " " + cases[k].group + point_text(cases[k].points[c.worst]);
          }
          if (c.largest_error * fj > w.largest_error_fj) {
            w.largest_error_fj = c.largest_error * fj;
            w.largest_at = cases[k].corner + " " + cases[k].group + point_text(cases[k].points[c.largest]);
          }
        }
      }
      if (w.points > 0) out.push_back(w);
    }
  return out;
}

std::string worst_report(const std::vector<CellWorst>& ws) {
  std::string o = "worst unseen-point internal-power error per cell and table type (bound: 5 % or 1 fJ, whichever is larger)\n";
  char b[512];
  for (const auto& w : ws) {
    std::snprintf(b, sizeof b, "%-8s %-17s %4zu points  worst %7.3f fJ = %5.1f%% of its bound %6.3f fJ at %s;  largest %7.3f fJ at %s\n",
                  w.cell.c_str(), w.table.c_str(), w.points, w.worst_error_fj, 100 * w.worst_ratio, w.worst_bound_fj,
                  w.worst_at.c_str(), w.largest_error_fj, w.largest_at.c_str());
    o += b;
  }
  return o;
}

// Runs the tasks on as many threads as this process may use (its CPU
// affinity), each ngspice run inheriting it. The first task's error is
// rethrown after all have ended.
template <typename T>
std::vector<T> run_all(const std::vector<std::function<T()>>& tasks) {
  cpu_set_t set;
  CPU_ZERO(&set);
  size_t n = 1;
  if (sched_getaffinity(0, sizeof set, &set) == 0) n = std::max(1, CPU_COUNT(&set));
  std::vector<std::optional<T>> results(tasks.size());
  std::vector<std::exception_ptr> errors(tasks.size());
  std::atomic<size_t> next{0};
  std::vector<std::thread> threads;
  for (size_t t = 0; t < std::min(n, tasks.size()); ++t)
    threads.emplace_back([&] {
      for (size_t k; (k = next++) < tasks.size();) {
        try {
          results[k] = tasks[k]();
        } catch (...) {
          errors[k] = std::current_exception();
        }
      }
    });
  for (auto& t : threads) t.join();
  for (const auto& e : errors)
    if (e) std::rethrow_exception(e);
  std::vector<T> out;
  for (auto& r : results) out.push_back(std::move(*r));
  return out;
}

// The reference's units are ns, pF and pJ; the gate reads the library's
// tables in them, so it requires the library to state them.
void require_reference_units(const tockchar::liberty::Group& lib, const std::string& where) {
  if (lib.simple("time_unit") != std::string("1ns")) throw std::runtime_error(where + ": time_unit is not 1ns");
  if (std::fabs(ts::energy_unit_joules(lib) - kPj) > 1e-6 * kPj) throw std::runtime_error(where + ": the energy unit is not 1 pJ");
  const auto* cu = lib.attribute("capacitive_load_unit");
  if (!cu || cu->values.size() != 2 || std::stod(cu->values[0].text) != 1.0 || cu->values[1].text != "pf")
    throw std::runtime_error(where + ": capacitive_load_unit is not 1 pf");
}

// The gate's points of a two-axis table: the delay gate's.
std::vector<ts::GridPoint> gate_points(const ts::WrittenTable& t) {
  auto pts = ts::unseen_grid_points(t.index_1, t.index_2);
  for (const auto& b : ts::box_points(t.index_1, t.index_2)) pts.push_back(b);
  return pts;
}

// Every case of the gate, with what it simulates as a task; the listing
// throws before any simulation when a pair is neither written nor listed,
// when a library lacks output or input-pin power the run did not list as a
// miss, or holds input-pin power the convention does not define. A flop (a
// cell with an ff token) is left out, said on stdout: the sequential gates
// judge its power.
std::vector<std::function<PowerCase()>> gate_tasks() {
  std::vector<std::function<PowerCase()>> tasks;
  for (const auto& pair : ts::combinational_pairs("unseen power gate")) {
    if (!fs::exists(pair.library)) {
      if (!ts::cell_left_out(pair.cell.name, pair.corner.name))
        throw std::runtime_error("no library for " + pair.cell.name + " at " + pair.corner.name + " and no listed miss");
      std::cout << "left out (listed in misses.txt): " << pair.cell.name << " at " << pair.corner.name << "\n";
      continue;
    }
    const auto lib = tockchar::liberty::read_liberty_file(pair.library);
    require_reference_units(lib, pair.library);
    const double unit = ts::energy_unit_joules(lib);
    const auto arcs = ts::library_arcs(lib, pair.cell.name);
    const auto groups = ts::output_power_groups(lib, pair.cell.name);
    if (groups.empty()) {
      if (!ts::class_listed(pair.cell.name, "rise_power") && !ts::class_listed(pair.cell.name, "fall_power"))
        throw std::runtime_error(pair.library + ": no output internal_power and no listed rise_power or fall_power miss");
      std::cout << "output internal power left out (listed in misses.txt): " << pair.library << "\n";
    } else {
      // Every timing pin pair has its one group; every group has a timing pin pair.
      for (const auto& a : arcs) {
        size_t n = 0;
        for (const auto& g : groups) n += (g.output == a.output && g.related_pin == a.input) ? 1 : 0;
        if (n != 1)
          throw std::runtime_error(pair.library + ": " + std::to_string(n) + " internal_power groups for " + a.input + " -> " + a.output);
      }
    }
    for (const auto& g : groups) {
      if (g.fall.index_1 != g.rise.index_1 || g.fall.index_2 != g.rise.index_2)
        throw std::runtime_error(pair.library + ": " + g.related_pin + " -> " + g.output + ": rise_power and fall_power axes differ");
      tasks.push_back([pair, arcs, g, unit] {
        PowerCase c{pair.cell.name, pair.corner.name, g.related_pin + " -> " + g.output, {}, unit};
        const auto pts = gate_points(g.rise);
        const auto r = ts::reference_output_power(pair, arcs, g.output, g.related_pin, pts);
        for (size_t k = 0; k < pts.size(); ++k) {
          c.points.push_back({"rise_power", pts[k].slew, pts[k].load, r[k].rise_power * kPj / unit,
                              ts::bilinear_at(g.rise, pts[k].slew, pts[k].load)});
          c.points.push_back({"fall_power", pts[k].slew, pts[k].load, r[k].fall_power * kPj / unit,
                              ts::bilinear_at(g.fall, pts[k].slew, pts[k].load)});
        }
        return c;
      });
    }
    const auto inputs = ts::input_power_groups(lib, pair.cell.name);
    for (const auto& ip : inputs) {
      const auto pins = ref::input_pins(pair.cell);
      if (std::find(pins.begin(), pins.end(), ip.input) == pins.end())
        throw std::runtime_error(pair.library + ": internal_power on " + ip.input + ", not an input of the netlist");
    }
    for (const auto& pin : ref::input_pins(pair.cell)) {
      const bool defined = ref::input_pin_side_state(pair.cell, pin).has_value();
      const ts::InputPower* written = nullptr;
      for (const auto& ip : inputs)
        if (ip.input == pin) written = &ip;
      if (!defined && written)
        throw std::runtime_error(pair.library + ": input-pin power on " + pin + ", but no side state holds every output");
      if (defined && !written) {
        if (!ts::class_listed(pair.cell.name, "input_pin_power"))
          throw std::runtime_error(pair.library + ": no input-pin power on " + pin + " and no listed input_pin_power miss");
        std::cout << "input-pin power left out (listed in misses.txt): " << pair.library << " " << pin << "\n";
      }
      if (!written) continue;
      const ts::InputPower ip = *written;
      if (ip.fall.index_1 != ip.rise.index_1)
        throw std::runtime_error(pair.library + ": input " + pin + ": rise_power and fall_power axes differ");
      tasks.push_back([pair, ip, unit] {
        PowerCase c{pair.cell.name, pair.corner.name, "input " + ip.input, {}, unit};
        const auto slews = ts::unseen_slews(ip.rise.index_1);
        const auto r = ref::input_pin_power(pair.corner, pair.cell, ip.input, slews);
        for (size_t k = 0; k < slews.size(); ++k) {
          c.points.push_back({"input_rise_power", slews[k], 0, r[k].energy_rise * kPj / unit, ts::linear_at(ip.rise, slews[k])});
          c.points.push_back({"input_fall_power", slews[k], 0, r[k].energy_fall * kPj / unit, ts::linear_at(ip.fall, slews[k])});
        }
        return c;
      });
    }
  }
  return tasks;
}

std::vector<UnseenPoint> all_power_classes(double spice, double sta) {
  std::vector<UnseenPoint> v;
  for (const auto& t : tockchar::check::unseen_power_tables()) v.push_back({t, 0.1, 0.01, spice, sta});
  return v;
}

}  // namespace

TEST(UnseenPowerGate, EveryInternalPowerTableOfEveryBuiltPairMeetsTheBound) {
  const auto cases = run_all(gate_tasks());
  ASSERT_FALSE(cases.empty()) << "no internal_power group to judge in any written library";
  const auto s = judge_power_cases(cases);
  for (size_t k = 0; k < cases.size(); ++k) {
    std::cout << "== " << cases[k].name() << "\n";
    const double fj = cases[k].energy_unit / 1e-15;
    for (const auto& c : s.verdicts[k].classes)
      std::printf("%-17s worst %.3f fJ (%.0f%% of its bound %.3f fJ), largest %.3f fJ, over %zu points\n", c.table.c_str(),
                  fj * c.worst_error, 100 * c.worst_ratio, fj * c.worst_bound, fj * c.largest_error, c.points);
  }
  const std::string report = worst_report(worst_by_cell_and_table(cases, s));
  std::cout << report;
  ts::write_text(std::string(TOCKCHAR_BINARY_DIR) + "/unseen_power_report.txt", report);
  for (const auto& f : s.failing) ADD_FAILURE() << "misses its bound: " << f;
  EXPECT_TRUE(s.passed);
}

// A planted fault in a real written library: one output group's rise_power
// and fall_power swapped, or its values doubled, fails that group alone,
// while every other group of the pair still passes. Same points and decks
// as the gate (the reference cache serves them).
TEST(UnseenPowerGate, ASwappedOrDoubledGroupInAWrittenLibraryFailsAlone) {
  // The written library with the most output groups (the first of equals).
  const ts::BuiltPair* chosen = nullptr;
  size_t most = 0;
  const auto pairs = ts::combinational_pairs("unseen power gate");
  for (const auto& p : pairs) {
    if (!fs::exists(p.library)) continue;
    const size_t n = ts::output_power_groups(tockchar::liberty::read_liberty_file(p.library), p.cell.name).size();
    if (n > most) chosen = &p, most = n;
  }
  ASSERT_TRUE(chosen) << "no written library with output internal power";
  ASSERT_GE(most, 2u) << "no written library with two output groups: a group failing alone cannot be shown";
  const auto lib = tockchar::liberty::read_liberty_file(chosen->library);
  const auto arcs = ts::library_arcs(lib, chosen->cell.name);
  const auto groups = ts::output_power_groups(lib, chosen->cell.name);
  std::vector<std::vector<ref::ArcPower>> refs;
  std::vector<std::vector<ts::GridPoint>> pts;
  for (const auto& g : groups) {
    pts.push_back(gate_points(g.rise));
    refs.push_back(ts::reference_output_power(*chosen, arcs, g.output, g.related_pin, pts.back()));
  }
  for (const char* fault : {"swapped", "doubled"}) {
    std::vector<PowerCase> cases;
    for (size_t k = 0; k < groups.size(); ++k) {
      ts::OutputPower g = groups[k];
      if (k == groups.size() - 1) {
        if (std::string(fault) == "swapped") std::swap(g.rise, g.fall);
        else
          for (auto* t : {&g.rise, &g.fall})
            for (auto& row : t->values)
              for (auto& v : row) v *= 2;
      }
      PowerCase c{chosen->cell.name, chosen->corner.name, g.related_pin + " -> " + g.output, {}, kPj};
      for (size_t j = 0; j < pts[k].size(); ++j) {
        c.points.push_back({"rise_power", pts[k][j].slew, pts[k][j].load, refs[k][j].rise_power,
                            ts::bilinear_at(g.rise, pts[k][j].slew, pts[k][j].load)});
        c.points.push_back({"fall_power", pts[k][j].slew, pts[k][j].load, refs[k][j].fall_power,
                            ts::bilinear_at(g.fall, pts[k][j].slew, pts[k][j].load)});
      }
      cases.push_back(c);
    }
    const auto s = judge_power_cases(cases);
    EXPECT_FALSE(s.passed) << fault;
    ASSERT_EQ(s.failing.size(), 2u) << fault;  // both its tables
    EXPECT_EQ(s.failing[0], cases.back().name() + ": rise_power") << fault;
    EXPECT_EQ(s.failing[1], cases.back().name() + ": fall_power") << fault;
  }
}

TEST(UnseenPowerGate, ASampleWithAPairNeitherBuiltNorListedIsNeverAPass) {
  ts::TempDir dir("unseen_power_sample");
  ts::write_text(dir.file("misses.txt"), "# nothing left out\n");
  ts::ScopedEnv out("TOCKCHAR_OUT_DIR", dir.path().string());
  EXPECT_ANY_THROW(gate_tasks());
}

// A written library whose internal_power groups were removed (output or
// input), with no listed miss, throws before any simulation.
TEST(UnseenPowerGate, ALibraryWithoutItsPowerAndNoListedMissIsNeverAPass) {
  const ts::BuiltPair* chosen = nullptr;
  const auto pairs = ts::combinational_pairs("unseen power gate");
  for (const auto& p : pairs) {
    if (chosen || !fs::exists(p.library)) continue;
    const auto lib = tockchar::liberty::read_liberty_file(p.library);
    if (!ts::output_power_groups(lib, p.cell.name).empty() && !ts::input_power_groups(lib, p.cell.name).empty()) chosen = &p;
  }
  ASSERT_TRUE(chosen) << "no written library with output and input-pin power";
  for (const char* pin_direction : {"none", "output", "input"}) {
    ts::TempDir dir("unseen_power_cut");
    auto lib = tockchar::liberty::read_liberty_file(chosen->library);
    for (auto& cell : lib.children)
      if (cell.type == "cell")
        for (auto& pin : cell.children)
          if (pin.type == "pin" && pin.simple("direction") == std::string(pin_direction))
            pin.children.erase(std::remove_if(pin.children.begin(), pin.children.end(),
                                              [](const auto& g) { return g.type == "internal_power"; }),
                               pin.children.end());
    ts::write_liberty_file(dir.file(chosen->cell.name + "__" + chosen->corner.name + ".lib"), lib);
    ts::write_text(dir.file("misses.txt"), "# nothing left out\n");
    ts::write_text(dir.file("sample.txt"), chosen->cell.name + " " + chosen->corner.name + "\n");
    if (chosen->cell.netlist_class == "extracted") {  // its netlist lives in the output folder
      fs::create_directories(dir.file("netlists"));
      fs::copy_file(chosen->cell.netlist, dir.file("netlists/" + chosen->cell.name + ".spice"));
    }
    ts::ScopedEnv out("TOCKCHAR_OUT_DIR", dir.path().string());
    ts::ScopedEnv sample("TOCKCHAR_SAMPLE", dir.file("sample.txt"));
    if (std::string(pin_direction) == "none") {
      // The control: the same library written the same way, nothing removed, lists its cases.
      EXPECT_NO_THROW(gate_tasks());
    } else {
      EXPECT_ANY_THROW(gate_tasks()) << pin_direction;
    }
  }
}

TEST(UnseenPowerGate, MissingOrTruncatedLibraryIsNeverAPass) {
  ts::TempDir dir("unseen_power_trunc");
  const auto pairs = ts::combinational_pairs("unseen power gate");
  const ts::BuiltPair* chosen = nullptr;
  for (const auto& p : pairs)
    if (!chosen && fs::exists(p.library)) chosen = &p;
  ASSERT_TRUE(chosen);
  const std::string text = ts::read_text(chosen->library);
  ts::write_text(dir.file(chosen->cell.name + "__" + chosen->corner.name + ".lib"), text.substr(0, text.size() / 2));
  ts::write_text(dir.file("misses.txt"), "# nothing left out\n");
  ts::write_text(dir.file("sample.txt"), chosen->cell.name + " " + chosen->corner.name + "\n");
  ts::ScopedEnv out("TOCKCHAR_OUT_DIR", dir.path().string());
  ts::ScopedEnv sample("TOCKCHAR_SAMPLE", dir.file("sample.txt"));
  EXPECT_ANY_THROW(gate_tasks());
  fs::remove(dir.file("misses.txt"));
  fs::remove(dir.file(chosen->cell.name + "__" + chosen->corner.name + ".lib"));
  EXPECT_ANY_THROW(gate_tasks());  // neither a library nor a misses.txt to list it
}

// ---- the test's own interpolation ----

TEST(UnseenPowerGate, TheTestsOwnInterpolationIsBilinearWithinTheGridAndRefusesOutside) {
  ts::WrittenTable t{{0.1, 0.3, 1.0}, {0.01, 0.05}, {}};
  auto f = [](double x, double y) { return 2 + 3 * x - 5 * y + 7 * x * y; };  // bilinear: read exactly
  for (double x : t.index_1) {
    t.values.push_back({});
    for (double y : t.index_2) t.values.back().push_back(f(x, y));
  }
  for (double x : {0.1, 0.17, 0.3, 0.65, 1.0})
    for (double y : {0.01, 0.023, 0.05}) EXPECT_NEAR(ts::bilinear_at(t, x, y), f(x, y), 1e-12) << x << " " << y;
  // A value off the plane at one node moves only the grid cells beside it.
  t.values[2][1] += 1.0;
  EXPECT_NEAR(ts::bilinear_at(t, 0.2, 0.03), f(0.2, 0.03), 1e-12);
  EXPECT_NEAR(ts::bilinear_at(t, 0.65, 0.03), f(0.65, 0.03) + 0.5 * 0.5, 1e-12);
  EXPECT_THROW(ts::bilinear_at(t, 0.05, 0.03), std::runtime_error);
  EXPECT_THROW(ts::bilinear_at(t, 0.2, 0.06), std::runtime_error);
  const ts::WrittenTable one{{0.1, 0.3, 1.0}, {}, {{1.0, 2.0, 0.0}}};
  EXPECT_NEAR(ts::linear_at(one, 0.2), 1.5, 1e-12);
  EXPECT_NEAR(ts::linear_at(one, 0.65), 1.0, 1e-12);
  EXPECT_THROW(ts::linear_at(one, 1.5), std::runtime_error);
  EXPECT_THROW(ts::linear_at(t, 0.2), std::runtime_error);
  EXPECT_THROW(ts::bilinear_at(one, 0.2, 0.01), std::runtime_error);
}

TEST(UnseenPowerGate, UnseenSlewsAvoidTheGridAndTheFitsSubPoints) {
  const std::vector<double> x{0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5};
  const auto s = ts::unseen_slews(x);
  ASSERT_EQ(s.size(), x.size() + 1);
  bool last = false;
  for (double v : s) {
    size_t i = 0;
    while (i + 2 < x.size() && v > x[i + 1]) ++i;
    const double f = (v - x[i]) / (x[i + 1] - x[i]);
    EXPECT_GT(f, 0.1) << v;
    EXPECT_LT(f, 0.95) << v;
    for (double q : {0.25, 0.5, 0.75}) EXPECT_GT(std::fabs(f - q), 0.05) << v;
    last = last || i == x.size() - 2;
  }
  EXPECT_TRUE(last);
}

// ---- the judge: the bound, its edges and the worst-of values ----

TEST(UnseenPowerJudge, TheBoundIsFivePercentOrOneFemtojoule) {
  const auto b = tockchar::check::power_bound();
  EXPECT_DOUBLE_EQ(b.rel, 0.05);
  EXPECT_DOUBLE_EQ(b.abs_joules, 1e-15);
  EXPECT_EQ(tockchar::check::unseen_power_tables(),
            (std::vector<std::string>{"rise_power", "fall_power", "input_rise_power", "input_fall_power"}));
}

// The 5 % term: a 1 pJ reference (bound 50 fJ), on each side, and a -1 pJ
// one (fall_power at a heavy load is negative: the bound takes |reference|).
TEST(UnseenPowerJudge, JustInsideAndJustPastTheRelativeTermOnEachSide) {
  for (double r : {1.0, -1.0}) {
    EXPECT_TRUE(judge_unseen_power(all_power_classes(r, r * 1.0499), kPj).passed) << r;
    EXPECT_TRUE(judge_unseen_power(all_power_classes(r, r * 0.9501), kPj).passed) << r;
    EXPECT_FALSE(judge_unseen_power(all_power_classes(r, r * 1.0501), kPj).passed) << r;
    EXPECT_FALSE(judge_unseen_power(all_power_classes(r, r * 0.9499), kPj).passed) << r;
  }
}

// The 1 fJ term: a 10 fJ reference (5 % is 0.5 fJ, so 1 fJ governs), in pJ
// and in fJ units; and a reference near zero, the table on the other side of it.
TEST(UnseenPowerJudge, JustInsideAndJustPastTheAbsoluteTermOnEachSide) {
  EXPECT_TRUE(judge_unseen_power(all_power_classes(0.010, 0.0109), kPj).passed);
  EXPECT_TRUE(judge_unseen_power(all_power_classes(0.010, 0.0091), kPj).passed);
  EXPECT_FALSE(judge_unseen_power(all_power_classes(0.010, 0.0111), kPj).passed);
  EXPECT_FALSE(judge_unseen_power(all_power_classes(0.010, 0.0089), kPj).passed);
  EXPECT_TRUE(judge_unseen_power(all_power_classes(10.0, 10.9), 1e-15).passed);
  EXPECT_TRUE(judge_unseen_power(all_power_classes(10.0, 9.1), 1e-15).passed);
  EXPECT_FALSE(judge_unseen_power(all_power_classes(10.0, 11.1), 1e-15).passed);
  EXPECT_FALSE(judge_unseen_power(all_power_classes(10.0, 8.9), 1e-15).passed);
  EXPECT_TRUE(judge_unseen_power(all_power_classes(0.0002, -0.0007), kPj).passed);
  EXPECT_FALSE(judge_unseen_power(all_power_classes(0.0002, -0.0009), kPj).passed);
  EXPECT_TRUE(judge_unseen_power(all_power_classes(-0.0002, 0.0007), kPj).passed);
  EXPECT_FALSE(judge_unseen_power(all_power_classes(-0.0002, 0.0009), kPj).passed);
}

TEST(UnseenPowerJudge, OneTableTypeFailingAloneFailsTheCaseAndIsNamed) {
  for (const auto& bad : tockchar::check::unseen_power_tables())
    for (double sta : {1.06, 0.94}) {
      auto pts = all_power_classes(1.0, 1.01);
      for (auto& p : pts)
        if (p.table == bad) p.sta = sta;
      const auto v = judge_unseen_power(pts, kPj);
      EXPECT_FALSE(v.passed) << bad << " " << sta;
      for (const auto& c : v.classes) EXPECT_EQ(c.pass, c.table != bad) << bad << " / " << c.table;
    }
}

// Over arcs: one group of six fails while the rest pass, above and below the
// reference, on the 5 % term and on the 1 fJ term, for each table type.
TEST(UnseenPowerJudge, OneArcOfSeveralFailingAloneFailsTheGateAndIsNamed) {
  struct Plant {
    double spice, sta;
  };
  const Plant plants[] = {{1.0, 1.06}, {1.0, 0.94}, {0.010, 0.0112}, {0.010, 0.0088}, {-1.0, -1.06}, {-1.0, -0.94}};
  for (const auto& table : tockchar::check::unseen_power_tables())
    for (const auto& plant : plants) {
      std::vector<PowerCase> cases;
      for (int k = 0; k < 6; ++k) {
        PowerCase c{"cell_" + std::to_string(k % 3), "tt", "A" + std::to_string(k) + " -> Y", all_power_classes(1.0, 1.04), kPj};
        if (k == 4)
          for (auto& p : c.points)
            if (p.table == table) p.spice = plant.spice, p.sta = plant.sta;
        cases.push_back(c);
      }
      const auto s = judge_power_cases(cases);
      EXPECT_FALSE(s.passed) << table << " " << plant.sta;
      ASSERT_EQ(s.failing.size(), 1u) << table << " " << plant.sta;
      EXPECT_EQ(s.failing[0], "cell_1 at tt: A4 -> Y: " + table);
    }
  std::vector<PowerCase> good;
  for (int k = 0; k < 6; ++k) good.push_back({"cell_" + std::to_string(k), "tt", "A -> Y", all_power_classes(1.0, 1.04), kPj});
  EXPECT_TRUE(judge_power_cases(good).passed);
}

// Point a: 1 pJ, 40 fJ off (ratio 0.8); point b: 10 fJ, 0.95 fJ off (ratio
// 0.95). The worst is b (greatest ratio), the largest a, in either order.
TEST(UnseenPowerJudge, WorstIsTheGreatestRatioAndLargestTheGreatestErrorInEitherOrder) {
  for (const auto& table : tockchar::check::unseen_power_tables()) {
    const std::vector<UnseenPoint> a{{table, 0.1, 0.01, 1.0, 1.04}, {table, 0.2, 0.02, 0.010, 0.01095}};
    auto b = a;
    std::swap(b[0], b[1]);
    for (const auto& pts : {a, b}) {
      const auto v = judge_unseen_power(pts, kPj);
      ASSERT_EQ(v.classes.size(), 1u);
      EXPECT_EQ(pts[v.classes[0].worst].slew, 0.2) << table;
      EXPECT_NEAR(v.classes[0].worst_ratio, 0.95, 1e-9) << table;
      EXPECT_NEAR(v.classes[0].worst_error, 0.00095, 1e-12) << table;
      EXPECT_EQ(pts[v.classes[0].largest].slew, 0.1) << table;
      EXPECT_NEAR(v.classes[0].largest_error, 0.04, 1e-12) << table;
    }
  }
}

// The per-cell report: two groups of one cell, one with the greater ratio
// and the other with the greater error, in either order of the cases.
TEST(UnseenPowerJudge, TheReportsWorstPerCellIsTheGreatestRatioAndLargestTheGreatestErrorInEitherOrder) {
  PowerCase big{"c", "tt", "A -> Y", {{"rise_power", 0.1, 0.01, 1.0, 1.04}}, kPj};        // 40 fJ, ratio 0.8
  PowerCase small{"c", "ss", "B -> Y", {{"rise_power", 0.2, 0.02, 0.010, 0.01095}}, kPj};  // 0.95 fJ, ratio 0.95
  for (const auto& cases : {std::vector<PowerCase>{big, small}, std::vector<PowerCase>{small, big}}) {
    const auto w = worst_by_cell_and_table(cases, judge_power_cases(cases));
    ASSERT_EQ(w.size(), 1u);
    EXPECT_NEAR(w[0].worst_ratio, 0.95, 1e-9);
    EXPECT_NEAR(w[0].worst_error_fj, 0.95, 1e-6);
    EXPECT_EQ(w[0].worst_at.rfind("ss B -> Y", 0), 0u) << w[0].worst_at;
    EXPECT_NEAR(w[0].largest_error_fj, 40.0, 1e-6);
    EXPECT_EQ(w[0].largest_at.rfind("tt A -> Y", 0), 0u) << w[0].largest_at;
    EXPECT_EQ(w[0].points, 2u);
  }
}

TEST(UnseenPowerJudge, AnUndecidedCaseThrows) {
  EXPECT_THROW(judge_unseen_power({}, kPj), tockchar::check::CheckError);
  EXPECT_THROW(judge_unseen_power({{"cell_rise", 0.1, 0.01, 1.0, 1.0}}, kPj), tockchar::check::CheckError);
  EXPECT_THROW(judge_unseen_power({{"rise_power", 0.1, 0.01, 1.0, std::nan("")}}, kPj), tockchar::check::CheckError);
  EXPECT_THROW(judge_unseen_power(all_power_classes(1.0, 1.0), 0.0), tockchar::check::CheckError);
  EXPECT_THROW(judge_power_cases({}), tockchar::check::CheckError);
  EXPECT_THROW(judge_power_cases({{"c", "tt", "A -> Y", {}, kPj}}), tockchar::check::CheckError);
}
