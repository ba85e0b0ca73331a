// Liberty writer
#include "liberty/writer.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>

#include "core/types.h"

namespace zulu {

namespace {

std::string number(double value, const std::string& what) {
  if (!std::isfinite(value)) throw Error("cannot write " + what + ": value is not finite");
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.10g", value);
  return buffer;
}

std::string quoted(const std::string& text, const std::string& what) {
  if (text.find_first_of("\"\\\n") != std::string::npos)
    throw Error("cannot write " + what + " '" + text + "': quotes, backslashes and newlines are not allowed");
  return "\"" + text + "\"";
}

std::string joined(const std::vector<double>& items, double unit, const std::string& what) {
  std::string line;
  for (size_t i = 0; i < items.size(); ++i) {
    if (i > 0) line += ", ";
    line += number(items[i] / unit, what);
  }
  return line;
}

std::string placeholder_index(size_t count) {
  std::string line;
  for (size_t i = 1; i <= count; ++i) line += (i > 1 ? ", " : "") + std::to_string(i);
  return line;
}

bool contains(const std::vector<std::string>& names, const std::string& name) {
  return std::find(names.begin(), names.end(), name) != names.end();
}

void check_axis(const std::vector<double>& axis, bool allow_zero, const std::string& what) {
  if (axis.empty()) throw Error(what + " is empty");
  for (size_t i = 0; i < axis.size(); ++i) {
    number(axis[i], what);
    if (i > 0 && !(axis[i] > axis[i - 1])) throw Error(what + " is not increasing");
  }
  if (allow_zero ? axis.front() < 0 : !(axis.front() > 0))
    throw Error(what + (allow_zero ? " has a negative entry" : " must be positive"));
}

}  // namespace

void check_table(const Table& table, const std::string& label) {
  check_axis(table.transition, false, label + " transition index");
  check_axis(table.load, true, label + " load index");
  size_t rows = table.transition.size();
  size_t columns = table.load.size();
  if (table.values.size() != rows)
    throw Error(label + " has " + std::to_string(table.values.size()) + " rows, expected " + std::to_string(rows));
  for (const std::vector<double>& row : table.values) {
    if (row.size() != columns)
      throw Error(label + " has a row of " + std::to_string(row.size()) + " values, expected " +
                  std::to_string(columns));
    for (double value : row)
      if (!std::isfinite(value)) throw Error(label + " has a value that is not finite");
  }
}

namespace {

class Writer {
 public:
  Writer(const Header& header) : header_(header) {}

  std::string run(const std::string& library_name, const std::vector<CellSpec>& cells,
                  const std::vector<std::string>& comment_lines) {
    check_header();
    for (const CellSpec& cell : cells) write_cell(cell);

    std::ostringstream out;
    if (!comment_lines.empty()) {
      out << "/*\n";
      for (const std::string& line : comment_lines) {
        if (line.find("*/") != std::string::npos || line.find('\n') != std::string::npos)
          throw Error("comment line '" + line + "' must not hold '*/' or a newline");
        out << (line.empty() ? " *" : " * " + line) << "\n";
      }
      out << " */\n";
    }
    out << "library (" << quoted(library_name, "library name") << ") {\n";
    write_library_attributes(out);
    write_templates(out);
    write_driver_waveform(out);
    out << cells_.str();
    out << "}\n";
    return out.str();
  }

 private:
  void check_header() {
    if (header_.delay_model != "table_lookup")
      throw Error("cannot write delay_model '" + header_.delay_model + "', only table_lookup");
    if (!(header_.time_unit > 0) || !(header_.capacitance_unit > 0) || header_.time_unit_text.empty() ||
        header_.capacitive_load_text.empty())
      throw Error("cannot write a library without time and capacitance units");
    if (header_.voltage_unit_text.empty() || header_.current_unit_text.empty() ||
        header_.leakage_power_unit_text.empty() || header_.pulling_resistance_unit_text.empty())
      throw Error("cannot write a library without voltage, current, power and resistance units");
    if (header_.operating_conditions.empty()) throw Error("cannot write a library without operating conditions");
    if (header_.voltage_map.empty()) throw Error("cannot write a library without a voltage_map");
    const DriverWaveform& waveform = header_.driver_waveform;
    if (waveform.transitions.empty() || waveform.voltages.empty() ||
        waveform.times.size() != waveform.transitions.size())
      throw Error("cannot write a library without a driver waveform table");
  }

