// Inverter TCP model
#include "model/inverter.h"

#include <cmath>

namespace zulu {

namespace {

constexpr int physical_count = 2 * device_fields + 2;

const char* const device_names[device_fields] = {"gain",       "threshold", "alpha", "vdsat_gain",
                                                 "length_modulation", "smoothing", "dibl"};

// Limits of the shape parameters, so that no fit step can leave the range
// where the device law means anything
constexpr Limits threshold_limits = {0.0, 0.6};     // fraction of vdd
constexpr Limits alpha_limits = {0.9, 2.2};
constexpr Limits vdsat_limits = {0.02, 1.2};        // Vdsat at full drive, fraction of vdd
constexpr Limits modulation_limits = {0.0, 1.0};    // 1/V
constexpr Limits smoothing_limits = {0.004, 0.15};  // V
constexpr Limits dibl_limits = {0.0, 0.25};

}  // namespace

// Gain and Kv travel as the current and Vdsat at full drive, which keeps
// them nearly independent of VT and alpha during the fit.
void pack_device(const DeviceLaw& device, double vdd, Eigen::VectorXd& vector, int base) {
  double drive = std::max(vdd - device.threshold, 1e-3);
  vector[base + 0] = std::log(device.gain * std::pow(drive, device.alpha));
  vector[base + 1] = to_line(device.threshold / vdd, threshold_limits);
  vector[base + 2] = to_line(device.alpha, alpha_limits);
  vector[base + 3] = to_line(device.vdsat_gain * std::pow(drive, device.alpha / 2) / vdd, vdsat_limits);
  vector[base + 4] = to_line(device.length_modulation, modulation_limits);
  vector[base + 5] = to_line(device.smoothing, smoothing_limits);
  vector[base + 6] = to_line(device.dibl, dibl_limits);
}

namespace {

template <class T, class Vector>
BasicDeviceLaw<T> unpack_law(const Vector& vector, double vdd, int base) {
  using std::exp, std::pow;
  BasicDeviceLaw<T> device;
  device.threshold = vdd * from_line(vector[base + 1], threshold_limits);
  device.alpha = from_line(vector[base + 2], alpha_limits);
  T drive = vdd - device.threshold;
  device.gain = exp(vector[base + 0]) / pow(drive, device.alpha);
  device.vdsat_gain = vdd * from_line(vector[base + 3], vdsat_limits) / pow(drive, device.alpha / 2);
  device.length_modulation = from_line(vector[base + 4], modulation_limits);
  device.smoothing = from_line(vector[base + 5], smoothing_limits);
  device.dibl = from_line(vector[base + 6], dibl_limits);
  return device;
}

}  // namespace

DeviceLaw unpack_device(const Eigen::VectorXd& vector, double vdd, int base) {
  return unpack_law<double>(vector, vdd, base);
}

template <int N>
BasicDeviceLaw<Dual<N>> unpack_device(const std::vector<Dual<N>>& vector, double vdd, int base) {
  return unpack_law<Dual<N>>(vector, vdd, base);
}

template BasicDeviceLaw<Dual<20>> unpack_device(const std::vector<Dual<20>>& vector, double vdd, int base);

void name_device(const DeviceLaw& device, const std::string& prefix,
                 std::vector<std::pair<std::string, double>>& values) {
  const double fields[device_fields] = {device.gain,       device.threshold,         device.alpha,
                                        device.vdsat_gain, device.length_modulation, device.smoothing,
                                        device.dibl};
  for (int field = 0; field < device_fields; ++field) values.emplace_back(prefix + "_" + device_names[field], fields[field]);
}

DeviceLaw named_device(const std::vector<std::pair<std::string, double>>& values, const std::string& prefix,
                       const std::string& model) {
  DeviceLaw device;
  double* fields[device_fields] = {&device.gain,       &device.threshold,         &device.alpha,
                                   &device.vdsat_gain, &device.length_modulation, &device.smoothing,
                                   &device.dibl};
  for (int field = 0; field < device_fields; ++field)
    *fields[field] = named_value(values, prefix + "_" + device_names[field], model);
  if (!(device.gain > 0 && device.alpha > 0 && device.vdsat_gain > 0 && device.smoothing > 0))
    throw Error(model + " model: device gain, alpha, vdsat_gain and smoothing must be positive");
  return device;
}

DeviceLaw start_device(double on_current, double vdd) {
  DeviceLaw device;
  device.threshold = 0.25 * vdd;
  device.alpha = 1.3;
  device.gain = on_current / std::pow(vdd - device.threshold, device.alpha);
  device.vdsat_gain = 0.3 * vdd / std::pow(vdd - device.threshold, device.alpha / 2);
  device.length_modulation = 0.1 / vdd;
  device.smoothing = 0.065;
  device.dibl = 0.05;
  return device;
}

InverterModel::InverterModel(StageConditions conditions, FitSettings settings, std::optional<MeasuredStage> measured)
    : TcpModel(std::move(conditions), std::move(settings)), measured_(std::move(measured)) {}

Eigen::VectorXd InverterModel::start_vector(const FitStart& start) const {
  // seed both devices alike, the opposing one at half the drive
  double vdd = conditions_.vdd;
  Eigen::VectorXd vector(physical_count);
  DeviceLaw pull = start_device(start.on_current, vdd);
  DeviceLaw oppose = pull;
  oppose.gain = 0.5 * pull.gain;
  pack_device(pull, vdd, vector, 0);
  pack_device(oppose, vdd, vector, device_fields);
  vector[2 * device_fields] = std::log(0.5 * start.self_cap);
  vector[2 * device_fields + 1] = std::log(0.25 * start.self_cap);
  return vector;
}

std::vector<int> InverterModel::held_parameters() const {
  std::vector<int> held;
  for (int device = 0; device < 2; ++device)
    for (int field = 1; field < device_fields; ++field) held.push_back(device * device_fields + field);
  return held;
}

RawResponse InverterModel::respond(const Eigen::VectorXd& parameters, const Point& point) const {
  RampStage stage;
  double vdd = conditions_.vdd;
  stage.pull = unpack_device(parameters, vdd, 0);
  stage.oppose = unpack_device(parameters, vdd, device_fields);
  stage.output_cap = std::exp(parameters[2 * device_fields]);
  stage.miller_cap = std::exp(parameters[2 * device_fields + 1]);

  // map thresholds into the falling-output frame
  bool rising = conditions_.output_edge == Edge::rise;
  std::vector<double> levels;
  for (double fraction : conditions_.thresholds) levels.push_back((rising ? 1 - fraction : fraction) * vdd);
  double ramp_time = conditions_.ramp_factor * point.transition;
  double input_fraction = rising ? 1 - conditions_.input_threshold : conditions_.input_threshold;
  double reference = input_fraction * ramp_time;

  RampResponse response = simulate_ramp(stage, vdd, ramp_time, point.load, levels, settings_.ramp);
  return raw_response(response.crossings, response.overshoot, response.overshoot_peak, reference);
}

std::vector<std::pair<std::string, double>> InverterModel::physical(const Eigen::VectorXd& parameters) const {
  double vdd = conditions_.vdd;
  std::vector<std::pair<std::string, double>> values;
  name_device(unpack_device(parameters, vdd, 0), "pull", values);
  name_device(unpack_device(parameters, vdd, device_fields), "oppose", values);
  values.emplace_back("output_cap", std::exp(parameters[2 * device_fields]));
  values.emplace_back("miller_cap", std::exp(parameters[2 * device_fields + 1]));
  return values;
}

Eigen::VectorXd InverterModel::from_physical(const std::vector<std::pair<std::string, double>>& values) const {
  double vdd = conditions_.vdd;
  Eigen::VectorXd vector(physical_count);
  pack_device(named_device(values, "pull", kind()), vdd, vector, 0);
  pack_device(named_device(values, "oppose", kind()), vdd, vector, device_fields);
  double output_cap = named_value(values, "output_cap", kind());
  double miller_cap = named_value(values, "miller_cap", kind());
  if (!(output_cap > 0 && miller_cap > 0)) throw Error(kind() + " model: capacitances must be positive");
  vector[2 * device_fields] = std::log(output_cap);
  vector[2 * device_fields + 1] = std::log(miller_cap);
  return vector;
}

}  // namespace zulu
