// A score, not a gate: random off-grid (slew, load) points, drawn with a
// fixed seed, through the test code's own SPICE reference
// (support/reference_spice.h) and the unseen-point gate's OpenSTA query.
// Prints, per table type, how many values fall outside the gate's bound
// (max(5 %, 2 ps)) and the worst error as a ratio of the bound, over all points
// and over the box of slow input slew and light load: the last interval of
// index_1 times the first three intervals of index_2, where cell_fall bends.
//   tockchar_unseen_score [library] [count]
// Exit status 0 whatever the outcome once it is computed; 1 only when it could
// not be computed.
#include <cmath>
#include <cstdio>
#include <future>
#include <iostream>
#include <random>

#include "check/unseen_points.h"
#include "liberty/reader.h"
#include "support/gate_support.h"
#include "support/reference_spice.h"

namespace ts = tockchar::testing_support;
namespace ref = tockchar::testing_support::reference;

namespace {

// The gate's bound of each table type (check::table_bound), in ns.
double bound_of(const tockchar::check::UnseenPoint& p) {
  const auto b = tockchar::check::table_bound(p.table);
  return tockchar::check::unseen_bound(p.spice, b.rel, b.abs_seconds / 1e-9);
}
constexpr size_t kChunk = 30;                // points a deck
constexpr size_t kParallel = 3;              // ngspice processes at once, one thread each

std::vector<double> axis(const tockchar::liberty::Group& table, const char* which) {
  const auto* a = table.attribute(which);
  if (!a || a->values.empty()) throw std::runtime_error(std::string("cell_rise has no ") + which);
  auto v = tockchar::liberty::parse_number_list(a->values.front().text);
  if (v.size() < 4 || v.front() <= 0) throw std::runtime_error(std::string("unusable ") + which);
  return v;
}

struct Tally {
  int n = 0, outside = 0;
  double worst_ratio = 0, worst_error = 0;
  void add(const tockchar::check::UnseenPoint& p) {
    const double e = std::fabs(p.sta - p.spice), b = bound_of(p);
    ++n;
    if (e > b) ++outside;
    worst_ratio = std::max(worst_ratio, e / b);
    worst_error = std::max(worst_error, e);
  }
};

}  // namespace

