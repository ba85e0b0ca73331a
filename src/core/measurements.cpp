// Measurement files
#include "core/measurements.h"

#include <cmath>
#include <cstdio>
#include <sstream>

namespace zulu {

namespace {

// Seventeen digits, so that a refit reads back the very numbers the fit saw
std::string number(double value) {
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%.16e", value);
  return buffer;
}

std::string optional_number(const std::optional<double>& value) { return value ? number(*value) : ""; }

std::vector<std::string> split(const std::string& line) {
  std::vector<std::string> fields;
  std::string field;
  std::istringstream in(line);
  while (std::getline(in, field, ',')) fields.push_back(field);
  if (!line.empty() && line.back() == ',') fields.push_back("");
  return fields;
}

std::string header(const std::vector<double>& thresholds) {
  std::string text = "set,transition_s,load_f,ok,attempts,reason";
  for (double threshold : thresholds) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, ",tcp_%.4g", threshold);
    text += buffer;
  }
  return text + ",overshoot_time_s,overshoot_peak_v,bump_v";
}

}  // namespace

std::string write_measurements(const std::vector<double>& thresholds, const std::vector<Measurement>& rows) {
  std::string text = header(thresholds) + "\n";
  for (const auto& row : rows) {
    if (row.reason.find(',') != std::string::npos) throw Error("a failure reason may not hold a comma");
    text += row.set + "," + number(row.point.transition) + "," + number(row.point.load) + "," +
            (row.ok ? "1" : "0") + "," + std::to_string(row.attempts) + "," + row.reason;
    for (size_t k = 0; k < thresholds.size(); ++k)
      text += "," + (row.ok ? number(row.tcp.at(k)) : std::string());
    text += "," + optional_number(row.overshoot_time) + "," + optional_number(row.overshoot_peak) + "," +
            optional_number(row.bump) + "\n";
  }
  return text;
}

std::vector<Measurement> read_measurements(const std::string& text, const std::vector<double>& thresholds,
                                           const std::string& source) {
  std::istringstream lines(text);
  std::string line;
  if (!std::getline(lines, line)) throw Error(source + ": empty measurement file");
  if (line != header(thresholds)) throw Error(source + ": header does not match the thresholds: " + line);

  std::vector<Measurement> rows;
  int number_of_line = 1;
  const size_t columns = 6 + thresholds.size() + 3;
  while (std::getline(lines, line)) {
    ++number_of_line;
    auto where = [&] { return source + ":" + std::to_string(number_of_line) + ": "; };
    if (line.empty()) continue;
    auto fields = split(line);
    if (fields.size() != columns)
      throw Error(where() + std::to_string(fields.size()) + " fields, expected " + std::to_string(columns));

    auto parse = [&](const std::string& field) {
      char* end = nullptr;
      double value = std::strtod(field.c_str(), &end);
      if (field.empty() || *end != '\0' || !std::isfinite(value)) throw Error(where() + "bad number '" + field + "'");
      return value;
    };
    auto maybe = [&](const std::string& field) -> std::optional<double> {
      if (field.empty()) return std::nullopt;
      return parse(field);
    };

    Measurement row;
    row.set = fields[0];
    row.point = {parse(fields[1]), parse(fields[2])};
    if (fields[3] != "0" && fields[3] != "1") throw Error(where() + "ok is 0 or 1");
    row.ok = fields[3] == "1";
    row.attempts = static_cast<int>(parse(fields[4]));
    row.reason = fields[5];
    if (row.ok) {
      for (size_t k = 0; k < thresholds.size(); ++k) row.tcp.push_back(parse(fields[6 + k]));
    } else {
      if (row.reason.empty()) throw Error(where() + "a failed run needs its reason");
      for (size_t k = 0; k < thresholds.size(); ++k)
        if (!fields[6 + k].empty()) throw Error(where() + "a failed run holds no value");
    }
    row.overshoot_time = maybe(fields[6 + thresholds.size()]);
    row.overshoot_peak = maybe(fields[7 + thresholds.size()]);
    row.bump = maybe(fields[8 + thresholds.size()]);
    rows.push_back(row);
  }
  return rows;
}

}  // namespace zulu
