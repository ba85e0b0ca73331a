// Liberty writer tests
#include <gtest/gtest.h>

#include "support.h"

#include <sys/wait.h>
#include <unistd.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>

#include "core/types.h"
#include "liberty/header.h"
#include "liberty/writer.h"

using zulu::CellSpec;
using zulu::EcsmSet;
using zulu::Header;
using zulu::PinSpec;
using zulu::Table;
using zulu::TimingArc;
using zulu::liberty::Group;

namespace {

Header kit_header() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root) throw zulu::Error("PDK_ROOT is not set");
  std::string path = zulu::kit_liberty_path(root, "sky130A", "sky130_fd_sc_hd", "tt_025C_1v80");
  return zulu::read_header(zulu::liberty::parse_file(path));
}

// Grid of 3 transitions and 2 loads; every entry differs and has ten digits
Table sample_table(double offset) {
  Table table;
  table.transition = {10e-12, 52.5e-12, 210e-12};
  table.load = {0.5e-15, 7.25e-15};
  for (size_t row = 0; row < 3; ++row) {
    table.values.emplace_back();
    for (size_t column = 0; column < 2; ++column)
      table.values.back().push_back(offset + 1.234567891e-11 * (1 + row) + 3.1e-12 * column);
  }
  return table;
}

EcsmSet sample_ecsm(double offset) {
  EcsmSet set;
  set.thresholds = {0.2, 0.5, 0.8};
  for (size_t row = 0; row < 3; ++row) {
    set.times.emplace_back();
    for (size_t column = 0; column < 2; ++column) {
      std::vector<double> times;
      for (size_t k = 0; k < 3; ++k) times.push_back(offset + 1e-12 * (row + 1) + 2.5e-12 * column + 7.0000001e-12 * k);
      set.times.back().push_back(times);
    }
  }
  return set;
}

CellSpec sample_cell() {
  CellSpec cell;
  cell.name = "zulu_nand2";
  cell.area = 3.7536;
  cell.pg_pins = {{"VPWR", "primary_power", "VPWR"}, {"VGND", "primary_ground", "VGND"}};

  for (const char* name : {"A", "B"}) {
    PinSpec input;
    input.name = name;
    input.direction = "input";
    input.capacitance = 2.345678912e-15;
    input.rise_capacitance = 2.4e-15;
    input.fall_capacitance = 2.3e-15;
    input.max_transition = 1.5e-9;
    cell.pins.push_back(input);
  }

  PinSpec output;
  output.name = "Y";
  output.direction = "output";
  output.function = "!(A&B)";
  output.max_capacitance = 0.125e-12;
  for (const char* related : {"A", "B"}) {
    TimingArc arc;
    arc.related_pin = related;
    arc.sense = "negative_unate";
    double offset = related[0] == 'A' ? 0 : 1e-12;
    arc.cell_rise = sample_table(offset);
    arc.cell_fall = sample_table(offset + 0.5e-12);
    arc.rise_transition = sample_table(offset + 2e-12);
    arc.fall_transition = sample_table(offset + 3e-12);
    arc.ecsm_rise = sample_ecsm(offset);
    arc.ecsm_fall = sample_ecsm(offset + 0.25e-12);
    if (related[0] == 'A') {
      arc.when = "B";
      arc.sdf_cond = "B";
    }
    output.timing.push_back(arc);
  }
  cell.pins.push_back(output);
  return cell;
}

std::string written(const Header& header, const std::vector<CellSpec>& cells) {
  std::ostringstream out;
  zulu::write_liberty(out, header, "zulu_tt_025C_1v80", cells, {"zulu-crossings writer test", "", "second line"});
  return out.str();
}


std::string write_error(const Header& header, const CellSpec& cell) {
  std::ostringstream out;
  std::string message = error_of([&] { zulu::write_liberty(out, header, "zulu_test", {cell}, {}); });
  EXPECT_TRUE(out.str().empty()) << "partial output on error";
  std::cout << "  " << message << "\n";
  return message;
}

void expect_close(double actual, double expected, const std::string& what) {
  EXPECT_NEAR(actual, expected, 1e-9 * std::fabs(expected) + 1e-30) << what;
}

