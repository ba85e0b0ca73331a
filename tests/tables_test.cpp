// Interpolation shares and the written-table check
#include <gtest/gtest.h>

#include "support.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iostream>
#include <sstream>

#include "core/interpolate.h"
#include "flow/flow.h"
#include "liberty/parser.h"

using zulu::EntrySource;

namespace {

const double pi = 3.14159265358979;
const std::string written_path = source_dir() + "/tests/cases/liberty/written.lib";

// Bump of height giving ratio at the middle of a 100 ps surface, whose bound
// there is 5 % of 100 ps plus the bump
double bump_for(double ratio) { return 5e-12 * ratio / (1 - 0.05 * ratio); }

// 100 ps on every grid line of the 2 x 2 grid, with a bump at the cell's
// centre that only the centre check sees
zulu::EntryFigures cell_bump(double ratio) {
  double height = bump_for(ratio);
  return [height](const zulu::Point& point) {
    double x = std::log10(point.transition / 1e-11), y = std::log10(point.load / 1e-15);
    double value = 100e-12 + height * std::sin(pi * x) * std::sin(pi * y);
    return std::vector<double>{value, value};
  };
}

// 100 ps at both ends of one interval in TR, with a bump at its middle
zulu::EntryFigures interval_bump(double ratio) {
  double height = bump_for(ratio);
  return [height](const zulu::Point& point) {
    double value = 100e-12 + height * std::sin(pi * std::log10(point.transition / 1e-11));
    return std::vector<double>{value, value};
  };
}

std::function<bool(const zulu::Point&)> model_where(bool model) {
  return [model](const zulu::Point&) { return model; };
}

// model entries at the least TR and load only
bool first_corner_only(const zulu::Point& point) { return point.transition < 2e-11 && point.load < 2e-15; }

void expect_cell_limit(const std::string& label, double share,
                       const std::function<bool(const zulu::Point&)>& model_entry, EntrySource source) {
  std::cout << "  " << label << " cell, share " << share << "\n";
  auto inside = zulu::refine_grid({1e-11, 1e-10}, {1e-15, 1e-14}, cell_bump(share - 1e-3), model_entry);
  EXPECT_EQ(inside.transitions.size(), 2u) << label;
  EXPECT_EQ(inside.loads.size(), 2u) << label;
  EXPECT_EQ(inside.rounds, 0) << label;
  EXPECT_NEAR(inside.worst.at(source), share - 1e-3, 1e-6) << label;
  EXPECT_LE(inside.share_used, 1.0) << label;

  auto past = zulu::refine_grid({1e-11, 1e-10}, {1e-15, 1e-14}, cell_bump(share + 1e-3), model_entry);
  EXPECT_GT(past.transitions.size(), 2u) << label;
  EXPECT_GT(past.loads.size(), 2u) << label;
  EXPECT_GE(past.rounds, 1) << label;
}

void expect_interval_limit(const std::string& label, double share,
                           const std::function<bool(const zulu::Point&)>& model_entry, EntrySource source) {
  std::cout << "  " << label << " interval, share " << share << "\n";
  auto inside = zulu::refine_grid({1e-11, 1e-10}, {1e-15}, interval_bump(share - 1e-3), model_entry);
  EXPECT_EQ(inside.transitions.size(), 2u) << label;
  EXPECT_NEAR(inside.worst.at(source), share - 1e-3, 1e-6) << label;

  auto past = zulu::refine_grid({1e-11, 1e-10}, {1e-15}, interval_bump(share + 1e-3), model_entry);
  EXPECT_GT(past.transitions.size(), 2u) << label;
  EXPECT_EQ(past.loads.size(), 1u) << label;
}

std::string written_text() {
  std::ifstream in(written_path);
  EXPECT_TRUE(in) << written_path;
  std::ostringstream buffer;
  buffer << in.rdbuf();
  return buffer.str();
}

// The written library with one piece of text replaced
zulu::liberty::Group written(const std::string& from = "", const std::string& to = "") {
  std::string text = written_text();
  if (!from.empty()) {
    size_t at = text.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    if (at != std::string::npos) text.replace(at, from.size(), to);
  }
  return zulu::liberty::parse(text, "written.lib");
}

zulu::ArcStage stage(const std::string& pin, zulu::Edge output, std::map<std::string, bool> states = {}) {
  zulu::ArcStage result;
  result.pin = pin;
  result.output_edge = output;
  result.input_edge = zulu::opposite(output);
  result.side_states = std::move(states);
  return result;
}

// A-Y-fall of the written library: TR 10, 20, 40 ps and Cl 1, 3, 4 fF
zulu::WrittenTables nand_fall() {
  return zulu::read_arc_table(written(), "demo_nand", "Y", stage("A", zulu::Edge::fall), false);
}

}  // namespace

