// Common types
#include <cstdio>
#include "core/types.h"

#include <csignal>

namespace zulu {

namespace {

std::string signal_name(int signal_number) {
  switch (signal_number) {
    case SIGINT: return "SIGINT";
    case SIGTERM: return "SIGTERM";
    case SIGHUP: return "SIGHUP";
    case SIGQUIT: return "SIGQUIT";
    default: return "signal " + std::to_string(signal_number);
  }
}

}  // namespace

Interrupted::Interrupted(int signal_number)
    : Error("interrupted by " + signal_name(signal_number)), signal_number_(signal_number) {}

std::string general_number(double value, int digits) {
  char text[48];
  std::snprintf(text, sizeof text, "%.*g", digits, value);
  return text;
}

Edge parse_edge(const std::string& text) {
  if (text == "rise") return Edge::rise;
  if (text == "fall") return Edge::fall;
  throw Error("unknown edge '" + text + "' (rise or fall)");
}

}  // namespace zulu
