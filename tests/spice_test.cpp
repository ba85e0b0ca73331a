// Measurements against ngspice
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <regex>

#include "flow/flow.h"
#include "spice/ngspice.h"
#include "spice/template.h"

namespace {

const char* inv_2 = "sky130_fd_sc_hd__inv_2";

struct Bench {
  zulu::Corner corner;
  zulu::Subcircuit subcircuit;
  zulu::CellNetlist cell;
  std::vector<zulu::ArcStage> stages;

  explicit Bench(const std::string& folder) {
    zulu::FlowOptions options;
    options.jobs = 2;
    options.build = std::filesystem::temp_directory_path().string() + "/zulu_spice_test_" + folder;
    corner = zulu::open_corner(options);
    subcircuit = zulu::read_subcircuit(corner.kit_netlist, inv_2);
    cell = zulu::make_cell(subcircuit);
    stages = zulu::timing_arcs(cell);
  }

  zulu::ArcRequest request(zulu::Edge output_edge, const zulu::Point& point) const {
    for (const auto& stage : stages)
      if (stage.output_edge == output_edge)
        return {zulu::arc_drive(subcircuit, cell, stage, std::nullopt), corner.thresholds, {point}, "check"};
    throw zulu::Error("no arc");
  }
};

size_t index_of(const std::vector<double>& thresholds, double value) {
  for (size_t k = 0; k < thresholds.size(); ++k)
    if (std::fabs(thresholds[k] - value) < 1e-9) return k;
  throw zulu::Error("threshold missing");
}

}  // namespace

// The rising edge at the least TR and greatest Cl settles last of all points
TEST(Spice, HeavyLoadCornerSettlesOnBothEdges) {
  Bench bench("heavy");
  zulu::Point corner{2.5e-12, 331.431e-15};
  auto results = zulu::measure_arcs(bench.corner.setup,
                                    {bench.request(zulu::Edge::rise, corner), bench.request(zulu::Edge::fall, corner)},
                                    "heavy");
  for (const auto& rows : results) {
    const auto& row = rows.at(0);
    std::cout << "heavy-load corner: ok " << row.ok << " after " << row.attempts << " attempts " << row.reason << "\n";
    EXPECT_TRUE(row.ok) << row.reason;
    ASSERT_EQ(row.tcp.size(), bench.corner.thresholds.size());
  }
  // the rising output crosses 10 % long before it reaches 90 %
  const auto& rise = results[0][0];
  EXPECT_GT(rise.tcp.back(), 5 * rise.tcp.front());
}

// One arc point measured by the batch deck and by a plain deck of its own at
// a fine time step
TEST(Spice, TcpAgreesWithASecondSimulation) {
  Bench bench("second");
  zulu::Point point{30e-12, 20e-15};
  auto batch = zulu::measure_arcs(bench.corner.setup,
                                  {bench.request(zulu::Edge::rise, point), bench.request(zulu::Edge::fall, point)}, "second");

  std::string deck = "* second simulation of inv_2\n" + bench.corner.setup.models + "\n.include " +
                     bench.corner.setup.netlist + "\n"
                     "vpwr vpwr 0 1.8\nvgnd vgnd 0 0\n"
                     "vr ar 0 pwl(0 0 100p 0 150p 1.8)\nxr ar vgnd vgnd vpwr vpwr yr sky130_fd_sc_hd__inv_2\ncr yr 0 20f\n"
                     "vf af 0 pwl(0 1.8 100p 1.8 150p 0)\nxf af vgnd vgnd vpwr vpwr yf sky130_fd_sc_hd__inv_2\ncf yf 0 20f\n"
                     ".control\nset num_threads=1\ntran 0.01p 600p 0 0.05p\n"
                     "meas tran in_r when v(ar)=0.9 rise=1\nmeas tran mid_f when v(yr)=0.9 fall=1\n"
                     "meas tran low_f when v(yr)=0.36 fall=1\n"
                     "meas tran in_f when v(af)=0.9 fall=1\nmeas tran mid_r when v(yf)=0.9 rise=1\n"
                     "meas tran low_r when v(yf)=0.36 rise=1\n"
                     "meas tran over_f when v(yr)=1.8 fall=1\nmeas tran peak_f max v(yr)\n"
                     "meas tran over_r when v(yf)=0 rise=1\nmeas tran peak_r min v(yf)\n"
                     "echo \"VALUE 0 fall_over $&over_f $&in_r\"\necho \"VALUE 0 rise_over $&over_r $&in_f\"\n"
                     "echo \"VALUE 0 fall_peak $&peak_f\"\necho \"VALUE 0 rise_peak $&peak_r\"\n"
                     "echo \"VALUE 0 fall_mid $&mid_f $&in_r\"\necho \"VALUE 0 fall_low $&low_f $&in_r\"\n"
                     "echo \"VALUE 0 rise_mid $&mid_r $&in_f\"\necho \"VALUE 0 rise_low $&low_r $&in_f\"\n"
                     ".endc\n.end\n";
  auto output = zulu::run_ngspice({{"second", deck}}, bench.corner.setup.run_root, bench.corner.setup.spiceinit, 1);
  auto values = zulu::parse_values(output.at(0).log).at(0);
  auto span = [&](const std::string& name) {
    std::istringstream words(values.at(name));
    double cross, input;
    words >> cross >> input;
    return cross - input;
  };

  // input ramp 0 to 1.8 V in 50 ps is a 30 ps 20-80 % transition
  const auto& thresholds = bench.corner.thresholds;
  const auto& rise = batch[0][0];
  const auto& fall = batch[1][0];
  ASSERT_TRUE(rise.ok && fall.ok);
  struct Case { const char* name; double batch; double second; };
  for (const Case& item : {Case{"rise 50 %", rise.tcp[index_of(thresholds, 0.5)], span("rise_mid")},
                           Case{"rise 20 %", rise.tcp[index_of(thresholds, 0.2)], span("rise_low")},
                           Case{"fall 50 %", fall.tcp[index_of(thresholds, 0.5)], span("fall_mid")},
                           Case{"fall 20 %", fall.tcp[index_of(thresholds, 0.2)], span("fall_low")}}) {
    std::cout << item.name << ": batch " << item.batch * 1e12 << " ps, second " << item.second * 1e12 << " ps\n";
    EXPECT_NEAR(item.batch, item.second, std::max(0.01 * std::fabs(item.second), 0.3e-12)) << item.name;
  }

  // overshoot time and peak of both edges
  ASSERT_TRUE(rise.overshoot_time && fall.overshoot_time && rise.overshoot_peak && fall.overshoot_peak);
  double fall_peak = std::stod(values.at("fall_peak")) - 1.8;
  double rise_peak = -std::stod(values.at("rise_peak"));
  std::cout << "fall overshoot: batch " << *fall.overshoot_time * 1e12 << " ps " << *fall.overshoot_peak
            << " V, second " << span("fall_over") * 1e12 << " ps " << fall_peak << " V\n";
  std::cout << "rise overshoot: batch " << *rise.overshoot_time * 1e12 << " ps " << *rise.overshoot_peak
            << " V, second " << span("rise_over") * 1e12 << " ps " << rise_peak << " V\n";
  EXPECT_NEAR(*fall.overshoot_time, span("fall_over"), 0.3e-12);
  EXPECT_NEAR(*rise.overshoot_time, span("rise_over"), 0.3e-12);
  EXPECT_NEAR(*fall.overshoot_peak, fall_peak, 0.02 * fall_peak + 1e-3);
  EXPECT_NEAR(*rise.overshoot_peak, rise_peak, 0.02 * rise_peak + 1e-3);
}

