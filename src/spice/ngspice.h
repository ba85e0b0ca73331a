// ngspice process pool
#pragma once

#include <string>
#include <vector>

namespace zulu {

struct SpiceJob {
  std::string name;  // deck file name, unique within a worker folder
  std::string deck;  // text
};

struct SpiceOutput {
  std::string name;
  int exit_code = -1;
  std::string log;  // stdout and stderr
};

// Run the jobs with `workers` ngspice processes at once. Worker k runs in
// run_root/worker_k, which holds the kit's spinit as .spiceinit.
std::vector<SpiceOutput> run_ngspice(const std::vector<SpiceJob>& jobs, const std::string& run_root,
                                     const std::string& spiceinit, int workers);

int default_workers();

}  // namespace zulu
