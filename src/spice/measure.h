// Arc measurements in ngspice
#pragma once

#include <map>
#include <string>
#include <vector>

#include "core/types.h"

namespace zulu {

// Where the runs take their models and how they are run
struct SimulationSetup {
  std::string models;       // lines that load the device models and set .temp
  std::string netlist;      // file holding the cell subcircuit
  std::string spiceinit;    // copied into every run folder as .spiceinit
  std::string deck_folder;  // decks/ of the project
  std::string run_root;     // build/runs/...
  double vdd = 1.8;
  double input_threshold_rise = 0.5;  // fractions of VDD
  double input_threshold_fall = 0.5;
  double settle = 100e-12;  // time before the input edge starts
  double ramp_factor = 1 / 0.6;  // full input swing over the transition
  int workers = 1;
  int retries = 3;          // stop-time doublings of a run that did not settle
};

// One arc of one cell as the deck sees it
struct ArcDrive {
  std::string cell;
  std::vector<std::string> ports;  // subcircuit order
  std::vector<std::string> inputs;
  std::string output;
  std::string pin;
  Edge input_edge = Edge::rise;
  Edge output_edge = Edge::fall;
  std::map<std::string, bool> side_states;
  std::vector<std::string> inner_nodes;  // probed for settling and the stack bump
  double resistance = 5e3;   // estimate of the pulling path, ohms
  double self_load = 5e-15;  // estimate of the cell's own output load, farads
  std::string name() const;  // e.g. A-Y-fall
};

struct ArcRequest {
  ArcDrive drive;
  std::vector<double> thresholds;  // fractions of VDD
  std::vector<Point> points;
  std::string set;
};

// Simulate every point of every request; one measurement a point, in order
std::vector<std::vector<Measurement>> measure_arcs(const SimulationSetup& setup,
                                                   const std::vector<ArcRequest>& requests,
                                                   const std::string& batch_name);

// Node of a port in the decks, with the rails and wells joined
std::string rail_node(const std::string& port);
// Level of an input before and after the edge: the pin switches, side inputs hold
bool input_starts_high(const ArcDrive& drive, const std::string& input);
bool input_ends_high(const ArcDrive& drive, const std::string& input);

// Deck pieces that the arc decks share with the solver reference: a .param
// pair and a ramp source for every input, each point's input levels, and the
// time steps of a transient
struct InputLines {
  std::string parameters;
  std::string sources;
};
InputLines input_lines(const SimulationSetup& setup, const ArcDrive& drive);
std::string input_levels(const SimulationSetup& setup, const ArcDrive& drive);
double print_step(double stop);
double max_step(const SimulationSetup& setup, double transition, double stop);

// Pieces kept apart for the unit tests
double stop_time(const SimulationSetup& setup, const ArcDrive& drive, const Point& point, int attempt);
std::map<int, std::map<std::string, std::string>> parse_values(const std::string& log);
Measurement read_measurement(const SimulationSetup& setup, const ArcRequest& request, const Point& point,
                             const std::map<std::string, std::string>& values);

// Progress of a batch after each deck, e.g. "  inv_2_plan: 16 of 19 runs, 1 failed". A run that is
// retried counts once a try in both totals, and as failed only on its last try.
std::string progress_line(const std::string& batch_name, size_t done, size_t planned, size_t failed);

}  // namespace zulu

namespace zulu {

// Charge into an input over each swing divided by the swing, farads
struct PinCapacitance {
  double rise = 0;
  double fall = 0;
};
PinCapacitance measure_pin_capacitance(const SimulationSetup& setup, const ArcDrive& drive, double transition,
                                       double load, const std::string& name);

}  // namespace zulu
