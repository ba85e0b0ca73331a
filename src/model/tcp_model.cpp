// Fitted TCP model of one arc and edge
#include "model/tcp_model.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>

#include "model/levenberg.h"

namespace zulu {

namespace {

constexpr int basis_size = 3;
const char* const basis_names[basis_size] = {"offset", "log_transition", "log_load"};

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

std::vector<std::string> correction_names(const std::vector<double>& thresholds) {
  std::vector<std::string> names;
  for (size_t figure = 0; figure <= thresholds.size(); ++figure) {
    std::string name = figure < thresholds.size() ? "tcp_" + label(thresholds[figure]) : "overshoot";
    for (int term = 0; term < basis_size; ++term) names.push_back(name + "_" + basis_names[term]);
  }
  return names;
}

}  // namespace

double to_line(double value, Limits limits) {
  double fraction = (value - limits.low) / (limits.high - limits.low);
  fraction = std::clamp(fraction, 1e-9, 1 - 1e-9);
  return std::log(fraction / (1 - fraction));
}

double named_value(const std::vector<std::pair<std::string, double>>& values, const std::string& name,
                   const std::string& model) {
  for (const auto& [key, value] : values)
    if (key == name) return value;
  throw Error(model + " model: coefficient '" + name + "' is missing");
}

RawResponse raw_response(const std::vector<std::optional<double>>& crossings, const std::optional<double>& overshoot,
                         double overshoot_peak, double reference) {
  RawResponse raw;
  raw.overshoot_peak = overshoot_peak;
  raw.complete = true;
  for (const auto& crossing : crossings) {
    raw.complete = raw.complete && crossing.has_value();
    raw.tcp.push_back(crossing ? *crossing - reference : NAN);
  }
  if (overshoot) raw.overshoot = *overshoot - reference;
  return raw;
}

TcpModel::TcpModel(StageConditions conditions, FitSettings settings)
    : conditions_(std::move(conditions)), settings_(std::move(settings)) {
  const auto& thresholds = conditions_.thresholds;
  if (thresholds.empty()) throw Error("TCP model: no output thresholds given");
  for (size_t index = 0; index < thresholds.size(); ++index) {
    if (!(thresholds[index] > 0 && thresholds[index] < 1))
      throw Error("TCP model: threshold " + label(thresholds[index]) + " is not strictly between 0 and 1");
    if (index > 0 && !(thresholds[index] > thresholds[index - 1]))
      throw Error("TCP model: thresholds must be increasing");
  }
  if (!(conditions_.vdd > 0)) throw Error("TCP model: vdd must be positive");
  if (!(conditions_.ramp_factor > 0)) throw Error("TCP model: ramp factor must be positive");
  if (!(conditions_.slew_derate > 0)) throw Error("TCP model: slew derate must be positive");
  if (!(conditions_.input_threshold > 0 && conditions_.input_threshold < 1))
    throw Error("TCP model: input threshold must be strictly between 0 and 1");
  if (settings_.ramp.ramp_steps < 1 || settings_.ramp.panels < 1 || settings_.iterations < 1)
    throw Error("TCP model: step, panel and iteration counts must be positive");

  // find the slew thresholds
  auto locate = [&](double fraction, const char* which) {
    for (size_t index = 0; index < thresholds.size(); ++index)
      if (std::fabs(thresholds[index] - fraction) < 1e-9) return index;
    throw Error(std::string("TCP model: slew ") + which + " threshold " + label(fraction) +
                " is not among the output thresholds");
  };
  if (!(conditions_.slew_upper > conditions_.slew_lower))
    throw Error("TCP model: slew upper threshold must be above the lower one");
  lower_index_ = locate(conditions_.slew_lower, "lower");
  upper_index_ = locate(conditions_.slew_upper, "upper");
  corrections_.assign((thresholds.size() + 1) * basis_size, 0.0);
}

TcpModel::Prediction TcpModel::corrected(const RawResponse& raw, const Point& point,
                                         const std::vector<double>& corrections) const {
  auto terms = basis(point);
  auto shift = [&](size_t figure) {
    double sum = 0;
    for (int term = 0; term < basis_size; ++term) sum += corrections[figure * basis_size + term] * terms[term];
    return sum;
  };
  Prediction prediction;
  for (size_t index = 0; index < raw.tcp.size(); ++index) prediction.tcp.push_back(raw.tcp[index] + shift(index));
  prediction.slew = table_slew(conditions_, prediction.tcp);
  // The fit follows the overshoot at any size, but a prediction shows it
  // only as large as a run must see it to measure one.
  if (raw.overshoot && raw.overshoot_peak >= least_overshoot)
    prediction.overshoot = *raw.overshoot + shift(raw.tcp.size());
  return prediction;
}

TcpModel::Prediction TcpModel::predict(const Point& point) const {
  if (!fitted_) throw Error(kind() + " model: used before it was fitted or loaded");
  if (!usable_point(point))
    throw Error(kind() + " model: transition and load must be positive (" + describe(point) + ")");
  RawResponse raw = respond(parameters_, point);
  if (!raw.complete) throw Error(kind() + " model: the output misses a threshold at " + describe(point));
  return corrected(raw, point, corrections_);
}

std::vector<double> TcpModel::tcp(const Point& point) const { return predict(point).tcp; }

double TcpModel::slew(const Point& point) const { return predict(point).slew; }

std::optional<double> TcpModel::overshoot_time(const Point& point) const { return predict(point).overshoot; }

double TcpModel::fit_residual() const {
  if (!fit_residual_) throw Error(kind() + " model: no fit residual, the model was not fitted here");
  return *fit_residual_;
}

void TcpModel::fit(const std::vector<Measurement>& points) {
  const size_t count = conditions_.thresholds.size();
  const double vdd = conditions_.vdd;
  const Bound bound;
  const std::string name = kind() + " model";

  // collect usable points
  std::vector<const Measurement*> usable;
  for (const Measurement& point : points) {
    if (!point.ok) continue;
    if (point.tcp.size() != count)
      throw Error(name + ": fit point at " + describe(point.point) + " has " + std::to_string(point.tcp.size()) +
                  " crossings for " + std::to_string(count) + " thresholds");
    bool finite = usable_point(point.point);
    for (double value : point.tcp) finite = finite && std::isfinite(value);
    if (point.overshoot_time) finite = finite && std::isfinite(*point.overshoot_time);
    if (!finite) throw Error(name + ": fit point at " + describe(point.point) + " is not finite and positive");
    usable.push_back(&point);
  }
  if (usable.size() < 4)
    throw Error(name + ": " + std::to_string(usable.size()) + " usable fit points, at least 4 are needed");

  // find the middle point in log space
  double transition_low = INFINITY, transition_high = -INFINITY, load_low = INFINITY, load_high = -INFINITY;
  for (const Measurement* point : usable) {
    transition_low = std::min(transition_low, std::log(point->point.transition));
    transition_high = std::max(transition_high, std::log(point->point.transition));
    load_low = std::min(load_low, std::log(point->point.load));
    load_high = std::max(load_high, std::log(point->point.load));
  }
  if (transition_high - transition_low < 1e-6 || load_high - load_low < 1e-6)
    throw Error(name + ": the fit points need at least two transitions and two loads");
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
  auto swing_time = [&](const Measurement& point) {
    return table_slew(conditions_, point.tcp) * conditions_.slew_derate;
  };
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
  FitStart start;
  start.self_cap = 0.1 * middle->point.load;
  if (lightest->point.load < heaviest->point.load) {
    double slope = (swing_time(*heaviest) - swing_time(*lightest)) / (heaviest->point.load - lightest->point.load);
    double intercept = swing_time(*lightest) - slope * lightest->point.load;
    if (slope > 0 && intercept > 0) start.self_cap = intercept / slope;
  }

  // estimate the drive from the slew at the middle point
  double middle_swing = swing_time(*middle);
  if (!(middle_swing > 0))
    throw Error(name + ": the output at " + describe(middle->point) + " does not swing the " +
                std::string(edge_name(conditions_.output_edge)) + " way");
  double swing = (conditions_.slew_upper - conditions_.slew_lower) * vdd;
  start.on_current = swing * (middle->point.load + start.self_cap) / middle_swing;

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
    double slew = table_slew(conditions_, measurement.tcp);
    rows.push_back({point, Figure::slew, 0, slew, 1 / bound.of(slew)});
    if (measurement.overshoot_time)
      rows.push_back({point, Figure::overshoot, 0, *measurement.overshoot_time,
                      1 / bound.of(*measurement.overshoot_time)});
  }
  const size_t correction_count = (count + 1) * basis_size;

