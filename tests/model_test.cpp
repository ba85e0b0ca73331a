// Inverter TCP model
#include <gtest/gtest.h>

#include "support.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <memory>
#include <sstream>

#include "core/measurements.h"
#include "core/types.h"
#include "flow/flow.h"
#include "spice/template.h"
#include "model/device.h"
#include "model/inverter.h"
#include "model/levenberg.h"

namespace {

using zulu::Edge;
using zulu::InverterModel;
using zulu::Measurement;

const std::vector<double> thresholds = {0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9};

// Read the runs of one set from a measurement file that zulu characterise wrote
std::vector<Measurement> read_case(Edge edge, const std::string& set, double most_transition = 1) {
  std::string path = source_dir() + "/tests/cases/model/inv2_tt_plain_" + zulu::edge_name(edge) + ".csv";
  std::vector<Measurement> points;
  for (const auto& row : zulu::read_measurements(zulu::read_text(path), thresholds, path))
    if (row.set == set && row.point.transition <= most_transition) points.push_back(row);
  if (points.empty()) throw std::runtime_error("no " + set + " runs in " + path);
  return points;
}

std::vector<Measurement> fit_case(Edge edge) { return read_case(edge, "fit"); }

zulu::StageConditions conditions(Edge edge) {
  zulu::StageConditions result;
  result.thresholds = thresholds;
  result.output_edge = edge;
  return result;
}

zulu::FitSettings verbose_settings() {
  zulu::FitSettings settings;
  settings.progress = [](const std::string& line) { std::printf("  %s\n", line.c_str()); };
  return settings;
}

double measured_slew(const Measurement& point, Edge edge) {
  double span = point.tcp[7] - point.tcp[1];
  return edge == Edge::fall ? -span : span;
}

// One fitted model per edge, shared by the tests
class FittedModel : public ::testing::TestWithParam<Edge> {
 protected:
  static const InverterModel& model(Edge edge) {
    static std::map<Edge, std::unique_ptr<InverterModel>> models;
    auto& slot = models[edge];
    if (!slot) {
      std::printf("fitting %s edge\n", zulu::edge_name(edge));
      slot = std::make_unique<InverterModel>(conditions(edge), verbose_settings());
      slot->fit(fit_case(edge));
      std::printf("fit residual %.3f\n", slot->fit_residual());
    }
    return *slot;
  }
};

TEST_P(FittedModel, FitPointsWithinBound) {
  EXPECT_LE(model(GetParam()).fit_residual(), 0.8);
}

TEST_P(FittedModel, RegionPointsWithinBound) {
  Edge edge = GetParam();
  const InverterModel& fitted = model(edge);
  zulu::Bound bound;
  auto points = read_case(edge, "region", 200e-12);
  ASSERT_EQ(points.size(), 12u);
  for (const Measurement& point : points) {
    auto prediction = fitted.predict(point.point);
    double worst = 0;
    for (size_t index = 0; index < thresholds.size(); ++index) {
      double ratio = bound.ratio(prediction.tcp[index], point.tcp[index]);
      EXPECT_LE(ratio, 1.0) << "tcp " << thresholds[index] << " at " << point.point.transition << " s, "
                            << point.point.load << " F";
      worst = std::max(worst, ratio);
    }
    double slew_ratio = bound.ratio(prediction.slew, measured_slew(point, edge));
    EXPECT_LE(slew_ratio, 1.0) << "slew at " << point.point.transition << " s, " << point.point.load << " F";
    ASSERT_TRUE(point.overshoot_time.has_value());
    ASSERT_TRUE(prediction.overshoot.has_value());
    double overshoot_ratio = bound.ratio(*prediction.overshoot, *point.overshoot_time);
    EXPECT_LE(overshoot_ratio, 1.0) << "overshoot at " << point.point.transition << " s, " << point.point.load
                                    << " F";
    std::printf("  %s %9.3g s %9.3g F: tcp %.2f slew %.2f overshoot %.2f\n", zulu::edge_name(edge),
                point.point.transition, point.point.load, worst, slew_ratio, overshoot_ratio);
  }
}

TEST_P(FittedModel, SlewFollowsEdge) {
  Edge edge = GetParam();
  const InverterModel& fitted = model(edge);
  zulu::Point point{50e-12, 10e-15};
  auto tcp = fitted.tcp(point);
  double expected = edge == Edge::fall ? tcp[1] - tcp[7] : tcp[7] - tcp[1];
  EXPECT_GT(expected, 0);
  EXPECT_DOUBLE_EQ(fitted.slew(point), expected);
}

TEST_P(FittedModel, CoefficientsRoundTrip) {
  Edge edge = GetParam();
  const InverterModel& fitted = model(edge);
  InverterModel loaded(conditions(edge));
  loaded.set_coefficients(fitted.coefficients());
  for (zulu::Point point : {zulu::Point{3e-12, 1e-15}, zulu::Point{200e-12, 40e-15}, zulu::Point{1e-9, 300e-15}}) {
    auto original = fitted.predict(point);
    auto copy = loaded.predict(point);
    for (size_t index = 0; index < thresholds.size(); ++index) EXPECT_DOUBLE_EQ(copy.tcp[index], original.tcp[index]);
    EXPECT_DOUBLE_EQ(copy.slew, original.slew);
    ASSERT_TRUE(copy.overshoot && original.overshoot);
    EXPECT_DOUBLE_EQ(*copy.overshoot, *original.overshoot);
  }
  EXPECT_THROW(loaded.fit_residual(), zulu::Error);
}

TEST_P(FittedModel, MissingCoefficientFails) {
  Edge edge = GetParam();
  auto values = model(edge).coefficients();
  values.erase(values.begin() + 3);
  InverterModel loaded(conditions(edge));
  EXPECT_THROW(loaded.set_coefficients(values), zulu::Error);
}

TEST_P(FittedModel, UnknownOrRepeatedCoefficientFails) {
  Edge edge = GetParam();
  auto values = model(edge).coefficients();
  InverterModel loaded(conditions(edge));

  auto unknown = values;
  unknown.emplace_back("pull_mobility", 1.0);
  EXPECT_THROW(loaded.set_coefficients(unknown), zulu::Error);

  auto repeated = values;
  repeated.push_back(values.front());
  EXPECT_THROW(loaded.set_coefficients(repeated), zulu::Error);

  auto garbled = values;
  garbled[0].second = NAN;
  EXPECT_THROW(loaded.set_coefficients(garbled), zulu::Error);
}

INSTANTIATE_TEST_SUITE_P(Edges, FittedModel, ::testing::Values(Edge::fall, Edge::rise),
                         [](const auto& info) { return std::string(zulu::edge_name(info.param)); });

// Corners of the 3x3 fit set: index 0, 2, 6, 8
std::vector<Measurement> corners(Edge edge) {
  auto points = fit_case(edge);
  return {points[0], points[2], points[6], points[8]};
}

TEST(InverterFit, FourPointsFit) {
  InverterModel model(conditions(Edge::rise));
  EXPECT_NO_THROW(model.fit(corners(Edge::rise)));
}

TEST(InverterFit, PointOrderDoesNotMatter) {
  auto points = fit_case(Edge::rise);
  InverterModel forward(conditions(Edge::rise));
  forward.fit(points);
  std::reverse(points.begin(), points.end());
  InverterModel reversed(conditions(Edge::rise));
  reversed.fit(points);
  zulu::Point point{100e-12, 20e-15};
  auto forward_tcp = forward.tcp(point);
  auto reversed_tcp = reversed.tcp(point);
  for (size_t index = 0; index < thresholds.size(); ++index)
    EXPECT_NEAR(reversed_tcp[index], forward_tcp[index], 1e-3 * std::fabs(forward_tcp[index]) + 1e-14);
}

TEST(InverterFit, ThreePointsFail) {
  auto points = corners(Edge::rise);
  points.pop_back();
  InverterModel model(conditions(Edge::rise));
  EXPECT_THROW(model.fit(points), zulu::Error);
}

TEST(InverterFit, PointsNotOkAreLeftOut) {
  auto points = fit_case(Edge::rise);
  for (size_t index = 3; index < points.size(); ++index) points[index].ok = false;
  InverterModel model(conditions(Edge::rise));
  EXPECT_THROW(model.fit(points), zulu::Error);
}

TEST(InverterFit, GarbledPointsFail) {
  InverterModel model(conditions(Edge::fall));

  auto short_row = fit_case(Edge::fall);
  short_row[4].tcp.pop_back();
  EXPECT_THROW(model.fit(short_row), zulu::Error);

  auto not_a_number = fit_case(Edge::fall);
  not_a_number[4].tcp[2] = NAN;
  EXPECT_THROW(model.fit(not_a_number), zulu::Error);

  auto zero_transition = fit_case(Edge::fall);
  zero_transition[0].point.transition = 0;
  EXPECT_THROW(model.fit(zero_transition), zulu::Error);
}

TEST(InverterFit, SingleLoadFails) {
  auto points = fit_case(Edge::fall);
  for (auto& point : points) point.point.load = 10e-15;
  InverterModel model(conditions(Edge::fall));
  EXPECT_THROW(model.fit(points), zulu::Error);
}

TEST(InverterModel, UseBeforeFitFails) {
  InverterModel model(conditions(Edge::fall));
  EXPECT_THROW(model.tcp({10e-12, 1e-15}), zulu::Error);
  EXPECT_THROW(model.coefficients(), zulu::Error);
  EXPECT_THROW(model.fit_residual(), zulu::Error);
}

TEST(InverterModel, BadConditionsFail) {
  auto missing_slew = conditions(Edge::fall);
  missing_slew.thresholds = {0.1, 0.5, 0.9};
  EXPECT_THROW(InverterModel{missing_slew}, zulu::Error);

  auto unordered = conditions(Edge::fall);
  std::swap(unordered.thresholds[3], unordered.thresholds[4]);
  EXPECT_THROW(InverterModel{unordered}, zulu::Error);

  auto outside = conditions(Edge::fall);
  outside.thresholds.push_back(1.0);
  EXPECT_THROW(InverterModel{outside}, zulu::Error);
}

// A one-parameter stage whose TCPs are the measured ones times 1 + f(p), with
// f(p) = (p^2 - 1)^2 + 0.025 (1 - p). f is zero at p = 1 and has a shallower
// minimum of about 0.05 near p = -1, so a start below zero ends there.
class TwoBasinModel : public zulu::TcpModel {
 public:
  explicit TwoBasinModel(std::vector<double> starts) : TcpModel(basin_conditions(), basin_settings()), starts_(starts) {}

