// File access
#pragma once

#include <string>

namespace zulu {

std::string read_text(const std::string& path);

// Write through a temporary in the same folder and rename it over the target,
// so a reader sees either the old file or the new one, never a part of either.
void write_text(const std::string& path, const std::string& text);

// Create the folder if missing and write and remove a probe file in it. The
// probe is a real write because permission bits do not stop root.
void check_writable(const std::string& folder);

// Fresh name beside the path, from the pid and a count shared by every thread
std::string temporary_name(const std::string& path);

}  // namespace zulu
