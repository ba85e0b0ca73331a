// Cell stages in the solver
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <iostream>

#include "flow/flow.h"
#include "solver/device_table.h"
#include "solver/stage.h"
#include "spice/ngspice.h"
#include "support.h"

using zulu::solver::Element;
using zulu::solver::TerminalState;

namespace {

// A device that conducts nothing and stores no charge
class Inert : public Element {
 public:
  size_t terminal_count() const override { return 4; }
  void evaluate(const double*, TerminalState& state) const override { state = TerminalState{}; }
};

struct Cell {
  zulu::Corner corner;
  zulu::Subcircuit subcircuit;
  zulu::CellNetlist cell;
  zulu::ArcDrive drive;

  Cell(const std::string& name, const std::string& pin, zulu::Edge output_edge) {
    zulu::FlowOptions options;
    options.project_root = source_dir();
    options.build = std::filesystem::temp_directory_path().string() + "/zulu_stage_test";
    corner = zulu::open_corner(options);
    subcircuit = zulu::read_subcircuit(corner.kit_netlist, name);
    cell = zulu::make_cell(subcircuit);
    auto stages = zulu::timing_arcs(cell);
    for (const auto& stage : stages)
      if (stage.pin == pin && stage.output_edge == output_edge)
        drive = zulu::arc_drive(subcircuit, cell, stage, zulu::stack_of(stages, stage));
    if (drive.cell.empty()) throw zulu::Error(name + " has no such arc");
  }
};

zulu::solver::DeviceMaker inert() {
  return [](const zulu::Device&) { return std::make_shared<Inert>(); };
}

// Device tables of the kit, shared with the device table tests
zulu::solver::DeviceTables kit_tables(const Cell& cell) {
  const auto& setup = cell.corner.setup;
  zulu::solver::TableSetup tables_setup;
  tables_setup.models = setup.models;
  tables_setup.spiceinit = setup.spiceinit;
  tables_setup.deck_folder = setup.deck_folder;
  tables_setup.folder = (std::filesystem::temp_directory_path() / "zulu_device_table_test_tables").string();
  tables_setup.vdd = setup.vdd;
  tables_setup.temperature = cell.corner.header.temperature;
  return zulu::solver::load_device_tables(tables_setup, cell.cell.devices);
}

zulu::solver::DeviceMaker table_devices(const zulu::solver::DeviceTables& tables) {
  return [&tables](const zulu::Device& device) { return zulu::solver::make_device(tables, device); };
}

void expect_same_trace(const zulu::Trace& a, const zulu::Trace& b, const std::string& name) {
  EXPECT_EQ(a.time, b.time) << name;
  EXPECT_EQ(a.value, b.value) << name;
}

}  // namespace

// nand2_1 A-Y-fall: the rail, both inputs, the four devices, the stack node and a pi load
TEST(SolverStage, CircuitOfAnArcWithAPiLoad) {
  Cell nand("sky130_fd_sc_hd__nand2_1", "A", zulu::Edge::fall);
  zulu::StageLoad load{5e-15, 1e3, 10e-15};
  auto circuit = zulu::solver::stage_circuit(nand.subcircuit, nand.cell, nand.drive, nand.corner.setup, 30e-12, load,
                                             inert());
  EXPECT_EQ(circuit.sources().size(), 3u);
  EXPECT_EQ(circuit.elements().size(), 4u);
  EXPECT_EQ(circuit.resistors().size(), 1u);
  EXPECT_EQ(circuit.capacitors().size(), 2u);
  EXPECT_NO_THROW(circuit.node("a_113_47#"));
  EXPECT_NO_THROW(circuit.node(zulu::far_node));

  // A rises for a falling output, over transition * ramp_factor from settle
  const auto& pin = circuit.sources()[circuit.source("v_A")];
  const auto& setup = nand.corner.setup;
  ASSERT_EQ(pin.waveform.time.size(), 3u);
  EXPECT_DOUBLE_EQ(pin.waveform.time[1], setup.settle);
  EXPECT_DOUBLE_EQ(pin.waveform.time[2], setup.settle + 30e-12 * setup.ramp_factor);
  EXPECT_DOUBLE_EQ(pin.waveform.value[0], 0.0);
  EXPECT_DOUBLE_EQ(pin.waveform.value[2], setup.vdd);
  const auto& side = circuit.sources()[circuit.source("v_B")];
  EXPECT_DOUBLE_EQ(side.at(1e-9), setup.vdd);

  // the steps: fine over the ramp, coarser after
  auto settings = zulu::solver::stage_settings(setup, nand.drive, 30e-12, load, 0);
  EXPECT_DOUBLE_EQ(settings.fine_step, 30e-12 / 50);
  EXPECT_DOUBLE_EQ(settings.fine_from, setup.settle);
  EXPECT_DOUBLE_EQ(settings.fine_until, setup.settle + 30e-12 * setup.ramp_factor);
  EXPECT_DOUBLE_EQ(settings.max_step, settings.stop / 200);
  EXPECT_GT(zulu::solver::stage_settings(setup, nand.drive, 30e-12, load, 1).stop, settings.stop);
}

