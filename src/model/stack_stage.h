// Ramp response of an output node above a two-device stack
#pragma once

#include <optional>
#include <vector>

#include "model/device.h"
#include "model/stage.h"

namespace zulu {

// Which device of the series pair the input drives: the one next to the
// output (case 1) or the one next to the rail (case 2)
enum class StackCase { upper, lower };

inline const char* stack_case_name(StackCase which) { return which == StackCase::upper ? "upper" : "lower"; }

// Output Y over the series pair, with the stack node X between the two
// devices, in the frame where the stack pulls Y towards 0. The lone device
// of the other network ties Y to vdd and is gated by the input too.
struct StackStage {
  DeviceLaw single;             // own frame, mirrored about vdd / 2
  DeviceLaw series;             // each device of the pair
  double body = 0;              // gamma of the upper device, V^0.5
  double output_cap = 0;        // CO, F
  double miller_cap = 0;        // CM, input to Y, F
  double stack_cap = 0;         // CX, X to nodes that hold still, F
  double stack_coupling = 0;    // input to X, F
  double channel_cap = 0;       // drain share of the lone device's channel, F per V of its overdrive
};

// Leak from X to ground, as SPICE puts gmin across every junction, so that X
// stays defined when both devices are off and CX is zero
constexpr double stack_leak = 1e-12;  // S

// Surface potential in the body term VT + gamma (sqrt(phi + Vsb) - sqrt(phi))
constexpr double surface_potential = 0.8;

struct StackResponse {
  std::vector<std::optional<double>> crossings;  // first crossing of each level on the output's edge
  std::optional<double> overshoot;               // output back through its start rail
  double overshoot_peak = 0;                     // V past the start rail
  double stack_start = 0;                        // V(X) before the edge
  double stack_peak = 0;                         // largest |V(X) - start| over the edge
};

// Integrate both node charges
//   d/dt [(Cl + CO) Y + CM (Y - Vin)] = Isingle - Iupper
//   d/dt [CX X + CXg (X - Vin)]       = Iupper - Ilower
// for an input ramp lasting ramp_time that rises from 0 when input_rises,
// else falls from vdd. Times are seconds from the start of the ramp.
StackResponse simulate_stack(const StackStage& stage, StackCase which, bool input_rises, double vdd,
                             double ramp_time, double load, const std::vector<double>& levels,
                             const RampSettings& settings = {});

// Current from Y to X through the upper device, with its threshold raised
// by the voltage of its source (the lower of X and Y)
DeviceLaw::Current upper_current(const StackStage& stage, double gate, double output, double stack,
                                 double* d_stack = nullptr, double* d_output = nullptr);

}  // namespace zulu