int main(int argc, char** argv) {
  try {
    const std::string lib_path = argc > 1 ? argv[1] : ts::main_library();
    const int count = argc > 2 ? std::stoi(argv[2]) : 90;
    if (count < 1) throw std::runtime_error("count must be at least 1");
    auto lib = tockchar::liberty::read_liberty_file(lib_path);
    const auto* cell_group = lib.child("cell", "inv_1");
    if (!cell_group || !cell_group->child("pin", "Y") || !cell_group->child("pin", "Y")->child("timing") ||
        !cell_group->child("pin", "Y")->child("timing")->child("cell_rise"))
      throw std::runtime_error(lib_path + ": no inv_1 pin Y timing cell_rise");
    const auto& tab = *cell_group->child("pin", "Y")->child("timing")->child("cell_rise");
    const auto x = axis(tab, "index_1"), y = axis(tab, "index_2");
    const auto oc = lib.simple("default_operating_conditions");
    if (!oc) throw std::runtime_error(lib_path + ": no default_operating_conditions");

    // The corner and cell from the project's inputs, by the reference's own readers.
    const auto corner = ref::find_corner(ref::read_corner_file(ts::repo_path("corners/corners.txt")), *oc);
    const auto cell = ref::find_cell(ref::read_cell_list(ts::repo_path("cells/cells.txt")), "inv_1");

    // Log-uniform over each axis: log(slew) and log(load) uniform between the
    // grid's first and last index, slew drawn before load at each point.
    std::mt19937 rng{42};
    std::uniform_real_distribution<double> ux(std::log(x.front()), std::log(x.back())),
        uy(std::log(y.front()), std::log(y.back()));
    std::vector<ts::GridPoint> pts;
    for (int k = 0; k < count; ++k) {
      const double s = std::exp(ux(rng));
      const double l = std::exp(uy(rng));
      pts.push_back({s, l});
    }

    // The reference, kChunk points a deck, kParallel decks at once.
    std::vector<std::future<std::vector<ref::ArcPoint>>> pending;
    std::vector<ref::ArcPoint> arc_points;
    for (size_t b = 0; b < pts.size(); b += kChunk) {
      std::vector<ref::Point> chunk;
      for (size_t k = b; k < std::min(pts.size(), b + kChunk); ++k) chunk.push_back({pts[k].slew, pts[k].load});
      if (pending.size() == kParallel) {
        auto got = pending.front().get();
        arc_points.insert(arc_points.end(), got.begin(), got.end());
        pending.erase(pending.begin());
      }
      pending.push_back(std::async(std::launch::async, [&corner, &cell, chunk] {
        return ref::simulate_arc(corner, cell, ref::Arc{"A", "Y", {}}, chunk);
      }));
    }
    for (auto& f : pending) {
      auto got = f.get();
      arc_points.insert(arc_points.end(), got.begin(), got.end());
    }
    if (arc_points.size() != pts.size()) throw std::runtime_error("the reference lost points");
    std::vector<ts::SpiceReference> refs;
    for (const auto& a : arc_points)
      refs.push_back({a.delay_in_rise, a.slew_in_rise, a.delay_in_fall, a.slew_in_fall, a.output_falls_on_input_rise});
    auto points = ts::unseen_points(lib_path, "inv_1", "A", "Y", pts, refs);

    const double box_x0 = x[x.size() - 2], box_x1 = x.back(), box_y0 = y[0], box_y1 = y[3];
    auto in_box = [&](const tockchar::check::UnseenPoint& p) {
      return p.slew >= box_x0 && p.slew <= box_x1 && p.load >= box_y0 && p.load <= box_y1;
    };
    int box_points = 0;
    for (const auto& p : pts) box_points += p.slew >= box_x0 && p.slew <= box_x1 && p.load >= box_y0 && p.load <= box_y1;

    std::printf("unseen score: %s at %s, %d points drawn log-uniform (seed 42), each table type against its gate bound"
                " (5 %% or 2 ps; cell_fall 10 %% or 4 ps)\n",
                lib_path.c_str(), corner.name.c_str(), count);
    std::printf("box: input slew %.4g-%.4g ns x load %.4g-%.4g pF (%d of the points)\n", box_x0, box_x1, box_y0, box_y1,
                box_points);
    int misses = 0, box_misses = 0;
    for (const auto& t : tockchar::check::unseen_tables()) {
      Tally all, box;
      for (const auto& p : points) {
        if (p.table != t) continue;
        all.add(p);
        if (in_box(p)) box.add(p);
        const double e = std::fabs(p.sta - p.spice);
        if (e > bound_of(p))
          std::printf("  outside: %s at slew %.4f load %.5f%s: spice %.5f sta %.5f (%+.2f ps)\n", t.c_str(), p.slew,
                      p.load, in_box(p) ? " (box)" : "", p.spice, p.sta, 1000 * (p.sta - p.spice));
      }
      misses += all.outside;
      box_misses += box.outside;
      std::printf("%-16s all: %3d points, %2d outside, worst error/bound %.2f, largest error %.2f ps | box: %2d points, "
                  "%2d outside, worst error/bound %.2f, largest error %.2f ps\n",
                  t.c_str(), all.n, all.outside, all.worst_ratio, all.worst_error * 1000, box.n, box.outside,
                  box.worst_ratio, box.worst_error * 1000);
    }
    std::printf("unseen score (seed 42, %d points): %d of %zu point-table values outside the bound; in the box %d\n", count,
                misses, points.size(), box_misses);
    return 0;
  } catch (const std::exception& e) {
    std::cerr << "tockchar_unseen_score: " << e.what() << "\n";
    return 1;
  }
}
