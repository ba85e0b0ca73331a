// Inner and hanging nodes of timing arcs
#include <gtest/gtest.h>

#include "support.h"

#include <cstdio>
#include <fstream>
#include <iostream>
#include <regex>
#include <set>

#include "cell/arcs.h"

namespace {

using zulu::ArcStage;
using zulu::Edge;
using NodeSet = std::set<std::string>;

const std::string kKit = source_dir() + "/tests/fixtures/kit_netlists/sky130_fd_sc_hd.six_cells.spice";
const std::string kSmall = source_dir() + "/tests/cases/netlist/small_cells.spice";

std::string arc_label(const ArcStage& arc) {
  std::string label = arc.pin + "-Y-" + zulu::edge_name(arc.output_edge);
  std::string state;
  for (const auto& [name, value] : arc.side_states) state += value ? "1" : "0";
  return state.empty() ? label : label + " " + state;
}

std::string joined(const std::vector<std::string>& names) {
  std::string text;
  for (const auto& name : names) text += (text.empty() ? "" : " ") + name;
  return text;
}

std::string describe_hanging(const ArcStage& arc) {
  std::string text;
  for (const auto& hanging : arc.hanging_nodes)
    text += " " + hanging.node + "<" + hanging.joined_to + "(" + joined(hanging.devices) + "," +
            (hanging.before ? "s" : "") + (hanging.after ? "e" : "") + ")";
  return text;
}

void print_header() {
  std::printf("    %-18s %-15s %7s %8s %7s  node<joined to(devices, s start e end)\n", "cell", "arc", "pulling",
              "opposing", "hanging");
}

void print_row(const std::string& cell, const ArcStage& arc) {
  std::printf("    %-18s %-15s %7zu %8zu %7zu %s\n", cell.c_str(), arc_label(arc).c_str(), arc.pulling_nodes.size(),
              arc.opposing_nodes.size(), arc.hanging_nodes.size(), describe_hanging(arc).c_str());
}

// One device line of the kit file, read with a pattern and nothing of the
// netlist reader
struct KitLine {
  std::string name, drain, gate, source;
  bool n_type = true;
};

std::vector<KitLine> kit_lines(const std::string& short_name) {
  std::ifstream file(kKit);
  const std::regex device(R"(^(X\S+) (\S+) (\S+) (\S+) \S+ (\S+) w=\S+ l=\S+$)");
  std::vector<KitLine> lines;
  bool inside = false;
  std::smatch match;
  for (std::string line; std::getline(file, line);) {
    if (line.rfind(".subckt sky130_fd_sc_hd__" + short_name + " ", 0) == 0) inside = true;
    else if (line.rfind(".ends", 0) == 0) inside = false;
    else if (inside && std::regex_match(line, match, device))
      lines.push_back({match[1], match[2], match[3], match[4], match[5].str().find("nfet") != std::string::npos});
  }
  return lines;
}

const NodeSet kRails = {"VPWR", "VGND"};

// Gate values of one input vector: the inputs, and every gated net that a line
// that is on joins to a rail (the inner inverter output of mux2i_1)
std::map<std::string, bool> gate_values(const std::vector<KitLine>& lines, std::map<std::string, bool> values) {
  values["VPWR"] = true;
  values["VGND"] = false;
  NodeSet gates;
  for (const auto& line : lines) gates.insert(line.gate);
  for (bool changed = true; changed;) {
    changed = false;
    for (const auto& line : lines) {
      auto gate = values.find(line.gate);
      if (gate == values.end() || gate->second != line.n_type) continue;
      for (const auto& [end, other] : {std::pair{line.drain, line.source}, std::pair{line.source, line.drain}})
        if (kRails.count(end) && gates.count(other) && !values.count(other)) {
          values[other] = values.at(end);
          changed = true;
        }
    }
  }
  return values;
}

bool is_on(const KitLine& line, const std::map<std::string, bool>& values) {
  auto gate = values.find(line.gate);
  if (gate == values.end()) {
    ADD_FAILURE() << line.name << ": gate " << line.gate << " has no value";
    return false;
  }
  return gate->second == line.n_type;
}

// Nets reached from `from` through lines that are on (of one type when
// `type` is 1 for n and 0 for p), never passing a net of `stops`
NodeSet reach(const std::vector<KitLine>& lines, const std::map<std::string, bool>& values, const std::string& from,
              const NodeSet& stops, int type = -1) {
  NodeSet seen{from};
  std::vector<std::string> frontier{from};
  while (!frontier.empty()) {
    std::string node = frontier.back();
    frontier.pop_back();
    for (const auto& line : lines) {
      if ((type >= 0 && line.n_type != (type == 1)) || !is_on(line, values)) continue;
      std::string other = line.drain == node ? line.source : line.source == node ? line.drain : "";
      if (other.empty() || !seen.insert(other).second || stops.count(other)) continue;
      frontier.push_back(other);
    }
  }
  return seen;
}

// Inner nets that reach both Y and the rail through lines of one type that
// are on, each without passing the other
NodeSet network_nodes(const std::vector<KitLine>& lines, const std::map<std::string, bool>& values, bool n_type) {
  const std::string rail = n_type ? "VGND" : "VPWR";
  NodeSet stops = kRails;
  stops.insert("Y");
  auto from_output = reach(lines, values, "Y", stops, n_type);
  auto from_rail = reach(lines, values, rail, stops, n_type);
  NodeSet nodes;
  for (const auto& node : from_output)
    if (from_rail.count(node) && node != "Y" && !kRails.count(node)) nodes.insert(node);
  return nodes;
}

NodeSet as_set(const std::vector<std::string>& names) { return {names.begin(), names.end()}; }

// Checks every arc of a kit cell against the lines and returns the number of
// hanging nodes over all arcs
std::size_t expect_nodes_match_lines(const std::string& short_name) {
  auto lines = kit_lines(short_name);
  EXPECT_FALSE(lines.empty()) << short_name;
  auto cell = zulu::make_cell(zulu::read_subcircuit(kKit, "sky130_fd_sc_hd__" + short_name));
  std::map<std::string, int> fingers;
  for (const auto& device : cell.devices) fingers[device.name] = device.fingers;

  std::size_t total = 0;
  for (const auto& arc : zulu::timing_arcs(cell)) {
    print_row(short_name, arc);
    const std::string label = short_name + " " + arc_label(arc);

    // input vectors either side of the edge
    auto after = arc.side_states, before = arc.side_states;
    after[arc.pin] = arc.input_edge == Edge::rise;
    before[arc.pin] = !after[arc.pin];
    auto values_before = gate_values(lines, before), values_after = gate_values(lines, after);
    const bool pull_n = arc.output_edge == Edge::fall;

    // nodes of both networks
    auto pulling = network_nodes(lines, values_after, pull_n);
    auto opposing = network_nodes(lines, values_before, !pull_n);
    EXPECT_EQ(as_set(arc.pulling_nodes), pulling) << label;
    EXPECT_EQ(as_set(arc.opposing_nodes), opposing) << label;
    EXPECT_EQ(arc.pulling_nodes, arc.stack_nodes) << label;

    // nodes on Y in either state, off both networks
    auto start = reach(lines, values_before, "Y", kRails), end = reach(lines, values_after, "Y", kRails);
    NodeSet hanging;
    for (const auto* walk : {&start, &end})
      for (const auto& node : *walk)
        if (node != "Y" && !kRails.count(node) && !pulling.count(node) && !opposing.count(node)) hanging.insert(node);
    NodeSet found;
    for (const auto& entry : arc.hanging_nodes) found.insert(entry.node);
    EXPECT_EQ(found, hanging) << label;
    total += found.size();

    // lines between each hanging node and Y
    for (const auto& entry : arc.hanging_nodes) {
      int on_lines = 0;
      for (const auto& line : lines) {
        bool between = (line.drain == "Y" && line.source == entry.node) || (line.source == "Y" && line.drain == entry.node);
        if (between && (is_on(line, values_before) || is_on(line, values_after))) ++on_lines;
      }
      int counted = 0;
      for (const auto& device : entry.devices) counted += fingers.at(device);
      EXPECT_EQ(entry.joined_to, "Y") << label << " " << entry.node;
      EXPECT_EQ(counted, on_lines) << label << " " << entry.node;
      EXPECT_GT(on_lines, 0) << label << " " << entry.node;
      EXPECT_EQ(entry.before, start.count(entry.node) > 0) << label << " " << entry.node;
      EXPECT_EQ(entry.after, end.count(entry.node) > 0) << label << " " << entry.node;
    }
  }
  return total;
}

std::vector<ArcStage> small_arcs(const std::string& name) {
  auto arcs = zulu::timing_arcs(zulu::make_cell(zulu::read_subcircuit(kSmall, name)));
  for (const auto& arc : arcs) print_row(name, arc);
  return arcs;
}

const ArcStage* find_arc(const std::vector<ArcStage>& arcs, const std::string& label) {
  for (const auto& arc : arcs)
    if (arc_label(arc) == label) return &arc;
  ADD_FAILURE() << "no arc " << label;
  return nullptr;
}

// One written expectation: arc label, nodes of both networks and hanging
// nodes as "node<joined_to(devices,states)"
struct Expected {
  std::string arc;
  std::vector<std::string> pulling, opposing;
  std::string hanging;
};

void expect_written(const std::vector<ArcStage>& arcs, const std::vector<Expected>& rows) {
  EXPECT_EQ(arcs.size(), rows.size());
  for (const auto& row : rows) {
    const ArcStage* arc = find_arc(arcs, row.arc);
    if (!arc) continue;
    EXPECT_EQ(arc->pulling_nodes, row.pulling) << row.arc;
    EXPECT_EQ(arc->opposing_nodes, row.opposing) << row.arc;
    EXPECT_EQ(describe_hanging(*arc), row.hanging) << row.arc;
  }
}

void expect_refused(const std::string& name, const std::string& fragment) {
  std::string message = error_of([&] { small_arcs(name); });
  std::cout << "    " << name << " refused: " << message << "\n";
  EXPECT_NE(message.find(fragment), std::string::npos) << message;
}

}  // namespace

