// Stage charges at the output
#include "spice/stage_charge.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <set>

#include "spice/template.h"

namespace zulu {

namespace {

// Sweep step of the pin for the channel charge. The overlap capacitance is
// smooth in the gate voltage, and on nand2_8 A-Y-fall 10 mV gave the same
// six printed digits.
constexpr double sweep_step = 50e-3;  // V

std::string lower(std::string text) {
  for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::string rail_of(Channel channel) { return channel == Channel::n ? "VGND" : "VPWR"; }

// ngspice path of a finger in one copy of the cell
std::string finger_path(const LoneFinger& finger, const std::string& tag) {
  return "m.x" + tag + "." + lower(finger.name) + ".m" + lower(finger.model);
}

// Node of the cell as a copy sees it: the output carries the copy's tag,
// rails are shared and inner nodes take the copy's path
std::string copy_node(const ArcDrive& drive, const std::string& node, const std::string& tag) {
  if (node == drive.output) return drive.output + "_" + tag;
  if (std::find(drive.ports.begin(), drive.ports.end(), node) == drive.ports.end()) return "x" + tag + "." + node;
  if (rail_node(node) == node) throw Error(drive.cell + " " + drive.name() + ": port " + node + " is not a rail");
  return rail_node(node);
}

// Hold every inner node of copy `tag` at its level in copy `free_tag`
std::string holds(const std::vector<std::string>& nodes, const std::string& tag, const std::string& free_tag) {
  std::string lines;
  for (size_t k = 0; k < nodes.size(); ++k) {
    std::string hold = "hold_" + tag + "_" + std::to_string(k + 1);
    lines += "e_" + tag + "_" + std::to_string(k + 1) + " " + hold + " 0 x" + free_tag + "." + nodes[k] + " 0 1\n";
    lines += "v_" + tag + "_" + std::to_string(k + 1) + " x" + tag + "." + nodes[k] + " " + hold + " 0\n";
  }
  return lines;
}

double capacitance(double value, const std::string& where) {
  if (!std::isfinite(value)) throw Error(where + " is not finite");
  if (value < 0) throw Error(where + " is negative: " + spice_number(value) + " F");
  if (value == 0) throw Error(where + " is zero");
  return value;
}

double positive(double value, const std::string& where, const std::string& unit) {
  if (!(value > 0)) throw Error(where + " is not positive: " + spice_number(value) + " " + unit);
  return value;
}

}  // namespace

Channel lone_channel(const ArcStage& stage, const std::optional<ArcStage>& stack) {
  Channel stacked = stack ? stack->pulling : stage.pulling;
  return stacked == Channel::n ? Channel::p : Channel::n;
}

bool pin_touches_output(const Subcircuit& subcircuit, const ArcDrive& drive) {
  for (const auto& device : subcircuit.devices)
    if (device.gate == drive.pin && (device.diffusion_a == drive.output || device.diffusion_b == drive.output))
      return true;
  return false;
}

std::vector<std::string> inner_nets(const Subcircuit& subcircuit) {
  std::set<std::string> nets;
  for (const auto& device : subcircuit.devices)
    for (const auto* net : {&device.gate, &device.diffusion_a, &device.diffusion_b, &device.bulk}) nets.insert(*net);
  for (const auto& capacitor : subcircuit.capacitors) nets.insert({capacitor.a, capacitor.b});
  for (const auto& resistor : subcircuit.resistors) nets.insert({resistor.a, resistor.b});
  for (const auto& port : subcircuit.ports) nets.erase(port);
  nets.erase("0");
  return {nets.begin(), nets.end()};
}

std::vector<LoneFinger> lone_fingers(const Subcircuit& subcircuit,
                                     const std::map<std::string, std::pair<std::string, std::string>>& written,
                                     const ArcDrive& drive, Channel channel) {
  std::string at = subcircuit.name + " " + drive.name() + " lone " + channel_name(channel) + " device";
  if (drive.cell != subcircuit.name) throw Error(at + ": the arc belongs to " + drive.cell);
  std::string rail = rail_of(channel);

  std::vector<LoneFinger> fingers;
  for (const auto& device : subcircuit.devices) {
    if (device.channel != channel || device.gate != drive.pin) continue;

    // take the diffusion at Y, or else the one away from the rail
    std::string node, other;
    if (device.diffusion_a == drive.output || device.diffusion_b == drive.output)
      node = drive.output;
    else if (device.diffusion_a == rail || device.diffusion_b == rail)
      node = device.diffusion_a == rail ? device.diffusion_b : device.diffusion_a;
    else
      throw Error(at + ": finger " + device.name + " connects " + device.diffusion_a + " and " + device.diffusion_b +
                  ", neither of them " + drive.output + " or " + rail);
    other = device.diffusion_a == node ? device.diffusion_b : device.diffusion_a;
    if (other == node) throw Error(at + ": finger " + device.name + " has both diffusions on " + node);

    auto [drain, source] = written_pair(written, device, at);

    LoneFinger finger;
    finger.name = device.name;
    finger.model = device.model;
    finger.node = node;
    finger.other = other;
    finger.written_drain = drain == node;
    finger.channel = device.channel;
    finger.width = device.width;
    fingers.push_back(finger);
  }
  if (fingers.empty()) throw Error(at + ": no finger of the pin");
  return fingers;
}

std::string lone_value_name(const LoneFinger& finger, const std::string& what, bool rail) {
  return lower(finger.name) + "_" + what + (rail ? "_rail" : "_mid");
}

std::string stage_charge_deck(const SimulationSetup& setup, const ArcDrive& drive,
                              const std::vector<std::string>& inner_nodes, const std::vector<LoneFinger>& fingers,
                              const ChargeStep& step) {
  auto level = [&](bool high) { return spice_number(high ? setup.vdd : 0.0); };
  std::string half = spice_number(setup.vdd / 2);
  if (std::find(drive.inputs.begin(), drive.inputs.end(), drive.pin) == drive.inputs.end())
    throw Error(drive.cell + " " + drive.name() + ": pin " + drive.pin + " is not an input");
  if (fingers.empty()) throw Error(drive.cell + " " + drive.name() + ": no lone finger to sweep");

  // set the inputs of each state
  std::vector<std::pair<std::string, std::string>> start, end, mid, mid_stepped;
  for (const auto& input : drive.inputs) {
    start.emplace_back(input, level(input_starts_high(drive, input)));
    end.emplace_back(input, level(input_ends_high(drive, input)));
    bool pin = input == drive.pin;
    mid.emplace_back(input, pin ? half : level(input_starts_high(drive, input)));
    mid_stepped.emplace_back(
        input, pin ? "pwl(0 " + half + " " + spice_number(step.ramp_start) + " " + half + " " +
                         spice_number(step.ramp_end) + " " + spice_number(setup.vdd / 2 + step.size) + ")"
                   : level(input_starts_high(drive, input)));
  }

  // Step Y from its rail into the rails, the way the edge moves it. BSIM4's
  // capacitances change with the sign of VDS, and with its pMOS on at VDS = 0
  // inv_2 gives an AC CO of 2.49 fF 5 mV below VDD, 1.98 fF at VDD and
  // 1.47 fF 5 mV above it.
  double start_rail = drive.output_edge == Edge::fall ? setup.vdd : 0.0;
  double final_rail = drive.output_edge == Edge::rise ? setup.vdd : 0.0;
  auto stepped = [&](double rail) {
    double target = rail > 0 ? rail - step.size : rail + step.size;
    return "pwl(0 " + spice_number(rail) + " " + spice_number(step.ramp_start) + " " + spice_number(rail) + " " +
           spice_number(step.ramp_end) + " " + spice_number(target) + ")";
  };

  // measure the free levels of the inner nodes
  std::string levels;
  for (size_t k = 0; k < inner_nodes.size(); ++k)
    for (const char* state : {"start", "end", "mid", "channel"}) {
      std::string name = std::string(state) + "_level_" + std::to_string(k + 1);
      levels += "meas tran " + name + " find v(x" + state + "_free." + inner_nodes[k] + ") at=" +
                spice_number(step.before) + "\necho \"VALUE 0 " + name + " $&" + name + "\"\n";
    }

  // sweep the pin of each channel copy and read its lone fingers
  std::string saved, sweeps;
  for (bool rail : {true, false}) {
    std::string tag = rail ? "channel_rail" : "channel_mid";
    sweeps += "dc v_" + drive.pin + "_" + tag + " 0 " + spice_number(setup.vdd) + " " + spice_number(sweep_step) + "\n";
    for (const auto& finger : fingers) {
      bool on_high = finger.channel == Channel::n;
      std::string path = finger_path(finger, tag);
      std::string on = on_high ? spice_number(setup.vdd) : "0";
      std::string off = on_high ? "0" : spice_number(setup.vdd);

      // ngspice gives qd and qs by the device's electrical roles, not by the
      // written terminals, so both are read and the reader picks one by the
      // levels of the diffusions. The overlap capacitances follow the written
      // terminals.
      std::string drain = "@" + path + "[qd]", source = "@" + path + "[qs]";
      std::string overlap = "@" + path + "[" + (finger.written_drain ? "cgdo" : "cgso") + "]";
      std::string overdrive = "@" + path + "[vgsteff]";
      std::string near = "v(" + copy_node(drive, finger.node, tag) + ")";
      std::string far = "v(" + copy_node(drive, finger.other, tag) + ")";
      saved += " " + drain + " " + source + " " + overlap + " " + overdrive + " " + near + " " + far;
      auto measure = [&](const std::string& what, const std::string& how) {
        std::string name = lone_value_name(finger, what, rail);
        sweeps += "meas dc " + name + " " + how + "\necho \"VALUE 0 " + name + " $&" + name + "\"\n";
      };
      measure("drain_on", "find " + drain + " at=" + on);
      measure("drain_off", "find " + drain + " at=" + off);
      measure("source_on", "find " + source + " at=" + on);
      measure("source_off", "find " + source + " at=" + off);
      measure("overlap", "integ " + overlap + " from=0 to=" + spice_number(setup.vdd));
      measure("overdrive", "find " + overdrive + " at=" + on);
      measure("near", "find " + near + " at=" + on);
      measure("far", "find " + far + " at=" + on);
    }
  }

  std::map<std::string, std::string> values{
      {"cell", drive.cell},
      {"arc", drive.name()},
      {"models", setup.models},
      {"netlist", setup.netlist},
      {"vdd", spice_number(setup.vdd)},
      {"output", drive.output},
      {"start_free", cell_copy(drive, "start_free", start, spice_number(start_rail))},
      {"end_free", cell_copy(drive, "end_free", end, spice_number(final_rail))},
      {"mid_free", cell_copy(drive, "mid_free", mid, half)},
      {"channel_free", cell_copy(drive, "channel_free", start, half)},
      {"start", cell_copy(drive, "start", start, stepped(start_rail)) + holds(inner_nodes, "start", "start_free")},
      {"end", cell_copy(drive, "end", end, stepped(final_rail)) + holds(inner_nodes, "end", "end_free")},
      {"mid", cell_copy(drive, "mid", mid_stepped, half) + holds(inner_nodes, "mid", "mid_free")},
      {"channel_rail", cell_copy(drive, "channel_rail", start, spice_number(start_rail)) +
                           holds(inner_nodes, "channel_rail", "start_free")},
      {"channel_mid", cell_copy(drive, "channel_mid", start, half) + holds(inner_nodes, "channel_mid", "channel_free")},
      {"time_step", spice_number(step.time_step)},
      {"stop", spice_number(step.stop)},
      {"before", spice_number(step.before)},
      {"after", spice_number(step.after)},
      {"levels", levels},
      {"saved", saved},
      {"sweeps", sweeps},
  };
  return fill_template(read_text(setup.deck_folder + "/stage_charge.sp"), values, "decks/stage_charge.sp");
}

StageCharges read_stage_charge_values(const std::map<std::string, std::string>& values, const StageChargeRuns& runs,
                                      const std::string& run_name) {
  const auto& inner_nodes = runs.inner_nodes;
  const auto& fingers = runs.fingers;
  const auto& step = runs.step;
  if (fingers.empty()) throw Error(run_name + ": no lone finger");
  StageCharges charges;
  charges.inner_nodes = inner_nodes;

  // Y's source delivers the charge of a step up from 0 and takes in that of
  // a step down from VDD
  double start_step = runs.output_starts_high ? -step.size : step.size;
  double end_step = -start_step;
  charges.output_cap_start =
      capacitance(-step_charge(values, "start", run_name, step) / start_step, run_name + ": start state CO");
  charges.output_cap_end =
      capacitance(-step_charge(values, "end", run_name, step) / end_step, run_name + ": end state CO");

  // A pin that gates no finger at Y moves no charge there while every inner
  // node is held. Its step then leaves the rounding of the six printed
  // digits of the charge and the currents, which is taken as zero.
  charges.miller_coupled = runs.miller_coupled;
  double miller = step_charge(values, "mid", run_name, step);
  if (runs.miller_coupled) {
    charges.miller_cap = capacitance(miller / step.size, run_name + ": CM");
  } else {
    double printed = std::fabs(printed_number(values, "mid_charge", run_name)) +
                     std::fabs(printed_number(values, "mid_before", run_name)) * (step.after - step.before) +
                     std::fabs(printed_number(values, "mid_after", run_name)) * (step.after - step.before);
    if (!(std::fabs(miller) <= 1e-5 * printed))
      throw Error(run_name + ": CM is " + spice_number(miller / step.size) +
                  " F although the pin gates no finger at Y");
    charges.miller_cap = 0;
  }

  // read the free levels of the inner nodes
  for (size_t k = 0; k < inner_nodes.size(); ++k) {
    auto read = [&](const char* state) {
      return printed_number(values, std::string(state) + "_level_" + std::to_string(k + 1), run_name);
    };
    charges.start_levels.push_back(read("start"));
    charges.end_levels.push_back(read("end"));
    charges.mid_levels.push_back(read("mid"));
    charges.channel_levels.push_back(read("channel"));
  }

  // add the fingers' swings, and weigh their overdrives and drains by width
  double width = 0;
  for (const auto& finger : fingers) {
    charges.lone_fingers.push_back(finger.name);
    width += finger.width;
    for (bool rail : {true, false}) {
      std::string where =
          run_name + ": lone finger " + finger.name + (rail ? " with Y at its rail" : " with Y halfway");
      auto read = [&](const char* what) {
        return printed_number(values, lone_value_name(finger, what, rail), run_name);
      };

      // take the charge of the side nearer Y, which is the electrical drain
      // when it sits above the other side for an nMOS or below it for a pMOS
      double near = read("near"), far = read("far");
      double drain_swing = read("drain_off") - read("drain_on");
      double source_swing = read("source_off") - read("source_on");
      bool drain = finger.channel == Channel::n ? near >= far : near <= far;
      double swing = positive(drain ? drain_swing : source_swing, where + ", channel charge swing", "C");
      double overlap = positive(read("overlap"), where + ", overlap charge", "C");
      double overdrive = positive(read("overdrive"), where + ", overdrive", "V");
      (rail ? charges.channel_charge_rail : charges.channel_charge_mid) += swing;
      (rail ? charges.overlap_charge_rail : charges.overlap_charge_mid) += overlap;
      (rail ? charges.overdrive_rail : charges.overdrive_mid) += overdrive * finger.width;
      (rail ? charges.drain_level_rail : charges.drain_level_mid) += near * finger.width;
    }
  }
  positive(width, run_name + ": width of the lone fingers", "m");
  charges.overdrive_rail /= width;
  charges.overdrive_mid /= width;
  charges.drain_level_rail /= width;
  charges.drain_level_mid /= width;
  return charges;
}

StageChargeRuns plan_stage_charges(const SimulationSetup& setup, const Subcircuit& subcircuit,
                                   const ArcDrive& drive, Channel lone, const std::string& run_name,
                                   const ChargeStep& step) {
  StageChargeRuns runs;
  runs.name = run_name;
  runs.cell = drive.cell;
  runs.step = step;
  runs.inner_nodes = inner_nets(subcircuit);
  runs.miller_coupled = pin_touches_output(subcircuit, drive);
  runs.output_starts_high = drive.output_edge == Edge::fall;
  runs.fingers = lone_fingers(subcircuit, written_diffusions(read_text(setup.netlist), subcircuit.name, setup.netlist),
                              drive, lone);
  runs.jobs.push_back({run_name, stage_charge_deck(setup, drive, runs.inner_nodes, runs.fingers, step)});
  return runs;
}

StageCharges read_stage_charges(const StageChargeRuns& runs, const std::vector<SpiceOutput>& outputs) {
  if (outputs.size() != runs.jobs.size())
    throw Error("stage charge run " + runs.name + ": " + std::to_string(outputs.size()) + " outputs for " +
                std::to_string(runs.jobs.size()) + " runs");
  const SpiceOutput& output = outputs.front();
  check_circuit(output, runs.cell);
  if (output.exit_code != 0)
    throw Error("stage charge run " + output.name + " failed (ngspice exit " + std::to_string(output.exit_code) + ")");
  auto parsed = parse_values(output.log);
  auto found = parsed.find(0);
  if (found == parsed.end()) throw Error("stage charge run " + output.name + " printed no values");
  return read_stage_charge_values(found->second, runs, "stage charge run " + output.name);
}

StageCharges measure_stage_charges(const SimulationSetup& setup, const Subcircuit& subcircuit,
                                   const ArcDrive& drive, Channel lone, const std::string& run_name,
                                   const ChargeStep& step) {
  StageChargeRuns runs = plan_stage_charges(setup, subcircuit, drive, lone, run_name, step);
  return read_stage_charges(runs, run_ngspice(runs.jobs, setup.run_root, setup.spiceinit, 1));
}

}  // namespace zulu
