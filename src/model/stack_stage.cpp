// Ramp response of an output node above a two-device stack
#include "model/stack_stage.h"

#include <algorithm>
#include <cmath>
#include <tuple>
#include <utility>

#include "core/types.h"
#include "model/device_fit.h"

namespace zulu {

namespace {

struct Flows {
  double output = 0;   // net current into Y, A
  double stack = 0;    // net current into X, A
  double hanging = 0;  // net current into H, A
  double dyy = 0, dyx = 0, dxy = 0, dxx = 0;
  double dyh = 0, dhy = 0, dhh = 0;
};

template <class T>
struct Nodes {
  const BasicStackStage<T>& stage;
  StackCase which;
  bool input_rises;
  double vdd;
  double ramp_time;
  double load;

  // Node charges and their slopes in the node voltage. Y also holds the
  // drain share of the lone device's channel, which follows the input alone.
  T output_charge(const T& y, double vin) const {
    return (load + stage.output_cap) * y + stage.miller_cap * (y - vin) +
           stage.channel_cap * stage.single.overdrive(vdd - vin);
  }
  T output_cap() const { return load + stage.output_cap + stage.miller_cap; }
  T stack_charge(const T& x, double vin) const { return stage.stack_cap * x + stage.stack_coupling * (x - vin); }
  T stack_cap() const { return stage.stack_cap + stage.stack_coupling; }
  bool hung() const { return stage.hanging.has_value(); }
  double hanging_cap() const { return stage.hanging ? stage.hanging->cap : 0; }

  // dY/dt from the net current into Y and the input's slope
  T output_slope(double vin, double slope, const T& current) const {
    T channel = stage.channel_cap * stage.single.overdrive_slope(vdd - vin) * slope;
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

  // Net currents alone, as at() gives them, for the gradients
  std::pair<T, T> currents(double vin, double y, double x) const {
    T upper_gate = which == StackCase::upper ? vin : vdd;
    T lower_gate = which == StackCase::lower ? vin : vdd;
    T single = stage.single.conduct_value(vdd - vin, vdd - y);
    T upper = stage.series.conduct_value(upper_gate - x - upper_shift(stage.body, y, x), y - x);
    T lower = stage.series.conduct_value(lower_gate, x);
    return {single - upper, upper - lower - stack_leak * x};
  }

  Flows at(double vin, double y, double x, double h = 0) const {
    double upper_gate = which == StackCase::upper ? vin : vdd;
    double lower_gate = which == StackCase::lower ? vin : vdd;
    auto single = stage.single.conduct(vdd - vin, vdd - y);
    double d_upper_stack = 0, d_upper_output = 0;
    auto upper = upper_current(stage, upper_gate, y, x, &d_upper_stack, &d_upper_output);
    auto lower = stage.series.conduct(lower_gate, x);

    Flows flows;
    flows.output = single.value - upper.value;
    flows.stack = upper.value - lower.value - stack_leak * x;
    flows.dyy = -single.d_vds - d_upper_output;
    flows.dyx = -d_upper_stack;
    flows.dxy = d_upper_output;
    flows.dxx = d_upper_stack - lower.d_vds - stack_leak;
    if (stage.hanging) {
      HangingFlow joined = hanging_current(*stage.hanging, vdd, y, h);
      flows.output -= joined.joint;
      flows.hanging = joined.joint + joined.leak;
      flows.dyy -= joined.d_output;
      flows.dyh = -joined.d_hanging;
      flows.dhy = joined.d_output;
      flows.dhh = joined.d_hanging - stack_leak;
    }
    return flows;
  }
};

// H joins Y alone, so its row of the Jacobian folds into Y's. The folded
// pivot and Y's residual are left alone without a hanging node.
struct Fold {
  double e = 0, f = 0, g = 1;  // Y's slope in H, H's in Y, H's own

