#include "fit/table_fit.h"

#include <Eigen/Dense>
#include <algorithm>
#include <array>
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

double fit_bound(const FitSpec& spec, double value) { return std::max(spec.rel * std::fabs(value), spec.abs); }

namespace {

// The bilinear weights of every sample: row p of B holds sample p's four
// weights on its cell's nodes (node (i, j) is column i * n2 + j).
Eigen::MatrixXd design_matrix(const std::vector<double>& index_1, const std::vector<double>& index_2,
                              const std::vector<Sample>& samples) {
  const size_t n2 = index_2.size(), n = index_1.size() * n2;
  if (samples.size() < n)
    throw FitError("fewer samples (" + std::to_string(samples.size()) + ") than table nodes (" + std::to_string(n) + ")");
  Eigen::MatrixXd B = Eigen::MatrixXd::Zero(static_cast<Eigen::Index>(samples.size()), static_cast<Eigen::Index>(n));
  for (size_t p = 0; p < samples.size(); ++p) {
    const Sample& s = samples[p];
    if (!std::isfinite(s.value)) throw FitError("sample value is not finite");
    size_t i = interval_of(index_1, s.x);
    size_t j = interval_of(index_2, s.y);
    double tx = (s.x - index_1[i]) / (index_1[i + 1] - index_1[i]);
    double ty = (s.y - index_2[j]) / (index_2[j + 1] - index_2[j]);
    auto P = static_cast<Eigen::Index>(p);
    B(P, static_cast<Eigen::Index>(i * n2 + j)) += (1 - tx) * (1 - ty);
    B(P, static_cast<Eigen::Index>((i + 1) * n2 + j)) += tx * (1 - ty);
    B(P, static_cast<Eigen::Index>(i * n2 + j + 1)) += (1 - tx) * ty;
    B(P, static_cast<Eigen::Index>((i + 1) * n2 + j + 1)) += tx * ty;
  }
  return B;
}

// Minimises sum_p (sqrt_w_p * (B z - v)_p)^2 with Eigen's column-pivoting QR;
// a node no weighted sample constrains is an error, never a default.
Eigen::VectorXd weighted_least_squares(const Eigen::MatrixXd& B, const Eigen::VectorXd& v, const Eigen::VectorXd& sqrt_w) {
  const Eigen::MatrixXd A = sqrt_w.asDiagonal() * B;
  const Eigen::VectorXd b = sqrt_w.cwiseProduct(v);
  Eigen::ColPivHouseholderQR<Eigen::MatrixXd> qr(A);
  if (qr.rank() < B.cols())
    throw FitError("least-squares system is rank deficient (" + std::to_string(qr.rank()) + " of " +
                   std::to_string(B.cols()) + "): some node has no sample near it");
  return qr.solve(b);
}

Table2 table_of(const std::vector<double>& index_1, const std::vector<double>& index_2, const Eigen::VectorXd& z) {
  Table2 t;
  t.index_1 = index_1;
  t.index_2 = index_2;
  t.values.assign(index_1.size(), std::vector<double>(index_2.size()));
  for (size_t i = 0; i < index_1.size(); ++i)
    for (size_t j = 0; j < index_2.size(); ++j) t.values[i][j] = z(static_cast<Eigen::Index>(i * index_2.size() + j));
  return t;
}

}  // namespace

