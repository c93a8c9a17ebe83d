#include "arcs/combinational_delay.h"

#include <cmath>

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
    p.jobs.push_back(deck::delay_sweep_job(ctx, arc.pins, slews[i], lp, "probe", "s" + std::to_string(i)));
    p.points.push_back(sp);
  }
  return p;
}

ResponseModel read_probe(const deck::DeckContext& ctx, const DelayPlan& plan, const std::vector<run::JobResult>& results) {
  const auto values = read_points(ctx, plan, results);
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
  }
  return m;
}

DelayPlan plan_sweep(const deck::DeckContext& ctx, const Arc& arc, const std::vector<double>& slews,
                     const std::vector<double>& loads, const ResponseModel& expected, int points_per_deck) {
  DelayPlan p;
  p.arc = arc;
  const size_t per = points_per_deck > 0 ? static_cast<size_t>(points_per_deck) : loads.size();
  for (size_t i = 0; i < slews.size(); ++i) {
    for (size_t j0 = 0; j0 < loads.size(); j0 += per) {
      std::vector<deck::LoadPoint> lp;
      std::vector<SweepPoint> sp;
      for (size_t j = j0; j < std::min(loads.size(), j0 + per); ++j) {
        const std::string tag = "l" + std::to_string(j);
        lp.push_back({tag, loads[j], deck::sized_timing(ctx.thresholds, slews[i] * ctx.units.time, expected.at(slews[i], loads[j]))});
        sp.push_back({tag, slews[i], loads[j]});
      }
      const std::string tag = "s" + std::to_string(i) + (per < loads.size() ? "_l" + std::to_string(j0) : "");
      p.jobs.push_back(deck::delay_sweep_job(ctx, arc.pins, slews[i], lp, "delay", tag));
      p.points.push_back(sp);
    }
  }
  return p;
}

std::vector<std::pair<SweepPoint, PointValues>> read_points(const deck::DeckContext& ctx, const DelayPlan& plan,
                                                            const std::vector<run::JobResult>& results) {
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
      const auto names = deck::delay_measure_names(pt.tag);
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
      out.push_back({pt, PointValues{m.values.at(names[0]) / t, m.values.at(names[1]) / t / der, m.values.at(names[2]) / t,
                                     m.values.at(names[3]) / t / der}});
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