  std::string kind() const override { return "two-basin"; }
  std::shared_ptr<zulu::TcpModel> blank() const override { return std::make_shared<TwoBasinModel>(starts_); }

  // measured crossings of a falling output at 0.2, 0.5 and 0.8 of vdd
  static std::vector<double> measured(const zulu::Point& point) {
    double time = 0.3 * point.transition + 4e3 * point.load;
    return {3 * time, 2 * time, time};
  }

  static std::vector<Measurement> runs() {
    std::vector<Measurement> rows;
    for (double transition : {10e-12, 50e-12, 250e-12})
      for (double load : {2e-15, 10e-15, 50e-15}) {
        Measurement row;
        row.set = "fit";
        row.ok = true;
        row.point = {transition, load};
        row.tcp = measured(row.point);
        rows.push_back(row);
      }
    return rows;
  }

 protected:
  Eigen::VectorXd start_vector(const zulu::FitStart&) const override { return Eigen::VectorXd::Constant(1, starts_.front()); }
  std::vector<Eigen::VectorXd> start_vectors(const zulu::FitStart&) const override {
    std::vector<Eigen::VectorXd> vectors;
    for (double start : starts_) vectors.push_back(Eigen::VectorXd::Constant(1, start));
    return vectors;
  }
  std::vector<int> held_parameters() const override { return {}; }
  zulu::RawResponse respond(const Eigen::VectorXd& parameters, const zulu::Point& point) const override {
    double p = parameters[0];
    double shape = (p * p - 1) * (p * p - 1) + 0.025 * (1 - p);
    zulu::RawResponse raw;
    for (double time : measured(point)) raw.tcp.push_back(time * (1 + shape));
    raw.complete = true;
    return raw;
  }
  std::vector<std::pair<std::string, double>> physical(const Eigen::VectorXd& parameters) const override {
    return {{"p", parameters[0]}};
  }
  Eigen::VectorXd from_physical(const std::vector<std::pair<std::string, double>>& values) const override {
    return Eigen::VectorXd::Constant(1, zulu::named_value(values, "p", kind()));
  }

