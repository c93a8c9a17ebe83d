// Deck builders: one per arc kind, each filling its template in templates/.
// Times and capacitances come in library units (the kit header's) and go into
// the deck in SI.
#pragma once

#include <map>
#include <string>
#include <vector>

#include "kit/inputs.h"
#include "kit/kit.h"
#include "kit/kit_header.h"
#include "run/job_pool.h"

namespace tockchar::deck {

struct DeckContext {
  kit::Corner corner;
  kit::KitModels models;
  kit::Subckt subckt;
  kit::Thresholds thresholds;
  kit::Units units;
  std::string templates_dir;
  bool full_models = false;  // .lib section instead of the reduced set (for the equality test)
};

// One combinational arc: `input` switches, `output` answers, every other
// input is held at the level in `side`.
struct ArcPins {
  std::string input;
  std::string output;
  std::map<std::string, bool> side;
  bool negative = true;  // negative_unate: input rise -> output fall
};

run::Job delay_job(const DeckContext& ctx, const ArcPins& arc, double input_net_transition,
                   double total_output_net_capacitance, const std::string& tag);
run::Job pin_capacitance_job(const DeckContext& ctx, const ArcPins& arc, double input_net_transition,
                             double total_output_net_capacitance);
// `state` gives every input's level; `outputs` are measured as v_<pin lower-case>.
run::Job leakage_job(const DeckContext& ctx, const std::map<std::string, bool>& state,
                     const std::vector<std::string>& outputs, const std::string& when);

// The input ramp's full swing time for a library slew, per edge:
// slew * derate / (upper - lower) thresholds.
double ramp_time(const kit::Thresholds& th, double slew_seconds, bool rise);

}  // namespace tockchar::deck
