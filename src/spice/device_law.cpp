// Device law sweeps in ngspice
#include "spice/device_law.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <optional>
#include <regex>
#include <sstream>
#include <tuple>

#include "core/files.h"
#include "core/types.h"
#include "spice/ngspice.h"
#include "spice/template.h"

namespace zulu {

namespace {

// Sizes go to ngspice in the kit's units, under its .option scale=1.0u, as
// the netlist reader takes them.
constexpr double kit_unit = 1e-6;

long long picometres(double metres) { return std::llround(metres * 1e12); }

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

// +1 for n, -1 for p: own-frame voltages are sign * (node - rail)
int channel_sign(Channel channel) { return channel == Channel::n ? 1 : -1; }

double rail_of(Channel channel, double vdd) { return channel == Channel::n ? 0.0 : vdd; }

// Columns that the deck writes for a kind
std::vector<std::string> data_columns(const LawKind& kind) {
  return {"v-sweep", "v(gate)", "v(drain)", "@m.xdev.m" + lower(kind.model) + "[id]"};
}

}  // namespace

bool operator<(const LawKind& a, const LawKind& b) {
  return std::make_tuple(a.model, a.channel, picometres(a.width), picometres(a.length)) <
         std::make_tuple(b.model, b.channel, picometres(b.width), picometres(b.length));
}

bool operator==(const LawKind& a, const LawKind& b) { return !(a < b) && !(b < a); }

std::string law_kind_name(const LawKind& kind) {
  return kind.model + "_w" + spice_number(kind.width / kit_unit) + "_l" + spice_number(kind.length / kit_unit);
}

LawKind finger_of(const Device& device) {
  if (device.fingers < 1) throw Error("device " + device.name + " has no fingers");
  return LawKind{device.model, device.channel, device.width / device.fingers, device.length};
}

LawKind role_kind(const CellNetlist& cell, const DeviceGroup& group, const std::string& label) {
  if (group.devices.empty()) throw Error(cell.name + " " + label + ": the role has no devices");
  std::optional<LawKind> kind;
  for (const auto& name : group.devices) {
    auto device = std::find_if(cell.devices.begin(), cell.devices.end(), [&](const Device& d) { return d.name == name; });
    if (device == cell.devices.end()) throw Error(cell.name + " " + label + ": no device " + name);
    LawKind here = finger_of(*device);
    if (kind && !(*kind == here))
      throw Error(cell.name + " " + label + ": fingers of " + law_kind_name(*kind) + " and " + law_kind_name(here) +
                  " share the role");
    kind = here;
  }
  return *kind;
}

std::string law_sweep_deck(const LawSweepSetup& setup, const LawKind& kind, const std::string& data_path) {
  if (setup.steps < 4) throw Error("a device law sweep needs at least 4 steps, got " + std::to_string(setup.steps));
  double sign = channel_sign(kind.channel);
  std::map<std::string, std::string> values = {
      {"kind", law_kind_name(kind)},
      {"models", setup.models},
      {"rail", spice_number(rail_of(kind.channel, setup.vdd))},
      {"model", kind.model},
      {"width", spice_number(kind.width / kit_unit)},
      {"length", spice_number(kind.length / kit_unit)},
      {"stop", spice_number(sign * setup.vdd)},
      {"step", spice_number(sign * setup.vdd / setup.steps)},
      {"data", data_path},
  };
  std::string path = setup.deck_folder + "/device_law.sp";
  return fill_template(read_text(path), values, path);
}

void check_law_log(const std::string& log, const LawSweepSetup& setup, const LawKind& kind, const std::string& where) {
  static const std::regex size(R"(^@m\.xdev\.\S+\[(w|l)\] = (\S+))");
  auto sizes = read_session_log(log, setup.temperature, size, where);

  // the size must come back as the netlist reader reads it
  for (const char* key : {"w", "l"}) {
    double wanted = key[0] == 'w' ? kind.width : kind.length;
    auto found = sizes.find(key);
    if (found == sizes.end())
      throw Error(where + ": ngspice printed no " + key + " of the finger");
    if (std::fabs(found->second - wanted) > 1e-6 * wanted)
      throw Error(where + ": ngspice gave the finger " + key + " = " + spice_number(found->second) + " m, the netlist " +
                  spice_number(wanted) + " m (is the kit's .option scale=1.0u missing?)");
  }
}

DeviceSweep read_law_sweep(const std::string& path, const LawKind& kind, double vdd) {
  std::ifstream file(path);
  if (!file) throw Error("device law sweep " + path + " cannot be read");

  // header of the columns, then four numbers a row
  std::string line;
  std::vector<std::string> names;
  if (std::getline(file, line)) {
    std::istringstream words(line);
    for (std::string word; words >> word;) names.push_back(lower(word));
  }
  const auto columns = data_columns(kind);
  if (names != columns)
    throw Error("device law sweep " + path + ": the first line must name v-sweep v(gate) v(drain) " + columns.back());

  DeviceSweep sweep;
  sweep.label = law_kind_name(kind) + " (" + path + ")";
  sweep.vdd = vdd;
  const double sign = channel_sign(kind.channel);
  const double rail = rail_of(kind.channel, vdd);
  int number = 1;
  while (std::getline(file, line)) {
    ++number;
    if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
    std::istringstream words(line);
    std::vector<double> row;
    for (std::string word; words >> word;) {
      char* end = nullptr;
      double value = std::strtod(word.c_str(), &end);
      if (end == word.c_str() || *end != '\0')
        throw Error("device law sweep " + path + " line " + std::to_string(number) + ": '" + word + "' is not a number");
      row.push_back(value);
    }
    if (row.size() != columns.size())
      throw Error("device law sweep " + path + " line " + std::to_string(number) + " holds " +
                  std::to_string(row.size()) + " values, not " + std::to_string(columns.size()));

    // BSIM4 reports the channel current of either type in its own frame
    sweep.vgs.push_back(sign * (row[1] - rail));
    sweep.vds.push_back(sign * (row[2] - rail));
    sweep.current.push_back(row[3]);
  }
  check_sweep(sweep);
  return sweep;
}

std::vector<DeviceSweep> sweep_device_laws(const LawSweepSetup& setup, const std::vector<LawKind>& kinds) {
  if (kinds.empty()) throw Error("no device kinds to sweep");
  check_writable(setup.run_root);

  // one session a kind, each writing beside the run folders
  std::vector<SpiceJob> jobs;
  std::vector<std::string> data;
  for (const auto& kind : kinds) {
    std::string name = "law_" + law_kind_name(kind);
    data.push_back(std::filesystem::absolute(setup.run_root + "/" + name + ".data").string());
    std::error_code ignored;
    std::filesystem::remove(data.back(), ignored);
    jobs.push_back({name, law_sweep_deck(setup, kind, data.back())});
  }
  auto outputs = run_ngspice(jobs, setup.run_root, setup.spiceinit, setup.workers);

  std::vector<DeviceSweep> sweeps;
  for (size_t k = 0; k < kinds.size(); ++k) {
    std::string where = "device law sweep of " + law_kind_name(kinds[k]);
    check_circuit(outputs[k], where);
    if (outputs[k].exit_code != 0) throw Error(where + ": ngspice exit " + std::to_string(outputs[k].exit_code));
    check_law_log(outputs[k].log, setup, kinds[k], where);
    sweeps.push_back(read_law_sweep(data[k], kinds[k], setup.vdd));
  }
  return sweeps;
}

}  // namespace zulu
