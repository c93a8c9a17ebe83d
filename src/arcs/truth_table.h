// The cell's logic as simulated: one DC state a row, every input's level and
// every output's settled level. The timing arcs, their sense and their side
// states are read off this table, never off the cell list's functions (which
// are checked against it).
#pragma once

#include <map>
#include <string>
#include <vector>

#include "deck/decks.h"

namespace tockchar::arcs {

using State = std::map<std::string, bool>;                       // pin -> level
using TruthTable = std::map<State, std::map<std::string, bool>>;  // inputs -> outputs

// Every assignment of `inputs`, the first input the most significant bit.
std::vector<State> all_states(const std::vector<std::string>& inputs);
// "A&!B": Liberty's `when` syntax for a state.
std::string when_text(const State& state);

// One arc to characterise: the pins (with the side state that holds the
// other inputs) and its Liberty timing_sense.
struct Arc {
  deck::ArcPins pins;
  std::string timing_sense;  // positive_unate or negative_unate
};

// Every input-to-output arc of the table, as the kit writes its timing
// groups: for output `out` and input `in`, one arc for each sense with which
// `out` follows `in` under some side state (the other inputs' levels): a
// positive_unate arc when raising `in` raises `out` under some side state, a
// negative_unate arc when it lowers it under some other. An input that does
// both (mux2's S) gets two arcs, never a non_unate one. Each arc's side state
// is the last, in all_states order (the other inputs highest first), under
// which the output follows the input with the arc's sense: for mux2's A0 -> X
// that is A1=1 (S=0), and for A1 -> X A0=1 (S=1), the states the kit's tables
// match (README, "Arcs and side states"); where one state only toggles the
// output (nand2, nor2, each S group) it is that one. Arcs come output by
// output, input by input, positive before negative.
std::vector<Arc> arcs_of(const TruthTable& table, const std::vector<std::string>& inputs,
                         const std::vector<std::string>& outputs);

// The side states (assignments of every input but `in`, in all_states order)
// under which toggling `in` changes no output: the states that hold the
// outputs. Empty for an inverter.
std::vector<State> holding_states(const TruthTable& table, const std::vector<std::string>& inputs, const std::string& in);

}  // namespace tockchar::arcs
