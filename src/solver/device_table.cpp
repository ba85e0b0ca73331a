// Table-driven MOSFETs
#include "solver/device_table.h"

#include <fcntl.h>
#include <sys/file.h>
#include <unistd.h>


#include <algorithm>
#include <cctype>
#include <cerrno>
#include <chrono>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <iostream>
#include <regex>
#include <set>
#include <sstream>
#include <tuple>

#include "core/files.h"
#include "core/types.h"
#include "solver/raw_file.h"
#include "spice/ngspice.h"
#include "spice/template.h"

namespace zulu::solver {

namespace {

constexpr const char* format_line = "zulu device table 1";

// Sizes go to ngspice in the kit's units, under its .option scale=1.0u, as
// the netlist reader takes them.
constexpr double kit_unit = 1e-6;

// Tolerance on a sweep voltage read back from ngspice
constexpr double voltage_slack = 1e-9;

// Junction probes: area in kit units and perimeter beyond one finger width.
// The bare probe is the table's own finger. The other three lie where BSIM4's
// junction is linear in area and perimeter: its sidewall starts at the gate
// edge, and a junction with neither area nor sidewall falls back to a fixed
// saturation current, so every one of them has some sidewall.
struct Probe {
  double area;
  double perimeter_beyond;
  bool bare;
};
const std::array<Probe, 4> probes = {{{0, 0, true}, {0, 1, false}, {1, 1, false}, {1, 2, false}}};

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

std::string exact(double value) {
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%.17g", value);
  return buffer;
}

std::string brief(double value) {
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%.6g", value);
  return buffer;
}

// FNV-1a, 64 bits
class Checksum {
 public:
  void add(const std::string& text) {
    for (unsigned char c : text) {
      state_ ^= c;
      state_ *= 1099511628211ull;
    }
    // separate the pieces
    state_ ^= 0xff;
    state_ *= 1099511628211ull;
  }
  std::string hex() const {
    char buffer[20];
    std::snprintf(buffer, sizeof buffer, "%016llx", static_cast<unsigned long long>(state_));
    return buffer;
  }

 private:
  uint64_t state_ = 1469598103934665603ull;
};

// Widths and lengths compare in picometres
long long picometres(double metres) { return std::llround(metres * 1e12); }

int channel_sign(Channel channel) { return channel == Channel::n ? 1 : -1; }

// Model files

std::vector<std::string> tokens_of(const std::string& line) {
  std::vector<std::string> tokens;
  size_t at = 0;
  while (at < line.size()) {
    while (at < line.size() && std::isspace(static_cast<unsigned char>(line[at]))) ++at;
    if (at >= line.size()) break;
    char quote = line[at];
    if (quote == '"' || quote == '\'') {
      size_t close = line.find(quote, at + 1);
      if (close == std::string::npos) close = line.size();
      tokens.push_back(line.substr(at + 1, close - at - 1));
      at = close + 1;
      continue;
    }
    size_t end = at;
    while (end < line.size() && !std::isspace(static_cast<unsigned char>(line[end]))) ++end;
    tokens.push_back(line.substr(at, end - at));
    at = end;
  }
  return tokens;
}

class ModelScanner {
 public:
  ModelScan scan;
  std::map<std::string, std::set<std::string>> instances;

  void text(const std::string& body, const std::string& origin, const std::string& section) {
    std::string folder = origin.empty() ? "" : std::filesystem::path(origin).parent_path().string();
    std::istringstream lines(body);
    std::string line;

    // Read all lines of an included file, except the sections of a library
    // file, which are read only when a .lib line names them.
    bool selecting = !section.empty();
    bool inside = !selecting;
    bool skipping = false;
    bool found = false;
    std::string subcircuit;
    while (std::getline(lines, line)) {
      auto tokens = tokens_of(line);
      if (tokens.empty()) continue;
      std::string head = lower(tokens[0]);
      if (head[0] == '*' || head[0] == '+') continue;
      if (head == ".lib" && tokens.size() == 2) {
        if (selecting && lower(tokens[1]) == section) {
          inside = true;
          found = true;
        } else if (!selecting) {
          skipping = true;
        }
        continue;
      }
      if (head == ".endl") {
        if (selecting) inside = false;
        skipping = false;
        continue;
      }
      if (!inside || skipping) continue;

      if ((head == ".include" || head == ".inc") && tokens.size() >= 2) {
        file(resolve(tokens[1], folder, origin), "");
      } else if (head == ".lib" && tokens.size() >= 3) {
        file(resolve(tokens[1], folder, origin), lower(tokens[2]));
      } else if (head == ".subckt" && tokens.size() >= 2) {
        subcircuit = lower(tokens[1]);
      } else if (head == ".ends") {
        subcircuit.clear();
      } else if (!subcircuit.empty() && head[0] == 'm') {
        instances[subcircuit].insert(head);
      }
    }
    if (selecting && !found) throw Error(origin + " has no library section '" + section + "'");
  }

  void file(const std::string& path, const std::string& section) {
    if (!visited_.insert(path + "\n" + section).second) return;
    if (!scan.file_text.count(path)) {
      try {
        scan.file_text[path] = read_text(path);
      } catch (const Error&) {
        throw Error("the models reach " + path + ", which cannot be read");
      }
      scan.files.push_back(path);
    }
    text(scan.file_text[path], path, section);
  }

 private:
  std::set<std::string> visited_;