TEST(SolverStage, BadLoadsAndTransitionsFail) {
  Cell inv("sky130_fd_sc_hd__inv_2", "A", zulu::Edge::rise);
  const auto& setup = inv.corner.setup;
  auto make = [&](double transition, zulu::StageLoad load) {
    zulu::solver::stage_circuit(inv.subcircuit, inv.cell, inv.drive, setup, transition, load, inert());
  };
  EXPECT_NE(error_of([&] { make(0, {1e-15, 0, 0}); }), "");
  EXPECT_NE(error_of([&] { make(10e-12, {0, 0, 0}); }), "");
  EXPECT_NE(error_of([&] { make(10e-12, {-1e-15, 0, 0}); }), "");
  EXPECT_NE(error_of([&] { make(10e-12, {1e-15, 0, 1e-15}); }), "");
  EXPECT_NO_THROW(make(10e-12, {1e-15, 1e3, 1e-15}));
}

// A cell whose output never moves is not settled after every try
TEST(SolverStage, UnsettledOutputFails) {
  Cell inv("sky130_fd_sc_hd__inv_2", "A", zulu::Edge::rise);
  std::string message = error_of([&] {
    zulu::solver::run_stage(inv.subcircuit, inv.cell, inv.drive, inv.corner.setup, 10e-12, {1e-15, 0, 0}, inert());
  });
  EXPECT_NE(message.find("not settled after 4 tries"), std::string::npos) << message;
}

// At the first step of nand2_8 A-Y-rise's ramp, Newton used to halve the
// input's own update with the free nodes' and never met the source.
TEST(SolverStage, Nand8RampStartConverges) {
  zulu::check_ngspice();
  Cell nand("sky130_fd_sc_hd__nand2_8", "A", zulu::Edge::rise);
  const auto& setup = nand.corner.setup;
  auto tables = kit_tables(nand);
  auto maker = table_devices(tables);

  zulu::StageLoad load{1.75464e-15, 0, 0};
  double transition = 516.495e-12;
  auto circuit = zulu::solver::stage_circuit(nand.subcircuit, nand.cell, nand.drive, setup, transition, load, maker);
  auto settings = zulu::solver::stage_settings(setup, nand.drive, transition, load, 0);
  settings.max_step = settings.stop / 500;
  zulu::solver::TransientResult result;
  ASSERT_NO_THROW(result = zulu::solver::transient(circuit, settings, {{"A", "Y"}, {}}));
  auto output = result.node("Y");
  std::cout << "nand2_8 A-Y-rise at TR 516 ps: " << result.counts.steps << " steps, output ends at "
            << output.value.back() << " V\n";
  EXPECT_NEAR(output.value.back(), setup.vdd, 0.01 * setup.vdd);
}

