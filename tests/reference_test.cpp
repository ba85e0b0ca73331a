// Solver reference runs in ngspice
#include <gtest/gtest.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <filesystem>
#include <iostream>

#include "flow/flow.h"
#include "spice/ngspice.h"
#include "spice/reference.h"
#include "support.h"

namespace {

const std::string kCases = source_dir() + "/tests/cases/reference/";
const std::vector<std::string> kProbes{"v(a)", "v(y)"};

// nand2_1 A-Y-fall with B held high and the stack node a_113_47# probed, as plan_cell sets it up
struct Bench {
  zulu::Corner corner;
  zulu::ArcDrive drive;

  Bench() {
    zulu::check_ngspice();
    zulu::FlowOptions options;
    options.jobs = 2;
    options.project_root = source_dir();
    options.build = std::filesystem::temp_directory_path().string() + "/zulu_reference_test";
    corner = zulu::open_corner(options);
    auto subcircuit = zulu::read_subcircuit(corner.kit_netlist, "sky130_fd_sc_hd__nand2_1");
    auto cell = zulu::make_cell(subcircuit);
    auto stages = zulu::timing_arcs(cell);
    for (const auto& stage : stages)
      if (stage.pin == "A" && stage.output_edge == zulu::Edge::fall)
        drive = zulu::arc_drive(subcircuit, cell, stage, zulu::stack_of(stages, stage));
    if (drive.cell.empty()) throw zulu::Error("no A-Y-fall arc");
  }
};

// Greatest excursion of a node from its level at the settle time, as read_measurement takes it
double start_excursion(const zulu::Trace& trace, double settle) {
  double start = *zulu::level_at(trace, settle);
  double excursion = 0;
  for (size_t k = 0; k < trace.time.size(); ++k)
    if (trace.time[k] >= settle) excursion = std::max({excursion, trace.value[k] - start, start - trace.value[k]});
  return excursion;
}

// A resistor ladder standing in for a buffer, which loads no device models,
// with a pulling path estimate far too small for its first stop time
zulu::SimulationSetup ladder_setup(const std::string& folder) {
  zulu::SimulationSetup setup;
  setup.models = "";
  setup.netlist = kCases + "rc_cell.spice";
  setup.spiceinit = kCases + "spiceinit";
  setup.deck_folder = source_dir() + "/decks";
  setup.run_root = std::filesystem::temp_directory_path().string() + "/zulu_reference_test_" + folder;
  setup.workers = 2;
  return setup;
}

zulu::ArcDrive ladder_drive() {
  zulu::ArcDrive drive;
  drive.cell = "rc_cell";
  drive.ports = {"A", "VGND", "VPWR", "Y"};
  drive.inputs = {"A"};
  drive.output = "Y";
  drive.pin = "A";
  drive.input_edge = zulu::Edge::rise;
  drive.output_edge = zulu::Edge::rise;
  drive.inner_nodes = {"mid"};
  drive.resistance = 100;
  drive.self_load = 0;
  return drive;
}

zulu::StageConditions ladder_conditions() {
  zulu::StageConditions conditions;
  conditions.thresholds = {0.2, 0.5, 0.8};
  conditions.output_edge = zulu::Edge::rise;
  return conditions;
}

// Half a unit in the sixth significant digit, to which the arc deck echoes its figures
double printed(double value) { return 0.5 * std::pow(10.0, std::floor(std::log10(std::fabs(value))) - 5); }

}  // namespace

