#include "fit/bilinear.h"

#include <string>

namespace tockchar::fit {

size_t interval_of(const std::vector<double>& axis, double x) {
  if (axis.size() < 2) throw FitError("axis needs at least two nodes");
  for (size_t k = 0; k + 1 < axis.size(); ++k)
    if (!(axis[k] < axis[k + 1])) throw FitError("axis is not strictly increasing");
  if (!(x >= axis.front() && x <= axis.back()))
    throw FitError("point " + std::to_string(x) + " is outside the grid [" + std::to_string(axis.front()) + ", " +
                   std::to_string(axis.back()) + "]");
  size_t k = 0;
  while (k + 2 < axis.size() && x > axis[k + 1]) ++k;
  return k;
}

double bilinear(const Table2& t, double x, double y) {
  if (t.values.size() != t.index_1.size()) throw FitError("table rows do not match index_1");
  for (const auto& r : t.values)
    if (r.size() != t.index_2.size()) throw FitError("table columns do not match index_2");
  size_t i = interval_of(t.index_1, x);
  size_t j = interval_of(t.index_2, y);
  double tx = (x - t.index_1[i]) / (t.index_1[i + 1] - t.index_1[i]);
  double ty = (y - t.index_2[j]) / (t.index_2[j + 1] - t.index_2[j]);
  return (1 - tx) * (1 - ty) * t.values[i][j] + tx * (1 - ty) * t.values[i + 1][j] +
         (1 - tx) * ty * t.values[i][j + 1] + tx * ty * t.values[i + 1][j + 1];
}

}  // namespace tockchar::fit
