// Held-out verdicts and the written timing groups
#include <gtest/gtest.h>

#include "support.h"

#include <algorithm>
#include <cmath>
#include <iostream>

#include "core/files.h"
#include "core/measurements.h"
#include "flow/flow.h"

namespace {

zulu::StageConditions conditions(zulu::Edge edge) {
  zulu::StageConditions result;
  result.thresholds = {0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9};
  result.output_edge = edge;
  return result;
}

// figures of one point: nine TCPs, slew, overshoot time
std::vector<double> point(double others, double delay = 0.1, double slew = 0.1) {
  std::vector<double> figures(11, others);
  figures[4] = delay;
  figures[9] = slew;
  return figures;
}

zulu::Measurement falling_run(const std::vector<double>& tcp) {
  zulu::Measurement run;
  run.ok = true;
  run.point = {100e-12, 50e-15};
  run.tcp = tcp;
  return run;
}

zulu::ArcStage stage(const std::string& pin, zulu::Edge output) {
  zulu::ArcStage result;
  result.pin = pin;
  result.output_edge = output;
  result.input_edge = zulu::opposite(output);
  return result;
}

zulu::ArcTables tables() {
  zulu::ArcTables result;
  result.delay = {{1e-11, 1e-10}, {1e-15, 1e-14}, {{1e-11, 2e-11}, {3e-11, 4e-11}}};
  result.slew = result.delay;
  return result;
}

}  // namespace

TEST(Characterise, HeldoutLimitsJustPast) {
  auto edge = conditions(zulu::Edge::fall);
  EXPECT_TRUE(zulu::judge_heldout(edge, 0.5, {point(1.0)}, 0, 1.0).passed);
  EXPECT_FALSE(zulu::judge_heldout(edge, 0.5, {point(1.0001)}, 0, 1.0).passed);
  EXPECT_TRUE(zulu::judge_heldout(edge, 0.5, {point(0.5, 0.8)}, 0, 1.0).passed);
  EXPECT_FALSE(zulu::judge_heldout(edge, 0.5, {point(0.5, 0.8001)}, 0, 1.0).passed);
  EXPECT_FALSE(zulu::judge_heldout(edge, 0.5, {point(0.5, 0.1, 0.8001)}, 0, 1.0).passed);
  EXPECT_TRUE(zulu::judge_heldout(edge, 0.5, {point(0.5)}, 0, 0.5).passed);
  EXPECT_FALSE(zulu::judge_heldout(edge, 0.5, {point(0.5)}, 0, 0.4999).passed);
  auto failed = zulu::judge_heldout(edge, 0.5, {point(0.5)}, 1, 1.0);
  EXPECT_FALSE(failed.passed);
  EXPECT_NE(failed.reason.find("failed"), std::string::npos);
}

TEST(Characterise, HeldoutWorstInBothOrders) {
  auto edge = conditions(zulu::Edge::rise);
  auto up = zulu::judge_heldout(edge, 0.5, {point(0.2), point(0.9)}, 0, 1.0);
  auto down = zulu::judge_heldout(edge, 0.5, {point(0.9), point(0.2)}, 0, 1.0);
  EXPECT_DOUBLE_EQ(up.worst, 0.9);
  EXPECT_EQ(up.where, 1u);
  EXPECT_DOUBLE_EQ(down.worst, 0.9);
  EXPECT_EQ(down.where, 0u);
  EXPECT_THROW(zulu::judge_heldout(edge, 0.5, {}, 0, 1.0), zulu::Error);
  EXPECT_THROW(zulu::judge_heldout(edge, 0.5, {{0.1, 0.2}}, 0, 1.0), zulu::Error);
}

