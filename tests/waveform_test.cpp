// Stage measurement from waveforms
#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <utility>
#include <vector>

#include "core/waveform.h"
#include "support.h"

namespace {

using zulu::Edge;
using zulu::StageWaveforms;
using zulu::Trace;

constexpr double ps = 1e-12;
constexpr double settle = 100 * ps;
constexpr double exact = 1e-6 * ps;

// samples given as picoseconds and volts
Trace trace(const std::vector<std::pair<double, double>>& samples) {
  Trace result;
  for (const auto& [time, value] : samples) {
    result.time.push_back(time * ps);
    result.value.push_back(value);
  }
  return result;
}

zulu::StageConditions conditions(Edge output_edge) {
  zulu::StageConditions result;
  result.vdd = 1.8;
  result.thresholds = {0.2, 0.5, 0.8};
  result.input_threshold = 0.5;
  result.output_edge = output_edge;
  return result;
}

// input crosses 0.9 V at 125 ps
Trace rising_input() { return trace({{0, 0}, {50, 0}, {100, 0}, {150, 1.8}, {400, 1.8}}); }
Trace falling_input() { return trace({{0, 1.8}, {50, 1.8}, {100, 1.8}, {150, 0}, {400, 0}}); }

// output falls with a 50 mV overshoot peaking at 130 ps
StageWaveforms falling_run(double peak = 1.85) {
  StageWaveforms run;
  run.input = rising_input();
  run.output = trace({{0, 1.8}, {50, 1.8}, {100, 1.8}, {130, peak}, {140, 1.75}, {160, 1.2}, {200, 0.3},
                      {300, 0.01}, {400, 0}});
  return run;
}

StageWaveforms rising_run() {
  StageWaveforms run;
  run.input = falling_input();
  run.output = trace({{0, 0}, {50, 0}, {100, 0}, {130, -0.04}, {140, 0.06}, {160, 0.6}, {200, 1.5}, {300, 1.79},
                      {400, 1.8}});
  return run;
}

// stack node that rises 0.3 V at 150 ps and returns to 0
Trace returning_node() { return trace({{0, 0}, {50, 0}, {100, 0}, {150, 0.3}, {250, 0.05}, {400, 0}}); }
// node that swings from 1.2 V to 0, passing 1.2 V by 0.45 V at 120 ps
Trace swinging_node() {
  return trace({{0, 1.2}, {50, 1.2}, {100, 1.2}, {120, 1.65}, {170, -0.1}, {250, 0}, {400, 0}});
}

zulu::StageFigures measure(const StageWaveforms& run, Edge output_edge) {
  return zulu::measure_stage(run, conditions(output_edge), zulu::opposite(output_edge), settle);
}

}  // namespace

// Crossings between samples of a falling output, its slew and its overshoot
TEST(Waveform, FallingEdgeCrossingsBetweenSamples) {
  auto figures = measure(falling_run(), Edge::fall);
  ASSERT_EQ(figures.tcp.size(), 3u);
  EXPECT_NEAR(figures.tcp[0], (160 + 0.84 * 40 / 0.9 - 125) * ps, exact);
  EXPECT_NEAR(figures.tcp[1], (160 + 0.3 * 40 / 0.9 - 125) * ps, exact);
  EXPECT_NEAR(figures.tcp[2], (140 + 0.31 * 20 / 0.55 - 125) * ps, exact);
  EXPECT_NEAR(figures.slew, (20 + 0.84 * 40 / 0.9 - 0.31 * 20 / 0.55) * ps, exact);
  ASSERT_TRUE(figures.overshoot_time.has_value());
  EXPECT_NEAR(*figures.overshoot_time, 10 * ps, exact);
  EXPECT_NEAR(figures.overshoot_peak, 0.05, 1e-12);
  EXPECT_FALSE(figures.bump.has_value());
  EXPECT_TRUE(figures.far_tcp.empty());
  EXPECT_FALSE(figures.far_slew.has_value());
  std::cout << "falling edge: 50 % at " << figures.tcp[1] / ps << " ps, slew " << figures.slew / ps << " ps\n";
}

