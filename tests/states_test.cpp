// Side states in the Liberty
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <iostream>
#include <set>

#include "cell/arcs.h"
#include "cell/netlist.h"
#include "flow/flow.h"
#include "support.h"

namespace {

using zulu::ArcModel;
using zulu::ArcTables;
using zulu::Edge;
using zulu::Table;
using zulu::TimingArc;
using States = std::map<std::string, bool>;

const std::string kKit = source_dir() + "/tests/fixtures/kit_netlists/sky130_fd_sc_hd.six_cells.spice";

// Delay in ps of a transition in ps and a load in fF. It is bilinear, so
// every grid reproduces it exactly, and its corners all differ.
double base(double transition, double load) { return 20 + 0.3 * transition + 2.5 * load + 0.01 * transition * load; }

Table table_of(const std::vector<double>& transitions, const std::vector<double>& loads,
               const std::function<double(double, double)>& delay) {
  Table table;
  for (double transition : transitions) table.transition.push_back(transition * 1e-12);
  for (double load : loads) table.load.push_back(load * 1e-15);
  for (double transition : transitions) {
    table.values.emplace_back();
    for (double load : loads) table.values.back().push_back(delay(transition, load) * 1e-12);
  }
  return table;
}

Table shifted(double offset) {
  return table_of({10, 100, 1000}, {1, 10, 100}, [=](double t, double l) { return base(t, l) + offset; });
}

// Slew and ECSM follow the delay, so that each can be traced to its arc
ArcTables arc_tables(const Table& delay) {
  ArcTables tables;
  tables.delay = delay;
  tables.slew = delay;
  tables.ecsm.thresholds.assign(1, 0.5);
  for (auto& row : tables.slew.values)
    for (auto& value : row) value *= 2;
  for (const auto& row : delay.values) {
    tables.ecsm.times.emplace_back();
    for (double value : row) tables.ecsm.times.back().push_back(std::vector<double>(1, value));
  }
  return tables;
}

ArcModel state_arc(const std::string& pin, Edge output, const States& states, const std::string& name) {
  zulu::ArcStage stage;
  stage.pin = pin;
  stage.output_edge = output;
  stage.input_edge = zulu::opposite(output);
  stage.side_states = states;
  zulu::StageConditions conditions;
  conditions.output_edge = output;
  ArcModel arc("sky130_fd_sc_hd__a21oi_2", stage, name, conditions, zulu::Domain{});
  arc.passed = true;
  return arc;
}

// Pin B1 in the states A1=0 and A1=1 with both output edges
struct TwoStates {
  std::vector<ArcModel> arcs;
  std::map<std::string, ArcTables> tables;

  TwoStates(const Table& low_rise, const Table& low_fall, const Table& high_rise, const Table& high_fall,
            bool high_first = false) {
    std::vector<ArcModel> low{state_arc("B1", Edge::rise, {{"A1", false}}, "B1-Y-rise-A10"),
                              state_arc("B1", Edge::fall, {{"A1", false}}, "B1-Y-fall-A10")};
    std::vector<ArcModel> high{state_arc("B1", Edge::rise, {{"A1", true}}, "B1-Y-rise-A11"),
                               state_arc("B1", Edge::fall, {{"A1", true}}, "B1-Y-fall-A11")};
    for (auto* part : high_first ? std::vector<std::vector<ArcModel>*>{&high, &low}
                                 : std::vector<std::vector<ArcModel>*>{&low, &high})
      arcs.insert(arcs.end(), part->begin(), part->end());
    tables = {{"B1-Y-rise-A10", arc_tables(low_rise)},
              {"B1-Y-fall-A10", arc_tables(low_fall)},
              {"B1-Y-rise-A11", arc_tables(high_rise)},
              {"B1-Y-fall-A11", arc_tables(high_fall)}};
  }

