// Held-out check
#include <algorithm>
#include <iostream>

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
    std::vector<std::vector<double>> figures;
    std::vector<Point> points;
    size_t failed = 0;
    for (const auto& row : measured[h]) {
      run.count(row);
      if (!row.ok) {
        failed++;
        continue;
      }
      std::vector<double> ratios;
      point_ratio(arc.model, arc.conditions, row, &ratios);
      for (size_t k = 0; k < ratios.size(); ++k) by_figure[labels[k]].push_back(ratios[k]);
      figures.push_back(ratios);
      points.push_back(row.point);
    }
    arc.verdict = judge_heldout(arc.conditions, arc.delay_threshold, figures, failed, arc.region.coverage());
    arc.passed = arc.verdict.passed;
    if (!points.empty()) {
      const Point& at = points[arc.verdict.where];
      arc.heldout_where = "TR " + format_number(at.transition * 1e12) + " ps, Cl " + format_number(at.load * 1e15) + " fF";
    }
    std::cerr << "held-out: " << arc.name << " worst ratio " << format_number(arc.verdict.worst, 3) << " at "
              << arc.heldout_where << ", delay and slew " << format_number(arc.verdict.table_worst, 3)
              << (arc.passed ? " pass" : " MISS: " + arc.verdict.reason) << "\n";
    if (!arc.passed) run.miss(arc.name, "held-out " + arc.verdict.reason + " (worst at " + arc.heldout_where + ")");
  }
}

}  // namespace zulu
