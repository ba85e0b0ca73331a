// Ramp response of an output node above a two-device stack
#pragma once

#include <algorithm>
#include <cmath>
#include <optional>
#include <vector>

#include "model/device.h"
#include "model/dual.h"
#include "model/stage.h"

namespace zulu {

// Which device of the series pair the input drives: the one next to the
// output (case 1) or the one next to the rail (case 2)
enum class StackCase { upper, lower };

inline const char* stack_case_name(StackCase which) { return which == StackCase::upper ? "upper" : "lower"; }

// An inner node H off both paths, joined to Y through devices whose gate
// holds still. Its figures are measured, never fitted. With the gate high
// in the stage's frame the joining device conducts only while min(Y, H) is
// below vdd - VT, and with it low only while max(Y, H) is above VT. A p-type
// stage therefore carries an nMOS joint with its gate low.
struct HangingLoad {
  double cap = 0;          // CH, F
  DeviceLaw joint;         // every joining finger in parallel, own frame
  bool gate_high = true;   // gate at the frame's vdd, else at its 0
};

// One hanging node as the netlist step gives it, with its joining fingers
struct HangingPart {
  double cap = 0;  // F
  int fingers = 0;
};

// Lump hanging nodes joined through fingers on the same gate into one node,
// as parallel stack nodes are lumped
HangingLoad lump_hanging(const std::vector<HangingPart>& parts, const DeviceLaw& finger, bool gate_high);

// Output Y over the series pair, with the stack node X between the two
// devices, in the frame where the stack pulls Y towards 0. The lone device
// of the other network ties Y to vdd and is gated by the input too.
template <class T>
struct BasicStackStage {
  BasicDeviceLaw<T> single;     // own frame, mirrored about vdd / 2
  BasicDeviceLaw<T> series;     // each device of the pair
  T body = 0;                   // gamma of the upper device, V^0.5
  T output_cap = 0;             // CO, F
  T miller_cap = 0;             // CM, input to Y, F
  T stack_cap = 0;              // CX, X to nodes that hold still, F
  T stack_coupling = 0;         // input to X, F
  T channel_cap = 0;            // drain share of the lone device's channel, F per V of its overdrive
  std::optional<HangingLoad> hanging;
};

using StackStage = BasicStackStage<double>;

// The stack model's parameters, and a stage whose every value carries its
// gradient over them
constexpr int stack_parameter_count = 20;
using StackDual = Dual<stack_parameter_count>;
using SensitiveStackStage = BasicStackStage<StackDual>;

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
  double hanging_start = 0;                      // V(H) before the edge, where there is one
};

// Node voltages at the end of each step, in the stage's frame
struct StackSample {
  double time = 0;
  double input = 0;
  double output = 0;
  double stack = 0;
  double hanging = 0;
};

// Gradients of the crossings and the overshoot time over the parameters of
// a sensitive stage, zero where the response has no such time
struct StackGradient {
  std::vector<StackDual::Gradient> crossings;
  StackDual::Gradient overshoot = StackDual::Gradient::Zero();
};

// Integrate both node charges
//   d/dt [(Cl + CO) Y + CM (Y - Vin)] = Isingle - Iupper
//   d/dt [CX X + CXg (X - Vin)]       = Iupper - Ilower
// and, where the stage has a hanging node, Y's current into it and
//   d/dt [CH H]                        = Ijoint - Ileak
// for an input ramp lasting ramp_time that rises from 0 when input_rises,
// else falls from vdd. Times are seconds from the start of the ramp. Only
// the stack node's peak needs the whole ramp: without whole_ramp the run
// ends once every crossing and the overshoot are found. A trace, where
// given, receives the start and the end of every step.
StackResponse simulate_stack(const StackStage& stage, StackCase which, bool input_rises, double vdd,
                             double ramp_time, double load, const std::vector<double>& levels,
                             const RampSettings& settings = {}, bool whole_ramp = true,
                             std::vector<StackSample>* trace = nullptr);

// The same response, with the gradient of every time over the parameters
// that the sensitive stage carries, ending once every time is found. The
// sensitive stage must hold the plain stage's values.
StackResponse simulate_stack(const StackStage& stage, const SensitiveStackStage& sensitive, StackCase which,
                             bool input_rises, double vdd, double ramp_time, double load,
                             const std::vector<double>& levels, const RampSettings& settings,
                             StackGradient& gradient);

// Rise of the upper device's threshold with its source to body voltage. The
// source is the lower of X and Y, limited where the junction would conduct.
template <class T>
T upper_shift(const T& body, double output, double stack, double* d_shift = nullptr) {
  double low = std::min(stack, output);
  double root = std::sqrt(surface_potential + std::max(low, -0.5 * surface_potential));
  if (d_shift) *d_shift = low > -0.5 * surface_potential ? value_of(body) / (2 * root) : 0;
  return body * (root - std::sqrt(surface_potential));
}

// Current from Y into H through the joining device, with its slopes in
// both voltages, and H's leak to the joining device's own rail
struct HangingFlow {
  double joint = 0;  // A, Y to H
  double d_output = 0, d_hanging = 0;
  double leak = 0;   // A, into H, whose slope in H is -stack_leak
};
HangingFlow hanging_current(const HangingLoad& hanging, double vdd, double output, double level);

// Current from Y to X through the upper device, with its threshold raised
// by the voltage of its source (the lower of X and Y)
DeviceLaw::Current upper_current(const StackStage& stage, double gate, double output, double stack,
                                 double* d_stack = nullptr, double* d_output = nullptr);

}  // namespace zulu