TEST(Tables, SourceOfACellOrInterval) {
  EXPECT_EQ(zulu::entry_source({true, true, true, true}), EntrySource::model);
  EXPECT_EQ(zulu::entry_source({false, false}), EntrySource::direct);
  EXPECT_EQ(zulu::entry_source({true, false, false, false}), EntrySource::mixed);
  EXPECT_EQ(zulu::entry_source({false, true}), EntrySource::mixed);
  EXPECT_THROW(zulu::entry_source({}), zulu::Error);
  EXPECT_EQ(zulu::interpolation_share(EntrySource::model), 0.2);
  EXPECT_EQ(zulu::interpolation_share(EntrySource::mixed), 0.3);
  EXPECT_EQ(zulu::interpolation_share(EntrySource::direct), 0.8);
}

TEST(Tables, CellSharesJustInsideAndPast) {
  expect_cell_limit("model", zulu::model_share, model_where(true), EntrySource::model);
  expect_cell_limit("direct", zulu::direct_share, model_where(false), EntrySource::direct);
  expect_cell_limit("mixed", zulu::mixed_share, first_corner_only, EntrySource::mixed);
}

TEST(Tables, IntervalSharesJustInsideAndPast) {
  expect_interval_limit("model", zulu::model_share, model_where(true), EntrySource::model);
  expect_interval_limit("direct", zulu::direct_share, model_where(false), EntrySource::direct);
  expect_interval_limit("mixed", zulu::mixed_share, first_corner_only, EntrySource::mixed);
}

// Without a region every entry counts as a model entry and keeps 0.2
TEST(Tables, NoRegionKeepsTheModelShare) {
  auto grid = zulu::refine_grid({1e-11, 1e-10}, {1e-15, 1e-14}, cell_bump(zulu::model_share + 1e-3));
  EXPECT_GT(grid.transitions.size(), 2u);
  EXPECT_EQ(grid.worst.count(EntrySource::direct), 0u);
}

// A model that gives no number at one point cannot pass its grid
TEST(Tables, FigureThatIsNotANumberFailsTheGrid) {
  auto grid = zulu::refine_grid({1e-11, 1e-10}, {1e-15, 1e-14}, [](const zulu::Point& point) {
    double value = point.transition > 2e-11 && point.transition < 5e-11 ? std::nan("") : 100e-12;
    return std::vector<double>{value, value};
  }, model_where(false));
  EXPECT_GT(grid.share_used, 1.0);
}

TEST(Tables, ReadsTheArcTableInSeconds) {
  auto tables = nand_fall();
  ASSERT_EQ(tables.delay.transition.size(), 3u);
  EXPECT_NEAR(tables.delay.transition[2], 40e-12, 1e-20);
  EXPECT_NEAR(tables.delay.load[1], 3e-15, 1e-23);
  EXPECT_NEAR(tables.delay.values[2][1], 130e-12, 1e-20);
  EXPECT_NEAR(tables.slew.values[0][2], 75e-12, 1e-20);

  // B picks its group by side state
  auto low = zulu::read_arc_table(written(), "demo_nand", "Y", stage("B", zulu::Edge::rise, {{"A", false}}), true);
  auto high = zulu::read_arc_table(written(), "demo_nand", "Y", stage("B", zulu::Edge::rise, {{"A", true}}), true);
  EXPECT_NEAR(low.delay.values[0][0], 200e-12, 1e-20);
  EXPECT_NEAR(high.delay.values[0][0], 1200e-12, 1e-20);
}

