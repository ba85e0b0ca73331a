// Stack stage with a hanging node
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <string>

#include "model/stack_stage.h"
#include "support.h"

namespace {

using zulu::DeviceLaw;
using zulu::HangingLoad;
using zulu::StackCase;
using zulu::StackStage;

constexpr double vdd = 1.8;
const std::vector<double> fractions = {0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9};

std::vector<double> volts() {
  std::vector<double> levels;
  for (double fraction : fractions) levels.push_back(fraction * vdd);
  return levels;
}

// Law of one nMOS finger near the kind law that nand2_1 fitted
DeviceLaw finger_law() {
  DeviceLaw law;
  law.gain = 1.1e-4;
  law.threshold = 0.72;
  law.alpha = 1.65;
  law.vdsat_gain = 0.63;
  law.length_modulation = 0.17;
  law.smoothing = 0.063;
  law.dibl = 0.042;
  return law;
}

DeviceLaw device(double gain, double threshold) {
  DeviceLaw law = finger_law();
  law.gain = gain;
  law.threshold = threshold;
  return law;
}

StackStage bare_stage() {
  StackStage stage;
  stage.single = device(2.0e-4, 0.6);
  stage.series = device(4.0e-4, 0.7);
  stage.body = 0.4;
  stage.output_cap = 1.5e-15;
  stage.miller_cap = 0.4e-15;
  stage.stack_cap = 0.8e-15;
  stage.stack_coupling = 0.2e-15;
  stage.channel_cap = 0.2e-15;
  return stage;
}

StackStage hung_stage(double cap, bool gate_high) {
  StackStage stage = bare_stage();
  stage.hanging = zulu::lump_hanging({{0.5 * cap, 1}, {0.5 * cap, 1}}, finger_law(), gate_high);
  return stage;
}

// One edge of the real output, in the frame the stage runs in. A gate held
// high in the real frame is low in the mirrored one.
struct Edge {
  bool mirrored;  // p-type stack, voltages measured from vdd
  bool real_rise;
  std::string name() const {
    return std::string(mirrored ? "p-type frame, " : "n-type frame, ") + (real_rise ? "output rise" : "output fall");
  }
  bool input_rises() const { return real_rise == mirrored; }
  bool gate_high() const { return !mirrored; }
  double real(double level) const { return mirrored ? vdd - level : level; }
  std::vector<double> levels() const {
    std::vector<double> levels;
    for (double fraction : fractions) levels.push_back(real(fraction * vdd));
    return levels;
  }
};

const Edge edges[] = {{false, true}, {false, false}, {true, true}, {true, false}};

constexpr double ramp = 200e-12;
constexpr double load = 20e-15;

}  // namespace

TEST(StackHanging, TinyNodeGivesTheBareStage) {
  for (StackCase which : {StackCase::upper, StackCase::lower})
    for (const Edge& edge : edges) {
      SCOPED_TRACE(std::string(zulu::stack_case_name(which)) + ", " + edge.name());
      for (double ramp_time : {5e-12, 200e-12}) {
        auto bare = zulu::simulate_stack(bare_stage(), which, edge.input_rises(), vdd, ramp_time, load, volts());
        auto tiny = zulu::simulate_stack(hung_stage(1e-21, edge.gate_high()), which, edge.input_rises(), vdd, ramp_time,
                                         load, volts());
        double worst = 0;
        for (size_t k = 0; k < fractions.size(); ++k) {
          ASSERT_TRUE(bare.crossings[k].has_value()) << "bare stage, level " << fractions[k];
          ASSERT_TRUE(tiny.crossings[k].has_value()) << "1e-21 F node, level " << fractions[k];
          double miss = std::fabs(*tiny.crossings[k] - *bare.crossings[k]) / *bare.crossings[k];
          worst = std::max(worst, miss);
          EXPECT_LE(miss, 1e-6) << "level " << fractions[k];
        }
        ASSERT_EQ(bare.overshoot.has_value(), tiny.overshoot.has_value());
        if (bare.overshoot) {
          EXPECT_LE(std::fabs(*tiny.overshoot - *bare.overshoot), 1e-6 * *bare.overshoot);
        }
        std::printf("  %s, %s, TR %g ps: worst relative shift %.3g, H starts at %.4f V (frame)\n",
                    zulu::stack_case_name(which), edge.name().c_str(), ramp_time * 1e12, worst, tiny.hanging_start);
      }
    }
}

