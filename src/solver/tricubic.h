// Tricubic interpolation
#pragma once

#include <array>
#include <cstddef>
#include <vector>

namespace zulu::solver {

// Points start + k * step for k = 0 .. count - 1
struct Axis {
  double start = 0;
  double step = 0;
  size_t count = 0;

  double end() const { return start + step * static_cast<double>(count - 1); }
  double at(size_t index) const { return start + step * static_cast<double>(index); }
};

// Fields sampled on a regular 3-D grid. Each axis is interpolated by cubic
// Hermite polynomials whose node slopes are central differences of the
// samples (one-sided second-order differences at the ends), and the three
// axes are taken as a tensor product, so values and first derivatives are
// continuous across every cell face. Quadratics in each axis are reproduced
// exactly.
class Tricubic {
 public:
  Tricubic() = default;

  // values[((i * n1 + j) * n2 + k) * fields + f] holds field f at axis
  // points (i, j, k). Every axis needs at least four points.
  Tricubic(const std::array<Axis, 3>& axes, size_t fields, std::vector<double> values);

  const std::array<Axis, 3>& axes() const { return axes_; }
  size_t fields() const { return fields_; }
  const std::vector<double>& values() const { return values_; }
  double sample(size_t i, size_t j, size_t k, size_t field) const;

  bool contains(const std::array<double, 3>& point) const;

  // Interpolate every field at the point: value[f] and gradient[3 * f + axis].
  // A point outside the grid is an Error, never extrapolated.
  void evaluate(const std::array<double, 3>& point, double* value, double* gradient) const;

 private:
  std::array<Axis, 3> axes_{};
  size_t fields_ = 0;
  std::vector<double> values_;
};

// Weights of the four nodes first .. first + 3 of one axis at a coordinate,
// and their derivatives by the coordinate
struct AxisWeights {
  size_t first = 0;
  std::array<double, 4> value{};
  std::array<double, 4> slope{};
};

// Throws Error when the coordinate lies outside the axis
AxisWeights axis_weights(const Axis& axis, double coordinate);

}  // namespace zulu::solver