// A falling edge with TCP(0.8) = 200 ps and TCP(0.2) = 400 ps. Model errors
// of -8 ps and +16 ps are each at 0.8 of their bound, but the slew is 224 ps
// against 200 ps, 2.4 times its bound, so the point fails the cell rule.
TEST(Characterise, SlewJudgedInTheRegion) {
  auto edge = conditions(zulu::Edge::fall);
  std::vector<double> measured{500e-12, 400e-12, 350e-12, 300e-12, 280e-12, 250e-12, 230e-12, 200e-12, 150e-12};
  std::vector<double> model = measured;
  model[1] += 16e-12;
  model[7] -= 8e-12;
  auto run = falling_run(measured);
  auto ratios = zulu::figure_ratios(edge, run, model, 224e-12, std::nullopt);
  EXPECT_EQ(ratios.back(), 0.0);
  EXPECT_NEAR(ratios[1], 0.8, 1e-9);
  EXPECT_NEAR(ratios[7], 0.8, 1e-9);
  EXPECT_NEAR(ratios[9], 2.4, 1e-9);

  // an overshoot that the run shows and the model lacks is a miss
  run.overshoot_time = 5e-12;
  EXPECT_TRUE(std::isinf(zulu::figure_ratios(edge, run, measured, 200e-12, std::nullopt).back()));
  EXPECT_NEAR(zulu::figure_ratios(edge, run, measured, 200e-12, 6e-12).back(), 0.5, 1e-9);

  // and so is one that the model shows and the run does not
  run.overshoot_time.reset();
  EXPECT_TRUE(std::isinf(zulu::figure_ratios(edge, run, measured, 200e-12, 6e-12).back()));
}

TEST(Characterise, MissedArcLeftOutOfTheLiberty) {
  zulu::Domain domain{2.5e-12, 1.5e-9, 0.5e-15, 331e-15};
  std::vector<zulu::ArcModel> arcs;
  arcs.emplace_back("sky130_fd_sc_hd__inv_2", stage("A", zulu::Edge::rise), "A-Y-rise", conditions(zulu::Edge::rise), domain);
  arcs.emplace_back("sky130_fd_sc_hd__inv_2", stage("A", zulu::Edge::fall), "A-Y-fall", conditions(zulu::Edge::fall), domain);
  arcs[0].verdict = zulu::judge_heldout(arcs[0].conditions, 0.5, {point(0.6)}, 0, 1.0);
  arcs[1].verdict = zulu::judge_heldout(arcs[1].conditions, 0.5, {point(1.0001)}, 0, 1.0);
  for (auto& arc : arcs) arc.passed = arc.verdict.passed;
  std::map<std::string, zulu::ArcTables> built{{"A-Y-rise", tables()}, {"A-Y-fall", tables()}};

  // the falling edge missed, so the pin's group is not written
  std::vector<std::string> misses;
  auto groups = zulu::timing_groups(arcs, built, "sky130_fd_sc_hd__inv_2", misses);
  EXPECT_TRUE(groups.empty());
  ASSERT_EQ(misses.size(), 1u);
  EXPECT_NE(misses[0].find("inv_2/A"), std::string::npos);

  // both edges passing give one negative-unate group
  arcs[1].passed = true;
  misses.clear();
  groups = zulu::timing_groups(arcs, built, "sky130_fd_sc_hd__inv_2", misses);
  ASSERT_EQ(groups.size(), 1u);
  EXPECT_TRUE(misses.empty());
  EXPECT_EQ(groups[0].sense, "negative_unate");
  EXPECT_TRUE(groups[0].cell_rise && groups[0].cell_fall);
}