TEST(Tables, MissingOrGarbledTableFails) {
  auto library = written();
  std::cout << "  " << error_of([&] { zulu::read_arc_table(library, "demo_nor", "Y", stage("A", zulu::Edge::fall), false); }) << "\n";
  std::cout << "  " << error_of([&] { zulu::read_arc_table(library, "demo_nand", "Z", stage("A", zulu::Edge::fall), false); }) << "\n";
  std::cout << "  " << error_of([&] { zulu::read_arc_table(library, "demo_nand", "Y", stage("A", zulu::Edge::rise), false); }) << "\n";
  std::cout << "  " << error_of([&] { zulu::read_arc_table(library, "demo_nand", "Y", stage("B", zulu::Edge::rise), false); }) << "\n";

  // two groups of one state, a short row, a row too many and a bad number
  auto twice = written("when : \"A\";", "when : \"!A\";");
  auto b_low = stage("B", zulu::Edge::rise, {{"A", false}});
  EXPECT_NE(error_of([&] { zulu::read_arc_table(twice, "demo_nand", "Y", b_low, true); }).find("two timing groups"),
            std::string::npos);
  auto short_row = written("\"0.03, 0.05, 0.11\"", "\"0.03, 0.05\"");
  std::cout << "  " << error_of([&] { zulu::read_arc_table(short_row, "demo_nand", "Y", stage("A", zulu::Edge::fall), false); }) << "\n";
  auto extra_row = written("\"0.04, 0.13, 0.17\"", "\"0.04, 0.13, 0.17\", \"0.05, 0.14, 0.18\"");
  std::cout << "  " << error_of([&] { zulu::read_arc_table(extra_row, "demo_nand", "Y", stage("A", zulu::Edge::fall), false); }) << "\n";
  auto bad_number = written("\"0.01, 0.02, 0.07\"", "\"0.01, 0.0x2, 0.07\"");
  std::cout << "  " << error_of([&] { zulu::read_arc_table(bad_number, "demo_nand", "Y", stage("A", zulu::Edge::fall), false); }) << "\n";
}

// Hand values: at TR 15 ps and Cl 2 fF, half way in both first intervals,
// the delay is (10 + 20 + 30 + 50) / 4 = 27.5 ps. At TR 12.5 ps and Cl 1.5 fF,
// a quarter in, it is 0.5625 x 10 + 0.1875 x 30 + 0.1875 x 20 + 0.0625 x 50 =
// 18.125 ps. At TR 30 ps and Cl 3.75 fF, half way and three quarters into
// both last intervals, it is 0.25 x 90 + 0.75 x 140 = 127.5 ps, and the slew
// 0.25 x 95 + 0.75 x 145 = 132.5 ps.
TEST(Tables, BilinearRatioOffTheGridAgainstAHandCalculation) {
  auto tables = nand_fall();
  auto figures = [](double delay, double slew) { return std::vector<double>{delay, slew, 0, 0, 0}; };
  EXPECT_NEAR(zulu::table_ratio(tables, {15e-12, 2e-15}, figures(27.5e-12, 32.5e-12)).delay, 0, 1e-9);
  EXPECT_NEAR(zulu::table_ratio(tables, {15e-12, 2e-15}, figures(25e-12, 32.5e-12)).delay, 2.5 / 2, 1e-9);
  EXPECT_NEAR(zulu::table_ratio(tables, {12.5e-12, 1.5e-15}, figures(18.125e-12, 1e-12)).delay, 0, 1e-9);

  auto last = zulu::table_ratio(tables, {30e-12, 3.75e-15}, figures(120e-12, 140e-12));
  EXPECT_NEAR(last.delay, 7.5 / 6, 1e-9);
  EXPECT_NEAR(last.slew, 7.5 / 7, 1e-9);
  EXPECT_THROW(zulu::table_ratio(tables, {30e-12, 3.75e-15}, figures(std::nan(""), 140e-12)), zulu::Error);
  EXPECT_THROW(zulu::table_ratio(tables, {30e-12, 3.75e-15}, {127.5e-12, 132.5e-12}), zulu::Error);
}

