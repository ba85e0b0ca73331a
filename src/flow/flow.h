// Characterisation flow
#pragma once

#include <cstdint>
#include <functional>
#include <map>
#include <memory>
#include <optional>
#include <utility>
#include <string>
#include <vector>

#include "cell/arcs.h"
#include "cell/netlist.h"
#include "core/types.h"
#include "flow/options.h"
#include "liberty/header.h"
#include "liberty/parser.h"
#include "liberty/writer.h"
#include "model/inverter.h"
#include "model/stack.h"
#include "region/region.h"
#include "spice/device_law.h"
#include "spice/measure.h"
#include "spice/models.h"
#include "spice/stack_node.h"
#include "spice/stage_charge.h"

namespace zulu {

// What every step needs to know of the corner
struct Corner {
  FlowOptions options;
  Header header;
  std::vector<double> thresholds;  // TCP thresholds, fractions of VDD
  SimulationSetup setup;
  CornerModels models;  // the kit's section that the project's decks load
  std::string kit_liberty;
  std::string kit_netlist;
  std::string out;  // build/work/VARIANT/CORNER, the results of the last good run
};

Corner open_corner(const FlowOptions& options);
StageConditions stage_conditions(const Corner& corner, Edge output_edge);

// Results of the last good run of a corner, build/work/VARIANT/CORNER
std::string results_folder(const FlowOptions& options);
// Results of one cell below the corner's folder, e.g. build/work/plain/tt_025C_1v80/inv_2
std::string cell_folder(const Corner& corner, const std::string& cell);
std::string short_cell(const std::string& cell);
std::string format_number(double value, int digits = 4);
size_t threshold_index(const std::vector<double>& thresholds, double value);

// Held-out limits: every figure within the bound, and delay and slew within
// table_limit of it, so that interpolation between Liberty entries keeps the
// remaining 0.2
constexpr double table_limit = 0.8;
constexpr double least_coverage = 0.5;
constexpr double least_transition = 2.5e-12;
// TR-Cl domain of a cell: from least_transition and the kit's first load to the kit's last index values
Domain cell_domain(const CellIndex& index);

// A cell's netlist with its timing arcs, as the netlist step reads it
struct CellArcs {
  Subcircuit subcircuit;
  CellNetlist cell;
  std::vector<ArcStage> stages;
  std::vector<std::string> names;  // one a stage, in the same order
};
CellArcs read_cell_arcs(const std::string& netlist, const std::string& cell_name);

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
        conditions(stage_conditions), domain(arc_domain) {}

  std::string cell;
  ArcStage stage;
  std::string name;  // A-Y-fall, with side states when the pin has several
  StageConditions conditions;
  std::shared_ptr<TcpModel> model;  // made by the simulate step
  Region region;
  Domain domain;
  double delay_threshold = 0.5;  // output threshold of the header for this edge
  HeldoutVerdict verdict;
  std::string heldout_where;
  bool passed = false;

  ArcDrive drive;
  std::optional<ArcStage> stack;  // the series pair under the output, when the arc has one
  std::optional<StackNodeCapacitance> stack_node;  // as ngspice gave it, for the model file
  std::optional<StageCharges> charges;             // the same for the rest of the stage
  std::vector<Measurement> fit_runs, region_runs, heldout_runs;
  bool fitted = false;
};

struct ArcTables {
  Table delay, slew;
  EcsmSet ecsm;
  int model_entries = 0;
  int direct_entries = 0;   // from ngspice, planned_entries included
  int planned_entries = 0;  // taken from the arc's fit and region runs
  int grid_runs = 0;        // direct runs asked for, failed ones included
};

struct SetFigures {
  int runs = 0;
  int failed = 0;
};

// Tables: the Liberty grid is refined on the model until linear
// interpolation of every figure of an entry, at the middle of every interval
// and the centre of every cell, misses the model by at most the share of the
// bound that the entries of that interval or cell leave free. Entries inside
// the region come from the model and the others from direct runs.
enum class EntrySource { model, mixed, direct };

