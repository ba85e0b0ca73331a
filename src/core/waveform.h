// Stage waveforms and their crossings
#pragma once

#include <optional>
#include <string>
#include <vector>

#include "core/types.h"
#include "core/stage_conditions.h"

namespace zulu {

// Sampled node voltage, seconds and volts, time increasing
struct Trace {
  std::vector<double> time, value;
};

// What a stage run records, from the solver or from ngspice
struct StageWaveforms {
  Trace input;               // the switching pin
  Trace output;              // the cell's output pin
  std::optional<Trace> far;  // far end of a pi load
  std::vector<Trace> inner;  // stack nodes
  std::vector<Trace> sinks;  // receiver pins of an RC tree
};

// Figures of one run. Times are seconds from the input crossing its threshold.
struct StageFigures {
  std::vector<double> tcp;  // one a threshold of the conditions
  double slew = 0;
  std::optional<double> overshoot_time;
  double overshoot_peak = 0;    // volts past the start rail, 0 when under least_overshoot
  std::vector<double> far_tcp;  // empty without a far end
  std::optional<double> far_slew;
  std::optional<double> bump;       // inner node excursion outside its start and end levels, volts
  std::optional<double> bump_time;  // when that excursion peaks
};

// Name of the far node of a pi load, in the solver and in the ngspice reference
constexpr const char* far_node = "far";

// Share of VDD within which a node counts as settled, as in the arc decks
constexpr double settle_tolerance = 0.01;
// The decks take the end level at this share of the stop time, here of the last sample
constexpr double end_share = 0.999;

// Check a trace holds samples at increasing times and finite values
void check_trace(const Trace& trace, const std::string& name);
// Level at a time, linear between samples; none outside the trace
std::optional<double> level_at(const Trace& trace, double time);
// First crossing of a level in an edge's direction, from the samples at or
// after a time, as ngspice's meas when with td
std::optional<double> crossing(const Trace& trace, double level, Edge edge, double from = 0);

// Whether the output, the far end and every sink are within settle_tolerance
// of VDD of the edge's final rail at end_share of the output's last time, as
// the decks judge a run that must be repeated with a longer stop time
bool settled_at_end(const StageWaveforms& waveforms, Edge output_edge, double vdd);

// Measure a run as the decks do. Throws Error naming what is missing or unsettled.
StageFigures measure_stage(const StageWaveforms& waveforms, const StageConditions& conditions, Edge input_edge,
                           double settle);

}  // namespace zulu
