// Stack stage, stack model and its files
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <iostream>
#include <sstream>
#include <tuple>

#include "core/files.h"
#include "core/measurements.h"
#include "flow/flow.h"
#include "model/inverter.h"
#include "model/stack.h"
#include "model/stack_stage.h"
#include "support.h"

namespace {

using zulu::ArcStage;
using zulu::DeviceLaw;
using zulu::Edge;
using zulu::StackCase;
using zulu::StackModel;
using zulu::StackStage;

const std::string kSource = source_dir();
const std::string kKit = kSource + "/tests/fixtures/kit_netlists/sky130_fd_sc_hd.six_cells.spice";
const std::string kSmall = kSource + "/tests/cases/netlist/small_cells.spice";
const std::string kCases = kSource + "/tests/cases/stack/";
const std::vector<double> thresholds = {0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9};
constexpr double vdd = 1.8;

std::vector<double> volts(const std::vector<double>& fractions) {
  std::vector<double> levels;
  for (double fraction : fractions) levels.push_back(fraction * vdd);
  return levels;
}

const char* edge_of(bool input_rises) { return input_rises ? "output fall" : "output rise"; }

// A stage near the fitted nand2_1 arcs
StackStage nand_like() {
  StackStage stage;
  stage.single = zulu::start_device(150e-6, vdd);
  stage.series = zulu::start_device(400e-6, vdd);
  stage.body = 0.4;
  stage.output_cap = 1e-15;
  stage.miller_cap = 0.5e-15;
  stage.stack_cap = 0.5e-15;
  stage.stack_coupling = 0.15e-15;
  return stage;
}

DeviceLaw sample_law() {
  DeviceLaw device;
  device.gain = 4e-4;
  device.threshold = 0.5;
  device.alpha = 1.35;
  device.vdsat_gain = 0.5;
  device.length_modulation = 0.08;
  device.smoothing = 0.06;
  device.dibl = 0.06;
  return device;
}

// Alpha 1 with no DIBL, no length modulation and a sharp turn-on, so that a
// saturated device carries exactly K (Vgs - VT)
DeviceLaw straight_law(double full_current, double threshold, double vdsat) {
  DeviceLaw device;
  device.alpha = 1;
  device.threshold = threshold;
  device.gain = full_current / (vdd - threshold);
  device.vdsat_gain = vdsat / std::sqrt(vdd - threshold);
  device.length_modulation = 0;
  device.smoothing = 0.004;
  device.dibl = 0;
  return device;
}

}  // namespace

// Limits of the stack stage

TEST(StackStage, ZeroStackCapacitanceStaysAlgebraic) {
  auto levels = volts(thresholds);
  for (StackCase which : {StackCase::upper, StackCase::lower}) {
    for (bool rises : {true, false}) {
      SCOPED_TRACE(std::string(zulu::stack_case_name(which)) + " " + edge_of(rises));
      StackStage tiny = nand_like();
      tiny.stack_cap = 1e-21;
      tiny.stack_coupling = 1e-21;
      StackStage none = nand_like();
      none.stack_cap = 0;
      none.stack_coupling = 0;
      auto with = zulu::simulate_stack(tiny, which, rises, vdd, 50e-12, 10e-15, levels);
      auto without = zulu::simulate_stack(none, which, rises, vdd, 50e-12, 10e-15, levels);

      for (size_t k = 0; k < levels.size(); ++k) {
        ASSERT_TRUE(with.crossings[k].has_value()) << "CX 1e-21 F, level " << thresholds[k];
        ASSERT_TRUE(without.crossings[k].has_value()) << "CX 0, level " << thresholds[k];
        EXPECT_NEAR(*without.crossings[k], *with.crossings[k], std::max(1e-4 * std::fabs(*with.crossings[k]), 1e-15))
            << "level " << thresholds[k];
      }
      ASSERT_EQ(with.overshoot.has_value(), without.overshoot.has_value());
      if (with.overshoot) {
        EXPECT_NEAR(*without.overshoot, *with.overshoot, std::max(1e-4 * *with.overshoot, 1e-15));
      }
      EXPECT_NEAR(without.stack_start, with.stack_start, 1e-9);
      EXPECT_LE(without.stack_peak, vdd) << "stack node swings past a rail with CX 0";
      EXPECT_LE(with.stack_peak, vdd) << "stack node swings past a rail with CX 1e-21 F";
      EXPECT_NEAR(without.stack_peak, with.stack_peak, 1e-3);
      std::printf("  %s %s: 50 %% at %.4f ps with CX 0, %.4f ps with 1e-21 F; stack start %.4f V, peak %.4f V\n",
                  zulu::stack_case_name(which), edge_of(rises), *without.crossings[4] * 1e12,
                  *with.crossings[4] * 1e12, without.stack_start, without.stack_peak);
    }
  }
}

TEST(DeviceLaw, DerivativesContinuousAtSaturation) {
  DeviceLaw device = sample_law();
  const double step = 1e-7;
  for (double vgs : {0.7, 1.2, 1.8}) {
    SCOPED_TRACE("vgs " + std::to_string(vgs));
    double vdsat = device.saturation_voltage(vgs);

    // Vdsat is where the linear region ends with the threshold lowered by DIBL
    EXPECT_NEAR(vdsat, device.vdsat_gain * std::pow(device.overdrive(vgs + device.dibl * vdsat), device.alpha / 2),
                1e-12);

    auto below = device.forward(vgs, vdsat * (1 - 1e-8));
    auto above = device.forward(vgs, vdsat * (1 + 1e-8));
    std::printf("  vgs %.2f V: Vdsat %.5f V, current %.6g / %.6g A, d_vgs %.6g / %.6g, d_vds %.6g / %.6g\n", vgs,
                vdsat, below.value, above.value, below.d_vgs, above.d_vgs, below.d_vds, above.d_vds);
    EXPECT_NEAR(below.value, above.value, 1e-6 * above.value);
    EXPECT_NEAR(below.d_vgs, above.d_vgs, 1e-5 * std::fabs(above.d_vgs));
    EXPECT_NEAR(below.d_vds, above.d_vds, 1e-5 * std::fabs(above.d_vds));

    // each side against central differences
    for (double vds : {vdsat * 0.999, vdsat * 1.001}) {
      auto current = device.forward(vgs, vds);
      double by_vds = (device.forward(vgs, vds + step).value - device.forward(vgs, vds - step).value) / (2 * step);
      double by_vgs = (device.forward(vgs + step, vds).value - device.forward(vgs - step, vds).value) / (2 * step);
      EXPECT_NEAR(current.d_vds, by_vds, 1e-4 * std::fabs(by_vds) + 1e-12) << "vds " << vds;
      EXPECT_NEAR(current.d_vgs, by_vgs, 1e-4 * std::fabs(by_vgs) + 1e-12) << "vds " << vds;
    }
  }
}

