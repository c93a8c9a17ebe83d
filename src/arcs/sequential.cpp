#include "arcs/sequential.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>
#include <tuple>

#include "arcs/truth_table.h"
#include "deck/template.h"
#include "fit/bilinear.h"
#include "measure/measure_parser.h"

namespace tockchar::arcs {
namespace {

using deck::FlopPoint;
using deck::FlopPins;
using deck::Wave;
using measure::MeasureError;

// The first clock ramp starts here (seconds).
constexpr double kStart = 0.1e-9;
// The data settles this many expected clock-to-output delays (fastest clock,
// lightest load) before a clock edge that must capture it.
constexpr double kDataLeadDelays = 2.0;
// A constraint probe runs this many criterion delays past the later of its
// last edge and the criterion time, plus kSettleEdges output edges: an
// output that flips back later shows at the end.
constexpr double kEndDelays = 1.0;
constexpr double kLeakMaxStep = 10e-12;
// A crossing placed by the deck must be measured within this of where it
// was placed (the reader's check that the offset is the one asked for).
constexpr double kPlacementTolerance = 0.01e-12;

std::string fmt(double v, int digits = 6) { return liberty::format_number(v, digits); }

struct Times {
  const deck::DeckContext& ctx;
  double V;
  const kit::Thresholds& th;
  explicit Times(const deck::DeckContext& c) : ctx(c), V(c.corner.voltage), th(c.thresholds) {}
  double ramp(double slew_lib, bool rise) const { return deck::ramp_time(th, slew_lib * ctx.units.time, rise); }
  double in_th(bool rise) const { return rise ? th.input_rise : th.input_fall; }
  double out_th(bool rise) const { return rise ? th.output_rise : th.output_fall; }
};

// Window after a clock edge whose output responds as `r` (rise or fall).
double settle_rise(const deck::Response& r, double ramp) { return deck::edge_settle(r.cross_after_rise, ramp, r.edge_after_rise); }
double settle_fall(const deck::Response& r, double ramp) { return deck::edge_settle(r.cross_after_fall, ramp, r.edge_after_fall); }
double settle_any(const deck::Response& r, double ramp) { return std::max(settle_rise(r, ramp), settle_fall(r, ramp)); }

double sized_step(double ramp_a, double ramp_b, const deck::Response& r) {
  return std::max(0.05e-12, std::min({std::min(ramp_a, ramp_b) / deck::kRampStepFraction,
                                      std::min(r.edge_after_rise, r.edge_after_fall) / deck::kEdgeStepFraction,
                                      deck::kMaxStepCeiling}));
}

// A fast clock pulse (the delay grid's fastest slew) that captures the
// data's present level; the clock is low again, and the output settled,
// when it returns.
double precondition(const Times& T, Wave& clk, double fast_slew, double settle) {
  const double rr = T.ramp(fast_slew, true), rf = T.ramp(fast_slew, false);
  clk.ramp(kStart, rr, T.V);
  clk.ramp(kStart + rr + settle, rf, 0);
  return clk.end();
}

// From the clock's `clk_edge` (RISE or FALL) crossing after `trig_td` to the
// output's crossing after `td`.
std::string meas_delay(const std::string& name, double td, bool out_rises, const Times& T, const std::string& clk_edge = "RISE",
                       double trig_td = -1) {
  const bool clk_rises = clk_edge == "RISE";
  return "meas tran " + name + " TRIG v(clk) VAL=" + deck::spice_number(T.in_th(clk_rises) * T.V) + " TD=" +
         deck::exact_number(trig_td < 0 ? td : trig_td) + " " + clk_edge + "=1 TARG v(out) VAL=" +
         deck::spice_number(T.out_th(out_rises) * T.V) + " TD=" + deck::exact_number(td) + (out_rises ? " RISE=1" : " FALL=1") + "\n";
}
std::string meas_slew(const std::string& name, double td, bool out_rises, const Times& T) {
  const double lo = out_rises ? T.th.slew_lower_rise : T.th.slew_lower_fall;
  const double hi = out_rises ? T.th.slew_upper_rise : T.th.slew_upper_fall;
  const std::string e = out_rises ? " RISE=1" : " FALL=1";
  return "meas tran " + name + " TRIG v(out) VAL=" + deck::spice_number((out_rises ? lo : hi) * T.V) + " TD=" + deck::exact_number(td) +
         e + " TARG v(out) VAL=" + deck::spice_number((out_rises ? hi : lo) * T.V) + " TD=" + deck::exact_number(td) + e + "\n";
}
std::string meas_charge(const std::string& name, const std::string& source, double from, double to) {
  return "meas tran " + name + " INTEG i(" + source + ") FROM=" + deck::exact_number(from) + " TO=" + deck::exact_number(to) + "\n";
}
std::string meas_find(const std::string& name, double at) {
  return "meas tran " + name + " FIND v(out) AT=" + deck::exact_number(at) + "\n";
}

// The charge measures of one window: the whole window and its last sixth.
std::string window_charges(const std::string& suffix, double from, double to, double settle) {
  const double tail = to - deck::kTailFraction * settle;
  return meas_charge("q_vpwr_" + suffix, "VPWR", from, to) + meas_charge("q_vpb_" + suffix, "VPB", from, to) +
         meas_charge("qt_vpwr_" + suffix, "VPWR", tail, to) + meas_charge("qt_vpb_" + suffix, "VPB", tail, to);
}
std::vector<std::string> window_charge_names(const std::string& suffix) {
  return {"q_vpwr_" + suffix, "q_vpb_" + suffix, "qt_vpwr_" + suffix, "qt_vpb_" + suffix};
}
// The window's energy (library units); its tail must hold at most
// kTailShareOfBound of the power bound of that energy.
double window_energy(const deck::DeckContext& ctx, const std::map<std::string, double>& m, const std::string& suffix,
                     const fit::FitSpec& bound, const std::string& deck, const std::string& what) {
  const double V = ctx.corner.voltage, eu = ctx.units.energy();
  const double e = -V * (m.at("q_vpwr_" + suffix) + m.at("q_vpb_" + suffix)) / eu;
  const double tail = -V * (m.at("qt_vpwr_" + suffix) + m.at("qt_vpb_" + suffix)) / eu;
  const double limit = kTailShareOfBound * fit::fit_bound(bound, e);
  if (!(std::fabs(tail) <= limit))
    throw MeasureError(deck, 0,
                       what + ": the last sixth of window " + suffix + " holds " + fmt(tail) + " of its energy " + fmt(e) +
                           " (limit " + fmt(limit) + "): the window did not hold the whole edge");
  return e;
}

std::string point_text(const SweepPoint& p) {
  return "point " + p.tag + " (clock slew " + fmt(p.slew) + ", load " + fmt(p.load) + ")";
}

std::map<std::string, double> parse_part(const std::string& part, const std::string& deck, const std::vector<std::string>& names,
                                         const std::string& what) {
  try {
    return measure::parse_measures(part, deck, names, 0).values;
  } catch (const MeasureError& e) {
    throw MeasureError(deck, 0, what + ": " + e.what());
  }
}

std::vector<std::string> parts_of(const run::JobResult& r, const run::Job& job, size_t n) {
  if (r.status != 0) measure::parse_measures(r.log, job.name, {}, r.status);
  return measure::split_transients(r.log, job.name, n);
}

// The timing of one clock-to-output point: windows for each measured edge.
struct C2qWindows {
  double pre_settle, data_lead, settle_r, settle_f, max_step;
};

// One clock-to-output transient (see templates/flop_clock_to_q.sp); with
// `energy`, the charge measures of both measured windows.
// `clk_edge` is the clock edge each delay is measured from: RISE, the edge
// under test (rising_edge); FALL, the clock's falling edge before it.
FlopPoint c2q_point(const Times& T, const std::string& tag, double slew, double fast_slew, double load, const C2qWindows& w,
                    bool energy, bool probe_offsets = false, const std::string& clk_edge = "RISE") {
  FlopPoint p;
  p.tag = tag;
  p.comment = "clock slew " + fmt(slew) + ", load " + fmt(load) + " (library units)";
  p.load_farad = load * T.ctx.units.capacitance;
  p.clk = Wave(0);
  p.d = Wave(0);
  const double rcr = T.ramp(slew, true), rcf = T.ramp(slew, false);
  const double rdr = T.ramp(fast_slew, true), rdf = T.ramp(fast_slew, false);
  // The fast pulse is high for the data lead (the slave has latched by
  // then); the output it may move settles while the clock falls and the
  // data rises, and must have settled before the measured edge.
  const double e1 = precondition(T, p.clk, fast_slew, w.data_lead);
  p.d.ramp(e1 + rdr, rdr, T.V);
  const double t_d = std::max(p.d.end() + w.data_lead, kStart + T.ramp(fast_slew, true) + w.pre_settle);
  p.clk.ramp(t_d, rcr, T.V);
  const double t_e = t_d + rcr + w.settle_r;
  p.clk.ramp(t_e, rcf, 0);
  p.d.ramp(p.clk.end() + rdf, rdf, 0);
  const double t_g = p.d.end() + w.data_lead;
  p.clk.ramp(t_g, rcr, T.V);
  const double t_end = t_g + rcr + w.settle_f;
  p.max_step = w.max_step;
  p.stop = t_end + 2 * w.max_step;
  const bool from_fall = clk_edge == "FALL";
  const double pre_fall = e1 - T.ramp(fast_slew, false);  // the fast pulse's falling edge starts
  p.measures = meas_delay("d_rise_" + tag, t_d, true, T, clk_edge, from_fall ? pre_fall : t_d) + meas_slew("s_rise_" + tag, t_d, true, T) +
               meas_delay("d_fall_" + tag, t_g, false, T, clk_edge, from_fall ? t_e : t_g) + meas_slew("s_fall_" + tag, t_g, false, T) +
               meas_find("lvl_rise_" + tag, t_e) + meas_find("lvl_end_" + tag, t_end);
  if (energy) p.measures += window_charges("rise_" + tag, t_d, t_e, w.settle_r) + window_charges("fall_" + tag, t_g, t_end, w.settle_f);
  if (probe_offsets)
    for (size_t k = 0; k < deck::energy_probe_offsets().size(); ++k) {
      const double off = deck::energy_probe_offsets()[k];
      if (!(t_d + off < t_e) || !(t_g + off < t_end)) throw deck::DeckError("c2q_point", "the probe's windows are shorter than the energy offsets");
      const std::string n = std::to_string(k) + "_" + tag;
      p.measures += meas_charge("eq_vpwr_r_" + n, "VPWR", t_d, t_d + off) + meas_charge("eq_vpb_r_" + n, "VPB", t_d, t_d + off) +
                    meas_charge("eq_vpwr_f_" + n, "VPWR", t_g, t_g + off) + meas_charge("eq_vpb_f_" + n, "VPB", t_g, t_g + off);
    }
  return p;
}

struct C2qValues {
  double d_rise, s_rise, d_fall, s_fall;  // seconds
  double e_rise = std::nan(""), e_fall = std::nan("");
};

C2qValues read_c2q(const Times& T, const std::string& part, const std::string& deck, const SweepPoint& pt, bool energy,
                   const fit::FitSpec* bound) {
  const std::string& t = pt.tag;
  std::vector<std::string> names{"d_rise_" + t, "s_rise_" + t, "d_fall_" + t, "s_fall_" + t, "lvl_rise_" + t, "lvl_end_" + t};
  if (energy)
    for (const char* e : {"rise_", "fall_"})
      for (const auto& n : window_charge_names(e + t)) names.push_back(n);
  const auto m = parse_part(part, deck, names, point_text(pt));
  const double lr = m.at("lvl_rise_" + t), le = m.at("lvl_end_" + t);
  if (std::fabs(lr - T.V) > 0.01 * T.V || std::fabs(le) > 0.01 * T.V)
    throw MeasureError(deck, 0,
                       point_text(pt) + ": the output has not reached its rail at the end of a window (" + fmt(lr) +
                           " V after the edge that raises it, " + fmt(le) + " V at the stop)");
  C2qValues v{m.at(names[0]), m.at(names[1]), m.at(names[2]), m.at(names[3])};
  if (energy) {
    v.e_rise = window_energy(T.ctx, m, "rise_" + t, *bound, deck, point_text(pt));
    v.e_fall = window_energy(T.ctx, m, "fall_" + t, *bound, deck, point_text(pt));
  }
  return v;
}

C2qWindows sized_windows(const Times& T, const ResponseModel& model, double slew, double fast_slew, double load, double light_load) {
  const deck::Response r = model.at(slew, load), r_pre = model.at(fast_slew, load), r0 = model.at(fast_slew, light_load);
  const double rcr = T.ramp(slew, true), rcf = T.ramp(slew, false), rp = T.ramp(fast_slew, true);
  C2qWindows w;
  w.pre_settle = settle_any(r_pre, rp);
  w.data_lead = kDataLeadDelays * r0.cross_after_rise;
  w.settle_r = settle_rise(r, rcr);
  w.settle_f = settle_fall(r, rcr);
  w.max_step = sized_step(rcr, rcf, r);
  return w;
}

}  // namespace

// ---------------------------------------------------------------- probe ---

FlopPlan plan_flop_probe(const deck::DeckContext& ctx, const FlopPins& pins, const kit::DelayGrid& grid) {
  const Times T(ctx);
  FlopPlan plan;
  const double slews[2] = {grid.index_1.front(), grid.index_1.back()};
  const double loads[2] = {grid.index_2.front(), grid.index_2.back()};
  for (int i = 0; i < 2; ++i) {
    const deck::PointTiming g = deck::generous_timing(T.th, slews[i] * ctx.units.time);
    const deck::PointTiming g0 = deck::generous_timing(T.th, slews[0] * ctx.units.time);
    C2qWindows w{g0.settle_after_rise, g0.settle_after_rise, g.settle_after_rise, g.settle_after_fall, g.max_step};
    std::vector<FlopPoint> pts;
    std::vector<SweepPoint> sp;
    for (int j = 0; j < 2; ++j) {
      const std::string tag = "l" + std::to_string(j);
      pts.push_back(c2q_point(T, tag, slews[i], slews[0], loads[j], w, true, true));
      sp.push_back({tag, slews[i], loads[j], true});
    }
    const std::string tag = "s" + std::to_string(i);
    plan.jobs.push_back(deck::flop_job(ctx, pins, "flop_clock_to_q.sp", "flop_probe", tag, pts));
    plan.rebuild.push_back([ctx, pins, pts, tag](double scale) {
      auto s = pts;
      for (auto& p : s) p.max_step *= scale;
      return deck::flop_job(ctx, pins, "flop_clock_to_q.sp", "flop_probe", tag, s);
    });
    plan.points.push_back(sp);
  }
  return plan;
}

ResponseModel read_flop_probe(const deck::DeckContext& ctx, const FlopPlan& plan, const std::vector<run::JobResult>& results,
                              const fit::FitSpec& energy_bound) {
  const Times T(ctx);
  ResponseModel m;
  std::vector<std::pair<SweepPoint, C2qValues>> v;
  std::vector<std::pair<double, double>> settles;  // the energy's settling time after each measured clock edge
  const auto& offsets = deck::energy_probe_offsets();
  for (size_t k = 0; k < plan.jobs.size(); ++k) {
    const auto parts = parts_of(results[k], plan.jobs[k], plan.points[k].size());
    for (size_t j = 0; j < plan.points[k].size(); ++j) {
      const SweepPoint& pt = plan.points[k][j];
      v.push_back({pt, read_c2q(T, parts[j], plan.jobs[k].name, pt, true, &energy_bound)});
      std::vector<std::string> names;
      for (size_t o = 0; o < offsets.size(); ++o)
        for (const char* e : {"eq_vpwr_r_", "eq_vpb_r_", "eq_vpwr_f_", "eq_vpb_f_"}) names.push_back(e + std::to_string(o) + "_" + pt.tag);
      const auto q = parse_part(parts[j], plan.jobs[k].name, names, point_text(pt));
      const double V = ctx.corner.voltage, eu = ctx.units.energy();
      // The first offset from which on every reading is within
      // kEnergySettleShareOfBound of the power bound of the window's energy.
      auto settle = [&](double e_end, const char* a, const char* b) {
        const double limit = deck::kEnergySettleShareOfBound * fit::fit_bound(energy_bound, e_end);
        for (size_t o = 0; o < offsets.size(); ++o) {
          bool settled = true;
          for (size_t r = o; r < offsets.size(); ++r) {
            const std::string n = std::to_string(r) + "_" + pt.tag;
            const double e = -V * (q.at(std::string(a) + n) + q.at(std::string(b) + n)) / eu;
            settled = settled && std::fabs(e_end - e) <= limit;
          }
          if (settled) return offsets[o];
        }
        return offsets.back();
      };
      settles.push_back({settle(v.back().second.e_rise, "eq_vpwr_r_", "eq_vpb_r_"), settle(v.back().second.e_fall, "eq_vpwr_f_", "eq_vpb_f_")});
    }
  }
  if (v.size() != 4) throw MeasureError(plan.jobs.front().name, 0, "the probe needs four points");
  m.slew_lo = v[0].first.slew;
  m.slew_hi = v[2].first.slew;
  m.load_lo = v[0].first.load;
  m.load_hi = v[1].first.load;
  for (size_t k = 0; k < 4; ++k) {
    const auto& [pt, c] = v[k];
    deck::Response& r = m.at_corner[k / 2][k % 2];
    const double rc = T.ramp(pt.slew, true);
    r.cross_after_rise = rc * T.th.input_rise + c.d_rise;
    r.cross_after_fall = rc * T.th.input_rise + c.d_fall;
    r.edge_after_rise = c.s_rise / (T.th.slew_upper_rise - T.th.slew_lower_rise);
    r.edge_after_fall = c.s_fall / (T.th.slew_upper_fall - T.th.slew_lower_fall);
    if (!(r.cross_after_rise > 0) || !(r.cross_after_fall > 0) || !(r.edge_after_rise > 0) || !(r.edge_after_fall > 0))
      throw MeasureError(plan.jobs[k / 2].name, 0, point_text(pt) + ": the probe's response is not positive");
    // The energy's extra settling time over the window the output's edge sizes.
    r.energy_extra_after_rise = std::max(0.0, settles[k].first - rc - settle_rise(r, rc));
    r.energy_extra_after_fall = std::max(0.0, settles[k].second - rc - settle_fall(r, rc));
  }
  return m;
}

// ---------------------------------------------------------------- sweep ---

FlopPlan plan_flop_sweep(const deck::DeckContext& ctx, const FlopPins& pins, const kit::DelayGrid& grid,
                         const std::vector<double>& slews, const std::vector<double>& loads, const ResponseModel& expected,
                         int energy_every) {
  const Times T(ctx);
  const size_t every = static_cast<size_t>(std::max(1, energy_every));
  FlopPlan plan;
  const double fast = grid.index_1.front(), light = grid.index_2.front();
  for (size_t i = 0; i < slews.size(); ++i) {
    std::vector<FlopPoint> pts;
    std::vector<SweepPoint> sp;
    for (size_t j = 0; j < loads.size(); ++j) {
      const std::string tag = "l" + std::to_string(j);
      const bool energy = i % every == 0 && j % every == 0;
      C2qWindows w = sized_windows(T, expected, slews[i], fast, loads[j], light);
      if (energy) {
        const deck::Response r = expected.at(slews[i], loads[j]);
        w.settle_r += r.energy_extra_after_rise;
        w.settle_f += r.energy_extra_after_fall;
      }
      pts.push_back(c2q_point(T, tag, slews[i], fast, loads[j], w, energy, false, "RISE"));
      sp.push_back({tag, slews[i], loads[j], energy});
    }
    const std::string tag = "s" + std::to_string(i);
    plan.jobs.push_back(deck::flop_job(ctx, pins, "flop_clock_to_q.sp", "flop_delay", tag, pts));
    plan.rebuild.push_back([ctx, pins, pts, tag](double scale) {
      auto s = pts;
      for (auto& p : s) p.max_step *= scale;
      return deck::flop_job(ctx, pins, "flop_clock_to_q.sp", "flop_delay", tag, s);
    });
    plan.points.push_back(sp);
  }
  return plan;
}

std::vector<std::pair<SweepPoint, PointValues>> read_flop_sweep(const deck::DeckContext& ctx, const FlopPlan& plan,
                                                                const std::vector<run::JobResult>& results,
                                                                const fit::FitSpec& energy_bound) {
  const Times T(ctx);
  const double t = ctx.units.time, der = T.th.slew_derate;
  std::vector<std::pair<SweepPoint, PointValues>> out;
  for (size_t k = 0; k < plan.jobs.size(); ++k) {
    const auto parts = parts_of(results[k], plan.jobs[k], plan.points[k].size());
    for (size_t j = 0; j < plan.points[k].size(); ++j) {
      const SweepPoint& pt = plan.points[k][j];
      const C2qValues c = read_c2q(T, parts[j], plan.jobs[k].name, pt, pt.energy, &energy_bound);
      out.push_back({pt, PointValues{c.d_rise / t, c.s_rise / t / der, c.d_fall / t, c.s_fall / t / der, c.e_rise, c.e_fall}});
    }
  }
  return out;
}

// ------------------------------------------------------------ pin energy ---

FlopPlan plan_flop_pin_energy(const deck::DeckContext& ctx, const FlopPins& pins, const kit::DelayGrid& grid,
                              const std::string& pin, const std::vector<double>& slews) {
  if (pin != pins.clock && pin != pins.data) throw deck::DeckError("plan_flop_pin_energy", pin + " is not a flop input");
  const Times T(ctx);
  // Windows from the fastest slew's response at the lightest load: the
  // probe's model is not needed, the tail check shows the window held it.
  const double fast = grid.index_1.front(), light = grid.index_2.front();
  FlopPlan plan;
  std::vector<FlopPoint> pts;
  std::vector<SweepPoint> sp;
  for (size_t i = 0; i < slews.size(); ++i) {
    const std::string tag = "s" + std::to_string(i);
    const double x = slews[i];
    const double rr = T.ramp(x, true), rf = T.ramp(x, false);
    const double settle = deck::kPinSettleSeconds;
    FlopPoint p;
    p.tag = tag;
    p.load_farad = light * ctx.units.capacitance;
    p.max_step = std::min(std::min(rr, rf) / deck::kRampStepFraction, deck::kPinMaxStepSeconds);
    p.clk = Wave(0);
    p.d = Wave(0);
    const double rp = T.ramp(fast, true);
    std::string m;
    if (pin == pins.clock) {
      p.comment = "clock slew " + fmt(x) + ": edges that leave the output at D=Q=0, then at D=Q=1";
      // A first rise captures D=0 (not measured); then fall, rise with D=Q=0.
      p.clk.ramp(kStart, rr, T.V);
      double t0 = kStart + rr + settle;
      p.clk.ramp(t0, rf, 0);
      m += window_charges("f0_" + tag, t0, t0 + rf + settle, settle);
      double t1 = t0 + rf + settle;
      p.clk.ramp(t1, rr, T.V);
      m += window_charges("r0_" + tag, t1, t1 + rr + settle, settle);
      m += "meas tran out_max_" + tag + " MAX v(out) FROM=" + deck::exact_number(t0) + " TO=" + deck::exact_number(t1 + rr + settle) + "\n";
      double t2 = t1 + rr + settle;
      p.clk.ramp(t2, rf, 0);
      p.d.ramp(p.clk.end() + rp, rp, T.V);
      double t3 = p.d.end() + settle;
      p.clk.ramp(t3, rr, T.V);  // captures D=1: the output rises (not measured)
      double t4 = t3 + rr + settle;
      p.clk.ramp(t4, rf, 0);
      m += window_charges("f1_" + tag, t4, t4 + rf + settle, settle);
      double t5 = t4 + rf + settle;
      p.clk.ramp(t5, rr, T.V);
      m += window_charges("r1_" + tag, t5, t5 + rr + settle, settle);
      m += "meas tran out_min_" + tag + " MIN v(out) FROM=" + deck::exact_number(t4) + " TO=" + deck::exact_number(t5 + rr + settle) + "\n";
      p.stop = t5 + rr + settle + 2 * p.max_step;
    } else {
      p.comment = "data slew " + fmt(x) + ": edges with the clock low and Q=0";
      const double e1 = precondition(T, p.clk, fast, settle);
      const double t0 = e1 + settle;
      p.d.ramp(t0, rr, T.V);
      m += window_charges("r0_" + tag, t0, t0 + rr + settle, settle);
      const double t1 = t0 + rr + settle;
      p.d.ramp(t1, rf, 0);
      m += window_charges("f0_" + tag, t1, t1 + rf + settle, settle);
      m += "meas tran out_max_" + tag + " MAX v(out) FROM=" + deck::exact_number(t0) + " TO=" + deck::exact_number(t1 + rf + settle) + "\n";
      p.stop = t1 + rf + settle + 2 * p.max_step;
    }
    p.measures = m;
    pts.push_back(p);
    sp.push_back({tag, x, light, true});
  }
  const std::string tag = pin;
  plan.jobs.push_back(deck::flop_job(ctx, pins, "flop_pin_energy.sp", "flop_pin_energy", tag, pts));
  plan.rebuild.push_back([ctx, pins, pts, tag](double scale) {
    auto s = pts;
    for (auto& p : s) p.max_step *= scale;
    return deck::flop_job(ctx, pins, "flop_pin_energy.sp", "flop_pin_energy", tag, s);
  });
  plan.points.push_back(sp);
  return plan;
}

FlopPinEnergy read_flop_pin_energy(const deck::DeckContext& ctx, const FlopPins& pins, const FlopPlan& plan,
                                   const std::string& pin, const std::vector<run::JobResult>& results,
                                   const fit::FitSpec& energy_bound) {
  const double V = ctx.corner.voltage;
  FlopPinEnergy e;
  e.pin = pin;
  const auto parts = parts_of(results.at(0), plan.jobs.at(0), plan.points.at(0).size());
  const bool clock = pin == pins.clock;
  for (size_t j = 0; j < plan.points[0].size(); ++j) {
    const SweepPoint& pt = plan.points[0][j];
    const std::string& t = pt.tag;
    std::vector<std::string> names;
    std::vector<std::string> windows = clock ? std::vector<std::string>{"f0_", "r0_", "f1_", "r1_"} : std::vector<std::string>{"r0_", "f0_"};
    for (const auto& w : windows)
      for (const auto& n : window_charge_names(w + t)) names.push_back(n);
    names.push_back("out_max_" + t);
    if (clock) names.push_back("out_min_" + t);
    const std::string what = pin + " slew " + fmt(pt.slew);
    const auto m = parse_part(parts[j], plan.jobs[0].name, names, what);
    if (m.at("out_max_" + t) > 0.1 * V || (clock && m.at("out_min_" + t) < 0.9 * V))
      throw MeasureError(plan.jobs[0].name, 0, what + ": the output moved in a window where it must hold");
    auto E = [&](const std::string& w) { return window_energy(ctx, m, w + t, energy_bound, plan.jobs[0].name, what); };
    e.slews.push_back(pt.slew);
    if (clock) {
      e.rise.push_back(0.5 * (E("r0_") + E("r1_")));
      e.fall.push_back(0.5 * (E("f0_") + E("f1_")));
    } else {
      e.rise.push_back(E("r0_"));
      e.fall.push_back(E("f0_"));
    }
  }
  return e;
}

// --------------------------------------------------------------- leakage ---

FlopLeakagePlan plan_flop_leakage(const deck::DeckContext& ctx, const FlopPins& pins, const kit::DelayGrid& grid) {
  const Times T(ctx);
  FlopLeakagePlan lp;
  const double fast = grid.index_1.front();
  const double rr = T.ramp(fast, true), rf = T.ramp(fast, false);
  lp.states = all_states({pins.clock, pins.data, pins.output});
  lp.nodes = deck::internal_nodes(ctx.subckt);
  lp.load_farad = grid.index_2.front() * ctx.units.capacitance;
  std::vector<FlopPoint> pts;
  std::vector<SweepPoint> sp;
  for (size_t k = 0; k < lp.states.size(); ++k) {
    const auto& s = lp.states[k];
    const bool c = s.at(pins.clock), d = s.at(pins.data), q = s.at(pins.output);
    const std::string tag = "k" + std::to_string(k);
    FlopPoint p;
    p.tag = tag;
    p.comment = "state " + when_text(s);
    p.load_farad = lp.load_farad;
    p.max_step = kLeakMaxStep;
    p.clk = Wave(0);
    p.d = Wave(q ? T.V : 0);
    const double settle = deck::kPinSettleSeconds;
    p.clk.ramp(kStart, rr, T.V);  // captures D=q
    double t = kStart + rr + settle;
    if (!c) {
      p.clk.ramp(t, rf, 0);
      t += rf + settle;
    }
    if (d != q) {
      p.d.ramp(t, d ? rr : rf, d ? T.V : 0);
      t += rr + settle;
    }
    std::string m = meas_find("v_out_" + tag, t);
    for (size_t n = 0; n < lp.nodes.size(); ++n)
      m += "meas tran n_" + std::to_string(n) + "_" + tag + " FIND v(xdut." + lp.nodes[n] + ") AT=" + deck::exact_number(t) + "\n";
    p.measures = m;
    p.stop = t + 2 * p.max_step;
    pts.push_back(p);
    sp.push_back({tag, 0, 0, false});
  }
  lp.plan.jobs.push_back(deck::flop_job(ctx, pins, "flop_leakage.sp", "flop_leakage", "states", pts));
  lp.plan.rebuild.push_back([ctx, pins, pts](double scale) {
    auto s = pts;
    for (auto& p : s) p.max_step *= scale;
    return deck::flop_job(ctx, pins, "flop_leakage.sp", "flop_leakage", "states", s);
  });
  lp.plan.points.push_back(sp);
  return lp;
}

FlopPlan plan_flop_leakage_op(const deck::DeckContext& ctx, const FlopPins& pins, const FlopLeakagePlan& plan,
                              const std::vector<run::JobResult>& results) {
  const double V = ctx.corner.voltage;
  const auto& job = plan.plan.jobs.at(0);
  const auto parts = parts_of(results.at(0), job, plan.states.size());
  FlopPlan out;
  for (size_t k = 0; k < plan.states.size(); ++k) {
    const auto& s = plan.states[k];
    const std::string tag = "k" + std::to_string(k);
    std::vector<std::string> names{"v_out_" + tag};
    for (size_t n = 0; n < plan.nodes.size(); ++n) names.push_back("n_" + std::to_string(n) + "_" + tag);
    const auto m = parse_part(parts[k], job.name, names, "state " + when_text(s));
    const double v = m.at("v_out_" + tag);
    if (s.at(pins.output) ? v < 0.9 * V : v > 0.1 * V)
      throw MeasureError(job.name, 0, "state " + when_text(s) + ": the output sits at " + fmt(v) + " V, not at its state's rail");
    std::vector<std::pair<std::string, double>> ns;
    for (size_t n = 0; n < plan.nodes.size(); ++n) ns.push_back({plan.nodes[n], m.at("n_" + std::to_string(n) + "_" + tag)});
    std::string prints;
    for (const char* src : {"VPWR", "VPB", "VGND", "VNB", "VCLK", "VD"}) {
      std::string n = std::string("i_") + src + "_" + tag;
      for (auto& ch : n) ch = static_cast<char>(std::tolower(static_cast<unsigned char>(ch)));
      prints += "let " + n + " = i(" + src + ")\nprint " + n + "\n";
    }
    prints += "let v_out_" + tag + " = v(out)\nprint v_out_" + tag + "\n";
    out.jobs.push_back(deck::flop_op_job(ctx, pins, tag, when_text(s), s.at(pins.clock) ? V : 0, s.at(pins.data) ? V : 0,
                                         plan.load_farad, ns, prints));
    out.rebuild.push_back({});
    out.points.push_back({{tag, 0, 0, false}});
  }
  return out;
}

std::vector<liberty::LeakageData> read_flop_leakage(const deck::DeckContext& ctx, const FlopPins& pins, const FlopLeakagePlan& plan,
                                                    const FlopPlan& ops, const std::vector<run::JobResult>& results) {
  const double V = ctx.corner.voltage;
  std::vector<liberty::LeakageData> out;
  for (size_t k = 0; k < plan.states.size(); ++k) {
    const auto& s = plan.states[k];
    const auto& job = ops.jobs.at(k);
    const std::string tag = "k" + std::to_string(k);
    std::vector<std::string> names;
    for (const char* n : {"i_vpwr_", "i_vpb_", "i_vgnd_", "i_vnb_", "i_vclk_", "i_vd_", "v_out_"}) names.push_back(n + tag);
    const auto m = measure::parse_measures(results.at(k).log, job.name, names, results.at(k).status).values;
    const double v = m.at("v_out_" + tag);
    const bool q = s.at(pins.output);
    if (q ? v < 0.9 * V : v > 0.1 * V)
      throw MeasureError(job.name, 0,
                         "state " + when_text(s) + ": the operating point's output sits at " + fmt(v) +
                             " V, not at its state's rail (the .nodeset did not hold the state)");
    // The total power delivered into the cell (ngspice's i(V) flows into the
    // source's + node, so -V*i is delivered): the supplies, and each input
    // held high.
    double p = -V * m.at("i_vpwr_" + tag) - V * m.at("i_vpb_" + tag);
    if (s.at(pins.clock)) p -= V * m.at("i_vclk_" + tag);
    if (s.at(pins.data)) p -= V * m.at("i_vd_" + tag);
    if (p < 0) throw MeasureError(job.name, 0, "state " + when_text(s) + ": leakage power is negative (" + fmt(p) + " W)");
    out.push_back({when_text(s), p / ctx.units.leakage_power});
  }
  return out;
}

// ----------------------------------------------------------- constraints ---

namespace {

// One constraint table under search.
struct TableKey {
  std::string type;  // setup_rising, hold_rising
  bool d_rises;      // rise_constraint: the data's rising edge is constrained
};

// The output's new value after the clock edge under test.
bool q_new(const TableKey& k) { return k.type == "setup_rising" ? k.d_rises : !k.d_rises; }

struct Refs {
  std::map<double, std::pair<double, double>> at;  // clock slew -> (CLK->Q rising, falling), seconds, at the constraint load
};

struct ProbeCtx {
  const deck::DeckContext& ctx;
  const FlopPins& pins;
  const Times& T;
  double fast, light;
  const ResponseModel& model;
  double pct;
};

double criterion(const ProbeCtx& P, const Refs& refs, double x, bool q_rises) {
  const auto& r = refs.at.at(x);
  return (1 + P.pct / 100) * (q_rises ? r.first : r.second);
}

// The end of a probe: kEndDelays criterion delays and kSettleEdges output
// edges past the later of its last edge and the criterion time.
double probe_end(const ProbeCtx& P, double last_edge_end, double t_crit, double crit) {
  const deck::Response r0 = P.model.at(P.fast, P.light);
  return std::max(last_edge_end, t_crit) + kEndDelays * crit + deck::kSettleEdges * std::max(r0.edge_after_rise, r0.edge_after_fall);
}

double probe_step(double ramp_a, double ramp_b) {
  return std::max(0.05e-12, std::min({ramp_a / deck::kRampStepFraction, ramp_b / deck::kRampStepFraction, kProbeMaxStep}));
}

// What a probe point also needs to be read.
struct ProbeRead {
  bool q_rises;
  double t_a, t_b, expect_ab;  // the two crossings placed, and their intended difference (seconds)
  std::string name_a, name_b;
  double t_edge50 = 0;         // the clock's 50 % crossing of the edge that must capture
  double crit = 0;             // the criterion delay
  double t_marker = 0;         // where the arrival marker's step begins: a later crossing is no arrival
};

// The arrival marker's step, just before the end, toward the new value.
constexpr double kMarkerLead = 10e-12, kMarkerRamp = 5e-12;
Wave arrival_marker(double t_end, bool q_rises, double V) {
  Wave w(0);
  w.ramp(t_end - kMarkerLead, kMarkerRamp, q_rises ? V : -V);
  return w;
}
std::string meas_arrival(const std::string& name, double td, bool q_rises, const Times& T) {
  return "meas tran " + name + " WHEN v(qx)=" + deck::spice_number(T.out_th(q_rises) * T.V) + " TD=" + deck::exact_number(td) +
         (q_rises ? " RISE=1" : " FALL=1") + "\n";
}

FlopPoint constraint_point(const ProbeCtx& P, const Refs& refs, const TableKey& k, double x, double y, double offset,
                           const std::string& tag, ProbeRead* rd) {
  const Times& T = P.T;
  const bool qn = q_new(k), qold = !qn;
  const double crit = criterion(P, refs, x, qn);
  FlopPoint p;
  p.tag = tag;
  p.load_farad = P.light * P.ctx.units.capacitance;
  p.clk = Wave(0);
  p.d = Wave(qold ? T.V : 0);
  const deck::Response r0 = P.model.at(P.fast, P.light);
  const double pre = settle_any(r0, T.ramp(P.fast, true));
  const double e1 = precondition(T, p.clk, P.fast, pre);
  const double rcr = T.ramp(x, true);
  const double rdy = T.ramp(y, k.d_rises);
  const double thd = T.in_th(k.d_rises), thc = T.in_th(true);
  // The data moves no sooner than the data lead after the fast pulse: the
  // flop is quiet when the edges under test come (with the data's edge right
  // after the pulse's fall, the master was still settling, and the
  // constraint surface showed a ridge of 20 ps).
  const double lead = kDataLeadDelays * r0.cross_after_rise;
  const double anchor = e1 + lead;
  double tc50 = 0, td50 = 0;
  if (k.type == "setup_rising") {
    // offset = t(CLK 50 %) - t(D 50 %).
    td50 = std::max(anchor + rdy * thd, anchor + rcr * thc - offset);
    tc50 = td50 + offset;
    p.comment = "setup_rising " + std::string(k.d_rises ? "rise" : "fall") + "_constraint probe: D " + (k.d_rises ? "rises " : "falls ") +
                deck::exact_number(offset) + " s before the clock";
  } else {
    // The data first goes, at the point's data slew, to the level the clock
    // must capture, then the constrained edge: offset = t(D 50 %) - t(CLK
    // 50 %). The first edge's slew is the data's too: its charge on the
    // keepers' stack nodes stays for nanoseconds, and a fast first edge moved
    // hold_rising fall_constraint at CLK 0.01 ns, D 1.5 ns by 1.65 ps.
    p.d.ramp(anchor, T.ramp(y, !k.d_rises), k.d_rises ? 0 : T.V);
    const double ready = p.d.end();
    tc50 = std::max(ready + lead + rcr * thc, ready + lead + rdy * thd - offset);
    td50 = tc50 + offset;
    p.comment = "hold_rising " + std::string(k.d_rises ? "rise" : "fall") + "_constraint probe: D " + (k.d_rises ? "rises " : "falls ") +
                deck::exact_number(offset) + " s after the clock";
  }
  const double d_start = td50 - rdy * thd, c_start = tc50 - rcr * thc;
  p.d.ramp(d_start, rdy, k.d_rises ? T.V : 0);
  p.clk.ramp(c_start, rcr, T.V);
  const double t_crit = tc50 + crit;
  const double t_end = probe_end(P, std::max(p.d.end(), p.clk.end()), t_crit, crit);
  p.max_step = probe_step(rcr, rdy);
  p.stop = t_end + 2 * p.max_step;
  const std::string e = k.d_rises ? "RISE" : "FALL";
  p.aux = arrival_marker(t_end, qn, T.V);
  p.measures = "meas tran t_clk_" + tag + " WHEN v(clk)=" + deck::spice_number(thc * T.V) + " RISE=2\n" + "meas tran t_d_" + tag +
               " WHEN v(d)=" + deck::spice_number(thd * T.V) + " " + e + "=1\n" + meas_arrival("t_q_" + tag, c_start, qn, T) +
               meas_find("v_end_" + tag, t_end);
  rd->t_edge50 = tc50;
  rd->crit = crit;
  rd->t_marker = t_end - kMarkerLead;
  rd->q_rises = qn;
  rd->name_a = "t_clk_" + tag;
  rd->name_b = "t_d_" + tag;
  rd->t_a = tc50;
  rd->t_b = td50;
  rd->expect_ab = tc50 - td50;
  return p;
}

// min_pulse_width: rise (a high pulse) or fall (a low pulse) of `width`
// between 50 % crossings, with a rising edge that must capture a new D: 1
// (the output rises) with `one`, else 0 (it falls).
FlopPoint pulse_point(const ProbeCtx& P, const Refs& refs, bool high, bool one, double x, double width, const std::string& tag,
                      ProbeRead* rd) {
  const Times& T = P.T;
  const double crit = criterion(P, refs, x, one);
  const double d_new = one ? T.V : 0, d_old = one ? 0 : T.V;
  FlopPoint p;
  p.tag = tag;
  p.load_farad = P.light * P.ctx.units.capacitance;
  p.clk = Wave(0);
  p.d = Wave(d_old);
  const deck::Response r0 = P.model.at(P.fast, P.light);
  const double rp = T.ramp(P.fast, true);
  const double pre = settle_any(r0, rp);
  const double lead = kDataLeadDelays * r0.cross_after_rise;
  const double rcr = T.ramp(x, true), rcf = T.ramp(x, false);
  const double thr = T.in_th(true), thf = T.in_th(false);
  double t_a = 0, t_b = 0, t_edge50 = 0;
  std::string meas;
  if (high) {
    const double e1 = precondition(T, p.clk, P.fast, pre);
    p.d.ramp(e1 + rp, T.ramp(P.fast, one), d_new);
    const double c_start = p.d.end() + lead;
    p.clk.ramp(c_start, rcr, T.V);
    t_a = c_start + rcr * thr;
    t_b = t_a + width;
    p.clk.ramp(t_b - rcf * thf, rcf, 0);
    t_edge50 = t_a;
    meas = "meas tran t_w0_" + tag + " WHEN v(clk)=" + deck::spice_number(thr * T.V) + " RISE=2\n" + "meas tran t_w1_" + tag +
           " WHEN v(clk)=" + deck::spice_number(thf * T.V) + " FALL=2\n";
    p.comment = "min_pulse_width rise_constraint probe: a high pulse of " + deck::exact_number(width) + " s capturing D=" + (one ? "1" : "0");
  } else {
    // The clock rises (fast) and stays high; D rises while it is high; the
    // clock falls at the point's slew, and rises again `width` later.
    p.clk.ramp(kStart, rp, T.V);
    const double t0 = kStart + rp + pre;
    p.d.ramp(t0, T.ramp(P.fast, one), d_new);
    const double f_start = p.d.end() + rp;
    p.clk.ramp(f_start, rcf, 0);
    t_a = f_start + rcf * thf;
    t_b = t_a + width;
    p.clk.ramp(t_b - rcr * thr, rcr, T.V);
    t_edge50 = t_b;
    meas = "meas tran t_w0_" + tag + " WHEN v(clk)=" + deck::spice_number(thf * T.V) + " FALL=1\n" + "meas tran t_w1_" + tag +
           " WHEN v(clk)=" + deck::spice_number(thr * T.V) + " RISE=2\n";
    p.comment = "min_pulse_width fall_constraint probe: a low pulse of " + deck::exact_number(width) + " s before an edge capturing D=" + (one ? "1" : "0");
  }
  const double t_crit = t_edge50 + crit;
  const double t_end = probe_end(P, std::max(p.d.end(), p.clk.end()), t_crit, crit);
  p.max_step = probe_step(rcr, rcf);
  p.stop = t_end + 2 * p.max_step;
  p.aux = arrival_marker(t_end, one, T.V);
  p.measures = meas + meas_arrival("t_q_" + tag, t_edge50 - rcr * thr, one, T) + meas_find("v_end_" + tag, t_end);
  rd->t_edge50 = t_edge50;
  rd->crit = crit;
  rd->t_marker = t_end - kMarkerLead;
  rd->q_rises = one;
  rd->name_a = "t_w0_" + tag;
  rd->name_b = "t_w1_" + tag;
  rd->t_a = t_a;
  rd->t_b = t_b;
  rd->expect_ab = t_a - t_b;
  return p;
}

// Reads one probe: its point's part of the deck's log.
ProbeOutcome read_probe_outcome(const ProbeCtx& P, const std::string& part, const std::string& deck, const std::string& tag,
                                const ProbeRead& rd) {
  const double V = P.T.V;
  const run::Job job{deck, "", {}, "", 0};
  const auto m = parse_part(part, job.name, {rd.name_a, rd.name_b, "t_q_" + tag, "v_end_" + tag}, "probe " + tag);
  const double a = m.at(rd.name_a), b = m.at(rd.name_b);
  if (std::fabs(a - rd.t_a) > kPlacementTolerance || std::fabs(b - rd.t_b) > kPlacementTolerance ||
      std::fabs((a - b) - rd.expect_ab) > kPlacementTolerance)
    throw MeasureError(job.name, 0,
                       "probe " + tag + ": the edges crossed at " + deck::exact_number(a) + " and " + deck::exact_number(b) +
                           " s, not where they were placed (" + deck::exact_number(rd.t_a) + ", " + deck::exact_number(rd.t_b) + ")");
  const double tq = m.at("t_q_" + tag), ve = m.at("v_end_" + tag);
  ProbeOutcome o;
  // An arrival at or after the marker's step is no arrival: no margin.
  if (tq < rd.t_marker) o.margin = rd.crit - (tq - rd.t_edge50);
  const bool in_time = o.margin && *o.margin >= 0;
  const bool stays = rd.q_rises ? ve >= 0.9 * V : ve <= 0.1 * V;
  o.pass = in_time && stays;
  return o;
}

std::string ns(double s) { return fmt(s, 6); }

}  // namespace

ConstraintTables characterise_constraints(const deck::DeckContext& ctx, const FlopPins& pins, const kit::DelayGrid& grid,
                                          const std::string& vio_template, const std::string& pulse_template, double pct,
                                          const std::string& where, const RunBatch& run_batch, const ResponseModel& model) {
  const Times T(ctx);
  const double tu = ctx.units.time;
  const ProbeCtx P{ctx, pins, T, grid.index_1.front(), grid.index_2.front(), model, pct};
  ConstraintTables out;
  Refs refs;
  // The reference clock-to-output at each clock slew, at the constraint load.
  auto ensure_refs = [&](const std::vector<double>& xs) {
    std::vector<double> need;
    for (double x : xs)
      if (!refs.at.count(x)) need.push_back(x);
    if (need.empty()) return;
    std::vector<run::Job> jobs;
    std::vector<run::Rebuild> rb;
    std::vector<SweepPoint> sp;
    for (size_t i = 0; i < need.size(); ++i) {
      const std::string tag = "x" + liberty::format_number(need[i], 9);
      const C2qWindows w = sized_windows(T, model, need[i], P.fast, P.light, P.light);
      const FlopPoint pt = c2q_point(T, "r", need[i], P.fast, P.light, w, false);
      jobs.push_back(deck::flop_job(ctx, pins, "flop_reference.sp", "flop_reference", tag, {pt}));
      rb.push_back([ctx, pins, pt, tag](double scale) {
        auto s = pt;
        s.max_step *= scale;
        return deck::flop_job(ctx, pins, "flop_reference.sp", "flop_reference", tag, {s});
      });
      sp.push_back({"r", need[i], P.light, false});
    }
    const auto res = run_batch(jobs, rb);
    for (size_t i = 0; i < need.size(); ++i) {
      const auto parts = parts_of(res[i], jobs[i], 1);
      const C2qValues c = read_c2q(T, parts[0], jobs[i].name, sp[i], false, nullptr);
      refs.at[need[i]] = {c.d_rise, c.d_fall};
    }
  };

  // Runs searches side by side, one probe each a round.
  struct Open {
    ConstraintSearch search;
    std::function<FlopPoint(double offset, const std::string& tag, ProbeRead*)> point;
    std::string kind;
  };
  // Runs one probe a request, kProbesPerDeck to a deck (one ngspice process,
  // one model load, one cache entry), each a transient of its own (a point
  // of the deck); returns each request's outcome.
  using PointFn = std::function<FlopPoint(double offset, const std::string& tag, ProbeRead*)>;
  struct Request {
    const PointFn* point;
    double offset;
    bool pulse;  // templates/flop_pulse_width.sp, else flop_constraint.sp
    std::string kind;
  };
  int batch_no = 0;
  auto probe_batch = [&](const std::vector<Request>& req) {
    std::vector<run::Job> jobs;
    std::vector<run::Rebuild> rb;
    std::vector<ProbeRead> reads(req.size());
    std::vector<std::string> tags(req.size());
    std::vector<std::pair<size_t, size_t>> at(req.size());  // (job, point) of each request
    for (const bool pulse : {false, true}) {
      const std::string tmpl = pulse ? "flop_pulse_width.sp" : "flop_constraint.sp";
      std::vector<size_t> mine;
      for (size_t a = 0; a < req.size(); ++a)
        if (req[a].pulse == pulse) mine.push_back(a);
      for (size_t first = 0; first < mine.size(); first += kProbesPerDeck) {
        std::vector<FlopPoint> pts;
        for (size_t k = first; k < std::min(mine.size(), first + kProbesPerDeck); ++k) {
          const size_t a = mine[k];
          tags[a] = "p" + std::to_string(k - first);
          pts.push_back((*req[a].point)(req[a].offset, tags[a], &reads[a]));
          at[a] = {jobs.size(), k - first};
        }
        const std::string jtag = req[mine[first]].kind + "__b" + std::to_string(batch_no) + "_" + std::to_string(first);
        jobs.push_back(deck::flop_job(ctx, pins, tmpl, "flop_probe", jtag, pts));
        rb.push_back([ctx, pins, pts, jtag, tmpl](double scale) {
          auto scaled = pts;
          for (auto& x : scaled) x.max_step *= scale;
          return deck::flop_job(ctx, pins, tmpl, "flop_probe", jtag, scaled);
        });
      }
    }
    ++batch_no;
    const auto res = run_batch(jobs, rb);
    std::vector<std::vector<std::string>> parts(jobs.size());
    for (size_t j = 0; j < jobs.size(); ++j) {
      size_t n = 0;
      for (const auto& w : at) n += w.first == j ? 1 : 0;
      parts[j] = parts_of(res[j], jobs[j], n);
    }
    std::vector<ProbeOutcome> out;
    for (size_t a = 0; a < req.size(); ++a) {
      const auto [j, k] = at[a];
      out.push_back(read_probe_outcome(P, parts[j][k], jobs[j].name, tags[a], reads[a]));
    }
    return out;
  };
  // Each round asks every open search for one probe.
  auto run_searches = [&](std::vector<Open>& open) {
    while (true) {
      std::vector<size_t> active;
      std::vector<Request> req;
      for (size_t i = 0; i < open.size(); ++i)
        if (!open[i].search.done()) {
          active.push_back(i);
          req.push_back({&open[i].point, open[i].search.next(), open[i].kind.rfind("min_pulse", 0) == 0, open[i].kind});
        }
      if (active.empty()) return;
      const auto outcomes = probe_batch(req);
      for (size_t a = 0; a < active.size(); ++a) {
        try {
          open[active[a]].search.record(outcomes[a]);
        } catch (const SearchError& e) {
          throw SearchError(where + ": " + e.what());
        }
      }
    }
  };

  // --- setup_rising and hold_rising: four tables, refined where they curve.
  const std::vector<TableKey> keys{{"setup_rising", true}, {"setup_rising", false}, {"hold_rising", true}, {"hold_rising", false}};
  struct Table {
    TableKey key;
    std::vector<double> xs, ys;
    std::map<std::pair<double, double>, double> v;  // seconds
    std::set<std::pair<int, double>> checked;       // (axis, interval's lower node) whose midpoint was searched
    int added_x = 0, added_y = 0;
    std::map<std::pair<double, double>, int> probes;  // each node search's probe count
    int mid_checks = 0;                               // the midpoint checks' probes
    struct Added {
      int axis;
      double m, lo, hi;
    };
    std::vector<Added> added;  // each node added, with its interval
  };
  std::vector<Table> tables;
  for (const auto& k : keys) tables.push_back({k, grid.index_1, grid.index_1, {}, {}, 0, 0, {}, 0, {}});
  auto label = [&](const Table& t, double x, double y) {
    return t.key.type + " " + (t.key.d_rises ? "rise" : "fall") + "_constraint [" + pins.clock + " " + ns(x) + ", " + pins.data + " " +
           ns(y) + "]";
  };
  auto make_open = [&](Table& t, double x, double y, double guess, double step) {
    const TableKey k = t.key;
    return Open{ConstraintSearch(where + ": " + label(t, x, y), guess, step, kSearchTolerance),
                [&, k, x, y](double off, const std::string& tag, ProbeRead* rd) { return constraint_point(P, refs, k, x, y, off, tag, rd); },
                k.type + (k.d_rises ? "_rise" : "_fall") + "__x" + liberty::format_number(x, 6) + "_y" + liberty::format_number(y, 6)};
  };
  // Searches every (x, y) of `want` not yet known, each table's, from the
  // guesses given.
  struct Want {
    size_t table;
    double x, y, guess, step;
  };
  auto search_points = [&](const std::vector<Want>& want) {
    std::vector<Open> open;
    std::vector<const Want*> of;
    std::set<double> xs;
    for (const auto& w : want) xs.insert(w.x);
    ensure_refs(std::vector<double>(xs.begin(), xs.end()));
    for (const auto& w : want) {
      if (tables[w.table].v.count({w.x, w.y})) continue;
      bool dup = false;
      for (const Want* o : of) dup = dup || (o->table == w.table && o->x == w.x && o->y == w.y);
      if (dup) continue;
      open.push_back(make_open(tables[w.table], w.x, w.y, w.guess, w.step));
      of.push_back(&w);
    }
    run_searches(open);
    for (size_t i = 0; i < open.size(); ++i) {
      tables[of[i]->table].v[{of[i]->x, of[i]->y}] = open[i].search.value();
      out.probes.push_back({label(tables[of[i]->table], of[i]->x, of[i]->y), open[i].search.probes()});
      tables[of[i]->table].probes[{of[i]->x, of[i]->y}] = open[i].search.probes();
    }
  };
  // A first guess from what is known: bilinear over every node of the
  // table's present axes when all are known (a midpoint's guess is then its
  // interval's line); else the Coons patch of the four edges when they are
  // known (an interior node); else bilinear over the four corners (an edge).
  auto known_all = [](const Table& t) {
    for (double x : t.xs)
      for (double y : t.ys)
        if (!t.v.count({x, y})) return false;
    return true;
  };
  auto known_edges = [](const Table& t) {
    for (double x : t.xs)
      if (!t.v.count({x, t.ys.front()}) || !t.v.count({x, t.ys.back()})) return false;
    for (double y : t.ys)
      if (!t.v.count({t.xs.front(), y}) || !t.v.count({t.xs.back(), y})) return false;
    return true;
  };
  auto line = [](const std::vector<double>& ax, const std::function<double(double)>& f, double u) {
    const size_t k = fit::interval_of(ax, std::clamp(u, ax.front(), ax.back()));
    const double a = (u - ax[k]) / (ax[k + 1] - ax[k]);
    return (1 - a) * f(ax[k]) + a * f(ax[k + 1]);
  };
  auto guess_of = [&](const Table& t, double x, double y) {
    const double x0 = t.xs.front(), x1 = t.xs.back(), y0 = t.ys.front(), y1 = t.ys.back();
    const double a = (x - x0) / (x1 - x0), b = (y - y0) / (y1 - y0);
    const double c00 = t.v.at({x0, y0}), c10 = t.v.at({x1, y0}), c01 = t.v.at({x0, y1}), c11 = t.v.at({x1, y1});
    const double corners = (1 - a) * (1 - b) * c00 + a * (1 - b) * c10 + (1 - a) * b * c01 + a * b * c11;
    if (known_all(t)) {
      fit::Table2 tab;
      tab.index_1 = t.xs;
      tab.index_2 = t.ys;
      for (double xi : t.xs) {
        std::vector<double> row;
        for (double yi : t.ys) row.push_back(t.v.at({xi, yi}));
        tab.values.push_back(row);
      }
      return fit::bilinear(tab, std::clamp(x, x0, x1), std::clamp(y, y0, y1));
    }
    if (known_edges(t)) {
      const double left = line(t.ys, [&](double yy) { return t.v.at({x0, yy}); }, y);
      const double right = line(t.ys, [&](double yy) { return t.v.at({x1, yy}); }, y);
      const double bottom = line(t.xs, [&](double xx) { return t.v.at({xx, y0}); }, x);
      const double top = line(t.xs, [&](double xx) { return t.v.at({xx, y1}); }, x);
      return (1 - a) * left + a * right + (1 - b) * bottom + b * top - corners;
    }
    return corners;
  };
  // Bracketing steps: from 0 at the corners; from the corners' plane on the
  // edges; from a guess of known neighbours inside.
  constexpr double kCoarseStep = 50e-12, kEdgeStep = 10e-12, kFineStep = 3e-12;
  // Round A: each table's four corners, from 0 with the coarse step.
  {
    std::vector<Want> want;
    for (size_t i = 0; i < tables.size(); ++i)
      for (double x : {tables[i].xs.front(), tables[i].xs.back()})
        for (double y : {tables[i].ys.front(), tables[i].ys.back()}) want.push_back({i, x, y, 0.0, kCoarseStep});
    search_points(want);
  }
  // Then the nodes, and the refinement, until no node is added.
  // Fills every node of the present axes: the edges first (guessed from the
  // corners), then the inside (guessed from the edges).
  auto fill_nodes = [&] {
    for (int wave = 0; wave < 2; ++wave) {
      std::vector<Want> want;
      for (size_t i = 0; i < tables.size(); ++i) {
        const Table& t = tables[i];
        const bool edges_known = known_edges(t);
        for (double x : t.xs)
          for (double y : t.ys) {
            if (t.v.count({x, y})) continue;
            const bool edge = x == t.xs.front() || x == t.xs.back() || y == t.ys.front() || y == t.ys.back();
            if (wave == 0 && !edge && !edges_known) continue;
            want.push_back({i, x, y, guess_of(t, x, y), edges_known || !edge ? kFineStep : kEdgeStep});
          }
      }
      search_points(want);
    }
  };
  for (int pass = 0; pass < 2 * kMaxAddedNodes + 2; ++pass) {
    fill_nodes();
    // The midpoint of every interval not yet checked, at the other axis's
    // first and last node, is checked by two probes, at its interval's line
    // plus and minus kRefineShareOfBound of the unseen-point bound: the
    // midpoint misses its line by more than that when the probe above it
    // fails or the one below passes (a larger offset passes, as in a
    // search). A midpoint that misses becomes a node, found by a search
    // with the other nodes of its row (fill_nodes).
    struct Mid {
      size_t table;
      int axis;
      double lower, m, x, y, line;
    };
    std::vector<Mid> mids;
    std::vector<PointFn> fns;
    for (size_t i = 0; i < tables.size(); ++i) {
      Table& t = tables[i];
      for (int axis = 0; axis < 2; ++axis) {
        const auto& ax = axis == 0 ? t.xs : t.ys;
        const auto& other = axis == 0 ? t.ys : t.xs;
        for (size_t k = 0; k + 1 < ax.size(); ++k) {
          if (t.checked.count({axis, ax[k]})) continue;
          const double m = 0.5 * (ax[k] + ax[k + 1]);
          for (double o : {other.front(), other.back()}) {
            const double x = axis == 0 ? m : o, y = axis == 0 ? o : m;
            auto val = [&](double a) { return axis == 0 ? t.v.at({a, o}) : t.v.at({o, a}); };
            mids.push_back({i, axis, ax[k], m, x, y, 0.5 * (val(ax[k]) + val(ax[k + 1]))});
          }
        }
      }
    }
    if (mids.empty()) break;
    {
      std::set<double> xs;
      for (const auto& md : mids) xs.insert(md.x);
      ensure_refs(std::vector<double>(xs.begin(), xs.end()));
    }
    fns.reserve(mids.size());
    std::vector<Request> req;
    const double share = kRefineShareOfBound * kConstraintUnseenBound;
    for (const auto& md : mids) {
      const TableKey k = tables[md.table].key;
      const double x = md.x, y = md.y;
      fns.push_back([&, k, x, y](double off, const std::string& tag, ProbeRead* rd) { return constraint_point(P, refs, k, x, y, off, tag, rd); });
    }
    for (size_t n = 0; n < mids.size(); ++n) {
      const std::string kind = tables[mids[n].table].key.type + "_mid";
      req.push_back({&fns[n], mids[n].line + share, false, kind});
      req.push_back({&fns[n], mids[n].line - share, false, kind});
    }
    const auto outcomes = probe_batch(req);
    bool added = false;
    std::map<std::tuple<size_t, int, double>, bool> miss;  // (table, axis, lower node) -> a midpoint of it misses
    for (size_t n = 0; n < mids.size(); ++n) {
      const bool m = !outcomes[2 * n].pass || outcomes[2 * n + 1].pass;
      auto& slot = miss[{mids[n].table, mids[n].axis, mids[n].lower}];
      slot = slot || m;
      tables[mids[n].table].mid_checks += 2;
    }
    for (size_t i = 0; i < tables.size(); ++i) {
      Table& t = tables[i];
      for (int axis = 0; axis < 2; ++axis) {
        auto& ax = axis == 0 ? t.xs : t.ys;
        std::vector<double> add;
        for (size_t k = 0; k + 1 < ax.size(); ++k) {
          if (t.checked.count({axis, ax[k]})) continue;
          t.checked.insert({axis, ax[k]});
          const auto it = miss.find({i, axis, ax[k]});
          if (it == miss.end() || !it->second) continue;
          int& count = axis == 0 ? t.added_x : t.added_y;
          const double m = 0.5 * (ax[k] + ax[k + 1]);
          if (count < kMaxAddedNodes) {
            add.push_back(m);
            ++count;
            t.added.push_back({axis, m, ax[k], ax[k + 1]});
          } else {
            out.refinements.push_back(t.key.type + " " + (t.key.d_rises ? "rise" : "fall") + "_constraint: " +
                                      (axis == 0 ? pins.clock : pins.data) + " midpoint " + ns(m) + " misses its line by more than " +
                                      fmt(share * 1e12, 3) + " ps, but the axis has its " + std::to_string(kMaxAddedNodes) +
                                      " added nodes: not added");
          }
        }
        // Both halves of a split interval are checked again (within the count).
        for (double m : add) {
          auto it = std::lower_bound(ax.begin(), ax.end(), m);
          t.checked.erase({axis, *(it - 1)});
          ax.insert(it, m);
        }
        added = added || !add.empty();
      }
    }
    // Every interval is checked now; none added: the node set is final.
    if (!added) break;
  }
  // Every node must be known (the last pass may have added nodes whose rows
  // were not searched yet).
  fill_nodes();
  // Each table's probe counts at its nodes (rows: the clock's slews, columns
  // the data's), and the midpoint searches' apart.
  for (const auto& t : tables) {
    std::string head = t.key.type + " " + (t.key.d_rises ? "rise" : "fall") + "_constraint: probes a node (rows " + pins.clock +
                       " " + ns(t.xs.front()) + " to " + ns(t.xs.back()) + ", columns " + pins.data + " " + ns(t.ys.front()) + " to " +
                       ns(t.ys.back()) + ")";
    out.probe_tables.push_back(head);
    for (double x : t.xs) {
      std::string row = "  ";
      for (double y : t.ys) row += (row.size() > 2 ? " " : "") + std::to_string(t.probes.at({x, y}));
      out.probe_tables.push_back(row);
    }
    out.probe_tables.push_back("  and " + std::to_string(t.mid_checks) + " probes checking midpoints (two a midpoint)");
    // Each node added, with how far its value lies off its interval's line
    // at the other axis's first and last node.
    for (const auto& a : t.added) {
      double worst = 0;
      const auto& other = a.axis == 0 ? t.ys : t.xs;
      for (double o : {other.front(), other.back()}) {
        auto val = [&](double u) { return a.axis == 0 ? t.v.at({u, o}) : t.v.at({o, u}); };
        worst = std::max(worst, std::fabs(val(a.m) - 0.5 * (val(a.lo) + val(a.hi))));
      }
      out.refinements.push_back(t.key.type + " " + (t.key.d_rises ? "rise" : "fall") + "_constraint: " +
                                (a.axis == 0 ? pins.clock : pins.data) + " node " + ns(a.m) + " added (its value off its interval's line by " +
                                fmt(worst * 1e12, 4) + " ps)");
    }
  }
  for (const std::string type : {"setup_rising", "hold_rising"}) {
    liberty::ConstraintData g;
    g.related_pin = pins.clock;
    g.timing_type = type;
    g.template_name = vio_template;
    g.violation_delay_degrade_pct = pct;
    for (const auto& t : tables) {
      if (t.key.type != type) continue;
      fit::Table2 tab;
      tab.index_1 = t.xs;
      tab.index_2 = t.ys;
      for (double x : t.xs) {
        std::vector<double> row;
        for (double y : t.ys) row.push_back(t.v.at({x, y}) / tu);
        tab.values.push_back(row);
      }
      (t.key.d_rises ? g.rise_constraint : g.fall_constraint) = tab;
    }
    out.groups.push_back(g);
  }

  // --- min_pulse_width on the delay grid's slew axis: for each pulse, the
  // greater of the searches whose edge captures a 1 and a 0 (a pulse must
  // serve both), each search from the clock's full-swing ramp (a narrower
  // pulse never reaches the rail).
  {
    ensure_refs(grid.index_1);
    std::vector<Open> open;
    struct Of {
      bool high, one;
      double x;
    };
    std::vector<Of> of;
    for (bool high : {true, false})
      for (bool one : {true, false})
        for (double x : grid.index_1) {
          const double rcr = T.ramp(x, true), rcf = T.ramp(x, false);
          const double floor =
              high ? rcr * (1 - T.th.input_rise) + rcf * T.th.input_fall : rcf * (1 - T.th.input_fall) + rcr * T.th.input_rise;
          const std::string lab = std::string("min_pulse_width ") + (high ? "rise" : "fall") + "_constraint [" + pins.clock + " " + ns(x) +
                                  ", capturing " + (one ? "1" : "0") + "]";
          open.push_back(Open{ConstraintSearch(where + ": " + lab, floor, kCoarseStep, kSearchTolerance, floor),
                              [&, high, one, x](double w, const std::string& tag, ProbeRead* rd) {
                                return pulse_point(P, refs, high, one, x, w, tag, rd);
                              },
                              std::string("min_pulse_") + (high ? "high" : "low") + (one ? "_1" : "_0") + "__x" + liberty::format_number(x, 6)});
          of.push_back({high, one, x});
        }
    run_searches(open);
    liberty::PulseWidthData pw;
    pw.related_pin = pins.clock;
    pw.related_output_pin = pins.output;
    pw.template_name = pulse_template;
    pw.violation_delay_degrade_pct = pct;
    pw.index_1 = grid.index_1;
    pw.rise_constraint.assign(grid.index_1.size(), -1e300);
    pw.fall_constraint.assign(grid.index_1.size(), -1e300);
    for (size_t i = 0; i < open.size(); ++i) {
      const size_t k = static_cast<size_t>(std::find(grid.index_1.begin(), grid.index_1.end(), of[i].x) - grid.index_1.begin());
      double& slot = (of[i].high ? pw.rise_constraint : pw.fall_constraint)[k];
      slot = std::max(slot, open[i].search.value() / tu);
      out.probes.push_back({open[i].search.name().substr(where.size() + 2), open[i].search.probes()});
    }
    for (bool high : {true, false})
      for (bool one : {true, false}) {
        std::string row = std::string("min_pulse_width ") + (high ? "rise" : "fall") + "_constraint, capturing " + (one ? "1" : "0") +
                          ": probes at " + pins.clock + " " + ns(grid.index_1.front()) + " to " + ns(grid.index_1.back()) + ":";
        for (size_t i = 0; i < open.size(); ++i)
          if (of[i].high == high && of[i].one == one) row += " " + std::to_string(open[i].search.probes());
        out.probe_tables.push_back(row);
      }
    out.pulse = pw;
  }
  return out;
}

}  // namespace tockchar::arcs