void expect_table(const Group& group, const Table& table, double time_unit, double capacitance_unit) {
  std::vector<double> rows = zulu::liberty::numbers(*group.attribute("index_1"));
  std::vector<double> columns = zulu::liberty::numbers(*group.attribute("index_2"));
  std::vector<double> values = zulu::liberty::numbers(*group.attribute("values"));
  ASSERT_EQ(rows.size(), table.transition.size()) << group.type;
  ASSERT_EQ(columns.size(), table.load.size()) << group.type;
  ASSERT_EQ(values.size(), rows.size() * columns.size()) << group.type;
  for (size_t i = 0; i < rows.size(); ++i) expect_close(rows[i] * time_unit, table.transition[i], group.type);
  for (size_t j = 0; j < columns.size(); ++j) expect_close(columns[j] * capacitance_unit, table.load[j], group.type);
  for (size_t i = 0; i < rows.size(); ++i)
    for (size_t j = 0; j < columns.size(); ++j)
      expect_close(values[i * columns.size() + j] * time_unit, table.values[i][j], group.type);
}

void expect_ecsm(const Group& group, const EcsmSet& set, double time_unit) {
  std::vector<const Group*> sets = group.children("ecsm_waveform_set");
  ASSERT_EQ(sets.size(), 1u) << group.type;
  EXPECT_EQ(zulu::liberty::numbers(*sets[0]->attribute("index_1")), set.thresholds);
  const zulu::liberty::Attribute& values = *sets[0]->attribute("values");
  ASSERT_EQ(values.values.size(), set.times.size() * set.times[0].size());
  size_t entry = 0;
  for (const auto& by_load : set.times)
    for (const std::vector<double>& times : by_load) {
      std::vector<double> row = zulu::liberty::numbers({"values", {values.values[entry++]}, true, values.line});
      ASSERT_EQ(row.size(), times.size());
      for (size_t k = 0; k < row.size(); ++k) expect_close(row[k] * time_unit, times[k], "ecsm");
    }
}

struct ToolRun {
  int status = -1;
  std::string output;
};

ToolRun run(const std::string& command) {
  ToolRun result;
  FILE* pipe = popen((command + " 2>&1").c_str(), "r");
  if (!pipe) return result;
  char buffer[4096];
  while (size_t count = std::fread(buffer, 1, sizeof buffer, pipe)) result.output.append(buffer, count);
  int status = pclose(pipe);
  result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
  return result;
}

// Files carry the process id because other builds may run these tests at the same time
std::string save(const std::string& name, const std::string& text) {
  std::string path = testing::TempDir() + std::to_string(getpid()) + "_" + name;
  std::ofstream(path) << text;
  return path;
}

ToolRun run_sta(const std::string& liberty_path, const std::string& cell) {
  std::string script = liberty_path + ".tcl";
  std::ofstream(script) << "read_liberty " << liberty_path << "\nreport_lib_cell zulu_tt_025C_1v80/" << cell << "\n";
  std::cout << "  running sta on " << liberty_path << "\n";
  ToolRun result = run("sta -no_init -exit " + script);
  std::remove(script.c_str());
  std::remove(liberty_path.c_str());
  return result;
}

bool has_warning(const std::string& output) {
  return output.find("Warning") != std::string::npos || output.find("Error") != std::string::npos ||
         output.find("ERROR") != std::string::npos;
}

}  // namespace

