// Bilinear interpolation on an NLDM grid, as OpenSTA does between table
// nodes: linear in index_1 and linear in index_2. Queries outside the grid
// are refused (the checks never extrapolate).
#pragma once

#include <stdexcept>
#include <vector>

namespace tockchar::fit {

struct Table2 {
  std::vector<double> index_1;               // rows: input_net_transition
  std::vector<double> index_2;               // columns: total_output_net_capacitance
  std::vector<std::vector<double>> values;   // values[i][j]
};

class FitError : public std::runtime_error {
 public:
  explicit FitError(const std::string& what) : std::runtime_error(what) {}
};

// Interval k with axis[k] <= x <= axis[k+1]; the last node falls in the last interval.
size_t interval_of(const std::vector<double>& axis, double x);
double bilinear(const Table2& t, double x, double y);

}  // namespace tockchar::fit