TEST(StackStage, UpperCurrentStackDerivative) {
  StackStage stage;
  stage.series = sample_law();
  stage.body = 0.5;
  const double step = 1e-6;
  const double gate = 1.8;

  // the body term by hand, and its limit below -phi / 2
  for (double stack : {0.3, -0.2, -0.6}) {
    double source = std::max(stack, -0.5 * zulu::surface_potential);
    double shift = stage.body * (std::sqrt(zulu::surface_potential + source) - std::sqrt(zulu::surface_potential));
    EXPECT_DOUBLE_EQ(zulu::upper_current(stage, gate, 1.2, stack).value,
                     stage.series.conduct(gate - stack - shift, 1.2 - stack).value)
        << "V(X) " << stack;
  }
  EXPECT_LT(zulu::upper_current(stage, gate, 1.2, 0.3).value,
            stage.series.conduct(gate - 0.3, 1.2 - 0.3).value);

  // d_stack against central differences, forward and reverse, above and below the limit
  for (double output : {1.2, 0.1}) {
    for (double stack : {0.6, 0.3, 0.05, -0.2, -0.35, -0.45, -0.6}) {
      double slope = 0;
      zulu::upper_current(stage, gate, output, stack, &slope);
      double by_stack = (zulu::upper_current(stage, gate, output, stack + step).value -
                         zulu::upper_current(stage, gate, output, stack - step).value) /
                        (2 * step);
      std::printf("  Y %.2f V, V(X) %+.2f V: d_stack %.6g A/V, difference %.6g A/V\n", output, stack, slope, by_stack);
      EXPECT_NEAR(slope, by_stack, 1e-4 * std::fabs(by_stack) + 1e-12) << "Y " << output << " V(X) " << stack;
    }
  }
}

TEST(StackStage, StackStartWhereTheCurrentsBalance) {
  StackStage stage = nand_like();
  auto levels = volts({0.5});

  // case 2 before a falling output: the lower device is off and X floats up
  auto lower = zulu::simulate_stack(stage, StackCase::lower, true, vdd, 50e-12, 10e-15, levels);
  double start = lower.stack_start;
  auto net = [&](double stack) {
    return zulu::upper_current(stage, vdd, vdd, stack).value - stage.series.conduct(0, stack).value -
           zulu::stack_leak * stack;
  };
  double through_upper = zulu::upper_current(stage, vdd, vdd, start).value;
  double through_lower = stage.series.conduct(0, start).value;
  std::printf("  case 2, output fall: V(X) %.6f V, upper %.6g A, lower %.6g A\n", start, through_upper, through_lower);
  EXPECT_GT(start, 0);
  EXPECT_LT(start, vdd);
  EXPECT_GT(through_upper, 0);
  EXPECT_NEAR(through_upper, through_lower + zulu::stack_leak * start, 1e-6 * through_upper);
  EXPECT_GT(net(start - 1e-6), 0);
  EXPECT_LT(net(start + 1e-6), 0);

  // case 1 starts at the rail on both edges, and case 2 too before a rising output
  auto upper_fall = zulu::simulate_stack(stage, StackCase::upper, true, vdd, 50e-12, 10e-15, levels);
  auto upper_rise = zulu::simulate_stack(stage, StackCase::upper, false, vdd, 50e-12, 10e-15, levels);
  auto lower_rise = zulu::simulate_stack(stage, StackCase::lower, false, vdd, 50e-12, 10e-15, levels);
  std::printf("  case 1: V(X) %.3g V before a falling output, %.3g V before a rising one; case 2: %.3g V\n",
              upper_fall.stack_start, upper_rise.stack_start, lower_rise.stack_start);
  EXPECT_GE(upper_fall.stack_start, 0);
  EXPECT_LT(upper_fall.stack_start, 1e-3);
  EXPECT_EQ(upper_rise.stack_start, 0);
  EXPECT_EQ(lower_rise.stack_start, 0);
}

// Hand calculation of simulate_stack. With straight-law devices and a short
// ramp the output swings at a constant current I once the ramp is over. A
// crossing of level L then needs the charge (Cl + CO + CM) times the swing to
// L, plus CM vdd that the input pushed in against the edge, less the charge Q
// that the ramp itself delivered.
TEST(StackStage, ConstantCurrentEdgesByHand) {
  const double ramp = 2e-12;
  const double load = 20e-15;
  const double threshold = 0.45;
  const double overdrive = vdd - threshold;
  const double vdsat = 0.01;
  const std::vector<double> fractions = {0.2, 0.5, 0.8};

  StackStage stage;
  stage.output_cap = 2e-15;
  stage.miller_cap = 1e-15;
  stage.stack_cap = 1e-21;
  stage.stack_coupling = 1e-21;
  const double total = load + stage.output_cap + stage.miller_cap;
  auto crossing = [&](double swing, double current, double delivered) {
    return ramp + (total * swing + stage.miller_cap * vdd - delivered) / current;
  };

  // Falling output with the lone device off. The pair's devices are alike, so
  // the upper one saturates at K (Du - X) while the lower one, at full gate,
  // carries the same current in its linear region at K D (2 X / vdsat - X^2 / vdsat^2).
  stage.series = straight_law(300e-6, threshold, vdsat);
  stage.single = stage.series;
  stage.single.gain = 0;
  const double gain = stage.series.gain;
  auto drop = [&](double upper_overdrive) {
    double a = overdrive / (vdsat * vdsat);
    double b = 2 * overdrive / vdsat + 1;
    return (b - std::sqrt(b * b - 4 * a * upper_overdrive)) / (2 * a);
  };
  const double fall_current = gain * (overdrive - drop(overdrive));

  // Case 1: the ramp delivers T / vdd times the integral of K (u - X(u)) over
  // the upper overdrive u, by Simpson's rule.
  const int panels = 2000;
  double integral = 0;
  for (int k = 0; k <= panels; ++k) {
    double u = overdrive * k / panels;
    double weight = k == 0 || k == panels ? 1 : k % 2 ? 4 : 2;
    integral += weight * gain * (u - drop(u));
  }
  integral *= overdrive / panels / 3;
  const double upper_delivered = ramp / vdd * integral;

  // Case 2: both devices saturate during the ramp with X = vdd - Vin, so the
  // current is K (Vin - VT) and the ramp delivers K T D^2 / (2 vdd).
  const double lower_delivered = gain * ramp * overdrive * overdrive / (2 * vdd);
  std::printf("  output fall: X %.5f V, I %.4f uA, ramp charge %.4g C in case 1, %.4g C in case 2\n",
              drop(overdrive), fall_current * 1e6, upper_delivered, lower_delivered);

  for (StackCase which : {StackCase::upper, StackCase::lower}) {
    double delivered = which == StackCase::upper ? upper_delivered : lower_delivered;
    auto response = zulu::simulate_stack(stage, which, true, vdd, ramp, load, volts(fractions));
    for (size_t k = 0; k < fractions.size(); ++k) {
      double hand = crossing(vdd - fractions[k] * vdd, fall_current, delivered);
      ASSERT_TRUE(response.crossings[k].has_value()) << zulu::stack_case_name(which) << " " << fractions[k];
      std::printf("  %s, output fall, %.0f %%: %.4f ps, hand %.4f ps\n", zulu::stack_case_name(which),
                  100 * fractions[k], *response.crossings[k] * 1e12, hand * 1e12);
      EXPECT_NEAR(*response.crossings[k], hand, 1e-3 * hand) << zulu::stack_case_name(which) << " " << fractions[k];
    }
    double hand = crossing(0, fall_current, delivered);
    ASSERT_TRUE(response.overshoot.has_value()) << zulu::stack_case_name(which);
    std::printf("  %s, output fall, overshoot: %.4f ps, hand %.4f ps\n", zulu::stack_case_name(which),
                *response.overshoot * 1e12, hand * 1e12);
    EXPECT_NEAR(*response.overshoot, hand, 1e-3 * hand) << zulu::stack_case_name(which);
  }

  // The lone device's channel adds its drain share C (vdd - VT) against the
  // edge as the input turns the device off, after the same ramp
  stage.channel_cap = 3e-15;
  const double channel_charge = stage.channel_cap * overdrive;
  for (StackCase which : {StackCase::upper, StackCase::lower}) {
    double delivered = which == StackCase::upper ? upper_delivered : lower_delivered;
    auto response = zulu::simulate_stack(stage, which, true, vdd, ramp, load, volts(fractions));
    for (size_t k = 0; k < fractions.size(); ++k) {
      double hand = crossing(vdd - fractions[k] * vdd, fall_current, delivered) + channel_charge / fall_current;
      ASSERT_TRUE(response.crossings[k].has_value()) << zulu::stack_case_name(which) << " " << fractions[k];
      std::printf("  %s, output fall with the lone channel, %.0f %%: %.4f ps, hand %.4f ps\n",
                  zulu::stack_case_name(which), 100 * fractions[k], *response.crossings[k] * 1e12, hand * 1e12);
      EXPECT_NEAR(*response.crossings[k], hand, 1e-3 * hand) << zulu::stack_case_name(which) << " " << fractions[k];
    }
  }
  stage.channel_cap = 0;

  // Rising output with the pair off: the lone device alone charges the output
  // and the ramp delivers K T D^2 / (2 vdd).
  stage.single = straight_law(200e-6, threshold, vdsat);
  stage.series.gain = 0;
  const double rise_current = stage.single.gain * overdrive;
  const double rise_delivered = stage.single.gain * ramp * overdrive * overdrive / (2 * vdd);
  for (StackCase which : {StackCase::upper, StackCase::lower}) {
    auto response = zulu::simulate_stack(stage, which, false, vdd, ramp, load, volts(fractions));
    for (size_t k = 0; k < fractions.size(); ++k) {
      double hand = crossing(fractions[k] * vdd, rise_current, rise_delivered);
      ASSERT_TRUE(response.crossings[k].has_value()) << zulu::stack_case_name(which) << " " << fractions[k];
      std::printf("  %s, output rise, %.0f %%: %.4f ps, hand %.4f ps\n", zulu::stack_case_name(which),
                  100 * fractions[k], *response.crossings[k] * 1e12, hand * 1e12);
      EXPECT_NEAR(*response.crossings[k], hand, 1e-3 * hand) << zulu::stack_case_name(which) << " " << fractions[k];
    }
    double hand = crossing(0, rise_current, rise_delivered);
    ASSERT_TRUE(response.overshoot.has_value()) << zulu::stack_case_name(which);
    std::printf("  %s, output rise, overshoot: %.4f ps, hand %.4f ps\n", zulu::stack_case_name(which),
                *response.overshoot * 1e12, hand * 1e12);
    EXPECT_NEAR(*response.overshoot, hand, 1e-3 * hand) << zulu::stack_case_name(which);
  }
}