  static std::string resolve(const std::string& path, const std::string& folder, const std::string& origin) {
    if (std::filesystem::path(path).is_absolute()) return std::filesystem::path(path).lexically_normal().string();
    if (origin.empty())
      throw Error("the models name " + path + " by a relative path, which the run folder would not find");
    return (std::filesystem::path(folder) / path).lexically_normal().string();
  }
};

// Curves

// Samples of a function at rising abscissas
struct Samples {
  std::vector<double> x, value, slope;
};

// Charge samples from capacitance samples by the trapezoidal rule
Samples integrate(const std::vector<double>& x, const std::vector<double>& capacitance) {
  Samples samples{x, std::vector<double>(x.size(), 0.0), capacitance};
  for (size_t k = 1; k < x.size(); ++k)
    samples.value[k] = samples.value[k - 1] + 0.5 * (x[k] - x[k - 1]) * (capacitance[k] + capacitance[k - 1]);
  return samples;
}

double hermite(const Samples& samples, size_t k, double x, double* derivative) {
  double h = samples.x[k + 1] - samples.x[k];
  double t = (x - samples.x[k]) / h;
  double t2 = t * t, t3 = t2 * t;
  double f0 = samples.value[k], f1 = samples.value[k + 1];
  double s0 = samples.slope[k] * h, s1 = samples.slope[k + 1] * h;
  if (derivative)
    *derivative = ((6 * t2 - 6 * t) * f0 + (3 * t2 - 4 * t + 1) * s0 + (-6 * t2 + 6 * t) * f1 + (3 * t2 - 2 * t) * s1) / h;
  return (2 * t3 - 3 * t2 + 1) * f0 + (t3 - 2 * t2 + t) * s0 + (-2 * t3 + 3 * t2) * f1 + (t3 - t2) * s1;
}

// Resample onto a regular axis, which one rising run of the samples must
// cover. Far in forward bias the inner voltage of a junction can turn back
// as the sweep goes on, so the run that covers the axis is taken alone.
Curve resample(const Samples& swept, const Axis& axis, const std::string& what) {
  Samples samples;
  size_t begin = 0;
  bool rising = swept.x.size() >= 2;
  for (size_t end = 1; end <= swept.x.size() && rising; ++end) {
    if (end < swept.x.size() && swept.x[end] > swept.x[end - 1]) continue;
    if (end - begin >= 2 && swept.x[begin] <= axis.start && swept.x[end - 1] >= axis.end()) {
      samples.x.assign(swept.x.begin() + begin, swept.x.begin() + end);
      samples.value.assign(swept.value.begin() + begin, swept.value.begin() + end);
      samples.slope.assign(swept.slope.begin() + begin, swept.slope.begin() + end);
      break;
    }
    begin = end;
  }
  if (samples.x.empty()) {
    bool monotonic = true;
    for (size_t k = 1; k < swept.x.size(); ++k) monotonic = monotonic && swept.x[k] > swept.x[k - 1];
    if (!monotonic && swept.x.size() >= 2)
      throw Error(what + ": no rising run of the sweep voltages covers " + brief(axis.start) + " V to " +
                  brief(axis.end()) + " V");
    throw Error(what + ": sweep does not cover " + brief(axis.start) + " V to " + brief(axis.end()) + " V");
  }
  Curve curve{axis, std::vector<double>(axis.count), std::vector<double>(axis.count)};
  size_t k = 0;
  for (size_t n = 0; n < axis.count; ++n) {
    double x = axis.at(n);
    while (k + 2 < samples.x.size() && samples.x[k + 1] < x) ++k;
    curve.value[n] = hermite(samples, k, x, &curve.slope[n]);
  }
  return curve;
}

// Shift a charge curve to zero at x = 0
void zero_at_origin(Curve& curve) {
  double slope = 0;
  double origin = curve.at(0.0, slope);
  for (double& value : curve.value) value -= origin;
}

Curve difference(const Curve& a, const Curve& b, double scale) {
  Curve curve = a;
  for (size_t n = 0; n < curve.value.size(); ++n) {
    curve.value[n] = (a.value[n] - b.value[n]) * scale;
    curve.slope[n] = (a.slope[n] - b.slope[n]) * scale;
  }
  return curve;
}

// Sweep deck

std::string device_path(size_t index, const std::string& inner) {
  return "m.xdev_" + std::to_string(index) + "." + inner;
}

std::string parameter(size_t index, const std::string& inner, const std::string& name) {
  return "@" + device_path(index, inner) + "[" + name + "]";
}

struct Deck {
  std::string text;
  std::string grid_file, overlap_file, junction_file;
};

struct SweepPlan {
  std::vector<DeviceKind> kinds;
  std::vector<std::string> inner;  // device inside each kind's subcircuit
  Axis axis;                        // grid of the terminal voltages
  Axis overlap_axis;                // gate over drain or source
  std::vector<Axis> junction_axes;  // diffusion over bulk, one a kind
  std::vector<std::array<double, 3>> points;  // instead of the grid when given
};

constexpr double junction_reach = 0.6;  // V

double rail_of(const DeviceKind& kind, double vdd) { return kind.channel == Channel::n ? 0.0 : vdd; }

// Curve axis over a span, with one step of slack each side
Axis curve_axis(double low, double high) {
  Axis axis;
  axis.step = curve_step;
  axis.start = std::floor(low / curve_step) * curve_step - curve_step;
  axis.count = static_cast<size_t>(std::ceil((high - axis.start) / curve_step - 1e-9)) + 2;
  return axis;
}

Deck sweep_deck(const TableSetup& setup, const SweepPlan& plan, const std::string& batch) {
  Deck deck;
  deck.grid_file = batch + "_grid.raw";
  deck.overlap_file = batch + "_overlap.raw";
  deck.junction_file = batch + "_junction.raw";
  const Axis& axis = plan.axis;

  std::string devices, grid_vectors, overlap_vectors, junction_vectors, sizes;
  for (size_t k = 0; k < plan.kinds.size(); ++k) {
    const DeviceKind& kind = plan.kinds[k];
    std::string n = std::to_string(k);
    std::string rail = kind.channel == Channel::n ? "rail_n" : "rail_p";
    devices += "vd_" + n + " sweep_d d_" + n + " 0\n";
    devices += "vg_" + n + " sweep_g g_" + n + " 0\n";
    devices += "vs_" + n + " sweep_s s_" + n + " 0\n";
    devices += "vb_" + n + " " + rail + " b_" + n + " 0\n";
    devices += "xdev_" + n + " d_" + n + " g_" + n + " s_" + n + " b_" + n + " " + kind.model +
               " w=" + spice_number(kind.width / kit_unit) + " l=" + spice_number(kind.length / kit_unit) + "\n";

    const std::string& inner = plan.inner[k];
    for (const char* current : {"vd_", "vg_", "vs_", "vb_"}) grid_vectors += " i(" + std::string(current) + n + ")";
    for (const char* name : {"qg", "qd", "qs", "qb", "vgs", "vds", "vbs"})
      grid_vectors += " " + parameter(k, inner, name);
    for (const char* name : {"cgdo", "cgso", "cgbo", "vgs", "vds", "vbs"})
      overlap_vectors += " " + parameter(k, inner, name);
    for (const char* name : {"capbd", "capbs", "ibd", "ibs", "gbd", "gbs", "vds", "vbs"})
      junction_vectors += " " + parameter(k, inner, name);
    for (const char* name : {"w", "l"}) sizes += "print " + parameter(k, inner, name) + "\n";
  }
  grid_vectors += " v(sweep_g) v(sweep_s)";

  // sweep the grid, one source level a run, or the given points
  std::string grid_runs;
  if (plan.points.empty()) {
    for (size_t level = 0; level < axis.count; ++level) {
      grid_runs += "alter vsweep_s dc = " + exact(axis.at(level)) + "\n";
      grid_runs += "dc vsweep_d " + exact(axis.start) + " " + exact(axis.end()) + " " + exact(axis.step) +
                   " vsweep_g " + exact(axis.start) + " " + exact(axis.end()) + " " + exact(axis.step) + "\n";
      grid_runs += "write " + deck.grid_file + grid_vectors + "\ndestroy all\n";
    }
  } else {
    for (const auto& point : plan.points) {
      grid_runs += "alter vsweep_s dc = " + exact(point[0]) + "\n";
      grid_runs += "alter vsweep_g dc = " + exact(point[1]) + "\n";
      grid_runs += "dc vsweep_d " + exact(point[2]) + " " + exact(point[2]) + " 1\n";
      grid_runs += "write " + deck.grid_file + grid_vectors + "\ndestroy all\n";
    }
  }

  // The inner junction voltage trails the swept one by the junction
  // current's drop in the series resistance, which reaches about 0.3 V at the
  // grid's forward end, so the sweep reaches 0.6 V beyond the curves.
  std::string junction_runs;
  double low = axis.start - junction_reach, high = axis.end() + junction_reach;

  // Hold each channel off while a diffusion sweeps: the nfet gate at the
  // lowest voltage, the pfet gate at the highest, and the other diffusion at
  // the bulk rail. The pfet terminals get there by offsets in their own sources.
  for (size_t p = 0; p < probes.size(); ++p) {
    junction_runs += "* probe " + std::to_string(p) + "\n";
    for (size_t k = 0; k < plan.kinds.size(); ++k) {
      double width = plan.kinds[k].width / kit_unit;
      double area = probes[p].area;
      double perimeter = probes[p].bare ? 0.0 : width + probes[p].perimeter_beyond;
      std::string path = device_path(k, plan.inner[k]);
      for (const char* key : {"ad", "as"}) junction_runs += "alter " + path + " " + key + " = " + exact(area) + "\n";
      for (const char* key : {"pd", "ps"})
        junction_runs += "alter " + path + " " + key + " = " + exact(perimeter) + "\n";
    }
    for (int side = 0; side < 2; ++side) {
      std::string swept = side == 0 ? "vsweep_d" : "vsweep_s";
      std::string held = side == 0 ? "vsweep_s" : "vsweep_d";
      junction_runs += "alter vsweep_g dc = " + exact(low) + "\n";
      junction_runs += "alter " + held + " dc = 0\n";
      for (size_t k = 0; k < plan.kinds.size(); ++k) {
        if (plan.kinds[k].channel == Channel::n) continue;
        std::string n = std::to_string(k);
        std::string held_source = side == 0 ? "vs_" + n : "vd_" + n;
        std::string swept_source = side == 0 ? "vd_" + n : "vs_" + n;
        junction_runs += "alter vg_" + n + " dc = " + exact(low - high) + "\n";
        junction_runs += "alter " + held_source + " dc = " + exact(-setup.vdd) + "\n";
        junction_runs += "alter " + swept_source + " dc = 0\n";
      }
      junction_runs += "dc " + swept + " " + exact(low) + " " + exact(high) + " " + exact(curve_step) + "\n";
      junction_runs += "write " + deck.junction_file + junction_vectors + "\ndestroy all\n";
    }
  }

  std::map<std::string, std::string> values = {
      {"batch", batch},
      {"models", setup.models},
      {"vdd", spice_number(setup.vdd)},
      {"devices", devices},
      {"grid_vectors", grid_vectors},
      {"grid_runs", grid_runs},
      {"overlap_vectors", overlap_vectors},
      {"overlap_start", exact(plan.overlap_axis.start - 2 * curve_step)},
      {"overlap_stop", exact(plan.overlap_axis.end() + 2 * curve_step)},
      {"curve_step", exact(curve_step)},
      {"overlap_file", deck.overlap_file},
      {"junction_vectors", junction_vectors},
      {"junction_runs", junction_runs},
      {"sizes", sizes},
  };
  std::string template_path = setup.deck_folder + "/device_sweep.sp";
  deck.text = fill_template(read_text(template_path), values, template_path);
  return deck;
}

// Reading the session

void check_log(const std::string& log, const TableSetup& setup, const SweepPlan& plan, const std::string& where) {
  static const std::regex size(R"(^@m\.xdev_(\d+)\.\S+\[(w|l)\] = (\S+))");
  auto sizes = read_session_log(log, setup.temperature, size, where);

  // the sizes must come back as the netlist reader reads them
  for (size_t k = 0; k < plan.kinds.size(); ++k)
    for (const char* key : {"w", "l"}) {
      double wanted = key[0] == 'w' ? plan.kinds[k].width : plan.kinds[k].length;
      auto found = sizes.find(std::to_string(k) + key);
      if (found == sizes.end() || std::fabs(found->second - wanted) > 1e-6 * wanted)
        throw Error(where + ": ngspice gave " + kind_name(plan.kinds[k]) + " another " + key +
                    " than the netlist (is the kit's .option scale=1.0u missing?)");
    }
}

void check_levels(const std::vector<double>& got, const std::vector<double>& wanted, const std::string& what) {
  if (got.size() != wanted.size())
    throw Error(what + ": ngspice returned " + std::to_string(got.size()) + " points, " +
                std::to_string(wanted.size()) + " were swept");
  for (size_t k = 0; k < got.size(); ++k)
    if (std::fabs(got[k] - wanted[k]) > voltage_slack)
      throw Error(what + ": point " + std::to_string(k) + " sits at " + brief(got[k]) + " V instead of " +
                  brief(wanted[k]) + " V");
}

// What ngspice reports of one finger at one operating point, in BSIM4's
// frame, where a pfet's voltages and charges are negated
struct Report {
  double id, ig, is, ib;
  double qg, qd, qs, qb;
  double vgs, vds, vbs;
};

struct Overlap {
  Curve drain, source;  // gate charge by gate over diffusion
  double bulk = 0;      // gate-bulk overlap capacitance
};

// Charge and current of one diffusion's junction in one probe run
struct JunctionProbe {
  Curve charge, current;
};

// Junction curves of the bare finger, by side
struct BareJunctions {
  const JunctionProbe* drain;
  const JunctionProbe* source;
};

// Grid fields from one report. Charges add the overlap to BSIM4's intrinsic
// charges, which leave it out, and currents leave out the junctions, which
// the curves give.
std::array<double, field_count> compose(const Report& report, int sign, const Overlap& overlap,
                                        const BareJunctions& bare) {
  std::array<double, field_count> fields{};
  double slope = 0;
  double drain_bulk = sign * (report.vds - report.vbs);
  double source_bulk = -sign * report.vbs;
  fields[drain_current] = report.id - bare.drain->current.at(drain_bulk, slope);
  fields[gate_current] = report.ig;
  fields[source_current] = report.is - bare.source->current.at(source_bulk, slope);

  // BSIM4 reports the charges of the diffusion acting as drain, so swap them back in reverse mode
  bool reverse = report.vds < 0;
  double gate = sign * report.qg;
  double drain = sign * (reverse ? report.qs : report.qd);
  double source = sign * (reverse ? report.qd : report.qs);

  // overlap by gate over the inner diffusions and bulk
  double gate_drain = sign * (report.vgs - report.vds);
  double gate_source = sign * report.vgs;
  double gate_bulk = sign * (report.vgs - report.vbs);
  double over_drain = overlap.drain.at(gate_drain, slope);
  double over_source = overlap.source.at(gate_source, slope);
  gate += over_drain + over_source + overlap.bulk * gate_bulk;
  drain -= over_drain;
  source -= over_source;

  fields[gate_charge] = gate;
  fields[drain_charge] = drain;
  fields[source_charge] = source;
  fields[drain_inner] = drain_bulk;
  fields[source_inner] = source_bulk;
  return fields;
}

// Columns of one kind's report in a grid plot
class ReportColumns {
 public:
  ReportColumns(const RawPlot& plot, size_t k, const std::string& inner) {
    std::string n = std::to_string(k);
    for (const char* current : {"vd_", "vg_", "vs_", "vb_"}) add(plot, "i(" + std::string(current) + n + ")");
    for (const char* name : {"qg", "qd", "qs", "qb", "vgs", "vds", "vbs"}) add(plot, parameter(k, inner, name));
  }

