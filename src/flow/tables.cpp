// Liberty tables of each arc
#include <algorithm>
#include <cmath>
#include <iostream>
#include <map>
#include <optional>
#include <set>
#include <tuple>

#include "flow/flow.h"

namespace zulu {

namespace {

const Bound bound;

constexpr int refine_levels = 8;
constexpr size_t most_grid_points = 40;

void fill_direct(ArcTables& table, size_t i, size_t j, size_t delay_index, const StageConditions& conditions,
                 const std::vector<double>& tcp) {
  table.delay.values[i][j] = tcp[delay_index];
  table.slew.values[i][j] = table_slew(conditions, tcp);
  table.ecsm.times[i][j] = tcp;
  table.direct_entries++;
}

}  // namespace

std::optional<Measurement> planned_run(const ArcModel& arc, const Point& point) {
  auto check = [&](const std::vector<Measurement>& runs, const std::vector<Point>& planned, const std::string& set) {
    if (runs.size() != planned.size())
      throw Error(arc.name + " has " + std::to_string(runs.size()) + " " + set + " runs, " +
                  std::to_string(planned.size()) + " planned");
    for (size_t k = 0; k < runs.size(); ++k)
      if (runs[k].point.transition != planned[k].transition || runs[k].point.load != planned[k].load)
        throw Error(arc.name + " " + set + " run " + std::to_string(k) + " is not at its planned point");
  };
  check(arc.fit_runs, fit_points(arc.domain), "fit");
  check(arc.region_runs, region_points(arc.domain), "region");

  // Take a run only at exactly the same point, because a near point is a
  // different deck. Held-out runs are never taken.
  for (const auto* runs : {&arc.fit_runs, &arc.region_runs})
    for (const auto& row : *runs)
      if (row.ok && row.point.transition == point.transition && row.point.load == point.load) return row;
  return std::nullopt;
}

EntrySource entry_source(const std::vector<bool>& from_model) {
  if (from_model.empty()) throw Error("a grid cell or interval needs its entries");
  size_t model = std::count(from_model.begin(), from_model.end(), true);
  if (model == from_model.size()) return EntrySource::model;
  return model == 0 ? EntrySource::direct : EntrySource::mixed;
}

double interpolation_share(EntrySource source) {
  switch (source) {
    case EntrySource::model: return model_share;
    case EntrySource::mixed: return mixed_share;
    case EntrySource::direct: return direct_share;
  }
  throw Error("unknown entry source");
}

std::string source_name(EntrySource source) {
  switch (source) {
    case EntrySource::model: return "model";
    case EntrySource::mixed: return "mixed";
    case EntrySource::direct: return "direct";
  }
  throw Error("unknown entry source");
}

std::vector<double> entry_figures(const std::vector<double>& tcp, size_t delay_index, double slew) {
  if (delay_index >= tcp.size()) throw Error("the delay threshold is not among the TCPs of an entry");
  std::vector<double> figures{tcp[delay_index], slew};
  figures.insert(figures.end(), tcp.begin(), tcp.end());
  return figures;
}

Grid refine_grid(std::vector<double> transitions, std::vector<double> loads, const EntryFigures& figures,
                 const std::function<bool(const Point&)>& model_entry) {
  std::map<std::pair<double, double>, std::vector<double>> cache;
  auto at = [&](double transition, double load) -> const std::vector<double>& {
    auto key = std::make_pair(transition, load);
    auto found = cache.find(key);
    if (found != cache.end()) return found->second;
    std::vector<double> entry = figures({transition, load});
    if (!cache.empty() && entry.size() != cache.begin()->second.size())
      throw Error("grid entries differ in their count of figures");
    return cache[key] = entry;
  };
  auto modelled = [&](double transition, double load) {
    return !model_entry || model_entry({transition, load});
  };

  // worst figure of a bilinear blend of entries against the exact one
  auto miss = [&](const std::vector<std::pair<double, const std::vector<double>*>>& blend,
                  const std::vector<double>& exact) {
    double worst = 0;
    for (size_t k = 0; k < exact.size(); ++k) {
      double line = 0;
      for (const auto& [weight, entry] : blend) line += weight * (*entry)[k];
      double ratio = std::fabs(line - exact[k]) / bound.of(exact[k]);
      if (!(ratio <= worst)) worst = ratio;
      if (std::isnan(worst)) break;
    }
    return worst;
  };

  Grid grid;
  for (int round = 0;; ++round) {
    std::set<size_t> split_transition, split_load;
    grid.worst.clear();
    grid.share_used = 0;
    auto holds = [&](double ratio, EntrySource source) {
      // a figure that is not a number fails the grid rather than drop out of the worst
      if (std::isnan(ratio)) ratio = INFINITY;
      double& worst = grid.worst[source];
      worst = std::max(worst, ratio);
      grid.share_used = std::max(grid.share_used, ratio / interpolation_share(source));
      return ratio <= interpolation_share(source);
    };

    // check the middle of every interval on the grid lines, and every cell's centre
    for (size_t i = 0; i + 1 < transitions.size(); ++i) {
      double t0 = transitions[i], t1 = transitions[i + 1], tm = std::sqrt(t0 * t1), u = (tm - t0) / (t1 - t0);
      for (size_t j = 0; j < loads.size(); ++j) {
        double ratio = miss({{1 - u, &at(t0, loads[j])}, {u, &at(t1, loads[j])}}, at(tm, loads[j]));
        if (!holds(ratio, entry_source({modelled(t0, loads[j]), modelled(t1, loads[j])}))) split_transition.insert(i);
      }
    }
    for (size_t j = 0; j + 1 < loads.size(); ++j) {
      double l0 = loads[j], l1 = loads[j + 1], lm = std::sqrt(l0 * l1), v = (lm - l0) / (l1 - l0);
      for (size_t i = 0; i < transitions.size(); ++i) {
        double ratio = miss({{1 - v, &at(transitions[i], l0)}, {v, &at(transitions[i], l1)}}, at(transitions[i], lm));
        if (!holds(ratio, entry_source({modelled(transitions[i], l0), modelled(transitions[i], l1)})))
          split_load.insert(j);
      }
    }
    for (size_t i = 0; i + 1 < transitions.size(); ++i)
      for (size_t j = 0; j + 1 < loads.size(); ++j) {
        double t0 = transitions[i], t1 = transitions[i + 1], l0 = loads[j], l1 = loads[j + 1];
        double tm = std::sqrt(t0 * t1), lm = std::sqrt(l0 * l1);
        double u = (tm - t0) / (t1 - t0), v = (lm - l0) / (l1 - l0);
        double ratio = miss({{(1 - u) * (1 - v), &at(t0, l0)},
                             {u * (1 - v), &at(t1, l0)},
                             {(1 - u) * v, &at(t0, l1)},
                             {u * v, &at(t1, l1)}},
                            at(tm, lm));
        auto source = entry_source({modelled(t0, l0), modelled(t1, l0), modelled(t0, l1), modelled(t1, l1)});
        if (!holds(ratio, source)) {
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

std::string describe_interpolation(const Grid& grid) {
  std::string text;
  for (const auto& [source, worst] : grid.worst)
    text += (text.empty() ? "" : ", ") + source_name(source) + " " + format_number(worst, 3) + " / " +
            format_number(interpolation_share(source), 2);
  return text;
}

void build_tables(const Corner& corner, CellRun& run) {
  // Run no grid for a cell that will be left out whole, because no table of
  // it would be written.
  auto missed = unpassed_arcs(run.arcs, arc_names(run.cell, run.stages));
  if (!missed.empty()) {
    std::cerr << "tables: " << short_cell(run.name) << " is left out whole (" << missed.front()
              << (missed.size() > 1 ? " and more" : "") << " missed), so no grid is run\n";
    return;
  }

  std::vector<ArcRequest> requests;
  std::vector<std::tuple<size_t, size_t, size_t>> slots;  // arc, i, j
  for (size_t a = 0; a < run.arcs.size(); ++a) {
    ArcModel& arc = run.arcs[a];
    if (!arc.passed) continue;
    size_t delay_index = threshold_index(corner.thresholds, arc.delay_threshold);
    std::vector<double> transitions{least_transition};
    for (double value : run.index.transition)
      if (value > least_transition * (1 + 1e-9)) transitions.push_back(value);

    // refine on every figure of the model, which also stands in for the direct runs outside the region
    Grid grid = refine_grid(
        transitions, run.index.load,
        [&](const Point& point) { return entry_figures(arc.model->tcp(point), delay_index, arc.model->slew(point)); },
        [&](const Point& point) { return arc.region.contains(point); });
    transitions = grid.transitions;
    std::vector<double> loads = grid.loads;
    run.grids[arc.name] = grid;
    if (grid.share_used > 1) {
      run.miss(arc.name, "table interpolation over its share after " + std::to_string(grid.rounds) + " rounds (" +
                             describe_interpolation(grid) + ")");
      arc.passed = false;
      continue;
    }

    // take entries inside the region from the model, the others from direct runs
    ArcTables& table = run.tables[arc.name];
    table.delay = {transitions, loads,
                   std::vector<std::vector<double>>(transitions.size(), std::vector<double>(loads.size()))};
    table.slew = table.delay;
    table.ecsm.thresholds = corner.thresholds;
    table.ecsm.times.assign(transitions.size(), std::vector<std::vector<double>>(loads.size()));
    ArcRequest direct{arc.drive, corner.thresholds, {}, "grid"};
    for (size_t i = 0; i < transitions.size(); ++i)
      for (size_t j = 0; j < loads.size(); ++j) {
        Point point{transitions[i], loads[j]};
        if (arc.region.contains(point)) {
          auto tcp = arc.model->tcp(point);
          table.delay.values[i][j] = tcp[delay_index];
          table.slew.values[i][j] = arc.model->slew(point);
          table.ecsm.times[i][j] = tcp;
          table.model_entries++;
        } else if (auto planned = planned_run(arc, point)) {
          fill_direct(table, i, j, delay_index, arc.conditions, planned->tcp);
          table.planned_entries++;
        } else {
          direct.points.push_back(point);
          slots.push_back({a, i, j});
          table.grid_runs++;
        }
      }
    if (!direct.points.empty()) requests.push_back(direct);
  }
  if (requests.empty()) return;

  std::cerr << "tables: " << short_cell(run.name) << " direct runs outside the regions\n";
  auto direct = measure_arcs(corner.setup, requests, short_cell(run.name) + "_grid");
  std::vector<Measurement> flat;
  for (const auto& rows : direct) flat.insert(flat.end(), rows.begin(), rows.end());

  // fill the direct entries; an arc with a failed run is left out
  std::set<size_t> broken;
  for (size_t k = 0; k < flat.size(); ++k) {
    auto [a, i, j] = slots[k];
    ArcModel& arc = run.arcs[a];
    run.count(flat[k]);
    if (!flat[k].ok) {
      if (!broken.count(a))
        run.miss(arc.name, "direct grid run failed at TR " + format_number(flat[k].point.transition * 1e12) +
                               " ps, Cl " + format_number(flat[k].point.load * 1e15) + " fF: " + flat[k].reason);
      broken.insert(a);
      continue;
    }
    fill_direct(run.tables[arc.name], i, j, threshold_index(corner.thresholds, arc.delay_threshold), arc.conditions,
                flat[k].tcp);
  }
  for (size_t a : broken) run.arcs[a].passed = false;
}

}  // namespace zulu
