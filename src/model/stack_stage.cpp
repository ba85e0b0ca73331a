// Ramp response of an output node above a two-device stack
#include "model/stack_stage.h"

#include <algorithm>
#include <cmath>
#include <tuple>
#include <utility>

namespace zulu {

namespace {

struct Flows {
  double output = 0;   // net current into Y, A
  double stack = 0;    // net current into X, A
  double dyy = 0, dyx = 0, dxy = 0, dxx = 0;
};

struct Nodes {
  const StackStage& stage;
  StackCase which;
  bool input_rises;
  double vdd;
  double ramp_time;
  double load;

  // Node charges and their slopes in the node voltage. Y also holds the
  // drain share of the lone device's channel, which follows the input alone.
  double output_charge(double y, double vin) const {
    return (load + stage.output_cap) * y + stage.miller_cap * (y - vin) +
           stage.channel_cap * stage.single.overdrive(vdd - vin);
  }
  double output_cap() const { return load + stage.output_cap + stage.miller_cap; }
  double stack_charge(double x, double vin) const { return stage.stack_cap * x + stage.stack_coupling * (x - vin); }
  double stack_cap() const { return stage.stack_cap + stage.stack_coupling; }

  // dY/dt from the net current into Y and the input's slope
  double output_slope(double vin, double slope, double current) const {
    double channel = stage.channel_cap * stage.single.overdrive_slope(vdd - vin) * slope;
    return (current + stage.miller_cap * slope + channel) / output_cap();
  }

  double input(double time) const {
    double fraction = time >= ramp_time ? 1 : time / ramp_time;
    return input_rises ? vdd * fraction : vdd * (1 - fraction);
  }
  double input_slope(double time) const {
    if (time >= ramp_time) return 0;
    return (input_rises ? 1 : -1) * vdd / ramp_time;
  }

