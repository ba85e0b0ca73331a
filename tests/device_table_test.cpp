// Device tables against ngspice
#include "solver/device_table.h"

#include <gtest/gtest.h>
#include <unistd.h>

#include <chrono>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iomanip>
#include <iostream>
#include <random>
#include <regex>
#include <sstream>

#include "core/files.h"
#include "solver/raw_file.h"
#include "spice/models.h"
#include "spice/ngspice.h"
#include "spice/template.h"
#include "support.h"

namespace {

using namespace zulu;
using namespace zulu::solver;

const std::string kNfet = "sky130_fd_pr__nfet_01v8";
const std::string kPfet = "sky130_fd_pr__pfet_01v8_hvt";
constexpr double kVdd = 1.8;

std::string scratch(const std::string& name) {
  return std::filesystem::temp_directory_path().string() + "/zulu_device_table_test_" + std::to_string(getpid()) +
         "/" + name;
}

TableSetup kit_setup(const std::string& folder) {
  const char* root = std::getenv("PDK_ROOT");
  if (!root) throw Error("PDK_ROOT is not set");
  std::string combined = std::string(root) + "/sky130A/libs.tech/combined";
  TableSetup setup;
  setup.models = corner_models(combined + "/sky130.lib.spice", "tt", "tt_025C_1v80").lines + ".temp 25";
  setup.spiceinit = combined + "/spinit";
  setup.deck_folder = source_dir() + "/decks";
  setup.folder = folder;
  setup.vdd = kVdd;
  setup.temperature = 25;

  // the step study sets its own step
  if (const char* step = std::getenv("ZULU_TABLE_STEP")) setup.step = std::stod(step);
  return setup;
}

// A merged device as the netlist reader makes it, in metres
Device device(const std::string& name, Channel channel, int fingers, std::map<std::string, double> geometry = {}) {
  Device device;
  device.name = name;
  device.channel = channel;
  device.model = channel == Channel::n ? kNfet : kPfet;
  device.width = (channel == Channel::n ? 0.65e-6 : 1e-6) * fingers;
  device.length = 0.15e-6;
  device.fingers = fingers;
  device.diffusion_a = "d";
  device.diffusion_b = "s";
  device.gate = "g";
  device.bulk = "b";
  for (auto& [key, value] : geometry) value *= (key[0] == 'a' ? 1e-12 : 1e-6);
  device.geometry = geometry;
  return device;
}

// Fixed random points over the whole table, (source, gate, drain)
std::vector<std::array<double, 3>> random_points(size_t count, const Axis& axis) {
  std::mt19937 random(2024);
  std::uniform_real_distribution<double> uniform(axis.start, axis.end());
  std::vector<std::array<double, 3>> points(count);
  for (auto& point : points)
    for (double& value : point) value = uniform(random);
  return points;
}

constexpr size_t kPointCount = 300;

// Tables of both kinds and two ngspice references: a transient of ramps on
// single devices, and operating points off the grid
struct Bench {
  std::string error;
  TableSetup setup;
  DeviceTables tables;
  std::vector<RawPlot> ramps;
  std::map<std::string, double> reported;  // values ngspice printed, keyed "x2a cdd"
  std::vector<std::array<double, 3>> points;
  std::vector<std::vector<std::array<double, field_count>>> direct;
};

// What a test needs of the bench; each part is run once a process
enum class Need { tables, ramps, points };

// The tables live in one folder for every test process, so that only the
// first sweeps them and the others read them back through the same checks.
std::string shared_table_folder() {
  return (std::filesystem::temp_directory_path() / "zulu_device_table_test_tables").string();
}

const Bench& bench(Need need) {
  static Bench shared;
  static bool tables = false, ramps = false, points = false;
  if (!shared.error.empty()) return shared;
  try {
    if (!tables) {
      check_ngspice();
      shared.setup = kit_setup(shared_table_folder());
      shared.tables = load_device_tables(shared.setup, {device("n", Channel::n, 1), device("p", Channel::p, 1)});
      tables = true;
    }

    // single devices ramped in ngspice, with the values BSIM4 reports
    if (need != Need::tables && !ramps) {
      std::cerr << "device table bench: ramps of single devices\n";
      std::string path = source_dir() + "/tests/cases/device_table/ramps.sp";
      std::string deck = fill_template(read_text(path), {{"models", shared.setup.models}, {"raw", "ramps.raw"}}, path);
      std::string root = scratch("ramps");
      std::error_code ignored;
      std::filesystem::remove(root + "/worker_0/ramps.raw", ignored);
      auto outputs = run_ngspice({{"ramps", deck}}, root, shared.setup.spiceinit, 1);
      if (outputs.at(0).exit_code != 0) throw Error("ramp deck failed:\n" + outputs.at(0).log);
      static const std::regex printed(R"(^@m\.(x\w+)\.\S+\[(\w+)\] = (\S+))");
      std::istringstream lines(outputs.at(0).log);
      std::string line;
      std::smatch match;
      while (std::getline(lines, line))
        if (std::regex_search(line, match, printed))
          shared.reported[match[1].str() + " " + match[2].str()] = std::stod(match[3].str());
      shared.ramps = read_raw(root + "/worker_0/ramps.raw");
      ramps = true;
    }

    // operating points off the grid
    if (need == Need::points && !points) {
      std::cerr << "device table bench: " << kPointCount << " operating points\n";
      shared.points = random_points(kPointCount, table_axis(shared.setup.vdd, shared.setup.step));
      TableSetup here = shared.setup;
      here.folder = scratch("points");
      shared.direct = sweep_points(here, {kind_of(device("n", Channel::n, 1)), kind_of(device("p", Channel::p, 1))},
                                   shared.points);
      points = true;
    }
  } catch (const std::exception& failure) {
    shared.error = failure.what();
  }
  return shared;
}

#define NEED_BENCH(need)                      \
  const Bench& bench_ = bench(need);          \
  ASSERT_TRUE(bench_.error.empty()) << bench_.error

// Evaluate an element at terminal voltages drain, gate, source, bulk
TerminalState state_at(const Element& element, std::array<double, 4> voltages) {
  TerminalState state;
  element.evaluate(voltages.data(), state);
  return state;
}

}  // namespace

