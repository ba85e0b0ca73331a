// Cell netlists
#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "core/types.h"

namespace zulu {

enum class Channel { n, p };

inline const char* channel_name(Channel channel) { return channel == Channel::n ? "n" : "p"; }

// Drain and source are kept as an unordered pair because the kit writes them
// either way round. Geometry keys ad/pd belong to diffusion_a and as/ps to
// diffusion_b after sorting.
struct Device {
  std::string name, model, gate, bulk;
  std::string diffusion_a, diffusion_b;
  Channel channel = Channel::n;
  double width = 0, length = 0;  // metres
  int fingers = 1;
  std::map<std::string, double> geometry;  // ad, as in m^2; pd, ps in m
};

struct Capacitor {
  std::string name, a, b;
  double value = 0;  // farads
};

struct Resistor {
  std::string name, a, b;
  double value = 0;  // ohms
};

struct Subcircuit {
  std::string name;
  std::vector<std::string> ports;
  std::vector<Device> devices;
  std::vector<Capacitor> capacitors;
  std::vector<Resistor> resistors;
};

Subcircuit parse_subcircuit(const std::string& text, const std::string& cell, const std::string& source);
Subcircuit read_subcircuit(const std::string& path, const std::string& cell);

std::vector<Device> merge_fingers(const std::vector<Device>& devices);

struct CellNetlist {
  std::string name;
  std::vector<std::string> inputs;
  std::string output;
  std::string power = "VPWR", ground = "VGND", nwell = "VPB", pwell = "VNB";
  std::vector<Device> devices;           // fingers merged
  std::vector<std::string> inner_nodes;  // neither ports nor rails
};

CellNetlist make_cell(const Subcircuit& subcircuit);

// Switch-level value of the output, or nullopt when it floats or fights.
// Nodes that settle are written to `nodes` when given.
std::optional<bool> evaluate(const CellNetlist& cell, const std::map<std::string, bool>& inputs,
                             std::map<std::string, bool>* nodes = nullptr);

std::string liberty_function(const CellNetlist& cell);

}  // namespace zulu