TEST(LibertyWriter, ReadsBackWhatItWrote) {
  Header header = kit_header();
  CellSpec cell = sample_cell();
  std::string text = written(header, {cell});
  EXPECT_EQ(text.rfind("/*\n * zulu-crossings writer test\n *\n * second line\n */\n", 0), 0u);

  Group library = zulu::liberty::parse(text, "written.lib");
  std::cout << "  parsed " << text.size() << " bytes back\n";
  EXPECT_EQ(library.names.at(0), "zulu_tt_025C_1v80");

  // header
  Header back = zulu::read_header(library);
  EXPECT_EQ(back.operating_conditions, header.operating_conditions);
  EXPECT_DOUBLE_EQ(back.voltage, header.voltage);
  EXPECT_DOUBLE_EQ(back.temperature, header.temperature);
  EXPECT_DOUBLE_EQ(back.process, header.process);
  EXPECT_EQ(back.tree_type, header.tree_type);
  EXPECT_DOUBLE_EQ(back.nom_voltage, header.nom_voltage);
  EXPECT_EQ(back.thresholds(), header.thresholds());
  EXPECT_DOUBLE_EQ(back.input_threshold_fall, header.input_threshold_fall);
  EXPECT_DOUBLE_EQ(back.slew_upper_rise, header.slew_upper_rise);
  EXPECT_DOUBLE_EQ(back.slew_derate, header.slew_derate);
  EXPECT_DOUBLE_EQ(back.time_unit, header.time_unit);
  EXPECT_DOUBLE_EQ(back.capacitance_unit, header.capacitance_unit);
  EXPECT_EQ(back.current_unit_text, header.current_unit_text);
  EXPECT_EQ(back.voltage_map, header.voltage_map);
  EXPECT_EQ(back.driver_waveform.name, header.driver_waveform.name);
  ASSERT_EQ(back.driver_waveform.times.size(), header.driver_waveform.times.size());
  for (size_t i = 0; i < back.driver_waveform.times.size(); ++i) {
    expect_close(back.driver_waveform.transitions[i], header.driver_waveform.transitions[i], "waveform index");
    for (size_t j = 0; j < back.driver_waveform.voltages.size(); ++j)
      expect_close(back.driver_waveform.times[i][j], header.driver_waveform.times[i][j], "waveform time");
  }

  // cell and pins
  const Group* nand = library.child("cell", "zulu_nand2");
  ASSERT_NE(nand, nullptr);
  EXPECT_DOUBLE_EQ(zulu::liberty::number(*nand->attribute("area")), 3.7536);
  EXPECT_EQ(nand->attribute("driver_waveform_rise")->values[0], "ramp");
  EXPECT_EQ(nand->attribute("driver_waveform_fall")->values[0], "ramp");
  EXPECT_EQ(nand->child("pg_pin", "VGND")->attribute("pg_type")->values[0], "primary_ground");
  EXPECT_EQ(nand->child("pg_pin", "VPWR")->attribute("voltage_name")->values[0], "VPWR");

  const Group* input = nand->child("pin", "B");
  ASSERT_NE(input, nullptr);
  expect_close(zulu::liberty::number(*input->attribute("capacitance")) * 1e-12, 2.345678912e-15, "capacitance");
  expect_close(zulu::liberty::number(*input->attribute("rise_capacitance")) * 1e-12, 2.4e-15, "rise_capacitance");
  expect_close(zulu::liberty::number(*input->attribute("max_transition")) * 1e-9, 1.5e-9, "max_transition");
  EXPECT_EQ(input->attribute("related_power_pin")->values[0], "VPWR");
  EXPECT_EQ(input->attribute("related_ground_pin")->values[0], "VGND");

  const Group* output = nand->child("pin", "Y");
  ASSERT_NE(output, nullptr);
  EXPECT_EQ(output->attribute("function")->values[0], "!(A&B)");
  expect_close(zulu::liberty::number(*output->attribute("max_capacitance")) * 1e-12, 0.125e-12, "max_capacitance");

  // arcs and tables
  std::vector<const Group*> arcs = output->children("timing");
  ASSERT_EQ(arcs.size(), 2u);
  for (size_t i = 0; i < 2; ++i) {
    const TimingArc& arc = cell.pins[2].timing[i];
    const Group& timing = *arcs[i];
    EXPECT_EQ(timing.attribute("related_pin")->values[0], arc.related_pin);
    EXPECT_EQ(timing.attribute("timing_sense")->values[0], "negative_unate");
    EXPECT_EQ(timing.attribute("timing_type")->values[0], "combinational");
    EXPECT_EQ(timing.attribute("when") != nullptr, !arc.when.empty());
    EXPECT_EQ(timing.attribute("sdf_cond") != nullptr, !arc.sdf_cond.empty());
    expect_table(*timing.children("cell_rise").at(0), *arc.cell_rise, 1e-9, 1e-12);
    expect_table(*timing.children("cell_fall").at(0), *arc.cell_fall, 1e-9, 1e-12);
    expect_table(*timing.children("rise_transition").at(0), *arc.rise_transition, 1e-9, 1e-12);
    expect_table(*timing.children("fall_transition").at(0), *arc.fall_transition, 1e-9, 1e-12);
    expect_ecsm(*timing.children("rise_transition").at(0), *arc.ecsm_rise, 1e-9);
    expect_ecsm(*timing.children("fall_transition").at(0), *arc.ecsm_fall, 1e-9);
    EXPECT_TRUE(timing.children("cell_rise").at(0)->children("ecsm_waveform_set").empty());
  }
  EXPECT_EQ(arcs[0]->attribute("when")->values[0], "B");

  zulu::CellIndex index = zulu::read_cell_index(library, "zulu_nand2");
  ASSERT_EQ(index.transition.size(), 3u);
  expect_close(index.load[1], 7.25e-15, "cell index");
}

