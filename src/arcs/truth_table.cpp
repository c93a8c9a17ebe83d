#include "arcs/truth_table.h"

#include <optional>
#include <stdexcept>

namespace tockchar::arcs {

std::vector<State> all_states(const std::vector<std::string>& inputs) {
  std::vector<State> out;
  const size_t n = inputs.size();
  for (size_t m = 0; m < (size_t{1} << n); ++m) {
    State s;
    for (size_t k = 0; k < n; ++k) s[inputs[k]] = ((m >> (n - 1 - k)) & 1U) != 0;
    out.push_back(s);
  }
  return out;
}

std::string when_text(const State& state) {
  std::string s;
  for (const auto& [pin, v] : state) s += (s.empty() ? "" : "&") + std::string(v ? "" : "!") + pin;
  return s;
}

// For each state with `in` low, compare the output with `in` high: a rise of
// the output gives the positive arc its side state, a fall the negative one;
// states come in all_states order, so the last one found is kept.
std::vector<Arc> arcs_of(const TruthTable& table, const std::vector<std::string>& inputs,
                         const std::vector<std::string>& outputs) {
  std::vector<Arc> arcs;
  for (const auto& out : outputs) {
    for (const auto& in : inputs) {
      std::optional<State> rise_side, fall_side;
      for (const auto& state : all_states(inputs)) {
        if (state.at(in)) continue;
        State hi = state;
        hi[in] = true;
        const bool y0 = table.at(state).at(out), y1 = table.at(hi).at(out);
        if (y0 == y1) continue;
        State side = state;
        side.erase(in);
        (y1 ? rise_side : fall_side) = side;  // the last one found stays
      }
      if (rise_side) arcs.push_back({deck::ArcPins{in, out, *rise_side, false}, "positive_unate"});
      if (fall_side) arcs.push_back({deck::ArcPins{in, out, *fall_side, true}, "negative_unate"});
    }
  }
  return arcs;
}

std::vector<State> holding_states(const TruthTable& table, const std::vector<std::string>& inputs, const std::string& in) {
  std::vector<State> out;
  for (const auto& state : all_states(inputs)) {
    if (state.at(in)) continue;
    State hi = state;
    hi[in] = true;
    if (table.at(state) != table.at(hi)) continue;
    State side = state;
    side.erase(in);
    out.push_back(side);
  }
  return out;
}

}  // namespace tockchar::arcs