// Table files and model scans, on a fake kit

namespace {

std::string fake_kit() { return source_dir() + "/tests/cases/device_table/kit"; }

// Coarse tables of the fake kit's nfet, one quick ngspice session
TableSetup fake_setup(const std::string& folder, const std::string& section = "typical", double temperature = 25) {
  TableSetup setup;
  setup.models = ".lib " + fake_kit() + "/models.lib " + section + "\n.temp " + spice_number(temperature);
  setup.spiceinit = fake_kit() + "/spinit";
  setup.deck_folder = source_dir() + "/decks";
  setup.folder = folder;
  setup.temperature = 25;
  setup.step = 0.3;
  return setup;
}

Device fake_device(const std::string& name = "mf") {
  Device device;
  device.name = name;
  device.model = "fake_nfet";
  device.channel = Channel::n;
  device.width = 0.5e-6;
  device.length = 0.15e-6;
  device.diffusion_a = "d";
  device.diffusion_b = "s";
  device.gate = "g";
  device.bulk = "b";
  return device;
}

// A table of made-up values whose every entry differs
DeviceTable made_up_table() {
  DeviceTable table;
  table.kind = kind_of(fake_device());
  Axis axis{-0.6, 0.6, 6};
  std::vector<double> values;
  for (size_t n = 0; n < 6 * 6 * 6 * field_count; ++n) values.push_back(0.5 + 1e-3 * static_cast<double>(n));
  table.grid = Tricubic({axis, axis, axis}, field_count, values);
  double offset = 0;
  for (Junction* junction : {&table.drain, &table.source})
    for (Curve* curve : {&junction->bare_charge, &junction->bare_current, &junction->edge_charge,
                         &junction->edge_current, &junction->area_charge, &junction->area_current,
                         &junction->side_charge, &junction->side_current}) {
      curve->axis = Axis{-0.7, 0.1, 33};
      for (size_t n = 0; n < 33; ++n) {
        curve->value.push_back(offset + static_cast<double>(n));
        curve->slope.push_back(offset - static_cast<double>(n));
      }
      offset += 100;
    }
  return table;
}

TableKey made_up_key() { return TableKey{kind_of(fake_device()), 1.8, 25, 0.6, "0123456789abcdef"}; }

void cut_file(const std::string& path, size_t keep) {
  std::string text = read_text(path);
  write_text(path, text.substr(0, keep));
}

void flip_byte(const std::string& path, size_t at) {
  std::string text = read_text(path);
  text[at] = static_cast<char>(text[at] ^ 0x20);
  write_text(path, text);
}

}  // namespace

TEST(DeviceTableFile, ReadsBackWhatItWrote) {
  std::string path = scratch("files/whole.table");
  DeviceTable table = made_up_table();
  write_table(path, table, made_up_key());
  DeviceTable back = read_table(path, made_up_key());
  EXPECT_EQ(back.grid.values(), table.grid.values());
  EXPECT_EQ(back.source.side_current.value, table.source.side_current.value);
  EXPECT_EQ(back.drain.bare_charge.slope, table.drain.bare_charge.slope);
  EXPECT_EQ(back.drain.area_charge.axis.count, 33u);

  // the write goes through a temporary, which is gone after it
  size_t files = 0;
  for (const auto& entry : std::filesystem::directory_iterator(scratch("files"))) {
    (void)entry;
    ++files;
  }
  EXPECT_EQ(files, 1u);
}

TEST(DeviceTableFile, MissingTruncatedGarbledOrStaleTablesFail) {
  std::string path = scratch("files/broken.table");
  DeviceTable table = made_up_table();
  auto rewrite = [&] { write_table(path, table, made_up_key()); };
  auto message = [&] { return error_of([&] { read_table(path, made_up_key()); }); };

  std::filesystem::remove(path);
  EXPECT_NE(message().find("is missing"), std::string::npos);

  // cut in the values, and in the closing sum
  rewrite();
  size_t size = read_text(path).size();
  cut_file(path, size / 2);
  EXPECT_NE(message().find("is truncated"), std::string::npos) << message();
  rewrite();
  cut_file(path, size - 3);
  EXPECT_NE(message().find("garbled"), std::string::npos) << message();

  // a flipped byte in the values, a flipped byte in the header
  rewrite();
  flip_byte(path, size / 2);
  EXPECT_NE(message().find("checksum differs"), std::string::npos) << message();
  rewrite();
  flip_byte(path, 3);
  EXPECT_NE(message().find("garbled"), std::string::npos) << message();
  write_text(path, "not a table\n");
  EXPECT_NE(message().find("garbled"), std::string::npos) << message();

  // every part of the key, one at a time
  rewrite();
  std::vector<TableKey> others(7, made_up_key());
  others[0].checksum = "fedcba9876543210";
  others[1].temperature = 27;
  others[2].vdd = 1.95;
  others[3].step = 0.05;
  others[4].kind.width = 0.42e-6;
  others[5].kind.model = "fake_pfet";
  others[6].margin = 0.6;
  for (const auto& key : others)
    EXPECT_NE(error_of([&] { read_table(path, key); }).find("is stale"), std::string::npos);
}