TEST(StackHanging, StartsWhereTheJointCutsOff) {
  for (const Edge& edge : edges) {
    SCOPED_TRACE(edge.name());
    StackStage stage = hung_stage(3e-15, edge.gate_high());
    auto response = zulu::simulate_stack(stage, StackCase::upper, edge.input_rises(), vdd, ramp, load, volts());
    double start = response.hanging_start;
    auto joined = zulu::hanging_current(*stage.hanging, vdd, edge.mirrored == edge.real_rise ? vdd : 0, start);
    double real_start = edge.real(start);
    std::printf("  %s: H starts at %.4f V real, joint %.4g A, leak %.4g A\n", edge.name().c_str(), real_start,
                joined.joint, joined.leak);

    // Y starts low: H sits at Y's rail. Y starts high: H sits above vdd - VT
    // with the joint below threshold, where its current has fallen to the leak.
    if (edge.real_rise) {
      EXPECT_NEAR(real_start, 0, 1e-9);
      continue;
    }
    EXPECT_NEAR(joined.joint + joined.leak, 0, 1e-6 * std::fabs(joined.leak));
    EXPECT_GT(real_start, vdd - finger_law().threshold);
    EXPECT_LT(real_start, vdd);
    double above = edge.mirrored ? start - 1e-4 : start + 1e-4;
    double below = edge.mirrored ? start + 1e-4 : start - 1e-4;
    auto flow_above = zulu::hanging_current(*stage.hanging, vdd, edge.mirrored ? 0 : vdd, above);
    auto flow_below = zulu::hanging_current(*stage.hanging, vdd, edge.mirrored ? 0 : vdd, below);
    double into_above = (flow_above.joint + flow_above.leak) * (edge.mirrored ? -1 : 1);
    double into_below = (flow_below.joint + flow_below.leak) * (edge.mirrored ? -1 : 1);
    EXPECT_LT(into_above, 0) << "H 0.1 mV above its start still charges";
    EXPECT_GT(into_below, 0) << "H 0.1 mV below its start still discharges";
  }
}

TEST(StackHanging, JointSlowsTheOutputWhileItConducts) {
  const double cut_off = vdd - finger_law().threshold;
  for (const Edge& edge : edges) {
    SCOPED_TRACE(edge.name());
    std::vector<zulu::StackSample> trace;
    auto bare = zulu::simulate_stack(bare_stage(), StackCase::upper, edge.input_rises(), vdd, ramp, load, volts());
    auto hung = zulu::simulate_stack(hung_stage(3e-15, edge.gate_high()), StackCase::upper, edge.input_rises(), vdd,
                                     ramp, load, volts(), {}, true, &trace);
    double start = edge.real(hung.hanging_start);
    auto levels = edge.levels();

    // Crossings are later once the joint conducts. A falling Y turns it on
    // only below vdd - VT, so the crossings above are those of the bare stage.
    for (size_t k = 0; k < fractions.size(); ++k) {
      ASSERT_TRUE(bare.crossings[k].has_value());
      ASSERT_TRUE(hung.crossings[k].has_value());
      double shift = *hung.crossings[k] - *bare.crossings[k];
      std::printf("  %s, Y at %.2f V: %.3f ps later\n", edge.name().c_str(), levels[k], shift * 1e12);
      if (edge.real_rise) {
        EXPECT_GT(shift, 0.01 * *bare.crossings[k]) << "level " << levels[k];
      } else if (levels[k] < cut_off - 0.2) {
        EXPECT_GT(shift, 1e-3 * *bare.crossings[k]) << "level " << levels[k];
      } else if (levels[k] > cut_off + 0.05) {
        EXPECT_LT(std::fabs(shift), 1e-5 * *bare.crossings[k]) << "level " << levels[k];
      }
    }

    // H follows Y up to about vdd - VT and stops there. On a fall it holds
    // until Y passes below vdd - VT, and then follows Y down.
    double lag = 0, highest = 0, drift = 0, rise_back = 0, below_y = 0, previous = start;
    for (const auto& sample : trace) {
      double y = edge.real(sample.output), h = edge.real(sample.hanging);
      highest = std::max(highest, h);
      rise_back = std::max(rise_back, h - previous);
      if (y < start) below_y = std::max(below_y, y - h);
      previous = h;
      if (edge.real_rise && y < cut_off - 0.25) lag = std::max(lag, std::fabs(h - y));
      if (!edge.real_rise && y < cut_off - 0.6) lag = std::max(lag, std::fabs(h - y));
      if (!edge.real_rise && y > cut_off + 0.05) drift = std::max(drift, std::fabs(h - start));
    }
    double y_end = edge.real(trace.back().output), h_end = edge.real(trace.back().hanging);
    std::printf("  %s: H starts at %.3f V, ends at %.3f V with Y at %.3f V; lag %.3f V, drift %.4f V, peak %.3f V, "
                "rise back %.2g V, below Y %.2g V\n",
                edge.name().c_str(), start, h_end, y_end, lag, drift, highest, rise_back, below_y);
    if (edge.real_rise) {
      EXPECT_LT(lag, 0.15);
      EXPECT_GT(y_end, 0.9 * vdd);
      EXPECT_LT(highest, cut_off + 0.05);
      EXPECT_GT(h_end, cut_off - 0.3);
      EXPECT_LT(h_end, y_end - 0.2);
    } else {
      EXPECT_LT(rise_back, 1e-4) << "H rises on a falling edge";
      EXPECT_LT(below_y, 1e-3) << "H passes below Y";
      EXPECT_LT(drift, 1e-3);
      EXPECT_LT(y_end, 0.1 * vdd);
      EXPECT_LT(h_end - y_end, 0.05);
    }
  }
}

