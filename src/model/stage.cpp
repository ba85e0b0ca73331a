// Ramp response of one output node
#include "model/stage.h"

#include <algorithm>
#include <array>
#include <cmath>

namespace zulu {

namespace {

struct Slope {
  double value = 0;    // dV/dt
  double d_volts = 0;  // d(dV/dt)/dV
};

struct NodeEquation {
  const RampStage& stage;
  double vdd;
  double ramp_time;
  double total_cap;

  double input(double time) const { return time >= ramp_time ? vdd : vdd * time / ramp_time; }

  Slope at(double time, double volts) const {
    double vin = input(time);
    double injected = time < ramp_time ? stage.miller_cap * vdd / ramp_time : 0;
    DeviceLaw::Current pull = stage.pull.conduct(vin, volts);
    DeviceLaw::Current oppose = stage.oppose.conduct(vdd - vin, vdd - volts);
    Slope slope;
    slope.value = (injected - pull.value + oppose.value) / total_cap;
    slope.d_volts = (-pull.d_vds - oppose.d_vds) / total_cap;
    return slope;
  }

  // Net current pulling the output down once the input has settled
  double settled_current(double volts) const {
    return stage.pull.conduct(vdd, volts).value - stage.oppose.conduct(0, vdd - volts).value;
  }
};

// Solve y = rhs + weight * f(time, y) by Newton from guess
double implicit_solve(const NodeEquation& node, double time, double rhs, double weight,
                      double guess, Slope& slope, double vdd) {
  double volts = guess;
  for (int iteration = 0; iteration < 30; ++iteration) {
    slope = node.at(time, volts);
    double residual = volts - rhs - weight * slope.value;
    double derivative = 1 - weight * slope.d_volts;
    double step = residual / derivative;
    // limit the step so a poor guess cannot throw the solve far off the rails
    step = std::clamp(step, -0.25 * vdd, 0.25 * vdd);
    volts -= step;
    // A converged step is below a nanovolt, so the slope from this pass is
    // kept rather than evaluated again.
    if (std::fabs(step) < 1e-10 * vdd) {
      slope.value -= step * slope.d_volts;
      return volts;
    }
  }
  slope = node.at(time, volts);
  return volts;
}

constexpr std::array<double, 4> gauss_nodes = {-0.8611363115940526, -0.3399810435848563,
                                               0.3399810435848563, 0.8611363115940526};
constexpr std::array<double, 4> gauss_weights = {0.3478548451374538, 0.6521451548625461,
                                                 0.6521451548625461, 0.3478548451374538};

}  // namespace

double hermite_crossing(double time, double step, double y0, double y1, double f0, double f1, double level,
                        double direction) {
  // bisect the cubic Hermite value between the two steps
  auto value = [&](double s) {
    double s2 = s * s;
    double s3 = s2 * s;
    return (2 * s3 - 3 * s2 + 1) * y0 + (s3 - 2 * s2 + s) * step * f0 + (-2 * s3 + 3 * s2) * y1 +
           (s3 - s2) * step * f1;
  };
  double low = 0;
  double high = 1;
  for (int iteration = 0; iteration < 50; ++iteration) {
    double middle = 0.5 * (low + high);
    if (direction * (value(middle) - level) < 0)
      low = middle;
    else
      high = middle;
  }
  return time + 0.5 * (low + high) * step;
}

RampResponse simulate_ramp(const RampStage& stage, double vdd, double ramp_time, double load,
                           const std::vector<double>& levels, const RampSettings& settings) {
  NodeEquation node{stage, vdd, ramp_time, load + stage.output_cap + stage.miller_cap};
  RampResponse response;
  response.crossings.assign(levels.size(), std::nullopt);

  // integrate across the ramp with TR-BDF2, which stays stable and damped
  // when the node time constant is far shorter than the step
  const double gamma = 2 - std::sqrt(2.0);
  const double bdf_current = 1 / (gamma * (2 - gamma));
  const double bdf_previous = (1 - gamma) * (1 - gamma) / (gamma * (2 - gamma));
  const double bdf_weight = (1 - gamma) / (2 - gamma);
  int steps = settings.ramp_steps;
  double step = ramp_time / steps;

  double volts = vdd;
  Slope slope = node.at(0, volts);
  bool above_rail = false;
  for (int index = 0; index < steps; ++index) {
    double time = index * step;

    // trapezoidal stage to time + gamma * step
    Slope middle_slope;
    double middle_rhs = volts + 0.5 * gamma * step * slope.value;
    double middle = implicit_solve(node, time + gamma * step, middle_rhs, 0.5 * gamma * step,
                                   volts + gamma * step * slope.value, middle_slope, vdd);

    // BDF2 stage to time + step
    Slope next_slope;
    double next_rhs = bdf_current * middle - bdf_previous * volts;
    double next = implicit_solve(node, time + step, next_rhs, bdf_weight * step,
                                 2 * middle - volts, next_slope, vdd);

    // record crossings inside this step
    for (size_t level = 0; level < levels.size(); ++level) {
      if (!response.crossings[level] && volts > levels[level] && next <= levels[level])
        response.crossings[level] =
            hermite_crossing(time, step, volts, next, slope.value, next_slope.value, levels[level], -1);
    }
    if (next > vdd) above_rail = true;
    response.overshoot_peak = std::max(response.overshoot_peak, next - vdd);
    if (above_rail && !response.overshoot && volts > vdd && next <= vdd)
      response.overshoot = hermite_crossing(time, step, volts, next, slope.value, next_slope.value, vdd, -1);

    volts = next;
    slope = next_slope;
  }

  // after the ramp the input is constant, so each remaining crossing time is
  // the integral of C / I over the output voltage
  std::vector<double> marks;
  for (double level : levels)
    if (level < volts) marks.push_back(level);
  if (volts > vdd) marks.push_back(vdd);
  double vdsat = stage.pull.saturation_voltage(vdd);
  if (vdsat < volts && !marks.empty() && vdsat > *std::min_element(marks.begin(), marks.end()))
    marks.push_back(vdsat);
  std::sort(marks.begin(), marks.end(), std::greater<double>());

  double time = ramp_time;
  double upper = volts;
  bool settled = true;
  for (double mark : marks) {
    double width = (upper - mark) / settings.panels;
    for (int panel = 0; panel < settings.panels && settled; ++panel) {
      double center = upper - (panel + 0.5) * width;
      for (size_t node_index = 0; node_index < gauss_nodes.size(); ++node_index) {
        double current = node.settled_current(center + 0.5 * width * gauss_nodes[node_index]);
        if (!(current > 0)) {
          settled = false;
          break;
        }
        time += 0.5 * width * gauss_weights[node_index] * node.total_cap / current;
      }
    }
    if (!settled) break;
    for (size_t level = 0; level < levels.size(); ++level)
      if (!response.crossings[level] && levels[level] == mark) response.crossings[level] = time;
    if (mark == vdd && above_rail && !response.overshoot) response.overshoot = time;
    upper = mark;
  }
  return response;
}

}  // namespace zulu
