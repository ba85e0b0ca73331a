// Characterisation flow
#pragma once

#include <cstdint>
#include <functional>
#include <map>
#include <optional>
#include <utility>
#include <string>
#include <vector>

#include "cell/arcs.h"
#include "cell/netlist.h"
#include "core/types.h"
#include "liberty/header.h"
#include "liberty/writer.h"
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
  std::string out;  // build/work/VARIANT/CORNER
};

Corner open_corner(const FlowOptions& options);

// Held-out limits: every figure within the bound, and delay and slew within
// table_limit of it, so that interpolation between Liberty entries keeps the
// remaining 0.2
constexpr double table_limit = 0.8;
constexpr double least_coverage = 0.5;

struct HeldoutVerdict {
  double worst = 0;        // every TCP, slew and overshoot time
  double table_worst = 0;  // delay and slew only
  size_t where = 0;        // index of the worst point
  size_t failed_runs = 0;
  double coverage = 0;
  bool passed = false;
  std::string reason;
};

// One arc of a cell with the data the steps share
struct ArcModel {
  ArcModel(std::string cell_name, ArcStage arc_stage, std::string arc_name, StageConditions stage_conditions,
           Domain arc_domain)
      : cell(std::move(cell_name)), stage(std::move(arc_stage)), name(std::move(arc_name)),
        conditions(stage_conditions), model(stage_conditions), domain(arc_domain) {}

  std::string cell;
  ArcStage stage;
  std::string name;  // A-Y-fall, with side states when the pin has several
  StageConditions conditions;
  InverterModel model;
  Region region;
  Domain domain;
  double delay_threshold = 0.5;  // output threshold of the header for this edge
  HeldoutVerdict verdict;
  std::string heldout_where;
  bool passed = false;
};

std::string arc_name(const ArcStage& stage, const std::string& output, bool with_states);
// one name a stage, in the same order, shared by characterise and the bench
std::vector<std::string> arc_names(const CellNetlist& cell, const std::vector<ArcStage>& stages);
ArcDrive arc_drive(const Subcircuit& subcircuit, const CellNetlist& cell, const ArcStage& stage);
StageConditions stage_conditions(const Corner& corner, Edge output_edge);

// figures of each held-out point: TCPs in threshold order, slew, overshoot time
HeldoutVerdict judge_heldout(const StageConditions& conditions, double delay_threshold,
                             const std::vector<std::vector<double>>& figures, size_t failed_runs, double coverage);

// Error ratios of every TCP, the slew and the overshoot time at one run
std::vector<double> figure_ratios(const StageConditions& conditions, const Measurement& measured,
                                  const std::vector<double>& tcp, double slew, const std::optional<double>& overshoot);

struct ArcTables {
  Table delay, slew;
  EcsmSet ecsm;
  int model_entries = 0;
  int direct_entries = 0;
};

// One timing group a pin and side state with both output edges; an arc that
// did not pass, or a group missing an edge, is left out and named in misses
std::vector<TimingArc> timing_groups(const std::vector<ArcModel>& arcs, const std::map<std::string, ArcTables>& tables,
                                     const std::string& cell, std::vector<std::string>& misses);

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

// Liberty grid refined until linear interpolation of delay and slew, at the
// middle of every interval and the centre of every cell, is within 0.2 of
// the bound; interpolation_worst says what it reached when a limit stopped it
struct Grid {
  std::vector<double> transitions, loads;
  double interpolation_worst = 0;
  int rounds = 0;
};
Grid refine_grid(std::vector<double> transitions, std::vector<double> loads,
                 const std::function<std::pair<double, double>(const Point&)>& figures);

// Error ratios in bins (0, 0.1], (0.1, 0.2] ... (0.9, 1] and past 1; zero goes in the first
std::vector<int> histogram_bins(const std::vector<double>& ratios);
std::string histogram(const std::string& title, const std::vector<double>& ratios);

}  // namespace zulu