  std::vector<TimingArc> groups(std::vector<std::string>& misses) const {
    auto written = zulu::timing_groups(arcs, tables, "sky130_fd_sc_hd__a21oi_2", misses);
    for (const auto& group : written)
      std::cout << "  group " << group.related_pin << " when '" << group.when << "' sdf_cond '" << group.sdf_cond
                << "'\n";
    for (const auto& miss : misses) std::cout << "  " << miss << "\n";
    return written;
  }
};

const TimingArc* default_group(const std::vector<TimingArc>& groups) {
  for (const auto& group : groups)
    if (group.when.empty()) return &group;
  return nullptr;
}

void expect_same(const Table& actual, const Table& expected) {
  EXPECT_EQ(actual.transition, expected.transition);
  EXPECT_EQ(actual.load, expected.load);
  EXPECT_EQ(actual.values, expected.values);
}

}  // namespace

TEST(SideStates, ConditionStrings) {
  EXPECT_EQ(zulu::when_condition({{"A1", false}, {"A2", true}}), "!A1&A2");
  EXPECT_EQ(zulu::sdf_condition({{"A1", false}, {"A2", true}}), "A1 == 1'b0 && A2 == 1'b1");
  EXPECT_EQ(zulu::when_condition({{"A1", true}, {"A2", false}}), "A1&!A2");
  EXPECT_EQ(zulu::sdf_condition({{"A1", true}, {"A2", false}}), "A1 == 1'b1 && A2 == 1'b0");
  EXPECT_EQ(zulu::when_condition({}), "");
  EXPECT_EQ(zulu::sdf_condition({}), "");
}

// Every arc of the kit's a21oi_2 and nand2_1 passes with a table of its own
TEST(SideStates, KitCellGroups) {
  auto groups_of = [](const std::string& cell_name, std::vector<std::string>& misses) {
    auto cell = zulu::make_cell(zulu::read_subcircuit(kKit, cell_name));
    auto stages = zulu::timing_arcs(cell);
    auto names = zulu::arc_names(cell, stages);
    std::vector<ArcModel> arcs;
    std::map<std::string, ArcTables> tables;
    for (size_t k = 0; k < stages.size(); ++k) {
      arcs.push_back(state_arc(stages[k].pin, stages[k].output_edge, stages[k].side_states, names[k]));
      arcs.back().stage = stages[k];
      tables[names[k]] = arc_tables(shifted(static_cast<double>(k)));
      std::cout << "  " << names[k] << " offset " << k << " ps\n";
    }
    auto groups = zulu::timing_groups(arcs, tables, cell_name, misses);
    for (const auto& group : groups)
      std::cout << "  " << cell_name << " group " << group.related_pin << " when '" << group.when << "' sdf_cond '"
                << group.sdf_cond << "'\n";
    return std::make_pair(groups, tables);
  };

  // a21oi_2: B1 in three states and a default group, A1 and A2 in one state each
  std::vector<std::string> misses;
  auto [groups, tables] = groups_of("sky130_fd_sc_hd__a21oi_2", misses);
  EXPECT_TRUE(misses.empty());
  std::set<std::string> whens, conditions;
  std::vector<const TimingArc*> plain;
  for (const auto& group : groups) {
    if (group.related_pin != "B1") {
      EXPECT_TRUE(group.when.empty() && group.sdf_cond.empty()) << group.related_pin;
      continue;
    }
    if (group.when.empty()) {
      EXPECT_TRUE(group.sdf_cond.empty());
      plain.push_back(&group);
      continue;
    }
    whens.insert(group.when);
    conditions.insert(group.sdf_cond);
  }
  EXPECT_EQ(whens, (std::set<std::string>{"!A1&!A2", "!A1&A2", "A1&!A2"}));
  EXPECT_EQ(conditions, (std::set<std::string>{"A1 == 1'b0 && A2 == 1'b0", "A1 == 1'b0 && A2 == 1'b1",
                                               "A1 == 1'b1 && A2 == 1'b0"}));
  EXPECT_EQ(groups.size(), 6u);
  ASSERT_EQ(plain.size(), 1u);

  // the last planned B1 arc of each edge has the largest offset, so it is slowest everywhere
  const ArcTables* last_rise = nullptr;
  const ArcTables* last_fall = nullptr;
  auto cell = zulu::make_cell(zulu::read_subcircuit(kKit, "sky130_fd_sc_hd__a21oi_2"));
  auto stages = zulu::timing_arcs(cell);
  auto names = zulu::arc_names(cell, stages);
  for (size_t k = 0; k < stages.size(); ++k)
    if (stages[k].pin == "B1") (stages[k].output_edge == Edge::rise ? last_rise : last_fall) = &tables.at(names[k]);
  ASSERT_TRUE(last_rise && last_fall);
  expect_same(*plain[0]->cell_rise, last_rise->delay);
  expect_same(*plain[0]->cell_fall, last_fall->delay);

  // nand2_1 has one state a pin, so nothing changes
  misses.clear();
  auto nand = groups_of("sky130_fd_sc_hd__nand2_1", misses).first;
  EXPECT_TRUE(misses.empty());
  ASSERT_EQ(nand.size(), 2u);
  for (const auto& group : nand) EXPECT_TRUE(group.when.empty() && group.sdf_cond.empty());
}