// A two-pin cell with one edge missed on either pin, with the pins planned
// in both orders, is left out whole and its presence row names the arc
TEST(Characterise, CellThatLosesAnArcIsLeftOutWhole) {
  zulu::Domain domain{2.5e-12, 1.5e-9, 0.5e-15, 331e-15};
  const std::string cell = "sky130_fd_sc_hd__nand2_1";
  const std::string presence = "plain:liberty:sky130_fd_sc_hd__nand2_1/tt_025C_1v80/present";
  std::map<std::string, zulu::ArcTables> built;
  const std::vector<std::string> names = {"A-Y-rise", "A-Y-fall", "B-Y-rise", "B-Y-fall"};
  for (const auto& name : names) built[name] = tables();
  auto plan = [&](const std::vector<std::string>& pins) {
    std::vector<zulu::ArcModel> arcs;
    for (const auto& pin : pins)
      for (auto edge : {zulu::Edge::rise, zulu::Edge::fall})
        arcs.emplace_back(cell, stage(pin, edge), pin + "-Y-" + zulu::edge_name(edge), conditions(edge), domain);
    for (auto& arc : arcs) arc.passed = true;
    return arcs;
  };

  for (const auto& order : std::vector<std::vector<std::string>>{{"A", "B"}, {"B", "A"}})
    for (const char* missed : {"A-Y-fall", "B-Y-rise"}) {
      std::cout << "pins " << order[0] << order[1] << ", " << missed << " missed\n";
      auto arcs = plan(order);
      for (auto& arc : arcs) arc.passed = arc.name != missed;
      std::vector<std::string> misses;
      auto groups = zulu::whole_cell_groups(arcs, built, cell, names, presence, misses);
      EXPECT_TRUE(groups.empty());
      auto row = std::find_if(misses.begin(), misses.end(),
                              [&](const std::string& line) { return line.rfind(presence + "  ", 0) == 0; });
      ASSERT_NE(row, misses.end());
      EXPECT_NE(row->find(missed), std::string::npos);
    }

  // every arc passing writes both pins and no row
  std::vector<std::string> misses;
  auto groups = zulu::whole_cell_groups(plan({"A", "B"}), built, cell, names, presence, misses);
  EXPECT_EQ(groups.size(), 2u);
  EXPECT_TRUE(misses.empty());

  // an arc of the netlist that was never modelled, such as a two-stage arc
  // whose composition is not built, leaves the cell out too
  auto unplanned = names;
  unplanned.push_back("S-Y-rise-A01-A10");
  misses.clear();
  EXPECT_TRUE(zulu::whole_cell_groups(plan({"A", "B"}), built, cell, unplanned, presence, misses).empty());
  ASSERT_EQ(misses.size(), 1u);
  EXPECT_NE(misses[0].find("S-Y-rise-A01-A10 (not modelled)"), std::string::npos) << misses[0];

  // and so does a cell with no modelled arc at all
  misses.clear();
  EXPECT_TRUE(zulu::whole_cell_groups({}, built, cell, names, presence, misses).empty());
  ASSERT_EQ(misses.size(), 1u);
  EXPECT_EQ(misses[0].rfind(presence + "  missed A-Y-rise (not modelled)", 0), 0u) << misses[0];

  // a cell left out whole runs no grid, so it is named without any table
  auto arcs = plan({"A", "B"});
  arcs[1].passed = false;
  misses.clear();
  EXPECT_TRUE(zulu::whole_cell_groups(arcs, {}, cell, names, presence, misses).empty());
  ASSERT_EQ(misses.size(), 1u);
  EXPECT_NE(misses[0].find(arcs[1].name), std::string::npos) << misses[0];
  EXPECT_EQ(zulu::unpassed_arcs(arcs, names), std::vector<std::string>{arcs[1].name});
  EXPECT_TRUE(zulu::unpassed_arcs(plan({"A", "B"}), names).empty());
}

// Bins counted for a short list: 0 and 0.1 in the first bin, 1.0 still in
// the last bin under 1, and only values over 1 past it
TEST(Characterise, HistogramBinsAgainstAHandCount) {
  auto bins = zulu::histogram_bins({0.0, 0.1, 0.1001, 0.35, 0.95, 1.0, 1.0001, 7.0});
  std::vector<int> expected{2, 1, 0, 1, 0, 0, 0, 0, 0, 2, 2};
  EXPECT_EQ(bins, expected);
  EXPECT_THROW(zulu::histogram_bins({0.2, std::nan("")}), zulu::Error);
  EXPECT_THROW(zulu::histogram_bins({-0.1}), zulu::Error);
  auto text = zulu::histogram("test", {0.05, 1.2});
  EXPECT_NE(text.find("(2 values)"), std::string::npos);
}

// A bilinear surface needs no point added
TEST(Characterise, GridOfABilinearSurfaceStays) {
  auto grid = zulu::refine_grid({1e-11, 1e-10, 1e-9}, {1e-15, 1e-13}, [](const zulu::Point& point) {
    double value = 1e-11 + 3e2 * point.transition * point.load / 1e-15 * 1e-3 + 2 * point.transition;
    return std::vector<double>{value, 0.5 * value};
  });
  EXPECT_EQ(grid.transitions.size(), 3u);
  EXPECT_EQ(grid.loads.size(), 2u);
  EXPECT_LT(grid.worst.at(zulu::EntrySource::model), 1e-6);
}