// Figures of a table entry: the delay, the slew, then the TCP of every ECSM
// threshold in the order of the set
std::vector<double> entry_figures(const std::vector<double>& tcp, size_t delay_index, double slew);
using EntryFigures = std::function<std::vector<double>(const Point&)>;
// model when every entry is a model entry, direct when none is; no entry is an error
EntrySource entry_source(const std::vector<bool>& from_model);
std::string source_name(EntrySource source);

// Model entries may be 0.8 of the bound off, which leaves 0.2. Direct entries
// carry no error, but while the grid is refined the model stands in for
// their curvature, so 0.2 is held back for the model's curvature differing
// from ngspice's. With one end 0.8 off and the other exact, a parabolic miss
// at the middle keeps the bound along the interval up to 0.52 of it, which
// less the same 0.2 leaves 0.3 for a mixed cell or interval.
constexpr double model_share = 0.2;
constexpr double mixed_share = 0.3;
constexpr double direct_share = 0.8;
double interpolation_share(EntrySource source);

// worst holds the largest miss of each source that was checked, and
// share_used the largest miss over its own share, at most 1 when every check
// holds. rounds says how far refinement got when a limit stopped it.
struct Grid {
  std::vector<double> transitions, loads;
  std::map<EntrySource, double> worst;
  double share_used = 0;
  int rounds = 0;
};
// Without model_entry every entry counts as a model entry
Grid refine_grid(std::vector<double> transitions, std::vector<double> loads, const EntryFigures& figures,
                 const std::function<bool(const Point&)>& model_entry = {});
// Worst miss and share of each source, e.g. "model 0.17 / 0.2, direct 0.71 / 0.8"
std::string describe_interpolation(const Grid& grid);

// One cell through the steps of a characterisation run
struct CellRun {
  std::string name;
  Subcircuit subcircuit;
  CellNetlist cell;
  std::vector<ArcStage> stages;
  CellIndex index;
  Domain domain;
  std::vector<ArcModel> arcs;
  std::map<std::string, SetFigures> runs;      // by point set
  std::map<std::string, ArcTables> tables;     // by arc name
  std::map<std::string, Grid> grids;           // refined grid by arc name
  std::vector<std::string> misses;             // pending keys with their reasons
  std::optional<CellSpec> liberty;             // absent when no timing group passed
  std::string folder;                          // where this run writes the cell's results

  void count(const Measurement& run);
  void miss(const std::string& arc, const std::string& reason);
};

// Plan and simulate
std::string arc_name(const ArcStage& stage, const std::string& output, bool with_states);
// one name a stage, in the same order, shared by characterise and the bench
// Arcs of the netlist that were not modelled or did not pass; a cell with
// any is left out of the Liberty whole
std::vector<std::string> unpassed_arcs(const std::vector<ArcModel>& arcs, const std::vector<std::string>& expected);
std::vector<std::string> arc_names(const CellNetlist& cell, const std::vector<ArcStage>& stages);
// Drive of an arc as characterise and the bench run it. An arc with a stack
// probes the stack's nodes, which a rise arc of a NAND does not hold itself.
ArcDrive arc_drive(const Subcircuit& subcircuit, const CellNetlist& cell, const ArcStage& stage,
                   const std::optional<ArcStage>& stack);
// The model of a planned arc: an inverter, or a stack of the arc's case
// started from the stack node's capacitances
std::shared_ptr<TcpModel> make_arc_model(const ArcModel& arc, const std::optional<StackNetlist>& netlist);
// The two-device stack of an arc: its own path, or the opposing network's
// for a lone device; none for an inverter. A deeper stack is refused.
std::optional<ArcStage> stack_of(const std::vector<ArcStage>& stages, const ArcStage& stage);
CellRun plan_cell(const Corner& corner, const liberty::Group& library, const std::string& cell_name);
void simulate_plan(const Corner& corner, CellRun& run);

// Fit
void fit_arcs(CellRun& run, int workers);

// Region: error ratios of every TCP, the slew and the overshoot time at one run
std::vector<double> figure_ratios(const StageConditions& conditions, const Measurement& measured,
                                  const std::vector<double>& tcp, double slew, const std::optional<double>& overshoot);
// Worst error ratio of a model at one measured point over every TCP, the
// slew and the overshoot time; a failed run gives NaN
double point_ratio(const TcpModel& model, const StageConditions& conditions, const Measurement& measured,
                   std::vector<double>* per_figure = nullptr);
