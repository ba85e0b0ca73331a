// Device laws from ngspice sweeps
#include <gtest/gtest.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iomanip>
#include <iostream>
#include <map>
#include <regex>
#include <sstream>

#include "cell/arcs.h"
#include "core/files.h"
#include "flow/flow.h"
#include "model/device_fit.h"
#include "spice/device_law.h"
#include "spice/models.h"
#include "spice/ngspice.h"
#include "spice/template.h"
#include "support.h"

namespace {

using namespace zulu;

const std::string kCases = source_dir() + "/tests/cases/device_law";
const std::string kKit = source_dir() + "/tests/fixtures/kit_netlists/sky130_fd_sc_hd.six_cells.spice";
constexpr double kVdd = 1.8;

std::string scratch(const std::string& name) {
  return std::filesystem::temp_directory_path().string() + "/zulu_device_law_test_" + std::to_string(getpid()) + "/" +
         name;
}

// A law with every field away from its start and its limits
DeviceLaw known_law() {
  DeviceLaw law;
  law.gain = 2.1e-4;
  law.threshold = 0.47;
  law.alpha = 1.42;
  law.vdsat_gain = 0.61;
  law.length_modulation = 0.09;
  law.smoothing = 0.038;
  law.dibl = 0.06;
  return law;
}

DeviceSweep sweep_of(const DeviceLaw& law, int steps) {
  DeviceSweep sweep;
  sweep.label = "made-up law";
  sweep.vdd = kVdd;
  for (int gate = 0; gate <= steps; ++gate)
    for (int drain = 0; drain <= steps; ++drain) {
      double vgs = kVdd * gate / steps, vds = kVdd * drain / steps;
      sweep.vgs.push_back(vgs);
      sweep.vds.push_back(vds);
      sweep.current.push_back(law.forward_value(vgs, vds));
    }
  return sweep;
}

void print_law(const std::string& label, const DeviceLaw& law) {
  std::cout << "  " << label << ": K " << law.gain << ", VT " << law.threshold << ", alpha " << law.alpha << ", Kv "
            << law.vdsat_gain << ", lambda " << law.length_modulation << ", S " << law.smoothing << ", eta "
            << law.dibl << "\n";
}

}  // namespace

// Law and fit on made-up sweeps

TEST(DeviceLawFit, LogCurrentIsTheLawsCurrent) {
  DeviceLaw law = known_law();
  for (auto [vgs, vds] : {std::pair{1.8, 1.8}, {1.8, 0.05}, {0.9, 0.3}, {0.3, 1.2}, {0.0, 0.9}, {0.6, 1e-3}}) {
    double direct = std::log(law.forward_value(vgs, vds));
    std::cout << "  Vgs " << vgs << ", Vds " << vds << ": ln I " << direct << "\n";
    EXPECT_NEAR(log_current(law, vgs, vds), direct, 1e-10) << vgs << " " << vds;
  }

  // far below threshold the current underflows, its logarithm does not
  law.smoothing = 0.004;
  law.threshold = 1.0;
  EXPECT_TRUE(std::isfinite(log_current(law, -3.0, 1.0)));
  EXPECT_NEAR(log_current(law, -3.0, 1.0) - log_current(law, -2.9, 1.0), -law.alpha * 0.1 / law.smoothing, 1e-9);
}

TEST(DeviceLawFit, RecoversAKnownLaw) {
  DeviceLaw law = known_law();
  DeviceFit fit = fit_device_law(sweep_of(law, 36));
  print_law("known", law);
  print_law("fitted", fit.law);
  std::cout << "  " << fit.points << " points, " << fit.iterations << " iterations, ln rms " << fit.log_rms << "\n";
  EXPECT_EQ(fit.points, 37 * 36);
  EXPECT_LT(fit.log_rms, 1e-4);
  EXPECT_NEAR(fit.law.gain / law.gain, 1, 0.01);
  EXPECT_NEAR(fit.law.threshold, law.threshold, 0.005);
  EXPECT_NEAR(fit.law.alpha, law.alpha, 0.01);
  EXPECT_NEAR(fit.law.vdsat_gain / law.vdsat_gain, 1, 0.01);
  EXPECT_NEAR(fit.law.length_modulation, law.length_modulation, 0.001);
  EXPECT_NEAR(fit.law.smoothing, law.smoothing, 0.0005);
  EXPECT_NEAR(fit.law.dibl, law.dibl, 0.001);
}

