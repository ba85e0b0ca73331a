// Cell stages in the solver
#include "solver/stage.h"

#include <cmath>

namespace zulu::solver {

namespace {

// Rails and wells join as in the decks, and the ground rail is node 0
std::string stage_node(const std::string& name) {
  std::string node = rail_node(name);
  return node == "vgnd" ? "0" : node;
}

double final_level(const SimulationSetup& setup, Edge edge) { return edge == Edge::rise ? setup.vdd : 0.0; }

bool settled(const Trace& trace, double level, double vdd) {
  return !trace.value.empty() && std::fabs(trace.value.back() - level) <= settle_tolerance * vdd;
}

}  // namespace

Circuit stage_circuit(const Subcircuit& subcircuit, const CellNetlist& cell, const ArcDrive& drive,
                      const SimulationSetup& setup, double transition, const StageLoad& load,
                      const DeviceMaker& make_device) {
  if (!(transition > 0)) throw Error("stage: transition must be positive");
  if (!(load.near >= 0) || !(load.far >= 0) || !(load.resistance >= 0) || load.total() <= 0)
    throw Error("stage: the load must be a positive capacitance");
  if (load.pi() && !(load.resistance > 0)) throw Error("stage: a pi load needs a positive resistance");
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

  // load
  if (load.near > 0) circuit.add_capacitor(drive.output, "0", load.near);
  if (load.pi()) {
    circuit.add_resistor(drive.output, far_node, load.resistance);
    circuit.add_capacitor(far_node, "0", load.far);
  }
  return circuit;
}

TransientSettings stage_settings(const SimulationSetup& setup, const ArcDrive& drive, double transition,
                                 const StageLoad& load, int attempt) {
  TransientSettings settings;
  settings.stop = stop_time(setup, drive, Point{transition, load.total()}, attempt);
  settings.fine_from = setup.settle;
  settings.fine_until = setup.settle + transition * setup.ramp_factor;
  settings.fine_step = transition / 50;
  settings.max_step = settings.stop / 200;
  return settings;
}

StageRun run_stage(const Subcircuit& subcircuit, const CellNetlist& cell, const ArcDrive& drive,
                   const SimulationSetup& setup, double transition, const StageLoad& load,
                   const DeviceMaker& make_device) {
  Circuit circuit = stage_circuit(subcircuit, cell, drive, setup, transition, load, make_device);
  Probes probes;
  probes.nodes = {drive.pin, drive.output};
  if (load.pi()) probes.nodes.push_back(far_node);
  for (const auto& node : drive.inner_nodes) probes.nodes.push_back(node);

  double level = final_level(setup, drive.output_edge);
  StageRun run;
  for (int attempt = 0; attempt <= setup.retries; ++attempt) {
    TransientSettings settings = stage_settings(setup, drive, transition, load, attempt);
    TransientResult result = transient(circuit, settings, probes);
    run.counts = result.counts;
    run.stop = settings.stop;
    run.attempts = attempt + 1;
    run.waveforms = StageWaveforms{};
    run.waveforms.input = result.node(drive.pin);
    run.waveforms.output = result.node(drive.output);
    if (load.pi()) run.waveforms.far = result.node(far_node);
    for (const auto& node : drive.inner_nodes) run.waveforms.inner.push_back(result.node(node));
    bool done = settled(run.waveforms.output, level, setup.vdd) &&
                (!run.waveforms.far || settled(*run.waveforms.far, level, setup.vdd));
    if (done) return run;
  }
  throw Error(drive.cell + " " + drive.name() + ": solver output not settled after " +
              std::to_string(setup.retries + 1) + " tries");
}

}  // namespace zulu::solver