// A surface flat on every grid line that bulges inside the cell: only the
// check at the cell's centre sees it, and refining removes it
TEST(Characterise, GridRefinedAtTheCellCentre) {
  const double pi = 3.14159265358979;
  auto bulge = [&](const zulu::Point& point) {
    double x = std::log(point.transition / 1e-11) / std::log(10.0);
    double y = std::log(point.load / 1e-15) / std::log(10.0);
    double value = 100e-12 + 40e-12 * std::sin(pi * x) * std::sin(pi * y);
    return std::vector<double>{value, value};
  };
  auto grid = zulu::refine_grid({1e-11, 1e-10}, {1e-15, 1e-14}, bulge);
  std::cout << "refined to " << grid.transitions.size() << " x " << grid.loads.size() << " in " << grid.rounds
            << " rounds, interpolation " << zulu::describe_interpolation(grid) << " of the bound\n";
  EXPECT_GT(grid.transitions.size(), 2u);
  EXPECT_GT(grid.loads.size(), 2u);
  EXPECT_LE(grid.share_used, 1.0);
}

// A surface too rough for the size limit stops there and says how far it got
TEST(Characterise, GridStopsAtItsLimitWithTheMissNamed) {
  auto rough = [](const zulu::Point& point) {
    double value = 100e-12 * (1 + 0.5 * std::sin(1e12 * point.transition));
    return std::vector<double>{value, value};
  };
  auto grid = zulu::refine_grid({1e-11, 1e-9}, {1e-15, 1e-13}, rough);
  EXPECT_LE(grid.transitions.size(), 40u);
  EXPECT_GT(grid.share_used, 1.0);
}

// With a derate of 0.5 the table holds twice the 20-80 % time, and the model
// and the judge form it alike: a falling edge 200 ps between thresholds
// becomes 400 ps, and equal crossings give a slew ratio of zero
TEST(Characterise, SlewDerateDividesTheThresholdSpan) {
  auto edge = conditions(zulu::Edge::fall);
  edge.slew_derate = 0.5;
  std::vector<double> tcp{500e-12, 400e-12, 350e-12, 300e-12, 280e-12, 250e-12, 230e-12, 200e-12, 150e-12};
  EXPECT_NEAR(zulu::table_slew(edge, tcp), 400e-12, 1e-18);
  auto rise = conditions(zulu::Edge::rise);
  std::vector<double> rising{10e-12, 20e-12, 30e-12, 40e-12, 50e-12, 60e-12, 70e-12, 80e-12, 90e-12};
  EXPECT_NEAR(zulu::table_slew(rise, rising), 60e-12, 1e-18);
  auto ratios = zulu::figure_ratios(edge, falling_run(tcp), tcp, zulu::table_slew(edge, tcp), std::nullopt);
  EXPECT_EQ(ratios[9], 0.0);
  edge.slew_derate = 0;
  EXPECT_THROW(zulu::table_slew(edge, tcp), zulu::Error);
}

// Side states join the name only where a pin and edge have several
TEST(Characterise, ArcNamesCarrySideStatesOnlyWhereNeeded) {
  zulu::CellNetlist cell;
  cell.output = "Y";
  auto single = stage("A", zulu::Edge::rise);
  auto first = stage("B1", zulu::Edge::rise);
  first.side_states = {{"A1", false}, {"A2", true}};
  auto second = stage("B1", zulu::Edge::rise);
  second.side_states = {{"A1", true}, {"A2", false}};
  auto names = zulu::arc_names(cell, {single, first, second});
  ASSERT_EQ(names.size(), 3u);
  EXPECT_EQ(names[0], "A-Y-rise");
  EXPECT_EQ(names[1], "B1-Y-rise-A10-A21");
  EXPECT_EQ(names[2], "B1-Y-rise-A11-A20");
}

