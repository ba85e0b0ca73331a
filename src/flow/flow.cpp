// Characterisation flow
#include "flow/flow.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <limits>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

#include "cell/lef.h"
#include "core/interpolate.h"
#include "core/measurements.h"
#include "liberty/parser.h"
#include "liberty/writer.h"
#include "spice/ngspice.h"
#include "spice/template.h"

namespace zulu {

namespace {

const Bound bound;

// Interpolation between Liberty grid points may use this share of the bound,
// which the region's 0.8 cell limit leaves free.
constexpr double interpolation_share = 0.2;
constexpr int refine_levels = 8;
constexpr size_t most_grid_points = 40;
constexpr double least_transition = 2.5e-12;

std::string format(double value, int digits = 4) {
  std::ostringstream out;
  out << std::setprecision(digits) << value;
  return out.str();
}

std::string short_cell(const std::string& cell) {
  auto at = cell.rfind("__");
  return at == std::string::npos ? cell : cell.substr(at + 2);
}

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

std::string cell_folder(const Corner& corner, const std::string& kind, const std::string& cell) {
  return corner.out + "/" + kind + "/" + short_cell(cell);
}

struct ArcFile {
  std::string cell, arc;
  StageConditions conditions;
  std::vector<std::pair<std::string, double>> coefficients;
  double residual = 0;
};

ArcFile parse_model_file(const std::string& text, const std::string& source) {
  ArcFile file;
  std::istringstream lines(text);
  std::string line;
  std::set<std::string> seen;
  int number = 0;
  while (std::getline(lines, line)) {
    ++number;
    if (line.empty() || line[0] == '#') continue;
    std::istringstream words(line);
    std::string key;
    words >> key;
    auto bad = [&] { return Error(source + ":" + std::to_string(number) + ": bad line: " + line); };
    auto value = [&] {
      double result;
      if (!(words >> result) || !std::isfinite(result)) throw bad();
      return result;
    };
    seen.insert(key);
    if (key == "cell") words >> file.cell;
    else if (key == "arc") words >> file.arc;
    else if (key == "vdd") file.conditions.vdd = value();
    else if (key == "output_edge") {
      std::string edge;
      words >> edge;
      file.conditions.output_edge = parse_edge(edge);
    } else if (key == "input_threshold") file.conditions.input_threshold = value();
    else if (key == "ramp_factor") file.conditions.ramp_factor = value();
    else if (key == "slew_lower") file.conditions.slew_lower = value();
    else if (key == "slew_upper") file.conditions.slew_upper = value();
    else if (key == "slew_derate") file.conditions.slew_derate = value();
    else if (key == "thresholds") {
      double threshold;
      while (words >> threshold) file.conditions.thresholds.push_back(threshold);
      if (!words.eof()) throw bad();
    } else if (key == "fit_residual") file.residual = value();
    else if (key == "coefficient") {
      std::string name;
      if (!(words >> name)) throw bad();
      file.coefficients.push_back({name, value()});
    } else throw bad();
  }
  for (const char* required : {"cell", "arc", "vdd", "output_edge", "input_threshold", "ramp_factor", "slew_lower",
                               "slew_upper", "slew_derate", "thresholds", "coefficient"})
    if (!seen.count(required)) throw Error(source + ": model file has no " + required);
  return file;
}

// Resistance of the pulling path and own output load, for the stop time
// only. The figures per micrometre are rough sky130 values at 1.8 V.
void estimate_drive(const CellNetlist& cell, const ArcStage& stage, ArcDrive& drive) {
  double resistance = 0, width = 0;
  for (const auto& device : cell.devices) width += device.width;
  for (const auto& name : stage.path)
    for (const auto& device : cell.devices)
      if (device.name == name) resistance += (device.channel == Channel::n ? 3.1e3 : 9e3) * 1e-6 / device.width;
  if (resistance <= 0) resistance = 10e3;
  drive.resistance = resistance;
  drive.self_load = 1e-15 * width / 1e-6;
}

struct SetFigures {
  int runs = 0;
  int failed = 0;
};

}  // namespace

std::string arc_name(const ArcStage& stage, const std::string& output, bool with_states) {
  std::string name = stage.pin + "-" + output + "-" + std::string(edge_name(stage.output_edge));
  if (with_states)
    for (const auto& [input, value] : stage.side_states) name += "-" + input + (value ? "1" : "0");
  return name;
}

std::vector<std::string> arc_names(const CellNetlist& cell, const std::vector<ArcStage>& stages) {
  // add side states to the name only where a pin and edge have several
  std::map<std::pair<std::string, Edge>, int> states;
  for (const auto& stage : stages) states[{stage.pin, stage.output_edge}]++;
  std::vector<std::string> names;
  for (const auto& stage : stages)
    names.push_back(arc_name(stage, cell.output, states[{stage.pin, stage.output_edge}] > 1));
  return names;
}

ArcDrive arc_drive(const Subcircuit& subcircuit, const CellNetlist& cell, const ArcStage& stage) {
  ArcDrive drive;
  drive.cell = cell.name;
  drive.ports = subcircuit.ports;
  drive.inputs = cell.inputs;
  drive.output = cell.output;
  drive.pin = stage.pin;
  drive.input_edge = stage.input_edge;
  drive.output_edge = stage.output_edge;
  drive.side_states = stage.side_states;
  drive.inner_nodes = stage.stack_nodes;
  if (!stage.inner_input.empty()) drive.inner_nodes.push_back(stage.inner_input);
  estimate_drive(cell, stage, drive);
  return drive;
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
  setup.models = ".lib " + kit + "/libs.tech/combined/sky130.lib.spice " + process_of(options.corner) + "\n.temp " +
                 format(corner.header.temperature, 6);
  setup.netlist = corner.kit_netlist;
  setup.spiceinit = kit + "/libs.tech/combined/spinit";
  setup.deck_folder = (options.project_root.empty() ? std::string(ZULU_SOURCE_DIR) : options.project_root) + "/decks";
  corner.out = options.build + "/work/" + options.variant + "/" + options.corner;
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

namespace {

size_t threshold_index(const std::vector<double>& thresholds, double value) {
  for (size_t k = 0; k < thresholds.size(); ++k)
    if (std::fabs(thresholds[k] - value) < 1e-9) return k;
  throw Error("threshold " + format(value) + " is not measured");
}

}  // namespace

std::vector<double> figure_ratios(const StageConditions& conditions, const Measurement& measured,
                                  const std::vector<double>& tcp, double slew, const std::optional<double>& overshoot) {
  if (!measured.ok) throw Error("no figures of a failed run");
  if (tcp.size() != measured.tcp.size()) throw Error("model and measurement differ in thresholds");
  std::vector<double> ratios;
  for (size_t k = 0; k < tcp.size(); ++k) ratios.push_back(bound.ratio(tcp[k], measured.tcp[k]));
  ratios.push_back(bound.ratio(slew, table_slew(conditions, measured.tcp)));

  // an overshoot that only one of the run and the model shows is a miss
  double overshoot_ratio = 0;
  if (measured.overshoot_time && overshoot)
    overshoot_ratio = bound.ratio(*overshoot, *measured.overshoot_time);
  else if (measured.overshoot_time || overshoot)
    overshoot_ratio = std::numeric_limits<double>::infinity();
  ratios.push_back(overshoot_ratio);
  return ratios;
}

double point_ratio(const InverterModel& model, const StageConditions& conditions, const Measurement& measured,
                   std::vector<double>* per_figure) {
  if (!measured.ok) return std::nan("");
  auto ratios = figure_ratios(conditions, measured, model.tcp(measured.point), model.slew(measured.point),
                              model.overshoot_time(measured.point));
  if (per_figure) *per_figure = ratios;
  return *std::max_element(ratios.begin(), ratios.end());
}

HeldoutVerdict judge_heldout(const StageConditions& conditions, double delay_threshold,
                             const std::vector<std::vector<double>>& figures, size_t failed_runs, double coverage) {
  HeldoutVerdict verdict;
  size_t delay = threshold_index(conditions.thresholds, delay_threshold);
  size_t slew = conditions.thresholds.size();
  if (figures.empty() && failed_runs == 0) throw Error("no held-out point to judge");
  std::vector<double> worst, table;
  for (const auto& point : figures) {
    if (point.size() != conditions.thresholds.size() + 2) throw Error("held-out figures of the wrong size");
    worst.push_back(*std::max_element(point.begin(), point.end()));
    table.push_back(std::max(point[delay], point[slew]));
  }
  if (!worst.empty()) {
    Worst picked = worst_of(worst);
    verdict.worst = picked.value;
    verdict.where = picked.index;
    verdict.table_worst = worst_of(table).value;
  }
  verdict.failed_runs = failed_runs;
  verdict.coverage = coverage;
  std::vector<std::string> reasons;
  if (failed_runs) reasons.push_back(std::to_string(failed_runs) + " held-out runs failed");
  if (!(verdict.worst <= 1.0)) reasons.push_back("worst ratio " + format(verdict.worst, 3) + " over 1");
  if (!(verdict.table_worst <= table_limit))
    reasons.push_back("delay or slew ratio " + format(verdict.table_worst, 3) + " over " + format(table_limit, 2));
  if (!(coverage >= least_coverage)) reasons.push_back("coverage " + format(coverage, 3) + " under " + format(least_coverage, 2));
  verdict.passed = reasons.empty();
  for (const auto& reason : reasons) verdict.reason += (verdict.reason.empty() ? "" : ", ") + reason;
  return verdict;
}

std::string write_model_file(const ArcModel& arc) {
  std::ostringstream out;
  out << std::setprecision(12);
  out << "# zulu model, written by zulu characterise\n";
  out << "cell " << arc.cell << "\narc " << arc.name << "\n";
  const StageConditions& conditions = arc.conditions;
  out << "vdd " << conditions.vdd << "\noutput_edge " << edge_name(conditions.output_edge) << "\n";
  out << "input_threshold " << conditions.input_threshold << "\nramp_factor " << conditions.ramp_factor << "\n";
  out << "slew_lower " << conditions.slew_lower << "\nslew_upper " << conditions.slew_upper << "\n";
  out << "slew_derate " << conditions.slew_derate << "\nthresholds";
  for (double threshold : conditions.thresholds) out << " " << threshold;
  out << "\nfit_residual " << arc.model.fit_residual() << "\n";
  for (const auto& [name, value] : arc.model.coefficients()) out << "coefficient " << name << " " << value << "\n";
  return out.str();
}

namespace {

struct LoadedArc {
  ArcFile file;
  InverterModel model;
  Region region;
};

LoadedArc load_arc(const Corner& corner, const std::string& cell, const std::string& arc) {
  std::string model_path = cell_folder(corner, "models", cell) + "/" + arc + ".model";
  std::string region_path = cell_folder(corner, "regions", cell) + "/" + arc + ".region";
  ArcFile file = parse_model_file(read_text(model_path), model_path);
  InverterModel model(file.conditions);
  model.set_coefficients(file.coefficients);
  Region region = Region::read(read_text(region_path), region_path);
  return {file, model, region};
}

std::vector<std::string> model_arcs(const Corner& corner, const std::string& cell) {
  std::vector<std::string> arcs;
  std::string folder = cell_folder(corner, "models", cell);
  if (!std::filesystem::is_directory(folder)) throw Error("no models of " + cell + " in " + folder + "; run zulu characterise first");
  for (const auto& entry : std::filesystem::directory_iterator(folder))
    if (entry.path().extension() == ".model") arcs.push_back(entry.path().stem().string());
  std::sort(arcs.begin(), arcs.end());
  if (arcs.empty()) throw Error("no models of " + cell + " in " + folder);
  return arcs;
}

}  // namespace

std::vector<int> histogram_bins(const std::vector<double>& ratios) {
  std::vector<int> bins(11, 0);
  for (double ratio : ratios) {
    if (std::isnan(ratio) || ratio < 0) throw Error("a histogram takes ratios of 0 or more");
    int bin = ratio > 1.0 ? 10 : std::max(0, static_cast<int>(std::ceil(ratio * 10 - 1e-9)) - 1);
    bins[std::min(bin, 10)]++;
  }
  return bins;
}

std::string histogram(const std::string& title, const std::vector<double>& ratios) {
  auto bins = histogram_bins(ratios);
  std::ostringstream out;
  out << title << " (" << ratios.size() << " values)\n";
  for (int k = 0; k < 11; ++k) {
    char label[32];
    if (k < 10) std::snprintf(label, sizeof label, "  %.1f-%.1f", k / 10.0, (k + 1) / 10.0);
    else std::snprintf(label, sizeof label, "  >1.0   ");
    out << label << " " << std::setw(4) << bins[k] << " " << std::string(bins[k], '#') << "\n";
  }
  return out.str();
}

Grid refine_grid(std::vector<double> transitions, std::vector<double> loads,
                 const std::function<std::pair<double, double>(const Point&)>& figures) {
  std::map<std::pair<double, double>, std::pair<double, double>> cache;
  auto at = [&](double transition, double load) {
    auto key = std::make_pair(transition, load);
    auto found = cache.find(key);
    if (found != cache.end()) return found->second;
    return cache[key] = figures({transition, load});
  };
  auto miss = [&](std::pair<double, double> line, std::pair<double, double> exact) {
    return std::max(std::fabs(line.first - exact.first) / bound.of(exact.first),
                    std::fabs(line.second - exact.second) / bound.of(exact.second));
  };

  Grid grid;
  for (int round = 0;; ++round) {
    std::set<size_t> split_transition, split_load;
    grid.interpolation_worst = 0;
    auto note = [&](double ratio) { grid.interpolation_worst = std::max(grid.interpolation_worst, ratio); };

    // check the middle of every interval on the grid lines, and every cell's centre
    for (size_t i = 0; i + 1 < transitions.size(); ++i) {
      double t0 = transitions[i], t1 = transitions[i + 1], tm = std::sqrt(t0 * t1), u = (tm - t0) / (t1 - t0);
      for (size_t j = 0; j < loads.size(); ++j) {
        auto a = at(t0, loads[j]), b = at(t1, loads[j]);
        double ratio = miss({a.first + u * (b.first - a.first), a.second + u * (b.second - a.second)}, at(tm, loads[j]));
        note(ratio);
        if (ratio > interpolation_share) split_transition.insert(i);
      }
    }
    for (size_t j = 0; j + 1 < loads.size(); ++j) {
      double l0 = loads[j], l1 = loads[j + 1], lm = std::sqrt(l0 * l1), v = (lm - l0) / (l1 - l0);
      for (size_t i = 0; i < transitions.size(); ++i) {
        auto a = at(transitions[i], l0), b = at(transitions[i], l1);
        double ratio = miss({a.first + v * (b.first - a.first), a.second + v * (b.second - a.second)}, at(transitions[i], lm));
        note(ratio);
        if (ratio > interpolation_share) split_load.insert(j);
      }
    }
    for (size_t i = 0; i + 1 < transitions.size(); ++i)
      for (size_t j = 0; j + 1 < loads.size(); ++j) {
        double t0 = transitions[i], t1 = transitions[i + 1], l0 = loads[j], l1 = loads[j + 1];
        double tm = std::sqrt(t0 * t1), lm = std::sqrt(l0 * l1);
        double u = (tm - t0) / (t1 - t0), v = (lm - l0) / (l1 - l0);
        auto p00 = at(t0, l0), p10 = at(t1, l0), p01 = at(t0, l1), p11 = at(t1, l1);
        auto blend = [&](double a, double b, double c, double d) {
          return (1 - u) * (1 - v) * a + u * (1 - v) * b + (1 - u) * v * c + u * v * d;
        };
        double ratio = miss({blend(p00.first, p10.first, p01.first, p11.first),
                             blend(p00.second, p10.second, p01.second, p11.second)},
                            at(tm, lm));
        note(ratio);
        if (ratio > interpolation_share) {
          split_transition.insert(i);
          split_load.insert(j);
        }
      }

    // stop when every check holds, or at the round or size limit
    grid.rounds = round;
    if (split_transition.empty() && split_load.empty()) break;
    if (round == refine_levels || transitions.size() + split_transition.size() > most_grid_points ||
        loads.size() + split_load.size() > most_grid_points)
      break;
    for (size_t i : split_transition) transitions.push_back(std::sqrt(transitions[i] * transitions[i + 1]));
    for (size_t j : split_load) loads.push_back(std::sqrt(loads[j] * loads[j + 1]));
    std::sort(transitions.begin(), transitions.end());
    std::sort(loads.begin(), loads.end());
  }
  grid.transitions = transitions;
  grid.loads = loads;
  return grid;
}

std::vector<TimingArc> timing_groups(const std::vector<ArcModel>& arcs, const std::map<std::string, ArcTables>& tables,
                                     const std::string& cell, std::vector<std::string>& misses) {
  std::map<std::string, TimingArc> groups;
  std::vector<std::string> order;
  for (const auto& arc : arcs) {
    if (!arc.passed) continue;
    auto table = tables.find(arc.name);
    if (table == tables.end()) throw Error(cell + " " + arc.name + ": passed but has no tables");
    std::string key = arc.stage.pin;
    for (const auto& [input, value] : arc.stage.side_states) key += "," + input + (value ? "1" : "0");
    if (!groups.count(key)) order.push_back(key);
    TimingArc& group = groups[key];
    group.related_pin = arc.stage.pin;
    group.sense = arc.stage.input_edge == arc.stage.output_edge ? "positive_unate" : "negative_unate";
    if (arc.stage.output_edge == Edge::rise) {
      group.cell_rise = table->second.delay;
      group.rise_transition = table->second.slew;
      group.ecsm_rise = table->second.ecsm;
    } else {
      group.cell_fall = table->second.delay;
      group.fall_transition = table->second.slew;
      group.ecsm_fall = table->second.ecsm;
    }
  }

  // keep only groups with both output edges
  std::vector<TimingArc> written;
  for (const auto& key : order) {
    const TimingArc& group = groups[key];
    if (!group.cell_rise || !group.cell_fall) {
      misses.push_back("zulu:arc:" + short_cell(cell) + "/" + group.related_pin +
                       "  one output edge missed, its timing group is left out");
      continue;
    }
    written.push_back(group);
  }
  return written;
}

int characterise(const FlowOptions& options) {
  Corner corner = open_corner(options);
  const Header& header = corner.header;
  std::cerr << "corner " << options.corner << ": " << header.voltage << " V, " << header.temperature << " C, "
            << corner.thresholds.size() << " thresholds, " << corner.setup.workers << " workers\n";
  auto library = liberty::parse_file(corner.kit_liberty);
  std::string lef_path = corner.options.pdk_root + "/" + options.kit + "/libs.ref/" + options.library + "/lef/" +
                         options.library + ".lef";
  std::string lef_text = read_text(lef_path);

  std::vector<CellSpec> cells;
  std::vector<std::string> misses;
  std::ostringstream report;
  std::map<std::string, std::vector<double>> heldout_by_threshold;
  std::vector<std::string> threshold_labels;
  for (double threshold : corner.thresholds) threshold_labels.push_back("tcp " + format(threshold, 3));
  threshold_labels.push_back("slew");
  threshold_labels.push_back("overshoot time");

  for (const auto& cell_name : options.cells) {
    std::cerr << "netlist: " << cell_name << "\n";
    Subcircuit subcircuit = read_subcircuit(corner.kit_netlist, cell_name);
    CellNetlist cell = make_cell(subcircuit);
    auto stages = timing_arcs(cell);
    CellIndex index = read_cell_index(library, cell_name);
    Domain domain{least_transition, index.transition.back(), index.load.front(), index.load.back()};

    // plan fit and region points of every arc this release models
    auto names = arc_names(cell, stages);
    std::vector<ArcModel> arcs;
    std::vector<ArcRequest> requests;
    for (size_t a = 0; a < stages.size(); ++a) {
      const ArcStage& stage = stages[a];
      const std::string& name = names[a];
      if (stage.stages != 1 || stage.position != StackPosition::single) {
        misses.push_back("zulu:arc:" + short_cell(cell_name) + "/" + name + "  " +
                         std::string(position_name(stage.position)) + " stack stage: model not built yet");
        continue;
      }
      ArcModel arc(cell_name, stage, name, stage_conditions(corner, stage.output_edge), domain);
      arc.delay_threshold = stage.output_edge == Edge::rise ? header.output_threshold_rise : header.output_threshold_fall;
      ArcDrive drive = arc_drive(subcircuit, cell, stage);
      requests.push_back({drive, corner.thresholds, fit_points(domain), "fit"});
      requests.push_back({drive, corner.thresholds, region_points(domain), "region"});
      arcs.push_back(std::move(arc));
    }
    if (arcs.empty()) {
      misses.push_back("zulu:cell:" + cell_name + "  no arc of the cell is modelled yet");
      continue;
    }

    std::cerr << "simulate: " << short_cell(cell_name) << " fit and region points\n";
    auto measured = measure_arcs(corner.setup, requests, short_cell(cell_name) + "_plan");

    // fit, region and held-out for each arc
    std::vector<ArcRequest> heldout_requests;
    std::vector<size_t> heldout_arcs;
    std::map<std::string, SetFigures> runs;
    for (size_t a = 0; a < arcs.size(); ++a) {
      ArcModel& arc = arcs[a];
      const auto& fit = measured[2 * a];
      const auto& region = measured[2 * a + 1];
      std::vector<Measurement> all(fit);
      all.insert(all.end(), region.begin(), region.end());
      write_text(cell_folder(corner, "measurements", cell_name) + "/" + arc.name + ".csv",
                 write_measurements(corner.thresholds, all));
      for (const auto& row : all) {
        runs[row.set].runs += row.attempts;
        runs[row.set].failed += !row.ok;
      }

      std::cerr << "fit: " << arc.name << "\n";
      try {
        arc.model.fit(fit);
      } catch (const Error& error) {
        misses.push_back("zulu:arc:" + short_cell(cell_name) + "/" + arc.name + "  fit failed: " + error.what());
        arc.passed = false;
        continue;
      }

      std::vector<double> ratios;
      for (const auto& row : region) ratios.push_back(point_ratio(arc.model, arc.conditions, row));
      arc.region = Region(domain, ratios);
      std::string region_text = arc.region.write();
      for (size_t k = 0; k < region.size(); ++k)
        region_text += "# point " + format(region[k].point.transition) + " " + format(region[k].point.load) + " " +
                       (region[k].ok ? "ratio " + format(ratios[k], 3) : "failed: " + region[k].reason) + "\n";
      write_text(cell_folder(corner, "regions", cell_name) + "/" + arc.name + ".region", region_text);
      write_text(cell_folder(corner, "models", cell_name) + "/" + arc.name + ".model", write_model_file(arc));
      std::cerr << "region: " << arc.name << " coverage " << arc.region.coverage() << "\n";

      if (arc.region.valid_cells() == 0) {
        misses.push_back("zulu:arc:" + short_cell(cell_name) + "/" + arc.name + "  empty validity region, fit residual " +
                         format(arc.model.fit_residual(), 3));
        continue;
      }
      ArcDrive drive = arc_drive(subcircuit, cell, arc.stage);
      heldout_requests.push_back({drive, corner.thresholds, heldout_points(arc.region, options.seed), "heldout"});
      heldout_arcs.push_back(a);
    }

    std::cerr << "held-out: " << short_cell(cell_name) << "\n";
    auto heldout = measure_arcs(corner.setup, heldout_requests, short_cell(cell_name) + "_heldout");
    for (size_t h = 0; h < heldout_arcs.size(); ++h) {
      ArcModel& arc = arcs[heldout_arcs[h]];
      write_text(cell_folder(corner, "heldout", cell_name) + "/" + arc.name + ".csv",
                 write_measurements(corner.thresholds, heldout[h]));
      std::vector<std::vector<double>> figures;
      std::vector<Point> points;
      size_t failed = 0;
      for (const auto& row : heldout[h]) {
        runs[row.set].runs += row.attempts;
        runs[row.set].failed += !row.ok;
        if (!row.ok) {
          failed++;
          continue;
        }
        std::vector<double> ratios;
        point_ratio(arc.model, arc.conditions, row, &ratios);
        for (size_t k = 0; k < ratios.size(); ++k) heldout_by_threshold[threshold_labels[k]].push_back(ratios[k]);
        figures.push_back(ratios);
        points.push_back(row.point);
      }
      arc.verdict = judge_heldout(arc.conditions, arc.delay_threshold, figures, failed, arc.region.coverage());
      arc.passed = arc.verdict.passed;
      if (!points.empty()) {
        const Point& at = points[arc.verdict.where];
        arc.heldout_where = "TR " + format(at.transition * 1e12) + " ps, Cl " + format(at.load * 1e15) + " fF";
      }
      std::cerr << "held-out: " << arc.name << " worst ratio " << format(arc.verdict.worst, 3) << " at "
                << arc.heldout_where << ", delay and slew " << format(arc.verdict.table_worst, 3)
                << (arc.passed ? " pass" : " MISS: " + arc.verdict.reason) << "\n";
      if (!arc.passed)
        misses.push_back("zulu:arc:" + short_cell(cell_name) + "/" + arc.name + "  held-out " + arc.verdict.reason +
                         " (worst at " + arc.heldout_where + ")");
    }

    // build the Liberty tables of the arcs that passed
    std::map<std::string, ArcTables> tables;
    std::map<std::string, double> interpolation;
    std::vector<ArcRequest> direct_requests;
    std::vector<std::tuple<size_t, size_t, size_t>> direct_slots;  // arc, i, j
    std::vector<size_t> table_arcs;
    for (size_t a = 0; a < arcs.size(); ++a) {
      ArcModel& arc = arcs[a];
      if (!arc.passed) continue;
      table_arcs.push_back(a);
      size_t delay_index = threshold_index(corner.thresholds, arc.stage.output_edge == Edge::rise
                                                                   ? header.output_threshold_rise
                                                                   : header.output_threshold_fall);
      std::vector<double> transitions{least_transition};
      for (double value : index.transition)
        if (value > least_transition * (1 + 1e-9)) transitions.push_back(value);
      // refine on the model, which stands in for the direct runs outside the region
      Grid grid = refine_grid(transitions, index.load, [&](const Point& point) {
        return std::make_pair(arc.model.tcp(point)[delay_index], arc.model.slew(point));
      });
      transitions = grid.transitions;
      std::vector<double> loads = grid.loads;
      interpolation[arc.name] = grid.interpolation_worst;
      if (grid.interpolation_worst > interpolation_share) {
        misses.push_back("zulu:arc:" + short_cell(cell_name) + "/" + arc.name + "  table interpolation " +
                         format(grid.interpolation_worst, 3) + " of the bound after " + std::to_string(grid.rounds) +
                         " rounds, over " + format(interpolation_share, 2));
        arc.passed = false;
        continue;
      }

      ArcTables& table = tables[arc.name];
      table.delay = {transitions, loads, std::vector<std::vector<double>>(transitions.size(), std::vector<double>(loads.size()))};
      table.slew = table.delay;
      table.ecsm.thresholds = corner.thresholds;
      table.ecsm.times.assign(transitions.size(), std::vector<std::vector<double>>(loads.size()));
      ArcRequest direct{arc_drive(subcircuit, cell, arc.stage), corner.thresholds, {}, "grid"};
      for (size_t i = 0; i < transitions.size(); ++i)
        for (size_t j = 0; j < loads.size(); ++j) {
          Point point{transitions[i], loads[j]};
          if (arc.region.contains(point)) {
            auto tcp = arc.model.tcp(point);
            table.delay.values[i][j] = tcp[delay_index];
            table.slew.values[i][j] = arc.model.slew(point);
            table.ecsm.times[i][j] = tcp;
            table.model_entries++;
          } else {
            direct.points.push_back(point);
            direct_slots.push_back({a, i, j});
          }
        }
      if (!direct.points.empty()) direct_requests.push_back(direct);
    }
    std::vector<std::vector<Measurement>> direct;
    if (!direct_requests.empty()) {
      std::cerr << "tables: " << short_cell(cell_name) << " direct runs outside the regions\n";
      direct = measure_arcs(corner.setup, direct_requests, short_cell(cell_name) + "_grid");
    }
    std::vector<Measurement> flat;
    for (const auto& rows : direct) flat.insert(flat.end(), rows.begin(), rows.end());
    std::set<size_t> broken;
    for (size_t k = 0; k < flat.size(); ++k) {
      auto [a, i, j] = direct_slots[k];
      ArcModel& arc = arcs[a];
      runs["grid"].runs += flat[k].attempts;
      runs["grid"].failed += !flat[k].ok;
      if (!flat[k].ok) {
        if (!broken.count(a))
          misses.push_back("zulu:arc:" + short_cell(cell_name) + "/" + arc.name + "  direct grid run failed at TR " +
                           format(flat[k].point.transition * 1e12) + " ps, Cl " + format(flat[k].point.load * 1e15) +
                           " fF: " + flat[k].reason);
        broken.insert(a);
        continue;
      }
      size_t delay_index = threshold_index(corner.thresholds, arc.stage.output_edge == Edge::rise
                                                                   ? header.output_threshold_rise
                                                                   : header.output_threshold_fall);
      ArcTables& table = tables[arc.name];
      table.delay.values[i][j] = flat[k].tcp[delay_index];
      table.slew.values[i][j] = table_slew(arc.conditions, flat[k].tcp);
      table.ecsm.times[i][j] = flat[k].tcp;
      table.direct_entries++;
    }
    for (size_t a : broken) arcs[a].passed = false;

    // measure each input's capacitance in its first sensitising state
    CellSpec spec;
    spec.name = cell_name;
    spec.area = lef_area(lef_text, cell_name, lef_path);
    spec.pg_pins = {{"VGND", "primary_ground", "VGND"}, {"VNB", "pwell", "VNB"}, {"VPB", "nwell", "VPB"},
                    {"VPWR", "primary_power", "VPWR"}};
    for (const auto& input : cell.inputs) {
      const ArcStage* first = nullptr;
      for (const auto& stage : stages)
        if (stage.pin == input) {
          first = &stage;
          break;
        }
      if (!first) throw Error(cell_name + ": input " + input + " has no arc");
      ArcDrive drive = arc_drive(subcircuit, cell, *first);
      auto capacitance = measure_pin_capacitance(corner.setup, drive, index.transition[index.transition.size() / 2],
                                                 index.load.front(), short_cell(cell_name) + "_pincap_" + input);
      PinSpec pin;
      pin.name = input;
      pin.direction = "input";
      pin.rise_capacitance = capacitance.rise;
      pin.fall_capacitance = capacitance.fall;
      pin.capacitance = 0.5 * (capacitance.rise + capacitance.fall);
      std::cerr << "pin capacitance: " << input << " rise " << format(capacitance.rise * 1e15) << " fF, fall "
                << format(capacitance.fall * 1e15) << " fF\n";
      spec.pins.push_back(pin);
    }

    // one timing group a pin and side state, with both output edges
    PinSpec output;
    output.name = cell.output;
    output.direction = "output";
    output.function = liberty_function(cell);
    output.max_capacitance = domain.load_max;
    output.timing = timing_groups(arcs, tables, cell_name, misses);
    if (output.timing.empty()) {
      misses.push_back("zulu:liberty:" + cell_name + "  no timing group passed, cell left out of the Liberty");
    } else {
      spec.pins.push_back(output);
      cells.push_back(spec);
    }

    // report runs and figures of each arc
    report << "cell " << cell_name << "\n";
    report << "  arc            fit residual  coverage  held-out worst  at\n";
    for (const auto& arc : arcs)
      report << "  " << std::left << std::setw(14) << arc.name << " " << std::setw(13)
             << format(arc.model.fit_residual(), 3) << " " << std::setw(9) << format(arc.region.coverage(), 3) << " "
             << std::setw(15) << format(arc.verdict.worst, 3) << " " << arc.heldout_where
             << (arc.passed ? "" : "  (left out)") << "\n";
    report << "  ngspice runs: ";
    for (const auto& [set, figures] : runs) report << set << " " << figures.runs << " (" << figures.failed << " failed)  ";
    report << "\n";
    int full_grid = 0, method = 0;
    for (const auto& [name, table] : tables) {
      report << "  table " << name << ": " << table.delay.transition.size() << " x " << table.delay.load.size()
             << " entries, " << table.model_entries << " from the model, " << table.direct_entries
             << " from direct runs, interpolation within " << format(interpolation[name], 3) << " of the bound\n";
      full_grid += static_cast<int>(table.delay.transition.size() * table.delay.load.size());
    }
    for (const auto& [set, figures] : runs) method += figures.runs;
    report << "  runs of the method " << method << " against " << full_grid
           << " for a direct run at every entry of the same tables\n";
  }

  // write the library of the arcs that passed
  std::string lib_path = options.build + "/lib/" + options.variant + "/" + options.corner + "/zulu_" + options.corner + ".lib";
  std::ostringstream lib;
  write_liberty(lib, header, "zulu_" + options.corner, cells,
                {"Generated by zulu characterise (zulu-crossings) from ngspice runs of the kit netlists.",
                 "Header values are those of " + std::filesystem::path(corner.kit_liberty).filename().string() + "."});
  write_text(lib_path, lib.str());
  std::string misses_text;
  for (const auto& miss : misses) misses_text += miss + "\n";
  write_text(corner.out + "/misses.txt", misses_text);

  std::string histograms;
  for (const auto& label : threshold_labels)
    if (heldout_by_threshold.count(label))
      histograms += histogram("held-out error ratio, " + label, heldout_by_threshold[label]);
  write_text(corner.out + "/report.txt", report.str() + histograms);
  std::cout << report.str() << histograms;
  std::cout << "liberty: " << lib_path << "\n";
  std::cout << "misses: " << misses.size() << " (" << corner.out << "/misses.txt)\n";
  for (const auto& miss : misses) std::cout << "  " << miss << "\n";
  return 0;
}

int query(const FlowOptions& options, const std::string& cell, const std::string& arc, const Point& point) {
  Corner corner = open_corner(options);
  LoadedArc loaded = load_arc(corner, cell, arc);
  if (!loaded.region.contains(point)) {
    Point nearest = loaded.region.nearest(point);
    std::cout << "refused: " << cell << " " << arc << " at TR " << format(point.transition, 6) << " s, Cl "
              << format(point.load, 6) << " F lies outside the validity region; nearest point of the region: TR "
              << format(nearest.transition, 6) << " s, Cl " << format(nearest.load, 6) << " F\n";
    return 3;
  }
  auto tcp = loaded.model.tcp(point);
  std::cout << "threshold,time_s\n";
  for (size_t k = 0; k < tcp.size(); ++k)
    std::cout << format(loaded.file.conditions.thresholds[k], 4) << "," << format(tcp[k], 8) << "\n";
  std::cout << "slew," << format(loaded.model.slew(point), 8) << "\n";
  auto overshoot = loaded.model.overshoot_time(point);
  std::cout << "overshoot," << (overshoot ? format(*overshoot, 8) : std::string("none")) << "\n";
  return 0;
}

int heldout(const FlowOptions& options, const std::string& spice_header, const std::string& netlist,
            double temperature) {
  Corner corner = open_corner(options);
  if (!spice_header.empty())
    corner.setup.models = ".include " + spice_header + "\n.temp " + format(temperature, 6);
  if (!netlist.empty()) corner.setup.netlist = netlist;
  std::cerr << "held-out: seed " << options.seed << ", models from " << (spice_header.empty() ? "the kit" : spice_header)
            << ", .temp " << (spice_header.empty() ? corner.header.temperature : temperature) << "\n";
  corner.setup.run_root = corner.out + "/runs_heldout_" + std::to_string(options.seed);

  bool failed = false;
  for (const auto& cell_name : options.cells) {
    Subcircuit subcircuit = read_subcircuit(corner.setup.netlist, cell_name);
    CellNetlist cell = make_cell(subcircuit);
    auto stages = timing_arcs(cell);
    auto all_names = arc_names(cell, stages);

    std::vector<ArcRequest> requests;
    std::vector<LoadedArc> loaded;
    std::vector<std::string> names;
    auto built = model_arcs(corner, cell_name);
    for (size_t a = 0; a < stages.size(); ++a) {
      const ArcStage& stage = stages[a];
      const std::string& name = all_names[a];
      if (std::find(built.begin(), built.end(), name) == built.end()) continue;
      loaded.push_back(load_arc(corner, cell_name, name));
      names.push_back(name);
      requests.push_back({arc_drive(subcircuit, cell, stage), loaded.back().file.conditions.thresholds,
                          heldout_points(loaded.back().region, options.seed), "heldout"});
    }
    auto measured = measure_arcs(corner.setup, requests, short_cell(cell_name) + "_bench");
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
        point_ratio(loaded[a].model, loaded[a].file.conditions, row, &ratios);
        all.insert(all.end(), ratios.begin(), ratios.end());
        figures.push_back(ratios);
      }
      if (failed_runs) failed = true;
      if (figures.empty()) continue;
      double delay_threshold = requests[a].drive.output_edge == Edge::rise ? corner.header.output_threshold_rise
                                                                           : corner.header.output_threshold_fall;
      auto verdict = judge_heldout(loaded[a].file.conditions, delay_threshold, figures, failed_runs,
                                   loaded[a].region.coverage());
      std::string figure = names[a];
      std::replace(figure.begin(), figure.end(), '-', '_');
      std::cout << figure << "_worst_ratio = " << format(verdict.worst, 4) << "\n";
      std::cout << figure << "_table_ratio = " << format(verdict.table_worst, 4) << "\n";
      std::cout << figure << "_coverage = " << format(verdict.coverage, 4) << "\n";
      std::cerr << names[a] << ": " << (verdict.passed ? "pass" : verdict.reason) << "\n";
    }
    std::cerr << histogram("held-out error ratio, " + cell_name, all);
  }
  return failed ? 1 : 0;
}

}  // namespace zulu