  // The step's Jacobian entries of H, for the charge balance Q - weight F
  static Fold of(const Flows& flows, double ch, double weight) {
    return {-weight * flows.dyh, -weight * flows.dhy, ch - weight * flows.dhh};
  }
};

// Solve Q(z) - charge - weight F(z) = 0 for every node by damped Newton. The
// charge form keeps a node without capacitance algebraic.
bool solve_step(const Nodes<double>& nodes, double vin, double charge_y, double charge_x, double charge_h,
                double weight, double& y, double& x, double& h, Flows& flows) {
  double cy = nodes.output_cap();
  double cx = nodes.stack_cap();
  double ch = nodes.hanging_cap();
  const bool hung = nodes.hung();
  auto residual = [&](double at_y, double at_x, double at_h, Flows& at) {
    at = nodes.at(vin, at_y, at_x, at_h);
    return std::make_tuple(nodes.output_charge(at_y, vin) - charge_y - weight * at.output,
                           nodes.stack_charge(at_x, vin) - charge_x - weight * at.stack,
                           hung ? ch * at_h - charge_h - weight * at.hanging : 0.0);
  };
  auto [gy, gx, gh] = residual(y, x, h, flows);
  for (int iteration = 0; iteration < 100; ++iteration) {
    double a = cy - weight * flows.dyy;
    double b = -weight * flows.dyx;
    double c = -weight * flows.dxy;
    double d = cx - weight * flows.dxx;
    double folded = a, folded_gy = gy;
    Fold fold;
    if (hung) {
      fold = Fold::of(flows, ch, weight);
      if (!(std::fabs(fold.g) > 0) || !std::isfinite(fold.g)) return false;
      folded = a - fold.e * fold.f / fold.g;
      folded_gy = gy - fold.e * gh / fold.g;
    }
    double determinant = folded * d - b * c;
    if (!(std::fabs(determinant) > 0) || !std::isfinite(determinant)) return false;

    // Limit each step as SPICE limits junction voltages, and halve it while
    // it does not reduce the residual, because the subthreshold currents are
    // exponential and a full step can overshoot the root.
    double step_y = std::clamp((d * folded_gy - b * gx) / determinant, -0.1 * nodes.vdd, 0.1 * nodes.vdd);
    double step_x = std::clamp((folded * gx - c * folded_gy) / determinant, -0.1 * nodes.vdd, 0.1 * nodes.vdd);
    double step_h = hung ? std::clamp((gh - fold.f * step_y) / fold.g, -0.1 * nodes.vdd, 0.1 * nodes.vdd) : 0.0;
    // Take a step below the tolerance and end the solve. The currents move
    // to the new point along their slopes, which is exact to the square of
    // the step, so the devices need not be evaluated again.
    if (std::fabs(step_y) < 1e-7 * nodes.vdd && std::fabs(step_x) < 1e-7 * nodes.vdd &&
        std::fabs(step_h) < 1e-7 * nodes.vdd) {
      y -= step_y;
      x -= step_x;
      flows.output -= flows.dyy * step_y + flows.dyx * step_x;
      flows.stack -= flows.dxy * step_y + flows.dxx * step_x;
      if (hung) {
        h -= step_h;
        flows.output -= flows.dyh * step_h;
        flows.hanging -= flows.dhy * step_y + flows.dhh * step_h;
      }
      return true;
    }

    auto measure = [&](double at_gy, double at_gx, double at_gh) {
      double size = std::fabs(at_gy / a) + std::fabs(at_gx / d);
      return hung ? size + std::fabs(at_gh / fold.g) : size;
    };
    double size = measure(gy, gx, gh);
    Flows trial;
    double next_y = y - step_y, next_x = x - step_x, next_h = h - step_h;
    auto [next_gy, next_gx, next_gh] = residual(next_y, next_x, next_h, trial);
    for (int halving = 0; halving < 20 && !(measure(next_gy, next_gx, next_gh) < size); ++halving) {
      step_y *= 0.5;
      step_x *= 0.5;
      step_h *= 0.5;
      next_y = y - step_y;
      next_x = x - step_x;
      next_h = h - step_h;
      std::tie(next_gy, next_gx, next_gh) = residual(next_y, next_x, next_h, trial);
    }
    y = next_y;
    x = next_x;
    h = next_h;
    gy = next_gy;
    gx = next_gx;
    gh = next_gh;
    flows = trial;
  }
  return false;
}

// The level between the rails where a node's net current, falling with the
// level, crosses zero, or the rail where it keeps one sign
template <class Balance>
double balance_level(const Balance& balance, double vdd, bool* inside) {
  double low = 0;
  double high = vdd;
  if (inside) *inside = false;
  if (balance(low) <= 0) return low;
  if (balance(high) >= 0) return high;
  for (int iteration = 0; iteration < 60; ++iteration) {
    double middle = 0.5 * (low + high);
    if (balance(middle) > 0)
      low = middle;
    else
      high = middle;
  }
  if (inside) *inside = true;
  return 0.5 * (low + high);
}

// V(X) before the edge, where the upper and lower currents balance
double stack_start(const Nodes<double>& nodes, double vin, double y, bool* inside = nullptr) {
  return balance_level([&](double x) { return nodes.at(vin, y, x).stack; }, nodes.vdd, inside);
}

// V(H) before the edge, where the joining device's current meets the leak
double hanging_start(const Nodes<double>& nodes, double vin, double y, double x) {
  return balance_level([&](double h) { return nodes.at(vin, y, x, h).hanging; }, nodes.vdd, nullptr);
}

using Gradient = StackDual::Gradient;

// Gradients of both nodes' voltages, net currents and charges over the
// parameters, carried from step to step beside the plain values
// H's figures are fixed, so its charge and current have no partial
// gradient of their own and H's gradient comes through Y's alone. Whether
// the stage has H is taken from the plain stage.
struct Sensitivity {
  const Nodes<StackDual>& nodes;
  bool hung = false;
  Gradient y = Gradient::Zero(), x = Gradient::Zero(), h = Gradient::Zero();
  Gradient flow_y = Gradient::Zero(), flow_x = Gradient::Zero(), flow_h = Gradient::Zero();
  Gradient charge_y = Gradient::Zero(), charge_x = Gradient::Zero(), charge_h = Gradient::Zero();

