// The independent-simulation gate on every flip-flop the run built: for each
// built (cell, corner) pair whose written cell has an ff group (read from the
// library, never from a cell name), the test's own sequential reference
// (support/reference_sequential.*, on the netlist the product characterised,
// <out>/netlists/<cell>.spice) against the written tables at points off
// their grids:
//  (a) CLK->Q (cell_rise, cell_fall, rise_transition, fall_transition) at
//      off-grid (CLK slew, load) points, including the last interval of each
//      axis, against the tables' bilinear value, within check::table_bound
//      (5 % or 2 ps; cell_fall 10 % or 4 ps);
//  (b) setup_rising and hold_rising, rise and fall, at (CLK slew, D slew)
//      points at 0.3 and 0.7 of intervals of each table's own axes (never a
//      node or a midpoint), including the last interval of each, against the
//      table interpolated as OpenSTA does (bilinear in its own index_1 and
//      index_2, linear extrapolation outside): at most 3 ps;
//  (c) min_pulse_width (high and low) at off-grid CLK slews: 3 ps, the
//      constraints' bound, since it is the same search on the same criterion
//      (the greater of the searches capturing 1 and capturing 0: a pulse must
//      serve both); leakage per when state and the cell's mean: 5 %, the
//      relative term of the power bound (the kit's states differ by up to
//      15 %, so a swapped state or a min for a mean misses it; a leakage has
//      no edge, so no absolute floor); CLK and D pin power and Q's power at
//      one off-grid point each: check::power_bound() (5 % or 1 fJ), which a
//      factor of 2, a swapped edge (the kit's CLK rise and fall energies
//      differ by 27 %) or a missing subtraction of 1/2 C V^2 misses.
// Every comparison prints ours, the reference, the difference and the bound.
// A cell the run left out (a listed miss) is judged on the library it wrote
// to left_out/; a class the run left out of the cell (leakage, the power
// classes, which go alone) has no table: the gate prints "not judged" and
// the reference's values, and fails when that class is not a listed miss.
// Each part's wall time is printed ("[ reference time ]").
#include <gtest/gtest.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <optional>

#include "check/unseen_points.h"
#include "liberty/reader.h"
#include "support/built_set.h"
#include "support/reference_sequential.h"
#include "support/sequential_gate.h"

namespace fs = std::filesystem;
namespace ts = tockchar::testing_support;
namespace ref = tockchar::testing_support::reference;
using tockchar::liberty::Group;
namespace sg = tockchar::testing_support::sequential_gate;
using sg::at;
using sg::Comparison;
using sg::interpolate;
using sg::judge;
using sg::kConstraintBoundNs;
using sg::pulse_width_of;
using sg::read_table;
using sg::Table;

