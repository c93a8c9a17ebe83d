#include "support/reference_sequential.h"

#include <algorithm>
#include <chrono>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <future>
#include <map>
#include <mutex>
#include <set>
#include <sstream>
#include <stdexcept>
#include <fstream>
#include <cstdlib>
#include <sys/wait.h>
#include <unistd.h>
#include <memory>

#include "kit/kit_header.h"

namespace tockchar::testing_support::reference {
namespace fs = std::filesystem;

namespace {

std::string lower(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}
bool iequal(const std::string& a, const std::string& b) { return lower(a) == lower(b); }

std::string fmt(double v) {
  char b[64];
  std::snprintf(b, sizeof b, "%.10e", v);
  return b;
}
std::string ps(double seconds) {
  char b[64];
  std::snprintf(b, sizeof b, "%.2f ps", seconds * 1e12);
  return b;
}

bool is_power_pin(const std::string& p) { return iequal(p, "VPWR") || iequal(p, "VPB"); }
bool is_ground_pin(const std::string& p) { return iequal(p, "VGND") || iequal(p, "VNB"); }

constexpr double kNs = 1e-9;
constexpr double kStart = 0.1e-9;    // the first clock edge starts here
constexpr double kMargin = 0.3e-9;   // a short gap between edges that do not interact
constexpr double kBefore = 1e-12;    // level measures sit this far before an edge

// ---- signals ----

// A PWL source as a level and its ramps, each (start, ramp length, to
// level), in time order, none overlapping the next.
struct Signal {
  bool initial = false;
  struct Edge {
    double start, ramp;
    bool to;
  };
  std::vector<Edge> edges;
  void ramp(double start, double length, bool to) {
    if (!edges.empty()) {
      // A ramp may start where the last ends (a pulse at its least width);
      // rounding below 1 fs is taken as that.
      const double last_end = edges.back().start + edges.back().ramp;
      if (start < last_end - 1e-15) throw std::runtime_error("reference: internal: overlapping ramps at " + fmt(start));
      start = std::max(start, last_end);
    }
    if ((edges.empty() ? initial : edges.back().to) == to)
      throw std::runtime_error("reference: internal: a ramp to the level the signal holds at " + fmt(start));
    edges.push_back({start, length, to});
  }
  std::string pwl(double vdd) const {
    std::string s = "PWL(0 " + fmt(initial ? vdd : 0.0);
    bool level = initial;
    for (const auto& e : edges) {
      s += " " + fmt(e.start) + " " + fmt(level ? vdd : 0.0) + " " + fmt(e.start + e.ramp) + " " + fmt(e.to ? vdd : 0.0);
      level = e.to;
    }
    return s + ")";
  }
};

// The circuit of one point or probe. Supplies through 0 V sense sources
// (named vs_<K>_<pin>); with `meters`, a charge meter on VPWR and VPB
// (q_<K>_<pin>, 1 pF, v = pC since t = 0, the reference's convention); the
// clock and data through sense sources too (vs_<K>_clk, vs_<K>_d).
struct CircuitSpec {
  Signal clk, d;
  double load = 0;  // pF
  bool meters = false;
};

std::string write_circuit(const Flop& f, const std::vector<std::string>& pins, const std::string& K,
                          const CircuitSpec& c) {
  const double vdd = f.corner.voltage;
  std::ostringstream d;
  d << "vsup_" << K << " sup_" << K << " 0 " << fmt(vdd) << "\n";
  d << "vclk_" << K << " clksrc_" << K << " 0 " << c.clk.pwl(vdd) << "\n"
    << "vs_" << K << "_clk clksrc_" << K << " clk_" << K << " 0\n";
  d << "vd_" << K << " dsrc_" << K << " 0 " << c.d.pwl(vdd) << "\n"
    << "vs_" << K << "_d dsrc_" << K << " d_" << K << " 0\n";
  std::string nodes;
  for (const auto& p : pins) {
    const std::string P = lower(p);
    if (is_power_pin(p)) {
      d << "vs_" << K << "_" << P << " sup_" << K << " " << P << "_" << K << " 0\n";
      if (c.meters)
        d << "fq_" << K << "_" << P << " 0 q_" << K << "_" << P << " vs_" << K << "_" << P << " 1\n"
          << "cq_" << K << "_" << P << " q_" << K << "_" << P << " 0 1e-12\n"
          << ".ic v(q_" << K << "_" << P << ")=0\n";
      nodes += " " + P + "_" + K;
    } else if (is_ground_pin(p)) {
      d << "vs_" << K << "_" << P << " " << P << "_" << K << " 0 0\n";
      nodes += " " + P + "_" + K;
    } else if (iequal(p, f.clock)) {
      nodes += " clk_" + K;
    } else if (iequal(p, f.data)) {
      nodes += " d_" + K;
    } else if (iequal(p, f.output)) {
      nodes += " q_" + K;
    } else {
      throw std::runtime_error("reference: " + f.cell + " in " + f.netlist + ": pin " + p +
                               " is neither a supply pin, the clock " + f.clock + ", the data " + f.data +
                               " nor the output " + f.output);
    }
  }
  d << "xcell_" << K << nodes << " " << f.cell << "\n";
  if (c.load > 0) d << "cload_" << K << " q_" << K << " 0 " << fmt(c.load * 1e-12) << "\n";
  return d.str();
}

std::string deck_head(const Flop& f, const std::string& what, size_t circuits, const std::string& options = "") {
  if (!fs::is_regular_file(f.netlist)) throw std::runtime_error("reference: missing netlist " + f.netlist);
  std::ostringstream d;
  d << "* reference flip-flop deck (" << what << "), written by the test code (not a tockchar template)\n"
    << "* " << circuits << " circuits, one transient\n"
    << ".option num_threads=1" << options << "\n"
    << ".temp " << fmt(f.corner.temperature) << "\n"
    << ".lib " << full_model_library(f.corner) << " " << f.corner.process << "\n"
    << ".include " << fs::absolute(f.netlist).lexically_normal().string() << "\n";
  return d.str();
}

std::vector<std::string> flop_pins(const Flop& f) {
  const auto pins = subckt_pins(fs::absolute(f.netlist).lexically_normal().string(), f.cell);
  for (const auto* need : {&f.clock, &f.data, &f.output}) {
    if (std::none_of(pins.begin(), pins.end(), [&](const std::string& p) { return iequal(p, *need); }))
      throw std::runtime_error("reference: " + f.netlist + ": .subckt " + f.cell + " has no pin " + *need);
  }
  return pins;
}

double get(const std::map<std::string, double>& v, const std::string& name, const std::string& deck) {
  auto it = v.find(name);
  if (it == v.end() || !std::isfinite(it->second))
    throw std::runtime_error("reference deck '" + deck + "': measure " + name + " missing or not finite");
  return it->second;
}

// The time a rising (falling) ramp starting at `start` crosses fraction `th`.
double cross_rise(double start, double ramp, double th) { return start + th * ramp; }
double cross_fall(double start, double ramp, double th) { return start + (1 - th) * ramp; }

}  // namespace

SeqThresholds read_seq_thresholds(const std::string& header_liberty) {
  static std::mutex m;
  static std::map<std::string, SeqThresholds> memo;
  std::lock_guard<std::mutex> lock(m);
  if (auto it = memo.find(header_liberty); it != memo.end()) return it->second;
  if (!fs::is_regular_file(header_liberty)) throw std::runtime_error("reference: missing header Liberty " + header_liberty);
  const auto h = kit::KitHeader::read(header_liberty);
  const auto& t = h.thresholds();
  SeqThresholds s;
  s.input_rise = t.input_rise;
  s.input_fall = t.input_fall;
  s.output_rise = t.output_rise;
  s.output_fall = t.output_fall;
  s.slew_lower_rise = t.slew_lower_rise;
  s.slew_upper_rise = t.slew_upper_rise;
  s.slew_lower_fall = t.slew_lower_fall;
  s.slew_upper_fall = t.slew_upper_fall;
  s.slew_derate = t.slew_derate;
  for (double x : {s.input_rise, s.input_fall, s.output_rise, s.output_fall})
    if (!(x > 0 && x < 1)) throw std::runtime_error("reference: " + header_liberty + ": a threshold outside (0, 100) %");
  if (!(s.slew_upper_rise > s.slew_lower_rise) || !(s.slew_upper_fall > s.slew_lower_fall) || !(s.slew_derate > 0))
    throw std::runtime_error("reference: " + header_liberty + ": slew thresholds or derate unusable");
  return memo[header_liberty] = s;
}

double ramp_seconds(const SeqThresholds& th, double slew_ns, bool rising) {
  if (!(slew_ns > 0) || !std::isfinite(slew_ns)) throw std::runtime_error("reference: bad slew " + fmt(slew_ns) + " ns");
  const double span = rising ? th.slew_upper_rise - th.slew_lower_rise : th.slew_upper_fall - th.slew_lower_fall;
  return slew_ns * kNs * th.slew_derate / span;
}

// ---- CLK->Q ----

std::vector<ClkToQ> clk_to_q(const Flop& f, const std::vector<ClkPoint>& points, double d_slew) {
  const std::string what = "CLK->Q " + f.cell + " at " + f.corner.name;
  if (points.empty()) throw std::runtime_error("reference: " + what + ": no points");
  const auto pins = flop_pins(f);
  const double vdd = f.corner.voltage;
  const auto& th = f.th;
  const double rd = ramp_seconds(th, d_slew, true), fd = ramp_seconds(th, d_slew, false);
  std::string body;
  std::vector<std::string> measures;
  struct Times {
    double a4, a7, end;
  };
  std::vector<Times> times;
  double t_stop = 0;
  for (size_t k = 0; k < points.size(); ++k) {
    const auto& p = points[k];
    if (!(p.load >= 0) || !std::isfinite(p.load)) throw std::runtime_error("reference: " + what + ": bad load");
    const double rc = ramp_seconds(th, p.clk_slew, true), fc = ramp_seconds(th, p.clk_slew, false);
    // H: the time Q is given to settle after a clock edge (its settledness
    // is checked below); S: D's distance from the clock, "long before".
    const double H = 1e-9 + 2 * std::max(rc, fc) + 20e-9 * p.load;
    const double S = 1e-9 + 2 * std::max({rc, fc, rd, fd});
    CircuitSpec c;
    c.load = p.load;
    c.d.initial = false;
    const double a1 = kStart, a2 = a1 + rc + H, a3 = a2 + fc + S, a4 = a3 + rd + S, a5 = a4 + rc + H,
                 a6 = a5 + fc + S, a7 = a6 + fd + S, end = a7 + rc + H;
    c.clk.ramp(a1, rc, true);
    c.clk.ramp(a2, fc, false);
    c.d.ramp(a3, rd, true);
    c.clk.ramp(a4, rc, true);
    c.clk.ramp(a5, fc, false);
    c.d.ramp(a6, fd, false);
    c.clk.ramp(a7, rc, true);
    const std::string K = std::to_string(k);
    body += "* point " + K + ": clock slew " + fmt(p.clk_slew) + " ns, load " + fmt(p.load) + " pF\n";
    body += write_circuit(f, pins, K, c);
    times.push_back({a4, a7, end});
    t_stop = std::max(t_stop, end);
  }
  // 1 ps maximum step, as the combinational reference's delays.
  body += ".tran 0.1p " + fmt(t_stop) + " 0 1p\n";
  for (size_t k = 0; k < points.size(); ++k) {
    const std::string K = std::to_string(k), q = "v(q_" + K + ")", clk = "v(clk_" + K + ")";
    const auto& t = times[k];
    body += ".measure tran pre_r_" + K + " FIND " + q + " AT=" + fmt(t.a4 - kBefore) + "\n";
    body += ".measure tran pre_f_" + K + " FIND " + q + " AT=" + fmt(t.a7 - kBefore) + "\n";
    body += ".measure tran end_" + K + " FIND " + q + " AT=" + fmt(t.end - kBefore) + "\n";
    body += ".measure tran cr_" + K + " TRIG " + clk + " VAL=" + fmt(th.input_rise * vdd) + " TD=" + fmt(t.a4) +
            " RISE=1 TARG " + q + " VAL=" + fmt(th.output_rise * vdd) + " TD=" + fmt(t.a4) + " RISE=1\n";
    body += ".measure tran tr_" + K + " TRIG " + q + " VAL=" + fmt(th.slew_lower_rise * vdd) + " TD=" + fmt(t.a4) +
            " RISE=1 TARG " + q + " VAL=" + fmt(th.slew_upper_rise * vdd) + " TD=" + fmt(t.a4) + " RISE=1\n";
    body += ".measure tran cf_" + K + " TRIG " + clk + " VAL=" + fmt(th.input_rise * vdd) + " TD=" + fmt(t.a7) +
            " RISE=1 TARG " + q + " VAL=" + fmt(th.output_fall * vdd) + " TD=" + fmt(t.a7) + " FALL=1\n";
    body += ".measure tran tf_" + K + " TRIG " + q + " VAL=" + fmt(th.slew_upper_fall * vdd) + " TD=" + fmt(t.a7) +
            " FALL=1 TARG " + q + " VAL=" + fmt(th.slew_lower_fall * vdd) + " TD=" + fmt(t.a7) + " FALL=1\n";
    for (const char* m : {"pre_r_", "pre_f_", "end_", "cr_", "tr_", "cf_", "tf_"}) measures.push_back(m + K);
  }
  body += ".end\n";
  const std::string name = what + ", " + std::to_string(points.size()) + " points";
  const std::string deck = deck_head(f, what, points.size()) + body;
  const auto v = run_deck(name, deck, measures);
  std::vector<ClkToQ> out;
  for (size_t k = 0; k < points.size(); ++k) {
    const std::string K = std::to_string(k);
    const double pr = get(v, "pre_r_" + K, name), pf = get(v, "pre_f_" + K, name), e = get(v, "end_" + K, name);
    if (std::fabs(pr) > 0.01 * vdd || std::fabs(pf - vdd) > 0.01 * vdd || std::fabs(e) > 0.01 * vdd)
      throw std::runtime_error("reference deck '" + name + "', point " + K + " (clock slew " + fmt(points[k].clk_slew) +
                               " ns, load " + fmt(points[k].load) + " pF): Q not within 1 % of its rail before an edge (" +
                               fmt(pr) + ", " + fmt(pf) + ", " + fmt(e) + " V; expected 0, " + fmt(vdd) + ", 0)");
    ClkToQ r;
    r.cell_rise = get(v, "cr_" + K, name) / kNs;
    r.cell_fall = get(v, "cf_" + K, name) / kNs;
    r.rise_transition = std::fabs(get(v, "tr_" + K, name)) / kNs / th.slew_derate;
    r.fall_transition = std::fabs(get(v, "tf_" + K, name)) / kNs / th.slew_derate;
    out.push_back(r);
  }
  return out;
}

// ---- the bisection ----

std::vector<SearchResult> bisect_all(const std::vector<SearchSpec>& specs, const ProbeBatch& probe) {
  // Each search's state. Phases: 0 the first probe at start, 1 stepping
  // out, 2 bisecting, 3 done. Invariant in phase 2: probe(fail) failed,
  // probe(pass) passed, fail < pass.
  struct State {
    int phase = 0;
    bool have_fail = false, have_pass = false;
    double fail = 0, pass = 0, step = 0, next = 0;
    int steps = 0, bisections = 0;
    SearchResult r;
  };
  std::vector<State> s(specs.size());
  for (size_t k = 0; k < specs.size(); ++k) {
    if (!(specs[k].coarse_step > 0) || !(specs[k].tolerance > 0) || specs[k].max_bracket_steps < 1 ||
        specs[k].max_bisections < 1)
      throw std::runtime_error("reference: search " + specs[k].what + ": bad step, tolerance or counts");
    s[k].step = specs[k].coarse_step;
    s[k].next = specs[k].start;
  }
  // Bounded: each round advances every unfinished search by one probe, and
  // each search ends (or throws) within 1 + max_bracket_steps + max_bisections.
  for (;;) {
    std::vector<std::pair<size_t, double>> requests;
    for (size_t k = 0; k < s.size(); ++k)
      if (s[k].phase != 3) requests.push_back({k, s[k].next});
    if (requests.empty()) break;
    const auto outcome = probe(requests);
    if (outcome.size() != requests.size())
      throw std::runtime_error("reference: a probe batch gave " + std::to_string(outcome.size()) + " outcomes for " +
                               std::to_string(requests.size()) + " probes");
    for (size_t j = 0; j < requests.size(); ++j) {
      const size_t k = requests[j].first;
      const double x = requests[j].second;
      const bool passed = outcome[j];
      State& st = s[k];
      const SearchSpec& sp = specs[k];
      ++st.r.probes;
      if (passed) {
        if (!st.have_pass || x < st.pass) st.pass = x;
        st.have_pass = true;
      } else {
        if (!st.have_fail || x > st.fail) st.fail = x;
        st.have_fail = true;
      }
      if (st.have_fail && st.have_pass && !(st.fail < st.pass))
        throw std::runtime_error("reference: search " + sp.what + ": a probe failed at " + fmt(st.fail) +
                                 " ns above one that passed at " + fmt(st.pass) + " ns: the outcome is not monotonic");
      if (st.phase == 0 && passed && sp.floor) {
        st.phase = 3;
        st.r.at_floor = true;
        st.r.value = st.r.fail = x;
        continue;
      }
      if (st.phase <= 1) {
        if (st.have_fail && st.have_pass) {
          st.phase = 2;
        } else {
          if (st.phase == 1) st.step *= 2;
          st.phase = 1;
          if (++st.steps > sp.max_bracket_steps)
            throw std::runtime_error("reference: search " + sp.what + ": no bracket within " +
                                     std::to_string(sp.max_bracket_steps) + " steps from " + fmt(sp.start) +
                                     " ns (every probe " + (passed ? "passed, down to " : "failed, up to ") + fmt(x) +
                                     " ns)");
          st.next = passed ? x - st.step : x + st.step;
        }
      }
      if (st.phase == 2) {
        if (st.pass - st.fail <= sp.tolerance) {
          st.phase = 3;
          st.r.value = st.pass;
          st.r.fail = st.fail;
          continue;
        }
        if (++st.bisections > sp.max_bisections)
          throw std::runtime_error("reference: search " + sp.what + ": the bisection did not close within " +
                                   std::to_string(sp.max_bisections) + " probes (" + fmt(st.fail) + " to " +
                                   fmt(st.pass) + " ns)");
        st.next = 0.5 * (st.fail + st.pass);
      }
    }
  }
  std::vector<SearchResult> out;
  for (auto& st : s) out.push_back(st.r);
  return out;
}

// ---- the constraints ----

const char* kind_name(ConstraintKind k) {
  switch (k) {
    case ConstraintKind::setup_rise: return "setup_rising rise_constraint";
    case ConstraintKind::setup_fall: return "setup_rising fall_constraint";
    case ConstraintKind::hold_rise: return "hold_rising rise_constraint";
    case ConstraintKind::hold_fall: return "hold_rising fall_constraint";
    case ConstraintKind::pulse_high: return "min_pulse_width rise_constraint";
    case ConstraintKind::pulse_low: return "min_pulse_width fall_constraint";
  }
  return "?";
}

namespace {

bool is_pulse(ConstraintKind k) { return k == ConstraintKind::pulse_high || k == ConstraintKind::pulse_low; }

// The value Q must take at the probed edge.
bool new_q(const ConstraintPoint& p) {
  switch (p.kind) {
    case ConstraintKind::setup_rise: return true;
    case ConstraintKind::setup_fall: return false;
    case ConstraintKind::hold_rise: return false;  // D rises after the clock; the old D (0) is captured
    case ConstraintKind::hold_fall: return true;
    default: return p.new_value;
  }
}

// The least pulse width whose two ramps do not overlap: the rising ramp's
// part after its threshold plus the falling ramp's part before its own (high
// pulse), or the other parts (low pulse). At 50 % thresholds and equal ramps
// this is one full-swing ramp, where the specification starts the search.
double least_width(const SeqThresholds& th, double clk_slew, bool high) {
  const double rc = ramp_seconds(th, clk_slew, true), fc = ramp_seconds(th, clk_slew, false);
  return high ? (1 - th.input_rise) * rc + (1 - th.input_fall) * fc : th.input_rise * rc + th.input_fall * fc;
}

struct ProbeTimes {
  double edge_start = 0;  // the probed clock rise starts
  double deadline = 0, end = 0;
  bool old_q = false, new_q = false;
};

// One probe's circuit and times (the header's schedule: a precondition
// clock pulse, D, the probed edge; x in ns).
std::pair<CircuitSpec, ProbeTimes> probe_circuit(const Flop& f, const ConstraintSetup& setup, const Probe& pr) {
  const auto& th = f.th;
  const auto& p = pr.point;
  const double rc = ramp_seconds(th, p.clk_slew, true), fc = ramp_seconds(th, p.clk_slew, false);
  const double d_slew = is_pulse(p.kind) ? setup.delay_d_slew : p.d_slew;
  const double rd = ramp_seconds(th, d_slew, true), fd = ramp_seconds(th, d_slew, false);
  const double limit = (1 + setup.degrade_pct / 100) * pr.ref_delay * kNs;
  const double x = pr.x * kNs;
  const double hold_pre = 0.7e-9 + rc;  // the precondition pulse's high time after its ramp (Q settles)
  // "Long before": D's edge ends this long before the clock's starts, so
  // their threshold crossings are at least 0.5 ns plus two half ramps apart,
  // beyond the kit's largest setup time (0.62 ns at 1.5 ns slews) by far.
  const double longb = 0.5e-9 + std::max({rc, fc, rd, fd});
  CircuitSpec c;
  c.load = setup.load;
  ProbeTimes t;
  t.new_q = new_q(p);
  t.old_q = !t.new_q;
  const double a = kStart;
  double T = 0;  // the probed clock rise's threshold crossing
  auto d_ramp = [&](bool to) { return to ? rd : fd; };
  auto d_cross = [&](bool to) { return to ? th.input_rise * rd : (1 - th.input_fall) * fd; };
  switch (p.kind) {
    case ConstraintKind::setup_rise:
    case ConstraintKind::setup_fall: {
      const bool v = t.new_q;
      c.d.initial = !v;
      c.clk.ramp(a, rc, true);
      const double f_end = a + rc + hold_pre + fc;
      c.clk.ramp(a + rc + hold_pre, fc, false);
      T = std::max(f_end + kMargin + th.input_rise * rc, f_end + kMargin + x + d_cross(v));
      c.d.ramp(T - x - d_cross(v), d_ramp(v), v);
      t.edge_start = T - th.input_rise * rc;
      c.clk.ramp(t.edge_start, rc, true);
      break;
    }
    case ConstraintKind::hold_rise:
    case ConstraintKind::hold_fall: {
      const bool u = t.new_q;  // D at the clock; D changes to !u x after it
      c.d.initial = !u;
      c.clk.ramp(a, rc, true);
      const double f_end = a + rc + hold_pre + fc;
      c.clk.ramp(a + rc + hold_pre, fc, false);
      c.d.ramp(f_end + kMargin, d_ramp(u), u);
      const double d1_end = f_end + kMargin + d_ramp(u);
      T = std::max(d1_end + longb + th.input_rise * rc, d1_end + kMargin + d_cross(!u) - x);
      t.edge_start = T - th.input_rise * rc;
      // Two ramps at once would be ordered by start; D's second edge may come
      // before the clock (x < 0) or after it.
      c.clk.ramp(t.edge_start, rc, true);
      c.d.ramp(T + x - d_cross(!u), d_ramp(!u), !u);
      break;
    }
    case ConstraintKind::pulse_high: {
      const bool v = t.new_q;
      if (x < least_width(th, p.clk_slew, true) * (1 - 1e-9))
        throw std::runtime_error("reference: a high pulse of " + ps(x) + " is narrower than its ramps");
      c.d.initial = !v;
      c.clk.ramp(a, rc, true);
      const double f_end = a + rc + hold_pre + fc;
      c.clk.ramp(a + rc + hold_pre, fc, false);
      c.d.ramp(f_end + kMargin, d_ramp(v), v);
      const double d_end = f_end + kMargin + d_ramp(v);
      T = d_end + longb + th.input_rise * rc;
      t.edge_start = T - th.input_rise * rc;
      c.clk.ramp(t.edge_start, rc, true);
      c.clk.ramp(T + x - (1 - th.input_fall) * fc, fc, false);
      break;
    }
    case ConstraintKind::pulse_low: {
      const bool v = t.new_q;
      if (x < least_width(th, p.clk_slew, false) * (1 - 1e-9))
        throw std::runtime_error("reference: a low pulse of " + ps(x) + " is narrower than its ramps");
      c.d.initial = !v;
      c.clk.ramp(a, rc, true);
      c.d.ramp(a + rc + hold_pre, d_ramp(v), v);  // while the clock is high
      const double d_end = a + rc + hold_pre + d_ramp(v);
      const double fall_start = d_end + longb;
      c.clk.ramp(fall_start, fc, false);
      T = cross_fall(fall_start, fc, th.input_fall) + x;
      t.edge_start = T - th.input_rise * rc;
      c.clk.ramp(t.edge_start, rc, true);
      break;
    }
  }
  (void)cross_rise;
  t.deadline = T + limit;
  double end = std::max(T + 2 * limit, T + (1 - th.input_rise) * rc);
  for (const auto& e : c.d.edges) end = std::max(end, e.start + e.ramp);
  for (const auto& e : c.clk.edges) end = std::max(end, e.start + e.ramp);
  t.end = end + 0.2e-9;
  return {c, t};
}

}  // namespace

ProbeDeck probe_deck(const Flop& f, const ConstraintSetup& setup, const std::vector<Probe>& probes) {
  const std::string what = "probes " + f.cell + " at " + f.corner.name;
  if (probes.empty()) throw std::runtime_error("reference: " + what + ": no probe");
  const auto pins = flop_pins(f);
  ProbeDeck deck;
  deck.vdd = f.corner.voltage;
  deck.out_rise_v = f.th.output_rise * deck.vdd;
  deck.out_fall_v = f.th.output_fall * deck.vdd;
  deck.probes = probes;
  std::string body;
  std::vector<ProbeTimes> times;
  double t_stop = 0;
  for (size_t k = 0; k < probes.size(); ++k) {
    const auto& pr = probes[k];
    if (!(pr.ref_delay > 0)) throw std::runtime_error("reference: " + what + ": probe without a reference CLK->Q");
    auto [c, t] = probe_circuit(f, setup, pr);
    const std::string K = std::to_string(k);
    char line[256];
    std::snprintf(line, sizeof line, "* probe %s: %s, clock slew %.6g ns, D slew %.6g ns, new Q %d, x %.6g ns\n",
                  K.c_str(), kind_name(pr.point.kind), pr.point.clk_slew, pr.point.d_slew, t.new_q ? 1 : 0, pr.x);
    body += line + write_circuit(f, pins, K, c);
    times.push_back(t);
    deck.deadline_after_edge.push_back(t.deadline - t.edge_start);
    t_stop = std::max(t_stop, t.end);
  }
  body += ".tran 0.1p " + fmt(t_stop) + " 0 " + fmt(setup.max_step_ps * 1e-12) + "\n";
  for (size_t k = 0; k < probes.size(); ++k) {
    const std::string K = std::to_string(k), q = "v(q_" + K + ")";
    body += ".measure tran pre_" + K + " FIND " + q + " AT=" + fmt(times[k].edge_start - kBefore) + "\n";
    body += ".measure tran dl_" + K + " FIND " + q + " AT=" + fmt(times[k].deadline) + "\n";
    body += ".measure tran end_" + K + " FIND " + q + " AT=" + fmt(times[k].end - kBefore) + "\n";
    for (const char* m : {"pre_", "dl_", "end_"}) deck.measures.push_back(m + K);
  }
  body += ".end\n";
  deck.name = what + ", " + std::to_string(probes.size()) + " probes";
  deck.text = deck_head(f, what, probes.size()) + body;
  return deck;
}

std::vector<bool> probe_outcomes(const ProbeDeck& deck, const std::map<std::string, double>& v) {
  std::vector<bool> out;
  for (size_t k = 0; k < deck.probes.size(); ++k) {
    const std::string K = std::to_string(k);
    const auto& pr = deck.probes[k];
    const bool nq = new_q(pr.point);
    const double pre = get(v, "pre_" + K, deck.name), dl = get(v, "dl_" + K, deck.name), end = get(v, "end_" + K, deck.name);
    const double old_rail = nq ? 0.0 : deck.vdd;
    if (std::fabs(pre - old_rail) > 0.1 * deck.vdd)
      throw std::runtime_error("reference deck '" + deck.name + "', probe " + K + " (" + kind_name(pr.point.kind) +
                               ", clock slew " + fmt(pr.point.clk_slew) + " ns, D slew " + fmt(pr.point.d_slew) +
                               " ns, x " + fmt(pr.x) + " ns): Q at " + fmt(pre) + " V before the probed edge, not its old value " +
                               fmt(old_rail) + " V: the precondition pulse did not set it");
    // The header's output threshold at the deadline; 90 % / 10 % of the
    // supply at the end (the specification's).
    const bool at_deadline = nq ? dl > deck.out_rise_v : dl < deck.out_fall_v;
    const bool at_end = nq ? end > 0.9 * deck.vdd : end < 0.1 * deck.vdd;
    out.push_back(at_deadline && at_end);
  }
  return out;
}


// ---- one ngspice process for a set of probes ----

namespace {

std::string fmt17(double v) {
  char b[64];
  std::snprintf(b, sizeof b, "%.17g", v);
  return b;
}

// The values of a PWL source's vector (time, level pairs), times to 17
// digits, as `alter @v[pwl] = [ ... ]` takes them.
std::string pwl_vector(const Signal& s, double vdd) {
  std::string out = "0 " + fmt17(s.initial ? vdd : 0.0);
  bool level = s.initial;
  for (const auto& e : s.edges) {
    out += " " + fmt17(e.start) + " " + fmt17(level ? vdd : 0.0) + " " + fmt17(e.start + e.ramp) + " " +
           fmt17(e.to ? vdd : 0.0);
    level = e.to;
  }
  return out;
}

}  // namespace

// An ngspice process in pipe mode (`ngspice -p`: commands on its stdin, its
// output, stderr joined, on its stdout), in a fresh folder beside the
// reference's .spiceinit. Each command batch ends with `echo <sentinel>`;
// the output up to the line that is the sentinel alone is the batch's.
// Throws, naming the session, when ngspice cannot be started or its output
// ends before the sentinel (it died or is not on PATH).
class NgspiceSession {
 public:
  NgspiceSession(const std::string& name, const std::string& deck) : name_(name) {
    const char* tmp = std::getenv("TMPDIR");
    std::string pattern = std::string(tmp && *tmp ? tmp : "/tmp") + "/tockchar-ref-session-XXXXXX";
    std::vector<char> buf(pattern.begin(), pattern.end());
    buf.push_back('\0');
    if (!::mkdtemp(buf.data())) throw std::runtime_error("reference session '" + name_ + "': cannot make a folder");
    dir_ = buf.data();
    for (const auto& [file, text] : {std::pair<std::string, std::string>{"deck.sp", deck}, {".spiceinit", spiceinit_text()}}) {
      std::ofstream out(dir_ + "/" + file);
      out << text;
      if (!out) throw std::runtime_error("reference session '" + name_ + "': cannot write " + file);
    }
    int in[2], out[2];
    if (::pipe(in) != 0 || ::pipe(out) != 0) throw std::runtime_error("reference session '" + name_ + "': no pipe");
    pid_ = ::fork();
    if (pid_ < 0) throw std::runtime_error("reference session '" + name_ + "': cannot fork");
    if (pid_ == 0) {
      ::dup2(in[0], 0);
      ::dup2(out[1], 1);
      ::dup2(out[1], 2);
      ::close(in[0]);
      ::close(in[1]);
      ::close(out[0]);
      ::close(out[1]);
      if (::chdir(dir_.c_str()) != 0) ::_exit(126);
      ::execlp("ngspice", "ngspice", "-p", static_cast<char*>(nullptr));
      ::_exit(127);
    }
    ::close(in[0]);
    ::close(out[1]);
    to_ = ::fdopen(in[1], "w");
    from_ = ::fdopen(out[0], "r");
    if (!to_ || !from_) throw std::runtime_error("reference session '" + name_ + "': fdopen");
    const std::string loaded = run("source deck.sp");
    if (loaded.find("Circuit:") == std::string::npos)
      throw std::runtime_error("reference session '" + name_ + "': the deck did not load:" + loaded);
  }
  ~NgspiceSession() {
    if (to_) {
      std::fputs("quit\n", to_);
      std::fclose(to_);
    }
    if (from_) {
      // Drain until ngspice exits.
      char b[4096];
      while (std::fgets(b, sizeof b, from_)) {
      }
      std::fclose(from_);
    }
    if (pid_ > 0) {
      int status = 0;
      ::waitpid(pid_, &status, 0);
    }
    std::error_code ec;
    if (!dir_.empty()) fs::remove_all(dir_, ec);
  }
  NgspiceSession(const NgspiceSession&) = delete;
  NgspiceSession& operator=(const NgspiceSession&) = delete;