  // Take the state's gradients from the implicit equation
  //   Q(z) - charge - weight F(z) = 0
  // whose Jacobian in z the plain Newton solve ends on.
  void solve(double vin, double at_y, double at_x, const Flows& flows, double cy, double cx, double ch,
             const Gradient& target_y, const Gradient& target_x, const Gradient& target_h, double weight) {
    auto partial = nodes.currents(vin, at_y, at_x);
    Gradient own_y = nodes.output_charge(at_y, vin).gradient;
    Gradient own_x = nodes.stack_charge(at_x, vin).gradient;
    Gradient equation_y = own_y - target_y - weight * partial.first.gradient;
    Gradient equation_x = own_x - target_x - weight * partial.second.gradient;
    double a = cy - weight * flows.dyy, b = -weight * flows.dyx;
    double c = -weight * flows.dxy, d = cx - weight * flows.dxx;
    Fold fold;
    Gradient equation_h = -target_h;
    if (hung) {
      fold = Fold::of(flows, ch, weight);
      a -= fold.e * fold.f / fold.g;
      equation_y -= fold.e / fold.g * equation_h;
    }
    double determinant = a * d - b * c;
    y = -(d * equation_y - b * equation_x) / determinant;
    x = -(a * equation_x - c * equation_y) / determinant;
    if (hung) h = -(equation_h + fold.f * y) / fold.g;
    settle(partial, own_y, own_x, flows, cy, cx, ch);
  }

  // Total gradients of the currents and charges at the new state
  void settle(const std::pair<StackDual, StackDual>& partial, const Gradient& own_y, const Gradient& own_x,
              const Flows& flows, double cy, double cx, double ch) {
    flow_y = partial.first.gradient + flows.dyy * y + flows.dyx * x;
    flow_x = partial.second.gradient + flows.dxy * y + flows.dxx * x;
    charge_y = own_y + cy * y;
    charge_x = own_x + cx * x;
    if (hung) {
      flow_y += flows.dyh * h;
      flow_h = flows.dhy * y + flows.dhh * h;
      charge_h = ch * h;
    }
  }