// A tree of one branch, with the far capacitor as a sink's pin, is the pi load
TEST(SolverStage, TreeOfOneBranchIsThePiLoad) {
  Cell inv("sky130_fd_sc_hd__inv_1", "A", zulu::Edge::rise);
  const auto& setup = inv.corner.setup;
  double transition = 30e-12;
  zulu::StageLoad pi{2e-15, 500, 3e-15};
  zulu::solver::RcTree tree;
  tree.resistors = {{zulu::solver::tree_root, zulu::far_node, 500}};
  tree.capacitors = {{zulu::solver::tree_root, "0", 2e-15}};
  tree.sinks = {{zulu::far_node, 3e-15}};

  // the circuits
  std::cout << "comparing the circuits of the tree and the pi load\n";
  auto from_pi = zulu::solver::stage_circuit(inv.subcircuit, inv.cell, inv.drive, setup, transition, pi, inert());
  auto from_tree = zulu::solver::stage_circuit(inv.subcircuit, inv.cell, inv.drive, setup, transition, tree, inert());
  ASSERT_EQ(from_tree.node_count(), from_pi.node_count());
  for (size_t k = 0; k < from_pi.node_count(); ++k)
    EXPECT_EQ(from_tree.node_name(static_cast<int>(k)), from_pi.node_name(static_cast<int>(k)));
  ASSERT_EQ(from_tree.resistors().size(), from_pi.resistors().size());
  for (size_t k = 0; k < from_pi.resistors().size(); ++k) {
    EXPECT_EQ(from_tree.resistors()[k].a, from_pi.resistors()[k].a);
    EXPECT_EQ(from_tree.resistors()[k].b, from_pi.resistors()[k].b);
    EXPECT_EQ(from_tree.resistors()[k].conductance, from_pi.resistors()[k].conductance);
  }
  ASSERT_EQ(from_tree.capacitors().size(), from_pi.capacitors().size());
  for (size_t k = 0; k < from_pi.capacitors().size(); ++k) {
    EXPECT_EQ(from_tree.capacitors()[k].a, from_pi.capacitors()[k].a);
    EXPECT_EQ(from_tree.capacitors()[k].b, from_pi.capacitors()[k].b);
    EXPECT_EQ(from_tree.capacitors()[k].capacitance, from_pi.capacitors()[k].capacitance);
  }
  EXPECT_EQ(from_tree.sources().size(), from_pi.sources().size());
  EXPECT_EQ(from_tree.elements().size(), from_pi.elements().size());
  auto pi_settings = zulu::solver::stage_settings(setup, inv.drive, transition, pi, 1);
  auto tree_settings = zulu::solver::stage_settings(setup, inv.drive, transition, tree, 1);
  EXPECT_EQ(tree_settings.stop, pi_settings.stop);

  // the waveforms
  zulu::check_ngspice();
  auto tables = kit_tables(inv);
  std::cout << "running inv_1 A-Y-rise with the pi load and with the tree\n";
  auto pi_run = zulu::solver::run_stage(inv.subcircuit, inv.cell, inv.drive, setup, transition, pi, table_devices(tables));
  auto tree_run =
      zulu::solver::run_stage(inv.subcircuit, inv.cell, inv.drive, setup, transition, tree, table_devices(tables));
  ASSERT_TRUE(pi_run.waveforms.far);
  EXPECT_FALSE(tree_run.waveforms.far);
  ASSERT_EQ(tree_run.waveforms.sinks.size(), 1u);
  EXPECT_TRUE(pi_run.waveforms.sinks.empty());
  expect_same_trace(tree_run.waveforms.input, pi_run.waveforms.input, "input");
  expect_same_trace(tree_run.waveforms.output, pi_run.waveforms.output, "output");
  expect_same_trace(tree_run.waveforms.sinks[0], *pi_run.waveforms.far, "far end");
  EXPECT_EQ(tree_run.attempts, pi_run.attempts);
  EXPECT_EQ(tree_run.counts.steps, pi_run.counts.steps);
}

// Each sink crosses half VDD after the root, and the sink behind the larger RC last
TEST(SolverStage, TwoSinksCrossAfterTheRoot) {
  zulu::check_ngspice();
  Cell nand("sky130_fd_sc_hd__nand2_1", "A", zulu::Edge::fall);
  const auto& setup = nand.corner.setup;
  auto tables = kit_tables(nand);
  zulu::solver::RcTree tree;
  tree.resistors = {{zulu::solver::tree_root, "trunk", 200}, {"trunk", "short", 300}, {"trunk", "long", 2000}};
  tree.capacitors = {{"trunk", "0", 1e-15}, {"short", "long", 0.5e-15}, {"long", "VPWR", 0.5e-15}};
  tree.sinks = {{"short", 2e-15}, {"long", 4e-15}};

  std::cout << "running nand2_1 A-Y-fall with a tree of two sinks\n";
  auto run =
      zulu::solver::run_stage(nand.subcircuit, nand.cell, nand.drive, setup, 30e-12, tree, table_devices(tables));
  ASSERT_EQ(run.waveforms.sinks.size(), 2u);
  double half = 0.5 * setup.vdd;
  auto root = zulu::crossing(run.waveforms.output, half, zulu::Edge::fall);
  auto near = zulu::crossing(run.waveforms.sinks[0], half, zulu::Edge::fall);
  auto far = zulu::crossing(run.waveforms.sinks[1], half, zulu::Edge::fall);
  ASSERT_TRUE(root && near && far);
  std::cout << "half VDD at the root " << *root * 1e12 << " ps, short sink " << *near * 1e12 << " ps, long sink "
            << *far * 1e12 << " ps\n";
  EXPECT_GT(*near, *root);
  EXPECT_GT(*far, *near);
  for (const auto& sink : run.waveforms.sinks) EXPECT_NEAR(sink.value.back(), 0.0, 0.01 * setup.vdd);
}

