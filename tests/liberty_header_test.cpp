// Liberty header tests
#include <gtest/gtest.h>

#include "support.h"

#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>

#include "core/types.h"
#include "liberty/header.h"

using zulu::DriverWaveform;
using zulu::Header;
using zulu::liberty::Group;

namespace {

const std::string small_path = source_dir() + "/tests/cases/liberty/small.lib";

std::string pdk_root() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root) ADD_FAILURE() << "PDK_ROOT is not set";
  return root ? root : "";
}

Group kit_library(const std::string& corner) {
  std::string path = zulu::kit_liberty_path(pdk_root(), "sky130A", "sky130_fd_sc_hd", corner);
  std::cout << "  reading " << path << "\n";
  return zulu::liberty::parse_file(path);
}

std::string small_text() {
  std::ifstream in(small_path);
  EXPECT_TRUE(in) << small_path;
  std::ostringstream buffer;
  buffer << in.rdbuf();
  return buffer.str();
}

// The small library with one piece of text replaced
std::string edited(const std::string& from, const std::string& to) {
  std::string text = small_text();
  size_t at = text.find(from);
  EXPECT_NE(at, std::string::npos) << from;
  if (at != std::string::npos) text.replace(at, from.size(), to);
  return text;
}

Header header_of(const std::string& text) { return zulu::read_header(zulu::liberty::parse(text, "small.lib")); }


std::string header_error(const std::string& text) {
  std::string message = error_of([&] { header_of(text); });
  std::cout << "  " << message << "\n";
  return message;
}

void expect_points(const std::vector<std::pair<double, double>>& points, const std::vector<double>& times_ps) {
  const std::vector<double> fractions = {0, 0.5, 1};
  ASSERT_EQ(points.size(), times_ps.size());
  for (size_t i = 0; i < points.size(); ++i) {
    EXPECT_NEAR(points[i].first, times_ps[i] * 1e-12, 1e-18) << "point " << i;
    EXPECT_DOUBLE_EQ(points[i].second, fractions[i]) << "point " << i;
  }
}

}  // namespace

TEST(LibertyHeader, KitTypicalCorner) {
  Header header = zulu::read_header(kit_library("tt_025C_1v80"));

  EXPECT_EQ(header.library, "sky130_fd_sc_hd__tt_025C_1v80");
  EXPECT_EQ(header.operating_conditions, "tt_025C_1v80");
  EXPECT_DOUBLE_EQ(header.voltage, 1.8);
  EXPECT_DOUBLE_EQ(header.temperature, 25);
  EXPECT_DOUBLE_EQ(header.process, 1);
  EXPECT_EQ(header.tree_type, "balanced_tree");
  EXPECT_DOUBLE_EQ(header.nom_voltage, 1.8);
  EXPECT_DOUBLE_EQ(header.nom_temperature, 25);
  EXPECT_DOUBLE_EQ(header.nom_process, 1);

  for (double threshold : {header.input_threshold_rise, header.input_threshold_fall, header.output_threshold_rise,
                           header.output_threshold_fall})
    EXPECT_DOUBLE_EQ(threshold, 0.5);
  EXPECT_DOUBLE_EQ(header.slew_lower_rise, 0.2);
  EXPECT_DOUBLE_EQ(header.slew_lower_fall, 0.2);
  EXPECT_DOUBLE_EQ(header.slew_upper_rise, 0.8);
  EXPECT_DOUBLE_EQ(header.slew_upper_fall, 0.8);
  EXPECT_DOUBLE_EQ(header.slew_derate, 1);
  EXPECT_EQ(header.thresholds(), (std::vector<double>{0.2, 0.5, 0.8}));

  EXPECT_DOUBLE_EQ(header.time_unit, 1e-9);
  EXPECT_EQ(header.time_unit_text, "1ns");
  EXPECT_DOUBLE_EQ(header.capacitance_unit, 1e-12);
  EXPECT_EQ(header.capacitive_load_text, "pf");
  EXPECT_DOUBLE_EQ(header.capacitive_load_value, 1);
  EXPECT_EQ(header.voltage_unit_text, "1V");
  EXPECT_EQ(header.current_unit_text, "1mA");
  EXPECT_EQ(header.leakage_power_unit_text, "1nW");
  EXPECT_EQ(header.pulling_resistance_unit_text, "1kohm");
  EXPECT_EQ(header.delay_model, "table_lookup");

  bool found = false;
  for (const auto& [name, volts] : header.voltage_map) {
    if (name != "VPWR") continue;
    found = true;
    EXPECT_DOUBLE_EQ(volts, 1.8);
  }
  EXPECT_TRUE(found) << "no VPWR in voltage_map";

  const DriverWaveform& waveform = header.driver_waveform;
  EXPECT_EQ(waveform.name, "ramp");
  ASSERT_FALSE(waveform.transitions.empty());
  EXPECT_DOUBLE_EQ(waveform.transitions.front(), 10e-12);
  EXPECT_EQ(waveform.voltages, (std::vector<double>{0, 0.5, 1}));
  EXPECT_EQ(waveform.times.size(), waveform.transitions.size());
}

