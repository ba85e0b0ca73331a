// Held-out check and bench
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <sstream>

#include "core/files.h"
#include "core/lock.h"
#include "spice/ngspice.h"

#include "flow/flow.h"

namespace zulu {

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
  if (!(verdict.worst <= 1.0)) reasons.push_back("worst ratio " + format_number(verdict.worst, 3) + " over 1");
  if (!(verdict.table_worst <= table_limit))
    reasons.push_back("delay or slew ratio " + format_number(verdict.table_worst, 3) + " over " +
                      format_number(table_limit, 2));
  if (!(coverage >= least_coverage))
    reasons.push_back("coverage " + format_number(coverage, 3) + " under " + format_number(least_coverage, 2));
  verdict.passed = reasons.empty();
  for (const auto& reason : reasons) verdict.reason += (verdict.reason.empty() ? "" : ", ") + reason;
  return verdict;
}

std::vector<std::string> figure_labels(const std::vector<double>& thresholds) {
  std::vector<std::string> labels;
  for (double threshold : thresholds) labels.push_back("tcp " + format_number(threshold, 3));
  labels.push_back("slew");
  labels.push_back("overshoot time");
  return labels;
}

HeldoutFigures heldout_figures(const TcpModel& model, const StageConditions& conditions,
                               const std::vector<Measurement>& runs) {
  HeldoutFigures result;
  for (const auto& row : runs) {
    if (!row.ok) {
      result.failed++;
      continue;
    }
    std::vector<double> ratios;
    point_ratio(model, conditions, row, &ratios);
    result.figures.push_back(ratios);
    result.points.push_back(row.point);
  }
  return result;
}

double prediction_difference(const StageConditions& conditions, const Measurement& measured,
                             const TcpModel::Prediction& own, const TcpModel::Prediction& other) {
  if (!measured.ok) throw Error("no case difference at a failed run");
  if (own.tcp.size() != measured.tcp.size() || other.tcp.size() != measured.tcp.size())
    throw Error("case difference: models and measurement differ in thresholds");
  const Bound bound;
  double worst = 0;
  auto take = [&](double first, double second, double reference) {
    double ratio = std::fabs(first - second) / bound.of(reference);
    if (!std::isfinite(ratio)) throw Error("case difference is not a number");
    worst = std::max(worst, ratio);
  };
  for (size_t k = 0; k < measured.tcp.size(); ++k) take(own.tcp[k], other.tcp[k], measured.tcp[k]);
  take(own.slew, other.slew, table_slew(conditions, measured.tcp));
  if (own.overshoot && other.overshoot && measured.overshoot_time)
    take(*own.overshoot, *other.overshoot, *measured.overshoot_time);
  return worst;
}

std::optional<size_t> other_case_arc(const std::vector<CaseArc>& arcs, size_t arc) {
  const CaseArc& own = arcs.at(arc);
  if (!own.stack_case || own.stack_nodes.empty()) return std::nullopt;
  for (size_t other = 0; other < arcs.size(); ++other) {
    const CaseArc& candidate = arcs[other];
    if (other != arc && candidate.stack_case && *candidate.stack_case != *own.stack_case &&
        candidate.output_edge == own.output_edge && candidate.stack_nodes == own.stack_nodes)
      return other;
  }
  return std::nullopt;
}

std::optional<double> case_difference(const std::vector<CaseArc>& arcs, size_t arc) {
  auto other = other_case_arc(arcs, arc);
  if (!other) return std::nullopt;
  const CaseArc& own = arcs[arc];
  std::optional<double> worst;
  for (const auto& row : own.runs) {
    if (!row.ok) continue;
    double here = prediction_difference(own.conditions, row, own.predict(row.point), arcs[*other].predict(row.point));
    worst = std::max(worst.value_or(0), here);
  }
  return worst;
}