// One capacitor point by the arc deck and by the reference run measured from
// its waveforms, and one pi point whose far end lags the output
TEST(Reference, AgreesWithTheArcDeckAndLagsAtTheFarEnd) {
  Bench bench;
  const auto& setup = bench.corner.setup;
  zulu::Point point{30e-12, 10e-15};
  ASSERT_EQ(bench.drive.inner_nodes, std::vector<std::string>{"a_113_47#"});

  std::cout << "arc deck of nand2_1 " << bench.drive.name() << "\n";
  auto arcs = zulu::measure_arcs(setup, {{bench.drive, bench.corner.thresholds, {point}, "check"}}, "reference_arc");
  const auto& measured = arcs.at(0).at(0);
  ASSERT_TRUE(measured.ok) << measured.reason;

  std::cout << "reference runs, one capacitor point and one pi point\n";
  zulu::StageLoad pi{5e-15, 500, 10e-15};
  auto started = std::chrono::steady_clock::now();
  auto runs = zulu::reference_waveforms(setup, bench.drive, {{point.transition, {point.load}}, {point.transition, pi}},
                                        "reference_runs");
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  std::cout << "reference wall time on " << setup.workers << " workers: " << seconds << " s\n";
  ASSERT_EQ(runs.size(), 2u);
  for (const auto& run : runs) ASSERT_TRUE(run.waveforms) << run.reason;
  EXPECT_EQ(runs[0].attempts, measured.attempts);
  EXPECT_FALSE(runs[0].waveforms->far.has_value());
  std::cout << "capacitor point: " << runs[0].waveforms->output.time.size() << " time points to "
            << runs[0].stop * 1e12 << " ps\n";

  // every figure of the capacitor point as the arc deck measured it
  auto conditions = zulu::stage_conditions(bench.corner, bench.drive.output_edge);
  auto figures = zulu::measure_stage(*runs[0].waveforms, conditions, bench.drive.input_edge, setup.settle);
  const double close = 0.1e-12;
  ASSERT_EQ(figures.tcp.size(), measured.tcp.size());
  for (size_t k = 0; k < figures.tcp.size(); ++k)
    EXPECT_NEAR(figures.tcp[k], measured.tcp[k], close) << "threshold " << bench.corner.thresholds[k];
  EXPECT_NEAR(figures.slew, zulu::table_slew(conditions, measured.tcp), close);
  ASSERT_EQ(figures.overshoot_time.has_value(), measured.overshoot_time.has_value());
  if (figures.overshoot_time) {
    EXPECT_NEAR(*figures.overshoot_time, *measured.overshoot_time, close);
    EXPECT_NEAR(figures.overshoot_peak, *measured.overshoot_peak, printed(setup.vdd + *measured.overshoot_peak));
  }
  size_t middle = zulu::threshold_index(bench.corner.thresholds, 0.5);
  std::cout << "50 % crossing: arc deck " << measured.tcp[middle] * 1e12 << " ps, reference "
            << figures.tcp[middle] * 1e12 << " ps; slew " << figures.slew * 1e12 << " ps; overshoot "
            << (figures.overshoot_time ? *figures.overshoot_time * 1e12 : NAN) << " ps\n";

  // the stack node starts and ends at ground, so the bump past its span is
  // the arc deck's excursion from its start less any rise of its end level
  ASSERT_TRUE(figures.bump && measured.bump);
  const auto& node = runs[0].waveforms->inner.at(0);
  double start = *zulu::level_at(node, setup.settle);
  double end = *zulu::level_at(node, zulu::end_share * runs[0].stop);
  double echoed = printed(start + *measured.bump) + printed(start);
  EXPECT_NEAR(start_excursion(node, setup.settle), *measured.bump, echoed);
  EXPECT_NEAR(*figures.bump, *measured.bump - std::max(end - start, 0.0), echoed);
  ASSERT_TRUE(figures.bump_time.has_value());
  std::cout << "bump: arc deck " << *measured.bump << " V, reference " << *figures.bump << " V at "
            << *figures.bump_time * 1e12 << " ps, node from " << start << " V to " << end << " V\n";

  // the far end of the pi load crosses every threshold after the output
  auto far = zulu::measure_stage(*runs[1].waveforms, conditions, bench.drive.input_edge, setup.settle);
  ASSERT_EQ(far.far_tcp.size(), far.tcp.size());
  for (size_t k = 0; k < far.tcp.size(); ++k)
    EXPECT_GT(far.far_tcp[k], far.tcp[k]) << "threshold " << bench.corner.thresholds[k];
  ASSERT_TRUE(far.far_slew.has_value());
  std::cout << "pi point: 50 % at the output " << far.tcp[middle] * 1e12 << " ps, at the far end "
            << far.far_tcp[middle] * 1e12 << " ps; slews " << far.slew * 1e12 << " and " << *far.far_slew * 1e12
            << " ps\n";
}

