// Solver check figures
#include <cmath>

#include "solver/compare.h"
#include "support.h"

using zulu::solver::compare_figures;
using zulu::solver::FigureRatio;
using zulu::StageFigures;
using zulu::solver::worst_figure;

namespace {

const std::vector<double> thresholds{0.2, 0.5, 0.8};

StageFigures falling(double scale) {
  StageFigures figures;
  figures.tcp = {100e-12 * scale, 50e-12 * scale, 20e-12 * scale};
  figures.slew = 80e-12 * scale;
  figures.overshoot_time = 10e-12 * scale;
  return figures;
}

double ratio_of(const std::vector<FigureRatio>& ratios, const std::string& figure) {
  for (const auto& ratio : ratios)
    if (ratio.figure == figure) return ratio.ratio;
  ADD_FAILURE() << "no figure " << figure;
  return -1;
}

}  // namespace

// 5 % of 100 ps is 5 ps; under 40 ps the 2 ps floor holds
TEST(SolverCompare, RatiosAgainstHandCalculation) {
  StageFigures reference = falling(1.0);
  StageFigures solver = reference;
  solver.tcp = {104e-12, 51e-12, 21e-12};
  solver.slew = 84e-12;
  solver.overshoot_time = 11e-12;
  auto ratios = compare_figures(solver, reference, thresholds);
  EXPECT_NEAR(ratio_of(ratios, "tcp 0.2"), 0.8, 1e-9);
  EXPECT_NEAR(ratio_of(ratios, "tcp 0.5"), 0.4, 1e-9);
  EXPECT_NEAR(ratio_of(ratios, "tcp 0.8"), 0.5, 1e-9);
  EXPECT_NEAR(ratio_of(ratios, "slew"), 1.0, 1e-9);
  EXPECT_NEAR(ratio_of(ratios, "overshoot time"), 0.5, 1e-9);
  EXPECT_EQ(worst_figure(ratios).figure, "slew");
}

// a factor of 2 on one crossing is caught
TEST(SolverCompare, FactorOfTwoFails) {
  StageFigures reference = falling(1.0);
  StageFigures solver = reference;
  solver.tcp[1] *= 2;
  EXPECT_GT(worst_figure(compare_figures(solver, reference, thresholds)).ratio, 1.0);
}

TEST(SolverCompare, OvershootOnOneSideFails) {
  StageFigures reference = falling(1.0);
  StageFigures solver = reference;
  solver.overshoot_time.reset();
  EXPECT_TRUE(std::isinf(ratio_of(compare_figures(solver, reference, thresholds), "overshoot time")));
  EXPECT_TRUE(std::isinf(ratio_of(compare_figures(reference, solver, thresholds), "overshoot time")));
  solver.overshoot_time.reset();
  reference.overshoot_time.reset();
  for (const auto& ratio : compare_figures(solver, reference, thresholds)) EXPECT_NE(ratio.figure, "overshoot time");
}

TEST(SolverCompare, FarEnd) {
  StageFigures reference = falling(1.0);
  reference.far_tcp = {120e-12, 70e-12, 40e-12};
  reference.far_slew = 90e-12;
  StageFigures solver = reference;
  solver.far_tcp[0] = 126e-12;
  auto ratios = compare_figures(solver, reference, thresholds);
  EXPECT_NEAR(ratio_of(ratios, "far tcp 0.2"), 1.0, 1e-9);
  EXPECT_NEAR(ratio_of(ratios, "far slew"), 0.0, 1e-9);
}

// the bump is compared beside the crossings and never among them
TEST(SolverCompare, BumpComparedApart) {
  StageFigures reference = falling(1.0);
  reference.bump = 0.30;
  reference.bump_time = 30e-12;
  StageFigures solver = reference;
  solver.bump = 0.32;
  solver.bump_time = 31e-12;
  for (const auto& ratio : compare_figures(solver, reference, thresholds)) EXPECT_EQ(ratio.figure.find("bump"), std::string::npos);
  auto bump = zulu::solver::compare_bump(solver, reference);
  ASSERT_TRUE(bump.has_value());
  EXPECT_NEAR(bump->reference, 0.30, 1e-12);
  EXPECT_NEAR(bump->error, 0.02, 1e-12);
  ASSERT_TRUE(bump->time_ratio.has_value());
  EXPECT_NEAR(*bump->time_ratio, 0.5, 1e-9);

  // a peak on one side alone, and no stack node at all
  solver.bump_time.reset();
  EXPECT_TRUE(std::isinf(*zulu::solver::compare_bump(solver, reference)->time_ratio));
  EXPECT_TRUE(std::isinf(*zulu::solver::compare_bump(reference, solver)->time_ratio));
  StageFigures plain = falling(1.0);
  EXPECT_FALSE(zulu::solver::compare_bump(plain, plain).has_value());
  EXPECT_NE(error_of([&] { zulu::solver::compare_bump(plain, reference); }), "");
}

TEST(SolverCompare, WorstPicksTheLargestInEitherOrder) {
  std::vector<FigureRatio> ratios{{"tcp 0.2", 0.3}, {"slew", 0.7}};
  EXPECT_EQ(worst_figure(ratios).figure, "slew");
  std::swap(ratios[0], ratios[1]);
  EXPECT_EQ(worst_figure(ratios).figure, "slew");
  EXPECT_NE(error_of([] { worst_figure({}); }), "");
}

TEST(SolverCompare, GarbledFiguresFail) {
  StageFigures reference = falling(1.0);
  StageFigures solver = reference;
  solver.tcp.pop_back();
  EXPECT_NE(error_of([&] { compare_figures(solver, reference, thresholds); }), "");
  solver = reference;
  solver.far_tcp = {1e-12, 2e-12, 3e-12};
  solver.far_slew = 1e-12;
  EXPECT_NE(error_of([&] { compare_figures(solver, reference, thresholds); }), "");
  solver = reference;
  solver.tcp[0] = std::nan("");
  EXPECT_NE(error_of([&] { compare_figures(solver, reference, thresholds); }), "");
}
