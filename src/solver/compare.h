// Solver against ngspice
#pragma once

#include <string>
#include <vector>

#include "solver/waveform.h"

namespace zulu::solver {

// Error ratio of one figure of a run, under the specification's bound
struct FigureRatio {
  std::string figure;  // "tcp 0.3", "slew", "overshoot time", "far tcp 0.5", "far slew", "bump time"
  double ratio = 0;    // infinite when only one side has the figure
};

// Every TCP, the slew, the overshoot time, the far end's TCPs and slew and
// the stack bump's time of the solver's run against ngspice's run at the same
// point and load
std::vector<FigureRatio> compare_figures(const StageFigures& solver, const StageFigures& reference,
                                         const std::vector<double>& thresholds);

// Largest ratio of a list, the first one on a tie; an empty list is an error
FigureRatio worst_figure(const std::vector<FigureRatio>& ratios);

}  // namespace zulu::solver
