// The switching energies of the delay sweep (src/arcs/combinational_delay.h):
// window_energies' sign, units and tail check; read_probe's energy settling
// time (deck::energy_probe_offsets, deck::kEnergySettleShareOfBound), read
// off hand-written probe logs shaped like ngspice 45's output for
// templates/combinational_delay.sp; and ResponseModel::at's greatest-corner
// energy settling beside its bilinear fields.
#include "arcs/combinational_delay.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdio>
#include <map>
#include <string>
#include <vector>

#include "deck/decks.h"
#include "measure/measure_parser.h"

using tockchar::arcs::ResponseModel;
using tockchar::arcs::window_energies;
using tockchar::deck::DeckContext;
using tockchar::deck::energy_measure_names;
using tockchar::deck::energy_probe_measure_names;
using tockchar::deck::energy_probe_offsets;
using tockchar::deck::kEnergySettleShareOfBound;
using tockchar::deck::Response;
using tockchar::fit::FitSpec;
using tockchar::measure::MeasureError;

namespace {

constexpr double kVdd = 1.8;
const FitSpec kBound{0.05, 0.002, 200};

DeckContext context(double capacitance_unit = 1e-12) {
  DeckContext c;
  c.corner.name = "tt_025C_1v80";
  c.corner.voltage = kVdd;
  c.thresholds.input_rise = c.thresholds.input_fall = 0.5;
  c.thresholds.output_rise = c.thresholds.output_fall = 0.5;
  c.thresholds.slew_lower_rise = c.thresholds.slew_lower_fall = 0.2;
  c.thresholds.slew_upper_rise = c.thresholds.slew_upper_fall = 0.8;
  c.thresholds.slew_derate = 1.0;
  c.units = {1e-9, capacitance_unit, 1.0, 1e-9, 1e-3};
  return c;
}

std::string num(double v) {
  char b[40];
  std::snprintf(b, sizeof b, "%.12e", v);
  return b;
}

// The charges (VPWR, VPB) that give energy `e` in units `eu` (E = -V * (q_vpwr
// + q_vpb) / eu), split unequally between the supplies.
std::pair<double, double> charges(double e, double eu = 1e-12) {
  const double q = -e * eu / kVdd;
  return {0.7 * q, 0.3 * q};
}

// A point's eight charge values for window energies and tail energies.
std::map<std::string, double> charge_values(const std::string& tag, double e_rise, double e_fall, double tail_rise,
                                            double tail_fall, double eu = 1e-12) {
  const auto n = energy_measure_names(tag);
  std::map<std::string, double> v;
  const double e[4] = {e_rise, e_fall, tail_rise, tail_fall};
  for (int w = 0; w < 4; ++w) {
    const auto [p, b] = charges(e[w], eu);
    v[n[2 * w]] = p;
    v[n[2 * w + 1]] = b;
  }
  return v;
}

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace

// ---- window_energies ----

TEST(WindowEnergies, AreMinusVTimesBothSuppliesChargesInLibraryEnergyUnits) {
  // pF (energy unit 1 pJ) and fF (1 fJ): the same charges, energies 1000 apart.
  const auto v = charge_values("l3", 0.0123, -0.0045, 0.0, 0.0);
  const auto [r, f] = window_energies(context(), v, "l3", kBound, "deck", "point l3");
  EXPECT_NEAR(r, 0.0123, 1e-12);
  EXPECT_NEAR(f, -0.0045, 1e-12);
  const auto [rf, ff] = window_energies(context(1e-15), v, "l3", kBound, "deck", "point l3");
  EXPECT_NEAR(rf, 12.3, 1e-9);
  EXPECT_NEAR(ff, -4.5, 1e-9);
  // The supplies' charges each count: VPB alone.
  std::map<std::string, double> only_vpb = v;
  for (const auto& n : energy_measure_names("l3"))
    if (n.rfind("q_vpwr", 0) == 0 || n.rfind("qt_vpwr", 0) == 0) only_vpb[n] = 0;
  const auto [rb, fb] = window_energies(context(), only_vpb, "l3", kBound, "deck", "point l3");
  EXPECT_NEAR(rb, 0.3 * 0.0123, 1e-12);
  EXPECT_NEAR(fb, 0.3 * -0.0045, 1e-12);
}

TEST(WindowEnergies, ATailJustInsideItsShareOfTheBoundPassesAndJustPastThrowsOnEachEdgeAndSign) {
  EXPECT_EQ(tockchar::arcs::kTailShareOfBound, 0.1);
  const auto ctx = context();
  // Rising window: E = 1 pJ, bound 0.05 (relative); falling: E = 0.01 pJ,
  // bound 0.002 (absolute). Limits 0.005 and 0.0002.
  const double e_rise = 1.0, e_fall = 0.01, lim_rise = 0.005, lim_fall = 0.0002;
  for (double sign : {1.0, -1.0}) {
    for (bool rising : {true, false}) {
      const double lim = rising ? lim_rise : lim_fall;
      auto values = [&](double share) {
        const double tail = sign * share * lim;
        return charge_values("l0", e_rise, e_fall, rising ? tail : 0.0, rising ? 0.0 : tail);
      };
      const std::string where = std::string(rising ? "rising" : "falling") + (sign > 0 ? " +" : " -");
      EXPECT_NO_THROW(window_energies(ctx, values(0.999), "l0", kBound, "deck_x", "point l0")) << where;
      try {
        window_energies(ctx, values(1.001), "l0", kBound, "deck_x", "point l0");
        ADD_FAILURE() << where << ": a tail just past the limit passed";
      } catch (const MeasureError& e) {
        const std::string w = e.what();
        EXPECT_TRUE(has(w, "deck_x")) << w;
        EXPECT_TRUE(has(w, "point l0")) << w;
        EXPECT_TRUE(has(w, rising ? "rising window" : "falling window")) << w;
      }
    }
  }
}

TEST(WindowEnergies, AMissingChargeThrows) {
  auto v = charge_values("l0", 0.01, 0.01, 0, 0);
  for (const auto& n : energy_measure_names("l0")) {
    auto cut = v;
    cut.erase(n);
    EXPECT_ANY_THROW(window_energies(context(), cut, "l0", kBound, "deck", "point l0")) << n;
  }
}

// ---- ResponseModel::at: the greatest corner's energy settling ----

namespace {

ResponseModel model_with_extra(int hi, int hj, double big, double small) {
  ResponseModel m;
  m.slew_lo = 0.01;
  m.slew_hi = 1.5;
  m.load_lo = 0.0005;
  m.load_hi = 0.1812843;
  for (int i = 0; i < 2; ++i)
    for (int j = 0; j < 2; ++j) {
      Response& r = m.at_corner[i][j];
      // Bilinear fields, all corners different.
      r.cross_after_rise = 10e-12 + 100e-12 * i + 300e-12 * j;
      r.edge_after_rise = 20e-12 + 50e-12 * i + 700e-12 * j;
      r.cross_after_fall = 15e-12 + 200e-12 * i + 400e-12 * j;
      r.edge_after_fall = 25e-12 + 70e-12 * i + 900e-12 * j;
      // One corner's extra settling the greatest, the others less and unequal.
      const bool top = i == hi && j == hj;
      r.energy_extra_after_rise = top ? big : small * (1 + i + 2 * j);
      r.energy_extra_after_fall = top ? 2 * big : small * (3 - i - j);
    }
  return m;
}

}  // namespace

TEST(ResponseModel, EnergyExtraIsTheGreatestOfTheFourCornersWhicheverCornerHoldsIt) {
  const double big = 3e-9, small = 0.2e-9;
  const std::pair<double, double> points[] = {{0.3, 0.02}, {1.2, 0.15}, {0.01, 0.0005}, {1.5, 0.1812843}};
  for (int i = 0; i < 2; ++i)
    for (int j = 0; j < 2; ++j) {
      const ResponseModel m = model_with_extra(i, j, big, small);
      for (const auto& [s, l] : points) {
        const Response r = m.at(s, l);
        const std::string where = "corner [" + std::to_string(i) + "][" + std::to_string(j) + "] at " + std::to_string(s);
        EXPECT_DOUBLE_EQ(r.energy_extra_after_rise, big) << where;
        EXPECT_DOUBLE_EQ(r.energy_extra_after_fall, 2 * big) << where;
        // The other fields stay bilinear: here linear in each corner index.
        const double tx = (s - 0.01) / (1.5 - 0.01), ty = (l - 0.0005) / (0.1812843 - 0.0005);
        EXPECT_NEAR(r.cross_after_rise, 10e-12 + 100e-12 * tx + 300e-12 * ty, 1e-22) << where;
        EXPECT_NEAR(r.edge_after_rise, 20e-12 + 50e-12 * tx + 700e-12 * ty, 1e-22) << where;
        EXPECT_NEAR(r.cross_after_fall, 15e-12 + 200e-12 * tx + 400e-12 * ty, 1e-22) << where;
        EXPECT_NEAR(r.edge_after_fall, 25e-12 + 70e-12 * tx + 900e-12 * ty, 1e-22) << where;
      }
    }
}

TEST(ResponseModel, EnergyExtraOfRiseAndFallAreEachTheirOwnGreatest) {
  // The rise's greatest at one corner, the fall's at another, in both orders.
  for (bool rise_first : {true, false}) {
    ResponseModel m = model_with_extra(0, 0, 0.0, 0.0);
    m.at_corner[0][1].energy_extra_after_rise = rise_first ? 5e-9 : 1e-9;
    m.at_corner[1][0].energy_extra_after_rise = rise_first ? 1e-9 : 5e-9;
    m.at_corner[0][1].energy_extra_after_fall = rise_first ? 2e-9 : 4e-9;
    m.at_corner[1][0].energy_extra_after_fall = rise_first ? 4e-9 : 2e-9;
    const Response r = m.at(0.7, 0.09);
    EXPECT_DOUBLE_EQ(r.energy_extra_after_rise, 5e-9) << rise_first;
    EXPECT_DOUBLE_EQ(r.energy_extra_after_fall, 4e-9) << rise_first;
  }
  // No corner needs extra time: none.
  const Response z = model_with_extra(0, 0, 0.0, 0.0).at(0.7, 0.09);
  EXPECT_EQ(z.energy_extra_after_rise, 0.0);
  EXPECT_EQ(z.energy_extra_after_fall, 0.0);
}

// ---- read_probe: the energy's settling time ----

namespace {

// One probe corner as the log gives it (seconds and pJ).
struct ProbeCorner {
  double delay_rise = 30e-12, slew_rise = 40e-12, delay_fall = 35e-12, slew_fall = 50e-12;
  double e_rise = 0.01, e_fall = 0.008;  // each window's energy
  // The energy read at each probe offset (energy_probe_offsets() order).
  std::vector<double> at_rise, at_fall;
};

// Readings that reach the window's energy at offset `m` and stay there, and
// before it sit 50 % short of it.
std::vector<double> settling_at(double e_end, size_t m) {
  std::vector<double> v;
  for (size_t k = 0; k < energy_probe_offsets().size(); ++k) v.push_back(k < m ? 0.5 * e_end : e_end);
  return v;
}

std::string probe_transient(const std::string& tag, const ProbeCorner& c) {
  std::string s =
      " Initial Transient Solution\n"
      " --------------------------\n"
      "\n"
      "Node                                   Voltage\n"
      "in                                           0\n"
      "out                                        1.8\n"
      "\n";
  auto line = [&](const std::string& name, double v) { s += name + "  =  " + num(v) + " from=  2.000000e-10 to=  1.000000e-08\n"; };
  const auto d = tockchar::deck::delay_measure_names(tag);
  line(d[0], c.delay_rise);
  line(d[1], c.slew_rise);
  line(d[2], c.delay_fall);
  line(d[3], c.slew_fall);
  line(d[4], 0.0);   // negative arc: low after the input's rise
  line(d[5], kVdd);  // high at the end
  for (const auto& [n, v] : charge_values(tag, c.e_rise, c.e_fall, 0.0, 0.0)) line(n, v);
  const auto eq = energy_probe_measure_names(tag);
  for (size_t k = 0; k < energy_probe_offsets().size(); ++k) {
    const auto [rp, rb] = charges(c.at_rise[k]);
    const auto [fp, fb] = charges(c.at_fall[k]);
    line(eq[4 * k], rp);
    line(eq[4 * k + 1], rb);
    line(eq[4 * k + 2], fp);
    line(eq[4 * k + 3], fb);
  }
  return s + "\n";
}

const double kSlewLo = 0.01, kSlewHi = 1.5, kLoadLo = 0.0005, kLoadHi = 0.18;

// The probe's plan as plan_probe makes it, without decks: two jobs (the two
// slews), each two points (the two loads), tags l0 and l1.
tockchar::arcs::DelayPlan probe_plan() {
  tockchar::arcs::DelayPlan p;
  p.arc.pins = {"A", "Y", {}, true};
  p.arc.timing_sense = "negative_unate";
  for (int i = 0; i < 2; ++i) {
    const double s = i ? kSlewHi : kSlewLo;
    p.jobs.push_back({"inv_1__tt_025C_1v80__probe__A__Y__s" + std::to_string(i), "", {}, ""});
    p.points.push_back({{"l0", s, kLoadLo}, {"l1", s, kLoadHi}});
  }
  return p;
}

// corners[i][j]: slew i, load j.
std::vector<tockchar::run::JobResult> probe_results(const ProbeCorner corners[2][2]) {
  std::vector<tockchar::run::JobResult> out;
  for (int i = 0; i < 2; ++i) {
    tockchar::run::JobResult r;
    r.status = 0;
    r.log = "Circuit: * tockchar deck template -- arc kind: combinational delay\n\n" + probe_transient("l0", corners[i][0]) +
            probe_transient("l1", corners[i][1]) + "Total analysis time (seconds) = 0.3\n";
    out.push_back(r);
  }
  return out;
}

// The extra settling read_probe should give: the settling offset less the
// ramp and the window the output's edge alone sizes, never below 0.
double want_extra(const DeckContext& ctx, double slew, double delay, double out_slew, double settle, bool rise) {
  const double slew_s = slew * 1e-9;
  const double ramp = tockchar::deck::ramp_time(ctx.thresholds, slew_s, rise);
  const double cross = ramp * 0.5 + delay;
  const double edge = out_slew / 0.6;
  return std::max(0.0, settle - ramp - tockchar::deck::edge_settle(cross, ramp, edge));
}

ProbeCorner corner_settling(size_t m_rise, size_t m_fall) {
  ProbeCorner c;
  c.at_rise = settling_at(c.e_rise, m_rise);
  c.at_fall = settling_at(c.e_fall, m_fall);
  return c;
}

}  // namespace

TEST(ReadProbe, EachCornersEnergyExtraIsItsSettlingOffsetPastTheEdgeSizedWindow) {
  EXPECT_EQ(kEnergySettleShareOfBound, 0.05);
  const auto ctx = context();
  const auto& off = energy_probe_offsets();
  // Settling offsets all different: 2, 3, 5, 7 ns on the rise, 10, 1, 0.5, 0.2 ns on the fall.
  const size_t mr[2][2] = {{6, 7}, {8, 9}}, mf[2][2] = {{10, 5}, {4, 3}};
  ProbeCorner corners[2][2];
  for (int i = 0; i < 2; ++i)
    for (int j = 0; j < 2; ++j) corners[i][j] = corner_settling(mr[i][j], mf[i][j]);
  const ResponseModel m = tockchar::arcs::read_probe(ctx, probe_plan(), probe_results(corners), kBound);
  EXPECT_DOUBLE_EQ(m.slew_lo, kSlewLo);
  EXPECT_DOUBLE_EQ(m.slew_hi, kSlewHi);
  EXPECT_DOUBLE_EQ(m.load_lo, kLoadLo);
  EXPECT_DOUBLE_EQ(m.load_hi, kLoadHi);
  for (int i = 0; i < 2; ++i)
    for (int j = 0; j < 2; ++j) {
      const double slew = i ? kSlewHi : kSlewLo;
      const ProbeCorner& c = corners[i][j];
      const Response& r = m.at_corner[i][j];
      const std::string where = "corner [" + std::to_string(i) + "][" + std::to_string(j) + "]";
      EXPECT_NEAR(r.energy_extra_after_rise, want_extra(ctx, slew, c.delay_rise, c.slew_rise, off[mr[i][j]], true), 1e-18)
          << where;
      EXPECT_NEAR(r.energy_extra_after_fall, want_extra(ctx, slew, c.delay_fall, c.slew_fall, off[mf[i][j]], false), 1e-18)
          << where;
      EXPECT_GT(r.energy_extra_after_rise, 0.0) << where;
    }
  // The fall at slew 1.5 ns settles at 0.2 ns, inside its 2.5 ns ramp: no extra.
  EXPECT_EQ(m.at_corner[1][1].energy_extra_after_fall, 0.0);
}

TEST(ReadProbe, AReadingJustInsideTheShareOfTheBoundCountsAsSettledAndJustPastDoesNot) {
  const auto ctx = context();
  const auto& off = energy_probe_offsets();
  // E = 0.01 pJ: bound 0.002 (absolute), limit 0.0001. Settled from offset
  // 8 (5 ns); the reading at offset 7 (3 ns) sits just inside or just past,
  // above or below.
  for (double sign : {1.0, -1.0})
    for (double share : {0.99, 1.01}) {
      ProbeCorner corners[2][2];
      for (int i = 0; i < 2; ++i)
        for (int j = 0; j < 2; ++j) corners[i][j] = corner_settling(8, 8);
      ProbeCorner& c = corners[0][1];
      c.at_rise[7] = c.e_rise + sign * share * kEnergySettleShareOfBound * 0.002;
      c.at_fall[7] = c.e_fall + sign * share * kEnergySettleShareOfBound * 0.002;
      const ResponseModel m = tockchar::arcs::read_probe(ctx, probe_plan(), probe_results(corners), kBound);
      const double settle = share < 1 ? off[7] : off[8];
      EXPECT_NEAR(m.at_corner[0][1].energy_extra_after_rise, want_extra(ctx, kSlewLo, c.delay_rise, c.slew_rise, settle, true),
                  1e-18)
          << sign << " " << share;
      EXPECT_NEAR(m.at_corner[0][1].energy_extra_after_fall, want_extra(ctx, kSlewLo, c.delay_fall, c.slew_fall, settle, false),
                  1e-18)
          << sign << " " << share;
    }
}

TEST(ReadProbe, AReadingThatLeavesTheLimitAgainPutsTheSettlingAfterIt) {
  const auto ctx = context();
  const auto& off = energy_probe_offsets();
  ProbeCorner corners[2][2];
  for (int i = 0; i < 2; ++i)
    for (int j = 0; j < 2; ++j) corners[i][j] = corner_settling(6, 6);
  // Settled at 2 ns, then off again at 7 ns (offset 9): settled from 10 ns.
  corners[1][0].at_rise[9] = 0.5 * corners[1][0].e_rise;
  // And a window that never settles within the offsets: the whole window.
  corners[0][0].at_fall[10] = 0.5 * corners[0][0].e_fall;
  const ResponseModel m = tockchar::arcs::read_probe(ctx, probe_plan(), probe_results(corners), kBound);
  const ProbeCorner& c = corners[1][0];
  EXPECT_NEAR(m.at_corner[1][0].energy_extra_after_rise, want_extra(ctx, kSlewHi, c.delay_rise, c.slew_rise, off[10], true),
              1e-18);
  const auto gt = tockchar::deck::generous_timing(ctx.thresholds, kSlewLo * 1e-9);
  const ProbeCorner& d = corners[0][0];
  EXPECT_NEAR(m.at_corner[0][0].energy_extra_after_fall,
              want_extra(ctx, kSlewLo, d.delay_fall, d.slew_fall, gt.ramp_fall + gt.settle_after_fall, false), 1e-18);
}

TEST(ReadProbe, AMissingProbeMeasureThrows) {
  ProbeCorner corners[2][2];
  for (int i = 0; i < 2; ++i)
    for (int j = 0; j < 2; ++j) corners[i][j] = corner_settling(6, 6);
  auto results = probe_results(corners);
  std::string& log = results[1].log;
  const size_t at = log.find("eq_vpb_in_fall_4_l1");
  ASSERT_NE(at, std::string::npos);
  log.erase(at, log.find('\n', at) - at + 1);
  EXPECT_THROW(tockchar::arcs::read_probe(context(), probe_plan(), results, kBound), MeasureError);
}
