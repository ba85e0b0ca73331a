// Stage waveforms and their crossings
#include "core/waveform.h"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace zulu {

namespace {

std::string fraction_text(double fraction) {
  std::ostringstream text;
  text << fraction;
  return text.str();
}

// Greatest or least sample at or after a time, with the time it is first reached
struct Extreme {
  double value = 0;
  double time = 0;
};

Extreme extreme_after(const Trace& trace, double from, bool greatest) {
  Extreme found{NAN, NAN};
  for (size_t k = 0; k < trace.time.size(); ++k) {
    if (trace.time[k] < from) continue;
    double value = trace.value[k];
    if (std::isnan(found.value) || (greatest ? value > found.value : value < found.value)) found = {value, trace.time[k]};
  }
  return found;
}

}  // namespace

void check_trace(const Trace& trace, const std::string& name) {
  if (trace.time.empty()) throw Error(name + " trace is empty");
  if (trace.time.size() != trace.value.size())
    throw Error(name + " trace has " + std::to_string(trace.time.size()) + " times but " +
                std::to_string(trace.value.size()) + " values");
  for (size_t k = 0; k < trace.time.size(); ++k) {
    if (!std::isfinite(trace.time[k]) || !std::isfinite(trace.value[k]))
      throw Error(name + " trace has a value that is not a number at sample " + std::to_string(k));
    if (k > 0 && !(trace.time[k] > trace.time[k - 1]))
      throw Error(name + " trace time does not increase at sample " + std::to_string(k));
  }
}

std::optional<double> level_at(const Trace& trace, double time) {
  for (size_t k = 1; k < trace.time.size(); ++k)
    if (trace.time[k - 1] <= time && time <= trace.time[k]) {
      double share = (time - trace.time[k - 1]) / (trace.time[k] - trace.time[k - 1]);
      return trace.value[k - 1] + share * (trace.value[k] - trace.value[k - 1]);
    }
  return std::nullopt;
}

std::optional<double> crossing(const Trace& trace, double level, Edge edge, double from) {
  size_t first = std::lower_bound(trace.time.begin(), trace.time.end(), from) - trace.time.begin();

  // take the side of the level at the second sample, as ngspice does, so a
  // crossing between the first two samples is never seen
  if (first + 2 > trace.time.size()) return std::nullopt;
  bool above = trace.value[first + 1] >= level;
  for (size_t k = first + 2; k < trace.time.size(); ++k) {
    double value = trace.value[k];
    Edge passed;
    if (!above && value >= level)
      passed = Edge::rise;
    else if (above && value <= level)
      passed = Edge::fall;
    else
      continue;
    above = passed == Edge::rise;
    if (passed != edge) continue;

    double before = trace.value[k - 1];
    if (value == before) return trace.time[k - 1];
    return trace.time[k - 1] + (level - before) * (trace.time[k] - trace.time[k - 1]) / (value - before);
  }
  return std::nullopt;
}

bool settled_at_end(const StageWaveforms& waveforms, Edge output_edge, double vdd) {
  if (waveforms.output.time.empty()) return false;
  double end = end_share * waveforms.output.time.back();
  double final_rail = output_edge == Edge::rise ? vdd : 0.0;
  auto close = [&](const Trace& trace) {
    auto level = level_at(trace, end);
    return level && std::fabs(*level - final_rail) <= settle_tolerance * vdd;
  };
  bool settled = close(waveforms.output) && (!waveforms.far || close(*waveforms.far));
  for (const auto& sink : waveforms.sinks) settled = settled && close(sink);
  return settled;
}