// The stack of each arc on the kit lines

namespace {

std::vector<ArcStage> kit_stages(const std::string& short_name) {
  return zulu::timing_arcs(zulu::make_cell(zulu::read_subcircuit(kKit, "sky130_fd_sc_hd__" + short_name)));
}

const ArcStage& arc_of(const std::vector<ArcStage>& stages, const std::string& pin, Edge output_edge) {
  for (const auto& stage : stages)
    if (stage.pin == pin && stage.output_edge == output_edge) return stage;
  throw zulu::Error("no " + std::string(zulu::edge_name(output_edge)) + " arc of " + pin);
}

}  // namespace

TEST(StackOf, NandArcsOnTheKitLines) {
  const std::vector<std::pair<std::string, std::string>> cells = {{"nand2_1", "a_113_47#"}, {"nand2_8", "a_27_47#"}};
  for (const auto& [name, node] : cells) {
    auto stages = kit_stages(name);
    for (const std::string pin : {"A", "B"}) {
      SCOPED_TRACE(name + " " + pin);
      auto position = pin == "A" ? zulu::StackPosition::upper : zulu::StackPosition::lower;
      const ArcStage& fall = arc_of(stages, pin, Edge::fall);
      const ArcStage& rise = arc_of(stages, pin, Edge::rise);

      // the fall arc is its own stack
      auto own = zulu::stack_of(stages, fall);
      ASSERT_TRUE(own.has_value());
      EXPECT_EQ(own->pin, pin);
      EXPECT_EQ(own->output_edge, Edge::fall);
      EXPECT_EQ(own->position, position);
      EXPECT_EQ(own->depth, 2);
      EXPECT_EQ(own->pulling, zulu::Channel::n);
      EXPECT_EQ(own->path, fall.path);
      EXPECT_EQ(own->stack_nodes, std::vector<std::string>{node});

      // the rise arc takes the stack of its fall arc, in the same case
      auto opposing = zulu::stack_of(stages, rise);
      ASSERT_TRUE(opposing.has_value());
      EXPECT_EQ(rise.depth, 1);
      EXPECT_EQ(opposing->pin, pin);
      EXPECT_EQ(opposing->output_edge, Edge::fall);
      EXPECT_EQ(opposing->position, position);
      EXPECT_EQ(opposing->side_states, rise.side_states);
      EXPECT_EQ(opposing->path, fall.path);
      EXPECT_EQ(opposing->stack_nodes, std::vector<std::string>{node});
      std::cout << "  " << name << " " << pin << ": " << zulu::position_name(own->position) << " at "
                << own->stack_nodes.front() << ", path";
      for (const auto& device : own->path) std::cout << " " << device;
      std::cout << "\n";
    }
  }
}

TEST(StackOf, InverterHasNone) {
  auto stages = kit_stages("inv_2");
  ASSERT_EQ(stages.size(), 2u);
  for (const auto& stage : stages) EXPECT_FALSE(zulu::stack_of(stages, stage).has_value());
}

TEST(StackOf, ThreeInSeriesRefused) {
  auto stages = zulu::timing_arcs(zulu::make_cell(zulu::read_subcircuit(kSmall, "nand_three_in_series")));
  for (const std::string pin : {"A", "B"}) {
    for (Edge edge : {Edge::fall, Edge::rise}) {
      std::string message = error_of([&] { zulu::stack_of(stages, arc_of(stages, pin, edge)); });
      std::cout << "  " << pin << " " << zulu::edge_name(edge) << " refused: " << message << "\n";
      EXPECT_NE(message.find("stack of 3 devices"), std::string::npos) << message;
    }
  }
}

