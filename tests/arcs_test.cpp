// Timing arcs and stacks
#include <gtest/gtest.h>

#include "support.h"

#include <fstream>
#include <functional>
#include <regex>
#include <iostream>
#include <set>

#include "cell/arcs.h"

namespace {

using zulu::ArcStage;
using zulu::CellNetlist;
using zulu::Channel;
using zulu::Edge;
using zulu::StackPosition;

const std::string kSource = source_dir();
const std::string kKit = kSource + "/tests/fixtures/kit_netlists/sky130_fd_sc_hd.six_cells.spice";
const std::string kSmall = kSource + "/tests/cases/netlist/small_cells.spice";

CellNetlist kit_cell(const std::string& short_name) {
  return zulu::make_cell(zulu::read_subcircuit(kKit, "sky130_fd_sc_hd__" + short_name));
}

std::vector<ArcStage> arcs_of(const CellNetlist& cell) {
  auto arcs = zulu::timing_arcs(cell);
  std::cout << "  " << cell.name << ": " << arcs.size() << " arcs\n";
  for (const auto& arc : arcs) {
    std::cout << "    " << arc.pin << " " << zulu::edge_name(arc.input_edge) << " -> "
              << zulu::edge_name(arc.output_edge);
    for (const auto& [name, value] : arc.side_states) std::cout << " " << name << "=" << value;
    std::cout << "  " << zulu::position_name(arc.position) << " of " << arc.depth << ", path";
    for (const auto& device : arc.path) std::cout << " " << device;
    if (!arc.stack_nodes.empty()) std::cout << ", nodes";
    for (const auto& node : arc.stack_nodes) std::cout << " " << node;
    if (arc.stages == 2) std::cout << ", through " << arc.inner_input;
    std::cout << "\n";
  }
  return arcs;
}

std::vector<ArcStage> select(const std::vector<ArcStage>& arcs, const std::string& pin, Edge output_edge) {
  std::vector<ArcStage> chosen;
  for (const auto& arc : arcs)
    if (arc.pin == pin && arc.output_edge == output_edge) chosen.push_back(arc);
  return chosen;
}

// Checks every arc of pin and output edge against one position, depth and
// set of stack nodes
void expect_stack(const std::vector<ArcStage>& arcs, const std::string& pin, Edge output_edge,
                  StackPosition position, int depth, std::size_t side_states,
                  const std::vector<std::string>& nodes = {}) {
  auto chosen = select(arcs, pin, output_edge);
  ASSERT_EQ(chosen.size(), side_states) << pin << " " << zulu::edge_name(output_edge);
  for (const auto& arc : chosen) {
    EXPECT_EQ(arc.position, position) << pin << " " << zulu::edge_name(output_edge);
    EXPECT_EQ(arc.depth, depth) << pin;
    EXPECT_EQ(arc.path.size(), static_cast<std::size_t>(depth)) << pin;
    EXPECT_EQ(arc.stack_nodes, nodes) << pin << " " << zulu::edge_name(output_edge);
    EXPECT_EQ(arc.pulling, output_edge == Edge::rise ? Channel::p : Channel::n) << pin;
    EXPECT_EQ(arc.stages, 1) << pin;
    EXPECT_EQ(arc.input_edge, zulu::opposite(output_edge)) << pin;
  }
}

void expect_error(const std::function<void()>& action, const std::string& fragment) {
  try {
    action();
    ADD_FAILURE() << "no zulu::Error, expected one containing '" << fragment << "'";
  } catch (const zulu::Error& error) {
    std::cout << "  refused: " << error.what() << "\n";
    EXPECT_NE(std::string(error.what()).find(fragment), std::string::npos) << error.what();
  }
}

}  // namespace

TEST(KitArcs, ArcCounts) {
  const std::map<std::string, std::size_t> counts = {{"inv_2", 2},  {"nand2_1", 4},  {"nand2_8", 4},
                                                     {"nor2_4", 4}, {"a21oi_2", 10}, {"mux2i_1", 12}};
  for (const auto& [name, count] : counts) EXPECT_EQ(arcs_of(kit_cell(name)).size(), count) << name;
}

TEST(KitArcs, Inverter) {
  auto arcs = arcs_of(kit_cell("inv_2"));
  expect_stack(arcs, "A", Edge::fall, StackPosition::single, 1, 1);
  expect_stack(arcs, "A", Edge::rise, StackPosition::single, 1, 1);
  EXPECT_TRUE(arcs[0].side_states.empty());
}