  Flows at(double vin, double y, double x) const {
    double upper_gate = which == StackCase::upper ? vin : vdd;
    double lower_gate = which == StackCase::lower ? vin : vdd;
    DeviceLaw::Current single = stage.single.conduct(vdd - vin, vdd - y);
    double d_upper_stack = 0, d_upper_output = 0;
    DeviceLaw::Current upper = upper_current(stage, upper_gate, y, x, &d_upper_stack, &d_upper_output);
    DeviceLaw::Current lower = stage.series.conduct(lower_gate, x);

    Flows flows;
    flows.output = single.value - upper.value;
    flows.stack = upper.value - lower.value - stack_leak * x;
    flows.dyy = -single.d_vds - d_upper_output;
    flows.dyx = -d_upper_stack;
    flows.dxy = d_upper_output;
    flows.dxx = d_upper_stack - lower.d_vds - stack_leak;
    return flows;
  }
};

// Solve Q(z) - charge - weight F(z) = 0 for both nodes by damped Newton. The
// charge form keeps a node without capacitance algebraic.
bool solve_step(const Nodes& nodes, double vin, double charge_y, double charge_x, double weight, double& y,
                double& x, Flows& flows) {
  double cy = nodes.output_cap();
  double cx = nodes.stack_cap();
  auto residual = [&](double at_y, double at_x, Flows& at) {
    at = nodes.at(vin, at_y, at_x);
    return std::make_pair(nodes.output_charge(at_y, vin) - charge_y - weight * at.output,
                          nodes.stack_charge(at_x, vin) - charge_x - weight * at.stack);
  };
  auto [gy, gx] = residual(y, x, flows);
  for (int iteration = 0; iteration < 100; ++iteration) {
    double a = cy - weight * flows.dyy;
    double b = -weight * flows.dyx;
    double c = -weight * flows.dxy;
    double d = cx - weight * flows.dxx;
    double determinant = a * d - b * c;
    if (!(std::fabs(determinant) > 0) || !std::isfinite(determinant)) return false;

    // Limit each step as SPICE limits junction voltages, and halve it while
    // it does not reduce the residual, because the subthreshold currents are
    // exponential and a full step can overshoot the root.
    double step_y = std::clamp((d * gy - b * gx) / determinant, -0.1 * nodes.vdd, 0.1 * nodes.vdd);
    double step_x = std::clamp((a * gx - c * gy) / determinant, -0.1 * nodes.vdd, 0.1 * nodes.vdd);
    double size = std::fabs(gy / a) + std::fabs(gx / d);
    Flows trial;
    double next_y = y - step_y, next_x = x - step_x;
    auto [next_gy, next_gx] = residual(next_y, next_x, trial);
    for (int halving = 0; halving < 20 && !(std::fabs(next_gy / a) + std::fabs(next_gx / d) < size); ++halving) {
      step_y *= 0.5;
      step_x *= 0.5;
      next_y = y - step_y;
      next_x = x - step_x;
      std::tie(next_gy, next_gx) = residual(next_y, next_x, trial);
    }
    y = next_y;
    x = next_x;
    gy = next_gy;
    gx = next_gx;
    flows = trial;
    if (std::fabs(step_y) < 1e-10 * nodes.vdd && std::fabs(step_x) < 1e-10 * nodes.vdd) return true;
  }
  return false;
}

// V(X) before the edge, where the upper and lower currents balance
double stack_start(const Nodes& nodes, double vin, double y) {
  auto balance = [&](double x) {
    Flows flows = nodes.at(vin, y, x);
    return flows.stack;
  };
  double low = 0;
  double high = nodes.vdd;
  if (balance(low) <= 0) return low;
  if (balance(high) >= 0) return high;
  for (int iteration = 0; iteration < 60; ++iteration) {
    double middle = 0.5 * (low + high);
    if (balance(middle) > 0)
      low = middle;
    else
      high = middle;
  }
  return 0.5 * (low + high);
}

}  // namespace

DeviceLaw::Current upper_current(const StackStage& stage, double gate, double output, double stack,
                                 double* d_stack, double* d_output) {
  // raise the threshold with the source to body voltage, limited where the
  // junction would conduct; the source is the lower of X and Y
  bool stack_is_source = stack <= output;
  double low = std::min(stack, output);
  double source = std::max(low, -0.5 * surface_potential);
  double root = std::sqrt(surface_potential + source);
  double shift = stage.body * (root - std::sqrt(surface_potential));
  double d_shift = low > -0.5 * surface_potential ? stage.body / (2 * root) : 0;

  DeviceLaw::Current current = stage.series.conduct(gate - stack - shift, output - stack);
  if (d_stack) *d_stack = current.d_vgs * (-1 - (stack_is_source ? d_shift : 0)) - current.d_vds;
  if (d_output) *d_output = current.d_vds - (stack_is_source ? 0 : current.d_vgs * d_shift);
  return current;
}

StackResponse simulate_stack(const StackStage& stage, StackCase which, bool input_rises, double vdd,
                             double ramp_time, double load, const std::vector<double>& levels,
                             const RampSettings& settings) {
  Nodes nodes{stage, which, input_rises, vdd, ramp_time, load};
  StackResponse response;
  response.crossings.assign(levels.size(), std::nullopt);

  // start from the DC state of the input's first level
  const double direction = input_rises ? -1 : 1;
  const double rail = input_rises ? vdd : 0;
  double y = rail;
  double x = stack_start(nodes, nodes.input(0), y);
  response.stack_start = x;

  // Integrate with TR-BDF2 on both nodes, in equal steps across the ramp and
  // then in steps that grow by a fixed factor. The step sequence depends on
  // the ramp alone, so the crossings move smoothly with every parameter.
  const double gamma = 2 - std::sqrt(2.0);
  const double bdf_current = 1 / (gamma * (2 - gamma));
  const double bdf_previous = (1 - gamma) * (1 - gamma) / (gamma * (2 - gamma));
  const double bdf_weight = (1 - gamma) / (2 - gamma);
  const int ramp_steps = settings.ramp_steps;
  const double ramp_step = ramp_time / ramp_steps;

  double time = 0;
  Flows flows = nodes.at(nodes.input(0), y, x);
  bool past_rail = false;
  auto finished = [&] {
    for (const auto& found : response.crossings)
      if (!found) return false;
    return !past_rail || response.overshoot.has_value();
  };
  for (int index = 0; index < ramp_steps + settings.tail_steps; ++index) {
    if (index >= ramp_steps && finished()) break;
    double step = index < ramp_steps ? ramp_step : ramp_step * std::pow(settings.tail_growth, index - ramp_steps + 1);
    double middle_time = time + gamma * step;
    double next_time = index + 1 == ramp_steps ? ramp_time : time + step;
    double vin = nodes.input(time), middle_vin = nodes.input(middle_time), next_vin = nodes.input(next_time);

    // trapezoidal stage
    double half = 0.5 * gamma * step;
    double slope_y = nodes.output_slope(vin, nodes.input_slope(time), flows.output);
    double middle_y = y + gamma * step * slope_y, middle_x = x;
    Flows middle_flows;
    if (!solve_step(nodes, middle_vin, nodes.output_charge(y, vin) + half * flows.output,
                    nodes.stack_charge(x, vin) + half * flows.stack, half, middle_y, middle_x, middle_flows))
      return response;

    // BDF2 stage
    double next_y = 2 * middle_y - y, next_x = 2 * middle_x - x;
    Flows next_flows;
    if (!solve_step(nodes, next_vin,
                    bdf_current * nodes.output_charge(middle_y, middle_vin) - bdf_previous * nodes.output_charge(y, vin),
                    bdf_current * nodes.stack_charge(middle_x, middle_vin) - bdf_previous * nodes.stack_charge(x, vin),
                    bdf_weight * step, next_y, next_x, next_flows))
      return response;

    // Record crossings inside this step. No step straddles the ramp's end,
    // so the input's slope inside the step holds at its end as well.
    double next_slope_y = nodes.output_slope(next_vin, nodes.input_slope(time), next_flows.output);
    for (size_t level = 0; level < levels.size(); ++level) {
      if (!response.crossings[level] && direction * (y - levels[level]) < 0 &&
          direction * (next_y - levels[level]) >= 0)
        response.crossings[level] = hermite_crossing(time, step, y, next_y, slope_y, next_slope_y, levels[level], direction);
    }
    if (direction * (next_y - rail) < 0) past_rail = true;
    response.overshoot_peak = std::max(response.overshoot_peak, -direction * (next_y - rail));
    if (past_rail && !response.overshoot && direction * (y - rail) < 0 && direction * (next_y - rail) >= 0)
      response.overshoot = hermite_crossing(time, step, y, next_y, slope_y, next_slope_y, rail, direction);
    response.stack_peak = std::max(response.stack_peak, std::fabs(next_x - response.stack_start));

    time = next_time;
    y = next_y;
    x = next_x;
    flows = next_flows;
  }
  return response;
}

}  // namespace zulu
