// Common types
#include "core/types.h"

namespace zulu {

Edge parse_edge(const std::string& text) {
  if (text == "rise") return Edge::rise;
  if (text == "fall") return Edge::fall;
  throw Error("unknown edge '" + text + "' (rise or fall)");
}

}  // namespace zulu
