// Model and region files of an arc
#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iomanip>
#include <map>
#include <set>
#include <sstream>

#include "core/measurements.h"
#include "flow/flow.h"
#include "spice/template.h"

namespace zulu {

namespace {

// Last line of a complete model or region file
const char* const end_line = "end";

std::string identity(const Corner& corner, const ArcModel& arc) {
  std::ostringstream out;
  out << std::setprecision(12);
  out << "cell " << arc.cell << "\narc " << arc.name << "\ncorner " << corner.options.corner << "\nvariant "
      << corner.options.variant << "\nvdd " << arc.conditions.vdd << "\noutput_edge "
      << edge_name(arc.conditions.output_edge) << "\n";
  return out.str();
}

double parse_number(const std::string& text, const std::string& where) {
  errno = 0;
  char* end = nullptr;
  double value = std::strtod(text.c_str(), &end);
  if (text.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
    throw Error(where + ": '" + text + "' is not a number");
  return value;
}

// A file is split into its lines; the last one that is neither empty nor a
// comment must be the end line, so a file cut short is refused.
std::vector<std::pair<int, std::string>> complete_lines(const std::string& text, const std::string& source) {
  std::vector<std::pair<int, std::string>> lines;
  std::istringstream in(text);
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    if (line.empty() || line[0] == '#') continue;
    lines.push_back({number, line});
  }
  if (lines.empty() || lines.back().second != end_line)
    throw Error(source + ": file is incomplete (no '" + std::string(end_line) + "' line at its end)");
  lines.pop_back();
  for (const auto& [where, line] : lines)
    if (line == end_line) throw Error(source + ":" + std::to_string(where) + ": '" + line + "' before the end of the file");
  return lines;
}

std::string edge_of_arc(const std::string& arc) {
  std::vector<std::string> parts;
  std::istringstream in(arc);
  std::string part;
  while (std::getline(in, part, '-')) parts.push_back(part);
  if (parts.size() < 3) throw Error("arc name '" + arc + "' is not PIN-OUTPUT-EDGE");
  return parts[2];
}

// Identity lines shared by model and region files
struct Identity {
  std::map<std::string, std::string> fields;

  bool take(const std::string& key, std::istringstream& words) {
    static const std::set<std::string> keys{"cell", "arc", "corner", "variant", "vdd", "output_edge"};
    if (!keys.count(key)) return false;
    std::string value, rest;
    if (!(words >> value) || (words >> rest)) throw Error("identity line '" + key + "' needs exactly one value");
    if (fields.count(key)) throw Error("identity line '" + key + "' given twice");
    fields[key] = value;
    return true;
  }

