// Direct ngspice runs that the solver is checked against
#include "spice/reference.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <optional>
#include <sstream>

#include "spice/ngspice.h"
#include "spice/template.h"

namespace zulu {

namespace {

std::string lower(std::string text) {
  for (char& letter : text) letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
  return text;
}

void check_point(const ReferencePoint& point, size_t index) {
  std::string name = "reference point " + std::to_string(index);
  const StageLoad& load = point.load;
  if (!(point.transition > 0) || !std::isfinite(point.transition)) throw Error(name + ": transition must be positive");
  if (!(load.near >= 0) || !std::isfinite(load.near)) throw Error(name + ": near capacitance must not be negative");
  if (!(load.resistance >= 0) || !std::isfinite(load.resistance) || !(load.far >= 0) || !std::isfinite(load.far))
    throw Error(name + ": pi resistance and far capacitance must not be negative");
  if (load.pi() && !(load.resistance > 0 && load.far > 0))
    throw Error(name + ": a pi load needs both a resistance and a far capacitance");
}

std::vector<std::string> probe_names(const ArcDrive& drive, bool far) {
  std::vector<std::string> probes{"v(" + drive.pin + ")", "v(" + drive.output + ")"};
  if (far) probes.push_back("v(" + std::string(far_node) + ")");
  for (const auto& node : drive.inner_nodes) probes.push_back("v(xdut." + node + ")");
  return probes;
}

std::string load_text(const StageLoad& load) {
  if (!load.pi()) return spice_number(load.near);
  return "pi " + spice_number(load.near) + " " + spice_number(load.resistance) + " " + spice_number(load.far);
}

std::string point_lines(const SimulationSetup& setup, const std::string& point_template, const ArcDrive& drive,
                        const ReferencePoint& point, size_t index, double stop, const std::string& data) {
  std::string load_values = "alterparam load=" + spice_number(point.load.near) + "\n";
  if (point.load.pi())
    load_values += "alterparam resistance=" + spice_number(point.load.resistance) + "\nalterparam far_load=" +
                   spice_number(point.load.far) + "\n";
  std::string probes;
  for (const auto& probe : probe_names(drive, point.load.pi())) probes += " " + probe;

  std::map<std::string, std::string> values{
      {"index", std::to_string(index)},
      {"arc", drive.cell + " " + drive.name()},
      {"transition", spice_number(point.transition)},
      {"load", load_text(point.load)},
      {"load_values", load_values},
      {"drive", input_levels(setup, drive)},
      {"step", spice_number(print_step(stop))},
      {"stop", spice_number(stop)},
      {"max_step", spice_number(max_step(setup, point.transition, stop))},
      {"data", data},
      {"probes", probes.substr(1)},
  };
  return fill_template(point_template, values, "decks/solve_reference_point.sp");
}

std::string deck_text(const SimulationSetup& setup, const std::string& deck_template, const std::string& name,
                      const ArcDrive& drive, bool pi, const std::string& points) {
  InputLines inputs = input_lines(setup, drive);
  std::string ports;
  for (const auto& port : drive.ports) ports += rail_node(port) + " ";

  // the near capacitor keeps the arc decks' name and parameter, so a
  // capacitor deck holds exactly the circuit of an arc deck
  std::string load = "cload " + drive.output + " 0 'load'\n";
  std::string load_parameters;
  if (pi) {
    load += "rfar " + drive.output + " " + far_node + " 'resistance'\n";
    load += "cfar " + std::string(far_node) + " 0 'far_load'\n";
    load_parameters = ".param resistance=1k far_load=1f\n";
  }

  std::map<std::string, std::string> values{
      {"batch", name},
      {"models", setup.models},
      {"netlist", setup.netlist},
      {"settle", spice_number(setup.settle)},
      {"load_parameters", load_parameters},
      {"input_parameters", inputs.parameters},
      {"vdd", spice_number(setup.vdd)},
      {"input_sources", inputs.sources},
      {"ports", ports},
      {"cell", drive.cell},
      {"load", load},
      {"points", points},
  };
  return fill_template(deck_template, values, "decks/solve_reference.sp");
}

}  // namespace

StageWaveforms read_waveforms(const std::string& path, const std::vector<std::string>& probes, bool far) {
  if (probes.size() < (far ? 3u : 2u)) throw Error("waveform file " + path + ": the pin, output or far end is not probed");
  std::ifstream file(path);
  if (!file) throw Error("waveform file " + path + " missing");

  // the header names the time column and then each probe
  std::string line;
  if (!std::getline(file, line)) throw Error("waveform file " + path + " is empty");
  std::istringstream header(line);
  std::vector<std::string> names;
  for (std::string name; header >> name;) names.push_back(lower(name));
  std::vector<std::string> expected{"time"};
  for (const auto& probe : probes) expected.push_back(lower(probe));
  if (names != expected) throw Error("waveform file " + path + " does not name the probes in its header");

  // read one row a time point, every field a finite number
  std::vector<Trace> traces(probes.size());
  size_t row = 1;
  while (std::getline(file, line)) {
    ++row;
    std::istringstream fields(line);
    std::vector<double> numbers;
    for (std::string field; fields >> field;) {
      char* end = nullptr;
      double value = std::strtod(field.c_str(), &end);
      if (end == field.c_str() || *end != '\0' || !std::isfinite(value))
        throw Error("waveform file " + path + " line " + std::to_string(row) + ": '" + field + "' is not a number");
      numbers.push_back(value);
    }
    if (numbers.empty()) continue;
    if (numbers.size() != expected.size())
      throw Error("waveform file " + path + " line " + std::to_string(row) + " holds " +
                  std::to_string(numbers.size()) + " fields, not " + std::to_string(expected.size()));
    if (!traces[0].time.empty() && !(numbers[0] > traces[0].time.back()))
      throw Error("waveform file " + path + " line " + std::to_string(row) + ": time does not increase");
    for (size_t k = 0; k < traces.size(); ++k) {
      traces[k].time.push_back(numbers[0]);
      traces[k].value.push_back(numbers[k + 1]);
    }
  }
  if (traces.empty() || traces[0].time.size() < 2) throw Error("waveform file " + path + " holds fewer than two time points");

  StageWaveforms waveforms;
  waveforms.input = std::move(traces[0]);
  waveforms.output = std::move(traces[1]);
  size_t next = 2;
  if (far) waveforms.far = std::move(traces[next++]);
  for (; next < traces.size(); ++next) waveforms.inner.push_back(std::move(traces[next]));
  return waveforms;
}

std::vector<ReferenceRun> reference_waveforms(const SimulationSetup& setup, const ArcDrive& drive,
                                              const std::vector<ReferencePoint>& points,
                                              const std::string& batch_name) {
  for (size_t k = 0; k < points.size(); ++k) check_point(points[k], k);
  std::vector<ReferenceRun> results(points.size());
  if (points.empty()) return results;

  std::string deck_template = read_text(setup.deck_folder + "/solve_reference.sp");
  std::string point_template = read_text(setup.deck_folder + "/solve_reference_point.sp");

  // ngspice runs in a worker folder of its own, so the waveform files take absolute paths
  std::string folder = std::filesystem::absolute(setup.run_root + "/" + batch_name + "_waves").lexically_normal().string();
  if (std::any_of(folder.begin(), folder.end(), [](char letter) { return std::isspace(static_cast<unsigned char>(letter)); }))
    throw Error("waveform folder " + folder + " holds a space, which wrdata cannot take");
  std::error_code error;
  std::filesystem::create_directories(folder, error);
  if (error) throw Error("cannot create waveform folder " + folder + ": " + error.message());

  std::vector<size_t> pending(points.size());
  for (size_t k = 0; k < points.size(); ++k) pending[k] = k;
  size_t planned = 0, done = 0, failed = 0;

  for (int attempt = 0; attempt <= setup.retries && !pending.empty(); ++attempt) {
    // split the points over the workers, one deck a worker and a kind of load
    std::vector<SpiceJob> jobs;
    std::vector<std::vector<size_t>> members;
    std::vector<bool> pi_decks;
    for (bool pi : {false, true}) {
      std::vector<size_t> kind;
      for (size_t index : pending)
        if (points[index].load.pi() == pi) kind.push_back(index);
      if (kind.empty()) continue;
      int decks = std::max(1, std::min<int>(setup.workers, static_cast<int>((kind.size() + 7) / 8)));
      size_t first = members.size();
      members.resize(first + decks);
      for (size_t k = 0; k < kind.size(); ++k) members[first + k % decks].push_back(kind[k]);
      pi_decks.resize(members.size(), pi);
    }
    std::vector<std::string> data(points.size());
    for (size_t d = 0; d < members.size(); ++d) {
      std::string name = batch_name + "_a" + std::to_string(attempt) + "_d" + std::to_string(d);
      std::string lines;
      for (size_t index : members[d]) {
        const ReferencePoint& point = points[index];
        results[index].stop = stop_time(setup, drive, Point{point.transition, point.load.total()}, attempt);
        // clear a file left by an earlier batch of the same name, which would pass for this run's
        data[index] = folder + "/" + name + "_p" + std::to_string(index) + ".data";
        if (!std::filesystem::remove(data[index], error) && error)
          throw Error("cannot remove the old waveform file " + data[index] + ": " + error.message());
        lines += point_lines(setup, point_template, drive, point, index, results[index].stop, data[index]);
      }
      jobs.push_back({name, deck_text(setup, deck_template, name, drive, pi_decks[d], lines)});
    }
    planned += pending.size();

    // read each point's waveforms as its deck finishes; an unsettled run goes round again
    std::vector<std::vector<size_t>> unsettled(members.size());
    std::optional<SpiceOutput> unbuilt;
    auto read_deck = [&](size_t d, const SpiceOutput& output) {
      if (!unbuilt && output.exit_code != 0 && !circuit_error(output.log).empty()) unbuilt = output;
      for (size_t index : members[d]) {
        ReferenceRun& run = results[index];
        run.attempts = attempt + 1;
        run.waveforms.reset();
        run.reason.clear();
        ++done;
        try {
          auto waveforms = read_waveforms(data[index], probe_names(drive, pi_decks[d]), pi_decks[d]);
          double last = waveforms.output.time.back();
          if (std::fabs(last - run.stop) > 1e-6 * run.stop)
            throw Error("transient ended at " + spice_number(last) + " s of " + spice_number(run.stop) + " s");
          run.waveforms = std::move(waveforms);
        } catch (const Error& failure) {
          run.reason = failure.what();
          if (output.exit_code != 0) run.reason = "ngspice exit " + std::to_string(output.exit_code) + ", " + run.reason;
          ++failed;
          continue;
        }
        std::error_code kept;
        std::filesystem::remove(data[index], kept);
        if (!settled_at_end(*run.waveforms, drive.output_edge, setup.vdd) && attempt < setup.retries)
          unsettled[d].push_back(index);
      }
      std::cerr << progress_line(batch_name, done, planned, failed) + "\n";
    };
    run_ngspice(jobs, setup.run_root, setup.spiceinit, setup.workers, read_deck);
    if (unbuilt) check_circuit(*unbuilt, drive.cell);

    // queue the retries in deck order
    std::vector<size_t> again;
    for (const auto& indices : unsettled) again.insert(again.end(), indices.begin(), indices.end());
    if (!again.empty()) std::cerr << "  " << again.size() << " runs not settled, stop time doubled\n";
    pending = again;
  }
  return results;
}

}  // namespace zulu