TEST(LibertyHeader, KitInverterIndex) {
  zulu::CellIndex index = zulu::read_cell_index(kit_library("tt_025C_1v80"), "sky130_fd_sc_hd__inv_2");

  ASSERT_EQ(index.transition.size(), 7u);
  ASSERT_EQ(index.load.size(), 7u);
  EXPECT_NEAR(index.transition.front(), 10e-12, 1e-21);
  EXPECT_NEAR(index.transition.back(), 1.5e-9, 1e-18);
  EXPECT_NEAR(index.load.front(), 0.5e-15, 1e-24);
  for (size_t i = 1; i < 7; ++i) {
    EXPECT_GT(index.transition[i], index.transition[i - 1]);
    EXPECT_GT(index.load[i], index.load[i - 1]);
  }
}

TEST(LibertyHeader, KitSlowAndFastCorners) {
  Header slow = zulu::read_header(kit_library("ss_100C_1v60"));
  EXPECT_DOUBLE_EQ(slow.voltage, 1.6);
  EXPECT_DOUBLE_EQ(slow.temperature, 100);
  EXPECT_EQ(slow.operating_conditions, "ss_100C_1v60");

  Header fast = zulu::read_header(kit_library("ff_n40C_1v95"));
  EXPECT_DOUBLE_EQ(fast.voltage, 1.95);
  EXPECT_DOUBLE_EQ(fast.temperature, -40);
  EXPECT_EQ(fast.operating_conditions, "ff_n40C_1v95");
}

TEST(LibertyHeader, SmallLibrary) {
  Header header = zulu::read_header(zulu::liberty::parse_file(small_path));

  EXPECT_EQ(header.library, "demo_tt_030C_1v70");
  EXPECT_DOUBLE_EQ(header.voltage, 1.7);
  EXPECT_DOUBLE_EQ(header.temperature, 30);
  EXPECT_DOUBLE_EQ(header.input_threshold_rise, 0.4);
  EXPECT_DOUBLE_EQ(header.input_threshold_fall, 0.6);
  EXPECT_DOUBLE_EQ(header.slew_lower_rise, 0.3);
  EXPECT_DOUBLE_EQ(header.slew_upper_rise, 0.7);
  EXPECT_DOUBLE_EQ(header.slew_derate, 0.5);
  EXPECT_EQ(header.thresholds(), (std::vector<double>{0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8}));
  ASSERT_EQ(header.voltage_map.size(), 2u);
  EXPECT_EQ(header.voltage_map[1].first, "VGND");
  EXPECT_DOUBLE_EQ(header.voltage_map[1].second, 0);

  const DriverWaveform& waveform = header.driver_waveform;
  EXPECT_EQ(waveform.name, "ramp");
  ASSERT_EQ(waveform.transitions.size(), 3u);
  EXPECT_DOUBLE_EQ(waveform.transitions[1], 40e-12);
  EXPECT_DOUBLE_EQ(waveform.times[2][1], 61e-12);
}

TEST(LibertyHeader, DriverWaveformEdge) {
  DriverWaveform waveform;
  waveform.name = "ramp";
  waveform.transitions = {10e-12, 40e-12, 100e-12};
  waveform.voltages = {0, 0.5, 1};
  waveform.times = {{1e-12, 6e-12, 13e-12}, {2e-12, 25e-12, 52e-12}, {4e-12, 61e-12, 129e-12}};

  std::cout << "  below, on and above the index\n";
  expect_points(waveform.edge(5e-12), {0.5, 3, 6.5});
  expect_points(waveform.edge(10e-12), {1, 6, 13});
  expect_points(waveform.edge(40e-12), {2, 25, 52});
  expect_points(waveform.edge(150e-12), {6, 91.5, 193.5});

  std::cout << "  first and last interval\n";
  expect_points(waveform.edge(20e-12), {4.0 / 3, 37.0 / 3, 26});
  expect_points(waveform.edge(70e-12), {3, 43, 90.5});

  // same table read from the small library
  Header header = zulu::read_header(zulu::liberty::parse_file(small_path));
  expect_points(header.driver_waveform.edge(70e-12), {3, 43, 90.5});
  expect_points(header.driver_waveform.edge(150e-12), {6, 91.5, 193.5});
}

