#include "check/unseen_points.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <tuple>

#include "check/check_error.h"
#include "check/stats.h"

namespace tockchar::check {

const std::vector<std::string>& unseen_tables() {
  static const std::vector<std::string> t{"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
  return t;
}

TableBound table_bound(const std::string& table) {
  if (std::find(unseen_tables().begin(), unseen_tables().end(), table) == unseen_tables().end())
    throw CheckError("unseen points", "unknown table type '" + table + "'");
  const TableBound spec{0.05, 2e-12};
  if (table == "cell_fall") return {2 * spec.rel, 2 * spec.abs_seconds};
  return spec;
}

double unseen_bound(double reference, double rel, double abs) { return std::max(rel * std::fabs(reference), abs); }

namespace {

using BoundOf = std::function<std::pair<double, double>(const std::string&)>;

// For each table type: ratio_p = |sta_p - spice_p| / bound(spice_p); the
// worst point is the greatest ratio; the class passes when it is at most 1.
UnseenVerdict judge(const std::vector<UnseenPoint>& points, const BoundOf& bound_of,
                    const std::vector<std::string>& tables = unseen_tables(), bool only_present = false) {
  UnseenVerdict v;
  for (const auto& p : points) {
    if (std::find(tables.begin(), tables.end(), p.table) == tables.end())
      throw CheckError("unseen points", "unknown table type '" + p.table + "'");
    if (!std::isfinite(p.sta) || !std::isfinite(p.spice)) throw CheckError("unseen points", "a value is not finite");
  }
  if (points.empty()) throw CheckError("unseen points", "no point to judge");
  v.passed = true;
  for (const auto& t : tables) {
    if (only_present && std::none_of(points.begin(), points.end(), [&](const UnseenPoint& p) { return p.table == t; })) continue;
    UnseenClass c;
    c.table = t;
    std::tie(c.rel, c.abs) = bound_of(t);
    const double rel = c.rel, abs = c.abs;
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
    std::vector<double> errors;
    for (size_t k : idx) errors.push_back(std::fabs(points[k].sta - points[k].spice));
    const size_t g = index_of_greatest(errors);
    c.largest = idx[g];
    c.largest_error = errors[g];
    c.pass = c.worst_ratio <= 1.0;
    v.passed = v.passed && c.pass;
    v.classes.push_back(c);
  }
  return v;
}

}  // namespace

UnseenVerdict judge_unseen(const std::vector<UnseenPoint>& points, double time_unit_seconds) {
  if (!(time_unit_seconds > 0)) throw CheckError("unseen points", "time unit must be positive");
  return judge(points, [&](const std::string& t) {
    const TableBound b = table_bound(t);
    return std::make_pair(b.rel, b.abs_seconds / time_unit_seconds);
  });
}

UnseenVerdict judge_unseen(const std::vector<UnseenPoint>& points, double rel, double abs) {
  return judge(points, [&](const std::string&) { return std::make_pair(rel, abs); });
}

const std::vector<std::string>& unseen_power_tables() {
  static const std::vector<std::string> t{"rise_power", "fall_power", "input_rise_power", "input_fall_power"};
  return t;
}

PowerBound power_bound() { return {0.05, 1e-15}; }

UnseenVerdict judge_unseen_power(const std::vector<UnseenPoint>& points, double energy_unit_joules) {
  if (!(energy_unit_joules > 0)) throw CheckError("unseen points", "energy unit must be positive");
  const PowerBound b = power_bound();
  return judge(
      points, [&](const std::string&) { return std::make_pair(b.rel, b.abs_joules / energy_unit_joules); },
      unseen_power_tables(), true);
}

UnseenSummary judge_unseen_cases(const std::vector<UnseenCase>& cases, double time_unit_seconds) {
  if (cases.empty()) throw CheckError("unseen points", "no case to judge");
  UnseenSummary s;
  s.passed = true;
  for (const auto& c : cases) {
    UnseenVerdict v;
    try {
      v = judge_unseen(c.points, time_unit_seconds);
    } catch (const CheckError& e) {
      throw CheckError(c.name, e.what());
    }
    for (const auto& k : v.classes)
      if (!k.pass) s.failing.push_back(c.name + ": " + k.table);
    s.passed = s.passed && v.passed;
    s.verdicts.push_back(v);
  }
  return s;
}

std::string unseen_report(const std::vector<UnseenPoint>& points, const UnseenVerdict& v) {
  std::string o;
  char buf[200];
  std::snprintf(buf, sizeof buf, "%-16s %10s %10s %12s %12s %10s %8s\n", "table", "slew", "load", "spice", "sta", "error", "of bound");
  o += buf;
  for (const auto& p : points) {
    double e = p.sta - p.spice;
    double rel = 0, abs = 0;
    for (const auto& c : v.classes)
      if (c.table == p.table) rel = c.rel, abs = c.abs;
    std::snprintf(buf, sizeof buf, "%-16s %10.6f %10.6f %12.6f %12.6f %+10.6f %7.0f%%\n", p.table.c_str(), p.slew, p.load,
                  p.spice, p.sta, e, 100 * std::fabs(e) / unseen_bound(p.spice, rel, abs));
    o += buf;
  }
  for (const auto& c : v.classes) {
    std::snprintf(buf, sizeof buf, "%s: worst error %.6f (%.0f%% of its bound %.6f) at slew %.6f load %.6f: %s\n", c.table.c_str(),
                  c.worst_error, 100 * c.worst_ratio, c.worst_bound, points[c.worst].slew, points[c.worst].load,
                  c.pass ? "meets" : "MISSES");
    o += buf;
    std::snprintf(buf, sizeof buf, "%s: largest error %.6f at slew %.6f load %.6f\n", c.table.c_str(), c.largest_error,
                  points[c.largest].slew, points[c.largest].load);
    o += buf;
  }
  return o;
}

}  // namespace tockchar::check
