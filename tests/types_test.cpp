// Common types
#include <gtest/gtest.h>

#include "core/types.h"

TEST(Bound, FloorAndFraction) {
  zulu::Bound bound;
  EXPECT_DOUBLE_EQ(bound.of(10e-12), 2e-12);
  EXPECT_DOUBLE_EQ(bound.of(-100e-12), 5e-12);
  EXPECT_NEAR(bound.ratio(105e-12, 100e-12), 1.0, 1e-9);
  EXPECT_GT(bound.ratio(105.1e-12, 100e-12), 1.0);
}
