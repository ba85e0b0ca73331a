// Levenberg-Marquardt least squares
#include "model/levenberg.h"

#include <cmath>

#include "core/types.h"

namespace zulu {

LevenbergResult levenberg_marquardt(const ResidualFunction& residual, const Eigen::VectorXd& start,
                                    const Eigen::VectorXd& scale, const LevenbergSettings& settings,
                                    const JacobianFunction& jacobian_of) {
  LevenbergResult best;
  best.parameters = start;
  if (!residual(best.parameters, best.residuals) || !best.residuals.allFinite())
    throw Error("model fit: the starting parameters cannot be evaluated");
  best.cost = best.residuals.squaredNorm();
  if (settings.progress) settings.progress(0, best.cost);

  const Eigen::Index count = start.size();
  double damping = settings.initial_damping;
  Eigen::MatrixXd jacobian(best.residuals.size(), count);
  bool refresh = true;
  Eigen::VectorXd shifted_residuals;

  for (int iteration = 0; iteration < settings.iterations; ++iteration) {
    best.iterations = iteration + 1;

    // Jacobian of the problem, else forward differences
    if (refresh && jacobian_of) {
      if (!jacobian_of(best.parameters, jacobian) || !jacobian.allFinite() || jacobian.rows() != best.residuals.size() ||
          jacobian.cols() != count)
        throw Error("model fit: the Jacobian cannot be evaluated at the current parameters");
      refresh = false;
    }
    if (refresh) {
      for (Eigen::Index column = 0; column < count; ++column) {
        Eigen::VectorXd shifted = best.parameters;
        double delta = settings.difference_step * std::max(std::fabs(shifted[column]), scale[column]);
        shifted[column] += delta;
        if (!residual(shifted, shifted_residuals) || !shifted_residuals.allFinite()) {
          shifted[column] -= 2 * delta;
          delta = -delta;
          if (!residual(shifted, shifted_residuals) || !shifted_residuals.allFinite())
            throw Error("model fit: residuals cannot be evaluated near the current parameters");
        }
        jacobian.col(column) = (shifted_residuals - best.residuals) / delta;
      }
      refresh = false;
    }

    // damped normal equations, scaled by the diagonal
    Eigen::MatrixXd normal = jacobian.transpose() * jacobian;
    Eigen::VectorXd gradient = jacobian.transpose() * best.residuals;
    Eigen::VectorXd diagonal = normal.diagonal().cwiseMax(1e-12 * normal.diagonal().maxCoeff() + 1e-300);
    Eigen::MatrixXd damped = normal;
    damped.diagonal() += damping * diagonal;
    Eigen::VectorXd step = -damped.ldlt().solve(gradient);
    if (!step.allFinite()) {
      damping *= 10;
      continue;
    }

    // accept or reject
    Eigen::VectorXd trial = best.parameters + step;
    Eigen::VectorXd trial_residuals;
    bool evaluated = residual(trial, trial_residuals) && trial_residuals.allFinite();
    double trial_cost = evaluated ? trial_residuals.squaredNorm() : INFINITY;
    if (trial_cost < best.cost) {
      double gain = best.cost - trial_cost;
      best.parameters = trial;
      best.residuals = trial_residuals;
      best.cost = trial_cost;
      damping = std::max(damping / 3, 1e-12);
      refresh = true;
      if (settings.progress) settings.progress(iteration, best.cost);
      if (gain < settings.stop_gain * best.cost) break;
    } else {
      damping *= 4;
      if (damping > 1e12) {
        best.stalled = true;
        break;
      }
    }
  }
  best.damping = damping;
  return best;
}

}  // namespace zulu