// Each parallel pull-down stack of a21oi_2 holds a node of its own, and the
// pull-up has one node that B1's devices share
TEST(StackOf, AndOrInvertArcsOnTheKitLines) {
  auto stages = kit_stages("a21oi_2");
  const std::vector<std::string> both = {"a_114_47#", "a_285_47#"};
  const std::vector<std::string> pull_up = {"a_27_297#"};
  struct Case {
    const char* pin;
    Edge output_edge;
    zulu::StackPosition position;
    zulu::Channel pulling;
    const std::vector<std::string>& nodes;
  };
  for (const Case& item : {Case{"A1", Edge::fall, zulu::StackPosition::upper, zulu::Channel::n, both},
                           Case{"A2", Edge::fall, zulu::StackPosition::lower, zulu::Channel::n, both},
                           Case{"A1", Edge::rise, zulu::StackPosition::lower, zulu::Channel::p, pull_up},
                           Case{"A2", Edge::rise, zulu::StackPosition::lower, zulu::Channel::p, pull_up}}) {
    SCOPED_TRACE(std::string(item.pin) + " " + zulu::edge_name(item.output_edge));
    auto own = zulu::stack_of(stages, arc_of(stages, item.pin, item.output_edge));
    ASSERT_TRUE(own.has_value());
    EXPECT_EQ(own->pin, item.pin);
    EXPECT_EQ(own->output_edge, item.output_edge);
    EXPECT_EQ(own->position, item.position);
    EXPECT_EQ(own->depth, 2);
    EXPECT_EQ(own->pulling, item.pulling);
    EXPECT_EQ(own->stack_nodes, item.nodes);
    std::cout << "  a21oi_2 " << item.pin << " " << zulu::edge_name(item.output_edge) << ": "
              << zulu::position_name(own->position) << " at";
    for (const auto& node : own->stack_nodes) std::cout << " " << node;
    std::cout << "\n";
  }

  // B1 rises over the pull-up stack in each side state, and a falling B1 takes that stack
  int states = 0;
  for (const auto& stage : stages) {
    if (stage.pin != "B1") continue;
    SCOPED_TRACE("B1 " + std::string(zulu::edge_name(stage.output_edge)) + " A1=" +
                 std::to_string(stage.side_states.at("A1")) + " A2=" + std::to_string(stage.side_states.at("A2")));
    auto stack = zulu::stack_of(stages, stage);
    ASSERT_TRUE(stack.has_value());
    EXPECT_EQ(stage.depth, stage.output_edge == Edge::rise ? 2 : 1);
    EXPECT_EQ(stack->pin, "B1");
    EXPECT_EQ(stack->output_edge, Edge::rise);
    EXPECT_EQ(stack->side_states, stage.side_states);
    EXPECT_EQ(stack->position, zulu::StackPosition::upper);
    EXPECT_EQ(stack->pulling, zulu::Channel::p);
    EXPECT_EQ(stack->stack_nodes, pull_up);
    states += stage.output_edge == Edge::fall;
  }
  EXPECT_EQ(states, 3);
}

// nor2_4: B drives the pMOS next to Y, A the pMOS next to VPWR, and each
// lone nMOS arc takes the pull-up stack of its pin
TEST(StackOf, NorArcsOnTheKitLines) {
  auto stages = kit_stages("nor2_4");
  for (const std::string pin : {"A", "B"}) {
    SCOPED_TRACE(pin);
    auto position = pin == "B" ? zulu::StackPosition::upper : zulu::StackPosition::lower;
    const ArcStage& rise = arc_of(stages, pin, Edge::rise);
    const ArcStage& fall = arc_of(stages, pin, Edge::fall);
    EXPECT_EQ(fall.depth, 1);
    for (const ArcStage* stage : {&rise, &fall}) {
      auto stack = zulu::stack_of(stages, *stage);
      ASSERT_TRUE(stack.has_value());
      EXPECT_EQ(stack->pin, pin);
      EXPECT_EQ(stack->output_edge, Edge::rise);
      EXPECT_EQ(stack->position, position);
      EXPECT_EQ(stack->pulling, zulu::Channel::p);
      EXPECT_EQ(stack->path, rise.path);
      EXPECT_EQ(stack->stack_nodes, std::vector<std::string>{"a_27_297#"});
    }
  }
}

TEST(StackOf, ParallelThreeInSeriesAndGarbledStackRefused) {
  auto stages = zulu::timing_arcs(zulu::make_cell(zulu::read_subcircuit(kSmall, "parallel_three_in_series")));
  std::string message = error_of([&] { zulu::stack_of(stages, arc_of(stages, "A", Edge::fall)); });
  std::cout << "  parallel three refused: " << message << "\n";
  EXPECT_NE(message.find("stack of 3 devices"), std::string::npos) << message;

  // a stack of two that lost its node
  auto parallel = zulu::timing_arcs(zulu::make_cell(zulu::read_subcircuit(kSmall, "parallel_stacks")));
  ArcStage fall = arc_of(parallel, "A", Edge::fall);
  ASSERT_EQ(fall.stack_nodes.size(), 2u);
  EXPECT_EQ(zulu::stack_of(parallel, fall)->stack_nodes, fall.stack_nodes);
  fall.stack_nodes.clear();
  message = error_of([&] { zulu::stack_of(parallel, fall); });
  std::cout << "  stack without a node refused: " << message << "\n";
  EXPECT_NE(message.find("without a stack node"), std::string::npos) << message;
}

// Stack model coefficients

namespace {

zulu::StageConditions fall_conditions() {
  zulu::StageConditions conditions;
  conditions.thresholds = thresholds;
  conditions.output_edge = Edge::fall;
  return conditions;
}

const zulu::StackNetlist sample_netlist{3e-16, 1.6e-16, std::nullopt, std::nullopt};

void add_device(const std::string& prefix, const DeviceLaw& device,
                std::vector<std::pair<std::string, double>>& values) {
  values.emplace_back(prefix + "_gain", device.gain);
  values.emplace_back(prefix + "_threshold", device.threshold);
  values.emplace_back(prefix + "_alpha", device.alpha);
  values.emplace_back(prefix + "_vdsat_gain", device.vdsat_gain);
  values.emplace_back(prefix + "_length_modulation", device.length_modulation);
  values.emplace_back(prefix + "_smoothing", device.smoothing);
  values.emplace_back(prefix + "_dibl", device.dibl);
}

// Every coefficient of a stack model, by name, with values chosen inside the limits
std::vector<std::pair<std::string, double>> chosen_coefficients(double body = 0.4) {
  std::vector<std::pair<std::string, double>> values;
  DeviceLaw single = sample_law();
  single.gain = 1.5e-4;
  single.threshold = 0.6;
  add_device("single", single, values);
  add_device("series", sample_law(), values);
  values.emplace_back("body", body);
  values.emplace_back("output_cap", 1e-15);
  values.emplace_back("miller_cap", 5e-16);
  values.emplace_back("stack_cap", 8e-16);
  values.emplace_back("stack_coupling", 1.5e-16);
  values.emplace_back("channel_cap", 3e-16);
  int figure = 0;
  for (std::string name : {"tcp_0.1", "tcp_0.2", "tcp_0.3", "tcp_0.4", "tcp_0.5", "tcp_0.6", "tcp_0.7", "tcp_0.8",
                           "tcp_0.9", "overshoot"}) {
    values.emplace_back(name + "_offset", 1e-13 * (figure - 4));
    values.emplace_back(name + "_log_transition", 2e-14 * figure);
    values.emplace_back(name + "_log_load", -1e-14 * figure);
    ++figure;
  }
  return values;
}

const std::vector<zulu::Point> sample_points = {{5e-12, 2e-15}, {30e-12, 10e-15}, {200e-12, 50e-15}};

void expect_same_prediction(const zulu::TcpModel& original, const zulu::TcpModel& copy, double tolerance) {
  for (const zulu::Point& point : sample_points) {
    auto first = original.predict(point);
    auto second = copy.predict(point);
    ASSERT_EQ(first.tcp.size(), second.tcp.size());
    for (size_t k = 0; k < first.tcp.size(); ++k)
      EXPECT_NEAR(second.tcp[k], first.tcp[k], tolerance * std::fabs(first.tcp[k]) + 1e-18)
          << "tcp " << k << " at " << point.transition << " s, " << point.load << " F";
    EXPECT_NEAR(second.slew, first.slew, tolerance * std::fabs(first.slew) + 1e-18);
    ASSERT_EQ(first.overshoot.has_value(), second.overshoot.has_value());
    if (first.overshoot) {
      EXPECT_NEAR(*second.overshoot, *first.overshoot, tolerance * std::fabs(*first.overshoot) + 1e-18);
    }
  }
}

}  // namespace