TEST(LibertyWriter, DeclaresEachTemplateOnce) {
  Header header = kit_header();
  CellSpec first = sample_cell();
  CellSpec second = sample_cell();
  second.name = "zulu_nand2_wide";
  TimingArc& arc = second.pins[2].timing[1];
  arc.cell_rise->load.push_back(20e-15);
  for (auto& row : arc.cell_rise->values) row.push_back(row.back() + 1e-12);
  std::string text = written(header, {first, second});

  auto count = [&](const std::string& piece) {
    size_t found = 0;
    for (size_t at = text.find(piece); at != std::string::npos; at = text.find(piece, at + 1)) ++found;
    return found;
  };
  EXPECT_EQ(count("lu_table_template (delay_3x2)"), 1u);
  EXPECT_EQ(count("lu_table_template (delay_3x3)"), 1u);
  EXPECT_EQ(count("lu_table_template (ecsm_3)"), 1u);
  EXPECT_EQ(count("cell_rise (delay_3x3)"), 1u);
  EXPECT_EQ(count("variable_1 : normalized_voltage;"), 1u);
}

TEST(LibertyWriter, OpenStaReadsItWithoutWarning) {
  std::string path = save("zulu_writer_test.lib", written(kit_header(), {sample_cell()}));
  ToolRun result = run_sta(path, "zulu_nand2");
  std::cout << result.output;

  ASSERT_EQ(result.status, 0) << "sta did not run: " << result.output;
  EXPECT_NE(result.output.find("Cell zulu_nand2"), std::string::npos);
  EXPECT_NE(result.output.find("A -> Y"), std::string::npos);
  EXPECT_NE(result.output.find("B -> Y"), std::string::npos);
  EXPECT_FALSE(has_warning(result.output));
}

TEST(LibertyWriter, OpenStaCheckSeesABrokenTemplate) {
  std::string text = written(kit_header(), {sample_cell()});
  size_t at = text.find("cell_rise (delay_3x2)");
  ASSERT_NE(at, std::string::npos);
  text.replace(at, 21, "cell_rise (delay_9x9)");
  ToolRun result = run_sta(save("zulu_writer_broken.lib", text), "zulu_nand2");

  ASSERT_NE(result.status, 127) << "sta did not run: " << result.output;
  EXPECT_TRUE(has_warning(result.output)) << result.output;
}

TEST(LibertyWriter, YosysReadsItWithoutWarning) {
  std::string path = save("zulu_writer_yosys.lib", written(kit_header(), {sample_cell()}));
  std::cout << "  running yosys on " << path << "\n";
  ToolRun result = run("yosys -q -p \"read_liberty -lib " + path + "\"");
  std::remove(path.c_str());

  EXPECT_EQ(result.status, 0) << result.output;
  EXPECT_EQ(result.output.find("arning"), std::string::npos) << result.output;
  EXPECT_FALSE(has_warning(result.output)) << result.output;
}

TEST(LibertyWriter, KeepsSevenDigits) {
  Header header = kit_header();
  CellSpec cell = sample_cell();
  cell.pins[2].timing[0].cell_rise->values[1][1] = 1.2345678e-11;
  Group library = zulu::liberty::parse(written(header, {cell}), "written.lib");
  const Group* table = library.child("cell", "zulu_nand2")->child("pin", "Y")->children("timing")[0]->children("cell_rise")[0];
  double value = zulu::liberty::numbers(*table->attribute("values"))[3] * 1e-9;
  EXPECT_NEAR(value, 1.2345678e-11, 1.2345678e-11 * 1e-7);
}

