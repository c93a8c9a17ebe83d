// Arc kind: input pin capacitance (templates/pin_capacitance.sp): the charge
// the ideal input source delivers over each edge, at the delay grid's middle
// input slew and lightest load, divided by the supply.
#pragma once

#include <functional>
#include <string>
#include <vector>

#include "arcs/truth_table.h"
#include "kit/kit_header.h"
#include "liberty/library_builder.h"
#include "run/job_pool.h"

namespace tockchar::arcs {

struct PinCapacitancePlan {
  std::vector<std::string> inputs;
  std::vector<run::Job> jobs;  // one an input
};

// Each input is switched through the first arc that starts at it (its side
// state holds the others); an input that drives no output is an error.
PinCapacitancePlan plan_pin_capacitance(const deck::DeckContext& ctx, const std::vector<std::string>& inputs,
                                        const std::vector<Arc>& arcs, const kit::DelayGrid& grid);

// max_transition is not measured: each input's is its twin pin's
// (`max_transition_of(pin)`), the limit the kit's tables were made for.
std::vector<liberty::InputPinData> read_pin_capacitance(const PinCapacitancePlan& plan,
                                                        const std::vector<run::JobResult>& results, double vdd,
                                                        double capacitance_unit,
                                                        const std::function<double(const std::string&)>& max_transition_of);

}  // namespace tockchar::arcs
