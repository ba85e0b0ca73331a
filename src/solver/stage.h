// Cell stages in the solver
#pragma once

#include <functional>
#include <memory>
#include <string>

#include "cell/netlist.h"
#include "solver/circuit.h"
#include "solver/element.h"
#include "solver/transient.h"
#include "solver/waveform.h"
#include "spice/measure.h"
#include "spice/reference.h"

namespace zulu::solver {

// The element of one merged device of the cell
using DeviceMaker = std::function<std::shared_ptr<const Element>(const Device&)>;

// Name of the far node of a pi load
constexpr const char* far_node = "far";

// One arc of a cell as the arc decks drive it: rails, the pin's ramp from
// settle over transition * ramp_factor, side inputs held, and the load
Circuit stage_circuit(const Subcircuit& subcircuit, const CellNetlist& cell, const ArcDrive& drive,
                      const SimulationSetup& setup, double transition, const StageLoad& load,
                      const DeviceMaker& make_device);

// Transient settings of a stage: the stop time of the decks, steps of at most
// a fiftieth of the input transition over the ramp and of stop / 200 elsewhere
TransientSettings stage_settings(const SimulationSetup& setup, const ArcDrive& drive, double transition,
                                 const StageLoad& load, int attempt);

struct StageRun {
  StageWaveforms waveforms;
  TransientCounts counts;
  double stop = 0;
  int attempts = 0;
};

// Solve one point, doubling the stop time as the decks do while the output
// or far end has not settled. Throws Error when the solver fails or the
// output never settles.
StageRun run_stage(const Subcircuit& subcircuit, const CellNetlist& cell, const ArcDrive& drive,
                   const SimulationSetup& setup, double transition, const StageLoad& load,
                   const DeviceMaker& make_device);

}  // namespace zulu::solver