// Two stack arcs of nand2_1 fitted on one thread and on three. The fits stop
// after two steps a start, which is enough to show that they match.
TEST(Characterise, FitArcsSameOnOneAndThreeWorkers) {
  struct Arc {
    const char* name;
    zulu::StackCase which;
    zulu::StackNetlist netlist;
  };
  // stack node capacitances of the characterise run that wrote the fit runs
  const Arc arcs[] = {{"A-Y-fall", zulu::StackCase::upper, {4.69806e-16, 1.60104e-16, std::nullopt, std::nullopt}},
                      {"B-Y-fall", zulu::StackCase::lower, {3.10129e-16, 1.60104e-16, std::nullopt, std::nullopt}}};
  auto fitted = [&](int workers) {
    zulu::CellRun run;
    run.name = "sky130_fd_sc_hd__nand2_1";
    zulu::Domain domain{2.5e-12, 1.5e-9, 5e-16, 1.66636e-13};
    for (const Arc& arc : arcs) {
      std::string path = source_dir() + "/tests/cases/stack/nand2_1_tt_plain_" + arc.name + ".csv";
      zulu::ArcModel model(run.name, stage(std::string(1, arc.name[0]), zulu::Edge::fall), arc.name,
                           conditions(zulu::Edge::fall), domain);
      zulu::FitSettings settings = zulu::stack_fit_settings();
      settings.iterations = 2;
      model.model = std::make_shared<zulu::StackModel>(model.conditions, arc.which, false, arc.netlist, settings);
      model.fit_runs = zulu::read_measurements(zulu::read_text(path), model.conditions.thresholds, path);
      run.arcs.push_back(std::move(model));
    }
    std::cout << "fitting on " << workers << " workers\n";
    zulu::fit_arcs(run, workers);
    return run;
  };
  auto one = fitted(1);
  auto three = fitted(3);

  ASSERT_EQ(one.arcs.size(), 2u);
  ASSERT_EQ(three.arcs.size(), 2u);
  EXPECT_TRUE(one.misses.empty());
  EXPECT_TRUE(three.misses.empty());
  for (size_t a = 0; a < 2; ++a) {
    SCOPED_TRACE(one.arcs[a].name);
    ASSERT_TRUE(one.arcs[a].fitted && three.arcs[a].fitted);
    EXPECT_EQ(one.arcs[a].model->fit_residual(), three.arcs[a].model->fit_residual());
    auto single = one.arcs[a].model->coefficients();
    auto several = three.arcs[a].model->coefficients();
    ASSERT_EQ(single.size(), several.size());
    for (size_t k = 0; k < single.size(); ++k) {
      EXPECT_EQ(single[k].first, several[k].first);
      EXPECT_EQ(single[k].second, several[k].second) << single[k].first;
    }
    std::cout << "  " << one.arcs[a].name << ": " << single.size() << " coefficients, fit residual "
              << one.arcs[a].model->fit_residual() << "\n";
  }
}

namespace {

// A falling run whose crossings step 20 ps from 180 ps at 0.1 of vdd to
// 20 ps at 0.9, so TCP(0.5) is 100 ps and the slew 120 ps
zulu::Measurement stepped_run(double transition) {
  std::vector<double> tcp;
  for (int k = 1; k <= 9; ++k) tcp.push_back((200 - 20 * k) * 1e-12);
  zulu::Measurement run = falling_run(tcp);
  run.point.transition = transition;
  return run;
}

zulu::TcpModel::Prediction predicted(const zulu::Measurement& run, double shift_at_half, double slew_shift,
                                     std::optional<double> overshoot = std::nullopt) {
  zulu::TcpModel::Prediction prediction;
  prediction.tcp = run.tcp;
  prediction.tcp[4] += shift_at_half;
  prediction.slew = 120e-12 + slew_shift;
  prediction.overshoot = overshoot;
  return prediction;
}

zulu::CaseArc case_arc(const std::string& name, zulu::Edge edge, std::optional<zulu::StackCase> which,
                       std::function<zulu::TcpModel::Prediction(const zulu::Point&)> predict) {
  zulu::CaseArc arc;
  arc.name = name;
  arc.output_edge = edge;
  arc.stack_case = which;
  if (which) arc.stack_nodes = {"X"};
  arc.conditions = conditions(zulu::Edge::fall);
  arc.predict = std::move(predict);
  arc.runs = {stepped_run(100e-12), stepped_run(200e-12)};
  return arc;
}

}  // namespace

// A 10 ps difference at TCP(0.5) = 100 ps is twice its 5 ps bound, and 3 ps
// on the 120 ps slew half its 6 ps bound
TEST(Characterise, CaseDifferenceAgainstAHandValue) {
  auto edge = conditions(zulu::Edge::fall);
  auto run = stepped_run(100e-12);
  EXPECT_NEAR(zulu::prediction_difference(edge, run, predicted(run, 0, 0), predicted(run, 10e-12, 3e-12)), 2.0, 1e-9);
  EXPECT_NEAR(zulu::prediction_difference(edge, run, predicted(run, 0, 0), predicted(run, 1e-12, -3e-12)), 0.5, 1e-9);
  EXPECT_NEAR(zulu::prediction_difference(edge, run, predicted(run, 0, 0), predicted(run, 0, 0)), 0.0, 1e-12);
}