TEST(Reference, ReadsAWaveformFile) {
  auto waveforms = zulu::read_waveforms(kCases + "good.data", kProbes, false);
  ASSERT_EQ(waveforms.output.time.size(), 4u);
  EXPECT_DOUBLE_EQ(waveforms.input.time[2], 1.5e-10);
  EXPECT_DOUBLE_EQ(waveforms.input.value[2], 1.8);
  EXPECT_DOUBLE_EQ(waveforms.output.value[2], 1.0);
  EXPECT_FALSE(waveforms.far.has_value());
  EXPECT_TRUE(waveforms.inner.empty());
}

TEST(Reference, MissingOrGarbledWaveformFilesFail) {
  auto message = [](const std::string& name) {
    return error_of([&] { zulu::read_waveforms(kCases + name, kProbes, false); });
  };
  EXPECT_EQ(message("none.data"), "waveform file " + kCases + "none.data missing");
  EXPECT_EQ(message("empty.data"), "waveform file " + kCases + "empty.data is empty");
  EXPECT_EQ(message("header_only.data"), "waveform file " + kCases + "header_only.data holds fewer than two time points");
  EXPECT_EQ(message("garbled.data"), "waveform file " + kCases + "garbled.data line 3: '1.8OO0e+00' is not a number");
  EXPECT_EQ(message("short_row.data"), "waveform file " + kCases + "short_row.data line 4 holds 2 fields, not 3");
  EXPECT_EQ(message("wrong_header.data"), "waveform file " + kCases + "wrong_header.data does not name the probes in its header");
  EXPECT_EQ(message("repeated_time.data"),
            "waveform file " + kCases + "repeated_time.data line 4: time does not increase");
  EXPECT_EQ(error_of([&] { zulu::read_waveforms(kCases + "good.data", kProbes, true); }),
            "waveform file " + kCases + "good.data: the pin, output or far end is not probed");
}

// A load that is neither a capacitor nor a whole pi is refused before any run
TEST(Reference, RefusesAHalfPiLoad) {
  zulu::SimulationSetup setup;
  zulu::ArcDrive drive;
  auto message = [&](const zulu::ReferencePoint& point) {
    return error_of([&] { zulu::reference_waveforms(setup, drive, {point}, "refused"); });
  };
  EXPECT_EQ(message({30e-12, {5e-15, 500, 0}}), "reference point 0: a pi load needs both a resistance and a far capacitance");
  EXPECT_EQ(message({30e-12, {5e-15, 0, 5e-15}}), "reference point 0: a pi load needs both a resistance and a far capacitance");
  EXPECT_EQ(message({0, {5e-15, 0, 0}}), "reference point 0: transition must be positive");
  EXPECT_EQ(message({30e-12, {-1e-15, 0, 0}}), "reference point 0: near capacitance must not be negative");
}

// The ladder's output settles only once the stop time has been doubled three times
TEST(Reference, RunsAgainUntilTheOutputSettles) {
  auto setup = ladder_setup("retries");
  auto runs = zulu::reference_waveforms(setup, ladder_drive(), {{10e-12, {10e-15}}}, "ladder");
  ASSERT_TRUE(runs.at(0).waveforms) << runs[0].reason;
  std::cout << "ladder: " << runs[0].attempts << " attempts to " << runs[0].stop * 1e12 << " ps\n";
  EXPECT_EQ(runs[0].attempts, 4);
  EXPECT_DOUBLE_EQ(runs[0].stop, zulu::stop_time(setup, ladder_drive(), {10e-12, 10e-15}, 3));

  // the inner node swings rail to rail without passing either rail
  auto figures = zulu::measure_stage(*runs[0].waveforms, ladder_conditions(), zulu::Edge::rise, setup.settle);
  ASSERT_TRUE(figures.bump.has_value());
  EXPECT_LT(*figures.bump, zulu::least_overshoot);
  EXPECT_FALSE(figures.bump_time.has_value());
  EXPECT_FALSE(figures.overshoot_time.has_value());
}