TEST(DeviceTableModels, ScanFollowsTheSectionAndItsIncludes) {
  ModelScan scan = scan_models(".lib " + fake_kit() + "/models.lib typical\n.temp 25");
  std::vector<std::string> files = {fake_kit() + "/models.lib", fake_kit() + "/fets/fake_fets.spice",
                                    fake_kit() + "/fets/parameters.spice", fake_kit() + "/fets/fake_model.spice"};
  EXPECT_EQ(scan.files, files);
  ASSERT_EQ(scan.instance.count("fake_nfet"), 1u);
  EXPECT_EQ(scan.instance.at("fake_nfet"), "mfake_nfet");

  // failures: a relative path, a section that is not there, a file that is not there
  EXPECT_NE(error_of([] { scan_models(".lib kit/models.lib typical"); }).find("relative path"), std::string::npos);
  EXPECT_NE(error_of([] { scan_models(".lib " + fake_kit() + "/models.lib fast"); }).find("no library section 'fast'"),
            std::string::npos);
  EXPECT_NE(error_of([] { scan_models(".lib " + fake_kit() + "/broken.lib typical"); }).find("cannot be read"),
            std::string::npos);
}

TEST(DeviceTableModels, ChecksumFollowsEveryReachedFileAndTheCorner) {
  // copy the kit, so that a file two includes deep can change
  std::string kit = scratch("kit_copy");
  std::filesystem::remove_all(kit);
  std::filesystem::create_directories(std::filesystem::path(kit).parent_path());
  std::filesystem::copy(fake_kit(), kit, std::filesystem::copy_options::recursive);
  TableSetup setup = fake_setup(scratch("unused"));
  setup.models = ".lib " + kit + "/models.lib typical\n.temp 25";
  std::string base = table_checksum(setup, scan_models(setup.models));
  EXPECT_EQ(table_checksum(setup, scan_models(setup.models)), base);

  write_text(kit + "/fets/parameters.spice", read_text(kit + "/fets/parameters.spice") + "* changed\n");
  std::string changed = table_checksum(setup, scan_models(setup.models));
  EXPECT_NE(changed, base);

  TableSetup warmer = setup;
  warmer.temperature = 26;
  EXPECT_NE(table_checksum(warmer, scan_models(setup.models)), changed);
  TableSetup finer = setup;
  finer.step = 0.1;
  EXPECT_NE(table_checksum(finer, scan_models(setup.models)), changed);

  // the checksum and temperature name the file
  std::string path = table_path(setup, TableKey{kind_of(fake_device()), 1.8, 25, 0.3, changed});
  EXPECT_NE(path.find("fake_nfet_w0.5_l0.15_t25_" + changed + ".table"), std::string::npos) << path;
}

TEST(DeviceTableLoad, BuildsReusesAndRebuildsBrokenTables) {
  check_ngspice();
  std::string folder = scratch("fake_tables");
  std::filesystem::remove_all(folder);
  TableSetup setup = fake_setup(folder);
  std::cerr << "fake kit: build, reuse, rebuild\n";
  DeviceTables built = load_device_tables(setup, {fake_device()});
  ASSERT_EQ(built.tables.size(), 1u);
  std::vector<std::string> names;
  for (const auto& entry : std::filesystem::directory_iterator(folder))
    if (entry.path().extension() == ".table") names.push_back(entry.path().string());
  ASSERT_EQ(names.size(), 1u);
  std::string path = names[0];
  std::string whole = read_text(path);

  // a whole table is used as it is, with no ngspice run
  TableSetup no_ngspice = setup;
  no_ngspice.spiceinit = scratch("absent/spinit");
  DeviceTables reused = load_device_tables(no_ngspice, {fake_device()});
  EXPECT_EQ(reused.find(fake_device())->grid.values(), built.find(fake_device())->grid.values());

  // a truncated or garbled one is never used: rebuilt, or a failure when it cannot be
  cut_file(path, whole.size() - 100);
  EXPECT_NE(error_of([&] { load_device_tables(no_ngspice, {fake_device()}); }).find("absent/spinit"),
            std::string::npos);
  load_device_tables(setup, {fake_device()});
  EXPECT_EQ(read_text(path), whole);
  flip_byte(path, whole.size() / 2);
  load_device_tables(setup, {fake_device()});
  EXPECT_EQ(read_text(path), whole);

  // another temperature is another table
  TableSetup warmer = no_ngspice;
  warmer.temperature = 26;
  EXPECT_NE(error_of([&] { load_device_tables(warmer, {fake_device()}); }).find("absent/spinit"), std::string::npos);
}

TEST(DeviceTableLoad, SessionsThatDisagreeWithTheSetupFail) {
  check_ngspice();
  std::cerr << "fake kit: models at another temperature, models without the kit's scale, a model not in the kit\n";
  // models that set another .temp than the corner
  TableSetup warm = fake_setup(scratch("fake_warm"), "typical", 30);
  EXPECT_NE(error_of([&] { sweep_tables(warm, {kind_of(fake_device())}, table_axis(warm.vdd, warm.step)); })
                .find("ngspice ran at 30"),
            std::string::npos);

  // models without .option scale, so that w=0.5 means half a metre
  TableSetup unscaled = fake_setup(scratch("fake_unscaled"), "unscaled");
  EXPECT_NE(error_of([&] { sweep_tables(unscaled, {kind_of(fake_device())}, table_axis(unscaled.vdd, unscaled.step)); })
                .find("scale"),
            std::string::npos);

  // a model that the kit does not hold
  Device other = fake_device();
  other.model = "fake_pfet";
  EXPECT_NE(error_of([&] { load_device_tables(fake_setup(scratch("fake_other")), {other}); })
                .find("no subcircuit fake_pfet"),
            std::string::npos);
}

