#include "cli/characterise.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include "check/kit_median.h"
#include "deck/decks.h"
#include "fit/table_fit.h"
#include "kit/kit.h"
#include "kit/kit_header.h"
#include "liberty/function.h"
#include "liberty/writer.h"
#include "measure/arc_name.h"
#include "measure/measure_parser.h"
#include "run/job_pool.h"

namespace tockchar::cli {
namespace fs = std::filesystem;
using kit::InputError;

namespace {

constexpr size_t kMaxLibertyBytes = 50 * 1024;

std::string lower(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

struct PreparedCorner {
  kit::Corner corner;
  kit::KitModels models;
  std::string hd_liberty;
  const kit::KitHeader* header = nullptr;
  std::string lef;
};

struct PreparedCell {
  kit::CellSpec spec;
  kit::Subckt subckt;
  std::vector<std::string> inputs;  // sorted
  std::map<std::string, liberty::BoolExpr> functions;
  double area = 0;
};

std::string when_text(const std::map<std::string, bool>& state) {
  std::string s;
  for (const auto& [pin, v] : state) s += (s.empty() ? "" : "&") + std::string(v ? "" : "!") + pin;
  return s;
}

std::vector<std::map<std::string, bool>> all_states(const std::vector<std::string>& inputs) {
  std::vector<std::map<std::string, bool>> out;
  const size_t n = inputs.size();
  for (size_t m = 0; m < (size_t{1} << n); ++m) {
    std::map<std::string, bool> s;
    for (size_t k = 0; k < n; ++k) s[inputs[k]] = ((m >> (n - 1 - k)) & 1U) != 0;
    out.push_back(s);
  }
  return out;
}

// Timing sense of output `out` with respect to input `in` from the simulated
// truth table: over every assignment of the other inputs, does raising `in`
// raise the output (positive), lower it (negative), or both (non_unate)?
// Also returns the first side assignment under which the output toggles.
struct Sense {
  bool toggles = false;
  bool rises = false, falls = false;
  std::map<std::string, bool> side;
};

Sense derive_sense(const std::map<std::map<std::string, bool>, std::map<std::string, bool>>& table,
                   const std::string& in, const std::string& out) {
  Sense s;
  for (const auto& [state, outs] : table) {
    if (state.at(in)) continue;
    auto hi = state;
    hi[in] = true;
    bool y0 = outs.at(out), y1 = table.at(hi).at(out);
    if (y0 == y1) continue;
    if (!s.toggles) {
      s.side = state;
      s.side.erase(in);
    }
    s.toggles = true;
    (y1 ? s.rises : s.falls) = true;
  }
  return s;
}

}  // namespace

std::string liberty_file_name(const std::string& cell, const std::string& corner) {
  return cell + "__" + corner + ".lib";
}

RunSummary characterise(const RunOptions& opt) {
  // ---- Phase 1: read and check every input; nothing is written here. ----
  auto cells_in = kit::parse_cell_list(opt.cells_file);
  auto corners_in = kit::parse_corner_file(opt.corners_file);

  std::map<std::string, kit::KitHeader> headers;  // by hd Liberty path
  std::vector<PreparedCorner> corners;
  for (const auto& c : corners_in) {
    PreparedCorner pc;
    pc.corner = c;
    pc.models = kit::resolve_models(c);
    pc.hd_liberty = kit::hd_liberty_path(c);
    pc.lef = kit::hd_lef_path(c);
    if (!headers.count(pc.hd_liberty)) headers.emplace(pc.hd_liberty, kit::KitHeader::read(pc.hd_liberty));
    pc.header = &headers.at(pc.hd_liberty);
    double vmap = pc.header->voltage_map("VPWR");
    if (std::fabs(vmap - c.voltage) > 1e-9)
      throw InputError(c.file, c.line, "corner voltage " + std::to_string(c.voltage) + " V differs from the kit header's VPWR voltage_map " + std::to_string(vmap) + " V");
    auto oc_temp = pc.header->library().number("nom_temperature");
    if (!oc_temp || std::fabs(*oc_temp - c.temperature) > 1e-9)
      throw InputError(c.file, c.line, "corner temperature differs from the kit header's nom_temperature");
    corners.push_back(pc);
  }

  std::vector<PreparedCell> cells;
  for (const auto& spec : cells_in) {
    PreparedCell pc;
    pc.spec = spec;
    std::set<std::string> ins;
    for (const auto& o : spec.outputs) {
      try {
        auto e = liberty::BoolExpr::parse(o.function);
        ins.insert(e.inputs().begin(), e.inputs().end());
        pc.functions.emplace(o.pin, e);
      } catch (const std::invalid_argument& e) {
        throw InputError(spec.file, spec.line, e.what());
      }
    }
    pc.inputs.assign(ins.begin(), ins.end());
    if (pc.inputs.empty()) throw InputError(spec.file, spec.line, "cell '" + spec.name + "' has no input");
    std::map<std::string, kit::Subckt> subckts;
    if (!fs::is_regular_file(spec.netlist)) throw InputError(spec.file, spec.line, "netlist not found: " + spec.netlist);
    subckts = kit::read_subckts(spec.netlist);
    kit::check_cell_against_netlist(spec, subckts, pc.inputs);
    pc.subckt = subckts.at(spec.name);
    for (const auto& c : corners) {
      if (!c.header->library().child("cell", spec.twin))
        throw InputError(spec.file, spec.line, "twin '" + spec.twin + "' is not a cell of " + c.hd_liberty);
      pc.area = kit::twin_area_from_lef(c.lef, spec.twin);
    }
    cells.push_back(pc);
  }

  // ---- Phase 2: characterise. ----
  run::PoolConfig pcfg;
  pcfg.workers = opt.workers;
  pcfg.run_root = opt.run_root;
  pcfg.cache_dir = opt.cache_dir;
  run::JobPool pool(pcfg);
  RunSummary summary;
  struct Output {
    std::string path;
    std::string text;
  };
  std::vector<Output> outputs;

  auto run_jobs = [&](const std::vector<run::Job>& jobs) {
    auto res = pool.run_all(jobs);
    summary.jobs += static_cast<int>(jobs.size());
    for (const auto& r : res) summary.cache_hits += r.from_cache ? 1 : 0;
    return res;
  };

  for (const auto& pcn : corners) {
    const kit::KitHeader& H = *pcn.header;
    const double V = pcn.corner.voltage;
    for (const auto& cell : cells) {
      deck::DeckContext ctx{pcn.corner, pcn.models, cell.subckt, H.thresholds(), H.units(), opt.templates_dir, false};
      const auto grid = H.delay_grid(cell.spec.twin);
      std::vector<std::string> out_pins;
      for (const auto& o : cell.spec.outputs) out_pins.push_back(o.pin);

      // Truth table and leakage, one DC state a deck.
      auto states = all_states(cell.inputs);
      std::vector<run::Job> ljobs;
      for (const auto& s : states) ljobs.push_back(deck::leakage_job(ctx, s, out_pins, when_text(s)));
      auto lres = run_jobs(ljobs);
      std::map<std::map<std::string, bool>, std::map<std::string, bool>> table;
      liberty::CellData cd;
      cd.name = cell.spec.name;
      cd.area = cell.area;
      for (size_t k = 0; k < states.size(); ++k) {
        std::vector<std::string> expected{"i_vpwr", "i_vpb", "i_vgnd", "i_vnb"};
        for (const auto& o : out_pins) expected.push_back("v_" + lower(o));
        auto m = measure::parse_measures(lres[k].log, ljobs[k].name, expected, lres[k].status);
        for (const auto& o : out_pins) {
          double v = m.values.at("v_" + lower(o));
          if (v > 0.9 * V) table[states[k]][o] = true;
          else if (v < 0.1 * V) table[states[k]][o] = false;
          else throw measure::MeasureError(ljobs[k].name, 0, "output " + o + " settles at " + std::to_string(v) + " V, not at a rail");
        }
        // Power drawn from the supplies at a non-zero voltage (ngspice's
        // i(V) is the current into the source's + node, so -V*i is delivered).
        double p = -V * m.values.at("i_vpwr") - V * m.values.at("i_vpb");
        if (p < 0) throw measure::MeasureError(ljobs[k].name, 0, "leakage power is negative (" + std::to_string(p) + " W)");
        cd.leakage.push_back({when_text(states[k]), p / H.units().leakage_power});
        for (const auto& [pin, f] : cell.functions) {
          if (f.eval(states[k]) != table[states[k]][pin])
            throw InputError(cell.spec.file, cell.spec.line,
                             "function of " + pin + " disagrees with the simulated output at " + when_text(states[k]));
        }
      }

      // Arcs: every input the output depends on, with its simulated sense.
      struct ArcPlan {
        deck::ArcPins pins;
        std::string sense;
        std::vector<std::pair<double, double>> points;
        size_t first_job = 0;
      };
      std::vector<ArcPlan> plans;
      for (const auto& o : out_pins) {
        for (const auto& in : cell.inputs) {
          Sense s = derive_sense(table, in, o);
          if (!s.toggles) continue;
          if (s.rises && s.falls)
            throw InputError(cell.spec.file, cell.spec.line, "arc " + in + " -> " + o + " is non_unate: not built in this release");
          ArcPlan ap;
          ap.pins = {in, o, s.side, s.falls};
          ap.sense = s.falls ? "negative_unate" : "positive_unate";
          plans.push_back(ap);
        }
      }
      std::vector<run::Job> jobs;
      std::map<std::string, size_t> cap_job;  // input -> job index
      for (const auto& in : cell.inputs) {
        const ArcPlan* ap = nullptr;
        for (const auto& p : plans)
          if (p.pins.input == in) ap = &p;
        if (!ap) throw InputError(cell.spec.file, cell.spec.line, "input " + in + " drives no output in simulation");
        cap_job[in] = jobs.size();
        // Pin capacitance at the grid's middle input slew and lightest load.
        jobs.push_back(deck::pin_capacitance_job(ctx, ap->pins, grid.index_1[grid.index_1.size() / 2], grid.index_2.front()));
      }
      const auto xs = fit::dense_axis(grid.index_1, opt.dense_parts);
      const auto ys = fit::dense_axis(grid.index_2, opt.dense_parts);
      for (auto& ap : plans) {
        ap.first_job = jobs.size();
        for (size_t i = 0; i < xs.size(); ++i)
          for (size_t j = 0; j < ys.size(); ++j) {
            ap.points.push_back({xs[i], ys[j]});
            jobs.push_back(deck::delay_job(ctx, ap.pins, xs[i], ys[j], "s" + std::to_string(i) + "_l" + std::to_string(j)));
          }
      }
      auto res = run_jobs(jobs);

      for (const auto& in : cell.inputs) {
        size_t k = cap_job.at(in);
        auto m = measure::parse_measures(res[k].log, jobs[k].name, {"q_in_rise", "q_in_fall"}, res[k].status);
        liberty::InputPinData ip;
        ip.name = in;
        ip.rise_capacitance = -m.values.at("q_in_rise") / V / H.units().capacitance;
        ip.fall_capacitance = m.values.at("q_in_fall") / V / H.units().capacitance;
        if (!(ip.rise_capacitance > 0) || !(ip.fall_capacitance > 0))
          throw measure::MeasureError(jobs[k].name, 0, "input charge has the wrong sign");
        ip.max_transition = grid.index_1.back();
        cd.inputs.push_back(ip);
      }
      for (const auto& o : out_pins) {
        liberty::OutputPinData op;
        op.name = o;
        for (const auto& spec_o : cell.spec.outputs)
          if (spec_o.pin == o) op.function = spec_o.function;
        op.max_capacitance = grid.index_2.back();
        for (const auto& ap : plans) {
          if (ap.pins.output != o) continue;
          std::vector<fit::Sample> d_rise_in, s_rise_in, d_fall_in, s_fall_in;
          for (size_t p = 0; p < ap.points.size(); ++p) {
            size_t k = ap.first_job + p;
            auto m = measure::parse_measures(res[k].log, jobs[k].name,
                                             {"delay_in_rise", "slew_in_rise", "delay_in_fall", "slew_in_fall"}, res[k].status);
            const double t = H.units().time, der = H.thresholds().slew_derate;
            auto [x, y] = ap.points[p];
            d_rise_in.push_back({x, y, m.values.at("delay_in_rise") / t});
            s_rise_in.push_back({x, y, m.values.at("slew_in_rise") / t / der});
            d_fall_in.push_back({x, y, m.values.at("delay_in_fall") / t});
            s_fall_in.push_back({x, y, m.values.at("slew_in_fall") / t / der});
          }
          // negative_unate: the input's rise drives the output's fall.
          const bool neg = ap.pins.negative;
          auto fit_one = [&](const std::string& table_name, const std::vector<fit::Sample>& s) {
            auto f = fit::fit_table(grid.index_1, grid.index_2, s, opt.fit_floor);
            summary.fits.push_back({cell.spec.name, pcn.corner.name,
                                    measure::arc_name({table_name, ap.pins.input, o}), table_name, f.samples,
                                    f.max_abs_residual, f.max_rel_residual, f.worst_x, f.worst_y});
            return f.table;
          };
          liberty::TimingArcData arc;
          arc.related_pin = ap.pins.input;
          arc.timing_sense = ap.sense;
          arc.template_name = grid.template_name;
          arc.cell_rise = fit_one("cell_rise", neg ? d_fall_in : d_rise_in);
          arc.rise_transition = fit_one("rise_transition", neg ? s_fall_in : s_rise_in);
          arc.cell_fall = fit_one("cell_fall", neg ? d_rise_in : d_fall_in);
          arc.fall_transition = fit_one("fall_transition", neg ? s_rise_in : s_fall_in);
          op.arcs.push_back(arc);
        }
        cd.outputs.push_back(op);
      }
      const std::string lib_name = "tockchar__" + cell.spec.name + "__" + pcn.corner.name;
      // The model is judged against the twin before it is written: a class
      // whose median misses the limit is left out (leakage), or the cell is
      // (any timing or capacitance class), and stands on the misses list.
      const std::string where = cd.name + " at " + pcn.corner.name;
      auto km = check::kit_median(check::class_values_of_data(cd), check::class_values_of_cell(H.twin(cell.spec.twin), where),
                                  opt.kit_median_limit, where);
      summary.reports.push_back({(fs::path(opt.out_dir) / ("kit_median__" + cd.name + "__" + pcn.corner.name + ".txt")).string(),
                                 check::kit_median_report(km, "tockchar kit-median report: " + cd.name + " at " + pcn.corner.name +
                                                                  " against " + cell.spec.twin + " in the kit's " +
                                                                  fs::path(pcn.hd_liberty).filename().string() +
                                                                  " (run: tockchar run, the README's main job)")});
      bool cell_out = false;
      for (const auto& c : km.classes) {
        if (!c.present || c.pass) continue;
        summary.misses.push_back({cd.name, pcn.corner.name, c.cls, c.median, opt.kit_median_limit});
        if (c.cls == "leakage") cd.leakage.clear();
        else cell_out = true;
      }
      if (cell_out) continue;
      auto lib = liberty::build_library(H.library(), lib_name, {cd});
      std::string text = "/* tockchar: cell " + cd.name + " at corner " + pcn.corner.name +
                         "; header from the kit's sky130_fd_sc_hd Liberty for this corner, every table from tockchar's ngspice runs */\n" +
                         liberty::to_liberty_text(lib);
      if (text.size() >= kMaxLibertyBytes)
        throw liberty::LibertyError(lib_name, 0, "Liberty text is " + std::to_string(text.size()) + " bytes, over the 50 KB limit");
      outputs.push_back({(fs::path(opt.out_dir) / liberty_file_name(cd.name, pcn.corner.name)).string(), text});
    }
  }

  // ---- Phase 3: write. ----
  fs::create_directories(opt.out_dir);
  for (const auto& o : outputs) {
    std::ofstream f(o.path);
    f << o.text;
    if (!f) throw liberty::LibertyError(o.path, 0, "cannot write");
    summary.written.push_back(o.path);
  }
  for (const auto& r : summary.reports) {
    std::ofstream f(r.path);
    f << r.text;
    if (!f) throw liberty::LibertyError(r.path, 0, "cannot write");
  }
  {
    std::ofstream f(fs::path(opt.out_dir) / "misses.txt");
    f << "# tockchar misses: classes whose model misses the kit-median limit, left out of the written library\n";
    f << "# cell corner class median_relative_error limit\n";
    for (const auto& m : summary.misses)
      f << m.cell << " " << m.corner << " " << m.cls << " " << liberty::format_number(m.median, 4) << " "
        << liberty::format_number(m.limit, 4) << "\n";
    if (!f) throw liberty::LibertyError("misses.txt", 0, "cannot write");
  }
  std::ofstream rep(fs::path(opt.out_dir) / "fit_report.txt");
  rep << "# tockchar fit report: worst residual of the fitted table against the dense runs it was fitted to\n";
  rep << "# cell corner arc samples max_abs_residual max_rel_residual at_input_net_transition at_total_output_net_capacitance\n";
  for (const auto& f : summary.fits)
    rep << f.cell << " " << f.corner << " " << f.arc << " " << f.samples << " " << liberty::format_number(f.max_abs_residual, 6)
        << " " << liberty::format_number(f.max_rel_residual, 6) << " " << liberty::format_number(f.worst_x, 6) << " "
        << liberty::format_number(f.worst_y, 6) << "\n";
  return summary;
}

}  // namespace tockchar::cli
