// Corner of a run
#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <iomanip>
#include <iostream>
#include <set>
#include <sstream>

#include "flow/flow.h"
#include "spice/models.h"
#include "spice/ngspice.h"

namespace zulu {

namespace {

std::string process_of(const std::string& corner) {
  std::string process = corner.substr(0, corner.find('_'));
  static const std::set<std::string> known{"tt", "ss", "ff", "sf", "fs"};
  if (!known.count(process)) throw Error("corner " + corner + " names no known process corner");
  return process;
}

// The deck drives a straight ramp, so only a driver waveform whose times all
// scale with the transition, and whose voltage rises in step with time, is
// accepted.
double ramp_factor(const DriverWaveform& waveform) {
  if (waveform.transitions.empty() || waveform.voltages.size() < 2)
    throw Error("the header's driver waveform is empty");
  double factor = 0;
  for (size_t i = 0; i < waveform.transitions.size(); ++i) {
    const auto& row = waveform.times[i];
    double full = row.back() - row.front();
    double here = full / waveform.transitions[i];
    if (i == 0) factor = here;
    if (std::fabs(here - factor) > 1e-4 * factor)
      throw Error("driver waveform '" + waveform.name + "' does not scale with the transition");
    for (size_t k = 0; k < row.size(); ++k) {
      double expected = (waveform.voltages[k] - waveform.voltages.front()) /
                        (waveform.voltages.back() - waveform.voltages.front());
      if (std::fabs((row[k] - row.front()) / full - expected) > 1e-4)
        throw Error("driver waveform '" + waveform.name + "' is not a straight ramp");
    }
  }
  return factor;
}

}  // namespace

std::string format_number(double value, int digits) {
  std::ostringstream out;
  out << std::setprecision(digits) << value;
  return out.str();
}

std::string short_cell(const std::string& cell) {
  auto at = cell.rfind("__");
  return at == std::string::npos ? cell : cell.substr(at + 2);
}

std::string cell_folder(const Corner& corner, const std::string& cell) { return corner.out + "/" + short_cell(cell); }

size_t threshold_index(const std::vector<double>& thresholds, double value) {
  for (size_t k = 0; k < thresholds.size(); ++k)
    if (std::fabs(thresholds[k] - value) < 1e-9) return k;
  throw Error("threshold " + format_number(value) + " is not measured");
}

Corner open_corner(const FlowOptions& options) {
  Corner corner;
  corner.options = options;
  std::string pdk_root = options.pdk_root;
  if (pdk_root.empty()) {
    const char* environment = std::getenv("PDK_ROOT");
    if (!environment) throw Error("PDK_ROOT is not set and --pdk-root was not given");
    pdk_root = environment;
  }
  corner.options.pdk_root = pdk_root;

  // read the kit's header of the corner
  corner.kit_liberty = kit_liberty_path(pdk_root, options.kit, options.library, options.corner);
  std::cerr << "header: " << corner.kit_liberty << "\n";
  auto library = liberty::parse_file(corner.kit_liberty);
  corner.header = read_header(library);
  if (corner.header.delay_model != "table_lookup") throw Error("kit header delay_model is not table_lookup");

  // thresholds 0.1 to 0.9 and every threshold of the header
  std::vector<double> thresholds;
  for (int k = 1; k <= 9; ++k) thresholds.push_back(k / 10.0);
  for (double threshold : corner.header.thresholds()) thresholds.push_back(threshold);
  std::sort(thresholds.begin(), thresholds.end());
  for (double threshold : thresholds)
    if (corner.thresholds.empty() || threshold - corner.thresholds.back() > 1e-9) corner.thresholds.push_back(threshold);

  if (options.variant != "plain")
    throw Error("netlist variant '" + options.variant + "' is not built yet (only plain)");
  std::string kit = pdk_root + "/" + options.kit;
  corner.kit_netlist = kit + "/libs.ref/" + options.library + "/spice/" + options.library + ".spice";

  SimulationSetup& setup = corner.setup;
  // Load the section's continuous models alone, because its legacy discrete
  // models take most of an ngspice session to read and no cell uses them.
  corner.models = corner_models(kit + "/libs.tech/combined/sky130.lib.spice", process_of(options.corner), options.corner);
  setup.models = corner.models.lines + ".temp " + format_number(corner.header.temperature, 6);
  setup.netlist = corner.kit_netlist;
  setup.spiceinit = kit + "/libs.tech/combined/spinit";
  setup.deck_folder = (options.project_root.empty() ? std::string(ZULU_SOURCE_DIR) : options.project_root) + "/decks";
  corner.out = results_folder(options);
  setup.run_root = corner.out + "/runs";
  setup.vdd = corner.header.voltage;
  setup.input_threshold_rise = corner.header.input_threshold_rise;
  setup.input_threshold_fall = corner.header.input_threshold_fall;
  setup.ramp_factor = ramp_factor(corner.header.driver_waveform);
  setup.workers = options.jobs > 0 ? options.jobs : default_workers();
  return corner;
}

StageConditions stage_conditions(const Corner& corner, Edge output_edge) {
  StageConditions conditions;
  const Header& header = corner.header;
  conditions.vdd = header.voltage;
  conditions.thresholds = corner.thresholds;
  Edge input_edge = opposite(output_edge);
  conditions.input_threshold = input_edge == Edge::rise ? header.input_threshold_rise : header.input_threshold_fall;
  conditions.ramp_factor = corner.setup.ramp_factor;
  conditions.slew_lower = output_edge == Edge::rise ? header.slew_lower_rise : header.slew_lower_fall;
  conditions.slew_upper = output_edge == Edge::rise ? header.slew_upper_rise : header.slew_upper_fall;
  conditions.slew_derate = header.slew_derate;
  conditions.output_edge = output_edge;
  return conditions;
}

}  // namespace zulu
