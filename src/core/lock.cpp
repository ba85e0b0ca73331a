// Build folder lock
#include "core/lock.h"

#include <fcntl.h>
#include <signal.h>
#include <sys/file.h>
#include <unistd.h>

#include <cerrno>
#include <cstring>
#include <filesystem>

#include "core/types.h"

namespace zulu {

namespace {

// Pid written by an exclusive holder, or 0 when the file holds none or names a dead process
long holder_pid(int descriptor) {
  char buffer[32] = {};
  ssize_t count = ::pread(descriptor, buffer, sizeof buffer - 1, 0);
  if (count <= 0) return 0;

  // accept exactly digits and one newline
  std::string text(buffer, static_cast<size_t>(count));
  if (!text.empty() && text.back() == '\n') text.pop_back();
  if (text.empty() || text.size() > 9 || text.find_first_not_of("0123456789") != std::string::npos) return 0;
  long pid = std::stol(text);
  if (pid <= 0) return 0;

  // drop a pid left behind by a killed run
  if (::kill(static_cast<pid_t>(pid), 0) != 0 && errno == ESRCH) return 0;
  return pid;
}

}  // namespace

std::string lock_path(const std::string& build_folder) { return build_folder + "/zulu.lock"; }

BuildLock::BuildLock(const std::string& build_folder, LockMode mode) : path_(lock_path(build_folder)), mode_(mode) {
  // open the lock file
  std::error_code code;
  std::filesystem::create_directories(build_folder, code);
  if (code) throw Error("cannot lock build folder " + build_folder + ": " + code.message());
  descriptor_ = ::open(path_.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0666);
  if (descriptor_ < 0) throw Error("cannot lock build folder " + build_folder + ": " + std::strerror(errno));

  // take the lock without waiting
  int operation = (mode == LockMode::exclusive ? LOCK_EX : LOCK_SH) | LOCK_NB;
  int result;
  do result = ::flock(descriptor_, operation);
  while (result != 0 && errno == EINTR);
  if (result != 0) {
    int error_number = errno;
    long pid = error_number == EWOULDBLOCK ? holder_pid(descriptor_) : 0;
    ::close(descriptor_);
    if (error_number != EWOULDBLOCK)
      throw Error("cannot lock build folder " + build_folder + ": " + std::strerror(error_number));
    std::string holder = pid > 0 ? " (pid " + std::to_string(pid) + ")" : "";
    throw Error("build folder " + build_folder + " is in use by another zulu run" + holder +
                "; wait for it or give another --build");
  }

  // Record the pid of an exclusive holder. A shared holder clears the file,
  // so a pid left by a killed exclusive run is not reported against a bench.
  bool recorded = ::ftruncate(descriptor_, 0) == 0;
  if (recorded && mode == LockMode::exclusive) {
    std::string pid = std::to_string(::getpid()) + "\n";
    recorded = ::pwrite(descriptor_, pid.data(), pid.size(), 0) == static_cast<ssize_t>(pid.size());
  }
  if (!recorded) {
    int error_number = errno;
    ::close(descriptor_);
    throw Error("cannot lock build folder " + build_folder + ": " + std::strerror(error_number));
  }
}

BuildLock::~BuildLock() {
  // clear the pid before the kernel drops the lock
  if (mode_ == LockMode::exclusive) (void)::ftruncate(descriptor_, 0);
  ::close(descriptor_);
}

bool held_exclusively(const std::string& build_folder) {
  std::string path = lock_path(build_folder);
  int descriptor = ::open(path.c_str(), O_RDONLY | O_CLOEXEC);
  if (descriptor < 0) return false;

  // a shared lock is refused only while an exclusive one is held
  int result;
  do result = ::flock(descriptor, LOCK_SH | LOCK_NB);
  while (result != 0 && errno == EINTR);
  bool refused = result != 0 && errno == EWOULDBLOCK;
  ::close(descriptor);
  return refused;
}

}  // namespace zulu