// The greatest difference is taken whichever run holds it
TEST(Characterise, CaseDifferenceGreatestInBothOrders) {
  for (double big_at : {100e-12, 200e-12}) {
    auto upper = [](const zulu::Point& point) { return predicted(stepped_run(point.transition), 0, 0); };
    auto lower = [big_at](const zulu::Point& point) {
      auto run = stepped_run(point.transition);
      return point.transition == big_at ? predicted(run, 15e-12, 0) : predicted(run, 5e-12, 0);
    };
    std::vector<zulu::CaseArc> arcs{case_arc("A-Y-fall", zulu::Edge::fall, zulu::StackCase::upper, upper),
                                    case_arc("B-Y-fall", zulu::Edge::fall, zulu::StackCase::lower, lower)};
    auto first = zulu::case_difference(arcs, 0);
    auto second = zulu::case_difference(arcs, 1);
    ASSERT_TRUE(first && second);
    EXPECT_NEAR(*first, 3.0, 1e-9);
    EXPECT_NEAR(*second, 3.0, 1e-9);
  }
}

// Only an arc of the same edge and stack node with the other case counts
TEST(Characterise, CaseDifferenceNeedsTheOtherCaseArc) {
  auto same = [](const zulu::Point& point) { return predicted(stepped_run(point.transition), 0, 0); };
  std::vector<zulu::CaseArc> arcs{case_arc("A-Y-fall", zulu::Edge::fall, zulu::StackCase::upper, same),
                                  case_arc("B-Y-rise", zulu::Edge::rise, zulu::StackCase::lower, same),
                                  case_arc("C-Y-fall", zulu::Edge::fall, zulu::StackCase::upper, same),
                                  case_arc("D-Y-fall", zulu::Edge::fall, std::nullopt, same)};
  for (size_t arc = 0; arc < arcs.size(); ++arc) EXPECT_FALSE(zulu::case_difference(arcs, arc)) << arcs[arc].name;

  // the lower arc on another stack node is no partner either
  arcs.push_back(case_arc("E-Y-fall", zulu::Edge::fall, zulu::StackCase::lower, same));
  arcs.back().stack_nodes = {"Z"};
  EXPECT_FALSE(zulu::case_difference(arcs, 0));
  arcs.back().stack_nodes = {"X"};
  ASSERT_TRUE(zulu::other_case_arc(arcs, 0));
  EXPECT_EQ(*zulu::other_case_arc(arcs, 0), 4u);
  EXPECT_EQ(*zulu::other_case_arc(arcs, 4), 0u);

  // an arc whose runs all failed has no figure
  arcs[4].runs = {zulu::Measurement{}};
  EXPECT_FALSE(zulu::case_difference(arcs, 4));
}

// The overshoot time is compared only where both models and the run have one
TEST(Characterise, CaseDifferenceSkipsAFigureMissingFromOneModel) {
  auto edge = conditions(zulu::Edge::fall);
  auto run = stepped_run(100e-12);
  run.overshoot_time = 40e-12;
  EXPECT_NEAR(zulu::prediction_difference(edge, run, predicted(run, 0, 0, 40e-12), predicted(run, 0, 0)), 0.0, 1e-12);
  EXPECT_NEAR(zulu::prediction_difference(edge, run, predicted(run, 0, 0), predicted(run, 0, 0, 90e-12)), 0.0, 1e-12);
  EXPECT_NEAR(zulu::prediction_difference(edge, run, predicted(run, 0, 0, 40e-12), predicted(run, 0, 0, 48e-12)), 4.0,
              1e-9);
  run.overshoot_time.reset();
  EXPECT_NEAR(zulu::prediction_difference(edge, run, predicted(run, 0, 0, 40e-12), predicted(run, 0, 0, 48e-12)), 0.0,
              1e-12);
}

// A garbled prediction or a failed run is refused
TEST(Characterise, CaseDifferenceRefusesGarbledInput) {
  auto edge = conditions(zulu::Edge::fall);
  auto run = stepped_run(100e-12);
  auto short_prediction = predicted(run, 0, 0);
  short_prediction.tcp.pop_back();
  EXPECT_THROW(zulu::prediction_difference(edge, run, predicted(run, 0, 0), short_prediction), zulu::Error);
  EXPECT_THROW(zulu::prediction_difference(edge, run, short_prediction, predicted(run, 0, 0)), zulu::Error);
  auto not_a_number = predicted(run, 0, 0);
  not_a_number.slew = std::nan("");
  EXPECT_THROW(zulu::prediction_difference(edge, run, predicted(run, 0, 0), not_a_number), zulu::Error);
  run.ok = false;
  EXPECT_THROW(zulu::prediction_difference(edge, run, predicted(run, 0, 0), predicted(run, 0, 0)), zulu::Error);
}