// Hand values of the ECSM set, thresholds 0.2, 0.5 and 0.8. At TR 30 ps and
// Cl 3.75 fF (last intervals, weights 0.125, 0.125, 0.375, 0.375 on the
// entries at 20/3, 40/3, 20/4 and 40/4) TCP(0.2) is 0.125 x 63 + 0.125 x 149
// + 0.375 x 137 + 0.375 x 204 = 154.375 ps and TCP(0.8) is 0.125 x 42 +
// 0.125 x 119 + 0.375 x 98 + 0.375 x 154 = 114.625 ps. At TR 12.5 ps and
// Cl 1.5 fF (first intervals, a quarter in) TCP(0.2) is 0.5625 x 16 +
// 0.1875 x 38 + 0.1875 x 30 + 0.0625 x 63 = 25.6875 ps.
TEST(Tables, EcsmSetOffTheGridAgainstAHandCalculation) {
  auto tables = nand_fall();
  ASSERT_EQ(tables.crossings.thresholds, (std::vector<double>{0.2, 0.5, 0.8}));
  auto last = zulu::table_figures(tables, {30e-12, 3.75e-15});
  ASSERT_EQ(last.size(), 5u);
  EXPECT_NEAR(last[0], 127.5e-12, 1e-21);
  EXPECT_NEAR(last[1], 132.5e-12, 1e-21);
  EXPECT_NEAR(last[2], 154.375e-12, 1e-21);
  EXPECT_NEAR(last[3], 127.5e-12, 1e-21);
  EXPECT_NEAR(last[4], 114.625e-12, 1e-21);
  EXPECT_NEAR(zulu::table_figures(tables, {12.5e-12, 1.5e-15})[2], 25.6875e-12, 1e-21);

  // the worst TCP of the set and its threshold, with the larger miss on either end of the set
  auto early = zulu::table_ratio(tables, {30e-12, 3.75e-15}, {127.5e-12, 132.5e-12, 150e-12, 127.5e-12, 114e-12});
  EXPECT_NEAR(early.crossing, 4.375 / 7.5, 1e-9);
  EXPECT_EQ(early.threshold, 0.2);
  EXPECT_NEAR(early.delay, 0, 1e-9);
  auto late = zulu::table_ratio(tables, {30e-12, 3.75e-15}, {127.5e-12, 132.5e-12, 154e-12, 127.5e-12, 110e-12});
  EXPECT_NEAR(late.crossing, 4.625 / 5.5, 1e-9);
  EXPECT_EQ(late.threshold, 0.8);
  EXPECT_NEAR(zulu::largest(late), 4.625 / 5.5, 1e-9);
}

TEST(Tables, MissingOrGarbledEcsmSetFails) {
  auto fall = stage("A", zulu::Edge::fall);
  auto read = [&](const zulu::liberty::Group& library) {
    return error_of([&] { zulu::read_arc_table(library, "demo_nand", "Y", fall, false); });
  };
  std::vector<std::pair<std::string, std::string>> faults{
      {"ecsm_waveform_set (ecsm_3) {\n            index_1 (\"0.2, 0.5, 0.8\");\n            values (\"0.016",
       "ecsm_waveform_gone (ecsm_3) {\n            index_1 (\"0.2, 0.5, 0.8\");\n            values (\"0.016"},
      {"\"0.016, 0.01, 0.006\", ", ""},
      {"\"0.016, 0.01, 0.006\"", "\"0.016, 0.01\""},
      {"\"0.016, 0.01, 0.006\"", "\"0.016, 0.0x1, 0.006\""},
      {"index_1 (\"0.2, 0.5, 0.8\");\n            values (\"0.016", "index_1 (\"0.5, 0.2, 0.8\");\n            values (\"0.016"},
      {"index_1 (\"0.2, 0.5, 0.8\");\n            values (\"0.016", "index_1 (\"0.2, 0.5, 1.2\");\n            values (\"0.016"},
  };
  for (const auto& [from, to] : faults) {
    std::string message = read(written(from, to));
    std::cout << "  " << message << "\n";
    EXPECT_FALSE(message.empty()) << to;
  }
}

