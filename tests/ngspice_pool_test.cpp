// ngspice process pool
#include <gtest/gtest.h>
#include <signal.h>
#include <sys/wait.h>
#include <unistd.h>

#include <atomic>
#include <cerrno>
#include <chrono>
#include <csignal>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <sstream>
#include <thread>

#include "core/types.h"
#include "spice/measure.h"
#include "spice/ngspice.h"
#include "spice/template.h"
#include "support.h"

namespace {

namespace fs = std::filesystem;

// Fresh folder of one test, with an empty .spiceinit to copy
struct Scratch {
  fs::path root;
  std::string spiceinit;

  explicit Scratch(const std::string& name)
      : root(fs::temp_directory_path() / ("zulu_pool_test_" + name + "_" + std::to_string(getpid()))) {
    fs::remove_all(root);
    fs::create_directories(root);
    spiceinit = (root / "spinit").string();
    zulu::write_text(spiceinit, "* no kit\n");
  }
  ~Scratch() {
    std::error_code ignored;
    fs::remove_all(root, ignored);
  }
  std::string runs() const { return (root / "runs").string(); }
};

// Install the stop handlers for one test and leave no stop behind
struct StopHandlers {
  StopHandlers() {
    zulu::clear_stop();
    zulu::install_stop_handlers();
  }
  ~StopHandlers() {
    std::signal(SIGINT, SIG_DFL);
    std::signal(SIGTERM, SIG_DFL);
    zulu::clear_stop();
  }
};

// Point PATH at an empty folder for one test
struct EmptyPath {
  std::string saved;
  bool had = false;

  explicit EmptyPath(const std::string& folder) {
    if (const char* path = std::getenv("PATH")) {
      saved = path;
      had = true;
    }
    fs::create_directories(folder);
    setenv("PATH", folder.c_str(), 1);
  }
  ~EmptyPath() {
    if (had)
      setenv("PATH", saved.c_str(), 1);
    else
      unsetenv("PATH");
  }
};

std::string rc_deck(const std::string& title) {
  return "* " + title + "\nv1 in 0 pulse(0 1 10p 10p 10p 1n 2n)\nr1 in out 1k\nc1 out 0 10f\n"
         ".control\ntran 1p 200p\nmeas tran settled find v(out) at=190p\necho \"VALUE 0 settled $&settled\"\n"
         ".endc\n.end\n";
}

// An RC ladder of 400 sections over a million time steps runs for about a
// minute while holding one saved node only.
std::string long_deck() {
  std::ostringstream deck;
  deck << "* long RC ladder\nv1 n0 0 pulse(0 1 0 1n 1n 5n 10n)\n";
  for (int k = 0; k < 400; ++k)
    deck << "r" << k << " n" << k << " n" << k + 1 << " 10\nc" << k << " n" << k + 1 << " 0 1f\n";
  deck << ".control\nsave n400\ntran 1p 1u 0 1p\n.endc\n.end\n";
  return deck.str();
}

size_t files_ending(const fs::path& folder, const std::string& extension) {
  size_t count = 0;
  if (!fs::exists(folder)) return 0;
  for (const auto& entry : fs::directory_iterator(folder))
    if (entry.path().extension() == extension) ++count;
  return count;
}

std::vector<zulu::SpiceJob> rc_jobs(int count) {
  std::vector<zulu::SpiceJob> jobs;
  for (int k = 0; k < count; ++k) jobs.push_back({"rc_" + std::to_string(k), rc_deck("rc " + std::to_string(k))});
  return jobs;
}

}  // namespace

TEST(Pool, CheckPassesWithTheRealNgspice) {
  EXPECT_NO_THROW(zulu::check_ngspice());
}

TEST(Pool, JobsRunInOrderWithProgress) {
  Scratch scratch("order");
  std::vector<size_t> seen;
  auto outputs = zulu::run_ngspice(rc_jobs(5), scratch.runs(), scratch.spiceinit, 2,
                                   [&](size_t index, const zulu::SpiceOutput& output) {
                                     EXPECT_EQ(output.name, "rc_" + std::to_string(index));
                                     seen.push_back(index);
                                   });
  ASSERT_EQ(outputs.size(), 5u);
  EXPECT_EQ(seen.size(), 5u);
  for (size_t k = 0; k < outputs.size(); ++k) {
    std::cout << outputs[k].name << " exit " << outputs[k].exit_code << "\n";
    EXPECT_EQ(outputs[k].name, "rc_" + std::to_string(k));
    EXPECT_EQ(outputs[k].exit_code, 0);
    EXPECT_EQ(zulu::parse_values(outputs[k].log).at(0).count("settled"), 1u) << outputs[k].log;
  }
  EXPECT_TRUE(zulu::running_children().empty());
}

