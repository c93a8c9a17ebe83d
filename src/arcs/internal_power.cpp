#include "arcs/internal_power.h"

#include <cmath>
#include <map>

#include "measure/measure_parser.h"

namespace tockchar::arcs {
namespace {

// Index of `x` on `axis`, matched to 1e-4 relative: the twin's power indexes
// and its delay indexes are the same numbers written to 6 to 8 digits.
std::optional<size_t> index_near(const std::vector<double>& axis, double x) {
  for (size_t k = 0; k < axis.size(); ++k)
    if (std::fabs(axis[k] - x) <= 1e-4 * std::max(std::fabs(x), std::fabs(axis[k]))) return k;
  return std::nullopt;
}

}  // namespace

double PinEnergies::mean_rise(size_t k) const {
  double s = 0;
  for (const auto& r : rise) s += r.at(k);
  return rise.empty() ? 0.0 : s / static_cast<double>(rise.size());
}

double PinEnergies::mean_fall(size_t k) const {
  double s = 0;
  for (const auto& f : fall) s += f.at(k);
  return fall.empty() ? 0.0 : s / static_cast<double>(fall.size());
}

PinEnergyPlan plan_pin_energy(const deck::DeckContext& ctx, const std::string& input, const std::string& output,
                              const std::vector<State>& holding, const std::vector<double>& slews, double load) {
  PinEnergyPlan p;
  p.input = input;
  p.output = output;
  p.states = holding;
  p.slews = slews;
  p.load = load;
  std::vector<deck::SlewPoint> points;
  for (size_t k = 0; k < slews.size(); ++k)
    points.push_back({"s" + std::to_string(k), slews[k], deck::pin_energy_timing(ctx.thresholds, slews[k] * ctx.units.time)});
  for (size_t h = 0; h < holding.size(); ++h) {
    const deck::ArcPins toggle{input, output, holding[h], false};
    const std::string tag = "h" + std::to_string(h);
    p.jobs.push_back(deck::pin_energy_job(ctx, toggle, points, load, tag));
    p.rebuild.push_back([ctx, toggle, points, load, tag](double scale) {
      auto scaled = points;
      for (auto& x : scaled) x.timing.max_step *= scale;
      return deck::pin_energy_job(ctx, toggle, scaled, load, tag);
    });
  }
  return p;
}

PinEnergies read_pin_energy(const deck::DeckContext& ctx, const PinEnergyPlan& plan, const std::vector<run::JobResult>& results,
                            const fit::FitSpec& energy_bound) {
  PinEnergies out;
  out.slews = plan.slews;
  const double vdd = ctx.corner.voltage;
  for (size_t h = 0; h < plan.jobs.size(); ++h) {
    const std::string& deck_name = plan.jobs[h].name;
    if (results[h].status != 0) measure::parse_measures(results[h].log, deck_name, {}, results[h].status);
    const auto parts = measure::split_transients(results[h].log, deck_name, plan.slews.size());
    std::vector<double> rise, fall;
    for (size_t k = 0; k < plan.slews.size(); ++k) {
      const std::string tag = "s" + std::to_string(k);
      const std::string what = "input " + plan.input + " under " + when_text(plan.states[h]) + ", input_net_transition " +
                               liberty::format_number(plan.slews[k], 6);
      auto names = deck::energy_measure_names(tag);
      const auto held = deck::held_output_measure_names(tag);
      names.insert(names.end(), held.begin(), held.end());
      measure::Measurements m;
      try {
        m = measure::parse_measures(parts[k], deck_name, names, 0);
      } catch (const measure::MeasureError& e) {
        throw measure::MeasureError(deck_name, 0, what + ": " + e.what());
      }
      // Held: the output never reaches its threshold (coupling from the input
      // may push it past its rail for a moment).
      const double lo = m.values.at(held[0]), hi = m.values.at(held[1]);
      const bool high = hi > vdd / 2;
      const double threshold = (high ? ctx.thresholds.output_fall : ctx.thresholds.output_rise) * vdd;
      if (high ? !(lo > threshold) : !(hi < threshold))
        throw measure::MeasureError(deck_name, 0,
                                    what + ": the output is not held (it spans " + liberty::format_number(lo, 4) + " V to " +
                                        liberty::format_number(hi, 4) + " V, across its threshold " +
                                        liberty::format_number(threshold, 4) + " V)");
      const auto [e_rise, e_fall] = window_energies(ctx, m.values, tag, energy_bound, deck_name, what);
      rise.push_back(e_rise);
      fall.push_back(e_fall);
    }
    out.rise.push_back(rise);
    out.fall.push_back(fall);
  }
  return out;
}

InternalPowerFit fit_internal_power(const deck::DeckContext& ctx, const std::vector<const Arc*>& arcs,
                                    const std::vector<const std::vector<std::pair<SweepPoint, PointValues>>*>& points,
                                    const PinEnergies* pin, const kit::DelayGrid& grid, const fit::FitSpec& spec) {
  if (arcs.empty() || arcs.size() != points.size()) throw fit::FitError("fit_internal_power: one point set an arc is needed");
  const double v = ctx.corner.voltage;
  // 1/2 C V^2 in library energy units for a load in library capacitance units.
  const double half_cv2 = 0.5 * v * v * ctx.units.capacitance / ctx.units.energy();
  struct Sum {
    double rise = 0, fall = 0;
    int n = 0;
  };
  std::map<std::pair<double, double>, Sum> at;
  for (size_t a = 0; a < arcs.size(); ++a) {
    const bool neg = arcs[a]->pins.negative;
    for (const auto& [pt, val] : *points[a]) {
      if (!pt.energy) continue;
      double pin_rise = 0, pin_fall = 0;  // E_pin of the input's rising and falling edge
      if (pin) {
        const auto k = index_near(pin->slews, pt.slew);
        if (!k)
          throw fit::FitError("fit_internal_power: no pin energy at input_net_transition " + liberty::format_number(pt.slew, 6));
        pin_rise = pin->mean_rise(*k);
        pin_fall = pin->mean_fall(*k);
      }
      // The input edge that raises the output: its rise for positive_unate.
      const double e_out_rise = neg ? val.energy_in_fall - pin_fall : val.energy_in_rise - pin_rise;
      const double e_out_fall = neg ? val.energy_in_rise - pin_rise : val.energy_in_fall - pin_fall;
      Sum& s = at[{pt.slew, pt.load}];
      s.rise += e_out_rise - half_cv2 * pt.load;
      s.fall += e_out_fall - half_cv2 * pt.load;
      ++s.n;
    }
  }
  std::vector<fit::Sample> rise, fall;
  for (const auto& [xy, s] : at) {
    if (s.n != static_cast<int>(arcs.size()))
      throw fit::FitError("fit_internal_power: the arcs of " + arcs.front()->pins.input + " were not run at the same points");
    rise.push_back({xy.first, xy.second, s.rise / s.n});
    fall.push_back({xy.first, xy.second, s.fall / s.n});
  }
  InternalPowerFit f;
  f.data.related_pin = arcs.front()->pins.input;
  f.data.template_name = grid.template_name;
  auto r = fit::fit_table_minimax(grid.index_1, grid.index_2, rise, spec);
  auto fl = fit::fit_table_minimax(grid.index_1, grid.index_2, fall, spec);
  f.data.rise_power = r.table;
  f.data.fall_power = fl.table;
  f.fits = {{"rise_power", r}, {"fall_power", fl}};
  return f;
}

InputPowerFit input_pin_power(const PinEnergies& pin, const kit::DelayGrid& axis, const fit::FitSpec& spec) {
  if (pin.rise.empty()) throw fit::FitError("input_pin_power: no side state holds the output");
  InputPowerFit f;
  f.data.template_name = axis.template_name;
  f.data.index_1 = axis.index_1;
  std::vector<size_t> node;
  for (double x : axis.index_1) {
    const auto k = index_near(pin.slews, x);
    if (!k) throw fit::FitError("input_pin_power: no pin energy at the axis node " + liberty::format_number(x, 6));
    node.push_back(*k);
    f.data.rise_power.push_back(pin.rise[0][*k]);
    f.data.fall_power.push_back(pin.fall[0][*k]);
  }
  // The table's linear interpolation at every slew of the sweep between nodes.
  for (size_t k = 0; k < pin.slews.size(); ++k) {
    const double x = pin.slews[k];
    if (x < axis.index_1.front() || x > axis.index_1.back()) continue;
    const size_t i = fit::interval_of(axis.index_1, x);
    const double t = (x - axis.index_1[i]) / (axis.index_1[i + 1] - axis.index_1[i]);
    for (const auto* series : {&pin.rise[0], &pin.fall[0]}) {
      const auto& vals = series == &pin.rise[0] ? f.data.rise_power : f.data.fall_power;
      const double interp = (1 - t) * vals[i] + t * vals[i + 1];
      const double ratio = std::fabs(interp - (*series)[k]) / fit::fit_bound(spec, (*series)[k]);
      if (ratio > f.worst_of_bound) {
        f.worst_of_bound = ratio;
        f.worst_slew = x;
      }
    }
  }
  return f;
}

}  // namespace tockchar::arcs