void find_regions(CellRun& run);

// Held-out
// figures of each held-out point: TCPs in threshold order, slew, overshoot time
HeldoutVerdict judge_heldout(const StageConditions& conditions, double delay_threshold,
                             const std::vector<std::vector<double>>& figures, size_t failed_runs, double coverage);
// held-out ratios by figure label, for the histograms
using FigureRatios = std::map<std::string, std::vector<double>>;
// ratios of every run that came back, with its point, and the count of failed runs
struct HeldoutFigures {
  std::vector<std::vector<double>> figures;
  std::vector<Point> points;
  size_t failed = 0;
};
HeldoutFigures heldout_figures(const TcpModel& model, const StageConditions& conditions,
                               const std::vector<Measurement>& runs);
void check_heldout(const Corner& corner, CellRun& run, FigureRatios& ratios);
// An arc as the case difference sees it: its stack, model and held-out runs
struct CaseArc {
  std::string name;
  Edge output_edge = Edge::fall;
  std::optional<StackCase> stack_case;  // none without a stack model
  std::vector<std::string> stack_nodes;
  StageConditions conditions;
  std::function<TcpModel::Prediction(const Point&)> predict;
  std::vector<Measurement> runs;
};
// Largest |own - other| at one measured run over every TCP, the slew and the
// overshoot time where both predictions and the run have one, in bounds of
// the run's figure
double prediction_difference(const StageConditions& conditions, const Measurement& measured,
                             const TcpModel::Prediction& own, const TcpModel::Prediction& other);
// The other-case arc of each stack arc: same output edge and stack nodes, the other case
std::optional<size_t> other_case_arc(const std::vector<CaseArc>& arcs, size_t arc);
// Case difference of an arc: the largest prediction difference from its
// other-case arc over its runs that came back; none without such an arc or run
std::optional<double> case_difference(const std::vector<CaseArc>& arcs, size_t arc);
// The same figure from ngspice alone: an arc's held-out runs against the runs
// of its other-case arc at the same points; a failed run or a point that
// differs is an error
std::optional<double> measured_case_difference(const StageConditions& conditions, const std::vector<Measurement>& own,
                                               const std::vector<Measurement>& other);
std::vector<std::string> figure_labels(const std::vector<double>& thresholds);

// Tables
// The arc's own fit or region run that came back at exactly this point, to
// stand as a direct entry there, or none. Held-out runs are never taken. An
// arc whose fit or region runs are missing or off their planned points is an
// error.
std::optional<Measurement> planned_run(const ArcModel& arc, const Point& point);
void build_tables(const Corner& corner, CellRun& run);

// Liberty: one timing group a pin and side state with both output edges; an
// arc that did not pass, or a group missing an edge, is left out and named
// in misses. A pin with several side states has when and sdf_cond on each
// state's group, and a default group from the slowest state of each output
// edge, which is left out and named when a state misses an edge or the pick
// falls short by more than state_pick_limit.
constexpr double state_pick_limit = 0.2;
// Liberty when and sdf_cond of a side state, e.g. !A1&A2 and
// A1 == 1'b0 && A2 == 1'b1; empty without side inputs
std::string when_condition(const std::map<std::string, bool>& states);
std::string sdf_condition(const std::map<std::string, bool>& states);
// Side-state picker: the state whose delay is the slowest at the most points
// of the union of the tables' grids, ties going to the smaller shortfall. The
// shortfall is the largest (slowest - own) / bound(slowest) over the points
// where another state is slower, and where and slowest name that point and
// state. The tables must share their first and last index values; an empty
// table, an index that does not increase or a value that is not a number is
// an error.
struct StatePick {
  size_t state = 0;
  double shortfall = 0;
  Point where;
  size_t slowest = 0;
};
StatePick pick_slowest_state(const std::vector<Table>& delays);
std::vector<TimingArc> timing_groups(const std::vector<ArcModel>& arcs, const std::map<std::string, ArcTables>& tables,
                                     const std::string& cell, std::vector<std::string>& misses);
