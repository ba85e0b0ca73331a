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
  auto table = [&](const std::string& type) {
    auto found = timing->children(type);
    if (found.empty()) throw Error(label + " has no " + type + " table");
    if (found.size() > 1) throw Error(label + " has " + std::to_string(found.size()) + " " + type + " tables");
    return read_timing_table(library, *found.front());
  };
  WrittenTables result{table(rise ? "cell_rise" : "cell_fall"), table(rise ? "rise_transition" : "fall_transition")};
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

namespace {

// Signed misses of the tables' interpolation at a point, in bounds of the reference figures
TableRatio signed_miss(const WrittenTables& tables, const Point& point, double delay, double slew) {
  if (!same_shape(tables.delay, tables.slew)) throw Error("delay and transition tables differ in index");
  if (!std::isfinite(delay) || !std::isfinite(slew)) throw Error("a delay or slew to judge is not a number");
  auto at = [&](const Table& table) {
    return bilinear(table.transition, table.load, table.values, point.transition, point.load);
  };
  return {(at(tables.delay) - delay) / bound.of(delay), (at(tables.slew) - slew) / bound.of(slew)};
}

// Figures at the four corners of the index cell that holds a point
WrittenTables corner_tables(const Table& index, const Point& point,
                            const std::function<std::pair<double, double>(const Point&)>& figures) {
  size_t i = interval_of(index.transition, point.transition), j = interval_of(index.load, point.load);
  std::vector<double> transitions{index.transition[i], index.transition[i + 1]};
  std::vector<double> loads{index.load[j], index.load[j + 1]};
  WrittenTables corners{{transitions, loads, {{0, 0}, {0, 0}}}, {transitions, loads, {{0, 0}, {0, 0}}}};
  for (size_t a = 0; a < 2; ++a)
    for (size_t b = 0; b < 2; ++b) {
      auto [delay, slew] = figures({transitions[a], loads[b]});
      corners.delay.values[a][b] = delay;
      corners.slew.values[a][b] = slew;
    }
  return corners;
}

TableRatio magnitude(const TableRatio& ratio) { return {std::fabs(ratio.delay), std::fabs(ratio.slew)}; }

}  // namespace

TableRatio table_ratio(const WrittenTables& tables, const Point& point, double delay, double slew) {
  return magnitude(signed_miss(tables, point, delay, slew));
}

TableRatio interpolation_miss(const Table& index, const Point& point,
                              const std::function<std::pair<double, double>(const Point&)>& figures) {
  auto [delay, slew] = figures(point);
  return magnitude(signed_miss(corner_tables(index, point, figures), point, delay, slew));
}

TableRatio stand_in_difference(const WrittenTables& tables, const Point& point, double delay, double slew,
                               const std::function<std::pair<double, double>(const Point&)>& figures) {
  TableRatio table = signed_miss(tables, point, delay, slew);
  auto [model_delay, model_slew] = figures(point);
  TableRatio model = signed_miss(corner_tables(tables.delay, point, figures), point, model_delay, model_slew);
  return magnitude({table.delay - model.delay, table.slew - model.slew});
}

TableVerdict judge_table(const std::vector<EntrySource>& sources, const std::vector<TableRatio>& ratios) {
  if (sources.size() != ratios.size()) throw Error("table check: sources and ratios differ in count");
  if (ratios.empty()) throw Error("table check: no point to judge");
  TableVerdict verdict;
  std::map<EntrySource, std::vector<double>> by_source;
  std::map<EntrySource, std::vector<size_t>> places;
  for (size_t k = 0; k < ratios.size(); ++k) {
    double worst = std::max(ratios[k].delay, ratios[k].slew);
    if (std::isnan(ratios[k].delay) || std::isnan(ratios[k].slew)) throw Error("table check: a ratio is not a number");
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
