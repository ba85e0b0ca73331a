// Measurements against ngspice
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <regex>
#include <sstream>
#include <tuple>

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

  explicit Bench(const std::string& folder, const std::string& cell_name = inv_2) {
    zulu::FlowOptions options;
    options.jobs = 2;
    options.build = std::filesystem::temp_directory_path().string() + "/zulu_spice_test_" + folder;
    corner = zulu::open_corner(options);
    subcircuit = zulu::read_subcircuit(corner.kit_netlist, cell_name);
    cell = zulu::make_cell(subcircuit);
    stages = zulu::timing_arcs(cell);
  }

  zulu::ArcRequest request(zulu::Edge output_edge, const zulu::Point& point) const {
    for (const auto& stage : stages)
      if (stage.output_edge == output_edge)
        return {zulu::arc_drive(subcircuit, cell, stage, std::nullopt), corner.thresholds, {point}, "check"};
    throw zulu::Error("no arc");
  }

  // the arc of a pin with the stack node probed, as plan_cell sets it up
  zulu::ArcRequest stack_request(const std::string& pin, zulu::Edge output_edge, const zulu::Point& point) const {
    for (const auto& stage : stages)
      if (stage.pin == pin && stage.output_edge == output_edge) {
        auto stack = zulu::stack_of(stages, stage);
        if (!stack) throw zulu::Error("no stack under " + stage.pin);
        return {zulu::arc_drive(subcircuit, cell, stage, stack), corner.thresholds, {point}, "check"};
      }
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

// nand2_1 at its least TR and greatest Cl settles on both edges of both pins,
// with the stack node probed
TEST(Spice, Nand2HeavyLoadCornerSettlesOnBothEdges) {
  Bench bench("heavy_nand", "sky130_fd_sc_hd__nand2_1");
  auto index = zulu::read_cell_index(zulu::liberty::parse_file(bench.corner.kit_liberty), "sky130_fd_sc_hd__nand2_1");
  zulu::Point corner{2.5e-12, index.load.back()};
  std::vector<zulu::ArcRequest> requests;
  for (const std::string pin : {"A", "B"})
    for (auto edge : {zulu::Edge::rise, zulu::Edge::fall}) requests.push_back(bench.stack_request(pin, edge, corner));
  auto results = zulu::measure_arcs(bench.corner.setup, requests, "heavy_nand");
  for (size_t k = 0; k < requests.size(); ++k) {
    const auto& row = results[k].at(0);
    std::cout << "nand2_1 heavy-load corner " << requests[k].drive.name() << ": ok " << row.ok << " after "
              << row.attempts << " attempts " << row.reason << "\n";
    EXPECT_TRUE(row.ok) << requests[k].drive.name() << ": " << row.reason;
    EXPECT_TRUE(row.bump.has_value()) << requests[k].drive.name();
  }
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

// nand2_1 with A high: B rising (case 2 of the stack, output falling) and B
// falling (output rising), by the batch deck with the stack node a_113_47#
// probed and by a plain deck of its own at a fine time step. The stack node
// bump is read over the batch run's own window, because the node creeps on
// after the edge.
TEST(Spice, NandStackAgreesWithASecondSimulation) {
  Bench bench("nand_second", "sky130_fd_sc_hd__nand2_1");
  zulu::Point point{30e-12, 20e-15};
  auto fall_request = bench.stack_request("B", zulu::Edge::fall, point);
  auto rise_request = bench.stack_request("B", zulu::Edge::rise, point);
  ASSERT_EQ(fall_request.drive.inner_nodes, std::vector<std::string>{"a_113_47#"});
  ASSERT_EQ(rise_request.drive.inner_nodes, std::vector<std::string>{"a_113_47#"});
  auto batch = zulu::measure_arcs(bench.corner.setup, {fall_request, rise_request}, "nand_second");
  const auto& fall = batch[0][0];
  const auto& rise = batch[1][0];
  ASSERT_TRUE(fall.ok) << fall.reason;
  ASSERT_TRUE(rise.ok) << rise.reason;

  // window of each batch run
  const auto& setup = bench.corner.setup;
  double fall_stop = zulu::stop_time(setup, fall_request.drive, point, fall.attempts - 1);
  double rise_stop = zulu::stop_time(setup, rise_request.drive, point, rise.attempts - 1);
  auto picoseconds = [](double seconds) { return std::to_string(seconds * 1e12) + "p"; };
  std::cout << "batch windows: fall to " << fall_stop * 1e12 << " ps, rise to " << rise_stop * 1e12 << " ps\n";

  std::string deck =
      "* second simulation of nand2_1\n" + setup.models + "\n.include " + setup.netlist + "\n"
      "vpwr vpwr 0 1.8\nvgnd vgnd 0 0\n"
      "vr br 0 pwl(0 0 100p 0 150p 1.8)\nxr vpwr br vgnd vgnd vpwr vpwr yr sky130_fd_sc_hd__nand2_1\ncr yr 0 20f\n"
      "vf bf 0 pwl(0 1.8 100p 1.8 150p 0)\nxf vpwr bf vgnd vgnd vpwr vpwr yf sky130_fd_sc_hd__nand2_1\ncf yf 0 20f\n"
      ".control\nset num_threads=1\ntran 0.01p " + picoseconds(std::max(fall_stop, rise_stop) + 10e-12) + " 0 0.05p\n"
      "meas tran in_r when v(br)=0.9 rise=1\nmeas tran mid_f when v(yr)=0.9 fall=1\n"
      "meas tran low_f when v(yr)=0.36 fall=1\nmeas tran over_f when v(yr)=1.8 fall=1\n"
      "meas tran in_f when v(bf)=0.9 fall=1\nmeas tran mid_r when v(yf)=0.9 rise=1\n"
      "meas tran low_r when v(yf)=0.36 rise=1\nmeas tran over_r when v(yf)=0 rise=1\n"
      "meas tran node_start_f find v(xr.a_113_47#) at=100p\n"
      "meas tran node_high_f max v(xr.a_113_47#) from=100p to=" + picoseconds(fall_stop) + "\n"
      "meas tran node_low_f min v(xr.a_113_47#) from=100p to=" + picoseconds(fall_stop) + "\n"
      "meas tran node_start_r find v(xf.a_113_47#) at=100p\n"
      "meas tran node_high_r max v(xf.a_113_47#) from=100p to=" + picoseconds(rise_stop) + "\n"
      "meas tran node_low_r min v(xf.a_113_47#) from=100p to=" + picoseconds(rise_stop) + "\n"
      "echo \"VALUE 0 fall_mid $&mid_f $&in_r\"\necho \"VALUE 0 fall_low $&low_f $&in_r\"\n"
      "echo \"VALUE 0 fall_over $&over_f $&in_r\"\n"
      "echo \"VALUE 0 rise_mid $&mid_r $&in_f\"\necho \"VALUE 0 rise_low $&low_r $&in_f\"\n"
      "echo \"VALUE 0 rise_over $&over_r $&in_f\"\n"
      "echo \"VALUE 0 fall_node $&node_start_f $&node_high_f $&node_low_f\"\n"
      "echo \"VALUE 0 rise_node $&node_start_r $&node_high_r $&node_low_r\"\n"
      ".endc\n.end\n";
  auto output = zulu::run_ngspice({{"nand_second", deck}}, setup.run_root, setup.spiceinit, 1);
  auto values = zulu::parse_values(output.at(0).log).at(0);
  auto span = [&](const std::string& name) {
    std::istringstream words(values.at(name));
    double cross = NAN, input = NAN;
    words >> cross >> input;
    if (!words) throw zulu::Error("second simulation: no value for " + name);
    return cross - input;
  };
  auto bump = [&](const std::string& name) {
    std::istringstream words(values.at(name));
    double start = NAN, high = NAN, low = NAN;
    words >> start >> high >> low;
    if (!words) throw zulu::Error("second simulation: no value for " + name);
    std::cout << name << ": " << start << " V before the edge, " << low << " to " << high << " V over it\n";
    return std::max(high - start, start - low);
  };

  // 50 % and 20 % crossings of both edges
  const auto& thresholds = bench.corner.thresholds;
  struct Case { const char* name; double batch; double second; };
  for (const Case& item : {Case{"fall 50 %", fall.tcp[index_of(thresholds, 0.5)], span("fall_mid")},
                           Case{"fall 20 %", fall.tcp[index_of(thresholds, 0.2)], span("fall_low")},
                           Case{"rise 50 %", rise.tcp[index_of(thresholds, 0.5)], span("rise_mid")},
                           Case{"rise 20 %", rise.tcp[index_of(thresholds, 0.2)], span("rise_low")}}) {
    std::cout << item.name << ": batch " << item.batch * 1e12 << " ps, second " << item.second * 1e12 << " ps\n";
    EXPECT_NEAR(item.batch, item.second, std::max(0.01 * std::fabs(item.second), 0.3e-12)) << item.name;
  }

  // overshoot time of both edges
  ASSERT_TRUE(fall.overshoot_time && rise.overshoot_time);
  std::cout << "fall overshoot: batch " << *fall.overshoot_time * 1e12 << " ps, second " << span("fall_over") * 1e12
            << " ps\nrise overshoot: batch " << *rise.overshoot_time * 1e12 << " ps, second "
            << span("rise_over") * 1e12 << " ps\n";
  EXPECT_NEAR(*fall.overshoot_time, span("fall_over"), 0.3e-12);
  EXPECT_NEAR(*rise.overshoot_time, span("rise_over"), 0.3e-12);

  // stack node bump of both edges
  ASSERT_TRUE(fall.bump && rise.bump);
  double fall_bump = bump("fall_node");
  double rise_bump = bump("rise_node");
  std::cout << "stack node bump: fall batch " << *fall.bump << " V, second " << fall_bump << " V; rise batch "
            << *rise.bump << " V, second " << rise_bump << " V\n";
  EXPECT_NEAR(*fall.bump, fall_bump, 0.02 * fall_bump + 1e-3);
  EXPECT_NEAR(*rise.bump, rise_bump, 0.02 * rise_bump + 1e-3);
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

  // an overshoot return found before the edge starts is refused
  values["end_level"] = "0.0001";
  double settle = bench.corner.setup.settle;
  values["overshoot_cross"] = zulu::spice_number(settle * (1 - 1e-6));
  auto early = zulu::read_measurement(bench.corner.setup, request, request.points[0], values);
  EXPECT_FALSE(early.ok);
  EXPECT_EQ(early.reason, "overshoot return crossing before the edge");
  values["overshoot_cross"] = zulu::spice_number(settle * (1 + 1e-6));
  EXPECT_TRUE(zulu::read_measurement(bench.corner.setup, request, request.points[0], values).ok);
}

TEST(Spice, StopTimeGrowsWithLoadAndRetries) {
  Bench bench("stop");
  auto drive = bench.request(zulu::Edge::rise, {2.5e-12, 331e-15}).drive;
  double first = zulu::stop_time(bench.corner.setup, drive, {2.5e-12, 331e-15}, 0);
  double second = zulu::stop_time(bench.corner.setup, drive, {2.5e-12, 331e-15}, 1);
  EXPECT_GT(second, 1.9 * (first - bench.corner.setup.settle));
  EXPECT_GT(first, zulu::stop_time(bench.corner.setup, drive, {2.5e-12, 1e-15}, 0));
}

// Two stack nodes probed at once, as on the pull-down of a21oi_2. The bump is
// the greatest excursion of either node, and either node failing its checks
// fails the run.
TEST(Spice, BumpIsTheLargestOverTheStackNodes) {
  zulu::SimulationSetup setup;
  zulu::ArcRequest request;
  request.drive.output_edge = zulu::Edge::fall;
  request.drive.inner_nodes = {"a_114_47#", "a_285_47#"};
  request.thresholds = {0.2, 0.5, 0.8};
  request.set = "check";
  zulu::Point point{30e-12, 20e-15};

  std::map<std::string, std::string> base = {
      {"input_cross", "1.1e-10"}, {"early_level", "1.8"}, {"start_level", "1.8"}, {"end_level", "0.001"},
      {"peak", "1.8"},           {"cross_0", "1.4e-10"}, {"cross_1", "1.3e-10"}, {"cross_2", "1.2e-10"}};
  auto node = [&](std::map<std::string, std::string>& values, int index, double start, double high, double low) {
    std::string tag = "inner_" + std::to_string(index);
    values[tag + "_early"] = zulu::spice_number(start);
    values[tag + "_start"] = zulu::spice_number(start);
    values[tag + "_high"] = zulu::spice_number(high);
    values[tag + "_low"] = zulu::spice_number(low);
  };

  // a rise of 0.3 V on one node against a dip of 0.2 V on the other, both ways round
  for (bool first_larger : {true, false}) {
    auto values = base;
    node(values, first_larger ? 0 : 1, 0.4, 0.7, 0.4);
    node(values, first_larger ? 1 : 0, 0.4, 0.4, 0.2);
    auto row = zulu::read_measurement(setup, request, point, values);
    ASSERT_TRUE(row.ok) << row.reason;
    ASSERT_TRUE(row.bump.has_value());
    std::cout << "bump with the larger on node " << (first_larger ? 0 : 1) << ": " << *row.bump << " V\n";
    EXPECT_NEAR(*row.bump, 0.3, 1e-12);
  }

  // either node unmeasured, garbled or still settling
  for (int index : {0, 1}) {
    std::string tag = "inner_" + std::to_string(index);
    std::string name = request.drive.inner_nodes[index];
    auto values = base;
    node(values, 0, 0.4, 0.5, 0.4);
    node(values, 1, 0.4, 0.5, 0.4);
    auto missing = values;
    missing.erase(tag + "_high");
    auto garbled = values;
    garbled[tag + "_low"] = "0.4x";
    auto settling = values;
    settling[tag + "_early"] = "0.4181";
    auto settled = values;
    settled[tag + "_early"] = "0.4179";
    for (const auto& [label, case_values, reason] :
         std::vector<std::tuple<std::string, std::map<std::string, std::string>, std::string>>{
             {"missing", missing, "inner node " + name + " not measured"},
             {"garbled", garbled, "inner node " + name + " not measured"},
             {"settling", settling, "inner node " + name + " still settling before the edge"},
             {"settled", settled, ""}}) {
      auto row = zulu::read_measurement(setup, request, point, case_values);
      std::cout << name << " " << label << ": " << (row.ok ? "ok" : row.reason) << "\n";
      EXPECT_EQ(row.ok, reason.empty()) << label;
      EXPECT_EQ(row.reason, reason) << label;
    }
  }
}

// nor2_4 with A low and B falling, so Y rises through the pMOS stack with B's
// devices next to Y (case 1). The batch deck and a plain deck of its own with
// a fine time step must agree on every TCP, the 20-80 % slew and the time at
// which Y climbs back through 0 V after its dip.
TEST(Spice, NorStackAgreesWithASecondSimulation) {
  Bench bench("nor_second", "sky130_fd_sc_hd__nor2_4");
  const auto& setup = bench.corner.setup;
  const auto& header = bench.corner.header;
  zulu::Point point{30e-12, 20e-15};

  // check the corner against the rails, settle time and ramp written into the plain deck
  ASSERT_NEAR(setup.vdd, 1.8, 1e-12);
  ASSERT_NEAR(setup.settle, 100e-12, 1e-18);
  ASSERT_NEAR(point.transition * setup.ramp_factor, 50e-12, 1e-18);
  ASSERT_NEAR(setup.input_threshold_fall, 0.5, 1e-12);

  auto request = bench.stack_request("B", zulu::Edge::rise, point);
  ASSERT_EQ(request.drive.input_edge, zulu::Edge::fall);
  ASSERT_EQ(request.drive.side_states, (std::map<std::string, bool>{{"A", false}}));
  ASSERT_EQ(request.drive.inner_nodes, std::vector<std::string>{"a_27_297#"});
  for (const auto& stage : bench.stages)
    if (stage.pin == "B" && stage.output_edge == zulu::Edge::rise) {
      EXPECT_EQ(stage.position, zulu::StackPosition::upper);
      EXPECT_EQ(stage.pulling, zulu::Channel::p);
    }
  auto batch = zulu::measure_arcs(setup, {request}, "nor_second");
  const auto& row = batch.at(0).at(0);
  ASSERT_TRUE(row.ok) << row.reason;
  double stop = zulu::stop_time(setup, request.drive, point, row.attempts - 1);
  std::cout << "batch window to " << stop * 1e12 << " ps after " << row.attempts << " attempts\n";

  // write a crossing of Y for every threshold
  const auto& thresholds = bench.corner.thresholds;
  auto picoseconds = [](double seconds) { return std::to_string(seconds * 1e12) + "p"; };
  std::string measures, echoes;
  for (size_t k = 0; k < thresholds.size(); ++k) {
    measures += "meas tran y" + std::to_string(k) + " when v(y)=" + std::to_string(thresholds[k] * 1.8) + " rise=1\n";
    echoes += "echo \"VALUE 0 y" + std::to_string(k) + " $&y" + std::to_string(k) + "\"\n";
  }
  std::string deck =
      "* second simulation of nor2_4\n" + setup.models + "\n.include " + setup.netlist + "\n"
      "vpwr vpwr 0 1.8\nvgnd vgnd 0 0\nva a 0 0\nvb b 0 pwl(0 1.8 100p 1.8 150p 0)\n"
      "xnor a b vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__nor2_4\ncy y 0 20f\n"
      ".control\nset num_threads=1\ntran 0.01p " + picoseconds(stop + 10e-12) + " 0 0.05p\n"
      "meas tran input when v(b)=0.9 fall=1\n" + measures +
      "meas tran dip min v(y) from=100p to=" + picoseconds(stop) + "\n"
      "meas tran back when v(y)=0 rise=1\n"
      "meas tran node_start find v(xnor.a_27_297#) at=100p\n"
      "meas tran node_high max v(xnor.a_27_297#) from=100p to=" + picoseconds(stop) + "\n"
      "meas tran node_low min v(xnor.a_27_297#) from=100p to=" + picoseconds(stop) + "\n"
      "echo \"VALUE 0 input $&input\"\n" + echoes +
      "echo \"VALUE 0 dip $&dip\"\necho \"VALUE 0 back $&back\"\n"
      "echo \"VALUE 0 node_start $&node_start\"\necho \"VALUE 0 node_high $&node_high\"\n"
      "echo \"VALUE 0 node_low $&node_low\"\n.endc\n.end\n";
  auto output = zulu::run_ngspice({{"nor_second", deck}}, setup.run_root, setup.spiceinit, 1).at(0);
  ASSERT_EQ(output.exit_code, 0) << output.log;
  auto values = zulu::parse_values(output.log).at(0);
  auto value = [&](const std::string& name) {
    auto found = values.find(name);
    if (found == values.end()) throw zulu::Error("second simulation: no value for " + name);
    return std::stod(found->second);
  };
  double input = value("input");

  // every TCP and the slew
  auto near = [](const std::string& name, double batch_value, double second) {
    std::cout << name << ": batch " << batch_value * 1e12 << " ps, second " << second * 1e12 << " ps\n";
    EXPECT_NEAR(batch_value, second, std::max(0.01 * std::fabs(second), 0.2e-12)) << name;
  };
  ASSERT_EQ(row.tcp.size(), thresholds.size());
  std::vector<double> second_tcp;
  for (size_t k = 0; k < thresholds.size(); ++k) {
    second_tcp.push_back(value("y" + std::to_string(k)) - input);
    near("TCP " + zulu::format_number(thresholds[k], 3), row.tcp[k], second_tcp[k]);
  }
  double lower = second_tcp.at(index_of(thresholds, header.slew_lower_rise));
  double upper = second_tcp.at(index_of(thresholds, header.slew_upper_rise));
  near("slew", zulu::table_slew(zulu::stage_conditions(bench.corner, zulu::Edge::rise), row.tcp),
       (upper - lower) / header.slew_derate);

  // the dip below VGND and the climb back through 0 V
  ASSERT_TRUE(row.overshoot_time && row.overshoot_peak);
  std::cout << "dip: batch " << *row.overshoot_peak << " V, second " << -value("dip") << " V\n";
  near("overshoot time", *row.overshoot_time, value("back") - input);
  EXPECT_NEAR(*row.overshoot_peak, -value("dip"), 0.02 * -value("dip") + 1e-3);

  // the stack node's bump over the batch run's window
  ASSERT_TRUE(row.bump.has_value());
  double start = value("node_start");
  double bump = std::max(value("node_high") - start, start - value("node_low"));
  std::cout << "stack node a_27_297#: " << start << " V before the edge, bump batch " << *row.bump << " V, second "
            << bump << " V\n";
  EXPECT_NEAR(*row.bump, bump, 0.02 * bump + 1e-3);
}
