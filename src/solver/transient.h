// Transient analysis
#pragma once

#include <array>
#include <string>
#include <vector>

#include <Eigen/Core>

#include "core/waveform.h"
#include "solver/circuit.h"

namespace zulu::solver {

enum class Factorisation { automatic, dense, sparse };

// Unknowns up to this count are solved by dense LU in automatic mode
constexpr size_t dense_limit = 24;

// A Newton solve has converged when its last update moved every node by at
// most reltol * |v| + vntol and every source current by at most
// reltol * |i| + abstol, and every node's residual current is at most
// reltol times the largest current into it plus abstol. A step is accepted
// when the truncation error of every node's charge is at most
// C * (reltol * V + vntol) + chgtol, where C is the node's capacitance and V
// the largest node voltage so far.
struct TransientSettings {
  // run
  double stop = 0;        // s, must be positive
  double max_step = 0;    // s, 0 takes stop / 50
  double fine_from = 0;   // s, start of a window of finer steps, such as an input ramp
  double fine_until = 0;  // s, its end; no window when not after fine_from
  double fine_step = 0;   // s, largest step inside the window
  double first_step = 0;  // s, 0 takes a tenth of the maximum step or of the first breakpoint

  // tolerances
  double reltol = 1e-3;
  double vntol = 1e-6;                // V
  double abstol = 1e-12;              // A
  double chgtol = 1e-20;              // C
  double gmin = 1e-12;                // S, from every node to ground in the operating point only
  double newton_voltage_limit = 0.5;  // V, largest node change of one Newton update

  // count limits
  int newton_iterations = 50;  // updates of one solve at a time point
  int dc_iterations = 100;     // updates of one operating point solve
  int damping_halvings = 8;    // of one Newton update while the residual grows
  int step_halvings = 10;      // of one time point after Newton fails
  int gmin_steps = 50;         // solves of gmin stepping, 0 for none
  int source_steps = 50;       // solves of source stepping, 0 for none
  int max_steps = 200000;      // accepted steps
  int max_rejections = 20000;  // steps rejected on truncation error

  Factorisation factorisation = Factorisation::automatic;
};

struct TransientCounts {
  int steps = 0;          // accepted
  int rejections = 0;     // on truncation error
  int halvings = 0;       // after a failed Newton solve
  int most_halvings = 0;  // at the hardest time point
  int newton = 0;         // updates of the transient
  int most_newton = 0;    // updates of the hardest solve that converged, rejected steps included
  int dc_newton = 0;      // updates of the operating point, stepping included
};

// What a run records
struct Probes {
  std::vector<std::string> nodes;
  std::vector<std::string> sources;
};

// Every accepted time point from 0 to stop. A source current is the current
// the source delivers into its plus node (the negative of SPICE's i(V)), and
// its charge is that current integrated by the rule of each step, so that it
// matches the node charges exactly.
struct TransientResult {
  std::vector<double> time;
  std::vector<std::string> nodes, sources;
  std::vector<std::vector<double>> voltage;  // one a probed node
  std::vector<std::vector<double>> current;  // one a probed source
  std::vector<std::vector<double>> charge;   // one a probed source, from 0 at t = 0
  TransientCounts counts;

  Trace node(const std::string& name) const;
  Trace source_current(const std::string& name) const;
  Trace source_charge(const std::string& name) const;
};

struct OperatingPoint {
  std::vector<double> voltage;  // by node index
  std::vector<double> current;  // by source index, into the plus node
  int newton = 0;        // updates, stepping included
  int gmin_steps = 0;    // solves of gmin stepping
  int source_steps = 0;  // solves of source stepping
};

// Node voltages at t = 0. When Newton fails from zero, gmin steps down from
// 1e-2 S to the set gmin and then the sources step up from zero. Throws Error
// when all three fail.
OperatingPoint operating_point(const Circuit& circuit, const TransientSettings& settings);

// Transient from the operating point at t = 0 to settings.stop. Throws Error
// naming the limit and the time when a count limit is reached.
TransientResult transient(const Circuit& circuit, const TransientSettings& settings, const Probes& probes);

// The new point and the accepted points before it, newest first, four for a
// trapezoidal step and three for a backward Euler step. The node charges at
// these times give the local truncation error by divided differences,
// h^3 q''' / 12 for a trapezoidal step and h^2 q'' / 2 for a backward Euler
// step, where h is the last step.
struct StepHistory {
  int order = 2;  // 1 backward Euler, 2 trapezoidal
  std::array<double, 4> time{};
  std::array<Eigen::VectorXd, 4> charge;
  Eigen::VectorXd capacitance;  // dq/dv of each node at the new point, 0 for a node not judged
  double voltage_scale = 0;     // largest node voltage seen so far
};

struct StepJudgement {
  bool accepted = false;
  double ratio = 0;      // largest truncation error over its tolerance
  double next_step = 0;  // before the maximum step and breakpoints apply
};

// A node's tolerance is capacitance * (reltol * voltage_scale + vntol) + chgtol.
// The step is accepted when no node's error exceeds it, and the next step is
// 0.9 (tolerance / error)^(1 / (order + 1)) times it, from 0.1 to 2 times.
StepJudgement judge_step(const StepHistory& history, const TransientSettings& settings);

}  // namespace zulu::solver