std::optional<double> measured_case_difference(const StageConditions& conditions, const std::vector<Measurement>& own,
                                               const std::vector<Measurement>& other) {
  if (own.size() != other.size()) throw Error("measured case difference: the two arcs ran different points");
  auto as_prediction = [&](const Measurement& run) {
    TcpModel::Prediction prediction;
    prediction.tcp = run.tcp;
    prediction.slew = table_slew(conditions, run.tcp);
    prediction.overshoot = run.overshoot_time;
    return prediction;
  };
  std::optional<double> worst;
  for (size_t k = 0; k < own.size(); ++k) {
    if (!own[k].ok || !other[k].ok) throw Error("measured case difference: a run failed at point " + std::to_string(k));
    if (own[k].point.transition != other[k].point.transition || own[k].point.load != other[k].point.load)
      throw Error("measured case difference: the two arcs ran different points");
    double here = prediction_difference(conditions, own[k], as_prediction(own[k]), as_prediction(other[k]));
    worst = std::max(worst.value_or(0), here);
  }
  return worst;
}

void check_heldout(const Corner& corner, CellRun& run, FigureRatios& by_figure) {
  // draw the held-out points of every arc with a region
  std::vector<ArcRequest> requests;
  std::vector<size_t> checked;
  for (size_t a = 0; a < run.arcs.size(); ++a) {
    const ArcModel& arc = run.arcs[a];
    if (!arc.fitted || arc.region.valid_cells() == 0) continue;
    requests.push_back({arc.drive, corner.thresholds, heldout_points(arc.region, corner.options.seed), "heldout"});
    checked.push_back(a);
  }
  if (requests.empty()) return;

  std::cerr << "held-out: " << short_cell(run.name) << "\n";
  auto measured = measure_arcs(corner.setup, requests, short_cell(run.name) + "_heldout");
  auto labels = figure_labels(corner.thresholds);
  for (size_t h = 0; h < checked.size(); ++h) {
    ArcModel& arc = run.arcs[checked[h]];
    arc.heldout_runs = measured[h];

    // judge every run that came back
    HeldoutFigures figures = heldout_figures(*arc.model, arc.conditions, measured[h]);
    for (const auto& row : measured[h]) run.count(row);
    for (const auto& ratios : figures.figures)
      for (size_t k = 0; k < ratios.size(); ++k) by_figure[labels[k]].push_back(ratios[k]);
    arc.verdict = judge_heldout(arc.conditions, arc.delay_threshold, figures.figures, figures.failed,
                                arc.region.coverage());
    arc.passed = arc.verdict.passed;
    if (!figures.points.empty()) {
      const Point& at = figures.points[arc.verdict.where];
      arc.heldout_where = "TR " + format_number(at.transition * 1e12) + " ps, Cl " + format_number(at.load * 1e15) + " fF";
    }
    std::cerr << "held-out: " << arc.name << " worst ratio " << format_number(arc.verdict.worst, 3) << " at "
              << arc.heldout_where << ", delay and slew " << format_number(arc.verdict.table_worst, 3)
              << (arc.passed ? " pass" : " MISS: " + arc.verdict.reason) << "\n";
    if (!arc.passed) run.miss(arc.name, "held-out " + arc.verdict.reason + " (worst at " + arc.heldout_where + ")");
  }
}

std::vector<Point> read_points(const std::string& text, const std::string& source) {
  std::istringstream lines(text);
  std::string line;
  if (!std::getline(lines, line) || line != "transition_s,load_f")
    throw Error(source + ": the first line must be transition_s,load_f");
  std::vector<Point> points;
  int number = 1;
  while (std::getline(lines, line)) {
    ++number;
    if (line.empty()) continue;
    std::string where = source + " line " + std::to_string(number);
    auto comma = line.find(',');
    if (comma == std::string::npos || line.find(',', comma + 1) != std::string::npos)
      throw Error(where + ": expected two fields, transition and load");
    auto field = [&](const std::string& text, const char* what) {
      char* end = nullptr;
      double value = std::strtod(text.c_str(), &end);
      if (text.empty() || *end != '\0' || !std::isfinite(value) || !(value > 0))
        throw Error(where + ": " + what + " '" + text + "' is not a number above zero");
      return value;
    };
    points.push_back({field(line.substr(0, comma), "transition"), field(line.substr(comma + 1), "load")});
  }
  if (points.empty()) throw Error(source + ": no point");
  return points;
}

