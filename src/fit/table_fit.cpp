#include "fit/table_fit.h"

#include <Eigen/Dense>
#include <algorithm>
#include <cmath>
#include <string>

namespace tockchar::fit {

std::vector<double> dense_axis(const std::vector<double>& axis, int parts) {
  if (parts < 1) throw FitError("dense_axis: parts must be at least 1");
  std::vector<double> out;
  for (size_t k = 0; k + 1 < axis.size(); ++k)
    for (int s = 0; s < parts; ++s) out.push_back(axis[k] + (axis[k + 1] - axis[k]) * s / parts);
  out.push_back(axis.back());
  return out;
}

TableFit fit_table(const std::vector<double>& index_1, const std::vector<double>& index_2,
                   const std::vector<Sample>& samples, double floor) {
  if (!(floor > 0)) throw FitError("fit floor must be positive");
  const size_t n1 = index_1.size(), n2 = index_2.size(), n = n1 * n2;
  if (samples.size() < n) throw FitError("fewer samples (" + std::to_string(samples.size()) + ") than table nodes (" + std::to_string(n) + ")");
  Eigen::MatrixXd A = Eigen::MatrixXd::Zero(static_cast<Eigen::Index>(samples.size()), static_cast<Eigen::Index>(n));
  Eigen::VectorXd b(static_cast<Eigen::Index>(samples.size()));
  for (size_t p = 0; p < samples.size(); ++p) {
    const Sample& s = samples[p];
    if (!std::isfinite(s.value)) throw FitError("sample value is not finite");
    size_t i = interval_of(index_1, s.x);
    size_t j = interval_of(index_2, s.y);
    double tx = (s.x - index_1[i]) / (index_1[i + 1] - index_1[i]);
    double ty = (s.y - index_2[j]) / (index_2[j + 1] - index_2[j]);
    double w = 1.0 / std::max(std::fabs(s.value), floor);
    auto P = static_cast<Eigen::Index>(p);
    A(P, static_cast<Eigen::Index>(i * n2 + j)) += w * (1 - tx) * (1 - ty);
    A(P, static_cast<Eigen::Index>((i + 1) * n2 + j)) += w * tx * (1 - ty);
    A(P, static_cast<Eigen::Index>(i * n2 + j + 1)) += w * (1 - tx) * ty;
    A(P, static_cast<Eigen::Index>((i + 1) * n2 + j + 1)) += w * tx * ty;
    b(P) = w * s.value;
  }
  Eigen::ColPivHouseholderQR<Eigen::MatrixXd> qr(A);
  if (qr.rank() < static_cast<Eigen::Index>(n))
    throw FitError("least-squares system is rank deficient (" + std::to_string(qr.rank()) + " of " + std::to_string(n) + "): some node has no sample near it");
  Eigen::VectorXd z = qr.solve(b);
  TableFit out;
  out.table.index_1 = index_1;
  out.table.index_2 = index_2;
  out.table.values.assign(n1, std::vector<double>(n2));
  for (size_t i = 0; i < n1; ++i)
    for (size_t j = 0; j < n2; ++j) out.table.values[i][j] = z(static_cast<Eigen::Index>(i * n2 + j));
  out.samples = static_cast<int>(samples.size());
  for (const Sample& s : samples) {
    double r = bilinear(out.table, s.x, s.y) - s.value;
    out.max_abs_residual = std::max(out.max_abs_residual, std::fabs(r));
    double rel = std::fabs(r) / std::max(std::fabs(s.value), floor);
    if (rel > out.max_rel_residual) {
      out.max_rel_residual = rel;
      out.worst_x = s.x;
      out.worst_y = s.y;
    }
  }
  return out;
}

}  // namespace tockchar::fit
