// ngspice process pool
#pragma once

#include <sys/types.h>

#include <cstddef>
#include <functional>
#include <map>
#include <regex>
#include <string>
#include <vector>

namespace zulu {

struct SpiceJob {
  std::string name;  // deck file name, unique within a worker folder
  std::string deck;  // text
};

struct SpiceOutput {
  std::string name;
  int exit_code = -1;  // 128 + signal for a killed run
  std::string log;     // stdout and stderr
};

// Called under the pool's lock as each job finishes, never for a killed one
using SpiceProgress = std::function<void(size_t index, const SpiceOutput& output)>;

// Run the jobs with `workers` ngspice processes at once. Worker k runs in
// run_root/worker_k, which holds the kit's spinit as .spiceinit. Throws
// Interrupted after a stop request and Error when ngspice cannot be started
// or a job fails to set up; no output is returned then.
std::vector<SpiceOutput> run_ngspice(const std::vector<SpiceJob>& jobs, const std::string& run_root,
                                     const std::string& spiceinit, int workers,
                                     const SpiceProgress& progress = {});

// ngspice's own lines where it could not build a deck's circuit (an unknown
// subcircuit or model, a missing include), empty when the log holds none
std::string circuit_error(const std::string& log);

// Throw an Error naming the cell and quoting ngspice when a run ended in error
// because its circuit could not be built
void check_circuit(const SpiceOutput& output, const std::string& cell);

// Read the log of a sweep session: throw when ngspice reported an error, ran
// no analysis or ran at another temperature, and return the instance sizes
// that the session printed, keyed by the captures of `size` before the last
// one joined, the last capture being the value
std::map<std::string, double> read_session_log(const std::string& log, double temperature, const std::regex& size,
                                               const std::string& where);

// Throw a one-line Error unless `ngspice -v` starts and exits 0
void check_ngspice();

int default_workers();

// SIGINT and SIGTERM kill every running ngspice and make the pool throw
// Interrupted. The handlers stay installed for the rest of the process.
void install_stop_handlers();
bool stop_requested();
int stop_signal();  // 0 when no stop was requested
void clear_stop();  // for tests

// Process ids of the ngspice runs now registered with the stop handler
std::vector<pid_t> running_children();

}  // namespace zulu