StageFigures measure_stage(const StageWaveforms& waveforms, const StageConditions& conditions, Edge input_edge,
                           double settle) {
  if (!(settle > 0) || !std::isfinite(settle)) throw Error("settle time must be positive");
  check_trace(waveforms.input, "input");
  check_trace(waveforms.output, "output");
  if (waveforms.far) check_trace(*waveforms.far, "far end");
  for (size_t k = 0; k < waveforms.inner.size(); ++k) check_trace(waveforms.inner[k], "inner node " + std::to_string(k));

  StageFigures figures;
  const double vdd = conditions.vdd;
  const Edge edge = conditions.output_edge;
  const double start_rail = edge == Edge::rise ? 0.0 : vdd;
  const double final_rail = edge == Edge::rise ? vdd : 0.0;
  const double tolerance = settle_tolerance * vdd;
  const double end = end_share * waveforms.output.time.back();

  auto input_cross = crossing(waveforms.input, conditions.input_threshold * vdd, input_edge);
  if (!input_cross) throw Error("input never crossed its threshold");

  // reject a run whose output or inner nodes were still moving before the edge
  auto check_start = [&](const Trace& trace, const std::string& name) {
    auto early = level_at(trace, settle / 2);
    auto start = level_at(trace, settle);
    if (!early || !start) throw Error(name + " level before the edge missing");
    if (std::fabs(*start - start_rail) > tolerance) throw Error(name + " not at its start rail");
    if (std::fabs(*start - *early) > tolerance) throw Error(name + " still settling before the edge");
  };
  check_start(waveforms.output, "output");
  if (waveforms.far) check_start(*waveforms.far, "far end");

  // take the bump from the node that leaves the span of its start and end levels furthest
  double bump = 0;
  double bump_time = NAN;
  for (size_t k = 0; k < waveforms.inner.size(); ++k) {
    const Trace& trace = waveforms.inner[k];
    std::string name = "inner node " + std::to_string(k);
    auto early = level_at(trace, settle / 2);
    auto start = level_at(trace, settle);
    auto finish = level_at(trace, end);
    if (!early || !start || !finish) throw Error(name + " not measured");
    if (std::fabs(*early - *start) > tolerance) throw Error(name + " still settling before the edge");
    Extreme high = extreme_after(trace, settle, true);
    Extreme low = extreme_after(trace, settle, false);
    double above = high.value - std::max(*start, *finish);
    double below = std::min(*start, *finish) - low.value;
    if (above > bump) {
      bump = above;
      bump_time = high.time;
    }
    if (below > bump) {
      bump = below;
      bump_time = low.time;
    }
  }
  if (!waveforms.inner.empty()) {
    figures.bump = bump;
    if (bump >= least_overshoot) figures.bump_time = bump_time - *input_cross;
  }

  // check the edge has settled within 1 % of its final rail
  auto check_end = [&](const Trace& trace, const std::string& name) {
    auto level = level_at(trace, end);
    if (!level) throw Error(name + " level at the stop time missing");
    if (std::fabs(*level - final_rail) > tolerance) throw Error(name + " not settled at the stop time");
  };
  check_end(waveforms.output, "output");
  if (waveforms.far) check_end(*waveforms.far, "far end");

  for (double threshold : conditions.thresholds) {
    auto cross = crossing(waveforms.output, threshold * vdd, edge);
    if (!cross) throw Error("no crossing at " + fraction_text(threshold) + " VDD");
    figures.tcp.push_back(*cross - *input_cross);
  }
  figures.slew = table_slew(conditions, figures.tcp);

  // take the overshoot only when the output really passed its start rail
  Extreme peak = extreme_after(waveforms.output, settle, edge == Edge::fall);
  if (std::isnan(peak.value)) throw Error("output peak missing");
  double excursion = edge == Edge::fall ? peak.value - vdd : -peak.value;
  if (excursion >= least_overshoot) {
    auto overshoot = crossing(waveforms.output, start_rail, edge, settle);
    if (!overshoot) throw Error("overshoot seen but its return crossing not measured");
    figures.overshoot_peak = excursion;
    figures.overshoot_time = *overshoot - *input_cross;
  }

  // far end of a pi load
  if (waveforms.far) {
    for (double threshold : conditions.thresholds) {
      auto cross = crossing(*waveforms.far, threshold * vdd, edge);
      if (!cross) throw Error("no far-end crossing at " + fraction_text(threshold) + " VDD");
      figures.far_tcp.push_back(*cross - *input_cross);
    }
    figures.far_slew = table_slew(conditions, figures.far_tcp);
  }
  return figures;
}

}  // namespace zulu