TEST(Waveform, RisingEdgeCrossingsBetweenSamples) {
  auto figures = measure(rising_run(), Edge::rise);
  ASSERT_EQ(figures.tcp.size(), 3u);
  EXPECT_NEAR(figures.tcp[0], (140 + 0.3 * 20 / 0.54 - 125) * ps, exact);
  EXPECT_NEAR(figures.tcp[1], (160 + 0.3 * 40 / 0.9 - 125) * ps, exact);
  EXPECT_NEAR(figures.tcp[2], (160 + 0.84 * 40 / 0.9 - 125) * ps, exact);
  EXPECT_NEAR(figures.slew, (20 + 0.84 * 40 / 0.9 - 0.3 * 20 / 0.54) * ps, exact);
  ASSERT_TRUE(figures.overshoot_time.has_value());
  EXPECT_NEAR(*figures.overshoot_time, (130 + 0.04 * 10 / 0.1 - 125) * ps, exact);
  EXPECT_NEAR(figures.overshoot_peak, 0.04, 1e-12);
}

// The slew derate divides the span
TEST(Waveform, SlewTakesTheDerate) {
  auto derated = conditions(Edge::fall);
  derated.slew_derate = 0.5;
  auto figures = zulu::measure_stage(falling_run(), derated, Edge::rise, settle);
  EXPECT_NEAR(figures.slew, 2 * (20 + 0.84 * 40 / 0.9 - 0.31 * 20 / 0.55) * ps, exact);
}

// An overshoot counts from least_overshoot on
TEST(Waveform, OvershootJustPastAndJustUnderTheLeast) {
  auto past = measure(falling_run(1.8 + 1.1e-3), Edge::fall);
  ASSERT_TRUE(past.overshoot_time.has_value());
  EXPECT_NEAR(past.overshoot_peak, 1.1e-3, 1e-12);
  EXPECT_NEAR(*past.overshoot_time, (130 + 1.1e-3 * 10 / (1.1e-3 + 0.05) - 125) * ps, exact);

  auto under = measure(falling_run(1.8 + 0.9e-3), Edge::fall);
  EXPECT_FALSE(under.overshoot_time.has_value());
  EXPECT_EQ(under.overshoot_peak, 0);
  EXPECT_EQ(under.tcp.size(), 3u);
}

// The bump is the largest excursion outside each node's own start and end
// levels, whichever node comes first
TEST(Waveform, BumpOfTheFurthestInnerNodeInEitherOrder) {
  // the returning node leaves its span by 0.3 V less its end level, the
  // swinging node by 0.45 V above its start
  double returning = 0.3 - 0.05 * 0.4 / 150;
  for (bool swap : {false, true}) {
    auto run = falling_run();
    run.inner = {returning_node(), swinging_node()};
    if (swap) std::swap(run.inner[0], run.inner[1]);
    auto figures = measure(run, Edge::fall);
    ASSERT_TRUE(figures.bump && figures.bump_time);
    EXPECT_NEAR(*figures.bump, 0.45, 1e-12) << "swapped " << swap;
    EXPECT_NEAR(*figures.bump_time, (120 - 125) * ps, exact) << "swapped " << swap;
  }

  // with a smaller swing past its start, the returning node wins
  auto smaller = trace({{0, 1.2}, {50, 1.2}, {100, 1.2}, {120, 1.35}, {170, -0.1}, {250, 0}, {400, 0}});
  for (bool swap : {false, true}) {
    auto run = falling_run();
    run.inner = {returning_node(), smaller};
    if (swap) std::swap(run.inner[0], run.inner[1]);
    auto figures = measure(run, Edge::fall);
    ASSERT_TRUE(figures.bump && figures.bump_time);
    EXPECT_NEAR(*figures.bump, returning, 1e-12) << "swapped " << swap;
    EXPECT_NEAR(*figures.bump_time, (150 - 125) * ps, exact) << "swapped " << swap;
  }
}

// A dip below the lower of the start and end levels counts as well
TEST(Waveform, BumpBelowTheSpan) {
  auto run = falling_run();
  run.inner = {trace({{0, 1.2}, {50, 1.2}, {100, 1.2}, {120, 1.25}, {170, -0.2}, {250, 0}, {400, 0}})};
  auto figures = measure(run, Edge::fall);
  ASSERT_TRUE(figures.bump && figures.bump_time);
  EXPECT_NEAR(*figures.bump, 0.2, 1e-12);
  EXPECT_NEAR(*figures.bump_time, (170 - 125) * ps, exact);
}

TEST(Waveform, BumpUnderTheLeastHasNoTime) {
  auto run = falling_run();
  run.inner = {trace({{0, 0}, {50, 0}, {100, 0}, {150, 0.9e-3}, {250, 0}, {400, 0}})};
  auto figures = measure(run, Edge::fall);
  ASSERT_TRUE(figures.bump.has_value());
  EXPECT_NEAR(*figures.bump, 0.9e-3, 1e-12);
  EXPECT_FALSE(figures.bump_time.has_value());

  run.inner = {trace({{0, 0}, {50, 0}, {100, 0}, {150, 1.1e-3}, {250, 0}, {400, 0}})};
  figures = measure(run, Edge::fall);
  ASSERT_TRUE(figures.bump_time.has_value());
  EXPECT_NEAR(*figures.bump_time, 25 * ps, exact);
}

