// Solver elements
#pragma once

#include <array>
#include <cstddef>

#include "core/types.h"

namespace zulu::solver {

constexpr size_t max_terminals = 4;

// Currents and charges of a nonlinear element at its terminals, with their
// derivatives by the terminal voltages. A current flows from the node into
// the element. Derivatives are row-major: d(row terminal) / d(voltage of column terminal).
struct TerminalState {
  std::array<double, max_terminals> current{};
  std::array<double, max_terminals> charge{};
  std::array<double, max_terminals * max_terminals> dcurrent{};
  std::array<double, max_terminals * max_terminals> dcharge{};
};

// Thrown by an element for voltages outside what it knows, such as past the
// sweep of a device table. A Newton iterate or a predicted point can stray
// there while the solution does not, so the solver takes the solve that asked
// as failed and tries a smaller update or step.
class ElementRange : public Error {
 public:
  using Error::Error;
};

// A nonlinear element seen by the solver, such as a table-driven MOSFET
// (terminals drain, gate, source, bulk). Currents and charges must each sum
// to zero over the terminals, so that charge is conserved.
class Element {
 public:
  virtual ~Element() = default;
  virtual size_t terminal_count() const = 0;
  virtual void evaluate(const double* voltages, TerminalState& state) const = 0;
};

}  // namespace zulu::solver
