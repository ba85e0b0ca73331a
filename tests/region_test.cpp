// Point sets and validity region
#include <gtest/gtest.h>

#include <cmath>

#include "region/region.h"

namespace {

const zulu::Domain domain{2.5e-12, 1.5e-9, 0.5e-15, 331e-15};

std::vector<double> ratios(double value) { return std::vector<double>(16, value); }

// a region with every cell valid except the corner at the largest TR and Cl
zulu::Region notched() {
  auto values = ratios(0.5);
  values[15] = 0.9;
  return zulu::Region(domain, values);
}

}  // namespace

TEST(PointSets, FitPointsInsideRegionPointsOnTheEdges) {
  auto fit = zulu::fit_points(domain);
  auto region = zulu::region_points(domain);
  ASSERT_EQ(fit.size(), 9u);
  ASSERT_EQ(region.size(), 16u);
  EXPECT_NEAR(region.front().transition, 2.5e-12, 1e-24);
  EXPECT_NEAR(region.back().load, 331e-15, 1e-27);
  EXPECT_NEAR(domain.transition_fraction(fit[0].transition), 1.0 / 6, 1e-12);
  EXPECT_NEAR(domain.load_fraction(fit[8].load), 5.0 / 6, 1e-12);
  for (const auto& point : fit)
    for (const auto& corner : region) EXPECT_FALSE(point.transition == corner.transition && point.load == corner.load);
}

// The last region point is the domain's upper edge exactly, where the
// product of the lower edge and the range misses it by an ulp (1.3 ns)
TEST(PointSets, UpperEdgesExactly) {
  const zulu::Domain odd{2.5e-12, 1.3e-9, 0.5e-15, 331e-15};
  ASSERT_NE(2.5e-12 * (1.3e-9 / 2.5e-12), 1.3e-9);
  auto region = zulu::region_points(odd);
  EXPECT_EQ(region.back().transition, 1.3e-9);
  EXPECT_EQ(region.back().load, 331e-15);
  EXPECT_EQ(region.front().transition, 2.5e-12);
  EXPECT_EQ(region.front().load, 0.5e-15);
}

TEST(Region, CellRuleAtTheLimit) {
  auto values = ratios(0.5);
  values[0] = 0.8;
  EXPECT_TRUE(zulu::Region(domain, values).valid(0, 0));
  values[0] = 0.8000001;
  EXPECT_FALSE(zulu::Region(domain, values).valid(0, 0));
  values[0] = std::nan("");
  EXPECT_FALSE(zulu::Region(domain, values).valid(0, 0));
}

TEST(Region, ValidCornerCellReachesTheDomainCorner) {
  zulu::Region region(domain, ratios(0.5));
  EXPECT_TRUE(region.contains({2.5e-12, 0.5e-15}));
  EXPECT_TRUE(region.contains({1.5e-9, 331e-15}));
  EXPECT_DOUBLE_EQ(region.coverage(), 1.0);
}

TEST(Region, CoverageJustUnderHalf) {
  // four valid cells of nine is 0.44, five is 0.56
  auto values = ratios(0.9);
  for (int index : {0, 1, 2, 4, 5, 6, 8, 9, 10}) values[index] = 0.5;
  zulu::Region region(domain, values);
  EXPECT_EQ(region.valid_cells(), 4);
  EXPECT_LT(region.coverage(), 0.5);
}

TEST(Region, EdgeIncludedAndOnePercentPastRefused) {
  zulu::Region region = notched();
  // TR edge of the domain at a load inside the first load cell
  double load = domain.at(0, 0.2).load;
  EXPECT_TRUE(region.contains({1.5e-9, load}));
  EXPECT_FALSE(region.contains({1.5e-9 * 1.01, load}));
  EXPECT_TRUE(region.contains({2.5e-12, load}));
  EXPECT_FALSE(region.contains({2.5e-12 / 1.01, load}));
  // Cl edge of the domain
  double transition = domain.at(0.2, 0).transition;
  EXPECT_TRUE(region.contains({transition, 331e-15}));
  EXPECT_FALSE(region.contains({transition, 331e-15 * 1.01}));
  // inner edge at the notch: on its edge and 1 % past in TR and in Cl
  zulu::Point corner = domain.at(2.0 / 3, 2.0 / 3);
  double inner_load = domain.at(0, 0.8).load;
  double inner_transition = domain.at(0.8, 0).transition;
  EXPECT_TRUE(region.contains({corner.transition, inner_load}));
  EXPECT_FALSE(region.contains({corner.transition * 1.01, inner_load}));
  EXPECT_TRUE(region.contains({inner_transition, corner.load}));
  EXPECT_FALSE(region.contains({inner_transition, corner.load * 1.01}));
}

