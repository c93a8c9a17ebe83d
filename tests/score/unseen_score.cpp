// A score, not a gate: random off-grid (slew, load) points, drawn with a
// fixed seed, through the same SPICE reference and OpenSTA query as the
// unseen-point gate. Prints how many points miss the bound, per table type.
//   tockchar_unseen_score [library] [count]
#include <cstdio>
#include <iostream>
#include <random>

#include "check/unseen_points.h"
#include "liberty/reader.h"
#include "support/gate_support.h"

namespace ts = tockchar::testing_support;

int main(int argc, char** argv) {
  try {
    const std::string lib_path = argc > 1 ? argv[1] : ts::main_library();
    const int count = argc > 2 ? std::stoi(argv[2]) : 90;
    auto lib = tockchar::liberty::read_liberty_file(lib_path);
    const auto* tab = lib.child("cell", "inv_1")->child("pin", "Y")->child("timing")->child("cell_rise");
    auto x = tockchar::liberty::parse_number_list(tab->attribute("index_1")->values.front().text);
    auto y = tockchar::liberty::parse_number_list(tab->attribute("index_2")->values.front().text);
    std::mt19937 rng{42};
    std::uniform_real_distribution<double> ux(x.front(), x.back()), uy(y.front(), y.back());
    std::vector<ts::GridPoint> pts;
    for (int k = 0; k < count; ++k) pts.push_back({ux(rng), uy(rng)});
    auto refs = ts::spice_references(pts, ts::repo_path("cells/inv_1.spice"));
    auto points = ts::unseen_points(lib_path, pts, refs);
    const double rel = 0.05, abs = 0.002;
    int misses = 0;
    for (const auto& t : tockchar::check::unseen_tables()) {
      int n = 0, miss = 0;
      double worst = 0;
      for (const auto& p : points) {
        if (p.table != t) continue;
        ++n;
        double e = std::fabs(p.sta - p.spice);
        if (e > tockchar::check::unseen_bound(p.spice, rel, abs)) {
          ++miss;
          std::printf("  miss: %s at slew %.4f load %.5f: spice %.5f sta %.5f (%.2f ps)\n", t.c_str(), p.slew, p.load, p.spice,
                      p.sta, 1000 * (p.sta - p.spice));
        }
        worst = std::max(worst, e);
      }
      misses += miss;
      std::printf("%-16s %3d points, %2d outside the bound, worst error %.2f ps\n", t.c_str(), n, miss, worst * 1000);
    }
    std::printf("unseen score (seed 42, %d random points): %d of %d point-table values outside the bound\n", count, misses,
                static_cast<int>(points.size()));
    return 0;
  } catch (const std::exception& e) {
    std::cerr << "tockchar_unseen_score: " << e.what() << "\n";
    return 1;
  }
}