  Report at(size_t row) const {
    auto get = [&](size_t column) { return (*columns_[column])[row]; };
    return Report{get(0), get(1), get(2), get(3), get(4), get(5), get(6), get(7), get(8), get(9), get(10)};
  }

 private:
  std::vector<const std::vector<double>*> columns_;

  void add(const RawPlot& plot, const std::string& name) { columns_.push_back(&plot.column(name)); }
};

// Terminal currents must balance, as the solver takes the bulk's from the rest
void check_balance(const Report& report, const std::string& what) {
  double total = report.id + report.ig + report.is + report.ib;
  double scale = std::max({std::fabs(report.id), std::fabs(report.is), std::fabs(report.ib)});
  if (std::fabs(total) > 1e-12 + 1e-6 * scale)
    throw Error(what + ": terminal currents do not balance (" + brief(total) + " A left)");
}

struct Session {
  std::vector<RawPlot> grid, overlap, junction;
};

Session run_session(const TableSetup& setup, const SweepPlan& plan, const std::string& batch) {
  Deck deck = sweep_deck(setup, plan, batch);
  std::string run_root = setup.folder + "/runs";
  std::string folder = run_root + "/worker_0";

  // remove the last session's results, because the deck appends to them
  for (const auto* file : {&deck.grid_file, &deck.overlap_file, &deck.junction_file}) {
    std::error_code ignored;
    std::filesystem::remove(folder + "/" + *file, ignored);
  }

  auto outputs = run_ngspice({{batch, deck.text}}, run_root, setup.spiceinit, 1);
  const SpiceOutput& output = outputs.at(0);
  std::string where = "device sweep " + batch + " (" + folder + ")";
  check_circuit(output, where);
  if (output.exit_code != 0) throw Error(where + ": ngspice exit " + std::to_string(output.exit_code));
  check_log(output.log, setup, plan, where);

  Session session;
  session.grid = read_raw(folder + "/" + deck.grid_file);
  session.overlap = read_raw(folder + "/" + deck.overlap_file);
  session.junction = read_raw(folder + "/" + deck.junction_file);
  size_t runs = plan.points.empty() ? plan.axis.count : plan.points.size();
  if (session.grid.size() != runs || session.overlap.size() != 1 || session.junction.size() != 2 * probes.size())
    throw Error(where + ": ngspice wrote " + std::to_string(session.grid.size()) + " grid, " +
                std::to_string(session.overlap.size()) + " overlap and " + std::to_string(session.junction.size()) +
                " junction runs");
  return session;
}

Overlap read_overlap(const RawPlot& plot, size_t k, const SweepPlan& plan, int sign) {
  const std::string& inner = plan.inner[k];
  std::string what = kind_name(plan.kinds[k]) + " overlap";
  const auto& vgs = plot.column(parameter(k, inner, "vgs"));
  const auto& vds = plot.column(parameter(k, inner, "vds"));
  const auto& bulk = plot.column(parameter(k, inner, "cgbo"));
  std::vector<double> drain_x(vgs.size()), source_x(vgs.size());
  for (size_t n = 0; n < vgs.size(); ++n) {
    drain_x[n] = sign * (vgs[n] - vds[n]);
    source_x[n] = sign * vgs[n];
  }

  Overlap overlap;
  overlap.drain = resample(integrate(drain_x, plot.column(parameter(k, inner, "cgdo"))), plan.overlap_axis, what);
  overlap.source =
      resample(integrate(source_x, plot.column(parameter(k, inner, "cgso"))), plan.overlap_axis, what);
  zero_at_origin(overlap.drain);
  zero_at_origin(overlap.source);

  // BSIM4's gate-bulk overlap is one capacitance
  overlap.bulk = bulk.front();
  for (double value : bulk)
    if (std::fabs(value - overlap.bulk) > 1e-9 * std::fabs(overlap.bulk))
      throw Error(what + ": gate-bulk overlap capacitance varies with bias");
  return overlap;
}

JunctionProbe read_junction(const RawPlot& plot, size_t k, const SweepPlan& plan, int sign, bool drain) {
  const std::string& inner = plan.inner[k];
  std::string what = kind_name(plan.kinds[k]) + (drain ? " drain" : " source") + " junction";
  const auto& vds = plot.column(parameter(k, inner, "vds"));
  const auto& vbs = plot.column(parameter(k, inner, "vbs"));
  const auto& capacitance = plot.column(parameter(k, inner, drain ? "capbd" : "capbs"));
  const auto& current = plot.column(parameter(k, inner, drain ? "ibd" : "ibs"));
  const auto& conductance = plot.column(parameter(k, inner, drain ? "gbd" : "gbs"));

  // BSIM4's junction current flows from bulk into the diffusion in its own frame
  Samples flow;
  for (size_t n = 0; n < vds.size(); ++n) {
    flow.x.push_back(drain ? sign * (vds[n] - vbs[n]) : -sign * vbs[n]);
    flow.value.push_back(-sign * current[n]);
    flow.slope.push_back(conductance[n]);
  }

  JunctionProbe probe;
  probe.charge = resample(integrate(flow.x, capacitance), plan.junction_axes[k], what);
  zero_at_origin(probe.charge);
  probe.current = resample(flow, plan.junction_axes[k], what);
  return probe;
}

// Terms of the junction of a diffusion with area A and perimeter P over nf
// fingers of width W: nf edge + A area + (P - nf W) side beyond the bare
// finger's. The edge term is the line through the probes taken back to a
// perimeter of one finger width.
Junction junction_terms(const std::array<JunctionProbe, 4>& probe) {
  Junction junction;
  junction.bare_charge = probe[0].charge;
  junction.bare_current = probe[0].current;
  junction.side_charge = difference(probe[3].charge, probe[2].charge, 1 / kit_unit);
  junction.side_current = difference(probe[3].current, probe[2].current, 1 / kit_unit);
  junction.area_charge = difference(probe[2].charge, probe[1].charge, 1 / (kit_unit * kit_unit));
  junction.area_current = difference(probe[2].current, probe[1].current, 1 / (kit_unit * kit_unit));
  junction.edge_charge = difference(probe[1].charge, probe[0].charge, 1.0);
  junction.edge_current = difference(probe[1].current, probe[0].current, 1.0);
  for (auto [edge, side] : {std::pair{&junction.edge_charge, &junction.side_charge},
                            std::pair{&junction.edge_current, &junction.side_current}})
    for (size_t n = 0; n < edge->value.size(); ++n) {
      edge->value[n] -= side->value[n] * kit_unit;
      edge->slope[n] -= side->slope[n] * kit_unit;
    }
  return junction;
}

SweepPlan plan_of(const TableSetup& setup, const std::vector<DeviceKind>& kinds, const Axis& axis) {
  ModelScan scan = scan_models(setup.models);
  SweepPlan plan;
  plan.kinds = kinds;
  plan.axis = axis;
  double span = axis.end() - axis.start;
  plan.overlap_axis = curve_axis(-span, span);
  for (const auto& kind : kinds) {
    auto found = scan.instance.find(lower(kind.model));
    if (found == scan.instance.end())
      throw Error("the models hold no subcircuit " + kind.model + " with a single device inside");
    plan.inner.push_back(found->second);
    double rail = rail_of(kind, setup.vdd);
    plan.junction_axes.push_back(curve_axis(axis.start - rail, axis.end() - rail));
  }
  return plan;
}

struct Composer {
  std::vector<Overlap> overlaps;
  std::vector<std::array<std::array<JunctionProbe, 4>, 2>> junctions;  // kind, side, probe
};

Composer read_curves(const Session& session, const SweepPlan& plan) {
  Composer composer;
  for (size_t k = 0; k < plan.kinds.size(); ++k) {
    int sign = channel_sign(plan.kinds[k].channel);
    composer.overlaps.push_back(read_overlap(session.overlap.at(0), k, plan, sign));
    std::array<std::array<JunctionProbe, 4>, 2> sides;
    for (size_t p = 0; p < probes.size(); ++p)
      for (int side = 0; side < 2; ++side)
        sides[side][p] = read_junction(session.junction.at(2 * p + side), k, plan, sign, side == 0);
    composer.junctions.push_back(sides);
  }
  return composer;
}

}  // namespace

// Kinds

bool operator<(const DeviceKind& a, const DeviceKind& b) {
  return std::make_tuple(a.model, a.channel, picometres(a.width), picometres(a.length)) <
         std::make_tuple(b.model, b.channel, picometres(b.width), picometres(b.length));
}

bool operator==(const DeviceKind& a, const DeviceKind& b) { return !(a < b) && !(b < a); }

DeviceKind kind_of(const Device& device) {
  if (device.fingers < 1) throw Error("device " + device.name + " has no fingers");
  return DeviceKind{device.model, device.channel, device.width / device.fingers, device.length};
}

std::string kind_name(const DeviceKind& kind) {
  return kind.model + "_w" + brief(kind.width / kit_unit) + "_l" + brief(kind.length / kit_unit);
}

const char* field_name(size_t field) {
  static const char* names[field_count] = {"drain current", "gate current", "source current", "gate charge",
                                           "drain charge",  "source charge", "drain inner",   "source inner"};
  return field < field_count ? names[field] : "unknown";
}

double Curve::at(double x, double& derivative) const {
  double position = (x - axis.start) / axis.step;
  double last = static_cast<double>(axis.count - 1);
  if (!(position >= -1e-9 && position <= last + 1e-9))
    throw ElementRange("voltage " + brief(x) + " V lies outside the curve's " + brief(axis.start) + " V to " +
                brief(axis.end()) + " V");
  position = std::fmin(std::fmax(position, 0.0), last);
  size_t k = std::min(static_cast<size_t>(position), axis.count - 2);
  double t = position - static_cast<double>(k);
  double t2 = t * t, t3 = t2 * t;
  double h = axis.step;
  double f0 = value[k], f1 = value[k + 1], s0 = slope[k] * h, s1 = slope[k + 1] * h;
  derivative = ((6 * t2 - 6 * t) * f0 + (3 * t2 - 4 * t + 1) * s0 + (-6 * t2 + 6 * t) * f1 + (3 * t2 - 2 * t) * s1) / h;
  return (2 * t3 - 3 * t2 + 1) * f0 + (t3 - 2 * t2 + t) * s0 + (-2 * t3 + 3 * t2) * f1 + (t3 - t2) * s1;
}

std::shared_ptr<const DeviceTable> DeviceTables::find(const Device& device) const {
  auto found = tables.find(kind_of(device));
  if (found == tables.end())
    throw Error("no device table for " + device.name + " (" + kind_name(kind_of(device)) + ")");
  return found->second;
}

// Models and files

ModelScan scan_models(const std::string& models) {
  ModelScanner scanner;
  scanner.text(models, "", "");
  for (const auto& [model, names] : scanner.instances)
    if (names.size() == 1) scanner.scan.instance[model] = *names.begin();
  return scanner.scan;
}

std::string table_checksum(const TableSetup& setup, const ModelScan& scan) {
  Checksum checksum;
  checksum.add(format_line);
  checksum.add(setup.models);
  for (const auto& path : scan.files) {
    checksum.add(path);
    checksum.add(scan.file_text.at(path));
  }
  checksum.add(read_text(setup.deck_folder + "/device_sweep.sp"));
  checksum.add(exact(setup.temperature));
  checksum.add(exact(setup.vdd));
  checksum.add(exact(setup.step));
  return checksum.hex();
}

std::string table_path(const TableSetup& setup, const TableKey& key) {
  return setup.folder + "/" + kind_name(key.kind) + "_t" + brief(key.temperature) + "_" + key.checksum + ".table";
}

Axis table_axis(double vdd, double step) {
  if (!(step > 0)) throw Error("device table step must be positive");
  Axis axis;
  axis.start = -table_margin;
  axis.step = step;
  axis.count = static_cast<size_t>(std::ceil((vdd + 2 * table_margin) / step - 1e-9)) + 1;
  if (axis.count < 4) throw Error("device table step " + brief(step) + " V leaves fewer than four points");
  return axis;
}

namespace {

std::string header_text(const TableKey& key, const DeviceTable& table, size_t count) {
  const Axis& grid = table.grid.axes()[0];
  const Axis& curve = table.drain.bare_charge.axis;
  std::ostringstream header;
  header << format_line << "\n"
         << "model " << key.kind.model << "\n"
         << "channel " << channel_name(key.kind.channel) << "\n"
         << "width " << exact(key.kind.width) << "\n"
         << "length " << exact(key.kind.length) << "\n"
         << "vdd " << exact(key.vdd) << "\n"
         << "temperature " << exact(key.temperature) << "\n"
         << "step " << exact(key.step) << "\n"
         << "margin " << exact(key.margin) << "\n"
         << "checksum " << key.checksum << "\n"
         << "rail " << exact(table.rail) << "\n"
         << "grid " << exact(grid.start) << " " << exact(grid.step) << " " << grid.count << "\n"
         << "fields " << table.grid.fields() << "\n"
         << "curves " << exact(curve.start) << " " << exact(curve.step) << " " << curve.count << "\n"
         << "values " << count << "\n";
  return header.str();
}

std::vector<const Curve*> curves_of(const DeviceTable& table) {
  std::vector<const Curve*> curves;
  for (const Junction* junction : {&table.drain, &table.source})
    for (const Curve* curve : {&junction->bare_charge, &junction->bare_current, &junction->edge_charge,
                               &junction->edge_current, &junction->area_charge,
                               &junction->area_current, &junction->side_charge, &junction->side_current})
      curves.push_back(curve);
  return curves;
}

std::vector<Curve*> curves_of(DeviceTable& table) {
  std::vector<Curve*> curves;
  for (Junction* junction : {&table.drain, &table.source})
    for (Curve* curve : {&junction->bare_charge, &junction->bare_current, &junction->edge_charge,
                         &junction->edge_current, &junction->area_charge, &junction->area_current,
                         &junction->side_charge, &junction->side_current})
      curves.push_back(curve);
  return curves;
}

std::string checksum_line(const std::string& body) {
  Checksum checksum;
  checksum.add(body);
  return "sum " + checksum.hex() + "\n";
}

}  // namespace

void write_table(const std::string& path, const DeviceTable& table, const TableKey& key) {
  std::vector<double> payload = table.grid.values();
  for (const Curve* curve : curves_of(table)) {
    if (curve->axis.count != table.drain.bare_charge.axis.count)
      throw Error("junction curves of " + kind_name(key.kind) + " differ in length");
    payload.insert(payload.end(), curve->value.begin(), curve->value.end());
    payload.insert(payload.end(), curve->slope.begin(), curve->slope.end());
  }
  std::string body = header_text(key, table, payload.size());
  body.append(reinterpret_cast<const char*>(payload.data()), payload.size() * sizeof(double));
  body += checksum_line(body);
  write_text(path, body);
}

DeviceTable read_table(const std::string& path, const TableKey& expected) {
  if (!std::filesystem::exists(path)) throw Error(path + " is missing");
  std::string data = read_text(path);

  // find the header's end at its value count
  size_t values_at = data.find("\nvalues ");
  size_t header_end = values_at == std::string::npos ? std::string::npos : data.find('\n', values_at + 1);
  if (data.compare(0, std::strlen(format_line) + 1, std::string(format_line) + "\n") != 0 ||
      header_end == std::string::npos)
    throw Error(path + " is garbled: no table header");
  std::istringstream header(data.substr(0, header_end + 1));
  std::map<std::string, std::string> entries;
  std::string line;
  std::getline(header, line);
  while (std::getline(header, line)) {
    size_t space = line.find(' ');
    if (space == std::string::npos) throw Error(path + " is garbled: header line '" + line + "'");
    entries[line.substr(0, space)] = line.substr(space + 1);
  }
  auto entry = [&](const std::string& name) {
    auto found = entries.find(name);
    if (found == entries.end()) throw Error(path + " is garbled: header has no " + name);
    return found->second;
  };

  // parse the counts
  size_t count = 0, fields = 0;
  Axis grid, curve;
  double rail = 0;
  try {
    count = std::stoull(entry("values"));
    fields = std::stoull(entry("fields"));
    rail = std::stod(entry("rail"));
    std::istringstream grid_text(entry("grid")), curve_text(entry("curves"));
    if (!(grid_text >> grid.start >> grid.step >> grid.count) || !(curve_text >> curve.start >> curve.step >> curve.count))
      throw std::invalid_argument("axis");
  } catch (const std::exception&) {
    throw Error(path + " is garbled: unreadable counts");
  }

  // check the size before the checksum, so a short file is named truncated
  size_t body_end = header_end + 1 + count * sizeof(double);
  std::string tail = body_end <= data.size() ? data.substr(body_end) : "";
  if (body_end > data.size() || tail.size() < 5 || tail.compare(0, 4, "sum ") != 0)
    throw Error(path + " is truncated: " + std::to_string(data.size()) + " bytes for " + std::to_string(count) +
                " values");
  if (checksum_line(data.substr(0, body_end)) != tail) throw Error(path + " is garbled: checksum differs");

  // compare the key
  TableKey key;
  key.kind.model = entry("model");
  std::string channel = entry("channel");
  if (channel != "n" && channel != "p") throw Error(path + " is garbled: channel " + channel);
  key.kind.channel = channel == "n" ? Channel::n : Channel::p;
  try {
    key.kind.width = std::stod(entry("width"));
    key.kind.length = std::stod(entry("length"));
    key.vdd = std::stod(entry("vdd"));
    key.temperature = std::stod(entry("temperature"));
    key.step = std::stod(entry("step"));
    key.margin = std::stod(entry("margin"));
  } catch (const std::exception&) {
    throw Error(path + " is garbled: unreadable key");
  }
  key.checksum = entry("checksum");
  if (!(key.kind == expected.kind) || key.vdd != expected.vdd || key.temperature != expected.temperature ||
      key.step != expected.step || key.margin != expected.margin || key.checksum != expected.checksum)
    throw Error(path + " is stale: built for " + kind_name(key.kind) + " at " + brief(key.temperature) + " C, " +
                brief(key.vdd) + " V, step " + brief(key.step) + ", margin " + brief(key.margin) + ", models " + key.checksum);

  // split the payload
  size_t grid_size = grid.count * grid.count * grid.count * fields;
  size_t curves = 16;
  if (fields != field_count || grid_size + curves * 2 * curve.count != count)
    throw Error(path + " is garbled: counts do not add up");
  std::vector<double> payload(count);
  std::memcpy(payload.data(), data.data() + header_end + 1, count * sizeof(double));

  DeviceTable table;
  table.kind = key.kind;
  table.rail = rail;
  table.grid = Tricubic({grid, grid, grid}, fields, std::vector<double>(payload.begin(), payload.begin() + grid_size));
  size_t at = grid_size;
  for (Curve* item : curves_of(table)) {
    item->axis = curve;
    item->value.assign(payload.begin() + at, payload.begin() + at + curve.count);
    at += curve.count;
    item->slope.assign(payload.begin() + at, payload.begin() + at + curve.count);
    at += curve.count;
  }
  return table;
}

// Sweeps

std::vector<DeviceTable> sweep_tables(const TableSetup& setup, const std::vector<DeviceKind>& kinds, const Axis& axis) {
  if (kinds.empty()) return {};
  SweepPlan plan = plan_of(setup, kinds, axis);
  Session session = run_session(setup, plan, "device_sweep");
  Composer composer = read_curves(session, plan);

  std::vector<DeviceTable> tables;
  size_t n = axis.count;
  std::vector<double> levels(n * n), gate_levels(n * n), drain_levels(n * n);
  for (size_t g = 0; g < n; ++g)
    for (size_t d = 0; d < n; ++d) {
      gate_levels[g * n + d] = axis.at(g);
      drain_levels[g * n + d] = axis.at(d);
    }
  for (size_t k = 0; k < kinds.size(); ++k) {
    int sign = channel_sign(kinds[k].channel);
    DeviceTable table;
    table.kind = kinds[k];
    table.rail = rail_of(kinds[k], setup.vdd);
    table.drain = junction_terms(composer.junctions[k][0]);
    table.source = junction_terms(composer.junctions[k][1]);
    BareJunctions bare{&composer.junctions[k][0][0], &composer.junctions[k][1][0]};

    // compose the fields, source level by source level
    std::vector<double> values(n * n * n * field_count);
    for (size_t s = 0; s < n; ++s) {
      const RawPlot& plot = session.grid[s];
      std::string what = kind_name(kinds[k]) + " grid at source " + brief(axis.at(s)) + " V";
      std::fill(levels.begin(), levels.end(), axis.at(s));
      check_levels(plot.column("v(sweep_s)"), levels, what);
      check_levels(plot.column("v(sweep_g)"), gate_levels, what);
      check_levels(plot.column("v(v-sweep)"), drain_levels, what);
      ReportColumns columns(plot, k, plan.inner[k]);
      for (size_t row = 0; row < n * n; ++row) {
        Report report = columns.at(row);
        check_balance(report, what);
        auto fields = compose(report, sign, composer.overlaps[k], bare);
        std::copy(fields.begin(), fields.end(), values.begin() + (s * n * n + row) * field_count);
      }
    }
    table.grid = Tricubic({axis, axis, axis}, field_count, std::move(values));
    tables.push_back(std::move(table));
  }
  return tables;
}

std::vector<std::vector<std::array<double, field_count>>> sweep_points(
    const TableSetup& setup, const std::vector<DeviceKind>& kinds, const std::vector<std::array<double, 3>>& points) {
  if (kinds.empty() || points.empty()) throw Error("no devices or no points to sweep");
  SweepPlan plan = plan_of(setup, kinds, table_axis(setup.vdd, setup.step));
  plan.points = points;
  Session session = run_session(setup, plan, "device_points");
  Composer composer = read_curves(session, plan);

  std::vector<std::vector<std::array<double, field_count>>> results(kinds.size());
  for (size_t p = 0; p < points.size(); ++p) {
    const RawPlot& plot = session.grid[p];
    std::string what = "device point " + std::to_string(p);
    check_levels(plot.column("v(sweep_s)"), {points[p][0]}, what);
    check_levels(plot.column("v(sweep_g)"), {points[p][1]}, what);
    check_levels(plot.column("v(v-sweep)"), {points[p][2]}, what);
    for (size_t k = 0; k < kinds.size(); ++k) {
      Report report = ReportColumns(plot, k, plan.inner[k]).at(0);
      check_balance(report, kind_name(kinds[k]) + " " + what);
      BareJunctions bare{&composer.junctions[k][0][0], &composer.junctions[k][1][0]};
      results[k].push_back(compose(report, channel_sign(kinds[k].channel), composer.overlaps[k], bare));
    }
  }
  return results;
}

namespace {

// flock held from construction to destruction, waiting for other holders
class FolderLock {
 public:
  explicit FolderLock(const std::string& path) {
    descriptor_ = ::open(path.c_str(), O_CREAT | O_RDWR | O_CLOEXEC, 0644);
    if (descriptor_ < 0) throw Error("cannot open " + path + ": " + std::strerror(errno));
    while (::flock(descriptor_, LOCK_EX) != 0)
      if (errno != EINTR) {
        ::close(descriptor_);
        throw Error("cannot lock " + path + ": " + std::strerror(errno));
      }
  }
  ~FolderLock() { ::close(descriptor_); }
  FolderLock(const FolderLock&) = delete;
  FolderLock& operator=(const FolderLock&) = delete;