// Two equal branches split the current evenly, so the coupling between their
// ends carries none and the tree is one pole, tau = (R0 + R / 2) * 2C
TEST(SolverStage, SymmetricTreeFollowsOnePole) {
  double r0 = 1000, r = 2000, c = 10e-15, coupling = 5e-15, vdd = 1.8;
  double tau = (r0 + r / 2) * 2 * c;
  double start = 10e-12, ramp = 20e-12;
  zulu::solver::RcTree tree;
  tree.resistors = {{zulu::solver::tree_root, "n", r0}, {"n", "a", r}, {"n", "b", r}};
  tree.capacitors = {{"a", "0", c}, {"b", "0", c}, {"a", "b", coupling}};
  tree.sinks = {{"a", 0}, {"b", 0}};
  zulu::solver::Circuit circuit;
  circuit.add_voltage_source("v_in", "in", "0", zulu::Trace{{0, start, start + ramp}, {0, 0, vdd}});
  zulu::solver::add_tree(circuit, tree, "in");

  zulu::solver::TransientSettings settings;
  settings.stop = 10 * tau;
  settings.max_step = tau / 100;
  std::cout << "running a symmetric tree with tau " << tau * 1e12 << " ps\n";
  auto result = zulu::solver::transient(circuit, settings, {{"a", "b"}, {}});
  auto a = result.node("a"), b = result.node("b");

  // ramp response of one pole, as a ramp less the same ramp delayed
  auto ramp_part = [&](double time) { return time > 0 ? time - tau * (1 - std::exp(-time / tau)) : 0.0; };
  double worst = 0, split = 0;
  for (size_t k = 0; k < a.time.size(); ++k) {
    double u = a.time[k] - start;
    double expected = vdd / ramp * (ramp_part(u) - ramp_part(u - ramp));
    worst = std::max(worst, std::fabs(a.value[k] - expected));
    split = std::max(split, std::fabs(a.value[k] - b.value[k]));
  }
  std::cout << a.time.size() << " points, largest error " << worst * 1e3 << " mV, largest split " << split
            << " V\n";
  EXPECT_LE(worst, 1e-3 * vdd);
  EXPECT_LE(split, 1e-9);
}

// The source's charge is what the capacitors to ground and to the rail hold,
// at every point, because a coupling within the tree keeps its own charge
TEST(SolverStage, TreeConservesCharge) {
  double vdd = 1.8;
  zulu::solver::RcTree tree;
  tree.resistors = {{zulu::solver::tree_root, "n", 1000}, {"n", "a", 2000}, {"n", "b", 5000}};
  tree.capacitors = {{"n", "0", 1e-15}, {"a", "0", 10e-15}, {"a", "b", 3e-15}, {"a", "VPWR", 2e-15}};
  tree.sinks = {{"b", 4e-15}};
  zulu::solver::Circuit circuit;
  circuit.add_voltage_source("vpwr", "vpwr", "0", vdd);
  circuit.add_voltage_source("v_in", "in", "0", zulu::Trace{{0, 10e-12, 30e-12}, {0, 0, vdd}});
  zulu::solver::add_tree(circuit, tree, "in");

  zulu::solver::TransientSettings settings;
  settings.stop = 2e-9;
  std::cout << "running a tree with couplings within it and to the rail\n";
  auto result = zulu::solver::transient(circuit, settings, {{"n", "a", "b"}, {"v_in"}});
  auto n = result.node("n"), a = result.node("a"), b = result.node("b");
  auto charge = result.source_charge("v_in");
  double held = 1e-15 + 12e-15 + 4e-15;
  double worst = 0;
  for (size_t k = 0; k < charge.time.size(); ++k) {
    double stored = 1e-15 * n.value[k] + 12e-15 * a.value[k] + 4e-15 * b.value[k];
    worst = std::max(worst, std::fabs(charge.value[k] - stored));
  }
  std::cout << charge.time.size() << " points, largest charge mismatch " << worst << " C, final charge "
            << charge.value.back() << " C\n";
  EXPECT_LE(worst, 1e-6 * held * vdd);
  EXPECT_NEAR(charge.value.back(), held * vdd, 1e-3 * held * vdd);
}

