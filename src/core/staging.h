// Staged results
#pragma once

#include <string>
#include <vector>

namespace zulu {

// Results of a run are written below BUILD/staging-PID and moved into place
// only by commit(). Each unit (a file or a folder) is replaced in one rename,
// but a failure part way through commit() leaves the earlier units moved.
class Staging {
 public:
  // The caller must hold the exclusive BuildLock of the folder
  explicit Staging(const std::string& build_folder);
  ~Staging();
  Staging(const Staging&) = delete;
  Staging& operator=(const Staging&) = delete;

  // Staged counterpart of a live path inside the build folder. The path is
  // moved at commit, unless it lies inside a unit already registered.
  std::string path(const std::string& live);

  void commit();

  const std::string& folder() const { return folder_; }

 private:
  struct Unit {
    std::string relative;
    std::string live;
  };

  std::string build_;
  std::string build_root_;
  std::string folder_;
  std::vector<Unit> units_;
  bool committed_ = false;
};

// Swap a staged folder into the place of a live one with plain renames, for a
// filesystem that refuses RENAME_EXCHANGE. The old folder is left at aside.
void replace_folder_by_rename(const std::string& staged, const std::string& live, const std::string& aside);

}  // namespace zulu
