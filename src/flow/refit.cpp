// Fit step alone
#include <algorithm>
#include <filesystem>
#include <iostream>

#include "core/files.h"
#include "core/lock.h"
#include "core/measurements.h"
#include "core/staging.h"
#include "flow/flow.h"
#include "spice/ngspice.h"

namespace zulu {

namespace {

// A fresh model of the planned kind and case. The measured stage comes from
// the old model file, so no ngspice run is needed.
std::shared_ptr<TcpModel> fresh_model(const ArcModel& arc, const ModelFile& old, const std::string& path) {
  const auto* old_stack = dynamic_cast<const StackModel*>(old.model.get());
  if (!arc.stack && old_stack) throw Error(path + ": a stack model, but the arc is planned without a stack");
  if (arc.stack && !old_stack)
    throw Error(path + ": model " + old.model->kind() + ", but the arc is planned with a stack");
  if (old_stack) return make_arc_model(arc, old_stack->netlist());
  const auto* old_inverter = dynamic_cast<const InverterModel*>(old.model.get());
  if (!old_inverter) throw Error(path + ": model " + old.model->kind() + " is not an inverter or a stack");
  return std::make_shared<InverterModel>(arc.conditions, FitSettings{}, old_inverter->measured());
}

}  // namespace

int refit(const FlowOptions& options) {
  install_stop_handlers();
  Corner corner = open_corner(options);

  // hold the build folder as a characterisation does, and check every cell's models folder
  check_writable(options.build);
  BuildLock lock(options.build, LockMode::exclusive);
  for (const auto& cell_name : options.cells) {
    std::string models = cell_folder(corner, cell_name) + "/models";
    if (!std::filesystem::is_directory(models))
      throw Error(cell_name + " was not characterised in " + corner.out + ", so there is nothing to refit");
    check_writable(models);
  }
  Staging staging(options.build);
  auto library = liberty::parse_file(corner.kit_liberty);

  std::vector<std::string> lines;
  for (const auto& cell_name : options.cells) {
    std::string folder = cell_folder(corner, cell_name);
    CellRun run = plan_cell(corner, library, cell_name);

    // keep the planned arcs that the last run fitted
    auto built = characterised_arcs(folder);
    std::vector<ArcModel> arcs;
    std::vector<double> old_residuals;
    for (auto& arc : run.arcs) {
      if (std::find(built.begin(), built.end(), arc.name) == built.end()) {
        std::cerr << "not refitted: " << short_cell(cell_name) << " " << arc.name << " has no model file\n";
        continue;
      }
      std::string model_path = folder + "/models/" + arc.name + ".model";
      ModelFile old = read_model_file(corner, folder, cell_name, arc.name);
      arc.model = fresh_model(arc, old, model_path);
      old_residuals.push_back(old.fit_residual);

      // take the fit rows of the last run's measurements
      std::string csv = folder + "/measurements/" + arc.name + ".csv";
      for (auto& row : read_measurements(read_text(csv), corner.thresholds, csv))
        if (row.set == "fit") arc.fit_runs.push_back(row);
      if (arc.fit_runs.empty()) throw Error(csv + ": no fit rows");
      arcs.push_back(std::move(arc));
    }
    run.arcs = std::move(arcs);
    run.misses.clear();
    if (run.arcs.empty()) throw Error(cell_name + " has no planned arc with a model file in " + folder);

    // fit, and refuse the whole refit when one arc fails
    fit_arcs(run, corner.setup.workers);
    if (stop_requested()) throw Interrupted(stop_signal());
    for (const auto& miss : run.misses) std::cerr << "  " << miss << "\n";
    if (!run.misses.empty()) throw Error("a fit failed, so no model file was replaced");

    // stage the model files alone
    for (size_t a = 0; a < run.arcs.size(); ++a) {
      const ArcModel& arc = run.arcs[a];
      write_text(staging.path(folder + "/models/" + arc.name + ".model"), write_model_file(corner, arc, "refit"));
      lines.push_back(short_cell(cell_name) + " " + arc.name + " fit residual " +
                      format_number(arc.model->fit_residual(), 4) + " (was " + format_number(old_residuals[a], 4) +
                      ")");
    }
  }

  if (stop_requested()) throw Interrupted(stop_signal());
  staging.commit();
  for (const auto& line : lines) std::cout << line << "\n";
  return 0;
}

}  // namespace zulu
