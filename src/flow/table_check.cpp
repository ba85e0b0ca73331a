// Written tables between their entries
#include <algorithm>
#include <cmath>

#include "core/interpolate.h"
#include "flow/flow.h"

namespace zulu {

namespace {

const Bound bound;

// Lower index of the interval that holds value, the first or last one outside the index
size_t interval_of(const std::vector<double>& index, double value) {
  if (index.size() < 2) throw Error("a table needs two values on each axis to be judged between entries");
  size_t upper = std::upper_bound(index.begin(), index.end(), value) - index.begin();
  return std::min(std::max<size_t>(upper, 1), index.size() - 1) - 1;
}

bool same_shape(const Table& first, const Table& second) {
  return first.transition == second.transition && first.load == second.load;
}

}  // namespace

WrittenTables read_arc_table(const liberty::Group& library, const std::string& cell, const std::string& output,
                        const ArcStage& stage, bool with_states) {
  std::string label = cell + " " + stage.pin + " to " + output;
  const liberty::Group* group = library.child("cell", cell);
  if (!group) throw Error(cell + " is not in " + library.source);
  const liberty::Group* pin = group->child("pin", output);
  if (!pin) throw Error(cell + " has no pin " + output + " in " + library.source);

  // the timing group of the pin, and of the side state when the pin has several
  std::string when = with_states ? when_condition(stage.side_states) : "";
  const liberty::Group* timing = nullptr;
  for (const liberty::Group* candidate : pin->children("timing")) {
    const liberty::Attribute* related = candidate->attribute("related_pin");
    const liberty::Attribute* condition = candidate->attribute("when");
    if (!related || related->values.empty() || related->values.front() != stage.pin) continue;
    if ((condition ? condition->values.front() : std::string()) != when) continue;
    if (timing) throw Error(label + (when.empty() ? "" : " when " + when) + " has two timing groups");
    timing = candidate;
  }
  if (!timing) throw Error(label + (when.empty() ? "" : " when " + when) + " has no timing group in " + library.source);

  // the delay and transition tables of the output edge
  bool rise = stage.output_edge == Edge::rise;
  auto only = [&](const std::string& type) -> const liberty::Group& {
    auto found = timing->children(type);
    if (found.empty()) throw Error(label + " has no " + type + " table");
    if (found.size() > 1) throw Error(label + " has " + std::to_string(found.size()) + " " + type + " tables");
    return *found.front();
  };
  const liberty::Group& delay = only(rise ? "cell_rise" : "cell_fall");
  const liberty::Group& transition = only(rise ? "rise_transition" : "fall_transition");
  WrittenTables result{read_timing_table(library, delay), read_timing_table(library, transition),
                       read_ecsm_set(library, transition)};
  if (!same_shape(result.delay, result.slew)) throw Error(label + ": delay and transition tables differ in index");
  return result;
}

std::vector<TableCell> table_cells(const Table& table, const std::function<bool(const Point&)>& model_entry) {
  if (table.transition.size() < 2 || table.load.size() < 2)
    throw Error("a table needs two values on each axis to be judged between entries");
  std::vector<TableCell> cells;
  for (size_t i = 0; i + 1 < table.transition.size(); ++i)
    for (size_t j = 0; j + 1 < table.load.size(); ++j) {
      double t0 = table.transition[i], t1 = table.transition[i + 1], l0 = table.load[j], l1 = table.load[j + 1];
      cells.push_back({{std::sqrt(t0 * t1), std::sqrt(l0 * l1)},
                       entry_source({model_entry({t0, l0}), model_entry({t1, l0}), model_entry({t0, l1}),
                                     model_entry({t1, l1})})});
    }
  return cells;
}

EntrySource source_at(const Table& table, const Point& point, const std::function<bool(const Point&)>& model_entry) {
  size_t i = interval_of(table.transition, point.transition), j = interval_of(table.load, point.load);
  double t0 = table.transition[i], t1 = table.transition[i + 1], l0 = table.load[j], l1 = table.load[j + 1];
  return entry_source({model_entry({t0, l0}), model_entry({t1, l0}), model_entry({t0, l1}), model_entry({t1, l1})});
}

std::vector<double> table_figures(const WrittenTables& tables, const Point& point) {
  if (!same_shape(tables.delay, tables.slew)) throw Error("delay and transition tables differ in index");
  auto at = [&](const Table& table) {
    if (!same_shape(table, tables.delay)) throw Error("an ECSM table differs in index from its transition table");
    return bilinear(table.transition, table.load, table.values, point.transition, point.load);
  };
  std::vector<double> figures{at(tables.delay), at(tables.slew)};
  for (const Table& times : tables.crossings.times) figures.push_back(at(times));
  return figures;
}

namespace {

// Signed misses of the tables' interpolation at a point, in bounds of the reference figures
std::vector<double> signed_miss(const WrittenTables& tables, const Point& point, const std::vector<double>& reference) {
  std::vector<double> table = table_figures(tables, point);
  if (reference.size() != table.size())
    throw Error("table check: " + std::to_string(reference.size()) + " figures to judge, the table holds " +
                std::to_string(table.size()));
  std::vector<double> misses;
  for (size_t k = 0; k < table.size(); ++k) {
    if (!std::isfinite(reference[k])) throw Error("table check: a figure to judge is not a number");
    misses.push_back((table[k] - reference[k]) / bound.of(reference[k]));
  }
  return misses;
}

// Figures at the four corners of the index cell that holds a point
WrittenTables corner_tables(const WrittenTables& index, const Point& point, const EntryFigures& figures) {
  const Table& grid = index.delay;
  size_t i = interval_of(grid.transition, point.transition), j = interval_of(grid.load, point.load);
  Table corner{{grid.transition[i], grid.transition[i + 1]}, {grid.load[j], grid.load[j + 1]}, {{0, 0}, {0, 0}}};
  WrittenTables corners{corner, corner, {index.crossings.thresholds, {}}};
  for (size_t a = 0; a < 2; ++a)
    for (size_t b = 0; b < 2; ++b) {
      std::vector<double> entry = figures({corner.transition[a], corner.load[b]});
      if (entry.size() != index.crossings.thresholds.size() + 2)
        throw Error("table check: the model gives " + std::to_string(entry.size()) + " figures, the table holds " +
                    std::to_string(index.crossings.thresholds.size() + 2));
      corners.crossings.times.resize(entry.size() - 2, corner);
      corners.delay.values[a][b] = entry[0];
      corners.slew.values[a][b] = entry[1];
      for (size_t k = 2; k < entry.size(); ++k) corners.crossings.times[k - 2].values[a][b] = entry[k];
    }
  return corners;
}

// Magnitudes, with the worst TCP of the set and its threshold
TableRatio magnitude(const std::vector<double>& misses, const std::vector<double>& thresholds) {
  if (misses.size() != thresholds.size() + 2) throw Error("table check: figures and thresholds differ in count");
  TableRatio ratio{std::fabs(misses[0]), std::fabs(misses[1]), 0, 0};
  for (size_t k = 2; k < misses.size(); ++k)
    if (std::isnan(misses[k]) || std::fabs(misses[k]) > ratio.crossing) {
      ratio.crossing = std::fabs(misses[k]);
      ratio.threshold = thresholds[k - 2];
      if (std::isnan(misses[k])) break;
    }
  return ratio;
}

}  // namespace

double largest(const TableRatio& ratio) {
  if (std::isnan(ratio.delay) || std::isnan(ratio.slew) || std::isnan(ratio.crossing))
    throw Error("table check: a ratio is not a number");
  return std::max({ratio.delay, ratio.slew, ratio.crossing});
}

TableRatio table_ratio(const WrittenTables& tables, const Point& point, const std::vector<double>& measured) {
  return magnitude(signed_miss(tables, point, measured), tables.crossings.thresholds);
}

TableRatio interpolation_miss(const WrittenTables& index, const Point& point, const EntryFigures& figures) {
  return magnitude(signed_miss(corner_tables(index, point, figures), point, figures(point)),
                   index.crossings.thresholds);
}

TableRatio stand_in_difference(const WrittenTables& tables, const Point& point, const std::vector<double>& measured,
                               const EntryFigures& figures) {
  std::vector<double> table = signed_miss(tables, point, measured);
  std::vector<double> model = signed_miss(corner_tables(tables, point, figures), point, figures(point));
  for (size_t k = 0; k < table.size(); ++k) table[k] -= model[k];
  return magnitude(table, tables.crossings.thresholds);
}

TableVerdict judge_table(const std::vector<EntrySource>& sources, const std::vector<TableRatio>& ratios) {
  if (sources.size() != ratios.size()) throw Error("table check: sources and ratios differ in count");
  if (ratios.empty()) throw Error("table check: no point to judge");
  TableVerdict verdict;
  std::map<EntrySource, std::vector<double>> by_source;
  std::map<EntrySource, std::vector<size_t>> places;
  for (size_t k = 0; k < ratios.size(); ++k) {
    double worst = largest(ratios[k]);
    by_source[sources[k]].push_back(worst);
    places[sources[k]].push_back(k);
    if (worst > 1.0) verdict.over++;
  }
  for (const auto& [source, values] : by_source) {
    Worst picked = worst_of(values);
    verdict.worst[source] = {picked.value, places[source][picked.index]};
  }
  return verdict;
}

}  // namespace zulu