  // Sends `commands` (newline separated) and returns their output.
  std::string run(const std::string& commands) {
    const std::string sentinel = "@@tockchar-reference-" + std::to_string(++count_);
    std::string text = commands;
    if (!text.empty() && text.back() != '\n') text += '\n';
    text += "echo " + sentinel + "\n";
    if (std::fputs(text.c_str(), to_) < 0 || std::fflush(to_) != 0)
      throw std::runtime_error("reference session '" + name_ + "': ngspice's input is closed");
    std::string output;
    char b[8192];
    std::string line;
    while (std::fgets(b, sizeof b, from_)) {
      line += b;
      if (line.back() != '\n') continue;
      std::string l = line.substr(0, line.size() - 1);
      if (!l.empty() && l.back() == '\r') l.pop_back();
      line.clear();
      if (l == sentinel) return output;
      output += l + "\n";
    }
    throw std::runtime_error("reference session '" + name_ + "': ngspice's output ended before the batch did (is ngspice on PATH?):" +
                             output.substr(output.size() > 2000 ? output.size() - 2000 : 0));
  }

 private:
  std::string name_, dir_;
  pid_t pid_ = -1;
  FILE* to_ = nullptr;
  FILE* from_ = nullptr;
  int count_ = 0;
};

std::vector<bool> SessionProbes::round(const std::vector<Probe>& probes) {
  std::vector<bool> out;
  for (const auto& p : probes) out.push_back(one(p));
  return out;
}

bool SessionProbes::one(const Probe& pr) {
  const std::string what = "probes " + flop_.cell + " at " + flop_.corner.name;
  if (!(pr.ref_delay > 0)) throw std::runtime_error("reference: " + what + ": probe without a reference CLK->Q");
  if (!session_) {
    // The circuit of the first probe, without its transient: every later
    // probe sets the two sources.
    const auto deck = probe_deck(flop_, setup_, {pr});
    const auto t0 = std::chrono::steady_clock::now();
    session_ = std::make_shared<NgspiceSession>(what, deck.text.substr(0, deck.text.rfind(".tran")) + ".end\n");
    load_seconds_ = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  }
  const auto t0 = std::chrono::steady_clock::now();
  struct Lap {
    std::chrono::steady_clock::time_point t0;
    double& into;
    ~Lap() { into += std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count(); }
  } lap{t0, probe_seconds_};
  ProbeDeck round;
  round.vdd = flop_.corner.voltage;
  round.out_rise_v = flop_.th.output_rise * round.vdd;
  round.out_fall_v = flop_.th.output_fall * round.vdd;
  char name[256];
  std::snprintf(name, sizeof name, "%s (session probe %d: %s, clock slew %.6g ns, D slew %.6g ns, x %.9g ns)", what.c_str(),
                ++probes_, kind_name(pr.point.kind), pr.point.clk_slew, pr.point.d_slew, pr.x);
  round.name = name;
  const auto [c, t] = probe_circuit(flop_, setup_, pr);
  const std::string q = "v(q_0)";
  // `reset` first: a fresh initial state every transient (XSPICE's digital
  // models otherwise carry their state from the last transient into the
  // next: the ideal flop, tests/cases/reference/ideal_flop.spice, kept Q at
  // 0 through a later probe's precondition pulse).
  session_->run("reset\nalter @vclk_0[pwl] = [ " + pwl_vector(c.clk, round.vdd) + " ]\n" + "alter @vd_0[pwl] = [ " +
                pwl_vector(c.d, round.vdd) + " ]\n");
  std::string meas = "meas tran pre_0 find " + q + " at=" + fmt17(t.edge_start - kBefore) + "\n" + "meas tran dl_0 find " +
                     q + " at=" + fmt17(t.deadline) + "\n" + "meas tran end_0 find " + q + " at=" + fmt17(t.end - kBefore) +
                     "\n";
  round.measures = {"pre_0", "dl_0", "end_0"};
  round.probes = {pr};
  round.deadline_after_edge.assign(1, t.deadline - t.edge_start);
  // A transient that stops with "Timestep too small" is run again with its
  // maximum step times 0.97, then 0.97^2 (off the time grid the first fell
  // on), at most twice; one that still stops throws.
  double step = setup_.max_step_ps * 1e-12;
  for (int attempt = 0;; ++attempt) {
    const std::string out = session_->run("tran 0.1p " + fmt17(t.end) + " 0 " + fmt17(step) + "\n" + meas + "destroy all\n");
    ++transients_;
    try {
      return probe_outcomes(round, read_measures(out, 0, round.name, round.measures)).at(0);
    } catch (const std::runtime_error& e) {
      if (attempt >= 2 || std::string(e.what()).find("imestep too small") == std::string::npos) throw;
      step *= 0.97;
    }
  }
}

int SessionProbes::transients() const { return transients_; }

std::vector<ConstraintResult> constraints(const Flop& f, const ConstraintSetup& setup,
                                          const std::vector<ConstraintPoint>& points) {
  if (points.empty()) throw std::runtime_error("reference: constraints of " + f.cell + ": no points");
  // The reference CLK->Q at each distinct clock slew, D far from the edge,
  // at the constraint load.
  std::vector<double> slews;
  for (const auto& p : points)
    if (std::find(slews.begin(), slews.end(), p.clk_slew) == slews.end()) slews.push_back(p.clk_slew);
  std::vector<ClkPoint> cps;
  for (double c : slews) cps.push_back({c, setup.load});
  const auto ref = clk_to_q(f, cps, setup.delay_d_slew);
  auto ref_of = [&](const ConstraintPoint& p) {
    const size_t j = std::find(slews.begin(), slews.end(), p.clk_slew) - slews.begin();
    return new_q(p) ? ref[j].cell_rise : ref[j].cell_fall;
  };
  std::vector<SearchSpec> specs;
  for (const auto& p : points) {
    SearchSpec s;
    char what[200];
    std::snprintf(what, sizeof what, "%s of %s at %s (clock slew %.6g ns, D slew %.6g ns%s)", kind_name(p.kind),
                  f.cell.c_str(), f.corner.name.c_str(), p.clk_slew, p.d_slew,
                  is_pulse(p.kind) ? (p.new_value ? ", capturing 1" : ", capturing 0") : "");
    s.what = what;
    if (is_pulse(p.kind)) {
      s.floor = true;
      s.start = least_width(f.th, p.clk_slew, p.kind == ConstraintKind::pulse_high) / kNs;
    }
    specs.push_back(s);
  }
  // The searches in `setup.groups` groups (search k in group k % groups),
  // each group in its own thread with its own ngspice process (SessionProbes:
  // the models loaded once, one transient a round).
  const size_t groups = std::max<size_t>(1, std::min(setup.groups, specs.size()));
  std::vector<std::future<std::vector<SearchResult>>> futures;
  std::vector<std::vector<size_t>> members(groups);
  for (size_t k = 0; k < specs.size(); ++k) members[k % groups].push_back(k);
  for (size_t g = 0; g < groups; ++g) {
    futures.push_back(std::async(std::launch::async, [&, g] {
      std::vector<SearchSpec> mine;
      for (size_t k : members[g]) mine.push_back(specs[k]);
      SessionProbes session(f, setup);
      auto batch = [&](const std::vector<std::pair<size_t, double>>& requests) {
        std::vector<Probe> probes;
        for (const auto& [j, x] : requests) probes.push_back({points[members[g][j]], x, ref_of(points[members[g][j]])});
        return session.round(probes);
      };
      return bisect_all(mine, batch);
    }));
  }
  std::vector<SearchResult> found(specs.size());
  for (size_t g = 0; g < groups; ++g) {
    const auto r = futures[g].get();
    for (size_t j = 0; j < r.size(); ++j) found[members[g][j]] = r[j];
  }
  std::vector<ConstraintResult> out;
  for (size_t k = 0; k < points.size(); ++k) out.push_back({points[k], found[k].value, ref_of(points[k]), found[k]});
  return out;
}

// ---- power and leakage ----

namespace {

// The energy VPWR and VPB deliver in [t0, t1] of circuit K, pJ, from the
// meters read at t0, the window's last quarter's start and t1. Throws when the
// last quarter holds more than 1e-3 of the window's energy and more than
// 1e-4 pJ (the combinational reference's settledness, in its words).
struct MeterWindow {
  double t0, t1;
};

void meter_measures(const std::string& K, const std::string& tag, const MeterWindow& w, const std::vector<std::string>& power,
                    std::string& body, std::vector<std::string>& measures) {
  const double at[3] = {w.t0, w.t0 + 0.75 * (w.t1 - w.t0), w.t1};
  for (const auto& P : power)
    for (int j = 0; j < 3; ++j) {
      const std::string m = "mq_" + K + "_" + tag + "_" + P + "_" + std::to_string(j);
      body += ".measure tran " + m + " FIND v(q_" + K + "_" + P + ") AT=" + fmt(at[j]) + "\n";
      measures.push_back(m);
    }
}

double window_energy(const std::map<std::string, double>& v, const std::string& K, const std::string& tag,
                     const std::vector<std::string>& power, double vdd, const std::string& deck, const std::string& at) {
  double total = 0;
  std::vector<double> late;
  for (const auto& P : power) {
    double q[3];
    for (int j = 0; j < 3; ++j) q[j] = get(v, "mq_" + K + "_" + tag + "_" + P + "_" + std::to_string(j), deck);
    total += vdd * (q[2] - q[0]);
    late.push_back(vdd * (q[2] - q[1]));
  }
  for (size_t j = 0; j < late.size(); ++j)
    if (std::fabs(late[j]) > std::max(1e-3 * std::fabs(total), 1e-4))
      throw std::runtime_error("reference deck '" + deck + "', " + at + ": the supply current has not settled in window " +
                               tag + ": " + power[j] + " delivered " + fmt(late[j]) + " pJ in its last quarter of " +
                               fmt(total) + " pJ in all");
  return total;
}

std::vector<std::string> power_pins(const std::vector<std::string>& pins) {
  std::vector<std::string> out;
  for (const auto& p : pins)
    if (is_power_pin(p)) out.push_back(lower(p));
  if (out.empty()) throw std::runtime_error("reference: the flop has no VPWR or VPB pin");
  return out;
}

// The level measure of Q at `t`, and its check.
void level_measure(const std::string& name, const std::string& K, double t, std::string& body,
                   std::vector<std::string>& measures) {
  body += ".measure tran " + name + " FIND v(q_" + K + ") AT=" + fmt(t) + "\n";
  measures.push_back(name);
}

void expect_level(const std::map<std::string, double>& v, const std::string& name, bool high, double vdd, double frac,
                  const std::string& deck, const std::string& at) {
  const double x = get(v, name, deck);
  if (std::fabs(x - (high ? vdd : 0.0)) > frac * vdd)
    throw std::runtime_error("reference deck '" + deck + "', " + at + ": Q at " + fmt(x) + " V at " + name +
                             ", expected " + (high ? "the supply" : "0 V"));
}

// The time a window after an edge is held: 5 ns plus two ramps plus 100 ns
// per pF of load (the combinational reference's 8 ns less: a flip-flop's
// edge settles within it; the settledness check fails any that does not).
double window_hold(double ramp, double load_pf) { return 5e-9 + 2 * ramp + 100e-9 * load_pf; }

}  // namespace

std::vector<ClockPinEnergy> clock_pin_energy(const Flop& f, const EnergySetup& setup, const std::vector<double>& clk_slews) {
  const std::string what = "clock pin energy " + f.cell + " at " + f.corner.name;
  if (clk_slews.empty()) throw std::runtime_error("reference: " + what + ": no slews");
  const auto pins = flop_pins(f);
  const auto power = power_pins(pins);
  const double vdd = f.corner.voltage;
  std::string body, meas;
  std::vector<std::string> measures;
  double t_stop = 0;
  std::string tail;
  // Circuit 2j + d: slew j, D = Q = d. Clock pulses: the first sets Q, the
  // second's rising and falling edges are the windows.
  for (size_t j = 0; j < clk_slews.size(); ++j)
    for (int dq = 0; dq < 2; ++dq) {
      const double rc = ramp_seconds(f.th, clk_slews[j], true), fc = ramp_seconds(f.th, clk_slews[j], false);
      const double H = window_hold(std::max(rc, fc), setup.load);
      CircuitSpec c;
      c.meters = true;
      c.load = setup.load;
      c.d.initial = dq == 1;
      const double a1 = kStart, a2 = a1 + rc + H, a3 = a2 + fc + H, a4 = a3 + rc + H, end = a4 + fc + H;
      c.clk.ramp(a1, rc, true);
      c.clk.ramp(a2, fc, false);
      c.clk.ramp(a3, rc, true);
      c.clk.ramp(a4, fc, false);
      const std::string K = std::to_string(2 * j + dq);
      body += "* circuit " + K + ": clock slew " + fmt(clk_slews[j]) + " ns, D = Q = " + std::to_string(dq) + "\n";
      body += write_circuit(f, pins, K, c);
      meter_measures(K, "r", {a3, a4}, power, tail, measures);
      meter_measures(K, "f", {a4, end}, power, tail, measures);
      level_measure("lq0_" + K, K, a3 - kBefore, tail, measures);
      level_measure("lq1_" + K, K, a4 - kBefore, tail, measures);
      level_measure("lq2_" + K, K, end - kBefore, tail, measures);
      t_stop = std::max(t_stop, end);
    }
  body += ".tran 0.1p " + fmt(t_stop) + " 0 1p\n" + tail + ".end\n";
  const std::string name = what + ", " + std::to_string(2 * clk_slews.size()) + " circuits";
  const auto v = run_deck(name, deck_head(f, what, 2 * clk_slews.size()) + body, measures);
  std::vector<ClockPinEnergy> out;
  for (size_t j = 0; j < clk_slews.size(); ++j) {
    ClockPinEnergy e;
    e.clk_slew = clk_slews[j];
    for (int dq = 0; dq < 2; ++dq) {
      const std::string K = std::to_string(2 * j + dq), at = "circuit " + K;
      for (const char* l : {"lq0_", "lq1_", "lq2_"}) expect_level(v, l + K, dq == 1, vdd, 0.01, name, at);
      const double r = window_energy(v, K, "r", power, vdd, name, at), fl = window_energy(v, K, "f", power, vdd, name, at);
      (dq ? e.rise_q1 : e.rise_q0) = r;
      (dq ? e.fall_q1 : e.fall_q0) = fl;
    }
    e.rise = 0.5 * (e.rise_q0 + e.rise_q1);
    e.fall = 0.5 * (e.fall_q0 + e.fall_q1);
    out.push_back(e);
  }
  return out;
}

std::vector<DataPinEnergy> data_pin_energy(const Flop& f, const EnergySetup& setup, const std::vector<double>& d_slews) {
  const std::string what = "data pin energy " + f.cell + " at " + f.corner.name;
  if (d_slews.empty()) throw std::runtime_error("reference: " + what + ": no slews");
  const auto pins = flop_pins(f);
  const auto power = power_pins(pins);
  const double vdd = f.corner.voltage;
  std::string body, tail;
  std::vector<std::string> measures;
  double t_stop = 0;
  for (size_t j = 0; j < d_slews.size(); ++j) {
    const double rc = ramp_seconds(f.th, setup.clk_slew_for_d, true), fc = ramp_seconds(f.th, setup.clk_slew_for_d, false);
    const double rd = ramp_seconds(f.th, d_slews[j], true), fd = ramp_seconds(f.th, d_slews[j], false);
    const double Hc = window_hold(std::max(rc, fc), setup.load), H = window_hold(std::max(rd, fd), setup.load);
    CircuitSpec c;
    c.meters = true;
    c.load = setup.load;
    c.d.initial = false;
    // A clock pulse captures D = 0 (Q = 0); with the clock low, D rises and
    // falls: the two windows.
    const double a1 = kStart, a2 = a1 + rc + Hc, a3 = a2 + fc + Hc, a4 = a3 + rd + H, end = a4 + fd + H;
    c.clk.ramp(a1, rc, true);
    c.clk.ramp(a2, fc, false);
    c.d.ramp(a3, rd, true);
    c.d.ramp(a4, fd, false);
    const std::string K = std::to_string(j);
    body += "* circuit " + K + ": D slew " + fmt(d_slews[j]) + " ns, clock low, Q = 0\n";
    body += write_circuit(f, pins, K, c);
    meter_measures(K, "r", {a3, a4}, power, tail, measures);
    meter_measures(K, "f", {a4, end}, power, tail, measures);
    level_measure("lq0_" + K, K, a3 - kBefore, tail, measures);
    level_measure("lq1_" + K, K, a4 - kBefore, tail, measures);
    level_measure("lq2_" + K, K, end - kBefore, tail, measures);
    t_stop = std::max(t_stop, end);
  }
  body += ".tran 0.1p " + fmt(t_stop) + " 0 1p\n" + tail + ".end\n";
  const std::string name = what + ", " + std::to_string(d_slews.size()) + " circuits";
  const auto v = run_deck(name, deck_head(f, what, d_slews.size()) + body, measures);
  std::vector<DataPinEnergy> out;
  for (size_t j = 0; j < d_slews.size(); ++j) {
    const std::string K = std::to_string(j), at = "circuit " + K;
    for (const char* l : {"lq0_", "lq1_", "lq2_"}) expect_level(v, l + K, false, vdd, 0.01, name, at);
    out.push_back({d_slews[j], window_energy(v, K, "r", power, vdd, name, at), window_energy(v, K, "f", power, vdd, name, at)});
  }
  return out;
}

std::vector<QPower> q_power(const Flop& f, const EnergySetup& setup, const std::vector<ClkPoint>& points) {
  const std::string what = "Q power " + f.cell + " at " + f.corner.name;
  if (points.empty()) throw std::runtime_error("reference: " + what + ": no points");
  const auto pins = flop_pins(f);
  const auto power = power_pins(pins);
  const double vdd = f.corner.voltage;
  std::string body, tail;
  std::vector<std::string> measures;
  double t_stop = 0;
  const double rd = ramp_seconds(f.th, setup.d_slew, true), fd = ramp_seconds(f.th, setup.d_slew, false);
  for (size_t k = 0; k < points.size(); ++k) {
    const auto& p = points[k];
    const double rc = ramp_seconds(f.th, p.clk_slew, true), fc = ramp_seconds(f.th, p.clk_slew, false);
    const double H = window_hold(std::max(rc, fc), p.load), S = 1e-9 + 2 * std::max({rc, fc, rd, fd});
    CircuitSpec c;
    c.meters = true;
    c.load = p.load;
    c.d.initial = false;
    // Pulse 1 sets Q = 0; D rises; pulse 2's rising edge raises Q (window
    // [a4, a5]); D falls; pulse 3's rising edge lowers Q (window [a7, a8]).
    const double a1 = kStart, a2 = a1 + rc + H, a3 = a2 + fc + S, a4 = a3 + rd + S, a5 = a4 + rc + H, a6 = a5 + fc + S,
                 a7 = a6 + fd + S, a8 = a7 + rc + H, end = a8 + fc + H;
    c.clk.ramp(a1, rc, true);
    c.clk.ramp(a2, fc, false);
    c.d.ramp(a3, rd, true);
    c.clk.ramp(a4, rc, true);
    c.clk.ramp(a5, fc, false);
    c.d.ramp(a6, fd, false);
    c.clk.ramp(a7, rc, true);
    c.clk.ramp(a8, fc, false);
    const std::string K = std::to_string(k);
    body += "* circuit " + K + ": clock slew " + fmt(p.clk_slew) + " ns, load " + fmt(p.load) + " pF\n";
    body += write_circuit(f, pins, K, c);
    meter_measures(K, "r", {a4, a5}, power, tail, measures);
    meter_measures(K, "f", {a7, a8}, power, tail, measures);
    level_measure("lq0_" + K, K, a4 - kBefore, tail, measures);
    level_measure("lq1_" + K, K, a5 - kBefore, tail, measures);
    level_measure("lq2_" + K, K, a7 - kBefore, tail, measures);
    level_measure("lq3_" + K, K, a8 - kBefore, tail, measures);
    t_stop = std::max(t_stop, end);
  }
  body += ".tran 0.1p " + fmt(t_stop) + " 0 1p\n" + tail + ".end\n";
  const std::string name = what + ", " + std::to_string(points.size()) + " circuits";
  const auto v = run_deck(name, deck_head(f, what, points.size()) + body, measures);
  std::vector<double> slews;
  for (const auto& p : points)
    if (std::find(slews.begin(), slews.end(), p.clk_slew) == slews.end()) slews.push_back(p.clk_slew);
  const auto clock = clock_pin_energy(f, setup, slews);
  std::vector<QPower> out;
  for (size_t k = 0; k < points.size(); ++k) {
    const std::string K = std::to_string(k), at = "circuit " + K;
    expect_level(v, "lq0_" + K, false, vdd, 0.01, name, at);
    expect_level(v, "lq1_" + K, true, vdd, 0.01, name, at);
    expect_level(v, "lq2_" + K, true, vdd, 0.01, name, at);
    expect_level(v, "lq3_" + K, false, vdd, 0.01, name, at);
    QPower q;
    q.point = points[k];
    q.energy_rise = window_energy(v, K, "r", power, vdd, name, at);
    q.energy_fall = window_energy(v, K, "f", power, vdd, name, at);
    q.half_cv2 = 0.5 * points[k].load * vdd * vdd;  // pF V^2 = pJ
    q.clock_rise = clock[std::find(slews.begin(), slews.end(), points[k].clk_slew) - slews.begin()].rise;
    q.rise_power = q.energy_rise - q.half_cv2 - q.clock_rise;
    q.fall_power = q.energy_fall - q.half_cv2 - q.clock_rise;
    out.push_back(q);
  }
  return out;
}

namespace {

// The .subckt block of `cell` in `netlist`, '+' continuation lines joined,
// comments dropped; one string a device line. Throws when the file or the
// subcircuit is missing, or the block has no .ends.
std::vector<std::string> subckt_device_lines(const std::string& netlist, const std::string& cell) {
  std::ifstream in(netlist);
  if (!in) throw std::runtime_error("reference: cannot read " + netlist);
  std::vector<std::string> joined;
  std::string line;
  while (std::getline(in, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    const auto first = line.find_first_not_of(" \t");
    if (first == std::string::npos || line[first] == '*') continue;
    if (line[first] == '+') {
      if (joined.empty()) throw std::runtime_error("reference: " + netlist + ": a '+' line continues nothing");
      joined.back() += " " + line.substr(first + 1);
    } else {
      joined.push_back(line.substr(first));
    }
  }
  std::vector<std::string> out;
  bool inside = false, found = false, closed = false;
  for (auto l : joined) {
    // An inline comment ('$' or ';' after white space) ends the line.
    for (const char* c : {" $", "\t$", " ;", "\t;"})
      if (auto p = l.find(c); p != std::string::npos) l.erase(p);
    std::istringstream ls(l);
    std::string w0, w1;
    ls >> w0 >> w1;
    if (!inside) {
      if (iequal(w0, ".subckt") && iequal(w1, cell)) inside = found = true;
      continue;
    }
    if (iequal(w0, ".ends")) {
      closed = true;
      break;
    }
    out.push_back(l);
  }
  if (!found) throw std::runtime_error("reference: " + netlist + " has no .subckt " + cell);
  if (!closed) throw std::runtime_error("reference: " + netlist + ": .subckt " + cell + " has no .ends");
  return out;
}

}  // namespace

std::vector<std::string> internal_nodes(const std::string& netlist, const std::string& cell) {
  const auto ports = subckt_pins(netlist, cell);
  std::set<std::string> port_set;
  for (const auto& p : ports) port_set.insert(lower(p));
  std::set<std::string> nodes;
  for (auto l : subckt_device_lines(netlist, cell)) {
    // "w = 1" is "w=1".
    for (std::string::size_type p; (p = l.find(" =")) != std::string::npos;) l.erase(p, 1);
    for (std::string::size_type p; (p = l.find("= ")) != std::string::npos;) l.erase(p + 1, 1);
    std::istringstream ls(l);
    std::vector<std::string> w;
    for (std::string t; ls >> t;) w.push_back(t);
    const char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(w[0][0])));
    // The node tokens: after the name, up to the model (X: the last token
    // without '=', the subcircuit), or a device's fixed count.
    size_t n = 0;
    if (kind == 'x') {
      size_t last = w.size();
      while (last > 1 && w[last - 1].find('=') != std::string::npos) --last;
      if (last < 3) throw std::runtime_error("reference: " + netlist + ": a subcircuit call without nodes: " + l);
      n = last - 2;
    } else if (kind == 'm') {
      n = 4;
    } else if (kind == 'c' || kind == 'r' || kind == 'd' || kind == 'l') {
      n = 2;
    } else if (w[0][0] == '.') {
      throw std::runtime_error("reference: " + netlist + ": a control line inside .subckt " + cell + ": " + l);
    } else {
      throw std::runtime_error("reference: " + netlist + ": a device the reference does not read inside .subckt " + cell +
                               ": " + l);
    }
    if (w.size() < n + 2) throw std::runtime_error("reference: " + netlist + ": a device line too short: " + l);
    for (size_t k = 1; k <= n; ++k) {
      const std::string node = lower(w[k]);
      if (node != "0" && node != "gnd" && !port_set.count(node)) nodes.insert(node);
    }
  }
  return {nodes.begin(), nodes.end()};
}