  void write_library_attributes(std::ostream& out) {
    const Header& h = header_;
    out << "  delay_model : table_lookup;\n";
    out << "  time_unit : " << quoted(h.time_unit_text, "time_unit") << ";\n";
    out << "  voltage_unit : " << quoted(h.voltage_unit_text, "voltage_unit") << ";\n";
    out << "  current_unit : " << quoted(h.current_unit_text, "current_unit") << ";\n";
    out << "  leakage_power_unit : " << quoted(h.leakage_power_unit_text, "leakage_power_unit") << ";\n";
    out << "  pulling_resistance_unit : " << quoted(h.pulling_resistance_unit_text, "pulling_resistance_unit")
        << ";\n";
    out << "  capacitive_load_unit (" << number(h.capacitive_load_value, "capacitive_load_unit") << ", "
        << quoted(h.capacitive_load_text, "capacitive_load_unit") << ");\n";

    // nominal and operating point
    out << "  nom_process : " << number(h.nom_process, "nom_process") << ";\n";
    out << "  nom_temperature : " << number(h.nom_temperature, "nom_temperature") << ";\n";
    out << "  nom_voltage : " << number(h.nom_voltage, "nom_voltage") << ";\n";
    out << "  operating_conditions (" << quoted(h.operating_conditions, "operating_conditions") << ") {\n";
    out << "    process : " << number(h.process, "process") << ";\n";
    out << "    temperature : " << number(h.temperature, "temperature") << ";\n";
    out << "    voltage : " << number(h.voltage, "voltage") << ";\n";
    if (!h.tree_type.empty()) out << "    tree_type : " << quoted(h.tree_type, "tree_type") << ";\n";
    out << "  }\n";
    out << "  default_operating_conditions : " << quoted(h.operating_conditions, "operating_conditions") << ";\n";

    // thresholds in percent
    struct Threshold {
      const char* name;
      double fraction;
    };
    for (const Threshold& threshold : {Threshold{"input_threshold_pct_rise", h.input_threshold_rise},
                                       Threshold{"input_threshold_pct_fall", h.input_threshold_fall},
                                       Threshold{"output_threshold_pct_rise", h.output_threshold_rise},
                                       Threshold{"output_threshold_pct_fall", h.output_threshold_fall},
                                       Threshold{"slew_lower_threshold_pct_rise", h.slew_lower_rise},
                                       Threshold{"slew_upper_threshold_pct_rise", h.slew_upper_rise},
                                       Threshold{"slew_lower_threshold_pct_fall", h.slew_lower_fall},
                                       Threshold{"slew_upper_threshold_pct_fall", h.slew_upper_fall}}) {
      if (!(threshold.fraction > 0 && threshold.fraction < 1))
        throw Error(std::string("cannot write ") + threshold.name + ": fraction must lie between 0 and 1");
      out << "  " << threshold.name << " : " << number(threshold.fraction * 100, threshold.name) << ";\n";
    }
    if (!(h.slew_derate > 0 && h.slew_derate <= 1))
      throw Error("cannot write slew_derate_from_library " + number(h.slew_derate, "slew_derate_from_library"));
    out << "  slew_derate_from_library : " << number(h.slew_derate, "slew_derate_from_library") << ";\n";

    for (const auto& [name, volts] : h.voltage_map)
      out << "  voltage_map (" << quoted(name, "voltage_map") << ", " << number(volts, "voltage_map") << ");\n";
  }