TEST(LibertyHeader, DriverWaveformRejectsBadTransition) {
  DriverWaveform waveform;
  waveform.transitions = {10e-12, 40e-12};
  waveform.voltages = {0, 1};
  waveform.times = {{0, 12e-12}, {0, 48e-12}};
  for (double transition : {0.0, -1e-12, std::nan("")}) {
    std::string message = error_of([&] { waveform.edge(transition); });
    EXPECT_NE(message.find("positive transition"), std::string::npos) << message;
  }
  DriverWaveform empty;
  EXPECT_NE(error_of([&] { empty.edge(10e-12); }).find("no table"), std::string::npos);
}

TEST(LibertyHeader, SmallLibraryCellIndex) {
  Group library = zulu::liberty::parse_file(small_path);

  zulu::CellIndex index = zulu::read_cell_index(library, "demo_inv");
  ASSERT_EQ(index.transition.size(), 3u);
  EXPECT_DOUBLE_EQ(index.transition[2], 0.2e-9);
  ASSERT_EQ(index.load.size(), 2u);
  EXPECT_DOUBLE_EQ(index.load[1], 0.01e-12);

  std::cout << "  index from the template\n";
  index = zulu::read_cell_index(library, "demo_template_index");
  EXPECT_DOUBLE_EQ(index.transition[0], 0.02e-9);
  EXPECT_DOUBLE_EQ(index.load[1], 0.02e-12);

  std::string message = error_of([&] { zulu::read_cell_index(library, "demo_split_index"); });
  std::cout << "  " << message << "\n";
  EXPECT_NE(message.find("differs"), std::string::npos) << message;
  EXPECT_NE(message.find("pin Y"), std::string::npos) << message;

  message = error_of([&] { zulu::read_cell_index(library, "demo_tap"); });
  EXPECT_NE(message.find("no cell_rise or cell_fall"), std::string::npos) << message;
  message = error_of([&] { zulu::read_cell_index(library, "demo_absent"); });
  EXPECT_NE(message.find("'demo_absent' is not in the library"), std::string::npos) << message;
}

TEST(LibertyHeader, GarbledFileFails) {
  std::string message =
      error_of([] { zulu::read_header(zulu::liberty::parse_file(source_dir() + "/tests/cases/liberty/garbled.lib")); });
  std::cout << "  " << message << "\n";
  EXPECT_NE(message.find("garbled.lib:5: group 'cell' is not closed"), std::string::npos) << message;
}

TEST(LibertyHeader, MissingAttributesFail) {
  std::string message = header_error(edited("  output_threshold_pct_fall : 50;\n", ""));
  EXPECT_NE(message.find("has no output_threshold_pct_fall"), std::string::npos) << message;

  message = header_error(edited("    temperature : 30;\n", ""));
  EXPECT_NE(message.find("has no temperature"), std::string::npos) << message;

  message = header_error(edited("time_unit : \"1ns\";", ""));
  EXPECT_NE(message.find("has no time_unit"), std::string::npos) << message;

  message = header_error(edited("default_operating_conditions : \"demo_tt_030C_1v70\"",
                                "default_operating_conditions : \"demo_ss\""));
  EXPECT_NE(message.find("operating_conditions 'demo_ss' is not defined"), std::string::npos) << message;

  message = header_error(edited("normalized_driver_waveform", "other_waveform"));
  EXPECT_NE(message.find("no normalized_driver_waveform"), std::string::npos) << message;

  message = header_error(edited("delay_model : \"table_lookup\"", "delay_model : \"polynomial\""));
  EXPECT_NE(message.find("only table_lookup"), std::string::npos) << message;
}