  // Ratio residuals of one parameter vector, and their Jacobian where the
  // model gives gradients. The corrections enter linearly, so they are
  // solved exactly for every vector the fit tries.
  auto evaluate = [&](const Eigen::VectorXd& parameters, Eigen::VectorXd& residuals, std::vector<double>& solved,
                      Eigen::MatrixXd* jacobian) {
    std::vector<RawResponse> raws;
    std::vector<Eigen::MatrixXd> gradients(usable.size());
    for (size_t point = 0; point < usable.size(); ++point) {
      if (jacobian) {
        RawResponse raw;
        if (!respond_gradient(parameters, usable[point]->point, raw, gradients[point])) return false;
        raws.push_back(raw);
      } else {
        raws.push_back(respond(parameters, usable[point]->point));
      }
      if (!raws.back().complete) return false;
    }
    Eigen::VectorXd base(rows.size());
    Eigen::MatrixXd moved;
    if (jacobian) moved = Eigen::MatrixXd::Zero(rows.size(), parameters.size());
    Eigen::MatrixXd design = Eigen::MatrixXd::Zero(rows.size(), correction_count);
    double slew_sign = (conditions_.output_edge == Edge::fall ? -1 : 1) / conditions_.slew_derate;
    for (size_t r = 0; r < rows.size(); ++r) {
      const Row& row = rows[r];
      const RawResponse& raw = raws[row.point];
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
        value = table_slew(conditions_, raw.tcp);
      } else {
        if (!raw.overshoot) return false;
        value = *raw.overshoot;
      }
      base[r] = (value - row.target) * row.weight;

      // gradient of the same figure
      if (!jacobian) continue;
      const Eigen::MatrixXd& gradient = gradients[row.point];
      if (row.figure == Figure::tcp)
        moved.row(r) = row.weight * gradient.row(row.index);
      else if (row.figure == Figure::slew)
        moved.row(r) = row.weight * slew_sign * (gradient.row(upper_index_) - gradient.row(lower_index_));
      else
        moved.row(r) = row.weight * gradient.row(count);
    }