TEST(LibertyWriter, NonFiniteValuesFail) {
  Header header = kit_header();

  CellSpec cell = sample_cell();
  cell.pins[2].timing[0].cell_fall->values[2][0] = std::nan("");
  EXPECT_NE(write_error(header, cell).find("not finite"), std::string::npos);

  cell = sample_cell();
  cell.pins[2].timing[1].ecsm_rise->times[0][1][2] = INFINITY;
  EXPECT_NE(write_error(header, cell).find("not finite"), std::string::npos);

  cell = sample_cell();
  cell.pins[0].capacitance = std::nan("");
  EXPECT_NE(write_error(header, cell).find("capacitance: value is not finite"), std::string::npos);

  cell = sample_cell();
  cell.pins[2].max_capacitance = -1e-15;
  EXPECT_NE(write_error(header, cell).find("max_capacitance must not be negative"), std::string::npos);

  cell = sample_cell();
  cell.pins[2].timing[0].rise_transition->transition[1] = -INFINITY;
  EXPECT_NE(write_error(header, cell).find("not finite"), std::string::npos);

  Header bad = header;
  bad.nom_temperature = std::nan("");
  std::ostringstream out;
  EXPECT_NE(error_of([&] { zulu::write_liberty(out, bad, "zulu_test", {sample_cell()}, {}); }).find("nom_temperature"),
            std::string::npos);
}

TEST(LibertyWriter, MalformedTablesFail) {
  Header header = kit_header();

  CellSpec cell = sample_cell();
  cell.pins[2].timing[0].cell_rise->values.pop_back();
  EXPECT_NE(write_error(header, cell).find("has 2 rows, expected 3"), std::string::npos);

  cell = sample_cell();
  cell.pins[2].timing[0].cell_rise->values[1].push_back(1e-12);
  EXPECT_NE(write_error(header, cell).find("row of 3 values, expected 2"), std::string::npos);

  cell = sample_cell();
  std::swap(cell.pins[2].timing[0].cell_rise->transition[0], cell.pins[2].timing[0].cell_rise->transition[1]);
  EXPECT_NE(write_error(header, cell).find("not increasing"), std::string::npos);

  cell = sample_cell();
  cell.pins[2].timing[0].ecsm_fall->times.pop_back();
  EXPECT_NE(write_error(header, cell).find("has 2 transitions, expected 3"), std::string::npos);

  cell = sample_cell();
  cell.pins[2].timing[0].ecsm_fall->times[1][0].pop_back();
  EXPECT_NE(write_error(header, cell).find("has 2 times at a point, expected 3"), std::string::npos);

  cell = sample_cell();
  cell.pins[2].timing[0].rise_transition.reset();
  EXPECT_NE(write_error(header, cell).find("needs a rise_transition"), std::string::npos);

  for (double threshold : {0.0, 1.0}) {
    cell = sample_cell();
    cell.pins[2].timing[0].ecsm_rise->thresholds[threshold == 0 ? 0 : 2] = threshold;
    EXPECT_NE(write_error(header, cell).find("must lie between 0 and 1"), std::string::npos);
  }
}

TEST(LibertyWriter, BadNamesFail) {
  Header header = kit_header();

  CellSpec cell = sample_cell();
  cell.pins[2].timing[0].related_pin = "C";
  EXPECT_NE(write_error(header, cell).find("related_pin is not a pin"), std::string::npos);

  cell = sample_cell();
  cell.pins[2].timing[0].sense = "sideways";
  EXPECT_NE(write_error(header, cell).find("unknown timing_sense 'sideways'"), std::string::npos);

  cell = sample_cell();
  cell.pins[0].direction = "sideways";
  EXPECT_NE(write_error(header, cell).find("unknown direction"), std::string::npos);

  cell = sample_cell();
  cell.pg_pins[0].voltage_name = "VDDX";
  EXPECT_NE(write_error(header, cell).find("'VDDX' is not in the voltage_map"), std::string::npos);

  cell = sample_cell();
  cell.pins[1].related_power = "VDDX";
  EXPECT_NE(write_error(header, cell).find("related_power_pin 'VDDX' is not a pg_pin"), std::string::npos);

  cell = sample_cell();
  cell.pins[2].function = "\"A";
  EXPECT_NE(write_error(header, cell).find("quotes"), std::string::npos);

  std::ostringstream out;
  std::string message =
      error_of([&] { zulu::write_liberty(out, header, "zulu_test", {sample_cell()}, {"ends */ early"}); });
  EXPECT_NE(message.find("must not hold '*/'"), std::string::npos) << message;

  message = error_of([&] { zulu::write_liberty(out, Header{}, "zulu_test", {sample_cell()}, {}); });
  EXPECT_FALSE(message.empty());
  EXPECT_TRUE(out.str().empty());
}
