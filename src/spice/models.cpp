// Device models of a corner
#include "spice/models.h"

#include <filesystem>
#include <fstream>
#include <sstream>

#include "core/files.h"
#include "core/types.h"

namespace zulu {

namespace {

std::vector<std::string> words(const std::string& line) {
  std::istringstream stream(line);
  std::vector<std::string> result;
  std::string word;
  while (stream >> word) result.push_back(word);
  return result;
}

std::string lowered(std::string text) {
  for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

}  // namespace

CornerModels corner_models(const std::string& library_file, const std::string& section, const std::string& corner) {
  std::string where = "corner " + corner + ": ";
  std::string text;
  try {
    text = read_text(library_file);
  } catch (const Error&) {
    throw Error(where + "model library " + library_file + " cannot be read");
  }
  std::filesystem::path folder = std::filesystem::path(library_file).parent_path();

  // find the section and walk its lines
  CornerModels models;
  std::istringstream lines(text);
  std::string line;
  bool inside = false, found = false, closed = false;
  size_t number = 0;
  while (std::getline(lines, line)) {
    ++number;
    auto tokens = words(line);
    if (tokens.empty() || tokens[0][0] == '*') continue;
    std::string head = lowered(tokens[0]);
    if (!inside) {
      if (head == ".lib" && tokens.size() == 2 && lowered(tokens[1]) == lowered(section)) {
        if (found) throw Error(where + library_file + " holds section '" + section + "' twice");
        inside = found = true;
      }
      continue;
    }
    std::string at = library_file + " line " + std::to_string(number);
    if (head == ".endl") {
      inside = false;
      closed = true;
      continue;
    }
    if (head[0] == '+') throw Error(where + at + ": continued line in section '" + section + "'");
    if (head == ".param") {
      models.lines += line + "\n";
      continue;
    }
    if (head != ".include" && head != ".inc")
      throw Error(where + at + ": section '" + section + "' holds '" + tokens[0] + "', which the decks cannot keep");
    if (tokens.size() != 2) throw Error(where + at + ": an include names one file");

    // keep the files of the model folder, each one readable
    std::string name = tokens[1];
    if (name.size() > 1 && (name.front() == '"' || name.front() == '\'')) name = name.substr(1, name.size() - 2);
    std::filesystem::path relative(name);
    if (relative.is_absolute() || relative.begin() == relative.end() || *relative.begin() != model_folder) continue;
    std::string path = (folder / relative).lexically_normal().string();
    if (!std::ifstream(path)) throw Error(where + at + ": section '" + section + "' names " + path + ", which cannot be read");
    models.files.push_back(path);
    models.lines += ".include " + path + "\n";
  }
  if (!found) throw Error(where + library_file + " has no section '" + section + "'");
  if (!closed) throw Error(where + "section '" + section + "' of " + library_file + " has no .endl");
  if (models.files.empty()) throw Error(where + "section '" + section + "' of " + library_file + " includes no file from " + model_folder + "/");
  return models;
}

}  // namespace zulu
