// Arc kind: internal power (templates/input_power.sp for the pin energies;
// the arcs' switching energies come from the delay sweep's own decks).
//
// The convention (README "Internal power"), in library energy units
// (capacitive_load_unit x voltage_unit^2):
//   - E(edge) = E_VPWR + E_VPB, what the two supplies deliver over the input
//     edge's window, from the start of its ramp until the cell has settled;
//   - E_pin(pin, edge, slew) = E of a toggle of the same pin, with the same
//     edge and slew, under a side state that holds the outputs, averaged over
//     every such side state (0 when there is none, as for an inverter);
//   - an arc's rise_power (fall_power) at (slew, load) = E of the input edge
//     that raises (lowers) the output - 1/2 * load * V^2 - E_pin of that edge;
//     an output pin's internal_power group for a related pin is the mean over
//     that pin's arcs (mux2's S has a positive and a negative one);
//   - an input pin's rise_power (fall_power) is the raw E of its rising
//     (falling) toggle under the first side state that holds the outputs (in
//     all_states order: the other inputs lowest first); a pin without one has
//     no input-pin power.
#pragma once

#include <functional>
#include <optional>
#include <string>
#include <vector>

#include "arcs/combinational_delay.h"
#include "arcs/truth_table.h"
#include "fit/table_fit.h"
#include "kit/kit_header.h"
#include "liberty/library_builder.h"
#include "run/job_pool.h"

namespace tockchar::arcs {

// One input's pin-energy decks: one a holding side state, each sweeping the
// slews (library units).
struct PinEnergyPlan {
  std::string input, output;
  std::vector<State> states;  // the holding side states, in all_states order
  std::vector<double> slews;
  double load = 0;
  std::vector<run::Job> jobs;  // one a state
  std::vector<std::function<run::Job(double step_scale)>> rebuild;
};

PinEnergyPlan plan_pin_energy(const deck::DeckContext& ctx, const std::string& input, const std::string& output,
                              const std::vector<State>& holding, const std::vector<double>& slews, double load);

// Per holding state, the energy of the pin's rising and falling toggle at each
// slew of the plan. A run whose output reaches its output threshold (it was
// not held), or whose window's tail is not negligible (window_energies), is a
// MeasureError naming the deck and the slew.
struct PinEnergies {
  std::vector<double> slews;
  std::vector<std::vector<double>> rise, fall;  // [state][slew]
  // The mean over the states at slew k (0 when there is no state).
  double mean_rise(size_t k) const;
  double mean_fall(size_t k) const;
};
PinEnergies read_pin_energy(const deck::DeckContext& ctx, const PinEnergyPlan& plan, const std::vector<run::JobResult>& results,
                            const fit::FitSpec& energy_bound);

// The fit of one power table, as TableReport wants it.
struct PowerFit {
  std::string table;  // rise_power, fall_power
  fit::TableFit fit;
};

// The internal_power group of one output pin for one related pin: its arcs'
// sweep points (every arc of `arcs` has this input and output), the pin
// energies of the input (nullptr: none holds the output), fitted on the
// twin's power grid by the minimax fit with the power bound.
struct InternalPowerFit {
  liberty::InternalPowerData data;
  std::vector<PowerFit> fits;
};
InternalPowerFit fit_internal_power(const deck::DeckContext& ctx, const std::vector<const Arc*>& arcs,
                                    const std::vector<const std::vector<std::pair<SweepPoint, PointValues>>*>& points,
                                    const PinEnergies* pin, const kit::DelayGrid& power_grid, const fit::FitSpec& spec);

// An input pin's power table from its first holding state, at the nodes of
// the twin's input-power axis (each a slew of the pin-energy sweep). `worst`
// is the worst error, in units of the power bound, of the table's linear
// interpolation at the sweep's other slews.
struct InputPowerFit {
  liberty::InputPowerData data;
  double worst_of_bound = 0;
  double worst_slew = 0;
};
InputPowerFit input_pin_power(const PinEnergies& pin, const kit::DelayGrid& axis, const fit::FitSpec& spec);

}  // namespace tockchar::arcs
