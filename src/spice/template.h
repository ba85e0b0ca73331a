// Deck templates
#pragma once

#include <map>
#include <string>

#include "core/files.h"

namespace zulu {

// Replace every {{name}} of the text; an unknown or unused name is an error
std::string fill_template(const std::string& text, const std::map<std::string, std::string>& values,
                          const std::string& source);

// Engineering notation that ngspice reads exactly (seconds, farads, volts)
std::string spice_number(double value);

}  // namespace zulu
