// Deck templates
#include "spice/template.h"

#include <cstdio>
#include <set>

#include "core/types.h"

namespace zulu {

std::string fill_template(const std::string& text, const std::map<std::string, std::string>& values,
                          const std::string& source) {
  std::string out;
  std::set<std::string> used;
  size_t position = 0;
  while (true) {
    size_t open = text.find("{{", position);
    if (open == std::string::npos) {
      out += text.substr(position);
      break;
    }
    size_t close = text.find("}}", open);
    if (close == std::string::npos) throw Error(source + ": unterminated {{ in template");
    out += text.substr(position, open - position);
    std::string name = text.substr(open + 2, close - open - 2);
    auto found = values.find(name);
    if (found == values.end()) throw Error(source + ": template field {{" + name + "}} has no value");
    out += found->second;
    used.insert(name);
    position = close + 2;
  }

  // catch a value that the template never asks for, which hides a renamed field
  for (const auto& [name, value] : values)
    if (!used.count(name)) throw Error(source + ": value '" + name + "' is not a field of the template");
  return out;
}

std::string spice_number(double value) {
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%.9g", value);
  return buffer;
}

}  // namespace zulu
