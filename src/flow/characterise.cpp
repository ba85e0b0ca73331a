// Characterisation run
#include <algorithm>
#include <filesystem>
#include <iostream>

#include "core/files.h"
#include "core/lock.h"
#include "core/staging.h"
#include "flow/flow.h"
#include "spice/ngspice.h"

namespace zulu {

std::string library_path(const FlowOptions& options, const std::string& suffix) {
  return options.build + "/lib/" + options.variant + "/" + options.corner + "/zulu_" + options.corner + suffix + ".lib";
}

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
    fit_arcs(run, corner.setup.workers);
    find_regions(run);
    check_heldout(corner, run, by_figure);
    build_tables(corner, run);
    describe_cell(corner, run);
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

}  // namespace zulu
