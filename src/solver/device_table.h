// Table-driven MOSFETs
#pragma once

#include <array>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "cell/netlist.h"
#include "solver/element.h"
#include "solver/tricubic.h"

namespace zulu::solver {

struct TableSetup {
  std::string models;       // lines that load the models and set .temp, as SimulationSetup::models
  std::string spiceinit;    // copied into the run folder as .spiceinit
  std::string deck_folder;  // decks/ of the project
  std::string folder;       // where tables live, under build/
  double vdd = 1.8;
  double temperature = 25;
  double step = 0.05;  // grid step of the terminal voltages, volts
};

// Terminal voltages span the rails and this much beyond. Overshoot drives a
// cell's output past its rail, by 0.71 V for inv_2 at TR 2.5 ps and 0.5 fF.
constexpr double table_margin = 0.8;  // V

// Step of the junction and overlap curves
constexpr double curve_step = 0.005;  // V

// What one table serves: a model and the size of one finger
struct DeviceKind {
  std::string model;
  Channel channel = Channel::n;
  double width = 0, length = 0;  // one finger, metres
};

bool operator<(const DeviceKind& a, const DeviceKind& b);
bool operator==(const DeviceKind& a, const DeviceKind& b);
DeviceKind kind_of(const Device& device);
std::string kind_name(const DeviceKind& kind);

// Function of one voltage, cubic Hermite between samples of its value and slope
struct Curve {
  Axis axis;
  std::vector<double> value, slope;

  double at(double x, double& derivative) const;
};

// Junction of one diffusion: that of the table's own finger, which has no
// area and no perimeter (per finger), and beyond it the gate edge with a
// perimeter of one finger width (per finger), the bottom (per m^2) and the
// sidewall beyond the gate edge (per m). Charges sit on the diffusion and
// currents flow into it, by the voltage of the inner diffusion over the bulk.
// They are kept out of the grid, because the junction's current is
// exponential in forward bias and its capacitance steps at zero bias, both
// finer than the grid.
struct Junction {
  Curve bare_charge, bare_current;
  Curve edge_charge, edge_current;
  Curve area_charge, area_current;
  Curve side_charge, side_current;
};

// Fields of the grid, for one finger without its junctions. Currents flow
// into the terminal, the bulk takes the rest. The inner diffusion voltages
// over the bulk, behind the series resistances, place the junction curves.
enum Field : size_t {
  drain_current,
  gate_current,
  source_current,
  gate_charge,
  drain_charge,
  source_charge,
  drain_inner,
  source_inner,
  field_count
};

const char* field_name(size_t field);

// Grid axes in order: source, gate, drain voltage, with the bulk at its rail
struct DeviceTable {
  DeviceKind kind;
  double rail = 0;  // bulk voltage of the sweep
  Tricubic grid;
  Junction drain, source;
};

// What a table was built from; a table whose key differs is stale
struct TableKey {
  DeviceKind kind;
  double vdd = 0;
  double temperature = 0;
  double step = 0;
  std::string checksum;  // models, every file they reach, the deck and the corner
  double margin = table_margin;
};

// The tables of one corner
class DeviceTables {
 public:
  double vdd = 0;
  double temperature = 0;
  std::map<DeviceKind, std::shared_ptr<const DeviceTable>> tables;

  // Throws Error when the device's kind has no table
  std::shared_ptr<const DeviceTable> find(const Device& device) const;
};

// Build (in one ngspice session) every table the devices need that is missing or stale, then load all
DeviceTables load_device_tables(const TableSetup& setup, const std::vector<Device>& devices);

// The solver element of one merged device: terminals drain (diffusion_a),
// gate, source (diffusion_b), bulk. The bulk may sit off its rail, because
// the table is queried by voltages over the bulk.
std::shared_ptr<const Element> make_device(const DeviceTables& tables, const Device& device);

// Kit files that the models reach through .include and .lib, and the device
// inside each model's subcircuit
struct ModelScan {
  std::vector<std::string> files;                 // in the order first reached
  std::map<std::string, std::string> file_text;   // by path
  std::map<std::string, std::string> instance;    // inner device name by model, lower case
};

ModelScan scan_models(const std::string& models);

std::string table_checksum(const TableSetup& setup, const ModelScan& scan);
std::string table_path(const TableSetup& setup, const TableKey& key);

// Write through a temporary and a rename
void write_table(const std::string& path, const DeviceTable& table, const TableKey& key);

// Throws Error naming the fault when the file is missing, truncated, garbled or stale
DeviceTable read_table(const std::string& path, const TableKey& expected);

// Grid of the terminal voltages at a corner
Axis table_axis(double vdd, double step);

// Sweep the kinds in one ngspice session over the grid axis, which serves all three terminals
std::vector<DeviceTable> sweep_tables(const TableSetup& setup, const std::vector<DeviceKind>& kinds,
                                      const Axis& axis);

// Grid fields of one finger of each kind straight from ngspice operating
// points, for checks: [kind][point]. Points are (source, gate, drain)
// voltages with the bulk at its rail.
std::vector<std::vector<std::array<double, field_count>>> sweep_points(
    const TableSetup& setup, const std::vector<DeviceKind>& kinds, const std::vector<std::array<double, 3>>& points);

}  // namespace zulu::solver
