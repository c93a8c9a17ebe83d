#include "deck/decks.h"

#include <algorithm>
#include <cctype>
#include <cmath>

#include "deck/template.h"

namespace tockchar::deck {
namespace {

std::string lower(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

// Node of each subcircuit pin: pg pins to their rails, the switching input
// to `in`, the measured output to `out`, side inputs to their own sources,
// other outputs left open.
std::string dut_pins(const kit::Subckt& s, const std::string& input, const std::string& output) {
  std::string out;
  for (const auto& p : s.pins) {
    std::string node;
    if (p == "VPWR") node = "vpwr";
    else if (p == "VGND") node = "vgnd";
    else if (p == "VPB") node = "vpb";
    else if (p == "VNB") node = "vnb";
    else if (p == input) node = "in";
    else if (p == output) node = "out";
    else node = "n_" + lower(p);
    out += (out.empty() ? "" : " ") + node;
  }
  return out;
}

std::string side_sources(const std::map<std::string, bool>& side, double vdd) {
  std::string s;
  for (const auto& [pin, level] : side)
    s += "VSIDE_" + pin + " n_" + lower(pin) + " 0 " + spice_number(level ? vdd : 0.0) + "\n";
  return s;
}

std::map<std::string, std::string> common_values(const DeckContext& ctx) {
  std::map<std::string, std::string> v;
  v["cell"] = ctx.subckt.name;
  v["corner"] = ctx.corner.name;
  v["temperature"] = spice_number(ctx.corner.temperature);
  v["voltage"] = spice_number(ctx.corner.voltage);
  v["model_includes"] = ctx.full_models ? ctx.models.full_include_text() : ctx.models.include_text();
  v["cell_subckt"] = ctx.subckt.text;
  return v;
}

run::Job make_job(const DeckContext& ctx, const std::string& name, const std::string& deck) {
  run::Job j;
  j.name = name;
  j.deck = deck;
  if (ctx.full_models) {
    j.model_files = {ctx.models.full_lib_file};
  } else {
    j.model_files = ctx.models.files;
  }
  j.spiceinit = ctx.models.spiceinit;
  return j;
}

}  // namespace

double ramp_time(const kit::Thresholds& th, double slew_s, bool rise) {
  double span = rise ? th.slew_upper_rise - th.slew_lower_rise : th.slew_upper_fall - th.slew_lower_fall;
  if (!(span > 0)) throw DeckError("ramp_time", "slew thresholds do not span a positive range");
  return slew_s * th.slew_derate / span;
}

double edge_settle(double cross, double ramp, double edge) { return std::max(0.0, cross - ramp) + kSettleEdges * edge; }

PointTiming generous_timing(const kit::Thresholds& th, double slew_s) {
  PointTiming t;
  t.ramp_rise = ramp_time(th, slew_s, true);
  t.ramp_fall = ramp_time(th, slew_s, false);
  t.settle_after_rise = t.settle_after_fall = 10e-9 + 2.0 * std::max(t.ramp_rise, t.ramp_fall);
  t.max_step = std::clamp(std::min(t.ramp_rise, t.ramp_fall) / kRampStepFraction, 0.5e-12, 5e-12);
  return t;
}

// Invariant: each window ends no earlier than kSettleEdges expected output
// edges after the later of the ramp's end and the expected crossing, so the
// window grows with the load and the slew and never cuts an edge the
// estimate foresaw.
PointTiming sized_timing(const kit::Thresholds& th, double slew_s, const Response& r) {
  for (double v : {r.cross_after_rise, r.edge_after_rise, r.cross_after_fall, r.edge_after_fall})
    if (!std::isfinite(v)) throw DeckError("sized_timing", "expected response is not finite");
  if (!(r.edge_after_rise > 0) || !(r.edge_after_fall > 0)) throw DeckError("sized_timing", "expected output edge is not positive");
  // The output cannot cross its threshold before the input starts to move.
  if (!(r.cross_after_rise > 0) || !(r.cross_after_fall > 0)) throw DeckError("sized_timing", "expected crossing is not positive");
  PointTiming t;
  t.ramp_rise = ramp_time(th, slew_s, true);
  t.ramp_fall = ramp_time(th, slew_s, false);
  if (!std::isfinite(r.energy_extra_after_rise) || !std::isfinite(r.energy_extra_after_fall) ||
      r.energy_extra_after_rise < 0 || r.energy_extra_after_fall < 0)
    throw DeckError("sized_timing", "expected extra energy settling time is not finite and non-negative");
  t.settle_after_rise = edge_settle(r.cross_after_rise, t.ramp_rise, r.edge_after_rise) + r.energy_extra_after_rise;
  t.settle_after_fall = edge_settle(r.cross_after_fall, t.ramp_fall, r.edge_after_fall) + r.energy_extra_after_fall;
  t.max_step = std::max(0.05e-12, std::min({std::min(t.ramp_rise, t.ramp_fall) / kRampStepFraction,
                                            std::min(r.edge_after_rise, r.edge_after_fall) / kEdgeStepFraction,
                                            kMaxStepCeiling}));
  return t;
}

std::vector<std::string> delay_measure_names(const std::string& tag) {
  std::vector<std::string> out;
  for (const char* m : {"delay_in_rise", "slew_in_rise", "delay_in_fall", "slew_in_fall", "level_before_fall", "level_at_end"})
    out.push_back(std::string(m) + "_" + tag);
  return out;
}

std::vector<std::string> energy_measure_names(const std::string& tag) {
  std::vector<std::string> out;
  for (const char* m : {"q_vpwr_in_rise", "q_vpb_in_rise", "q_vpwr_in_fall", "q_vpb_in_fall", "qt_vpwr_in_rise", "qt_vpb_in_rise",
                        "qt_vpwr_in_fall", "qt_vpb_in_fall"})
    out.push_back(std::string(m) + "_" + tag);
  return out;
}

std::vector<std::string> energy_probe_measure_names(const std::string& tag) {
  std::vector<std::string> out;
  for (size_t k = 0; k < energy_probe_offsets().size(); ++k)
    for (const char* m : {"eq_vpwr_in_rise", "eq_vpb_in_rise", "eq_vpwr_in_fall", "eq_vpb_in_fall"})
      out.push_back(std::string(m) + "_" + std::to_string(k) + "_" + tag);
  return out;
}

std::vector<std::string> held_output_measure_names(const std::string& tag) { return {"out_min_" + tag, "out_max_" + tag}; }

PointTiming pin_energy_timing(const kit::Thresholds& th, double slew_s) {
  PointTiming t;
  t.ramp_rise = ramp_time(th, slew_s, true);
  t.ramp_fall = ramp_time(th, slew_s, false);
  t.settle_after_rise = t.settle_after_fall = kPinSettleSeconds;
  t.max_step = std::min(std::min(t.ramp_rise, t.ramp_fall) / kRampStepFraction, kPinMaxStepSeconds);
  return t;
}

namespace {

// The time values of one point's block: its ramps, windows, tails and step.
void point_times(std::map<std::string, std::string>& pv, const PointTiming& t) {
  pv["t_rise_start"] = spice_number(t.rise_start);
  pv["t_ramp_rise"] = spice_number(t.ramp_rise);
  pv["t_ramp_fall"] = spice_number(t.ramp_fall);
  pv["t_high"] = spice_number(t.settle_after_rise);
  pv["t_fall_start"] = spice_number(t.fall_start());
  pv["t_stop"] = spice_number(t.stop());
  pv["t_tail_rise"] = spice_number(t.fall_start() - kTailFraction * t.settle_after_rise);
  pv["t_tail_fall"] = spice_number(t.stop() - kTailFraction * t.settle_after_fall);
  pv["t_tran_stop"] = spice_number(t.stop() + 2 * t.max_step);  // past the last measure, which reads the level at t_stop
  pv["t_max_step"] = spice_number(t.max_step);
}

}  // namespace

run::Job delay_sweep_job(const DeckContext& ctx, const ArcPins& arc, double slew, const std::vector<LoadPoint>& points,
                         const std::string& kind, const std::string& tag) {
  if (points.empty()) throw DeckError("delay_sweep_job", "no load point");
  const auto& th = ctx.thresholds;
  const double vdd = ctx.corner.voltage;
  auto v = common_values(ctx);
  v["related_pin"] = arc.input;
  v["pin"] = arc.output;
  v["input_net_transition"] = liberty::format_number(slew);
  v["input_threshold_pct_rise"] = liberty::format_number(th.input_rise * 100, 4);
  v["input_threshold_pct_fall"] = liberty::format_number(th.input_fall * 100, 4);
  v["side_inputs"] = side_sources(arc.side, vdd);
  v["dut_pins"] = dut_pins(ctx.subckt, arc.input, arc.output);
  v["v_in_rise"] = spice_number(th.input_rise * vdd);
  v["v_in_fall"] = spice_number(th.input_fall * vdd);
  const PointTiming& first = points.front().timing;
  v["t_rise_start"] = spice_number(first.rise_start);
  v["t_ramp_rise"] = spice_number(first.ramp_rise);
  v["t_ramp_fall"] = spice_number(first.ramp_fall);
  // The output edge that follows each input edge: opposite for negative_unate.
  const bool out_rises_after_rise = !arc.negative;
  auto edge_values = [&](const std::string& suffix, bool out_rises) {
    v["out_edge_after_" + suffix] = out_rises ? "RISE" : "FALL";
    v["v_out_after_" + suffix] = spice_number((out_rises ? th.output_rise : th.output_fall) * vdd);
    double lo = out_rises ? th.slew_lower_rise : th.slew_lower_fall;
    double hi = out_rises ? th.slew_upper_rise : th.slew_upper_fall;
    v["v_slew_start_after_" + suffix] = spice_number((out_rises ? lo : hi) * vdd);
    v["v_slew_end_after_" + suffix] = spice_number((out_rises ? hi : lo) * vdd);
  };
  edge_values("rise", out_rises_after_rise);
  edge_values("fall", !out_rises_after_rise);
  const std::string point_template = read_template(ctx.templates_dir, "combinational_delay_point.sp");
  const std::string energy_block = read_template(ctx.templates_dir, "energy_point.sp");
  std::string blocks;
  const double ramp_rise = ramp_time(th, slew * ctx.units.time, true), ramp_fall = ramp_time(th, slew * ctx.units.time, false);
  for (const auto& p : points) {
    const PointTiming& t = p.timing;
    if (std::fabs(t.ramp_rise - ramp_rise) > 1e-9 * ramp_rise || std::fabs(t.ramp_fall - ramp_fall) > 1e-9 * ramp_fall)
      throw DeckError("delay_sweep_job", "point " + p.tag + "'s ramps are not those of input_net_transition " +
                                             liberty::format_number(slew));
    auto pv = v;
    pv["tag"] = p.tag;
    pv["total_output_net_capacitance"] = liberty::format_number(p.load);
    pv["load_farad"] = spice_number(p.load * ctx.units.capacitance);
    point_times(pv, t);
    // The probe reads the supplies' charge at fixed offsets from each ramp's start.
    std::string probe;
    if (kind == "probe") {
      if (!p.energy) throw DeckError("delay_sweep_job", "probe point " + p.tag + " does not measure the energy");
      const auto names = energy_probe_measure_names(p.tag);
      for (size_t k = 0; k < energy_probe_offsets().size(); ++k) {
        const double off = energy_probe_offsets()[k];
        if (!(t.rise_start + off < t.fall_start()) || !(t.fall_start() + off < t.stop()))
          throw DeckError("delay_sweep_job", "probe point " + p.tag + "'s windows are shorter than the energy offsets");
        const std::string to_r = spice_number(t.rise_start + off), to_f = spice_number(t.fall_start() + off);
        probe += "meas tran " + names[4 * k] + " INTEG i(VPWR) FROM=" + pv["t_rise_start"] + " TO=" + to_r + "\n";
        probe += "meas tran " + names[4 * k + 1] + " INTEG i(VPB) FROM=" + pv["t_rise_start"] + " TO=" + to_r + "\n";
        probe += "meas tran " + names[4 * k + 2] + " INTEG i(VPWR) FROM=" + pv["t_fall_start"] + " TO=" + to_f + "\n";
        probe += "meas tran " + names[4 * k + 3] + " INTEG i(VPB) FROM=" + pv["t_fall_start"] + " TO=" + to_f + "\n";
      }
    }
    pv["energy_probe_measures"] = probe;
    pv["energy_measures"] = p.energy ? fill_template(energy_block, pv, "energy_point.sp") : "";
    blocks += fill_template(point_template, pv, "combinational_delay_point.sp");
  }
  v["load_points"] = blocks;
  double steps = 0;  // the time steps the deck's transients take at their max step: its expected cost
  for (const auto& p : points) steps += p.timing.stop() / p.timing.max_step;
  const std::string name =
      ctx.subckt.name + "__" + ctx.corner.name + "__" + kind + "__" + arc.input + "__" + arc.output + "__" + tag;
  run::Job job = make_job(ctx, name, fill_template(read_template(ctx.templates_dir, "combinational_delay.sp"), v, "combinational_delay.sp"));
  job.cost = steps;
  return job;
}

run::Job pin_capacitance_job(const DeckContext& ctx, const ArcPins& arc, double slew, double load) {
  const double vdd = ctx.corner.voltage;
  const PointTiming t = generous_timing(ctx.thresholds, slew * ctx.units.time);
  auto v = common_values(ctx);
  v["related_pin"] = arc.input;
  v["total_output_net_capacitance"] = liberty::format_number(load);
  v["t_rise_start"] = spice_number(t.rise_start);
  v["t_rise_end"] = spice_number(t.rise_start + t.ramp_rise);
  v["t_fall_start"] = spice_number(t.fall_start());
  v["t_fall_end"] = spice_number(t.fall_start() + t.ramp_fall);
  v["t_stop"] = spice_number(t.stop());
  v["t_max_step"] = spice_number(t.max_step);
  v["side_inputs"] = side_sources(arc.side, vdd);
  v["dut_pins"] = dut_pins(ctx.subckt, arc.input, arc.output);
  v["load_farad"] = spice_number(load * ctx.units.capacitance);
  const std::string name = ctx.subckt.name + "__" + ctx.corner.name + "__pin_capacitance__" + arc.input;
  return make_job(ctx, name, fill_template(read_template(ctx.templates_dir, "pin_capacitance.sp"), v, "pin_capacitance.sp"));
}

run::Job pin_energy_job(const DeckContext& ctx, const ArcPins& toggle, const std::vector<SlewPoint>& points, double load,
                        const std::string& tag) {
  if (points.empty()) throw DeckError("pin_energy_job", "no slew point");
  const auto& th = ctx.thresholds;
  auto v = common_values(ctx);
  v["related_pin"] = toggle.input;
  v["pin"] = toggle.output;
  std::string side;
  for (const auto& [pin, level] : toggle.side) side += (side.empty() ? "" : "&") + std::string(level ? "" : "!") + pin;
  v["side_state"] = side.empty() ? "(none)" : side;
  v["total_output_net_capacitance"] = liberty::format_number(load);
  v["load_farad"] = spice_number(load * ctx.units.capacitance);
  v["side_inputs"] = side_sources(toggle.side, ctx.corner.voltage);
  v["dut_pins"] = dut_pins(ctx.subckt, toggle.input, toggle.output);
  v["t_rise_start"] = spice_number(points.front().timing.rise_start);
  v["t_ramp_rise"] = spice_number(points.front().timing.ramp_rise);
  v["t_ramp_fall"] = spice_number(points.front().timing.ramp_fall);
  const std::string point_template = read_template(ctx.templates_dir, "input_power_point.sp");
  std::string blocks;
  double steps = 0;
  for (const auto& p : points) {
    const double slew_s = p.slew * ctx.units.time;
    if (std::fabs(p.timing.ramp_rise - ramp_time(th, slew_s, true)) > 1e-9 * p.timing.ramp_rise ||
        std::fabs(p.timing.ramp_fall - ramp_time(th, slew_s, false)) > 1e-9 * p.timing.ramp_fall)
      throw DeckError("pin_energy_job", "point " + p.tag + "'s ramps are not those of input_net_transition " +
                                            liberty::format_number(p.slew));
    auto pv = v;
    pv["tag"] = p.tag;
    pv["input_net_transition"] = liberty::format_number(p.slew);
    point_times(pv, p.timing);
    blocks += fill_template(point_template, pv, "input_power_point.sp");
    steps += p.timing.stop() / p.timing.max_step;
  }
  v["slew_points"] = blocks;
  const std::string name = ctx.subckt.name + "__" + ctx.corner.name + "__pin_energy__" + toggle.input + "__" + tag;
  run::Job job = make_job(ctx, name, fill_template(read_template(ctx.templates_dir, "input_power.sp"), v, "input_power.sp"));
  job.cost = steps;
  return job;
}

run::Job leakage_job(const DeckContext& ctx, const std::map<std::string, bool>& state,
                     const std::vector<std::string>& outputs, const std::string& when) {
  const double vdd = ctx.corner.voltage;
  auto v = common_values(ctx);
  v["when"] = when;
  std::string sources, measures, pins, tag;
  for (const auto& [pin, level] : state) {
    sources += "VIN_" + pin + " n_" + lower(pin) + " 0 " + spice_number(level ? vdd : 0.0) + "\n";
    tag += pin + (level ? "1" : "0");
    measures += ".measure tran i_in_" + lower(pin) + " AVG i(VIN_" + pin + ") FROM=5n TO=10n\n";
  }
  for (const auto& o : outputs)
    measures += ".measure tran v_" + lower(o) + " AVG v(n_" + lower(o) + ") FROM=5n TO=10n\n";
  v["input_sources"] = sources;
  v["output_measures"] = measures;
  v["dut_pins"] = dut_pins(ctx.subckt, "", "");
  const std::string name = ctx.subckt.name + "__" + ctx.corner.name + "__leakage__" + tag;
  return make_job(ctx, name, fill_template(read_template(ctx.templates_dir, "leakage.sp"), v, "leakage.sp"));
}

}  // namespace tockchar::deck
