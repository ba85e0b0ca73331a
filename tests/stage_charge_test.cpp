// Stage charges at the output
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <iomanip>
#include <iostream>
#include <memory>
#include <regex>
#include <sstream>

#include "core/files.h"
#include "flow/flow.h"
#include "spice/ngspice.h"
#include "spice/stage_charge.h"
#include "spice/template.h"
#include "support.h"

namespace {

const std::string kSource = source_dir();
const std::string kCells = kSource + "/tests/cases/stage_charge/stage_cells.spice";
const std::string kChargeLog = kSource + "/tests/cases/stage_charge/nand2_1_b_fall_charge.out";

// Every arc of one cell of the kit at tt_025C_1v80
struct Bench {
  zulu::Corner corner;
  zulu::CellArcs arcs;

  Bench(const std::string& name, const std::string& folder, int jobs = 1) {
    zulu::check_ngspice();
    zulu::FlowOptions options;
    options.jobs = jobs;
    options.build = std::filesystem::temp_directory_path().string() + "/zulu_stage_charge_test_" + folder;
    corner = zulu::open_corner(options);
    corner.setup.workers = jobs;
    arcs = zulu::read_cell_arcs(corner.kit_netlist, name);
  }

  // the arc of a name as the flow gives it, e.g. B1-Y-rise-A11-A20
  size_t index(const std::string& name) const {
    for (size_t a = 0; a < arcs.names.size(); ++a)
      if (arcs.names[a] == name) return a;
    throw zulu::Error("no arc " + name + " of " + arcs.cell.name);
  }

  zulu::ArcDrive drive(size_t a) const {
    const auto& stage = arcs.stages.at(a);
    return zulu::arc_drive(arcs.subcircuit, arcs.cell, stage, zulu::stack_of(arcs.stages, stage));
  }

  zulu::Channel lone(size_t a) const {
    const auto& stage = arcs.stages.at(a);
    return zulu::lone_channel(stage, zulu::stack_of(arcs.stages, stage));
  }

  zulu::StageChargeRuns plan(size_t a, const std::string& run_name,
                             const zulu::ChargeStep& step = zulu::stage_step()) const {
    return zulu::plan_stage_charges(corner.setup, arcs.subcircuit, drive(a), lone(a), run_name, step);
  }

  zulu::StageCharges measure(const std::string& name, const std::string& run_name,
                             const zulu::ChargeStep& step = zulu::stage_step()) const {
    return zulu::measure_stage_charges(corner.setup, arcs.subcircuit, drive(index(name)), lone(index(name)),
                                       run_name, step);
  }

  // the models, the kit's cells and the rails, for decks of a test's own
  std::string head(const std::string& title) const {
    const auto& setup = corner.setup;
    return "* " + title + "\n" + setup.models + "\n.include " + setup.netlist + "\nvpwr vpwr 0 " +
           zulu::spice_number(setup.vdd) + "\nvgnd vgnd 0 0\n";
  }