TEST(Pool, MissingNgspiceIsOneClearError) {
  Scratch scratch("missing");
  EmptyPath path((scratch.root / "empty_bin").string());

  std::string check = [] {
    try {
      zulu::check_ngspice();
    } catch (const zulu::Error& error) {
      return std::string(error.what());
    }
    return std::string("no error");
  }();
  std::cout << "check_ngspice: " << check << "\n";
  EXPECT_NE(check.find("cannot start ngspice"), std::string::npos) << check;
  EXPECT_NE(check.find("PATH"), std::string::npos) << check;
  EXPECT_EQ(check.find('\n'), std::string::npos) << check;

  // one worker meets the missing program on its first job and takes no other
  std::vector<zulu::SpiceOutput> outputs;
  int calls = 0;
  std::string run = "no error";
  try {
    outputs = zulu::run_ngspice(rc_jobs(4), scratch.runs(), scratch.spiceinit, 1,
                                [&](size_t, const zulu::SpiceOutput&) { ++calls; });
  } catch (const zulu::Interrupted& error) {
    run = std::string("interrupted: ") + error.what();
  } catch (const zulu::Error& error) {
    run = error.what();
  }
  std::cout << "run_ngspice: " << run << "\n";
  EXPECT_EQ(run, check);
  EXPECT_TRUE(outputs.empty());
  EXPECT_EQ(calls, 0);
  EXPECT_EQ(files_ending(fs::path(scratch.runs()) / "worker_0", ".sp"), 1u);
}

TEST(Pool, StopAfterFirstJobStartsNoOther) {
  StopHandlers handlers;
  Scratch scratch("stop_first");
  int calls = 0;
  int caught = 0;
  std::vector<zulu::SpiceOutput> outputs;
  try {
    outputs = zulu::run_ngspice(rc_jobs(4), scratch.runs(), scratch.spiceinit, 1,
                                [&](size_t, const zulu::SpiceOutput&) {
                                  ++calls;
                                  std::raise(SIGINT);
                                });
  } catch (const zulu::Interrupted& error) {
    std::cout << "run_ngspice: " << error.what() << "\n";
    caught = error.signal_number();
    EXPECT_STREQ(error.what(), "interrupted by SIGINT");
  }
  EXPECT_EQ(caught, SIGINT);
  EXPECT_EQ(calls, 1);
  EXPECT_TRUE(outputs.empty());
  fs::path worker = fs::path(scratch.runs()) / "worker_0";
  EXPECT_EQ(files_ending(worker, ".sp"), 1u);
  EXPECT_EQ(files_ending(worker, ".log"), 1u);

  // refuse a new run while the stop stands
  EXPECT_THROW(zulu::run_ngspice(rc_jobs(1), scratch.runs(), scratch.spiceinit, 1), zulu::Interrupted);
}

TEST(Pool, StopWhileRunningKillsAndReapsTheChild) {
  StopHandlers handlers;
  Scratch scratch("stop_running");

  // send SIGTERM once the long run is listed
  std::atomic<pid_t> child{0};
  std::thread stopper([&] {
    for (int poll = 0; poll < 30000 && child == 0; ++poll) {
      auto pids = zulu::running_children();
      if (!pids.empty()) {
        child = pids.front();
        kill(getpid(), SIGTERM);
      } else {
        std::this_thread::sleep_for(std::chrono::milliseconds(1));
      }
    }
  });
  int calls = 0;
  int caught = 0;
  try {
    zulu::run_ngspice({{"long", long_deck()}, {"after", rc_deck("after")}}, scratch.runs(), scratch.spiceinit, 1,
                      [&](size_t, const zulu::SpiceOutput&) { ++calls; });
  } catch (const zulu::Interrupted& error) {
    std::cout << "run_ngspice: " << error.what() << "\n";
    caught = error.signal_number();
  }
  stopper.join();

  pid_t pid = child;
  std::cout << "killed ngspice pid " << pid << "\n";
  EXPECT_EQ(caught, SIGTERM);
  EXPECT_EQ(calls, 0);
  ASSERT_GT(pid, 0);
  errno = 0;
  EXPECT_EQ(waitpid(pid, nullptr, WNOHANG), -1);
  EXPECT_EQ(errno, ECHILD);
  errno = 0;
  EXPECT_EQ(kill(-pid, 0), -1);
  EXPECT_EQ(errno, ESRCH);
  EXPECT_TRUE(zulu::running_children().empty());
  EXPECT_EQ(files_ending(fs::path(scratch.runs()) / "worker_0", ".sp"), 1u);
}

