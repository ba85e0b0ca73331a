// Inverter TCP model
#include "model/inverter.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <map>

#include <Eigen/Dense>

#include "model/levenberg.h"

namespace zulu {

namespace {

constexpr int device_fields = 7;
constexpr int physical_count = 2 * device_fields + 2;
constexpr int basis_size = 3;

const char* const device_names[device_fields] = {"gain",       "threshold", "alpha", "vdsat_gain",
                                                 "length_modulation", "smoothing", "dibl"};
const char* const basis_names[basis_size] = {"offset", "log_transition", "log_load"};

// The fit moves on the real line: a log for the drive current and the
// capacitances, a logistic inside physical limits for the shape parameters,
// so no step can leave the range where the device law means anything.
struct Limits {
  double low;
  double high;
};
constexpr Limits threshold_limits = {0.0, 0.6};     // fraction of vdd
constexpr Limits alpha_limits = {0.9, 2.2};
constexpr Limits vdsat_limits = {0.02, 1.2};        // Vdsat at full drive, fraction of vdd
constexpr Limits modulation_limits = {0.0, 1.0};    // 1/V
constexpr Limits smoothing_limits = {0.004, 0.15};  // V
constexpr Limits dibl_limits = {0.0, 0.25};

double to_line(double value, Limits limits) {
  double fraction = (value - limits.low) / (limits.high - limits.low);
  fraction = std::clamp(fraction, 1e-9, 1 - 1e-9);
  return std::log(fraction / (1 - fraction));
}

double from_line(double value, Limits limits) {
  return limits.low + (limits.high - limits.low) / (1 + std::exp(-value));
}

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

DeviceLaw unpack_device(const Eigen::VectorXd& vector, double vdd, int base) {
  DeviceLaw device;
  device.threshold = vdd * from_line(vector[base + 1], threshold_limits);
  device.alpha = from_line(vector[base + 2], alpha_limits);
  double drive = vdd - device.threshold;
  device.gain = std::exp(vector[base + 0]) / std::pow(drive, device.alpha);
  device.vdsat_gain = vdd * from_line(vector[base + 3], vdsat_limits) / std::pow(drive, device.alpha / 2);
  device.length_modulation = from_line(vector[base + 4], modulation_limits);
  device.smoothing = from_line(vector[base + 5], smoothing_limits);
  device.dibl = from_line(vector[base + 6], dibl_limits);
  return device;
}

Eigen::VectorXd pack(const RampStage& stage, double vdd) {
  Eigen::VectorXd vector(physical_count);
  pack_device(stage.pull, vdd, vector, 0);
  pack_device(stage.oppose, vdd, vector, device_fields);
  vector[2 * device_fields] = std::log(stage.output_cap);
  vector[2 * device_fields + 1] = std::log(stage.miller_cap);
  return vector;
}

RampStage unpack(const Eigen::VectorXd& vector, double vdd) {
  RampStage stage;
  stage.pull = unpack_device(vector, vdd, 0);
  stage.oppose = unpack_device(vector, vdd, device_fields);
  stage.output_cap = std::exp(vector[2 * device_fields]);
  stage.miller_cap = std::exp(vector[2 * device_fields + 1]);
  return stage;
}

// Correction terms: offset, ln(transition / 1 ps), ln(load / 1 fF)
std::array<double, basis_size> basis(const Point& point) {
  return {1.0, std::log(point.transition / 1e-12), std::log(point.load / 1e-15)};
}

std::string label(double fraction) {
  char text[32];
  std::snprintf(text, sizeof text, "%.4g", fraction);
  return text;
}

std::string describe(const Point& point) {
  char text[96];
  std::snprintf(text, sizeof text, "transition %.4g s, load %.4g F", point.transition, point.load);
  return text;
}

bool usable_point(const Point& point) {
  return std::isfinite(point.transition) && point.transition > 0 && std::isfinite(point.load) &&
         point.load > 0;
}

// Named slots of every coefficient, in file order
std::vector<std::pair<std::string, double*>> coefficient_slots(RampStage& stage,
                                                               std::vector<double>& corrections,
                                                               const std::vector<double>& thresholds) {
  std::vector<std::pair<std::string, double*>> slots;
  for (auto [prefix, device] : {std::pair<const char*, DeviceLaw*>{"pull", &stage.pull},
                                std::pair<const char*, DeviceLaw*>{"oppose", &stage.oppose}}) {
    double* fields[device_fields] = {&device->gain,       &device->threshold,         &device->alpha,
                                     &device->vdsat_gain, &device->length_modulation, &device->smoothing,
                                     &device->dibl};
    for (int field = 0; field < device_fields; ++field)
      slots.emplace_back(std::string(prefix) + "_" + device_names[field], fields[field]);
  }
  slots.emplace_back("output_cap", &stage.output_cap);
  slots.emplace_back("miller_cap", &stage.miller_cap);
  for (size_t figure = 0; figure <= thresholds.size(); ++figure) {
    std::string name = figure < thresholds.size() ? "tcp_" + label(thresholds[figure]) : "overshoot";
    for (int term = 0; term < basis_size; ++term)
      slots.emplace_back(name + "_" + basis_names[term], &corrections[figure * basis_size + term]);
  }
  return slots;
}

}  // namespace

InverterModel::InverterModel(StageConditions conditions, InverterFitSettings settings)
    : conditions_(std::move(conditions)), settings_(std::move(settings)) {
  const auto& thresholds = conditions_.thresholds;
  if (thresholds.empty()) throw Error("inverter model: no output thresholds given");
  for (size_t index = 0; index < thresholds.size(); ++index) {
    if (!(thresholds[index] > 0 && thresholds[index] < 1))
      throw Error("inverter model: threshold " + label(thresholds[index]) +
                  " is not strictly between 0 and 1");
    if (index > 0 && !(thresholds[index] > thresholds[index - 1]))
      throw Error("inverter model: thresholds must be increasing");
  }
  if (!(conditions_.vdd > 0)) throw Error("inverter model: vdd must be positive");
  if (!(conditions_.ramp_factor > 0)) throw Error("inverter model: ramp factor must be positive");
  if (!(conditions_.slew_derate > 0)) throw Error("inverter model: slew derate must be positive");
  if (!(conditions_.input_threshold > 0 && conditions_.input_threshold < 1))
    throw Error("inverter model: input threshold must be strictly between 0 and 1");
  if (settings_.ramp.ramp_steps < 1 || settings_.ramp.panels < 1 || settings_.iterations < 1)
    throw Error("inverter model: step, panel and iteration counts must be positive");

  // find the slew thresholds
  auto locate = [&](double fraction, const char* which) {
    for (size_t index = 0; index < thresholds.size(); ++index)
      if (std::fabs(thresholds[index] - fraction) < 1e-9) return index;
    throw Error(std::string("inverter model: slew ") + which + " threshold " + label(fraction) +
                " is not among the output thresholds");
  };
  if (!(conditions_.slew_upper > conditions_.slew_lower))
    throw Error("inverter model: slew upper threshold must be above the lower one");
  lower_index_ = locate(conditions_.slew_lower, "lower");
  upper_index_ = locate(conditions_.slew_upper, "upper");
  corrections_.assign((thresholds.size() + 1) * basis_size, 0.0);
}

InverterModel::Raw InverterModel::simulate(const RampStage& stage, const Point& point) const {
  // map thresholds into the falling-output frame
  bool rising = conditions_.output_edge == Edge::rise;
  double vdd = conditions_.vdd;
  std::vector<double> levels;
  for (double fraction : conditions_.thresholds) levels.push_back((rising ? 1 - fraction : fraction) * vdd);
  double ramp_time = conditions_.ramp_factor * point.transition;
  double input_fraction = rising ? 1 - conditions_.input_threshold : conditions_.input_threshold;
  double reference = input_fraction * ramp_time;

  RampResponse response = simulate_ramp(stage, vdd, ramp_time, point.load, levels, settings_.ramp);
  Raw raw;
  raw.complete = true;
  for (const auto& crossing : response.crossings) {
    raw.complete = raw.complete && crossing.has_value();
    raw.tcp.push_back(crossing ? *crossing - reference : NAN);
  }
  if (response.overshoot) raw.overshoot = *response.overshoot - reference;
  return raw;
}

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

double InverterModel::slew_of(const std::vector<double>& tcp) const { return table_slew(conditions_, tcp); }

InverterModel::Prediction InverterModel::corrected(const Raw& raw, const Point& point,
                                                   const std::vector<double>& corrections) const {
  auto terms = basis(point);
  auto shift = [&](size_t figure) {
    double sum = 0;
    for (int term = 0; term < basis_size; ++term) sum += corrections[figure * basis_size + term] * terms[term];
    return sum;
  };
  Prediction prediction;
  for (size_t index = 0; index < raw.tcp.size(); ++index) prediction.tcp.push_back(raw.tcp[index] + shift(index));
  prediction.slew = slew_of(prediction.tcp);
  if (raw.overshoot) prediction.overshoot = *raw.overshoot + shift(raw.tcp.size());
  return prediction;
}

InverterModel::Prediction InverterModel::predict(const Point& point) const {
  if (!fitted_) throw Error("inverter model: used before it was fitted or loaded");
  if (!usable_point(point))
    throw Error("inverter model: transition and load must be positive (" + describe(point) + ")");
  Raw raw = simulate(stage_, point);
  if (!raw.complete) throw Error("inverter model: the output misses a threshold at " + describe(point));
  return corrected(raw, point, corrections_);
}

std::vector<double> InverterModel::tcp(const Point& point) const { return predict(point).tcp; }

double InverterModel::slew(const Point& point) const { return predict(point).slew; }

std::optional<double> InverterModel::overshoot_time(const Point& point) const {
  return predict(point).overshoot;
}

double InverterModel::fit_residual() const {
  if (!fit_residual_) throw Error("inverter model: no fit residual, the model was not fitted here");
  return *fit_residual_;
}

void InverterModel::fit(const std::vector<Measurement>& points) {
  const size_t count = conditions_.thresholds.size();
  const double vdd = conditions_.vdd;
  const Bound bound;

  // collect usable points
  std::vector<const Measurement*> usable;
  for (const Measurement& point : points) {
    if (!point.ok) continue;
    if (point.tcp.size() != count)
      throw Error("inverter model: fit point at " + describe(point.point) + " has " +
                  std::to_string(point.tcp.size()) + " crossings for " + std::to_string(count) +
                  " thresholds");
    bool finite = usable_point(point.point);
    for (double value : point.tcp) finite = finite && std::isfinite(value);
    if (point.overshoot_time) finite = finite && std::isfinite(*point.overshoot_time);
    if (!finite) throw Error("inverter model: fit point at " + describe(point.point) + " is not finite and positive");
    usable.push_back(&point);
  }
  if (usable.size() < 4)
    throw Error("inverter model: " + std::to_string(usable.size()) + " usable fit points, at least 4 are needed");

  // find the middle point in log space
  double transition_low = INFINITY, transition_high = -INFINITY, load_low = INFINITY, load_high = -INFINITY;
  for (const Measurement* point : usable) {
    transition_low = std::min(transition_low, std::log(point->point.transition));
    transition_high = std::max(transition_high, std::log(point->point.transition));
    load_low = std::min(load_low, std::log(point->point.load));
    load_high = std::max(load_high, std::log(point->point.load));
  }
  if (transition_high - transition_low < 1e-6 || load_high - load_low < 1e-6)
    throw Error("inverter model: the fit points need at least two transitions and two loads");
  const Measurement* middle = nullptr;
  double middle_distance = INFINITY;
  for (const Measurement* point : usable) {
    double across = (std::log(point->point.transition) - transition_low) / (transition_high - transition_low) - 0.5;
    double down = (std::log(point->point.load) - load_low) / (load_high - load_low) - 0.5;
    double distance = across * across + down * down;
    if (distance < middle_distance) {
      middle_distance = distance;
      middle = point;
    }
  }

  // estimate the self capacitance from slew against load at the fastest transition
  auto swing_time = [&](const Measurement& point) { return slew_of(point.tcp) * conditions_.slew_derate; };
  double fastest = INFINITY;
  for (const Measurement* point : usable) fastest = std::min(fastest, point->point.transition);
  const Measurement* lightest = nullptr;
  const Measurement* heaviest = nullptr;
  for (const Measurement* point : usable) {
    if (point->point.transition > fastest * (1 + 1e-9)) continue;
    if (!lightest || point->point.load < lightest->point.load) lightest = point;
    if (!heaviest || point->point.load > heaviest->point.load) heaviest = point;
  }
  // The floor only seeds the fit when the fastest points give no usable line.
  double self_cap = 0.1 * middle->point.load;
  if (lightest->point.load < heaviest->point.load) {
    double slope = (swing_time(*heaviest) - swing_time(*lightest)) / (heaviest->point.load - lightest->point.load);
    double intercept = swing_time(*lightest) - slope * lightest->point.load;
    if (slope > 0 && intercept > 0) self_cap = intercept / slope;
  }

  // estimate the drive from the slew at the middle point
  double middle_swing = swing_time(*middle);
  if (!(middle_swing > 0))
    throw Error("inverter model: the output at " + describe(middle->point) + " does not swing the " +
                std::string(edge_name(conditions_.output_edge)) + " way");
  double swing = (conditions_.slew_upper - conditions_.slew_lower) * vdd;
  double on_current = swing * (middle->point.load + self_cap) / middle_swing;

  // seed both devices alike, the opposing one at half the drive
  RampStage start;
  start.pull.threshold = 0.25 * vdd;
  start.pull.alpha = 1.3;
  start.pull.gain = on_current / std::pow(vdd - start.pull.threshold, start.pull.alpha);
  start.pull.vdsat_gain = 0.3 * vdd / std::pow(vdd - start.pull.threshold, start.pull.alpha / 2);
  start.pull.length_modulation = 0.1 / vdd;
  start.pull.smoothing = 0.065;
  start.pull.dibl = 0.05;
  start.oppose = start.pull;
  start.oppose.gain = 0.5 * start.pull.gain;
  start.output_cap = 0.5 * self_cap;
  start.miller_cap = 0.25 * self_cap;

  // list the judged figures as ratio rows
  enum class Figure { tcp, slew, overshoot };
  struct Row {
    size_t point;
    Figure figure;
    size_t index;
    double target;
    double weight;
  };
  std::vector<Row> rows;
  for (size_t point = 0; point < usable.size(); ++point) {
    const Measurement& measurement = *usable[point];
    for (size_t index = 0; index < count; ++index)
      rows.push_back({point, Figure::tcp, index, measurement.tcp[index], 1 / bound.of(measurement.tcp[index])});
    double slew = slew_of(measurement.tcp);
    rows.push_back({point, Figure::slew, 0, slew, 1 / bound.of(slew)});
    if (measurement.overshoot_time)
      rows.push_back({point, Figure::overshoot, 0, *measurement.overshoot_time,
                      1 / bound.of(*measurement.overshoot_time)});
  }
  const size_t correction_count = (count + 1) * basis_size;

  // Ratio residuals of one stage. The corrections enter linearly, so they
  // are solved exactly for every stage the fit tries.
  auto evaluate = [&](const RampStage& stage, Eigen::VectorXd& residuals, std::vector<double>& solved) {
    std::vector<Raw> raws;
    for (const Measurement* point : usable) {
      raws.push_back(simulate(stage, point->point));
      if (!raws.back().complete) return false;
    }
    Eigen::VectorXd base(rows.size());
    Eigen::MatrixXd design = Eigen::MatrixXd::Zero(rows.size(), correction_count);
    double slew_sign = (conditions_.output_edge == Edge::fall ? -1 : 1) / conditions_.slew_derate;
    for (size_t r = 0; r < rows.size(); ++r) {
      const Row& row = rows[r];
      const Raw& raw = raws[row.point];
      auto terms = basis(usable[row.point]->point);
      double value = 0;
      for (int term = 0; term < basis_size; ++term) {
        double weighted = terms[term] * row.weight;
        if (row.figure == Figure::tcp) {
          design(r, row.index * basis_size + term) = weighted;
        } else if (row.figure == Figure::slew) {
          design(r, upper_index_ * basis_size + term) += slew_sign * weighted;
          design(r, lower_index_ * basis_size + term) -= slew_sign * weighted;
        } else {
          design(r, count * basis_size + term) = weighted;
        }
      }
      if (row.figure == Figure::tcp) {
        value = raw.tcp[row.index];
      } else if (row.figure == Figure::slew) {
        value = slew_of(raw.tcp);
      } else {
        if (!raw.overshoot) return false;
        value = *raw.overshoot;
      }
      base[r] = (value - row.target) * row.weight;
    }

    // solve the corrections on unit columns with a small ridge
    solved.assign(correction_count, 0.0);
    residuals = base;
    if (!settings_.corrections) return residuals.allFinite();
    Eigen::VectorXd norms = design.colwise().norm().transpose();
    for (Eigen::Index column = 0; column < design.cols(); ++column)
      if (norms[column] > 0) design.col(column) /= norms[column];
    Eigen::MatrixXd normal = design.transpose() * design;
    normal.diagonal().array() += 1e-9;
    Eigen::VectorXd scaled = -normal.ldlt().solve(design.transpose() * base);
    for (Eigen::Index column = 0; column < design.cols(); ++column)
      solved[column] = norms[column] > 0 ? scaled[column] / norms[column] : 0;
    residuals = base + design * scaled;
    return residuals.allFinite();
  };

  // Shape parameters are held loosely near the start, because nine points
  // leave some of them free to run to their limits.
  Eigen::VectorXd centre = pack(start, vdd);
  std::vector<int> held;
  for (int device = 0; device < 2; ++device)
    for (int field = 1; field < device_fields; ++field) held.push_back(device * device_fields + field);
  ResidualFunction residual = [&](const Eigen::VectorXd& vector, Eigen::VectorXd& residuals) {
    std::vector<double> unused;
    Eigen::VectorXd ratios;
    if (!evaluate(unpack(vector, vdd), ratios, unused)) return false;
    residuals.resize(ratios.size() + held.size());
    residuals.head(ratios.size()) = ratios;
    for (size_t index = 0; index < held.size(); ++index)
      residuals[ratios.size() + index] = settings_.prior_weight * (vector[held[index]] - centre[held[index]]);
    return true;
  };

  // run Levenberg-Marquardt
  LevenbergSettings levenberg;
  levenberg.iterations = settings_.iterations;
  if (settings_.progress)
    levenberg.progress = [&](int iteration, double cost) {
      char line[96];
      std::snprintf(line, sizeof line, "fit %s step %d: cost %.6g", edge_name(conditions_.output_edge),
                    iteration, cost);
      settings_.progress(line);
    };
  LevenbergResult result =
      levenberg_marquardt(residual, centre, Eigen::VectorXd::Ones(physical_count), levenberg);

  // keep the stage and its corrections
  RampStage stage = unpack(result.parameters, vdd);
  std::vector<double> corrections;
  Eigen::VectorXd ratios;
  if (!evaluate(stage, ratios, corrections))
    throw Error("inverter model: the fitted stage cannot be evaluated at the fit points");
  stage_ = stage;
  corrections_ = corrections;
  fit_residual_ = ratios.cwiseAbs().maxCoeff();
  fitted_ = true;
}

std::vector<std::pair<std::string, double>> InverterModel::coefficients() const {
  if (!fitted_) throw Error("inverter model: no coefficients before a fit or load");
  RampStage stage = stage_;
  std::vector<double> corrections = corrections_;
  std::vector<std::pair<std::string, double>> values;
  for (const auto& [name, slot] : coefficient_slots(stage, corrections, conditions_.thresholds))
    values.emplace_back(name, *slot);
  return values;
}

void InverterModel::set_coefficients(const std::vector<std::pair<std::string, double>>& values) {
  RampStage stage;
  std::vector<double> corrections(corrections_.size(), 0.0);
  std::map<std::string, double*> slots;
  for (const auto& [name, slot] : coefficient_slots(stage, corrections, conditions_.thresholds))
    slots[name] = slot;

  // fill every slot exactly once
  std::map<std::string, bool> seen;
  for (const auto& [name, value] : values) {
    auto slot = slots.find(name);
    if (slot == slots.end()) throw Error("inverter model: unknown coefficient '" + name + "'");
    if (seen[name]) throw Error("inverter model: coefficient '" + name + "' is given twice");
    if (!std::isfinite(value)) throw Error("inverter model: coefficient '" + name + "' is not finite");
    *slot->second = value;
    seen[name] = true;
  }
  for (const auto& [name, slot] : slots)
    if (!seen[name]) throw Error("inverter model: coefficient '" + name + "' is missing");

  // check the device values
  for (const DeviceLaw* device : {&stage.pull, &stage.oppose})
    if (!(device->gain > 0 && device->alpha > 0 && device->vdsat_gain > 0 && device->smoothing > 0))
      throw Error("inverter model: device gain, alpha, vdsat_gain and smoothing must be positive");
  if (!(stage.output_cap >= 0 && stage.miller_cap >= 0))
    throw Error("inverter model: capacitances must not be negative");

  stage_ = stage;
  corrections_ = corrections;
  fit_residual_.reset();
  fitted_ = true;
}

}  // namespace zulu
