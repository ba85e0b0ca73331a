// Measurement files
#include <gtest/gtest.h>

#include <cmath>

#include "core/measurements.h"

namespace {

const std::vector<double> thresholds{0.2, 0.5, 0.8};

}  // namespace

TEST(Measurements, RoundTrip) {
  zulu::Measurement good;
  good.set = "fit";
  good.point = {10e-12, 5e-15};
  good.ok = true;
  good.attempts = 1;
  good.tcp = {5e-12, 9e-12, 14e-12};
  good.overshoot_time = 2e-12;
  zulu::Measurement bad;
  bad.set = "region";
  bad.point = {1e-9, 300e-15};
  bad.attempts = 4;
  bad.reason = "output not settled at the stop time";
  auto rows = zulu::read_measurements(zulu::write_measurements(thresholds, {good, bad}), thresholds, "test");
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_TRUE(rows[0].ok);
  EXPECT_DOUBLE_EQ(rows[0].tcp[1], 9e-12);
  EXPECT_FALSE(rows[1].ok);
  EXPECT_TRUE(rows[1].tcp.empty());
  EXPECT_EQ(rows[1].reason, bad.reason);
}

// A TCP is a difference of two crossings, so it has every bit of a double
TEST(Measurements, EveryBitReadBack) {
  zulu::Measurement row;
  row.set = "fit";
  row.point = {7.260478055123457e-12, 1.3165473271e-15};
  row.ok = true;
  row.attempts = 1;
  row.tcp = {1.0 / 3 * 1e-11, 2.0 / 7 * 1e-11, std::nextafter(1.4e-11, 1.0)};
  row.overshoot_time = 1.0 / 9 * 1e-11;
  auto rows = zulu::read_measurements(zulu::write_measurements(thresholds, {row}), thresholds, "test");
  ASSERT_EQ(rows.size(), 1u);
  EXPECT_EQ(rows[0].point.transition, row.point.transition);
  for (size_t k = 0; k < row.tcp.size(); ++k) EXPECT_EQ(rows[0].tcp[k], row.tcp[k]) << k;
  EXPECT_EQ(*rows[0].overshoot_time, *row.overshoot_time);
}

TEST(Measurements, MissingOrGarbledFails) {
  EXPECT_THROW(zulu::read_measurements("", thresholds, "empty"), zulu::Error);
  std::string header = zulu::write_measurements(thresholds, {});
  EXPECT_THROW(zulu::read_measurements(header + "fit,1e-11,5e-15,1,1,,5e-12,9e-12\n", thresholds, "short"), zulu::Error);
  EXPECT_THROW(zulu::read_measurements(header + "fit,1e-11,5e-15,1,1,,5e-12,9x-12,1e-11,,,\n", thresholds, "garbled"),
               zulu::Error);
  EXPECT_THROW(zulu::read_measurements(header + "fit,1e-11,5e-15,0,1,,,,,,,\n", thresholds, "no reason"), zulu::Error);
  EXPECT_THROW(zulu::read_measurements(header, {0.1, 0.5}, "other thresholds"), zulu::Error);
}
