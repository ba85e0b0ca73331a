// Device models of a corner
#pragma once

#include <string>
#include <vector>

namespace zulu {

// Lines of one section of a kit's model library that the project's decks load
struct CornerModels {
  std::string lines;               // .param lines, then one .include a file
  std::vector<std::string> files;  // absolute paths, in the section's order
};

// Folder of a section whose files the decks include; the section's other
// files hold the legacy discrete devices (RF, vpp capacitors, SONOS, SRAM)
constexpr const char* model_folder = "continuous";

// Read section `section` of the library file and keep its parameters and the
// files it includes from model_folder. Throws an Error naming `corner` when
// the file, the section or one of its files cannot be read.
CornerModels corner_models(const std::string& library_file, const std::string& section, const std::string& corner);

}  // namespace zulu