TEST(StackModelCoefficients, RoundTripGivesTheSamePrediction) {
  for (StackCase which : {StackCase::upper, StackCase::lower}) {
    SCOPED_TRACE(zulu::stack_case_name(which));
    StackModel chosen(fall_conditions(), which, false, sample_netlist);
    chosen.set_coefficients(chosen_coefficients());
    EXPECT_NEAR(chosen.stage().body, 0.4, 1e-12);
    EXPECT_NEAR(chosen.stage().series.gain, 4e-4, 1e-15);
    EXPECT_NEAR(chosen.stage().output_cap, 1e-15, 1e-27);

    StackModel copy(fall_conditions(), which, false, sample_netlist);
    copy.set_coefficients(chosen.coefficients());
    expect_same_prediction(chosen, copy, 1e-9);
    auto middle = copy.predict(sample_points[1]);
    std::printf("  %s: 50 %% at %.4f ps, slew %.4f ps\n", zulu::stack_case_name(which), middle.tcp[4] * 1e12,
                middle.slew * 1e12);
  }
}

namespace {

// The fit's own view of a stack model: its real-line parameters and responses
class OpenStack : public StackModel {
 public:
  using StackModel::StackModel;
  using StackModel::from_physical;
  using StackModel::respond;
  using StackModel::respond_gradient;
};

zulu::StageConditions rise_conditions();

}  // namespace

TEST(StackModelGradient, EveryParameterAgainstCentralDifferences) {
  std::vector<std::pair<std::string, double>> physical;
  for (const auto& value : chosen_coefficients())
    if (value.first.rfind("tcp_", 0) != 0 && value.first.rfind("overshoot_", 0) != 0) physical.push_back(value);
  const zulu::Point point{30e-12, 10e-15};
  for (StackCase which : {StackCase::upper, StackCase::lower}) {
    SCOPED_TRACE(zulu::stack_case_name(which));
    OpenStack model(fall_conditions(), which, false, sample_netlist);
    Eigen::VectorXd parameters = model.from_physical(physical);

    // the gradient run gives the plain run's crossings exactly
    zulu::RawResponse raw;
    Eigen::MatrixXd gradient;
    ASSERT_TRUE(model.respond_gradient(parameters, point, raw, gradient));
    zulu::RawResponse plain = model.respond(parameters, point);
    ASSERT_TRUE(raw.complete);
    for (size_t k = 0; k < plain.tcp.size(); ++k) EXPECT_EQ(raw.tcp[k], plain.tcp[k]);

    // compare the 50 % crossing's derivatives with central differences
    const size_t middle = 4;
    const double step = 1e-5;
    double largest = gradient.row(middle).cwiseAbs().maxCoeff();
    ASSERT_GT(largest, 0);
    for (Eigen::Index parameter = 0; parameter < parameters.size(); ++parameter) {
      Eigen::VectorXd up = parameters, down = parameters;
      up[parameter] += step;
      down[parameter] -= step;
      double difference = (model.respond(up, point).tcp[middle] - model.respond(down, point).tcp[middle]) / (2 * step);
      double exact = gradient(middle, parameter);
      std::printf("  %s parameter %2ld: %12.5g s against %12.5g s\n", zulu::stack_case_name(which),
                  static_cast<long>(parameter), exact, difference);
      EXPECT_NEAR(exact, difference, 0.01 * std::fabs(difference) + 1e-4 * largest) << "parameter " << parameter;
    }
  }
}

TEST(StackModelGradient, EveryCrossingInsideAndAfterTheRamp) {
  std::vector<std::pair<std::string, double>> physical;
  for (const auto& value : chosen_coefficients())
    if (value.first.rfind("tcp_", 0) != 0 && value.first.rfind("overshoot_", 0) != 0) physical.push_back(value);

  // a slow ramp that the output finishes inside, and a fast one it finishes after
  const std::vector<zulu::Point> points = {{1.5e-9, 2e-15}, {3e-12, 50e-15}};
  for (bool p_type : {false, true})
    for (StackCase which : {StackCase::upper, StackCase::lower})
      for (const zulu::Point& point : points) {
        SCOPED_TRACE(std::string(zulu::stack_case_name(which)) + (p_type ? " pMOS" : " nMOS"));
        OpenStack model(p_type ? rise_conditions() : fall_conditions(), which, p_type, sample_netlist);
        Eigen::VectorXd parameters = model.from_physical(physical);
        zulu::RawResponse raw;
        Eigen::MatrixXd gradient;
        ASSERT_TRUE(model.respond_gradient(parameters, point, raw, gradient));
        ASSERT_TRUE(raw.complete);

        // every crossing, then the overshoot time where the edge has one
        const double step = 1e-5;
        size_t rows = raw.tcp.size() + (raw.overshoot ? 1 : 0);
        double worst = 0;
        for (size_t row = 0; row < rows; ++row) {
          auto figure = [&](const zulu::RawResponse& response) {
            return row < raw.tcp.size() ? response.tcp[row] : response.overshoot.value_or(NAN);
          };
          double largest = gradient.row(row).cwiseAbs().maxCoeff();
          for (Eigen::Index parameter = 0; parameter < parameters.size(); ++parameter) {
            Eigen::VectorXd up = parameters, down = parameters;
            up[parameter] += step;
            down[parameter] -= step;
            double difference = (figure(model.respond(up, point)) - figure(model.respond(down, point))) / (2 * step);
            double exact = gradient(row, parameter);
            double allowed = 0.01 * std::fabs(difference) + 1e-4 * largest;
            worst = std::max(worst, std::fabs(exact - difference) / allowed);
            EXPECT_NEAR(exact, difference, allowed) << "row " << row << ", parameter " << parameter;
          }
        }
        std::printf("  %s %s at TR %g ps, Cl %g fF: %zu rows, worst miss %.3f of the allowance\n",
                    p_type ? "pMOS" : "nMOS", zulu::stack_case_name(which), point.transition * 1e12,
                    point.load * 1e15, rows, worst);
      }
}

