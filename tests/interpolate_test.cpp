// Table interpolation
#include <gtest/gtest.h>

#include "core/interpolate.h"
#include "core/types.h"

namespace {

// 3 x 3 table whose entries all differ, on uneven indices
const std::vector<double> x{1.0, 2.0, 4.0};
const std::vector<double> y{10.0, 30.0, 40.0};
const std::vector<std::vector<double>> table{{1.0, 2.0, 7.0}, {3.0, 5.0, 11.0}, {4.0, 13.0, 17.0}};

}  // namespace

TEST(Bilinear, OnTheGrid) {
  for (size_t i = 0; i < x.size(); ++i)
    for (size_t j = 0; j < y.size(); ++j) EXPECT_NEAR(zulu::bilinear(x, y, table, x[i], y[j]), table[i][j], 1e-12);
}

TEST(Bilinear, OffTheGridInBothAxes) {
  // x = 1.5 is half way in the first interval, y = 20 half way in the first
  double expected = 0.25 * (1.0 + 2.0 + 3.0 + 5.0);
  EXPECT_NEAR(zulu::bilinear(x, y, table, 1.5, 20.0), expected, 1e-12);
}

TEST(Bilinear, LastIntervalOfBothAxes) {
  // x = 3 is half way in [2, 4]; y = 37.5 is three quarters of [30, 40]
  double low = 0.5 * 5.0 + 0.5 * 13.0;
  double high = 0.5 * 11.0 + 0.5 * 17.0;
  EXPECT_NEAR(zulu::bilinear(x, y, table, 3.0, 37.5), 0.25 * low + 0.75 * high, 1e-12);
}

TEST(Bilinear, ExtrapolatesPastTheLastIndex) {
  // x = 5 lies half an interval past 4 along the last row pair at y = 10
  EXPECT_NEAR(zulu::bilinear(x, y, table, 5.0, 10.0), 4.0 + 0.5 * (4.0 - 3.0), 1e-12);
}

TEST(Bilinear, RejectsBadTables) {
  EXPECT_THROW(zulu::bilinear({1.0}, y, {{1, 2, 3}}, 1, 10), zulu::Error);
  EXPECT_THROW(zulu::bilinear({2.0, 1.0, 3.0}, y, table, 1, 10), zulu::Error);
  EXPECT_THROW(zulu::bilinear(x, y, {{1, 2}, {3, 4}, {5, 6}}, 1, 10), zulu::Error);
}

TEST(Linear, LastIntervalAndOffGrid) {
  std::vector<double> values{5.0, 1.0, 9.0};
  EXPECT_NEAR(zulu::linear(x, values, 1.25), 4.0, 1e-12);
  EXPECT_NEAR(zulu::linear(x, values, 3.5), 1.0 + 0.75 * 8.0, 1e-12);
}