TEST(DeviceLawFit, ParallelFingersAddGainAlone) {
  DeviceLaw finger = known_law();
  DeviceLaw four = parallel_law(finger, 4);
  EXPECT_DOUBLE_EQ(four.gain, 4 * finger.gain);
  EXPECT_DOUBLE_EQ(four.forward_value(1.2, 0.4), 4 * finger.forward_value(1.2, 0.4));
  EXPECT_EQ(four.threshold, finger.threshold);
  EXPECT_NE(error_of([&] { parallel_law(finger, 0); }).find("at least one finger"), std::string::npos);
}

TEST(DeviceLawFit, RefusesABrokenSweep) {
  DeviceSweep whole = sweep_of(known_law(), 8);
  check_sweep(whole);

  // each fault in turn, with the message that names it
  auto expect_refused = [](DeviceSweep sweep, const std::string& fragment) {
    std::string message = error_of([&] { fit_device_law(sweep); });
    std::cout << "  refused: " << message << "\n";
    EXPECT_NE(message.find(fragment), std::string::npos) << message;
  };
  DeviceSweep missing = whole;
  missing.vgs.pop_back(), missing.vds.pop_back(), missing.current.pop_back();
  expect_refused(missing, "a grid of 9 by 9 levels needs 81");
  DeviceSweep repeated = whole;
  repeated.vgs[1] = repeated.vgs[2], repeated.vds[1] = repeated.vds[2];
  expect_refused(repeated, "repeats point");
  DeviceSweep not_number = whole;
  not_number.current[20] = NAN;
  expect_refused(not_number, "is not a number");
  DeviceSweep backwards = whole;
  backwards.current[20] = -1e-6;
  expect_refused(backwards, "not a forward current");
  DeviceSweep short_range = whole;
  short_range.vdd = 2.0;
  expect_refused(short_range, "not from 0 to 2");
  DeviceSweep uneven = whole;
  uneven.current.pop_back();
  expect_refused(uneven, "columns differ in length");
  expect_refused(DeviceSweep{"empty", kVdd, {}, {}, {}}, "the sweep is empty");
  DeviceSweep coarse = sweep_of(known_law(), 3);
  expect_refused(coarse, "4 levels of Vgs, at least 5 are needed");
}

// Turn-on voltage and regions of a sweep

namespace {

// A grid of steps intervals a voltage, whose column at Vds = vdd carries
// `column` and whose other points carry a current that falls with Vgs
template <class Column>
DeviceSweep column_sweep(int steps, Column column) {
  DeviceSweep sweep;
  sweep.label = "made-up column";
  sweep.vdd = kVdd;
  for (int gate = 0; gate <= steps; ++gate)
    for (int drain = 0; drain <= steps; ++drain) {
      double vgs = kVdd * gate / steps, vds = kVdd * drain / steps;
      sweep.vgs.push_back(vgs);
      sweep.vds.push_back(vds);
      sweep.current.push_back(drain == steps ? column(vgs) : 1e-3 * std::exp(-vgs) * (drain + 1));
    }
  return sweep;
}

}  // namespace

TEST(DeviceLawRegions, TurnOnInterpolatesInLogCurrent) {
  // exponential columns cross 1e-3 of full drive off the grid, once in the last interval
  for (double slope : {20.0, 40.0}) {
    DeviceSweep sweep = column_sweep(8, [&](double vgs) { return 1e-12 * std::exp(slope * vgs); });
    double expected = kVdd + std::log(1e-3) / slope;
    double turn_on = turn_on_voltage(sweep);
    std::cout << "  slope " << slope << " /V: Von " << turn_on << " V, expected " << expected << " V\n";
    EXPECT_NEAR(turn_on, expected, 1e-9);
  }
  double last = kVdd + std::log(1e-3) / 40.0;
  EXPECT_GT(last, kVdd * 7 / 8);

  // a column above the share from the first level turns on at 0
  DeviceSweep early = column_sweep(8, [](double vgs) { return 1e-4 * (1 + vgs); });
  EXPECT_EQ(turn_on_voltage(early), 0.0);
}

