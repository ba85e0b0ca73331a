// Tricubic interpolation
#include "solver/tricubic.h"

#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <random>
#include <set>

#include "support.h"

namespace {

using zulu::solver::Axis;
using zulu::solver::Tricubic;

using Function = std::function<double(double, double, double)>;

// Sample functions on the axes, fields interleaved
Tricubic sampled(const std::array<Axis, 3>& axes, const std::vector<Function>& functions) {
  std::vector<double> values;
  for (size_t i = 0; i < axes[0].count; ++i)
    for (size_t j = 0; j < axes[1].count; ++j)
      for (size_t k = 0; k < axes[2].count; ++k)
        for (const auto& function : functions) values.push_back(function(axes[0].at(i), axes[1].at(j), axes[2].at(k)));
  return Tricubic(axes, functions.size(), values);
}

// Unequal axes, so that a swapped index or step shows
const std::array<Axis, 3> kAxes = {Axis{-1.0, 0.5, 5}, Axis{2.0, 0.25, 6}, Axis{0.0, 2.0, 4}};

// At most quadratic in each variable, with every corner of the table different
double quadratic(double x, double y, double z) {
  return 1 + 2 * x - 3 * y + 0.5 * z + x * y * z + 0.7 * x * x - 1.1 * y * y * z + 0.3 * x * x * y * y * z * z;
}

std::array<double, 3> quadratic_gradient(double x, double y, double z) {
  return {2 + y * z + 1.4 * x + 0.6 * x * y * y * z * z, -3 + x * z - 2.2 * y * z + 0.6 * x * x * y * z * z,
          0.5 + x * y - 1.1 * y * y + 0.6 * x * x * y * y * z};
}

}  // namespace

TEST(Tricubic, QuadraticsAreExactOffTheGridAndInTheEndIntervals) {
  std::cerr << "tricubic: quadratic table, points off the grid in every axis\n";
  Tricubic table = sampled(kAxes, {quadratic, [](double x, double y, double z) { return -quadratic(z, x, y); }});

  // corners all differ
  std::set<double> corners;
  for (double x : {kAxes[0].start, kAxes[0].end()})
    for (double y : {kAxes[1].start, kAxes[1].end()})
      for (double z : {kAxes[2].start, kAxes[2].end()}) corners.insert(quadratic(x, y, z));
  EXPECT_EQ(corners.size(), 8u);

  // first, inner and last intervals of each axis, and the far corner itself
  std::vector<std::array<double, 3>> points = {
      {-0.83, 2.07, 0.3}, {0.12, 2.61, 3.1}, {0.87, 3.19, 5.7}, {-0.2, 2.9, 1.0}, {1.0, 3.25, 6.0}};
  for (const auto& point : points) {
    double value[2], gradient[6];
    table.evaluate(point, value, gradient);
    auto [x, y, z] = point;
    EXPECT_NEAR(value[0], quadratic(x, y, z), 1e-12 * std::fabs(quadratic(x, y, z)) + 1e-12);
    EXPECT_NEAR(value[1], -quadratic(z, x, y), 1e-12 * std::fabs(quadratic(z, x, y)) + 1e-12);
    auto slope = quadratic_gradient(x, y, z);
    for (size_t axis = 0; axis < 3; ++axis)
      EXPECT_NEAR(gradient[axis], slope[axis], 1e-11 * (std::fabs(slope[axis]) + 1)) << "axis " << axis;
  }
}

TEST(Tricubic, CubicMatchesTheHandCalculation) {
  std::cerr << "tricubic: cubic product against a hand calculation\n";
  // f = (i^3 + 1)(j^3 + 2)(k^3 + 3) by the node indices, so each factor
  // interpolates on its own. Corners: 6, 60, 58, 580, 84, 840, 812, 8120.
  std::array<Axis, 3> axes = {Axis{-1.0, 0.5, 4}, Axis{2.0, 0.25, 4}, Axis{0.0, 2.0, 4}};
  auto index = [&](size_t axis, double v) { return (v - axes[axis].start) / axes[axis].step; };
  Tricubic table = sampled(axes, {[&](double x, double y, double z) {
                             return (std::pow(index(0, x), 3) + 1) * (std::pow(index(1, y), 3) + 2) *
                                    (std::pow(index(2, z), 3) + 3);
                           }});

  // Index 1.25 of x (inner interval, t = 0.25, slopes (8 - 0) / 2 = 4 and
  // (27 - 1) / 2 = 13): 0.84375 + 4 * 0.140625 + 8 * 0.15625 - 13 * 0.046875
  // = 2.046875, so 3.046875, and its slope -1.125 + 4 * 0.1875 + 8 * 1.125
  // - 13 * 0.3125 = 4.5625 a step, 9.125 a volt.
  // Index 2.5 of y (last interval, t = 0.5, slopes 13 and the one-sided
  // (3 * 27 - 4 * 8 + 1) / 2 = 25): 8 * 0.5 + 13 * 0.125 + 27 * 0.5 - 25 * 0.125
  // = 16, so 18, and its slope -12 - 3.25 + 40.5 - 6.25 = 19 a step, 76 a volt.
  // Index 0.5 of z (first interval, t = 0.5, slopes (-3 * 0 + 4 * 1 - 8) / 2
  // = -2 and 4): -2 * 0.125 + 0.5 - 4 * 0.125 = -0.25, so 2.75, and its slope
  // 0.5 + 1.5 - 1 = 1 a step, 0.5 a volt.
  double value, gradient[3];
  table.evaluate({-0.375, 2.625, 1.0}, &value, gradient);
  EXPECT_NEAR(value, 3.046875 * 18 * 2.75, 1e-12);
  EXPECT_NEAR(gradient[0], 9.125 * 18 * 2.75, 1e-11);
  EXPECT_NEAR(gradient[1], 3.046875 * 76 * 2.75, 1e-11);
  EXPECT_NEAR(gradient[2], 3.046875 * 18 * 0.5, 1e-11);
}

