// Timing arcs and stacks
#pragma once

#include <map>
#include <string>
#include <vector>

#include "cell/netlist.h"
#include "core/types.h"

namespace zulu {

// Position of the switching device on the conducting path, counted from the
// output towards the rail. Parallel devices may sit beside a single device.
enum class StackPosition { single, upper, lower };

inline const char* position_name(StackPosition position) {
  switch (position) {
    case StackPosition::single: return "single";
    case StackPosition::upper: return "upper";
    default: return "lower";
  }
}

// Devices at one place on every conducting path of a network, counted from
// the output, with their fingers and width summed
struct DeviceGroup {
  std::vector<std::string> devices;  // merged devices of the cell, in netlist order
  int fingers = 0;
  double width = 0;  // metres
};

// An inner node off both paths that stays joined to the output through
// devices that are on, so it shares the output's charge through them. It is
// joined to the output itself or to a node nearer it (a stack node or another
// hanging node).
struct HangingNode {
  std::string node;
  std::string joined_to;
  std::vector<std::string> devices;  // merged devices between the two, in netlist order
  bool before = false, after = false;  // joined in the start and in the end state
};

struct ArcStage {
  std::string pin;
  Edge input_edge = Edge::rise, output_edge = Edge::fall;
  std::map<std::string, bool> side_states;  // other inputs
  Channel pulling = Channel::n;             // n pulls the output down
  StackPosition position = StackPosition::single;
  int depth = 1;                            // series devices on the path
  std::vector<std::string> path;            // devices of the first path, output to rail
  std::vector<std::string> stack_nodes;     // inner nodes of every parallel path, sorted
  // Conducting fingers of the pulling network after the edge and of the
  // opposing network before it, one group a place on the path, output to rail
  std::vector<DeviceGroup> pulling_groups, opposing_groups;
  // Inner nodes on the conducting paths of the same two networks, sorted
  std::vector<std::string> pulling_nodes, opposing_nodes;
  std::vector<HangingNode> hanging_nodes;  // sorted by node
  // With two stages the pin first drives an inner inverter whose output
  // (inner_input) gates the switching device described above.
  int stages = 1;
  std::string inner_input;
};

std::vector<ArcStage> timing_arcs(const CellNetlist& cell);

// Device roles of an arc and their conducting fingers. A network of one
// device in series gives the role pull or oppose, a series pair gives
// pull_upper and pull_lower (or oppose_...), and a deeper stack numbers its
// places from the output (pull_1, pull_2, ...).
struct DeviceRole {
  std::string name;
  Channel channel = Channel::n;
  DeviceGroup group;
};
std::vector<DeviceRole> device_roles(const ArcStage& stage);

}  // namespace zulu
