// Build folder lock
#pragma once

#include <string>

namespace zulu {

// A characterise run holds the folder alone, while held-out benches may share it
enum class LockMode { exclusive, shared };

// flock on BUILD/zulu.lock, taken without waiting and released by the
// destructor or by the kernel when the process dies
class BuildLock {
 public:
  BuildLock(const std::string& build_folder, LockMode mode);
  ~BuildLock();
  BuildLock(const BuildLock&) = delete;
  BuildLock& operator=(const BuildLock&) = delete;

  const std::string& path() const { return path_; }

 private:
  std::string path_;
  LockMode mode_;
  int descriptor_ = -1;
};

std::string lock_path(const std::string& build_folder);

// True when some process holds the lock of the folder exclusively
bool held_exclusively(const std::string& build_folder);

}  // namespace zulu
