// Solver circuits
#pragma once

#include <memory>
#include <string>
#include <unordered_map>
#include <vector>

#include "core/waveform.h"
#include "solver/element.h"

namespace zulu::solver {

// Node index of "0"
constexpr int ground = -1;

struct Resistor {
  int a = ground, b = ground;
  double conductance = 0;
};

struct Capacitor {
  int a = ground, b = ground;
  double capacitance = 0;
};

// Voltage of plus over minus, linear between the points of its waveform and
// held at the first and last value outside them
struct VoltageSource {
  std::string name;
  int plus = ground, minus = ground;
  Trace waveform;

  double at(double time) const;
};

struct ElementInstance {
  std::string name;
  std::shared_ptr<const Element> element;
  std::vector<int> nodes;  // one a terminal
};

// Nodes are named and added on first use. Every add checks its values and
// throws Error naming what is wrong.
class Circuit {
 public:
  void add_resistor(const std::string& a, const std::string& b, double ohms);
  void add_capacitor(const std::string& a, const std::string& b, double farads);
  void add_voltage_source(const std::string& name, const std::string& plus, const std::string& minus, double volts);
  void add_voltage_source(const std::string& name, const std::string& plus, const std::string& minus,
                          const Trace& waveform);
  void add_element(const std::string& name, std::shared_ptr<const Element> element,
                   const std::vector<std::string>& nodes);

  // Index of a node, ground for "0"; throws Error for a name the circuit lacks
  int node(const std::string& name) const;
  size_t source(const std::string& name) const;

  size_t node_count() const { return node_names_.size(); }
  const std::string& node_name(int index) const { return node_names_.at(index); }
  const std::vector<Resistor>& resistors() const { return resistors_; }
  const std::vector<Capacitor>& capacitors() const { return capacitors_; }
  const std::vector<VoltageSource>& sources() const { return sources_; }
  const std::vector<ElementInstance>& elements() const { return elements_; }

 private:
  int add_node(const std::string& name);
  std::pair<int, int> add_branch(const std::string& kind, const std::string& a, const std::string& b);

  std::vector<std::string> node_names_;
  std::unordered_map<std::string, int> node_index_;
  std::vector<Resistor> resistors_;
  std::vector<Capacitor> capacitors_;
  std::vector<VoltageSource> sources_;
  std::vector<ElementInstance> elements_;
};

}  // namespace zulu::solver
