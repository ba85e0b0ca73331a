// Cell sizes from LEF
#include "cell/lef.h"

#include <sstream>

#include "core/types.h"

namespace zulu {

double lef_area(const std::string& lef_text, const std::string& cell, const std::string& source) {
  std::istringstream lines(lef_text);
  std::string line;
  bool inside = false;
  while (std::getline(lines, line)) {
    std::istringstream words(line);
    std::string first;
    words >> first;
    if (first == "MACRO") {
      std::string name;
      words >> name;
      inside = name == cell;
      continue;
    }
    if (inside && first == "END") {
      std::string name;
      words >> name;
      if (name == cell) break;
    }
    if (inside && first == "SIZE") {
      double width = 0, height = 0;
      std::string by, end;
      if (!(words >> width >> by >> height) || by != "BY" || width <= 0 || height <= 0)
        throw Error(source + ": bad SIZE of " + cell + ": " + line);
      return width * height;
    }
  }
  throw Error(source + ": no SIZE for MACRO " + cell);
}

}  // namespace zulu