TEST(StackModelCoefficients, BadSetsFail) {
  StackModel model(fall_conditions(), StackCase::lower, false, sample_netlist);
  auto values = chosen_coefficients();
  auto expect_refused = [&](const std::vector<std::pair<std::string, double>>& set, const std::string& fragment) {
    std::string message = error_of([&] { model.set_coefficients(set); });
    std::cout << "  refused: " << message << "\n";
    EXPECT_NE(message.find(fragment), std::string::npos) << message;
  };

  auto missing = values;
  missing.erase(missing.begin() + 14);
  expect_refused(missing, "coefficient 'body' is missing");

  auto repeated = values;
  repeated.push_back(values[14]);
  expect_refused(repeated, "coefficient 'body' is given twice");

  auto unknown = values;
  unknown.emplace_back("series_mobility", 1.0);
  expect_refused(unknown, "unknown coefficient 'series_mobility'");

  auto not_a_number = values;
  not_a_number[7].second = NAN;
  expect_refused(not_a_number, "coefficient 'series_gain' is not finite");

  auto infinite = values;
  infinite[18].second = INFINITY;
  expect_refused(infinite, "coefficient 'stack_coupling' is not finite");

  // the body coefficient just past each of its limits, and on them
  expect_refused(chosen_coefficients(-1e-6), "body coefficient outside 0 to 1.5");
  expect_refused(chosen_coefficients(1.5 + 1e-6), "body coefficient outside 0 to 1.5");
  EXPECT_NO_THROW(model.set_coefficients(chosen_coefficients(0)));
  EXPECT_NO_THROW(model.set_coefficients(chosen_coefficients(1.5)));
}

// Model files of a stack arc

namespace {

std::vector<zulu::Measurement> fit_case(const std::string& arc, const std::vector<double>& corner_thresholds) {
  std::string path = kCases + "nand2_1_tt_plain_" + arc + ".csv";
  auto rows = zulu::read_measurements(zulu::read_text(path), corner_thresholds, path);
  if (rows.size() != 9) throw zulu::Error(path + ": expected 9 fit runs");
  return rows;
}

// Stack node capacitances that the same characterise run read for B-Y-fall
// The stack node's capacitances of nand2_1 B-Y-fall, and a stage with
// unequal figures so that a swapped pair on reading shows
zulu::MeasuredStage b_fall_stage() {
  zulu::MeasuredStage stage;
  stage.output_cap = 1.328e-15;
  stage.miller_cap = 0.319e-15;
  stage.channel_rail = 0.659e-15;
  stage.channel_mid = 0.354e-15;
  stage.single = zulu::start_device(1e-4, 1.8);
  stage.series = zulu::start_device(3e-4, 1.8);
  stage.series.threshold = 0.72;
  return stage;
}
const zulu::StackNetlist b_fall_netlist{3.10129e-16, 1.60104e-16, b_fall_stage(), std::nullopt};

struct FileBench {
  zulu::Corner corner;
  std::string folder;

  explicit FileBench(const std::string& name) {
    zulu::FlowOptions options;
    options.jobs = 1;
    options.build = std::filesystem::temp_directory_path().string() + "/zulu_stack_test_" + name;
    corner = zulu::open_corner(options);
    folder = options.build + "/results";
    std::filesystem::remove_all(folder);
  }

  zulu::ArcModel arc(std::shared_ptr<zulu::TcpModel> model, const zulu::StageConditions& conditions) const {
    ArcStage stage;
    stage.pin = "B";
    stage.input_edge = Edge::rise;
    stage.output_edge = Edge::fall;
    zulu::Domain domain{2.5e-12, 1.5e-9, 5e-16, 2e-13};
    zulu::ArcModel result("sky130_fd_sc_hd__nand2_1", stage, "B-Y-fall", conditions, domain);
    result.model = std::move(model);
    result.region = zulu::Region(domain, std::vector<double>(16, 0.5));
    return result;
  }

  void write(const zulu::ArcModel& arc, const std::string& model_text) const {
    zulu::write_text(folder + "/models/B-Y-fall.model", model_text);
    zulu::write_text(folder + "/regions/B-Y-fall.region", zulu::write_region_file(corner, arc));
  }

  zulu::LoadedArc load() const { return zulu::load_arc(corner, folder, "sky130_fd_sc_hd__nand2_1", "B-Y-fall"); }
};

std::string replace_line(const std::string& text, const std::string& key, const std::string& line) {
  std::istringstream in(text);
  std::string current, result;
  bool found = false;
  while (std::getline(in, current)) {
    if (current.rfind(key + " ", 0) == 0) {
      found = true;
      if (!line.empty()) result += line + "\n";
      continue;
    }
    result += current + "\n";
  }
  if (!found) throw zulu::Error("no line " + key + " in the model file");
  return result;
}

}  // namespace

TEST(StackModelFile, WrittenAndReadBack) {
  FileBench bench("file");
  auto conditions = zulu::stage_conditions(bench.corner, Edge::fall);

  // fit in two steps a start, which is enough for a file
  zulu::FitSettings settings = zulu::stack_fit_settings();
  settings.iterations = 2;
  auto model = std::make_shared<StackModel>(conditions, StackCase::lower, false, b_fall_netlist, settings);
  model->fit(fit_case("B-Y-fall", bench.corner.thresholds));
  auto arc = bench.arc(model, conditions);
  std::string text = zulu::write_model_file(bench.corner, arc, "characterise");
  bench.write(arc, text);

  auto loaded = bench.load();
  auto* stack = dynamic_cast<const StackModel*>(loaded.model.get());
  ASSERT_NE(stack, nullptr);
  EXPECT_EQ(stack->stack_case(), StackCase::lower);
  EXPECT_FALSE(stack->p_type());
  EXPECT_NEAR(stack->netlist().stack_cap, b_fall_netlist.stack_cap, 1e-27);
  EXPECT_NEAR(stack->netlist().stack_coupling, b_fall_netlist.stack_coupling, 1e-27);
  ASSERT_TRUE(stack->netlist().stage.has_value());
  const zulu::MeasuredStage& read = *stack->netlist().stage;
  const zulu::MeasuredStage& given = *b_fall_netlist.stage;
  EXPECT_EQ(read.output_cap, given.output_cap);
  EXPECT_EQ(read.miller_cap, given.miller_cap);
  EXPECT_EQ(read.channel_rail, given.channel_rail);
  EXPECT_EQ(read.channel_mid, given.channel_mid);
  EXPECT_EQ(read.single.gain, given.single.gain);
  EXPECT_EQ(read.series.gain, given.series.gain);
  EXPECT_EQ(read.series.threshold, given.series.threshold);
  expect_same_prediction(*model, *loaded.model, 1e-9);

  // bad stack lines, each written alone over the good file
  struct Bad {
    const char* key;
    const char* line;
    const char* fragment;
  };
  for (const Bad& bad : {Bad{"stack_case", "", "stack model file has no stack_case"},
                         Bad{"stack_case", "stack_case middle", "stack_case is 'middle', expected upper or lower"},
                         Bad{"stack_type", "stack_type x", "stack_type is 'x', expected n or p"},
                         Bad{"model", "model foo", "model 'foo' is not known"},
                         Bad{"output_cap_netlist", "", "stack model file has no output_cap_netlist"},
                         Bad{"series_alpha_netlist", "", "stack model file has no series_alpha_netlist"},
                         Bad{"channel_cap_mid_netlist", "channel_cap_mid_netlist 3.5e-16x", "3.5e-16x"},
                         Bad{"miller_cap_netlist", "miller_cap_netlist", "bad line"},
                         Bad{"output_cap_netlist", "output_cap_netlist 1.328e-15\npull_gain_netlist 1e-4",
                             "pull_gain_netlist is not a figure of the stack model"}}) {
    bench.write(arc, replace_line(text, bad.key, bad.line));
    std::string message = error_of([&] { bench.load(); });
    std::cout << "  refused: " << message << "\n";
    EXPECT_NE(message.find(bad.fragment), std::string::npos) << message;
  }
}