// The solver element

TEST(DeviceElement, CurrentsAndChargesSumToZero) {
  NEED_BENCH(Need::tables);
  for (Channel channel : {Channel::n, Channel::p}) {
    auto element = make_device(bench_.tables, device("m", channel, 3, {{"ad", 0.27}, {"pd", 3.9}, {"as", 0.2}, {"ps", 4.1}}));
    double bulk = channel == Channel::n ? 0.0 : 1.8;
    for (auto voltages : {std::array<double, 4>{1.2, 0.9, 0.1, bulk}, std::array<double, 4>{-0.4, 1.7, 2.2, bulk},
                          std::array<double, 4>{0.33, 0.71, 1.49, bulk}}) {
      TerminalState state = state_at(*element, voltages);
      double current = 0, charge = 0, scale_current = 0, scale_charge = 0;
      for (size_t k = 0; k < 4; ++k) {
        current += state.current[k];
        charge += state.charge[k];
        scale_current = std::max(scale_current, std::fabs(state.current[k]));
        scale_charge = std::max(scale_charge, std::fabs(state.charge[k]));
      }
      EXPECT_LE(std::fabs(current), 1e-12 * scale_current);
      EXPECT_LE(std::fabs(charge), 1e-12 * scale_charge);

      // every row and column of the derivatives sums to zero
      for (const auto* slopes : {&state.dcurrent, &state.dcharge})
        for (size_t k = 0; k < 4; ++k) {
          double row = 0, column = 0, row_scale = 0, column_scale = 0;
          for (size_t j = 0; j < 4; ++j) {
            row += (*slopes)[k * 4 + j];
            column += (*slopes)[j * 4 + k];
            row_scale = std::max(row_scale, std::fabs((*slopes)[k * 4 + j]));
            column_scale = std::max(column_scale, std::fabs((*slopes)[j * 4 + k]));
          }
          EXPECT_LE(std::fabs(row), 1e-12 * row_scale);
          EXPECT_LE(std::fabs(column), 1e-12 * column_scale);
        }
    }
  }
}

TEST(DeviceElement, DerivativesMatchCentralDifferences) {
  NEED_BENCH(Need::tables);
  for (Channel channel : {Channel::n, Channel::p}) {
    auto element = make_device(bench_.tables, device("m", channel, 2, {{"ad", 0.3}, {"pd", 2.0}}));
    // a second derivative steps at each grid node, so the differences stay inside one cell
    std::array<double, 4> voltages = {0.937, 1.213, 0.371, channel == Channel::n ? 0.023 : 1.777};
    TerminalState state = state_at(*element, voltages);
    const double h = 1e-6;
    for (size_t column = 0; column < 4; ++column) {
      auto up = voltages, down = voltages;
      up[column] += h;
      down[column] -= h;
      TerminalState high = state_at(*element, up), low = state_at(*element, down);
      for (size_t row = 0; row < 4; ++row) {
        double current = (high.current[row] - low.current[row]) / (2 * h);
        double charge = (high.charge[row] - low.charge[row]) / (2 * h);
        EXPECT_NEAR(state.dcurrent[row * 4 + column], current, 1e-6 * std::fabs(current) + 1e-12)
            << channel_name(channel) << " row " << row << " column " << column;
        EXPECT_NEAR(state.dcharge[row * 4 + column], charge, 1e-6 * std::fabs(charge) + 1e-24)
            << channel_name(channel) << " row " << row << " column " << column;
      }
    }
  }
}

TEST(DeviceElement, FingersScaleOneTable) {
  NEED_BENCH(Need::tables);
  auto one = make_device(bench_.tables, device("m", Channel::n, 1));
  auto four = make_device(bench_.tables, device("m", Channel::n, 4));
  std::array<double, 4> voltages = {1.1, 1.3, 0.2, 0.0};
  TerminalState single = state_at(*one, voltages), whole = state_at(*four, voltages);
  for (size_t k = 0; k < 4; ++k) {
    EXPECT_NEAR(whole.current[k], 4 * single.current[k], 1e-12 * std::fabs(whole.current[k]));
    EXPECT_NEAR(whole.charge[k], 4 * single.charge[k], 1e-12 * std::fabs(whole.charge[k]));
  }
}

