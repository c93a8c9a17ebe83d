#include "deck/decks.h"

#include <algorithm>
#include <cctype>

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

struct Timeline {
  double rise_start, rise_end, fall_start, fall_end, stop, max_step;
};

// Input low, rising ramp, a settle time, falling ramp, settle. The settle time
// covers the slowest output edge on the grid: 10 ns plus twice the ramp.
Timeline timeline(const kit::Thresholds& th, double slew_s) {
  const double tr = ramp_time(th, slew_s, true);
  const double tf = ramp_time(th, slew_s, false);
  const double settle = 10e-9 + 2.0 * std::max(tr, tf);
  Timeline t{};
  t.rise_start = 0.2e-9;
  t.rise_end = t.rise_start + tr;
  t.fall_start = t.rise_end + settle;
  t.fall_end = t.fall_start + tf;
  t.stop = t.fall_end + settle;
  t.max_step = std::clamp(std::min(tr, tf) / 10.0, 0.5e-12, 5e-12);
  return t;
}

}  // namespace

double ramp_time(const kit::Thresholds& th, double slew_s, bool rise) {
  double span = rise ? th.slew_upper_rise - th.slew_lower_rise : th.slew_upper_fall - th.slew_lower_fall;
  if (!(span > 0)) throw DeckError("ramp_time", "slew thresholds do not span a positive range");
  return slew_s * th.slew_derate / span;
}

run::Job delay_job(const DeckContext& ctx, const ArcPins& arc, double slew, double load, const std::string& tag) {
  const auto& th = ctx.thresholds;
  const double vdd = ctx.corner.voltage;
  const double slew_s = slew * ctx.units.time;
  Timeline t = timeline(th, slew_s);
  auto v = common_values(ctx);
  v["related_pin"] = arc.input;
  v["pin"] = arc.output;
  v["input_net_transition"] = liberty::format_number(slew);
  v["total_output_net_capacitance"] = liberty::format_number(load);
  v["input_threshold_pct_rise"] = liberty::format_number(th.input_rise * 100, 4);
  v["input_threshold_pct_fall"] = liberty::format_number(th.input_fall * 100, 4);
  v["t_rise_start"] = spice_number(t.rise_start);
  v["t_rise_end"] = spice_number(t.rise_end);
  v["t_fall_start"] = spice_number(t.fall_start);
  v["t_fall_end"] = spice_number(t.fall_end);
  v["t_stop"] = spice_number(t.stop);
  v["t_max_step"] = spice_number(t.max_step);
  v["side_inputs"] = side_sources(arc.side, vdd);
  v["dut_pins"] = dut_pins(ctx.subckt, arc.input, arc.output);
  v["load_farad"] = spice_number(load * ctx.units.capacitance);
  v["v_in_rise"] = spice_number(th.input_rise * vdd);
  v["v_in_fall"] = spice_number(th.input_fall * vdd);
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
  const std::string name = ctx.subckt.name + "__" + ctx.corner.name + "__delay__" + arc.input + "__" + arc.output + "__" + tag;
  return make_job(ctx, name, fill_template(read_template(ctx.templates_dir, "combinational_delay.sp"), v, "combinational_delay.sp"));
}

run::Job pin_capacitance_job(const DeckContext& ctx, const ArcPins& arc, double slew, double load) {
  const double vdd = ctx.corner.voltage;
  Timeline t = timeline(ctx.thresholds, slew * ctx.units.time);
  auto v = common_values(ctx);
  v["related_pin"] = arc.input;
  v["total_output_net_capacitance"] = liberty::format_number(load);
  v["t_rise_start"] = spice_number(t.rise_start);
  v["t_rise_end"] = spice_number(t.rise_end);
  v["t_fall_start"] = spice_number(t.fall_start);
  v["t_fall_end"] = spice_number(t.fall_end);
  v["t_stop"] = spice_number(t.stop);
  v["t_max_step"] = spice_number(t.max_step);
  v["side_inputs"] = side_sources(arc.side, vdd);
  v["dut_pins"] = dut_pins(ctx.subckt, arc.input, arc.output);
  v["load_farad"] = spice_number(load * ctx.units.capacitance);
  const std::string name = ctx.subckt.name + "__" + ctx.corner.name + "__pin_capacitance__" + arc.input;
  return make_job(ctx, name, fill_template(read_template(ctx.templates_dir, "pin_capacitance.sp"), v, "pin_capacitance.sp"));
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