// The groups of a cell that is written whole, or none when an arc of the
// netlist (expected, by name) was not modelled or missed, or a pin or side
// state lost a group. Presence is the cell's pending key, e.g.
// plain:liberty:sky130_fd_sc_hd__nor2_4/tt_025C_1v80/present, and its row in
// misses names what missed, because OpenSTA would time a cell written without
// one of its arcs as if that input had no path.
std::vector<TimingArc> whole_cell_groups(const std::vector<ArcModel>& arcs,
                                        const std::map<std::string, ArcTables>& tables, const std::string& cell,
                                        const std::vector<std::string>& expected, const std::string& presence,
                                        std::vector<std::string>& misses);
void describe_cell(const Corner& corner, CellRun& run);
std::string liberty_text(const Corner& corner, const std::vector<CellSpec>& cells, bool with_ecsm);
// cells of the committed sample library, which is written without ECSM sets
const std::vector<std::string>& sample_cells();

// Model and region files
// command names the zulu command in the file's first line
std::string write_model_file(const Corner& corner, const ArcModel& arc, const std::string& command);
std::string write_region_file(const Corner& corner, const ArcModel& arc);
struct ModelFile {
  StageConditions conditions;
  std::shared_ptr<TcpModel> model;  // of the file's kind and case, its coefficients not set
  std::vector<std::pair<std::string, double>> coefficients;
  double fit_residual = 0;  // as written by the fit
};
// Read an arc's model file alone and check that it is whole and names this
// corner, cell and arc. The coefficients are read as numbers only.
ModelFile read_model_file(const Corner& corner, const std::string& folder, const std::string& cell,
                          const std::string& arc);
struct LoadedArc {
  StageConditions conditions;
  std::shared_ptr<TcpModel> model;
  Region region;
};
// Read an arc's files and check that they are whole and name this corner, cell and arc
LoadedArc load_arc(const Corner& corner, const std::string& folder, const std::string& cell, const std::string& arc);
void write_cell_results(const Corner& corner, const CellRun& run);
// arcs with a model file in a cell's results, and the arcs that its run missed with their reasons
std::vector<std::string> characterised_arcs(const std::string& folder);
std::map<std::string, std::string> missed_arcs(const std::string& folder);

// Report: error ratios in bins (0, 0.1], (0.1, 0.2] ... (0.9, 1] and past 1; zero goes in the first
std::vector<int> histogram_bins(const std::vector<double>& ratios);
std::string histogram(const std::string& title, const std::vector<double>& ratios);
std::string cell_report(const CellRun& run);

// Commands
int characterise(const FlowOptions& options);
int refit(const FlowOptions& options);
int query(const FlowOptions& options, const std::string& cell, const std::string& arc, const Point& point);
// Corner of a bench under the given models, netlist and temperature, in a run folder of its own
Corner bench_corner(const FlowOptions& options, const std::string& spice_header, const std::string& netlist,
                    double temperature, const std::string& label, const std::string& runs);
int heldout(const FlowOptions& options, const std::string& spice_header, const std::string& netlist,
            double temperature);
// Points file: the line transition_s,load_f, then one point a line in
// seconds and farads, each above zero
std::vector<Point> read_points(const std::string& text, const std::string& source);
// Run one arc at the points of a file and print the worst ratio of each
// point, and of those inside the region
int probe_points(const FlowOptions& options, const std::string& arc, const std::string& points_file,
                 const std::string& spice_header, const std::string& netlist, double temperature);

// Own solver: one arc at one point, and the fixed check against ngspice
struct SolveLoad {
  double near = 0;        // F
  double resistance = 0;  // ohms, 0 for a capacitor alone
  double far = 0;         // F
};
int solve(const FlowOptions& options, const std::string& arc, double transition, const SolveLoad& load);
// Fractions of the domain's log ranges (transition, load) that the check runs
struct CheckPlace {
  double transition = 0, load = 0;
  bool pi = false;  // the load split evenly over the two ends of 1 kohm
};
const std::vector<CheckPlace>& check_places();
// Arcs of each cell in the check
const std::vector<std::pair<std::string, std::vector<std::string>>>& check_arcs();
int solve_check(const FlowOptions& options, bool cells_given, const std::string& spice_header,
                const std::string& netlist, double temperature);
// Wall time a transient of the solver and of ngspice on one core, over the
// check's capacitor points of inv_2 and nand2_1
int solve_benchmark(const FlowOptions& options);

