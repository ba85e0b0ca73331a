// Inverter TCP model
#pragma once

#include <functional>
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "core/types.h"
#include "model/stage.h"

namespace zulu {

struct StageConditions {
  double vdd = 1.8;
  std::vector<double> thresholds;   // fractions of vdd, increasing
  double input_threshold = 0.5;     // fraction of vdd
  double ramp_factor = 1 / 0.6;     // full input swing lasts ramp_factor * transition
  double slew_lower = 0.2;
  double slew_upper = 0.8;
  double slew_derate = 1;
  Edge output_edge = Edge::fall;
};

// Liberty transition from the crossings: the time between the slew
// thresholds, positive on either edge, divided by the slew derate
double table_slew(const StageConditions& conditions, const std::vector<double>& tcp);

struct InverterFitSettings {
  RampSettings ramp;
  int iterations = 60;              // Levenberg-Marquardt steps
  bool corrections = true;          // per-figure term linear in ln transition and ln load
  double prior_weight = 0.5;        // pull of each shape parameter towards its start
  std::function<void(const std::string&)> progress;  // one line per fit step
};

class InverterModel {
 public:
  explicit InverterModel(StageConditions conditions, InverterFitSettings settings = {});

  void fit(const std::vector<Measurement>& points);

  std::vector<double> tcp(const Point& point) const;
  double slew(const Point& point) const;
  std::optional<double> overshoot_time(const Point& point) const;

  std::vector<std::pair<std::string, double>> coefficients() const;
  void set_coefficients(const std::vector<std::pair<std::string, double>>& values);

  // Worst ratio over the fit points; an error when the model was loaded
  double fit_residual() const;
  const StageConditions& conditions() const { return conditions_; }

  // Every figure the fit and the judge compare, thresholds first, then the
  // slew, then the overshoot time (absent when the model has none)
  struct Prediction {
    std::vector<double> tcp;
    double slew = 0;
    std::optional<double> overshoot;
  };
  Prediction predict(const Point& point) const;

 private:
  struct Raw {
    std::vector<double> tcp;
    std::optional<double> overshoot;
    bool complete = false;
  };
  Raw simulate(const RampStage& stage, const Point& point) const;
  Prediction corrected(const Raw& raw, const Point& point, const std::vector<double>& corrections) const;
  double slew_of(const std::vector<double>& tcp) const;

  StageConditions conditions_;
  InverterFitSettings settings_;
  size_t lower_index_ = 0;
  size_t upper_index_ = 0;
  RampStage stage_;
  std::vector<double> corrections_;  // three per threshold, then three for the overshoot
  bool fitted_ = false;
  std::optional<double> fit_residual_;
};

}  // namespace zulu
