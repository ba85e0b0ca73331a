// Table interpolation
#pragma once

#include <vector>

namespace zulu {

// Bilinear in the table's own index values, as STA reads an NLDM table, with
// linear extrapolation past the first and last index. values[i][j] belongs
// to (x[i], y[j]).
double bilinear(const std::vector<double>& x, const std::vector<double>& y,
                const std::vector<std::vector<double>>& values, double at_x, double at_y);

// Piecewise linear in one index, extrapolated the same way
double linear(const std::vector<double>& x, const std::vector<double>& values, double at);

}  // namespace zulu
