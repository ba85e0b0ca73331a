// Plan and simulate
#include <algorithm>
#include <cmath>
#include <iostream>
#include <map>

#include "flow/flow.h"
#include "spice/stack_node.h"

namespace zulu {

namespace {

// Resistance of the pulling path and own output load, for the stop time
// only. The figures per micrometre are rough sky130 values at 1.8 V.
void estimate_drive(const CellNetlist& cell, const ArcStage& stage, ArcDrive& drive) {
  double resistance = 0, width = 0;
  for (const auto& device : cell.devices) width += device.width;
  for (const auto& name : stage.path)
    for (const auto& device : cell.devices)
      if (device.name == name) resistance += (device.channel == Channel::n ? 3.1e3 : 9e3) * 1e-6 / device.width;
  if (resistance <= 0) resistance = 10e3;
  drive.resistance = resistance;
  drive.self_load = 1e-15 * width / 1e-6;
}

}  // namespace

std::shared_ptr<TcpModel> make_arc_model(const ArcModel& arc, const std::optional<StackNetlist>& netlist) {
  if (!arc.stack) return std::make_shared<InverterModel>(arc.conditions);
  if (!netlist) throw Error(arc.cell + " " + arc.name + ": a stack model needs the stack node's capacitances");
  StackCase which = arc.stack->position == StackPosition::upper ? StackCase::upper : StackCase::lower;
  return std::make_shared<StackModel>(arc.conditions, which, arc.stack->pulling == Channel::p, *netlist);
}

std::optional<ArcStage> stack_of(const std::vector<ArcStage>& stages, const ArcStage& stage) {
  // take the stack from the arc itself or, for a lone device, from the
  // network that opposes it on the same pin and side state
  const ArcStage* stack = nullptr;
  if (stage.depth > 1) {
    stack = &stage;
  } else {
    for (const auto& other : stages)
      if (other.pin == stage.pin && other.side_states == stage.side_states && other.output_edge != stage.output_edge &&
          other.stages == 1 && other.depth > 1)
        stack = &other;
  }
  if (!stack) return std::nullopt;
  if (stack->depth != 2 || stack->position == StackPosition::single)
    throw Error("stack of " + std::to_string(stack->depth) + " devices with " + position_name(stack->position) +
                " switching: model not built yet");
  if (stack->stack_nodes.empty()) throw Error("stack of 2 devices without a stack node");
  return *stack;
}

void CellRun::count(const Measurement& run) {
  runs[run.set].runs += run.attempts;
  runs[run.set].failed += !run.ok;
}

void CellRun::miss(const std::string& arc, const std::string& reason) {
  misses.push_back("zulu:arc:" + short_cell(name) + "/" + arc + "  " + reason);
}

std::string arc_name(const ArcStage& stage, const std::string& output, bool with_states) {
  std::string name = stage.pin + "-" + output + "-" + std::string(edge_name(stage.output_edge));
  if (with_states)
    for (const auto& [input, value] : stage.side_states) name += "-" + input + (value ? "1" : "0");
  return name;
}

std::vector<std::string> arc_names(const CellNetlist& cell, const std::vector<ArcStage>& stages) {
  // add side states to the name only where a pin and edge have several
  std::map<std::pair<std::string, Edge>, int> states;
  for (const auto& stage : stages) states[{stage.pin, stage.output_edge}]++;
  std::vector<std::string> names;
  for (const auto& stage : stages)
    names.push_back(arc_name(stage, cell.output, states[{stage.pin, stage.output_edge}] > 1));
  return names;
}

ArcDrive arc_drive(const Subcircuit& subcircuit, const CellNetlist& cell, const ArcStage& stage,
                   const std::optional<ArcStage>& stack) {
  ArcDrive drive;
  drive.cell = cell.name;
  drive.ports = subcircuit.ports;
  drive.inputs = cell.inputs;
  drive.output = cell.output;
  drive.pin = stage.pin;
  drive.input_edge = stage.input_edge;
  drive.output_edge = stage.output_edge;
  drive.side_states = stage.side_states;
  drive.inner_nodes = stage.stack_nodes;
  if (!stage.inner_input.empty()) drive.inner_nodes.push_back(stage.inner_input);
  if (stack) drive.inner_nodes = stack->stack_nodes;
  estimate_drive(cell, stage, drive);
  return drive;
}

Domain cell_domain(const CellIndex& index) {
  return Domain{least_transition, index.transition.back(), index.load.front(), index.load.back()};
}

DeviceGroup hanging_group(const CellNetlist& cell, const ArcModel& arc) {
  DeviceGroup group;
  for (const auto& node : arc.stage.hanging_nodes) {
    if (node.joined_to != cell.output)
      throw Error(cell.name + " " + arc.name + ": hanging node " + node.node + " hangs from " + node.joined_to +
                  ", and the stage carries only nodes that hang on " + cell.output);
    for (const auto& name : node.devices) {
      auto device = std::find_if(cell.devices.begin(), cell.devices.end(), [&](const Device& d) { return d.name == name; });
      if (device == cell.devices.end()) throw Error(cell.name + " " + arc.name + ": no device " + name);
      if (device->gate == arc.stage.pin)
        throw Error(cell.name + " " + arc.name + ": hanging node " + node.node + " joins Y through " + name +
                    ", whose gate is the switching pin");
      group.devices.push_back(name);
      group.fingers += device->fingers;
      group.width += device->width;
    }
  }
  return group;
}

MeasuredStage measured_stage(const CellRun& run, const ArcModel& arc, const StageCharges& charges,
                             const std::map<LawKind, DeviceFit>& fits) {
  MeasuredStage measured;
  measured.output_cap = 0.5 * (charges.output_cap_start + charges.output_cap_end);
  measured.miller_cap = charges.miller_coupled ? charges.miller_cap : 0;
  measured.channel_rail = charges.channel_cap_rail();
  measured.channel_mid = charges.channel_cap_mid();

  // each role's law from its conducting fingers
  std::map<std::string, DeviceRole> roles;
  for (const auto& role : device_roles(arc.stage)) roles[role.name] = role;
  auto law_of = [&](const DeviceRole& role) {
    LawKind kind = role_kind(run.cell, role.group, arc.name + " " + role.name);
    auto fit = fits.find(kind);
    if (fit == fits.end()) throw Error(run.name + " " + arc.name + ": no law of " + law_kind_name(kind));
    return parallel_law(fit->second.law, role.group.fingers);
  };
  auto role = [&](const std::string& name) -> const DeviceRole& {
    auto found = roles.find(name);
    if (found == roles.end()) throw Error(run.name + " " + arc.name + ": no device role " + name);
    return found->second;
  };

  // the pair of a stack as one law, at the mean drive of its two places
  auto pair_law = [&](const std::string& network) {
    DeviceLaw upper = law_of(role(network + "_upper")), lower = law_of(role(network + "_lower"));
    upper.gain = std::sqrt(upper.gain * lower.gain);
    return upper;
  };

  // the lone device of a network, or the place of a pair that the pin gates
  auto lone_law = [&](const std::string& network) {
    if (roles.count(network)) return law_of(role(network));
    for (const char* place : {"_upper", "_lower"}) {
      const DeviceRole& candidate = role(network + place);
      for (const auto& device : run.cell.devices)
        if (device.gate == arc.stage.pin &&
            std::count(candidate.group.devices.begin(), candidate.group.devices.end(), device.name))
          return law_of(candidate);
    }
    throw Error(run.name + " " + arc.name + ": the pin gates no place of the " + network + " network");
  };

  if (!arc.stack) {
    measured.pull = law_of(role("pull"));
    measured.oppose = law_of(role("oppose"));
  } else if (arc.stage.depth > 1) {
    measured.series = pair_law("pull");
    measured.single = lone_law("oppose");
  } else {
    measured.series = pair_law("oppose");
    measured.single = lone_law("pull");
  }
  return measured;
}

CellArcs read_cell_arcs(const std::string& netlist, const std::string& cell_name) {
  CellArcs arcs;
  arcs.subcircuit = read_subcircuit(netlist, cell_name);
  arcs.cell = make_cell(arcs.subcircuit);
  arcs.stages = timing_arcs(arcs.cell);
  arcs.names = arc_names(arcs.cell, arcs.stages);
  return arcs;
}

CellRun plan_cell(const Corner& corner, const liberty::Group& library, const std::string& cell_name) {
  std::cerr << "netlist: " << cell_name << "\n";
  CellRun run;
  run.name = cell_name;
  CellArcs arcs = read_cell_arcs(corner.kit_netlist, cell_name);
  run.subcircuit = std::move(arcs.subcircuit);
  run.cell = std::move(arcs.cell);
  run.stages = std::move(arcs.stages);
  run.index = read_cell_index(library, cell_name);
  run.domain = cell_domain(run.index);

  // plan fit and region points of every arc this release models
  const Header& header = corner.header;
  const auto& names = arcs.names;
  for (size_t a = 0; a < run.stages.size(); ++a) {
    const ArcStage& stage = run.stages[a];
    if (stage.stages != 1) {
      run.miss(names[a], std::to_string(stage.stages) + "-stage arc: composition of stages not built yet");
      continue;
    }
    std::optional<ArcStage> stack;
    try {
      stack = stack_of(run.stages, stage);
    } catch (const Error& error) {
      run.miss(names[a], error.what());
      continue;
    }
    ArcModel arc(cell_name, stage, names[a], stage_conditions(corner, stage.output_edge), run.domain);
    arc.delay_threshold = stage.output_edge == Edge::rise ? header.output_threshold_rise : header.output_threshold_fall;
    arc.drive = arc_drive(run.subcircuit, run.cell, stage, stack);
    arc.stack = stack;
    run.arcs.push_back(std::move(arc));
  }
  if (run.arcs.empty()) run.misses.push_back("zulu:cell:" + cell_name + "  no arc of the cell is modelled yet");
  return run;
}

void simulate_plan(const Corner& corner, CellRun& run) {
  if (run.arcs.empty()) return;
  std::vector<ArcRequest> requests;
  for (const auto& arc : run.arcs) {
    requests.push_back({arc.drive, corner.thresholds, fit_points(run.domain), "fit"});
    requests.push_back({arc.drive, corner.thresholds, region_points(run.domain), "region"});
  }

  // measure every arc's stage charges and the stack nodes of the stack arcs, every run in one pool
  std::vector<StageChargeRuns> charge_runs;
  std::vector<size_t> stacked;
  std::vector<StackNodeRuns> planned;
  std::vector<SpiceJob> jobs, stack_jobs;
  std::vector<std::optional<StackNodeRuns>> hanging_runs;
  for (size_t a = 0; a < run.arcs.size(); ++a) {
    ArcModel& arc = run.arcs[a];
    charge_runs.push_back(plan_stage_charges(corner.setup, run.subcircuit, arc.drive, lone_channel(arc.stage, arc.stack),
                                             short_cell(run.name) + "_" + arc.name + "_charge"));
    jobs.insert(jobs.end(), charge_runs.back().jobs.begin(), charge_runs.back().jobs.end());
    if (!arc.stack) continue;
    std::cerr << "stack node: " << arc.name;
    for (const auto& node : arc.stack->stack_nodes) std::cerr << " " << node;
    std::cerr << "\n";
    stacked.push_back(a);
    planned.push_back(plan_stack_nodes(corner.setup, run.subcircuit, arc.drive, arc.stack->stack_nodes,
                                       short_cell(run.name) + "_" + arc.name + "_stack"));
    stack_jobs.insert(stack_jobs.end(), planned.back().jobs.begin(), planned.back().jobs.end());

    // measure the nodes that hang on Y as stack nodes are measured
    std::vector<std::string> hanging;
    for (const auto& node : arc.stage.hanging_nodes) hanging.push_back(node.node);
    if (hanging.empty()) {
      hanging_runs.emplace_back();
      continue;
    }
    std::cerr << "hanging node: " << arc.name;
    for (const auto& node : hanging) std::cerr << " " << node;
    std::cerr << "\n";
    hanging_runs.push_back(plan_stack_nodes(corner.setup, run.subcircuit, arc.drive, hanging,
                                            short_cell(run.name) + "_" + arc.name + "_hanging"));
    hanging_runs.back()->gate_coupled = false;
    stack_jobs.insert(stack_jobs.end(), hanging_runs.back()->jobs.begin(), hanging_runs.back()->jobs.end());
  }

  // the charge runs first, then the stack nodes', read back in that order
  jobs.insert(jobs.end(), stack_jobs.begin(), stack_jobs.end());
  auto outputs = run_ngspice(jobs, corner.setup.run_root, corner.setup.spiceinit, corner.setup.workers);
  auto next = outputs.begin();
  for (size_t a = 0; a < run.arcs.size(); ++a) {
    std::vector<SpiceOutput> own(next, next + charge_runs[a].jobs.size());
    next += charge_runs[a].jobs.size();
    run.arcs[a].charges = read_stage_charges(charge_runs[a], own);
  }
  std::vector<StackNodeCapacitance> nodes;
  std::vector<std::optional<StackNodeCapacitance>> hanging_caps;
  for (size_t k = 0; k < stacked.size(); ++k) {
    std::vector<SpiceOutput> own(next, next + planned[k].jobs.size());
    next += planned[k].jobs.size();
    nodes.push_back(read_stack_nodes(planned[k], own));
    hanging_caps.emplace_back();
    if (!hanging_runs[k]) continue;
    std::vector<SpiceOutput> hung(next, next + hanging_runs[k]->jobs.size());
    next += hanging_runs[k]->jobs.size();
    hanging_caps.back() = read_stack_nodes(*hanging_runs[k], hung);
  }

  // fit the law of every device kind of the cell
  std::map<LawKind, DeviceFit> kind_fits;
  for (const auto& arc : run.arcs) {
    for (const auto& role : device_roles(arc.stage))
      kind_fits[role_kind(run.cell, role.group, arc.name + " " + role.name)] = DeviceFit{};
    if (arc.stack && !arc.stage.hanging_nodes.empty())
      kind_fits[role_kind(run.cell, hanging_group(run.cell, arc), arc.name + " hanging")] = DeviceFit{};
  }
  std::vector<LawKind> kinds;
  for (const auto& entry : kind_fits) kinds.push_back(entry.first);
  kind_fits = fit_kind_laws(corner, kinds, corner.setup.run_root + "/laws_" + short_cell(run.name));

  for (auto& arc : run.arcs) {
    if (arc.stack) continue;
    arc.model = std::make_shared<InverterModel>(arc.conditions, FitSettings{},
                                                measured_stage(run, arc, *arc.charges, kind_fits));
  }
  for (size_t k = 0; k < stacked.size(); ++k) {
    ArcModel& arc = run.arcs[stacked[k]];
    const StackNodeCapacitance& measured = nodes[k];

    // Seed CX and CXg from the charge at the edge's own states, because the
    // junction and overlap sums leave out the channel charge at X (0.63 fF
    // against 1.14 fF on nand2_1 A-Y-fall).
    double fixed = measured.self_charge_cap - measured.gate_charge_cap;
    if (!(fixed > 0))
      throw Error(run.name + " " + arc.name + ": the stack node's charge capacitance " +
                  format_number(measured.self_charge_cap * 1e15) + " fF is not above its gate coupling " +
                  format_number(measured.gate_charge_cap * 1e15) + " fF");
    arc.stack_node = measured;
    StackNetlist netlist{fixed, measured.gate_charge_cap, measured_stage(run, arc, *arc.charges, kind_fits),
                         std::nullopt};

    // The hanging nodes join Y through fingers whose gate holds still, so
    // each finger is on in the frame where its channel matches the stack's.
    if (hanging_caps[k]) {
      DeviceGroup group = hanging_group(run.cell, arc);
      LawKind kind = role_kind(run.cell, group, arc.name + " hanging");
      HangingLoad load;
      load.cap = hanging_caps[k]->self_charge_cap;
      load.joint = parallel_law(kind_fits.at(kind).law, group.fingers);
      load.gate_high = (kind.channel == Channel::n) != (arc.stack->pulling == Channel::p);
      netlist.hanging = load;
    }
    arc.model = make_arc_model(arc, netlist);
  }

  std::cerr << "simulate: " << short_cell(run.name) << " fit and region points\n";
  auto measured = measure_arcs(corner.setup, requests, short_cell(run.name) + "_plan");
  for (size_t a = 0; a < run.arcs.size(); ++a) {
    run.arcs[a].fit_runs = measured[2 * a];
    run.arcs[a].region_runs = measured[2 * a + 1];
    for (const auto& row : measured[2 * a]) run.count(row);
    for (const auto& row : measured[2 * a + 1]) run.count(row);
  }
}

}  // namespace zulu
