// Stage charges at the output
#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "cell/arcs.h"
#include "cell/netlist.h"
#include "spice/measure.h"
#include "spice/ngspice.h"
#include "spice/stack_node.h"

namespace zulu {

// Output capacitance, Miller coupling and the lone device's channel charge
// of one arc, from the charge that ngspice moves with every inner node held
// at its free level. The channel figures come from a DC sweep of the pin and
// are the drain share of BSIM4's intrinsic charge, without the overlap.
struct StageCharges {
  double output_cap_start = 0;     // F, CO from a step at Y from its rail into the rails, start state
  double output_cap_end = 0;       // F, the same in the end state
  double miller_cap = 0;           // F, CM from a step of the pin at the middle state
  bool miller_coupled = true;      // the pin gates a finger at Y, else CM is zero within the printed digits
  double channel_charge_rail = 0;  // C, drain charge swing less overlap, Y at its start rail
  double channel_charge_mid = 0;   // C, the same with Y halfway
  double overlap_charge_rail = 0;  // C, overlap charge swing at the same drains
  double overlap_charge_mid = 0;   // C
  double overdrive_rail = 0;       // V, vgsteff of the lone fingers when on, Y at its start rail
  double overdrive_mid = 0;        // V, the same with Y halfway
  double drain_level_rail = 0;     // V, the lone fingers' diffusions nearer Y during the sweep
  double drain_level_mid = 0;      // V
  std::vector<std::string> inner_nodes;
  std::vector<double> start_levels, end_levels, mid_levels, channel_levels;  // V, free levels of the inner nodes
  std::vector<std::string> lone_fingers;

  // drain share of the channel in F per V of overdrive, as channel_cap
  double channel_cap_rail() const { return channel_charge_rail / overdrive_rail; }
  double channel_cap_mid() const { return channel_charge_mid / overdrive_mid; }
};

// Timing of the steps in decks/stage_charge.sp: the window of the stack
// node's step with a coarser time step. Every node is held, and Y's current
// settles within about 1 ps of the ramp's end (the fingers' drain and source
// resistances). On nand2_8 A-Y-fall, 0.1 ps and a sweep step of 50 mV gave
// the same six printed digits as 0.02 ps and 10 mV, and cut the run from
// 10.7 s to 3.5 s.
inline ChargeStep stage_step() {
  ChargeStep step;
  step.time_step = 0.1e-12;
  return step;
}

// A finger of the lone device: gated by the pin, in the network without the
// stack, with one diffusion at Y or else at its rail
struct LoneFinger {
  std::string name;             // as the netlist writes it, e.g. X1
  std::string model;            // e.g. sky130_fd_pr__pfet_01v8_hvt
  std::string node;             // the diffusion at Y, or else the one away from the rail
  std::string other;            // the other diffusion
  bool written_drain = false;   // node is the first diffusion of the netlist line
  Channel channel = Channel::n;
  double width = 0;             // m
};

// Channel of the lone device: the network opposite the stack, or for an
// inverter stage the one that opposes the edge
Channel lone_channel(const ArcStage& stage, const std::optional<ArcStage>& stack);

// Whether the pin gates a finger with a diffusion at Y
bool pin_touches_output(const Subcircuit& subcircuit, const ArcDrive& drive);

// Every net of the subcircuit that is not a port, sorted
std::vector<std::string> inner_nets(const Subcircuit& subcircuit);

std::vector<LoneFinger> lone_fingers(const Subcircuit& subcircuit,
                                     const std::map<std::string, std::pair<std::string, std::string>>& written,
                                     const ArcDrive& drive, Channel channel);

// Name of a printed value of a lone finger, e.g. x1_overlap_rail
std::string lone_value_name(const LoneFinger& finger, const std::string& what, bool rail);

// Fill decks/stage_charge.sp
std::string stage_charge_deck(const SimulationSetup& setup, const ArcDrive& drive,
                              const std::vector<std::string>& inner_nodes, const std::vector<LoneFinger>& fingers,
                              const ChargeStep& step = stage_step());

// One run an arc, planned so that the runs of many arcs share a pool, and
// its figures read from the output
struct StageChargeRuns {
  std::string name;
  std::string cell;
  std::vector<std::string> inner_nodes;
  std::vector<LoneFinger> fingers;
  bool miller_coupled = true;
  bool output_starts_high = true;
  ChargeStep step;
  std::vector<SpiceJob> jobs;
};
StageChargeRuns plan_stage_charges(const SimulationSetup& setup, const Subcircuit& subcircuit,
                                   const ArcDrive& drive, Channel lone, const std::string& run_name,
                                   const ChargeStep& step = stage_step());
StageCharges read_stage_charges(const StageChargeRuns& runs, const std::vector<SpiceOutput>& outputs);

// Read the values printed by decks/stage_charge.sp for the plan of the runs
StageCharges read_stage_charge_values(const std::map<std::string, std::string>& values, const StageChargeRuns& runs,
                                      const std::string& run_name);

StageCharges measure_stage_charges(const SimulationSetup& setup, const Subcircuit& subcircuit,
                                   const ArcDrive& drive, Channel lone, const std::string& run_name,
                                   const ChargeStep& step = stage_step());

}  // namespace zulu
