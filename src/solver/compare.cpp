// Solver against ngspice
#include "solver/compare.h"

#include <cmath>
#include <limits>

#include "core/types.h"

namespace zulu::solver {

std::vector<FigureRatio> compare_figures(const StageFigures& solver, const StageFigures& reference,
                                         const std::vector<double>& thresholds) {
  const Bound bound;
  const double missing = std::numeric_limits<double>::infinity();
  std::vector<FigureRatio> ratios;

  // crossings at the output
  if (solver.tcp.size() != thresholds.size() || reference.tcp.size() != thresholds.size())
    throw Error("solver check: crossings and thresholds differ in count");
  for (size_t k = 0; k < thresholds.size(); ++k)
    ratios.push_back({"tcp " + general_number(thresholds[k], 3), bound.ratio(solver.tcp[k], reference.tcp[k])});
  ratios.push_back({"slew", bound.ratio(solver.slew, reference.slew)});

  // An overshoot on one side alone fails the point, as in the model checks.
  if (solver.overshoot_time && reference.overshoot_time)
    ratios.push_back({"overshoot time", bound.ratio(*solver.overshoot_time, *reference.overshoot_time)});
  else if (solver.overshoot_time || reference.overshoot_time)
    ratios.push_back({"overshoot time", missing});

  // far end of a pi load
  if (solver.far_tcp.empty() != reference.far_tcp.empty())
    throw Error("solver check: one run has a far end and the other has none");
  if (!reference.far_tcp.empty()) {
    if (solver.far_tcp.size() != thresholds.size() || reference.far_tcp.size() != thresholds.size())
      throw Error("solver check: far-end crossings and thresholds differ in count");
    for (size_t k = 0; k < thresholds.size(); ++k)
      ratios.push_back(
          {"far tcp " + general_number(thresholds[k], 3), bound.ratio(solver.far_tcp[k], reference.far_tcp[k])});
    if (!solver.far_slew || !reference.far_slew) throw Error("solver check: far-end slew missing");
    ratios.push_back({"far slew", bound.ratio(*solver.far_slew, *reference.far_slew)});
  }

  for (const auto& ratio : ratios)
    if (std::isnan(ratio.ratio)) throw Error("solver check: " + ratio.figure + " is not a number");
  return ratios;
}

std::optional<BumpComparison> compare_bump(const StageFigures& solver, const StageFigures& reference) {
  if (solver.bump.has_value() != reference.bump.has_value())
    throw Error("solver check: one run has a stack node and the other has none");
  if (!reference.bump) return std::nullopt;
  BumpComparison bump;
  bump.reference = *reference.bump;
  bump.error = *solver.bump - *reference.bump;
  const Bound bound;
  if (solver.bump_time && reference.bump_time)
    bump.time_ratio = bound.ratio(*solver.bump_time, *reference.bump_time);
  else if (solver.bump_time || reference.bump_time)
    bump.time_ratio = std::numeric_limits<double>::infinity();
  if (!std::isfinite(bump.error) || (bump.time_ratio && std::isnan(*bump.time_ratio)))
    throw Error("solver check: bump is not a number");
  return bump;
}

FigureRatio worst_figure(const std::vector<FigureRatio>& ratios) {
  if (ratios.empty()) throw Error("solver check: no figure to judge");
  FigureRatio worst = ratios.front();
  for (const auto& ratio : ratios)
    if (ratio.ratio > worst.ratio) worst = ratio;
  return worst;
}

}  // namespace zulu::solver