 private:
  int descriptor_ = -1;
};

}  // namespace

DeviceTables load_device_tables(const TableSetup& setup, const std::vector<Device>& devices) {
  std::set<DeviceKind> wanted;
  for (const auto& device : devices) wanted.insert(kind_of(device));
  DeviceTables tables;
  tables.vdd = setup.vdd;
  tables.temperature = setup.temperature;
  if (wanted.empty()) return tables;

  ModelScan scan = scan_models(setup.models);
  for (const auto& kind : wanted)
    if (!scan.instance.count(lower(kind.model)))
      throw Error("the models hold no subcircuit " + kind.model + " with a single device inside");
  std::string checksum = table_checksum(setup, scan);
  auto key_of = [&](const DeviceKind& kind) { return TableKey{kind, setup.vdd, setup.temperature, setup.step, checksum}; };

  // Benches side by side wait here, so that each table is swept once and a
  // table is never read while another process writes its sweep folder.
  check_writable(setup.folder);
  FolderLock lock(setup.folder + "/tables.lock");

  // keep every table that reads back whole and current
  std::vector<DeviceKind> missing;
  for (const auto& kind : wanted) {
    TableKey key = key_of(kind);
    try {
      tables.tables[kind] = std::make_shared<DeviceTable>(read_table(table_path(setup, key), key));
    } catch (const Error& error) {
      std::cerr << "device table: " << error.what() << ", rebuilding\n";
      missing.push_back(kind);
    }
  }
  if (missing.empty()) return tables;

  // sweep the rest in one session and read back what was written
  auto started = std::chrono::steady_clock::now();
  std::cerr << "device table: sweeping";
  for (const auto& kind : missing) std::cerr << " " << kind_name(kind);
  std::cerr << " at " << brief(setup.temperature) << " C, step " << brief(setup.step) << " V\n";
  check_writable(setup.folder);
  auto built = sweep_tables(setup, missing, table_axis(setup.vdd, setup.step));
  for (const auto& table : built) {
    TableKey key = key_of(table.kind);
    std::string path = table_path(setup, key);
    write_table(path, table, key);
    tables.tables[table.kind] = std::make_shared<DeviceTable>(read_table(path, key));
  }
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  std::cerr << "device table: swept in " << brief(seconds) << " s\n";
  return tables;
}

// Solver element

namespace {

// Junction multipliers of one diffusion
struct Shape {
  double bare = 0;  // fingers
  double edge = 0, area = 0, side = 0;
};

Shape shape_of(const Device& device, const std::string& area_key, const std::string& perimeter_key,
               const std::string& diffusion) {
  Shape shape;
  shape.bare = device.fingers;
  auto area = device.geometry.find(area_key);
  auto perimeter = device.geometry.find(perimeter_key);
  double area_value = area == device.geometry.end() ? 0.0 : area->second;
  double perimeter_value = perimeter == device.geometry.end() ? 0.0 : perimeter->second;
  if (area_value == 0 && perimeter_value == 0) return shape;

  // Below the gate edge BSIM4's sidewall turns negative in forward bias, which the probes do not cover.
  if (perimeter_value < device.width * (1 - 1e-9))
    throw Error("device " + device.name + " gives " + diffusion + " a perimeter of " +
                brief(perimeter_value / kit_unit) + " um, below its gate width of " + brief(device.width / kit_unit) +
                " um, which the device tables do not model");
  shape.edge = device.fingers;
  shape.area = area_value;
  shape.side = perimeter_value - device.width;
  return shape;
}

class TableDevice : public Element {
 public:
  TableDevice(std::shared_ptr<const DeviceTable> table, const Device& device)
      : table_(std::move(table)),
        name_(device.name),
        fingers_(device.fingers),
        drain_(shape_of(device, "ad", "pd", device.diffusion_a)),
        source_(shape_of(device, "as", "ps", device.diffusion_b)) {}

