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
};

// Dense sample axis: each interval of `axis` split into `parts` equal steps
// (parts - 1 sub-points inside each interval), nodes included.
std::vector<double> dense_axis(const std::vector<double>& axis, int parts);

// Minimises sum_p ((B(x_p, y_p) z - v_p) / max(|v_p|, floor))^2 over the node
// values z, where B holds the four bilinear weights of sample p. Solved with
// Eigen's column-pivoting QR; a grid node no sample constrains (rank
// deficiency) is an error, never a default.
TableFit fit_table(const std::vector<double>& index_1, const std::vector<double>& index_2,
                   const std::vector<Sample>& samples, double floor);

}  // namespace tockchar::fit
