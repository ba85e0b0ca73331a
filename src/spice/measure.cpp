// Arc measurements in ngspice
#include "spice/measure.h"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <optional>
#include <regex>
#include <sstream>

#include "spice/ngspice.h"
#include "spice/template.h"

namespace zulu {

namespace {

std::string parameter(const std::string& kind, const std::string& pin) { return kind + "_" + pin; }

double final_rail(const SimulationSetup& setup, Edge output_edge) {
  return output_edge == Edge::rise ? setup.vdd : 0.0;
}

double start_rail(const SimulationSetup& setup, Edge output_edge) {
  return output_edge == Edge::rise ? 0.0 : setup.vdd;
}

std::string figure_name(size_t threshold) { return "cross_" + std::to_string(threshold); }

std::string point_lines(const SimulationSetup& setup, const std::string& point_template, const ArcRequest& request,
                        const Point& point, int index, int attempt) {
  const ArcDrive& drive = request.drive;
  double stop = stop_time(setup, drive, point, attempt);

  // measure each threshold crossing of the output edge
  std::string crossings;
  std::vector<std::string> names{"input_cross", "early_level", "start_level", "end_level", "peak", "overshoot_cross"};
  for (size_t k = 0; k < request.thresholds.size(); ++k) {
    crossings += "meas tran " + figure_name(k) + " when v(" + drive.output + ")=" +
                 spice_number(request.thresholds[k] * setup.vdd) + " " + edge_name(drive.output_edge) + "=1\n";
    names.push_back(figure_name(k));
  }

  // probe the inner nodes before the edge and over it
  std::string inner;
  for (size_t k = 0; k < drive.inner_nodes.size(); ++k) {
    std::string node = "v(xdut." + drive.inner_nodes[k] + ")";
    std::string tag = "inner_" + std::to_string(k);
    inner += "meas tran " + tag + "_early find " + node + " at=" + spice_number(setup.settle / 2) + "\n";
    inner += "meas tran " + tag + "_start find " + node + " at=" + spice_number(setup.settle) + "\n";
    inner += "meas tran " + tag + "_high max " + node + " from=" + spice_number(setup.settle) + " to=" +
             spice_number(stop) + "\n";
    inner += "meas tran " + tag + "_low min " + node + " from=" + spice_number(setup.settle) + " to=" +
             spice_number(stop) + "\n";
    for (const char* suffix : {"_early", "_start", "_high", "_low"}) names.push_back(tag + suffix);
  }

  std::string echoes;
  for (const auto& name : names)
    echoes += "echo \"VALUE " + std::to_string(index) + " " + name + " $&" + name + "\"\n";

  std::map<std::string, std::string> values{
      {"index", std::to_string(index)},
      {"arc", drive.cell + " " + drive.name()},
      {"transition", spice_number(point.transition)},
      {"load", spice_number(point.load)},
      {"drive", input_levels(setup, drive)},
      {"step", spice_number(print_step(stop))},
      {"stop", spice_number(stop)},
      {"max_step", spice_number(max_step(setup, point.transition, stop))},
      {"pin", drive.pin},
      {"input_level", spice_number((drive.input_edge == Edge::rise ? setup.input_threshold_rise : setup.input_threshold_fall) * setup.vdd)},
      {"input_edge", edge_name(drive.input_edge)},
      {"crossings", crossings},
      {"early", spice_number(setup.settle / 2)},
      {"settle", spice_number(setup.settle)},
      {"output", drive.output},
      {"inner_levels", inner},
      {"end", spice_number(stop * 0.999)},
      {"peak_kind", drive.output_edge == Edge::fall ? "max" : "min"},
      {"start_rail", spice_number(start_rail(setup, drive.output_edge))},
      {"output_edge", edge_name(drive.output_edge)},
      {"echoes", echoes},
  };
  return fill_template(point_template, values, "decks/point.sp");
}

std::string batch_deck(const SimulationSetup& setup, const std::string& deck_template, const std::string& point_template,
                       const std::string& batch, const std::vector<const ArcRequest*>& requests,
                       const std::vector<std::pair<size_t, size_t>>& points, const std::vector<int>& indices,
                       int attempt) {
  const ArcDrive& first = requests.front()->drive;

  InputLines inputs = input_lines(setup, first);
  std::string ports;
  for (const auto& port : first.ports) ports += rail_node(port) + " ";

  std::string lines;
  for (size_t k = 0; k < points.size(); ++k) {
    const ArcRequest& request = *requests[points[k].first];
    lines += point_lines(setup, point_template, request, request.points[points[k].second], indices[k], attempt);
  }
  std::map<std::string, std::string> values{
      {"batch", batch},
      {"models", setup.models},
      {"netlist", setup.netlist},
      {"settle", spice_number(setup.settle)},
      {"input_parameters", inputs.parameters},
      {"vdd", spice_number(setup.vdd)},
      {"input_sources", inputs.sources},
      {"ports", ports},
      {"cell", first.cell},
      {"output", first.output},
      {"points", lines},
  };
  return fill_template(deck_template, values, "decks/arc.sp");
}

std::optional<double> number(const std::map<std::string, std::string>& values, const std::string& name) {
  auto found = values.find(name);
  if (found == values.end() || found->second.empty()) return std::nullopt;
  char* end = nullptr;
  double value = std::strtod(found->second.c_str(), &end);
  if (end == found->second.c_str() || *end != '\0' || !std::isfinite(value)) return std::nullopt;
  return value;
}

}  // namespace

std::string rail_node(const std::string& port) {
  if (port == "VPWR" || port == "VPB") return "vpwr";
  if (port == "VGND" || port == "VNB") return "vgnd";
  return port;
}

bool input_starts_high(const ArcDrive& drive, const std::string& input) {
  if (input == drive.pin) return drive.input_edge == Edge::fall;
  auto state = drive.side_states.find(input);
  if (state == drive.side_states.end())
    throw Error(drive.cell + " " + drive.name() + ": no side state for input " + input);
  return state->second;
}

bool input_ends_high(const ArcDrive& drive, const std::string& input) {
  if (input == drive.pin) return drive.input_edge == Edge::rise;
  return input_starts_high(drive, input);
}

InputLines input_lines(const SimulationSetup& setup, const ArcDrive& drive) {
  // give every input a ramp source whose levels each point sets
  InputLines lines;
  for (const auto& input : drive.inputs) {
    lines.parameters += ".param " + parameter("start", input) + "=0 " + parameter("end", input) + "=0\n";
    lines.sources += "v_" + input + " " + input + " 0 pwl(0 '" + parameter("start", input) + "' 'settle' '" +
                     parameter("start", input) + "' 'settle+transition*" + spice_number(setup.ramp_factor) +
                     "' '" + parameter("end", input) + "')\n";
  }
  return lines;
}

std::string input_levels(const SimulationSetup& setup, const ArcDrive& drive) {
  std::string levels;
  for (const auto& input : drive.inputs) {
    levels += "alterparam " + parameter("start", input) + "=" +
              spice_number(input_starts_high(drive, input) ? setup.vdd : 0.0) + "\n";
    levels += "alterparam " + parameter("end", input) + "=" +
              spice_number(input_ends_high(drive, input) ? setup.vdd : 0.0) + "\n";
  }
  return levels;
}

double print_step(double stop) { return stop / 4000; }

double max_step(const SimulationSetup& setup, double transition, double stop) {
  return std::min(stop / 1000, std::max(transition * setup.ramp_factor / 20, 0.2e-12));
}

std::string ArcDrive::name() const { return pin + "-" + output + "-" + edge_name(output_edge); }

double stop_time(const SimulationSetup& setup, const ArcDrive& drive, const Point& point, int attempt) {
  // The last crossing of the edge lies near 2.3 RC and the 20-80 % slew near
  // 1.4 RC, so 2.3 + 2 * 1.4 RC covers the tail to 99 %. The estimate is
  // doubled once for margin, and once more for each retry.
  double time_constant = drive.resistance * (point.load + drive.self_load);
  double tail = 2.0 * (2.3 + 2 * 1.4) * time_constant + 20e-12;
  double ramp = point.transition * setup.ramp_factor;
  return setup.settle + ramp + tail * std::pow(2.0, attempt);
}

std::map<int, std::map<std::string, std::string>> parse_values(const std::string& log) {
  std::map<int, std::map<std::string, std::string>> values;
  std::istringstream lines(log);
  std::string line;
  static const std::regex value_line(R"(^VALUE (\d+) (\w+) ?(.*)$)");
  std::smatch match;
  while (std::getline(lines, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (std::regex_match(line, match, value_line)) {
      std::string text = match[3].str();
      while (!text.empty() && text.back() == ' ') text.pop_back();
      values[std::stoi(match[1].str())][match[2].str()] = text;
    }
  }
  return values;
}

Measurement read_measurement(const SimulationSetup& setup, const ArcRequest& request, const Point& point,
                             const std::map<std::string, std::string>& values) {
  Measurement result;
  result.point = point;
  result.set = request.set;
  const Edge edge = request.drive.output_edge;
  auto fail = [&](const std::string& reason) {
    result.ok = false;
    result.reason = reason;
    result.tcp.clear();
    return result;
  };
  if (values.empty()) return fail("no measurement printed");

  auto input_cross = number(values, "input_cross");
  if (!input_cross) return fail("input never crossed its threshold");

  // reject a run whose output or inner nodes were still moving before the edge
  double tolerance = 0.01 * setup.vdd;
  auto early = number(values, "early_level");
  auto start = number(values, "start_level");
  if (!early || !start) return fail("output level before the edge missing");
  if (std::fabs(*start - start_rail(setup, edge)) > tolerance) return fail("output not at its start rail");
  if (std::fabs(*start - *early) > tolerance) return fail("output still settling before the edge");
  double bump = 0;
  for (size_t k = 0; k < request.drive.inner_nodes.size(); ++k) {
    std::string tag = "inner_" + std::to_string(k);
    auto inner_early = number(values, tag + "_early");
    auto inner_start = number(values, tag + "_start");
    auto high = number(values, tag + "_high");
    auto low = number(values, tag + "_low");
    if (!inner_early || !inner_start || !high || !low) return fail("inner node " + request.drive.inner_nodes[k] + " not measured");
    if (std::fabs(*inner_early - *inner_start) > tolerance)
      return fail("inner node " + request.drive.inner_nodes[k] + " still settling before the edge");
    bump = std::max({bump, *high - *inner_start, *inner_start - *low});
  }
  if (!request.drive.inner_nodes.empty()) result.bump = bump;

  // check the edge has settled within 1 % of its final rail
  auto end = number(values, "end_level");
  if (!end) return fail("output level at the stop time missing");
  if (std::fabs(*end - final_rail(setup, edge)) > tolerance) return fail("output not settled at the stop time");

  for (size_t k = 0; k < request.thresholds.size(); ++k) {
    auto cross = number(values, figure_name(k));
    if (!cross) return fail("no crossing at " + spice_number(request.thresholds[k]) + " VDD");
    result.tcp.push_back(*cross - *input_cross);
  }

  // take the overshoot only when the output really passed its start rail
  auto peak = number(values, "peak");
  if (!peak) return fail("output peak missing");
  double excursion = edge == Edge::fall ? *peak - setup.vdd : -*peak;
  result.overshoot_peak = std::max(excursion, 0.0);
  auto overshoot = number(values, "overshoot_cross");
  if (excursion >= least_overshoot) {
    if (!overshoot) return fail("overshoot seen but its return crossing not measured");
    if (*overshoot < setup.settle) return fail("overshoot return crossing before the edge");
    result.overshoot_time = *overshoot - *input_cross;
  }
  result.ok = true;
  return result;
}

std::string progress_line(const std::string& batch_name, size_t done, size_t planned, size_t failed) {
  return "  " + batch_name + ": " + std::to_string(done) + " of " + std::to_string(planned) + " runs, " +
         std::to_string(failed) + " failed";
}

std::vector<std::vector<Measurement>> measure_arcs(const SimulationSetup& setup,
                                                   const std::vector<ArcRequest>& requests,
                                                   const std::string& batch_name) {
  std::vector<std::vector<Measurement>> results(requests.size());
  for (size_t r = 0; r < requests.size(); ++r) {
    results[r].resize(requests[r].points.size());
    if (requests[r].drive.cell != requests.front().drive.cell)
      throw Error("a batch holds one cell, got " + requests[r].drive.cell + " and " + requests.front().drive.cell);
  }
  if (requests.empty()) return results;

  std::string deck_template = read_text(setup.deck_folder + "/arc.sp");
  std::string point_template = read_text(setup.deck_folder + "/point.sp");
  std::vector<const ArcRequest*> pointers;
  for (const auto& request : requests) pointers.push_back(&request);

  // list every point still to run; retries take only the unsettled ones
  std::vector<std::pair<size_t, size_t>> pending;
  for (size_t r = 0; r < requests.size(); ++r)
    for (size_t p = 0; p < requests[r].points.size(); ++p) pending.push_back({r, p});
  size_t planned = 0, done = 0, failed = 0;

  for (int attempt = 0; attempt <= setup.retries && !pending.empty(); ++attempt) {
    // split the points over the workers, one deck a worker
    int decks = std::max(1, std::min<int>(setup.workers, static_cast<int>((pending.size() + 7) / 8)));
    std::vector<SpiceJob> jobs;
    std::vector<std::vector<size_t>> members(decks);
    for (size_t k = 0; k < pending.size(); ++k) members[k % decks].push_back(k);
    for (int d = 0; d < decks; ++d) {
      std::vector<std::pair<size_t, size_t>> points;
      std::vector<int> indices;
      for (size_t k : members[d]) {
        points.push_back(pending[k]);
        indices.push_back(static_cast<int>(k));
      }
      std::string name = batch_name + "_a" + std::to_string(attempt) + "_d" + std::to_string(d);
      jobs.push_back({name, batch_deck(setup, deck_template, point_template, name, pointers, points, indices, attempt)});
    }
    planned += pending.size();

    // read each deck back as soon as it finishes; an unsettled run goes round again
    std::vector<std::vector<std::pair<size_t, size_t>>> unsettled(decks);
    std::optional<SpiceOutput> unbuilt;
    auto read_deck = [&](size_t d, const SpiceOutput& output) {
      if (!unbuilt && output.exit_code != 0 && !circuit_error(output.log).empty()) unbuilt = output;
      auto values = parse_values(output.log);
      for (size_t k : members[d]) {
        auto [r, p] = pending[k];
        const ArcRequest& request = requests[r];
        Measurement& measurement = results[r][p];
        if (output.exit_code != 0 && values.find(static_cast<int>(k)) == values.end()) {
          measurement = Measurement{};
          measurement.point = request.points[p];
          measurement.set = request.set;
          measurement.reason = "ngspice exit " + std::to_string(output.exit_code);
        } else {
          auto found = values.find(static_cast<int>(k));
          static const std::map<std::string, std::string> none;
          measurement = read_measurement(setup, request, request.points[p], found == values.end() ? none : found->second);
        }
        measurement.attempts = attempt + 1;
        ++done;
        if (!measurement.ok && measurement.reason == "output not settled at the stop time" && attempt < setup.retries)
          unsettled[d].push_back({r, p});
        else if (!measurement.ok)
          ++failed;
      }
      std::cerr << progress_line(batch_name, done, planned, failed) + "\n";
    };
    run_ngspice(jobs, setup.run_root, setup.spiceinit, setup.workers, read_deck);
    if (unbuilt) check_circuit(*unbuilt, requests.front().drive.cell);

    // queue the retries in deck order
    std::vector<std::pair<size_t, size_t>> again;
    for (const auto& points : unsettled) again.insert(again.end(), points.begin(), points.end());
    if (!again.empty()) std::cerr << "  " << again.size() << " runs not settled, stop time doubled\n";
    pending = again;
  }
  return results;
}

}  // namespace zulu

namespace zulu {

PinCapacitance measure_pin_capacitance(const SimulationSetup& setup, const ArcDrive& drive, double transition,
                                       double load, const std::string& name) {
  // hold each level long enough for the output to settle before the next edge
  double ramp = transition * setup.ramp_factor;
  double hold = 2.0 * (2.3 + 2 * 1.4) * drive.resistance * (load + drive.self_load) + 200e-12;
  double rise_start = setup.settle, rise_end = rise_start + ramp;
  double fall_start = rise_end + hold, fall_end = fall_start + ramp;
  double stop = fall_end + hold;

  std::string sides;
  for (const auto& input : drive.inputs) {
    if (input == drive.pin) continue;
    sides += "v_" + input + " " + input + " 0 " + spice_number(input_starts_high(drive, input) ? setup.vdd : 0.0) + "\n";
  }
  std::string ports;
  for (const auto& port : drive.ports) ports += rail_node(port) + " ";

  std::map<std::string, std::string> values{
      {"cell", drive.cell},          {"pin", drive.pin},
      {"models", setup.models},      {"netlist", setup.netlist},
      {"vdd", spice_number(setup.vdd)},
      {"rise_start", spice_number(rise_start)}, {"rise_end", spice_number(rise_end)},
      {"fall_start", spice_number(fall_start)}, {"fall_end", spice_number(fall_end)},
      {"side_sources", sides},       {"ports", ports},
      {"output", drive.output},      {"load", spice_number(load)},
      {"step", spice_number(stop / 4000)}, {"stop", spice_number(stop)},
      {"max_step", spice_number(std::min(stop / 1000, std::max(ramp / 20, 0.2e-12)))},
  };
  std::string deck = fill_template(read_text(setup.deck_folder + "/pincap.sp"), values, "decks/pincap.sp");
  auto outputs = run_ngspice({{name, deck}}, setup.run_root, setup.spiceinit, 1);
  auto parsed = parse_values(outputs[0].log);
  auto found = parsed.find(0);
  check_circuit(outputs[0], drive.cell);
  if (outputs[0].exit_code != 0 || found == parsed.end())
    throw Error("pin capacitance run " + name + " failed (ngspice exit " + std::to_string(outputs[0].exit_code) + ")");
  auto rise = number(found->second, "charge_rise");
  auto fall = number(found->second, "charge_fall");
  if (!rise || !fall) throw Error("pin capacitance run " + name + ": charge not measured");

  // the source delivers the charge, so its branch current is negative while charging
  return {std::fabs(*rise) / setup.vdd, std::fabs(*fall) / setup.vdd};
}

}  // namespace zulu