  size_t terminal_count() const override { return 4; }

  void evaluate(const double* voltages, TerminalState& state) const override {
    constexpr size_t drain = 0, gate = 1, source = 2, bulk = 3;

    // query by the voltages over the bulk, with the bulk at its rail
    double shift = table_->rail - voltages[bulk];
    std::array<double, 3> point = {voltages[source] + shift, voltages[gate] + shift, voltages[drain] + shift};
    if (!table_->grid.contains(point)) {
      const Axis& axis = table_->grid.axes()[0];
      throw ElementRange("device " + name_ + " has drain " + brief(point[2] - table_->rail) + " V, gate " +
                  brief(point[1] - table_->rail) + " V, source " + brief(point[0] - table_->rail) +
                  " V over its bulk, outside its table's " + brief(axis.start - table_->rail) + " V to " +
                  brief(axis.end() - table_->rail) + " V");
    }
    double value[field_count];
    double gradient[3 * field_count];
    table_->grid.evaluate(point, value, gradient);

    // table axes are source, gate, drain
    static constexpr size_t terminal_of_axis[3] = {source, gate, drain};
    state = TerminalState{};
    auto set = [&](size_t terminal, Field field, std::array<double, max_terminals>& out,
                   std::array<double, max_terminals * max_terminals>& slopes) {
      out[terminal] = fingers_ * value[field];
      for (size_t axis = 0; axis < 3; ++axis)
        slopes[terminal * max_terminals + terminal_of_axis[axis]] = fingers_ * gradient[3 * field + axis];
    };
    set(drain, drain_current, state.current, state.dcurrent);
    set(gate, gate_current, state.current, state.dcurrent);
    set(source, source_current, state.current, state.dcurrent);
    set(drain, drain_charge, state.charge, state.dcharge);
    set(gate, gate_charge, state.charge, state.dcharge);
    set(source, source_charge, state.charge, state.dcharge);

    // add the junctions of each diffusion's own geometry
    add_junction(drain_, table_->drain, value[drain_inner], &gradient[3 * drain_inner], drain, state);
    add_junction(source_, table_->source, value[source_inner], &gradient[3 * source_inner], source, state);

    // the bulk takes the rest, and a common shift of all four voltages changes nothing
    for (auto* pair : {&state.current, &state.charge}) {
      auto& out = *pair;
      out[bulk] = -(out[drain] + out[gate] + out[source]);
    }
    for (auto* pair : {&state.dcurrent, &state.dcharge}) {
      auto& slopes = *pair;
      for (size_t column = 0; column < 3; ++column)
        slopes[bulk * max_terminals + column] =
            -(slopes[drain * max_terminals + column] + slopes[gate * max_terminals + column] +
              slopes[source * max_terminals + column]);
      for (size_t row = 0; row < max_terminals; ++row)
        slopes[row * max_terminals + bulk] =
            -(slopes[row * max_terminals + drain] + slopes[row * max_terminals + gate] +
              slopes[row * max_terminals + source]);
    }
  }