TEST(Waveform, FarEndOfAPiLoad) {
  auto run = falling_run();
  run.far = trace({{0, 1.8}, {50, 1.8}, {100, 1.8}, {150, 1.8}, {170, 1.5}, {220, 0.6}, {260, 0.2}, {400, 0}});
  auto figures = measure(run, Edge::fall);
  ASSERT_EQ(figures.far_tcp.size(), 3u);
  EXPECT_NEAR(figures.far_tcp[0], (220 + 0.24 * 40 / 0.4 - 125) * ps, exact);
  EXPECT_NEAR(figures.far_tcp[1], (170 + 0.6 * 50 / 0.9 - 125) * ps, exact);
  EXPECT_NEAR(figures.far_tcp[2], (170 + 0.06 * 50 / 0.9 - 125) * ps, exact);
  ASSERT_TRUE(figures.far_slew.has_value());
  EXPECT_NEAR(*figures.far_slew, (220 + 0.24 * 40 / 0.4 - 170 - 0.06 * 50 / 0.9) * ps, exact);
  for (size_t k = 0; k < 3; ++k) EXPECT_GT(figures.far_tcp[k], figures.tcp[k]);
}

// ngspice takes the side of the level at the second sample from the start
TEST(Waveform, CrossingBetweenTheFirstTwoSamplesIsNotSeen) {
  auto ramp = trace({{0, 1}, {10, 0.4}, {20, 0.2}, {30, 0.8}});
  EXPECT_FALSE(zulu::crossing(ramp, 0.5, Edge::fall).has_value());
  auto rise = zulu::crossing(ramp, 0.5, Edge::rise);
  ASSERT_TRUE(rise.has_value());
  EXPECT_NEAR(*rise, (20 + 0.3 * 10 / 0.6) * ps, exact);

  // from 10 ps on the fall is missed, from before 10 ps it is seen
  auto later = trace({{0, 1}, {10, 1}, {20, 0.6}, {30, 0.4}});
  EXPECT_FALSE(zulu::crossing(later, 0.5, Edge::fall, 20 * ps).has_value());
  auto seen = zulu::crossing(later, 0.5, Edge::fall, 10 * ps);
  ASSERT_TRUE(seen.has_value());
  EXPECT_NEAR(*seen, 25 * ps, exact);
}

TEST(Waveform, LevelBetweenSamplesAndOutsideTheTrace) {
  auto ramp = trace({{10, 0}, {20, 1}});
  EXPECT_NEAR(*zulu::level_at(ramp, 12.5 * ps), 0.25, 1e-12);
  EXPECT_FALSE(zulu::level_at(ramp, 5 * ps).has_value());
  EXPECT_FALSE(zulu::level_at(ramp, 21 * ps).has_value());
}

TEST(Waveform, MissingCrossingsFail) {
  auto flat = falling_run();
  flat.input = trace({{0, 0}, {100, 0}, {400, 0}});
  EXPECT_EQ(error_of([&] { measure(flat, Edge::fall); }), "input never crossed its threshold");

  // resting 10 mV under VDD, the output never falls through 0.995 VDD
  auto resting = falling_run();
  resting.output = trace({{0, 1.79}, {50, 1.79}, {100, 1.79}, {160, 1.2}, {200, 0.3}, {300, 0.01}, {400, 0}});
  auto high = conditions(Edge::fall);
  high.thresholds = {0.2, 0.5, 0.8, 0.995};
  EXPECT_EQ(error_of([&] { zulu::measure_stage(resting, high, Edge::rise, settle); }),
            "no crossing at 0.995 VDD");

  // resting 10 mV over VDD and falling at once, the return through VDD is
  // between the first two samples from the settle time
  auto over = falling_run();
  over.output = trace({{0, 1.81}, {50, 1.81}, {100, 1.81}, {140, 1.75}, {160, 1.2}, {200, 0.3}, {300, 0.01},
                       {400, 0}});
  EXPECT_EQ(error_of([&] { measure(over, Edge::fall); }), "overshoot seen but its return crossing not measured");

  // the far end rests 10 mV under VDD while the output starts at VDD
  auto far = falling_run();
  far.far = trace({{0, 1.79}, {50, 1.79}, {100, 1.79}, {170, 1.5}, {220, 0.6}, {260, 0.2}, {400, 0}});
  EXPECT_EQ(error_of([&] { zulu::measure_stage(far, high, Edge::rise, settle); }),
            "no far-end crossing at 0.995 VDD");
}