// Open the corner for a bench under the given models and netlist, in a run
// folder of its own so that benches can share the build folder
Corner bench_corner(const FlowOptions& options, const std::string& spice_header, const std::string& netlist,
                    double temperature, const std::string& label, const std::string& runs) {
  Corner corner = open_corner(options);
  if (!spice_header.empty())
    corner.setup.models = ".include " + spice_header + "\n.temp " + format_number(temperature, 6);
  if (!netlist.empty()) corner.setup.netlist = netlist;
  std::cerr << label << ": seed " << options.seed << ", models from "
            << (spice_header.empty() ? "the kit" : spice_header) << ", .temp "
            << (spice_header.empty() ? corner.header.temperature : temperature) << "\n";
  check_writable(options.build);
  corner.setup.run_root = corner.out + "/runs_" + runs + "_" + std::to_string(options.seed) + "_" +
                          std::to_string(getpid());
  return corner;
}

namespace {

// A characterised cell as the benches read it
struct BenchCell : CellArcs {
  std::string folder;
};

BenchCell bench_cell(const Corner& corner, const std::string& cell_name) {
  std::string folder = cell_folder(corner, cell_name);
  if (!std::filesystem::is_directory(folder)) throw Error(cell_name + " was not characterised in " + corner.out);
  return BenchCell{read_cell_arcs(corner.setup.netlist, cell_name), folder};
}

// The stage of an arc that has a model
const ArcStage& bench_stage(const BenchCell& bench, const std::string& cell_name, const std::string& arc) {
  auto found = std::find(bench.names.begin(), bench.names.end(), arc);
  if (found == bench.names.end()) throw Error(cell_name + " has no arc " + arc);
  auto built = characterised_arcs(bench.folder);
  if (std::find(built.begin(), built.end(), arc) == built.end())
    throw Error(cell_name + " " + arc + " has no model in " + bench.folder);
  return bench.stages[found - bench.names.begin()];
}

// One characterised arc, with the build folder held for reading while
// ngspice runs it at listed points
struct ArcProbe {
  std::string cell_name;
  Corner corner;
  BuildLock lock;
  BenchCell bench;
  const ArcStage& stage;
  LoadedArc loaded;

  ArcProbe(const FlowOptions& options, const std::string& cell_name, const std::string& arc,
           const std::string& spice_header, const std::string& netlist, double temperature, const std::string& tag)
      : cell_name(cell_name),
        corner(bench_corner(options, spice_header, netlist, temperature, tag, tag)),
        lock(options.build, LockMode::shared),
        bench(runnable_bench(corner, cell_name)),
        stage(bench_stage(bench, cell_name, arc)),
        loaded(load_arc(corner, bench.folder, cell_name, arc)) {}

  std::vector<Measurement> measure(const std::vector<Point>& points, const std::string& tag) const {
    ArcRequest request{arc_drive(bench.subcircuit, bench.cell, stage, stack_of(bench.stages, stage)),
                       loaded.conditions.thresholds, points, tag};
    return measure_arcs(corner.setup, {request}, short_cell(cell_name) + "_" + tag).front();
  }

 private:
  static BenchCell runnable_bench(const Corner& corner, const std::string& cell_name) {
    check_writable(corner.setup.run_root);
    check_ngspice();
    return bench_cell(corner, cell_name);
  }
};

}  // namespace