    // solve the corrections on unit columns with a small ridge
    solved.assign(correction_count, 0.0);
    residuals = base;
    if (jacobian) *jacobian = moved;
    if (!settings_.corrections) return residuals.allFinite();
    Eigen::VectorXd norms = design.colwise().norm().transpose();
    for (Eigen::Index column = 0; column < design.cols(); ++column)
      if (norms[column] > 0) design.col(column) /= norms[column];
    Eigen::MatrixXd normal = design.transpose() * design;
    normal.diagonal().array() += 1e-9;
    auto factor = normal.ldlt();
    Eigen::VectorXd scaled = -factor.solve(design.transpose() * base);
    for (Eigen::Index column = 0; column < design.cols(); ++column)
      solved[column] = norms[column] > 0 ? scaled[column] / norms[column] : 0;
    residuals = base + design * scaled;

    // the corrections follow the figures, so only the part of the gradient
    // that they cannot take up is left
    if (jacobian) *jacobian = moved - design * factor.solve(design.transpose() * moved);
    return residuals.allFinite();
  };

  // Fit from every start and keep the one with the least sum of squared
  // ratios, because the stack's fits end in different minima from
  // different body and drive starts.
  std::vector<int> held = held_parameters();
  auto candidates = start_vectors(start);

  bool gradients = gives_gradients();

  // Run Levenberg-Marquardt from one start, or carry on an earlier run of
  // it, for a number of steps. A start that cannot be evaluated gives none.
  auto run_start = [&](size_t candidate, const LevenbergResult* earlier, int steps,
                       double stop_gain) -> std::optional<LevenbergResult> {
    // Shape parameters are held loosely near the start, because nine points
    // leave some of them free to run to their limits.
    const Eigen::VectorXd& centre = candidates[candidate];
    ResidualFunction residual = [&](const Eigen::VectorXd& vector, Eigen::VectorXd& residuals) {
      std::vector<double> unused;
      Eigen::VectorXd ratios;
      if (!evaluate(vector, ratios, unused, nullptr)) return false;
      residuals.resize(ratios.size() + held.size());
      residuals.head(ratios.size()) = ratios;
      for (size_t index = 0; index < held.size(); ++index)
        residuals[ratios.size() + index] = held_weight(held[index]) * (vector[held[index]] - centre[held[index]]);
      return true;
    };
    JacobianFunction jacobian_of;
    if (gradients)
      jacobian_of = [&](const Eigen::VectorXd& vector, Eigen::MatrixXd& jacobian) {
        std::vector<double> unused;
        Eigen::VectorXd ratios;
        Eigen::MatrixXd moved;
        if (!evaluate(vector, ratios, unused, &moved)) return false;
        jacobian = Eigen::MatrixXd::Zero(ratios.size() + held.size(), vector.size());
        jacobian.topRows(ratios.size()) = moved;
        for (size_t index = 0; index < held.size(); ++index)
          jacobian(ratios.size() + index, held[index]) = held_weight(held[index]);
        return true;
      };

    LevenbergSettings levenberg;
    levenberg.iterations = steps;
    levenberg.stop_gain = stop_gain;
    int done = earlier ? earlier->iterations : 0;
    if (earlier) levenberg.initial_damping = earlier->damping;
    if (settings_.progress)
      levenberg.progress = [&](int iteration, double cost) {
        char line[112];
        std::snprintf(line, sizeof line, "fit %s start %zu step %d: cost %.6g", edge_name(conditions_.output_edge),
                      candidate + 1, done + iteration, cost);
        settings_.progress(line);
      };
    try {
      LevenbergResult result = levenberg_marquardt(residual, earlier ? earlier->parameters : centre,
                                                   Eigen::VectorXd::Ones(centre.size()), levenberg, jacobian_of);
      result.iterations += done;
      return result;
    } catch (const Error&) {
      if (candidates.size() == 1) throw;
      return std::nullopt;
    }
  };

  // sum of squared ratios after the corrections, which picks the best start
  auto ratio_cost = [&](const LevenbergResult& result, std::vector<double>* corrections, double* worst) -> double {
    std::vector<double> solved;
    Eigen::VectorXd ratios;
    if (!evaluate(result.parameters, ratios, solved, nullptr)) return INFINITY;
    if (corrections) *corrections = solved;
    if (worst) *worst = ratios.cwiseAbs().maxCoeff();
    return ratios.squaredNorm();
  };

  // Screen every start to a loose gain, then carry the best on to the
  // fit's own gain. A run carried on takes the steps it would have taken
  // without the screen.
  std::vector<std::optional<LevenbergResult>> runs(candidates.size());
  bool screened = settings_.screen_gain > settings_.stop_gain;
  std::vector<double> screen_costs(candidates.size(), INFINITY);
  fit_steps_ = 0;
  for (size_t candidate = 0; candidate < candidates.size(); ++candidate) {
    runs[candidate] = run_start(candidate, nullptr, settings_.iterations,
                                screened ? settings_.screen_gain : settings_.stop_gain);
    if (runs[candidate]) screen_costs[candidate] = ratio_cost(*runs[candidate], nullptr, nullptr);
    if (runs[candidate]) fit_steps_ += runs[candidate]->iterations;
  }
  if (screened)
    for (size_t candidate : best_starts(screen_costs, settings_.carried_starts)) {
      const LevenbergResult& earlier = *runs[candidate];
      if (earlier.stalled || earlier.iterations >= settings_.iterations) continue;
      int before = earlier.iterations;
      auto carried = run_start(candidate, &earlier, settings_.iterations - earlier.iterations, settings_.stop_gain);
      if (!carried) continue;
      fit_steps_ += carried->iterations - before;
      runs[candidate] = carried;
    }

  // keep the best parameters and their corrections
  std::optional<Eigen::VectorXd> best;
  std::vector<double> best_corrections;
  double best_cost = INFINITY, best_worst = 0;
  for (const auto& run : runs) {
    if (!run) continue;
    std::vector<double> corrections;
    double worst = 0;
    double cost = ratio_cost(*run, &corrections, &worst);
    if (cost < best_cost) {
      best_cost = cost;
      best = run->parameters;
      best_corrections = corrections;
      best_worst = worst;
    }
  }
  if (!best) throw Error(name + ": no start gave a stage that can be evaluated at the fit points");

  // count the starts that ended at the kept parameters
  auto kept = physical(*best);
  fit_starts_ = static_cast<int>(candidates.size());
  agreeing_starts_ = 0;
  for (const auto& run : runs) {
    if (!run) continue;
    auto ended = physical(run->parameters);
    bool same = ended.size() == kept.size();
    for (size_t k = 0; same && k < kept.size(); ++k)
      same = std::fabs(ended[k].second - kept[k].second) <= 0.01 * std::fabs(kept[k].second);
    agreeing_starts_ += same;
  }
  parameters_ = *best;
  corrections_ = best_corrections;
  fit_residual_ = best_worst;
  fitted_ = true;
}

