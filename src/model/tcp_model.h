// Fitted TCP model of one arc and edge
#pragma once

#include <functional>
#include <memory>
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include <Eigen/Dense>

#include "core/stage_conditions.h"
#include "core/types.h"
#include "model/stage.h"

namespace zulu {

struct FitSettings {
  RampSettings ramp;
  int iterations = 60;              // Levenberg-Marquardt steps
  bool corrections = true;          // per-figure term linear in ln transition and ln load
  double prior_weight = 0.5;        // pull of each shape parameter towards its start
  double stop_gain = 1e-6;          // a start ends once a step gains less than this share of its cost
  double screen_gain = 0;           // looser gain that ends every start first, 0 for no screen
  int carried_starts = 1;           // best starts of the screen carried on to stop_gain
  std::function<void(const std::string&)> progress;  // one line per fit step
};

// Indices of the count least finite costs, least first; ties keep their order
std::vector<size_t> best_starts(const std::vector<double>& costs, size_t count);

// Crossings of the physical stage before the corrections, seconds from the
// input threshold
struct RawResponse {
  std::vector<double> tcp;
  std::optional<double> overshoot;
  double overshoot_peak = 0;  // V past the start rail
  bool complete = false;
};

// Crossings from the start of the ramp taken to the input threshold's time
// at reference; a missing crossing leaves the response incomplete
RawResponse raw_response(const std::vector<std::optional<double>>& crossings, const std::optional<double>& overshoot,
                         double overshoot_peak, double reference);

// What the measurements say before any fit: the load the cell adds to its own
// output and the current that swings it at the middle point
struct FitStart {
  double self_cap = 0;    // F
  double on_current = 0;  // A
};

// A stage as ngspice measured it before any fit. The model file keeps it
// beside the fitted figures, and a refit carries it over.
struct MeasuredStage {
  double output_cap = 0;      // F, CO, mean of the charge steps at Y in the start and end states
  double miller_cap = 0;      // F, CM from a step of the pin at the middle state, 0 when the pin gates no finger at Y
  double channel_rail = 0;    // F/V, the lone device's drain share of its channel, Y at its start rail
  double channel_mid = 0;     // F/V, the same with Y halfway
  DeviceLaw pull, oppose;     // inverter stage
  DeviceLaw single, series;   // stack stage, the lone device and each device of the pair
};

// A physical stage whose parameters the fit moves on the real line, with one
// correction a + b ln TR + c ln Cl on every TCP and the overshoot time
class TcpModel {
 public:
  TcpModel(StageConditions conditions, FitSettings settings);
  virtual ~TcpModel() = default;

  virtual std::string kind() const = 0;
  // An unfitted model of the same kind, case and settings
  virtual std::shared_ptr<TcpModel> blank() const = 0;

  void fit(const std::vector<Measurement>& points);

  // Every figure the fit and the judge compare, thresholds first, then the
  // slew, then the overshoot time (absent when the model has none)
  struct Prediction {
    std::vector<double> tcp;
    double slew = 0;
    std::optional<double> overshoot;
  };
  Prediction predict(const Point& point) const;
  std::vector<double> tcp(const Point& point) const;
  double slew(const Point& point) const;
  std::optional<double> overshoot_time(const Point& point) const;

  std::vector<std::pair<std::string, double>> coefficients() const;
  void set_coefficients(const std::vector<std::pair<std::string, double>>& values);

  // Worst ratio over the fit points; an error when the model was loaded
  double fit_residual() const;
  // Levenberg-Marquardt steps of the last fit over every start
  int fit_steps() const { return fit_steps_; }
  // Starts of the last fit, and how many of them ended within 1 % of the
  // kept parameters in every physical figure
  int fit_starts() const { return fit_starts_; }
  int agreeing_starts() const { return agreeing_starts_; }
  const StageConditions& conditions() const { return conditions_; }

 protected:
  // Physical parameters on the real line
  virtual Eigen::VectorXd start_vector(const FitStart& start) const = 0;
  // Starts of the fit, the first being start_vector
  virtual std::vector<Eigen::VectorXd> start_vectors(const FitStart& start) const { return {start_vector(start)}; }
  virtual std::vector<int> held_parameters() const = 0;  // pulled towards their start
  // Pull of one held parameter towards its start, per unit on the real line
  virtual double held_weight(int) const { return settings_.prior_weight; }
  virtual RawResponse respond(const Eigen::VectorXd& parameters, const Point& point) const = 0;
  // The response with the gradient of each crossing (rows in threshold
  // order, then the overshoot time) over the parameters, for a model that
  // gives gradients. A model without them is fitted by differences.
  virtual bool gives_gradients() const { return false; }
  virtual bool respond_gradient(const Eigen::VectorXd&, const Point&, RawResponse&, Eigen::MatrixXd&) const {
    return false;
  }
  // Named physical coefficients of a parameter vector, and back
  virtual std::vector<std::pair<std::string, double>> physical(const Eigen::VectorXd& parameters) const = 0;
  virtual Eigen::VectorXd from_physical(const std::vector<std::pair<std::string, double>>& values) const = 0;

  StageConditions conditions_;
  FitSettings settings_;

 private:
  Prediction corrected(const RawResponse& raw, const Point& point, const std::vector<double>& corrections) const;

  size_t lower_index_ = 0;
  size_t upper_index_ = 0;
  Eigen::VectorXd parameters_;
  std::vector<double> corrections_;  // three per threshold, then three for the overshoot
  bool fitted_ = false;
  std::optional<double> fit_residual_;
  int fit_steps_ = 0;
  int fit_starts_ = 0;
  int agreeing_starts_ = 0;
};

// Read one physical value by name, for from_physical
double named_value(const std::vector<std::pair<std::string, double>>& values, const std::string& name,
                   const std::string& model);

// Fit parameters on the real line: a logistic inside physical limits
struct Limits {
  double low;
  double high;
};
double to_line(double value, Limits limits);
template <class T>
T from_line(const T& value, Limits limits) {
  using std::exp;
  return limits.low + (limits.high - limits.low) / (1 + exp(-value));
}

}  // namespace zulu