TEST(Tables, CellCentresAndTheirSources) {
  auto tables = nand_fall();
  auto cells = zulu::table_cells(tables.delay, [](const zulu::Point& point) {
    return point.transition < 15e-12 && point.load < 2e-15;
  });
  ASSERT_EQ(cells.size(), 4u);
  EXPECT_EQ(cells[0].source, EntrySource::mixed);
  EXPECT_EQ(cells[1].source, EntrySource::direct);
  EXPECT_EQ(cells[3].source, EntrySource::direct);
  EXPECT_NEAR(cells[3].centre.transition, std::sqrt(20e-12 * 40e-12), 1e-20);
  EXPECT_NEAR(cells[3].centre.load, std::sqrt(3e-15 * 4e-15), 1e-23);
  auto everywhere = zulu::table_cells(tables.delay, model_where(true));
  EXPECT_EQ(everywhere[2].source, EntrySource::model);

  // a point past the last transition takes the last cell
  EXPECT_EQ(zulu::source_at(tables.delay, {50e-12, 3.5e-15}, [](const zulu::Point& point) {
              return point.transition > 30e-12;
            }), EntrySource::mixed);
  EXPECT_THROW(zulu::table_cells({{1e-11}, {1e-15, 2e-15}, {{1, 2}}}, model_where(true)), zulu::Error);
}

// 100 ps at the corners and 110 ps at the centre, in the delay and in the
// last TCP of the set: the model's own miss is 10 ps over 5.5 ps of bound
TEST(Tables, ModelMissAsRefinementSawIt) {
  auto tables = nand_fall();
  zulu::Point centre{std::sqrt(20e-12 * 40e-12), std::sqrt(3e-15 * 4e-15)};
  auto miss = zulu::interpolation_miss(tables, centre, [&](const zulu::Point& point) {
    double value = point.transition == centre.transition ? 110e-12 : 100e-12;
    return std::vector<double>{value, 100e-12, 100e-12, 100e-12, value};
  });
  EXPECT_NEAR(miss.delay, 10.0 / 5.5, 1e-9);
  EXPECT_NEAR(miss.slew, 0, 1e-12);
  EXPECT_NEAR(miss.crossing, 10.0 / 5.5, 1e-9);
  EXPECT_EQ(miss.threshold, 0.8);
  EXPECT_THROW(zulu::interpolation_miss(tables, centre, [](const zulu::Point&) {
                 return std::vector<double>{100e-12, 100e-12};
               }),
               zulu::Error);
}

// The table meets the measured figures at the centre while the model, equal
// to the table at the corners, sits 2 ps above it there in the delay and
// 3 ps in TCP(0.2): the model saw misses that ngspice does not have
TEST(Tables, StandInDifferenceOfTableAndModel) {
  auto tables = nand_fall();
  zulu::Point centre{std::sqrt(20e-12 * 40e-12), std::sqrt(3e-15 * 4e-15)};
  std::vector<double> measured = zulu::table_figures(tables, centre);
  auto model = [&](const zulu::Point& point) {
    if (point.transition == centre.transition) {
      std::vector<double> shifted = measured;
      shifted[0] += 2e-12;
      shifted[2] += 3e-12;
      return shifted;
    }
    size_t i = point.transition < 30e-12 ? 1 : 2, j = point.load < 3.5e-15 ? 1 : 2;
    std::vector<double> entry{tables.delay.values[i][j], tables.slew.values[i][j]};
    for (const auto& times : tables.crossings.times) entry.push_back(times.values[i][j]);
    return entry;
  };
  auto difference = zulu::stand_in_difference(tables, centre, measured, model);
  EXPECT_NEAR(difference.delay, 2e-12 / (0.05 * (measured[0] + 2e-12)), 1e-9);
  EXPECT_NEAR(difference.slew, 0, 1e-9);
  EXPECT_NEAR(difference.crossing, 3e-12 / (0.05 * (measured[2] + 3e-12)), 1e-9);
  EXPECT_EQ(difference.threshold, 0.2);
  EXPECT_NEAR(zulu::largest(zulu::table_ratio(tables, centre, measured)), 0, 1e-9);
}

