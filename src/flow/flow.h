// Characterisation flow
#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "cell/arcs.h"
#include "cell/netlist.h"
#include "core/types.h"
#include "liberty/header.h"
#include "model/inverter.h"
#include "region/region.h"
#include "spice/measure.h"

namespace zulu {

struct FlowOptions {
  std::vector<std::string> cells{"sky130_fd_sc_hd__inv_2"};
  std::string corner = "tt_025C_1v80";
  std::string variant = "plain";
  std::string kit = "sky130A";
  std::string library = "sky130_fd_sc_hd";
  std::string pdk_root;      // $PDK_ROOT
  std::string project_root;  // holds decks/
  std::string build = "build";
  int jobs = 0;              // 0: one a core
  std::uint32_t seed = 1;
};

// What every step needs to know of the corner
struct Corner {
  FlowOptions options;
  Header header;
  std::vector<double> thresholds;  // TCP thresholds, fractions of VDD
  SimulationSetup setup;
  std::string kit_liberty;
  std::string kit_netlist;
  std::string out;  // build/zulu/VARIANT/CORNER
};

Corner open_corner(const FlowOptions& options);

// One arc of a cell with the data the steps share
struct ArcModel {
  std::string cell;
  ArcStage stage;
  std::string name;  // A-Y-fall, with side states when the pin has several
  StageConditions conditions;
  InverterModel model;
  Region region;
  Domain domain;
  double heldout_worst = 0;
  std::string heldout_where;
  bool passed = false;
};

std::string arc_name(const ArcStage& stage, const std::string& output, bool with_states);
ArcDrive arc_drive(const Subcircuit& subcircuit, const CellNetlist& cell, const ArcStage& stage);
StageConditions stage_conditions(const Corner& corner, Edge output_edge);

// Worst error ratio of a model at one measured point over every TCP, the
// slew and the overshoot time; a failed run gives NaN
double point_ratio(const InverterModel& model, const StageConditions& conditions, const Measurement& measured,
                   std::vector<double>* per_figure = nullptr);

// Commands
int characterise(const FlowOptions& options);
int query(const FlowOptions& options, const std::string& cell, const std::string& arc, const Point& point);
int heldout(const FlowOptions& options, const std::string& spice_header, const std::string& netlist,
            double temperature);

std::string write_model_file(const ArcModel& arc);

}  // namespace zulu
