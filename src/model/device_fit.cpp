// Device law fit
#include "model/device_fit.h"

#include <algorithm>
#include <cmath>
#include <map>

#include "core/types.h"
#include "model/inverter.h"
#include "model/levenberg.h"

namespace zulu {

namespace {

// A grid needs this many levels of each voltage to place the law's turns
constexpr size_t least_levels = 5;

// Slack on a swept voltage against the grid's ends, V
constexpr double level_slack = 1e-6;

// Threshold as a fraction of vdd and alpha of each start. The other fields
// come from start_device, with the gain set by the measured full-drive current.
constexpr std::pair<double, double> law_starts[] = {{0.2, 1.3}, {0.35, 1.3}, {0.2, 1.8}, {0.35, 1.8}};

constexpr int start_iterations = 300;

// Share of the full-drive current that marks the turn-on voltage, and the
// moderate region's reach below and above it, V
constexpr double turn_on_share = 1e-3;
constexpr double moderate_below = 0.1;
constexpr double moderate_above = 0.2;

std::string describe(const DeviceSweep& sweep, size_t point) {
  return sweep.label + ": point " + std::to_string(point) + " (Vgs " + std::to_string(sweep.vgs[point]) + " V, Vds " +
         std::to_string(sweep.vds[point]) + " V)";
}

}  // namespace

void check_sweep(const DeviceSweep& sweep) {
  if (!(sweep.vdd > 0 && std::isfinite(sweep.vdd))) throw Error(sweep.label + ": the sweep has no supply voltage");
  if (sweep.vgs.size() != sweep.vds.size() || sweep.vgs.size() != sweep.current.size())
    throw Error(sweep.label + ": the sweep's columns differ in length");
  if (sweep.vgs.empty()) throw Error(sweep.label + ": the sweep is empty");

  // every value finite, and a positive current where the drain is biased
  for (size_t point = 0; point < sweep.vgs.size(); ++point) {
    if (!std::isfinite(sweep.vgs[point]) || !std::isfinite(sweep.vds[point]) || !std::isfinite(sweep.current[point]))
      throw Error(describe(sweep, point) + " is not a number");
    if (sweep.vds[point] > level_slack && !(sweep.current[point] > 0))
      throw Error(describe(sweep, point) + " carries " + std::to_string(sweep.current[point]) +
                  " A, not a forward current");
  }

  // levels of each voltage, and every pair of them once
  auto levels = [&](const std::vector<double>& values, const char* name) {
    std::vector<double> sorted = values;
    std::sort(sorted.begin(), sorted.end());
    std::vector<double> distinct;
    for (double value : sorted)
      if (distinct.empty() || value - distinct.back() > level_slack) distinct.push_back(value);
    if (distinct.size() < least_levels)
      throw Error(sweep.label + ": the sweep holds " + std::to_string(distinct.size()) + " levels of " + name +
                  ", at least " + std::to_string(least_levels) + " are needed");
    if (std::fabs(distinct.front()) > level_slack || std::fabs(distinct.back() - sweep.vdd) > level_slack)
      throw Error(sweep.label + ": " + name + " runs from " + std::to_string(distinct.front()) + " V to " +
                  std::to_string(distinct.back()) + " V, not from 0 to " + std::to_string(sweep.vdd) + " V");
    return distinct;
  };
  auto gate_levels = levels(sweep.vgs, "Vgs");
  auto drain_levels = levels(sweep.vds, "Vds");
  if (sweep.vgs.size() != gate_levels.size() * drain_levels.size())
    throw Error(sweep.label + ": the sweep holds " + std::to_string(sweep.vgs.size()) + " points, a grid of " +
                std::to_string(gate_levels.size()) + " by " + std::to_string(drain_levels.size()) + " levels needs " +
                std::to_string(gate_levels.size() * drain_levels.size()));
  auto index = [&](const std::vector<double>& distinct, double value) {
    return std::lower_bound(distinct.begin(), distinct.end(), value - level_slack) - distinct.begin();
  };
  std::map<std::pair<long, long>, size_t> seen;
  for (size_t point = 0; point < sweep.vgs.size(); ++point) {
    auto key = std::make_pair(index(gate_levels, sweep.vgs[point]), index(drain_levels, sweep.vds[point]));
    auto [where, fresh] = seen.emplace(key, point);
    if (!fresh) throw Error(describe(sweep, point) + " repeats point " + std::to_string(where->second));
  }
}

const char* region_name(LawRegion region) {
  switch (region) {
    case LawRegion::weak: return "weak";
    case LawRegion::moderate: return "moderate";
    case LawRegion::strong: return "strong";
  }
  return "?";
}

double turn_on_voltage(const DeviceSweep& sweep) {
  check_sweep(sweep);

  // the column at Vds = vdd, by rising Vgs
  std::vector<std::pair<double, double>> column;
  for (size_t point = 0; point < sweep.vgs.size(); ++point)
    if (std::fabs(sweep.vds[point] - sweep.vdd) <= level_slack)
      column.emplace_back(sweep.vgs[point], sweep.current[point]);
  std::sort(column.begin(), column.end());

  // first level at or above the share, and the crossing before it
  double level = turn_on_share * column.back().second;
  if (column.front().second >= level) return column.front().first;
  for (size_t k = 1; k < column.size(); ++k) {
    if (column[k].second < level) continue;
    double low = std::log(column[k - 1].second), high = std::log(column[k].second);
    double fraction = (std::log(level) - low) / (high - low);
    return column[k - 1].first + fraction * (column[k].first - column[k - 1].first);
  }
  throw Error(sweep.label + ": the current at Vds = vdd never reaches its full-drive share");
}

LawRegion law_region(double vgs, double turn_on) {
  if (vgs < turn_on - moderate_below) return LawRegion::weak;
  if (vgs < turn_on + moderate_above) return LawRegion::moderate;
  return LawRegion::strong;
}

double log_current(const DeviceLaw& law, double vgs, double vds) {
  // logarithm of the softplus overdrive
  double effective = vgs - law.threshold + law.dibl * vds;
  double x = effective / law.smoothing;
  double log_drive;
  if (x > 40)
    log_drive = std::log(effective);
  else if (x < -30)
    log_drive = std::log(law.smoothing) + x;
  else
    log_drive = std::log(law.smoothing * std::log1p(std::exp(x)));

  double log_saturated = std::log(law.gain) + law.alpha * log_drive;
  double modulation = std::log1p(law.length_modulation * vds);
  double vdsat = law.vdsat_gain * std::exp(law.alpha / 2 * log_drive);
  if (vds >= vdsat) return log_saturated + modulation;
  double ratio = vds / vdsat;
  return log_saturated + std::log((2 - ratio) * ratio) + modulation;
}

DeviceFit fit_device_law(const DeviceSweep& sweep) {
  const double vdd = sweep.vdd;
  const double turn_on = turn_on_voltage(sweep);

  // fitted points, their regions, and the current at full drive for the starts
  std::vector<size_t> fitted;
  std::vector<LawRegion> regions;
  double on_current = 0;
  for (size_t point = 0; point < sweep.vgs.size(); ++point) {
    if (sweep.vds[point] > level_slack) {
      fitted.push_back(point);
      regions.push_back(law_region(sweep.vgs[point], turn_on));
    }
    if (std::fabs(sweep.vgs[point] - vdd) <= level_slack && std::fabs(sweep.vds[point] - vdd) <= level_slack)
      on_current = sweep.current[point];
  }
  std::vector<double> log_measured;
  for (size_t point : fitted) log_measured.push_back(std::log(sweep.current[point]));

  auto law_error = [&](const DeviceLaw& law, size_t k) {
    return log_current(law, sweep.vgs[fitted[k]], sweep.vds[fitted[k]]) - log_measured[k];
  };
  ResidualFunction residual = [&](const Eigen::VectorXd& parameters, Eigen::VectorXd& residuals) {
    DeviceLaw law = unpack_device(parameters, vdd, 0);
    residuals.resize(static_cast<Eigen::Index>(fitted.size()));
    for (size_t k = 0; k < fitted.size(); ++k) residuals[k] = law_error(law, k);
    return residuals.allFinite();
  };

  // keep the best of the fixed starts
  LevenbergSettings settings;
  settings.iterations = start_iterations;
  settings.stop_gain = 1e-10;
  DeviceFit fit;
  fit.points = static_cast<int>(fitted.size());
  fit.turn_on = turn_on;
  double best = INFINITY;
  for (auto [threshold, alpha] : law_starts) {
    DeviceLaw start = start_device(on_current, vdd);
    start.threshold = threshold * vdd;
    start.alpha = alpha;
    start.gain = on_current / std::pow(vdd - start.threshold, alpha);
    start.vdsat_gain = 0.3 * vdd / std::pow(vdd - start.threshold, alpha / 2);
    Eigen::VectorXd vector(device_fields);
    pack_device(start, vdd, vector, 0);

    LevenbergResult result =
        levenberg_marquardt(residual, vector, Eigen::VectorXd::Ones(device_fields), settings);
    fit.iterations += result.iterations;
    if (result.cost < best) {
      best = result.cost;
      fit.law = unpack_device(result.parameters, vdd, 0);
    }
  }
  if (!std::isfinite(best)) throw Error(sweep.label + ": the device law fit found no finite cost");

  // errors of the kept law, over all and by region
  double sum = 0;
  double region_sums[law_regions] = {};
  for (size_t k = 0; k < fitted.size(); ++k) {
    double error = law_error(fit.law, k);
    RegionError& region = fit.regions[static_cast<int>(regions[k])];
    ++region.points;
    region_sums[static_cast<int>(regions[k])] += error * error;
    region.log_worst = std::max(region.log_worst, std::fabs(error));
    sum += error * error;
    fit.log_worst = std::max(fit.log_worst, std::fabs(error));
  }
  fit.log_rms = std::sqrt(sum / static_cast<double>(fitted.size()));
  for (int region = 0; region < law_regions; ++region)
    if (fit.regions[region].points > 0)
      fit.regions[region].log_rms = std::sqrt(region_sums[region] / fit.regions[region].points);
  return fit;
}

DeviceLaw parallel_law(const DeviceLaw& finger, int fingers) {
  if (fingers < 1) throw Error("a device role needs at least one finger");
  DeviceLaw law = finger;
  law.gain *= fingers;
  return law;
}

}  // namespace zulu
