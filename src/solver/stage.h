// Cell stages in the solver
#pragma once

#include <functional>
#include <memory>
#include <string>
#include <vector>

#include "cell/netlist.h"
#include "core/waveform.h"
#include "solver/circuit.h"
#include "solver/element.h"
#include "solver/transient.h"
#include "spice/measure.h"
#include "spice/reference.h"

namespace zulu::solver {

// The element of one merged device of the cell
using DeviceMaker = std::function<std::shared_ptr<const Element>(const Device&)>;

// Name of the root of an RC tree, which the stage places on the cell's output pin
constexpr const char* tree_root = "root";

// RC tree load. The resistors form a tree over named nodes from the root.
// A capacitor joins two tree nodes, or a tree node and a rail ("0", VGND,
// VPWR). A sink is a receiver pin on a tree node, whose pin capacitance goes
// to ground.
struct RcTree {
  struct Branch {
    std::string a, b;
    double value = 0;  // ohms or F
  };
  struct Sink {
    std::string node;
    double capacitance = 0;  // F
  };
  std::vector<Branch> resistors;
  std::vector<Branch> capacitors;
  std::vector<Sink> sinks;

  // Every capacitance of the tree and its sinks, F
  double total() const;
};

// Throws Error naming the fault when the resistors do not form one tree from
// the root, a value is out of range or a sink is not on the tree
void check_tree(const RcTree& tree);

// Check the tree and add it to a circuit with its root on the given node.
// Nodes of the tree other than the root and the rails must be new to the circuit.
void add_tree(Circuit& circuit, const RcTree& tree, const std::string& root);

// One arc of a cell as the arc decks drive it: rails, the pin's ramp from
// settle over transition * ramp_factor, side inputs held, and the load
Circuit stage_circuit(const Subcircuit& subcircuit, const CellNetlist& cell, const ArcDrive& drive,
                      const SimulationSetup& setup, double transition, const StageLoad& load,
                      const DeviceMaker& make_device);
Circuit stage_circuit(const Subcircuit& subcircuit, const CellNetlist& cell, const ArcDrive& drive,
                      const SimulationSetup& setup, double transition, const RcTree& tree,
                      const DeviceMaker& make_device);

// Transient settings of a stage: the stop time of the decks, steps of at most
// a fiftieth of the input transition over the ramp and of stop / 200 elsewhere
TransientSettings stage_settings(const SimulationSetup& setup, const ArcDrive& drive, double transition,
                                 const StageLoad& load, int attempt);
TransientSettings stage_settings(const SimulationSetup& setup, const ArcDrive& drive, double transition,
                                 const RcTree& tree, int attempt);

struct StageRun {
  StageWaveforms waveforms;
  TransientCounts counts;
  double stop = 0;
  int attempts = 0;
};

// Solve one point, doubling the stop time as the decks do while the output,
// the far end or a sink has not settled. Throws Error when the solver fails
// or the output never settles. A tree's sinks are recorded in its order.
StageRun run_stage(const Subcircuit& subcircuit, const CellNetlist& cell, const ArcDrive& drive,
                   const SimulationSetup& setup, double transition, const StageLoad& load,
                   const DeviceMaker& make_device);
StageRun run_stage(const Subcircuit& subcircuit, const CellNetlist& cell, const ArcDrive& drive,
                   const SimulationSetup& setup, double transition, const RcTree& tree,
                   const DeviceMaker& make_device);

}  // namespace zulu::solver
