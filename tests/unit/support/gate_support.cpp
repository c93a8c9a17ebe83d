#include "support/gate_support.h"

#include <algorithm>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <stdexcept>

#include "check/check_error.h"
#include "check/sta_gate.h"
#include "liberty/reader.h"
#include "support/reference_spice.h"

namespace tockchar::testing_support {
namespace fs = std::filesystem;

std::string out_lib_dir() {
  const char* e = std::getenv("TOCKCHAR_OUT_DIR");
  return e && *e ? std::string(e) : repo_path("out/lib");
}

std::string main_library() { return out_lib_dir() + "/inv_1__tt_025C_1v80.lib"; }

std::vector<GridPoint> unseen_grid_points(const std::vector<double>& x, const std::vector<double>& y) {
  if (x.size() < 3 || y.size() < 3) throw std::runtime_error("grid too small for the unseen points");
  const size_t lx = x.size() - 2, ly = y.size() - 2;  // last interval of each axis
  struct Pick {
    size_t ix;
    double fx;
    size_t iy;
    double fy;
  };
  const Pick picks[] = {
      {0, 0.40, 0, 0.60},            // fast input, light load
      {2, 0.60, 3, 0.30},            // middle of the grid
      {std::min<size_t>(4, lx), 0.40, 1, 0.65},  // slow input, light load: cell_fall's bend
      {lx, 0.60, 0, 0.40},           // last input-slew interval, light load
      {3, 0.45, ly, 0.40},           // last load interval
      {lx, 0.85, ly, 0.90},          // last interval of both axes
      {1, 0.30, std::min<size_t>(4, ly), 0.80},
      {std::min<size_t>(4, lx), 0.70, 2, 0.15},
  };
  std::vector<GridPoint> out;
  for (const auto& p : picks)
    out.push_back({x[p.ix] + p.fx * (x[p.ix + 1] - x[p.ix]), y[p.iy] + p.fy * (y[p.iy + 1] - y[p.iy])});
  return out;
}

std::vector<SpiceReference> spice_references(const std::vector<GridPoint>& pts, const std::string& netlist) {
  const std::string lib = kit_full_spice_library();
  const double vdd = 1.8, lo = 0.2, hi = 0.8, mid = 0.5;
  std::vector<SpiceReference> out;
  for (size_t k = 0; k < pts.size(); ++k) {
    const double ramp = pts[k].slew * 1e-9 / (hi - lo);
    const double width = 12e-9, delay = 1e-9;
    const double stop = delay + 2 * ramp + 2 * width;
    char deck[4096];
    std::snprintf(deck, sizeof deck,
                  "* unseen-point reference deck, written by the gate test (not a tockchar template)\n"
                  ".option num_threads=1\n"
                  ".temp 25\n"
                  ".lib %s tt\n"
                  ".include %s\n"
                  "vsupply vdd 0 %.3f\n"
                  "vdrive a 0 PULSE(0 %.3f %.6e %.6e %.6e %.6e %.6e)\n"
                  "x0 a 0 0 vdd vdd y inv_1\n"
                  "cload y 0 %.9e\n"
                  ".tran 0.1p %.6e 0 0.5p\n"
                  ".measure tran y_before FIND v(y) AT=%.6e\n"
                  ".measure tran y_after FIND v(y) AT=%.6e\n"
                  ".measure tran d_r TRIG v(a) VAL=%.4f RISE=1 TARG v(y) VAL=%.4f CROSS=1\n"
                  ".measure tran s_r TRIG v(y) VAL=%.4f CROSS=1 TARG v(y) VAL=%.4f CROSS=1\n"
                  ".measure tran d_f TRIG v(a) VAL=%.4f FALL=1 TARG v(y) VAL=%.4f CROSS=2\n"
                  ".measure tran s_f TRIG v(y) VAL=%.4f CROSS=2 TARG v(y) VAL=%.4f CROSS=2\n"
                  ".end\n",
                  lib.c_str(), netlist.c_str(), vdd, vdd, delay, ramp, ramp, width, 2 * width + 2 * ramp,
                  pts[k].load * 1e-12, stop, delay * 0.5, delay + ramp + width * 0.9, mid * vdd, mid * vdd, lo * vdd,
                  hi * vdd, mid * vdd, mid * vdd, lo * vdd, hi * vdd);
    // One deck a point, this function's own PULSE source and measures, run
    // through the reference module's ngspice launch, output reading and cache
    // (never the product's job pool or measure parser).
    auto v = reference::run_deck("unseen_reference_" + std::to_string(k), deck,
                                 {"y_before", "y_after", "d_r", "s_r", "d_f", "s_f"});
    SpiceReference r{};
    r.output_falls_on_input_rise = v.at("y_after") < v.at("y_before");
    r.delay_in_rise = v.at("d_r") * 1e9;
    r.slew_in_rise = std::fabs(v.at("s_r")) * 1e9;
    r.delay_in_fall = v.at("d_f") * 1e9;
    r.slew_in_fall = std::fabs(v.at("s_f")) * 1e9;
    out.push_back(r);
  }
  return out;
}

std::vector<check::UnseenPoint> unseen_points(const std::string& library, const std::string& cell, const std::string& input,
                                              const std::string& output, const std::vector<GridPoint>& pts,
                                              const std::vector<SpiceReference>& refs) {
  if (refs.size() != pts.size()) throw std::runtime_error("one reference a point is needed");
  std::vector<check::UnseenPoint> out;
  const std::string dir = fresh_temp_dir("unseen_sta");
  for (size_t k = 0; k < pts.size(); ++k) {
    auto arcs = check::run_sta_dcalc(library, cell, input, output, pts[k].slew, pts[k].load, dir + "/p" + std::to_string(k));
    const auto& r = refs[k];
    // A pin pair with two timing groups (a positive and a negative one, as
    // mux2's S) gives OpenSTA two arcs an input edge: the reference, run at
    // one group's side state, is compared with the arc whose output edge is
    // its own. With one arc an input edge, that arc is compared whatever its
    // output edge, so a library whose sense is wrong shows as a wrong value.
    auto count_of = [&](char in_edge) {
      return std::count_if(arcs.begin(), arcs.end(), [&](const check::DcalcArc& a) { return a.in_edge == in_edge; });
    };
    for (const auto& a : arcs) {
      const bool in_rise = a.in_edge == 'r';
      const bool out_falls = in_rise ? r.output_falls_on_input_rise : !r.output_falls_on_input_rise;
      if (count_of(a.in_edge) > 1 && (a.out_edge == 'f') != out_falls) continue;
      const double d = in_rise ? r.delay_in_rise : r.delay_in_fall;
      const double s = in_rise ? r.slew_in_rise : r.slew_in_fall;
      out.push_back({out_falls ? "cell_fall" : "cell_rise", pts[k].slew, pts[k].load, d, a.delay});
      out.push_back({out_falls ? "fall_transition" : "rise_transition", pts[k].slew, pts[k].load, s, a.slew});
    }
  }
  fs::remove_all(dir);
  return out;
}

}  // namespace tockchar::testing_support
