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

std::string rail_node(const std::string& port) {
  if (port == "VPWR" || port == "VPB") return "vpwr";
  if (port == "VGND" || port == "VNB") return "vgnd";
  return port;
}

bool starts_high(const ArcDrive& drive, const std::string& input) {
  if (input == drive.pin) return drive.input_edge == Edge::fall;
  auto state = drive.side_states.find(input);
  if (state == drive.side_states.end())
    throw Error(drive.cell + " " + drive.name() + ": no side state for input " + input);
  return state->second;
}

double finger_value(const StackFinger& finger, const std::string& parameter,
                    const std::map<std::string, std::string>& values, const std::string& run_name) {
  std::string name = finger_value_name(finger, parameter);
  std::string where = run_name + ": " + parameter + " of " + finger.name + " (" + finger.path + ")";
  auto found = values.find(name);
  if (found == values.end() || found->second.empty()) throw Error(where + " not printed");
  const std::string& text = found->second;
  char* end = nullptr;
  double value = std::strtod(text.c_str(), &end);
  if (end == text.c_str() || *end != '\0') throw Error(where + " unreadable: '" + text + "'");
  if (!std::isfinite(value)) throw Error(where + " is not finite: " + text);
  if (value < 0) throw Error(where + " is negative: " + text);
  return value;
}

}  // namespace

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
    auto line = written.find(device.name);
    if (line == written.end()) throw Error(at + ": device " + device.name + " is not in the netlist text");
    auto [drain, source] = line->second;
    if (std::minmax(drain, source) != std::minmax(device.diffusion_a, device.diffusion_b))
      throw Error(at + ": device " + device.name + " connects " + drain + " and " + source +
                  " in the netlist text but " + device.diffusion_a + " and " + device.diffusion_b +
                  " in the subcircuit");
    if (!is_word(device.name) || std::toupper(static_cast<unsigned char>(device.name[0])) != 'X')
      throw Error(at + ": device name " + device.name + " is not an X instance name ngspice can be asked about");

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

StackNodeCapacitance measure_stack_node(const SimulationSetup& setup, const Subcircuit& subcircuit,
                                        const ArcDrive& drive, const std::string& node,
                                        const std::string& run_name) {
  auto written = written_diffusions(read_text(setup.netlist), subcircuit.name, setup.netlist);
  auto fingers = stack_fingers(subcircuit, written, drive, node);

  // hold every input at its level before the edge
  std::string sources;
  for (const auto& input : drive.inputs)
    sources += "v_" + input + " " + input + " 0 " + spice_number(starts_high(drive, input) ? setup.vdd : 0.0) + "\n";
  std::string ports;
  for (const auto& port : drive.ports) ports += rail_node(port) + " ";

  // print both sides of every finger at the node
  std::string echoes;
  for (const auto& finger : fingers)
    for (const char* parameter : finger_parameters)
      echoes += "echo \"VALUE 0 " + finger_value_name(finger, parameter) + " $&@" + finger.path + "[" + parameter +
                "]\"\n";

  std::map<std::string, std::string> values{
      {"cell", drive.cell},     {"node", node},          {"arc", drive.name()},
      {"models", setup.models}, {"netlist", setup.netlist}, {"vdd", spice_number(setup.vdd)},
      {"input_sources", sources}, {"ports", ports},      {"echoes", echoes},
  };
  std::string deck = fill_template(read_text(setup.deck_folder + "/stack_node.sp"), values, "decks/stack_node.sp");
  auto outputs = run_ngspice({{run_name, deck}}, setup.run_root, setup.spiceinit, 1);
  if (outputs.at(0).exit_code != 0)
    throw Error("stack node run " + run_name + " failed (ngspice exit " + std::to_string(outputs[0].exit_code) + ")");
  auto parsed = parse_values(outputs[0].log);
  auto found = parsed.find(0);
  if (found == parsed.end()) throw Error("stack node run " + run_name + " printed no values");
  return read_stack_node(fingers, found->second, "stack node run " + run_name);
}

}  // namespace zulu
