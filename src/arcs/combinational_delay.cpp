#include "arcs/combinational_delay.h"

#include <algorithm>
#include <cmath>
#include <tuple>

#include "measure/measure_parser.h"

namespace tockchar::arcs {
namespace {

std::string point_text(const SweepPoint& p) {
  return "point " + p.tag + " (input_net_transition " + liberty::format_number(p.slew, 6) +
         ", total_output_net_capacitance " + liberty::format_number(p.load, 6) + ")";
}

// The output's full-swing edge time from a measured slew (seconds, between
// the slew thresholds of the output's edge).
double full_edge(const kit::Thresholds& th, double slew_s, bool out_rises) {
  const double span = out_rises ? th.slew_upper_rise - th.slew_lower_rise : th.slew_upper_fall - th.slew_lower_fall;
  return slew_s / span;
}

}  // namespace

deck::Response ResponseModel::at(double slew, double load) const {
  const double tx = (slew - slew_lo) / (slew_hi - slew_lo);
  const double ty = (load - load_lo) / (load_hi - load_lo);
  auto mix = [&](double deck::Response::*f) {
    return (1 - tx) * (1 - ty) * at_corner[0][0].*f + tx * (1 - ty) * at_corner[1][0].*f +
           (1 - tx) * ty * at_corner[0][1].*f + tx * ty * at_corner[1][1].*f;
  };
  deck::Response r;
  r.cross_after_rise = mix(&deck::Response::cross_after_rise);
  r.edge_after_rise = mix(&deck::Response::edge_after_rise);
  r.cross_after_fall = mix(&deck::Response::cross_after_fall);
  r.edge_after_fall = mix(&deck::Response::edge_after_fall);
  // The energy's extra settling time is a step among the probe's offsets,
  // not a smooth function of the point: the greatest of the four corners',
  // so no point between them gets a window shorter than a corner needed.
  for (int i = 0; i < 2; ++i)
    for (int j = 0; j < 2; ++j) {
      r.energy_extra_after_rise = std::max(r.energy_extra_after_rise, at_corner[i][j].energy_extra_after_rise);
      r.energy_extra_after_fall = std::max(r.energy_extra_after_fall, at_corner[i][j].energy_extra_after_fall);
    }
  return r;
}

DelayPlan plan_probe(const deck::DeckContext& ctx, const Arc& arc, const kit::DelayGrid& grid) {
  DelayPlan p;
  p.arc = arc;
  const double loads[2] = {grid.index_2.front(), grid.index_2.back()};
  const double slews[2] = {grid.index_1.front(), grid.index_1.back()};
  for (int i = 0; i < 2; ++i) {
    const deck::PointTiming t = deck::generous_timing(ctx.thresholds, slews[i] * ctx.units.time);
    std::vector<deck::LoadPoint> lp;
    std::vector<SweepPoint> sp;
    for (int j = 0; j < 2; ++j) {
      const std::string tag = "l" + std::to_string(j);
      lp.push_back({tag, loads[j], t});
      sp.push_back({tag, slews[i], loads[j]});
    }
    const std::string tag = "s" + std::to_string(i);
    const double slew = slews[i];
    p.jobs.push_back(deck::delay_sweep_job(ctx, arc.pins, slew, lp, "probe", tag));
    p.rebuild.push_back([ctx, pins = arc.pins, slew, lp, tag](double scale) {
      auto scaled = lp;
      for (auto& x : scaled) x.timing.max_step *= scale;
      return deck::delay_sweep_job(ctx, pins, slew, scaled, "probe", tag);
    });
    p.points.push_back(sp);
  }
  return p;
}

ResponseModel read_probe(const deck::DeckContext& ctx, const DelayPlan& plan, const std::vector<run::JobResult>& results,
                         const fit::FitSpec& energy_bound) {
  const auto values = read_points(ctx, plan, results, energy_bound);
  // The energy read at each offset from the ramps' starts, point by point in
  // the order of `values`.
  std::vector<std::map<std::string, double>> offsets;
  for (size_t k = 0; k < plan.jobs.size(); ++k) {
    const auto parts = measure::split_transients(results[k].log, plan.jobs[k].name, plan.points[k].size());
    for (size_t j = 0; j < plan.points[k].size(); ++j)
      offsets.push_back(
          measure::parse_measures(parts[j], plan.jobs[k].name, deck::energy_probe_measure_names(plan.points[k][j].tag), 0).values);
  }
  if (values.size() != 4) throw measure::MeasureError(plan.jobs.front().name, 0, "the probe needs four points");
  ResponseModel m;
  m.slew_lo = values[0].first.slew;
  m.slew_hi = values[2].first.slew;
  m.load_lo = values[0].first.load;
  m.load_hi = values[1].first.load;
  const auto& th = ctx.thresholds;
  const double t = ctx.units.time, der = th.slew_derate;
  const bool out_rises_after_rise = !plan.arc.pins.negative;
  for (size_t k = 0; k < 4; ++k) {
    const auto& [pt, v] = values[k];
    const double slew_s = pt.slew * t;
    deck::Response& r = m.at_corner[k / 2][k % 2];
    r.cross_after_rise = deck::ramp_time(th, slew_s, true) * th.input_rise + v.delay_in_rise * t;
    r.edge_after_rise = full_edge(th, v.slew_in_rise * t * der, out_rises_after_rise);
    r.cross_after_fall = deck::ramp_time(th, slew_s, false) * th.input_fall + v.delay_in_fall * t;
    r.edge_after_fall = full_edge(th, v.slew_in_fall * t * der, !out_rises_after_rise);
    // The energy's settling time: the first offset after which the window's
    // energy moves by no more than kEnergySettleShareOfBound of its bound
    // (the whole window when none); its extra over the window the output's
    // edge sizes at this corner.
    const auto names = deck::energy_probe_measure_names(pt.tag);
    const double vdd = ctx.corner.voltage, eu = ctx.units.energy();
    auto settle = [&](double e_end, size_t first_name, double window) {
      const double limit = deck::kEnergySettleShareOfBound * fit::fit_bound(energy_bound, e_end);
      for (size_t o = 0; o < deck::energy_probe_offsets().size(); ++o) {
        bool settled = true;  // from this offset on, every reading within the limit of the end
        for (size_t q = o; q < deck::energy_probe_offsets().size(); ++q) {
          const double e = -vdd * (offsets[k].at(names[4 * q + first_name]) + offsets[k].at(names[4 * q + first_name + 1])) / eu;
          settled = settled && std::fabs(e_end - e) <= limit;
        }
        if (settled) return deck::energy_probe_offsets()[o];
      }
      return window;
    };
    const deck::PointTiming gt = deck::generous_timing(th, slew_s);
    const double ramp_r = deck::ramp_time(th, slew_s, true), ramp_f = deck::ramp_time(th, slew_s, false);
    const double settle_r = settle(v.energy_in_rise, 0, gt.ramp_rise + gt.settle_after_rise);
    const double settle_f = settle(v.energy_in_fall, 2, gt.ramp_fall + gt.settle_after_fall);
    r.energy_extra_after_rise = std::max(0.0, settle_r - ramp_r - deck::edge_settle(r.cross_after_rise, ramp_r, r.edge_after_rise));
    r.energy_extra_after_fall = std::max(0.0, settle_f - ramp_f - deck::edge_settle(r.cross_after_fall, ramp_f, r.edge_after_fall));
  }
  return m;
}

DelayPlan plan_sweep(const deck::DeckContext& ctx, const Arc& arc, const std::vector<double>& slews,
                     const std::vector<double>& loads, const ResponseModel& expected, int points_per_deck, int energy_every) {
  const size_t every = static_cast<size_t>(std::max(1, energy_every));
  DelayPlan p;
  p.arc = arc;
  const size_t per = points_per_deck > 0 ? static_cast<size_t>(points_per_deck) : loads.size();
  for (size_t i = 0; i < slews.size(); ++i) {
    for (size_t j0 = 0; j0 < loads.size(); j0 += per) {
      std::vector<deck::LoadPoint> lp;
      std::vector<SweepPoint> sp;
      for (size_t j = j0; j < std::min(loads.size(), j0 + per); ++j) {
        const std::string tag = "l" + std::to_string(j);
        const bool energy = i % every == 0 && j % every == 0;
        deck::Response r = expected.at(slews[i], loads[j]);
        if (!energy) r.energy_extra_after_rise = r.energy_extra_after_fall = 0;
        lp.push_back({tag, loads[j], deck::sized_timing(ctx.thresholds, slews[i] * ctx.units.time, r), energy});
        sp.push_back({tag, slews[i], loads[j], energy});
      }
      const std::string tag = "s" + std::to_string(i) + (per < loads.size() ? "_l" + std::to_string(j0) : "");
      const double slew = slews[i];
      p.jobs.push_back(deck::delay_sweep_job(ctx, arc.pins, slew, lp, "delay", tag));
      p.rebuild.push_back([ctx, pins = arc.pins, slew, lp, tag](double scale) {
        auto scaled = lp;
        for (auto& x : scaled) x.timing.max_step *= scale;
        return deck::delay_sweep_job(ctx, pins, slew, scaled, "delay", tag);
      });
      p.points.push_back(sp);
    }
  }
  return p;
}

std::pair<double, double> window_energies(const deck::DeckContext& ctx, const std::map<std::string, double>& values,
                                          const std::string& tag, const fit::FitSpec& bound, const std::string& deck,
                                          const std::string& what) {
  const auto n = deck::energy_measure_names(tag);
  const double vdd = ctx.corner.voltage, unit = ctx.units.energy();
  auto energy = [&](size_t a, size_t b) { return -vdd * (values.at(n[a]) + values.at(n[b])) / unit; };
  const double e_rise = energy(0, 1), e_fall = energy(2, 3);
  const double tail_rise = energy(4, 5), tail_fall = energy(6, 7);
  auto check = [&](double e, double tail, const char* edge) {
    const double limit = kTailShareOfBound * fit::fit_bound(bound, e);
    if (!(std::fabs(tail) <= limit))
      throw measure::MeasureError(deck, 0,
                                  what + ": the last sixth of the input's " + edge + " window holds " +
                                      liberty::format_number(tail, 6) + " of its energy " + liberty::format_number(e, 6) +
                                      " (limit " + liberty::format_number(limit, 6) + "): the window did not hold the whole edge");
  };
  check(e_rise, tail_rise, "rising");
  check(e_fall, tail_fall, "falling");
  return {e_rise, e_fall};
}

std::vector<std::pair<SweepPoint, PointValues>> read_points(const deck::DeckContext& ctx, const DelayPlan& plan,
                                                            const std::vector<run::JobResult>& results,
                                                            const fit::FitSpec& energy_bound) {
  const double vdd = ctx.corner.voltage, t = ctx.units.time, der = ctx.thresholds.slew_derate;
  // After the input's rise the output sits at the rail the arc drives it to.
  const double rail_after_rise = plan.arc.pins.negative ? 0.0 : vdd;
  const double rail_after_fall = vdd - rail_after_rise;
  std::vector<std::pair<SweepPoint, PointValues>> out;
  for (size_t k = 0; k < plan.jobs.size(); ++k) {
    const std::string& deck_name = plan.jobs[k].name;
    if (results[k].status != 0) measure::parse_measures(results[k].log, deck_name, {}, results[k].status);
    const auto parts = measure::split_transients(results[k].log, deck_name, plan.points[k].size());
    for (size_t j = 0; j < plan.points[k].size(); ++j) {
      const SweepPoint& pt = plan.points[k][j];
      auto names = deck::delay_measure_names(pt.tag);
      if (pt.energy)
        for (const auto& e : deck::energy_measure_names(pt.tag)) names.push_back(e);
      measure::Measurements m;
      try {
        m = measure::parse_measures(parts[j], deck_name, names, 0);
      } catch (const measure::MeasureError& e) {
        throw measure::MeasureError(deck_name, 0, point_text(pt) + ": " + e.what());
      }
      const double before_fall = m.values.at(names[4]), at_end = m.values.at(names[5]);
      if (std::fabs(before_fall - rail_after_rise) > 0.01 * vdd || std::fabs(at_end - rail_after_fall) > 0.01 * vdd)
        throw measure::MeasureError(deck_name, 0,
                                    point_text(pt) + ": the output has not reached its rail at the end of a settle window (" +
                                        std::to_string(before_fall) + " V before the falling input, " + std::to_string(at_end) +
                                        " V at the stop)");
      double e_rise = std::nan(""), e_fall = std::nan("");
      if (pt.energy) std::tie(e_rise, e_fall) = window_energies(ctx, m.values, pt.tag, energy_bound, deck_name, point_text(pt));
      out.push_back({pt, PointValues{m.values.at(names[0]) / t, m.values.at(names[1]) / t / der, m.values.at(names[2]) / t,
                                     m.values.at(names[3]) / t / der, e_rise, e_fall}});
    }
  }
  return out;
}

ArcFit fit_arc(const Arc& arc, const kit::DelayGrid& grid, const std::vector<std::pair<SweepPoint, PointValues>>& points,
               const std::function<fit::FitSpec(const std::string&)>& spec_of) {
  std::vector<fit::Sample> d_rise_in, s_rise_in, d_fall_in, s_fall_in;
  for (const auto& [p, v] : points) {
    d_rise_in.push_back({p.slew, p.load, v.delay_in_rise});
    s_rise_in.push_back({p.slew, p.load, v.slew_in_rise});
    d_fall_in.push_back({p.slew, p.load, v.delay_in_fall});
    s_fall_in.push_back({p.slew, p.load, v.slew_in_fall});
  }
  // negative_unate: the input's rise drives the output's fall.
  const bool neg = arc.pins.negative;
  ArcFit f;
  f.data.related_pin = arc.pins.input;
  f.data.timing_sense = arc.timing_sense;
  f.data.template_name = grid.template_name;
  auto one = [&](const std::string& table, const std::vector<fit::Sample>& s) {
    auto tf = fit::fit_table_minimax(grid.index_1, grid.index_2, s, spec_of(table));
    f.fits.push_back({table, tf});
    return tf.table;
  };
  f.data.cell_rise = one("cell_rise", neg ? d_fall_in : d_rise_in);
  f.data.rise_transition = one("rise_transition", neg ? s_fall_in : s_rise_in);
  f.data.cell_fall = one("cell_fall", neg ? d_rise_in : d_fall_in);
  f.data.fall_transition = one("fall_transition", neg ? s_rise_in : s_fall_in);
  return f;
}

}  // namespace tockchar::arcs
