// Tricubic interpolation
#include "solver/tricubic.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

#include "core/types.h"

namespace zulu::solver {

namespace {

// Rounding slack at the grid's ends, as a share of the step
constexpr double edge_slack = 1e-9;

}  // namespace

AxisWeights axis_weights(const Axis& axis, double coordinate) {
  double position = (coordinate - axis.start) / axis.step;
  double last = static_cast<double>(axis.count - 1);
  if (!(position >= -edge_slack && position <= last + edge_slack))
    throw Error("coordinate " + general_number(coordinate, 9) + " lies outside the table axis " +
                general_number(axis.start, 9) + " to " +
                general_number(axis.end(), 9));
  position = std::fmin(std::fmax(position, 0.0), last);

  // locate the cell, the last one holding the axis end
  size_t cell = std::min(static_cast<size_t>(position), axis.count - 2);
  double t = position - static_cast<double>(cell);
  double t2 = t * t, t3 = t2 * t;

  // Catmull-Rom weights of nodes cell - 1 .. cell + 2
  std::array<double, 4> value = {(-t3 + 2 * t2 - t) / 2, (3 * t3 - 5 * t2 + 2) / 2, (-3 * t3 + 4 * t2 + t) / 2,
                                 (t3 - t2) / 2};
  std::array<double, 4> slope = {(-3 * t2 + 4 * t - 1) / 2, (9 * t2 - 10 * t) / 2, (-9 * t2 + 8 * t + 1) / 2,
                                 (3 * t2 - 2 * t) / 2};
  for (double& weight : slope) weight /= axis.step;

  // Fold a node beyond an end into the three nearest, as the quadratic
  // through them extrapolates it (f[-1] = 3 f[0] - 3 f[1] + f[2]).
  AxisWeights weights;
  if (cell == 0) {
    weights.first = 0;
    for (auto* pair : {&value, &slope}) {
      auto& w = *pair;
      w = {w[1] + 3 * w[0], w[2] - 3 * w[0], w[3] + w[0], 0.0};
    }
  } else if (cell == axis.count - 2) {
    weights.first = axis.count - 4;
    for (auto* pair : {&value, &slope}) {
      auto& w = *pair;
      w = {0.0, w[0] + w[3], w[1] - 3 * w[3], w[2] + 3 * w[3]};
    }
  } else {
    weights.first = cell - 1;
  }
  weights.value = value;
  weights.slope = slope;
  return weights;
}

Tricubic::Tricubic(const std::array<Axis, 3>& axes, size_t fields, std::vector<double> values)
    : axes_(axes), fields_(fields), values_(std::move(values)) {
  size_t expected = fields_;
  for (const auto& axis : axes_) {
    if (axis.count < 4) throw Error("a table axis needs at least four points");
    if (!(axis.step > 0)) throw Error("a table axis needs a positive step");
    expected *= axis.count;
  }
  if (fields_ == 0) throw Error("a table needs at least one field");
  if (values_.size() != expected)
    throw Error("table holds " + std::to_string(values_.size()) + " values, its axes need " +
                std::to_string(expected));
}

double Tricubic::sample(size_t i, size_t j, size_t k, size_t field) const {
  return values_[((i * axes_[1].count + j) * axes_[2].count + k) * fields_ + field];
}

bool Tricubic::contains(const std::array<double, 3>& point) const {
  for (size_t axis = 0; axis < 3; ++axis) {
    double position = (point[axis] - axes_[axis].start) / axes_[axis].step;
    if (!(position >= -edge_slack && position <= static_cast<double>(axes_[axis].count - 1) + edge_slack))
      return false;
  }
  return true;
}

void Tricubic::evaluate(const std::array<double, 3>& point, double* value, double* gradient) const {
  AxisWeights a = axis_weights(axes_[0], point[0]);
  AxisWeights b = axis_weights(axes_[1], point[1]);
  AxisWeights c = axis_weights(axes_[2], point[2]);
  for (size_t field = 0; field < fields_; ++field) {
    value[field] = 0;
    for (size_t axis = 0; axis < 3; ++axis) gradient[3 * field + axis] = 0;
  }

  // sum the 64 nodes, all fields of a node at once
  size_t n1 = axes_[1].count, n2 = axes_[2].count;
  for (size_t i = 0; i < 4; ++i) {
    for (size_t j = 0; j < 4; ++j) {
      double ab = a.value[i] * b.value[j];
      double dab_a = a.slope[i] * b.value[j];
      double dab_b = a.value[i] * b.slope[j];
      const double* row = &values_[(((a.first + i) * n1 + (b.first + j)) * n2 + c.first) * fields_];
      for (size_t k = 0; k < 4; ++k) {
        double w = ab * c.value[k];
        double wa = dab_a * c.value[k];
        double wb = dab_b * c.value[k];
        double wc = ab * c.slope[k];
        const double* node = row + k * fields_;
        for (size_t field = 0; field < fields_; ++field) {
          double sample_value = node[field];
          value[field] += w * sample_value;
          gradient[3 * field] += wa * sample_value;
          gradient[3 * field + 1] += wb * sample_value;
          gradient[3 * field + 2] += wc * sample_value;
        }
      }
    }
  }
}

}  // namespace zulu::solver
