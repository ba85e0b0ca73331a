// Stack node capacitance
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "cell/netlist.h"
#include "spice/measure.h"

namespace zulu {

// Capacitance of a node inside a series stack at the arc's start state, read
// from the operating point of every finger with a diffusion at the node
struct StackNodeCapacitance {
  double junction = 0;       // F, diffusion junctions of every finger at the node
  double fixed_overlap = 0;  // F, overlap to gates that hold still
  double coupling = 0;       // F, overlap to the switching gate
  double fixed() const { return junction + fixed_overlap; }
};

StackNodeCapacitance measure_stack_node(const SimulationSetup& setup, const Subcircuit& subcircuit,
                                        const ArcDrive& drive, const std::string& node,
                                        const std::string& run_name);

// A finger with a diffusion at the node
struct StackFinger {
  std::string name;        // as the netlist writes it, e.g. X3
  std::string path;        // ngspice instance, e.g. m.xdut.x3.msky130_fd_pr__nfet_01v8
  bool drain = false;      // the node is the first diffusion of the netlist line
  bool source = false;     // the node is the second one
  bool switching = false;  // the gate is the switching pin
};

// Drain and source of every device of the cell in the order the netlist
// writes them, by device name. Subcircuit sorts each pair, so this order is
// read from the text that ngspice reads.
std::map<std::string, std::pair<std::string, std::string>> written_diffusions(const std::string& text,
                                                                              const std::string& cell,
                                                                              const std::string& source);

std::vector<StackFinger> stack_fingers(const Subcircuit& subcircuit,
                                       const std::map<std::string, std::pair<std::string, std::string>>& written,
                                       const ArcDrive& drive, const std::string& node);

// Name of one printed operating point value, e.g. x3_capbd
std::string finger_value_name(const StackFinger& finger, const std::string& parameter);

// Sum the values printed by decks/stack_node.sp
StackNodeCapacitance read_stack_node(const std::vector<StackFinger>& fingers,
                                     const std::map<std::string, std::string>& values, const std::string& run_name);

}  // namespace zulu