TEST(SideStates, PickerSlowerStateInBothOrders) {
  Table fast = shifted(0), slow = shifted(4);
  auto up = zulu::pick_slowest_state({fast, slow});
  auto down = zulu::pick_slowest_state({slow, fast});
  EXPECT_EQ(up.state, 1u);
  EXPECT_EQ(down.state, 0u);
  EXPECT_EQ(up.shortfall, 0.0);
  EXPECT_EQ(down.shortfall, 0.0);
}

// State 1 is slowest at 15 of the 16 union points. State 2 is 6 ps slower
// than it at (1000 ps, 100 fF), where its delay is 1579 ps and the bound 78.95 ps.
TEST(SideStates, PickerThreeStatesOnDifferentGrids) {
  std::vector<Table> states{
      table_of({10, 100, 1000}, {1, 10, 100}, base),
      table_of({10, 300, 1000}, {1, 30, 100}, [](double t, double l) { return base(t, l) + 3; }),
      table_of({10, 1000}, {1, 100}, [](double t, double l) {
        return base(t, l) - 1 + 10 * (t - 10) / 990 * (l - 1) / 99;
      })};
  std::vector<size_t> order{0, 1, 2};
  do {
    std::vector<Table> tables;
    for (size_t k : order) tables.push_back(states[k]);
    auto pick = zulu::pick_slowest_state(tables);
    std::cout << "  order " << order[0] << order[1] << order[2] << ": state " << order[pick.state] << " short by "
              << pick.shortfall << "\n";
    EXPECT_EQ(order[pick.state], 1u);
    EXPECT_EQ(order[pick.slowest], 2u);
    EXPECT_NEAR(pick.shortfall, 6 / 78.95, 1e-9);
    EXPECT_NEAR(pick.where.transition, 1000e-12, 1e-18);
    EXPECT_NEAR(pick.where.load, 100e-15, 1e-21);
  } while (std::next_permutation(order.begin(), order.end()));
}

// The fine state is slower only at (100 ps, 10 fF), which the coarse grid
// lacks, by 2 ps on 87 ps (bound 4.35 ps)
TEST(SideStates, PickerComparesBetweenCoarsePoints) {
  Table coarse = table_of({10, 1000}, {1, 100}, base);
  Table fine = table_of({10, 100, 1000}, {1, 10, 100}, [](double t, double l) {
    return t == 100 && l == 10 ? base(t, l) + 2 : base(t, l) - 1;
  });
  for (bool coarse_first : {true, false}) {
    auto pick = zulu::pick_slowest_state(coarse_first ? std::vector<Table>{coarse, fine}
                                                      : std::vector<Table>{fine, coarse});
    EXPECT_EQ(pick.state, coarse_first ? 0u : 1u);
    EXPECT_NEAR(pick.shortfall, 2 / 4.35, 1e-9);
    EXPECT_NEAR(pick.where.transition, 100e-12, 1e-18);
    EXPECT_NEAR(pick.where.load, 10e-15, 1e-21);
  }
}