TEST(Region, NearestPointIsOnTheBoundary) {
  zulu::Region region = notched();
  zulu::Point outside{1.5e-9, 331e-15};
  zulu::Point nearest = region.nearest(outside);
  EXPECT_TRUE(region.contains(nearest));
  EXPECT_FALSE(region.contains(outside));
}

TEST(Region, OutlineOfTheNotch) {
  auto loops = notched().outline();
  ASSERT_EQ(loops.size(), 1u);
  EXPECT_EQ(loops[0].size(), 6u);
}

TEST(Region, FileRoundTripAndGarbage) {
  zulu::Region region = notched();
  zulu::Region back = zulu::Region::read(region.write(), "test");
  EXPECT_EQ(back.valid_cells(), 8);
  EXPECT_FALSE(back.valid(2, 2));
  EXPECT_THROW(zulu::Region::read("transition_min 1e-12\n", "test"), zulu::Error);
  EXPECT_THROW(zulu::Region::read(region.write() + "cells 1 1 1\n", "test"), zulu::Error);
  EXPECT_THROW(zulu::Region::read("transition_min abc\n", "test"), zulu::Error);
  EXPECT_THROW(zulu::Region::read("colour red\n", "test"), zulu::Error);
}

TEST(Heldout, SameSeedSamePointsInsideTheRegion) {
  zulu::Region region = notched();
  auto first = zulu::heldout_points(region, 1);
  auto again = zulu::heldout_points(region, 1);
  auto other = zulu::heldout_points(region, 2);
  ASSERT_EQ(first.size(), 12u);
  for (size_t k = 0; k < first.size(); ++k) {
    EXPECT_EQ(first[k].transition, again[k].transition);
    EXPECT_TRUE(region.contains(first[k]));
  }
  EXPECT_NE(first[0].transition, other[0].transition);
}

// Each of the last four points leaves the region when moved outwards by just
// over the band on one axis
TEST(Heldout, EdgePointsLieInTheBandInsideTheBoundary) {
  for (zulu::Region region : {notched(), zulu::Region(domain, ratios(0.5))}) {
    auto points = zulu::heldout_points(region, 1);
    for (size_t k = 8; k < points.size(); ++k) {
      double x = domain.transition_fraction(points[k].transition);
      double y = domain.load_fraction(points[k].load);
      double step = zulu::edge_band + 1e-6;
      bool leaves = false;
      for (auto [dx, dy] : {std::pair{step, 0.0}, {-step, 0.0}, {0.0, step}, {0.0, -step}})
        if (!region.contains(domain.at(x + dx, y + dy))) leaves = true;
      EXPECT_TRUE(leaves) << "edge point " << k << " at fractions " << x << ", " << y;
      EXPECT_TRUE(region.contains(points[k]));
    }
  }
}

TEST(Heldout, EmptyRegionFails) {
  zulu::Region region(domain, ratios(2.0));
  EXPECT_THROW(zulu::heldout_points(region, 1), zulu::Error);
}

TEST(Worst, UnequalValuesInBothOrders) {
  auto up = zulu::worst_of({0.3, 1.2});
  auto down = zulu::worst_of({1.2, 0.3});
  EXPECT_DOUBLE_EQ(up.value, 1.2);
  EXPECT_EQ(up.index, 1u);
  EXPECT_DOUBLE_EQ(down.value, 1.2);
  EXPECT_EQ(down.index, 0u);
  EXPECT_THROW(zulu::worst_of({}), zulu::Error);
  EXPECT_THROW(zulu::worst_of({0.1, std::nan("")}), zulu::Error);
}
