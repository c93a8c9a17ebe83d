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

// Every input-to-output arc of the table: for output `out` and input `in`,
// the side states under which raising `in` toggles `out`. An arc whose
// output both rises and falls with its input, over different side states,
// throws std::invalid_argument ("non_unate: not built in this release"). The
// side state is the first, in all_states order, under which the output
// toggles.
std::vector<Arc> arcs_of(const TruthTable& table, const std::vector<std::string>& inputs,
                         const std::vector<std::string>& outputs);

}  // namespace tockchar::arcs
