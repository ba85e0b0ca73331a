// Staged results
#include "core/staging.h"

#include <fcntl.h>
#include <stdio.h>
#include <sys/stat.h>
#include <unistd.h>

#include <algorithm>
#include <cerrno>
#include <cstring>
#include <filesystem>
#include <mutex>
#include <set>

#include "core/files.h"
#include "core/lock.h"
#include "core/types.h"

namespace zulu {

namespace fs = std::filesystem;

namespace {

const std::string staging_prefix = "staging-";

// Staging folders open in this process, so a second one cannot remove the first
std::mutex open_mutex;
std::set<std::string> open_folders;

// True when every component of outer starts inner
bool lies_inside(const fs::path& inner, const fs::path& outer) {
  auto inner_part = inner.begin();
  for (const auto& part : outer) {
    if (inner_part == inner.end() || *inner_part != part) return false;
    ++inner_part;
  }
  return true;
}

fs::path normal_absolute(const std::string& path) {
  fs::path normal = fs::absolute(path).lexically_normal();
  if (normal.filename().empty() && normal.has_parent_path() && normal != normal.root_path())
    normal = normal.parent_path();
  return normal;
}

void move_file(const std::string& staged, const std::string& live) {
  if (::rename(staged.c_str(), live.c_str()) != 0)
    throw Error("cannot move " + staged + " to " + live + ": " + std::strerror(errno));
}

}  // namespace

void replace_folder_by_rename(const std::string& staged, const std::string& live, const std::string& aside) {
  // Note that the live folder is missing between the two renames.
  if (::rename(live.c_str(), aside.c_str()) != 0)
    throw Error("cannot move " + live + " aside to " + aside + ": " + std::strerror(errno));
  if (::rename(staged.c_str(), live.c_str()) != 0) {
    int error_number = errno;
    if (::rename(aside.c_str(), live.c_str()) != 0)
      throw Error("cannot move " + staged + " to " + live + ": " + std::strerror(error_number) +
                  ", and the old folder is left at " + aside);
    throw Error("cannot move " + staged + " to " + live + ": " + std::strerror(error_number));
  }
}

Staging::Staging(const std::string& build_folder) : build_(build_folder) {
  if (!held_exclusively(build_))
    throw Error("staging in build folder " + build_ + " needs its exclusive lock, which no run holds");
  build_root_ = normal_absolute(build_).string();
  folder_ = build_ + "/" + staging_prefix + std::to_string(::getpid());

  // claim the folder within this process
  {
    std::lock_guard<std::mutex> guard(open_mutex);
    if (!open_folders.insert(build_root_).second)
      throw Error("build folder " + build_ + " already has a staging folder open in this run");
  }

  try {
    // remove folders left by killed runs
    std::error_code code;
    for (fs::directory_iterator entry(build_, code), end; !code && entry != end; entry.increment(code)) {
      std::string name = entry->path().filename().string();
      if (name.compare(0, staging_prefix.size(), staging_prefix) != 0) continue;
      std::error_code removal;
      fs::remove_all(entry->path(), removal);
      if (removal)
        throw Error("cannot remove stale staging folder " + entry->path().string() + ": " + removal.message());
    }
    if (code) throw Error("cannot list build folder " + build_ + ": " + code.message());

    // create the staging folder
    if (::mkdir(folder_.c_str(), 0777) != 0)
      throw Error("cannot create staging folder " + folder_ + ": " + std::strerror(errno));
  } catch (...) {
    std::lock_guard<std::mutex> guard(open_mutex);
    open_folders.erase(build_root_);
    throw;
  }
}

Staging::~Staging() {
  std::error_code code;
  if (!committed_) fs::remove_all(folder_, code);
  std::lock_guard<std::mutex> guard(open_mutex);
  open_folders.erase(build_root_);
}

std::string Staging::path(const std::string& live) {
  if (committed_) throw Error("staging folder " + folder_ + " is already committed");

  // place the path within the build folder
  fs::path relative = normal_absolute(live).lexically_relative(build_root_);
  if (relative.empty() || relative == "." || *relative.begin() == "..")
    throw Error(live + " lies outside build folder " + build_);
  std::string first = relative.begin()->string();
  if (first == "zulu.lock" || first.compare(0, staging_prefix.size(), staging_prefix) == 0)
    throw Error(live + " is reserved in build folder " + build_);
  std::string staged = (fs::path(folder_) / relative).string();

  // register once, folding units that nest
  for (const auto& unit : units_)
    if (lies_inside(relative, unit.relative)) return staged;
  units_.erase(std::remove_if(units_.begin(), units_.end(),
                              [&](const Unit& unit) { return lies_inside(unit.relative, relative); }),
               units_.end());
  units_.push_back({relative.string(), (fs::path(build_) / relative).string()});
  return staged;
}

void Staging::commit() {
  if (committed_) throw Error("staging folder " + folder_ + " is already committed");

  // check every unit before moving any
  std::string missing;
  for (const auto& unit : units_) {
    std::error_code code;
    if (!fs::exists(fs::symlink_status(fs::path(folder_) / unit.relative, code)))
      missing += (missing.empty() ? "" : ", ") + unit.live;
  }
  if (!missing.empty()) throw Error("results never written, nothing moved: " + missing);

  // move the units in order
  std::string leftovers;
  for (const auto& unit : units_) {
    std::string staged = (fs::path(folder_) / unit.relative).string();
    std::error_code code;
    fs::path parent = fs::path(unit.live).parent_path();
    if (!parent.empty()) fs::create_directories(parent, code);
    if (code) throw Error("cannot create " + parent.string() + ": " + code.message());

    // a file, or a folder with no live counterpart, moves in one rename
    bool staged_folder = fs::is_directory(fs::symlink_status(staged, code));
    fs::file_status live_status = fs::symlink_status(unit.live, code);
    if (!staged_folder || !fs::exists(live_status)) {
      move_file(staged, unit.live);
      continue;
    }
    if (!fs::is_directory(live_status))
      throw Error("cannot replace " + unit.live + " by a folder: " + std::strerror(ENOTDIR));

    // swap a folder with its live counterpart
    std::string old_folder = staged;
    if (::renameat2(AT_FDCWD, staged.c_str(), AT_FDCWD, unit.live.c_str(), RENAME_EXCHANGE) != 0) {
      int error_number = errno;
      if (error_number != EINVAL && error_number != ENOSYS)
        throw Error("cannot move " + staged + " to " + unit.live + ": " + std::strerror(error_number));
      old_folder = temporary_name(folder_ + "/old");
      replace_folder_by_rename(staged, unit.live, old_folder);
    }
    fs::remove_all(old_folder, code);
    if (code) leftovers += (leftovers.empty() ? "" : ", ") + old_folder;
  }
  committed_ = true;

  // remove the staging folder
  std::error_code code;
  fs::remove_all(folder_, code);
  if (code || !leftovers.empty())
    throw Error("results are in place, but staging folder " + folder_ + " could not be removed" +
                (code ? ": " + code.message() : ""));
}

}  // namespace zulu
