// Least-squares fit of NLDM node values: the table is what OpenSTA will
// interpolate bilinearly, so its nodes are chosen to make that interpolation
// agree best with a denser set of SPICE runs, not to equal SPICE at the nodes.
#pragma once

#include <vector>

#include "fit/bilinear.h"

namespace tockchar::fit {

struct Sample {
  double x;      // input_net_transition
  double y;      // total_output_net_capacitance
  double value;  // measured delay or slew
};

struct TableFit {
  Table2 table;
  int samples = 0;
  double max_abs_residual = 0;  // library time units
  double max_rel_residual = 0;  // |r| / max(|value|, floor)
  double worst_x = 0, worst_y = 0;  // where the relative residual is largest
  // fit_table_minimax only: the worst |r| / bound(value) over the samples,
  // and the Lawson iterations run.
  double max_bound_ratio = 0;
  int iterations = 0;
};

// The unseen-point gate's bound on a value, max(rel * |v|, abs), which the
// minimax fit weighs residuals by; `iterations` limits Lawson's reweighting.
struct FitSpec {
  double rel = 0.05;
  double abs = 0.002;  // library time units
  int iterations = 200;
};
double fit_bound(const FitSpec& spec, double value);

// Dense sample axis: each interval of `axis` split into `parts` equal steps
// (parts - 1 sub-points inside each interval), nodes included.
std::vector<double> dense_axis(const std::vector<double>& axis, int parts);

// Minimises sum_p ((B(x_p, y_p) z - v_p) / max(|v_p|, floor))^2 over the node
// values z, where B holds the four bilinear weights of sample p. Solved with
// Eigen's column-pivoting QR; a grid node no sample constrains (rank
// deficiency) is an error, never a default.
TableFit fit_table(const std::vector<double>& index_1, const std::vector<double>& index_2,
                   const std::vector<Sample>& samples, double floor);

// The node values that make the worst |B z - v| / bound(v) over the samples
// least (a minimax fit), by Lawson's iteratively reweighted least squares:
// start from the least-squares fit weighted by 1/bound (fit_table with floor
// abs/rel), then repeat, at most spec.iterations times: w_p <- w_p * e_p /
// sum_q w_q e_q, where e_p is sample p's |residual| / bound, and solve the
// least squares again with weights w_p / bound_p^2. Each weight is kept above
// 1e-9 of the largest, so every node stays constrained. Returns the iterate
// with the least worst ratio, so the result is never worse than the
// least-squares start.
TableFit fit_table_minimax(const std::vector<double>& index_1, const std::vector<double>& index_2,
                           const std::vector<Sample>& samples, const FitSpec& spec);

}  // namespace tockchar::fit
