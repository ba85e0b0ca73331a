// Transient analysis
#include "solver/transient.h"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include <Eigen/Dense>
#include <Eigen/Sparse>
#include <Eigen/SparseLU>

#include "core/types.h"

namespace zulu::solver {

namespace {

// Conditions of one Newton solve. The charge rule gives the charge current
// of a node as a (q - q_previous) - b i_previous, with a = 0 at DC.
struct SolvePoint {
  double time = 0;
  double a = 0, b = 0;
  const Eigen::VectorXd* charge = nullptr;
  const Eigen::VectorXd* flow = nullptr;
  double gmin = 0;
  double source_scale = 1;
};

class Engine {
 public:
  Engine(const Circuit& circuit, const TransientSettings& settings);

  OperatingPoint operating_point();
  TransientResult run(const Probes& probes);

 private:
  int slot(int row, int column) const;
  void add_constant(std::vector<double>& values, int row, int column, double value) const;
  void assemble_constant(double a, double gmin);
  void evaluate(const Eigen::VectorXd& x, const SolvePoint& point, bool jacobian);
  bool evaluate_inside(const Eigen::VectorXd& x, const SolvePoint& point, bool jacobian);
  void factor(const std::string& where, double time);
  bool residual_small(const SolvePoint& point) const;
  bool sources_met(const SolvePoint& point) const;
  bool update_small(const Eigen::VectorXd& before, const Eigen::VectorXd& after) const;
  double merit(const Eigen::VectorXd& weights) const;
  bool newton(Eigen::VectorXd& x, const SolvePoint& point, int limit, int& updates, const std::string& where);
  Eigen::VectorXd solve_dc(OperatingPoint& counts);

  const Circuit& circuit_;
  TransientSettings settings_;
  int nodes_ = 0, sources_ = 0, size_ = 0;
  bool linear_ = true;
  bool use_sparse_ = false;
  std::vector<bool> pinned_;
  std::string range_message_;  // the last element asked outside its range, since the last converged solve

  // Jacobian storage, dense column-major or the values of a compressed sparse matrix
  Eigen::MatrixXd dense_;
  Eigen::SparseMatrix<double> sparse_;
  double* values_ = nullptr;
  size_t value_count_ = 0;
  std::vector<double> conductance_values_, capacitance_values_;
  std::vector<int> diagonal_slots_;
  std::vector<std::array<int, max_terminals * max_terminals>> element_slots_;
  Eigen::VectorXd constant_capacitance_;

  // factorisations
  Eigen::PartialPivLU<Eigen::MatrixXd> dense_lu_;
  Eigen::SparseLU<Eigen::SparseMatrix<double>, Eigen::COLAMDOrdering<int>> sparse_lu_;
  bool analysed_ = false;
  bool factored_ = false;
  double factored_a_ = 0, factored_gmin_ = 0;