 private:
  static zulu::StageConditions basin_conditions() {
    zulu::StageConditions result;
    result.thresholds = {0.2, 0.5, 0.8};
    result.output_edge = Edge::fall;
    return result;
  }
  static zulu::FitSettings basin_settings() {
    zulu::FitSettings settings;
    settings.corrections = false;
    return settings;
  }

  std::vector<double> starts_;
};

TEST(FitStarts, LeastSumOfSquaredRatiosKeptInEveryOrder) {
  const zulu::Point point{30e-12, 20e-15};
  const auto expected = TwoBasinModel::measured(point);

  // the shallow basin alone, so that a wrong pick shows
  TwoBasinModel shallow({-1.2});
  shallow.fit(TwoBasinModel::runs());
  double shallow_p = shallow.coefficients().front().second;
  std::printf("  start -1.2 alone: p %.5f, worst ratio %.4f\n", shallow_p, shallow.fit_residual());
  EXPECT_LT(shallow_p, 0);
  EXPECT_GT(std::fabs(shallow.tcp(point)[1] - expected[1]), 0.04 * expected[1]);

  for (const std::vector<double>& starts : std::vector<std::vector<double>>{
           {-1.2, 1.3}, {1.3, -1.2}, {-1.2, -0.8, 1.3}, {-1.2, 1.3, -0.8}, {1.3, -0.8, -1.2}}) {
    std::string order;
    for (double start : starts) {
      char text[16];
      std::snprintf(text, sizeof text, " %.1f", start);
      order += text;
    }
    SCOPED_TRACE("starts" + order);
    TwoBasinModel model(starts);
    model.fit(TwoBasinModel::runs());
    double p = model.coefficients().front().second;
    std::printf("  starts%s: p %.5f, worst ratio %.2g\n", order.c_str(), p, model.fit_residual());
    EXPECT_NEAR(p, 1, 0.01);
    EXPECT_LT(model.fit_residual(), 1e-3);
    auto tcp = model.tcp(point);
    for (size_t k = 0; k < expected.size(); ++k) EXPECT_NEAR(tcp[k], expected[k], 1e-4 * expected[k]);
  }
}

TEST(DeviceLaw, ContinuousAtSaturation) {
  zulu::DeviceLaw device;
  device.gain = 4e-4;
  device.threshold = 0.45;
  device.alpha = 1.3;
  device.vdsat_gain = 0.5;
  device.length_modulation = 0.1;
  device.smoothing = 0.06;
  device.dibl = 0.04;
  double vdsat = device.saturation_voltage(1.2);
  EXPECT_GT(vdsat, 0.1);
  EXPECT_LT(vdsat, 1.2);
  double below = device.forward(1.2, vdsat - 1e-9).value;
  double above = device.forward(1.2, vdsat + 1e-9).value;
  EXPECT_NEAR(below, above, 1e-6 * above);
}

TEST(DeviceLaw, ReverseIsMirrored) {
  zulu::DeviceLaw device;
  device.gain = 3e-4;
  device.threshold = 0.5;
  device.alpha = 1.4;
  device.vdsat_gain = 0.6;
  device.length_modulation = 0.05;
  device.smoothing = 0.05;
  device.dibl = 0.03;
  auto reverse = device.conduct(0.4, -0.3);
  EXPECT_DOUBLE_EQ(reverse.value, -device.forward(0.7, 0.3).value);

  // derivatives against central differences
  double step = 1e-6;
  for (double vds : {-0.3, 0.1, 0.9}) {
    auto current = device.conduct(1.0, vds);
    double by_vds = (device.conduct(1.0, vds + step).value - device.conduct(1.0, vds - step).value) / (2 * step);
    double by_vgs = (device.conduct(1.0 + step, vds).value - device.conduct(1.0 - step, vds).value) / (2 * step);
    EXPECT_NEAR(current.d_vds, by_vds, 1e-4 * std::fabs(by_vds) + 1e-12);
    EXPECT_NEAR(current.d_vgs, by_vgs, 1e-4 * std::fabs(by_vgs) + 1e-12);
  }
}

TEST(Levenberg, FitsExponential) {
  // y = 2 exp(-0.7 x) sampled at 8 points
  zulu::ResidualFunction residual = [](const Eigen::VectorXd& p, Eigen::VectorXd& r) {
    r.resize(8);
    for (int i = 0; i < 8; ++i) r[i] = p[0] * std::exp(-p[1] * i) - 2 * std::exp(-0.7 * i);
    return true;
  };
  Eigen::VectorXd start(2);
  start << 1, 0.2;
  auto result = zulu::levenberg_marquardt(residual, start, Eigen::VectorXd::Ones(2));
  EXPECT_NEAR(result.parameters[0], 2, 1e-6);
  EXPECT_NEAR(result.parameters[1], 0.7, 1e-6);
}

TEST(Levenberg, CarriedOnRunEndsWhereAnUnbrokenRunEnds) {
  // the Rosenbrock valley, which takes many steps with any damping, and a
  // residual that no step removes, so that the gain falls towards the end
  zulu::ResidualFunction residual = [](const Eigen::VectorXd& p, Eigen::VectorXd& r) {
    r.resize(3);
    r << 10 * (p[1] - p[0] * p[0]), 1 - p[0], 0.5;
    return true;
  };
  zulu::JacobianFunction jacobian = [](const Eigen::VectorXd& p, Eigen::MatrixXd& j) {
    j.resize(3, 2);
    j << -20 * p[0], 10, -1, 0, 0, 0;
    return true;
  };
  Eigen::VectorXd start(2);
  start << -1.2, 1;
  zulu::LevenbergSettings whole;
  whole.iterations = 200;
  whole.stop_gain = 1e-12;
  auto unbroken = zulu::levenberg_marquardt(residual, start, Eigen::VectorXd::Ones(2), whole, jacobian);

  // screen to a loose gain, then carry on with the damping where it stopped
  zulu::LevenbergSettings loose = whole;
  loose.stop_gain = 1e-2;
  auto screened = zulu::levenberg_marquardt(residual, start, Eigen::VectorXd::Ones(2), loose, jacobian);
  ASSERT_LT(screened.iterations, unbroken.iterations);
  ASSERT_FALSE(screened.stalled);
  zulu::LevenbergSettings rest = whole;
  rest.iterations = whole.iterations - screened.iterations;
  rest.initial_damping = screened.damping;
  auto carried = zulu::levenberg_marquardt(residual, screened.parameters, Eigen::VectorXd::Ones(2), rest, jacobian);
  std::printf("  unbroken %d steps, screened %d and carried on %d\n", unbroken.iterations, screened.iterations,
              carried.iterations);
  EXPECT_EQ(screened.iterations + carried.iterations, unbroken.iterations);
  EXPECT_EQ(carried.parameters[0], unbroken.parameters[0]);
  EXPECT_EQ(carried.parameters[1], unbroken.parameters[1]);
  EXPECT_NEAR(unbroken.parameters[0], 1, 1e-6);
}

TEST(Levenberg, JacobianOfTheWrongShapeFails) {
  zulu::ResidualFunction residual = [](const Eigen::VectorXd& p, Eigen::VectorXd& r) {
    r = p;
    return true;
  };
  zulu::JacobianFunction jacobian = [](const Eigen::VectorXd&, Eigen::MatrixXd& j) {
    j = Eigen::MatrixXd::Identity(3, 2);
    return true;
  };
  EXPECT_THROW(zulu::levenberg_marquardt(residual, Eigen::VectorXd::Ones(2), Eigen::VectorXd::Ones(2), {}, jacobian),
               zulu::Error);
}

TEST(StartScreen, KeepsTheBetterStartInEitherOrder) {
  // costs that differ a little and a lot, each in both orders
  for (auto [better, worse] : {std::pair<double, double>{0.2, 0.2002}, std::pair<double, double>{0.2, 40.0}}) {
    EXPECT_EQ(zulu::best_starts({better, worse}, 1), std::vector<size_t>{0});
    EXPECT_EQ(zulu::best_starts({worse, better}, 1), std::vector<size_t>{1});
  }

  // two carried of five, least first, and a start that could not be run
  std::vector<double> costs = {0.5, INFINITY, 0.3, 0.31, 0.9};
  EXPECT_EQ(zulu::best_starts(costs, 2), (std::vector<size_t>{2, 3}));
  EXPECT_EQ(zulu::best_starts(costs, 9), (std::vector<size_t>{2, 3, 0, 4}));
  EXPECT_TRUE(zulu::best_starts({INFINITY, NAN}, 1).empty());
}

TEST(Levenberg, UnusableStartFails) {
  zulu::ResidualFunction residual = [](const Eigen::VectorXd&, Eigen::VectorXd&) { return false; };
  EXPECT_THROW(zulu::levenberg_marquardt(residual, Eigen::VectorXd::Zero(2), Eigen::VectorXd::Ones(2)),
               zulu::Error);
}

}  // namespace