TEST(HangingNodes, KitCellsMatchLines) {
  print_header();
  const std::map<std::string, std::size_t> totals = {{"nor2_4", 0}, {"a21oi_2", 4}, {"mux2i_1", 8}};
  for (const auto& [name, total] : totals) EXPECT_EQ(expect_nodes_match_lines(name), total) << name;
}

TEST(HangingNodes, NandAndInverterHaveNone) {
  print_header();
  for (const char* name : {"inv_2", "nand2_1", "nand2_8"}) EXPECT_EQ(expect_nodes_match_lines(name), 0u) << name;
}

// The plan's cases: both nMOS stack nodes hang through A1 in B1's state 10
TEST(HangingNodes, AndOrInvertStackNodesHangThroughA1) {
  auto arcs = zulu::timing_arcs(
      zulu::make_cell(zulu::read_subcircuit(kKit, "sky130_fd_sc_hd__a21oi_2")));
  const ArcStage* fall = find_arc(arcs, "A1-Y-fall 10");
  ASSERT_NE(fall, nullptr);
  EXPECT_EQ(fall->pulling_nodes, (std::vector<std::string>{"a_114_47#", "a_285_47#"}));
  EXPECT_EQ(fall->opposing_nodes, (std::vector<std::string>{"a_27_297#"}));
  EXPECT_TRUE(fall->hanging_nodes.empty());

  for (const std::string label : {"B1-Y-fall 10", "B1-Y-rise 10"}) {
    const ArcStage* arc = find_arc(arcs, label);
    ASSERT_NE(arc, nullptr);
    EXPECT_EQ(describe_hanging(*arc), " a_114_47#<Y(X10,se) a_285_47#<Y(X11,se)") << label;
  }
  for (const std::string label : {"B1-Y-fall 00", "B1-Y-fall 01", "B1-Y-rise 00", "B1-Y-rise 01"})
    EXPECT_TRUE(find_arc(arcs, label)->hanging_nodes.empty()) << label;
}

