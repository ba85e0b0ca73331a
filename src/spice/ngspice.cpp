// ngspice process pool
#include "spice/ngspice.h"

#include <fcntl.h>
#include <sched.h>
#include <signal.h>
#include <spawn.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <array>
#include <atomic>
#include <cerrno>
#include <cmath>
#include <exception>
#include <filesystem>
#include <mutex>
#include <sstream>
#include <system_error>
#include <thread>

#include "core/types.h"
#include "spice/template.h"

extern char** environ;

namespace zulu {

int default_workers() {
  // count the cores this process may run on, as taskset leaves them
  cpu_set_t allowed;
  CPU_ZERO(&allowed);
  if (sched_getaffinity(0, sizeof allowed, &allowed) == 0 && CPU_COUNT(&allowed) > 0) return CPU_COUNT(&allowed);
  unsigned cores = std::thread::hardware_concurrency();
  return cores == 0 ? 1 : static_cast<int>(cores);
}

namespace {

// The signal handler reads these, so they must be lock-free atomics.
constexpr size_t child_slots = 256;
std::array<std::atomic<pid_t>, child_slots> children{};
std::atomic<int> stop{0};
static_assert(std::atomic<pid_t>::is_always_lock_free, "the stop handler needs lock-free pid slots");
static_assert(std::atomic<int>::is_always_lock_free, "the stop handler needs a lock-free flag");

void kill_children() {
  for (auto& slot : children) {
    pid_t pid = slot.load();
    if (pid > 0) kill(-pid, SIGKILL);
  }
}

// A second signal while a stop is pending ends the process at once, so a
// user is never stuck behind work that does not poll the stop flag.
void on_stop(int signal_number) {
  int saved = errno;
  int none = 0;
  bool first = stop.compare_exchange_strong(none, signal_number);
  kill_children();
  if (!first) {
    struct sigaction action {};
    action.sa_handler = SIG_DFL;
    sigemptyset(&action.sa_mask);
    sigaction(signal_number, &action, nullptr);
    raise(signal_number);
  }
  errno = saved;
}

std::string reason_of(int error) { return std::generic_category().message(error); }

[[noreturn]] void cannot_start(int error) {
  bool lookup = error == ENOENT || error == EACCES || error == ENOTDIR || error == ENOEXEC || error == ELOOP;
  throw Error("cannot start ngspice: " + reason_of(error) + (lookup ? "; is it on PATH?" : ""));
}

class Descriptor {
 public:
  Descriptor(const std::string& path, int flags) : number_(open(path.c_str(), flags | O_CLOEXEC, 0644)) {
    if (number_ < 0) throw Error("cannot open " + path + ": " + reason_of(errno));
  }
  ~Descriptor() { close(number_); }
  Descriptor(const Descriptor&) = delete;
  Descriptor& operator=(const Descriptor&) = delete;
  int number() const { return number_; }

 private:
  int number_;
};

class SpawnSetup {
 public:
  SpawnSetup() {
    posix_spawn_file_actions_init(&actions);
    posix_spawnattr_init(&attributes);
  }
  ~SpawnSetup() {
    posix_spawn_file_actions_destroy(&actions);
    posix_spawnattr_destroy(&attributes);
  }
  SpawnSetup(const SpawnSetup&) = delete;
  SpawnSetup& operator=(const SpawnSetup&) = delete;

