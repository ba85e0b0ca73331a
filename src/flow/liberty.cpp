// Liberty of the cells that passed
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <map>
#include <set>
#include <sstream>

#include "cell/lef.h"
#include "core/interpolate.h"
#include "flow/flow.h"
#include "spice/template.h"

namespace zulu {

std::string when_condition(const std::map<std::string, bool>& states) {
  std::string text;
  for (const auto& [input, value] : states) text += (text.empty() ? "" : "&") + std::string(value ? "" : "!") + input;
  return text;
}

std::string sdf_condition(const std::map<std::string, bool>& states) {
  std::string text;
  for (const auto& [input, value] : states)
    text += (text.empty() ? "" : " && ") + input + " == 1'b" + (value ? "1" : "0");
  return text;
}

StatePick pick_slowest_state(const std::vector<Table>& delays) {
  if (delays.empty()) throw Error("side-state picker: no state to pick from");
  for (size_t k = 0; k < delays.size(); ++k) {
    const Table& table = delays[k];
    std::string label = "side-state picker: state " + std::to_string(k);
    if (table.transition.size() < 2 || table.load.size() < 2) throw Error(label + " has an empty or one-line table");
    check_table(table, label);
    if (table.transition.front() != delays[0].transition.front() ||
        table.transition.back() != delays[0].transition.back() || table.load.front() != delays[0].load.front() ||
        table.load.back() != delays[0].load.back())
      throw Error(label + " spans other transitions or loads than state 0");
  }

  // compare on the union of the grids, where the difference of any two
  // tables is bilinear in each cell and so has its extremes on the points
  std::vector<double> transitions, loads;
  for (const auto& table : delays) {
    transitions.insert(transitions.end(), table.transition.begin(), table.transition.end());
    loads.insert(loads.end(), table.load.begin(), table.load.end());
  }
  for (auto* index : {&transitions, &loads}) {
    std::sort(index->begin(), index->end());
    index->erase(std::unique(index->begin(), index->end()), index->end());
  }

  // count where each state is the slowest, and how far short it falls elsewhere
  const Bound bound;
  std::vector<int> slowest_at(delays.size(), 0);
  std::vector<StatePick> candidates(delays.size());
  for (size_t k = 0; k < delays.size(); ++k) candidates[k].state = candidates[k].slowest = k;
  std::vector<double> values(delays.size());
  for (double transition : transitions)
    for (double load : loads) {
      for (size_t k = 0; k < delays.size(); ++k)
        values[k] = bilinear(delays[k].transition, delays[k].load, delays[k].values, transition, load);
      size_t slowest = std::max_element(values.begin(), values.end()) - values.begin();
      for (size_t k = 0; k < delays.size(); ++k) {
        if (values[k] >= values[slowest]) {
          slowest_at[k]++;
          continue;
        }
        double shortfall = (values[slowest] - values[k]) / bound.of(values[slowest]);
        if (shortfall > candidates[k].shortfall) {
          candidates[k].shortfall = shortfall;
          candidates[k].slowest = slowest;
          candidates[k].where = {transition, load};
        }
      }
    }

  // take the state slowest at most points, then the one with the smaller shortfall
  size_t best = 0;
  for (size_t k = 1; k < delays.size(); ++k)
    if (slowest_at[k] > slowest_at[best] ||
        (slowest_at[k] == slowest_at[best] && candidates[k].shortfall < candidates[best].shortfall))
      best = k;
  return candidates[best];
}

std::vector<TimingArc> timing_groups(const std::vector<ArcModel>& arcs, const std::map<std::string, ArcTables>& tables,
                                     const std::string& cell, std::vector<std::string>& misses) {
  using States = std::map<std::string, bool>;
  auto miss = [&](const std::string& pin, const std::string& reason) {
    misses.push_back("zulu:arc:" + short_cell(cell) + "/" + pin + "  " + reason);
  };

  // collect the side states of each pin from every planned arc
  std::vector<std::string> pins;
  std::map<std::string, std::vector<States>> states_of;
  for (const auto& arc : arcs) {
    auto& states = states_of[arc.stage.pin];
    if (states.empty()) pins.push_back(arc.stage.pin);
    if (std::find(states.begin(), states.end(), arc.stage.side_states) == states.end())
      states.push_back(arc.stage.side_states);
  }

  // fill one group a pin and side state
  std::map<std::pair<std::string, States>, TimingArc> groups;
  for (const auto& arc : arcs) {
    if (!arc.passed) continue;
    auto table = tables.find(arc.name);
    if (table == tables.end()) throw Error(cell + " " + arc.name + ": passed but has no tables");
    TimingArc& group = groups[{arc.stage.pin, arc.stage.side_states}];
    group.related_pin = arc.stage.pin;
    group.sense = arc.stage.input_edge == arc.stage.output_edge ? "positive_unate" : "negative_unate";
    if (states_of[arc.stage.pin].size() > 1) {
      group.when = when_condition(arc.stage.side_states);
      group.sdf_cond = sdf_condition(arc.stage.side_states);
    }
    if (arc.stage.output_edge == Edge::rise) {
      group.cell_rise = table->second.delay;
      group.rise_transition = table->second.slew;
      group.ecsm_rise = table->second.ecsm;
    } else {
      group.cell_fall = table->second.delay;
      group.fall_transition = table->second.slew;
      group.ecsm_fall = table->second.ecsm;
    }
  }

  std::vector<TimingArc> written;
  for (const auto& pin : pins) {
    const auto& states = states_of[pin];

    // keep only groups with both output edges
    std::vector<const TimingArc*> complete;
    std::string incomplete;
    for (const auto& state : states) {
      auto group = groups.find({pin, state});
      bool whole = group != groups.end() && group->second.cell_rise && group->second.cell_fall;
      if (whole) {
        complete.push_back(&group->second);
        continue;
      }
      if (incomplete.empty()) incomplete = states.size() > 1 ? when_condition(state) : "";
      if (group == groups.end()) continue;
      miss(pin, states.size() > 1 ? "one output edge missed in state " + when_condition(state) +
                                        ", its timing group is left out"
                                  : "one output edge missed, its timing group is left out");
    }
    if (states.size() < 2) {
      for (const auto* group : complete) written.push_back(*group);
      continue;
    }

    // Leave out every group of a pin when one state misses, because STA
    // would take the other states' delays for the missing one, or find no
    // path in it under case analysis.
    if (complete.size() < states.size()) {
      miss(pin, "state " + incomplete + " missed an output edge, so no timing group of the pin is written");
      continue;
    }
    for (const auto* group : complete) written.push_back(*group);

    // build the default group from the slowest state of each output edge
    TimingArc default_group;
    default_group.related_pin = pin;
    default_group.sense = complete.front()->sense;
    for (const auto* group : complete)
      if (group->sense != default_group.sense) default_group.sense = "non_unate";
    bool kept = true;
    for (Edge edge : {Edge::rise, Edge::fall}) {
      std::vector<Table> delays;
      for (const auto* group : complete) delays.push_back(edge == Edge::rise ? *group->cell_rise : *group->cell_fall);
      StatePick pick = pick_slowest_state(delays);
      const TimingArc& picked = *complete[pick.state];
      std::cerr << "default group: " << pin << " " << edge_name(edge) << " from state " << picked.when << ", short by "
                << format_number(pick.shortfall) << " of the bound\n";
      if (pick.shortfall > state_pick_limit) {
        miss(pin, std::string(edge_name(edge)) + " state " + picked.when + ", the slowest at most points, is " +
                      format_number(pick.shortfall) + " of the bound faster than state " +
                      complete[pick.slowest]->when + " at TR " + format_number(pick.where.transition * 1e12) +
                      " ps, Cl " + format_number(pick.where.load * 1e15) + " fF, over " +
                      format_number(state_pick_limit, 2) + ", so the default timing group is left out");
        kept = false;
        continue;
      }
      if (edge == Edge::rise) {
        default_group.cell_rise = picked.cell_rise;
        default_group.rise_transition = picked.rise_transition;
        default_group.ecsm_rise = picked.ecsm_rise;
      } else {
        default_group.cell_fall = picked.cell_fall;
        default_group.fall_transition = picked.fall_transition;
        default_group.ecsm_fall = picked.ecsm_fall;
      }
    }
    if (kept) written.push_back(default_group);
  }
  return written;
}

std::vector<std::string> unpassed_arcs(const std::vector<ArcModel>& arcs, const std::vector<std::string>& expected) {
  std::vector<std::string> missed;
  for (const auto& name : expected) {
    auto arc = std::find_if(arcs.begin(), arcs.end(), [&](const ArcModel& planned) { return planned.name == name; });
    if (arc == arcs.end())
      missed.push_back(name + " (not modelled)");
    else if (!arc->passed)
      missed.push_back(name);
  }
  if (expected.empty()) missed.push_back("every arc, the netlist gives none");
  return missed;
}

std::vector<TimingArc> whole_cell_groups(const std::vector<ArcModel>& arcs,
                                        const std::map<std::string, ArcTables>& tables, const std::string& cell,
                                        const std::vector<std::string>& expected, const std::string& presence,
                                        std::vector<std::string>& misses) {
  // every arc of the netlist must be modelled and pass, and every pin keep a
  // group a side state and its default group
  std::vector<std::string> missed = unpassed_arcs(arcs, expected);
  std::vector<TimingArc> written;
  if (missed.empty()) written = timing_groups(arcs, tables, cell, misses);
  std::vector<std::string> pins;
  std::map<std::string, std::set<std::map<std::string, bool>>> states_of;
  for (const auto& arc : arcs) {
    if (!states_of.count(arc.stage.pin)) pins.push_back(arc.stage.pin);
    states_of[arc.stage.pin].insert(arc.stage.side_states);
  }
  for (const auto& pin : pins) {
    size_t wanted = states_of[pin].size() > 1 ? states_of[pin].size() + 1 : 1;
    size_t found = std::count_if(written.begin(), written.end(),
                                 [&](const TimingArc& group) { return group.related_pin == pin; });
    if (found < wanted && missed.empty()) missed.push_back("the timing groups of pin " + pin);
  }
  if (missed.empty()) return written;

  std::string names;
  for (const auto& name : missed) names += (names.empty() ? "" : ", ") + name;
  misses.push_back(presence + "  missed " + names + ", so the cell is left out of the Liberty whole");
  return {};
}

void describe_cell(const Corner& corner, CellRun& run) {
  // leave the cell out whole before any pin run when an arc missed
  std::string presence =
      corner.options.variant + ":liberty:" + run.name + "/" + corner.options.corner + "/present";
  auto timing =
      whole_cell_groups(run.arcs, run.tables, run.name, arc_names(run.cell, run.stages), presence, run.misses);
  if (timing.empty()) return;

  CellSpec spec;
  spec.name = run.name;
  std::string lef_path = corner.options.pdk_root + "/" + corner.options.kit + "/libs.ref/" + corner.options.library +
                         "/lef/" + corner.options.library + ".lef";
  spec.area = lef_area(read_text(lef_path), run.name, lef_path);
  spec.pg_pins = {{"VGND", "primary_ground", "VGND"}, {"VNB", "pwell", "VNB"}, {"VPB", "nwell", "VPB"},
                  {"VPWR", "primary_power", "VPWR"}};

  // measure each input's capacitance in its first sensitising state
  for (const auto& input : run.cell.inputs) {
    const ArcStage* first = nullptr;
    for (const auto& stage : run.stages)
      if (stage.pin == input) {
        first = &stage;
        break;
      }
    if (!first) throw Error(run.name + ": input " + input + " has no arc");
    ArcDrive drive = arc_drive(run.subcircuit, run.cell, *first, std::nullopt);
    auto capacitance =
        measure_pin_capacitance(corner.setup, drive, run.index.transition[run.index.transition.size() / 2],
                                run.index.load.front(), short_cell(run.name) + "_pincap_" + input);
    PinSpec pin;
    pin.name = input;
    pin.direction = "input";
    pin.rise_capacitance = capacitance.rise;
    pin.fall_capacitance = capacitance.fall;
    pin.capacitance = 0.5 * (capacitance.rise + capacitance.fall);
    std::cerr << "pin capacitance: " << input << " rise " << format_number(capacitance.rise * 1e15) << " fF, fall "
              << format_number(capacitance.fall * 1e15) << " fF\n";
    spec.pins.push_back(pin);
  }

  // one timing group a pin and side state, with both output edges
  PinSpec output;
  output.name = run.cell.output;
  output.direction = "output";
  output.function = liberty_function(run.cell);
  output.max_capacitance = run.domain.load_max;
  output.timing = timing;
  spec.pins.push_back(output);
  run.liberty = spec;
}

const std::vector<std::string>& sample_cells() {
  static const std::vector<std::string> cells{"sky130_fd_sc_hd__inv_2"};
  return cells;
}

std::string liberty_text(const Corner& corner, const std::vector<CellSpec>& cells, bool with_ecsm) {
  std::vector<CellSpec> written = cells;
  if (!with_ecsm)
    for (auto& cell : written)
      for (auto& pin : cell.pins)
        for (auto& group : pin.timing) {
          group.ecsm_rise.reset();
          group.ecsm_fall.reset();
        }
  std::vector<std::string> comments{
      "Generated by zulu characterise (zulu-crossings) from ngspice runs of the kit netlists.",
      "Header values are those of " + std::filesystem::path(corner.kit_liberty).filename().string() + "."};
  if (!with_ecsm) {
    std::string names;
    for (const auto& cell : written) names += (names.empty() ? "" : ", ") + cell.name;
    comments.push_back("Sample of the full library with " + names + " only, written without ECSM waveforms.");
  }
  std::ostringstream text;
  write_liberty(text, corner.header, "zulu_" + corner.options.corner, written, comments);
  return text.str();
}

}  // namespace zulu