// Device laws: each role of an arc with the law of its conducting fingers,
// the fit of one finger of its kind with the gain times the finger count
struct ArcRoleLaw {
  std::string arc;
  DeviceRole role;
  LawKind kind;
  DeviceFit fit;  // of the role's fingers; residuals are those of one finger's fit
};
// A kind without a fit is an error
std::vector<ArcRoleLaw> arc_role_laws(const CellArcs& arcs, const std::map<LawKind, DeviceFit>& fits);
// Sweep and fit every kind of the cells' roles and print one row a role of an arc
int device_laws(const FlowOptions& options);
// Sweep each kind in ngspice and fit its law, one session a kind
std::map<LawKind, DeviceFit> fit_kind_laws(const Corner& corner, const std::vector<LawKind>& kinds,
                                           const std::string& run_root);
// The stage of an arc as ngspice measured it: its charges, and each role's
// law from the fits of its kinds
// Every finger that joins a hanging node of the arc to Y, as one group
DeviceGroup hanging_group(const CellNetlist& cell, const ArcModel& arc);
MeasuredStage measured_stage(const CellRun& run, const ArcModel& arc, const StageCharges& charges,
                             const std::map<LawKind, DeviceFit>& fits);

// Table check: a written table judged by ngspice between its entries
struct WrittenTables {
  Table delay, slew;
  EcsmTables crossings;  // the ECSM set of the transition table
};
// The delay and transition tables of an arc's output edge in a written
// library, with the ECSM set of the transition table: the timing group of
// the pin, with the when of the side states when the arc's name carries
// them. A missing cell, pin, group, table or set, or two groups that match,
// is an error.
WrittenTables read_arc_table(const liberty::Group& library, const std::string& cell, const std::string& output,
                             const ArcStage& stage, bool with_states);
// The figures of the tables' bilinear interpolation at a point, as STA reads
// them, in the order of entry_figures
std::vector<double> table_figures(const WrittenTables& tables, const Point& point);
// Every cell of a table with its centre in log TR and log Cl, the points
// that refinement checks, and where its four entries come from
struct TableCell {
  Point centre;
  EntrySource source;
};
std::vector<TableCell> table_cells(const Table& table, const std::function<bool(const Point&)>& model_entry);
// Source of the cell that holds a point, or of the nearest edge cell outside the table
EntrySource source_at(const Table& table, const Point& point, const std::function<bool(const Point&)>& model_entry);
// Ratios to the bound of the tables' bilinear interpolation at one point
// against figures in the order of entry_figures. crossing is the worst TCP
// of the ECSM set and threshold the fraction of VDD where it lies.
struct TableRatio {
  double delay = 0, slew = 0, crossing = 0, threshold = 0;
};
// Worst of delay, slew and crossing; a ratio that is not a number is an error
double largest(const TableRatio& ratio);
TableRatio table_ratio(const WrittenTables& tables, const Point& point, const std::vector<double>& measured);
// The miss of the figures interpolated bilinearly from the corners of the
// index cell that holds the point, as refinement saw it on the model
TableRatio interpolation_miss(const WrittenTables& index, const Point& point, const EntryFigures& figures);
// How far the table's signed miss against measured figures differs from the
// model's signed interpolation miss at the same point, figure by figure. In
// a cell of direct entries it is how well the model's curvature stood in for
// ngspice's.
TableRatio stand_in_difference(const WrittenTables& tables, const Point& point, const std::vector<double>& measured,
                               const EntryFigures& figures);
// Worst figure at each point, the worst point of each source
// (value and index into the list) and the count over the bound
struct TableVerdict {
  std::map<EntrySource, Worst> worst;
  size_t over = 0;
};
TableVerdict judge_table(const std::vector<EntrySource>& sources, const std::vector<TableRatio>& ratios);
// Run one arc at the centre of every cell of its written table, or at the
// points of a file, and judge the table there
int probe_table(const FlowOptions& options, const std::string& arc, const std::string& points_file,
                const std::string& spice_header, const std::string& netlist, double temperature);
// The written library of a run, e.g. build/lib/plain/CORNER/zulu_CORNER.lib
std::string library_path(const FlowOptions& options, const std::string& suffix = "");

}  // namespace zulu