// A stage whose overshoot peaks at the parameter's value in volts, so that
// the 1 mV floor of an overshoot can be set on either side
class PeakModel : public zulu::TcpModel {
 public:
  PeakModel() : TcpModel(peak_conditions(), zulu::FitSettings{}) {}

  std::string kind() const override { return "peak"; }
  std::shared_ptr<zulu::TcpModel> blank() const override { return std::make_shared<PeakModel>(); }

  void set_peak(double volts) {
    std::vector<std::pair<std::string, double>> values{{"peak", volts}};
    for (const char* figure : {"tcp_0.2", "tcp_0.5", "tcp_0.8", "overshoot"})
      for (const char* term : {"offset", "log_transition", "log_load"})
        values.emplace_back(std::string(figure) + "_" + term, 0.0);
    set_coefficients(values);
  }

 protected:
  Eigen::VectorXd start_vector(const zulu::FitStart&) const override { return Eigen::VectorXd::Constant(1, 0.01); }
  std::vector<int> held_parameters() const override { return {}; }
  zulu::RawResponse respond(const Eigen::VectorXd& parameters, const zulu::Point&) const override {
    return zulu::raw_response({30e-12, 40e-12, 50e-12}, 20e-12, parameters[0], 10e-12);
  }
  std::vector<std::pair<std::string, double>> physical(const Eigen::VectorXd& parameters) const override {
    return {{"peak", parameters[0]}};
  }
  Eigen::VectorXd from_physical(const std::vector<std::pair<std::string, double>>& values) const override {
    return Eigen::VectorXd::Constant(1, zulu::named_value(values, "peak", kind()));
  }

