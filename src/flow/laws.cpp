// Device laws command
#include <unistd.h>

#include <filesystem>
#include <iostream>
#include <map>

#include "core/lock.h"
#include "flow/flow.h"
#include "model/device_fit.h"
#include "spice/device_law.h"
#include "spice/ngspice.h"

namespace zulu {

std::vector<ArcRoleLaw> arc_role_laws(const CellArcs& arcs, const std::map<LawKind, DeviceFit>& fits) {
  std::vector<ArcRoleLaw> rows;
  for (size_t a = 0; a < arcs.stages.size(); ++a)
    for (const auto& role : device_roles(arcs.stages[a])) {
      ArcRoleLaw row;
      row.arc = arcs.names[a];
      row.role = role;
      row.kind = role_kind(arcs.cell, role.group, arcs.names[a] + " " + role.name);
      auto fit = fits.find(row.kind);
      if (fit == fits.end()) throw Error(arcs.cell.name + " " + row.arc + ": no law of " + law_kind_name(row.kind));
      row.fit = fit->second;
      row.fit.law = parallel_law(fit->second.law, role.group.fingers);
      rows.push_back(row);
    }
  return rows;
}

std::map<LawKind, DeviceFit> fit_kind_laws(const Corner& corner, const std::vector<LawKind>& kinds,
                                           const std::string& run_root) {
  LawSweepSetup setup;
  setup.models = corner.setup.models;
  setup.spiceinit = corner.setup.spiceinit;
  setup.deck_folder = corner.setup.deck_folder;
  setup.run_root = run_root;
  setup.vdd = corner.setup.vdd;
  setup.temperature = corner.header.temperature;
  setup.workers = corner.setup.workers;
  std::cerr << "laws: sweeping " << kinds.size() << " device kinds at " << format_number(setup.temperature) << " C, "
            << setup.steps + 1 << " levels of Vgs and Vds\n";
  auto sweeps = sweep_device_laws(setup, kinds);
  std::map<LawKind, DeviceFit> fits;
  for (size_t k = 0; k < kinds.size(); ++k) {
    DeviceFit& fit = fits[kinds[k]] = fit_device_law(sweeps[k]);
    std::cerr << "laws: " << law_kind_name(kinds[k]) << " " << fit.points << " points, " << fit.iterations
              << " iterations, ln rms " << format_number(fit.log_rms) << ", worst " << format_number(fit.log_worst)
              << ", Von " << format_number(fit.turn_on) << " V";
    for (int region = 0; region < law_regions; ++region)
      std::cerr << ", " << region_name(static_cast<LawRegion>(region)) << " " << format_number(fit.regions[region].log_rms)
                << " / " << format_number(fit.regions[region].log_worst);
    std::cerr << "\n";
  }
  return fits;
}

int device_laws(const FlowOptions& options) {
  install_stop_handlers();
  Corner corner = open_corner(options);
  BuildLock lock(options.build, LockMode::shared);
  check_ngspice();

  // kinds of every role of every arc
  std::vector<CellArcs> cells;
  std::map<LawKind, DeviceFit> fits;
  for (const auto& name : options.cells) {
    cells.push_back(read_cell_arcs(corner.kit_netlist, name));
    const CellArcs& arcs = cells.back();
    for (size_t a = 0; a < arcs.stages.size(); ++a)
      for (const auto& role : device_roles(arcs.stages[a]))
        fits[role_kind(arcs.cell, role.group, arcs.names[a] + " " + role.name)] = DeviceFit{};
  }

  // sweep and fit each kind once
  std::vector<LawKind> kinds;
  for (const auto& entry : fits) kinds.push_back(entry.first);
  std::string run_root = corner.out + "/runs_laws_" + std::to_string(getpid());
  fits = fit_kind_laws(corner, kinds, run_root);

  // one row a role of an arc
  std::cout << "cell,arc,role,channel,devices,fingers,width_um,kind,gain,threshold,alpha,vdsat_gain,"
               "length_modulation,smoothing,dibl,log_rms,log_worst\n";
  for (const auto& arcs : cells)
    for (const auto& row : arc_role_laws(arcs, fits)) {
      std::string devices;
      for (const auto& device : row.role.group.devices) devices += (devices.empty() ? "" : " ") + device;
      const DeviceLaw& law = row.fit.law;
      std::cout << short_cell(arcs.cell.name) << "," << row.arc << "," << row.role.name << ","
                << channel_name(row.role.channel) << "," << devices << "," << row.role.group.fingers << ","
                << format_number(row.role.group.width * 1e6) << "," << law_kind_name(row.kind) << ","
                << format_number(law.gain) << "," << format_number(law.threshold) << "," << format_number(law.alpha)
                << "," << format_number(law.vdsat_gain) << "," << format_number(law.length_modulation) << ","
                << format_number(law.smoothing) << "," << format_number(law.dibl) << ","
                << format_number(row.fit.log_rms) << "," << format_number(row.fit.log_worst) << "\n";
    }

  std::error_code ignored;
  std::filesystem::remove_all(run_root, ignored);
  return 0;
}

}  // namespace zulu