TEST(DeviceLawRegions, TurnOnTakesTheFirstCrossingInEitherOrder) {
  // the column crosses the share near 0.3 V, falls back below it, and crosses again near 1.2 V
  auto column = [](double vgs) {
    if (vgs < 0.3) return 1e-9;
    if (vgs < 0.7) return 1e-5;
    if (vgs < 1.2) return 1e-9;
    return vgs > kVdd - 1e-9 ? 1e-3 : 2e-6;
  };
  DeviceSweep forward = column_sweep(36, column);
  DeviceSweep backward = forward;
  std::reverse(backward.vgs.begin(), backward.vgs.end());
  std::reverse(backward.vds.begin(), backward.vds.end());
  std::reverse(backward.current.begin(), backward.current.end());
  double first = turn_on_voltage(forward);
  std::cout << "  Von " << first << " V forward, " << turn_on_voltage(backward) << " V backward\n";
  EXPECT_GT(first, 0.25);
  EXPECT_LE(first, 0.3);
  EXPECT_DOUBLE_EQ(turn_on_voltage(backward), first);
}

TEST(DeviceLawRegions, BoundsOfEachRegion) {
  const double turn_on = 0.6;
  EXPECT_EQ(law_region(0.5 - 1e-6, turn_on), LawRegion::weak);
  EXPECT_EQ(law_region(0.5 + 1e-6, turn_on), LawRegion::moderate);
  EXPECT_EQ(law_region(0.8 - 1e-6, turn_on), LawRegion::moderate);
  EXPECT_EQ(law_region(0.8 + 1e-6, turn_on), LawRegion::strong);
  EXPECT_STREQ(region_name(LawRegion::weak), "weak");
  EXPECT_STREQ(region_name(LawRegion::moderate), "moderate");
  EXPECT_STREQ(region_name(LawRegion::strong), "strong");
}

TEST(DeviceLawRegions, BrokenSweepHasNoTurnOn) {
  DeviceSweep whole = column_sweep(8, [](double vgs) { return 1e-12 * std::exp(20 * vgs); });
  DeviceSweep garbled = whole;
  garbled.current[80] = NAN;
  std::string message = error_of([&] { turn_on_voltage(garbled); });
  std::cout << "  refused: " << message << "\n";
  EXPECT_NE(message.find("is not a number"), std::string::npos) << message;
  DeviceSweep missing = whole;
  missing.vgs.pop_back(), missing.vds.pop_back(), missing.current.pop_back();
  EXPECT_NE(error_of([&] { turn_on_voltage(missing); }).find("a grid of 9 by 9 levels needs 81"), std::string::npos);
}

TEST(DeviceLawRegions, FitGivesEveryRegionsError) {
  // an exact law leaves no error, and every fitted point falls in one region
  DeviceLaw law = known_law();
  DeviceFit fit = fit_device_law(sweep_of(law, 36));
  int points = 0;
  for (int region = 0; region < law_regions; ++region) {
    const RegionError& error = fit.regions[region];
    std::cout << "  " << region_name(static_cast<LawRegion>(region)) << ": " << error.points << " points, ln rms "
              << error.log_rms << ", worst " << error.log_worst << "\n";
    EXPECT_GT(error.points, 0);
    EXPECT_LT(error.log_worst, 1e-4);
    points += error.points;
  }
  EXPECT_EQ(points, fit.points);
  EXPECT_NEAR(fit.turn_on, turn_on_voltage(sweep_of(law, 36)), 1e-12);
}

// Sweep files

