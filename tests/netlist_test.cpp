// Netlist reader and switch-level function
#include <gtest/gtest.h>

#include "support.h"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>

#include "cell/arcs.h"
#include "cell/netlist.h"

namespace {

using zulu::CellNetlist;
using zulu::Channel;
using zulu::Device;

const std::string kSource = source_dir();
const std::string kKit = kSource + "/tests/fixtures/kit_netlists/sky130_fd_sc_hd.six_cells.spice";
const std::string kGarbled = kSource + "/tests/cases/netlist/garbled.spice";
const std::string kSmall = kSource + "/tests/cases/netlist/small_cells.spice";
const std::string kExtracted = kSource + "/tests/cases/netlist/extracted_inv_2.spice";

std::string text_of(const std::string& path) {
  std::ifstream file(path);
  std::ostringstream text;
  text << file.rdbuf();
  return text.str();
}

CellNetlist kit_cell(const std::string& short_name) {
  return zulu::make_cell(zulu::read_subcircuit(kKit, "sky130_fd_sc_hd__" + short_name));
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

const Device* find_device(const std::vector<Device>& devices, const std::string& gate, Channel channel,
                          const std::string& node) {
  for (const auto& device : devices)
    if (device.gate == gate && device.channel == channel &&
        (device.diffusion_a == node || device.diffusion_b == node))
      return &device;
  return nullptr;
}

// Evaluates a Liberty function string (! & | ^, parentheses, 0 and 1)
class Expression {
 public:
  Expression(const std::string& text, const std::map<std::string, bool>& values)
      : text_(text), values_(values) {}

  bool value() {
    bool result = parse_or();
    skip();
    if (at_ < text_.size()) throw std::runtime_error("trailing text in " + text_);
    return result;
  }

 private:
  void skip() {
    while (at_ < text_.size() && text_[at_] == ' ') ++at_;
  }
  bool take(char c) {
    skip();
    if (at_ < text_.size() && text_[at_] == c) {
      ++at_;
      return true;
    }
    return false;
  }
  bool parse_or() {
    bool result = parse_xor();
    while (take('|')) result = parse_xor() || result;
    return result;
  }
  bool parse_xor() {
    bool result = parse_and();
    while (take('^')) result = parse_and() != result;
    return result;
  }
  bool parse_and() {
    bool result = parse_not();
    while (take('&')) result = parse_not() && result;
    return result;
  }
  bool parse_not() {
    if (take('!')) return !parse_not();
    if (take('(')) {
      bool result = parse_or();
      if (!take(')')) throw std::runtime_error("missing ) in " + text_);
      return result;
    }
    skip();
    std::size_t start = at_;
    while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_'))
      ++at_;
    std::string name = text_.substr(start, at_ - start);
    if (name == "0" || name == "1") return name == "1";
    auto found = values_.find(name);
    if (found == values_.end()) throw std::runtime_error("unknown name '" + name + "' in " + text_);
    return found->second;
  }

  std::string text_;
  std::map<std::string, bool> values_;
  std::size_t at_ = 0;
};

// Checks the written function and the netlist against `expected` on every vector
void expect_function(const CellNetlist& cell, const std::function<bool(const std::map<std::string, bool>&)>& expected) {
  std::string function = zulu::liberty_function(cell);
  std::cout << "  " << cell.name << ": " << function << "\n";
  const std::size_t count = cell.inputs.size();
  for (unsigned vector = 0; vector < (1u << count); ++vector) {
    std::map<std::string, bool> inputs;
    for (std::size_t k = 0; k < count; ++k) inputs[cell.inputs[k]] = vector & (1u << k);
    auto output = zulu::evaluate(cell, inputs);
    ASSERT_TRUE(output.has_value()) << cell.name << " vector " << vector;
    EXPECT_EQ(*output, expected(inputs)) << cell.name << " vector " << vector;
    EXPECT_EQ(Expression(function, inputs).value(), expected(inputs)) << function << " vector " << vector;
  }
}

}  // namespace

TEST(KitNetlist, ReadsDevicesInSIUnits) {
  auto subcircuit = zulu::read_subcircuit(kKit, "sky130_fd_sc_hd__nand2_1");
  ASSERT_EQ(subcircuit.devices.size(), 4u);
  EXPECT_EQ(subcircuit.ports, (std::vector<std::string>{"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}));

  const auto& x3 = subcircuit.devices[3];
  EXPECT_EQ(x3.name, "X3");
  EXPECT_EQ(x3.gate, "A");
  EXPECT_EQ(x3.bulk, "VNB");
  EXPECT_EQ(x3.model, "sky130_fd_pr__nfet_01v8");
  EXPECT_EQ(x3.channel, Channel::n);
  EXPECT_EQ(x3.diffusion_a, "Y");
  EXPECT_EQ(x3.diffusion_b, "a_113_47#");
  EXPECT_NEAR(x3.width, 0.65e-6, 1e-15);
  EXPECT_NEAR(x3.length, 0.15e-6, 1e-15);
  EXPECT_TRUE(x3.geometry.empty());

  const auto& x0 = subcircuit.devices[0];
  EXPECT_EQ(x0.channel, Channel::p);
  EXPECT_NEAR(x0.width, 1e-6, 1e-15);
  EXPECT_EQ(x0.diffusion_a, "VPWR");
  EXPECT_EQ(x0.diffusion_b, "Y");
}

TEST(KitNetlist, ClassifiesPorts) {
  struct Expected {
    std::string cell;
    std::vector<std::string> inputs;
    std::vector<std::string> inner;
  };
  const std::vector<Expected> cells = {
      {"inv_2", {"A"}, {}},
      {"nand2_1", {"A", "B"}, {"a_113_47#"}},
      {"nand2_8", {"A", "B"}, {"a_27_47#"}},
      {"nor2_4", {"A", "B"}, {"a_27_297#"}},
      {"a21oi_2", {"A1", "A2", "B1"}, {"a_114_47#", "a_27_297#", "a_285_47#"}},
      {"mux2i_1", {"A0", "A1", "S"}, {"a_27_297#", "a_193_47#", "a_204_297#", "a_27_47#", "a_283_205#"}},
  };
  for (const auto& expected : cells) {
    auto cell = kit_cell(expected.cell);
    std::cout << "  " << cell.name << ": " << cell.inputs.size() << " inputs, " << cell.devices.size()
              << " merged devices\n";
    EXPECT_EQ(cell.inputs, expected.inputs) << expected.cell;
    EXPECT_EQ(cell.output, "Y") << expected.cell;
    auto inner = cell.inner_nodes;
    auto wanted = expected.inner;
    std::sort(inner.begin(), inner.end());
    std::sort(wanted.begin(), wanted.end());
    EXPECT_EQ(inner, wanted) << expected.cell;
  }
}

TEST(KitNetlist, MergesFingers) {
  const std::map<std::string, std::size_t> merged = {{"inv_2", 2},   {"nand2_1", 4}, {"nand2_8", 4},
                                                     {"nor2_4", 4},  {"a21oi_2", 8}, {"mux2i_1", 10}};
  for (const auto& [name, count] : merged) EXPECT_EQ(kit_cell(name).devices.size(), count) << name;

  // nand2_8 keeps eight fingers per device, A written both ways round
  auto nand = kit_cell("nand2_8");
  for (const auto& device : nand.devices) {
    EXPECT_EQ(device.fingers, 8) << device.name;
    double finger = device.channel == Channel::n ? 0.65e-6 : 1e-6;
    EXPECT_NEAR(device.width, 8 * finger, 1e-12) << device.name;
  }
  const Device* a_down = find_device(nand.devices, "A", Channel::n, "Y");
  ASSERT_NE(a_down, nullptr);
  EXPECT_EQ(a_down->name, "X5");
  EXPECT_EQ(a_down->diffusion_a, "Y");
  EXPECT_EQ(a_down->diffusion_b, "a_27_47#");

  // nor2_4 keeps four per device
  for (const auto& device : kit_cell("nor2_4").devices) EXPECT_EQ(device.fingers, 4) << device.name;

  // a21oi_2 keeps its two A1/A2 n stacks apart because their inner nodes differ
  auto aoi = kit_cell("a21oi_2");
  int single_fingers = 0;
  for (const auto& device : aoi.devices) single_fingers += device.fingers == 1;
  EXPECT_EQ(single_fingers, 4);
}

TEST(KitNetlist, DiffusionOrderDoesNotMatter) {
  // swap drain and source on every device line
  std::istringstream original(text_of(kKit));
  std::string reversed, line;
  while (std::getline(original, line)) {
    std::istringstream words(line);
    std::vector<std::string> tokens;
    for (std::string word; words >> word;) tokens.push_back(word);
    if (!tokens.empty() && tokens[0][0] == 'X') std::swap(tokens[1], tokens[3]);
    for (const auto& token : tokens) reversed += token + " ";
    reversed += "\n";
  }

  for (const std::string name : {"nand2_1", "nand2_8", "mux2i_1"}) {
    auto forward = zulu::make_cell(zulu::read_subcircuit(kKit, "sky130_fd_sc_hd__" + name));
    auto backward = zulu::make_cell(zulu::parse_subcircuit(reversed, "sky130_fd_sc_hd__" + name, "reversed"));
    ASSERT_EQ(forward.devices.size(), backward.devices.size()) << name;
    for (std::size_t i = 0; i < forward.devices.size(); ++i) {
      const auto& a = forward.devices[i];
      const auto& b = backward.devices[i];
      EXPECT_EQ(a.name, b.name);
      EXPECT_EQ(a.gate, b.gate);
      EXPECT_EQ(a.diffusion_a, b.diffusion_a);
      EXPECT_EQ(a.diffusion_b, b.diffusion_b);
      EXPECT_EQ(a.fingers, b.fingers);
      EXPECT_DOUBLE_EQ(a.width, b.width);
    }
    EXPECT_EQ(zulu::liberty_function(forward), zulu::liberty_function(backward)) << name;

    auto forward_arcs = zulu::timing_arcs(forward);
    auto backward_arcs = zulu::timing_arcs(backward);
    ASSERT_EQ(forward_arcs.size(), backward_arcs.size()) << name;
    for (std::size_t i = 0; i < forward_arcs.size(); ++i) {
      EXPECT_EQ(forward_arcs[i].position, backward_arcs[i].position) << name;
      EXPECT_EQ(forward_arcs[i].path, backward_arcs[i].path) << name;
      EXPECT_EQ(forward_arcs[i].stack_nodes, backward_arcs[i].stack_nodes) << name;
      EXPECT_EQ(forward_arcs[i].side_states, backward_arcs[i].side_states) << name;
    }
  }
}

TEST(KitNetlist, FunctionsMatchOverEveryVector) {
  expect_function(kit_cell("inv_2"), [](auto& in) { return !in.at("A"); });
  for (const std::string name : {"nand2_1", "nand2_8"})
    expect_function(kit_cell(name), [](auto& in) { return !(in.at("A") && in.at("B")); });
  expect_function(kit_cell("nor2_4"), [](auto& in) { return !(in.at("A") || in.at("B")); });
  expect_function(kit_cell("a21oi_2"),
                  [](auto& in) { return !((in.at("A1") && in.at("A2")) || in.at("B1")); });
  expect_function(kit_cell("mux2i_1"), [](auto& in) { return !(in.at("S") ? in.at("A1") : in.at("A0")); });
}

TEST(KitNetlist, FunctionText) {
  EXPECT_EQ(zulu::liberty_function(kit_cell("inv_2")), "!A");
  EXPECT_EQ(zulu::liberty_function(kit_cell("nand2_1")), "!(A&B)");
  EXPECT_EQ(zulu::liberty_function(kit_cell("nor2_4")), "!(A | B)");
  EXPECT_EQ(zulu::liberty_function(kit_cell("a21oi_2")), "!((A1&A2) | B1)");
  EXPECT_EQ(zulu::liberty_function(kit_cell("mux2i_1")), "!((A0&!S) | (A1&S))");
}

TEST(KitNetlist, InnerNodesSettle) {
  auto mux = kit_cell("mux2i_1");
  std::map<std::string, bool> nodes;
  auto output = zulu::evaluate(mux, {{"A0", false}, {"A1", true}, {"S", true}}, &nodes);
  ASSERT_TRUE(output.has_value());
  EXPECT_FALSE(*output);
  EXPECT_FALSE(nodes.at("a_283_205#"));
  EXPECT_FALSE(nodes.at("a_193_47#"));

  // a stack node cut off from both rails floats
  auto nand = kit_cell("nand2_1");
  zulu::evaluate(nand, {{"A", false}, {"B", false}}, &nodes);
  EXPECT_EQ(nodes.count("a_113_47#"), 0u);
  zulu::evaluate(nand, {{"A", false}, {"B", true}}, &nodes);
  EXPECT_FALSE(nodes.at("a_113_47#"));
}

TEST(KitNetlist, RefusesWrongInputs) {
  auto nand = kit_cell("nand2_1");
  expect_error([&] { zulu::evaluate(nand, {{"A", true}}); }, "no value for input B");
  expect_error([&] { zulu::evaluate(nand, {{"A", true}, {"B", true}, {"C", true}}); }, "C is not an input");
}

TEST(SmallCells, FunctionFormPicksShorterSide) {
  // direct form shorter: A1&A2 | B1 against its complement
  auto and_or = zulu::make_cell(zulu::read_subcircuit(kSmall, "and_or"));
  EXPECT_EQ(zulu::liberty_function(and_or), "(A1&A2) | B1");
  expect_function(and_or, [](auto& in) { return (in.at("A1") && in.at("A2")) || in.at("B1"); });

  // tie broken towards fewer negations in both directions
  auto buffer = zulu::make_cell(zulu::read_subcircuit(kSmall, "buffer"));
  EXPECT_EQ(zulu::liberty_function(buffer), "A");
  EXPECT_EQ(zulu::liberty_function(kit_cell("inv_2")), "!A");
}

TEST(SmallCells, FloatingAndFightingOutputs) {
  auto pull_down = zulu::make_cell(zulu::read_subcircuit(kSmall, "pull_down_only"));
  EXPECT_EQ(zulu::evaluate(pull_down, {{"A", true}}), std::optional<bool>(false));
  EXPECT_FALSE(zulu::evaluate(pull_down, {{"A", false}}).has_value());
  expect_error([&] { zulu::liberty_function(pull_down); }, "floats or fights for A=0");

  auto fighting = zulu::make_cell(zulu::read_subcircuit(kSmall, "fighting"));
  EXPECT_FALSE(zulu::evaluate(fighting, {{"A", true}, {"B", false}}).has_value());
  EXPECT_FALSE(zulu::evaluate(fighting, {{"A", false}, {"B", true}}).has_value());
  EXPECT_EQ(zulu::evaluate(fighting, {{"A", true}, {"B", true}}), std::optional<bool>(false));
  expect_error([&] { zulu::liberty_function(fighting); }, "floats or fights");
}

TEST(SmallCells, FingerAndMultiplierCounts) {
  auto cell = zulu::make_cell(zulu::read_subcircuit(kSmall, "counted_fingers"));
  ASSERT_EQ(cell.devices.size(), 2u);
  const auto& n = cell.devices[0];
  EXPECT_EQ(n.fingers, 2);
  EXPECT_NEAR(n.width, 1.3e-6, 1e-15);
  const auto& p = cell.devices[1];
  EXPECT_EQ(p.fingers, 3);
  EXPECT_NEAR(p.width, 3e-6, 1e-15);
}

// mult sets the kit's mismatch terms only, m makes copies
TEST(SmallCells, MultWidensNothing) {
  auto cell = zulu::make_cell(zulu::read_subcircuit(kSmall, "mismatch_mult"));
  ASSERT_EQ(cell.devices.size(), 2u);
  for (const auto& device : cell.devices) {
    if (device.channel == zulu::Channel::n) {
      EXPECT_NEAR(device.width, 0.65e-6, 1e-15);
      EXPECT_EQ(device.fingers, 1);
    } else {
      EXPECT_NEAR(device.width, 2e-6, 1e-15);
      EXPECT_EQ(device.fingers, 2);
    }
  }
}

TEST(SmallCells, ZeroCapacitorIsKept) {
  auto subcircuit = zulu::read_subcircuit(kSmall, "zero_capacitor");
  ASSERT_EQ(subcircuit.capacitors.size(), 1u);
  EXPECT_EQ(subcircuit.capacitors[0].value, 0.0);
}

TEST(ExtractedNetlist, KeepsGeometryAndCapacitors) {
  auto subcircuit = zulu::read_subcircuit(kExtracted, "extracted_inv_2");
  ASSERT_EQ(subcircuit.devices.size(), 4u);
  ASSERT_EQ(subcircuit.capacitors.size(), 4u);
  EXPECT_EQ(subcircuit.capacitors[0].name, "C0");
  EXPECT_EQ(subcircuit.capacitors[0].a, "Y");
  EXPECT_EQ(subcircuit.capacitors[0].b, "VGND");
  EXPECT_NEAR(subcircuit.capacitors[0].value, 0.412e-15, 1e-21);
  EXPECT_NEAR(subcircuit.capacitors[2].value, 0.0956e-15, 1e-21);

  // the continuation line carries the size of X1
  const auto& x1 = subcircuit.devices[1];
  EXPECT_NEAR(x1.width, 1e-6, 1e-15);
  EXPECT_NEAR(x1.length, 0.15e-6, 1e-15);

  // X0 is written Y..VGND, so its areas swap to follow the sorted pair
  const auto& x0 = subcircuit.devices[0];
  EXPECT_EQ(x0.diffusion_a, "VGND");
  EXPECT_NEAR(x0.geometry.at("ad"), 0.169e-12, 1e-20);
  EXPECT_NEAR(x0.geometry.at("as"), 0.08775e-12, 1e-20);
  EXPECT_NEAR(x0.geometry.at("pd"), 1.82e-6, 1e-14);
  EXPECT_NEAR(x0.geometry.at("ps"), 0.92e-6, 1e-14);

  // merged fingers add their geometry on each side
  auto cell = zulu::make_cell(subcircuit);
  ASSERT_EQ(cell.devices.size(), 2u);
  const auto& n = cell.devices[0];
  EXPECT_EQ(n.fingers, 2);
  EXPECT_NEAR(n.width, 1.3e-6, 1e-15);
  EXPECT_NEAR(n.geometry.at("ad"), 0.26e-12, 1e-20);
  EXPECT_NEAR(n.geometry.at("as"), 0.1755e-12, 1e-20);
  EXPECT_NEAR(n.geometry.at("pd"), 2.75e-6, 1e-14);
  EXPECT_NEAR(n.geometry.at("ps"), 1.84e-6, 1e-14);
  const auto& p = cell.devices[1];
  EXPECT_NEAR(p.geometry.at("ad"), 0.54e-12, 1e-20);
  EXPECT_NEAR(p.geometry.at("as"), 0.27e-12, 1e-20);
  EXPECT_NEAR(p.geometry.at("pd"), 5.08e-6, 1e-14);
  EXPECT_NEAR(p.geometry.at("ps"), 2.54e-6, 1e-14);
  EXPECT_EQ(zulu::liberty_function(cell), "!A");
}

TEST(ExtractedNetlist, RefusesMixedGeometry) {
  auto subcircuit = zulu::read_subcircuit(kExtracted, "extracted_inv_2");
  subcircuit.devices[2].geometry.erase("pd");
  expect_error([&] { zulu::merge_fingers(subcircuit.devices); }, "different geometry");
}

TEST(NetlistErrors, ReaderRefusesGarbledLines) {
  const std::vector<std::pair<std::string, std::string>> cases = {
      {"bad_width", "width 'abc' is not a number"},
      {"bad_suffix", "unknown suffix 'x'"},
      {"zero_width", "not positive"},
      {"missing_length", "has no l="},
      {"too_few_nodes", "needs drain, gate, source, bulk and model"},
      {"unknown_parameter", "unknown parameter 'sa'"},
      {"unknown_model", "unknown device model 'sky130_fd_pr__res_generic_po'"},
      {"unknown_line", "unexpected line 'L0"},
      {"nested", "unexpected line '.subckt"},
      {"duplicate_name", "X0 is used twice"},
      {"twice", "defined twice"},
      {"fractional_fingers", "nf '1.5' must be a whole number"},
      {"zero_fingers", "nf '0' must be a whole number"},
      {"negative_capacitor", "capacitor C0 is negative"},
  };
  for (const auto& [cell, fragment] : cases) {
    SCOPED_TRACE(cell);
    expect_error([&] { zulu::read_subcircuit(kGarbled, cell); }, fragment);
  }
}

TEST(NetlistErrors, MissingCellFileAndEnds) {
  expect_error([&] { zulu::read_subcircuit(kKit, "sky130_fd_sc_hd__xor2_1"); }, "no .subckt sky130_fd_sc_hd__xor2_1");
  expect_error([&] { zulu::read_subcircuit(kSource + "/tests/cases/netlist/nokit.spice", "inv"); },
               "cannot open netlist");
  expect_error([&] { zulu::read_subcircuit(kSource + "/tests/cases/netlist/missing_ends.spice", "cut_off"); },
               "has no .ends");
}

TEST(NetlistErrors, CellRefusesBadPorts) {
  const std::vector<std::pair<std::string, std::string>> cases = {
      {"two_outputs", "exactly one output on a diffusion, found 2: Y Z"},
      {"no_output", "found 0"},
      {"unconnected_port", "port B of unconnected_port connects to no device"},
      {"missing_well", "has no port VPB"},
      {"with_resistor", "has resistors (R0)"},
  };
  for (const auto& [cell, fragment] : cases) {
    SCOPED_TRACE(cell);
    auto subcircuit = zulu::read_subcircuit(kGarbled, cell);
    expect_error([&] { zulu::make_cell(subcircuit); }, fragment);
  }
}
