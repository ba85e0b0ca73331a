// Output thresholds and slew of a stage
#include "core/stage_conditions.h"

#include <cmath>
#include <string>

namespace zulu {

double table_slew(const StageConditions& conditions, const std::vector<double>& tcp) {
  if (tcp.size() != conditions.thresholds.size()) throw Error("slew: crossings and thresholds differ in count");
  auto locate = [&](double fraction) {
    for (size_t index = 0; index < conditions.thresholds.size(); ++index)
      if (std::fabs(conditions.thresholds[index] - fraction) < 1e-9) return index;
    throw Error("slew threshold " + std::to_string(fraction) + " is not among the output thresholds");
  };
  if (!(conditions.slew_derate > 0)) throw Error("slew derate must be positive");
  double span = tcp[locate(conditions.slew_upper)] - tcp[locate(conditions.slew_lower)];
  if (conditions.output_edge == Edge::fall) span = -span;
  return span / conditions.slew_derate;
}

}  // namespace zulu