// Gate capacitance of inv_2 from the oxide: Cox = 3.9 e0 / 4.148 nm is
// 8.33 fF/um2 over (0.65 + 0.65 + 1 + 1) um x 0.15 um, so 4.12 fF before
// overlap and Miller charge
TEST(Spice, PinCapacitanceNearTheHandValue) {
  Bench bench("pincap");
  double hand = 3.9 * 8.854e-12 / 4.148e-9 * (3.3e-6 * 0.15e-6);
  auto drive = zulu::arc_drive(bench.subcircuit, bench.cell, bench.stages.front(), std::nullopt);
  auto measured = zulu::measure_pin_capacitance(bench.corner.setup, drive, 50e-12, 0.5e-15, "pincap");
  std::cout << "pin capacitance: hand " << hand * 1e15 << " fF, rise " << measured.rise * 1e15 << " fF, fall "
            << measured.fall * 1e15 << " fF\n";
  for (double value : {measured.rise, measured.fall}) {
    EXPECT_GT(value, 0.75 * hand);
    EXPECT_LT(value, 1.5 * hand);
  }
}

TEST(Spice, MissingAndUnsettledValuesFail) {
  Bench bench("parse");
  auto request = bench.request(zulu::Edge::fall, {10e-12, 5e-15});
  auto none = zulu::read_measurement(bench.corner.setup, request, request.points[0], {});
  EXPECT_FALSE(none.ok);

  // a log with every value but one crossing
  std::string log;
  log += "VALUE 0 input_cross 1.05E-10\nVALUE 0 early_level 1.8\nVALUE 0 start_level 1.8\n";
  log += "VALUE 0 end_level 0.0001\nVALUE 0 peak 1.9\nVALUE 0 overshoot_cross 1.1e-10\n";
  for (size_t k = 0; k < bench.corner.thresholds.size(); ++k)
    log += "VALUE 0 cross_" + std::to_string(k) + (k == 3 ? " \n" : " 1.2e-10\n");
  auto values = zulu::parse_values(log).at(0);
  auto missing = zulu::read_measurement(bench.corner.setup, request, request.points[0], values);
  EXPECT_FALSE(missing.ok);
  EXPECT_NE(missing.reason.find("no crossing"), std::string::npos) << missing.reason;

  values["cross_3"] = "1.2e-10";
  EXPECT_TRUE(zulu::read_measurement(bench.corner.setup, request, request.points[0], values).ok);
  values["end_level"] = "0.05";
  auto unsettled = zulu::read_measurement(bench.corner.setup, request, request.points[0], values);
  EXPECT_FALSE(unsettled.ok);
  EXPECT_EQ(unsettled.reason, "output not settled at the stop time");
  values["end_level"] = "0.0179";
  EXPECT_TRUE(zulu::read_measurement(bench.corner.setup, request, request.points[0], values).ok);
  values["end_level"] = "0.0181";
  EXPECT_FALSE(zulu::read_measurement(bench.corner.setup, request, request.points[0], values).ok);
  values["end_level"] = "abc";
  EXPECT_FALSE(zulu::read_measurement(bench.corner.setup, request, request.points[0], values).ok);
}

TEST(Spice, StopTimeGrowsWithLoadAndRetries) {
  Bench bench("stop");
  auto drive = bench.request(zulu::Edge::rise, {2.5e-12, 331e-15}).drive;
  double first = zulu::stop_time(bench.corner.setup, drive, {2.5e-12, 331e-15}, 0);
  double second = zulu::stop_time(bench.corner.setup, drive, {2.5e-12, 331e-15}, 1);
  EXPECT_GT(second, 1.9 * (first - bench.corner.setup.settle));
  EXPECT_GT(first, zulu::stop_time(bench.corner.setup, drive, {2.5e-12, 1e-15}, 0));
}
