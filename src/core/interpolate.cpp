// Table interpolation
#include "core/interpolate.h"

#include <algorithm>

#include "core/types.h"

namespace zulu {

namespace {

// index of the interval holding `at`, clamped to the first and last one
size_t interval(const std::vector<double>& index, double at) {
  if (index.size() < 2) throw Error("an interpolation index needs two values at least");
  for (size_t k = 1; k < index.size(); ++k)
    if (!(index[k] > index[k - 1])) throw Error("an interpolation index must increase");
  auto upper = std::upper_bound(index.begin(), index.end(), at);
  size_t k = upper == index.begin() ? 0 : static_cast<size_t>(upper - index.begin()) - 1;
  return std::min(k, index.size() - 2);
}

}  // namespace

double linear(const std::vector<double>& x, const std::vector<double>& values, double at) {
  if (values.size() != x.size()) throw Error("interpolation table and index differ in size");
  size_t k = interval(x, at);
  double t = (at - x[k]) / (x[k + 1] - x[k]);
  return values[k] + t * (values[k + 1] - values[k]);
}

double bilinear(const std::vector<double>& x, const std::vector<double>& y,
                const std::vector<std::vector<double>>& values, double at_x, double at_y) {
  if (values.size() != x.size()) throw Error("interpolation table and first index differ in size");
  for (const auto& row : values)
    if (row.size() != y.size()) throw Error("interpolation table and second index differ in size");
  size_t i = interval(x, at_x), j = interval(y, at_y);
  double tx = (at_x - x[i]) / (x[i + 1] - x[i]);
  double ty = (at_y - y[j]) / (y[j + 1] - y[j]);
  return (1 - tx) * (1 - ty) * values[i][j] + tx * (1 - ty) * values[i + 1][j] +
         (1 - tx) * ty * values[i][j + 1] + tx * ty * values[i + 1][j + 1];
}

}  // namespace zulu