int probe_points(const FlowOptions& options, const std::string& arc, const std::string& points_file,
                 const std::string& spice_header, const std::string& netlist, double temperature) {
  install_stop_handlers();
  if (options.cells.size() != 1) throw Error("--points takes exactly one --cell");
  const std::string& cell_name = options.cells.front();
  auto points = read_points(read_text(points_file), points_file);
  ArcProbe probe(options, cell_name, arc, spice_header, netlist, temperature, "points");
  const LoadedArc& loaded = probe.loaded;

  // run every point, and judge those inside the region
  auto measured = probe.measure(points, "points");
  auto labels = figure_labels(loaded.conditions.thresholds);
  std::vector<double> inside;
  size_t failed = 0;
  std::cout << "transition_s,load_f,inside,worst_ratio,worst_figure\n";
  for (const auto& row : measured) {
    bool within = loaded.region.contains(row.point);
    std::string ratio = "", figure = "";
    if (!row.ok) {
      failed++;
      std::cerr << "points: run failed at TR " << row.point.transition << " Cl " << row.point.load << ": "
                << row.reason << "\n";
      ratio = "failed";
    } else {
      std::vector<double> ratios;
      point_ratio(*loaded.model, loaded.conditions, row, &ratios);
      size_t worst = std::max_element(ratios.begin(), ratios.end()) - ratios.begin();
      ratio = format_number(ratios[worst], 4);
      figure = labels[worst];
      if (within) inside.push_back(ratios[worst]);
    }
    std::cout << format_number(row.point.transition, 6) << "," << format_number(row.point.load, 6) << ","
              << (within ? 1 : 0) << "," << ratio << "," << figure << "\n";
  }

  // summary lines for a bench
  std::string figure = arc;
  std::replace(figure.begin(), figure.end(), '-', '_');
  std::cout << figure << "_points_inside = " << inside.size() << "\n";
  std::cout << figure << "_points_outside = " << measured.size() - inside.size() - failed << "\n";
  if (!inside.empty()) std::cout << figure << "_points_worst_ratio = " << format_number(worst_of(inside).value, 4) << "\n";
  std::error_code error;
  std::filesystem::remove_all(probe.corner.setup.run_root, error);
  return failed ? 1 : 0;
}

int probe_table(const FlowOptions& options, const std::string& arc, const std::string& points_file,
                const std::string& spice_header, const std::string& netlist, double temperature) {
  install_stop_handlers();
  if (options.cells.size() != 1) throw Error("--table takes exactly one --cell");
  const std::string& cell_name = options.cells.front();
  std::vector<Point> listed;
  if (!points_file.empty()) listed = read_points(read_text(points_file), points_file);
  ArcProbe probe(options, cell_name, arc, spice_header, netlist, temperature, "table");
  const Corner& corner = probe.corner;
  const BenchCell& bench = probe.bench;
  const ArcStage& stage = probe.stage;
  const LoadedArc& loaded = probe.loaded;

  // read the arc's tables from the written library
  std::string library_file = library_path(options);
  auto library = liberty::parse_file(library_file);
  bool with_states = arc != arc_name(stage, bench.cell.output, false);
  WrittenTables tables = read_arc_table(library, cell_name, bench.cell.output, stage, with_states);
  auto model_entry = [&](const Point& point) { return loaded.region.contains(point); };

  // match the set's thresholds to the measured ones, in the same order
  const std::vector<double>& set = tables.crossings.thresholds;
  if (set.size() != loaded.conditions.thresholds.size())
    throw Error(cell_name + " " + arc + ": the ECSM set of " + library_file + " holds " + std::to_string(set.size()) +
                " thresholds, the arc measures " + std::to_string(loaded.conditions.thresholds.size()));
  for (size_t k = 0; k < set.size(); ++k)
    if (threshold_index(loaded.conditions.thresholds, set[k]) != k)
      throw Error(cell_name + " " + arc + ": the ECSM set of " + library_file + " holds its thresholds in another order");

  // take the centre of every cell, or the listed points
  std::vector<Point> points;
  std::vector<EntrySource> sources;
  if (listed.empty()) {
    for (const auto& cell : table_cells(tables.delay, model_entry)) {
      points.push_back(cell.centre);
      sources.push_back(cell.source);
    }
  } else {
    points = listed;
    for (const auto& point : points) sources.push_back(source_at(tables.delay, point, model_entry));
  }
  std::cerr << "table: " << cell_name << " " << arc << " from " << library_file << ", "
            << tables.delay.transition.size() << " x " << tables.delay.load.size() << " entries, "
            << tables.crossings.thresholds.size() << " ECSM thresholds, " << points.size() << " points\n";

  // run every point and judge the table's interpolation there
  double delay_threshold =
      stage.output_edge == Edge::rise ? corner.header.output_threshold_rise : corner.header.output_threshold_fall;
  size_t delay_index = threshold_index(loaded.conditions.thresholds, delay_threshold);
  auto model_figures = [&](const Point& point) {
    return entry_figures(loaded.model->tcp(point), delay_index, loaded.model->slew(point));
  };
  auto measured = probe.measure(points, "table");
  std::vector<TableRatio> ratios;
  std::vector<EntrySource> judged;
  std::vector<Point> judged_points;
  size_t failed = 0;
  std::cout << "transition_s,load_f,source,delay_ratio,slew_ratio,crossing_ratio,crossing_threshold,"
               "model_interpolation,stand_in_difference\n";
  for (size_t k = 0; k < measured.size(); ++k) {
    const Measurement& row = measured[k];
    std::string line = format_number(row.point.transition, 6) + "," + format_number(row.point.load, 6) + "," +
                       source_name(sources[k]) + ",";
    if (!row.ok) {
      failed++;
      std::cerr << "table: run failed at TR " << row.point.transition << " Cl " << row.point.load << ": " << row.reason
                << "\n";
      std::cout << line << "failed,failed,failed,,,\n";
      continue;
    }
    std::vector<double> figures = entry_figures(row.tcp, delay_index, table_slew(loaded.conditions, row.tcp));
    TableRatio ratio = table_ratio(tables, row.point, figures);
    TableRatio seen = interpolation_miss(tables, row.point, model_figures);
    TableRatio difference = stand_in_difference(tables, row.point, figures, model_figures);
    ratios.push_back(ratio);
    judged.push_back(sources[k]);
    judged_points.push_back(row.point);
    std::cout << line << format_number(ratio.delay, 4) << "," << format_number(ratio.slew, 4) << ","
              << format_number(ratio.crossing, 4) << "," << format_number(ratio.threshold, 3) << ","
              << format_number(largest(seen), 4) << "," << format_number(largest(difference), 4) << "\n";
  }

  // summary lines: the worst point of each source and the count over the bound
  std::string figure = arc;
  std::replace(figure.begin(), figure.end(), '-', '_');
  std::cout << figure << "_table_points = " << measured.size() << "\n";
  std::cout << figure << "_table_failed_runs = " << failed << "\n";
  bool over = false;
  if (!ratios.empty()) {
    TableVerdict verdict = judge_table(judged, ratios);
    for (const auto& [source, worst] : verdict.worst) {
      const Point& at = judged_points[worst.index];
      std::cout << figure << "_table_" << source_name(source) << "_worst_ratio = " << format_number(worst.value, 4)
                << "\n";
      std::cerr << "table: worst " << source_name(source) << " ratio " << format_number(worst.value, 4) << " at TR "
                << format_number(at.transition * 1e12) << " ps, Cl " << format_number(at.load * 1e15) << " fF\n";
    }
    std::cout << figure << "_table_over_bound = " << verdict.over << "\n";
    over = verdict.over > 0;
  }
  std::error_code error;
  std::filesystem::remove_all(corner.setup.run_root, error);
  return failed || over ? 1 : 0;
}