TEST(Tables, WorstOfEachSourceInBothOrders) {
  std::vector<EntrySource> sources{EntrySource::direct, EntrySource::mixed, EntrySource::direct};
  std::vector<zulu::TableRatio> ratios{{0.3, 0.1}, {0.45, 0.4}, {0.2, 0.5}};
  auto verdict = zulu::judge_table(sources, ratios);
  EXPECT_EQ(verdict.worst.at(EntrySource::direct).value, 0.5);
  EXPECT_EQ(verdict.worst.at(EntrySource::direct).index, 2u);
  EXPECT_EQ(verdict.worst.at(EntrySource::mixed).value, 0.45);
  EXPECT_EQ(verdict.over, 0u);

  std::reverse(sources.begin(), sources.end());
  std::reverse(ratios.begin(), ratios.end());
  verdict = zulu::judge_table(sources, ratios);
  EXPECT_EQ(verdict.worst.at(EntrySource::direct).value, 0.5);
  EXPECT_EQ(verdict.worst.at(EntrySource::direct).index, 0u);
  EXPECT_EQ(verdict.worst.at(EntrySource::mixed).index, 1u);
  EXPECT_EQ(verdict.worst.count(EntrySource::model), 0u);
}

TEST(Tables, OverTheBoundJustPast) {
  std::vector<EntrySource> direct{EntrySource::direct};
  EXPECT_EQ(zulu::judge_table(direct, {{1.0, 0.2}}).over, 0u);
  EXPECT_EQ(zulu::judge_table(direct, {{0.2, 1.0001}}).over, 1u);
  EXPECT_EQ(zulu::judge_table(direct, {{1.0001, 0.2}}).over, 1u);
  EXPECT_EQ(zulu::judge_table(direct, {{0.2, 0.2, 1.0, 0.9}}).over, 0u);
  EXPECT_EQ(zulu::judge_table(direct, {{0.2, 0.2, 1.0001, 0.9}}).over, 1u);
  EXPECT_THROW(zulu::judge_table({}, {}), zulu::Error);
  EXPECT_THROW(zulu::judge_table(direct, {{std::nan(""), 0.2}}), zulu::Error);
  EXPECT_THROW(zulu::judge_table(direct, {{0.1, 0.2, std::nan(""), 0.9}}), zulu::Error);
  EXPECT_THROW(zulu::judge_table(direct, {{0.1, 0.2}, {0.1, 0.2}}), zulu::Error);
}

// Delay and slew flat, with a bump at the cell's centre in one TCP of the
// set, first or last: refinement splits the cell just past the share and
// leaves it just inside
TEST(Tables, EveryFigureOfAnEntryIsJudged) {
  for (size_t bumped : {size_t(2), size_t(4)})
    for (double step : {-1e-3, 1e-3}) {
      auto bump = cell_bump(zulu::direct_share + step);
      auto figures = [&](const zulu::Point& point) {
        std::vector<double> entry(5, 100e-12);
        entry[bumped] = bump(point)[0];
        return entry;
      };
      auto grid = zulu::refine_grid({1e-11, 1e-10}, {1e-15, 1e-14}, figures, model_where(false));
      std::cout << "  figure " << bumped << ", share " << zulu::direct_share + step << ": " << grid.transitions.size()
                << " x " << grid.loads.size() << "\n";
      if (step < 0) {
        EXPECT_EQ(grid.transitions.size(), 2u) << bumped;
        EXPECT_NEAR(grid.worst.at(EntrySource::direct), zulu::direct_share + step, 1e-6) << bumped;
      } else {
        EXPECT_GT(grid.transitions.size(), 2u) << bumped;
        EXPECT_GT(grid.loads.size(), 2u) << bumped;
      }
    }

  // entries that differ in their count of figures are an error
  EXPECT_THROW(zulu::refine_grid({1e-11, 1e-10}, {1e-15, 1e-14}, [](const zulu::Point& point) {
                 return std::vector<double>(point.transition > 5e-11 ? 5 : 4, 100e-12);
               }),
               zulu::Error);
}

TEST(Tables, EntryFiguresPutDelayAndSlewFirst) {
  auto figures = zulu::entry_figures({30e-12, 20e-12, 10e-12}, 1, 55e-12);
  EXPECT_EQ(figures, (std::vector<double>{20e-12, 55e-12, 30e-12, 20e-12, 10e-12}));
  EXPECT_THROW(zulu::entry_figures({30e-12, 20e-12}, 2, 55e-12), zulu::Error);
}

