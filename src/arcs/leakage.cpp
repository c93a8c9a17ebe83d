#include "arcs/leakage.h"

#include <cctype>

#include "measure/measure_parser.h"

namespace tockchar::arcs {
namespace {

std::string lower(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

}  // namespace

LeakagePlan plan_leakage(const deck::DeckContext& ctx, const std::vector<std::string>& inputs,
                         const std::vector<std::string>& outputs) {
  LeakagePlan p;
  p.states = all_states(inputs);
  for (const auto& s : p.states) p.jobs.push_back(deck::leakage_job(ctx, s, outputs, when_text(s)));
  return p;
}

LeakageResult read_leakage(const LeakagePlan& plan, const std::vector<run::JobResult>& results,
                           const std::vector<std::string>& outputs, double vdd, double unit) {
  LeakageResult r;
  for (size_t k = 0; k < plan.states.size(); ++k) {
    const std::string& deck = plan.jobs[k].name;
    std::vector<std::string> expected{"i_vpwr", "i_vpb", "i_vgnd", "i_vnb"};
    for (const auto& o : outputs) expected.push_back("v_" + lower(o));
    for (const auto& [pin, level] : plan.states[k]) expected.push_back("i_in_" + lower(pin));
    auto m = measure::parse_measures(results[k].log, deck, expected, results[k].status);
    for (const auto& o : outputs) {
      const double v = m.values.at("v_" + lower(o));
      if (v > 0.9 * vdd) r.table[plan.states[k]][o] = true;
      else if (v < 0.1 * vdd) r.table[plan.states[k]][o] = false;
      else throw measure::MeasureError(deck, 0, "output " + o + " settles at " + std::to_string(v) + " V, not at a rail");
    }
    // The total power delivered into the cell: each source at a non-zero
    // voltage, the supplies and the inputs held high (ngspice's i(V) is the
    // current into the source's + node, so -V*i is delivered).
    double p = -vdd * m.values.at("i_vpwr") - vdd * m.values.at("i_vpb");
    for (const auto& [pin, level] : plan.states[k])
      if (level) p -= vdd * m.values.at("i_in_" + lower(pin));
    if (p < 0) throw measure::MeasureError(deck, 0, "leakage power is negative (" + std::to_string(p) + " W)");
    r.leakage.push_back({when_text(plan.states[k]), p / unit});
  }
  return r;
}

}  // namespace tockchar::arcs
