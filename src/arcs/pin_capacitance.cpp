#include "arcs/pin_capacitance.h"

#include <stdexcept>

#include "measure/measure_parser.h"

namespace tockchar::arcs {

PinCapacitancePlan plan_pin_capacitance(const deck::DeckContext& ctx, const std::vector<std::string>& inputs,
                                        const std::vector<Arc>& arcs, const kit::DelayGrid& grid) {
  PinCapacitancePlan p;
  for (const auto& in : inputs) {
    const Arc* arc = nullptr;
    for (const auto& a : arcs)
      if (!arc && a.pins.input == in) arc = &a;
    if (!arc) throw std::invalid_argument("input " + in + " drives no output in simulation");
    p.inputs.push_back(in);
    p.jobs.push_back(deck::pin_capacitance_job(ctx, arc->pins, grid.index_1[grid.index_1.size() / 2], grid.index_2.front()));
  }
  return p;
}

std::vector<liberty::InputPinData> read_pin_capacitance(const PinCapacitancePlan& plan,
                                                        const std::vector<run::JobResult>& results, double vdd,
                                                        double unit,
                                                        const std::function<double(const std::string&)>& max_transition_of) {
  std::vector<liberty::InputPinData> out;
  for (size_t k = 0; k < plan.inputs.size(); ++k) {
    auto m = measure::parse_measures(results[k].log, plan.jobs[k].name, {"q_in_rise", "q_in_fall"}, results[k].status);
    liberty::InputPinData ip;
    ip.name = plan.inputs[k];
    ip.rise_capacitance = -m.values.at("q_in_rise") / vdd / unit;
    ip.fall_capacitance = m.values.at("q_in_fall") / vdd / unit;
    if (!(ip.rise_capacitance > 0) || !(ip.fall_capacitance > 0))
      throw measure::MeasureError(plan.jobs[k].name, 0, "input charge has the wrong sign");
    ip.max_transition = max_transition_of(ip.name);
    out.push_back(ip);
  }
  return out;
}

}  // namespace tockchar::arcs
