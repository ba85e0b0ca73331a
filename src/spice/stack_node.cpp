// Stack node capacitance
#include "spice/stack_node.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <sstream>

#include "spice/ngspice.h"
#include "spice/template.h"

namespace zulu {

namespace {

const char* const finger_parameters[] = {"capbd", "capbs", "cgdo", "cgso"};

std::string lower(std::string text) {
  for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

bool is_word(const std::string& text) {
  return !text.empty() &&
         std::all_of(text.begin(), text.end(), [](unsigned char c) { return std::isalnum(c) || c == '_'; });
}

// A value that the deck printed, named in errors as where says
double printed_value(const std::map<std::string, std::string>& values, const std::string& name,
                     const std::string& where) {
  auto found = values.find(name);
  if (found == values.end() || found->second.empty()) throw Error(where + " not printed");
  const std::string& text = found->second;
  char* end = nullptr;
  double value = std::strtod(text.c_str(), &end);
  if (end == text.c_str() || *end != '\0') throw Error(where + " unreadable: '" + text + "'");
  if (!std::isfinite(value)) throw Error(where + " is not finite: " + text);
  return value;
}

double finger_value(const StackFinger& finger, const std::string& parameter,
                    const std::map<std::string, std::string>& values, const std::string& run_name) {
  std::string where = run_name + ": " + parameter + " of " + finger.name + " (" + finger.path + ")";
  double value = printed_value(values, finger_value_name(finger, parameter), where);
  if (value < 0) throw Error(where + " is negative: " + values.at(finger_value_name(finger, parameter)));
  return value;
}

}  // namespace

std::string cell_copy(const ArcDrive& drive, const std::string& tag,
                      const std::vector<std::pair<std::string, std::string>>& inputs, const std::string& output) {
  std::string lines;
  for (const auto& [input, level] : inputs)
    lines += "v_" + input + "_" + tag + " " + input + "_" + tag + " 0 " + level + "\n";
  lines += "v_" + drive.output + "_" + tag + " " + drive.output + "_" + tag + " 0 " + output + "\n";

  std::string ports;
  for (const auto& port : drive.ports) {
    bool input = std::find(drive.inputs.begin(), drive.inputs.end(), port) != drive.inputs.end();
    std::string node = rail_node(port);
    if (input || port == drive.output)
      node = port + "_" + tag;
    else if (node == port)
      throw Error(drive.cell + " " + drive.name() + ": port " + port + " is neither a rail, an input nor the output");
    ports += node + " ";
  }
  return lines + "x" + tag + " " + ports + drive.cell + "\n";
}

double printed_number(const std::map<std::string, std::string>& values, const std::string& name,
                      const std::string& run_name) {
  return printed_value(values, name, run_name + ": " + name);
}

double step_charge(const std::map<std::string, std::string>& values, const std::string& state,
                   const std::string& run_name, const ChargeStep& step) {
  // take the conduction current off the charge of one state
  double charge = printed_number(values, state + "_charge", run_name);
  double before = printed_number(values, state + "_before", run_name);
  double after = printed_number(values, state + "_after", run_name);
  double conduction = before * (step.ramp_start - step.before) +
                      0.5 * (before + after) * (step.ramp_end - step.ramp_start) +
                      after * (step.after - step.ramp_end);
  return charge - conduction;
}

std::map<std::string, std::pair<std::string, std::string>> written_diffusions(const std::string& text,
                                                                              const std::string& cell,
                                                                              const std::string& source) {
  // join continuation lines and drop comments
  std::vector<std::vector<std::string>> lines;
  std::istringstream stream(text);
  std::string line;
  while (std::getline(stream, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    std::istringstream words(line);
    std::vector<std::string> tokens;
    for (std::string word; words >> word;) tokens.push_back(word);
    if (tokens.empty() || tokens[0][0] == '*') continue;
    if (tokens[0][0] == '+' && !lines.empty()) {
      if (tokens[0].size() > 1) lines.back().push_back(tokens[0].substr(1));
      lines.back().insert(lines.back().end(), tokens.begin() + 1, tokens.end());
      continue;
    }
    lines.push_back(tokens);
  }

  // take the devices between the cell's .subckt and .ends
  std::map<std::string, std::pair<std::string, std::string>> written;
  bool inside = false, closed = false;
  for (const auto& tokens : lines) {
    std::string head = lower(tokens[0]);
    if (!inside) {
      inside = head == ".subckt" && tokens.size() > 1 && lower(tokens[1]) == lower(cell);
      continue;
    }
    if (head == ".ends") {
      closed = true;
      break;
    }
    if ((head[0] == 'x' || head[0] == 'm') && tokens.size() >= 5) {
      if (!written.emplace(tokens[0], std::make_pair(tokens[1], tokens[3])).second)
        throw Error(source + ": device " + tokens[0] + " of " + cell + " is written twice");
    }
  }
  if (!inside) throw Error(source + ": no subcircuit " + cell);
  if (!closed) throw Error(source + ": subcircuit " + cell + " has no .ends");
  return written;
}

std::pair<std::string, std::string> written_pair(const std::map<std::string, std::pair<std::string, std::string>>& written,
                                                 const Device& device, const std::string& at) {
  auto line = written.find(device.name);
  if (line == written.end()) throw Error(at + ": device " + device.name + " is not in the netlist text");
  auto [drain, source] = line->second;
  if (std::minmax(drain, source) != std::minmax(device.diffusion_a, device.diffusion_b))
    throw Error(at + ": device " + device.name + " connects " + drain + " and " + source + " in the netlist text but " +
                device.diffusion_a + " and " + device.diffusion_b + " in the subcircuit");
  if (!is_word(device.name) || std::toupper(static_cast<unsigned char>(device.name[0])) != 'X')
    throw Error(at + ": device name " + device.name + " is not an X instance name ngspice can be asked about");
  return line->second;
}

std::vector<StackFinger> stack_fingers(const Subcircuit& subcircuit,
                                       const std::map<std::string, std::pair<std::string, std::string>>& written,
                                       const ArcDrive& drive, const std::string& node) {
  std::string at = subcircuit.name + " " + drive.name() + " node " + node;
  if (drive.cell != subcircuit.name) throw Error(at + ": the arc belongs to " + drive.cell);
  if (std::find(subcircuit.ports.begin(), subcircuit.ports.end(), node) != subcircuit.ports.end())
    throw Error(at + ": the node is a port, not a stack node");

  // refuse parasitic elements, which this sum does not hold
  for (const auto& capacitor : subcircuit.capacitors)
    if (capacitor.a == node || capacitor.b == node)
      throw Error(at + ": capacitor " + capacitor.name + " is not counted");
  for (const auto& resistor : subcircuit.resistors)
    if (resistor.a == node || resistor.b == node) throw Error(at + ": resistor " + resistor.name + " splits the node");

  std::vector<StackFinger> fingers;
  for (const auto& device : subcircuit.devices) {
    if (device.diffusion_a != node && device.diffusion_b != node) continue;

    // orient the finger as the netlist writes it
    auto [drain, source] = written_pair(written, device, at);

    // The gate either switches or holds still. A gate on an inner node or on
    // the output moves during the edge by an amount this sum does not know.
    bool switching = device.gate == drive.pin;
    bool port = std::find(drive.ports.begin(), drive.ports.end(), device.gate) != drive.ports.end();
    if (!switching && (!port || device.gate == drive.output))
      throw Error(at + ": gate of " + device.name + " is " + device.gate + ", which moves during the edge");

    // The kit wraps each model in a subcircuit whose BSIM4 instance is named
    // M plus the model, and ngspice lowercases every name of the path.
    StackFinger finger;
    finger.name = device.name;
    finger.path = "m.xdut." + lower(device.name) + ".m" + lower(device.model);
    finger.drain = drain == node;
    finger.source = source == node;
    finger.switching = switching;
    fingers.push_back(finger);
  }
  if (fingers.empty()) throw Error(at + ": the node touches no finger");
  return fingers;
}

std::string finger_value_name(const StackFinger& finger, const std::string& parameter) {
  return lower(finger.name) + "_" + parameter;
}

StackNodeCapacitance read_stack_node(const std::vector<StackFinger>& fingers,
                                     const std::map<std::string, std::string>& values, const std::string& run_name) {
  if (fingers.empty()) throw Error(run_name + ": no finger at the node");
  StackNodeCapacitance sum;
  for (const auto& finger : fingers) {
    // add the side of each diffusion at the node
    for (bool drain : {true, false}) {
      if (drain ? !finger.drain : !finger.source) continue;
      sum.junction += finger_value(finger, drain ? "capbd" : "capbs", values, run_name);
      double overlap = finger_value(finger, drain ? "cgdo" : "cgso", values, run_name);
      (finger.switching ? sum.coupling : sum.fixed_overlap) += overlap;
    }
  }
  return sum;
}

std::string stack_charge_deck(const SimulationSetup& setup, const ArcDrive& drive, const std::string& node,
                              const std::string& echoes, const ChargeStep& step) {
  auto level = [&](bool high) { return spice_number(high ? setup.vdd : 0.0); };
  double half = setup.vdd / 2;

  if (std::find(drive.inputs.begin(), drive.inputs.end(), drive.pin) == drive.inputs.end())
    throw Error(drive.cell + " " + drive.name() + ": pin " + drive.pin + " is not an input");

  // hold the inputs at each state, with the switching pin stepped at mid-edge
  std::vector<std::pair<std::string, std::string>> start, end, mid;
  for (const auto& input : drive.inputs) {
    start.emplace_back(input, level(input_starts_high(drive, input)));
    end.emplace_back(input, level(input_ends_high(drive, input)));
    if (input == drive.pin)
      mid.emplace_back(input, "pwl(0 " + spice_number(half) + " " + spice_number(step.ramp_start) + " " +
                                  spice_number(half) + " " + spice_number(step.ramp_end) + " " +
                                  spice_number(half + step.size) + ")");
    else
      mid.emplace_back(input, level(input_starts_high(drive, input)));
  }

  // hold Y at its start rail, its final rail and halfway
  std::string start_rail = level(drive.output_edge == Edge::fall);
  std::string final_rail = level(drive.output_edge == Edge::rise);

  // the operating point copy, with every input at its level before the edge
  std::string sources;
  for (const auto& input : drive.inputs)
    sources += "v_" + input + " " + input + " 0 " + level(input_starts_high(drive, input)) + "\n";
  std::string ports;
  for (const auto& port : drive.ports) ports += rail_node(port) + " ";

  std::map<std::string, std::string> values{
      {"cell", drive.cell},
      {"node", node},
      {"arc", drive.name()},
      {"input_sources", sources},
      {"ports", ports},
      {"echoes", echoes},
      {"models", setup.models},
      {"netlist", setup.netlist},
      {"vdd", spice_number(setup.vdd)},
      {"start_free", cell_copy(drive, "start_free", start, start_rail)},
      {"end_free", cell_copy(drive, "end_free", end, final_rail)},
      {"start", cell_copy(drive, "start", start, start_rail)},
      {"end", cell_copy(drive, "end", end, final_rail)},
      {"mid", cell_copy(drive, "mid", mid, spice_number(half))},
      {"ramp_start", spice_number(step.ramp_start)},
      {"ramp_end", spice_number(step.ramp_end)},
      {"step", spice_number(step.size)},
      {"time_step", spice_number(step.time_step)},
      {"stop", spice_number(step.stop)},
      {"before", spice_number(step.before)},
      {"after", spice_number(step.after)},
  };
  return fill_template(read_text(setup.deck_folder + "/stack_charge.sp"), values, "decks/stack_charge.sp");
}

StackNodeCharge read_stack_node_charge(const std::map<std::string, std::string>& values, const std::string& run_name,
                                       const ChargeStep& step, bool gate_coupled) {
  auto net_charge = [&](const std::string& state) { return step_charge(values, state, run_name, step); };
  auto capacitance = [&](const std::string& what, double value) {
    std::string where = run_name + ": " + what;
    if (!std::isfinite(value)) throw Error(where + " is not finite");
    if (value < 0) throw Error(where + " is negative: " + spice_number(value) + " F");
    if (value == 0) throw Error(where + " is zero");
    return value;
  };

  StackNodeCharge charge;
  charge.start_level = printed_number(values, "start_level", run_name);
  charge.end_level = printed_number(values, "end_level", run_name);

  // The holding source delivers the charge of the node's own step, so its
  // current is negative then. A rising gate pushes charge out into the source.
  charge.start_self = capacitance("start state self capacitance", -net_charge("start") / step.size);
  charge.end_self = capacitance("end state self capacitance", -net_charge("end") / step.size);
  if (gate_coupled) {
    charge.mid_gate = capacitance("mid-edge gate coupling", net_charge("mid") / step.size);
    return charge;
  }
  double coupling = net_charge("mid") / step.size;
  if (!(std::fabs(coupling) <= uncoupled_limit))
    throw Error(run_name + ": a node that the switching gate does not reach takes " + spice_number(coupling) +
                " F of coupling from it");
  charge.mid_gate = 0;
  return charge;
}

StackNodeCapacitance sum_stack_nodes(const std::vector<std::string>& nodes,
                                     const std::vector<StackNodeCapacitance>& values, const std::string& run_name,
                                     const ChargeStep& step) {
  if (nodes.empty()) throw Error(run_name + ": no stack node to sum");
  if (nodes.size() != values.size())
    throw Error(run_name + ": " + std::to_string(nodes.size()) + " stack nodes but " + std::to_string(values.size()) +
                " measurements");

  // Refuse nodes whose free levels spread over more than half the charge
  // step, because their sum would then mix capacitances at different biases.
  double limit = step.size / 2;
  auto agree = [&](const char* state, double StackNodeCharge::*level) {
    size_t low = 0, high = 0;
    for (size_t k = 0; k < values.size(); ++k) {
      if (!std::isfinite(values[k].charge.*level))
        throw Error(run_name + ": " + state + " level of stack node " + nodes[k] + " is not finite");
      if (values[k].charge.*level < values[low].charge.*level) low = k;
      if (values[k].charge.*level > values[high].charge.*level) high = k;
    }
    double spread = values[high].charge.*level - values[low].charge.*level;
    if (!(spread <= limit))
      throw Error(run_name + ": stack nodes " + nodes[low] + " and " + nodes[high] + " sit at " +
                  spice_number(values[low].charge.*level) + " V and " + spice_number(values[high].charge.*level) +
                  " V in the " + state + " state, more than " + spice_number(limit) + " V apart");
  };
  agree("start", &StackNodeCharge::start_level);
  agree("end", &StackNodeCharge::end_level);

  // add every figure, and average the levels
  StackNodeCapacitance sum;
  for (const auto& value : values) {
    sum.junction += value.junction;
    sum.fixed_overlap += value.fixed_overlap;
    sum.coupling += value.coupling;
    sum.self_charge_cap += value.self_charge_cap;
    sum.gate_charge_cap += value.gate_charge_cap;
    sum.charge.start_level += value.charge.start_level / values.size();
    sum.charge.end_level += value.charge.end_level / values.size();
    sum.charge.start_self += value.charge.start_self;
    sum.charge.end_self += value.charge.end_self;
    sum.charge.mid_gate += value.charge.mid_gate;
  }
  return sum;
}

StackNodeRuns plan_stack_nodes(const SimulationSetup& setup, const Subcircuit& subcircuit, const ArcDrive& drive,
                               const std::vector<std::string>& nodes, const std::string& run_name) {
  if (nodes.empty()) throw Error(subcircuit.name + " " + drive.name() + ": no stack node to measure");
  for (size_t k = 0; k < nodes.size(); ++k)
    if (std::find(nodes.begin(), nodes.begin() + k, nodes[k]) != nodes.begin() + k)
      throw Error(subcircuit.name + " " + drive.name() + ": stack node " + nodes[k] + " is listed twice");

  // find the fingers of every node before any run
  auto written = written_diffusions(read_text(setup.netlist), subcircuit.name, setup.netlist);
  StackNodeRuns runs;
  runs.nodes = nodes;
  runs.name = run_name;
  runs.cell = drive.cell;
  auto& fingers = runs.fingers;
  for (const auto& node : nodes) fingers.push_back(stack_fingers(subcircuit, written, drive, node));

  // write one deck a node, which measures its charge and then its operating point
  for (size_t k = 0; k < nodes.size(); ++k) {
    std::string echoes;
    for (const auto& finger : fingers[k])
      for (const char* parameter : finger_parameters)
        echoes += "echo \"VALUE 0 " + finger_value_name(finger, parameter) + " $&@" + finger.path + "[" + parameter +
                  "]\"\n";
    std::string name = nodes.size() == 1 ? run_name : run_name + "_node" + std::to_string(k + 1);
    runs.jobs.push_back({name, stack_charge_deck(setup, drive, nodes[k], echoes)});
  }

  return runs;
}

StackNodeCapacitance read_stack_nodes(const StackNodeRuns& runs, const std::vector<SpiceOutput>& outputs) {
  const auto& nodes = runs.nodes;
  const auto& fingers = runs.fingers;
  const std::string& run_name = runs.name;
  if (outputs.size() != runs.jobs.size())
    throw Error("stack node run " + run_name + ": " + std::to_string(outputs.size()) + " outputs for " +
                std::to_string(runs.jobs.size()) + " runs");
  for (const auto& output : outputs) check_circuit(output, runs.cell);
  for (const auto& output : outputs)
    if (output.exit_code != 0)
      throw Error("stack node run " + output.name + " failed (ngspice exit " + std::to_string(output.exit_code) + ")");

  // read each node's sums and charges
  std::vector<StackNodeCapacitance> measured;
  for (size_t k = 0; k < nodes.size(); ++k) {
    const SpiceOutput& output = outputs.at(k);
    auto parsed = parse_values(output.log);
    auto found = parsed.find(0);
    if (found == parsed.end()) throw Error("stack node run " + output.name + " printed no values");
    StackNodeCapacitance result = read_stack_node(fingers[k], found->second, "stack node run " + output.name);
    result.charge = read_stack_node_charge(found->second, "stack node run " + output.name, {}, runs.gate_coupled);
    result.self_charge_cap = 0.5 * (result.charge.start_self + result.charge.end_self);
    result.gate_charge_cap = result.charge.mid_gate;
    measured.push_back(result);
  }
  return sum_stack_nodes(nodes, measured, "stack node run " + run_name);
}

StackNodeCapacitance measure_stack_nodes(const SimulationSetup& setup, const Subcircuit& subcircuit,
                                         const ArcDrive& drive, const std::vector<std::string>& nodes,
                                         const std::string& run_name) {
  StackNodeRuns runs = plan_stack_nodes(setup, subcircuit, drive, nodes, run_name);
  return read_stack_nodes(runs, run_ngspice(runs.jobs, setup.run_root, setup.spiceinit, 1));
}

StackNodeCapacitance measure_stack_node(const SimulationSetup& setup, const Subcircuit& subcircuit,
                                        const ArcDrive& drive, const std::string& node,
                                        const std::string& run_name) {
  return measure_stack_nodes(setup, subcircuit, drive, {node}, run_name);
}

}  // namespace zulu