TEST(Waveform, UnsettledRunsFail) {
  auto late = falling_run();
  late.output.value.back() = 0.05;
  late.output.value[late.output.value.size() - 2] = 0.05;
  EXPECT_EQ(error_of([&] { measure(late, Edge::fall); }), "output not settled at the stop time");

  auto moving = falling_run();
  moving.output.value[1] = 1.78;
  EXPECT_EQ(error_of([&] { measure(moving, Edge::fall); }), "output still settling before the edge");

  auto off_rail = falling_run();
  for (size_t k = 0; k < 3; ++k) off_rail.output.value[k] = 1.78;
  EXPECT_EQ(error_of([&] { measure(off_rail, Edge::fall); }), "output not at its start rail");

  auto inner = falling_run();
  inner.inner = {returning_node(), trace({{0, 0.5}, {50, 0.5}, {100, 0.52}, {400, 0}})};
  EXPECT_EQ(error_of([&] { measure(inner, Edge::fall); }), "inner node 1 still settling before the edge");

  auto far = falling_run();
  far.far = trace({{0, 1.8}, {50, 1.8}, {100, 1.8}, {170, 1.5}, {220, 0.6}, {400, 0.1}});
  EXPECT_EQ(error_of([&] { measure(far, Edge::fall); }), "far end not settled at the stop time");
}

TEST(Waveform, BrokenTracesFail) {
  auto empty = falling_run();
  empty.output = Trace{};
  EXPECT_EQ(error_of([&] { measure(empty, Edge::fall); }), "output trace is empty");

  auto repeated = falling_run();
  repeated.input.time[2] = repeated.input.time[1];
  EXPECT_EQ(error_of([&] { measure(repeated, Edge::fall); }), "input trace time does not increase at sample 2");

  auto backwards = falling_run();
  backwards.inner = {returning_node()};
  std::swap(backwards.inner[0].time[3], backwards.inner[0].time[4]);
  EXPECT_EQ(error_of([&] { measure(backwards, Edge::fall); }), "inner node 0 trace time does not increase at sample 4");

  auto uneven = falling_run();
  uneven.output.value.pop_back();
  EXPECT_EQ(error_of([&] { measure(uneven, Edge::fall); }), "output trace has 9 times but 8 values");

  auto not_number = falling_run();
  not_number.far = trace({{0, 1.8}, {100, NAN}, {400, 0}});
  EXPECT_EQ(error_of([&] { measure(not_number, Edge::fall); }),
            "far end trace has a value that is not a number at sample 1");

  auto short_run = falling_run();
  short_run.output = trace({{60, 1.8}, {100, 1.8}, {160, 1.2}, {400, 0}});
  EXPECT_EQ(error_of([&] { measure(short_run, Edge::fall); }), "output level before the edge missing");
}

// The decks' rule for a run that needs a longer stop time, over every end
TEST(Waveform, SettledAtEndJudgesEveryEnd) {
  using zulu::StageWaveforms;
  using zulu::Trace;
  Trace done{{0, 0.5e-9, 1e-9}, {1.8, 0.0, 0.0}};       // a fall that reached ground
  Trace late{{0, 0.5e-9, 1e-9}, {1.8, 0.02, 0.02}};     // 20 mV short, over 1 % of 1.8 V
  Trace close{{0, 0.5e-9, 1e-9}, {1.8, 0.017, 0.017}};  // 17 mV short, inside it
  StageWaveforms waveforms;
  waveforms.output = done;
  EXPECT_TRUE(zulu::settled_at_end(waveforms, zulu::Edge::fall, 1.8));
  EXPECT_FALSE(zulu::settled_at_end(waveforms, zulu::Edge::rise, 1.8));
  waveforms.far = late;
  EXPECT_FALSE(zulu::settled_at_end(waveforms, zulu::Edge::fall, 1.8));
  waveforms.far = close;
  EXPECT_TRUE(zulu::settled_at_end(waveforms, zulu::Edge::fall, 1.8));
  waveforms.sinks = {done, late};
  EXPECT_FALSE(zulu::settled_at_end(waveforms, zulu::Edge::fall, 1.8));
  waveforms.sinks = {late, done};
  EXPECT_FALSE(zulu::settled_at_end(waveforms, zulu::Edge::fall, 1.8));
  EXPECT_FALSE(zulu::settled_at_end(StageWaveforms{}, zulu::Edge::fall, 1.8));
}
