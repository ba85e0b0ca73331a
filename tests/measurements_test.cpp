// Measurement files
#include <gtest/gtest.h>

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

TEST(Measurements, MissingOrGarbledFails) {
  EXPECT_THROW(zulu::read_measurements("", thresholds, "empty"), zulu::Error);
  std::string header = zulu::write_measurements(thresholds, {});
  EXPECT_THROW(zulu::read_measurements(header + "fit,1e-11,5e-15,1,1,,5e-12,9e-12\n", thresholds, "short"), zulu::Error);
  EXPECT_THROW(zulu::read_measurements(header + "fit,1e-11,5e-15,1,1,,5e-12,9x-12,1e-11,,,\n", thresholds, "garbled"),
               zulu::Error);
  EXPECT_THROW(zulu::read_measurements(header + "fit,1e-11,5e-15,0,1,,,,,,,\n", thresholds, "no reason"), zulu::Error);
  EXPECT_THROW(zulu::read_measurements(header, {0.1, 0.5}, "other thresholds"), zulu::Error);
}