TEST(LibertyHeader, BadNumberFails) {
  std::string message = header_error(edited("nom_voltage : 1.7;", "nom_voltage : 1.7x;"));
  EXPECT_NE(message.find("bad number '1.7x' in nom_voltage"), std::string::npos) << message;

  message = header_error(edited("\"0.002, 0.025, 0.052\"", "\"0.002, nan, 0.052\""));
  EXPECT_NE(message.find("bad number 'nan'"), std::string::npos) << message;

  message = header_error(edited("\"0.002, 0.025, 0.052\"", "\"0.002, 0.025\""));
  EXPECT_NE(message.find("driver waveform has 8 values, expected 9"), std::string::npos) << message;
}

TEST(LibertyHeader, UnitsAreParsed) {
  EXPECT_DOUBLE_EQ(header_of(edited("\"1ns\"", "\"1ms\"")).time_unit, 1e-3);
  EXPECT_DOUBLE_EQ(header_of(edited("\"1ns\"", "\"100ps\"")).time_unit, 100e-12);
  EXPECT_DOUBLE_EQ(header_of(edited("(1.0, \"pf\")", "(1.0, \"ff\")")).capacitance_unit, 1e-15);

  std::string message = header_error(edited("\"1ns\"", "\"1 parsec\""));
  EXPECT_NE(message.find("unknown time_unit '1 parsec'"), std::string::npos) << message;
  message = header_error(edited("\"1ns\"", "\"ns\""));
  EXPECT_NE(message.find("unknown time_unit 'ns'"), std::string::npos) << message;
  message = header_error(edited("(1.0, \"pf\")", "(1.0, \"parsec\")"));
  EXPECT_NE(message.find("unknown capacitive_load_unit"), std::string::npos) << message;
  message = header_error(edited("\"1kohm\"", "\"1kV\""));
  EXPECT_NE(message.find("unknown pulling_resistance_unit '1kV'"), std::string::npos) << message;
}

TEST(LibertyHeader, ThresholdLimits) {
  EXPECT_DOUBLE_EQ(header_of(edited("input_threshold_pct_rise : 40", "input_threshold_pct_rise : 0.5"))
                       .input_threshold_rise, 0.005);
  EXPECT_DOUBLE_EQ(header_of(edited("input_threshold_pct_rise : 40", "input_threshold_pct_rise : 99.5"))
                       .input_threshold_rise, 0.995);
  for (std::string value : {"0", "100", "-10"}) {
    std::string message = header_error(edited("input_threshold_pct_rise : 40", "input_threshold_pct_rise : " + value));
    EXPECT_NE(message.find("outside 0 to 100 %"), std::string::npos) << message;
  }

  // lower and upper slew thresholds, equal and swapped
  std::string message = header_error(edited("slew_lower_threshold_pct_rise : 30", "slew_lower_threshold_pct_rise : 70"));
  EXPECT_NE(message.find("must exceed slew_lower_threshold_pct_rise"), std::string::npos) << message;
  message = header_error(edited("slew_upper_threshold_pct_fall : 80", "slew_upper_threshold_pct_fall : 10"));
  EXPECT_NE(message.find("must exceed slew_lower_threshold_pct_fall"), std::string::npos) << message;
}

TEST(LibertyHeader, SlewDerate) {
  EXPECT_DOUBLE_EQ(header_of(edited("  slew_derate_from_library : 0.5;\n", "")).slew_derate, 1);
  EXPECT_DOUBLE_EQ(header_of(edited("slew_derate_from_library : 0.5", "slew_derate_from_library : 1")).slew_derate,
                   1);
  for (std::string value : {"1.001", "0", "x"}) {
    std::string message =
        header_error(edited("slew_derate_from_library : 0.5", "slew_derate_from_library : " + value));
    EXPECT_NE(message.find("slew_derate_from_library"), std::string::npos) << message;
  }
}

TEST(LibertyHeader, KitPath) {
  std::string root = pdk_root();
  std::string path = zulu::kit_liberty_path(root, "sky130A", "sky130_fd_sc_hd", "tt_025C_1v80");
  EXPECT_EQ(path, root + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");

  std::string message = error_of([&] { zulu::kit_liberty_path(root, "nokit", "sky130_fd_sc_hd", "tt_025C_1v80"); });
  std::cout << "  " << message << "\n";
  EXPECT_NE(message.find("unknown kit 'nokit'"), std::string::npos) << message;

  message = error_of([&] { zulu::kit_liberty_path(root, "sky130A", "sky130_fd_sc_hd", "nocorner"); });
  EXPECT_NE(message.find("sky130_fd_sc_hd__nocorner.lib"), std::string::npos) << message;
}