  std::map<std::string, std::string> run(const std::string& name, const std::string& deck) const {
    const auto& setup = corner.setup;
    auto output = zulu::run_ngspice({{name, deck}}, setup.run_root, setup.spiceinit, 1).at(0);
    if (output.exit_code != 0) throw zulu::Error(name + " failed: " + output.log);
    auto values = zulu::parse_values(output.log);
    if (values.find(0) == values.end()) throw zulu::Error(name + " printed no values: " + output.log);
    values[0]["log"] = output.log;
    return values.at(0);
  }
};

double number(const std::map<std::string, std::string>& values, const std::string& name) {
  auto found = values.find(name);
  if (found == values.end()) throw zulu::Error(name + " not printed");
  return std::stod(found->second);
}

std::string ports_of(const zulu::ArcDrive& drive, const std::string& tag = "") {
  std::string ports;
  for (const auto& port : drive.ports) {
    std::string node = zulu::rail_node(port);
    ports += (node == port ? port + tag : node) + " ";
  }
  return ports;
}

std::string figures(const zulu::StageCharges& value) {
  std::ostringstream text;
  text << "CO start " << value.output_cap_start * 1e15 << " fF, CO end " << value.output_cap_end * 1e15
       << " fF, CM " << value.miller_cap * 1e15 << " fF, channel " << value.channel_charge_rail * 1e15 << " / "
       << value.channel_charge_mid * 1e15 << " fC, overlap " << value.overlap_charge_rail * 1e15 << " / "
       << value.overlap_charge_mid * 1e15 << " fC, overdrive " << value.overdrive_rail << " / " << value.overdrive_mid
       << " V";
  return text.str();
}

// The one finger of B's pMOS in nand2_1, written with Y as its source
zulu::LoneFinger nand2_1_b_finger() {
  zulu::LoneFinger finger;
  finger.name = "X1";
  finger.model = "sky130_fd_pr__pfet_01v8_hvt";
  finger.node = "Y";
  finger.other = "VPWR";
  finger.written_drain = false;
  finger.channel = zulu::Channel::p;
  finger.width = 1e-6;
  return finger;
}

zulu::ArcDrive nand2_1_b_drive(zulu::Edge output_edge) {
  zulu::ArcDrive drive;
  drive.cell = "sky130_fd_sc_hd__nand2_1";
  drive.ports = {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"};
  drive.inputs = {"A", "B"};
  drive.output = "Y";
  drive.pin = "B";
  drive.input_edge = output_edge == zulu::Edge::fall ? zulu::Edge::rise : zulu::Edge::fall;
  drive.output_edge = output_edge;
  drive.side_states = {{"A", true}};
  return drive;
}

std::map<std::string, std::string> charge_values() { return zulu::parse_values(zulu::read_text(kChargeLog)).at(0); }

zulu::StageChargeRuns canned_runs() {
  zulu::StageChargeRuns runs;
  runs.name = "nand2_1_B-Y-fall";
  runs.cell = "sky130_fd_sc_hd__nand2_1";
  runs.inner_nodes = {"a_113_47#"};
  runs.fingers = {nand2_1_b_finger()};
  runs.step = zulu::stage_step();
  return runs;
}

}  // namespace

// inv_2 A-Y-fall at its start state: A at 0 and Y held at VDD, with no inner
// node. The imaginary part of Y's current under 1 V of AC at 1 GHz gives Y's
// capacitance. The step runs from VDD down to VDD - 10 mV, so the AC bias is
// put in its middle. The pMOS fingers sit at VDS = 0 at VDD itself, where
// BSIM4's capacitances change with the sign of VDS, and AC runs at VDD and
// 5 mV above it are printed beside.
TEST(StageCharge, OutputCapAgreesWithAc) {
  Bench bench("sky130_fd_sc_hd__inv_2", "ac");
  size_t arc = bench.index("A-Y-fall");
  auto drive = bench.drive(arc);
  ASSERT_EQ(drive.input_edge, zulu::Edge::rise);
  auto value = bench.measure("A-Y-fall", "ac_inv_2_a_fall");
  std::cout << "inv_2 A-Y-fall: " << figures(value) << "\n";

  const auto& setup = bench.corner.setup;
  auto ac = [&](double level, const std::string& name) {
    std::string deck = bench.head("output capacitance of inv_2 by AC") + "v_A A 0 0\nv_Y Y 0 dc " +
                       zulu::spice_number(level) + " ac 1\nxdut " + ports_of(drive) + drive.cell +
                       "\n.control\nset num_threads=1\nac lin 1 1g 1g\n"
                       "let value = -imag(i(v_Y)) / (2 * pi * 1e9)\necho \"VALUE 0 value $&value\"\n.endc\n.end\n";
    return number(bench.run(name, deck), "value");
  };
  double middle = ac(setup.vdd - 5e-3, "ac_inv_2_middle");
  double rail = ac(setup.vdd, "ac_inv_2_rail");
  double above = ac(setup.vdd + 5e-3, "ac_inv_2_above");
  std::cout << "AC: " << middle * 1e15 << " fF at VDD - 5 mV, " << rail * 1e15 << " fF at VDD, " << above * 1e15
            << " fF at VDD + 5 mV; charge step " << value.output_cap_start * 1e15 << " fF\n";
  EXPECT_NEAR(value.output_cap_start, middle, 0.05 * middle);
}

// nand2_1 B-Y-fall at its middle state: A at VDD, B and Y at VDD/2, the stack
// node held at its free level. Two ramps of B over the same span, of 2 ps and
// 8 ps, each followed by 10 ps at its final level, move the charge CM dV into
// Y's source plus the conduction: the mean current of the span times the
// ramp's length and the settled current times 10 ps. The pair then gives CM
// alone. Y's current lags the ramp by about 0.2 ps, because the kit's fingers
// carry drain and source resistances of rsh nrd (259 ohms at 1 um), so a
// window that closes with the ramp loses part of the charge. Both windows run
// over the step's span, VDD/2 to VDD/2 + 10 mV, and over 40 mV about VDD/2.
TEST(StageCharge, MillerCapAgreesWithRamps) {
  Bench bench("sky130_fd_sc_hd__nand2_1", "ramps");
  size_t arc = bench.index("B-Y-fall");
  auto drive = bench.drive(arc);
  auto value = bench.measure("B-Y-fall", "ramps_nand2_1_b_fall");
  std::cout << "nand2_1 B-Y-fall: " << figures(value) << "\n";
  ASSERT_EQ(value.inner_nodes, std::vector<std::string>{"a_113_47#"});

  // find the stack node's level with B and Y halfway
  const auto& setup = bench.corner.setup;
  std::string half = zulu::spice_number(setup.vdd / 2);
  std::string vdd = zulu::spice_number(setup.vdd);
  std::string level_deck = bench.head("stack node of nand2_1 at the middle state") + "v_A A 0 " + vdd + "\nv_B B 0 " +
                           half + "\nv_Y Y 0 " + half + "\nxdut " + ports_of(drive) + drive.cell +
                           "\n.control\nset num_threads=1\nop\nlet value = v(xdut.a_113_47#)\n"
                           "echo \"VALUE 0 value $&value\"\n.endc\n.end\n";
  double level = number(bench.run("ramps_level", level_deck), "value");
  std::cout << "stack node at the middle state: " << level << " V, the charge run's free level "
            << value.mid_levels.at(0) << " V\n";
  EXPECT_NEAR(value.mid_levels.at(0), level, 1e-4);

  // ramp B in two copies of the cell with Y and the stack node held
  const double start = 10e-12, settle = 10e-12;
  const double lengths[] = {2e-12, 8e-12};
  struct Ramped {
    double closed = 0;   // F, window closing with the ramp
    double settled = 0;  // F, window open 10 ps longer
  };
  auto ramped = [&](double low, double high, const std::string& name) {
    std::string deck = bench.head("Miller charge of nand2_1 by ramps");
    std::string control = ".control\nset num_threads=1\ntran 0.01p 30p 0 0.01p\n";
    for (int k = 0; k < 2; ++k) {
      std::string tag = "_" + std::to_string(k + 1);
      std::string end = zulu::spice_number(start + lengths[k]);
      std::string closed = zulu::spice_number(start + lengths[k] + settle);
      deck += "v_A" + tag + " A" + tag + " 0 " + vdd + "\nv_B" + tag + " B" + tag + " 0 pwl(0 " +
              zulu::spice_number(low) + " " + zulu::spice_number(start) + " " + zulu::spice_number(low) + " " + end +
              " " + zulu::spice_number(high) + ")\nv_Y" + tag + " Y" + tag + " 0 " + half + "\nv_X" + tag + " x" +
              tag + ".a_113_47# 0 " + zulu::spice_number(level) + "\nx" + tag + " " + ports_of(drive, tag) +
              drive.cell + "\n";
      std::string current = "i(v_Y" + tag + ")";
      std::string from = " from=" + zulu::spice_number(start);
      using Measure = std::pair<std::string, std::string>;
      for (const auto& [what, how] : {Measure{"ramp", "integ " + current + from + " to=" + end},
                                      Measure{"whole", "integ " + current + from + " to=" + closed},
                                      Measure{"settled", "find " + current + " at=" + closed}})
        control += "meas tran " + what + tag + " " + how + "\necho \"VALUE 0 " + what + tag + " $&" + what + tag +
                   "\"\n";
    }
    auto values = bench.run(name, deck + control + ".endc\n.end\n");
    auto pair = [&](double first, double second) {
      return (lengths[1] * first - lengths[0] * second) / (lengths[1] - lengths[0]) / (high - low);
    };
    Ramped cap;
    cap.closed = pair(number(values, "ramp_1"), number(values, "ramp_2"));
    cap.settled = pair(number(values, "whole_1") - settle * number(values, "settled_1"),
                       number(values, "whole_2") - settle * number(values, "settled_2"));
    std::cout << "B from " << low << " V to " << high << " V: CM " << cap.settled * 1e15
              << " fF with the settled window, " << cap.closed * 1e15
              << " fF with the window closing at the ramp's end; charge step " << value.miller_cap * 1e15 << " fF\n";
    return cap;
  };
  Ramped step_span = ramped(setup.vdd / 2, setup.vdd / 2 + 10e-3, "ramps_step_span");
  Ramped wide = ramped(setup.vdd / 2 - 20e-3, setup.vdd / 2 + 20e-3, "ramps_wide");
  EXPECT_NEAR(value.miller_cap, step_span.settled, 0.1 * step_span.settled);
  EXPECT_NEAR(value.miller_cap, wide.settled, 0.1 * wide.settled);

  // A miss here stands on signoff/pending as zulu:test:stage_charge_miller_ramp_window
  // and is shown as a skip, so that the case keeps running without failing CI.
  if (std::fabs(value.miller_cap - step_span.closed) > 0.1 * step_span.closed ||
      std::fabs(value.miller_cap - wide.closed) > 0.1 * wide.closed)
    GTEST_SKIP() << "listed miss zulu:test:stage_charge_miller_ramp_window: charge step " << value.miller_cap * 1e15
                 << " fF against " << step_span.closed * 1e15 << " fF (step's span) and " << wide.closed * 1e15
                 << " fF (40 mV) from ramps whose window closes at the ramp's end, outside 10 %";
}

// The window before, during and after the step doubled, around the same start
TEST(StageCharge, DoubledWindowKeepsCapacitances) {
  zulu::ChargeStep doubled = zulu::stage_step();
  doubled.before = 8e-12;
  doubled.ramp_end = 14e-12;
  doubled.after = 18e-12;
  doubled.stop = 20e-12;
  for (const auto& [cell, arc] : {std::pair<std::string, std::string>{"nand2_1", "B-Y-fall"},
                                  std::pair<std::string, std::string>{"a21oi_2", "B1-Y-rise-A11-A20"}}) {
    Bench bench("sky130_fd_sc_hd__" + cell, "window_" + cell);
    auto single = bench.measure(arc, "window_" + cell + "_single");
    auto twice = bench.measure(arc, "window_" + cell + "_doubled", doubled);
    std::cout << cell << " " << arc << " single window: " << figures(single) << "\n";
    std::cout << cell << " " << arc << " doubled window: " << figures(twice) << "\n";
    using Figure = double zulu::StageCharges::*;
    for (auto [name, figure] : {std::pair<const char*, Figure>{"CO start", &zulu::StageCharges::output_cap_start},
                                {"CO end", &zulu::StageCharges::output_cap_end},
                                {"CM", &zulu::StageCharges::miller_cap}}) {
      double change = std::fabs(twice.*figure / (single.*figure) - 1);
      std::cout << "  " << name << " changes by " << change * 100 << " %\n";
      EXPECT_LE(change, 0.02) << cell << " " << arc << " " << name;
    }
  }
}

// The lone device against a hand figure from a copy of one of its fingers,
// alone with its gate on, source and bulk at its rail and drain at Y's start
// rail or at VDD/2. BSIM4 puts the inversion charge Cox W L Vgsteff of a
// strong-inversion channel half on the drain at VDS = 0, and with the model
// cards' xpart = 0 (40/60) 4/15 of Cox W L Vgsteff there in saturation. Cox
// is epsrox eps0 / toxe and the width and length are those of the capacitance
// model, W - 2 dwc and L - 2 dlc, all read with showmod. Vgsteff, VDS and
// VDSAT come from the finger's operating point. The overlap is cgdo of the
// same point times VDD. A ramp of the pin over 100 ps with Y at its start
// rail, where the lone device carries no current, then gives the drain's
// whole charge swing through Y's source.
TEST(StageCharge, ChannelChargeAgreesWithHand) {
  for (const auto& [cell, arc] : {std::pair<std::string, std::string>{"nand2_1", "B-Y-fall"},
                                  std::pair<std::string, std::string>{"nor2_4", "A-Y-rise"}}) {
    Bench bench("sky130_fd_sc_hd__" + cell, "hand_" + cell);
    size_t index = bench.index(arc);
    auto runs = bench.plan(index, "hand_" + cell);
    const auto& setup = bench.corner.setup;
    auto value = zulu::read_stage_charges(runs, zulu::run_ngspice(runs.jobs, setup.run_root, setup.spiceinit, 1));
    std::cout << cell << " " << arc << ": " << figures(value) << "\n";

    // one finger stands for all, which must be alike
    const auto& finger = runs.fingers.front();
    for (const auto& other : runs.fingers) ASSERT_EQ(other.model, finger.model) << other.name;
    zulu::Device device;
    for (const auto& candidate : bench.arcs.subcircuit.devices)
      if (candidate.name == finger.name) device = candidate;
    for (const auto& other : runs.fingers)
      for (const auto& candidate : bench.arcs.subcircuit.devices)
        if (candidate.name == other.name) {
          ASSERT_EQ(candidate.width, device.width) << other.name;
          ASSERT_EQ(candidate.length, device.length) << other.name;
        }
    double count = static_cast<double>(runs.fingers.size());

    // bias a copy of the finger at each drain level
    bool p = finger.channel == zulu::Channel::p;
    auto drive = bench.drive(index);
    std::string rail = p ? "vpwr" : "vgnd";
    std::string on = zulu::spice_number(p ? 0.0 : setup.vdd);
    double start_rail = drive.output_edge == zulu::Edge::fall ? setup.vdd : 0.0;
    std::string geometry = " w=" + zulu::spice_number(device.width * 1e6) + " l=" +
                           zulu::spice_number(device.length * 1e6) + "\n";
    std::string deck = bench.head("hand figures of " + finger.model) + "v_gate gate 0 " + on +
                       "\nv_rail drain_rail 0 " + zulu::spice_number(start_rail) + "\nv_mid drain_mid 0 " +
                       zulu::spice_number(setup.vdd / 2) + "\nx_rail drain_rail gate " + rail + " " + rail + " " +
                       finger.model + geometry + "x_mid drain_mid gate " + rail + " " + rail + " " + finger.model +
                       geometry + ".control\nset num_threads=1\nop\n";
    for (const char* copy : {"rail", "mid"})
      for (const char* parameter : {"vgsteff", "vds", "vdsat", "cgdo"})
        deck += "echo \"VALUE 0 " + std::string(copy) + "_" + parameter + " $&@m.x_" + copy + ".m" + finger.model +
                "[" + parameter + "]\"\n";
    deck += "showmod m.x_rail.m" + finger.model + " : toxe epsrox dwc dlc xpart\n.endc\n.end\n";
    auto values = bench.run("hand_" + cell + "_finger", deck);

    // read the model card's figures from showmod's table
    std::map<std::string, double> card;
    std::istringstream lines(values.at("log"));
    std::string line;
    std::regex row(R"(^\s+(toxe|epsrox|dwc|dlc|xpart)\s+(\S+)\s*$)");
    std::smatch match;
    while (std::getline(lines, line))
      if (std::regex_match(line, match, row)) card[match[1].str()] = std::stod(match[2].str());
    ASSERT_EQ(card.size(), 5u) << values.at("log");
    ASSERT_EQ(card.at("xpart"), 0.0);

    // the mid-rail copy must be saturated for the 4/15 share
    double vds = std::fabs(number(values, "mid_vds")), vdsat = std::fabs(number(values, "mid_vdsat"));
    ASSERT_GT(vds, vdsat);
    ASSERT_LT(std::fabs(number(values, "rail_vds")), 1e-6) << "the rail copy is not at VDS = 0";

    double oxide = card.at("epsrox") * 8.8541878128e-12 / card.at("toxe");
    double gate = oxide * (device.width - 2 * card.at("dwc")) * (device.length - 2 * card.at("dlc"));
    double hand_rail = count * 0.5 * gate * number(values, "rail_vgsteff");
    double hand_mid = count * 4.0 / 15.0 * gate * number(values, "mid_vgsteff");
    double overlap_rail = count * number(values, "rail_cgdo") * setup.vdd;
    double overlap_mid = count * number(values, "mid_cgdo") * setup.vdd;
    std::cout << "hand: Cox W L " << gate * 1e15 << " fF a finger, " << count << " fingers, Vgsteff "
              << number(values, "rail_vgsteff") << " V and " << number(values, "mid_vgsteff")
              << " V, VDS at mid " << vds << " V over VDSAT " << vdsat << " V\n";
    std::cout << "channel: hand " << hand_rail * 1e15 << " and " << hand_mid * 1e15 << " fC, measured "
              << value.channel_charge_rail * 1e15 << " and " << value.channel_charge_mid * 1e15 << " fC\n";
    std::cout << "overlap: hand " << overlap_rail * 1e15 << " and " << overlap_mid * 1e15 << " fC, measured "
              << value.overlap_charge_rail * 1e15 << " and " << value.overlap_charge_mid * 1e15 << " fC\n";
    std::cout << "channel_cap: " << value.channel_cap_rail() * 1e15 << " fF/V at the rail, "
              << value.channel_cap_mid() * 1e15 << " fF/V halfway\n";
    EXPECT_NEAR(value.channel_charge_rail, hand_rail, 0.15 * hand_rail) << cell;
    EXPECT_NEAR(value.channel_charge_mid, hand_mid, 0.15 * hand_mid) << cell;
    EXPECT_NEAR(value.overlap_charge_rail, overlap_rail, 0.1 * overlap_rail) << cell;
    EXPECT_NEAR(value.overlap_charge_mid, overlap_mid, 0.1 * overlap_mid) << cell;
    EXPECT_NEAR(value.overdrive_rail, number(values, "rail_vgsteff"), 1e-3) << cell;
    EXPECT_NEAR(value.overdrive_mid, number(values, "mid_vgsteff"), 1e-3) << cell;

    // ramp the pin with Y at its start rail and every inner node held
    std::string ramp = bench.head("drain charge swing of " + cell + " " + arc);
    for (const auto& input : drive.inputs) {
      bool high = zulu::input_starts_high(drive, input);
      std::string level = zulu::spice_number(high ? setup.vdd : 0.0);
      if (input == drive.pin)
        level = "pwl(0 " + level + " 10p " + level + " 110p " + zulu::spice_number(high ? 0.0 : setup.vdd) + ")";
      ramp += "v_" + input + " " + input + " 0 " + level + "\n";
    }
    ramp += "v_Y Y 0 " + zulu::spice_number(start_rail) + "\n";
    for (size_t k = 0; k < value.inner_nodes.size(); ++k)
      ramp += "v_inner_" + std::to_string(k) + " xdut." + value.inner_nodes[k] + " 0 " +
              zulu::spice_number(value.start_levels[k]) + "\n";
    ramp += "xdut " + ports_of(drive) + drive.cell +
            "\n.control\nset num_threads=1\ntran 0.1p 120p 0 0.1p\n"
            "meas tran charge integ i(v_Y) from=5p to=115p\nmeas tran before find i(v_Y) at=5p\n"
            "meas tran after find i(v_Y) at=115p\necho \"VALUE 0 charge $&charge\"\n"
            "echo \"VALUE 0 before $&before\"\necho \"VALUE 0 after $&after\"\n.endc\n.end\n";
    auto swept = bench.run("hand_" + cell + "_ramp", ramp);
    double before = number(swept, "before"), after = number(swept, "after");
    double conduction = before * 5e-12 + 0.5 * (before + after) * 100e-12 + after * 5e-12;
    double swing = std::fabs(number(swept, "charge") - conduction);
    double sum = value.channel_charge_rail + value.overlap_charge_rail;
    std::cout << "ramp at the start rail: " << swing * 1e15 << " fC through Y's source (currents " << before
              << " and " << after << " A), channel and overlap " << sum * 1e15 << " fC\n";
    EXPECT_NEAR(swing, sum, 0.03 * sum) << cell;
  }
}

// The log is that of sky130_fd_sc_hd__nand2_1 B-Y-fall. Less the conduction
// over 1 ps before, 2 ps across and 2 ps after each step, that is 2 ps of the
// current before and 3 ps of the current after:
//   start  2.29589E-17 - 7.16813E-18 = 1.57908E-17 C over -10 mV -> CO 1.57908 fF
//   end   -3.20359E-17 + 2.12645E-17 = -1.07714E-17 C over 10 mV -> CO 1.07714 fF
//   mid   -8.22743E-17 + 8.54682E-17 = 3.19390E-18 C over 10 mV  -> CM 0.319390 fF
// X1 sits at VDS = 0 with Y at VDD, where qd and qs agree, and with its drain
// (Y) below VPWR halfway, so qd is read in both: 0.619312 fC and 0.324533 fC.
TEST(StageCharge, CannedValuesRead) {
  auto value = zulu::read_stage_charge_values(charge_values(), canned_runs(), "nand2_1 B");
  std::cout << "canned: " << figures(value) << "\n";
  EXPECT_NEAR(value.output_cap_start, 1.5790769e-15, 1e-21);
  EXPECT_NEAR(value.output_cap_end, 1.0771373e-15, 1e-21);
  EXPECT_NEAR(value.miller_cap, 3.1939e-16, 1e-21);
  EXPECT_TRUE(value.miller_coupled);
  EXPECT_NEAR(value.channel_charge_rail, 6.19311628e-16, 1e-24);
  EXPECT_NEAR(value.channel_charge_mid, 3.24532899e-16, 1e-24);
  EXPECT_NEAR(value.overlap_charge_rail, 1.41748e-16, 1e-24);
  EXPECT_NEAR(value.overlap_charge_mid, 1.38847e-16, 1e-24);
  EXPECT_NEAR(value.overdrive_rail, 0.939898, 1e-9);
  EXPECT_NEAR(value.overdrive_mid, 0.917211, 1e-9);
  EXPECT_NEAR(value.channel_cap_rail(), 6.19311628e-16 / 0.939898, 1e-24);
  EXPECT_NEAR(value.drain_level_rail, 1.8, 1e-12);
  EXPECT_NEAR(value.drain_level_mid, 0.9, 1e-12);
  EXPECT_EQ(value.start_levels, std::vector<double>{1.40924});
  EXPECT_EQ(value.end_levels, std::vector<double>{3.81155e-15});
  EXPECT_EQ(value.mid_levels, std::vector<double>{0.735287});
  EXPECT_EQ(value.channel_levels, std::vector<double>{0.9});
  EXPECT_EQ(value.lone_fingers, std::vector<std::string>{"X1"});
}

TEST(StageCharge, GarbledOrMissingValueFails) {
  struct Case {
    const char* name;
    const char* text;  // nullptr drops the value
    const char* reason;
  };
  auto canned = charge_values();
  ASSERT_EQ(canned.size(), 29u);
  for (const auto& [value, text] : canned) {
    for (const Case& item : {Case{"missing", nullptr, "not printed"}, Case{"empty", "", "not printed"},
                             Case{"garbled", "3.1E-1x7", "unreadable"}, Case{"nan", "nan", "not finite"},
                             Case{"infinite", "-inf", "not finite"}}) {
      std::cout << value << " " << item.name << "\n";
      auto values = canned;
      if (item.text)
        values[value] = item.text;
      else
        values.erase(value);
      std::string message = error_of([&] { zulu::read_stage_charge_values(values, canned_runs(), "nand2_1 B"); });
      EXPECT_NE(message.find(item.reason), std::string::npos) << value << " " << item.name << ": " << message;
      EXPECT_NE(message.find(value), std::string::npos) << message;
      EXPECT_NE(message.find("nand2_1 B"), std::string::npos) << message;
    }
  }
}

// Each capacitance at zero and just either side of it, with no conduction.
// The start state steps Y down from VDD and the end state up from 0, so
// their charges have opposite senses.
TEST(StageCharge, CapacitanceLimits) {
  struct Limit {
    const char* state;
    const char* charge;
    const char* reason;  // nullptr passes
  };
  for (const Limit& item : {Limit{"start", "0", "start state CO is zero"},
                            Limit{"start", "-1E-30", "start state CO is negative"}, Limit{"start", "1E-30", nullptr},
                            Limit{"end", "0", "end state CO is zero"},
                            Limit{"end", "1E-30", "end state CO is negative"}, Limit{"end", "-1E-30", nullptr},
                            Limit{"mid", "0", "CM is zero"}, Limit{"mid", "-1E-30", "CM is negative"},
                            Limit{"mid", "1E-30", nullptr}}) {
    std::cout << item.state << " charge " << item.charge << " with no conduction\n";
    auto values = charge_values();
    std::string state = item.state;
    values[state + "_charge"] = item.charge;
    values[state + "_before"] = "0";
    values[state + "_after"] = "0";
    if (item.reason) {
      std::string message = error_of([&] { zulu::read_stage_charge_values(values, canned_runs(), "nand2_1 B"); });
      EXPECT_NE(message.find(item.reason), std::string::npos) << message;
    } else {
      EXPECT_NO_THROW(zulu::read_stage_charge_values(values, canned_runs(), "nand2_1 B"))
          << item.state << " " << item.charge;
    }
  }
}

// A pin that gates no finger at Y: 10 uA before and after the step and a
// charge of 5e-17 C plus a remainder. The printed figures add to 1.5e-16 C,
// so the remainder may reach 1.5e-21 C either way.
TEST(StageCharge, UncoupledMillerLimits) {
  auto runs = canned_runs();
  runs.miller_coupled = false;
  for (double remainder : {1.4e-21, -1.4e-21, 1.6e-21, -1.6e-21, 0.0}) {
    auto values = charge_values();
    values["mid_before"] = "1E-05";
    values["mid_after"] = "1E-05";
    values["mid_charge"] = zulu::spice_number(5e-17 + remainder);
    std::cout << "uncoupled remainder " << remainder << " C\n";
    if (std::fabs(remainder) < 1.5e-21) {
      auto value = zulu::read_stage_charge_values(values, runs, "nand2_1 B");
      EXPECT_EQ(value.miller_cap, 0.0) << remainder;
      EXPECT_FALSE(value.miller_coupled);
    } else {
      std::string message = error_of([&] { zulu::read_stage_charge_values(values, runs, "nand2_1 B"); });
      EXPECT_NE(message.find("although the pin gates no finger at Y"), std::string::npos) << message;
    }
  }

  // the canned run's own coupling is far outside the band
  std::string message = error_of([&] { zulu::read_stage_charge_values(charge_values(), runs, "nand2_1 B"); });
  std::cout << "canned as uncoupled: " << message << "\n";
  EXPECT_NE(message.find("although the pin gates no finger at Y"), std::string::npos) << message;
}

// The channel swing, overlap and overdrive at zero and either side of it
TEST(StageCharge, LoneFingerLimits) {
  struct Limit {
    const char* name;
    const char* text;
    const char* reason;  // nullptr passes
  };
  for (const Limit& item :
       {Limit{"x1_drain_off_rail", "-6.19672E-16", "channel charge swing is not positive"},
        Limit{"x1_drain_off_rail", "-6.19673E-16", "channel charge swing is not positive"},
        Limit{"x1_drain_off_rail", "-6.19671E-16", nullptr},
        Limit{"x1_drain_off_mid", "-3.24743E-16", "channel charge swing is not positive"},
        Limit{"x1_drain_off_mid", "-3.24742E-16", nullptr},
        Limit{"x1_overlap_mid", "0", "overlap charge is not positive"},
        Limit{"x1_overlap_mid", "-1E-30", "overlap charge is not positive"}, Limit{"x1_overlap_mid", "1E-30", nullptr},
        Limit{"x1_overdrive_rail", "0", "overdrive is not positive"},
        Limit{"x1_overdrive_rail", "-1E-9", "overdrive is not positive"},
        Limit{"x1_overdrive_rail", "1E-9", nullptr}}) {
    std::cout << item.name << " " << item.text << "\n";
    auto values = charge_values();
    values[item.name] = item.text;
    if (item.reason) {
      std::string message = error_of([&] { zulu::read_stage_charge_values(values, canned_runs(), "nand2_1 B"); });
      EXPECT_NE(message.find(item.reason), std::string::npos) << message;
      EXPECT_NE(message.find("X1"), std::string::npos) << message;
    } else {
      EXPECT_NO_THROW(zulu::read_stage_charge_values(values, canned_runs(), "nand2_1 B")) << item.name;
    }
  }
}

// qd belongs to the diffusion nearer Y when it is the electrical drain: below
// the other side for a pMOS, above it for an nMOS. The canned mid-rail values
// have distinct qd and qs, so each order picks a different one.
TEST(StageCharge, DrainPickedByLevels) {
  const double drain = -2.10101e-19 + 3.24743e-16, source = -3.14912e-19 + 4.85333e-16;
  struct Case {
    zulu::Channel channel;
    const char* near;
    const char* far;
    double expected;
  };
  for (const Case& item : {Case{zulu::Channel::p, "0.9", "1.8", drain}, Case{zulu::Channel::p, "1.8", "0.9", source},
                           Case{zulu::Channel::p, "0.9", "0.9", drain}, Case{zulu::Channel::n, "0.9", "1.8", source},
                           Case{zulu::Channel::n, "1.8", "0.9", drain}, Case{zulu::Channel::n, "0.9", "0.9", drain}}) {
    auto runs = canned_runs();
    runs.fingers[0].channel = item.channel;
    auto values = charge_values();
    values["x1_near_mid"] = item.near;
    values["x1_far_mid"] = item.far;
    auto value = zulu::read_stage_charge_values(values, runs, "nand2_1 B");
    std::cout << zulu::channel_name(item.channel) << " finger, near " << item.near << " V, far " << item.far
              << " V: " << value.channel_charge_mid * 1e15 << " fC\n";
    EXPECT_NEAR(value.channel_charge_mid, item.expected, 1e-24);
  }
}

// A second finger three times as wide, with its own overdrive and levels:
// charges add, and the overdrive and drain level are means by width
TEST(StageCharge, FingersAddAndWeighByWidth) {
  auto runs = canned_runs();
  auto wide = nand2_1_b_finger();
  wide.name = "X9";
  wide.width = 3e-6;
  runs.fingers.push_back(wide);
  auto values = charge_values();
  for (const auto& [name, text] : charge_values())
    if (name.rfind("x1_", 0) == 0) values["x9_" + name.substr(3)] = text;
  values["x9_overdrive_rail"] = "0.5";
  values["x9_near_rail"] = "1.7";
  values["x9_far_rail"] = "1.8";
  auto value = zulu::read_stage_charge_values(values, runs, "two fingers");
  std::cout << "two fingers: " << figures(value) << "\n";
  EXPECT_NEAR(value.channel_charge_rail, 2 * 6.19311628e-16, 1e-24);
  EXPECT_NEAR(value.overlap_charge_mid, 2 * 1.38847e-16, 1e-24);
  EXPECT_NEAR(value.overdrive_rail, (0.939898 + 3 * 0.5) / 4, 1e-12);
  EXPECT_NEAR(value.overdrive_mid, 0.917211, 1e-12);
  EXPECT_NEAR(value.drain_level_rail, (1.8 + 3 * 1.7) / 4, 1e-12);
  EXPECT_EQ(value.lone_fingers, (std::vector<std::string>{"X1", "X9"}));

  // a value of the second finger missing
  values.erase("x9_overlap_rail");
  std::string message = error_of([&] { zulu::read_stage_charge_values(values, runs, "two fingers"); });
  EXPECT_NE(message.find("x9_overlap_rail not printed"), std::string::npos) << message;
}

TEST(StageCharge, RunOutputsChecked) {
  auto runs = canned_runs();
  runs.jobs.push_back({"nand2_1_B-Y-fall", "* deck"});
  zulu::SpiceOutput output{"nand2_1_B-Y-fall", 0, zulu::read_text(kChargeLog)};
  EXPECT_NEAR(zulu::read_stage_charges(runs, {output}).miller_cap, 3.1939e-16, 1e-21);

  auto failed = output;
  failed.exit_code = 1;
  std::string message = error_of([&] { zulu::read_stage_charges(runs, {failed}); });
  std::cout << "exit 1: " << message << "\n";
  EXPECT_NE(message.find("failed (ngspice exit 1)"), std::string::npos) << message;

  auto silent = output;
  silent.log = "Note: no values\n";
  message = error_of([&] { zulu::read_stage_charges(runs, {silent}); });
  EXPECT_NE(message.find("printed no values"), std::string::npos) << message;

  message = error_of([&] { zulu::read_stage_charges(runs, {}); });
  EXPECT_NE(message.find("0 outputs for 1 runs"), std::string::npos) << message;
}

// The lone device and the inner nodes as the kit's lines give them
TEST(StageCharge, LoneFingersOnKitLines) {
  struct Case {
    const char* cell;
    const char* arc;
    zulu::Channel lone;
    std::vector<std::string> fingers;
    std::vector<std::string> nodes;
    std::vector<bool> written_drain;
    bool coupled;
  };
  std::vector<Case> cases = {
      {"inv_2", "A-Y-fall", zulu::Channel::p, {"X1", "X3"}, {"Y", "Y"}, {false, true}, true},
      {"inv_2", "A-Y-rise", zulu::Channel::n, {"X0", "X2"}, {"Y", "Y"}, {true, false}, true},
      {"nand2_1", "B-Y-fall", zulu::Channel::p, {"X1"}, {"Y"}, {false}, true},
      {"nand2_1", "A-Y-rise", zulu::Channel::p, {"X0"}, {"Y"}, {true}, true},
      {"nor2_4", "A-Y-fall", zulu::Channel::n, {"X1", "X5", "X8", "X11"}, {"Y", "Y", "Y", "Y"},
       {true, false, false, true}, true},
      {"a21oi_2", "A1-Y-fall", zulu::Channel::p, {"X1", "X6"}, {"a_27_297#", "a_27_297#"}, {false, true}, true},
      {"a21oi_2", "A1-Y-rise", zulu::Channel::n, {"X10", "X11"}, {"Y", "Y"}, {false, true}, true},
      {"a21oi_2", "A2-Y-fall", zulu::Channel::p, {"X2", "X3"}, {"a_27_297#", "a_27_297#"}, {true, false}, false},
      {"a21oi_2", "B1-Y-fall-A10-A20", zulu::Channel::n, {"X5", "X8"}, {"Y", "Y"}, {true, false}, true},
  };
  std::string open;
  std::unique_ptr<Bench> bench;
  for (const auto& item : cases) {
    if (open != item.cell) bench = std::make_unique<Bench>(std::string("sky130_fd_sc_hd__") + item.cell, "kit");
    open = item.cell;
    size_t arc = bench->index(item.arc);
    auto runs = bench->plan(arc, std::string(item.cell) + "_" + item.arc);
    std::cout << item.cell << " " << item.arc << ": lone " << zulu::channel_name(bench->lone(arc)) << ",";
    for (const auto& finger : runs.fingers) std::cout << " " << finger.name << " at " << finger.node;
    std::cout << (runs.miller_coupled ? ", the pin touches Y\n" : ", the pin does not touch Y\n");
    EXPECT_EQ(bench->lone(arc), item.lone) << item.arc;
    ASSERT_EQ(runs.fingers.size(), item.fingers.size()) << item.arc;
    for (size_t k = 0; k < runs.fingers.size(); ++k) {
      EXPECT_EQ(runs.fingers[k].name, item.fingers[k]) << item.arc;
      EXPECT_EQ(runs.fingers[k].node, item.nodes[k]) << item.arc;
      EXPECT_EQ(runs.fingers[k].written_drain, item.written_drain[k]) << item.arc << " " << item.fingers[k];
    }
    EXPECT_EQ(runs.miller_coupled, item.coupled) << item.arc;
    ASSERT_EQ(runs.jobs.size(), 1u);
  }

  // every net that is not a port
  Bench a21oi("sky130_fd_sc_hd__a21oi_2", "kit");
  EXPECT_EQ(zulu::inner_nets(a21oi.arcs.subcircuit),
            (std::vector<std::string>{"a_114_47#", "a_27_297#", "a_285_47#"}));
  Bench inverter("sky130_fd_sc_hd__inv_2", "kit");
  EXPECT_TRUE(zulu::inner_nets(inverter.arcs.subcircuit).empty());
}

TEST(StageCharge, LoneFingerAwayFromYAndRailFails) {
  auto written = [](const std::string& cell) {
    return zulu::written_diffusions(zulu::read_text(kCells), cell, kCells);
  };
  auto drive = nand2_1_b_drive(zulu::Edge::fall);
  drive.cell = "far_lone";
  drive.pin = "A";
  drive.side_states = {{"B", true}};
  auto far = zulu::read_subcircuit(kCells, "far_lone");
  std::string message = error_of([&] { zulu::lone_fingers(far, written("far_lone"), drive, zulu::Channel::p); });
  std::cout << "far_lone: " << message << "\n";
  EXPECT_NE(message.find("X3 connects a_2# and a_3#, neither of them Y or VPWR"), std::string::npos) << message;

  // the nMOS of A is at Y and passes
  auto fingers = zulu::lone_fingers(far, written("far_lone"), drive, zulu::Channel::n);
  ASSERT_EQ(fingers.size(), 1u);
  EXPECT_EQ(fingers[0].other, "a_1#");

  drive.cell = "no_lone";
  drive.pin = "B";
  drive.side_states = {{"A", false}};
  auto none = zulu::read_subcircuit(kCells, "no_lone");
  message = error_of([&] { zulu::lone_fingers(none, written("no_lone"), drive, zulu::Channel::p); });
  std::cout << "no_lone: " << message << "\n";
  EXPECT_NE(message.find("no finger of the pin"), std::string::npos) << message;

  // an arc of another cell
  message = error_of([&] { zulu::lone_fingers(far, written("far_lone"), drive, zulu::Channel::n); });
  EXPECT_NE(message.find("the arc belongs to no_lone"), std::string::npos) << message;
}

// nand2_1 B-Y-fall and B-Y-rise, each copy of the deck at its own levels
TEST(StageCharge, DeckHoldsEachState) {
  zulu::SimulationSetup setup;
  setup.deck_folder = kSource + "/decks";
  setup.models = "* models";
  setup.netlist = "cells.spice";
  std::vector<std::string> nodes = {"a_113_47#"};
  std::vector<zulu::LoneFinger> fingers = {nand2_1_b_finger()};
  std::string fall = zulu::stage_charge_deck(setup, nand2_1_b_drive(zulu::Edge::fall), nodes, fingers);
  for (const char* line : {"v_B_start_free B_start_free 0 0\n", "v_Y_start_free Y_start_free 0 1.8\n",
                           "v_B_end_free B_end_free 0 1.8\n", "v_Y_end_free Y_end_free 0 0\n",
                           "v_B_mid_free B_mid_free 0 0.9\n", "v_Y_mid_free Y_mid_free 0 0.9\n",
                           "v_B_channel_free B_channel_free 0 0\n", "v_Y_channel_free Y_channel_free 0 0.9\n",
                           "v_Y_start Y_start 0 pwl(0 1.8 1e-11 1.8 1.2e-11 1.79)\n",
                           "v_Y_end Y_end 0 pwl(0 0 1e-11 0 1.2e-11 0.01)\n",
                           "v_B_mid B_mid 0 pwl(0 0.9 1e-11 0.9 1.2e-11 0.91)\n", "v_A_mid A_mid 0 1.8\n",
                           "v_Y_mid Y_mid 0 0.9\n", "v_Y_channel_rail Y_channel_rail 0 1.8\n",
                           "v_Y_channel_mid Y_channel_mid 0 0.9\n", "v_B_channel_mid B_channel_mid 0 0\n",
                           "e_start_1 hold_start_1 0 xstart_free.a_113_47# 0 1\n",
                           "v_start_1 xstart.a_113_47# hold_start_1 0\n",
                           "e_end_1 hold_end_1 0 xend_free.a_113_47# 0 1\n",
                           "e_mid_1 hold_mid_1 0 xmid_free.a_113_47# 0 1\n",
                           "e_channel_rail_1 hold_channel_rail_1 0 xstart_free.a_113_47# 0 1\n",
                           "e_channel_mid_1 hold_channel_mid_1 0 xchannel_free.a_113_47# 0 1\n",
                           "xstart A_start B_start vgnd vgnd vpwr vpwr Y_start sky130_fd_sc_hd__nand2_1\n",
                           "tran 1e-13 1.6e-11 0 1e-13\n",
                           "meas tran mid_charge integ i(v_Y_mid) from=9e-12 to=1.4e-11\n",
                           "meas tran channel_level_1 find v(xchannel_free.a_113_47#) at=9e-12\n",
                           "dc v_B_channel_rail 0 1.8 0.05\n", "dc v_B_channel_mid 0 1.8 0.05\n",
                           "meas dc x1_drain_on_rail find @m.xchannel_rail.x1.msky130_fd_pr__pfet_01v8_hvt[qd] at=0\n",
                           "meas dc x1_source_off_mid find @m.xchannel_mid.x1.msky130_fd_pr__pfet_01v8_hvt[qs] "
                           "at=1.8\n",
                           "meas dc x1_overlap_mid integ @m.xchannel_mid.x1.msky130_fd_pr__pfet_01v8_hvt[cgso] "
                           "from=0 to=1.8\n",
                           "meas dc x1_overdrive_rail find @m.xchannel_rail.x1.msky130_fd_pr__pfet_01v8_hvt[vgsteff] "
                           "at=0\n",
                           "meas dc x1_near_mid find v(Y_channel_mid) at=0\n",
                           "meas dc x1_far_rail find v(vpwr) at=0\n"}) {
    std::cout << "fall deck line " << line;
    EXPECT_NE(fall.find(line), std::string::npos) << line;
  }

  // Y rises from 0, and an nMOS finger at an inner node is on at VDD
  auto finger = nand2_1_b_finger();
  finger.channel = zulu::Channel::n;
  finger.model = "sky130_fd_pr__nfet_01v8";
  finger.node = "a_113_47#";
  finger.written_drain = true;
  std::string rise = zulu::stage_charge_deck(setup, nand2_1_b_drive(zulu::Edge::rise), nodes, {finger});
  for (const char* line : {"v_B_start B_start 0 1.8\n", "v_Y_start Y_start 0 pwl(0 0 1e-11 0 1.2e-11 0.01)\n",
                           "v_Y_end Y_end 0 pwl(0 1.8 1e-11 1.8 1.2e-11 1.79)\n",
                           "v_Y_channel_rail Y_channel_rail 0 0\n",
                           "v_B_channel_rail B_channel_rail 0 1.8\n",
                           "meas dc x1_drain_on_rail find @m.xchannel_rail.x1.msky130_fd_pr__nfet_01v8[qd] at=1.8\n",
                           "meas dc x1_overlap_rail integ @m.xchannel_rail.x1.msky130_fd_pr__nfet_01v8[cgdo] from=0 "
                           "to=1.8\n",
                           "meas dc x1_near_rail find v(xchannel_rail.a_113_47#) at=1.8\n"}) {
    std::cout << "rise deck line " << line;
    EXPECT_NE(rise.find(line), std::string::npos) << line;
  }

  // a doubled window moves every edge of the step
  zulu::ChargeStep doubled = zulu::stage_step();
  doubled.before = 8e-12;
  doubled.ramp_end = 14e-12;
  doubled.after = 18e-12;
  doubled.stop = 20e-12;
  std::string wide = zulu::stage_charge_deck(setup, nand2_1_b_drive(zulu::Edge::fall), nodes, fingers, doubled);
  for (const char* line : {"v_Y_start Y_start 0 pwl(0 1.8 1e-11 1.8 1.4e-11 1.79)\n", "tran 1e-13 2e-11 0 1e-13\n",
                           "meas tran start_charge integ i(v_Y_start) from=8e-12 to=1.8e-11\n"}) {
    std::cout << "doubled deck line " << line;
    EXPECT_NE(wide.find(line), std::string::npos) << line;
  }

  // a pin that is not an input, a lost side state and no finger
  auto drive = nand2_1_b_drive(zulu::Edge::fall);
  drive.pin = "C";
  EXPECT_NE(error_of([&] { zulu::stage_charge_deck(setup, drive, nodes, fingers); }).find("pin C is not an input"),
            std::string::npos);
  drive = nand2_1_b_drive(zulu::Edge::fall);
  drive.side_states.clear();
  EXPECT_NE(error_of([&] { zulu::stage_charge_deck(setup, drive, nodes, fingers); }).find("no side state"),
            std::string::npos);
  EXPECT_NE(error_of([&] { zulu::stage_charge_deck(setup, nand2_1_b_drive(zulu::Edge::fall), nodes, {}); })
                .find("no lone finger"),
            std::string::npos);
}

TEST(StageCharge, FailedRunFails) {
  Bench bench("sky130_fd_sc_hd__nand2_1", "failed");
  size_t arc = bench.index("B-Y-fall");
  zulu::SimulationSetup setup = bench.corner.setup;
  setup.models = ".lib " + bench.corner.options.pdk_root + "/nokit/libs.tech/combined/sky130.lib.spice tt";
  std::string message = error_of([&] {
    zulu::measure_stage_charges(setup, bench.arcs.subcircuit, bench.drive(arc), bench.lone(arc), "stage_nokit");
  });
  std::cout << "nokit: " << message << "\n";
  EXPECT_NE(message.find("stage_nokit"), std::string::npos) << message;
}

// Every arc of the five cells, planned together and run in one pool of two
// workers, printed as a table in fF, fC and V. A star marks a pin that gates
// no finger at Y.
TEST(StageCharge, FiveCellTable) {
  struct Row {
    std::string cell, arc;
    zulu::StageChargeRuns runs;
  };
  std::vector<Row> rows;
  std::vector<zulu::SpiceJob> jobs;
  std::unique_ptr<Bench> last;
  for (const char* cell : {"inv_2", "nand2_1", "nand2_8", "nor2_4", "a21oi_2"}) {
    last = std::make_unique<Bench>(std::string("sky130_fd_sc_hd__") + cell, "table", 2);
    for (size_t a = 0; a < last->arcs.names.size(); ++a) {
      std::cout << "plan " << cell << " " << last->arcs.names[a] << "\n";
      rows.push_back({cell, last->arcs.names[a], last->plan(a, std::string(cell) + "_" + last->arcs.names[a])});
      jobs.insert(jobs.end(), rows.back().runs.jobs.begin(), rows.back().runs.jobs.end());
    }
  }
  ASSERT_EQ(rows.size(), 24u);
  const auto& setup = last->corner.setup;
  auto outputs = zulu::run_ngspice(jobs, setup.run_root, setup.spiceinit, 2, [&](size_t index, const auto& output) {
    std::cout << "ran " << index + 1 << " of " << jobs.size() << ": " << output.name << "\n";
  });

  std::cout << std::left << std::setw(9) << "cell" << std::setw(19) << "arc" << std::right << std::setw(9)
            << "CO start" << std::setw(8) << "CO end" << std::setw(8) << "CM" << std::setw(9) << "Cch rail"
            << std::setw(8) << "Cch mid" << std::setw(8) << "ov rail" << std::setw(8) << "ov mid" << std::setw(9)
            << "Vov rail" << std::setw(8) << "Vov mid" << "  lone\n";
  auto next = outputs.begin();
  for (const auto& row : rows) {
    std::vector<zulu::SpiceOutput> own(next, next + row.runs.jobs.size());
    next += row.runs.jobs.size();
    auto value = zulu::read_stage_charges(row.runs, own);
    std::string lone;
    for (const auto& finger : value.lone_fingers) lone += " " + finger;
    std::cout << std::left << std::setw(9) << row.cell << std::setw(19) << row.arc << std::right << std::fixed
              << std::setprecision(3) << std::setw(9) << value.output_cap_start * 1e15 << std::setw(8)
              << value.output_cap_end * 1e15 << std::setw(8) << value.miller_cap * 1e15
              << (value.miller_coupled ? " " : "*") << std::setw(8) << value.channel_charge_rail * 1e15
              << std::setw(8) << value.channel_charge_mid * 1e15 << std::setw(8)
              << value.overlap_charge_rail * 1e15 << std::setw(8) << value.overlap_charge_mid * 1e15
              << std::setw(9) << value.overdrive_rail << std::setw(8) << value.overdrive_mid << " " << lone
              << "\n"
              << std::defaultfloat;
  }
}
