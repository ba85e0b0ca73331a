// Query of one arc at one point
#include <algorithm>
#include <filesystem>
#include <iostream>

#include "flow/flow.h"

namespace zulu {

namespace {

std::string listed(const std::vector<std::string>& names) {
  if (names.empty()) return "none";
  std::string text;
  for (const auto& name : names) text += (text.empty() ? "" : ", ") + name;
  return text;
}

// Subfolders of a folder that hold something of their own
std::vector<std::string> subfolders(const std::string& folder, const std::string& holding) {
  std::vector<std::string> names;
  std::error_code error;
  for (const auto& entry : std::filesystem::directory_iterator(folder, error))
    if (entry.is_directory() && std::filesystem::exists(entry.path() / holding))
      names.push_back(entry.path().filename().string());
  std::sort(names.begin(), names.end());
  return names;
}

}  // namespace

std::string results_folder(const FlowOptions& options) {
  return options.build + "/work/" + options.variant + "/" + options.corner;
}

int query(const FlowOptions& options, const std::string& cell, const std::string& arc, const Point& point) {
  // find the corner, cell and arc among the characterised ones
  std::string variant_folder = options.build + "/work/" + options.variant;
  if (!std::filesystem::is_directory(results_folder(options))) {
    throw Error("corner " + options.corner + " was not characterised in " + variant_folder +
                "; characterised corners: " + listed(subfolders(variant_folder, "misses.txt")));
  }
  Corner corner = open_corner(options);
  std::string folder = cell_folder(corner, cell);
  if (!std::filesystem::is_directory(folder)) {
    std::vector<std::string> cells;
    for (const auto& name : subfolders(corner.out, "models")) cells.push_back(options.library + "__" + name);
    throw Error(cell + " was not characterised at " + options.corner + "; characterised cells: " + listed(cells));
  }
  auto missed = missed_arcs(folder);
  if (auto found = missed.find(arc); found != missed.end())
    throw Error(cell + " " + arc + " was left out by the last run, so it has no model to answer from: " + found->second);
  auto arcs = characterised_arcs(folder);
  if (std::find(arcs.begin(), arcs.end(), arc) == arcs.end())
    throw Error(cell + " has no characterised arc " + arc + "; characterised arcs: " + listed(arcs));

  // answer inside the region only
  LoadedArc loaded = load_arc(corner, folder, cell, arc);
  if (!loaded.region.contains(point)) {
    Point nearest = loaded.region.nearest(point);
    std::cout << "refused: " << cell << " " << arc << " at TR " << format_number(point.transition, 6) << " s, Cl "
              << format_number(point.load, 6) << " F lies outside the validity region; nearest point of the region: TR "
              << format_number(nearest.transition, 6) << " s, Cl " << format_number(nearest.load, 6) << " F\n";
    return 3;
  }
  auto tcp = loaded.model->tcp(point);
  std::cout << "threshold,time_s\n";
  for (size_t k = 0; k < tcp.size(); ++k)
    std::cout << format_number(loaded.conditions.thresholds[k], 4) << "," << format_number(tcp[k], 8) << "\n";
  std::cout << "slew," << format_number(loaded.model->slew(point), 8) << "\n";
  auto overshoot = loaded.model->overshoot_time(point);
  std::cout << "overshoot," << (overshoot ? format_number(*overshoot, 8) : std::string("none")) << "\n";
  return 0;
}

}  // namespace zulu