int heldout(const FlowOptions& options, const std::string& spice_header, const std::string& netlist,
            double temperature) {
  install_stop_handlers();
  Corner corner = bench_corner(options, spice_header, netlist, temperature, "held-out", "heldout");

  // share the build folder with other benches, each in a run folder of its own
  BuildLock lock(options.build, LockMode::shared);
  check_writable(corner.setup.run_root);
  check_ngspice();

  bool failed = false;
  for (const auto& cell_name : options.cells) {
    BenchCell bench = bench_cell(corner, cell_name);
    const std::string& folder = bench.folder;
    const Subcircuit& subcircuit = bench.subcircuit;
    const CellNetlist& cell = bench.cell;
    const auto& stages = bench.stages;
    const auto& all_names = bench.names;

    // rerun the held-out points of every arc with a model
    std::vector<ArcRequest> requests;
    std::vector<LoadedArc> loaded;
    std::vector<std::string> names;
    std::vector<CaseArc> cases;
    auto built = characterised_arcs(folder);
    for (size_t a = 0; a < stages.size(); ++a) {
      const std::string& name = all_names[a];
      if (std::find(built.begin(), built.end(), name) == built.end()) continue;
      loaded.push_back(load_arc(corner, folder, cell_name, name));
      names.push_back(name);
      std::optional<ArcStage> stack = stack_of(stages, stages[a]);

      // An arc with an empty region has no point to draw. It is kept with no
      // runs, so that it still serves as the other case of its partner.
      std::vector<Point> points;
      if (loaded.back().region.valid_cells() > 0)
        points = heldout_points(loaded.back().region, options.seed);
      else
        std::cerr << name << ": empty validity region, no held-out point to run\n";
      requests.push_back({arc_drive(subcircuit, cell, stages[a], stack), loaded.back().conditions.thresholds, points,
                          "heldout"});

      // note the stack and model for the case difference
      CaseArc entry;
      entry.name = name;
      entry.output_edge = stages[a].output_edge;
      entry.conditions = loaded.back().conditions;
      auto model = loaded.back().model;
      entry.predict = [model](const Point& point) { return model->predict(point); };
      if (const auto* stack_model = dynamic_cast<const StackModel*>(model.get()); stack_model && stack) {
        entry.stack_case = stack_model->stack_case();
        entry.stack_nodes = stack->stack_nodes;
      }
      cases.push_back(entry);
    }
    auto measured = measure_arcs(corner.setup, requests, short_cell(cell_name) + "_bench");
    for (size_t a = 0; a < cases.size(); ++a) cases[a].runs = measured[a];

    // run the other-case arc of each stack arc at the arc's own held-out points
    std::vector<ArcRequest> crossed;
    std::vector<size_t> crossed_arc;
    for (size_t a = 0; a < cases.size(); ++a) {
      auto other = other_case_arc(cases, a);
      if (!other) continue;
      std::vector<Point> points;
      for (const auto& row : measured[a]) points.push_back(row.point);
      crossed.push_back({requests[*other].drive, requests[*other].thresholds, points, "case"});
      crossed_arc.push_back(a);
    }
    std::map<size_t, std::vector<Measurement>> crossed_runs;
    if (!crossed.empty()) {
      auto runs = measure_arcs(corner.setup, crossed, short_cell(cell_name) + "_case");
      for (size_t k = 0; k < crossed.size(); ++k) crossed_runs[crossed_arc[k]] = runs[k];
    }

    // print the figures of each arc for the bench's spec rows
    std::vector<double> all;
    for (size_t a = 0; a < requests.size(); ++a) {
      for (const auto& row : measured[a])
        if (!row.ok)
          std::cerr << "held-out run failed: " << names[a] << " at TR " << row.point.transition << " Cl "
                    << row.point.load << ": " << row.reason << "\n";
      HeldoutFigures figures = heldout_figures(*loaded[a].model, loaded[a].conditions, measured[a]);
      for (const auto& ratios : figures.figures) all.insert(all.end(), ratios.begin(), ratios.end());
      if (figures.failed) failed = true;
      std::string figure = names[a];
      std::replace(figure.begin(), figure.end(), '-', '_');
      if (requests[a].points.empty()) {
        std::cout << figure << "_coverage = 0\n";
        continue;
      }
      if (figures.figures.empty()) continue;
      double delay_threshold = requests[a].drive.output_edge == Edge::rise ? corner.header.output_threshold_rise
                                                                           : corner.header.output_threshold_fall;
      auto verdict = judge_heldout(loaded[a].conditions, delay_threshold, figures.figures, figures.failed,
                                   loaded[a].region.coverage());
      std::cout << figure << "_worst_ratio = " << format_number(verdict.worst, 4) << "\n";
      std::cout << figure << "_table_ratio = " << format_number(verdict.table_worst, 4) << "\n";
      std::cout << figure << "_coverage = " << format_number(verdict.coverage, 4) << "\n";
      if (auto difference = case_difference(cases, a))
        std::cout << figure << "_case_difference = " << format_number(*difference, 4) << "\n";
      if (crossed_runs.count(a)) {
        try {
          if (auto difference = measured_case_difference(loaded[a].conditions, measured[a], crossed_runs[a]))
            std::cout << figure << "_measured_case_difference = " << format_number(*difference, 4) << "\n";
        } catch (const Error& error) {
          std::cerr << names[a] << ": " << error.what() << "\n";
          failed = true;
        }
      }
      std::cerr << names[a] << ": " << (verdict.passed ? "pass" : verdict.reason) << "\n";
    }
    std::cerr << histogram("held-out error ratio, " + cell_name, all);
  }
  std::error_code error;
  std::filesystem::remove_all(corner.setup.run_root, error);
  return failed ? 1 : 0;
}

}  // namespace zulu