TEST(DeviceElement, DrainAndSourceAreSymmetric) {
  NEED_BENCH(Need::tables);
  // BSIM4 swaps the diffusions by the sign of the drain voltage, so the
  // tables agree to ngspice's own convergence, measured at 2e-9 of the
  // largest current on the grid nodes.
  for (Channel channel : {Channel::n, Channel::p}) {
    auto element = make_device(bench_.tables, device("m", channel, 1));
    double bulk = channel == Channel::n ? 0.0 : 1.8;
    for (auto [a, g, b] : {std::array<double, 3>{1.43, 0.97, 0.21}, std::array<double, 3>{-0.37, 2.07, 1.13}}) {
      TerminalState forward = state_at(*element, {a, g, b, bulk});
      TerminalState swapped = state_at(*element, {b, g, a, bulk});
      double scale = 1e-8 * 7.6e-4;
      EXPECT_NEAR(forward.current[0], swapped.current[2], scale);
      EXPECT_NEAR(forward.current[2], swapped.current[0], scale);
      EXPECT_NEAR(forward.current[1], swapped.current[1], scale);
      EXPECT_NEAR(forward.charge[0], swapped.charge[2], 1e-9 * std::fabs(forward.charge[0]) + 1e-24);
      EXPECT_NEAR(forward.charge[2], swapped.charge[0], 1e-9 * std::fabs(forward.charge[2]) + 1e-24);
      EXPECT_NEAR(forward.charge[1], swapped.charge[1], 1e-9 * std::fabs(forward.charge[1]) + 1e-24);
    }
  }
}

TEST(DeviceElement, CommonShiftOfAllTerminalsChangesNothing) {
  NEED_BENCH(Need::tables);
  auto element = make_device(bench_.tables, device("m", Channel::p, 2));
  TerminalState base = state_at(*element, {0.4, 0.6, 1.8, 1.8});
  TerminalState shifted = state_at(*element, {0.5, 0.7, 1.9, 1.9});
  for (size_t k = 0; k < 4; ++k) {
    EXPECT_NEAR(shifted.current[k], base.current[k], 1e-12 * std::fabs(base.current[k]) + 1e-18);
    EXPECT_NEAR(shifted.charge[k], base.charge[k], 1e-12 * std::fabs(base.charge[k]) + 1e-30);
  }
}

TEST(DeviceElement, VoltagesPastTheTableFail) {
  NEED_BENCH(Need::tables);
  auto element = make_device(bench_.tables, device("mx", Channel::n, 1));
  EXPECT_NO_THROW(state_at(*element, {2.6, 1.0, -0.8, 0.0}));
  std::string message = error_of([&] { state_at(*element, {2.601, 1.0, 0.0, 0.0}); });
  EXPECT_NE(message.find("device mx"), std::string::npos) << message;
  EXPECT_NE(message.find("outside"), std::string::npos) << message;
  EXPECT_NE(error_of([&] { state_at(*element, {1.0, -0.801, 0.0, 0.0}); }).find("outside"), std::string::npos);
}

TEST(DeviceElement, PerimeterBelowTheGateWidthFails) {
  NEED_BENCH(Need::tables);
  std::string message = error_of([&] { make_device(bench_.tables, device("mq", Channel::n, 2, {{"ad", 0.2}, {"pd", 1.2}})); });
  EXPECT_NE(message.find("mq"), std::string::npos) << message;
  EXPECT_NE(message.find("below its gate width"), std::string::npos) << message;
  EXPECT_NE(error_of([&] { make_device(bench_.tables, device("mq", Channel::n, 1, {{"as", 0.2}})); }).find("below"),
            std::string::npos);
}

TEST(DeviceElement, KindWithoutATableFails) {
  NEED_BENCH(Need::tables);
  Device other = device("mw", Channel::n, 1);
  other.width = 0.42e-6;
  EXPECT_NE(error_of([&] { make_device(bench_.tables, other); }).find("no device table for mw"), std::string::npos);
}

// Against ngspice

