// Validity region of each arc
#include <algorithm>
#include <cmath>
#include <iostream>
#include <limits>

#include "flow/flow.h"

namespace zulu {

namespace {

const Bound bound;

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

double point_ratio(const TcpModel& model, const StageConditions& conditions, const Measurement& measured,
                   std::vector<double>* per_figure) {
  if (!measured.ok) return std::nan("");
  auto ratios = figure_ratios(conditions, measured, model.tcp(measured.point), model.slew(measured.point),
                              model.overshoot_time(measured.point));
  if (per_figure) *per_figure = ratios;
  return *std::max_element(ratios.begin(), ratios.end());
}

void find_regions(CellRun& run) {
  for (auto& arc : run.arcs) {
    if (!arc.fitted) continue;
    std::vector<double> ratios;
    for (const auto& row : arc.region_runs) ratios.push_back(point_ratio(*arc.model, arc.conditions, row));
    arc.region = Region(arc.domain, ratios);
    std::cerr << "region: " << arc.name << " coverage " << arc.region.coverage() << "\n";
    if (arc.region.valid_cells() == 0)
      run.miss(arc.name, "empty validity region, fit residual " + format_number(arc.model->fit_residual(), 3));
  }
}

}  // namespace zulu
