// Direct ngspice runs that the solver is checked against
#pragma once

#include <optional>
#include <string>
#include <vector>

#include "core/waveform.h"
#include "spice/measure.h"

namespace zulu {

// Load of the output: a capacitor is near alone, a pi model adds a
// resistance to a far node and the capacitor there
struct StageLoad {
  double near = 0;        // F
  double resistance = 0;  // ohms
  double far = 0;         // F
  bool pi() const { return resistance > 0 || far > 0; }
  double total() const { return near + far; }
};

struct ReferencePoint {
  double transition = 0;  // s, library slew definition
  StageLoad load;
};

struct ReferenceRun {
  std::optional<StageWaveforms> waveforms;  // none when the run failed
  std::string reason;
  double stop = 0;  // s, of the last try
  int attempts = 0;
};

// Run every point of one arc in ngspice as the arc decks do, with the stop
// time doubled while the output or far end has not settled, and read back
// the waveforms of the pin, output, far end and inner nodes at ngspice's own
// time points. One run a point, in order.
std::vector<ReferenceRun> reference_waveforms(const SimulationSetup& setup, const ArcDrive& drive,
                                              const std::vector<ReferencePoint>& points,
                                              const std::string& batch_name);

// Waveforms of a wrdata file written with one time column and the vector
// names, whose probes are the pin, the output, the far end when there is one
// and the inner nodes, in that order
StageWaveforms read_waveforms(const std::string& path, const std::vector<std::string>& probes, bool far);

}  // namespace zulu
