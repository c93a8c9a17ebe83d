#include "check/stats.h"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "check/check_error.h"

namespace tockchar::check {

double median(std::vector<double> v) {
  if (v.empty()) throw CheckError("median", "no values");
  for (double x : v)
    if (!std::isfinite(x)) throw CheckError("median", "a value is not finite");
  std::sort(v.begin(), v.end());
  const size_t n = v.size();
  return n % 2 ? v[n / 2] : 0.5 * (v[n / 2 - 1] + v[n / 2]);
}

size_t index_of_greatest(const std::vector<double>& v) {
  if (v.empty()) throw CheckError("index_of_greatest", "no values");
  size_t best = 0;
  for (size_t k = 1; k < v.size(); ++k)
    if (v[k] > v[best]) best = k;
  return best;
}

size_t index_of_least(const std::vector<double>& v) {
  if (v.empty()) throw CheckError("index_of_least", "no values");
  size_t best = 0;
  for (size_t k = 1; k < v.size(); ++k)
    if (v[k] < v[best]) best = k;
  return best;
}

double relative_error(double ours, double ref) {
  if (ref == 0 || !std::isfinite(ref) || !std::isfinite(ours))
    throw CheckError("relative_error", "reference value is zero or not finite");
  return std::fabs(ours - ref) / std::fabs(ref);
}

std::string histogram(const std::vector<double>& e, double bin, double top) {
  const int nbins = static_cast<int>(std::lround(top / bin));
  std::vector<int> counts(static_cast<size_t>(nbins) + 1, 0);
  for (double x : e) {
    int k = static_cast<int>(std::floor(x / bin + 1e-12));
    counts[static_cast<size_t>(std::clamp(k, 0, nbins))]++;
  }
  std::string out;
  char buf[96];
  for (int k = 0; k <= nbins; ++k) {
    if (k < nbins)
      std::snprintf(buf, sizeof buf, "  [%3.0f%%, %3.0f%%) %3d ", k * bin * 100, (k + 1) * bin * 100, counts[static_cast<size_t>(k)]);
    else
      std::snprintf(buf, sizeof buf, "  [%3.0f%%,  inf) %3d ", top * 100, counts[static_cast<size_t>(k)]);
    out += buf;
    out += std::string(static_cast<size_t>(counts[static_cast<size_t>(k)]), '#');
    out += "\n";
  }
  return out;
}

}  // namespace tockchar::check