namespace {

using zulu::SensitiveStackStage;
using zulu::StackDual;

// Parameters seeded in this test, with the scale that makes each
// derivative comparable with the others
const char* const seed_names[] = {"series gain", "series threshold", "single gain", "single threshold",
                                  "body",        "output cap",       "miller cap",  "stack cap"};
const double seed_scales[] = {4.0e-4, 1, 2.0e-4, 1, 1, 1e-15, 1e-15, 1e-15};
constexpr int seed_count = 8;

double& seeded(StackStage& stage, int index) {
  switch (index) {
    case 0: return stage.series.gain;
    case 1: return stage.series.threshold;
    case 2: return stage.single.gain;
    case 3: return stage.single.threshold;
    case 4: return stage.body;
    case 5: return stage.output_cap;
    case 6: return stage.miller_cap;
    default: return stage.stack_cap;
  }
}

zulu::BasicDeviceLaw<StackDual> dual_law(const DeviceLaw& law) {
  zulu::BasicDeviceLaw<StackDual> dual;
  dual.gain = law.gain;
  dual.threshold = law.threshold;
  dual.alpha = law.alpha;
  dual.vdsat_gain = law.vdsat_gain;
  dual.length_modulation = law.length_modulation;
  dual.smoothing = law.smoothing;
  dual.dibl = law.dibl;
  return dual;
}

SensitiveStackStage sensitive_of(const StackStage& stage) {
  SensitiveStackStage dual;
  dual.single = dual_law(stage.single);
  dual.series = dual_law(stage.series);
  dual.body = stage.body;
  dual.output_cap = stage.output_cap;
  dual.miller_cap = stage.miller_cap;
  dual.stack_cap = stage.stack_cap;
  dual.stack_coupling = stage.stack_coupling;
  dual.channel_cap = stage.channel_cap;
  dual.hanging = stage.hanging;
  dual.series.gain = StackDual::parameter(stage.series.gain, 0);
  dual.series.threshold = StackDual::parameter(stage.series.threshold, 1);
  dual.single.gain = StackDual::parameter(stage.single.gain, 2);
  dual.single.threshold = StackDual::parameter(stage.single.threshold, 3);
  dual.body = StackDual::parameter(stage.body, 4);
  dual.output_cap = StackDual::parameter(stage.output_cap, 5);
  dual.miller_cap = StackDual::parameter(stage.miller_cap, 6);
  dual.stack_cap = StackDual::parameter(stage.stack_cap, 7);
  return dual;
}

}  // namespace