  posix_spawn_file_actions_t actions;
  posix_spawnattr_t attributes;
};

// Start a program in a process group of its own, so that a terminal's
// Ctrl-C reaches only zulu, which then stops the child itself.
pid_t start_child(const std::vector<std::string>& arguments, const std::string& folder,
                  const std::string& output_path) {
  Descriptor input("/dev/null", O_RDONLY);
  Descriptor output(output_path, O_WRONLY | O_CREAT | O_TRUNC);
  SpawnSetup setup;

  // connect stdin to /dev/null and stdout plus stderr to the log
  posix_spawn_file_actions_adddup2(&setup.actions, input.number(), 0);
  posix_spawn_file_actions_adddup2(&setup.actions, output.number(), 1);
  posix_spawn_file_actions_adddup2(&setup.actions, output.number(), 2);
  if (!folder.empty()) posix_spawn_file_actions_addchdir_np(&setup.actions, folder.c_str());

  // give the child its own group, no blocked signals and default actions
  sigset_t empty, defaults;
  sigemptyset(&empty);
  sigemptyset(&defaults);
  for (int signal_number : {SIGINT, SIGTERM, SIGQUIT, SIGHUP, SIGPIPE}) sigaddset(&defaults, signal_number);
  posix_spawnattr_setflags(&setup.attributes, POSIX_SPAWN_SETPGROUP | POSIX_SPAWN_SETSIGMASK | POSIX_SPAWN_SETSIGDEF);
  posix_spawnattr_setpgroup(&setup.attributes, 0);
  posix_spawnattr_setsigmask(&setup.attributes, &empty);
  posix_spawnattr_setsigdefault(&setup.attributes, &defaults);

  std::vector<char*> argv;
  for (const auto& argument : arguments) argv.push_back(const_cast<char*>(argument.c_str()));
  argv.push_back(nullptr);
  pid_t pid = 0;
  int error = posix_spawnp(&pid, argv[0], &setup.actions, &setup.attributes, argv.data(), environ);
  if (error != 0) cannot_start(error);
  return pid;
}

int exit_code(int status) { return WIFEXITED(status) ? WEXITSTATUS(status) : 128 + WTERMSIG(status); }

// Run a program to its end and return its exit code. The child is listed in
// a slot for the stop handler from just after its start until it has exited.
// Its pid stays unreaped while listed, so the handler can never kill a group
// whose id was reused.
int run_child(const std::vector<std::string>& arguments, const std::string& folder, const std::string& output_path) {
  pid_t pid = start_child(arguments, folder, output_path);

  // list the child in a free slot
  size_t slot = 0;
  for (pid_t vacant = 0; slot < child_slots; ++slot, vacant = 0)
    if (children[slot].compare_exchange_strong(vacant, pid)) break;
  if (slot == child_slots) {
    kill(-pid, SIGKILL);
    waitpid(pid, nullptr, 0);
    throw Error("more than " + std::to_string(child_slots) + " ngspice runs at once");
  }

  // kill it here when a stop came before it was listed
  if (stop.load() != 0) kill(-pid, SIGKILL);

  // wait for the exit without reaping, unlist the child, then reap it
  siginfo_t info{};
  int waited;
  while ((waited = waitid(P_PID, static_cast<id_t>(pid), &info, WEXITED | WNOWAIT)) == -1 && errno == EINTR) {
  }
  int wait_error = errno;
  children[slot].store(0);
  if (waited == -1) throw Error("lost track of ngspice run " + std::to_string(pid) + ": " + reason_of(wait_error));
  int status = 0;
  while (waitpid(pid, &status, 0) == -1)
    if (errno != EINTR) throw Error("lost track of ngspice run " + std::to_string(pid) + ": " + reason_of(errno));
  return exit_code(status);
}

void make_folder(const std::string& folder) {
  std::error_code error;
  std::filesystem::create_directories(folder, error);
  if (error) throw Error("cannot create run folder " + folder + ": " + error.message());
}

}  // namespace

void install_stop_handlers() {
  struct sigaction action {};
  action.sa_handler = on_stop;
  sigemptyset(&action.sa_mask);
  sigaddset(&action.sa_mask, SIGINT);
  sigaddset(&action.sa_mask, SIGTERM);
  action.sa_flags = SA_RESTART;
  for (int signal_number : {SIGINT, SIGTERM})
    if (sigaction(signal_number, &action, nullptr) != 0)
      throw Error("cannot install the handler of signal " + std::to_string(signal_number) + ": " + reason_of(errno));
}

bool stop_requested() { return stop.load() != 0; }

int stop_signal() { return stop.load(); }

void clear_stop() { stop.store(0); }

std::vector<pid_t> running_children() {
  std::vector<pid_t> pids;
  for (const auto& slot : children) {
    pid_t pid = slot.load();
    if (pid > 0) pids.push_back(pid);
  }
  return pids;
}

std::string circuit_error(const std::string& log) {
  static const char* const signs[] = {"unknown subckt",          "could not find a valid modelname",
                                      "can't find model",        "unable to find definition of model",
                                      "could not find include file", "incomplete or empty netlist"};
  std::istringstream lines(log);
  std::string line, found;
  while (std::getline(lines, line)) {
    std::string lowered = line;
    for (auto& c : lowered) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    for (const char* sign : signs)
      if (lowered.find(sign) != std::string::npos) {
        auto begin = line.find_first_not_of(" \t");
        found += (found.empty() ? "" : " / ") + line.substr(begin == std::string::npos ? 0 : begin);
        break;
      }
  }
  return found;
}

void check_circuit(const SpiceOutput& output, const std::string& cell) {
  if (output.exit_code == 0) return;
  std::string message = circuit_error(output.log);
  if (!message.empty())
    throw Error(cell + ": ngspice could not build the circuit of run " + output.name + " (exit " +
                std::to_string(output.exit_code) + "): " + message);
}

std::map<std::string, double> read_session_log(const std::string& log, double temperature, const std::regex& size,
                                               const std::string& where) {
  static const std::regex analysis(R"(Doing analysis at TEMP = ([-+0-9.eE]+))");
  std::istringstream lines(log);
  std::string line;
  std::smatch match;
  bool analysed = false;
  std::map<std::string, double> sizes;
  while (std::getline(lines, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    std::string low = line;
    for (auto& c : low) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    size_t first = low.find_first_not_of(" \t");
    if (first != std::string::npos && (low.compare(first, 5, "error") == 0 || low.find("-error") != std::string::npos))
      throw Error(where + ": ngspice reported '" + line + "'");
    if (std::regex_search(line, match, analysis)) {
      analysed = true;
      if (std::fabs(std::stod(match[1].str()) - temperature) > 1e-6)
        throw Error(where + ": ngspice ran at " + match[1].str() + " C, the corner is at " + spice_number(temperature) +
                    " C");
    }
    if (std::regex_search(line, match, size) && match.size() >= 2) {
      std::string key;
      for (size_t k = 1; k + 1 < match.size(); ++k) key += match[k].str();
      sizes[key] = std::stod(match[match.size() - 1].str());
    }
  }
  if (!analysed) throw Error(where + ": ngspice ran no analysis");
  return sizes;
}

void check_ngspice() {
  int code = run_child({"ngspice", "-v"}, "", "/dev/null");
  if (stop_requested()) throw Interrupted(stop_signal());
  if (code != 0) throw Error("cannot start ngspice: ngspice -v exit " + std::to_string(code));
}

std::vector<SpiceOutput> run_ngspice(const std::vector<SpiceJob>& jobs, const std::string& run_root,
                                     const std::string& spiceinit, int workers, const SpiceProgress& progress) {
  if (workers < 1) throw Error("ngspice needs at least one worker");
  if (stop_requested()) throw Interrupted(stop_signal());
  if (jobs.empty()) return {};
  std::string init_text = read_text(spiceinit);
  std::vector<SpiceOutput> outputs(jobs.size());
  std::atomic<size_t> next{0};
  std::atomic<bool> failed{false};
  std::exception_ptr first_failure;
  std::mutex lock;

  // keep the first failure of any worker and let the others stop taking jobs
  auto fail = [&](std::exception_ptr failure) {
    std::lock_guard<std::mutex> guard(lock);
    if (!first_failure) first_failure = failure;
    failed = true;
  };

  // run jobs until none are left, a stop is requested or a worker failed
  auto work = [&](int worker) {
    try {
      std::string folder = run_root + "/worker_" + std::to_string(worker);
      make_folder(folder);
      write_text(folder + "/.spiceinit", init_text);
      while (!stop_requested() && !failed) {
        size_t index = next++;
        if (index >= jobs.size()) break;
        const SpiceJob& job = jobs[index];
        write_text(folder + "/" + job.name + ".sp", job.deck);
        SpiceOutput output;
        output.name = job.name;
        output.exit_code = run_child({"ngspice", "-b", job.name + ".sp"}, folder, folder + "/" + job.name + ".log");
        if (stop_requested()) break;
        output.log = read_text(folder + "/" + job.name + ".log");

        std::lock_guard<std::mutex> guard(lock);
        if (failed) break;
        if (progress) progress(index, output);
        outputs[index] = std::move(output);
      }
    } catch (const Error&) {
      fail(std::current_exception());
    } catch (const std::exception& error) {
      fail(std::make_exception_ptr(Error(std::string("ngspice worker: ") + error.what())));
    } catch (...) {
      fail(std::make_exception_ptr(Error("ngspice worker: unknown failure")));
    }
  };

  // start one thread a worker, each with its own run folder
  int count = static_cast<int>(std::min({static_cast<size_t>(workers), jobs.size(), child_slots}));
  std::vector<std::thread> threads;
  try {
    for (int worker = 0; worker < count; ++worker) threads.emplace_back(work, worker);
  } catch (const std::exception& error) {
    fail(std::make_exception_ptr(Error(std::string("cannot start ngspice worker: ") + error.what())));
  }
  for (auto& thread : threads) thread.join();

  if (stop_requested()) throw Interrupted(stop_signal());
  if (first_failure) std::rethrow_exception(first_failure);
  return outputs;
}

}  // namespace zulu