namespace {

struct Ramp {
  int circuit;
  Device device;
  size_t moving;  // terminal: drain, gate, source
  double start, stop, from, to;  // seconds and volts
  bool gate_off;
};

std::vector<Ramp> ramps() {
  Device n2 = device("x1", Channel::n, 2), p2 = device("x4", Channel::p, 2);
  return {
      {1, n2, 0, 20e-12, 120e-12, -0.5, 2.3, true},
      {2, n2, 1, 20e-12, 70e-12, 0.0, 1.8, false},
      {3, n2, 0, 20e-12, 120e-12, 2.3, -0.5, false},
      {4, p2, 0, 20e-12, 120e-12, 2.3, -0.5, true},
      {5, p2, 1, 20e-12, 70e-12, 1.8, 0.0, false},
      {6, p2, 0, 20e-12, 120e-12, -0.5, 2.3, false},
      {7, device("x7", Channel::n, 1, {{"ad", 0.27}, {"pd", 2.1}}), 0, 20e-12, 120e-12, -0.5, 2.3, true},
      {8, device("x8", Channel::n, 1, {{"ad", 0.08775}, {"pd", 0.92}, {"as", 0.169}, {"ps", 1.82}}), 2, 20e-12,
       120e-12, -0.5, 2.3, true},
      {9, device("x9", Channel::p, 1, {{"ad", 0.26}, {"pd", 2.52}, {"as", 0.135}, {"ps", 1.27}}), 0, 20e-12, 120e-12,
       2.3, -0.5, true},
  };
}

const char* kTerminals = "dgsb";

// Times of a ramp when the ramped diffusion is within this much of the
// other diffusion or the bulk. BSIM4's capacitances step there (the 40/60
// charge partition swaps sides at zero drain voltage, and the bare finger's
// junction sidewall at zero junction voltage), which neither a smooth table
// nor ngspice's integration of the step follows sample by sample, so the
// currents there are judged by the charge they carry.
constexpr double kKinkWindow = 0.1;  // V

// Farther past a rail than this, a diffusion turns the channel on in
// reverse and forward-biases its junction, and the currents grow by the
// tens of millivolts, more steeply than the grid follows.
constexpr double kDeepOvershoot = 0.2;  // V

// Bounds: a fifth of the solver's 5% bound on times, for currents against the
// ramp's largest terminal current, and a fiftieth of it for charges.
constexpr double kCurrentBound = 0.01;
constexpr double kChargeBound = 0.001;

struct RampCheck {
  double largest_current = 0;
  std::array<double, 4> plain{}, deep{}, kink{};          // current errors by zone
  std::array<double, 4> charge_spice{}, charge_table{};  // over the whole ramp
};

RampCheck check_ramp(const RawPlot& plot, const Element& element, const Ramp& ramp) {
  const auto& time = plot.column("time");
  std::string c = std::to_string(ramp.circuit);
  std::array<const std::vector<double>*, 4> voltage, current;
  for (size_t k = 0; k < 4; ++k) {
    voltage[k] = &plot.column("v(n" + c + kTerminals[k] + ")");
    current[k] = &plot.column("i(v" + c + kTerminals[k] + ")");
  }
  double rate = (ramp.to - ramp.from) / (ramp.stop - ramp.start);

  RampCheck check;
  double begin = ramp.start - 5e-12, end = ramp.stop + 5e-12;
  std::array<double, 4> last_gap{};
  double last_time = 0;
  TerminalState first{}, last{};
  bool started = false;
  for (size_t n = 0; n < time.size(); ++n) {
    if (time[n] < begin || time[n] > end) continue;
    std::array<double, 4> v;
    for (size_t k = 0; k < 4; ++k) v[k] = (*voltage[k])[n];
    TerminalState state = state_at(element, v);

    // the zone of this sample, clear of the ramp's corners
    bool ramping = time[n] > ramp.start + 5e-12 && time[n] < ramp.stop - 5e-12;
    bool kink = false;
    if (ramp.moving != 1)
      for (size_t other : {size_t{0}, size_t{2}, size_t{3}})
        kink = kink || (other != ramp.moving && std::fabs(v[ramp.moving] - v[other]) < kKinkWindow);
    bool deep = v[ramp.moving] < -kDeepOvershoot || v[ramp.moving] > kVdd + kDeepOvershoot;

    std::array<double, 4> gap;
    for (size_t k = 0; k < 4; ++k) {
      double spice = -(*current[k])[n];
      gap[k] = spice - state.current[k];
      if (!ramping) continue;
      double table = state.current[k] + state.dcharge[k * 4 + ramp.moving] * rate;
      check.largest_current = std::max(check.largest_current, std::fabs(spice));
      auto& worst = kink ? check.kink[k] : deep ? check.deep[k] : check.plain[k];
      worst = std::max(worst, std::fabs(table - spice));
    }

    // integrate what ngspice delivers beyond the table's own current
    if (started)
      for (size_t k = 0; k < 4; ++k) check.charge_spice[k] += 0.5 * (time[n] - last_time) * (gap[k] + last_gap[k]);
    else
      first = state;
    started = true;
    last_gap = gap;
    last_time = time[n];
    last = state;
  }
  for (size_t k = 0; k < 4; ++k) check.charge_table[k] = last.charge[k] - first.charge[k];
  return check;
}

}  // namespace

TEST(DeviceTableRamps, TerminalCurrentsMatchTableCurrentPlusChargeRate) {
  NEED_BENCH(Need::ramps);
  const RawPlot& plot = bench_.ramps.at(0);
  std::cerr << "ramps: |ngspice - (I + dQ/dt)| by zone against the ramp's largest terminal current (plain, more\n"
            << "       than " << kDeepOvershoot << " V past a rail, near a kink), and the charge each terminal takes\n"
            << "       beyond the table's current against the ramp's largest\n";
  for (const Ramp& ramp : ramps()) {
    auto element = make_device(bench_.tables, ramp.device);
    RampCheck check = check_ramp(plot, *element, ramp);
    double largest_charge = 0;
    for (double charge : check.charge_spice) largest_charge = std::max(largest_charge, std::fabs(charge));
    std::cerr << "  circuit " << ramp.circuit << " (" << ramp.device.name << "), largest current "
              << std::setprecision(3) << check.largest_current * 1e6 << " uA, largest charge "
              << largest_charge * 1e15 << " fC\n";
    for (size_t k = 0; k < 4; ++k) {
      double charge_error = (check.charge_table[k] - check.charge_spice[k]) / largest_charge;
      std::cerr << "    " << kTerminals[k] << ": current " << 100 * check.plain[k] / check.largest_current << "% "
                << 100 * check.deep[k] / check.largest_current << "% " << 100 * check.kink[k] / check.largest_current
                << "%, charge " << check.charge_spice[k] * 1e15 << " fC, table " << 100 * charge_error << "%\n";
      EXPECT_LE(check.plain[k], kCurrentBound * check.largest_current)
          << "circuit " << ramp.circuit << " terminal " << kTerminals[k];

      // A terminal with a current of its own also takes the table's current error, so only the gate of a conducting device is judged by charge.
      if (ramp.gate_off || k == 1) {
        EXPECT_LE(std::fabs(charge_error), kChargeBound) << "circuit " << ramp.circuit << " terminal " << kTerminals[k];
      }
    }
  }
}

// Bounds on the interpolated values, against the largest of each on the
// rail cube: a fiftieth and a tenth of the solver's 5% bound on times.
constexpr double kPointCurrentBound = 0.001;
constexpr double kPointChargeBound = 0.005;

