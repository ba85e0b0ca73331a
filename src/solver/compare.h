// Solver against ngspice
#pragma once

#include <optional>
#include <string>
#include <vector>

#include "core/waveform.h"

namespace zulu::solver {

// Error ratio of one figure of a run, under the specification's bound
struct FigureRatio {
  std::string figure;  // "tcp 0.3", "slew", "overshoot time", "far tcp 0.5", "far slew"
  double ratio = 0;    // infinite when only one side has the figure
};

// Every TCP, the slew, the overshoot time and the far end's TCPs and slew of
// the solver's run against ngspice's run at the same point and load
std::vector<FigureRatio> compare_figures(const StageFigures& solver, const StageFigures& reference,
                                         const std::vector<double>& thresholds);

// The stack node's bump of both runs. Its time is compared under the time
// bound but not judged with the crossings, because a low, flat peak leaves it
// ill-conditioned.
struct BumpComparison {
  double reference = 0;  // ngspice's excursion, volts
  double error = 0;      // solver less ngspice, volts
  std::optional<double> time_ratio;  // infinite when only one side peaks past least_overshoot
};
std::optional<BumpComparison> compare_bump(const StageFigures& solver, const StageFigures& reference);

// Largest ratio of a list, the first one on a tie; an empty list is an error
FigureRatio worst_figure(const std::vector<FigureRatio>& ratios);

}  // namespace zulu::solver