TEST(KitArcs, NandStacks) {
  for (const std::string name : {"nand2_1", "nand2_8"}) {
    SCOPED_TRACE(name);
    auto arcs = arcs_of(kit_cell(name));
    const std::string node = name == std::string("nand2_1") ? "a_113_47#" : "a_27_47#";
    expect_stack(arcs, "A", Edge::fall, StackPosition::upper, 2, 1, {node});
    expect_stack(arcs, "B", Edge::fall, StackPosition::lower, 2, 1, {node});
    expect_stack(arcs, "A", Edge::rise, StackPosition::single, 1, 1);
    expect_stack(arcs, "B", Edge::rise, StackPosition::single, 1, 1);
    EXPECT_EQ(select(arcs, "A", Edge::fall)[0].side_states, (std::map<std::string, bool>{{"B", true}}));
  }

  auto nand = arcs_of(kit_cell("nand2_1"));
  auto a_fall = select(nand, "A", Edge::fall)[0];
  EXPECT_EQ(a_fall.path, (std::vector<std::string>{"X3", "X2"}));
  EXPECT_EQ(a_fall.stack_nodes, (std::vector<std::string>{"a_113_47#"}));
  EXPECT_EQ(select(nand, "B", Edge::rise)[0].path, (std::vector<std::string>{"X1"}));
}

TEST(KitArcs, NorStacks) {
  auto arcs = arcs_of(kit_cell("nor2_4"));
  expect_stack(arcs, "B", Edge::rise, StackPosition::upper, 2, 1, {"a_27_297#"});
  expect_stack(arcs, "A", Edge::rise, StackPosition::lower, 2, 1, {"a_27_297#"});
  expect_stack(arcs, "A", Edge::fall, StackPosition::single, 1, 1);
  expect_stack(arcs, "B", Edge::fall, StackPosition::single, 1, 1);
  auto a_rise = select(arcs, "A", Edge::rise)[0];
  EXPECT_EQ(a_rise.side_states, (std::map<std::string, bool>{{"B", false}}));
  EXPECT_EQ(a_rise.path, (std::vector<std::string>{"X0", "X2"}));
  EXPECT_EQ(a_rise.stack_nodes, (std::vector<std::string>{"a_27_297#"}));
}

TEST(KitArcs, AndOrInvertStacks) {
  auto arcs = arcs_of(kit_cell("a21oi_2"));
  // two nMOS stacks in parallel, X10 over X0 and X11 over X9, and one pMOS stack
  const std::vector<std::string> both = {"a_114_47#", "a_285_47#"};
  expect_stack(arcs, "A1", Edge::fall, StackPosition::upper, 2, 1, both);
  expect_stack(arcs, "A2", Edge::fall, StackPosition::lower, 2, 1, both);
  expect_stack(arcs, "A1", Edge::rise, StackPosition::lower, 2, 1, {"a_27_297#"});
  expect_stack(arcs, "A2", Edge::rise, StackPosition::lower, 2, 1, {"a_27_297#"});
  expect_stack(arcs, "B1", Edge::rise, StackPosition::upper, 2, 3, {"a_27_297#"});
  expect_stack(arcs, "B1", Edge::fall, StackPosition::single, 1, 3);

  EXPECT_EQ(select(arcs, "A1", Edge::fall)[0].side_states,
            (std::map<std::string, bool>{{"A2", true}, {"B1", false}}));
  EXPECT_EQ(select(arcs, "A2", Edge::fall)[0].side_states,
            (std::map<std::string, bool>{{"A1", true}, {"B1", false}}));

  // B1 rises with A1 and A2 in 00, 01 and 10
  std::set<std::pair<bool, bool>> sides;
  for (const auto& arc : select(arcs, "B1", Edge::rise)) {
    sides.insert({arc.side_states.at("A1"), arc.side_states.at("A2")});
    EXPECT_EQ(arc.path.front(), "X4");
    EXPECT_EQ(arc.stack_nodes, (std::vector<std::string>{"a_27_297#"}));
  }
  EXPECT_EQ(sides, (std::set<std::pair<bool, bool>>{{false, false}, {false, true}, {true, false}}));
}

