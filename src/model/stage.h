// Ramp response of one output node
#pragma once

#include <optional>
#include <vector>

#include "model/device.h"

namespace zulu {

// One output node driven by a linear input ramp, in the frame where the
// input rises from 0 to vdd and the output falls from vdd. A rising output
// is handled by mirroring every voltage about vdd / 2.
struct RampStage {
  DeviceLaw pull;           // device that takes the output down
  DeviceLaw oppose;         // device that holds the output at vdd
  double output_cap = 0;    // CO, F
  double miller_cap = 0;    // CM, F
};

struct RampSettings {
  int ramp_steps = 200;     // implicit steps across the input ramp
  int panels = 4;           // Gauss-Legendre panels per interval after the ramp
  int tail_steps = 2000;    // most time steps after the ramp, where a stage needs them
  double tail_growth = 1.03;  // step growth after the ramp
};

// Times are seconds from the start of the input ramp
struct RampResponse {
  std::vector<std::optional<double>> crossings;  // first falling crossing of each level
  std::optional<double> overshoot;               // output falls back through vdd
  double overshoot_peak = 0;                     // V above vdd
};

// Time at which the cubic Hermite segment from (time, y0, f0) to
// (time + step, y1, f1) passes level going the way of direction (+1 up, -1 down)
double hermite_crossing(double time, double step, double y0, double y1, double f0, double f1, double level,
                        double direction);

// Integrate the node equation
//   (Cl + CO + CM) dV/dt = CM dVin/dt - Ipull(Vin, V) + Ioppose(vdd - Vin, vdd - V)
// for an input ramp lasting ramp_time. Levels are volts below vdd.
RampResponse simulate_ramp(const RampStage& stage, double vdd, double ramp_time, double load,
                           const std::vector<double>& levels, const RampSettings& settings = {});

}  // namespace zulu
