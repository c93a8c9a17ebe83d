#include "check/unseen_points.h"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "check/check_error.h"
#include "check/stats.h"

namespace tockchar::check {

const std::vector<std::string>& unseen_tables() {
  static const std::vector<std::string> t{"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
  return t;
}

double unseen_bound(double reference, double rel, double abs) { return std::max(rel * std::fabs(reference), abs); }

// For each table type: ratio_p = |sta_p - spice_p| / bound(spice_p); the
// worst point is the greatest ratio; the class passes when it is at most 1.
UnseenVerdict judge_unseen(const std::vector<UnseenPoint>& points, double rel, double abs) {
  UnseenVerdict v;
  for (const auto& p : points) {
    if (std::find(unseen_tables().begin(), unseen_tables().end(), p.table) == unseen_tables().end())
      throw CheckError("unseen points", "unknown table type '" + p.table + "'");
    if (!std::isfinite(p.sta) || !std::isfinite(p.spice)) throw CheckError("unseen points", "a value is not finite");
  }
  v.passed = true;
  for (const auto& t : unseen_tables()) {
    UnseenClass c;
    c.table = t;
    std::vector<double> ratios;
    std::vector<size_t> idx;
    for (size_t k = 0; k < points.size(); ++k) {
      if (points[k].table != t) continue;
      ratios.push_back(std::fabs(points[k].sta - points[k].spice) / unseen_bound(points[k].spice, rel, abs));
      idx.push_back(k);
    }
    if (ratios.empty()) throw CheckError("unseen points", "no point for " + t);
    size_t w = index_of_greatest(ratios);
    c.points = ratios.size();
    c.worst = idx[w];
    c.worst_ratio = ratios[w];
    c.worst_error = std::fabs(points[c.worst].sta - points[c.worst].spice);
    c.worst_bound = unseen_bound(points[c.worst].spice, rel, abs);
    c.pass = c.worst_ratio <= 1.0;
    v.passed = v.passed && c.pass;
    v.classes.push_back(c);
  }
  return v;
}

std::string unseen_report(const std::vector<UnseenPoint>& points, const UnseenVerdict& v, double rel, double abs) {
  std::string o;
  char buf[200];
  std::snprintf(buf, sizeof buf, "%-16s %10s %10s %12s %12s %10s %8s\n", "table", "slew", "load", "spice", "sta", "error", "of bound");
  o += buf;
  for (const auto& p : points) {
    double e = p.sta - p.spice;
    std::snprintf(buf, sizeof buf, "%-16s %10.6f %10.6f %12.6f %12.6f %+10.6f %7.0f%%\n", p.table.c_str(), p.slew, p.load,
                  p.spice, p.sta, e, 100 * std::fabs(e) / unseen_bound(p.spice, rel, abs));
    o += buf;
  }
  for (const auto& c : v.classes) {
    std::snprintf(buf, sizeof buf, "%s: worst error %.6f at slew %.6f load %.6f (bound %.6f): %s\n", c.table.c_str(),
                  c.worst_error, points[c.worst].slew, points[c.worst].load, c.worst_bound, c.pass ? "meets" : "MISSES");
    o += buf;
  }
  return o;
}

}  // namespace tockchar::check
