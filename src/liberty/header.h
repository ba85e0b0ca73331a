// Liberty library header
#pragma once

#include <string>
#include <utility>
#include <vector>

#include "liberty/parser.h"

namespace zulu {

struct DriverWaveform {
  std::string name;                        // driver_waveform_name
  std::vector<double> transitions;         // seconds
  std::vector<double> voltages;            // fractions of the swing
  std::vector<std::vector<double>> times;  // seconds, [transition][voltage]

  // Points (time, fraction) of the input edge at one transition. Rows are
  // interpolated linearly in transition; outside the index the nearest row
  // is scaled in proportion to the transition.
  std::vector<std::pair<double, double>> edge(double transition) const;
};

struct Header {
  std::string library;
  std::string operating_conditions;
  double voltage = 0, process = 0, temperature = 0;
  std::string tree_type;
  double nom_voltage = 0, nom_process = 0, nom_temperature = 0;

  // fractions of the swing
  double input_threshold_rise = 0, input_threshold_fall = 0;
  double output_threshold_rise = 0, output_threshold_fall = 0;
  double slew_lower_rise = 0, slew_upper_rise = 0, slew_lower_fall = 0, slew_upper_fall = 0;
  double slew_derate = 1;

  // units in SI, and the text as written
  double time_unit = 0;
  double capacitance_unit = 0;
  std::string time_unit_text, voltage_unit_text, current_unit_text, leakage_power_unit_text,
      pulling_resistance_unit_text;
  double capacitive_load_value = 1;
  std::string capacitive_load_text;

  std::vector<std::pair<std::string, double>> voltage_map;
  DriverWaveform driver_waveform;
  std::string delay_model;

  // Every threshold of the header, sorted and unique
  std::vector<double> thresholds() const;
};

Header read_header(const liberty::Group& library);

// Index of a cell's delay and transition tables in seconds and farads
struct CellIndex {
  std::vector<double> transition, load;
};

CellIndex read_cell_index(const liberty::Group& library, const std::string& cell);

// Seconds and farads, values [transition][load]
struct Table {
  std::vector<double> transition, load;
  std::vector<std::vector<double>> values;
};

// A cell_rise, cell_fall, rise_transition or fall_transition group read back
// in seconds and farads. Its template must take the transition first, and
// its values must fill its index exactly.
Table read_timing_table(const liberty::Group& library, const liberty::Group& table);

// The ecsm_waveform_set of a transition table read back: its thresholds, as
// fractions of the supply, and one table of crossing times a threshold on the
// transition table's own index. The set must hold one row of times a
// (transition, load) entry in row-major order, each with every threshold.
struct EcsmTables {
  std::vector<double> thresholds;
  std::vector<Table> times;
};
EcsmTables read_ecsm_set(const liberty::Group& library, const liberty::Group& transition_table);

std::string kit_liberty_path(const std::string& pdk_root, const std::string& kit, const std::string& library,
                             const std::string& corner);

}  // namespace zulu
