// Point sets and validity region
#include "region/region.h"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <limits>
#include <map>
#include <random>
#include <sstream>

namespace zulu {

namespace {

constexpr int cells = region_size - 1;

// A point on a cell edge computes to a fraction a few ulps off the grid, so
// fractions this close to an edge count as on it.
constexpr double edge_slack = 1e-9;

double log_fraction(double value, double low, double high) {
  return std::log(value / low) / std::log(high / low);
}

double log_position(double fraction, double low, double high) {
  // return the upper edge itself, which the product can miss by an ulp
  if (fraction == 1) return high;
  return low * std::pow(high / low, fraction);
}

}  // namespace

Point Domain::at(double transition_fraction, double load_fraction) const {
  return {log_position(transition_fraction, transition_min, transition_max),
          log_position(load_fraction, load_min, load_max)};
}

double Domain::transition_fraction(double transition) const {
  return log_fraction(transition, transition_min, transition_max);
}

double Domain::load_fraction(double load) const { return log_fraction(load, load_min, load_max); }

void Domain::check() const {
  if (!(transition_min > 0 && transition_max > transition_min && load_min > 0 && load_max > load_min))
    throw Error("domain needs 0 < min < max on both axes");
}

std::vector<Point> fit_points(const Domain& domain) {
  domain.check();
  std::vector<Point> points;
  for (double transition : {1.0 / 6, 0.5, 5.0 / 6})
    for (double load : {1.0 / 6, 0.5, 5.0 / 6}) points.push_back(domain.at(transition, load));
  return points;
}

std::vector<Point> region_points(const Domain& domain) {
  domain.check();
  std::vector<Point> points;
  for (int i = 0; i < region_size; ++i)
    for (int j = 0; j < region_size; ++j)
      points.push_back(domain.at(i / double(cells), j / double(cells)));
  return points;
}

Region::Region(const Domain& domain, const std::vector<double>& worst_ratios, double limit) : domain_(domain) {
  domain.check();
  if (worst_ratios.size() != region_size * region_size)
    throw Error("region needs " + std::to_string(region_size * region_size) + " point ratios, got " +
                std::to_string(worst_ratios.size()));

  // mark a cell valid when every corner holds the limit
  auto ratio = [&](int i, int j) { return worst_ratios[i * region_size + j]; };
  for (int i = 0; i < cells; ++i)
    for (int j = 0; j < cells; ++j) {
      bool valid = true;
      for (int di = 0; di < 2; ++di)
        for (int dj = 0; dj < 2; ++dj) {
          double value = ratio(i + di, j + dj);
          if (!(value <= limit)) valid = false;  // NaN fails too
        }
      cells_[i][j] = valid;
    }
}

int Region::valid_cells() const {
  int count = 0;
  for (const auto& row : cells_)
    for (bool valid : row) count += valid;
  return count;
}

bool Region::contains(const Point& point) const {
  if (!(point.transition > 0 && point.load > 0)) return false;
  double x = domain_.transition_fraction(point.transition) * cells;
  double y = domain_.load_fraction(point.load) * cells;
  if (x < -edge_slack || x > cells + edge_slack || y < -edge_slack || y > cells + edge_slack) return false;

  // try every cell whose closed rectangle holds the point
  for (int i = 0; i < cells; ++i) {
    if (x < i - edge_slack || x > i + 1 + edge_slack) continue;
    for (int j = 0; j < cells; ++j) {
      if (y < j - edge_slack || y > j + 1 + edge_slack) continue;
      if (cells_[i][j]) return true;
    }
  }
  return false;
}

double Region::coverage() const { return valid_cells() / double(cells * cells); }

Point Region::nearest(const Point& point) const {
  double x = domain_.transition_fraction(point.transition) * cells;
  double y = domain_.load_fraction(point.load) * cells;
  double best = std::numeric_limits<double>::infinity();
  double best_x = 0, best_y = 0;
  for (int i = 0; i < cells; ++i)
    for (int j = 0; j < cells; ++j) {
      if (!cells_[i][j]) continue;
      double cx = std::clamp(x, double(i), double(i + 1));
      double cy = std::clamp(y, double(j), double(j + 1));
      double distance = std::hypot(cx - x, cy - y);
      if (distance < best) {
        best = distance;
        best_x = cx;
        best_y = cy;
      }
    }
  if (!std::isfinite(best)) throw Error("the region has no valid cell");
  return domain_.at(best_x / cells, best_y / cells);
}

std::vector<std::vector<Point>> Region::outline() const {
  // collect the boundary sides of the valid cells, counter-clockwise
  using Vertex = std::pair<int, int>;
  std::multimap<Vertex, Vertex> sides;
  auto valid_at = [&](int i, int j) { return i >= 0 && j >= 0 && i < cells && j < cells && cells_[i][j]; };
  for (int i = 0; i < cells; ++i)
    for (int j = 0; j < cells; ++j) {
      if (!cells_[i][j]) continue;
      if (!valid_at(i, j - 1)) sides.insert({{i, j}, {i + 1, j}});
      if (!valid_at(i + 1, j)) sides.insert({{i + 1, j}, {i + 1, j + 1}});
      if (!valid_at(i, j + 1)) sides.insert({{i + 1, j + 1}, {i, j + 1}});
      if (!valid_at(i - 1, j)) sides.insert({{i, j + 1}, {i, j}});
    }

  // chain the sides into loops and drop vertices in the middle of a straight run
  std::vector<std::vector<Point>> loops;
  while (!sides.empty()) {
    std::vector<Vertex> loop;
    auto side = sides.begin();
    Vertex start = side->first, next = side->second;
    loop.push_back(start);
    sides.erase(side);
    while (next != start) {
      loop.push_back(next);
      auto found = sides.find(next);
      if (found == sides.end()) throw Error("region outline is not closed");
      next = found->second;
      sides.erase(found);
    }
    std::vector<Point> vertices;
    size_t n = loop.size();
    for (size_t k = 0; k < n; ++k) {
      const Vertex& before = loop[(k + n - 1) % n];
      const Vertex& here = loop[k];
      const Vertex& after = loop[(k + 1) % n];
      bool straight = (before.first == here.first && here.first == after.first) ||
                      (before.second == here.second && here.second == after.second);
      if (!straight) vertices.push_back(domain_.at(here.first / double(cells), here.second / double(cells)));
    }
    loops.push_back(vertices);
  }
  return loops;
}

std::string Region::write() const {
  std::ostringstream out;
  out << std::setprecision(10);
  out << "transition_min " << domain_.transition_min << "\n";
  out << "transition_max " << domain_.transition_max << "\n";
  out << "load_min " << domain_.load_min << "\n";
  out << "load_max " << domain_.load_max << "\n";
  for (int i = 0; i < cells; ++i) {
    out << "cells";
    for (int j = 0; j < cells; ++j) out << " " << (cells_[i][j] ? 1 : 0);
    out << "\n";
  }
  out << "coverage " << coverage() << "\n";
  for (const auto& loop : outline()) {
    out << "outline";
    for (const auto& vertex : loop) out << " " << vertex.transition << "," << vertex.load;
    out << "\n";
  }
  return out.str();
}

Region Region::read(const std::string& text, const std::string& source) {
  Region region;
  std::istringstream lines(text);
  std::string line;
  int row = 0;
  std::map<std::string, bool> seen;
  int number = 0;
  while (std::getline(lines, line)) {
    ++number;
    if (line.empty() || line[0] == '#') continue;
    std::istringstream words(line);
    std::string key;
    words >> key;
    auto bad = [&](const std::string& why) { return Error(source + ":" + std::to_string(number) + ": " + why); };
    if (key == "transition_min" || key == "transition_max" || key == "load_min" || key == "load_max") {
      double value;
      std::string rest;
      if (!(words >> value) || (words >> rest)) throw bad("bad number for " + key);
      if (key == "transition_min") region.domain_.transition_min = value;
      if (key == "transition_max") region.domain_.transition_max = value;
      if (key == "load_min") region.domain_.load_min = value;
      if (key == "load_max") region.domain_.load_max = value;
      seen[key] = true;
    } else if (key == "cells") {
      if (row >= cells) throw bad("too many cell rows");
      for (int j = 0; j < cells; ++j) {
        int flag;
        if (!(words >> flag) || (flag != 0 && flag != 1)) throw bad("cell flags are 0 or 1");
        region.cells_[row][j] = flag == 1;
      }
      std::string rest;
      if (words >> rest) throw bad("too many cell flags");
      ++row;
    } else if (key == "coverage" || key == "outline") {
      continue;
    } else {
      throw bad("unknown line '" + key + "'");
    }
  }
  if (seen.size() != 4 || row != cells) throw Error(source + ": region file incomplete");
  region.domain_.check();
  return region;
}

std::vector<Point> heldout_points(const Region& region, std::uint32_t seed, int uniform, int edge) {
  // draw with the raw generator, because the standard distributions differ
  // between library versions and the set must be the same everywhere
  std::mt19937 generator(seed);
  auto draw = [&] { return generator() / 4294967296.0; };

  // list the valid cells and the sides of them that bound the region
  struct Side {
    int i, j, di, dj;
  };
  std::vector<std::pair<int, int>> valid;
  std::vector<Side> sides;
  for (int i = 0; i < cells; ++i)
    for (int j = 0; j < cells; ++j) {
      if (!region.valid(i, j)) continue;
      valid.push_back({i, j});
      for (auto [di, dj] : {std::pair{-1, 0}, {1, 0}, {0, -1}, {0, 1}}) {
        int ni = i + di, nj = j + dj;
        if (ni < 0 || nj < 0 || ni >= cells || nj >= cells || !region.valid(ni, nj)) sides.push_back({i, j, di, dj});
      }
    }
  if (valid.empty()) throw Error("no valid region to draw held-out points from");

  std::vector<Point> points;
  for (int k = 0; k < uniform; ++k) {
    auto [i, j] = valid[static_cast<size_t>(draw() * valid.size())];
    double x = (i + draw()) / cells, y = (j + draw()) / cells;
    points.push_back(region.domain().at(x, y));
  }

  // place edge points along a boundary side, at most edge_band inside it
  for (int k = 0; k < edge; ++k) {
    const Side& side = sides[static_cast<size_t>(draw() * sides.size())];
    double along = draw(), depth = draw() * edge_band * cells;
    double x = side.i, y = side.j;
    if (side.di != 0) {
      x += side.di < 0 ? depth : 1 - depth;
      y += along;
    } else {
      x += along;
      y += side.dj < 0 ? depth : 1 - depth;
    }
    points.push_back(region.domain().at(x / cells, y / cells));
  }
  return points;
}

Worst worst_of(const std::vector<double>& values) {
  if (values.empty()) throw Error("no values to take the worst of");
  Worst worst{values[0], 0};
  for (size_t k = 0; k < values.size(); ++k) {
    if (std::isnan(values[k])) throw Error("a NaN among the values to take the worst of");
    if (values[k] > worst.value) worst = {values[k], k};
  }
  return worst;
}

}  // namespace zulu
