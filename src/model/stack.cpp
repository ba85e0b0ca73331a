// Stack TCP model
#include "model/stack.h"

#include <algorithm>
#include <cmath>

#include "model/inverter.h"

namespace zulu {

namespace {

// single law, series law, then body, CO, CM, CX, CXg and the lone device's channel
constexpr int single_base = 0;
constexpr int series_base = device_fields;
constexpr int body_index = 2 * device_fields;
constexpr int output_cap_index = body_index + 1;
constexpr int miller_cap_index = body_index + 2;
constexpr int stack_cap_index = body_index + 3;
constexpr int coupling_index = body_index + 4;
constexpr int channel_index = body_index + 5;
constexpr int physical_count = body_index + 6;
static_assert(physical_count == stack_parameter_count, "the sensitive stage carries every stack parameter");

constexpr double coupling_weight = 10;

// Pull of CO, CM and CX towards their ngspice charge values, chosen on the
// region coverage of refits from the fit runs of the five default cells
constexpr double charge_weight = 0.25;

// The lone device's two measured channel shares agree within this where it
// turns on (about 0.5 % apart on the default cells) and differ by about a factor of
// 2 where it turns off with Y near mid-rail. Only the first is held.
constexpr double turn_on_spread = 0.05;

bool turns_on(const MeasuredStage& stage) {
  return std::fabs(stage.channel_rail - stage.channel_mid) <=
         turn_on_spread * std::max(stage.channel_rail, stage.channel_mid);
}

constexpr Limits body_limits = {0.0, 1.5};  // V^0.5

// Capacitances travel as their logarithm. A fit that finds one of no use
// drives it towards zero, so it stops at a floor far below any junction.
constexpr double least_cap = 1e-21;  // F

double cap_to_line(double value) { return std::log(std::max(value, least_cap)); }
template <class T>
T cap_from_line(const T& value) {
  using std::exp;
  return exp(larger(value, std::log(least_cap)));
}

// Body coefficient and series drive of each start of the fit
constexpr std::pair<double, double> start_grid[] = {{0.4, 1.6}, {0.2, 1.2}, {0.8, 2.4}, {0.4, 1.0}, {0.6, 1.6}};

}  // namespace

FitSettings stack_fit_settings() {
  FitSettings settings;
  settings.prior_weight = 0.1;
  settings.iterations = 150;
  settings.screen_gain = 1e-4;
  settings.carried_starts = 2;
  return settings;
}

StackModel::StackModel(StageConditions conditions, StackCase which, bool p_type, StackNetlist netlist,
                       FitSettings settings)
    : TcpModel(std::move(conditions), std::move(settings)), which_(which), p_type_(p_type), netlist_(netlist) {
  if (!(netlist_.stack_cap > 0 && netlist_.stack_coupling > 0 && std::isfinite(netlist_.stack_cap) &&
        std::isfinite(netlist_.stack_coupling)))
    throw Error("stack model: the netlist's stack node capacitance and coupling must be positive");
  if (netlist_.hanging && !(netlist_.hanging->cap > 0 && std::isfinite(netlist_.hanging->cap) &&
                            netlist_.hanging->joint.gain > 0))
    throw Error("stack model: the hanging node's capacitance and its joint's gain must be positive");
}

bool StackModel::input_rises_in_frame() const { return (conditions_.output_edge == Edge::fall) != p_type_; }

std::vector<double> StackModel::frame_levels() const {
  std::vector<double> levels;
  for (double fraction : conditions_.thresholds)
    levels.push_back((p_type_ ? 1 - fraction : fraction) * conditions_.vdd);
  return levels;
}

template <class T, class Vector>
BasicStackStage<T> StackModel::unpack_as(const Vector& parameters) const {
  double vdd = conditions_.vdd;
  BasicStackStage<T> stage;
  stage.single = unpack_device(parameters, vdd, single_base);
  stage.series = unpack_device(parameters, vdd, series_base);
  stage.body = from_line(parameters[body_index], body_limits);
  stage.output_cap = cap_from_line(parameters[output_cap_index]);
  stage.miller_cap = cap_from_line(parameters[miller_cap_index]);
  stage.stack_cap = cap_from_line(parameters[stack_cap_index]);
  stage.stack_coupling = cap_from_line(parameters[coupling_index]);
  stage.channel_cap = cap_from_line(parameters[channel_index]);
  stage.hanging = netlist_.hanging;
  return stage;
}

StackStage StackModel::unpack(const Eigen::VectorXd& parameters) const {
  return unpack_as<double>(parameters);
}

Eigen::VectorXd StackModel::start_vector(const FitStart& start) const { return start_with(start, 0.4, 1.6); }

std::vector<Eigen::VectorXd> StackModel::start_vectors(const FitStart& start) const {
  std::vector<Eigen::VectorXd> starts;
  for (auto [body, drive] : start_grid) starts.push_back(start_with(start, body, drive));
  return starts;
}

Eigen::VectorXd StackModel::start_with(const FitStart& start, double body, double drive) const {
  // A pair in series carries a little over half the current of one device,
  // so the stack's devices start at drive times the current that swings the
  // output when the stack pulls, and the lone device at half of it.
  double vdd = conditions_.vdd;
  bool stack_pulls = input_rises_in_frame();
  DeviceLaw series = start_device((stack_pulls ? drive : drive / 1.6) * start.on_current, vdd);
  DeviceLaw single = start_device((stack_pulls ? 0.5 : 1.0) * start.on_current, vdd);

  Eigen::VectorXd vector(physical_count);
  pack_device(single, vdd, vector, single_base);
  pack_device(series, vdd, vector, series_base);
  vector[body_index] = to_line(body, body_limits);
  vector[output_cap_index] = cap_to_line(netlist_.stage ? netlist_.stage->output_cap : 0.5 * start.self_cap);
  vector[miller_cap_index] = cap_to_line(netlist_.stage ? netlist_.stage->miller_cap : 0.25 * start.self_cap);
  vector[stack_cap_index] = cap_to_line(netlist_.stack_cap);
  vector[coupling_index] = cap_to_line(netlist_.stack_coupling);
  vector[channel_index] = cap_to_line(0.1 * start.self_cap);
  if (netlist_.stage && turns_on(*netlist_.stage))
    vector[channel_index] = cap_to_line(0.5 * (netlist_.stage->channel_rail + netlist_.stage->channel_mid));
  return vector;
}

std::vector<int> StackModel::held_parameters() const {
  std::vector<int> held;
  for (int base : {single_base, series_base})
    for (int field = 1; field < device_fields; ++field) held.push_back(base + field);
  held.push_back(body_index);

  // A Miller coupling that measured zero is left free, because the pin then
  // couples into Y only through inner nodes that the stage does not carry.
  if (netlist_.stage) {
    held.push_back(output_cap_index);
    if (netlist_.stage->miller_cap > 0) held.push_back(miller_cap_index);
  }
  held.push_back(stack_cap_index);
  held.push_back(coupling_index);
  if (netlist_.stage && turns_on(*netlist_.stage)) held.push_back(channel_index);
  return held;
}

double StackModel::held_weight(int parameter) const {
  if (parameter == coupling_index) return coupling_weight;
  bool charge = parameter == output_cap_index || parameter == miller_cap_index || parameter == stack_cap_index ||
                parameter == channel_index;
  return netlist_.stage && charge ? charge_weight : settings_.prior_weight;
}

RawResponse StackModel::respond(const Eigen::VectorXd& parameters, const Point& point) const {
  double ramp_time = conditions_.ramp_factor * point.transition;
  double input_fraction = conditions_.output_edge == Edge::fall ? conditions_.input_threshold
                                                                : 1 - conditions_.input_threshold;
  double reference = input_fraction * ramp_time;
  StackResponse response = simulate_stack(unpack(parameters), which_, input_rises_in_frame(), conditions_.vdd,
                                          ramp_time, point.load, frame_levels(), settings_.ramp, false);
  return raw_response(response.crossings, response.overshoot, response.overshoot_peak, reference);
}

bool StackModel::respond_gradient(const Eigen::VectorXd& parameters, const Point& point, RawResponse& raw,
                                  Eigen::MatrixXd& gradient) const {
  // seed each parameter's own derivative
  std::vector<StackDual> seeded;
  for (int index = 0; index < physical_count; ++index) seeded.push_back(StackDual::parameter(parameters[index], index));
  SensitiveStackStage sensitive = unpack_as<StackDual>(seeded);

  double ramp_time = conditions_.ramp_factor * point.transition;
  double input_fraction = conditions_.output_edge == Edge::fall ? conditions_.input_threshold
                                                                : 1 - conditions_.input_threshold;
  StackGradient times;
  StackResponse response = simulate_stack(unpack(parameters), sensitive, which_, input_rises_in_frame(),
                                          conditions_.vdd, ramp_time, point.load, frame_levels(), settings_.ramp, times);
  raw = raw_response(response.crossings, response.overshoot, response.overshoot_peak, input_fraction * ramp_time);
  gradient.resize(times.crossings.size() + 1, physical_count);
  for (size_t level = 0; level < times.crossings.size(); ++level) gradient.row(level) = times.crossings[level].transpose();
  gradient.row(times.crossings.size()) = times.overshoot.transpose();
  return true;
}

std::vector<std::pair<std::string, double>> StackModel::physical(const Eigen::VectorXd& parameters) const {
  StackStage stage = unpack(parameters);
  std::vector<std::pair<std::string, double>> values;
  name_device(stage.single, "single", values);
  name_device(stage.series, "series", values);
  values.emplace_back("body", stage.body);
  values.emplace_back("output_cap", stage.output_cap);
  values.emplace_back("miller_cap", stage.miller_cap);
  values.emplace_back("stack_cap", stage.stack_cap);
  values.emplace_back("stack_coupling", stage.stack_coupling);
  values.emplace_back("channel_cap", stage.channel_cap);
  return values;
}

Eigen::VectorXd StackModel::from_physical(const std::vector<std::pair<std::string, double>>& values) const {
  double vdd = conditions_.vdd;
  Eigen::VectorXd vector(physical_count);
  pack_device(named_device(values, "single", kind()), vdd, vector, single_base);
  pack_device(named_device(values, "series", kind()), vdd, vector, series_base);
  double body = named_value(values, "body", kind());
  if (!(body >= body_limits.low && body <= body_limits.high))
    throw Error(kind() + " model: body coefficient outside 0 to 1.5 V^0.5");
  vector[body_index] = to_line(body, body_limits);
  int index = output_cap_index;
  for (const char* name : {"output_cap", "miller_cap", "stack_cap", "stack_coupling", "channel_cap"}) {
    double value = named_value(values, name, kind());
    if (!(value >= least_cap && value <= 1e-9))
      throw Error(kind() + " model: " + name + " must lie between 1e-21 F and 1e-9 F");
    vector[index++] = cap_to_line(value);
  }
  return vector;
}

StackStage StackModel::stage() const {
  std::vector<std::pair<std::string, double>> physical_values;
  for (const auto& value : coefficients())
    if (value.first.rfind("tcp_", 0) != 0 && value.first.rfind("overshoot_", 0) != 0)
      physical_values.push_back(value);
  return unpack(from_physical(physical_values));
}

StackResponse StackModel::response(const Point& point) const {
  return simulate_stack(stage(), which_, input_rises_in_frame(), conditions_.vdd,
                        conditions_.ramp_factor * point.transition, point.load, frame_levels(), settings_.ramp);
}

}  // namespace zulu
