// File access
#include "core/files.h"

#include <fcntl.h>
#include <unistd.h>

#include <atomic>
#include <cerrno>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "core/types.h"

namespace zulu {

namespace {

std::atomic<unsigned long> temporary_count{0};

// Attempts at a fresh temporary name when one is taken by a dead process
const int name_attempts = 100;

std::string reason(int error_number) { return std::strerror(error_number); }

// Write every byte, retrying short writes and signals
bool write_all(int descriptor, const std::string& text) {
  const char* data = text.data();
  size_t left = text.size();
  while (left > 0) {
    ssize_t written = ::write(descriptor, data, left);
    if (written < 0) {
      if (errno == EINTR) continue;
      return false;
    }
    data += written;
    left -= static_cast<size_t>(written);
  }
  return true;
}

// Create a file that must not exist yet and write the text into it. Returns
// 0, or the errno of the failure, after removing a file it created.
int write_new(const std::string& path, const std::string& text) {
  int descriptor = ::open(path.c_str(), O_WRONLY | O_CREAT | O_EXCL | O_CLOEXEC, 0666);
  if (descriptor < 0) return errno;
  int error_number = write_all(descriptor, text) ? 0 : errno;
  if (::close(descriptor) != 0 && error_number == 0) error_number = errno;
  if (error_number != 0) ::unlink(path.c_str());
  return error_number;
}

}  // namespace

std::string temporary_name(const std::string& path) {
  std::filesystem::path target(path);
  std::string name = "." + target.filename().string() + ".tmp-" + std::to_string(::getpid()) + "-" +
                     std::to_string(temporary_count.fetch_add(1));
  return (target.parent_path() / name).string();
}

std::string read_text(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw Error("cannot read " + path);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

void write_text(const std::string& path, const std::string& text) {
  std::filesystem::path target(path);
  if (target.filename().empty()) throw Error("cannot write " + path + ": " + reason(EISDIR));

  // create the folder
  if (target.has_parent_path()) {
    std::error_code code;
    std::filesystem::create_directories(target.parent_path(), code);
    if (code) throw Error("cannot write " + path + ": " + code.message());
  }

  // write a fresh temporary
  std::string temporary;
  int error_number = EEXIST;
  for (int attempt = 0; attempt < name_attempts && error_number == EEXIST; ++attempt) {
    temporary = temporary_name(path);
    error_number = write_new(temporary, text);
  }

  // move it into place
  if (error_number == 0 && ::rename(temporary.c_str(), path.c_str()) != 0) {
    error_number = errno;
    ::unlink(temporary.c_str());
  }
  if (error_number != 0) throw Error("cannot write " + path + ": " + reason(error_number));
}

void check_writable(const std::string& folder) {
  if (folder.empty()) throw Error("cannot write to an empty folder name");

  // create the folder
  std::error_code code;
  std::filesystem::create_directories(folder, code);
  if (code) throw Error("cannot write to " + folder + ": " + code.message());
  if (!std::filesystem::is_directory(folder, code))
    throw Error("cannot write to " + folder + ": " + reason(ENOTDIR));

  // write and remove a probe
  std::string probe = temporary_name(folder + "/zulu-probe");
  int error_number = write_new(probe, "probe\n");
  if (error_number == 0 && ::unlink(probe.c_str()) != 0) error_number = errno;
  if (error_number != 0) throw Error("cannot write to " + folder + ": " + reason(error_number));
}

}  // namespace zulu