TEST(Tricubic, ValueAndGradientAreContinuousAcrossCellFaces) {
  std::cerr << "tricubic: random table, each face crossed in each axis\n";
  std::mt19937 random(7);
  std::uniform_real_distribution<double> uniform(-1, 1);
  std::vector<double> values(5 * 6 * 4);
  for (double& value : values) value = uniform(random);
  Tricubic table(kAxes, 1, values);

  // cross the first, an inner and the last face of each axis, off the grid in the others
  const double offset = 1e-9;
  std::array<double, 3> base = {-0.33, 2.41, 2.9};
  for (size_t axis = 0; axis < 3; ++axis) {
    const Axis& grid = kAxes[axis];
    for (size_t node : {size_t{1}, grid.count / 2, grid.count - 2}) {
      auto below = base, above = base;
      below[axis] = grid.at(node) - offset;
      above[axis] = grid.at(node) + offset;
      double value_below, value_above, gradient_below[3], gradient_above[3];
      table.evaluate(below, &value_below, gradient_below);
      table.evaluate(above, &value_above, gradient_above);
      EXPECT_NEAR(value_below, value_above, 1e-7) << "axis " << axis << " node " << node;
      for (size_t component = 0; component < 3; ++component)
        EXPECT_NEAR(gradient_below[component], gradient_above[component], 1e-6)
            << "axis " << axis << " node " << node << " component " << component;
    }
  }
}

TEST(Tricubic, GradientMatchesCentralDifferences) {
  std::mt19937 random(11);
  std::uniform_real_distribution<double> uniform(-1, 1);
  std::vector<double> values(5 * 6 * 4);
  for (double& value : values) value = uniform(random);
  Tricubic table(kAxes, 1, values);
  std::array<double, 3> point = {0.61, 2.33, 4.9};
  double value, gradient[3];
  table.evaluate(point, &value, gradient);
  const double h = 1e-6;
  for (size_t axis = 0; axis < 3; ++axis) {
    auto up = point, down = point;
    up[axis] += h;
    down[axis] -= h;
    double high, low, unused[3];
    table.evaluate(up, &high, unused);
    table.evaluate(down, &low, unused);
    EXPECT_NEAR(gradient[axis], (high - low) / (2 * h), 1e-6) << "axis " << axis;
  }
}

TEST(Tricubic, PointsOutsideTheTableFail) {
  Tricubic table = sampled(kAxes, {quadratic});
  double value, gradient[3];

  // the edges themselves are inside
  EXPECT_NO_THROW(table.evaluate({-1.0, 2.0, 0.0}, &value, gradient));
  EXPECT_NO_THROW(table.evaluate({1.0, 3.25, 6.0}, &value, gradient));

  // just past each edge of each axis
  std::array<double, 3> inside = {0.1, 2.5, 3.0};
  for (size_t axis = 0; axis < 3; ++axis)
    for (double edge : {kAxes[axis].start - 1e-6, kAxes[axis].end() + 1e-6}) {
      auto point = inside;
      point[axis] = edge;
      EXPECT_FALSE(table.contains(point));
      EXPECT_NE(error_of([&] { table.evaluate(point, &value, gradient); }).find("outside"), std::string::npos);
    }
}

TEST(Tricubic, MalformedTablesFail) {
  EXPECT_NE(error_of([] { Tricubic({Axis{0, 1, 3}, Axis{0, 1, 4}, Axis{0, 1, 4}}, 1, std::vector<double>(48)); })
                .find("four points"),
            std::string::npos);
  EXPECT_NE(error_of([] { Tricubic({Axis{0, 1, 4}, Axis{0, 1, 4}, Axis{0, 1, 4}}, 1, std::vector<double>(63)); })
                .find("63 values"),
            std::string::npos);
}
