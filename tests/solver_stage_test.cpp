// Cell stages in the solver
#include <gtest/gtest.h>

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
  EXPECT_NO_THROW(circuit.node(zulu::solver::far_node));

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
  zulu::solver::TableSetup tables_setup;
  tables_setup.models = setup.models;
  tables_setup.spiceinit = setup.spiceinit;
  tables_setup.deck_folder = setup.deck_folder;
  tables_setup.folder = (std::filesystem::temp_directory_path() / "zulu_device_table_test_tables").string();
  tables_setup.vdd = setup.vdd;
  tables_setup.temperature = nand.corner.header.temperature;
  auto tables = zulu::solver::load_device_tables(tables_setup, nand.cell.devices);
  zulu::solver::DeviceMaker maker = [&](const zulu::Device& device) { return zulu::solver::make_device(tables, device); };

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
