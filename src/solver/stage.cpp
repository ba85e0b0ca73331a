// Cell stages in the solver
#include "solver/stage.h"

#include <cmath>
#include <cstdio>
#include <map>
#include <set>

namespace zulu::solver {

namespace {

// Rails and wells join as in the decks, and the ground rail is node 0
std::string stage_node(const std::string& name) {
  std::string node = rail_node(name);
  return node == "vgnd" ? "0" : node;
}

bool is_rail(const std::string& name) {
  std::string node = stage_node(name);
  return node == "0" || node == "vpwr";
}

std::string between(const RcTree::Branch& branch) { return "between " + branch.a + " and " + branch.b; }

// Root of a node's set of resistively joined nodes
std::string joined_root(std::map<std::string, std::string>& parent, const std::string& node) {
  std::string top = node;
  while (parent.at(top) != top) top = parent.at(top);
  return top;
}

// Rails, the pin's ramp, side inputs, devices and the netlist's own parasitics
Circuit cell_circuit(const Subcircuit& subcircuit, const CellNetlist& cell, const ArcDrive& drive,
                     const SimulationSetup& setup, double transition, const DeviceMaker& make_device) {
  if (!(transition > 0)) throw Error("stage: transition must be positive");
  Circuit circuit;

  // rails
  circuit.add_voltage_source("vpwr", "vpwr", "0", setup.vdd);

  // the pin's ramp and the side inputs
  double ramp = transition * setup.ramp_factor;
  for (const auto& input : drive.inputs) {
    double start = input_starts_high(drive, input) ? setup.vdd : 0.0;
    double end = input_ends_high(drive, input) ? setup.vdd : 0.0;
    Trace waveform;
    if (start == end) {
      waveform.time = {0.0};
      waveform.value = {start};
    } else {
      waveform.time = {0.0, setup.settle, setup.settle + ramp};
      waveform.value = {start, start, end};
    }
    circuit.add_voltage_source("v_" + input, input, "0", waveform);
  }

  // devices and the netlist's own parasitics
  for (const auto& device : cell.devices)
    circuit.add_element(device.name, make_device(device),
                        {stage_node(device.diffusion_a), stage_node(device.gate), stage_node(device.diffusion_b),
                         stage_node(device.bulk)});
  for (const auto& capacitor : subcircuit.capacitors)
    circuit.add_capacitor(stage_node(capacitor.a), stage_node(capacitor.b), capacitor.value);
  for (const auto& resistor : subcircuit.resistors)
    circuit.add_resistor(stage_node(resistor.a), stage_node(resistor.b), resistor.value);
  return circuit;
}

TransientSettings settings_for(const SimulationSetup& setup, const ArcDrive& drive, double transition,
                               double capacitance, int attempt) {
  TransientSettings settings;
  settings.stop = stop_time(setup, drive, Point{transition, capacitance}, attempt);
  settings.fine_from = setup.settle;
  settings.fine_until = setup.settle + transition * setup.ramp_factor;
  settings.fine_step = transition / 50;
  settings.max_step = settings.stop / 200;
  return settings;
}

// Solve a stage's circuit, doubling the stop time until the output and the
// extra probes settle. The far end of a pi load goes to far, a tree's sinks to sinks.
StageRun solve(const Circuit& circuit, const ArcDrive& drive, const SimulationSetup& setup, double transition,
               double capacitance, bool far, const std::vector<std::string>& sinks) {
  Probes probes;
  probes.nodes = {drive.pin, drive.output};
  if (far) probes.nodes.push_back(far_node);
  for (const auto& node : drive.inner_nodes) probes.nodes.push_back(node);
  for (const auto& node : sinks) probes.nodes.push_back(node);

  StageRun run;
  for (int attempt = 0; attempt <= setup.retries; ++attempt) {
    TransientSettings settings = settings_for(setup, drive, transition, capacitance, attempt);
    TransientResult result = transient(circuit, settings, probes);
    run.counts = result.counts;
    run.stop = settings.stop;
    run.attempts = attempt + 1;
    run.waveforms = StageWaveforms{};
    run.waveforms.input = result.node(drive.pin);
    run.waveforms.output = result.node(drive.output);
    if (far) run.waveforms.far = result.node(far_node);
    for (const auto& node : drive.inner_nodes) run.waveforms.inner.push_back(result.node(node));
    for (const auto& node : sinks) run.waveforms.sinks.push_back(result.node(node));

    if (settled_at_end(run.waveforms, drive.output_edge, setup.vdd)) return run;
  }
  throw Error(drive.cell + " " + drive.name() + ": solver output not settled after " +
              std::to_string(setup.retries + 1) + " tries");
}

}  // namespace

double RcTree::total() const {
  double sum = 0;
  for (const auto& capacitor : capacitors) sum += capacitor.value;
  for (const auto& sink : sinks) sum += sink.capacitance;
  return sum;
}

void check_tree(const RcTree& tree) {
  std::map<std::string, std::string> parent{{tree_root, tree_root}};

  // resistors join sets of nodes, and one that joins a set to itself closes a loop
  for (const auto& resistor : tree.resistors) {
    if (!(std::isfinite(resistor.value) && resistor.value > 0))
      throw Error("stage: tree resistor " + between(resistor) + " must be positive, got " +
                  general_number(resistor.value, 6) +
                  " ohm");
    for (const auto& node : {resistor.a, resistor.b}) {
      if (node.empty()) throw Error("stage: tree resistor " + between(resistor) + " has an empty node name");
      if (is_rail(node)) throw Error("stage: tree resistor " + between(resistor) + " reaches the rail " + node);
      parent.emplace(node, node);
    }
    std::string first = joined_root(parent, resistor.a), second = joined_root(parent, resistor.b);
    if (first == second) throw Error("stage: tree resistor " + between(resistor) + " closes a loop");
    parent[first] = second;
  }

  // every node reaches the root
  std::string root = joined_root(parent, tree_root);
  for (const auto& entry : parent)
    if (joined_root(parent, entry.first) != root)
      throw Error("stage: tree node " + entry.first + " has no resistive path to the root");

  // capacitors sit on the tree, or between the tree and a rail
  for (const auto& capacitor : tree.capacitors) {
    if (!(std::isfinite(capacitor.value) && capacitor.value >= 0))
      throw Error("stage: tree capacitor " + between(capacitor) + " must not be negative, got " +
                  general_number(capacitor.value, 6) + " F");
    if (capacitor.a == capacitor.b)
      throw Error("stage: tree capacitor connects node " + capacitor.a + " to itself");
    bool rail_a = is_rail(capacitor.a), rail_b = is_rail(capacitor.b);
    if (rail_a && rail_b) throw Error("stage: tree capacitor " + between(capacitor) + " joins no tree node");
    for (const auto& node : {capacitor.a, capacitor.b})
      if (!is_rail(node) && !parent.count(node))
        throw Error("stage: tree node " + node + " has no resistive path to the root");
  }

  // sinks
  std::set<std::string> sinks;
  for (const auto& sink : tree.sinks) {
    if (!parent.count(sink.node)) throw Error("stage: sink " + sink.node + " is not a node of the tree");
    if (!sinks.insert(sink.node).second) throw Error("stage: sink " + sink.node + " is listed twice");
    if (!(std::isfinite(sink.capacitance) && sink.capacitance >= 0))
      throw Error("stage: sink " + sink.node + " pin capacitance must not be negative, got " +
                  general_number(sink.capacitance, 6) + " F");
  }
  if (!(tree.total() > 0)) throw Error("stage: the load must be a positive capacitance");
}

void add_tree(Circuit& circuit, const RcTree& tree, const std::string& root) {
  check_tree(tree);

  // tree nodes must not land on the cell's own nodes
  auto node_of = [&](const std::string& name) { return name == tree_root ? root : stage_node(name); };
  auto check_new = [&](const std::string& name) {
    if (name == tree_root || is_rail(name)) return;
    bool taken = true;
    try {
      circuit.node(name);
    } catch (const Error&) {
      taken = false;
    }
    if (taken) throw Error("stage: tree node " + name + " is already a node of the circuit");
  };
  for (const auto& resistor : tree.resistors) {
    check_new(resistor.a);
    check_new(resistor.b);
  }

  // capacitors first, then resistors, then pin capacitances, so that a tree
  // of one branch builds exactly the circuit of the equal pi load
  for (const auto& capacitor : tree.capacitors)
    if (capacitor.value > 0) circuit.add_capacitor(node_of(capacitor.a), node_of(capacitor.b), capacitor.value);
  for (const auto& resistor : tree.resistors)
    circuit.add_resistor(node_of(resistor.a), node_of(resistor.b), resistor.value);
  for (const auto& sink : tree.sinks)
    if (sink.capacitance > 0) circuit.add_capacitor(node_of(sink.node), "0", sink.capacitance);
}

Circuit stage_circuit(const Subcircuit& subcircuit, const CellNetlist& cell, const ArcDrive& drive,
                      const SimulationSetup& setup, double transition, const StageLoad& load,
                      const DeviceMaker& make_device) {
  if (!(load.near >= 0) || !(load.far >= 0) || !(load.resistance >= 0) || load.total() <= 0)
    throw Error("stage: the load must be a positive capacitance");
  if (load.pi() && !(load.resistance > 0)) throw Error("stage: a pi load needs a positive resistance");
  Circuit circuit = cell_circuit(subcircuit, cell, drive, setup, transition, make_device);

  // load
  if (load.near > 0) circuit.add_capacitor(drive.output, "0", load.near);
  if (load.pi()) {
    circuit.add_resistor(drive.output, far_node, load.resistance);
    circuit.add_capacitor(far_node, "0", load.far);
  }
  return circuit;
}

Circuit stage_circuit(const Subcircuit& subcircuit, const CellNetlist& cell, const ArcDrive& drive,
                      const SimulationSetup& setup, double transition, const RcTree& tree,
                      const DeviceMaker& make_device) {
  Circuit circuit = cell_circuit(subcircuit, cell, drive, setup, transition, make_device);
  add_tree(circuit, tree, drive.output);
  return circuit;
}

TransientSettings stage_settings(const SimulationSetup& setup, const ArcDrive& drive, double transition,
                                 const StageLoad& load, int attempt) {
  return settings_for(setup, drive, transition, load.total(), attempt);
}

TransientSettings stage_settings(const SimulationSetup& setup, const ArcDrive& drive, double transition,
                                 const RcTree& tree, int attempt) {
  return settings_for(setup, drive, transition, tree.total(), attempt);
}

StageRun run_stage(const Subcircuit& subcircuit, const CellNetlist& cell, const ArcDrive& drive,
                   const SimulationSetup& setup, double transition, const StageLoad& load,
                   const DeviceMaker& make_device) {
  Circuit circuit = stage_circuit(subcircuit, cell, drive, setup, transition, load, make_device);
  return solve(circuit, drive, setup, transition, load.total(), load.pi(), {});
}

StageRun run_stage(const Subcircuit& subcircuit, const CellNetlist& cell, const ArcDrive& drive,
                   const SimulationSetup& setup, double transition, const RcTree& tree,
                   const DeviceMaker& make_device) {
  Circuit circuit = stage_circuit(subcircuit, cell, drive, setup, transition, tree, make_device);
  std::vector<std::string> sinks;
  for (const auto& sink : tree.sinks) sinks.push_back(sink.node == tree_root ? drive.output : sink.node);
  return solve(circuit, drive, setup, transition, tree.total(), false, sinks);
}

}  // namespace zulu::solver