  void write_templates(std::ostream& out) {
    for (const auto& [rows, columns] : delay_templates_) {
      out << "  lu_table_template (" << delay_template(rows, columns) << ") {\n";
      out << "    variable_1 : input_net_transition;\n";
      out << "    variable_2 : total_output_net_capacitance;\n";
      out << "    index_1 (\"" << placeholder_index(rows) << "\");\n";
      out << "    index_2 (\"" << placeholder_index(columns) << "\");\n";
      out << "  }\n";
    }
    for (size_t count : ecsm_templates_) {
      out << "  lu_table_template (" << ecsm_template(count) << ") {\n";
      out << "    variable_1 : normalized_voltage;\n";
      out << "    index_1 (\"" << placeholder_index(count) << "\");\n";
      out << "  }\n";
    }
    const DriverWaveform& waveform = header_.driver_waveform;
    out << "  lu_table_template (driver_waveform_template) {\n";
    out << "    variable_1 : input_net_transition;\n";
    out << "    variable_2 : normalized_voltage;\n";
    out << "    index_1 (\"" << placeholder_index(waveform.transitions.size()) << "\");\n";
    out << "    index_2 (\"" << placeholder_index(waveform.voltages.size()) << "\");\n";
    out << "  }\n";
  }

  void write_driver_waveform(std::ostream& out) {
    const DriverWaveform& waveform = header_.driver_waveform;
    check_axis(waveform.transitions, false, "driver waveform transitions");
    check_axis(waveform.voltages, true, "driver waveform voltages");
    out << "  normalized_driver_waveform (driver_waveform_template) {\n";
    if (!waveform.name.empty())
      out << "    driver_waveform_name : " << quoted(waveform.name, "driver_waveform_name") << ";\n";
    out << "    index_1 (\"" << joined(waveform.transitions, header_.time_unit, "driver waveform") << "\");\n";
    out << "    index_2 (\"" << joined(waveform.voltages, 1, "driver waveform") << "\");\n";
    std::vector<std::string> rows;
    for (const std::vector<double>& times : waveform.times) {
      if (times.size() != waveform.voltages.size())
        throw Error("driver waveform row has " + std::to_string(times.size()) + " times, expected " +
                    std::to_string(waveform.voltages.size()));
      rows.push_back(joined(times, header_.time_unit, "driver waveform"));
    }
    write_values(out, "    ", rows);
    out << "  }\n";
  }

  static void write_values(std::ostream& out, const std::string& indent, const std::vector<std::string>& rows) {
    out << indent << "values (";
    for (size_t i = 0; i < rows.size(); ++i) {
      if (i > 0) out << ", \\\n" << indent << "        ";
      out << "\"" << rows[i] << "\"";
    }
    out << ");\n";
  }

  static std::string delay_template(size_t rows, size_t columns) {
    return "delay_" + std::to_string(rows) + "x" + std::to_string(columns);
  }

  static std::string ecsm_template(size_t count) { return "ecsm_" + std::to_string(count); }

  void write_cell(const CellSpec& cell) {
    if (cell.name.empty()) throw Error("cannot write a cell without a name");
    if (!(cell.area >= 0)) throw Error("cell '" + cell.name + "': area must not be negative");

    std::vector<std::string> pg_names, pin_names;
    for (const PgPin& pg_pin : cell.pg_pins) pg_names.push_back(pg_pin.name);
    for (const PinSpec& pin : cell.pins) pin_names.push_back(pin.name);

    std::ostream& out = cells_;
    out << "  cell (" << quoted(cell.name, "cell name") << ") {\n";
    out << "    area : " << number(cell.area, "area of " + cell.name) << ";\n";
    if (!header_.driver_waveform.name.empty()) {
      std::string name = quoted(header_.driver_waveform.name, "driver_waveform_name");
      out << "    driver_waveform_rise : " << name << ";\n";
      out << "    driver_waveform_fall : " << name << ";\n";
    }

    // supply pins
    for (const PgPin& pg_pin : cell.pg_pins) {
      std::string label = "cell '" + cell.name + "' pg_pin '" + pg_pin.name + "'";
      if (pg_pin.name.empty() || pg_pin.type.empty()) throw Error(label + " needs a name and a pg_type");
      bool mapped = std::any_of(header_.voltage_map.begin(), header_.voltage_map.end(),
                                [&](const auto& entry) { return entry.first == pg_pin.voltage_name; });
      if (!mapped) throw Error(label + ": voltage_name '" + pg_pin.voltage_name + "' is not in the voltage_map");
      out << "    pg_pin (" << quoted(pg_pin.name, "pg_pin") << ") {\n";
      out << "      pg_type : " << quoted(pg_pin.type, "pg_type") << ";\n";
      out << "      voltage_name : " << quoted(pg_pin.voltage_name, "voltage_name") << ";\n";
      out << "    }\n";
    }

    for (const PinSpec& pin : cell.pins) write_pin(cell, pin, pg_names, pin_names);
    out << "  }\n";
  }