  void check(const std::string& source, const Corner& corner, const std::string& cell, const std::string& arc) const {
    auto expect = [&](const std::string& key, const std::string& wanted) {
      auto found = fields.find(key);
      if (found == fields.end()) throw Error(source + ": file has no " + key);
      if (found->second != wanted)
        throw Error(source + ": " + key + " is " + found->second + ", expected " + wanted);
    };
    expect("cell", cell);
    expect("arc", arc);
    expect("corner", corner.options.corner);
    expect("variant", corner.options.variant);
    expect("output_edge", edge_of_arc(arc));
    auto vdd = fields.find("vdd");
    if (vdd == fields.end()) throw Error(source + ": file has no vdd");
    double value = parse_number(vdd->second, source);
    if (std::fabs(value - corner.header.voltage) > 1e-9 * corner.header.voltage)
      throw Error(source + ": vdd is " + vdd->second + " V, the corner's supply is " +
                  format_number(corner.header.voltage, 6) + " V");
  }
};

// The measured figures of a stage as the model file names them
std::vector<std::pair<std::string, double>> measured_figures(const std::string& kind, const MeasuredStage& stage) {
  std::vector<std::pair<std::string, double>> values{{"output_cap", stage.output_cap},
                                                     {"miller_cap", stage.miller_cap}};
  if (kind == "stack") {
    values.emplace_back("channel_cap", stage.channel_rail);
    values.emplace_back("channel_cap_mid", stage.channel_mid);
    name_device(stage.single, "single", values);
    name_device(stage.series, "series", values);
  } else {
    name_device(stage.pull, "pull", values);
    name_device(stage.oppose, "oppose", values);
  }
  for (auto& value : values) value.first += "_netlist";
  return values;
}

MeasuredStage measured_from(const std::string& kind, const std::map<std::string, double>& given,
                            const std::string& source) {
  // every figure of the kind must be given, and nothing else
  MeasuredStage blank;
  std::vector<std::pair<std::string, double>> values;
  for (auto [name, ignored] : measured_figures(kind, blank)) {
    auto found = given.find(name);
    if (found == given.end()) throw Error(source + ": " + kind + " model file has no " + name);
    values.push_back({name.substr(0, name.size() - std::string("_netlist").size()), found->second});
  }
  for (const auto& [name, ignored] : given)
    if (std::none_of(values.begin(), values.end(), [&](const auto& value) { return value.first + "_netlist" == name; }))
      throw Error(source + ": " + name + " is not a figure of the " + kind + " model");

  MeasuredStage stage;
  stage.output_cap = named_value(values, "output_cap", kind);
  stage.miller_cap = named_value(values, "miller_cap", kind);
  if (kind == "stack") {
    stage.channel_rail = named_value(values, "channel_cap", kind);
    stage.channel_mid = named_value(values, "channel_cap_mid", kind);
    stage.single = named_device(values, "single", kind);
    stage.series = named_device(values, "series", kind);
  } else {
    stage.pull = named_device(values, "pull", kind);
    stage.oppose = named_device(values, "oppose", kind);
  }
  return stage;
}

// The hanging node of a stack as the model file names it
std::vector<std::pair<std::string, double>> hanging_figures(const HangingLoad& hanging) {
  std::vector<std::pair<std::string, double>> values{{"hanging_cap", hanging.cap},
                                                     {"hanging_gate_high", hanging.gate_high ? 1.0 : 0.0}};
  name_device(hanging.joint, "joint", values);
  for (auto& value : values) value.first += "_netlist";
  return values;
}

// A hanging node from the model file's lines, none when it names none
std::optional<HangingLoad> hanging_from(std::map<std::string, double>& given, const std::string& source) {
  std::vector<std::pair<std::string, double>> values;
  size_t found = 0;
  for (auto [name, ignored] : hanging_figures(HangingLoad{})) {
    auto entry = given.find(name);
    if (entry == given.end()) continue;
    ++found;
    values.push_back({name.substr(0, name.size() - std::string("_netlist").size()), entry->second});
    given.erase(entry);
  }
  if (found == 0) return std::nullopt;
  if (found != hanging_figures(HangingLoad{}).size())
    throw Error(source + ": the hanging node is given by " + std::to_string(found) + " of its " +
                std::to_string(hanging_figures(HangingLoad{}).size()) + " figures");
  HangingLoad hanging;
  hanging.cap = named_value(values, "hanging_cap", "stack");
  double gate = named_value(values, "hanging_gate_high", "stack");
  if (gate != 0 && gate != 1) throw Error(source + ": hanging_gate_high_netlist must be 0 or 1");
  hanging.gate_high = gate == 1;
  hanging.joint = named_device(values, "joint", "stack");
  return hanging;
}

}  // namespace

std::string write_model_file(const Corner& corner, const ArcModel& arc, const std::string& command) {
  std::ostringstream out;
  out << std::setprecision(12);
  out << "# zulu model, written by zulu " << command << "\n";
  out << identity(corner, arc);
  out << "model " << arc.model->kind() << "\n";
  // The fit's starts carry every bit, so that a refit from this file repeats the fit exactly
  const auto* stack = dynamic_cast<const StackModel*>(arc.model.get());
  const auto* inverter = dynamic_cast<const InverterModel*>(arc.model.get());
  if (stack)
    out << "stack_case " << stack_case_name(stack->stack_case()) << "\nstack_type " << (stack->p_type() ? "p" : "n")
        << std::setprecision(17) << "\nstack_cap_netlist " << stack->netlist().stack_cap << "\nstack_coupling_netlist "
        << stack->netlist().stack_coupling << std::setprecision(12) << "\n";
  std::optional<MeasuredStage> measured = stack ? stack->netlist().stage : inverter ? inverter->measured() : std::nullopt;
  if (!measured) throw Error(arc.cell + " " + arc.name + ": the model holds no measured stage to write");
  std::vector<std::pair<std::string, double>> figures = measured_figures(arc.model->kind(), *measured);
  if (stack && stack->netlist().hanging) {
    auto hanging = hanging_figures(*stack->netlist().hanging);
    figures.insert(figures.end(), hanging.begin(), hanging.end());
  }
  out << std::setprecision(17);
  for (const auto& [name, value] : figures) out << name << " " << value << "\n";
  out << std::setprecision(12);
  if (arc.stack_node) {
    std::vector<std::string> nodes = arc.stack ? arc.stack->stack_nodes : std::vector<std::string>{};
    out << "# stack node" << (nodes.size() > 1 ? "s" : "");
    for (const auto& node : nodes) out << " " << node;
    out << (nodes.size() > 1 ? " summed" : "") << " in ngspice: junctions " << arc.stack_node->junction
        << " F, overlap to still gates " << arc.stack_node->fixed_overlap << " F, overlap to the switching gate "
        << arc.stack_node->coupling << " F, charge capacitance " << arc.stack_node->self_charge_cap
        << " F, gate coupling by charge " << arc.stack_node->gate_charge_cap << " F\n";
  }
  const StageConditions& conditions = arc.conditions;
  out << "input_threshold " << conditions.input_threshold << "\nramp_factor " << conditions.ramp_factor << "\n";
  out << "slew_lower " << conditions.slew_lower << "\nslew_upper " << conditions.slew_upper << "\n";
  out << "slew_derate " << conditions.slew_derate << "\nthresholds";
  for (double threshold : conditions.thresholds) out << " " << threshold;
  out << "\nfit_residual " << arc.model->fit_residual() << "\n";
  for (const auto& [name, value] : arc.model->coefficients()) out << "coefficient " << name << " " << value << "\n";
  out << end_line << "\n";
  return out.str();
}

std::string write_region_file(const Corner& corner, const ArcModel& arc) {
  std::string text = "# zulu region, written by zulu characterise\n" + identity(corner, arc) + arc.region.write();
  for (const auto& row : arc.region_runs) {
    double ratio = row.ok ? point_ratio(*arc.model, arc.conditions, row) : 0;
    text += "# point " + format_number(row.point.transition) + " " + format_number(row.point.load) + " " +
            (row.ok ? "ratio " + format_number(ratio, 3) : "failed: " + row.reason) + "\n";
  }
  return text + end_line + "\n";
}

ModelFile read_model_file(const Corner& corner, const std::string& folder, const std::string& cell,
                          const std::string& arc) {
  std::string model_path = folder + "/models/" + arc + ".model";

  // read the model file line by line
  Identity model_identity;
  StageConditions conditions;
  std::vector<std::pair<std::string, double>> coefficients;
  std::set<std::string> seen;
  std::string kind, stack_case, stack_type;
  StackNetlist netlist;
  std::map<std::string, double> measured;
  double fit_residual = 0;
  for (const auto& [number, line] : complete_lines(read_text(model_path), model_path)) {
    std::string where = model_path + ":" + std::to_string(number);
    std::istringstream words(line);
    std::string key;
    words >> key;
    auto value = [&] {
      std::string text, rest;
      if (!(words >> text) || (words >> rest)) throw Error(where + ": bad line: " + line);
      return parse_number(text, where);
    };
    try {
      if (model_identity.take(key, words)) continue;
    } catch (const Error& error) {
      throw Error(where + ": " + error.what());
    }
    if (key != "coefficient" && !seen.insert(key).second) throw Error(where + ": " + key + " given twice");
    seen.insert(key);
    auto word = [&] {
      std::string text, rest;
      if (!(words >> text) || (words >> rest)) throw Error(where + ": bad line: " + line);
      return text;
    };
    if (key == "model") kind = word();
    else if (key == "stack_case") stack_case = word();
    else if (key == "stack_type") stack_type = word();
    else if (key == "stack_cap_netlist") netlist.stack_cap = value();
    else if (key == "stack_coupling_netlist") netlist.stack_coupling = value();
    else if (key.size() > 8 && key.compare(key.size() - 8, 8, "_netlist") == 0) measured[key] = value();
    else if (key == "input_threshold") conditions.input_threshold = value();
    else if (key == "ramp_factor") conditions.ramp_factor = value();
    else if (key == "slew_lower") conditions.slew_lower = value();
    else if (key == "slew_upper") conditions.slew_upper = value();
    else if (key == "slew_derate") conditions.slew_derate = value();
    else if (key == "fit_residual") fit_residual = value();
    else if (key == "thresholds") {
      std::string text;
      while (words >> text) conditions.thresholds.push_back(parse_number(text, where));
    } else if (key == "coefficient") {
      std::string name;
      if (!(words >> name)) throw Error(where + ": bad line: " + line);
      coefficients.push_back({name, value()});
    } else {
      throw Error(where + ": bad line: " + line);
    }
  }
  for (const char* required : {"model", "input_threshold", "ramp_factor", "slew_lower", "slew_upper", "slew_derate",
                               "thresholds", "fit_residual", "coefficient"})
    if (!seen.count(required)) throw Error(model_path + ": model file has no " + required);
  model_identity.check(model_path, corner, cell, arc);
  conditions.vdd = corner.header.voltage;
  conditions.output_edge = parse_edge(edge_of_arc(arc));
  bool same = conditions.thresholds.size() == corner.thresholds.size();
  for (size_t k = 0; same && k < corner.thresholds.size(); ++k)
    same = std::fabs(conditions.thresholds[k] - corner.thresholds[k]) < 1e-9;
  if (!same) throw Error(model_path + ": thresholds differ from those of the corner's header");

  std::shared_ptr<TcpModel> model;
  if (kind == "inverter") {
    model = std::make_shared<InverterModel>(conditions, FitSettings{}, measured_from(kind, measured, model_path));
  } else if (kind == "stack") {
    netlist.hanging = hanging_from(measured, model_path);
    netlist.stage = measured_from(kind, measured, model_path);
    for (const char* required : {"stack_case", "stack_type", "stack_cap_netlist", "stack_coupling_netlist"})
      if (!seen.count(required)) throw Error(model_path + ": stack model file has no " + required);
    if (stack_case != "upper" && stack_case != "lower")
      throw Error(model_path + ": stack_case is '" + stack_case + "', expected upper or lower");
    if (stack_type != "n" && stack_type != "p")
      throw Error(model_path + ": stack_type is '" + stack_type + "', expected n or p");
    model = std::make_shared<StackModel>(conditions, stack_case == "upper" ? StackCase::upper : StackCase::lower,
                                         stack_type == "p", netlist);
  } else {
    throw Error(model_path + ": model '" + kind + "' is not known, expected inverter or stack");
  }
  return {conditions, model, coefficients, fit_residual};
}

LoadedArc load_arc(const Corner& corner, const std::string& folder, const std::string& cell, const std::string& arc) {
  ModelFile model = read_model_file(corner, folder, cell, arc);
  try {
    model.model->set_coefficients(model.coefficients);
  } catch (const Error& error) {
    throw Error(folder + "/models/" + arc + ".model: " + error.what());
  }
  std::string region_path = folder + "/regions/" + arc + ".region";

  // split the region file into identity and region lines
  Identity region_identity;
  std::string region_text;
  for (const auto& [number, line] : complete_lines(read_text(region_path), region_path)) {
    std::istringstream words(line);
    std::string key;
    words >> key;
    try {
      if (region_identity.take(key, words)) continue;
    } catch (const Error& error) {
      throw Error(region_path + ":" + std::to_string(number) + ": " + error.what());
    }
    region_text += line + "\n";
  }
  region_identity.check(region_path, corner, cell, arc);
  return {model.conditions, model.model, Region::read(region_text, region_path)};
}

std::vector<std::string> characterised_arcs(const std::string& folder) {
  std::vector<std::string> arcs;
  std::error_code error;
  for (const auto& entry : std::filesystem::directory_iterator(folder + "/models", error))
    if (entry.path().extension() == ".model") arcs.push_back(entry.path().stem().string());
  std::sort(arcs.begin(), arcs.end());
  return arcs;
}

std::map<std::string, std::string> missed_arcs(const std::string& folder) {
  std::map<std::string, std::string> missed;
  std::string path = folder + "/misses.txt";
  std::istringstream lines(read_text(path));
  std::string line;
  while (std::getline(lines, line)) {
    if (line.empty()) continue;
    auto space = line.find("  ");
    std::string key = line.substr(0, space);
    auto slash = key.find('/');
    if (key.rfind("zulu:arc:", 0) == 0 && slash != std::string::npos)
      missed[key.substr(slash + 1)] = space == std::string::npos ? "" : line.substr(space + 2);
  }
  return missed;
}

void write_cell_results(const Corner& corner, const CellRun& run) {
  for (const auto& arc : run.arcs) {
    std::vector<Measurement> planned(arc.fit_runs);
    planned.insert(planned.end(), arc.region_runs.begin(), arc.region_runs.end());
    write_text(run.folder + "/measurements/" + arc.name + ".csv", write_measurements(corner.thresholds, planned));
    if (!arc.heldout_runs.empty())
      write_text(run.folder + "/heldout/" + arc.name + ".csv", write_measurements(corner.thresholds, arc.heldout_runs));
    if (!arc.fitted) continue;
    write_text(run.folder + "/models/" + arc.name + ".model", write_model_file(corner, arc, "characterise"));
    write_text(run.folder + "/regions/" + arc.name + ".region", write_region_file(corner, arc));
  }
  std::string misses;
  for (const auto& miss : run.misses) misses += miss + "\n";
  write_text(run.folder + "/misses.txt", misses);
}

}  // namespace zulu
