// Arc kind: leakage, one DC deck an input state (templates/leakage.sp). The
// same runs give the truth table: each output's settled level.
#pragma once

#include <string>
#include <vector>

#include "arcs/truth_table.h"
#include "liberty/library_builder.h"
#include "run/job_pool.h"

namespace tockchar::arcs {

struct LeakagePlan {
  std::vector<State> states;
  std::vector<run::Job> jobs;  // one a state, in states order
};

LeakagePlan plan_leakage(const deck::DeckContext& ctx, const std::vector<std::string>& inputs,
                         const std::vector<std::string>& outputs);

struct LeakageResult {
  TruthTable table;
  std::vector<liberty::LeakageData> leakage;  // one a state, library leakage_power_unit
};

// Reads the runs of a plan (results in the plan's job order). Each state's
// leakage is the total power delivered into the cell, V_VPWR*I_VPWR +
// V_VPB*I_VPB + the sum of V_in*I_in over the inputs (by KCL, V*(-I_VGND -
// I_VNB)), at gmin 1e-18 (templates/leakage.sp). An output that
// settles between 10 % and 90 % of the supply, or a negative power, is a
// MeasureError naming the deck: never a default.
LeakageResult read_leakage(const LeakagePlan& plan, const std::vector<run::JobResult>& results,
                           const std::vector<std::string>& outputs, double vdd, double leakage_power_unit);

}  // namespace tockchar::arcs