  void write_pin(const CellSpec& cell, const PinSpec& pin, const std::vector<std::string>& pg_names,
                 const std::vector<std::string>& pin_names) {
    std::string label = "cell '" + cell.name + "' pin '" + pin.name + "'";
    if (pin.name.empty()) throw Error("cell '" + cell.name + "' has a pin without a name");
    if (pin.direction != "input" && pin.direction != "output" && pin.direction != "inout" &&
        pin.direction != "internal")
      throw Error(label + ": unknown direction '" + pin.direction + "'");

    std::ostream& out = cells_;
    out << "    pin (" << quoted(pin.name, "pin") << ") {\n";
    out << "      direction : " << pin.direction << ";\n";
    if (!pin.function.empty()) out << "      function : " << quoted(pin.function, "function") << ";\n";
    for (const auto& [attribute, name] :
         {std::pair<const char*, const std::string&>{"related_power_pin", pin.related_power},
          std::pair<const char*, const std::string&>{"related_ground_pin", pin.related_ground}}) {
      if (name.empty()) continue;
      if (!contains(pg_names, name)) throw Error(label + ": " + attribute + " '" + name + "' is not a pg_pin");
      out << "      " << attribute << " : " << quoted(name, attribute) << ";\n";
    }

    // loads in library units
    struct Limit {
      const char* name;
      const std::optional<double>& value;
      double unit;
    };
    for (const Limit& limit : {Limit{"capacitance", pin.capacitance, header_.capacitance_unit},
                               Limit{"rise_capacitance", pin.rise_capacitance, header_.capacitance_unit},
                               Limit{"fall_capacitance", pin.fall_capacitance, header_.capacitance_unit},
                               Limit{"max_capacitance", pin.max_capacitance, header_.capacitance_unit},
                               Limit{"max_transition", pin.max_transition, header_.time_unit}}) {
      if (!limit.value) continue;
      std::string what = label + " " + limit.name;
      std::string text = number(*limit.value / limit.unit, what);
      if (*limit.value < 0) throw Error(what + " must not be negative");
      out << "      " << limit.name << " : " << text << ";\n";
    }

    for (const TimingArc& arc : pin.timing) write_arc(label, arc, pin_names);
    out << "    }\n";
  }

  void write_arc(const std::string& pin_label, const TimingArc& arc, const std::vector<std::string>& pin_names) {
    std::string label = pin_label + " arc from '" + arc.related_pin + "'";
    if (!contains(pin_names, arc.related_pin)) throw Error(label + ": related_pin is not a pin of the cell");
    if (arc.sense != "positive_unate" && arc.sense != "negative_unate" && arc.sense != "non_unate")
      throw Error(label + ": unknown timing_sense '" + arc.sense + "'");
    if (!arc.cell_rise && !arc.cell_fall && !arc.rise_transition && !arc.fall_transition)
      throw Error(label + " has no table");
    if (arc.ecsm_rise && !arc.rise_transition) throw Error(label + ": ECSM rise set needs a rise_transition table");
    if (arc.ecsm_fall && !arc.fall_transition) throw Error(label + ": ECSM fall set needs a fall_transition table");

    std::ostream& out = cells_;
    out << "      timing () {\n";
    out << "        related_pin : " << quoted(arc.related_pin, "related_pin") << ";\n";
    out << "        timing_sense : " << arc.sense << ";\n";
    out << "        timing_type : combinational;\n";
    if (!arc.when.empty()) out << "        when : " << quoted(arc.when, "when") << ";\n";
    if (!arc.sdf_cond.empty()) out << "        sdf_cond : " << quoted(arc.sdf_cond, "sdf_cond") << ";\n";
    write_table(label, "cell_rise", arc.cell_rise, nullptr);
    write_table(label, "cell_fall", arc.cell_fall, nullptr);
    write_table(label, "rise_transition", arc.rise_transition, arc.ecsm_rise ? &*arc.ecsm_rise : nullptr);
    write_table(label, "fall_transition", arc.fall_transition, arc.ecsm_fall ? &*arc.ecsm_fall : nullptr);
    out << "      }\n";
  }