TEST(SolverStage, BadTreesFail) {
  using Tree = zulu::solver::RcTree;
  const std::string root = zulu::solver::tree_root;
  struct Case {
    std::string name;
    Tree tree;
    std::string message;
  };
  std::vector<Case> cases = {
      {"loop", {{{root, "a", 100}, {"a", "b", 100}, {"b", root, 100}}, {{"a", "0", 1e-15}}, {}},
       "tree resistor between b and root closes a loop"},
      {"parallel resistors", {{{root, "a", 100}, {root, "a", 200}}, {{"a", "0", 1e-15}}, {}},
       "tree resistor between root and a closes a loop"},
      {"island", {{{root, "a", 100}, {"b", "c", 100}}, {{"a", "0", 1e-15}}, {}},
       "tree node b has no resistive path to the root"},
      {"capacitor off the tree", {{{root, "a", 100}}, {{"d", "0", 1e-15}}, {}},
       "tree node d has no resistive path to the root"},
      {"zero resistor", {{{root, "a", 0}}, {{"a", "0", 1e-15}}, {}},
       "tree resistor between root and a must be positive, got 0 ohm"},
      {"negative resistor", {{{root, "a", -50}}, {{"a", "0", 1e-15}}, {}},
       "tree resistor between root and a must be positive, got -50 ohm"},
      {"resistor not a number", {{{root, "a", std::nan("")}}, {{"a", "0", 1e-15}}, {}},
       "tree resistor between root and a must be positive, got nan ohm"},
      {"resistor to a rail", {{{root, "VGND", 100}}, {{root, "0", 1e-15}}, {}},
       "tree resistor between root and VGND reaches the rail VGND"},
      {"negative capacitor", {{{root, "a", 100}}, {{"a", "0", -1e-18}}, {}},
       "tree capacitor between a and 0 must not be negative, got -1e-18 F"},
      {"capacitor between rails", {{{root, "a", 100}}, {{"VPWR", "0", 1e-15}}, {}},
       "tree capacitor between VPWR and 0 joins no tree node"},
      {"sink off the tree", {{{root, "a", 100}}, {{"a", "0", 1e-15}}, {{"z", 1e-15}}},
       "sink z is not a node of the tree"},
      {"sink twice", {{{root, "a", 100}}, {}, {{"a", 1e-15}, {"a", 1e-15}}}, "sink a is listed twice"},
      {"negative pin", {{{root, "a", 100}}, {{"a", "0", 1e-15}}, {{"a", -1e-18}}},
       "sink a pin capacitance must not be negative, got -1e-18 F"},
      {"no capacitance", {{{root, "a", 100}}, {{"a", "0", 0}}, {{"a", 0}}}, "the load must be a positive capacitance"},
  };
  for (const auto& item : cases) {
    std::cout << "refusing a tree: " << item.name << "\n";
    std::string message = error_of([&] { zulu::solver::check_tree(item.tree); });
    EXPECT_NE(message.find(item.message), std::string::npos) << item.name << ": " << message;
  }

  // just inside each limit
  EXPECT_NO_THROW(zulu::solver::check_tree({{{root, "a", 1e-3}}, {{"a", "0", 0}}, {{"a", 1e-18}}}));
  EXPECT_NO_THROW(zulu::solver::check_tree({{}, {{root, "VPWR", 1e-15}}, {{root, 0}}}));

  // a tree node on a node of the cell
  Cell inv("sky130_fd_sc_hd__inv_2", "A", zulu::Edge::rise);
  Tree clash{{{root, "A", 100}}, {{"A", "0", 1e-15}}, {}};
  std::string message = error_of([&] {
    zulu::solver::stage_circuit(inv.subcircuit, inv.cell, inv.drive, inv.corner.setup, 10e-12, clash, inert());
  });
  EXPECT_NE(message.find("tree node A is already a node of the circuit"), std::string::npos) << message;
}
