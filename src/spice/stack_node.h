// Stack node capacitance
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "cell/netlist.h"
#include "spice/measure.h"
#include "spice/ngspice.h"

namespace zulu {

// Small-signal capacitances of a stack node from the charge that ngspice
// moves through the source holding it, with every gate and Y held at the
// levels of each state
struct StackNodeCharge {
  double start_level = 0;  // V, stack node at the start state
  double end_level = 0;    // V, at the end state
  double start_self = 0;   // F, charge into the node over its own step, start state
  double end_self = 0;     // F, the same at the end state
  double mid_gate = 0;     // F, charge out of the node over a step of the switching pin, mid-edge
};

// Capacitance of a node inside a series stack. The first three are sums over
// the operating point of every finger at the node at the arc's start state.
// The last two come from the charge runs and include the channel charge.
struct StackNodeCapacitance {
  double junction = 0;         // F, diffusion junctions of every finger at the node
  double fixed_overlap = 0;    // F, overlap to gates that hold still
  double coupling = 0;         // F, overlap to the switching gate
  double self_charge_cap = 0;  // F, mean of charge.start_self and charge.end_self
  double gate_charge_cap = 0;  // F, charge.mid_gate
  StackNodeCharge charge;
  double fixed() const { return junction + fixed_overlap; }
};

StackNodeCapacitance measure_stack_node(const SimulationSetup& setup, const Subcircuit& subcircuit,
                                        const ArcDrive& drive, const std::string& node,
                                        const std::string& run_name);

// Timing of the step in decks/stack_charge.sp. Each holding source's current
// is read at the window's edges, and the conduction charge is taken off as
// that current moving linearly over the ramp.
struct ChargeStep {
  double size = 10e-3;          // V
  double before = 9e-12;        // s, window opens
  double ramp_start = 10e-12;   // s
  double ramp_end = 12e-12;     // s
  double after = 14e-12;        // s, window closes
  double stop = 16e-12;         // s
  double time_step = 0.02e-12;  // s, also the greatest step
};

// One copy of the cell with sources of its own on every input and on the
// output, each given a level or a source value
std::string cell_copy(const ArcDrive& drive, const std::string& tag,
                      const std::vector<std::pair<std::string, std::string>>& inputs, const std::string& output);

// A number that a deck printed, named in errors with the run
double printed_number(const std::map<std::string, std::string>& values, const std::string& name,
                      const std::string& run_name);

// Charge through a holding source over a step (the printed STATE_charge),
// less its current read at the window's edges (STATE_before, STATE_after)
// and taken to move linearly over the ramp
double step_charge(const std::map<std::string, std::string>& values, const std::string& state,
                   const std::string& run_name, const ChargeStep& step);

// Fill decks/stack_charge.sp for the arc's start, end and mid-edge states,
// with a copy at the start state whose operating point the echoes print
std::string stack_charge_deck(const SimulationSetup& setup, const ArcDrive& drive, const std::string& node,
                              const std::string& echoes = "", const ChargeStep& step = {});

// Read the values printed by decks/stack_charge.sp
StackNodeCharge read_stack_node_charge(const std::map<std::string, std::string>& values, const std::string& run_name,
                                       const ChargeStep& step = {}, bool gate_coupled = true);

// Largest gate coupling of a node that the switching gate does not reach,
// the resolution of the printed charge over the step
constexpr double uncoupled_limit = 1e-18;  // F

// Every node of a stack measured as above, each figure summed over the
// nodes. Parallel stacks such as the pull-down of a21oi_2 hold a node each,
// and the model lumps them into one stack.
StackNodeCapacitance measure_stack_nodes(const SimulationSetup& setup, const Subcircuit& subcircuit,
                                         const ArcDrive& drive, const std::vector<std::string>& nodes,
                                         const std::string& run_name);


// Sum of the figures of every node, with the levels averaged. Nodes whose free
// levels spread over more than half the charge step are refused.
StackNodeCapacitance sum_stack_nodes(const std::vector<std::string>& nodes,
                                     const std::vector<StackNodeCapacitance>& values, const std::string& run_name,
                                     const ChargeStep& step = {});

// A finger with a diffusion at the node
struct StackFinger {
  std::string name;        // as the netlist writes it, e.g. X3
  std::string path;        // ngspice instance, e.g. m.xdut.x3.msky130_fd_pr__nfet_01v8
  bool drain = false;      // the node is the first diffusion of the netlist line
  bool source = false;     // the node is the second one
  bool switching = false;  // the gate is the switching pin
};

// Drain and source of every device of the cell in the order the netlist
// writes them, by device name. Subcircuit sorts each pair, so this order is
// read from the text that ngspice reads.
std::map<std::string, std::pair<std::string, std::string>> written_diffusions(const std::string& text,
                                                                              const std::string& cell,
                                                                              const std::string& source);

// The drain and source of a finger as the netlist text writes them, after
// checking that they are the subcircuit's and that ngspice can be asked
// about the finger by its name
std::pair<std::string, std::string> written_pair(const std::map<std::string, std::pair<std::string, std::string>>& written,
                                                 const Device& device, const std::string& at);

std::vector<StackFinger> stack_fingers(const Subcircuit& subcircuit,
                                       const std::map<std::string, std::pair<std::string, std::string>>& written,
                                       const ArcDrive& drive, const std::string& node);

// Name of one printed operating point value, e.g. x3_capbd
std::string finger_value_name(const StackFinger& finger, const std::string& parameter);

// Sum the operating point values printed by decks/stack_charge.sp
StackNodeCapacitance read_stack_node(const std::vector<StackFinger>& fingers,
                                     const std::map<std::string, std::string>& values, const std::string& run_name);

// measure_stack_nodes in two halves, so that the runs of many arcs can share a pool:
// the deck of every node (its charge run, then its operating point), and
// the figures read from their outputs in the same order
struct StackNodeRuns {
  std::string name;
  std::string cell;
  // A node that the switching gate does not reach (a node hanging on Y)
  // has no coupling, and its step of the gate must move no charge.
  bool gate_coupled = true;
  std::vector<std::string> nodes;
  std::vector<std::vector<StackFinger>> fingers;
  std::vector<SpiceJob> jobs;
};
StackNodeRuns plan_stack_nodes(const SimulationSetup& setup, const Subcircuit& subcircuit, const ArcDrive& drive,
                               const std::vector<std::string>& nodes, const std::string& run_name);
StackNodeCapacitance read_stack_nodes(const StackNodeRuns& runs, const std::vector<SpiceOutput>& outputs);

}  // namespace zulu
