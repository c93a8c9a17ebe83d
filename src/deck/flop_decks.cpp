#include "deck/flop_decks.h"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <set>
#include <sstream>

#include "deck/template.h"
#include "liberty/writer.h"

namespace tockchar::deck {

std::string exact_number(double v) {
  char b[64];
  std::snprintf(b, sizeof b, "%.17g", v);
  return b;
}

void Wave::ramp(double start, double duration, double to) {
  if (!(duration > 0) || !std::isfinite(start) || !std::isfinite(duration))
    throw DeckError("Wave::ramp", "a ramp needs a finite start and a positive duration");
  // A start within kWaveSlack of the last ramp's end is that end: a width at
  // its floor (a pulse that just reaches the rail) lands there up to rounding.
  if (start < end() - kWaveSlack)
    throw DeckError("Wave::ramp", "a ramp at " + exact_number(start) + " s starts before the last one ends (" + exact_number(end()) + " s)");
  if (start <= end()) start = end();
  else points_.push_back({start, level()});
  points_.push_back({start + duration, to});
}

std::string Wave::text() const {
  std::string s;
  for (const auto& [t, v] : points_) s += (s.empty() ? "" : " ") + exact_number(t) + " " + exact_number(v);
  return s;
}

namespace {

std::string lower(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

// The clock to `clk`, the data to `d`, the output to `out`, pg pins to their
// rails; any other pin is an error (a flop has no side input here).
std::string flop_dut_pins(const kit::Subckt& s, const FlopPins& pins) {
  std::string out;
  for (const auto& p : s.pins) {
    std::string node;
    if (p == "VPWR" || p == "VGND" || p == "VPB" || p == "VNB") node = lower(p);
    else if (p == pins.clock) node = "clk";
    else if (p == pins.data) node = "d";
    else if (p == pins.output) node = "out";
    else throw DeckError("flop_job", "subcircuit " + s.name + " has pin " + p + ", which is neither a flop pin nor a pg pin");
    out += (out.empty() ? "" : " ") + node;
  }
  return out;
}

}  // namespace

run::Job flop_job(const DeckContext& ctx, const FlopPins& pins, const std::string& template_name, const std::string& kind,
                  const std::string& tag, const std::vector<FlopPoint>& points) {
  if (points.empty()) throw DeckError("flop_job", "no point");
  std::map<std::string, std::string> v;
  v["cell"] = ctx.subckt.name;
  v["corner"] = ctx.corner.name;
  v["temperature"] = spice_number(ctx.corner.temperature);
  v["voltage"] = spice_number(ctx.corner.voltage);
  v["model_includes"] = ctx.full_models ? ctx.models.full_include_text() : ctx.models.include_text();
  v["cell_subckt"] = ctx.subckt.text;
  v["clock_pin"] = pins.clock;
  v["data_pin"] = pins.data;
  v["output_pin"] = pins.output;
  v["input_threshold_pct_rise"] = liberty::format_number(ctx.thresholds.input_rise * 100, 4);
  v["dut_pins"] = flop_dut_pins(ctx.subckt, pins);
  v["clk_pwl"] = points.front().clk.text();
  v["d_pwl"] = points.front().d.text();
  v["load_farad"] = exact_number(points.front().load_farad);
  v["aux_pwl"] = points.front().aux ? points.front().aux->text() : "0 0";
  const std::string point_template = read_template(ctx.templates_dir, "flop_point.sp");
  std::string blocks;
  double steps = 0;
  for (const auto& p : points) {
    if (!(p.max_step > 0) || !(p.stop > p.clk.end()) || !(p.stop > p.d.end()))
      throw DeckError("flop_job", "point " + p.tag + ": the run must outlast both sources' ramps, with a positive max step");
    std::map<std::string, std::string> pv;
    pv["tag"] = p.tag;
    pv["point_comment"] = p.comment;
    pv["load_farad"] = exact_number(p.load_farad);
    pv["clk_pwl"] = p.clk.text();
    pv["d_pwl"] = p.d.text();
    pv["t_max_step"] = exact_number(p.max_step);
    pv["t_stop"] = exact_number(p.stop);
    pv["measures"] = p.measures;
    pv["pre_tran"] = p.aux ? "alter @VAUX[pwl] = [ " + p.aux->text() + " ]\n" : "";
    blocks += fill_template(point_template, pv, "flop_point.sp");
    steps += p.stop / p.max_step;
  }
  v["points"] = blocks;
  run::Job j;
  j.name = ctx.subckt.name + "__" + ctx.corner.name + "__" + kind + "__" + tag;
  j.deck = fill_template(read_template(ctx.templates_dir, template_name), v, template_name);
  j.model_files = ctx.full_models ? std::vector<std::string>{ctx.models.full_lib_file} : ctx.models.files;
  j.spiceinit = ctx.models.spiceinit;
  j.cost = steps;
  return j;
}

run::Job flop_op_job(const DeckContext& ctx, const FlopPins& pins, const std::string& tag, const std::string& when, double v_clk,
                     double v_data, double load_farad, const std::vector<std::pair<std::string, double>>& nodesets,
                     const std::string& prints) {
  std::map<std::string, std::string> v;
  v["cell"] = ctx.subckt.name;
  v["corner"] = ctx.corner.name;
  v["when"] = when;
  v["temperature"] = spice_number(ctx.corner.temperature);
  v["voltage"] = spice_number(ctx.corner.voltage);
  v["model_includes"] = ctx.full_models ? ctx.models.full_include_text() : ctx.models.include_text();
  v["cell_subckt"] = ctx.subckt.text;
  v["clock_pin"] = pins.clock;
  v["data_pin"] = pins.data;
  v["output_pin"] = pins.output;
  v["dut_pins"] = flop_dut_pins(ctx.subckt, pins);
  v["v_clk"] = exact_number(v_clk);
  v["v_d"] = exact_number(v_data);
  v["load_farad"] = exact_number(load_farad);
  std::string ns;
  for (const auto& [node, volts] : nodesets) ns += ".nodeset v(xdut." + node + ")=" + exact_number(volts) + "\n";
  v["nodesets"] = ns;
  v["prints"] = prints;
  run::Job j;
  j.name = ctx.subckt.name + "__" + ctx.corner.name + "__flop_leakage_op__" + tag;
  j.deck = fill_template(read_template(ctx.templates_dir, "flop_leakage_op.sp"), v, "flop_leakage_op.sp");
  j.model_files = ctx.full_models ? std::vector<std::string>{ctx.models.full_lib_file} : ctx.models.files;
  j.spiceinit = ctx.models.spiceinit;
  j.cost = 1;
  return j;
}

std::vector<std::string> internal_nodes(const kit::Subckt& s) {
  // Join continuation lines, drop comments and the .subckt/.ends lines.
  std::vector<std::string> lines;
  std::istringstream in(s.text);
  std::string line;
  while (std::getline(in, line)) {
    const auto first = line.find_first_not_of(" \t\r");
    if (first == std::string::npos) continue;
    line = line.substr(first);
    if (line[0] == '*') continue;
    if (line[0] == '+') {
      if (lines.empty()) throw DeckError("internal_nodes", s.name + ": a continuation line with nothing to continue");
      lines.back() += " " + line.substr(1);
      continue;
    }
    lines.push_back(line);
  }
  std::set<std::string> pins(s.pins.begin(), s.pins.end());
  std::set<std::string> seen;
  std::vector<std::string> out;
  auto add = [&](const std::string& n) {
    if (pins.count(n) || n == "0" || lower(n) == "gnd" || seen.count(n)) return;
    seen.insert(n);
    out.push_back(n);
  };
  for (const auto& l : lines) {
    std::istringstream ts(l);
    std::vector<std::string> tok;
    std::string t;
    while (ts >> t) tok.push_back(t);
    if (tok.empty()) continue;
    const char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(tok[0][0])));
    if (tok[0][0] == '.') continue;
    size_t n = 0;
    if (kind == 'x') {
      // Nodes up to the subcircuit name: the last token before the first parameter.
      size_t end = tok.size();
      for (size_t k = 1; k < tok.size(); ++k)
        if (tok[k].find('=') != std::string::npos) {
          end = k;
          break;
        }
      if (end < 3) throw DeckError("internal_nodes", s.name + ": cannot read the device line '" + l + "'");
      n = end - 2;
    } else if (kind == 'm') {
      n = 4;
    } else if (kind == 'c' || kind == 'r' || kind == 'd') {
      n = 2;
    } else {
      throw DeckError("internal_nodes", s.name + ": a device line of an unknown kind: '" + l + "'");
    }
    if (tok.size() < n + 1) throw DeckError("internal_nodes", s.name + ": cannot read the device line '" + l + "'");
    for (size_t k = 1; k <= n; ++k) add(tok[k]);
  }
  return out;
}

}  // namespace tockchar::deck