TableFit fit_table(const std::vector<double>& index_1, const std::vector<double>& index_2,
                   const std::vector<Sample>& samples, double floor) {
  if (!(floor > 0)) throw FitError("fit floor must be positive");
  const Eigen::MatrixXd B = design_matrix(index_1, index_2, samples);
  const auto m = static_cast<Eigen::Index>(samples.size());
  Eigen::VectorXd v(m), sqrt_w(m);
  for (Eigen::Index p = 0; p < m; ++p) {
    v(p) = samples[static_cast<size_t>(p)].value;
    sqrt_w(p) = 1.0 / std::max(std::fabs(v(p)), floor);
  }
  TableFit out;
  out.table = table_of(index_1, index_2, weighted_least_squares(B, v, sqrt_w));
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

TableFit fit_table_minimax(const std::vector<double>& index_1, const std::vector<double>& index_2,
                           const std::vector<Sample>& samples, const FitSpec& spec) {
  if (!(spec.rel > 0) || !(spec.abs > 0)) throw FitError("fit bound must be positive");
  if (spec.iterations < 0) throw FitError("iteration limit must not be negative");
  const Eigen::MatrixXd B = design_matrix(index_1, index_2, samples);
  const auto m = static_cast<Eigen::Index>(samples.size());
  Eigen::VectorXd v(m), bound(m);
  for (Eigen::Index p = 0; p < m; ++p) {
    v(p) = samples[static_cast<size_t>(p)].value;
    bound(p) = fit_bound(spec, v(p));
  }
  // The start: the QR least-squares fit weighted by 1/bound (it also shows
  // that every node is constrained). The reweighted steps solve the normal
  // equations, which are small (one row and column a node) and cheap.
  Eigen::VectorXd best = weighted_least_squares(B, v, bound.cwiseInverse());
  Eigen::VectorXd e = (B * best - v).cwiseAbs().cwiseQuotient(bound);
  double best_worst = e.maxCoeff();
  // Each sample's four bilinear weights and their nodes: the normal
  // equations are summed from 4x4 blocks, and B z from four products a
  // sample, so an iteration costs a few thousand operations, not a dense
  // product.
  const auto n = B.cols();
  std::vector<std::array<Eigen::Index, 4>> node(static_cast<size_t>(m));
  std::vector<std::array<double, 4>> weight(static_cast<size_t>(m));
  for (Eigen::Index p = 0; p < m; ++p) {
    int k = 0;
    for (Eigen::Index c = 0; c < n && k < 4; ++c)
      if (B(p, c) != 0.0) node[static_cast<size_t>(p)][k] = c, weight[static_cast<size_t>(p)][k++] = B(p, c);
    for (; k < 4; ++k) node[static_cast<size_t>(p)][k] = 0, weight[static_cast<size_t>(p)][k] = 0.0;
  }
  auto residual_ratios = [&](const Eigen::VectorXd& z) {
    Eigen::VectorXd r(m);
    for (Eigen::Index p = 0; p < m; ++p) {
      double fit = 0;
      for (int k = 0; k < 4; ++k) fit += weight[static_cast<size_t>(p)][k] * z(node[static_cast<size_t>(p)][k]);
      r(p) = std::fabs(fit - v(p)) / bound(p);
    }
    return r;
  };
  Eigen::VectorXd w = Eigen::VectorXd::Ones(m);
  int iterations = 0;
  // Invariant: `best` is the iterate with the least worst ratio so far.
  for (int k = 1; k <= spec.iterations; ++k) {
    const double total = w.dot(e);
    if (!(total > 0)) break;  // an exact fit: nothing left to reweigh
    w = w.cwiseProduct(e) / total;
    w = w.cwiseMax(1e-9 * w.maxCoeff());
    Eigen::MatrixXd N = Eigen::MatrixXd::Zero(n, n);
    Eigen::VectorXd rhs = Eigen::VectorXd::Zero(n);
    for (Eigen::Index p = 0; p < m; ++p) {
      const double q = w(p) / (bound(p) * bound(p));
      const auto& nd = node[static_cast<size_t>(p)];
      const auto& wt = weight[static_cast<size_t>(p)];
      for (int a = 0; a < 4; ++a) {
        rhs(nd[a]) += q * wt[a] * v(p);
        for (int b = 0; b < 4; ++b) N(nd[a], nd[b]) += q * wt[a] * wt[b];
      }
    }
    const Eigen::LDLT<Eigen::MatrixXd> ldlt(N);
    if (ldlt.info() != Eigen::Success || !(ldlt.vectorD().minCoeff() > 1e-14 * ldlt.vectorD().maxCoeff())) break;
    const Eigen::VectorXd z = ldlt.solve(rhs);
    e = residual_ratios(z);
    iterations = k;
    if (e.maxCoeff() < best_worst) {
      best = z;
      best_worst = e.maxCoeff();
    }
  }
  TableFit out;
  out.table = table_of(index_1, index_2, best);
  out.samples = static_cast<int>(samples.size());
  out.iterations = iterations;
  const double floor = spec.abs / spec.rel;
  for (const Sample& s : samples) {
    const double r = bilinear(out.table, s.x, s.y) - s.value;
    out.max_abs_residual = std::max(out.max_abs_residual, std::fabs(r));
    out.max_rel_residual = std::max(out.max_rel_residual, std::fabs(r) / std::max(std::fabs(s.value), floor));
    const double ratio = std::fabs(r) / fit_bound(spec, s.value);
    if (ratio > out.max_bound_ratio) {
      out.max_bound_ratio = ratio;
      out.worst_x = s.x;
      out.worst_y = s.y;
    }
  }
  return out;
}

}  // namespace tockchar::fit