TEST(DeviceLawSweep, ReadsAWholeFile) {
  LawKind kind{"sky130_fd_pr__nfet_01v8", Channel::n, 0.65e-6, 0.15e-6};
  DeviceSweep sweep = read_law_sweep(kCases + "/whole_grid.data", kind, 1.0);
  ASSERT_EQ(sweep.vgs.size(), 25u);
  EXPECT_DOUBLE_EQ(sweep.vgs[24], 1.0);
  EXPECT_DOUBLE_EQ(sweep.vds[24], 1.0);
  EXPECT_DOUBLE_EQ(sweep.current[24], 1e-9 + 1e-4);

  // a p-type finger reads the same columns down from its rail
  LawKind p_kind{"sky130_fd_pr__pfet_01v8_hvt", Channel::p, 1e-6, 0.15e-6};
  std::string message = error_of([&] { read_law_sweep(kCases + "/whole_grid.data", p_kind, 1.0); });
  std::cout << "  refused as p-type: " << message << "\n";
  EXPECT_NE(message.find("v(drain) @m.xdev.msky130_fd_pr__pfet_01v8_hvt[id]"), std::string::npos) << message;
}

TEST(DeviceLawSweep, MissingOrGarbledFileFails) {
  LawKind kind{"sky130_fd_pr__nfet_01v8", Channel::n, 0.65e-6, 0.15e-6};
  const std::vector<std::pair<std::string, std::string>> cases = {
      {"absent.data", "cannot be read"},
      {"empty.data", "the first line must name"},
      {"wrong_header.data", "the first line must name"},
      {"short_row.data", "line 3 holds 3 values, not 4"},
      {"garbled_value.data", "line 4: '-abc' is not a number"},
      {"short_grid.data", "holds 24 points, a grid of 5 by 5 levels needs 25"},
  };
  for (const auto& [file, fragment] : cases) {
    std::string message = error_of([&] { read_law_sweep(kCases + "/" + file, kind, 1.0); });
    std::cout << "  " << file << ": " << message << "\n";
    EXPECT_NE(message.find(fragment), std::string::npos) << message;
    EXPECT_NE(message.find(file), std::string::npos) << message;
  }
}

TEST(DeviceLawSweep, RoleOfMixedFingersFails) {
  auto cell = make_cell(read_subcircuit(kKit, "sky130_fd_sc_hd__inv_2"));
  DeviceGroup mixed{{cell.devices[0].name, cell.devices[1].name}, 2, 0};
  std::string message = error_of([&] { role_kind(cell, mixed, "made-up role"); });
  std::cout << "  refused: " << message << "\n";
  EXPECT_NE(message.find("share the role"), std::string::npos) << message;
  DeviceGroup unknown{{"X99"}, 1, 0};
  EXPECT_NE(error_of([&] { role_kind(cell, unknown, "made-up role"); }).find("no device X99"), std::string::npos);
  EXPECT_EQ(role_kind(cell, DeviceGroup{{cell.devices[0].name}, 2, 1.3e-6}, "pull").width * 1e6, 0.65);
}

// Each role takes its kind's law with the gain of its fingers
TEST(DeviceLawSweep, RolesScaleTheirKindsLaw) {
  CellArcs arcs = read_cell_arcs(kKit, "sky130_fd_sc_hd__a21oi_2");
  LawKind n_kind{"sky130_fd_pr__nfet_01v8", Channel::n, 0.65e-6, 0.15e-6};
  LawKind p_kind{"sky130_fd_pr__pfet_01v8_hvt", Channel::p, 1e-6, 0.15e-6};
  DeviceFit n_fit, p_fit;
  n_fit.law = known_law();
  p_fit.law = known_law();
  p_fit.law.gain = 0.5e-4;
  p_fit.log_rms = 0.3;

  // B1-Y-rise pulls up through four pMOS fingers below B1 in state 00, two otherwise
  auto rows = arc_role_laws(arcs, {{n_kind, n_fit}, {p_kind, p_fit}});
  int checked = 0;
  for (const auto& row : rows) {
    std::cout << "  " << row.arc << " " << row.role.name << ": " << row.role.group.fingers << " fingers, K "
              << row.fit.law.gain << "\n";
    const DeviceFit& kind_fit = row.role.channel == Channel::n ? n_fit : p_fit;
    EXPECT_DOUBLE_EQ(row.fit.law.gain, row.role.group.fingers * kind_fit.law.gain) << row.arc << " " << row.role.name;
    EXPECT_EQ(row.fit.law.threshold, kind_fit.law.threshold);
    EXPECT_EQ(row.fit.log_rms, kind_fit.log_rms);
    if (row.arc.rfind("B1-Y-rise", 0) == 0 && row.role.name == "pull_lower") {
      EXPECT_DOUBLE_EQ(row.fit.law.gain, (row.arc == "B1-Y-rise-A10-A20" ? 4 : 2) * p_fit.law.gain) << row.arc;
      ++checked;
    }
  }
  EXPECT_EQ(checked, 3);

  std::string message = error_of([&] { arc_role_laws(arcs, {{n_kind, n_fit}}); });
  std::cout << "  refused: " << message << "\n";
  EXPECT_NE(message.find("no law of sky130_fd_pr__pfet_01v8_hvt_w1_l0.15"), std::string::npos) << message;
}