// A rise arc of a NAND probes the stack node of the opposing network, as characterise does
TEST(Characterise, ArcDriveProbesTheStack) {
  zulu::Subcircuit subcircuit;
  zulu::CellNetlist cell;
  cell.output = "Y";
  auto rise = stage("A", zulu::Edge::rise);
  auto fall = stage("A", zulu::Edge::fall);
  fall.stack_nodes = {"X"};
  EXPECT_TRUE(zulu::arc_drive(subcircuit, cell, rise, std::nullopt).inner_nodes.empty());
  EXPECT_EQ(zulu::arc_drive(subcircuit, cell, rise, fall).inner_nodes, std::vector<std::string>{"X"});
  EXPECT_EQ(zulu::arc_drive(subcircuit, cell, fall, fall).inner_nodes, std::vector<std::string>{"X"});
}

// The measured case difference from two sets of runs: every TCP 10 ps later
// is 5 bounds on TCP(0.9) of 20 ps (2 ps floor), taken at whichever point
// holds it
TEST(Characterise, MeasuredCaseDifferenceGreatestInBothOrders) {
  auto edge = conditions(zulu::Edge::fall);
  auto shifted = [](double transition, double shift) {
    auto run = stepped_run(transition);
    for (auto& value : run.tcp) value += shift;
    return run;
  };
  std::vector<zulu::Measurement> own = {stepped_run(100e-12), stepped_run(200e-12)};
  for (int big = 0; big < 2; ++big) {
    std::vector<zulu::Measurement> other = {shifted(100e-12, big == 0 ? 10e-12 : 1e-12),
                                            shifted(200e-12, big == 0 ? 1e-12 : 10e-12)};
    auto difference = zulu::measured_case_difference(edge, own, other);
    ASSERT_TRUE(difference.has_value());
    std::cout << "  greatest at point " << big << ": " << *difference << "\n";
    EXPECT_NEAR(*difference, 5.0, 1e-9);
  }
}

// A failed run, another point or another count of runs is an error
TEST(Characterise, MeasuredCaseDifferenceRefusesMissingRuns) {
  auto edge = conditions(zulu::Edge::fall);
  std::vector<zulu::Measurement> own = {stepped_run(100e-12), stepped_run(200e-12)};
  auto failed = own;
  failed[1].ok = false;
  failed[1].tcp.clear();
  EXPECT_THROW(zulu::measured_case_difference(edge, own, failed), zulu::Error);
  EXPECT_THROW(zulu::measured_case_difference(edge, failed, own), zulu::Error);
  auto moved = own;
  moved[0].point.load *= 1.01;
  EXPECT_THROW(zulu::measured_case_difference(edge, own, moved), zulu::Error);
  EXPECT_THROW(zulu::measured_case_difference(edge, own, {own[0]}), zulu::Error);
}

TEST(Characterise, PointsFileReadAndRefused) {
  auto points = zulu::read_points("transition_s,load_f\n30e-12,0.5e-15\n\n65e-12,2e-15\n", "line.csv");
  ASSERT_EQ(points.size(), 2u);
  EXPECT_DOUBLE_EQ(points[0].transition, 30e-12);
  EXPECT_DOUBLE_EQ(points[1].load, 2e-15);
  for (const char* text : {"", "transition,load\n30e-12,0.5e-15\n", "transition_s,load_f\n",
                           "transition_s,load_f\n30e-12\n", "transition_s,load_f\n30e-12,0.5e-15,1\n",
                           "transition_s,load_f\n30p,0.5e-15\n", "transition_s,load_f\n30e-12,0\n",
                           "transition_s,load_f\n-30e-12,0.5e-15\n", "transition_s,load_f\nnan,0.5e-15\n"}) {
    std::cout << "refused: " << text << "\n";
    EXPECT_THROW(zulu::read_points(text, "line.csv"), zulu::Error);
  }
}
