// Device law sweeps in ngspice
#pragma once

#include <string>
#include <vector>

#include "cell/arcs.h"
#include "cell/netlist.h"
#include "model/device_fit.h"

namespace zulu {

// One finger of a device model, the unit that a law is fitted to
struct LawKind {
  std::string model;
  Channel channel = Channel::n;
  double width = 0, length = 0;  // metres
};

bool operator<(const LawKind& a, const LawKind& b);
bool operator==(const LawKind& a, const LawKind& b);
// e.g. sky130_fd_pr__nfet_01v8_w0.65_l0.15, in micrometres
std::string law_kind_name(const LawKind& kind);
LawKind finger_of(const Device& device);

// The one kind of every finger of a role; a role whose fingers differ in
// model or size is an error, because their laws do not add by finger count
LawKind role_kind(const CellNetlist& cell, const DeviceGroup& group, const std::string& label);

struct LawSweepSetup {
  std::string models;       // lines that load the models and set .temp
  std::string spiceinit;    // copied into every run folder as .spiceinit
  std::string deck_folder;  // decks/ of the project
  std::string run_root;     // where the sessions run and write their data
  double vdd = 1.8;
  double temperature = 25;  // C, checked against ngspice's log
  int steps = 72;           // intervals of Vgs and of Vds from 0 to vdd
  int workers = 1;
};

// The deck of one kind, writing its data to `data_path`
std::string law_sweep_deck(const LawSweepSetup& setup, const LawKind& kind, const std::string& data_path);

// Check the log of one session: no error line, the corner's temperature and
// the finger's size as the netlist reader reads it
void check_law_log(const std::string& log, const LawSweepSetup& setup, const LawKind& kind, const std::string& where);

// Read the data that one session wrote. A missing, short or garbled file is
// an error naming it.
DeviceSweep read_law_sweep(const std::string& path, const LawKind& kind, double vdd);

// Sweep every kind, one ngspice session each
std::vector<DeviceSweep> sweep_device_laws(const LawSweepSetup& setup, const std::vector<LawKind>& kinds);

}  // namespace zulu
