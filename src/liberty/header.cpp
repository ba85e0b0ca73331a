// Liberty library header
#include "liberty/header.h"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <filesystem>

#include "core/types.h"

namespace zulu {

namespace {

using liberty::Attribute;
using liberty::Group;

std::string where(int line) { return "line " + std::to_string(line) + ": "; }

const Attribute& need(const Group& group, const std::string& name) {
  const Attribute* attribute = group.attribute(name);
  if (!attribute) {
    std::string label = group.type + (group.names.empty() ? "" : " '" + group.names.front() + "'");
    throw Error(where(group.line) + label + " has no " + name);
  }
  return *attribute;
}

const std::string& text(const Group& group, const std::string& name) {
  const Attribute& attribute = need(group, name);
  if (attribute.complex || attribute.values.size() != 1)
    throw Error(where(attribute.line) + name + " must be a single value");
  return attribute.values.front();
}

double value(const Group& group, const std::string& name) { return liberty::number(need(group, name)); }

double percent(const Group& group, const std::string& name) {
  const Attribute& attribute = need(group, name);
  double number = liberty::number(attribute);
  if (!(number > 0 && number < 100))
    throw Error(where(attribute.line) + name + " is " + attribute.values.front() + ", outside 0 to 100 %");
  return number / 100;
}

// Scale of an SI prefix, or false when unknown
bool prefix_scale(char prefix, double& scale) {
  switch (prefix) {
    case 'f': scale = 1e-15; return true;
    case 'p': scale = 1e-12; return true;
    case 'n': scale = 1e-9; return true;
    case 'u': scale = 1e-6; return true;
    case 'm': scale = 1e-3; return true;
    case 'k': case 'K': scale = 1e3; return true;
    case 'M': scale = 1e6; return true;
    case 'G': scale = 1e9; return true;
    default: return false;
  }
}

bool same_letters(const std::string& a, const std::string& b) {
  if (a.size() != b.size()) return false;
  for (size_t i = 0; i < a.size(); ++i)
    if (std::tolower(static_cast<unsigned char>(a[i])) != std::tolower(static_cast<unsigned char>(b[i]))) return false;
  return true;
}

// Scale in SI of a unit such as "1ns" or "1kohm". The prefix is case
// sensitive and the base is not.
double unit_scale(const std::string& unit, const std::string& base, int line, const std::string& name,
                  const std::string& shown = "") {
  auto bad = [&]() -> Error {
    return Error(where(line) + "unknown " + name + " '" + (shown.empty() ? unit : shown) +
                 "' (expected a unit of " + base + ")");
  };

  double count = 0;
  auto [end, error] = std::from_chars(unit.data(), unit.data() + unit.size(), count);
  if (error != std::errc() || !std::isfinite(count) || !(count > 0)) throw bad();
  std::string rest(end, unit.data() + unit.size());
  while (!rest.empty() && rest.front() == ' ') rest.erase(rest.begin());

  if (same_letters(rest, base)) return count;
  double scale = 0;
  if (rest.size() == base.size() + 1 && prefix_scale(rest.front(), scale) && same_letters(rest.substr(1), base))
    return count * scale;
  throw bad();
}

double read_time_unit(const Group& library, std::string& text_out) {
  const Attribute& attribute = need(library, "time_unit");
  text_out = text(library, "time_unit");
  return unit_scale(text_out, "s", attribute.line, "time_unit");
}

double read_capacitance_unit(const Group& library, double& count, std::string& text_out) {
  const Attribute& attribute = need(library, "capacitive_load_unit");
  if (!attribute.complex || attribute.values.size() != 2)
    throw Error(where(attribute.line) + "capacitive_load_unit must be (number, unit)");
  count = liberty::number({attribute.name, {attribute.values[0]}, false, attribute.line});
  if (!(count > 0)) throw Error(where(attribute.line) + "capacitive_load_unit must be positive");
  text_out = attribute.values[1];
  return count * unit_scale("1" + text_out, "f", attribute.line, "capacitive_load_unit", text_out);
}

void check_increasing(const std::vector<double>& items, const Attribute& attribute) {
  if (items.empty()) throw Error(where(attribute.line) + attribute.name + " is empty");
  for (size_t i = 1; i < items.size(); ++i)
    if (!(items[i] > items[i - 1])) throw Error(where(attribute.line) + attribute.name + " is not increasing");
}

// Index of a table from the table itself or else from its template
const Attribute& table_index(const Group& library, const Group& table, const std::string& name) {
  if (const Attribute* own = table.attribute(name)) return *own;
  std::string label = table.names.empty() ? "" : table.names.front();
  const Group* pattern = library.child("lu_table_template", label);
  if (pattern) {
    if (const Attribute* shared = pattern->attribute(name)) return *shared;
  }
  throw Error(where(table.line) + table.type + " has no " + name + " and its template '" + label + "' has none");
}

// Check the variables of the template a table names
void check_variables(const Group& library, const Group& table, const std::string& first, const std::string& second) {
  std::string label = table.names.empty() ? "" : table.names.front();
  const Group* pattern = library.child("lu_table_template", label);
  if (!pattern) throw Error(where(table.line) + "template '" + label + "' of " + table.type + " is not declared");
  const Attribute* variable_1 = pattern->attribute("variable_1");
  const Attribute* variable_2 = pattern->attribute("variable_2");
  if (!variable_1 || !variable_2 || variable_1->values.front() != first || variable_2->values.front() != second)
    throw Error(where(pattern->line) + "template '" + label + "' must have variable_1 " + first + " and variable_2 " +
                second);
}

// Transition and load indices of a timing table, in the library's units
std::pair<std::vector<double>, std::vector<double>> read_table_index(const Group& library, const Group& table) {
  check_variables(library, table, "input_net_transition", "total_output_net_capacitance");
  const Attribute& index_1 = table_index(library, table, "index_1");
  const Attribute& index_2 = table_index(library, table, "index_2");
  std::vector<double> rows = liberty::numbers(index_1);
  std::vector<double> columns = liberty::numbers(index_2);
  check_increasing(rows, index_1);
  check_increasing(columns, index_2);
  return {rows, columns};
}

DriverWaveform read_driver_waveform(const Group& library, double time_unit) {
  std::vector<const Group*> groups = library.children("normalized_driver_waveform");
  if (groups.empty()) throw Error(where(library.line) + "library has no normalized_driver_waveform");
  if (groups.size() > 1)
    throw Error(where(groups[1]->line) + "more than one normalized_driver_waveform; only one is supported");
  const Group& group = *groups.front();
  check_variables(library, group, "input_net_transition", "normalized_voltage");

  DriverWaveform waveform;
  if (const Attribute* name = group.attribute("driver_waveform_name")) waveform.name = name->values.front();

  // index in library units
  const Attribute& index_1 = table_index(library, group, "index_1");
  const Attribute& index_2 = table_index(library, group, "index_2");
  std::vector<double> transitions = liberty::numbers(index_1);
  waveform.voltages = liberty::numbers(index_2);
  check_increasing(transitions, index_1);
  check_increasing(waveform.voltages, index_2);
  if (!(transitions.front() > 0)) throw Error(where(index_1.line) + "driver waveform transitions must be positive");
  if (waveform.voltages.front() < 0 || waveform.voltages.back() > 1)
    throw Error(where(index_2.line) + "driver waveform voltages must lie between 0 and 1");

  // times row by row
  const Attribute& values = need(group, "values");
  std::vector<double> flat = liberty::numbers(values);
  size_t columns = waveform.voltages.size();
  if (flat.size() != transitions.size() * columns)
    throw Error(where(values.line) + "driver waveform has " + std::to_string(flat.size()) + " values, expected " +
                std::to_string(transitions.size() * columns));
  for (size_t row = 0; row < transitions.size(); ++row) {
    waveform.transitions.push_back(transitions[row] * time_unit);
    std::vector<double> times;
    for (size_t column = 0; column < columns; ++column) {
      times.push_back(flat[row * columns + column] * time_unit);
      if (column > 0 && times[column] < times[column - 1])
        throw Error(where(values.line) + "driver waveform times decrease in row " + std::to_string(row + 1));
    }
    waveform.times.push_back(std::move(times));
  }
  return waveform;
}

bool close(const std::vector<double>& a, const std::vector<double>& b) {
  if (a.size() != b.size()) return false;
  for (size_t i = 0; i < a.size(); ++i)
    if (std::fabs(a[i] - b[i]) > 1e-9 * std::max(std::fabs(a[i]), std::fabs(b[i]))) return false;
  return true;
}

// Pins of a cell, including those inside bus and bundle groups
void collect_pins(const Group& group, std::vector<const Group*>& pins) {
  for (const Group& child : group.groups) {
    if (child.type == "pin") pins.push_back(&child);
    if (child.type == "bus" || child.type == "bundle") collect_pins(child, pins);
  }
}

}  // namespace

std::vector<std::pair<double, double>> DriverWaveform::edge(double transition) const {
  if (transitions.empty() || times.size() != transitions.size())
    throw Error("driver waveform '" + name + "' has no table");
  if (!std::isfinite(transition) || !(transition > 0))
    throw Error("driver waveform needs a positive transition, got " + std::to_string(transition));

  // row at this transition
  std::vector<double> row;
  if (transition <= transitions.front() || transition >= transitions.back()) {
    size_t nearest = transition <= transitions.front() ? 0 : transitions.size() - 1;
    double scale = transition / transitions[nearest];
    for (double time : times[nearest]) row.push_back(time * scale);
  } else {
    size_t upper = std::upper_bound(transitions.begin(), transitions.end(), transition) - transitions.begin();
    size_t lower = upper - 1;
    double weight = (transition - transitions[lower]) / (transitions[upper] - transitions[lower]);
    for (size_t column = 0; column < voltages.size(); ++column)
      row.push_back((1 - weight) * times[lower][column] + weight * times[upper][column]);
  }

  std::vector<std::pair<double, double>> points;
  for (size_t column = 0; column < voltages.size(); ++column) points.emplace_back(row[column], voltages[column]);
  return points;
}

std::vector<double> Header::thresholds() const {
  std::vector<double> all = {input_threshold_rise, input_threshold_fall, output_threshold_rise, output_threshold_fall,
                             slew_lower_rise,      slew_upper_rise,      slew_lower_fall,       slew_upper_fall};
  std::sort(all.begin(), all.end());
  all.erase(std::unique(all.begin(), all.end()), all.end());
  return all;
}

namespace {

// Errors name the file in front of the line
template <typename Read>
auto with_source(const Group& library, Read read) {
  try {
    return read();
  } catch (const Error& error) {
    if (library.source.empty()) throw;
    throw Error(library.source + ": " + error.what());
  }
}

Header read_header_lines(const Group& library) {
  if (library.type != "library" || library.names.empty())
    throw Error(where(library.line) + "expected a named library group, found '" + library.type + "'");

  Header header;
  header.library = library.names.front();

  header.delay_model = text(library, "delay_model");
  if (header.delay_model != "table_lookup")
    throw Error(where(need(library, "delay_model").line) + "delay_model is '" + header.delay_model +
                "', only table_lookup is supported");

  // units
  header.time_unit = read_time_unit(library, header.time_unit_text);
  header.capacitance_unit =
      read_capacitance_unit(library, header.capacitive_load_value, header.capacitive_load_text);
  struct OtherUnit {
    const char* name;
    const char* base;
    std::string* text;
  };
  for (const OtherUnit& unit : {OtherUnit{"voltage_unit", "V", &header.voltage_unit_text},
                                OtherUnit{"current_unit", "A", &header.current_unit_text},
                                OtherUnit{"leakage_power_unit", "W", &header.leakage_power_unit_text},
                                OtherUnit{"pulling_resistance_unit", "ohm", &header.pulling_resistance_unit_text}}) {
    *unit.text = text(library, unit.name);
    unit_scale(*unit.text, unit.base, need(library, unit.name).line, unit.name);
  }

  // operating point
  header.operating_conditions = text(library, "default_operating_conditions");
  const Group* conditions = library.child("operating_conditions", header.operating_conditions);
  if (!conditions)
    throw Error(where(need(library, "default_operating_conditions").line) + "operating_conditions '" +
                header.operating_conditions + "' is not defined");
  header.voltage = value(*conditions, "voltage");
  header.process = value(*conditions, "process");
  header.temperature = value(*conditions, "temperature");
  header.tree_type = text(*conditions, "tree_type");
  if (!(header.voltage > 0)) throw Error(where(need(*conditions, "voltage").line) + "voltage must be positive");
  header.nom_voltage = value(library, "nom_voltage");
  header.nom_process = value(library, "nom_process");
  header.nom_temperature = value(library, "nom_temperature");
  if (!(header.nom_voltage > 0)) throw Error(where(need(library, "nom_voltage").line) + "nom_voltage must be positive");

  // thresholds
  header.input_threshold_rise = percent(library, "input_threshold_pct_rise");
  header.input_threshold_fall = percent(library, "input_threshold_pct_fall");
  header.output_threshold_rise = percent(library, "output_threshold_pct_rise");
  header.output_threshold_fall = percent(library, "output_threshold_pct_fall");
  header.slew_lower_rise = percent(library, "slew_lower_threshold_pct_rise");
  header.slew_upper_rise = percent(library, "slew_upper_threshold_pct_rise");
  header.slew_lower_fall = percent(library, "slew_lower_threshold_pct_fall");
  header.slew_upper_fall = percent(library, "slew_upper_threshold_pct_fall");
  if (!(header.slew_lower_rise < header.slew_upper_rise))
    throw Error(where(need(library, "slew_upper_threshold_pct_rise").line) +
                "slew_upper_threshold_pct_rise must exceed slew_lower_threshold_pct_rise");
  if (!(header.slew_lower_fall < header.slew_upper_fall))
    throw Error(where(need(library, "slew_upper_threshold_pct_fall").line) +
                "slew_upper_threshold_pct_fall must exceed slew_lower_threshold_pct_fall");

  // Liberty takes 1 when the derate is absent
  if (const Attribute* derate = library.attribute("slew_derate_from_library")) {
    header.slew_derate = liberty::number(*derate);
    if (!(header.slew_derate > 0 && header.slew_derate <= 1))
      throw Error(where(derate->line) + "slew_derate_from_library is " + derate->values.front() +
                  ", outside (0, 1]");
  }

  // supply names
  for (const Attribute& attribute : library.attributes) {
    if (attribute.name != "voltage_map") continue;
    if (!attribute.complex || attribute.values.size() != 2)
      throw Error(where(attribute.line) + "voltage_map must be (name, voltage)");
    double volts = liberty::number({attribute.name, {attribute.values[1]}, false, attribute.line});
    header.voltage_map.emplace_back(attribute.values[0], volts);
  }
  if (header.voltage_map.empty()) throw Error(where(library.line) + "library has no voltage_map");

  header.driver_waveform = read_driver_waveform(library, header.time_unit);
  return header;
}

CellIndex read_cell_index_lines(const Group& library, const std::string& cell) {
  std::string ignored;
  double count = 0;
  double time_unit = read_time_unit(library, ignored);
  double capacitance_unit = read_capacitance_unit(library, count, ignored);

  const Group* group = library.child("cell", cell);
  if (!group) throw Error("cell '" + cell + "' is not in the library");
  std::vector<const Group*> pins;
  collect_pins(*group, pins);

  // every delay and transition table must share one index
  std::vector<double> transition, load;
  std::string first;
  bool has_delay = false;
  for (const Group* pin : pins) {
    for (const Group* timing : pin->children("timing")) {
      for (const Group& table : timing->groups) {
        if (table.type != "cell_rise" && table.type != "cell_fall" && table.type != "rise_transition" &&
            table.type != "fall_transition")
          continue;

        // A table on the built-in scalar template has one value and no index
        if (!table.names.empty() && table.names.front() == "scalar") continue;
        auto [rows, columns] = read_table_index(library, table);

        std::string pin_name = pin->names.empty() ? "?" : pin->names.front();
        std::string label = table.type + " of pin " + pin_name + " at line " + std::to_string(table.line);
        if (first.empty()) {
          transition = rows;
          load = columns;
          first = label;
        } else if (!close(rows, transition) || !close(columns, load)) {
          throw Error("cell '" + cell + "': index of " + label + " differs from " + first);
        }
        if (table.type == "cell_rise" || table.type == "cell_fall") has_delay = true;
      }
    }
  }
  if (!has_delay) throw Error("cell '" + cell + "' has no cell_rise or cell_fall table");

  CellIndex index;
  for (double item : transition) index.transition.push_back(item * time_unit);
  for (double item : load) index.load.push_back(item * capacitance_unit);
  if (!(index.transition.front() > 0)) throw Error("cell '" + cell + "': transition index must be positive");
  if (index.load.front() < 0) throw Error("cell '" + cell + "': load index must not be negative");
  return index;
}

}  // namespace

Header read_header(const Group& library) {
  return with_source(library, [&] { return read_header_lines(library); });
}

CellIndex read_cell_index(const Group& library, const std::string& cell) {
  return with_source(library, [&] { return read_cell_index_lines(library, cell); });
}

Table read_timing_table(const Group& library, const Group& table) {
  return with_source(library, [&] {
    std::string ignored;
    double count = 0;
    double time_unit = read_time_unit(library, ignored);
    double capacitance_unit = read_capacitance_unit(library, count, ignored);
    auto [rows, columns] = read_table_index(library, table);

    // one quoted row a transition, one value a load
    const Attribute& values = need(table, "values");
    if (values.values.size() != rows.size())
      throw Error(where(values.line) + table.type + " has " + std::to_string(values.values.size()) + " rows, expected " +
                  std::to_string(rows.size()));
    Table result;
    for (double row : rows) result.transition.push_back(row * time_unit);
    for (double column : columns) result.load.push_back(column * capacitance_unit);
    for (const std::string& row : values.values) {
      std::vector<double> items = liberty::numbers({values.name, {row}, false, values.line});
      if (items.size() != columns.size())
        throw Error(where(values.line) + table.type + " has a row of " + std::to_string(items.size()) +
                    " values, expected " + std::to_string(columns.size()));
      for (double& item : items) item *= time_unit;
      result.values.push_back(items);
    }
    return result;
  });
}

EcsmTables read_ecsm_set(const Group& library, const Group& transition_table) {
  Table index = read_timing_table(library, transition_table);
  return with_source(library, [&] {
    auto sets = transition_table.children("ecsm_waveform_set");
    if (sets.size() != 1)
      throw Error(where(transition_table.line) + transition_table.type + " has " + std::to_string(sets.size()) +
                  " ecsm_waveform_set groups, expected one");
    const Group& set = *sets.front();
    std::string ignored;
    double time_unit = read_time_unit(library, ignored);

    // thresholds from the set or its template
    const Attribute& index_1 = table_index(library, set, "index_1");
    EcsmTables result;
    result.thresholds = liberty::numbers(index_1);
    check_increasing(result.thresholds, index_1);
    if (!(result.thresholds.front() > 0 && result.thresholds.back() < 1))
      throw Error(where(index_1.line) + "ecsm_waveform_set thresholds must lie between 0 and 1");

    // one row of times an entry, transitions outer
    const Attribute& values = need(set, "values");
    size_t entries = index.transition.size() * index.load.size();
    if (values.values.size() != entries)
      throw Error(where(values.line) + "ecsm_waveform_set has " + std::to_string(values.values.size()) +
                  " rows, expected " + std::to_string(entries));
    Table empty{index.transition, index.load,
                std::vector<std::vector<double>>(index.transition.size(), std::vector<double>(index.load.size()))};
    result.times.assign(result.thresholds.size(), empty);
    for (size_t row = 0; row < entries; ++row) {
      std::vector<double> items = liberty::numbers({values.name, {values.values[row]}, false, values.line});
      if (items.size() != result.thresholds.size())
        throw Error(where(values.line) + "ecsm_waveform_set has a row of " + std::to_string(items.size()) +
                    " times, expected " + std::to_string(result.thresholds.size()));
      for (size_t k = 0; k < items.size(); ++k)
        result.times[k].values[row / index.load.size()][row % index.load.size()] = items[k] * time_unit;
    }
    return result;
  });
}

std::string kit_liberty_path(const std::string& pdk_root, const std::string& kit, const std::string& library,
                             const std::string& corner) {
  if (kit != "sky130A") throw Error("unknown kit '" + kit + "' (the only kit is sky130A)");
  if (pdk_root.empty()) throw Error("PDK root is empty (set PDK_ROOT)");
  if (library.empty() || corner.empty()) throw Error("library and corner must be named");
  std::string path = pdk_root + "/" + kit + "/libs.ref/" + library + "/lib/" + library + "__" + corner + ".lib";
  std::error_code error;
  if (!std::filesystem::is_regular_file(path, error)) throw Error("Liberty file not found: " + path);
  return path;
}

}  // namespace zulu
