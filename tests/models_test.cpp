// Device models of a corner
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <iomanip>
#include <iostream>

#include "flow/flow.h"
#include "spice/models.h"
#include "spice/ngspice.h"
#include "support.h"

namespace {

std::string kit_library() {
  const char* root = std::getenv("PDK_ROOT");
  return std::string(root ? root : "/opt/pdk") + "/sky130A/libs.tech/combined/sky130.lib.spice";
}

std::string case_library() { return source_dir() + "/tests/cases/models/library.spice"; }

bool holds(const std::vector<std::string>& files, const std::string& ending) {
  for (const auto& file : files)
    if (file.size() >= ending.size() && file.compare(file.size() - ending.size(), ending.size(), ending) == 0)
      return true;
  return false;
}

}  // namespace

// Each process corner takes its own parameter files from the kit's library
TEST(CornerModels, KitSectionsGiveTheirOwnParameterFiles) {
  struct Expected {
    const char* section;
    const char* corner;
    const char* fet;
  };
  for (const Expected& expected : {Expected{"tt", "tt_025C_1v80", "parameters_fet_tt.spice"},
                                   Expected{"ss", "ss_100C_1v60", "parameters_fet_ss.spice"},
                                   Expected{"ff", "ff_n40C_1v95", "parameters_fet_ff.spice"}}) {
    auto models = zulu::corner_models(kit_library(), expected.section, expected.corner);
    std::cout << expected.corner << ": " << models.files.size() << " files\n";
    EXPECT_TRUE(holds(models.files, std::string("/continuous/") + expected.fet)) << expected.corner;
    EXPECT_TRUE(holds(models.files, "/continuous/parameters_res_nom.spice")) << expected.corner;
    EXPECT_TRUE(holds(models.files, "/continuous/models_fet.spice")) << expected.corner;
    for (const auto& file : models.files) {
      EXPECT_NE(file.find("/continuous/"), std::string::npos) << file;
      EXPECT_TRUE(std::filesystem::is_regular_file(file)) << file;
    }
    for (const char* other : {"tt", "ss", "ff"}) {
      if (std::string(other) == expected.section) continue;
      EXPECT_FALSE(holds(models.files, std::string("parameters_fet_") + other + ".spice")) << expected.corner;
    }
    EXPECT_NE(models.lines.find(".param corner_factor=1"), std::string::npos);
    EXPECT_EQ(models.lines.find("corners/"), std::string::npos);
    EXPECT_EQ(models.lines.find("rescap/"), std::string::npos);
  }
}

// The case library's readable corner keeps its parameters and continuous files
TEST(CornerModels, CaseSectionKeepsParametersAndContinuousFiles) {
  auto models = zulu::corner_models(case_library(), "tt", "tt_025C_1v80");
  ASSERT_EQ(models.files.size(), 2u);
  EXPECT_TRUE(holds(models.files, "/models/continuous/parameters_case.spice"));
  EXPECT_TRUE(holds(models.files, "/models/continuous/models_case.spice"));
  EXPECT_EQ(models.lines.rfind(".param corner_factor=1", 0), 0u) << models.lines;
  EXPECT_EQ(models.lines.find("absent"), std::string::npos);
}

// A missing file, section or file of a section fails with the corner's name
TEST(CornerModels, BrokenLibraryFailsWithTheCornerName) {
  std::string message = error_of([] { zulu::corner_models(case_library(), "ff", "ff_n40C_1v95"); });
  std::cout << "missing section: " << message << "\n";
  EXPECT_NE(message.find("ff_n40C_1v95"), std::string::npos);
  EXPECT_NE(message.find("no section 'ff'"), std::string::npos);

  message = error_of([] { zulu::corner_models(case_library(), "ss", "ss_100C_1v60"); });
  std::cout << "missing file: " << message << "\n";
  EXPECT_NE(message.find("ss_100C_1v60"), std::string::npos);
  EXPECT_NE(message.find("continuous/absent.spice"), std::string::npos);

  message = error_of([] { zulu::corner_models(case_library(), "sf", "sf_case"); });
  EXPECT_NE(message.find("sf_case"), std::string::npos);
  EXPECT_NE(message.find("no file from continuous"), std::string::npos);

  message = error_of([] { zulu::corner_models(case_library(), "fs", "fs_case"); });
  EXPECT_NE(message.find("fs_case"), std::string::npos);
  EXPECT_NE(message.find("no .endl"), std::string::npos);

  message = error_of([] { zulu::corner_models(source_dir() + "/tests/cases/models/nokit.spice", "tt", "tt_025C_1v80"); });
  EXPECT_NE(message.find("tt_025C_1v80"), std::string::npos);
  EXPECT_NE(message.find("cannot be read"), std::string::npos);
}