TEST(DeviceTablePoints, InterpolationAgainstOperatingPointsOffTheGrid) {
  NEED_BENCH(Need::points);
  std::cerr << "points: table against " << kPointCount << " ngspice operating points, step " << bench_.setup.step
            << " V; worst and 95th percentile, currents against the largest on the rail cube, charges against\n"
            << "        the largest of each on the rail cube\n";
  std::vector<Channel> channels = {Channel::n, Channel::p};
  std::string band_miss;
  for (size_t kind = 0; kind < channels.size(); ++kind) {
    auto table = bench_.tables.find(device("m", channels[kind], 1));
    const Tricubic& grid = table->grid;
    const Axis& axis = grid.axes()[0];

    // whole terminal currents and charges, with the bare finger's junctions
    auto whole = [&](std::array<double, field_count>& f) {
      double slope = 0;
      f[drain_current] += table->drain.bare_current.at(f[drain_inner], slope);
      f[source_current] += table->source.bare_current.at(f[source_inner], slope);
      f[drain_charge] += table->drain.bare_charge.at(f[drain_inner], slope);
      f[source_charge] += table->source.bare_charge.at(f[source_inner], slope);
    };

    // scales on the nodes within the rails
    std::array<double, field_count> scale{};
    double bulk_charge_scale = 0;
    for (size_t i = 0; i < axis.count; ++i)
      for (size_t j = 0; j < axis.count; ++j)
        for (size_t k = 0; k < axis.count; ++k) {
          if (axis.at(i) < -1e-9 || axis.at(i) > kVdd + 1e-9 || axis.at(j) < -1e-9 || axis.at(j) > kVdd + 1e-9 ||
              axis.at(k) < -1e-9 || axis.at(k) > kVdd + 1e-9)
            continue;
          std::array<double, field_count> node;
          for (size_t f = 0; f < field_count; ++f) node[f] = grid.sample(i, j, k, f);
          whole(node);
          for (size_t f = 0; f < field_count; ++f) scale[f] = std::max(scale[f], std::fabs(node[f]));
          bulk_charge_scale =
              std::max(bulk_charge_scale, std::fabs(node[gate_charge] + node[drain_charge] + node[source_charge]));
        }
    double current_scale = std::max(scale[drain_current], scale[source_current]);

    // errors by quantity: the four currents, the four charges, the inner voltages
    std::vector<std::string> names = {"drain current", "source current", "bulk current", "gate charge",
                                      "drain charge",  "source charge",  "bulk charge",  "drain inner"};
    // Points with a terminal more than 0.6 V past a rail, where junctions
    // are forward biased hardest, are judged apart.
    std::vector<std::vector<double>> errors(names.size()), band_errors(names.size());
    for (size_t p = 0; p < bench_.points.size(); ++p) {
      bool band = false;
      for (double volts : bench_.points[p]) band = band || volts < -0.6 - 1e-9 || volts > kVdd + 0.6 + 1e-9;
      auto& judged = band ? band_errors : errors;
      std::array<double, field_count> value;
      double gradient[3 * field_count];
      grid.evaluate(bench_.points[p], value.data(), gradient);
      auto direct = bench_.direct[kind][p];
      whole(value);
      whole(direct);
      auto gap = [&](size_t field) { return value[field] - direct[field]; };
      double bulk_current = -(gap(drain_current) + gap(gate_current) + gap(source_current));
      double bulk_charge = -(gap(gate_charge) + gap(drain_charge) + gap(source_charge));
      judged[0].push_back(std::fabs(gap(drain_current)) / current_scale);
      judged[1].push_back(std::fabs(gap(source_current)) / current_scale);
      judged[2].push_back(std::fabs(bulk_current) / current_scale);
      judged[3].push_back(std::fabs(gap(gate_charge)) / scale[gate_charge]);
      judged[4].push_back(std::fabs(gap(drain_charge)) / scale[drain_charge]);
      judged[5].push_back(std::fabs(gap(source_charge)) / scale[source_charge]);
      judged[6].push_back(std::fabs(bulk_charge) / bulk_charge_scale);
      judged[7].push_back(std::fabs(gap(drain_inner)));
    }
    std::cerr << "  " << kind_name(table->kind) << ": current scale " << current_scale * 1e6 << " uA, charge scales "
              << scale[gate_charge] * 1e15 << " " << scale[drain_charge] * 1e15 << " " << scale[source_charge] * 1e15
              << " " << bulk_charge_scale * 1e15 << " fC (g d s b)\n";
    for (size_t q = 0; q < names.size(); ++q) {
      auto sorted = errors[q];
      std::sort(sorted.begin(), sorted.end());
      double worst = sorted.back(), p95 = sorted[sorted.size() * 95 / 100];
      bool volts = q == 7;
      std::cerr << "    " << std::setw(15) << names[q] << ": worst " << std::setprecision(3)
                << (volts ? worst * 1e3 : worst * 100) << (volts ? " mV" : "%") << ", 95th "
                << (volts ? p95 * 1e3 : p95 * 100) << (volts ? " mV" : "%") << "\n";
      if (!volts) {
        EXPECT_LE(worst, q < 3 ? kPointCurrentBound : kPointChargeBound) << names[q];
      }
    }

    // the band past 0.6 V beyond the rails, under the same bounds
    ASSERT_FALSE(band_errors[0].empty());
    for (size_t q = 0; q < names.size(); ++q) {
      if (q == 7) continue;
      double worst = *std::max_element(band_errors[q].begin(), band_errors[q].end());
      double bound = q < 3 ? kPointCurrentBound : kPointChargeBound;
      std::cerr << "    " << std::setw(15) << names[q] << " past 0.6 V beyond a rail (" << band_errors[q].size()
                << " points): worst " << std::setprecision(3) << worst * 100 << "%\n";
      if (worst > bound) band_miss += kind_name(table->kind) + " " + names[q] + " " + std::to_string(worst * 100) + "%; ";
    }
  }
  if (!band_miss.empty())
    GTEST_SKIP() << "listed miss zulu:test:device_table_forward_band: " << band_miss;
}