TEST(KitArcs, MuxDataPins) {
  auto arcs = arcs_of(kit_cell("mux2i_1"));
  expect_stack(arcs, "A0", Edge::rise, StackPosition::upper, 2, 2, {"a_27_297#"});
  expect_stack(arcs, "A0", Edge::fall, StackPosition::upper, 2, 2, {"a_27_47#"});
  expect_stack(arcs, "A1", Edge::rise, StackPosition::upper, 2, 2, {"a_204_297#"});
  expect_stack(arcs, "A1", Edge::fall, StackPosition::upper, 2, 2, {"a_193_47#"});
  for (const auto& arc : select(arcs, "A0", Edge::fall)) EXPECT_FALSE(arc.side_states.at("S"));
  for (const auto& arc : select(arcs, "A1", Edge::fall)) EXPECT_TRUE(arc.side_states.at("S"));
}

TEST(KitArcs, MuxSelectDirectAndThroughInverter) {
  auto arcs = arcs_of(kit_cell("mux2i_1"));
  auto select_arcs = select(arcs, "S", Edge::rise);
  auto falls = select(arcs, "S", Edge::fall);
  select_arcs.insert(select_arcs.end(), falls.begin(), falls.end());
  ASSERT_EQ(select_arcs.size(), 4u);

  for (const auto& arc : select_arcs) {
    bool a0 = arc.side_states.at("A0"), a1 = arc.side_states.at("A1");
    ASSERT_NE(a0, a1);
    EXPECT_EQ(arc.position, StackPosition::lower);
    EXPECT_EQ(arc.depth, 2);

    // S rising selects A1, so the output goes to !A1
    Edge expected_output = (arc.input_edge == Edge::rise) == a1 ? Edge::fall : Edge::rise;
    EXPECT_EQ(arc.output_edge, expected_output);

    // S drives the lower device of the A1 n branch and the A0 p branch
    bool direct = !a0;
    if (direct) {
      EXPECT_EQ(arc.stages, 1);
      EXPECT_TRUE(arc.inner_input.empty());
      EXPECT_EQ(arc.path.back(), arc.output_edge == Edge::fall ? "X3" : "X1");
    } else {
      EXPECT_EQ(arc.stages, 2);
      EXPECT_EQ(arc.inner_input, "a_283_205#");
      EXPECT_EQ(arc.path.back(), arc.output_edge == Edge::fall ? "X5" : "X4");
    }
  }
}

TEST(SmallArcs, BufferIsTwoStagePositiveUnate) {
  auto arcs = arcs_of(zulu::make_cell(zulu::read_subcircuit(kSmall, "buffer")));
  ASSERT_EQ(arcs.size(), 2u);
  for (const auto& arc : arcs) {
    EXPECT_EQ(arc.input_edge, arc.output_edge);
    EXPECT_EQ(arc.stages, 2);
    EXPECT_EQ(arc.inner_input, "a_1#");
    EXPECT_EQ(arc.position, StackPosition::single);
  }
}

TEST(SmallArcs, RefusesWhatCannotBeDescribed) {
  auto middle = zulu::make_cell(zulu::read_subcircuit(kSmall, "middle_of_three"));
  expect_error([&] { zulu::timing_arcs(middle); }, "inside a stack of 3");

  auto swapped = zulu::make_cell(zulu::read_subcircuit(kSmall, "swapped_stacks"));
  expect_error([&] { zulu::timing_arcs(swapped); }, "parallel paths differ (upper of 2 against lower of 2)");

  auto three = zulu::make_cell(zulu::read_subcircuit(kSmall, "three_stages"));
  expect_error([&] { zulu::timing_arcs(three); }, "which A does not drive directly");

  auto pull_down = zulu::make_cell(zulu::read_subcircuit(kSmall, "pull_down_only"));
  expect_error([&] { zulu::timing_arcs(pull_down); }, "floats or fights with A=0");
}

// The stack on a_2# is found first, and the nodes still come out sorted
TEST(SmallArcs, ParallelStacksGiveEveryNodeOnce) {
  auto arcs = arcs_of(zulu::make_cell(zulu::read_subcircuit(kSmall, "parallel_stacks")));
  expect_stack(arcs, "A", Edge::fall, StackPosition::upper, 2, 1, {"a_1#", "a_2#"});
  expect_stack(arcs, "B", Edge::fall, StackPosition::lower, 2, 1, {"a_1#", "a_2#"});
  expect_stack(arcs, "A", Edge::rise, StackPosition::single, 1, 1);
  EXPECT_EQ(select(arcs, "A", Edge::fall)[0].path, (std::vector<std::string>{"X0", "X1"}));

  auto three = arcs_of(zulu::make_cell(zulu::read_subcircuit(kSmall, "parallel_three_in_series")));
  expect_stack(three, "A", Edge::fall, StackPosition::upper, 3, 1, {"a_1#", "a_2#", "a_3#", "a_4#"});
}