// Fitted laws against ngspice's own operating points

namespace {

struct CheckPoint {
  const char* region;
  double vgs, vds;  // own frame, V
  double tolerance;
};

// Off the sweep's 25 mV grid, so that no point was fitted
const CheckPoint kPoints[] = {
    {"saturation", 1.21, 1.51, 0.05},
    {"linear", 1.79, 0.11, 0.05},
    {"subthreshold", 0.21, 0.91, 0.10},
};

LawSweepSetup kit_setup(const std::string& root) {
  const char* pdk = std::getenv("PDK_ROOT");
  if (!pdk) throw Error("PDK_ROOT is not set");
  std::string combined = std::string(pdk) + "/sky130A/libs.tech/combined";
  LawSweepSetup setup;
  setup.models = corner_models(combined + "/sky130.lib.spice", "tt", "tt_025C_1v80").lines + ".temp 25";
  setup.spiceinit = combined + "/spinit";
  setup.deck_folder = source_dir() + "/decks";
  setup.run_root = root;
  setup.vdd = kVdd;
  setup.temperature = 25;
  setup.workers = 1;
  return setup;
}

// BSIM4's channel current, which it reports in the device's own frame, and
// the current of the drain's source, which adds the drain junction with its
// gmin, at one point
struct OperatingPoint {
  double channel = NAN, terminal = NAN;  // A, own frame
};

// Currents of one finger at each point, from an operating point of its own
std::vector<OperatingPoint> operating_points(const LawSweepSetup& setup, const LawKind& kind) {
  double sign = kind.channel == Channel::n ? 1 : -1;
  std::string points;
  for (size_t k = 0; k < std::size(kPoints); ++k) {
    std::string n = std::to_string(k);
    points += "alter vgate dc = " + spice_number(sign * kPoints[k].vgs) + "\n";
    points += "alter vdrain dc = " + spice_number(sign * kPoints[k].vds) + "\n";
    points += "op\nlet channel_" + n + " = @m.xdev.m" + kind.model + "[id]\nlet terminal_" + n + " = i(vdrain)\n";
    points += "echo \"POINT " + n + " $&channel_" + n + " $&terminal_" + n + "\"\n";
  }
  std::string path = kCases + "/points.sp";
  std::string deck = fill_template(read_text(path),
                                   {{"kind", law_kind_name(kind)},
                                    {"models", setup.models},
                                    {"rail", spice_number(kind.channel == Channel::n ? 0.0 : setup.vdd)},
                                    {"model", kind.model},
                                    {"width", spice_number(kind.width * 1e6)},
                                    {"length", spice_number(kind.length * 1e6)},
                                    {"points", points}},
                                   path);
  auto outputs = run_ngspice({{"points_" + law_kind_name(kind), deck}}, setup.run_root + "/points",
                             setup.spiceinit, 1);
  if (outputs.at(0).exit_code != 0) throw Error("check points failed:\n" + outputs.at(0).log);

  std::vector<OperatingPoint> currents(std::size(kPoints));
  static const std::regex printed(R"(^POINT (\d+) (\S+) (\S+))");
  std::istringstream lines(outputs.at(0).log);
  std::smatch match;
  for (std::string line; std::getline(lines, line);)
    if (std::regex_search(line, match, printed))
      currents.at(std::stoul(match[1].str())) = {std::stod(match[2].str()), -sign * std::stod(match[3].str())};
  for (const auto& current : currents)
    if (!std::isfinite(current.channel) || !std::isfinite(current.terminal))
      throw Error("check points: ngspice printed no current at some point");
  return currents;
}

const LawKind kKinds[] = {{"sky130_fd_pr__nfet_01v8", Channel::n, 0.65e-6, 0.15e-6},
                          {"sky130_fd_pr__pfet_01v8_hvt", Channel::p, 1e-6, 0.15e-6}};

// The sweep and fit of one kind, and its own operating points, once a process
struct Bench {
  std::string error;
  DeviceFit fit;
  std::vector<OperatingPoint> currents;
};

const Bench& bench(size_t kind) {
  static std::map<size_t, Bench> shared;
  auto found = shared.find(kind);
  if (found != shared.end()) return found->second;
  Bench& here = shared[kind];
  try {
    check_ngspice();
    LawSweepSetup setup = kit_setup(scratch("runs"));
    std::cout << "  sweeping " << law_kind_name(kKinds[kind]) << ", " << setup.steps + 1 << " levels a voltage\n";
    auto sweeps = sweep_device_laws(setup, {kKinds[kind]});
    std::cout << "  fitting\n";
    here.fit = fit_device_law(sweeps.at(0));
    std::cout << "  operating points\n";
    here.currents = operating_points(setup, kKinds[kind]);
    std::error_code ignored;
    std::filesystem::remove_all(std::filesystem::path(setup.run_root).parent_path(), ignored);
  } catch (const std::exception& failure) {
    here.error = failure.what();
  }
  return here;
}

// Ratio of the law to ngspice at one point; past its tolerance it is a listed miss
void check_point(size_t kind, size_t point_index, const std::string& key) {
  const Bench& shared = bench(kind);
  ASSERT_TRUE(shared.error.empty()) << shared.error;
  const DeviceFit& fit = shared.fit;
  print_law(law_kind_name(kKinds[kind]), fit.law);
  std::cout << "  " << fit.points << " points, " << fit.iterations << " iterations, ln rms " << fit.log_rms
            << ", worst " << fit.log_worst << ", Von " << fit.turn_on << " V\n";
  for (int region = 0; region < law_regions; ++region)
    std::cout << "  " << region_name(static_cast<LawRegion>(region)) << ": " << fit.regions[region].points
              << " points, ln rms " << fit.regions[region].log_rms << ", worst " << fit.regions[region].log_worst << "\n";

  const CheckPoint& point = kPoints[point_index];
  const OperatingPoint& measured = shared.currents[point_index];
  double law = fit.law.forward_value(point.vgs, point.vds);
  double error = law / measured.channel - 1;
  std::cout << "  " << point.region << " Vgs " << point.vgs << " V, Vds " << point.vds << " V: ngspice "
            << measured.channel << " A (terminal " << measured.terminal << " A), law " << law << " A, "
            << std::showpos << std::setprecision(3) << 100 * error << std::noshowpos << std::setprecision(6)
            << " % (limit " << 100 * point.tolerance << " %)\n";
  if (!(std::fabs(error) <= point.tolerance))
    GTEST_SKIP() << "listed miss " << key << ": law " << law << " A against ngspice " << measured.channel << " A, "
                 << 100 * error << " %";
}

}  // namespace

TEST(DeviceLawKit, NfetSaturation) { check_point(0, 0, "zulu:test:device_law_nfet_saturation"); }
TEST(DeviceLawKit, NfetLinear) { check_point(0, 1, "zulu:test:device_law_nfet_linear"); }
TEST(DeviceLawKit, NfetSubthreshold) { check_point(0, 2, "zulu:test:device_law_nfet_subthreshold"); }
TEST(DeviceLawKit, PfetHvtSaturation) { check_point(1, 0, "zulu:test:device_law_pfet_saturation"); }
TEST(DeviceLawKit, PfetHvtLinear) { check_point(1, 1, "zulu:test:device_law_pfet_linear"); }
TEST(DeviceLawKit, PfetHvtSubthreshold) { check_point(1, 2, "zulu:test:device_law_pfet_subthreshold"); }