// A stack model file keeps its hanging node, and one that gives part of it,
// or a gate flag other than 0 or 1, is refused
TEST(StackModelFile, HangingNodeWrittenAndReadBack) {
  FileBench bench("hanging_file");
  auto conditions = zulu::stage_conditions(bench.corner, Edge::fall);
  zulu::FitSettings settings = zulu::stack_fit_settings();
  settings.iterations = 2;
  zulu::StackNetlist netlist = b_fall_netlist;
  zulu::HangingLoad hanging;
  hanging.cap = 2.1e-15;
  hanging.joint = zulu::start_device(2e-4, 1.8);
  hanging.gate_high = false;
  netlist.hanging = hanging;
  auto model = std::make_shared<StackModel>(conditions, StackCase::lower, false, netlist, settings);
  model->fit(fit_case("B-Y-fall", bench.corner.thresholds));
  auto arc = bench.arc(model, conditions);
  std::string text = zulu::write_model_file(bench.corner, arc, "characterise");
  bench.write(arc, text);

  auto loaded = bench.load();
  auto* stack = dynamic_cast<const StackModel*>(loaded.model.get());
  ASSERT_NE(stack, nullptr);
  ASSERT_TRUE(stack->netlist().hanging.has_value());
  EXPECT_EQ(stack->netlist().hanging->cap, hanging.cap);
  EXPECT_EQ(stack->netlist().hanging->joint.gain, hanging.joint.gain);
  EXPECT_FALSE(stack->netlist().hanging->gate_high);
  expect_same_prediction(*model, *loaded.model, 1e-9);

  for (const auto& [key, line, fragment] : std::vector<std::tuple<std::string, std::string, std::string>>{
           {"joint_dibl_netlist", "", "the hanging node is given by 8 of its 9 figures"},
           {"hanging_gate_high_netlist", "hanging_gate_high_netlist 0.5", "must be 0 or 1"},
           {"hanging_cap_netlist", "hanging_cap_netlist 2.1e-15x", "2.1e-15x"}}) {
    bench.write(arc, replace_line(text, key, line));
    std::string message = error_of([&] { bench.load(); });
    std::cout << "  refused: " << message << "\n";
    EXPECT_NE(message.find(fragment), std::string::npos) << message;
  }
}

// An inverter's model file keeps its measured stage, and one without a
// figure of it, or with a stack's figure, is refused
TEST(InverterModelFile, MeasuredStageWrittenAndReadBack) {
  FileBench bench("inverter_file");
  auto conditions = zulu::stage_conditions(bench.corner, Edge::fall);
  zulu::FitSettings settings;
  settings.iterations = 2;
  zulu::MeasuredStage measured = b_fall_stage();
  measured.pull = zulu::start_device(4e-4, 1.8);
  measured.oppose = zulu::start_device(1e-4, 1.8);
  measured.oppose.alpha = 2.2;
  auto model = std::make_shared<zulu::InverterModel>(conditions, settings, measured);
  model->fit(fit_case("B-Y-fall", bench.corner.thresholds));
  auto arc = bench.arc(model, conditions);
  std::string text = zulu::write_model_file(bench.corner, arc, "characterise");
  bench.write(arc, text);

  auto loaded = bench.load();
  auto* inverter = dynamic_cast<const zulu::InverterModel*>(loaded.model.get());
  ASSERT_NE(inverter, nullptr);
  ASSERT_TRUE(inverter->measured().has_value());
  EXPECT_EQ(inverter->measured()->output_cap, measured.output_cap);
  EXPECT_EQ(inverter->measured()->miller_cap, measured.miller_cap);
  EXPECT_EQ(inverter->measured()->pull.gain, measured.pull.gain);
  EXPECT_EQ(inverter->measured()->oppose.gain, measured.oppose.gain);
  EXPECT_EQ(inverter->measured()->oppose.alpha, 2.2);
  expect_same_prediction(*model, *loaded.model, 1e-9);

  for (const auto& [key, line, fragment] :
       std::vector<std::tuple<std::string, std::string, std::string>>{
           {"pull_gain_netlist", "", "inverter model file has no pull_gain_netlist"},
           {"miller_cap_netlist", "miller_cap_netlist nan", "'nan' is not a number"},
           {"output_cap_netlist", "output_cap_netlist 1.328e-15\nchannel_cap_netlist 6e-16",
            "channel_cap_netlist is not a figure of the inverter model"}}) {
    bench.write(arc, replace_line(text, key, line));
    std::string message = error_of([&] { bench.load(); });
    std::cout << "  refused: " << message << "\n";
    EXPECT_NE(message.find(fragment), std::string::npos) << message;
  }
}

// Every model file that characterise wrote for nand2_1, read back as query
// reads it
TEST(StackModelFile, CharacterisedNandArcsReadBack) {
  FileBench bench("characterised");
  const std::string folder = kCases + "nand2_1";
  for (const std::string arc : {"A-Y-fall", "A-Y-rise", "B-Y-fall", "B-Y-rise"}) {
    SCOPED_TRACE(arc);
    zulu::LoadedArc loaded;
    try {
      loaded = zulu::load_arc(bench.corner, folder, "sky130_fd_sc_hd__nand2_1", arc);
    } catch (const zulu::Error& error) {
      ADD_FAILURE() << "model file refused: " << error.what();
      continue;
    }
    auto* stack = dynamic_cast<const StackModel*>(loaded.model.get());
    ASSERT_NE(stack, nullptr);
    EXPECT_EQ(stack->stack_case(), arc[0] == 'A' ? StackCase::upper : StackCase::lower);
    auto prediction = loaded.model->predict({20e-12, 10e-15});
    std::printf("  %s: 50 %% at %.3f ps, slew %.3f ps\n", arc.c_str(), prediction.tcp[4] * 1e12,
                prediction.slew * 1e12);
    EXPECT_GT(prediction.slew, 0);
  }
}

// Duality: a pMOS stack is the nMOS stack with every voltage measured from vdd