// Conducting fingers of every role, against the kit lines read on their own

namespace {

// One line of the kit file: X name, drain, gate, source, bulk, model, w, l
struct KitLine {
  std::string name, drain, gate, source, model;
  double width = 0;  // metres
};

// The lines of one subcircuit, read with a pattern and nothing of the netlist reader
std::vector<KitLine> kit_lines(const std::string& short_name) {
  std::ifstream file(kKit);
  const std::regex device(R"(^(X\S+) (\S+) (\S+) (\S+) \S+ (\S+) w=(\S+)u l=\S+u$)");
  std::vector<KitLine> lines;
  bool inside = false;
  std::smatch match;
  for (std::string line; std::getline(file, line);) {
    if (line.rfind(".subckt sky130_fd_sc_hd__" + short_name + " ", 0) == 0) inside = true;
    else if (line.rfind(".ends", 0) == 0) inside = false;
    else if (inside && std::regex_match(line, match, device))
      // w=650000u is 0.65 in the kit's unit of 1 um
      lines.push_back({match[1], match[2], match[3], match[4], match[5], std::stod(match[6].str()) * 1e-6 * 1e-6});
  }
  return lines;
}

// Widths of one network in one input state: devices that join the output to
// the rail directly, devices on the output whose other end reaches the rail,
// and devices on the rail whose other end reaches the output
struct NetworkWidths {
  double direct = 0, upper = 0, lower = 0;
  int direct_lines = 0, upper_lines = 0, lower_lines = 0;
};

NetworkWidths network_widths(const std::vector<KitLine>& lines, const std::map<std::string, bool>& inputs, bool n_type) {
  const std::string rail = n_type ? "VGND" : "VPWR";
  std::vector<const KitLine*> on;
  for (const auto& line : lines)
    if ((line.model.find("nfet") != std::string::npos) == n_type && inputs.at(line.gate) == n_type) on.push_back(&line);

  // nodes that reach `from` through devices that are on, never passing `avoid`
  auto reach = [&](const std::string& from, const std::string& avoid) {
    std::set<std::string> seen{from};
    std::vector<std::string> frontier{from};
    while (!frontier.empty()) {
      std::string node = frontier.back();
      frontier.pop_back();
      for (const auto* line : on) {
        std::string other = line->drain == node ? line->source : line->source == node ? line->drain : "";
        if (other.empty() || other == avoid || !seen.insert(other).second) continue;
        frontier.push_back(other);
      }
    }
    return seen;
  };
  auto to_rail = reach(rail, "Y");
  auto to_output = reach("Y", rail);

  NetworkWidths widths;
  for (const auto* line : on) {
    bool at_output = line->drain == "Y" || line->source == "Y";
    bool at_rail = line->drain == rail || line->source == rail;
    std::string far_from_output = line->drain == "Y" ? line->source : line->drain;
    std::string far_from_rail = line->drain == rail ? line->source : line->drain;
    if (at_output && at_rail) {
      widths.direct += line->width;
      ++widths.direct_lines;
    } else if (at_output && to_rail.count(far_from_output)) {
      widths.upper += line->width;
      ++widths.upper_lines;
    } else if (at_rail && to_output.count(far_from_rail)) {
      widths.lower += line->width;
      ++widths.lower_lines;
    }
  }
  return widths;
}

void expect_roles_match_lines(const std::string& short_name) {
  auto lines = kit_lines(short_name);
  ASSERT_FALSE(lines.empty()) << short_name;
  auto cell = kit_cell(short_name);
  for (const auto& arc : zulu::timing_arcs(cell)) {
    // input vectors either side of the edge
    auto after = arc.side_states, before = arc.side_states;
    after[arc.pin] = arc.input_edge == Edge::rise;
    before[arc.pin] = !after[arc.pin];
    bool pull_n = arc.pulling == Channel::n;
    NetworkWidths pulling = network_widths(lines, after, pull_n);
    NetworkWidths opposing = network_widths(lines, before, !pull_n);

    std::string label = short_name + " " + arc.pin + "-Y-" + zulu::edge_name(arc.output_edge);
    for (const auto& [name, value] : arc.side_states) label += " " + name + "=" + (value ? "1" : "0");
    for (const auto& role : zulu::device_roles(arc)) {
      const NetworkWidths& widths = role.name.rfind("pull", 0) == 0 ? pulling : opposing;
      double width = 0;
      int count = 0;
      if (role.name == "pull" || role.name == "oppose") {
        width = widths.direct, count = widths.direct_lines;
      } else if (role.name.find("_upper") != std::string::npos) {
        width = widths.upper, count = widths.upper_lines;
      } else if (role.name.find("_lower") != std::string::npos) {
        width = widths.lower, count = widths.lower_lines;
      } else {
        ADD_FAILURE() << label << ": unexpected role " << role.name;
      }
      std::cout << "  " << label << " " << role.name << ": " << role.group.fingers << " fingers, "
                << role.group.width * 1e6 << " um (kit lines " << count << ", " << width * 1e6 << " um)\n";
      EXPECT_NEAR(role.group.width, width, 1e-12) << label << " " << role.name;
      EXPECT_EQ(role.group.fingers, count) << label << " " << role.name;
      EXPECT_GT(role.group.fingers, 0) << label << " " << role.name;
    }
  }
}

double role_width(const ArcStage& arc, const std::string& name) {
  for (const auto& role : zulu::device_roles(arc))
    if (role.name == name) return role.group.width;
  ADD_FAILURE() << "no role " << name;
  return 0;
}

}  // namespace