namespace {

// A stage with the same TCPs everywhere, so that its grid needs no split
class FlatModel : public zulu::TcpModel {
 public:
  FlatModel() : TcpModel(flat_conditions(), zulu::FitSettings{}) {
    std::vector<std::pair<std::string, double>> values{{"scale", 1.0}};
    for (const char* figure : {"tcp_0.2", "tcp_0.5", "tcp_0.8", "overshoot"})
      for (const char* term : {"offset", "log_transition", "log_load"})
        values.emplace_back(std::string(figure) + "_" + term, 0.0);
    set_coefficients(values);
  }

  std::string kind() const override { return "flat"; }
  std::shared_ptr<zulu::TcpModel> blank() const override { return std::make_shared<FlatModel>(); }

  static zulu::StageConditions flat_conditions() {
    zulu::StageConditions result;
    result.thresholds = {0.2, 0.5, 0.8};
    result.output_edge = zulu::Edge::fall;
    return result;
  }

 protected:
  Eigen::VectorXd start_vector(const zulu::FitStart&) const override { return Eigen::VectorXd::Constant(1, 1.0); }
  std::vector<int> held_parameters() const override { return {}; }
  zulu::RawResponse respond(const Eigen::VectorXd& parameters, const zulu::Point&) const override {
    double scale = parameters[0];
    return zulu::raw_response({30e-12 * scale, 40e-12 * scale, 50e-12 * scale}, std::nullopt, 0, 10e-12);
  }
  std::vector<std::pair<std::string, double>> physical(const Eigen::VectorXd& parameters) const override {
    return {{"scale", parameters[0]}};
  }
  Eigen::VectorXd from_physical(const std::vector<std::pair<std::string, double>>& values) const override {
    return Eigen::VectorXd::Constant(1, zulu::named_value(values, "scale", kind()));
  }
};

// Runs at the planned points, with TCPs that differ from point to point
std::vector<zulu::Measurement> runs_at(const std::vector<zulu::Point>& points, const std::string& set, double base) {
  std::vector<zulu::Measurement> rows;
  for (size_t k = 0; k < points.size(); ++k) {
    zulu::Measurement row;
    row.point = points[k];
    row.set = set;
    row.ok = true;
    row.attempts = 1;
    double start = base + 1e-12 * k;
    row.tcp = {start + 20e-12, start + 10e-12, start};
    rows.push_back(row);
  }
  return rows;
}

// inv_2 A-Y-fall on a grid of the domain's corners alone, 2.5 ps and 1.5 ns
// by the kit's first and last load, with its region short of 1.5 ns
zulu::CellRun corner_grid_run() {
  zulu::CellRun run;
  run.name = "sky130_fd_sc_hd__inv_2";
  run.cell.output = "Y";
  run.stages = {stage("A", zulu::Edge::fall)};
  run.index.transition = {1.5 * 1e-9};
  run.index.load = {0.0005 * 1e-12, 0.331431 * 1e-12};
  run.domain = zulu::cell_domain(run.index);

  zulu::ArcModel arc(run.name, run.stages.front(), "A-Y-fall", FlatModel::flat_conditions(), run.domain);
  arc.model = std::make_shared<FlatModel>();
  arc.passed = true;
  arc.fit_runs = runs_at(zulu::fit_points(run.domain), "fit", 100e-12);
  arc.region_runs = runs_at(zulu::region_points(run.domain), "region", 200e-12);
  std::vector<double> ratios(16, 0.5);
  for (size_t k = 12; k < 16; ++k) ratios[k] = 0.9;
  arc.region = zulu::Region(run.domain, ratios);
  run.arcs.push_back(arc);
  return run;
}

}  // namespace

