// Solver circuits
#include "solver/circuit.h"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "core/types.h"

namespace zulu::solver {

double VoltageSource::at(double time) const {
  const auto& times = waveform.time;
  const auto& values = waveform.value;
  if (time <= times.front()) return values.front();
  if (time >= times.back()) return values.back();
  size_t upper = std::upper_bound(times.begin(), times.end(), time) - times.begin();
  size_t lower = upper - 1;
  double fraction = (time - times[lower]) / (times[upper] - times[lower]);
  return values[lower] + fraction * (values[upper] - values[lower]);
}

int Circuit::add_node(const std::string& name) {
  if (name.empty()) throw Error("circuit: empty node name");
  if (name == "0") return ground;
  auto found = node_index_.find(name);
  if (found != node_index_.end()) return found->second;
  int index = static_cast<int>(node_names_.size());
  node_names_.push_back(name);
  node_index_.emplace(name, index);
  return index;
}

std::pair<int, int> Circuit::add_branch(const std::string& kind, const std::string& a, const std::string& b) {
  if (a == b) throw Error("circuit: " + kind + " connects node " + a + " to itself");
  return {add_node(a), add_node(b)};
}

void Circuit::add_resistor(const std::string& a, const std::string& b, double ohms) {
  if (!(std::isfinite(ohms) && ohms > 0))
    throw Error("circuit: resistor between " + a + " and " + b + " must be positive, got " + general_number(ohms, 6) +
                " ohm");
  auto [first, second] = add_branch("resistor", a, b);
  resistors_.push_back({first, second, 1 / ohms});
}

void Circuit::add_capacitor(const std::string& a, const std::string& b, double farads) {
  if (!(std::isfinite(farads) && farads >= 0))
    throw Error("circuit: capacitor between " + a + " and " + b + " must not be negative, got " +
                general_number(farads, 6) +
                " F");
  auto [first, second] = add_branch("capacitor", a, b);
  capacitors_.push_back({first, second, farads});
}

void Circuit::add_voltage_source(const std::string& name, const std::string& plus, const std::string& minus,
                                 double volts) {
  add_voltage_source(name, plus, minus, Trace{{0.0}, {volts}});
}

void Circuit::add_voltage_source(const std::string& name, const std::string& plus, const std::string& minus,
                                 const Trace& waveform) {
  if (name.empty()) throw Error("circuit: voltage source without a name");
  for (const auto& source : sources_)
    if (source.name == name) throw Error("circuit: voltage source " + name + " added twice");

  // check the waveform
  const auto& times = waveform.time;
  const auto& values = waveform.value;
  if (times.empty() || times.size() != values.size())
    throw Error("circuit: voltage source " + name + " needs as many values as times, and at least one");
  for (size_t i = 0; i < times.size(); ++i) {
    if (!std::isfinite(times[i]) || !std::isfinite(values[i]))
      throw Error("circuit: voltage source " + name + " has a value that is not a number at point " +
                  std::to_string(i + 1));
    if (i > 0 && !(times[i] > times[i - 1]))
      throw Error("circuit: voltage source " + name + " times must increase, " + general_number(times[i], 6) +
                  " s follows " +
                  general_number(times[i - 1], 6) + " s");
  }

  auto [first, second] = add_branch("voltage source " + name, plus, minus);
  sources_.push_back({name, first, second, waveform});
}

void Circuit::add_element(const std::string& name, std::shared_ptr<const Element> element,
                          const std::vector<std::string>& nodes) {
  if (!element) throw Error("circuit: element " + name + " is empty");
  size_t terminals = element->terminal_count();
  if (terminals == 0 || terminals > max_terminals)
    throw Error("circuit: element " + name + " has " + std::to_string(terminals) + " terminals, at most " +
                std::to_string(max_terminals) + " are allowed");
  if (nodes.size() != terminals)
    throw Error("circuit: element " + name + " has " + std::to_string(terminals) + " terminals but " +
                std::to_string(nodes.size()) + " nodes");

  ElementInstance instance{name, std::move(element), {}};
  for (const auto& node_name : nodes) instance.nodes.push_back(add_node(node_name));
  elements_.push_back(std::move(instance));
}

int Circuit::node(const std::string& name) const {
  if (name == "0") return ground;
  auto found = node_index_.find(name);
  if (found == node_index_.end()) throw Error("circuit: no node named " + name);
  return found->second;
}

size_t Circuit::source(const std::string& name) const {
  for (size_t i = 0; i < sources_.size(); ++i)
    if (sources_[i].name == name) return i;
  throw Error("circuit: no voltage source named " + name);
}

}  // namespace zulu::solver