 private:
  std::shared_ptr<const DeviceTable> table_;
  std::string name_;
  double fingers_;
  Shape drain_, source_;

  void add_junction(const Shape& shape, const Junction& junction, double inner, const double* inner_gradient,
                    size_t terminal, TerminalState& state) const {
    static constexpr size_t terminal_of_axis[3] = {2, 1, 0};
    double slope = 0;
    double charge = 0, capacitance = 0, current = 0, conductance = 0;
    auto add = [&](const Curve& charge_curve, const Curve& current_curve, double scale) {
      charge += scale * charge_curve.at(inner, slope);
      capacitance += scale * slope;
      current += scale * current_curve.at(inner, slope);
      conductance += scale * slope;
    };
    add(junction.bare_charge, junction.bare_current, shape.bare);
    if (shape.edge != 0 || shape.area != 0 || shape.side != 0) {
      add(junction.edge_charge, junction.edge_current, shape.edge);
      add(junction.area_charge, junction.area_current, shape.area);
      add(junction.side_charge, junction.side_current, shape.side);
    }
    state.charge[terminal] += charge;
    state.current[terminal] += current;
    for (size_t axis = 0; axis < 3; ++axis) {
      size_t column = terminal_of_axis[axis];
      state.dcharge[terminal * max_terminals + column] += capacitance * inner_gradient[axis];
      state.dcurrent[terminal * max_terminals + column] += conductance * inner_gradient[axis];
    }
  }
};

}  // namespace

std::shared_ptr<const Element> make_device(const DeviceTables& tables, const Device& device) {
  return std::make_shared<TableDevice>(tables.find(device), device);
}

}  // namespace zulu::solver
