// Small statistics the gates judge with: median, worst-of, and a text
// histogram for the committed reports.
#pragma once

#include <string>
#include <vector>

namespace tockchar::check {

// Median of the values (mean of the two middle ones for an even count).
// Throws CheckError on an empty list or a non-finite value: no default.
double median(std::vector<double> values);

// Index of the greatest value; ties keep the first. Throws on an empty list.
size_t index_of_greatest(const std::vector<double>& values);
// Index of the least value; ties keep the first. Throws on an empty list.
size_t index_of_least(const std::vector<double>& values);

// Relative error |ours - ref| / |ref|; throws when ref is 0 (undefined).
double relative_error(double ours, double ref);

// Text histogram of relative errors, bins [0,5%), [5,10%), ... up to `top`, and a last bin for the rest.
std::string histogram(const std::vector<double>& rel_errors, double bin = 0.05, double top = 0.50);

}  // namespace tockchar::check
