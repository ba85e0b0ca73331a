// Fit
#include <atomic>
#include <chrono>
#include <iostream>
#include <memory>
#include <thread>

#include "flow/flow.h"

namespace zulu {

namespace {

// Load the fitted coefficients into a fresh model of the same kind, as the
// query and the bench will from the model file, so that a fit whose
// coefficients the reader would refuse is a failed fit and not a bad file.
void check_reads_back(const TcpModel& model) {
  try {
    model.blank()->set_coefficients(model.coefficients());
  } catch (const Error& error) {
    throw Error("its coefficients do not read back: " + std::string(error.what()));
  }
}

}  // namespace

void fit_arcs(CellRun& run, int workers) {
  // fit the arcs side by side, each on its own thread
  std::vector<std::string> errors(run.arcs.size());
  std::vector<double> seconds(run.arcs.size(), 0.0);
  std::vector<int> steps(run.arcs.size(), 0);
  std::atomic<size_t> next{0};
  auto work = [&] {
    for (size_t a = next++; a < run.arcs.size(); a = next++) {
      auto begin = std::chrono::steady_clock::now();
      try {
        run.arcs[a].model->fit(run.arcs[a].fit_runs);
        check_reads_back(*run.arcs[a].model);
        steps[a] = run.arcs[a].model->fit_steps();
      } catch (const std::exception& error) {
        errors[a] = error.what();
      }
      seconds[a] = std::chrono::duration<double>(std::chrono::steady_clock::now() - begin).count();
    }
  };
  for (const auto& arc : run.arcs) std::cerr << "fit: " << arc.name << "\n";
  std::vector<std::thread> threads;
  for (int worker = 0; worker < std::max(1, workers) && static_cast<size_t>(worker) < run.arcs.size(); ++worker)
    threads.emplace_back(work);
  for (auto& thread : threads) thread.join();

  // record the misses in arc order, and print each fit's time for the budget
  for (size_t a = 0; a < run.arcs.size(); ++a) {
    ArcModel& arc = run.arcs[a];
    std::cerr << "fit time: " << arc.name << " " << format_number(seconds[a], 3) << " s, " << steps[a] << " steps";
    if (errors[a].empty())
      std::cerr << ", " << arc.model->agreeing_starts() << " of " << arc.model->fit_starts()
                << " starts within 1 % of the kept parameters";
    std::cerr << "\n";
    arc.fitted = errors[a].empty();
    if (arc.fitted) continue;
    run.miss(arc.name, "fit failed: " + errors[a]);
    arc.passed = false;
  }
}

}  // namespace zulu