// The A1 branch node hangs on every A0 arc and the A0 branch node on every A1
// arc, on the side that A1 or A0 holds on
TEST(HangingNodes, MuxDataArcsHangOneNode) {
  auto arcs = zulu::timing_arcs(
      zulu::make_cell(zulu::read_subcircuit(kKit, "sky130_fd_sc_hd__mux2i_1")));
  int data = 0;
  for (const auto& arc : arcs) {
    if (arc.pin == "S") {
      EXPECT_TRUE(arc.hanging_nodes.empty()) << arc_label(arc);
      continue;
    }
    ++data;
    ASSERT_EQ(arc.hanging_nodes.size(), 1u) << arc_label(arc);
    const auto& hanging = arc.hanging_nodes.front();
    const std::string other = arc.pin == "A0" ? "A1" : "A0";
    const bool other_high = arc.side_states.at(other);
    const std::map<std::string, std::string> node = {
        {"A1", other_high ? "a_193_47#" : "a_204_297#"}, {"A0", other_high ? "a_27_47#" : "a_27_297#"}};
    const std::map<std::string, std::string> device = {{"A1", other_high ? "X8" : "X7"},
                                                       {"A0", other_high ? "X9" : "X2"}};
    EXPECT_EQ(hanging.node, node.at(other)) << arc_label(arc);
    EXPECT_EQ(hanging.devices, std::vector<std::string>{device.at(other)}) << arc_label(arc);
    EXPECT_TRUE(hanging.before && hanging.after) << arc_label(arc);
  }
  EXPECT_EQ(data, 8);
}

