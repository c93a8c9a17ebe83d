#include "arcs/truth_table.h"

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
// the output makes the arc positive, a fall negative; both is non_unate.
std::vector<Arc> arcs_of(const TruthTable& table, const std::vector<std::string>& inputs,
                         const std::vector<std::string>& outputs) {
  std::vector<Arc> arcs;
  for (const auto& out : outputs) {
    for (const auto& in : inputs) {
      bool toggles = false, rises = false, falls = false;
      State side;
      for (const auto& state : all_states(inputs)) {
        if (state.at(in)) continue;
        State hi = state;
        hi[in] = true;
        const bool y0 = table.at(state).at(out), y1 = table.at(hi).at(out);
        if (y0 == y1) continue;
        if (!toggles) {
          side = state;
          side.erase(in);
        }
        toggles = true;
        (y1 ? rises : falls) = true;
      }
      if (!toggles) continue;
      if (rises && falls) throw std::invalid_argument("arc " + in + " -> " + out + " is non_unate: not built in this release");
      arcs.push_back({deck::ArcPins{in, out, side, falls}, falls ? "negative_unate" : "positive_unate"});
    }
  }
  return arcs;
}

}  // namespace tockchar::arcs