namespace {

zulu::StageConditions rise_conditions() {
  zulu::StageConditions conditions = fall_conditions();
  conditions.output_edge = Edge::rise;
  return conditions;
}

// The same stage read as an nMOS stack with a falling output: thresholds,
// input threshold and slew thresholds taken from vdd
zulu::StageConditions reflected(const zulu::StageConditions& rising) {
  zulu::StageConditions conditions = rising;
  conditions.output_edge = Edge::fall;
  conditions.input_threshold = 1 - rising.input_threshold;
  conditions.slew_lower = 1 - rising.slew_upper;
  conditions.slew_upper = 1 - rising.slew_lower;
  conditions.thresholds.clear();
  for (auto at = rising.thresholds.rbegin(); at != rising.thresholds.rend(); ++at)
    conditions.thresholds.push_back(std::round((1 - *at) * 1e9) / 1e9);
  return conditions;
}

// Rename each TCP correction to the threshold taken from vdd
std::vector<std::pair<std::string, double>> reflected_coefficients(
    const std::vector<std::pair<std::string, double>>& values) {
  std::vector<std::pair<std::string, double>> result;
  for (auto [name, value] : values) {
    if (name.rfind("tcp_", 0) == 0) {
      auto end = name.find('_', 4);
      double threshold = std::stod(name.substr(4, end - 4));
      std::ostringstream label;
      label << std::round((1 - threshold) * 1e9) / 1e9;
      name = "tcp_" + label.str() + name.substr(end);
    }
    result.emplace_back(name, value);
  }
  return result;
}

// Every "coefficient NAME VALUE" line of a model file
std::vector<std::pair<std::string, double>> file_coefficients(const std::string& path) {
  std::istringstream in(zulu::read_text(path));
  std::vector<std::pair<std::string, double>> values;
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream words(line);
    std::string key, name;
    double value = 0;
    if (!(words >> key) || key != "coefficient") continue;
    if (!(words >> name >> value)) throw zulu::Error(path + ": garbled line '" + line + "'");
    values.emplace_back(name, value);
  }
  if (values.empty()) throw zulu::Error(path + ": no coefficient");
  return values;
}

// TCP k of a rising output against TCP (count - 1 - k) of the reflected fall
void expect_mirrored(const zulu::TcpModel& rising, const zulu::TcpModel& falling, const zulu::Point& point) {
  auto up = rising.predict(point);
  auto down = falling.predict(point);
  ASSERT_EQ(up.tcp.size(), down.tcp.size());
  for (size_t k = 0; k < up.tcp.size(); ++k)
    EXPECT_NEAR(up.tcp[k], down.tcp[up.tcp.size() - 1 - k], 1e-9 * std::fabs(up.tcp[k]) + 1e-18) << "tcp " << k;
  EXPECT_NEAR(up.slew, down.slew, 1e-9 * up.slew);
  ASSERT_EQ(up.overshoot.has_value(), down.overshoot.has_value());
  if (up.overshoot) {
    EXPECT_NEAR(*up.overshoot, *down.overshoot, 1e-9 * std::fabs(*up.overshoot) + 1e-18);
  }
}

// Largest error ratio of a model's TCPs against a measured run
double worst_tcp_ratio(const zulu::TcpModel& model, const zulu::Measurement& run) {
  const zulu::Bound bound;
  auto tcp = model.tcp(run.point);
  double worst = 0;
  for (size_t k = 0; k < tcp.size(); ++k) worst = std::max(worst, bound.ratio(tcp[k], run.tcp[k]));
  return worst;
}

}  // namespace

// A NAND-like stage read as a pMOS stack gives the mirrored edge exactly, and
// read as an nMOS stack on the rising edge it does not
TEST(Duality, ReflectedNandStackGivesTheMirroredEdge) {
  for (StackCase which : {StackCase::upper, StackCase::lower}) {
    SCOPED_TRACE(zulu::stack_case_name(which));
    StackModel nand(fall_conditions(), which, false, sample_netlist);
    nand.set_coefficients(chosen_coefficients());
    StackModel nor(rise_conditions(), which, true, sample_netlist);
    nor.set_coefficients(reflected_coefficients(chosen_coefficients()));
    for (const zulu::Point& point : sample_points) expect_mirrored(nor, nand, point);

    // the same coefficients with the sense or the edge left unswapped
    StackModel unreflected(rise_conditions(), which, false, sample_netlist);
    unreflected.set_coefficients(reflected_coefficients(chosen_coefficients()));
    auto right = nor.predict(sample_points[1]);
    auto wrong = unreflected.predict(sample_points[1]);
    const zulu::Bound bound;
    EXPECT_GT(bound.ratio(wrong.tcp[4], right.tcp[4]), 1) << "unswapped frame gives the same 50 % crossing";
    std::printf("  %s: reflected 50 %% at %.4f ps, unswapped %.4f ps\n", zulu::stack_case_name(which),
                right.tcp[4] * 1e12, wrong.tcp[4] * 1e12);
  }
}

// The nor2_4 pMOS stack's own fit, reflected into an nMOS stack with a
// falling output, gives the same crossings, and both meet ngspice at one
// region point; the frame left unswapped or the other case does not.
TEST(Duality, NorStackFitAgainstItsReflectionAndNgspice) {
  const std::string model_path = kCases + "nor2_4/models/A-Y-rise.model";
  const std::string runs_path = kCases + "nor2_4_tt_plain_A-Y-rise_region.csv";
  auto coefficients = file_coefficients(model_path);
  const zulu::StackNetlist netlist{1.7200342501408636e-15, 1.2754900000000003e-15, std::nullopt, std::nullopt};

  zulu::StageConditions rising = rise_conditions();
  rising.thresholds = {0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9};
  StackModel nor(rising, StackCase::lower, true, netlist);
  nor.set_coefficients(coefficients);
  StackModel nand(reflected(rising), StackCase::lower, false, netlist);
  nand.set_coefficients(reflected_coefficients(coefficients));

  auto runs = zulu::read_measurements(zulu::read_text(runs_path), rising.thresholds, runs_path);
  ASSERT_EQ(runs.size(), 1u);
  const zulu::Measurement& run = runs.front();
  ASSERT_TRUE(run.ok);
  expect_mirrored(nor, nand, run.point);
  double own = worst_tcp_ratio(nor, run);
  std::printf("  nor2_4 A-Y-rise at TR %.4g ps, Cl %.4g fF: worst TCP ratio %.3f\n", run.point.transition * 1e12,
              run.point.load * 1e15, own);
  EXPECT_LE(own, 1.0);

  // the unswapped frame and the other case miss the run
  StackModel unswapped(rising, StackCase::lower, false, netlist);
  unswapped.set_coefficients(coefficients);
  StackModel other_case(rising, StackCase::upper, true, netlist);
  other_case.set_coefficients(coefficients);
  for (const zulu::TcpModel* wrong : {static_cast<const zulu::TcpModel*>(&unswapped),
                                      static_cast<const zulu::TcpModel*>(&other_case)}) {
    double ratio = INFINITY;
    try {
      ratio = worst_tcp_ratio(*wrong, run);
    } catch (const zulu::Error& error) {
      std::printf("  wrong frame or case gives no edge: %s\n", error.what());
    }
    std::printf("  wrong frame or case: worst TCP ratio %.3f\n", ratio);
    EXPECT_GT(ratio, 1.0);
  }
}

// A garbled coefficient line in the duality fixture fails
TEST(Duality, GarbledCoefficientFileFails) {
  std::string path = std::filesystem::temp_directory_path().string() + "/zulu_duality_garbled.model";
  zulu::write_text(path, "coefficient body\n");
  EXPECT_THROW(file_coefficients(path), zulu::Error);
  zulu::write_text(path, "model stack\n");
  EXPECT_THROW(file_coefficients(path), zulu::Error);
  std::filesystem::remove(path);
}
