// Point sets and validity region
#pragma once

#include <array>
#include <cstdint>
#include <string>
#include <vector>

#include "core/types.h"

namespace zulu {

// Rectangle in log TR and log Cl; positions are fractions of each log range
struct Domain {
  double transition_min = 0, transition_max = 0;
  double load_min = 0, load_max = 0;

  Point at(double transition_fraction, double load_fraction) const;
  double transition_fraction(double transition) const;
  double load_fraction(double load) const;
  void check() const;
};

std::vector<Point> fit_points(const Domain& domain);     // 3 x 3 at 1/6, 1/2, 5/6
std::vector<Point> region_points(const Domain& domain);  // 4 x 4 at 0, 1/3, 2/3, 1, transition-major

constexpr int region_size = 4;  // points on each axis
constexpr double cell_limit = 0.8;

class Region {
 public:
  Region() = default;
  // worst error ratio at each region point, in region_points() order
  Region(const Domain& domain, const std::vector<double>& worst_ratios, double limit = cell_limit);

  const Domain& domain() const { return domain_; }
  bool valid(int transition_cell, int load_cell) const { return cells_[transition_cell][load_cell]; }
  void set_valid(int transition_cell, int load_cell, bool valid) { cells_[transition_cell][load_cell] = valid; }
  int valid_cells() const;

  // inside or on the edge of a valid cell
  bool contains(const Point& point) const;
  // share of the domain's log area that the valid cells cover
  double coverage() const;
  // point of the region nearest in log space, for the refusal message
  Point nearest(const Point& point) const;
  // outline of the valid cells as closed loops of vertices (seconds, farads)
  std::vector<std::vector<Point>> outline() const;

  std::string write() const;
  static Region read(const std::string& text, const std::string& source);

 private:
  Domain domain_;
  std::array<std::array<bool, region_size - 1>, region_size - 1> cells_{};
};

// Held-out points drawn from the region alone: `uniform` anywhere in it and
// `edge` within edge_band of the log range inside its boundary
constexpr double edge_band = 0.05;
std::vector<Point> heldout_points(const Region& region, std::uint32_t seed, int uniform = 8, int edge = 4);

// Largest value and its position; an empty list or a NaN is an error
struct Worst {
  double value = 0;
  size_t index = 0;
};
Worst worst_of(const std::vector<double>& values);

}  // namespace zulu