// A grid entry at a region point outside the region takes that run
TEST(Tables, PlannedRunStandsAsTheDirectEntry) {
  auto run = corner_grid_run();
  zulu::Corner corner;
  corner.thresholds = {0.2, 0.5, 0.8};
  std::cout << "  grid of the domain's corners, two outside the region\n";
  zulu::build_tables(corner, run);

  const auto& arc = run.arcs.front();
  ASSERT_TRUE(arc.passed);
  const auto& table = run.tables.at("A-Y-fall");
  ASSERT_EQ(table.delay.transition.size(), 2u);
  ASSERT_EQ(table.delay.load.size(), 2u);
  EXPECT_EQ(table.model_entries, 2);
  EXPECT_EQ(table.planned_entries, 2);
  EXPECT_EQ(table.direct_entries, 2);
  EXPECT_EQ(table.grid_runs, 0);
  EXPECT_EQ(run.runs.count("grid"), 0u);

  // the entries at 1.5 ns are the region runs at the first and last load
  for (size_t j = 0; j < 2; ++j) {
    const auto& planned = arc.region_runs[j == 0 ? 12 : 15];
    std::cout << "  entry at 1.5 ns, load " << table.delay.load[j] << " F\n";
    EXPECT_EQ(table.delay.values[1][j], planned.tcp[1]);
    EXPECT_EQ(table.slew.values[1][j], zulu::table_slew(arc.conditions, planned.tcp));
    EXPECT_EQ(table.ecsm.times[1][j], planned.tcp);
  }
  EXPECT_EQ(table.delay.values[0][0], arc.model->tcp({table.delay.transition[0], table.delay.load[0]})[1]);
  EXPECT_NE(table.delay.values[0][0], table.delay.values[1][0]);
}

TEST(Tables, PlannedRunOnlyAtTheSamePoint) {
  auto run = corner_grid_run();
  auto& arc = run.arcs.front();
  zulu::Point corner = arc.region_runs[15].point;
  ASSERT_TRUE(zulu::planned_run(arc, corner).has_value());
  EXPECT_EQ(zulu::planned_run(arc, corner)->tcp, arc.region_runs[15].tcp);
  zulu::Point fit = arc.fit_runs[4].point;
  ASSERT_TRUE(zulu::planned_run(arc, fit).has_value());
  EXPECT_EQ(zulu::planned_run(arc, fit)->set, "fit");

  // a point one ulp or 1e-7 off on either axis is another deck
  std::cout << "  points near the corner\n";
  EXPECT_FALSE(zulu::planned_run(arc, {std::nextafter(corner.transition, 1.0), corner.load}).has_value());
  EXPECT_FALSE(zulu::planned_run(arc, {corner.transition, std::nextafter(corner.load, 0.0)}).has_value());
  EXPECT_FALSE(zulu::planned_run(arc, {corner.transition * (1 + 1e-7), corner.load}).has_value());
  EXPECT_FALSE(zulu::planned_run(arc, {corner.transition, corner.load * (1 - 1e-7)}).has_value());

  // the region's third load is the kit's 4.35958 fF only to six digits
  zulu::Point third = arc.region_runs[13].point;
  EXPECT_FALSE(zulu::planned_run(arc, {third.transition, 4.35958e-15}).has_value());

  // a held-out run at a grid entry is never taken
  zulu::Measurement heldout = arc.region_runs[15];
  heldout.set = "heldout";
  heldout.point = {1e-9, 1e-13};
  arc.heldout_runs.push_back(heldout);
  EXPECT_FALSE(zulu::planned_run(arc, heldout.point).has_value());

  // a run that failed is run again rather than taken
  arc.region_runs[15].ok = false;
  EXPECT_FALSE(zulu::planned_run(arc, corner).has_value());
}

TEST(Tables, MissingOrMisplacedPlannedRunsFail) {
  auto run = corner_grid_run();
  zulu::Point corner = run.arcs.front().region_runs[15].point;

  auto short_region = run.arcs.front();
  short_region.region_runs.pop_back();
  EXPECT_NE(error_of([&] { zulu::planned_run(short_region, corner); }).find("15 region runs, 16 planned"),
            std::string::npos);

  auto no_fit = run.arcs.front();
  no_fit.fit_runs.clear();
  EXPECT_NE(error_of([&] { zulu::planned_run(no_fit, corner); }).find("0 fit runs, 9 planned"), std::string::npos);

  auto moved = run.arcs.front();
  moved.region_runs[3].point.load *= 1.01;
  EXPECT_NE(error_of([&] { zulu::planned_run(moved, corner); }).find("region run 3 is not at its planned point"),
            std::string::npos);

  // build_tables stops on the same error rather than run the grid
  zulu::Corner kit_corner;
  kit_corner.thresholds = {0.2, 0.5, 0.8};
  run.arcs.front().region_runs.pop_back();
  EXPECT_THROW(zulu::build_tables(kit_corner, run), zulu::Error);
}
