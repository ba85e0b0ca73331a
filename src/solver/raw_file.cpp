// ngspice raw files
#include "solver/raw_file.h"

#include <algorithm>
#include <cctype>
#include <cstring>
#include <sstream>

#include "core/files.h"
#include "core/types.h"

namespace zulu::solver {

namespace {

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

std::string trim(const std::string& text) {
  size_t begin = text.find_first_not_of(" \t\r");
  if (begin == std::string::npos) return "";
  size_t end = text.find_last_not_of(" \t\r");
  return text.substr(begin, end - begin + 1);
}

// The value after "key:" on a header line, or nothing
bool header_value(const std::string& line, const std::string& key, std::string& value) {
  if (line.compare(0, key.size(), key) != 0) return false;
  value = trim(line.substr(key.size()));
  return true;
}

size_t parse_count(const std::string& text, const std::string& what, const std::string& path) {
  try {
    size_t used = 0;
    long long count = std::stoll(text, &used);
    if (used != text.size() || count < 0) throw std::invalid_argument(text);
    return static_cast<size_t>(count);
  } catch (const std::exception&) {
    throw Error(path + ": raw file gives '" + text + "' as its " + what);
  }
}

}  // namespace

const std::vector<double>& RawPlot::column(const std::string& variable) const {
  std::string key = lower(variable);
  for (size_t k = 0; k < variables.size(); ++k)
    if (variables[k] == key) return columns[k];
  throw Error("raw plot '" + name + "' has no vector " + variable);
}

std::vector<RawPlot> read_raw(const std::string& path) {
  std::string data = read_text(path);
  std::vector<RawPlot> plots;
  size_t position = 0;
  static const std::string marker = "Binary:\n";
  while (position < data.size()) {
    size_t binary = data.find(marker, position);
    if (binary == std::string::npos) throw Error(path + ": raw file plot " + std::to_string(plots.size()) + " has no data");

    // read the header
    RawPlot plot;
    std::istringstream header(data.substr(position, binary - position));
    std::string line, value;
    size_t count = 0;
    bool have_count = false, have_points = false, listing = false;
    while (std::getline(header, line)) {
      if (listing) {
        std::istringstream fields(line);
        std::string index, name;
        if (!(fields >> index >> name)) throw Error(path + ": raw file has a garbled variable line '" + line + "'");
        name = lower(name);
        if (name.size() > 4 && (name.compare(0, 3, "v(@") == 0 || name.compare(0, 3, "i(@") == 0) && name.back() == ')')
          name = name.substr(2, name.size() - 3);
        plot.variables.push_back(name);
        continue;
      }
      if (header_value(line, "Plotname:", value)) plot.name = value;
      if (header_value(line, "Flags:", value) && value.find("complex") != std::string::npos)
        throw Error(path + ": raw file plot '" + plot.name + "' holds complex data");
      if (header_value(line, "No. Variables:", value)) {
        count = parse_count(value, "variable count", path);
        have_count = true;
      }
      if (header_value(line, "No. Points:", value)) {
        plot.points = parse_count(value, "point count", path);
        have_points = true;
      }
      if (trim(line) == "Variables:") listing = true;
    }
    if (!have_count || !have_points || plot.variables.size() != count || count == 0)
      throw Error(path + ": raw file plot " + std::to_string(plots.size()) + " has a garbled header");

    // read the points, variables of a point together
    size_t start = binary + marker.size();
    size_t bytes = plot.points * count * sizeof(double);
    if (data.size() - start < bytes)
      throw Error(path + ": raw file is truncated in plot " + std::to_string(plots.size()));
    plot.columns.assign(count, std::vector<double>(plot.points));
    const char* cursor = data.data() + start;
    for (size_t point = 0; point < plot.points; ++point)
      for (size_t variable = 0; variable < count; ++variable) {
        std::memcpy(&plot.columns[variable][point], cursor, sizeof(double));
        cursor += sizeof(double);
      }
    position = start + bytes;
    plots.push_back(std::move(plot));
  }
  return plots;
}

}  // namespace zulu::solver