TEST(Pool, UnwritableRunFolderIsAnError) {
  Scratch scratch("unwritable");
  std::string file = (scratch.root / "plain_file").string();
  zulu::write_text(file, "not a folder\n");
  std::string message = "no error";
  try {
    zulu::run_ngspice(rc_jobs(3), file + "/runs", scratch.spiceinit, 2);
  } catch (const zulu::Error& error) {
    message = error.what();
  }
  std::cout << "run_ngspice: " << message << "\n";
  EXPECT_NE(message.find("cannot create run folder"), std::string::npos) << message;
}

TEST(Pool, FailureInTheProgressCallbackIsRethrown) {
  Scratch scratch("callback");
  int calls = 0;
  std::string message = "no error";
  try {
    zulu::run_ngspice(rc_jobs(4), scratch.runs(), scratch.spiceinit, 1, [&](size_t, const zulu::SpiceOutput&) {
      ++calls;
      throw std::runtime_error("garbled log");
    });
  } catch (const zulu::Error& error) {
    message = error.what();
  }
  std::cout << "run_ngspice: " << message << "\n";
  EXPECT_NE(message.find("garbled log"), std::string::npos) << message;
  EXPECT_EQ(calls, 1);
}

TEST(Pool, ProgressLineFormat) {
  EXPECT_EQ(zulu::progress_line("inv_2_plan", 16, 19, 1), "  inv_2_plan: 16 of 19 runs, 1 failed");
  EXPECT_EQ(zulu::progress_line("b", 3, 2, 7), "  b: 3 of 2 runs, 7 failed");
}

// A behavioural inverter stands in for a kit cell, so measure_arcs runs
// without the PDK. One request asks for a crossing above VDD and fails at
// every point, and an underestimated resistance makes the first try too
// short to settle.
TEST(Pool, MeasureArcsReportsEachDeck) {
  Scratch scratch("measure");
  std::string netlist = (scratch.root / "fake_inv.spice").string();
  zulu::write_text(netlist,
                   ".subckt fake_inv A VGND VNB VPB VPWR Y\n"
                   "b1 n VGND v = 'v(VPWR) - v(A)'\nr1 n Y 5k\nc1 Y VGND 5f\n.ends\n");
  zulu::SimulationSetup setup;
  setup.models = "* no device models";
  setup.netlist = netlist;
  setup.spiceinit = scratch.spiceinit;
  setup.deck_folder = source_dir() + "/decks";
  setup.run_root = scratch.runs();
  setup.workers = 2;

  zulu::ArcDrive drive;
  drive.cell = "fake_inv";
  drive.ports = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
  drive.inputs = {"A"};
  drive.output = "Y";
  drive.pin = "A";
  drive.input_edge = zulu::Edge::rise;
  drive.output_edge = zulu::Edge::fall;
  drive.resistance = 5e3 / 3;
  std::vector<zulu::Point> points;
  for (double load : {5e-15, 10e-15, 20e-15})
    for (double transition : {10e-12, 30e-12, 60e-12}) points.push_back({transition, load});
  zulu::ArcRequest good{drive, {0.2, 0.5, 0.8}, points, "fit"};
  zulu::ArcRequest beyond{drive, {0.5, 1.2}, {points.begin(), points.begin() + 8}, "check"};

  testing::internal::CaptureStderr();
  auto results = zulu::measure_arcs(setup, {good, beyond}, "fake");
  std::string printed = testing::internal::GetCapturedStderr();
  std::cout << printed;

  // count the runs and final failures from the results
  size_t runs = 0, failed = 0;
  for (const auto& rows : results)
    for (const auto& row : rows) {
      runs += row.attempts;
      if (!row.ok) ++failed;
    }
  for (const auto& row : results[0]) EXPECT_TRUE(row.ok) << row.reason;
  for (const auto& row : results[1]) EXPECT_FALSE(row.ok);
  EXPECT_GT(runs, 17u);
  EXPECT_EQ(failed, 8u);

  // expect one line a deck, ending on every run read back
  std::istringstream lines(printed);
  std::string line, last;
  size_t progress = 0;
  while (std::getline(lines, line)) {
    EXPECT_EQ(line.find("ngspice"), std::string::npos) << line;
    if (line.rfind("  fake: ", 0) == 0) {
      ++progress;
      last = line;
    }
  }
  EXPECT_GE(progress, 3u);
  EXPECT_EQ(last, zulu::progress_line("fake", runs, runs, failed));
}