// a_3# hangs through the switching A device only after A rises and only before
// it falls, and a_2# through B's pMOS in both states
TEST(HangingNodes, WrittenCellWithHangingNodes) {
  print_header();
  expect_written(small_arcs("spare_branch"),
                 {{"A-Y-fall 10", {"a_1#"}, {}, " a_3#<Y(X2,e)"},
                  {"A-Y-rise 10", {}, {"a_1#"}, " a_3#<Y(X2,s)"},
                  {"A-Y-fall 01", {"a_3#"}, {}, " a_1#<Y(X0,e) a_2#<Y(X5,se)"},
                  {"A-Y-rise 01", {}, {"a_3#"}, " a_1#<Y(X0,s) a_2#<Y(X5,se)"},
                  {"A-Y-fall 11", {"a_1#", "a_3#"}, {}, ""},
                  {"A-Y-rise 11", {}, {"a_1#", "a_3#"}, ""},
                  {"B-Y-fall 10", {"a_1#"}, {"a_2#"}, " a_3#<Y(X2,se)"},
                  {"B-Y-rise 10", {"a_2#"}, {"a_1#"}, " a_3#<Y(X2,se)"},
                  {"C-Y-fall 10", {"a_3#"}, {"a_2#"}, " a_1#<Y(X0,se)"},
                  {"C-Y-rise 10", {"a_2#"}, {"a_3#"}, " a_1#<Y(X0,se)"}});
}

// The chain hangs from the stack node a_1# through C, each node from the one
// before it, whichever of its two lines comes first
TEST(HangingNodes, WrittenCellWithChain) {
  print_header();
  const std::string start = " a_2#<a_1#(X2,s) a_4#<a_2#(X6,s) a_5#<a_4#(X5,s)";
  const std::string end = " a_2#<a_1#(X2,e) a_4#<a_2#(X6,e) a_5#<a_4#(X5,e)";
  const std::string both = " a_2#<a_1#(X2,se) a_4#<a_2#(X6,se) a_5#<a_4#(X5,se)";
  expect_written(small_arcs("hanging_chain"),
                 {{"A-Y-fall 10", {"a_1#"}, {}, ""},
                  {"A-Y-rise 10", {}, {"a_1#"}, ""},
                  {"A-Y-fall 11", {"a_1#"}, {}, end},
                  {"A-Y-rise 11", {}, {"a_1#"}, start},
                  {"B-Y-fall 10", {"a_1#"}, {}, ""},
                  {"B-Y-rise 10", {}, {"a_1#"}, ""},
                  {"B-Y-fall 11", {"a_1#"}, {}, both},
                  {"B-Y-rise 11", {}, {"a_1#"}, both}});
}

// After B falls a_1# stays on Y through A, but as the opposing node
TEST(HangingNodes, WrittenCellWithoutHangingNodes) {
  print_header();
  expect_written(small_arcs("nand_held_node"), {{"A-Y-fall 1", {"a_1#"}, {}, ""},
                                                {"A-Y-rise 1", {}, {"a_1#"}, ""},
                                                {"B-Y-fall 1", {"a_1#"}, {}, ""},
                                                {"B-Y-rise 1", {}, {"a_1#"}, ""}});
}

TEST(HangingNodes, RefusesWhatNoStageDescribes) {
  expect_refused("two_routes", "hanging node a_1# is joined to Y and also to a_3# through X4, a second route to Y");
  expect_refused("misspelt_gate", "device X2 on node Y has gate Ax, which does not settle in the start state");
  expect_refused("mixed_path", "node a_1# is joined to Y and reaches VGND through X3 in the end state");
}