std::vector<FlopLeakage> flop_leakage(const Flop& f) {
  const std::string what = "leakage " + f.cell + " at " + f.corner.name;
  const auto pins = flop_pins(f);
  const std::string netlist = fs::absolute(f.netlist).lexically_normal().string();
  const auto inner = internal_nodes(netlist, f.cell);
  if (inner.empty()) throw std::runtime_error("reference: " + what + ": the subcircuit has no internal node");
  const double vdd = f.corner.voltage;
  // Step 1, a transient a state: fast edges (10 ps slew) put the flop in the
  // state, then every internal node's voltage is read 10 ns after the last
  // edge (the storage nodes are at their rails well before; the nodes that
  // charge through subthreshold currents are only a starting point for the
  // operating point below).
  const double r = ramp_seconds(f.th, 0.01, true), fr = ramp_seconds(f.th, 0.01, false);
  std::string body, tail;
  std::vector<std::string> measures;
  std::vector<FlopLeakage> states;
  double t_stop = 0;
  for (int code = 0; code < 8; ++code) {
    FlopLeakage s;
    s.clk = code & 4;
    s.d = code & 2;
    s.q = code & 1;
    s.when = std::string(s.clk ? "" : "!") + f.clock + "&" + (s.d ? "" : "!") + f.data + "&" + (s.q ? "" : "!") + f.output;
    CircuitSpec c;
    c.d.initial = s.q;
    double t = kStart;
    c.clk.ramp(t, r, true);  // captures D = the state's Q
    t += r + 2e-9;
    if (!s.clk) {
      c.clk.ramp(t, fr, false);
      t += fr + 2e-9;
    }
    if (s.d != s.q) {
      c.d.ramp(t, s.d ? r : fr, s.d);
      t += r + 2e-9;
    }
    const double read = t + 10e-9;
    const std::string K = std::to_string(code);
    body += "* state " + K + ": " + s.when + "\n" + write_circuit(f, pins, K, c);
    level_measure("lq_" + K, K, read, tail, measures);
    for (size_t n = 0; n < inner.size(); ++n) {
      const std::string m = "ln_" + K + "_" + std::to_string(n);
      tail += ".measure tran " + m + " FIND v(xcell_" + K + "." + inner[n] + ") AT=" + fmt(read) + "\n";
      measures.push_back(m);
    }
    states.push_back(s);
    t_stop = std::max(t_stop, read + 1e-12);
  }
  body += ".tran 1p " + fmt(t_stop) + " 0 20p\n" + tail + ".end\n";
  const std::string tname = what + ", 8 states, the transient that sets them";
  const auto tv = run_deck(tname, deck_head(f, what + " (setting the states)", 8) + body, measures);

  // Step 2, one DC operating point (a one-step sweep of a dummy source, so
  // the measures read it), the sources held at each state's levels, Q open,
  // every internal node and Q given the transient's voltage by .nodeset (the
  // latches are bistable: the nodesets pick the state, the solution is the
  // circuit's own). gmin 1e-15, as the combinational reference's leakage.
  std::string dc = "vdummy_dc dummy_dc 0 0\nrdummy_dc dummy_dc 0 1\n";
  std::vector<std::string> dm;
  for (int code = 0; code < 8; ++code) {
    const auto& s = states[code];
    const std::string K = std::to_string(code), at = "state " + s.when;
    expect_level(tv, "lq_" + K, s.q, vdd, 0.1, tname, at);
    CircuitSpec c;
    c.clk.initial = s.clk;
    c.d.initial = s.d;
    dc += "* state " + K + ": " + s.when + "\n" + write_circuit(f, pins, K, c);
    dc += ".nodeset v(q_" + K + ")=" + fmt(get(tv, "lq_" + K, tname)) + "\n";
    for (size_t n = 0; n < inner.size(); ++n)
      dc += ".nodeset v(xcell_" + K + "." + inner[n] + ")=" + fmt(get(tv, "ln_" + K + "_" + std::to_string(n), tname)) + "\n";
    auto meas = [&](const std::string& m, const std::string& expr) {
      dc += ".measure dc " + m + " FIND " + expr + " AT=0\n";
      dm.push_back(m);
    };
    for (const auto& p : pins) {
      if (iequal(p, f.output)) continue;
      const std::string src = is_power_pin(p) || is_ground_pin(p) ? "vs_" + K + "_" + lower(p)
                              : iequal(p, f.clock)                 ? "vs_" + K + "_clk"
                                                                   : "vs_" + K + "_d";
      meas("li_" + K + "_" + lower(p), "i(" + src + ")");
    }
    meas("lq_" + K, "v(q_" + K + ")");
    for (size_t n = 0; n < inner.size(); ++n) meas("ln_" + K + "_" + std::to_string(n), "v(xcell_" + K + "." + inner[n] + ")");
  }
  dc += ".dc vdummy_dc 0 1 1\n.end\n";
  const std::string name = what + ", 8 states, the operating point";
  const auto v = run_deck(name, deck_head(f, what + " (operating point)", 8, " gmin=1e-15") + dc, dm);
  for (int code = 0; code < 8; ++code) {
    auto& s = states[code];
    const std::string K = std::to_string(code), at = "state " + s.when;
    expect_level(v, "lq_" + K, s.q, vdd, 0.1, name, at);
    // The operating point is the state the transient set: every internal node
    // that the transient held within 10 % of a rail is on the same side of
    // half the supply.
    for (size_t n = 0; n < inner.size(); ++n) {
      const std::string m = "ln_" + K + "_" + std::to_string(n);
      const double a = get(tv, m, tname), b = get(v, m, name);
      const bool railed = a < 0.1 * vdd || a > 0.9 * vdd;
      if (railed && ((a > 0.5 * vdd) != (b > 0.5 * vdd)))
        throw std::runtime_error("reference deck '" + name + "', " + at + ": node " + inner[n] + " was " + fmt(a) +
                                 " V after the transient and is " + fmt(b) + " V at the operating point: another state");
    }
    // Power into the cell: VPWR and VPB at the supply, each input at its
    // level (+ into the cell through each sense source); KCL against the
    // current out through VGND and VNB, within 1e-3 of the currents plus
    // 1e-16 A.
    double power = 0, in = 0, out = 0, scale = 0;
    for (const auto& p : pins) {
      if (iequal(p, f.output)) continue;
      const double i = get(v, "li_" + K + "_" + lower(p), name);
      scale += std::fabs(i);
      if (is_ground_pin(p)) {
        out += i;
        continue;
      }
      const double level = is_power_pin(p) ? vdd : iequal(p, f.clock) ? (s.clk ? vdd : 0.0) : (s.d ? vdd : 0.0);
      power += level * i;
      in += i;
    }
    if (std::fabs(in - out) > 1e-3 * scale + 1e-16)
      throw std::runtime_error("reference deck '" + name + "', " + at + ": the currents in (" + fmt(in) +
                               " A) and out (" + fmt(out) + " A) do not agree");
    s.power = power * 1e9;
  }
  return states;
}