namespace {

// The comparison functions (read_table, interpolate, judge, pulse_width_of)
// and the CLK->Q and constraint comparisons are support/sequential_gate.*,
// which the faults test calls too.

// ---- the gate ----

std::string header_liberty(const ts::BuiltPair& p) {
  return ts::pdk_root() + "/" + p.corner.kit + "/libs.ref/sky130_fd_sc_hd/lib/" + p.header + ".lib";
}

std::vector<Comparison> judge_pair(const ts::BuiltPair& pair, const Group& lib, const Group& cell) {
  const std::string name = pair.cell.name + " at " + pair.corner.name;
  const auto w = sg::written_flop(lib, cell, pair.cell.name, pair.corner, header_liberty(pair),
                                  ts::out_lib_dir() + "/netlists/" + pair.cell.name + ".spice");
  const ref::Flop& f = w.flop;
  const Group* clk_pin = w.clk_pin;
  const Group* d_pin = w.d_pin;
  const Group* q_pin = w.q_pin;
  const auto& delay = w.delay;
  const auto& x = delay[0].index_1;
  const auto& y = delay[0].index_2;
  const double ns = w.ns;

  std::vector<Comparison> out;
  // Each part's wall time, printed (the reference's cost at one pair).
  auto last = std::chrono::steady_clock::now();
  auto lap = [&](const std::string& part) {
    const auto now = std::chrono::steady_clock::now();
    std::printf("[ reference time ] %s: %s %.1f s\n", name.c_str(), part.c_str(),
                std::chrono::duration<double>(now - last).count());
    last = now;
  };
  // (a) CLK->Q.
  const auto cps = sg::clock_to_q_points(w);
  const auto q = sg::clock_to_q_comparisons(w, cps);
  lap("CLK->Q, " + std::to_string(cps.size()) + " points, one deck");
  out.insert(out.end(), q.begin(), q.end());

  // (b) setup and hold; (c) min_pulse_width.
  const auto cons = sg::constraint_comparisons(w, sg::gate_constraint_picks());
  lap("setup, hold and min_pulse_width, " + std::to_string(cons.results.size()) + " searches, " +
      std::to_string(cons.probes) + " probes, " + std::to_string(cons.rounds) + " rounds, " + std::to_string(cons.sessions) +
      " sessions");
  out.insert(out.end(), cons.comparisons.begin(), cons.comparisons.end());

  // A class the run left out of the cell (a listed miss, misses.txt: leakage
  // and the power classes go alone) has no table to judge: the gate says so
  // and prints the reference's values beside; a class missing and not listed
  // is an error.
  auto left_out = [&](const std::vector<std::string>& classes, const std::string& what) {
    for (const auto& c : classes)
      if (ts::class_listed(pair.cell.name, c)) {
        std::printf("not judged: %s: %s: the run left class %s out (a listed miss); the reference's values follow\n",
                    name.c_str(), what.c_str(), c.c_str());
        return;
      }
    throw std::runtime_error(name + ": " + what + " is missing and no listed miss leaves it out");
  };
  auto info = [&](const std::string& what, double reference) {
    std::printf("info %-100s reference %12.6g\n", (name + ": " + what).c_str(), reference);
  };

  // (c) leakage per when state and the mean, nW of the library's unit.
  const double leak_unit_nw = ts::leakage_unit_watts(lib) / 1e-9;
  const auto leak = ref::flop_leakage(f);
  lap("leakage, 8 states, two decks");
  double mean = 0;
  for (const auto& s : leak) mean += s.power / leak.size();
  if (cell.children_of("leakage_power").empty() && !cell.number("cell_leakage_power")) {
    left_out({"leakage"}, "leakage_power and cell_leakage_power");
    for (const auto& s : leak) info("leakage when " + s.when + " (nW)", s.power);
    info("cell_leakage_power (nW)", mean);
  } else {
    for (const auto& s : leak) {
      std::optional<double> ours;
      for (const auto* g : cell.children_of("leakage_power"))
        if (g->simple("when").value_or("") == s.when) ours = g->number("value");
      if (!ours) throw std::runtime_error(name + ": no leakage_power when " + s.when);
      out.push_back({name + ": leakage when " + s.when + " (nW)", *ours * leak_unit_nw, s.power, 0.05 * std::fabs(s.power)});
    }
    const auto cell_leak = cell.number("cell_leakage_power");
    if (!cell_leak) throw std::runtime_error(name + ": no cell_leakage_power");
    out.push_back({name + ": cell_leakage_power (nW)", *cell_leak * leak_unit_nw, mean, 0.05 * std::fabs(mean)});
  }

  // (c) pin power and Q power, pJ of the library's energy unit. A left-out
  // table's point is taken on the delay grid (the twin's power grid).
  const double e_unit_pj = ts::energy_unit_joules(lib) / 1e-12;
  const double pb_abs = tockchar::check::power_bound().abs_joules / 1e-12, pb_rel = tockchar::check::power_bound().rel;
  auto pin_power = [&](const Group& pin, const std::string& where) -> std::optional<std::pair<Table, Table>> {
    const Group* ip = pin.child("internal_power");
    if (!ip) {
      left_out({"input_pin_power"}, where + " internal_power");
      return std::nullopt;
    }
    return std::pair<Table, Table>{read_table(ip->child("rise_power"), where + " rise_power"),
                                   read_table(ip->child("fall_power"), where + " fall_power")};
  };
  ref::EnergySetup es;
  es.load = y.front();
  es.d_slew = x.front() * ns;
  es.clk_slew_for_d = x.front() * ns;
  {
    const auto t = pin_power(*clk_pin, name + " " + f.clock);
    const auto& axis = t ? t->first.index_1 : x;
    const double s = at(axis, axis.size() - 2, 0.3);
    const auto e = ref::clock_pin_energy(f, es, {s * ns});
    if (t) {
      out.push_back({name + ": " + f.clock + " rise_power at " + std::to_string(s), interpolate(t->first, s) * e_unit_pj,
                     e[0].rise, std::max(pb_rel * std::fabs(e[0].rise), pb_abs)});
      out.push_back({name + ": " + f.clock + " fall_power at " + std::to_string(s), interpolate(t->second, s) * e_unit_pj,
                     e[0].fall, std::max(pb_rel * std::fabs(e[0].fall), pb_abs)});
    } else {
      info(f.clock + " rise_power at " + std::to_string(s) + " (pJ)", e[0].rise);
      info(f.clock + " fall_power at " + std::to_string(s) + " (pJ)", e[0].fall);
    }
  }
  {
    const auto t = pin_power(*d_pin, name + " " + f.data);
    const auto& axis = t ? t->first.index_1 : x;
    const double s = at(axis, 1, 0.7);
    const auto e = ref::data_pin_energy(f, es, {s * ns});
    if (t) {
      out.push_back({name + ": " + f.data + " rise_power at " + std::to_string(s), interpolate(t->first, s) * e_unit_pj,
                     e[0].rise, std::max(pb_rel * std::fabs(e[0].rise), pb_abs)});
      out.push_back({name + ": " + f.data + " fall_power at " + std::to_string(s), interpolate(t->second, s) * e_unit_pj,
                     e[0].fall, std::max(pb_rel * std::fabs(e[0].fall), pb_abs)});
    } else {
      info(f.data + " rise_power at " + std::to_string(s) + " (pJ)", e[0].rise);
      info(f.data + " fall_power at " + std::to_string(s) + " (pJ)", e[0].fall);
    }
  }
  {
    const Group* ip = nullptr;
    for (const auto* g : q_pin->children_of("internal_power"))
      if (g->simple("related_pin").value_or("") == f.clock) ip = g;
    if (!ip) left_out({"rise_power", "fall_power"}, f.output + " internal_power related to " + f.clock);
    const auto rise = ip ? read_table(ip->child("rise_power"), name + " Q rise_power") : delay[0];
    const auto fall = ip ? read_table(ip->child("fall_power"), name + " Q fall_power") : delay[0];
    const ref::ClkPoint p{at(rise.index_1, 2, 0.3) * ns, at(rise.index_2, rise.index_2.size() - 2, 0.7)};
    const auto e = ref::q_power(f, es, {p});
    char where[120];
    std::snprintf(where, sizeof where, " at (%.4g ns, %.4g pF)", p.clk_slew, p.load);
    if (ip) {
      out.push_back({name + ": " + f.output + " rise_power" + where, interpolate(rise, p.clk_slew / ns, p.load) * e_unit_pj,
                     e[0].rise_power, std::max(pb_rel * std::fabs(e[0].rise_power), pb_abs)});
      out.push_back({name + ": " + f.output + " fall_power" + where, interpolate(fall, p.clk_slew / ns, p.load) * e_unit_pj,
                     e[0].fall_power, std::max(pb_rel * std::fabs(e[0].fall_power), pb_abs)});
    } else {
      info(f.output + " rise_power" + where + " (pJ)", e[0].rise_power);
      info(f.output + " fall_power" + where + " (pJ)", e[0].fall_power);
    }
  }
  lap("CLK, D and Q power, four decks");
  return out;
}

}  // namespace