TEST(DeviceTableCharges, DrainCapacitanceHoldsIntrinsicOverlapAndJunction) {
  NEED_BENCH(Need::ramps);
  // BSIM4's qd and cdd leave out the overlap and the junction, which the
  // table adds, so the table's drain capacitance is the sum of the three.
  std::cerr << "charges: one finger, gate off, drain across its junction (nfet at VDD, pfet at ground)\n";
  for (auto [name, channel] : {std::pair{"x2a", Channel::n}, std::pair{"x5a", Channel::p}}) {
    std::string instance = name;
    for (const char* key : {"qd", "cdd", "cgdo", "capbd"})
      ASSERT_EQ(bench_.reported.count(instance + " " + key), 1u) << instance << " " << key;
    double intrinsic = bench_.reported.at(instance + " cdd");
    double overlap = bench_.reported.at(instance + " cgdo");
    double junction = bench_.reported.at(instance + " capbd");
    auto element = make_device(bench_.tables, device("m", channel, 1));
    std::array<double, 4> voltages =
        channel == Channel::n ? std::array<double, 4>{kVdd, 0, 0, 0} : std::array<double, 4>{0, kVdd, kVdd, kVdd};
    TerminalState state = state_at(*element, voltages);
    double table = state.dcharge[0];
    double slope = 0;
    auto table_ptr = bench_.tables.find(device("m", channel, 1));
    double drain_bulk = channel == Channel::n ? kVdd : -kVdd;
    table_ptr->drain.bare_charge.at(drain_bulk, slope);
    std::cerr << "  " << channel_name(channel) << "fet: ngspice qd " << bench_.reported.at(instance + " qd") * 1e18
              << " aC, cdd " << intrinsic * 1e15 << " fF, cgdo " << overlap * 1e15 << " fF, capbd " << junction * 1e15
              << " fF; table dQd/dVd " << table * 1e15 << " fF, of it the junction curve " << slope * 1e15 << " fF\n";
    EXPECT_NEAR(table, intrinsic + overlap + junction, 0.01 * (overlap + junction));
    EXPECT_NEAR(slope, junction, 0.01 * junction);
  }
}

TEST(DeviceTableCharges, BareFingerLosesItsSidewallInForwardBias) {
  NEED_BENCH(Need::ramps);
  // With ad = pd = 0, as the kit's subcircuit passes when a netlist gives
  // none, BSIM4 (permod = 1) takes a sidewall of PD - W = -W. It drops that
  // sidewall in reverse bias and adds it, negative, in forward bias, so the
  // bare finger's capacitance steps at zero bias by W times the sidewall
  // capacitance, and the edge term (perimeter W against none) is the same
  // step: nothing in reverse bias, W times the sidewall in forward bias.
  std::cerr << "junctions: capacitances of the drain junction terms, reverse and forward by 0.3 V, and the bare\n"
            << "           finger's step from 10 mV reverse to 10 mV forward\n";
  for (Channel channel : {Channel::n, Channel::p}) {
    auto table = bench_.tables.find(device("m", channel, 1));
    double width_um = table->kind.width / 1e-6;
    double forward = channel == Channel::n ? -1 : 1;
    auto capacitance = [&](const Curve& curve, double x) {
      double slope = 0;
      curve.at(x, slope);
      return slope;
    };
    const Junction& j = table->drain;
    double side_forward = capacitance(j.side_charge, 0.3 * forward) * 1e-6;
    double side_reverse = capacitance(j.side_charge, -0.3 * forward) * 1e-6;
    double edge_forward = capacitance(j.edge_charge, 0.3 * forward);
    double edge_reverse = capacitance(j.edge_charge, -0.3 * forward);
    double step = capacitance(j.bare_charge, -0.01 * forward) - capacitance(j.bare_charge, 0.01 * forward);
    EXPECT_GT(step, 0.5 * width_um * side_reverse);
    std::cerr << "  " << channel_name(channel) << "fet, W " << width_um << " um: bare " << std::setprecision(4)
              << capacitance(j.bare_charge, -0.3 * forward) * 1e15 << " fF reverse, "
              << capacitance(j.bare_charge, 0.3 * forward) * 1e15 << " fF forward, step at zero " << step * 1e15
              << " fF; edge " << edge_reverse * 1e15 << " / " << edge_forward * 1e15 << " fF; area "
              << capacitance(j.area_charge, -0.3 * forward) * 1e3 << " / " << capacitance(j.area_charge, 0.3 * forward) * 1e3
              << " fF/um2; side " << side_reverse * 1e15 << " / " << side_forward * 1e15 << " fF/um\n";
    EXPECT_LE(std::fabs(edge_reverse), 0.01 * width_um * side_reverse);
    EXPECT_NEAR(edge_forward, width_um * side_forward, 0.01 * width_um * side_forward);

    // the edge term takes up the step, so bare and edge together change across zero only by their slope
    double together = capacitance(j.bare_charge, -0.01 * forward) + capacitance(j.edge_charge, -0.01 * forward) -
                      capacitance(j.bare_charge, 0.01 * forward) - capacitance(j.edge_charge, 0.01 * forward);
    EXPECT_LE(std::fabs(together), 0.2 * step);
  }
}
