// Levenberg-Marquardt least squares
#pragma once

#include <functional>

#include <Eigen/Dense>

namespace zulu {

// Residual function: fills residuals for parameters, returns false when the
// parameters cannot be evaluated (the step is then rejected).
using ResidualFunction = std::function<bool(const Eigen::VectorXd&, Eigen::VectorXd&)>;

// Jacobian of the residuals at the parameters, for a problem that has one;
// returns false when it cannot be evaluated there
using JacobianFunction = std::function<bool(const Eigen::VectorXd&, Eigen::MatrixXd&)>;

struct LevenbergSettings {
  int iterations = 100;          // accepted or rejected steps, counted
  double difference_step = 1e-6; // forward difference, relative to max(|p|, scale)
  double initial_damping = 1e-3;  // or the damping where an earlier run of the same problem stopped
  double stop_gain = 1e-6;       // stop once an accepted step gains less than this share of the cost
  std::function<void(int iteration, double cost)> progress;  // called after each accepted step
};

struct LevenbergResult {
  Eigen::VectorXd parameters;
  Eigen::VectorXd residuals;
  double cost = 0;               // sum of squared residuals
  int iterations = 0;
  double damping = 0;            // where the run stopped, to carry it on
  bool stalled = false;          // stopped because no step could gain any more
};

// Minimise |r(p)|^2 from start. scale gives the size of each parameter for
// the difference step, which is taken where no Jacobian function is given. Throws zulu::Error when the start cannot be evaluated.
LevenbergResult levenberg_marquardt(const ResidualFunction& residual, const Eigen::VectorXd& start,
                                    const Eigen::VectorXd& scale, const LevenbergSettings& settings = {},
                                    const JacobianFunction& jacobian_of = {});

}  // namespace zulu