TEST(UnseenSequentialGate, EveryBuiltFlipFlopMeetsItsBoundsAgainstTheIndependentReference) {
  size_t judged = 0;
  bool all = true;
  for (const auto& pair : ts::built_pairs()) {
    const bool listed_flop = !pair.cell.flip_flops.empty();
    // A cell the run left out (a listed miss) is judged on the library it
    // wrote for inspection: its numbers are still the product's.
    const bool written = fs::exists(pair.library);
    if (!written) {
      ASSERT_TRUE(ts::cell_left_out(pair.cell.name, pair.corner.name))
          << "no library for " << pair.cell.name << " at " << pair.corner.name << " and no listed miss";
    }
    const std::string path = written ? pair.library : ts::left_out_library(pair);
    ASSERT_TRUE(fs::exists(path)) << pair.cell.name << " at " << pair.corner.name << ": neither " << pair.library
                                  << " nor " << path;
    const auto lib = tockchar::liberty::read_liberty_file(path);
    const Group* cell = lib.child("cell", pair.cell.name);
    ASSERT_NE(cell, nullptr) << path;
    if (!cell->child("ff")) {
      EXPECT_FALSE(listed_flop) << pair.cell.name << ": the cell list gives it a flip-flop, its library no ff group";
      continue;
    }
    ++judged;
    const auto cs = judge_pair(pair, lib, *cell);
    all = judge(cs) && all;
  }
  // A gate with nothing to judge cannot pass: the release carries a flop.
  EXPECT_GT(judged, 0u) << "no built pair has an ff group";
  EXPECT_TRUE(all);
}

// ---- the comparison functions on planted cases ----

namespace {

Group table_group(const std::string& i1, const std::string& i2, const std::vector<std::string>& rows) {
  Group g;
  g.type = "rise_constraint";
  g.add_complex("index_1", {{i1, true}});
  if (!i2.empty()) g.add_complex("index_2", {{i2, true}});
  std::vector<tockchar::liberty::Value> v;
  for (const auto& r : rows) v.push_back({r, true});
  g.add_complex("values", v);
  return g;
}

}  // namespace

