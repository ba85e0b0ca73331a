// Liberty writer
#pragma once

#include <optional>
#include <ostream>
#include <string>
#include <vector>

#include "liberty/header.h"

namespace zulu {

// Refuse a table that the writer cannot write: an empty or unordered index,
// a transition that is not positive, a negative load, a row count or row
// length unlike its index, or a value that is not finite. label names it.
void check_table(const Table& table, const std::string& label);

// Crossing times in seconds [transition][load][threshold] on the grid of
// the transition table, thresholds as fractions of the swing
struct EcsmSet {
  std::vector<double> thresholds;
  std::vector<std::vector<std::vector<double>>> times;
};

struct TimingArc {
  std::string related_pin, sense, when, sdf_cond;
  std::optional<Table> cell_rise, cell_fall, rise_transition, fall_transition;
  std::optional<EcsmSet> ecsm_rise, ecsm_fall;
};

struct PinSpec {
  std::string name, direction, function;
  std::string related_power = "VPWR", related_ground = "VGND";
  std::optional<double> capacitance, rise_capacitance, fall_capacitance, max_capacitance, max_transition;
  std::vector<TimingArc> timing;
};

struct PgPin {
  std::string name, type, voltage_name;
};

struct CellSpec {
  std::string name;
  double area = 0;
  std::vector<PgPin> pg_pins;
  std::vector<PinSpec> pins;
};

void write_liberty(std::ostream& out, const Header& header, const std::string& library_name,
                   const std::vector<CellSpec>& cells, const std::vector<std::string>& comment_lines);

}  // namespace zulu