std::vector<size_t> best_starts(const std::vector<double>& costs, size_t count) {
  std::vector<size_t> order;
  for (size_t index = 0; index < costs.size(); ++index)
    if (std::isfinite(costs[index])) order.push_back(index);
  std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) { return costs[a] < costs[b]; });
  if (order.size() > count) order.resize(count);
  return order;
}

std::vector<std::pair<std::string, double>> TcpModel::coefficients() const {
  if (!fitted_) throw Error(kind() + " model: no coefficients before a fit or load");
  auto values = physical(parameters_);
  auto names = correction_names(conditions_.thresholds);
  for (size_t index = 0; index < names.size(); ++index) values.emplace_back(names[index], corrections_[index]);
  return values;
}

void TcpModel::set_coefficients(const std::vector<std::pair<std::string, double>>& values) {
  const std::string name = kind() + " model";
  std::vector<std::string> expected;
  for (const auto& [key, value] : physical(start_vector(FitStart{1e-15, 1e-4}))) expected.push_back(key);
  size_t physical_count = expected.size();
  auto names = correction_names(conditions_.thresholds);
  expected.insert(expected.end(), names.begin(), names.end());

  // fill every slot exactly once
  std::map<std::string, double> given;
  std::set<std::string> known(expected.begin(), expected.end());
  for (const auto& [key, value] : values) {
    if (!known.count(key)) throw Error(name + ": unknown coefficient '" + key + "'");
    if (given.count(key)) throw Error(name + ": coefficient '" + key + "' is given twice");
    if (!std::isfinite(value)) throw Error(name + ": coefficient '" + key + "' is not finite");
    given[key] = value;
  }
  for (const auto& key : expected)
    if (!given.count(key)) throw Error(name + ": coefficient '" + key + "' is missing");

  std::vector<std::pair<std::string, double>> stage;
  for (size_t index = 0; index < physical_count; ++index) stage.emplace_back(expected[index], given[expected[index]]);
  Eigen::VectorXd parameters = from_physical(stage);
  std::vector<double> corrections;
  for (const auto& key : names) corrections.push_back(given[key]);

  parameters_ = parameters;
  corrections_ = corrections;
  fit_residual_.reset();
  fitted_ = true;
}

}  // namespace zulu
