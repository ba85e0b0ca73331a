// Own solver command
#include <unistd.h>

#include <algorithm>
#include <chrono>
#include <filesystem>
#include <cmath>
#include <iostream>
#include <limits>
#include <sstream>

#include "core/files.h"
#include "core/lock.h"
#include "liberty/header.h"
#include "liberty/parser.h"
#include "region/region.h"
#include "solver/compare.h"
#include "solver/device_table.h"
#include "solver/stage.h"
#include "spice/ngspice.h"
#include "spice/reference.h"
#include "spice/template.h"

#include "flow/flow.h"

namespace zulu {

namespace {

constexpr double check_resistance = 1e3;  // ohms between the ends of a pi load

// A cell with the arcs and domain that the solver runs
struct SolveCell : CellArcs {
  std::string name;
  Domain domain;
};

SolveCell solve_cell(const Corner& corner, const liberty::Group& library, const std::string& name) {
  SolveCell solved{read_cell_arcs(corner.setup.netlist, name), name, cell_domain(read_cell_index(library, name))};
  solved.domain.check();
  return solved;
}

ArcDrive solve_drive(const SolveCell& solved, const std::string& arc) {
  auto found = std::find(solved.names.begin(), solved.names.end(), arc);
  if (found == solved.names.end()) {
    std::string names;
    for (const auto& name : solved.names) names += (names.empty() ? "" : ", ") + name;
    throw Error(solved.name + " has no arc " + arc + "; its arcs: " + names);
  }
  const ArcStage& stage = solved.stages[found - solved.names.begin()];
  return arc_drive(solved.subcircuit, solved.cell, stage, stack_of(solved.stages, stage));
}

solver::TableSetup table_setup(const Corner& corner, double temperature) {
  solver::TableSetup setup;
  setup.models = corner.setup.models;
  setup.spiceinit = corner.setup.spiceinit;
  setup.deck_folder = corner.setup.deck_folder;
  setup.folder = corner.options.build + "/device_tables";
  setup.vdd = corner.setup.vdd;
  setup.temperature = temperature;
  return setup;
}

solver::DeviceMaker device_maker(const solver::DeviceTables& tables) {
  return [&tables](const Device& device) { return solver::make_device(tables, device); };
}

StageLoad stage_load(const SolveLoad& load) { return StageLoad{load.near, load.resistance, load.far}; }

std::string figure_prefix(const std::string& arc, bool pi) {
  std::string prefix = arc;
  std::replace(prefix.begin(), prefix.end(), '-', '_');
  return prefix + (pi ? "_pi" : "_c");
}

void print_figures(const StageConditions& conditions, const StageFigures& figures) {
  std::cout << "threshold,time_s\n";
  for (size_t k = 0; k < figures.tcp.size(); ++k)
    std::cout << format_number(conditions.thresholds[k], 4) << "," << format_number(figures.tcp[k], 8) << "\n";
  std::cout << "slew," << format_number(figures.slew, 8) << "\n";
  std::cout << "overshoot," << (figures.overshoot_time ? format_number(*figures.overshoot_time, 8) : "none") << "\n";
  if (!figures.far_tcp.empty()) {
    std::cout << "far threshold,time_s\n";
    for (size_t k = 0; k < figures.far_tcp.size(); ++k)
      std::cout << format_number(conditions.thresholds[k], 4) << "," << format_number(figures.far_tcp[k], 8) << "\n";
    std::cout << "far slew," << format_number(*figures.far_slew, 8) << "\n";
  }
  if (figures.bump) {
    std::cout << "bump_v," << format_number(*figures.bump, 6) << "\n";
    std::cout << "bump_time," << (figures.bump_time ? format_number(*figures.bump_time, 8) : "none") << "\n";
  }
}

}  // namespace

const std::vector<CheckPlace>& check_places() {
  static const std::vector<CheckPlace> places{
      {0, 0, false},    {0, 1, false},       {1, 0, false},     {1, 1, false},
      {0.25, 0.25, false}, {0.25, 0.75, false}, {0.75, 0.25, false}, {0.75, 0.75, false},
      {0.25, 0.75, true},  {0.5, 1, true},      {0.75, 0.25, true},
  };
  return places;
}

const std::vector<std::pair<std::string, std::vector<std::string>>>& check_arcs() {
  static const std::vector<std::pair<std::string, std::vector<std::string>>> arcs{
      {"sky130_fd_sc_hd__inv_2", {"A-Y-fall", "A-Y-rise"}},
      {"sky130_fd_sc_hd__nand2_1", {"A-Y-fall", "A-Y-rise", "B-Y-fall", "B-Y-rise"}},
      {"sky130_fd_sc_hd__nor2_4", {"A-Y-fall", "A-Y-rise", "B-Y-fall", "B-Y-rise"}},
  };
  return arcs;
}

int solve(const FlowOptions& options, const std::string& arc, double transition, const SolveLoad& load) {
  if (options.cells.size() != 1) throw Error("solve takes exactly one --cell");
  Corner corner = open_corner(options);
  BuildLock lock(options.build, LockMode::shared);
  auto library = liberty::parse_file(corner.kit_liberty);
  SolveCell solved = solve_cell(corner, library, options.cells.front());
  ArcDrive drive = solve_drive(solved, arc);

  // tables of the corner, then the run
  check_ngspice();
  corner.setup.run_root = corner.out + "/runs_solve_" + std::to_string(getpid());
  auto tables = solver::load_device_tables(table_setup(corner, corner.header.temperature), solved.cell.devices);
  auto run = solver::run_stage(solved.subcircuit, solved.cell, drive, corner.setup, transition, stage_load(load),
                               device_maker(tables));
  StageConditions conditions = stage_conditions(corner, drive.output_edge);
  auto figures = measure_stage(run.waveforms, conditions, drive.input_edge, corner.setup.settle);
  print_figures(conditions, figures);
  std::cerr << "solve: " << run.counts.steps << " steps, " << run.counts.rejections << " rejected, "
            << run.counts.newton << " Newton updates, stop " << format_number(run.stop, 4) << " s\n";
  return 0;
}

int solve_check(const FlowOptions& options, bool cells_given, const std::string& spice_header,
                const std::string& netlist, double temperature) {
  install_stop_handlers();
  FlowOptions checked = options;
  if (!cells_given) {
    checked.cells.clear();
    for (const auto& [cell, arcs] : check_arcs()) checked.cells.push_back(cell);
  }
  Corner corner = bench_corner(checked, spice_header, netlist, temperature, "solver check", "solve");
  if (spice_header.empty()) temperature = corner.header.temperature;
  BuildLock lock(options.build, LockMode::shared);
  check_writable(corner.setup.run_root);
  check_ngspice();
  auto library = liberty::parse_file(corner.kit_liberty);

  // the cells and the devices that they need
  std::vector<SolveCell> cells;
  std::vector<std::vector<std::string>> arcs;
  std::vector<Device> devices;
  for (const auto& name : checked.cells) {
    auto listed = std::find_if(check_arcs().begin(), check_arcs().end(),
                               [&](const auto& entry) { return entry.first == name; });
    if (listed == check_arcs().end()) throw Error(name + " has no arcs in the solver check");
    cells.push_back(solve_cell(corner, library, name));
    arcs.push_back(listed->second);
    devices.insert(devices.end(), cells.back().cell.devices.begin(), cells.back().cell.devices.end());
  }
  auto tables = solver::load_device_tables(table_setup(corner, temperature), devices);

  bool failed = false;
  std::cout << "cell,arc,load,transition_s,near_f,resistance_ohm,far_f,worst_ratio,worst_figure,bump_ngspice_v,"
               "bump_error_v,bump_time_ratio,steps\n";
  for (size_t c = 0; c < cells.size(); ++c) {
    const SolveCell& solved = cells[c];
    std::vector<std::string> summary;
    for (const auto& arc : arcs[c]) {
      ArcDrive drive = solve_drive(solved, arc);
      StageConditions conditions = stage_conditions(corner, drive.output_edge);

      // place the fixed points in the arc's domain
      std::vector<ReferencePoint> points;
      for (const auto& place : check_places()) {
        Point point = solved.domain.at(place.transition, place.load);
        StageLoad load =
            place.pi ? StageLoad{point.load / 2, check_resistance, point.load / 2} : StageLoad{point.load, 0, 0};
        points.push_back({point.transition, load});
      }
      auto references = reference_waveforms(corner.setup, drive, points, short_cell(solved.name) + "_solve");

      // judge each point, the worst of each load kind
      std::optional<double> worst[2], bump_reference[2], bump_error[2], bump_time[2];
      bool missing[2] = {false, false};
      for (size_t k = 0; k < points.size(); ++k) {
        const ReferencePoint& point = points[k];
        bool pi = point.load.pi();
        std::ostringstream row;
        row << short_cell(solved.name) << "," << arc << "," << (pi ? "pi" : "c") << ","
            << format_number(point.transition, 6) << "," << format_number(point.load.near, 6) << ","
            << format_number(point.load.resistance, 6) << "," << format_number(point.load.far, 6) << ",";
        try {
          if (!references[k].waveforms) throw Error("ngspice run failed: " + references[k].reason);
          auto reference = measure_stage(*references[k].waveforms, conditions, drive.input_edge, corner.setup.settle);
          auto run = solver::run_stage(solved.subcircuit, solved.cell, drive, corner.setup, point.transition,
                                       point.load, device_maker(tables));
          auto own = measure_stage(run.waveforms, conditions, drive.input_edge, corner.setup.settle);
          auto picked = solver::worst_figure(solver::compare_figures(own, reference, conditions.thresholds));
          worst[pi] = std::max(worst[pi].value_or(0), picked.ratio);
          row << format_number(picked.ratio, 4) << "," << picked.figure << ",";
          if (auto bump = solver::compare_bump(own, reference)) {
            row << format_number(bump->reference, 4) << "," << format_number(bump->error, 4) << ","
                << (bump->time_ratio ? format_number(*bump->time_ratio, 4) : "");
            bump_reference[pi] = std::max(bump_reference[pi].value_or(0), bump->reference);
            bump_error[pi] = std::max(bump_error[pi].value_or(0), std::fabs(bump->error));
            if (bump->time_ratio) bump_time[pi] = std::max(bump_time[pi].value_or(0), *bump->time_ratio);
          } else {
            row << ",,";
          }
          row << "," << run.counts.steps;
        } catch (const Interrupted&) {
          throw;
        } catch (const Error& error) {
          std::cerr << "solver check: " << short_cell(solved.name) << " " << arc << " point " << k << ": "
                    << error.what() << "\n";
          missing[pi] = true;
          failed = true;
          row << "failed,,,,,";
        }
        std::cout << row.str() << "\n";
      }

      // bench figures of the arc
      for (int pi = 0; pi < 2; ++pi) {
        std::string prefix = figure_prefix(arc, pi);
        if (worst[pi] && !missing[pi]) summary.push_back(prefix + "_worst_ratio = " + format_number(*worst[pi], 4));
        if (bump_reference[pi]) {
          summary.push_back(prefix + "_bump_ngspice_v = " + format_number(*bump_reference[pi], 4));
          summary.push_back(prefix + "_bump_error_v = " + format_number(*bump_error[pi], 4));
        }
        if (bump_time[pi]) summary.push_back(prefix + "_bump_time_ratio = " + format_number(*bump_time[pi], 4));
      }
    }
    std::cout << "cell " << solved.name << "\n";
    for (const auto& line : summary) std::cout << line << "\n";
  }
  std::error_code error;
  std::filesystem::remove_all(corner.setup.run_root, error);
  return failed ? 1 : 0;
}

int solve_benchmark(const FlowOptions& options) {
  install_stop_handlers();
  using Clock = std::chrono::steady_clock;
  auto seconds = [](Clock::time_point start) { return std::chrono::duration<double>(Clock::now() - start).count(); };
  Corner corner = open_corner(options);
  BuildLock lock(options.build, LockMode::shared);
  check_ngspice();
  corner.setup.run_root = corner.out + "/runs_benchmark_" + std::to_string(getpid());
  corner.setup.workers = 1;
  check_writable(corner.setup.run_root);
  auto library = liberty::parse_file(corner.kit_liberty);

  // cells and points: the check's capacitor points of inv_2 and nand2_1
  std::vector<SolveCell> cells;
  std::vector<Device> devices;
  for (size_t c = 0; c < 2; ++c) {
    cells.push_back(solve_cell(corner, library, check_arcs()[c].first));
    devices.insert(devices.end(), cells.back().cell.devices.begin(), cells.back().cell.devices.end());
  }

  // device tables built afresh
  solver::TableSetup tables_setup = table_setup(corner, corner.header.temperature);
  tables_setup.folder = options.build + "/device_tables_benchmark";
  std::filesystem::remove_all(tables_setup.folder);
  auto start = Clock::now();
  auto tables = solver::load_device_tables(tables_setup, devices);
  double table_build = seconds(start);

  // model load alone, with an operating point of the first cell, the fastest of three
  std::string inputs, ports;
  for (const auto& input : cells.front().cell.inputs) inputs += "v_" + input + " " + input + " 0 0\n";
  for (const auto& port : cells.front().subcircuit.ports) ports += rail_node(port) + " ";
  std::string load_deck = fill_template(read_text(corner.setup.deck_folder + "/model_load.sp"),
                                        {{"batch", "benchmark"}, {"models", corner.setup.models},
                                         {"netlist", corner.setup.netlist}, {"vdd", spice_number(corner.setup.vdd)},
                                         {"input_sources", inputs}, {"ports", ports}, {"cell", cells.front().name}},
                                        "decks/model_load.sp");
  double model_load = std::numeric_limits<double>::infinity();
  for (int trial = 0; trial < 3; ++trial) {
    start = Clock::now();
    auto outputs = run_ngspice({{"model_load_" + std::to_string(trial), load_deck}}, corner.setup.run_root,
                               corner.setup.spiceinit, 1);
    if (outputs.front().exit_code != 0) throw Error("benchmark: ngspice failed to load the models");
    model_load = std::min(model_load, seconds(start));
  }

  // every point through ngspice, one deck an arc, and through the solver
  double ngspice_time = 0, solver_time = 0;
  size_t transients = 0, decks = 0;
  for (size_t c = 0; c < cells.size(); ++c) {
    for (const auto& arc : check_arcs()[c].second) {
      ArcDrive drive = solve_drive(cells[c], arc);
      std::vector<ReferencePoint> points;
      for (const auto& place : check_places()) {
        if (place.pi) continue;
        Point point = cells[c].domain.at(place.transition, place.load);
        points.push_back({point.transition, StageLoad{point.load, 0, 0}});
      }
      start = Clock::now();
      auto references = reference_waveforms(corner.setup, drive, points, short_cell(cells[c].name) + "_benchmark");
      ngspice_time += seconds(start);
      // one deck a try on one worker
      int tries = 0;
      for (const auto& reference : references) {
        if (!reference.waveforms) throw Error("benchmark: ngspice run failed: " + reference.reason);
        tries = std::max(tries, reference.attempts);
      }
      decks += tries;
      for (const auto& point : points) {
        start = Clock::now();
        solver::run_stage(cells[c].subcircuit, cells[c].cell, drive, corner.setup, point.transition, point.load,
                          device_maker(tables));
        solver_time += seconds(start);
        transients++;
      }
    }
  }
  std::filesystem::remove_all(corner.setup.run_root);

  // per transient, with and without the model load and the table build
  double ngspice_with = ngspice_time / transients;
  double ngspice_without = (ngspice_time - decks * model_load) / transients;
  double solver_without = solver_time / transients;
  double solver_with = (solver_time + table_build) / transients;
  std::cout << "transients = " << transients << "\n";
  std::cout << "ngspice_decks = " << decks << "\n";
  std::cout << "table_build_s = " << format_number(table_build, 4) << "\n";
  std::cout << "model_load_s = " << format_number(model_load, 4) << "\n";
  std::cout << "ngspice_per_transient_s = " << format_number(ngspice_with, 4) << "\n";
  std::cout << "ngspice_per_transient_without_load_s = " << format_number(ngspice_without, 4) << "\n";
  std::cout << "solver_per_transient_s = " << format_number(solver_without, 4) << "\n";
  std::cout << "solver_per_transient_with_tables_s = " << format_number(solver_with, 4) << "\n";
  std::cout << "speed_ratio_with_load_and_tables = " << format_number(ngspice_with / solver_with, 4) << "\n";
  std::cout << "speed_ratio_without_load_and_tables = " << format_number(ngspice_without / solver_without, 4) << "\n";
  return 0;
}

}  // namespace zulu