TEST(ConductingFingers, AndOrInvertMatchesKitLines) { expect_roles_match_lines("a21oi_2"); }

TEST(ConductingFingers, NorMatchesKitLines) { expect_roles_match_lines("nor2_4"); }

TEST(ConductingFingers, NandAndInverterMatchKitLines) {
  for (const char* name : {"inv_2", "nand2_1", "nand2_8"}) expect_roles_match_lines(name);
}

// B1-Y-rise pulls up through B1 (X4, X7) over A1 (X1, X6) and A2 (X2, X3):
// both pairs conduct with A1 and A2 low, one pair otherwise
TEST(ConductingFingers, AndOrInvertPullUpFollowsSideState) {
  auto arcs = zulu::timing_arcs(kit_cell("a21oi_2"));
  int seen = 0;
  for (const auto& arc : select(arcs, "B1", Edge::rise)) {
    bool both_low = !arc.side_states.at("A1") && !arc.side_states.at("A2");
    EXPECT_NEAR(role_width(arc, "pull_upper"), 2e-6, 1e-12);
    EXPECT_NEAR(role_width(arc, "pull_lower"), both_low ? 4e-6 : 2e-6, 1e-12);
    EXPECT_NEAR(role_width(arc, "oppose"), 1.3e-6, 1e-12);
    ++seen;
  }
  EXPECT_EQ(seen, 3);

  // the lone B1 pull-down works against the same pMOS stack
  for (const auto& arc : select(arcs, "B1", Edge::fall)) {
    bool both_low = !arc.side_states.at("A1") && !arc.side_states.at("A2");
    EXPECT_NEAR(role_width(arc, "pull"), 1.3e-6, 1e-12);
    EXPECT_NEAR(role_width(arc, "oppose_lower"), both_low ? 4e-6 : 2e-6, 1e-12);
  }
}

// nor2_4 holds four fingers in each of its four devices
TEST(ConductingFingers, NorFourFingers) {
  auto arcs = zulu::timing_arcs(kit_cell("nor2_4"));
  for (const auto& arc : arcs)
    for (const auto& role : zulu::device_roles(arc)) {
      EXPECT_EQ(role.group.fingers, 4) << role.name;
      EXPECT_EQ(role.group.devices.size(), 1u) << role.name;
      EXPECT_NEAR(role.group.width, role.channel == Channel::n ? 2.6e-6 : 4e-6, 1e-12) << role.name;
    }
}

TEST(ConductingFingers, RefusesUnevenHoldingNetwork) {
  auto uneven = zulu::make_cell(zulu::read_subcircuit(kSmall, "uneven_hold"));
  expect_error([&] { zulu::timing_arcs(uneven); }, "the opposing network's paths differ in depth (2 against 3)");
}
