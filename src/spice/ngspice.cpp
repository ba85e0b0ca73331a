// ngspice process pool
#include "spice/ngspice.h"

#include <sys/wait.h>

#include <atomic>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <mutex>
#include <thread>

#include "core/types.h"
#include "spice/template.h"

namespace zulu {

int default_workers() {
  unsigned cores = std::thread::hardware_concurrency();
  return cores == 0 ? 1 : static_cast<int>(cores);
}

namespace {

int run_one(const std::string& folder, const SpiceJob& job, std::string& log) {
  std::string deck = folder + "/" + job.name + ".sp";
  std::string log_path = folder + "/" + job.name + ".log";
  write_text(deck, job.deck);
  std::string command = "cd '" + folder + "' && ngspice -b '" + job.name + ".sp' > '" + job.name +
                        ".log' 2>&1 < /dev/null";
  int status = std::system(command.c_str());
  log = read_text(log_path);
  if (status == -1) return -1;
  return WIFEXITED(status) ? WEXITSTATUS(status) : 128 + WTERMSIG(status);
}

}  // namespace

std::vector<SpiceOutput> run_ngspice(const std::vector<SpiceJob>& jobs, const std::string& run_root,
                                     const std::string& spiceinit, int workers) {
  if (workers < 1) throw Error("ngspice needs at least one worker");
  std::string init_text = read_text(spiceinit);
  std::vector<SpiceOutput> outputs(jobs.size());
  std::atomic<size_t> next{0};
  std::mutex print;
  int count = std::min<int>(workers, static_cast<int>(jobs.size()));

  // start one thread a worker, each with its own run folder
  auto work = [&](int worker) {
    std::string folder = run_root + "/worker_" + std::to_string(worker);
    std::filesystem::create_directories(folder);
    write_text(folder + "/.spiceinit", init_text);
    for (size_t index = next++; index < jobs.size(); index = next++) {
      SpiceOutput& output = outputs[index];
      output.name = jobs[index].name;
      output.exit_code = run_one(folder, jobs[index], output.log);
      std::lock_guard<std::mutex> lock(print);
      std::cerr << "  ngspice " << jobs[index].name << " exit " << output.exit_code << "\n";
    }
  };
  std::vector<std::thread> threads;
  for (int worker = 0; worker < count; ++worker) threads.emplace_back(work, worker);
  for (auto& thread : threads) thread.join();
  return outputs;
}

}  // namespace zulu