TEST(SequentialComparison, JustPastThreePicosecondsOnEachSideFailsAndJustInsidePasses) {
  const double ref_ns = 0.1234;
  EXPECT_TRUE(judge({{"inside above", ref_ns + 0.00299, ref_ns, kConstraintBoundNs}}));
  EXPECT_TRUE(judge({{"inside below", ref_ns - 0.00299, ref_ns, kConstraintBoundNs}}));
  EXPECT_FALSE(judge({{"past above", ref_ns + 0.00301, ref_ns, kConstraintBoundNs}}));
  EXPECT_FALSE(judge({{"past below", ref_ns - 0.00301, ref_ns, kConstraintBoundNs}}));
  EXPECT_FALSE(judge({{"not a number", std::nan(""), ref_ns, kConstraintBoundNs}}));
  EXPECT_THROW(judge({}), std::runtime_error);
}

TEST(SequentialComparison, APulseWidthIsTheGreaterOfItsTwoCapturesInEitherOrder) {
  EXPECT_EQ(pulse_width_of(0.0963365, 0.052977), 0.0963365);
  EXPECT_EQ(pulse_width_of(0.052977, 0.0963365), 0.0963365);
  EXPECT_EQ(pulse_width_of(-0.01, -0.02), -0.01);
  EXPECT_EQ(pulse_width_of(-0.02, -0.01), -0.01);
}

TEST(SequentialComparison, OnePointOfSeveralFailingAloneFailsInAnyPlace) {
  for (size_t bad = 0; bad < 5; ++bad) {
    std::vector<Comparison> cs;
    for (size_t k = 0; k < 5; ++k) cs.push_back({"p" + std::to_string(k), 0.1 + (k == bad ? 0.0031 : 0.001), 0.1, 0.003});
    EXPECT_FALSE(judge(cs)) << bad;
  }
}

TEST(SequentialComparison, InterpolationIsBilinearInTheTablesOwnAxesAndExtrapolatesLinearly) {
  const Group g2 = table_group("0.01, 0.5, 1.5", "0.01, 0.5, 1.5", {"0.0, 1.0, 2.0", "10.0, 11.0, 12.0", "30.0, 31.0, 32.0"});
  const auto t = read_table(&g2, "planted");
  EXPECT_NEAR(interpolate(t, 0.5, 0.5), 11.0, 1e-12);
  EXPECT_NEAR(interpolate(t, 0.01 + 0.3 * 0.49, 1.5 - 0.3), 0.3 * 10 + (1 + 0.7), 1e-9);
  EXPECT_NEAR(interpolate(t, 1.0, 0.01), 20.0, 1e-12);
  EXPECT_NEAR(interpolate(t, 2.0, 0.01), 40.0, 1e-12);  // beyond the last node: the last interval's line
  const Group g1 = table_group("0.01, 0.5, 1.5", "", {"0.2, 0.8, 2.5"});
  const auto one = read_table(&g1, "planted");
  EXPECT_NEAR(interpolate(one, 1.0), 0.8 + 0.5 * 1.7, 1e-12);
}

TEST(SequentialComparison, AGarbledOrMissingTableIsNeverAPass) {
  EXPECT_THROW(read_table(nullptr, "missing"), std::runtime_error);
  const Group garbled = table_group("0.01, 0.5x, 1.5", "0.01, 0.5, 1.5", {"0, 1, 2", "0, 1, 2", "0, 1, 2"});
  EXPECT_THROW(read_table(&garbled, "garbled"), std::runtime_error);
  const Group short_row = table_group("0.01, 0.5, 1.5", "0.01, 0.5, 1.5", {"0, 1, 2", "0, 1", "0, 1, 2"});
  EXPECT_THROW(read_table(&short_row, "short row"), std::runtime_error);
  const Group rows = table_group("0.01, 0.5, 1.5", "0.01, 0.5, 1.5", {"0, 1, 2", "0, 1, 2"});
  EXPECT_THROW(read_table(&rows, "missing row"), std::runtime_error);
  Group no_values;
  no_values.add_complex("index_1", {{"0.01, 0.5", true}});
  EXPECT_THROW(read_table(&no_values, "no values"), std::runtime_error);
}

TEST(UnseenSequentialGate, AMissingNetlistIsNeverAPass) {
  ref::Flop f;
  f.corner = {"tt_025C_1v80", "sky130A", "tt", 1.8, 25};
  f.netlist = "/nonexistent/netlists/dff.spice";
  f.cell = "dff";
  f.th = ref::read_seq_thresholds(ts::kit_hd_liberty_path());
  EXPECT_THROW(ref::clk_to_q(f, {{0.1, 0.001}}, 0.01), std::runtime_error);
}