  Gradient slope(double vin, double input_slope, double current) const {
    return nodes.output_slope(vin, input_slope, StackDual(current, flow_y)).gradient;
  }
};

// Gradient of a crossing found on the cubic Hermite segment of a step
Gradient crossing_gradient(double time, double step, double crossing, double y0, double y1, double f0, double f1,
                           const Gradient& gy0, const Gradient& gy1, const Gradient& gf0, const Gradient& gf1) {
  double s = (crossing - time) / step, s2 = s * s, s3 = s2 * s;
  double rate = ((6 * s2 - 6 * s) * y0 + (3 * s2 - 4 * s + 1) * step * f0 + (6 * s - 6 * s2) * y1 +
                 (3 * s2 - 2 * s) * step * f1) / step;
  Gradient moved = (2 * s3 - 3 * s2 + 1) * gy0 + (s3 - 2 * s2 + s) * step * gf0 + (-2 * s3 + 3 * s2) * gy1 +
                   (s3 - s2) * step * gf1;
  if (!(std::fabs(rate) > 0)) return Gradient::Zero();
  return -moved / rate;
}

StackResponse integrate(const StackStage& stage, const SensitiveStackStage* sensitive, StackCase which,
                        bool input_rises, double vdd, double ramp_time, double load,
                        const std::vector<double>& levels, const RampSettings& settings, bool whole_ramp,
                        StackGradient* gradient, std::vector<StackSample>* trace) {
  Nodes<double> nodes{stage, which, input_rises, vdd, ramp_time, load};
  StackResponse response;
  response.crossings.assign(levels.size(), std::nullopt);

  // start from the DC state of the input's first level
  const double direction = input_rises ? -1 : 1;
  const double rail = input_rises ? vdd : 0;
  double y = rail;
  bool balanced = false;
  double x = stack_start(nodes, nodes.input(0), y, &balanced);
  response.stack_start = x;
  double h = nodes.hung() ? hanging_start(nodes, nodes.input(0), y, x) : 0.0;
  response.hanging_start = h;
  Flows flows = nodes.at(nodes.input(0), y, x, h);
  const double cy = nodes.output_cap(), cx = nodes.stack_cap(), ch = nodes.hanging_cap();
  if (trace) trace->push_back({0, nodes.input(0), y, x, h});

  // seed the gradients of the start, where the stack current balances
  std::optional<Nodes<StackDual>> sensitive_nodes;
  std::optional<Sensitivity> sense;
  if (sensitive) {
    sensitive_nodes.emplace(Nodes<StackDual>{*sensitive, which, input_rises, vdd, ramp_time, load});
    sense.emplace(Sensitivity{*sensitive_nodes, nodes.hung()});
    gradient->crossings.assign(levels.size(), Gradient::Zero());
    gradient->overshoot = Gradient::Zero();
    auto partial = sensitive_nodes->currents(nodes.input(0), y, x);
    if (balanced && std::fabs(flows.dxx) > 0) sense->x = -partial.second.gradient / flows.dxx;
    sense->settle(partial, sensitive_nodes->output_charge(y, nodes.input(0)).gradient,
                  sensitive_nodes->stack_charge(x, nodes.input(0)).gradient, flows, cy, cx, ch);
  }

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
  bool past_rail = false;
  auto finished = [&] {
    for (const auto& found : response.crossings)
      if (!found) return false;
    return !past_rail || response.overshoot.has_value();
  };
  for (int index = 0; index < ramp_steps + settings.tail_steps; ++index) {
    if ((index >= ramp_steps || !whole_ramp) && finished()) break;
    double step = index < ramp_steps ? ramp_step : ramp_step * std::pow(settings.tail_growth, index - ramp_steps + 1);
    double middle_time = time + gamma * step;
    double next_time = index + 1 == ramp_steps ? ramp_time : time + step;
    double vin = nodes.input(time), middle_vin = nodes.input(middle_time), next_vin = nodes.input(next_time);

    // trapezoidal stage
    double half = 0.5 * gamma * step;
    double slope_y = nodes.output_slope(vin, nodes.input_slope(time), flows.output);
    double middle_y = y + gamma * step * slope_y, middle_x = x, middle_h = h;
    Flows middle_flows;
    if (!solve_step(nodes, middle_vin, nodes.output_charge(y, vin) + half * flows.output,
                    nodes.stack_charge(x, vin) + half * flows.stack, ch * h + half * flows.hanging, half, middle_y,
                    middle_x, middle_h, middle_flows))
      return response;
    std::optional<Sensitivity> before;
    Gradient slope_gradient;
    if (sense) {
      before.emplace(*sense);
      slope_gradient = sense->slope(vin, nodes.input_slope(time), flows.output);
      sense->solve(middle_vin, middle_y, middle_x, middle_flows, cy, cx, ch, before->charge_y + half * before->flow_y,
                   before->charge_x + half * before->flow_x, before->charge_h + half * before->flow_h, half);
    }

    // BDF2 stage
    double next_y = 2 * middle_y - y, next_x = 2 * middle_x - x, next_h = 2 * middle_h - h;
    Flows next_flows;
    if (!solve_step(nodes, next_vin,
                    bdf_current * nodes.output_charge(middle_y, middle_vin) - bdf_previous * nodes.output_charge(y, vin),
                    bdf_current * nodes.stack_charge(middle_x, middle_vin) - bdf_previous * nodes.stack_charge(x, vin),
                    bdf_current * ch * middle_h - bdf_previous * ch * h, bdf_weight * step, next_y, next_x, next_h,
                    next_flows))
      return response;
    if (sense)
      sense->solve(next_vin, next_y, next_x, next_flows, cy, cx, ch,
                   bdf_current * sense->charge_y - bdf_previous * before->charge_y,
                   bdf_current * sense->charge_x - bdf_previous * before->charge_x,
                   bdf_current * sense->charge_h - bdf_previous * before->charge_h, bdf_weight * step);

    // Record crossings inside this step. No step straddles the ramp's end,
    // so the input's slope inside the step holds at its end as well.
    double next_slope_y = nodes.output_slope(next_vin, nodes.input_slope(time), next_flows.output);
    auto gradient_at = [&](double crossing) {
      Gradient next_slope_gradient = sense->slope(next_vin, nodes.input_slope(time), next_flows.output);
      return crossing_gradient(time, step, crossing, y, next_y, slope_y, next_slope_y, before->y, sense->y,
                               slope_gradient, next_slope_gradient);
    };
    for (size_t level = 0; level < levels.size(); ++level) {
      if (!response.crossings[level] && direction * (y - levels[level]) < 0 &&
          direction * (next_y - levels[level]) >= 0) {
        response.crossings[level] = hermite_crossing(time, step, y, next_y, slope_y, next_slope_y, levels[level], direction);
        if (sense) gradient->crossings[level] = gradient_at(*response.crossings[level]);
      }
    }
    if (direction * (next_y - rail) < 0) past_rail = true;
    response.overshoot_peak = std::max(response.overshoot_peak, -direction * (next_y - rail));
    if (past_rail && !response.overshoot && direction * (y - rail) < 0 && direction * (next_y - rail) >= 0) {
      response.overshoot = hermite_crossing(time, step, y, next_y, slope_y, next_slope_y, rail, direction);
      if (sense) gradient->overshoot = gradient_at(*response.overshoot);
    }
    response.stack_peak = std::max(response.stack_peak, std::fabs(next_x - response.stack_start));
    if (trace) trace->push_back({next_time, next_vin, next_y, next_x, next_h});

    time = next_time;
    y = next_y;
    x = next_x;
    h = next_h;
    flows = next_flows;
  }
  return response;
}

}  // namespace

HangingLoad lump_hanging(const std::vector<HangingPart>& parts, const DeviceLaw& finger, bool gate_high) {
  if (parts.empty()) throw Error("hanging node: no node to lump");
  HangingLoad lumped;
  lumped.gate_high = gate_high;
  int fingers = 0;
  for (const auto& part : parts) {
    if (!(part.cap >= 0 && std::isfinite(part.cap))) throw Error("hanging node: capacitance must be finite and not negative");
    if (part.fingers < 1) throw Error("hanging node: a joint needs at least one finger");
    lumped.cap += part.cap;
    fingers += part.fingers;
  }
  if (!(finger.gain > 0 && std::isfinite(finger.gain))) throw Error("hanging node: the joining finger has no drive");
  lumped.joint = parallel_law(finger, fingers);
  return lumped;
}

// Work in the joint's own frame, where its gate sits at vdd. A joint with
// its gate low is the mirror of one with it high, so the slopes carry over
// unchanged and the currents change sign.
HangingFlow hanging_current(const HangingLoad& hanging, double vdd, double output, double level) {
  double sign = hanging.gate_high ? 1 : -1;
  double own_output = hanging.gate_high ? output : vdd - output;
  double own_level = hanging.gate_high ? level : vdd - level;
  auto current = hanging.joint.conduct(vdd - own_level, own_output - own_level);
  HangingFlow flow;
  flow.joint = sign * current.value;
  flow.d_output = current.d_vds;
  flow.d_hanging = -current.d_vgs - current.d_vds;
  flow.leak = -sign * stack_leak * own_level;
  return flow;
}

DeviceLaw::Current upper_current(const StackStage& stage, double gate, double output, double stack,
                                 double* d_stack, double* d_output) {
  bool stack_is_source = stack <= output;
  double d_shift = 0;
  double shift = upper_shift(stage.body, output, stack, &d_shift);
  DeviceLaw::Current current = stage.series.conduct(gate - stack - shift, output - stack);
  if (d_stack) *d_stack = current.d_vgs * (-1 - (stack_is_source ? d_shift : 0)) - current.d_vds;
  if (d_output) *d_output = current.d_vds - (stack_is_source ? 0 : current.d_vgs * d_shift);
  return current;
}

StackResponse simulate_stack(const StackStage& stage, StackCase which, bool input_rises, double vdd,
                             double ramp_time, double load, const std::vector<double>& levels,
                             const RampSettings& settings, bool whole_ramp, std::vector<StackSample>* trace) {
  return integrate(stage, nullptr, which, input_rises, vdd, ramp_time, load, levels, settings, whole_ramp, nullptr,
                   trace);
}

StackResponse simulate_stack(const StackStage& stage, const SensitiveStackStage& sensitive, StackCase which,
                             bool input_rises, double vdd, double ramp_time, double load,
                             const std::vector<double>& levels, const RampSettings& settings,
                             StackGradient& gradient) {
  return integrate(stage, &sensitive, which, input_rises, vdd, ramp_time, load, levels, settings, false, &gradient,
                   nullptr);
}

}  // namespace zulu
