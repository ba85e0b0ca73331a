// Timing arcs and stacks
#include "cell/arcs.h"

#include <algorithm>
#include <set>

namespace zulu {

namespace {

constexpr std::size_t kPathLimit = 4096;

struct Path {
  std::vector<std::size_t> devices;
  std::vector<std::string> nodes;  // between output and rail
};

std::string describe_state(const std::string& pin, Edge edge, const std::map<std::string, bool>& side) {
  std::string text = pin + " " + edge_name(edge);
  for (const auto& [name, value] : side) text += " " + name + "=" + (value ? "1" : "0");
  return text;
}

bool is_port(const CellNetlist& cell, const std::string& node) {
  return node == cell.output || node == cell.power || node == cell.ground || node == cell.nwell ||
         node == cell.pwell || std::find(cell.inputs.begin(), cell.inputs.end(), node) != cell.inputs.end();
}

// Every simple path of conducting devices from the output to the rail that
// passes through no other port.
std::vector<Path> conducting_paths(const CellNetlist& cell, Channel channel, const std::string& rail,
                                   const std::map<std::string, bool>& nodes, const std::string& label) {
  std::vector<bool> conducting;
  for (const auto& device : cell.devices) {
    auto gate = nodes.find(device.gate);
    conducting.push_back(device.channel == channel && gate != nodes.end() &&
                         gate->second == (channel == Channel::n));
  }

  std::vector<Path> paths;
  Path current;
  std::set<std::string> visited = {cell.output};
  auto walk = [&](auto&& self, const std::string& node) -> void {
    for (std::size_t i = 0; i < cell.devices.size(); ++i) {
      if (!conducting[i]) continue;
      const auto& device = cell.devices[i];
      std::string other;
      if (device.diffusion_a == node) other = device.diffusion_b;
      else if (device.diffusion_b == node) other = device.diffusion_a;
      else continue;

      current.devices.push_back(i);
      if (other == rail) {
        paths.push_back(current);
        if (paths.size() > kPathLimit)
          throw Error("cell " + cell.name + " has too many conducting paths for " + label);
      } else if (!is_port(cell, other) && visited.insert(other).second) {
        current.nodes.push_back(other);
        self(self, other);
        current.nodes.pop_back();
        visited.erase(other);
      }
      current.devices.pop_back();
    }
  };
  walk(walk, cell.output);
  return paths;
}

// Group the devices of parallel paths of one depth by their place from the
// output. a21oi_2 pulls down through two stacks side by side, so its upper
// group holds the upper device of each.
std::vector<DeviceGroup> place_groups(const CellNetlist& cell, const std::vector<Path>& paths,
                                      const std::string& network, const std::string& label) {
  const std::size_t depth = paths.front().devices.size();
  for (const auto& path : paths)
    if (path.devices.size() != depth)
      throw Error("cell " + cell.name + ", " + label + ": the " + network + " network's paths differ in depth (" +
                  std::to_string(depth) + " against " + std::to_string(path.devices.size()) + ")");

  std::vector<DeviceGroup> groups(depth);
  for (std::size_t place = 0; place < depth; ++place) {
    std::set<std::size_t> members;
    for (const auto& path : paths) members.insert(path.devices[place]);
    for (auto index : members) {
      const auto& device = cell.devices[index];
      groups[place].devices.push_back(device.name);
      groups[place].fingers += device.fingers;
      groups[place].width += device.width;
    }
  }
  return groups;
}

// Position, depth and driver of the one device on the path whose gate changed
ArcStage stage_on_path(const CellNetlist& cell, const Path& path, const std::string& pin,
                       const std::map<std::string, bool>& before, const std::map<std::string, bool>& after,
                       const std::string& label) {
  ArcStage stage;
  std::vector<std::size_t> switched;
  for (std::size_t k = 0; k < path.devices.size(); ++k) {
    const auto& gate = cell.devices[path.devices[k]].gate;
    auto old_value = before.find(gate);
    if (old_value == before.end() || old_value->second != after.at(gate)) switched.push_back(k);
  }
  std::string names;
  for (auto index : path.devices) names += " " + cell.devices[index].name;
  if (switched.size() != 1)
    throw Error("cell " + cell.name + ", " + label + ": path" + names + " has " +
                std::to_string(switched.size()) + " switching devices, expected exactly one");

  // place the switching device
  const std::size_t index = switched.front();
  stage.depth = static_cast<int>(path.devices.size());
  if (stage.depth == 1)
    stage.position = StackPosition::single;
  else if (index == 0)
    stage.position = StackPosition::upper;
  else if (index + 1 == path.devices.size())
    stage.position = StackPosition::lower;
  else
    throw Error("cell " + cell.name + ", " + label + ": switching device sits inside a stack of " +
                std::to_string(stage.depth) + " (" + names.substr(1) + ")");

  // find what drives its gate
  const auto& device = cell.devices[path.devices[index]];
  if (device.gate != pin) {
    bool inner = std::find(cell.inner_nodes.begin(), cell.inner_nodes.end(), device.gate) !=
                 cell.inner_nodes.end();
    bool driven_by_pin = std::any_of(cell.devices.begin(), cell.devices.end(), [&](const Device& driver) {
      return driver.gate == pin && (driver.diffusion_a == device.gate || driver.diffusion_b == device.gate);
    });
    if (!inner || !driven_by_pin)
      throw Error("cell " + cell.name + ", " + label + ": device " + device.name + " switches through " +
                  device.gate + ", which " + pin + " does not drive directly");
    stage.stages = 2;
    stage.inner_input = device.gate;
  }

  for (auto k : path.devices) stage.path.push_back(cell.devices[k].name);
  return stage;
}

std::vector<std::string> path_nodes(const std::vector<Path>& paths) {
  std::set<std::string> nodes;
  for (const auto& path : paths) nodes.insert(path.nodes.begin(), path.nodes.end());
  return {nodes.begin(), nodes.end()};
}

// Nodes reached from the output through devices that are on in one state,
// without passing a port
struct StateWalk {
  std::string name;  // start or end
  std::vector<bool> on;
  std::set<std::string> reached;
};

StateWalk walk_state(const CellNetlist& cell, const std::map<std::string, bool>& nodes, const std::string& name,
                     const std::string& label) {
  StateWalk walk;
  walk.name = name;
  walk.on.assign(cell.devices.size(), false);
  walk.reached = {cell.output};
  std::vector<std::string> frontier = {cell.output};
  while (!frontier.empty()) {
    std::string node = frontier.back();
    frontier.pop_back();
    for (std::size_t i = 0; i < cell.devices.size(); ++i) {
      const auto& device = cell.devices[i];
      if (device.diffusion_a != node && device.diffusion_b != node) continue;

      // A device whose gate floats may or may not join its far node, so it is
      // refused rather than taken as off.
      auto gate = nodes.find(device.gate);
      if (gate == nodes.end())
        throw Error("cell " + cell.name + ", " + label + ": device " + device.name + " on node " + node +
                    " has gate " + device.gate + ", which does not settle in the " + name + " state");
      walk.on[i] = gate->second == (device.channel == Channel::n);
      if (!walk.on[i]) continue;

      const std::string& other = device.diffusion_a == node ? device.diffusion_b : device.diffusion_a;
      if (!is_port(cell, other) && walk.reached.insert(other).second) frontier.push_back(other);
    }
  }
  return walk;
}

// Every inner node that is joined to the output in the start or the end state
// and lies on neither path. Each must hang from exactly one nearer node, so a
// stage can give it the resistance of the devices between the two.
std::vector<HangingNode> hanging_nodes(const CellNetlist& cell, const ArcStage& stage,
                                       const std::map<std::string, bool>& before,
                                       const std::map<std::string, bool>& after, const std::string& label) {
  const StateWalk walks[] = {walk_state(cell, before, "start", label), walk_state(cell, after, "end", label)};

  // collect the nodes off both paths
  std::set<std::string> on_path(stage.pulling_nodes.begin(), stage.pulling_nodes.end());
  on_path.insert(stage.opposing_nodes.begin(), stage.opposing_nodes.end());
  std::set<std::string> hanging;
  for (const auto& walk : walks)
    for (const auto& node : walk.reached)
      if (node != cell.output && !on_path.count(node)) hanging.insert(node);
  if (hanging.empty()) return {};

  // refuse a hanging node that reaches a port, which is a path of its own
  for (const auto& walk : walks)
    for (std::size_t i = 0; i < cell.devices.size(); ++i) {
      if (!walk.on[i]) continue;
      const auto& device = cell.devices[i];
      for (const auto& [node, other] : {std::pair{device.diffusion_a, device.diffusion_b},
                                        std::pair{device.diffusion_b, device.diffusion_a}})
        if (hanging.count(node) && walk.reached.count(node) && is_port(cell, other) && other != cell.output)
          throw Error("cell " + cell.name + ", " + label + ": node " + node + " is joined to " + cell.output +
                      " and reaches " + other + " through " + device.name + " in the " + walk.name +
                      " state, a path that neither network holds");
    }

  // join the reached nodes by every device that is on in either state
  std::map<std::string, std::vector<std::pair<std::string, std::size_t>>> joins;
  for (std::size_t i = 0; i < cell.devices.size(); ++i) {
    const auto& device = cell.devices[i];
    bool joined = false;
    for (const auto& walk : walks)
      joined = joined || (walk.on[i] && walk.reached.count(device.diffusion_a) && walk.reached.count(device.diffusion_b));
    if (!joined || device.diffusion_a == device.diffusion_b) continue;
    joins[device.diffusion_a].push_back({device.diffusion_b, i});
    joins[device.diffusion_b].push_back({device.diffusion_a, i});
  }

  // count steps from the output
  std::map<std::string, int> steps = {{cell.output, 0}};
  std::vector<std::string> level = {cell.output};
  while (!level.empty()) {
    std::vector<std::string> next;
    for (const auto& node : level)
      for (const auto& [other, index] : joins[node])
        if (steps.emplace(other, steps[node] + 1).second) next.push_back(other);
    level = next;
  }

  // hang each node from its nearest neighbour, and refuse any other route
  std::map<std::string, std::string> joined_to;
  for (const auto& node : hanging) {
    const auto& neighbours = joins.at(node);
    auto nearest = std::min_element(neighbours.begin(), neighbours.end(), [&](const auto& left, const auto& right) {
      return steps.at(left.first) < steps.at(right.first);
    });
    joined_to[node] = nearest->first;
  }
  for (const auto& node : hanging)
    for (const auto& [other, index] : joins[node]) {
      bool parent = other == joined_to[node];
      bool child = hanging.count(other) && joined_to[other] == node;
      if (!parent && !child)
        throw Error("cell " + cell.name + ", " + label + ": hanging node " + node + " is joined to " +
                    joined_to[node] + " and also to " + other + " through " + cell.devices[index].name +
                    ", a second route to " + cell.output);
    }

  std::vector<HangingNode> result;
  for (const auto& node : hanging) {
    HangingNode entry{node, joined_to[node], {}, walks[0].reached.count(node) > 0, walks[1].reached.count(node) > 0};
    std::set<std::size_t> indices;
    for (const auto& [other, index] : joins[node])
      if (other == entry.joined_to) indices.insert(index);
    for (auto index : indices) entry.devices.push_back(cell.devices[index].name);
    result.push_back(entry);
  }
  return result;
}

ArcStage describe_arc(const CellNetlist& cell, const std::string& pin, Edge input_edge,
                      const std::map<std::string, bool>& side, bool output_after,
                      const std::map<std::string, bool>& before, const std::map<std::string, bool>& after) {
  const std::string label = describe_state(pin, input_edge, side);
  const Edge output_edge = output_after ? Edge::rise : Edge::fall;
  const Channel pulling = output_after ? Channel::p : Channel::n;
  const std::string& rail = output_after ? cell.power : cell.ground;

  auto paths = conducting_paths(cell, pulling, rail, after, label);
  if (paths.empty())
    throw Error("cell " + cell.name + ", " + label + ": no " + channel_name(pulling) + " path from " +
                cell.output + " to " + rail);

  // check that parallel paths agree
  ArcStage stage = stage_on_path(cell, paths.front(), pin, before, after, label);
  for (std::size_t i = 1; i < paths.size(); ++i) {
    ArcStage other = stage_on_path(cell, paths[i], pin, before, after, label);
    if (other.position != stage.position || other.depth != stage.depth || other.stages != stage.stages ||
        other.inner_input != stage.inner_input)
      throw Error("cell " + cell.name + ", " + label + ": parallel paths differ (" +
                  position_name(stage.position) + " of " + std::to_string(stage.depth) + " against " +
                  position_name(other.position) + " of " + std::to_string(other.depth) + ")");
  }

  // count the conducting fingers of both networks
  stage.pulling_groups = place_groups(cell, paths, "pulling", label);
  const Channel opposing = output_after ? Channel::n : Channel::p;
  const std::string& opposing_rail = output_after ? cell.ground : cell.power;
  auto held = conducting_paths(cell, opposing, opposing_rail, before, label);
  if (held.empty())
    throw Error("cell " + cell.name + ", " + label + ": no " + channel_name(opposing) + " path from " + cell.output +
                " to " + opposing_rail + " before the edge");
  stage.opposing_groups = place_groups(cell, held, "opposing", label);

  // Collect the inner nodes of every parallel path, because a cell such as
  // a21oi_2 splits its pull-down into two stacks with a node each.
  stage.pulling_nodes = path_nodes(paths);
  stage.opposing_nodes = path_nodes(held);
  stage.stack_nodes = stage.pulling_nodes;
  stage.hanging_nodes = hanging_nodes(cell, stage, before, after, label);

  stage.pin = pin;
  stage.input_edge = input_edge;
  stage.output_edge = output_edge;
  stage.side_states = side;
  stage.pulling = pulling;
  return stage;
}

}  // namespace

std::vector<DeviceRole> device_roles(const ArcStage& stage) {
  std::vector<DeviceRole> roles;
  auto add = [&](const std::string& network, Channel channel, const std::vector<DeviceGroup>& groups) {
    for (std::size_t place = 0; place < groups.size(); ++place) {
      std::string name = network;
      if (groups.size() == 2) name += place == 0 ? "_upper" : "_lower";
      else if (groups.size() > 2) name += "_" + std::to_string(place + 1);
      roles.push_back({name, channel, groups[place]});
    }
  };
  add("pull", stage.pulling, stage.pulling_groups);
  add("oppose", stage.pulling == Channel::n ? Channel::p : Channel::n, stage.opposing_groups);
  return roles;
}

std::vector<ArcStage> timing_arcs(const CellNetlist& cell) {
  std::vector<ArcStage> arcs;
  for (const auto& pin : cell.inputs) {
    std::vector<std::string> others;
    for (const auto& input : cell.inputs)
      if (input != pin) others.push_back(input);

    // try every side state
    for (unsigned vector = 0; vector < (1u << others.size()); ++vector) {
      std::map<std::string, bool> side;
      for (std::size_t k = 0; k < others.size(); ++k) side[others[k]] = vector & (1u << (others.size() - 1 - k));

      std::map<std::string, bool> low_nodes, high_nodes;
      auto low_inputs = side, high_inputs = side;
      low_inputs[pin] = false;
      high_inputs[pin] = true;
      auto low = evaluate(cell, low_inputs, &low_nodes);
      auto high = evaluate(cell, high_inputs, &high_nodes);
      if (!low || !high) {
        std::string state = pin + "=" + (low ? "1" : "0");
        for (const auto& [name, value] : side) state += " " + name + "=" + (value ? "1" : "0");
        throw Error("output " + cell.output + " of " + cell.name + " floats or fights with " + state);
      }
      if (*low == *high) continue;

      arcs.push_back(describe_arc(cell, pin, Edge::rise, side, *high, low_nodes, high_nodes));
      arcs.push_back(describe_arc(cell, pin, Edge::fall, side, *low, high_nodes, low_nodes));
    }
  }
  return arcs;
}

}  // namespace zulu
