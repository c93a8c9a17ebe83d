#include "support/sequential_gate.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

#include "check/unseen_points.h"
#include "kit/kit_header.h"
#include "liberty/reader.h"

namespace tockchar::testing_support::sequential_gate {

using liberty::Group;
namespace ref = reference;

Table read_table(const Group* g, const std::string& where) {
  if (!g) throw std::runtime_error(where + ": the table is missing");
  Table t;
  try {
    const auto* i1 = g->attribute("index_1");
    const auto* v = g->attribute("values");
    if (!i1 || !v || i1->values.size() != 1 || v->values.empty()) throw std::runtime_error("no index_1 or values");
    t.index_1 = liberty::parse_number_list(i1->values[0].text);
    if (const auto* i2 = g->attribute("index_2")) t.index_2 = liberty::parse_number_list(i2->values.at(0).text);
    for (const auto& row : v->values) t.values.push_back(liberty::parse_number_list(row.text));
  } catch (const std::exception& e) {
    throw std::runtime_error(where + ": garbled table: " + e.what());
  }
  const size_t rows = t.index_2.empty() ? 1 : t.index_1.size();
  const size_t cols = t.index_2.empty() ? t.index_1.size() : t.index_2.size();
  if (t.index_1.size() < 2 || t.values.size() != rows) throw std::runtime_error(where + ": rows do not match the axes");
  for (const auto& r : t.values)
    if (r.size() != cols) throw std::runtime_error(where + ": a row does not match index_2");
  for (const auto* axis : {&t.index_1, &t.index_2})
    for (size_t k = 1; k < axis->size(); ++k)
      if (!((*axis)[k] > (*axis)[k - 1])) throw std::runtime_error(where + ": an axis does not increase");
  return t;
}

namespace {

// The interval of `axis` holding x, clamped to the first and last (so
// outside the axis the end interval extrapolates linearly, as OpenSTA does).
size_t interval(const std::vector<double>& axis, double x) {
  size_t k = 0;
  while (k + 2 < axis.size() && x > axis[k + 1]) ++k;
  return k;
}

}  // namespace

double interpolate(const Table& t, double x, double y) {
  const size_t i = interval(t.index_1, x);
  const double fx = (x - t.index_1[i]) / (t.index_1[i + 1] - t.index_1[i]);
  if (t.index_2.empty()) return (1 - fx) * t.values[0][i] + fx * t.values[0][i + 1];
  const size_t j = interval(t.index_2, y);
  const double fy = (y - t.index_2[j]) / (t.index_2[j + 1] - t.index_2[j]);
  const auto& v = t.values;
  return (1 - fx) * (1 - fy) * v[i][j] + fx * (1 - fy) * v[i + 1][j] + (1 - fx) * fy * v[i][j + 1] + fx * fy * v[i + 1][j + 1];
}

bool misses(const Comparison& c) {
  const double d = c.ours - c.reference;
  return !(std::isfinite(d) && std::isfinite(c.bound) && std::fabs(d) <= c.bound);
}

bool judge(const std::vector<Comparison>& cs) {
  if (cs.empty()) throw std::runtime_error("no comparison to judge");
  bool all = true;
  for (const auto& c : cs) {
    const bool ok = !misses(c);
    std::printf("%-4s %-100s ours %12.6g  reference %12.6g  difference %+12.6g  bound %10.4g\n", ok ? "ok" : "MISS",
                c.what.c_str(), c.ours, c.reference, c.ours - c.reference, c.bound);
    all = all && ok;
  }
  return all;
}

double pulse_width_of(double capturing_1, double capturing_0) { return std::max(capturing_1, capturing_0); }

double at(const std::vector<double>& axis, size_t k, double f) { return axis[k] + f * (axis[k + 1] - axis[k]); }

const Group* timing_of(const Group& pin, const std::string& type) {
  for (const auto* t : pin.children_of("timing"))
    if (t->simple("timing_type").value_or("") == type) return t;
  return nullptr;
}

WrittenFlop written_flop(const Group& lib, const Group& cell, const std::string& cell_name, const ref::Corner& corner,
                         const std::string& header_liberty, const std::string& netlist) {
  WrittenFlop w;
  w.name = cell_name + " at " + corner.name;
  const Group* ff = cell.child("ff");
  if (!ff) throw std::runtime_error(w.name + ": the cell has no ff group");
  ref::Flop& f = w.flop;
  f.corner = corner;
  f.cell = cell_name;
  f.netlist = netlist;
  f.clock = ff->simple("clocked_on").value_or("");
  f.data = ff->simple("next_state").value_or("");
  if (f.clock.empty() || f.data.empty()) throw std::runtime_error(w.name + ": the ff group lacks clocked_on or next_state");
  f.th = ref::read_seq_thresholds(header_liberty);
  w.clk_pin = cell.child("pin", f.clock);
  w.d_pin = cell.child("pin", f.data);
  for (const auto* p : cell.children_of("pin"))
    if (const Group* t = timing_of(*p, "rising_edge")) w.q_pin = p, w.arc = t;
  if (!w.clk_pin || !w.d_pin || !w.q_pin) throw std::runtime_error(w.name + ": no clock, data or rising_edge output pin");
  f.output = w.q_pin->args.at(0);
  const double time_unit = kit::parse_unit(lib.simple("time_unit").value_or(""), "s");
  w.ns = time_unit / 1e-9;
  for (const char* t : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
    w.delay.push_back(read_table(w.arc->child(t), w.name + " " + f.output + " " + t));
  if (w.delay[0].index_2.size() < 2) throw std::runtime_error(w.name + ": the CLK->Q table has one axis");
  return w;
}

std::vector<ref::ClkPoint> clock_to_q_points(const WrittenFlop& w) {
  const auto& x = w.delay[0].index_1;
  const auto& y = w.delay[0].index_2;
  const size_t lx = x.size() - 2, ly = y.size() - 2;
  return {{at(x, 1, 0.3), at(y, 2, 0.7)},
          {at(x, lx, 0.7), at(y, 0, 0.3)},
          {at(x, 3 % (lx + 1), 0.4), at(y, ly, 0.7)},
          {at(x, lx, 0.3), at(y, ly, 0.3)}};
}

std::vector<Comparison> clock_to_q_comparisons(const WrittenFlop& w, const std::vector<ref::ClkPoint>& cps) {
  static const char* tables[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
  const auto q = ref::clk_to_q(w.flop, cps, w.delay[0].index_1.front() * w.ns);
  std::vector<Comparison> out;
  for (size_t k = 0; k < cps.size(); ++k) {
    const double refs[] = {q[k].cell_rise, q[k].cell_fall, q[k].rise_transition, q[k].fall_transition};
    for (size_t t = 0; t < 4; ++t) {
      const auto b = check::table_bound(tables[t]);
      const double ours = interpolate(w.delay[t], cps[k].clk_slew, cps[k].load) * w.ns;
      char what[160];
      std::snprintf(what, sizeof what, "%s: %s at (%.4g ns, %.4g pF)", w.name.c_str(), tables[t], cps[k].clk_slew, cps[k].load);
      out.push_back({what, ours, refs[t], std::max(b.rel * std::fabs(refs[t]), b.abs_seconds / 1e-9)});
    }
  }
  return out;
}

ConstraintPicks gate_constraint_picks() {
  ConstraintPicks p;
  p.setup_hold = {{{false, 0.3}, {true, 0.7}}, {{true, 0.7}, {false, 0.3}}, {{true, 0.7}, {true, 0.7}}};
  p.pulse = {{false, 0.3}, {true, 0.7}};
  return p;
}

namespace {

double pick_on(const std::vector<double>& axis, const AxisPick& p) { return at(axis, p.last ? axis.size() - 2 : 0, p.fraction); }

}  // namespace

ConstraintRun constraint_comparisons(const WrittenFlop& w, const ConstraintPicks& picks, std::optional<double> twin_pct) {
  if (picks.setup_hold.empty()) throw std::runtime_error(w.name + ": no setup or hold point to judge");
  const std::string& name = w.name;
  const double ns = w.ns;
  ref::ConstraintSetup setup;
  setup.load = w.delay[0].index_2.front();
  setup.delay_d_slew = w.delay[0].index_1.front() * ns;
  std::vector<ref::ConstraintPoint> pts;
  struct Source {
    Table table;
    std::string what;
    size_t first;  // index of its first point in pts
    size_t count;
  };
  std::vector<Source> sources;
  std::optional<double> pct;
  std::vector<std::pair<std::string, double>> written_pcts;
  auto degrade = [&](const Group* t, const std::string& where) {
    const auto v = t->number("violation_delay_degrade_pct");
    if (!v) throw std::runtime_error(where + ": no violation_delay_degrade_pct");
    if (pct && *pct != *v) throw std::runtime_error(where + ": a second violation_delay_degrade_pct");
    pct = *v;
    written_pcts.push_back({where, *v});
  };
  for (const char* type : {"setup_rising", "hold_rising"}) {
    const Group* t = nullptr;
    for (const auto* g : w.d_pin->children_of("timing"))
      if (g->simple("timing_type").value_or("") == type && g->simple("related_pin").value_or("") == w.flop.clock) t = g;
    if (!t)
      throw std::runtime_error(name + ": pin " + w.flop.data + " has no " + type + " group related to " + w.flop.clock);
    degrade(t, name + " " + type);
    for (const char* side : {"rise_constraint", "fall_constraint"}) {
      Source s{read_table(t->child(side), name + " " + type + " " + side), std::string(type) + " " + side, pts.size(), 0};
      if (s.table.index_2.size() < 2) throw std::runtime_error(name + " " + s.what + ": one axis");
      const ref::ConstraintKind kind = std::string(type) == "setup_rising"
                                           ? (side[0] == 'r' ? ref::ConstraintKind::setup_rise : ref::ConstraintKind::setup_fall)
                                           : (side[0] == 'r' ? ref::ConstraintKind::hold_rise : ref::ConstraintKind::hold_fall);
      for (const auto& [px, py] : picks.setup_hold) {
        pts.push_back({kind, pick_on(s.table.index_1, px) * ns, pick_on(s.table.index_2, py) * ns});
        ++s.count;
      }
      sources.push_back(s);
    }
  }
  const Group* mpw = timing_of(*w.clk_pin, "min_pulse_width");
  if (!mpw) throw std::runtime_error(name + ": pin " + w.flop.clock + " has no min_pulse_width group");
  degrade(mpw, name + " min_pulse_width");
  setup.degrade_pct = twin_pct ? *twin_pct : *pct;
  if (!picks.pulse.empty())
    for (const char* side : {"rise_constraint", "fall_constraint"}) {
      Source s{read_table(mpw->child(side), name + " min_pulse_width " + side), std::string("min_pulse_width ") + side,
               pts.size(), 0};
      const auto kind = side[0] == 'r' ? ref::ConstraintKind::pulse_high : ref::ConstraintKind::pulse_low;
      for (const auto& px : picks.pulse)
        for (bool v : {true, false}) {
          pts.push_back({kind, pick_on(s.table.index_1, px) * ns, 0, v});
          ++s.count;
        }
      sources.push_back(s);
    }

  ConstraintRun run;
  run.degrade_pct = setup.degrade_pct;
  run.sessions = setup.groups;
  if (twin_pct)
    for (const auto& [where, v] : written_pcts)
      if (v != *twin_pct)
        run.comparisons.push_back({where + ": violation_delay_degrade_pct written against the twin's", v, *twin_pct, 0});
  run.results = ref::constraints(w.flop, setup, pts);
  const auto& r = run.results;
  for (const auto& c : r) run.probes += c.search.probes, run.rounds = std::max(run.rounds, c.search.probes);
  for (const auto& s : sources) {
    const bool pulse = s.what.rfind("min_pulse_width", 0) == 0;
    for (size_t k = s.first; k < s.first + s.count; k += pulse ? 2 : 1) {
      // A pulse: the greater of capturing 1 and capturing 0.
      const double value = pulse ? pulse_width_of(r[k].value, r[k + 1].value) : r[k].value;
      const double ours = (pulse ? interpolate(s.table, r[k].point.clk_slew / ns)
                                 : interpolate(s.table, r[k].point.clk_slew / ns, r[k].point.d_slew / ns)) * ns;
      char what[320];
      if (pulse)
        std::snprintf(what, sizeof what, "%s: %s at clock %.4g ns [capturing 1: %.5g ns, %d probes; capturing 0: %.5g ns, %d probes]",
                      name.c_str(), s.what.c_str(), r[k].point.clk_slew, r[k].value, r[k].search.probes, r[k + 1].value,
                      r[k + 1].search.probes);
      else
        std::snprintf(what, sizeof what, "%s: %s at (clock %.4g, D %.4g ns) [%d probes]", name.c_str(), s.what.c_str(),
                      r[k].point.clk_slew, r[k].point.d_slew, r[k].search.probes);
      run.comparisons.push_back({what, ours, value, kConstraintBoundNs});
    }
  }
  return run;
}

}  // namespace tockchar::testing_support::sequential_gate