// State A1=1 is 1 ps faster than A1=0 except at the last corner, where it is
// slower by delta. The ratio to the bound there is delta / (0.05 (135 + delta)).
TEST(SideStates, ShortfallJustPastTheLimit) {
  auto rising = [](double delta) {
    Table low = table_of({10, 100}, {1, 10}, [](double t, double l) {
      return t < 50 ? 100 + 10 * (l > 5) : 120 + 15 * (l > 5);
    });
    Table high = table_of({10, 100}, {1, 10}, [=](double t, double l) {
      return t < 50 ? 99 + 10 * (l > 5) : (l > 5 ? 135 + delta : 119);
    });
    return std::make_pair(low, high);
  };
  auto delta = [](double ratio) { return ratio * 0.05 * 135 / (1 - 0.05 * ratio); };
  Table fall_low = shifted(2), fall_high = shifted(0);

  for (bool high_first : {false, true}) {
    std::cout << "  A1=1 arcs " << (high_first ? "first" : "last") << "\n";
    auto past = rising(delta(0.2001));
    TwoStates over(past.first, fall_low, past.second, fall_high, high_first);
    std::vector<std::string> misses;
    auto groups = over.groups(misses);
    EXPECT_EQ(groups.size(), 2u);
    EXPECT_EQ(default_group(groups), nullptr);
    ASSERT_EQ(misses.size(), 1u);
    EXPECT_EQ(misses[0].rfind("zulu:arc:a21oi_2/B1  rise state !A1,", 0), 0u);
    EXPECT_NE(misses[0].find(" 0.2001 of the bound"), std::string::npos);

    auto under = rising(delta(0.1999));
    TwoStates within(under.first, fall_low, under.second, fall_high, high_first);
    misses.clear();
    groups = within.groups(misses);
    EXPECT_TRUE(misses.empty());
    ASSERT_EQ(groups.size(), 3u);
    const TimingArc* fallback = default_group(groups);
    ASSERT_NE(fallback, nullptr);
    expect_same(*fallback->cell_rise, under.first);
    expect_same(*fallback->cell_fall, fall_low);
  }
}

// A1=0 is slower on the rising output and A1=1 on the falling one
TEST(SideStates, DefaultGroupTakesEachEdgeFromItsSlowestState) {
  TwoStates pin(shifted(5), shifted(0), shifted(1), shifted(3));
  pin.arcs[2].stage.input_edge = Edge::rise;
  pin.arcs[3].stage.input_edge = Edge::fall;
  std::vector<std::string> misses;
  auto groups = pin.groups(misses);
  EXPECT_TRUE(misses.empty());
  ASSERT_EQ(groups.size(), 3u);
  EXPECT_EQ(groups[0].when, "!A1");
  EXPECT_EQ(groups[0].sense, "negative_unate");
  EXPECT_EQ(groups[1].when, "A1");
  EXPECT_EQ(groups[1].sense, "positive_unate");

  const TimingArc& fallback = groups[2];
  EXPECT_TRUE(fallback.when.empty() && fallback.sdf_cond.empty());
  EXPECT_EQ(fallback.sense, "non_unate");
  const ArcTables& rise = pin.tables.at("B1-Y-rise-A10");
  const ArcTables& fall = pin.tables.at("B1-Y-fall-A11");
  expect_same(*fallback.cell_rise, rise.delay);
  expect_same(*fallback.rise_transition, rise.slew);
  EXPECT_EQ(fallback.ecsm_rise->times, rise.ecsm.times);
  expect_same(*fallback.cell_fall, fall.delay);
  expect_same(*fallback.fall_transition, fall.slew);
  EXPECT_EQ(fallback.ecsm_fall->times, fall.ecsm.times);
}