std::string kit_subckt_netlist(const std::string& kit, const std::string& cell) {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw std::runtime_error("reference: PDK_ROOT is not set");
  const std::string from = std::string(root) + "/" + kit + "/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
  std::ifstream in(from);
  if (!in) throw std::runtime_error("reference: cannot read " + from);
  std::string text, line;
  bool inside = false, found = false;
  // Invariant: `inside` from the `.subckt <cell>` line to its `.ends`, both kept.
  while (std::getline(in, line)) {
    std::istringstream ls(line);
    std::string w0, w1;
    ls >> w0 >> w1;
    if (!inside && iequal(w0, ".subckt") && iequal(w1, cell)) inside = found = true;
    if (inside) text += line + "\n";
    if (inside && iequal(w0, ".ends")) inside = false;
  }
  if (!found) throw std::runtime_error("reference: " + from + " has no .subckt " + cell);
  if (inside) throw std::runtime_error("reference: " + from + ": .subckt " + cell + " has no .ends");
  text = "* " + cell + ", cut by the test code from the kit's sky130_fd_sc_hd.spice\n" + text;
  const std::string dir = std::string(TOCKCHAR_BINARY_DIR) + "/reference-netlists";
  fs::create_directories(dir);
  const std::string path = dir + "/" + cell + ".spice";
  std::string old;
  if (std::ifstream o{path}) {
    std::ostringstream ss;
    ss << o.rdbuf();
    old = ss.str();
  }
  if (old != text) {
    const std::string tmp = path + ".tmp." + std::to_string(::getpid());
    {
      std::ofstream out(tmp, std::ios::trunc);
      out << text;
      if (!out) throw std::runtime_error("reference: cannot write " + tmp);
    }
    fs::rename(tmp, path);
  }
  return path;
}

}  // namespace tockchar::testing_support::reference