  // results of the last evaluation
  Eigen::VectorXd residual_, scale_, charge_, capacitance_;
  Eigen::VectorXd update_, trial_, weights_;
};

Engine::Engine(const Circuit& circuit, const TransientSettings& settings)
    : circuit_(circuit), settings_(settings) {
  nodes_ = static_cast<int>(circuit.node_count());
  sources_ = static_cast<int>(circuit.sources().size());
  size_ = nodes_ + sources_;
  linear_ = circuit.elements().empty();
  if (nodes_ == 0) throw Error("circuit: no nodes besides ground");

  // check settings
  auto positive = [](double value) { return std::isfinite(value) && value > 0; };
  auto not_negative = [](double value) { return std::isfinite(value) && value >= 0; };
  if (!(positive(settings_.reltol) && positive(settings_.vntol) && positive(settings_.abstol) &&
        not_negative(settings_.chgtol) && not_negative(settings_.gmin) && positive(settings_.newton_voltage_limit)))
    throw Error("transient: tolerances, gmin and the Newton voltage limit must be positive numbers");
  if (settings_.newton_iterations < 1 || settings_.dc_iterations < 1 || settings_.damping_halvings < 0 ||
      settings_.step_halvings < 0 || settings_.gmin_steps < 0 || settings_.source_steps < 0 ||
      settings_.max_steps < 1 || settings_.max_rejections < 0)
    throw Error("transient: iteration and step limits must be counts, at least 1 for Newton and steps");

  // find the nodes tied to ground through voltage sources alone
  std::vector<int> parent(nodes_ + 1);
  for (int i = 0; i <= nodes_; ++i) parent[i] = i;
  auto root = [&](int node) {
    int index = node == ground ? nodes_ : node;
    while (parent[index] != index) index = parent[index] = parent[parent[index]];
    return index;
  };
  for (const auto& source : circuit.sources()) parent[root(source.plus)] = root(source.minus);
  pinned_.resize(nodes_);
  for (int i = 0; i < nodes_; ++i) pinned_[i] = root(i) == root(ground);

  // choose the factorisation
  use_sparse_ = settings_.factorisation == Factorisation::sparse ||
                (settings_.factorisation == Factorisation::automatic && static_cast<size_t>(size_) > dense_limit);

  // list every position the Jacobian fills
  std::vector<std::pair<int, int>> positions;
  auto branch = [&](int a, int b) {
    if (a != ground) positions.push_back({a, a});
    if (b != ground) positions.push_back({b, b});
    if (a != ground && b != ground) {
      positions.push_back({a, b});
      positions.push_back({b, a});
    }
  };
  for (int i = 0; i < nodes_; ++i) positions.push_back({i, i});
  for (const auto& resistor : circuit.resistors()) branch(resistor.a, resistor.b);
  for (const auto& capacitor : circuit.capacitors()) branch(capacitor.a, capacitor.b);
  for (int k = 0; k < sources_; ++k) {
    const auto& source = circuit.sources()[k];
    int row = nodes_ + k;
    for (int node : {source.plus, source.minus})
      if (node != ground) {
        positions.push_back({node, row});
        positions.push_back({row, node});
      }
  }
  for (const auto& instance : circuit.elements())
    for (int row : instance.nodes)
      for (int column : instance.nodes)
        if (row != ground && column != ground) positions.push_back({row, column});

  // storage
  if (use_sparse_) {
    std::vector<Eigen::Triplet<double>> triplets;
    for (auto [row, column] : positions) triplets.emplace_back(row, column, 0.0);
    sparse_.resize(size_, size_);
    sparse_.setFromTriplets(triplets.begin(), triplets.end());
    sparse_.makeCompressed();
    values_ = sparse_.valuePtr();
    value_count_ = sparse_.nonZeros();
  } else {
    dense_ = Eigen::MatrixXd::Zero(size_, size_);
    values_ = dense_.data();
    value_count_ = static_cast<size_t>(size_) * size_;
  }

  // constant parts
  conductance_values_.assign(value_count_, 0.0);
  capacitance_values_.assign(value_count_, 0.0);
  constant_capacitance_ = Eigen::VectorXd::Zero(nodes_);
  auto stamp = [&](std::vector<double>& values, int a, int b, double value) {
    add_constant(values, a, a, value);
    add_constant(values, b, b, value);
    add_constant(values, a, b, -value);
    add_constant(values, b, a, -value);
  };
  for (const auto& resistor : circuit.resistors())
    stamp(conductance_values_, resistor.a, resistor.b, resistor.conductance);
  for (const auto& capacitor : circuit.capacitors()) {
    stamp(capacitance_values_, capacitor.a, capacitor.b, capacitor.capacitance);
    if (capacitor.a != ground) constant_capacitance_[capacitor.a] += capacitor.capacitance;
    if (capacitor.b != ground) constant_capacitance_[capacitor.b] += capacitor.capacitance;
  }
  for (int k = 0; k < sources_; ++k) {
    const auto& source = circuit.sources()[k];
    int row = nodes_ + k;
    add_constant(conductance_values_, source.plus, row, -1);
    add_constant(conductance_values_, source.minus, row, 1);
    add_constant(conductance_values_, row, source.plus, 1);
    add_constant(conductance_values_, row, source.minus, -1);
  }
  for (int i = 0; i < nodes_; ++i) diagonal_slots_.push_back(slot(i, i));
  for (const auto& instance : circuit.elements()) {
    std::array<int, max_terminals * max_terminals> slots;
    slots.fill(-1);
    size_t count = instance.nodes.size();
    for (size_t row = 0; row < count; ++row)
      for (size_t column = 0; column < count; ++column)
        if (instance.nodes[row] != ground && instance.nodes[column] != ground)
          slots[row * max_terminals + column] = slot(instance.nodes[row], instance.nodes[column]);
    element_slots_.push_back(slots);
  }

  residual_.resize(size_);
  scale_.resize(nodes_);
  charge_.resize(nodes_);
  capacitance_.resize(nodes_);
}

int Engine::slot(int row, int column) const {
  if (!use_sparse_) return column * size_ + row;
  const int* inner = sparse_.innerIndexPtr();
  const int* begin = inner + sparse_.outerIndexPtr()[column];
  const int* end = inner + sparse_.outerIndexPtr()[column + 1];
  const int* found = std::lower_bound(begin, end, row);
  return static_cast<int>(found - inner);
}

void Engine::add_constant(std::vector<double>& values, int row, int column, double value) const {
  if (row == ground || column == ground) return;
  values[slot(row, column)] += value;
}

void Engine::assemble_constant(double a, double gmin) {
  for (size_t i = 0; i < value_count_; ++i) values_[i] = conductance_values_[i] + a * capacitance_values_[i];
  if (gmin > 0)
    for (int i = 0; i < nodes_; ++i) values_[diagonal_slots_[i]] += gmin;
}

void Engine::evaluate(const Eigen::VectorXd& x, const SolvePoint& point, bool jacobian) {
  residual_.setZero();
  scale_.setZero();
  charge_.setZero();
  capacitance_ = constant_capacitance_;
  if (jacobian) assemble_constant(point.a, point.gmin);
  auto voltage = [&](int node) { return node == ground ? 0.0 : x[node]; };

  // resistors
  for (const auto& resistor : circuit_.resistors()) {
    double current = resistor.conductance * (voltage(resistor.a) - voltage(resistor.b));
    double size = std::fabs(current);
    if (resistor.a != ground) {
      residual_[resistor.a] += current;
      scale_[resistor.a] = std::max(scale_[resistor.a], size);
    }
    if (resistor.b != ground) {
      residual_[resistor.b] -= current;
      scale_[resistor.b] = std::max(scale_[resistor.b], size);
    }
  }

  // capacitors
  for (const auto& capacitor : circuit_.capacitors()) {
    double charge = capacitor.capacitance * (voltage(capacitor.a) - voltage(capacitor.b));
    if (capacitor.a != ground) charge_[capacitor.a] += charge;
    if (capacitor.b != ground) charge_[capacitor.b] -= charge;
  }

  // voltage sources
  for (int k = 0; k < sources_; ++k) {
    const auto& source = circuit_.sources()[k];
    double current = x[nodes_ + k];
    if (source.plus != ground) {
      residual_[source.plus] -= current;
      scale_[source.plus] = std::max(scale_[source.plus], std::fabs(current));
    }
    if (source.minus != ground) {
      residual_[source.minus] += current;
      scale_[source.minus] = std::max(scale_[source.minus], std::fabs(current));
    }
    residual_[nodes_ + k] = voltage(source.plus) - voltage(source.minus) - point.source_scale * source.at(point.time);
  }

  // nonlinear elements
  const auto& elements = circuit_.elements();
  std::array<double, max_terminals> terminal_voltages{};
  TerminalState state;
  for (size_t e = 0; e < elements.size(); ++e) {
    const auto& nodes = elements[e].nodes;
    size_t count = nodes.size();
    for (size_t t = 0; t < count; ++t) terminal_voltages[t] = voltage(nodes[t]);
    elements[e].element->evaluate(terminal_voltages.data(), state);
    for (size_t t = 0; t < count; ++t) {
      int node = nodes[t];
      if (node == ground) continue;
      residual_[node] += state.current[t];
      scale_[node] = std::max(scale_[node], std::fabs(state.current[t]));
      charge_[node] += state.charge[t];
      for (size_t u = 0; u < count; ++u)
        if (nodes[u] == node) capacitance_[node] += state.dcharge[t * max_terminals + u];
    }
    if (jacobian) {
      const auto& slots = element_slots_[e];
      for (size_t t = 0; t < count; ++t)
        for (size_t u = 0; u < count; ++u) {
          int position = slots[t * max_terminals + u];
          if (position >= 0)
            values_[position] += state.dcurrent[t * max_terminals + u] + point.a * state.dcharge[t * max_terminals + u];
        }
    }
  }

  // gmin of the operating point
  if (point.gmin > 0)
    for (int i = 0; i < nodes_; ++i) {
      double current = point.gmin * x[i];
      residual_[i] += current;
      scale_[i] = std::max(scale_[i], std::fabs(current));
    }

  // charge currents
  if (point.a > 0)
    for (int i = 0; i < nodes_; ++i) {
      double change = point.a * (charge_[i] - (*point.charge)[i]);
      double carried = point.b * (*point.flow)[i];
      residual_[i] += change - carried;
      scale_[i] = std::max({scale_[i], std::fabs(change), std::fabs(carried)});
    }
}

void Engine::factor(const std::string& where, double time) {
  bool singular = false;
  if (use_sparse_) {
    if (!analysed_) {
      sparse_lu_.analyzePattern(sparse_);
      analysed_ = true;
    }
    sparse_lu_.factorize(sparse_);
    singular = sparse_lu_.info() != Eigen::Success;
  } else {
    dense_lu_.compute(dense_);
    auto pivots = dense_lu_.matrixLU().diagonal();
    singular = !pivots.allFinite() || (pivots.array() == 0).any();
  }
  if (singular)
    throw Error(where + ": singular matrix at t = " + general_number(time, 4) +
                " s, a node has no path to ground or voltage sources form a loop");
}

bool Engine::residual_small(const SolvePoint& point) const {
  for (int i = 0; i < nodes_; ++i)
    if (!(std::fabs(residual_[i]) <= settings_.reltol * scale_[i] + settings_.abstol)) return false;
  return sources_met(point);
}

bool Engine::sources_met(const SolvePoint& point) const {
  for (int k = 0; k < sources_; ++k) {
    double volts = std::fabs(point.source_scale * circuit_.sources()[k].at(point.time));
    if (!(std::fabs(residual_[nodes_ + k]) <= settings_.reltol * volts + settings_.vntol)) return false;
  }
  return true;
}

bool Engine::update_small(const Eigen::VectorXd& before, const Eigen::VectorXd& after) const {
  for (int i = 0; i < size_; ++i) {
    double floor = i < nodes_ ? settings_.vntol : settings_.abstol;
    double size = std::max(std::fabs(before[i]), std::fabs(after[i]));
    if (!(std::fabs(after[i] - before[i]) <= settings_.reltol * size + floor)) return false;
  }
  return true;
}

double Engine::merit(const Eigen::VectorXd& weights) const {
  double sum = 0;
  for (int i = 0; i < nodes_; ++i)
    if (!pinned_[i]) sum += (residual_[i] / weights[i]) * (residual_[i] / weights[i]);
  return sum;
}

bool Engine::newton(Eigen::VectorXd& x, const SolvePoint& point, int limit, int& updates, const std::string& where) {
  // A linear circuit keeps one factorisation while the step and gmin stay.
  bool refactor = !linear_ || !factored_ || point.a != factored_a_ || point.gmin != factored_gmin_;
  updates = 0;
  if (!evaluate_inside(x, point, !linear_)) return false;
  bool small = false;
  for (updates = 0;; ++updates) {
    // Converged on residual and, for a nonlinear circuit, on the update. One
    // update is always taken, so that a linear circuit is solved exactly
    // rather than left at a predictor that happens to meet the tolerance.
    if (updates > 0 && residual_small(point) && (linear_ || small)) {
      range_message_.clear();
      return true;
    }
    if (updates == limit) return false;

    // factor and solve
    if (refactor) {
      if (linear_) assemble_constant(point.a, point.gmin);
      factor(where, point.time);
      factored_ = true;
      factored_a_ = point.a;
      factored_gmin_ = point.gmin;
      refactor = !linear_;
    }
    if (use_sparse_)
      update_ = sparse_lu_.solve(-residual_);
    else
      update_ = dense_lu_.solve(-residual_);
    if (!update_.allFinite())
      throw Error(where + ": Newton update is not a number at t = " + general_number(point.time, 4) + " s");

    // limit the update of the nodes that sources do not set
    if (!linear_) {
      double largest = 0;
      for (int i = 0; i < nodes_; ++i)
        if (!pinned_[i]) largest = std::max(largest, std::fabs(update_[i]));
      if (largest > settings_.newton_voltage_limit) {
        double factor = settings_.newton_voltage_limit / largest;
        for (int i = 0; i < size_; ++i)
          if (i >= nodes_ || !pinned_[i]) update_[i] *= factor;
      }
    }

    // Halve the update of the free nodes while their residual grows, once
    // the sources are met. The nodes that sources set and the source currents
    // keep their full update, because the sources' rows are linear and must
    // be met exactly. Met is judged within reltol, and a source's last move
    // would otherwise raise the residual and be halved away, step after step.
    bool damped = !linear_ && sources_met(point);
    weights_ = (settings_.reltol * scale_.array() + settings_.abstol).matrix();
    double before = merit(weights_);
    // A trial outside an element's range is halved in the same way.
    trial_ = x + update_;
    bool inside = evaluate_inside(trial_, point, !linear_);
    for (int halving = 0;
         halving < settings_.damping_halvings && (!inside || (damped && !(merit(weights_) <= before))); ++halving) {
      for (int i = 0; i < nodes_; ++i)
        if (!pinned_[i]) update_[i] *= 0.5;
      trial_ = x + update_;
      inside = evaluate_inside(trial_, point, true);
    }
    if (!inside) return false;
    small = update_small(x, trial_);
    x.swap(trial_);
  }
}

bool Engine::evaluate_inside(const Eigen::VectorXd& x, const SolvePoint& point, bool jacobian) {
  try {
    evaluate(x, point, jacobian);
    return true;
  } catch (const ElementRange& range) {
    range_message_ = range.what();
    return false;
  }
}

Eigen::VectorXd Engine::solve_dc(OperatingPoint& counts) {
  int& updates = counts.newton;
  const std::string where = "operating point";
  SolvePoint point;
  point.gmin = settings_.gmin;
  Eigen::VectorXd x = Eigen::VectorXd::Zero(size_);
  updates = 0;
  int count = 0;
  if (newton(x, point, settings_.dc_iterations, count, where)) {
    updates += count;
    return x;
  }
  updates += count;

  // Gmin stepping from a large gmin down to the set one, and then source
  // stepping up from zero. Each solve starts from the last one that
  // converged, and the stride (a factor for gmin) shrinks after a failure and
  // grows after a success. Every attempted solve counts against its limit.
  auto step_towards = [&](double start, double target, auto apply, int limit, int& attempts) {
    Eigen::VectorXd good = Eigen::VectorXd::Zero(size_);
    double level = start, stride = 10;
    bool started = false;
    for (attempts = 0; attempts < limit;) {
      ++attempts;
      double trying = started ? apply.next(level, stride, target) : start;
      apply.set(point, trying);
      x = good;
      bool converged = newton(x, point, settings_.dc_iterations, count, where);
      updates += count;
      if (converged) {
        good = x;
        level = trying;
        started = true;
        if (level == target) return true;
        stride = apply.grow(stride);
      } else {
        if (!started) return false;
        stride = apply.shrink(stride);
      }
    }
    return false;
  };

  // gmin stepping, by factors down from 1e-2 S
  struct Gmin {
    double floor;
    double next(double level, double factor, double target) const {
      return level / factor <= floor ? target : level / factor;
    }
    void set(SolvePoint& point, double value) const { point.gmin = value; }
    double grow(double factor) const { return std::min(factor * factor, 10.0); }
    double shrink(double factor) const { return std::sqrt(factor); }
  };
  if (settings_.gmin_steps > 0) {
    Gmin gmin{settings_.gmin > 0 ? settings_.gmin : 1e-12};
    if (step_towards(1e-2, settings_.gmin, gmin, settings_.gmin_steps, counts.gmin_steps)) return x;
  }

  // source stepping, by strides up from 0
  struct Sources {
    double next(double level, double stride, double target) const { return std::min(level + 0.01 * stride, target); }
    void set(SolvePoint& point, double value) const { point.source_scale = value; }
    double grow(double stride) const { return std::min(2 * stride, 50.0); }
    double shrink(double stride) const { return 0.5 * stride; }
  };
  point.gmin = settings_.gmin;
  if (settings_.source_steps > 0 &&
      step_towards(0.0, 1.0, Sources{}, settings_.source_steps, counts.source_steps))
    return x;

  std::string message = where + ": Newton did not converge in " + std::to_string(settings_.dc_iterations) +
                        " iterations at t = 0 s";
  if (settings_.gmin_steps > 0 || settings_.source_steps > 0) message += ", nor with gmin or source stepping";
  if (!range_message_.empty()) message += "; last outside an element's range: " + range_message_;
  throw Error(message);
}

OperatingPoint Engine::operating_point() {
  OperatingPoint result;
  Eigen::VectorXd x = solve_dc(result);
  result.voltage.assign(x.data(), x.data() + nodes_);
  result.current.assign(x.data() + nodes_, x.data() + size_);
  return result;
}

TransientResult Engine::run(const Probes& probes) {
  const std::string where = "transient";
  const double stop = settings_.stop;
  if (!(std::isfinite(stop) && stop > 0))
    throw Error(where + ": stop time must be positive, got " + general_number(stop, 4) + " s");
  if (!(std::isfinite(settings_.max_step) && settings_.max_step >= 0) ||
      !(std::isfinite(settings_.first_step) && settings_.first_step >= 0))
    throw Error(where + ": maximum and first step must not be negative");
  const double max_step = settings_.max_step > 0 ? settings_.max_step : stop / 50;
  const bool window = settings_.fine_until > settings_.fine_from;
  if (window && !(std::isfinite(settings_.fine_step) && settings_.fine_step > 0))
    throw Error(where + ": the fine step window needs a positive step");
  auto step_limit = [&](double at) {
    return window && at >= settings_.fine_from && at < settings_.fine_until ? std::min(max_step, settings_.fine_step)
                                                                           : max_step;
  };

  // probes
  TransientResult result;
  std::vector<int> probe_nodes;
  std::vector<size_t> probe_sources;
  for (const auto& name : probes.nodes) probe_nodes.push_back(circuit_.node(name));
  for (const auto& name : probes.sources) probe_sources.push_back(circuit_.source(name));
  result.nodes = probes.nodes;
  result.sources = probes.sources;
  result.voltage.resize(probe_nodes.size());
  result.current.resize(probe_sources.size());
  result.charge.resize(probe_sources.size());
  auto record = [&](double time, const Eigen::VectorXd& x) {
    result.time.push_back(time);
    for (size_t p = 0; p < probe_nodes.size(); ++p)
      result.voltage[p].push_back(probe_nodes[p] == ground ? 0.0 : x[probe_nodes[p]]);
    for (size_t p = 0; p < probe_sources.size(); ++p) result.current[p].push_back(x[nodes_ + probe_sources[p]]);
  };

  // breakpoints, the window's ends and the stop time among them
  std::vector<double> breaks;
  if (window)
    for (double time : {settings_.fine_from, settings_.fine_until})
      if (time > 0 && time < stop) breaks.push_back(time);
  for (const auto& source : circuit_.sources())
    for (double time : source.waveform.time)
      if (time > 0 && time < stop) breaks.push_back(time);
  std::sort(breaks.begin(), breaks.end());
  breaks.erase(std::unique(breaks.begin(), breaks.end()), breaks.end());
  breaks.push_back(stop);

  // operating point
  OperatingPoint start;
  Eigen::VectorXd x = solve_dc(start);
  result.counts.dc_newton = start.newton;
  SolvePoint point;
  evaluate(x, point, false);
  record(0, x);
  for (auto& charge : result.charge) charge.push_back(0);

  // Every breakpoint, t = 0 included, starts a segment with two backward Euler
  // steps. Truncation error is judged on the points of the segment alone,
  // because the charge derivatives jump at a breakpoint. The first step cannot
  // be judged until the second is taken, so the second also checks the first
  // and the segment restarts with a shorter first step when it fails.
  StepHistory history;
  history.time[1] = 0;
  history.charge[1] = charge_;
  for (int k : {0, 2, 3}) history.charge[k] = Eigen::VectorXd::Zero(nodes_);
  double voltage_scale = x.head(nodes_).cwiseAbs().maxCoeff();
  Eigen::VectorXd flow = Eigen::VectorXd::Zero(nodes_);
  Eigen::VectorXd previous_x = x, trial;
  double step = settings_.first_step > 0 ? settings_.first_step : 0.1 * std::min(max_step, breaks.front());
  step = std::min(step, 0.5 * breaks.front());

  // segment start, to go back to
  Eigen::VectorXd start_x = x, start_flow = flow, start_charge = charge_;
  double start_time = 0;
  size_t start_points = result.time.size(), start_break = 0;
  int start_steps = 0;

  // march
  double time = 0;
  double last_step = step;
  int segment_points = 0;  // accepted since the segment started
  size_t next_break = 0;
  int point_halvings = 0;
  auto& counts = result.counts;
  auto reject = [&](double at) {
    if (counts.rejections == settings_.max_rejections)
      throw Error(where + ": reached the limit of " + std::to_string(settings_.max_rejections) +
                  " rejected steps at t = " + general_number(at, 4) + " s");
    ++counts.rejections;
  };
  while (next_break < breaks.size()) {
    if (counts.steps >= settings_.max_steps)
      throw Error(where + ": reached the limit of " + std::to_string(settings_.max_steps) + " steps at t = " +
                  general_number(time, 4) + " s");

    // land on the next breakpoint, without leaving a sliver before it
    step = std::min(step, step_limit(time));
    double target = breaks[next_break];
    double remaining = target - time;
    bool landing = step >= remaining * (1 - 1e-9);
    if (!landing && remaining - step < 0.25 * step) step = 0.5 * remaining;
    double new_time = landing ? target : time + step;
    double h = new_time - time;
    if (!(h > 0)) throw Error(where + ": time step underflow at t = " + general_number(time, 4) + " s");

    // solve the new point
    int order = segment_points < 2 ? 1 : 2;
    point.time = new_time;
    point.a = order == 2 ? 2 / h : 1 / h;
    point.b = order == 2 ? 1 : 0;
    point.charge = &history.charge[1];
    point.flow = &flow;
    if (segment_points == 0)
      trial = x;
    else
      trial = x + (h / last_step) * (x - previous_x);
    int updates = 0;
    bool converged = newton(trial, point, settings_.newton_iterations, updates, where);
    counts.newton += updates;
    if (converged) counts.most_newton = std::max(counts.most_newton, updates);
    if (!converged) {
      if (point_halvings == settings_.step_halvings) {
        std::string message = where + ": Newton did not converge in " + std::to_string(settings_.newton_iterations) +
                              " iterations at t = " + general_number(new_time, 4) + " s";
        if (point_halvings > 0)
          message += " after " + std::to_string(point_halvings) +
                     (point_halvings == 1 ? " step halving" : " step halvings");
        if (!range_message_.empty()) message += "; last outside an element's range: " + range_message_;
        throw Error(message);
      }
      ++point_halvings;
      ++counts.halvings;
      counts.most_halvings = std::max(counts.most_halvings, point_halvings);
      step = 0.5 * h;
      continue;
    }

    // judge the truncation error
    history.order = order;
    history.time[0] = new_time;
    history.charge[0] = charge_;
    history.capacitance = capacitance_;
    for (int i = 0; i < nodes_; ++i)
      if (pinned_[i]) history.capacitance[i] = 0;
    history.voltage_scale = std::max(voltage_scale, trial.head(nodes_).cwiseAbs().maxCoeff());
    StepJudgement judgement;
    if (segment_points == 0) {
      judgement.accepted = true;
      judgement.next_step = 2 * h;
    } else {
      judgement = judge_step(history, settings_);
    }
    if (!judgement.accepted) {
      reject(new_time);
      step = judgement.next_step;
      continue;
    }

    // check the first step of the segment by the same divided difference, its
    // points in another order
    if (segment_points == 1) {
      StepHistory first = history;
      std::swap(first.time[0], first.time[1]);
      std::swap(first.time[1], first.time[2]);
      std::swap(first.charge[0], first.charge[1]);
      std::swap(first.charge[1], first.charge[2]);
      StepJudgement check = judge_step(first, settings_);
      if (!check.accepted) {
        reject(history.time[1]);
        x = start_x;
        flow = start_flow;
        history.charge[1] = start_charge;
        history.time[1] = time = start_time;
        next_break = start_break;
        counts.steps = start_steps;
        result.time.resize(start_points);
        for (auto& values : result.voltage) values.resize(start_points);
        for (auto& values : result.current) values.resize(start_points);
        for (auto& values : result.charge) values.resize(start_points);
        segment_points = 0;
        step = check.next_step;
        continue;
      }
    }

    // accept
    for (int i = 0; i < nodes_; ++i) flow[i] = point.a * (charge_[i] - history.charge[1][i]) - point.b * flow[i];
    for (int k = 3; k > 0; --k) {
      history.time[k] = history.time[k - 1];
      history.charge[k].swap(history.charge[k - 1]);
    }
    voltage_scale = history.voltage_scale;
    for (size_t p = 0; p < probe_sources.size(); ++p) {
      double before = x[nodes_ + probe_sources[p]];
      double after = trial[nodes_ + probe_sources[p]];
      double moved = order == 2 ? 0.5 * h * (before + after) : h * after;
      result.charge[p].push_back(result.charge[p].back() + moved);
    }
    previous_x.swap(x);
    x.swap(trial);
    time = new_time;
    last_step = h;
    ++counts.steps;
    ++segment_points;
    point_halvings = 0;
    record(time, x);

    // start a segment with a short step after a breakpoint
    if (landing) {
      ++next_break;
      double gap = next_break < breaks.size() ? breaks[next_break] - time : max_step;
      step = 0.1 * std::min(judgement.next_step, gap);
      segment_points = 0;
      start_x = x;
      start_flow = flow;
      start_charge = history.charge[1];
      start_time = time;
      start_points = result.time.size();
      start_break = next_break;
      start_steps = counts.steps;
    } else {
      step = judgement.next_step;
    }
  }
  return result;
}

Trace pick(const std::vector<double>& time, const std::vector<std::string>& names,
           const std::vector<std::vector<double>>& values, const std::string& name, const std::string& kind) {
  for (size_t i = 0; i < names.size(); ++i)
    if (names[i] == name) return Trace{time, values[i]};
  throw Error("transient: " + kind + " " + name + " was not probed");
}

}  // namespace

Trace TransientResult::node(const std::string& name) const { return pick(time, nodes, voltage, name, "node"); }

Trace TransientResult::source_current(const std::string& name) const {
  return pick(time, sources, current, name, "source");
}

Trace TransientResult::source_charge(const std::string& name) const {
  return pick(time, sources, charge, name, "source");
}

OperatingPoint operating_point(const Circuit& circuit, const TransientSettings& settings) {
  return Engine(circuit, settings).operating_point();
}

TransientResult transient(const Circuit& circuit, const TransientSettings& settings, const Probes& probes) {
  return Engine(circuit, settings).run(probes);
}

StepJudgement judge_step(const StepHistory& history, const TransientSettings& settings) {
  const auto& t = history.time;
  const auto& q = history.charge;
  double h = t[0] - t[1];
  int order = history.order;
  double tolerance_voltage = settings.reltol * history.voltage_scale + settings.vntol;

  // largest error over tolerance by divided differences
  double ratio = 0;
  for (Eigen::Index i = 0; i < history.capacitance.size(); ++i) {
    double capacitance = history.capacitance[i];
    if (!(capacitance > 0)) continue;
    double first01 = (q[0][i] - q[1][i]) / (t[0] - t[1]);
    double first12 = (q[1][i] - q[2][i]) / (t[1] - t[2]);
    double second012 = (first01 - first12) / (t[0] - t[2]);
    double error;
    if (order == 2) {
      double first23 = (q[2][i] - q[3][i]) / (t[2] - t[3]);
      double second123 = (first12 - first23) / (t[1] - t[3]);
      double third = (second012 - second123) / (t[0] - t[3]);
      error = 0.5 * h * h * h * third;
    } else {
      error = h * h * second012;
    }
    double tolerance = capacitance * tolerance_voltage + settings.chgtol;
    ratio = std::max(ratio, std::fabs(error) / tolerance);
  }

  // next step from the error's order in h, growth at most 2
  StepJudgement judgement;
  judgement.ratio = ratio;
  judgement.accepted = ratio <= 1;
  double factor = ratio > 0 ? 0.9 * std::pow(ratio, -1.0 / (order + 1)) : 2.0;
  judgement.next_step = h * std::clamp(factor, 0.1, 2.0);
  return judgement;
}

}  // namespace zulu::solver
