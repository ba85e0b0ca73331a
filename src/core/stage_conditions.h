// Output thresholds and slew of a stage
#pragma once

#include <vector>

#include "core/types.h"

namespace zulu {

struct StageConditions {
  double vdd = 1.8;
  std::vector<double> thresholds;   // fractions of vdd, increasing
  double input_threshold = 0.5;     // fraction of vdd
  double ramp_factor = 1 / 0.6;     // full input swing lasts ramp_factor * transition
  double slew_lower = 0.2;
  double slew_upper = 0.8;
  double slew_derate = 1;
  Edge output_edge = Edge::fall;
};

// Liberty transition from the crossings: the time between the slew
// thresholds, positive on either edge, divided by the slew derate
double table_slew(const StageConditions& conditions, const std::vector<double>& tcp);

}  // namespace zulu