// Out of retries, the unsettled waveforms come back and their measurement fails
TEST(Reference, UnsettledAfterTheLastRetryFailsTheMeasurement) {
  auto setup = ladder_setup("unsettled");
  setup.retries = 1;
  auto runs = zulu::reference_waveforms(setup, ladder_drive(), {{10e-12, {10e-15}}}, "ladder");
  ASSERT_TRUE(runs.at(0).waveforms) << runs[0].reason;
  EXPECT_EQ(runs[0].attempts, 2);
  EXPECT_EQ(error_of([&] {
              zulu::measure_stage(*runs[0].waveforms, ladder_conditions(), zulu::Edge::rise, setup.settle);
            }),
            "output not settled at the stop time");
}

// A far end that settles after the output is run again
TEST(Reference, FarEndOfTheLadderRunsAgainAndLags) {
  auto setup = ladder_setup("far");
  setup.retries = 5;
  auto runs = zulu::reference_waveforms(setup, ladder_drive(), {{10e-12, {1e-15}}, {10e-12, {1e-15, 100e3, 0.5e-15}}},
                                        "ladder");
  for (const auto& run : runs) ASSERT_TRUE(run.waveforms) << run.reason;
  std::cout << "ladder: capacitor " << runs[0].attempts << " attempts, pi " << runs[1].attempts << " attempts\n";
  EXPECT_GT(runs[1].attempts, runs[0].attempts);

  // at the try before the last, the output had settled but the far end had not
  auto drive = ladder_drive();
  double before = zulu::end_share * zulu::stop_time(setup, drive, {10e-12, 1.5e-15}, runs[1].attempts - 2);
  double output = *zulu::level_at(runs[1].waveforms->output, before);
  double far = *zulu::level_at(*runs[1].waveforms->far, before);
  std::cout << "ladder pi at " << before * 1e12 << " ps: output " << output << " V, far end " << far << " V\n";
  EXPECT_LT(setup.vdd - output, zulu::settle_tolerance * setup.vdd);
  EXPECT_GT(setup.vdd - far, zulu::settle_tolerance * setup.vdd);
  auto figures = zulu::measure_stage(*runs[1].waveforms, ladder_conditions(), zulu::Edge::rise, setup.settle);
  ASSERT_EQ(figures.far_tcp.size(), 3u);
  for (size_t k = 0; k < 3; ++k) EXPECT_GT(figures.far_tcp[k], figures.tcp[k]);
}

// A probe of a node that the cell lacks leaves its waveform file unwritten and fails the point
TEST(Reference, NgspiceFailureFailsThePoint) {
  auto setup = ladder_setup("failure");
  auto drive = ladder_drive();
  drive.inner_nodes = {"no_such_node"};
  auto runs = zulu::reference_waveforms(setup, drive, {{10e-12, {10e-15}}}, "broken");
  ASSERT_EQ(runs.size(), 1u);
  EXPECT_FALSE(runs[0].waveforms.has_value());
  std::cout << "broken deck: " << runs[0].reason << "\n";
  EXPECT_NE(runs[0].reason.find("waveform file"), std::string::npos) << runs[0].reason;
  EXPECT_NE(runs[0].reason.find("missing"), std::string::npos) << runs[0].reason;
  EXPECT_EQ(runs[0].attempts, 1);
}

// A deck whose cell ngspice cannot find fails the whole run with its message
TEST(Reference, UnknownCellFailsTheRun) {
  auto setup = ladder_setup("unknown");
  auto drive = ladder_drive();
  drive.cell = "no_such_cell";
  std::string message = error_of([&] { zulu::reference_waveforms(setup, drive, {{10e-12, {10e-15}}}, "unknown"); });
  std::cout << "unknown cell: " << message << "\n";
  EXPECT_NE(message.find("no_such_cell: ngspice could not build"), std::string::npos) << message;
  EXPECT_NE(message.find("unknown subckt"), std::string::npos) << message;
}