  void write_table(const std::string& arc_label, const std::string& type, const std::optional<Table>& table,
                   const EcsmSet* ecsm) {
    if (!table) return;
    std::string label = arc_label + " " + type;
    check_table(*table, label);
    size_t rows = table->transition.size();
    size_t columns = table->load.size();
    std::vector<std::string> lines;
    for (const std::vector<double>& row : table->values) lines.push_back(joined(row, header_.time_unit, label));

    std::pair<size_t, size_t> size{rows, columns};
    if (std::find(delay_templates_.begin(), delay_templates_.end(), size) == delay_templates_.end())
      delay_templates_.push_back(size);

    std::ostream& out = cells_;
    out << "        " << type << " (" << delay_template(rows, columns) << ") {\n";
    out << "          index_1 (\"" << joined(table->transition, header_.time_unit, label) << "\");\n";
    out << "          index_2 (\"" << joined(table->load, header_.capacitance_unit, label) << "\");\n";
    write_values(out, "          ", lines);
    if (ecsm) write_ecsm(label, *table, *ecsm);
    out << "        }\n";
  }

  // One row of crossing times per (transition, load) entry, row-major
  void write_ecsm(const std::string& table_label, const Table& table, const EcsmSet& ecsm) {
    std::string label = table_label + " ECSM set";
    if (ecsm.thresholds.empty()) throw Error(label + " has no thresholds");
    for (size_t i = 0; i < ecsm.thresholds.size(); ++i) {
      double threshold = ecsm.thresholds[i];
      if (!(threshold > 0 && threshold < 1)) throw Error(label + ": threshold " + number(threshold, label) +
                                                         " must lie between 0 and 1");
      if (i > 0 && !(threshold > ecsm.thresholds[i - 1])) throw Error(label + ": thresholds are not increasing");
    }
    if (ecsm.times.size() != table.transition.size())
      throw Error(label + " has " + std::to_string(ecsm.times.size()) + " transitions, expected " +
                  std::to_string(table.transition.size()));

    std::vector<std::string> lines;
    for (const auto& by_load : ecsm.times) {
      if (by_load.size() != table.load.size())
        throw Error(label + " has " + std::to_string(by_load.size()) + " loads, expected " +
                    std::to_string(table.load.size()));
      for (const std::vector<double>& times : by_load) {
        if (times.size() != ecsm.thresholds.size())
          throw Error(label + " has " + std::to_string(times.size()) + " times at a point, expected " +
                      std::to_string(ecsm.thresholds.size()));
        lines.push_back(joined(times, header_.time_unit, label));
      }
    }

    size_t count = ecsm.thresholds.size();
    if (std::find(ecsm_templates_.begin(), ecsm_templates_.end(), count) == ecsm_templates_.end())
      ecsm_templates_.push_back(count);

    std::ostream& out = cells_;
    out << "          ecsm_waveform_set (" << ecsm_template(count) << ") {\n";
    out << "            index_1 (\"" << joined(ecsm.thresholds, 1, label) << "\");\n";
    write_values(out, "            ", lines);
    out << "          }\n";
  }

  const Header& header_;
  std::ostringstream cells_;
  std::vector<std::pair<size_t, size_t>> delay_templates_;
  std::vector<size_t> ecsm_templates_;
};

}  // namespace

void write_liberty(std::ostream& out, const Header& header, const std::string& library_name,
                   const std::vector<CellSpec>& cells, const std::vector<std::string>& comment_lines) {
  std::string text = Writer(header).run(library_name, cells, comment_lines);
  out << text;
  if (!out) throw Error("cannot write Liberty library '" + library_name + "'");
}

}  // namespace zulu