TEST(StackHanging, SensitivePathMatchesTheValuePath) {
  const size_t middle = 4;
  for (StackCase which : {StackCase::upper, StackCase::lower})
    for (const Edge& edge : edges) {
      SCOPED_TRACE(std::string(zulu::stack_case_name(which)) + ", " + edge.name());
      StackStage stage = hung_stage(3e-15, edge.gate_high());
      zulu::RampSettings settings;
      zulu::StackGradient gradient;
      auto sensitive = zulu::simulate_stack(stage, sensitive_of(stage), which, edge.input_rises(), vdd, ramp, load,
                                            volts(), settings, gradient);
      auto plain = zulu::simulate_stack(stage, which, edge.input_rises(), vdd, ramp, load, volts(), settings, false);
      for (size_t k = 0; k < fractions.size(); ++k) {
        ASSERT_TRUE(plain.crossings[k].has_value()) << "level " << fractions[k];
        ASSERT_TRUE(sensitive.crossings[k].has_value()) << "level " << fractions[k];
        EXPECT_EQ(*sensitive.crossings[k], *plain.crossings[k]) << "level " << fractions[k];
      }
      EXPECT_EQ(sensitive.overshoot.has_value(), plain.overshoot.has_value());
      if (sensitive.overshoot && plain.overshoot) {
        EXPECT_EQ(*sensitive.overshoot, *plain.overshoot);
      }

      // the 50 % crossing's derivatives against central differences
      double largest = 0;
      for (int index = 0; index < seed_count; ++index)
        largest = std::max(largest, std::fabs(gradient.crossings[middle][index]) * seed_scales[index]);
      ASSERT_GT(largest, 0);
      for (int index = 0; index < seed_count; ++index) {
        const double step = 1e-5 * seed_scales[index];
        StackStage up = stage, down = stage;
        seeded(up, index) += step;
        seeded(down, index) -= step;
        auto up_response = zulu::simulate_stack(up, which, edge.input_rises(), vdd, ramp, load, volts(), settings, false);
        auto down_response =
            zulu::simulate_stack(down, which, edge.input_rises(), vdd, ramp, load, volts(), settings, false);
        ASSERT_TRUE(up_response.crossings[middle] && down_response.crossings[middle]) << seed_names[index];
        double difference = (*up_response.crossings[middle] - *down_response.crossings[middle]) / (2 * step);
        double exact = gradient.crossings[middle][index];
        std::printf("  %s, %s, %-16s: %12.5g against %12.5g (per scale, ps)\n", zulu::stack_case_name(which),
                    edge.name().c_str(), seed_names[index], exact * seed_scales[index] * 1e12,
                    difference * seed_scales[index] * 1e12);
        EXPECT_NEAR(exact * seed_scales[index], difference * seed_scales[index],
                    0.01 * std::fabs(difference * seed_scales[index]) + 1e-4 * largest)
            << seed_names[index];
      }
    }
}

TEST(StackHanging, LumpedNodesSumTheirFiguresAndBadNodesFail) {
  DeviceLaw finger = finger_law();
  HangingLoad lumped = zulu::lump_hanging({{1e-15, 1}, {2.5e-15, 2}}, finger, false);
  std::printf("  lumped: %.3g F, gain %.4g A/V^alpha\n", lumped.cap, lumped.joint.gain);
  EXPECT_NEAR(lumped.cap, 3.5e-15, 1e-27);
  EXPECT_NEAR(lumped.joint.gain, 3 * finger.gain, 1e-18);
  EXPECT_EQ(lumped.joint.threshold, finger.threshold);
  EXPECT_FALSE(lumped.gate_high);

  auto expect_refused = [&](const std::vector<zulu::HangingPart>& parts, const DeviceLaw& law,
                            const std::string& fragment) {
    std::string message = error_of([&] { zulu::lump_hanging(parts, law, true); });
    std::printf("  refused: %s\n", message.c_str());
    EXPECT_NE(message.find(fragment), std::string::npos) << message;
  };
  expect_refused({}, finger, "no node");
  expect_refused({{1e-15, 1}, {1e-15, 0}}, finger, "finger");
  expect_refused({{-1e-18, 1}}, finger, "capacitance");
  expect_refused({{std::numeric_limits<double>::quiet_NaN(), 1}}, finger, "capacitance");
  DeviceLaw dead = finger;
  dead.gain = 0;
  expect_refused({{1e-15, 1}}, dead, "drive");
}
