// Characterisation run and held-out bench
#include <unistd.h>

#include <algorithm>
#include <filesystem>
#include <iostream>

#include "core/files.h"
#include "core/lock.h"
#include "core/staging.h"
#include "flow/flow.h"
#include "spice/ngspice.h"

namespace zulu {

namespace {

std::string library_path(const FlowOptions& options, const std::string& suffix) {
  return options.build + "/lib/" + options.variant + "/" + options.corner + "/zulu_" + options.corner + suffix + ".lib";
}

}  // namespace

int characterise(const FlowOptions& options) {
  install_stop_handlers();
  Corner corner = open_corner(options);
  const Header& header = corner.header;

  // hold the build folder and check every output before the first run
  check_writable(options.build);
  BuildLock lock(options.build, LockMode::exclusive);
  std::string lib_path = library_path(options, "");
  std::string sample_path = library_path(options, "_sample");
  for (const auto& folder : {corner.out, corner.setup.run_root, std::filesystem::path(lib_path).parent_path().string()})
    check_writable(folder);
  check_ngspice();
  Staging staging(options.build);

  std::cerr << "corner " << options.corner << ": " << header.voltage << " V, " << header.temperature << " C, "
            << corner.thresholds.size() << " thresholds, " << corner.setup.workers << " workers\n";
  auto library = liberty::parse_file(corner.kit_liberty);
  std::vector<CellSpec> cells;
  std::vector<std::string> misses;
  std::string report;
  FigureRatios by_figure;
  for (const auto& cell_name : options.cells) {
    CellRun run = plan_cell(corner, library, cell_name);
    run.folder = staging.path(cell_folder(corner, cell_name));
    simulate_plan(corner, run);
    fit_arcs(run);
    find_regions(run);
    check_heldout(corner, run, by_figure);
    build_tables(corner, run);
    bool any = std::any_of(run.arcs.begin(), run.arcs.end(), [](const ArcModel& arc) { return arc.passed; });
    if (any) describe_cell(corner, run);
    else if (!run.arcs.empty())
      run.misses.push_back("zulu:liberty:" + cell_name + "  no timing group passed, cell left out of the Liberty");
    write_cell_results(corner, run);
    if (!run.arcs.empty()) report += cell_report(run);
    misses.insert(misses.end(), run.misses.begin(), run.misses.end());
    if (run.liberty) cells.push_back(*run.liberty);
  }

  // replace nothing when no cell made it into the library
  if (cells.empty()) {
    for (const auto& miss : misses) std::cerr << "  " << miss << "\n";
    throw Error("no cell could be characterised, so the last results were left in place");
  }

  // stage the library, its sample, the misses and the report, then move them into place
  std::vector<CellSpec> sample;
  for (const auto& cell : cells)
    if (std::find(sample_cells().begin(), sample_cells().end(), cell.name) != sample_cells().end()) sample.push_back(cell);
  if (sample.empty()) sample.push_back(cells.front());
  write_text(staging.path(lib_path), liberty_text(corner, cells, true));
  write_text(staging.path(sample_path), liberty_text(corner, sample, false));
  std::string misses_text;
  for (const auto& miss : misses) misses_text += miss + "\n";
  write_text(staging.path(corner.out + "/misses.txt"), misses_text);
  std::string histograms;
  for (const auto& label : figure_labels(corner.thresholds))
    if (by_figure.count(label)) histograms += histogram("held-out error ratio, " + label, by_figure[label]);
  write_text(staging.path(corner.out + "/report.txt"), report + histograms);

  // a stop that came outside the ngspice pool still keeps the old results
  if (stop_requested()) throw Interrupted(stop_signal());
  staging.commit();

  std::cout << report << histograms;
  std::cout << "liberty: " << lib_path << "\n";
  std::cout << "misses: " << misses.size() << " (" << corner.out << "/misses.txt)\n";
  for (const auto& miss : misses) std::cout << "  " << miss << "\n";
  return 0;
}

int heldout(const FlowOptions& options, const std::string& spice_header, const std::string& netlist,
            double temperature) {
  install_stop_handlers();
  Corner corner = open_corner(options);
  if (!spice_header.empty())
    corner.setup.models = ".include " + spice_header + "\n.temp " + format_number(temperature, 6);
  if (!netlist.empty()) corner.setup.netlist = netlist;
  std::cerr << "held-out: seed " << options.seed << ", models from " << (spice_header.empty() ? "the kit" : spice_header)
            << ", .temp " << (spice_header.empty() ? corner.header.temperature : temperature) << "\n";

  // share the build folder with other benches, each in a run folder of its own
  check_writable(options.build);
  BuildLock lock(options.build, LockMode::shared);
  corner.setup.run_root =
      corner.out + "/runs_heldout_" + std::to_string(options.seed) + "_" + std::to_string(getpid());
  check_writable(corner.setup.run_root);
  check_ngspice();

  bool failed = false;
  for (const auto& cell_name : options.cells) {
    std::string folder = cell_folder(corner, cell_name);
    if (!std::filesystem::is_directory(folder)) throw Error(cell_name + " was not characterised in " + corner.out);
    Subcircuit subcircuit = read_subcircuit(corner.setup.netlist, cell_name);
    CellNetlist cell = make_cell(subcircuit);
    auto stages = timing_arcs(cell);
    auto all_names = arc_names(cell, stages);

    // rerun the held-out points of every arc with a model
    std::vector<ArcRequest> requests;
    std::vector<LoadedArc> loaded;
    std::vector<std::string> names;
    auto built = characterised_arcs(folder);
    for (size_t a = 0; a < stages.size(); ++a) {
      const std::string& name = all_names[a];
      if (std::find(built.begin(), built.end(), name) == built.end()) continue;
      loaded.push_back(load_arc(corner, folder, cell_name, name));
      names.push_back(name);
      requests.push_back({arc_drive(subcircuit, cell, stages[a]), loaded.back().conditions.thresholds,
                          heldout_points(loaded.back().region, options.seed), "heldout"});
    }
    auto measured = measure_arcs(corner.setup, requests, short_cell(cell_name) + "_bench");

    // print the figures of each arc for the bench's spec rows
    std::vector<double> all;
    for (size_t a = 0; a < requests.size(); ++a) {
      std::vector<std::vector<double>> figures;
      size_t failed_runs = 0;
      for (const auto& row : measured[a]) {
        if (!row.ok) {
          std::cerr << "held-out run failed: " << names[a] << " at TR " << row.point.transition << " Cl "
                    << row.point.load << ": " << row.reason << "\n";
          failed_runs++;
          continue;
        }
        std::vector<double> ratios;
        point_ratio(loaded[a].model, loaded[a].conditions, row, &ratios);
        all.insert(all.end(), ratios.begin(), ratios.end());
        figures.push_back(ratios);
      }
      if (failed_runs) failed = true;
      if (figures.empty()) continue;
      double delay_threshold = requests[a].drive.output_edge == Edge::rise ? corner.header.output_threshold_rise
                                                                           : corner.header.output_threshold_fall;
      auto verdict =
          judge_heldout(loaded[a].conditions, delay_threshold, figures, failed_runs, loaded[a].region.coverage());
      std::string figure = names[a];
      std::replace(figure.begin(), figure.end(), '-', '_');
      std::cout << figure << "_worst_ratio = " << format_number(verdict.worst, 4) << "\n";
      std::cout << figure << "_table_ratio = " << format_number(verdict.table_worst, 4) << "\n";
      std::cout << figure << "_coverage = " << format_number(verdict.coverage, 4) << "\n";
      std::cerr << names[a] << ": " << (verdict.passed ? "pass" : verdict.reason) << "\n";
    }
    std::cerr << histogram("held-out error ratio, " + cell_name, all);
  }
  std::error_code error;
  std::filesystem::remove_all(corner.setup.run_root, error);
  return failed ? 1 : 0;
}

}  // namespace zulu