// A state that misses an edge leaves out every group of the pin, the whole
// states' groups too, because STA would time the missing state with them
TEST(SideStates, MissingEdgeLeavesThePinOut) {
  TwoStates pin(shifted(1), shifted(1), shifted(0), shifted(0));
  pin.arcs[3].passed = false;
  std::vector<std::string> misses;
  auto groups = pin.groups(misses);
  EXPECT_TRUE(groups.empty());
  ASSERT_EQ(misses.size(), 2u);
  EXPECT_EQ(misses[0], "zulu:arc:a21oi_2/B1  one output edge missed in state A1, its timing group is left out");
  EXPECT_EQ(misses[1], "zulu:arc:a21oi_2/B1  state A1 missed an output edge, so no timing group of the pin is written");

  // the same with the other state missing, and with no passed arc at all in a state
  TwoStates other(shifted(1), shifted(1), shifted(0), shifted(0));
  other.arcs[0].passed = false;
  misses.clear();
  EXPECT_TRUE(other.groups(misses).empty());
  ASSERT_EQ(misses.size(), 2u);
  EXPECT_NE(misses[1].find("state !A1 missed an output edge"), std::string::npos) << misses[1];
  pin.arcs[2].passed = false;
  misses.clear();
  EXPECT_TRUE(pin.groups(misses).empty());
  ASSERT_EQ(misses.size(), 1u);
  EXPECT_NE(misses[0].find("no timing group of the pin is written"), std::string::npos);
}

TEST(SideStates, PickerRefusesGarbledTables) {
  Table good = shifted(0);
  auto refused = [&](Table bad, const std::string& what) {
    std::string message = error_of([&] { zulu::pick_slowest_state({good, bad}); });
    std::cout << "  " << what << ": " << message << "\n";
    EXPECT_FALSE(message.empty()) << what;
    message = error_of([&] { zulu::pick_slowest_state({bad, good}); });
    EXPECT_FALSE(message.empty()) << what;
  };
  EXPECT_FALSE(error_of([] { zulu::pick_slowest_state({}); }).empty());
  refused(Table{}, "empty table");
  Table bad = good;
  bad.values.clear();
  refused(bad, "no values");
  bad = good;
  std::swap(bad.transition[0], bad.transition[1]);
  refused(bad, "transitions out of order");
  bad = good;
  bad.load[1] = bad.load[0];
  refused(bad, "repeated load");
  bad = good;
  bad.values[1].pop_back();
  refused(bad, "short row");
  bad = good;
  bad.values[2][2] = std::nan("");
  refused(bad, "not a number");
  bad = good;
  bad.load.back() *= 2;
  refused(bad, "other load span");
}

// Each state is the slowest at two of the four points. A1=0 falls short by
// 1 ps on 101 ps, A1=1 by 4 ps on 120 ps, so A1=0 is picked.
TEST(SideStates, PickerTieGoesToTheSmallerShortfall) {
  Table low = table_of({10, 100}, {1, 10}, [](double t, double l) {
    return t < 50 ? 100 + 10 * (l > 5) : 120 + 10 * (l > 5);
  });
  Table high = table_of({10, 100}, {1, 10}, [](double t, double l) {
    return t < 50 ? 101 + 10 * (l > 5) : 116 + 10 * (l > 5);
  });
  auto first = zulu::pick_slowest_state({low, high});
  auto second = zulu::pick_slowest_state({high, low});
  EXPECT_EQ(first.state, 0u);
  EXPECT_EQ(second.state, 1u);
  EXPECT_NEAR(first.shortfall, 1 / 5.05, 1e-9);
  EXPECT_NEAR(second.shortfall, 1 / 5.05, 1e-9);
}