// ngspice's own lines of a circuit it could not build are found; a run that
// failed for another reason gives none
TEST(CornerModels, CircuitErrorQuotesNgspice) {
  std::string log =
      "Error: unknown subckt: xdut.x0 y a vgnd vgnd xdut.sky130_fd_pr__nokit_01v8 xdut.w=650000u l=150000u\n"
      "    in line no. 2 from file inv_2.spice\n"
      "Error: incomplete or empty netlist\n";
  EXPECT_NE(zulu::circuit_error(log).find("unknown subckt"), std::string::npos);
  EXPECT_EQ(zulu::circuit_error("doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n"), "");
  EXPECT_EQ(zulu::circuit_error(""), "");

  zulu::SpiceOutput output{"case", 1, log};
  std::string message = error_of([&] { zulu::check_circuit(output, "sky130_fd_sc_hd__inv_2"); });
  EXPECT_NE(message.find("sky130_fd_sc_hd__inv_2"), std::string::npos);
  EXPECT_NE(message.find("unknown subckt"), std::string::npos);
  output.exit_code = 0;
  zulu::check_circuit(output, "sky130_fd_sc_hd__inv_2");
}

namespace {

struct Bench {
  zulu::Corner corner;
  zulu::Subcircuit subcircuit;
  zulu::CellNetlist cell;
  std::vector<zulu::ArcStage> stages;

  Bench(const std::string& folder, const std::string& cell_name) {
    zulu::FlowOptions options;
    options.jobs = 1;
    options.build = std::filesystem::temp_directory_path().string() + "/zulu_models_test_" + folder;
    corner = zulu::open_corner(options);
    corner.setup.run_root = options.build + "/runs";
    subcircuit = zulu::read_subcircuit(corner.kit_netlist, cell_name);
    cell = zulu::make_cell(subcircuit);
    stages = zulu::timing_arcs(cell);
  }

  zulu::ArcRequest request(const std::string& pin, zulu::Edge output_edge, const zulu::Point& point) const {
    for (const auto& stage : stages)
      if (stage.pin == pin && stage.output_edge == output_edge)
        return {zulu::arc_drive(subcircuit, cell, stage, zulu::stack_of(stages, stage)), corner.thresholds, {point},
                "check"};
    throw zulu::Error("no arc " + pin);
  }
};

// Run one point with the corner's files and with the kit's whole section
void compare_sections(const Bench& bench, const zulu::ArcRequest& request) {
  zulu::SimulationSetup whole = bench.corner.setup;
  whole.models = ".lib " + kit_library() + " tt\n.temp 25";
  auto chosen = zulu::measure_arcs(bench.corner.setup, {request}, "chosen").at(0).at(0);
  auto full = zulu::measure_arcs(whole, {request}, "whole").at(0).at(0);
  ASSERT_TRUE(chosen.ok) << chosen.reason;
  ASSERT_TRUE(full.ok) << full.reason;
  ASSERT_EQ(chosen.tcp.size(), full.tcp.size());

  auto agree = [&](double a, double b, const std::string& what) {
    std::cout << std::setprecision(9) << "  " << request.drive.name() << " " << what << ": " << a << " s against " << b << " s\n";
    EXPECT_LE(std::fabs(a - b), 1e-6 * std::fabs(b)) << what;
  };
  for (size_t k = 0; k < full.tcp.size(); ++k)
    agree(chosen.tcp[k], full.tcp[k], "TCP " + zulu::format_number(bench.corner.thresholds[k]));
  auto conditions = zulu::stage_conditions(bench.corner, request.drive.output_edge);
  agree(zulu::table_slew(conditions, chosen.tcp), zulu::table_slew(conditions, full.tcp), "slew");
  ASSERT_EQ(chosen.overshoot_time.has_value(), full.overshoot_time.has_value());
  ASSERT_TRUE(full.overshoot_time.has_value());
  agree(*chosen.overshoot_time, *full.overshoot_time, "overshoot time");
}

}  // namespace

// The corner's continuous files give the whole section's figures
TEST(CornerModels, ChosenFilesAgreeWithTheWholeSection) {
  Bench inverter("inv_2", "sky130_fd_sc_hd__inv_2");
  compare_sections(inverter, inverter.request("A", zulu::Edge::fall, {30e-12, 20e-15}));
  Bench nand("nand2_1", "sky130_fd_sc_hd__nand2_1");
  compare_sections(nand, nand.request("B", zulu::Edge::fall, {30e-12, 20e-15}));
}

// A cell whose nMOS names a model that the files do not define fails its run
// with ngspice's message and the cell's name, and returns no figure
TEST(CornerModels, UndefinedDeviceFailsTheRun) {
  Bench bench("nokit", "sky130_fd_sc_hd__inv_2");
  auto request = bench.request("A", zulu::Edge::fall, {30e-12, 20e-15});
  zulu::SimulationSetup setup = bench.corner.setup;
  setup.netlist = source_dir() + "/tests/cases/nokit_inv_2.spice";
  std::string message = error_of([&] { zulu::measure_arcs(setup, {request}, "nokit"); });
  std::cout << "undefined device: " << message << "\n";
  EXPECT_NE(message.find("sky130_fd_sc_hd__inv_2"), std::string::npos);
  EXPECT_NE(message.find("sky130_fd_pr__nokit_01v8"), std::string::npos);
  EXPECT_NE(message.find("unknown subckt"), std::string::npos);

  message = error_of([&] { zulu::measure_pin_capacitance(setup, request.drive, 30e-12, 5e-15, "nokit_pincap"); });
  EXPECT_NE(message.find("sky130_fd_sc_hd__inv_2"), std::string::npos);
  EXPECT_NE(message.find("unknown subckt"), std::string::npos);
}
