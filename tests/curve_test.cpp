// Junction and overlap curves
#include <gtest/gtest.h>

#include <cmath>
#include <iostream>

#include "solver/device_table.h"
#include "support.h"

using zulu::solver::Axis;
using zulu::solver::Curve;

namespace {

// f(x) = 2x^3 - x^2 + 0.5x + 0.3, which cubic Hermite reproduces from exact values and slopes
double cubic(double x) { return 2 * x * x * x - x * x + 0.5 * x + 0.3; }
double cubic_slope(double x) { return 6 * x * x - 2 * x + 0.5; }

Curve sampled_cubic() {
  Curve curve;
  curve.axis = Axis{-0.1, 0.05, 5};
  for (size_t k = 0; k < curve.axis.count; ++k) {
    curve.value.push_back(cubic(curve.axis.at(k)));
    curve.slope.push_back(cubic_slope(curve.axis.at(k)));
  }
  return curve;
}

}  // namespace

// Off the grid in the first, a middle and the last interval
TEST(Curve, ReproducesACubic) {
  Curve curve = sampled_cubic();
  for (double x : {-0.0832, -0.1 + 1e-4, 0.0173, 0.0931, 0.1 - 1e-4}) {
    double derivative = 0;
    double value = curve.at(x, derivative);
    std::cout << "x " << x << " V: value " << value << ", derivative " << derivative << "\n";
    EXPECT_NEAR(value, cubic(x), 1e-12) << x;
    EXPECT_NEAR(derivative, cubic_slope(x), 1e-10) << x;
  }
}

// At the axis points, both ends included, the samples come back
TEST(Curve, AxisPointsGiveTheSamples) {
  Curve curve = sampled_cubic();
  for (size_t k = 0; k < curve.axis.count; ++k) {
    double derivative = 0;
    EXPECT_NEAR(curve.at(curve.axis.at(k), derivative), curve.value[k], 1e-15) << k;
    EXPECT_NEAR(derivative, curve.slope[k], 1e-12) << k;
  }
}

// One interval from 0 to 1 with flat ends is 3t^2 - 2t^3, so at a quarter
// of the step it is 0.15625 with a derivative of 1.125 / step
TEST(Curve, FlatEndsByHand) {
  Curve curve;
  curve.axis = Axis{0.2, 0.01, 3};
  curve.value = {0, 1, 1};
  curve.slope = {0, 0, 0};
  double derivative = 0;
  double value = curve.at(0.2025, derivative);
  EXPECT_NEAR(value, 0.15625, 1e-12);
  EXPECT_NEAR(derivative, 112.5, 1e-9);

  // the last interval is flat
  value = curve.at(0.2175, derivative);
  EXPECT_NEAR(value, 1.0, 1e-15);
  EXPECT_NEAR(derivative, 0.0, 1e-12);
}

// A query off the axis is an error, never extrapolated, except within a
// billionth of a step of either end, where the end's sample is taken
TEST(Curve, OutsideTheAxisFails) {
  Curve curve = sampled_cubic();
  double derivative = 0;
  for (double x : {-0.1 - 1e-6, 0.1 + 1e-6, -1.0, 2.0, std::nan("")}) {
    std::string message = error_of([&] { curve.at(x, derivative); });
    std::cout << "x " << x << " V: " << message << "\n";
    EXPECT_NE(message.find("lies outside the curve's"), std::string::npos) << x << ": " << message;
  }
  EXPECT_NEAR(curve.at(0.1 + 1e-12, derivative), curve.value.back(), 1e-15);
  EXPECT_NEAR(derivative, curve.slope.back(), 1e-12);
  EXPECT_NEAR(curve.at(-0.1 - 1e-12, derivative), curve.value.front(), 1e-15);
  EXPECT_NEAR(derivative, curve.slope.front(), 1e-12);
}
