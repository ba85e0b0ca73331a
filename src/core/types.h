// Common types
#pragma once

#include <cmath>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace zulu {

// Every failure the user must see goes through this type, so the CLI can
// print it and exit non-zero.
class Error : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// A run stopped by SIGINT or SIGTERM
class Interrupted : public Error {
 public:
  explicit Interrupted(int signal_number);
  int signal_number() const { return signal_number_; }

 private:
  int signal_number_;
};

enum class Edge { rise, fall };

inline const char* edge_name(Edge edge) { return edge == Edge::rise ? "rise" : "fall"; }
inline Edge opposite(Edge edge) { return edge == Edge::rise ? Edge::fall : Edge::rise; }
Edge parse_edge(const std::string& text);

// A number with at most the given significant digits, as printf's %g writes it
std::string general_number(double value, int digits);

// Input transition in seconds (library slew definition) and load in farads
struct Point {
  double transition = 0;
  double load = 0;
};

// One characterisation run at one point of one arc and output edge.
// Times are seconds from the input crossing its threshold.
struct Measurement {
  Point point;
  std::string set;  // fit, region, heldout, grid, check
  bool ok = false;
  std::string reason;
  std::vector<double> tcp;  // one per threshold of the arc
  std::optional<double> overshoot_time;
  std::optional<double> overshoot_peak;  // volts past the start rail
  std::optional<double> bump;            // stack node excursion, volts
  int attempts = 0;
};

// An overshoot smaller than this is taken as none, in runs and in models
// alike, because the output then touches its rail only through solver noise.
constexpr double least_overshoot = 1e-3;  // V

// Accuracy bound of a time: max(5% of |reference|, 2 ps)
struct Bound {
  double fraction = 0.05;
  double floor = 2e-12;

  double of(double reference) const { return std::max(fraction * std::fabs(reference), floor); }
  double ratio(double model, double reference) const {
    return std::fabs(model - reference) / of(reference);
  }
};

}  // namespace zulu