 private:
  static zulu::StageConditions peak_conditions() {
    zulu::StageConditions result;
    result.thresholds = {0.2, 0.5, 0.8};
    result.output_edge = Edge::fall;
    return result;
  }
};

// A model shows an overshoot only from 1 mV up, as a run measures one, and a
// run and a model on opposite sides of that floor disagree in both orders
TEST(Overshoot, ModelFloorMatchesTheRuns) {
  const zulu::Point point{20e-12, 5e-15};
  PeakModel model;
  model.set_peak(0.999e-3);
  EXPECT_FALSE(model.overshoot_time(point).has_value());
  model.set_peak(1.001e-3);
  ASSERT_TRUE(model.overshoot_time(point).has_value());
  EXPECT_NEAR(*model.overshoot_time(point), 10e-12, 1e-18);

  // peaks of 1.06 mV and 0.98 mV, as ngspice gives nor2_4 B-Y-rise at TR 1.5 ns
  Measurement run;
  run.ok = true;
  run.point = point;
  run.tcp = {20e-12, 30e-12, 40e-12};
  auto conditions = model.conditions();
  for (bool run_sees_one : {true, false}) {
    run.overshoot_time = run_sees_one ? std::optional<double>(10e-12) : std::nullopt;
    run.overshoot_peak = run_sees_one ? 1.06e-3 : 0.98e-3;
    model.set_peak(run_sees_one ? 0.98e-3 : 1.06e-3);
    auto ratios = zulu::figure_ratios(conditions, run, model.tcp(point), model.slew(point), model.overshoot_time(point));
    EXPECT_TRUE(std::isinf(ratios.back())) << (run_sees_one ? "run only" : "model only");
  }
  run.overshoot_time = 10e-12;
  model.set_peak(1.06e-3);
  auto agree = zulu::figure_ratios(conditions, run, model.tcp(point), model.slew(point), model.overshoot_time(point));
  EXPECT_EQ(agree.back(), 0.0);
}
